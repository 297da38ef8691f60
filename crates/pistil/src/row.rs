use crate::geometry::{um, Layer, Layout, Nm, Rect};
use crate::kit::{Kit, MosKind};
use crate::netlist::{Device, Netlist};
use crate::{bail, Result};
use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Route {
    Up,
    Down,
    Join,
    Stay,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Gate {
    Strap,
    Local(String),
    Dummy(Side),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub route: Route,
}

// An island with an `x` has the left edge of its diffusion there, and
// otherwise follows the island before it at the diffusion spacing.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Island {
    pub terminals: Vec<Terminal>,
    pub gates: Vec<Gate>,
    pub x: Option<Nm>,
}

impl Island {
    pub fn start(net: &str, route: Route) -> Self {
        Island {
            terminals: vec![Terminal {
                net: net.to_string(),
                route,
            }],
            gates: Vec::new(),
            x: None,
        }
    }

    pub fn at(mut self, x: Nm) -> Self {
        self.x = Some(x);
        self
    }

    pub fn then(&mut self, gate: Gate, net: &str, route: Route) -> &mut Self {
        self.gates.push(gate);
        self.terminals.push(Terminal {
            net: net.to_string(),
            route,
        });
        self
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct RowSpec {
    pub kind: MosKind,
    pub width: Nm,
    pub length: Nm,
    pub islands: Vec<Island>,
    pub strap_net: String,
    pub body_net: String,
    pub device_prefix: String,
}

#[derive(Clone, Debug)]
pub struct Column {
    pub x: Nm,
    pub net: String,
    pub route: Route,
    pub met1_y0: Nm,
    pub met1_y1: Nm,
}

#[derive(Clone, Debug)]
pub struct Strap {
    pub net: String,
    pub li: Rect,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub layout: Layout,
    pub netlist: Netlist,
    pub columns: Vec<Column>,
    pub strap: Option<Strap>,
    pub diff: Rect,
    pub y_min: Nm,
    pub y_max: Nm,
    pub x_max: Nm,
}

pub fn stripe_width(kit: &Kit) -> Nm {
    let r = &kit.rules;
    let width = (r.mcon_size + 2 * r.met1_mcon_enclosure)
        .max(r.via_size + 2 * r.met1_via_enclosure_end)
        .max(r.met1_width);
    kit.snap_up(width / 2) * 2
}

// The narrowest li that holds both a contact and an mcon.
pub fn li_column_width(kit: &Kit) -> Nm {
    let r = &kit.rules;
    let width = (r.licon_size + 2 * r.li_licon_enclosure)
        .max(r.mcon_size + 2 * r.li_mcon_enclosure)
        .max(r.li_width);
    kit.snap_up(width / 2) * 2
}

pub fn track_height(kit: &Kit) -> Nm {
    let r = &kit.rules;
    let height = (r.via_size + 2 * r.met2_via_enclosure_end).max(r.met2_width);
    kit.snap_up(height / 2) * 2
}

fn count_fit(length: Nm, size: Nm, space: Nm) -> i64 {
    if length < size {
        0
    } else {
        (length - size) / (size + space) + 1
    }
}

pub(crate) fn spread(kit: &Kit, from: Nm, to: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    let n = count_fit(to - from, size, space);
    if n == 0 {
        return Vec::new();
    }
    let used = n * size + (n - 1) * space;
    let start = kit.snap_down(from + (to - from - used) / 2);
    (0..n).map(|i| start + i * (size + space)).collect()
}

pub(crate) fn at_least(kit: &Kit, what: &str, value: Nm, minimum: Nm, rule: &str) -> Result<()> {
    if value < minimum {
        bail!(
            "{what} {} um is under the kit's minimum {} um ({})",
            um(value),
            um(minimum),
            kit.rule_name(rule)
        );
    }
    Ok(())
}

struct Spacing {
    gate: Nm,
    end: Nm,
}

// The contact-to-gate gap and the diffusion beyond an island's outer contacts.
fn spacing(kit: &Kit) -> Spacing {
    let r = &kit.rules;
    let lc = r.licon_size;
    let enclosure = r.licon_diff_enclosure_end.max(r.licon_diff_enclosure);
    let gate = kit.snap_up(r.licon_gate_space.max((r.poly_space - lc + 1) / 2));
    let end = kit.snap_up((gate + lc + enclosure).max(r.diff_extension));
    Spacing { gate, end }
}

// Distance between the centres of neighbouring contact columns across a gate of length `length`.
pub fn terminal_pitch(kit: &Kit, length: Nm) -> Nm {
    let lc = kit.rules.licon_size;
    let gate = spacing(kit).gate;
    lc / 2 + gate + length + gate + lc / 2
}

// Distance from an island's outer contact column to the end of its diffusion.
pub fn terminal_margin(kit: &Kit) -> Nm {
    let spacing = spacing(kit);
    spacing.end - spacing.gate - kit.rules.licon_size / 2
}

// A row of poly contacts along a gate strap from x0 to x1, returning their box.
fn strap_contacts(kit: &Kit, layout: &mut Layout, net: &str, x0: Nm, x1: Nm, licon_y0: Nm) -> Result<Rect> {
    let r = &kit.rules;
    let lc = r.licon_size;
    let xs = spread(
        kit,
        x0 + r.licon_poly_enclosure,
        x1 - r.licon_poly_enclosure,
        lc,
        r.licon_space,
    );
    if xs.is_empty() {
        bail!("gate strap of net {net} too short for a contact");
    }
    for &lx in &xs {
        layout.add_net(Layer::Licon, Rect::new(lx, licon_y0, lx + lc, licon_y0 + lc), net);
    }
    Ok(Rect::new(xs[0], licon_y0, *xs.last().unwrap() + lc, licon_y0 + lc))
}

pub fn build_row(kit: &Kit, spec: &RowSpec) -> Result<Row> {
    check_dimensions(kit, spec)?;
    let levels = Levels::new(kit, spec)?;
    let mut builder = Builder::new(kit, spec, levels);
    builder.place_fingers()?;
    builder.route_drains_and_sources();
    builder.strap_gates()?;
    builder.strap_local_gates()?;
    Ok(builder.finish())
}

fn check_dimensions(kit: &Kit, spec: &RowSpec) -> Result<()> {
    let r = &kit.rules;
    if spec.islands.is_empty() {
        bail!("a device row needs at least one island");
    }
    at_least(kit, "W", spec.width, r.gate_width_min, "gate_width_min")?;
    at_least(kit, "L", spec.length, r.gate_length_min, "gate_length_min")?;
    if spec.width % r.grid != 0 || spec.length % r.grid != 0 {
        bail!("W and L must lie on the kit's {} nm grid", r.grid);
    }
    Ok(())
}

// Heights shared by every island of a row.
struct Levels {
    licon_ys: Vec<Nm>,
    mcon_ys: Vec<Nm>,
    li_y0: Nm,
    li_y1: Nm,
    met1_y0: Nm,
    met1_y1: Nm,
    strap_licon_y0: Nm,
    strap_poly_y0: Nm,
    strap_poly_y1: Nm,
    pad_licon_y0: Nm,
    pad_licon_y1: Nm,
    pad_poly_y0: Nm,
    pad_li_y0: Nm,
    pad_li_y1: Nm,
}

impl Levels {
    fn new(kit: &Kit, spec: &RowSpec) -> Result<Levels> {
        let r = &kit.rules;
        let w = spec.width;
        let lc = r.licon_size;
        let enclosure = r.licon_diff_enclosure_end.max(r.licon_diff_enclosure);
        let li_end = r.li_licon_enclosure_end;
        let poly_licon_space = match spec.kind {
            MosKind::Nmos => r.poly_licon_diff_space,
            MosKind::Pmos => r.poly_licon_diff_space.max(r.poly_licon_pdiff_space),
        };

        // contact column heights
        let licon_ys = spread(kit, enclosure, w - enclosure, lc, r.licon_space);
        if licon_ys.is_empty() {
            bail!("W {} um is too narrow for one diffusion contact", um(w));
        }
        let licon_bottom = licon_ys[0];
        let licon_top = *licon_ys.last().unwrap() + lc;
        let mut li_y0 = licon_bottom - li_end;
        let mut li_y1 = licon_top + li_end;
        let li_width = li_column_width(kit);
        let li_min_length = kit.snap_up((r.li_area + li_width - 1) / li_width + r.grid);
        if li_y1 - li_y0 < li_min_length {
            let grow = kit.snap_up((li_min_length - (li_y1 - li_y0) + 1) / 2);
            li_y0 -= grow;
            li_y1 += grow;
        }
        let mcon_ys = spread(
            kit,
            li_y0 + r.li_mcon_enclosure_end,
            li_y1 - r.li_mcon_enclosure_end,
            r.mcon_size,
            r.mcon_space,
        );
        if mcon_ys.is_empty() {
            bail!("W {} um is too narrow for one metal contact", um(w));
        }
        let met1_y0 = mcon_ys[0] - r.met1_mcon_enclosure_end;
        let met1_y1 = *mcon_ys.last().unwrap() + r.mcon_size + r.met1_mcon_enclosure_end;

        // gate strap heights
        let has_local = spec
            .islands
            .iter()
            .any(|island| island.gates.iter().any(|g| matches!(g, Gate::Local(_))));
        let has_strap = spec
            .islands
            .iter()
            .any(|island| island.gates.iter().any(|g| *g == Gate::Strap));
        if has_local && has_strap {
            bail!("a row takes either one gate strap or local straps, not both");
        }
        let mut strap_licon_y0 = kit.snap_up((li_y1 + r.li_space + li_end).max(w + poly_licon_space));
        if has_local {
            let pad_floor = met1_y1 + r.met1_space + r.met1_mcon_enclosure_end - (lc - r.mcon_size) / 2;
            strap_licon_y0 = strap_licon_y0.max(kit.snap_up(pad_floor));
        }
        let strap_licon_y1 = strap_licon_y0 + lc;
        let strap_poly_y0 = strap_licon_y0 - r.licon_poly_enclosure_end;
        let strap_poly_y1 = strap_licon_y1 + r.licon_poly_enclosure_end;
        if strap_poly_y0 - w < r.poly_diff_space {
            bail!("gate strap too close to diffusion");
        }

        // dummy pad heights
        let pad_licon_y1 = kit.snap_down((-poly_licon_space).min(li_y0 - r.li_space - li_end));
        let pad_licon_y0 = pad_licon_y1 - lc;

        Ok(Levels {
            licon_ys,
            mcon_ys,
            li_y0,
            li_y1,
            met1_y0,
            met1_y1,
            strap_licon_y0,
            strap_poly_y0,
            strap_poly_y1,
            pad_licon_y0,
            pad_licon_y1,
            pad_poly_y0: pad_licon_y0 - r.licon_poly_enclosure_end,
            pad_li_y0: pad_licon_y0 - li_end,
            pad_li_y1: pad_licon_y1 + li_end,
        })
    }
}

struct Builder<'a> {
    kit: &'a Kit,
    spec: &'a RowSpec,
    levels: Levels,
    layout: Layout,
    netlist: Netlist,
    columns: Vec<Column>,
    strapped: Vec<(Nm, Nm)>,
    local_runs: Vec<(String, Nm, Nm)>,
    extended: BTreeMap<usize, Nm>,
    strap: Option<Strap>,
    device_index: usize,
    y_min: Nm,
    y_max: Nm,
    x_min: Option<Nm>,
    x_max: Nm,
}

impl<'a> Builder<'a> {
    fn new(kit: &'a Kit, spec: &'a RowSpec, levels: Levels) -> Self {
        let r = &kit.rules;
        Builder {
            kit,
            spec,
            levels,
            layout: Layout::new(),
            netlist: Netlist::new(),
            columns: Vec::new(),
            strapped: Vec::new(),
            local_runs: Vec::new(),
            extended: BTreeMap::new(),
            strap: None,
            device_index: 0,
            y_min: -r.poly_endcap,
            y_max: spec.width + r.poly_endcap,
            x_min: None,
            x_max: 0,
        }
    }

    fn place_fingers(&mut self) -> Result<()> {
        let r = &self.kit.rules;
        let mut x = 0;
        for (island_index, island) in self.spec.islands.iter().enumerate() {
            if island.terminals.len() != island.gates.len() + 1 || island.gates.is_empty() {
                bail!("island {island_index} needs one more terminal than gates, and one gate at least");
            }
            if island_index > 0 {
                x += r.diff_space;
            }
            if let Some(at) = island.x {
                if at < x || at % r.grid != 0 {
                    bail!(
                        "island {island_index} at x {} um is off the grid or within the diffusion spacing of the island before it",
                        um(at)
                    );
                }
                x = at;
            }
            x = self.place_island(island, x)?;
        }
        Ok(())
    }

    // Draws an island from its left diffusion edge and returns its right one.
    fn place_island(&mut self, island: &Island, diff_x0: Nm) -> Result<Nm> {
        let outer = terminal_margin(self.kit);
        let pitch = terminal_pitch(self.kit, self.spec.length);
        self.x_min.get_or_insert(diff_x0);
        let mut centers = Vec::new();
        let mut cursor = diff_x0 + outer;
        for _ in &island.terminals {
            centers.push(cursor);
            cursor += pitch;
        }
        let diff_x1 = *centers.last().unwrap() + outer;
        self.layout
            .add(Layer::Diff, Rect::new(diff_x0, 0, diff_x1, self.spec.width));

        let first_column = self.columns.len();
        self.place_contacts(island, &centers);
        self.place_gates(island, &centers, first_column)?;
        self.x_max = self.x_max.max(diff_x1);
        Ok(diff_x1)
    }

    fn place_contacts(&mut self, island: &Island, centers: &[Nm]) {
        let r = &self.kit.rules;
        let lc = r.licon_size;
        let levels = &self.levels;
        for (terminal, &cx) in island.terminals.iter().zip(centers) {
            for &y in &levels.licon_ys {
                self.layout.add_net(
                    Layer::Licon,
                    Rect::new(cx - lc / 2, y, cx - lc / 2 + lc, y + lc),
                    &terminal.net,
                );
            }
            for &y in &levels.mcon_ys {
                self.layout.add_net(
                    Layer::Mcon,
                    Rect::new(
                        cx - r.mcon_size / 2,
                        y,
                        cx - r.mcon_size / 2 + r.mcon_size,
                        y + r.mcon_size,
                    ),
                    &terminal.net,
                );
            }
            self.columns.push(Column {
                x: cx,
                net: terminal.net.clone(),
                route: terminal.route,
                met1_y0: levels.met1_y0,
                met1_y1: levels.met1_y1,
            });
        }
    }

    fn place_gates(&mut self, island: &Island, centers: &[Nm], first_column: usize) -> Result<()> {
        let spec = self.spec;
        let r = &self.kit.rules;
        let l = spec.length;
        let gate_space = spacing(self.kit).gate;
        let mut previous_local: Option<String> = None;
        for (i, gate) in island.gates.iter().enumerate() {
            let gate_x0 = centers[i] + r.licon_size / 2 + gate_space;
            let gate_x1 = gate_x0 + l;
            let (left, right) = (&island.terminals[i], &island.terminals[i + 1]);
            let continues = matches!((gate, &previous_local), (Gate::Local(net), Some(last)) if net == last);
            previous_local = match gate {
                Gate::Local(net) => Some(net.clone()),
                _ => None,
            };
            let gate_net = match gate {
                Gate::Local(net) => {
                    self.layout.add_net(
                        Layer::Poly,
                        Rect::new(gate_x0, -r.poly_endcap, gate_x1, self.levels.strap_poly_y1),
                        net,
                    );
                    if continues {
                        self.local_runs.last_mut().expect("a run in progress").2 = gate_x1;
                    } else {
                        self.local_runs.push((net.clone(), gate_x0, gate_x1));
                    }
                    net.clone()
                }
                Gate::Strap => {
                    self.layout.add_net(
                        Layer::Poly,
                        Rect::new(gate_x0, -r.poly_endcap, gate_x1, self.levels.strap_poly_y1),
                        &spec.strap_net,
                    );
                    self.strapped.push((gate_x0, gate_x1));
                    spec.strap_net.clone()
                }
                Gate::Dummy(side) => {
                    // the gate ties to the outer terminal, the other one keeps its clearance
                    let (near, far) = match side {
                        Side::Left => (i, i + 1),
                        Side::Right => (i + 1, i),
                    };
                    let neighbour = &island.terminals[near].net;
                    let (column_x, other_x) = (centers[near], centers[far]);
                    self.end_in_dummy(neighbour, (gate_x0, gate_x1), column_x, other_x)?;
                    self.extended.insert(first_column + near, self.levels.pad_li_y0);
                    neighbour.clone()
                }
            };
            let (source, drain) = if i % 2 == 0 { (left, right) } else { (right, left) };
            self.netlist.add(Device {
                name: format!("{}{}", spec.device_prefix, self.device_index),
                kind: spec.kind,
                drain: drain.net.clone(),
                gate: gate_net,
                source: source.net.clone(),
                body: spec.body_net.clone(),
                width: spec.width,
                length: l,
            });
            self.device_index += 1;
        }
        Ok(())
    }

    // A dummy gate runs down past the diffusion to a contact pad, and li joins the pad to
    // the contact column at `column_x`, clear of the one at `other_x`.
    fn end_in_dummy(&mut self, net: &str, (gate_x0, gate_x1): (Nm, Nm), column_x: Nm, other_x: Nm) -> Result<()> {
        let kit = self.kit;
        let r = &kit.rules;
        let levels = &self.levels;
        let l = self.spec.length;
        let lc = r.licon_size;
        let li_width = li_column_width(kit);
        let gx = kit.snap_down((gate_x0 + gate_x1) / 2);
        let pad_width = l.max(lc + 2 * r.licon_poly_enclosure);
        self.layout.add_net(
            Layer::Poly,
            Rect::new(gate_x0, levels.pad_poly_y0, gate_x1, self.spec.width + r.poly_endcap),
            net,
        );
        if pad_width > l {
            self.layout.add_net(
                Layer::Poly,
                Rect::new(
                    gx - pad_width / 2,
                    levels.pad_poly_y0,
                    gx - pad_width / 2 + pad_width,
                    levels.pad_licon_y1 + r.licon_poly_enclosure_end,
                ),
                net,
            );
        }
        let licon = Rect::new(gx - lc / 2, levels.pad_licon_y0, gx - lc / 2 + lc, levels.pad_licon_y1);
        self.layout.add_net(Layer::Licon, licon, net);
        self.layout.add(Layer::Npc, licon.grow(r.npc_licon_enclosure));
        if (gx - other_x).abs() - li_width < r.li_space {
            bail!("L {} um leaves no room for a dummy gate contact", um(l));
        }
        self.layout.add_net(
            Layer::Li,
            Rect::new(
                gx - li_width / 2,
                levels.pad_li_y0,
                gx - li_width / 2 + li_width,
                levels.pad_li_y1,
            ),
            net,
        );
        self.layout.add_net(
            Layer::Li,
            Rect::new(
                gx.min(column_x),
                levels.pad_li_y0,
                gx.max(column_x),
                levels.pad_li_y0 + li_width,
            ),
            net,
        );
        self.y_min = self
            .y_min
            .min(levels.pad_poly_y0)
            .min(levels.pad_li_y0)
            .min(licon.y0 - r.npc_licon_enclosure);
        Ok(())
    }

    // column li, extended down where a dummy gate ties to it
    fn route_drains_and_sources(&mut self) {
        let li_width = li_column_width(self.kit);
        for (index, column) in self.columns.iter().enumerate() {
            let y0 = self.extended.get(&index).copied().unwrap_or(self.levels.li_y0);
            self.layout.add_net(
                Layer::Li,
                Rect::new(
                    column.x - li_width / 2,
                    y0,
                    column.x - li_width / 2 + li_width,
                    self.levels.li_y1,
                ),
                &column.net,
            );
        }
    }

    fn strap_gates(&mut self) -> Result<()> {
        if self.strapped.is_empty() {
            return Ok(());
        }
        let r = &self.kit.rules;
        let net = &self.spec.strap_net;
        let levels = &self.levels;
        let x0 = self.strapped.iter().map(|g| g.0).min().unwrap();
        let x1 = self.strapped.iter().map(|g| g.1).max().unwrap();
        self.layout.add_net(
            Layer::Poly,
            Rect::new(x0, levels.strap_poly_y0, x1, levels.strap_poly_y1),
            net,
        );
        let contacts = strap_contacts(self.kit, &mut self.layout, net, x0, x1, levels.strap_licon_y0)?;
        let npc = contacts.grow(r.npc_licon_enclosure);
        self.layout.add(Layer::Npc, npc);
        let li = contacts.grow(r.li_licon_enclosure_end);
        self.y_max = self.y_max.max(levels.strap_poly_y1).max(npc.y1).max(li.y1);
        self.strap = Some(Strap { net: net.clone(), li });
        Ok(())
    }

    // local straps, each brought up in metal 1 from its middle
    fn strap_local_gates(&mut self) -> Result<()> {
        let kit = self.kit;
        let r = &kit.rules;
        let levels = &self.levels;
        let lc = r.licon_size;
        let mut npc_span: Option<Rect> = None;
        for (net, x0, x1) in &self.local_runs {
            self.layout.add_net(
                Layer::Poly,
                Rect::new(*x0, levels.strap_poly_y0, *x1, levels.strap_poly_y1),
                net,
            );
            let contacts = strap_contacts(kit, &mut self.layout, net, *x0, *x1, levels.strap_licon_y0)?;
            let npc = contacts.grow(r.npc_licon_enclosure);
            npc_span = Some(npc_span.map_or(npc, |span| span.union(&npc)));
            let li = contacts.grow(r.li_licon_enclosure_end);
            self.layout.add_net(Layer::Li, li, net);
            let cx = kit.snap_down((x0 + x1) / 2);
            let mcon_y0 = levels.strap_licon_y0 + (lc - r.mcon_size) / 2;
            self.layout.add_net(
                Layer::Mcon,
                Rect::new(
                    cx - r.mcon_size / 2,
                    mcon_y0,
                    cx - r.mcon_size / 2 + r.mcon_size,
                    mcon_y0 + r.mcon_size,
                ),
                net,
            );
            let half = stripe_width(kit) / 2;
            if let Some(column) = self
                .columns
                .iter()
                .find(|c| c.route == Route::Up && (c.x - cx).abs() < 2 * half + r.met1_space)
            {
                bail!("local gate strap of net {net} rises where net {} rises", column.net);
            }
            self.columns.push(Column {
                x: cx,
                net: net.clone(),
                route: Route::Up,
                met1_y0: mcon_y0 - r.met1_mcon_enclosure_end,
                met1_y1: mcon_y0 + r.mcon_size + r.met1_mcon_enclosure_end,
            });
            self.y_max = self.y_max.max(levels.strap_poly_y1).max(li.y1).max(npc.y1);
        }
        if let Some(npc) = npc_span {
            self.layout.add(Layer::Npc, npc);
        }
        Ok(())
    }

    fn finish(self) -> Row {
        Row {
            layout: self.layout,
            netlist: self.netlist,
            columns: self.columns,
            strap: self.strap,
            diff: Rect::new(self.x_min.unwrap_or(0), 0, self.x_max, self.spec.width),
            y_min: self.y_min,
            y_max: self.y_max,
            x_max: self.x_max,
        }
    }
}
