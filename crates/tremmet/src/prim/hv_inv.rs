//! Thick-oxide inverter driver

use crate::circuit::Subckt;
use crate::geom::{Nm, Rect};
use crate::layout::{Direction, LayoutCell, Use};
use crate::prim::{guard_ring, mos};
use crate::tech::{
    self, Layer, CNT_A, CNT_C, GAT_D, M1_C1, NW_C1, NW_D1, NW_E, NW_F, PSD_C1, PSD_I1, TGO_B,
};

/// Width of the output strap, which lands a Via1 with its enclosure and clears the gate pad.
pub const OUTPUT_WIDTH: Nm = 250;

/// Device sizes in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct InvSize {
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
}

impl Default for InvSize {
    fn default() -> Self {
        InvSize {
            wn: 600,
            wp: 1200,
            l: 450,
        }
    }
}

/// Metal1 pad over a gate contact: the M1.d area, and exactly the room between a
/// minimum-length device's source and drain straps.
pub const GATE_PAD: Nm = 310;

/// Draws the NWell tie above the PMOS, the NWell, and a closed substrate ring around
/// everything, clear of the well, the thick oxide and the gates' lower ends. Returns the
/// tie's Metal1 and the ring.
pub fn enclose(
    cell: &mut LayoutCell,
    p_activ: &Rect,
    well_y0: Nm,
    oxide: &Rect,
    gate_y0: Nm,
) -> (Rect, guard_ring::Ring) {
    // NWell tie above the PMOS, clear of the thick oxide
    let tie_y0 = (p_activ.y1 + PSD_I1.value + tech::PSD_C1.value).max(oxide.y1 + TGO_B.value);
    let tie = cell.rect_nm(Layer::Activ, p_activ.x0, tie_y0, p_activ.x1, tie_y0 + guard_ring::WIDTH);
    let tie_offsets = mos::contact_column(tie.width());
    for dx in &tie_offsets {
        let x = tie.x0 + dx;
        cell.rect_nm(
            Layer::Cont,
            x,
            tie.y0 + CNT_C.value,
            x + CNT_A.value,
            tie.y0 + CNT_C.value + CNT_A.value,
        );
    }
    let tie_metal = cell.rect_nm(
        Layer::Metal1,
        tie.x0 + tie_offsets[0] - M1_C1.value,
        tie.y0 + CNT_C.value - M1_C1.value,
        tie.x0 + tie_offsets[tie_offsets.len() - 1] + CNT_A.value + M1_C1.value,
        tie.y0 + CNT_C.value + CNT_A.value + M1_C1.value,
    );

    // NWell around the PMOS and the tie
    let well = cell.rect_nm(
        Layer::NWell,
        p_activ.x0 - NW_C1.value,
        well_y0,
        p_activ.x1 + NW_C1.value,
        (tie.y1 + NW_E.value).max(p_activ.y1 + NW_C1.value),
    );

    // guard ring clear of the well, the oxide and the gates
    let inner = Rect::new(
        (well.x0 - NW_F.value).min(oxide.x0 - TGO_B.value),
        (oxide.y0 - TGO_B.value).min(gate_y0 - GAT_D.value - PSD_C1.value),
        (well.x1 + NW_F.value).max(oxide.x1 + TGO_B.value),
        well.y1 + NW_F.value,
    );
    let ring = guard_ring::draw(cell, inner);
    (tie_metal, ring)
}

/// NMOS below, PMOS above in its NWell, one gate, inside a closed substrate ring.
pub fn layout(name: &str, size: &InvSize) -> LayoutCell {
    let mut cell = LayoutCell::new(name);

    // transistors
    let n = mos::draw(&mut cell, mos::Polarity::N, size.wn, size.l, 0, 0);
    let well_y0 = n.activ.y1 + NW_D1.value;
    let p = mos::draw(&mut cell, mos::Polarity::P, size.wp, size.l, 0, well_y0 + NW_C1.value);
    let oxide = cell.rect(Layer::ThickGateOx, mos::thick_oxide(&[n, p]));

    // gate and its contact between the devices
    let gate = cell.rect_nm(
        Layer::GatPoly,
        n.channel.x0,
        n.activ.y0 - mos::END_CAP,
        n.channel.x1,
        p.activ.y1 + mos::END_CAP,
    );
    let gate_y = (n.activ.y1 + p.activ.y0) / 2;
    let gate_contact = Rect::centred(
        crate::geom::Point::new(gate.centre().x, gate_y),
        CNT_A.value,
        CNT_A.value,
    );
    cell.rect(Layer::Cont, gate_contact);
    let gate_pad = cell.rect(
        Layer::Metal1,
        Rect::centred(gate_contact.centre(), GATE_PAD, GATE_PAD),
    );

    // tie, well and ring
    let (tie_metal, ring) = enclose(&mut cell, &p.activ, well_y0, &oxide, gate.y0);

    // straps: sources to the rails, drains together
    cell.rect_nm(Layer::Metal1, n.source.x0, ring.outer.y0, n.source.x1, n.source.y1);
    cell.rect_nm(Layer::Metal1, p.source.x0, p.source.y0, p.source.x1, tie_metal.y1);
    let output = cell.rect_nm(
        Layer::Metal1,
        n.drain.x0,
        n.drain.y0,
        n.drain.x0 + OUTPUT_WIDTH,
        p.drain.y1,
    );

    // ports
    let y_pin = Rect::new(output.x0, gate_pad.y0, output.x1, gate_pad.y1);
    cell.pin("A", Layer::Metal1, gate_pad, Direction::Input, Use::Signal);
    cell.pin("Y", Layer::Metal1, y_pin, Direction::Output, Use::Signal);
    cell.pin("VDD", Layer::Metal1, tie_metal, Direction::Inout, Use::Power);
    cell.pin("VSS", Layer::Metal1, ring.sides[0], Direction::Inout, Use::Ground);
    cell.normalise();
    cell
}

pub fn circuit(name: &str, size: &InvSize) -> Subckt {
    let mut s = Subckt::new(name, &["A", "Y", "VDD", "VSS"]);
    let nm = |v: Nm| v as f64 / 1e9;
    s.add(
        "MN",
        tech::HV_NMOS,
        &["Y", "A", "VSS", "VSS"],
        &[("w", nm(size.wn)), ("l", nm(size.l)), ("ng", 1.0)],
    );
    s.add(
        "MP",
        tech::HV_PMOS,
        &["Y", "A", "VDD", "VDD"],
        &[("w", nm(size.wp)), ("l", nm(size.l)), ("ng", 1.0)],
    );
    s
}
