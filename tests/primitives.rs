use std::collections::HashMap;

use cotile::geom::Rect;
use cotile::netlist::MosKind;
use cotile::primitives::{GuardRing, Mirror, Mos, Pair, RingKind};
use cotile::tech::Layer;
use cotile::{Cell, Error};
use gds21::{GdsElement, GdsLibrary};

/// Shapes per layer and labels, read back from the GDS bytes that the cell writes.
struct Gds {
    shapes: HashMap<Layer, Vec<Rect>>,
    labels: Vec<(String, (i16, i16))>,
}

fn read_back(cell: &Cell) -> Gds {
    let mut bytes = Vec::new();
    cell.gds().write(&mut bytes).unwrap();
    let lib = GdsLibrary::from_bytes(bytes).unwrap();
    assert_eq!(lib.structs.len(), 1);
    assert_eq!(lib.structs[0].name, cell.name());
    let mut shapes: HashMap<Layer, Vec<Rect>> = HashMap::new();
    let mut labels = Vec::new();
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
            GdsElement::GdsTextElem(t) => labels.push((t.string.clone(), (t.layer, t.texttype))),
            _ => panic!("unexpected element"),
        }
    }
    Gds { shapes, labels }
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
fn pair_spice_holds_both_sides_and_dummies() {
    let cell = Pair::new(MosKind::P, 2.0, 1.0, 2).unwrap().cell("pair");
    let spice = cell.spice();
    assert!(spice.contains(".subckt pair DA GA DB GB S\n"), "{spice}");
    assert!(!spice.to_lowercase().contains("m="));
    let devices = spice_devices(&cell);
    let count = |terminals: [&str; 4]| devices.iter().filter(|d| d[1..5] == terminals).count();
    assert_eq!(count(["DA", "GA", "S", "S"]), 4);
    assert_eq!(count(["DB", "GB", "S", "S"]), 4);
    assert_eq!(count(["S", "S", "S", "S"]), 2);
    assert_eq!(devices.len(), 10);
    for d in &devices {
        assert_eq!(d[5], "sky130_fd_pr__pfet_g5v0d10v5");
        assert_eq!(&d[6..], ["W=2", "L=1", "nf=1"]);
    }
}

/// Gates along the row, read from the poly: a dummy runs down to its tie, and a B gate
/// runs up past the A gate bar to its own.
fn gate_order(gds: &Gds) -> String {
    let mut poly = gds.shapes[&Layer::Poly].clone();
    poly.sort_by_key(|p| p.x0);
    let low = poly.iter().map(|p| p.y0).min().unwrap();
    let a_top = poly.iter().filter(|p| p.y0 > low).map(|p| p.y1).min().unwrap();
    poly.iter().map(|p| if p.y0 == low { 'd' } else if p.y1 == a_top { 'A' } else { 'B' }).collect()
}

#[test]
fn pair_layout_is_abba_in_a_closed_well_ring() {
    for (fingers, order, islands) in [(1, "dABBAd", 3), (2, "dAABBBBAAd", 1)] {
        let cell = Pair::new(MosKind::P, 5.0, 2.0, fingers).unwrap().cell("pair");
        let gds = read_back(&cell);
        assert_eq!(gate_order(&gds), order);
        assert_eq!(gds.shapes[&Layer::Diff].len(), islands, "{fingers} fingers");

        let taps: Vec<Rect> = gds.shapes[&Layer::Tap].iter().copied().filter(|r| r.width() > 2000 || r.height() > 2000).collect();
        assert_eq!(ring_gap(&taps), None, "{fingers} fingers: the n-tap ring has a gap");
        let ring = cotile::geom::bbox(taps.iter()).unwrap();
        let well = &gds.shapes[&Layer::Nwell];
        assert!(well.iter().any(|w| w.grow(-330).contains(&ring)), "n-well must enclose the n-tap by 0.33 um");
        assert_eq!(gds.shapes[&Layer::Hvi], *well, "hvi covers the whole n-well");
        assert!(!gds.shapes.contains_key(&Layer::Hvntm));

        let mut names: Vec<&str> = gds.labels.iter().map(|(n, _)| n.as_str()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names, ["DA", "DB", "GA", "GB", "S"]);
        assert!(gds.labels.iter().all(|(_, l)| [(67, 5), (68, 5), (69, 5)].contains(l)), "ports are labelled on metal");
    }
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
    assert!(illegal_message(Pair::new(MosKind::P, 0.41, 0.5, 1)).contains("W = 0.41"));
    assert!(illegal_message(Pair::new(MosKind::P, 1.0, 0.49, 1)).contains("L = 0.49"));
    assert!(illegal_message(Pair::new(MosKind::P, 1.0, 0.5, 0)).contains("0 fingers"));
    assert!(illegal_message(Pair::new(MosKind::P, 1.003, 0.5, 1)).contains("grid"));
    assert!(matches!(Pair::new(MosKind::N, 5.0, 2.0, 1), Err(Error::Input(m)) if m.contains("pfet only")));
    // just inside the limits
    assert!(Mos::new(MosKind::N, 0.42, 0.5, 1).is_ok());
    assert!(Mirror::new(unit, 1, 1).is_ok());
    assert!(Pair::new(MosKind::P, 0.42, 0.5, 1).is_ok());
}
