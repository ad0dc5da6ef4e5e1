use crate::geom::{bounding_box, Nm, Point, Rect, Transform};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// The net a conducting shape belongs to, where the generator knows it.
    pub net: Option<String>,
}

/// A port shape: drawn on the layer, repeated on its pin datatype and labelled.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One kit device as the netlister writes it: one line, one finger.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub terminals: Vec<String>,
    pub params: Vec<(String, String)>,
    /// Centre of the device's gate or body in the cell.
    pub at: Point,
    pub dummy: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: Cell,
    pub transform: Transform,
    /// Nets of the parent, in the order of the subcell's ports.
    pub connections: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Cell::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    pub fn add_pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.add_net(layer, rect, net);
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    pub fn rects_on(&self, layer: Layer) -> Vec<Rect> {
        self.shapes_on(layer).map(|s| s.rect).collect()
    }

    /// Every shape of this cell and its instances, in this cell's coordinates.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut out = self.shapes.clone();
        for inst in &self.instances {
            for s in inst.cell.flat_shapes() {
                out.push(Shape { layer: s.layer, rect: inst.transform.apply(&s.rect), net: s.net });
            }
        }
        out
    }

    /// Bounding box of all drawn layers, the cell boundary included.
    pub fn bbox(&self) -> Option<Rect> {
        let flat = self.flat_shapes();
        bounding_box(flat.iter().map(|s| &s.rect))
    }

    /// Move everything so that the bounding box starts at the origin.
    pub fn normalise(&mut self) {
        let Some(bbox) = self.bbox() else { return };
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        if dx == 0 && dy == 0 {
            return;
        }
        for s in &mut self.shapes {
            s.rect = s.rect.translate(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.translate(dx, dy);
        }
        for d in &mut self.devices {
            d.at = Point::new(d.at.x + dx, d.at.y + dy);
        }
        for i in &mut self.instances {
            i.transform.dx += dx;
            i.transform.dy += dy;
        }
    }

    pub fn width(&self) -> Nm {
        self.bbox().map_or(0, |b| b.width())
    }

    pub fn height(&self) -> Nm {
        self.bbox().map_or(0, |b| b.height())
    }

    /// Every device of this cell and its instances.
    pub fn device_count(&self) -> usize {
        self.devices.len() + self.instances.iter().map(|i| i.cell.device_count()).sum::<usize>()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn normalise_moves_everything_together() {
        let mut c = Cell::new("t");
        c.add(Layer::Diff, Rect::new(-100, -50, 100, 50));
        c.add_pin("A", Layer::Met1, Rect::new(-100, 0, 0, 40));
        c.devices.push(Device {
            name: "m0".into(),
            model: "m".into(),
            terminals: vec![],
            params: vec![],
            at: Point::new(0, 0),
            dummy: false,
        });
        c.normalise();
        assert_eq!(c.bbox(), Some(Rect::new(0, 0, 200, 100)));
        assert_eq!(c.pins[0].rect, Rect::new(0, 50, 100, 90));
        assert_eq!(c.devices[0].at, Point::new(100, 50));
    }

    #[test]
    fn instances_count_towards_bbox_and_devices() {
        let mut inner = Cell::new("inner");
        inner.add(Layer::Met1, Rect::new(0, 0, 10, 10));
        inner.devices.push(Device {
            name: "r0".into(),
            model: "m".into(),
            terminals: vec![],
            params: vec![],
            at: Point::default(),
            dummy: false,
        });
        let mut outer = Cell::new("outer");
        outer.add(Layer::Met1, Rect::new(0, 0, 5, 5));
        outer.instances.push(Instance {
            name: "x0".into(),
            cell: inner,
            transform: Transform::shift(100, 0),
            connections: vec![],
        });
        assert_eq!(outer.bbox(), Some(Rect::new(0, 0, 110, 10)));
        assert_eq!(outer.device_count(), 1);
    }
}
