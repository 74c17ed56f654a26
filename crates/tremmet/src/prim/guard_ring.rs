//! Closed substrate guard ring

use crate::geom::{Nm, Rect};
use crate::layout::LayoutCell;
use crate::tech::{Layer, CNT_A, CNT_B, CNT_C, PSD_C1};

/// Width of the ring's Activ and Metal1: one contact and its enclosure.
pub const WIDTH: Nm = CNT_A.value + 2 * CNT_C.value;

pub struct Ring {
    pub inner: Rect,
    pub outer: Rect,
    /// Metal1 of the four sides, bottom, top, left, right.
    pub sides: [Rect; 4],
}

fn sides(inner: &Rect, outer: &Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// Contact offsets from `start` that fit in `length` with `margin` at both ends.
fn row(length: Nm, margin: Nm) -> Vec<Nm> {
    let pitch = CNT_A.value + CNT_B.value;
    let room = length - 2 * margin;
    if room < CNT_A.value {
        return Vec::new();
    }
    let count = (room + CNT_B.value) / pitch;
    let span = count * pitch - CNT_B.value;
    let first = margin + (room - span) / 2;
    (0..count).map(|i| first + i * pitch).collect()
}

/// Where a ring around `inner` lies.
pub fn frame(inner: Rect) -> Ring {
    let outer = inner.grow(WIDTH);
    Ring {
        inner,
        outer,
        sides: sides(&inner, &outer),
    }
}

/// A p+ ring of Activ, pSD, contacts and Metal1 around `inner`, tied to the substrate.
pub fn draw(cell: &mut LayoutCell, inner: Rect) -> Ring {
    let ring = frame(inner);
    let (outer, sides) = (ring.outer, ring.sides);

    // diffusion, implant and metal
    for side in &sides {
        cell.rect(Layer::Activ, *side);
        cell.rect(Layer::Metal1, *side);
    }
    for side in self::sides(&inner.grow(-PSD_C1.value), &outer.grow(PSD_C1.value)) {
        cell.rect(Layer::PSd, side);
    }

    // contacts, horizontal sides over the corners
    for y in [outer.y0 + CNT_C.value, inner.y1 + CNT_C.value] {
        for dx in row(outer.width(), CNT_C.value) {
            let x = outer.x0 + dx;
            cell.rect_nm(Layer::Cont, x, y, x + CNT_A.value, y + CNT_A.value);
        }
    }

    // contacts, vertical sides clear of the corner contacts
    let clear = CNT_B.value - CNT_C.value;
    for x in [outer.x0 + CNT_C.value, inner.x1 + CNT_C.value] {
        for dy in row(inner.height(), clear) {
            let y = inner.y0 + dy;
            cell.rect_nm(Layer::Cont, x, y, x + CNT_A.value, y + CNT_A.value);
        }
    }
    ring
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contact_row_keeps_its_margins() {
        let offsets = row(2000, 70);
        assert!(offsets[0] >= 70);
        assert!(offsets.last().unwrap() + CNT_A.value <= 2000 - 70);
        assert!(offsets.windows(2).all(|p| p[1] - p[0] >= CNT_A.value + CNT_B.value));
    }
}
