use super::{round_significant, VDS_V};
use crate::kit::{DeviceSpec, MosKind};

fn size(spec: &DeviceSpec, um: f64) -> String {
    let value = um * 1e-6 / spec.length_unit;
    format!("{}{}", round_significant(value, 9), spec.length_suffix)
}

pub(super) fn instance(spec: &DeviceSpec, name: &str, nodes: [&str; 4], width_um: f64, length_um: f64) -> String {
    format!(
        "{}{name} {} {} {} {} {} w={} l={}",
        spec.element,
        nodes[0],
        nodes[1],
        nodes[2],
        nodes[3],
        spec.model,
        size(spec, width_um),
        size(spec, length_um)
    )
}

// Units of `length_um` in series from `drain` to `source`, named
// m{name}_{unit}, with the inner nodes s{name}_{unit}.
pub(super) fn chain(
    spec: &DeviceSpec,
    name: &str,
    [drain, gate, source, bulk]: [&str; 4],
    width_um: f64,
    (length_um, series): (f64, usize),
) -> Vec<String> {
    (0..series)
        .map(|unit| {
            let upper = if unit == 0 {
                drain.to_string()
            } else {
                format!("s{name}_{unit}")
            };
            let lower = if unit + 1 == series {
                source.to_string()
            } else {
                format!("s{name}_{}", unit + 1)
            };
            instance(
                spec,
                &format!("m{name}_{unit}"),
                [&upper, gate, &lower, bulk],
                width_um,
                length_um,
            )
        })
        .collect()
}

// Source and bulk sit at 0 for NMOS and at VDD for PMOS. Sense sources are
// turned so that both kinds read a positive drain current.
pub(super) fn supplies(kind: MosKind, vdd: f64) -> (Vec<String>, &'static str) {
    match kind {
        MosKind::Nmos => (vec![format!("Vd dsup 0 {VDS_V}")], "0"),
        MosKind::Pmos => (
            vec![format!("Vdd vdd 0 {vdd}"), format!("Vd dsup 0 {}", vdd - VDS_V)],
            "vdd",
        ),
    }
}

pub(super) fn sense(kind: MosKind, name: &str, drain: &str) -> String {
    match kind {
        MosKind::Nmos => format!("V{name} dsup {drain} 0"),
        MosKind::Pmos => format!("V{name} {drain} dsup 0"),
    }
}

// A gate at |VG| = EXPRESSION from the source.
pub(super) fn gate(kind: MosKind, name: &str, node: &str, expression: &str, vdd: f64) -> String {
    match kind {
        MosKind::Nmos => format!("B{name} {node} 0 V = {expression}"),
        MosKind::Pmos => format!("B{name} {node} 0 V = {vdd} - ({expression})"),
    }
}
