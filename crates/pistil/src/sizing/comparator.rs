use super::device::SizedDevice;
use super::inputs::{COMPARATOR_FINGERS_MAX, COMPARATOR_TAIL_A, FINGER_WIDTH_MAX_UM, WEAK_INVERSION_DESIGN};
use super::limits::Corner;
use super::search::{fits_at, pick, single_lengths, widths, Candidate};
use super::Role;
use crate::fitted::{AcmFit, DeviceFit};
use crate::kit::{Kit, MosKind};
use crate::{bail, Result};

fn weak_everywhere(fits: &[&AcmFit], current_a: f64, width_total: f64, length: f64) -> bool {
    fits.iter()
        .all(|fit| current_a / fit.specific_current(width_total, length) <= WEAK_INVERSION_DESIGN)
}

// Smallest pair in weak inversion at every corner.
pub(super) fn size_comparator(
    kit: &Kit,
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
) -> Result<SizedDevice> {
    let current = COMPARATOR_TAIL_A / 2.0;
    let mut candidates = Vec::new();
    for length in single_lengths(device)? {
        let stack = (length, 1);
        let fits = fits_at(device, corners, stack)?;
        for fingers in (4..=COMPARATOR_FINGERS_MAX).step_by(4) {
            for width in widths(kit) {
                let total = width * fingers as f64;
                if weak_everywhere(&fits, current, total, stack.0) {
                    candidates.push(Candidate {
                        stack,
                        width_um: width,
                        count: fingers,
                        area_um2: total * stack.0,
                    });
                    break;
                }
            }
        }
    }
    let Some(best) = pick(&candidates) else {
        bail!(
            "{} ({}): no size up to {COMPARATOR_FINGERS_MAX} fingers of {FINGER_WIDTH_MAX_UM} um keeps if below {WEAK_INVERSION_DESIGN} at every corner",
            role.label(),
            kind.key()
        );
    };
    let sized = SizedDevice::new(
        role,
        kind,
        device,
        corners,
        best.width_um,
        best.stack,
        best.count,
        current,
    )?;
    sized.check_weak()?;
    Ok(sized)
}
