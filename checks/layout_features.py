#!/usr/bin/env python3
"""Layout features that LVS cannot see: guard rings, end dummies, the MiM shield and the wells of
source-tied pMOS."""

import argparse
import sys
import tomllib
from functools import partial
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    sys.exit(f"layout_features: cannot import klayout.db under {sys.executable} ({error}), run it with $PYTHON_EXE")

# features of each table of design/primitives.toml
TABLE_FEATURES = {
    "mos": ["ring"],
    "mirror": ["ring", "dummies"],
    "ring": ["ring"],
    "pair": ["ring", "dummies"],
    "trim_array": ["ring", "dummies"],
    "gate": ["ring"],
    "resistor": ["ring"],
    "mim": ["shield"],
    "strap": [],
}

FEATURES = ("ring", "dummies", "shield", "wells")
CELL_KEYS = ("name", "features", "not_mirror", "wells")

# rows that are no mirror row, by the gate net of all their devices: the trim array's cascode
# takes the summed current and needs no dummies of its own
NOT_MIRROR_ROWS = {"trim_array": {"PCAS"}}

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# bottom to top, each pair joined by the cut between them
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4"), ("met4", "via4", "met5")]


class InputError(Exception):
    pass


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) um"


# reading the inputs

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: not TOML ({error})")


def net_names(path, name, table):
    if "not_mirror" not in table:
        return set()
    nets = table["not_mirror"]
    if not isinstance(nets, list) or not all(isinstance(net, str) for net in nets):
        raise InputError(f"{path}: {name}: not_mirror must be a list of gate net names")
    if "dummies" not in table["features"]:
        raise InputError(f"{path}: {name}: not_mirror is given but dummies is not among the features")
    return {net.casefold() for net in nets}


def well_nets(path, name, table):
    asked = "wells" in table["features"]
    if "wells" not in table:
        if asked:
            raise InputError(f"{path}: {name}: the wells feature needs a wells list of source net names")
        return []
    nets = table["wells"]
    if not isinstance(nets, list) or not nets or not all(isinstance(net, str) and net for net in nets):
        raise InputError(f"{path}: {name}: wells must be a non-empty list of source net names")
    if not asked:
        raise InputError(f"{path}: {name}: wells is given but wells is not among the features")
    seen = set()
    for net in nets:
        if net.casefold() in seen:
            raise InputError(f"{path}: {name}: wells lists {net} more than once")
        seen.add(net.casefold())
    return nets


def cells_from_description(path):
    description = read_toml(path)
    extra = set(description) - {"cell"}
    if extra:
        raise InputError(f"{path}: unknown key {', '.join(sorted(extra))}, only [[cell]] tables are read")
    tables = description.get("cell")
    if not isinstance(tables, list) or not tables:
        raise InputError(f"{path}: no [[cell]] table")
    cells = []
    for number, table in enumerate(tables, 1):
        if not isinstance(table, dict) or not {"name", "features"} <= set(table):
            raise InputError(f"{path}: [[cell]] number {number} needs a name and features")
        name, features = table["name"], table["features"]
        if not isinstance(name, str) or not name:
            raise InputError(f"{path}: [[cell]] number {number} has no name")
        extra = set(table) - set(CELL_KEYS)
        if extra:
            raise InputError(f"{path}: {name}: unknown key {', '.join(sorted(extra))} (known: {', '.join(CELL_KEYS)})")
        if not isinstance(features, list) or not all(isinstance(f, str) for f in features):
            raise InputError(f"{path}: {name}: features must be a list of names")
        unknown = [f for f in features if f not in FEATURES]
        if unknown:
            raise InputError(f"{path}: {name}: unknown feature {', '.join(unknown)} (known: {', '.join(FEATURES)})")
        cells.append((name, features, net_names(path, name, table), well_nets(path, name, table)))
    return cells


def cells_from_list(path):
    design = read_toml(path)
    cells = []
    for table, entries in design.items():
        is_table = isinstance(entries, dict) or (isinstance(entries, list) and any(isinstance(entry, dict) for entry in entries))
        if not is_table:
            continue
        if table not in TABLE_FEATURES:
            raise InputError(f"{path}: unknown table [[{table}]], add it to TABLE_FEATURES in {Path(__file__).name}")
        if isinstance(entries, dict):
            raise InputError(f"{path}: [{table}] must be an array of tables, [[{table}]]")
        for entry in entries:
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise InputError(f"{path}: an entry of [[{table}]] has no name")
            exempt = {net.casefold() for net in NOT_MIRROR_ROWS.get(table, ())}
            cells.append((entry["name"], TABLE_FEATURES[table], exempt, []))
    if not cells:
        raise InputError(f"{path}: no cell")
    return cells


def read_gds(path):
    if not Path(path).is_file():
        raise InputError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read ({error})")
    return layout


def find_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")
    return cell


# shapes of one cell, flat

class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.extracted = None
        self.regions = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()

    def __getitem__(self, name):
        return self.regions[name]

    def gates(self):
        return self["poly"] & self["diff"]

    def resistors(self):
        return self["poly"] & self["poly_res"]

    def extractor(self):
        if self.extracted is None:
            self.extracted = extract(self.layout, self.cell)
        return self.extracted


def holes_of(region):
    holes = db.Region()
    for polygon in region.each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes.merged()


def first_of(region):
    return min(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)).bbox()


# ring

def check_ring(shapes):
    dbu = shapes.dbu
    gates, resistors = shapes.gates(), shapes.resistors()
    devices = gates + resistors
    tally = plural(gates.count(), "gate")
    if resistors.count():
        tally += f" and {plural(resistors.count(), 'resistor')}"
    if devices.is_empty():
        return False, "no gate or poly resistor to guard"

    tap = shapes["tap"]
    loose = devices.not_inside(holes_of(tap))
    if not loose.is_empty():
        return False, f"{loose.count()} of {tally} outside any closed tap ring, first at {where(first_of(loose), dbu)}"

    rings = db.Region()
    for polygon in tap.each():
        if polygon.holes() and not devices.inside(holes_of(db.Region(polygon))).is_empty():
            rings.insert(polygon)
    metal = (shapes["met1"] & rings).merged()
    loose = devices.not_inside(holes_of(metal))
    if not loose.is_empty():
        return False, f"the met1 over the tap ring is open, {loose.count()} of {tally} outside its loop, first at {where(first_of(loose), dbu)}"
    return True, f"{tally} inside a closed tap ring"


# dummies

def extract(layout, cell):
    """The cell's flat netlist with a MOS4 device on every gate. The netlist lives in the extractor."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = extractor.make_layer(name) if index is None else extractor.make_layer(index, name)
    labels = {}
    for name, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            labels[name] = extractor.make_text_layer(index, f"{name}_label")

    # a resistor's body is no wire, and a via3 over a capm lands on the capacitor's top plate
    nwell, diff, tap = layers["nwell"], layers["diff"], layers["tap"]
    poly = layers["poly"] - layers["poly_res"]
    extractor.register(poly, "poly_wire")
    capm = layers["capm"]
    via3_plate, via3_met3 = layers["via3"] & capm, layers["via3"] - capm
    extractor.register(via3_plate, "via3_plate")
    extractor.register(via3_met3, "via3_met3")
    pdiff, ndiff = diff & nwell, diff - nwell
    pgate, ngate = pdiff & poly, ndiff & poly
    psd, nsd = pdiff - pgate, ndiff - ngate
    ntap, ptap = tap & nwell, tap - nwell
    substrate = extractor.make_layer("substrate")
    for region, name in [(pgate, "pgate"), (ngate, "ngate"), (psd, "psd"), (nsd, "nsd"), (ntap, "ntap"), (ptap, "ptap")]:
        extractor.register(region, name)
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": pgate, "P": poly, "W": nwell})
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})

    # sky130 connectivity
    for region in [nwell, poly, psd, nsd, ntap, ptap, substrate] + [layers[name] for name in ("licon", "li", "mcon")]:
        extractor.connect(region)
    for region in (poly, psd, nsd, ntap, ptap):
        extractor.connect(region, layers["licon"])
    extractor.connect(layers["licon"], layers["li"])
    extractor.connect(ntap, nwell)
    for lower, cut, upper in STACK:
        for name in (cut, upper):
            extractor.connect(layers[name])
        if cut == "via3":
            for region in (capm, via3_plate, via3_met3):
                extractor.connect(region)
            extractor.connect(layers["met3"], via3_met3)
            extractor.connect(capm, via3_plate)
            extractor.connect(via3_met3, layers["met4"])
            extractor.connect(via3_plate, layers["met4"])
            continue
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    for name, label in labels.items():
        extractor.connect(layers[name], label)

    # the substrate is one net, tied by every p-tap
    extractor.connect_global(ptap, "SUBSTRATE")
    extractor.connect_global(substrate, "SUBSTRATE")
    extractor.extract_netlist()
    extractor.netlist().flatten()
    return extractor


def same(net, other):
    return net is not None and other is not None and net.cluster_id == other.cluster_id


def gate_net(terminals):
    return terminals["G"].expanded_name() if terminals["G"] is not None else "open"


def check_dummies(shapes, exempt):
    dbu = shapes.dbu
    gates = shapes.gates()
    if gates.is_empty():
        return False, "no gate to check"
    extractor = shapes.extractor()
    circuit = extractor.netlist().circuit_by_name(shapes.cell.name)
    devices = [] if circuit is None else list(circuit.each_device())
    if len(devices) != gates.count():
        return False, f"{plural(gates.count(), 'gate')} but {plural(len(devices), 'device')} extracted"

    # a device sits at the centre of its gate; a row is every diffusion strip at one height,
    # because a pair with odd fingers and the trim array break the diffusion inside a row
    strips = list(shapes["diff"].interacting(gates).each())
    heights = sorted({(strip.bbox().bottom, strip.bbox().top) for strip in strips})
    rows = [[] for _ in heights]
    for device in devices:
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        strip = next((strip for strip in strips if strip.inside(point)), None)
        if strip is None:
            return False, f"the device at {where(db.Box(point, point), dbu)} lies on no diffusion row"
        terminals = {terminal.name: device.net_for_terminal(terminal.id()) for terminal in device.device_class().terminal_definitions()}
        rows[heights.index((strip.bbox().bottom, strip.bbox().top))].append((point, terminals))

    # xschem writes net names in lower case and the labels may not be, so they are folded
    mirror_rows, spared = [], []
    for row in rows:
        no_mirror = all(gate_net(terminals).casefold() in exempt for _, terminals in row)
        (spared if no_mirror else mirror_rows).append(row)
    rows = mirror_rows

    live = []
    for number, row in enumerate(rows, 1):
        row.sort(key=lambda member: member[0].x)
        for point, terminals in (row[0], row[-1]) if len(row) > 1 else row:
            # a diode-connected unit has its gate on its drain, so a gate on one side only is no dummy
            gate, source, drain, bulk = (terminals[name] for name in ("G", "S", "D", "B"))
            if same(gate, bulk) or (same(gate, source) and same(gate, drain)):
                continue
            gate_name, source, drain, bulk = (net.expanded_name() if net else "open" for net in (gate, source, drain, bulk))
            live.append(f"row {number} ends in a live gate at x={um(point.x, dbu)} um (gate {gate_name}, source {source}, drain {drain}, bulk {bulk})")
    if live:
        return False, "; ".join(live)
    verdict = plural(len(devices), "gate")
    if rows:
        verdict = f"{plural(len(rows), 'row')} of {verdict}, every row ends in a tied-off dummy"
    if spared:
        nets = sorted({gate_net(terminals) for row in spared for _, terminals in row})
        verdict += f", no dummies needed in {plural(len(spared), 'row')} on {', '.join(nets)}"
    return True, verdict


# shield

def ring_verdict(plate, ring, met4, dbu):
    """None if the met4 does not hold the capm shape, else whether it is a ring with one exit."""
    box = ring.bbox()
    inside = (db.Region(box) - ring).interacting(db.Region(plate))
    if inside.is_empty() or not db.Region(plate).not_inside(inside).is_empty():
        return None

    # a gap is where the space inside the ring reaches the ring's own bounding box
    openings = inside.edges() & db.Region(box).edges()
    gaps = openings.extents(1).merged()
    here = f"the met4 ring around the capm at {where(plate.bbox(), dbu)}"
    if gaps.is_empty():
        return False, f"{here} is closed, so the top plate has no exit"
    if gaps.count() > 1:
        return False, f"{here} has {gaps.count()} gaps, not one"

    # met4 that opens onto a corner of its box is an L or a bar, not a ring
    corners = db.Region()
    for corner in (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)):
        corners.insert(db.Box(corner, corner).enlarged(1))
    if not gaps.interacting(corners).is_empty():
        return None
    wires = (met4 - ring).interacting(openings).count()
    if wires != 1:
        return False, f"{here} has {plural(wires, 'met4 wire')} through its gap, not one"
    return True, ""


def check_shield(shapes):
    dbu = shapes.dbu
    capm, met4 = shapes["capm"], shapes["met4"]
    if capm.is_empty():
        return False, "no capm shape"
    bare = capm - shapes["met5"]
    if not bare.is_empty():
        return False, f"met5 leaves {plural(bare.count(), 'piece')} of capm bare, first at {where(first_of(bare), dbu)}"

    # the innermost ring that passes will do; a ring cut twice falls into pieces, so all the
    # pieces are judged together as well
    guard = met4.not_overlapping(capm)
    rings = [db.Region(polygon) for polygon in sorted(guard.each(), key=lambda polygon: polygon.bbox().area())] + [guard]
    for plate in capm.each():
        verdicts = [verdict for verdict in (ring_verdict(plate, ring, met4, dbu) for ring in rings) if verdict]
        if not verdicts:
            return False, f"the capm at {where(plate.bbox(), dbu)} lies inside no met4 ring"
        if not any(ok for ok, _ in verdicts):
            return verdicts[0]
    return True, f"{plural(capm.count(), 'capm shape')} under met5 and inside a met4 ring whose one gap lets one wire out"


# source-tied wells

class Well:
    def __init__(self, polygon, net, labels):
        self.polygon = polygon
        self.net = net
        self.labels = labels
        self.names = sorted({text.string for text in labels}, key=str.casefold)
        self.devices = []

    def holds(self, name):
        return any(text.string.casefold() == name.casefold() for text in self.labels)

    def called(self):
        return " and ".join(self.names) if self.names else self.net.expanded_name()


def labels_of(extractor, net):
    # texts_of_net and layer_index came with KLayout 0.30
    texts = []
    for name in LABELS:
        layer = extractor.layer_by_name(f"{name}_label")
        if layer is not None:
            texts += list(extractor.texts_of_net(net, extractor.layer_index(layer), True).each())
    return texts


def terminals_of(device):
    return {terminal.name: device.net_for_terminal(terminal.id()) for terminal in device.device_class().terminal_definitions()}


def terminal_names(terminals):
    return ", ".join(f"{role} {terminals[key].expanded_name() if terminals[key] else 'open'}"
                     for role, key in (("gate", "G"), ("source", "S"), ("drain", "D"), ("bulk", "B")))


def no_well(name, circuit, extractor, wells, dbu):
    """Why a listed net has no well of its own, and where to look."""
    key = name.casefold()
    labelled = [(net, text) for net in circuit.each_net() for text in labels_of(extractor, net) if text.string.casefold() == key]
    if not labelled:
        message = f"no label names {name}, so its well cannot be found"
        bare = [well for well in wells if not well.names and well.devices]
        if bare:
            message += ", " + ", ".join(f"the unlabelled n-well at {where(well.polygon.bbox(), dbu)} holds {plural(len(well.devices), 'gate')}" for well in bare)
        return message

    # the group may sit in a well on another net, found by a diffusion on the listed net
    nets = {net.cluster_id for net, _ in labelled}
    for well in wells:
        for point, terminals in well.devices:
            if any(terminals[key] is not None and terminals[key].cluster_id in nets for key in ("S", "D")):
                return f"{name} taps no n-well, its pMOS at {where(db.Box(point, point), dbu)} sits in the n-well of {well.called()}"
    position = labelled[0][1].position()
    return f"{name} taps no n-well and no pMOS has a diffusion on it (label at {where(db.Box(position, position), dbu)})"


def well_fault(name, well, gates, dbu):
    here = where(well.polygon.bbox(), dbu)
    if len({label.casefold() for label in well.names}) > 1:
        return f"the n-well at {here} is tapped to {well.called()}, so it joins them"
    count = gates.interacting(db.Region(well.polygon)).count()
    if not count:
        return f"the n-well of {name} at {here} holds no pMOS gate"
    if count != len(well.devices):
        return f"the n-well of {name} at {here} holds {plural(count, 'gate')} but {plural(len(well.devices), 'pMOS device')} extracted"

    # source and drain are the same to the extractor, so either side on the well's net will do
    loose = [(point, terminals) for point, terminals in well.devices
             if not same(terminals["B"], well.net) or not (same(terminals["S"], well.net) or same(terminals["D"], well.net))]
    if loose:
        point, terminals = min(loose, key=lambda member: (member[0].x, member[0].y))
        verb = "has" if len(loose) == 1 else "have"
        return (f"{plural(len(loose), 'pMOS device')} in the n-well of {name} at {here} {verb} no source on {name}, "
                f"first at {where(db.Box(point, point), dbu)} ({terminal_names(terminals)})")
    return None


def check_wells(shapes, nets):
    dbu = shapes.dbu
    if not nets:
        return False, "no source net is listed"
    extractor = shapes.extractor()
    circuit = extractor.netlist().circuit_by_name(shapes.cell.name)
    if circuit is None:
        return False, "no netlist extracted"

    # every merged n-well with its net and the labels on that net
    nwell = extractor.layer_by_name("nwell")
    wells = []
    for net in circuit.each_net():
        for polygon in extractor.shapes_of_net(net, nwell, True).merged().each():
            wells.append(Well(polygon, net, labels_of(extractor, net)))

    # each pMOS goes to the well that holds its gate
    for device in circuit.each_device():
        if device.device_class().name != "PMOS":
            continue
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        well = next((well for well in wells if well.polygon.inside(point)), None)
        if well is not None:
            well.devices.append((point, terminals_of(device)))

    gates = shapes.gates() & shapes["nwell"]
    faults, tally = [], []
    for name in nets:
        own = [well for well in wells if well.holds(name)]
        if not own:
            faults.append(no_well(name, circuit, extractor, wells, dbu))
        elif len(own) > 1:
            faults.append(f"{name} taps {plural(len(own), 'n-well')}, at {' and '.join(where(well.polygon.bbox(), dbu) for well in own)}")
        else:
            fault = well_fault(name, own[0], gates, dbu)
            if fault:
                faults.append(fault)
            area = own[0].polygon.area() * dbu * dbu
            tally.append(f"{name} 1 well of {plural(len(own[0].devices), 'gate')}, {area:.1f} um2")

    # two nets that share a well report the same fault
    if faults:
        return False, "; ".join(dict.fromkeys(faults))
    return True, f"{plural(len(nets), 'source-tied well')}: {'; '.join(tally)}"


def jobs_from(arguments):
    if arguments.list or arguments.cells:
        if (arguments.list and arguments.cells) or arguments.layout or arguments.description or not arguments.gds_folder:
            raise InputError("--list DESIGN or --cells DESCRIPTION needs --gds FOLDER and nothing else")
        folder = Path(arguments.gds_folder)
        cells = cells_from_list(arguments.list) if arguments.list else cells_from_description(arguments.cells)
        return [(folder / f"{cell[0]}.gds", *cell) for cell in cells]
    if not (arguments.layout and arguments.description) or arguments.gds_folder:
        raise InputError("give GDS DESCRIPTION.toml, --list DESIGN --gds FOLDER or --cells DESCRIPTION --gds FOLDER")
    return [(Path(arguments.layout), *cell) for cell in cells_from_description(arguments.description)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Confirm guard rings, end dummies, MiM shields and source-tied wells in GDS cells.")
    parser.add_argument("layout", nargs="?", metavar="GDS")
    parser.add_argument("description", nargs="?", metavar="DESCRIPTION.toml")
    parser.add_argument("--list", metavar="DESIGN", help="derive each cell's features from its table in this design list")
    parser.add_argument("--cells", metavar="DESCRIPTION", help="check the cells of this description, each in its own CELL.gds")
    parser.add_argument("--gds", dest="gds_folder", metavar="FOLDER", help="folder of CELL.gds files, with --list or --cells")
    arguments = parser.parse_args(argv)

    # every input is read before any cell is judged
    cells = []
    layouts = {}
    try:
        for path, name, features, exempt, wells in jobs_from(arguments):
            if path not in layouts:
                layouts[path] = read_gds(path)
            cells.append((layouts[path], find_cell(layouts[path], name, path), features, exempt, wells))
    except InputError as error:
        print(f"layout_features: {error}", file=sys.stderr)
        return 2

    missed = checked = 0
    for layout, cell, features, exempt, wells in cells:
        cell.flatten(False)
        shapes = Shapes(layout, cell)
        checks = {"ring": check_ring, "dummies": partial(check_dummies, exempt=exempt), "shield": check_shield,
                  "wells": partial(check_wells, nets=wells)}
        if not features:
            print(f"ok   {cell.name}: present, no feature to check")
        for feature in features:
            ok, message = checks[feature](shapes)
            print(f"{'ok' if ok else 'MISS':4} {cell.name} {feature}: {message}")
            checked += 1
            missed += not ok
    print(f"layout_features: {plural(len(cells), 'cell')}, {plural(checked, 'feature')} checked, {missed} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
