pub mod mim;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod ring;
pub mod row;
pub mod strap;

pub use mim::Mim;
pub use mirror::Mirror;
pub use mos::Mos;
pub use pair::Pair;
pub use ring::{GuardRing, RingKind};
pub use strap::Strap;
