//! Via stacks between metals

use crate::geom::{Nm, Point, Rect};
use crate::layout::LayoutCell;
use crate::tech::Layer;

/// Side of Via1 to Via4.
pub const CUT: Nm = 190;
/// Metal pad over a cut: wide enough for every endcap and for the M2.d to M5.d area.
pub const PAD: Nm = 390;

const METALS: [Layer; 5] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5];
const CUTS: [Layer; 4] = [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4];

/// Metal n (1 to 5) as a layer.
pub fn metal(n: usize) -> Layer {
    METALS[n - 1]
}

/// Cuts from Metal `from` up to Metal `to` at `at`, with a pad on every metal between.
pub fn stack(cell: &mut LayoutCell, from: usize, to: usize, at: Point) {
    let (low, high) = (from.min(to), from.max(to));
    for n in low..high {
        cell.rect(CUTS[n - 1], Rect::centred(at, CUT, CUT));
    }
    for n in low..=high {
        cell.rect(METALS[n - 1], Rect::centred(at, PAD, PAD));
    }
}

/// One cut between Metal n and n + 1, without pads.
pub fn cut(cell: &mut LayoutCell, lower: usize, at: Point) {
    cell.rect(CUTS[lower - 1], Rect::centred(at, CUT, CUT));
}

/// Cuts from Metal `from` up to Metal `to`, with pads on every metal above `from`, for
/// a stack that starts on a strap already drawn.
pub fn stack_above(cell: &mut LayoutCell, from: usize, to: usize, at: Point) {
    for n in from..to {
        cell.rect(CUTS[n - 1], Rect::centred(at, CUT, CUT));
    }
    for n in from + 1..=to {
        cell.rect(METALS[n - 1], Rect::centred(at, PAD, PAD));
    }
}
