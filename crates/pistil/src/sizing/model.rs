use super::inputs::GATES_PER_MIRROR_NODE;
use crate::fitted::AcmFit;
use std::f64::consts::PI;

// ACM

#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub corner: String,
    pub inversion: f64,
    pub gm_over_id: f64,
    pub gm_s: f64,
    pub vgs_v: f64,
    pub vdsat_v: f64,
    pub gate_capacitance_f: f64,
}

// Saturation voltage, UT (sqrt(1 + if) + 3), where the reverse current has
// fallen to about 2 % of the forward one.
pub fn saturation_voltage(fit: &AcmFit, inversion: f64) -> f64 {
    fit.thermal_voltage() * ((1.0 + inversion).sqrt() + 3.0)
}

// Gate capacitance of a device in saturation, from the ACM charges with
// qs = sqrt(1 + if) - 1: Cgs = 2/3 Cox qs (qs + 3) / (qs + 2)^2, and
// Cgb = (n - 1) / n (Cox - Cgs). Overlap is left out, as the devices that
// set a pole are long.
pub fn gate_capacitance(fit: &AcmFit, inversion: f64, area_um2: f64, cox_ff_um2: f64) -> f64 {
    let charge = (1.0 + inversion).sqrt() - 1.0;
    let source = 2.0 / 3.0 * charge * (charge + 3.0) / (charge + 2.0).powi(2);
    let bulk = (fit.slope - 1.0) / fit.slope * (1.0 - source);
    (source + bulk) * cox_ff_um2 * area_um2 * 1e-15
}

// `width_um` is the whole device's width, all fingers together, and
// `length_um` the length of one unit of the fit's stack.
pub fn operate(fit: &AcmFit, cox_ff_um2: f64, current_a: f64, width_um: f64, length_um: f64) -> Operating {
    let inversion = current_a / fit.specific_current(width_um, length_um);
    let ratio = fit.gm_over_id(inversion);
    let area = width_um * length_um * fit.series as f64;
    Operating {
        corner: fit.corner.clone(),
        inversion,
        gm_over_id: ratio,
        gm_s: ratio * current_a,
        vgs_v: fit.gate_voltage(inversion),
        vdsat_v: saturation_voltage(fit, inversion),
        gate_capacitance_f: gate_capacitance(fit, inversion, area, cox_ff_um2),
    }
}

// Pole of a mirror node, gm of the diode over the gates of the diode and its
// copy.
pub fn mirror_pole_hz(point: &Operating) -> f64 {
    point.gm_s / (2.0 * PI * GATES_PER_MIRROR_NODE as f64 * point.gate_capacitance_f)
}

// MISMATCH

// One device of a matched pair, with the kit's per-device constants.
#[derive(Clone, Debug, PartialEq)]
pub struct Matched {
    pub gm_s: f64,
    pub current_a: f64,
    pub area_um2: f64,
    pub avt_mv_um: f64,
    pub abeta_pct_um: f64,
}

// Variance of the current difference of the pair, 2 (gm^2 sVT^2 + ID^2 sbeta^2)
// (A low-power integrated potentiostat for Chagas disease detection, section
// 2.1, equations 8 and 14).
pub fn current_variance(device: &Matched) -> f64 {
    let sigma_vt = device.avt_mv_um * 1e-3 / device.area_um2.sqrt();
    let sigma_beta = device.abeta_pct_um * 1e-2 / device.area_um2.sqrt();
    2.0 * (device.gm_s.powi(2) * sigma_vt.powi(2) + device.current_a.powi(2) * sigma_beta.powi(2))
}

// Each pair's current variance referred to the input by the pair's gm
// (equation 15), and their sum (equation 16).
pub fn offset_variances(pair_gm_s: f64, devices: &[Matched]) -> (Vec<f64>, f64) {
    let terms: Vec<f64> = devices
        .iter()
        .map(|device| current_variance(device) / pair_gm_s.powi(2))
        .collect();
    let total = terms.iter().sum();
    (terms, total)
}

// Relative sigma of one mirror unit's current.
pub fn unit_sigma(gm_over_id: f64, avt_mv_um: f64, abeta_pct_um: f64, area_um2: f64) -> f64 {
    let vt = gm_over_id * avt_mv_um * 1e-3;
    let beta = abeta_pct_um * 1e-2;
    ((vt.powi(2) + beta.powi(2)) / area_um2).sqrt()
}

pub fn ratio_sigma(unit_sigma: f64, input_units: usize, output_units: usize) -> f64 {
    unit_sigma * (1.0 / input_units as f64 + 1.0 / output_units as f64).sqrt()
}

// The largest value and its corner. Ties go to the first.
pub fn worst(values: &[(String, f64)]) -> Option<&(String, f64)> {
    values.iter().fold(None, |worst, entry| match worst {
        Some(current) if current.1 >= entry.1 => Some(current),
        _ => Some(entry),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::testing::{close, fixture};

    // Hand figures for a PMOS unit of the fixture's tt fit at L 20 um (ISQ
    // 25.05 nA, n 1.53, 27 C): two fingers of 10 um at 50 nA.
    #[test]
    fn acm_and_mirror_sigma_match_a_hand_calculation() {
        let fitted = fixture("sky130");
        let fit = fitted.pmos.acm("tt", 20.0).unwrap();
        assert_eq!((fit.isq_na, fit.slope, fit.temp), (25.05, 1.53, 27.0));
        let point = operate(fit, 3.0, 50e-9, 20.0, 20.0);
        // UT = 25.865 mV, IS = 25.05 nA, if = 1.996, gm/ID = 2 / (1.53 x 0.025865 x 2.7310)
        assert!(close(point.inversion, 1.996, 0.01), "{}", point.inversion);
        assert!(close(point.gm_over_id, 18.51, 0.01), "{}", point.gm_over_id);
        assert!(close(point.gm_s, 925.4e-9, 0.01), "{}", point.gm_s);
        // VDSAT = UT (sqrt(2.996) + 3) = 0.025865 x 4.7309
        assert!(close(point.vdsat_v, 0.12237, 0.001), "{}", point.vdsat_v);
        // 18.51 x 12 mV um = 0.2221 um over sqrt(400 um2) is 1.111 %, and 20:1 adds sqrt(1.05)
        let unit = unit_sigma(point.gm_over_id, 12.0, 0.0, 400.0);
        assert!(close(unit, 0.01111, 0.01), "{unit}");
        assert!(close(ratio_sigma(unit, 20, 1), 0.01138, 0.01));
        // with a beta term of 1 % um: sqrt(0.2221^2 + 0.01^2) / 20
        assert!(close(unit_sigma(point.gm_over_id, 12.0, 1.0, 400.0), 0.01112, 0.01));
    }

    // The same unit: qs = sqrt(2.996) - 1 = 0.7309, Cgs = 2/3 x 0.7309 x
    // 3.7309 / 2.7309^2 = 0.24377 of Cox WL, Cgb = 0.53 / 1.53 x (1 -
    // 0.24377) = 0.26196, so 0.50573 x 3 fF/um2 x 400 um2 = 606.9 fF. Two
    // gates on the node give a pole of 925.4 nS / (2 pi 1213.8 fF) = 121.3 kHz.
    #[test]
    fn gate_capacitance_and_pole_match_a_hand_calculation() {
        let fitted = fixture("sky130");
        let fit = fitted.pmos.acm("tt", 20.0).unwrap();
        let point = operate(fit, 3.0, 50e-9, 20.0, 20.0);
        assert!(
            close(point.gate_capacitance_f, 606.9e-15, 0.002),
            "{}",
            point.gate_capacitance_f
        );
        assert!(
            close(mirror_pole_hz(&point), 121.3e3, 0.002),
            "{}",
            mirror_pole_hz(&point)
        );
        // deep strong inversion tends to (2/3 + (n - 1) / 3n) Cox WL, weak
        // inversion to (n - 1) / n Cox WL
        let strong = gate_capacitance(fit, 1e8, 1.0, 3.0);
        assert!(close(strong, (2.0 / 3.0 + 0.53 / 4.59) * 3e-15, 0.001), "{strong}");
        let weak = gate_capacitance(fit, 1e-8, 1.0, 3.0);
        assert!(close(weak, 0.53 / 1.53 * 3e-15, 0.001), "{weak}");
    }

    #[test]
    fn pelgrom_sum_matches_a_hand_sum_for_two_terms() {
        let pair = Matched {
            gm_s: 2e-6,
            current_a: 75e-9,
            area_um2: 400.0,
            avt_mv_um: 12.0,
            abeta_pct_um: 1.0,
        };
        let load = Matched {
            gm_s: 0.8e-6,
            current_a: 75e-9,
            area_um2: 25.0,
            avt_mv_um: 8.0,
            abeta_pct_um: 2.0,
        };
        // pair: 2 (4e-12 x 0.36e-6 + 5.625e-15 x 0.25e-6) / 4e-12 = 0.7207e-6 V2
        // load: 2 (0.64e-12 x 2.56e-6 + 5.625e-15 x 16e-6) / 4e-12 = 0.8642e-6 V2
        let (terms, total) = offset_variances(2e-6, &[pair, load]);
        assert!(close(terms[0], 0.72070e-6, 1e-4), "{}", terms[0]);
        assert!(close(terms[1], 0.86420e-6, 1e-4), "{}", terms[1]);
        assert!(close(total, 1.5849e-6, 1e-4), "{total}");
    }

    #[test]
    fn worst_of_unequal_values_in_both_orders() {
        let a = vec![("tt".to_string(), 0.011), ("ss_cold".to_string(), 0.013)];
        let b = vec![("ss_cold".to_string(), 0.013), ("tt".to_string(), 0.011)];
        assert_eq!(worst(&a).unwrap(), &("ss_cold".to_string(), 0.013));
        assert_eq!(worst(&b).unwrap(), &("ss_cold".to_string(), 0.013));
        assert!(worst(&[]).is_none());
    }
}
