//! Unit MIM capacitor

use crate::circuit::Subckt;
use crate::geom::{Nm, Rect};
use crate::layout::{Direction, LayoutCell, Use};
use crate::spec::Unit;
use crate::tech::{self, Layer, MIM_C, MIM_D, TM1_A, TV1_A, TV1_D};

/// Vmim pitch over the MIM, as the kit's own cmim draws it.
const VMIM_SPACE: Nm = 840;

/// Positions of the Vmim cuts along one side of the MIM, from its lower edge.
fn cuts(side: Nm) -> Vec<Nm> {
    let pitch = TV1_A.value + VMIM_SPACE;
    let count = ((side - 2 * MIM_D.value + VMIM_SPACE) / pitch).max(1);
    let span = count * pitch - VMIM_SPACE;
    let first = (side - span) / 2 / tech::GRID * tech::GRID;
    (0..count).map(|i| first + i * pitch).collect()
}

/// One cap_cmim: bottom plate on Metal5, top plate on TopMetal1 through Vmim.
pub fn layout(unit: &Unit) -> LayoutCell {
    let mut cell = LayoutCell::new("cap_unit");
    let enclosure = MIM_C.value;
    let mim = Rect::new(enclosure, enclosure, enclosure + unit.w, enclosure + unit.l);

    // plates
    let bottom = cell.rect(Layer::Metal5, mim.grow(enclosure));
    cell.rect(Layer::Mim, mim);
    let (cuts, top) = top_plate(mim);
    for cut in cuts {
        cell.rect(Layer::Vmim, cut);
    }
    cell.rect(Layer::TopMetal1, top);

    // ports
    cell.pin("TOP", Layer::TopMetal1, top, Direction::Inout, Use::Analog);
    cell.pin("BOT", Layer::Metal5, bottom, Direction::Inout, Use::Analog);
    cell
}

/// The Vmim cuts over a MIM and the TopMetal1 plate that covers them.
pub fn top_plate(mim: Rect) -> (Vec<Rect>, Rect) {
    let xs = cuts(mim.width());
    let ys = cuts(mim.height());
    let mut out = Vec::new();
    for &y in &ys {
        for &x in &xs {
            out.push(Rect::new(
                mim.x0 + x,
                mim.y0 + y,
                mim.x0 + x + TV1_A.value,
                mim.y0 + y + TV1_A.value,
            ));
        }
    }
    let cover = Rect::bounding(&out).expect("a MIM holds at least one cut").grow(TV1_D.value);
    let top = Rect::centred(
        cover.centre(),
        cover.width().max(TM1_A.value),
        cover.height().max(TM1_A.value),
    );
    (out, top)
}

pub fn circuit(unit: &Unit) -> Subckt {
    let mut s = Subckt::new("cap_unit", &["TOP", "BOT"]);
    s.add(
        "C1",
        tech::CAP_CMIM,
        &["TOP", "BOT"],
        &[("w", unit.w as f64 / 1e9), ("l", unit.l as f64 / 1e9)],
    );
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::TV1_B;

    #[test]
    fn three_micron_unit_gets_two_by_two_cuts() {
        assert_eq!(cuts(3000), vec![660, 1920]);
    }

    /// The kit's main deck checks MIM.d and TV1 on TopVia1 only, so the Vmim cuts
    /// are checked here.
    #[test]
    fn vmim_cuts_keep_the_via_rules() {
        for side in [1140, 3000, 7500] {
            let cell = layout(&Unit {
                device: tech::CAP_CMIM.into(),
                w: side,
                l: side,
            });
            let mim = *cell.shapes_on(Layer::Mim).next().unwrap();
            let top = *cell.shapes_on(Layer::TopMetal1).next().unwrap();
            let cuts: Vec<Rect> = cell.shapes_on(Layer::Vmim).copied().collect();
            assert!(!cuts.is_empty());
            for (i, c) in cuts.iter().enumerate() {
                assert_eq!((c.width(), c.height()), (TV1_A.value, TV1_A.value));
                assert!(mim.grow(-MIM_D.value).contains(c), "MIM.d at {side}");
                assert!(top.grow(-TV1_D.value).contains(c), "TV1.d at {side}");
                for d in &cuts[i + 1..] {
                    let gap = (d.x0 - c.x1).max(c.x0 - d.x1).max(d.y0 - c.y1).max(c.y0 - d.y1);
                    assert!(gap >= TV1_B.value, "TV1.b at {side}");
                }
            }
        }
    }

    #[test]
    fn minimum_unit_gets_one_cut() {
        assert_eq!(cuts(1140).len(), 1);
    }
}
