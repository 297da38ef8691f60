use super::CoreSizing;
use crate::cell::Cell;
use crate::kit::Kit;
use crate::{Error, Result};
use std::fmt::Write;

// Gate area and drawn area of one part of the core against its line in the
// plan's area budget.
#[derive(Clone, Debug, PartialEq)]
pub struct AreaLine {
    pub key: &'static str,
    pub part: &'static str,
    pub gate_um2: f64,
    pub drawn_um2: f64,
    pub plan_um2: f64,
}

pub const OTA_AREA_PLAN_UM2: f64 = 6_000.0;
pub const OUTPUT_MIRROR_AREA_PLAN_UM2: f64 = 16_000.0;
pub const DISCHARGE_MIRROR_AREA_PLAN_UM2: f64 = 2_000.0;
pub const CORE_AREA_PLAN_UM2: f64 = 66_500.0;

fn drawn_um2(cell: &Cell) -> Result<f64> {
    let bbox = cell
        .layout
        .bbox()
        .ok_or_else(|| Error::new(format!("cell {} draws nothing", cell.name)))?;
    Ok(bbox.area() as f64 * 1e-6)
}

impl CoreSizing {
    pub fn ota_gate_area_um2(&self) -> f64 {
        2.0 * (self.pair.area_um2() + self.loads.area_um2() + self.copies.area_um2() + self.mirror.area_um2())
    }

    // Each device drawn as a primitive of its own, before any block places
    // and routes them, and the output mirror as the island fold that its
    // search ranked it by. M5 is not sized yet and is left out of the output
    // mirror's line.
    pub fn areas(&self, kit: &Kit) -> Result<Vec<AreaLine>> {
        let pair = drawn_um2(&self.pair.diff_pair()?.cell(kit, "area_pair")?)?;
        let mut ota = pair;
        for device in [&self.loads, &self.copies, &self.mirror] {
            ota += 2.0 * drawn_um2(&device.cell(kit, "area_device")?)?;
        }
        let output = match self.output_mirror.footprint_um2 {
            Some(footprint) => footprint,
            None => drawn_um2(&self.output_mirror.primitive()?.cell(kit, "area_output")?)?,
        };
        let discharge = drawn_um2(&self.discharge_mirror.primitive()?.cell(kit, "area_discharge")?)?;
        Ok(vec![
            AreaLine {
                key: "ota",
                part: "OTA pair, loads, copies and M9 M10",
                gate_um2: self.ota_gate_area_um2(),
                drawn_um2: ota,
                plan_um2: OTA_AREA_PLAN_UM2,
            },
            AreaLine {
                key: "output_mirror",
                part: "output mirror with cascodes",
                gate_um2: self.output_mirror.area_um2(),
                drawn_um2: output,
                plan_um2: OUTPUT_MIRROR_AREA_PLAN_UM2,
            },
            AreaLine {
                key: "discharge_mirror",
                part: "discharge mirror with cascodes",
                gate_um2: self.discharge_mirror.area_um2(),
                drawn_um2: discharge,
                plan_um2: DISCHARGE_MIRROR_AREA_PLAN_UM2,
            },
        ])
    }

    pub fn area_report(&self, kit: &Kit) -> Result<String> {
        let lines = self.areas(kit)?;
        let mut out = String::new();
        writeln!(out).unwrap();
        writeln!(
            out,
            "Area in um2, each device drawn as a primitive of its own with its dummies and ring, and the output mirror in its island fold"
        )
        .unwrap();
        writeln!(out, "{:<40}{:>10}{:>10}{:>10}", "part", "gate", "drawn", "plan").unwrap();
        for line in &lines {
            writeln!(
                out,
                "{:<40}{:>10.0}{:>10.0}{:>10.0}",
                line.part, line.gate_um2, line.drawn_um2, line.plan_um2
            )
            .unwrap();
        }
        let drawn: f64 = lines.iter().map(|line| line.drawn_um2).sum();
        let plan: f64 = lines.iter().map(|line| line.plan_um2).sum();
        writeln!(
            out,
            "{:<40}{:>10}{:>10.0}{:>10.0} of the {:.0} um2 plan",
            "these parts", "", drawn, plan, CORE_AREA_PLAN_UM2
        )
        .unwrap();
        Ok(out)
    }
}
