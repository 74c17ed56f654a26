//! Integer geometry in nanometres

use std::fmt;

/// A length or coordinate in nanometres.
pub type Nm = i64;

/// Converts micrometres to nanometres, rounding to the nearest nanometre.
pub fn um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

/// Formats nanometres as micrometres with three decimals.
pub fn fmt_um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let abs = value.abs();
    format!("{}{}.{:03}", sign, abs / 1000, abs % 1000)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, always stored with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Default)]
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

    /// A rectangle of the given size centred on a point.
    pub fn centred(centre: Point, width: Nm, height: Nm) -> Self {
        Rect::new(
            centre.x - width / 2,
            centre.y - height / 2,
            centre.x - width / 2 + width,
            centre.y - height / 2 + height,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// Grows every side by `margin` (shrinks for a negative margin).
    pub fn grow(&self, margin: Nm) -> Rect {
        Rect::new(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)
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

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// True where the two share area or touch along an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// The bounding box of a set of rectangles, or None for an empty set.
    pub fn bounding<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects.into_iter().fold(None, |acc, r| match acc {
            None => Some(*r),
            Some(b) => Some(b.union(r)),
        })
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "({} {}) ({} {})",
            fmt_um(self.x0),
            fmt_um(self.y0),
            fmt_um(self.x1),
            fmt_um(self.y1)
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_corners() {
        let r = Rect::new(10, 20, 0, 5);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 5, 10, 20));
    }

    #[test]
    fn centred_keeps_odd_sizes() {
        let r = Rect::centred(Point::new(0, 0), 3, 5);
        assert_eq!((r.width(), r.height()), (3, 5));
    }

    #[test]
    fn touch_and_overlap_differ_on_a_shared_edge() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 0, 20, 10);
        assert!(a.touches(&b));
        assert!(!a.overlaps(&b));
    }

    #[test]
    fn micrometres_round_to_nanometres() {
        assert_eq!(um(1.14), 1140);
        assert_eq!(um(0.0449999), 45);
        assert_eq!(fmt_um(-1505), "-1.505");
    }
}
