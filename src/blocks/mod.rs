//! The oscillator's block cells, each drawn from the sizes of design/quench_osc.toml.

pub mod comp;
pub mod cs;
pub mod trim;

use crate::design::{Design, Sized};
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
    Ok(vec![cs::cell(design)?, comp::cell(design)?, trim::cell(design)?])
}
