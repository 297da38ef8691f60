use crate::cell::Cell;
use crate::fitted::{AcmFit, DeviceFit, Fitted};
use crate::geometry::{nm, um, Nm};
use crate::kit::{Kit, MosKind};
use crate::primitives::association::Association;
use crate::primitives::diff_pair::DiffPair;
use crate::primitives::mirror::{Cascode, Mirror};
use crate::primitives::mos::Mos;
use crate::{bail, Error, Result};
use std::fmt::Write;
use std::path::{Path, PathBuf};

// DESIGN INPUTS

pub const IREF_A: f64 = 100e-9;
pub const OTA_TAIL_A: f64 = 150e-9;
pub const OTA_BRANCH_A: f64 = OTA_TAIL_A / 2.0;
pub const MIRROR_RATIO: usize = 20;
pub const CELL_CURRENT_MIN_A: f64 = 1e-6;
// The CE limit's design value. The ce_current_limit row allows 12 to 30 uA
// over the corners, and the block that sets it is sized against that row.
pub const CELL_CURRENT_LIMIT_A: f64 = 20e-6;
pub const DISCHARGE_CURRENT_A: f64 = IREF_A;

// Two comparators with their second stages take 300 nA of the supply budget
// at tt, so each has a 100 nA tail and a 50 nA second stage.
pub const COMPARATOR_TAIL_A: f64 = 100e-9;
pub const COMPARATOR_SECOND_STAGE_A: f64 = 50e-9;

pub const OUTPUT_MIRROR_SIGMA_MAX: f64 = 0.012;
pub const DISCHARGE_MIRROR_SIGMA_MAX: f64 = 0.005;

// The OTA is sized for 0.4 of the offset_sigma limit. The prediction may read
// 30 % low and a 40-sample sigma reads up to a third high, and
// 0.4 x 3 mV x 1.3 x 1.33 is about 2.1 mV, still under the limit.
pub const OFFSET_TARGET_SHARE: f64 = 0.4;
pub const OFFSET_ROW: &str = "offset_sigma";
pub const NOMINAL_CORNER: &str = "tt";

// INVERSION WINDOWS

pub const WEAK_INVERSION_MAX: f64 = 1.0;
pub const MODERATE_INVERSION_MIN: f64 = 10.0;
pub const MODERATE_INVERSION_MAX: f64 = 100.0;
pub const MIRROR_INVERSION_MAX: f64 = 100.0;

// A weak-inversion pair is designed for half the bound at its worst corner,
// so that the error of the ACM fit cannot carry it out of weak inversion.
pub const WEAK_INVERSION_DESIGN: f64 = 0.5;

// Loads and mirrors take the longest fitted length near the bottom of their
// window, where they have the most area and add the least offset. The 20 %
// above the bound keeps the rounded width inside the window.
pub const MODERATE_INVERSION_DESIGN: f64 = 12.0;

// DRAWING

pub const FINGER_WIDTH_MAX_UM: f64 = 20.0;
pub const WIDTH_STEP_UM: f64 = 0.05;
pub const MIRROR_UNIT_FINGERS: usize = 2;
pub const DUMMIES: usize = 1;

// A candidate within this share of the smallest area is preferred when it is
// longer, since a longer device copies with less channel-length modulation,
// or when it has fewer fingers.
pub const AREA_SLACK: f64 = 1.1;

// Pair candidates whose worst if lies within this share of the highest are
// taken as level, since the width step moves if by a few percent.
pub const PAIR_INVERSION_SHARE: f64 = 0.9;

const PAIR_FINGERS_MAX: usize = 256;
const COMPARATOR_FINGERS_MAX: usize = 64;
const OUTPUT_MIRROR_MULTIPLE_MAX: usize = 8;
const DISCHARGE_UNITS_MAX: usize = 32;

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
}

// ACM

#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub corner: String,
    pub inversion: f64,
    pub gm_over_id: f64,
    pub gm_s: f64,
    pub vgs_v: f64,
}

// `width_um` is the whole device's width, all fingers together, and
// `length_um` the length of one unit of the fit's stack.
pub fn operate(fit: &AcmFit, current_a: f64, width_um: f64, length_um: f64) -> Operating {
    let inversion = current_a / fit.specific_current(width_um, length_um);
    let ratio = fit.gm_over_id(inversion);
    Operating {
        corner: fit.corner.clone(),
        inversion,
        gm_over_id: ratio,
        gm_s: ratio * current_a,
        vgs_v: fit.gate_voltage(inversion),
    }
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

// SIZED DEVICES

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Pair,
    Loads,
    Copies,
    Mirror,
    OutputMirror,
    DischargeMirror,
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
            Role::DischargeMirror => "discharge mirror unit",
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
            points.push(operate(fit, current_a, total_width, length_um));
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
            abeta_pct_um: device.abeta_pct_um,
        }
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

    // Moderate inversion at the nominal corner.
    pub fn check_moderate(&self) -> Result<()> {
        if !(MODERATE_INVERSION_MIN..=MODERATE_INVERSION_MAX).contains(&self.inversion) {
            bail!(
                "{}: if {:.2} at {NOMINAL_CORNER} is outside {MODERATE_INVERSION_MIN} to {MODERATE_INVERSION_MAX}",
                self.describe(),
                self.inversion
            );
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
// current shared among the input units.
#[derive(Clone, Debug, PartialEq)]
pub struct SizedMirror {
    pub unit: SizedDevice,
    pub input_units: usize,
    pub output_units: usize,
    pub cascode: bool,
    pub input_current_a: f64,
    pub sigma_max: f64,
    pub sigma_ratio: Vec<(String, f64)>,
    // unit if at the largest input current, where one is bounded
    pub limit_current_a: Option<f64>,
    pub limit_inversion: Vec<(String, f64)>,
}

impl SizedMirror {
    // Gate area of the mirror devices and, as the Mirror primitive draws one
    // cascode of the same size over each finger, of the cascodes.
    pub fn area_um2(&self) -> f64 {
        let rows = if self.cascode { 2.0 } else { 1.0 };
        rows * (self.input_units + self.output_units) as f64 * self.unit.area_um2()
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

    pub fn primitive(&self) -> Result<Mirror> {
        let (width, length) = (nm(self.unit.width_um), nm(self.unit.length_um));
        Ok(Mirror {
            kind: self.unit.kind,
            input_units: self.input_units,
            output_units: self.output_units,
            width,
            length,
            series: self.unit.series,
            dummies: DUMMIES,
            cascode: self.cascode.then_some(Cascode { width, length }),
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

// Among the candidates within AREA_SLACK of the smallest area, the longest,
// then the one of fewest fingers or units, then the smallest.
fn pick(candidates: &[Candidate]) -> Option<Candidate> {
    let smallest = candidates.iter().map(|c| c.area_um2).fold(f64::INFINITY, f64::min);
    candidates
        .iter()
        .filter(|c| c.area_um2 <= AREA_SLACK * smallest)
        .copied()
        .min_by(|a, b| {
            equivalent_length(b.stack)
                .total_cmp(&equivalent_length(a.stack))
                .then(a.count.cmp(&b.count))
                .then(a.area_um2.total_cmp(&b.area_um2))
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

// Every fitted stack of the device at the nominal corner, or its single
// devices only.
fn nominal_stacks(device: &DeviceFit, stacked: bool) -> Result<Vec<Stack>> {
    let stacks: Vec<Stack> = device
        .stacks(NOMINAL_CORNER)
        .into_iter()
        .filter(|&(_, series)| stacked || series == 1)
        .collect();
    if stacks.is_empty() {
        bail!("{} has no ACM fit at corner {NOMINAL_CORNER}", device.model);
    }
    Ok(stacks)
}

// Longest fitted stack, with the width that puts the device at
// MODERATE_INVERSION_DESIGN at the nominal corner.
fn size_moderate(
    kit: &Kit,
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
    current_a: f64,
) -> Result<SizedDevice> {
    let stack = nominal_stacks(device, true)?
        .into_iter()
        .max_by(|a, b| {
            equivalent_length(*a)
                .total_cmp(&equivalent_length(*b))
                .then(b.1.cmp(&a.1))
        })
        .expect("not empty");
    let fit = device.stack(NOMINAL_CORNER, stack.0, stack.1)?;
    let width_total = current_a / MODERATE_INVERSION_DESIGN / (fit.isq_na * 1e-9) * equivalent_length(stack);
    let fingers = (width_total / FINGER_WIDTH_MAX_UM).ceil().max(1.0) as usize;
    let step = nm(WIDTH_STEP_UM);
    let width = (nm(width_total / fingers as f64) + step / 2) / step * step;
    let width = um(width.max(kit.rules.gate_width_min));
    let sized = SizedDevice::new(role, kind, device, corners, width, stack, fingers, current_a)?;
    sized.check_moderate()?;
    Ok(sized)
}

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
    for stack in nominal_stacks(device, false)? {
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

    fn meets(&self, device: &DeviceFit, fits: &[&AcmFit], current: f64, total: f64, length: f64) -> bool {
        let points: Vec<Operating> = fits.iter().map(|fit| operate(fit, current, total, length)).collect();
        let matched: Vec<Matched> = points
            .iter()
            .map(|point| Matched {
                gm_s: point.gm_s,
                current_a: current,
                area_um2: total * length,
                avt_mv_um: device.avt_mv_um,
                abeta_pct_um: device.abeta_pct_um,
            })
            .collect();
        let target = self.target_v.powi(2);
        self.variances(&points, &matched)
            .iter()
            .all(|terms| terms.iter().sum::<f64>() <= target)
    }
}

// At each fitted length the narrowest pair that meets the offset target
// with if at most WEAK_INVERSION_DESIGN at every corner, in the fewest
// fingers. Of these the pair is the smallest of those nearest the design
// level. Where no length meets the target, the pair is refused.
fn size_pair(kit: &Kit, device: &DeviceFit, context: &OffsetContext) -> Result<SizedDevice> {
    let current = OTA_BRANCH_A;
    let mut levels = Vec::new();
    for stack in nominal_stacks(device, false)? {
        let fits = fits_at(device, context.corners, stack)?;
        let found = (4..=PAIR_FINGERS_MAX).step_by(4).find_map(|fingers| {
            widths(kit).into_iter().find_map(|width| {
                let total = width * fingers as f64;
                (weak_everywhere(&fits, current, total, stack.0)
                    && context.meets(device, &fits, current, total, stack.0))
                .then_some(Candidate {
                    stack,
                    width_um: width,
                    count: fingers,
                    area_um2: total * stack.0,
                })
            })
        });
        if let Some(candidate) = found {
            let total = candidate.width_um * candidate.count as f64;
            let level = fits
                .iter()
                .map(|fit| current / fit.specific_current(total, stack.0))
                .fold(0.0, f64::max);
            levels.push((candidate, level));
        }
    }
    let Some(best) = pick_level(&levels) else {
        // the others' share with the pair at its largest gm/ID
        let longest = *nominal_stacks(device, false)?.last().expect("not empty");
        let mut worst_share = (String::new(), 0.0);
        for corner in context.corners {
            let fit = device.stack(&corner.name, longest.0, longest.1)?;
            let gm = current / (fit.slope * fit.thermal_voltage());
            let share: f64 = context
                .others
                .iter()
                .map(|(sized, fit)| current_variance(&sized.matched(&corner.name, fit)) / gm.powi(2))
                .sum::<f64>()
                .sqrt();
            if share > worst_share.1 {
                worst_share = (corner.name.clone(), share);
            }
        }
        bail!(
            "no OTA pair meets the offset target of {:.2} mV: the loads, copies and mirror alone give {:.2} mV at {} with the pair at its largest gm/ID",
            context.target_v * 1e3,
            worst_share.1 * 1e3,
            worst_share.0
        );
    };
    let sized = SizedDevice::new(
        Role::Pair,
        MosKind::Pmos,
        device,
        context.corners,
        best.width_um,
        best.stack,
        best.count,
        current,
    )?;
    sized.check_weak()?;
    Ok(sized)
}

// Of the candidates and their worst-corner if, those within
// PAIR_INVERSION_SHARE of the highest if, and of them the smallest, then the
// one of fewest fingers.
fn pick_level(levels: &[(Candidate, f64)]) -> Option<Candidate> {
    let highest = levels.iter().map(|(_, level)| *level).fold(0.0, f64::max);
    levels
        .iter()
        .filter(|(_, level)| *level >= PAIR_INVERSION_SHARE * highest)
        .map(|(candidate, _)| *candidate)
        .min_by(|a, b| a.area_um2.total_cmp(&b.area_um2).then(a.count.cmp(&b.count)))
}

#[allow(clippy::too_many_arguments)]
fn mirror_sigmas(
    device: &DeviceFit,
    fits: &[&AcmFit],
    unit_current: f64,
    unit_width: f64,
    stack: Stack,
    input_units: usize,
    output_units: usize,
) -> Vec<(String, f64)> {
    fits.iter()
        .map(|fit| {
            let point = operate(fit, unit_current, unit_width, stack.0);
            let unit = unit_sigma(
                point.gm_over_id,
                device.avt_mv_um,
                device.abeta_pct_um,
                unit_width * equivalent_length(stack),
            );
            (fit.corner.clone(), ratio_sigma(unit, input_units, output_units))
        })
        .collect()
}

// A and 1 units, or a multiple of both, of one PMOS unit. Sigma is held at
// the smallest cell current and the inversion level at the current limit.
// Both mirrors take single devices only, as the Mirror primitive has no
// series units.
fn size_output_mirror(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<SizedMirror> {
    let mut candidates = Vec::new();
    for stack in nominal_stacks(device, false)? {
        let fits = fits_at(device, corners, stack)?;
        for multiple in 1..=OUTPUT_MIRROR_MULTIPLE_MAX {
            let (input, output) = (MIRROR_RATIO * multiple, multiple);
            for width in widths(kit) {
                let unit_width = width * MIRROR_UNIT_FINGERS as f64;
                let limit_current = CELL_CURRENT_LIMIT_A / input as f64;
                let bounded = fits
                    .iter()
                    .all(|fit| limit_current / fit.specific_current(unit_width, stack.0) <= MIRROR_INVERSION_MAX);
                let sigmas = mirror_sigmas(
                    device,
                    &fits,
                    CELL_CURRENT_MIN_A / input as f64,
                    unit_width,
                    stack,
                    input,
                    output,
                );
                if bounded && sigmas.iter().all(|(_, sigma)| *sigma <= OUTPUT_MIRROR_SIGMA_MAX) {
                    candidates.push(Candidate {
                        stack,
                        width_um: width,
                        count: multiple,
                        area_um2: (input + output) as f64 * unit_width * equivalent_length(stack),
                    });
                    break;
                }
            }
        }
    }
    let Some(best) = pick(&candidates) else {
        bail!(
            "output mirror ({}): no unit up to {FINGER_WIDTH_MAX_UM} um a finger and {} units meets {} % at {} uA with if at most {MIRROR_INVERSION_MAX} at {} uA",
            MosKind::Pmos.key(),
            (MIRROR_RATIO + 1) * OUTPUT_MIRROR_MULTIPLE_MAX,
            OUTPUT_MIRROR_SIGMA_MAX * 100.0,
            CELL_CURRENT_MIN_A * 1e6,
            CELL_CURRENT_LIMIT_A * 1e6
        );
    };
    finish_mirror(
        Role::OutputMirror,
        MosKind::Pmos,
        device,
        corners,
        best,
        (MIRROR_RATIO * best.count, best.count),
        CELL_CURRENT_MIN_A,
        OUTPUT_MIRROR_SIGMA_MAX,
        Some(CELL_CURRENT_LIMIT_A),
    )
}

// 1:1 in an even number of units a side, so that the row has a common centroid.
fn size_discharge_mirror(kit: &Kit, device: &DeviceFit, corners: &[Corner]) -> Result<SizedMirror> {
    let mut candidates = Vec::new();
    for stack in nominal_stacks(device, false)? {
        let fits = fits_at(device, corners, stack)?;
        for units in (2..=DISCHARGE_UNITS_MAX).step_by(2) {
            for width in widths(kit) {
                let unit_width = width * MIRROR_UNIT_FINGERS as f64;
                let sigmas = mirror_sigmas(
                    device,
                    &fits,
                    DISCHARGE_CURRENT_A / units as f64,
                    unit_width,
                    stack,
                    units,
                    units,
                );
                if sigmas.iter().all(|(_, sigma)| *sigma <= DISCHARGE_MIRROR_SIGMA_MAX) {
                    candidates.push(Candidate {
                        stack,
                        width_um: width,
                        count: units,
                        area_um2: 2.0 * units as f64 * unit_width * equivalent_length(stack),
                    });
                    break;
                }
            }
        }
    }
    let Some(best) = pick(&candidates) else {
        bail!(
            "discharge mirror ({}): no unit up to {FINGER_WIDTH_MAX_UM} um a finger and {DISCHARGE_UNITS_MAX} units a side meets {} % at {} nA",
            MosKind::Nmos.key(),
            DISCHARGE_MIRROR_SIGMA_MAX * 100.0,
            DISCHARGE_CURRENT_A * 1e9
        );
    };
    finish_mirror(
        Role::DischargeMirror,
        MosKind::Nmos,
        device,
        corners,
        best,
        (best.count, best.count),
        DISCHARGE_CURRENT_A,
        DISCHARGE_MIRROR_SIGMA_MAX,
        None,
    )
}

#[allow(clippy::too_many_arguments)]
fn finish_mirror(
    role: Role,
    kind: MosKind,
    device: &DeviceFit,
    corners: &[Corner],
    best: Candidate,
    (input_units, output_units): (usize, usize),
    input_current_a: f64,
    sigma_max: f64,
    limit_current_a: Option<f64>,
) -> Result<SizedMirror> {
    let unit_current = input_current_a / input_units as f64;
    let unit = SizedDevice::new(
        role,
        kind,
        device,
        corners,
        best.width_um,
        best.stack,
        MIRROR_UNIT_FINGERS,
        unit_current,
    )?;
    let fits = fits_at(device, corners, best.stack)?;
    let unit_width = best.width_um * MIRROR_UNIT_FINGERS as f64;
    let sigma_ratio = mirror_sigmas(
        device,
        &fits,
        unit_current,
        unit_width,
        best.stack,
        input_units,
        output_units,
    );
    let limit_inversion = match limit_current_a {
        Some(limit) => fits
            .iter()
            .map(|fit| {
                let current = limit / input_units as f64;
                (
                    fit.corner.clone(),
                    current / fit.specific_current(unit_width, best.stack.0),
                )
            })
            .collect(),
        None => Vec::new(),
    };
    let mirror = SizedMirror {
        unit,
        input_units,
        output_units,
        cascode: true,
        input_current_a,
        sigma_max,
        sigma_ratio,
        limit_current_a,
        limit_inversion,
    };
    let (corner, sigma) = mirror.worst_sigma();
    if !(*sigma <= sigma_max) {
        bail!(
            "{}: ratio sigma {:.3} % at {corner} is over {:.3} %",
            role.label(),
            sigma * 100.0,
            sigma_max * 100.0
        );
    }
    if let Some((corner, inversion)) = worst(&mirror.limit_inversion) {
        if !(*inversion <= MIRROR_INVERSION_MAX) {
            bail!(
                "{}: if {inversion:.1} at {corner} at the current limit is over {MIRROR_INVERSION_MAX}",
                role.label()
            );
        }
    }
    Ok(mirror)
}

pub fn size(kit: &Kit, fitted: &Fitted, limits: &Limits) -> Result<CoreSizing> {
    let corners = &limits.corners;
    let nmos = fitted.device(MosKind::Nmos);
    let pmos = fitted.device(MosKind::Pmos);

    let loads = size_moderate(kit, Role::Loads, MosKind::Nmos, nmos, corners, OTA_BRANCH_A)?;
    let copies = size_moderate(kit, Role::Copies, MosKind::Nmos, nmos, corners, OTA_BRANCH_A)?;
    let mirror = size_moderate(kit, Role::Mirror, MosKind::Pmos, pmos, corners, OTA_BRANCH_A)?;

    let context = OffsetContext {
        target_v: limits.offset_target_v(),
        corners,
        others: vec![(&copies, nmos), (&mirror, pmos), (&loads, nmos)],
    };
    let pair = size_pair(kit, pmos, &context)?;
    let offset = offset_budget(&pair, pmos, &context, limits.offset_limit_v);

    let output_mirror = size_output_mirror(kit, pmos, corners)?;
    let discharge_mirror = size_discharge_mirror(kit, nmos, corners)?;
    let comparator_high = size_comparator(kit, Role::ComparatorHigh, MosKind::Nmos, nmos, corners)?;
    let comparator_low = size_comparator(kit, Role::ComparatorLow, MosKind::Pmos, pmos, corners)?;

    Ok(CoreSizing {
        kit: kit.name.clone(),
        corners: corners.clone(),
        pair_vds_v: pmos.vds_v,
        pair,
        loads,
        copies,
        mirror,
        offset,
        output_mirror,
        discharge_mirror,
        comparator_high,
        comparator_low,
    })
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
        limit_v,
        terms,
        total_v,
    }
}

// REPORT

fn significant(value: f64) -> String {
    let rounded: f64 = format!("{value:.4e}").parse().expect("formatted number parses");
    format!("{rounded:?}")
}

impl CoreSizing {
    pub fn devices(&self) -> Vec<&SizedDevice> {
        vec![
            &self.pair,
            &self.loads,
            &self.copies,
            &self.mirror,
            &self.output_mirror.unit,
            &self.discharge_mirror.unit,
            &self.comparator_high,
            &self.comparator_low,
        ]
    }

    fn corner_header(&self, out: &mut String, first: &str) {
        write!(out, "{first:<24}").unwrap();
        for corner in &self.corners {
            write!(out, "{:>10}", corner.name).unwrap();
        }
        writeln!(out).unwrap();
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
            "Devices at {nominal}. W is one finger, an L of 2 x 20.0 is two units in series, and a mirror unit is {MIRROR_UNIT_FINGERS} fingers at the unit current."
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
            "{:<24}{:>6}{:>8}{:>10}{:>10}{:>9}{:>9}{:>8}{:>9}{:>10}",
            "device", "kind", "W um", "L um", "units", "ID nA", "if", "gm/ID", "gm nS", "area um2"
        )
        .unwrap();
        let mirrors = [&self.output_mirror, &self.discharge_mirror];
        for device in self.devices() {
            let (units, area) = match mirrors.iter().find(|m| m.unit.role == device.role) {
                Some(mirror) => (
                    format!("{}:{}", mirror.input_units, mirror.output_units),
                    mirror.area_um2(),
                ),
                None => (device.fingers.to_string(), device.area_um2()),
            };
            writeln!(
                out,
                "{:<24}{:>6}{:>8.2}{:>10}{:>10}{:>9.1}{:>9.3}{:>8.2}{:>9.1}{:>10.1}",
                device.role.label(),
                device.kind.key(),
                device.width_um,
                device.length_label(),
                units,
                device.current_a * 1e9,
                device.inversion,
                device.gm_over_id,
                device.gm_s * 1e9,
                area
            )
            .unwrap();
        }
        writeln!(out).unwrap();

        writeln!(out, "Inversion level if over the corners").unwrap();
        self.corner_header(&mut out, "device");
        for device in self.devices() {
            write!(out, "{:<24}", device.role.label()).unwrap();
            for corner in &self.corners {
                write!(out, "{:>10.3}", device.at(&corner.name).inversion).unwrap();
            }
            writeln!(out).unwrap();
        }
        writeln!(out).unwrap();

        writeln!(
            out,
            "OTA offset budget, sigma referred to the input in mV (equations 15 to 17 of the reference)"
        )
        .unwrap();
        self.corner_header(&mut out, "term");
        for term in &self.offset.terms {
            write!(out, "{:<24}", term.role.label()).unwrap();
            for (_, variance) in &term.variance_v2 {
                write!(out, "{:>10.3}", variance.sqrt() * 1e3).unwrap();
            }
            writeln!(out).unwrap();
        }
        write!(out, "{:<24}", "total").unwrap();
        for (_, total) in &self.offset.total_v {
            write!(out, "{:>10.3}", total * 1e3).unwrap();
        }
        writeln!(out).unwrap();
        let (corner, total) = self.offset.worst();
        writeln!(
            out,
            "worst {:.3} mV at {corner}, target {:.2} mV ({OFFSET_TARGET_SHARE} of the {:.1} mV {OFFSET_ROW} limit)",
            total * 1e3,
            self.offset.target_v * 1e3,
            self.offset.limit_v * 1e3
        )
        .unwrap();
        writeln!(out).unwrap();

        writeln!(out, "Mirror ratio sigma in %").unwrap();
        self.corner_header(&mut out, "mirror");
        for mirror in mirrors {
            let label = format!(
                "{} at {:.0} nA",
                mirror.unit.role.label().trim_end_matches(" unit"),
                mirror.input_current_a * 1e9
            );
            write!(out, "{label:<24}").unwrap();
            for (_, sigma) in &mirror.sigma_ratio {
                write!(out, "{:>10.3}", sigma * 100.0).unwrap();
            }
            writeln!(out).unwrap();
        }
        for mirror in mirrors {
            let (corner, sigma) = mirror.worst_sigma();
            writeln!(
                out,
                "{}: {}:{} units, cascode, worst {:.3} % at {corner} against {:.1} %, gate area with cascodes {:.0} um2",
                mirror.unit.role.label().trim_end_matches(" unit"),
                mirror.input_units,
                mirror.output_units,
                sigma * 100.0,
                mirror.sigma_max * 100.0,
                mirror.area_um2()
            )
            .unwrap();
            if let (Some(limit), Some((corner, inversion))) = (mirror.limit_current_a, worst(&mirror.limit_inversion)) {
                writeln!(
                    out,
                    "{}: unit if at {:.0} uA at most {inversion:.1} ({corner}), bound {MIRROR_INVERSION_MAX}",
                    mirror.unit.role.label().trim_end_matches(" unit"),
                    limit * 1e6
                )
                .unwrap();
            }
        }
        out
    }

    pub fn sizing_toml(&self, fitted_path: &Path) -> String {
        let corner = self
            .corners
            .iter()
            .find(|corner| corner.name == NOMINAL_CORNER)
            .expect("checked on parse");
        let pair = &self.pair;
        let mirror = &self.output_mirror;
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
        writeln!(out, "[output_mirror]").unwrap();
        writeln!(out, "cell = \"{OUTPUT_MIRROR_CELL}\"").unwrap();
        writeln!(out, "kind = \"{}\"", mirror.unit.kind.key()).unwrap();
        writeln!(out, "input_units = {}", mirror.input_units).unwrap();
        writeln!(out, "output_units = {}", mirror.output_units).unwrap();
        writeln!(out, "width_um = {}", significant(mirror.unit.width_um)).unwrap();
        writeln!(out, "length_um = {}", significant(mirror.unit.length_um)).unwrap();
        writeln!(out, "cascode = {}", mirror.cascode).unwrap();
        writeln!(out, "input_current_a = {}", significant(mirror.input_current_a)).unwrap();
        writeln!(
            out,
            "sigma_ratio_pct = {}",
            significant(mirror.sigma_at(NOMINAL_CORNER) * 100.0)
        )
        .unwrap();
        out
    }

    // sizing.toml and the two subcircuits under `out`, built in full before
    // anything is written.
    pub fn write(&self, kit: &Kit, fitted_path: &Path, out: &Path) -> Result<()> {
        let pair = self.pair.cell(kit, PAIR_CELL)?.spice(kit)?;
        let mirror = self
            .output_mirror
            .primitive()?
            .cell(kit, OUTPUT_MIRROR_CELL)?
            .spice(kit)?;
        let toml = self.sizing_toml(fitted_path);
        let spice = out.join("spice");
        std::fs::create_dir_all(&spice).map_err(|e| Error::new(format!("cannot create {}: {e}", spice.display())))?;
        for (path, body) in [
            (out.join("sizing.toml"), toml),
            (spice.join(format!("{PAIR_CELL}.spice")), pair),
            (spice.join(format!("{OUTPUT_MIRROR_CELL}.spice")), mirror),
        ] {
            std::fs::write(&path, body).map_err(|e| Error::new(format!("cannot write {}: {e}", path.display())))?;
        }
        Ok(())
    }
}

pub const PAIR_CELL: &str = "size_pair_unit";
pub const OUTPUT_MIRROR_CELL: &str = "size_output_mirror";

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

    fn close(value: f64, expected: f64, share: f64) -> bool {
        ((value - expected) / expected).abs() <= share
    }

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

    fn load_at(inversion: f64) -> SizedDevice {
        let fitted = fixture("sky130");
        let fit = fitted.nmos.acm("tt", 20.0).unwrap();
        let width = OTA_BRANCH_A / inversion / (fit.isq_na * 1e-9) * 20.0;
        SizedDevice::new(
            Role::Loads,
            MosKind::Nmos,
            &fitted.nmos,
            &corners(),
            width,
            (20.0, 1),
            1,
            OTA_BRANCH_A,
        )
        .unwrap()
    }

    #[test]
    fn load_just_outside_moderate_inversion_is_refused() {
        assert!(load_at(10.01).check_moderate().is_ok());
        assert!(load_at(99.9).check_moderate().is_ok());
        let low = load_at(9.99).check_moderate().unwrap_err().to_string();
        assert!(low.contains("loads M3 M4") && low.contains("9.99"), "{low}");
        let high = load_at(100.1).check_moderate().unwrap_err().to_string();
        assert!(high.contains("100.10"), "{high}");
    }

    #[test]
    fn pick_prefers_longer_then_fewer_within_the_slack_in_both_orders() {
        let candidate = |length_um, count, area_um2| Candidate {
            stack: (length_um, 1),
            width_um: 1.0,
            count,
            area_um2,
        };
        let mut candidates = vec![
            candidate(10.0, 4, 100.0),
            candidate(20.0, 8, 105.0),
            candidate(20.0, 4, 109.0),
            candidate(20.0, 4, 108.0),
            candidate(50.0, 1, 111.0),
        ];
        let expected = candidate(20.0, 4, 108.0);
        assert_eq!(pick(&candidates), Some(expected));
        candidates.reverse();
        assert_eq!(pick(&candidates), Some(expected));
        assert_eq!(pick(&[]), None);
    }

    #[test]
    fn pair_pick_takes_the_smallest_near_the_highest_level_in_both_orders() {
        let candidate = |length_um, area_um2| Candidate {
            stack: (length_um, 1),
            width_um: 10.0,
            count: 4,
            area_um2,
        };
        let mut levels = vec![
            (candidate(1.0, 42.0), 0.089),
            (candidate(2.0, 43.0), 0.349),
            (candidate(5.0, 198.0), 0.498),
            (candidate(10.0, 816.0), 0.499),
            (candidate(20.0, 3312.0), 0.5),
        ];
        assert_eq!(pick_level(&levels), Some(candidate(5.0, 198.0)));
        levels.reverse();
        assert_eq!(pick_level(&levels), Some(candidate(5.0, 198.0)));

        // 0.45 is the share of the highest level
        let inside = [(candidate(10.0, 100.0), 0.451), (candidate(20.0, 200.0), 0.5)];
        assert_eq!(pick_level(&inside), Some(candidate(10.0, 100.0)));
        let past = [(candidate(20.0, 200.0), 0.5), (candidate(10.0, 100.0), 0.449)];
        assert_eq!(pick_level(&past), Some(candidate(20.0, 200.0)));
        assert_eq!(pick_level(&[]), None);
    }

    fn kit_sizing(name: &str) -> (Kit, Fitted, CoreSizing) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits");
        let kit = kit(name);
        let fitted = Fitted::load(&root, name).unwrap();
        let limits = Limits::load(&root, name).unwrap();
        let sizing = size(&kit, &fitted, &limits).unwrap();
        (kit, fitted, sizing)
    }

    // The committed fits of both kits size within every bound, with the loads
    // and mirrors on the stack of two 20 um units, drawn as Associations.
    #[test]
    fn kit_fits_size_within_every_bound_with_stacked_loads() {
        for name in ["sky130", "sg13g2"] {
            let (kit, fitted, sizing) = kit_sizing(name);
            assert!(sizing.offset.worst().1 <= sizing.offset.target_v, "{name}");
            assert!(sizing.output_mirror.worst_sigma().1 <= OUTPUT_MIRROR_SIGMA_MAX);
            assert!(sizing.discharge_mirror.worst_sigma().1 <= DISCHARGE_MIRROR_SIGMA_MAX);
            for device in sizing.devices() {
                let stack = (device.length_um, device.series);
                assert!(fitted.device(device.kind).stacks("tt").contains(&stack), "{name}");
            }
            for device in [&sizing.loads, &sizing.copies, &sizing.mirror] {
                device.check_moderate().unwrap();
                assert_eq!((device.length_um, device.series), (20.0, 2), "{name}");
                assert!(device.mos().is_err());
                let cell = device.cell(&kit, "stack").unwrap();
                assert_eq!(cell.netlist.devices.iter().filter(|d| d.gate == "G").count(), 2);
            }

            // weak inversion near the design level, in few fingers
            let pair = &sizing.pair;
            pair.check_weak().unwrap();
            let (_, highest) = pair.inversion_range();
            assert!(highest > 0.8 * WEAK_INVERSION_DESIGN, "{name}: if {highest}");
            assert!(pair.fingers <= 8, "{name}: {} fingers", pair.fingers);
            pair.diff_pair().unwrap().cell(&kit, "pair").unwrap();
        }
    }

    #[test]
    fn a_stacked_mirror_is_drawn_and_a_stacked_pair_refused() {
        let (kit, _, sizing) = kit_sizing("sky130");
        let mut stacked = sizing.pair.clone();
        stacked.series = 2;
        assert!(stacked.diff_pair().unwrap_err().to_string().contains("no series units"));
        let mut mirror = sizing.output_mirror.clone();
        mirror.unit.series = 2;
        let primitive = mirror.primitive().unwrap();
        assert_eq!(primitive.series, 2);
        let cell = primitive.cell(&kit, "stacked").unwrap();
        let fingers = MIRROR_UNIT_FINGERS * (mirror.input_units + mirror.output_units);
        let gates = cell.netlist.devices.iter().filter(|d| d.gate == "IN").count();
        assert_eq!(gates, 2 * fingers);
        assert!(close(
            mirror.unit.area_um2(),
            2.0 * sizing.output_mirror.unit.area_um2(),
            1e-12
        ));
    }

    #[test]
    fn report_shows_a_stack_as_units_by_length() {
        let (_, _, sizing) = kit_sizing("sky130");
        let report = sizing.report(Path::new("fitted.toml"));
        let loads = report.lines().find(|line| line.starts_with("loads M3 M4")).unwrap();
        assert!(loads.contains(" 2 x 20.0 "), "{loads}");
        let pair = report.lines().find(|line| line.starts_with("pair M1 M2")).unwrap();
        assert!(!pair.contains(" x "), "{pair}");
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
        let sizing = size(&kit("sg13g2"), &fixture("sg13g2"), &limits()).unwrap();
        let mut mirror = sizing.output_mirror.clone();
        mirror.sigma_ratio = vec![("tt".into(), 0.010), ("ff_hot".into(), 0.0125)];
        assert_eq!(mirror.worst_sigma().0, "ff_hot");
        mirror.sigma_ratio.reverse();
        assert_eq!(mirror.worst_sigma().0, "ff_hot");
    }

    // Hand figures for a PMOS unit of the fixture's tt fit at L 20 um (ISQ
    // 25.05 nA, n 1.53, 27 C): two fingers of 10 um at 50 nA.
    #[test]
    fn acm_and_mirror_sigma_match_a_hand_calculation() {
        let fitted = fixture("sky130");
        let fit = fitted.pmos.acm("tt", 20.0).unwrap();
        assert_eq!((fit.isq_na, fit.slope, fit.temp), (25.05, 1.53, 27.0));
        let point = operate(fit, 50e-9, 20.0, 20.0);
        // UT = 25.865 mV, IS = 25.05 nA, if = 1.996, gm/ID = 2 / (1.53 x 0.025865 x 2.7310)
        assert!(close(point.inversion, 1.996, 0.01), "{}", point.inversion);
        assert!(close(point.gm_over_id, 18.51, 0.01), "{}", point.gm_over_id);
        assert!(close(point.gm_s, 925.4e-9, 0.01), "{}", point.gm_s);
        // 18.51 x 12 mV um = 0.2221 um over sqrt(400 um2) is 1.111 %, and 20:1 adds sqrt(1.05)
        let unit = unit_sigma(point.gm_over_id, 12.0, 0.0, 400.0);
        assert!(close(unit, 0.01111, 0.01), "{unit}");
        assert!(close(ratio_sigma(unit, 20, 1), 0.01138, 0.01));
        // with a beta term of 1 % um: sqrt(0.2221^2 + 0.01^2) / 20
        assert!(close(unit_sigma(point.gm_over_id, 12.0, 1.0, 400.0), 0.01112, 0.01));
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

    fn kit(name: &str) -> Kit {
        Kit::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits"), name).unwrap()
    }

    fn limits() -> Limits {
        Limits {
            corners: corners(),
            offset_limit_v: 3e-3,
        }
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

    #[test]
    fn sg13g2_fixture_sizes_within_every_bound() {
        let kit = kit("sg13g2");
        let fitted = fixture("sg13g2");
        let sizing = size(&kit, &fitted, &limits()).unwrap();
        sizing.pair.check_weak().unwrap();
        for device in [&sizing.loads, &sizing.copies, &sizing.mirror] {
            device.check_moderate().unwrap();
        }
        assert!(sizing.offset.worst().1 <= sizing.offset.target_v);
        assert!(sizing.output_mirror.worst_sigma().1 <= OUTPUT_MIRROR_SIGMA_MAX);
        assert!(sizing.discharge_mirror.worst_sigma().1 <= DISCHARGE_MIRROR_SIGMA_MAX);
        for device in sizing.devices() {
            assert!(device.width_um <= FINGER_WIDTH_MAX_UM);
            assert!(nm(device.width_um) >= kit.rules.gate_width_min);
            assert!(fitted.device(device.kind).lengths("tt").contains(&device.length_um));
            assert_eq!(device.series, 1);
        }
        let terms: Vec<Role> = sizing.offset.terms.iter().map(|term| term.role).collect();
        assert_eq!(terms, [Role::Copies, Role::Mirror, Role::Pair, Role::Loads]);
        sizing.pair.diff_pair().unwrap().cell(&kit, "pair").unwrap();
        sizing.output_mirror.primitive().unwrap().cell(&kit, "mirror").unwrap();
    }

    #[test]
    fn an_offset_target_out_of_reach_is_refused_with_its_figures() {
        let error = size(&kit("sky130"), &fixture("sky130"), &limits())
            .unwrap_err()
            .to_string();
        assert!(
            error.starts_with("no OTA pair meets the offset target of 1.20 mV"),
            "{error}"
        );
        assert!(error.contains(" mV at "), "{error}");
    }
}
