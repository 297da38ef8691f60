use super::inputs::{FINGER_WIDTH_MAX_UM, NOMINAL_CORNER, SEARCH_SERIES, WIDTH_STEP_UM};
use super::limits::Corner;
use super::Stack;
use crate::fitted::{AcmFit, DeviceFit};
use crate::geometry::{nm, um, Nm};
use crate::kit::Kit;
use crate::{bail, Result};

pub fn stack_label(length_um: f64, series: usize) -> String {
    match series {
        1 => format!("{length_um:.1}"),
        _ => format!("{series} x {length_um:.1}"),
    }
}

pub(super) fn equivalent_length((length_um, series): Stack) -> f64 {
    length_um * series as f64
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub(super) struct Candidate {
    pub(super) stack: Stack,
    pub(super) width_um: f64,
    pub(super) count: usize,
    pub(super) area_um2: f64,
}

// Finger widths from the kit's minimum up to FINGER_WIDTH_MAX_UM, on
// WIDTH_STEP_UM above the minimum.
pub(super) fn widths(kit: &Kit) -> Vec<f64> {
    let minimum: Nm = kit.rules.gate_width_min;
    let step = nm(WIDTH_STEP_UM);
    let mut values = vec![minimum];
    let mut width = (minimum / step + 1) * step;
    while width <= nm(FINGER_WIDTH_MAX_UM) {
        values.push(width);
        width += step;
    }
    values.into_iter().map(um).collect()
}

// Finger widths whose total over `fingers` fingers cannot be drawn in
// `fingers - step` fingers, so that each total width is tried once.
pub(super) fn finger_widths(kit: &Kit, fingers: usize, step: usize) -> Vec<f64> {
    let fewer = (fingers - step) as f64 * FINGER_WIDTH_MAX_UM;
    widths(kit)
        .into_iter()
        .filter(|width| fingers == step || width * fingers as f64 > fewer + 1e-9)
        .collect()
}

// The least area, then the fewest fingers or units, then the longest.
pub(super) fn pick(candidates: &[Candidate]) -> Option<Candidate> {
    candidates.iter().copied().min_by(|a, b| {
        a.area_um2
            .total_cmp(&b.area_um2)
            .then(a.count.cmp(&b.count))
            .then(equivalent_length(b.stack).total_cmp(&equivalent_length(a.stack)))
    })
}

// A fit made at another temperature than the limits now give would size
// with the wrong UT, so it is refused until the kit is fitted again.
pub(super) fn same_temperature(fit: &AcmFit, corner: &Corner) -> Result<()> {
    if (fit.temp - corner.temp).abs() > 1e-6 {
        bail!(
            "{} was fitted at {} C at corner {}, where the limits give {} C; run pistil-gen fit again",
            fit.corner,
            fit.temp,
            corner.name,
            corner.temp
        );
    }
    Ok(())
}

pub(super) fn fits_at<'a>(
    device: &'a DeviceFit,
    corners: &[Corner],
    (length, series): Stack,
) -> Result<Vec<&'a AcmFit>> {
    corners
        .iter()
        .map(|corner| {
            let fit = device.stack(&corner.name, length, series)?;
            same_temperature(fit, corner)?;
            Ok(fit)
        })
        .collect()
}

pub(super) fn single_lengths(device: &DeviceFit) -> Result<Vec<f64>> {
    let lengths = device.lengths(NOMINAL_CORNER);
    if lengths.is_empty() {
        bail!("{} has no ACM fit at corner {NOMINAL_CORNER}", device.model);
    }
    Ok(lengths)
}

// The fit's stack pairs show a beta term several times what Abeta gives at
// their area, as the units of a stack share the current unequally away
// from weak inversion. A stack therefore takes the larger of the two, read
// from the shortest measured stack of at least its series count.
pub fn beta_constant(device: &DeviceFit, (length_um, series): Stack) -> Result<f64> {
    if series == 1 {
        return Ok(device.abeta_pct_um);
    }
    let Some(entry) = device
        .stack_mismatch
        .iter()
        .filter(|entry| entry.series >= series && (entry.length_um - length_um).abs() < 1e-3)
        .min_by_key(|entry| entry.series)
    else {
        bail!(
            "{} has no stack mismatch of {series} or more units of {length_um} um, which the sizing reads for a stack of {}; run pistil-gen fit again",
            device.model,
            stack_label(length_um, series)
        );
    };
    let measured = entry.sigma_beta_pct / 2f64.sqrt() * entry.area_um2.sqrt();
    Ok(device.abeta_pct_um.max(measured))
}

// Every single length of the fit and stacks of SEARCH_SERIES units of the
// longest. A stack that the fit lacks at any corner stops the sizing.
pub fn search_stacks(device: &DeviceFit, corners: &[Corner]) -> Result<Vec<Stack>> {
    let singles = single_lengths(device)?;
    let longest = *singles.last().expect("not empty");
    let mut stacks: Vec<Stack> = singles.iter().map(|&length| (length, 1)).collect();
    stacks.extend(SEARCH_SERIES.iter().map(|&series| (longest, series)));
    for &(length, series) in &stacks {
        for corner in corners {
            if device.stack(&corner.name, length, series).is_err() {
                bail!(
                    "{} has no fit of {} um at corner {}, which the least-area search needs; run pistil-gen fit again",
                    device.model,
                    stack_label(length, series),
                    corner.name
                );
            }
        }
    }
    Ok(stacks)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::size;
    use crate::sizing::testing::{corners, fixture, kit, limits};

    #[test]
    fn pick_takes_the_least_area_in_both_orders() {
        let candidate = |length_um, series, count, area_um2| Candidate {
            stack: (length_um, series),
            width_um: 1.0,
            count,
            area_um2,
        };
        let mut two = vec![candidate(20.0, 8, 2, 160.0), candidate(20.0, 1, 2, 159.0)];
        assert_eq!(pick(&two), Some(candidate(20.0, 1, 2, 159.0)));
        two.reverse();
        assert_eq!(pick(&two), Some(candidate(20.0, 1, 2, 159.0)));

        // equal areas go to fewer units, then to the longer stack
        let mut level = vec![
            candidate(20.0, 1, 4, 100.0),
            candidate(20.0, 2, 2, 100.0),
            candidate(20.0, 4, 2, 100.0),
        ];
        assert_eq!(pick(&level), Some(candidate(20.0, 4, 2, 100.0)));
        level.reverse();
        assert_eq!(pick(&level), Some(candidate(20.0, 4, 2, 100.0)));
        assert_eq!(pick(&[]), None);
    }

    #[test]
    fn a_fitted_file_without_a_searched_stack_stops_with_one_line() {
        let fitted = fixture("sky130");
        let error = search_stacks(&fitted.nmos, &corners()).unwrap_err().to_string();
        assert!(!error.contains('\n'), "{error}");
        assert!(
            error.contains(" x 20.0 um at corner tt") && error.contains("fit again"),
            "{error}"
        );
        let error = size(&kit("sky130"), &fitted, &limits()).unwrap_err().to_string();
        assert!(error.contains("least-area search needs"), "{error}");
    }
}
