use crate::cell::{island_stack_cell, ports, stack_cell, Cell};
use crate::geometry::Nm;
use crate::kit::{Kit, MosKind};
use crate::primitives::association::check_bins;
use crate::row::{terminal_margin, terminal_pitch, Gate, Island, Route, RowSpec, Side};
use crate::stack::StackSpec;
use crate::{bail, Error, Result};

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
        if self.series == 0 {
            bail!("a mirror finger needs at least one gate in series");
        }
        if self.dummies == 0 {
            bail!("a mirror row needs at least one dummy at each end");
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

    // The terminals of a unit are numbered from its left source, so that the
    // middle one is `series`. That one is the drain, or X{index} with a
    // cascode, and the others are the inner nodes of the two chains.
    pub fn inner_net(index: usize, place: usize) -> String {
        format!("X{index}_{place}")
    }

    // Both fingers of one unit, from the source on its left to the source on its right.
    fn unit_fingers(&self, island: &mut Island, index: usize, middle: &str, route: Route) {
        for place in 1..2 * self.series {
            if place == self.series {
                island.then(Gate::Strap, middle, route);
            } else {
                island.then(Gate::Strap, &Self::inner_net(index, place), Route::Stay);
            }
        }
        island.then(Gate::Strap, "S", Route::Down);
    }

    fn dummy_island(&self, side: Side, route: Route) -> Island {
        let mut island = Island::start("S", route);
        for _ in 0..self.dummies {
            island.then(Gate::Dummy(side), "S", route);
        }
        island
    }

    fn row(&self, width: Nm, length: Nm, islands: Vec<Island>, strap: &str, prefix: &str) -> RowSpec {
        RowSpec {
            kind: self.kind,
            width,
            length,
            islands,
            strap_net: strap.into(),
            body_net: "B".into(),
            device_prefix: prefix.into(),
        }
    }

    pub fn stack(&self, kit: &Kit) -> Result<StackSpec> {
        self.check()?;
        let pattern = self.pattern();
        let Some(cascode) = self.cascode else {
            let mut island = Island::start("S", Route::Down);
            for _ in 0..self.dummies {
                island.then(Gate::Dummy(Side::Left), "S", Route::Down);
            }
            for (index, &unit) in pattern.iter().enumerate() {
                self.unit_fingers(&mut island, index, Self::drain(unit), Route::Up);
            }
            for _ in 0..self.dummies {
                island.then(Gate::Dummy(Side::Right), "S", Route::Down);
            }
            return Ok(StackSpec {
                rows: vec![self.row(self.width, self.length, vec![island], "IN", "M")],
                channels: vec![vec!["S".into()], vec!["IN".into(), "OUT".into()]],
            });
        };
        if self.series == 1 && cascode.length == self.length {
            Ok(self.aligned_stack(&pattern, cascode))
        } else {
            Ok(self.slotted_stack(kit, &pattern, cascode))
        }
    }

    // Both rows share one island structure, so the middle node of each unit
    // joins its cascode straight up in metal 1.
    fn aligned_stack(&self, pattern: &[Unit], cascode: Cascode) -> StackSpec {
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
                self.unit_fingers(&mut bottom, index, &middle, Route::Stay);
                top.then(Gate::Strap, &middle, Route::Join);
                top.then(Gate::Strap, Self::drain(*unit), Route::Up);
            }
            lower.push(bottom);
            upper.push(top);
        }
        lower.push(self.dummy_island(Side::Right, Route::Down));
        upper.push(self.dummy_island(Side::Right, Route::Join));
        StackSpec {
            rows: vec![
                self.row(self.width, self.length, lower, "IN", "M"),
                self.row(cascode.width, cascode.length, upper, "VCAS", "MC"),
            ],
            channels: vec![vec!["S".into()], vec![], vec!["IN".into(), "OUT".into()]],
        }
    }

    // Every unit and every cascode pair is an island of its own, centred on
    // a common slot so that the middle contacts of both rows line up. The
    // slot takes the longer of the two islands and the diffusion spacing. The
    // end dummies of each row keep the gap that its units keep, or as much of
    // it as the other row's length leaves. The cascode row's dummies have no
    // source column below them to join, so they go down to a source track
    // between the rows.
    fn slotted_stack(&self, kit: &Kit, pattern: &[Unit], cascode: Cascode) -> StackSpec {
        let margin = terminal_margin(kit);
        let space = kit.rules.diff_space;

        // each row's middle contact to the end of a unit's diffusion, and its dummy island's length
        let rows = [
            (self.series, terminal_pitch(kit, self.length)),
            (1, terminal_pitch(kit, cascode.length)),
        ]
        .map(|(series, pitch)| (series as Nm * pitch + margin, 2 * margin + self.dummies as Nm * pitch));
        let slot = 2 * rows[0].0.max(rows[1].0) + space;
        let first = rows
            .iter()
            .map(|(half, dummy)| half + space + dummy)
            .max()
            .expect("two rows");
        let last = first + (pattern.len() as Nm - 1) * slot;

        let mut islands = Vec::new();
        for (row, &(half, dummy)) in rows.iter().enumerate() {
            let gap = (slot - 2 * half).min(first - half - dummy);
            let mut placed = vec![self
                .dummy_island(Side::Left, Route::Down)
                .at(first - half - gap - dummy)];
            for (index, &unit) in pattern.iter().enumerate() {
                let middle = format!("X{index}");
                let island = if row == 0 {
                    let mut bottom = Island::start("S", Route::Down);
                    self.unit_fingers(&mut bottom, index, &middle, Route::Stay);
                    bottom
                } else {
                    let drain = Self::drain(unit);
                    let mut top = Island::start(drain, Route::Up);
                    top.then(Gate::Strap, &middle, Route::Join);
                    top.then(Gate::Strap, drain, Route::Up);
                    top
                };
                placed.push(island.at(first + index as Nm * slot - half));
            }
            placed.push(self.dummy_island(Side::Right, Route::Down).at(last + half + gap));
            islands.push(placed);
        }
        let upper = islands.pop().expect("two rows");
        let lower = islands.pop().expect("two rows");
        let drains = [Unit::Input, Unit::Output]
            .into_iter()
            .filter(|unit| pattern.contains(unit))
            .map(|unit| Self::drain(unit).to_string())
            .collect();
        StackSpec {
            rows: vec![
                self.row(self.width, self.length, lower, "IN", "M"),
                self.row(cascode.width, cascode.length, upper, "VCAS", "MC"),
            ],
            channels: vec![vec!["S".into()], vec!["S".into()], drains],
        }
    }

    // The units split into `folds` rows of equal count. The device with fewer
    // units takes the middle rows, spread evenly about the middle one, so
    // that both devices keep one centroid in y as well as in x.
    pub fn folded_pattern(&self, folds: usize) -> Result<Vec<Vec<Unit>>> {
        self.check()?;
        let total = self.input_units + self.output_units;
        if folds == 0 || !total.is_multiple_of(folds) {
            bail!("{total} mirror units do not split into {folds} rows of equal count");
        }
        let (minority, count) = if self.input_units <= self.output_units {
            (Unit::Input, self.input_units)
        } else {
            (Unit::Output, self.output_units)
        };
        let rest = count % folds;
        if rest != 0 && rest % 2 != folds % 2 {
            bail!("{count} units cannot stand symmetrically about the middle of {folds} rows");
        }
        let per_row = total / folds;
        let middle = (folds - rest) / 2..(folds + rest) / 2;
        Ok((0..folds)
            .map(|fold| {
                let share = count / folds + usize::from(middle.contains(&fold));
                match minority {
                    Unit::Input => interdigitate(share, per_row - share),
                    Unit::Output => interdigitate(per_row - share, share),
                }
            })
            .collect())
    }

    // One cell per row of a folded mirror, each in a ring of its own, since
    // only the outer rows of a stack face its ring's tap within the latch-up
    // distance. A row's cell has OUT only where it holds output units.
    pub fn fold_cells(&self, kit: &Kit, name: &str, folds: usize) -> Result<Vec<Cell>> {
        self.folds(kit, name, folds, false)
    }

    // The same rows drawn for one island, which runs a tap strip between them.
    pub fn fold_island_cells(&self, kit: &Kit, name: &str, folds: usize) -> Result<Vec<Cell>> {
        self.folds(kit, name, folds, true)
    }

    fn folds(&self, kit: &Kit, name: &str, folds: usize, island: bool) -> Result<Vec<Cell>> {
        let Some(cascode) = self.cascode else {
            bail!("only a mirror with a cascode is drawn in folded rows");
        };
        if self.series > 1 {
            check_bins(kit, self.kind, self.width, self.length, 1, self.series)
                .map_err(|e| Error::new(format!("a mirror finger of {} gates in series: {e}", self.series)))?;
        }
        self.folded_pattern(folds)?
            .iter()
            .enumerate()
            .map(|(fold, pattern)| {
                let ports = self
                    .ports()
                    .into_iter()
                    .filter(|port| port != "OUT" || pattern.contains(&Unit::Output))
                    .collect();
                let stack = self.slotted_stack(kit, pattern, cascode);
                let name = format!("{name}_{fold}");
                if island {
                    island_stack_cell(kit, &name, ports, &stack, self.kind)
                } else {
                    stack_cell(kit, &name, ports, &stack, self.kind)
                }
            })
            .collect()
    }

    pub fn island_cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        if self.series > 1 {
            check_bins(kit, self.kind, self.width, self.length, 1, self.series)
                .map_err(|e| Error::new(format!("a mirror finger of {} gates in series: {e}", self.series)))?;
        }
        island_stack_cell(kit, name, self.ports(), &self.stack(kit)?, self.kind)
    }

    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        let cell = stack_cell(kit, name, self.ports(), &self.stack(kit)?, self.kind)?;
        if self.series > 1 {
            check_bins(kit, self.kind, self.width, self.length, 1, self.series)
                .map_err(|e| Error::new(format!("a mirror finger of {} gates in series: {e}", self.series)))?;
        }
        Ok(cell)
    }
}
