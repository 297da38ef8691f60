use pistil::geometry::{nm, Layer, Rect};
use pistil::grid;
use pistil::kit::{Kit, MosKind};
use pistil::primitives::guard_ring::{GuardRing, RingKind};
use pistil::primitives::mirror::{interdigitate, Cascode, Mirror, Unit};
use pistil::primitives::mos::Mos;
use pistil::row::{build_row, Gate, Island, Route, RowSpec};
use std::path::PathBuf;

fn kits() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits")
}

fn sky130() -> Kit {
    Kit::load(&kits(), "sky130").expect("sky130 kit loads")
}

fn mirror(input_units: usize, output_units: usize) -> Mirror {
    Mirror {
        kind: MosKind::Nmos,
        input_units,
        output_units,
        width: nm(2.0),
        length: nm(2.0),
        series: 1,
        dummies: 1,
        cascode: None,
    }
}

// EACH UNIT IS TWO FINGERS, EACH DUMMY ONE
fn count(cell: &pistil::cell::Cell, drain: &str) -> usize {
    cell.netlist
        .devices
        .iter()
        .filter(|d| d.gate == "IN" && (d.drain == drain || d.source == drain))
        .count()
}

fn dummies(cell: &pistil::cell::Cell) -> usize {
    cell.netlist
        .devices
        .iter()
        .filter(|d| d.gate == "S" && d.drain == "S" && d.source == "S")
        .count()
}

#[test]
fn mirror_units_follow_the_ratio_in_both_orders() {
    let kit = sky130();
    let one_to_four = mirror(1, 4).cell(&kit, "m14").unwrap();
    assert_eq!(count(&one_to_four, "IN"), 2);
    assert_eq!(count(&one_to_four, "OUT"), 8);
    assert_eq!(dummies(&one_to_four), 2);

    let four_to_one = mirror(4, 1).cell(&kit, "m41").unwrap();
    assert_eq!(count(&four_to_one, "IN"), 8);
    assert_eq!(count(&four_to_one, "OUT"), 2);
    assert_eq!(dummies(&four_to_one), 2);
}

#[test]
fn cascode_mirror_stacks_one_cascode_per_finger() {
    let kit = sky130();
    let mut spec = mirror(1, 2);
    spec.kind = MosKind::Pmos;
    spec.cascode = Some(Cascode {
        width: spec.width,
        length: spec.length,
    });
    spec.dummies = 2;
    let cell = spec.cell(&kit, "m12c").unwrap();
    let cascodes = cell.netlist.devices.iter().filter(|d| d.gate == "VCAS").count();
    assert_eq!(cascodes, 6);
    assert_eq!(dummies(&cell), 8);
    assert_eq!(cell.ports, vec!["IN", "OUT", "VCAS", "S", "B"]);
}

#[test]
fn interdigitation_centres_the_minority() {
    use Unit::{Input as A, Output as B};
    assert_eq!(interdigitate(1, 4), vec![B, B, A, B, B]);
    assert_eq!(interdigitate(4, 1), vec![A, A, B, A, A]);
    assert_eq!(interdigitate(1, 2), vec![B, A, B]);
    assert_eq!(interdigitate(2, 2), vec![A, B, B, A]);
    assert_eq!(interdigitate(2, 6), vec![B, A, B, B, B, B, A, B]);
}

#[test]
fn mirror_with_an_empty_side_is_refused() {
    let kit = sky130();
    for (a, b) in [(0, 4), (4, 0)] {
        let error = mirror(a, b).cell(&kit, "bad").unwrap_err();
        assert!(error.0.contains("has a side with no units"), "{error}");
    }
    let mut no_dummies = mirror(1, 1);
    no_dummies.dummies = 0;
    assert!(no_dummies.cell(&kit, "bad").is_err());
}

#[test]
fn size_just_under_the_minimum_is_refused() {
    let kit = sky130();
    let r = &kit.rules;
    let mos = |width, length| Mos {
        kind: MosKind::Nmos,
        width,
        length,
        fingers: 1,
    };
    assert!(mos(r.gate_width_min, r.gate_length_min).cell(&kit, "ok").is_ok());
    let narrow = mos(r.gate_width_min - r.grid, r.gate_length_min)
        .cell(&kit, "w")
        .unwrap_err();
    assert!(narrow.0.contains("W 0.415 um is under the kit's minimum"), "{narrow}");
    let short = mos(r.gate_width_min, r.gate_length_min - r.grid)
        .cell(&kit, "l")
        .unwrap_err();
    assert!(short.0.contains("L 0.495 um is under the kit's minimum"), "{short}");
    assert!(mos(r.gate_width_min, r.gate_length_min).cell(&kit, "ok").is_ok());
    let no_fingers = Mos {
        fingers: 0,
        ..mos(r.gate_width_min, r.gate_length_min)
    };
    assert!(no_fingers.cell(&kit, "f").is_err());
}

// Union area of rectangles on a compressed grid.
fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut area = 0;
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            if rects
                .iter()
                .any(|r| r.x0 <= cell.x0 && cell.x1 <= r.x1 && r.y0 <= cell.y0 && cell.y1 <= r.y1)
            {
                area += cell.area();
            }
        }
    }
    area
}

#[test]
fn guard_ring_conductors_close_around_the_box() {
    let kit = sky130();
    let inner = Rect::new(0, 0, nm(4.0), nm(3.0));
    for kind in [RingKind::Substrate, RingKind::Well] {
        let ring = GuardRing {
            kind,
            inner,
            net: "B".into(),
        };
        let layout = ring.layout(&kit).unwrap();
        for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
            let rects: Vec<Rect> = layout.on(layer).map(|s| s.rect).collect();
            let outer = rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
            assert!(rects.iter().all(|r| !r.overlaps(&inner)), "{layer:?} enters the box");
            assert_eq!(
                union_area(&rects),
                outer.area() - inner.area(),
                "{layer:?} ring has a gap"
            );
        }
        assert!(layout.on(Layer::Licon).count() >= 4);
        assert!(layout.on(Layer::Mcon).count() >= 4);
        let pin = &layout.pins[0];
        assert!(layout.on(Layer::Met1).any(|s| s.rect.union(&pin.rect) == s.rect));
    }
}

#[test]
fn ring_check_sees_a_missing_side() {
    let kit = sky130();
    let inner = Rect::new(0, 0, nm(4.0), nm(3.0));
    let mut layout = GuardRing {
        kind: RingKind::Substrate,
        inner,
        net: "B".into(),
    }
    .layout(&kit)
    .unwrap();
    let first = layout.shapes.iter().position(|s| s.layer == Layer::Tap).unwrap();
    layout.shapes.remove(first);
    let rects: Vec<Rect> = layout.on(Layer::Tap).map(|s| s.rect).collect();
    let outer = rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    assert_ne!(union_area(&rects), outer.area() - inner.area());
}

#[test]
fn grid_has_every_required_point() {
    let kit = sky130();
    let points = grid::points(&kit);
    assert!(points.len() >= 7);
    let names: Vec<&str> = points.iter().map(|p| p.name).collect();
    for name in [
        "mos_n_min",
        "mos_p_min",
        "mirror_n_1to1",
        "mirror_n_1to4",
        "mirror_p_1to2_cascode",
        "mirror_n_1to1_w1_l8_s4",
        "mirror_p_1to4_s2_cascode_w4_l1",
    ] {
        assert!(names.contains(&name), "{name} missing");
    }
}

fn two_islands(second: Option<i64>) -> RowSpec {
    let island = || {
        let mut island = Island::start("S", Route::Down);
        island.then(Gate::Strap, "D", Route::Up);
        island
    };
    let placed = match second {
        Some(x) => island().at(x),
        None => island(),
    };
    RowSpec {
        kind: MosKind::Nmos,
        width: nm(1.0),
        length: nm(1.0),
        islands: vec![island(), placed],
        strap_net: "G".into(),
        body_net: "B".into(),
        device_prefix: "M".into(),
    }
}

#[test]
fn island_placed_within_the_diffusion_spacing_is_refused() {
    let kit = sky130();
    let r = &kit.rules;
    let free = build_row(&kit, &two_islands(None)).unwrap();
    let mut rects: Vec<Rect> = free.layout.on(Layer::Diff).map(|s| s.rect).collect();
    rects.sort_by_key(|r| r.x0);
    assert_eq!(rects[1].x0 - rects[0].x1, r.diff_space);

    let far = rects[1].x0 + 10 * r.grid;
    let placed = build_row(&kit, &two_islands(Some(far))).unwrap();
    assert!(placed.layout.on(Layer::Diff).any(|s| s.rect.x0 == far));
    assert_eq!(placed.diff.x0, 0);
    assert!(build_row(&kit, &two_islands(Some(rects[1].x0))).is_ok());
    let close = build_row(&kit, &two_islands(Some(rects[1].x0 - r.grid))).unwrap_err();
    assert!(close.0.contains("within the diffusion spacing"), "{close}");
    let off_grid = build_row(&kit, &two_islands(Some(far + 1))).unwrap_err();
    assert!(off_grid.0.contains("off the grid"), "{off_grid}");
}
