#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gates_to_spice.py   Yosys gate netlist to a kit-cell SPICE subcircuit
# ----------------------------------------------------------------------
"""Turns the JSON netlist that Yosys writes into a SPICE subcircuit of X
lines on the kit's standard cells, with every output port driven by a
buffer cell and an estimated wire load on every net."""

import argparse
import json
import re
import sys
from pathlib import Path

GROUND_PINS = ("VGND", "VNB")
POWER_PINS = ("VPWR", "VPB")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------

def read_cell_ports(spice_text):
    """Port order of every .subckt in the kit's SPICE file."""
    ports = {}
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError("no .subckt found in the cell library")
    return ports


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} not in the netlist")
        return top
    tops = [name for name, body in modules.items()
            if str(body.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module, give --top")
    return tops[0]


def port_nets(ports):
    """Names of the port bits, as sel0..sel7 for a bus, in declaration order."""
    names = {}
    order = []
    for port, body in ports.items():
        bits = body.get("bits")
        direction = body.get("direction")
        if not isinstance(bits, list) or not bits or direction not in ("input", "output"):
            raise NetlistError(f"port {port} is garbled")
        offset = int(body.get("offset", 0))
        base = re.sub(r"\W", "_", port)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to a constant")
            name = base if len(bits) == 1 else f"{base}{offset + index}"
            names[bit] = name
            order.append((name, direction, bit))
    return names, order


def pin_direction(modules, cell, pin):
    """Direction of a cell pin, from the cell or from the library blackbox."""
    direction = cell.get("port_directions", {}).get(pin)
    if direction is None:
        library = modules.get(cell.get("type"), {})
        direction = library.get("ports", {}).get(pin, {}).get("direction")
    return direction


def convert(netlist, cell_ports, subckt, top=None, buffer_cell="sky130_fd_sc_hd__buf_2",
            buffer_pins=("A", "X"), pin_load_ff=1.0, port_order=None):
    modules = netlist.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("no modules in the netlist")
    top = pick_top(modules, top)
    module = modules[top]
    cells = module.get("cells")
    if not isinstance(cells, dict):
        raise NetlistError(f"module {top} has no cells")

    port_names, ports = port_nets(module.get("ports", {}))
    outputs = {bit: name for name, direction, bit in ports if direction == "output"}

    # Inner names of the nets
    def net_name(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} on a cell pin, map it to a tie cell")
        if bit in outputs:
            return f"{outputs[bit]}_core"
        if bit in port_names:
            return port_names[bit]
        return f"n{bit}"

    if buffer_cell not in cell_ports:
        raise NetlistError(f"buffer cell {buffer_cell} not in the cell library")

    body = []
    pin_count = {}
    for index, (instance, cell) in enumerate(sorted(cells.items())):
        kind = cell.get("type")
        if kind not in cell_ports:
            raise NetlistError(f"cell {instance} of unknown type {kind}")
        connections = cell.get("connections", {})
        nodes = []
        for pin in cell_ports[kind]:
            if pin in GROUND_PINS:
                nodes.append("vss")
            elif pin in POWER_PINS:
                nodes.append("vdd")
            else:
                bits = connections.get(pin)
                if bits is None and pin_direction(modules, cell, pin) == "output":
                    nodes.append(f"unused_{index}_{pin}")
                    continue
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"cell {instance} ({kind}) has no single net on {pin}")
                node = net_name(bits[0])
                nodes.append(node)
                pin_count[node] = pin_count.get(node, 0) + 1
        extra = set(connections) - set(cell_ports[kind])
        if extra:
            raise NetlistError(f"cell {instance} ({kind}) has pins {sorted(extra)} that the kit cell lacks")
        body.append(f"X{index} {' '.join(nodes)} {kind}")

    # Output buffers
    buffers = []
    for bit, name in outputs.items():
        nodes = []
        for pin in cell_ports[buffer_cell]:
            if pin in GROUND_PINS:
                nodes.append("vss")
            elif pin in POWER_PINS:
                nodes.append("vdd")
            elif pin == buffer_pins[0]:
                nodes.append(f"{name}_core")
            elif pin == buffer_pins[1]:
                nodes.append(name)
            else:
                raise NetlistError(f"buffer cell pin {pin} is neither input nor output")
        pin_count[f"{name}_core"] = pin_count.get(f"{name}_core", 0) + 1
        buffers.append(f"Xout_{name} {' '.join(nodes)} {buffer_cell}")

    # Wire loads, a few fF per 10 um with one pin every few um
    loads = []
    if pin_load_ff > 0:
        for node in sorted(pin_count):
            if pin_count[node] < 2:
                continue
            loads.append(f"Cwire_{node} {node} vss {pin_load_ff * pin_count[node]:g}f")

    names = [name for name, _, _ in ports]
    if port_order is not None:
        if sorted(port_order) != sorted(names):
            raise NetlistError(f"ports {sorted(names)} differ from the requested {sorted(port_order)}")
        names = list(port_order)

    text = [f".subckt {subckt} {' '.join(names)} vdd vss"]
    text += ["", "* Gates"] + body
    text += ["", "* Output buffers"] + buffers
    if loads:
        text += ["", "* Estimated wire load"] + loads
    text += ["", f".ends {subckt}", ""]
    return "\n".join(text), len(cells)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="JSON netlist from Yosys write_json")
    parser.add_argument("--cells", required=True, help="kit standard-cell SPICE file")
    parser.add_argument("--subckt", required=True)
    parser.add_argument("--top")
    parser.add_argument("--ports", help="port order of the subcircuit, without vdd vss")
    parser.add_argument("--buffer", default="sky130_fd_sc_hd__buf_2")
    parser.add_argument("--pin-load-ff", type=float, default=1.0,
                        help="estimated wire load for each pin on a net")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(Path(args.netlist).read_text())
        cell_ports = read_cell_ports(Path(args.cells).read_text())
        order = args.ports.split() if args.ports else None
        text, count = convert(netlist, cell_ports, args.subckt, top=args.top,
                              buffer_cell=args.buffer, pin_load_ff=args.pin_load_ff,
                              port_order=order)
    except (OSError, ValueError, TypeError, AttributeError, KeyError, NetlistError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1

    header = [
        "* " + "-" * 70,
        f"* {Path(args.output).name}   {args.subckt}, generated from {Path(args.netlist).name}",
        "* " + "-" * 70,
        "",
    ]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(header) + text)
    print(f"gates = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
