//! Series rppd resistor

use crate::geom::{Nm, Rect};
use crate::layout::LayoutCell;
use crate::tech::{Layer, CNT_A, CNT_D, GAT_B, M1_B};

/// Space from the SalBlock to the head contacts, exactly (Rppd.c).
const SAL_TO_CONTACT: Nm = 200;

/// SalBlock beyond the body at its sides (Sal.c).
const SAL_SIDE: Nm = 200;

/// EXTBlock and pSD beyond the heads' poly (Rppd.b, Rppd.d).
const BLOCK_OVER_POLY: Nm = 180;

/// Metal1 of a head, inside the poly by this much on each side.
const HEAD_INSET: Nm = 20;

/// Metal1 of a head beyond its contact along the segment (M1.c1).
const HEAD_ENDCAP: Nm = 70;

/// A drawn resistor: its two ends on Metal1 and its segments' bodies.
#[derive(Clone, Debug)]
pub struct Resistor {
    pub first: Rect,
    pub last: Rect,
    pub bodies: Vec<Rect>,
}

/// Pitch of the segments: the poly space and the heads' Metal1 space, each with a margin.
pub fn pitch(w: Nm) -> Nm {
    let metal = w - 2 * HEAD_INSET;
    (w + GAT_B.value + 20).max(metal + M1_B.value + 60)
}

/// Draws `count` straight segments of `w` by `l` side by side from x = 0, their bodies from
/// y = 0 to l, joined in series by Metal1 at alternate ends. The first segment starts at
/// its lower head; with an even count the last one ends at its lower head too.
pub fn draw(cell: &mut LayoutCell, w: Nm, l: Nm, count: usize) -> Resistor {
    assert!(count > 0, "a resistor has at least one segment");
    let step = pitch(w);
    let head = SAL_TO_CONTACT + CNT_A.value + CNT_D.value;

    // poly heads, bodies and head contacts
    let mut bodies = Vec::new();
    let mut lower = Vec::new();
    let mut upper = Vec::new();
    for i in 0..count as Nm {
        let x = i * step;
        cell.rect_nm(Layer::GatPoly, x, -head, x + w, 0);
        cell.rect_nm(Layer::GatPoly, x, l, x + w, l + head);
        bodies.push(cell.rect_nm(Layer::PolyRes, x, 0, x + w, l));
        let cx = x + (w - CNT_A.value) / 2;
        let low = Rect::new(cx, -SAL_TO_CONTACT - CNT_A.value, cx + CNT_A.value, -SAL_TO_CONTACT);
        let high = Rect::new(cx, l + SAL_TO_CONTACT, cx + CNT_A.value, l + SAL_TO_CONTACT + CNT_A.value);
        cell.rect(Layer::Cont, low);
        cell.rect(Layer::Cont, high);
        lower.push(Rect::new(x + HEAD_INSET, low.y0 - HEAD_ENDCAP, x + w - HEAD_INSET, low.y1 + HEAD_ENDCAP));
        upper.push(Rect::new(x + HEAD_INSET, high.y0 - HEAD_ENDCAP, x + w - HEAD_INSET, high.y1 + HEAD_ENDCAP));
    }

    // blocks over every segment
    let span = (count as Nm - 1) * step + w;
    cell.rect_nm(Layer::SalBlock, -SAL_SIDE, 0, span + SAL_SIDE, l);
    let block = Rect::new(-SAL_SIDE, -head - BLOCK_OVER_POLY, span + SAL_SIDE, l + head + BLOCK_OVER_POLY);
    cell.rect(Layer::ExtBlock, block);
    cell.rect(Layer::PSd, block);

    // joins: upper heads of 0-1, 2-3, ..., lower heads of 1-2, 3-4, ...
    for i in 0..count.saturating_sub(1) {
        let heads = if i % 2 == 0 { &upper } else { &lower };
        cell.rect(Layer::Metal1, heads[i].union(&heads[i + 1]));
    }

    // open ends
    let first = cell.rect(Layer::Metal1, lower[0]);
    let end = if count % 2 == 0 { lower[count - 1] } else { upper[count - 1] };
    let last = cell.rect(Layer::Metal1, end);
    Resistor { first, last, bodies }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn segments_join_in_series() {
        for count in [1usize, 2, 5, 40] {
            let mut cell = LayoutCell::new("r");
            let r = draw(&mut cell, 500, 49_000, count);
            let metal: Vec<Rect> = cell.shapes_on(Layer::Metal1).copied().collect();
            let joins = metal.iter().filter(|m| m.width() > 600).count();
            println!("{count} segments: {} joins, ends {} and {}", joins, r.first, r.last);
            assert_eq!(joins, count - 1);
            assert_eq!(r.bodies.len(), count);
            if count % 2 == 0 {
                assert!(r.last.y1 < 0, "an even count ends at the lower heads");
            }
        }
    }

    #[test]
    fn heads_keep_their_spaces() {
        assert_eq!(pitch(500), 700);
        let mut cell = LayoutCell::new("r");
        draw(&mut cell, 500, 49_000, 4);
        let contacts: Vec<Rect> = cell.shapes_on(Layer::Cont).copied().collect();
        let sal = *cell.shapes_on(Layer::SalBlock).next().unwrap();
        for c in contacts {
            let gap = if c.y1 <= sal.y0 { sal.y0 - c.y1 } else { c.y0 - sal.y1 };
            assert_eq!(gap, SAL_TO_CONTACT, "contact {c}");
        }
    }
}
