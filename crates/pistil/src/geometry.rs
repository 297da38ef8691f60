use std::fmt;

pub type Nm = i64;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Nsdm,
    Psdm,
    Npc,
    Hvi,
    Hvntm,
    Urpm,
    PolyRes,
    Via2,
    MidMetal,
    MidVia,
    Met3,
    Capm,
    Via3,
    Met4,
    ResistorImplant,
    SalBlock,
    ExtBlock,
}

impl Layer {
    pub const ALL: [Layer; 27] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Npc,
        Layer::Hvi,
        Layer::Hvntm,
        Layer::Urpm,
        Layer::PolyRes,
        Layer::Via2,
        Layer::MidMetal,
        Layer::MidVia,
        Layer::Met3,
        Layer::Capm,
        Layer::Via3,
        Layer::Met4,
        Layer::ResistorImplant,
        Layer::SalBlock,
        Layer::ExtBlock,
    ];

    pub fn key(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Licon => "licon",
            Layer::Li => "li",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Npc => "npc",
            Layer::Hvi => "hvi",
            Layer::Hvntm => "hvntm",
            Layer::Urpm => "urpm",
            Layer::PolyRes => "polyres",
            Layer::Via2 => "via2",
            Layer::MidMetal => "mid_metal",
            Layer::MidVia => "mid_via",
            Layer::Met3 => "met3",
            Layer::Capm => "capm",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::ResistorImplant => "resistor_implant",
            Layer::SalBlock => "salblock",
            Layer::ExtBlock => "extblock",
        }
    }

    pub fn is_routing(self) -> bool {
        matches!(self, Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centered(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(
            cx - width / 2,
            cy - height / 2,
            cx - width / 2 + width,
            cy - height / 2 + height,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> Nm {
        self.width() * self.height()
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn center(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}) to ({:.3}, {:.3})",
            um(self.x0),
            um(self.y0),
            um(self.x1),
            um(self.y1)
        )
    }
}

pub fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

pub fn nm(value_um: f64) -> Nm {
    (value_um * 1000.0).round() as Nm
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub layer: Layer,
    pub rect: Rect,
    pub net: String,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    // Inner nets named in the GDS without becoming ports.
    pub names: Vec<Pin>,
}

impl Layout {
    pub fn new() -> Self {
        Layout::default()
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            rect,
            net: Some(net.to_string()),
        });
    }

    pub fn pin(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.pins.push(Pin {
            layer,
            rect,
            net: net.to_string(),
        });
    }

    pub fn name(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.names.push(Pin {
            layer,
            rect,
            net: net.to_string(),
        });
    }

    pub fn append(&mut self, other: Layout) {
        self.shapes.extend(other.shapes);
        self.pins.extend(other.pins);
        self.names.extend(other.names);
    }

    pub fn shift(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for pin in self.pins.iter_mut().chain(self.names.iter_mut()) {
            pin.rect = pin.rect.shift(dx, dy);
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }
}
