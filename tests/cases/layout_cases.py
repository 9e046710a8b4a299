"""Edited copies of built cells, and a small MiM-like cell, for tests/test_layout_features.py."""

import sys
from pathlib import Path

import klayout.db as db

GRID = 5
TAP, POLY, MET1 = (65, 44), (66, 20), (68, 20)
MET3, VIA3, MET4, MET5, CAPM = (70, 20), (70, 44), (71, 20), (72, 20), (89, 44)


def load(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def replace(layout, cell, layer, shapes):
    index = layout.layer(*layer)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def left_side(layout, cell):
    """A slice one grid step high across the left side of the tap ring, at mid height."""
    ring = next(region(layout, cell, TAP).each())
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    middle = (hole.bottom + hole.top) // 2 // GRID * GRID
    return db.Region(db.Box(ring.bbox().left, middle, hole.left, middle + GRID))


def cut(layout, cell, layer, piece):
    replace(layout, cell, layer, region(layout, cell, layer) - piece)


def ring_cases(folder, out):
    layout, cell = load(folder, "nmos_w2_l1_f4")
    cut(layout, cell, TAP, left_side(layout, cell))
    layout.write(str(out / "ring_gap.gds"))

    layout, cell = load(folder, "nmos_w2_l1_f4")
    cut(layout, cell, MET1, left_side(layout, cell))
    layout.write(str(out / "met1_gap.gds"))

    layout, cell = load(folder, "nmos_w2_l1_f4")
    cell.shapes(layout.layer(*TAP)).clear()
    layout.write(str(out / "no_ring.gds"))


def mirror_case(folder, out):
    """pmirror_1to2 without the poly of its left dummy; the diffusion stays whole."""
    layout, cell = load(folder, "pmirror_1to2")
    poly = region(layout, cell, POLY)
    dummy = min(poly.each(), key=lambda polygon: polygon.bbox().left)
    cut(layout, cell, POLY, db.Region(dummy))
    layout.write(str(out / "mirror_no_dummy.gds"))


def trim_case(folder, out):
    """ptrim_n8_w1_l1 without the poly of the right dummy of its fullest unit row."""
    layout, cell = load(folder, "ptrim_n8_w1_l1")
    poly = list(region(layout, cell, POLY).each())
    heights = [polygon.bbox().bottom for polygon in poly]
    fullest = max(set(heights), key=heights.count)
    # the dummies reach further down than the units, so take every poly across the row's gates
    level = fullest + 100
    across = [polygon for polygon in poly if polygon.bbox().bottom <= level <= polygon.bbox().top]
    dummy = max(across, key=lambda polygon: polygon.bbox().right)
    cut(layout, cell, POLY, db.Region(dummy))
    (out / "trim_no_dummy").mkdir(exist_ok=True)
    layout.write(str(out / "trim_no_dummy/ptrim_n8_w1_l1.gds"))


def mim(name, short=False, closed=False, wires=1, corner=False):
    """A 10 um capm plate in a met4 ring with one gap at the top, under a met5 plane."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mim_case")

    def draw(layer, *boxes):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))

    draw(MET3, (-1000, -1000, 11000, 11000))
    draw(CAPM, (0, 0, 10000, 10000))
    draw(VIA3, (4800, 4800, 5000, 5000))
    draw(MET4, (500, 500, 9500, 9500), (4500, 9500, 5500, 11500 if closed else 14000))
    if corner:
        draw(MET4, (-3000, -3000, 13000, -2000), (-3000, -2000, -2000, 13000))
    else:
        draw(MET4, (-3000, -3000, 13000, -2000), (-3000, -2000, -2000, 12000), (12000, -2000, 13000, 12000))
        draw(MET4, *([(-3000, 12000, 13000, 13000)] if closed else [(-3000, 12000, 4000, 13000), (6000, 12000, 13000, 13000)]))
    if wires == 2:
        draw(MET4, (4200, 11000, 4400, 14000))
    draw(MET5, (-500, -500, 10500, 10000 - GRID if short else 10500))
    layout.write(str(name))


def main(folder, out):
    folder, out = Path(folder), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ring_cases(folder, out)
    mirror_case(folder, out)
    trim_case(folder, out)
    mim(out / "mim_clean.gds")
    mim(out / "mim_short.gds", short=True)
    mim(out / "mim_closed.gds", closed=True)
    mim(out / "mim_two_wires.gds", wires=2)
    mim(out / "mim_corner.gds", corner=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
