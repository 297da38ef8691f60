use crate::cell::{ports, Cell};
use crate::kit::Kit;
use crate::netlist::Netlist;
use crate::Result;

pub use crate::ring::{ring_width, GuardRing, RingKind};

impl GuardRing {
    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        let mut cell = Cell {
            name: name.to_string(),
            ports: ports(&[self.net.as_str()]),
            netlist: Netlist::new(),
            layout: self.layout(kit)?,
        };
        cell.normalize();
        Ok(cell)
    }
}
