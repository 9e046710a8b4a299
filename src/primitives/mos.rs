use crate::error::{illegal, Result};
use crate::geom::{nm_from_um, Nm};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::primitives::ring::{draw_ring, ring_inner_around, RingKind};
use crate::primitives::row::{draw_row, Gate, RowSpec};
use crate::tech::rules::{DIFFTAP_2, POLY_13};
use crate::tech::Layer;
use crate::Cell;

pub const MAX_W: Nm = 100_000;
pub const MAX_L: Nm = 20_000;
pub const MAX_FINGERS: u32 = 100;

/// A thick-oxide MOS (nfet_g5v0d10v5 or pfet_g5v0d10v5): width per finger, length, fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

impl Mos {
    pub fn new(kind: MosKind, w_um: f64, l_um: f64, fingers: u32) -> Result<Mos> {
        let w = nm_from_um("W", w_um)?;
        let l = nm_from_um("L", l_um)?;
        if w < DIFFTAP_2.value {
            return illegal(format!("W = {w_um} um is under the {} minimum of 0.42 um", DIFFTAP_2.name));
        }
        if l < POLY_13.value {
            return illegal(format!("L = {l_um} um is under the {} minimum of 0.5 um for a thick-oxide gate", POLY_13.name));
        }
        if w > MAX_W || l > MAX_L {
            return illegal(format!("W = {w_um} um, L = {l_um} um is outside the model's range (W up to 100 um, L up to 20 um)"));
        }
        if fingers == 0 || fingers > MAX_FINGERS {
            return illegal(format!("{fingers} fingers: a device has 1 to {MAX_FINGERS}"));
        }
        Ok(Mos { kind, w, l, fingers })
    }

    /// A row of this device's kind, W and L, with no upper gate net.
    pub fn row_spec(&self, gates: Vec<Gate>, columns: Vec<NetId>, gate_net: NetId, source_net: NetId, bulk_net: NetId) -> RowSpec {
        RowSpec { kind: self.kind, w: self.w, l: self.l, gates, columns, gate_net, upper_gate_net: None, source_net, bulk_net }
    }

    pub fn ring_kind(&self) -> RingKind {
        match self.kind {
            MosKind::N => RingKind::PTap,
            MosKind::P => RingKind::NWell,
        }
    }

    /// The device alone in its own guard ring, ports D G S B.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let d = circuit.port("D");
        let g = circuit.port("G");
        let s = circuit.port("S");
        let b = circuit.port("B");
        let columns = (0..=self.fingers).map(|j| if j % 2 == 0 { s } else { d }).collect();
        let spec = self.row_spec(vec![Gate::Active; self.fingers as usize], columns, g, s, b);
        let row = draw_row(&spec, &mut circuit);
        let mut layout = Layout::default();
        let inner = ring_inner_around(&row.layout);
        layout.label(Layer::Met1, row.gate_bar.expect("every gate is active"), g);
        layout.label(Layer::Met1, row.source_bar, s);
        layout.label(Layer::Met1, row.columns[1], d);
        layout.extend(row.layout);
        draw_ring(&mut layout, self.ring_kind(), inner, b);
        Cell::new(circuit, layout)
    }
}
