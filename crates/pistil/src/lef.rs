use crate::cell::Cell;
use crate::geometry::{um, Rect};
use crate::kit::Kit;
use crate::{Error, Result};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPoint, LefPort, LefShape, Unsupported,
};
use std::collections::BTreeMap;
use std::str::FromStr;

fn decimal(value: i64) -> LefDecimal {
    LefDecimal::from_str(&format!("{:.3}", um(value))).expect("decimal from a fixed-point string")
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(r.x0), decimal(r.y0)),
        LefPoint::new(decimal(r.x1), decimal(r.y1)),
    ))
}

fn geometries(layers: BTreeMap<String, Vec<Rect>>) -> Vec<LefLayerGeometries> {
    layers
        .into_iter()
        .map(|(layer_name, rects)| LefLayerGeometries {
            layer_name,
            geometries: rects.iter().map(rect).collect(),
            ..Default::default()
        })
        .collect()
}

pub fn library(kit: &Kit, cell: &Cell) -> Result<LefLibrary> {
    let bbox = cell
        .layout
        .bbox()
        .ok_or_else(|| Error::new(format!("cell {} has no shapes", cell.name)))?;
    let mut port_shapes: BTreeMap<String, BTreeMap<String, Vec<Rect>>> = BTreeMap::new();
    let mut obstruction: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for shape in &cell.layout.shapes {
        let Some(lef_layer) = kit.layer(shape.layer).lef.clone() else {
            continue;
        };
        match &shape.net {
            Some(net) if cell.ports.contains(net) => {
                port_shapes
                    .entry(net.clone())
                    .or_default()
                    .entry(lef_layer)
                    .or_default()
                    .push(shape.rect);
            }
            _ => obstruction.entry(lef_layer).or_default().push(shape.rect),
        }
    }

    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(decimal(0), decimal(0))),
        orient: Unsupported,
    });
    lef_macro.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    lef_macro.size = Some((decimal(bbox.x1), decimal(bbox.y1)));
    for port in &cell.ports {
        let Some(layers) = port_shapes.remove(port) else {
            return Err(Error::new(format!("cell {}: port {port} has no metal", cell.name)));
        };
        lef_macro.pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort {
                class: None,
                layers: geometries(layers),
            }],
            direction: Some(LefPinDirection::Inout),
            ..Default::default()
        });
    }
    lef_macro.obs = geometries(obstruction);

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::from_str("5.8").unwrap());
    library.macros.push(lef_macro);
    Ok(library)
}
