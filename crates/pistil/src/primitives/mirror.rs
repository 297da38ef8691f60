use crate::cell::{ports, stack_cell, Cell};
use crate::geometry::Nm;
use crate::kit::{Kit, MosKind};
use crate::row::{Gate, Island, Route, RowSpec, Side};
use crate::stack::StackSpec;
use crate::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    Input,
    Output,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cascode {
    pub width: Nm,
    pub length: Nm,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Mirror {
    pub kind: MosKind,
    pub input_units: usize,
    pub output_units: usize,
    pub width: Nm,
    pub length: Nm,
    pub series: usize,
    pub dummies: usize,
    pub cascode: Option<Cascode>,
}

// Minority units sit at evenly spread places, mirrored about the middle of
// the row, so that both devices share one centroid wherever the counts allow.
pub fn interdigitate(input_units: usize, output_units: usize) -> Vec<Unit> {
    let total = input_units + output_units;
    let (minority, count, majority) = if input_units <= output_units {
        (Unit::Input, input_units, Unit::Output)
    } else {
        (Unit::Output, output_units, Unit::Input)
    };
    let mut pattern = vec![majority; total];
    if count == 0 {
        return pattern;
    }
    for k in 0..count / 2 {
        let place = ((2 * k + 1) * total - count) / (2 * count);
        pattern[place] = minority;
        pattern[total - 1 - place] = minority;
    }
    if count % 2 == 1 {
        pattern[(total - 1) / 2] = minority;
    }
    pattern
}

impl Mirror {
    pub fn ports(&self) -> Vec<String> {
        if self.cascode.is_some() {
            ports(&["IN", "OUT", "VCAS", "S", "B"])
        } else {
            ports(&["IN", "OUT", "S", "B"])
        }
    }

    fn check(&self) -> Result<()> {
        if self.input_units == 0 || self.output_units == 0 {
            bail!(
                "mirror ratio {}:{} has a side with no units",
                self.input_units,
                self.output_units
            );
        }
        if self.dummies == 0 {
            bail!("a mirror row needs at least one dummy at each end");
        }
        if self.series != 1 {
            bail!("mirror units of {} devices in series are not drawn yet", self.series);
        }
        if let Some(cascode) = self.cascode {
            if cascode.width != self.width || cascode.length != self.length {
                bail!("a cascode of another size than the mirror is not drawn yet");
            }
        }
        Ok(())
    }

    pub fn pattern(&self) -> Vec<Unit> {
        interdigitate(self.input_units, self.output_units)
    }

    fn drain(unit: Unit) -> &'static str {
        match unit {
            Unit::Input => "IN",
            Unit::Output => "OUT",
        }
    }

    fn dummy_island(&self, side: Side, route: Route) -> Island {
        let mut island = Island::start("S", route);
        for _ in 0..self.dummies {
            island.then(Gate::Dummy(side), "S", route);
        }
        island
    }

    pub fn stack(&self) -> Result<StackSpec> {
        self.check()?;
        let pattern = self.pattern();
        let row = |islands: Vec<Island>, strap: &str, prefix: &str| RowSpec {
            kind: self.kind,
            width: self.width,
            length: self.length,
            islands,
            strap_net: strap.into(),
            body_net: "B".into(),
            device_prefix: prefix.into(),
        };

        if self.cascode.is_none() {
            let mut island = Island::start("S", Route::Down);
            for _ in 0..self.dummies {
                island.then(Gate::Dummy(Side::Left), "S", Route::Down);
            }
            for &unit in &pattern {
                island.then(Gate::Strap, Self::drain(unit), Route::Up);
                island.then(Gate::Strap, "S", Route::Down);
            }
            for _ in 0..self.dummies {
                island.then(Gate::Dummy(Side::Right), "S", Route::Down);
            }
            return Ok(StackSpec {
                rows: vec![row(vec![island], "IN", "M")],
                channels: vec![vec!["S".into()], vec!["IN".into(), "OUT".into()]],
            });
        }

        // both rows share one island structure, so the middle node of each
        // unit joins its cascode straight up in metal 1
        let mut runs: Vec<(Unit, Vec<usize>)> = Vec::new();
        for (index, &unit) in pattern.iter().enumerate() {
            match runs.last_mut() {
                Some((last, members)) if *last == unit => members.push(index),
                _ => runs.push((unit, vec![index])),
            }
        }
        let mut lower = vec![self.dummy_island(Side::Left, Route::Down)];
        let mut upper = vec![self.dummy_island(Side::Left, Route::Join)];
        for (unit, members) in &runs {
            let mut bottom = Island::start("S", Route::Down);
            let mut top = Island::start(Self::drain(*unit), Route::Up);
            for &index in members {
                let middle = format!("X{index}");
                bottom.then(Gate::Strap, &middle, Route::Stay);
                bottom.then(Gate::Strap, "S", Route::Down);
                top.then(Gate::Strap, &middle, Route::Join);
                top.then(Gate::Strap, Self::drain(*unit), Route::Up);
            }
            lower.push(bottom);
            upper.push(top);
        }
        lower.push(self.dummy_island(Side::Right, Route::Down));
        upper.push(self.dummy_island(Side::Right, Route::Join));
        Ok(StackSpec {
            rows: vec![row(lower, "IN", "M"), row(upper, "VCAS", "MC")],
            channels: vec![vec!["S".into()], vec![], vec!["IN".into(), "OUT".into()]],
        })
    }

    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        stack_cell(kit, name, self.ports(), &self.stack()?, self.kind)
    }
}
