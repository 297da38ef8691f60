// DESIGN INPUTS

pub const IREF_A: f64 = 100e-9;
pub const OTA_TAIL_A: f64 = 150e-9;
pub const OTA_BRANCH_A: f64 = OTA_TAIL_A / 2.0;
pub const MIRROR_RATIO: usize = 20;
pub const CELL_CURRENT_MIN_A: f64 = 1e-6;
pub const CELL_CURRENT_MAX_A: f64 = 10e-6;
// The CE limit's design value. The ce_current_limit row allows 12 to 30 uA
// over the corners, and the block that sets it is sized against that row.
pub const CELL_CURRENT_LIMIT_A: f64 = 20e-6;
pub const DISCHARGE_CURRENT_A: f64 = IREF_A;

// The limit compares a copy of the diode side's current, 1/SENSE_RATIO of
// it, with LIMIT_SINK_A from NBIAS, so that it trips near 23 uA. VB comes
// from a PMOS diode fed CASCODE_BIAS_A from NBIAS.
pub const SENSE_RATIO: f64 = 390.0;
pub const LIMIT_SINK_A: f64 = 60e-9;
pub const CASCODE_BIAS_A: f64 = 50e-9;
pub const LIMIT_ROW: &str = "ce_current_limit";

// Two comparators with their second stages take 300 nA of the supply budget
// at tt, so each has a 100 nA tail and a 50 nA second stage.
pub const COMPARATOR_TAIL_A: f64 = 100e-9;
pub const COMPARATOR_SECOND_STAGE_A: f64 = 50e-9;

pub const OUTPUT_MIRROR_SIGMA_MAX: f64 = 0.012;
pub const DISCHARGE_MIRROR_SIGMA_MAX: f64 = 0.003;

// The OTA is sized for 0.4 of the offset_sigma limit. The prediction may read
// 30 % low and a 40-sample sigma reads up to a third high, and
// 0.4 x 3 mV x 1.3 x 1.33 is about 2.1 mV, still under the limit.
pub const OFFSET_TARGET_SHARE: f64 = 0.4;

// Where no OTA meets the target within its poles and headroom, it is sized
// for this share instead and the report says so. 0.45 x 1.3 x 1.33 is still
// only 0.78 of the limit.
pub const OFFSET_FALLBACK_SHARE: f64 = 0.45;
pub const OFFSET_ROW: &str = "offset_sigma";
pub const NOMINAL_CORNER: &str = "tt";

// HEADROOM

// Every headroom test runs at each fitted corner with the rail at its lowest
// and must leave this margin (design review R3.1). The output mirror's tests
// at the CE limit take each corner's own rail instead, as the limit row is
// specified at the corners only.
pub const LOW_RAIL_V: f64 = 2.6;
pub const HEADROOM_MARGIN_V: f64 = 0.1;
pub const VREF_V: f64 = 0.7;
pub const STRIP_R1_OHM: f64 = 10e3;
pub const TIMING_CAPACITOR_F: f64 = 10e-12;

// Allowances for parts that later blocks size. The comparator delay sets the
// overshoot and undershoot of CT past its thresholds, and the oscillator's
// phase bench is to measure it. M5, the tail and the OTA output at 10 uA take
// the figures of the plan's headroom table.
pub const COMPARATOR_DELAY_S: f64 = 1e-6;
pub const STEERING_SWITCH_V: f64 = 0.05;
pub const FOLLOWER_VDS_V: f64 = 0.15;
pub const TAIL_SATURATION_V: f64 = 0.2;
pub const OTA_OUTPUT_V: f64 = 2.0;

// Each mirror in the OTA's signal path keeps its pole, gm over the gate
// capacitance of its node, five times above the expected loop crossover
// (design review R3.3).
pub const POLE_MIN_HZ: f64 = 250e3;
pub const GATES_PER_MIRROR_NODE: usize = 2;

// INVERSION

pub const WEAK_INVERSION_MAX: f64 = 1.0;

// A weak-inversion pair is designed for half the bound at its worst corner,
// so that the error of the ACM fit cannot carry it out of weak inversion.
pub const WEAK_INVERSION_DESIGN: f64 = 0.5;

// The fit's window reaches about if = 50. Mirrors and loads stay within one
// factor of two of it at their largest current, where the fitted VGS and
// gm/ID still hold.
pub const MIRROR_INVERSION_MAX: f64 = 100.0;

// The cascode bias diode carries no matching and sets one voltage, so it
// may run two factors of two past the mirrors' bound. Its VSG there is
// extrapolated, and make sizing holds the VSD that it gives against ngspice.
pub const BIAS_INVERSION_MAX: f64 = 400.0;

// A cascode carries no matching. It is the smallest single device that stays
// in weak inversion at its design current, for the least saturation voltage.
pub const CASCODE_INVERSION_MAX: f64 = 1.0;

// DRAWING

pub const FINGER_WIDTH_MAX_UM: f64 = 20.0;
pub const WIDTH_STEP_UM: f64 = 0.05;
pub const MIRROR_UNIT_FINGERS: usize = 2;
pub const DUMMIES: usize = 1;

// The search takes stacks of the longest fitted length in these counts, and
// every single length that the fit holds.
pub const SEARCH_SERIES: [usize; 3] = [2, 4, 8];

pub(super) const PAIR_FINGERS_MAX: usize = 64;
pub(super) const LOAD_FINGERS_MAX: usize = 8;
pub(super) const COMPARATOR_FINGERS_MAX: usize = 64;
pub(super) const OUTPUT_MIRROR_MULTIPLE_MAX: usize = 8;
pub(super) const DISCHARGE_UNITS_MAX: usize = 16;
