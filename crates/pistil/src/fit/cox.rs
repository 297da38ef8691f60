use super::deck::instance;
use super::{round_significant, COX_FREQUENCY_HZ, COX_GATE_V, COX_LENGTHS_UM, SWEEP_WIDTH_UM};
use crate::kit::{Kit, MosKind};
use crate::simulation::{Corner, Raw, Simulation};
use crate::{bail, Result};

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

// DECKS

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
