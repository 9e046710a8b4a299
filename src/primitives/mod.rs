pub mod mirror;
pub mod mos;
pub mod ring;
pub mod row;
pub mod trim;

pub use mirror::Mirror;
pub use mos::Mos;
pub use ring::{GuardRing, RingKind};
pub use trim::{Slot, TrimArray};
