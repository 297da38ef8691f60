pub mod blocks;
pub mod cell;
pub mod error;
pub mod fit;
pub mod fitted;
pub mod gds;
pub mod geometry;
pub mod grid;
pub mod kit;
pub mod lef;
pub mod netlist;
pub mod primitives;
pub mod ring;
pub mod row;
pub mod simulation;
pub mod sizing;
pub mod stack;

pub use error::{Error, Result};
