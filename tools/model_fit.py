#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_fit.py   model parameters from block simulations
# ----------------------------------------------------------------------
"""Parameters of model/mural_path.va from the tables that the model
benches write, and the model card that ngspice reads.

Every function raises MeasureError on data that it cannot judge.
"""

import math
from pathlib import Path

import numpy

from measure import MeasureError, gain_response, worst

LEVELS = 9


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a text table with one heading line and the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no rows under its heading")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {columns} belong")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table


def level_grid(levels):
    """(low, high) of nine evenly spaced, rising levels."""
    levels = numpy.asarray(levels, float)
    if len(levels) != LEVELS:
        raise MeasureError(f"{len(levels)} levels where the model takes {LEVELS}")
    step = numpy.diff(levels)
    if numpy.any(step <= 0) or numpy.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("the levels are not evenly spaced and rising")
    return float(levels[0]), float(levels[-1])


def positive(values, what):
    values = numpy.asarray(values, float)
    if numpy.any(values <= 0):
        raise MeasureError(f"{what} must be positive at every level")
    return values


# ----------------------------------------------------------------------
# Open-loop response
# ----------------------------------------------------------------------

def _log_crossing(frequency, values, target, first):
    """Frequency where values first falls through target at or after index first, interpolated in log f."""
    below = numpy.nonzero(values[first:] < target)[0]
    if not len(below) or first + below[0] == 0:
        return None
    k = first + int(below[0])
    share = (values[k - 1] - target) / (values[k - 1] - values[k])
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    return 10 ** (x0 + share * (x1 - x0))


def loop_figures(frequency, gain):
    """(DC gain, unity-gain frequency, second pole) of an open-loop response.

    The second pole is taken where the phase passes -135 deg above a tenth
    of the unity-gain frequency, which is where a two-pole amplifier with a
    far dominant pole puts it.
    """
    frequency, gain, magnitude = gain_response(frequency, gain, "loop_figures", "open-loop gain")
    if gain[0].real <= 0:
        raise MeasureError("the open-loop gain is not positive at the lowest frequency, so its sign looks swapped")
    unity = _log_crossing(frequency, numpy.log10(magnitude), 0.0, 0)
    if unity is None:
        raise MeasureError("the open-loop gain never falls to 1")

    # phase from 0 deg at the lowest frequency
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    first = int(numpy.searchsorted(frequency, unity / 10))
    second = _log_crossing(frequency, phase, -135.0, first)
    if second is None:
        raise MeasureError("the phase never passes -135 deg above a tenth of the unity-gain frequency")
    return float(magnitude[0]), unity, second


def gain_bandwidth(unity, second):
    """Gain-bandwidth product that puts a two-pole model's crossover at unity."""
    return unity * math.sqrt(1 + (unity / second) ** 2)


# ----------------------------------------------------------------------
# Slew rate
# ----------------------------------------------------------------------

def _crossing_time(t, v, level, rising):
    past = v >= level if rising else v <= level
    if not past.any() or past[0]:
        raise MeasureError(f"the step does not pass {level:.4g} V after its start")
    k = int(numpy.argmax(past))
    return t[k - 1] + (t[k] - t[k - 1]) * (level - v[k - 1]) / (v[k] - v[k - 1])


def slew_rate(t, v, start, stop, initial, final):
    """Slope in V/s between 20% and 80% of a step from initial to final within start to stop.

    Positive for either direction.
    """
    t, v = numpy.asarray(t, float), numpy.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3 or numpy.any(numpy.diff(t) <= 0):
        raise MeasureError("slew_rate needs rising times and a value at each")
    if final == initial:
        raise MeasureError("slew_rate needs a step")
    window = (t >= start) & (t <= stop)
    if window.sum() < 3:
        raise MeasureError(f"no data from {start} to {stop}")
    t, v = t[window], v[window]
    rising = final > initial
    low = _crossing_time(t, v, initial + 0.2 * (final - initial), rising)
    high = _crossing_time(t, v, initial + 0.8 * (final - initial), rising)
    return 0.6 * abs(final - initial) / (high - low)


# ----------------------------------------------------------------------
# Input recovery
# ----------------------------------------------------------------------

def lagged(x, step, tau):
    """x through a first-order lag of time constant tau, on a uniform grid (backward Euler)."""
    share = step / tau
    y = numpy.empty_like(x)
    y[0] = x[0]
    for k in range(1, len(x)):
        y[k] = (y[k - 1] + share * x[k]) / (1 + share)
    return y


def input_recovery(t, out, mux, source, resistance, c_mux, windows, step=1e-9):
    """(c_diff, c_slow, tau_slow) of the buffer input from steps on the mux node through a resistance.

    The mux node sits at source + R (c_diff d(out - mux)/dt - c_slow (out - lag)/tau
    - c_mux dmux/dt), where lag follows out with tau. tau is searched on a log
    grid and the two capacitances are fitted by least squares inside windows.
    """
    t, out, mux = (numpy.asarray(x, float) for x in (t, out, mux))
    if t.shape != out.shape or t.shape != mux.shape or len(t) < 3 or numpy.any(numpy.diff(t) <= 0):
        raise MeasureError("input_recovery needs rising times with out and mux at each")
    if resistance <= 0 or c_mux < 0:
        raise MeasureError("input_recovery needs a positive resistance")
    grid = numpy.arange(t[0], t[-1], step)
    out, mux = numpy.interp(grid, t, out), numpy.interp(grid, t, mux)
    drive = numpy.array([source(time) for time in grid])
    inside = numpy.zeros(len(grid), bool)
    for low, high in windows:
        inside |= (grid >= low) & (grid <= high)
    if inside.sum() < 10:
        raise MeasureError("the recovery windows hold too few points")

    differential = resistance * numpy.gradient(out - mux, grid)
    target = (mux - drive) + resistance * c_mux * numpy.gradient(mux, grid)
    best = None
    for tau in numpy.geomspace(10e-9, 2e-6, 61):
        recovery = -resistance * (out - lagged(out, step, tau)) / tau
        basis = numpy.vstack([differential[inside], recovery[inside]]).T
        coefficients, *_ = numpy.linalg.lstsq(basis, target[inside], rcond=None)
        error = float(numpy.sqrt(numpy.mean((basis @ coefficients - target[inside]) ** 2)))
        if best is None or error < best[0]:
            best = (error, tau, coefficients)
    _, tau, (c_diff, c_slow) = best
    if c_diff < 0 or c_slow < 0:
        raise MeasureError(f"the input recovery fit gave a negative capacitance ({c_diff:.3g} F, {c_slow:.3g} F)")
    return float(c_diff), float(c_slow), float(tau)


# ----------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------

def settle_error(model, transistors):
    """(worst error in percent, index) of model settling times against the transistors' own."""
    if len(model) != len(transistors) or not len(model):
        raise MeasureError("settle_error needs one model time for each transistor time")
    if any(not math.isfinite(value) or value <= 0 for value in [*model, *transistors]):
        raise MeasureError("settling times must be positive")
    return worst(abs(m - t) / t * 100 for m, t in zip(model, transistors))


# ----------------------------------------------------------------------
# Model card
# ----------------------------------------------------------------------

def card_value(value):
    return f"{value:.6g}"


def table_parameters(prefix, values):
    return " ".join(f"{prefix}_{k}={card_value(value)}" for k, value in enumerate(values))


def model_card(parameters):
    """The .model lines and the subcircuit mural_analog_model, with the ports of mural_analog."""
    p = parameters
    levels = f"level_low={card_value(p['level_low'])} level_high={card_value(p['level_high'])}"
    channels = "\n".join(f"nchannel{k} node{k} mux sel{k} connect vdd vss channel_card" for k in range(8))
    return f"""* Model card, written by tools/model_bench.py from the block simulations of this run
.model channel_card mural_channel_model {levels} c_sel={card_value(p['c_sel'])}
+ {table_parameters('r', p['r'])}
.model buffer_card mural_buffer_model {levels} c_en={card_value(p['c_en'])}
+ {table_parameters('c', p['c'])}
+ {table_parameters('offset', p['offset'])}
+ {table_parameters('gain', p['gain'])}
+ {table_parameters('gbw', p['gbw'])}
+ {table_parameters('second', p['second'])}
+ slew_up={card_value(p['slew_up'])} slew_down={card_value(p['slew_down'])}
+ c_diff={card_value(p['c_diff'])} c_slow={card_value(p['c_slow'])} tau_slow={card_value(p['tau_slow'])}
.model pad_card mural_pad_model r_series={card_value(p['r_series'])}
+ c_core={card_value(p['c_core'])} c_pad={card_value(p['c_pad'])}

.subckt mural_analog_model node0 node1 node2 node3 node4 node5 node6 node7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 connect force mute en pad vdd vss
{channels}
nbuffer mux core core en force mute vdd vss buffer_card
npad core pad vss pad_card

* The rail clamp stays as transistors, because the run stalls under the
* register's edges when the supply has no capacitance.
xclamp vdd vss mural_rail_clamp
.ends mural_analog_model
"""


def read_card(path):
    """Parameters back from a model card that model_card wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith((".model", "+")):
            for word in line.split():
                if "=" in word:
                    name, _, value = word.partition("=")
                    try:
                        values[name] = float(value)
                    except ValueError:
                        raise MeasureError(f"{path}: {word!r} is not a parameter") from None
    card = {}
    for name in ("r", "c", "offset", "gain", "gbw", "second"):
        table = [values.get(f"{name}_{k}") for k in range(LEVELS)]
        if None in table:
            raise MeasureError(f"{path} lacks the table {name}")
        card[name] = table
    for name in ("level_low", "level_high", "c_sel", "c_en", "slew_up", "slew_down", "c_diff", "c_slow", "tau_slow",
                 "r_series", "c_core", "c_pad"):
        if name not in values:
            raise MeasureError(f"{path} lacks {name}")
        card[name] = values[name]
    return card
