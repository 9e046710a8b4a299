use crate::error::{illegal, Result};
use crate::geom::{cut_positions, nm_from_um, um_text, Nm, Point, Rect, GRID};
use crate::layout::Layout;
use crate::netlist::{Circuit, MosKind, NetId};
use crate::primitives::ring::{close_ring, ring_inner_around, RingKind, RING};
use crate::primitives::row::{draw_row, RowSpec};
use crate::tech::rules::*;
use crate::tech::{Layer, Rule};
use crate::Cell;

pub const MAX_WIDTH: Nm = 20_000;
pub const MAX_LENGTH: Nm = 1_000_000;

pub const STRAP_LAYERS: [Layer; 4] = [Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4];

/// A cut layer between two metals, with one enclosure that suits both of them on every side.
struct CutLevel {
    cut: Layer,
    below: Layer,
    above: Layer,
    size: Nm,
    space: Nm,
    enclosure: Nm,
}

const CUTS: [CutLevel; 3] = [
    CutLevel { cut: Layer::Via, below: Layer::Met1, above: Layer::Met2, size: VIA_1A.value, space: VIA_2.value, enclosure: max(VIA_5A.value, M2_5.value) },
    CutLevel { cut: Layer::Via2, below: Layer::Met2, above: Layer::Met3, size: VIA2_1A.value, space: VIA2_2.value, enclosure: max(VIA2_5.value, M3_4.value) },
    CutLevel { cut: Layer::Via3, below: Layer::Met3, above: Layer::Met4, size: VIA3_1.value, space: VIA3_2.value, enclosure: max(VIA3_5.value, M4_3.value) },
];

const fn max(a: Nm, b: Nm) -> Nm {
    if a > b {
        a
    } else {
        b
    }
}

fn width_rule(layer: Layer) -> Rule {
    match layer {
        Layer::Met1 => M1_1,
        Layer::Met2 => M2_1,
        Layer::Met3 => M3_1,
        _ => M4_1,
    }
}

fn area_rule(layer: Layer) -> Rule {
    match layer {
        Layer::Met1 => M1_6,
        Layer::Met2 => M2_6,
        Layer::Met3 => M3_6,
        _ => M4_4A,
    }
}

/// Side of the smallest square pad, on a 10 nm step so that it centres on the grid, that meets
/// the layer's minimum area.
fn area_side(layer: Layer) -> Nm {
    let area = area_rule(layer).value;
    let mut side = 2 * GRID;
    while side * side < area {
        side += 2 * GRID;
    }
    side
}

/// The top of the via stack at the start of the strap: the probe's jumper lands on met2, so a
/// met1 strap gets a via there too.
fn start_top(layer: Layer) -> Layer {
    layer.max(Layer::Met2)
}

/// A straight strap on met1 to met4 with a via stack down to met1 at each end.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Strap {
    pub layer: Layer,
    pub width: Nm,
    pub from: Point,
    pub to: Point,
}

impl Strap {
    pub fn new(layer: Layer, width_um: f64, from_um: [f64; 2], to_um: [f64; 2]) -> Result<Strap> {
        if !STRAP_LAYERS.contains(&layer) {
            return illegal(format!("a strap runs on met1 to met4, not on {}", layer.deck_name()));
        }
        let width = nm_from_um("width", width_um)?;
        let from = Point { x: nm_from_um("from x", from_um[0])?, y: nm_from_um("from y", from_um[1])? };
        let to = Point { x: nm_from_um("to x", to_um[0])?, y: nm_from_um("to y", to_um[1])? };
        if width % (2 * GRID) != 0 {
            return illegal(format!("width = {width_um} um is not a multiple of 0.01 um, so the strap cannot centre on its end points"));
        }
        let needed = min_width(layer);
        if width < needed.0 {
            return illegal(format!("width = {width_um} um is under the {} um that {} needs", um_text(needed.0), needed.1));
        }
        if width > MAX_WIDTH {
            return illegal(format!("width = {width_um} um is over {} um", um_text(MAX_WIDTH)));
        }
        if from.x != to.x && from.y != to.y {
            return illegal(format!(
                "from {:?} to {:?} is neither horizontal nor vertical, and a strap is drawn straight",
                from_um, to_um
            ));
        }
        let strap = Strap { layer, width, from, to };
        if strap.length() < 2 * strap.stack_side() {
            return illegal(format!(
                "a strap {} um long is under twice the {} um side of its end stacks, so they would come too close",
                um_text(strap.length()),
                um_text(strap.stack_side())
            ));
        }
        if strap.length() > MAX_LENGTH {
            return illegal(format!("a strap {} um long is over {} um", um_text(strap.length()), um_text(MAX_LENGTH)));
        }
        Ok(strap)
    }

    pub fn length(&self) -> Nm {
        (self.to.x - self.from.x).abs() + (self.to.y - self.from.y).abs()
    }

    /// Side of the largest pad in the end stacks: the width, or more where a metal's minimum
    /// area needs it.
    pub fn stack_side(&self) -> Nm {
        let below = STRAP_LAYERS.iter().filter(|m| **m != self.layer && **m <= start_top(self.layer));
        below.map(|m| area_side(*m)).fold(self.width, Nm::max)
    }

    /// Quarter turns, anticlockwise, from a strap that runs along +x.
    fn turns(&self) -> u32 {
        match (self.to.x - self.from.x, self.to.y - self.from.y) {
            (dx, _) if dx > 0 => 0,
            (_, dy) if dy > 0 => 1,
            (dx, _) if dx < 0 => 2,
            _ => 3,
        }
    }

    /// The strap with its stacks, and a minimum nfet_g5v0d10v5 in a p-tap ring whose gate is
    /// the strap's net, because LVS needs a device to judge. Ports A, VSS and D (the probe's
    /// drain). The strap is drawn along +x and then turned to its direction.
    pub fn cell(&self, name: &str) -> Result<Cell> {
        let mut circuit = Circuit::new(name);
        let a = circuit.port("A");
        let vss = circuit.port("VSS");
        let d = circuit.port("D");
        let (w, length) = (self.width, self.length());
        let mut layout = Layout::default();

        // strap and end stacks
        let strap = Rect::new(-w / 2, -w / 2, length + w / 2, w / 2);
        layout.wire(self.layer, strap, a);
        layout.label(self.layer, strap, a);
        let start = draw_stack(&mut layout, Point { x: 0, y: 0 }, w, start_top(self.layer), self.layer, a);
        draw_stack(&mut layout, Point { x: length, y: 0 }, w, self.layer, self.layer, a);

        // probe device with a via1 landing on its gate bar
        let spec = RowSpec::probe(MosKind::N, a, vss, d, vss);
        let mut row = draw_row(&spec, &mut circuit);
        let bar = row.gate_bar.expect("the probe gate is active");
        let side = VIA_1A.value + 2 * CUTS[0].enclosure;
        let lx0 = bar.center().x - side / 2;
        let landing = Rect::new(lx0, bar.y0, lx0 + side, bar.y0 + side);
        row.layout.wire(Layer::Met1, landing, a);
        row.layout.wire(Layer::Met2, landing, a);
        let e = CUTS[0].enclosure;
        row.layout.add(Layer::Via, Rect::new(landing.x0 + e, landing.y0 + e, landing.x1 - e, landing.y1 - e), None);
        let inner = ring_inner_around(&row.layout);
        let outer = inner.grow(RING);

        // the ring clears the start stack by the wide-met1 spacing, level with the landing
        let dx = start.x0 - M1_3AB.value - outer.x1;
        let dy = -landing.center().y;
        let mut probe = Layout::default();
        probe.label(Layer::Met1, row.columns[1], d);
        close_ring(&mut probe, row.layout, RingKind::PTap, inner, row.source_bar, vss);
        probe.translate(dx, dy);
        layout.extend(probe);

        // met2 jumper from the landing over the ring to the start stack
        let landing = landing.translate(dx, dy);
        layout.wire(Layer::Met2, Rect::new(landing.x0, landing.y0, 0, landing.y1), a);

        for _ in 0..self.turns() {
            turn(&mut layout);
        }
        Cell::new(circuit, layout)
    }
}

/// The narrowest strap on a layer, and what sets it.
pub fn min_width(layer: Layer) -> (Nm, String) {
    let mut needed = (width_rule(layer).value, width_rule(layer).name.to_string());
    for level in CUTS.iter().filter(|c| c.above <= start_top(layer)) {
        let w = level.size + 2 * level.enclosure;
        if w > needed.0 {
            needed = (w, format!("a {} cut with {} um of metal around it", level.cut.deck_name(), um_text(level.enclosure)));
        }
    }
    needed
}

/// Draws the vias from `top` down to met1 at `at`, with cuts in the strap's own square of side
/// `w` and a pad on every metal but the strap's, grown where the layer's minimum area needs it.
/// Returns the extent of the stack.
fn draw_stack(lay: &mut Layout, at: Point, w: Nm, top: Layer, strap: Layer, net: NetId) -> Rect {
    let square = Rect::new(at.x - w / 2, at.y - w / 2, at.x + w / 2, at.y + w / 2);
    let mut extent = square;
    let levels: Vec<&CutLevel> = CUTS.iter().filter(|c| c.above <= top).collect();
    let mut metals: Vec<Layer> = levels.iter().map(|c| c.below).collect();
    metals.extend(levels.last().map(|c| c.above));
    for level in &levels {
        let e = level.enclosure;
        let pitch = level.size + level.space;
        for x in cut_positions(square.x0 + e, square.x1 - e, level.size, pitch) {
            for y in cut_positions(square.y0 + e, square.y1 - e, level.size, pitch) {
                lay.add(level.cut, Rect::new(x, y, x + level.size, y + level.size), None);
            }
        }
    }
    for metal in metals.into_iter().filter(|m| *m != strap) {
        let half = w.max(area_side(metal)) / 2;
        let pad = Rect::new(at.x - half, at.y - half, at.x + half, at.y + half);
        lay.wire(metal, pad, net);
        extent = extent.union(&pad);
    }
    extent
}

/// Turns a layout a quarter turn anticlockwise about the origin.
fn turn(lay: &mut Layout) {
    for s in &mut lay.shapes {
        let r = s.rect;
        s.rect = Rect::new(-r.y1, r.x0, -r.y0, r.x1);
    }
    for l in &mut lay.labels {
        l.at = Point { x: -l.at.y, y: l.at.x };
    }
}
