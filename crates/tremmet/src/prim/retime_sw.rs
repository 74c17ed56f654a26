//! Retiming transmission gate

use crate::circuit::Subckt;
use crate::geom::{Nm, Point, Rect};
use crate::layout::{Direction, LayoutCell, Use};
use crate::prim::hv_inv::{self, InvSize, GATE_PAD};
use crate::prim::mos::{self, Polarity};
use crate::tech::{self, Layer, CNT_A, CNT_C, CNT_D, CNT_E, GAT_B, M1_B, M1_C1, NW_C1, NW_D1, PSD_C, PSD_I1};

/// Ports in the order of the schematic.
pub const PORTS: [&str; 5] = ["TOP", "BUFIN", "SEL", "VDD", "VSS"];

/// The inverter's output, which drives the PMOS gate.
pub const SELN: &str = "SELN";

/// Space on Metal1 from the switched nets (TOP, BUFIN) to the select nets (SEL, SELN).
pub const APART: Nm = 600;

/// Width of the poly wire that carries SEL under the NMOS row.
pub const POLY_WIRE: Nm = 200;

/// Device sizes in nm: the gate's NMOS and PMOS, and the inverter that drives the PMOS.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RetimeSize {
    pub wn: Nm,
    pub wp: Nm,
    pub l: Nm,
    pub inverter: InvSize,
}

impl Default for RetimeSize {
    fn default() -> Self {
        RetimeSize {
            wn: 600,
            wp: 1200,
            l: 450,
            inverter: InvSize::default(),
        }
    }
}

/// Inverter on the left and the gate on the right, NMOS below and PMOS above in one NWell tied
/// to VDD, inside a closed substrate ring. The inverter turns its rails towards TOP and its
/// output away, and BUFIN faces the ring.
pub fn layout(name: &str, size: &RetimeSize) -> LayoutCell {
    let mut cell = LayoutCell::new(name);
    let inverter = size.inverter;

    // place the inverter's NMOS with its output on the left, and find SELN's poly contact right of its gate
    let inv_n = mos::draw(&mut cell, Polarity::N, inverter.wn, inverter.l, 0, 0);
    let seln_x0 = inv_n.channel.x1 + GAT_B.value + CNT_D.value;
    let seln_reach = seln_x0 + CNT_A.value + M1_C1.value;

    // place the gate's NMOS so that TOP's Metal1 keeps APART from that landing
    let switch_x = seln_reach + APART - CNT_C.value;
    let sw_n = mos::draw(&mut cell, Polarity::N, size.wn, size.l, switch_x, 0);

    // place both PMOS in one well above
    let well_y0 = inv_n.activ.y1.max(sw_n.activ.y1) + NW_D1.value;
    let p_y0 = well_y0 + NW_C1.value;
    let inv_p = mos::draw(&mut cell, Polarity::P, inverter.wp, inverter.l, 0, p_y0);
    let sw_p = mos::draw(&mut cell, Polarity::P, size.wp, size.l, switch_x, p_y0);
    let oxide = cell.rect(Layer::ThickGateOx, mos::thick_oxide(&[inv_n, inv_p, sw_n, sw_p]));

    // merge the two PMOS implants, which stand closer than pSD.b allows
    let implant = |activ: &Rect| {
        let reach = PSD_I1.value.max(PSD_C.value);
        Rect::new(activ.x0 - PSD_C.value, activ.y0 - reach, activ.x1 + PSD_C.value, activ.y1 + reach)
    };
    cell.rect(Layer::PSd, implant(&inv_p.activ).union(&implant(&sw_p.activ)));

    // join the inverter's gate and the NMOS gate on SEL under the NMOS row
    let sel_y1 = inv_n.activ.y0.min(sw_n.activ.y0) - mos::END_CAP;
    let sel_wire = cell.rect_nm(Layer::GatPoly, inv_n.channel.x0, sel_y1 - POLY_WIRE, sw_n.channel.x1, sel_y1);
    cell.rect_nm(Layer::GatPoly, inv_n.channel.x0, sel_wire.y0, inv_n.channel.x1, inv_p.activ.y1 + mos::END_CAP);
    cell.rect_nm(Layer::GatPoly, sw_n.channel.x0, sel_wire.y0, sw_n.channel.x1, sw_n.activ.y1 + mos::END_CAP);

    // run SELN on poly from right of the inverter's gate to the PMOS gate, under the PMOS row
    let seln_y1 = inv_p.activ.y0.min(sw_p.activ.y0) - mos::END_CAP;
    let seln_y0 = seln_y1 - CNT_A.value - 2 * CNT_D.value;
    debug_assert!(seln_y0 - (sw_n.activ.y1 + mos::END_CAP) >= GAT_B.value, "SELN clears the NMOS gate");
    let seln_wire = cell.rect_nm(Layer::GatPoly, seln_x0 - CNT_D.value, seln_y0, sw_p.channel.x1, seln_y1);
    cell.rect_nm(Layer::GatPoly, sw_p.channel.x0, seln_wire.y0, sw_p.channel.x1, sw_p.activ.y1 + mos::END_CAP);
    let seln_contact = Rect::new(seln_x0, seln_y0 + CNT_D.value, seln_x0 + CNT_A.value, seln_y1 - CNT_D.value);
    cell.rect(Layer::Cont, seln_contact);

    // join the inverter's outputs on the left and run across over its gate to the landing
    let (out_n, out_p) = (inv_n.source, inv_p.source);
    cell.rect_nm(Layer::Metal1, out_n.x0, out_n.y0, out_n.x1, out_p.y1);
    let landing = cell.rect_nm(
        Layer::Metal1,
        out_n.x0,
        seln_contact.y0 - M1_C1.value,
        seln_reach,
        seln_contact.y1 + M1_C1.value,
    );

    // contact SEL on the inverter's gate as low in the gap as Cnt.e and M1.b allow
    let above_activ = inv_n.activ.y1 + CNT_E.value + CNT_A.value / 2;
    let above_metal = out_n.y1.max(inv_n.drain.y1) + M1_B.value + GATE_PAD / 2;
    let sel_y = above_activ.max(above_metal);
    debug_assert!(sel_y + GATE_PAD / 2 + M1_B.value <= landing.y0, "the SEL pad clears the landing");
    let sel_contact = Rect::centred(Point::new(inv_n.channel.centre().x, sel_y), CNT_A.value, CNT_A.value);
    cell.rect(Layer::Cont, sel_contact);
    let sel_pad = cell.rect(Layer::Metal1, Rect::centred(sel_contact.centre(), GATE_PAD, GATE_PAD));

    // tie, well and ring around all four devices
    let wells = inv_p.activ.union(&sw_p.activ);
    let (tie_metal, ring) = hv_inv::enclose(&mut cell, &wells, well_y0, &oxide, sel_wire.y0);

    // tie the inverter's sources on the right to the rails
    let (rail_n, rail_p) = (inv_n.drain, inv_p.drain);
    cell.rect_nm(Layer::Metal1, rail_n.x0, ring.outer.y0, rail_n.x1, rail_n.y1);
    cell.rect_nm(Layer::Metal1, rail_p.x0, rail_p.y0, rail_p.x1, tie_metal.y1);

    // join the gate's NMOS and PMOS on TOP and on BUFIN straight across the gap
    let top = cell.rect_nm(Layer::Metal1, sw_n.source.x0, sw_n.source.y0, sw_n.source.x1, sw_p.source.y1);
    let bufin = cell.rect_nm(Layer::Metal1, sw_n.drain.x0, sw_n.drain.y0, sw_n.drain.x1, sw_p.drain.y1);

    // label the ports and the inner net
    let gap = |strap: &Rect| Rect::new(strap.x0, sw_n.source.y1, strap.x1, sw_p.source.y0);
    cell.pin("TOP", Layer::Metal1, gap(&top), Direction::Inout, Use::Analog);
    cell.pin("BUFIN", Layer::Metal1, gap(&bufin), Direction::Inout, Use::Analog);
    cell.pin("SEL", Layer::Metal1, sel_pad, Direction::Input, Use::Signal);
    cell.pin("VDD", Layer::Metal1, tie_metal, Direction::Inout, Use::Power);
    cell.pin("VSS", Layer::Metal1, ring.sides[0], Direction::Inout, Use::Ground);
    cell.label(SELN, landing.centre());
    cell.normalise();
    cell
}

pub fn circuit(name: &str, size: &RetimeSize) -> Subckt {
    let mut s = Subckt::new(name, &PORTS);
    let nm = |v: Nm| v as f64 / 1e9;
    let device = |w: Nm, l: Nm| [("w", nm(w)), ("l", nm(l)), ("ng", 1.0)];
    let inverter = size.inverter;
    s.add("MN", tech::HV_NMOS, &["TOP", "SEL", "BUFIN", "VSS"], &device(size.wn, size.l));
    s.add("MP", tech::HV_PMOS, &["TOP", SELN, "BUFIN", "VDD"], &device(size.wp, size.l));
    s.add("MINVN", tech::HV_NMOS, &[SELN, "SEL", "VSS", "VSS"], &device(inverter.wn, inverter.l));
    s.add("MINVP", tech::HV_PMOS, &[SELN, "SEL", "VDD", "VDD"], &device(inverter.wp, inverter.l));
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::CircuitDb;
    use crate::invariants::{self, Nets};
    use crate::layout::LayoutDb;
    use crate::prim::guard_ring;
    use crate::write::spice;

    fn drawn() -> LayoutDb {
        let mut db = LayoutDb::default();
        db.add(guard_ring::contact_cell());
        db.add(layout("retime_sw", &RetimeSize::default()));
        db
    }

    /// The larger of the two axis gaps between two rectangles, which the distance is never below.
    fn gap(a: &Rect, b: &Rect) -> Nm {
        (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
    }

    #[test]
    fn circuit_is_the_gate_and_its_inverter() {
        let s = circuit("retime_sw", &RetimeSize::default());
        assert_eq!(s.ports, PORTS);
        let nodes: Vec<(&str, Vec<&str>)> =
            s.elements.iter().map(|e| (e.name.as_str(), e.nodes.iter().map(String::as_str).collect())).collect();
        println!("retime_sw: {nodes:?}");
        assert_eq!(
            nodes,
            vec![
                ("MN", vec!["TOP", "SEL", "BUFIN", "VSS"]),
                ("MP", vec!["TOP", SELN, "BUFIN", "VDD"]),
                ("MINVN", vec![SELN, "SEL", "VSS", "VSS"]),
                ("MINVP", vec![SELN, "SEL", "VDD", "VDD"]),
            ]
        );

        // every PMOS body on VDD, and the sizes of the gate and of the unit driver
        assert_eq!(s.count_on(tech::HV_PMOS, 3, "VDD"), 2);
        let size = |name: &str| {
            let e = s.elements.iter().find(|e| e.name == name).unwrap();
            let get = |key: &str| (e.params.iter().find(|(k, _)| k == key).unwrap().1 * 1e9).round() as Nm;
            (get("w"), get("l"))
        };
        let unit = InvSize::default();
        assert_eq!((size("MN"), size("MP")), ((600, 450), (1200, 450)));
        assert_eq!((size("MINVN"), size("MINVP")), ((unit.wn, unit.l), (unit.wp, unit.l)));
    }

    #[test]
    fn every_transistor_lies_in_the_closed_ring() {
        let db = drawn();
        let fingers = invariants::fingers(&db, "retime_sw").unwrap();
        println!("retime_sw: {} transistors", fingers.len());
        assert_eq!(fingers.len(), 4);
        let problems = invariants::rings(&db, "retime_sw");
        assert!(problems.is_empty(), "{problems:?}");
    }

    #[test]
    fn layout_holds_the_devices_of_the_circuit() {
        let db = drawn();
        let mut circuits = CircuitDb::default();
        circuits.add(circuit("retime_sw", &RetimeSize::default()));
        let text = spice::netlist(&circuits, "retime_sw", "* test\n").unwrap();
        let written = invariants::spice_mos(&text, "retime_sw").unwrap();
        let fingers = invariants::fingers(&db, "retime_sw").unwrap();
        let found = invariants::fingers_per_device(&fingers).unwrap();
        println!("retime_sw: layout {found:?}");
        let problems = invariants::finger_counts(&found, &written);
        assert!(problems.is_empty(), "{problems:?}");
    }

    #[test]
    fn every_pmos_well_holds_a_tie_on_vdd() {
        let db = drawn();
        let shapes = db.flat_shapes("retime_sw");
        let on = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };
        let (activs, polys, implants, wells, contacts) =
            (on(Layer::Activ), on(Layer::GatPoly), on(Layer::PSd), on(Layer::NWell), on(Layer::Cont));
        let p_plus = |r: &Rect| implants.iter().any(|p| p.contains(r));
        let mut nets = Nets::trace(&db, "retime_sw").unwrap();

        // find the well of every PMOS channel, then the net of the ties inside that well
        let mut channels = 0;
        for activ in activs.iter().filter(|a| p_plus(a)) {
            for poly in polys.iter().filter(|g| g.overlaps(activ)) {
                let channel = Rect::new(activ.x0.max(poly.x0), activ.y0, activ.x1.min(poly.x1), activ.y1);
                let well = wells.iter().find(|w| w.contains(&channel)).expect("a PMOS lies in an NWell");
                let ties: Vec<&Rect> = contacts
                    .iter()
                    .filter(|c| well.contains(c) && activs.iter().any(|a| a.contains(c) && !p_plus(a)))
                    .collect();
                assert!(!ties.is_empty(), "the well of the PMOS at {channel} holds no tie");
                for tie in ties {
                    assert_eq!(nets.net_under(Layer::Metal1, tie).as_deref(), Some("VDD"), "tie at {tie}");
                }
                channels += 1;
            }
        }
        println!("retime_sw: {channels} PMOS, each in a well tied to VDD");
        assert_eq!(channels, 2);
    }

    #[test]
    fn switched_nets_stay_on_metal1_apart_from_the_select_nets() {
        let db = drawn();
        let mut nets = Nets::trace(&db, "retime_sw").unwrap();
        let mut switched = Vec::new();
        let mut select = Vec::new();
        for i in 0..nets.shapes.len() {
            let shape = nets.shapes[i].clone();
            if !shape.layer.info().metal {
                continue;
            }
            match nets.name_of(i).as_deref() {
                Some("TOP") | Some("BUFIN") => switched.push(shape),
                Some("SEL") | Some(SELN) => select.push(shape),
                _ => {}
            }
        }
        assert!(!switched.is_empty() && !select.is_empty());
        let mut nearest = Nm::MAX;
        for a in &switched {
            assert_eq!(a.layer, Layer::Metal1, "TOP or BUFIN on {:?} at {}", a.layer, a.rect);
            for b in select.iter().filter(|b| b.layer == a.layer) {
                nearest = nearest.min(gap(&a.rect, &b.rect));
            }
        }
        println!("retime_sw: TOP and BUFIN keep {nearest} nm from SEL and SELN on Metal1");
        assert!(nearest >= APART, "{nearest} nm");
    }
}
