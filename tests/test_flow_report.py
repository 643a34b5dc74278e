# ----------------------------------------------------------------------
# test_flow_report.py   known answers for the register flow figures
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402

DRC_ENTRY = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def write_run(folder, drc=0, antenna_nets=0, antenna_pins=0, unrouted=0, slew=0, capacitance=0,
              slacks=(7.5, 0.35, 9.1, 0.18), glitches=(0, 0), delays=(2.25, 0.82), misses=(0, 0)):
    """Reports in the form the flow, OpenSTA and the gate-level runs leave them."""
    folder = Path(folder)
    files = {
        "drc_report": folder / "5_route_drc.rpt",
        "route_metrics": folder / "5_2_route.json",
        "route_log": folder / "5_2_route.log",
        "antenna_report": folder / "drt_antennas.log",
        "final_metrics": folder / "6_report.json",
        "nets": folder / "nets.log",
        "sta": folder / "sta.log",
        "slow": folder / "gatesim_slow.log",
        "fast": folder / "gatesim_fast.log",
    }
    files["drc_report"].write_text(DRC_ENTRY * drc)
    files["route_metrics"].write_text(json.dumps({"detailedroute__route__drc_errors": drc}))
    files["route_log"].write_text(
        "[INFO ANT-0002] Found 9 net violations.\n[INFO ANT-0001] Found 9 pin violations.\n"
        f"[INFO ANT-0002] Found {antenna_nets} net violations.\n[INFO ANT-0001] Found {antenna_pins} pin violations.\n")
    files["antenna_report"].write_text("")
    files["final_metrics"].write_text(json.dumps({
        "finish__design__instance__count__stdcell": 189,
        "finish__design__instance__area__stdcell": 1659.1,
        "finish__design__instance__count__class:tap_cell": 48,
        "finish__design__instance__area__class:tap_cell": 60.1,
    }))
    files["nets"].write_text(f"signal_nets = 144\nunrouted_nets = {unrouted}\n")
    setup_slow, hold_slow, setup_fast, hold_fast = slacks
    files["sta"].write_text(
        f"setup_slack_slow_ns = {setup_slow}\nhold_slack_slow_ns = {hold_slow}\n"
        f"setup_slack_fast_ns = {setup_fast}\nhold_slack_fast_ns = {hold_fast}\n"
        f"max_slew_violations = {slew}\nmax_capacitance_violations = {capacitance}\n")
    for corner, found, delay, missed in zip(("slow", "fast"), glitches, delays, misses):
        files[corner].write_text(
            "SDF WARNING: slow.sdf:1856: TIMINGCHECK not supported.\n"
            f"frames = 26\nedges = 320\nrises = 24\ndelay_ns = {delay}\n"
            f"misses = {missed}\nglitches = {found}\n")
    return files


def arguments(files):
    names = ["drc_report", "route_metrics", "route_log", "antenna_report", "final_metrics", "nets", "sta"]
    argv = []
    for name in names:
        argv += ["--" + name.replace("_", "-"), str(files[name])]
    return argv + ["--gatesim", f"slow={files['slow']}", "--gatesim", f"fast={files['fast']}"]


def figures(files, capsys):
    assert flow_report.main(arguments(files)) == 0
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_clean_run(tmp_path, capsys):
    found = figures(write_run(tmp_path), capsys)
    assert found["violations"] == 0
    assert found["worst_slack_ns"] == pytest.approx(0.18)
    assert found["cell_count"] == 141
    assert found["cell_area_um2"] == pytest.approx(1599.0)
    assert found["glitches"] == 0
    assert found["delay_slow_ns"] == pytest.approx(2.25)


def test_violations_add_up(tmp_path, capsys):
    files = write_run(tmp_path, drc=2, antenna_nets=3, antenna_pins=4, unrouted=5, slew=6, capacitance=7)
    found = figures(files, capsys)
    assert found["drc_violations"] == 2
    assert found["antenna_violations"] == 7
    assert found["unrouted_nets"] == 5
    assert found["electrical_violations"] == 13
    assert found["violations"] == 27


@pytest.mark.parametrize("slacks, worst", [
    ((7.5, 0.35, 9.1, 0.18), 0.18),
    ((0.12, 0.35, 9.1, 0.18), 0.12),
    ((7.5, -0.05, 9.1, 0.18), -0.05),
    ((7.5, 0.35, -1.5, 0.18), -1.5),
])
def test_worst_slack_in_any_place(tmp_path, capsys, slacks, worst):
    assert figures(write_run(tmp_path, slacks=slacks), capsys)["worst_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("glitches", [(2, 0), (0, 3), (2, 3)])
def test_glitches_add_over_corners(tmp_path, capsys, glitches):
    found = figures(write_run(tmp_path, glitches=glitches), capsys)
    assert found["glitches_slow"] == glitches[0]
    assert found["glitches_fast"] == glitches[1]
    assert found["glitches"] == sum(glitches)


# ----------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["drc_report", "route_metrics", "route_log", "antenna_report", "final_metrics",
                                  "nets", "sta", "slow", "fast"])
def test_missing_report_fails(tmp_path, capsys, name):
    files = write_run(tmp_path)
    files[name].unlink()
    assert flow_report.main(arguments(files)) == 1
    assert capsys.readouterr().out == ""


def test_drc_report_and_metric_disagree(tmp_path):
    files = write_run(tmp_path)
    files["drc_report"].write_text(DRC_ENTRY)
    assert flow_report.main(arguments(files)) == 1


@pytest.mark.parametrize("name, text", [
    ("route_metrics", "{not json"),
    ("route_metrics", "{}"),
    ("final_metrics", '{"finish__design__instance__count__stdcell": "many"}'),
    ("route_log", "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("nets", "signal_nets = 0\nunrouted_nets = 0\n"),
    ("sta", "setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = 1.0\nsetup_slack_fast_ns = 1.0\n"),
    ("sta", "setup_slack_slow_ns = inf\n"),
])
def test_garbled_report_fails(tmp_path, name, text):
    files = write_run(tmp_path)
    files[name].write_text(text)
    assert flow_report.main(arguments(files)) == 1


@pytest.mark.parametrize("change", [
    {"delays": (0.0, 0.82)},
    {"misses": (0, 1)},
])
def test_gate_run_that_proves_nothing_fails(tmp_path, change):
    assert flow_report.main(arguments(write_run(tmp_path, **change))) == 1


@pytest.mark.parametrize("line", ["SDF ERROR: slow.sdf:7: Chosen value not defined.",
                                  "FATAL: mural_register_gatesim_tb.sv:42: no SDF file given"])
def test_gate_run_with_error_fails(tmp_path, line):
    files = write_run(tmp_path)
    files["slow"].write_text(line + "\n" + files["slow"].read_text())
    assert flow_report.main(arguments(files)) == 1


def test_gate_run_that_stopped_fails(tmp_path):
    files = write_run(tmp_path)
    files["fast"].write_text("frames = 26\nedges = 320\nrises = 24\ndelay_ns = 0.8\n")
    assert flow_report.main(arguments(files)) == 1


def test_corner_missing_from_command_fails(tmp_path):
    files = write_run(tmp_path)
    argv = arguments(files)[:-2]
    assert flow_report.main(argv) == 1
