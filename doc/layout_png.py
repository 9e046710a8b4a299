#!/usr/bin/env python3
"""Draw a cell's layout into a PNG for the documents."""

import argparse
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"layout_png: cannot import klayout under {sys.executable} ({error}), run it with $PYTHON_EXE")

# bottom to top: layer, datatype, colour and KLayout's dither pattern number. Pattern 1 is
# hollow, so the n-well and the met5 plane leave what lies under them in view.
LAYERS = {
    "nwell": (64, 20, 0x3a9a4a, 1),
    "diff": (65, 20, 0x20b020, 9),
    "tap": (65, 44, 0x1d6f5b, 5),
    "poly": (66, 20, 0xd02020, 4),
    "li": (67, 20, 0xa0622d, 3),
    "met1": (68, 20, 0x2050e0, 8),
    "met2": (69, 20, 0xc030c0, 5),
    "met3": (70, 20, 0x10a0b0, 9),
    "met4": (71, 20, 0xb09a10, 4),
    "met5": (72, 20, 0xe07a10, 1),
    "capm": (89, 44, 0x7a3ac0, 13),
}

MARGIN = 0.03
HEIGHT_LIMIT = 2


class DrawError(Exception):
    pass


def view_of(path, name):
    if not Path(path).is_file():
        raise DrawError(f"{path}: no such GDS")
    view = lay.LayoutView()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false", "grid-show-ruler": "false",
                       "text-visible": "false", "inst-visible": "false", "bitmap-oversampling": "1"}.items():
        view.set_config(key, value)
    try:
        index = view.load_layout(str(path), False)
    except RuntimeError as error:
        raise DrawError(f"{path}: cannot read ({error})")
    layout = view.cellview(index).layout()
    cell = layout.cell(name)
    if cell is None:
        raise DrawError(f"{path}: no cell {name}")
    view.select_cell(cell.cell_index(), index)

    view.clear_layers()
    for layer_name, (number, datatype, colour, pattern) in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.name = layer_name
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    return view, cell.dbbox()


def draw(path, name, width):
    view, box = view_of(path, name)
    if box.empty() or box.area() == 0:
        raise DrawError(f"{path}: cell {name} has nothing to draw")

    # a tall cell is scaled down to a height of twice the width and centred, to keep the file small
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, min(HEIGHT_LIMIT * width, round(width * box.height() / box.width())))
    return view.get_pixels_with_options(width, height, 1, 1, 0, box).to_png_data()


def width_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of pixels")
    if not 16 <= value <= 8000:
        raise argparse.ArgumentTypeError(f"{text} is not between 16 and 8000")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS cell into a PNG.")
    parser.add_argument("layout", metavar="GDS")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("out", metavar="OUT.png")
    parser.add_argument("--width", type=width_argument, default=800, metavar="PIXELS")
    arguments = parser.parse_args(argv)

    try:
        data = draw(arguments.layout, arguments.cell, arguments.width)
        try:
            Path(arguments.out).write_bytes(data)
        except OSError as error:
            raise DrawError(f"{arguments.out}: cannot write ({error.strerror})")
    except DrawError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
