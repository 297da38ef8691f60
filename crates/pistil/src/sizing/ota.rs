use super::device::SizedDevice;
use super::headroom::{
    check_margins, check_poles, copy_under_mirror_v, ota_output_v, pair_over_loads_v, pair_tail_v, Margin, Test,
};
use super::inputs::{
    HEADROOM_MARGIN_V, LOAD_FINGERS_MAX, LOW_RAIL_V, MIRROR_INVERSION_MAX, OTA_BRANCH_A, PAIR_FINGERS_MAX, POLE_MIN_HZ,
    WEAK_INVERSION_DESIGN,
};
use super::limits::Corner;
use super::model::{current_variance, mirror_pole_hz, operate, Matched, Operating};
use super::search::{beta_constant, equivalent_length, finger_widths, fits_at, search_stacks, single_lengths};
use super::{Role, Stack};
use crate::fitted::{AcmFit, DeviceFit};
use crate::kit::{Kit, MosKind};
use crate::{bail, Result};

// One device of a matched pair in the OTA, at the branch current, with the
// current variance of the pair at each corner.
#[derive(Clone, Debug)]
struct Shape {
    stack: Stack,
    width_um: f64,
    fingers: usize,
    area_um2: f64,
    points: Vec<Operating>,
    variance: Vec<f64>,
}

fn shape(
    device: &DeviceFit,
    fits: &[&AcmFit],
    stack: Stack,
    width_um: f64,
    fingers: usize,
    abeta_pct_um: f64,
) -> Shape {
    let total = width_um * fingers as f64;
    let area_um2 = total * equivalent_length(stack);
    let points: Vec<Operating> = fits
        .iter()
        .map(|fit| operate(fit, device.cox_ff_um2, OTA_BRANCH_A, total, stack.0))
        .collect();
    let variance = points
        .iter()
        .map(|point| {
            current_variance(&Matched {
                gm_s: point.gm_s,
                current_a: OTA_BRANCH_A,
                area_um2,
                avt_mv_um: device.avt_mv_um,
                abeta_pct_um,
            })
        })
        .collect();
    Shape {
        stack,
        width_um,
        fingers,
        area_um2,
        points,
        variance,
    }
}

// The shapes that no smaller shape beats in variance at every corner.
fn front(mut shapes: Vec<Shape>) -> Vec<Shape> {
    shapes.sort_by(|a, b| {
        a.area_um2.total_cmp(&b.area_um2).then(
            a.variance
                .iter()
                .sum::<f64>()
                .total_cmp(&b.variance.iter().sum::<f64>()),
        )
    });
    let mut kept: Vec<Shape> = Vec::new();
    for shape in shapes {
        let beaten = kept
            .iter()
            .any(|other| other.variance.iter().zip(&shape.variance).all(|(a, b)| a <= b));
        if !beaten {
            kept.push(shape);
        }
    }
    kept
}

// Loads and mirrors of the OTA within the fit's reach, with their node's
// pole at POLE_MIN_HZ or more, at every corner.
fn ota_mirror_shapes(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    headroom: impl Fn(&Operating) -> f64,
) -> Result<Vec<Shape>> {
    let mut shapes = Vec::new();
    for stack in search_stacks(device, corners)? {
        let fits = fits_at(device, corners, stack)?;
        let beta = beta_constant(device, stack)?;
        for fingers in 1..=LOAD_FINGERS_MAX {
            for width in finger_widths(kit, fingers, 1) {
                let candidate = shape(device, &fits, stack, width, fingers, beta);
                let good = candidate.points.iter().all(|point| {
                    point.inversion <= MIRROR_INVERSION_MAX
                        && mirror_pole_hz(point) >= POLE_MIN_HZ
                        && headroom(point) >= HEADROOM_MARGIN_V
                });
                if good {
                    shapes.push(candidate);
                }
            }
        }
    }
    Ok(front(shapes))
}

struct PairShape {
    shape: Shape,
    weak: bool,
}

// Pair sides of one length and finger count, narrowest first.
fn pair_groups(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<Vec<Vec<PairShape>>> {
    let mut groups = Vec::new();
    for length in single_lengths(device)? {
        let stack = (length, 1);
        let fits = fits_at(device, corners, stack)?;
        for fingers in (4..=PAIR_FINGERS_MAX).step_by(4) {
            let group: Vec<PairShape> = finger_widths(kit, fingers, 4)
                .into_iter()
                .map(|width| {
                    let shape = shape(device, &fits, stack, width, fingers, device.abeta_pct_um);
                    let weak = shape.points.iter().all(|p| p.inversion <= WEAK_INVERSION_DESIGN);
                    PairShape { shape, weak }
                })
                .collect();
            groups.push(group);
        }
    }
    Ok(groups)
}

pub struct Ota {
    pub pair: SizedDevice,
    pub loads: SizedDevice,
    pub copies: SizedDevice,
    pub mirror: SizedDevice,
    pub headroom: Vec<Margin>,
}

fn ota_margins(pair: &[Operating], load: &[Operating], mirror: &[Operating]) -> Vec<Margin> {
    let mut margins = Vec::new();
    for ((pair, load), mirror) in pair.iter().zip(load).zip(mirror) {
        margins.push(Margin::new(
            Test::PairOverLoads,
            pair,
            LOW_RAIL_V,
            pair_over_loads_v(pair, load),
        ));
        margins.push(Margin::new(Test::PairTail, pair, LOW_RAIL_V, pair_tail_v(pair)));
        margins.push(Margin::new(Test::OtaOutput, mirror, LOW_RAIL_V, ota_output_v(mirror)));
        margins.push(Margin::new(
            Test::CopyUnderMirror,
            mirror,
            LOW_RAIL_V,
            copy_under_mirror_v(mirror, load),
        ));
    }
    margins
}

// The pair, the NMOS loads and copies (one size) and the PMOS mirror M9 M10
// of least total gate area that meet the offset target, the poles and the
// headroom at every corner. For one pair length and finger count, a wider
// pair has less offset but a lower VSG, so the search takes the narrowest
// width that meets the target and then widens only while the pair stays in
// saturation above its loads.
pub fn size_ota(kit: &Kit, nmos: &DeviceFit, pmos: &DeviceFit, corners: &[Corner], target_v: f64) -> Result<Ota> {
    let loads = ota_mirror_shapes(kit, nmos, corners, |_| f64::INFINITY)?;
    let mirrors = ota_mirror_shapes(kit, pmos, corners, ota_output_v)?;
    for (shapes, what) in [(&loads, "NMOS load"), (&mirrors, "PMOS mirror M9 M10")] {
        if shapes.is_empty() {
            bail!(
                "no {what} of the fitted stacks keeps if at most {MIRROR_INVERSION_MAX} and its pole at {:.0} kHz or more at every corner",
                POLE_MIN_HZ * 1e-3
            );
        }
    }
    let groups = pair_groups(kit, pmos, corners)?;
    let target = target_v.powi(2);
    let count = corners.len();

    let mut best: Option<(f64, usize, usize, usize, usize)> = None;
    for (load_index, load) in loads.iter().enumerate() {
        for (mirror_index, mirror) in mirrors.iter().enumerate() {
            let fixed = 4.0 * load.area_um2 + 2.0 * mirror.area_um2;
            if best.is_some_and(|(area, ..)| fixed >= area) {
                continue;
            }
            let stacked =
                (0..count).all(|c| copy_under_mirror_v(&mirror.points[c], &load.points[c]) >= HEADROOM_MARGIN_V);
            if !stacked {
                continue;
            }
            let others: Vec<f64> = (0..count)
                .map(|c| 2.0 * load.variance[c] + mirror.variance[c])
                .collect();
            let meets = |side: &PairShape| {
                side.weak
                    && (0..count)
                        .all(|c| (others[c] + side.shape.variance[c]) / side.shape.points[c].gm_s.powi(2) <= target)
            };
            for (group_index, group) in groups.iter().enumerate() {
                let start = group.partition_point(|side| !meets(side));
                for (side_index, side) in group.iter().enumerate().skip(start) {
                    let area = fixed + 2.0 * side.shape.area_um2;
                    if best.is_some_and(|(least, ..)| area >= least) {
                        break;
                    }
                    let over = (0..count)
                        .all(|c| pair_over_loads_v(&side.shape.points[c], &load.points[c]) >= HEADROOM_MARGIN_V);
                    if !over {
                        break;
                    }
                    if side.shape.points.iter().all(|p| pair_tail_v(p) >= HEADROOM_MARGIN_V) {
                        best = Some((area, load_index, mirror_index, group_index, side_index));
                        break;
                    }
                }
            }
        }
    }

    let Some((_, load_index, mirror_index, group_index, side_index)) = best else {
        bail!(
            "no OTA pair meets the offset target of {:.2} mV in weak inversion and in saturation above loads whose poles and headroom hold at every corner",
            target_v * 1e3
        );
    };
    let (load, mirror) = (&loads[load_index], &mirrors[mirror_index]);
    let side = &groups[group_index][side_index].shape;
    let sized = |role, kind, fit, shape: &Shape| {
        SizedDevice::new(
            role,
            kind,
            fit,
            corners,
            shape.width_um,
            shape.stack,
            shape.fingers,
            OTA_BRANCH_A,
        )
    };
    let pair = sized(Role::Pair, MosKind::Pmos, pmos, side)?;
    pair.check_weak()?;
    let ota = Ota {
        loads: sized(Role::Loads, MosKind::Nmos, nmos, load)?,
        copies: sized(Role::Copies, MosKind::Nmos, nmos, load)?,
        mirror: sized(Role::Mirror, MosKind::Pmos, pmos, mirror)?,
        headroom: ota_margins(&side.points, &load.points, &mirror.points),
        pair,
    };
    for device in [&ota.loads, &ota.mirror] {
        device.check_fitted_range()?;
        check_poles(device.role.label(), &device.poles())?;
    }
    check_margins("OTA", &ota.headroom)?;
    Ok(ota)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn front_keeps_only_shapes_that_no_smaller_one_beats() {
        let shape = |area_um2: f64, variance: [f64; 2]| Shape {
            stack: (20.0, 1),
            width_um: 1.0,
            fingers: 1,
            area_um2,
            points: Vec::new(),
            variance: variance.to_vec(),
        };
        let mut shapes = vec![
            shape(10.0, [4.0, 4.0]),
            shape(20.0, [3.0, 5.0]),
            shape(30.0, [4.0, 4.5]),
            shape(40.0, [1.0, 1.0]),
        ];
        let kept = |shapes: Vec<Shape>| -> Vec<f64> { front(shapes).iter().map(|s| s.area_um2).collect() };
        assert_eq!(kept(shapes.clone()), [10.0, 20.0, 40.0]);
        shapes.reverse();
        assert_eq!(kept(shapes), [10.0, 20.0, 40.0]);
    }
}
