use pistil::geometry::{nm, Layer, Nm};
use pistil::kit::Kit;
use pistil::primitives::mim_array::{MimArray, Unit};
use std::collections::BTreeMap;
use std::path::PathBuf;

fn sky130() -> Kit {
    let kits = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits");
    Kit::load(&kits, "sky130").expect("sky130 kit loads")
}

fn array(rows: usize, columns: usize, pattern: &[usize]) -> MimArray {
    MimArray {
        width: nm(5.0),
        length: nm(5.0),
        rows,
        columns,
        pattern: pattern.to_vec(),
    }
}

fn counts(units: &[Vec<Unit>], capacitors: usize) -> Vec<usize> {
    (0..capacitors)
        .map(|k| units.iter().flatten().filter(|&&u| u == Unit::Capacitor(k)).count())
        .collect()
}

// Centroids in doubled unit indices, so that a centre between two units stays whole
fn centroid_is_centre(units: &[Vec<Unit>], capacitor: usize) -> bool {
    let rows = units.len();
    let columns = units[0].len();
    let mut count = 0;
    let (mut row_sum, mut column_sum) = (0, 0);
    for (row, line) in units.iter().enumerate() {
        for (column, &unit) in line.iter().enumerate() {
            if unit == Unit::Capacitor(capacitor) {
                count += 1;
                row_sum += 2 * row;
                column_sum += 2 * column;
            }
        }
    }
    count > 0 && row_sum == count * (rows - 1) && column_sum == count * (columns - 1)
}

#[test]
fn unit_counts_follow_the_pattern_in_both_orders() {
    for (rows, columns, pattern) in [
        (4, 4, vec![6, 10]),
        (4, 4, vec![10, 6]),
        (1, 3, vec![1, 2]),
        (1, 3, vec![2, 1]),
        (3, 3, vec![1, 4, 4]),
        (3, 3, vec![4, 4, 1]),
        (6, 6, vec![12, 24]),
    ] {
        let mim = array(rows, columns, &pattern);
        let units = mim.assignment().unwrap();
        assert_eq!(counts(&units, pattern.len()), pattern, "{pattern:?}");
        let dummies = units.iter().flatten().filter(|&&u| u == Unit::Dummy).count();
        assert_eq!(dummies, (rows + 2) * (columns + 2) - rows * columns, "{pattern:?}");
    }
}

#[test]
fn every_centroid_is_the_array_centre() {
    for (rows, columns, pattern) in [
        (4, 4, vec![6, 10]),
        (4, 4, vec![10, 6]),
        (2, 2, vec![2, 2]),
        (1, 3, vec![1, 2]),
        (3, 3, vec![4, 4, 1]),
        (5, 3, vec![4, 11]),
        (6, 6, vec![12, 24]),
    ] {
        let units = array(rows, columns, &pattern).assignment().unwrap();
        for k in 0..pattern.len() {
            assert!(centroid_is_centre(&units, k), "C{} of {pattern:?}", k + 1);
        }
    }
}

#[test]
fn drawn_plates_keep_the_centroid() {
    let kit = sky130();
    let layout = array(4, 4, &[6, 10]).layout(&kit).unwrap();
    let mut sums: BTreeMap<String, (Nm, Nm, Nm)> = BTreeMap::new();
    for shape in layout.on(Layer::Capm) {
        let (x, y) = shape.rect.center();
        let entry = sums.entry(shape.net.clone().unwrap()).or_default();
        *entry = (entry.0 + x, entry.1 + y, entry.2 + 1);
    }
    let all = layout
        .on(Layer::Capm)
        .map(|s| s.rect)
        .reduce(|a, b| a.union(&b))
        .unwrap();
    let (cx, cy) = all.center();
    assert_eq!(sums["C1"].2, 6);
    assert_eq!(sums["C2"].2, 10);
    assert_eq!(sums["BOT"].2, 20);
    for net in ["C1", "C2"] {
        let (x, y, n) = sums[net];
        assert_eq!((x / n, y / n), (cx, cy), "{net}");
    }
}

#[test]
fn dummies_line_every_edge() {
    let units = array(4, 4, &[6, 10]).assignment().unwrap();
    let last = units.len() - 1;
    for (row, line) in units.iter().enumerate() {
        for (column, &unit) in line.iter().enumerate() {
            let edge = row == 0 || row == last || column == 0 || column == line.len() - 1;
            assert_eq!(unit == Unit::Dummy, edge, "row {row} column {column}");
        }
    }
}

#[test]
fn netlist_has_one_device_per_unit_top_plate_first() {
    let mim = array(1, 3, &[1, 2]);
    let netlist = mim.netlist().unwrap();
    assert_eq!(netlist.passives.len(), 15);
    assert!(netlist.devices.is_empty());
    let top = |net: &str| netlist.passives.iter().filter(|p| p.terminals[0] == net).count();
    assert_eq!((top("C1"), top("C2"), top("BOT")), (1, 2, 12));
    assert!(netlist
        .passives
        .iter()
        .all(|p| p.terminals.len() == 2 && p.terminals[1] == "BOT"));
    assert!(netlist.passives.iter().all(|p| p.device == "mim"));
    assert_eq!(mim.ports(), vec!["C1", "C2", "BOT", "B"]);
}

#[test]
fn unit_just_under_the_minimum_is_refused() {
    let kit = sky130();
    let r = &kit.rules;
    let unit = |width, length| MimArray {
        width,
        length,
        ..array(1, 3, &[1, 2])
    };
    assert!(unit(r.capm_width, r.capm_width).cell(&kit, "ok").is_ok());
    let narrow = unit(r.capm_width - r.grid, r.capm_width).cell(&kit, "w").unwrap_err();
    assert!(
        narrow
            .0
            .contains("unit width 0.995 um is under the kit's minimum 1 um (capm.1)"),
        "{narrow}"
    );
    let short = unit(r.capm_width, r.capm_width - r.grid).cell(&kit, "l").unwrap_err();
    assert!(
        short
            .0
            .contains("unit length 0.995 um is under the kit's minimum 1 um (capm.1)"),
        "{short}"
    );
}

#[test]
fn unit_just_past_the_aspect_limit_is_refused() {
    let kit = sky130();
    let unit = |width: f64, length: f64| MimArray {
        width: nm(width),
        length: nm(length),
        ..array(1, 3, &[1, 2])
    };
    assert!(unit(1.0, 20.0).cell(&kit, "ok").is_ok());
    assert!(unit(20.0, 1.0).cell(&kit, "ok").is_ok());
    for (width, length) in [(1.0, 20.005), (20.005, 1.0)] {
        let error = unit(width, length).cell(&kit, "tall").unwrap_err();
        assert!(error.0.contains("over the kit's maximum 20 (capm.6)"), "{error}");
    }
}

#[test]
fn pattern_that_cannot_be_placed_is_refused() {
    let kit = sky130();
    for (rows, columns, pattern, expect) in [
        (4, 4, vec![6, 11], "does not fill the 4 by 4 core"),
        (4, 4, vec![6, 9], "does not fill the 4 by 4 core"),
        (4, 4, vec![5, 11], "C1 and C2 have odd counts"),
        (1, 2, vec![1, 1], "C1 and C2 have odd counts"),
        (3, 3, vec![3, 3, 3], "C1 and C2 and C3 have odd counts"),
        (1, 3, vec![3], "at least two capacitors"),
        (2, 2, vec![0, 4], "C1 has no units"),
        (0, 4, vec![2, 2], "at least one row and one column"),
    ] {
        let mim = array(rows, columns, &pattern);
        let error = mim.cell(&kit, "bad").unwrap_err();
        assert!(error.0.contains(expect), "{pattern:?}: {error}");
        assert!(mim.assignment().is_err());
    }
}

#[test]
fn three_capacitors_are_placed_but_not_drawn() {
    let kit = sky130();
    let mim = array(3, 3, &[1, 4, 4]);
    assert!(mim.assignment().is_ok());
    let error = mim.cell(&kit, "three").unwrap_err();
    assert!(error.0.contains("the layout routes two capacitors"), "{error}");
}

#[test]
fn ports_are_labelled_on_their_metal() {
    let kit = sky130();
    let cell = array(4, 4, &[6, 10]).cell(&kit, "mim").unwrap();
    for port in &cell.ports {
        let pin = cell.layout.pins.iter().find(|p| &p.net == port).unwrap();
        let covered = cell
            .layout
            .on(pin.layer)
            .any(|s| s.net.as_deref() == Some(port) && s.rect.union(&pin.rect) == s.rect);
        assert!(covered, "{port} pin is not on its own metal");
        let (x, y) = pin.rect.center();
        let under_plate = cell
            .layout
            .on(Layer::Capm)
            .any(|s| s.rect.x0 <= x && x <= s.rect.x1 && s.rect.y0 <= y && y <= s.rect.y1);
        assert!(!under_plate, "{port} label sits on a plate");
    }
}

#[test]
fn every_shape_is_on_the_grid() {
    let kit = sky130();
    for (width, length) in [(1.005, 1.005), (5.0, 5.0), (3.335, 1.115)] {
        let mim = MimArray {
            width: nm(width),
            length: nm(length),
            ..array(4, 4, &[6, 10])
        };
        let layout = mim.layout(&kit).unwrap();
        let off = layout
            .shapes
            .iter()
            .map(|s| s.rect)
            .chain(layout.pins.iter().map(|p| p.rect))
            .find(|r| [r.x0, r.y0, r.x1, r.y1].iter().any(|v| v % kit.rules.grid != 0));
        assert_eq!(off, None, "{width} by {length}");
    }
}
