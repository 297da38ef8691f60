use crate::cell::Cell;
use crate::geometry::{nm, um, Nm};
use crate::kit::{Kit, MosKind};
use crate::primitives::association::Association;
use crate::primitives::diff_pair::DiffPair;
use crate::primitives::guard_ring::GuardRing;
use crate::primitives::mim_array::MimArray;
use crate::primitives::mirror::{Cascode, Mirror};
use crate::primitives::mos::Mos;
use crate::primitives::resistor::Resistor;
use crate::{gds, lef, Error, Result};
use std::path::Path;

#[derive(Clone, Debug)]
pub enum Primitive {
    Mos(Mos),
    Mirror(Mirror),
    DiffPair(DiffPair),
    GuardRing(GuardRing),
    Resistor(Resistor),
    MimArray(MimArray),
    Association(Association),
}

#[derive(Clone, Debug)]
pub struct GridPoint {
    pub name: &'static str,
    pub primitive: Primitive,
}

impl Primitive {
    pub fn cell(&self, kit: &Kit, name: &str) -> Result<Cell> {
        match self {
            Primitive::Mos(p) => p.cell(kit, name),
            Primitive::Mirror(p) => p.cell(kit, name),
            Primitive::DiffPair(p) => p.cell(kit, name),
            Primitive::GuardRing(p) => p.cell(kit, name),
            Primitive::Resistor(p) => p.cell(kit, name),
            Primitive::MimArray(p) => p.cell(kit, name),
            Primitive::Association(p) => p.cell(kit, name),
        }
    }

    // One cell per kit from the same parameters.
    pub fn cells(&self, kits: &[Kit], name: &str) -> Result<Vec<Cell>> {
        kits.iter()
            .map(|kit| {
                self.cell(kit, name)
                    .map_err(|e| Error::new(format!("{name} on {}: {e}", kit.name)))
            })
            .collect()
    }
}

fn mos(kind: MosKind, width: f64, length: f64, fingers: usize) -> Primitive {
    Primitive::Mos(Mos {
        kind,
        width: nm(width),
        length: nm(length),
        fingers,
    })
}

// The cascode is given as its W and L.
fn mirror(
    kind: MosKind,
    (input_units, output_units): (usize, usize),
    width: f64,
    length: f64,
    series: usize,
    cascode: Option<(f64, f64)>,
) -> Primitive {
    Primitive::Mirror(Mirror {
        kind,
        input_units,
        output_units,
        width: nm(width),
        length: nm(length),
        series,
        dummies: 1,
        cascode: cascode.map(|(width, length)| Cascode {
            width: nm(width),
            length: nm(length),
        }),
    })
}

fn pair(kind: MosKind, width: f64, length: f64, units: usize) -> Primitive {
    Primitive::DiffPair(DiffPair {
        kind,
        width: nm(width),
        length: nm(length),
        units,
        dummies: 1,
    })
}

fn association(kind: MosKind, parallel: usize, series: usize, width: f64, length: f64) -> Primitive {
    Primitive::Association(association_unit(kind, parallel, series, width, length))
}

fn association_unit(kind: MosKind, parallel: usize, series: usize, width: f64, length: f64) -> Association {
    Association {
        kind,
        parallel,
        series,
        width: nm(width),
        length: nm(length),
        dummies: 1,
        folds: 1,
    }
}

fn resistor(segments: usize, width: f64, length: f64) -> Primitive {
    Primitive::Resistor(Resistor {
        segments,
        length: nm(length),
        width: nm(width),
    })
}

fn mim(width: Nm, length: Nm, rows: usize, columns: usize, pattern: &[usize]) -> Primitive {
    Primitive::MimArray(MimArray {
        width,
        length,
        rows,
        columns,
        pattern: pattern.to_vec(),
    })
}

// Each association comes with its single equivalent device, W = n W and
// L = m L in one finger, for benches/assoc.sp.
fn association_points(
    name: &'static str,
    equivalent: &'static str,
    kind: MosKind,
    parallel: usize,
    series: usize,
    width: f64,
    length: f64,
) -> [GridPoint; 2] {
    [
        GridPoint {
            name,
            primitive: association(kind, parallel, series, width, length),
        },
        GridPoint {
            name: equivalent,
            primitive: mos(kind, width * parallel as f64, length * series as f64, 1),
        },
    ]
}

// The smallest legal association takes the shortest unit that the kit's
// model bins allow for a series pair.
pub fn points(kit: &Kit) -> Vec<GridPoint> {
    let mut points = sized_points(kit);
    let shortest = |kind| {
        let length = Association::shortest_unit(kit, kind, 2).expect("the kit's length bins allow a series pair");
        um(length)
    };
    let w_min = um(kit.rules.gate_width_min);
    use MosKind::{Nmos, Pmos};
    points.extend(association_points(
        "assoc_n_1x2",
        "assoc_n_1x2_equivalent",
        Nmos,
        1,
        2,
        w_min,
        shortest(Nmos),
    ));
    points.extend(association_points(
        "assoc_p_1x2",
        "assoc_p_1x2_equivalent",
        Pmos,
        1,
        2,
        w_min,
        shortest(Pmos),
    ));
    points.extend(association_points(
        "assoc_n_2x2",
        "assoc_n_2x2_equivalent",
        Nmos,
        2,
        2,
        20.0,
        8.0,
    ));
    points.extend(association_points(
        "assoc_p_2x2",
        "assoc_p_2x2_equivalent",
        Pmos,
        2,
        2,
        20.0,
        8.0,
    ));
    points.push(GridPoint {
        name: "fold_n_2x4_l8",
        primitive: Primitive::Association(Association {
            folds: 2,
            ..association_unit(Nmos, 2, 4, 1.0, 8.0)
        }),
    });
    points
}

// The smallest legal device takes its W and L from the kit's rules.
fn sized_points(kit: &Kit) -> Vec<GridPoint> {
    use MosKind::{Nmos, Pmos};
    let w_min = um(kit.rules.gate_width_min);
    let l_min = um(kit.rules.gate_length_min);
    let resistor_widths = kit.choices("resistor_widths").unwrap_or(&[]);
    let resistor_narrow = resistor_widths.iter().copied().min().unwrap_or(0);
    let resistor_wide = resistor_widths
        .iter()
        .copied()
        .filter(|&w| w >= 4 * resistor_narrow)
        .min()
        .unwrap_or(resistor_narrow);
    let (resistor_narrow, resistor_wide) = (um(resistor_narrow), um(resistor_wide));
    let resistor_length_min = um(kit.rules.resistor_length_min);
    let mim_unit = MimArray::smallest_unit(kit);
    vec![
        GridPoint {
            name: "mos_n_min",
            primitive: mos(Nmos, w_min, l_min, 1),
        },
        GridPoint {
            name: "mos_p_min",
            primitive: mos(Pmos, w_min, l_min, 1),
        },
        GridPoint {
            name: "mos_n_w2_l1_f8",
            primitive: mos(Nmos, 2.0, 1.0, 8),
        },
        GridPoint {
            name: "mos_p_w4_l1_f4",
            primitive: mos(Pmos, 4.0, 1.0, 4),
        },
        GridPoint {
            name: "mirror_n_1to1",
            primitive: mirror(Nmos, (2, 2), 2.0, 2.0, 1, None),
        },
        GridPoint {
            name: "mirror_n_1to4",
            primitive: mirror(Nmos, (1, 4), 2.0, 2.0, 1, None),
        },
        GridPoint {
            name: "mirror_p_1to2_cascode",
            primitive: mirror(Pmos, (1, 2), 3.0, 2.0, 1, Some((3.0, 2.0))),
        },
        GridPoint {
            name: "mirror_n_1to1_w1_l8_s4",
            primitive: mirror(Nmos, (2, 2), 1.0, 8.0, 4, None),
        },
        GridPoint {
            name: "mirror_p_1to4_s2_cascode_w4_l1",
            primitive: mirror(Pmos, (1, 4), 2.0, 8.0, 2, Some((4.0, 1.0))),
        },
        GridPoint {
            name: "pair_n_min",
            primitive: pair(Nmos, w_min, l_min, 2),
        },
        GridPoint {
            name: "pair_p_min",
            primitive: pair(Pmos, w_min, l_min, 2),
        },
        GridPoint {
            name: "pair_p_w4_l2_u4",
            primitive: pair(Pmos, 4.0, 2.0, 4),
        },
        GridPoint {
            name: "resistor_min",
            primitive: resistor(2, resistor_narrow, resistor_length_min),
        },
        GridPoint {
            name: "resistor_l40_s24",
            primitive: resistor(24, resistor_narrow, 40.0),
        },
        GridPoint {
            name: "resistor_wide_l10_s3",
            primitive: resistor(3, resistor_wide, 10.0),
        },
        GridPoint {
            name: "mim_min",
            primitive: mim(mim_unit, mim_unit, 1, 3, &[1, 2]),
        },
        GridPoint {
            name: "mim_5x5_4by4",
            primitive: mim(nm(5.0), nm(5.0), 4, 4, &[6, 10]),
        },
    ]
}

pub fn elaborate(kit: &Kit) -> Result<Vec<Cell>> {
    points(kit)
        .iter()
        .map(|point| {
            point
                .primitive
                .cell(kit, point.name)
                .map_err(|e| Error::new(format!("{}: {}", point.name, e)))
        })
        .collect()
}

struct Views {
    name: String,
    spice: String,
    gds: gds21::GdsLibrary,
    lef: String,
}

// Every view is made in memory first, so a failure leaves no partial output.
pub fn write(kit: &Kit, cells: &[Cell], out: &Path) -> Result<()> {
    let mut views = Vec::new();
    for cell in cells {
        views.push(Views {
            name: cell.name.clone(),
            spice: cell.spice(kit)?,
            gds: gds::library(kit, cell)?,
            lef: lef::library(kit, cell)?
                .to_string()
                .map_err(|e| Error::new(format!("{}: LEF: {e:?}", cell.name)))?,
        });
    }
    let io = |e: std::io::Error| Error::new(format!("cannot write {}: {e}", out.display()));
    for folder in ["spice", "gds", "lef"] {
        std::fs::create_dir_all(out.join(folder)).map_err(io)?;
    }
    for view in views {
        std::fs::write(out.join("spice").join(format!("{}.spice", view.name)), view.spice).map_err(io)?;
        std::fs::write(out.join("lef").join(format!("{}.lef", view.name)), view.lef).map_err(io)?;
        view.gds
            .save(out.join("gds").join(format!("{}.gds", view.name)))
            .map_err(|e| Error::new(format!("{}: GDS: {e:?}", view.name)))?;
    }
    Ok(())
}
