use pistil::cell::Cell;
use pistil::geometry::nm;
use pistil::grid;
use pistil::kit::{Kit, MosKind};
use pistil::netlist::Device;
use pistil::primitives::association::Association;
use std::collections::BTreeSet;
use std::path::PathBuf;

fn sky130() -> Kit {
    let kits = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits");
    Kit::load(&kits, "sky130").expect("sky130 kit loads")
}

// The drawing tests use units that the model bins would refuse.
fn unbinned() -> Kit {
    let mut kit = sky130();
    for device in kit.devices.values_mut() {
        device.width_bins.clear();
        device.length_bins.clear();
    }
    kit
}

fn association(kind: MosKind, parallel: usize, series: usize) -> Association {
    Association {
        kind,
        parallel,
        series,
        width: nm(1.0),
        length: nm(1.0),
        dummies: 2,
        folds: 1,
    }
}

fn units(cell: &Cell) -> Vec<&Device> {
    cell.netlist.devices.iter().filter(|d| d.gate == "G").collect()
}

fn dummies(cell: &Cell) -> Vec<&Device> {
    cell.netlist.devices.iter().filter(|d| d.gate != "G").collect()
}

// Walks each chain from S through the unit devices, one unused device at a
// time, and returns the nets it passes, S and D included.
fn chains(cell: &Cell) -> Vec<Vec<String>> {
    let mut free: Vec<&Device> = units(cell);
    let mut found = Vec::new();
    while let Some(start) = free.iter().position(|d| d.source == "S" || d.drain == "S") {
        let first = free.remove(start);
        let mut path = vec!["S".to_string()];
        let mut here = if first.source == "S" {
            first.drain.clone()
        } else {
            first.source.clone()
        };
        path.push(here.clone());
        while here != "D" {
            let Some(next) = free.iter().position(|d| d.source == here || d.drain == here) else {
                break;
            };
            let device = free.remove(next);
            here = if device.source == here {
                device.drain.clone()
            } else {
                device.source.clone()
            };
            path.push(here.clone());
        }
        found.push(path);
    }
    assert!(free.is_empty(), "units left outside every chain: {free:?}");
    found
}

#[test]
fn device_count_is_parallel_times_series() {
    let kit = unbinned();
    for (parallel, series) in [(1, 1), (1, 2), (2, 1), (3, 2), (4, 4), (2, 5)] {
        let cell = association(MosKind::Nmos, parallel, series).cell(&kit, "a").unwrap();
        assert_eq!(units(&cell).len(), parallel * series, "{parallel} by {series}");
        assert_eq!(cell.ports, vec!["D", "G", "S", "B"]);
    }
}

#[test]
fn each_column_is_one_series_chain_with_its_own_inner_nets() {
    let kit = unbinned();
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        for (parallel, series) in [(1, 2), (2, 3), (3, 4), (4, 4)] {
            let cell = association(kind, parallel, series).cell(&kit, "a").unwrap();
            let paths = chains(&cell);
            assert_eq!(paths.len(), parallel, "{parallel} by {series}");
            let mut inner = BTreeSet::new();
            for path in &paths {
                assert_eq!(path.len(), series + 1, "{path:?}");
                assert_eq!(path.last().unwrap(), "D", "{path:?}");
                for net in &path[1..series] {
                    assert!(net != "S" && net != "D" && net != "G" && net != "B", "{path:?}");
                    assert!(inner.insert(net.clone()), "{net} is shared between chains");
                }
            }
            assert_eq!(inner.len(), parallel * (series - 1));
        }
    }
}

#[test]
fn dummies_at_both_ends_are_tied_to_the_source_rail() {
    let kit = unbinned();
    for parallel in [1, 2, 3, 4] {
        let cell = association(MosKind::Nmos, parallel, 2).cell(&kit, "a").unwrap();
        let all = &cell.netlist.devices;
        let ends = dummies(&cell);
        assert_eq!(ends.len(), 4, "{parallel} columns");
        for dummy in &ends {
            assert_eq!(dummy.gate, "S");
        }
        for (outer, inner) in [(&all[0], &all[1]), (&all[all.len() - 1], &all[all.len() - 2])] {
            assert!(
                outer.gate == "S" && outer.source == "S" && outer.drain == "S",
                "{outer:?}"
            );
            assert_eq!(inner.gate, "S", "{inner:?}");
        }
        assert!(
            ends.iter().all(|d| d.source == "S" && d.drain == "S"),
            "{parallel} columns: a dummy touches another net"
        );
    }
}

#[test]
fn empty_association_is_refused() {
    let kit = unbinned();
    for (parallel, series) in [(0, 2), (2, 0), (0, 0)] {
        let error = association(MosKind::Nmos, parallel, series)
            .cell(&kit, "bad")
            .unwrap_err();
        assert!(error.0.contains("has no units"), "{error}");
    }
    let mut no_dummies = association(MosKind::Nmos, 1, 2);
    no_dummies.dummies = 0;
    assert!(no_dummies.cell(&kit, "bad").is_err());
}

#[test]
fn unit_just_under_the_minimum_is_refused() {
    let kit = unbinned();
    let r = &kit.rules;
    let unit = |width, length| Association {
        width,
        length,
        ..association(MosKind::Pmos, 2, 2)
    };
    assert!(unit(r.gate_width_min, r.gate_length_min).cell(&kit, "ok").is_ok());
    let narrow = unit(r.gate_width_min - r.grid, r.gate_length_min)
        .cell(&kit, "w")
        .unwrap_err();
    assert!(narrow.0.contains("W 0.415 um is under the kit's minimum"), "{narrow}");
    assert!(narrow.0.contains("difftap.2"), "{narrow}");
    let short = unit(r.gate_width_min, r.gate_length_min - r.grid)
        .cell(&kit, "l")
        .unwrap_err();
    assert!(short.0.contains("L 0.495 um is under the kit's minimum"), "{short}");
    assert!(short.0.contains("hvpoly.13"), "{short}");
}

#[test]
fn every_association_point_has_its_equivalent_device() {
    let kit = sky130();
    let points = grid::points(&kit);
    let mut associations = 0;
    for point in &points {
        let grid::Primitive::Association(association) = &point.primitive else {
            continue;
        };
        // a folded point judges the drawing only, and benches/assoc.sp reads none
        if association.folds > 1 {
            continue;
        }
        associations += 1;
        let name = format!("{}_equivalent", point.name);
        let Some(partner) = points.iter().find(|p| p.name == name) else {
            panic!("{name} missing");
        };
        let grid::Primitive::Mos(mos) = &partner.primitive else {
            panic!("{name} is not a Mos");
        };
        assert_eq!(mos.kind, association.kind, "{name}");
        assert_eq!(mos.fingers, 1, "{name}");
        assert_eq!(mos.width, association.width * association.parallel as i64, "{name}");
        assert_eq!(mos.length, association.length * association.series as i64, "{name}");
    }
    assert!(associations >= 2);
}

#[test]
fn sizes_across_the_model_bins_are_refused() {
    let kit = sky130();
    let unit = |parallel, series, width: f64, length: f64| Association {
        width: nm(width),
        length: nm(length),
        ..association(MosKind::Nmos, parallel, series)
    };
    assert!(unit(1, 2, 0.42, 8.0).cell(&kit, "ok").is_ok());
    assert!(unit(2, 2, 20.0, 8.0).cell(&kit, "ok").is_ok());

    let short = unit(1, 2, 0.42, 7.995).cell(&kit, "l").unwrap_err();
    assert!(short.0.contains("unit L 7.995 um and equivalent L 15.99 um"), "{short}");
    let narrow = unit(2, 2, 19.995, 8.0).cell(&kit, "w").unwrap_err();
    assert!(
        narrow.0.contains("unit W 19.995 um and equivalent W 39.99 um"),
        "{narrow}"
    );
    // the 7 to 15 um card holds a parallel pair of 7 um units, and the 5 to 7 um card none
    assert!(unit(2, 2, 7.0, 8.0).cell(&kit, "ok").is_ok());
    let split = unit(2, 2, 5.0, 8.0).cell(&kit, "w").unwrap_err();
    assert!(split.0.contains("unit W 5 um and equivalent W 10 um"), "{split}");
    let long = unit(1, 3, 0.42, 4.0).cell(&kit, "l").unwrap_err();
    assert!(long.0.contains("different model bins"), "{long}");
}

#[test]
fn series_chain_past_the_last_length_bin_takes_the_units_card() {
    let kit = sky130();
    let unit = |kind, series, length: f64| Association {
        width: nm(10.0),
        length: nm(length),
        dummies: 1,
        folds: 1,
        ..association(kind, 1, series)
    };

    // the fitted SKY130 stack of two 20 um units, 40 um past the 20.2 um edge
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        let cell = unit(kind, 2, 20.0).cell(&kit, "stack").unwrap();
        let gates: Vec<&Device> = units(&cell);
        assert_eq!(gates.len(), 2);
        assert!(gates.iter().all(|d| d.length == nm(20.0)), "{gates:?}");
    }
    assert!(unit(MosKind::Nmos, 3, 8.0).cell(&kit, "chain").is_ok());
    // 10.1 um units end on the edge itself, which no bin holds
    assert!(unit(MosKind::Nmos, 2, 10.1).cell(&kit, "edge").is_ok());

    // equivalents inside another bin, or units below the last bin
    let inside = unit(MosKind::Nmos, 2, 5.0).cell(&kit, "inside").unwrap_err();
    assert!(
        inside
            .0
            .contains("unit L 5 um and equivalent L 10 um fall in different model bins"),
        "{inside}"
    );
    let under = unit(MosKind::Nmos, 2, 7.995).cell(&kit, "under").unwrap_err();
    assert!(under.0.contains("equivalent L 15.99 um"), "{under}");
    let short_units = unit(MosKind::Nmos, 5, 5.0).cell(&kit, "short").unwrap_err();
    assert!(short_units.0.contains("equivalent L 25 um"), "{short_units}");
}

#[test]
fn shortest_unit_follows_the_length_bins() {
    let kit = sky130();
    assert_eq!(Association::shortest_unit(&kit, MosKind::Nmos, 2), Some(nm(8.0)));
    assert_eq!(Association::shortest_unit(&kit, MosKind::Nmos, 2), Some(nm(8.0)));
    // no card of the library holds a chain of three at any L
    assert_eq!(Association::shortest_unit(&kit, MosKind::Pmos, 3), None);
    assert_eq!(
        Association::shortest_unit(&kit, MosKind::Nmos, 1),
        Some(kit.rules.gate_length_min)
    );
    let plain = unbinned();
    assert_eq!(
        Association::shortest_unit(&plain, MosKind::Nmos, 4),
        Some(plain.rules.gate_length_min)
    );
}

fn folded(parallel: usize, series: usize, folds: usize) -> Association {
    Association {
        folds,
        ..association(MosKind::Nmos, parallel, series)
    }
}

fn signature(cell: &Cell) -> Vec<(String, [String; 2])> {
    let mut devices: Vec<(String, [String; 2])> = units(cell)
        .iter()
        .map(|d| {
            let mut ends = [d.source.clone(), d.drain.clone()];
            ends.sort();
            (d.gate.clone(), ends)
        })
        .collect();
    devices.sort();
    devices
}

#[test]
fn a_folded_chain_keeps_the_netlist_of_the_straight_one() {
    let kit = unbinned();
    for (parallel, series, folds) in [(1, 2, 2), (2, 4, 2), (3, 6, 3), (2, 4, 4)] {
        let straight = folded(parallel, series, 1).cell(&kit, "a").unwrap();
        let cell = folded(parallel, series, folds).cell(&kit, "a").unwrap();
        assert_eq!(
            signature(&cell),
            signature(&straight),
            "{parallel} by {series} in {folds}"
        );
        assert_eq!(chains(&cell).len(), parallel);
        assert_eq!(
            dummies(&cell).len(),
            2 * 2 * folds,
            "two dummies at each end of each row"
        );
        let names: BTreeSet<&str> = cell.netlist.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names.len(), cell.netlist.devices.len(), "device names repeat");
    }
}

#[test]
fn a_fold_shortens_the_row() {
    let kit = unbinned();
    let width = |folds| {
        let cell = folded(2, 8, folds).cell(&kit, "a").unwrap();
        cell.layout.bbox().unwrap().width()
    };
    let (straight, twice) = (width(1), width(2));
    assert!(twice * 4 < straight * 3, "{twice} against {straight}");
    assert!(twice * 10 > straight * 4, "{twice} against {straight}");
}

#[test]
fn a_chain_folds_only_into_rows_of_equal_length() {
    let kit = unbinned();
    for (series, folds) in [(4, 3), (3, 2), (2, 0)] {
        let error = folded(1, series, folds).cell(&kit, "a").unwrap_err();
        assert!(error.0.contains("does not fold into"), "{error}");
    }
}
