use crate::geometry::{Layer, Layout, Nm, Rect};
use crate::kit::{Kit, MosKind};
use crate::row::spread;
use crate::stack::Stack;
use crate::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Substrate,
    Well,
}

#[derive(Clone, Debug, PartialEq)]
pub struct GuardRing {
    pub kind: RingKind,
    pub inner: Rect,
    pub net: String,
}

pub fn ring_width(kit: &Kit) -> Nm {
    let r = &kit.rules;
    let width = r
        .tap_width
        .max(r.licon_size + 2 * r.licon_tap_enclosure_end)
        .max(r.licon_size + 2 * r.li_licon_enclosure_end)
        .max(r.mcon_size + 2 * r.li_mcon_enclosure_end)
        .max(r.mcon_size + 2 * r.met1_mcon_enclosure_end);
    kit.snap_up(width / 2) * 2
}

fn band(outer: Rect, inner: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ]
}

impl GuardRing {
    pub fn layout(&self, kit: &Kit) -> Result<Layout> {
        draw_ring(kit, self.kind, self.inner, &[], &self.net)
    }
}

// One guard ring around the rows of an island, with a tap strip between
// each pair of neighbouring rows. Each strip is given by its lower edge and
// is as wide as the ring, and it joins both sides of the ring.
#[derive(Clone, Debug, PartialEq)]
pub struct IslandRing {
    pub kind: RingKind,
    pub inner: Rect,
    pub strips: Vec<Nm>,
    pub net: String,
}

impl IslandRing {
    pub fn layout(&self, kit: &Kit) -> Result<Layout> {
        draw_ring(kit, self.kind, self.inner, &self.strips, &self.net)
    }

    // The windows of the ring, one per row, from the bottom.
    pub fn holes(&self, kit: &Kit) -> Vec<Rect> {
        let width = ring_width(kit);
        let mut holes = Vec::new();
        let mut y0 = self.inner.y0;
        for &strip in &self.strips {
            holes.push(Rect::new(self.inner.x0, y0, self.inner.x1, strip));
            y0 = strip + width;
        }
        holes.push(Rect::new(self.inner.x0, y0, self.inner.x1, self.inner.y1));
        holes
    }
}

fn draw_ring(kit: &Kit, kind: RingKind, inner: Rect, strips: &[Nm], net: &str) -> Result<Layout> {
    let r = &kit.rules;
    let width = ring_width(kit);
    if inner.width() < r.tap_width || inner.height() < r.tap_width {
        bail!("guard ring box {} is too small", inner);
    }
    let outer = inner.grow(width);
    let bars: Vec<Rect> = strips
        .iter()
        .map(|&y0| Rect::new(inner.x0, y0, inner.x1, y0 + width))
        .collect();
    let mut below = inner.y0;
    for bar in &bars {
        if bar.y0 - below < r.tap_width || bar.y1 > inner.y1 - r.tap_width {
            bail!(
                "tap strip at {} leaves a window under the kit's tap width in ring {}",
                bar,
                inner
            );
        }
        below = bar.y1;
    }
    let mut layout = Layout::new();

    for rect in band(outer, inner).into_iter().chain(bars.iter().copied()) {
        layout.add_net(Layer::Tap, rect, net);
        layout.add_net(Layer::Li, rect, net);
        layout.add_net(Layer::Met1, rect, net);
    }
    let implant = match kind {
        RingKind::Substrate => Layer::Psdm,
        RingKind::Well => Layer::Nsdm,
    };
    for rect in band(
        outer.grow(r.implant_diff_enclosure),
        inner.grow(-r.implant_diff_enclosure),
    ) {
        layout.add(implant, rect);
    }
    for bar in &bars {
        layout.add(implant, bar.grow(r.implant_diff_enclosure));
    }

    // contacts along each side and strip, clear of the corners
    let lc = r.licon_size;
    let mc = r.mcon_size;
    let licon_end = r.licon_tap_enclosure_end.max(r.li_licon_enclosure_end);
    let mcon_end = r.met1_mcon_enclosure_end.max(r.li_mcon_enclosure_end);
    let clear = r.licon_space.max(r.mcon_space);
    let mut horizontal: Vec<(Nm, Nm, Nm)> = [(outer.y0 + inner.y0) / 2, (outer.y1 + inner.y1) / 2]
        .into_iter()
        .map(|cy| (cy, outer.x0, outer.x1))
        .collect();
    for bar in &bars {
        horizontal.push(((bar.y0 + bar.y1) / 2, inner.x0 + clear, inner.x1 - clear));
    }
    let vertical = [(outer.x0 + inner.x0) / 2, (outer.x1 + inner.x1) / 2];
    for &(cy, x0, x1) in &horizontal {
        let cy = kit.snap_down(cy);
        for x in spread(kit, x0 + licon_end, x1 - licon_end, lc, r.licon_space) {
            layout.add_net(Layer::Licon, Rect::new(x, cy - lc / 2, x + lc, cy - lc / 2 + lc), net);
        }
        for x in spread(kit, x0 + mcon_end, x1 - mcon_end, mc, r.mcon_space) {
            layout.add_net(Layer::Mcon, Rect::new(x, cy - mc / 2, x + mc, cy - mc / 2 + mc), net);
        }
    }
    for &cx in &vertical {
        let cx = kit.snap_down(cx);
        let from = inner.y0 + clear;
        let to = inner.y1 - clear;
        for y in spread(kit, from, to, lc, r.licon_space) {
            layout.add_net(Layer::Licon, Rect::new(cx - lc / 2, y, cx - lc / 2 + lc, y + lc), net);
        }
        for y in spread(kit, from, to, mc, r.mcon_space) {
            layout.add_net(Layer::Mcon, Rect::new(cx - mc / 2, y, cx - mc / 2 + mc, y + mc), net);
        }
    }

    let mut marker = outer.grow(r.hvi_diff_enclosure);
    if kind == RingKind::Well {
        let well = outer.grow(r.nwell_ntap_enclosure);
        layout.add(Layer::Nwell, well);
        marker = marker.union(&well);
    }
    layout.add(Layer::Hvi, marker);

    layout.pin(Layer::Met1, Rect::new(outer.x0, outer.y0, outer.x1, inner.y0), net);
    Ok(layout)
}

// The space between a stack's shapes and the ring or strip around it.
pub fn ring_margin(kit: &Kit) -> Nm {
    let r = &kit.rules;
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
    kit.snap_up(margin + r.grid)
}

// Implants and the thick-oxide n marker of a placed stack, without a ring.
pub fn dress_stack(kit: &Kit, stack: &Stack, kind: MosKind) -> Layout {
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
    layout
}

// Implants, the thick-oxide marker and the guard ring around a placed stack.
pub fn enclose_stack(kit: &Kit, stack: &Stack, kind: MosKind, body: &str) -> Result<Layout> {
    let r = &kit.rules;
    let mut layout = dress_stack(kit, stack, kind);
    let content = layout.bbox().expect("stack has shapes");
    let ring_kind = match kind {
        MosKind::Nmos => RingKind::Substrate,
        MosKind::Pmos => RingKind::Well,
    };
    let ring = GuardRing {
        kind: ring_kind,
        inner: content.grow(ring_margin(kit)),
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
