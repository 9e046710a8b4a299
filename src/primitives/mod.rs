pub mod mirror;
pub mod mos;
pub mod pair;
pub mod ring;
pub mod row;

pub use mirror::Mirror;
pub use mos::Mos;
pub use pair::Pair;
pub use ring::{GuardRing, RingKind};
