use pistil::cell::Cell;
use pistil::geometry::{nm, Layer, Nm, Rect};
use pistil::kit::{Kit, MosKind};
use pistil::netlist::Device;
use pistil::primitives::mirror::{interdigitate, Cascode, Mirror, Unit};
use pistil::stack::{build_stack, Stack};
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

fn load(name: &str) -> Kit {
    let kits = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits");
    Kit::load(&kits, name).unwrap_or_else(|e| panic!("{name} kit loads: {e}"))
}

fn both() -> [Kit; 2] {
    [load("sky130"), load("sg13g2")]
}

fn mirror(kind: MosKind, (input_units, output_units): (usize, usize), series: usize) -> Mirror {
    Mirror {
        kind,
        input_units,
        output_units,
        width: nm(1.0),
        length: nm(8.0),
        series,
        dummies: 1,
        cascode: None,
    }
}

fn with_cascode(mut spec: Mirror, width: f64, length: f64) -> Mirror {
    spec.cascode = Some(Cascode {
        width: nm(width),
        length: nm(length),
    });
    spec
}

fn is_dummy(device: &Device) -> bool {
    device.gate == "S" && device.source == "S" && device.drain == "S"
}

fn mirror_gates(cell: &Cell) -> Vec<&Device> {
    cell.netlist.devices.iter().filter(|d| d.gate == "IN").collect()
}

fn cascodes(cell: &Cell) -> Vec<&Device> {
    cell.netlist.devices.iter().filter(|d| d.gate == "VCAS").collect()
}

// Walks each finger from S through the mirror gates, one unused gate at a
// time, up to the first net outside the chain, and returns the nets passed.
fn fingers(cell: &Cell) -> Vec<Vec<String>> {
    let mut free = mirror_gates(cell);
    let inner = |net: &str| net.contains('_');
    let mut found = Vec::new();
    while let Some(start) = free.iter().position(|d| d.source == "S" || d.drain == "S") {
        let first = free.remove(start);
        let mut here = if first.source == "S" {
            first.drain.clone()
        } else {
            first.source.clone()
        };
        let mut path = vec!["S".to_string(), here.clone()];
        while inner(&here) {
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
    assert!(free.is_empty(), "gates left outside every finger: {free:?}");
    found
}

// SERIES UNITS

#[test]
fn series_mirror_draws_one_device_per_gate_in_both_orders() {
    for kit in both() {
        for (ratio, series) in [((1, 4), 2), ((4, 1), 2), ((2, 2), 4), ((1, 2), 3)] {
            let units = ratio.0 + ratio.1;
            let plain = mirror(MosKind::Nmos, ratio, series).cell(&kit, "m").unwrap();
            assert_eq!(mirror_gates(&plain).len(), 2 * units * series, "{ratio:?} x {series}");
            assert_eq!(plain.netlist.devices.iter().filter(|d| is_dummy(d)).count(), 2);
            assert_eq!(plain.netlist.devices.len(), 2 * units * series + 2);

            let stacked = with_cascode(mirror(MosKind::Pmos, ratio, series), 4.0, 1.0)
                .cell(&kit, "mc")
                .unwrap();
            assert_eq!(mirror_gates(&stacked).len(), 2 * units * series, "{ratio:?} x {series}");
            assert_eq!(cascodes(&stacked).len(), 2 * units, "{ratio:?} x {series}");
            assert_eq!(stacked.netlist.devices.iter().filter(|d| is_dummy(d)).count(), 4);
            assert_eq!(stacked.ports, vec!["IN", "OUT", "VCAS", "S", "B"]);
        }
    }
}

#[test]
fn each_finger_is_a_chain_with_inner_nodes_of_its_own() {
    let kit = load("sky130");
    for (ratio, series) in [((1, 4), 2), ((2, 2), 4), ((3, 1), 3)] {
        let cell = mirror(MosKind::Nmos, ratio, series).cell(&kit, "m").unwrap();
        let paths = fingers(&cell);
        let pattern = interdigitate(ratio.0, ratio.1);
        assert_eq!(paths.len(), 2 * pattern.len(), "{ratio:?} x {series}");
        let mut inner = BTreeSet::new();
        let mut ends: BTreeMap<String, usize> = BTreeMap::new();
        for path in &paths {
            assert_eq!(path.len(), series + 1, "{path:?}");
            for net in &path[1..series] {
                assert!(inner.insert(net.clone()), "{net} is shared between fingers");
            }
            *ends.entry(path[series].clone()).or_default() += 1;
        }
        assert_eq!(inner.len(), 2 * pattern.len() * (series - 1));
        let inputs = pattern.iter().filter(|&&u| u == Unit::Input).count();
        assert_eq!(ends["IN"], 2 * inputs, "{ends:?}");
        assert_eq!(ends["OUT"], 2 * (pattern.len() - inputs), "{ends:?}");
        assert_eq!(ends.len(), 2, "{ends:?}");
    }
}

// Both fingers of a unit end on its own middle node, and the unit's two
// cascodes lead from there to the unit's drain.
#[test]
fn each_unit_meets_its_own_cascode() {
    for kit in both() {
        let spec = with_cascode(mirror(MosKind::Pmos, (1, 4), 2), 4.0, 1.0);
        let cell = spec.cell(&kit, "mc").unwrap();
        let paths = fingers(&cell);
        for (index, unit) in spec.pattern().into_iter().enumerate() {
            let middle = format!("X{index}");
            let meeting = paths.iter().filter(|p| p.last() == Some(&middle)).count();
            assert_eq!(meeting, 2, "{middle} on {}", kit.name);
            let drain = match unit {
                Unit::Input => "IN",
                Unit::Output => "OUT",
            };
            let above: Vec<&Device> = cascodes(&cell)
                .into_iter()
                .filter(|d| d.source == middle || d.drain == middle)
                .collect();
            assert_eq!(above.len(), 2, "{middle} on {}", kit.name);
            assert!(above.iter().all(|d| d.source == drain || d.drain == drain), "{above:?}");
        }
    }
}

#[test]
fn cascode_takes_its_own_size_in_the_netlist() {
    for kit in both() {
        let spec = with_cascode(mirror(MosKind::Pmos, (1, 4), 2), 4.0, 1.0);
        let cell = spec.cell(&kit, "mc").unwrap();
        let (upper, lower): (Vec<&Device>, Vec<&Device>) =
            cell.netlist.devices.iter().partition(|d| d.name.starts_with("MC"));
        assert!(lower.iter().all(|d| d.width == nm(1.0) && d.length == nm(8.0)));
        assert!(upper.iter().all(|d| d.width == nm(4.0) && d.length == nm(1.0)));
        assert_eq!(upper.len(), 12);
        let spice = cell.spice(&kit).unwrap();
        let device = &kit.device(MosKind::Pmos).model;
        let suffix = &kit.device(MosKind::Pmos).length_suffix;
        let cascode_line = format!(" VCAS OUT B {device} w=4{suffix} l=1{suffix}\n");
        assert!(spice.contains(&cascode_line), "{spice}");
        assert!(!spice.contains(" m="), "{spice}");
    }
}

// UNIT AND CASCODE IN THE LAYOUT

fn stack_of(kit: &Kit, spec: &Mirror) -> Stack {
    build_stack(kit, &spec.stack(kit).unwrap(), &spec.ports()).unwrap()
}

fn middle_columns(stack: &Stack, row: usize) -> BTreeMap<String, Nm> {
    stack.rows[row]
        .columns
        .iter()
        .filter(|c| c.net.starts_with('X') && !c.net.contains('_'))
        .map(|c| (c.net.clone(), c.x))
        .collect()
}

fn diffusions(stack: &Stack, row: usize) -> Vec<Rect> {
    let mut rects: Vec<Rect> = stack.rows[row].layout.on(Layer::Diff).map(|s| s.rect).collect();
    rects.sort_by_key(|r| r.x0);
    rects
}

// The cascode is shorter than the unit in one case and longer in the other,
// so each row in turn sets the slot.
#[test]
fn middle_contacts_line_up_whichever_row_is_longer() {
    for kit in both() {
        let short = with_cascode(mirror(MosKind::Nmos, (1, 4), 2), 4.0, 1.0);
        let long = with_cascode(
            Mirror {
                length: nm(1.0),
                ..mirror(MosKind::Nmos, (1, 4), 1)
            },
            2.0,
            4.0,
        );
        for spec in [short, long] {
            let stack = stack_of(&kit, &spec);
            let lower = middle_columns(&stack, 0);
            let upper = middle_columns(&stack, 1);
            assert_eq!(lower.len(), 5);
            assert_eq!(lower, upper, "{}", kit.name);

            let mut left = Nm::MAX;
            for row in 0..2 {
                let rects = diffusions(&stack, row);
                assert_eq!(rects.len(), 7, "a dummy island at each end and one island a unit");
                for pair in rects.windows(2) {
                    assert!(pair[1].x0 - pair[0].x1 >= kit.rules.diff_space, "{pair:?}");
                }
                left = left.min(rects[0].x0);
                let gaps: BTreeSet<Nm> = rects[1..6].windows(2).map(|p| p[1].x0 - p[0].x1).collect();
                assert_eq!(gaps.len(), 1, "units of one row keep one gap");
            }
            assert_eq!(left, 0, "the longer row starts the cell");
        }
    }
}

#[test]
fn cascode_of_the_mirror_size_keeps_the_shared_islands() {
    let kit = load("sky130");
    let spec = with_cascode(
        Mirror {
            width: nm(3.0),
            length: nm(2.0),
            ..mirror(MosKind::Pmos, (1, 2), 1)
        },
        3.0,
        2.0,
    );
    let layout = spec.stack(&kit).unwrap();
    assert!(layout.channels[1].is_empty(), "{:?}", layout.channels);
    assert_eq!(layout.rows[0].islands.len(), layout.rows[1].islands.len());
    assert!(layout.rows.iter().flat_map(|r| &r.islands).all(|i| i.x.is_none()));

    let own = with_cascode(spec.clone(), 3.0, 1.5);
    assert_eq!(own.stack(&kit).unwrap().channels[1], vec!["S".to_string()]);
}

// REFUSALS

#[test]
fn series_fingers_across_the_model_bins_are_refused() {
    let [sky130, sg13g2] = both();
    let chain = |kind, length: f64, series| Mirror {
        length: nm(length),
        ..mirror(kind, (1, 2), series)
    };

    assert!(chain(MosKind::Nmos, 8.0, 2).cell(&sky130, "ok").is_ok());
    assert!(chain(MosKind::Nmos, 8.0, 4).cell(&sky130, "ok").is_ok());
    let under = chain(MosKind::Nmos, 7.995, 2).cell(&sky130, "l").unwrap_err();
    assert!(
        under
            .0
            .starts_with("a mirror finger of 2 gates in series: unit L 7.995 um and equivalent L 15.99 um"),
        "{under}"
    );
    let inside = chain(MosKind::Pmos, 5.0, 2).cell(&sky130, "l").unwrap_err();
    assert!(inside.0.contains("fall in different model bins"), "{inside}");
    assert!(!inside.0.contains('\n'), "{inside}");
    // a single gate a finger takes no association rule
    assert!(chain(MosKind::Nmos, 5.0, 1).cell(&sky130, "one").is_ok());

    assert!(chain(MosKind::Pmos, 3.0, 2).cell(&sg13g2, "ok").is_ok());
    let short = chain(MosKind::Pmos, 2.995, 2).cell(&sg13g2, "l").unwrap_err();
    assert!(
        short.0.contains("unit L 2.995 um is under the 3 um") && short.0.contains("association_length_min"),
        "{short}"
    );
    assert!(chain(MosKind::Pmos, 2.995, 1).cell(&sg13g2, "one").is_ok());
}

#[test]
fn no_gate_in_series_or_a_cascode_under_the_minimum_is_refused() {
    let kit = load("sky130");
    let none = mirror(MosKind::Nmos, (1, 1), 0).cell(&kit, "s").unwrap_err();
    assert!(none.0.contains("at least one gate in series"), "{none}");

    let r = &kit.rules;
    let cascode = |width, length| {
        let mut spec = mirror(MosKind::Pmos, (1, 2), 2);
        spec.cascode = Some(Cascode { width, length });
        spec.cell(&kit, "c")
    };
    assert!(cascode(r.gate_width_min, r.gate_length_min).is_ok());
    let short = cascode(r.gate_width_min, r.gate_length_min - r.grid).unwrap_err();
    assert!(short.0.contains("L 0.495 um is under the kit's minimum"), "{short}");
    let narrow = cascode(r.gate_width_min - r.grid, r.gate_length_min).unwrap_err();
    assert!(narrow.0.contains("W 0.415 um is under the kit's minimum"), "{narrow}");
}

// FOLDED ROWS

#[test]
fn folds_keep_the_minority_units_in_the_middle_rows() {
    use Unit::{Input as I, Output as O};
    let spec = mirror(MosKind::Pmos, (20, 1), 1);
    assert_eq!(
        spec.folded_pattern(3).unwrap(),
        vec![vec![I; 7], vec![I, I, I, O, I, I, I], vec![I; 7]]
    );
    let spec = mirror(MosKind::Nmos, (2, 2), 1);
    assert_eq!(
        spec.folded_pattern(4).unwrap(),
        vec![vec![O], vec![I], vec![I], vec![O]]
    );
    let spec = mirror(MosKind::Nmos, (4, 2), 1);
    assert_eq!(spec.folded_pattern(2).unwrap(), vec![vec![I, O, I]; 2]);
}

#[test]
fn folds_that_break_the_centroid_or_the_row_count_are_refused() {
    let spec = mirror(MosKind::Pmos, (20, 1), 1);
    let error = spec.folded_pattern(2).unwrap_err().to_string();
    assert!(error.contains("21 mirror units do not split into 2 rows"), "{error}");
    let error = spec.folded_pattern(0).unwrap_err().to_string();
    assert!(error.contains("do not split into 0 rows"), "{error}");
    let spec = mirror(MosKind::Pmos, (3, 1), 1);
    let error = spec.folded_pattern(2).unwrap_err().to_string();
    assert!(
        error.contains("1 units cannot stand symmetrically about the middle of 2 rows"),
        "{error}"
    );
}

#[test]
fn fold_cells_hold_every_unit_once_and_out_only_where_it_is() {
    for kit in both() {
        let spec = with_cascode(mirror(MosKind::Pmos, (20, 1), 1), 2.0, 1.0);
        let cells = spec.fold_cells(&kit, "folded", 3).unwrap();
        let names: Vec<&str> = cells.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["folded_0", "folded_1", "folded_2"], "{}", kit.name);
        let has_out: Vec<bool> = cells.iter().map(|c| c.ports.iter().any(|p| p == "OUT")).collect();
        assert_eq!(has_out, [false, true, false], "{}", kit.name);

        let units: usize = cells.iter().map(|c| mirror_gates(c).len()).sum();
        let cascode_gates: usize = cells
            .iter()
            .map(|c| {
                cascodes(c)
                    .iter()
                    .filter(|d| !(d.drain == "S" && d.source == "S"))
                    .count()
            })
            .sum();
        assert_eq!(units, 2 * 21, "{}", kit.name);
        assert_eq!(cascode_gates, 2 * 21, "{}", kit.name);
        let out_fingers: usize = cells
            .iter()
            .map(|c| {
                cascodes(c)
                    .iter()
                    .filter(|d| d.drain == "OUT" || d.source == "OUT")
                    .count()
            })
            .sum();
        assert_eq!(out_fingers, 2, "{}", kit.name);
    }
}

#[test]
fn a_mirror_without_a_cascode_is_not_folded() {
    let kit = load("sky130");
    let error = mirror(MosKind::Nmos, (2, 2), 1)
        .fold_cells(&kit, "folded", 2)
        .unwrap_err();
    assert!(error.to_string().contains("only a mirror with a cascode"), "{error}");
}
