use crate::blocks::{cell_gap, enable_inverter, Block, Side};
use crate::cell::Cell;
use crate::geometry::{nm, um, Nm};
use crate::kit::{Kit, MosKind};
use crate::primitives::diff_pair::DiffPair;
use crate::primitives::mim_array::MimArray;
use crate::primitives::mos::Mos;
use crate::sizing::CoreSizing;
use crate::{bail, Result};

pub const PORTS: [&str; 7] = ["VDD", "VSS", "EN", "VREF", "INN", "OUT", "IREF"];

// The bias devices carry no matching, so they are fixed here rather than
// sized. IREF flows into ten fingers and each copy takes its share by its
// finger count: 50 nA into the PMOS diode and three times that in the tail.
pub const BIAS_WIDTH_UM: f64 = 1.0;
pub const BIAS_LENGTH_UM: f64 = 4.0;
pub const REFERENCE_FINGERS: usize = 10;
pub const TAIL_DIODE_FINGERS: usize = 2;
pub const TAIL_FINGERS: usize = 6;
pub const TAIL_COPY_FINGERS: usize = 5;

// About 5 pF of MIM at the output, in a core of 36 units in two halves.
// The block is drawn with each core shape and keeps the smallest box.
pub const COMPENSATION_UNIT_UM: f64 = 8.2;
pub const COMPENSATION_SHAPES: [(usize, usize); 3] = [(6, 6), (4, 9), (9, 4)];

pub fn bias(kind: MosKind, fingers: usize) -> Mos {
    Mos {
        kind,
        width: nm(BIAS_WIDTH_UM),
        length: nm(BIAS_LENGTH_UM),
        fingers,
    }
}

// Switches and the enable inverter, at the kit's least width.
pub fn switch(kit: &Kit, kind: MosKind, length: Nm) -> Mos {
    Mos {
        kind,
        width: kit.rules.gate_width_min,
        length: length.max(kit.rules.gate_length_min),
        fingers: 1,
    }
}

// Each row of the pair faces the ring across one channel, so its fingers are
// halved until the far edge of the diffusion lies within the kit's latch-up
// distance of the ring's tap. The total width is kept.
pub fn folded(kit: &Kit, mut pair: DiffPair) -> Result<DiffPair> {
    let distance = kit.rule("tap_distance_max")?;
    while pair.width + cell_gap(kit) > distance {
        if pair.width % (2 * kit.rules.grid) != 0 {
            bail!(
                "a pair finger of {} um is too wide for the latch-up distance and cannot be halved on the grid",
                um(pair.width)
            );
        }
        pair.width /= 2;
        pair.units *= 2;
    }
    Ok(pair)
}

pub fn compensation(rows: usize, columns: usize) -> MimArray {
    let core = rows * columns;
    MimArray {
        width: nm(COMPENSATION_UNIT_UM),
        length: nm(COMPENSATION_UNIT_UM),
        rows,
        columns,
        pattern: vec![core / 2, core - core / 2],
    }
}

// The pair keeps its own ring, since its well is its source, and stands in
// the first row of the NMOS island, whose other rows hold the loads and the
// bias copies from IREF. The PMOS island holds the output mirror and the
// tail, and the compensation stands over both islands.
pub fn ota(kit: &Kit, sizing: &CoreSizing) -> Result<Cell> {
    let mut best: Option<Cell> = None;
    for (rows, columns) in COMPENSATION_SHAPES {
        let cell = ota_drawn_with(kit, sizing, compensation(rows, columns))?;
        if best.as_ref().is_none_or(|kept| box_area(&cell) < box_area(kept)) {
            best = Some(cell);
        }
    }
    Ok(best.expect("at least one core shape"))
}

pub fn box_area(cell: &Cell) -> Nm {
    cell.layout.bbox().map_or(0, |b| b.area())
}

pub fn ota_drawn_with(kit: &Kit, sizing: &CoreSizing, compensation: MimArray) -> Result<Cell> {
    use MosKind::{Nmos, Pmos};
    use Side::{Left, Right};
    let mut block = Block::new(kit, "ota", &PORTS);
    block.rails(&["VDD", "VSS"]);
    let device = |sized: &crate::sizing::SizedDevice, name: &str| sized.association().island_cell(kit, name);
    let switch_length = nm(1.0);

    // INPUT PAIR
    block.island(Nmos, "VSS");
    block.place_ringed(
        "pair",
        folded(kit, sizing.pair.diff_pair()?)?.cell(kit, "pair")?,
        Left,
        &[("G1", "INN"), ("G2", "VREF"), ("D1", "NA"), ("D2", "NB"), ("S", "TAIL")],
    )?;

    // LOADS, WITH THE SWITCHES BESIDE THEM
    let [enable_n, enable_p] = enable_inverter(kit);
    let switches = [
        enable_n,
        ("off_reference", switch(kit, Nmos, switch_length), "IREF", "ENB", "VSS"),
        ("off_output", switch(kit, Nmos, switch_length), "OUT", "ENB", "VSS"),
    ];
    let loads = [
        ("m3", "NA", "NA"),
        ("m7", "NC", "NA"),
        ("m4", "NB", "NB"),
        ("m8", "OUT", "NB"),
    ];
    for (index, (name, drain, gate)) in loads.into_iter().enumerate() {
        block.row()?;
        block.place(
            name,
            device(&sizing.loads, name)?,
            Left,
            &[("D", drain), ("G", gate), ("S", "VSS")],
        )?;
        if let Some(switch) = switches.get(index) {
            block.place_devices(Right, std::slice::from_ref(switch))?;
        }
    }

    // BIAS FROM IREF
    block.row()?;
    block.place_devices(
        Left,
        &[("reference", bias(Nmos, REFERENCE_FINGERS), "IREF", "IREF", "VSS")],
    )?;
    block.place_devices(
        Right,
        &[("tail_copy", bias(Nmos, TAIL_COPY_FINGERS), "PBIAS", "IREF", "VSS")],
    )?;

    // OUTPUT MIRROR AND TAIL
    block.island(Pmos, "VDD");
    let switches = [
        enable_p,
        ("off_tail", switch(kit, Pmos, switch_length), "PBIAS", "EN", "VDD"),
    ];
    for (index, (name, drain)) in [("m9", "NC"), ("m10", "OUT")].into_iter().enumerate() {
        if index > 0 {
            block.row()?;
        }
        block.place(
            name,
            device(&sizing.mirror, name)?,
            Left,
            &[("D", drain), ("G", "NC"), ("S", "VDD")],
        )?;
        block.place_devices(Right, std::slice::from_ref(&switches[index]))?;
    }
    block.row()?;
    block.place_devices(
        Left,
        &[("tail_diode", bias(Pmos, TAIL_DIODE_FINGERS), "PBIAS", "PBIAS", "VDD")],
    )?;
    block.place_devices(Right, &[("tail", bias(Pmos, TAIL_FINGERS), "TAIL", "PBIAS", "VDD")])?;

    // COMPENSATION
    block.place_over(
        "compensation",
        compensation.island_cell(kit, "compensation")?,
        Right,
        &[("C1", "OUT"), ("C2", "OUT"), ("BOT", "VSS")],
    )?;

    block.cell()
}
