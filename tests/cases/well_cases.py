"""Small cells of source-tied pMOS wells for tests/test_layout_features.py, written as OUT/wells_*.gds."""

import sys
from pathlib import Path

import klayout.db as db

NWELL, DIFF, TAP, POLY, POLY_RES = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13)
LICON, LI, MCON, MET1, MET1_LABEL = (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)
VIA, MET2, VIA2, MET3, VIA3, MET4, CAPM = (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)

# a well is 4 um high and reaches 1 um beyond its rows, so a row of n strips at x takes
# x - 1000 to x + 2000 + n * 1500 (nm)
HEIGHT = 4000
PITCH = 1500


class Cell:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("wells_case")

    def draw(self, layer, *boxes):
        for box in boxes:
            self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(*box))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*MET1_LABEL)).insert(db.Text(text, db.Trans(x, y)))

    def contact(self, x, net=None, top=2250):
        """licon, li, mcon and met1 up to top, centred on x at mid height of the row, labelled if
        a net is given."""
        self.draw(LICON, (x - 100, 1900, x + 100, 2100))
        self.draw(LI, (x - 200, 1800, x + 200, 2200))
        self.draw(MCON, (x - 100, 1900, x + 100, 2100))
        self.draw(MET1, (x - 250, 1750, x + 250, top))
        if net is not None:
            self.label(net, x, 2000)

    def row(self, x, nets, tap=None, rail=None):
        """pMOS on one diffusion, a strip per net with a gate between each two, and an n-tap to the
        left on net tap. The strips on net rail and the tap, if it is on rail too, are joined by a
        met1 rail above the row."""
        centres = [x + 1500 + number * PITCH + 500 for number in range(len(nets))]
        self.draw(DIFF, (x + 1500, 1000, centres[-1] + 500, 3000))
        for centre in centres[:-1]:
            self.draw(POLY, (centre + 500, 500, centre + 1000, 3500))
        joined = [centre for centre, net in zip(centres, nets) if net == rail]
        if tap is not None:
            self.draw(TAP, (x, 1000, x + 500, 3000))
            if tap == rail:
                joined.insert(0, x + 250)
            else:
                self.contact(x + 250, tap)
        for centre, net in zip(centres, nets):
            if net != rail:
                self.contact(centre, net)
        for centre in joined:
            self.contact(centre, top=4900)
        if joined:
            self.draw(MET1, (joined[0] - 250, 4500, joined[-1] + 250, 4900))
            self.label(rail, joined[0], 4700)

    def riser(self, x, y, cuts=0):
        """met1 from the rail up to y, centred on x, and a pad on each metal above it up through
        the given number of cuts."""
        self.draw(MET1, (x - 250, 4500, x + 250, y + 250))
        for cut, metal in [(VIA, MET2), (VIA2, MET3), (VIA3, MET4)][:cuts]:
            self.draw(cut, (x - 100, y - 100, x + 100, y + 100))
            self.draw(metal, (x - 250, y - 250, x + 250, y + 250))

    def well(self, left, right):
        self.draw(NWELL, (left, 0, right, HEIGHT))

    def write(self, path):
        self.layout.write(str(path))


def group(cell, x, nets, tap, rail=None, well=True):
    """A row with its n-tap on tap, in a well of its own unless well is false. The rail is on the
    tap's net unless another is given."""
    cell.row(x, nets, tap, tap if rail is None else rail)
    if well:
        cell.well(x - 1000, x + 2000 + len(nets) * PITCH)


GROUP_A = ["a", "da", "a", "da", "a"]
GROUP_B = ["b", "db", "b"]
GROUP_VDD = ["vdd", "out", "vdd"]


def write_cases(out):
    # a (10.5 um by 4 um), b (7.5 um by 4 um) and a vdd well
    clean = Cell()
    group(clean, 1000, GROUP_A, "a")
    group(clean, 14500, GROUP_B, "b")
    group(clean, 25000, GROUP_VDD, "vdd")
    clean.write(out / "wells_clean.gds")

    # group a in a well tapped to vdd
    in_vdd = Cell()
    group(in_vdd, 1000, GROUP_A, "vdd", rail="a")
    group(in_vdd, 14500, GROUP_B, "b")
    in_vdd.write(out / "wells_in_vdd.gds")

    # groups a and b in one well, each with its own tap
    shared = Cell()
    group(shared, 1000, GROUP_A, "a", well=False)
    group(shared, 14500, GROUP_B, "b", well=False)
    shared.well(0, 21000)
    shared.write(out / "wells_shared.gds")

    # net a split over two wells, with the rails apart or joined by met1 above them
    for name, joined in (("wells_twice.gds", False), ("wells_twice_joined.gds", True)):
        twice = Cell()
        group(twice, 1000, GROUP_A[:3], "a")
        group(twice, 11000, GROUP_A[:3], "a")
        group(twice, 21000, GROUP_B, "b")
        if joined:
            twice.draw(MET1, (1000, 5500, 14500, 5900), (1000, 4500, 1500, 5900), (14000, 4500, 14500, 5900))
        twice.write(out / name)

    # a pMOS with its diffusions on vdd and out in the well of a, on a row of its own
    foreign = Cell()
    group(foreign, 1000, GROUP_A, "a", well=False)
    foreign.row(10500, ["vdd", "out"])
    foreign.well(0, 15500)
    group(foreign, 19500, GROUP_B, "b")
    foreign.write(out / "wells_foreign.gds")

    # the same pMOS at the end of the row of a, so its drain is on a and its source on vdd
    drain = Cell()
    group(drain, 1000, GROUP_A + ["vdd"], "a")
    group(drain, 16000, GROUP_B, "b")
    drain.write(out / "wells_foreign_drain.gds")

    # a and b at the two ends of a poly resistor, which is a plain poly wire without its marker
    for name, marker in (("wells_resistor.gds", True), ("wells_resistor_plain.gds", False)):
        resistor = Cell()
        group(resistor, 1000, GROUP_A[:3], "a")
        group(resistor, 11000, GROUP_B, "b")
        resistor.draw(POLY, (5000, 6000, 12500, 6500))
        if marker:
            resistor.draw(POLY_RES, (6000, 5800, 11500, 6700))
        for x in (5250, 12250):
            resistor.draw(LICON, (x - 100, 6150, x + 100, 6350))
            resistor.draw(LI, (x - 200, 6050, x + 200, 6450))
            resistor.draw(MCON, (x - 100, 6150, x + 100, 6350))
            resistor.riser(x, 6250)
        resistor.write(out / name)

    # a on the met3 plate of a MiM capacitor and b on its met4 top plate; without the capm the
    # via3 lands on the met3
    for name, plate in (("wells_mim.gds", True), ("wells_mim_no_capm.gds", False)):
        mim = Cell()
        group(mim, 1000, GROUP_A[:3], "a")
        group(mim, 11000, GROUP_B, "b")
        mim.riser(5250, 6250, cuts=2)
        mim.draw(MET3, (4500, 6000, 9500, 10000))
        if plate:
            mim.draw(CAPM, (6000, 6500, 9000, 9500))
        mim.draw(VIA3, (7400, 7900, 7600, 8100))
        mim.draw(MET4, (6500, 7000, 12500, 9000))
        mim.riser(12250, 8000, cuts=3)
        mim.write(out / name)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    write_cases(folder)
