use crate::error::{illegal, Result};
use crate::geom::{cut_positions, nm_from_um, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::Circuit;
use crate::primitives::ring::{draw_ring, RingKind};
use crate::tech::rules::*;
use crate::tech::{Layer, Rule};
use crate::Cell;

/// The body widths that the kit has a res_xhigh_po model for
pub const WIDTHS: [Rule; 5] = [RPM_1B, RPM_1C, RPM_1D, RPM_1E, RPM_1F];
/// Magic takes 80 nm at each end of the marker as contact and needs the rest to be a legal body,
/// which puts the shortest resistor at 0.51 um rather than the model's 0.5 um.
pub const MIN_L: Nm = PRES_1A.value + 2 * LICON_8A.value;
pub const MAX_L: Nm = 200_000;

/// A straight res_xhigh_po body with a slotted contact head at each end, in a p-tap ring at VSS.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PolyResistor {
    pub w: Nm,
    pub l: Nm,
}

impl PolyResistor {
    pub fn new(w_um: f64, l_um: f64) -> Result<PolyResistor> {
        let w = nm_from_um("w", w_um)?;
        let l = nm_from_um("l", l_um)?;
        if !WIDTHS.iter().any(|r| r.value == w) {
            let list: Vec<String> = WIDTHS.iter().map(|r| um_text(r.value)).collect();
            return illegal(format!(
                "w = {w_um} um is not a res_xhigh_po width: the kit has {} and {} um ({} to {})",
                list[..list.len() - 1].join(", "),
                list[list.len() - 1],
                WIDTHS[0].name,
                WIDTHS[WIDTHS.len() - 1].name
            ));
        }
        if l < MIN_L {
            return illegal(format!(
                "l = {l_um} um is under the {} um body length that Magic reads as a resistor ({})",
                um_text(MIN_L),
                PRES_1A.name
            ));
        }
        if l > MAX_L {
            return illegal(format!("l = {l_um} um is over the {} um of a straight body", um_text(MAX_L)));
        }
        Ok(PolyResistor { w, l })
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let a = circuit.port("A");
        let b = circuit.port("B");
        let vss = circuit.port("VSS");
        circuit.add_resistor(a, b, vss, self.w, self.l);
        let (w, l) = (self.w, self.l);
        let mut layout = Layout::default();

        // body and heads; the marker stops where the contact slots start
        let head = LICON_1C.value + LICON_8A.value;
        let poly = Rect::new(-head, 0, l + head, w);
        layout.add(Layer::Poly, poly, None);
        layout.add(Layer::PolyRes, Rect::new(0, 0, l, w), None);
        layout.add(Layer::Npc, poly.grow(RPM_5.value), None);
        let mut urpm = poly.grow(RPM_3.value);
        if urpm.height() < URPM_1A.value {
            let short = (URPM_1A.value - urpm.height()) / 2;
            urpm = urpm.grow_xy(0, short);
        }
        layout.add(Layer::Urpm, urpm, None);

        // Magic reads all poly in urpm off the marker as contact, and 80 nm into the marker, so
        // li and met1 cover exactly that much
        let slots = cut_positions(LICON_8A.value, w - LICON_8A.value, LICON_1B.value, LICON_1B.value + LICON_2C.value);
        for (net, slot_x, contact) in [
            (a, -LICON_1C.value, Rect::new(-head, 0, LI_5.value, w)),
            (b, l, Rect::new(l - LI_5.value, 0, l + head, w)),
        ] {
            for y in &slots {
                layout.add(Layer::Licon, Rect::new(slot_x, *y, slot_x + LICON_1C.value, y + LICON_1B.value), None);
            }
            layout.wire(Layer::Li, contact, net);
            layout.wire(Layer::Met1, contact, net);
            let pitch = CT_1.value + CT_2.value;
            for x in cut_positions(contact.x0 + M1_5.value, contact.x1 - M1_5.value, CT_1.value, pitch) {
                for y in cut_positions(M1_5.value, w - M1_5.value, CT_1.value, pitch) {
                    layout.add(Layer::Mcon, Rect::new(x, y, x + CT_1.value, y + CT_1.value), None);
                }
            }
            layout.label(Layer::Met1, contact, net);
        }

        // substrate ring, with p+ implant over the whole resistor
        let inner = poly.grow(POLY_9.value);
        layout.add(Layer::Psdm, inner, None);
        draw_ring(&mut layout, RingKind::PTap, inner, vss);
        Cell::new(circuit, layout)
    }
}
