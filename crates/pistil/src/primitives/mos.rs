use crate::cell::{island_stack_cell, ports, stack_cell, Cell};
use crate::geometry::Nm;
use crate::kit::{Kit, MosKind};
use crate::row::{Gate, Island, Route, RowSpec};
use crate::stack::StackSpec;
use crate::{bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub kind: MosKind,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl Mos {
    pub const PORTS: [&'static str; 4] = ["D", "G", "S", "B"];

    pub fn stack(&self) -> Result<StackSpec> {
        if self.fingers == 0 {
            bail!("a Mos needs at least one finger");
        }
        let mut island = Island::start("S", Route::Down);
        for finger in 0..self.fingers {
            let (net, route) = if finger % 2 == 0 {
                ("D", Route::Up)
            } else {
                ("S", Route::Down)
            };
            island.then(Gate::Strap, net, route);
        }
        let row = RowSpec {
            kind: self.kind,
            width: self.width,
            length: self.length,
            islands: vec![island],
            strap_net: "G".into(),
            body_net: "B".into(),
            device_prefix: "M".into(),
        };
        Ok(StackSpec {
            rows: vec![row],
            channels: vec![vec!["S".into()], vec!["D".into()]],
        })
    }

    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        stack_cell(kit, name, ports(&Self::PORTS), &self.stack()?, self.kind)
    }

    pub fn island_cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        island_stack_cell(kit, name, ports(&Self::PORTS), &self.stack()?, self.kind)
    }
}
