pub mod diff_pair;
pub mod guard_ring;
pub mod mirror;
pub mod mos;
pub mod resistor;
