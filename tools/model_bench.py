#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py   model extraction and settling against the transistors
# ----------------------------------------------------------------------
"""Command of the bench "model" in signoff/mural.toml."""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

import model_fit
from measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Mux node steps of benches/model_slew.sp: start, end of window, initial and final level, and its source
SLEW_STEPS = {"up": (1e-6, 3.9e-6, 0.4, 1.4), "down": (4e-6, 7e-6, 1.4, 0.4)}
SLEW_SOURCE = 10e3

# Frequency at which benches/model_channel.sp reads the mux node capacitance
CHANNEL_FREQUENCY = 100e3

SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                         r"unknown subckt|unable to open|no such command|\bfailed!", re.I | re.M)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not found:
        raise MeasureError(f"subcircuit {name} not found")
    return found[0]


def hierarchy(pdk_root):
    """Levels above the leaf cells, and the register with its drivers, as benches/settling.sp includes them."""
    core = (CELLS / "mural_core.spice").read_text()
    analog = re.sub(r"(?m)^\.include .*\n", "", (CELLS / "mural_analog.spice").read_text())
    register = (CELLS / "mural_register_rtl.spice").read_text().replace("$ROOT", str(ROOT))
    driver = subcircuit(Path(pdk_root, STANDARD_CELLS).read_text(), "sky130_fd_sc_hd__buf_2")
    parts = [subcircuit(core, "mural_core_wells"), analog, register, driver]
    return "* Levels above the leaf cells, written by tools/model_bench.py\n" + "\n".join(parts) + "\n"


def block_deck(name, header, netlist, hierarchy_file):
    """A model extraction deck from benches/, with this run's models and cells."""
    text = (BENCHES / name).read_text()
    text = text.replace(".include header.spice", f'.include "{header}"')
    text = text.replace(".include hierarchy.spice", f'.include "{hierarchy_file}"')
    return text.replace(".include cells.spice", f'.include "{netlist}"')


def settling_deck(header, netlist, hierarchy_file, model_card=None):
    """benches/settling.sp with this run's models and cells, or with the model in place of mural_analog."""
    title, *body = (BENCHES / "settling.sp").read_text().splitlines()
    includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{hierarchy_file}"']
    if model_card is not None:
        includes.append(f'.include "{model_card}"')
    kept = []
    for line in body:
        if line.startswith((".lib ", ".param vdd=", ".include ../cells/")):
            continue
        if line.startswith(".include frames_settling.inc"):
            line = f'.include "{BENCHES / "frames_settling.inc"}"'
        if model_card is not None:
            line = re.sub(r"\bmural_analog$", "mural_analog_model", line)
        kept.append(line)
    if model_card is not None and not any(line.endswith("mural_analog_model") for line in kept):
        raise MeasureError("benches/settling.sp has no mural_analog instance to replace")
    return "\n".join([title, *includes, *kept]) + "\n"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def start(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder, what):
    code = process.wait()
    text = (folder / "run.log").read_text(errors="replace")
    trouble = SPICE_ERROR.search(text)
    if code != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {code}"
        raise MeasureError(f"the {what} run failed ({reason}); see {folder / 'run.log'}")
    return text


def run(deck, folder, what):
    return finish(start(deck, folder), folder, what)


def selections_ok(text, folder, what):
    found = re.findall(r"^selections_ok = (\S+)", text, re.M)
    if found != ["1"]:
        raise MeasureError(f"the {what} run did not select the channels where the measure expects; see {folder / 'run.log'}")


def settle_arguments():
    """Select edges, windows and tolerance from the post script of the bench settling in signoff/mural.toml."""
    config = tomllib.loads((ROOT / "signoff" / "mural.toml").read_text())
    posts = [bench.get("post", "") for bench in config.get("bench", []) if bench.get("name") == "settling"]
    words = shlex.split(posts[0]) if posts else []
    if "settle" not in words:
        raise MeasureError("signoff/mural.toml has no settling bench that runs tools/measure.py settle")
    return words[words.index("settle") + 2:]


def settle_times(folder, what):
    """(step up, step down) in seconds, from tools/measure.py settle as the settling bench runs it."""
    command = [sys.executable, str(ROOT / "tools" / "measure.py"), "settle", str(folder / "settling.dat"),
               *settle_arguments()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"the settling measure of the {what} run failed: {done.stderr.strip()}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    try:
        return float(values["step_1_us"]) * 1e-6, float(values["step_2_us"]) * 1e-6
    except (KeyError, ValueError):
        raise MeasureError(f"the settling measure of the {what} run printed no step times") from None


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def parameters(folder):
    """Model parameters from the tables of the four extraction decks."""
    channel = model_fit.read_table(folder / "channel" / "model_channel.txt", 3)
    levels = channel[:, 0]
    low, high = model_fit.level_grid(levels)
    resistance = model_fit.positive(channel[:, 1], "the channel resistance")
    capacitance = model_fit.positive(channel[:, 2], "the mux node capacitance")

    inputs = model_fit.read_table(folder / "channel" / "model_inputs.txt", 2)
    if len(inputs) != 1 or numpy.any(inputs <= 0):
        raise MeasureError("the select and enable loads must be one row of positive values")
    c_sel, c_en = inputs[0]

    error = model_fit.read_table(folder / "buffer" / "model_error.txt", 2)
    if not numpy.allclose(error[:, 0], levels, atol=1e-6):
        raise MeasureError("the buffer levels differ from the channel levels")
    gains, gbws, seconds, unities = [], [], [], []
    for k in range(model_fit.LEVELS):
        frequency, real, imaginary = read_wrdata(folder / "buffer" / f"model_gain_{k}.txt", 2)
        gain, unity, second = model_fit.loop_figures(frequency, real + 1j * imaginary)
        gains.append(gain)
        unities.append(unity)
        seconds.append(second)
        gbws.append(model_fit.gain_bandwidth(unity, second))

    # The follower's output is gain / (1 + gain) (in + offset), so this offset gives back the measured error.
    offsets = [e * (1 + 1 / a) + level / a for e, level, a in zip(error[:, 1], levels, gains)]

    t, out, mux = read_wrdata(folder / "slew" / "model_slew.txt", 2)
    slew = {direction: model_fit.slew_rate(t, out, *step) for direction, step in SLEW_STEPS.items()}

    # Each window opens once the mux node's own RC edge is over.
    windows = [(start + 60e-9, stop) for start, stop, _, _ in SLEW_STEPS.values()]

    def source(time):
        level = SLEW_STEPS["up"][2]
        for start, _, _, final in SLEW_STEPS.values():
            if time > start + 0.5e-9:
                level = final
        return level

    c_diff, c_slow, tau_slow = model_fit.input_recovery(t, out, mux, source, SLEW_SOURCE, float(numpy.mean(capacitance)),
                                                        windows)

    # The small-signal mux capacitance already holds what the recovery branch draws at the channel run's frequency.
    omega = 2 * math.pi * CHANNEL_FREQUENCY
    capacitance = model_fit.positive(capacitance - c_slow / (1 + (omega * tau_slow) ** 2),
                                     "the mux node capacitance less the recovery branch")

    pad = model_fit.read_table(folder / "pad" / "model_pad.txt", 3)
    if len(pad) != 1:
        raise MeasureError("the pad table must hold one row")
    r_series, c_core, c_pad = pad[0]
    if r_series <= 0 or c_core <= 0 or c_pad <= 0:
        raise MeasureError("the pad network's resistance and capacitances must be positive")

    return {"level_low": low, "level_high": high, "r": list(resistance), "c": list(capacitance),
            "c_sel": c_sel, "c_en": c_en,
            "offset": offsets, "gain": gains, "gbw": gbws, "second": seconds, "unity": unities,
            "slew_up": slew["up"], "slew_down": slew["down"],
            "c_diff": c_diff, "c_slow": c_slow, "tau_slow": tau_slow,
            "r_series": r_series, "c_core": c_core, "c_pad": c_pad}


def figures(p):
    """Extracted parameters as printed figures."""
    middle = model_fit.LEVELS // 2
    rows = [
        ("channel_r_max_ohm", max(p["r"])),
        ("channel_r_min_ohm", min(p["r"])),
        ("mux_c_min_ff", min(p["c"]) * 1e15),
        ("mux_c_max_ff", max(p["c"]) * 1e15),
        ("select_c_ff", p["c_sel"] * 1e15),
        ("enable_c_ff", p["c_en"] * 1e15),
        ("offset_min_mv", min(p["offset"]) * 1e3),
        ("offset_max_mv", max(p["offset"]) * 1e3),
        ("gain_min_db", 20 * math.log10(min(p["gain"]))),
        ("unity_min_mhz", min(p["unity"]) * 1e-6),
        ("unity_middle_mhz", p["unity"][middle] * 1e-6),
        ("dominant_pole_middle_hz", p["gbw"][middle] / p["gain"][middle]),
        ("second_pole_min_mhz", min(p["second"]) * 1e-6),
        ("second_pole_middle_mhz", p["second"][middle] * 1e-6),
        ("slew_up_v_per_us", p["slew_up"] * 1e-6),
        ("slew_down_v_per_us", p["slew_down"] * 1e-6),
        ("input_c_diff_pf", p["c_diff"] * 1e12),
        ("input_c_slow_pf", p["c_slow"] * 1e12),
        ("input_tau_slow_ns", p["tau_slow"] * 1e9),
        ("pad_r_ohm", p["r_series"]),
        ("pad_c_core_ff", p["c_core"] * 1e15),
        ("pad_c_pad_ff", p["c_pad"] * 1e15),
    ]
    return rows


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="model extraction and settling against the transistors")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    try:
        for name in ("folder", "header", "netlist"):
            if not getattr(args, name):
                raise MeasureError(f"no {name}: run under signoff, or give --{name}")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise MeasureError("PDK_ROOT is not set")
        folder = Path(args.folder).resolve()
        header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
        hierarchy_file = folder / "hierarchy.spice"
        hierarchy_file.write_text(hierarchy(pdk_root))
    except MeasureError as problem:
        print(f"model bench error: {problem}", file=sys.stderr)
        return 1

    # The transistor run is the long one, so the block runs go beside it.
    transistor_folder = folder / "transistors"
    transistors = start(settling_deck(header, netlist, hierarchy_file), transistor_folder)
    try:
        for block in ("channel", "buffer", "slew", "pad"):
            run(block_deck(f"model_{block}.sp", header, netlist, hierarchy_file), folder / block, f"{block} extraction")
        values = parameters(folder)
        card = folder / "model_card.spice"
        card.write_text(model_fit.model_card(values))

        # model
        model_folder = folder / "model"
        text = run(settling_deck(header, netlist, hierarchy_file, card), model_folder, "model settling")
        selections_ok(text, model_folder, "model")
        model_times = settle_times(model_folder, "model")

        # transistors
        text = finish(transistors, transistor_folder, "transistor settling")
        selections_ok(text, transistor_folder, "transistor")
        transistor_times = settle_times(transistor_folder, "transistor")
        error, _ = model_fit.settle_error(model_times, transistor_times)
    except MeasureError as problem:
        print(f"model bench error: {problem}", file=sys.stderr)
        return 1
    finally:
        if transistors.poll() is None:
            transistors.kill()
            transistors.wait()

    for name, value in figures(values):
        print(f"{name} = {value:.6g}")
    for label, times in (("model", model_times), ("transistor", transistor_times)):
        print(f"{label}_up_us = {times[0] * 1e6:.6g}")
        print(f"{label}_down_us = {times[1] * 1e6:.6g}")
    print(f"settle_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
