//! Layout invariants on both databases and the written SPICE

use std::path::Path;
use tremmet::blocks::{self, cdac_half};
use tremmet::geom::{Point, Rect};
use tremmet::invariants::{self, Nets, Unit};
use tremmet::write::spice;

fn dac8() -> tremmet::spec::Spec {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/dac8.spec");
    tremmet::spec::read(&path).expect("dac8.spec reads")
}

fn report(name: &str, problems: &[String]) {
    for p in problems {
        println!("{name}: {p}");
    }
    assert!(problems.is_empty(), "{name}: {}", problems.join("; "));
    println!("{name}: pass");
}

#[test]
fn spice_units_per_bit() {
    let spec = dac8();
    let (_, circuit) = blocks::databases(&spec).unwrap();
    let text = spice::netlist(&circuit, "cdac_half", "* test\n").unwrap();
    let units = invariants::spice_units(&text, "cdac_half").unwrap();
    println!("written SPICE units per bottom-plate net: {units:?}");
    report("invariant 1 on the written SPICE", &invariants::spice_bits(&units, spec.bits));
    assert_eq!(units["BOFF"], 53);
    assert_eq!(units["VSS"], 52);
}

#[test]
fn circuit_needs_no_placement() {
    let spec = dac8();
    let circuit = cdac_half::circuit(&spec);
    let text = spice::netlist(
        &{
            let mut db = tremmet::circuit::CircuitDb::default();
            db.add(circuit);
            db
        },
        "cdac_half",
        "* test\n",
    )
    .unwrap();
    let units = invariants::spice_units(&text, "cdac_half").unwrap();
    report("circuit from the spec alone", &invariants::spice_bits(&units, spec.bits));
}

#[test]
fn layout_invariants_hold_on_cdac_half() {
    let spec = dac8();
    let (layout, _) = blocks::databases(&spec).unwrap();
    let mut nets = Nets::trace(&layout, "cdac_half").unwrap();
    let units = invariants::units(&mut nets);
    println!("layout database: {} unit capacitors", units.len());
    assert_eq!(units.len(), 441 - 1);
    report("invariant 1 on the layout", &invariants::units_per_bit(&units, spec.bits));
    report("invariant 2 on the layout", &invariants::centroids_and_ring(&units, spec.bits, spec.pitch));
    report("invariant 3 on the layout", &invariants::rings(&layout, "cdac_half"));
    report("invariant 4 on the layout", &invariants::branches(&mut nets, spec.bits, spec.pitch.1));
}

fn unit(x: i64, y: i64, bottom: &str, top: &str) -> Unit {
    Unit {
        centre: Point::new(x, y),
        bottom: Some(bottom.to_string()),
        top: Some(top.to_string()),
    }
}

/// A 3 x 3 active array of two bits in a dummy ring, pitch 5 um.
fn small_array() -> Vec<Unit> {
    let p = 5000;
    let mut out = Vec::new();
    for c in 0..5 {
        for r in 0..5 {
            let (x, y) = (c * p, r * p);
            let edge = c == 0 || c == 4 || r == 0 || r == 4;
            let net = match (c, r) {
                _ if edge => "VSS",
                (2, 2) => "B0",
                (1, 2) | (3, 2) => "B1",
                _ => "GND",
            };
            out.push(unit(x, y, net, if edge { "VSS" } else { "TOP" }));
        }
    }
    out
}

#[test]
fn unit_count_just_past_the_limit_fails() {
    let mut units = small_array();
    assert!(invariants::units_per_bit(&units, 2).is_empty());
    units.push(unit(7500, 7500, "B1", "TOP"));
    let problems = invariants::units_per_bit(&units, 2);
    println!("extra unit: {problems:?}");
    assert_eq!(problems, vec!["bit 1 owns 3 units, expected 2"]);
}

#[test]
fn centroid_one_pitch_passes_and_one_grid_step_more_fails() {
    let p = 5000;
    let base = small_array();

    // bit 0 moved exactly one pitch
    let mut units = base.clone();
    units.iter_mut().find(|u| u.bottom.as_deref() == Some("B0")).unwrap().centre.x += p;
    assert!(invariants::centroids_and_ring(&units, 2, (p, p)).is_empty());

    // one grid step further
    let mut units = base.clone();
    units.iter_mut().find(|u| u.bottom.as_deref() == Some("B0")).unwrap().centre.x += p + 5;
    let problems = invariants::centroids_and_ring(&units, 2, (p, p));
    println!("centroid off: {problems:?}");
    assert!(problems.iter().any(|m| m.starts_with("bit 0 centroid")));
}

#[test]
fn missing_dummy_fails_in_either_order() {
    let p = 5000;
    for remove_first in [true, false] {
        let mut units = small_array();
        let at = units.iter().position(|u| u.centre == Point::new(0, 2 * p)).unwrap();
        units.remove(at);
        if !remove_first {
            units.reverse();
        }
        let problems = invariants::centroids_and_ring(&units, 2, (p, p));
        assert_eq!(problems, vec!["dummy ring lacks a dummy at place (0, 2)"]);
    }
}

#[test]
fn ring_with_a_gap_fails_and_a_closed_ring_passes() {
    use tremmet::layout::{LayoutCell, LayoutDb};
    use tremmet::tech::Layer;
    for gap in [0, 5] {
        let mut cell = LayoutCell::new("ring_case");
        cell.rect_nm(Layer::Activ, 1000, 1000, 2000, 1600);
        cell.rect_nm(Layer::GatPoly, 1400, 800, 1600, 1800);
        let inner = Rect::new(0, 0, 3000, 2600);
        let ring = tremmet::prim::guard_ring::draw(&mut cell, inner);
        if gap > 0 {
            // cut the right side
            let side = ring.sides[3];
            cell.shapes.retain(|s| !(s.layer == Layer::Activ && s.rect == side));
            cell.rect_nm(Layer::Activ, side.x0, side.y0, side.x1, side.centre().y);
            cell.rect_nm(Layer::Activ, side.x0, side.centre().y + gap, side.x1, side.y1);
        }
        let mut db = LayoutDb::default();
        db.add(tremmet::prim::guard_ring::contact_cell());
        db.add(cell);
        let problems = invariants::rings(&db, "ring_case");
        println!("ring with gap {gap} nm: {problems:?}");
        assert_eq!(problems.is_empty(), gap == 0);
    }
}

#[test]
fn spice_reader_refuses_a_missing_subcircuit() {
    assert!(invariants::spice_units("* nothing\n", "cdac_half").is_err());
    assert!(invariants::spice_units(".subckt cdac_half A\nX1\n.ends\n", "cdac_half").is_err());
}

/// Three Metal4 branches of bit 0 on a labelled Metal3 bus; `extra` lengthens one.
fn branch_case(extra: i64, odd_first: bool) -> Vec<String> {
    use tremmet::layout::{LayoutCell, LayoutDb};
    use tremmet::tech::Layer;
    let mut cell = LayoutCell::new("branch_case");
    cell.rect_nm(Layer::Metal3, 0, 0, 10_000, 200);
    cell.label("B0", Point::new(100, 100));
    let mut order: Vec<i64> = vec![extra, 0, 0];
    if !odd_first {
        order.reverse();
    }
    for (i, more) in order.iter().enumerate() {
        let x = 2000 + i as i64 * 3000;
        cell.rect_nm(Layer::Metal4, x, -45, x + 200, 20_000 + more);
        cell.rect_nm(Layer::Via3, x + 5, 5, x + 195, 195);
    }
    let mut db = LayoutDb::default();
    db.add(cell);
    let mut nets = Nets::trace(&db, "branch_case").unwrap();
    invariants::branches(&mut nets, 1, 1000)
}

#[test]
fn branch_one_grid_step_longer_fails_in_either_order() {
    for odd_first in [true, false] {
        assert!(branch_case(0, odd_first).is_empty());
        assert!(branch_case(2, odd_first).is_empty(), "under one grid step passes");
        let problems = branch_case(tremmet::tech::GRID + 1, odd_first);
        println!("branch longer by one grid step and a nanometre: {problems:?}");
        assert_eq!(problems, vec!["bit 0 branches differ: 20.045 um to 20.051 um"]);
    }
}

#[test]
fn bit_without_branch_fails() {
    use tremmet::layout::{LayoutCell, LayoutDb};
    use tremmet::tech::Layer;
    let mut cell = LayoutCell::new("bare");
    cell.rect_nm(Layer::Metal3, 0, 0, 1000, 200);
    cell.label("B0", Point::new(100, 100));
    let mut db = LayoutDb::default();
    db.add(cell);
    let mut nets = Nets::trace(&db, "bare").unwrap();
    assert_eq!(invariants::branches(&mut nets, 1, 1000), vec!["bit 0 has no branch"]);
}
