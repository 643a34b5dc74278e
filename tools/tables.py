#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tables.py   gm/ID, off-current and inverter-delay tables from ngspice
# ----------------------------------------------------------------------
"""Writes build/tables/gmid.csv, offcurrent.csv and inverter.csv.

Each table comes from ngspice runs on the kit's combined models at the
corners that sign-off uses. Sizes in the cells quote these figures.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# ----------------------------------------------------------------------
# Corners and devices
# ----------------------------------------------------------------------

CORNERS = {
    "tt": (1.80, 27),
    "ss": (1.62, 0),
    "ff": (1.98, 85),
}

DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.5, 1.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 4.0]),
    "pfet_01v8":     ("p", [0.35, 0.5, 1.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 4.0]),
}

WIDTH = 10.0
STEP = 0.01


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run_deck(text, folder):
    deck = Path(folder) / "deck.sp"
    deck.write_text(text)
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def read_columns(path):
    """wrdata writes pairs of columns (x, y) for each vector."""
    rows = [[float(word) for word in line.split()] for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows:
        raise RuntimeError(f"{path} holds no data")
    return rows


# ----------------------------------------------------------------------
# gm/ID sweep
# ----------------------------------------------------------------------

def gmid_rows(device, length, corner):
    kind, _ = DEVICES[device]
    vdd, temp = CORNERS[corner]
    sign = 1 if kind == "n" else -1
    body = "0" if kind == "n" else "vdd"
    with tempfile.TemporaryDirectory() as folder:
        text = f"""* gm/ID sweep
.lib {MODELS} {corner}
.temp {temp}
vdd vdd 0 {vdd}
vd d 0 {vdd / 2}
vg g 0 0
x1 d g {"0" if kind == "n" else "vdd"} {body} sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}
.control
dc vg 0 {vdd} {STEP}
wrdata {folder}/out.txt i(vd)
.endc
.end
"""
        if kind == "p":
            text = text.replace(f"vg g 0 0", f"vg g vdd 0").replace(f"dc vg 0 {vdd} {STEP}", f"dc vg 0 -{vdd} -{STEP}")
        run_deck(text, folder)
        data = read_columns(Path(folder) / "out.txt")
    gate = [abs(row[0]) for row in data]
    current = [abs(row[1]) for row in data]
    rows = []
    for index in range(1, len(gate) - 1):
        gm = (current[index + 1] - current[index - 1]) / (gate[index + 1] - gate[index - 1])
        if current[index] <= 0:
            continue
        rows.append({
            "device": device, "corner": corner, "l_um": length, "vgs_v": round(sign * gate[index], 4),
            "id_per_um_a": current[index] / WIDTH, "gm_over_id": gm / current[index],
        })
    return rows


# ----------------------------------------------------------------------
# Off-current at Vgs = 0
# ----------------------------------------------------------------------

def offcurrent_rows(device, length, corner, temp):
    kind, _ = DEVICES[device]
    vdd, _ = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        if kind == "n":
            netlist = f"vd d 0 {vdd}\nx1 d 0 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}"
        else:
            netlist = f"vdd vdd 0 {vdd}\nvd d 0 0\nx1 d vdd vdd vdd sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}"
        text = f"""* off-current
.lib {MODELS} {corner}
.temp {temp}
{netlist}
.control
op
print abs(i(vd))
.endc
.end
"""
        output = run_deck(text, folder)
    match = re.search(r"abs\(i\(vd\)\)\s*=\s*(\S+)", output)
    if not match:
        raise RuntimeError(f"no off-current printed for {device} at {corner}")
    return [{"device": device, "corner": corner, "temp_c": temp, "l_um": length,
             "ioff_per_um_a": float(match[1]) / WIDTH}]


# ----------------------------------------------------------------------
# Inverter delay, fan-out of four
# ----------------------------------------------------------------------

INVERTER = "x{n}p {out} {inp} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 {pj}\nx{n}n {out} {inp} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 {nj}"


def inverter_rows(corner):
    vdd, temp = CORNERS[corner]
    lines = [INVERTER.format(n=1, out="a", inp="in", pj=junctions(1), nj=junctions(0.5)),
             INVERTER.format(n=2, out="b", inp="a", pj=junctions(1), nj=junctions(0.5))]
    for load in range(4):
        lines.append(INVERTER.format(n=10 + load, out=f"l{load}", inp="b", pj=junctions(1), nj=junctions(0.5)))
    with tempfile.TemporaryDirectory() as folder:
        text = f"""* inverter delay
.lib {MODELS} {corner}
.temp {temp}
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 100p 100p 4n 8n)
{chr(10).join(lines)}
.control
tran 2p 12n
meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1
meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1
.endc
.end
"""
        output = run_deck(text, folder)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(tphl|tplh)\s*=\s*(\S+)", output)}
    if set(found) != {"tphl", "tplh"}:
        raise RuntimeError(f"inverter delay not measured at {corner}")
    return [{"corner": corner, "tphl_ps": found["tphl"] * 1e12, "tplh_ps": found["tplh"] * 1e12}]


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def write(path, rows):
    if not rows:
        raise RuntimeError(f"{path.name} would be empty")
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="gm/ID, off-current and inverter-delay tables")
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    gmid_jobs = [(device, length, corner) for device, (_, lengths) in DEVICES.items() for length in lengths for corner in CORNERS]
    off_jobs = [(device, length, corner, temp) for device, (_, lengths) in DEVICES.items() for length in lengths
                for corner in CORNERS for temp in sorted({CORNERS[corner][1], 85})]
    with ThreadPoolExecutor(args.jobs) as pool:
        gmid = [row for rows in pool.map(lambda job: gmid_rows(*job), gmid_jobs) for row in rows]
        off = [row for rows in pool.map(lambda job: offcurrent_rows(*job), off_jobs) for row in rows]
        inverter = [row for rows in pool.map(inverter_rows, CORNERS) for row in rows]
    if not all(math.isfinite(row["gm_over_id"]) for row in gmid):
        raise RuntimeError("a gm/ID value is not finite")
    write(out / "gmid.csv", gmid)
    write(out / "offcurrent.csv", off)
    write(out / "inverter.csv", inverter)
    print(f"tables: {len(gmid)} gm/ID rows, {len(off)} off-current rows, {len(inverter)} inverter rows in {out}")


if __name__ == "__main__":
    sys.exit(main())
