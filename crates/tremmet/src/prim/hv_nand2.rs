//! Thick-oxide two-input NAND

use crate::circuit::Subckt;
use crate::geom::{Nm, Point, Rect};
use crate::layout::{Direction, LayoutCell, Use};
use crate::prim::hv_inv::{enclose, GATE_PAD};
use crate::prim::mos::{self, DIFFUSION};
use crate::tech::{
    self, Layer, CNT_A, CNT_C, CNT_F, M1_B, M1_C1, NW_C1, NW_D1, PSD_C, PSD_I1,
};

/// Device sizes in nm: the series NMOS pair and the parallel PMOS pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct NandSize {
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
}

impl Default for NandSize {
    fn default() -> Self {
        NandSize {
            wn: 600,
            wp: 1200,
            l: 450,
        }
    }
}

/// Diffusion between the two gates: room for one contact on the PMOS side.
const MIDDLE: Nm = CNT_F.value + CNT_A.value + CNT_F.value;

/// Height of the output's Metal1 jog, which lands a Via1.
const JOG: Nm = 260;

/// The output jog runs this far past the NMOS drain, so that a Via1 and its Metal2 stub
/// clear the stub that lands on gate B.
const JOG_REACH: Nm = 400;

/// Contacts and their Metal1 in one diffusion column starting at x.
fn column(cell: &mut LayoutCell, x: Nm, activ: &Rect) -> Rect {
    let offsets = mos::contact_column(activ.height());
    for dy in &offsets {
        cell.rect_nm(Layer::Cont, x, activ.y0 + dy, x + CNT_A.value, activ.y0 + dy + CNT_A.value);
    }
    cell.rect_nm(
        Layer::Metal1,
        x,
        activ.y0 + offsets[0] - M1_C1.value,
        x + CNT_A.value,
        activ.y0 + offsets[offsets.len() - 1] + CNT_A.value + M1_C1.value,
    )
}

/// Series NMOS below, parallel PMOS above, gates A and B, inside a closed substrate ring.
pub fn layout(name: &str, size: &NandSize) -> LayoutCell {
    let mut cell = LayoutCell::new(name);
    let width = 2 * DIFFUSION + 2 * size.l + MIDDLE;
    let gate_a = (DIFFUSION, DIFFUSION + size.l);
    let gate_b = (gate_a.1 + MIDDLE, gate_a.1 + MIDDLE + size.l);
    let left = CNT_C.value;
    let middle = gate_a.1 + CNT_F.value;
    let right = width - CNT_C.value - CNT_A.value;

    // diffusions
    let n = cell.rect_nm(Layer::Activ, 0, 0, width, size.wn);
    let well_y0 = n.y1 + NW_D1.value;
    let p_y0 = well_y0 + NW_C1.value;
    let p = cell.rect_nm(Layer::Activ, 0, p_y0, width, p_y0 + size.wp);
    let grow = PSD_I1.value.max(PSD_C.value);
    cell.rect_nm(Layer::PSd, p.x0 - PSD_C.value, p.y0 - grow, p.x1 + PSD_C.value, p.y1 + grow);

    // thick oxide over both channels of both devices
    let channels: Vec<mos::Mos> = [(n, gate_a), (n, gate_b), (p, gate_a), (p, gate_b)]
        .iter()
        .map(|(activ, g)| mos::Mos {
            activ: *activ,
            channel: Rect::new(g.0, activ.y0, g.1, activ.y1),
            source: *activ,
            drain: *activ,
        })
        .collect();
    let oxide = cell.rect(Layer::ThickGateOx, mos::thick_oxide(&channels));

    // contacts: NMOS VSS and Y at the ends, PMOS VDD at the ends and Y between
    let n_vss = column(&mut cell, left, &n);
    let n_y = column(&mut cell, right, &n);
    let p_left = column(&mut cell, left, &p);
    let p_y = column(&mut cell, middle, &p);
    let p_right = column(&mut cell, right, &p);

    // gates and their contacts between the devices
    let gate_y = (n.y1 + p.y0) / 2;
    let mut pads = Vec::new();
    for (x0, x1) in [gate_a, gate_b] {
        cell.rect_nm(Layer::GatPoly, x0, n.y0 - mos::END_CAP, x1, p.y1 + mos::END_CAP);
        let centre = Point::new((x0 + x1) / 2, gate_y);
        cell.rect(Layer::Cont, Rect::centred(centre, CNT_A.value, CNT_A.value));
        pads.push(cell.rect(Layer::Metal1, Rect::centred(centre, GATE_PAD, GATE_PAD)));
    }

    // tie, well and ring
    let (tie_metal, ring) = enclose(&mut cell, &p, well_y0, &oxide, n.y0 - mos::END_CAP);

    // straps: VSS down to the ring, VDD up to the tie
    cell.rect_nm(Layer::Metal1, n_vss.x0, ring.outer.y0, n_vss.x1, n_vss.y1);
    for strap in [p_left, p_right] {
        cell.rect_nm(Layer::Metal1, strap.x0, strap.y0, strap.x1, tie_metal.y1);
    }

    // output: PMOS middle down between the pads, across under them, onto the NMOS end
    let jog_y0 = n_vss.y1.max(n_y.y1) + M1_B.value;
    let jog = cell.rect_nm(Layer::Metal1, p_y.x0, jog_y0, n_y.x1 + JOG_REACH, jog_y0 + JOG);
    cell.rect_nm(Layer::Metal1, p_y.x0, jog.y0, p_y.x1, p_y.y1);
    cell.rect_nm(Layer::Metal1, n_y.x0, n_y.y0, n_y.x1, jog.y1);
    debug_assert!(jog.y1 + M1_B.value <= pads[0].y0, "output jog clears the gate pads");

    // ports
    let y_pin = Rect::new(jog.x1 - 2 * 145, jog.y0, jog.x1, jog.y1);
    cell.pin("A", Layer::Metal1, pads[0], Direction::Input, Use::Signal);
    cell.pin("B", Layer::Metal1, pads[1], Direction::Input, Use::Signal);
    cell.pin("Y", Layer::Metal1, y_pin, Direction::Output, Use::Signal);
    cell.pin("VDD", Layer::Metal1, tie_metal, Direction::Inout, Use::Power);
    cell.pin("VSS", Layer::Metal1, ring.sides[0], Direction::Inout, Use::Ground);
    cell.normalise();
    cell
}

pub fn circuit(name: &str, size: &NandSize) -> Subckt {
    let mut s = Subckt::new(name, &["A", "B", "Y", "VDD", "VSS"]);
    let nm = |v: Nm| v as f64 / 1e9;
    let n = [("w", nm(size.wn)), ("l", nm(size.l)), ("ng", 1.0)];
    let p = [("w", nm(size.wp)), ("l", nm(size.l)), ("ng", 1.0)];
    s.add("MNA", tech::HV_NMOS, &["X", "A", "VSS", "VSS"], &n);
    s.add("MNB", tech::HV_NMOS, &["Y", "B", "X", "VSS"], &n);
    s.add("MPA", tech::HV_PMOS, &["Y", "A", "VDD", "VDD"], &p);
    s.add("MPB", tech::HV_PMOS, &["Y", "B", "VDD", "VDD"], &p);
    s
}
