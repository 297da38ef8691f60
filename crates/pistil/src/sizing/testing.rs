use super::{size, CoreSizing, Corner, Limits};
use crate::fitted::Fitted;
use crate::kit::Kit;
use std::path::Path;

pub(super) fn fixture(kit: &str) -> Fitted {
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases/sizing")
        .join(format!("{kit}_fitted.toml"));
    let text = std::fs::read_to_string(&path).unwrap();
    Fitted::parse(&text, &path.display().to_string()).unwrap()
}

pub(super) fn kit(name: &str) -> Kit {
    Kit::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits"), name).unwrap()
}

pub(super) fn kit_fitted(name: &str) -> Fitted {
    Fitted::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits"), name).unwrap()
}

pub(super) fn corners() -> Vec<Corner> {
    [("tt", 3.3, 27.0), ("ss_cold", 3.0, -40.0), ("ff_hot", 3.6, 85.0)]
        .into_iter()
        .map(|(name, vdd, temp)| Corner {
            name: name.into(),
            vdd,
            temp,
        })
        .collect()
}

pub(super) fn limits() -> Limits {
    Limits {
        corners: corners(),
        offset_limit_v: 3e-3,
        limit_current_a: (12e-6, 30e-6),
    }
}

pub(super) fn close(value: f64, expected: f64, share: f64) -> bool {
    ((value - expected) / expected).abs() <= share
}

pub(super) fn kit_sizing(name: &str) -> (Kit, Fitted, CoreSizing) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../kits");
    let kit = kit(name);
    let fitted = Fitted::load(&root, name).unwrap();
    let limits = Limits::load(&root, name).unwrap();
    let sizing = size(&kit, &fitted, &limits).unwrap();
    (kit, fitted, sizing)
}
