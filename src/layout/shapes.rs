use crate::pdk::layers::{self, Layer};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};

/// An axis-aligned rectangle on one layer, corners in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub layer: Layer,
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    pub fn new(layer: Layer, x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect { layer, x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn centred(layer: Layer, x: i32, y: i32, width: i32, height: i32) -> Rect {
        Rect::new(layer, x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        i64::from(self.width()) * i64::from(self.height())
    }

    pub fn centre(&self) -> (i32, i32) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn on(&self, layer: Layer) -> Rect {
        Rect { layer, ..*self }
    }

    pub fn grown(&self, by: i32) -> Rect {
        Rect::new(self.layer, self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grown_xy(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.layer, self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    /// The common part of two rectangles, if they overlap with positive area.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let x0 = self.x0.max(other.x0);
        let y0 = self.y0.max(other.y0);
        let x1 = self.x1.min(other.x1);
        let y1 = self.y1.min(other.y1);
        (x0 < x1 && y0 < y1).then(|| Rect::new(self.layer, x0, y0, x1, y1))
    }

    pub fn transformed(&self, transform: &Transform) -> Rect {
        let (ax, ay) = transform.apply(self.x0, self.y0);
        let (bx, by) = transform.apply(self.x1, self.y1);
        Rect::new(self.layer, ax, ay, bx, by)
    }

    fn boundary(&self) -> GdsBoundary {
        GdsBoundary {
            layer: self.layer.number,
            datatype: self.layer.datatype,
            xy: GdsPoint::vec(&[
                (self.x0, self.y0),
                (self.x1, self.y0),
                (self.x1, self.y1),
                (self.x0, self.y1),
                (self.x0, self.y0),
            ]),
            ..Default::default()
        }
    }
}

/// Mirror about the axes through the origin, then move.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Transform {
    pub flip_x: bool,
    pub flip_y: bool,
    pub dx: i32,
    pub dy: i32,
}

impl Transform {
    pub fn shift(dx: i32, dy: i32) -> Transform {
        Transform { flip_x: false, flip_y: false, dx, dy }
    }

    pub fn apply(&self, x: i32, y: i32) -> (i32, i32) {
        let x = if self.flip_x { -x } else { x };
        let y = if self.flip_y { -y } else { y };
        (x + self.dx, y + self.dy)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i32,
    pub y: i32,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub transform: Transform,
}

#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<Rect>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, rect: Rect) {
        self.rects.push(rect);
    }

    pub fn add_all(&mut self, rects: impl IntoIterator<Item = Rect>) {
        self.rects.extend(rects);
    }

    pub fn rect(&mut self, layer: Layer, x0: i32, y0: i32, x1: i32, y1: i32) {
        self.rects.push(Rect::new(layer, x0, y0, x1, y1));
    }

    /// A port: the text on the label purpose at the centre of `shape`, and the shape on the pin purpose.
    pub fn port(&mut self, text: &str, shape: Rect) {
        let (label, pin) = layers::label_purposes(shape.layer).expect("ports sit on a routing layer");
        let (x, y) = shape.centre();
        self.rects.push(shape.on(pin));
        self.labels.push(Label { text: text.to_string(), layer: label, x, y });
    }

    pub fn place(&mut self, cell: &str, transform: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), transform });
    }

    pub fn to_gds(&self) -> GdsStruct {
        let mut gds = GdsStruct::new(self.name.clone());
        for rect in &self.rects {
            gds.elems.push(GdsElement::GdsBoundary(rect.boundary()));
        }
        for instance in &self.instances {
            let t = instance.transform;
            let strans = match (t.flip_x, t.flip_y) {
                (false, false) => None,
                (false, true) => Some(GdsStrans { reflected: true, ..Default::default() }),
                (true, true) => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
                (true, false) => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
            };
            gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(t.dx, t.dy),
                strans,
                ..Default::default()
            }));
        }
        for label in &self.labels {
            gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.number,
                texttype: label.layer.datatype,
                xy: GdsPoint::new(label.x, label.y),
                ..Default::default()
            }));
        }
        gds
    }
}

/// Every rectangle of `cell` with its instances flattened, in the cell's own coordinates.
pub fn flatten(cell: &Cell, cells: &[Cell]) -> Vec<Rect> {
    let mut out = cell.rects.clone();
    for instance in &cell.instances {
        let child = cells.iter().find(|c| c.name == instance.cell).expect("instance of a known cell");
        out.extend(flatten(child, cells).iter().map(|r| r.transformed(&instance.transform)));
    }
    out
}

pub fn library(name: &str, cells: &[Cell]) -> GdsLibrary {
    let mut library = GdsLibrary::new(name);
    library.structs = cells.iter().map(Cell::to_gds).collect();
    library
}
