"""Ring oscillator structures"""

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kimira.layout.canvas import Canvas, nm
from kimira.layout.cell import Template
from kimira.spice import pdk_root
from kimira.tech import load_rules, load_template

ROOT = Path(__file__).resolve().parents[2]
KIT_PREFIX = "sky130_fd_sc_hd__"

PORTS = ("PA", "PB", "EN", "SLEEP1", "SLEEP2", "ISO", "KAPWR", "VVDD", "VGND", "VOUT", "OUT", "OUT16")
SUPPLIES = ("KAPWR", "VVDD", "VGND", "VOUT")
ADDERS = {"kimira__ring_mfa": "kimira__mfa_1", "kimira__ring_fa": KIT_PREFIX + "fa_1"}
STAGES = 15
# The switches follow this many pairs of the folded loop
MIDDLE_PAIRS = 4
DIVIDER = 4

# Where each port leaves the structure
EXITS = {"PA": "left", "PB": "left", "EN": "left", "SLEEP1": "bottom", "SLEEP2": "bottom",
         "ISO": "bottom", "OUT": "bottom", "OUT16": "bottom"}

# The sky130hd platform's tapcell.tcl uses -distance 14, a checkerboard with taps every
# 28 um along each row, so no point of a row is farther than 14 um from a tap in it
TAP_DISTANCE = 14.0

NAND = KIT_PREFIX + "nand2_1"
ISOLATION = KIT_PREFIX + "lpflow_inputiso0p_1"
FLOP = KIT_PREFIX + "dfxtp_1"
INVERTER = KIT_PREFIX + "inv_1"
BUFFER = KIT_PREFIX + "buf_2"
ISLAND_TAP = KIT_PREFIX + "tapvgnd_1"
OUTPUT_TAP = KIT_PREFIX + "tapvpwrvgnd_1"
SWITCHES = ("kimira__hdr_1", "kimira__hdr_2")
ALWAYS_ON_BUFFER = "kimira__aobuf_1"

GRID = 0.005
COLUMN = 0.02
SEARCH_LIMIT = 200000
# Length of low strap left at each end of a raised stretch, so that the step clears the taps
RAISE_MARGIN = 0.5


class RingError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    row: str  # "ring" or "output"
    pins: dict
    x: float = 0.0
    flip: bool = False  # mirrored left to right
    rightward: bool = True  # the loop runs left to right through it
    width: float = 0.0


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)  # pin -> layer -> [(x1, y1, x2, y2)]
    obs: dict = field(default_factory=dict)  # layer -> [(x1, y1, x2, y2)]


# Views of the cells

def read_macros(path, names=None):
    """MACROs of a LEF file, with their pins and obstructions in um."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such LEF file")
    text = path.read_text(encoding="ascii", errors="replace")
    macros = {}
    for name, body in re.findall(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        if names is not None and name not in names:
            continue
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
        if size is None:
            raise RingError(f"{path}: MACRO {name} has no SIZE")
        macro = Macro(name, float(size.group(1)), float(size.group(2)))
        for pin, pin_body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S):
            macro.pins[pin] = _layer_rects(pin_body)
        obs = re.search(r"^\s*OBS\b(.*?)^\s*END\s*$", body, re.M | re.S)
        if obs:
            macro.obs = _layer_rects(obs.group(1))
        macros[name] = macro
    if names is not None:
        missing = sorted(set(names) - set(macros))
        if missing:
            raise RingError(f"{path}: no MACRO {', '.join(missing)}")
    return macros


def _layer_rects(body):
    rects = {}
    layer = None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            if layer is None:
                raise RingError(f"RECT before any LAYER: {line.strip()}")
            rects.setdefault(layer, []).append(tuple(float(value) for value in words[1:5]))
    return rects


def subcircuit_ports(path, cell):
    """Port order of one .subckt, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such SPICE file")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise RingError(f"{path}: no .subckt {cell}")


def cell_files(cell, gds_dir):
    """LEF, SPICE and GDS of a cell, from the project or the kit."""
    if cell.startswith(KIT_PREFIX):
        try:
            kit = pdk_root() / "libs.ref" / "sky130_fd_sc_hd"
        except RuntimeError as error:
            raise RingError(str(error)) from None
        return (kit / "lef" / "sky130_fd_sc_hd.lef", kit / "spice" / "sky130_fd_sc_hd.spice",
                kit / "gds" / "sky130_fd_sc_hd.gds")
    return ROOT / "lef" / f"{cell}.lef", ROOT / "cells" / f"{cell}.spice", Path(gds_dir) / f"{cell}.gds"


def load_macros(cells, gds_dir="build/gds"):
    macros = {}
    kit = sorted(cell for cell in cells if cell.startswith(KIT_PREFIX))
    if kit:
        macros.update(read_macros(cell_files(kit[0], gds_dir)[0], set(kit)))
    for cell in sorted(set(cells) - set(kit)):
        macros.update(read_macros(cell_files(cell, gds_dir)[0], {cell}))
    return macros


# Instance list

def ring_cells(structure):
    """The ring row from left to right, folded so that no carry runs the length of the row.

    The loop (adder 1 to adder 15, then the NAND back to adder 1) is laid out with its first
    half left to right on every other place and its second half right to left between them:
    adder 1, NAND, adder 2, adder 15, adder 3, adder 14, ... adder 8, adder 9. Every net of the
    loop then passes over at most one cell, and the NAND's output meets adder 1 beside it,
    where a row in loop order would carry it back over the whole row. The switches and their
    buffers sit in the middle, after the fourth pair.
    """
    if structure not in ADDERS:
        raise RingError(f"unknown structure {structure}, expected one of {', '.join(ADDERS)}")
    island = {"VPWR": "VVDD", "VPB": "KAPWR", "VGND": "VGND", "VNB": "VGND"}
    loop = []
    for stage in range(1, STAGES + 1):
        pins = {"A": "PA", "B": "PB", "CIN": f"c{stage - 1}", "COUT": f"c{stage}", "SUM": f"sum{stage}"}
        loop.append(Instance(f"adder{stage}", ADDERS[structure], "ring", {**pins, **island}))
    loop.append(Instance("enable", NAND, "ring", {"A": f"c{STAGES}", "B": "EN", "Y": "c0", **island}))
    half = len(loop) // 2
    for index, instance in enumerate(loop):
        instance.rightward = index < half
    cells = []
    for index in range(half):
        cells += [loop[index], loop[-1 - index]]
        if index + 1 == MIDDLE_PAIRS:
            cells += [
                Instance("switch1", SWITCHES[0], "ring",
                         {"SLEEP": "s1", "KAPWR": "KAPWR", "VGND": "VGND", "VPWR": "VVDD"}),
                Instance("sleep1", ALWAYS_ON_BUFFER, "ring",
                         {"A": "SLEEP1", "X": "s1", "KAPWR": "KAPWR", **island}),
                Instance("sleep2", ALWAYS_ON_BUFFER, "ring",
                         {"A": "SLEEP2", "X": "s2", "KAPWR": "KAPWR", **island}),
                Instance("switch2", SWITCHES[1], "ring",
                         {"SLEEP": "s2", "KAPWR": "KAPWR", "VGND": "VGND", "VPWR": "VVDD"}),
            ]
    return cells


def output_cells():
    """The output row from left to right, so that the clamp sits under adder 15 and the NAND."""
    rails = {"VPWR": "VOUT", "VPB": "VOUT", "VGND": "VGND", "VNB": "VGND"}
    cells = [Instance("clamp", ISOLATION, "output", {"A": f"c{STAGES}", "SLEEP": "ISO", "X": "clamped", **rails}),
             Instance("drive", BUFFER, "output", {"A": "clamped", "X": "OUT", **rails})]
    clock = "clamped"
    for bit in range(1, DIVIDER + 1):
        cells.append(Instance(f"toggle{bit}", FLOP, "output", {"CLK": clock, "D": f"d{bit}", "Q": f"q{bit}", **rails}))
        cells.append(Instance(f"invert{bit}", INVERTER, "output", {"A": f"q{bit}", "Y": f"d{bit}", **rails}))
        clock = f"q{bit}"
    cells.append(Instance("drive16", BUFFER, "output", {"A": clock, "X": "OUT16", **rails}))
    return cells


def with_taps(cells, widths, tap, tap_pins, prefix):
    """Place cells left to right with a tap wherever the next cell would end too far from the last."""
    pitch = 2 * TAP_DISTANCE
    tap_width = widths[tap]
    placed = []
    x = 0.0
    last_tap = None
    count = 0

    def add_tap():
        nonlocal x, last_tap, count
        count += 1
        placed.append(Instance(f"{prefix}{count}", tap, cells[0].row, dict(tap_pins), round(x, 3)))
        last_tap = x
        x += tap_width

    for instance in cells:
        if last_tap is None or x + widths[instance.cell] - last_tap > pitch + 1e-9:
            add_tap()
            if x + widths[instance.cell] - last_tap > pitch + 1e-9:
                raise RingError(f"{instance.cell} is wider than the tap pitch of {pitch} um")
        instance.x = round(x, 3)
        instance.width = widths[instance.cell]
        placed.append(instance)
        x += widths[instance.cell]
    if x - last_tap > TAP_DISTANCE + 1e-9:
        add_tap()
    return placed, round(x, 3)


def instance_list(structure, widths):
    """Both rows, placed; the output row starts under adder 15, beside the NAND.

    kimira__mfa_1 has CIN at its left and COUT at its right, and fa_1 the other way round, so
    each adder is mirrored left to right where that makes its carry run its half of the loop's way.
    """
    ring_order = ring_cells(structure)
    for instance in ring_order:
        if instance.cell in ADDERS.values():
            instance.flip = (instance.cell == ADDERS["kimira__ring_fa"]) == instance.rightward
    ring, ring_width = with_taps(ring_order, widths, ISLAND_TAP,
                                 {"VGND": "VGND", "VPB": "KAPWR", "VPWR": "VVDD"}, "tap_ring")
    output, output_width = with_taps(output_cells(), widths, OUTPUT_TAP,
                                     {"VGND": "VGND", "VPWR": "VOUT"}, "tap_out")
    # Start the output row under adder 15, so that the clamp's input is near its COUT
    shift = next(instance.x for instance in ring if instance.name == f"adder{STAGES}")
    if shift + output_width > ring_width:
        raise RingError(f"the output row is longer than the ring row beyond adder{STAGES}")
    for instance in output:
        instance.x = round(instance.x + shift, 3)
    return ring + output, ring_width


# Schematic

def schematic_text(structure, instances, gds_dir="build/gds"):
    lines = [f"* {structure}, generated by kimira.structures.ring from its instance list"]

    # Take the project's cells from their own schematics beside this one
    own = sorted({instance.cell for instance in instances if not instance.cell.startswith(KIT_PREFIX)})
    lines += [f".include {cell}.spice" for cell in own]
    lines.append(f".subckt {structure} {' '.join(PORTS)}")
    for instance in instances:
        ports = subcircuit_ports(cell_files(instance.cell, gds_dir)[1], instance.cell)
        missing = [port for port in ports if port not in instance.pins]
        if missing:
            raise RingError(f"{instance.name}: {instance.cell} port {', '.join(missing)} is not connected")
        extra = sorted(set(instance.pins) - set(ports))
        if extra:
            raise RingError(f"{instance.name}: {instance.cell} has no port {', '.join(extra)}")
        nets = " ".join(instance.pins[port] for port in ports)
        lines.append(f"X{instance.name} {nets} {instance.cell}")
    lines += [f".ends {structure}", ""]
    return "\n".join(lines)


# Geometry helpers

class Rules:
    """Every dimension of the routing, from the rule and template tables."""

    def __init__(self):
        rules = load_rules()
        value = rules.value
        template = Template(rules, load_template())
        self.height = template.height
        self.rail = template.rail
        self.kapwr_y = template.y(template.always_on_row)
        self.mcon = value("ct.1_a")
        self.mcon_space = value("ct.2")
        self.met1_space = value("m1.2")
        self.via = value("via.1a_a")
        self.via_space = value("via.2")
        self.met2_space = value("m2.2")
        self.via2 = value("via2.1a")
        self.via2_space = value("via2.2")
        self.met3 = value("m3.1")
        self.met3_space = value("m3.2")
        self.met3_area = value("m3.6")

        # met1 pad holding an mcon and a via, wide in x
        self.pad_x = max(self.via / 2 + value("via.5a"), self.mcon / 2 + value("m1.5"))
        self.pad_y = max(self.via / 2 + value("via.4a"), self.mcon / 2 + value("791_m1.4"))
        # met2 stub as wide as via2 needs, long enough past each via
        self.stub = max(self.via / 2 + value("m2.4"), self.via2 / 2 + value("via2.4"), value("m2.1") / 2)
        self.stub_via = self.via / 2 + value("m2.5")
        self.stub_via2 = self.via2 / 2 + value("via2.4a")
        self.track = max(self.met3 / 2, self.via2 / 2 + value("m3.4"))
        self.track_pitch = 2 * self.track + self.met3_space
        self.kapwr = self.via / 2 + value("m2.4")


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def square(x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return box(x - half_x, y - half_y, x + half_x, y + half_y)


def placement(instance, height):
    """Transformation of a cell in its row: the output row is mirrored under the ring row."""
    if instance.row == "ring" and instance.flip:
        return db.Trans(db.Trans.M90, nm(instance.x + instance.width), nm(height))
    if instance.row == "ring":
        return db.Trans(db.Trans.R0, nm(instance.x), nm(height))
    return db.Trans(db.Trans.M0, nm(instance.x), nm(height))


@dataclass
class Access:
    net: str
    instance: str
    pin: str
    x: float
    y: float
    mcon: bool
    row: str = "ring"


class Obstacles:
    """Shapes already on each layer, by net (None for shapes of no routed net), in x bins."""

    BIN = 2000

    def __init__(self):
        self.shapes = {}  # layer -> bin -> list of (net, db.Box)

    def add(self, layer, net, shape):
        bins = self.shapes.setdefault(layer, {})
        for index in range(shape.left // self.BIN, shape.right // self.BIN + 1):
            bins.setdefault(index, []).append((net, shape))

    def near(self, layer, shape):
        bins = self.shapes.get(layer, {})
        seen = set()
        for index in range(shape.left // self.BIN, shape.right // self.BIN + 1):
            for owner, other in bins.get(index, ()):
                key = (owner, other.left, other.bottom, other.right, other.top)
                if key not in seen:
                    seen.add(key)
                    yield owner, other

    def clash(self, layer, net, shape, space):
        # Boxes of other nets within the space, measured square
        grown = shape.enlarged(nm(space), nm(space))
        for owner, other in self.near(layer, grown):
            if owner == net and owner is not None:
                continue
            if grown.overlaps(other):
                return True
        return False

    def own(self, layer, net, shape, space):
        grown = shape.enlarged(nm(space), nm(space))
        return [other for owner, other in self.near(layer, grown) if owner == net]


def instance_shapes(instance, macro, height):
    """Pins and obstructions of one placed instance, as boxes in the structure."""
    trans = placement(instance, height)
    shapes = []
    for pin, layers in macro.pins.items():
        net = instance.pins.get(pin)
        for layer, rects in layers.items():
            for rect in rects:
                shapes.append((layer, net, pin, box(*rect).transformed(trans)))
    for layer, rects in macro.obs.items():
        for rect in rects:
            shapes.append((layer, None, None, box(*rect).transformed(trans)))
    return shapes


def access_candidates(instance, pin, macro, obstacles, rules, height, net, highest=None):
    """Every spot on a pin where an mcon, a met1 pad and a via fit clear of the shapes around it."""
    trans = placement(instance, height)
    layers = macro.pins.get(pin)
    if layers is None:
        raise RingError(f"{instance.name}: {instance.cell} has no pin {pin}")
    li = db.Region()
    for rect in layers.get("li1", ()):
        li.insert(box(*rect).transformed(trans))
    li.merge()
    met1 = db.Region()
    for rect in layers.get("met1", ()):
        met1.insert(box(*rect).transformed(trans))
    met1.merge()

    # Spots where the cut fits inside one rectangle of the pin, lowest first
    spots = []
    step = nm(GRID)
    centre = (li + met1).bbox().center().x
    for region, cut, with_mcon in ((li, rules.mcon, True), (met1, rules.via, False)):
        half = nm(cut / 2)
        for shape in _rectangles(region):
            low_x, high_x = _on_grid(shape.left + half, step), shape.right - half
            low_y, high_y = _on_grid(shape.bottom + half, step), shape.top - half
            for iy in range(low_y, high_y + 1, step):
                for ix in range(low_x, high_x + 1, step):
                    spots.append((iy, abs(ix - centre), ix, iy, with_mcon))
    spots.sort()

    found = {}
    for _, _, ix, iy, with_mcon in spots:
        column = ix // nm(COLUMN)
        if column in found:
            continue
        x, y = ix * 0.001, iy * 0.001
        if highest is not None and y > highest + 1e-9:
            continue
        via = square(x, y, rules.via / 2)
        pad = square(x, y, rules.pad_x, rules.pad_y)
        if with_mcon:
            mcon = square(x, y, rules.mcon / 2)
            if obstacles.clash("mcon", None, mcon, rules.mcon_space):
                continue
        if obstacles.clash("met1", net, pad, rules.met1_space):
            continue
        if not _pad_merges_cleanly(pad, obstacles.own("met1", net, pad, rules.met1_space), rules.met1_space):
            continue
        if obstacles.clash("via", None, via, rules.via_space):
            continue
        met2 = square(x, y, rules.stub, rules.stub_via)
        if obstacles.clash("met2", net, met2, rules.met2_space):
            continue
        found[column] = Access(net, instance.name, pin, x, y, with_mcon, instance.row)
    return sorted(found.values(), key=lambda access: (access.y, abs(access.x - centre * 0.001)))


def find_access(instance, pin, macro, obstacles, rules, height, net, highest=None):
    """The lowest clear spot on a pin."""
    candidates = access_candidates(instance, pin, macro, obstacles, rules, height, net, highest)
    if not candidates:
        raise RingError(f"{instance.name}: no access point on pin {pin} of {instance.cell}")
    return candidates[0]


def compatible(first, second, rules):
    """Two access points of different nets in one row need their own met2 columns and clear met1 pads.

    Stubs of the two rows meet only where a net's track lies in the other row, which the
    track assignment checks.
    """
    if first.net == second.net or first.row != second.row:
        return True
    if abs(first.x - second.x) < 2 * rules.stub + rules.met2_space - 1e-9:
        return False
    pad = square(first.x, first.y, rules.pad_x, rules.pad_y).enlarged(nm(rules.met1_space), nm(rules.met1_space))
    return not pad.overlaps(square(second.x, second.y, rules.pad_x, rules.pad_y))


def choose_accesses(instance, pins, macro, obstacles, rules, height, chosen, highest=None):
    """One access point for each pin of an instance, each in a met2 column of its own."""
    options = []
    for pin, net in pins:
        candidates = access_candidates(instance, pin, macro, obstacles, rules, height, net, highest)
        candidates = [c for c in candidates if all(compatible(c, other, rules) for other in chosen
                                                   if abs(other.x - c.x) < 1.0)]
        if not candidates:
            raise RingError(f"{instance.name}: no access point on pin {pin} of {instance.cell}")
        options.append(candidates)
    order = sorted(range(len(options)), key=lambda index: len(options[index]))
    picked = [None] * len(options)
    visits = 0

    def search(depth):
        nonlocal visits
        if depth == len(order):
            return True
        index = order[depth]
        for candidate in options[index]:
            visits += 1
            if visits > SEARCH_LIMIT:
                return False
            if all(compatible(candidate, picked[other], rules) for other in order[:depth]):
                picked[index] = candidate
                if search(depth + 1):
                    return True
        picked[index] = None
        return False

    if not search(0):
        names = ", ".join(pin for pin, _ in pins)
        raise RingError(f"{instance.name}: pins {names} of {instance.cell} have no access points "
                        f"in met2 columns of their own")
    return picked


def _rectangles(region):
    """Rectangles of a merged region, cut both across and along, so a pin's landing pads stay whole."""
    found = set()
    turn = db.Trans(db.Trans.R90)
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            found.add(piece.bbox())
        for piece in polygon.transformed(turn).decompose_trapezoids(db.Polygon.TD_simple):
            found.add(piece.bbox().transformed(turn.inverted()))
    return sorted(found, key=lambda shape: (shape.bottom, shape.left, shape.top, shape.right))


def _on_grid(value, step):
    return -(-value // step) * step


def _pad_merges_cleanly(pad, own, space):
    """A pad that touches its own net's met1 must leave no notch or gap under the spacing."""
    near = [shape for shape in own if shape.enlarged(nm(space), nm(space)).overlaps(pad)]
    if not near:
        return True
    merged = db.Region(pad)
    for shape in near:
        merged.insert(shape)
    merged.merge()
    window = pad.enlarged(nm(space), nm(space))
    for pair in merged.space_check(nm(space)).each():
        if pair.bbox().overlaps(window):
            return False
    for pair in merged.width_check(nm(space)).each():
        if pair.bbox().overlaps(window):
            return False
    return True


# Track assignment

@dataclass
class Net:
    name: str
    points: list  # (x, y) of each via1 on the net
    exit: str = ""  # "left", "right", "bottom" or ""
    track: int = -1

    def span(self, width):
        xs = [x for x, _ in self.points]
        low, high = min(xs), max(xs)
        if self.exit == "left":
            low = 0.0
        elif self.exit == "right":
            high = width
        return low, high


def track_extent(net, rules, width):
    """met3 x extent of a net on its track, as long as the area rule needs."""
    low, high = net.span(width)
    if net.exit != "left":
        low -= rules.track
    if net.exit != "right":
        high += rules.track
    short = rules.met3_area / (2 * rules.track) - (high - low)
    if short > 0:
        grow = round(short / 2 + 0.005, 2)
        low, high = low - grow, high + grow
    return low, high


def edge_via(net, rules, width, y):
    """The via2 that takes a left or right port from its track down to its met2 pin."""
    if net.exit == "left":
        return rules.stub_via2, y
    return width - rules.stub_via2, y


def stub_shapes(net, rules, y_track, width):
    """met2 of a net on a track: a stub from each via down or up to the track, and its edge pin."""
    shapes = []
    for x, y in net.points:
        # Each via keeps its own enclosure at both ends, also where via1 and via2 nearly stack
        bottom = min(y - rules.stub_via, y_track - rules.stub_via2)
        top = max(y + rules.stub_via, y_track + rules.stub_via2)
        shapes.append(box(x - rules.stub, bottom, x + rules.stub, top))
    if net.exit in ("left", "right"):
        x, y = edge_via(net, rules, width, y_track)
        shapes.append(square(x, y, rules.stub_via2, rules.stub))
    return shapes


def assign_tracks(nets, tracks, obstacles, rules, width):
    """Give each net a met3 track: nets whose extents overlap take different tracks.

    Nets are taken from left to right, the longer first where they start together, which
    colours overlapping intervals with the fewest tracks when every track is open to them.
    """
    taken = {index: [] for index in range(len(tracks))}
    order = sorted(nets, key=lambda net: (track_extent(net, rules, width)[0],
                                          -(net.span(width)[1] - net.span(width)[0]), net.name))
    for net in order:
        low, high = track_extent(net, rules, width)
        middle = sum(y for _, y in net.points) / len(net.points)
        for index in sorted(range(len(tracks)), key=lambda index: abs(tracks[index] - middle)):
            if any(low < other_high + rules.met3_space - 1e-9 and other_low < high + rules.met3_space - 1e-9
                   for other_low, other_high in taken[index]):
                continue
            shapes = stub_shapes(net, rules, tracks[index], width)
            if any(obstacles.clash("met2", net.name, shape, rules.met2_space) for shape in shapes):
                continue
            net.track = index
            taken[index].append((low, high))
            for shape in shapes:
                obstacles.add("met2", net.name, shape)
            break
        else:
            raise RingError(f"net {net.name}: no free met3 track between x = {low:.3f} and {high:.3f} um")
    return nets


# Drawing

class Structure:
    def __init__(self, structure, gds_dir="build/gds", log=print):
        self.structure = structure
        self.gds_dir = Path(gds_dir)
        self.log = log
        self.rules = Rules()
        cells = {instance.cell for instance in ring_cells(structure) + output_cells()}
        cells |= {ISLAND_TAP, OUTPUT_TAP}
        self.macros = load_macros(cells, gds_dir)
        widths = {name: macro.width for name, macro in self.macros.items()}
        self.instances, self.width = instance_list(structure, widths)
        self.height = self.rules.height
        self.top = 2 * self.height

    def strap(self):
        """The KAPWR strap: at the cells' KAPWR height, raised over the kit's adders."""
        rules = self.rules
        y = self.height + rules.kapwr_y
        ring_width = max(i.x + self.macros[i.cell].width for i in self.instances if i.row == "ring")
        shapes = [box(0, y - rules.kapwr, ring_width, y + rules.kapwr)]
        # fa_1's CIN has li1 only at 1.69 to 1.96 um, where its pad's met2 would meet the strap,
        # so the strap steps up by its own height over each fa_1 and leaves the pin room
        for instance in self.instances:
            if instance.row == "ring" and instance.cell == ADDERS["kimira__ring_fa"]:
                left, right = instance.x, instance.x + self.macros[instance.cell].width
                shapes[0:0] = [box(left, y + rules.kapwr - rules.met2_space,
                                   right, y + 3 * rules.kapwr - rules.met2_space)]
        region = db.Region()
        for shape in shapes:
            region.insert(shape)
        raised = region.merged()
        for instance in self.instances:
            if instance.row == "ring" and instance.cell == ADDERS["kimira__ring_fa"]:
                inner = box(instance.x + RAISE_MARGIN, y - rules.kapwr,
                            instance.x + self.macros[instance.cell].width - RAISE_MARGIN,
                            y + rules.kapwr - rules.met2_space)
                raised -= db.Region(inner)
        return [polygon.bbox() for polygon in raised.decompose_trapezoids_to_region().each()]

    def obstacles(self):
        found = Obstacles()
        for instance in self.instances:
            for layer, net, _, shape in instance_shapes(instance, self.macros[instance.cell], self.height):
                found.add(layer, net, shape)
        for shape in self.strap():
            found.add("met2", "KAPWR", shape)
        return found

    def routed_nets(self):
        pins = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                if net in SUPPLIES or pin not in self.macros[instance.cell].pins:
                    continue
                pins.setdefault(net, []).append((instance, pin))
        return {net: members for net, members in pins.items() if len(members) > 1 or net in EXITS}

    def route(self):
        rules = self.rules
        obstacles = self.obstacles()
        by_name = {instance.name: instance for instance in self.instances}
        accesses = []

        # Find an access point on every routed pin, instance by instance
        highest = self.height + rules.kapwr_y - rules.kapwr - rules.met2_space - rules.stub_via
        # The kit's narrow pins in the output row choose their columns before the ring's wide ones
        routed = self.routed_nets()
        for instance in sorted(self.instances, key=lambda instance: instance.row != "output"):
            pins = [(pin, net) for pin, net in instance.pins.items()
                    if net in routed and any(member is instance for member, _ in routed[net])]
            if not pins:
                continue
            top = None
            picked = choose_accesses(instance, pins, self.macros[instance.cell], obstacles, rules,
                                     self.height, accesses, highest=top)
            for access in picked:
                accesses.append(access)
                self._reserve(obstacles, access)
        self.accesses = accesses

        # Drop bottom ports straight to the lower edge
        self.drops = []
        nets = []
        for net in sorted({access.net for access in accesses}):
            points = [(a.x, a.y) for a in accesses if a.net == net]
            exit = EXITS.get(net, "")
            if exit == "bottom":
                if len(points) != 1:
                    raise RingError(f"port {net} leaves at the bottom but has {len(points)} pins")
                x, y = points[0]
                drop = box(x - rules.stub, 0, x + rules.stub, y + rules.stub_via)
                if obstacles.clash("met2", net, drop, rules.met2_space):
                    raise RingError(f"port {net}: its drop to the lower edge at x = {x:.3f} um is blocked")
                obstacles.add("met2", net, drop)
                self.drops.append((net, drop))
                continue
            nets.append(Net(net, points, exit))

        # Share met3 tracks between nets whose extents do not overlap
        self.tracks = self.track_heights()
        self.nets = assign_tracks(nets, self.tracks, obstacles, rules, self.width)
        for net in sorted(self.nets, key=lambda net: net.track):
            low, high = net.span(self.width)
            self.log(f"  {net.name}: track {net.track} at y = {self.tracks[net.track]:.3f} um, "
                     f"x = {low:.3f} to {high:.3f} um, {len(net.points)} vias")
        used = sorted({net.track for net in self.nets})
        self.log(f"{self.structure}: {len(accesses)} pins, {len(self.nets)} nets on {len(used)} of "
                 f"{len(self.tracks)} met3 tracks, {len(self.drops)} ports dropped to the lower edge")
        return by_name

    def _reserve(self, obstacles, access):
        rules = self.rules
        obstacles.add("met1", access.net, square(access.x, access.y, rules.pad_x, rules.pad_y))
        obstacles.add("via", None, square(access.x, access.y, rules.via / 2))
        obstacles.add("met2", access.net, square(access.x, access.y, rules.stub, rules.stub_via))
        if access.mcon:
            obstacles.add("mcon", None, square(access.x, access.y, rules.mcon / 2))

    def track_heights(self):
        """Track centres from just under the KAPWR strap down to the lower edge, on a 5 nm grid."""
        rules = self.rules
        top = self.height + rules.kapwr_y - rules.kapwr - rules.met2_space - rules.stub_via2
        top = min(top, min(shape.bottom for shape in self.strap()) * 0.001 - rules.met2_space - rules.stub_via2)
        bottom = rules.stub_via2
        tracks = []
        y = top
        while y >= bottom - 1e-9:
            tracks.append(round(round(y / 0.005) * 0.005, 3))
            y -= rules.track_pitch
        return tracks

    def draw(self, out):
        started = time.monotonic()
        self.route()
        canvas = Canvas(self.structure)
        layout = canvas.layout
        rules = self.rules

        # Copy each cell once from its own GDS and place it
        masters = {}
        sources = {}
        for instance in self.instances:
            if instance.cell not in masters:
                gds = cell_files(instance.cell, self.gds_dir)[2]
                if gds not in sources:
                    if not gds.is_file():
                        raise RingError(f"{gds}: no such GDS file")
                    source = db.Layout()
                    source.read(str(gds))
                    sources[gds] = source
                source_cell = sources[gds].cell(instance.cell)
                if source_cell is None:
                    raise RingError(f"{gds}: no cell {instance.cell}")
                master = layout.create_cell(instance.cell)
                master.copy_tree(source_cell)
                masters[instance.cell] = master
            trans = placement(instance, self.height)
            canvas.cell.insert(db.CellInstArray(masters[instance.cell].cell_index(), trans))

        # KAPWR strap and its vias on the taps' VPB met1
        strap = self.strap()
        for shape in strap:
            self._box(canvas, "met2", shape)
            self._box(canvas, "met2", shape, "pin")
        for instance in self.instances:
            if instance.cell != ISLAND_TAP:
                continue
            trans = placement(instance, self.height)
            for rect in self.macros[ISLAND_TAP].pins["VPB"]["met1"]:
                centre = box(*rect).transformed(trans).center()
                x, y = centre.x * 0.001, self.height + rules.kapwr_y
                self._box(canvas, "met1", square(x, y, rules.pad_x, rules.pad_y))
                self._box(canvas, "via", square(x, y, rules.via / 2))

        # Access stacks
        for access in self.accesses:
            if access.mcon:
                self._box(canvas, "mcon", square(access.x, access.y, rules.mcon / 2))
            self._box(canvas, "met1", square(access.x, access.y, rules.pad_x, rules.pad_y))
            self._box(canvas, "via", square(access.x, access.y, rules.via / 2))

        # Stubs, tracks and edge pins
        for net in self.nets:
            y = self.tracks[net.track]
            for shape in stub_shapes(net, rules, y, self.width):
                self._box(canvas, "met2", shape)
            for x, _ in net.points:
                self._box(canvas, "via2", square(x, y, rules.via2 / 2))
            low, high = track_extent(net, rules, self.width)
            self._box(canvas, "met3", box(low, y - rules.track, high, y + rules.track))
            if net.exit in ("left", "right"):
                x, _ = edge_via(net, rules, self.width, y)
                self._box(canvas, "via2", square(x, y, rules.via2 / 2))
                pin = square(x, y, rules.stub_via2, rules.stub)
                self._box(canvas, "met2", pin, "pin")
                canvas.label("met2", net.name, x, y)
        for net, drop in self.drops:
            pin = db.Box(drop.left, drop.bottom, drop.right, drop.bottom + nm(2 * rules.stub_via))
            self._box(canvas, "met2", drop)
            self._box(canvas, "met2", pin, "pin")
            centre = pin.center()
            canvas.label("met2", net, centre.x * 0.001, centre.y * 0.001)

        # Supply pins on the rails and the strap
        ring_width = max(shape.right for shape in strap) * 0.001
        output_left = min(i.x for i in self.instances if i.row == "output")
        output_right = max(i.x + i.width for i in self.instances if i.row == "output")
        half = rules.rail / 2
        rails = (("VOUT", output_left, output_right, 0.0), ("VGND", 0.0, ring_width, self.height),
                 ("VVDD", 0.0, ring_width, self.top))
        for name, left, right, y in rails:
            self._box(canvas, "met1", box(left, y - half, right, y + half), "pin")
            canvas.label("met1", name, (left + right) / 2, y)
        canvas.label("met2", "KAPWR", ring_width / 2, self.height + rules.kapwr_y)

        # Boundary of the whole block
        canvas.box("prBoundary", 0, 0, self.width, self.top, "boundary")
        canvas.merge()
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        canvas.write(out)
        self.log(f"{self.structure}: wrote {out}, {self.width:.2f} x {self.top:.2f} um, "
                 f"{sum(1 for i in self.instances)} instances ({time.monotonic() - started:.1f} s)")
        return out

    @staticmethod
    def _box(canvas, layer, shape, purpose="drawing"):
        canvas.cell.shapes(canvas.layer(layer, purpose)).insert(shape)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.structures.ring",
                                     description="Draw a ring oscillator structure and write its schematic.")
    parser.add_argument("--structure", required=True, choices=sorted(ADDERS))
    parser.add_argument("--gds-dir", default="build/gds", help="folder of the project's cell GDS")
    parser.add_argument("--out", help="GDS file to write")
    parser.add_argument("--schematic", help="schematic to write")
    arguments = parser.parse_args(argv)
    if not arguments.out and not arguments.schematic:
        parser.error("give --out, --schematic or both")
    try:
        structure = Structure(arguments.structure, arguments.gds_dir)
        if arguments.schematic:
            path = Path(arguments.schematic)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(schematic_text(arguments.structure, structure.instances, arguments.gds_dir))
            print(f"kimira.structures.ring: wrote {path}")
        if arguments.out:
            structure.draw(arguments.out)
    except RingError as error:
        print(f"kimira.structures.ring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
