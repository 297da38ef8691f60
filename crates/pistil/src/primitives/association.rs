use crate::cell::{island_stack_cell, ports, stack_cell, Cell};
use crate::geometry::{nm, um, Nm};
use crate::kit::{bin_of, Kit, MosKind};
use crate::row::{terminal_margin, terminal_pitch, Gate, Island, Route, RowSpec, Side};
use crate::stack::StackSpec;
use crate::{bail, Result};

// A unit and the single device that the association stands for must take
// one model card of the kit, as the association holds only for units with
// the technological parameters of the equivalent device. A kit without
// binned models lists no bins and allows every size. A series chain of
// units in the last length bin whose equivalent length lies past that
// bin's end is allowed, as no card exists there to disagree with the
// units' card.
pub fn check_bins(kit: &Kit, kind: MosKind, width: Nm, length: Nm, parallel: usize, series: usize) -> Result<()> {
    let device = kit.device(kind);
    if let Some(shortest) = device.association_length_min {
        if series > 1 && length < nm(shortest) {
            bail!(
                "unit L {} um is under the {} um at which a series association of {} holds (association_length_min in devices.toml)",
                um(length),
                shortest,
                device.model
            );
        }
    }
    let sizes = [
        ("W", &device.width_bins, width, width * parallel as Nm),
        ("L", &device.length_bins, length, length * series as Nm),
    ];
    for (what, edges, unit, equivalent) in sizes {
        if edges.is_empty() {
            continue;
        }
        let (unit_bin, equivalent_bin) = (bin_of(edges, unit), bin_of(edges, equivalent));
        let last = edges.len().checked_sub(2);
        let past_last = what == "L" && unit_bin == last && equivalent >= nm(edges[edges.len() - 1]);
        if unit_bin.is_none() || (unit_bin != equivalent_bin && !past_last) {
            bail!(
                "unit {what} {} um and equivalent {what} {} um fall in different model bins of {} (edges {:?} um)",
                um(unit),
                um(equivalent),
                device.model,
                edges
            );
        }
    }
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub struct Association {
    pub kind: MosKind,
    pub parallel: usize,
    pub series: usize,
    pub width: Nm,
    pub length: Nm,
    pub dummies: usize,
    pub folds: usize,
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
        if self.folds == 0 || !self.series.is_multiple_of(self.folds) {
            bail!(
                "a chain of {} units does not fold into {} rows of equal length",
                self.series,
                self.folds
            );
        }
        Ok(())
    }

    // The shortest unit at or above the kit's minimum whose series chain
    // stays in the unit's length bin.
    pub fn shortest_unit(kit: &Kit, kind: MosKind, series: usize) -> Option<Nm> {
        let device = kit.device(kind);
        let edges = &device.length_bins;
        let minimum = kit
            .rules
            .gate_length_min
            .max(device.association_length_min.map_or(0, |l| nm(l)));
        if edges.is_empty() {
            return Some(minimum);
        }
        let starts = std::iter::once(minimum).chain(edges.iter().map(|&edge| nm(edge)));
        starts.filter(|&l| l >= minimum).find(|&l| {
            let bin = bin_of(edges, l);
            bin.is_some() && bin == bin_of(edges, l * series as Nm)
        })
    }

    pub fn inner_net(column: usize, step: usize) -> String {
        format!("X{column}_{step}")
    }

    fn row(&self, islands: Vec<Island>, prefix: &str) -> RowSpec {
        RowSpec {
            kind: self.kind,
            width: self.width,
            length: self.length,
            islands,
            strap_net: "G".into(),
            body_net: "B".into(),
            device_prefix: prefix.into(),
        }
    }

    fn dummy_island(&self, side: Side) -> Island {
        let mut island = Island::start("S", Route::Down);
        for _ in 0..self.dummies {
            island.then(Gate::Dummy(side), "S", Route::Down);
        }
        island
    }

    // Odd columns run from D back to S, so neighbouring columns share the
    // terminal between them. An odd column count ends the chain on D, and
    // then both groups of dummies stand on islands of their own so that every
    // dummy lies between two S terminals.
    pub fn stack(&self, kit: &Kit) -> Result<StackSpec> {
        self.check()?;
        if self.folds > 1 {
            return Ok(self.folded_stack(kit));
        }
        let end = |net: &str| if net == "S" { Route::Down } else { Route::Up };
        let separate = self.parallel % 2 == 1;

        let mut island = if separate {
            Island::start("S", Route::Down)
        } else {
            self.dummy_island(Side::Left)
        };
        for column in 0..self.parallel {
            let last = if column % 2 == 0 { "D" } else { "S" };
            for step in 1..self.series {
                island.then(Gate::Strap, &Self::inner_net(column, step), Route::Stay);
            }
            island.then(Gate::Strap, last, end(last));
        }
        let islands = if separate {
            vec![self.dummy_island(Side::Left), island, self.dummy_island(Side::Right)]
        } else {
            for _ in 0..self.dummies {
                island.then(Gate::Dummy(Side::Right), "S", Route::Down);
            }
            vec![island]
        };

        Ok(StackSpec {
            rows: vec![self.row(islands, "M")],
            channels: vec![vec!["S".into()], vec!["D".into()]],
        })
    }

    // Each column stands in every row on a diffusion of its own, at one x,
    // with `series / folds` units a row, and the inner nets keep the names of
    // the straight chain. Even rows run left to right and odd
    // rows back, so the node where a chain leaves one row lies under the
    // node where it enters the next and joins it straight up in metal 1.
    // Every row keeps its dummies, which go down to an S track below it.
    fn folded_stack(&self, kit: &Kit) -> StackSpec {
        let step = self.series / self.folds;
        let margin = terminal_margin(kit);
        let pitch = terminal_pitch(kit, self.length);
        let space = kit.rules.diff_space;
        let dummy = 2 * margin + self.dummies as Nm * pitch;
        let column = 2 * margin + step as Nm * pitch;
        let first = dummy + space;

        let mut rows = Vec::new();
        for fold in 0..self.folds {
            let node = |column: usize, place: usize| match place {
                0 => "S".to_string(),
                p if p == self.series => "D".to_string(),
                p if column % 2 == 1 => Self::inner_net(column, self.series - p),
                p => Self::inner_net(column, p),
            };
            let route = |place: usize, start: bool| match place {
                0 => Route::Down,
                p if p == self.series => Route::Up,
                _ if start => Route::Join,
                _ => Route::Stay,
            };
            let mut islands = vec![self.dummy_island(Side::Left).at(0)];
            for c in 0..self.parallel {
                let from = fold * step;
                let mut terminals: Vec<(String, Route)> = (from..=from + step)
                    .map(|place| (node(c, place), route(place, place == from)))
                    .collect();
                if fold % 2 == 1 {
                    terminals.reverse();
                }
                let (net, route) = &terminals[0];
                let mut island = Island::start(net, *route);
                for (net, route) in &terminals[1..] {
                    island.then(Gate::Strap, net, *route);
                }
                islands.push(island.at(first + c as Nm * (column + space)));
            }
            let last = first + self.parallel as Nm * (column + space);
            islands.push(self.dummy_island(Side::Right).at(last));
            rows.push(self.row(islands, &format!("M{fold}_")));
        }
        let mut channels = vec![vec!["S".to_string()]; self.folds];
        channels.push(vec!["D".to_string()]);
        StackSpec { rows, channels }
    }

    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        let cell = stack_cell(kit, name, ports(&Self::PORTS), &self.stack(kit)?, self.kind)?;
        check_bins(kit, self.kind, self.width, self.length, self.parallel, self.series)?;
        Ok(cell)
    }

    pub fn island_cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        let cell = island_stack_cell(kit, name, ports(&Self::PORTS), &self.stack(kit)?, self.kind)?;
        check_bins(kit, self.kind, self.width, self.length, self.parallel, self.series)?;
        Ok(cell)
    }
}
