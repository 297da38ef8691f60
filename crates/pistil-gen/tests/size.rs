mod common;

use std::fs;
use std::path::{Path, PathBuf};

use common::{root, run};

fn scratch(name: &str) -> PathBuf {
    common::scratch("size", name)
}

// A kits folder with the kit's own files, the sizing fixture as fitted.toml
// unless `fitted` says otherwise, and the limits beside it.
fn kits_with(dir: &Path, kit: &str, fitted: Option<&str>) -> PathBuf {
    let kits = dir.join("kits");
    let folder = kits.join(kit);
    fs::create_dir_all(&folder).unwrap();
    for file in ["layers.toml", "rules.toml", "devices.toml"] {
        fs::copy(root().join("kits").join(kit).join(file), folder.join(file)).unwrap();
    }
    if let Some(text) = fitted {
        fs::write(folder.join("fitted.toml"), text).unwrap();
    }
    fs::create_dir_all(dir.join("signoff")).unwrap();
    let limits = format!("potentiostat_{kit}.limits.toml");
    fs::copy(root().join("signoff").join(&limits), dir.join("signoff").join(&limits)).unwrap();
    kits
}

fn fixture(kit: &str) -> String {
    fs::read_to_string(root().join(format!("tests/cases/sizing/{kit}_fitted.toml"))).unwrap()
}

fn kit_fit(kit: &str) -> String {
    fs::read_to_string(root().join(format!("kits/{kit}/fitted.toml"))).unwrap()
}

fn assert_one_line_failure(args: &[&str], out: &Path, expect: &str) {
    let (ok, _, stderr) = run(args);
    assert!(!ok, "succeeded: {args:?}");
    let lines: Vec<&str> = stderr.lines().collect();
    assert_eq!(lines.len(), 1, "not one line: {stderr}");
    assert!(lines[0].starts_with("pistil-gen: error: "), "{stderr}");
    assert!(lines[0].contains(expect), "{stderr}");
    assert!(!out.exists(), "output left in {}", out.display());
}

#[test]
fn unknown_kit_stops() {
    let out = scratch("nokit").join("out");
    assert_one_line_failure(
        &["size", "--kit", "nokit", "--out", out.to_str().unwrap()],
        &out,
        "unknown kit 'nokit'",
    );
}

#[test]
fn missing_fitted_file_stops() {
    let dir = scratch("missing");
    let kits = kits_with(&dir, "sky130", None);
    let out = dir.join("out");
    let args = [
        "size",
        "--kit",
        "sky130",
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ];
    assert_one_line_failure(&args, &out, "fitted.toml");
}

#[test]
fn garbled_fitted_file_stops() {
    let dir = scratch("garbled");
    let garbled = fixture("sg13g2").replacen("isq_na = ", "isq_na = \"", 1);
    let kits = kits_with(&dir, "sg13g2", Some(&garbled));
    let out = dir.join("out");
    let args = [
        "size",
        "--kit",
        "sg13g2",
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ];
    assert_one_line_failure(&args, &out, "does not parse");
}

#[test]
fn missing_limits_stop() {
    let dir = scratch("limits");
    let kits = kits_with(&dir, "sg13g2", Some(&fixture("sg13g2")));
    fs::remove_file(dir.join("signoff/potentiostat_sg13g2.limits.toml")).unwrap();
    let out = dir.join("out");
    let args = [
        "size",
        "--kit",
        "sg13g2",
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ];
    assert_one_line_failure(&args, &out, "potentiostat_sg13g2.limits.toml");
}

#[test]
fn unreachable_offset_target_stops() {
    let dir = scratch("offset");
    let kits = kits_with(&dir, "sky130", Some(&kit_fit("sky130")));
    let limits = dir.join("signoff/potentiostat_sky130.limits.toml");
    let text = fs::read_to_string(&limits).unwrap();
    let tenth = text.replacen(
        "name = \"offset_sigma\"\nfigure = \"offset.vos_mv\"\nmax = 3\n",
        "name = \"offset_sigma\"\nfigure = \"offset.vos_mv\"\nmax = 0.3\n",
        1,
    );
    assert_ne!(text, tenth, "the offset row moved in the limits");
    fs::write(&limits, tenth).unwrap();
    let out = dir.join("out");
    let args = [
        "size",
        "--kit",
        "sky130",
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ];
    assert_one_line_failure(&args, &out, "no OTA pair meets the offset target of 0.12 mV");
}

#[test]
fn fitted_file_without_the_long_stacks_stops() {
    let dir = scratch("stacks");
    let kits = kits_with(&dir, "sky130", Some(&fixture("sky130")));
    let out = dir.join("out");
    let args = [
        "size",
        "--kit",
        "sky130",
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ];
    assert_one_line_failure(&args, &out, "which the least-area search needs");
}

fn keys(table: &toml::Table) -> Vec<&str> {
    let mut keys: Vec<&str> = table.keys().map(|k| k.as_str()).collect();
    keys.sort();
    keys
}

#[test]
fn kit_fit_writes_sizing_and_subcircuits() {
    let dir = scratch("written");
    let kits = kits_with(&dir, "sg13g2", Some(&kit_fit("sg13g2")));
    let out = dir.join("out");
    let (ok, stdout, stderr) = run(&[
        "size",
        "--kit",
        "sg13g2",
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ]);
    assert!(ok, "{stderr}");
    for heading in [
        "pair M1 M2",
        "Inversion level",
        "Headroom in V left over",
        "on each corner's own rail",
        "Cascode bias: a PMOS diode",
        "CE limit sense",
        "Poles of the OTA",
        "OTA offset budget",
        "total",
        "Mirror ratio sigma",
        "Area in um2",
        "pistil-gen: sizing.toml and 5 subcircuits",
    ] {
        assert!(stdout.contains(heading), "report lacks {heading}:\n{stdout}");
    }

    let text = fs::read_to_string(out.join("sizing.toml")).unwrap();
    assert!(text.starts_with("# Written by pistil-gen size --kit sg13g2 from "));
    let sizing: toml::Table = text.parse().unwrap();
    assert_eq!(
        keys(&sizing),
        [
            "area",
            "cascode_bias",
            "corner",
            "discharge_mirror",
            "headroom",
            "kit",
            "limit_sense",
            "load_pole",
            "offset",
            "output_mirror",
            "pair_device",
            "temp",
            "vdd"
        ]
    );
    let pair = sizing["pair_device"].as_table().unwrap();
    assert_eq!(
        keys(pair),
        [
            "cell",
            "fingers",
            "gm_s",
            "id_a",
            "inversion",
            "kind",
            "length_um",
            "vds_v",
            "vgs_v",
            "width_um"
        ]
    );
    let mirror = sizing["output_mirror"].as_table().unwrap();
    for section in ["output_mirror", "discharge_mirror"] {
        assert_eq!(
            keys(sizing[section].as_table().unwrap()),
            [
                "cascode",
                "cascode_length_um",
                "cascode_width_um",
                "cell",
                "input_current_a",
                "input_units",
                "kind",
                "length_um",
                "output_units",
                "series",
                "sigma_ratio_pct",
                "width_um"
            ],
            "{section}"
        );
    }
    assert_eq!(
        keys(sizing["load_pole"].as_table().unwrap()),
        [
            "cell",
            "corner",
            "current_a",
            "devices",
            "fingers",
            "gate_capacitance_f",
            "gm_s",
            "kind",
            "length_um",
            "pole_hz",
            "series",
            "temp",
            "vdd",
            "width_um"
        ]
    );
    let headroom = sizing["headroom"].as_table().unwrap();
    assert_eq!(
        keys(headroom),
        [
            "corner",
            "current_a",
            "figure",
            "load_cell",
            "load_vgs_v",
            "pair_cell",
            "pair_vsg_v",
            "temp",
            "vdd",
            "vref_v",
            "vsd_v"
        ]
    );
    assert_eq!(headroom["vdd"].as_float(), Some(2.6));
    let offset = sizing["offset"].as_table().unwrap();
    assert_eq!(
        keys(offset),
        [
            "predicted_mv",
            "sized_for_mv",
            "target_met",
            "target_mv",
            "worst_corner",
            "worst_mv"
        ]
    );
    assert_eq!(offset["target_met"].as_bool(), Some(true));
    let area = sizing["area"].as_table().unwrap();
    assert_eq!(keys(area), ["discharge_mirror", "ota", "output_mirror"]);
    for part in area.values() {
        assert_eq!(keys(part.as_table().unwrap()), ["drawn_um2", "gate_um2", "plan_um2"]);
    }
    assert_eq!(headroom["corner"].as_str(), Some("ff_hot"));
    assert_eq!(sizing["vdd"].as_float(), Some(3.3));
    assert_eq!(pair["id_a"].as_float(), Some(7.5e-8));
    assert_eq!(mirror["input_current_a"].as_float(), Some(1e-6));

    let pair_spice = fs::read_to_string(out.join("spice/size_pair_unit.spice")).unwrap();
    assert!(
        pair_spice.starts_with(".subckt size_pair_unit D G S B\n"),
        "{pair_spice}"
    );
    let fingers = pair["fingers"].as_integer().unwrap() as usize;
    assert_eq!(pair_spice.lines().filter(|l| l.starts_with('X')).count(), fingers);
    for cell in ["size_output_mirror", "size_discharge_mirror"] {
        let spice = fs::read_to_string(out.join(format!("spice/{cell}.spice"))).unwrap();
        assert!(
            spice.starts_with(&format!(".subckt {cell} IN OUT VCAS S B\n")),
            "{spice}"
        );
    }
    let load = fs::read_to_string(out.join("spice/size_load.spice")).unwrap();
    assert!(load.starts_with(".subckt size_load D G S B\n"), "{load}");
}

#[test]
fn kit_fit_sizes_the_sky130_core() {
    let out = scratch("sky130").join("out");
    let (ok, stdout, stderr) = run(&["size", "--kit", "sky130", "--out", out.to_str().unwrap()]);
    assert!(ok, "{stderr}");
    assert!(
        stdout.lines().any(|l| l.starts_with("discharge mirror with cascodes")),
        "{stdout}"
    );
    let sizing: toml::Table = fs::read_to_string(out.join("sizing.toml")).unwrap().parse().unwrap();
    assert_eq!(sizing["pair_device"]["kind"].as_str(), Some("pmos"));
    assert!(sizing["pair_device"]["inversion"].as_float().unwrap() < 0.5);
}
