use super::deck::{chain, gate, instance, sense, supplies};
use super::{
    round_significant, MISMATCH_CORNER, MISMATCH_PAIRS, MISMATCH_SIDES_UM, MISMATCH_STEP_V, STACK_MISMATCH_GEOMETRIES,
    STACK_MISMATCH_WIDTH_UM, STRONG_INVERSION, WEAK_INVERSION,
};
use crate::fitted::{pair_sigma, AcmFit, StackMismatch};
use crate::kit::{Kit, MosKind};
use crate::simulation::{Corner, Raw, Simulation};
use crate::{bail, Error, Result};
use std::collections::BTreeMap;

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

// DECKS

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
