use crate::cell::{ports, stack_cell, Cell};
use crate::geometry::Nm;
use crate::kit::{Kit, MosKind};
use crate::row::{Gate, Island, Route, RowSpec, Side};
use crate::stack::StackSpec;
use crate::{bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Association {
    pub kind: MosKind,
    pub parallel: usize,
    pub series: usize,
    pub width: Nm,
    pub length: Nm,
    pub dummies: usize,
}

impl Association {
    pub const PORTS: [&'static str; 4] = ["D", "G", "S", "B"];

    fn check(&self) -> Result<()> {
        if self.parallel == 0 || self.series == 0 {
            bail!(
                "association of {} parallel by {} series has no units",
                self.parallel,
                self.series
            );
        }
        if self.dummies == 0 {
            bail!("an association row needs at least one dummy at each end");
        }
        Ok(())
    }

    pub fn inner_net(column: usize, step: usize) -> String {
        format!("X{column}_{step}")
    }

    // Odd columns run from D back to S, so neighbouring columns share the
    // terminal between them and the whole row is one diffusion.
    pub fn stack(&self) -> Result<StackSpec> {
        self.check()?;
        let end = |net: &str| if net == "S" { Route::Down } else { Route::Up };

        let mut island = Island::start("S", Route::Down);
        for _ in 0..self.dummies {
            island.then(Gate::Dummy(Side::Left), "S", Route::Down);
        }
        for column in 0..self.parallel {
            let last = if column % 2 == 0 { "D" } else { "S" };
            for step in 1..self.series {
                island.then(Gate::Strap, &Self::inner_net(column, step), Route::Stay);
            }
            island.then(Gate::Strap, last, end(last));
        }

        // with an odd column count the row ends on D, and the first right
        // dummy sits between D and the source rail
        for _ in 0..self.dummies {
            island.then(Gate::Dummy(Side::Right), "S", Route::Down);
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
}
