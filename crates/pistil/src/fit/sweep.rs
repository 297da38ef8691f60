use super::deck::{chain, gate, instance, sense, supplies};
use super::{fit_acm, fit_window, SWEEP_GEOMETRIES, SWEEP_STEP_V, SWEEP_STOP_V, SWEEP_WIDTH_UM};
use crate::fitted::{thermal_voltage, AcmFit};
use crate::kit::{Kit, MosKind};
use crate::simulation::{Corner, Raw, Simulation};
use crate::{bail, Error, Result};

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

// DECKS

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
