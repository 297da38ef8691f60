use crate::geometry::{nm, Layer, Nm};
use crate::{bail, Error, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LayerSpec {
    pub gds: Option<(i16, i16)>,
    pub pin: Option<(i16, i16)>,
    pub label: Option<(i16, i16)>,
    // A second copy of each pin's label, for tools that read net names there.
    #[serde(default)]
    pub text: Option<(i16, i16)>,
    pub lef: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RuleSpec {
    pub value: Option<f64>,
    pub values: Option<Vec<f64>>,
    pub rule: String,
}

// A layer drawn over a resistor: its poly, or only the bodies between the
// contacts, grown by a rule. One with `space` keeps that rule's distance from
// the guard ring's implant. One with `fill` covers the whole inside of the
// guard ring instead, so that it merges with the ring's own implant.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cover {
    pub layer: String,
    pub around: CoverBase,
    #[serde(default)]
    pub grow: Option<String>,
    #[serde(default)]
    pub grow_across: Option<String>,
    #[serde(default)]
    pub width: Option<String>,
    #[serde(default)]
    pub space: Option<String>,
    #[serde(default)]
    pub fill: bool,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum CoverBase {
    Poly,
    Body,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceSpec {
    pub model: String,
    pub element: String,
    pub length_unit: f64,
    // Written after every length, as in w=0.45u.
    #[serde(default)]
    pub length_suffix: String,
    #[serde(default)]
    pub body: Option<String>,
    #[serde(default)]
    pub width_models: Vec<(f64, String)>,
    #[serde(default)]
    pub width_bins: Vec<f64>,
    #[serde(default)]
    pub length_bins: Vec<f64>,
    #[serde(default)]
    pub cover: Vec<Cover>,
    // The shortest unit, in um, at which a series association matches its
    // equivalent device. Kits whose bins already set it leave it out.
    #[serde(default)]
    pub association_length_min: Option<f64>,
    // Rise of |VGS| for each volt of source-to-body voltage near 1 uA, which
    // sets where a cascode's source sits over its well.
    #[serde(default)]
    pub body_factor: Option<f64>,
    // Body resistance of one drawn square of the narrowest resistor width, at tt and 27 C.
    #[serde(default)]
    pub square_ohms: Option<f64>,
    // Capacitance of one um2 of MIM plate, with its edges.
    #[serde(default)]
    pub farads_per_um2: Option<f64>,
}

// The bin [edge i, edge i+1) that holds a size, or None outside every bin.
pub fn bin_of(edges: &[f64], size: Nm) -> Option<usize> {
    edges
        .windows(2)
        .position(|pair| nm(pair[0]) <= size && size < nm(pair[1]))
}

impl DeviceSpec {
    // A device with width models takes its model from the width, and the
    // width is not written.
    pub fn model_for(&self, width: Nm) -> Option<(&str, bool)> {
        if self.width_models.is_empty() {
            return Some((self.model.as_str(), true));
        }
        self.width_models
            .iter()
            .find(|(w, _)| nm(*w) == width)
            .map(|(_, model)| (model.as_str(), false))
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn key(self) -> &'static str {
        match self {
            MosKind::Nmos => "nmos",
            MosKind::Pmos => "pmos",
        }
    }
}

macro_rules! rules {
    ($($field:ident),* $(,)?) => {
        #[derive(Clone, Debug)]
        pub struct Rules {
            $(pub $field: Nm,)*
        }

        pub const RULE_NAMES: &[&str] = &[$(stringify!($field)),*];

        impl Rules {
            fn from_map(kit: &str, map: &BTreeMap<String, RuleSpec>) -> Result<Rules> {
                Ok(Rules {
                    $($field: lookup(kit, map, stringify!($field))?,)*
                })
            }
        }
    };
}

rules!(
    grid,
    gate_length_min,
    gate_width_min,
    poly_width,
    poly_space,
    poly_endcap,
    diff_extension,
    poly_diff_space,
    diff_width,
    diff_space,
    tap_width,
    diff_tap_space,
    ndiff_ptap_space,
    licon_size,
    licon_space,
    licon_diff_enclosure,
    licon_diff_enclosure_end,
    licon_tap_enclosure,
    licon_tap_enclosure_end,
    licon_poly_enclosure,
    licon_poly_enclosure_end,
    li_licon_enclosure,
    li_mcon_enclosure,
    li_mcon_enclosure_end,
    licon_gate_space,
    poly_licon_diff_space,
    poly_licon_pdiff_space,
    npc_licon_enclosure,
    li_width,
    li_space,
    li_licon_enclosure_end,
    li_area,
    mcon_size,
    mcon_space,
    met1_mcon_enclosure,
    met1_mcon_enclosure_end,
    met1_width,
    met1_space,
    met1_area,
    via_size,
    via_space,
    met1_via_enclosure,
    met1_via_enclosure_end,
    met2_via_enclosure,
    met2_via_enclosure_end,
    met2_width,
    met2_space,
    met2_area,
    implant_width,
    implant_space,
    implant_diff_enclosure,
    hvi_width,
    hvi_space,
    hvi_diff_enclosure,
    nwell_width,
    nwell_space,
    nwell_pdiff_enclosure,
    nwell_ndiff_space,
    nwell_ntap_enclosure,
    nwell_ptap_space,
    hvntm_width,
    hvntm_space,
    hvntm_ndiff_enclosure,
    hvntm_pdiff_space,
    hvntm_ptap_space,
    resistor_length_min,
    resistor_space,
    resistor_tap_space,
    resistor_contact_width,
    resistor_contact_length,
    resistor_contact_space,
    resistor_contact_gap,
    urpm_width,
    urpm_poly_enclosure,
    npc_resistor_enclosure,
    psdm_resistor_enclosure,
    capm_width,
    capm_space,
    capm_aspect_max,
    capm_area,
    met4_capm_space,
    met3_capm_enclosure,
    capm_via3_enclosure,
    capm_via3_space,
    via3_size,
    via3_space,
    met3_via3_enclosure,
    met3_via3_enclosure_end,
    met4_via3_enclosure,
    met4_width,
    met4_space,
    met4_area,
);

fn lookup(kit: &str, map: &BTreeMap<String, RuleSpec>, name: &str) -> Result<Nm> {
    match map.get(name) {
        Some(spec) => {
            let Some(value) = spec.value else {
                bail!("kit {kit}: rule {name} ({}) has no single value", spec.rule);
            };
            let value = if name.ends_with("_area") {
                (value * 1e6).round() as Nm
            } else {
                nm(value)
            };
            if value < 0 {
                bail!("kit {kit}: rule {name} ({}) is negative", spec.rule);
            }
            Ok(value)
        }
        None => bail!("kit {kit}: rules.toml has no rule {name}"),
    }
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub dir: PathBuf,
    pub layers: BTreeMap<String, LayerSpec>,
    pub rules: Rules,
    pub rule_names: BTreeMap<String, String>,
    pub rule_choices: BTreeMap<String, Vec<Nm>>,
    pub rule_values: BTreeMap<String, Nm>,
    pub devices: BTreeMap<String, DeviceSpec>,
}

fn read_table<T: for<'de> Deserialize<'de>>(path: &Path, kit: &str) -> Result<BTreeMap<String, T>> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::new(format!("kit {kit}: cannot read {}: {e}", path.display())))?;
    toml::from_str(&text).map_err(|e| {
        let first = e.to_string().lines().next().unwrap_or("").to_string();
        Error::new(format!("kit {kit}: {} does not parse: {first}", path.display()))
    })
}

impl Kit {
    pub fn load(kits_root: &Path, name: &str) -> Result<Kit> {
        let dir = kits_root.join(name);
        if name.is_empty() || name.contains('/') || !dir.is_dir() {
            bail!("unknown kit '{name}': no folder {}", dir.display());
        }
        let layers: BTreeMap<String, LayerSpec> = read_table(&dir.join("layers.toml"), name)?;
        let rule_specs: BTreeMap<String, RuleSpec> = read_table(&dir.join("rules.toml"), name)?;
        let devices: BTreeMap<String, DeviceSpec> = read_table(&dir.join("devices.toml"), name)?;

        for layer in Layer::ALL {
            if !layers.contains_key(layer.key()) {
                bail!("kit {name}: layers.toml has no layer {}", layer.key());
            }
            let spec = &layers[layer.key()];
            if layer.is_routing()
                && (spec.gds.is_none() || spec.pin.is_none() || spec.label.is_none() || spec.lef.is_none())
            {
                bail!(
                    "kit {name}: layer {} needs gds, pin, label and lef entries",
                    layer.key()
                );
            }
        }
        for kind in [MosKind::Nmos, MosKind::Pmos] {
            if !devices.contains_key(kind.key()) {
                bail!("kit {name}: devices.toml has no device {}", kind.key());
            }
        }
        for (key, device) in &devices {
            for cover in &device.cover {
                if !Layer::ALL.iter().any(|layer| layer.key() == cover.layer) {
                    bail!("kit {name}: device {key} covers with an unknown layer {}", cover.layer);
                }
                for rule in [&cover.grow, &cover.grow_across, &cover.width, &cover.space]
                    .into_iter()
                    .flatten()
                {
                    if !rule_specs.contains_key(rule) {
                        bail!("kit {name}: device {key} covers with rule {rule}, which rules.toml lacks");
                    }
                }
            }
            for (what, edges) in [("width_bins", &device.width_bins), ("length_bins", &device.length_bins)] {
                if edges.len() == 1
                    || edges.windows(2).any(|pair| pair[0] >= pair[1])
                    || edges.iter().any(|e| *e <= 0.0)
                {
                    bail!("kit {name}: {what} of device {key} must be two or more rising positive edges");
                }
            }
        }

        let rules = Rules::from_map(name, &rule_specs)?;
        let mut rule_choices = BTreeMap::new();
        for (rule, spec) in &rule_specs {
            if spec.value.is_some() == spec.values.is_some() {
                bail!("kit {name}: rule {rule} ({}) needs either value or values", spec.rule);
            }
            if let Some(value) = spec.value {
                if RULE_NAMES.contains(&rule.as_str())
                    && !rule.ends_with("_area")
                    && rule != "grid"
                    && nm(value) % rules.grid != 0
                {
                    bail!(
                        "kit {name}: rule {rule} ({}) is off the {} nm grid",
                        spec.rule,
                        rules.grid
                    );
                }
            }
            if let Some(values) = &spec.values {
                let choices: Vec<Nm> = values.iter().map(|&v| nm(v)).collect();
                if choices.is_empty() || choices.iter().any(|&v| v <= 0 || v % rules.grid != 0) {
                    bail!(
                        "kit {name}: rule {rule} ({}) needs positive values on the {} nm grid",
                        spec.rule,
                        rules.grid
                    );
                }
                rule_choices.insert(rule.clone(), choices);
            }
        }
        let rule_names = rule_specs.iter().map(|(k, v)| (k.clone(), v.rule.clone())).collect();
        let mut rule_values = BTreeMap::new();
        for (rule, spec) in &rule_specs {
            if spec.value.is_some() {
                rule_values.insert(rule.clone(), lookup(name, &rule_specs, rule)?);
            }
        }

        Ok(Kit {
            name: name.to_string(),
            dir,
            layers,
            rules,
            rule_names,
            rule_choices,
            rule_values,
            devices,
        })
    }

    // None where the kit has no layer in this role.
    pub fn gds(&self, layer: Layer) -> Option<(i16, i16)> {
        self.layers[layer.key()].gds
    }

    pub fn draws(&self, layer: Layer) -> bool {
        self.gds(layer).is_some()
    }

    pub fn layer_named(&self, key: &str) -> Result<Layer> {
        Layer::ALL
            .into_iter()
            .find(|layer| layer.key() == key)
            .ok_or_else(|| Error::new(format!("kit {}: no layer role {key}", self.name)))
    }

    // A rule that may be in rules.toml beyond the fixed list, read by name.
    pub fn rule(&self, name: &str) -> Result<Nm> {
        let Some(value) = self.rule_values.get(name) else {
            bail!("kit {}: rules.toml has no rule {name}", self.name);
        };
        Ok(*value)
    }

    pub fn layer(&self, layer: Layer) -> &LayerSpec {
        &self.layers[layer.key()]
    }

    pub fn device(&self, kind: MosKind) -> &DeviceSpec {
        &self.devices[kind.key()]
    }

    pub fn device_named(&self, key: &str) -> Result<&DeviceSpec> {
        self.devices
            .get(key)
            .ok_or_else(|| Error::new(format!("kit {}: devices.toml has no device {key}", self.name)))
    }

    pub fn choices(&self, rule: &str) -> Result<&[Nm]> {
        self.rule_choices
            .get(rule)
            .map(|v| v.as_slice())
            .ok_or_else(|| Error::new(format!("kit {}: rules.toml has no list {rule}", self.name)))
    }

    pub fn rule_name<'a>(&'a self, rule: &'a str) -> &'a str {
        self.rule_names.get(rule).map(|s| s.as_str()).unwrap_or(rule)
    }

    pub fn snap_up(&self, value: Nm) -> Nm {
        let g = self.rules.grid;
        (value + g - 1).div_euclid(g) * g
    }

    pub fn snap_down(&self, value: Nm) -> Nm {
        value.div_euclid(self.rules.grid) * self.rules.grid
    }
}
