use std::path::Path;

use cotile::block::{Block, Tap, WELL_GAP};
use cotile::blocks::{comp, cs, trim};
use cotile::design::Design;
use cotile::geom::{Point, Rect};
use cotile::netlist::{Device, MosKind};
use cotile::primitives::device_row::Slot;
use cotile::primitives::trim::{centroid_offset, placement_with};
use cotile::primitives::{DeviceRow, Mos, TrimArray};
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
    let row = DeviceRow::new(MosKind::P, 1.0, 0.5, vec![on("a"), Slot::Break, on("a")], &["s", "x", "y", "s"], "s", "vdd").unwrap().cell("r").unwrap();
    assert_eq!(row.circuit.mosfets().count(), 2);
}
