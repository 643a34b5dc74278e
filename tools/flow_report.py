#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow_report.py   figures of the register's flow, timing and gate run
# ----------------------------------------------------------------------
"""Reads what scripts/flow_register.sh left behind and prints the bench's
figures as 'name = number'. A report that is missing or cannot be read
raises FlowReportError, so that no figure is printed in its place."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class FlowReportError(Exception):
    """A report is missing or does not give its figure."""


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} does not exist")
    return path.read_text(errors="replace")


def read_figures(path, names):
    """Values of the 'name = number' lines of a log. The last one of a name counts."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowReportError(f"{path} gives no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from None
    missing = [name for name in names if not isinstance(metrics.get(name), (int, float))]
    if missing:
        raise FlowReportError(f"{path} gives no {', '.join(missing)}")
    return {name: metrics[name] for name in names}


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def drc_violations(report, metrics):
    """Violations in the router's final DRC report, which must agree with its metric.

    The router leaves the report empty when it finds nothing, so an empty
    report counts only together with the metric.
    """
    listed = sum(1 for line in read_text(report).splitlines() if line.startswith("violation type:"))
    counted = read_metrics(metrics, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"]
    if listed != counted:
        raise FlowReportError(f"{report} lists {listed} violations and {metrics} counts {counted}")
    return listed


def antenna_violations(report, log):
    """Nets and pins that the last antenna check of the routing step found."""
    read_text(report)
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", read_text(log))
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", read_text(log))
    if not nets or not pins:
        raise FlowReportError(f"{log} holds no antenna check")
    return int(nets[-1]) + int(pins[-1])


def unrouted_nets(log):
    figures = read_figures(log, ["signal_nets", "unrouted_nets"])
    if figures["signal_nets"] < 1:
        raise FlowReportError(f"{log} counts no signal nets")
    return int(figures["unrouted_nets"])


# ----------------------------------------------------------------------
# Timing and cells
# ----------------------------------------------------------------------

def slacks(log):
    names = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
    return read_figures(log, names)


def electrical_violations(log):
    figures = read_figures(log, ["max_slew_violations", "max_capacitance_violations"])
    return int(sum(figures.values()))


def cells(metrics):
    """Logic cells and their area, tap and fill cells left out."""
    names = [
        "finish__design__instance__count__stdcell",
        "finish__design__instance__area__stdcell",
        "finish__design__instance__count__class:tap_cell",
        "finish__design__instance__area__class:tap_cell",
    ]
    values = read_metrics(metrics, names)
    count = values[names[0]] - values[names[2]]
    area = values[names[1]] - values[names[3]]
    if count < 1 or area <= 0:
        raise FlowReportError(f"{metrics} gives no logic cells")
    return int(count), area


# ----------------------------------------------------------------------
# Gate-level runs
# ----------------------------------------------------------------------

def gate_run(log):
    """Glitches of one annotated run. The run must have ended, selected channels,
    annotated its delays and met every expected change of the switch lines."""
    text = read_text(log)
    errors = [line for line in text.splitlines() if "SDF ERROR" in line or "FATAL" in line]
    if errors:
        raise FlowReportError(f"{log}: {errors[0]}")
    figures = read_figures(log, ["frames", "rises", "delay_ns", "misses", "glitches"])
    if figures["frames"] < 1 or figures["rises"] < 1:
        raise FlowReportError(f"{log}: no channel was selected")
    if figures["delay_ns"] <= 0:
        raise FlowReportError(f"{log}: the switch lines changed with no delay, so the SDF did not take")
    if figures["misses"] > 0:
        raise FlowReportError(f"{log}: the switch lines missed {int(figures['misses'])} expected changes")
    return int(figures["glitches"]), figures["delay_ns"]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def corner_logs(items):
    logs = {}
    for item in items:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            raise FlowReportError(f"--gatesim takes CORNER=LOG with CORNER in {CORNERS}, not {item!r}")
        logs[corner] = path
    missing = [corner for corner in CORNERS if corner not in logs]
    if missing:
        raise FlowReportError(f"no gate-level run at {', '.join(missing)}")
    return logs


def report(args):
    lines = []

    drc = drc_violations(args.drc_report, args.route_metrics)
    antennas = antenna_violations(args.antenna_report, args.route_log)
    unrouted = unrouted_nets(args.nets)
    electrical = electrical_violations(args.sta)
    lines += [
        ("drc_violations", drc),
        ("antenna_violations", antennas),
        ("unrouted_nets", unrouted),
        ("electrical_violations", electrical),
        ("violations", drc + antennas + unrouted + electrical),
    ]

    timing = slacks(args.sta)
    lines += [(name, f"{value:.4f}") for name, value in timing.items()]
    lines.append(("worst_slack_ns", f"{min(timing.values()):.4f}"))

    count, area = cells(args.final_metrics)
    lines += [("cell_count", count), ("cell_area_um2", f"{area:.1f}")]

    glitches = 0
    for corner, log in corner_logs(args.gatesim).items():
        found, delay = gate_run(log)
        glitches += found
        lines += [(f"glitches_{corner}", found), (f"delay_{corner}_ns", f"{delay:.3f}")]
    lines.append(("glitches", glitches))

    return [f"{name} = {value}" for name, value in lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--antenna-report", required=True)
    parser.add_argument("--final-metrics", required=True)
    parser.add_argument("--nets", required=True)
    parser.add_argument("--sta", required=True)
    parser.add_argument("--gatesim", action="append", default=[], metavar="CORNER=LOG")
    args = parser.parse_args(argv)
    try:
        lines = report(args)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
