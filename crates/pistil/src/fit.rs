use crate::fitted::{pair_sigma, pinch_off, thermal_voltage, AcmFit, DeviceFit, Fitted, StackMismatch};
use crate::kit::{DeviceSpec, Kit, MosKind};
use crate::simulation::{corners, run_ngspice, Corner, Raw, Simulation};
use crate::{bail, Error, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

pub const VDS_V: f64 = 1.65;
pub const SWEEP_WIDTH_UM: f64 = 10.0;
// Unit length and units in series. The stacks of 20 um units stand in for
// devices of 40 to 160 um, which no SKY130 model card holds.
pub const SWEEP_GEOMETRIES: [(f64, usize); 8] = [
    (1.0, 1),
    (2.0, 1),
    (5.0, 1),
    (10.0, 1),
    (20.0, 1),
    (20.0, 2),
    (20.0, 4),
    (20.0, 8),
];
pub const SWEEP_STOP_V: f64 = 2.5;
pub const SWEEP_STEP_V: f64 = 0.025;

pub const MISMATCH_SIDES_UM: [f64; 3] = [2.0, 5.0, 10.0];
pub const MISMATCH_PAIRS: usize = 200;
pub const WEAK_INVERSION: f64 = 0.1;
pub const STRONG_INVERSION: f64 = 30.0;
pub const MISMATCH_STEP_V: f64 = 0.005;
pub const MISMATCH_CORNER: &str = "tt";

// Stacks whose pairs check the Pelgrom constants, at the width of a
// least-area mirror.
pub const STACK_MISMATCH_GEOMETRIES: [(f64, usize); 3] = [(20.0, 2), (20.0, 4), (20.0, 8)];
pub const STACK_MISMATCH_WIDTH_UM: f64 = 1.0;

// Gate capacitance at tt in strong inversion. The difference of two lengths
// leaves the overlap and fringe out.
pub const COX_LENGTHS_UM: [f64; 2] = [10.0, 20.0];
pub const COX_GATE_V: f64 = 2.5;
pub const COX_FREQUENCY_HZ: f64 = 1e3;
pub const COX_CORNER: &str = "tt";

// Points within three decades of the lowest current of a curve are left out
// of the window, as leakage and ngspice's gmin across the junctions bend
// gm/ID there.
pub const FLOOR_MARGIN: f64 = 1e3;
pub const LOW_SIDE: f64 = 0.9;
// A quarter of the weak-inversion gm/ID is reached near if = 50. The window
// stops there rather than at if = 100, as the SKY130 curves bend away from
// ACM above it and the sizing biases no device that high.
pub const HIGH_SIDE: f64 = 0.25;
pub const WINDOW_POINTS_MIN: usize = 8;

pub const SIGNIFICANT_DIGITS: usize = 4;

const KINDS: [MosKind; 2] = [MosKind::Nmos, MosKind::Pmos];
const WORKERS: usize = 2;

pub fn kind_named(text: &str) -> Option<MosKind> {
    KINDS.into_iter().find(|kind| kind.key() == text)
}

// ACM

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Acm {
    pub specific_current: f64,
    pub slope: f64,
    pub vt0: f64,
    pub residual: f64,
}

// Least squares of VG = VT0 + n VP at one IS, returning (VT0, n, rms).
fn line_at(vg: &[f64], id: &[f64], ut: f64, specific_current: f64) -> (f64, f64, f64) {
    let count = vg.len() as f64;
    let vp: Vec<f64> = id.iter().map(|i| ut * pinch_off(i / specific_current)).collect();
    let mean_x = vp.iter().sum::<f64>() / count;
    let mean_y = vg.iter().sum::<f64>() / count;
    let mut sxx = 0.0;
    let mut sxy = 0.0;
    for (x, y) in vp.iter().zip(vg) {
        sxx += (x - mean_x) * (x - mean_x);
        sxy += (x - mean_x) * (y - mean_y);
    }
    let slope = sxy / sxx;
    let vt0 = mean_y - slope * mean_x;
    let square: f64 = vp.iter().zip(vg).map(|(x, y)| (y - vt0 - slope * x).powi(2)).sum();
    (vt0, slope, (square / count).sqrt())
}

// IS by a scan over eight decades below the largest current and two above,
// then a golden-section search around the best step.
pub fn fit_acm(vg: &[f64], id: &[f64], ut: f64) -> Result<Acm> {
    if vg.len() != id.len() || vg.len() < 3 {
        bail!("an ACM fit needs three or more points");
    }
    if id.iter().any(|i| !(*i > 0.0 && i.is_finite())) {
        bail!("an ACM fit needs positive currents");
    }
    let largest = id.iter().cloned().fold(f64::MIN, f64::max).log10();
    let rms = |log_is: f64| line_at(vg, id, ut, 10f64.powf(log_is)).2;
    let step = 0.05;
    let low = largest - 8.0;
    let steps = (10.0 / step) as usize;
    let mut best = 0;
    let mut best_rms = f64::INFINITY;
    for k in 0..=steps {
        let value = rms(low + k as f64 * step);
        if value < best_rms {
            best_rms = value;
            best = k;
        }
    }
    if best == 0 || best == steps {
        bail!(
            "the IS search ends at its bound ({:.3e} A)",
            10f64.powf(low + best as f64 * step)
        );
    }
    let golden = (5f64.sqrt() - 1.0) / 2.0;
    let mut a = low + (best - 1) as f64 * step;
    let mut b = low + (best + 1) as f64 * step;
    let mut c = b - golden * (b - a);
    let mut d = a + golden * (b - a);
    let (mut fc, mut fd) = (rms(c), rms(d));
    for _ in 0..100 {
        if fc < fd {
            b = d;
            d = c;
            fd = fc;
            c = b - golden * (b - a);
            fc = rms(c);
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + golden * (b - a);
            fd = rms(d);
        }
    }
    let specific_current = 10f64.powf((a + b) / 2.0);
    let (vt0, slope, residual) = line_at(vg, id, ut, specific_current);
    if !(slope > 0.0 && vt0.is_finite()) {
        bail!("the ACM fit gives a slope factor of {slope}");
    }
    Ok(Acm {
        specific_current,
        slope,
        vt0,
        residual,
    })
}

// gm/ID by central differences of ln ID; the end points have none.
pub fn measured_gm_over_id(vg: &[f64], id: &[f64]) -> Vec<Option<f64>> {
    (0..vg.len())
        .map(|i| {
            if i == 0 || i + 1 == vg.len() {
                None
            } else {
                Some((id[i + 1].ln() - id[i - 1].ln()) / (vg[i + 1] - vg[i - 1]))
            }
        })
        .collect()
}

// The fit window as a range of indices: from the gm/ID peak down while gm/ID
// stays above LOW_SIDE of the peak and clear of the floor, and up while it
// stays above HIGH_SIDE of the peak.
pub fn fit_window(vg: &[f64], id: &[f64]) -> Result<std::ops::Range<usize>> {
    let floor = id.iter().cloned().fold(f64::INFINITY, f64::min);
    let ratio = measured_gm_over_id(vg, id);
    let clear = |i: usize| id[i] >= FLOOR_MARGIN * floor && ratio[i].is_some();
    let Some(peak) = (0..vg.len())
        .filter(|&i| clear(i))
        .max_by(|&a, &b| ratio[a].unwrap().total_cmp(&ratio[b].unwrap()))
    else {
        bail!("no point is three decades above the lowest current");
    };
    let top = ratio[peak].unwrap();
    if !(top > 0.0) {
        bail!("gm/ID does not rise anywhere");
    }
    let mut start = peak;
    while start > 0 && clear(start - 1) && ratio[start - 1].unwrap() >= LOW_SIDE * top {
        start -= 1;
    }
    let mut end = peak + 1;
    while end < vg.len() && ratio[end].is_some_and(|r| r >= HIGH_SIDE * top) {
        end += 1;
    }
    if end - start < WINDOW_POINTS_MIN {
        bail!(
            "the fit window holds {} points, fewer than {WINDOW_POINTS_MIN}",
            end - start
        );
    }
    Ok(start..end)
}

// SWEEP DATA

#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    pub device: MosKind,
    pub corner: String,
    pub temp: f64,
    pub width_um: f64,
    pub lengths_um: Vec<f64>,
    pub series: Vec<usize>,
    pub vg: Vec<f64>,
    // One curve per geometry, magnitudes in A.
    pub id: Vec<Vec<f64>>,
}

impl Sweep {
    pub fn fit(&self, index: usize) -> Result<AcmFit> {
        let length = self.lengths_um[index];
        let series = self.series[index];
        let what = || {
            format!(
                "{} at {} W = {} um L = {series} x {length} um",
                self.device.key(),
                self.corner,
                self.width_um
            )
        };
        let id = &self.id[index];
        let window = fit_window(&self.vg, id).map_err(|e| Error::new(format!("{}: {e}", what())))?;
        let ut = thermal_voltage(self.temp);
        let acm =
            fit_acm(&self.vg[window.clone()], &id[window], ut).map_err(|e| Error::new(format!("{}: {e}", what())))?;
        Ok(AcmFit {
            corner: self.corner.clone(),
            temp: self.temp,
            width_um: self.width_um,
            length_um: length,
            series,
            isq_na: acm.specific_current * length * series as f64 / self.width_um * 1e9,
            slope: acm.slope,
            vt0_v: acm.vt0,
            residual_mv: acm.residual * 1e3,
        })
    }

    pub fn fits(&self) -> Result<Vec<AcmFit>> {
        (0..self.lengths_um.len()).map(|i| self.fit(i)).collect()
    }
}

const SWEEP_KEYS: [&str; 4] = ["device", "corner", "temp_c", "vg_v"];

fn current_column(width_um: f64, length_um: f64, series: usize) -> String {
    if series == 1 {
        format!("id_w{width_um}_l{length_um}")
    } else {
        format!("id_w{width_um}_l{length_um}_s{series}")
    }
}

fn parse_current_column(name: &str) -> Option<(f64, f64, usize)> {
    let (width, rest) = name.strip_prefix("id_w")?.split_once("_l")?;
    let (length, series) = match rest.split_once("_s") {
        Some((length, series)) => (length, series.parse().ok().filter(|s| *s > 1)?),
        None => (rest, 1),
    };
    Some((width.parse().ok()?, length.parse().ok()?, series))
}

pub fn write_sweeps(sweeps: &[Sweep]) -> Result<String> {
    let Some(first) = sweeps.first() else {
        bail!("no sweep to write");
    };
    let mut text = SWEEP_KEYS.join(",");
    for (length, series) in first.lengths_um.iter().zip(&first.series) {
        write!(text, ",{}", current_column(first.width_um, *length, *series)).unwrap();
    }
    text.push('\n');
    for sweep in sweeps {
        if sweep.width_um != first.width_um || sweep.lengths_um != first.lengths_um || sweep.series != first.series {
            bail!("sweeps of different sizes cannot share one file");
        }
        for (point, vg) in sweep.vg.iter().enumerate() {
            write!(text, "{},{},{},{}", sweep.device.key(), sweep.corner, sweep.temp, vg).unwrap();
            for curve in &sweep.id {
                write!(text, ",{:.4e}", curve[point]).unwrap();
            }
            text.push('\n');
        }
    }
    Ok(text)
}

// A CSV file as its header and rows of fields, with each row's line number.
struct Table {
    origin: String,
    header: Vec<String>,
    rows: Vec<(usize, Vec<String>)>,
}

impl Table {
    fn read(path: &Path) -> Result<Table> {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("cannot read {origin} ({e})")))?;
        let mut lines = text
            .lines()
            .enumerate()
            .filter(|(_, line)| !line.trim().is_empty())
            .peekable();
        while lines.next_if(|(_, line)| line.starts_with('#')).is_some() {}
        let Some((_, header)) = lines.next() else {
            bail!("{origin} is empty");
        };
        let header: Vec<String> = header.split(',').map(|f| f.trim().to_string()).collect();
        let rows: Vec<(usize, Vec<String>)> = lines
            .map(|(index, line)| (index + 1, line.split(',').map(|f| f.trim().to_string()).collect()))
            .collect();
        if rows.is_empty() {
            bail!("{origin} has a header and no rows");
        }
        for (line, fields) in &rows {
            if fields.len() != header.len() {
                bail!(
                    "{origin} line {line}: {} fields where the header has {}",
                    fields.len(),
                    header.len()
                );
            }
        }
        Ok(Table { origin, header, rows })
    }

    fn expect_leading(&self, keys: &[&str]) -> Result<()> {
        if self.header.len() < keys.len() || self.header[..keys.len()] != *keys {
            bail!("{}: the header does not begin with {}", self.origin, keys.join(","));
        }
        Ok(())
    }

    fn number(&self, line: usize, fields: &[String], column: usize) -> Result<f64> {
        let field = &fields[column];
        match field.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => bail!(
                "{} line {line}: {} is not a number: '{field}'",
                self.origin,
                self.header[column]
            ),
        }
    }

    fn positive(&self, line: usize, fields: &[String], column: usize) -> Result<f64> {
        let value = self.number(line, fields, column)?;
        if !(value > 0.0) {
            bail!(
                "{} line {line}: {} is not positive: '{}'",
                self.origin,
                self.header[column],
                fields[column]
            );
        }
        Ok(value)
    }

    fn count(&self, line: usize, fields: &[String], column: usize) -> Result<usize> {
        let field = &fields[column];
        field.parse::<usize>().map_err(|_| {
            Error::new(format!(
                "{} line {line}: {} is not a count: '{field}'",
                self.origin, self.header[column]
            ))
        })
    }

    fn device(&self, line: usize, fields: &[String]) -> Result<MosKind> {
        kind_named(&fields[0]).ok_or_else(|| {
            Error::new(format!(
                "{} line {line}: device '{}' is neither nmos nor pmos",
                self.origin, fields[0]
            ))
        })
    }
}

pub fn read_sweeps(path: &Path) -> Result<Vec<Sweep>> {
    let table = Table::read(path)?;
    let origin = &table.origin;
    table.expect_leading(&SWEEP_KEYS)?;
    let mut sizes = Vec::new();
    for name in &table.header[SWEEP_KEYS.len()..] {
        let Some(size) = parse_current_column(name) else {
            bail!("{origin}: column {name} is not id_wW_lL or id_wW_lL_sS");
        };
        sizes.push(size);
    }
    if sizes.is_empty() || sizes.iter().any(|(w, _, _)| *w != sizes[0].0) {
        bail!("{origin}: the current columns need one common width");
    }
    let width_um = sizes[0].0;
    let lengths_um: Vec<f64> = sizes.iter().map(|(_, l, _)| *l).collect();
    let series: Vec<usize> = sizes.iter().map(|(_, _, s)| *s).collect();
    let mut sweeps: Vec<Sweep> = Vec::new();
    for (line, fields) in &table.rows {
        let device = table.device(*line, fields)?;
        let corner = fields[1].clone();
        if corner.is_empty() {
            bail!("{origin} line {line}: no corner");
        }
        let temp = table.number(*line, fields, 2)?;
        let vg = table.number(*line, fields, 3)?;
        let known = sweeps.iter().position(|s| s.device == device && s.corner == corner);
        let index = match known {
            Some(index) if index + 1 == sweeps.len() => index,
            Some(_) => bail!(
                "{origin} line {line}: {} {corner} resumes after another curve",
                device.key()
            ),
            None => {
                sweeps.push(Sweep {
                    device,
                    corner: corner.clone(),
                    temp,
                    width_um,
                    lengths_um: lengths_um.clone(),
                    series: series.clone(),
                    vg: Vec::new(),
                    id: vec![Vec::new(); lengths_um.len()],
                });
                sweeps.len() - 1
            }
        };
        let sweep = &mut sweeps[index];
        if sweep.temp != temp {
            bail!(
                "{origin} line {line}: temperature {temp} differs from {} earlier in the curve",
                sweep.temp
            );
        }
        if sweep.vg.last().is_some_and(|last| vg <= *last) {
            bail!("{origin} line {line}: vg_v {vg} does not rise");
        }
        sweep.vg.push(vg);
        for (curve, column) in (SWEEP_KEYS.len()..table.header.len()).enumerate() {
            let id = table.positive(*line, fields, column)?;
            sweep.id[curve].push(id);
        }
    }
    Ok(sweeps)
}

// MISMATCH DATA

// Currents of one pair, devices a and b, at the weak and strong biases, each
// a step below and above.
#[derive(Clone, Debug, PartialEq)]
pub struct PairSample {
    pub device: MosKind,
    pub side_um: f64,
    pub sample: usize,
    pub weak_vg: f64,
    pub strong_vg: f64,
    pub step: f64,
    pub a: [f64; 4],
    pub b: [f64; 4],
}

pub const WEAK_LOW: usize = 0;
pub const WEAK_HIGH: usize = 1;
pub const STRONG_LOW: usize = 2;
pub const STRONG_HIGH: usize = 3;

const MISMATCH_KEYS: [&str; 14] = [
    "device",
    "side_um",
    "sample",
    "weak_vg_v",
    "strong_vg_v",
    "step_v",
    "a_weak_low_a",
    "a_weak_high_a",
    "a_strong_low_a",
    "a_strong_high_a",
    "b_weak_low_a",
    "b_weak_high_a",
    "b_strong_low_a",
    "b_strong_high_a",
];

// dVT and dbeta/beta of a against b from d ln ID = -g dVT + dbeta/beta at
// the weak and the strong bias, with g the pair's mean gm/ID there.
pub fn pair_difference(step: f64, a: &[f64; 4], b: &[f64; 4]) -> (f64, f64) {
    let ratio = |low: usize, high: usize| {
        let a = (a[high] / a[low]).ln();
        let b = (b[high] / b[low]).ln();
        (a + b) / (4.0 * step)
    };
    let log_ratio = |low: usize, high: usize| ((a[low] / b[low]).ln() + (a[high] / b[high]).ln()) / 2.0;
    let weak_g = ratio(WEAK_LOW, WEAK_HIGH);
    let strong_g = ratio(STRONG_LOW, STRONG_HIGH);
    let weak = log_ratio(WEAK_LOW, WEAK_HIGH);
    let strong = log_ratio(STRONG_LOW, STRONG_HIGH);
    let dvt = (strong - weak) / (weak_g - strong_g);
    let dbeta = weak + weak_g * dvt;
    (dvt, dbeta)
}

impl PairSample {
    pub fn difference(&self) -> (f64, f64) {
        pair_difference(self.step, &self.a, &self.b)
    }
}

pub fn write_pairs(samples: &[PairSample]) -> String {
    let mut text = MISMATCH_KEYS.join(",");
    text.push('\n');
    for s in samples {
        write!(
            text,
            "{},{},{},{},{},{}",
            s.device.key(),
            s.side_um,
            s.sample,
            s.weak_vg,
            s.strong_vg,
            s.step
        )
        .unwrap();
        write_currents(&mut text, &s.a, &s.b);
    }
    text
}

fn write_currents(text: &mut String, a: &[f64; 4], b: &[f64; 4]) {
    for current in a.iter().chain(b) {
        write!(text, ",{current:.8e}").unwrap();
    }
    text.push('\n');
}

fn read_currents(table: &Table, line: usize, fields: &[String], first: usize) -> Result<([f64; 4], [f64; 4])> {
    let mut currents = [0.0; 8];
    for (k, current) in currents.iter_mut().enumerate() {
        *current = table.positive(line, fields, first + k)?;
    }
    Ok((currents[..4].try_into().unwrap(), currents[4..].try_into().unwrap()))
}

pub fn read_pairs(path: &Path) -> Result<Vec<PairSample>> {
    let table = Table::read(path)?;
    if table.header != MISMATCH_KEYS {
        bail!("{}: the header is not {}", table.origin, MISMATCH_KEYS.join(","));
    }
    let mut samples = Vec::new();
    for (line, fields) in &table.rows {
        let device = table.device(*line, fields)?;
        let sample = table.count(*line, fields, 2)?;
        let (a, b) = read_currents(&table, *line, fields, 6)?;
        let step = table.positive(*line, fields, 5)?;
        samples.push(PairSample {
            device,
            side_um: table.positive(*line, fields, 1)?,
            sample,
            weak_vg: table.number(*line, fields, 3)?,
            strong_vg: table.number(*line, fields, 4)?,
            step,
            a,
            b,
        });
    }
    Ok(samples)
}

// STACK MISMATCH DATA

// A pair of stacks of `series` units of `length_um` at `width_um`, with its
// currents as in a PairSample.
#[derive(Clone, Debug, PartialEq)]
pub struct StackPair {
    pub device: MosKind,
    pub width_um: f64,
    pub length_um: f64,
    pub series: usize,
    pub sample: usize,
    pub weak_vg: f64,
    pub strong_vg: f64,
    pub step: f64,
    pub a: [f64; 4],
    pub b: [f64; 4],
}

impl StackPair {
    pub fn area_um2(&self) -> f64 {
        self.width_um * self.length_um * self.series as f64
    }

    pub fn difference(&self) -> (f64, f64) {
        pair_difference(self.step, &self.a, &self.b)
    }
}

const STACK_KEYS: [&str; 8] = [
    "device",
    "width_um",
    "length_um",
    "series",
    "sample",
    "weak_vg_v",
    "strong_vg_v",
    "step_v",
];

pub fn write_stack_pairs(samples: &[StackPair]) -> String {
    let mut text = STACK_KEYS
        .iter()
        .chain(&MISMATCH_KEYS[6..])
        .cloned()
        .collect::<Vec<_>>()
        .join(",");
    text.push('\n');
    for s in samples {
        write!(
            text,
            "{},{},{},{},{},{},{},{}",
            s.device.key(),
            s.width_um,
            s.length_um,
            s.series,
            s.sample,
            s.weak_vg,
            s.strong_vg,
            s.step
        )
        .unwrap();
        write_currents(&mut text, &s.a, &s.b);
    }
    text
}

pub fn read_stack_pairs(path: &Path) -> Result<Vec<StackPair>> {
    let table = Table::read(path)?;
    let expected: Vec<&str> = STACK_KEYS.iter().chain(&MISMATCH_KEYS[6..]).cloned().collect();
    if table.header != expected {
        bail!("{}: the header is not {}", table.origin, expected.join(","));
    }
    let mut samples = Vec::new();
    for (line, fields) in &table.rows {
        let series = table.count(*line, fields, 3)?;
        if series < 2 {
            bail!("{} line {line}: series {series} is not a stack", table.origin);
        }
        let (a, b) = read_currents(&table, *line, fields, STACK_KEYS.len())?;
        samples.push(StackPair {
            device: table.device(*line, fields)?,
            width_um: table.positive(*line, fields, 1)?,
            length_um: table.positive(*line, fields, 2)?,
            series,
            sample: table.count(*line, fields, 4)?,
            weak_vg: table.number(*line, fields, 5)?,
            strong_vg: table.number(*line, fields, 6)?,
            step: table.positive(*line, fields, 7)?,
            a,
            b,
        });
    }
    Ok(samples)
}

// GATE CAPACITANCE DATA

// Gate capacitance of one device at |VGS| = vgs_v with drain, source and bulk
// together.
#[derive(Clone, Debug, PartialEq)]
pub struct GateCapacitance {
    pub device: MosKind,
    pub corner: String,
    pub temp: f64,
    pub vgs_v: f64,
    pub frequency_hz: f64,
    pub width_um: f64,
    pub length_um: f64,
    pub capacitance_f: f64,
}

// C from the imaginary part of the AC current into a gate driven by 1 V.
pub fn capacitance(imaginary_a: f64, frequency_hz: f64) -> f64 {
    imaginary_a / (2.0 * std::f64::consts::PI * frequency_hz)
}

// Cox in fF/um2 from two lengths at one width, so that the overlap and the
// fringe, which do not grow with L, drop out.
pub fn oxide_capacitance(short: &GateCapacitance, long: &GateCapacitance) -> Result<f64> {
    if short.width_um != long.width_um || !(long.length_um > short.length_um) {
        bail!(
            "{}: Cox needs two lengths at one width, not W = {} L = {} and W = {} L = {}",
            short.device.key(),
            short.width_um,
            short.length_um,
            long.width_um,
            long.length_um
        );
    }
    let cox = (long.capacitance_f - short.capacitance_f) / (short.width_um * (long.length_um - short.length_um)) * 1e15;
    if !(cox > 0.0 && cox.is_finite()) {
        bail!(
            "{}: the gate capacitance falls from {} F at L = {} um to {} F at L = {} um",
            short.device.key(),
            short.capacitance_f,
            short.length_um,
            long.capacitance_f,
            long.length_um
        );
    }
    Ok(cox)
}

const COX_KEYS: [&str; 8] = [
    "device",
    "corner",
    "temp_c",
    "vgs_v",
    "frequency_hz",
    "width_um",
    "length_um",
    "capacitance_f",
];

pub fn write_capacitances(rows: &[GateCapacitance]) -> String {
    let mut text = COX_KEYS.join(",");
    text.push('\n');
    for c in rows {
        writeln!(
            text,
            "{},{},{},{},{},{},{},{:.8e}",
            c.device.key(),
            c.corner,
            c.temp,
            c.vgs_v,
            c.frequency_hz,
            c.width_um,
            c.length_um,
            c.capacitance_f
        )
        .unwrap();
    }
    text
}

pub fn read_capacitances(path: &Path) -> Result<Vec<GateCapacitance>> {
    let table = Table::read(path)?;
    if table.header != COX_KEYS {
        bail!("{}: the header is not {}", table.origin, COX_KEYS.join(","));
    }
    let mut rows = Vec::new();
    for (line, fields) in &table.rows {
        if fields[1].is_empty() {
            bail!("{} line {line}: no corner", table.origin);
        }
        rows.push(GateCapacitance {
            device: table.device(*line, fields)?,
            corner: fields[1].clone(),
            temp: table.number(*line, fields, 2)?,
            vgs_v: table.positive(*line, fields, 3)?,
            frequency_hz: table.positive(*line, fields, 4)?,
            width_um: table.positive(*line, fields, 5)?,
            length_um: table.positive(*line, fields, 6)?,
            capacitance_f: table.positive(*line, fields, 7)?,
        });
    }
    Ok(rows)
}

// Cox of one device from its two rows.
pub fn device_cox(rows: &[GateCapacitance], kind: MosKind) -> Result<f64> {
    let mut own: Vec<&GateCapacitance> = rows.iter().filter(|c| c.device == kind).collect();
    if own.len() != 2 {
        bail!(
            "{}: Cox needs two gate capacitances, the data hold {}",
            kind.key(),
            own.len()
        );
    }
    own.sort_by(|a, b| a.length_um.total_cmp(&b.length_um));
    oxide_capacitance(own[0], own[1])
}

// MISMATCH REGRESSION

#[derive(Clone, Debug, PartialEq)]
pub struct AreaSpread {
    pub area_um2: f64,
    pub samples: usize,
    pub sigma_vt: f64,
    pub sigma_beta: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pelgrom {
    // Per device, as sigma(VT) = AVT / sqrt(WL): the pair figures over sqrt(2).
    pub avt_mv_um: f64,
    pub abeta_pct_um: f64,
    pub areas: Vec<AreaSpread>,
}

pub fn standard_deviation(values: &[f64]) -> f64 {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1.0)).sqrt()
}

// sigma = A / sqrt(area), through the origin, by least squares in sigma.
pub fn through_origin(points: &[(f64, f64)]) -> f64 {
    let sxy: f64 = points.iter().map(|(area, sigma)| sigma / area.sqrt()).sum();
    let sxx: f64 = points.iter().map(|(area, _)| 1.0 / area).sum();
    sxy / sxx
}

pub fn pelgrom(samples: &[&PairSample]) -> Result<Pelgrom> {
    let mut groups: BTreeMap<u64, Vec<&PairSample>> = BTreeMap::new();
    for sample in samples {
        groups.entry(sample.side_um.to_bits()).or_default().push(sample);
    }
    if groups.len() < 3 {
        bail!("mismatch needs three or more gate areas, found {}", groups.len());
    }
    let mut areas = Vec::new();
    for group in groups.values() {
        let side = group[0].side_um;
        if group.len() < 10 {
            bail!(
                "mismatch at W = L = {side} um has {} samples, fewer than 10",
                group.len()
            );
        }
        let (dvt, dbeta): (Vec<f64>, Vec<f64>) = group.iter().map(|s| s.difference()).unzip();
        if dvt.iter().chain(&dbeta).any(|v| !v.is_finite()) {
            bail!("mismatch at W = L = {side} um gives a difference that is not a number");
        }
        areas.push(AreaSpread {
            area_um2: side * side,
            samples: group.len(),
            sigma_vt: standard_deviation(&dvt),
            sigma_beta: standard_deviation(&dbeta),
        });
    }
    areas.sort_by(|a, b| a.area_um2.total_cmp(&b.area_um2));
    let pair_vt = through_origin(&areas.iter().map(|a| (a.area_um2, a.sigma_vt)).collect::<Vec<_>>());
    let pair_beta = through_origin(&areas.iter().map(|a| (a.area_um2, a.sigma_beta)).collect::<Vec<_>>());
    Ok(Pelgrom {
        avt_mv_um: pair_vt * 1e3 / 2f64.sqrt(),
        abeta_pct_um: pair_beta * 1e2 / 2f64.sqrt(),
        areas,
    })
}

// Pair sigmas of each stack beside the fitted constants' figure at its area.
pub fn stack_spreads(samples: &[&StackPair], avt_mv_um: f64, abeta_pct_um: f64) -> Result<Vec<StackMismatch>> {
    let mut groups: BTreeMap<(usize, u64, u64), Vec<&StackPair>> = BTreeMap::new();
    for sample in samples {
        let key = (sample.series, sample.length_um.to_bits(), sample.width_um.to_bits());
        groups.entry(key).or_default().push(sample);
    }
    if groups.is_empty() {
        bail!("no stack pair to check the constants on");
    }
    let mut spreads = Vec::new();
    for group in groups.values() {
        let first = group[0];
        let what = format!(
            "stack mismatch at W = {} um L = {} x {} um",
            first.width_um, first.series, first.length_um
        );
        if group.len() < 10 {
            bail!("{what} has {} samples, fewer than 10", group.len());
        }
        let (dvt, dbeta): (Vec<f64>, Vec<f64>) = group.iter().map(|s| s.difference()).unzip();
        if dvt.iter().chain(&dbeta).any(|v| !v.is_finite()) {
            bail!("{what} gives a difference that is not a number");
        }
        let area = first.area_um2();
        spreads.push(StackMismatch {
            length_um: first.length_um,
            series: first.series,
            width_um: first.width_um,
            area_um2: area,
            samples: group.len(),
            sigma_vt_mv: standard_deviation(&dvt) * 1e3,
            sigma_beta_pct: standard_deviation(&dbeta) * 1e2,
            predicted_vt_mv: pair_sigma(avt_mv_um, area),
            predicted_beta_pct: pair_sigma(abeta_pct_um, area),
        });
    }
    Ok(spreads)
}

// FITTED FILE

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

// Everything that the fit measures, as its CSV files hold it.
pub struct Data {
    pub sweeps: Vec<Sweep>,
    pub pairs: Vec<PairSample>,
    pub stack_pairs: Vec<StackPair>,
    pub capacitances: Vec<GateCapacitance>,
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

pub struct Paths {
    pub sweep_csv: PathBuf,
    pub mismatch_csv: PathBuf,
    pub stack_mismatch_csv: PathBuf,
    pub cox_csv: PathBuf,
    pub fitted: PathBuf,
}

impl Paths {
    pub fn new(kits_root: &Path, data: &Path, kit: &str) -> Paths {
        Paths {
            sweep_csv: data.join(format!("{kit}_sweep.csv")),
            mismatch_csv: data.join(format!("{kit}_mismatch.csv")),
            stack_mismatch_csv: data.join(format!("{kit}_stack_mismatch.csv")),
            cox_csv: data.join(format!("{kit}_cox.csv")),
            fitted: kits_root.join(kit).join("fitted.toml"),
        }
    }

    pub fn sources(&self) -> String {
        format!(
            "{}, {}, {} and {}",
            self.sweep_csv.display(),
            self.mismatch_csv.display(),
            self.stack_mismatch_csv.display(),
            self.cox_csv.display()
        )
    }
}

pub fn read_data(paths: &Paths) -> Result<Data> {
    Ok(Data {
        sweeps: read_sweeps(&paths.sweep_csv)?,
        pairs: read_pairs(&paths.mismatch_csv)?,
        stack_pairs: read_stack_pairs(&paths.stack_mismatch_csv)?,
        capacitances: read_capacitances(&paths.cox_csv)?,
    })
}

pub fn regress_files(kit: &Kit, paths: &Paths) -> Result<Fitted> {
    regress(kit, &read_data(paths)?)
}

pub fn check(kits_root: &Path, data: &Path, kit_name: &str) -> Result<Paths> {
    let kit = Kit::load(kits_root, kit_name)?;
    let paths = Paths::new(kits_root, data, kit_name);
    let computed = regress_files(&kit, &paths)?;
    let written = Fitted::load(kits_root, kit_name)?;
    if let Some(difference) = first_difference(&computed, &written) {
        bail!("{}: {difference}", paths.fitted.display());
    }
    Ok(paths)
}

// DECKS

fn size(spec: &DeviceSpec, um: f64) -> String {
    let value = um * 1e-6 / spec.length_unit;
    format!("{}{}", round_significant(value, 9), spec.length_suffix)
}

fn instance(spec: &DeviceSpec, name: &str, nodes: [&str; 4], width_um: f64, length_um: f64) -> String {
    format!(
        "{}{name} {} {} {} {} {} w={} l={}",
        spec.element,
        nodes[0],
        nodes[1],
        nodes[2],
        nodes[3],
        spec.model,
        size(spec, width_um),
        size(spec, length_um)
    )
}

// Units of `length_um` in series from `drain` to `source`, named
// m{name}_{unit}, with the inner nodes s{name}_{unit}.
fn chain(
    spec: &DeviceSpec,
    name: &str,
    [drain, gate, source, bulk]: [&str; 4],
    width_um: f64,
    (length_um, series): (f64, usize),
) -> Vec<String> {
    (0..series)
        .map(|unit| {
            let upper = if unit == 0 {
                drain.to_string()
            } else {
                format!("s{name}_{unit}")
            };
            let lower = if unit + 1 == series {
                source.to_string()
            } else {
                format!("s{name}_{}", unit + 1)
            };
            instance(
                spec,
                &format!("m{name}_{unit}"),
                [&upper, gate, &lower, bulk],
                width_um,
                length_um,
            )
        })
        .collect()
}

// Source and bulk sit at 0 for NMOS and at VDD for PMOS. Sense sources are
// turned so that both kinds read a positive drain current.
fn supplies(kind: MosKind, vdd: f64) -> (Vec<String>, &'static str) {
    match kind {
        MosKind::Nmos => (vec![format!("Vd dsup 0 {VDS_V}")], "0"),
        MosKind::Pmos => (
            vec![format!("Vdd vdd 0 {vdd}"), format!("Vd dsup 0 {}", vdd - VDS_V)],
            "vdd",
        ),
    }
}

fn sense(kind: MosKind, name: &str, drain: &str) -> String {
    match kind {
        MosKind::Nmos => format!("V{name} dsup {drain} 0"),
        MosKind::Pmos => format!("V{name} {drain} dsup 0"),
    }
}

// A gate at |VG| = EXPRESSION from the source.
fn gate(kind: MosKind, name: &str, node: &str, expression: &str, vdd: f64) -> String {
    match kind {
        MosKind::Nmos => format!("B{name} {node} 0 V = {expression}"),
        MosKind::Pmos => format!("B{name} {node} 0 V = {vdd} - ({expression})"),
    }
}

pub fn sweep_deck(kit: &Kit, simulation: &Simulation, kind: MosKind, corner: &Corner) -> String {
    let spec = kit.device(kind);
    let (supply, source) = supplies(kind, corner.vdd);
    let mut lines = vec![
        format!("fit sweep {} {} {}", kit.name, kind.key(), corner.name),
        format!(
            ".lib {} {}",
            simulation.library.display(),
            simulation.section(&corner.process)
        ),
        format!(".temp {}", corner.temp),
    ];
    lines.extend(supply);
    lines.push("Vsw sw 0 0".into());
    lines.push(gate(kind, "g", "g", "v(sw)", corner.vdd));
    for (index, (length, series)) in SWEEP_GEOMETRIES.iter().enumerate() {
        let drain = format!("d{index}");
        lines.push(sense(kind, &format!("d{index}"), &drain));
        if *series == 1 {
            lines.push(instance(
                spec,
                &format!("m{index}"),
                [&drain, "g", source, source],
                SWEEP_WIDTH_UM,
                *length,
            ));
        } else {
            lines.extend(chain(
                spec,
                &index.to_string(),
                [&drain, "g", source, source],
                SWEEP_WIDTH_UM,
                (*length, *series),
            ));
        }
    }
    lines.push(".control".into());
    lines.push("set filetype=ascii".into());
    lines.push(format!("dc vsw 0 {SWEEP_STOP_V} {SWEEP_STEP_V}"));
    lines.push("write sweep.raw".into());
    lines.push(".endc".into());
    lines.push(".end".into());
    lines.join("\n") + "\n"
}

pub fn sweep_from_raw(raw: &Raw, kind: MosKind, corner: &Corner) -> Result<Sweep> {
    let vg: Vec<f64> = raw.vector("v(sw)")?.iter().map(|v| (v * 1e6).round() / 1e6).collect();
    let expected = (SWEEP_STOP_V / SWEEP_STEP_V).round() as usize + 1;
    if vg.len() != expected {
        bail!("the sweep holds {} points, not {expected}", vg.len());
    }
    let mut id = Vec::new();
    for (index, (length, series)) in SWEEP_GEOMETRIES.iter().enumerate() {
        let curve = raw.vector(&format!("i(vd{index})"))?.to_vec();
        if let Some(bad) = curve.iter().find(|i| !(**i > 0.0)) {
            bail!(
                "{} at L = {series} x {length} um reads a drain current of {bad} A",
                kind.key()
            );
        }
        id.push(curve);
    }
    Ok(Sweep {
        device: kind,
        corner: corner.name.clone(),
        temp: corner.temp,
        width_um: SWEEP_WIDTH_UM,
        lengths_um: SWEEP_GEOMETRIES.iter().map(|(length, _)| *length).collect(),
        series: SWEEP_GEOMETRIES.iter().map(|(_, series)| *series).collect(),
        vg,
        id,
    })
}

#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub side_um: f64,
    pub weak_vg: f64,
    pub strong_vg: f64,
}

// Gate voltages at WEAK_INVERSION and STRONG_INVERSION from the
// MISMATCH_CORNER fit of a stack, rounded to the millivolt.
fn bias_voltages(fits: &[AcmFit], (length_um, series): (f64, usize)) -> Result<(f64, f64)> {
    let fit = fits
        .iter()
        .find(|f| f.corner == MISMATCH_CORNER && f.series == series && (f.length_um - length_um).abs() < 1e-9)
        .ok_or_else(|| Error::new(format!("no {MISMATCH_CORNER} fit at L = {series} x {length_um} um")))?;
    let round = |v: f64| (v * 1e3).round() / 1e3;
    Ok((
        round(fit.gate_voltage(WEAK_INVERSION)),
        round(fit.gate_voltage(STRONG_INVERSION)),
    ))
}

// Biases of the square devices from the fit at the same length.
pub fn biases(fits: &[AcmFit]) -> Result<Vec<Bias>> {
    MISMATCH_SIDES_UM
        .iter()
        .map(|&side| {
            let (weak_vg, strong_vg) = bias_voltages(fits, (side, 1))?;
            Ok(Bias {
                side_um: side,
                weak_vg,
                strong_vg,
            })
        })
        .collect()
}

#[derive(Clone, Debug, PartialEq)]
pub struct StackBias {
    pub length_um: f64,
    pub series: usize,
    pub weak_vg: f64,
    pub strong_vg: f64,
}

// Biases of the checked stacks from the fit of the same stack at
// SWEEP_WIDTH_UM, as IS scales with W.
pub fn stack_biases(fits: &[AcmFit]) -> Result<Vec<StackBias>> {
    STACK_MISMATCH_GEOMETRIES
        .iter()
        .map(|&(length_um, series)| {
            let (weak_vg, strong_vg) = bias_voltages(fits, (length_um, series))?;
            Ok(StackBias {
                length_um,
                series,
                weak_vg,
                strong_vg,
            })
        })
        .collect()
}

pub fn mismatch_seed(kind: MosKind) -> u32 {
    match kind {
        MosKind::Nmos => 1501,
        MosKind::Pmos => 1502,
    }
}

pub fn stack_mismatch_seed(kind: MosKind) -> u32 {
    match kind {
        MosKind::Nmos => 1503,
        MosKind::Pmos => 1504,
    }
}

fn mismatch_head(
    kit: &Kit,
    simulation: &Simulation,
    kind: MosKind,
    corner: &Corner,
    title: &str,
    seed: u32,
) -> Vec<String> {
    let (supply, _) = supplies(kind, corner.vdd);
    let mut lines = vec![
        format!("{title} {} {} {}", kit.name, kind.key(), corner.name),
        format!(
            ".lib {} {}",
            simulation.library.display(),
            simulation.mismatch_section(&corner.process)
        ),
        format!(".option seed={seed}"),
        format!(".temp {}", corner.temp),
    ];
    lines.extend(supply);
    lines.push("Vstep step 0 0".into());
    lines.push("Vsel sel 0 0".into());
    lines
}

// A gate at the weak bias for sel = 0 and the strong one for sel = 1, moved
// by step.
fn bias_gate(kind: MosKind, node: &str, weak_vg: f64, strong_vg: f64, vdd: f64) -> String {
    let expression = format!(
        "{weak_vg} + v(sel) * {} + v(step)",
        round_significant(strong_vg - weak_vg, 9)
    );
    gate(kind, node, node, &expression, vdd)
}

fn mismatch_tail(lines: &mut Vec<String>, raw_name: &str) {
    lines.push(".control".into());
    lines.push("set filetype=ascii".into());
    lines.push(format!(
        "dc vstep {} {} {} vsel 0 1 1",
        -MISMATCH_STEP_V,
        MISMATCH_STEP_V,
        2.0 * MISMATCH_STEP_V
    ));
    lines.push(format!("write {raw_name}"));
    lines.push(".endc".into());
    lines.push(".end".into());
}

pub fn mismatch_deck(kit: &Kit, simulation: &Simulation, kind: MosKind, corner: &Corner, biases: &[Bias]) -> String {
    let spec = kit.device(kind);
    let (_, source) = supplies(kind, corner.vdd);
    let mut lines = mismatch_head(kit, simulation, kind, corner, "fit mismatch", mismatch_seed(kind));
    for (group, bias) in biases.iter().enumerate() {
        lines.push(String::new());
        lines.push(format!("* W = L = {} um", bias.side_um));
        let node = format!("g{group}");
        lines.push(bias_gate(kind, &node, bias.weak_vg, bias.strong_vg, corner.vdd));
        for sample in 0..MISMATCH_PAIRS {
            for side in ["a", "b"] {
                let name = format!("{side}{group}_{sample}");
                let drain = format!("d{name}");
                lines.push(sense(kind, &name, &drain));
                lines.push(instance(
                    spec,
                    &format!("m{name}"),
                    [&drain, &node, source, source],
                    bias.side_um,
                    bias.side_um,
                ));
            }
        }
    }
    mismatch_tail(&mut lines, "mismatch.raw");
    lines.join("\n") + "\n"
}

pub fn stack_mismatch_deck(
    kit: &Kit,
    simulation: &Simulation,
    kind: MosKind,
    corner: &Corner,
    biases: &[StackBias],
) -> String {
    let spec = kit.device(kind);
    let (_, source) = supplies(kind, corner.vdd);
    let title = "fit stack mismatch";
    let mut lines = mismatch_head(kit, simulation, kind, corner, title, stack_mismatch_seed(kind));
    for (group, bias) in biases.iter().enumerate() {
        lines.push(String::new());
        lines.push(format!(
            "* W = {STACK_MISMATCH_WIDTH_UM} um, L = {} x {} um",
            bias.series, bias.length_um
        ));
        let node = format!("g{group}");
        lines.push(bias_gate(kind, &node, bias.weak_vg, bias.strong_vg, corner.vdd));
        for sample in 0..MISMATCH_PAIRS {
            for side in ["a", "b"] {
                let name = format!("{side}{group}_{sample}");
                let drain = format!("d{name}");
                lines.push(sense(kind, &name, &drain));
                lines.extend(chain(
                    spec,
                    &name,
                    [&drain, &node, source, source],
                    STACK_MISMATCH_WIDTH_UM,
                    (bias.length_um, bias.series),
                ));
            }
        }
    }
    mismatch_tail(&mut lines, "stack_mismatch.raw");
    lines.join("\n") + "\n"
}

// The raw file's point of each bias slot.
fn bias_order(raw: &Raw) -> Result<[usize; 4]> {
    let step = raw.vector("v(step)")?;
    let select = raw.vector("v(sel)")?;
    if raw.points() != 4 {
        bail!("the mismatch run holds {} points, not 4", raw.points());
    }
    let mut order = [usize::MAX; 4];
    for point in 0..4 {
        let high = (step[point] - MISMATCH_STEP_V).abs() < 1e-9;
        let low = (step[point] + MISMATCH_STEP_V).abs() < 1e-9;
        let strong = (select[point] - 1.0).abs() < 1e-9;
        let weak = select[point].abs() < 1e-9;
        let slot = match (weak, strong, low, high) {
            (true, _, true, _) => WEAK_LOW,
            (true, _, _, true) => WEAK_HIGH,
            (_, true, true, _) => STRONG_LOW,
            (_, true, _, true) => STRONG_HIGH,
            _ => bail!(
                "the mismatch run has a point at step {} V, select {}",
                step[point],
                select[point]
            ),
        };
        order[slot] = point;
    }
    if order.contains(&usize::MAX) {
        bail!("the mismatch run misses a bias point");
    }
    Ok(order)
}

// Currents of sides a and b of one pair in slot order.
fn pair_currents(raw: &Raw, order: &[usize; 4], group: usize, sample: usize) -> Result<[[f64; 4]; 2]> {
    let mut currents = [[0.0; 4]; 2];
    for (which, side) in ["a", "b"].iter().enumerate() {
        let name = format!("i(v{side}{group}_{sample})");
        let vector = raw.vector(&name)?;
        for slot in 0..4 {
            let current = vector[order[slot]];
            if !(current > 0.0) {
                bail!("{name} reads {current} A");
            }
            currents[which][slot] = current;
        }
    }
    Ok(currents)
}

pub fn pairs_from_raw(raw: &Raw, kind: MosKind, biases: &[Bias]) -> Result<Vec<PairSample>> {
    let order = bias_order(raw)?;
    let mut samples = Vec::new();
    for (group, bias) in biases.iter().enumerate() {
        for sample in 0..MISMATCH_PAIRS {
            let currents = pair_currents(raw, &order, group, sample)?;
            samples.push(PairSample {
                device: kind,
                side_um: bias.side_um,
                sample,
                weak_vg: bias.weak_vg,
                strong_vg: bias.strong_vg,
                step: MISMATCH_STEP_V,
                a: currents[0],
                b: currents[1],
            });
        }
    }
    Ok(samples)
}

pub fn stack_pairs_from_raw(raw: &Raw, kind: MosKind, biases: &[StackBias]) -> Result<Vec<StackPair>> {
    let order = bias_order(raw)?;
    let mut samples = Vec::new();
    for (group, bias) in biases.iter().enumerate() {
        for sample in 0..MISMATCH_PAIRS {
            let currents = pair_currents(raw, &order, group, sample)?;
            samples.push(StackPair {
                device: kind,
                width_um: STACK_MISMATCH_WIDTH_UM,
                length_um: bias.length_um,
                series: bias.series,
                sample,
                weak_vg: bias.weak_vg,
                strong_vg: bias.strong_vg,
                step: MISMATCH_STEP_V,
                a: currents[0],
                b: currents[1],
            });
        }
    }
    Ok(samples)
}

// One device of each COX_LENGTHS_UM with drain, source and bulk on the
// source rail, and its gate |COX_GATE_V| away with 1 V of AC on it. The sense
// sources read the current into the gates.
pub fn cox_deck(kit: &Kit, simulation: &Simulation, kind: MosKind, corner: &Corner) -> String {
    let spec = kit.device(kind);
    let mut lines = vec![
        format!("fit gate capacitance {} {} {}", kit.name, kind.key(), corner.name),
        format!(
            ".lib {} {}",
            simulation.library.display(),
            simulation.section(&corner.process)
        ),
        format!(".temp {}", corner.temp),
    ];
    let (rail, gate_v) = match kind {
        MosKind::Nmos => ("0", COX_GATE_V),
        MosKind::Pmos => {
            lines.push(format!("Vdd vdd 0 {}", corner.vdd));
            ("vdd", corner.vdd - COX_GATE_V)
        }
    };
    lines.push(format!("Vg gsup 0 dc {} ac 1", round_significant(gate_v, 9)));
    for (index, length) in COX_LENGTHS_UM.iter().enumerate() {
        let node = format!("g{index}");
        lines.push(format!("Vc{index} gsup {node} 0"));
        lines.push(instance(
            spec,
            &format!("m{index}"),
            [rail, &node, rail, rail],
            SWEEP_WIDTH_UM,
            *length,
        ));
    }
    lines.push(".control".into());
    lines.push("set filetype=ascii".into());
    lines.push(format!("ac lin 1 {COX_FREQUENCY_HZ} {COX_FREQUENCY_HZ}"));
    lines.push("write cox.raw".into());
    lines.push(".endc".into());
    lines.push(".end".into());
    lines.join("\n") + "\n"
}

pub fn capacitances_from_raw(raw: &Raw, kind: MosKind, corner: &Corner) -> Result<Vec<GateCapacitance>> {
    if raw.points() != 1 {
        bail!("the AC run holds {} points, not 1", raw.points());
    }
    let frequency = raw.vector("frequency")?[0];
    if (frequency / COX_FREQUENCY_HZ - 1.0).abs() > 1e-9 {
        bail!("the AC run is at {frequency} Hz, not {COX_FREQUENCY_HZ} Hz");
    }
    COX_LENGTHS_UM
        .iter()
        .enumerate()
        .map(|(index, length)| {
            let name = format!("i(vc{index})");
            let value = capacitance(raw.imaginary(&name)?[0], frequency);
            if !(value > 0.0) {
                bail!("{name} gives a gate capacitance of {value} F");
            }
            Ok(GateCapacitance {
                device: kind,
                corner: corner.name.clone(),
                temp: corner.temp,
                vgs_v: COX_GATE_V,
                frequency_hz: COX_FREQUENCY_HZ,
                width_um: SWEEP_WIDTH_UM,
                length_um: *length,
                capacitance_f: value,
            })
        })
        .collect()
}

// RUN

// Runs the jobs on WORKERS threads, keeping results in job order.
fn run_jobs<J: Sync, R: Send>(jobs: &[J], work: impl Fn(&J) -> Result<R> + Sync) -> Result<Vec<R>> {
    let next = Mutex::new(0usize);
    let results: Mutex<Vec<Option<Result<R>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..WORKERS.min(jobs.len()) {
            scope.spawn(|| loop {
                let index = {
                    let mut next = next.lock().unwrap();
                    let index = *next;
                    *next += 1;
                    index
                };
                if index >= jobs.len() {
                    break;
                }
                let result = work(&jobs[index]);
                let failed = result.is_err();
                results.lock().unwrap()[index] = Some(result);
                if failed {
                    *next.lock().unwrap() = jobs.len();
                }
            });
        }
    });
    let mut out = Vec::new();
    for result in results.into_inner().unwrap() {
        match result {
            Some(result) => out.push(result?),
            None => bail!("a fit run was stopped after another failed"),
        }
    }
    Ok(out)
}

pub struct Report {
    pub paths: Paths,
    pub fitted: Fitted,
    pub seconds: f64,
}

enum Job<'a> {
    Sweep(MosKind, &'a Corner),
    Cox(MosKind),
    Mismatch(MosKind, Vec<Bias>),
    Stacks(MosKind, Vec<StackBias>),
}

enum Outcome {
    Sweep(Sweep),
    Capacitances(Vec<GateCapacitance>),
    Pairs(Vec<PairSample>),
    StackPairs(Vec<StackPair>),
}

pub fn fit(kits_root: &Path, data: &Path, signoff: &Path, runs: &Path, kit_name: &str) -> Result<Report> {
    let started = Instant::now();
    let kit = Kit::load(kits_root, kit_name)?;
    let simulation = Simulation::load(kits_root, kit_name)?;
    let corners = corners(&signoff.join(format!("potentiostat_{kit_name}.limits.toml")))?;
    let Some(typical) = corners.iter().find(|c| c.name == MISMATCH_CORNER) else {
        bail!("the limits of {kit_name} have no corner {MISMATCH_CORNER}");
    };
    let Some(nominal) = corners.iter().find(|c| c.name == COX_CORNER) else {
        bail!("the limits of {kit_name} have no corner {COX_CORNER}");
    };
    let runs = runs.join(kit_name);

    let run = |job: &Job| -> Result<Outcome> {
        let (folder, deck, raw_name) = match job {
            Job::Sweep(kind, corner) => (
                format!("sweep_{}_{}", kind.key(), corner.name),
                sweep_deck(&kit, &simulation, *kind, corner),
                "sweep.raw",
            ),
            Job::Cox(kind) => (
                format!("cox_{}", kind.key()),
                cox_deck(&kit, &simulation, *kind, nominal),
                "cox.raw",
            ),
            Job::Mismatch(kind, biases) => (
                format!("mismatch_{}", kind.key()),
                mismatch_deck(&kit, &simulation, *kind, typical, biases),
                "mismatch.raw",
            ),
            Job::Stacks(kind, biases) => (
                format!("stack_mismatch_{}", kind.key()),
                stack_mismatch_deck(&kit, &simulation, *kind, typical, biases),
                "stack_mismatch.raw",
            ),
        };
        let folder = runs.join(folder);
        let raw = run_ngspice(&simulation, &folder, &deck, raw_name)?;
        let outcome = match job {
            Job::Sweep(kind, corner) => sweep_from_raw(&raw, *kind, corner).map(Outcome::Sweep),
            Job::Cox(kind) => capacitances_from_raw(&raw, *kind, nominal).map(Outcome::Capacitances),
            Job::Mismatch(kind, biases) => pairs_from_raw(&raw, *kind, biases).map(Outcome::Pairs),
            Job::Stacks(kind, biases) => stack_pairs_from_raw(&raw, *kind, biases).map(Outcome::StackPairs),
        };
        outcome.map_err(|e| Error::new(format!("{}: {e}", folder.display())))
    };

    let mut jobs: Vec<Job> = KINDS
        .iter()
        .flat_map(|kind| corners.iter().map(move |corner| Job::Sweep(*kind, corner)))
        .collect();
    jobs.extend(KINDS.map(Job::Cox));
    let mut sweeps = Vec::new();
    let mut capacitances = Vec::new();
    for outcome in run_jobs(&jobs, run)? {
        match outcome {
            Outcome::Sweep(sweep) => sweeps.push(sweep),
            Outcome::Capacitances(rows) => capacitances.extend(rows),
            _ => unreachable!(),
        }
    }

    let mut jobs = Vec::new();
    for kind in KINDS {
        let mut fits = Vec::new();
        for sweep in sweeps
            .iter()
            .filter(|s| s.device == kind && s.corner == MISMATCH_CORNER)
        {
            fits.extend(sweep.fits()?);
        }
        jobs.push(Job::Mismatch(kind, biases(&fits)?));
        jobs.push(Job::Stacks(kind, stack_biases(&fits)?));
    }
    let mut pairs = Vec::new();
    let mut stack_pairs = Vec::new();
    for outcome in run_jobs(&jobs, run)? {
        match outcome {
            Outcome::Pairs(samples) => pairs.extend(samples),
            Outcome::StackPairs(samples) => stack_pairs.extend(samples),
            _ => unreachable!(),
        }
    }

    let paths = Paths::new(kits_root, data, kit_name);
    std::fs::create_dir_all(data).map_err(|e| Error::new(format!("cannot make {} ({e})", data.display())))?;
    let write = |path: &Path, text: &str| {
        std::fs::write(path, text).map_err(|e| Error::new(format!("cannot write {} ({e})", path.display())))
    };
    let generated = format!("# Written by pistil-gen fit --kit {kit_name}.\n");
    write(&paths.sweep_csv, &(generated.clone() + &write_sweeps(&sweeps)?))?;
    write(&paths.mismatch_csv, &(generated.clone() + &write_pairs(&pairs)))?;
    write(
        &paths.stack_mismatch_csv,
        &(generated.clone() + &write_stack_pairs(&stack_pairs)),
    )?;
    write(&paths.cox_csv, &(generated + &write_capacitances(&capacitances)))?;
    let fitted = regress_files(&kit, &paths)?;
    write(&paths.fitted, &fitted_text(kit_name, &fitted, &paths)?)?;
    Ok(Report {
        paths,
        fitted,
        seconds: started.elapsed().as_secs_f64(),
    })
}
