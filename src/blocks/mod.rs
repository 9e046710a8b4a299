//! The oscillator's block cells, each drawn from the sizes of design/quench_osc.toml.

pub mod comp;
pub mod cs;
pub mod enable;
pub mod gm;
pub mod reset;
pub mod trim;

use crate::block::{Block, Placed};
use crate::design::{Design, Sized};
use crate::geom::Rect;
use crate::netlist::NetId;
use crate::tech::Layer;
use crate::error::{illegal, Result};
use crate::Cell;

/// Refuses two sizes of one block that share a row unless they are one size.
fn same_size(block: &str, a: &Sized, b: &Sized, what: &str) -> Result<()> {
    if (a.w, a.l) != (b.w, b.l) {
        return illegal(format!("{block}: {what} share one row, so they must be one size"));
    }
    Ok(())
}

/// Every block cell that is built so far.
pub fn build(design: &Design) -> Result<Vec<Cell>> {
    Ok(vec![cs::cell(design)?, comp::cell(design)?, trim::cell(design)?, enable::cell(design)?, reset::cell(design)?, gm::cell(design)?])
}

/// A met1 strap between the bottom sides of two rings on one net, side by side at one height.
/// It runs through the bottom sides of any ring between them.
fn bridge(block: &mut Block, left: (&Placed, &str), right: (&Placed, &str), net: NetId) {
    let (a, b) = (left.0.ring_bottom(left.1), right.0.ring_bottom(right.1));
    assert_eq!((a.y0, a.y1), (b.y0, b.y1), "the rings' bottom sides are level");
    block.wire(Layer::Met1, Rect::new(a.x0, a.y0, b.x1, a.y1), net);
}
