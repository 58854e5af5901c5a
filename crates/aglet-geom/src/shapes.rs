//! Rectangles, labels, pins and cells

use crate::grid::{Nm, GRID};
use crate::{fail, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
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

    pub fn cx(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }

    pub fn cy(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, d: Nm) -> Rect {
        self.grow_xy(d, d)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Mirror about the line y = axis.
    pub fn mirror_y(&self, axis: Nm) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)
    }

    /// The smallest rectangle holding both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// Whether the two share area (touching edges do not count).
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Whether the two overlap or touch.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// Edge-to-edge distance, 0 where the two touch or overlap.
    pub fn distance(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(GRID) == 0)
    }
}

/// A drawn rectangle on a kit layer (`Activ`, `Metal1`) with its purpose (`drawing`, `pin`).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: String,
    pub purpose: String,
    pub rect: Rect,
}

/// A text label on a kit layer's text purpose.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: String,
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Clock,
    Power,
    Ground,
}

/// A port of a cell with its metal shapes.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub use_: PinUse,
    pub shapes: Vec<(String, Rect)>,
}

/// A placed copy of another cell, mirrored about its own x axis first when `mirror` is set.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub x: Nm,
    pub y: Nm,
    pub mirror: bool,
}

#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>, width: Nm, height: Nm) -> Self {
        Cell { name: name.into(), width, height, ..Default::default() }
    }

    pub fn outline(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    /// Draw a rectangle on a layer's drawing purpose.
    pub fn draw(&mut self, layer: &str, rect: Rect) {
        self.shapes.push(Shape { layer: layer.to_string(), purpose: "drawing".into(), rect });
    }

    /// Draw a port: metal, pin purpose and a label at its centre.
    pub fn pin(&mut self, name: &str, direction: Direction, use_: PinUse, layer: &str, rect: Rect) {
        self.draw(layer, rect);
        self.shapes.push(Shape { layer: layer.to_string(), purpose: "pin".into(), rect });
        match self.pins.iter_mut().find(|pin| pin.name == name) {
            Some(pin) => pin.shapes.push((layer.to_string(), rect)),
            None => {
                self.labels.push(Label { layer: layer.to_string(), text: name.to_string(), x: rect.cx(), y: rect.cy() });
                self.pins.push(Pin { name: name.to_string(), direction, use_, shapes: vec![(layer.to_string(), rect)] });
            }
        }
    }

    pub fn place(&mut self, cell: &str, x: Nm, y: Nm, mirror: bool) {
        self.instances.push(Instance { cell: cell.to_string(), x, y, mirror });
    }

    /// Drawn rectangles of one layer.
    pub fn rects(&self, layer: &str) -> impl Iterator<Item = &Rect> + '_ {
        let layer = layer.to_string();
        self.shapes.iter().filter(move |s| s.layer == layer && s.purpose == "drawing").map(|s| &s.rect)
    }

    /// Every shape and label of the cell and of the cells it places, in this cell's coordinates, with this cell's
    /// pins and no instances. Fails on an instance of a cell that `library` does not hold.
    pub fn flatten(&self, library: &[&Cell]) -> Result<Cell> {
        let mut flat = Cell { instances: Vec::new(), ..self.clone() };
        for instance in &self.instances {
            let Some(child) = library.iter().find(|c| c.name == instance.cell) else {
                fail!("{}: places {}, which is not in the library", self.name, instance.cell);
            };
            let child = child.flatten(library)?;
            let place = |rect: &Rect| {
                let rect = if instance.mirror { rect.mirror_y(0) } else { *rect };
                rect.shift(instance.x, instance.y)
            };
            for shape in &child.shapes {
                flat.shapes.push(Shape { rect: place(&shape.rect), ..shape.clone() });
            }
            for label in &child.labels {
                let y = if instance.mirror { -label.y } else { label.y };
                flat.labels.push(Label { x: label.x + instance.x, y: y + instance.y, ..label.clone() });
            }
        }
        Ok(flat)
    }

    /// Fails on the first shape off the manufacturing grid or of zero size.
    pub fn check_grid(&self) -> Result<()> {
        for shape in &self.shapes {
            if !shape.rect.on_grid() {
                fail!("{}: a {} shape at {:?} is off the {GRID} nm grid", self.name, shape.layer, shape.rect);
            }
            if shape.rect.width() <= 0 || shape.rect.height() <= 0 {
                fail!("{}: a {} shape at {:?} has no area", self.name, shape.layer, shape.rect);
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangle_geometry() {
        let a = Rect::new(0, 0, 100, 50);
        let b = Rect::new(300, 0, 400, 50);
        assert_eq!(a.distance(&b), 200.0);
        assert_eq!(b.distance(&a), 200.0);
        assert!(!a.overlaps(&b));
        assert!(a.touches(&Rect::new(100, 0, 120, 10)));
        assert!(!a.overlaps(&Rect::new(100, 0, 120, 10)));
        assert_eq!(Rect::centred(0, 0, 160, 160), Rect::new(-80, -80, 80, 80));
        assert_eq!(a.mirror_y(0), Rect::new(0, -50, 100, 0));
    }

    #[test]
    fn off_grid_shape_fails() {
        let mut cell = Cell::new("c", 480, 3780);
        cell.draw("Metal1", Rect::new(0, 0, 162, 160));
        assert!(cell.check_grid().is_err());
        let mut cell = Cell::new("c", 480, 3780);
        cell.draw("Metal1", Rect::new(0, 0, 160, 160));
        assert!(cell.check_grid().is_ok());
    }

    #[test]
    fn flatten_places_and_mirrors() {
        let mut child = Cell::new("child", 480, 3780);
        child.draw("Metal1", Rect::new(0, 100, 200, 300));
        child.labels.push(Label { layer: "Metal1".into(), text: "A".into(), x: 100, y: 200 });
        let mut top = Cell::new("top", 480, 7560);
        top.place("child", 0, 0, false);
        top.place("child", 0, 7560, true);
        let flat = top.flatten(&[&child]).unwrap();
        let rects: Vec<&Rect> = flat.rects("Metal1").collect();
        assert_eq!(rects, [&Rect::new(0, 100, 200, 300), &Rect::new(0, 7260, 200, 7460)]);
        assert_eq!((flat.labels[1].x, flat.labels[1].y), (100, 7360));
        assert!(flat.instances.is_empty());
        top.place("missing", 0, 0, false);
        assert!(top.flatten(&[&child]).unwrap_err().0.contains("missing"));
    }

    #[test]
    fn pin_draws_metal_pin_and_label() {
        let mut cell = Cell::new("c", 480, 3780);
        cell.pin("A", Direction::Input, PinUse::Signal, "Metal2", Rect::new(0, 0, 200, 400));
        assert_eq!(cell.shapes.len(), 2);
        assert_eq!(cell.labels.len(), 1);
        cell.pin("A", Direction::Input, PinUse::Signal, "Metal2", Rect::new(0, 600, 200, 900));
        assert_eq!(cell.labels.len(), 1);
        assert_eq!(cell.pins[0].shapes.len(), 2);
    }
}
