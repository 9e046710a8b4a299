use std::path::Path;

use cotile::block::{Block, Tap, WELL_GAP};
use cotile::blocks::{comp, cs, enable, gm, reset, trim};
use cotile::design::Design;
use cotile::geom::{Point, Rect};
use cotile::netlist::{Device, MosKind};
use cotile::primitives::device_row::Slot;
use cotile::primitives::trim::{centroid_offset, placement_with};
use cotile::primitives::{DeviceRow, Mim, Mos, TrimArray};
use cotile::tech::rules::{CAPM_2B, CAPM_3};
use cotile::tech::Layer;
use cotile::{Cell, Error};

fn design_text() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("design/quench_osc.toml")).unwrap()
}

fn design() -> Design {
    Design::parse(&design_text()).unwrap()
}

fn refusal<T>(result: cotile::Result<T>) -> String {
    match result {
        Err(Error::Illegal(m)) | Err(Error::Input(m)) => m,
        Err(other) => panic!("{other:?}"),
        Ok(_) => panic!("accepted"),
    }
}

/// (model, W, L) of every MOS, sorted
fn mos_sizes(cell: &Cell) -> Vec<(MosKind, i64, i64)> {
    let mut sizes: Vec<_> = cell.circuit.mosfets().map(|m| (m.kind, m.w, m.l)).collect();
    sizes.sort_by_key(|(k, w, l)| (*k as u8, *w, *l));
    sizes
}

fn count(cell: &Cell, kind: MosKind, w: i64, l: i64) -> usize {
    mos_sizes(cell).iter().filter(|s| **s == (kind, w, l)).count()
}

#[test]
fn the_blocks_draw_the_design_files_sizes() {
    let design = design();
    let comp = comp::cell(&design).unwrap();
    assert_eq!(comp.circuit.mosfets().count(), 14, "12 devices and the load's two dummies");
    assert_eq!(count(&comp, MosKind::P, 5000, 2000), 6, "ABBA and a dummy at each end");
    assert_eq!(count(&comp, MosKind::N, 1000, 1000), 4, "the mirror load and its two dummies");

    let trim = trim::cell(&design).unwrap();
    let units = count(&trim, MosKind::P, 1400, 20_000);
    assert_eq!(units, 13 * 8 + 13 * 2, "102 units, 2 spare slots and a dummy at each end of 13 rows");
    assert_eq!(count(&trim, MosKind::P, 4000, 1000), 10, "IS, dump and reference cascodes");
    assert_eq!(count(&trim, MosKind::P, 1000, 500), 12);
    assert_eq!(count(&trim, MosKind::P, 420, 500) + count(&trim, MosKind::N, 420, 500), 10);

    let cs = cs::cell(&design).unwrap();
    let caps: Vec<_> = cs.circuit.devices.iter().filter(|d| matches!(d, Device::Mim(c) if c.w == 11_000 && c.l == 11_000)).collect();
    assert_eq!(caps.len(), 4);
    for cell in [&comp, &trim, &cs] {
        let names: Vec<&str> = cell.circuit.ports.iter().map(|p| cell.circuit.net_name(*p)).collect();
        assert!(names.contains(&"vss"), "{}: {names:?}", cell.name());
    }
}

#[test]
fn the_ports_follow_the_schematic() {
    let design = design();
    let ports = |cell: &Cell| cell.circuit.ports.iter().map(|p| cell.circuit.net_name(*p).to_string()).collect::<Vec<_>>().join(" ");
    assert_eq!(ports(&comp::cell(&design).unwrap()), "vdd vss vs vref pref enb out");
    assert_eq!(ports(&trim::cell(&design).unwrap()), "vdd vss iref pref t4 t3 t2 t1 t0 enb vs");
    assert_eq!(ports(&cs::cell(&design).unwrap()), "vs vss");
}

#[test]
fn a_size_the_design_file_lacks_is_refused() {
    let text = design_text();
    let without_tail = text.replace("role = \"tail\"", "role = \"tail current\"");
    let m = refusal(comp::cell(&Design::parse(&without_tail).unwrap()));
    assert!(m.contains("qo_comp: the design file has no device 'tail'"), "{m}");

    let without_cs = text.replace("role = \"CS\"", "role = \"C\"");
    assert!(refusal(cs::cell(&Design::parse(&without_cs).unwrap())).contains("no capacitor 'CS'"));

    let wrong_count = text.replace("role = \"IS cascode\"\ntype = \"pfet\"\nw = 4\nl = 1\ncount = 5", "role = \"IS cascode\"\ntype = \"pfet\"\nw = 4\nl = 1\ncount = 4");
    assert_ne!(wrong_count, text);
    assert!(refusal(trim::cell(&Design::parse(&wrong_count).unwrap())).contains("counts 4, and the block draws 5"));

    let wrong_kind = text.replace("role = \"gain stage\"\ntype = \"nfet\"", "role = \"gain stage\"\ntype = \"pfet\"");
    assert_ne!(wrong_kind, text);
    assert!(refusal(comp::cell(&Design::parse(&wrong_kind).unwrap())).contains("is a pfet, and the block draws a nfet"));
}

#[test]
fn a_garbled_design_file_is_refused() {
    let text = design_text();
    assert!(refusal(Design::parse(&text.replace("[trim]", "[trim"))).len() > 0);
    assert!(refusal(Design::parse(&text.replace("count = 25", "count = 25\ncolour = 1"))).contains("colour"));
    assert!(refusal(Design::parse(&text.replace("type = \"nfet\"", "type = \"zfet\""))).contains("zfet"));
    assert!(refusal(Design::parse(&text.replace("l = 20\ncount = 25", "l = 20.001\ncount = 25"))).contains("grid"));
    assert!(refusal(Design::read(Path::new("design/none.toml"))).contains("none.toml"));
}

fn switch() -> Cell {
    Mos::new(MosKind::P, 1.0, 0.5, 1).unwrap().cell("switch").unwrap()
}

fn joined(block: &mut Block) -> Vec<(&'static str, cotile::netlist::NetId)> {
    let (d, g, s, b) = (block.net("d"), block.port("g"), block.net("s"), block.port("vdd"));
    vec![("D", d), ("G", g), ("S", s), ("B", b)]
}

#[test]
fn instances_keep_the_well_spacing() {
    let cell = switch();
    let (width, _) = cell.size();
    for (gap, legal) in [(WELL_GAP.value, true), (WELL_GAP.value - 5, false), (0, false), (-width / 2, false)] {
        let mut block = Block::new("two");
        let joins = joined(&mut block);
        block.place("left", &cell, Point { x: 0, y: 0 }, &joins).unwrap();
        let second = block.place("right", &cell, Point { x: width + gap, y: 0 }, &joins);
        match (legal, second) {
            (true, Ok(_)) => {}
            (false, Err(Error::Illegal(m))) if gap == WELL_GAP.value - 5 => {
                assert!(m.contains("right and left are 1.995 um apart, under the 2 um of nwell.8"), "{m}")
            }
            (false, Err(Error::Illegal(m))) if gap <= 0 && gap > -width => {
                assert!(m.contains("overlap") || m.contains("0 um apart"), "{m}")
            }
            (legal, other) => panic!("gap {gap}: legal {legal}, got {:?}", other.map(|p| p.bbox)),
        }
    }
}

#[test]
fn a_port_left_unjoined_or_a_name_placed_twice_is_refused() {
    let cell = switch();
    let mut block = Block::new("b");
    let joins = joined(&mut block);
    assert!(refusal(block.place("m", &cell, Point { x: 0, y: 0 }, &joins[..3])).contains("port B of instance m (switch) is joined to no net"));
    let mut wrong = joins.clone();
    wrong.push(("X", joins[0].1));
    assert!(refusal(block.place("m", &cell, Point { x: 0, y: 0 }, &wrong)).contains("has no port X"));
    block.place("m", &cell, Point { x: 0, y: 0 }, &joins).unwrap();
    assert!(refusal(block.place("m", &cell, Point { x: 50_000, y: 0 }, &joins)).contains("placed twice"));
}

/// Two switches whose gates share the port g, joined by a lane or not.
fn two_gates(wired: bool, label: bool) -> cotile::Result<Cell> {
    let cell = switch();
    let (width, _) = cell.size();
    let mut block = Block::new("pair");
    let g = block.port("g");
    let mut taps = Vec::new();
    for (k, x) in [0, width + WELL_GAP.value].into_iter().enumerate() {
        let (d, s, body) = (block.net(&format!("d{k}")), block.net(&format!("s{k}")), block.port(&format!("vdd{k}")));
        let placed = block.place(&format!("m{k}"), &cell, Point { x, y: 0 }, &[("D", d), ("G", g), ("S", s), ("B", body)])?;
        let bar = placed.pin("G");
        taps.push(Tap::at_x(bar, bar.center().x));
        if k == 0 || label {
            block.label(Layer::Met1, placed.pin("B"), body);
        }
        if k == 0 {
            block.label(Layer::Met1, bar, g);
        }
    }
    if wired {
        let top = block.layout.bbox().unwrap().y1 + 1000;
        block.join(g, top, &taps);
    }
    block.finish()
}

#[test]
fn a_net_left_in_pieces_is_refused() {
    assert!(two_gates(true, true).is_ok());
    let m = refusal(two_gates(false, true));
    assert!(m.contains("is left unconnected: its metal falls into"), "{m}");
}

#[test]
fn a_port_without_a_label_is_refused() {
    let m = refusal(two_gates(true, false));
    assert!(m.contains("pair: port vdd1 has no label"), "{m}");
}

#[test]
fn risers_of_two_nets_side_by_side_are_refused() {
    let cell = switch();
    let mut block = Block::new("close");
    let vdd = block.port("vdd");
    let (a, b, s) = (block.port("a"), block.port("b"), block.port("s"));
    let placed = block.place("m", &cell, Point { x: 0, y: 0 }, &[("D", a), ("G", b), ("S", s), ("B", vdd)]).unwrap();
    block.label(Layer::Met1, placed.pin("B"), vdd);
    block.label(Layer::Met1, placed.pin("S"), s);
    block.label(Layer::Met1, placed.pin("G"), b);
    block.label(Layer::Met1, placed.pin("D"), a);
    let top = placed.bbox.y1 + 1000;
    let bar = placed.pin("G");
    block.join(b, top, &[Tap::at_x(bar, bar.center().x)]);
    block.join(a, top + 2000, &[Tap::top(placed.pin("D"))]);
    let m = refusal(block.finish());
    assert!(m.contains("of a and b") && m.contains("lie closer than"), "{m}");
}

/// Net a rises at x = 0; net b's foot sits 0.5 um beside it and jogs 2.5 um away before rising.
fn jog_block(jog: i64) -> cotile::Result<Cell> {
    let mut block = Block::new("jog");
    let (a, b) = (block.port("a"), block.port("b"));
    let pin_a = Rect::new(-130, 0, 130, 2000);
    let pin_b = Rect::new(370 + jog, 2500, 630 + jog, 4500);
    block.wire(Layer::Met1, pin_a, a);
    block.wire(Layer::Met1, pin_b, b);
    block.label(Layer::Met1, pin_a, a);
    block.label(Layer::Met1, pin_b, b);
    block.join(a, 6000, &[Tap::top(pin_a)]);
    block.join(b, 8000, &[Tap::at_y(pin_b, 3000).jog(2500)]);
    block.finish()
}

#[test]
fn a_foot_beside_another_nets_riser_is_refused_though_it_jogs_away() {
    let m = refusal(jog_block(0));
    assert!(m.contains("m3 of a and b near") && m.contains("0.3 um of m3.2"), "{m}");
    assert!(jog_block(300).is_ok(), "0.43 um between the met3, past m3.2");
}

#[test]
fn a_label_on_no_metal_of_its_net_is_refused() {
    let mut block = Block::new("floating");
    let a = block.port("a");
    let pin = Rect::new(0, 0, 300, 300);
    block.wire(Layer::Met1, pin, a);
    block.label(Layer::Met2, pin, a);
    let m = refusal(block.finish());
    assert!(m.contains("the label of port a at (0.15, 0.15) um lies on no m2 of its net"), "{m}");
}

#[test]
fn the_dummy_count_and_the_reference_count_are_checked() {
    let text = design_text();
    let nine = text.replace("role = \"dummy units\"\ntype = \"pfet\"\nw = 1.4\nl = 20\ncount = 2", "role = \"dummy units\"\ntype = \"pfet\"\nw = 1.4\nl = 20\ncount = 9");
    assert_ne!(nine, text);
    let m = refusal(trim::cell(&Design::parse(&nine).unwrap()));
    assert!(m.contains("gives 9 dummy units, and the array's spare slots hold 2"), "{m}");
    let huge = text.replace("nref = 25", "nref = 4294967295").replace("role = \"reference units\"\ntype = \"pfet\"\nw = 1.4\nl = 20\ncount = 25", "role = \"reference units\"\ntype = \"pfet\"\nw = 1.4\nl = 20\ncount = 4294967295");
    let m = refusal(trim::cell(&Design::parse(&huge).unwrap()));
    assert!(m.contains("nref = 4294967295: the reference units number 1 to 64"), "{m}");
}

#[test]
fn every_label_of_the_blocks_sits_on_its_net() {
    let design = design();
    for cell in [comp::cell(&design).unwrap(), trim::cell(&design).unwrap(), cs::cell(&design).unwrap()] {
        for label in &cell.layout.labels {
            let at = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
            let on = cell.layout.on(label.layer).any(|s| s.net == Some(label.net) && s.rect.contains(&at));
            assert!(on, "{}: label {} on {:?}", cell.name(), cell.circuit.net_name(label.net), label.layer);
        }
    }
}

#[test]
fn other_cascode_sizes_keep_their_feet_clear() {
    let mut text = design_text();
    for role in ["reference cascode", "dump cascode"] {
        text = text.replace(&format!("role = \"{role}\"\ntype = \"pfet\"\nw = 4\nl = 1"), &format!("role = \"{role}\"\ntype = \"pfet\"\nw = 2\nl = 2"));
    }
    assert_ne!(text, design_text());
    trim::cell(&Design::parse(&text).unwrap()).unwrap();
}

#[test]
fn a_short_between_two_nets_is_refused() {
    let cell = switch();
    let mut block = Block::new("short");
    let vdd = block.port("vdd");
    let (a, b, s) = (block.port("a"), block.port("b"), block.port("s"));
    let placed = block.place("m", &cell, Point { x: 0, y: 0 }, &[("D", a), ("G", b), ("S", s), ("B", vdd)]).unwrap();
    for (port, net) in [("B", vdd), ("G", b), ("D", a), ("S", s)] {
        block.label(Layer::Met1, placed.pin(port), net);
    }
    let (gate, drain) = (placed.pin("G"), placed.pin("D"));
    block.wire(Layer::Met1, Rect::new(drain.x0, drain.y0, drain.x1, gate.y1), a);
    block.wire(Layer::Met1, Rect::new(gate.x0, gate.y0, drain.x1, gate.y1), a);
    let m = refusal(block.finish());
    assert!(m.contains("nets") && m.contains("are shorted on m1"), "{m}");
}

#[test]
fn reference_units_are_dealt_point_symmetrically() {
    for per_row in [6, 8, 10, 12] {
        let rows = placement_with(46, 25, per_row);
        let count = |slot| rows.iter().flatten().filter(|s| **s == slot).count();
        assert_eq!(count(cotile::primitives::Slot::Reference), 25);
        assert_eq!(count(cotile::primitives::Slot::Always), 46);
        let (dx, dy) = centroid_offset(&rows, cotile::primitives::Slot::Reference);
        assert!(dx.abs() <= 1.0 && dy.abs() <= 1.0, "{per_row} a row: ({dx}, {dy})");
        let (dx, dy) = centroid_offset(&rows, cotile::primitives::Slot::Group(4));
        assert_eq!((dx, dy), (0.0, 0.0));
    }
}

#[test]
fn an_array_that_cannot_be_symmetric_is_refused() {
    let unit = Mos::new(MosKind::P, 1.4, 20.0, 1).unwrap();
    let cascode = Mos::new(MosKind::P, 4.0, 1.0, 5).unwrap();
    assert!(TrimArray::new(unit, 46, 8, cascode).unwrap().with_reference(25, 670).is_ok());
    let m = refusal(TrimArray::new(unit, 45, 8, cascode).unwrap().with_reference(25, 670));
    assert!(m.contains("cannot be point-symmetric"), "{m}");
    let m = refusal(TrimArray::new(unit, 46, 6, cascode).unwrap().with_reference(25, 670));
    assert!(m.contains("at most 16"), "{m}");
}

#[test]
fn device_rows_are_checked() {
    let on = |n: &str| Slot::On(n.to_string());
    let m = refusal(DeviceRow::new(MosKind::P, 1.0, 0.5, vec![on("a"), on("b"), on("a")], &["s", "x", "s", "y"], "vdd", "vdd"));
    assert!(m.contains("the gates on a must stand side by side"), "{m}");
    let m = refusal(DeviceRow::new(MosKind::P, 1.0, 0.5, vec![on("a")], &["s"], "vdd", "vdd"));
    assert!(m.contains("needs 2 columns"), "{m}");
    assert!(refusal(DeviceRow::new(MosKind::N, 0.3, 0.5, vec![on("a")], &["s", "d"], "vss", "vss")).contains("0.42"));
    let m = refusal(DeviceRow::new(MosKind::N, 2.0, 1.0, vec![on("a"), on("b")], &["s", "x", "b"], "s", "s"));
    assert!(m.contains("column 2 is on b, and only the first gate net, a, can have a diode column"), "{m}");
    let m = refusal(DeviceRow::new(MosKind::N, 2.0, 1.0, vec![on("a"), on("b")], &["s", "x", "a"], "s", "s"));
    assert!(m.contains("column 2 on a stands beside none of its gates"), "{m}");
    let row = DeviceRow::new(MosKind::P, 1.0, 0.5, vec![on("a"), Slot::Break, on("a")], &["s", "x", "y", "s"], "s", "vdd").unwrap().cell("r").unwrap();
    assert_eq!(row.circuit.mosfets().count(), 2);
}

#[test]
fn the_transconductor_reset_and_enable_draw_the_design_files_sizes() {
    let design = design();
    let gm = gm::cell(&design).unwrap();
    assert_eq!(count(&gm, MosKind::P, 10_000, 1000), 4 + 1 + 1, "the replica's four fingers, the transconductor and the shunt");
    assert_eq!(count(&gm, MosKind::P, 1000, 2000), 3, "the follower bias and the sink bias's two fingers");
    assert_eq!(count(&gm, MosKind::N, 2000, 4000), 2);
    assert_eq!(count(&gm, MosKind::P, 2000, 4000), 1);
    let caps: Vec<(i64, i64)> = gm.circuit.devices.iter().filter_map(|d| if let Device::Mim(c) = d { Some((c.w, c.l)) } else { None }).collect();
    assert_eq!(caps, vec![(6920, 6920), (3390, 3390), (1430, 1430)]);
    assert_eq!(gm.circuit.devices.iter().filter(|d| matches!(d, Device::Resistor(r) if r.l == 36_000)).count(), 1);
    assert_eq!(reset::cell(&design).unwrap().circuit.mosfets().count(), 8);
    assert_eq!(enable::cell(&design).unwrap().circuit.mosfets().count(), 2);

    let ports = |cell: &Cell| cell.circuit.ports.iter().map(|p| cell.circuit.net_name(*p).to_string()).collect::<Vec<_>>().join(" ");
    assert_eq!(ports(&gm), "vdd vss vs vref pref en enb ibias");
    assert_eq!(ports(&reset::cell(&design).unwrap()), "vdd vss cmp en vs vsw");
    assert_eq!(ports(&enable::cell(&design).unwrap()), "vdd vss en enb");
}

#[test]
fn the_source_tied_groups_sit_in_wells_of_their_own() {
    let gm = gm::cell(&design()).unwrap();
    let mut nets: Vec<String> = gm.wells().iter().map(|(n, _)| n.map_or("none".to_string(), |n| gm.circuit.net_name(n).to_string())).collect();
    nets.sort();
    assert_eq!(nets, ["lift", "lower", "upper", "vdd", "vdd", "vdd", "vdd"]);

    // one ring's well is its one n-well rectangle
    let row = DeviceRow::new(MosKind::P, 2.0, 4.0, vec![Slot::on("g")], &["d", "s"], "s", "s").unwrap().cell("r").unwrap();
    let drawn: Vec<Rect> = row.layout.on(Layer::Nwell).map(|s| s.rect).collect();
    assert_eq!(drawn.len(), 1);
    assert_eq!(row.wells(), vec![(row.circuit.nets.iter().position(|n| n == "s").map(cotile::netlist::NetId), drawn[0].area())]);
}

#[test]
fn the_transconductors_sizes_must_fit_its_drawing() {
    let text = design_text();
    let wide_sink = text.replace("role = \"sink bias\"\ntype = \"pfet\"\nw = 2\nl = 2", "role = \"sink bias\"\ntype = \"pfet\"\nw = 3\nl = 2");
    assert_ne!(wide_sink, text);
    assert!(refusal(gm::cell(&Design::parse(&wide_sink).unwrap())).contains("two fingers of the follower bias"));
    let replica = text.replace("role = \"replica\"\ntype = \"pfet\"\nw = 40", "role = \"replica\"\ntype = \"pfet\"\nw = 30");
    assert_ne!(replica, text);
    assert!(refusal(gm::cell(&Design::parse(&replica).unwrap())).contains("4 fingers of the transconductor"));
    let oblong = text.replace("role = \"VS to sense\"\nw = 3.39\nl = 3.39", "role = \"VS to sense\"\nw = 3.39\nl = 4");
    assert_ne!(oblong, text);
    assert!(refusal(gm::cell(&Design::parse(&oblong).unwrap())).contains("drawn square, not 3.39 by 4 um"));
}

#[test]
fn a_diode_column_at_the_end_of_its_row_joins_the_gate_bar() {
    for columns in [["g", "s", "d"], ["d", "s", "g"]] {
        let row = DeviceRow::new(MosKind::N, 2.0, 4.0, vec![Slot::on("g"), Slot::on("g")], &columns, "s", "s").unwrap().cell("r").unwrap();
        assert_eq!(cotile::block::connectivity(&row.layout, &row.circuit), Ok(()), "{columns:?}");
    }
}

#[test]
fn a_bare_mim_keeps_its_pad_off_the_bottom_plate() {
    let cell = Mim::new(3.39, 1, 1).unwrap().bare_cell("c").unwrap();
    assert_eq!(cotile::block::plates(&cell.layout, &cell.circuit), Ok(()));
    assert_eq!(cotile::block::connectivity(&cell.layout, &cell.circuit), Ok(()));
    let plate = cell.layout.on(Layer::Met3).map(|s| s.rect).max_by_key(|r| r.area()).unwrap();
    let pad = cell.layout.on(Layer::Met3).map(|s| s.rect).min_by_key(|r| r.area()).unwrap();
    assert_eq!(pad.x0 - plate.x1, CAPM_2B.value);
    assert!(matches!(cell.circuit.devices[..], [Device::Mim(ref c)] if cell.circuit.net_name(c.top) == "C"));
}

/// A bottom plate on net a and a met3 shape of net b `gap` to its right, drawn in either order.
fn plate_and_wire(gap: i64, wire_first: bool) -> std::result::Result<(), String> {
    let mut circuit = cotile::netlist::Circuit::new("p");
    let (a, b) = (circuit.port("a"), circuit.port("b"));
    let mut layout = cotile::layout::Layout::default();
    let capm = Rect::new(0, 0, 2000, 2000);
    let plate = capm.grow(CAPM_3.value);
    let wire = Rect::new(plate.x1 + gap, 0, plate.x1 + gap + 300, 2000);
    if wire_first {
        layout.wire(Layer::Met3, wire, b);
    }
    layout.add(Layer::Capm, capm, None);
    layout.wire(Layer::Met3, plate, a);
    if !wire_first {
        layout.wire(Layer::Met3, wire, b);
    }
    cotile::block::plates(&layout, &circuit)
}

#[test]
fn met3_of_another_net_keeps_off_a_bottom_plate() {
    for first in [true, false] {
        assert_eq!(plate_and_wire(CAPM_2B.value, first), Ok(()));
        let m = plate_and_wire(CAPM_2B.value - 5, first).unwrap_err();
        assert!(m.contains("m3 of b near (3.335, 0) um lies closer than the 1.2 um of capm.2b to the bottom plate of a"), "{m}");
    }
}

/// Net a comes down at x = 0 from above and net b goes up at `apart` from below, and each has a
/// second tap far off, so that a lane runs. Crossed, a goes up at x = 20 um where b comes down
/// 0.3 um beside it.
fn channel(apart: i64, a_first: bool, crossed: bool) -> cotile::Result<Vec<(String, i64)>> {
    let mut block = Block::new("channel");
    let (a, b) = (block.port("a"), block.port("b"));
    let pins: Vec<(cotile::netlist::NetId, Rect)> = vec![
        (a, Rect::new(-130, 20_000, 130, 22_000)),
        (b, Rect::new(apart - 130, 0, apart + 130, 2000)),
        (a, Rect::new(20_000, if crossed { 0 } else { 20_000 }, 20_260, if crossed { 2000 } else { 22_000 })),
        (b, Rect::new(if crossed { 20_300 } else { 30_000 }, if crossed { 20_000 } else { 0 }, if crossed { 20_560 } else { 30_260 }, if crossed { 22_000 } else { 2000 })),
    ];
    for (net, pin) in &pins {
        block.wire(Layer::Met1, *pin, *net);
        block.label(Layer::Met1, *pin, *net);
    }
    let tap = |pin: Rect, high: bool| if high { Tap::at_y(pin, pin.y0) } else { Tap::top(pin) };
    let side = |k: usize| pins[k].1.y0 > 10_000;
    let net_a = (a, vec![tap(pins[0].1, true)].into_iter().chain(side(2).then(|| tap(pins[2].1, true))).collect::<Vec<_>>(), (!side(2)).then(|| tap(pins[2].1, false)).into_iter().collect::<Vec<_>>());
    let net_b = (b, side(3).then(|| tap(pins[3].1, true)).into_iter().collect::<Vec<_>>(), vec![tap(pins[1].1, false)].into_iter().chain((!side(3)).then(|| tap(pins[3].1, false))).collect::<Vec<_>>());
    let nets = if a_first { vec![net_a, net_b] } else { vec![net_b, net_a] };
    block.channel(5000, 4, &nets)?;
    let lanes: Vec<(String, i64)> = block.layout.on(Layer::Met2).filter(|s| s.rect.width() > 5000).map(|s| (block.circuit.net_name(s.net.unwrap()).to_string(), s.rect.center().y)).collect();
    block.finish()?;
    Ok(lanes)
}

#[test]
fn a_net_that_comes_down_where_another_goes_up_takes_a_lane_two_higher() {
    for a_first in [true, false] {
        let lanes = channel(300, a_first, false).unwrap();
        let y = |net: &str| lanes.iter().find(|(n, _)| n == net).unwrap().1;
        assert_eq!(y("a") - y("b"), 2 * cotile::block::LANE_PITCH, "{lanes:?}");
        let apart = channel(cotile::block::RISER_PITCH, a_first, false).unwrap();
        let y = |net: &str| apart.iter().find(|(n, _)| n == net).unwrap().1;
        assert_eq!((y("a") - y("b")).abs(), cotile::block::LANE_PITCH, "risers a pitch apart share no constraint: {apart:?}");
    }
}

#[test]
fn a_channel_whose_lanes_cannot_be_stacked_is_refused() {
    for a_first in [true, false] {
        let m = refusal(channel(300, a_first, true));
        assert!(m.contains("cannot stack the lanes of a, b:"), "{m}");
    }

    // c waits on b, which is caught in the loop with a, so c is named in no message
    let column = |x: i64, high: bool| if high { Tap::at_y(Rect::new(x, 9000, x + 260, 10_000), 9000) } else { Tap::top(Rect::new(x, 0, x + 260, 1000)) };
    let mut block = Block::new("loop");
    let (a, b, c) = (block.port("a"), block.port("b"), block.port("c"));
    let nets = vec![
        (c, vec![column(40_000, true)], vec![column(60_000, false)]),
        (a, vec![column(0, true)], vec![column(20_000, false)]),
        (b, vec![column(20_300, true)], vec![column(300, false), column(39_700, false)]),
    ];
    let m = refusal(block.channel(2000, 6, &nets));
    assert!(m.contains("cannot stack the lanes of a, b:"), "{m}");
    let mut block = Block::new("few");
    // n1 comes down where n0 goes up, and n2 where n1 goes up, so n2 needs the fifth lane
    let column = |x: i64, high: bool| if high { Tap::at_y(Rect::new(x, 9000, x + 260, 10_000), 9000) } else { Tap::top(Rect::new(x, 0, x + 260, 1000)) };
    let nets: Vec<_> = [(-50_000, 0), (300, 20_000), (20_300, 50_000)]
        .iter()
        .enumerate()
        .map(|(k, (down, up))| (block.port(&format!("n{k}")), vec![column(*down, true)], vec![column(*up, false)]))
        .collect();
    let m = refusal(block.channel(2000, 4, &nets));
    assert!(m.contains("needs 5 lanes, 1 more than the 4 it was given"), "{m}");
}

#[test]
fn a_tap_that_reaches_stands_its_riser_aside() {
    let column = Rect::new(1000, 0, 1260, 2000);
    assert_eq!(Tap::top(column).riser_x(), 1130);
    assert_eq!(Tap::top(column).reach(-670).riser_x(), 460);
    assert_eq!(Tap::top(column).reach(670).jog(100).riser_x(), 1900);
    assert_eq!(Tap::met3(Point { x: 7, y: 9 }).riser_x(), 7);
}

#[test]
fn a_reset_gate_too_narrow_for_its_outputs_foot_is_refused() {
    let text = design_text();
    for (role, w, legal) in [("pulse inverter, n", "0.42", false), ("pulse inverter, n", "0.95", false), ("NAND, n", "0.42", false), ("pulse inverter, n", "1.5", true)] {
        let old = format!("role = \"{role}\"\ntype = \"nfet\"\nw = 1\n");
        assert!(text.contains(&old));
        let changed = text.replace(&old, &format!("role = \"{role}\"\ntype = \"nfet\"\nw = {w}\n"));
        let result = reset::cell(&Design::parse(&changed).unwrap());
        if legal {
            result.unwrap();
        } else {
            let m = refusal(result);
            assert!(m.contains(&format!("nMOS is {w} um wide, which leaves its output column")), "{m}");
        }
    }
}

#[test]
fn the_resistor_count_is_checked() {
    let text = design_text();
    let two = text.replace("role = \"degeneration\"\nw = 0.69\nl = 36\ncount = 1", "role = \"degeneration\"\nw = 0.69\nl = 36\ncount = 2");
    assert_ne!(two, text);
    assert!(refusal(gm::cell(&Design::parse(&two).unwrap())).contains("resistor 'degeneration' counts 2, and the block draws 1"));
}

#[test]
fn two_capacitors_on_one_bottom_net_still_keep_apart() {
    let cell = Mim::new(2.0, 1, 1).unwrap().bare_cell("c").unwrap();
    let (_, height) = cell.size();
    for (gap, says) in [(500, Some("lie closer than the 0.84 um of capm.2a")), (1000, Some("lie closer than the 1.2 um of capm.2b")), (1200, None)] {
        let mut block = Block::new("two");
        let (c, b) = (block.port("c"), block.port("b"));
        let low = block.place("low", &cell, Point { x: 0, y: 0 }, &[("C", c), ("B", b)]).unwrap();
        let high = block.place("high", &cell, Point { x: 0, y: height + gap }, &[("C", c), ("B", b)]).unwrap();
        let (pad_low, pad_high) = (low.pin("C"), high.pin("C"));
        block.wire(Layer::Met3, Rect::new(pad_low.x0, pad_low.y0, pad_low.x1, pad_high.y1), c);
        let (plate_low, plate_high) = (low.pin("B"), high.pin("B"));
        block.wire(Layer::Met3, Rect::new(plate_low.x0 - 400, plate_low.y0, plate_low.x0, plate_high.y1), b);
        block.label(Layer::Met3, pad_low, c);
        block.label(Layer::Met3, plate_low, b);
        match (block.finish(), says) {
            (Ok(_), None) => {}
            (Err(Error::Illegal(m)), Some(says)) => assert!(m.contains(says), "gap {gap}: {m}"),
            (other, _) => panic!("gap {gap}: {:?}", other.map(|c| c.size())),
        }
    }
}

#[test]
fn a_lane_that_a_net_skips_is_left_for_the_next() {
    // a comes down where b goes up, so a lies two lanes over b, and c takes the lane between
    let column = |x: i64, high: bool| if high { Tap::at_y(Rect::new(x, 9000, x + 260, 10_000), 9000) } else { Tap::top(Rect::new(x, 0, x + 260, 1000)) };
    for order in [[0, 1, 2], [1, 0, 2], [2, 1, 0]] {
        let mut block = Block::new("gap");
        let (a, b, c) = (block.port("a"), block.port("b"), block.port("c"));
        let all = [(b, vec![column(-9000, true)], vec![column(300, false)]), (a, vec![column(0, true)], vec![column(9000, false)]), (c, vec![column(20_000, true)], vec![column(30_000, false)])];
        let nets: Vec<_> = order.iter().map(|k| all[*k].clone()).collect();
        block.channel(2000, 3, &nets).unwrap();
        let lane = |net| block.layout.on(Layer::Met2).filter(|s| s.net == Some(net) && s.rect.width() > 5000).map(|s| s.rect.center().y).next().unwrap();
        assert_eq!(lane(a) - lane(b), 2 * cotile::block::LANE_PITCH, "{order:?}");
        assert!(lane(c) != lane(a) && lane(c) != lane(b), "{order:?}");
    }
}
