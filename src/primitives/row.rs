//! A row of gate fingers on one diffusion, the common body of the MOS, mirror and pair primitives.
//!
//! Columns of source/drain contacts alternate with gates. Active gates are contacted above the
//! diffusion and joined by an li and met1 bar for each gate net, gates on the upper net get a bar
//! of their own above the first, and dummy gates run down to the source bar and are tied there. Columns on the
//! source net run down to that bar, columns on the gate net (diodes) run up into the gate bar,
//! and every other net with more than one column gets a met2 track between the diffusion and the
//! source bar. A break in place of a gate cuts the diffusion and keeps the column pitch.

use crate::geom::{cut_positions, snap_down, snap_up, Nm, Rect, GRID};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::tech::rules::*;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Gate {
    /// on the row's gate net
    Active,
    /// active, on a net of its own beside the others (the second input of a series stack)
    Input(NetId),
    /// on the upper gate net
    Upper,
    Dummy,
    /// no gate: the diffusion is cut between the two columns
    Break,
}

#[derive(Clone, Debug)]
pub struct RowSpec {
    pub kind: MosKind,
    pub w: Nm,
    pub l: Nm,
    pub gates: Vec<Gate>,
    /// One more column than gates, left to right
    pub columns: Vec<NetId>,
    pub gate_net: NetId,
    pub upper_gate_net: Option<NetId>,
    pub source_net: NetId,
    pub bulk_net: NetId,
}

impl RowSpec {
    /// One minimum thick-oxide gate with its source on the left, the device that gives LVS
    /// something to judge in a cell that has none of its own.
    pub fn probe(kind: MosKind, gate: NetId, source: NetId, drain: NetId, body: NetId) -> RowSpec {
        RowSpec {
            kind,
            w: DIFFTAP_2.value,
            l: POLY_13.value,
            gates: vec![Gate::Active],
            columns: vec![source, drain],
            gate_net: gate,
            upper_gate_net: None,
            source_net: source,
            bulk_net: body,
        }
    }
}

/// What the enclosing cell needs to know of a drawn row.
#[derive(Clone, Debug)]
pub struct Row {
    pub layout: Layout,
    pub diff: Rect,
    pub source_bar: Rect,
    pub gate_bar: Option<Rect>,
    /// the bar of every net on the lower level, in the order of the gates
    pub gate_bars: Vec<(NetId, Rect)>,
    pub upper_bar: Option<Rect>,
    pub columns: Vec<Rect>,
    pub tracks: Vec<(NetId, Rect)>,
}

/// Length of every source/drain region along the channel
pub const SD: Nm = 290;
pub const COLUMN_M1: Nm = VIA_1A.value + 2 * VIA_4A.value;
pub const TRACK: Nm = VIA_1A.value + 2 * M2_4.value;
pub const BAR: Nm = CT_1.value + 2 * M1_5.value;
/// Rise from the gate bar to the upper gate bar: one met1 space between the two
const UPPER_RISE: Nm = LICON_1.value + 2 * M1_4.value + M1_2.value;

// a break is one gate length wide, which always clears the MV diffusion spacing
const _: () = assert!(POLY_13.value >= DIFFTAP_15A.value);

pub fn gate_contact_gap(kind: MosKind) -> Nm {
    match kind {
        MosKind::N => LICON_14.value,
        MosKind::P => LICON_9_PSDM.value,
    }
}

pub fn draw_row(spec: &RowSpec, circuit: &mut Circuit) -> Row {
    let (w, l) = (spec.w, spec.l);
    let n_gates = spec.gates.len();
    assert_eq!(spec.columns.len(), n_gates + 1, "a row has one more column than gates");
    assert!(
        spec.upper_gate_net.map_or(true, |g| !spec.columns.contains(&g)),
        "no column is drawn up to the upper gate bar"
    );
    assert!(spec.upper_gate_net.is_some() || !spec.gates.contains(&Gate::Upper), "an upper gate needs its net");
    let pitch = l + SD;
    let gap = gate_contact_gap(spec.kind);
    let mut lay = Layout::default();

    // diffusion, cut at each break, implant and devices
    let mut start = 0;
    for (i, gate) in spec.gates.iter().enumerate() {
        if *gate == Gate::Break {
            lay.add(Layer::Diff, Rect::new(start as Nm * pitch, 0, i as Nm * pitch + SD, w), None);
            start = i + 1;
        }
    }
    lay.add(Layer::Diff, Rect::new(start as Nm * pitch, 0, n_gates as Nm * pitch + SD, w), None);
    let diff = Rect::new(0, 0, n_gates as Nm * l + (n_gates as Nm + 1) * SD, w);
    let implant = match spec.kind {
        MosKind::N => Layer::Nsdm,
        MosKind::P => Layer::Psdm,
    };
    lay.add(implant, diff.grow(NSDM_5A.value), None);
    if spec.kind == MosKind::N {
        lay.add(Layer::Hvntm, diff.grow(HVNTM_ENC.value), None);
    }
    for (i, gate) in spec.gates.iter().enumerate() {
        let (left, right) = (spec.columns[i], spec.columns[i + 1]);
        let (source, drain) = if right == spec.source_net && left != spec.source_net {
            (right, left)
        } else {
            (left, right)
        };
        let g = match gate {
            Gate::Active => spec.gate_net,
            Gate::Input(net) => *net,
            Gate::Upper => spec.upper_gate_net.expect("checked above"),
            Gate::Dummy => spec.source_net,
            Gate::Break => continue,
        };
        circuit.add_mos(spec.kind, drain, g, source, spec.bulk_net, w, l);
    }

    // source/drain contacts and li columns
    let contacts = ContactColumn::new(w);
    let (li_bottom, li_top) = (contacts.li_bottom, contacts.li_top);
    let column_x = |j: usize| SD / 2 + j as Nm * pitch;
    for (j, net) in spec.columns.iter().enumerate() {
        contacts.draw(&mut lay, column_x(j), *net);
    }

    // gate contacts, li and met1 bars
    let gy0 = w + gap;
    let gy1 = gy0 + LICON_1.value;
    let gate_x = |i: usize| SD + i as Nm * pitch;
    let lower_net = |gate: Gate| match gate {
        Gate::Active => Some(spec.gate_net),
        Gate::Input(net) => Some(net),
        _ => None,
    };
    let mut gate_bars: Vec<(NetId, Rect)> = Vec::new();
    let mut upper_bar = None;
    for (upper, rise) in [(false, 0), (true, UPPER_RISE)] {
        let (y0, y1) = (gy0 + rise, gy1 + rise);
        let on_bar: Vec<usize> = (0..n_gates)
            .filter(|i| if upper { spec.gates[*i] == Gate::Upper } else { lower_net(spec.gates[*i]).is_some() })
            .collect();
        let starts: Vec<Nm> = on_bar.iter().map(|i| gate_x(*i)).collect();
        draw_gate_contacts(&mut lay, &starts, l, y0);
        let (Some(first), Some(last)) = (on_bar.first(), on_bar.last()) else { continue };
        let (x0, x1) = (gate_x(*first), gate_x(*last) + l);
        if upper {
            let net = spec.upper_gate_net.expect("checked above");
            lay.wire(Layer::Li, Rect::new(x0, y0, x1, y1), net);
            let bar = Rect::new(x0, y0 - M1_4.value, x1, y1 + M1_4.value);
            lay.wire(Layer::Met1, bar, net);
            upper_bar = Some(bar);
            continue;
        }
        for i in &on_bar {
            let net = lower_net(spec.gates[*i]).expect("a lower gate");
            let (gx0, gx1) = (gate_x(*i), gate_x(*i) + l);
            match gate_bars.last_mut() {
                Some((last, bar)) if *last == net => bar.x1 = gx1,
                _ => {
                    assert!(gate_bars.iter().all(|(n, _)| *n != net), "the gates of one net sit side by side");
                    gate_bars.push((net, Rect::new(gx0, y0 - M1_4.value, gx1, y1 + M1_4.value)));
                }
            }
        }
        // a diode column just outside either end of the gate net's bar is taken into the bar
        if let (Some(first), Some(last)) = (on_bar.iter().find(|i| spec.gates[**i] == Gate::Active), on_bar.iter().rev().find(|i| spec.gates[**i] == Gate::Active)) {
            if let Some((_, bar)) = gate_bars.iter_mut().find(|(n, _)| *n == spec.gate_net) {
                for j in [*first, last + 1] {
                    if spec.columns[j] == spec.gate_net {
                        let x = column_x(j);
                        bar.x0 = bar.x0.min(x - COLUMN_M1 / 2);
                        bar.x1 = bar.x1.max(x + COLUMN_M1 / 2);
                    }
                }
            }
        }
        for (net, bar) in &gate_bars {
            lay.wire(Layer::Li, Rect::new(bar.x0, y0, bar.x1, y1), *net);
            lay.wire(Layer::Met1, *bar, *net);
        }
    }
    let gate_bar = gate_bars.iter().find(|(n, _)| *n == spec.gate_net).map(|(_, bar)| *bar);

    // met2 tracks for the nets that are neither source nor gate
    let mut track_nets: Vec<NetId> = Vec::new();
    for net in &spec.columns {
        let count = spec.columns.iter().filter(|n| *n == net).count();
        if *net != spec.source_net && *net != spec.gate_net && count > 1 && !track_nets.contains(net) {
            track_nets.push(*net);
        }
    }
    let track_y = |k: usize| li_bottom - TRACK - k as Nm * (TRACK + M2_2.value);
    let mut tracks = Vec::new();
    for (k, net) in track_nets.iter().enumerate() {
        let t = track_y(k);
        let xs: Vec<Nm> = (0..spec.columns.len()).filter(|j| spec.columns[*j] == *net).map(column_x).collect();
        for x in &xs {
            lay.add(Layer::Via, track_via(*x, t), None);
        }
        let x0 = xs[0] - VIA_1A.value / 2 - M2_5.value;
        let x1 = xs[xs.len() - 1] + VIA_1A.value / 2 + M2_5.value;
        let rect = Rect::new(x0, t, x1, t + TRACK);
        lay.wire(Layer::Met2, rect, *net);
        tracks.push((*net, rect));
    }

    // met1 columns and the source bar
    let column_bottom = |net: NetId| -> Nm {
        match track_nets.iter().position(|n| *n == net) {
            Some(k) => track_y(k) + VIA_4A.value - VIA_5A.value,
            None => li_bottom,
        }
    };
    let lowest = spec
        .columns
        .iter()
        .filter(|n| **n != spec.source_net)
        .map(|n| column_bottom(*n))
        .min()
        .unwrap_or(li_bottom);
    let sb1 = (lowest - M1_2.value).min(M1_5.value - gap);
    let sb0 = sb1 - BAR;
    let mut columns = Vec::new();
    for (j, net) in spec.columns.iter().enumerate() {
        let x = column_x(j);
        let top = if *net == spec.gate_net && gate_bar.is_some() { gy1 + M1_4.value } else { li_top };
        let bottom = if *net == spec.source_net { sb0 } else { column_bottom(*net) };
        let rect = Rect::new(x - COLUMN_M1 / 2, bottom, x + COLUMN_M1 / 2, top);
        lay.wire(Layer::Met1, rect, *net);
        columns.push(rect);
    }
    let source_bar = Rect::new(columns[0].x0, sb0, columns[columns.len() - 1].x1, sb1);
    lay.wire(Layer::Met1, source_bar, spec.source_net);

    // dummy gates, tied down to the source bar
    for (i, gate) in spec.gates.iter().enumerate() {
        if *gate == Gate::Dummy {
            draw_dummy_tie(&mut lay, gate_x(i), l, w, sb0 + M1_5.value, spec.source_net);
        }
    }

    Row { layout: lay, diff, source_bar, gate_bar, gate_bars, upper_bar, columns, tracks }
}

/// The source/drain contacts of one column on a diffusion W high, and the li over them.
#[derive(Clone, Debug)]
pub struct ContactColumn {
    cuts: Vec<Nm>,
    pub li_bottom: Nm,
    pub li_top: Nm,
}

impl ContactColumn {
    pub fn new(w: Nm) -> ContactColumn {
        let cuts = cut_positions(LICON_5C.value, w - LICON_5C.value, LICON_1.value, LICON_1.value + LICON_2.value);
        let li_top = cuts[cuts.len() - 1] + LICON_1.value + LI_5.value;

        // a narrow diffusion has one contact, so the li runs down far enough for li.6, one grid
        // step over its exact area
        let min_li = snap_up(LI_6.value / LI_1.value) + GRID;
        let li_bottom = (cuts[0] - LI_5.value).min(li_top - min_li);
        ContactColumn { cuts, li_bottom, li_top }
    }

    /// Draws the column centred on x.
    pub fn draw(&self, lay: &mut Layout, x: Nm, net: NetId) {
        for y in &self.cuts {
            lay.add(Layer::Licon, Rect::new(x - LICON_1.value / 2, *y, x + LICON_1.value / 2, y + LICON_1.value), None);
        }
        lay.wire(Layer::Li, Rect::new(x - LI_1.value / 2, self.li_bottom, x + LI_1.value / 2, self.li_top), net);
        for y in cut_positions(self.li_bottom + M1_5.value, self.li_top - M1_5.value, CT_1.value, CT_1.value + CT_2.value) {
            lay.add(Layer::Mcon, Rect::new(x - CT_1.value / 2, y, x + CT_1.value / 2, y + CT_1.value), None);
        }
    }
}

/// The via from a met1 column centred on x to a met2 track whose bottom is at `track`
pub fn track_via(x: Nm, track: Nm) -> Rect {
    let y0 = track + VIA_4A.value;
    Rect::new(x - VIA_1A.value / 2, y0, x + VIA_1A.value / 2, y0 + VIA_1A.value)
}

/// Left edge of the contact on a gate that starts at x0 and is L long
fn contact_x(x0: Nm, l: Nm) -> Nm {
    x0 + snap_down((l - LICON_1.value) / 2)
}

/// A contact at y0 on each gate that starts at one of `starts`, with the gate's poly from under
/// the diffusion up over it, and one npc over all the contacts.
pub fn draw_gate_contacts(lay: &mut Layout, starts: &[Nm], l: Nm, y0: Nm) {
    let y1 = y0 + LICON_1.value;
    for x0 in starts {
        let lx0 = contact_x(*x0, l);
        let contact = Rect::new(lx0, y0, lx0 + LICON_1.value, y1);
        lay.add(Layer::Poly, Rect::new(*x0, -POLY_8.value, x0 + l, y1 + LICON_8A.value), None);
        lay.add(Layer::Licon, contact, None);
        lay.add(Layer::Mcon, contact, None);
    }
    let (Some(first), Some(last)) = (starts.first(), starts.last()) else { return };
    let pad = contact_x(0, l);
    let npc = Rect::new(first + pad, y0, last + l - pad, y1).grow(LICON_15.value);
    lay.add(Layer::Npc, npc, None);
}

/// A dummy gate that starts at x0, run down from a diffusion W high to a contact at y0 and
/// tied there on li to `net`.
pub fn draw_dummy_tie(lay: &mut Layout, x0: Nm, l: Nm, w: Nm, y0: Nm, net: NetId) {
    let lx0 = contact_x(x0, l);
    let contact = Rect::new(lx0, y0, lx0 + LICON_1.value, y0 + LICON_1.value);
    lay.add(Layer::Poly, Rect::new(x0, y0 - LICON_8A.value, x0 + l, w + POLY_8.value), None);
    lay.add(Layer::Licon, contact, None);
    lay.add(Layer::Mcon, contact, None);
    lay.add(Layer::Npc, contact.grow(LICON_15.value), None);
    lay.wire(Layer::Li, Rect::new(x0, y0, x0 + l, y0 + LICON_1.value), net);
}
