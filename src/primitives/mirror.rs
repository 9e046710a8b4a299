use crate::error::{illegal, Result};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind};
use crate::primitives::mos::Mos;
use crate::primitives::ring::{close_ring, ring_inner_around};
use crate::primitives::row::{draw_row, Gate};
use crate::tech::Layer;
use crate::Cell;

pub const MAX_UNITS: u32 = 64;

/// A ratioed current mirror: `input` units form the diode on IN, `output` units drive OUT.
/// Every unit is the same device, the units share one diffusion row, and a dummy gate stands
/// at each end of the row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mirror {
    pub unit: Mos,
    pub input: u32,
    pub output: u32,
}

impl Mirror {
    pub fn new(unit: Mos, input: u32, output: u32) -> Result<Mirror> {
        if input == 0 || output == 0 {
            return illegal(format!("ratio {input}:{output} has a zero side"));
        }
        if input + output > MAX_UNITS {
            return illegal(format!("ratio {input}:{output} needs more than {MAX_UNITS} units"));
        }
        if unit.fingers % 2 != 0 {
            return illegal(format!(
                "a mirror unit needs an even finger count so that neighbouring units share a source, not {}",
                unit.fingers
            ));
        }
        Ok(Mirror { unit, input, output })
    }

    /// Order of the units along the row (true = input), input units spread evenly
    /// and the pattern mirror-symmetric where the counts allow.
    pub fn pattern(&self) -> Vec<bool> {
        let n = (self.input + self.output) as usize;
        let mut order = vec![false; n];
        for i in 0..self.input as usize {
            let pos = ((2 * i + 1) * n) / (2 * self.input as usize);
            order[pos.min(n - 1)] = true;
        }
        order
    }

    pub fn supply_name(&self) -> &'static str {
        match self.unit.kind {
            MosKind::N => "VSS",
            MosKind::P => "VDD",
        }
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let input = circuit.port("IN");
        let output = circuit.port("OUT");
        let supply = circuit.port(self.supply_name());

        let mut gates = vec![Gate::Dummy];
        let mut columns = vec![supply, supply];
        for is_input in self.pattern() {
            let drain = if is_input { input } else { output };
            for f in 0..self.unit.fingers {
                gates.push(Gate::Active);
                columns.push(if f % 2 == 0 { drain } else { supply });
            }
        }
        gates.push(Gate::Dummy);
        columns.push(supply);
        let spec = self.unit.row_spec(gates, columns, input, supply, supply);
        let row = draw_row(&spec, &mut circuit);
        let inner = ring_inner_around(&row.layout);
        let mut layout = Layout::default();
        layout.label(Layer::Met1, row.gate_bar.expect("a mirror has active gates"), input);
        let out_column = spec.columns.iter().position(|n| *n == output).expect("an output column");
        layout.label(Layer::Met1, row.columns[out_column], output);

        // the source bar runs out into the ring, which is on the same supply
        close_ring(&mut layout, row.layout, self.unit.ring_kind(), inner, row.source_bar, supply);
        Cell::new(circuit, layout)
    }
}
