pub mod association;
pub mod diff_pair;
pub mod guard_ring;
pub mod mim_array;
pub mod mirror;
pub mod mos;
pub mod resistor;
