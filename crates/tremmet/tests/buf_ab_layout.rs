//! Buffer layout against its size file

use std::collections::BTreeMap;
use std::path::Path;
use tremmet::geom::{um, Nm, Rect};
use tremmet::invariants;
use tremmet::blocks::buf_ab_layout::DUMMY;
use tremmet::invariants::Nets;
use tremmet::layout::{Label, LayoutDb};
use tremmet::sizing::{self, Kind, Sizing};
use tremmet::tech::Layer;

fn sizes() -> Sizing {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../specs/buf_ab.sizing");
    sizing::read(&path).unwrap_or_else(|e| panic!("{e}"))
}

fn drawn(sizing: &Sizing) -> LayoutDb {
    let mut db = LayoutDb::default();
    db.add(tremmet::prim::guard_ring::contact_cell());
    tremmet::blocks::buf_ab_layout::layout(sizing, &mut db).unwrap_or_else(|e| panic!("{e}"));
    db
}

/// Gates of each labelled device as the flattened layout holds them: (w, l) of every gate.
/// A gate on an Activ that holds several devices belongs to the label nearest it along x.
fn gates_by_device(db: &LayoutDb) -> BTreeMap<String, Vec<(Nm, Nm)>> {
    let shapes = db.flat_shapes("buf_ab");
    let on = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };
    let (activ, poly) = (on(Layer::Activ), on(Layer::GatPoly));
    let labels = db.flat_labels("buf_ab");
    let mut out: BTreeMap<String, Vec<(Nm, Nm)>> = BTreeMap::new();
    for a in &activ {
        let inside: Vec<&Label> = labels.iter().filter(|l| a.contains(&Rect::new(l.at.x, l.at.y, l.at.x, l.at.y))).collect();
        for g in poly.iter().filter(|g| g.overlaps(a)) {
            let channel = Rect::new(a.x0.max(g.x0), a.y0.max(g.y0), a.x1.min(g.x1), a.y1.min(g.y1));
            let name = match inside.iter().min_by_key(|l| (l.at.x - channel.centre().x).abs()) {
                Some(label) => label.text.clone(),
                None => format!("unlabelled Activ at {a}"),
            };
            out.entry(name).or_default().push((channel.height(), channel.width()));
        }
    }
    out
}

/// Differences between the drawn gates and the size file: fingers, w and l of every MOS.
fn finger_problems(gates: &BTreeMap<String, Vec<(Nm, Nm)>>, sizing: &Sizing) -> Vec<String> {
    let mut problems = Vec::new();
    for (name, device) in &sizing.devices {
        if device.kind == Kind::Rppd {
            continue;
        }
        let Some(drawn) = gates.get(name) else {
            problems.push(format!("{name} is not drawn"));
            continue;
        };
        if drawn.len() != device.n as usize {
            problems.push(format!("{name} has {} fingers, the size file {}", drawn.len(), device.n));
        }
        let size = (um(device.w), um(device.l));
        if let Some(other) = drawn.iter().find(|g| **g != size) {
            problems.push(format!("{name} has a gate of {} x {} nm, the size file {} x {}", other.0, other.1, size.0, size.1));
        }
    }
    for name in gates.keys() {
        if name != DUMMY && !sizing.devices.contains_key(name) {
            problems.push(format!("{name} holds gates but is no device of the size file"));
        }
    }
    problems
}

#[test]
fn every_transistor_lies_in_a_closed_ring() {
    let db = drawn(&sizes());
    let problems = invariants::rings(&db, "buf_ab");
    let per_cell = invariants::rings_per_cell(&db, "buf_ab");
    for p in problems.iter().chain(&per_cell) {
        println!("buf_ab: {p}");
    }
    assert!(problems.is_empty() && per_cell.is_empty());
    println!("buf_ab: every gate inside a closed ring, in its own cell too");
}

#[test]
fn fingers_per_device_follow_the_size_file() {
    let sizing = sizes();
    let gates = gates_by_device(&drawn(&sizing));
    let problems = finger_problems(&gates, &sizing);
    for p in &problems {
        println!("buf_ab: {p}");
    }
    assert!(problems.is_empty());
    let total: usize = gates.values().map(Vec::len).sum();
    println!("buf_ab: {} devices, {total} gates, each as its size file gives", gates.len());
}

#[test]
fn finger_check_finds_a_changed_count_and_length() {
    let sizing = sizes();
    let gates = gates_by_device(&drawn(&sizing));
    let mut wrong = sizing.clone();
    wrong.devices.get_mut("MUP").unwrap().n += 1;
    wrong.devices.get_mut("MC2").unwrap().l += 0.005;
    let problems = finger_problems(&gates, &wrong);
    println!("{problems:?}");
    assert!(problems.iter().any(|p| p.starts_with("MUP has 12 fingers, the size file 13")));
    assert!(problems.iter().any(|p| p.starts_with("MC2 has a gate of")));
    assert_eq!(problems.len(), 2);
}

/// Sizes of a larger output stage and N pair than the size file's.
fn other_sizes() -> Sizing {
    let mut sizing = sizes();
    for (name, fingers) in [("MUP", 16), ("MDN", 16), ("MDNC", 32), ("MDNC2", 32)] {
        sizing.devices.get_mut(name).unwrap().n = fingers;
    }
    for name in ["M1N", "M2N"] {
        sizing.devices.get_mut(name).unwrap().w = 8.0;
    }
    sizing
}

#[test]
fn layout_follows_other_sizes() {
    let sizing = other_sizes();
    let db = drawn(&sizing);
    let problems = finger_problems(&gates_by_device(&db), &sizing);
    let rings = invariants::rings(&db, "buf_ab");
    for p in problems.iter().chain(&rings) {
        println!("buf_ab at other sizes: {p}");
    }
    assert!(problems.is_empty() && rings.is_empty());
    println!("buf_ab: MUP and MDN of 16 fingers, MDNC and MDNC2 of 32 and the N pair 8 um wide drawn as given");
}

/// The layout traced from its pins alone, as the device labels name no metal.
fn traced(db: &LayoutDb) -> Nets {
    let mut bare = db.clone();
    for cell in &mut bare.cells {
        cell.labels.clear();
    }
    Nets::trace(&bare, "buf_ab").unwrap_or_else(|e| panic!("{e}"))
}

/// The nets of the diffusion contacts inside each device's Activ.
fn diffusion_nets(db: &LayoutDb, nets: &mut Nets, devices: &[&str]) -> BTreeMap<String, Vec<usize>> {
    let labels = db.flat_labels("buf_ab");
    let activs: Vec<Rect> = db.flat_shapes("buf_ab").into_iter().filter(|s| s.layer == Layer::Activ).map(|s| s.rect).collect();
    let mut out = BTreeMap::new();
    for name in devices {
        let label = labels.iter().find(|l| l.text == *name).unwrap_or_else(|| panic!("{name} has no label"));
        let at = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
        let activ = *activs.iter().find(|a| a.contains(&at)).expect("label on an Activ");
        let contacts: Vec<Rect> = nets.shapes.iter().filter(|s| s.layer == Layer::Cont && activ.contains(&s.rect)).map(|s| s.rect).collect();
        let mut found: Vec<usize> = Vec::new();
        for c in contacts {
            let metal = (0..nets.shapes.len()).find(|&i| nets.shapes[i].layer == Layer::Metal1 && nets.shapes[i].rect.contains(&c));
            let net = nets.net_of(metal.expect("a contact under Metal1"));
            if !found.contains(&net) {
                found.push(net);
            }
        }
        out.insert(name.to_string(), found);
    }
    out
}

#[test]
fn output_cascodes_stand_in_series_from_out_to_ground() {
    for (label, sizing) in [("size file", sizes()), ("other sizes", other_sizes())] {
        let db = drawn(&sizing);
        let mut nets = traced(&db);
        let stack = diffusion_nets(&db, &mut nets, &["MUP", "MDNC2", "MDNC", "MDN"]);
        let named = |nets: &mut Nets, name: &str| {
            let pin = (0..nets.shapes.len()).find(|&i| nets.name_of(i).as_deref() == Some(name)).expect("port traced");
            nets.net_of(pin)
        };
        let (out, vss) = (named(&mut nets, "OUT"), named(&mut nets, "VSS"));
        let shared = |a: &str, b: &str| -> Vec<usize> { stack[a].iter().filter(|n| stack[b].contains(n)).copied().collect() };
        println!("{label}: diffusion nets {stack:?}, OUT {out}, VSS {vss}");
        for name in ["MDNC2", "MDNC", "MDN"] {
            assert_eq!(stack[name].len(), 2, "{name} has a drain and a source");
        }
        assert!(stack["MUP"].contains(&out) && stack["MDNC2"].contains(&out), "MUP and MDNC2 drive OUT");
        let dc2 = shared("MDNC2", "MDNC");
        let dc = shared("MDNC", "MDN");
        assert!(dc2.len() == 1 && dc2[0] != out && dc2[0] != vss, "MDNC2 sits on MDNC through dc2 alone");
        assert!(dc.len() == 1 && dc[0] != dc2[0] && dc[0] != vss, "MDNC sits on MDN through dc alone");
        assert!(stack["MDN"].contains(&vss) && !stack["MDNC"].contains(&vss));
    }
    println!("buf_ab: OUT - MDNC2 - dc2 - MDNC - dc - MDN - VSS");
}

#[test]
fn p_pair_shares_one_row_between_dummies() {
    let db = drawn(&sizes());
    let labels = db.flat_labels("buf_ab");
    let m1p = labels.iter().find(|l| l.text == "M1P").expect("M1P labelled");
    let shapes = db.flat_shapes("buf_ab");
    let at = Rect::new(m1p.at.x, m1p.at.y, m1p.at.x, m1p.at.y);
    let row = shapes.iter().find(|s| s.layer == Layer::Activ && s.rect.contains(&at)).expect("M1P on an Activ").rect;
    let mut inside: Vec<&Label> = labels.iter().filter(|l| row.contains(&Rect::new(l.at.x, l.at.y, l.at.x, l.at.y))).collect();
    inside.sort_by_key(|l| l.at.x);
    let order: Vec<&str> = inside.iter().map(|l| l.text.as_str()).collect();
    println!("P pair row, left to right: {order:?}");
    assert_eq!(order, vec![DUMMY, "M2P", "M1P", DUMMY]);
}

#[test]
fn input_wiring_is_short_and_alone() {
    let db = drawn(&sizes());
    let mut nets = traced(&db);
    let count = nets.shapes.len();
    let on_net: Vec<bool> = (0..count).map(|i| nets.name_of(i).as_deref() == Some("INP")).collect();
    let shapes = nets.shapes.clone();
    let inp: Vec<&Rect> = (0..count).filter(|&i| on_net[i] && shapes[i].layer == Layer::Metal2).map(|i| &shapes[i].rect).collect();

    // only Metal1 and Metal2 above the gates
    let upper: Vec<Layer> = (0..count).filter(|&i| on_net[i]).map(|i| shapes[i].layer).filter(|l| matches!(l, Layer::Metal3 | Layer::Metal4 | Layer::Via2 | Layer::Via3)).collect();
    assert!(upper.is_empty(), "INP reaches {upper:?}");

    // Metal2 length, and the nearest Metal2 of another net alongside it
    let length: Nm = inp.iter().map(|r| r.width().max(r.height())).sum();
    let mut nearest = Nm::MAX;
    for (i, other) in shapes.iter().enumerate() {
        if on_net[i] || other.layer != Layer::Metal2 {
            continue;
        }
        for r in &inp {
            let dx = (other.rect.x0 - r.x1).max(r.x0 - other.rect.x1).max(0);
            let dy = (other.rect.y0 - r.y1).max(r.y0 - other.rect.y1).max(0);
            nearest = nearest.min(dx.max(dy));
        }
    }
    println!("INP: {} um of Metal2 in {} pieces, nearest other Metal2 {} nm away", length as f64 / 1000.0, inp.len(), nearest);
    assert!(length < 25_000, "INP Metal2 runs {length} nm");
    assert!(nearest >= 500, "another net's Metal2 lies {nearest} nm from INP");

    // exactly the gates of M1N and M1P
    let sizing = sizes();
    let fingers = sizing.get("M1N").n + sizing.get("M1P").n;
    let activs: Vec<Rect> = db.flat_shapes("buf_ab").into_iter().filter(|s| s.layer == Layer::Activ).map(|s| s.rect).collect();
    let channels = (0..count)
        .filter(|&i| on_net[i] && shapes[i].layer == Layer::GatPoly)
        .map(|i| activs.iter().filter(|a| a.overlaps(&shapes[i].rect)).count())
        .sum::<usize>();
    let gates = gates_by_device(&db);
    println!("INP: {channels} gate crossings, M1N and M1P hold {fingers} fingers");
    assert_eq!(channels, fingers as usize);
    assert_eq!(gates["M1N"].len() + gates["M1P"].len(), fingers as usize);
}

/// Each band placed in buf_ab: its cell's name and its extent in buf_ab.
fn placed_bands(db: &LayoutDb) -> Vec<(String, Rect)> {
    let top = db.cell("buf_ab").expect("buf_ab drawn");
    top.instances
        .iter()
        .filter(|i| i.cell.starts_with("buf_ab_band"))
        .map(|i| (i.cell.clone(), i.span(&db.extent(&i.cell).expect("a band has shapes"))))
        .collect()
}

/// A row of a folded band is named after its band with a letter.
fn is_row(name: &str) -> bool {
    name.ends_with(|c: char| c.is_ascii_lowercase())
}

/// Width of the bands' block, and the widest band drawn whole.
fn widths(bands: &[(String, Rect)]) -> (Nm, Nm) {
    let x0 = bands.iter().map(|(_, r)| r.x0).min().expect("bands placed");
    let x1 = bands.iter().map(|(_, r)| r.x1).max().expect("bands placed");
    let whole = bands.iter().filter(|(n, _)| !is_row(n)).map(|(_, r)| r.width()).max().expect("a band stays whole");
    (x1 - x0, whole)
}

fn boost_sizes(boost: u32, diode: u32) -> Sizing {
    let mut sizing = sizes();
    for (name, fingers) in [("MBST1", boost), ("MBST2", boost), ("DRY", diode), ("DRZ", diode)] {
        sizing.devices.get_mut(name).unwrap().n = fingers;
    }
    sizing
}

#[test]
fn long_band_folds_with_its_matched_devices_stacked() {
    let db = drawn(&sizes());
    let bands = placed_bands(&db);
    let rows: Vec<&(String, Rect)> = bands.iter().filter(|(n, _)| is_row(n)).collect();
    let (block, whole) = widths(&bands);
    println!("rows {rows:?}, block {block} nm wide, widest whole band {whole} nm");
    assert_eq!(rows.len(), 2);
    assert!(rows.iter().all(|(_, r)| r.width() <= whole));
    assert_eq!(block, whole);

    // upper device straight over its partner, on an Activ of the same span
    let labels = db.flat_labels("buf_ab");
    let activs: Vec<Rect> = db.flat_shapes("buf_ab").into_iter().filter(|s| s.layer == Layer::Activ).map(|s| s.rect).collect();
    let activ_of = |name: &str| {
        let label = labels.iter().find(|l| l.text == name).unwrap_or_else(|| panic!("{name} has no label"));
        *activs.iter().find(|a| a.contains(&Rect::new(label.at.x, label.at.y, label.at.x, label.at.y))).expect("label on an Activ")
    };
    for (upper, lower) in [("MBST2", "MBST1"), ("DRZ", "DRY")] {
        let (a, b) = (activ_of(upper), activ_of(lower));
        println!("{upper} at {a}, {lower} at {b}");
        assert_eq!((a.x0, a.x1, a.height()), (b.x0, b.x1, b.height()));
        assert!(a.y0 > b.y1);
    }
}

#[test]
fn short_band_stays_in_one_row() {
    let sizing = boost_sizes(4, 2);
    let db = drawn(&sizing);
    let bands = placed_bands(&db);
    let labels = db.flat_labels("buf_ab");
    let ys: Vec<Nm> = ["DRZ", "MBST2", "MBST1", "DRY", "MRY2", "MRX1"]
        .iter()
        .map(|name| labels.iter().find(|l| l.text == *name).expect("device labelled").at.y)
        .collect();
    println!("boost of 4 fingers: bands {:?}, label y {ys:?}", bands.iter().map(|(n, _)| n).collect::<Vec<_>>());
    assert!(bands.iter().all(|(n, _)| !is_row(n)));
    assert!(ys.iter().all(|y| *y == ys[0]));
    assert!(finger_problems(&gates_by_device(&db), &sizing).is_empty());
}

#[test]
fn longer_band_folds_into_more_rows() {
    let sizing = boost_sizes(40, 16);
    let db = drawn(&sizing);
    let bands = placed_bands(&db);
    let rows: Vec<&(String, Rect)> = bands.iter().filter(|(n, _)| is_row(n)).collect();
    let (block, whole) = widths(&bands);
    let problems = finger_problems(&gates_by_device(&db), &sizing);
    let rings = invariants::rings(&db, "buf_ab");
    for p in problems.iter().chain(&rings) {
        println!("buf_ab with a boost of 40 fingers: {p}");
    }
    println!("boost of 40 fingers: {} rows, block {block} nm wide, widest whole band {whole} nm", rows.len());
    assert!(problems.is_empty() && rings.is_empty());
    assert!(rows.len() >= 3);
    let widest_row = rows.iter().map(|(_, r)| r.width()).max().expect("rows");
    assert_eq!(block, whole.max(widest_row));
}
