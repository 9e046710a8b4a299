//! Thick-oxide inverter and 2-input NAND, each row in a closed guard ring of its own.

use crate::error::{illegal, Result};
use crate::geom::{nm_from_um, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::primitives::ring::{close_ring, ring_inner_around, RingKind, RING};
use crate::primitives::row::{self, draw_row, RowSpec};
use crate::tech::rules::*;
use crate::tech::{Layer, Rule};
use crate::Cell;

/// Every device is a single finger, so its W is held to a sensible row height.
pub const MAX_W: Nm = 20_000;
pub const MAX_L: Nm = 20_000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Function {
    Inv,
    Nand2,
}

/// An inverter or NAND with its own nMOS (wn, ln) and pMOS (wp, lp) sizes. The nMOS row sits in
/// a p-tap ring at VSS and the pMOS row, mirrored so that the gates face each other, in an n-well
/// ring at VDD above it. The signals cross the rings on met2.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Gate {
    pub function: Function,
    pub wn: Nm,
    pub ln: Nm,
    pub wp: Nm,
    pub lp: Nm,
}

fn size(what: &str, um: f64, min: Rule, max: Nm, note: &str) -> Result<Nm> {
    let nm = nm_from_um(what, um)?;
    if nm < min.value {
        return illegal(format!("{what} = {um} um is under the {} minimum of {} um{note}", min.name, um_text(min.value)));
    }
    if nm > max {
        return illegal(format!("{what} = {um} um is over the {} um of a one-finger gate device", um_text(max)));
    }
    Ok(nm)
}

const VIA: Nm = VIA_1A.value;
const HALF_VIA: Nm = VIA_1A.value / 2;
/// Width of a met2 route that lands on a via
const ROUTE: Nm = VIA_1A.value + 2 * M2_4.value;

impl Gate {
    pub fn new(function: Function, wn_um: f64, ln_um: f64, wp_um: f64, lp_um: f64) -> Result<Gate> {
        let thick = " for a thick-oxide gate";
        Ok(Gate {
            function,
            wn: size("wn", wn_um, DIFFTAP_2, MAX_W, "")?,
            ln: size("ln", ln_um, POLY_13, MAX_L, thick)?,
            wp: size("wp", wp_um, DIFFTAP_2, MAX_W, "")?,
            lp: size("lp", lp_um, POLY_13, MAX_L, thick)?,
        })
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let a = circuit.port("A");
        let b = match self.function {
            Function::Inv => None,
            Function::Nand2 => Some(circuit.port("B")),
        };
        let y = circuit.port("Y");
        let vdd = circuit.port("VDD");
        let vss = circuit.port("VSS");

        // Y takes the first column of both rows. In the NAND the nMOS are in series with A next
        // to Y, and the pMOS share one VDD column.
        let (gates, n_columns, p_columns) = match b {
            None => (vec![row::Gate::Active], vec![y, vss], vec![y, vdd]),
            Some(b) => {
                let stack = circuit.net("stack");
                (vec![row::Gate::Active, row::Gate::Input(b)], vec![y, stack, vss], vec![y, vdd, y])
            }
        };
        let n_spec = RowSpec {
            kind: MosKind::N,
            w: self.wn,
            l: self.ln,
            gates: gates.clone(),
            columns: n_columns,
            gate_net: a,
            upper_gate_net: None,
            source_net: vss,
            bulk_net: vss,
        };
        let p_spec = RowSpec { kind: MosKind::P, w: self.wp, l: self.lp, gates, columns: p_columns, gate_net: a, upper_gate_net: None, source_net: vdd, bulk_net: vdd };
        let pull_down = Half::draw(&n_spec, &mut circuit, y);
        let mut pull_up = Half::draw(&p_spec, &mut circuit, y);

        // stack the rings, the MV n-tap to p-tap spacing apart
        let gap = DIFFTAP_20.value + DIFFTAP_19.value;
        pull_up.flip();
        let n_outer = pull_down.inner.grow(RING);
        pull_up.translate(0, n_outer.y1 + gap + RING - pull_up.inner.y0);

        let mut layout = Layout::default();
        for (half, kind, supply) in [(&pull_down, RingKind::PTap, vss), (&pull_up, RingKind::NWell, vdd)] {
            close_ring(&mut layout, half.layout.clone(), kind, half.inner, half.source_bar, supply);
        }
        // the rings sit closer than hvi.2a allows, so one hvi covers both
        let hvi: Vec<Rect> = layout.on(Layer::Hvi).map(|s| s.rect).collect();
        layout.add(Layer::Hvi, crate::geom::bbox(&hvi).expect("both rings carry hvi"), None);

        // Y runs straight up the first columns, narrow between its landings to clear the gate pads
        let (low, high) = (pull_down.output, pull_up.output);
        layout.wire(Layer::Met2, low, y);
        layout.wire(Layer::Met2, high, y);
        let x0 = pull_down.column.x0;
        layout.wire(Layer::Met2, Rect::new(x0, low.y0, x0 + M2_1.value, high.y1), y);
        layout.label(Layer::Met1, pull_down.column, y);

        // Each gate net jogs between the rings at a level of its own. All nets shift the same
        // way, and the one furthest along that way jogs lowest, so no jog meets another's riser.
        let middle = n_outer.y1 + gap / 2;
        let inputs: Vec<(NetId, Rect, Rect)> =
            pull_down.inputs.iter().zip(&pull_up.inputs).map(|((net, low), (_, high))| (*net, *low, *high)).collect();
        let rightward = inputs.iter().any(|(_, low, high)| high.x0 > low.x0);
        let pitch = ROUTE + M2_2.value;
        let count = inputs.len() as Nm;
        for (k, (net, low, high)) in inputs.iter().enumerate() {
            layout.wire(Layer::Met2, landing(*low), *net);
            layout.wire(Layer::Met2, landing(*high), *net);
            let level = if rightward { count - 1 - k as Nm } else { k as Nm };
            let jog_y = middle - (count - 1) * pitch / 2 + level * pitch - ROUTE / 2;
            let jog = Rect::new(low.x0.min(high.x0) - M2_4.value, jog_y, low.x1.max(high.x1) + M2_4.value, jog_y + ROUTE);
            layout.wire(Layer::Met2, Rect::new(low.x0 - M2_4.value, low.y1, low.x1 + M2_4.value, jog.y1), *net);
            layout.wire(Layer::Met2, Rect::new(high.x0 - M2_4.value, jog.y0, high.x1 + M2_4.value, high.y0), *net);
            if high.x0 != low.x0 {
                layout.wire(Layer::Met2, jog, *net);
            }
        }

        // gate ports on the pull-down pads
        for (net, via) in &pull_down.inputs {
            let pad = pull_down.layout.on(Layer::Met1).find(|s| s.net == Some(*net) && s.rect.contains(via)).expect("a via sits on its pad");
            layout.label(Layer::Met1, pad.rect, *net);
        }

        Cell::new(circuit, layout)
    }
}

/// Met2 around a via, 55 nm at the sides and 85 nm at both ends.
fn landing(via: Rect) -> Rect {
    via.grow_xy(M2_4.value, M2_5.value)
}

/// One row of the gate, with the met2 that the output route ends on and a via on each gate net.
struct Half {
    layout: Layout,
    inner: Rect,
    source_bar: Rect,
    column: Rect,
    output: Rect,
    inputs: Vec<(NetId, Rect)>,
}

impl Half {
    fn draw(spec: &RowSpec, circuit: &mut Circuit, output: NetId) -> Half {
        let row = draw_row(spec, circuit);
        let mut layout = row.layout;
        let mut vias = Vec::new();

        // the output lands on its own met2 track where the row has one, else on a via at the
        // gate end of the first column
        let column = row.columns[0];
        let mut bottom = row.gate_bars[0].1.y0 + VIA_4A.value;
        let output = match row.tracks.iter().find(|(net, _)| *net == output) {
            Some((_, track)) => *track,
            None => {
                let x = column.center().x;
                let top = column.y1 - VIA_5A.value;
                let via = Rect::new(x - HALF_VIA, top - VIA, x + HALF_VIA, top);
                vias.push(via);
                bottom = bottom.max(landing(via).y1 + M2_2.value + M2_5.value);
                landing(via)
            }
        };

        // gate pads grow away from the diffusion until their via's met2 clears the output's
        let mut inputs = Vec::new();
        for (net, bar) in &row.gate_bars {
            let x = bar.center().x;
            let via = Rect::new(x - HALF_VIA, bottom, x + HALF_VIA, bottom + VIA);
            layout.wire(Layer::Met1, Rect::new(bar.x0, bar.y0, bar.x1, via.y1 + VIA_4A.value), *net);
            vias.push(via);
            inputs.push((*net, via));
        }
        for via in &vias {
            layout.add(Layer::Via, *via, None);
        }
        let inner = ring_inner_around(&layout);
        Half { layout, inner, source_bar: row.source_bar, column, output, inputs }
    }

    fn flip(&mut self) {
        self.layout.flip_y();
        self.inner = self.inner.flip_y();
        self.source_bar = self.source_bar.flip_y();
        self.column = self.column.flip_y();
        self.output = self.output.flip_y();
        for (_, via) in &mut self.inputs {
            *via = via.flip_y();
        }
    }

    fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        self.inner = self.inner.translate(dx, dy);
        self.source_bar = self.source_bar.translate(dx, dy);
        self.column = self.column.translate(dx, dy);
        self.output = self.output.translate(dx, dy);
        for (_, via) in &mut self.inputs {
            *via = via.translate(dx, dy);
        }
    }
}
