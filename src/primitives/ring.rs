use crate::error::{illegal, Result};
use crate::geom::{cut_positions, nm_from_um, snap_down, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::primitives::row::{draw_row, Row, RowSpec};
use crate::tech::rules::*;
use crate::tech::Layer;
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
    let implant = match kind {
        RingKind::PTap => Layer::Psdm,
        RingKind::NWell => Layer::Nsdm,
    };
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
        if needed.width() > width || needed.height() > height {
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

    /// The probe's row in a circuit of its own, and the inner box that it needs.
    fn probe(&self) -> (Row, Rect) {
        let mut scratch = Circuit::new("probe");
        let spec = probe_spec(self.probe_kind(), &mut scratch, self.kind.net_name());
        let row = draw_row(&spec, &mut scratch);
        let needed = ring_inner_around(&row.layout);
        (row, needed)
    }

    pub fn cell(&self, name: &str) -> Cell {
        let mut circuit = Circuit::new(name);
        let spec = probe_spec(self.probe_kind(), &mut circuit, self.kind.net_name());
        let mut row = draw_row(&spec, &mut circuit);
        let needed = ring_inner_around(&row.layout);
        let inner = Rect::new(0, 0, self.width, self.height);
        let dx = snap_down((inner.width() - needed.width()) / 2) - needed.x0;
        let dy = snap_down((inner.height() - needed.height()) / 2) - needed.y0;
        row.layout.translate(dx, dy);
        let mut layout = Layout::default();
        let (d, g, s) = (spec.columns[1], spec.gate_net, spec.source_net);
        layout.label(Layer::Met1, row.columns[1].translate(dx, dy), d);
        layout.label(Layer::Met1, row.gate_bar.expect("the probe gate is active").translate(dx, dy), g);
        layout.label(Layer::Met1, row.source_bar.translate(dx, dy), s);
        layout.extend(row.layout);
        draw_ring(&mut layout, self.kind, inner, spec.bulk_net);
        let mut cell = Cell { circuit, layout };
        cell.normalize();
        cell
    }
}

fn probe_spec(kind: MosKind, circuit: &mut Circuit, body: &str) -> RowSpec {
    let d = circuit.port("D");
    let g = circuit.port("G");
    let s = circuit.port("S");
    let b = circuit.port(body);
    RowSpec::probe(kind, g, s, d, b)
}
