use crate::geometry::{Layer, Layout, Nm, Rect};
use crate::kit::Kit;
use crate::netlist::Netlist;
use crate::row::{build_row, stripe_width, track_height, Route, Row, RowSpec};
use crate::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Clone, Debug)]
pub struct StackSpec {
    pub rows: Vec<RowSpec>,
    pub channels: Vec<Vec<String>>,
}

#[derive(Clone, Debug)]
pub struct Stack {
    pub layout: Layout,
    pub netlist: Netlist,
    pub rows: Vec<Row>,
    pub row_offsets: Vec<Nm>,
    pub tracks: Vec<(String, Rect)>,
}

struct Track {
    y: Nm,
    xs: Vec<Nm>,
}

pub fn build_stack(kit: &Kit, spec: &StackSpec, ports: &[String]) -> Result<Stack> {
    let r = &kit.rules;
    if spec.channels.len() != spec.rows.len() + 1 {
        bail!(
            "a stack of {} rows needs {} channels",
            spec.rows.len(),
            spec.rows.len() + 1
        );
    }
    let rows: Vec<Row> = spec.rows.iter().map(|row| build_row(kit, row)).collect::<Result<_>>()?;

    let stripe = stripe_width(kit);
    let track_h = track_height(kit);
    let pitch = kit.snap_up(track_h + r.met2_space.max(r.via_space));
    let clearance = kit.snap_up(r.met2_space + r.via_space);
    let via_reach = r.via_size / 2 + r.met1_via_enclosure_end;

    // vertical placement
    let mut tracks: Vec<BTreeMap<String, Track>> = Vec::new();
    let mut offsets = Vec::new();
    let mut y = 0;
    for (index, channel) in spec.channels.iter().enumerate() {
        let mut map = BTreeMap::new();
        if !channel.is_empty() {
            y += clearance;
            for net in channel {
                if map.contains_key(net) {
                    bail!("net {net} has two tracks in channel {index}");
                }
                map.insert(
                    net.clone(),
                    Track {
                        y: y + track_h / 2,
                        xs: Vec::new(),
                    },
                );
                y += pitch;
            }
            y += clearance;
        }
        tracks.push(map);
        if let Some(row) = rows.get(index) {
            let dy = y - row.y_min + if index > 0 && channel.is_empty() { clearance } else { 0 };
            offsets.push(dy);
            y = row.y_max + dy;
        }
    }

    let mut layout = Layout::new();
    let mut netlist = Netlist::new();
    for (row, dy) in rows.iter().zip(&offsets) {
        let mut shifted = row.layout.clone();
        shifted.shift(0, *dy);
        layout.append(shifted);
        netlist.append(row.netlist.clone());
    }

    // column stripes
    let half = stripe / 2;
    for (index, (row, dy)) in rows.iter().zip(&offsets).enumerate() {
        for column in &row.columns {
            let mut pad = Rect::new(
                column.x - half,
                column.met1_y0 + dy,
                column.x + half,
                column.met1_y1 + dy,
            );
            // A pad that no stripe or join lengthens must meet the area rule alone.
            let joined_from_above = rows
                .get(index + 1)
                .is_some_and(|above| above.columns.iter().any(|c| c.x == column.x && c.route == Route::Join));
            if column.route == Route::Stay && !joined_from_above && pad.area() < r.met1_area {
                let height = kit.snap_up(r.met1_area / stripe + r.grid);
                pad = pad.grow_xy(0, kit.snap_up((height - pad.height() + 1) / 2));
            }
            layout.add_net(Layer::Met1, pad, &column.net);
            let reach = match column.route {
                Route::Stay => None,
                Route::Down | Route::Up => {
                    let channel = if column.route == Route::Down { index } else { index + 1 };
                    let Some(track) = tracks[channel].get_mut(&column.net) else {
                        bail!("net {} has no track in channel {channel}", column.net);
                    };
                    track.xs.push(column.x);
                    layout.add_net(
                        Layer::Via,
                        Rect::centered(column.x, track.y, r.via_size, r.via_size),
                        &column.net,
                    );
                    Some(if column.route == Route::Down {
                        track.y - via_reach
                    } else {
                        track.y + via_reach
                    })
                }
                Route::Join => {
                    if index == 0 {
                        bail!("net {} joins downward from the lowest row", column.net);
                    }
                    let below = &rows[index - 1];
                    let Some(partner) = below.columns.iter().find(|c| c.x == column.x) else {
                        bail!("net {} has no column below it to join", column.net);
                    };
                    if partner.net != column.net {
                        bail!("column of net {} would join net {}", column.net, partner.net);
                    }
                    Some(partner.met1_y1 + offsets[index - 1])
                }
            };
            if let Some(end) = reach {
                let stripe_rect = Rect::new(column.x - half, end.min(pad.y0), column.x + half, end.max(pad.y1));
                layout.add_net(Layer::Met1, stripe_rect, &column.net);
            }
        }
    }

    // spines for straps and for nets in several channels
    let mut channel_count: BTreeMap<String, usize> = BTreeMap::new();
    for map in &tracks {
        for net in map.keys() {
            *channel_count.entry(net.clone()).or_default() += 1;
        }
    }
    let mut spine_nets: BTreeSet<String> = channel_count
        .iter()
        .filter(|(_, n)| **n > 1)
        .map(|(k, _)| k.clone())
        .collect();
    for row in &rows {
        if let Some(strap) = &row.strap {
            spine_nets.insert(strap.net.clone());
        }
    }
    let content_right = layout.shapes.iter().map(|s| s.rect.x1).max().unwrap_or(0);
    let spine_pitch = kit.snap_up(stripe + r.met1_space.max(r.via_space) + r.grid);
    let mut spine_x: BTreeMap<String, Nm> = BTreeMap::new();
    let mut x = kit.snap_up(content_right + clearance + half);
    for net in &spine_nets {
        spine_x.insert(net.clone(), x);
        x += spine_pitch;
    }
    let mut spine_span: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
    let mut extend = |net: &str, y0: Nm, y1: Nm| {
        let entry = spine_span.entry(net.to_string()).or_insert((y0, y1));
        entry.0 = entry.0.min(y0);
        entry.1 = entry.1.max(y1);
    };
    for (row, dy) in rows.iter().zip(&offsets) {
        if let Some(strap) = &row.strap {
            let sx = spine_x[&strap.net];
            let li = strap.li.shift(0, *dy);
            let li_end = r
                .li_licon_enclosure_end
                .max(r.li_mcon_enclosure_end)
                .max(r.mcon_size / 2);
            layout.add_net(
                Layer::Li,
                Rect::new(li.x0, li.y0, sx + r.mcon_size / 2 + li_end, li.y1),
                &strap.net,
            );
            let (_, cy) = li.center();
            let cy = kit.snap_down(cy);
            layout.add_net(
                Layer::Mcon,
                Rect::centered(sx, cy, r.mcon_size, r.mcon_size),
                &strap.net,
            );
            let reach = r.mcon_size / 2 + r.met1_mcon_enclosure_end;
            extend(&strap.net, cy - reach, cy + reach);
        }
    }
    for map in tracks.iter_mut() {
        for (net, track) in map.iter_mut() {
            if let Some(&sx) = spine_x.get(net) {
                track.xs.push(sx);
                layout.add_net(Layer::Via, Rect::centered(sx, track.y, r.via_size, r.via_size), net);
                extend(net, track.y - via_reach, track.y + via_reach);
            }
        }
    }
    for (net, (y0, y1)) in &spine_span {
        let sx = spine_x[net];
        let mut rect = Rect::new(sx - half, *y0, sx + half, *y1);
        let min_length = kit.snap_up(r.met1_area / stripe + r.grid);
        if rect.height() < min_length {
            rect = rect.grow_xy(0, kit.snap_up((min_length - rect.height()) / 2));
        }
        layout.add_net(Layer::Met1, rect, net);
    }

    // tracks
    let reach = r.via_size / 2 + r.met2_via_enclosure_end;
    let mut pin_done: BTreeSet<String> = BTreeSet::new();
    let mut drawn_tracks = Vec::new();
    for map in &tracks {
        for (net, track) in map {
            if track.xs.is_empty() {
                bail!("track of net {net} has no connection");
            }
            let x0 = *track.xs.iter().min().unwrap() - reach;
            let mut x1 = *track.xs.iter().max().unwrap() + reach;
            let min_length = kit.snap_up(r.met2_area / track_h + r.grid);
            if x1 - x0 < min_length {
                x1 = x0 + min_length;
            }
            let rect = Rect::new(x0, track.y - track_h / 2, x1, track.y - track_h / 2 + track_h);
            layout.add_net(Layer::Met2, rect, net);
            drawn_tracks.push((net.clone(), rect));
            if ports.contains(net) && pin_done.insert(net.clone()) {
                layout.pin(Layer::Met2, rect, net);
            }
        }
    }
    for (net, (y0, y1)) in &spine_span {
        if ports.contains(net) && pin_done.insert(net.clone()) {
            let sx = spine_x[net];
            layout.pin(Layer::Met1, Rect::new(sx - half, *y0, sx + half, *y1), net);
        }
    }

    Ok(Stack {
        layout,
        netlist,
        rows,
        row_offsets: offsets,
        tracks: drawn_tracks,
    })
}
