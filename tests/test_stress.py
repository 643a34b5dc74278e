# ----------------------------------------------------------------------
# test_stress.py   known answers for the device-stress measure
# ----------------------------------------------------------------------
import re
import shutil
import sys
import time
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import stress  # noqa: E402
from stress import StressError  # noqa: E402

CASES = ROOT / "tests/cases/stress"
FIXTURES = ROOT / "tests/fixtures/stress"
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)")

# Node voltages of tests/cases/stress/op.raw
OPERATING_POINT = {
    "vdd": 1.8, "pad": 3.0, "xmacro.core": 0.9, "xmacro.en": 1.8, "xmacro.xcore.in": -0.25,
    "xmacro.xcore.src": 1.7, "xmacro.xpad.gate": 1.5, "xmacro.xpad.rail": 2.5, "xmacro.xpad.trig": 0.3,
    "xmacro.xpad.xsw.mid": 0.1,
}


def write_raw(path, plots):
    """An ngspice ASCII raw file of plots given as (plotname, scale name or None, scale, {node: values})."""
    text = []
    for plotname, scale_name, scale, nodes in plots:
        names = ([scale_name] if scale_name else []) + [f"v({node})" for node in nodes] + ["i(vdd)"]
        columns = ([scale] if scale_name else []) + [numpy.atleast_1d(values) for values in nodes.values()]
        points = len(columns[0])
        columns.append(numpy.full(points, -1e-4))
        text += ["Title: stress measure test deck", "Date: Thu Jan  1 00:00:00  2026", f"Plotname: {plotname}",
                 "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
        for number, name in enumerate(names):
            kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
            text.append(f"\t{number}\t{name}\t{kind}")
        text.append("Values:")
        for point in range(points):
            text.append(f" {point}\t{columns[0][point]:.15e}")
            text += [f"\t{column[point]:.15e}" for column in columns[1:]]
        text.append("")
    Path(path).write_text("\n".join(text))
    return path


def operating_point(path, **changes):
    nodes = dict(OPERATING_POINT)
    for name, value in changes.items():
        nodes[name.replace("__", ".")] = value
    return write_raw(path, [("Operating Point", None, None, nodes)])


def run(capsys, *raw, deck=CASES / "run.sp", under=("xmacro",)):
    """Exit code, {figure: value}, the other lines of the output and the error output."""
    words = [str(path) for path in raw] + ["--deck", str(deck)]
    for name in under:
        words += ["--under", name]
    code = stress.main(words)
    out, error = capsys.readouterr()
    figures, notes = {}, []
    for line in out.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            notes.append(line)
    return code, figures, notes, error


def worst_line(notes, figure):
    return next(line for line in notes if line.startswith(f"worst of {figure}:"))


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_flattening_follows_ports_if_block_and_first_definition():
    devices = stress.devices_under(stress.read_netlist(CASES / "run.sp"), ["xmacro"])
    assert devices == [
        ("xmacro.xcore.xn1", "thin", ("xmacro.core", "xmacro.xcore.in", "0", "0")),
        ("xmacro.xcore.xp1", "thin", ("xmacro.core", "xmacro.xcore.in", "xmacro.xcore.src", "vdd")),
        ("xmacro.xpad.xsw.xn", "thick", ("xmacro.core", "xmacro.xpad.gate", "pad", "0")),
        ("xmacro.xpad.xsw.xthin", "thin", ("xmacro.xpad.xsw.mid", "xmacro.xpad.gate", "0", "0")),
        ("xmacro.xpad.xclamp", "thick", ("xmacro.xpad.rail", "xmacro.xpad.trig", "0", "0")),
    ]


def test_first_parameter_definition_would_choose_the_standard_pad(tmp_path):
    shutil.copy(CASES / "cells.spice", tmp_path)
    deck = (CASES / "run.sp").read_text().replace(".param hv_pad = 1", "")
    (tmp_path / "run.sp").write_text(deck)
    devices = stress.devices_under(stress.read_netlist(tmp_path / "run.sp"), ["xmacro"])
    assert [name for name, _, _ in devices] == ["xmacro.xcore.xn1", "xmacro.xcore.xp1", "xmacro.xpad.xesd"]


def test_several_instances_and_ground_names():
    netlist = stress.read_netlist(CASES / "run.sp")
    devices = stress.devices_under(netlist, ["xmacro", "XSpare"])
    assert devices[-1] == ("xspare.xm", "thin", ("pad", "vdd", "0", "0"))


@pytest.mark.parametrize("name", ["xnone", "xload"])
def test_instance_without_devices_fails(capsys, name):
    code, figures, _, error = run(capsys, CASES / "op.raw", under=("xmacro", name))
    assert code == 1 and not figures


def lines_of(text):
    return [(line.strip().lower(), f"deck:{number}") for number, line in enumerate(text.strip().splitlines(), 1)]


def test_if_blocks_with_elseif_nesting_and_top_level():
    text = """
    .param mode=2 depth=0
    .if (mode == 1)
    r1 a b 1
    .elseif (mode == 2)
    r2 a b 1
    .if (depth == 0)
    r3 a b 1
    .else
    r4 a b 1
    .endif
    .else
    r5 a b 1
    .endif
    .param depth=1e0
    """
    active = [text for text, _ in stress.resolve_blocks(lines_of(text)) if text.startswith("r")]
    assert active == ["r2 a b 1", "r4 a b 1"]


@pytest.mark.parametrize("condition", [
    ".if (mode > 1)", ".if mode == 1", ".if (mode == 1) && (depth == 0)", ".if (mode != 1)",
    ".if (1 == mode)", ".if (missing == 1)", ".elif (mode == 1)", ".if (word == 1)",
])
def test_unsupported_conditions_fail(condition):
    text = f".param mode=1 word={{mode+1}}\n{condition}\nr1 a b 1\n.endif\n"
    with pytest.raises(StressError):
        stress.resolve_blocks(lines_of(text))


def test_condition_on_parameter_defined_inside_a_block_fails():
    text = ".param mode=1\n.if (mode == 1)\n.param depth=1\n.endif\n.if (depth == 1)\nr1 a b 1\n.endif\n"
    with pytest.raises(StressError):
        stress.resolve_blocks(lines_of(text))


def test_unsupported_if_in_deck_fails(capsys):
    code, figures, _, error = run(capsys, CASES / "op.raw", deck=CASES / "bad_if.sp")
    assert code == 1 and not figures
    assert "hv_pad > 0" in error


def test_comments_continuations_and_kit_files(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub/cell.spice").write_text(
        "* cell\n.subckt Cell d g\nxm d g 0 0 sky130_fd_pr__NFET_01V8 w=1 l=0.15 ; trailing\n.ends\n")
    (tmp_path / "top.sp").write_text(
        "title line .subckt x\n.include sub/cell.spice\n.include /opt/pdk/sky130A/none.spice\n"
        "x1 a\n* comment between\n+ b $ comment\n+ cell\n.control\nxbad a b nothing\n.endc\n.end\nxafter a b nothing\n")
    devices = stress.devices_under(stress.read_netlist(tmp_path / "top.sp"), ["x1"])
    assert devices == [("x1.xm", "thin", ("a", "b", "0", "0"))]


@pytest.mark.parametrize("body, message", [
    ("xm d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=1", "no known voltage class"),
    ("xm d g 0 0 sky130_fd_pr__special_nfet_latch w=1 l=1", "no known voltage class"),
    ("xm d g 0 0 mystery", "not defined"),
    ("mm d g 0 0 nmos_ideal w=1 l=1", "not one of the kit's"),
    ("xm d g 0 sky130_fd_pr__nfet_01v8 w=1 l=1", "fewer than four"),
])
def test_unknown_devices_fail(tmp_path, body, message):
    (tmp_path / "top.sp").write_text(f"title\n.subckt cell d g\n{body}\n.ends\nx1 a b cell\n")
    with pytest.raises(StressError, match=message):
        stress.devices_under(stress.read_netlist(tmp_path / "top.sp"), ["x1"])


def test_kit_diodes_resistors_and_capacitors_are_skipped(tmp_path):
    (tmp_path / "top.sp").write_text(
        "title\n.subckt cell d g\nxd d g sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n"
        "xr d g 0 sky130_fd_pr__res_high_po w=0.35 l=1\nxc d g sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n"
        "mn d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n.ends\nx1 a b cell\n")
    devices = stress.devices_under(stress.read_netlist(tmp_path / "top.sp"), ["x1"])
    assert devices == [("x1.mn", "thin", ("a", "b", "0", "0"))]


def test_missing_include_and_port_count_fail(tmp_path):
    (tmp_path / "a.sp").write_text("title\n.include none.spice\n")
    with pytest.raises(StressError):
        stress.read_netlist(tmp_path / "a.sp")
    (tmp_path / "b.sp").write_text("title\n.subckt cell d g\n.ends\nx1 a b c cell\n")
    with pytest.raises(StressError, match="ports"):
        stress.devices_under(stress.read_netlist(tmp_path / "b.sp"), ["x1"])


# ----------------------------------------------------------------------
# Figures on the hand-made raw files
# ----------------------------------------------------------------------

def test_operating_point_worst_is_gate_to_bulk(capsys):
    code, figures, notes, error = run(capsys, CASES / "op.raw")
    assert code == 0
    assert figures == {"thin_max_v": 2.05, "thick_gate_max_v": 2.2, "thick_drain_max_v": 2.5}
    assert "xmacro.xcore.xp1 gate to bulk (xmacro.xcore.in, vdd), op.raw plot 1" in worst_line(notes, "thin_max_v")


def test_thick_gate_and_drain_from_different_points(capsys):
    code, figures, notes, error = run(capsys, CASES / "tran.raw")
    assert code == 0
    assert figures == {"thin_max_v": 5.2, "thick_gate_max_v": 5.2, "thick_drain_max_v": 7.5}
    assert worst_line(notes, "thick_gate_max_v").endswith("xmacro.xpad.xsw.xn gate to bulk (xmacro.xpad.gate, 0), "
                                                          "tran.raw plot 1 (Transient Analysis) at time 1e-06")
    assert worst_line(notes, "thick_drain_max_v").endswith("xmacro.xpad.xclamp drain to source (xmacro.xpad.rail, 0), "
                                                           "tran.raw plot 1 (Transient Analysis) at time 2e-06")


def test_only_figures_have_the_figure_form(capsys):
    code, figures, notes, error = run(capsys, CASES / "op.raw", CASES / "tran.raw")
    assert code == 0 and set(figures) == {"thin_max_v", "thick_gate_max_v", "thick_drain_max_v"}
    assert len(notes) == 4


def test_worst_file_in_both_orders(tmp_path, capsys):
    half = write_raw(tmp_path / "half.raw", [("Operating Point", None, None,
                                              {node: value / 2 for node, value in OPERATING_POINT.items()})])
    for files in ((CASES / "op.raw", half), (half, CASES / "op.raw")):
        code, figures, notes, error = run(capsys, *files)
        assert code == 0 and figures["thin_max_v"] == 2.05
        assert all("op.raw plot 1" in line for line in notes if line.startswith("worst"))


def test_worst_plot_of_a_file_in_both_orders(tmp_path, capsys):
    low = dict(OPERATING_POINT, **{"xmacro.xpad.rail": 2.0})
    high = dict(OPERATING_POINT, **{"xmacro.xpad.rail": 3.5})
    for first, second, plot in ((high, low, 1), (low, high, 2)):
        path = write_raw(tmp_path / "two.raw", [("Operating Point", None, None, first),
                                                ("DC transfer characteristic", "v(v-sweep)", [0.5], second)])
        code, figures, notes, error = run(capsys, path)
        assert code == 0 and figures["thick_drain_max_v"] == 3.5
        assert f"two.raw plot {plot}" in worst_line(notes, "thick_drain_max_v")
    assert worst_line(notes, "thick_drain_max_v").endswith("at v(v-sweep) 0.5")


def test_worst_thin_device_first_then_last(tmp_path, capsys):
    first = operating_point(tmp_path / "first.raw", xmacro__xcore__in=0.5, xmacro__xcore__src=1.0, vdd=1.2,
                            xmacro__xpad__gate=0.5)
    code, figures, notes, error = run(capsys, first)
    assert figures["thin_max_v"] == 0.9 and "xmacro.xcore.xn1 drain to source" in worst_line(notes, "thin_max_v")
    last = operating_point(tmp_path / "last.raw", xmacro__xcore__in=0.5, xmacro__xcore__src=1.0, vdd=1.2)
    code, figures, notes, error = run(capsys, last)
    assert figures["thin_max_v"] == 1.5 and "xmacro.xpad.xsw.xthin gate to source" in worst_line(notes, "thin_max_v")


def test_worst_thick_device_first_then_last(tmp_path, capsys):
    code, figures, notes, error = run(capsys, operating_point(tmp_path / "first.raw", pad=5.0))
    assert figures["thick_drain_max_v"] == 4.1 and figures["thick_gate_max_v"] == 3.5
    assert "xmacro.xpad.xsw.xn drain to source" in worst_line(notes, "thick_drain_max_v")
    assert "xmacro.xpad.xsw.xn gate to source" in worst_line(notes, "thick_gate_max_v")
    code, figures, notes, error = run(capsys, CASES / "op.raw")
    assert "xmacro.xpad.xclamp" in worst_line(notes, "thick_drain_max_v")
    assert "xmacro.xpad.xclamp" in worst_line(notes, "thick_gate_max_v")


def test_factor_of_two(tmp_path, capsys):
    doubled = write_raw(tmp_path / "double.raw", [("Operating Point", None, None,
                                                   {node: 2 * value for node, value in OPERATING_POINT.items()})])
    code, figures, _, error = run(capsys, doubled)
    assert figures == {"thin_max_v": 4.1, "thick_gate_max_v": 4.4, "thick_drain_max_v": 5.0}
    code, figures, _, error = run(capsys, operating_point(tmp_path / "gate.raw", xmacro__xcore__in=-0.5))
    assert figures["thin_max_v"] == 2.3


def test_deck_from_signoff_dir_and_pattern(tmp_path, capsys, monkeypatch):
    for name in ("run.sp", "cells.spice", "op.raw", "tran.raw"):
        shutil.copy(CASES / name, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([str(tmp_path / "*.raw"), "--under", "xmacro"]) == 0
    figures = dict(FIGURE_LINE.match(line).groups() for line in capsys.readouterr().out.splitlines()
                   if FIGURE_LINE.match(line))
    assert figures == {"thin_max_v": "5.200", "thick_gate_max_v": "5.200", "thick_drain_max_v": "7.500"}


def test_class_without_devices_gives_no_figure(tmp_path, capsys):
    (tmp_path / "run.sp").write_text("title\n.subckt cell d g\nxm d g 0 0 sky130_fd_pr__nfet_01v8_lvt\n.ends\n"
                                     "x1 vdd pad cell\n")
    code, figures, notes, error = run(capsys, CASES / "op.raw", deck=tmp_path / "run.sp", under=("x1",))
    assert code == 0 and figures == {"thin_max_v": 3.0}
    assert "no 5 V device under x1, so its figures are not given" in notes


def test_raw_reader_skips_scale_currents_and_device_nodes():
    plots = stress.read_raw(CASES / "tran.raw")
    assert len(plots) == 1 and list(plots[0].scale) == [0, 1e-6, 2e-6]
    assert "time" not in plots[0].nodes and "vdd" in plots[0].nodes
    assert plots[0].data[:, plots[0].nodes["xmacro.xpad.gate"]].tolist() == [1.5, 5.2, 1.5]


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_missing_node_fails(tmp_path, capsys):
    nodes = dict(OPERATING_POINT)
    del nodes["xmacro.xpad.trig"]
    path = write_raw(tmp_path / "short.raw", [("Operating Point", None, None, nodes)])
    code, figures, _, error = run(capsys, path)
    assert code == 1 and not figures
    assert "no node xmacro.xpad.trig" in error


def test_missing_node_names_it():
    nodes = dict(OPERATING_POINT)
    del nodes["xmacro.xpad.trig"]
    plot = stress.Plot("short.raw", 1, "Operating Point", None, None,
                       {node: column for column, node in enumerate(nodes)}, numpy.zeros((1, len(nodes))))
    devices = stress.devices_under(stress.read_netlist(CASES / "run.sp"), ["xmacro"])
    with pytest.raises(StressError, match=r"no node xmacro\.xpad\.trig \(gate of xmacro\.xpad\.xclamp\)"):
        stress.stress(devices, [plot])


def test_garbled_and_missing_files_fail(tmp_path, capsys):
    for raw in (CASES / "garbled.raw", tmp_path / "absent.raw", str(tmp_path / "*.raw")):
        code, figures, _, error = run(capsys, CASES / "op.raw", raw)
        assert code == 1 and not figures
    code, figures, _, error = run(capsys, CASES / "op.raw", deck=tmp_path / "absent.sp")
    assert code == 1 and not figures


@pytest.mark.parametrize("old, new", [
    ("No. Points: 1", "No. Points: 0"),
    ("No. Points: 1", "No. Points: 2"),
    ("Flags: real", "Flags: complex"),
    ("Values:", "Binary:"),
    ("\t3.000000000000000e+00", "\tnan"),
    ("\t3.000000000000000e+00", "\tinf"),
    ("\t3.000000000000000e+00\n", ""),
    ("\t1\tv(pad)\tvoltage", "\t2\tv(pad)\tvoltage"),
    ("Plotname: Operating Point\n", ""),
])
def test_garbled_raw_variants_fail(tmp_path, capsys, old, new):
    text = (CASES / "op.raw").read_text()
    assert old in text
    path = tmp_path / "bad.raw"
    path.write_text(text.replace(old, new, 1))
    code, figures, _, error = run(capsys, path)
    assert code == 1 and not figures


def test_empty_raw_file_fails(tmp_path, capsys):
    (tmp_path / "empty.raw").write_text("")
    code, figures, _, error = run(capsys, tmp_path / "empty.raw")
    assert code == 1 and not figures


# ----------------------------------------------------------------------
# Raw files written by ngspice
# ----------------------------------------------------------------------

# tests/fixtures/stress/naming.sp, run by ngspice-45 with the .spiceinit of signoff (numdgt=10,
# ngbehavior=hsa), wrote op_dc.raw (op, then dc, appended) and tran.raw. ngspice names node
# voltages v(NAME), lower case, with nodes inside subcircuits as xtop.xstage.inner, and the
# scale of a dc sweep of a source as v(v-sweep).

def test_ngspice_raw_files(capsys):
    code, figures, notes, error = run(capsys, FIXTURES / "op_dc.raw", FIXTURES / "tran.raw",
                               deck=FIXTURES / "naming.sp", under=("xtop",))
    assert code == 0
    assert figures == {"thin_max_v": 1.805, "thick_gate_max_v": 3.163, "thick_drain_max_v": 3.336}
    assert worst_line(notes, "thin_max_v").startswith(
        "worst of thin_max_v: xtop.xstage.xthin drain to source (xtop.xstage.inner, 0)")
    plots = stress.read_raw(FIXTURES / "op_dc.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "DC transfer characteristic"]
    assert plots[1].scale_name == "v(v-sweep)" and list(plots[1].scale) == pytest.approx([0, 0.6, 1.2, 1.8])
    assert {"xtop.mid", "xtop.xstage.inner", "out", "vdd"} <= set(plots[0].nodes)


def test_size_of_a_macro_run(tmp_path, capsys):
    """300 nodes and 2,000 points, as a whole-macro transient may give."""
    rng = numpy.random.default_rng(3)
    count, points = 300, 2000
    nodes = {f"xmacro.n{k}": rng.uniform(0, 1.8, points) for k in range(count)}
    nodes["xmacro.n17"][1234] = 2.5
    lines = ["title", ".subckt cell " + " ".join(f"p{k}" for k in range(count))]
    for k in range(count):
        model = "sky130_fd_pr__nfet_g5v0d10v5" if k % 10 == 0 else "sky130_fd_pr__pfet_01v8"
        lines.append(f"xm{k} p{k} p{(k + 1) % count} p{(k + 2) % count} 0 {model} w=1 l=1")
    lines += [".ends", "xmacro " + " ".join(f"xmacro.n{k}" for k in range(count)) + " cell"]
    # The top-level nets carry the flat names, so every port maps onto a node of the raw file
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    raw = write_raw(tmp_path / "big.raw", [("Transient Analysis", "time", numpy.arange(points) * 1e-9, nodes)])
    start = time.perf_counter()
    code, figures, notes, error = run(capsys, raw, deck=tmp_path / "run.sp")
    elapsed = time.perf_counter() - start
    assert code == 0 and figures["thin_max_v"] == 2.5
    assert "at time 1.234e-06" in worst_line(notes, "thin_max_v")
    assert elapsed < 30


def test_figures_are_given_to_a_millivolt(tmp_path, capsys):
    code, figures, _, error = run(capsys, operating_point(tmp_path / "limit.raw", xmacro__xpad__gate=5.5002))
    assert code == 0 and figures["thick_gate_max_v"] == 5.5
    code, figures, _, error = run(capsys, operating_point(tmp_path / "over.raw", xmacro__xpad__gate=5.5012))
    assert code == 0 and figures["thick_gate_max_v"] == 5.501
