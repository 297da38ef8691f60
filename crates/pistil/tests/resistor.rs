use pistil::geometry::{nm, Layer, Rect};
use pistil::grid;
use pistil::kit::Kit;
use pistil::primitives::resistor::Resistor;
use std::path::PathBuf;

fn kits() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits")
}

fn sky130() -> Kit {
    Kit::load(&kits(), "sky130").expect("sky130 kit loads")
}

fn resistor(segments: usize, width: f64, length: f64) -> Resistor {
    Resistor {
        segments,
        length: nm(length),
        width: nm(width),
    }
}

#[test]
fn netlist_has_one_device_per_segment() {
    let kit = sky130();
    for segments in [1, 2, 7, 24] {
        let cell = resistor(segments, 0.35, 20.0).cell(&kit, "r").unwrap();
        assert_eq!(cell.netlist.passives.len(), segments);
        assert!(cell.netlist.devices.is_empty());
        let spice = cell.spice(&kit).unwrap();
        let count = spice
            .lines()
            .filter(|line| line.contains("sky130_fd_pr__res_xhigh_po_0p35 l=20"))
            .count();
        assert_eq!(count, segments, "{spice}");
    }
}

#[test]
fn segments_join_end_to_end_from_p_to_n() {
    let kit = sky130();
    let cell = resistor(3, 0.69, 5.0).cell(&kit, "r").unwrap();
    let chain: Vec<Vec<&str>> = cell
        .netlist
        .passives
        .iter()
        .map(|p| p.terminals.iter().map(|t| t.as_str()).collect())
        .collect();
    assert_eq!(
        chain,
        vec![vec!["P", "X1", "B"], vec!["X1", "X2", "B"], vec!["X2", "N", "B"]]
    );
    assert_eq!(cell.ports, vec!["P", "N", "B"]);
    let spice = cell.spice(&kit).unwrap();
    assert!(
        spice.contains("XR0 P X1 B sky130_fd_pr__res_xhigh_po_0p69 l=5\n"),
        "{spice}"
    );
}

#[test]
fn width_outside_the_kit_list_is_refused() {
    let kit = sky130();
    for width in [0.345, 0.355, 0.5, 0.7, 6.0] {
        let error = resistor(2, width, 10.0).cell(&kit, "w").unwrap_err();
        assert!(error.0.contains("is not one of the kit's widths"), "{error}");
        assert!(error.0.contains(kit.rule_name("resistor_widths")), "{error}");
    }
    for width in [0.35, 0.69, 1.41, 2.85, 5.73] {
        assert!(resistor(2, width, 10.0).cell(&kit, "ok").is_ok(), "{width}");
    }
}

#[test]
fn length_one_step_under_the_minimum_is_refused() {
    let kit = sky130();
    let r = &kit.rules;
    let shortest = Resistor {
        segments: 2,
        length: r.resistor_length_min,
        width: nm(0.35),
    };
    assert!(shortest.cell(&kit, "ok").is_ok());
    let short = Resistor {
        length: r.resistor_length_min - r.grid,
        ..shortest.clone()
    };
    let error = short.cell(&kit, "l").unwrap_err();
    assert!(
        error.0.contains("segment length 0.505 um is under the kit's minimum"),
        "{error}"
    );
    assert!(error.0.contains(kit.rule_name("resistor_length_min")), "{error}");
    let off_grid = Resistor {
        length: r.resistor_length_min + 1,
        ..shortest
    };
    assert!(off_grid.cell(&kit, "g").is_err());
}

#[test]
fn empty_resistor_is_refused() {
    let kit = sky130();
    let error = resistor(0, 0.35, 10.0).cell(&kit, "e").unwrap_err();
    assert!(error.0.contains("at least one segment"), "{error}");
}

#[test]
fn each_segment_is_one_straight_poly_rectangle() {
    let kit = sky130();
    let (segments, width, length) = (5, 0.35, 20.0);
    let cell = resistor(segments, width, length).cell(&kit, "r").unwrap();
    let poly: Vec<Rect> = cell.layout.on(Layer::Poly).map(|s| s.rect).collect();
    assert_eq!(poly.len(), segments);
    for (index, a) in poly.iter().enumerate() {
        assert_eq!(a.width(), nm(width));
        assert!(a.height() > nm(length));
        for b in &poly[index + 1..] {
            assert!(!a.grow(1).overlaps(b), "{a} touches {b}");
            assert!((a.x0 - b.x0).abs() >= nm(width) + kit.rules.resistor_space);
        }
    }
    let bodies: Vec<Rect> = cell.layout.on(Layer::PolyRes).map(|s| s.rect).collect();
    assert_eq!(bodies.len(), segments);
    assert!(bodies
        .iter()
        .all(|b| b.height() == nm(length) && b.width() == nm(width)));
}

#[test]
fn ports_are_on_metal_and_the_body_on_the_ring() {
    let kit = sky130();
    for segments in [2, 3] {
        let cell = resistor(segments, 0.35, 4.0).cell(&kit, "r").unwrap();
        let mut nets: Vec<&str> = cell.layout.pins.iter().map(|p| p.net.as_str()).collect();
        nets.sort();
        assert_eq!(nets, vec!["B", "N", "P"]);
        assert!(cell.layout.pins.iter().all(|p| p.layer == Layer::Met1));
        assert!(cell.layout.on(Layer::Tap).count() == 4);
    }
}

#[test]
fn grid_holds_the_smallest_and_a_large_resistor() {
    let kit = sky130();
    let points = grid::points(&kit);
    let find = |name: &str| {
        let point = points
            .iter()
            .find(|p| p.name == name)
            .unwrap_or_else(|| panic!("{name} missing"));
        point.primitive.cell(&kit, name).unwrap()
    };
    let smallest = find("resistor_min");
    assert_eq!(smallest.netlist.passives.len(), 2);
    assert_eq!(smallest.netlist.passives[0].width, nm(0.35));
    assert_eq!(smallest.netlist.passives[0].length, kit.rules.resistor_length_min);
    let large = find("resistor_l40_s24");
    assert_eq!(large.netlist.passives.len(), 24);
}

#[test]
fn every_kit_width_has_a_model() {
    let kit = sky130();
    let device = kit.device_named("resistor").unwrap();
    for &width in kit.choices("resistor_widths").unwrap() {
        let (model, width_parameter) = device.model_for(width).expect("a model for each width");
        assert!(model.starts_with(&device.model), "{model}");
        assert!(!width_parameter);
    }
    assert!(device.model_for(nm(0.5)).is_none());
}

#[test]
fn kit_without_the_width_list_is_refused() {
    let folder = std::env::temp_dir().join(format!("pistil-resistor-{}", std::process::id()));
    let kit_dir = folder.join("nokit");
    std::fs::create_dir_all(&kit_dir).unwrap();
    for file in ["layers.toml", "devices.toml"] {
        std::fs::copy(kits().join("sky130").join(file), kit_dir.join(file)).unwrap();
    }
    let rules = std::fs::read_to_string(kits().join("sky130/rules.toml")).unwrap();

    let missing = rules.replace("[resistor_widths]", "[resistor_widths_unused]");
    std::fs::write(kit_dir.join("rules.toml"), missing).unwrap();
    let kit = Kit::load(&folder, "nokit").unwrap();
    let error = resistor(2, 0.35, 10.0).cell(&kit, "r").unwrap_err();
    assert!(error.0.contains("has no list resistor_widths"), "{error}");

    let garbled = rules.replace("values = [0.35,", "values = [0.352,");
    std::fs::write(kit_dir.join("rules.toml"), garbled).unwrap();
    let error = Kit::load(&folder, "nokit").unwrap_err();
    assert!(error.0.contains("resistor_widths"), "{error}");

    let both = rules.replace("values = [0.35,", "value = 0.35\nvalues = [0.35,");
    std::fs::write(kit_dir.join("rules.toml"), both).unwrap();
    assert!(Kit::load(&folder, "nokit").is_err());

    std::fs::write(kit_dir.join("rules.toml"), &rules).unwrap();
    let devices = std::fs::read_to_string(kits().join("sky130/devices.toml")).unwrap();
    let unmodelled = devices.replace("[0.35, \"sky130_fd_pr__res_xhigh_po_0p35\"],", "");
    assert_ne!(unmodelled, devices);
    std::fs::write(kit_dir.join("devices.toml"), unmodelled).unwrap();
    let kit = Kit::load(&folder, "nokit").unwrap();
    let cell = resistor(2, 0.35, 10.0).cell(&kit, "r").unwrap();
    let error = cell.spice(&kit).unwrap_err();
    assert!(error.0.contains("has no model for width 0.35 um"), "{error}");

    std::fs::remove_dir_all(&folder).unwrap();
}
