use super::inputs::{CELL_CURRENT_LIMIT_A, GATES_PER_MIRROR_NODE, LOW_RAIL_V, NOMINAL_CORNER, OTA_BRANCH_A, VREF_V};
use super::limits::Corner;
use super::mirror::SizedMirror;
use super::model::{mirror_pole_hz, Operating};
use super::CoreSizing;
use crate::kit::Kit;
use crate::{Error, Result};
use std::fmt::Write;
use std::path::Path;

pub const PAIR_CELL: &str = "size_pair_unit";
pub const LOAD_CELL: &str = "size_load";
pub const OUTPUT_MIRROR_CELL: &str = "size_output_mirror";
pub const DISCHARGE_MIRROR_CELL: &str = "size_discharge_mirror";
pub const CASCODE_BIAS_CELL: &str = "size_cascode_bias";

fn significant(value: f64) -> String {
    let rounded: f64 = format!("{value:.4e}").parse().expect("formatted number parses");
    format!("{rounded:?}")
}

impl CoreSizing {
    // The corner of the lowest load pole, for the AC comparison.
    fn lowest_load_pole(&self) -> (&Corner, &Operating) {
        let point = self
            .loads
            .corners
            .iter()
            .min_by(|a, b| mirror_pole_hz(a).total_cmp(&mirror_pole_hz(b)))
            .expect("every device is evaluated at every corner");
        let corner = self
            .corners
            .iter()
            .find(|corner| corner.name == point.corner)
            .expect("the same corners");
        (corner, point)
    }

    fn hottest(&self) -> &Corner {
        self.corners
            .iter()
            .max_by(|a, b| a.temp.total_cmp(&b.temp))
            .expect("checked on parse")
    }

    fn mirror_toml(out: &mut String, section: &str, cell: &str, mirror: &SizedMirror) {
        writeln!(out, "[{section}]").unwrap();
        writeln!(out, "cell = \"{cell}\"").unwrap();
        writeln!(out, "kind = \"{}\"", mirror.unit.kind.key()).unwrap();
        writeln!(out, "input_units = {}", mirror.input_units).unwrap();
        writeln!(out, "output_units = {}", mirror.output_units).unwrap();
        writeln!(out, "width_um = {}", significant(mirror.unit.width_um)).unwrap();
        writeln!(out, "length_um = {}", significant(mirror.unit.length_um)).unwrap();
        writeln!(out, "series = {}", mirror.unit.series).unwrap();
        writeln!(out, "cascode = {}", mirror.cascode.is_some()).unwrap();
        if let Some(cascode) = &mirror.cascode {
            writeln!(out, "cascode_width_um = {}", significant(cascode.width_um)).unwrap();
            writeln!(out, "cascode_length_um = {}", significant(cascode.length_um)).unwrap();
        }
        writeln!(out, "input_current_a = {}", significant(mirror.input_current_a)).unwrap();
        writeln!(
            out,
            "sigma_ratio_pct = {}",
            significant(mirror.sigma_at(NOMINAL_CORNER) * 100.0)
        )
        .unwrap();
        writeln!(out).unwrap();
    }

    pub fn sizing_toml(&self, fitted_path: &Path) -> String {
        let corner = self
            .corners
            .iter()
            .find(|corner| corner.name == NOMINAL_CORNER)
            .expect("checked on parse");
        let pair = &self.pair;
        let mut out = String::new();
        writeln!(
            out,
            "# Written by pistil-gen size --kit {} from {}.",
            self.kit,
            fitted_path.display()
        )
        .unwrap();
        writeln!(out, "kit = \"{}\"", self.kit).unwrap();
        writeln!(out, "corner = \"{}\"", corner.name).unwrap();
        writeln!(out, "temp = {}", significant(corner.temp)).unwrap();
        writeln!(out, "vdd = {}", significant(corner.vdd)).unwrap();
        writeln!(out).unwrap();
        writeln!(out, "[pair_device]").unwrap();
        writeln!(out, "cell = \"{PAIR_CELL}\"").unwrap();
        writeln!(out, "kind = \"{}\"", pair.kind.key()).unwrap();
        writeln!(out, "width_um = {}", significant(pair.width_um)).unwrap();
        writeln!(out, "length_um = {}", significant(pair.length_um)).unwrap();
        writeln!(out, "fingers = {}", pair.fingers).unwrap();
        writeln!(out, "vds_v = {}", significant(self.pair_vds_v)).unwrap();
        writeln!(out, "id_a = {}", significant(pair.current_a)).unwrap();
        writeln!(out, "vgs_v = {}", significant(pair.vgs_v)).unwrap();
        writeln!(out, "gm_s = {}", significant(pair.gm_s)).unwrap();
        writeln!(out, "inversion = {}", significant(pair.inversion)).unwrap();
        writeln!(out).unwrap();
        let (worst_corner, worst_v) = self.offset.worst();
        writeln!(out, "[offset]").unwrap();
        writeln!(out, "target_mv = {}", significant(self.offset.target_v * 1e3)).unwrap();
        writeln!(out, "sized_for_mv = {}", significant(self.offset.sized_for_v * 1e3)).unwrap();
        writeln!(out, "worst_mv = {}", significant(worst_v * 1e3)).unwrap();
        writeln!(out, "worst_corner = \"{worst_corner}\"").unwrap();
        writeln!(
            out,
            "predicted_mv = {}",
            significant(
                self.offset
                    .total_v
                    .iter()
                    .find(|(corner, _)| corner == NOMINAL_CORNER)
                    .map_or(f64::NAN, |(_, total)| total * 1e3)
            )
        )
        .unwrap();
        writeln!(out, "target_met = {}", self.offset.missed.is_none()).unwrap();
        writeln!(out).unwrap();
        Self::mirror_toml(&mut out, "output_mirror", OUTPUT_MIRROR_CELL, &self.output_mirror);
        Self::mirror_toml(
            &mut out,
            "discharge_mirror",
            DISCHARGE_MIRROR_CELL,
            &self.discharge_mirror,
        );

        if let Some(follow) = &self.output_mirror.follow {
            let bias = &follow.bias;
            let vsd = follow
                .unit_vsd_v
                .iter()
                .find(|(name, _)| *name == corner.name)
                .map_or(f64::NAN, |(_, vsd)| *vsd);
            writeln!(out, "[cascode_bias]").unwrap();
            writeln!(out, "cell = \"{CASCODE_BIAS_CELL}\"").unwrap();
            writeln!(out, "mirror_cell = \"{OUTPUT_MIRROR_CELL}\"").unwrap();
            writeln!(out, "width_um = {}", significant(bias.width_um)).unwrap();
            writeln!(out, "length_um = {}", significant(bias.length_um)).unwrap();
            writeln!(out, "series = {}", bias.series).unwrap();
            writeln!(out, "current_a = {}", significant(bias.current_a)).unwrap();
            writeln!(out, "mirror_input_a = {}", significant(CELL_CURRENT_LIMIT_A)).unwrap();
            writeln!(out, "body_factor = {}", significant(follow.body_factor)).unwrap();
            writeln!(out, "diode_vsg_v = {}", significant(bias.at(&corner.name).vgs_v)).unwrap();
            writeln!(out, "unit_vsd_v = {}", significant(vsd)).unwrap();
            writeln!(out).unwrap();

            let sense = &follow.sense;
            let list = |values: &[(String, f64)], scale: f64| {
                values
                    .iter()
                    .map(|(_, value)| significant(value * scale))
                    .collect::<Vec<_>>()
                    .join(", ")
            };
            let names: Vec<String> = sense.trip_a.iter().map(|(name, _)| format!("\"{name}\"")).collect();
            writeln!(out, "[limit_sense]").unwrap();
            writeln!(out, "width_um = {}", significant(sense.width_um)).unwrap();
            writeln!(out, "length_um = {}", significant(sense.length_um)).unwrap();
            writeln!(out, "series = {}", sense.series).unwrap();
            writeln!(out, "ratio = {}", significant(sense.ratio)).unwrap();
            writeln!(out, "cascode_width_um = {}", significant(sense.cascode_width_um)).unwrap();
            writeln!(out, "cascode_length_um = {}", significant(sense.cascode_length_um)).unwrap();
            writeln!(out, "corners = [{}]", names.join(", ")).unwrap();
            writeln!(out, "trip_ua = [{}]", list(&sense.trip_a, 1e6)).unwrap();
            writeln!(out, "trip_low_rail_ua = [{}]", list(&sense.trip_low_rail_a, 1e6)).unwrap();
            writeln!(out).unwrap();
        }

        let loads = &self.loads;
        let (pole_corner, point) = self.lowest_load_pole();
        writeln!(out, "[load_pole]").unwrap();
        writeln!(out, "cell = \"{LOAD_CELL}\"").unwrap();
        writeln!(out, "kind = \"{}\"", loads.kind.key()).unwrap();
        writeln!(out, "width_um = {}", significant(loads.width_um)).unwrap();
        writeln!(out, "length_um = {}", significant(loads.length_um)).unwrap();
        writeln!(out, "series = {}", loads.series).unwrap();
        writeln!(out, "fingers = {}", loads.fingers).unwrap();
        writeln!(out, "corner = \"{}\"", pole_corner.name).unwrap();
        writeln!(out, "temp = {}", significant(pole_corner.temp)).unwrap();
        writeln!(out, "vdd = {}", significant(pole_corner.vdd)).unwrap();
        writeln!(out, "current_a = {}", significant(loads.current_a)).unwrap();
        writeln!(out, "devices = {GATES_PER_MIRROR_NODE}").unwrap();
        writeln!(out, "gm_s = {}", significant(point.gm_s)).unwrap();
        writeln!(
            out,
            "gate_capacitance_f = {}",
            significant(GATES_PER_MIRROR_NODE as f64 * point.gate_capacitance_f)
        )
        .unwrap();
        writeln!(out, "pole_hz = {}", significant(mirror_pole_hz(point))).unwrap();
        writeln!(out).unwrap();

        let hot = self.hottest();
        let (pair_point, load_point) = (self.pair.at(&hot.name), self.loads.at(&hot.name));
        writeln!(out, "[headroom]").unwrap();
        writeln!(out, "figure = \"pair_vsd_v\"").unwrap();
        writeln!(out, "corner = \"{}\"", hot.name).unwrap();
        writeln!(out, "temp = {}", significant(hot.temp)).unwrap();
        writeln!(out, "vdd = {}", significant(LOW_RAIL_V)).unwrap();
        writeln!(out, "pair_cell = \"{PAIR_CELL}\"").unwrap();
        writeln!(out, "load_cell = \"{LOAD_CELL}\"").unwrap();
        writeln!(out, "vref_v = {}", significant(VREF_V)).unwrap();
        writeln!(out, "current_a = {}", significant(OTA_BRANCH_A)).unwrap();
        writeln!(out, "pair_vsg_v = {}", significant(pair_point.vgs_v)).unwrap();
        writeln!(out, "load_vgs_v = {}", significant(load_point.vgs_v)).unwrap();
        writeln!(
            out,
            "vsd_v = {}",
            significant(VREF_V + pair_point.vgs_v - load_point.vgs_v)
        )
        .unwrap();
        out
    }

    // Gate and drawn area of each part against its line, one table each.
    pub fn area_toml(&self, kit: &Kit) -> Result<String> {
        let mut out = String::new();
        for line in self.areas(kit)? {
            writeln!(out).unwrap();
            writeln!(out, "[area.{}]", line.key).unwrap();
            writeln!(out, "gate_um2 = {}", significant(line.gate_um2)).unwrap();
            writeln!(out, "drawn_um2 = {}", significant(line.drawn_um2)).unwrap();
            writeln!(out, "plan_um2 = {}", significant(line.plan_um2)).unwrap();
        }
        Ok(out)
    }

    // sizing.toml and the subcircuits under `out`, built in full before
    // anything is written.
    pub fn write(&self, kit: &Kit, fitted_path: &Path, out: &Path) -> Result<usize> {
        let toml = self.sizing_toml(fitted_path) + &self.area_toml(kit)?;
        let mut files = vec![(out.join("sizing.toml"), toml)];
        let spice = out.join("spice");
        let cells = [
            (PAIR_CELL, self.pair.cell(kit, PAIR_CELL)?),
            (LOAD_CELL, self.loads.cell(kit, LOAD_CELL)?),
            (
                OUTPUT_MIRROR_CELL,
                self.output_mirror.primitive()?.cell(kit, OUTPUT_MIRROR_CELL)?,
            ),
            (
                DISCHARGE_MIRROR_CELL,
                self.discharge_mirror.primitive()?.cell(kit, DISCHARGE_MIRROR_CELL)?,
            ),
        ];
        let mut cells = cells.to_vec();
        if let Some(follow) = &self.output_mirror.follow {
            cells.push((CASCODE_BIAS_CELL, follow.bias.cell(kit, CASCODE_BIAS_CELL)?));
        }
        for (name, cell) in &cells {
            files.push((spice.join(format!("{name}.spice")), cell.spice(kit)?));
        }
        std::fs::create_dir_all(&spice).map_err(|e| Error::new(format!("cannot create {}: {e}", spice.display())))?;
        for (path, body) in &files {
            std::fs::write(path, body).map_err(|e| Error::new(format!("cannot write {}: {e}", path.display())))?;
        }
        Ok(cells.len())
    }
}
