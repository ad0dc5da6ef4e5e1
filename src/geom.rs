/// A length in nanometres. Every drawn coordinate lies on the kit's 5 nm grid.
pub type Nm = i64;

pub const NM_PER_UM: Nm = 1000;

pub fn um(value: Nm) -> f64 {
    value as f64 / NM_PER_UM as f64
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, lower left `(x0, y0)` and upper right `(x1, y1)`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn from_center(center: Point, width: Nm, height: Nm) -> Rect {
        Rect::new(center.x - width / 2, center.y - height / 2, center.x + width - width / 2, center.y + height - height / 2)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// True when the two share area, not only an edge.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// True when the two overlap or touch along an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, point: Point) -> bool {
        self.x0 <= point.x && point.x <= self.x1 && self.y0 <= point.y && point.y <= self.y1
    }

    /// Least margin by which this rectangle encloses `inner`; negative when it does not.
    pub fn enclosure_of(&self, inner: &Rect) -> Nm {
        (inner.x0 - self.x0).min(inner.y0 - self.y0).min(self.x1 - inner.x1).min(self.y1 - inner.y1)
    }

    /// Euclidean-free spacing as drawn on a Manhattan grid: the larger of the x and y gaps,
    /// or the corner distance rounded down when both gaps are positive.
    pub fn spacing_to(&self, other: &Rect) -> Nm {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1);
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1);
        match (dx > 0, dy > 0) {
            (true, true) => ((dx * dx + dy * dy) as f64).sqrt().floor() as Nm,
            (true, false) => dx,
            (false, true) => dy,
            (false, false) => -1,
        }
    }
}

pub fn bounding_box<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, r| Some(acc.map_or(*r, |a: Rect| a.union(r))))
}

/// Placement of a subcell: an optional mirror about the y axis, then a shift.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Default)]
pub struct Transform {
    pub dx: Nm,
    pub dy: Nm,
    pub mirror_x: bool,
}

impl Transform {
    pub fn shift(dx: Nm, dy: Nm) -> Transform {
        Transform { dx, dy, mirror_x: false }
    }

    pub fn apply(&self, rect: &Rect) -> Rect {
        let r = if self.mirror_x { Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1) } else { *rect };
        r.translate(self.dx, self.dy)
    }

    pub fn apply_point(&self, point: Point) -> Point {
        let x = if self.mirror_x { -point.x } else { point.x };
        Point::new(x + self.dx, point.y + self.dy)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rectangles_normalise_and_measure() {
        let r = Rect::new(10, 20, 0, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 0, 10, 20));
        assert_eq!((r.width(), r.height(), r.area()), (10, 20, 200));
    }

    #[test]
    fn enclosure_and_spacing() {
        let outer = Rect::new(0, 0, 100, 100);
        assert_eq!(outer.enclosure_of(&Rect::new(10, 20, 70, 95)), 5);
        assert!(outer.enclosure_of(&Rect::new(-5, 20, 70, 95)) < 0);
        assert_eq!(outer.spacing_to(&Rect::new(130, 0, 140, 10)), 30);
        assert_eq!(Rect::new(130, 0, 140, 10).spacing_to(&outer), 30);
        assert_eq!(outer.spacing_to(&Rect::new(130, 140, 140, 150)), 50);
        assert_eq!(outer.spacing_to(&Rect::new(50, 50, 140, 150)), -1);
    }

    #[test]
    fn mirrored_transform_keeps_rectangles_proper() {
        let t = Transform { dx: 100, dy: 5, mirror_x: true };
        assert_eq!(t.apply(&Rect::new(10, 0, 30, 10)), Rect::new(70, 5, 90, 15));
        assert_eq!(t.apply_point(Point::new(10, 0)), Point::new(90, 5));
    }

    #[test]
    fn bounding_box_of_none_is_none() {
        assert_eq!(bounding_box(std::iter::empty()), None);
        let rects = [Rect::new(0, 0, 1, 1), Rect::new(5, -2, 6, 0)];
        assert_eq!(bounding_box(&rects), Some(Rect::new(0, -2, 6, 1)));
    }
}
