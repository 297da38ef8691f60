use super::inputs::{DUMMIES, MIRROR_INVERSION_MAX, NOMINAL_CORNER, WEAK_INVERSION_MAX};
use super::limits::Corner;
use super::model::{mirror_pole_hz, operate, Matched, Operating};
use super::search::{beta_constant, same_temperature, stack_label};
use super::Role;
use crate::cell::Cell;
use crate::fitted::DeviceFit;
use crate::geometry::nm;
use crate::kit::{Kit, MosKind};
use crate::primitives::association::Association;
use crate::primitives::diff_pair::DiffPair;
use crate::primitives::mos::Mos;
use crate::{bail, Error, Result};

// W and L of one finger, as in 0.76/2 x 20.0.
pub fn device_size(device: &SizedDevice) -> String {
    format!("{}/{}", device.width_um, stack_label(device.length_um, device.series))
}

// One device at its current, with the nominal corner's figures at the top
// level and every corner's in `corners`. A device of `series` units of
// `length_um` is an Association of `fingers` columns.
#[derive(Clone, Debug, PartialEq)]
pub struct SizedDevice {
    pub role: Role,
    pub kind: MosKind,
    pub width_um: f64,
    pub length_um: f64,
    pub series: usize,
    pub fingers: usize,
    pub current_a: f64,
    pub inversion: f64,
    pub gm_over_id: f64,
    pub gm_s: f64,
    pub vgs_v: f64,
    pub vdsat_v: f64,
    pub abeta_pct_um: f64,
    pub corners: Vec<Operating>,
}

impl SizedDevice {
    #[allow(clippy::too_many_arguments)]
    pub fn new(
        role: Role,
        kind: MosKind,
        device: &DeviceFit,
        corners: &[Corner],
        width_um: f64,
        (length_um, series): (f64, usize),
        fingers: usize,
        current_a: f64,
    ) -> Result<SizedDevice> {
        let total_width = width_um * fingers as f64;
        let mut points = Vec::new();
        for corner in corners {
            let fit = device.stack(&corner.name, length_um, series)?;
            same_temperature(fit, corner)?;
            points.push(operate(fit, device.cox_ff_um2, current_a, total_width, length_um));
        }
        let nominal = points
            .iter()
            .find(|point| point.corner == NOMINAL_CORNER)
            .cloned()
            .ok_or_else(|| Error::new(format!("no corner {NOMINAL_CORNER} among the corners")))?;
        Ok(SizedDevice {
            role,
            kind,
            width_um,
            length_um,
            series,
            fingers,
            current_a,
            inversion: nominal.inversion,
            gm_over_id: nominal.gm_over_id,
            gm_s: nominal.gm_s,
            vgs_v: nominal.vgs_v,
            vdsat_v: nominal.vdsat_v,
            abeta_pct_um: beta_constant(device, (length_um, series))?,
            corners: points,
        })
    }

    pub fn area_um2(&self) -> f64 {
        (self.series * self.fingers) as f64 * self.width_um * self.length_um
    }

    pub fn length_label(&self) -> String {
        stack_label(self.length_um, self.series)
    }

    pub fn inversion_range(&self) -> (f64, f64) {
        let values = self.corners.iter().map(|point| point.inversion);
        let low = values.clone().fold(f64::INFINITY, f64::min);
        let high = values.fold(f64::NEG_INFINITY, f64::max);
        (low, high)
    }

    pub fn at(&self, corner: &str) -> &Operating {
        self.corners
            .iter()
            .find(|point| point.corner == corner)
            .expect("every device is evaluated at every corner")
    }

    pub(super) fn matched(&self, corner: &str, device: &DeviceFit) -> Matched {
        Matched {
            gm_s: self.at(corner).gm_s,
            current_a: self.current_a,
            area_um2: self.area_um2(),
            avt_mv_um: device.avt_mv_um,
            abeta_pct_um: self.abeta_pct_um,
        }
    }

    // Poles of the node that this device and its copy share.
    pub fn poles(&self) -> Vec<(String, f64)> {
        self.corners
            .iter()
            .map(|point| (point.corner.clone(), mirror_pole_hz(point)))
            .collect()
    }

    fn describe(&self) -> String {
        format!(
            "{} ({}, {} x {} um / {} um)",
            self.role.label(),
            self.kind.key(),
            self.fingers,
            self.width_um,
            self.length_label()
        )
    }

    // Weak inversion at every corner.
    pub fn check_weak(&self) -> Result<()> {
        for point in &self.corners {
            if !(point.inversion < WEAK_INVERSION_MAX) {
                bail!(
                    "{}: if {:.3} at {} is not below {WEAK_INVERSION_MAX}, so it is not in weak inversion",
                    self.describe(),
                    point.inversion,
                    point.corner
                );
            }
        }
        Ok(())
    }

    // Within the fit's reach at every corner.
    pub fn check_fitted_range(&self) -> Result<()> {
        for point in &self.corners {
            if !(point.inversion <= MIRROR_INVERSION_MAX) {
                bail!(
                    "{}: if {:.1} at {} is over {MIRROR_INVERSION_MAX}, beyond the fit's reach",
                    self.describe(),
                    point.inversion,
                    point.corner
                );
            }
        }
        Ok(())
    }

    pub fn mos(&self) -> Result<Mos> {
        if self.series != 1 {
            bail!("{} is a stack and is drawn as an Association", self.describe());
        }
        Ok(Mos {
            kind: self.kind,
            width: nm(self.width_um),
            length: nm(self.length_um),
            fingers: self.fingers,
        })
    }

    pub fn association(&self) -> Association {
        Association {
            kind: self.kind,
            parallel: self.fingers,
            series: self.series,
            width: nm(self.width_um),
            length: nm(self.length_um),
            dummies: DUMMIES,
            folds: 1,
        }
    }

    // A single device as a Mos, a stack as an Association.
    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        match self.series {
            1 => self.mos()?.cell(kit, name),
            _ => self.association().cell(kit, name),
        }
    }

    // The DiffPair whose sides are this device. A side of 4k fingers is 2k
    // units of two fingers, which the pair splits over its two rows.
    pub fn diff_pair(&self) -> Result<DiffPair> {
        if self.series != 1 {
            bail!("{}: a DiffPair has no series units", self.describe());
        }
        if self.fingers % 4 != 0 {
            bail!(
                "{}: {} fingers a side do not make an even number of two-finger units",
                self.role.label(),
                self.fingers
            );
        }
        Ok(DiffPair {
            kind: self.kind,
            width: nm(self.width_um),
            length: nm(self.length_um),
            units: self.fingers / 2,
            dummies: DUMMIES,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::testing::{corners, fixture};
    use crate::sizing::OTA_BRANCH_A;

    // A PMOS of the fixture's tt fit at L 20 um, sized so that its if at tt
    // is `inversion`. Other corners scale with their ISQ.
    fn pair_at(inversion: f64) -> SizedDevice {
        let fitted = fixture("sky130");
        let fit = fitted.pmos.acm("tt", 20.0).unwrap();
        let width = OTA_BRANCH_A / inversion / (fit.isq_na * 1e-9) * 20.0;
        SizedDevice::new(
            Role::Pair,
            MosKind::Pmos,
            &fitted.pmos,
            &corners()[..1],
            width,
            (20.0, 1),
            1,
            OTA_BRANCH_A,
        )
        .unwrap()
    }

    #[test]
    fn pair_just_past_weak_inversion_is_refused() {
        let inside = pair_at(0.999);
        assert!(inside.check_weak().is_ok(), "{:?}", inside.check_weak());
        let past = pair_at(1.001);
        let error = past.check_weak().unwrap_err().to_string();
        assert!(
            error.contains("pair M1 M2") && error.contains("tt") && error.contains("1.001"),
            "{error}"
        );
    }

    #[test]
    fn pair_weak_inversion_is_checked_at_every_corner() {
        let fitted = fixture("sky130");
        let fits: Vec<f64> = corners()
            .iter()
            .map(|c| fitted.pmos.acm(&c.name, 20.0).unwrap().isq_na)
            .collect();
        let lowest = fits.iter().cloned().fold(f64::INFINITY, f64::min);
        let highest = fits.iter().cloned().fold(0.0, f64::max);
        // just inside at tt, so past at ss_cold, where ISQ is lowest
        let nominal = fitted.pmos.acm(NOMINAL_CORNER, 20.0).unwrap().isq_na;
        let width = OTA_BRANCH_A / 0.999 / (nominal * 1e-9) * 20.0;
        let device = SizedDevice::new(
            Role::Pair,
            MosKind::Pmos,
            &fitted.pmos,
            &corners(),
            width,
            (20.0, 1),
            1,
            OTA_BRANCH_A,
        )
        .unwrap();
        assert!(lowest < nominal && nominal < highest);
        assert!((device.inversion - 0.999).abs() < 1e-9);
        let error = device.check_weak().unwrap_err().to_string();
        assert!(error.contains("ss_cold"), "{error}");
    }

    #[test]
    fn a_fit_at_another_temperature_is_refused() {
        let fitted = fixture("sky130");
        let mut moved = corners();
        let cold = moved.iter_mut().find(|c| c.name == "ss_cold").unwrap();
        cold.temp += 1.0;
        let error = SizedDevice::new(
            Role::Pair,
            MosKind::Pmos,
            &fitted.pmos,
            &moved,
            20.0,
            (20.0, 1),
            4,
            OTA_BRANCH_A,
        )
        .unwrap_err()
        .to_string();
        assert!(error.contains("ss_cold") && error.contains("fit again"), "{error}");
    }

    #[test]
    fn a_device_just_past_the_fits_reach_is_refused() {
        let fitted = fixture("sky130");
        let fit = fitted.nmos.acm("tt", 20.0).unwrap();
        let at = |inversion: f64| {
            let width = OTA_BRANCH_A / inversion / (fit.isq_na * 1e-9) * 20.0;
            SizedDevice::new(
                Role::Loads,
                MosKind::Nmos,
                &fitted.nmos,
                &corners()[..1],
                width,
                (20.0, 1),
                1,
                OTA_BRANCH_A,
            )
            .unwrap()
        };
        assert!(at(99.9).check_fitted_range().is_ok());
        let error = at(100.1).check_fitted_range().unwrap_err().to_string();
        assert!(error.contains("loads M3 M4") && error.contains("100.1"), "{error}");
    }
}
