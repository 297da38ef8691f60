use crate::cell::Cell;
use crate::geometry::{Layer, Layout, Nm, Pin, Rect};
use crate::kit::Kit;
use crate::netlist::Netlist;
use crate::primitives::mos::Mos;
use crate::row::{stripe_width, track_height};
use crate::sizing::CoreSizing;
use crate::{bail, Error, Result};
use std::collections::{BTreeMap, BTreeSet};

pub mod driver;
pub mod ota;

// Each block's cells stand in two columns, each with its bus channel on the
// outer side, so that every pin reaches its bus on a straight met2 wire that
// crosses only met1 buses.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

struct Placed {
    side: Side,
    layout: Layout,
    pins: Vec<Pin>,
    width: Nm,
    height: Nm,
    x: Nm,
    y: Nm,
}

pub struct Block<'a> {
    kit: &'a Kit,
    name: String,
    ports: Vec<String>,
    placed: Vec<Placed>,
    netlist: Netlist,
    names: BTreeSet<String>,
    rails: Vec<String>,
}

// Space between cells, between a column and its channel, and around the
// bridges: the widest of the rules that two unrelated rings may meet.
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
            placed: Vec::new(),
            netlist: Netlist::new(),
            names: BTreeSet::new(),
            rails: Vec::new(),
        }
    }

    pub fn rails(&mut self, nets: &[&str]) {
        self.rails = nets.iter().map(|n| n.to_string()).collect();
    }

    // Stacks a cell on its column. Every port of the cell is joined to a
    // block net, and the cell's inner nets take the instance's name.
    pub fn place(&mut self, instance: &str, cell: Cell, side: Side, joins: &[(&str, &str)]) -> Result<()> {
        let context = |e: Error| Error::new(format!("block {} instance {instance}: {e}", self.name));
        if !self.names.insert(instance.to_string()) {
            return Err(context(Error::new("the name is taken")));
        }
        let joins: BTreeMap<&str, &str> = joins.iter().copied().collect();
        for port in joins.keys() {
            if !cell.ports.iter().any(|p| p == port) {
                return Err(context(Error::new(format!("cell {} has no port {port}", cell.name))));
            }
        }
        for port in &cell.ports {
            if !joins.contains_key(port.as_str()) {
                return Err(context(Error::new(format!(
                    "port {port} of cell {} is not joined",
                    cell.name
                ))));
            }
        }
        let rename = |net: &str| match joins.get(net) {
            Some(outer) => outer.to_string(),
            None => format!("{instance}_{net}"),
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
                .ok_or_else(|| context(Error::new(format!("port {port} of cell {} has no pin", cell.name))))?;
            pins.push(Pin {
                layer: pin.layer,
                rect: pin.rect,
                net: rename(port),
            });
        }
        let bbox = layout
            .bbox()
            .ok_or_else(|| context(Error::new(format!("cell {} has no shapes", cell.name))))?;
        if bbox.x0 != 0 || bbox.y0 != 0 {
            return Err(context(Error::new(format!("cell {} is not normalized", cell.name))));
        }
        self.placed.push(Placed {
            side,
            layout,
            pins,
            width: bbox.x1,
            height: bbox.y1,
            x: 0,
            y: 0,
        });
        Ok(())
    }

    // Single devices whose source and body sit on a rail, each given as its
    // name, device, drain, gate and rail.
    pub fn place_devices(&mut self, side: Side, devices: &[(&str, Mos, &str, &str, &str)]) -> Result<()> {
        for (name, device, drain, gate, rail) in devices {
            let cell = device.cell(self.kit, name)?;
            self.place(name, cell, side, &[("D", drain), ("G", gate), ("S", rail), ("B", rail)])?;
        }
        Ok(())
    }

    fn arrange(&mut self) -> (Nm, Nm) {
        let gap = cell_gap(self.kit);
        let width = |side| {
            self.placed
                .iter()
                .filter(|p| p.side == side)
                .map(|p| p.width)
                .max()
                .unwrap_or(0)
        };
        let left = width(Side::Left);
        let right_edge = left + gap + width(Side::Right);
        let mut heights = [0, 0];
        for placed in &mut self.placed {
            let column = placed.side as usize;
            placed.x = match placed.side {
                Side::Left => 0,
                Side::Right => self.kit.snap_down(right_edge - placed.width),
            };
            placed.y = heights[column];
            heights[column] += placed.height + gap;
        }
        (right_edge, heights[0].max(heights[1]) - gap)
    }

    pub fn cell(mut self) -> Result<Cell> {
        let kit = self.kit;
        let r = &kit.rules;
        let (right_edge, height) = self.arrange();
        let gap = cell_gap(kit);
        let stripe = stripe_width(kit);
        let track = track_height(kit);
        let half = stripe / 2;
        let reach = r.via_size / 2 + r.met2_via_enclosure_end.max(r.met1_via_enclosure_end);

        // BUS CHANNELS
        let mut sides: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
        for placed in &self.placed {
            for pin in &placed.pins {
                sides.entry(pin.net.clone()).or_default().insert(placed.side as usize);
            }
        }
        for port in &self.ports {
            if !sides.contains_key(port) {
                bail!("block {}: port {port} joins no instance", self.name);
            }
        }
        // The rails stand nearest the cells, so that the rings' short wires end
        // before the landings of other nets' via stacks.
        let mut order: Vec<(&String, &BTreeSet<usize>)> = sides.iter().collect();
        order.sort_by_key(|(net, _)| (!self.rails.contains(*net), (*net).clone()));
        let mut bus_x: BTreeMap<(String, usize), Nm> = BTreeMap::new();
        let mut count = [0, 0];
        for (net, columns) in order {
            for &column in columns {
                let offset = gap + half + count[column] * bus_pitch(kit);
                let x = if column == 0 { -offset } else { right_edge + offset };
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

        let mut layout = Layout::new();
        for placed in &self.placed {
            let mut shifted = placed.layout.clone();
            shifted.shift(placed.x, placed.y);
            layout.append(shifted);
        }

        // PINS TO BUSES
        for placed in &self.placed {
            let column = placed.side as usize;
            for pin in &placed.pins {
                let rect = pin.rect.shift(placed.x, placed.y);
                let x = bus_x[&(pin.net.clone(), column)];
                let net = pin.net.as_str();
                let y = match pin.layer {
                    Layer::Met2 => {
                        let (_, cy) = rect.center();
                        let wire = match placed.side {
                            Side::Left => Rect::new(x - reach, rect.y0, rect.x0 + track, rect.y1),
                            Side::Right => Rect::new(rect.x1 - track, rect.y0, x + reach, rect.y1),
                        };
                        layout.add_net(Layer::Met2, wire, net);
                        kit.snap_down(cy)
                    }
                    Layer::Met1 => {
                        let (_, cy) = rect.center();
                        let cy = kit.snap_down(cy);
                        let from = match placed.side {
                            Side::Left => rect.x0 + half,
                            Side::Right => rect.x1 - half,
                        };
                        via1(kit, &mut layout, from, cy, net);
                        layout.add_net(
                            Layer::Met2,
                            Rect::new(from.min(x) - reach, cy - track / 2, from.max(x) + reach, cy + track / 2),
                            net,
                        );
                        cy
                    }
                    Layer::Met3 | Layer::Met4 => {
                        let sheet = if pin.layer == Layer::Met3 {
                            placed
                                .layout
                                .on(Layer::Met3)
                                .filter(|s| s.net.as_deref() == Some(net) && s.rect.overlaps(&pin.rect))
                                .map(|s| s.rect)
                                .max_by_key(|r| r.area())
                                .map(|r| r.shift(placed.x, placed.y))
                                .unwrap_or(rect)
                        } else {
                            rect
                        };
                        let (_, cy) = sheet.center();
                        let cy = kit.snap_down(cy);
                        let pad = stack_pad(kit, pin.layer)?;
                        let band = if pin.layer == Layer::Met3 { pad } else { rect.height() };
                        let wire = match placed.side {
                            Side::Left => Rect::new(x - pad / 2, cy - band / 2, sheet.x0 + band, cy + band / 2),
                            Side::Right => Rect::new(sheet.x1 - band, cy - band / 2, x + pad / 2, cy + band / 2),
                        };
                        layout.add_net(pin.layer, wire, net);
                        via_stack(kit, &mut layout, x, cy, pin.layer, net)?;
                        cy
                    }
                    other => bail!(
                        "block {}: pin {net} is on {}, which no bus reaches",
                        self.name,
                        other.key()
                    ),
                };
                via1(kit, &mut layout, x, y, net);
                extend((pin.net.clone(), column), y);
            }
        }

        // BRIDGES BETWEEN THE CHANNELS
        let mut below = -gap;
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
        if height <= 0 {
            bail!("block {} places no cell", self.name);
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

pub fn elaborate(kit: &Kit, sizing: &CoreSizing) -> Result<Vec<Cell>> {
    Ok(vec![ota::ota(kit, sizing)?, driver::driver(kit, sizing)?])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fitted::Fitted;
    use crate::sizing::{size, Limits};
    use std::path::Path;

    fn kit_and_sizing(name: &str) -> (Kit, CoreSizing) {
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
            assert_eq!(names, ["ota", "driver"], "{name}");
            assert_eq!(cells[0].ports, ota::PORTS, "{name}");
            assert_eq!(cells[1].ports, driver::PORTS, "{name}");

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

    fn switch_cell(kit: &Kit) -> Cell {
        ota::switch(kit, crate::kit::MosKind::Nmos, 0)
            .cell(kit, "switch")
            .unwrap()
    }

    #[test]
    fn a_port_of_a_placed_cell_must_be_joined() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = Block::new(&kit, "test", &["A"]);
        let error = block
            .place(
                "m",
                switch_cell(&kit),
                Side::Left,
                &[("D", "A"), ("G", "A"), ("S", "A")],
            )
            .unwrap_err();
        assert!(
            error.to_string().contains("port B of cell switch is not joined"),
            "{error}"
        );
    }

    #[test]
    fn a_join_must_name_a_port_of_the_cell() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = Block::new(&kit, "test", &["A"]);
        let joins = [("D", "A"), ("G", "A"), ("S", "A"), ("B", "A"), ("X", "A")];
        let error = block.place("m", switch_cell(&kit), Side::Left, &joins).unwrap_err();
        assert!(error.to_string().contains("cell switch has no port X"), "{error}");
    }

    #[test]
    fn instance_names_are_unique() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = Block::new(&kit, "test", &["A"]);
        let joins = [("D", "A"), ("G", "A"), ("S", "A"), ("B", "A")];
        block.place("m", switch_cell(&kit), Side::Left, &joins).unwrap();
        let error = block.place("m", switch_cell(&kit), Side::Right, &joins).unwrap_err();
        assert!(error.to_string().contains("the name is taken"), "{error}");
    }

    #[test]
    fn a_port_that_joins_no_instance_is_refused() {
        let (kit, _) = kit_and_sizing("sky130");
        let mut block = Block::new(&kit, "test", &["A", "LOOSE"]);
        let joins = [("D", "A"), ("G", "A"), ("S", "A"), ("B", "A")];
        block.place("m", switch_cell(&kit), Side::Left, &joins).unwrap();
        let error = block.cell().unwrap_err();
        assert!(error.to_string().contains("port LOOSE joins no instance"), "{error}");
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
