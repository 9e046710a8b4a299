"""Edited copies of built cells, and small cells of our own, for tests/test_layout_features.py."""

import sys
from pathlib import Path

import klayout.db as db

GRID = 5
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, LI_LABEL, MET1 = (66, 44), (67, 20), (67, 5), (68, 20)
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


def cut(layout, cell, layer, piece):
    replace(layout, cell, layer, region(layout, cell, layer) - piece)


def left_side(layout, cell, number=0):
    """A slice one grid step high across the left side of a tap ring, at mid height.

    Rings are counted from the bottom."""
    rings = sorted((ring for ring in region(layout, cell, TAP).each() if ring.holes()), key=lambda ring: ring.bbox().bottom)
    ring = rings[number]
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    middle = (hole.bottom + hole.top) // 2 // GRID * GRID
    return db.Region(db.Box(ring.bbox().left, middle, hole.left, middle + GRID))


# guard rings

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

    # the inverter has a p-tap ring below and an n-tap ring above; each is cut on its own
    for number, place in enumerate(("lower", "upper")):
        for layer, kind in ((TAP, "ring"), (MET1, "met1")):
            layout, cell = load(folder, "inv_wp0p84_wn0p42_l0p5")
            cut(layout, cell, layer, left_side(layout, cell, number))
            layout.write(str(out / f"inv_{kind}_gap_{place}.gds"))


# end dummies

def end_gate(layout, cell, side, rows=None):
    """The poly of the leftmost or rightmost gate, in the lowest row or the row given by rows."""
    poly = list(region(layout, cell, POLY).each())
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    levels = sorted({gate.bbox().center().y for gate in gates.each()})
    level = levels[0] if rows is None else rows(levels)
    across = [polygon for polygon in poly if polygon.bbox().bottom <= level <= polygon.bbox().top]
    if side == "left":
        return min(across, key=lambda polygon: polygon.bbox().left)
    return max(across, key=lambda polygon: polygon.bbox().right)


def mirror_cases(folder, out):
    """pmirror_1to2 without the poly of one end dummy; the diffusion stays whole."""
    for side in ("left", "right"):
        layout, cell = load(folder, "pmirror_1to2")
        cut(layout, cell, POLY, db.Region(end_gate(layout, cell, side)))
        layout.write(str(out / f"mirror_no_{side}_dummy.gds"))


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


def trim_end_cases(folder, out):
    """ptrim_n8_w1_l1 without the left dummy of its lowest unit row, or the right dummy of its
    highest. The cascode row is the lowest row of all, so the unit rows start with the second."""
    for name, side, rows in (("trim_no_dummy_low", "left", lambda levels: levels[1]),
                             ("trim_no_dummy_high", "right", lambda levels: levels[-1])):
        layout, cell = load(folder, "ptrim_n8_w1_l1")
        cut(layout, cell, POLY, db.Region(end_gate(layout, cell, side, rows)))
        (out / name).mkdir(exist_ok=True)
        layout.write(str(out / name / "ptrim_n8_w1_l1.gds"))


def diode_row(name, flip):
    """A pMOS mirror row of our own: a dummy, two output units, and the diode-connected unit at the
    other end with no dummy beyond it. With flip the row is drawn mirrored, diode on the left."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("diode_row")
    sign = -1 if flip else 1

    def draw(layer, *boxes):
        for left, bottom, right, top in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(sign * left, bottom, sign * right, top))

    def label(text, x, y):
        cell.shapes(layout.layer(*LI_LABEL)).insert(db.Text(text, db.Trans(sign * x, y)))

    # source and drain strips between the gates: VDD | dummy | VDD | unit | OUT | unit | VDD | diode | IN
    strips = [(0, "VDD"), (1500, "VDD"), (3000, "OUT"), (4500, "VDD"), (6000, "IN")]
    gates = [(1000, "VDD"), (2500, "IN"), (4000, "IN"), (5500, "IN")]
    draw(NWELL, (-3000, -3000, 8000, 5000))
    draw(DIFF, (0, 0, 7000, 2000))
    draw(TAP, (-2000, 0, -1000, 2000))
    draw(LICON, (-1600, 900, -1400, 1100))
    for x, net in strips:
        draw(LICON, (x + 400, 900, x + 600, 1100))
        draw(LI, (x + 300, 800, x + 700, 1200))
    for x, net in gates:
        if net == "VDD":
            draw(POLY, (x, -500, x + 500, 3500))
            draw(LICON, (x + 150, 3150, x + 350, 3350))
        else:
            draw(POLY, (x, -1600, x + 500, 2500))
            draw(LICON, (x + 150, -1450, x + 350, -1250))

    # VDD above the row, IN below it, OUT on its own strip
    draw(LI, (-1700, 3000, 5200, 3500), (-1700, 800, -1300, 3500))
    draw(LI, *[(x + 300, 800, x + 700, 3500) for x, net in strips if net == "VDD"])
    draw(LI, (2500, -1500, 6700, -1200), (6300, -1500, 6700, 1200))
    label("VDD", 0, 3250)
    label("IN", 6500, -1350)
    label("OUT", 3500, 1000)
    layout.write(str(name))


def cascode_row(path, odd=None):
    """A pMOS row of four gates on pcas and no dummies, as a block's cascode row is drawn. With odd,
    the gate at that end is on bias instead."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)

    def draw(layer, *boxes):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))

    gates = [1000, 2500, 4000, 5500]
    draw(NWELL, (-1000, -3000, 8000, 3000))
    draw(DIFF, (0, 0, 7000, 2000))
    for x in gates:
        draw(POLY, (x, -1600, x + 500, 2500))
        draw(LICON, (x + 150, -1450, x + 350, -1250))

    # the gates are joined by li below the row, the odd one has its own pad
    bias = {"left": gates[0], "right": gates[-1]}.get(odd)
    shared = [x for x in gates if x != bias]
    draw(LI, (shared[0], -1500, shared[-1] + 500, -1200))
    cell.shapes(layout.layer(*LI_LABEL)).insert(db.Text("pcas", db.Trans(shared[0] + 250, -1350)))
    if bias is not None:
        draw(LI, (bias, -1500, bias + 500, -1200))
        cell.shapes(layout.layer(*LI_LABEL)).insert(db.Text("bias", db.Trans(bias + 250, -1350)))
    layout.write(str(path))


# MiM shield

def mim(name, short=False, closed=False, wires=1, corner=False, exit_top=14000, slit=False, second_gap=False, stray=None):
    """A 10 um capm plate in a met4 ring with one gap at the top, under a met5 plane.

    A stray plate is a second capm shape under met5 but outside the ring, to its left or right."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mim_case")

    def draw(layer, *boxes):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))

    draw(MET3, (-1000, -1000, 11000, 11000))
    draw(CAPM, (0, 0, 10000, 10000))
    draw(VIA3, (4800, 4800, 5000, 5000))
    draw(MET4, (500, 500, 9500, 9500), (4500, 9500, 5500, 11500 if closed else exit_top))
    if corner:
        draw(MET4, (-3000, -3000, 13000, -2000), (-3000, -2000, -2000, 13000))
    else:
        bottom = [(-3000, -3000, 5000, -2000), (5000 + GRID, -3000, 13000, -2000)] if slit else [(-3000, -3000, 13000, -2000)]
        left = [(-3000, -2000, -2000, 4000), (-3000, 6000, -2000, 12000)] if second_gap else [(-3000, -2000, -2000, 12000)]
        draw(MET4, *bottom, *left, (12000, -2000, 13000, 12000))
        draw(MET4, *([(-3000, 12000, 13000, 13000)] if closed else [(-3000, 12000, 4000, 13000), (6000, 12000, 13000, 13000)]))
    if wires == 2:
        draw(MET4, (4200, 11000, 4400, 14000))
    if stray == "left":
        draw(CAPM, (-8000, 0, -5000, 3000))
        draw(MET5, (-8500, -500, -500, 3500))
    if stray == "right":
        draw(CAPM, (15000, 0, 18000, 3000))
        draw(MET5, (10500, -500, 18500, 3500))
    draw(MET5, (-500, -500, 10500, 10000 - GRID if short else 10500))
    layout.write(str(name))


def mim_array_cases(folder, out):
    """mim_u11_2x2 with met5 notched by one grid step over a corner of its first or its last plate."""
    for place in ("first", "last"):
        layout, cell = load(folder, "mim_u11_2x2")
        plates = sorted(region(layout, cell, CAPM).each(), key=lambda plate: (plate.bbox().bottom, plate.bbox().left))
        if place == "first":
            corner = plates[0].bbox().p1
            notch = db.Box(corner.x, corner.y, corner.x + GRID, corner.y + GRID)
        else:
            corner = plates[-1].bbox().p2
            notch = db.Box(corner.x - GRID, corner.y - GRID, corner.x, corner.y)
        cut(layout, cell, MET5, db.Region(notch))
        layout.write(str(out / f"mim_array_bare_{place}.gds"))


# unreadable input

def garbled(folder, out):
    """The first half of a built GDS, and a text file named as one."""
    data = (folder / "nmos_w2_l1_f4.gds").read_bytes()
    (out / "garbled.gds").write_bytes(data[:len(data) // 2])
    (out / "text.gds").write_text("nmos_w2_l1_f4\n")


def main(folder, out):
    folder, out = Path(folder), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ring_cases(folder, out)
    mirror_cases(folder, out)
    trim_case(folder, out)
    trim_end_cases(folder, out)
    diode_row(out / "diode_right.gds", flip=False)
    diode_row(out / "diode_left.gds", flip=True)
    (out / "rows").mkdir(exist_ok=True)
    cascode_row(out / "rows/row_pcas.gds")
    cascode_row(out / "rows/row_bias_left.gds", odd="left")
    cascode_row(out / "rows/row_bias_right.gds", odd="right")
    mim(out / "mim_clean.gds")
    mim(out / "mim_flush.gds", exit_top=13000)
    mim(out / "mim_short.gds", short=True)
    mim(out / "mim_closed.gds", closed=True)
    mim(out / "mim_two_wires.gds", wires=2)
    mim(out / "mim_corner.gds", corner=True)
    mim(out / "mim_exit_short.gds", exit_top=13000 - GRID)
    mim(out / "mim_slit.gds", slit=True)
    mim(out / "mim_two_gaps.gds", second_gap=True)
    mim(out / "mim_stray_left.gds", stray="left")
    mim(out / "mim_stray_right.gds", stray="right")
    mim_array_cases(folder, out)
    garbled(folder, out)


if __name__ == "__main__":
    main(*sys.argv[1:])
