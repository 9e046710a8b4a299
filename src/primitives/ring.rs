use crate::error::{illegal, Result};
use crate::geom::{cut_positions, nm_from_um, snap_down, um_text, Nm, Rect, GRID};
use crate::latchup;
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::primitives::row::{draw_row, Row, RowSpec};
use crate::tech::rules::*;
use crate::tech::{Layer, Rule};
use crate::Cell;

/// Width of the ring's tap, li and met1: a contact with 60 nm of tap on either side
pub const RING: Nm = LICON_1.value + 2 * LICON_5C.value;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap in the substrate, tied to VSS
    PTap,
    /// n+ tap in an n-well that also covers the inner box, tied to VDD
    NWell,
}

impl RingKind {
    pub fn net_name(self) -> &'static str {
        match self {
            RingKind::PTap => "VSS",
            RingKind::NWell => "VDD",
        }
    }

    fn implant(self) -> Layer {
        match self {
            RingKind::PTap => Layer::Psdm,
            RingKind::NWell => Layer::Nsdm,
        }
    }

    /// LU.2 for the N-diffusion in a p-tap ring, LU.3 for the P-diffusion in an n-well ring
    pub fn latch_up(self) -> Rule {
        latchup::rule(self == RingKind::NWell)
    }

    /// The widest inner box, or band between two tap strips, whose every point lies within the
    /// latch-up distance of the contacts on one side or the other
    pub fn widest_band(self) -> Nm {
        2 * (latchup::reach(self.latch_up()) - LICON_5C.value)
    }
}

/// Draws a closed ring whose tap starts exactly at the edge of `inner`.
/// Returns the rectangle of its outer edge.
pub fn draw_ring(lay: &mut Layout, kind: RingKind, inner: Rect, net: NetId) -> Rect {
    let outer = inner.grow(RING);
    let strips = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for s in &strips {
        lay.add(Layer::Tap, *s, None);
        lay.wire(Layer::Li, *s, net);
        lay.wire(Layer::Met1, *s, net);
    }

    // contacts keep licon.7 along each strip and clear the corners
    let cut = LICON_1.value;
    let edge = LICON_5C.value;
    let licon_pitch = LICON_1.value + LICON_2.value;
    let mcon_pitch = CT_1.value + CT_2.value;
    let along_x = (outer.x0 + LICON_7.value, outer.x1 - LICON_7.value);
    let along_y = (inner.y0 - edge + LICON_2.value, inner.y1 + edge - LICON_2.value);
    let mcon_x = (outer.x0 + M1_5.value, outer.x1 - M1_5.value);
    let mcon_y = (inner.y0 - edge + CT_2.value, inner.y1 + edge - CT_2.value);
    for (y, _) in [(outer.y0 + edge, 0), (inner.y1 + edge, 1)] {
        for x in cut_positions(along_x.0, along_x.1, cut, licon_pitch) {
            lay.add(Layer::Licon, Rect::new(x, y, x + cut, y + cut), None);
        }
        for x in cut_positions(mcon_x.0, mcon_x.1, cut, mcon_pitch) {
            lay.add(Layer::Mcon, Rect::new(x, y, x + cut, y + cut), None);
        }
    }
    for x in [outer.x0 + edge, inner.x1 + edge] {
        for y in cut_positions(along_y.0, along_y.1, cut, licon_pitch) {
            lay.add(Layer::Licon, Rect::new(x, y, x + cut, y + cut), None);
        }
        for y in cut_positions(mcon_y.0, mcon_y.1, cut, mcon_pitch) {
            lay.add(Layer::Mcon, Rect::new(x, y, x + cut, y + cut), None);
        }
    }

    // implant ring, well and thick-oxide marker
    let implant = kind.implant();
    let imp_out = outer.grow(NSDM_5A.value);
    let imp_in = inner.grow(-NSDM_5A.value);
    for s in [
        Rect::new(imp_out.x0, imp_out.y0, imp_out.x1, imp_in.y0),
        Rect::new(imp_out.x0, imp_in.y1, imp_out.x1, imp_out.y1),
        Rect::new(imp_out.x0, imp_in.y0, imp_in.x0, imp_in.y1),
        Rect::new(imp_in.x1, imp_in.y0, imp_out.x1, imp_in.y1),
    ] {
        lay.add(implant, s, None);
    }
    match kind {
        RingKind::PTap => lay.add(Layer::Hvi, outer.grow(HVI_ENC.value), None),
        RingKind::NWell => {
            let well = outer.grow(DIFFTAP_19.value);
            lay.add(Layer::Nwell, well, None);
            lay.add(Layer::Hvi, well, None);
        }
    }
    lay.label(Layer::Met1, strips[0], net);
    outer
}

/// Draws a tap strip across a ring's inner box, joined to the ring at both ends, with a line of
/// contacts and its implant.
fn draw_strip(lay: &mut Layout, kind: RingKind, strip: Rect, net: NetId) {
    lay.add(Layer::Tap, strip, None);
    lay.wire(Layer::Li, strip, net);
    lay.wire(Layer::Met1, strip, net);
    lay.add(kind.implant(), strip.grow(NSDM_5A.value), None);

    // the contacts end where the ring's side strips end theirs
    let (cut, edge) = (LICON_1.value, LICON_5C.value);
    let upright = strip.height() > strip.width();
    let (start, end, across) = if upright { (strip.y0, strip.y1, strip.x0 + edge) } else { (strip.x0, strip.x1, strip.y0 + edge) };
    for (layer, space, pitch) in [(Layer::Licon, LICON_2.value, LICON_1.value + LICON_2.value), (Layer::Mcon, CT_2.value, CT_1.value + CT_2.value)] {
        for along in cut_positions(start - edge + space, end + edge - space, cut, pitch) {
            let at = if upright { Rect::new(across, along, across + cut, along + cut) } else { Rect::new(along, across, along + cut, across + cut) };
            lay.add(layer, at, None);
        }
    }
}

/// Draws `contents` in a ring around `inner` on `net`, with the contents' source bar run out
/// into the ring's met1 on both sides.
pub fn close_ring(lay: &mut Layout, contents: Layout, kind: RingKind, inner: Rect, bar: Rect, net: NetId) {
    lay.wire(Layer::Met1, Rect::new(inner.x0 - RING / 2, bar.y0, inner.x1 + RING / 2, bar.y1), net);
    lay.extend(contents);
    draw_ring(lay, kind, inner, net);
}

/// The clearance from a row's contents to the ring's inner edge.
pub fn ring_inner_around(lay: &Layout) -> Rect {
    let mut inner: Option<Rect> = None;
    let mut take = |r: Option<Rect>, by: Nm| {
        if let Some(r) = r {
            let g = r.grow(by);
            inner = Some(inner.map_or(g, |i| i.union(&g)));
        }
    };
    take(lay.layer_bbox(Layer::Diff), DIFFTAP_15B.value + 10);
    take(lay.layer_bbox(Layer::Poly), POLY_5.value + 5);
    take(lay.layer_bbox(Layer::Npc), LICON_14.value);
    take(lay.layer_bbox(Layer::Li), LI_3.value);
    take(lay.layer_bbox(Layer::Met1), M1_2.value);
    inner.expect("a ring needs something inside it")
}

/// A guard ring at a given inner size, for the primitive matrix. LVS needs a device to judge,
/// so the ring holds a minimum thick-oxide device at its centre whose body is the ring itself.
/// A box that is wider and taller than [`RingKind::widest_band`] gets tap strips across its
/// shorter side, so that nothing placed inside can lie beyond the latch-up distance.
#[derive(Clone, Debug, PartialEq)]
pub struct GuardRing {
    pub kind: RingKind,
    pub width: Nm,
    pub height: Nm,
}

impl GuardRing {
    pub fn new(kind: RingKind, width_um: f64, height_um: f64) -> Result<GuardRing> {
        let width = nm_from_um("ring inner width", width_um)?;
        let height = nm_from_um("ring inner height", height_um)?;
        if width > 500_000 || height > 500_000 {
            return illegal(format!("ring inner box {width_um} x {height_um} um is over 500 um"));
        }
        let ring = GuardRing { kind, width, height };
        let (_, needed) = ring.probe();
        let room = ring.room();
        if needed.width() > room.width() || needed.height() > room.height() {
            return illegal(format!(
                "ring inner box {width_um} x {height_um} um is under the {} x {} um that its probe device needs",
                um_text(needed.width()),
                um_text(needed.height())
            ));
        }
        Ok(ring)
    }

    fn probe_kind(&self) -> MosKind {
        match self.kind {
            RingKind::PTap => MosKind::N,
            RingKind::NWell => MosKind::P,
        }
    }

    /// The tap strips across the inner box and the bands between them, in the box's own
    /// coordinates, with the strips evenly spaced.
    pub fn bands(&self) -> (Vec<Rect>, Vec<Rect>) {
        let upright = self.width <= self.height;
        let span = if upright { self.width } else { self.height };
        let widest = self.kind.widest_band();
        let count = if span <= widest { 0 } else { (span - widest - 1) / (widest + RING) + 1 };
        let free = (span - count * RING) / GRID;
        let start = |k: Nm| GRID * (free * k / (count + 1)) + k * RING;
        let end = |k: Nm| start(k + 1) - RING;
        let across = |from: Nm, to: Nm| {
            if upright {
                Rect::new(from, 0, to, self.height)
            } else {
                Rect::new(0, from, self.width, to)
            }
        };
        let strips = (0..count).map(|k| across(end(k), start(k + 1))).collect();
        let bands = (0..=count).map(|k| across(start(k), end(k))).collect();
        (strips, bands)
    }

    /// The band that holds the probe: the middle one, or the upper or right one of two.
    fn room(&self) -> Rect {
        let (_, bands) = self.bands();
        bands[bands.len() / 2]
    }

    /// The probe's row in a circuit of its own, and the inner box that it needs.
    fn probe(&self) -> (Row, Rect) {
        let mut scratch = Circuit::new("probe");
        let spec = probe_spec(self.probe_kind(), &mut scratch, self.kind.net_name());
        let row = draw_row(&spec, &mut scratch);
        let needed = ring_inner_around(&row.layout);
        (row, needed)
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let spec = probe_spec(self.probe_kind(), &mut circuit, self.kind.net_name());
        let mut row = draw_row(&spec, &mut circuit);
        let needed = ring_inner_around(&row.layout);
        let inner = Rect::new(0, 0, self.width, self.height);
        let room = self.room();
        let dx = room.x0 + snap_down((room.width() - needed.width()) / 2) - needed.x0;
        let dy = room.y0 + snap_down((room.height() - needed.height()) / 2) - needed.y0;
        row.layout.translate(dx, dy);
        let mut layout = Layout::default();
        let (d, g, s) = (spec.columns[1], spec.gate_net, spec.source_net);
        layout.label(Layer::Met1, row.columns[1].translate(dx, dy), d);
        layout.label(Layer::Met1, row.gate_bar.expect("the probe gate is active").translate(dx, dy), g);
        layout.label(Layer::Met1, row.source_bar.translate(dx, dy), s);
        layout.extend(row.layout);
        draw_ring(&mut layout, self.kind, inner, spec.bulk_net);
        let (strips, _) = self.bands();
        for strip in strips {
            draw_strip(&mut layout, self.kind, strip, spec.bulk_net);
        }
        Cell::new(circuit, layout)
    }
}

fn probe_spec(kind: MosKind, circuit: &mut Circuit, body: &str) -> RowSpec {
    let d = circuit.port("D");
    let g = circuit.port("G");
    let s = circuit.port("S");
    let b = circuit.port(body);
    RowSpec::probe(kind, g, s, d, b)
}
