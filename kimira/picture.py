"""Cell pictures for the documents"""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
MARGIN = 0.05


class PictureError(Exception):
    pass


def layer_properties_path():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"{path}: no such layer properties file")
    return path


def write_png(gds_path, cell_name, out_path, width_px=1600):
    if width_px < 1:
        raise PictureError(f"picture width {width_px} px must be at least 1")
    properties = layer_properties_path()

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise PictureError(f"{gds_path}: no such GDS file")

    # Open the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    # Draw labels in a scalable font, because the bitmap font is unreadable at 1600 px
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.15")
    try:
        index = view.load_layout(str(gds_path), True)
    except RuntimeError as error:
        raise PictureError(f"{gds_path}: cannot read GDS: {error}") from error
    cellview = view.cellview(index)
    cell = cellview.layout().cell(cell_name)
    if cell is None:
        raise PictureError(f"{gds_path}: no cell named {cell_name}")
    cellview.cell = cell
    view.load_layer_props(str(properties), index, True)

    # Show every layer and the whole hierarchy
    node = view.begin_layers()
    while not node.at_end():
        node.current().visible = True
        node.next()
    view.max_hier()

    # Frame the cell with a small margin
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{cell_name}: cell is empty")
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height_px = max(1, round(width_px * box.height() / box.width()))

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out_path), width_px, height_px, 0, 1, 0, box, False)
    if not out_path.is_file() or out_path.stat().st_size == 0:
        raise PictureError(f"{out_path}: picture was not written")
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.picture", description="Draw a cell as a PNG picture.")
    parser.add_argument("gds", help="GDS file of the cell")
    parser.add_argument("--cell", required=True, help="top cell name")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    arguments = parser.parse_args(argv)

    try:
        path = write_png(arguments.gds, arguments.cell, arguments.out, width_px=arguments.width)
    except PictureError as error:
        print(f"kimira.picture: error: {error}", file=sys.stderr)
        return 1
    print(f"kimira.picture: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
