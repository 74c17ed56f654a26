//! Thick-oxide grounding switch

use crate::circuit::Subckt;
use crate::geom::{Nm, Point, Rect};
use crate::layout::{Direction, LayoutCell, Use};
use crate::prim::{guard_ring, mos};
use crate::tech::{self, Layer, CNT_A, CNT_D, CNT_E, GAT_D, M1_B, PSD_C1, TGO_B};

/// Width of the drain strap, which holds a via stack clear of the gate's Metal2.
pub const DRAIN_WIDTH: Nm = 500;

/// Channel width and length in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SwitchSize {
    pub w: Nm,
    pub l: Nm,
}

impl Default for SwitchSize {
    fn default() -> Self {
        SwitchSize { w: 600, l: 450 }
    }
}

/// One NMOS from D to VSS, gate contact above the channel, inside a closed substrate ring.
pub fn layout(name: &str, size: &SwitchSize) -> LayoutCell {
    let mut cell = LayoutCell::new(name);
    let n = mos::draw(&mut cell, mos::Polarity::N, size.w, size.l, 0, 0);
    let oxide = cell.rect(Layer::ThickGateOx, mos::thick_oxide(&[n]));

    // gate with its contact above the channel
    let contact_y = n.activ.y1 + CNT_E.value + CNT_A.value / 2;
    let gate = cell.rect_nm(
        Layer::GatPoly,
        n.channel.x0,
        n.activ.y0 - mos::END_CAP,
        n.channel.x1,
        contact_y + CNT_A.value / 2 + CNT_D.value,
    );
    let contact = Rect::centred(Point::new(gate.centre().x, contact_y), CNT_A.value, CNT_A.value);
    cell.rect(Layer::Cont, contact);
    let pad_side = n.drain.x0 - M1_B.value - (n.source.x1 + M1_B.value);
    let gate_pad = cell.rect(Layer::Metal1, Rect::centred(contact.centre(), pad_side, pad_side));

    // guard ring clear of the oxide and the gate
    let inner = Rect::new(
        oxide.x0 - TGO_B.value,
        (oxide.y0 - TGO_B.value).min(gate.y0 - GAT_D.value - PSD_C1.value),
        oxide.x1 + TGO_B.value,
        (oxide.y1 + TGO_B.value).max(gate.y1 + GAT_D.value + PSD_C1.value),
    );
    let ring = guard_ring::draw(&mut cell, inner);

    // source to the ring, drain up beside the gate pad
    cell.rect_nm(Layer::Metal1, n.source.x0, ring.outer.y0, n.source.x1, n.source.y1);
    let drain = cell.rect_nm(
        Layer::Metal1,
        n.drain.x0,
        n.drain.y0,
        n.drain.x0 + DRAIN_WIDTH,
        gate_pad.y1,
    );

    // ports
    let d_pin = Rect::new(drain.x0, gate_pad.y0, drain.x1, gate_pad.y1);
    cell.pin("D", Layer::Metal1, d_pin, Direction::Inout, Use::Analog);
    cell.pin("G", Layer::Metal1, gate_pad, Direction::Input, Use::Signal);
    cell.pin("VSS", Layer::Metal1, ring.sides[0], Direction::Inout, Use::Ground);
    cell.normalise();
    cell
}

pub fn circuit(name: &str, size: &SwitchSize) -> Subckt {
    let mut s = Subckt::new(name, &["D", "G", "VSS"]);
    s.add(
        "MN",
        tech::HV_NMOS,
        &["D", "G", "VSS", "VSS"],
        &[("w", size.w as f64 / 1e9), ("l", size.l as f64 / 1e9), ("ng", 1.0)],
    );
    s
}
