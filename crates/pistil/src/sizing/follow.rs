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
// one finger of 1/SENSE_RATIO of the diode side's width on the kit's grid.
// At equal VSG and length the two carry currents in the ratio of their
// widths, so the limit trips where the diode side carries LIMIT_SINK_A
// times that ratio, unless the diode side runs out of room first. On the
// low rail the limit bench's CE sits at R1 times the current, with RE
// shorted to WE, over M5's allowance.
pub fn size_sense(
    kit: &Kit,
    unit: &SizedDevice,
    input_units: usize,
    corners: &[Corner],
    unit_vsg_v: impl Fn(usize, f64) -> f64,
) -> LimitSense {
    let diode_width = input_units as f64 * unit.fingers as f64 * unit.width_um;
    let grid = kit.rules.grid;
    let drawn = ((nm(diode_width / SENSE_RATIO) + grid / 2) / grid * grid).max(kit.rules.gate_width_min);
    let width_um = um(drawn);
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
