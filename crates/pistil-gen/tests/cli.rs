mod common;

use std::fs;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    common::root()
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("", name)
}

fn run(args: &[&str]) -> (bool, String) {
    let (ok, _, stderr) = common::run(args);
    (ok, stderr)
}

fn copy_kit(to: &Path) {
    copy_kit_named(to, "sky130");
}

fn copy_kit_named(to: &Path, name: &str) {
    let kit = to.join(name);
    fs::create_dir_all(&kit).unwrap();
    for file in ["layers.toml", "rules.toml", "devices.toml"] {
        fs::copy(root().join("kits").join(name).join(file), kit.join(file)).unwrap();
    }
}

fn assert_clean_failure(args: &[&str], out: &Path, expect: &str) {
    let (ok, stderr) = run(args);
    assert!(!ok, "succeeded: {args:?}");
    let lines: Vec<&str> = stderr.lines().collect();
    assert_eq!(lines.len(), 1, "not one line: {stderr}");
    assert!(lines[0].starts_with("pistil-gen: error: "), "{stderr}");
    assert!(lines[0].contains(expect), "{stderr}");
    assert!(!out.exists(), "partial output left in {}", out.display());
}

fn assert_copied_kit_fails(kits: &Path, out: &Path, expect: &str) {
    assert_copied_kit_fails_on("sky130", kits, out, expect);
}

fn assert_copied_kit_fails_on(kit: &str, kits: &Path, out: &Path, expect: &str) {
    let args = [
        "build",
        "--kit",
        kit,
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ];
    assert_clean_failure(&args, out, expect);
}

#[test]
fn unknown_kit_stops() {
    let out = scratch("nokit").join("out");
    assert_clean_failure(
        &["build", "--kit", "nokit", "--out", out.to_str().unwrap()],
        &out,
        "unknown kit 'nokit'",
    );
}

#[test]
fn missing_rule_stops() {
    let dir = scratch("missing_rule");
    copy_kit(&dir);
    let rules = dir.join("sky130/rules.toml");
    let text = fs::read_to_string(&rules).unwrap();
    let start = text.find("[poly_space]").expect("poly_space in rules.toml");
    let end = text[start + 1..]
        .find("\n[")
        .map(|i| start + 2 + i)
        .unwrap_or(text.len());
    fs::write(&rules, format!("{}{}", &text[..start], &text[end..])).unwrap();
    let out = dir.join("out");
    assert_copied_kit_fails(&dir, &out, "rules.toml has no rule poly_space");
}

#[test]
fn grid_size_under_a_raised_minimum_stops() {
    let dir = scratch("raised_minimum");
    copy_kit(&dir);
    let rules = dir.join("sky130/rules.toml");
    let text = fs::read_to_string(&rules).unwrap();
    let start = text.find("[gate_length_min]").unwrap();
    let line = start + text[start..].find("value").unwrap();
    let line_end = line + text[line..].find('\n').unwrap();
    fs::write(&rules, format!("{}value = 1.005{}", &text[..line], &text[line_end..])).unwrap();
    let out = dir.join("out");
    assert_copied_kit_fails(&dir, &out, "L 1 um is under the kit's minimum 1.005 um");
}

#[test]
fn garbled_model_bins_stop() {
    for (name, bins, expect) in [
        (
            "bins_falling",
            "length_bins = [8.0, 4.0]",
            "length_bins of device nmos must be two or more rising",
        ),
        ("bins_text", "length_bins = \"8\"", "devices.toml does not parse"),
    ] {
        let dir = scratch(name);
        copy_kit(&dir);
        let devices = dir.join("sky130/devices.toml");
        let text = fs::read_to_string(&devices).unwrap();
        let start = text.find("length_bins").expect("length_bins in devices.toml");
        let end = start + text[start..].find('\n').unwrap();
        fs::write(&devices, format!("{}{bins}{}", &text[..start], &text[end..])).unwrap();
        let out = dir.join("out");
        assert_copied_kit_fails(&dir, &out, expect);
    }
}

#[test]
fn grid_builds_and_reads_back() {
    builds_and_reads_back("sky130");
}

#[test]
fn second_kit_grid_builds_and_reads_back() {
    builds_and_reads_back("sg13g2");
    let names = |kit: &str| -> Vec<&str> {
        let kit = pistil::kit::Kit::load(&root().join("kits"), kit).unwrap();
        pistil::grid::points(&kit).iter().map(|p| p.name).collect()
    };
    assert_eq!(names("sg13g2"), names("sky130"));
}

fn builds_and_reads_back(kit_name: &str) {
    let out = scratch(&format!("grid_{kit_name}")).join("out");
    let (ok, stderr) = run(&["build", "--kit", kit_name, "--out", out.to_str().unwrap()]);
    assert!(ok, "{stderr}");
    let kit = pistil::kit::Kit::load(&root().join("kits"), kit_name).unwrap();
    for point in pistil::grid::points(&kit) {
        let library = gds21::GdsLibrary::load(out.join("gds").join(format!("{}.gds", point.name))).unwrap();
        assert_eq!(library.structs.len(), 1);
        let cell = &library.structs[0];
        assert_eq!(cell.name, point.name);
        let spice = fs::read_to_string(out.join("spice").join(format!("{}.spice", point.name))).unwrap();
        let header = spice.lines().next().unwrap();
        let ports: Vec<&str> = header.split_whitespace().skip(2).collect();
        assert!(!ports.is_empty());
        for port in ports {
            let label = cell.elems.iter().find_map(|e| match e {
                gds21::GdsElement::GdsTextElem(t) if t.string == port => Some(t.clone()),
                _ => None,
            });
            let label = label.unwrap_or_else(|| panic!("{}: no label {port}", point.name));
            let spec = kit
                .layers
                .values()
                .find(|l| l.label == Some((label.layer, label.texttype)));
            let spec = spec.unwrap_or_else(|| panic!("{}: label {port} is not on a label layer", point.name));
            let pin = spec.pin.unwrap();
            let covered = cell.elems.iter().any(|e| match e {
                gds21::GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == pin => {
                    let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                    let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                    let inside_x = *xs.iter().min().unwrap() <= label.xy.x && label.xy.x <= *xs.iter().max().unwrap();
                    let inside_y = *ys.iter().min().unwrap() <= label.xy.y && label.xy.y <= *ys.iter().max().unwrap();
                    inside_x && inside_y
                }
                _ => false,
            });
            assert!(covered, "{}: label {port} has no pin shape under it", point.name);
        }
        assert!(out.join("lef").join(format!("{}.lef", point.name)).exists());
    }
}

#[test]
fn configuration_lists_the_grid() {
    for kit_name in ["sky130", "sg13g2"] {
        configuration_lists_the_grid_of(kit_name);
    }
}

fn configuration_lists_the_grid_of(kit_name: &str) {
    let kit = pistil::kit::Kit::load(&root().join("kits"), kit_name).unwrap();
    let text = fs::read_to_string(root().join(format!("signoff/primitives_{kit_name}.toml"))).unwrap();
    let config: toml::Table = toml::from_str(&text).unwrap();
    let listed: Vec<String> = config["library"]["cells"]
        .as_array()
        .unwrap()
        .iter()
        .map(|v| v.as_str().unwrap().to_string())
        .collect();
    let grid: Vec<String> = pistil::grid::points(&kit).iter().map(|p| p.name.to_string()).collect();
    assert_eq!(listed, grid);
}

// Each case edits one line of the copied kit's devices.toml or drops one
// rule from its rules.toml.
#[test]
fn cover_with_an_unknown_layer_or_rule_stops() {
    for (name, file, from, to, expect) in [
        (
            "cover_layer",
            "devices.toml",
            "layer = \"extblock\"",
            "layer = \"extblocks\"",
            "device resistor covers with an unknown layer extblocks",
        ),
        (
            "cover_rule",
            "rules.toml",
            "[extblock_implant_space]\nvalue = 0.31\nrule = \"EXTB.c\"\n",
            "",
            "device resistor covers with rule extblock_implant_space, which rules.toml lacks",
        ),
        (
            "cover_rule_named",
            "devices.toml",
            "grow_across = \"salblock_extension\"",
            "grow_across = \"salblock_enclosure\"",
            "device resistor covers with rule salblock_enclosure, which rules.toml lacks",
        ),
    ] {
        let dir = scratch(name);
        copy_kit_named(&dir, "sg13g2");
        let path = dir.join("sg13g2").join(file);
        let text = fs::read_to_string(&path).unwrap();
        assert_eq!(text.matches(from).count(), 1, "{name}: {from} in {file}");
        fs::write(&path, text.replace(from, to)).unwrap();
        let out = dir.join("out");
        assert_copied_kit_fails_on("sg13g2", &dir, &out, expect);
    }
}

// The build sizes the blocks from the kit's fitted.toml and from the limits
// in the signoff folder beside the kits, so a kit that builds in full takes
// both along.
fn copy_sized_kit(to: &Path, name: &str) -> PathBuf {
    let kits = to.join("kits");
    copy_kit_named(&kits, name);
    fs::copy(
        root().join("kits").join(name).join("fitted.toml"),
        kits.join(name).join("fitted.toml"),
    )
    .unwrap();
    let limits = format!("signoff/potentiostat_{name}.limits.toml");
    fs::create_dir_all(to.join("signoff")).unwrap();
    fs::copy(root().join(&limits), to.join(&limits)).unwrap();
    kits
}

#[test]
fn copied_second_kit_builds_unchanged() {
    let dir = scratch("copied_sg13g2");
    let kits = copy_sized_kit(&dir, "sg13g2");
    let out = dir.join("out");
    let (ok, stderr) = run(&[
        "build",
        "--kit",
        "sg13g2",
        "--kits",
        kits.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
    ]);
    assert!(ok, "{stderr}");
    for cell in ["mim_5x5_4by4", "ota", "driver"] {
        assert!(out.join(format!("gds/{cell}.gds")).exists(), "{cell}");
    }
}

#[test]
fn a_block_that_fails_stops_the_build() {
    let dir = scratch("block_fails");
    let kits = copy_sized_kit(&dir, "sg13g2");
    let rules = kits.join("sg13g2/rules.toml");
    let text = fs::read_to_string(&rules).unwrap();
    let from = "[mid_via_size]\nvalue = 0.19\nrule = \"V4.a\"\n";
    assert_eq!(text.matches(from).count(), 1);
    fs::write(&rules, text.replace(from, "")).unwrap();
    let out = dir.join("out");
    assert_copied_kit_fails_on("sg13g2", &kits, &out, "rules.toml has no rule mid_via_size");
}
