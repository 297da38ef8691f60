use crate::kit::MosKind;
use crate::{bail, Error, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333_262e-5;

pub fn thermal_voltage(temp_c: f64) -> f64 {
    BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
}

// ACM

// Pinch-off voltage over UT at an inversion level, with sqrt(1 + if) - 1
// written as if / (sqrt(1 + if) + 1) to keep it exact in weak inversion.
pub fn pinch_off(inversion: f64) -> f64 {
    let root = (1.0 + inversion).sqrt();
    root - 2.0 + (inversion / (root + 1.0)).ln()
}

pub fn gm_over_id(slope: f64, thermal_voltage: f64, inversion: f64) -> f64 {
    2.0 / (slope * thermal_voltage * (1.0 + (1.0 + inversion).sqrt()))
}

// PMOS figures are magnitudes, so VT0, VGS and ID are positive for both kinds.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AcmFit {
    pub corner: String,
    pub temp: f64,
    pub width_um: f64,
    pub length_um: f64,
    // Units of length_um in series, so that IS = ISQ W / (series L).
    #[serde(default = "single")]
    pub series: usize,
    pub isq_na: f64,
    pub slope: f64,
    pub vt0_v: f64,
    pub residual_mv: f64,
}

fn single() -> usize {
    1
}

impl AcmFit {
    pub fn thermal_voltage(&self) -> f64 {
        thermal_voltage(self.temp)
    }

    pub fn gm_over_id(&self, inversion: f64) -> f64 {
        gm_over_id(self.slope, self.thermal_voltage(), inversion)
    }

    // Saturation, source on bulk.
    pub fn gate_voltage(&self, inversion: f64) -> f64 {
        self.vt0_v + self.slope * self.thermal_voltage() * pinch_off(inversion)
    }

    // IS of a device of this fit's stack, with length_um the unit length.
    pub fn specific_current(&self, width_um: f64, length_um: f64) -> f64 {
        self.isq_na * 1e-9 * width_um / (length_um * self.series as f64)
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceFit {
    pub model: String,
    pub vds_v: f64,
    pub avt_mv_um: f64,
    pub abeta_pct_um: f64,
    pub mismatch_areas_um2: Vec<f64>,
    pub mismatch_samples: usize,
    pub cox_ff_um2: f64,
    pub acm: Vec<AcmFit>,
    #[serde(default)]
    pub stack_mismatch: Vec<StackMismatch>,
}

// Pair figures of a stack of `series` units of `length_um`, at `width_um`,
// beside what the fitted AVT and Abeta give at the same gate area. They check
// the constants on stacks and do not enter the regression.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StackMismatch {
    pub length_um: f64,
    pub series: usize,
    pub width_um: f64,
    pub area_um2: f64,
    pub samples: usize,
    pub sigma_vt_mv: f64,
    pub sigma_beta_pct: f64,
    pub predicted_vt_mv: f64,
    pub predicted_beta_pct: f64,
}

// Pair sigmas, in mV and %, that per-device constants give at a gate area.
pub fn pair_sigma(constant: f64, area_um2: f64) -> f64 {
    2f64.sqrt() * constant / area_um2.sqrt()
}

impl DeviceFit {
    pub fn lengths(&self, corner: &str) -> Vec<f64> {
        let mut lengths: Vec<f64> = self
            .acm
            .iter()
            .filter(|fit| fit.corner == corner && fit.series == 1)
            .map(|fit| fit.length_um)
            .collect();
        lengths.sort_by(f64::total_cmp);
        lengths
    }

    // Unit length and units in series of every fit at a corner, single
    // devices first.
    pub fn stacks(&self, corner: &str) -> Vec<(f64, usize)> {
        let mut stacks: Vec<(f64, usize)> = self
            .acm
            .iter()
            .filter(|fit| fit.corner == corner)
            .map(|fit| (fit.length_um, fit.series))
            .collect();
        stacks.sort_by(|a, b| a.1.cmp(&b.1).then(a.0.total_cmp(&b.0)));
        stacks
    }

    pub fn acm(&self, corner: &str, length_um: f64) -> Result<&AcmFit> {
        self.stack(corner, length_um, 1)
    }

    pub fn stack(&self, corner: &str, length_um: f64, series: usize) -> Result<&AcmFit> {
        self.acm
            .iter()
            .find(|fit| fit.corner == corner && fit.series == series && (fit.length_um - length_um).abs() < 1e-3)
            .ok_or_else(|| {
                Error::new(format!(
                    "{} was not fitted at L = {series} x {length_um} um at corner {corner} (fitted {:?})",
                    self.model,
                    self.stacks(corner)
                ))
            })
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Fitted {
    pub nmos: DeviceFit,
    pub pmos: DeviceFit,
}

impl Fitted {
    pub fn device(&self, kind: MosKind) -> &DeviceFit {
        match kind {
            MosKind::Nmos => &self.nmos,
            MosKind::Pmos => &self.pmos,
        }
    }

    pub fn parse(text: &str, origin: &str) -> Result<Fitted> {
        let fitted: Fitted = toml::from_str(text).map_err(|e| {
            let place = e.span().map(|span| {
                let line = text[..span.start].matches('\n').count();
                let shown = text.lines().nth(line).unwrap_or("").trim();
                format!(" at line {} ({shown})", line + 1)
            });
            Error::new(format!(
                "{origin} does not parse{}: {}",
                place.unwrap_or_default(),
                e.message()
            ))
        })?;
        for kind in [MosKind::Nmos, MosKind::Pmos] {
            let device = fitted.device(kind);
            if device.acm.is_empty() {
                bail!("{origin}: {} has no ACM fit", kind.key());
            }
            let positive = [device.vds_v, device.avt_mv_um, device.cox_ff_um2].into_iter().chain(
                device
                    .acm
                    .iter()
                    .flat_map(|fit| [fit.isq_na, fit.slope, fit.width_um, fit.length_um, fit.series as f64]),
            );
            if positive.into_iter().any(|value| !(value > 0.0 && value.is_finite())) {
                bail!(
                    "{origin}: {} holds a value that is zero, negative or not a number",
                    kind.key()
                );
            }
            if !(device.abeta_pct_um >= 0.0) {
                bail!("{origin}: {} has a negative or missing abeta_pct_um", kind.key());
            }
            for (index, entry) in device.stack_mismatch.iter().enumerate() {
                let place = format!("{origin}: {}.stack_mismatch[{index}]", kind.key());
                let positive = [
                    entry.length_um,
                    entry.width_um,
                    entry.area_um2,
                    entry.sigma_vt_mv,
                    entry.sigma_beta_pct,
                    entry.predicted_vt_mv,
                ];
                if positive.into_iter().any(|value| !(value > 0.0 && value.is_finite()))
                    || !(entry.predicted_beta_pct >= 0.0 && entry.predicted_beta_pct.is_finite())
                {
                    bail!("{place} holds a value that is zero, negative or not a number");
                }
                if entry.series < 2 {
                    bail!("{place} has {} units in series, not a stack", entry.series);
                }
                if entry.samples < 10 {
                    bail!("{place} has {} samples, fewer than 10", entry.samples);
                }
                let area = entry.width_um * entry.length_um * entry.series as f64;
                if (entry.area_um2 / area - 1.0).abs() > 1e-3 {
                    bail!(
                        "{place} gives area_um2 = {}, and W x {} x L is {area}",
                        entry.area_um2,
                        entry.series
                    );
                }
            }
        }
        Ok(fitted)
    }

    pub fn load(kits_root: &Path, kit: &str) -> Result<Fitted> {
        let path = kits_root.join(kit).join("fitted.toml");
        let text = std::fs::read_to_string(&path).map_err(|e| {
            Error::new(format!(
                "kit {kit}: cannot read {} ({e}); run pistil-gen fit --kit {kit}",
                path.display()
            ))
        })?;
        Fitted::parse(&text, &path.display().to_string())
    }
}
