# ----------------------------------------------------------------------
# test_gates_to_spice.py   converter from Yosys JSON to kit-cell SPICE
# ----------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import gates_to_spice as converter  # noqa: E402

# ----------------------------------------------------------------------
# A tiny netlist with a known answer
# ----------------------------------------------------------------------

# Pin orders follow the kit's own file, which puts the supplies mid-list
CELLS = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""

# q[1] is a flop of the inverted input and q[0] the plain inverter
NETLIST = {
    "modules": {
        "toy": {
            "attributes": {"top": "00000000000000000000000000000001"},
            "ports": {
                "clk":   {"direction": "input",  "bits": [2]},
                "rst_n": {"direction": "input",  "bits": [3]},
                "a":     {"direction": "input",  "bits": [4]},
                "q":     {"direction": "output", "bits": [5, 6]},
            },
            "cells": {
                "u_flop": {
                    "type": "sky130_fd_sc_hd__dfrtp_1",
                    "connections": {"Q": [6], "RESET_B": [3], "D": [7], "CLK": [2]},
                },
                "u_inv": {
                    "type": "sky130_fd_sc_hd__inv_1",
                    "connections": {"Y": [7], "A": [4]},
                },
                "u_out": {
                    "type": "sky130_fd_sc_hd__inv_1",
                    "connections": {"Y": [5], "A": [7]},
                },
            },
        }
    }
}

EXPECTED = """.subckt toy_gates clk rst_n a q0 q1 vdd vss

* Gates
X0 clk n7 rst_n vss vss vdd vdd q1_core sky130_fd_sc_hd__dfrtp_1
X1 a vss vss vdd vdd n7 sky130_fd_sc_hd__inv_1
X2 n7 vss vss vdd vdd q0_core sky130_fd_sc_hd__inv_1

* Output buffers
Xout_q0 q0_core vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
Xout_q1 q1_core vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2

* Estimated wire load
Cwire_n7 n7 vss 4.5f
Cwire_q0_core q0_core vss 3f
Cwire_q1_core q1_core vss 3f

.ends toy_gates
"""


def netlist():
    return json.loads(json.dumps(NETLIST))


def cells():
    return converter.read_cell_ports(CELLS)


def test_known_answer():
    text, count = converter.convert(netlist(), cells(), "toy_gates", pin_load_ff=1.5)
    assert count == 3
    assert text == EXPECTED


def test_requested_port_order():
    order = ["a", "q1", "q0", "rst_n", "clk"]
    text, _ = converter.convert(netlist(), cells(), "toy_gates", port_order=order)
    assert text.splitlines()[0] == ".subckt toy_gates a q1 q0 rst_n clk vdd vss"


def test_bus_offset():
    data = netlist()
    data["modules"]["toy"]["ports"]["q"]["offset"] = 4
    text, _ = converter.convert(data, cells(), "toy_gates")
    assert ".subckt toy_gates clk rst_n a q4 q5 vdd vss" in text
    assert "Xout_q5 q5_core vss vss vdd vdd q5 " in text


def test_unused_output_pin():
    library = converter.read_cell_ports(CELLS + ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO\n.ends\n")
    data = netlist()
    data["modules"]["sky130_fd_sc_hd__conb_1"] = {
        "ports": {"HI": {"direction": "output", "bits": [2]}, "LO": {"direction": "output", "bits": [3]}},
    }
    data["modules"]["toy"]["cells"]["u_tie"] = {
        "type": "sky130_fd_sc_hd__conb_1",
        "connections": {"HI": [8]},
    }
    text, _ = converter.convert(data, library, "toy_gates")
    assert "X3 vss vss vdd vdd n8 unused_3_LO sky130_fd_sc_hd__conb_1" in text


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

def test_unknown_cell():
    data = netlist()
    data["modules"]["toy"]["cells"]["u_inv"]["type"] = "sky130_fd_sc_hd__inv_9"
    with pytest.raises(converter.NetlistError):
        converter.convert(data, cells(), "toy_gates")


def test_missing_input_pin():
    data = netlist()
    del data["modules"]["toy"]["cells"]["u_flop"]["connections"]["D"]
    with pytest.raises(converter.NetlistError):
        converter.convert(data, cells(), "toy_gates")


def test_pin_the_cell_lacks():
    data = netlist()
    data["modules"]["toy"]["cells"]["u_inv"]["connections"]["B"] = [4]
    with pytest.raises(converter.NetlistError):
        converter.convert(data, cells(), "toy_gates")


def test_constant_on_pin():
    data = netlist()
    data["modules"]["toy"]["cells"]["u_inv"]["connections"]["A"] = ["1"]
    with pytest.raises(converter.NetlistError):
        converter.convert(data, cells(), "toy_gates")


def test_wrong_port_order():
    with pytest.raises(converter.NetlistError):
        converter.convert(netlist(), cells(), "toy_gates", port_order=["clk", "rst_n", "a", "q0"])


def test_no_top():
    data = netlist()
    data["modules"]["toy"]["attributes"] = {}
    with pytest.raises(converter.NetlistError):
        converter.convert(data, cells(), "toy_gates")


def test_empty_library():
    with pytest.raises(converter.NetlistError):
        converter.read_cell_ports("* nothing here\n")


def test_truncated_json_fails(tmp_path, capsys):
    source = tmp_path / "toy.json"
    source.write_text(json.dumps(NETLIST)[:200])
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    output = tmp_path / "toy.spice"
    status = converter.main([str(source), "--cells", str(library), "--subckt", "toy_gates", "-o", str(output)])
    assert status != 0
    assert not output.exists()
    assert "gates_to_spice:" in capsys.readouterr().err


def test_command_line(tmp_path):
    source = tmp_path / "toy.json"
    source.write_text(json.dumps(NETLIST))
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    output = tmp_path / "toy.spice"
    status = converter.main([str(source), "--cells", str(library), "--subckt", "toy_gates",
                             "--pin-load-ff", "1.5", "-o", str(output)])
    assert status == 0
    assert output.read_text().endswith(EXPECTED)


# ----------------------------------------------------------------------
# Kit file
# ----------------------------------------------------------------------

def test_kit_pin_order():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    ports = converter.read_cell_ports(kit.read_text())
    assert ports["sky130_fd_sc_hd__buf_2"] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
