use super::inputs::{LIMIT_ROW, NOMINAL_CORNER, OFFSET_FALLBACK_SHARE, OFFSET_ROW, OFFSET_TARGET_SHARE};
use crate::{bail, Error, Result};
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub corners: Vec<Corner>,
    pub offset_limit_v: f64,
    // least and greatest CE current limit
    pub limit_current_a: (f64, f64),
}

fn number(table: &toml::Table, key: &str, origin: &str, what: &str) -> Result<f64> {
    match table.get(key) {
        Some(toml::Value::Float(value)) => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        _ => bail!("{origin}: {what} has no number {key}"),
    }
}

fn text<'a>(table: &'a toml::Table, key: &str, origin: &str, what: &str) -> Result<&'a str> {
    table
        .get(key)
        .and_then(|value| value.as_str())
        .ok_or_else(|| Error::new(format!("{origin}: {what} has no string {key}")))
}

fn tables<'a>(root: &'a toml::Table, key: &str, origin: &str) -> Result<Vec<&'a toml::Table>> {
    let Some(array) = root.get(key).and_then(|value| value.as_array()) else {
        bail!("{origin} has no [[{key}]] entries");
    };
    array
        .iter()
        .map(|value| {
            value
                .as_table()
                .ok_or_else(|| Error::new(format!("{origin}: a {key} entry is not a table")))
        })
        .collect()
}

impl Limits {
    pub fn path(kits_root: &Path, kit: &str) -> PathBuf {
        let root = kits_root.parent().unwrap_or(Path::new(""));
        root.join("signoff").join(format!("potentiostat_{kit}.limits.toml"))
    }

    pub fn parse(source: &str, origin: &str) -> Result<Limits> {
        let root: toml::Table = source.parse().map_err(|e: toml::de::Error| {
            let first = e.to_string().lines().next().unwrap_or("").to_string();
            Error::new(format!("{origin} does not parse: {first}"))
        })?;
        let mut corners = Vec::new();
        for table in tables(&root, "corner", origin)? {
            let name = text(table, "name", origin, "a corner")?.to_string();
            let what = format!("corner {name}");
            corners.push(Corner {
                vdd: number(table, "vdd", origin, &what)?,
                temp: number(table, "temp", origin, &what)?,
                name,
            });
        }
        if !corners.iter().any(|corner| corner.name == NOMINAL_CORNER) {
            bail!("{origin} has no corner {NOMINAL_CORNER}");
        }
        let rows = tables(&root, "spec", origin)?;
        let row = |name: &str| {
            rows.iter()
                .copied()
                .find(|row| row.get("name").and_then(|v| v.as_str()) == Some(name))
                .ok_or_else(|| Error::new(format!("{origin} has no {name} row")))
        };

        let offset = row(OFFSET_ROW)?;
        let what = format!("row {OFFSET_ROW}");
        let limit = number(offset, "max", origin, &what)?;
        let unit = text(offset, "unit", origin, &what)?;
        if unit != "mV" || !(limit > 0.0) {
            bail!("{origin}: row {OFFSET_ROW} should give a positive max in mV (got {limit} {unit})");
        }

        let current = row(LIMIT_ROW)?;
        let what = format!("row {LIMIT_ROW}");
        let least = number(current, "min", origin, &what)?;
        let greatest = number(current, "max", origin, &what)?;
        let unit = text(current, "unit", origin, &what)?;
        if unit != "uA" || !(0.0 < least && least < greatest) {
            bail!("{origin}: row {LIMIT_ROW} should give 0 < min < max in uA (got {least} to {greatest} {unit})");
        }
        Ok(Limits {
            corners,
            offset_limit_v: limit * 1e-3,
            limit_current_a: (least * 1e-6, greatest * 1e-6),
        })
    }

    pub fn load(kits_root: &Path, kit: &str) -> Result<Limits> {
        let path = Limits::path(kits_root, kit);
        let source = std::fs::read_to_string(&path)
            .map_err(|e| Error::new(format!("kit {kit}: cannot read {} ({e})", path.display())))?;
        Limits::parse(&source, &path.display().to_string())
    }

    pub fn offset_target_v(&self) -> f64 {
        OFFSET_TARGET_SHARE * self.offset_limit_v
    }

    pub fn offset_fallback_v(&self) -> f64 {
        OFFSET_FALLBACK_SHARE * self.offset_limit_v
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::testing::close;

    #[test]
    fn limits_give_corners_and_the_offset_row() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits");
        let limits = Limits::load(&root, "sky130").unwrap();
        let names: Vec<&str> = limits.corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss_cold", "ff_hot"]);
        assert!(close(limits.offset_target_v(), 1.2e-3, 1e-9));
        let (least, greatest) = limits.limit_current_a;
        assert!(close(least, 12e-6, 1e-12) && close(greatest, 30e-6, 1e-12));
        let garbled = Limits::parse("[[corner]]\nname = \"tt\"\n", "limits").unwrap_err();
        assert!(garbled.to_string().contains("no number vdd"), "{garbled}");
        let no_row = Limits::parse(
            "[[corner]]\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n[[spec]]\nname = \"x\"\n",
            "limits",
        )
        .unwrap_err();
        assert!(no_row.to_string().contains("no offset_sigma row"), "{no_row}");
        let offset = "[[corner]]\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n[[spec]]\nname = \"offset_sigma\"\nmax = 3\nunit = \"mV\"\n";
        let no_limit = Limits::parse(offset, "limits").unwrap_err();
        assert!(no_limit.to_string().contains("no ce_current_limit row"), "{no_limit}");
        let swapped = format!("{offset}[[spec]]\nname = \"ce_current_limit\"\nmin = 30\nmax = 12\nunit = \"uA\"\n");
        let swapped = Limits::parse(&swapped, "limits").unwrap_err();
        assert!(swapped.to_string().contains("0 < min < max"), "{swapped}");
    }
}
