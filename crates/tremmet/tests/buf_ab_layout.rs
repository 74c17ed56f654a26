//! Buffer layout against its size file

use std::collections::BTreeMap;
use std::path::Path;
use tremmet::geom::{um, Nm, Rect};
use tremmet::invariants;
use tremmet::layout::LayoutDb;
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
fn gates_by_device(db: &LayoutDb) -> BTreeMap<String, Vec<(Nm, Nm)>> {
    let shapes = db.flat_shapes("buf_ab");
    let on = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };
    let (activ, poly) = (on(Layer::Activ), on(Layer::GatPoly));
    let labels = db.flat_labels("buf_ab");
    let mut out: BTreeMap<String, Vec<(Nm, Nm)>> = BTreeMap::new();
    for a in &activ {
        let gates: Vec<(Nm, Nm)> = poly
            .iter()
            .filter(|g| g.overlaps(a))
            .map(|g| {
                let channel = Rect::new(a.x0.max(g.x0), a.y0.max(g.y0), a.x1.min(g.x1), a.y1.min(g.y1));
                (channel.height(), channel.width())
            })
            .collect();
        if gates.is_empty() {
            continue;
        }
        let names: Vec<&str> = labels
            .iter()
            .filter(|l| a.contains(&Rect::new(l.at.x, l.at.y, l.at.x, l.at.y)))
            .map(|l| l.text.as_str())
            .collect();
        let name = match names.as_slice() {
            [one] => one.to_string(),
            _ => format!("unlabelled Activ at {a} ({} labels)", names.len()),
        };
        out.entry(name).or_default().extend(gates);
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
        if !sizing.devices.contains_key(name) {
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
