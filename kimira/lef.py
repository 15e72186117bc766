"""LEF abstract writer"""

import argparse
import os
import shlex
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kimira.tech import RuleError, load_layers

SITE_NAME = "unithd"
SITE_WIDTH = 460
ROW_HEIGHT = 2720
NANOMETRE = 0.001

ROUTING_LAYERS = ("li1", "met1", "met2", "met3")
# The cells' own contacts, so that a router keeps its cuts clear of them: a router's mcon
# beside a cell's merged into one too long for ct.1_b in the routed block
CUT_LAYERS = ("mcon", "via", "via2")
PIN_LAYERS = ("li1", "met1", "met2", "met3", "nwell", "pwell")

# Supply pins by use and abutment
SUPPLIES = {
    "VPWR": ("POWER", True),
    "VGND": ("GROUND", True),
    "VPB": ("POWER", False),
    "VNB": ("GROUND", False),
    "KAPWR": ("POWER", False),
    "VVDD": ("POWER", False),
    "VOUT": ("POWER", False),
}

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
BLOCK_CLOSING = 1000


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    ports: dict = field(default_factory=dict)


def _layer_index(layout, layers, name, purpose):
    try:
        number, datatype = layers.layer(name, purpose)
    except RuleError as error:
        raise LefError(f"layer {name}.{purpose} is not in the layer table: {error}") from error
    return layout.layer(number, datatype)


def _read_cell(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{gds_path}: no such GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot read GDS: {error}") from error

    if abs(layout.dbu - NANOMETRE) > 1e-12:
        raise LefError(f"{gds_path}: database unit is {layout.dbu} um, expected 0.001 um")

    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell named {cell_name}")
    return layout, cell


def _join_strips(boxes):
    joined = []
    for box in sorted(boxes, key=lambda box: (box.left, box.right, box.bottom)):
        last = joined[-1] if joined else None
        if last is not None and (last.left, last.right, last.top) == (box.left, box.right, box.bottom):
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return joined


def _rectangles(region, layer_name):
    # Cut into horizontal strips, then join strips of equal width
    strips = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple)
    boxes = []
    for polygon in strips.each():
        if not polygon.is_box():
            corner = polygon.bbox().p1
            raise LefError(
                f"{layer_name} shape near ({_microns(corner.x)}, {_microns(corner.y)}) "
                "has an edge that is not horizontal or vertical"
            )
        boxes.append(polygon.bbox())
    boxes = _join_strips(boxes)
    return sorted(boxes, key=lambda box: (-box.top, box.left, -box.bottom, box.right))


def _microns(value):
    sign = "-" if value < 0 else ""
    return f"{sign}{abs(value) // 1000}.{abs(value) % 1000:03d}"


def _rect_line(box):
    corners = (box.left, box.bottom, box.right, box.top)
    return "        RECT " + " ".join(_microns(value) for value in corners) + " ;"


def _size(layout, cell, layers, row):
    boundary = db.Region(cell.begin_shapes_rec(_layer_index(layout, layers, "prBoundary", "boundary")))
    if boundary.is_empty():
        raise LefError(f"{cell.name}: no prBoundary shape")

    box = boundary.bbox()
    if (box.left, box.bottom) != (0, 0):
        raise LefError(
            f"{cell.name}: prBoundary lower-left corner is at "
            f"({_microns(box.left)}, {_microns(box.bottom)}), expected (0, 0)"
        )
    if box.width() % SITE_WIDTH != 0:
        raise LefError(
            f"{cell.name}: width {_microns(box.width())} um is not a whole number "
            f"of {_microns(SITE_WIDTH)} um sites"
        )
    if row and box.height() != ROW_HEIGHT:
        raise LefError(
            f"{cell.name}: height {_microns(box.height())} um, a row cell must be "
            f"{_microns(ROW_HEIGHT)} um high"
        )
    return box.width(), box.height()


def _labels(cell, label_index, layer_name):
    found = []
    for shape in cell.shapes(label_index).each():
        if not shape.is_text():
            continue
        name = shape.text_string.strip()
        point = shape.text_trans.disp
        if not name:
            raise LefError(f"{cell.name}: empty {layer_name} label at ({_microns(point.x)}, {_microns(point.y)})")
        found.append((name, db.Point(point.x, point.y)))
    return found


def _pins(layout, cell, layers):
    pins = {}
    for layer_name in PIN_LAYERS:
        label_index = _layer_index(layout, layers, layer_name, "label")
        pin_index = _layer_index(layout, layers, layer_name, "pin")
        pin_shapes = db.Region(cell.begin_shapes_rec(pin_index)).merged()

        # Take every merged pin shape that carries a label
        for name, point in _labels(cell, label_index, layer_name):
            carriers = [polygon for polygon in pin_shapes.each() if polygon.inside(point)]
            if not carriers:
                raise LefError(
                    f"{cell.name}: label {name} on {layer_name} at "
                    f"({_microns(point.x)}, {_microns(point.y)}) has no {layer_name} pin shape under it"
                )
            pin = pins.setdefault(name, Pin(name))
            port = pin.ports.setdefault(layer_name, db.Region())
            for polygon in carriers:
                port.insert(polygon)
    return pins


def _check_directions(pins, directions, cell_name):
    for name, direction in directions.items():
        if direction not in DIRECTIONS:
            raise LefError(f"{cell_name}: direction {direction!r} of pin {name} is not one of {', '.join(DIRECTIONS)}")
        if name in SUPPLIES:
            raise LefError(f"{cell_name}: {name} is a supply pin and takes no direction")
        if name not in pins:
            raise LefError(f"{cell_name}: direction given for pin {name}, which has no label")

    for name in pins:
        if name not in SUPPLIES and name not in directions:
            raise LefError(f"{cell_name}: labelled pin {name} has no direction, give it as an input or an output")


def _pin_lines(pin, directions):
    lines = [f"  PIN {pin.name}"]
    if pin.name in SUPPLIES:
        use, abutment = SUPPLIES[pin.name]
        lines += ["    DIRECTION INOUT ;", f"    USE {use} ;"]
        if abutment:
            lines.append("    SHAPE ABUTMENT ;")
    else:
        lines += [f"    DIRECTION {directions[pin.name]} ;", "    USE SIGNAL ;"]

    lines.append("    PORT")
    for layer_name in PIN_LAYERS:
        if layer_name in pin.ports:
            lines.append(f"      LAYER {layer_name} ;")
            lines += [_rect_line(box) for box in _rectangles(pin.ports[layer_name], layer_name)]
    lines += ["    END", f"  END {pin.name}"]
    return lines


def _obstruction_lines(layout, cell, layers, pins, row=True):
    lines = []
    for layer_name in ROUTING_LAYERS + CUT_LAYERS:
        drawn = db.Region(cell.begin_shapes_rec(_layer_index(layout, layers, layer_name, "drawing")))
        # Close a block's wiring into a few large shapes: nothing routes inside a structure,
        # and its wire-by-wire outline runs to thousands of rectangles
        if not row:
            drawn = drawn.sized(BLOCK_CLOSING).sized(-BLOCK_CLOSING) | drawn
        for pin in pins.values():
            if layer_name in pin.ports:
                drawn -= pin.ports[layer_name]
        if drawn.is_empty():
            continue
        lines.append(f"      LAYER {layer_name} ;")
        lines += [_rect_line(box) for box in _rectangles(drawn, layer_name)]
    if not lines:
        return []
    return ["  OBS"] + lines + ["  END"]


def lef_text(gds_path, cell_name, directions, command="", row=True, layers=None):
    if layers is None:
        layers = load_layers()
    layout, cell = _read_cell(gds_path, cell_name)
    width, height = _size(layout, cell, layers, row)
    pins = _pins(layout, cell, layers)
    _check_directions(pins, directions, cell_name)

    # Write the header and the macro
    origin = f": {' '.join(command.split())}" if command.strip() else f" from {gds_path}"
    lines = [
        f"# Generated by kimira.lef{origin}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        f"  CLASS {'CORE' if row else 'BLOCK'} ;",
        f"  FOREIGN {cell_name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_microns(width)} BY {_microns(height)} ;",
    ]
    # A block has no site and is placed as drawn
    if row:
        lines += ["  SYMMETRY X Y R90 ;", f"  SITE {SITE_NAME} ;"]
    for name in sorted(pins):
        lines += _pin_lines(pins[name], directions)
    lines += _obstruction_lines(layout, cell, layers, pins, row)
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name, directions, out_path, command="", row=True, layers=None):
    text = lef_text(gds_path, cell_name, directions, command=command, row=row, layers=layers)

    # Replace the output in one step so a failed run leaves no partial file
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
            stream.write(text)
        os.replace(temporary, out_path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return out_path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m kimira.lef", description="Write the LEF abstract of a drawn cell.")
    parser.add_argument("gds", help="GDS file of the cell")
    parser.add_argument("--cell", required=True, help="top cell name")
    parser.add_argument("--inputs", nargs="*", default=[], help="input pin names")
    parser.add_argument("--outputs", nargs="*", default=[], help="output pin names")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("--no-row", action="store_true", help="allow a height other than one row")
    arguments = parser.parse_args(argv)

    directions = {name: "INPUT" for name in arguments.inputs}
    for name in arguments.outputs:
        if name in directions:
            parser.error(f"pin {name} is given as both an input and an output")
        directions[name] = "OUTPUT"

    command = "python -m kimira.lef " + shlex.join(argv)
    try:
        path = write_lef(arguments.gds, arguments.cell, directions, arguments.out, command=command, row=not arguments.no_row)
    except LefError as error:
        print(f"kimira.lef: error: {error}", file=sys.stderr)
        return 1
    print(f"kimira.lef: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
