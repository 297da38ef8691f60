use super::inputs::{
    COMPARATOR_DELAY_S, DISCHARGE_CURRENT_A, FOLLOWER_VDS_V, HEADROOM_MARGIN_V, LOW_RAIL_V, OTA_OUTPUT_V, POLE_MIN_HZ,
    STEERING_SWITCH_V, STRIP_R1_OHM, TAIL_SATURATION_V, TIMING_CAPACITOR_F, VREF_V,
};
use super::model::Operating;
use crate::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Test {
    ImesOutput,
    DiodeSide,
    DiodeSideAtLimit,
    OutputCascode,
    CascodeBias,
    DischargeOutput,
    DischargeCascode,
    PairOverLoads,
    PairTail,
    OtaOutput,
    CopyUnderMirror,
}

impl Test {
    pub fn label(self) -> &'static str {
        match self {
            Test::ImesOutput => "Imes output at 10 uA",
            Test::DiodeSide => "diode side at 10 uA",
            Test::DiodeSideAtLimit => "diode side at 20 uA",
            Test::OutputCascode => "output cascode at 20 uA",
            Test::CascodeBias => "cascode bias at 20 uA",
            Test::DischargeOutput => "discharge output",
            Test::DischargeCascode => "discharge cascode",
            Test::PairOverLoads => "pair over its loads",
            Test::PairTail => "pair under its tail",
            Test::OtaOutput => "M10 under the M5 gate",
            Test::CopyUnderMirror => "M7 under M9",
        }
    }
}

// The voltage left over once a test's stack is in saturation at one corner
// on the rail of the test. A test passes with HEADROOM_MARGIN_V or more.
#[derive(Clone, Debug, PartialEq)]
pub struct Margin {
    pub test: Test,
    pub corner: String,
    pub rail_v: f64,
    pub margin_v: f64,
}

impl Margin {
    pub(super) fn new(test: Test, point: &Operating, rail_v: f64, margin_v: f64) -> Margin {
        Margin {
            test,
            corner: point.corner.clone(),
            rail_v,
            margin_v,
        }
    }
}

// CT runs past a threshold for one comparator delay.
pub fn threshold_excess_v(current_a: f64) -> f64 {
    current_a * COMPARATOR_DELAY_S / TIMING_CAPACITOR_F
}

pub fn strip_ce_v(cell_current_a: f64) -> f64 {
    VREF_V + cell_current_a * STRIP_R1_OHM
}

// A unit under a cascode whose gate is held `bias_vsg_v` below the rail.
// The cascode's source sits the unit's VSD below its well, so its VSG grows
// by the body factor times that VSD.
pub fn unit_vsd_v(bias_vsg_v: f64, cascode: &Operating, body_factor: f64) -> f64 {
    (bias_vsg_v - cascode.vgs_v) / (1.0 + body_factor)
}

// Output unit and cascode above CT at 3VDD/4 and its overshoot.
pub fn imes_output_v(unit_vsd_v: f64, cascode: &Operating, imes_a: f64, rail_v: f64) -> f64 {
    rail_v / 4.0 - threshold_excess_v(imes_a) - unit_vsd_v - cascode.vdsat_v
}

// The diode side sits at VDD - VSG in a wide-swing mirror, above M5 and CE.
pub fn diode_side_v(unit: &Operating, cell_current_a: f64, rail_v: f64) -> f64 {
    rail_v - unit.vgs_v - FOLLOWER_VDS_V - strip_ce_v(cell_current_a)
}

// The input cascode of a wide-swing mirror holds VSG of the unit less the
// unit's VSD across itself.
pub fn cascode_input_v(unit: &Operating, unit_vsd_v: f64, cascode: &Operating) -> f64 {
    unit.vgs_v - unit_vsd_v - cascode.vdsat_v
}

pub fn cascode_bias_v(unit: &Operating, unit_vsd_v: f64) -> f64 {
    unit_vsd_v - unit.vdsat_v
}

// Switch, cascode and unit under CT at VDD/4 less its undershoot.
pub fn discharge_output_v(unit: &Operating, cascode: &Operating) -> f64 {
    LOW_RAIL_V / 4.0 - threshold_excess_v(DISCHARGE_CURRENT_A) - STEERING_SWITCH_V - unit.vdsat_v - cascode.vdsat_v
}

pub fn pair_over_loads_v(pair: &Operating, load: &Operating) -> f64 {
    VREF_V + pair.vgs_v - load.vgs_v - pair.vdsat_v
}

pub fn pair_tail_v(pair: &Operating) -> f64 {
    LOW_RAIL_V - VREF_V - pair.vgs_v - TAIL_SATURATION_V
}

pub fn ota_output_v(mirror: &Operating) -> f64 {
    LOW_RAIL_V - OTA_OUTPUT_V - mirror.vdsat_v
}

pub fn copy_under_mirror_v(mirror: &Operating, copy: &Operating) -> f64 {
    LOW_RAIL_V - mirror.vgs_v - copy.vdsat_v
}

// The first test short of HEADROOM_MARGIN_V, named with its corner.
pub fn check_margins(what: &str, margins: &[Margin]) -> Result<()> {
    for margin in margins {
        if !(margin.margin_v >= HEADROOM_MARGIN_V) {
            bail!(
                "{what}: {} leaves {:.3} V at {} on a {} V rail, under the {HEADROOM_MARGIN_V} V margin",
                margin.test.label(),
                margin.margin_v,
                margin.corner,
                margin.rail_v
            );
        }
    }
    Ok(())
}

pub fn check_poles(what: &str, poles: &[(String, f64)]) -> Result<()> {
    for (corner, pole) in poles {
        if !(*pole >= POLE_MIN_HZ) {
            bail!(
                "{what}: pole {:.1} kHz at {corner} is under {:.0} kHz",
                pole * 1e-3,
                POLE_MIN_HZ * 1e-3
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::MosKind;
    use crate::sizing::testing::{close, corners, kit_fitted};
    use crate::sizing::{Role, SizedDevice, OTA_BRANCH_A};

    fn point(corner: &str, vgs_v: f64, vdsat_v: f64) -> Operating {
        Operating {
            corner: corner.into(),
            inversion: 1.0,
            gm_over_id: 10.0,
            gm_s: 1e-6,
            vgs_v,
            vdsat_v,
            gate_capacitance_f: 1e-13,
        }
    }

    // 2.6 V rail, VDD/4 = 0.65 V, 1 us of comparator delay on 10 pF.
    #[test]
    fn headroom_tests_match_a_hand_calculation() {
        let unit = point("tt", 1.2, 0.2);
        let cascode = point("tt", 1.0, 0.12);
        // 0.65 - 0.5 uA x 1 us / 10 pF - 0.2 - 0.12 = 0.28
        assert!(close(imes_output_v(0.2, &cascode, 0.5e-6, LOW_RAIL_V), 0.28, 1e-9));
        // 3.0 / 4 - 0.05 - 0.2 - 0.12 = 0.38 on the ss_cold rail
        assert!(close(imes_output_v(0.2, &cascode, 0.5e-6, 3.0), 0.38, 1e-9));
        // 2.6 - 1.2 - 0.15 - (0.7 + 10 uA x 10 kOhm) = 0.45
        assert!(close(diode_side_v(&unit, 10e-6, LOW_RAIL_V), 0.45, 1e-9));
        // 3.6 - 1.2 - 0.15 - (0.7 + 20 uA x 10 kOhm) = 1.35
        assert!(close(diode_side_v(&unit, 20e-6, 3.6), 1.35, 1e-9));
        // 1.2 - 0.2 - 0.12 = 0.88
        assert!(close(cascode_input_v(&unit, unit.vdsat_v, &cascode), 0.88, 1e-9));
        // VB 1.39 V below the rail over a cascode of VSG 1.0 V at VSB 0 and a
        // body factor of 0.3 leaves (1.39 - 1.0) / 1.3 = 0.3 V on the unit
        assert!(close(unit_vsd_v(1.39, &cascode, 0.3), 0.3, 1e-9));
        // 0.3 - 0.2 = 0.1, and 1.2 - 0.3 - 0.12 = 0.78
        assert!(close(cascode_bias_v(&unit, 0.3), 0.1, 1e-9));
        assert!(close(cascode_input_v(&unit, 0.3, &cascode), 0.78, 1e-9));
        // 0.65 - 100 nA x 1 us / 10 pF - 0.05 - 0.2 - 0.12 = 0.27
        assert!(close(discharge_output_v(&unit, &cascode), 0.27, 1e-9));
        // 0.7 + 1.0 - 1.2 - 0.12 = 0.38
        assert!(close(pair_over_loads_v(&cascode, &unit), 0.38, 1e-9));
        // 2.6 - 0.7 - 1.0 - 0.2 = 0.7
        assert!(close(pair_tail_v(&cascode), 0.7, 1e-9));
        // 2.6 - 2.0 - 0.2 = 0.4
        assert!(close(ota_output_v(&unit), 0.4, 1e-9));
        // 2.6 - 1.2 - 0.12 = 1.28
        assert!(close(copy_under_mirror_v(&unit, &cascode), 1.28, 1e-9));
    }

    #[test]
    fn a_margin_just_under_the_bound_is_refused_at_its_corner() {
        let margins = |cold: f64, hot: f64| {
            vec![
                Margin::new(Test::PairOverLoads, &point("ss_cold", 1.0, 0.1), LOW_RAIL_V, cold),
                Margin::new(Test::PairOverLoads, &point("ff_hot", 1.0, 0.1), LOW_RAIL_V, hot),
            ]
        };
        assert!(check_margins("OTA", &margins(0.1, 0.1)).is_ok());
        let hot = check_margins("OTA", &margins(0.2, 0.0999)).unwrap_err().to_string();
        assert!(hot.contains("pair over its loads") && hot.contains("ff_hot"), "{hot}");
        assert!(hot.contains("on a 2.6 V rail"), "{hot}");
        let cold = check_margins("OTA", &margins(0.0999, 0.2)).unwrap_err().to_string();
        assert!(cold.contains("ss_cold"), "{cold}");
    }

    #[test]
    fn an_ota_mirror_just_under_its_pole_bound_is_refused() {
        let fitted = kit_fitted("sky130");
        let nominal = fitted.nmos.stack("tt", 20.0, 2).unwrap();
        let device = |width: f64| {
            SizedDevice::new(
                Role::Loads,
                MosKind::Nmos,
                &fitted.nmos,
                &corners(),
                width,
                (20.0, 2),
                1,
                OTA_BRANCH_A,
            )
            .unwrap()
        };
        let lowest = |width: f64| {
            device(width)
                .poles()
                .iter()
                .map(|(_, pole)| *pole)
                .fold(f64::INFINITY, f64::min)
        };
        // the pole falls with width from moderate inversion on, so bisect
        // for the width at which the lowest corner sits at the bound
        let (mut narrow, mut wide) = (0.42, 20.0);
        assert!(lowest(narrow) > POLE_MIN_HZ && lowest(wide) < POLE_MIN_HZ);
        for _ in 0..60 {
            let middle = 0.5 * (narrow + wide);
            if lowest(middle) > POLE_MIN_HZ {
                narrow = middle;
            } else {
                wide = middle;
            }
        }
        assert!(nominal.isq_na > 0.0);
        let just_under = device(wide * 1.001);
        let error = check_poles("loads M3 M4", &just_under.poles()).unwrap_err().to_string();
        assert!(error.contains("under 250 kHz"), "{error}");
        check_poles("loads M3 M4", &device(narrow * 0.999).poles()).unwrap();
    }
}
