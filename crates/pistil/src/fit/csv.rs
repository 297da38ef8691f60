use super::{kind_named, GateCapacitance, PairSample, StackPair, Sweep};
use crate::kit::MosKind;
use crate::{bail, Error, Result};
use std::fmt::Write as _;
use std::path::Path;

// TABLE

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

// SWEEP DATA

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
