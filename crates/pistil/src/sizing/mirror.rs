use super::device::SizedDevice;
use super::headroom::{cascode_input_v, check_margins, diode_side_v, discharge_output_v, imes_output_v, Margin, Test};
use super::inputs::{
    CASCODE_INVERSION_MAX, CELL_CURRENT_LIMIT_A, CELL_CURRENT_MAX_A, CELL_CURRENT_MIN_A, DISCHARGE_CURRENT_A,
    DISCHARGE_MIRROR_SIGMA_MAX, DISCHARGE_UNITS_MAX, DUMMIES, FINGER_WIDTH_MAX_UM, MIRROR_INVERSION_MAX, MIRROR_RATIO,
    MIRROR_UNIT_FINGERS, OUTPUT_MIRROR_MULTIPLE_MAX, OUTPUT_MIRROR_SIGMA_MAX,
};
use super::limits::Corner;
use super::model::{operate, ratio_sigma, unit_sigma, worst, Operating};
use super::search::{fits_at, pick, search_stacks, single_lengths, stack_label, widths, Candidate};
use super::{Role, Stack};
use crate::fitted::{AcmFit, DeviceFit};
use crate::geometry::{nm, um};
use crate::kit::{Kit, MosKind};
use crate::primitives::mirror::{Cascode, Mirror};
use crate::{bail, Error, Result};

// A mirror of equal units. `unit` is one unit of two fingers at the input
// current shared among the input units, and `cascode` the two cascode
// fingers over one unit.
#[derive(Clone, Debug, PartialEq)]
pub struct SizedMirror {
    pub unit: SizedDevice,
    pub cascode: Option<SizedDevice>,
    pub input_units: usize,
    pub output_units: usize,
    pub input_current_a: f64,
    pub sigma_max: f64,
    pub sigma_ratio: Vec<(String, f64)>,
    // unit if at the largest input current
    pub largest_current_a: f64,
    pub largest_inversion: Vec<(String, f64)>,
    pub headroom: Vec<Margin>,
    // why the next narrower unit of the same stack and count fails
    pub binding: String,
    // the least area on each stack at the same unit count, or why none
    pub alternatives: Vec<String>,
}

impl SizedMirror {
    pub fn units(&self) -> usize {
        self.input_units + self.output_units
    }

    pub fn cascode_area_um2(&self) -> f64 {
        self.cascode
            .as_ref()
            .map_or(0.0, |cascode| self.units() as f64 * cascode.area_um2())
    }

    // Gate area of the mirror devices and their cascodes.
    pub fn area_um2(&self) -> f64 {
        self.units() as f64 * self.unit.area_um2() + self.cascode_area_um2()
    }

    pub fn label(&self) -> &'static str {
        self.unit.role.label().trim_end_matches(" unit")
    }

    pub fn worst_sigma(&self) -> &(String, f64) {
        worst(&self.sigma_ratio).expect("a mirror is evaluated at one corner or more")
    }

    pub fn sigma_at(&self, corner: &str) -> f64 {
        self.sigma_ratio
            .iter()
            .find(|(name, _)| name == corner)
            .map(|(_, sigma)| *sigma)
            .expect("every mirror is evaluated at every corner")
    }

    // Matching at the design current, the fit's reach at the largest
    // current, and every headroom test, at every corner.
    pub fn check(&self) -> Result<()> {
        let (corner, sigma) = self.worst_sigma();
        if !(*sigma <= self.sigma_max) {
            bail!(
                "{}: ratio sigma {:.3} % at {corner} is over {:.3} %",
                self.label(),
                sigma * 100.0,
                self.sigma_max * 100.0
            );
        }
        for (corner, inversion) in &self.largest_inversion {
            if !(*inversion <= MIRROR_INVERSION_MAX) {
                bail!(
                    "{}: unit if {inversion:.1} at {corner} at {:.0} nA is over {MIRROR_INVERSION_MAX}",
                    self.label(),
                    self.largest_current_a * 1e9
                );
            }
        }
        check_margins(self.label(), &self.headroom)
    }

    pub fn primitive(&self) -> Result<Mirror> {
        Ok(Mirror {
            kind: self.unit.kind,
            input_units: self.input_units,
            output_units: self.output_units,
            width: nm(self.unit.width_um),
            length: nm(self.unit.length_um),
            series: self.unit.series,
            dummies: DUMMIES,
            cascode: self.cascode.as_ref().map(|cascode| Cascode {
                width: nm(cascode.width_um),
                length: nm(cascode.length_um),
            }),
        })
    }
}

// The smallest single-device cascode over one unit whose two fingers stay
// at or under CASCODE_INVERSION_MAX at the unit's design current at every
// corner.
pub fn size_cascode(
    kit: &Kit,
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
    unit_current_a: f64,
) -> Result<SizedDevice> {
    let mut candidates = Vec::new();
    for length in single_lengths(device)? {
        let stack = (length, 1);
        let fits = fits_at(device, corners, stack)?;
        let found = widths(kit).into_iter().find(|width| {
            let total = width * MIRROR_UNIT_FINGERS as f64;
            fits.iter()
                .all(|fit| unit_current_a / fit.specific_current(total, length) <= CASCODE_INVERSION_MAX)
        });
        if let Some(width) = found {
            candidates.push(Candidate {
                stack,
                width_um: width,
                count: MIRROR_UNIT_FINGERS,
                area_um2: width * MIRROR_UNIT_FINGERS as f64 * length,
            });
        }
    }
    let Some(best) = pick(&candidates) else {
        bail!(
            "{} ({}): no cascode of two fingers up to {FINGER_WIDTH_MAX_UM} um keeps if at most {CASCODE_INVERSION_MAX} at {:.0} nA",
            role.label(),
            kind.key(),
            unit_current_a * 1e9
        );
    };
    SizedDevice::new(
        role,
        kind,
        device,
        corners,
        best.width_um,
        best.stack,
        MIRROR_UNIT_FINGERS,
        unit_current_a,
    )
}

struct MirrorPoint<'a> {
    fit: &'a AcmFit,
    cascode: &'a AcmFit,
}

impl MirrorPoint<'_> {
    fn unit(&self, device: &DeviceFit, unit: &SizedDevice, current_a: f64) -> Operating {
        let width = unit.width_um * unit.fingers as f64;
        operate(self.fit, device.cox_ff_um2, current_a, width, unit.length_um)
    }

    fn cascode(&self, device: &DeviceFit, cascode: &SizedDevice, current_a: f64) -> Operating {
        let width = cascode.width_um * cascode.fingers as f64;
        operate(self.cascode, device.cox_ff_um2, current_a, width, cascode.length_um)
    }
}

#[allow(clippy::too_many_arguments)]
fn mirror_at(
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
    cascode: &SizedDevice,
    (stack, width_um): (Stack, f64),
    (input_units, output_units): (usize, usize),
    (input_current_a, largest_current_a, sigma_max): (f64, f64, f64),
) -> Result<SizedMirror> {
    let unit = SizedDevice::new(
        role,
        kind,
        device,
        corners,
        width_um,
        stack,
        MIRROR_UNIT_FINGERS,
        input_current_a / input_units as f64,
    )?;
    let fits = fits_at(device, corners, stack)?;
    let cascode_fits = fits_at(device, corners, (cascode.length_um, cascode.series))?;
    let points: Vec<MirrorPoint> = fits
        .iter()
        .zip(&cascode_fits)
        .map(|(fit, cascode)| MirrorPoint { fit, cascode })
        .collect();
    let sigma_ratio = unit
        .corners
        .iter()
        .map(|point| {
            let sigma = unit_sigma(point.gm_over_id, device.avt_mv_um, unit.abeta_pct_um, unit.area_um2());
            (point.corner.clone(), ratio_sigma(sigma, input_units, output_units))
        })
        .collect();
    let largest = largest_current_a / input_units as f64;
    let largest_inversion = points
        .iter()
        .map(|point| (point.fit.corner.clone(), point.unit(device, &unit, largest).inversion))
        .collect();

    let mut headroom = Vec::new();
    for point in &points {
        match role {
            Role::OutputMirror => {
                let normal = CELL_CURRENT_MAX_A / input_units as f64;
                let at_normal = point.unit(device, &unit, normal);
                let at_limit = point.unit(device, &unit, largest);
                let imes = CELL_CURRENT_MAX_A / MIRROR_RATIO as f64;
                headroom.push(Margin::new(
                    Test::ImesOutput,
                    &at_normal,
                    imes_output_v(&at_normal, &point.cascode(device, cascode, normal), imes),
                ));
                headroom.push(Margin::new(
                    Test::DiodeSide,
                    &at_normal,
                    diode_side_v(&at_normal, CELL_CURRENT_MAX_A),
                ));
                headroom.push(Margin::new(
                    Test::DiodeSideAtLimit,
                    &at_limit,
                    diode_side_v(&at_limit, CELL_CURRENT_LIMIT_A),
                ));
                headroom.push(Margin::new(
                    Test::OutputCascode,
                    &at_limit,
                    cascode_input_v(&at_limit, &point.cascode(device, cascode, largest)),
                ));
            }
            _ => {
                let at = point.unit(device, &unit, largest);
                let above = point.cascode(device, cascode, largest);
                headroom.push(Margin::new(Test::DischargeOutput, &at, discharge_output_v(&at, &above)));
                headroom.push(Margin::new(Test::DischargeCascode, &at, cascode_input_v(&at, &above)));
            }
        }
    }
    Ok(SizedMirror {
        unit,
        cascode: Some(cascode.clone()),
        input_units,
        output_units,
        input_current_a,
        sigma_max,
        sigma_ratio,
        largest_current_a,
        largest_inversion,
        headroom,
        binding: String::new(),
        alternatives: Vec::new(),
    })
}

// For each stack and unit count the narrowest unit that meets every bound,
// and of these the least gate area with cascodes.
fn search_mirror(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    counts: &[(usize, usize)],
    build: impl Fn(Stack, f64, (usize, usize)) -> Result<SizedMirror>,
) -> Result<SizedMirror> {
    let mut found: Vec<(Candidate, SizedMirror)> = Vec::new();
    let mut tried: Vec<(usize, String)> = Vec::new();
    let mut last = String::new();
    for &(input, output) in counts {
        for stack in search_stacks(device, corners)? {
            let mut binding = format!("the kit's least width of {} um", um(kit.rules.gate_width_min));
            let mut met = false;
            for width in widths(kit) {
                let mirror = build(stack, width, (input, output))?;
                match mirror.check() {
                    Ok(()) => {
                        let mirror = SizedMirror {
                            binding: binding.clone(),
                            ..mirror
                        };
                        let candidate = Candidate {
                            stack,
                            width_um: width,
                            count: input + output,
                            area_um2: mirror.area_um2(),
                        };
                        tried.push((
                            input,
                            format!(
                                "L {}: {:.0} um2 at W {} um",
                                stack_label(stack.0, stack.1),
                                candidate.area_um2,
                                width
                            ),
                        ));
                        found.push((candidate, mirror));
                        met = true;
                        break;
                    }
                    Err(error) => binding = error.to_string(),
                }
            }
            if !met {
                tried.push((
                    input,
                    format!(
                        "L {}: none, the widest fails on {binding}",
                        stack_label(stack.0, stack.1)
                    ),
                ));
            }
            last = binding;
        }
    }
    let candidates: Vec<Candidate> = found.iter().map(|(candidate, _)| *candidate).collect();
    let Some(best) = pick(&candidates) else {
        bail!("no unit of the fitted stacks up to {FINGER_WIDTH_MAX_UM} um a finger meets every bound; the widest of the last tried gives: {last}");
    };
    let (_, mirror) = found
        .into_iter()
        .find(|(candidate, _)| *candidate == best)
        .expect("the pick is one of the candidates");
    let alternatives = tried
        .into_iter()
        .filter(|(input, _)| *input == mirror.input_units)
        .map(|(_, line)| line)
        .collect();
    Ok(SizedMirror { alternatives, ..mirror })
}

struct MirrorSpec {
    role: Role,
    cascode_role: Role,
    kind: MosKind,
    // the input current at which each cascode is sized
    cascode_current_a: f64,
    // input current of the sigma target, largest input current, and target
    currents: (f64, f64, f64),
}

fn size_mirror(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    spec: &MirrorSpec,
    counts: &[(usize, usize)],
) -> Result<SizedMirror> {
    let mut cascodes = Vec::new();
    for &(input, _) in counts {
        let current = spec.cascode_current_a / input as f64;
        cascodes.push((
            input,
            size_cascode(kit, spec.cascode_role, spec.kind, device, corners, current)?,
        ));
    }
    search_mirror(kit, device, corners, counts, |stack, width, units| {
        let (_, cascode) = cascodes
            .iter()
            .find(|(input, _)| *input == units.0)
            .expect("sized above");
        mirror_at(
            spec.role,
            spec.kind,
            device,
            corners,
            cascode,
            (stack, width),
            units,
            spec.currents,
        )
    })
    .map_err(|e| {
        Error::new(format!(
            "{} ({}): {e}",
            spec.role.label().trim_end_matches(" unit"),
            spec.kind.key()
        ))
    })
}

// A and 1 units, or a multiple of both. Sigma is held at the smallest cell
// current, the fit's reach and the cascode's input at the current limit.
pub fn size_output_mirror(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<SizedMirror> {
    let counts: Vec<(usize, usize)> = (1..=OUTPUT_MIRROR_MULTIPLE_MAX)
        .map(|multiple| (MIRROR_RATIO * multiple, multiple))
        .collect();
    let spec = MirrorSpec {
        role: Role::OutputMirror,
        cascode_role: Role::OutputCascode,
        kind: MosKind::Pmos,
        cascode_current_a: CELL_CURRENT_MAX_A,
        currents: (CELL_CURRENT_MIN_A, CELL_CURRENT_LIMIT_A, OUTPUT_MIRROR_SIGMA_MAX),
    };
    size_mirror(kit, device, corners, &spec, &counts)
}

// 1:1 in an even number of units a side, so that the row has a common
// centroid.
pub fn size_discharge_mirror(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<SizedMirror> {
    let counts: Vec<(usize, usize)> = (2..=DISCHARGE_UNITS_MAX)
        .step_by(2)
        .map(|units| (units, units))
        .collect();
    let spec = MirrorSpec {
        role: Role::DischargeMirror,
        cascode_role: Role::DischargeCascode,
        kind: MosKind::Nmos,
        cascode_current_a: DISCHARGE_CURRENT_A,
        currents: (DISCHARGE_CURRENT_A, DISCHARGE_CURRENT_A, DISCHARGE_MIRROR_SIGMA_MAX),
    };
    size_mirror(kit, device, corners, &spec, &counts)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::testing::{corners, kit, kit_fitted, kit_sizing};
    use crate::sizing::HEADROOM_MARGIN_V;

    // The first width of a scan at which `test` passes at every corner, and
    // the corners at which it fails one step narrower.
    fn boundary(mirrors: &[SizedMirror], test: Test) -> (f64, Vec<String>) {
        let fails = |mirror: &SizedMirror| -> Vec<String> {
            mirror
                .headroom
                .iter()
                .filter(|margin| margin.test == test && margin.margin_v < HEADROOM_MARGIN_V)
                .map(|margin| margin.corner.clone())
                .collect()
        };
        let index = mirrors
            .iter()
            .position(|mirror| fails(mirror).is_empty())
            .expect("the test passes at some width");
        assert!(index > 0, "{test:?} passes at the narrowest width");
        (mirrors[index].unit.width_um, fails(&mirrors[index - 1]))
    }

    // The output mirror's diode side runs out of room cold, where VSG is
    // highest, and the discharge output hot, where VDSAT is. At the edge of
    // each test only that corner fails.
    #[test]
    fn headroom_just_past_the_bound_fails_at_one_corner_only() {
        let kit = kit("sky130");
        let fitted = kit_fitted("sky130");
        let corners = corners();
        let pmos = &fitted.pmos;
        let cascode = size_cascode(&kit, Role::OutputCascode, MosKind::Pmos, pmos, &corners, 0.5e-6).unwrap();
        let output: Vec<SizedMirror> = widths(&kit)
            .into_iter()
            .map(|width| {
                mirror_at(
                    Role::OutputMirror,
                    MosKind::Pmos,
                    pmos,
                    &corners,
                    &cascode,
                    ((20.0, 1), width),
                    (20, 1),
                    (CELL_CURRENT_MIN_A, CELL_CURRENT_LIMIT_A, OUTPUT_MIRROR_SIGMA_MAX),
                )
                .unwrap()
            })
            .collect();
        let (_, failing) = boundary(&output, Test::DiodeSideAtLimit);
        assert_eq!(failing, ["ss_cold"]);

        let nmos = &fitted.nmos;
        let cascode = size_cascode(&kit, Role::DischargeCascode, MosKind::Nmos, nmos, &corners, 100e-9).unwrap();
        let discharge: Vec<SizedMirror> = widths(&kit)
            .into_iter()
            .map(|width| {
                mirror_at(
                    Role::DischargeMirror,
                    MosKind::Nmos,
                    nmos,
                    &corners,
                    &cascode,
                    ((20.0, 8), width),
                    (1, 1),
                    (DISCHARGE_CURRENT_A, DISCHARGE_CURRENT_A, DISCHARGE_MIRROR_SIGMA_MAX),
                )
                .unwrap()
            })
            .collect();
        let (_, failing) = boundary(&discharge, Test::DischargeOutput);
        assert_eq!(failing, ["ff_hot"]);
    }

    #[test]
    fn a_mirror_just_past_its_sigma_target_is_refused() {
        let (_, _, sizing) = kit_sizing("sky130");
        for mirror in sizing.mirrors() {
            let (corner, sigma) = mirror.worst_sigma().clone();
            let mut tight = mirror.clone();
            tight.sigma_max = sigma * 0.999;
            let error = tight.check().unwrap_err().to_string();
            assert!(error.contains("ratio sigma") && error.contains(&corner), "{error}");
            tight.sigma_max = sigma * 1.001;
            tight.check().unwrap();
        }
    }

    #[test]
    fn mirror_worst_of_unequal_sigmas_in_both_orders() {
        let (_, _, sizing) = kit_sizing("sg13g2");
        let mut mirror = sizing.output_mirror.clone();
        mirror.sigma_ratio = vec![("tt".into(), 0.010), ("ff_hot".into(), 0.0125)];
        assert_eq!(mirror.worst_sigma().0, "ff_hot");
        mirror.sigma_ratio.reverse();
        assert_eq!(mirror.worst_sigma().0, "ff_hot");
    }

    #[test]
    fn a_mirror_unit_is_drawn_as_two_fingers() {
        let mirror = Mirror {
            kind: MosKind::Pmos,
            input_units: 3,
            output_units: 1,
            width: nm(2.0),
            length: nm(2.0),
            series: 1,
            dummies: 1,
            cascode: None,
        };
        for name in ["sky130", "sg13g2"] {
            let cell = mirror.cell(&kit(name), "unit_fingers").unwrap();
            let strapped = cell.netlist.devices.iter().filter(|d| d.gate == "IN").count();
            assert_eq!(strapped, MIRROR_UNIT_FINGERS * 4, "{name}");
        }
    }

    #[test]
    fn a_stacked_mirror_is_drawn_with_its_own_cascode_and_a_stacked_pair_refused() {
        let (kit, _, sizing) = kit_sizing("sky130");
        let mut stacked = sizing.pair.clone();
        stacked.series = 2;
        assert!(stacked.diff_pair().unwrap_err().to_string().contains("no series units"));
        for mirror in sizing.mirrors() {
            let primitive = mirror.primitive().unwrap();
            assert_eq!(primitive.series, mirror.unit.series);
            let cascode = mirror.cascode.as_ref().unwrap();
            assert_eq!(
                primitive.cascode,
                Some(Cascode {
                    width: nm(cascode.width_um),
                    length: nm(cascode.length_um)
                })
            );
            let cell = primitive.cell(&kit, "stacked").unwrap();
            let fingers = MIRROR_UNIT_FINGERS * mirror.units();
            let gates = cell.netlist.devices.iter().filter(|d| d.gate == "IN").count();
            assert_eq!(gates, mirror.unit.series * fingers);
            let cascodes = cell.netlist.devices.iter().filter(|d| d.gate == "VCAS").count();
            assert_eq!(cascodes, fingers);
        }
    }
}
