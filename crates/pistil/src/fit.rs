use crate::fitted::{pinch_off, thermal_voltage, AcmFit, DeviceFit, Fitted};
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
// Unit length and units in series. The stack of two 20 um units stands in
// for a 40 um device, which no SKY130 model card holds.
pub const SWEEP_GEOMETRIES: [(f64, usize); 6] = [(1.0, 1), (2.0, 1), (5.0, 1), (10.0, 1), (20.0, 1), (20.0, 2)];
pub const SWEEP_STOP_V: f64 = 2.5;
pub const SWEEP_STEP_V: f64 = 0.025;

pub const MISMATCH_SIDES_UM: [f64; 3] = [2.0, 5.0, 10.0];
pub const MISMATCH_PAIRS: usize = 200;
pub const WEAK_INVERSION: f64 = 0.1;
pub const STRONG_INVERSION: f64 = 30.0;
pub const MISMATCH_STEP_V: f64 = 0.005;
pub const MISMATCH_CORNER: &str = "tt";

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
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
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

impl PairSample {
    // dVT and dbeta/beta of a against b from d ln ID = -g dVT + dbeta/beta at
    // the weak and the strong bias, with g the pair's mean gm/ID there.
    pub fn difference(&self) -> (f64, f64) {
        let ratio = |low: usize, high: usize| {
            let a = (self.a[high] / self.a[low]).ln();
            let b = (self.b[high] / self.b[low]).ln();
            (a + b) / (4.0 * self.step)
        };
        let log_ratio =
            |low: usize, high: usize| ((self.a[low] / self.b[low]).ln() + (self.a[high] / self.b[high]).ln()) / 2.0;
        let weak_g = ratio(WEAK_LOW, WEAK_HIGH);
        let strong_g = ratio(STRONG_LOW, STRONG_HIGH);
        let weak = log_ratio(WEAK_LOW, WEAK_HIGH);
        let strong = log_ratio(STRONG_LOW, STRONG_HIGH);
        let dvt = (strong - weak) / (weak_g - strong_g);
        let dbeta = weak + weak_g * dvt;
        (dvt, dbeta)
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
        for current in s.a.iter().chain(&s.b) {
            write!(text, ",{current:.8e}").unwrap();
        }
        text.push('\n');
    }
    text
}

pub fn read_pairs(path: &Path) -> Result<Vec<PairSample>> {
    let table = Table::read(path)?;
    if table.header != MISMATCH_KEYS {
        bail!("{}: the header is not {}", table.origin, MISMATCH_KEYS.join(","));
    }
    let mut samples = Vec::new();
    for (line, fields) in &table.rows {
        let device = table.device(*line, fields)?;
        let sample = fields[2].parse::<usize>().map_err(|_| {
            Error::new(format!(
                "{} line {line}: sample is not a count: '{}'",
                table.origin, fields[2]
            ))
        })?;
        let mut currents = [0.0; 8];
        for (k, current) in currents.iter_mut().enumerate() {
            *current = table.positive(*line, fields, 6 + k)?;
        }
        let step = table.positive(*line, fields, 5)?;
        samples.push(PairSample {
            device,
            side_um: table.positive(*line, fields, 1)?,
            sample,
            weak_vg: table.number(*line, fields, 3)?,
            strong_vg: table.number(*line, fields, 4)?,
            step,
            a: currents[..4].try_into().unwrap(),
            b: currents[4..].try_into().unwrap(),
        });
    }
    Ok(samples)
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

// The regressions on the two CSV files, unrounded.
pub fn regress(kit: &Kit, sweeps: &[Sweep], samples: &[PairSample]) -> Result<Fitted> {
    let mut devices = Vec::new();
    for kind in KINDS {
        let mut acm = Vec::new();
        for sweep in sweeps.iter().filter(|s| s.device == kind) {
            acm.extend(sweep.fits()?);
        }
        if acm.is_empty() {
            bail!("the sweeps hold no {} curve", kind.key());
        }
        let own: Vec<&PairSample> = samples.iter().filter(|s| s.device == kind).collect();
        let spread = pelgrom(&own).map_err(|e| Error::new(format!("{}: {e}", kind.key())))?;
        let counts: Vec<usize> = spread.areas.iter().map(|a| a.samples).collect();
        if counts.iter().any(|c| *c != counts[0]) {
            bail!("{}: the gate areas hold unequal sample counts {counts:?}", kind.key());
        }
        devices.push(DeviceFit {
            model: kit.device(kind).model.clone(),
            vds_v: VDS_V,
            avt_mv_um: spread.avt_mv_um,
            abeta_pct_um: spread.abeta_pct_um,
            mismatch_areas_um2: spread.areas.iter().map(|a| a.area_um2).collect(),
            mismatch_samples: counts[0],
            cox_ff_um2: 0.0,
            acm,
        });
    }
    let pmos = devices.pop().unwrap();
    let nmos = devices.pop().unwrap();
    Ok(Fitted { nmos, pmos })
}

pub fn rounded(fitted: &Fitted) -> Fitted {
    let device = |d: &DeviceFit| DeviceFit {
        avt_mv_um: round_significant(d.avt_mv_um, SIGNIFICANT_DIGITS),
        abeta_pct_um: round_significant(d.abeta_pct_um, SIGNIFICANT_DIGITS),
        acm: d.acm.iter().cloned().map(rounded_fit).collect(),
        ..d.clone()
    };
    Fitted {
        nmos: device(&fitted.nmos),
        pmos: device(&fitted.pmos),
    }
}

pub fn fitted_text(kit: &str, fitted: &Fitted, sweep_csv: &Path, mismatch_csv: &Path) -> Result<String> {
    let body = toml::to_string(&rounded(fitted))
        .map_err(|e| Error::new(format!("cannot write the fitted constants ({e})")))?;
    Ok(format!(
        "# Written by pistil-gen fit --kit {kit} from {} and {}.\n{body}",
        sweep_csv.display(),
        mismatch_csv.display()
    ))
}

fn close(computed: f64, written: f64) -> bool {
    if computed == 0.0 {
        return written == 0.0;
    }
    let unit = 10f64.powi(computed.abs().log10().floor() as i32 - (SIGNIFICANT_DIGITS as i32 - 1));
    (computed - written).abs() <= 0.5 * unit * (1.0 + 1e-9) + 1e-12 * computed.abs()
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
        for (name, a, b) in [
            ("vds_v", c.vds_v, w.vds_v),
            ("avt_mv_um", c.avt_mv_um, w.avt_mv_um),
            ("abeta_pct_um", c.abeta_pct_um, w.abeta_pct_um),
        ] {
            if !close(a, b) {
                return Some(format!("{key}.{name} is {b}, the regression gives {a:.6}"));
            }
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
            for (name, x, y) in [
                ("temp", a.temp, b.temp),
                ("width_um", a.width_um, b.width_um),
                ("length_um", a.length_um, b.length_um),
                ("isq_na", a.isq_na, b.isq_na),
                ("slope", a.slope, b.slope),
                ("vt0_v", a.vt0_v, b.vt0_v),
                ("residual_mv", a.residual_mv, b.residual_mv),
            ] {
                if !close(x, y) {
                    return Some(format!("{place} {name} is {y}, the regression gives {x:.6}"));
                }
            }
        }
    }
    None
}

pub struct Paths {
    pub sweep_csv: PathBuf,
    pub mismatch_csv: PathBuf,
    pub fitted: PathBuf,
}

impl Paths {
    pub fn new(kits_root: &Path, data: &Path, kit: &str) -> Paths {
        Paths {
            sweep_csv: data.join(format!("{kit}_sweep.csv")),
            mismatch_csv: data.join(format!("{kit}_mismatch.csv")),
            fitted: kits_root.join(kit).join("fitted.toml"),
        }
    }
}

pub fn regress_files(kit: &Kit, paths: &Paths) -> Result<Fitted> {
    let sweeps = read_sweeps(&paths.sweep_csv)?;
    let samples = read_pairs(&paths.mismatch_csv)?;
    regress(kit, &sweeps, &samples)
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
            continue;
        }
        for unit in 0..*series {
            let upper = if unit == 0 {
                drain.clone()
            } else {
                format!("s{index}_{unit}")
            };
            let lower = if unit + 1 == *series {
                source.to_string()
            } else {
                format!("s{index}_{}", unit + 1)
            };
            lines.push(instance(
                spec,
                &format!("m{index}_{unit}"),
                [&upper, "g", &lower, source],
                SWEEP_WIDTH_UM,
                *length,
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

// Biases at WEAK_INVERSION and STRONG_INVERSION from the fit at the same
// length, rounded to the millivolt.
pub fn biases(fits: &[AcmFit]) -> Result<Vec<Bias>> {
    MISMATCH_SIDES_UM
        .iter()
        .map(|&side| {
            let fit = fits
                .iter()
                .find(|f| f.corner == MISMATCH_CORNER && f.series == 1 && (f.length_um - side).abs() < 1e-9)
                .ok_or_else(|| Error::new(format!("no {MISMATCH_CORNER} fit at L = {side} um")))?;
            let round = |v: f64| (v * 1e3).round() / 1e3;
            Ok(Bias {
                side_um: side,
                weak_vg: round(fit.gate_voltage(WEAK_INVERSION)),
                strong_vg: round(fit.gate_voltage(STRONG_INVERSION)),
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

pub fn mismatch_deck(kit: &Kit, simulation: &Simulation, kind: MosKind, corner: &Corner, biases: &[Bias]) -> String {
    let spec = kit.device(kind);
    let (supply, source) = supplies(kind, corner.vdd);
    let mut lines = vec![
        format!("fit mismatch {} {} {}", kit.name, kind.key(), corner.name),
        format!(
            ".lib {} {}",
            simulation.library.display(),
            simulation.mismatch_section(&corner.process)
        ),
        format!(".option seed={}", mismatch_seed(kind)),
        format!(".temp {}", corner.temp),
    ];
    lines.extend(supply);
    lines.push("Vstep step 0 0".into());
    lines.push("Vsel sel 0 0".into());
    for (group, bias) in biases.iter().enumerate() {
        lines.push(String::new());
        lines.push(format!("* W = L = {} um", bias.side_um));
        let expression = format!(
            "{} + v(sel) * {} + v(step)",
            bias.weak_vg,
            round_significant(bias.strong_vg - bias.weak_vg, 9)
        );
        let node = format!("g{group}");
        lines.push(gate(kind, &node, &node, &expression, corner.vdd));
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
    lines.push(".control".into());
    lines.push("set filetype=ascii".into());
    lines.push(format!(
        "dc vstep {} {} {} vsel 0 1 1",
        -MISMATCH_STEP_V,
        MISMATCH_STEP_V,
        2.0 * MISMATCH_STEP_V
    ));
    lines.push("write mismatch.raw".into());
    lines.push(".endc".into());
    lines.push(".end".into());
    lines.join("\n") + "\n"
}

pub fn pairs_from_raw(raw: &Raw, kind: MosKind, biases: &[Bias]) -> Result<Vec<PairSample>> {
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
    let mut samples = Vec::new();
    for (group, bias) in biases.iter().enumerate() {
        for sample in 0..MISMATCH_PAIRS {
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

pub fn fit(kits_root: &Path, data: &Path, signoff: &Path, runs: &Path, kit_name: &str) -> Result<Report> {
    let started = Instant::now();
    let kit = Kit::load(kits_root, kit_name)?;
    let simulation = Simulation::load(kits_root, kit_name)?;
    let corners = corners(&signoff.join(format!("potentiostat_{kit_name}.limits.toml")))?;
    let Some(typical) = corners.iter().find(|c| c.name == MISMATCH_CORNER) else {
        bail!("the limits of {kit_name} have no corner {MISMATCH_CORNER}");
    };
    let runs = runs.join(kit_name);

    let jobs: Vec<(MosKind, &Corner)> = KINDS
        .iter()
        .flat_map(|kind| corners.iter().map(move |corner| (*kind, corner)))
        .collect();
    let sweeps = run_jobs(&jobs, |(kind, corner)| {
        let folder = runs.join(format!("sweep_{}_{}", kind.key(), corner.name));
        let raw = run_ngspice(
            &simulation,
            &folder,
            &sweep_deck(&kit, &simulation, *kind, corner),
            "sweep.raw",
        )?;
        sweep_from_raw(&raw, *kind, corner).map_err(|e| Error::new(format!("{}: {e}", folder.display())))
    })?;

    let mut plans = Vec::new();
    for kind in KINDS {
        let mut fits = Vec::new();
        for sweep in sweeps
            .iter()
            .filter(|s| s.device == kind && s.corner == MISMATCH_CORNER)
        {
            fits.extend(sweep.fits()?);
        }
        plans.push((kind, biases(&fits)?));
    }
    let pairs = run_jobs(&plans, |(kind, biases)| {
        let folder = runs.join(format!("mismatch_{}", kind.key()));
        let deck = mismatch_deck(&kit, &simulation, *kind, typical, biases);
        let raw = run_ngspice(&simulation, &folder, &deck, "mismatch.raw")?;
        pairs_from_raw(&raw, *kind, biases).map_err(|e| Error::new(format!("{}: {e}", folder.display())))
    })?;

    let paths = Paths::new(kits_root, data, kit_name);
    std::fs::create_dir_all(data).map_err(|e| Error::new(format!("cannot make {} ({e})", data.display())))?;
    let write = |path: &Path, text: &str| {
        std::fs::write(path, text).map_err(|e| Error::new(format!("cannot write {} ({e})", path.display())))
    };
    write(&paths.sweep_csv, &write_sweeps(&sweeps)?)?;
    write(&paths.mismatch_csv, &write_pairs(&pairs.concat()))?;
    let fitted = regress_files(&kit, &paths)?;
    write(
        &paths.fitted,
        &fitted_text(kit_name, &fitted, &paths.sweep_csv, &paths.mismatch_csv)?,
    )?;
    Ok(Report {
        paths,
        fitted,
        seconds: started.elapsed().as_secs_f64(),
    })
}
