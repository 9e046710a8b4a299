use std::collections::HashMap;

use cotile::geom::{bbox, Rect};
use cotile::netlist::MosKind;
use cotile::primitives::mim::{PLANE_MARGIN, SHIELD_GAP, SHIELD_RING};
use cotile::primitives::trim::{centroid_offset, placement};
use cotile::primitives::{Function, Gate, GuardRing, Mim, Mirror, Mos, Pair, PolyResistor, RingKind, Slot, Strap, TrimArray};
use cotile::tech::rules::{CAPM_2A, CAPM_3, M4_5AB};
use cotile::tech::Layer;
use cotile::{Cell, Error};
use gds21::{GdsElement, GdsLibrary};

/// Shapes per layer and labels, read back from the GDS bytes that the cell writes.
struct Gds {
    shapes: HashMap<Layer, Vec<Rect>>,
    labels: Vec<(String, (i16, i16), (i64, i64))>,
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
                labels.push((t.string.clone(), (t.layer, t.texttype), (t.xy.x as i64, t.xy.y as i64)));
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
    let cell = Mos::new(MosKind::N, 2.0, 1.0, 4).unwrap().cell("n4").unwrap();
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
    let cell = Mos::new(MosKind::P, 0.42, 0.5, 1).unwrap().cell("p1").unwrap();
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
    let cell = Mos::new(MosKind::N, 0.42, 0.5, 1).unwrap().cell("n1").unwrap();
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
    let mut names: Vec<&str> = gds.labels.iter().map(|(n, _, _)| n.as_str()).collect();
    names.sort();
    assert_eq!(names, ["B", "D", "G", "S"]);
    assert!(gds.labels.iter().all(|(_, l, _)| *l == (68, 5)), "ports are labelled on met1");
}

#[test]
fn multi_finger_gates_share_diffusion() {
    let cell = Mos::new(MosKind::P, 2.0, 1.0, 3).unwrap().cell("p3").unwrap();
    let gds = read_back(&cell);
    assert_eq!(gds.shapes[&Layer::Diff].len(), 1);
    let poly = &gds.shapes[&Layer::Poly];
    assert_eq!(poly.len(), 3);
    assert!(poly.iter().all(|p| p.width() == 1000));
}

#[test]
fn mirror_ratio_and_dummies() {
    let unit = Mos::new(MosKind::N, 2.0, 4.0, 2).unwrap();
    let cell = Mirror::new(unit, 1, 4).unwrap().cell("m14").unwrap();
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
    let cell = Pair::new(MosKind::P, 2.0, 1.0, 2).unwrap().cell("pair").unwrap();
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
        let cell = Pair::new(MosKind::P, 5.0, 2.0, fingers).unwrap().cell("pair").unwrap();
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

        let mut names: Vec<&str> = gds.labels.iter().map(|(n, _, _)| n.as_str()).collect();
        names.sort();
        names.dedup();
        assert_eq!(names, ["DA", "DB", "GA", "GB", "S"]);
        assert!(gds.labels.iter().all(|(_, l, _)| [(67, 5), (68, 5), (69, 5)].contains(l)), "ports are labelled on metal");
    }
}

#[test]
fn rings_are_closed() {
    for kind in [RingKind::PTap, RingKind::NWell] {
        for (w, h) in [(5.0, 5.0), (12.0, 3.0)] {
            let cell = GuardRing::new(kind, w, h).unwrap().cell("ring").unwrap();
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
    let cell = GuardRing::new(RingKind::PTap, 5.0, 5.0).unwrap().cell("ring").unwrap();
    let mut taps = read_back(&cell).shapes[&Layer::Tap].clone();
    let left = taps.iter().position(|r| r.height() > r.width()).unwrap();
    let cut = taps.remove(left);
    taps.push(Rect::new(cut.x0, cut.y0, cut.x1, cut.y0 + 1000));
    taps.push(Rect::new(cut.x0, cut.y0 + 1005, cut.x1, cut.y1));
    assert!(ring_gap(&taps).is_some(), "a 5 nm cut must show");
}

#[test]
fn lef_matches_layout() {
    let cell = Mos::new(MosKind::N, 5.0, 4.0, 2).unwrap().cell("n2").unwrap();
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
    assert!(illegal_message(Mim::new(0.995, 1, 1)).contains("capm.1"));
    assert!(illegal_message(Mim::new(30.005, 1, 1)).contains("30 um"));
    assert!(illegal_message(Mim::new(5.0, 0, 1)).contains("rows = 0"));
    assert!(illegal_message(Mim::new(5.0, 1, 9)).contains("cols = 9"));
    assert!(illegal_message(Mim::new(5.002, 1, 1)).contains("grid"));
    let point = [0.0, 0.0];
    assert!(illegal_message(Strap::new(Layer::Met2, 0.31, point, [5.0, 0.0])).contains("0.32 um"));
    assert!(illegal_message(Strap::new(Layer::Met4, 0.37, point, [5.0, 0.0])).contains("via3"));
    assert!(illegal_message(Strap::new(Layer::Met2, 0.505, point, [5.0, 0.0])).contains("0.01 um"));
    assert!(illegal_message(Strap::new(Layer::Met2, 0.5, point, [5.0, 1.0])).contains("straight"));
    assert!(illegal_message(Strap::new(Layer::Met2, 0.5, point, [0.95, 0.0])).contains("twice the 0.5 um side"));
    assert!(illegal_message(Strap::new(Layer::Met4, 0.38, point, [0.0, 0.97])).contains("twice the 0.49 um side"));
    assert!(illegal_message(Strap::new(Layer::Met5, 2.0, point, [5.0, 0.0])).contains("met1 to met4"));
    assert!(illegal_message(Strap::new(Layer::Met2, 20.01, point, [50.0, 0.0])).contains("over 20 um"));
    // just inside the limits
    assert!(Mos::new(MosKind::N, 0.42, 0.5, 1).is_ok());
    assert!(Mirror::new(unit, 1, 1).is_ok());
    assert!(Mim::new(1.0, 1, 1).is_ok() && Mim::new(30.0, 8, 8).is_ok());
    assert!(Strap::new(Layer::Met1, 0.32, point, [0.0, 0.64]).is_ok());
    assert!(Strap::new(Layer::Met4, 0.38, point, [-0.98, 0.0]).is_ok());
}

#[test]
fn mim_spice_has_one_line_per_unit() {
    let cell = Mim::new(11.0, 2, 2).unwrap().cell("c4").unwrap();
    let spice = cell.spice();
    assert!(spice.contains(".subckt c4 C VSS\n"), "{spice}");
    assert!(!spice.to_lowercase().contains(" m="), "{spice}");
    let devices = spice_devices(&cell);
    assert_eq!(devices.len(), 4);
    for d in &devices {
        assert_eq!(&d[1..], ["C", "VSS", "sky130_fd_pr__cap_mim_m3_1", "w=11", "l=11"], "top plate first");
    }
    assert_eq!(cell.circuit.mim_caps().count(), 4);
    assert_eq!(cell.circuit.mosfets().count(), 0);
    assert_eq!(spice_devices(&Mim::new(3.0, 4, 4).unwrap().cell("c16").unwrap()).len(), 16);
    assert_eq!(spice_devices(&Mim::new(2.5, 1, 3).unwrap().cell("c3").unwrap())[0][4..], ["w=2.5", "l=2.5"]);
}

/// Sorted distinct values, and the steps between them.
fn steps(mut values: Vec<i64>) -> Vec<i64> {
    values.sort();
    values.dedup();
    values.windows(2).map(|p| p[1] - p[0]).collect()
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

#[test]
fn mim_units_sit_at_the_capm_spacing() {
    for (unit, rows, cols) in [(5.0, 1, 1), (11.0, 2, 2), (3.0, 4, 4), (1.0, 2, 3)] {
        let mim = Mim::new(unit, rows, cols).unwrap();
        let gds = read_back(&mim.cell("c").unwrap());
        let capm = &gds.shapes[&Layer::Capm];
        assert_eq!(capm.len(), (rows * cols) as usize);
        assert!(capm.iter().all(|c| c.width() == mim.unit && c.height() == mim.unit));
        let pitch = mim.unit + CAPM_2A.value;
        assert!(steps(capm.iter().map(|c| c.x0).collect()).iter().all(|s| *s == pitch));
        assert!(steps(capm.iter().map(|c| c.y0).collect()).iter().all(|s| *s == pitch));
        for (i, a) in capm.iter().enumerate() {
            for b in &capm[i + 1..] {
                let gap_x = (b.x0 - a.x1).max(a.x0 - b.x1);
                let gap_y = (b.y0 - a.y1).max(a.y0 - b.y1);
                assert!(gap_x.max(gap_y) >= CAPM_2A.value, "{unit} um {rows}x{cols}: {a:?} {b:?}");
            }
        }
        let neighbours = capm.iter().filter(|a| capm.iter().any(|b| b.x0 - a.x1 == CAPM_2A.value && b.y0 == a.y0)).count();
        assert_eq!(neighbours, ((cols - 1) * rows) as usize, "neighbours in a row are exactly capm.2a apart");
    }
}

#[test]
fn mim_bottom_plate_and_shield() {
    for (unit, rows, cols) in [(5.0, 1, 1), (11.0, 2, 2), (3.0, 4, 4), (1.0, 1, 1)] {
        let cell = Mim::new(unit, rows, cols).unwrap().cell("c").unwrap();
        let gds = read_back(&cell);
        let capm = &gds.shapes[&Layer::Capm];
        let array = bbox(capm.iter()).unwrap();

        // one met3 plate under every unit, one met5 plane over them
        let plate = &gds.shapes[&Layer::Met3];
        assert_eq!(plate.len(), 1);
        assert!(capm.iter().all(|c| plate[0].contains(&c.grow(CAPM_3.value))));
        let plane = &gds.shapes[&Layer::Met5];
        assert_eq!(plane.len(), 1);
        assert!(capm.iter().all(|c| plane[0].contains(&c.grow(PLANE_MARGIN))));
        assert!(gds.shapes[&Layer::Via4].iter().all(|v| plane[0].contains(v)));

        // the top plate's met4 touches the array, the ring keeps clear of it
        let (top, ring): (Vec<Rect>, Vec<Rect>) = gds.shapes[&Layer::Met4].iter().partition(|r| touches(r, &array));
        assert!(ring.iter().all(|r| !r.overlaps(&array.grow(SHIELD_GAP - 5))));
        let outer = bbox(ring.iter()).unwrap();
        assert_eq!(outer, plane[0]);
        let mid = outer.grow(-SHIELD_RING / 2);
        let mut walk = Vec::new();
        for x in (mid.x0 + 2..mid.x1).step_by(5) {
            walk.push((x, mid.y0));
        }
        for y in (mid.y0 + 2..mid.y1).step_by(5) {
            walk.push((mid.x1, y));
        }
        for x in (mid.x0 + 3..mid.x1 - 2).rev().step_by(5) {
            walk.push((x, mid.y1));
        }
        for y in (mid.y0 + 3..mid.y1 - 2).rev().step_by(5) {
            walk.push((mid.x0, y));
        }
        let open: Vec<bool> = walk.iter().map(|(x, y)| !covered(&ring, *x, *y)).collect();
        let openings = (0..open.len()).filter(|i| open[*i] && !open[(i + open.len() - 1) % open.len()]).count();
        assert_eq!(openings, 1, "{unit} um {rows}x{cols}: the ring has exactly one gap");

        // C leaves through the gap on met4, clear of the ring
        let exit: Vec<&Rect> = top.iter().filter(|r| r.y0 == outer.y0).collect();
        assert_eq!(exit.len(), 1);
        assert!(walk.iter().zip(&open).all(|((x, y), o)| *o == (exit[0].x0 - M4_5AB.value < *x && *x < exit[0].x1 + M4_5AB.value && *y == mid.y0)));
        let labels: Vec<(&str, (i16, i16))> = gds.labels.iter().map(|(n, l, _)| (n.as_str(), *l)).collect();
        assert_eq!(labels.len(), 2);
        assert!(labels.contains(&("C", (71, 5))) && labels.contains(&("VSS", (71, 5))));
        let (_, _, at) = gds.labels.iter().find(|(n, _, _)| n == "C").unwrap();
        assert!(covered(&[*exit[0]], at.0, at.1) && !covered(&[array], at.0, at.1));

        // via3 to the plate only outside the units, and inside every unit
        let via3 = &gds.shapes[&Layer::Via3];
        assert!(capm.iter().all(|c| via3.iter().any(|v| c.contains(v))));
        assert!(via3.iter().any(|v| ring.iter().any(|r| r.contains(v))), "the ring is tied to the bottom plate");
    }
}

/// The strap's own shape, the square at each end (the start, by the probe, first) and the
/// cut layers found inside each square.
fn strap_ends(cell: &Cell, layer: Layer, width: i64, length: i64) -> [(Rect, Vec<Layer>); 2] {
    let gds = read_back(cell);
    let strap = *gds.shapes[&layer]
        .iter()
        .find(|r| (r.width(), r.height()) == (length + width, width) || (r.width(), r.height()) == (width, length + width))
        .expect("a shape of the strap's length and width");
    let squares = if strap.width() > strap.height() {
        [Rect::new(strap.x0, strap.y0, strap.x0 + width, strap.y1), Rect::new(strap.x1 - width, strap.y0, strap.x1, strap.y1)]
    } else {
        [Rect::new(strap.x0, strap.y0, strap.x1, strap.y0 + width), Rect::new(strap.x0, strap.y1 - width, strap.x1, strap.y1)]
    };
    let tap = bbox(gds.shapes[&Layer::Tap].iter()).unwrap();
    let distance = |r: &Rect| (r.center().x - tap.center().x).abs() + (r.center().y - tap.center().y).abs();
    let [a, b] = squares;
    let (start, end) = if distance(&a) < distance(&b) { (a, b) } else { (b, a) };
    let cuts = |square: &Rect| -> Vec<Layer> {
        [Layer::Via, Layer::Via2, Layer::Via3, Layer::Via4]
            .into_iter()
            .filter(|l| gds.shapes.get(l).is_some_and(|cuts| cuts.iter().any(|c| square.contains(c))))
            .collect()
    };
    for metal in [Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
        if metal <= layer {
            for square in [start, end] {
                assert!(gds.shapes[&metal].iter().any(|r| r.contains(&square)), "{metal:?} under the end of a {layer:?} strap");
            }
        }
    }
    [(start, cuts(&start)), (end, cuts(&end))]
}

#[test]
fn strap_has_a_stack_at_each_end() {
    let cases = [
        ("met1", Layer::Met1, 0.32, [0.0, 8.0], [0.0, 0.0], vec![Layer::Via], vec![]),
        ("met2", Layer::Met2, 0.5, [0.0, 0.0], [10.0, 0.0], vec![Layer::Via], vec![Layer::Via]),
        ("met3", Layer::Met3, 1.0, [0.0, 0.0], [0.0, 20.0], vec![Layer::Via, Layer::Via2], vec![Layer::Via, Layer::Via2]),
        ("met4", Layer::Met4, 2.0, [15.0, 5.0], [0.0, 5.0], vec![Layer::Via, Layer::Via2, Layer::Via3], vec![Layer::Via, Layer::Via2, Layer::Via3]),
    ];
    for (what, layer, width, from, to, at_start, at_end) in cases {
        let strap = Strap::new(layer, width, from, to).unwrap();
        let cell = strap.cell("s").unwrap();
        let [(_, start), (_, end)] = strap_ends(&cell, layer, strap.width, strap.length());
        assert_eq!(start, at_start, "{what} start");
        assert_eq!(end, at_end, "{what} end");
        let gds = read_back(&cell);
        let (_, label, _) = gds.labels.iter().find(|(n, _, _)| n == "A").unwrap();
        assert_eq!(Some(*label), layer.label_gds());
    }
}

#[test]
fn strap_spice_holds_its_probe() {
    let cell = Strap::new(Layer::Met3, 1.0, [0.0, 0.0], [0.0, 20.0]).unwrap().cell("s3").unwrap();
    assert!(cell.spice().contains(".subckt s3 A VSS D\n"));
    let devices = spice_devices(&cell);
    assert_eq!(devices.len(), 1);
    assert_eq!(devices[0][1..], ["D", "A", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", "W=0.42", "L=0.5", "nf=1"]);
    let gds = read_back(&cell);
    let taps: Vec<Rect> = gds.shapes[&Layer::Tap].clone();
    assert_eq!(ring_gap(&taps), None, "the probe's ring is closed");
}

/// The shapes on `layer` that reach into the 0.29 um band inside `outer`, where a ring is drawn.
fn ring_pieces(gds: &Gds, layer: Layer, outer: Rect) -> Vec<Rect> {
    gds.shapes[&layer].iter().copied().filter(|r| outer.contains(r) && !outer.grow(-290).contains(r)).collect()
}

#[test]
fn resistor_spice_and_ports() {
    let cell = PolyResistor::new(0.69, 40.0).unwrap().cell("r40").unwrap();
    let spice = cell.spice();
    assert!(spice.contains(".subckt r40 A B VSS\n"), "{spice}");
    let devices = spice_devices(&cell);
    assert_eq!(devices.len(), 1);
    assert_eq!(devices[0], ["XR0", "A", "B", "VSS", "sky130_fd_pr__res_xhigh_po_0p69", "W=0.69", "L=40"]);
    assert!(!spice.contains("m="), "no multiplier");
    for (w, model) in [(0.35, "0p35"), (1.41, "1p41"), (2.85, "2p85"), (5.73, "5p73")] {
        let cell = PolyResistor::new(w, 5.0).unwrap().cell("r").unwrap();
        assert!(cell.spice().contains(&format!("sky130_fd_pr__res_xhigh_po_{model} W={w} L=5\n")));
    }
}

#[test]
fn resistor_layers_and_body() {
    for (w, l) in [(0.69, 40.0), (0.35, 2.0), (1.41, 10.0), (5.73, 0.51)] {
        let (w_nm, l_nm) = ((w * 1000.0_f64).round() as i64, (l * 1000.0_f64).round() as i64);
        let cell = PolyResistor::new(w, l).unwrap().cell("r").unwrap();
        let gds = read_back(&cell);
        for layer in [Layer::Poly, Layer::PolyRes, Layer::Urpm, Layer::Psdm, Layer::Npc, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Tap, Layer::Hvi] {
            assert!(gds.shapes.contains_key(&layer), "{w}x{l}: {layer:?} missing");
        }
        for layer in [Layer::Rpm, Layer::Diff, Layer::Nwell, Layer::Nsdm, Layer::Hvntm] {
            assert!(!gds.shapes.contains_key(&layer), "{w}x{l}: res_xhigh_po draws no {layer:?}");
        }

        // the marker is exactly the body, and the poly runs on into both heads
        let marker = &gds.shapes[&Layer::PolyRes];
        assert_eq!(marker.len(), 1);
        assert_eq!((marker[0].width(), marker[0].height()), (l_nm, w_nm));
        let poly = gds.shapes[&Layer::Poly][0];
        assert_eq!(poly.height(), w_nm);
        assert!(poly.grow_xy(-2000, 0).contains(&marker[0]), "a head of at least 2 um at each end");
        let urpm = gds.shapes[&Layer::Urpm][0];
        assert!(urpm.grow(-200).contains(&poly) && urpm.height() >= 1270, "urpm around all the poly");
        assert!(gds.shapes[&Layer::Npc][0].grow(-95).contains(&poly));

        // slotted contacts only in the heads, none on the body
        for slot in &gds.shapes[&Layer::Licon] {
            if poly.contains(slot) {
                assert_eq!((slot.width(), slot.height()), (2000, 190), "licon.1b and licon.1c slots");
                assert!(!slot.overlaps(&marker[0]));
            }
        }
        let body_metal = |layer| gds.shapes[&layer].iter().any(|r: &Rect| r.overlaps(&marker[0].grow_xy(-100, 0)));
        assert!(!body_metal(Layer::Li) && !body_metal(Layer::Met1), "nothing shorts the body");

        // closed p-tap ring at VSS, 0.48 um from the resistor poly
        let taps = &gds.shapes[&Layer::Tap];
        let outer = cotile::geom::bbox(taps.iter()).unwrap();
        for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
            assert_eq!(ring_gap(&ring_pieces(&gds, layer, outer)), None, "{w}x{l} {layer:?} ring has a gap");
        }
        let inner = taps.iter().map(|t| t.y1).filter(|y| *y < poly.y0).max().unwrap();
        assert_eq!(poly.y0 - inner, 480);
        let mut names: Vec<&str> = gds.labels.iter().map(|(n, _, _)| n.as_str()).collect();
        names.sort();
        assert_eq!(names, ["A", "B", "VSS"]);
        assert!(gds.labels.iter().all(|(_, l, _)| *l == (68, 5)), "ports are labelled on met1");
    }
}

#[test]
fn illegal_resistors_are_refused() {
    let m = illegal_message(PolyResistor::new(0.7, 10.0));
    assert!(m.contains("w = 0.7") && m.contains("0.35, 0.69, 1.41, 2.85 and 5.73"), "{m}");
    assert!(illegal_message(PolyResistor::new(0.5, 10.0)).contains("not a res_xhigh_po width"));
    assert!(illegal_message(PolyResistor::new(0.69, 0.0)).contains("l = 0"));
    assert!(illegal_message(PolyResistor::new(0.69, 0.5)).contains("0.51"));
    assert!(illegal_message(PolyResistor::new(0.69, 10.002)).contains("grid"));
    assert!(illegal_message(PolyResistor::new(0.69, 500.0)).contains("over"));
    assert!(PolyResistor::new(0.69, 0.51).is_ok());
}

/// Each device line of a gate as (model, drain, gate, source, bulk, W, L).
fn gate_devices(cell: &Cell) -> Vec<[String; 7]> {
    spice_devices(cell)
        .into_iter()
        .map(|d| [d[5].clone(), d[1].clone(), d[2].clone(), d[3].clone(), d[4].clone(), d[6].clone(), d[7].clone()])
        .collect()
}

const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";

#[test]
fn inverter_spice() {
    let cell = Gate::new(Function::Inv, 1.0, 0.5, 0.42, 2.0).unwrap().cell("inv").unwrap();
    assert!(cell.spice().contains(".subckt inv A Y VDD VSS\n"));
    assert!(!cell.spice().contains("m="));
    let devices = gate_devices(&cell);
    assert_eq!(devices.len(), 2);
    assert_eq!(devices[0], [NFET, "Y", "A", "VSS", "VSS", "W=1", "L=0.5"].map(String::from));
    assert_eq!(devices[1], [PFET, "Y", "A", "VDD", "VDD", "W=0.42", "L=2"].map(String::from));
}

#[test]
fn nand_spice() {
    let cell = Gate::new(Function::Nand2, 1.0, 0.5, 1.0, 0.5).unwrap().cell("nand").unwrap();
    assert!(cell.spice().contains(".subckt nand A B Y VDD VSS\n"));
    let devices = gate_devices(&cell);
    assert_eq!(devices.len(), 4);
    let ends = |d: &[String; 7]| {
        let mut e = [d[1].clone(), d[3].clone()];
        e.sort();
        e
    };

    // series nMOS: A between Y and the stack node, B between the stack node and VSS
    let n: Vec<&[String; 7]> = devices.iter().filter(|d| d[0] == NFET).collect();
    let pa = n.iter().find(|d| d[2] == "A").unwrap();
    let pb = n.iter().find(|d| d[2] == "B").unwrap();
    let stack = ends(pa).into_iter().find(|e| e != "Y").unwrap();
    assert!(ends(pa).contains(&"Y".to_string()));
    assert_eq!(ends(pb), { let mut e = [stack.clone(), "VSS".to_string()]; e.sort(); e });
    assert!(!["A", "B", "Y", "VDD", "VSS"].contains(&stack.as_str()), "the stack node is internal");

    // parallel pMOS from Y to VDD
    for input in ["A", "B"] {
        let p = devices.iter().find(|d| d[0] == PFET && d[2] == input).unwrap();
        assert_eq!(ends(p), ["VDD", "Y"]);
        assert_eq!(p[4], "VDD");
    }
    assert!(devices.iter().all(|d| d[5] == "W=1" && d[6] == "L=0.5"));
}

#[test]
fn gate_layout_rings_and_devices() {
    let cases = [
        (Function::Inv, 1.0, 0.5, 0.42, 2.0),
        (Function::Inv, 0.42, 0.5, 0.84, 0.5),
        (Function::Nand2, 1.0, 0.5, 1.0, 0.5),
        (Function::Nand2, 5.0, 3.0, 0.42, 0.5),
    ];
    for (function, wn, ln, wp, lp) in cases {
        let gate = Gate::new(function, wn, ln, wp, lp).unwrap();
        let cell = gate.cell("g").unwrap();
        let gds = read_back(&cell);
        let well = gds.shapes[&Layer::Nwell][0];

        // every gate stripe crosses a diffusion of its own kind at the drawn W and L
        let fingers = if function == Function::Inv { 1 } else { 2 };
        let diffs = &gds.shapes[&Layer::Diff];
        assert_eq!(diffs.len(), 2);
        for diff in diffs {
            let (w, l) = if well.contains(diff) { (gate.wp, gate.lp) } else { (gate.wn, gate.ln) };
            assert_eq!(diff.height(), w, "{function:?} W");
            let gates: Vec<&Rect> = gds.shapes[&Layer::Poly].iter().filter(|p| p.overlaps(diff)).collect();
            assert_eq!(gates.len(), fingers);
            for p in gates {
                assert_eq!(p.width(), l, "{function:?} L");
                assert!(p.y0 < diff.y0 && p.y1 > diff.y1, "poly crosses the diffusion");
            }
        }
        let pdiff = diffs.iter().find(|d| well.grow(-330).contains(d)).expect("the pMOS in the n-well");
        let ndiff = diffs.iter().find(|d| !well.overlaps(d)).expect("the nMOS out of the n-well");
        assert!(gds.shapes[&Layer::Hvntm].iter().any(|h| h.contains(ndiff)) && !gds.shapes[&Layer::Hvntm].iter().any(|h| h.overlaps(pdiff)));

        // two closed rings: p-tap around the nMOS, n-tap in the well around the pMOS
        let taps = &gds.shapes[&Layer::Tap];
        let (n_taps, p_taps): (Vec<Rect>, Vec<Rect>) = taps.iter().partition(|t| well.contains(t));
        for (ring, diff) in [(&p_taps, ndiff), (&n_taps, pdiff)] {
            assert_eq!(ring.len(), 4);
            assert_eq!(ring_gap(ring), None, "{function:?} ring has a gap");
            assert!(cotile::geom::bbox(ring.iter()).unwrap().grow(-290).contains(diff), "the ring surrounds its device");
        }
        let p_ring = cotile::geom::bbox(p_taps.iter()).unwrap();
        let n_ring = cotile::geom::bbox(n_taps.iter()).unwrap();
        assert!(well.y0 - p_ring.y1 >= 430, "difftap.20");
        for layer in [Layer::Li, Layer::Met1] {
            for outer in [p_ring, n_ring] {
                assert_eq!(ring_gap(&ring_pieces(&gds, layer, outer)), None, "{function:?} {layer:?} ring has a gap");
            }
        }

        let mut names: Vec<&str> = gds.labels.iter().map(|(n, _, _)| n.as_str()).collect();
        names.sort();
        let ports: &[&str] = if function == Function::Inv { &["A", "VDD", "VSS", "Y"] } else { &["A", "B", "VDD", "VSS", "Y"] };
        assert_eq!(names, ports);
        assert!(gds.labels.iter().all(|(_, l, _)| *l == (68, 5)), "ports are labelled on met1");
    }
}

#[test]
fn illegal_gates_are_refused() {
    assert!(illegal_message(Gate::new(Function::Inv, 0.41, 0.5, 1.0, 0.5)).contains("wn = 0.41"));
    assert!(illegal_message(Gate::new(Function::Inv, 1.0, 0.5, 0.3, 0.5)).contains("wp = 0.3"));
    assert!(illegal_message(Gate::new(Function::Nand2, 1.0, 0.45, 1.0, 0.5)).contains("ln = 0.45"));
    assert!(illegal_message(Gate::new(Function::Nand2, 1.0, 0.5, 1.0, 0.0)).contains("lp = 0"));
    assert!(illegal_message(Gate::new(Function::Inv, 1.002, 0.5, 1.0, 0.5)).contains("grid"));
    assert!(illegal_message(Gate::new(Function::Inv, 1.0, 0.5, 25.0, 0.5)).contains("over"));
    assert!(illegal_message(Gate::new(Function::Inv, 1.0, 21.0, 1.0, 0.5)).contains("over"));
    assert!(Gate::new(Function::Nand2, 0.42, 0.5, 0.42, 0.5).is_ok());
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
    let cell = trim.cell("trim").unwrap();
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
        let gds = read_back(&trim.cell("trim").unwrap());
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
    let cell = trim.cell("trim").unwrap();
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
    assert!(gds.labels.iter().all(|(_, l, _)| *l == (68, 5) || *l == (69, 5)), "ports are labelled on met1 or met2");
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

/// The parts of `area` that no tap contact of the GDS reaches within `rule`, taking only the
/// contacts that `keep` passes.
fn out_of_reach(gds: &Gds, area: Rect, rule: cotile::tech::Rule, keep: impl Fn(&Rect) -> bool) -> Vec<Rect> {
    let taps = &gds.shapes[&Layer::Tap];
    let mut open = vec![area];
    for contact in gds.shapes[&Layer::Licon].iter().filter(|c| taps.iter().any(|t| t.overlaps(c)) && keep(c)) {
        let reached = contact.grow(cotile::latchup::reach(rule));
        open = open.iter().flat_map(|part| part.minus(&reached)).collect();
    }
    open
}

#[test]
fn large_rings_carry_tap_strips_for_latch_up() {
    for kind in [RingKind::PTap, RingKind::NWell] {
        let widest = kind.widest_band();
        assert_eq!(widest, 29_710, "twice the reach of a contact 60 nm inside the ring's edge");
        let cases = [(widest, widest, 0), (widest + 5, widest + 5, 1), (widest + 5, widest, 0), (42_505, 50_755, 1), (500_000, 120_000, 4)];
        for (w, h, strips) in cases {
            let ring = GuardRing::new(kind, w as f64 / 1000.0, h as f64 / 1000.0).unwrap();
            let gds = read_back(&ring.cell("ring").unwrap());
            let taps = &gds.shapes[&Layer::Tap];
            assert_eq!(taps.len(), 4 + strips, "{kind:?} {w} x {h}");
            assert_eq!(ring_gap(taps), None, "{kind:?} {w} x {h}: the ring is closed");

            // every point of the inner box is in reach, and the strips are needed for that
            let inner = bbox(taps.iter()).unwrap().grow(-290);
            assert_eq!((inner.width(), inner.height()), (w, h));
            assert_eq!(out_of_reach(&gds, inner, kind.latch_up(), |_| true), vec![], "{kind:?} {w} x {h}");
            let ring_only = out_of_reach(&gds, inner, kind.latch_up(), |c| !inner.contains(c));
            assert_eq!(ring_only.is_empty(), strips == 0, "{kind:?} {w} x {h}");

            assert_eq!(ring.bands().0.len(), strips);
        }
    }
}

#[test]
fn the_probe_stands_in_a_band_of_its_own() {
    let ring = GuardRing::new(RingKind::PTap, 42.505, 50.755).unwrap();
    let (strips, bands) = ring.bands();
    assert_eq!(strips, vec![Rect::new(21_105, 0, 21_395, 50_755)]);
    assert_eq!(bands, vec![Rect::new(0, 0, 21_105, 50_755), Rect::new(21_395, 0, 42_505, 50_755)]);
    let gds = read_back(&ring.cell("ring").unwrap());
    let inner = bbox(gds.shapes[&Layer::Tap].iter()).unwrap().grow(-290);
    let diff = gds.shapes[&Layer::Diff][0].translate(-inner.x0, -inner.y0);
    assert!(bands[1].grow(-380).contains(&diff), "the probe keeps difftap.15b from the strip");
}

fn latch_up_message(cell: cotile::Result<Cell>) -> String {
    illegal_message(cell.map(|c| c.name().to_string()))
}

#[test]
fn rows_beyond_the_latch_up_distance_are_refused() {
    // the widest W that is drawn and the next step on the grid, for each primitive
    let mirror = |kind, w| Mirror::new(Mos::new(kind, w, 4.0, 2).unwrap(), 1, 8).unwrap().cell("m");
    let pair = |w| Pair::new(MosKind::P, w, 1.0, 8).unwrap().cell("p");
    let mos = |w| Mos::new(MosKind::N, w, 1.0, 40).unwrap().cell("n");
    let trim_unit = |w| {
        let cascode = Mos::new(MosKind::P, 2.0, 1.0, 2).unwrap();
        TrimArray::new(Mos::new(MosKind::P, w, 1.0, 1).unwrap(), 1, 32, cascode).unwrap().cell("t")
    };
    let trim_cascode = |w| {
        let unit = Mos::new(MosKind::P, 1.0, 1.0, 1).unwrap();
        TrimArray::new(unit, 8, 8, Mos::new(MosKind::P, w, 1.0, 60).unwrap()).unwrap().cell("t")
    };
    let cases: [(&str, Box<dyn Fn(f64) -> cotile::Result<Cell>>, f64, &str); 6] = [
        ("nfet mirror", Box::new(move |w| mirror(MosKind::N, w)), 28.165, "N-diffusion"),
        ("pfet mirror", Box::new(move |w| mirror(MosKind::P, w)), 28.165, "P-diffusion"),
        ("pair", Box::new(pair), 27.4, "P-diffusion"),
        ("nfet", Box::new(mos), 28.19, "N-diffusion"),
        ("trim unit", Box::new(trim_unit), 26.13, "P-diffusion"),
        ("trim cascode", Box::new(trim_cascode), 28.27, "P-diffusion"),
    ];
    for (what, draw, widest, diffusion) in cases {
        assert!(draw(widest).is_ok(), "{what} at W = {widest} um");
        let m = latch_up_message(draw(widest + 0.005));
        let rule = if diffusion == "N-diffusion" { "over the 15 um of LU.2" } else { "over the 15 um of LU.3" };
        assert!(m.starts_with("illegal size: a point of ") && m.contains(diffusion) && m.contains(rule), "{what}: {m}");
    }
}
