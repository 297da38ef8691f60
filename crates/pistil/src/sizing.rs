use crate::cell::Cell;
use crate::fitted::{AcmFit, DeviceFit, Fitted};
use crate::geometry::{nm, um, Nm};
use crate::kit::{Kit, MosKind};
use crate::primitives::association::Association;
use crate::primitives::diff_pair::DiffPair;
use crate::primitives::mirror::{Cascode, Mirror};
use crate::primitives::mos::Mos;
use crate::{bail, Error, Result};
use std::f64::consts::PI;
use std::fmt::Write;
use std::path::{Path, PathBuf};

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
// and must leave this margin (design review R3.1).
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

const PAIR_FINGERS_MAX: usize = 64;
const LOAD_FINGERS_MAX: usize = 8;
const COMPARATOR_FINGERS_MAX: usize = 64;
const OUTPUT_MIRROR_MULTIPLE_MAX: usize = 8;
const DISCHARGE_UNITS_MAX: usize = 16;

// LIMITS

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub offset_limit_v: f64,
}

fn number(table: &toml::Table, key: &str, origin: &str, what: &str) -> Result<f64> {
    match table.get(key) {
        Some(toml::Value::Float(value)) => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        _ => bail!("{origin}: {what} has no number {key}"),
    }
}

fn text<'a>(table: &'a toml::Table, key: &str, origin: &str, what: &str) -> Result<&'a str> {
    table
        .get(key)
        .and_then(|value| value.as_str())
        .ok_or_else(|| Error::new(format!("{origin}: {what} has no string {key}")))
}

fn tables<'a>(root: &'a toml::Table, key: &str, origin: &str) -> Result<Vec<&'a toml::Table>> {
    let Some(array) = root.get(key).and_then(|value| value.as_array()) else {
        bail!("{origin} has no [[{key}]] entries");
    };
    array
        .iter()
        .map(|value| {
            value
                .as_table()
                .ok_or_else(|| Error::new(format!("{origin}: a {key} entry is not a table")))
        })
        .collect()
}

impl Limits {
    pub fn path(kits_root: &Path, kit: &str) -> PathBuf {
        let root = kits_root.parent().unwrap_or(Path::new(""));
        root.join("signoff").join(format!("potentiostat_{kit}.limits.toml"))
    }

    pub fn parse(source: &str, origin: &str) -> Result<Limits> {
        let root: toml::Table = source.parse().map_err(|e: toml::de::Error| {
            let first = e.to_string().lines().next().unwrap_or("").to_string();
            Error::new(format!("{origin} does not parse: {first}"))
        })?;
        let mut corners = Vec::new();
        for table in tables(&root, "corner", origin)? {
            let name = text(table, "name", origin, "a corner")?.to_string();
            let what = format!("corner {name}");
            corners.push(Corner {
                vdd: number(table, "vdd", origin, &what)?,
                temp: number(table, "temp", origin, &what)?,
                name,
            });
        }
        if !corners.iter().any(|corner| corner.name == NOMINAL_CORNER) {
            bail!("{origin} has no corner {NOMINAL_CORNER}");
        }
        let Some(row) = tables(&root, "spec", origin)?
            .into_iter()
            .find(|row| row.get("name").and_then(|v| v.as_str()) == Some(OFFSET_ROW))
        else {
            bail!("{origin} has no {OFFSET_ROW} row");
        };
        let what = format!("row {OFFSET_ROW}");
        let limit = number(row, "max", origin, &what)?;
        let unit = text(row, "unit", origin, &what)?;
        if unit != "mV" || !(limit > 0.0) {
            bail!("{origin}: row {OFFSET_ROW} should give a positive max in mV (got {limit} {unit})");
        }
        Ok(Limits {
            corners,
            offset_limit_v: limit * 1e-3,
        })
    }

    pub fn load(kits_root: &Path, kit: &str) -> Result<Limits> {
        let path = Limits::path(kits_root, kit);
        let source = std::fs::read_to_string(&path)
            .map_err(|e| Error::new(format!("kit {kit}: cannot read {} ({e})", path.display())))?;
        Limits::parse(&source, &path.display().to_string())
    }

    pub fn offset_target_v(&self) -> f64 {
        OFFSET_TARGET_SHARE * self.offset_limit_v
    }

    pub fn offset_fallback_v(&self) -> f64 {
        OFFSET_FALLBACK_SHARE * self.offset_limit_v
    }
}

// ACM

#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub corner: String,
    pub inversion: f64,
    pub gm_over_id: f64,
    pub gm_s: f64,
    pub vgs_v: f64,
    pub vdsat_v: f64,
    pub gate_capacitance_f: f64,
}

// Saturation voltage, UT (sqrt(1 + if) + 3), where the reverse current has
// fallen to about 2 % of the forward one.
pub fn saturation_voltage(fit: &AcmFit, inversion: f64) -> f64 {
    fit.thermal_voltage() * ((1.0 + inversion).sqrt() + 3.0)
}

// Gate capacitance of a device in saturation, from the ACM charges with
// qs = sqrt(1 + if) - 1: Cgs = 2/3 Cox qs (qs + 3) / (qs + 2)^2, and
// Cgb = (n - 1) / n (Cox - Cgs). Overlap is left out, as the devices that
// set a pole are long.
pub fn gate_capacitance(fit: &AcmFit, inversion: f64, area_um2: f64, cox_ff_um2: f64) -> f64 {
    let charge = (1.0 + inversion).sqrt() - 1.0;
    let source = 2.0 / 3.0 * charge * (charge + 3.0) / (charge + 2.0).powi(2);
    let bulk = (fit.slope - 1.0) / fit.slope * (1.0 - source);
    (source + bulk) * cox_ff_um2 * area_um2 * 1e-15
}

// `width_um` is the whole device's width, all fingers together, and
// `length_um` the length of one unit of the fit's stack.
pub fn operate(fit: &AcmFit, cox_ff_um2: f64, current_a: f64, width_um: f64, length_um: f64) -> Operating {
    let inversion = current_a / fit.specific_current(width_um, length_um);
    let ratio = fit.gm_over_id(inversion);
    let area = width_um * length_um * fit.series as f64;
    Operating {
        corner: fit.corner.clone(),
        inversion,
        gm_over_id: ratio,
        gm_s: ratio * current_a,
        vgs_v: fit.gate_voltage(inversion),
        vdsat_v: saturation_voltage(fit, inversion),
        gate_capacitance_f: gate_capacitance(fit, inversion, area, cox_ff_um2),
    }
}

// Pole of a mirror node, gm of the diode over the gates of the diode and its
// copy.
pub fn mirror_pole_hz(point: &Operating) -> f64 {
    point.gm_s / (2.0 * PI * GATES_PER_MIRROR_NODE as f64 * point.gate_capacitance_f)
}

// MISMATCH

// One device of a matched pair, with the kit's per-device constants.
#[derive(Clone, Debug, PartialEq)]
pub struct Matched {
    pub gm_s: f64,
    pub current_a: f64,
    pub area_um2: f64,
    pub avt_mv_um: f64,
    pub abeta_pct_um: f64,
}

// Variance of the current difference of the pair, 2 (gm^2 sVT^2 + ID^2 sbeta^2)
// (A low-power integrated potentiostat for Chagas disease detection, section
// 2.1, equations 8 and 14).
pub fn current_variance(device: &Matched) -> f64 {
    let sigma_vt = device.avt_mv_um * 1e-3 / device.area_um2.sqrt();
    let sigma_beta = device.abeta_pct_um * 1e-2 / device.area_um2.sqrt();
    2.0 * (device.gm_s.powi(2) * sigma_vt.powi(2) + device.current_a.powi(2) * sigma_beta.powi(2))
}

// Each pair's current variance referred to the input by the pair's gm
// (equation 15), and their sum (equation 16).
pub fn offset_variances(pair_gm_s: f64, devices: &[Matched]) -> (Vec<f64>, f64) {
    let terms: Vec<f64> = devices
        .iter()
        .map(|device| current_variance(device) / pair_gm_s.powi(2))
        .collect();
    let total = terms.iter().sum();
    (terms, total)
}

// Relative sigma of one mirror unit's current.
pub fn unit_sigma(gm_over_id: f64, avt_mv_um: f64, abeta_pct_um: f64, area_um2: f64) -> f64 {
    let vt = gm_over_id * avt_mv_um * 1e-3;
    let beta = abeta_pct_um * 1e-2;
    ((vt.powi(2) + beta.powi(2)) / area_um2).sqrt()
}

pub fn ratio_sigma(unit_sigma: f64, input_units: usize, output_units: usize) -> f64 {
    unit_sigma * (1.0 / input_units as f64 + 1.0 / output_units as f64).sqrt()
}

// The largest value and its corner. Ties go to the first.
pub fn worst(values: &[(String, f64)]) -> Option<&(String, f64)> {
    values.iter().fold(None, |worst, entry| match worst {
        Some(current) if current.1 >= entry.1 => Some(current),
        _ => Some(entry),
    })
}

// HEADROOM

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Test {
    ImesOutput,
    DiodeSide,
    DiodeSideAtLimit,
    OutputCascode,
    DischargeOutput,
    DischargeCascode,
    PairOverLoads,
    PairTail,
    OtaOutput,
    CopyUnderMirror,
}

impl Test {
    pub fn label(self) -> &'static str {
        match self {
            Test::ImesOutput => "Imes output at 10 uA",
            Test::DiodeSide => "diode side at 10 uA",
            Test::DiodeSideAtLimit => "diode side at 20 uA",
            Test::OutputCascode => "output cascode at 20 uA",
            Test::DischargeOutput => "discharge output",
            Test::DischargeCascode => "discharge cascode",
            Test::PairOverLoads => "pair over its loads",
            Test::PairTail => "pair under its tail",
            Test::OtaOutput => "M10 under the M5 gate",
            Test::CopyUnderMirror => "M7 under M9",
        }
    }
}

// The voltage left over once a test's stack is in saturation at one corner,
// with the rail at LOW_RAIL_V. A test passes with HEADROOM_MARGIN_V or more.
#[derive(Clone, Debug, PartialEq)]
pub struct Margin {
    pub test: Test,
    pub corner: String,
    pub margin_v: f64,
}

impl Margin {
    fn new(test: Test, point: &Operating, margin_v: f64) -> Margin {
        Margin {
            test,
            corner: point.corner.clone(),
            margin_v,
        }
    }
}

// CT runs past a threshold for one comparator delay.
pub fn threshold_excess_v(current_a: f64) -> f64 {
    current_a * COMPARATOR_DELAY_S / TIMING_CAPACITOR_F
}

pub fn strip_ce_v(cell_current_a: f64) -> f64 {
    VREF_V + cell_current_a * STRIP_R1_OHM
}

// Output unit and cascode above CT at 3VDD/4 and its overshoot.
pub fn imes_output_v(unit: &Operating, cascode: &Operating, imes_a: f64) -> f64 {
    LOW_RAIL_V / 4.0 - threshold_excess_v(imes_a) - unit.vdsat_v - cascode.vdsat_v
}

// The diode side sits at VDD - VSG in a wide-swing mirror, above M5 and CE.
pub fn diode_side_v(unit: &Operating, cell_current_a: f64) -> f64 {
    LOW_RAIL_V - unit.vgs_v - FOLLOWER_VDS_V - strip_ce_v(cell_current_a)
}

// The input cascode of a wide-swing mirror holds VSG - VDSAT of the unit
// across itself.
pub fn cascode_input_v(unit: &Operating, cascode: &Operating) -> f64 {
    unit.vgs_v - unit.vdsat_v - cascode.vdsat_v
}

// Switch, cascode and unit under CT at VDD/4 less its undershoot.
pub fn discharge_output_v(unit: &Operating, cascode: &Operating) -> f64 {
    LOW_RAIL_V / 4.0 - threshold_excess_v(DISCHARGE_CURRENT_A) - STEERING_SWITCH_V - unit.vdsat_v - cascode.vdsat_v
}

pub fn pair_over_loads_v(pair: &Operating, load: &Operating) -> f64 {
    VREF_V + pair.vgs_v - load.vgs_v - pair.vdsat_v
}

pub fn pair_tail_v(pair: &Operating) -> f64 {
    LOW_RAIL_V - VREF_V - pair.vgs_v - TAIL_SATURATION_V
}

pub fn ota_output_v(mirror: &Operating) -> f64 {
    LOW_RAIL_V - OTA_OUTPUT_V - mirror.vdsat_v
}

pub fn copy_under_mirror_v(mirror: &Operating, copy: &Operating) -> f64 {
    LOW_RAIL_V - mirror.vgs_v - copy.vdsat_v
}

// The first test short of HEADROOM_MARGIN_V, named with its corner.
pub fn check_margins(what: &str, margins: &[Margin]) -> Result<()> {
    for margin in margins {
        if !(margin.margin_v >= HEADROOM_MARGIN_V) {
            bail!(
                "{what}: {} leaves {:.3} V at {} on a {LOW_RAIL_V} V rail, under the {HEADROOM_MARGIN_V} V margin",
                margin.test.label(),
                margin.margin_v,
                margin.corner
            );
        }
    }
    Ok(())
}

pub fn check_poles(what: &str, poles: &[(String, f64)]) -> Result<()> {
    for (corner, pole) in poles {
        if !(*pole >= POLE_MIN_HZ) {
            bail!(
                "{what}: pole {:.1} kHz at {corner} is under {:.0} kHz",
                pole * 1e-3,
                POLE_MIN_HZ * 1e-3
            );
        }
    }
    Ok(())
}

// SIZED DEVICES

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
            Role::ComparatorHigh => "high comparator pair",
            Role::ComparatorLow => "low comparator pair",
        }
    }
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

    fn matched(&self, corner: &str, device: &DeviceFit) -> Matched {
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

// A mirror of equal units. `unit` is one unit of two fingers at the input
// current shared among the input units, and `cascode` the two cascode
// fingers over one unit.
#[derive(Clone, Debug, PartialEq)]
pub struct SizedMirror {
    pub unit: SizedDevice,
    pub cascode: Option<SizedDevice>,
    pub input_units: usize,
    pub output_units: usize,
    pub input_current_a: f64,
    pub sigma_max: f64,
    pub sigma_ratio: Vec<(String, f64)>,
    // unit if at the largest input current
    pub largest_current_a: f64,
    pub largest_inversion: Vec<(String, f64)>,
    pub headroom: Vec<Margin>,
    // why the next narrower unit of the same stack and count fails
    pub binding: String,
    // the least area on each stack at the same unit count, or why none
    pub alternatives: Vec<String>,
}

impl SizedMirror {
    pub fn units(&self) -> usize {
        self.input_units + self.output_units
    }

    pub fn cascode_area_um2(&self) -> f64 {
        self.cascode
            .as_ref()
            .map_or(0.0, |cascode| self.units() as f64 * cascode.area_um2())
    }

    // Gate area of the mirror devices and their cascodes.
    pub fn area_um2(&self) -> f64 {
        self.units() as f64 * self.unit.area_um2() + self.cascode_area_um2()
    }

    pub fn label(&self) -> &'static str {
        self.unit.role.label().trim_end_matches(" unit")
    }

    pub fn worst_sigma(&self) -> &(String, f64) {
        worst(&self.sigma_ratio).expect("a mirror is evaluated at one corner or more")
    }

    pub fn sigma_at(&self, corner: &str) -> f64 {
        self.sigma_ratio
            .iter()
            .find(|(name, _)| name == corner)
            .map(|(_, sigma)| *sigma)
            .expect("every mirror is evaluated at every corner")
    }

    // Matching at the design current, the fit's reach at the largest
    // current, and every headroom test, at every corner.
    pub fn check(&self) -> Result<()> {
        let (corner, sigma) = self.worst_sigma();
        if !(*sigma <= self.sigma_max) {
            bail!(
                "{}: ratio sigma {:.3} % at {corner} is over {:.3} %",
                self.label(),
                sigma * 100.0,
                self.sigma_max * 100.0
            );
        }
        for (corner, inversion) in &self.largest_inversion {
            if !(*inversion <= MIRROR_INVERSION_MAX) {
                bail!(
                    "{}: unit if {inversion:.1} at {corner} at {:.0} nA is over {MIRROR_INVERSION_MAX}",
                    self.label(),
                    self.largest_current_a * 1e9
                );
            }
        }
        check_margins(self.label(), &self.headroom)
    }

    pub fn primitive(&self) -> Result<Mirror> {
        Ok(Mirror {
            kind: self.unit.kind,
            input_units: self.input_units,
            output_units: self.output_units,
            width: nm(self.unit.width_um),
            length: nm(self.unit.length_um),
            series: self.unit.series,
            dummies: DUMMIES,
            cascode: self.cascode.as_ref().map(|cascode| Cascode {
                width: nm(cascode.width_um),
                length: nm(cascode.length_um),
            }),
        })
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct OffsetTerm {
    pub role: Role,
    pub variance_v2: Vec<(String, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OffsetBudget {
    pub target_v: f64,
    // the target that the OTA was sized for, above target_v only where no
    // OTA meets target_v
    pub sized_for_v: f64,
    // why no OTA meets target_v, where that is so
    pub missed: Option<String>,
    pub limit_v: f64,
    pub terms: Vec<OffsetTerm>,
    pub total_v: Vec<(String, f64)>,
}

impl OffsetBudget {
    pub fn worst(&self) -> &(String, f64) {
        worst(&self.total_v).expect("the budget is evaluated at one corner or more")
    }
}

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

// SEARCH

// Unit length and units in series, as the fit gives them.
pub type Stack = (f64, usize);

pub fn stack_label(length_um: f64, series: usize) -> String {
    match series {
        1 => format!("{length_um:.1}"),
        _ => format!("{series} x {length_um:.1}"),
    }
}

fn equivalent_length((length_um, series): Stack) -> f64 {
    length_um * series as f64
}

#[derive(Clone, Copy, Debug, PartialEq)]
struct Candidate {
    stack: Stack,
    width_um: f64,
    count: usize,
    area_um2: f64,
}

// Finger widths from the kit's minimum up to FINGER_WIDTH_MAX_UM, on
// WIDTH_STEP_UM above the minimum.
fn widths(kit: &Kit) -> Vec<f64> {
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
fn finger_widths(kit: &Kit, fingers: usize, step: usize) -> Vec<f64> {
    let fewer = (fingers - step) as f64 * FINGER_WIDTH_MAX_UM;
    widths(kit)
        .into_iter()
        .filter(|width| fingers == step || width * fingers as f64 > fewer + 1e-9)
        .collect()
}

// The least area, then the fewest fingers or units, then the longest.
fn pick(candidates: &[Candidate]) -> Option<Candidate> {
    candidates.iter().copied().min_by(|a, b| {
        a.area_um2
            .total_cmp(&b.area_um2)
            .then(a.count.cmp(&b.count))
            .then(equivalent_length(b.stack).total_cmp(&equivalent_length(a.stack)))
    })
}

// A fit made at another temperature than the limits now give would size
// with the wrong UT, so it is refused until the kit is fitted again.
fn same_temperature(fit: &AcmFit, corner: &Corner) -> Result<()> {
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

fn fits_at<'a>(device: &'a DeviceFit, corners: &[Corner], (length, series): Stack) -> Result<Vec<&'a AcmFit>> {
    corners
        .iter()
        .map(|corner| {
            let fit = device.stack(&corner.name, length, series)?;
            same_temperature(fit, corner)?;
            Ok(fit)
        })
        .collect()
}

fn single_lengths(device: &DeviceFit) -> Result<Vec<f64>> {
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

// OTA

// One device of a matched pair in the OTA, at the branch current, with the
// current variance of the pair at each corner.
#[derive(Clone, Debug)]
struct Shape {
    stack: Stack,
    width_um: f64,
    fingers: usize,
    area_um2: f64,
    points: Vec<Operating>,
    variance: Vec<f64>,
}

fn shape(
    device: &DeviceFit,
    fits: &[&AcmFit],
    stack: Stack,
    width_um: f64,
    fingers: usize,
    abeta_pct_um: f64,
) -> Shape {
    let total = width_um * fingers as f64;
    let area_um2 = total * equivalent_length(stack);
    let points: Vec<Operating> = fits
        .iter()
        .map(|fit| operate(fit, device.cox_ff_um2, OTA_BRANCH_A, total, stack.0))
        .collect();
    let variance = points
        .iter()
        .map(|point| {
            current_variance(&Matched {
                gm_s: point.gm_s,
                current_a: OTA_BRANCH_A,
                area_um2,
                avt_mv_um: device.avt_mv_um,
                abeta_pct_um,
            })
        })
        .collect();
    Shape {
        stack,
        width_um,
        fingers,
        area_um2,
        points,
        variance,
    }
}

// The shapes that no smaller shape beats in variance at every corner.
fn front(mut shapes: Vec<Shape>) -> Vec<Shape> {
    shapes.sort_by(|a, b| {
        a.area_um2.total_cmp(&b.area_um2).then(
            a.variance
                .iter()
                .sum::<f64>()
                .total_cmp(&b.variance.iter().sum::<f64>()),
        )
    });
    let mut kept: Vec<Shape> = Vec::new();
    for shape in shapes {
        let beaten = kept
            .iter()
            .any(|other| other.variance.iter().zip(&shape.variance).all(|(a, b)| a <= b));
        if !beaten {
            kept.push(shape);
        }
    }
    kept
}

// Loads and mirrors of the OTA within the fit's reach, with their node's
// pole at POLE_MIN_HZ or more, at every corner.
fn ota_mirror_shapes(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    headroom: impl Fn(&Operating) -> f64,
) -> Result<Vec<Shape>> {
    let mut shapes = Vec::new();
    for stack in search_stacks(device, corners)? {
        let fits = fits_at(device, corners, stack)?;
        let beta = beta_constant(device, stack)?;
        for fingers in 1..=LOAD_FINGERS_MAX {
            for width in finger_widths(kit, fingers, 1) {
                let candidate = shape(device, &fits, stack, width, fingers, beta);
                let good = candidate.points.iter().all(|point| {
                    point.inversion <= MIRROR_INVERSION_MAX
                        && mirror_pole_hz(point) >= POLE_MIN_HZ
                        && headroom(point) >= HEADROOM_MARGIN_V
                });
                if good {
                    shapes.push(candidate);
                }
            }
        }
    }
    Ok(front(shapes))
}

struct PairShape {
    shape: Shape,
    weak: bool,
}

// Pair sides of one length and finger count, narrowest first.
fn pair_groups(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<Vec<Vec<PairShape>>> {
    let mut groups = Vec::new();
    for length in single_lengths(device)? {
        let stack = (length, 1);
        let fits = fits_at(device, corners, stack)?;
        for fingers in (4..=PAIR_FINGERS_MAX).step_by(4) {
            let group: Vec<PairShape> = finger_widths(kit, fingers, 4)
                .into_iter()
                .map(|width| {
                    let shape = shape(device, &fits, stack, width, fingers, device.abeta_pct_um);
                    let weak = shape.points.iter().all(|p| p.inversion <= WEAK_INVERSION_DESIGN);
                    PairShape { shape, weak }
                })
                .collect();
            groups.push(group);
        }
    }
    Ok(groups)
}

pub struct Ota {
    pub pair: SizedDevice,
    pub loads: SizedDevice,
    pub copies: SizedDevice,
    pub mirror: SizedDevice,
    pub headroom: Vec<Margin>,
}

fn ota_margins(pair: &[Operating], load: &[Operating], mirror: &[Operating]) -> Vec<Margin> {
    let mut margins = Vec::new();
    for ((pair, load), mirror) in pair.iter().zip(load).zip(mirror) {
        margins.push(Margin::new(Test::PairOverLoads, pair, pair_over_loads_v(pair, load)));
        margins.push(Margin::new(Test::PairTail, pair, pair_tail_v(pair)));
        margins.push(Margin::new(Test::OtaOutput, mirror, ota_output_v(mirror)));
        margins.push(Margin::new(
            Test::CopyUnderMirror,
            mirror,
            copy_under_mirror_v(mirror, load),
        ));
    }
    margins
}

// The pair, the NMOS loads and copies (one size) and the PMOS mirror M9 M10
// of least total gate area that meet the offset target, the poles and the
// headroom at every corner. For one pair length and finger count, a wider
// pair has less offset but a lower VSG, so the search takes the narrowest
// width that meets the target and then widens only while the pair stays in
// saturation above its loads.
pub fn size_ota(kit: &Kit, nmos: &DeviceFit, pmos: &DeviceFit, corners: &[Corner], target_v: f64) -> Result<Ota> {
    let loads = ota_mirror_shapes(kit, nmos, corners, |_| f64::INFINITY)?;
    let mirrors = ota_mirror_shapes(kit, pmos, corners, ota_output_v)?;
    for (shapes, what) in [(&loads, "NMOS load"), (&mirrors, "PMOS mirror M9 M10")] {
        if shapes.is_empty() {
            bail!(
                "no {what} of the fitted stacks keeps if at most {MIRROR_INVERSION_MAX} and its pole at {:.0} kHz or more at every corner",
                POLE_MIN_HZ * 1e-3
            );
        }
    }
    let groups = pair_groups(kit, pmos, corners)?;
    let target = target_v.powi(2);
    let count = corners.len();

    let mut best: Option<(f64, usize, usize, usize, usize)> = None;
    for (load_index, load) in loads.iter().enumerate() {
        for (mirror_index, mirror) in mirrors.iter().enumerate() {
            let fixed = 4.0 * load.area_um2 + 2.0 * mirror.area_um2;
            if best.is_some_and(|(area, ..)| fixed >= area) {
                continue;
            }
            let stacked =
                (0..count).all(|c| copy_under_mirror_v(&mirror.points[c], &load.points[c]) >= HEADROOM_MARGIN_V);
            if !stacked {
                continue;
            }
            let others: Vec<f64> = (0..count)
                .map(|c| 2.0 * load.variance[c] + mirror.variance[c])
                .collect();
            let meets = |side: &PairShape| {
                side.weak
                    && (0..count)
                        .all(|c| (others[c] + side.shape.variance[c]) / side.shape.points[c].gm_s.powi(2) <= target)
            };
            for (group_index, group) in groups.iter().enumerate() {
                let start = group.partition_point(|side| !meets(side));
                for (side_index, side) in group.iter().enumerate().skip(start) {
                    let area = fixed + 2.0 * side.shape.area_um2;
                    if best.is_some_and(|(least, ..)| area >= least) {
                        break;
                    }
                    let over = (0..count)
                        .all(|c| pair_over_loads_v(&side.shape.points[c], &load.points[c]) >= HEADROOM_MARGIN_V);
                    if !over {
                        break;
                    }
                    if side.shape.points.iter().all(|p| pair_tail_v(p) >= HEADROOM_MARGIN_V) {
                        best = Some((area, load_index, mirror_index, group_index, side_index));
                        break;
                    }
                }
            }
        }
    }

    let Some((_, load_index, mirror_index, group_index, side_index)) = best else {
        bail!(
            "no OTA pair meets the offset target of {:.2} mV in weak inversion and in saturation above loads whose poles and headroom hold at every corner",
            target_v * 1e3
        );
    };
    let (load, mirror) = (&loads[load_index], &mirrors[mirror_index]);
    let side = &groups[group_index][side_index].shape;
    let sized = |role, kind, fit, shape: &Shape| {
        SizedDevice::new(
            role,
            kind,
            fit,
            corners,
            shape.width_um,
            shape.stack,
            shape.fingers,
            OTA_BRANCH_A,
        )
    };
    let pair = sized(Role::Pair, MosKind::Pmos, pmos, side)?;
    pair.check_weak()?;
    let ota = Ota {
        loads: sized(Role::Loads, MosKind::Nmos, nmos, load)?,
        copies: sized(Role::Copies, MosKind::Nmos, nmos, load)?,
        mirror: sized(Role::Mirror, MosKind::Pmos, pmos, mirror)?,
        headroom: ota_margins(&side.points, &load.points, &mirror.points),
        pair,
    };
    for device in [&ota.loads, &ota.mirror] {
        device.check_fitted_range()?;
        check_poles(device.role.label(), &device.poles())?;
    }
    check_margins("OTA", &ota.headroom)?;
    Ok(ota)
}

struct OffsetContext<'a> {
    target_v: f64,
    corners: &'a [Corner],
    others: Vec<(&'a SizedDevice, &'a DeviceFit)>,
}

impl OffsetContext<'_> {
    // Variance of each term at each corner, the pair first.
    fn variances(&self, pair: &[Operating], pair_matched: &[Matched]) -> Vec<Vec<f64>> {
        self.corners
            .iter()
            .enumerate()
            .map(|(index, corner)| {
                let mut devices = vec![pair_matched[index].clone()];
                for (sized, fit) in &self.others {
                    devices.push(sized.matched(&corner.name, fit));
                }
                offset_variances(pair[index].gm_s, &devices).0
            })
            .collect()
    }
}

// Terms in the order of equation 16: M7-8, M9-10, M1-2, M3-4.
fn offset_budget(pair: &SizedDevice, pmos: &DeviceFit, context: &OffsetContext, limit_v: f64) -> OffsetBudget {
    let points: Vec<Operating> = context.corners.iter().map(|c| pair.at(&c.name).clone()).collect();
    let matched: Vec<Matched> = context.corners.iter().map(|c| pair.matched(&c.name, pmos)).collect();
    let variances = context.variances(&points, &matched);
    let mut roles = vec![Role::Pair];
    roles.extend(context.others.iter().map(|(sized, _)| sized.role));
    let mut terms: Vec<OffsetTerm> = roles
        .iter()
        .enumerate()
        .map(|(index, role)| OffsetTerm {
            role: *role,
            variance_v2: context
                .corners
                .iter()
                .zip(&variances)
                .map(|(corner, terms)| (corner.name.clone(), terms[index]))
                .collect(),
        })
        .collect();
    let pair_term = terms.remove(0);
    terms.insert(2, pair_term);
    let total_v = context
        .corners
        .iter()
        .zip(&variances)
        .map(|(corner, terms)| (corner.name.clone(), terms.iter().sum::<f64>().sqrt()))
        .collect();
    OffsetBudget {
        target_v: context.target_v,
        sized_for_v: context.target_v,
        missed: None,
        limit_v,
        terms,
        total_v,
    }
}

// COMPARATORS

fn weak_everywhere(fits: &[&AcmFit], current_a: f64, width_total: f64, length: f64) -> bool {
    fits.iter()
        .all(|fit| current_a / fit.specific_current(width_total, length) <= WEAK_INVERSION_DESIGN)
}

// Smallest pair in weak inversion at every corner.
fn size_comparator(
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

// MIRRORS

// The smallest single-device cascode over one unit whose two fingers stay
// at or under CASCODE_INVERSION_MAX at the unit's design current at every
// corner.
pub fn size_cascode(
    kit: &Kit,
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
    unit_current_a: f64,
) -> Result<SizedDevice> {
    let mut candidates = Vec::new();
    for length in single_lengths(device)? {
        let stack = (length, 1);
        let fits = fits_at(device, corners, stack)?;
        let found = widths(kit).into_iter().find(|width| {
            let total = width * MIRROR_UNIT_FINGERS as f64;
            fits.iter()
                .all(|fit| unit_current_a / fit.specific_current(total, length) <= CASCODE_INVERSION_MAX)
        });
        if let Some(width) = found {
            candidates.push(Candidate {
                stack,
                width_um: width,
                count: MIRROR_UNIT_FINGERS,
                area_um2: width * MIRROR_UNIT_FINGERS as f64 * length,
            });
        }
    }
    let Some(best) = pick(&candidates) else {
        bail!(
            "{} ({}): no cascode of two fingers up to {FINGER_WIDTH_MAX_UM} um keeps if at most {CASCODE_INVERSION_MAX} at {:.0} nA",
            role.label(),
            kind.key(),
            unit_current_a * 1e9
        );
    };
    SizedDevice::new(
        role,
        kind,
        device,
        corners,
        best.width_um,
        best.stack,
        MIRROR_UNIT_FINGERS,
        unit_current_a,
    )
}

struct MirrorPoint<'a> {
    fit: &'a AcmFit,
    cascode: &'a AcmFit,
}

impl MirrorPoint<'_> {
    fn unit(&self, device: &DeviceFit, unit: &SizedDevice, current_a: f64) -> Operating {
        let width = unit.width_um * unit.fingers as f64;
        operate(self.fit, device.cox_ff_um2, current_a, width, unit.length_um)
    }

    fn cascode(&self, device: &DeviceFit, cascode: &SizedDevice, current_a: f64) -> Operating {
        let width = cascode.width_um * cascode.fingers as f64;
        operate(self.cascode, device.cox_ff_um2, current_a, width, cascode.length_um)
    }
}

#[allow(clippy::too_many_arguments)]
fn mirror_at(
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
    cascode: &SizedDevice,
    (stack, width_um): (Stack, f64),
    (input_units, output_units): (usize, usize),
    (input_current_a, largest_current_a, sigma_max): (f64, f64, f64),
) -> Result<SizedMirror> {
    let unit = SizedDevice::new(
        role,
        kind,
        device,
        corners,
        width_um,
        stack,
        MIRROR_UNIT_FINGERS,
        input_current_a / input_units as f64,
    )?;
    let fits = fits_at(device, corners, stack)?;
    let cascode_fits = fits_at(device, corners, (cascode.length_um, cascode.series))?;
    let points: Vec<MirrorPoint> = fits
        .iter()
        .zip(&cascode_fits)
        .map(|(fit, cascode)| MirrorPoint { fit, cascode })
        .collect();
    let sigma_ratio = unit
        .corners
        .iter()
        .map(|point| {
            let sigma = unit_sigma(point.gm_over_id, device.avt_mv_um, unit.abeta_pct_um, unit.area_um2());
            (point.corner.clone(), ratio_sigma(sigma, input_units, output_units))
        })
        .collect();
    let largest = largest_current_a / input_units as f64;
    let largest_inversion = points
        .iter()
        .map(|point| (point.fit.corner.clone(), point.unit(device, &unit, largest).inversion))
        .collect();

    let mut headroom = Vec::new();
    for point in &points {
        match role {
            Role::OutputMirror => {
                let normal = CELL_CURRENT_MAX_A / input_units as f64;
                let at_normal = point.unit(device, &unit, normal);
                let at_limit = point.unit(device, &unit, largest);
                let imes = CELL_CURRENT_MAX_A / MIRROR_RATIO as f64;
                headroom.push(Margin::new(
                    Test::ImesOutput,
                    &at_normal,
                    imes_output_v(&at_normal, &point.cascode(device, cascode, normal), imes),
                ));
                headroom.push(Margin::new(
                    Test::DiodeSide,
                    &at_normal,
                    diode_side_v(&at_normal, CELL_CURRENT_MAX_A),
                ));
                headroom.push(Margin::new(
                    Test::DiodeSideAtLimit,
                    &at_limit,
                    diode_side_v(&at_limit, CELL_CURRENT_LIMIT_A),
                ));
                headroom.push(Margin::new(
                    Test::OutputCascode,
                    &at_limit,
                    cascode_input_v(&at_limit, &point.cascode(device, cascode, largest)),
                ));
            }
            _ => {
                let at = point.unit(device, &unit, largest);
                let above = point.cascode(device, cascode, largest);
                headroom.push(Margin::new(Test::DischargeOutput, &at, discharge_output_v(&at, &above)));
                headroom.push(Margin::new(Test::DischargeCascode, &at, cascode_input_v(&at, &above)));
            }
        }
    }
    Ok(SizedMirror {
        unit,
        cascode: Some(cascode.clone()),
        input_units,
        output_units,
        input_current_a,
        sigma_max,
        sigma_ratio,
        largest_current_a,
        largest_inversion,
        headroom,
        binding: String::new(),
        alternatives: Vec::new(),
    })
}

// For each stack and unit count the narrowest unit that meets every bound,
// and of these the least gate area with cascodes.
fn search_mirror(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    counts: &[(usize, usize)],
    build: impl Fn(Stack, f64, (usize, usize)) -> Result<SizedMirror>,
) -> Result<SizedMirror> {
    let mut found: Vec<(Candidate, SizedMirror)> = Vec::new();
    let mut tried: Vec<(usize, String)> = Vec::new();
    let mut last = String::new();
    for &(input, output) in counts {
        for stack in search_stacks(device, corners)? {
            let mut binding = format!("the kit's least width of {} um", um(kit.rules.gate_width_min));
            let mut met = false;
            for width in widths(kit) {
                let mirror = build(stack, width, (input, output))?;
                match mirror.check() {
                    Ok(()) => {
                        let mirror = SizedMirror {
                            binding: binding.clone(),
                            ..mirror
                        };
                        let candidate = Candidate {
                            stack,
                            width_um: width,
                            count: input + output,
                            area_um2: mirror.area_um2(),
                        };
                        tried.push((
                            input,
                            format!(
                                "L {}: {:.0} um2 at W {} um",
                                stack_label(stack.0, stack.1),
                                candidate.area_um2,
                                width
                            ),
                        ));
                        found.push((candidate, mirror));
                        met = true;
                        break;
                    }
                    Err(error) => binding = error.to_string(),
                }
            }
            if !met {
                tried.push((
                    input,
                    format!(
                        "L {}: none, the widest fails on {binding}",
                        stack_label(stack.0, stack.1)
                    ),
                ));
            }
            last = binding;
        }
    }
    let candidates: Vec<Candidate> = found.iter().map(|(candidate, _)| *candidate).collect();
    let Some(best) = pick(&candidates) else {
        bail!("no unit of the fitted stacks up to {FINGER_WIDTH_MAX_UM} um a finger meets every bound; the widest of the last tried gives: {last}");
    };
    let (_, mirror) = found
        .into_iter()
        .find(|(candidate, _)| *candidate == best)
        .expect("the pick is one of the candidates");
    let alternatives = tried
        .into_iter()
        .filter(|(input, _)| *input == mirror.input_units)
        .map(|(_, line)| line)
        .collect();
    Ok(SizedMirror { alternatives, ..mirror })
}

struct MirrorSpec {
    role: Role,
    cascode_role: Role,
    kind: MosKind,
    // the input current at which each cascode is sized
    cascode_current_a: f64,
    // input current of the sigma target, largest input current, and target
    currents: (f64, f64, f64),
}

fn size_mirror(
    kit: &Kit,
    device: &DeviceFit,
    corners: &[Corner],
    spec: &MirrorSpec,
    counts: &[(usize, usize)],
) -> Result<SizedMirror> {
    let mut cascodes = Vec::new();
    for &(input, _) in counts {
        let current = spec.cascode_current_a / input as f64;
        cascodes.push((
            input,
            size_cascode(kit, spec.cascode_role, spec.kind, device, corners, current)?,
        ));
    }
    search_mirror(kit, device, corners, counts, |stack, width, units| {
        let (_, cascode) = cascodes
            .iter()
            .find(|(input, _)| *input == units.0)
            .expect("sized above");
        mirror_at(
            spec.role,
            spec.kind,
            device,
            corners,
            cascode,
            (stack, width),
            units,
            spec.currents,
        )
    })
    .map_err(|e| {
        Error::new(format!(
            "{} ({}): {e}",
            spec.role.label().trim_end_matches(" unit"),
            spec.kind.key()
        ))
    })
}

// A and 1 units, or a multiple of both. Sigma is held at the smallest cell
// current, the fit's reach and the cascode's input at the current limit.
pub fn size_output_mirror(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<SizedMirror> {
    let counts: Vec<(usize, usize)> = (1..=OUTPUT_MIRROR_MULTIPLE_MAX)
        .map(|multiple| (MIRROR_RATIO * multiple, multiple))
        .collect();
    let spec = MirrorSpec {
        role: Role::OutputMirror,
        cascode_role: Role::OutputCascode,
        kind: MosKind::Pmos,
        cascode_current_a: CELL_CURRENT_MAX_A,
        currents: (CELL_CURRENT_MIN_A, CELL_CURRENT_LIMIT_A, OUTPUT_MIRROR_SIGMA_MAX),
    };
    size_mirror(kit, device, corners, &spec, &counts)
}

// 1:1 in an even number of units a side, so that the row has a common
// centroid.
pub fn size_discharge_mirror(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<SizedMirror> {
    let counts: Vec<(usize, usize)> = (2..=DISCHARGE_UNITS_MAX)
        .step_by(2)
        .map(|units| (units, units))
        .collect();
    let spec = MirrorSpec {
        role: Role::DischargeMirror,
        cascode_role: Role::DischargeCascode,
        kind: MosKind::Nmos,
        cascode_current_a: DISCHARGE_CURRENT_A,
        currents: (DISCHARGE_CURRENT_A, DISCHARGE_CURRENT_A, DISCHARGE_MIRROR_SIGMA_MAX),
    };
    size_mirror(kit, device, corners, &spec, &counts)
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

    let output_mirror = size_output_mirror(kit, pmos, corners)?;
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

// REPORT

fn significant(value: f64) -> String {
    let rounded: f64 = format!("{value:.4e}").parse().expect("formatted number parses");
    format!("{rounded:?}")
}

// Gate area and drawn area of one part of the core against its line in the
// plan's area budget.
#[derive(Clone, Debug, PartialEq)]
pub struct AreaLine {
    pub key: &'static str,
    pub part: &'static str,
    pub gate_um2: f64,
    pub drawn_um2: f64,
    pub plan_um2: f64,
}

pub const OTA_AREA_PLAN_UM2: f64 = 6_000.0;
pub const OUTPUT_MIRROR_AREA_PLAN_UM2: f64 = 16_000.0;
pub const DISCHARGE_MIRROR_AREA_PLAN_UM2: f64 = 2_000.0;
pub const CORE_AREA_PLAN_UM2: f64 = 66_500.0;

fn drawn_um2(cell: &Cell) -> Result<f64> {
    let bbox = cell
        .layout
        .bbox()
        .ok_or_else(|| Error::new(format!("cell {} draws nothing", cell.name)))?;
    Ok(bbox.area() as f64 * 1e-6)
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
        }
        devices.push(&self.comparator_high);
        devices.push(&self.comparator_low);
        devices
    }

    pub fn ota_gate_area_um2(&self) -> f64 {
        2.0 * (self.pair.area_um2() + self.loads.area_um2() + self.copies.area_um2() + self.mirror.area_um2())
    }

    // Each device drawn as a primitive of its own, before any block places
    // and routes them. M5 is not sized yet and is left out of the output
    // mirror's line.
    pub fn areas(&self, kit: &Kit) -> Result<Vec<AreaLine>> {
        let pair = drawn_um2(&self.pair.diff_pair()?.cell(kit, "area_pair")?)?;
        let mut ota = pair;
        for device in [&self.loads, &self.copies, &self.mirror] {
            ota += 2.0 * drawn_um2(&device.cell(kit, "area_device")?)?;
        }
        let output = drawn_um2(&self.output_mirror.primitive()?.cell(kit, "area_output")?)?;
        let discharge = drawn_um2(&self.discharge_mirror.primitive()?.cell(kit, "area_discharge")?)?;
        Ok(vec![
            AreaLine {
                key: "ota",
                part: "OTA pair, loads, copies and M9 M10",
                gate_um2: self.ota_gate_area_um2(),
                drawn_um2: ota,
                plan_um2: OTA_AREA_PLAN_UM2,
            },
            AreaLine {
                key: "output_mirror",
                part: "output mirror with cascodes",
                gate_um2: self.output_mirror.area_um2(),
                drawn_um2: output,
                plan_um2: OUTPUT_MIRROR_AREA_PLAN_UM2,
            },
            AreaLine {
                key: "discharge_mirror",
                part: "discharge mirror with cascodes",
                gate_um2: self.discharge_mirror.area_um2(),
                drawn_um2: discharge,
                plan_um2: DISCHARGE_MIRROR_AREA_PLAN_UM2,
            },
        ])
    }

    fn corner_header(&self, out: &mut String, first: &str) {
        write!(out, "{first:<28}").unwrap();
        for corner in &self.corners {
            write!(out, "{:>10}", corner.name).unwrap();
        }
        writeln!(out).unwrap();
    }

    fn corner_row(&self, out: &mut String, label: &str, values: &[(String, f64)], scale: f64, digits: usize) {
        write!(out, "{label:<28}").unwrap();
        for corner in &self.corners {
            match values.iter().find(|(name, _)| *name == corner.name) {
                Some((_, value)) => write!(out, "{:>10.digits$}", value * scale).unwrap(),
                None => write!(out, "{:>10}", "").unwrap(),
            }
        }
        writeln!(out).unwrap();
    }

    fn units_of(&self, device: &SizedDevice) -> (String, f64) {
        for mirror in self.mirrors() {
            if mirror.unit.role == device.role {
                return (
                    format!("{}:{}", mirror.input_units, mirror.output_units),
                    mirror.units() as f64 * device.area_um2(),
                );
            }
            if mirror
                .cascode
                .as_ref()
                .is_some_and(|cascode| cascode.role == device.role)
            {
                return ("each".into(), mirror.cascode_area_um2());
            }
        }
        (device.fingers.to_string(), device.area_um2())
    }

    pub fn report(&self, fitted_path: &Path) -> String {
        let mut out = String::new();
        let nominal = NOMINAL_CORNER;
        writeln!(
            out,
            "Sizing of the potentiostat core for {} from {}",
            self.kit,
            fitted_path.display()
        )
        .unwrap();
        writeln!(
            out,
            "Devices at {nominal}. W is one finger, an L of 4 x 20.0 is four units in series, and a mirror unit is {MIRROR_UNIT_FINGERS} fingers at the unit current with a cascode of {MIRROR_UNIT_FINGERS} fingers over it. Abeta in % um is the fit's, or for a stack the larger of it and the stack pairs' figure."
        )
        .unwrap();
        writeln!(
            out,
            "Currents: IREF {:.0} nA, OTA tail {:.0} nA, each comparator a {:.0} nA tail and a {:.0} nA second stage.",
            IREF_A * 1e9,
            OTA_TAIL_A * 1e9,
            COMPARATOR_TAIL_A * 1e9,
            COMPARATOR_SECOND_STAGE_A * 1e9
        )
        .unwrap();
        writeln!(out).unwrap();
        writeln!(
            out,
            "{:<28}{:>6}{:>8}{:>10}{:>8}{:>9}{:>9}{:>8}{:>8}{:>8}{:>8}{:>10}",
            "device", "kind", "W um", "L um", "units", "ID nA", "if", "gm/ID", "VGS V", "VDSAT", "Abeta", "area um2"
        )
        .unwrap();
        for device in self.devices() {
            let (units, area) = self.units_of(device);
            writeln!(
                out,
                "{:<28}{:>6}{:>8.2}{:>10}{:>8}{:>9.1}{:>9.3}{:>8.2}{:>8.3}{:>8.3}{:>8.3}{:>10.1}",
                device.role.label(),
                device.kind.key(),
                device.width_um,
                device.length_label(),
                units,
                device.current_a * 1e9,
                device.inversion,
                device.gm_over_id,
                device.vgs_v,
                device.vdsat_v,
                device.abeta_pct_um,
                area
            )
            .unwrap();
        }
        writeln!(out).unwrap();

        let tables: [(&str, fn(&Operating) -> f64); 3] = [
            ("Inversion level if over the corners", |point| point.inversion),
            ("VGS in V over the corners", |point| point.vgs_v),
            ("VDSAT in V over the corners", |point| point.vdsat_v),
        ];
        for (title, value) in tables {
            writeln!(out, "{title}").unwrap();
            self.corner_header(&mut out, "device");
            for device in self.devices() {
                let values: Vec<(String, f64)> = device
                    .corners
                    .iter()
                    .map(|point| (point.corner.clone(), value(point)))
                    .collect();
                self.corner_row(&mut out, device.role.label(), &values, 1.0, 3);
            }
            writeln!(out).unwrap();
        }

        writeln!(
            out,
            "Headroom on a {LOW_RAIL_V} V rail, in V left over with every device in saturation; each test needs {HEADROOM_MARGIN_V} V"
        )
        .unwrap();
        self.corner_header(&mut out, "test");
        let mut tests: Vec<Test> = Vec::new();
        let margins: Vec<&Margin> = self
            .ota_headroom
            .iter()
            .chain(self.mirrors().iter().flat_map(|mirror| mirror.headroom.iter()))
            .collect();
        for margin in &margins {
            if !tests.contains(&margin.test) {
                tests.push(margin.test);
            }
        }
        for test in tests {
            let values: Vec<(String, f64)> = margins
                .iter()
                .filter(|margin| margin.test == test)
                .map(|margin| (margin.corner.clone(), margin.margin_v))
                .collect();
            self.corner_row(&mut out, test.label(), &values, 1.0, 3);
        }
        writeln!(
            out,
            "Allowances: comparator delay {:.1} us on CT of {:.0} pF, steering switch {:.2} V, M5 {:.2} V, tail {:.2} V, OTA output {:.1} V, CE at VREF + {:.0} kOhm x ICE.",
            COMPARATOR_DELAY_S * 1e6,
            TIMING_CAPACITOR_F * 1e12,
            STEERING_SWITCH_V,
            FOLLOWER_VDS_V,
            TAIL_SATURATION_V,
            OTA_OUTPUT_V,
            STRIP_R1_OHM * 1e-3
        )
        .unwrap();
        writeln!(out).unwrap();

        writeln!(
            out,
            "Poles of the OTA's mirror nodes in kHz, gm over the gates of {GATES_PER_MIRROR_NODE} devices; each needs {:.0} kHz",
            POLE_MIN_HZ * 1e-3
        )
        .unwrap();
        self.corner_header(&mut out, "node");
        for device in [&self.loads, &self.mirror] {
            self.corner_row(&mut out, device.role.label(), &device.poles(), 1e-3, 1);
        }
        writeln!(out).unwrap();

        writeln!(
            out,
            "OTA offset budget, sigma referred to the input in mV (equations 15 to 17 of the reference)"
        )
        .unwrap();
        self.corner_header(&mut out, "term");
        for term in &self.offset.terms {
            let values: Vec<(String, f64)> = term
                .variance_v2
                .iter()
                .map(|(corner, variance)| (corner.clone(), variance.sqrt()))
                .collect();
            self.corner_row(&mut out, term.role.label(), &values, 1e3, 3);
        }
        self.corner_row(&mut out, "total", &self.offset.total_v, 1e3, 3);
        let (corner, total) = self.offset.worst();
        writeln!(
            out,
            "worst {:.3} mV at {corner}, target {:.2} mV ({OFFSET_TARGET_SHARE} of the {:.1} mV {OFFSET_ROW} limit)",
            total * 1e3,
            self.offset.target_v * 1e3,
            self.offset.limit_v * 1e3
        )
        .unwrap();
        if let Some(missed) = &self.offset.missed {
            writeln!(
                out,
                "target missed: {missed}; sized for the fallback of {:.2} mV ({OFFSET_FALLBACK_SHARE} of the limit)",
                self.offset.sized_for_v * 1e3
            )
            .unwrap();
        }
        writeln!(out).unwrap();

        writeln!(out, "Mirror ratio sigma in %").unwrap();
        self.corner_header(&mut out, "mirror");
        for mirror in self.mirrors() {
            let label = format!("{} at {:.0} nA", mirror.label(), mirror.input_current_a * 1e9);
            self.corner_row(&mut out, &label, &mirror.sigma_ratio, 100.0, 3);
        }
        for mirror in self.mirrors() {
            let (corner, sigma) = mirror.worst_sigma();
            writeln!(
                out,
                "{}: {}:{} units, worst {:.3} % at {corner} against {:.1} %, gate area {:.0} um2 with {:.0} um2 of cascodes",
                mirror.label(),
                mirror.input_units,
                mirror.output_units,
                sigma * 100.0,
                mirror.sigma_max * 100.0,
                mirror.area_um2(),
                mirror.cascode_area_um2()
            )
            .unwrap();
            writeln!(
                out,
                "{}: one width step narrower fails on {}",
                mirror.label(),
                mirror.binding
            )
            .unwrap();
            writeln!(
                out,
                "{}: the least area on each stack at {}:{} units",
                mirror.label(),
                mirror.input_units,
                mirror.output_units
            )
            .unwrap();
            for line in &mirror.alternatives {
                writeln!(out, "  {line}").unwrap();
            }
        }
        out
    }

    pub fn area_report(&self, kit: &Kit) -> Result<String> {
        let lines = self.areas(kit)?;
        let mut out = String::new();
        writeln!(out).unwrap();
        writeln!(
            out,
            "Area in um2, each device drawn as a primitive of its own with its dummies and ring"
        )
        .unwrap();
        writeln!(out, "{:<40}{:>10}{:>10}{:>10}", "part", "gate", "drawn", "plan").unwrap();
        for line in &lines {
            writeln!(
                out,
                "{:<40}{:>10.0}{:>10.0}{:>10.0}",
                line.part, line.gate_um2, line.drawn_um2, line.plan_um2
            )
            .unwrap();
        }
        let drawn: f64 = lines.iter().map(|line| line.drawn_um2).sum();
        let plan: f64 = lines.iter().map(|line| line.plan_um2).sum();
        writeln!(
            out,
            "{:<40}{:>10}{:>10.0}{:>10.0} of the {:.0} um2 plan",
            "these parts", "", drawn, plan, CORE_AREA_PLAN_UM2
        )
        .unwrap();
        Ok(out)
    }

    // The corner of the lowest load pole, for the AC comparison.
    fn lowest_load_pole(&self) -> (&Corner, &Operating) {
        let point = self
            .loads
            .corners
            .iter()
            .min_by(|a, b| mirror_pole_hz(a).total_cmp(&mirror_pole_hz(b)))
            .expect("every device is evaluated at every corner");
        let corner = self
            .corners
            .iter()
            .find(|corner| corner.name == point.corner)
            .expect("the same corners");
        (corner, point)
    }

    fn hottest(&self) -> &Corner {
        self.corners
            .iter()
            .max_by(|a, b| a.temp.total_cmp(&b.temp))
            .expect("checked on parse")
    }

    fn mirror_toml(out: &mut String, section: &str, cell: &str, mirror: &SizedMirror) {
        writeln!(out, "[{section}]").unwrap();
        writeln!(out, "cell = \"{cell}\"").unwrap();
        writeln!(out, "kind = \"{}\"", mirror.unit.kind.key()).unwrap();
        writeln!(out, "input_units = {}", mirror.input_units).unwrap();
        writeln!(out, "output_units = {}", mirror.output_units).unwrap();
        writeln!(out, "width_um = {}", significant(mirror.unit.width_um)).unwrap();
        writeln!(out, "length_um = {}", significant(mirror.unit.length_um)).unwrap();
        writeln!(out, "series = {}", mirror.unit.series).unwrap();
        writeln!(out, "cascode = {}", mirror.cascode.is_some()).unwrap();
        if let Some(cascode) = &mirror.cascode {
            writeln!(out, "cascode_width_um = {}", significant(cascode.width_um)).unwrap();
            writeln!(out, "cascode_length_um = {}", significant(cascode.length_um)).unwrap();
        }
        writeln!(out, "input_current_a = {}", significant(mirror.input_current_a)).unwrap();
        writeln!(
            out,
            "sigma_ratio_pct = {}",
            significant(mirror.sigma_at(NOMINAL_CORNER) * 100.0)
        )
        .unwrap();
        writeln!(out).unwrap();
    }

    pub fn sizing_toml(&self, fitted_path: &Path) -> String {
        let corner = self
            .corners
            .iter()
            .find(|corner| corner.name == NOMINAL_CORNER)
            .expect("checked on parse");
        let pair = &self.pair;
        let mut out = String::new();
        writeln!(
            out,
            "# Written by pistil-gen size --kit {} from {}.",
            self.kit,
            fitted_path.display()
        )
        .unwrap();
        writeln!(out, "kit = \"{}\"", self.kit).unwrap();
        writeln!(out, "corner = \"{}\"", corner.name).unwrap();
        writeln!(out, "temp = {}", significant(corner.temp)).unwrap();
        writeln!(out, "vdd = {}", significant(corner.vdd)).unwrap();
        writeln!(out).unwrap();
        writeln!(out, "[pair_device]").unwrap();
        writeln!(out, "cell = \"{PAIR_CELL}\"").unwrap();
        writeln!(out, "kind = \"{}\"", pair.kind.key()).unwrap();
        writeln!(out, "width_um = {}", significant(pair.width_um)).unwrap();
        writeln!(out, "length_um = {}", significant(pair.length_um)).unwrap();
        writeln!(out, "fingers = {}", pair.fingers).unwrap();
        writeln!(out, "vds_v = {}", significant(self.pair_vds_v)).unwrap();
        writeln!(out, "id_a = {}", significant(pair.current_a)).unwrap();
        writeln!(out, "vgs_v = {}", significant(pair.vgs_v)).unwrap();
        writeln!(out, "gm_s = {}", significant(pair.gm_s)).unwrap();
        writeln!(out, "inversion = {}", significant(pair.inversion)).unwrap();
        writeln!(out).unwrap();
        let (worst_corner, worst_v) = self.offset.worst();
        writeln!(out, "[offset]").unwrap();
        writeln!(out, "target_mv = {}", significant(self.offset.target_v * 1e3)).unwrap();
        writeln!(out, "sized_for_mv = {}", significant(self.offset.sized_for_v * 1e3)).unwrap();
        writeln!(out, "worst_mv = {}", significant(worst_v * 1e3)).unwrap();
        writeln!(out, "worst_corner = \"{worst_corner}\"").unwrap();
        writeln!(
            out,
            "predicted_mv = {}",
            significant(
                self.offset
                    .total_v
                    .iter()
                    .find(|(corner, _)| corner == NOMINAL_CORNER)
                    .map_or(f64::NAN, |(_, total)| total * 1e3)
            )
        )
        .unwrap();
        writeln!(out, "target_met = {}", self.offset.missed.is_none()).unwrap();
        writeln!(out).unwrap();
        Self::mirror_toml(&mut out, "output_mirror", OUTPUT_MIRROR_CELL, &self.output_mirror);
        Self::mirror_toml(
            &mut out,
            "discharge_mirror",
            DISCHARGE_MIRROR_CELL,
            &self.discharge_mirror,
        );

        let loads = &self.loads;
        let (pole_corner, point) = self.lowest_load_pole();
        writeln!(out, "[load_pole]").unwrap();
        writeln!(out, "cell = \"{LOAD_CELL}\"").unwrap();
        writeln!(out, "kind = \"{}\"", loads.kind.key()).unwrap();
        writeln!(out, "width_um = {}", significant(loads.width_um)).unwrap();
        writeln!(out, "length_um = {}", significant(loads.length_um)).unwrap();
        writeln!(out, "series = {}", loads.series).unwrap();
        writeln!(out, "fingers = {}", loads.fingers).unwrap();
        writeln!(out, "corner = \"{}\"", pole_corner.name).unwrap();
        writeln!(out, "temp = {}", significant(pole_corner.temp)).unwrap();
        writeln!(out, "vdd = {}", significant(pole_corner.vdd)).unwrap();
        writeln!(out, "current_a = {}", significant(loads.current_a)).unwrap();
        writeln!(out, "devices = {GATES_PER_MIRROR_NODE}").unwrap();
        writeln!(out, "gm_s = {}", significant(point.gm_s)).unwrap();
        writeln!(
            out,
            "gate_capacitance_f = {}",
            significant(GATES_PER_MIRROR_NODE as f64 * point.gate_capacitance_f)
        )
        .unwrap();
        writeln!(out, "pole_hz = {}", significant(mirror_pole_hz(point))).unwrap();
        writeln!(out).unwrap();

        let hot = self.hottest();
        let (pair_point, load_point) = (self.pair.at(&hot.name), self.loads.at(&hot.name));
        writeln!(out, "[headroom]").unwrap();
        writeln!(out, "figure = \"pair_vsd_v\"").unwrap();
        writeln!(out, "corner = \"{}\"", hot.name).unwrap();
        writeln!(out, "temp = {}", significant(hot.temp)).unwrap();
        writeln!(out, "vdd = {}", significant(LOW_RAIL_V)).unwrap();
        writeln!(out, "pair_cell = \"{PAIR_CELL}\"").unwrap();
        writeln!(out, "load_cell = \"{LOAD_CELL}\"").unwrap();
        writeln!(out, "vref_v = {}", significant(VREF_V)).unwrap();
        writeln!(out, "current_a = {}", significant(OTA_BRANCH_A)).unwrap();
        writeln!(out, "pair_vsg_v = {}", significant(pair_point.vgs_v)).unwrap();
        writeln!(out, "load_vgs_v = {}", significant(load_point.vgs_v)).unwrap();
        writeln!(
            out,
            "vsd_v = {}",
            significant(VREF_V + pair_point.vgs_v - load_point.vgs_v)
        )
        .unwrap();
        out
    }

    // sizing.toml and the subcircuits under `out`, built in full before
    // anything is written.
    // Gate and drawn area of each part against its line, one table each.
    pub fn area_toml(&self, kit: &Kit) -> Result<String> {
        let mut out = String::new();
        for line in self.areas(kit)? {
            writeln!(out).unwrap();
            writeln!(out, "[area.{}]", line.key).unwrap();
            writeln!(out, "gate_um2 = {}", significant(line.gate_um2)).unwrap();
            writeln!(out, "drawn_um2 = {}", significant(line.drawn_um2)).unwrap();
            writeln!(out, "plan_um2 = {}", significant(line.plan_um2)).unwrap();
        }
        Ok(out)
    }

    pub fn write(&self, kit: &Kit, fitted_path: &Path, out: &Path) -> Result<usize> {
        let toml = self.sizing_toml(fitted_path) + &self.area_toml(kit)?;
        let mut files = vec![(out.join("sizing.toml"), toml)];
        let spice = out.join("spice");
        let cells = [
            (PAIR_CELL, self.pair.cell(kit, PAIR_CELL)?),
            (LOAD_CELL, self.loads.cell(kit, LOAD_CELL)?),
            (
                OUTPUT_MIRROR_CELL,
                self.output_mirror.primitive()?.cell(kit, OUTPUT_MIRROR_CELL)?,
            ),
            (
                DISCHARGE_MIRROR_CELL,
                self.discharge_mirror.primitive()?.cell(kit, DISCHARGE_MIRROR_CELL)?,
            ),
        ];
        for (name, cell) in &cells {
            files.push((spice.join(format!("{name}.spice")), cell.spice(kit)?));
        }
        std::fs::create_dir_all(&spice).map_err(|e| Error::new(format!("cannot create {}: {e}", spice.display())))?;
        for (path, body) in &files {
            std::fs::write(path, body).map_err(|e| Error::new(format!("cannot write {}: {e}", path.display())))?;
        }
        Ok(cells.len())
    }
}

pub const PAIR_CELL: &str = "size_pair_unit";
pub const LOAD_CELL: &str = "size_load";
pub const OUTPUT_MIRROR_CELL: &str = "size_output_mirror";
pub const DISCHARGE_MIRROR_CELL: &str = "size_discharge_mirror";

#[cfg(test)]
mod tests {
    use super::*;

    fn fixture(kit: &str) -> Fitted {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("../../tests/cases/sizing")
            .join(format!("{kit}_fitted.toml"));
        let text = std::fs::read_to_string(&path).unwrap();
        Fitted::parse(&text, &path.display().to_string()).unwrap()
    }

    fn kit(name: &str) -> Kit {
        Kit::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits"), name).unwrap()
    }

    fn kit_fitted(name: &str) -> Fitted {
        Fitted::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits"), name).unwrap()
    }

    fn corners() -> Vec<Corner> {
        [("tt", 3.3, 27.0), ("ss_cold", 3.0, -40.0), ("ff_hot", 3.6, 85.0)]
            .into_iter()
            .map(|(name, vdd, temp)| Corner {
                name: name.into(),
                vdd,
                temp,
            })
            .collect()
    }

    fn limits() -> Limits {
        Limits {
            corners: corners(),
            offset_limit_v: 3e-3,
        }
    }

    fn close(value: f64, expected: f64, share: f64) -> bool {
        ((value - expected) / expected).abs() <= share
    }

    fn kit_sizing(name: &str) -> (Kit, Fitted, CoreSizing) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits");
        let kit = kit(name);
        let fitted = Fitted::load(&root, name).unwrap();
        let limits = Limits::load(&root, name).unwrap();
        let sizing = size(&kit, &fitted, &limits).unwrap();
        (kit, fitted, sizing)
    }

    // INVERSION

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

    // SEARCH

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

    #[test]
    fn front_keeps_only_shapes_that_no_smaller_one_beats() {
        let shape = |area_um2: f64, variance: [f64; 2]| Shape {
            stack: (20.0, 1),
            width_um: 1.0,
            fingers: 1,
            area_um2,
            points: Vec::new(),
            variance: variance.to_vec(),
        };
        let mut shapes = vec![
            shape(10.0, [4.0, 4.0]),
            shape(20.0, [3.0, 5.0]),
            shape(30.0, [4.0, 4.5]),
            shape(40.0, [1.0, 1.0]),
        ];
        let kept = |shapes: Vec<Shape>| -> Vec<f64> { front(shapes).iter().map(|s| s.area_um2).collect() };
        assert_eq!(kept(shapes.clone()), [10.0, 20.0, 40.0]);
        shapes.reverse();
        assert_eq!(kept(shapes), [10.0, 20.0, 40.0]);
    }

    // HEADROOM AND POLES

    fn point(corner: &str, vgs_v: f64, vdsat_v: f64) -> Operating {
        Operating {
            corner: corner.into(),
            inversion: 1.0,
            gm_over_id: 10.0,
            gm_s: 1e-6,
            vgs_v,
            vdsat_v,
            gate_capacitance_f: 1e-13,
        }
    }

    // 2.6 V rail, VDD/4 = 0.65 V, 1 us of comparator delay on 10 pF.
    #[test]
    fn headroom_tests_match_a_hand_calculation() {
        let unit = point("tt", 1.2, 0.2);
        let cascode = point("tt", 1.0, 0.12);
        // 0.65 - 0.5 uA x 1 us / 10 pF - 0.2 - 0.12 = 0.28
        assert!(close(imes_output_v(&unit, &cascode, 0.5e-6), 0.28, 1e-9));
        // 2.6 - 1.2 - 0.15 - (0.7 + 10 uA x 10 kOhm) = 0.45
        assert!(close(diode_side_v(&unit, 10e-6), 0.45, 1e-9));
        // 1.2 - 0.2 - 0.12 = 0.88
        assert!(close(cascode_input_v(&unit, &cascode), 0.88, 1e-9));
        // 0.65 - 100 nA x 1 us / 10 pF - 0.05 - 0.2 - 0.12 = 0.27
        assert!(close(discharge_output_v(&unit, &cascode), 0.27, 1e-9));
        // 0.7 + 1.0 - 1.2 - 0.12 = 0.38
        assert!(close(pair_over_loads_v(&cascode, &unit), 0.38, 1e-9));
        // 2.6 - 0.7 - 1.0 - 0.2 = 0.7
        assert!(close(pair_tail_v(&cascode), 0.7, 1e-9));
        // 2.6 - 2.0 - 0.2 = 0.4
        assert!(close(ota_output_v(&unit), 0.4, 1e-9));
        // 2.6 - 1.2 - 0.12 = 1.28
        assert!(close(copy_under_mirror_v(&unit, &cascode), 1.28, 1e-9));
    }

    #[test]
    fn a_margin_just_under_the_bound_is_refused_at_its_corner() {
        let margins = |cold: f64, hot: f64| {
            vec![
                Margin::new(Test::PairOverLoads, &point("ss_cold", 1.0, 0.1), cold),
                Margin::new(Test::PairOverLoads, &point("ff_hot", 1.0, 0.1), hot),
            ]
        };
        assert!(check_margins("OTA", &margins(0.1, 0.1)).is_ok());
        let hot = check_margins("OTA", &margins(0.2, 0.0999)).unwrap_err().to_string();
        assert!(hot.contains("pair over its loads") && hot.contains("ff_hot"), "{hot}");
        let cold = check_margins("OTA", &margins(0.0999, 0.2)).unwrap_err().to_string();
        assert!(cold.contains("ss_cold"), "{cold}");
    }

    // The first width of a scan at which `test` passes at every corner, and
    // the corners at which it fails one step narrower.
    fn boundary(mirrors: &[SizedMirror], test: Test) -> (f64, Vec<String>) {
        let fails = |mirror: &SizedMirror| -> Vec<String> {
            mirror
                .headroom
                .iter()
                .filter(|margin| margin.test == test && margin.margin_v < HEADROOM_MARGIN_V)
                .map(|margin| margin.corner.clone())
                .collect()
        };
        let index = mirrors
            .iter()
            .position(|mirror| fails(mirror).is_empty())
            .expect("the test passes at some width");
        assert!(index > 0, "{test:?} passes at the narrowest width");
        (mirrors[index].unit.width_um, fails(&mirrors[index - 1]))
    }

    // The output mirror's diode side runs out of room cold, where VSG is
    // highest, and the discharge output hot, where VDSAT is. At the edge of
    // each test only that corner fails.
    #[test]
    fn headroom_just_past_the_bound_fails_at_one_corner_only() {
        let kit = kit("sky130");
        let fitted = kit_fitted("sky130");
        let corners = corners();
        let pmos = &fitted.pmos;
        let cascode = size_cascode(&kit, Role::OutputCascode, MosKind::Pmos, pmos, &corners, 0.5e-6).unwrap();
        let output: Vec<SizedMirror> = widths(&kit)
            .into_iter()
            .map(|width| {
                mirror_at(
                    Role::OutputMirror,
                    MosKind::Pmos,
                    pmos,
                    &corners,
                    &cascode,
                    ((20.0, 1), width),
                    (20, 1),
                    (CELL_CURRENT_MIN_A, CELL_CURRENT_LIMIT_A, OUTPUT_MIRROR_SIGMA_MAX),
                )
                .unwrap()
            })
            .collect();
        let (_, failing) = boundary(&output, Test::DiodeSideAtLimit);
        assert_eq!(failing, ["ss_cold"]);

        let nmos = &fitted.nmos;
        let cascode = size_cascode(&kit, Role::DischargeCascode, MosKind::Nmos, nmos, &corners, 100e-9).unwrap();
        let discharge: Vec<SizedMirror> = widths(&kit)
            .into_iter()
            .map(|width| {
                mirror_at(
                    Role::DischargeMirror,
                    MosKind::Nmos,
                    nmos,
                    &corners,
                    &cascode,
                    ((20.0, 8), width),
                    (1, 1),
                    (DISCHARGE_CURRENT_A, DISCHARGE_CURRENT_A, DISCHARGE_MIRROR_SIGMA_MAX),
                )
                .unwrap()
            })
            .collect();
        let (_, failing) = boundary(&discharge, Test::DischargeOutput);
        assert_eq!(failing, ["ff_hot"]);
    }

    #[test]
    fn a_mirror_just_past_its_sigma_target_is_refused() {
        let (_, _, sizing) = kit_sizing("sky130");
        for mirror in sizing.mirrors() {
            let (corner, sigma) = mirror.worst_sigma().clone();
            let mut tight = mirror.clone();
            tight.sigma_max = sigma * 0.999;
            let error = tight.check().unwrap_err().to_string();
            assert!(error.contains("ratio sigma") && error.contains(&corner), "{error}");
            tight.sigma_max = sigma * 1.001;
            tight.check().unwrap();
        }
    }

    #[test]
    fn an_ota_mirror_just_under_its_pole_bound_is_refused() {
        let fitted = kit_fitted("sky130");
        let nominal = fitted.nmos.stack("tt", 20.0, 2).unwrap();
        let device = |width: f64| {
            SizedDevice::new(
                Role::Loads,
                MosKind::Nmos,
                &fitted.nmos,
                &corners(),
                width,
                (20.0, 2),
                1,
                OTA_BRANCH_A,
            )
            .unwrap()
        };
        let lowest = |width: f64| {
            device(width)
                .poles()
                .iter()
                .map(|(_, pole)| *pole)
                .fold(f64::INFINITY, f64::min)
        };
        // the pole falls with width from moderate inversion on, so bisect
        // for the width at which the lowest corner sits at the bound
        let (mut narrow, mut wide) = (0.42, 20.0);
        assert!(lowest(narrow) > POLE_MIN_HZ && lowest(wide) < POLE_MIN_HZ);
        for _ in 0..60 {
            let middle = 0.5 * (narrow + wide);
            if lowest(middle) > POLE_MIN_HZ {
                narrow = middle;
            } else {
                wide = middle;
            }
        }
        assert!(nominal.isq_na > 0.0);
        let just_under = device(wide * 1.001);
        let error = check_poles("loads M3 M4", &just_under.poles()).unwrap_err().to_string();
        assert!(error.contains("under 250 kHz"), "{error}");
        check_poles("loads M3 M4", &device(narrow * 0.999).poles()).unwrap();
    }

    // HAND FIGURES

    // Hand figures for a PMOS unit of the fixture's tt fit at L 20 um (ISQ
    // 25.05 nA, n 1.53, 27 C): two fingers of 10 um at 50 nA.
    #[test]
    fn acm_and_mirror_sigma_match_a_hand_calculation() {
        let fitted = fixture("sky130");
        let fit = fitted.pmos.acm("tt", 20.0).unwrap();
        assert_eq!((fit.isq_na, fit.slope, fit.temp), (25.05, 1.53, 27.0));
        let point = operate(fit, 3.0, 50e-9, 20.0, 20.0);
        // UT = 25.865 mV, IS = 25.05 nA, if = 1.996, gm/ID = 2 / (1.53 x 0.025865 x 2.7310)
        assert!(close(point.inversion, 1.996, 0.01), "{}", point.inversion);
        assert!(close(point.gm_over_id, 18.51, 0.01), "{}", point.gm_over_id);
        assert!(close(point.gm_s, 925.4e-9, 0.01), "{}", point.gm_s);
        // VDSAT = UT (sqrt(2.996) + 3) = 0.025865 x 4.7309
        assert!(close(point.vdsat_v, 0.12237, 0.001), "{}", point.vdsat_v);
        // 18.51 x 12 mV um = 0.2221 um over sqrt(400 um2) is 1.111 %, and 20:1 adds sqrt(1.05)
        let unit = unit_sigma(point.gm_over_id, 12.0, 0.0, 400.0);
        assert!(close(unit, 0.01111, 0.01), "{unit}");
        assert!(close(ratio_sigma(unit, 20, 1), 0.01138, 0.01));
        // with a beta term of 1 % um: sqrt(0.2221^2 + 0.01^2) / 20
        assert!(close(unit_sigma(point.gm_over_id, 12.0, 1.0, 400.0), 0.01112, 0.01));
    }

    // The same unit: qs = sqrt(2.996) - 1 = 0.7309, Cgs = 2/3 x 0.7309 x
    // 3.7309 / 2.7309^2 = 0.24377 of Cox WL, Cgb = 0.53 / 1.53 x (1 -
    // 0.24377) = 0.26196, so 0.50573 x 3 fF/um2 x 400 um2 = 606.9 fF. Two
    // gates on the node give a pole of 925.4 nS / (2 pi 1213.8 fF) = 121.3 kHz.
    #[test]
    fn gate_capacitance_and_pole_match_a_hand_calculation() {
        let fitted = fixture("sky130");
        let fit = fitted.pmos.acm("tt", 20.0).unwrap();
        let point = operate(fit, 3.0, 50e-9, 20.0, 20.0);
        assert!(
            close(point.gate_capacitance_f, 606.9e-15, 0.002),
            "{}",
            point.gate_capacitance_f
        );
        assert!(
            close(mirror_pole_hz(&point), 121.3e3, 0.002),
            "{}",
            mirror_pole_hz(&point)
        );
        // deep strong inversion tends to (2/3 + (n - 1) / 3n) Cox WL, weak
        // inversion to (n - 1) / n Cox WL
        let strong = gate_capacitance(fit, 1e8, 1.0, 3.0);
        assert!(close(strong, (2.0 / 3.0 + 0.53 / 4.59) * 3e-15, 0.001), "{strong}");
        let weak = gate_capacitance(fit, 1e-8, 1.0, 3.0);
        assert!(close(weak, 0.53 / 1.53 * 3e-15, 0.001), "{weak}");
    }

    #[test]
    fn pelgrom_sum_matches_a_hand_sum_for_two_terms() {
        let pair = Matched {
            gm_s: 2e-6,
            current_a: 75e-9,
            area_um2: 400.0,
            avt_mv_um: 12.0,
            abeta_pct_um: 1.0,
        };
        let load = Matched {
            gm_s: 0.8e-6,
            current_a: 75e-9,
            area_um2: 25.0,
            avt_mv_um: 8.0,
            abeta_pct_um: 2.0,
        };
        // pair: 2 (4e-12 x 0.36e-6 + 5.625e-15 x 0.25e-6) / 4e-12 = 0.7207e-6 V2
        // load: 2 (0.64e-12 x 2.56e-6 + 5.625e-15 x 16e-6) / 4e-12 = 0.8642e-6 V2
        let (terms, total) = offset_variances(2e-6, &[pair, load]);
        assert!(close(terms[0], 0.72070e-6, 1e-4), "{}", terms[0]);
        assert!(close(terms[1], 0.86420e-6, 1e-4), "{}", terms[1]);
        assert!(close(total, 1.5849e-6, 1e-4), "{total}");
    }

    #[test]
    fn worst_of_unequal_values_in_both_orders() {
        let a = vec![("tt".to_string(), 0.011), ("ss_cold".to_string(), 0.013)];
        let b = vec![("ss_cold".to_string(), 0.013), ("tt".to_string(), 0.011)];
        assert_eq!(worst(&a).unwrap(), &("ss_cold".to_string(), 0.013));
        assert_eq!(worst(&b).unwrap(), &("ss_cold".to_string(), 0.013));
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn mirror_worst_of_unequal_sigmas_in_both_orders() {
        let (_, _, sizing) = kit_sizing("sg13g2");
        let mut mirror = sizing.output_mirror.clone();
        mirror.sigma_ratio = vec![("tt".into(), 0.010), ("ff_hot".into(), 0.0125)];
        assert_eq!(mirror.worst_sigma().0, "ff_hot");
        mirror.sigma_ratio.reverse();
        assert_eq!(mirror.worst_sigma().0, "ff_hot");
    }

    #[test]
    fn limits_give_corners_and_the_offset_row() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits");
        let limits = Limits::load(&root, "sky130").unwrap();
        let names: Vec<&str> = limits.corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss_cold", "ff_hot"]);
        assert!(close(limits.offset_target_v(), 1.2e-3, 1e-9));
        let garbled = Limits::parse("[[corner]]\nname = \"tt\"\n", "limits").unwrap_err();
        assert!(garbled.to_string().contains("no number vdd"), "{garbled}");
        let no_row = Limits::parse(
            "[[corner]]\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n[[spec]]\nname = \"x\"\n",
            "limits",
        )
        .unwrap_err();
        assert!(no_row.to_string().contains("no offset_sigma row"), "{no_row}");
    }

    // KIT SIZINGS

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
        };
        let error = size(&kit("sg13g2"), &kit_fitted("sg13g2"), &tight)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("0.12 mV") && error.contains("nor the fallback of 0.14 mV"),
            "{error}"
        );
    }

    #[test]
    fn report_names_every_device_test_and_pole() {
        let (_, _, sizing) = kit_sizing("sky130");
        let report = sizing.report(Path::new("fitted.toml"));
        for label in [
            "pair M1 M2",
            "output cascode unit",
            "discharge cascode unit",
            "Imes output at 10 uA",
            "diode side at 20 uA",
            "discharge output",
            "pair over its loads",
            "Poles of the OTA",
            "one width step narrower fails on",
        ] {
            assert!(report.contains(label), "{label}:\n{report}");
        }
    }

    #[test]
    fn a_mirror_unit_is_drawn_as_two_fingers() {
        let mirror = Mirror {
            kind: MosKind::Pmos,
            input_units: 3,
            output_units: 1,
            width: nm(2.0),
            length: nm(2.0),
            series: 1,
            dummies: 1,
            cascode: None,
        };
        for name in ["sky130", "sg13g2"] {
            let cell = mirror.cell(&kit(name), "unit_fingers").unwrap();
            let strapped = cell.netlist.devices.iter().filter(|d| d.gate == "IN").count();
            assert_eq!(strapped, MIRROR_UNIT_FINGERS * 4, "{name}");
        }
    }

    #[test]
    fn a_stacked_mirror_is_drawn_with_its_own_cascode_and_a_stacked_pair_refused() {
        let (kit, _, sizing) = kit_sizing("sky130");
        let mut stacked = sizing.pair.clone();
        stacked.series = 2;
        assert!(stacked.diff_pair().unwrap_err().to_string().contains("no series units"));
        for mirror in sizing.mirrors() {
            let primitive = mirror.primitive().unwrap();
            assert_eq!(primitive.series, mirror.unit.series);
            let cascode = mirror.cascode.as_ref().unwrap();
            assert_eq!(
                primitive.cascode,
                Some(Cascode {
                    width: nm(cascode.width_um),
                    length: nm(cascode.length_um)
                })
            );
            let cell = primitive.cell(&kit, "stacked").unwrap();
            let fingers = MIRROR_UNIT_FINGERS * mirror.units();
            let gates = cell.netlist.devices.iter().filter(|d| d.gate == "IN").count();
            assert_eq!(gates, mirror.unit.series * fingers);
            let cascodes = cell.netlist.devices.iter().filter(|d| d.gate == "VCAS").count();
            assert_eq!(cascodes, fingers);
        }
    }
}
