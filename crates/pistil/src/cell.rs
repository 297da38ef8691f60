use crate::geometry::{Layer, Layout, Rect};
use crate::kit::{Kit, MosKind};
use crate::netlist::Netlist;
use crate::primitives::guard_ring::{ring_width, GuardRing, RingKind};
use crate::stack::{build_stack, Stack, StackSpec};
use crate::Result;

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub netlist: Netlist,
    pub layout: Layout,
}

impl Cell {
    pub fn spice(&self, kit: &Kit) -> Result<String> {
        self.netlist.subckt(kit, &self.name, &self.ports)
    }

    pub fn normalize(&mut self) {
        if let Some(bbox) = self.layout.bbox() {
            self.layout.shift(-bbox.x0, -bbox.y0);
        }
    }
}

pub fn ports(names: &[&str]) -> Vec<String> {
    names.iter().map(|s| s.to_string()).collect()
}

// Implants, the thick-oxide marker and the guard ring around a placed stack.
pub fn enclose_stack(kit: &Kit, stack: &Stack, kind: MosKind, body: &str) -> Result<Layout> {
    let r = &kit.rules;
    let mut layout = stack.layout.clone();

    let mut diff: Option<Rect> = None;
    for (row, dy) in stack.rows.iter().zip(&stack.row_offsets) {
        let rect = row.diff.shift(0, *dy);
        diff = Some(diff.map_or(rect, |d| d.union(&rect)));
        let implant = match kind {
            MosKind::Nmos => Layer::Nsdm,
            MosKind::Pmos => Layer::Psdm,
        };
        layout.add(implant, rect.grow(r.implant_diff_enclosure));
    }
    if kind == MosKind::Nmos {
        if let Some(d) = diff {
            let hvntm = d.grow(r.hvntm_ndiff_enclosure);
            let short = (r.hvntm_width - hvntm.height()).max(0);
            layout.add(Layer::Hvntm, hvntm.grow_xy(0, kit.snap_up((short + 1) / 2)));
        }
    }

    let content = layout.bbox().expect("stack has shapes");
    let margin = [
        r.diff_tap_space,
        r.ndiff_ptap_space,
        r.hvntm_ptap_space,
        r.met1_space,
        r.li_space,
        r.poly_space,
        r.implant_space,
    ]
    .into_iter()
    .max()
    .unwrap();
    let ring_kind = match kind {
        MosKind::Nmos => RingKind::Substrate,
        MosKind::Pmos => RingKind::Well,
    };
    let ring = GuardRing {
        kind: ring_kind,
        inner: content.grow(kit.snap_up(margin + r.grid)),
        net: body.to_string(),
    };
    layout.append(ring.layout(kit)?);

    // tracks of the body net run left onto the ring and drop a via there
    let band_x = kit.snap_down(ring.inner.x0 - ring_width(kit) / 2);
    let reach = r.via_size / 2 + r.met2_via_enclosure_end;
    for (net, track) in &stack.tracks {
        if net != body {
            continue;
        }
        let (_, cy) = track.center();
        layout.add_net(
            Layer::Met2,
            Rect::new(band_x - reach, track.y0, track.x1, track.y1),
            net,
        );
        layout.add_net(Layer::Via, Rect::centered(band_x, cy, r.via_size, r.via_size), net);
    }
    Ok(layout)
}

pub fn stack_cell(kit: &Kit, name: &str, ports: Vec<String>, spec: &StackSpec, kind: MosKind) -> Result<Cell> {
    stack_cell_on(kit, name, ports, spec, kind, "B")
}

// A cell whose ring carries the body net `body`.
pub fn stack_cell_on(
    kit: &Kit,
    name: &str,
    ports: Vec<String>,
    spec: &StackSpec,
    kind: MosKind,
    body: &str,
) -> Result<Cell> {
    let stack = build_stack(kit, spec, &ports)?;
    let layout = enclose_stack(kit, &stack, kind, body)?;
    let mut cell = Cell {
        name: name.to_string(),
        ports,
        netlist: stack.netlist,
        layout,
    };
    cell.normalize();
    Ok(cell)
}
