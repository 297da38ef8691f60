use crate::cell::{ports, Cell};
use crate::geometry::{um, Layer, Layout, Nm, Rect};
use crate::kit::{CoverBase, Kit};
use crate::netlist::{Netlist, Passive};
use crate::primitives::guard_ring::{GuardRing, RingKind};
use crate::row::spread;
use crate::{bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub segments: usize,
    pub length: Nm,
    pub width: Nm,
}

impl Resistor {
    pub const PORTS: [&'static str; 3] = ["P", "N", "B"];

    fn check(&self, kit: &Kit) -> Result<()> {
        let r = &kit.rules;
        if self.segments == 0 {
            bail!("a Resistor needs at least one segment");
        }
        let widths = kit.choices("resistor_widths")?;
        if !widths.contains(&self.width) {
            let allowed: Vec<String> = widths.iter().map(|&w| um(w).to_string()).collect();
            bail!(
                "segment width {} um is not one of the kit's widths {} um ({})",
                um(self.width),
                allowed.join(", "),
                kit.rule_name("resistor_widths")
            );
        }
        if self.length < r.resistor_length_min {
            bail!(
                "segment length {} um is under the kit's minimum {} um ({})",
                um(self.length),
                um(r.resistor_length_min),
                kit.rule_name("resistor_length_min")
            );
        }
        if self.length % r.grid != 0 {
            bail!("segment length must lie on the kit's {} nm grid", r.grid);
        }
        Ok(())
    }

    // Node k joins segment k-1 to segment k, at the top end for odd k.
    fn node(&self, index: usize) -> String {
        if index == 0 {
            "P".to_string()
        } else if index == self.segments {
            "N".to_string()
        } else {
            format!("X{index}")
        }
    }

    pub fn netlist(&self) -> Netlist {
        let mut netlist = Netlist::new();
        for index in 0..self.segments {
            netlist.add_passive(Passive {
                name: format!("R{index}"),
                device: "resistor".to_string(),
                terminals: vec![self.node(index), self.node(index + 1), "B".to_string()],
                width: self.width,
                length: self.length,
            });
        }
        netlist
    }

    pub fn layout(&self, kit: &Kit) -> Result<Layout> {
        self.check(kit)?;
        let r = &kit.rules;
        let w = self.width;
        let l = self.length;
        let pitch = w + r.resistor_space;
        let enclosure = r.licon_poly_enclosure_end.max(r.li_licon_enclosure_end);
        let gap = r.resistor_contact_gap;
        let head = gap + r.resistor_contact_length + enclosure;
        let mut layout = Layout::new();

        // SEGMENTS AND CONTACT HEADS
        let slots = spread(
            kit,
            enclosure,
            w - enclosure,
            r.resistor_contact_width,
            r.resistor_contact_space,
        );
        if slots.is_empty() {
            bail!("segment width {} um leaves no room for a contact", um(w));
        }
        for index in 0..self.segments {
            let x0 = index as Nm * pitch;
            layout.add(Layer::Poly, Rect::new(x0, -head, x0 + w, l + head));
            layout.add(Layer::PolyRes, Rect::new(x0, 0, x0 + w, l));
            for &x in &slots {
                let x = x0 + x;
                let contact_x1 = x + r.resistor_contact_width;
                let length = r.resistor_contact_length;
                layout.add(Layer::Licon, Rect::new(x, -gap - length, contact_x1, -gap));
                layout.add(Layer::Licon, Rect::new(x, l + gap, contact_x1, l + gap + length));
            }
        }

        // END-TO-END JOINS
        for node in 0..=self.segments {
            let net = self.node(node);
            let first = node.saturating_sub(1).min(self.segments - 1) as Nm;
            let last = node.min(self.segments - 1) as Nm;
            let (y0, y1) = if node % 2 == 1 { (l, l + head) } else { (-head, 0) };
            let rect = Rect::new(first * pitch, y0, last * pitch + w, y1);
            layout.add_net(Layer::Li, rect, &net);
            if node == 0 || node == self.segments {
                self.port(kit, &mut layout, rect, &net)?;
            }
        }

        // COVERS
        let poly = layout.bbox().expect("a resistor has shapes");
        let body = Rect::new(0, 0, (self.segments as Nm - 1) * pitch + w, l);
        let mut inner = poly.grow(
            kit.snap_up(
                [r.resistor_tap_space, r.li_space, r.met1_space]
                    .into_iter()
                    .max()
                    .unwrap(),
            ),
        );
        let mut fills = Vec::new();
        let covers = &kit.device_named("resistor")?.cover;
        for cover in covers {
            let layer = kit.layer_named(&cover.layer)?;
            let base = match cover.around {
                CoverBase::Poly => poly,
                CoverBase::Body => body,
            };
            let grow = cover
                .grow
                .as_deref()
                .map(|rule| kit.rule(rule))
                .transpose()?
                .unwrap_or(0);
            let across = cover
                .grow_across
                .as_deref()
                .map(|rule| kit.rule(rule))
                .transpose()?
                .unwrap_or(0);
            let mut rect = base.grow_xy(grow + across, grow);
            if let Some(rule) = cover.width.as_deref() {
                let width = kit.rule(rule)?;
                let narrow = (width - rect.width()).max(0);
                let short = (width - rect.height()).max(0);
                rect = rect.grow_xy(kit.snap_up((narrow + 1) / 2), kit.snap_up((short + 1) / 2));
            }
            if cover.fill {
                fills.push(layer);
                continue;
            }
            layout.add(layer, rect);
            let clearance = match cover.space.as_deref() {
                Some(rule) => kit.rule(rule)? + r.implant_diff_enclosure,
                None => 0,
            };
            inner = inner.union(&rect.grow(kit.snap_up(clearance)));
        }
        for layer in fills {
            layout.add(layer, inner);
        }
        let ring = GuardRing {
            kind: RingKind::Substrate,
            inner,
            net: "B".to_string(),
        };
        layout.append(ring.layout(kit)?);
        Ok(layout)
    }

    fn port(&self, kit: &Kit, layout: &mut Layout, head: Rect, net: &str) -> Result<()> {
        let r = &kit.rules;
        let end = r.met1_mcon_enclosure_end.max(r.li_mcon_enclosure_end);
        let xs = spread(kit, head.x0 + end, head.x1 - end, r.mcon_size, r.mcon_space);
        let ys = spread(kit, head.y0 + end, head.y1 - end, r.mcon_size, r.mcon_space);
        if xs.is_empty() || ys.is_empty() {
            bail!("contact head {} has no room for a metal contact", head);
        }
        for &x in &xs {
            for &y in &ys {
                layout.add_net(Layer::Mcon, Rect::new(x, y, x + r.mcon_size, y + r.mcon_size), net);
            }
        }
        layout.add_net(Layer::Met1, head, net);
        layout.pin(Layer::Met1, head, net);
        Ok(())
    }

    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        let mut cell = Cell {
            name: name.to_string(),
            ports: ports(&Self::PORTS),
            netlist: self.netlist(),
            layout: self.layout(kit)?,
        };
        cell.normalize();
        Ok(cell)
    }
}
