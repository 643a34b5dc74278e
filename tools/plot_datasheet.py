#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_datasheet.py   generates the PNG plots of doc/
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# 800 x 500 pixels
FIGURE_SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    """A plot cannot be drawn from what it was given."""


# ----------------------------------------------------------------------
# Runs and their sources
# ----------------------------------------------------------------------

def run_source(run):
    """Which cells of a signoff run were extracted and which were schematics, from its cells.spice."""
    cells = Path(run) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{run} holds no cells.spice, so the source of its figure is unknown")
    extracted, schematic = [], []
    for line in cells.read_text().splitlines():
        found = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if found and not line.startswith("* The cells of"):
            (extracted if found.group(2) else schematic).append(found.group(1))
    if not extracted and not schematic:
        raise PlotError(f"{cells} names no cell")
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def run_name(run):
    """CONFIG.sim.BENCH and the run folder, as signoff names them."""
    run = Path(run)
    if len(run.parents) < 3:
        raise PlotError(f"{run} is not a run folder of signoff")
    return f"{run.parents[2].name}/{run.name}"


def run_vdd(run):
    """The corner's supply, from the deck that signoff wrote."""
    deck = Path(run) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{run} holds no run.sp")
    found = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", deck.read_text(), re.MULTILINE)
    if not found:
        raise PlotError(f"{deck} sets no vdd")
    return float(found.group(1))


def spec_limit(limits, name, key):
    rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == name and key in row:
            return float(row[key])
    raise PlotError(f"{limits} has no {key} for the row {name}")


def caption(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 160), fontsize=7, color="0.3", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{Path(path).name} = {Path(path).stat().st_size / 1024:.1f} kB")


# ----------------------------------------------------------------------
# INL against level
# ----------------------------------------------------------------------

def plot_inl(run, limits, output):
    run = Path(run)
    vdd = run_vdd(run)
    low, high = 0.1, vdd - 0.1
    levels, output_v = measure.read_wrdata(run / "linearity.dat", 2)[1:]
    x, error = measure.inl_curve(levels, output_v, low, high)
    inl, where = measure.endpoint_inl(levels, output_v, low, high)
    limit = spec_limit(limits, "inl", "max")

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(bottom=0.2)
    axis.plot(x, error * 1e3, color="C0")
    axis.plot([where], [numpy.interp(where, x, error) * 1e3], "o", color="C3")
    axis.annotate(f"INL {inl * 1e3:.2f} mV at {where:.2f} V", (where, numpy.interp(where, x, error) * 1e3),
                  textcoords="offset points", xytext=(10, 10), color="C3")
    for sign in (1, -1):
        axis.axhline(sign * limit, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("node0 level (V)")
    axis.set_ylabel("end-point error at the pad (mV)")
    axis.set_title(f"Buffered-path INL, 100 kohm source, {low:.1f} V to {high:.2f} V (limit {limit:g} mV dashed)")
    axis.grid(True, alpha=0.3)
    caption(figure, f"Run {run_name(run)}, nominal (no mismatch). {run_source(run)}.")
    save(figure, output)


# ----------------------------------------------------------------------
# Settling around the select edges
# ----------------------------------------------------------------------

def settling_steps(config):
    """(starts, untils, tolerance) from the settling bench's post command."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    post = next((bench.get("post", "") for bench in benches if bench.get("name") == "settling"), "")
    starts = [float(value) for value in re.findall(r"--start (\S+)", post)]
    untils = [float(value) for value in re.findall(r"--until (\S+)", post)]
    tolerance = re.findall(r"--tolerance (\S+)", post)
    if not starts or len(starts) != len(untils) or len(tolerance) != 1:
        raise PlotError(f"{config} gives the settling bench no post command with its edges and tolerance")
    return starts, untils, float(tolerance[0])


def plot_settling(run, config, output):
    run = Path(run)
    starts, untils, tolerance = settling_steps(config)
    t, v = measure.read_wrdata(run / "settling.dat", 1)

    figure, axes = plt.subplots(2, len(starts), figsize=FIGURE_SIZE, sharex="col", squeeze=False)
    figure.subplots_adjust(bottom=0.17, hspace=0.1, wspace=0.3)
    for column, (start, until) in enumerate(zip(starts, untils)):
        final = measure.settled_value(t, v, start, until, tolerance)
        window = (t >= start) & (t <= until)
        settle = measure.settling_time(t[window], v[window], start, tolerance, final)
        shown = (t >= start - 0.3e-6) & (t <= start + 3e-6)
        time_us = (t[shown] - start) * 1e6
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time_us, v[shown], color="C0")
        top.set_title(f"select edge at {start * 1e6:.2f} us", fontsize=9)
        top.set_ylabel("pad (V)")
        bottom.plot(time_us, (v[shown] - final) * 1e3, color="C0")
        bottom.axhspan(-tolerance * 1e3, tolerance * 1e3, color="C2", alpha=0.2)
        bottom.set_ylim(-5 * tolerance * 1e3, 5 * tolerance * 1e3)
        bottom.set_ylabel("pad - final (mV)")
        bottom.set_xlabel("time after the select edge (us)")
        for axis in (top, bottom):
            axis.axvline(settle * 1e6, color="C3", linestyle="--", linewidth=0.8)
            axis.grid(True, alpha=0.3)
        bottom.annotate(f"{settle * 1e6:.2f} us to {tolerance * 1e3:g} mV", (settle * 1e6, 3 * tolerance * 1e3),
                        textcoords="offset points", xytext=(5, 0), color="C3", fontsize=8)
    figure.suptitle("Pad settling for 1 V channel-to-channel steps, 10 kohm sources, 10 pF", fontsize=10)
    caption(figure, f"Run {run_name(run)}. {run_source(run)}.")
    save(figure, output)


# ----------------------------------------------------------------------
# Loop gain and phase margin
# ----------------------------------------------------------------------

def plot_loop_gain(run, limits, output):
    run = Path(run)
    files = sorted(run.glob("r*_*.dat"))
    if not files:
        raise PlotError(f"{run} holds no loop-gain data")
    cases = []
    for path in files:
        columns = measure.read_wrdata(path, 8)
        v1, i1, v2, i2 = (columns[1 + 2 * k] + 1j * columns[2 + 2 * k] for k in range(4))
        gain = measure.tian_return_ratio(v1, i1, v2, i2)
        margin, crossover = measure.phase_margin(columns[0], gain)
        cases.append((margin, crossover, path.stem, columns[0], gain))
    margin, index = measure.worst([case[0] for case in cases], larger_is_worse=False)
    limit = spec_limit(limits, "phase_margin", "min")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    figure.subplots_adjust(bottom=0.17, hspace=0.08)
    for number, (_, _, name, frequency, gain) in enumerate(cases):
        style = {"color": "C0", "linewidth": 1.6, "zorder": 3} if number == index else {"color": "0.75", "linewidth": 0.8}
        upper.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), **style)
        lower.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))), **style)
    crossover, name = cases[index][1], cases[index][2]
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(-180, color="0.5", linewidth=0.8)
    lower.plot([crossover, crossover], [-180, margin - 180], color="C3", linewidth=2)
    lower.annotate(f"{margin:.1f} deg at {crossover / 1e6:.2f} MHz ({name})", (crossover, margin - 180),
                   textcoords="offset points", xytext=(8, 8), color="C3", fontsize=8)
    for axis in (upper, lower):
        axis.axvline(crossover, color="C3", linestyle="--", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"Buffer loop gain, {len(cases)} cases in grey, least margin in blue (limit {limit:g} deg)",
                    fontsize=10)
    caption(figure, f"Run {run_name(run)}, Tian probe at the core side of the pad network. {run_source(run)}.")
    save(figure, output)


# ----------------------------------------------------------------------
# Leakage against node voltage
# ----------------------------------------------------------------------

def plot_leakage(runs, limits, output):
    if not runs:
        raise PlotError("no leakage run was given")
    limit = spec_limit(limits, "leakage", "max")
    figure, (selected, unselected) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    figure.subplots_adjust(bottom=0.2, wspace=0.3)
    names = []
    for number, run in enumerate(runs):
        run = Path(run)
        level, selected_pa, open_pa = measure.read_wrdata(run / "leakage_sweep.dat", 2)
        label = run.name.replace("_temp_", ", ").replace(".0", "") + " C"
        selected.plot(level, selected_pa, "o-", markersize=3, color=f"C{number}", label=label)
        unselected.plot(level, open_pa, "o-", markersize=3, color=f"C{number}", label=label)
        names.append(run.name)
    selected.set_title("channel 0 selected", fontsize=10)
    unselected.set_title("channel 0 open, channel 3 selected", fontsize=10)
    for axis in (selected, unselected):
        axis.set_xlabel("node0 voltage (V)")
        axis.set_ylabel("current drawn from node0 (pA)")
        axis.grid(True, alpha=0.3)
    selected.legend(fontsize=8)
    figure.suptitle(f"Leakage into a monitored node, other nodes at their nominal levels (limit {limit:g} pA)",
                    fontsize=10)
    first = Path(runs[0])
    caption(figure, f"Runs {first.parents[2].name}/{{{', '.join(names)}}}. {run_source(first)}.")
    save(figure, output)


# ----------------------------------------------------------------------
# Pad current of the 5.5 V tolerant pad
# ----------------------------------------------------------------------

PAD_STATES = (("powerdown", "power-down", "-"), ("held", "vdd held at 0 V", "--"), ("open", "vdd open", ":"))


def read_print_columns(path, columns):
    """Rows of an ngspice 'print col' listing: an index and then the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].isdigit():
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise PlotError(f"{path}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: every row must hold an index and {columns} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    return numpy.array(rows).T


def plot_pad_current(runs, limits, output):
    if not runs:
        raise PlotError("no pad-current run was given")
    limit = spec_limit(limits, "hv_pad_current", "max")
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(bottom=0.2)
    names = []
    for number, run in enumerate(runs):
        run = Path(run)
        label = run.name.replace("_temp_", ", ").replace(".0", "") + " C"
        for state, text, style in PAD_STATES:
            columns = read_print_columns(run / f"pad_current_{state}.txt", 3 if state == "open" else 2)
            order = numpy.argsort(columns[0])
            level, current = columns[0][order], numpy.abs(columns[1][order]) * 1e9
            axis.semilogy(level, numpy.maximum(current, 1e-3), style, marker="o", markersize=2.5,
                          color=f"C{number}", label=f"{label}, {text}")
        names.append(run.name)
    axis.axhline(limit, color="0.3", linewidth=1)
    axis.set_xlabel("pad voltage (V)")
    axis.set_ylabel("|pad current| (nA)")
    axis.set_xlim(0, 5.6)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    figure.suptitle(f"Pad current of the 5.5 V tolerant pad, forced by the tester (limit {limit:g} nA)", fontsize=10)
    first = Path(runs[0])
    caption(figure, f"Runs {first.parents[2].name}/{{{', '.join(names)}}}, one operating point for each level. "
                    f"{run_source(first)}.")
    save(figure, output)


# ----------------------------------------------------------------------
# THD spectrum
# ----------------------------------------------------------------------

def read_spectrum(path):
    """Columns frequency_hz and level_dbc, the fundamental at 0 dBc."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != "frequency_hz,level_dbc":
        raise PlotError(f"{path} does not start with the header frequency_hz,level_dbc")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}:{number}: not two numbers: {line[:60]!r}") from None
        if len(words) != 2:
            raise PlotError(f"{path}:{number}: not two numbers: {line[:60]!r}")
    data = numpy.array(rows)
    if len(data) < 3 or not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path} needs three rows or more of rising, finite frequencies")
    if abs(numpy.max(data[:, 1])) > 0.01:
        raise PlotError(f"{path} does not put the fundamental at 0 dBc")
    return data[:, 0], data[:, 1]


def plot_spectrum(path, source, output):
    frequency, level = read_spectrum(path)
    fundamental = frequency[int(numpy.argmax(level))]
    floor = max(numpy.min(level), -160)

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(bottom=0.2)
    axis.vlines(frequency / 1e3, floor, numpy.maximum(level, floor), color="C0", linewidth=1)
    axis.plot(frequency / 1e3, numpy.maximum(level, floor), ".", color="C0", markersize=3)
    harmonics = numpy.arange(2, int(frequency[-1] / fundamental) + 1)
    for k in harmonics:
        near = int(numpy.argmin(numpy.abs(frequency - k * fundamental)))
        if abs(frequency[near] - k * fundamental) < 1e-6 * fundamental:
            axis.annotate(f"H{k}", (frequency[near] / 1e3, level[near]), textcoords="offset points",
                          xytext=(0, 4), ha="center", fontsize=7, color="C3")
    axis.set_ylim(floor - 5, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Pad spectrum, {fundamental / 1e3:g} kHz 1.4 Vpp from 100 kohm into 10 pF", fontsize=10)
    axis.grid(True, alpha=0.3)
    caption(figure, f"Spectrum {path}. Source: {source}.")
    save(figure, output)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG plots of doc/ from signoff runs")
    parser.add_argument("--linearity", help="run folder of the linearity bench")
    parser.add_argument("--settling", help="run folder of the settling bench")
    parser.add_argument("--stability", help="run folder of the stability bench")
    parser.add_argument("--leakage", nargs="+", help="run folders of the leakage_sweep bench")
    parser.add_argument("--pad-current", nargs="+", help="run folders of the hv_pad_current bench")
    parser.add_argument("--config-hv", default="signoff/mural_hv.toml", help="configuration holding hv_pad_current")
    parser.add_argument("--thd-spectrum", help="CSV with columns frequency_hz,level_dbc")
    parser.add_argument("--thd-source", help="what made the CSV (model, extracted or schematic, and its run)")
    parser.add_argument("--limits", default="signoff/mural.limits.toml")
    parser.add_argument("--config", default="signoff/mural.toml", help="configuration holding the settling bench")
    parser.add_argument("-o", "--output", default="doc")
    args = parser.parse_args(argv)

    output = Path(args.output)
    jobs = []
    if args.linearity:
        jobs.append(("inl.png", lambda path: plot_inl(args.linearity, args.limits, path)))
    if args.settling:
        jobs.append(("settling.png", lambda path: plot_settling(args.settling, args.config, path)))
    if args.stability:
        jobs.append(("loop_gain.png", lambda path: plot_loop_gain(args.stability, args.limits, path)))
    if args.leakage:
        jobs.append(("leakage.png", lambda path: plot_leakage(args.leakage, args.limits, path)))
    if args.pad_current:
        jobs.append(("pad_current_hv.png", lambda path: plot_pad_current(args.pad_current, args.config_hv, path)))
    if args.thd_spectrum:
        if not args.thd_source:
            parser.error("--thd-spectrum needs --thd-source")
        jobs.append(("thd_spectrum.png", lambda path: plot_spectrum(args.thd_spectrum, args.thd_source, path)))
    if not jobs:
        parser.error("no plot was asked for")

    failed = 0
    output.mkdir(parents=True, exist_ok=True)
    for name, job in jobs:
        try:
            job(output / name)
        except (MeasureError, PlotError, OSError) as error:
            print(f"plot error, {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
