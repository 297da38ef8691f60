use super::{device_cox, pelgrom, stack_spreads, Data, PairSample, Paths, StackPair, KINDS, SIGNIFICANT_DIGITS, VDS_V};
use crate::fitted::{AcmFit, DeviceFit, Fitted, StackMismatch};
use crate::kit::Kit;
use crate::{bail, Error, Result};

pub fn round_significant(value: f64, digits: usize) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    format!("{:.*e}", digits - 1, value).parse().unwrap()
}

fn rounded_fit(fit: AcmFit) -> AcmFit {
    let round = |v| round_significant(v, SIGNIFICANT_DIGITS);
    AcmFit {
        isq_na: round(fit.isq_na),
        slope: round(fit.slope),
        vt0_v: round(fit.vt0_v),
        residual_mv: round(fit.residual_mv),
        ..fit
    }
}

// The regressions on the CSV files, unrounded.
pub fn regress(kit: &Kit, data: &Data) -> Result<Fitted> {
    let mut devices = Vec::new();
    for kind in KINDS {
        let mut acm = Vec::new();
        for sweep in data.sweeps.iter().filter(|s| s.device == kind) {
            acm.extend(sweep.fits()?);
        }
        if acm.is_empty() {
            bail!("the sweeps hold no {} curve", kind.key());
        }
        let own: Vec<&PairSample> = data.pairs.iter().filter(|s| s.device == kind).collect();
        let spread = pelgrom(&own).map_err(|e| Error::new(format!("{}: {e}", kind.key())))?;
        let counts: Vec<usize> = spread.areas.iter().map(|a| a.samples).collect();
        if counts.iter().any(|c| *c != counts[0]) {
            bail!("{}: the gate areas hold unequal sample counts {counts:?}", kind.key());
        }
        let stacks: Vec<&StackPair> = data.stack_pairs.iter().filter(|s| s.device == kind).collect();
        let stack_mismatch = stack_spreads(&stacks, spread.avt_mv_um, spread.abeta_pct_um)
            .map_err(|e| Error::new(format!("{}: {e}", kind.key())))?;
        let cox_ff_um2 = device_cox(&data.capacitances, kind)?;
        devices.push(DeviceFit {
            model: kit.device(kind).model.clone(),
            vds_v: VDS_V,
            avt_mv_um: spread.avt_mv_um,
            abeta_pct_um: spread.abeta_pct_um,
            mismatch_areas_um2: spread.areas.iter().map(|a| a.area_um2).collect(),
            mismatch_samples: counts[0],
            cox_ff_um2,
            acm,
            stack_mismatch,
        });
    }
    let pmos = devices.pop().unwrap();
    let nmos = devices.pop().unwrap();
    Ok(Fitted { nmos, pmos })
}

pub fn rounded(fitted: &Fitted) -> Fitted {
    let round = |v| round_significant(v, SIGNIFICANT_DIGITS);
    let device = |d: &DeviceFit| DeviceFit {
        avt_mv_um: round(d.avt_mv_um),
        abeta_pct_um: round(d.abeta_pct_um),
        cox_ff_um2: round(d.cox_ff_um2),
        acm: d.acm.iter().cloned().map(rounded_fit).collect(),
        stack_mismatch: d
            .stack_mismatch
            .iter()
            .map(|m| StackMismatch {
                area_um2: round(m.area_um2),
                sigma_vt_mv: round(m.sigma_vt_mv),
                sigma_beta_pct: round(m.sigma_beta_pct),
                predicted_vt_mv: round(m.predicted_vt_mv),
                predicted_beta_pct: round(m.predicted_beta_pct),
                ..m.clone()
            })
            .collect(),
        ..d.clone()
    };
    Fitted {
        nmos: device(&fitted.nmos),
        pmos: device(&fitted.pmos),
    }
}

pub fn fitted_text(kit: &str, fitted: &Fitted, paths: &Paths) -> Result<String> {
    let body = toml::to_string(&rounded(fitted))
        .map_err(|e| Error::new(format!("cannot write the fitted constants ({e})")))?;
    Ok(format!(
        "# Written by pistil-gen fit --kit {kit} from {}.\n{body}",
        paths.sources()
    ))
}
