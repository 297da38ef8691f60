use super::device::SizedDevice;
use super::follow::{size_cascode_bias, size_sense, Follow};
use super::headroom::{
    cascode_bias_v, cascode_input_v, check_margins, diode_side_v, discharge_output_v, imes_output_v, unit_vsd_v,
    Margin, Test,
};
use super::inputs::{
    CASCODE_INVERSION_MAX, CELL_CURRENT_LIMIT_A, CELL_CURRENT_MAX_A, CELL_CURRENT_MIN_A, DISCHARGE_CURRENT_A,
    DISCHARGE_MIRROR_SIGMA_MAX, DISCHARGE_UNITS_MAX, DUMMIES, FINGER_WIDTH_MAX_UM, HEADROOM_MARGIN_V, LOW_RAIL_V,
    MIRROR_INVERSION_MAX, MIRROR_RATIO, MIRROR_UNIT_FINGERS, OUTPUT_MIRROR_MULTIPLE_MAX, OUTPUT_MIRROR_SIGMA_MAX,
};
use super::limits::Corner;
use super::model::{operate, ratio_sigma, unit_sigma, worst, Operating};
use super::search::{fits_at, pick, search_stacks, single_lengths, stack_label, widths, Candidate};
use super::{Role, Stack};
use crate::blocks::island_box;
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
    // rows of the island fold that the search ranked it by, and its box
    pub folds: usize,
    pub footprint_um2: Option<f64>,
    pub follow: Option<Follow>,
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
        check_margins(self.label(), &self.headroom)?;
        match &self.follow {
            Some(follow) => follow.check(self.label()),
            None => Ok(()),
        }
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

// What the output mirror's tests need besides its devices: the body
// factor of its cascode and the CE limit row's bounds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OutputContext {
    pub body_factor: f64,
    pub limit_current_a: (f64, f64),
}

impl OutputContext {
    pub fn new(kit: &Kit, limit_current_a: (f64, f64)) -> Result<OutputContext> {
        let Some(body_factor) = kit.device(MosKind::Pmos).body_factor else {
            bail!(
                "kit {}: the pmos device has no body_factor, which the output cascode's headroom needs",
                kit.name
            );
        };
        Ok(OutputContext {
            body_factor,
            limit_current_a,
        })
    }
}

#[allow(clippy::too_many_arguments)]
fn mirror_at(
    kit: &Kit,
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
    cascode: &SizedDevice,
    (stack, width_um): (Stack, f64),
    (input_units, output_units): (usize, usize),
    (input_current_a, largest_current_a, sigma_max): (f64, f64, f64),
    output: Option<&OutputContext>,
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
    let mut follow = None;
    match role {
        Role::OutputMirror => {
            let Some(context) = output else {
                bail!("the output mirror is sized with its cascode's body factor and the limit row");
            };
            let per_unit = |current: f64| current / input_units as f64;
            let targets: Vec<(String, f64)> = points
                .iter()
                .map(|point| {
                    let at_limit = point.unit(device, &unit, largest);
                    let above = point.cascode(device, cascode, largest);
                    let least_vsd = at_limit.vdsat_v + HEADROOM_MARGIN_V;
                    (
                        point.fit.corner.clone(),
                        above.vgs_v + (1.0 + context.body_factor) * least_vsd,
                    )
                })
                .collect();
            let bias = size_cascode_bias(kit, device, corners, &targets)?;
            let mut vsd_at_limit = Vec::new();
            for ((point, corner), bias_point) in points.iter().zip(corners).zip(&bias.corners) {
                let vsd = |current: f64| {
                    let above = point.cascode(device, cascode, current);
                    unit_vsd_v(bias_point.vgs_v, &above, context.body_factor)
                };
                let normal = per_unit(CELL_CURRENT_MAX_A);
                let at_normal = point.unit(device, &unit, normal);
                let at_limit = point.unit(device, &unit, largest);
                let imes = CELL_CURRENT_MAX_A / MIRROR_RATIO as f64;
                vsd_at_limit.push((corner.name.clone(), vsd(largest)));
                headroom.push(Margin::new(
                    Test::ImesOutput,
                    &at_normal,
                    LOW_RAIL_V,
                    imes_output_v(vsd(normal), &point.cascode(device, cascode, normal), imes, LOW_RAIL_V),
                ));
                headroom.push(Margin::new(
                    Test::DiodeSide,
                    &at_normal,
                    LOW_RAIL_V,
                    diode_side_v(&at_normal, CELL_CURRENT_MAX_A, LOW_RAIL_V),
                ));
                headroom.push(Margin::new(
                    Test::DiodeSideAtLimit,
                    &at_limit,
                    corner.vdd,
                    diode_side_v(&at_limit, CELL_CURRENT_LIMIT_A, corner.vdd),
                ));
                headroom.push(Margin::new(
                    Test::OutputCascode,
                    &at_limit,
                    corner.vdd,
                    cascode_input_v(&at_limit, vsd(largest), &point.cascode(device, cascode, largest)),
                ));
                headroom.push(Margin::new(
                    Test::CascodeBias,
                    &at_limit,
                    corner.vdd,
                    cascode_bias_v(&at_limit, vsd(largest)),
                ));
            }
            let sense = size_sense(kit, (&unit, cascode), input_units, corners, |index, current| {
                points[index].unit(device, &unit, current).vgs_v
            });
            follow = Some(Follow {
                bias,
                bias_target_v: targets,
                sense,
                limit_current_a: context.limit_current_a,
                body_factor: context.body_factor,
                unit_vsd_v: vsd_at_limit,
            });
        }
        _ => {
            for point in &points {
                let at = point.unit(device, &unit, largest);
                let above = point.cascode(device, cascode, largest);
                headroom.push(Margin::new(
                    Test::DischargeOutput,
                    &at,
                    LOW_RAIL_V,
                    discharge_output_v(&at, &above),
                ));
                headroom.push(Margin::new(
                    Test::DischargeCascode,
                    &at,
                    LOW_RAIL_V,
                    cascode_input_v(&at, at.vdsat_v, &above),
                ));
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
        folds: 1,
        footprint_um2: None,
        follow,
    })
}

// The island fold of least area among the row counts that the Mirror can
// fold its units into, as a block draws it, with its count of rows.
pub fn island_fold(kit: &Kit, mirror: &SizedMirror) -> Result<(usize, f64)> {
    let primitive = mirror.primitive()?;
    let total = mirror.units();
    let mut best: Option<(usize, f64)> = None;
    let mut refused = String::new();
    for folds in (1..=total).filter(|folds| total.is_multiple_of(*folds)) {
        if primitive.folded_pattern(folds).is_err() {
            continue;
        }
        let cells = primitive.fold_island_cells(kit, "footprint", folds)?;
        match island_box(kit, primitive.kind, cells) {
            Ok(outer) => {
                let area = outer.area() as f64 * 1e-6;
                if best.is_none_or(|(_, least)| area < least) {
                    best = Some((folds, area));
                }
            }
            Err(error) => refused = error.to_string(),
        }
    }
    best.ok_or_else(|| {
        Error::new(format!(
            "{}: no fold of {total} units stands in an island ({refused})",
            mirror.label()
        ))
    })
}

enum Tried {
    Found(usize),
    None(String),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Rank {
    GateArea,
    Footprint,
}

// For each stack and unit count the narrowest unit that meets every bound,
// and of these the least gate area with cascodes, or the least island
// footprint.
fn search_mirror(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    counts: &[(usize, usize)],
    rank: Rank,
    build: impl Fn(Stack, f64, (usize, usize)) -> Result<SizedMirror>,
) -> Result<SizedMirror> {
    let mut found: Vec<(Candidate, SizedMirror)> = Vec::new();
    let mut tried: Vec<(usize, Tried)> = Vec::new();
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
                        tried.push((input, Tried::Found(found.len())));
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
                    Tried::None(format!(
                        "L {}: none, the widest fails on {binding}",
                        stack_label(stack.0, stack.1)
                    )),
                ));
            }
            last = binding;
        }
    }
    // A footprint is never under the gate area, so folds are drawn from the
    // least gate area up, and only while that is under the least footprint.
    // Those of the chosen unit count are drawn afterwards for the report.
    if rank == Rank::Footprint {
        let mut order: Vec<usize> = (0..found.len()).collect();
        order.sort_by(|&a, &b| found[a].0.area_um2.total_cmp(&found[b].0.area_um2));
        let mut least = f64::INFINITY;
        for index in order {
            let (candidate, mirror) = &mut found[index];
            if candidate.area_um2 >= least {
                continue;
            }
            let (folds, footprint) = island_fold(kit, mirror)?;
            mirror.folds = folds;
            mirror.footprint_um2 = Some(footprint);
            least = least.min(footprint);
        }
        for (candidate, mirror) in found.iter_mut() {
            candidate.area_um2 = mirror.footprint_um2.unwrap_or(f64::INFINITY);
        }
    }
    let chosen = if rank == Rank::Footprint {
        let candidates: Vec<Candidate> = found.iter().map(|(candidate, _)| *candidate).collect();
        pick(&candidates).map(|best| best.count)
    } else {
        None
    };

    // the report gives both areas of every stack at the chosen unit count
    for (candidate, mirror) in found.iter_mut() {
        if Some(candidate.count) == chosen && mirror.footprint_um2.is_none() {
            let (folds, footprint) = island_fold(kit, mirror)?;
            mirror.folds = folds;
            mirror.footprint_um2 = Some(footprint);
            candidate.area_um2 = footprint;
        }
    }
    let tried: Vec<(usize, String)> = tried
        .into_iter()
        .map(|(input, entry)| match entry {
            Tried::None(line) => (input, line),
            Tried::Found(index) => {
                let (candidate, mirror) = &found[index];
                let mut line = format!(
                    "L {}: {:.0} um2 of gate at W {} um",
                    stack_label(candidate.stack.0, candidate.stack.1),
                    mirror.area_um2(),
                    candidate.width_um
                );
                if let Some(footprint) = mirror.footprint_um2 {
                    line += &format!(", {footprint:.0} um2 drawn in {} rows", mirror.folds);
                }
                (input, line)
            }
        })
        .collect();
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
    rank: Rank,
    output: Option<OutputContext>,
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
    search_mirror(kit, device, corners, counts, spec.rank, |stack, width, units| {
        let (_, cascode) = cascodes
            .iter()
            .find(|(input, _)| *input == units.0)
            .expect("sized above");
        mirror_at(
            kit,
            spec.role,
            spec.kind,
            device,
            corners,
            cascode,
            (stack, width),
            units,
            spec.currents,
            spec.output.as_ref(),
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
// current, the fit's reach and the cascode's input at the current limit, and
// the candidates are ranked by the footprint of their island fold.
pub fn size_output_mirror(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    limit_current_a: (f64, f64),
) -> Result<SizedMirror> {
    let counts: Vec<(usize, usize)> = (1..=OUTPUT_MIRROR_MULTIPLE_MAX)
        .map(|multiple| (MIRROR_RATIO * multiple, multiple))
        .collect();
    let spec = MirrorSpec {
        role: Role::OutputMirror,
        cascode_role: Role::OutputCascode,
        kind: MosKind::Pmos,
        cascode_current_a: CELL_CURRENT_MAX_A,
        currents: (CELL_CURRENT_MIN_A, CELL_CURRENT_LIMIT_A, OUTPUT_MIRROR_SIGMA_MAX),
        rank: Rank::Footprint,
        output: Some(OutputContext::new(kit, limit_current_a)?),
    };
    size_mirror(kit, device, corners, &spec, &counts)
}

// 1:1 in an even number of units a side, so that the row has a common
// centroid. The oscillator that draws it comes later, so its candidates are
// still ranked by gate area.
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
        rank: Rank::GateArea,
        output: None,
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

    fn output_scan(kit: &Kit, pmos: &DeviceFit, corners: &[Corner], stack: Stack) -> Vec<SizedMirror> {
        let cascode = size_cascode(kit, Role::OutputCascode, MosKind::Pmos, pmos, corners, 0.5e-6).unwrap();
        let context = OutputContext::new(kit, (12e-6, 30e-6)).unwrap();
        widths(kit)
            .into_iter()
            .map(|width| {
                mirror_at(
                    kit,
                    Role::OutputMirror,
                    MosKind::Pmos,
                    pmos,
                    corners,
                    &cascode,
                    (stack, width),
                    (20, 1),
                    (CELL_CURRENT_MIN_A, CELL_CURRENT_LIMIT_A, OUTPUT_MIRROR_SIGMA_MAX),
                    Some(&context),
                )
                .unwrap()
            })
            .collect()
    }

    fn margin(mirror: &SizedMirror, test: Test, corner: &str) -> Margin {
        mirror
            .headroom
            .iter()
            .find(|margin| margin.test == test && margin.corner == corner)
            .cloned()
            .unwrap()
    }

    // The output mirror's diode side runs out of room cold, where VSG is
    // highest and the rail lowest, and the discharge output hot, where VDSAT
    // is. At the edge of each test only that corner fails.
    #[test]
    fn headroom_just_past_the_bound_fails_at_one_corner_only() {
        let kit = kit("sky130");
        let fitted = kit_fitted("sky130");
        let corners = corners();
        let output = output_scan(&kit, &fitted.pmos, &corners, (20.0, 1));
        let (_, failing) = boundary(&output, Test::DiodeSideAtLimit);
        assert_eq!(failing, ["ss_cold"]);

        let nmos = &fitted.nmos;
        let cascode = size_cascode(&kit, Role::DischargeCascode, MosKind::Nmos, nmos, &corners, 100e-9).unwrap();
        let discharge: Vec<SizedMirror> = widths(&kit)
            .into_iter()
            .map(|width| {
                mirror_at(
                    &kit,
                    Role::DischargeMirror,
                    MosKind::Nmos,
                    nmos,
                    &corners,
                    &cascode,
                    ((20.0, 8), width),
                    (1, 1),
                    (DISCHARGE_CURRENT_A, DISCHARGE_CURRENT_A, DISCHARGE_MIRROR_SIGMA_MAX),
                    None,
                )
                .unwrap()
            })
            .collect();
        let (_, failing) = boundary(&discharge, Test::DischargeOutput);
        assert_eq!(failing, ["ff_hot"]);
    }

    // The tests at the CE limit take each corner's own rail. A margin just
    // under the bound on that rail is refused and names the rail.
    #[test]
    fn a_limit_margin_just_under_the_bound_on_a_corner_rail_is_refused() {
        let (_, fitted, sizing) = kit_sizing("sky130");
        let corners = corners();
        let mirror = &sizing.output_mirror;
        mirror.check().unwrap();
        for corner in &corners {
            for test in [Test::DiodeSideAtLimit, Test::OutputCascode, Test::CascodeBias] {
                let found = margin(mirror, test, &corner.name);
                assert_eq!(found.rail_v, corner.vdd, "{test:?}");
                let mut short = mirror.clone();
                for entry in short.headroom.iter_mut() {
                    if entry.test == test && entry.corner == corner.name {
                        entry.margin_v = HEADROOM_MARGIN_V - 1e-4;
                    }
                }
                let error = short.check().unwrap_err().to_string();
                assert!(
                    error.contains(test.label())
                        && error.contains(&format!("{} on a {} V rail", corner.name, corner.vdd)),
                    "{error}"
                );
            }
        }
        // the margin is the one the corner's rail gives, not 2.6 V's
        for corner in &corners {
            let unit = &mirror.unit;
            let fit = fitted.pmos.stack(&corner.name, unit.length_um, unit.series).unwrap();
            let width = unit.width_um * MIRROR_UNIT_FINGERS as f64;
            let at_limit = crate::sizing::operate(fit, fitted.pmos.cox_ff_um2, 1e-6, width, unit.length_um);
            let expected = diode_side_v(&at_limit, CELL_CURRENT_LIMIT_A, corner.vdd);
            let found = margin(mirror, Test::DiodeSideAtLimit, &corner.name).margin_v;
            assert!((found - expected).abs() < 1e-12, "{found} against {expected}");
        }
    }

    // A narrow unit whose diode side passes at 20 uA on the corners' rails
    // but would not on 2.6 V passes the limit tests, and the 10 uA test on
    // 2.6 V still refuses it.
    #[test]
    fn a_unit_that_fits_the_corner_rails_only_fails_the_low_rail_tests() {
        let kit = kit("sky130");
        let fitted = kit_fitted("sky130");
        let corners = corners();
        let scan = output_scan(&kit, &fitted.pmos, &corners, (20.0, 1));
        let largest = CELL_CURRENT_LIMIT_A / 20.0;
        let found = scan.iter().find(|mirror| {
            let limit_passes = mirror
                .headroom
                .iter()
                .filter(|m| m.test == Test::DiodeSideAtLimit)
                .all(|m| m.margin_v >= HEADROOM_MARGIN_V);
            let low_rail_fails = corners.iter().any(|corner| {
                let fit = fitted.pmos.stack(&corner.name, 20.0, 1).unwrap();
                let width = mirror.unit.width_um * MIRROR_UNIT_FINGERS as f64;
                let at_limit = crate::sizing::operate(fit, fitted.pmos.cox_ff_um2, largest, width, 20.0);
                diode_side_v(&at_limit, CELL_CURRENT_LIMIT_A, LOW_RAIL_V) < HEADROOM_MARGIN_V
            });
            limit_passes && low_rail_fails
        });
        let mirror = found.expect("a unit passes on the corners' rails and fails on 2.6 V");
        let only = |tests: &[Test]| -> Vec<Margin> {
            mirror
                .headroom
                .iter()
                .filter(|margin| tests.contains(&margin.test))
                .cloned()
                .collect()
        };
        check_margins("limit", &only(&[Test::DiodeSideAtLimit, Test::OutputCascode])).unwrap();
        let error = check_margins("read", &only(&[Test::DiodeSide]))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("diode side at 10 uA") && error.contains("on a 2.6 V rail"),
            "{error}"
        );
    }

    // A 2 x 20 um stack of narrow units has less gate area than the 20 um
    // unit of today's sizing but a larger island fold. Ranked by gate area
    // the stack wins, and ranked by footprint the single length does.
    #[test]
    fn the_search_ranks_by_footprint_not_gate_area() {
        let (kit, fitted, sizing) = kit_sizing("sky130");
        let corners = corners();
        let pmos = &fitted.pmos;
        let sized = &sizing.output_mirror;
        let mut stacked = sized.clone();
        stacked.unit.series = 2;
        stacked.unit.width_um = 4.3;
        stacked.follow = None;
        assert!(stacked.area_um2() < sized.area_um2());
        let pick_with = |rank: Rank, order: [Stack; 2]| {
            search_mirror(&kit, pmos, &corners, &[(20, 1)], rank, |stack, width, _| {
                let mut mirror = if stack == (20.0, 2) {
                    stacked.clone()
                } else {
                    sized.clone()
                };
                mirror.follow = None;
                let wanted = if stack == (20.0, 2) { 4.3 } else { sized.unit.width_um };
                if !order.contains(&stack) || width < wanted {
                    mirror.sigma_max = 0.0;
                }
                Ok(mirror)
            })
            .unwrap()
        };
        for order in [[(20.0, 1), (20.0, 2)], [(20.0, 2), (20.0, 1)]] {
            assert_eq!(pick_with(Rank::GateArea, order).unit.series, 2);
            let picked = pick_with(Rank::Footprint, order);
            assert_eq!(picked.unit.series, 1);
            let stacked_fold = island_fold(&kit, &stacked).unwrap().1;
            assert!(picked.footprint_um2.unwrap() < stacked_fold);
        }
    }

    #[test]
    fn a_kit_without_a_body_factor_is_refused() {
        let mut kit = kit("sky130");
        kit.devices.get_mut("pmos").unwrap().body_factor = None;
        let error = OutputContext::new(&kit, (12e-6, 30e-6)).unwrap_err().to_string();
        assert!(error.contains("no body_factor"), "{error}");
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
