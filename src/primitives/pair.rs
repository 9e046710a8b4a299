use crate::error::{illegal, Error, Result};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind};
use crate::primitives::mos::{self, Mos};
use crate::primitives::ring::{close_ring, ring_inner_around, RingKind};
use crate::primitives::row::{draw_row, Gate, RowSpec};
use crate::tech::Layer;
use crate::Cell;

/// Fingers per unit: each side is two units and stays within one device's finger count
pub const MAX_FINGERS: u32 = mos::MAX_FINGERS / 2;

/// What stands at one gate position of the row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Dummy,
    A,
    B,
    /// the diffusion is cut here
    Break,
}

/// What a source/drain column is wired to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Terminal {
    Source,
    DrainA,
    DrainB,
}

/// A common-centroid pMOS differential pair. Units of the two sides stand in one row in the
/// order A B B A with a shorted dummy gate at each end, inside an n-well ring tied to the
/// common source S.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Pair {
    pub unit: Mos,
}

impl Pair {
    pub fn new(kind: MosKind, w_um: f64, l_um: f64, fingers: u32) -> Result<Pair> {
        if kind != MosKind::P {
            return Err(Error::Input(
                "a pair is drawn for pfet only: its n-well ring is tied to the common source".into(),
            ));
        }
        let unit = Mos::new(kind, w_um, l_um, fingers)?;
        if fingers > MAX_FINGERS {
            return illegal(format!(
                "{fingers} fingers per unit: a pair has 1 to {MAX_FINGERS}, because each side is two units"
            ));
        }
        Ok(Pair { unit })
    }

    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let drain_a = circuit.port("DA");
        let gate_a = circuit.port("GA");
        let drain_b = circuit.port("DB");
        let gate_b = circuit.port("GB");
        let source = circuit.port("S");

        let (slots, terminals) = plan(&order(self.unit.fingers));
        let gates = slots
            .iter()
            .map(|slot| match slot {
                Slot::Dummy => Gate::Dummy,
                Slot::A => Gate::Active,
                Slot::B => Gate::Upper,
                Slot::Break => Gate::Break,
            })
            .collect();
        let columns = terminals
            .iter()
            .map(|t| match t {
                Terminal::Source => source,
                Terminal::DrainA => drain_a,
                Terminal::DrainB => drain_b,
            })
            .collect();
        let spec = RowSpec { upper_gate_net: Some(gate_b), ..self.unit.row_spec(gates, columns, gate_a, source, source) };
        let row = draw_row(&spec, &mut circuit);
        let inner = ring_inner_around(&row.layout);

        let mut layout = Layout::default();
        layout.label(Layer::Met1, row.gate_bar.expect("the pair has A gates"), gate_a);
        layout.label(Layer::Met1, row.upper_bar.expect("the pair has B gates"), gate_b);
        for (net, track) in &row.tracks {
            layout.label(Layer::Met2, *track, *net);
        }

        // the source bar runs out into the ring, which is on S as well
        close_ring(&mut layout, row.layout, RingKind::NWell, inner, row.source_bar, source);
        Cell::new(circuit, layout)
    }
}

/// Gates along the row, left to right: a dummy, the units A B B A of `fingers` each, a dummy.
pub fn order(fingers: u32) -> Vec<Slot> {
    let unit = |side: Slot| std::iter::repeat(side).take(fingers as usize);
    std::iter::once(Slot::Dummy)
        .chain(unit(Slot::A))
        .chain(unit(Slot::B))
        .chain(unit(Slot::B))
        .chain(unit(Slot::A))
        .chain(std::iter::once(Slot::Dummy))
        .collect()
}

/// Columns for an order, and the order with a break wherever a column cannot serve both of
/// its gates. Sources are shared with the neighbour wherever possible. With an even finger
/// count every unit starts and ends on S and the row has no break; with an odd count the drain
/// of A would meet the drain of B, so the diffusion is cut there and each side restarts on its
/// own drain.
pub fn plan(order: &[Slot]) -> (Vec<Slot>, Vec<Terminal>) {
    let mut slots = Vec::new();
    let mut columns = vec![Terminal::Source];
    for slot in order {
        let drain = match slot {
            Slot::A => Terminal::DrainA,
            Slot::B => Terminal::DrainB,
            Slot::Dummy => Terminal::Source,
            Slot::Break => continue,
        };
        let left = *columns.last().unwrap();
        if left != Terminal::Source && left != drain {
            slots.push(Slot::Break);
            columns.push(drain);
        }
        let left = *columns.last().unwrap();
        slots.push(*slot);
        columns.push(if left == Terminal::Source { drain } else { Terminal::Source });
    }
    (slots, columns)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn text(slots: &[Slot]) -> String {
        slots
            .iter()
            .map(|s| match s {
                Slot::Dummy => 'd',
                Slot::A => 'A',
                Slot::B => 'B',
                Slot::Break => '|',
            })
            .collect()
    }

    fn columns_text(columns: &[Terminal]) -> String {
        columns
            .iter()
            .map(|c| match c {
                Terminal::Source => 's',
                Terminal::DrainA => 'a',
                Terminal::DrainB => 'b',
            })
            .collect()
    }

    #[test]
    fn order_is_abba_between_dummies() {
        assert_eq!(text(&order(1)), "dABBAd");
        assert_eq!(text(&order(2)), "dAABBBBAAd");
        assert_eq!(text(&order(3)), "dAAABBBBBBAAAd");
    }

    #[test]
    fn even_fingers_share_every_source() {
        let (slots, columns) = plan(&order(2));
        assert_eq!(text(&slots), "dAABBBBAAd");
        assert_eq!(columns_text(&columns), "ssasbsbsass");
        let (slots, _) = plan(&order(4));
        assert!(!slots.contains(&Slot::Break));
    }

    #[test]
    fn odd_fingers_cut_between_the_sides() {
        let (slots, columns) = plan(&order(1));
        assert_eq!(text(&slots), "dA|BB|Ad");
        assert_eq!(columns_text(&columns), "ssabsbass");
        let (slots, columns) = plan(&order(3));
        assert_eq!(text(&slots), "dAAA|BBBBBB|AAAd");
        assert_eq!(columns_text(&columns), "ssasabsbsbsbasass");
    }

    #[test]
    fn every_gate_sits_between_its_own_columns() {
        for fingers in 1..=6 {
            let (slots, columns) = plan(&order(fingers));
            assert_eq!(columns.len(), slots.len() + 1);
            let reversed: Vec<Slot> = slots.iter().rev().copied().collect();
            assert_eq!(slots, reversed, "{fingers} fingers: the row is mirror-symmetric");
            for (i, slot) in slots.iter().enumerate() {
                let mut pair = [columns[i], columns[i + 1]];
                pair.sort_by_key(|t| *t as u8);
                let expected = match slot {
                    Slot::Dummy => [Terminal::Source, Terminal::Source],
                    Slot::A => [Terminal::Source, Terminal::DrainA],
                    Slot::B => [Terminal::Source, Terminal::DrainB],
                    Slot::Break => continue,
                };
                assert_eq!(pair, expected, "{fingers} fingers, gate {i}");
            }
        }
    }

    #[test]
    fn nfet_and_wide_units_are_refused() {
        assert!(matches!(Pair::new(MosKind::N, 5.0, 2.0, 1), Err(Error::Input(m)) if m.contains("pfet only")));
        assert!(Pair::new(MosKind::P, 5.0, 2.0, MAX_FINGERS).is_ok());
        assert!(matches!(Pair::new(MosKind::P, 5.0, 2.0, MAX_FINGERS + 1), Err(Error::Illegal(_))));
    }
}
