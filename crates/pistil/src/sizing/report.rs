use super::device::SizedDevice;
use super::headroom::{Margin, Test};
use super::inputs::{
    COMPARATOR_DELAY_S, COMPARATOR_SECOND_STAGE_A, COMPARATOR_TAIL_A, FOLLOWER_VDS_V, GATES_PER_MIRROR_NODE,
    HEADROOM_MARGIN_V, IREF_A, LIMIT_SINK_A, LOW_RAIL_V, MIRROR_UNIT_FINGERS, NOMINAL_CORNER, OFFSET_FALLBACK_SHARE,
    OFFSET_ROW, OFFSET_TARGET_SHARE, OTA_OUTPUT_V, OTA_TAIL_A, POLE_MIN_HZ, STEERING_SWITCH_V, STRIP_R1_OHM,
    TAIL_SATURATION_V, TIMING_CAPACITOR_F,
};
use super::model::Operating;
use super::CoreSizing;
use std::fmt::Write;
use std::path::Path;

impl CoreSizing {
    fn corner_header(&self, out: &mut String, first: &str) {
        write!(out, "{first:<28}").unwrap();
        for corner in &self.corners {
            write!(out, "{:>10}", corner.name).unwrap();
        }
        writeln!(out).unwrap();
    }

    fn corner_row(&self, out: &mut String, label: &str, values: &[(String, f64)], scale: f64, digits: usize) {
        write!(out, "{label:<28}").unwrap();
        for corner in &self.corners {
            match values.iter().find(|(name, _)| *name == corner.name) {
                Some((_, value)) => write!(out, "{:>10.digits$}", value * scale).unwrap(),
                None => write!(out, "{:>10}", "").unwrap(),
            }
        }
        writeln!(out).unwrap();
    }

    fn units_of(&self, device: &SizedDevice) -> (String, f64) {
        for mirror in self.mirrors() {
            if mirror.unit.role == device.role {
                return (
                    format!("{}:{}", mirror.input_units, mirror.output_units),
                    mirror.units() as f64 * device.area_um2(),
                );
            }
            if mirror
                .cascode
                .as_ref()
                .is_some_and(|cascode| cascode.role == device.role)
            {
                return ("each".into(), mirror.cascode_area_um2());
            }
        }
        (device.fingers.to_string(), device.area_um2())
    }

    pub fn report(&self, fitted_path: &Path) -> String {
        let mut out = String::new();
        let nominal = NOMINAL_CORNER;
        writeln!(
            out,
            "Sizing of the potentiostat core for {} from {}",
            self.kit,
            fitted_path.display()
        )
        .unwrap();
        writeln!(
            out,
            "Devices at {nominal}. W is one finger, an L of 4 x 20.0 is four units in series, and a mirror unit is {MIRROR_UNIT_FINGERS} fingers at the unit current with a cascode of {MIRROR_UNIT_FINGERS} fingers over it. Abeta in % um is the fit's, or for a stack the larger of it and the stack pairs' figure."
        )
        .unwrap();
        writeln!(
            out,
            "Currents: IREF {:.0} nA, OTA tail {:.0} nA, each comparator a {:.0} nA tail and a {:.0} nA second stage.",
            IREF_A * 1e9,
            OTA_TAIL_A * 1e9,
            COMPARATOR_TAIL_A * 1e9,
            COMPARATOR_SECOND_STAGE_A * 1e9
        )
        .unwrap();
        writeln!(out).unwrap();
        writeln!(
            out,
            "{:<28}{:>6}{:>8}{:>10}{:>8}{:>9}{:>9}{:>8}{:>8}{:>8}{:>8}{:>10}",
            "device", "kind", "W um", "L um", "units", "ID nA", "if", "gm/ID", "VGS V", "VDSAT", "Abeta", "area um2"
        )
        .unwrap();
        for device in self.devices() {
            let (units, area) = self.units_of(device);
            writeln!(
                out,
                "{:<28}{:>6}{:>8.2}{:>10}{:>8}{:>9.1}{:>9.3}{:>8.2}{:>8.3}{:>8.3}{:>8.3}{:>10.1}",
                device.role.label(),
                device.kind.key(),
                device.width_um,
                device.length_label(),
                units,
                device.current_a * 1e9,
                device.inversion,
                device.gm_over_id,
                device.vgs_v,
                device.vdsat_v,
                device.abeta_pct_um,
                area
            )
            .unwrap();
        }
        writeln!(out).unwrap();

        let tables: [(&str, fn(&Operating) -> f64); 3] = [
            ("Inversion level if over the corners", |point| point.inversion),
            ("VGS in V over the corners", |point| point.vgs_v),
            ("VDSAT in V over the corners", |point| point.vdsat_v),
        ];
        for (title, value) in tables {
            writeln!(out, "{title}").unwrap();
            self.corner_header(&mut out, "device");
            for device in self.devices() {
                let values: Vec<(String, f64)> = device
                    .corners
                    .iter()
                    .map(|point| (point.corner.clone(), value(point)))
                    .collect();
                self.corner_row(&mut out, device.role.label(), &values, 1.0, 3);
            }
            writeln!(out).unwrap();
        }

        writeln!(
            out,
            "Headroom in V left over with every device in saturation, on a {LOW_RAIL_V} V rail or, for the tests at 20 uA, on each corner's own rail; each test needs {HEADROOM_MARGIN_V} V"
        )
        .unwrap();
        self.corner_header(&mut out, "test");
        let mut tests: Vec<Test> = Vec::new();
        let margins: Vec<&Margin> = self
            .ota_headroom
            .iter()
            .chain(self.mirrors().iter().flat_map(|mirror| mirror.headroom.iter()))
            .collect();
        for margin in &margins {
            if !tests.contains(&margin.test) {
                tests.push(margin.test);
            }
        }
        for test in tests {
            let values: Vec<(String, f64)> = margins
                .iter()
                .filter(|margin| margin.test == test)
                .map(|margin| (margin.corner.clone(), margin.margin_v))
                .collect();
            self.corner_row(&mut out, test.label(), &values, 1.0, 3);
        }
        writeln!(
            out,
            "Allowances: comparator delay {:.1} us on CT of {:.0} pF, steering switch {:.2} V, M5 {:.2} V, tail {:.2} V, OTA output {:.1} V, CE at VREF + {:.0} kOhm x ICE.",
            COMPARATOR_DELAY_S * 1e6,
            TIMING_CAPACITOR_F * 1e12,
            STEERING_SWITCH_V,
            FOLLOWER_VDS_V,
            TAIL_SATURATION_V,
            OTA_OUTPUT_V,
            STRIP_R1_OHM * 1e-3
        )
        .unwrap();
        writeln!(out).unwrap();

        writeln!(
            out,
            "Poles of the OTA's mirror nodes in kHz, gm over the gates of {GATES_PER_MIRROR_NODE} devices; each needs {:.0} kHz",
            POLE_MIN_HZ * 1e-3
        )
        .unwrap();
        self.corner_header(&mut out, "node");
        for device in [&self.loads, &self.mirror] {
            self.corner_row(&mut out, device.role.label(), &device.poles(), 1e-3, 1);
        }
        writeln!(out).unwrap();

        writeln!(
            out,
            "OTA offset budget, sigma referred to the input in mV (equations 15 to 17 of the reference)"
        )
        .unwrap();
        self.corner_header(&mut out, "term");
        for term in &self.offset.terms {
            let values: Vec<(String, f64)> = term
                .variance_v2
                .iter()
                .map(|(corner, variance)| (corner.clone(), variance.sqrt()))
                .collect();
            self.corner_row(&mut out, term.role.label(), &values, 1e3, 3);
        }
        self.corner_row(&mut out, "total", &self.offset.total_v, 1e3, 3);
        let (corner, total) = self.offset.worst();
        writeln!(
            out,
            "worst {:.3} mV at {corner}, target {:.2} mV ({OFFSET_TARGET_SHARE} of the {:.1} mV {OFFSET_ROW} limit)",
            total * 1e3,
            self.offset.target_v * 1e3,
            self.offset.limit_v * 1e3
        )
        .unwrap();
        if let Some(missed) = &self.offset.missed {
            writeln!(
                out,
                "target missed: {missed}; sized for the fallback of {:.2} mV ({OFFSET_FALLBACK_SHARE} of the limit)",
                self.offset.sized_for_v * 1e3
            )
            .unwrap();
        }
        writeln!(out).unwrap();

        writeln!(out, "Mirror ratio sigma in %").unwrap();
        self.corner_header(&mut out, "mirror");
        for mirror in self.mirrors() {
            let label = format!("{} at {:.0} nA", mirror.label(), mirror.input_current_a * 1e9);
            self.corner_row(&mut out, &label, &mirror.sigma_ratio, 100.0, 3);
        }
        for mirror in self.mirrors() {
            let (corner, sigma) = mirror.worst_sigma();
            writeln!(
                out,
                "{}: {}:{} units, worst {:.3} % at {corner} against {:.1} %, gate area {:.0} um2 with {:.0} um2 of cascodes",
                mirror.label(),
                mirror.input_units,
                mirror.output_units,
                sigma * 100.0,
                mirror.sigma_max * 100.0,
                mirror.area_um2(),
                mirror.cascode_area_um2()
            )
            .unwrap();
            writeln!(
                out,
                "{}: one width step narrower fails on {}",
                mirror.label(),
                mirror.binding
            )
            .unwrap();
            writeln!(
                out,
                "{}: the least area on each stack at {}:{} units",
                mirror.label(),
                mirror.input_units,
                mirror.output_units
            )
            .unwrap();
            for line in &mirror.alternatives {
                writeln!(out, "  {line}").unwrap();
            }
        }
        if let Some(follow) = &self.output_mirror.follow {
            writeln!(out).unwrap();
            let bias = &follow.bias;
            writeln!(
                out,
                "Cascode bias: a PMOS diode of {} um at {:.0} nA sets VB; the body factor is {}",
                crate::sizing::device_size(bias),
                bias.current_a * 1e9,
                follow.body_factor
            )
            .unwrap();
            self.corner_header(&mut out, "figure");
            self.corner_row(&mut out, "least diode VSG, V", &follow.bias_target_v, 1.0, 3);
            let vsg: Vec<(String, f64)> = bias
                .corners
                .iter()
                .map(|point| (point.corner.clone(), point.vgs_v))
                .collect();
            self.corner_row(&mut out, "diode VSG, V", &vsg, 1.0, 3);
            self.corner_row(&mut out, "unit VSD at 20 uA, V", &follow.unit_vsd_v, 1.0, 3);
            let sense = &follow.sense;
            writeln!(
                out,
                "CE limit sense: {}/{} um under a {}/{} um cascode, the diode side's width over {:.1}, against {:.0} nA",
                sense.width_um,
                crate::sizing::stack_label(sense.length_um, sense.series),
                sense.cascode_width_um,
                sense.cascode_length_um,
                sense.ratio,
                LIMIT_SINK_A * 1e9
            )
            .unwrap();
            self.corner_header(&mut out, "predicted trip, uA");
            self.corner_row(&mut out, "on the corner's rail", &sense.trip_a, 1e6, 2);
            self.corner_row(
                &mut out,
                &format!("on a {LOW_RAIL_V} V rail"),
                &sense.trip_low_rail_a,
                1e6,
                2,
            );
            let (least, greatest) = follow.limit_current_a;
            writeln!(
                out,
                "each within {:.0} to {:.0} uA on the corners' rails and at least {:.0} uA on {LOW_RAIL_V} V",
                least * 1e6,
                greatest * 1e6,
                least * 1e6
            )
            .unwrap();
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::testing::kit_sizing;

    #[test]
    fn report_names_every_device_test_and_pole() {
        let (_, _, sizing) = kit_sizing("sky130");
        let report = sizing.report(Path::new("fitted.toml"));
        for label in [
            "pair M1 M2",
            "output cascode unit",
            "discharge cascode unit",
            "Imes output at 10 uA",
            "diode side at 20 uA",
            "cascode bias at 20 uA",
            "CE limit sense",
            "cascode bias diode",
            "discharge output",
            "pair over its loads",
            "Poles of the OTA",
            "one width step narrower fails on",
        ] {
            assert!(report.contains(label), "{label}:\n{report}");
        }
    }
}
