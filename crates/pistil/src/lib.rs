pub mod error;
pub mod geometry;
pub mod kit;
pub mod netlist;
pub mod row;
pub mod stack;
pub mod primitives;
pub mod cell;
pub mod gds;
pub mod lef;
pub mod grid;

pub use error::{Error, Result};
