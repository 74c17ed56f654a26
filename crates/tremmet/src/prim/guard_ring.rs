//! Closed substrate guard ring

use crate::geom::{Nm, Point, Rect};
use crate::layout::LayoutCell;
use crate::tech::{Layer, CNT_A, CNT_B, CNT_C, GRID, PSD_C1};

/// Width of the ring's Activ and Metal1: one contact and its enclosure.
pub const WIDTH: Nm = CNT_A.value + 2 * CNT_C.value;

const PITCH: Nm = CNT_A.value + CNT_B.value;

/// The cell of one contact that every ring places in arrays.
pub const CONTACT: &str = "guard_ring_contact";

/// One Cont square at the origin; a layout database holds it once, before any ring.
pub fn contact_cell() -> LayoutCell {
    let mut cell = LayoutCell::new(CONTACT);
    cell.rect_nm(Layer::Cont, 0, 0, CNT_A.value, CNT_A.value);
    cell
}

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

/// Contact offsets from `start` that fit in `length` with `margin` at both ends, on the grid.
fn row(length: Nm, margin: Nm) -> Vec<Nm> {
    let room = length - 2 * margin;
    if room < CNT_A.value {
        return Vec::new();
    }
    let count = (room + CNT_B.value) / PITCH;
    let span = count * PITCH - CNT_B.value;
    let first = margin + (room - span) / 2 / GRID * GRID;
    (0..count).map(|i| first + i * PITCH).collect()
}

/// One array of the contacts at `offsets` from `start`, along y if `vertical`, else along x.
///
/// Both steps are the pitch, so that the AREF of a single line has no zero vector.
fn contacts(cell: &mut LayoutCell, name: &str, start: Point, offsets: &[Nm], vertical: bool) {
    let Some(first) = offsets.first() else {
        return;
    };
    let count = offsets.len() as u32;
    let (origin, counts) = if vertical {
        (Point::new(start.x, start.y + first), (1, count))
    } else {
        (Point::new(start.x + first, start.y), (count, 1))
    };
    cell.place_array(CONTACT, name, origin, counts, (PITCH, PITCH));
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

/// A p+ ring of Activ, pSD, contacts and Metal1 around `inner`, tied to the substrate. The
/// contacts are arrays of the contact cell, which the cell's database must hold.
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
    let across = row(outer.width(), CNT_C.value);
    contacts(cell, "RING_BOTTOM", Point::new(outer.x0, outer.y0 + CNT_C.value), &across, false);
    contacts(cell, "RING_TOP", Point::new(outer.x0, inner.y1 + CNT_C.value), &across, false);

    // contacts, vertical sides clear of the corner contacts
    let up = row(inner.height(), CNT_B.value - CNT_C.value);
    contacts(cell, "RING_LEFT", Point::new(outer.x0 + CNT_C.value, inner.y0), &up, true);
    contacts(cell, "RING_RIGHT", Point::new(inner.x1 + CNT_C.value, inner.y0), &up, true);
    ring
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::LayoutDb;

    /// The contacts as each was drawn on its own before the arrays.
    fn single_contacts(inner: Rect) -> Vec<Rect> {
        let outer = inner.grow(WIDTH);
        let square = |x: Nm, y: Nm| Rect::new(x, y, x + CNT_A.value, y + CNT_A.value);
        let mut out = Vec::new();
        for y in [outer.y0 + CNT_C.value, inner.y1 + CNT_C.value] {
            for dx in row(outer.width(), CNT_C.value) {
                out.push(square(outer.x0 + dx, y));
            }
        }
        for x in [outer.x0 + CNT_C.value, inner.x1 + CNT_C.value] {
            for dy in row(inner.height(), CNT_B.value - CNT_C.value) {
                out.push(square(x, inner.y0 + dy));
            }
        }
        out.sort();
        out
    }

    #[test]
    fn contact_arrays_flatten_to_the_single_contacts() {
        let inners = [
            Rect::new(0, 0, 3000, 2600),
            Rect::new(-1235, 410, 7705, 9120),
            Rect::new(5300, -41_000, 96_100, -30_300),
            Rect::new(0, 0, 100, 100),
        ];
        for inner in inners {
            let mut cell = LayoutCell::new("ring");
            draw(&mut cell, inner);
            assert!(cell.shapes_on(Layer::Cont).next().is_none(), "no single contact in the ring");
            let mut db = LayoutDb::default();
            db.add(contact_cell());
            db.add(cell);
            let mut flat: Vec<Rect> = db
                .flat_shapes("ring")
                .into_iter()
                .filter(|s| s.layer == Layer::Cont)
                .map(|s| s.rect)
                .collect();
            flat.sort();
            println!("ring around {inner}: {} contacts in {} arrays", flat.len(), db.cell("ring").unwrap().instances.len());
            assert_eq!(flat, single_contacts(inner));
        }
    }

    #[test]
    fn contact_row_keeps_its_margins() {
        let offsets = row(2000, 70);
        assert!(offsets[0] >= 70);
        assert!(offsets.last().unwrap() + CNT_A.value <= 2000 - 70);
        assert!(offsets.windows(2).all(|p| p[1] - p[0] >= CNT_A.value + CNT_B.value));
    }
}
