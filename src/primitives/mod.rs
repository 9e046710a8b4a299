pub mod gate;
pub mod mirror;
pub mod mos;
pub mod resistor;
pub mod ring;
pub mod row;

pub use gate::{Function, Gate};
pub use mirror::Mirror;
pub use mos::Mos;
pub use resistor::PolyResistor;
pub use ring::{GuardRing, RingKind};
