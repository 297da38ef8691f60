use gds21::{GdsElement, GdsLibrary};
use pistil::cell::Cell;
use pistil::geometry::{nm, Layer, Layout, Rect};
use pistil::grid::{self, Primitive};
use pistil::kit::{Kit, MosKind};
use pistil::netlist::Netlist;
use pistil::primitives::association::Association;
use pistil::primitives::diff_pair::DiffPair;
use pistil::primitives::mim_array::MimArray;
use pistil::primitives::mirror::{Cascode, Mirror};
use pistil::primitives::mos::Mos;
use pistil::primitives::resistor::Resistor;
use pistil::{gds, Error};
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

fn kits() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits")
}

fn load(name: &str) -> Kit {
    Kit::load(&kits(), name).unwrap_or_else(|e| panic!("{name} kit loads: {e}"))
}

fn both() -> [Kit; 2] {
    [load("sky130"), load("sg13g2")]
}

// ONE CALL, TWO KITS

// Each model becomes its devices.toml key and each length loses that
// device's suffix, so that two kits' netlists of one primitive read the same.
// A length without the suffix is marked, so that it cannot pass for one.
fn normalise(kit: &Kit, spice: &str) -> String {
    let mut models = BTreeMap::new();
    for (key, device) in &kit.devices {
        models.insert(device.model.as_str(), key.as_str());
        for (_, model) in &device.width_models {
            models.insert(model.as_str(), key.as_str());
        }
    }
    let mut out = String::new();
    for line in spice.lines() {
        let key = line.split_whitespace().find_map(|word| models.get(word).copied());
        let suffix = key.map_or("", |key| kit.devices[key].length_suffix.as_str());
        let words: Vec<String> = line
            .split_whitespace()
            .map(|word| {
                if let Some(key) = models.get(word) {
                    return key.to_string();
                }
                match word.split_once('=') {
                    Some((name @ ("w" | "l"), value)) => match value.strip_suffix(suffix) {
                        Some(number) => format!("{name}={number}"),
                        None => format!("{word}, short of {suffix}"),
                    },
                    _ => word.to_string(),
                }
            })
            .collect();
        out.push_str(&words.join(" "));
        out.push('\n');
    }
    out
}

fn spices(kits: &[Kit; 2], cells: &[Cell]) -> [String; 2] {
    assert_eq!(cells.len(), 2);
    [cells[0].spice(&kits[0]).unwrap(), cells[1].spice(&kits[1]).unwrap()]
}

fn same_after_normalising(kits: &[Kit; 2], cells: &[Cell]) -> bool {
    let [first, second] = spices(kits, cells);
    normalise(&kits[0], &first) == normalise(&kits[1], &second)
}

fn change_one_size(netlist: &mut Netlist) {
    if let Some(device) = netlist.devices.last_mut() {
        device.width += 5;
    } else {
        netlist.passives.last_mut().unwrap().length += 5;
    }
}

// The first device whose first two terminals differ has them exchanged.
fn swap_one_net(netlist: &mut Netlist) {
    for device in &mut netlist.devices {
        if device.drain != device.gate {
            std::mem::swap(&mut device.drain, &mut device.gate);
            return;
        }
    }
    for passive in &mut netlist.passives {
        if passive.terminals[0] != passive.terminals[1] {
            passive.terminals.swap(0, 1);
            return;
        }
    }
    panic!("no device with two different nets");
}

fn primitives() -> Vec<(&'static str, Primitive)> {
    vec![
        (
            "mos_p_w4_l1_f4",
            Primitive::Mos(Mos {
                kind: MosKind::Pmos,
                width: nm(4.0),
                length: nm(1.0),
                fingers: 4,
            }),
        ),
        (
            "mirror_n_1to4",
            Primitive::Mirror(Mirror {
                kind: MosKind::Nmos,
                input_units: 1,
                output_units: 4,
                width: nm(2.0),
                length: nm(2.0),
                series: 1,
                dummies: 1,
                cascode: None,
            }),
        ),
        (
            "mirror_p_1to2_cascode",
            Primitive::Mirror(Mirror {
                kind: MosKind::Pmos,
                input_units: 1,
                output_units: 2,
                width: nm(3.0),
                length: nm(2.0),
                series: 1,
                dummies: 1,
                cascode: Some(Cascode {
                    width: nm(3.0),
                    length: nm(2.0),
                }),
            }),
        ),
        (
            "pair_p_w4_l2_u4",
            Primitive::DiffPair(DiffPair {
                kind: MosKind::Pmos,
                width: nm(4.0),
                length: nm(2.0),
                units: 4,
                dummies: 1,
            }),
        ),
        (
            "mim_5x5_4by4",
            Primitive::MimArray(MimArray {
                width: nm(5.0),
                length: nm(5.0),
                rows: 4,
                columns: 4,
                pattern: vec![6, 10],
            }),
        ),
        (
            "assoc_n_2x2",
            Primitive::Association(Association {
                kind: MosKind::Nmos,
                parallel: 2,
                series: 2,
                width: nm(20.0),
                length: nm(8.0),
                dummies: 1,
                folds: 1,
            }),
        ),
        (
            "mirror_p_1to4_s2_cascode_w4_l1",
            Primitive::Mirror(Mirror {
                kind: MosKind::Pmos,
                input_units: 1,
                output_units: 4,
                width: nm(2.0),
                length: nm(8.0),
                series: 2,
                dummies: 1,
                cascode: Some(Cascode {
                    width: nm(4.0),
                    length: nm(1.0),
                }),
            }),
        ),
    ]
}

#[test]
fn one_primitive_reads_the_same_on_both_kits() {
    let kits = both();
    for (name, primitive) in primitives() {
        let cells = primitive.cells(&kits, name).unwrap();
        assert_eq!(cells.len(), 2);
        assert!(cells.iter().all(|cell| cell.name == name));
        let [first, second] = spices(&kits, &cells);
        assert_ne!(first, second, "{name}: the kits write the same text");
        assert_eq!(
            normalise(&kits[0], &first),
            normalise(&kits[1], &second),
            "{name}:\n{first}\n{second}"
        );
    }
}

#[test]
fn lengths_carry_the_kit_suffix() {
    let kits = both();
    let (name, mirror) = &primitives()[1];
    let cells = mirror.cells(&kits, name).unwrap();
    let [first, second] = spices(&kits, &cells);
    assert!(first.contains(" sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2\n"), "{first}");
    assert!(second.contains(" sg13_hv_nmos w=2u l=2u\n"), "{second}");

    let (name, mim) = &primitives()[4];
    let cells = mim.cells(&kits, name).unwrap();
    let [first, second] = spices(&kits, &cells);
    assert!(first.contains(" sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n"), "{first}");
    assert!(second.contains(" cap_cmim w=5u l=5u\n"), "{second}");
}

#[test]
fn one_size_or_one_net_changed_does_not_compare_equal() {
    let kits = both();
    for (name, primitive) in primitives() {
        let cells = primitive.cells(&kits, name).unwrap();
        assert!(same_after_normalising(&kits, &cells), "{name}");
        for changed in [0, 1] {
            let mut sized = cells.clone();
            change_one_size(&mut sized[changed].netlist);
            assert!(
                !same_after_normalising(&kits, &sized),
                "{name}: a size changed on {} compares equal",
                kits[changed].name
            );
            let mut swapped = cells.clone();
            swap_one_net(&mut swapped[changed].netlist);
            assert!(
                !same_after_normalising(&kits, &swapped),
                "{name}: a net swapped on {} compares equal",
                kits[changed].name
            );
        }
    }
}

#[test]
fn one_suffix_missing_or_extra_does_not_compare_equal() {
    let kits = both();
    let (name, pair) = &primitives()[3];
    let cells = pair.cells(&kits, name).unwrap();
    let [first, second] = spices(&kits, &cells);
    let bare = second.replacen(" w=4u ", " w=4 ", 1);
    assert_ne!(bare, second);
    assert_ne!(normalise(&kits[0], &first), normalise(&kits[1], &bare));
    let suffixed = first.replacen(" w=4 ", " w=4u ", 1);
    assert_ne!(suffixed, first);
    assert_ne!(normalise(&kits[0], &suffixed), normalise(&kits[1], &second));
}

// The kits share no resistor width (sky130 offers 0.35 to 5.73 um, sg13g2
// 0.5, 1 and 2 um), so no resistor builds on both. A width from either list
// is refused on the other, with the kit and its rule named.
#[test]
fn resistor_width_of_one_kit_is_refused_on_the_other() {
    let kits = both();
    for (width, refused, rule) in [(2.0, "sky130", "resistor_widths"), (2.85, "sg13g2", "Rhi.a")] {
        let resistor = Primitive::Resistor(Resistor {
            segments: 3,
            length: nm(10.0),
            width: nm(width),
        });
        let error = resistor.cells(&kits, "resistor_l10_s3").unwrap_err();
        assert!(
            error.0.starts_with(&format!("resistor_l10_s3 on {refused}: ")),
            "{error}"
        );
        assert!(error.0.contains("is not one of the kit's widths"), "{error}");
        let kit = kits.iter().find(|k| k.name == refused).unwrap();
        assert!(error.0.contains(kit.rule_name(rule)), "{error}");
    }
}

// KIT DATA OF THE SECOND KIT

#[test]
fn second_kit_loads_with_every_routing_layer_complete() {
    let kit = load("sg13g2");
    assert_eq!(kit.name, "sg13g2");
    let routing: Vec<Layer> = Layer::ALL.into_iter().filter(|l| l.is_routing()).collect();
    assert_eq!(routing.len(), 5);
    let mut lef_names = BTreeSet::new();
    for layer in routing {
        let spec = kit.layer(layer);
        assert!(spec.gds.is_some(), "{layer:?} has no gds");
        assert!(spec.pin.is_some(), "{layer:?} has no pin");
        assert!(spec.label.is_some(), "{layer:?} has no label");
        let lef = spec.lef.clone().unwrap_or_else(|| panic!("{layer:?} has no lef"));
        assert!(lef_names.insert(lef.clone()), "{layer:?} repeats LEF layer {lef}");
    }
    for layer in [Layer::Nsdm, Layer::Npc, Layer::Hvntm, Layer::Urpm] {
        assert!(!kit.draws(layer), "{layer:?} has a gds entry");
    }
}

fn read_back(library: &GdsLibrary, file: &str) -> GdsLibrary {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("kits");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(file);
    library.save(&path).unwrap();
    GdsLibrary::load(&path).unwrap()
}

// Every layer and purpose that the kit lists for a role.
fn listed(kit: &Kit) -> BTreeSet<(i16, i16)> {
    kit.layers
        .values()
        .flat_map(|spec| [spec.gds, spec.pin, spec.label, spec.text])
        .flatten()
        .collect()
}

fn unlisted(kit: &Kit, library: &GdsLibrary) -> Vec<(i16, i16)> {
    let listed = listed(kit);
    let mut found = Vec::new();
    for structure in &library.structs {
        for element in &structure.elems {
            let layer = match element {
                GdsElement::GdsBoundary(b) => (b.layer, b.datatype),
                GdsElement::GdsTextElem(t) => (t.layer, t.texttype),
                other => panic!("unexpected element {other:?}"),
            };
            if !listed.contains(&layer) {
                found.push(layer);
            }
        }
    }
    found
}

fn boundaries(library: &GdsLibrary) -> Vec<(i16, i16)> {
    library.structs[0]
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) => Some((b.layer, b.datatype)),
            _ => None,
        })
        .collect()
}

fn texts(library: &GdsLibrary) -> usize {
    library.structs[0]
        .elems
        .iter()
        .filter(|e| matches!(e, GdsElement::GdsTextElem(_)))
        .count()
}

// A shape on every role and a pin on every routing layer.
fn every_role() -> Cell {
    let mut layout = Layout::new();
    for (index, layer) in Layer::ALL.into_iter().enumerate() {
        let x = index as i64 * 1000;
        layout.add(layer, Rect::new(x, 0, x + 500, 500));
        if layer.is_routing() {
            layout.pin(layer, Rect::new(x, 0, x + 500, 500), layer.key());
        }
    }
    Cell {
        name: "every_role".into(),
        ports: vec![],
        netlist: Netlist::new(),
        layout,
    }
}

#[test]
fn roles_without_a_layer_are_not_written() {
    let kit = load("sg13g2");
    let library = read_back(&gds::library(&kit, &every_role()).unwrap(), "every_role_sg13g2.gds");
    assert_eq!(unlisted(&kit, &library), vec![]);
    let drawn = Layer::ALL.into_iter().filter(|&l| kit.draws(l)).count();
    let undrawn = Layer::ALL.len() - drawn;
    assert_eq!(undrawn, 4, "sg13g2 leaves nsdm, npc, hvntm and urpm undrawn");
    assert_eq!(boundaries(&library).len(), drawn + 5);
    assert_eq!(
        texts(&library),
        10,
        "each of the 5 pins is labelled on its pin and its text datatype"
    );

    let sky130 = load("sky130");
    let foreign = read_back(&gds::library(&sky130, &every_role()).unwrap(), "every_role_sky130.gds");
    assert!(
        !unlisted(&kit, &foreign).is_empty(),
        "sky130 layers pass as sg13g2 layers"
    );
}

#[test]
fn grid_cells_write_only_the_kit_layers() {
    let kit = load("sg13g2");
    let cells = grid::elaborate(&kit).unwrap();
    let mut skipped = BTreeSet::new();
    for cell in &cells {
        for shape in &cell.layout.shapes {
            if !kit.draws(shape.layer) {
                skipped.insert(shape.layer);
            }
        }
        let library = read_back(&gds::library(&kit, cell).unwrap(), &format!("{}_sg13g2.gds", cell.name));
        assert_eq!(library.structs.len(), 1);
        assert_eq!(unlisted(&kit, &library), vec![], "{}", cell.name);
    }
    assert!(skipped.contains(&Layer::Nsdm), "no grid cell draws nsdm");
    assert!(skipped.contains(&Layer::Hvntm), "no grid cell draws hvntm");
}

// REFUSALS WITH THE RULE'S NAME

fn association(kind: MosKind, series: usize, length: f64) -> Association {
    Association {
        kind,
        parallel: 1,
        series,
        width: nm(1.0),
        length: nm(length),
        dummies: 1,
        folds: 1,
    }
}

#[test]
fn association_unit_under_the_kit_length_is_refused() {
    let kit = load("sg13g2");
    for (kind, shortest, under, model) in [
        (MosKind::Nmos, 0.6, 0.595, "sg13_hv_nmos"),
        (MosKind::Pmos, 3.0, 2.995, "sg13_hv_pmos"),
    ] {
        assert_eq!(kit.device(kind).association_length_min, Some(shortest));
        assert!(association(kind, 2, shortest).cell(&kit, "ok").is_ok(), "{model}");
        let error = association(kind, 2, under).cell(&kit, "short").unwrap_err();
        let expect = format!(
            "unit L {under} um is under the {shortest} um at which a series association of {model} holds (association_length_min in devices.toml)"
        );
        assert!(error.0.contains(&expect), "{error}");
        assert!(association(kind, 1, under).cell(&kit, "single").is_ok(), "{model}");
    }
}

fn mim(width: f64, length: f64) -> MimArray {
    MimArray {
        width: nm(width),
        length: nm(length),
        rows: 1,
        columns: 3,
        pattern: vec![1, 2],
    }
}

#[test]
fn mim_unit_under_the_kit_area_is_refused() {
    let kit = load("sg13g2");
    let r = &kit.rules;
    assert_eq!((r.capm_width, r.capm_area), (1140, 1_300_000));
    assert!(r.capm_width * r.capm_width < r.capm_area);

    let error = mim(1.14, 1.14).cell(&kit, "small").unwrap_err();
    assert!(
        error
            .0
            .contains("unit area 1.2996 um2 is under the kit's minimum 1.3000 um2 (MIM.f)"),
        "{error}"
    );

    // One step longer clears the area, and what refuses it then is the room
    // for the contacts.
    for (width, length) in [(1.14, 1.145), (1.145, 1.14)] {
        let error = mim(width, length).cell(&kit, "contacts").unwrap_err();
        assert!(!error.0.contains("MIM.f"), "{width} x {length}: {error}");
        assert!(error.0.contains("leaves no room for the top-plate contacts"), "{error}");
    }

    for (width, length, what) in [(1.135, 2.0, "width"), (2.0, 1.135, "length")] {
        let error = mim(width, length).cell(&kit, "narrow").unwrap_err();
        let expect = format!("unit {what} 1.135 um is under the kit's minimum 1.14 um (MIM.a)");
        assert!(error.0.contains(&expect), "{error}");
    }

    let smallest = MimArray::smallest_unit(&kit);
    let unit = MimArray {
        width: smallest,
        length: smallest,
        ..mim(1.0, 1.0)
    };
    assert!(unit.cell(&kit, "smallest").is_ok());
}

#[test]
fn device_one_step_under_the_minimum_is_refused() {
    let kit = load("sg13g2");
    let r = &kit.rules;
    let mos = |kind, width, length| Mos {
        kind,
        width,
        length,
        fingers: 1,
    };
    for kind in [MosKind::Nmos, MosKind::Pmos] {
        assert!(mos(kind, r.gate_width_min, r.gate_length_min).cell(&kit, "ok").is_ok());
        let narrow = mos(kind, r.gate_width_min - r.grid, r.gate_length_min)
            .cell(&kit, "w")
            .unwrap_err();
        assert!(
            narrow
                .0
                .contains("W 0.295 um is under the kit's minimum 0.3 um (Cnt.a + 2 x Cnt.c)"),
            "{narrow}"
        );
        let short = mos(kind, r.gate_width_min, r.gate_length_min - r.grid)
            .cell(&kit, "l")
            .unwrap_err();
        assert!(
            short
                .0
                .contains("L 0.445 um is under the kit's minimum 0.45 um (Gat.a3"),
            "{short}"
        );
    }
}

// The kit that refuses is named, whichever place it takes in the list.
#[test]
fn failure_on_one_kit_names_that_kit() {
    let [sky130, sg13g2] = both();
    let sky130_min = sky130.rules.gate_width_min;
    let sg13g2_min = sg13g2.rules.gate_width_min;
    assert!(sg13g2_min < sky130_min);
    let forward = [sky130.clone(), sg13g2.clone()];
    let reverse = [sg13g2, sky130];
    for (kits, width, refused) in [
        (&forward, sky130_min - 5, "sky130: W 0.415 um"),
        (&reverse, sky130_min - 5, "sky130: W 0.415 um"),
        (&forward, sg13g2_min - 5, "sky130: W 0.295 um"),
        (&reverse, sg13g2_min - 5, "sg13g2: W 0.295 um"),
    ] {
        let mos = Primitive::Mos(Mos {
            kind: MosKind::Nmos,
            width,
            length: nm(1.0),
            fingers: 1,
        });
        let error: Error = mos.cells(kits, "narrow").unwrap_err();
        assert!(error.0.starts_with(&format!("narrow on {refused}")), "{error}");
    }
}

#[test]
fn inner_net_names_go_on_the_text_purpose_or_else_the_label_purpose() {
    for kit in both() {
        let mut layout = Layout::new();
        let rect = Rect::new(0, 0, 1000, 1000);
        layout.add_net(Layer::Met1, rect, "TAIL");
        layout.name(Layer::Met1, rect, "TAIL");
        let cell = Cell {
            name: "named".into(),
            ports: Vec::new(),
            netlist: Netlist::new(),
            layout,
        };
        let library: GdsLibrary = gds::library(&kit, &cell).unwrap();
        let spec = kit.layer(Layer::Met1);
        let expected = spec.text.or(spec.label).unwrap();
        let texts: Vec<(i16, i16)> = library.structs[0]
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) if t.string == "TAIL" => Some((t.layer, t.texttype)),
                _ => None,
            })
            .collect();
        assert_eq!(texts, [expected], "{}", kit.name);
        assert_ne!(
            Some(expected),
            spec.pin,
            "{}: a name on the pin purpose would be a port",
            kit.name
        );
        let boundaries = library.structs[0]
            .elems
            .iter()
            .filter(|e| matches!(e, GdsElement::GdsBoundary(b) if Some((b.layer, b.datatype)) == spec.pin))
            .count();
        assert_eq!(boundaries, 0, "{}", kit.name);
    }
}
