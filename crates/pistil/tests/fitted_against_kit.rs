use pistil::fitted::Fitted;
use pistil::kit::MosKind;
use std::path::PathBuf;

// The fitted mismatch constants against the figures that the kits' own model
// files give per device. A pair figure taken for a device figure is off by
// sqrt(2), so the tolerance is well below 41 %.
const TOLERANCE: f64 = 0.15;

fn kits() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits")
}

fn pdk_file(relative: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    PathBuf::from(root).join(relative)
}

// The number after `name =` in a model file, failing when absent.
fn parameter(path: &PathBuf, name: &str) -> f64 {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    for line in text.lines() {
        let line = line.trim_start_matches(['+', '.']).trim();
        let line = line.strip_prefix("param").map(str::trim).unwrap_or(line);
        if let Some(rest) = line.strip_prefix(name) {
            if let Some(value) = rest.trim().strip_prefix('=') {
                let value = value.split([';', ' ']).find(|t| !t.is_empty()).unwrap();
                return value
                    .parse()
                    .unwrap_or_else(|_| panic!("{name} in {} is '{value}'", path.display()));
            }
        }
    }
    panic!("{} has no parameter {name}", path.display());
}

fn close(what: &str, fitted: f64, kit: f64) -> Result<(), String> {
    let difference = fitted / kit - 1.0;
    if difference.abs() <= TOLERANCE {
        Ok(())
    } else {
        Err(format!(
            "{what}: fitted {fitted}, kit {kit}, {:+.1} %",
            100.0 * difference
        ))
    }
}

#[test]
fn sky130_avt_matches_the_model_files() {
    let fitted = Fitted::load(&kits(), "sky130").unwrap();
    let file = pdk_file("sky130A/libs.tech/combined/continuous/models_global.spice");
    for (kind, name) in [
        (MosKind::Nmos, "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
        (MosKind::Pmos, "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"),
    ] {
        let kit_mv_um = parameter(&file, name) * 1e3;
        close(name, fitted.device(kind).avt_mv_um, kit_mv_um).unwrap();
    }
}

// SG13G2 draws dVT, a mobility factor and absolute dW and dL per device. For
// the square devices of the fit, dW and dL of d each add d sqrt(2) / W to
// dbeta/beta, which is an Abeta of d sqrt(2) in um.
#[test]
fn sg13g2_avt_and_abeta_match_the_model_files() {
    let fitted = Fitted::load(&kits(), "sg13g2").unwrap();
    let file = pdk_file("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib");
    for (kind, prefix) in [(MosKind::Nmos, "sg13g2_hv_nmos"), (MosKind::Pmos, "sg13g2_hv_pmos")] {
        let device = fitted.device(kind);
        let avt = parameter(&file, &format!("{prefix}_delvto_mm")) * 1e3;
        close(prefix, device.avt_mv_um, avt).unwrap();

        let mobility = parameter(&file, &format!("{prefix}_factuo_mm")) * 1e2;
        let width = parameter(&file, &format!("{prefix}_dw_mm")) * 1e6;
        let length = parameter(&file, &format!("{prefix}_dl_mm")) * 1e6;
        let geometry = (width * width + length * length).sqrt() * 1e2;
        let abeta = (mobility * mobility + geometry * geometry).sqrt();
        close(prefix, device.abeta_pct_um, abeta).unwrap();
    }
}

#[test]
fn a_factor_of_root_two_is_caught() {
    assert!(close("pair for device", 8.2 * 2f64.sqrt(), 8.2).is_err());
    assert!(close("device for pair", 8.2 / 2f64.sqrt(), 8.2).is_err());
    assert!(close("just inside", 8.2 * 1.149, 8.2).is_ok());
    assert!(close("just past", 8.2 * 1.151, 8.2).is_err());
    assert!(close("just past below", 8.2 * 0.849, 8.2).is_err());
}
