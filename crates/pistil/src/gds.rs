use crate::cell::Cell;
use crate::geometry::Rect;
use crate::kit::Kit;
use crate::{Error, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let point = |x: i64, y: i64| -> Result<GdsPoint> {
        let x = i32::try_from(x).map_err(|_| Error::new("layout coordinate out of GDS range"))?;
        let y = i32::try_from(y).map_err(|_| Error::new("layout coordinate out of GDS range"))?;
        Ok(GdsPoint::new(x, y))
    };
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            point(rect.x0, rect.y0)?,
            point(rect.x1, rect.y0)?,
            point(rect.x1, rect.y1)?,
            point(rect.x0, rect.y1)?,
            point(rect.x0, rect.y0)?,
        ],
        ..Default::default()
    }))
}

fn text(layer: (i16, i16), rect: &Rect, net: &str) -> GdsElement {
    let (cx, cy) = rect.center();
    GdsElement::GdsTextElem(GdsTextElem {
        string: net.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(cx as i32, cy as i32),
        ..Default::default()
    })
}

pub fn library(kit: &Kit, cell: &Cell) -> Result<GdsLibrary> {
    let mut structure = GdsStruct::new(cell.name.clone());
    for shape in &cell.layout.shapes {
        if shape.rect.width() <= 0 || shape.rect.height() <= 0 {
            continue;
        }
        let Some(layer) = kit.gds(shape.layer) else {
            continue;
        };
        structure.elems.push(boundary(layer, &shape.rect)?);
    }
    for pin in &cell.layout.pins {
        let spec = kit.layer(pin.layer);
        let (Some(pin_layer), Some(label_layer)) = (spec.pin, spec.label) else {
            return Err(Error::new(format!(
                "kit {}: layer {} has no pin purpose",
                kit.name,
                pin.layer.key()
            )));
        };
        structure.elems.push(boundary(pin_layer, &pin.rect)?);
        for text_layer in std::iter::once(label_layer).chain(spec.text) {
            structure.elems.push(text(text_layer, &pin.rect, &pin.net));
        }
    }
    // A name goes on the text purpose where the kit has one, since there the
    // label purpose is the pin purpose and would make the net a port.
    for name in &cell.layout.names {
        let spec = kit.layer(name.layer);
        let Some(text_layer) = spec.text.or(spec.label) else {
            return Err(Error::new(format!(
                "kit {}: layer {} has no label purpose",
                kit.name,
                name.layer.key()
            )));
        };
        structure.elems.push(text(text_layer, &name.rect, &name.net));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.structs.push(structure);
    Ok(library)
}
