use super::device::SizedDevice;
use super::inputs::{
    BIAS_INVERSION_MAX, CASCODE_BIAS_A, FINGER_WIDTH_MAX_UM, FOLLOWER_VDS_V, LIMIT_SINK_A, LOW_RAIL_V, SENSE_RATIO,
    STRIP_R1_OHM,
};
use super::limits::Corner;
use super::model::{operate, Operating};
use super::search::{fits_at, search_stacks};
use super::Role;
use crate::fitted::DeviceFit;
use crate::geometry::{nm, um};
use crate::kit::{Kit, MosKind};
use crate::{bail, Result};

// The parts of the driver that follow the output mirror's unit: the diode
// that sets the cascode gate VB, and the CE limit's sense with the trip
// current that it gives.
#[derive(Clone, Debug, PartialEq)]
pub struct Follow {
    pub bias: SizedDevice,
    // least VSG of the bias diode at each corner
    pub bias_target_v: Vec<(String, f64)>,
    pub sense: LimitSense,
    pub limit_current_a: (f64, f64),
    pub body_factor: f64,
    // VSD of a unit at the CE limit under the cascode that VB sets
    pub unit_vsd_v: Vec<(String, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct LimitSense {
    pub width_um: f64,
    pub length_um: f64,
    pub series: usize,
    // the diode side's width over the sense's
    pub ratio: f64,
    pub cascode_width_um: f64,
    pub cascode_length_um: f64,
    pub trip_a: Vec<(String, f64)>,
    pub trip_low_rail_a: Vec<(String, f64)>,
}

impl Follow {
    // VSG of the bias diode above its target, worst and least over the corners
    pub fn bias_excess_v(&self) -> (f64, f64) {
        let excess: Vec<f64> = self
            .bias
            .corners
            .iter()
            .zip(&self.bias_target_v)
            .map(|(point, (_, target))| point.vgs_v - target)
            .collect();
        let least = excess.iter().copied().fold(f64::INFINITY, f64::min);
        let greatest = excess.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        (least, greatest)
    }

    pub fn check(&self, what: &str) -> Result<()> {
        let (least, greatest) = self.limit_current_a;
        for (corner, trip) in &self.sense.trip_a {
            if !(least <= *trip && *trip <= greatest) {
                bail!(
                    "{what}: the CE limit is predicted to trip at {:.2} uA at {corner} on its own rail, outside {:.0} to {:.0} uA",
                    trip * 1e6,
                    least * 1e6,
                    greatest * 1e6
                );
            }
        }
        for (corner, trip) in &self.sense.trip_low_rail_a {
            if !(least <= *trip) {
                bail!(
                    "{what}: the CE limit is predicted at {:.2} uA at {corner} on a {LOW_RAIL_V} V rail, under {:.0} uA",
                    trip * 1e6,
                    least * 1e6
                );
            }
        }
        Ok(())
    }
}

// CASCODE BIAS

fn bias_widths(kit: &Kit) -> impl Fn(usize) -> Option<f64> + '_ {
    let least = kit.rules.gate_width_min;
    let step = kit.rules.grid;
    move |index| {
        let width = least + index as i64 * step;
        (width <= nm(FINGER_WIDTH_MAX_UM)).then(|| um(width))
    }
}

// The first index in 0..count at which `holds` turns true, for a predicate
// that stays true once it holds.
fn first(count: usize, holds: impl Fn(usize) -> bool) -> Option<usize> {
    let (mut low, mut high) = (0, count);
    while low < high {
        let middle = (low + high) / 2;
        if holds(middle) {
            high = middle;
        } else {
            low = middle + 1;
        }
    }
    (low < count).then_some(low)
}

// The single-finger PMOS diode at CASCODE_BIAS_A whose VSG reaches `targets`
// at every corner and exceeds them least at its worst corner, within the
// fit's reach. For each stack this is its widest such finger. Where no stack
// reaches the targets, the diode that comes nearest is returned, and the
// headroom test of the cascode bias names the shortfall.
pub fn size_cascode_bias(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    targets: &[(String, f64)],
) -> Result<SizedDevice> {
    let width_at = bias_widths(kit);
    let count = (0..).take_while(|&index| width_at(index).is_some()).count();
    let mut best: Option<BiasChoice> = None;
    for stack in search_stacks(device, corners)? {
        let fits = fits_at(device, corners, stack)?;
        let points = |index: usize| -> Vec<Operating> {
            let width = width_at(index).expect("within the count");
            fits.iter()
                .map(|fit| operate(fit, device.cox_ff_um2, CASCODE_BIAS_A, width, stack.0))
                .collect()
        };
        let within_reach = |index: usize| points(index).iter().all(|p| p.inversion <= BIAS_INVERSION_MAX);
        let short = |index: usize| {
            points(index)
                .iter()
                .zip(targets)
                .any(|(point, (_, target))| point.vgs_v < *target)
        };
        let Some(narrowest) = first(count, within_reach) else {
            continue;
        };
        let index = match first(count, short) {
            Some(index) if index > narrowest => index - 1,
            Some(_) => narrowest,
            None => count - 1,
        };
        let excess: Vec<f64> = points(index)
            .iter()
            .zip(targets)
            .map(|(point, (_, target))| point.vgs_v - target)
            .collect();
        let width_um = width_at(index).expect("within the count");
        let choice = BiasChoice {
            least: excess.iter().copied().fold(f64::INFINITY, f64::min),
            greatest: excess.iter().copied().fold(f64::NEG_INFINITY, f64::max),
            area_um2: width_um * stack.0 * stack.1 as f64,
            stack,
            width_um,
        };
        if best.as_ref().is_none_or(|best| choice.beats(best)) {
            best = Some(choice);
        }
    }
    let Some(best) = best else {
        bail!(
            "{}: no stack of the fit keeps a cascode bias diode at {:.0} nA within if {BIAS_INVERSION_MAX}",
            device.model,
            CASCODE_BIAS_A * 1e9
        );
    };
    SizedDevice::new(
        Role::CascodeBias,
        MosKind::Pmos,
        device,
        corners,
        best.width_um,
        best.stack,
        1,
        CASCODE_BIAS_A,
    )
}

struct BiasChoice {
    least: f64,
    greatest: f64,
    area_um2: f64,
    stack: (f64, usize),
    width_um: f64,
}

impl BiasChoice {
    // A diode that reaches every target beats one that does not. Of those
    // that do, the least worst excess wins, then the least area, and of those
    // that do not, the least shortfall.
    fn beats(&self, other: &BiasChoice) -> bool {
        match (self.least >= 0.0, other.least >= 0.0) {
            (true, false) => true,
            (false, true) => false,
            (true, true) => self
                .greatest
                .total_cmp(&other.greatest)
                .then(self.area_um2.total_cmp(&other.area_um2))
                .is_lt(),
            (false, false) => self.least > other.least,
        }
    }
}

// SENSE

// A PMOS stack of the unit's length and series count on the mirror's gate,
// one finger of 1/SENSE_RATIO of the diode side's width on the kit's grid,
// under a cascode on VB of the same share of the input cascodes' width. The
// sense is then a replica of the diode side at the same VSD, and the two carry
// currents in the ratio of their widths, so the limit trips where the diode
// side carries LIMIT_SINK_A times that ratio, unless the diode side runs out
// of room first. On the low rail the limit bench's CE sits at R1 times the
// current, with RE shorted to WE, over M5's allowance.
pub fn size_sense(
    kit: &Kit,
    (unit, cascode): (&SizedDevice, &SizedDevice),
    input_units: usize,
    corners: &[Corner],
    unit_vsg_v: impl Fn(usize, f64) -> f64,
) -> LimitSense {
    let share = |width: f64| {
        let grid = kit.rules.grid;
        let drawn = ((nm(width / SENSE_RATIO) + grid / 2) / grid * grid).max(kit.rules.gate_width_min);
        um(drawn)
    };
    let diode_width = input_units as f64 * unit.fingers as f64 * unit.width_um;
    let width_um = share(diode_width);
    let cascode_width_um = share(input_units as f64 * cascode.fingers as f64 * cascode.width_um);
    let ratio = diode_width / width_um;
    let trip = LIMIT_SINK_A * ratio;
    let trip_a = corners.iter().map(|corner| (corner.name.clone(), trip)).collect();
    let trip_low_rail_a = corners
        .iter()
        .enumerate()
        .map(|(index, corner)| {
            let room = |current: f64| {
                LOW_RAIL_V - unit_vsg_v(index, current / input_units as f64) - FOLLOWER_VDS_V - STRIP_R1_OHM * current
            };
            (corner.name.clone(), room_limited(trip, room))
        })
        .collect();
    LimitSense {
        width_um,
        length_um: unit.length_um,
        series: unit.series,
        ratio,
        cascode_width_um,
        cascode_length_um: cascode.length_um,
        trip_a,
        trip_low_rail_a,
    }
}

// The trip current, or the current at which `room` falls to zero if that is
// lower. `room` falls as the current rises.
pub fn room_limited(trip_a: f64, room: impl Fn(f64) -> f64) -> f64 {
    if room(trip_a) >= 0.0 {
        return trip_a;
    }
    let (mut low, mut high) = (0.0, trip_a);
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if room(middle) >= 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    low
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::testing::{close, corners, kit, kit_fitted, kit_sizing};
    use crate::sizing::MIRROR_UNIT_FINGERS;

    fn follow_with(trips: [f64; 3], low_rail: [f64; 3]) -> Follow {
        let (_, _, sizing) = kit_sizing("sky130");
        let mut follow = sizing.output_mirror.follow.clone().unwrap();
        let names = ["tt", "ss_cold", "ff_hot"];
        follow.sense.trip_a = names.iter().zip(trips).map(|(n, t)| (n.to_string(), t)).collect();
        follow.sense.trip_low_rail_a = names.iter().zip(low_rail).map(|(n, t)| (n.to_string(), t)).collect();
        follow
    }

    #[test]
    fn a_trip_prediction_just_outside_each_bound_is_refused() {
        let inside = follow_with([12.01e-6, 20e-6, 29.99e-6], [12.01e-6; 3]);
        inside.check("output mirror").unwrap();
        for (trips, low, words) in [
            ([11.99e-6, 20e-6, 20e-6], [20e-6; 3], "11.99 uA at tt on its own rail"),
            ([20e-6, 20e-6, 30.01e-6], [20e-6; 3], "30.01 uA at ff_hot"),
            (
                [20e-6; 3],
                [20e-6, 11.99e-6, 20e-6],
                "11.99 uA at ss_cold on a 2.6 V rail",
            ),
        ] {
            let error = follow_with(trips, low).check("output mirror").unwrap_err().to_string();
            assert!(error.contains(words), "{error}");
        }
    }

    // The sense is 1/390 of the diode side for two units of other widths,
    // counts and stacks, on the kit's grid.
    #[test]
    fn the_sense_is_a_fixed_share_of_the_diode_side_for_any_unit() {
        let kit = kit("sky130");
        let fitted = kit_fitted("sky130");
        let corners = corners();
        let cascode = SizedDevice::new(
            Role::OutputCascode,
            MosKind::Pmos,
            &fitted.pmos,
            &corners,
            3.55,
            (1.0, 1),
            MIRROR_UNIT_FINGERS,
            0.5e-6,
        )
        .unwrap();
        let mut widths = Vec::new();
        for (width, stack, input_units) in [(14.45, (20.0, 1), 20), (4.3, (20.0, 2), 40)] {
            let unit = SizedDevice::new(
                Role::OutputMirror,
                MosKind::Pmos,
                &fitted.pmos,
                &corners,
                width,
                stack,
                MIRROR_UNIT_FINGERS,
                50e-9,
            )
            .unwrap();
            let sense = size_sense(&kit, (&unit, &cascode), input_units, &corners, |_, _| 1.2);
            let diode_side = input_units as f64 * MIRROR_UNIT_FINGERS as f64 * width;
            assert!(close(diode_side / sense.width_um, SENSE_RATIO, 0.005), "{sense:?}");
            assert!(close(sense.ratio, diode_side / sense.width_um, 1e-12));
            let cascodes = input_units as f64 * MIRROR_UNIT_FINGERS as f64 * 3.55;
            let least = um(kit.rules.gate_width_min);
            assert!(
                close(sense.cascode_width_um, (cascodes / SENSE_RATIO).max(least), 0.01),
                "{sense:?}"
            );
            assert_eq!((sense.length_um, sense.series), stack);
            assert!(close(sense.trip_a[0].1, LIMIT_SINK_A * sense.ratio, 1e-12));
            widths.push(sense.width_um);
        }
        assert!(widths[0] != widths[1]);

        // a diode side too narrow for 1/390 keeps the kit's least width, and
        // the trip moves down with it
        let unit = SizedDevice::new(
            Role::OutputMirror,
            MosKind::Pmos,
            &fitted.pmos,
            &corners,
            1.0,
            (20.0, 1),
            2,
            50e-9,
        )
        .unwrap();
        let sense = size_sense(&kit, (&unit, &cascode), 20, &corners, |_, _| 1.2);
        assert_eq!(nm(sense.width_um), kit.rules.gate_width_min);
        assert!(sense.trip_a[0].1 < 12e-6, "{sense:?}");
    }

    // 2.6 - 1.2 - 0.15 - 10 kOhm x I is zero at 125 uA, and at 20 uA the
    // trip stands.
    #[test]
    fn the_low_rail_trip_is_the_lesser_of_the_trip_and_the_room() {
        let room = |current: f64| LOW_RAIL_V - 1.2 - FOLLOWER_VDS_V - STRIP_R1_OHM * current;
        assert!(close(room_limited(20e-6, room), 20e-6, 1e-12));
        assert!(close(room_limited(200e-6, room), 125e-6, 1e-9));
        let steep = |current: f64| 1.0 - current * 1e5;
        assert!(close(room_limited(30e-6, steep), 10e-6, 1e-9));
    }

    #[test]
    fn the_bias_diode_meets_its_targets_with_the_least_worst_excess() {
        let kit = kit("sky130");
        let fitted = kit_fitted("sky130");
        let corners = corners();
        let targets: Vec<(String, f64)> = [("tt", 1.40), ("ss_cold", 1.52), ("ff_hot", 1.28)]
            .into_iter()
            .map(|(n, v)| (n.to_string(), v))
            .collect();
        let diode = size_cascode_bias(&kit, &fitted.pmos, &corners, &targets).unwrap();
        for (point, (_, target)) in diode.corners.iter().zip(&targets) {
            assert!(point.vgs_v >= *target, "{point:?}");
            assert!(point.inversion <= BIAS_INVERSION_MAX);
        }
        assert_eq!((diode.current_a, diode.fingers), (CASCODE_BIAS_A, 1));

        // out of reach: the nearest diode comes back short
        let far: Vec<(String, f64)> = targets.iter().map(|(n, v)| (n.clone(), v + 5.0)).collect();
        let short = size_cascode_bias(&kit, &fitted.pmos, &corners, &far).unwrap();
        assert!(short.corners.iter().zip(&far).all(|(p, (_, t))| p.vgs_v < *t));
    }

    #[test]
    fn a_bias_choice_that_reaches_beats_one_that_does_not_in_both_orders() {
        let choice = |least: f64, greatest: f64, area_um2: f64| BiasChoice {
            least,
            greatest,
            area_um2,
            stack: (20.0, 1),
            width_um: 1.0,
        };
        let pairs = [
            (choice(0.0, 0.05, 50.0), choice(-0.01, 0.0, 1.0)),
            (choice(0.0, 0.02, 50.0), choice(0.0, 0.03, 1.0)),
            (choice(0.0, 0.02, 1.0), choice(0.0, 0.02, 50.0)),
            (choice(-0.01, 0.0, 50.0), choice(-0.02, 0.0, 1.0)),
        ];
        for (better, worse) in pairs {
            assert!(better.beats(&worse));
            assert!(!worse.beats(&better));
        }
    }
}
