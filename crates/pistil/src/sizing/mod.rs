mod area;
mod comparator;
mod device;
mod follow;
mod headroom;
mod inputs;
mod limits;
mod mirror;
mod model;
mod offset;
mod ota;
mod report;
mod search;
#[cfg(test)]
mod testing;
mod write;

pub use area::{
    AreaLine, CORE_AREA_PLAN_UM2, DISCHARGE_MIRROR_AREA_PLAN_UM2, OTA_AREA_PLAN_UM2, OUTPUT_MIRROR_AREA_PLAN_UM2,
};
pub use device::{device_size, SizedDevice};
pub use follow::{room_limited, size_cascode_bias, size_sense, Follow, LimitSense};
pub use headroom::{
    cascode_bias_v, cascode_input_v, check_margins, check_poles, copy_under_mirror_v, diode_side_v, discharge_output_v,
    imes_output_v, ota_output_v, pair_over_loads_v, pair_tail_v, strip_ce_v, threshold_excess_v, unit_vsd_v, Margin,
    Test,
};
pub use inputs::*;
pub use limits::{Corner, Limits};
pub use mirror::{island_fold, size_cascode, size_discharge_mirror, size_output_mirror, OutputContext, SizedMirror};
pub use model::{
    current_variance, gate_capacitance, mirror_pole_hz, offset_variances, operate, ratio_sigma, saturation_voltage,
    unit_sigma, worst, Matched, Operating,
};
pub use offset::{OffsetBudget, OffsetTerm};
pub use ota::{size_ota, Ota};
pub use search::{beta_constant, search_stacks, stack_label};
pub use write::{DISCHARGE_MIRROR_CELL, LOAD_CELL, OUTPUT_MIRROR_CELL, PAIR_CELL};

use crate::fitted::Fitted;
use crate::kit::{Kit, MosKind};
use crate::{bail, Result};
use comparator::size_comparator;
use offset::{offset_budget, OffsetContext};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Pair,
    Loads,
    Copies,
    Mirror,
    OutputMirror,
    OutputCascode,
    DischargeMirror,
    DischargeCascode,
    CascodeBias,
    ComparatorHigh,
    ComparatorLow,
}

impl Role {
    pub fn label(self) -> &'static str {
        match self {
            Role::Pair => "pair M1 M2",
            Role::Loads => "loads M3 M4",
            Role::Copies => "copies M7 M8",
            Role::Mirror => "mirror M9 M10",
            Role::OutputMirror => "output mirror unit",
            Role::OutputCascode => "output cascode unit",
            Role::DischargeMirror => "discharge mirror unit",
            Role::DischargeCascode => "discharge cascode unit",
            Role::CascodeBias => "cascode bias diode",
            Role::ComparatorHigh => "high comparator pair",
            Role::ComparatorLow => "low comparator pair",
        }
    }
}

// Unit length and units in series, as the fit gives them.
pub type Stack = (f64, usize);

#[derive(Clone, Debug, PartialEq)]
pub struct CoreSizing {
    pub kit: String,
    pub corners: Vec<Corner>,
    pub pair: SizedDevice,
    pub loads: SizedDevice,
    pub copies: SizedDevice,
    pub mirror: SizedDevice,
    pub offset: OffsetBudget,
    pub ota_headroom: Vec<Margin>,
    pub output_mirror: SizedMirror,
    pub discharge_mirror: SizedMirror,
    pub comparator_high: SizedDevice,
    pub comparator_low: SizedDevice,
    pub pair_vds_v: f64,
}

impl CoreSizing {
    pub fn mirrors(&self) -> [&SizedMirror; 2] {
        [&self.output_mirror, &self.discharge_mirror]
    }

    pub fn devices(&self) -> Vec<&SizedDevice> {
        let mut devices = vec![&self.pair, &self.loads, &self.copies, &self.mirror];
        for mirror in self.mirrors() {
            devices.push(&mirror.unit);
            if let Some(cascode) = &mirror.cascode {
                devices.push(cascode);
            }
            if let Some(follow) = &mirror.follow {
                devices.push(&follow.bias);
            }
        }
        devices.push(&self.comparator_high);
        devices.push(&self.comparator_low);
        devices
    }
}

pub fn size(kit: &Kit, fitted: &Fitted, limits: &Limits) -> Result<CoreSizing> {
    let corners = &limits.corners;
    let nmos = fitted.device(MosKind::Nmos);
    let pmos = fitted.device(MosKind::Pmos);

    let (ota, missed) = match size_ota(kit, nmos, pmos, corners, limits.offset_target_v()) {
        Ok(ota) => (ota, None),
        Err(error) => match size_ota(kit, nmos, pmos, corners, limits.offset_fallback_v()) {
            Ok(ota) => (ota, Some(error.to_string())),
            Err(_) => bail!(
                "{error}, nor the fallback of {:.2} mV ({OFFSET_FALLBACK_SHARE} of the limit)",
                limits.offset_fallback_v() * 1e3
            ),
        },
    };
    let context = OffsetContext {
        target_v: limits.offset_target_v(),
        corners,
        others: vec![(&ota.copies, nmos), (&ota.mirror, pmos), (&ota.loads, nmos)],
    };
    let mut offset = offset_budget(&ota.pair, pmos, &context, limits.offset_limit_v);
    if missed.is_some() {
        offset.sized_for_v = limits.offset_fallback_v();
        offset.missed = missed;
    }

    let output_mirror = size_output_mirror(kit, pmos, corners, limits.limit_current_a)?;
    let discharge_mirror = size_discharge_mirror(kit, nmos, corners)?;
    let comparator_high = size_comparator(kit, Role::ComparatorHigh, MosKind::Nmos, nmos, corners)?;
    let comparator_low = size_comparator(kit, Role::ComparatorLow, MosKind::Pmos, pmos, corners)?;

    Ok(CoreSizing {
        kit: kit.name.clone(),
        corners: corners.clone(),
        pair_vds_v: pmos.vds_v,
        offset,
        pair: ota.pair,
        loads: ota.loads,
        copies: ota.copies,
        mirror: ota.mirror,
        ota_headroom: ota.headroom,
        output_mirror,
        discharge_mirror,
        comparator_high,
        comparator_low,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::nm;
    use crate::sizing::testing::{close, corners, kit, kit_fitted, kit_sizing};
    use std::path::Path;

    #[test]
    fn kit_fits_size_within_every_bound() {
        for name in ["sky130", "sg13g2"] {
            let (kit, fitted, sizing) = kit_sizing(name);
            assert!(sizing.offset.worst().1 <= sizing.offset.sized_for_v, "{name}");
            assert_eq!(
                sizing.offset.missed.is_none(),
                sizing.offset.sized_for_v == sizing.offset.target_v
            );
            for mirror in sizing.mirrors() {
                mirror.check().unwrap();
                assert!(mirror.cascode.is_some());
                mirror.primitive().unwrap().cell(&kit, "mirror").unwrap();
            }
            assert!(sizing.output_mirror.worst_sigma().1 <= OUTPUT_MIRROR_SIGMA_MAX);
            assert!(sizing.discharge_mirror.worst_sigma().1 <= DISCHARGE_MIRROR_SIGMA_MAX);
            check_margins(name, &sizing.ota_headroom).unwrap();
            for device in sizing.devices() {
                let stack = (device.length_um, device.series);
                assert!(fitted.device(device.kind).stacks("tt").contains(&stack), "{name}");
                assert!(device.width_um <= FINGER_WIDTH_MAX_UM);
                assert!(nm(device.width_um) >= kit.rules.gate_width_min);
            }
            for device in [&sizing.loads, &sizing.mirror] {
                device.check_fitted_range().unwrap();
                check_poles(name, &device.poles()).unwrap();
                device.cell(&kit, "device").unwrap();
            }
            assert_eq!(
                (sizing.loads.width_um, sizing.loads.series),
                (sizing.copies.width_um, sizing.copies.series)
            );
            let pair = &sizing.pair;
            pair.check_weak().unwrap();
            pair.diff_pair().unwrap().cell(&kit, "pair").unwrap();
            let terms: Vec<Role> = sizing.offset.terms.iter().map(|term| term.role).collect();
            assert_eq!(terms, [Role::Copies, Role::Mirror, Role::Pair, Role::Loads]);
            assert_eq!(sizing.areas(&kit).unwrap().len(), 3);
        }
    }

    // The SKY130 loads and M9 M10 take about 1.1 mV of the budget at their
    // pole bound, so the OTA is sized for the fallback and says so.
    #[test]
    fn an_offset_target_out_of_reach_falls_back_and_says_so() {
        let (_, _, sizing) = kit_sizing("sky130");
        let offset = &sizing.offset;
        assert!(offset
            .missed
            .as_deref()
            .unwrap()
            .contains("no OTA pair meets the offset target of 1.20 mV"));
        assert!(close(offset.sized_for_v, 1.35e-3, 1e-9));
        assert!(offset.worst().1 > offset.target_v && offset.worst().1 <= offset.sized_for_v);
        let report = sizing.report(Path::new("fitted.toml"));
        assert!(report.contains("sized for the fallback of 1.35 mV"), "{report}");
        assert!(sizing
            .sizing_toml(Path::new("fitted.toml"))
            .contains("target_met = false"));

        let (_, _, sizing) = kit_sizing("sg13g2");
        assert!(sizing.offset.missed.is_none());

        let tight = Limits {
            corners: corners(),
            offset_limit_v: 0.3e-3,
            limit_current_a: (12e-6, 30e-6),
        };
        let error = size(&kit("sg13g2"), &kit_fitted("sg13g2"), &tight)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("0.12 mV") && error.contains("nor the fallback of 0.14 mV"),
            "{error}"
        );
    }
}
