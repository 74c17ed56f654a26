//! Matched pairs and current mirrors: rings, centroids, ratios and fingers

use std::collections::BTreeMap;
use std::path::Path;
use tremmet::blocks::{self, registry};
use tremmet::circuit::CircuitDb;
use tremmet::geom::Rect;
use tremmet::invariants::{self, Finger, SpiceMos};
use tremmet::layout::LayoutDb;
use tremmet::prim::matched::Pattern;
use tremmet::prim::mirror::{self, MirrorSize};
use tremmet::prim::mos::Polarity;
use tremmet::prim::pair::{self, PairSize};
use tremmet::prim::guard_ring;
use tremmet::write::spice;

const PAIRS: [&str; 2] = ["pair_n", "pair_p"];
const MIRRORS: [&str; 2] = ["mirror_n", "mirror_p"];

fn databases() -> (LayoutDb, CircuitDb) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/dac8.spec");
    let spec = blocks::read_spec(&path).expect("dac8.spec reads");
    blocks::databases(&spec).unwrap()
}

fn report(name: &str, problems: &[String]) {
    for p in problems {
        println!("{name}: {p}");
    }
    assert!(problems.is_empty(), "{name}: {}", problems.join("; "));
    println!("{name}: pass");
}

/// A database holding one cell and the ring contact it places.
fn alone(cell: tremmet::layout::LayoutCell) -> LayoutDb {
    let mut db = LayoutDb::default();
    db.add(guard_ring::contact_cell());
    db.add(cell);
    db
}

#[test]
fn every_transistor_of_the_primitives_lies_in_a_closed_ring() {
    let (layout, _) = databases();
    for name in PAIRS.iter().chain(&MIRRORS) {
        let fingers = invariants::fingers(&layout, name).unwrap();
        println!("{name}: {} fingers", fingers.len());
        assert!(!fingers.is_empty());
        report(name, &invariants::rings(&layout, name));
        report(name, &invariants::rings_per_cell(&layout, name));
    }
}

#[test]
fn primitive_without_a_ring_side_fails_the_ring_check() {
    use tremmet::tech::Layer;
    let (layout, _) = databases();
    for name in ["pair_p", "mirror_n"] {
        let mut cell = layout.cell(name).unwrap().clone();
        let left = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Activ)
            .min_by_key(|s| (s.rect.x0, s.rect.width()))
            .unwrap()
            .rect;
        cell.shapes.retain(|s| !(s.layer == Layer::Activ && s.rect == left));
        let problems = invariants::rings(&alone(cell), name);
        println!("{name} without its left ring side: {} problems, first {:?}", problems.len(), problems.first());
        assert_eq!(problems.len(), invariants::fingers(&layout, name).unwrap().len());
    }
}

#[test]
fn pairs_are_common_centroid() {
    let (layout, _) = databases();
    for name in PAIRS {
        let fingers = invariants::fingers(&layout, name).unwrap();
        let order: String = fingers
            .iter()
            .map(|f| match f.gate.as_deref() {
                Some("GA") => 'A',
                Some("GB") => 'B',
                _ => 'd',
            })
            .collect();
        println!("{name}: fingers {order}");
        assert_eq!(order, "dAABBBBAAd");
        report(name, &invariants::common_centroid(&fingers, &["GA", "GB"]));
    }
}

#[test]
fn mirrors_are_common_centroid_by_drain() {
    let (layout, _) = databases();
    for name in MIRRORS {
        let fingers = invariants::fingers(&layout, name).unwrap();

        // name each finger after its drain, so that the reference and the output are told apart
        let by_drain: Vec<Finger> = fingers
            .iter()
            .map(|f| {
                let drain = [&f.left, &f.right].into_iter().flatten().find(|n| *n != "S").cloned();
                Finger { gate: drain.or(Some("S".into())), ..f.clone() }
            })
            .collect();
        report(name, &invariants::common_centroid(&by_drain, &["IN", "OUT"]));
    }
}

/// Fingers of a layout per drain net, for the fingers whose gate is on IN.
fn mirror_counts(fingers: &[Finger]) -> BTreeMap<String, u32> {
    let mut out = BTreeMap::new();
    for f in fingers.iter().filter(|f| f.gate.as_deref() == Some("IN")) {
        let drain = [&f.left, &f.right].into_iter().flatten().find(|n| *n != "S").expect("a finger on IN has a drain");
        *out.entry(drain.clone()).or_default() += 1;
    }
    out
}

#[test]
fn mirror_ratio_in_the_layout_is_the_circuit_ratio() {
    let (layout, circuit) = databases();
    for name in MIRRORS {
        let counts = mirror_counts(&invariants::fingers(&layout, name).unwrap());
        let subckt = circuit.get(name).unwrap();
        let width = |element: &str| {
            let e = subckt.elements.iter().find(|e| e.name == element).unwrap();
            e.params.iter().find(|(k, _)| k == "w").unwrap().1
        };
        let drawn = counts["OUT"] as f64 / counts["IN"] as f64;
        let written = width("MOUT") / width("MREF");
        println!("{name}: layout {} : {} fingers, ratio {drawn}; circuit ratio {written}", counts["IN"], counts["OUT"]);
        assert_eq!(drawn, written);
        assert_eq!(drawn, 4.0);
    }
}

#[test]
fn finger_counts_in_the_spice_match_the_layout() {
    let (layout, circuit) = databases();
    for name in PAIRS.iter().chain(&MIRRORS) {
        let text = spice::netlist(&circuit, name, "* test\n").unwrap();
        let written = invariants::spice_mos(&text, name).unwrap();
        let drawn = invariants::fingers_per_device(&invariants::fingers(&layout, name).unwrap()).unwrap();
        println!("{name}: layout {drawn:?}");
        report(name, &invariants::finger_counts(&drawn, &written));
    }
}

#[test]
fn a_finger_more_in_either_view_fails() {
    let (layout, circuit) = databases();
    let text = spice::netlist(&circuit, "pair_n", "* test\n").unwrap();
    let written = invariants::spice_mos(&text, "pair_n").unwrap();
    let drawn = invariants::fingers_per_device(&invariants::fingers(&layout, "pair_n").unwrap()).unwrap();
    let key = ("GA".to_string(), "DA".to_string(), "S".to_string());

    // one more in the SPICE, then one more in the layout
    let mut more_written = written.clone();
    more_written.iter_mut().find(|m| m.name == "MA").unwrap().ng += 1;
    let problems = invariants::finger_counts(&drawn, &more_written);
    println!("ng of MA raised: {problems:?}");
    assert_eq!(problems, vec!["gate GA between DA and S: 5 fingers in the SPICE, 4 in the layout"]);
    let mut more_drawn = drawn.clone();
    *more_drawn.get_mut(&key).unwrap() += 1;
    let problems = invariants::finger_counts(&more_drawn, &written);
    println!("a finger more on GA: {problems:?}");
    assert_eq!(problems, vec!["gate GA between DA and S: 4 fingers in the SPICE, 5 in the layout"]);
}

#[test]
fn spice_mos_reader_names_the_line_and_key() {
    let good = ".subckt p A B S VSS\nXMA A B S VSS sg13_hv_nmos w=4u l=1u ng=4\n.ends p\n";
    assert_eq!(
        invariants::spice_mos(good, "p").unwrap(),
        vec![SpiceMos {
            name: "MA".into(),
            nodes: ["A", "B", "S", "VSS"].map(String::from).to_vec(),
            model: "sg13_hv_nmos".into(),
            ng: 4
        }]
    );
    let cases = [
        (".subckt p A\nXMA A B S sg13_hv_nmos w=4u l=1u ng=4\n.ends p\n", "line 2: XMA: sg13_hv_nmos needs four nodes, not 3"),
        (".subckt p A\n\nXMA A B S VSS sg13_hv_pmos w=4u l=1u\n.ends p\n", "line 3: XMA: no ng"),
        (".subckt p A\nXMA A B S VSS sg13_hv_nmos w=4u ng=4.5\n.ends p\n", "line 2: XMA: ng=4.5 is not a whole number of fingers"),
        (".subckt q A\n.ends q\n", "no subcircuit p"),
        ("", "no subcircuit p"),
    ];
    for (text, says) in cases {
        let error = invariants::spice_mos(text, "p").unwrap_err();
        println!("spice reader: {error}");
        assert_eq!(error, says);
    }
}

/// Fingers at the given channel centres along x, on gate nets by letter (A to GA).
fn row_of(centres: &[(i64, char)]) -> Vec<Finger> {
    centres
        .iter()
        .map(|&(x, side)| Finger {
            channel: Rect::new(x - 500, 0, x + 500, 1000),
            gate: Some(format!("G{side}")),
            left: Some("S".into()),
            right: Some(format!("D{side}")),
        })
        .collect()
}

#[test]
fn centroid_one_grid_step_off_passes_and_a_nanometre_more_fails() {
    for swap in [false, true] {
        let gates = if swap { ["GB", "GA"] } else { ["GA", "GB"] };
        let check = |b_shift: i64| {
            let fingers = row_of(&[(0, 'A'), (2000, 'B'), (4000 + 2 * b_shift, 'B'), (6000, 'A')]);
            invariants::common_centroid(&fingers, &gates)
        };
        assert!(check(0).is_empty());
        assert!(check(5).is_empty(), "one grid step");
        let problems = check(6);
        println!("centroid off by 6 nm, {gates:?}: {problems:?}");
        assert_eq!(problems.len(), 1);
        assert!(problems[0].contains("more than one grid step"), "{}", problems[0]);
    }
    let problems = invariants::common_centroid(&row_of(&[(0, 'A')]), &["GA", "GB"]);
    assert_eq!(problems, vec!["no finger has its gate on GB"]);
}

#[test]
fn interdigitated_pair_is_no_common_centroid() {
    let size = PairSize {
        polarity: Polarity::N,
        w: 1000,
        l: 1000,
        fingers: 4,
        pattern: Pattern::Interdigitated,
    };
    let db = alone(pair::layout("pair_abab", &size).unwrap());
    let fingers = invariants::fingers(&db, "pair_abab").unwrap();
    let problems = invariants::common_centroid(&fingers, &["GA", "GB"]);
    println!("interdigitated pair: {problems:?}");
    assert_eq!(problems.len(), 1);
    report("pair_abab", &invariants::rings(&db, "pair_abab"));
}

#[test]
fn mirror_of_two_outputs_keeps_its_ratios_and_ring() {
    for polarity in [Polarity::N, Polarity::P] {
        let size = MirrorSize {
            polarity,
            w: 1000,
            l: 2000,
            ratio: vec![1, 2, 2],
            pattern: Pattern::CommonCentroid,
        };
        let db = alone(mirror::layout("mirror_122", &size).unwrap());
        let fingers = invariants::fingers(&db, "mirror_122").unwrap();
        let counts = mirror_counts(&fingers);
        println!("{polarity:?} mirror 1:2:2: {counts:?}");
        assert_eq!(counts, BTreeMap::from([("IN".into(), 2), ("OUT1".into(), 4), ("OUT2".into(), 4)]));
        report("mirror_122", &invariants::rings(&db, "mirror_122"));
        let text = spice::netlist(
            &{
                let mut c = CircuitDb::default();
                c.add(mirror::circuit("mirror_122", &size).unwrap());
                c
            },
            "mirror_122",
            "* test\n",
        )
        .unwrap();
        let written = invariants::spice_mos(&text, "mirror_122").unwrap();
        report("mirror_122", &invariants::finger_counts(&invariants::fingers_per_device(&fingers).unwrap(), &written));
    }
}

#[test]
fn sizes_that_cannot_be_drawn_are_refused() {
    let pair = |polarity, w, l, fingers| PairSize { polarity, w, l, fingers, pattern: Pattern::CommonCentroid };
    let cases = [
        (pair(Polarity::N, 1000, 1000, 3), "an even number of fingers"),
        (pair(Polarity::N, 295, 1000, 4), "finger width 0.295 um must be at least 0.300 um"),
        (pair(Polarity::N, 1000, 445, 4), "(Gat.a3)"),
        (pair(Polarity::P, 1000, 395, 4), "(Gat.a4)"),
        (pair(Polarity::N, 1002, 1000, 4), "on the 5 nm grid"),
        (pair(Polarity::P, 1000, 2000, 24), "beyond LU.a"),
    ];
    for (size, says) in cases {
        let error = pair::layout("bad_pair", &size).unwrap_err();
        println!("refused: {error}");
        assert!(error.starts_with("bad_pair: ") && error.contains(says), "{error} lacks {says:?}");
    }

    // the longest fingers of a 14-finger PMOS row that keep LU.a, and one grid step more
    let row = |l| PairSize { pattern: Pattern::Interdigitated, ..pair(Polarity::P, 1000, l, 6) };
    assert!(pair::layout("pair", &row(2375)).is_ok());
    let error = pair::layout("pair", &row(2380)).unwrap_err();
    println!("one grid step past LU.a: {error}");
    assert!(error.contains("20.010 um from the NWell ties"), "{error}");
    let two_odd = MirrorSize {
        polarity: Polarity::N,
        w: 1000,
        l: 1000,
        ratio: vec![1, 3],
        pattern: Pattern::CommonCentroid,
    };
    let error = mirror::layout("bad_mirror", &two_odd).unwrap_err();
    println!("refused: {error}");
    assert!(error.contains("no common-centroid order"), "{error}");
}

#[test]
fn example_sizes_come_from_the_registry() {
    let entries = registry::cells();
    let find = |name: &str| entries.iter().find(|e| e.name == name).unwrap().make.clone();
    for (name, polarity) in [("pair_n", Polarity::N), ("pair_p", Polarity::P)] {
        assert_eq!(find(name), registry::Make::Pair(registry::pair_size(polarity)));
    }
    for (name, polarity) in [("mirror_n", Polarity::N), ("mirror_p", Polarity::P)] {
        assert_eq!(find(name), registry::Make::Mirror(registry::mirror_size(polarity)));
    }
    println!("pair: {:?}", registry::pair_size(Polarity::N));
    println!("mirror: {:?}", registry::mirror_size(Polarity::N));
}
