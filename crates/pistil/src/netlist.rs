use crate::geometry::{um, Nm};
use crate::kit::{Kit, MosKind};
use crate::{bail, Result};
use std::fmt::Write;

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width: Nm,
    pub length: Nm,
}

// A resistor or capacitor, written with the model that devices.toml gives
// under `device`, its terminals in the model's order.
#[derive(Clone, Debug, PartialEq)]
pub struct Passive {
    pub name: String,
    pub device: String,
    pub terminals: Vec<String>,
    pub width: Nm,
    pub length: Nm,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub devices: Vec<Device>,
    pub passives: Vec<Passive>,
}

impl Netlist {
    pub fn new() -> Self {
        Netlist::default()
    }

    pub fn add(&mut self, device: Device) {
        self.devices.push(device);
    }

    pub fn add_passive(&mut self, passive: Passive) {
        self.passives.push(passive);
    }

    pub fn append(&mut self, other: Netlist) {
        self.devices.extend(other.devices);
        self.passives.extend(other.passives);
    }

    pub fn subckt(&self, kit: &Kit, name: &str, ports: &[String]) -> Result<String> {
        let mut out = String::new();
        writeln!(out, ".subckt {} {}", name, ports.join(" ")).unwrap();
        for d in &self.devices {
            let spec = kit.device(d.kind);
            let scale = 1e-6 / spec.length_unit;
            let suffix = &spec.length_suffix;
            writeln!(
                out,
                "{}{} {} {} {} {} {} w={}{suffix} l={}{suffix}",
                spec.element,
                d.name,
                d.drain,
                d.gate,
                d.source,
                d.body,
                spec.model,
                number(um(d.width) * scale),
                number(um(d.length) * scale)
            )
            .unwrap();
        }
        for p in &self.passives {
            let spec = kit.device_named(&p.device)?;
            let scale = 1e-6 / spec.length_unit;
            let Some((model, width_parameter)) = spec.model_for(p.width) else {
                bail!(
                    "kit {}: device {} has no model for width {} um",
                    kit.name,
                    p.device,
                    um(p.width)
                );
            };
            let suffix = &spec.length_suffix;
            let width = if width_parameter {
                format!(" w={}{suffix}", number(um(p.width) * scale))
            } else {
                String::new()
            };
            writeln!(
                out,
                "{}{} {} {}{} l={}{suffix}",
                spec.element,
                p.name,
                p.terminals.join(" "),
                model,
                width,
                number(um(p.length) * scale)
            )
            .unwrap();
        }
        writeln!(out, ".ends {}", name).unwrap();
        Ok(out)
    }
}

fn number(value: f64) -> String {
    let text = format!("{:.6}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text.is_empty() {
        "0".to_string()
    } else {
        text.to_string()
    }
}
