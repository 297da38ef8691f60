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

// GATE OXIDE

// Inversion-layer and poly depletion leave the measured Cox a little below
// the oxide's own figure.
const COX_TOLERANCE: f64 = 0.20;
const EPSILON_ZERO_FF_PER_UM: f64 = 8.854_187_8e-3;

fn oxide_ff_um2(thickness_m: f64) -> f64 {
    3.9 * EPSILON_ZERO_FF_PER_UM / (thickness_m * 1e6)
}

fn close_cox(what: &str, fitted: f64, kit: f64) -> Result<(), String> {
    let difference = fitted / kit - 1.0;
    if difference.abs() <= COX_TOLERANCE {
        Ok(())
    } else {
        Err(format!(
            "{what}: fitted Cox {fitted} fF/um2, oxide {kit} fF/um2, {:+.1} %",
            100.0 * difference
        ))
    }
}

// The parameters of a model card as name and value words, with the
// continuation marks taken off.
fn card_words(card: &str) -> Vec<(String, String)> {
    let text = card
        .lines()
        .map(|line| line.trim_start().trim_start_matches('+'))
        .collect::<Vec<_>>()
        .join(" ")
        .replace('=', " = ");
    let words: Vec<&str> = text.split_whitespace().collect();
    words
        .windows(3)
        .filter(|w| w[1] == "=")
        .map(|w| (w[0].to_ascii_lowercase(), w[2].to_string()))
        .collect()
}

// Every card whose .model line starts with `head`, each up to the next line
// that is not a continuation.
fn model_cards(text: &str, head: &str) -> Vec<String> {
    let mut cards = Vec::new();
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        if !line.starts_with(head) {
            continue;
        }
        let mut card = line.to_string();
        while let Some(next) = lines.peek() {
            if !next.trim_start().starts_with('+') {
                break;
            }
            card.push('\n');
            card.push_str(lines.next().unwrap());
        }
        cards.push(card);
    }
    cards
}

fn only_value(cards: &[String], name: &str, origin: &str) -> String {
    let values: Vec<String> = cards
        .iter()
        .filter_map(|card| card_words(card).into_iter().find(|(n, _)| n == name).map(|(_, v)| v))
        .collect();
    assert!(
        !values.is_empty() && values.len() == cards.len(),
        "{origin}: {name} is in {} of {} cards",
        values.len(),
        cards.len()
    );
    assert!(
        values.iter().all(|v| *v == values[0]),
        "{origin}: {name} differs between cards: {values:?}"
    );
    values[0].clone()
}

// The model named on the M line of the device's subcircuit, and toxe from
// each of its binned cards, which must agree.
fn sky130_toxe(text: &str, device: &str) -> f64 {
    let start = text
        .find(&format!(".subckt  {device} "))
        .unwrap_or_else(|| panic!("no subcircuit {device}"));
    let body = &text[start..];
    let end = body.find(".ends").unwrap_or_else(|| panic!("{device} has no .ends"));
    let element = body[..end]
        .lines()
        .find(|line| line.starts_with('M'))
        .unwrap_or_else(|| panic!("{device} has no M line"));
    let model = element.split_whitespace().nth(5).unwrap();
    let cards = model_cards(&body[..end], &format!(".model {model}."));
    let value = only_value(&cards, "toxe", device);
    value.parse().unwrap_or_else(|_| panic!("{device}: toxe is '{value}'"))
}

// toxo on the PSP card is written as a number times a corner factor.
fn sg13g2_toxo(parameters: &str, corners: &str, card: &str) -> f64 {
    let cards = model_cards(parameters, &format!(".model {card} "));
    assert_eq!(cards.len(), 1, "{card}: {} cards", cards.len());
    let value = only_value(&cards, "toxo", card);
    let expression = value.trim_matches('\'');
    let (number, factor) = expression
        .split_once('*')
        .unwrap_or_else(|| panic!("{card}: toxo is '{value}', not a number times a factor"));
    let number: f64 = number
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("{card}: toxo is '{value}'"));
    let start = corners.find(".LIB mos_tt\n").expect("cornerMOShv.lib has no mos_tt");
    let end = start + corners[start..].find(".ENDL").expect("mos_tt has no .ENDL");
    let factor_value = corners[start..end]
        .lines()
        .filter_map(|line| line.trim().strip_prefix(".param"))
        .map(|line| line.replace('=', " = "))
        .find_map(|line| {
            let words: Vec<String> = line.split_whitespace().map(String::from).collect();
            (words.len() == 3 && words[0] == factor.trim() && words[1] == "=").then(|| words[2].clone())
        })
        .unwrap_or_else(|| panic!("mos_tt sets no {factor}"));
    number
        * factor_value
            .parse::<f64>()
            .unwrap_or_else(|_| panic!("{factor} is '{factor_value}'"))
}

fn read(path: &PathBuf) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

#[test]
fn sky130_cox_matches_the_oxide() {
    let fitted = Fitted::load(&kits(), "sky130").unwrap();
    let text = read(&pdk_file("sky130A/libs.tech/combined/continuous/models_fet.spice"));
    for (kind, device) in [
        (MosKind::Nmos, "sky130_fd_pr__nfet_g5v0d10v5"),
        (MosKind::Pmos, "sky130_fd_pr__pfet_g5v0d10v5"),
    ] {
        let kit = oxide_ff_um2(sky130_toxe(&text, device));
        close_cox(device, fitted.device(kind).cox_ff_um2, kit).unwrap();
    }
}

#[test]
fn sg13g2_cox_matches_the_oxide() {
    let fitted = Fitted::load(&kits(), "sg13g2").unwrap();
    let parameters = read(&pdk_file("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"));
    let corners = read(&pdk_file("ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"));
    for (kind, card) in [
        (MosKind::Nmos, "sg13g2_hv_nmos_psp"),
        (MosKind::Pmos, "sg13g2_hv_pmos_psp"),
    ] {
        let kit = oxide_ff_um2(sg13g2_toxo(&parameters, &corners, card));
        close_cox(card, fitted.device(kind).cox_ff_um2, kit).unwrap();
    }
}

#[test]
fn a_factor_of_two_in_cox_is_caught() {
    let oxide = oxide_ff_um2(11.6e-9);
    assert!((oxide - 2.977).abs() < 1e-3, "{oxide}");
    assert!(close_cox("double", 2.0 * oxide, oxide).is_err());
    assert!(close_cox("half", 0.5 * oxide, oxide).is_err());
    assert!(close_cox("just inside", 0.801 * oxide, oxide).is_ok());
    assert!(close_cox("just past", 0.799 * oxide, oxide).is_err());
    assert!(close_cox("just past above", 1.201 * oxide, oxide).is_err());
}

#[test]
fn model_cards_are_read_or_refused() {
    let text = ".subckt  dev d g s b\nMdev d g s b card l = {l}\n.model card.1 nmos\n+ level = 54 toxe=1.2E-8\n.model card.2 nmos\n+ epsrox = 3.9 toxe = 1.2E-8\n.ends\n";
    assert_eq!(sky130_toxe(text, "dev"), 1.2e-8);
    let unequal = text.replacen("toxe = 1.2E-8", "toxe = 1.3E-8", 1);
    assert!(std::panic::catch_unwind(|| sky130_toxe(&unequal, "dev")).is_err());
    let missing = text.replacen("toxe=1.2E-8", "", 1);
    assert!(std::panic::catch_unwind(|| sky130_toxe(&missing, "dev")).is_err());
    let garbled = text.replace("1.2E-8", "1.2E-8x");
    assert!(std::panic::catch_unwind(|| sky130_toxe(&garbled, "dev")).is_err());

    let parameters = ".model dev_psp psp103va type = +1\n+ toxo = '7.0e-09*dev_toxo' epsroxo = 3.9\n";
    let corners = ".LIB mos_tt\n  .param dev_toxo   = 1.1000\n.ENDL mos_tt\n";
    assert!((sg13g2_toxo(parameters, corners, "dev_psp") - 7.7e-9).abs() < 1e-20);
    let bare = parameters.replace("'7.0e-09*dev_toxo'", "7.0e-09");
    assert!(std::panic::catch_unwind(|| sg13g2_toxo(&bare, corners, "dev_psp")).is_err());
    let unset = corners.replace("dev_toxo", "other_toxo");
    assert!(std::panic::catch_unwind(|| sg13g2_toxo(parameters, &unset, "dev_psp")).is_err());
}
