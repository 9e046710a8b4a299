use crate::error::{illegal, Result};
use crate::geom::Nm;
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::primitives::mos::Mos;
use crate::primitives::ring::{close_ring, draw_ring, ring_inner_around, RingKind};
use crate::primitives::row::{draw_row, Gate, RowSpec};
use crate::tech::Layer;
use crate::Cell;

/// What stands at one gate position of a device row.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Slot {
    /// an active gate on this net
    On(String),
    /// a gate tied to the row's source net
    Dummy,
    /// no gate: the diffusion is cut
    Break,
}

impl Slot {
    pub fn on(net: &str) -> Slot {
        Slot::On(net.to_string())
    }
}

/// A row of thick-oxide devices of one W and L on named nets, in a guard ring on the body net:
/// the small devices of a block that need no array of their own (switches, cascodes, a mirror
/// load). Columns sit between the slots, one more than slots. Every net of the row is a port
/// and is labelled: a gate net on its met1 bar, a net of several columns on its met2 track, any
/// other net on its met1 column.
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceRow {
    pub kind: MosKind,
    pub w: Nm,
    pub l: Nm,
    pub slots: Vec<Slot>,
    pub columns: Vec<String>,
    pub source: String,
    pub body: String,
}

impl DeviceRow {
    pub fn new(kind: MosKind, w_um: f64, l_um: f64, slots: Vec<Slot>, columns: &[&str], source: &str, body: &str) -> Result<DeviceRow> {
        let unit = Mos::new(kind, w_um, l_um, 1)?;
        if slots.is_empty() || columns.len() != slots.len() + 1 {
            return illegal(format!("a row of {} slots needs {} columns, not {}", slots.len(), slots.len() + 1, columns.len()));
        }
        let gate_nets: Vec<&String> = slots.iter().filter_map(|s| if let Slot::On(n) = s { Some(n) } else { None }).collect();
        if gate_nets.is_empty() {
            return illegal("a device row needs an active gate");
        }
        for (i, net) in gate_nets.iter().enumerate() {
            if gate_nets[i + 1..].iter().skip_while(|n| *n == net).any(|n| *n == *net) {
                return illegal(format!("the gates on {net} must stand side by side, breaks and dummies aside"));
            }
        }
        // a gate net's column must be a diode that the row can draw: beside or between the
        // gates of the row's first gate net
        let on: Vec<usize> = slots.iter().enumerate().filter(|(_, s)| **s == Slot::On(gate_nets[0].clone())).map(|(i, _)| i).collect();
        for (j, column) in columns.iter().enumerate() {
            if !gate_nets.iter().any(|n| n == column) {
                continue;
            }
            if *column != gate_nets[0].as_str() {
                return illegal(format!("column {j} is on {column}, and only the first gate net, {}, can have a diode column", gate_nets[0]));
            }
            if j < on[0] || j > on[on.len() - 1] + 1 {
                return illegal(format!("column {j} on {column} stands beside none of its gates"));
            }
        }
        Ok(DeviceRow { kind, w: unit.w, l: unit.l, slots, columns: columns.iter().map(|c| c.to_string()).collect(), source: source.into(), body: body.into() })
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let mut gate_net: Option<NetId> = None;
        let mut gates = Vec::new();
        let mut columns = Vec::new();
        for (i, slot) in self.slots.iter().enumerate() {
            columns.push(circuit.port(&self.columns[i]));
            gates.push(match slot {
                Slot::On(net) => {
                    let id = circuit.port(net);
                    match gate_net {
                        None => {
                            gate_net = Some(id);
                            Gate::Active
                        }
                        Some(g) if g == id => Gate::Active,
                        Some(_) => Gate::Input(id),
                    }
                }
                Slot::Dummy => Gate::Dummy,
                Slot::Break => Gate::Break,
            });
        }
        columns.push(circuit.port(&self.columns[self.slots.len()]));
        let source = circuit.port(&self.source);
        let body = circuit.port(&self.body);
        let spec = RowSpec {
            kind: self.kind,
            w: self.w,
            l: self.l,
            gates,
            columns: columns.clone(),
            gate_net: gate_net.expect("checked in new"),
            upper_gate_net: None,
            source_net: source,
            bulk_net: body,
        };
        let row = draw_row(&spec, &mut circuit);
        let inner = ring_inner_around(&row.layout);
        let ring = match self.kind {
            MosKind::N => RingKind::PTap,
            MosKind::P => RingKind::NWell,
        };

        let mut layout = Layout::default();
        let mut labelled: Vec<NetId> = vec![body];
        for (net, bar) in &row.gate_bars {
            layout.label(Layer::Met1, *bar, *net);
            labelled.push(*net);
        }
        for (net, track) in &row.tracks {
            layout.label(Layer::Met2, *track, *net);
            labelled.push(*net);
        }
        if source != body {
            layout.label(Layer::Met1, row.source_bar, source);
            labelled.push(source);
        }
        for (j, net) in columns.iter().enumerate() {
            if !labelled.contains(net) {
                layout.label(Layer::Met1, row.columns[j], *net);
                labelled.push(*net);
            }
        }
        if source == body {
            close_ring(&mut layout, row.layout, ring, inner, row.source_bar, body);
        } else {
            layout.extend(row.layout);
            draw_ring(&mut layout, ring, inner, body);
        }
        Cell::new(circuit, layout)
    }
}
