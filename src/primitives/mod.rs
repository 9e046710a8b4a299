pub mod gate;
pub mod mim;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod resistor;
pub mod ring;
pub mod row;
pub mod strap;

pub use gate::{Function, Gate};
pub use mim::Mim;
pub use mirror::Mirror;
pub use mos::Mos;
pub use pair::Pair;
pub use resistor::PolyResistor;
pub use ring::{GuardRing, RingKind};
pub use strap::Strap;
