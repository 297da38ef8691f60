use crate::blocks::ota::{bias, switch};
use crate::blocks::{enable_inverter, Block, Side};
use crate::cell::Cell;
use crate::geometry::nm;
use crate::kit::{Kit, MosKind};
use crate::primitives::association::Association;
use crate::primitives::mos::Mos;
use crate::sizing::CoreSizing;
use crate::Result;

pub const PORTS: [&str; 7] = ["VDD", "VSS", "EN", "GATE", "CE", "IMES", "NBIAS"];

// Three rows of seven units put the single output unit in the middle of the
// middle row, and each row stands in a ring of its own.
pub const OUTPUT_MIRROR_FOLDS: usize = 3;

// M5 carries up to the CE limit in moderate inversion.
pub const FOLLOWER_WIDTH_UM: f64 = 5.0;
pub const FOLLOWER_LENGTH_UM: f64 = 1.0;
pub const FOLLOWER_FINGERS: usize = 4;

// The cascode gate sits one long diode's VSG below VDD, which leaves the
// output units about 0.2 V of VSD at 10 uA. Its current is 50 nA from NBIAS.
pub const CASCODE_DIODE_LENGTH_UM: f64 = 20.0;
pub const CASCODE_COPY_FINGERS: usize = 5;

// The limit compares a copy of the cell current, about 1/390 of it from a
// stack of two 3 um by 20 um gates on the mirror's gate, with 60 nA from
// NBIAS. The excess flows into a diode whose twentyfold copy pulls the M5
// gate down, so the loop holds the CE current near 20 uA.
pub const SENSE_WIDTH_UM: f64 = 3.0;
pub const SENSE_SERIES: usize = 2;
pub const SINK_FINGERS: usize = 6;
pub const CLAMP_FINGERS: usize = 20;

// The small NMOS devices share one row of their island. The output mirror's
// three rows stand in the PMOS island, with the sense, the cascode bias and
// the PMOS switches in a fourth row.
pub fn driver(kit: &Kit, sizing: &CoreSizing) -> Result<Cell> {
    use MosKind::{Nmos, Pmos};
    use Side::{Left, Right};
    let mut block = Block::new(kit, "driver", &PORTS);
    block.rails(&["VDD", "VSS"]);
    let switch_length = nm(1.0);
    let unit_length = sizing.output_mirror.unit.length_um;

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
    for (fold, cell) in mirror
        .fold_island_cells(kit, "mirror", OUTPUT_MIRROR_FOLDS)?
        .into_iter()
        .enumerate()
    {
        if fold > 0 {
            block.row()?;
        }
        let mut joins = vec![("IN", "D"), ("VCAS", "VB"), ("S", "VDD")];
        if cell.ports.iter().any(|port| port == "OUT") {
            joins.push(("OUT", "IMES"));
        }
        block.place(&format!("mirror{fold}"), cell, Left, &joins)?;
    }

    // SENSE, CASCODE BIAS AND SWITCHES
    block.row()?;
    let sense = Association {
        kind: Pmos,
        parallel: 1,
        series: SENSE_SERIES,
        width: nm(SENSE_WIDTH_UM),
        length: nm(unit_length),
        dummies: 1,
        folds: 1,
    };
    block.place(
        "sense",
        sense.island_cell(kit, "sense")?,
        Left,
        &[("D", "SN"), ("G", "D"), ("S", "VDD")],
    )?;
    let cascode_diode = Mos {
        kind: Pmos,
        width: kit.rules.gate_width_min,
        length: nm(CASCODE_DIODE_LENGTH_UM),
        fingers: 1,
    };
    block.place_devices(
        Right,
        &[
            ("cascode_diode", cascode_diode, "VB", "VB", "VDD"),
            enable_p,
            ("off_mirror", switch(kit, Pmos, switch_length), "D", "EN", "VDD"),
            ("off_cascode", switch(kit, Pmos, switch_length), "VB", "EN", "VDD"),
        ],
    )?;

    block.cell()
}
