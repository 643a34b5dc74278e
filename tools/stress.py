#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stress.py   worst terminal voltages of the kit MOSFETs
# ----------------------------------------------------------------------
"""Device stress from the deck that signoff ran and the raw files it wrote.

Any netlist or raw file that cannot be read exactly raises StressError,
so that a bench prints no figure rather than a wrong one.
"""

import argparse
import glob
import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy


class StressError(Exception):
    """The netlist or the data cannot give the figures."""


THIN = {f"sky130_fd_pr__{name}" for name in
        ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")}
THICK = {f"sky130_fd_pr__{name}" for name in ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")}
KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
TERMINALS = ("drain", "gate", "source", "bulk")


# ----------------------------------------------------------------------
# Deck reader
# ----------------------------------------------------------------------

def kit_roots():
    roots = [Path("/opt/pdk")]
    if os.environ.get("PDK_ROOT"):
        roots.append(Path(os.environ["PDK_ROOT"]))
    return [Path(os.path.realpath(root)) for root in roots]


def is_kit_file(text, folder):
    """True for a model file of the kit, which is never parsed."""
    path = Path(os.path.realpath(folder / text))
    return any(path == root or root in path.parents for root in kit_roots())


def strip_comment(line):
    """The line without its trailing comment, as ngspice strips it outside .control."""
    match = re.search(r";|//|(^|[\s,])\$", line)
    return line[:match.start()] if match else line


def physical_lines(path, title):
    """(text, where) of every line that counts, with comments and .control blocks gone."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} does not exist")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} cannot be read: {error}") from None
    in_control = False
    for number, line in enumerate(lines, 1):
        if title and number == 1:
            continue
        word = line.strip().lower()
        if in_control:
            in_control = not word.startswith(".endc")
            continue
        if word.startswith(".control"):
            in_control = True
            continue
        if not word or word.startswith("*"):
            continue
        text = strip_comment(line).rstrip()
        if text.strip():
            yield text, f"{path}:{number}"
    if in_control:
        raise StressError(f"{path}: a .control block has no .endc")


def logical_lines(path, title=True, depth=0):
    """(text, where) of each statement in lower case, continuations joined and .include files read in place.

    Kit files are left out.
    """
    if depth > 20:
        raise StressError(f"{path}: .include nests more than 20 deep")
    folder = Path(path).parent
    joined = []
    for text, where in physical_lines(path, title):
        if text.lstrip().startswith("+"):
            if not joined:
                raise StressError(f"{where}: a continuation line follows nothing")
            joined[-1][0] += " " + text.lstrip()[1:]
        else:
            joined.append([text.strip(), where])

    result = []
    for text, where in joined:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".end":
            break
        if keyword in (".include", ".inc", ".lib"):
            if len(words) < 2:
                raise StressError(f"{where}: {keyword} names no file")
            name = words[1].strip("\"'")
            if is_kit_file(name, folder):
                continue
            if keyword == ".lib":
                raise StressError(f"{where}: .lib of a file outside the kit is not read")
            result += logical_lines(folder / name, title=False, depth=depth + 1)
            continue
        result.append((text.lower(), where))
    return result


def tokens(text):
    """Words of a line, each name=value one word even with spaces in braces or quotes."""
    text = re.sub(r"\{[^{}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match.group(0)), text)
    text = re.sub(r"\s*=\s*", "=", text)
    return text.split()


def positional(words):
    """The words before the first name=value or params:."""
    nodes = []
    for word in words:
        if "=" in word or word == "params:":
            break
        nodes.append(word)
    return nodes


# ----------------------------------------------------------------------
# Parameters and .if blocks
# ----------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
IF_FORM = re.compile(rf"\.(if|elseif)\s*\(\s*([a-z_]\w*)\s*==\s*({NUMBER})\s*\)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number_value(text):
    """A plain number with an optional SPICE scale, else None."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip("{}'"))
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def if_keyword(text):
    """The block keyword of a line (if, elseif, else, endif), or None."""
    word = re.match(r"\.(\w+)", text)
    if not word:
        return None
    name = word.group(1)
    if name in ("if", "elseif", "else", "endif"):
        return name
    if name.startswith(("if", "elif", "elsif", "endif")) or name.startswith("else"):
        raise StressError(f"{text.split()[0]} is not a form that this reader knows")
    return None


def top_parameters(lines):
    """{name: value} of top-level .param lines, the last one of a name winning.

    A name defined inside an .if block is kept apart, because its value
    would depend on the block that it conditions.
    """
    values, conditional = {}, set()
    depth, nesting = 0, 0
    for text, where in lines:
        keyword = if_keyword(text)
        if keyword == "if":
            nesting += 1
        elif keyword == "endif":
            nesting -= 1
        elif text.startswith(".subckt"):
            depth += 1
        elif text.startswith(".ends"):
            depth -= 1
        elif text.startswith(".param") and depth == 0:
            for word in tokens(text)[1:]:
                name, _, value = word.partition("=")
                if not value or "(" in name:
                    continue
                if nesting:
                    conditional.add(name)
                values[name] = number_value(value)
    return values, conditional


def condition(text, where, parameters, conditional, local):
    match = IF_FORM.fullmatch(text.strip())
    if not match:
        raise StressError(f"{where}: only '.if (NAME == NUMBER)' is read, not {text!r}")
    name, value = match.group(2), float(match.group(3))
    if name in local:
        raise StressError(f"{where}: {name} is also a parameter of the subcircuit")
    if name in conditional:
        raise StressError(f"{where}: {name} is defined inside an .if block")
    if name not in parameters:
        raise StressError(f"{where}: {name} is not a top-level .param")
    if parameters[name] is None:
        raise StressError(f"{where}: {name} is not a plain number")
    return parameters[name] == value


def resolve_blocks(lines):
    """The lines that the .if blocks leave active."""
    parameters, conditional = top_parameters(lines)
    active = []
    # Each open block: [taken so far, this branch active, subcircuit depth at .if]
    blocks = []
    depth, local = 0, set()
    for text, where in lines:
        keyword = if_keyword(text)
        live = all(block[1] for block in blocks)
        if keyword == "if":
            state = live and condition(text, where, parameters, conditional, local)
            blocks.append([state, state, depth])
            continue
        if keyword in ("elseif", "else", "endif"):
            if not blocks:
                raise StressError(f"{where}: .{keyword} outside an .if block")
            block = blocks[-1]
            if block[2] != depth:
                raise StressError(f"{where}: a .subckt starts or ends inside an .if branch")
            outer = all(open_block[1] for open_block in blocks[:-1])
            if keyword == "endif":
                blocks.pop()
            elif keyword == "else":
                block[1] = outer and not block[0]
                block[0] = True
            else:
                state = outer and not block[0] and condition(text, where, parameters, conditional, local)
                block[1] = state
                block[0] = block[0] or state
            continue
        if text.startswith(".subckt"):
            depth += 1
            words = tokens(text)
            local = {word.partition("=")[0] for word in words if "=" in word}
        elif text.startswith(".ends"):
            depth -= 1
            local = set()
        elif text.startswith(".param") and depth > 0:
            local |= {word.partition("=")[0] for word in tokens(text)[1:] if "=" in word}
        if live:
            active.append((text, where))
    if blocks:
        raise StressError("an .if block has no .endif")
    return active


# ----------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------

class Netlist:
    """Subcircuit definitions and top-level instances of an ngspice deck."""

    def __init__(self, lines):
        self.subcircuits = {}
        self.top = []
        self.globals = set()
        current = None
        for text, where in lines:
            words = tokens(text)
            keyword = words[0]
            if keyword == ".subckt":
                if current is not None:
                    raise StressError(f"{where}: a .subckt inside another one is not read")
                if len(words) < 2:
                    raise StressError(f"{where}: .subckt has no name")
                current = (words[1], positional(words[2:]), [])
            elif keyword == ".ends":
                if current is None:
                    raise StressError(f"{where}: .ends outside a subcircuit")
                name, ports, body = current
                # ngspice keeps the first definition of a name
                self.subcircuits.setdefault(name, (ports, body))
                current = None
            elif keyword == ".global":
                self.globals |= set(words[1:])
            elif keyword[0] in "xm":
                (current[2] if current else self.top).append((words, where))
        if current is not None:
            raise StressError(f"the subcircuit {current[0]} has no .ends")

    def devices(self, top_name):
        """(path, class, four flat nets) of every kit MOSFET under a top-level instance."""
        for words, where in self.top:
            if words[0] == top_name:
                found = []
                self._walk(words, where, "", {}, found, [])
                return found
        raise StressError(f"the deck has no top-level instance {top_name}")

    def _net(self, name, prefix, ports):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        if name in self.globals or not prefix:
            return name
        return f"{prefix}.{name}"

    def _walk(self, words, where, prefix, ports, found, stack):
        name = words[0]
        path = f"{prefix}.{name}" if prefix else name
        nodes = positional(words[1:])
        if name[0] == "m":
            if len(nodes) < 5:
                raise StressError(f"{where}: {name} has fewer than four nodes and a model")
            model, nodes = nodes[4], nodes[:4]
        else:
            if len(nodes) < 2:
                raise StressError(f"{where}: {name} has no subcircuit name")
            model, nodes = nodes[-1], nodes[:-1]
        nets = [self._net(node, prefix, ports) for node in nodes]

        if model in THIN or model in THICK:
            if len(nets) < 4:
                raise StressError(f"{where}: {name} has fewer than four terminals")
            found.append((path, "thin" if model in THIN else "thick", tuple(nets[:4])))
            return
        if model.startswith(KIT_PREFIX):
            if "fet" in model:
                raise StressError(f"{where}: {model} is a kit transistor of no known voltage class")
            return
        if name[0] == "m":
            raise StressError(f"{where}: the MOSFET model {model} is not one of the kit's")
        if model not in self.subcircuits:
            raise StressError(f"{where}: the subcircuit {model} is not defined")
        if model in stack:
            raise StressError(f"{where}: the subcircuit {model} contains itself")
        inner_ports, body = self.subcircuits[model]
        if len(inner_ports) != len(nets):
            raise StressError(f"{where}: {name} gives {len(nets)} nodes to {model}, which has {len(inner_ports)} ports")
        mapping = dict(zip(inner_ports, nets))
        for inner_words, inner_where in body:
            self._walk(inner_words, inner_where, path, mapping, found, stack + [model])


def read_netlist(path):
    return Netlist(resolve_blocks(logical_lines(path)))


def devices_under(netlist, names):
    devices = []
    for name in names:
        found = netlist.devices(name.lower())
        if not found:
            raise StressError(f"no kit MOSFET under {name}")
        devices += found
    return devices


# ----------------------------------------------------------------------
# ngspice ASCII raw files
# ----------------------------------------------------------------------

class Plot:
    """One plot of a raw file: node voltages against the scale."""

    def __init__(self, path, number, name, scale_name, scale, nodes, data):
        self.path, self.number, self.name = path, number, name
        self.scale_name, self.scale = scale_name, scale
        self.nodes, self.data = nodes, data

    def where(self, point):
        place = f"{Path(self.path).name} plot {self.number} ({self.name})"
        if self.scale is None:
            return place
        return f"{place} at {self.scale_name} {self.scale[point]:.6g}"


def read_raw(path):
    """Every plot of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StressError(f"{path} cannot be read: {error}") from None
    plots = []
    start = 0
    while text[start:].strip():
        plot, start = read_plot(text, start, path, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise StressError(f"{path} holds no plot")
    return plots


def read_plot(text, start, path, number):
    """The plot whose header starts at offset start, and the offset past its values."""
    marker = re.compile(r"^(Values|Binary):[ \t]*\n", re.M).search(text, start)
    if not marker:
        raise StressError(f"{path}: plot {number} has no 'Values:' line")
    if marker.group(1) == "Binary":
        raise StressError(f"{path}: plot {number} is binary, not ASCII")
    following = re.compile(r"^Title:", re.M).search(text, marker.end())
    end = following.start() if following else len(text)

    # Header
    lines = text[start:marker.start()].strip().splitlines()
    if not lines or not lines[0].startswith("Title:"):
        raise StressError(f"{path}: plot {number} does not start with 'Title:'")
    fields, index = {}, 1
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise StressError(f"{path}: plot {number} has a header line without a colon: {lines[index][:60]!r}")
        fields[key.strip()] = value.strip()
        index += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise StressError(f"{path}: plot {number} has no '{key}:'")
    if fields["Flags"].split()[:1] != ["real"]:
        raise StressError(f"{path}: plot {number} is {fields['Flags']!r}, and only real plots are read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise StressError(f"{path}: plot {number} has a garbled count") from None
    if count < 1 or points < 1:
        raise StressError(f"{path}: plot {number} holds no points")

    # Variables
    variables = lines[index + 1:]
    if len(variables) != count:
        raise StressError(f"{path}: plot {number} lists {len(variables)} variables, not {count}")
    names, kinds = [], []
    for position, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(position):
            raise StressError(f"{path}: plot {number} has a garbled variable line {line[:60]!r}")
        names.append(words[1].lower())
        kinds.append(words[2])

    # Values: each point is its number, then one value for each variable
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            values = numpy.fromstring(text[marker.end():end], sep=" ")
        except (ValueError, DeprecationWarning):
            raise StressError(f"{path}: plot {number} holds a word that is not a number") from None
    if values.size != points * (count + 1):
        raise StressError(f"{path}: plot {number} holds {values.size} numbers, not {points} points of {count}")
    table = values.reshape(points, count + 1)
    if not numpy.array_equal(table[:, 0], numpy.arange(points)):
        raise StressError(f"{path}: plot {number} numbers its points out of order")
    data = table[:, 1:]
    if not numpy.all(numpy.isfinite(data)):
        raise StressError(f"{path}: plot {number} holds a value that is not finite")

    # An operating point has no scale, so its first variable is a node
    name = fields["Plotname"]
    first = 0 if name.lower().startswith("operating point") else 1
    scale_name = names[0] if first else None
    scale = data[:, 0] if first else None
    nodes = {}
    for position in range(first, count):
        if kinds[position] == "voltage":
            match = re.fullmatch(r"v\((.*)\)", names[position])
            nodes.setdefault(match.group(1) if match else names[position], position)
    return Plot(str(path), number, name, scale_name, scale, nodes, data), end


# ----------------------------------------------------------------------
# Stress figures
# ----------------------------------------------------------------------

FIGURES = ("thin_max_v", "thick_gate_max_v", "thick_drain_max_v")


class Worst:
    def __init__(self):
        self.value = -math.inf
        self.text = None

    def offer(self, values, plot, offset, devices, pair):
        """Keep the largest of values (points by devices); pair(point, device) names its terminals."""
        point, device = numpy.unravel_index(int(numpy.argmax(values)), values.shape)
        value = float(values[point, device])
        if value > self.value:
            first, second = (int(terminal) for terminal in pair(point, device))
            name, _, nets = devices[device]
            self.value = value
            self.text = (f"{name} {TERMINALS[first]} to {TERMINALS[second]} "
                         f"({nets[first]}, {nets[second]}), {plot.where(offset + point)}")


def terminal_columns(plot, devices):
    """Column of each terminal of each device in the plot's data, ground as the column past the end."""
    columns = numpy.empty((len(devices), 4), dtype=int)
    for row, (name, _, nets) in enumerate(devices):
        for position, net in enumerate(nets):
            if net == "0":
                columns[row, position] = plot.data.shape[1]
            elif net in plot.nodes:
                columns[row, position] = plot.nodes[net]
            else:
                raise StressError(f"{Path(plot.path).name} plot {plot.number} has no node {net} "
                                  f"({TERMINALS[position]} of {name})")
    return columns


def stress(devices, plots, chunk=500000):
    """{figure: Worst} over every device and every point of every plot."""
    thin = [device for device in devices if device[1] == "thin"]
    thick = [device for device in devices if device[1] == "thick"]
    worst = {name: Worst() for name in FIGURES}
    for plot in plots:
        thin_columns = terminal_columns(plot, thin)
        thick_columns = terminal_columns(plot, thick)

        # Points in slices, to bound the memory of points by devices by terminals
        step = max(1, chunk // max(1, len(devices)))
        for offset in range(0, plot.data.shape[0], step):
            block = plot.data[offset:offset + step]
            data = numpy.hstack([block, numpy.zeros((block.shape[0], 1))])
            if thin:
                v = data[:, thin_columns]
                worst["thin_max_v"].offer(v.max(axis=2) - v.min(axis=2), plot, offset, thin,
                                          lambda p, d: sorted((numpy.argmax(v[p, d]), numpy.argmin(v[p, d]))))
            if thick:
                w = data[:, thick_columns]
                gate = numpy.abs(w[..., [1]] - w[..., [0, 2, 3]])
                worst["thick_gate_max_v"].offer(gate.max(axis=2), plot, offset, thick,
                                                lambda p, d: (1, (0, 2, 3)[numpy.argmax(gate[p, d])]))
                worst["thick_drain_max_v"].offer(numpy.abs(w[..., 0] - w[..., 2]), plot, offset, thick,
                                                 lambda p, d: (0, 2))
    return worst


# ----------------------------------------------------------------------
# Command line for post scripts
# ----------------------------------------------------------------------

def raw_paths(patterns):
    """Files named or matched by each pattern, in order, each once."""
    paths = []
    for pattern in patterns:
        if Path(pattern).is_file() or not glob.has_magic(pattern):
            matched = [pattern]
        else:
            matched = sorted(glob.glob(pattern))
            if not matched:
                raise StressError(f"no file matches {pattern}")
        paths += [path for path in matched if path not in paths]
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst terminal voltages of the kit MOSFETs under an instance")
    parser.add_argument("raw", nargs="+", help="ngspice ASCII raw files, or patterns")
    parser.add_argument("--under", action="append", required=True, help="top-level instance, once or more")
    parser.add_argument("--deck", help="the deck that was run, default $SIGNOFF_DIR/run.sp")
    args = parser.parse_args(argv)
    try:
        deck = args.deck
        if deck is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise StressError("no --deck and no $SIGNOFF_DIR")
            deck = str(Path(os.environ["SIGNOFF_DIR"]) / "run.sp")
        devices = devices_under(read_netlist(deck), args.under)
        plots = [plot for path in raw_paths(args.raw) for plot in read_raw(path)]
        worst = stress(devices, plots)
    except StressError as error:
        print(f"stress error: {error}", file=sys.stderr)
        return 1

    thin = sum(device[1] == "thin" for device in devices)
    thick = len(devices) - thin
    print(f"checked {thin} 1.8 V and {thick} 5 V devices in {len(plots)} plot{'' if len(plots) == 1 else 's'}")
    for count, label in ((thin, "1.8 V"), (thick, "5 V")):
        if not count:
            print(f"no {label} device under {', '.join(args.under)}, so its figures are not given")
    # Figures are given to 1 mV, the resolution of the limits that they meet. A gate held at vss
    # with the pad at 5.5 V then reads 5.500, not the 5.5002 of a keeper settling after an edge.
    for name, figure in worst.items():
        if figure.text is not None:
            print(f"{name} = {figure.value:.3f}")
    for name, figure in worst.items():
        if figure.text is not None:
            print(f"worst of {name}: {figure.text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
