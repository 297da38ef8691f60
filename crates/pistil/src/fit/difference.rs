use super::{KINDS, SIGNIFICANT_DIGITS};
use crate::fitted::Fitted;

fn close(computed: f64, written: f64) -> bool {
    if computed == 0.0 {
        return written == 0.0;
    }
    let unit = 10f64.powi(computed.abs().log10().floor() as i32 - (SIGNIFICANT_DIGITS as i32 - 1));
    (computed - written).abs() <= 0.5 * unit * (1.0 + 1e-9) + 1e-12 * computed.abs()
}

// The first of (name, computed, written) off by more than its rounding.
fn first_off(place: &str, values: &[(&str, f64, f64)]) -> Option<String> {
    values
        .iter()
        .find(|(_, computed, written)| !close(*computed, *written))
        .map(|(name, computed, written)| format!("{place}{name} is {written}, the regression gives {computed:.6}"))
}

// The first value of `written` that differs from the unrounded regression by
// more than its rounding, named by its place in the file.
pub fn first_difference(computed: &Fitted, written: &Fitted) -> Option<String> {
    for kind in KINDS {
        let (c, w) = (computed.device(kind), written.device(kind));
        let key = kind.key();
        if c.model != w.model {
            return Some(format!("{key}.model is {}, the kit names {}", w.model, c.model));
        }
        let values = [
            ("vds_v", c.vds_v, w.vds_v),
            ("avt_mv_um", c.avt_mv_um, w.avt_mv_um),
            ("abeta_pct_um", c.abeta_pct_um, w.abeta_pct_um),
            ("cox_ff_um2", c.cox_ff_um2, w.cox_ff_um2),
        ];
        if let Some(message) = first_off(&format!("{key}."), &values) {
            return Some(message);
        }
        if c.mismatch_areas_um2 != w.mismatch_areas_um2 {
            return Some(format!(
                "{key}.mismatch_areas_um2 is {:?}, the data hold {:?}",
                w.mismatch_areas_um2, c.mismatch_areas_um2
            ));
        }
        if c.mismatch_samples != w.mismatch_samples {
            return Some(format!(
                "{key}.mismatch_samples is {}, the data hold {}",
                w.mismatch_samples, c.mismatch_samples
            ));
        }
        if c.acm.len() != w.acm.len() {
            return Some(format!(
                "{key}.acm has {} entries, the data give {}",
                w.acm.len(),
                c.acm.len()
            ));
        }
        for (index, (a, b)) in c.acm.iter().zip(&w.acm).enumerate() {
            let place = format!(
                "{key}.acm[{index}] ({} L = {} x {} um)",
                a.corner, a.series, a.length_um
            );
            if a.corner != b.corner {
                return Some(format!("{place} corner is {}", b.corner));
            }
            if a.series != b.series {
                return Some(format!("{place} series is {}", b.series));
            }
            let values = [
                ("temp", a.temp, b.temp),
                ("width_um", a.width_um, b.width_um),
                ("length_um", a.length_um, b.length_um),
                ("isq_na", a.isq_na, b.isq_na),
                ("slope", a.slope, b.slope),
                ("vt0_v", a.vt0_v, b.vt0_v),
                ("residual_mv", a.residual_mv, b.residual_mv),
            ];
            if let Some(message) = first_off(&format!("{place} "), &values) {
                return Some(message);
            }
        }
        if c.stack_mismatch.len() != w.stack_mismatch.len() {
            return Some(format!(
                "{key}.stack_mismatch has {} entries, the data give {}",
                w.stack_mismatch.len(),
                c.stack_mismatch.len()
            ));
        }
        for (index, (a, b)) in c.stack_mismatch.iter().zip(&w.stack_mismatch).enumerate() {
            let place = format!(
                "{key}.stack_mismatch[{index}] (W = {} um L = {} x {} um)",
                a.width_um, a.series, a.length_um
            );
            if a.series != b.series {
                return Some(format!("{place} series is {}", b.series));
            }
            if a.samples != b.samples {
                return Some(format!("{place} samples is {}, the data hold {}", b.samples, a.samples));
            }
            let values = [
                ("length_um", a.length_um, b.length_um),
                ("width_um", a.width_um, b.width_um),
                ("area_um2", a.area_um2, b.area_um2),
                ("sigma_vt_mv", a.sigma_vt_mv, b.sigma_vt_mv),
                ("sigma_beta_pct", a.sigma_beta_pct, b.sigma_beta_pct),
                ("predicted_vt_mv", a.predicted_vt_mv, b.predicted_vt_mv),
                ("predicted_beta_pct", a.predicted_beta_pct, b.predicted_beta_pct),
            ];
            if let Some(message) = first_off(&format!("{place} "), &values) {
                return Some(message);
            }
        }
    }
    None
}
