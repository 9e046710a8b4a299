//! Typed layout primitives for the SKY130 thick-oxide devices. Each primitive is one
//! description from which its SPICE subcircuit, GDS cell and LEF macro are written.

pub mod block;
pub mod blocks;
pub mod cell;
pub mod design;
pub mod error;
pub mod geom;
pub mod latchup;
pub mod layout;
pub mod list;
pub mod netlist;
pub mod primitives;
pub mod tech;

pub use cell::Cell;
pub use error::{Error, Result};
