//! Layout invariants on both databases and the written SPICE

use std::path::Path;
use tremmet::blocks::{self, cdac_half};
use tremmet::geom::{Point, Rect};
use tremmet::invariants::{self, Nets, Unit};
use tremmet::tiler::Counts;
use tremmet::write::spice;

fn dac8() -> tremmet::spec::Spec {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/dac8.spec");
    blocks::read_spec(&path).expect("dac8.spec reads")
}

/// Reads spec text and checks it as a build does
fn parse(file: &str, text: &str) -> tremmet::spec::Spec {
    let spec = tremmet::spec::parse(file, text).unwrap_or_else(|e| panic!("{e}"));
    blocks::check_spec(&spec).unwrap_or_else(|e| panic!("{e}"));
    spec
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
    report("invariant 1 on the written SPICE", &invariants::group_counts(&units, &Counts::for_spec(&spec)));
    assert_eq!(units["BOFF"], 53);
    assert_eq!(units["VSS"], 47);
    assert_eq!(units["COMP"], 1);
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
    report("circuit from the spec alone", &invariants::group_counts(&units, &Counts::for_spec(&spec)));
}

#[test]
fn layout_invariants_hold_on_cdac_half() {
    let spec = dac8();
    let (layout, _) = blocks::databases(&spec).unwrap();
    let mut nets = Nets::trace(&layout, "cdac_half").unwrap();
    let units = invariants::units(&mut nets);
    println!("layout database: {} unit capacitors", units.len());
    assert_eq!(units.len(), 441 - 5);
    report("invariant 1 on the layout", &invariants::units_per_group(&units, &Counts::for_spec(&spec)));
    report("invariant 2 on the layout", &invariants::centroids_and_ring(&units, spec.bits, spec.pitch));
    report("invariant 3 on the layout", &invariants::rings(&layout, "cdac_half"));
    report("invariant 3 in every cell", &invariants::rings_per_cell(&layout, "cdac_half"));
    report("invariant 4 on the layout", &invariants::branches(&mut nets, spec.bits, spec.pitch.1));
}

/// The dac8 spec with its compensation capacitor at `size`, or none.
fn dac8_with(size: Option<(i64, i64)>) -> tremmet::spec::Spec {
    let mut spec = dac8();
    spec.compensation = size;
    blocks::check_spec(&spec).unwrap_or_else(|e| panic!("{e}"));
    spec
}

#[test]
fn layout_invariants_hold_at_each_compensation_size() {
    // MIM minimum (three odd groups), dac8's own, the widest its place holds, and none
    for size in [Some((1140, 1140)), Some((3200, 3000)), Some((4120, 3000)), None] {
        let spec = dac8_with(size);
        let counts = Counts::for_spec(&spec);
        let (layout, circuit) = blocks::databases(&spec).unwrap();
        let mut nets = Nets::trace(&layout, "cdac_half").unwrap();
        let units = invariants::units(&mut nets);
        let name = format!("compensation {size:?}");
        println!("{name}: ground {}, free {}, {} capacitors", counts.ground, counts.free, units.len());
        assert_eq!(units.len() as u32, 441 - counts.free);
        report(&name, &invariants::units_per_group(&units, &counts));
        report(&name, &invariants::centroids_and_ring(&units, spec.bits, spec.pitch));
        report(&name, &invariants::branches(&mut nets, spec.bits, spec.pitch.1));
        let text = spice::netlist(&circuit, "cdac_half", "* test\n").unwrap();
        report(&name, &invariants::group_counts(&invariants::spice_units(&text, "cdac_half").unwrap(), &counts));
    }
}

#[test]
fn compensation_missing_or_doubled_fails() {
    let spec = dac8_with(Some((3200, 3000)));
    let counts = Counts::for_spec(&spec);
    let (layout, _) = blocks::databases(&spec).unwrap();
    let mut nets = Nets::trace(&layout, "cdac_half").unwrap();
    let units = invariants::units(&mut nets);
    let comp = units.iter().position(|u| u.bottom.as_deref() == Some("COMP")).expect("a unit on COMP");

    // missing
    let mut missing = units.clone();
    missing.remove(comp);
    let problems = invariants::units_per_group(&missing, &counts);
    println!("compensation missing: {problems:?}");
    assert_eq!(problems, vec!["COMP holds 0 capacitors on TOP, expected 1"]);

    // doubled
    let mut doubled = units.clone();
    doubled.push(units[comp].clone());
    let problems = invariants::units_per_group(&doubled, &counts);
    println!("compensation doubled: {problems:?}");
    assert_eq!(problems, vec!["COMP holds 2 capacitors on TOP, expected 1"]);

    // present where the spec has none
    let problems = invariants::units_per_group(&units, &Counts::for_spec(&dac8_with(None)));
    println!("compensation the spec lacks: {problems:?}");
    assert!(problems.contains(&"COMP holds 1 capacitors on TOP, expected 0".to_string()), "{problems:?}");
}

#[test]
fn written_spice_without_the_compensation_fails() {
    let spec = dac8_with(Some((3200, 3000)));
    let counts = Counts::for_spec(&spec);
    let (_, circuit) = blocks::databases(&spec).unwrap();
    let text = spice::netlist(&circuit, "cdac_half", "* test\n").unwrap();
    let line = text.lines().find(|l| l.starts_with("XC_COMP ")).expect("C_COMP is written").to_string();
    for (name, edited, found) in [("missing", text.replace(&format!("{line}\n"), ""), 0), ("doubled", text.replace(&line, &format!("{line}\n{line}")), 2)] {
        let units = invariants::spice_units(&edited, "cdac_half").unwrap();
        let problems = invariants::group_counts(&units, &counts);
        println!("written SPICE, compensation {name}: {problems:?}");
        assert_eq!(problems, vec![format!("COMP holds {found} capacitors on TOP, expected 1")]);
    }
}

/// A spec of `bits` on the narrowest unit and pitch that hold its lanes, and at least the dac8 unit.
fn sized(bits: u32) -> tremmet::spec::Spec {
    let width = cdac_half::min_unit_width(bits).max(3000);
    let pitch = cdac_half::min_pitch_x(bits, width).max(5000);
    let text = format!(
        "block dac{bits}\nbits {bits}\nunit cap_cmim {} 3.0\ninterleave 2\npitch {} 5.0\n\
         layers Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1\n",
        tremmet::geom::fmt_um(width),
        tremmet::geom::fmt_um(pitch)
    );
    parse("sized.spec", &text)
}

#[test]
fn layout_invariants_hold_at_every_size() {
    for bits in 1..=10 {
        let spec = sized(bits);
        let counts = Counts::for_spec(&spec);
        let (layout, circuit) = blocks::databases(&spec).unwrap();
        let mut nets = Nets::trace(&layout, "cdac_half").unwrap();
        let units = invariants::units(&mut nets);
        println!(
            "{bits} bits on a {} um unit: {} units, side {}, offset {}, ground {}",
            tremmet::geom::fmt_um(spec.unit.w),
            units.len(),
            counts.side,
            counts.offset,
            counts.ground
        );
        let name = format!("{bits} bits");
        report(&name, &invariants::units_per_group(&units, &counts));
        report(&name, &invariants::centroids_and_ring(&units, bits, spec.pitch));
        report(&name, &invariants::rings(&layout, "cdac_half"));
        report(&name, &invariants::rings_per_cell(&layout, "cdac_half"));
        report(&name, &invariants::branches(&mut nets, bits, spec.pitch.1));
        let text = spice::netlist(&circuit, "cdac_half", "* test\n").unwrap();
        let written = invariants::spice_units(&text, "cdac_half").unwrap();
        report(&name, &invariants::group_counts(&written, &counts));
    }
}

/// The unit that the buffer study may choose: four free places instead of five.
#[test]
fn layout_invariants_hold_on_a_3_6_um_unit() {
    let text = "block dac8\nbits 8\nunit cap_cmim 3.6 3.6\ninterleave 2\npitch 5.6 5.6\n\
                layers Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1\n";
    let spec = parse("unit_3_6.spec", text);
    let counts = Counts::for_spec(&spec);
    assert_eq!((counts.ground, counts.free), (48, 4));
    let (layout, _) = blocks::databases(&spec).unwrap();
    let mut nets = Nets::trace(&layout, "cdac_half").unwrap();
    let units = invariants::units(&mut nets);
    report("3.6 um unit", &invariants::units_per_group(&units, &counts));
    report("3.6 um unit", &invariants::centroids_and_ring(&units, spec.bits, spec.pitch));
    report("3.6 um unit", &invariants::branches(&mut nets, spec.bits, spec.pitch.1));
}

fn unit(x: i64, y: i64, bottom: &str, top: &str) -> Unit {
    Unit {
        centre: Point::new(x, y),
        bottom: Some(bottom.to_string()),
        top: Some(top.to_string()),
    }
}

/// A 3 x 3 active array of two bits in a dummy ring, pitch 5 um, with the counts of
/// `Counts::for_bits(2)`: bit 0 at the centre, one free place, three offset units and the
/// ground and termination units on VSS.
fn small_array() -> Vec<Unit> {
    small_array_at((5000, 5000))
}

fn small_array_at(pitch: (i64, i64)) -> Vec<Unit> {
    let mut out = Vec::new();
    for c in 0..5 {
        for r in 0..5 {
            let (x, y) = (c * pitch.0, r * pitch.1);
            let edge = c == 0 || c == 4 || r == 0 || r == 4;
            let net = match (c, r) {
                _ if edge => "VSS",
                (1, 1) => continue,
                (2, 2) => "B0",
                (1, 2) | (3, 2) => "B1",
                (2, 1) | (3, 1) | (1, 3) => "BOFF",
                _ => "VSS",
            };
            out.push(unit(x, y, net, if edge { "VSS" } else { "TOP" }));
        }
    }
    out
}

#[test]
fn unit_count_just_past_the_limit_fails() {
    let counts = Counts::for_bits(2);
    let mut units = small_array();
    assert!(invariants::units_per_group(&units, &counts).is_empty());
    units.push(unit(7500, 7500, "B1", "TOP"));
    let problems = invariants::units_per_group(&units, &counts);
    println!("extra unit: {problems:?}");
    assert_eq!(problems, vec!["bit 1 owns 3 units, expected 2"]);
}

#[test]
fn unit_moved_between_offset_and_ground_fails_both_ways() {
    let counts = Counts::for_bits(2);
    for (from, to) in [("BOFF", "VSS"), ("VSS", "BOFF")] {
        let mut units = small_array();
        let moved = units
            .iter_mut()
            .find(|u| u.bottom.as_deref() == Some(from) && u.top.as_deref() == Some("TOP"))
            .unwrap();
        moved.bottom = Some(to.to_string());
        let problems = invariants::units_per_group(&units, &counts);
        println!("unit moved from {from} to {to}: {problems:?}");
        let (offset, vss) = if from == "BOFF" { (2, 3) } else { (4, 1) };
        assert_eq!(
            problems,
            vec![
                format!("the offset group (BOFF) owns {offset} units, expected 3"),
                format!("VSS holds {vss} active units, expected 2 (ground 1 and termination 1)"),
            ]
        );
    }
}

#[test]
fn unit_on_a_net_of_no_group_fails() {
    let counts = Counts::for_bits(2);
    let mut units = small_array();
    units.push(unit(7500, 7500, "B2", "TOP"));
    let problems = invariants::units_per_group(&units, &counts);
    println!("unit on B2 of a 2-bit half: {problems:?}");
    assert_eq!(problems, vec!["1 active units hang on B2, which no group owns"]);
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
fn centroid_reach_follows_the_pitch_of_each_axis() {
    let pitch = (5070, 5000);
    let moved = |dx: i64, dy: i64| {
        let mut units = small_array_at(pitch);
        let b0 = units.iter_mut().find(|u| u.bottom.as_deref() == Some("B0")).unwrap();
        b0.centre.x += dx;
        b0.centre.y += dy;
        invariants::centroids_and_ring(&units, 2, pitch)
    };
    assert!(moved(5070, 0).is_empty(), "one x pitch");
    assert!(moved(0, 5000).is_empty(), "one y pitch");
    assert!(!moved(5075, 0).is_empty(), "one grid step past an x pitch");
    assert!(!moved(0, 5005).is_empty(), "one grid step past a y pitch");
    println!("centroid reach: one pitch on each axis passes, one grid step more fails");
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

/// A gate in its own closed ring, with a `gap` nm cut in the middle of ring side `side`.
fn gate_in_ring(name: &str, side: usize, gap: i64) -> tremmet::layout::LayoutCell {
    use tremmet::tech::Layer;
    let mut cell = tremmet::layout::LayoutCell::new(name);
    cell.rect_nm(Layer::Activ, 1000, 1000, 2000, 1600);
    cell.rect_nm(Layer::GatPoly, 1400, 800, 1600, 1800);
    let ring = tremmet::prim::guard_ring::draw(&mut cell, Rect::new(0, 0, 3000, 2600));
    if gap > 0 {
        let cut = ring.sides[side];
        cell.shapes.retain(|s| !(s.layer == Layer::Activ && s.rect == cut));
        cell.rect_nm(Layer::Activ, cut.x0, cut.y0, cut.x1, cut.centre().y);
        cell.rect_nm(Layer::Activ, cut.x0, cut.centre().y + gap, cut.x1, cut.y1);
    }
    cell
}

#[test]
fn ring_with_a_gap_fails_and_a_closed_ring_passes() {
    use tremmet::layout::LayoutDb;
    for gap in [0, 5] {
        let mut db = LayoutDb::default();
        db.add(tremmet::prim::guard_ring::contact_cell());
        db.add(gate_in_ring("ring_case", 3, gap));
        let problems = invariants::rings(&db, "ring_case");
        println!("ring with gap {gap} nm: {problems:?}");
        assert_eq!(problems.is_empty(), gap == 0);
    }
}

#[test]
fn gapped_ring_inside_a_closed_ring_fails_in_its_own_cell() {
    use tremmet::layout::{LayoutCell, LayoutDb};
    for gap in [0, 5] {
        let mut outer_cell = LayoutCell::new("bank_case");
        outer_cell.place("gate_case", "G", Point::new(0, 0));
        tremmet::prim::guard_ring::draw(&mut outer_cell, Rect::new(-1000, -1000, 4000, 3600));
        let mut db = LayoutDb::default();
        db.add(tremmet::prim::guard_ring::contact_cell());
        db.add(gate_in_ring("gate_case", 2, gap));
        db.add(outer_cell);
        assert!(invariants::rings(&db, "bank_case").is_empty(), "the outer ring encloses the gate");
        let problems = invariants::rings_per_cell(&db, "bank_case");
        println!("inner ring with gap {gap} nm: {problems:?}");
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
