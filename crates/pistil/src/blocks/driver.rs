use crate::blocks::ota::{bias, box_area, switch};
use crate::blocks::{enable_inverter, Block, Side};
use crate::cell::Cell;
use crate::geometry::{nm, Nm};
use crate::kit::{Kit, MosKind};
use crate::primitives::association::Association;
use crate::primitives::mim_array::MimArray;
use crate::primitives::mos::Mos;
use crate::sizing::{CoreSizing, Follow};
use crate::{bail, Error, Result};

pub const PORTS: [&str; 10] = [
    "VDD", "VSS", "EN", "GATE", "CE", "CT", "DUMP", "CHARGE", "CHARGE_B", "NBIAS",
];

// M5 carries up to the CE limit in moderate inversion.
pub const FOLLOWER_WIDTH_UM: f64 = 5.0;
pub const FOLLOWER_LENGTH_UM: f64 = 1.0;
pub const FOLLOWER_FINGERS: usize = 4;

// NBIAS gives 10 nA a finger. The limit's sink takes LIMIT_SINK_A and the
// cascode bias diode CASCODE_BIAS_A, and the excess diode's copy on the M5
// gate is twenty times its size, so the loop holds the CE current near the
// sense ratio times the sink.
pub const SINK_FINGERS: usize = 6;
pub const CASCODE_COPY_FINGERS: usize = 5;
pub const CLAMP_FINGERS: usize = 20;

// MIM on IMES, so that CT takes on average over its ramp as much in the
// charge phase as in the discharge phase (R3.2). The value comes from
// benches/ct_balance.sp swept over the ramp, which asks about 72 fF more on
// IMES. Units this small gain about a third from their edges and the route,
// so the plates are drawn for less.
pub const IMES_TRIM_FARADS: f64 = 53e-15;

// The output mirror is drawn folded into each row count that its units
// allow, and the smallest box is kept.
pub fn driver(kit: &Kit, sizing: &CoreSizing) -> Result<Cell> {
    let mirror = &sizing.output_mirror;
    let primitive = mirror.primitive()?;
    let total = mirror.units();
    let mut best: Option<Cell> = None;
    let mut refused = Vec::new();
    for folds in (1..=total).filter(|folds| total.is_multiple_of(*folds)) {
        if primitive.folded_pattern(folds).is_err() {
            continue;
        }
        match driver_drawn_with(kit, sizing, folds) {
            Ok(cell) => {
                if best.as_ref().is_none_or(|kept| box_area(&cell) < box_area(kept)) {
                    best = Some(cell);
                }
            }
            Err(error) => refused.push(format!("{folds} rows: {error}")),
        }
    }
    best.ok_or_else(|| {
        Error::new(format!(
            "driver: no fold of the output mirror is drawn ({})",
            refused.join("; ")
        ))
    })
}

// The small NMOS devices share one row of their island. The output mirror's
// rows stand in the PMOS island, with the Imes steering pair, the sense and
// its cascode, the cascode bias and the PMOS switches in a row above them.
pub fn driver_drawn_with(kit: &Kit, sizing: &CoreSizing, folds: usize) -> Result<Cell> {
    use MosKind::{Nmos, Pmos};
    use Side::{Left, Right};
    let Some(follow) = &sizing.output_mirror.follow else {
        bail!("driver: the sizing gives no sense and cascode bias for the output mirror");
    };
    let mut block = Block::new(kit, "driver", &PORTS);
    block.rails(&["VDD", "VSS"]);
    let switch_length = nm(1.0);

    // LIMIT, CASCODE COPY AND FOLLOWER
    block.island(Nmos, "VSS");
    block.place_devices(
        Left,
        &[
            ("clamp", bias(Nmos, CLAMP_FINGERS), "GATE", "SN", "VSS"),
            ("sink", bias(Nmos, SINK_FINGERS), "SN", "NBIAS", "VSS"),
            ("excess", bias(Nmos, 1), "SN", "SN", "VSS"),
            ("cascode_copy", bias(Nmos, CASCODE_COPY_FINGERS), "VB", "NBIAS", "VSS"),
        ],
    )?;
    let follower = Mos {
        kind: Nmos,
        width: nm(FOLLOWER_WIDTH_UM),
        length: nm(FOLLOWER_LENGTH_UM),
        fingers: FOLLOWER_FINGERS,
    };
    block.place_devices(Right, &[("m5", follower, "D", "GATE", "CE")])?;
    let [enable_n, enable_p] = enable_inverter(kit);
    block.place_devices(
        Right,
        &[
            ("off_gate", switch(kit, Nmos, switch_length), "GATE", "ENB", "VSS"),
            enable_n,
        ],
    )?;

    // OUTPUT MIRROR
    block.island(Pmos, "VDD");
    let mirror = sizing.output_mirror.primitive()?;
    for (fold, cell) in mirror.fold_island_cells(kit, "mirror", folds)?.into_iter().enumerate() {
        if fold > 0 {
            block.row()?;
        }
        let mut joins = vec![("IN", "D"), ("VCAS", "VB"), ("S", "VDD")];
        if cell.ports.iter().any(|port| port == "OUT") {
            joins.push(("OUT", "IMES"));
        }
        block.place(&format!("mirror{fold}"), cell, Left, &joins)?;
    }

    // STEERING, SENSE, CASCODE BIAS AND SWITCHES
    block.row()?;
    // The pair steers Imes at the output cascode, so that the route from here
    // to the oscillator stays part of CT in both phases (R3.2). It stands on
    // the mirror's side, so that IMES needs no bridge and the row keeps its height.
    let steering = switch(kit, Pmos, switch_length);
    block.place_devices(
        Left,
        &[
            ("steer_charge", steering.clone(), "CT", "CHARGE_B", "IMES"),
            ("steer_dump", steering, "DUMP", "CHARGE", "IMES"),
        ],
    )?;

    block.place(
        "sense",
        sense(follow).island_cell(kit, "sense")?,
        Left,
        &[("D", "SC"), ("G", "D"), ("S", "VDD")],
    )?;
    let sense_cascode = Mos {
        kind: Pmos,
        width: nm(follow.sense.cascode_width_um),
        length: nm(follow.sense.cascode_length_um),
        fingers: 1,
    };
    block.place_devices(Left, &[("sense_cascode", sense_cascode, "SN", "VB", "SC")])?;
    let diode = &follow.bias;
    if diode.series == 1 {
        block.place_devices(Right, &[("cascode_diode", diode.mos()?, "VB", "VB", "VDD")])?;
    } else {
        block.place(
            "cascode_diode",
            diode.association().island_cell(kit, "cascode_diode")?,
            Right,
            &[("D", "VB"), ("G", "VB"), ("S", "VDD")],
        )?;
    }
    block.place_devices(
        Right,
        &[
            enable_p,
            ("off_mirror", switch(kit, Pmos, switch_length), "D", "EN", "VDD"),
            ("off_cascode", switch(kit, Pmos, switch_length), "VB", "EN", "VDD"),
        ],
    )?;

    // IMES TRIM
    block.place_over(
        "imes_trim",
        imes_trim(kit)?.island_cell(kit, "imes_trim")?,
        Left,
        &[("C1", "IMES"), ("C2", "IMES"), ("BOT", "VSS")],
    )?;

    block.cell()
}

pub fn imes_trim(kit: &Kit) -> Result<MimArray> {
    let spec = kit.device_named("mim")?;
    let Some(density) = spec.farads_per_um2 else {
        bail!("kit {}: devices.toml gives the MIM no farads_per_um2", kit.name);
    };
    // A unit narrower than the top-plate contacts is widened and shortened.
    let area_um2 = IMES_TRIM_FARADS / 4.0 / density;
    let width = kit.snap_up(nm(area_um2.sqrt())).max(MimArray::smallest_unit(kit));
    let length = kit
        .snap_up((1e6 * area_um2 / width as f64).ceil() as Nm)
        .max(kit.rules.capm_width);
    Ok(MimArray {
        width,
        length,
        rows: 2,
        columns: 2,
        pattern: vec![2, 2],
    })
}

pub fn sense(follow: &Follow) -> Association {
    let sense = &follow.sense;
    Association {
        kind: MosKind::Pmos,
        parallel: 1,
        series: sense.series,
        width: nm(sense.width_um),
        length: nm(sense.length_um),
        dummies: 1,
        folds: 1,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::ota::REFERENCE_FINGERS;
    use crate::blocks::tests::kit_and_sizing;
    use crate::sizing::{CASCODE_BIAS_A, IREF_A, LIMIT_SINK_A, SENSE_RATIO};

    #[test]
    fn nbias_fingers_give_the_sizing_currents() {
        let finger = IREF_A / REFERENCE_FINGERS as f64;
        assert!((SINK_FINGERS as f64 * finger - LIMIT_SINK_A).abs() < 1e-15);
        assert!((CASCODE_COPY_FINGERS as f64 * finger - CASCODE_BIAS_A).abs() < 1e-15);
    }

    // The drawn sense is one finger of the unit's length and series count,
    // 1/390 of the diode side's width, for the units of both kits, which
    // differ in width, length and count.
    #[test]
    fn the_drawn_sense_follows_the_unit() {
        let mut units = Vec::new();
        for name in ["sky130", "sg13g2"] {
            let (kit, sizing) = kit_and_sizing(name);
            let mirror = &sizing.output_mirror;
            let cell = driver(&kit, &sizing).unwrap();
            let unit = &mirror.unit;
            let gates: Vec<_> = cell
                .netlist
                .devices
                .iter()
                .filter(|device| device.name.starts_with("sense") || device.name.contains("sense_"))
                .filter(|device| device.gate == "D")
                .collect();
            assert_eq!(gates.len(), unit.series, "{name}: {gates:?}");
            let diode_side = mirror.input_units as f64 * unit.fingers as f64 * unit.width_um;
            for gate in &gates {
                assert_eq!(gate.length, nm(unit.length_um), "{name}");
                let ratio = diode_side / crate::geometry::um(gate.width);
                assert!((ratio / SENSE_RATIO - 1.0).abs() < 0.01, "{name}: {ratio}");
            }
            units.push((unit.width_um, unit.length_um, unit.series));
        }
        assert_ne!(units[0], units[1]);
    }

    #[test]
    fn the_steering_pair_joins_imes_to_ct_and_dump() {
        for name in ["sky130", "sg13g2"] {
            let (kit, sizing) = kit_and_sizing(name);
            let cell = driver(&kit, &sizing).unwrap();
            for (instance, drain, gate) in [("steer_charge", "CT", "CHARGE_B"), ("steer_dump", "DUMP", "CHARGE")] {
                let devices: Vec<_> = cell
                    .netlist
                    .devices
                    .iter()
                    .filter(|device| device.name.starts_with(instance))
                    .collect();
                assert_eq!(devices.len(), 1, "{name}: {devices:?}");
                let device = devices[0];
                assert_eq!(device.kind, MosKind::Pmos, "{name}: {device:?}");
                let nets = (
                    &device.drain[..],
                    &device.gate[..],
                    &device.source[..],
                    &device.body[..],
                );
                assert_eq!(nets, (drain, gate, "IMES", "VDD"), "{name}");
            }

            let outputs = cell
                .netlist
                .devices
                .iter()
                .filter(|device| device.name.starts_with("mirror"))
                .filter(|device| device.drain == "IMES" || device.source == "IMES")
                .count();
            assert!(outputs > 0, "{name}: no mirror device drives IMES");
            assert!(!PORTS.contains(&"IMES"));
            assert!(cell.layout.names.iter().any(|label| label.net == "IMES"), "{name}");
            assert!(cell.layout.pins.iter().all(|pin| pin.net != "IMES"), "{name}");
        }
    }

    // Four plates on IMES against VSS, of the trim's area on both kits,
    // whose MIM contacts differ in width.
    #[test]
    fn the_trim_joins_imes_to_vss() {
        for name in ["sky130", "sg13g2"] {
            let (kit, sizing) = kit_and_sizing(name);
            let cell = driver(&kit, &sizing).unwrap();
            let plates: Vec<_> = cell
                .netlist
                .passives
                .iter()
                .filter(|passive| passive.name.starts_with("imes_trim"))
                .filter(|passive| passive.terminals.iter().any(|net| net == "IMES"))
                .collect();
            assert_eq!(plates.len(), 4, "{name}: {plates:?}");
            let density = kit.device_named("mim").unwrap().farads_per_um2.unwrap();
            let mut farads = 0.0;
            for plate in &plates {
                assert_eq!(plate.terminals, ["IMES", "VSS"], "{name}");
                farads += crate::geometry::um(plate.width) * crate::geometry::um(plate.length) * density;
            }
            assert!(
                farads >= IMES_TRIM_FARADS && farads < 1.05 * IMES_TRIM_FARADS,
                "{name}: {farads}"
            );
        }
    }
}
