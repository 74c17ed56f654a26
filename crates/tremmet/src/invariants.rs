//! Layout invariants on the databases and the written SPICE

use crate::geom::{Nm, Point, Rect};
use crate::layout::{LayoutDb, Shape};
use crate::prim::matched::DUMMY;
use crate::tech::{self, Layer};
use crate::tiler::{Counts, Group};
use std::collections::BTreeMap;

/// Conductors and the cuts that join them, lower metal first.
const CUTS: [(Layer, Layer, Layer); 7] = [
    (Layer::Via1, Layer::Metal1, Layer::Metal2),
    (Layer::Via2, Layer::Metal2, Layer::Metal3),
    (Layer::Via3, Layer::Metal3, Layer::Metal4),
    (Layer::Via4, Layer::Metal4, Layer::Metal5),
    (Layer::TopVia1, Layer::Metal5, Layer::TopMetal1),
    (Layer::Vmim, Layer::Mim, Layer::TopMetal1),
    (Layer::Cont, Layer::Metal1, Layer::GatPoly),
];

/// Metals, the MIM top plate and gate poly carry nets.
fn conductor(layer: Layer) -> bool {
    layer.info().metal || matches!(layer, Layer::Mim | Layer::GatPoly)
}

/// Nets of a flattened cell, traced through metals and cuts.
pub struct Nets {
    pub shapes: Vec<Shape>,
    parent: Vec<usize>,
    names: BTreeMap<usize, String>,
}

impl Nets {
    fn find(&mut self, i: usize) -> usize {
        let mut root = i;
        while self.parent[root] != root {
            root = self.parent[root];
        }
        let mut at = i;
        while self.parent[at] != root {
            let next = self.parent[at];
            self.parent[at] = root;
            at = next;
        }
        root
    }

    fn join(&mut self, a: usize, b: usize) {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra != rb {
            self.parent[ra] = rb;
        }
    }

    /// Traces a cell of the database; pins count as metal, labels and ports name nets.
    pub fn trace(db: &LayoutDb, cell: &str) -> Result<Nets, String> {
        let top = db.cell(cell).ok_or(format!("no layout cell {cell}"))?;
        let mut shapes: Vec<Shape> = db
            .flat_shapes(cell)
            .into_iter()
            .filter(|s| conductor(s.layer) || CUTS.iter().any(|c| c.0 == s.layer))
            .collect();
        shapes.extend(top.pins.iter().map(|p| Shape { layer: p.layer, rect: p.rect }));
        let count = shapes.len();
        let mut nets = Nets {
            shapes,
            parent: (0..count).collect(),
            names: BTreeMap::new(),
        };

        // group indices by layer
        let mut by_layer: BTreeMap<Layer, Vec<usize>> = BTreeMap::new();
        for (i, s) in nets.shapes.iter().enumerate() {
            by_layer.entry(s.layer).or_default().push(i);
        }
        for list in by_layer.values_mut() {
            list.sort_by_key(|&i| nets.shapes[i].rect.x0);
        }
        let empty = Vec::new();

        // merge touching metal, then join through cuts
        let layers: Vec<Layer> = by_layer.keys().copied().filter(|l| conductor(*l)).collect();
        for layer in layers {
            let list = by_layer.get(&layer).unwrap_or(&empty).clone();
            for (pairs_a, pairs_b) in sweep(&nets.shapes, &list, &list, true) {
                nets.join(pairs_a, pairs_b);
            }
        }
        for (cut, lower, upper) in CUTS {
            let cuts = by_layer.get(&cut).unwrap_or(&empty).clone();
            for metal in [lower, upper] {
                let list = by_layer.get(&metal).unwrap_or(&empty).clone();
                for (a, b) in sweep(&nets.shapes, &cuts, &list, false) {
                    nets.join(a, b);
                }
            }
        }

        // names from ports on their own metal and from net labels on any metal; a dummy's label
        // names a device, not a net
        let mut named: Vec<(String, Point, Option<Layer>)> =
            top.pins.iter().map(|p| (p.name.clone(), p.rect.centre(), Some(p.layer))).collect();
        named.extend(db.flat_labels(cell).into_iter().filter(|l| l.text != DUMMY).map(|l| (l.text, l.at, None)));
        for (name, at, layer) in named {
            let hits: Vec<usize> = (0..nets.shapes.len())
                .filter(|&i| {
                    let s = &nets.shapes[i];
                    s.layer.info().metal
                        && layer.is_none_or(|l| l == s.layer)
                        && s.rect.contains(&Rect::new(at.x, at.y, at.x, at.y))
                })
                .collect();
            let Some(&first) = hits.first() else {
                return Err(format!("label {name} at {} {} lies on no metal", at.x, at.y));
            };
            let root = nets.find(first);
            if hits.iter().any(|&h| nets.find(h) != root) {
                return Err(format!("label {name} lies on two nets"));
            }
            if let Some(old) = nets.names.get(&root) {
                if *old != name {
                    return Err(format!("nets {old} and {name} are shorted"));
                }
            }
            nets.names.insert(root, name);
        }
        Ok(nets)
    }

    /// A number that every shape of one net shares, named or not.
    pub fn net_of(&mut self, i: usize) -> usize {
        self.find(i)
    }

    /// Name of the net of shape `i`, or None for an unnamed net.
    pub fn name_of(&mut self, i: usize) -> Option<String> {
        let root = self.find(i);
        self.names.get(&root).cloned()
    }

    /// The net of the first shape on `layer` that contains `r`.
    pub fn net_under(&mut self, layer: Layer, r: &Rect) -> Option<String> {
        let i = (0..self.shapes.len()).find(|&i| self.shapes[i].layer == layer && self.shapes[i].rect.contains(r))?;
        self.name_of(i)
    }
}

/// Pairs (a from `left`, b from `right`) whose rectangles share area, or touch when
/// `touching`; both lists sorted by x0.
fn sweep(shapes: &[Shape], left: &[usize], right: &[usize], touching: bool) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    for &a in left {
        let ra = shapes[a].rect;
        for &b in right {
            let rb = shapes[b].rect;
            if rb.x0 > ra.x1 {
                break;
            }
            if a == b {
                continue;
            }
            let hit = if touching { ra.touches(&rb) } else { ra.overlaps(&rb) };
            if hit {
                out.push((a, b));
            }
        }
    }
    out
}

/// One unit capacitor as the layout holds it.
#[derive(Clone, Debug)]
pub struct Unit {
    pub centre: Point,
    pub bottom: Option<String>,
    pub top: Option<String>,
}

/// Every MIM of a cell with the nets of its plates.
pub fn units(nets: &mut Nets) -> Vec<Unit> {
    let mims: Vec<usize> = (0..nets.shapes.len()).filter(|&i| nets.shapes[i].layer == Layer::Mim).collect();
    let mut out = Vec::new();
    for i in mims {
        let rect = nets.shapes[i].rect;
        out.push(Unit {
            centre: rect.centre(),
            bottom: nets.net_under(Layer::Metal5, &rect),
            top: nets.name_of(i),
        });
    }
    out
}

/// Invariant 1 on the layout: active units counted by the net of their bottom plate.
pub fn units_per_group(units: &[Unit], counts: &Counts) -> Vec<String> {
    let mut found: BTreeMap<String, u32> = BTreeMap::new();
    let mut problems = Vec::new();
    for u in units.iter().filter(|u| u.top.as_deref() == Some("TOP")) {
        match &u.bottom {
            Some(net) => *found.entry(net.clone()).or_default() += 1,
            None => problems.push(format!("unit at ({}, {}) nm has no bottom-plate net", u.centre.x, u.centre.y)),
        }
    }
    problems.extend(group_counts(&found, counts));
    problems
}

/// Invariant 1 on counts of active units per bottom-plate net: each bit owns 2^k, the
/// offset group its count, VSS the ground group with the termination unit, and COMP the
/// compensation capacitor where the spec sizes one.
pub fn group_counts(found: &BTreeMap<String, u32>, counts: &Counts) -> Vec<String> {
    let mut problems = Vec::new();
    let get = |net: &str| found.get(net).copied().unwrap_or(0);

    // bits
    for k in 0..counts.bits {
        let n = get(&format!("B{k}"));
        if n != 1 << k {
            problems.push(format!("bit {k} owns {n} units, expected {}", 1u32 << k));
        }
    }

    // offset and ground groups
    let offset = get("BOFF");
    if offset != counts.offset {
        problems.push(format!("the offset group (BOFF) owns {offset} units, expected {}", counts.offset));
    }
    let vss = get("VSS");
    let expected = counts.ground + counts.of(Group::Term);
    if vss != expected {
        problems.push(format!(
            "VSS holds {vss} active units, expected {expected} (ground {} and termination {})",
            counts.ground,
            counts.of(Group::Term)
        ));
    }

    // compensation capacitor
    let comp = get("COMP");
    if comp != counts.comp {
        problems.push(format!("COMP holds {comp} capacitors on TOP, expected {}", counts.comp));
    }

    // nets that no group owns
    for (net, n) in found {
        let bit = net.strip_prefix('B').and_then(|k| k.parse::<u32>().ok()).filter(|k| *k < counts.bits);
        if bit.is_none() && !["BOFF", "VSS", "COMP"].contains(&net.as_str()) {
            problems.push(format!("{n} active units hang on {net}, which no group owns"));
        }
    }
    problems
}

/// Invariant 2: each bit's centroid within one pitch of the centre, and a full dummy ring.
pub fn centroids_and_ring(units: &[Unit], bits: u32, pitch: (Nm, Nm)) -> Vec<String> {
    let mut problems = Vec::new();
    if units.is_empty() {
        return vec!["no unit capacitor".into()];
    }
    let xs = units.iter().map(|u| u.centre.x);
    let ys = units.iter().map(|u| u.centre.y);
    let (x0, x1) = (xs.clone().min().unwrap(), xs.max().unwrap());
    let (y0, y1) = (ys.clone().min().unwrap(), ys.max().unwrap());
    let centre = ((x0 + x1) as f64 / 2.0, (y0 + y1) as f64 / 2.0);
    for k in 0..bits {
        let net = format!("B{k}");
        let members: Vec<&Unit> = units.iter().filter(|u| u.bottom.as_deref() == Some(net.as_str())).collect();
        if members.is_empty() {
            problems.push(format!("bit {k} has no unit"));
            continue;
        }
        let n = members.len() as f64;
        let cx = members.iter().map(|u| u.centre.x as f64).sum::<f64>() / n - centre.0;
        let cy = members.iter().map(|u| u.centre.y as f64).sum::<f64>() / n - centre.1;
        // one pitch along each axis, so an ellipse where the pitch differs in x and y
        let (px, py) = (pitch.0 as f64, pitch.1 as f64);
        if (cx / px).powi(2) + (cy / py).powi(2) > 1.0 {
            problems.push(format!("bit {k} centroid is {:.3} um off the centre", (cx * cx + cy * cy).sqrt() / 1000.0));
        }
    }

    // ring of dummies one place outside the active units
    let active: Vec<&Unit> = units.iter().filter(|u| u.top.as_deref() == Some("TOP")).collect();
    if active.is_empty() {
        problems.push("no unit on TOP".into());
        return problems;
    }
    let ax0 = active.iter().map(|u| u.centre.x).min().unwrap() - pitch.0;
    let ax1 = active.iter().map(|u| u.centre.x).max().unwrap() + pitch.0;
    let ay0 = active.iter().map(|u| u.centre.y).min().unwrap() - pitch.1;
    let ay1 = active.iter().map(|u| u.centre.y).max().unwrap() + pitch.1;
    let columns = (ax1 - ax0) / pitch.0;
    let rows = (ay1 - ay0) / pitch.1;
    for c in 0..=columns {
        for r in 0..=rows {
            if c != 0 && c != columns && r != 0 && r != rows {
                continue;
            }
            let at = Point::new(ax0 + c * pitch.0, ay0 + r * pitch.1);
            let dummy = units.iter().any(|u| u.centre == at && u.top.as_deref() != Some("TOP"));
            if !dummy {
                problems.push(format!("dummy ring lacks a dummy at place ({c}, {r})"));
            }
        }
    }
    problems
}

/// Invariant 3: every transistor inside a closed rectangular ring of p+ Activ.
pub fn rings(db: &LayoutDb, cell: &str) -> Vec<String> {
    let shapes = db.flat_shapes(cell);
    let on = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };
    let (activ, poly, psd) = (on(Layer::Activ), on(Layer::GatPoly), on(Layer::PSd));
    let centre = |r: &Rect| Rect::new(r.centre().x, r.centre().y, r.centre().x, r.centre().y);
    let p_plus: Vec<Rect> = activ.iter().filter(|a| psd.iter().any(|p| p.contains(&centre(a)))).copied().collect();
    let mut problems = Vec::new();
    for a in &activ {
        for g in &poly {
            if !a.overlaps(g) {
                continue;
            }
            let channel = Rect::new(a.x0.max(g.x0), a.y0.max(g.y0), a.x1.min(g.x1), a.y1.min(g.y1));
            if !enclosed(&channel, &p_plus) {
                problems.push(format!(
                    "transistor at ({:.3}, {:.3}) um lies in no closed guard ring",
                    channel.centre().x as f64 / 1000.0,
                    channel.centre().y as f64 / 1000.0
                ));
            }
        }
    }
    problems
}

/// Invariant 3 cell by cell: every cell that draws gates closes its own ring around them, so a
/// gap in a cell's ring shows even where a ring of the level above still encloses it.
pub fn rings_per_cell(db: &LayoutDb, top: &str) -> Vec<String> {
    let mut problems = Vec::new();
    for name in db.hierarchy(top) {
        let draws_gates = db.cell(&name).is_some_and(|c| c.shapes_on(Layer::GatPoly).next().is_some());
        if draws_gates {
            problems.extend(rings(db, &name).into_iter().map(|p| format!("{name}: {p}")));
        }
    }
    problems
}

/// True when four p+ sides close a loop around `inner`.
fn enclosed(inner: &Rect, sides: &[Rect]) -> bool {
    let below: Vec<&Rect> = sides.iter().filter(|s| s.y1 <= inner.y0 && s.x0 <= inner.x0 && s.x1 >= inner.x1).collect();
    let above: Vec<&Rect> = sides.iter().filter(|s| s.y0 >= inner.y1 && s.x0 <= inner.x0 && s.x1 >= inner.x1).collect();
    let left: Vec<&Rect> = sides.iter().filter(|s| s.x1 <= inner.x0).collect();
    let right: Vec<&Rect> = sides.iter().filter(|s| s.x0 >= inner.x1).collect();
    below.iter().any(|b| {
        above.iter().any(|t| {
            let span = |s: &&&Rect| s.y0 <= b.y1 && s.y1 >= t.y0;
            left.iter().any(|l| span(&l) && b.x0 <= l.x1 && t.x0 <= l.x1)
                && right.iter().any(|r| span(&r) && b.x1 >= r.x0 && t.x1 >= r.x0)
        })
    })
}

/// Invariant 4: every branch (Metal4 track) of a bit has the same length within one grid step.
pub fn branches(nets: &mut Nets, bits: u32, pitch: Nm) -> Vec<String> {
    let tracks: Vec<usize> = (0..nets.shapes.len())
        .filter(|&i| nets.shapes[i].layer == Layer::Metal4 && nets.shapes[i].rect.height() > pitch)
        .collect();
    let mut problems = Vec::new();
    for k in 0..bits {
        let net = format!("B{k}");
        let mut lengths: Vec<Nm> = Vec::new();
        for &i in &tracks {
            if nets.name_of(i).as_deref() == Some(net.as_str()) {
                lengths.push(nets.shapes[i].rect.height());
            }
        }
        match (lengths.iter().min(), lengths.iter().max()) {
            (Some(lo), Some(hi)) if hi - lo > tech::GRID => problems.push(format!(
                "bit {k} branches differ: {:.3} um to {:.3} um",
                *lo as f64 / 1000.0,
                *hi as f64 / 1000.0
            )),
            (None, _) => problems.push(format!("bit {k} has no branch")),
            _ => {}
        }
    }
    problems
}

/// Units per bottom-plate net, read from written SPICE: cap_cmim lines of `subckt` whose
/// first node is TOP, counted by their second node.
pub fn spice_units(text: &str, subckt: &str) -> Result<BTreeMap<String, u32>, String> {
    let mut out = BTreeMap::new();
    for (number, words) in subckt_elements(text, subckt)? {
        let plain: Vec<&str> = words.iter().copied().filter(|p| !p.contains('=')).collect();
        if plain.len() < 3 {
            return Err(format!("line {number}: element without nodes"));
        }
        if plain[plain.len() - 1] == tech::CAP_CMIM && plain[1] == "TOP" {
            *out.entry(plain[2].to_string()).or_default() += 1;
        }
    }
    Ok(out)
}

/// The element lines of `subckt` in written SPICE, as their line numbers and words.
fn subckt_elements<'a>(text: &'a str, subckt: &str) -> Result<Vec<(usize, Vec<&'a str>)>, String> {
    let mut out = Vec::new();
    let mut inside = false;
    let mut found = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            Some(w) if w == ".subckt" => {
                inside = words.get(1) == Some(&subckt);
                found |= inside;
            }
            Some(w) if w == ".ends" => inside = false,
            Some(w) if inside && w.starts_with('x') => out.push((number + 1, words)),
            _ => {}
        }
    }
    if !found {
        return Err(format!("no subcircuit {subckt}"));
    }
    Ok(out)
}

/// One gate finger as a layout holds it: its channel and the nets of its gate and of the
/// diffusions on its two sides.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub channel: Rect,
    pub gate: Option<String>,
    pub left: Option<String>,
    pub right: Option<String>,
}

/// A transistor's terminals as (gate, one diffusion, the other), the diffusions in name order,
/// so that a finger and its mirror image count as the same device.
pub type Terminals = (String, String, String);

fn terminals(gate: &str, one: &str, other: &str) -> Terminals {
    let (a, b) = if one <= other { (one, other) } else { (other, one) };
    (gate.to_string(), a.to_string(), b.to_string())
}

impl Finger {
    pub fn terminals(&self) -> Result<Terminals, String> {
        let name = |net: &Option<String>, what: &str| {
            net.clone().ok_or(format!("finger at {} has no net on its {what}", self.channel))
        };
        Ok(terminals(&name(&self.gate, "gate")?, &name(&self.left, "left diffusion")?, &name(&self.right, "right diffusion")?))
    }
}

/// Every finger of a cell, by the centre of its channel, with nets named by the cell's ports.
pub fn fingers(db: &LayoutDb, cell: &str) -> Result<Vec<Finger>, String> {
    let mut nets = Nets::trace(db, cell)?;
    let flat = db.flat_shapes(cell);
    let activs: Vec<Rect> = flat.iter().filter(|s| s.layer == Layer::Activ).map(|s| s.rect).collect();
    let contacts: Vec<usize> = (0..nets.shapes.len()).filter(|&i| nets.shapes[i].layer == Layer::Cont).collect();
    let mut out: Vec<Finger> = Vec::new();
    for activ in &activs {
        let polys: Vec<usize> = (0..nets.shapes.len())
            .filter(|&i| nets.shapes[i].layer == Layer::GatPoly && nets.shapes[i].rect.overlaps(activ))
            .collect();
        for poly in polys {
            let g = nets.shapes[poly].rect;
            let channel = Rect::new(activ.x0.max(g.x0), activ.y0.max(g.y0), activ.x1.min(g.x1), activ.y1.min(g.y1));
            if out.iter().any(|f| f.channel == channel) {
                continue;
            }

            // nearest contact on the Activ at each side
            let on_activ = |r: &Rect| r.y0 >= activ.y0 && r.y1 <= activ.y1 && r.x0 >= activ.x0 && r.x1 <= activ.x1;
            let left = contacts
                .iter()
                .copied()
                .filter(|&i| on_activ(&nets.shapes[i].rect) && nets.shapes[i].rect.x1 <= channel.x0)
                .max_by_key(|&i| nets.shapes[i].rect.x1);
            let right = contacts
                .iter()
                .copied()
                .filter(|&i| on_activ(&nets.shapes[i].rect) && nets.shapes[i].rect.x0 >= channel.x1)
                .min_by_key(|&i| nets.shapes[i].rect.x0);
            out.push(Finger {
                channel,
                gate: nets.name_of(poly),
                left: left.and_then(|i| nets.name_of(i)),
                right: right.and_then(|i| nets.name_of(i)),
            });
        }
    }
    out.sort_by_key(|f| (f.channel.centre().x, f.channel.centre().y));
    Ok(out)
}

/// Fingers of each transistor, counted by its terminals.
pub fn fingers_per_device(fingers: &[Finger]) -> Result<BTreeMap<Terminals, u32>, String> {
    let mut out = BTreeMap::new();
    for f in fingers {
        *out.entry(f.terminals()?).or_default() += 1;
    }
    Ok(out)
}

/// Centroids of the fingers on each gate net against those on the first, along x and y: each
/// must lie within one grid step of it. A net with no finger is a problem too.
pub fn common_centroid(fingers: &[Finger], gates: &[&str]) -> Vec<String> {
    let mut problems = Vec::new();
    let mut centroids: Vec<(&str, f64, f64)> = Vec::new();
    for gate in gates {
        let on: Vec<&Finger> = fingers.iter().filter(|f| f.gate.as_deref() == Some(gate)).collect();
        if on.is_empty() {
            problems.push(format!("no finger has its gate on {gate}"));
            continue;
        }
        let n = on.len() as f64;
        let x = on.iter().map(|f| (f.channel.x0 + f.channel.x1) as f64 / 2.0).sum::<f64>() / n;
        let y = on.iter().map(|f| (f.channel.y0 + f.channel.y1) as f64 / 2.0).sum::<f64>() / n;
        centroids.push((gate, x, y));
    }
    if let Some(&(first, x0, y0)) = centroids.first() {
        for &(gate, x, y) in &centroids[1..] {
            let (dx, dy) = (x - x0, y - y0);
            if dx.abs() > tech::GRID as f64 || dy.abs() > tech::GRID as f64 {
                problems.push(format!(
                    "the centroid of {gate} lies ({:.4}, {:.4}) um from that of {first}, more than one grid step",
                    dx / 1000.0,
                    dy / 1000.0
                ));
            }
        }
    }
    problems
}

/// One MOS element of written SPICE: its name, nodes (d g s b), model and finger count.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SpiceMos {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub ng: u32,
}

/// The kit's MOS elements of `subckt` in written SPICE. A MOS element without four nodes or
/// without a whole ng fails, naming its line and key.
pub fn spice_mos(text: &str, subckt: &str) -> Result<Vec<SpiceMos>, String> {
    let mut out = Vec::new();
    for (number, words) in subckt_elements(text, subckt)? {
        let plain: Vec<&str> = words.iter().copied().filter(|p| !p.contains('=')).collect();
        let model = plain[plain.len() - 1];
        if model != tech::HV_NMOS && model != tech::HV_PMOS {
            continue;
        }
        let place = format!("line {number}: {}", words[0]);
        if plain.len() != 6 {
            return Err(format!("{place}: {model} needs four nodes, not {}", plain.len().saturating_sub(2)));
        }
        let ng = words
            .iter()
            .find_map(|p| p.strip_prefix("ng="))
            .ok_or(format!("{place}: no ng"))?;
        let ng = ng.parse::<u32>().map_err(|_| format!("{place}: ng={ng} is not a whole number of fingers"))?;
        out.push(SpiceMos {
            name: words[0][1..].to_string(),
            nodes: plain[1..5].iter().map(|n| n.to_string()).collect(),
            model: model.to_string(),
            ng,
        });
    }
    Ok(out)
}

/// Fingers per transistor in the layout against ng in the SPICE, both counted by terminals.
pub fn finger_counts(layout: &BTreeMap<Terminals, u32>, spice: &[SpiceMos]) -> Vec<String> {
    let mut written: BTreeMap<Terminals, u32> = BTreeMap::new();
    for m in spice {
        *written.entry(terminals(&m.nodes[1], &m.nodes[0], &m.nodes[2])).or_default() += m.ng;
    }
    let mut problems = Vec::new();
    let keys: std::collections::BTreeSet<&Terminals> = layout.keys().chain(written.keys()).collect();
    for key in keys {
        let (drawn, wanted) = (layout.get(key).copied().unwrap_or(0), written.get(key).copied().unwrap_or(0));
        if drawn != wanted {
            problems.push(format!(
                "gate {} between {} and {}: {wanted} fingers in the SPICE, {drawn} in the layout",
                key.0, key.1, key.2
            ));
        }
    }
    problems
}
