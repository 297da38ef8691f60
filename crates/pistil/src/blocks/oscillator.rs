use crate::blocks::ota::{bias, box_area, switch};
use crate::blocks::{enable_inverter, Block, Side};
use crate::cell::Cell;
use crate::geometry::{nm, um};
use crate::kit::{Kit, MosKind};
use crate::primitives::association::Association;
use crate::primitives::mim_array::MimArray;
use crate::primitives::mos::Mos;
use crate::primitives::resistor::Resistor;
use crate::sizing::{CoreSizing, DISCHARGE_CURRENT_A};
use crate::{bail, Error, Result};

pub const PORTS: [&str; 9] = ["VDD", "VSS", "EN", "IREF", "CT", "DUMP", "CHARGE", "CHARGE_B", "PHASE"];

// One chain of the discharge unit on the IREF gate carries the bias
// current of every copy, so every finger count below is a share of it.
pub const CHAIN_CURRENT_A: f64 = 25e-9;

// Fingers of the 1/4 bias device at CHAIN_CURRENT_A each.
pub const TAIL_FINGERS: usize = 2;
pub const GAIN_FINGERS: usize = 4;
pub const GAIN_RATIO: usize = 16;
pub const GAIN_WIDTH_UM: f64 = 2.0;
pub const FAST_WIDTH_UM: f64 = 1.0;
pub const FAST_LENGTH_UM: f64 = 1.0;
pub const FOLLOWER_BIAS_FINGERS: usize = 4;
pub const STARVE_FINGERS: usize = 4;

// A diode on each first stage's output holds it near the level at which the
// second stage turns, while CT is far from the threshold. Without it the
// output rests near the tail and took 2 to 4 us to slew back at 100 nA.
// The gain device has GAIN_RATIO times the clamp's W/L, so that the second
// stage turns once the clamp carries under 1/GAIN_RATIO of the sink's
// 100 nA, about 17 mV before the threshold. The shift is the same every
// period.
//
// About 22 MOhm across VDD, in four equal quarters of segments of this length.
pub const LADDER_OHMS: f64 = 22e6;
pub const LADDER_SEGMENT_UM: f64 = 40.0;

// CT is one MimArray of two halves joined together, of about 10 pF.
pub const TIMING_FARADS: f64 = 10e-12;
pub const TIMING_SHAPES: [(usize, usize); 3] = [(6, 6), (4, 9), (9, 4)];

// The reset device is long, so that it leaks 0.02 pA at 85 C (R3.5).
pub const RESET_LENGTH_UM: f64 = 10.0;

// The latch's PMOS stacks are widened, so that Q and QB settle within the
// shortest SET pulse at ss_cold. With 0.42/2 devices a latch set at 50 nA
// fell back before SET ended.
pub const LOGIC_PMOS_WIDTH_UM: f64 = 1.0;

// The PHASE driver into 20 pF takes its input from CHARGE_B, the gate of the
// steering, so that its delays are counted from the change-over. It is
// tapered by four a stage, each given as NMOS and PMOS width in um.
pub const PHASE_STAGES: [(f64, f64); 3] = [(1.25, 3.5), (5.0, 14.0), (20.0, 56.0)];
pub const DRIVER_FINGER_UM: f64 = 5.0;

// Each follower's first stage drives a diode, and its output device is a
// copy of OUTPUT_FINGERS, so that it sinks or sources up to about 1.2 uA
// while its node is the loop's only slow one. DUMP_FARADS on each dump node
// sets the dominant pole.
pub const OUTPUT_FINGERS: usize = 24;
pub const TAP_HOLD_WIDTH_UM: f64 = 20.0;
pub const TAP_HOLD_LENGTH_UM: f64 = 16.0;
pub const DUMP_FARADS: f64 = 2e-12;

pub fn ladder_quarter(kit: &Kit) -> Result<Resistor> {
    let spec = kit.device_named("resistor")?;
    let Some(square_ohms) = spec.square_ohms else {
        bail!("kit {}: devices.toml gives the resistor no square_ohms", kit.name);
    };
    let width = *kit
        .choices("resistor_widths")?
        .first()
        .ok_or_else(|| Error::new("the kit lists no resistor width"))?;
    let length = nm(LADDER_SEGMENT_UM);
    let segment_ohms = square_ohms * length as f64 / width as f64;
    // An odd count puts P and N at opposite ends. At one end their wires to
    // the bus would run at one height and join.
    let segments = 2 * ((LADDER_OHMS / 4.0 / segment_ohms - 1.0) / 2.0).round().max(0.0) as usize + 1;
    Ok(Resistor {
        segments,
        length,
        width,
    })
}

pub fn timing_capacitor(kit: &Kit, rows: usize, columns: usize) -> Result<MimArray> {
    let spec = kit.device_named("mim")?;
    let Some(density) = spec.farads_per_um2 else {
        bail!("kit {}: devices.toml gives the MIM no farads_per_um2", kit.name);
    };
    let units = rows * columns;
    let side_um = (TIMING_FARADS / units as f64 / density).sqrt();
    let side = kit.snap_up(nm(side_um));
    Ok(MimArray {
        width: side,
        length: side,
        rows,
        columns,
        pattern: vec![units / 2, units - units / 2],
    })
}

pub fn dump_capacitor(kit: &Kit) -> Result<MimArray> {
    let spec = kit.device_named("mim")?;
    let Some(density) = spec.farads_per_um2 else {
        bail!("kit {}: devices.toml gives the MIM no farads_per_um2", kit.name);
    };
    let side = kit.snap_up(nm((DUMP_FARADS / 8.0 / density).sqrt()));
    Ok(MimArray {
        width: side,
        length: side,
        rows: 4,
        columns: 4,
        pattern: vec![8, 8],
    })
}

// The comparators' loads, clamps and gain devices are short, so that the
// gain device's gate does not load the first stage. Their ratios hold in
// weak inversion, where only W/L counts.
fn fast(kind: MosKind, fingers: usize) -> Mos {
    device(kind, FAST_WIDTH_UM, FAST_LENGTH_UM, fingers)
}

// The gain device takes fingers of GAIN_WIDTH_UM, which stay in the width
// bin of the clamp's model card. A wider finger takes another card, whose
// threshold moved the ratio by a factor of ten and, at ss_cold, below one.
fn gain(kind: MosKind) -> Mos {
    let fingers = (GAIN_RATIO as f64 * FAST_WIDTH_UM / GAIN_WIDTH_UM).round() as usize;
    device(kind, GAIN_WIDTH_UM, FAST_LENGTH_UM, fingers)
}

// Each tap holds about 1 pF of gate in inversion, so that the kick of the
// comparator and follower inputs at a change-over moves it by a few mV. The
// ladder's quarters are several MOhm, and a bare tap moved by 130 mV.
fn tap_hold(kind: MosKind) -> Mos {
    device(kind, TAP_HOLD_WIDTH_UM, TAP_HOLD_LENGTH_UM, 1)
}

fn device(kind: MosKind, width_um: f64, length_um: f64, fingers: usize) -> Mos {
    Mos {
        kind,
        width: nm(width_um),
        length: nm(length_um),
        fingers,
    }
}

fn logic(kit: &Kit, kind: MosKind) -> Mos {
    let width = match kind {
        MosKind::Nmos => kit.rules.gate_width_min,
        MosKind::Pmos => nm(LOGIC_PMOS_WIDTH_UM),
    };
    Mos {
        kind,
        width,
        length: kit.rules.gate_length_min,
        fingers: 1,
    }
}

fn phase_stage(kind: MosKind, width_um: f64, kit: &Kit) -> Mos {
    let fingers = (width_um / DRIVER_FINGER_UM).ceil().max(1.0) as usize;
    Mos {
        kind,
        width: kit.snap_up(nm(width_um / fingers as f64)).max(kit.rules.gate_width_min),
        length: kit.rules.gate_length_min,
        fingers,
    }
}

// The bias copy is one chain of the discharge mirror's unit on its gate, so
// that it takes a known share of IREF whatever the kit's unit.
pub fn bias_chain(sizing: &CoreSizing) -> Result<Association> {
    let mirror = &sizing.discharge_mirror;
    let unit = &mirror.unit;
    let chains = mirror.input_units * unit.fingers;
    let current = DISCHARGE_CURRENT_A / chains as f64;
    if (current / CHAIN_CURRENT_A - 1.0).abs() > 1e-9 {
        bail!(
            "oscillator: a chain of the discharge mirror carries {:.3} nA, and the bias fingers are counted for {:.3} nA",
            current * 1e9,
            CHAIN_CURRENT_A * 1e9
        );
    }
    Ok(Association {
        kind: unit.kind,
        parallel: 1,
        series: unit.series,
        width: nm(unit.width_um),
        length: nm(unit.length_um),
        dummies: 1,
        folds: 1,
    })
}

pub fn oscillator(kit: &Kit, sizing: &CoreSizing) -> Result<Cell> {
    let mirror = sizing.discharge_mirror.primitive()?;
    let total = sizing.discharge_mirror.units();
    let mut best: Option<Cell> = None;
    let mut refused = Vec::new();
    for folds in (1..=total).filter(|folds| total.is_multiple_of(*folds)) {
        if mirror.folded_pattern(folds).is_err() {
            continue;
        }
        for (rows, columns) in TIMING_SHAPES {
            match oscillator_drawn_with(kit, sizing, folds, timing_capacitor(kit, rows, columns)?) {
                Ok(cell) => {
                    if best.as_ref().is_none_or(|kept| box_area(&cell) < box_area(kept)) {
                        best = Some(cell);
                    }
                }
                Err(error) => refused.push(format!("{folds} rows, CT {rows} x {columns}: {error}")),
            }
        }
    }
    best.ok_or_else(|| {
        Error::new(format!(
            "oscillator: no fold of the discharge mirror is drawn ({})",
            refused.join("; ")
        ))
    })
}

pub fn oscillator_drawn_with(kit: &Kit, sizing: &CoreSizing, folds: usize, timing: MimArray) -> Result<Cell> {
    use MosKind::{Nmos, Pmos};
    use Side::{Left, Right};
    let mut block = Block::new(kit, "oscillator", &PORTS);
    block.rails(&["VDD", "VSS"]);
    let switch_length = nm(1.0);
    let pair = |kind| device(kind, 2.0, 2.0, 1);
    let [enable_n, enable_p] = enable_inverter(kit);

    // The high comparator, its follower, the latch and the drivers stand on
    // the left, and the low comparator and its follower on the right, so
    // that only SET, CT and the static nets cross the block. A net on both
    // sides runs under the whole block and takes about 150 fF.

    // LADDER, CLEAR OF THE TIMING CAPACITOR
    block.island(Nmos, "VSS");
    let quarter = ladder_quarter(kit)?;
    let ladder = [
        ("ladder_top", "LTOP", "TAPH", Left),
        ("ladder_upper", "TAPH", "MID", Left),
        ("ladder_lower", "MID", "TAPL", Right),
        ("ladder_bottom", "TAPL", "VSS", Right),
    ];
    for (name, p, n, side) in ladder {
        block.place_ringed(
            name,
            quarter.cell(kit, name)?,
            side,
            &[("P", p), ("N", n), ("B", "VSS")],
        )?;
    }

    // COMPARATORS AND FOLLOWERS, NMOS SIDE, BESIDE THE LADDER
    block.place_devices(
        Left,
        &[
            ("high_plus", pair(Nmos), "HD", "CT", "HT"),
            ("high_minus", pair(Nmos), "HO", "TAPH", "HT"),
            ("high_tail", bias(Nmos, TAIL_FINGERS), "HT", "NB", "VSS"),
            ("high_sink", bias(Nmos, GAIN_FINGERS), "HS", "NB", "VSS"),
        ],
    )?;
    block.place_devices(
        Right,
        &[
            ("low_load_diode", fast(Nmos, 1), "LD", "LD", "VSS"),
            ("low_load", fast(Nmos, 1), "LO", "LD", "VSS"),
            ("low_clamp", fast(Nmos, 1), "LO", "LO", "VSS"),
            ("low_gain", gain(Nmos), "LS", "LO", "VSS"),
        ],
    )?;
    block.row()?;
    block.place_devices(
        Left,
        &[
            ("high_starve_n", bias(Nmos, STARVE_FINGERS), "HSN", "NB", "VSS"),
            ("high_inverter_n", switch(kit, Nmos, 0), "HI", "HS", "HSN"),
            ("idle_tail", bias(Nmos, TAIL_FINGERS), "GT", "NB", "VSS"),
        ],
    )?;
    block.place_devices(
        Right,
        &[
            ("low_starve_n", bias(Nmos, STARVE_FINGERS), "LSN", "NB", "VSS"),
            ("low_inverter_n", switch(kit, Nmos, 0), "LI", "LS", "LSN"),
            ("set_n_low", logic(kit, Nmos), "SET", "LI", "VSS"),
            ("set_n_enable", logic(kit, Nmos), "SET", "ENB", "VSS"),
        ],
    )?;
    block.row()?;
    block.place_devices(
        Left,
        &[
            ("idle_plus", pair(Nmos), "GD", "DUMPH", "GT"),
            ("idle_minus", pair(Nmos), "GO", "TAPH", "GT"),
            ("idle_sink", bias(Nmos, FOLLOWER_BIAS_FINGERS), "DUMPH", "NB", "VSS"),
            ("tap_hold_high", tap_hold(Nmos), "VSS", "TAPH", "VSS"),
        ],
    )?;
    block.place_devices(
        Right,
        &[
            ("dump_load_diode", bias(Nmos, 1), "FD", "FD", "VSS"),
            ("dump_load", bias(Nmos, 1), "FO", "FD", "VSS"),
            ("dump_sink", bias(Nmos, OUTPUT_FINGERS), "DUMP", "FO", "VSS"),
        ],
    )?;
    block.place_devices(Right, &[("dump_level", bias(Nmos, 1), "FO", "FO", "VSS")])?;

    // DISCHARGE MIRROR
    let mirror = sizing.discharge_mirror.primitive()?;
    for (fold, cell) in mirror
        .fold_island_cells(kit, "discharge", folds)?
        .into_iter()
        .enumerate()
    {
        block.row()?;
        let mut joins = vec![("IN", "IREF"), ("VCAS", "NCAS"), ("S", "VSS")];
        if cell.ports.iter().any(|port| port == "OUT") {
            joins.push(("OUT", "DIS"));
        }
        block.place(&format!("discharge{fold}"), cell, Left, &joins)?;
    }

    // BIAS FROM IREF, STEERING AND RESET
    block.row()?;
    block.place(
        "bias_chain",
        bias_chain(sizing)?.island_cell(kit, "bias_chain")?,
        Left,
        &[("D", "PB"), ("G", "IREF"), ("S", "VSS")],
    )?;
    block.place_devices(
        Left,
        &[("off_reference", switch(kit, Nmos, switch_length), "IREF", "ENB", "VSS")],
    )?;
    block.place_devices(
        Right,
        &[
            ("nbias_diode", bias(Nmos, 1), "NB", "NB", "VSS"),
            ("off_nbias", switch(kit, Nmos, switch_length), "NB", "ENB", "VSS"),
            enable_n,
        ],
    )?;
    block.row()?;
    let cascode_diode = Association {
        kind: Nmos,
        parallel: 1,
        series: 4,
        width: nm(1.0),
        length: nm(20.0),
        dummies: 1,
        folds: 1,
    };
    block.place(
        "cascode_diode",
        cascode_diode.island_cell(kit, "cascode_diode")?,
        Left,
        &[("D", "NCAS"), ("G", "NCAS"), ("S", "VSS")],
    )?;
    block.place_devices(
        Left,
        &[
            ("off_cascode", switch(kit, Nmos, switch_length), "NCAS", "ENB", "VSS"),
            (
                "steer_discharge",
                switch(kit, Nmos, switch_length),
                "CT",
                "CHARGE_B",
                "DIS",
            ),
            ("steer_idle", switch(kit, Nmos, switch_length), "DUMPH", "CHARGE", "DIS"),
        ],
    )?;
    block.place_devices(
        Right,
        &[(
            "reset",
            device(Nmos, um(kit.rules.gate_width_min), RESET_LENGTH_UM, 1),
            "CT",
            "ENB",
            "VSS",
        )],
    )?;

    // LATCH, STEERING DRIVE AND PHASE DRIVER, NMOS SIDE
    let stage_nets = ["CHARGE_B", "P1", "P2", "PHASE"];
    block.row()?;
    block.place_devices(
        Left,
        &[
            ("q_n_high", logic(kit, Nmos), "Q", "HI", "VSS"),
            ("q_n_enable", logic(kit, Nmos), "Q", "ENB", "VSS"),
            ("q_n_back", logic(kit, Nmos), "Q", "QB", "VSS"),
            ("qb_n_set", logic(kit, Nmos), "QB", "SET", "VSS"),
            ("qb_n_q", logic(kit, Nmos), "QB", "Q", "VSS"),
        ],
    )?;
    block.place_devices(
        Left,
        &[
            ("charge_b_n", switch(kit, Nmos, 0), "CHARGE_B", "Q", "VSS"),
            ("charge_n", switch(kit, Nmos, 0), "CHARGE", "CHARGE_B", "VSS"),
        ],
    )?;
    for (index, (n_width, _)) in PHASE_STAGES.iter().enumerate() {
        let name = format!("phase{}_n", index + 1);
        block.place_devices(
            Left,
            &[(
                &name,
                phase_stage(Nmos, *n_width, kit),
                stage_nets[index + 1],
                stage_nets[index],
                "VSS",
            )],
        )?;
    }

    // BIASES, COMPARATORS AND FOLLOWERS, PMOS SIDE
    block.island(Pmos, "VDD");
    block.place_devices(
        Left,
        &[
            ("ladder_enable", switch(kit, Pmos, switch_length), "LTOP", "ENB", "VDD"),
            ("high_load_diode", fast(Pmos, 1), "HD", "HD", "VDD"),
            ("high_load", fast(Pmos, 1), "HO", "HD", "VDD"),
            ("high_clamp", fast(Pmos, 1), "HO", "HO", "VDD"),
            ("high_gain", gain(Pmos), "HS", "HO", "VDD"),
        ],
    )?;
    block.place_devices(
        Right,
        &[
            ("pbias_diode", bias(Pmos, 1), "PB", "PB", "VDD"),
            ("nbias_feed", bias(Pmos, 1), "NB", "PB", "VDD"),
            ("cascode_feed", bias(Pmos, 1), "NCAS", "PB", "VDD"),
            ("off_pbias", switch(kit, Pmos, switch_length), "PB", "EN", "VDD"),
            enable_p,
        ],
    )?;
    block.row()?;
    block.place_devices(
        Left,
        &[
            ("high_starve_p", bias(Pmos, STARVE_FINGERS), "HSP", "PB", "VDD"),
            ("high_inverter_p", switch(kit, Pmos, 0), "HI", "HS", "HSP"),
            ("idle_load_diode", bias(Pmos, 1), "GD", "GD", "VDD"),
            ("idle_load", bias(Pmos, 1), "GO", "GD", "VDD"),
        ],
    )?;
    block.place_devices(
        Right,
        &[
            ("low_plus", pair(Pmos), "LD", "CT", "LT"),
            ("low_minus", pair(Pmos), "LO", "TAPL", "LT"),
            ("low_tail", bias(Pmos, TAIL_FINGERS), "LT", "PB", "VDD"),
            ("low_source", bias(Pmos, GAIN_FINGERS), "LS", "PB", "VDD"),
        ],
    )?;
    block.place_devices(
        Left,
        &[
            ("idle_source", bias(Pmos, OUTPUT_FINGERS), "DUMPH", "GO", "VDD"),
            ("idle_level", bias(Pmos, 1), "GO", "GO", "VDD"),
        ],
    )?;
    block.place_devices(
        Right,
        &[
            ("low_starve_p", bias(Pmos, STARVE_FINGERS), "LSP", "PB", "VDD"),
            ("low_inverter_p", switch(kit, Pmos, 0), "LI", "LS", "LSP"),
            ("set_p_low", logic(kit, Pmos), "SETP", "LI", "VDD"),
            ("set_p_enable", logic(kit, Pmos), "SET", "ENB", "SETP"),
        ],
    )?;
    block.row()?;
    block.place_devices(
        Right,
        &[
            ("dump_plus", pair(Pmos), "FD", "DUMP", "FT"),
            ("dump_minus", pair(Pmos), "FO", "TAPL", "FT"),
            ("dump_tail", bias(Pmos, TAIL_FINGERS), "FT", "PB", "VDD"),
            ("dump_source", bias(Pmos, FOLLOWER_BIAS_FINGERS), "DUMP", "PB", "VDD"),
            ("tap_hold_low", tap_hold(Pmos), "VDD", "TAPL", "VDD"),
        ],
    )?;

    // LATCH, STEERING DRIVE AND PHASE DRIVER, PMOS SIDE
    block.place_devices(
        Left,
        &[
            ("q_p_high", logic(kit, Pmos), "QP1", "HI", "VDD"),
            ("q_p_enable", logic(kit, Pmos), "QP2", "ENB", "QP1"),
            ("q_p_back", logic(kit, Pmos), "Q", "QB", "QP2"),
            ("qb_p_set", logic(kit, Pmos), "QBP", "SET", "VDD"),
            ("qb_p_q", logic(kit, Pmos), "QB", "Q", "QBP"),
        ],
    )?;
    block.place_devices(
        Left,
        &[
            ("charge_b_p", switch(kit, Pmos, 0), "CHARGE_B", "Q", "VDD"),
            ("charge_p", switch(kit, Pmos, 0), "CHARGE", "CHARGE_B", "VDD"),
        ],
    )?;
    for (index, (_, p_width)) in PHASE_STAGES.iter().enumerate() {
        let name = format!("phase{}_p", index + 1);
        block.place_devices(
            Left,
            &[(
                &name,
                phase_stage(Pmos, *p_width, kit),
                stage_nets[index + 1],
                stage_nets[index],
                "VDD",
            )],
        )?;
    }

    // TIMING CAPACITOR
    block.place_over(
        "timing",
        timing.island_cell(kit, "timing")?,
        Left,
        &[("C1", "CT"), ("C2", "CT"), ("BOT", "VSS")],
    )?;
    block.place_over(
        "dump_capacitor",
        dump_capacitor(kit)?.island_cell(kit, "dump_capacitor")?,
        Right,
        &[("C1", "DUMP"), ("C2", "DUMPH"), ("BOT", "VSS")],
    )?;

    block.cell()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::tests::kit_and_sizing;
    use crate::netlist::Device;

    fn devices<'a>(cell: &'a Cell, prefix: &str) -> Vec<&'a Device> {
        cell.netlist
            .devices
            .iter()
            .filter(|d| d.name.starts_with(prefix))
            .collect()
    }

    // The reset device, the bias chain and the ladder follow the rules above
    // on both kits, whose units, widths and sheet resistances differ.
    #[test]
    fn both_kits_draw_the_reset_chain_and_ladder() {
        for name in ["sky130", "sg13g2"] {
            let (kit, sizing) = kit_and_sizing(name);
            let cell = oscillator(&kit, &sizing).unwrap();
            let reset = devices(&cell, "reset");
            assert_eq!(reset.len(), 1, "{name}");
            assert_eq!(reset[0].length, nm(RESET_LENGTH_UM), "{name}");
            assert_eq!(reset[0].width, kit.rules.gate_width_min, "{name}");
            assert_eq!(
                (reset[0].drain.as_str(), reset[0].gate.as_str()),
                ("CT", "ENB"),
                "{name}"
            );

            let unit = &sizing.discharge_mirror.unit;
            let chain = devices(&cell, "bias_chain");
            let gates: Vec<_> = chain.iter().filter(|d| d.gate == "IREF").collect();
            assert_eq!(gates.len(), unit.series, "{name}");
            assert!(gates.iter().all(|d| d.length == nm(unit.length_um)), "{name}");

            let quarter = ladder_quarter(&kit).unwrap();
            assert_eq!(quarter.segments % 2, 1, "{name}");
            let spec = kit.device_named("resistor").unwrap();
            let ohms = 4.0 * quarter.segments as f64 * spec.square_ohms.unwrap() * quarter.length as f64
                / quarter.width as f64;
            assert!((ohms / LADDER_OHMS - 1.0).abs() < 0.1, "{name}: {ohms}");
        }
    }

    #[test]
    fn a_chain_of_another_current_is_refused() {
        let (_, mut sizing) = kit_and_sizing("sky130");
        sizing.discharge_mirror.input_units *= 2;
        let error = bias_chain(&sizing).unwrap_err().to_string();
        assert!(error.contains("12.500 nA"), "{error}");
    }

    #[test]
    fn the_timing_capacitor_is_near_ten_picofarads() {
        for name in ["sky130", "sg13g2"] {
            let (kit, _) = kit_and_sizing(name);
            let density = kit.device_named("mim").unwrap().farads_per_um2.unwrap();
            for (rows, columns) in TIMING_SHAPES {
                let array = timing_capacitor(&kit, rows, columns).unwrap();
                let side = crate::geometry::um(array.width);
                let farads = (rows * columns) as f64 * side * side * density;
                assert!(
                    farads >= TIMING_FARADS && farads < 1.02 * TIMING_FARADS,
                    "{name}: {farads}"
                );
            }
        }
    }
}
