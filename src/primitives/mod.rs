pub mod mim;
pub mod mirror;
pub mod mos;
pub mod ring;
pub mod row;
pub mod strap;

pub use mim::Mim;
pub use mirror::Mirror;
pub use mos::Mos;
pub use ring::{GuardRing, RingKind};
pub use strap::Strap;
