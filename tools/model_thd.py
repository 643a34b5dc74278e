#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_thd.py   long THD spectrum of the model at one corner
# ----------------------------------------------------------------------
"""Runs benches/model_distortion.sp with the model card that the bench
"model" extracted at a corner, and prints THD and the first harmonics.
"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, coherent_spectrum, harmonic_levels, read_wrdata, spectrum_dbc, thd_coherent

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 10e3
PERIODS = 64
HARMONICS = 10

# 64 periods at the deck's 0.1 us output step
POINTS = 64000


def run(bench_folder, folder):
    """Simulate the deck in folder with the header, cells and model card of a model bench run."""
    bench_folder, folder = Path(bench_folder).resolve(), Path(folder).resolve()
    for name in ("header.spice", "cells.spice", "model_card.spice"):
        if not (bench_folder / name).is_file():
            raise MeasureError(f"{bench_folder / name} does not exist; run the bench model at this corner first")
    deck = (ROOT / "benches" / "model_distortion.sp").read_text()
    for name in ("header.spice", "cells.spice", "model_card.spice"):
        deck = deck.replace(f".include {name}", f'.include "{bench_folder / name}"')
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)

    # ngspice loads the compiled model from its start-up file
    model = ROOT / "build" / "model" / "mural_path.osdi"
    if not model.is_file():
        raise MeasureError(f"{model} does not exist; run make model")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nosdi '{model}'\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0 or "Error" in text or "aborted" in text:
        raise MeasureError(f"the model distortion run failed; see {folder / 'run.log'}")
    return folder / "model_distortion.dat"


def main(argv=None):
    parser = argparse.ArgumentParser(description="long THD spectrum of the model")
    parser.add_argument("bench_folder", help="run folder of the bench model at one corner")
    parser.add_argument("--folder", required=True, help="where the deck runs")
    parser.add_argument("--csv", help="write the spectrum as frequency_hz,level_dbc")
    args = parser.parse_args(argv)
    try:
        t, v = read_wrdata(run(args.bench_folder, args.folder), 1)
        thd, amplitude = thd_coherent(t, v, FREQUENCY, PERIODS, HARMONICS, POINTS)
        _, spectrum = coherent_spectrum(t, v, FREQUENCY, PERIODS, HARMONICS, POINTS)
        bins, levels = spectrum_dbc(t, v, FREQUENCY, PERIODS, HARMONICS, POINTS)
    except MeasureError as error:
        print(f"model thd error: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {thd:.6g}")
    print(f"amplitude_vpp = {2 * amplitude:.6g}")
    for k, level in enumerate(harmonic_levels(spectrum, PERIODS, 5), 2):
        print(f"h{k}_dbc = {level:.6g}")
    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["frequency_hz", "level_dbc"])
            for frequency, level in zip(bins, levels):
                writer.writerow([f"{frequency:.6g}", f"{level:.6g}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
