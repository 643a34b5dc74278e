#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mural_core.py   mux and buffer core layout
# ----------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------
LAYER = {
    "nwell":   (64, 20),
    "dnwell":  (64, 18),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ----------------------------------------------------------------------
# Drawing rules, um
# ----------------------------------------------------------------------
GRID        = 0.005
CONTACT     = 0.17     # licon and mcon
CUT_PITCH   = 0.36     # licon and mcon along a strip
SD          = 0.36     # diffusion between gates at a contact column
ENDCAP      = 0.13
STRAP       = 0.32     # met1 and met2 strap height
STRAP_GAP   = 0.60     # strap pitch
VIA1        = 0.15
VIA1_PITCH  = 0.32
VIA2        = 0.20
RISER       = 0.34     # met3 riser width
SLOT        = 0.70     # riser pitch, lower row on even slots and upper row on odd ones
TRACK       = 0.40     # met2 track width
TRACK_PITCH = 0.70
IMPLANT     = 0.125
WELL        = 0.30     # n-well margin around a PMOS
GATE_HEAD   = 0.32     # diffusion edge to gate contact bar

# Deep n-well pocket
POCKET_MARGIN = 0.50   # devices to the n-well hole
RING_INSIDE   = 1.03   # n-well over deep n-well, inside its edge
RING_OUTSIDE  = 0.40   # n-well beyond deep n-well edge
DNWELL_CLEAR  = 4.60   # deep n-well to an unrelated n-well
DNWELL_SPACE  = 6.40   # deep n-well to deep n-well
DEVICE_GAP    = 0.60
WELL_GAP      = 1.40


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------
# Schematic reader
# ----------------------------------------------------------------------
class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params

    @property
    def kind(self):
        if "fet" in self.model:
            return "nmos" if "nfet" in self.model else "pmos"
        if "cap_mim" in self.model:
            return "mim"
        if "res_" in self.model:
            return "res"
        return "other"

    def line(self):
        order = ["w", "l", "nf", "ad", "as", "pd", "ps"]
        keys = [key for key in order if key in self.params] + \
               [key for key in self.params if key not in order]
        values = " ".join(f"{key}={self.params[key]}" for key in keys)
        return f"{self.name} {' '.join(self.nets)} {self.model} {values}"


def read_subckt(path, name):
    """Device lines of one subcircuit: MOSFETs, MIM capacitors and poly resistors."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    ports, devices, inside = None, [], False
    for text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            model_at = next(i for i, word in enumerate(words) if "sky130_fd_pr__" in word)
            model = words[model_at].replace("sky130_fd_pr__", "")
            params = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
            device = Device(words[0], words[1:model_at], "sky130_fd_pr__" + model, params)
            if device.kind in ("nmos", "pmos", "mim", "res"):
                devices.append(device)
    if ports is None:
        sys.exit(f"subcircuit {name} not found in {path}")
    return ports, devices


def number(text):
    """A size in um, as the kit's devices take it (a trailing u is allowed)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", text.strip().lower())
    if not match:
        sys.exit(f"unexpected size {text}: give device sizes in um")
    return float(match.group(1))


# ----------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------
class Shapes:
    """Rectangles and labels of one cell, in um, with a y mirror for upper rows."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            return
        lay, dtype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dtype))

    def label(self, layer, text, x, y):
        lay, dtype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dtype))


class Frame:
    """Placement of a device drawing: shift and optional mirror in y."""

    def __init__(self, shapes, dx=0.0, dy=0.0, mirror=False):
        self.shapes, self.dx, self.dy, self.mirror = shapes, dx, dy, mirror

    def y(self, value):
        return self.dy - value if self.mirror else self.dy + value

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.rect(layer, self.dx + x0, self.y(y0), self.dx + x1, self.y(y1))


def cut_row(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch
    middle = (start + stop) / 2
    return [snap(middle - span / 2 + i * pitch) for i in range(count)]


def draw_cuts_x(frame, layer, x0, x1, yc, size, pitch):
    for xc in cut_row(x0, x1, size, pitch):
        frame.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def horizontal_strap(frame, x0, x1, yc, base):
    """Contact stack along x from base (poly, tap or met1) up to a met2 strap."""
    half = STRAP / 2
    if base in ("poly", "tap"):
        draw_cuts_x(frame, "licon", x0 + 0.12, x1 - 0.12, yc, CONTACT, 0.34)
        licons = cut_row(x0 + 0.12, x1 - 0.12, CONTACT, 0.34)
        frame.rect("li", licons[0] - CONTACT / 2 - 0.08, yc - CONTACT / 2,
                   licons[-1] + CONTACT / 2 + 0.08, yc + CONTACT / 2)
        draw_cuts_x(frame, "mcon", licons[0] - CONTACT / 2, licons[-1] + CONTACT / 2,
                    yc, CONTACT, CUT_PITCH)
        mcons = cut_row(licons[0] - CONTACT / 2, licons[-1] + CONTACT / 2, CONTACT, CUT_PITCH)
        frame.rect("met1", min(x0, mcons[0] - 0.15), yc - half, max(x1, mcons[-1] + 0.15), yc + half)
    else:
        frame.rect("met1", x0, yc - half, x1, yc + half)
    draw_cuts_x(frame, "via1", x0 + 0.06, x1 - 0.06, yc, VIA1, VIA1_PITCH)


# ----------------------------------------------------------------------
# MOSFET
# ----------------------------------------------------------------------
class Strap:
    """A met2 strap of one net that a riser joins to its track."""

    def __init__(self, net, x0, x1, y):
        self.net, self.x0, self.x1, self.y = net, x0, x1, y
        self.slot = None


class Mosfet:
    """Multi-finger MOSFET drawn with its gates towards +y and its straps towards -y.

    columns holds the net of each contact column (nf + 1), gates the net of each finger.
    """

    def __init__(self, name, kind, width, length, columns, gates, body, lvt=False, slots=0):
        self.name, self.kind, self.lvt = name, kind, lvt
        self.width, self.length = width, length
        self.columns, self.gates, self.body = columns, gates, body
        self.nf = len(gates)
        self.pitch = SD + length
        self.diff_x1 = snap(self.nf * length + (self.nf + 1) * SD)

        gate_nets = list(dict.fromkeys(gates))
        column_nets = list(dict.fromkeys(columns))
        self.gate_nets, self.column_nets = gate_nets, column_nets
        risers = len(set(gate_nets) | set(column_nets) | {body})
        self.x0 = 0.0
        self.x1 = max(self.diff_x1, snap(max(risers, slots) * 2 * SLOT))

        # strap heights, local frame
        w = width
        self.gate_y = [snap(w + GATE_HEAD + STRAP / 2 + i * STRAP_GAP) for i in range(len(gate_nets))]
        first = -0.55
        self.column_y = [snap(first - i * STRAP_GAP) for i in range(len(column_nets))]
        self.tap_y = snap(first - len(column_nets) * STRAP_GAP - 0.05)
        self.top = snap(self.gate_y[-1] + STRAP / 2 + 0.35)
        self.bottom = snap(self.tap_y - 0.205 - IMPLANT)
        if kind == "pmos":
            self.top = snap(self.top + WELL)
            self.bottom = snap(self.bottom - WELL + IMPLANT)
            # The n-well covers only the diffusion and a tap as wide as it, because a well on a
            # signal net (in, out) leaks to the substrate in proportion to its area.
            self.tap_x0, self.tap_x1 = 0.0, max(self.diff_x1, 0.6)
            self.well = (-WELL, snap(self.tap_y - 0.205 - WELL), snap(self.tap_x1 + WELL), snap(width + WELL))
        else:
            self.tap_x0, self.tap_x1 = self.x0 + 0.1, self.x1 - 0.1

    def nets(self):
        return set(self.columns) | set(self.gates) | {self.body}

    def draw(self, frame):
        """Draws the device and returns its straps in the frame's coordinates."""
        w, length, pitch = self.width, self.length, self.pitch
        n_type = self.kind == "nmos"
        frame.rect("diff", 0, 0, self.diff_x1, w)
        frame.rect("nsdm" if n_type else "psdm", -IMPLANT, -IMPLANT, self.diff_x1 + IMPLANT, w + IMPLANT)
        if self.lvt:
            frame.rect("lvtn", -0.18, -0.18, self.diff_x1 + 0.18, w + 0.18)

        # contact columns
        licons = cut_row(0.06, w - 0.06, CONTACT, 0.34) if w >= 0.29 else [w / 2]
        li_y0 = licons[0] - CONTACT / 2 - 0.085
        li_y1 = licons[-1] + CONTACT / 2 + 0.085
        mcons = cut_row(li_y0, li_y1, CONTACT, CUT_PITCH)
        met_top = max(li_y1, mcons[-1] + CONTACT / 2 + 0.06)
        straps = []
        for index, net in enumerate(self.columns):
            xc = index * pitch + SD / 2
            for yc in licons:
                frame.rect("licon", xc - CONTACT / 2, yc - CONTACT / 2, xc + CONTACT / 2, yc + CONTACT / 2)
            frame.rect("li", xc - CONTACT / 2, li_y0, xc + CONTACT / 2, li_y1)
            for yc in mcons:
                frame.rect("mcon", xc - CONTACT / 2, yc - CONTACT / 2, xc + CONTACT / 2, yc + CONTACT / 2)
            strap_y = self.column_y[self.column_nets.index(net)]
            frame.rect("met1", xc - 0.13, strap_y - STRAP / 2, xc + 0.13, met_top)
            for yc in cut_row(strap_y - 0.03, strap_y + 0.03, VIA1, VIA1_PITCH):
                frame.rect("via1", xc - VIA1 / 2, yc - VIA1 / 2, xc + VIA1 / 2, yc + VIA1 / 2)
        for net, y in zip(self.column_nets, self.column_y):
            frame.rect("met2", self.x0, y - STRAP / 2, self.x1, y + STRAP / 2)
            straps.append(Strap(net, frame.dx + self.x0, frame.dx + self.x1, frame.y(y)))

        # gates
        bar_y = self.gate_y[0]
        if len(self.gate_nets) == 1:
            for index in range(self.nf):
                gx = index * pitch + SD
                frame.rect("poly", gx, -ENDCAP, gx + length, bar_y + STRAP / 2 + 0.015)
            bar_x0, bar_x1 = 0.08, self.diff_x1 - 0.08
            frame.rect("poly", bar_x0, bar_y - 0.175, bar_x1, bar_y + 0.175)
            frame.rect("npc", bar_x0 - 0.02, bar_y - 0.185, bar_x1 + 0.02, bar_y + 0.185)
            horizontal_strap(frame, bar_x0, bar_x1, bar_y, "poly")
        else:
            for index, net in enumerate(self.gates):
                gx = index * pitch + SD
                head_x0 = gx + length / 2 - max(length, 0.37) / 2
                head_x1 = head_x0 + max(length, 0.37)
                frame.rect("poly", gx, -ENDCAP, gx + length, bar_y)
                frame.rect("poly", head_x0, bar_y - 0.175, head_x1, bar_y + 0.175)
                frame.rect("npc", head_x0 - 0.02, bar_y - 0.185, head_x1 + 0.02, bar_y + 0.185)
                strap_y = self.gate_y[self.gate_nets.index(net)]
                licons = cut_row(head_x0 + 0.1, head_x1 - 0.1, CONTACT, 0.34)
                for xc in licons:
                    frame.rect("licon", xc - CONTACT / 2, bar_y - CONTACT / 2, xc + CONTACT / 2, bar_y + CONTACT / 2)
                frame.rect("li", licons[0] - 0.165, bar_y - CONTACT / 2 - 0.08, licons[-1] + 0.165, bar_y + CONTACT / 2 + 0.08)
                mcons = cut_row(licons[0] - 0.085, licons[-1] + 0.085, CONTACT, CUT_PITCH)
                for xc in mcons:
                    frame.rect("mcon", xc - CONTACT / 2, bar_y - CONTACT / 2, xc + CONTACT / 2, bar_y + CONTACT / 2)
                mx = gx + length / 2
                frame.rect("met1", min(mx - 0.13, mcons[0] - 0.115), bar_y - STRAP / 2,
                           max(mx + 0.13, mcons[-1] + 0.115), bar_y + STRAP / 2)
                frame.rect("met1", mx - 0.13, bar_y - STRAP / 2, mx + 0.13, strap_y + STRAP / 2)
                for yc in cut_row(strap_y - 0.03, strap_y + 0.03, VIA1, VIA1_PITCH):
                    frame.rect("via1", mx - VIA1 / 2, yc - VIA1 / 2, mx + VIA1 / 2, yc + VIA1 / 2)
        for net, y in zip(self.gate_nets, self.gate_y):
            frame.rect("met2", self.x0, y - STRAP / 2, self.x1, y + STRAP / 2)
            straps.append(Strap(net, frame.dx + self.x0, frame.dx + self.x1, frame.y(y)))

        # body tap
        ty = self.tap_y
        frame.rect("tap", self.tap_x0, ty - 0.205, self.tap_x1, ty + 0.205)
        frame.rect("psdm" if n_type else "nsdm", self.tap_x0 - IMPLANT, ty - 0.33, self.tap_x1 + IMPLANT, ty + 0.33)
        horizontal_strap(frame, self.tap_x0, self.tap_x1, ty, "tap")
        frame.rect("met2", self.x0, ty - STRAP / 2, self.x1, ty + STRAP / 2)
        straps.append(Strap(self.body, frame.dx + self.x0, frame.dx + self.x1, frame.y(ty)))

        if not n_type:
            frame.rect("nwell", *self.well)
        return straps


# ----------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------
def row_offsets(members, start):
    """Members side by side from start, each on the riser grid."""
    offsets, x = [], start
    for member in members:
        x = snap(math.ceil(x / SLOT) * SLOT)
        offsets.append(x)
        x += member.x1 + DEVICE_GAP
    return offsets


def symmetric_offsets(members, start):
    """Offsets of side, middle, side, with the side diffusions mirrored about the middle one."""
    left, middle, right = members
    assert (left.width, left.length, left.nf) == (right.width, right.length, right.nf), \
        f"{left.name} and {right.name} differ, so they cannot mirror each other"
    first, centre = row_offsets([left, middle], start)
    axis = centre + middle.diff_x1 / 2
    last = snap(2 * axis - (first + left.diff_x1 / 2) - right.diff_x1 / 2)
    assert last >= centre + middle.x1 + DEVICE_GAP - 1e-6, f"{right.name} overlaps {middle.name}"
    return [first, centre, last]


class Group:
    """PMOS devices on one body, side by side in one n-well, as one row item."""

    def __init__(self, members, symmetric=False):
        self.members, self.kind = members, "pmos"
        self.name = "+".join(member.name for member in members)
        bodies = {member.body for member in members}
        assert len(bodies) == 1 and all(member.kind == "pmos" for member in members), self.name
        self.body = bodies.pop()
        self.offsets = symmetric_offsets(members, 0.0) if symmetric else row_offsets(members, 0.0)
        self.x0 = 0.0
        self.x1 = snap(self.offsets[-1] + members[-1].x1)
        self.top = max(member.top for member in members)
        self.bottom = min(member.bottom for member in members)
        wells = [(offset + member.well[0], member.well[1], offset + member.well[2], member.well[3])
                 for member, offset in zip(members, self.offsets)]
        self.well = (min(well[0] for well in wells), min(well[1] for well in wells),
                     max(well[2] for well in wells), max(well[3] for well in wells))

    def nets(self):
        nets = set()
        for member in self.members:
            nets |= member.nets()
        return nets

    def draw(self, frame):
        straps = []
        for member, offset in zip(self.members, self.offsets):
            straps += member.draw(Frame(frame.shapes, frame.dx + offset, frame.dy, frame.mirror))
        frame.rect("nwell", *self.well)
        return straps


# ----------------------------------------------------------------------
# Deep n-well pocket
# ----------------------------------------------------------------------
class Pocket:
    """NMOS devices in their own p-well inside deep n-well, ringed by n-well on the well net.

    Members stand on one diffusion line. With symmetric set, the first and last members
    are placed so that their diffusions mirror each other about the middle member's.
    """

    RING = RING_INSIDE + RING_OUTSIDE

    def __init__(self, members, well, symmetric=False):
        self.members, self.well, self.kind = members, well, "pocket"
        self.name = "+".join(member.name for member in members)
        edge = POCKET_MARGIN + self.RING
        self.offsets = symmetric_offsets(members, edge) if symmetric else row_offsets(members, edge)
        last = members[-1]
        inner_x1 = self.offsets[-1] + last.x1 + 0.2
        hole_x0 = edge - POCKET_MARGIN
        hole_x1 = inner_x1 + POCKET_MARGIN
        top = max(member.top for member in members)
        bottom = min(member.bottom for member in members)
        hole_y1 = top + POCKET_MARGIN - 0.35
        hole_y0 = bottom - POCKET_MARGIN
        self.hole = (hole_x0, snap(hole_y0), snap(hole_x1), snap(hole_y1))
        self.ring_y = snap(hole_y0 - self.RING / 2)
        self.x0 = 0.0
        self.x1 = snap(math.ceil((hole_x1 + self.RING) / SLOT) * SLOT)
        self.top = snap(hole_y1 + self.RING)
        self.bottom = snap(hole_y0 - self.RING)

    def nets(self):
        nets = {self.well}
        for member in self.members:
            nets |= member.nets()
        return nets

    def draw(self, frame):
        straps = []
        for member, offset in zip(self.members, self.offsets):
            straps += member.draw(Frame(frame.shapes, frame.dx + offset, frame.dy, frame.mirror))
        x0, y0, x1, y1 = self.hole
        ring = self.RING
        frame.rect("dnwell", x0 - RING_INSIDE, y0 - RING_INSIDE, x1 + RING_INSIDE, y1 + RING_INSIDE)
        frame.rect("nwell", x0 - ring, y0 - ring, x1 + ring, y0)
        frame.rect("nwell", x0 - ring, y1, x1 + ring, y1 + ring)
        frame.rect("nwell", x0 - ring, y0, x0, y1)
        frame.rect("nwell", x1, y0, x1 + ring, y1)
        ty = self.ring_y
        frame.rect("tap", x0, ty - 0.205, x1, ty + 0.205)
        frame.rect("nsdm", x0 - IMPLANT, ty - 0.33, x1 + IMPLANT, ty + 0.33)
        horizontal_strap(frame, x0, x1, ty, "tap")
        frame.rect("met2", x0 - 0.1, ty - STRAP / 2, x1 + 0.1, ty + STRAP / 2)
        straps.append(Strap(self.well, frame.dx + x0 - 0.1, frame.dx + x1 + 0.1, frame.y(ty)))
        return straps


# ----------------------------------------------------------------------
# Rows and routing channel
# ----------------------------------------------------------------------
class Block:
    """Two device rows around one routing channel of met2 tracks, joined by met3 risers.

    The lower row holds NMOS and pockets with their gates up, the upper row PMOS with their
    gates down. Every strap gets its own riser to the first track of its net. A net named
    twice in the track order gets a shield track that a tie at the west end joins. MIM
    capacitors sit in the band that the tall resistors leave free under the lower row.
    """

    def __init__(self, name, lower, upper, order=(), ports=None, channel_min=0.0, capacitors=()):
        self.name = name
        self.capacitors = list(capacitors)
        self.cell = gdstk.Cell(name)
        self.shapes = Shapes(self.cell)
        self.lower, self.upper = lower, upper
        self.order = list(order)
        self.ports = ports or {}
        self.channel_min = channel_min

    @staticmethod
    def gap(left, right):
        if left is None:
            return 0.0
        if left.kind == "pmos" and right.kind == "pmos":
            return DEVICE_GAP if left.body == right.body else WELL_GAP + 2 * WELL
        if left.kind == "pocket" and right.kind == "pocket":
            return DNWELL_SPACE - 2 * RING_OUTSIDE
        if "pocket" in (left.kind, right.kind):
            return 1.0
        return DEVICE_GAP

    def place(self, items, start):
        x, previous, places, joins = start, None, [], []
        for item in items:
            x = snap(math.ceil((x + self.gap(previous, item)) / SLOT) * SLOT)
            if previous is not None and previous.kind == "pmos" and item.kind == "pmos" \
                    and previous.body == item.body:
                joins.append((places[-1] + previous.x1, x, previous, item))
            places.append(x)
            x += item.x1
            previous = item
        return places, x, joins

    def track_order(self, nets):
        count = {net: 0 for net in nets}
        for item in self.lower:
            for net in item.nets():
                count[net] -= 1
        for item in self.upper:
            for net in item.nets():
                count[net] += 1
        named = [net for net in self.order if net != "*"]
        rest = sorted((net for net in nets if net not in named), key=lambda net: (count[net], net))
        if "*" in self.order:
            split = self.order.index("*")
            return self.order[:split] + rest + self.order[split + 1:]
        return self.order + rest

    def build(self):
        start = 1.2
        lower_x, lower_end, _ = self.place(self.lower, start)
        upper_x, upper_end, joins = self.place(self.upper, start)
        nets = set()
        for item in self.lower + self.upper:
            nets |= item.nets()
        self.tracks = self.track_order(nets)
        self.net_track = {}
        for index, net in enumerate(self.tracks):
            self.net_track.setdefault(net, index)

        lower_top = max(item.top for item in self.lower) if self.lower else 0.0
        channel = max(self.channel_min, (len(self.tracks) - 1) * TRACK_PITCH + 1.0)
        self.track_y = [snap(lower_top + 0.5 + i * TRACK_PITCH) for i in range(len(self.tracks))]
        channel_top = snap(lower_top + channel)

        straps_lower, straps_upper = [], []
        self.wells, self.pwells = [], []
        for item, x in zip(self.lower, lower_x):
            straps_lower.append(item.draw(Frame(self.shapes, x, lower_top - item.top, False)))
            if item.kind == "pocket":
                x0, y0, x1, y1 = item.hole
                dy = lower_top - item.top
                self.wells.append((item.well, x + x0 - Pocket.RING, dy + y0 - Pocket.RING,
                                   x + x1 + Pocket.RING, dy + y1 + Pocket.RING))
                self.pwells.append((item.members[0].body, x + x0, dy + y0, x + x1, dy + y1))
        for item, x in zip(self.upper, upper_x):
            straps_upper.append(item.draw(Frame(self.shapes, x, channel_top + item.top, True)))
            if item.kind == "pmos":
                x0, y0, x1, y1 = item.well
                self.wells.append((item.body, x + x0, channel_top + item.top - y1,
                                   x + x1, channel_top + item.top - y0))
        for x_left, x_right, left, right in joins:
            low = channel_top + min(left.top - left.well[3], right.top - right.well[3])
            high = channel_top + max(left.top - left.well[1], right.top - right.well[1])
            x0 = x_left - left.x1 + left.well[2]
            x1 = x_right + right.well[0]
            self.shapes.rect("nwell", x0, low, x1, high)
            self.wells.append((left.body, x0, low, x1, high))

        self.y0 = snap(lower_top - max((item.top - item.bottom for item in self.lower), default=0))
        self.y1 = snap(channel_top + max((item.top - item.bottom for item in self.upper), default=0))
        self.x0 = 0.0
        self.x1 = snap(max(lower_end, upper_end) + 1.2)

        # risers, one for each net of a device, lower row on even slots
        risers, used = [], {}
        for parity, groups in ((0, straps_lower), (1, straps_upper)):
            for straps in groups:
                joined = {}
                for strap in straps:
                    joined.setdefault((strap.net, strap.x0, strap.x1), []).append(strap)
                for (net, x0, x1), members in joined.items():
                    level = self.net_track[net]
                    slot = self.free_slot(net, x0, x1, parity, used)
                    used[slot] = level
                    ys = [strap.y for strap in members]
                    for y in ys + [self.track_y[level]]:
                        self.via2(slot, y)
                    risers.append((slot, min(ys + [self.track_y[level]]), max(ys + [self.track_y[level]]), net))

        if self.capacitors:
            self.place_capacitors(lower_x, lower_top, used, risers)

        # ties of shield tracks
        for net in set(self.tracks):
            levels = [i for i, name in enumerate(self.tracks) if name == net]
            if len(levels) > 1:
                xc = self.x0 + 0.6
                risers.append((xc, self.track_y[levels[0]], self.track_y[levels[-1]], net))
                for level in levels:
                    self.via2(xc, self.track_y[level])

        span = {}
        for xc, y0, y1, net in risers:
            y0, y1 = sorted((y0, y1))
            grow = max(0.0, (0.75 - (y1 - y0 + RISER)) / 2)
            self.shapes.rect("met3", xc - RISER / 2, y0 - RISER / 2 - grow, xc + RISER / 2, y1 + RISER / 2 + grow)
            low, high = span.get(net, (xc, xc))
            span[net] = (min(low, xc), max(high, xc))

        # tracks
        self.track_span = []
        for net, yc in zip(self.tracks, self.track_y):
            low, high = span[net]
            sides = self.ports.get(net, "")
            x0 = self.x0 if "w" in sides else low - 0.35
            x1 = self.x1 if "e" in sides else high + 0.35
            self.shapes.rect("met2", x0, yc - TRACK / 2, x1, yc + TRACK / 2)
            self.track_span.append((x0, x1))
        return self

    def via2(self, xc, yc):
        self.shapes.rect("via2", xc - VIA2 / 2, yc - VIA2 / 2, xc + VIA2 / 2, yc + VIA2 / 2)

    def place_capacitors(self, lower_x, lower_top, used, risers):
        """MIM capacitors side by side in the band under the lower row, east of its first item.

        The bottom plate rises on met3 and the top plate on met4 to the plate's track, each
        in a riser slot that no device uses.
        """
        bottoms = [(x, x + item.x1, lower_top - (item.top - item.bottom)) for item, x in zip(self.lower, lower_x)]
        x = snap(lower_x[0] + self.lower[0].x1 + CAP_GAP)
        for device in self.capacitors:
            top_net, bottom_net = device.nets[:2]
            width = snap(number(device.params["w"]))
            length = snap(number(device.params["l"]))
            x0, x1 = x + CAP_MARGIN, x + CAP_MARGIN + width
            above = [bottom for left, right, bottom in bottoms if left < x1 + CAP_GAP and right > x0 - CAP_GAP]
            y1 = snap(min(above) - CAP_CLEAR - CAP_MARGIN)
            y0 = y1 - length
            mim(self.shapes, x0, y0, x1, y1)
            self.y0 = min(self.y0, y0 - CAP_MARGIN)

            first = math.ceil((x0 + 0.25 - SLOT / 2) / SLOT)
            last = math.floor((x1 - 0.25 - SLOT / 2) / SLOT)
            free = [snap(k * SLOT + SLOT / 2) for k in range(first, last + 1)]
            free = [xs for xs in free if xs not in used]
            if len(free) < 2:
                sys.exit(f"{self.name}: no riser slots over {device.name}")
            plate, lane = free[0], free[-1]

            level = self.net_track[bottom_net]
            y_track = self.track_y[level]
            used[plate] = level
            risers.append((plate, y1, y_track, bottom_net))
            self.via2(plate, y_track)

            level = self.net_track[top_net]
            y_track = self.track_y[level]
            used[lane] = level
            self.shapes.rect("met4", lane - 0.3, y1 - 1.0, lane + 0.3, y_track + 0.3)
            self.shapes.rect("via3", lane - 0.1, y_track - 0.1, lane + 0.1, y_track + 0.1)
            risers.append((lane, y_track, y_track, top_net))
            self.via2(lane, y_track)
            x = snap(x1 + CAP_MARGIN + CAP_GAP)

    def free_slot(self, net, x0, x1, parity, used):
        first = math.ceil((x0 + 0.25 - SLOT / 2) / SLOT - 1e-9)
        last = math.floor((x1 - 0.25 - SLOT / 2) / SLOT + 1e-9)
        for k in range(first, last + 1):
            xs = snap(k * SLOT + SLOT / 2)
            if k % 2 == parity and xs not in used:
                return xs
        sys.exit(f"{self.name}: no riser slot for {net} between {x0:.2f} and {x1:.2f}")

    def label_ports(self, names):
        for net in names:
            level = self.net_track[net]
            x0, x1 = self.track_span[level]
            side = self.ports.get(net, "w")
            self.shapes.label("met2", net, x0 + 0.2 if "w" in side else x1 - 0.2, self.track_y[level])


# ----------------------------------------------------------------------
# High-resistance poly resistor
# ----------------------------------------------------------------------
RES_HEAD    = 2.20    # contact head beyond the body, more than the 2.16 that the contact needs
RES_SPACE   = 0.48    # between segments, as the kit's resistor generator draws them
RES_SEGMENT = 40.0    # longest segment, the length of the nulling resistors that set the row height
RES_LI      = 0.175   # half width of li over a head, licon plus 0.08 on each side
RES_MET1    = 0.16    # half width of met1 over a terminal head, for via1 with 0.085 on each side


class Resistor:
    """res_high_po drawn as an odd number of straight segments in series along y.

    Heads of neighbouring segments are joined on li, alternately at the bottom and the top,
    so the first terminal sits at the head towards the channel and the second at the far end.
    """

    def __init__(self, name, width, length, ends, body):
        self.name, self.kind = name, "res"
        self.width, self.ends, self.body = width, ends, body
        count = math.ceil(length / RES_SEGMENT - 1e-9)
        self.segments = count + 1 - count % 2
        self.length = snap(length / self.segments)
        self.pitch = snap(width + RES_SPACE)
        span = (self.segments - 1) * self.pitch + width
        self.x0 = 0.0
        self.x1 = snap(max(max(2, len(set(ends))) * 2 * SLOT, span + 1.8))
        self.left = snap((self.x1 - span) / 2)
        self.top = 0.9
        self.bottom = snap(-(2 * RES_HEAD + self.length) - 0.9)

    def nets(self):
        return set(self.ends)

    def draw(self, frame):
        width, pitch = self.width, self.pitch
        y_top, y_body1 = 0.0, -RES_HEAD
        y_body0, y_end = -RES_HEAD - self.length, -2 * RES_HEAD - self.length
        heads = (y_body1, y_end)
        lefts = [self.left + i * pitch for i in range(self.segments)]
        li_half = max(RES_LI, width / 2 - 0.1)
        for x0 in lefts:
            xc = x0 + width / 2
            frame.rect("poly", x0, y_end, x0 + width, y_top)
            frame.rect("polyres", x0, y_body0, x0 + width, y_body1)
            for head0 in heads:
                frame.rect("licon", xc - 0.095, head0 + 0.1, xc + 0.095, head0 + 2.1)
                frame.rect("li", xc - li_half, head0 + 0.02, xc + li_half, head0 + 2.18)
        x0, x1 = lefts[0], lefts[-1] + width
        frame.rect("psdm", x0 - 0.775, y_end - 0.775, x1 + 0.775, y_top + 0.775)
        frame.rect("npc", x0 - 0.095, y_end - 0.095, x1 + 0.095, y_top + 0.095)
        frame.rect("rpm", x0 - 0.29, y_end - 0.2, x1 + 0.29, y_top + 0.2)

        # series joints, bottom after even segments and top after odd ones
        for index in range(self.segments - 1):
            head0 = heads[1] if index % 2 == 0 else heads[0]
            frame.rect("li", lefts[index] + width / 2 - li_half, head0 + 0.02,
                       lefts[index + 1] + width / 2 + li_half, head0 + 2.18)

        # terminals up to met2 straps
        straps = []
        for net, x0, head0 in zip(self.ends, (lefts[0], lefts[-1]), heads):
            xc = x0 + width / 2
            for yc in cut_row(head0 + 0.2, head0 + 2.0, CONTACT, CUT_PITCH):
                frame.rect("mcon", xc - CONTACT / 2, yc - CONTACT / 2, xc + CONTACT / 2, yc + CONTACT / 2)
            met1 = max(RES_MET1, width / 2 - 0.1)
            frame.rect("met1", xc - met1, head0 + 0.05, xc + met1, head0 + 2.15)
            yc = snap(head0 + RES_HEAD / 2)
            frame.rect("via1", xc - VIA1 / 2, yc - VIA1 / 2, xc + VIA1 / 2, yc + VIA1 / 2)
            frame.rect("met2", self.x0, yc - STRAP / 2, self.x1, yc + STRAP / 2)
            straps.append(Strap(net, frame.dx + self.x0, frame.dx + self.x1, frame.y(yc)))
        return straps


# ----------------------------------------------------------------------
# Devices from the schematic
# ----------------------------------------------------------------------
def mosfet(device, slots=0):
    drain, gate, source, body = device.nets
    nf = int(number(device.params.get("nf", "1")))
    width = snap(number(device.params["w"]) / nf)
    length = snap(number(device.params["l"]))
    columns = [source if i % 2 == 0 else drain for i in range(nf + 1)]
    return Mosfet(device.name, device.kind, width, length, columns, [gate] * nf, body,
                  lvt="lvt" in device.model, slots=slots)


# ----------------------------------------------------------------------
# T-switch channel
# ----------------------------------------------------------------------
# Placement hints: the series gates sit west (in) and east (out) of the channel, the
# gate NMOS share one pocket on middle, in and out tracks are kept apart by vss, connect
# has sel between it and the node track, and middle runs between gate1 and gate1_b, whose
# edges then couple into it with opposite signs.
# middle is labelled where its track ends, with no wire of its own, because it leaves the
# cell only for the well junction beside the extracted core.
CHANNEL_LOWER = [("xgate1_n", "xgate2_n"), "xshunt", "xinv_n", "xsense_n",
                 "xnand_n_sel", "xnand_n_connect", "xdrive_n"]
CHANNEL_UPPER = ["xgate1_p", "xsupply_node", "xsupply_vdd", "xsense_p", "xinv_p",
                 "xnand_p_sel", "xnand_p_connect", "xdrive_p", "xgate2_p"]
CHANNEL_TRACKS = ["in", "vss", "sel", "connect", "nand_mid", "sel_b", "gate1", "middle", "gate1_b", "*", "vss", "out"]
CHANNEL_PORTS = {"in": "w", "sel": "w", "connect": "w", "out": "e", "vdd": "we", "vss": "we"}
CHANNEL_MIDDLE = "middle"
TSWITCH = ("cells/mural_tswitch.spice", "mural_tswitch")


def build_rows(devices, lower_hint, upper_hint, well):
    by_name = {device.name: device for device in devices}
    placed = set()

    def items(hint):
        result = []
        for entry in hint:
            if isinstance(entry, tuple):
                members = [mosfet(by_name[name]) for name in entry if name in by_name]
                placed.update(entry)
                result.append(Pocket(members, well))
            elif entry in by_name:
                placed.add(entry)
                result.append(mosfet(by_name[entry]))
        return result

    lower, upper = items(lower_hint), items(upper_hint)
    for device in devices:
        if device.name in placed or device.kind not in ("nmos", "pmos"):
            continue
        (lower if device.kind == "nmos" else upper).append(mosfet(device))
    return isolated(lower, well), upper


def isolated(items, well):
    """Puts every NMOS whose body is not vss into a pocket of its own."""
    return [Pocket([item], well) if item.kind == "nmos" and item.body != "vss" else item for item in items]


def channel_cell():
    ports, devices = read_subckt(ROOT / TSWITCH[0], TSWITCH[1])
    lower, upper = build_rows(devices, CHANNEL_LOWER, CHANNEL_UPPER, "vdd")
    block = Block("mural_channel", lower, upper, CHANNEL_TRACKS, CHANNEL_PORTS,
                  channel_min=DNWELL_CLEAR + RING_OUTSIDE + 0.4).build()
    return block, ports + [CHANNEL_MIDDLE], devices


# ----------------------------------------------------------------------
# Common-centroid input pair
# ----------------------------------------------------------------------
def centroid_pattern(units):
    """AB BA AB ... for an even number of units of each device."""
    if units % 2:
        sys.exit("a common-centroid pair needs an even number of two-finger units")
    return "".join("AB" if i % 2 == 0 else "BA" for i in range(units))


def pair(first, second):
    """Both devices in one diffusion, in two-finger units that share a drain, with a shorted
    dummy finger at each end."""
    drain_a, gate_a, source, body = first.nets
    drain_b, gate_b, source_b, body_b = second.nets
    assert (source, body, first.params["w"], first.params["l"], first.params["nf"]) == \
        (source_b, body_b, second.params["w"], second.params["l"], second.params["nf"])
    nf = int(number(first.params["nf"]))
    if nf % 2:
        sys.exit(f"{first.name}: an odd finger count does not fit the two-finger units")
    width = snap(number(first.params["w"]) / nf)
    columns, gates = [source], [source]
    for unit in centroid_pattern(nf // 2):
        drain, gate = (drain_a, gate_a) if unit == "A" else (drain_b, gate_b)
        columns += [source, drain]
        gates += [gate, gate]
    columns += [source, source]
    gates += [source]
    return Mosfet(first.name + "+" + second.name, first.kind, width, snap(number(first.params["l"])),
                  columns, gates, body, lvt="lvt" in first.model)


# ----------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------
CAP_MARGIN = 0.50    # met3 bottom plate beyond capm
CAP_GAP    = 2.00    # between bottom plates, and to the items beside
CAP_CLEAR  = 2.00    # lowest strap of the lower row to a bottom plate, beyond the 1.2 of capm.2b


def mim(shapes, x0, y0, x1, y1):
    """One cap_mim_m3_1: capm under a met4 top plate on a met3 bottom plate."""
    shapes.rect("capm", x0, y0, x1, y1)
    shapes.rect("met3", x0 - CAP_MARGIN, y0 - CAP_MARGIN, x1 + CAP_MARGIN, y1 + CAP_MARGIN)
    shapes.rect("met4", x0, y0, x1, y1)
    for xc in cut_row(x0 + 0.5, x1 - 0.5, 0.2, 1.0):
        for yc in cut_row(y0 + 0.5, y1 - 0.5, 0.2, 1.0):
            shapes.rect("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)


# ----------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------
# Placement hints. Each tuple of the lower row is a pocket and each tuple of the upper row
# one n-well, each pair is drawn common-centroid, a steering switch stands on each side of
# its pair, and devices not named here go to the end of their row. The force switch stands
# beside the input pairs, so that the inp track stays short and out runs to it instead.
BUFFER = ("cells/mural_buffer.spice", "mural_buffer")
BUFFER_PAIRS = [("xin_n_plus", "xin_n_minus"), ("xin_p_plus", "xin_p_minus")]
BUFFER_LOWER = [("xswitch_n_l", "xin_n_plus+xin_n_minus", "xswitch_n_r"), "xforce_inv_n",
                ("xforce_out_n", "xforce_mux_n"), "xforce_shunt", "xtail_n",
                "xmirror_l", "xcasc_nl", "xcasc_nr", "xmirror_r", "xbias_diode", "xbias_pref_n", "xbias_pcasc_n",
                "xbias_ncasc", "xstack_p_snk", "xab_n", "xstack_n_top", "xstack_n_bot", "xout_n",
                "xnull_p", "xnull_n", "xref_enable", "xref_bottom", "xref_top"]
BUFFER_UPPER = [("xswitch_p_l", "xin_p_plus+xin_p_minus", "xswitch_p_r"), "xforce_mux_p", "xforce_out_p", "xforce_inv_p",
                "xtail_p",
                "xsrc_l", "xcasc_pl", "xcasc_pr", "xsrc_r", "xbias_pref", "xbias_pcasc", "xbias_ncasc_p",
                "xstack_n_src", "xab_p", "xstack_p_bot", "xstack_p_top", "xout_p"]
BUFFER_TRACKS = ["vss", "force", "mute", "forceb", "muteb", "*", "comp_n", "gate_n", "out", "gate_p", "comp_p",
                 "vss", "inp", "vdd"]
BUFFER_PORTS = {"inp": "w", "inn": "e", "out": "e", "ibias": "e", "en": "e", "force": "e", "mute": "e",
                "vdd": "we", "vss": "we"}


def buffer_cell():
    ports, devices = read_subckt(ROOT / BUFFER[0], BUFFER[1])
    by_name = {device.name: device for device in devices}
    items = {}
    for first, second in BUFFER_PAIRS:
        if first in by_name and second in by_name:
            items[first + "+" + second] = pair(by_name.pop(first), by_name.pop(second))
    for device in by_name.values():
        if device.kind in ("nmos", "pmos"):
            items[device.name] = mosfet(device)
        elif device.kind == "res":
            items[device.name] = Resistor(device.name, snap(number(device.params["w"])),
                                          snap(number(device.params["l"])), device.nets[:2], device.nets[2])
    capacitors = [device for device in by_name.values() if device.kind == "mim"]

    def row(hint, kinds):
        result = []
        for entry in hint:
            if isinstance(entry, tuple):
                members = [items.pop(name) for name in entry if name in items]
                symmetric = len(members) == 3
                if members and members[0].kind == "nmos":
                    result.append(Pocket(members, "vdd", symmetric))
                elif members:
                    result.append(Group(members, symmetric))
            elif entry in items:
                result.append(items.pop(entry))
        result += [item for name, item in list(items.items()) if item.kind in kinds]
        for item in result:
            items.pop(item.name, None)
        return result

    lower = isolated(row(BUFFER_LOWER, ("nmos", "res")), "vdd")
    upper = row(BUFFER_UPPER, ("pmos",))
    block = Block("mural_buffer_core", lower, upper, BUFFER_TRACKS, BUFFER_PORTS,
                  channel_min=DNWELL_CLEAR + RING_OUTSIDE + 0.4, capacitors=capacitors).build()
    return block, ports, devices


# ----------------------------------------------------------------------
# Core: mux columns over the buffer
# ----------------------------------------------------------------------
# Channels 0 to 3 face west and 4 to 7 face east around one vertical mux bus on met3 with
# a vss shield on each side. Node and select wires leave outwards, so none runs beside
# the bus, and only vss and vdd lines cross it. The connect line runs down the outer side
# of each column, where node wires cross it at right angles, and joins the other column
# over the top.
MUX_ROWS      = 4
BUS_SHIELD    = 1.40    # bus to each shield
BUS_CLEAR     = 2.40    # bus to the channel cells
RAIL_VDD      = 1.20    # cell edge to the vdd rail
RAIL_VSS      = 2.60    # cell edge to the vss rail
RAIL_CONNECT  = 3.80    # cell edge to the connect line
PORT_END      = 5.00    # cell edge to the node and select port ends
CHANNEL_GAP   = 5.00    # pocket to the next channel's n-wells, with a vss line between
BUFFER_GAP    = 6.00
METAL3        = 0.40


class Core:
    def __init__(self, channel, buffer):
        self.cell = gdstk.Cell("mural_core")
        self.shapes = Shapes(self.cell)
        self.channel, self.buffer = channel, buffer
        self.labels = []

    def via2(self, xc, yc):
        self.shapes.rect("via2", xc - VIA2 / 2, yc - VIA2 / 2, xc + VIA2 / 2, yc + VIA2 / 2)

    def vertical(self, xc, y0, y1, width=METAL3):
        self.shapes.rect("met3", xc - width / 2, min(y0, y1) - 0.25, xc + width / 2, max(y0, y1) + 0.25)

    def horizontal(self, yc, x0, x1, width=TRACK):
        self.shapes.rect("met2", min(x0, x1) - 0.3, yc - width / 2, max(x0, x1) + 0.3, yc + width / 2)

    def label(self, layer, name, x, y):
        self.shapes.label(layer, name, x, y)
        self.labels.append(name)

    def build(self):
        channel, buffer, shapes = self.channel, self.buffer, self.shapes
        self.cell.add(gdstk.Reference(buffer.cell, (0, 0)))
        width = channel.x1 - channel.x0
        height = channel.y1 - channel.y0
        bus = -2.0
        west = snap(bus - BUS_CLEAR - width)
        east = snap(bus + BUS_CLEAR + width)
        rows = [snap(buffer.y1 + BUFFER_GAP - channel.y0 + k * (height + CHANNEL_GAP)) for k in range(MUX_ROWS)]
        mux_top = rows[-1] + channel.y1
        level = channel.net_track
        vss_west, vdd_west = west - RAIL_VSS, west - RAIL_VDD
        vss_east, vdd_east = east + RAIL_VSS, east + RAIL_VDD
        connect_west, connect_east = west - RAIL_CONNECT, east + RAIL_CONNECT
        connect_points = []
        shield_west, shield_east = bus - BUS_SHIELD, bus + BUS_SHIELD

        # channels
        bus_points = []
        for side in (0, 1):
            for k, y in enumerate(rows):
                index = side * MUX_ROWS + k
                if side == 0:
                    self.cell.add(gdstk.Reference(channel.cell, (west, y)))
                    outer, inner, sign = west, west + width, -1
                else:
                    self.cell.add(gdstk.Reference(channel.cell, (east, y), rotation=math.pi, x_reflection=True))
                    outer, inner, sign = east, east - width, 1
                vss_rail = vss_west if side == 0 else vss_east
                vdd_rail = vdd_west if side == 0 else vdd_east
                shield = shield_west if side == 0 else shield_east
                for name, yt in zip(channel.tracks, channel.track_y):
                    yt = snap(y + yt)
                    if name == "vss":
                        self.horizontal(yt, outer, vss_rail)
                        self.horizontal(yt, inner, shield)
                        self.via2(vss_rail, yt)
                        self.via2(shield, yt)
                    elif name == "vdd":
                        self.horizontal(yt, outer, vdd_rail)
                        self.via2(vdd_rail, yt)
                yt = snap(y + channel.track_y[level["out"]])
                self.horizontal(yt, inner, bus)
                self.via2(bus, yt)
                bus_points.append(yt)
                end = outer + sign * PORT_END
                for name, port in (("in", f"node{index}"), ("sel", f"sel{index}")):
                    yt = snap(y + channel.track_y[level[name]])
                    self.horizontal(yt, outer, end)
                    self.label("met2", port, end - sign * 0.3, yt)
                yt = snap(y + channel.track_y[level[CHANNEL_MIDDLE]])
                xt = outer - sign * (channel.track_span[level[CHANNEL_MIDDLE]][0] + 0.5)
                self.shapes.rect("met2", xt - 0.3, yt - TRACK / 2, xt + 0.3, yt + TRACK / 2)
                self.label("met2", f"middle{index}", xt, yt)
                connect = connect_west if side == 0 else connect_east
                yt = snap(y + channel.track_y[level["connect"]])
                self.horizontal(yt, outer, connect)
                self.via2(connect, yt)
                connect_points.append((connect, yt))

        # vss lines between channels, one vdd line over the top
        lines = [snap(rows[0] + channel.y0 - CHANNEL_GAP / 2)] + \
                [snap(y + channel.y1 + CHANNEL_GAP / 2) for y in rows]
        for yc in lines:
            self.horizontal(yc, vss_west, vss_east)
            for xc in (vss_west, vss_east, shield_west, shield_east):
                self.via2(xc, yc)
        vdd_line = snap(mux_top + CHANNEL_GAP / 2 + 1.2)
        self.horizontal(vdd_line, vdd_west, vdd_east)
        self.via2(vdd_west, vdd_line)
        self.via2(vdd_east, vdd_line)
        top = vdd_line
        for xc in (vdd_east, vss_east):
            self.vertical(xc, rows[0] + channel.y0 - CHANNEL_GAP / 2, top)

        # connect down each column and over the top
        connect_line = snap(vdd_line + TRACK_PITCH + 0.5)
        self.horizontal(connect_line, connect_west, connect_east)
        for xc in (connect_west, connect_east):
            low = min(yt for x, yt in connect_points if x == xc)
            self.vertical(xc, low, connect_line)
            self.via2(xc, connect_line)
        self.label("met2", "connect", connect_west + 0.5, connect_line)

        # buffer: bus onto inp, shields and rails onto its vss and vdd tracks
        blevel = buffer.net_track
        y_inp = buffer.track_y[blevel["inp"]]
        y_vss = buffer.track_y[blevel["vss"]]
        y_vdd = buffer.track_y[blevel["vdd"]]
        self.horizontal(y_inp, buffer.x0, bus - 0.3)
        self.via2(bus, y_inp)
        self.vertical(bus, y_inp, max(bus_points))
        self.label("met3", "mux", bus, (y_inp + min(bus_points)) / 2)
        y_shield = buffer.track_y[len(buffer.tracks) - 1 - buffer.tracks[::-1].index("vss")]
        self.horizontal(y_vss, buffer.x0, vss_west)
        self.horizontal(y_shield, buffer.x0, shield_west)
        self.horizontal(y_vdd, buffer.x0, vdd_west)
        self.via2(vss_west, y_vss)
        self.via2(vdd_west, y_vdd)
        for xc in (shield_west, shield_east):
            self.via2(xc, y_shield)
            self.vertical(xc, y_shield, lines[-1])
        self.vertical(vss_west, y_vss, lines[-1], 0.6)
        self.vertical(vdd_west, y_vdd, top, 0.6)
        self.label("met3", "vdd", vdd_west, top - 1.0)
        self.label("met3", "vss", vss_west, lines[-1] - 1.0)
        for name in ("inn", "out", "ibias", "en", "force", "mute"):
            yt = buffer.track_y[blevel[name]]
            x1 = buffer.track_span[blevel[name]][1]
            self.horizontal(yt, x1 - 1.0, x1)
            self.label("met2", name, x1 - 0.3, yt)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.bus_length = max(bus_points) - y_inp
        return self


# ----------------------------------------------------------------------
# Schematic for LVS and well junctions
# ----------------------------------------------------------------------
# p-well to deep n-well junction of the kit's parasitic pw2dn diode at tt, bottom and side
# walls: zero-bias capacitance (fF/um2, fF/um), grading coefficient and built-in voltage
PWELL_BOTTOM = (0.3824, 0.33982, 0.58758)
PWELL_SIDE   = (0.3743, 0.23357, 0.5348)
PWELL_SWING  = 1.8


def well_junctions(wells):
    """Area (um2) and perimeter (um) of the merged wells of each net, from (net, x0, y0, x1, y1) rectangles."""
    result = {}
    for net in sorted({well[0] for well in wells}):
        rects = [gdstk.rectangle((x0, y0), (x1, y1)) for name, x0, y0, x1, y1 in wells if name == net]
        merged = gdstk.boolean(rects, [], "or")
        area = sum(polygon.area() for polygon in merged)
        perimeter = sum(polygon.perimeter() for polygon in merged)
        result[net] = (area, perimeter)
    return result


def junction_capacitance(area, perimeter):
    """Linear capacitance (fF) that holds the p-well junction's charge over PWELL_SWING of reverse bias."""
    total = 0.0
    for size, (zero_bias, grading, builtin) in ((area, PWELL_BOTTOM), (perimeter, PWELL_SIDE)):
        charge = zero_bias * builtin / (1 - grading) * ((1 + PWELL_SWING / builtin) ** (1 - grading) - 1)
        total += size * charge / PWELL_SWING
    return total


def write_schematic(path, channel, channel_ports, channel_devices, buffer_ports, buffer_devices):
    rule = "* " + "-" * 70
    nodes = " ".join(f"node{i}" for i in range(2 * MUX_ROWS))
    sels = " ".join(f"sel{i}" for i in range(2 * MUX_ROWS))
    middles = " ".join(f"middle{i}" for i in range(2 * MUX_ROWS))
    lines = [rule, "* mural_core.spice   mux and buffer core, devices only", rule,
             f"* Generated by layout/mural_core.py from {TSWITCH[0]} and {BUFFER[0]}; do not edit.",
             "* Devices and sizes are copied unchanged, without the estimated wire loads and well",
             "* junctions: the extracted layout carries its own wiring, and mural_core_wells holds the",
             "* drawn well junctions that extraction leaves out. The middle ports exist for them alone.", ""]
    for name, ports, devices in (("mural_channel", channel_ports, channel_devices),
                                 ("mural_buffer_core", buffer_ports, buffer_devices)):
        lines.append(f".subckt {name} {' '.join(ports)}")
        lines += [device.line() for device in devices]
        lines += [f".ends {name}", ""]
    lines.append(f".subckt mural_core {nodes}")
    lines.append(f"+ {sels}")
    lines.append(f"+ {middles}")
    lines.append("+ connect force mute mux inn out ibias en vdd vss")
    for i in range(2 * MUX_ROWS):
        nets = {"in": f"node{i}", "out": "mux", "sel": f"sel{i}", "connect": "connect",
                CHANNEL_MIDDLE: f"middle{i}", "vdd": "vdd", "vss": "vss"}
        lines.append(f"xchannel{i} {' '.join(nets[port] for port in channel_ports)} mural_channel")
    nets = {"inp": "mux", "inn": "inn", "out": "out", "ibias": "ibias", "en": "en", "force": "force",
            "mute": "mute", "vdd": "vdd", "vss": "vss"}
    lines.append(f"xbuffer {' '.join(nets[port] for port in buffer_ports)} mural_buffer_core")
    lines += [".ends mural_core", ""]

    # well junctions of the drawn channel, which Magic does not extract
    wells = well_junctions(channel.wells)
    area, perimeter = well_junctions(channel.pwells)[CHANNEL_MIDDLE]
    capacitance = junction_capacitance(area, perimeter)
    lines += [rule, "* Well junctions of the channels, areas in um2 and perimeters in um as drawn", rule,
              "* The kit has no n-well to substrate model, so the deep n-well diode stands in. The",
              "* n-well on each channel's local supply is internal to the core and is left out.",
              f"* The p-well on middle ({area:.1f} um2, {perimeter:.1f} um) sits in deep n-well on vdd and is an",
              "* estimated capacitor that holds the charge of the kit's pw2dn junction at tt over 0 V to",
              f"* {PWELL_SWING} V of reverse bias. The pw2dn diode's fixed series resistance breaks KCL on a",
              "* high-impedance node, and a pw2nd stand-in of the same charge leaks far more than the junction.",
              "* The capacitor returns to vss, which is the same while vdd is steady. Returned to vdd, it",
              "* stopped the time step at the edges of a 1.33 A pulse into the unpowered macro.",
              f".subckt mural_core_wells {nodes}",
              f"+ {middles} mux vdd vss"]
    for i in range(2 * MUX_ROWS):
        for net, node in (("in", f"node{i}"), ("out", "mux"), ("vdd", "vdd")):
            if net in wells:
                area, perimeter = wells[net]
                lines.append(f"xwell_{net}{i} vss {node} sky130_fd_pr__model__parasitic__diode_ps2dn "
                             f"area={area:.1f} perim={perimeter:.1f}")
        lines.append(f"Cwell_middle{i} middle{i} vss {capacitance:.1f}f")
    lines += [".ends mural_core_wells", ""]
    Path(path).write_text("\n".join(lines))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Draw the MURAL mux and buffer core.")
    parser.add_argument("--top", default="mural_core", choices=["mural_core", "mural_channel", "mural_buffer_core"],
                        help="cell to write as the top, the others for checking a block alone")
    parser.add_argument("-o", "--output", default="build/layout/mural_core.gds")
    parser.add_argument("--schematic", default="cells/mural_core.spice")
    args = parser.parse_args()

    channel, channel_ports, channel_devices = channel_cell()
    buffer, buffer_ports, buffer_devices = buffer_cell()
    library = gdstk.Library("mural", unit=1e-6, precision=5e-9)
    if args.top == "mural_channel":
        channel.label_ports(channel_ports)
        library.add(channel.cell)
        size = (channel.x1 - channel.x0, channel.y1 - channel.y0)
    elif args.top == "mural_buffer_core":
        buffer.label_ports(buffer_ports)
        library.add(buffer.cell)
        size = (buffer.x1 - buffer.x0, buffer.y1 - buffer.y0)
    else:
        core = Core(channel, buffer).build()
        library.add(core.cell, channel.cell, buffer.cell)
        size = (core.x1 - core.x0, core.y1 - core.y0)
        print(f"mux bus {core.bus_length:.1f} um from the buffer input track to the farthest channel")
        write_schematic(ROOT / args.schematic, channel, channel_ports, channel_devices,
                        buffer_ports, buffer_devices)
    output = ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"{args.top}: {size[0]:.1f} um x {size[1]:.1f} um, written to {args.output}")


if __name__ == "__main__":
    main()
