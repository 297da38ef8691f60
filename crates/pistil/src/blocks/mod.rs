use crate::cell::{Cell, BODY};
use crate::geometry::{Layer, Layout, Nm, Pin, Rect};
use crate::kit::{Kit, MosKind};
use crate::netlist::Netlist;
use crate::primitives::mos::Mos;
use crate::ring::{ring_margin, ring_width, IslandRing, RingKind};
use crate::row::{stripe_width, track_height};
use crate::sizing::CoreSizing;
use crate::{bail, Error, Result};
use std::collections::{BTreeMap, BTreeSet};

pub mod driver;
pub mod oscillator;
pub mod ota;

// A block stands its devices in islands, one above the other, with a bus
// channel on each outer side. Every pin reaches the bus of its side on a
// straight met2 wire, which crosses only the members between it and that
// side, and those only where they carry no met2 of another net.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

struct Member {
    instance: String,
    side: Side,
    layout: Layout,
    pins: Vec<Pin>,
    width: Nm,
    height: Nm,
    x: Nm,
    y: Nm,
    ringed: bool,
}

impl Member {
    fn frame(&self) -> Rect {
        Rect::new(self.x, self.y, self.x + self.width, self.y + self.height)
    }

    // The y spans of the member's met2, and of the wires that leave its pins, in its own frame.
    fn met2_spans(&self, kit: &Kit) -> Vec<(Nm, Nm, String)> {
        let mut spans: Vec<(Nm, Nm, String)> = self
            .layout
            .on(Layer::Met2)
            .map(|s| (s.rect.y0, s.rect.y1, s.net.clone().unwrap_or_default()))
            .collect();
        let track = track_height(kit);
        for pin in &self.pins {
            let (_, cy) = pin.rect.center();
            match pin.layer {
                Layer::Met2 => spans.push((pin.rect.y0, pin.rect.y1, pin.net.clone())),
                Layer::Met1 => spans.push((cy - track / 2, cy + track / 2, pin.net.clone())),
                _ => {}
            }
        }
        spans
    }
}

struct Island {
    kind: MosKind,
    body: String,
    rows: Vec<Vec<usize>>,
}

pub struct Block<'a> {
    kit: &'a Kit,
    name: String,
    ports: Vec<String>,
    members: Vec<Member>,
    levels: Vec<Island>,
    over: Vec<usize>,
    stretch: Nm,
    netlist: Netlist,
    names: BTreeSet<String>,
    rails: Vec<String>,
}

// Space between islands, between the islands and the channels, and around
// the bridges: the widest of the rules that two unrelated rings may meet.
pub fn cell_gap(kit: &Kit) -> Nm {
    let r = &kit.rules;
    let widest = [
        r.nwell_space,
        r.hvi_space,
        r.hvntm_space,
        r.implant_space,
        2 * r.met1_space,
        2 * r.met2_space,
    ]
    .into_iter()
    .max()
    .unwrap();
    kit.snap_up(widest + r.grid)
}

// Space between the members of one island row.
pub fn member_gap(kit: &Kit) -> Result<Nm> {
    Ok(kit.snap_up(kit.rule("member_space")?.max(cell_gap(kit))))
}

fn bus_pitch(kit: &Kit) -> Nm {
    let r = &kit.rules;
    kit.snap_up(stripe_width(kit) + (2 * r.met1_space).max(r.via_space))
}

fn wire_pitch(kit: &Kit) -> Nm {
    let r = &kit.rules;
    kit.snap_up(track_height(kit) + (2 * r.met2_space).max(r.via_space))
}

impl<'a> Block<'a> {
    pub fn new(kit: &'a Kit, name: &str, ports: &[&str]) -> Self {
        Block {
            kit,
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            members: Vec::new(),
            levels: Vec::new(),
            over: Vec::new(),
            stretch: 0,
            netlist: Netlist::new(),
            names: BTreeSet::new(),
            rails: Vec::new(),
        }
    }

    pub fn rails(&mut self, nets: &[&str]) {
        self.rails = nets.iter().map(|n| n.to_string()).collect();
    }

    fn context(&self, instance: &str, e: Error) -> Error {
        Error::new(format!("block {} instance {instance}: {e}", self.name))
    }

    // Opens an island of one device kind whose ring and bodies take `body`,
    // with its first row.
    pub fn island(&mut self, kind: MosKind, body: &str) {
        self.levels.push(Island {
            kind,
            body: body.to_string(),
            rows: vec![Vec::new()],
        });
    }

    // Opens the next row of the current island, above the last one.
    pub fn row(&mut self) -> Result<()> {
        match self.levels.last_mut() {
            Some(island) => {
                island.rows.push(Vec::new());
                Ok(())
            }
            None => bail!("block {}: a row opens only in an island", self.name),
        }
    }

    // Places a cell drawn for an island in the current row, from its side
    // inwards. Every port is joined to a block net, the cell's body takes the
    // island's, and its inner nets take the instance's name.
    pub fn place(&mut self, instance: &str, cell: Cell, side: Side, joins: &[(&str, &str)]) -> Result<()> {
        let body = match self.levels.last() {
            Some(island) => island.body.clone(),
            None => return Err(self.context(instance, Error::new("no island is open"))),
        };
        if cell.ports.iter().any(|port| port == BODY) {
            return Err(self.context(
                instance,
                Error::new(format!(
                    "cell {} has a ring of its own and stands in no island",
                    cell.name
                )),
            ));
        }
        let index = self.add(instance, cell, side, joins, Some(&body))?;
        self.join_row(index);
        Ok(())
    }

    // A cell with a ring of its own, such as a pair whose well is its source,
    // stands in a row of the current island. The space around it keeps its
    // well clear of the island's n diffusion and its well tap clear of the
    // island's p tap, where the kit rules that.
    pub fn place_ringed(&mut self, instance: &str, cell: Cell, side: Side, joins: &[(&str, &str)]) -> Result<()> {
        if self.levels.is_empty() {
            return Err(self.context(instance, Error::new("no island is open")));
        }
        let index = self.add(instance, cell, side, joins, None)?;
        let kit = self.kit;
        let well_tap = kit.rule_values.get("nwell_diff_ptap_space").copied().unwrap_or(0);
        let pad = kit.snap_up(kit.rules.nwell_ndiff_space.max(well_tap) + kit.rules.grid);
        let member = &mut self.members[index];
        member.layout.shift(pad, pad);
        for pin in &mut member.pins {
            pin.rect = pin.rect.shift(pad, pad);
        }
        member.width += 2 * pad;
        member.height += 2 * pad;
        member.ringed = true;
        self.join_row(index);
        Ok(())
    }

    fn join_row(&mut self, index: usize) {
        if let Some(island) = self.levels.last_mut() {
            island.rows.last_mut().expect("an island opens with a row").push(index);
        }
    }

    // A capacitor over the islands, joined to the channel on `side`. Its
    // pins must lie on the metals above met2, which no island uses.
    pub fn place_over(&mut self, instance: &str, cell: Cell, side: Side, joins: &[(&str, &str)]) -> Result<()> {
        if let Some(pin) = cell
            .layout
            .pins
            .iter()
            .find(|p| !matches!(p.layer, Layer::Met3 | Layer::Met4))
        {
            return Err(self.context(
                instance,
                Error::new(format!(
                    "pin {} of cell {} lies on {}, under the plates",
                    pin.net,
                    cell.name,
                    pin.layer.key()
                )),
            ));
        }
        let index = self.add(instance, cell, side, joins, None)?;
        self.over.push(index);
        Ok(())
    }

    // Single devices of the current row, each given as its name, device,
    // drain, gate and source.
    pub fn place_devices(&mut self, side: Side, devices: &[(&str, Mos, &str, &str, &str)]) -> Result<()> {
        for (name, device, drain, gate, source) in devices {
            let cell = device.island_cell(self.kit, name)?;
            self.place(name, cell, side, &[("D", drain), ("G", gate), ("S", source)])?;
        }
        Ok(())
    }

    fn add(
        &mut self,
        instance: &str,
        cell: Cell,
        side: Side,
        joins: &[(&str, &str)],
        body: Option<&str>,
    ) -> Result<usize> {
        if !self.names.insert(instance.to_string()) {
            return Err(self.context(instance, Error::new("the name is taken")));
        }
        let joins: BTreeMap<&str, &str> = joins.iter().copied().collect();
        for port in joins.keys() {
            if !cell.ports.iter().any(|p| p == port) {
                return Err(self.context(instance, Error::new(format!("cell {} has no port {port}", cell.name))));
            }
        }
        for port in &cell.ports {
            if !joins.contains_key(port.as_str()) {
                return Err(self.context(
                    instance,
                    Error::new(format!("port {port} of cell {} is not joined", cell.name)),
                ));
            }
        }
        let rename = |net: &str| match (joins.get(net), body) {
            (Some(outer), _) => outer.to_string(),
            (None, Some(body)) if net == BODY => body.to_string(),
            _ => format!("{instance}_{net}"),
        };

        for device in &cell.netlist.devices {
            let mut device = device.clone();
            device.name = format!("{instance}_{}", device.name);
            for net in [
                &mut device.drain,
                &mut device.gate,
                &mut device.source,
                &mut device.body,
            ] {
                *net = rename(net);
            }
            self.netlist.add(device);
        }
        for passive in &cell.netlist.passives {
            let mut passive = passive.clone();
            passive.name = format!("{instance}_{}", passive.name);
            for net in &mut passive.terminals {
                *net = rename(net);
            }
            self.netlist.add_passive(passive);
        }

        let mut layout = Layout::new();
        for shape in &cell.layout.shapes {
            match &shape.net {
                Some(net) => layout.add_net(shape.layer, shape.rect, &rename(net)),
                None => layout.add(shape.layer, shape.rect),
            }
        }
        let mut pins = Vec::new();
        for port in &cell.ports {
            let pin = cell
                .layout
                .pins
                .iter()
                .filter(|pin| &pin.net == port)
                .min_by_key(|pin| pin.layer != Layer::Met2)
                .ok_or_else(|| {
                    self.context(
                        instance,
                        Error::new(format!("port {port} of cell {} has no pin", cell.name)),
                    )
                })?;
            pins.push(Pin {
                layer: pin.layer,
                rect: pin.rect,
                net: rename(port),
            });
        }
        let bbox = layout
            .bbox()
            .ok_or_else(|| self.context(instance, Error::new(format!("cell {} has no shapes", cell.name))))?;
        if bbox.x0 != 0 || bbox.y0 != 0 {
            return Err(self.context(instance, Error::new(format!("cell {} is not normalized", cell.name))));
        }
        self.members.push(Member {
            instance: instance.to_string(),
            side,
            layout,
            pins,
            width: bbox.x1,
            height: bbox.y1,
            x: 0,
            y: 0,
            ringed: false,
        });
        Ok(self.members.len() - 1)
    }

    // ARRANGEMENT

    // The width inside an island ring that a row needs.
    fn row_width(&self, row: &[usize]) -> Result<Nm> {
        let widths: Nm = row.iter().map(|&m| self.members[m].width).sum();
        let gaps = (row.len().max(1) as Nm - 1) * member_gap(self.kit)?;
        Ok(widths + gaps + 2 * ring_margin(self.kit))
    }

    // Puts the row's members at their x, from each side inwards, and raises
    // each one until its wires clear every member between it and its side.
    fn place_row(&mut self, row: &[usize], inner: Rect, y: Nm) -> Result<Nm> {
        let kit = self.kit;
        let space = kit.rules.met2_space.max(kit.rules.via_space);
        let gap = member_gap(kit)?;
        let margin = ring_margin(kit);
        let mut height = 0;
        for side in [Side::Left, Side::Right] {
            let order: Vec<usize> = row.iter().copied().filter(|&m| self.members[m].side == side).collect();
            let mut edge = match side {
                Side::Left => inner.x0 + margin,
                Side::Right => inner.x1 - margin,
            };
            for (k, &m) in order.iter().enumerate() {
                let width = self.members[m].width;
                self.members[m].x = match side {
                    Side::Left => edge,
                    Side::Right => edge - width,
                };
                edge = match side {
                    Side::Left => edge + width + gap,
                    Side::Right => edge - width - gap,
                };
                let spans = self.members[m].met2_spans(kit);
                let crossed: Vec<(Nm, Nm, String)> = order[..k]
                    .iter()
                    .flat_map(|&c| {
                        let raise = self.members[c].y - y;
                        self.members[c]
                            .met2_spans(kit)
                            .into_iter()
                            .map(move |(y0, y1, net)| (y0 + raise, y1 + raise, net))
                    })
                    .collect();
                // Wires of one net may lie on one another exactly, and otherwise
                // keep the spacing, so that their vias on the bus never crowd.
                let clash = |raise: Nm| {
                    spans.iter().any(|(y0, y1, net)| {
                        let (a0, a1) = (y0 + raise, y1 + raise);
                        crossed.iter().any(|(c0, c1, other)| {
                            let aligned = other == net && (*c0, *c1) == (a0, a1);
                            !aligned && *c0 < a1 + space && a0 - space < *c1
                        })
                    })
                };
                let ceiling = 4 * self.members[m].height + 20 * track_height(kit);
                let mut raise = 0;
                while clash(raise) {
                    raise += kit.rules.grid;
                    if raise > ceiling {
                        bail!(
                            "block {}: no height in its row lets the wires of {} pass the members beside it",
                            self.name,
                            self.members[m].instance
                        );
                    }
                }
                self.members[m].y = y + raise;
                height = height.max(raise + self.members[m].height);
            }
        }
        let mut frames: Vec<Rect> = row.iter().map(|&m| self.members[m].frame()).collect();
        frames.sort_by_key(|f| f.x0);
        if frames.windows(2).any(|pair| pair[1].x0 - pair[0].x1 < gap) {
            bail!(
                "block {}: the members of a row at y {} overlap",
                self.name,
                crate::geometry::um(y)
            );
        }
        Ok(height)
    }

    // Every diffusion of a row lies within the latch-up distance of the tap
    // below or above it.
    fn check_latch_up(&self, row: &[usize], below: Nm, above: Nm) -> Result<()> {
        let distance = self.kit.rule("tap_distance_max")?;
        for &m in row.iter().filter(|&&m| !self.members[m].ringed) {
            let member = &self.members[m];
            for diff in member.layout.on(Layer::Diff) {
                let (y0, y1) = (diff.rect.y0 + member.y, diff.rect.y1 + member.y);
                let middle = (below + above) / 2;
                let worst = if y0 <= middle && middle <= y1 {
                    (above - below) / 2
                } else {
                    [y0, y1].into_iter().map(|y| (y - below).min(above - y)).max().unwrap()
                };
                if worst > distance {
                    bail!(
                        "block {}: diffusion of {} lies {} um from the nearest tap, over the kit's {} um ({})",
                        self.name,
                        member.instance,
                        crate::geometry::um(worst),
                        crate::geometry::um(distance),
                        self.kit.rule_name("tap_distance_max")
                    );
                }
            }
        }
        Ok(())
    }

    // Draws the islands from the bottom up and returns their layout, the
    // rings' body pins and the outer boxes of the rings. A capacitor taller
    // than the islands stretches the top row of the last one, so that every
    // plate stands over a ring.
    fn arrange(&mut self) -> Result<(Layout, Vec<Pin>, Vec<Rect>)> {
        let mut drawn = self.arrange_once()?;
        let tallest = self.over.iter().map(|&m| self.members[m].height).max().unwrap_or(0);
        if tallest > drawn.3 {
            self.stretch = tallest - drawn.3;
            drawn = self.arrange_once()?;
        }
        let (layout, pins, outers, _) = drawn;
        for &m in &self.over {
            let member = &self.members[m];
            for plate in member.layout.on(Layer::Capm) {
                let plate = plate.rect.shift(member.x, member.y);
                if !outers.iter().any(|outer| outer.overlaps(&plate)) {
                    bail!(
                        "block {}: a plate of {} at {} stands over no island",
                        self.name,
                        member.instance,
                        plate
                    );
                }
            }
        }
        Ok((layout, pins, outers))
    }

    fn arrange_once(&mut self) -> Result<(Layout, Vec<Pin>, Vec<Rect>, Nm)> {
        let kit = self.kit;
        let gap = cell_gap(kit);
        let width = ring_width(kit);
        let margin = ring_margin(kit);
        if self.levels.is_empty() {
            bail!("block {} places no cell", self.name);
        }

        let mut inside = 0;
        for island in &self.levels {
            for (index, row) in island.rows.iter().enumerate() {
                if row.is_empty() {
                    bail!(
                        "block {}: row {index} of the {} island is empty",
                        self.name,
                        island.body
                    );
                }
                inside = inside.max(self.row_width(row)? + 2 * width);
            }
        }
        for &m in &self.over {
            inside = inside.max(self.members[m].width);
        }
        let inside = kit.snap_up(inside);

        let mut layout = Layout::new();
        let mut ring_pins = Vec::new();
        let mut outers = Vec::new();
        let mut top: Option<Nm> = None;
        let levels = std::mem::take(&mut self.levels);
        for (level, island) in levels.iter().enumerate() {
            let mut part = Layout::new();
            let mut placed = Vec::new();
            let inner_x = Rect::new(width, 0, inside - width, 0);
            let mut y = width + margin;
            let mut strips = Vec::new();
            let mut taps = vec![width];
            for (index, row) in island.rows.iter().enumerate() {
                let mut height = self.place_row(row, inner_x, y)?;
                let last = index + 1 == island.rows.len();
                if last && level + 1 == levels.len() {
                    height += self.stretch;
                }
                y += height + margin;
                if !last {
                    strips.push(y);
                    taps.push(y);
                    taps.push(y + width);
                    y += width + margin;
                }
                placed.extend(row.iter().copied());
            }
            taps.push(y);
            for (index, row) in island.rows.iter().enumerate() {
                self.check_latch_up(row, taps[2 * index], taps[2 * index + 1])?;
            }
            let ring = IslandRing {
                kind: match island.kind {
                    MosKind::Nmos => RingKind::Substrate,
                    MosKind::Pmos => RingKind::Well,
                },
                inner: Rect::new(width, width, inside - width, y),
                strips,
                net: island.body.clone(),
            };
            let mut drawn = ring.layout(kit)?;
            let level_pins = std::mem::take(&mut drawn.pins);
            part.append(drawn);
            for &m in &placed {
                let member = &self.members[m];
                let mut shifted = member.layout.clone();
                shifted.shift(member.x, member.y);
                part.append(shifted);
            }

            // stack the island on the one below at the gap
            let bbox = part.bbox().expect("an island has shapes");
            let dy = match top {
                Some(t) => t + gap - bbox.y0,
                None => -bbox.y0,
            };
            part.shift(0, dy);
            for &m in &placed {
                self.members[m].y += dy;
            }
            for mut pin in level_pins {
                pin.rect = pin.rect.shift(0, dy);
                ring_pins.push(pin);
            }
            outers.push(ring.inner.grow(width).shift(0, dy));
            top = Some(bbox.y1 + dy);
            layout.append(part);
        }
        self.levels = levels;
        let top = top.expect("at least one island");

        // capacitors over the middle of the islands, towards their channel
        for &m in &self.over {
            let member = &mut self.members[m];
            member.x = match member.side {
                Side::Left => 0,
                Side::Right => inside - member.width,
            };
            member.y = kit.snap_down(((top - member.height) / 2).max(0));
            let mut shifted = member.layout.clone();
            shifted.shift(member.x, member.y);
            layout.append(shifted);
        }
        Ok((layout, ring_pins, outers, top))
    }

    pub fn cell(mut self) -> Result<Cell> {
        let kit = self.kit;
        let r = &kit.rules;
        let (mut layout, ring_pins, _) = self.arrange()?;
        let gap = cell_gap(kit);
        let stripe = stripe_width(kit);
        let track = track_height(kit);
        let half = stripe / 2;
        let reach = r.via_size / 2 + r.met2_via_enclosure_end.max(r.met1_via_enclosure_end);

        // every pin with the side of its channel, in block coordinates
        let mut pins: Vec<(Side, Pin, Option<usize>)> = Vec::new();
        for (index, member) in self.members.iter().enumerate() {
            for pin in &member.pins {
                let rect = pin.rect.shift(member.x, member.y);
                let over = self.over.contains(&index).then_some(index);
                pins.push((
                    member.side,
                    Pin {
                        layer: pin.layer,
                        rect,
                        net: pin.net.clone(),
                    },
                    over,
                ));
            }
        }
        for pin in ring_pins {
            pins.push((Side::Left, pin, None));
        }
        let extent = layout.bbox().expect("the block has shapes");

        // BUS CHANNELS
        let mut sides: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
        for (side, pin, _) in &pins {
            sides.entry(pin.net.clone()).or_default().insert(*side as usize);
        }
        for port in &self.ports {
            if !sides.contains_key(port) {
                bail!("block {}: port {port} joins no instance", self.name);
            }
        }
        // The rails stand nearest the islands, so that the rings' short wires
        // end before the landings of other nets' via stacks.
        let mut order: Vec<(&String, &BTreeSet<usize>)> = sides.iter().collect();
        order.sort_by_key(|(net, _)| (!self.rails.contains(*net), (*net).clone()));
        let mut bus_x: BTreeMap<(String, usize), Nm> = BTreeMap::new();
        let mut count = [0, 0];
        for (net, columns) in order {
            for &column in columns {
                let offset = gap + half + count[column] * bus_pitch(kit);
                let x = if column == 0 {
                    extent.x0 - offset
                } else {
                    extent.x1 + offset
                };
                bus_x.insert((net.clone(), column), kit.snap_down(x));
                count[column] += 1;
            }
        }
        let mut span: BTreeMap<(String, usize), (Nm, Nm)> = BTreeMap::new();
        let mut extend = |key: (String, usize), y: Nm| {
            let entry = span.entry(key).or_insert((y, y));
            entry.0 = entry.0.min(y);
            entry.1 = entry.1.max(y);
        };

        // PINS TO BUSES
        let mut wires: Vec<(usize, Rect, String)> = Vec::new();
        for (side, pin, over) in &pins {
            if over.is_some() {
                continue;
            }
            let column = *side as usize;
            let rect = pin.rect;
            let x = bus_x[&(pin.net.clone(), column)];
            let net = pin.net.as_str();
            let (_, cy) = rect.center();
            let y = kit.snap_down(cy);
            let wire = match pin.layer {
                Layer::Met2 => match side {
                    Side::Left => Rect::new(x - reach, rect.y0, rect.x0 + track, rect.y1),
                    Side::Right => Rect::new(rect.x1 - track, rect.y0, x + reach, rect.y1),
                },
                Layer::Met1 => {
                    let from = match side {
                        Side::Left => rect.x0 + half,
                        Side::Right => rect.x1 - half,
                    };
                    via1(kit, &mut layout, from, y, net);
                    Rect::new(from.min(x) - reach, y - track / 2, from.max(x) + reach, y + track / 2)
                }
                other => bail!(
                    "block {}: pin {net} is on {}, which no bus reaches",
                    self.name,
                    other.key()
                ),
            };
            layout.add_net(Layer::Met2, wire, net);
            wires.push((column, wire, net.to_string()));
            via1(kit, &mut layout, x, y, net);
            extend((pin.net.clone(), column), y);
        }

        // CAPACITORS TO BUSES
        // A landing of the via stack needs the channel free of met2 at its
        // height, so a met3 plate leaves at a free height and a met4 bar turns
        // along its bus to one. A wire of its own net counts too, since a
        // landing just beside it leaves a notch and two vias under the
        // spacing rules.
        let mut probe = Layout::new();
        via_stack(kit, &mut probe, 0, 0, Layer::Met4, "probe")?;
        let probe = probe.bbox().expect("a via stack has shapes");
        let landing = probe.width().max(probe.height());
        let clearance = r.met2_space.max(r.met4_space) + r.grid;
        let mut stacks: Vec<(usize, Nm)> = Vec::new();
        for (side, pin, over) in &pins {
            let Some(index) = over else {
                continue;
            };
            let member = &self.members[*index];
            let column = *side as usize;
            let net = pin.net.as_str();
            let x = bus_x[&(pin.net.clone(), column)];
            let free = |y: Nm| {
                let band = Rect::new(
                    x - landing / 2 - clearance,
                    y - landing / 2 - clearance,
                    x + landing / 2 + clearance,
                    y + landing / 2 + clearance,
                );
                wires.iter().all(|(c, w, _)| *c != column || !w.overlaps(&band))
                    && stacks
                        .iter()
                        .all(|(c, sy)| *c != column || (sy - y).abs() >= landing + clearance)
            };
            let mut sheet = pin.rect;
            let (low, high, start) = match pin.layer {
                Layer::Met3 => {
                    sheet = member
                        .layout
                        .on(Layer::Met3)
                        .filter(|s| {
                            s.net.as_deref() == Some(net) && s.rect.overlaps(&pin.rect.shift(-member.x, -member.y))
                        })
                        .map(|s| s.rect.shift(member.x, member.y))
                        .max_by_key(|r| r.area())
                        .unwrap_or(pin.rect);
                    let pad = stack_pad(kit, Layer::Met3)?;
                    (sheet.y0 + pad, sheet.y1 - pad, kit.snap_down(sheet.center().1))
                }
                Layer::Met4 => {
                    let (_, cy) = pin.rect.center();
                    (member.y, member.y + member.height, kit.snap_down(cy))
                }
                other => bail!(
                    "block {}: pin {net} is on {}, which no bus reaches",
                    self.name,
                    other.key()
                ),
            };
            let mut found = None;
            let mut step = 0;
            while found.is_none() && (start - step >= low || start + step <= high) {
                for y in [start - step, start + step] {
                    if found.is_none() && (low..=high).contains(&y) && free(y) {
                        found = Some(y);
                    }
                }
                step += r.grid;
            }
            let Some(y) = found else {
                bail!(
                    "block {}: no height beside {} leaves its {net} landing clear of other wires",
                    self.name,
                    member.instance
                );
            };
            stacks.push((column, y));
            let rect = pin.rect;
            let pad = stack_pad(kit, pin.layer)?;
            if pin.layer == Layer::Met3 {
                let wire = match side {
                    Side::Left => Rect::new(x - pad / 2, y - pad / 2, sheet.x0 + pad, y + pad / 2),
                    Side::Right => Rect::new(sheet.x1 - pad, y - pad / 2, x + pad / 2, y + pad / 2),
                };
                layout.add_net(Layer::Met3, wire, net);
            } else {
                let band = rect.height();
                let (_, cy) = rect.center();
                let cy = kit.snap_down(cy);
                let wire = match side {
                    Side::Left => Rect::new(x - pad / 2, cy - band / 2, rect.x0 + band, cy + band / 2),
                    Side::Right => Rect::new(rect.x1 - band, cy - band / 2, x + pad / 2, cy + band / 2),
                };
                layout.add_net(Layer::Met4, wire, net);
                if y != cy {
                    let turn = Rect::new(x - pad / 2, cy.min(y) - band / 2, x + pad / 2, cy.max(y) + band / 2);
                    layout.add_net(Layer::Met4, turn, net);
                }
            }
            via_stack(kit, &mut layout, x, y, pin.layer, net)?;
            via1(kit, &mut layout, x, y, net);
            extend((pin.net.clone(), column), y);
        }

        // BRIDGES BETWEEN THE CHANNELS
        let mut below = extent.y0 - gap;
        for (net, columns) in &sides {
            if columns.len() < 2 {
                continue;
            }
            let y = kit.snap_down(below - track / 2);
            below -= wire_pitch(kit);
            let (x0, x1) = (bus_x[&(net.clone(), 0)], bus_x[&(net.clone(), 1)]);
            layout.add_net(
                Layer::Met2,
                Rect::new(x0 - reach, y - track / 2, x1 + reach, y + track / 2),
                net,
            );
            for (x, column) in [(x0, 0), (x1, 1)] {
                via1(kit, &mut layout, x, y, net);
                extend((net.clone(), column), y);
            }
        }

        // BUSES AND PORTS
        let mut pinned = BTreeSet::new();
        for ((net, column), (y0, y1)) in &span {
            let x = bus_x[&(net.clone(), *column)];
            let mut bus = Rect::new(x - half, y0 - reach, x + half, y1 + reach);
            let least = kit.snap_up(r.met1_area / stripe + r.grid);
            if bus.height() < least {
                bus = bus.grow_xy(0, kit.snap_up((least - bus.height()) / 2));
            }
            layout.add_net(Layer::Met1, bus, net);
            if self.ports.contains(net) {
                if pinned.insert(net.clone()) {
                    layout.pin(Layer::Met1, bus, net);
                }
            } else {
                layout.name(Layer::Met1, bus, net);
            }
        }

        let mut cell = Cell {
            name: self.name,
            ports: self.ports,
            netlist: self.netlist,
            layout,
        };
        cell.normalize();
        Ok(cell)
    }
}

fn via1(kit: &Kit, layout: &mut Layout, x: Nm, y: Nm, net: &str) {
    let size = kit.rules.via_size;
    layout.add_net(Layer::Via, Rect::centered(x, y, size, size), net);
}

// The square landing that a cut of the stack needs on each metal above met2.
fn stack_pad(kit: &Kit, layer: Layer) -> Result<Nm> {
    let r = &kit.rules;
    let (cuts, width, area) = match layer {
        Layer::MidMetal => (
            vec![
                kit.rule("via2_size")? + 2 * kit.rule("mid_metal_via2_enclosure_end")?,
                kit.rule("mid_via_size")? + 2 * kit.rule("mid_metal_mid_via_enclosure_end")?,
            ],
            kit.rule("mid_metal_width")?,
            kit.rule("mid_metal_area")?,
        ),
        Layer::Met3 => {
            let below = if kit.draws(Layer::MidVia) {
                kit.rule("mid_via_size")? + 2 * kit.rule("met3_mid_via_enclosure_end")?
            } else {
                kit.rule("via2_size")? + 2 * kit.rule("met3_via2_enclosure")?
            };
            (
                vec![below, r.via3_size + 2 * r.met3_via3_enclosure_end],
                kit.rule("met3_width")?,
                kit.rule("met3_area")?,
            )
        }
        Layer::Met4 => (vec![r.via3_size + 2 * r.met4_via3_enclosure], r.met4_width, r.met4_area),
        other => bail!("no stack pad on {}", other.key()),
    };
    let mut side = cuts.into_iter().fold(width, Nm::max);
    while side * side < area {
        side += r.grid;
    }
    Ok(kit.snap_up(side / 2) * 2)
}

// Cuts and landings from met4 or met3 down to a met2 wire at (x, y). Where the
// kit has a metal between the met2 and met3 roles, via2 lands on it and the
// mid via joins it to met3.
fn via_stack(kit: &Kit, layout: &mut Layout, x: Nm, y: Nm, top: Layer, net: &str) -> Result<()> {
    let r = &kit.rules;
    if !kit.draws(Layer::Via2) {
        bail!("kit {} has no layer in the via2 role, which lands on met2", kit.name);
    }
    if kit.draws(Layer::MidVia) != kit.draws(Layer::MidMetal) {
        bail!("kit {} draws only one of the mid_metal and mid_via roles", kit.name);
    }
    if top == Layer::Met4 {
        layout.add_net(Layer::Via3, Rect::centered(x, y, r.via3_size, r.via3_size), net);
        let pad = stack_pad(kit, Layer::Met4)?;
        layout.add_net(Layer::Met4, Rect::centered(x, y, pad, pad), net);
    }
    let pad = stack_pad(kit, Layer::Met3)?;
    layout.add_net(Layer::Met3, Rect::centered(x, y, pad, pad), net);
    if kit.draws(Layer::MidVia) {
        let cut = kit.rule("mid_via_size")?;
        layout.add_net(Layer::MidVia, Rect::centered(x, y, cut, cut), net);
        let pad = stack_pad(kit, Layer::MidMetal)?;
        layout.add_net(Layer::MidMetal, Rect::centered(x, y, pad, pad), net);
    }
    let via2 = kit.rule("via2_size")?;
    layout.add_net(Layer::Via2, Rect::centered(x, y, via2, via2), net);
    let mut along = kit.snap_up(via2 + 2 * kit.rule("met2_via2_enclosure_end")?);
    let across = kit.snap_up((via2 + 2 * kit.rule("met2_via2_enclosure")?).max(track_height(kit)));
    while along * across < r.met2_area {
        along += 2 * r.grid;
    }
    layout.add_net(Layer::Met2, Rect::centered(x, y, along, across), net);
    Ok(())
}

// The inverter that gives ENB, which every block's switches share.
pub fn enable_inverter(kit: &Kit) -> [(&'static str, Mos, &'static str, &'static str, &'static str); 2] {
    use crate::kit::MosKind::{Nmos, Pmos};
    [
        ("enable_n", ota::switch(kit, Nmos, 0), "ENB", "EN", "VSS"),
        ("enable_p", ota::switch(kit, Pmos, 0), "ENB", "EN", "VDD"),
    ]
}

// The outer box of the ring of an island that holds `cells`, one to a row,
// as a block arranges it. The sizing ranks mirror folds by it.
pub fn island_box(kit: &Kit, kind: MosKind, cells: Vec<Cell>) -> Result<Rect> {
    let body = match kind {
        MosKind::Nmos => "VSS",
        MosKind::Pmos => "VDD",
    };
    let mut block = Block::new(kit, "island", &[]);
    block.island(kind, body);
    for (index, cell) in cells.into_iter().enumerate() {
        if index > 0 {
            block.row()?;
        }
        let ports = cell.ports.clone();
        let joins: Vec<(&str, &str)> = ports.iter().map(|port| (port.as_str(), port.as_str())).collect();
        block.place(&format!("row{index}"), cell, Side::Left, &joins)?;
    }
    let (_, _, outers) = block.arrange()?;
    outers
        .into_iter()
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| Error::new("an island box needs one cell or more".to_string()))
}

pub fn elaborate(kit: &Kit, sizing: &CoreSizing) -> Result<Vec<Cell>> {
    Ok(vec![
        ota::ota(kit, sizing)?,
        driver::driver(kit, sizing)?,
        oscillator::oscillator(kit, sizing)?,
    ])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fitted::Fitted;
    use crate::sizing::{size, Limits};
    use std::path::Path;

    pub(crate) fn kit_and_sizing(name: &str) -> (Kit, CoreSizing) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits");
        let kit = Kit::load(&root, name).unwrap();
        let fitted = Fitted::load(&root, name).unwrap();
        let limits = Limits::load(&root, name).unwrap();
        let sizing = size(&kit, &fitted, &limits).unwrap();
        (kit, sizing)
    }

    fn count(cell: &Cell, layer: Layer) -> usize {
        cell.layout.on(layer).count()
    }

    fn landings(cell: &Cell, layer: Layer) -> Vec<Rect> {
        let cuts: Vec<Rect> = cell.layout.on(Layer::Via2).map(|s| s.rect).collect();
        cell.layout
            .on(layer)
            .map(|s| s.rect)
            .filter(|r| cuts.iter().any(|cut| r.center() == cut.center()))
            .collect()
    }

    #[test]
    fn both_kits_elaborate_both_blocks() {
        for (name, mid) in [("sky130", false), ("sg13g2", true)] {
            let (kit, sizing) = kit_and_sizing(name);
            let cells = elaborate(&kit, &sizing).unwrap();
            let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
            assert_eq!(names, ["ota", "driver", "oscillator"], "{name}");
            assert_eq!(cells[0].ports, ota::PORTS, "{name}");
            assert_eq!(cells[1].ports, driver::PORTS, "{name}");
            assert_eq!(cells[2].ports, oscillator::PORTS, "{name}");

            let ota = &cells[0];
            let stacks = count(ota, Layer::Via2);
            assert!(stacks > 0, "{name}: the compensation joins no bus");
            let expected = if mid { stacks } else { 0 };
            assert_eq!(count(ota, Layer::MidVia), expected, "{name}");
            assert_eq!(count(ota, Layer::MidMetal), expected, "{name}");
        }
    }

    // SG13G2's Metal3 and Metal4 landings are set by the metal's least area,
    // so each is the shortest on the grid that meets it.
    #[test]
    fn stack_landings_meet_the_least_areas() {
        let (kit, sizing) = kit_and_sizing("sg13g2");
        let ota = ota::ota(&kit, &sizing).unwrap();
        let grid = kit.rules.grid;
        let mid_area = kit.rule("mid_metal_area").unwrap();
        let pads = landings(&ota, Layer::MidMetal);
        assert_eq!(pads.len(), count(&ota, Layer::Via2));
        for pad in pads {
            assert_eq!(pad.width(), pad.height());
            assert!(pad.area() >= mid_area, "{pad:?}");
            assert!((pad.width() - 2 * grid).pow(2) < mid_area, "{pad:?}");
        }
        let met2 = landings(&ota, Layer::Met2);
        assert!(!met2.is_empty());
        for pad in met2 {
            assert!(pad.area() >= kit.rules.met2_area, "{pad:?}");
            assert!((pad.width() - 2 * grid) * pad.height() < kit.rules.met2_area, "{pad:?}");
        }

        let library = crate::lef::library(&kit, &ota).unwrap();
        let lef_layers: Vec<&str> = library.macros[0]
            .pins
            .iter()
            .flat_map(|pin| pin.ports.iter().flat_map(|port| port.layers.iter()))
            .chain(library.macros[0].obs.iter())
            .map(|layer| layer.layer_name.as_str())
            .collect();
        assert!(lef_layers.contains(&"Metal4"), "{lef_layers:?}");

        let (kit, sizing) = kit_and_sizing("sky130");
        let ota = ota::ota(&kit, &sizing).unwrap();
        for pad in landings(&ota, Layer::Met2) {
            assert!(pad.area() >= kit.rules.met2_area, "{pad:?}");
        }
    }

    #[test]
    fn a_kit_with_half_the_mid_roles_is_refused() {
        let (kit, sizing) = kit_and_sizing("sg13g2");
        for role in ["mid_metal", "mid_via"] {
            let mut half = kit.clone();
            half.layers.get_mut(role).unwrap().gds = None;
            let error = ota::ota(&half, &sizing).unwrap_err().to_string();
            assert!(
                error.contains("draws only one of the mid_metal and mid_via roles"),
                "{error}"
            );
        }
    }

    #[test]
    fn a_missing_stack_rule_is_named() {
        let (kit, sizing) = kit_and_sizing("sg13g2");
        for rule in [
            "mid_via_size",
            "mid_metal_area",
            "met3_mid_via_enclosure_end",
            "via2_size",
        ] {
            let mut lacking = kit.clone();
            lacking.rule_values.remove(rule);
            let error = ota::ota(&lacking, &sizing).unwrap_err().to_string();
            assert!(error.contains(&format!("rules.toml has no rule {rule}")), "{error}");
        }
        let mut undrawn = kit.clone();
        undrawn.layers.get_mut("via2").unwrap().gds = None;
        let error = ota::ota(&undrawn, &sizing).unwrap_err().to_string();
        assert!(error.contains("no layer in the via2 role"), "{error}");
    }

    fn switch(kit: &Kit) -> Mos {
        ota::switch(kit, crate::kit::MosKind::Nmos, 0)
    }

    fn switch_cell(kit: &Kit) -> Cell {
        switch(kit).island_cell(kit, "switch").unwrap()
    }

    fn island_block<'a>(kit: &'a Kit, ports: &[&str]) -> Block<'a> {
        let mut block = Block::new(kit, "test", ports);
        block.island(crate::kit::MosKind::Nmos, "VSS");
        block
    }

    #[test]
    fn a_port_of_a_placed_cell_must_be_joined() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A"]);
        let error = block
            .place("m", switch_cell(&kit), Side::Left, &[("D", "A"), ("G", "A")])
            .unwrap_err();
        assert!(
            error.to_string().contains("port S of cell switch is not joined"),
            "{error}"
        );
    }

    #[test]
    fn a_join_must_name_a_port_of_the_cell() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A"]);
        let joins = [("D", "A"), ("G", "A"), ("S", "A"), ("B", "A")];
        let error = block.place("m", switch_cell(&kit), Side::Left, &joins).unwrap_err();
        assert!(error.to_string().contains("cell switch has no port B"), "{error}");
    }

    #[test]
    fn instance_names_are_unique() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A"]);
        let joins = [("D", "A"), ("G", "A"), ("S", "A")];
        block.place("m", switch_cell(&kit), Side::Left, &joins).unwrap();
        let error = block.place("m", switch_cell(&kit), Side::Right, &joins).unwrap_err();
        assert!(error.to_string().contains("the name is taken"), "{error}");
    }

    #[test]
    fn a_port_that_joins_no_instance_is_refused() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A", "LOOSE"]);
        let joins = [("D", "A"), ("G", "A"), ("S", "A")];
        block.place("m", switch_cell(&kit), Side::Left, &joins).unwrap();
        let error = block.cell().unwrap_err();
        assert!(error.to_string().contains("port LOOSE joins no instance"), "{error}");
    }

    #[test]
    fn a_body_takes_the_island_net() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A", "VSS"]);
        block
            .place(
                "m",
                switch_cell(&kit),
                Side::Left,
                &[("D", "A"), ("G", "A"), ("S", "A")],
            )
            .unwrap();
        let cell = block.cell().unwrap();
        assert_eq!(cell.netlist.devices.len(), 1);
        assert_eq!(cell.netlist.devices[0].body, "VSS");
    }

    #[test]
    fn an_island_takes_no_cell_with_a_ring() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A"]);
        let ringed = switch(&kit).cell(&kit, "ringed").unwrap();
        let joins = [("D", "A"), ("G", "A"), ("S", "A"), ("B", "A")];
        let error = block.place("m", ringed, Side::Left, &joins).unwrap_err();
        assert!(error.to_string().contains("has a ring of its own"), "{error}");
    }

    #[test]
    fn a_row_needs_an_island() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = Block::new(&kit, "test", &["A"]);
        assert!(block.row().unwrap_err().to_string().contains("only in an island"));
        let joins = [("D", "A"), ("G", "A"), ("S", "A")];
        let error = block.place("m", switch_cell(&kit), Side::Left, &joins).unwrap_err();
        assert!(error.to_string().contains("no island is open"), "{error}");
    }

    #[test]
    fn an_empty_row_is_refused() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A"]);
        block
            .place(
                "m",
                switch_cell(&kit),
                Side::Left,
                &[("D", "A"), ("G", "A"), ("S", "A")],
            )
            .unwrap();
        block.row().unwrap();
        let error = block.cell().unwrap_err();
        assert!(
            error.to_string().contains("row 1 of the VSS island is empty"),
            "{error}"
        );
    }

    #[test]
    fn only_plates_stand_over_the_islands() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A"]);
        let joins = [("D", "A"), ("G", "A"), ("S", "A")];
        let error = block
            .place_over("m", switch_cell(&kit), Side::Right, &joins)
            .unwrap_err();
        assert!(error.to_string().contains("under the plates"), "{error}");
    }

    // A diffusion 40 um high has its middle 20 um from the taps above and below it.
    #[test]
    fn a_row_past_the_latch_up_distance_is_refused() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A"]);
        let tall = Mos {
            kind: crate::kit::MosKind::Nmos,
            width: crate::geometry::nm(40.0),
            length: crate::geometry::nm(1.0),
            fingers: 1,
        };
        block
            .place_devices(Side::Left, &[("tall", tall, "A", "A", "A")])
            .unwrap();
        let error = block.cell().unwrap_err();
        assert!(
            error
                .to_string()
                .contains("from the nearest tap, over the kit's 15 um (LU.3)"),
            "{error}"
        );
    }

    // Three devices on one side share a row, and the wires of each inner one
    // pass the outer ones where these carry no met2 of another net.
    #[test]
    fn members_on_one_side_step_up_until_their_wires_pass() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = island_block(&kit, &["A", "B1", "B2", "C1", "C2", "VSS"]);
        let nets = [("first", "A", "B1"), ("second", "C1", "B2"), ("third", "C2", "A")];
        for (name, drain, gate) in nets {
            block
                .place_devices(Side::Left, &[(name, switch(&kit), drain, gate, "VSS")])
                .unwrap();
        }
        block.arrange().unwrap();
        let members = &block.members;
        assert!(members[0].x < members[1].x && members[1].x < members[2].x);
        for inner in 1..3 {
            for outer in 0..inner {
                for (y0, y1, net) in members[inner].met2_spans(&kit) {
                    let (a0, a1) = (y0 + members[inner].y, y1 + members[inner].y);
                    for (c0, c1, other) in members[outer].met2_spans(&kit) {
                        let (c0, c1) = (c0 + members[outer].y, c1 + members[outer].y);
                        let aligned = net == other && (a0, a1) == (c0, c1);
                        assert!(aligned || c1 + kit.rules.met2_space <= a0 || a1 + kit.rules.met2_space <= c0);
                    }
                }
            }
        }
        assert!(members[1].y > members[0].y, "the second device stays at the row's foot");
    }

    #[test]
    fn an_island_ring_has_a_window_for_each_row() {
        let (kit, _) = kit_and_sizing("sky130");
        let width = ring_width(&kit);
        let ring = IslandRing {
            kind: RingKind::Substrate,
            inner: Rect::new(0, 0, 20_000, 30_000),
            strips: vec![10_000, 20_000],
            net: "VSS".into(),
        };
        let holes = ring.holes(&kit);
        assert_eq!(holes.len(), 3);
        assert_eq!(holes[1], Rect::new(0, 10_000 + width, 20_000, 20_000));
        let layout = ring.layout(&kit).unwrap();
        let strips: Vec<Rect> = layout
            .on(Layer::Met1)
            .map(|s| s.rect)
            .filter(|r| r.x0 == 0 && r.x1 == 20_000)
            .collect();
        assert_eq!(strips.len(), 2, "{strips:?}");
        for strip in strips {
            let contacts = layout
                .on(Layer::Mcon)
                .filter(|s| s.rect.y0 >= strip.y0 && s.rect.y1 <= strip.y1)
                .count();
            assert!(contacts > 10, "{strip:?}");
        }

        let crowded = IslandRing {
            strips: vec![100],
            ..ring
        };
        assert!(crowded
            .layout(&kit)
            .unwrap_err()
            .to_string()
            .contains("under the kit's tap width"));
    }

    #[test]
    fn the_ota_keeps_the_core_shape_of_the_smallest_box() {
        for name in ["sky130", "sg13g2"] {
            let (kit, sizing) = kit_and_sizing(name);
            let kept = ota::box_area(&ota::ota(&kit, &sizing).unwrap());
            let areas: Vec<Nm> = ota::COMPENSATION_SHAPES
                .iter()
                .map(|&(rows, columns)| {
                    let cell = ota::ota_drawn_with(&kit, &sizing, ota::compensation(rows, columns)).unwrap();
                    ota::box_area(&cell)
                })
                .collect();
            assert_eq!(kept, *areas.iter().min().unwrap(), "{name}: {areas:?}");
            assert!(areas.iter().any(|&a| a > kept), "{name}: {areas:?}");
        }
    }

    // The oscillator's timing capacitor once landed 0.115 um from a pin wire
    // of its own net on the CT bus.
    #[test]
    fn no_two_first_vias_of_a_block_break_the_via_spacing() {
        for name in ["sky130", "sg13g2"] {
            let (kit, sizing) = kit_and_sizing(name);
            for cell in elaborate(&kit, &sizing).unwrap() {
                let mut cuts: Vec<Rect> = cell.layout.on(Layer::Via).map(|s| s.rect).collect();
                cuts.sort_by_key(|r| (r.x0, r.y0));
                cuts.dedup();
                for (i, a) in cuts.iter().enumerate() {
                    for b in cuts[i + 1..].iter().take_while(|b| b.x0 < a.x1 + kit.rules.via_space) {
                        let apart_x = b.x0 - a.x1;
                        let apart_y = (b.y0 - a.y1).max(a.y0 - b.y1);
                        let overlap = apart_x < 0 && apart_y < 0;
                        assert!(
                            overlap || apart_x >= kit.rules.via_space || apart_y >= kit.rules.via_space,
                            "{name} {}: vias {a} and {b}",
                            cell.name
                        );
                    }
                }
            }
        }
    }

    #[test]
    fn inner_nets_take_the_instance_name_and_ports_keep_theirs() {
        let (kit, sizing) = kit_and_sizing("sky130");
        let ota = ota::ota(&kit, &sizing).unwrap();
        let nets: BTreeSet<&str> = ota
            .netlist
            .devices
            .iter()
            .flat_map(|d| [d.drain.as_str(), d.gate.as_str(), d.source.as_str(), d.body.as_str()])
            .collect();
        for port in ota::PORTS {
            assert!(nets.contains(port), "{port}");
        }
        assert!(nets.contains("m3_X0_1"), "{nets:?}");
        assert!(ota.layout.names.iter().any(|name| name.net == "TAIL"));
        assert!(ota.layout.pins.iter().all(|pin| ota::PORTS.contains(&pin.net.as_str())));
    }
}
