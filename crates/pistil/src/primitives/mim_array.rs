use crate::cell::Cell;
use crate::geometry::{um, Layer, Layout, Nm, Rect};
use crate::kit::Kit;
use crate::netlist::{Netlist, Passive};
use crate::primitives::guard_ring::{GuardRing, RingKind};
use crate::row::{at_least, spread};
use crate::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    Capacitor(usize),
    Dummy,
}

// Rows and columns count the core. One ring of dummy units is added around it.
#[derive(Clone, Debug, PartialEq)]
pub struct MimArray {
    pub width: Nm,
    pub length: Nm,
    pub rows: usize,
    pub columns: usize,
    pub pattern: Vec<usize>,
}

pub const BOTTOM: &str = "BOT";

pub fn capacitor_port(index: usize) -> String {
    format!("C{}", index + 1)
}

struct Plan {
    pitch_x: Nm,
    pitch_y: Nm,
    width: Nm,
    length: Nm,
}

impl Plan {
    fn unit(&self, row: usize, column: usize) -> Rect {
        let x0 = column as Nm * self.pitch_x;
        let y0 = row as Nm * self.pitch_y;
        Rect::new(x0, y0, x0 + self.width, y0 + self.length)
    }
}

impl MimArray {
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = (0..self.pattern.len()).map(capacitor_port).collect();
        ports.push(BOTTOM.to_string());
        ports.push("B".to_string());
        ports
    }

    fn check_pattern(&self) -> Result<()> {
        if self.pattern.len() < 2 {
            bail!(
                "a MimArray needs at least two capacitors, and the pattern has {}",
                self.pattern.len()
            );
        }
        if let Some(empty) = self.pattern.iter().position(|&n| n == 0) {
            bail!("capacitor {} has no units", capacitor_port(empty));
        }
        if self.rows == 0 || self.columns == 0 {
            bail!("a MimArray needs at least one row and one column");
        }
        let core = self.rows * self.columns;
        let total: usize = self.pattern.iter().sum();
        if total != core {
            bail!(
                "the pattern {:?} has {total} units and does not fill the {} by {} core of {core}",
                self.pattern,
                self.rows,
                self.columns
            );
        }
        let odd: Vec<String> = self
            .pattern
            .iter()
            .enumerate()
            .filter(|(_, &n)| n % 2 == 1)
            .map(|(k, _)| capacitor_port(k))
            .collect();
        if odd.len() > core % 2 {
            bail!(
                "the pattern {:?} cannot be placed about the centre of the {} by {} core: {} have odd counts, \
                 and only a core with a centre unit takes one odd count",
                self.pattern,
                self.rows,
                self.columns,
                odd.join(" and ")
            );
        }
        Ok(())
    }

    // Each unit in the lower half of the core is paired with its mirror through
    // the centre, so every capacitor keeps its centroid on the centre. Pairs are
    // dealt in raster order to the capacitor furthest behind its share, and the
    // odd capacitor, if any, takes the centre unit.
    pub fn assignment(&self) -> Result<Vec<Vec<Unit>>> {
        self.check_pattern()?;
        let core = self.rows * self.columns;
        let pairs: Vec<usize> = self.pattern.iter().map(|n| n / 2).collect();
        let slots = core / 2;
        let mut dealt = vec![0usize; pairs.len()];
        let mut cells = vec![0usize; core];
        for slot in 0..slots {
            let behind = |k: usize| ((slot + 1) * pairs[k]) as i64 - (dealt[k] * slots) as i64;
            let pick = (0..pairs.len())
                .filter(|&k| dealt[k] < pairs[k])
                .max_by_key(|&k| (behind(k), std::cmp::Reverse(k)))
                .expect("pair counts add up to the slots");
            dealt[pick] += 1;
            cells[slot] = pick;
            cells[core - 1 - slot] = pick;
        }
        if core % 2 == 1 {
            let odd = self.pattern.iter().position(|n| n % 2 == 1).expect("checked above");
            cells[core / 2] = odd;
        }

        let mut units = vec![vec![Unit::Dummy; self.columns + 2]; self.rows + 2];
        for (index, &capacitor) in cells.iter().enumerate() {
            let row = index / self.columns;
            let column = index % self.columns;
            units[row + 1][column + 1] = Unit::Capacitor(capacitor);
        }
        Ok(units)
    }

    // Each unit takes its top-plate contact and the other capacitor's track
    // beside it, and a dummy's contact in the middle clears both tracks.
    fn contact_width(kit: &Kit) -> Nm {
        let r = &kit.rules;
        let reach = r.capm_via3_enclosure + r.via3_size + r.met4_via3_enclosure;
        let tie = (r.via3_size + 2 * r.met4_via3_enclosure).max(r.met4_width);
        let middle = tie + 2 * r.met4_space;
        (reach + r.met4_space).max(middle)
    }

    // The smallest square unit that the kit and the contacts allow.
    pub fn smallest_unit(kit: &Kit) -> Nm {
        let r = &kit.rules;
        let mut side = r.capm_width.max(Self::contact_width(kit));
        while side * side < r.capm_area {
            side += r.grid;
        }
        side
    }

    fn check_size(&self, kit: &Kit) -> Result<()> {
        let r = &kit.rules;
        at_least(kit, "unit width", self.width, r.capm_width, "capm_width")?;
        at_least(kit, "unit length", self.length, r.capm_width, "capm_width")?;
        if self.width * self.length < r.capm_area {
            bail!(
                "unit area {:.4} um2 is under the kit's minimum {:.4} um2 ({})",
                (self.width * self.length) as f64 * 1e-6,
                r.capm_area as f64 * 1e-6,
                kit.rule_name("capm_area")
            );
        }
        let long = self.width.max(self.length);
        let short = self.width.min(self.length);
        if long * 1000 > r.capm_aspect_max * short {
            bail!(
                "unit aspect ratio {:.3} is over the kit's maximum {} ({})",
                long as f64 / short as f64,
                um(r.capm_aspect_max),
                kit.rule_name("capm_aspect_max")
            );
        }
        Ok(())
    }

    pub fn netlist(&self) -> Result<Netlist> {
        let units = self.assignment()?;
        let mut netlist = Netlist::new();
        let mut counts = vec![0usize; self.pattern.len()];
        let mut dummies = 0;
        for unit in units.iter().flatten() {
            let (name, top) = match *unit {
                Unit::Capacitor(k) => {
                    counts[k] += 1;
                    (format!("{}_{}", capacitor_port(k), counts[k] - 1), capacitor_port(k))
                }
                Unit::Dummy => {
                    dummies += 1;
                    (format!("D{}", dummies - 1), BOTTOM.to_string())
                }
            };
            netlist.add_passive(Passive {
                name,
                device: "mim".into(),
                terminals: vec![top, BOTTOM.to_string()],
                width: self.width,
                length: self.length,
            });
        }
        Ok(netlist)
    }

    pub fn layout(&self, kit: &Kit) -> Result<Layout> {
        let mut layout = self.plates(kit)?;
        let content = layout.bbox().expect("array has shapes");
        let ring = GuardRing {
            kind: RingKind::Substrate,
            inner: content,
            net: "B".into(),
        };
        layout.append(ring.layout(kit)?);
        Ok(layout)
    }

    // The array without its ring, for a place over an island, whose ring and
    // the array's own bottom plate shield the devices beneath.
    pub fn plates(&self, kit: &Kit) -> Result<Layout> {
        self.check_size(kit)?;
        let units = self.assignment()?;
        if self.pattern.len() > 2 {
            bail!(
                "the layout routes two capacitors, one from each side of a column, and the pattern has {}",
                self.pattern.len()
            );
        }
        let r = &kit.rules;
        let track = r.met4_width;
        let enclosure = r.capm_via3_enclosure;
        let via = r.via3_size;
        let pad = r.met4_via3_enclosure;
        let reach = enclosure + via + pad;

        if self.width < Self::contact_width(kit) {
            bail!(
                "unit width {} um leaves no room for the top-plate contacts between two met4 tracks",
                um(self.width)
            );
        }

        // Tracks keep the kit's distance from plates they do not contact, and
        // the contact strips of two units in a column keep the met4 spacing.
        let gap = r.met4_capm_space;
        let plan = Plan {
            pitch_x: self.width + kit.snap_up(r.capm_space.max(2 * (track + gap) + r.met4_space)),
            pitch_y: self.length + kit.snap_up(r.capm_space.max(r.met4_space - 2 * (enclosure - pad))),
            width: self.width,
            length: self.length,
        };
        let rows = self.rows + 2;
        let columns = self.columns + 2;
        let mut layout = Layout::new();

        // PLATES
        let array = plan.unit(0, 0).union(&plan.unit(rows - 1, columns - 1));
        let margin = (r.capm_via3_space + via + r.met3_via3_enclosure_end).max(r.met3_capm_enclosure);
        let sheet = array.grow(margin);
        layout.add_net(Layer::Met3, sheet, BOTTOM);
        for (row, line) in units.iter().enumerate() {
            for (column, unit) in line.iter().enumerate() {
                let net = match unit {
                    Unit::Capacitor(k) => capacitor_port(*k),
                    Unit::Dummy => BOTTOM.to_string(),
                };
                layout.add_net(Layer::Capm, plan.unit(row, column), &net);
            }
        }

        // CAPACITOR CONTACTS AND TRACKS
        // The bars clear the ties of the dummies in the top and bottom rows.
        let tie_width = (via + 2 * pad).max(track);
        let tie_side = kit.snap_up((tie_width - via) / 2);
        let tie_half = reach
            .max(r.capm_via3_space + via + pad)
            .max(kit.snap_up(r.met4_area / (2 * tie_width)));
        let top_bar_y = array.y1 + tie_half + r.met4_space;
        let bottom_bar_y = array.y0 - tie_half - r.met4_space;
        for column in 1..columns - 1 {
            let mut low = [None::<Nm>; 2];
            let mut high = [None::<Nm>; 2];
            for row in 1..rows - 1 {
                let Unit::Capacitor(k) = units[row][column] else {
                    continue;
                };
                let plate = plan.unit(row, column);
                let net = capacitor_port(k);
                let via_x = if k == 0 {
                    plate.x0 + enclosure
                } else {
                    plate.x1 - enclosure - via
                };
                for y in spread(kit, plate.y0 + enclosure, plate.y1 - enclosure, via, r.via3_space) {
                    layout.add_net(Layer::Via3, Rect::new(via_x, y, via_x + via, y + via), &net);
                }
                let (x0, x1) = if k == 0 {
                    (plate.x0 - gap - track, plate.x0 + reach)
                } else {
                    (plate.x1 - reach, plate.x1 + gap + track)
                };
                let strip = Rect::new(x0, plate.y0 + enclosure - pad, x1, plate.y1 - enclosure + pad);
                layout.add_net(Layer::Met4, strip, &net);
                low[k] = Some(low[k].map_or(strip.y0, |y: Nm| y.min(strip.y0)));
                high[k] = Some(high[k].map_or(strip.y1, |y: Nm| y.max(strip.y1)));
            }
            let plate = plan.unit(0, column);
            if let Some(from) = low[0] {
                let rail = Rect::new(plate.x0 - gap - track, from, plate.x0 - gap, top_bar_y + track);
                layout.add_net(Layer::Met4, rail, &capacitor_port(0));
            }
            if let Some(to) = high[1] {
                let rail = Rect::new(plate.x1 + gap, bottom_bar_y - track, plate.x1 + gap + track, to);
                layout.add_net(Layer::Met4, rail, &capacitor_port(1));
            }
        }
        let top_bar = Rect::new(array.x0, top_bar_y, array.x1, top_bar_y + track);
        let bottom_bar = Rect::new(array.x0, bottom_bar_y - track, array.x1, bottom_bar_y);
        layout.add_net(Layer::Met4, top_bar, &capacitor_port(0));
        layout.add_net(Layer::Met4, bottom_bar, &capacitor_port(1));

        // DUMMY TIES
        // A dummy's top plate goes outwards to a via on the bottom plate beyond
        // the array, so that no tie crosses a track.
        let half = kit.snap_down(via / 2);
        for row in 0..rows {
            for column in 0..columns {
                if units[row][column] != Unit::Dummy {
                    continue;
                }
                let plate = plan.unit(row, column);
                let (cx, cy) = plate.center();
                let (cx, cy) = (kit.snap_down(cx), kit.snap_down(cy));
                let (inner, outer, tie) = if column == 0 || column == columns - 1 {
                    let sign = if column == 0 { -1 } else { 1 };
                    let edge = if column == 0 { plate.x0 } else { plate.x1 };
                    let inner_x = edge - sign * (enclosure + half);
                    let outer_x = edge + sign * (r.capm_via3_space + half);
                    let tie = Rect::new(
                        edge - tie_half,
                        cy - half - tie_side,
                        edge + tie_half,
                        cy - half + via + tie_side,
                    );
                    ((inner_x, cy), (outer_x, cy), tie)
                } else {
                    let sign = if row == 0 { -1 } else { 1 };
                    let edge = if row == 0 { plate.y0 } else { plate.y1 };
                    let inner_y = edge - sign * (enclosure + half);
                    let outer_y = edge + sign * (r.capm_via3_space + half);
                    let tie = Rect::new(
                        cx - half - tie_side,
                        edge - tie_half,
                        cx - half + via + tie_side,
                        edge + tie_half,
                    );
                    ((cx, inner_y), (cx, outer_y), tie)
                };
                for (x, y) in [inner, outer] {
                    let cut = Rect::new(x - half, y - half, x - half + via, y - half + via);
                    layout.add_net(Layer::Via3, cut, BOTTOM);
                }
                layout.add_net(Layer::Met4, tie, BOTTOM);
            }
        }

        // PORTS
        layout.pin(Layer::Met4, top_bar, &capacitor_port(0));
        layout.pin(Layer::Met4, bottom_bar, &capacitor_port(1));
        layout.pin(Layer::Met3, Rect::new(sheet.x0, sheet.y0, array.x0, array.y0), BOTTOM);
        Ok(layout)
    }

    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        let layout = self.layout(kit)?;
        let mut cell = Cell {
            name: name.to_string(),
            ports: self.ports(),
            netlist: self.netlist()?,
            layout,
        };
        cell.normalize();
        Ok(cell)
    }

    pub fn island_cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        let mut cell = Cell {
            name: name.to_string(),
            ports: self.ports().into_iter().filter(|port| port != "B").collect(),
            netlist: self.netlist()?,
            layout: self.plates(kit)?,
        };
        cell.normalize();
        Ok(cell)
    }
}
