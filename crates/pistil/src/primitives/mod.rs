pub mod association;
pub mod guard_ring;
pub mod mirror;
pub mod mos;
