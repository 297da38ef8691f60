use crate::cell::{ports, stack_cell_on, Cell};
use crate::geometry::Nm;
use crate::kit::{Kit, MosKind};
use crate::primitives::mirror::{interdigitate, Unit};
use crate::row::{Gate, Island, Route, RowSpec, Side};
use crate::stack::StackSpec;
use crate::{bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct DiffPair {
    pub kind: MosKind,
    pub width: Nm,
    pub length: Nm,
    pub units: usize,
    pub dummies: usize,
}

impl DiffPair {
    pub fn ports(&self) -> Vec<String> {
        match self.kind {
            MosKind::Nmos => ports(&["G1", "G2", "D1", "D2", "S", "B"]),
            MosKind::Pmos => ports(&["G1", "G2", "D1", "D2", "S"]),
        }
    }

    // A PMOS pair has a well of its own, tied to the common source.
    pub fn body(&self) -> &'static str {
        match self.kind {
            MosKind::Nmos => "B",
            MosKind::Pmos => "S",
        }
    }

    fn check(&self) -> Result<()> {
        if self.units < 2 || self.units % 2 != 0 {
            bail!(
                "a pair needs an even number of units per side, at least 2, to split them over two rows (got {})",
                self.units
            );
        }
        if self.dummies == 0 {
            bail!("a pair row needs at least one dummy at each end");
        }
        Ok(())
    }

    // The second row is the first with the sides exchanged, so both devices
    // share one centroid in x and in y.
    pub fn pattern(&self) -> Result<[Vec<Unit>; 2]> {
        self.check()?;
        let first = interdigitate(self.units / 2, self.units / 2);
        let second = first
            .iter()
            .map(|unit| match unit {
                Unit::Input => Unit::Output,
                Unit::Output => Unit::Input,
            })
            .collect();
        Ok([first, second])
    }

    pub fn stack(&self) -> Result<StackSpec> {
        let pattern = self.pattern()?;
        let mut rows = Vec::new();
        for (index, units) in pattern.iter().enumerate() {
            let mut island = Island::start("S", Route::Down);
            for _ in 0..self.dummies {
                island.then(Gate::Dummy(Side::Left), "S", Route::Down);
            }
            for unit in units {
                let (gate, drain) = match unit {
                    Unit::Input => ("G1", "D1"),
                    Unit::Output => ("G2", "D2"),
                };
                island.then(Gate::Local(gate.into()), drain, Route::Down);
                island.then(Gate::Local(gate.into()), "S", Route::Down);
            }
            for _ in 0..self.dummies {
                island.then(Gate::Dummy(Side::Right), "S", Route::Down);
            }
            rows.push(RowSpec {
                kind: self.kind,
                width: self.width,
                length: self.length,
                islands: vec![island],
                strap_net: String::new(),
                body_net: self.body().into(),
                device_prefix: if index == 0 { "MA".into() } else { "MB".into() },
            });
        }
        let nets = |names: &[&str]| names.iter().map(|n| n.to_string()).collect::<Vec<_>>();
        Ok(StackSpec {
            rows,
            channels: vec![
                nets(&["S", "D1", "D2"]),
                nets(&["G1", "G2", "S", "D1", "D2"]),
                nets(&["G1", "G2"]),
            ],
        })
    }

    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        stack_cell_on(kit, name, self.ports(), &self.stack()?, self.kind, self.body())
    }
}
