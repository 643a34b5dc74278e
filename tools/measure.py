#!/usr/bin/env python3
# ----------------------------------------------------------------------
# measure.py   INL, THD, settling and phase margin from ngspice data
# ----------------------------------------------------------------------
"""Figures that the benches' post scripts print as 'name = number'.

Every reader and measure raises MeasureError on data that it cannot
judge, so that a bench prints no figure rather than a wrong one.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy


class MeasureError(Exception):
    """The data cannot give the figure."""


# ----------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------

def read_wrdata(path, vectors):
    """Columns of a wrdata file: the scale, then one column for each vector.

    wrdata writes the scale before every vector, so a file of n vectors has
    2 n columns, and every scale column must be the same.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    width = 2 * vectors
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: every row must hold {width} numbers for {vectors} vectors")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    for column in range(2, width, 2):
        if not numpy.array_equal(data[:, column], scale):
            raise MeasureError(f"{path}: the scale columns differ")
    return [scale] + [data[:, column] for column in range(1, width, 2)]


def _ordered(x, y, what):
    x, y = numpy.asarray(x, float), numpy.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 3:
        raise MeasureError(f"{what} needs two equal vectors of three points or more")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise MeasureError(f"{what} got a value that is not finite")
    return x, y


# ----------------------------------------------------------------------
# End-point nonlinearity
# ----------------------------------------------------------------------

def inl_curve(x, y, low, high):
    """Signed distance of y from the straight line through its values at low and high.

    Returns (x, error) inside low to high, sorted by x. The sweep may run either way.
    """
    x, y = _ordered(x, y, "endpoint_inl")
    if high <= low:
        raise MeasureError("endpoint_inl needs low below high")
    order = numpy.argsort(x)
    x, y = x[order], y[order]
    step = numpy.max(numpy.diff(x))
    if x[0] > low + 1e-9 or x[-1] < high - 1e-9:
        raise MeasureError(f"the sweep {x[0]:.4g} to {x[-1]:.4g} does not cover {low:.4g} to {high:.4g}")
    inside = (x >= low - 1e-9) & (x <= high + 1e-9)
    if inside.sum() < 3 or step > (high - low) / 10:
        raise MeasureError("the sweep has too few points inside the range")
    start, end = numpy.interp(low, x, y), numpy.interp(high, x, y)
    line = start + (end - start) * (x[inside] - low) / (high - low)
    return x[inside], y[inside] - line


def endpoint_inl(x, y, low, high):
    """Largest distance of y from the straight line through its values at low and high.

    Returns (inl, x where it occurs). The sweep may run either way.
    """
    levels, error = inl_curve(x, y, low, high)
    worst = int(numpy.argmax(numpy.abs(error)))
    return float(abs(error[worst])), float(levels[worst])


# ----------------------------------------------------------------------
# Coherent THD
# ----------------------------------------------------------------------

def coherent_spectrum(t, v, frequency, periods, harmonics=10, points=None):
    """Amplitude of every bin of the last whole periods of a transient, with no window.

    The record is resampled uniformly over exactly periods / frequency,
    so the fundamental falls in bin 'periods' and harmonic k in k * periods.
    Returns (bin frequencies in Hz, amplitudes), the bins spaced frequency / periods.
    """
    t, v = _ordered(t, v, "coherent_spectrum")
    if numpy.any(numpy.diff(t) <= 0):
        raise MeasureError("time must rise through the record")
    if frequency <= 0 or periods < 1 or harmonics < 2:
        raise MeasureError("the spectrum needs a positive frequency, a whole period and two harmonics or more")
    span = periods / frequency
    start = t[-1] - span
    if start < t[0] - 1e-15:
        raise MeasureError(f"the record is {t[-1] - t[0]:.4g} s long, shorter than {periods} periods")
    inside = t >= start
    largest_step = numpy.max(numpy.diff(t[inside])) if inside.sum() > 1 else span
    if largest_step > 1 / (frequency * 8 * harmonics):
        raise MeasureError(f"the largest time step {largest_step:.3g} s is too coarse for {harmonics} harmonics")
    count = points or 1 << max(10, math.ceil(math.log2(8 * harmonics * periods)))
    grid = start + span * numpy.arange(count) / count
    spectrum = 2 * numpy.abs(numpy.fft.rfft(numpy.interp(grid, t, v))) / count
    spectrum[0] /= 2
    if (harmonics + 1) * periods >= len(spectrum):
        raise MeasureError("too few points for the harmonics asked")
    if spectrum[periods] <= 0:
        raise MeasureError("the record holds no fundamental")
    return numpy.arange(len(spectrum)) * frequency / periods, spectrum


def harmonic_levels(spectrum, periods, harmonics=10):
    """Level in dBc of harmonics 2 to harmonics, from a coherent spectrum."""
    fundamental = spectrum[periods]
    return [20 * math.log10(max(spectrum[k * periods], 1e-300) / fundamental) for k in range(2, harmonics + 1)]


def thd_coherent(t, v, frequency, periods, harmonics=10, points=None):
    """THD in dB and peak amplitude of the last whole periods of a transient, with no window."""
    _, spectrum = coherent_spectrum(t, v, frequency, periods, harmonics, points)
    fundamental = spectrum[periods]
    power = sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1))
    return 10 * math.log10(max(power, 1e-300) / fundamental ** 2), fundamental


def spectrum_dbc(t, v, frequency, periods, harmonics=10, points=None):
    """Bins from the first above DC to the one past harmonic 'harmonics', in dB to the fundamental."""
    bins, spectrum = coherent_spectrum(t, v, frequency, periods, harmonics, points)
    last = (harmonics + 1) * periods
    dbc = 20 * numpy.log10(numpy.maximum(spectrum[1:last + 1], 1e-300) / spectrum[periods])
    return bins[1:last + 1], dbc


# ----------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------

def settling_time(t, v, start, tolerance, final):
    """Time from start until v last leaves final +- tolerance.

    The record must end settled, and must move after start, so that a
    step that never happened is not read as instant settling.
    """
    t, v = _ordered(t, v, "settling_time")
    if tolerance <= 0:
        raise MeasureError("settling_time needs a positive tolerance")
    after = t >= start
    if after.sum() < 3 or start < t[0]:
        raise MeasureError(f"the record does not cover the time after {start:.4g} s")
    times, values = t[after], v[after]
    outside = numpy.abs(values - final) > tolerance
    if outside[-1]:
        raise MeasureError(f"the signal ends {values[-1] - final:+.4g} from its final value, outside {tolerance:.3g}")
    if not outside.any():
        raise MeasureError("the signal never left the band after start, so no step was seen")
    last = int(numpy.nonzero(outside)[0][-1])
    # Interpolate the crossing into the band.
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - final) - tolerance, abs(values[last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def check_step(t, v, start, final, expected, share):
    """Size of the step from the level at start to final, which must lie within share of expected.

    A step that is missing, of the wrong size or of the wrong sign raises, so
    that the settling time of a step that never happened as planned is not read.
    """
    t, v = _ordered(t, v, "check_step")
    if expected == 0 or not math.isfinite(expected):
        raise MeasureError("check_step needs a finite step of either sign")
    if not 0 < share < 1:
        raise MeasureError("check_step needs a share between 0 and 1")
    if start < t[0] or start > t[-1]:
        raise MeasureError(f"the record does not hold the level at {start:.4g} s")
    size = final - float(numpy.interp(start, t, v))
    if abs(size - expected) > share * abs(expected):
        raise MeasureError(f"the step at {start:.4g} s is {size:+.4g} V, not {expected:+.4g} V within {share:.0%}")
    return size


def settled_value(t, v, start, until, tolerance):
    """Mean of the last 5 % of the window start to until, which must be flat to tolerance / 2."""
    t, v = _ordered(t, v, "settled_value")
    window = (t >= start) & (t <= until)
    if window.sum() < 3:
        raise MeasureError(f"no data from {start} to {until}")
    tail = window & (t >= until - 0.05 * (until - start))
    if tail.sum() < 2:
        raise MeasureError(f"too few points at the end of the window {start} to {until}")
    if numpy.ptp(v[tail]) > tolerance / 2:
        raise MeasureError(f"the step at {start} s has not settled by {until} s")
    return float(numpy.mean(v[tail]))


# ----------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------

def gain_response(frequency, gain, what, name):
    """Frequencies, complex gain and magnitude of a response that starts above 1.

    what names the caller and name the gain in the messages.
    """
    frequency = numpy.asarray(frequency, float)
    gain = numpy.asarray(gain, complex)
    if frequency.shape != gain.shape or len(frequency) < 3 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError(f"{what} needs rising frequencies and a gain at each")
    if not numpy.all(numpy.isfinite(gain)):
        raise MeasureError(f"the {name} holds a value that is not finite")
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the {name} is below 1 at the lowest frequency")
    return frequency, gain, magnitude


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover in Hz of a return ratio.

    gain is the complex return ratio T of a negative-feedback loop, which is
    positive and real well below crossover. PM = 180 deg + arg T where |T|
    first falls through 1.
    """
    frequency, gain, magnitude = gain_response(frequency, gain, "phase_margin", "loop gain")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} deg, so its sign looks swapped")
    below = numpy.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls to 1")
    k = int(below[0])
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossover = 10 ** (x0 + share * (x1 - x0))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + angle, crossover


def tian_return_ratio(v_voltage, i_voltage, v_current, i_current):
    """Return ratio from Tian's two injections at one break point.

    The first run injects a voltage (v_voltage, i_voltage are the node
    voltage and the probe current), the second a current.
    """
    a = numpy.asarray(i_voltage, complex) * numpy.asarray(v_current, complex)
    b = numpy.asarray(v_voltage, complex) * numpy.asarray(i_current, complex)
    return -1.0 / (1.0 - 1.0 / (2.0 * (a - b) + numpy.asarray(v_voltage, complex) + numpy.asarray(i_current, complex)))


# ----------------------------------------------------------------------
# Worst of several cases
# ----------------------------------------------------------------------

def worst(values, larger_is_worse=True):
    """(value, index) of the worst case. An empty or non-finite list raises."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("worst needs one finite value or more")
    pick = max if larger_is_worse else min
    index = values.index(pick(values))
    return values[index], index


# ----------------------------------------------------------------------
# Command line for post scripts
# ----------------------------------------------------------------------

def level(text, vdd):
    """A level in volts, given as a number or as vdd-NUMBER."""
    word = text.replace(" ", "").lower()
    try:
        if word.startswith("vdd-"):
            if vdd is None or not math.isfinite(vdd) or vdd <= 0:
                raise MeasureError(f"the level {text!r} needs a positive --vdd")
            value = vdd - float(word[4:])
        else:
            value = float(word)
    except ValueError:
        raise MeasureError(f"{text!r} is neither a level in volts nor vdd-VOLTS") from None
    if not math.isfinite(value):
        raise MeasureError(f"the level {text!r} is not finite")
    return value


def case_label(path, number):
    """The file's stem where it makes a figure name, else case_NUMBER."""
    stem = Path(path).stem
    return stem if stem.isidentifier() and stem.isascii() else f"case_{number}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from ngspice wrdata files")
    sub = parser.add_subparsers(dest="what", required=True)

    inl = sub.add_parser("inl", help="end-point INL of columns input, output")
    inl.add_argument("file")
    inl.add_argument("--low", required=True, help="volts, or vdd-VOLTS with --vdd")
    inl.add_argument("--high", required=True, help="volts, or vdd-VOLTS with --vdd")
    inl.add_argument("--vdd", type=float)

    thd = sub.add_parser("thd", help="coherent THD of column v against time")
    thd.add_argument("file")
    thd.add_argument("--frequency", type=float, required=True)
    thd.add_argument("--periods", type=int, required=True)
    thd.add_argument("--harmonics", type=int, default=10)

    spectrum = sub.add_parser("spectrum", help="coherent spectrum of column v in dBc, written as CSV")
    spectrum.add_argument("file")
    spectrum.add_argument("--frequency", type=float, required=True)
    spectrum.add_argument("--periods", type=int, required=True)
    spectrum.add_argument("--harmonics", type=int, default=10)
    spectrum.add_argument("-o", "--output", required=True)

    settle = sub.add_parser("settle", help="settling time of each step, in us")
    settle.add_argument("file")
    settle.add_argument("--start", type=float, action="append", required=True)
    settle.add_argument("--until", type=float, action="append", required=True)
    settle.add_argument("--tolerance", type=float, required=True)
    settle.add_argument("--step", type=float, action="append",
                        help="expected step in volts, signed, once for each --start")
    settle.add_argument("--step-share", type=float, default=0.1,
                        help="largest error of a step, as a share of its expected size")

    margin = sub.add_parser("pm", help="least phase margin over Tian probe runs")
    margin.add_argument("files", nargs="+", help="one file a case: frequency, then re/im of v and i of both runs")

    args = parser.parse_args(argv)
    try:
        if args.what == "inl":
            low, high = level(args.low, args.vdd), level(args.high, args.vdd)
            x, y = read_wrdata(args.file, 2)[1:]
            value, where = endpoint_inl(x, y, low, high)
            print(f"inl_mv = {value * 1e3:.6g}")
            print(f"inl_at_v = {where:.6g}")
        elif args.what == "thd":
            t, v = read_wrdata(args.file, 1)
            value, amplitude = thd_coherent(t, v, args.frequency, args.periods, args.harmonics)
            print(f"thd_db = {value:.6g}")
            print(f"amplitude_vpp = {2 * amplitude:.6g}")
        elif args.what == "spectrum":
            t, v = read_wrdata(args.file, 1)
            bins, dbc = spectrum_dbc(t, v, args.frequency, args.periods, args.harmonics)
            rows = ["frequency_hz,level_dbc"] + [f"{f:.6g},{db:.4f}" for f, db in zip(bins, dbc)]
            Path(args.output).parent.mkdir(parents=True, exist_ok=True)
            Path(args.output).write_text("\n".join(rows) + "\n")
            print(f"spectrum_bins = {len(bins)}")
        elif args.what == "settle":
            if len(args.start) != len(args.until):
                raise MeasureError("each --start needs its --until")
            steps = args.step or [None] * len(args.start)
            if len(steps) != len(args.start):
                raise MeasureError("each --start needs its --step, or no --step is given")
            t, v = read_wrdata(args.file, 1)
            times, sizes = [], []
            for start, until, step in zip(args.start, args.until, steps):
                final = settled_value(t, v, start, until, args.tolerance)
                if step is not None:
                    sizes.append(check_step(t, v, start, final, step, args.step_share))
                window = (t >= start) & (t <= until)
                times.append(settling_time(t[window], v[window], start, args.tolerance, final))
            value, index = worst(times)
            for number, time in enumerate(times, 1):
                print(f"step_{number}_us = {time * 1e6:.6g}")
            for number, size in enumerate(sizes, 1):
                print(f"step_{number}_v = {size:.6g}")
            print(f"settle_us = {value * 1e6:.6g}")
        elif args.what == "pm":
            margins = []
            for number, name in enumerate(args.files, 1):
                columns = read_wrdata(name, 8)
                f = columns[0]
                v1, i1, v2, i2 = (columns[1 + 2 * k] + 1j * columns[2 + 2 * k] for k in range(4))
                value, crossover = phase_margin(f, tian_return_ratio(v1, i1, v2, i2))
                margins.append(value)
                label = case_label(name, number)
                print(f"{label}_pm_deg = {value:.6g}")
                print(f"{label}_ugb_hz = {crossover:.6g}")
            value, index = worst(margins, larger_is_worse=False)
            print(f"phase_margin_deg = {value:.6g}")
            print(f"worst_case = {index + 1}")
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
