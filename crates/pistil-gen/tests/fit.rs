mod common;

use std::fs;
use std::path::{Path, PathBuf};

use common::{root, run};

fn scratch(name: &str) -> PathBuf {
    common::scratch("fit", name)
}

fn one_error_line(args: &[&str], expect: &str) -> String {
    let (ok, _, stderr) = run(args);
    assert!(!ok, "succeeded: {args:?}");
    let lines: Vec<&str> = stderr.lines().collect();
    assert_eq!(lines.len(), 1, "not one line: {stderr}");
    assert!(lines[0].starts_with("pistil-gen: error: "), "{stderr}");
    assert!(lines[0].contains(expect), "{stderr}");
    lines[0].to_string()
}

fn copy_kit(to: &Path, name: &str) {
    let kit = to.join(name);
    fs::create_dir_all(&kit).unwrap();
    for file in [
        "layers.toml",
        "rules.toml",
        "devices.toml",
        "simulation.toml",
        "fitted.toml",
    ] {
        fs::copy(root().join("kits").join(name).join(file), kit.join(file)).unwrap();
    }
}

#[test]
fn check_passes_on_the_committed_files() {
    for kit in ["sky130", "sg13g2"] {
        let (ok, stdout, stderr) = run(&["fit", "--kit", kit, "--check"]);
        assert!(ok, "{kit}: {stderr}");
        assert!(stdout.contains(&format!("kits/{kit}/fitted.toml matches")), "{stdout}");
    }
}

#[test]
fn check_names_a_changed_value() {
    let kits = scratch("changed");
    copy_kit(&kits, "sg13g2");
    let path = kits.join("sg13g2/fitted.toml");
    let text = fs::read_to_string(&path).unwrap();
    let start = text.find("[pmos]").unwrap();
    let line_start = start + text[start..].find("avt_mv_um = ").unwrap();
    let line_end = line_start + text[line_start..].find('\n').unwrap();
    let value: f64 = text[line_start + "avt_mv_um = ".len()..line_end].parse().unwrap();
    let changed = format!(
        "{}avt_mv_um = {}{}",
        &text[..line_start],
        value * 1.01,
        &text[line_end..]
    );
    fs::write(&path, changed).unwrap();
    one_error_line(
        &["fit", "--kit", "sg13g2", "--kits", kits.to_str().unwrap(), "--check"],
        "pmos.avt_mv_um",
    );
}

#[test]
fn an_unknown_kit_fails_with_one_line() {
    one_error_line(&["fit", "--kit", "nokit"], "unknown kit 'nokit'");
    one_error_line(&["fit", "--kit", "nokit", "--check"], "unknown kit 'nokit'");
}

#[test]
fn a_missing_or_garbled_csv_fails_with_one_line() {
    let data = scratch("data");
    one_error_line(
        &["fit", "--kit", "sky130", "--check", "--data", data.to_str().unwrap()],
        "sky130_sweep.csv",
    );

    for name in ["sky130_sweep.csv", "sky130_mismatch.csv"] {
        fs::copy(root().join("tests/cases/fit").join(name), data.join(name)).unwrap();
    }
    let path = data.join("sky130_mismatch.csv");
    let text = fs::read_to_string(&path).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[41] = "pmos,5,oops";
    fs::write(&path, lines.join("\n")).unwrap();
    one_error_line(
        &["fit", "--kit", "sky130", "--check", "--data", data.to_str().unwrap()],
        "sky130_mismatch.csv line 42: 3 fields",
    );
}

#[test]
fn a_missing_stack_or_cox_csv_fails_with_one_line() {
    let data = scratch("stack_cox");
    for name in ["sky130_sweep.csv", "sky130_mismatch.csv"] {
        fs::copy(root().join("tests/cases/fit").join(name), data.join(name)).unwrap();
    }
    let check = ["fit", "--kit", "sky130", "--check", "--data", data.to_str().unwrap()];
    one_error_line(&check, "sky130_stack_mismatch.csv");

    fs::copy(
        root().join("tests/cases/fit/sky130_stack_mismatch.csv"),
        data.join("sky130_stack_mismatch.csv"),
    )
    .unwrap();
    one_error_line(&check, "sky130_cox.csv");

    let text = fs::read_to_string(root().join("tests/cases/fit/sky130_cox.csv")).unwrap();
    let without_pmos: Vec<&str> = text.lines().filter(|line| !line.starts_with("pmos,")).collect();
    fs::write(data.join("sky130_cox.csv"), without_pmos.join("\n")).unwrap();
    one_error_line(&check, "pmos: Cox needs two gate capacitances, the data hold 0");

    fs::write(data.join("sky130_cox.csv"), &text).unwrap();
    let (ok, _, stderr) = run(&check);
    assert!(ok, "{stderr}");
}

#[test]
fn fit_needs_a_kit() {
    one_error_line(&["fit", "--check"], "fit needs --kit");
}
