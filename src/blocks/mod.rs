//! The oscillator's block cells, each drawn from the sizes of design/quench_osc.toml.

pub mod comp;
pub mod cs;
pub mod trim;

use crate::design::Design;
use crate::error::Result;
use crate::Cell;

/// Every block cell that is built so far.
pub fn build(design: &Design) -> Result<Vec<Cell>> {
    Ok(vec![cs::cell(design)?, comp::cell(design)?, trim::cell(design)?])
}
