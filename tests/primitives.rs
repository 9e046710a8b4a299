use std::collections::HashMap;

use cotile::geom::Rect;
use cotile::netlist::MosKind;
use cotile::primitives::trim::{centroid_offset, placement};
use cotile::primitives::{GuardRing, Mirror, Mos, RingKind, Slot, TrimArray};
use cotile::tech::Layer;
use cotile::{Cell, Error};
use gds21::{GdsElement, GdsLibrary};

/// Shapes per layer and labels, read back from the GDS bytes that the cell writes.
struct Gds {
    shapes: HashMap<Layer, Vec<Rect>>,
    labels: Vec<(String, (i16, i16))>,
    /// every label's text and position
    texts: Vec<(String, i64, i64)>,
}

fn read_back(cell: &Cell) -> Gds {
    let mut bytes = Vec::new();
    cell.gds().write(&mut bytes).unwrap();
    let lib = GdsLibrary::from_bytes(bytes).unwrap();
    assert_eq!(lib.structs.len(), 1);
    assert_eq!(lib.structs[0].name, cell.name());
    let mut shapes: HashMap<Layer, Vec<Rect>> = HashMap::new();
    let mut labels = Vec::new();
    let mut texts = Vec::new();
    for e in &lib.structs[0].elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let layer = Layer::from_gds(b.layer, b.datatype).expect("a known layer");
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let r = Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                assert!(r.on_grid(), "{layer:?} {r:?} off the 5 nm grid");
                shapes.entry(layer).or_default().push(r);
            }
            GdsElement::GdsTextElem(t) => {
                labels.push((t.string.clone(), (t.layer, t.texttype)));
                texts.push((t.string.clone(), t.xy.x as i64, t.xy.y as i64));
            }
            _ => panic!("unexpected element"),
        }
    }
    Gds { shapes, labels, texts }
}

fn covered(rects: &[Rect], x: i64, y: i64) -> bool {
    rects.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
}

/// Walks the centre line of the tap ring around the cell and reports any point not on tap.
fn ring_gap(taps: &[Rect]) -> Option<(i64, i64)> {
    let outer = cotile::geom::bbox(taps.iter()).unwrap();
    let mid = 145;
    let (x0, y0, x1, y1) = (outer.x0 + mid, outer.y0 + mid, outer.x1 - mid, outer.y1 - mid);
    let mut points = Vec::new();
    // samples fall between grid lines, so a cut of one grid step cannot hide on an edge
    for x in (x0 + 2..=x1).step_by(5) {
        points.push((x, y0));
        points.push((x, y1));
    }
    for y in (y0 + 2..=y1).step_by(5) {
        points.push((x0, y));
        points.push((x1, y));
    }
    points.into_iter().find(|(x, y)| !covered(taps, *x, *y))
}

fn spice_devices(cell: &Cell) -> Vec<Vec<String>> {
    cell.spice()
        .lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| l.split_whitespace().map(String::from).collect())
        .collect()
}

#[test]
fn nmos_spice_holds_each_finger() {
    let cell = Mos::new(MosKind::N, 2.0, 1.0, 4).unwrap().cell("n4");
    let spice = cell.spice();
    assert!(spice.contains(".subckt n4 D G S B\n"), "{spice}");
    let devices = spice_devices(&cell);
    assert_eq!(devices.len(), 4);
    for d in &devices {
        assert_eq!(d[5], "sky130_fd_pr__nfet_g5v0d10v5");
        assert_eq!(&d[6..], ["W=2", "L=1", "nf=1"]);
        assert_eq!(d[2], "G");
        assert_eq!(d[4], "B");
        let mut sd = [d[1].as_str(), d[3].as_str()];
        sd.sort();
        assert_eq!(sd, ["D", "S"]);
    }
}

#[test]
fn pmos_spice_and_well() {
    let cell = Mos::new(MosKind::P, 0.42, 0.5, 1).unwrap().cell("p1");
    let devices = spice_devices(&cell);
    assert_eq!(devices.len(), 1);
    assert_eq!(devices[0][5], "sky130_fd_pr__pfet_g5v0d10v5");
    assert_eq!(&devices[0][6..8], ["W=0.42", "L=0.5"]);
    let gds = read_back(&cell);
    let well = &gds.shapes[&Layer::Nwell];
    let diff = &gds.shapes[&Layer::Diff][0];
    assert!(well.iter().any(|w| w.grow(-330).contains(diff)), "n-well must enclose the p-diffusion by 0.33 um");
    assert!(!gds.shapes.contains_key(&Layer::Hvntm), "a pMOS has no hvntm");
    assert!(gds.shapes.contains_key(&Layer::Psdm) && gds.shapes.contains_key(&Layer::Nsdm));
}

#[test]
fn nmos_layers_and_thick_oxide() {
    let cell = Mos::new(MosKind::N, 0.42, 0.5, 1).unwrap().cell("n1");
    let gds = read_back(&cell);
    for layer in [Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Nsdm, Layer::Psdm, Layer::Npc, Layer::Hvi, Layer::Hvntm] {
        assert!(gds.shapes.contains_key(&layer), "{layer:?} missing");
    }
    assert!(!gds.shapes.contains_key(&Layer::Nwell));
    let hvi = cotile::geom::bbox(gds.shapes[&Layer::Hvi].iter()).unwrap();
    for layer in [Layer::Diff, Layer::Tap, Layer::Poly] {
        for r in &gds.shapes[&layer] {
            assert!(hvi.contains(r), "{layer:?} outside hvi");
        }
    }
    let diff = gds.shapes[&Layer::Diff][0];
    assert_eq!((diff.width(), diff.height()), (500 + 2 * 290, 420));
    let mut names: Vec<&str> = gds.labels.iter().map(|(n, _)| n.as_str()).collect();
    names.sort();
    assert_eq!(names, ["B", "D", "G", "S"]);
    assert!(gds.labels.iter().all(|(_, l)| *l == (68, 5)), "ports are labelled on met1");
}

#[test]
fn multi_finger_gates_share_diffusion() {
    let cell = Mos::new(MosKind::P, 2.0, 1.0, 3).unwrap().cell("p3");
    let gds = read_back(&cell);
    assert_eq!(gds.shapes[&Layer::Diff].len(), 1);
    let poly = &gds.shapes[&Layer::Poly];
    assert_eq!(poly.len(), 3);
    assert!(poly.iter().all(|p| p.width() == 1000));
}

#[test]
fn mirror_ratio_and_dummies() {
    let unit = Mos::new(MosKind::N, 2.0, 4.0, 2).unwrap();
    let cell = Mirror::new(unit, 1, 4).unwrap().cell("m14");
    assert!(cell.spice().contains(".subckt m14 IN OUT VSS\n"));
    let devices = spice_devices(&cell);
    assert_eq!(devices.len(), 2 * 5 + 2);
    let drains = |net: &str| devices.iter().filter(|d| d[1] == net && d[2] == "IN").count();
    assert_eq!((drains("IN"), drains("OUT")), (2, 8), "1:4 in units of two fingers");
    for end in [&devices[0], &devices[devices.len() - 1]] {
        assert_eq!(&end[1..5], ["VSS", "VSS", "VSS", "VSS"], "a shorted dummy at each row end");
    }

    // the end stripes are the dummies: they run down past the source bar to their tie
    let gds = read_back(&cell);
    let mut poly = gds.shapes[&Layer::Poly].clone();
    poly.sort_by_key(|p| p.x0);
    let low = poly.iter().map(|p| p.y0).min().unwrap();
    assert_eq!(poly.len(), 12);
    assert_eq!(poly[0].y0, low);
    assert_eq!(poly[11].y0, low);
    assert!(poly[1..11].iter().all(|p| p.y0 > low));
    for dummy in [poly[0], poly[11]] {
        assert!(gds.shapes[&Layer::Licon].iter().any(|c| dummy.contains(c) && c.y0 < dummy.y0 + 200), "dummy gate tie");
    }
}

#[test]
fn mirror_pattern_spreads_the_input() {
    let unit = Mos::new(MosKind::N, 2.0, 4.0, 2).unwrap();
    let pattern = |a, b| -> String {
        Mirror::new(unit, a, b).unwrap().pattern().iter().map(|i| if *i { 'A' } else { 'B' }).collect()
    };
    assert_eq!(pattern(1, 2), "BAB");
    assert_eq!(pattern(1, 4), "BBABB");
    assert_eq!(pattern(2, 3), "BABAB");
    assert_eq!(pattern(3, 3).matches('A').count(), 3);
}

#[test]
fn rings_are_closed() {
    for kind in [RingKind::PTap, RingKind::NWell] {
        for (w, h) in [(5.0, 5.0), (12.0, 3.0)] {
            let cell = GuardRing::new(kind, w, h).unwrap().cell("ring");
            let gds = read_back(&cell);
            for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
                let outer: Vec<Rect> = gds.shapes[&layer].iter().copied().filter(|r| r.width() > 2000 || r.height() > 2000).collect();
                assert_eq!(ring_gap(&outer), None, "{kind:?} {w}x{h} {layer:?} ring has a gap");
            }
            let body = kind.net_name();
            assert!(cell.spice().contains(&format!(" D G S {body}\n")));
            assert_eq!(gds.shapes.contains_key(&Layer::Nwell), kind == RingKind::NWell);
        }
    }
}

#[test]
fn ring_gap_is_found() {
    let cell = GuardRing::new(RingKind::PTap, 5.0, 5.0).unwrap().cell("ring");
    let mut taps = read_back(&cell).shapes[&Layer::Tap].clone();
    let left = taps.iter().position(|r| r.height() > r.width()).unwrap();
    let cut = taps.remove(left);
    taps.push(Rect::new(cut.x0, cut.y0, cut.x1, cut.y0 + 1000));
    taps.push(Rect::new(cut.x0, cut.y0 + 1005, cut.x1, cut.y1));
    assert!(ring_gap(&taps).is_some(), "a 5 nm cut must show");
}

#[test]
fn lef_matches_layout() {
    let cell = Mos::new(MosKind::N, 5.0, 4.0, 2).unwrap().cell("n2");
    let lef = cell.lef();
    let mac = &lef.macros[0];
    let pins: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, ["D", "G", "S", "B"]);
    let (w, h) = cell.size();
    let size = mac.size.clone().unwrap();
    assert_eq!(size.0.to_string(), cotile::geom::um_text(w));
    assert_eq!(size.1.to_string(), cotile::geom::um_text(h));
    assert!(mac.obs.is_empty(), "every net of a MOS is a port");
}

fn illegal_message(r: cotile::Result<impl std::fmt::Debug>) -> String {
    match r {
        Err(Error::Illegal(m)) => m,
        other => panic!("expected an illegal-size error, got {other:?}"),
    }
}

#[test]
fn illegal_sizes_are_refused() {
    assert!(illegal_message(Mos::new(MosKind::N, 0.41, 0.5, 1)).contains("W = 0.41"));
    assert!(illegal_message(Mos::new(MosKind::P, 1.0, 0.49, 1)).contains("L = 0.49"));
    assert!(illegal_message(Mos::new(MosKind::N, 1.0, 0.5, 0)).contains("0 fingers"));
    assert!(illegal_message(Mos::new(MosKind::N, 1.003, 0.5, 1)).contains("grid"));
    let unit = Mos::new(MosKind::N, 2.0, 4.0, 2).unwrap();
    assert!(illegal_message(Mirror::new(unit, 0, 2)).contains("zero"));
    assert!(illegal_message(Mirror::new(unit, 1, 0)).contains("zero"));
    let odd = Mos::new(MosKind::N, 2.0, 4.0, 1).unwrap();
    assert!(illegal_message(Mirror::new(odd, 1, 2)).contains("even"));
    assert!(illegal_message(GuardRing::new(RingKind::PTap, 1.0, 1.0)).contains("probe"));
    // just inside the limits
    assert!(Mos::new(MosKind::N, 0.42, 0.5, 1).is_ok());
    assert!(Mirror::new(unit, 1, 1).is_ok());
}

fn oscillator_trim() -> TrimArray {
    let unit = Mos::new(MosKind::P, 1.4, 20.0, 1).unwrap();
    let cascode = Mos::new(MosKind::P, 4.0, 1.0, 5).unwrap();
    TrimArray::new(unit, 46, 10, cascode).unwrap()
}

fn small_trim(always: u32, per_row: u32) -> TrimArray {
    let unit = Mos::new(MosKind::P, 1.0, 1.0, 1).unwrap();
    let cascode = Mos::new(MosKind::P, 2.0, 1.0, 3).unwrap();
    TrimArray::new(unit, always, per_row, cascode).unwrap()
}

#[test]
fn trim_spice_counts_every_unit() {
    let trim = oscillator_trim();
    let cell = trim.cell("trim");
    let spice = cell.spice();
    assert!(spice.contains(".subckt trim VDD PREF D0 D1 D2 D3 D4 SUM PCAS OUT\n"), "{spice}");
    assert!(!spice.to_lowercase().contains("m="), "no multiplier on any line");
    let devices = spice_devices(&cell);
    let units: Vec<&Vec<String>> = devices.iter().filter(|d| d[2] == "PREF").collect();
    for d in &units {
        assert_eq!(&d[3..], ["VDD", "VDD", "sky130_fd_pr__pfet_g5v0d10v5", "W=1.4", "L=20", "nf=1"]);
    }
    let drains = |net: &str| units.iter().filter(|d| d[1] == net).count();
    let counts: Vec<usize> = ["D0", "D1", "D2", "D3", "D4", "SUM"].iter().map(|n| drains(n)).collect();
    assert_eq!(counts, [1, 2, 4, 8, 16, 46]);
    assert_eq!(units.len(), 77);

    let rows = trim.placement().len();
    let spare = rows * 10 - trim.units() as usize;
    let dummies: Vec<&Vec<String>> = devices.iter().filter(|d| d[1..5] == ["VDD", "VDD", "VDD", "VDD"]).collect();
    assert_eq!(dummies.len(), 2 * rows + spare);
    assert!(dummies.iter().all(|d| d[6..] == ["W=1.4", "L=20", "nf=1"]));

    let cascode: Vec<&Vec<String>> = devices.iter().filter(|d| d[2] == "PCAS").collect();
    assert_eq!(cascode.len(), 5);
    for d in &cascode {
        let mut sd = [d[1].as_str(), d[3].as_str()];
        sd.sort();
        assert_eq!(sd, ["OUT", "SUM"]);
        assert_eq!(&d[4..], ["VDD", "sky130_fd_pr__pfet_g5v0d10v5", "W=4", "L=1", "nf=1"]);
    }
    assert_eq!(devices.len(), 77 + dummies.len() + 5);
}

#[test]
fn trim_placement_centroids() {
    for (always, per_row) in [(46, 10), (8, 8), (56, 10), (5, 6), (64, 6), (1, 32)] {
        let rows = placement(always, per_row);
        let mut kinds: Vec<Slot> = (0..5).map(Slot::Group).collect();
        kinds.push(Slot::Always);
        for kind in kinds {
            let (dx, dy) = centroid_offset(&rows, kind);
            assert!(dx.abs() <= 1.0 && dy.abs() <= 1.0, "{kind:?} at ({dx}, {dy}) for n0 {always}, {per_row} a row");
        }
        for row in &rows {
            assert_eq!((row[0], row[row.len() - 1]), (Slot::Dummy, Slot::Dummy));
        }
    }
}

/// The poly of each unit, its diffusion and the net that its drain reaches, traced through the
/// GDS from the drain column's via to the strap's label.
fn traced_units(gds: &Gds) -> Vec<(Rect, Rect, String)> {
    let poly = &gds.shapes[&Layer::Poly];
    let vias = &gds.shapes[&Layer::Via];
    let met2 = &gds.shapes[&Layer::Met2];
    let met1 = &gds.shapes[&Layer::Met1];
    let mut units = Vec::new();
    for d in &gds.shapes[&Layer::Diff] {
        let mut gates: Vec<Rect> = poly.iter().copied().filter(|p| p.overlaps(d)).collect();
        if gates.len() != 2 {
            continue;
        }
        gates.sort_by_key(|p| p.x0);
        for (side, g) in gates.iter().enumerate() {
            if g.y0 != d.y0 - 130 {
                continue;
            }
            let column = if side == 0 { d.x0 + 145 } else { d.x1 - 145 };
            let via = vias
                .iter()
                .filter(|v| v.center().x == column && v.y1 < d.y0)
                .max_by_key(|v| v.y0)
                .expect("a via under the drain column");
            let track = met2.iter().find(|m| m.contains(via)).expect("a track over the via");
            let far = vias.iter().filter(|v| track.contains(v)).min_by_key(|v| v.x0).unwrap();
            let strap = met1.iter().find(|m| m.contains(far) && m.height() > m.width()).expect("a strap under the track's end");
            let name = gds
                .texts
                .iter()
                .find(|(_, x, y)| strap.x0 <= *x && *x <= strap.x1 && strap.y0 <= *y && *y <= strap.y1)
                .map(|(n, _, _)| n.clone())
                .expect("a labelled strap");
            units.push((*g, *d, name));
        }
    }
    units
}

#[test]
fn trim_gds_centroids_from_poly() {
    for (trim, always) in [(oscillator_trim(), 46), (small_trim(56, 10), 56), (small_trim(5, 6), 5)] {
        let gds = read_back(&trim.cell("trim"));
        let units = traced_units(&gds);
        let pairs: Vec<Rect> = gds.shapes[&Layer::Diff].iter().copied().filter(|d| gds.shapes[&Layer::Poly].iter().filter(|p| p.overlaps(d)).count() == 2).collect();
        let array = cotile::geom::bbox(pairs.iter()).unwrap();
        let mut xs: Vec<i64> = pairs.iter().map(|d| d.x0).collect();
        xs.sort();
        xs.dedup();
        let mut ys: Vec<i64> = pairs.iter().map(|d| d.y0).collect();
        ys.sort();
        ys.dedup();
        let pitch = ((xs[1] - xs[0]) as f64 / 2.0, (ys[1] - ys[0]) as f64);
        let centre = ((array.x0 + array.x1) as f64 / 2.0, (array.y0 + array.y1) as f64 / 2.0);
        for (net, count) in [("D0", 1), ("D1", 2), ("D2", 4), ("D3", 8), ("D4", 16), ("SUM", always)] {
            let group: Vec<&(Rect, Rect, String)> = units.iter().filter(|u| u.2 == net).collect();
            assert_eq!(group.len(), count, "{net}");
            let n = count as f64;
            let x = group.iter().map(|(g, _, _)| (g.x0 + g.x1) as f64 / 2.0).sum::<f64>() / n;
            let y = group.iter().map(|(_, d, _)| (d.y0 + d.y1) as f64 / 2.0).sum::<f64>() / n;
            let (dx, dy) = ((x - centre.0) / pitch.0, (y - centre.1) / pitch.1);
            assert!(dx.abs() <= 1.0 && dy.abs() <= 1.0, "{net} centroid off by ({dx:.3}, {dy:.3}) pitches");
        }
        assert_eq!(units.len(), 31 + always as usize);
    }
}

#[test]
fn trim_gds_layers_ring_and_dummies() {
    let trim = small_trim(8, 8);
    let cell = trim.cell("trim");
    let gds = read_back(&cell);

    // thick oxide, well and implants
    assert!(!gds.shapes.contains_key(&Layer::Hvntm), "a pMOS array has no hvntm");
    let hvi = cotile::geom::bbox(gds.shapes[&Layer::Hvi].iter()).unwrap();
    for layer in [Layer::Diff, Layer::Tap, Layer::Poly] {
        assert!(gds.shapes[&layer].iter().all(|r| hvi.contains(r)), "{layer:?} outside hvi");
    }
    let well = &gds.shapes[&Layer::Nwell];
    for d in &gds.shapes[&Layer::Diff] {
        assert!(well.iter().any(|w| w.grow(-330).contains(d)), "n-well must enclose every p-diffusion by 0.33 um");
    }
    for t in &gds.shapes[&Layer::Tap] {
        assert!(well.iter().any(|w| w.grow(-330).contains(t)), "n-well must enclose every n-tap by 0.33 um");
    }

    // the ring: tap, li and met1 closed around the cell, on VDD
    let all_taps = &gds.shapes[&Layer::Tap];
    let outer = cotile::geom::bbox(all_taps.iter()).unwrap();
    let on_edge = |r: &Rect| r.x0 == outer.x0 || r.y0 == outer.y0 || r.x1 == outer.x1 || r.y1 == outer.y1;
    for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
        let ring: Vec<Rect> = gds.shapes[&layer].iter().copied().filter(|r| outer.contains(r) && on_edge(r)).collect();
        assert_eq!(ring_gap(&ring), None, "{layer:?} ring has a gap");
    }
    let vdd = gds.texts.iter().find(|t| t.0 == "VDD").unwrap();
    assert!(all_taps.iter().filter(|t| on_edge(t)).any(|t| t.x0 <= vdd.1 && vdd.1 <= t.x1 && t.y0 <= vdd.2 && vdd.2 <= t.y1));

    // a dummy at both ends of every row: its poly runs down past the tracks to its tie
    let poly = &gds.shapes[&Layer::Poly];
    let mut rows: HashMap<i64, Vec<(Rect, Rect)>> = HashMap::new();
    for d in &gds.shapes[&Layer::Diff] {
        let on: Vec<Rect> = poly.iter().copied().filter(|p| p.overlaps(d)).collect();
        if on.len() == 2 {
            for p in on {
                rows.entry(d.y0).or_default().push((p, *d));
            }
        }
    }
    assert_eq!(rows.len(), trim.placement().len());
    let mut dummies = 0;
    for gates in rows.values_mut() {
        gates.sort_by_key(|(p, _)| p.x0);
        let is_dummy = |(p, d): &(Rect, Rect)| p.y0 < d.y0 - 130;
        assert!(is_dummy(&gates[0]) && is_dummy(&gates[gates.len() - 1]), "a row without its end dummies");
        assert_eq!(gates.len(), 8 + 2);
        dummies += gates.iter().filter(|g| is_dummy(g)).count();
    }
    assert_eq!(dummies, 2 * rows.len() + rows.len() * 8 - 39);

    // ports on metal, in order
    let mut names: Vec<&str> = gds.texts.iter().map(|t| t.0.as_str()).collect();
    names.sort();
    assert_eq!(names, ["D0", "D1", "D2", "D3", "D4", "OUT", "PCAS", "PREF", "SUM", "VDD"]);
    assert!(gds.labels.iter().all(|(_, l)| *l == (68, 5) || *l == (69, 5)), "ports are labelled on met1 or met2");
    let pins: Vec<String> = cell.lef().macros[0].pins.iter().map(|p| p.name.clone()).collect();
    assert_eq!(pins, ["VDD", "PREF", "D0", "D1", "D2", "D3", "D4", "SUM", "PCAS", "OUT"]);
}

#[test]
fn trim_illegal_sizes_are_refused() {
    let unit = Mos::new(MosKind::P, 1.4, 20.0, 1).unwrap();
    let cascode = Mos::new(MosKind::P, 4.0, 1.0, 5).unwrap();
    assert!(illegal_message(TrimArray::new(unit, 0, 10, cascode)).contains("n0 = 0"));
    assert!(illegal_message(TrimArray::new(unit, 65, 10, cascode)).contains("n0 = 65"));
    let small = illegal_message(TrimArray::new(unit, 64, 4, cascode));
    assert!(small.contains("units_per_row = 4 is too small"), "{small}");
    assert!(illegal_message(TrimArray::new(unit, 46, 0, cascode)).contains("units_per_row = 0"));
    assert!(illegal_message(TrimArray::new(unit, 46, 9, cascode)).contains("even"));
    assert!(illegal_message(TrimArray::new(unit, 8, 60, cascode)).contains("more than the 39 units"));
    let nmos = Mos::new(MosKind::N, 1.4, 20.0, 1).unwrap();
    assert!(illegal_message(TrimArray::new(nmos, 46, 10, cascode)).contains("pfet"));
    assert!(illegal_message(Mos::new(MosKind::P, 0.41, 20.0, 1)).contains("W = 0.41"));
    assert!(illegal_message(Mos::new(MosKind::P, 1.4, 0.49, 1)).contains("L = 0.49"));
    assert!(illegal_message(Mos::new(MosKind::P, 1.403, 20.0, 1)).contains("grid"));
    // just inside the limits
    assert!(TrimArray::new(unit, 64, 6, cascode).is_ok());
    assert!(TrimArray::new(unit, 1, 2, cascode).is_ok());
    assert!(TrimArray::new(unit, 1, 32, cascode).is_ok());
}
