use pistil::geometry::{nm, Layer};
use pistil::kit::{Kit, MosKind};
use pistil::netlist::Device;
use pistil::primitives::diff_pair::DiffPair;
use pistil::primitives::mirror::Unit;
use std::path::PathBuf;

fn sky130() -> Kit {
    Kit::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits"), "sky130").expect("sky130 kit loads")
}

fn pair(kind: MosKind, units: usize) -> DiffPair {
    DiffPair {
        kind,
        width: nm(2.0),
        length: nm(1.0),
        units,
        dummies: 1,
    }
}

fn side<'a>(devices: &'a [Device], gate: &str, drain: &str) -> Vec<&'a Device> {
    devices
        .iter()
        .filter(|d| d.gate == gate && (d.drain == drain || d.source == drain))
        .collect()
}

// Unit centres in x, one unit a column, rows at y 0 and 1.
fn centroid(rows: &[Vec<Unit>; 2], unit: Unit) -> (f64, f64) {
    let places: Vec<(f64, f64)> = rows
        .iter()
        .enumerate()
        .flat_map(|(y, row)| {
            row.iter()
                .enumerate()
                .filter(move |(_, u)| **u == unit)
                .map(move |(x, _)| (x as f64, y as f64))
        })
        .collect();
    let n = places.len() as f64;
    (
        places.iter().map(|p| p.0).sum::<f64>() / n,
        places.iter().map(|p| p.1).sum::<f64>() / n,
    )
}

#[test]
fn both_sides_share_one_centroid() {
    for units in [2, 4, 6, 8] {
        let rows = pair(MosKind::Pmos, units).pattern().unwrap();
        assert_eq!(rows[0].len(), units);
        assert_eq!(
            centroid(&rows, Unit::Input),
            centroid(&rows, Unit::Output),
            "{units} units"
        );
    }
    let rows = pair(MosKind::Nmos, 4).pattern().unwrap();
    use Unit::{Input as A, Output as B};
    assert_eq!(rows, [vec![A, B, B, A], vec![B, A, A, B]]);
}

#[test]
fn each_side_gets_its_units_in_both_rows() {
    let kit = sky130();
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        let cell = pair(kind, 4).cell(&kit, "pair").unwrap();
        let devices = &cell.netlist.devices;
        let one = side(devices, "G1", "D1");
        let two = side(devices, "G2", "D2");
        assert_eq!(one.len(), 8);
        assert_eq!(two.len(), 8);
        for row in ["MA", "MB"] {
            assert_eq!(one.iter().filter(|d| d.name.starts_with(row)).count(), 4);
            assert_eq!(two.iter().filter(|d| d.name.starts_with(row)).count(), 4);
        }
        assert!(one.iter().chain(&two).all(|d| d.source == "S" || d.drain == "S"));
        let dummies = devices
            .iter()
            .filter(|d| d.gate == "S" && d.drain == "S" && d.source == "S")
            .count();
        assert_eq!(dummies, 4, "one dummy at each end of each row");
    }
}

#[test]
fn pmos_pair_body_is_the_common_source() {
    let kit = sky130();
    let cell = pair(MosKind::Pmos, 2).cell(&kit, "pair").unwrap();
    assert_eq!(cell.ports, vec!["G1", "G2", "D1", "D2", "S"]);
    assert!(cell.netlist.devices.iter().all(|d| d.body == "S"));
    assert!(cell.layout.on(Layer::Nwell).count() > 0);
    let ring = cell.layout.pins.iter().find(|p| p.layer == Layer::Met1).unwrap();
    assert_eq!(ring.net, "S");

    let nmos = pair(MosKind::Nmos, 2).cell(&kit, "pair").unwrap();
    assert_eq!(nmos.ports, vec!["G1", "G2", "D1", "D2", "S", "B"]);
    assert!(nmos.netlist.devices.iter().all(|d| d.body == "B"));
    assert_eq!(nmos.layout.on(Layer::Nwell).count(), 0);
}

#[test]
fn odd_or_missing_units_and_no_dummies_are_refused() {
    let kit = sky130();
    for units in [0, 1, 3] {
        let error = pair(MosKind::Nmos, units).cell(&kit, "bad").unwrap_err();
        assert!(error.0.contains("even number of units"), "{error}");
    }
    let mut no_dummies = pair(MosKind::Nmos, 2);
    no_dummies.dummies = 0;
    assert!(no_dummies.cell(&kit, "bad").unwrap_err().0.contains("dummy"));
}

#[test]
fn size_just_under_the_minimum_is_refused() {
    let kit = sky130();
    let r = &kit.rules;
    let mut small = pair(MosKind::Pmos, 2);
    small.width = r.gate_width_min;
    small.length = r.gate_length_min;
    assert!(small.cell(&kit, "ok").is_ok());
    let narrow = DiffPair {
        width: r.gate_width_min - r.grid,
        ..small.clone()
    };
    assert!(narrow.cell(&kit, "w").unwrap_err().0.contains("difftap.2"));
    let short = DiffPair {
        length: r.gate_length_min - r.grid,
        ..small
    };
    assert!(short.cell(&kit, "l").unwrap_err().0.contains("hvpoly.13"));
}

#[test]
fn neighbouring_local_straps_keep_the_poly_space() {
    let kit = sky130();
    let cell = pair(MosKind::Pmos, 4).cell(&kit, "pair").unwrap();
    let polys: Vec<_> = cell.layout.on(Layer::Poly).map(|s| s.rect).collect();
    for (i, a) in polys.iter().enumerate() {
        for b in &polys[i + 1..] {
            let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
            let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
            if dx > 0 && dy < 0 {
                assert!(dx >= kit.rules.poly_space, "poly {a} and {b} stand {dx} nm apart");
            }
        }
    }
}
