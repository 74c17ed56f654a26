//! Buffer layout

use crate::blocks::buf_ab::{nets_of, shares_row, NETS, PAIRS, PORTS, RESISTOR};
use crate::geom::{um, Nm, Point, Rect};
use crate::layout::{Direction, LayoutCell, LayoutDb, Use};
use crate::prim::{guard_ring, mos, rppd, via};
use crate::sizing::{Kind, Sizing};
use crate::tech::{Layer, CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, GRID, M1_B, M1_C1, NW_C1, NW_E, TGO_B, TGO_C};
use std::collections::BTreeMap;

/// Devices by body, side by side in a band; bands run from the top of the cell down, their
/// right edges aligned, and the reference resistor lies on its side below the last. A body
/// of VSS is the substrate, any other body an NWell tied to that net.
///
/// The order keeps the devices of each high-impedance node above one another: the PMOS
/// mirror over the input pairs and the NMOS mirror under them. The boost band is mirrored
/// about its middle, so that when it is folded there each device stands over its partner.
pub const BANDS: &[&[(&str, &[&str])]] = &[
    &[("VDD", &["MLIM", "MTP"])],
    &[("VDD", &["DRZ", "MBST2", "MBST1", "DRY", "MRY2", "MRX1"])],
    &[("VDD", &["MUP", "MPBC", "DPA", "DPB"])],
    &[
        ("VSS", &["MRXY", "DRX", "MRX2C", "MRX2", "MRY1C", "MRY1", "MSWD", "MTN"]),
        ("cp", &["MSW", "M2P", "M1P"]),
        ("VSS", &["M1N", "M2N"]),
    ],
    &[("VSS", &["MNBC", "DNB", "DNBC", "MNBCC", "DNAC", "DNA", "MDN"])],
    &[("VSS", &["MDNC"])],
    &[("VSS", &["MDNC2"])],
    &[("VDDR", &["MR3", "MR4", "MC1", "MV5", "MS1", "MV1", "MV2"]), ("VSS", &["MC2"])],
    &[("VSS", &["MS2", "MS3", "MR1", "MR2", "MV3", "MV4"])],
];

/// Name of the cell of the reference resistor.
pub const RESISTOR_CELL: &str = "buf_ab_rref";

/// Metal1 added beyond each end of the resistor, so that the drop from the far end can pass
/// the near one.
const HEAD_REACH: [Nm; 2] = [600, 1500];

/// A rectangle turned a quarter counter-clockwise about the origin.
fn turn(r: Rect) -> Rect {
    Rect::new(-r.y1, r.x0, -r.y0, r.x1)
}

/// Activ to Activ between devices of one body, and between bodies.
const DEVICE_GAP: Nm = 1000;
const GROUP_GAP: Nm = 3000;

/// Width of every Metal2, Metal3 and Metal4 line of the routing.
const LINE: Nm = 200;

/// Centre of a cut to the end of the line over it: half the cut and the endcap.
const VIA_END: Nm = 145;

/// Metal2 under a Via1 and Via2 stack, and Metal3 between a Via2 and a Via3: LINE wide and
/// long enough for the minimum area.
const PAD_LENGTH: Nm = 720;

/// Pitch of the Metal3 drops and of the Metal4 spines, and of the Metal2 tracks.
const COLUMN_PITCH: Nm = 450;
const TRACK_PITCH: Nm = 500;

/// Space kept between two lines of one metal that follow each other along a column.
const END_SPACE: Nm = COLUMN_PITCH - LINE;

/// Space around everything a ring holds.
const RING_CLEAR: Nm = 600;

/// From a band's lowest shape to the first track, and from the last track to the next band.
const CHANNEL_CLEAR: Nm = 700;

/// Length of a pin, and the space from the bands' right edge to the pins.
const PIN_LENGTH: Nm = 1000;
const EDGE_CLEAR: Nm = 1500;

/// The input is wired in its own band above the gate bars, on no channel or spine,
/// because its capacitance loads the DAC's top plate.
const QUIET: &str = "INP";

/// From the top of a band's devices to the quiet line, and from a spine to its start.
const QUIET_RISE: Nm = 350;
const QUIET_CLEAR: Nm = 1000;

/// High-impedance nodes, which set the slew and the non-dominant poles. Their spines keep a
/// wider pitch from every other spine.
const NODES: &[&str] = &["dpa", "dnat", "dnbt", "dpb", "ry", "rz", "rx", "cp", "cn"];
const NODE_PITCH: Nm = 3 * COLUMN_PITCH;

fn high_impedance(net: &str) -> bool {
    NODES.contains(&net)
}

/// A place on a net that a Metal3 drop can reach anywhere from `lo` to `hi` along x.
#[derive(Clone, Debug)]
struct Terminal {
    net: String,
    lo: Nm,
    hi: Nm,
    y: Nm,
    /// Metal1 needs a Via1 and a Metal2 pad under the Via2.
    metal1: bool,
}

impl Terminal {
    fn on(net: &str, metal: Rect, metal1: bool) -> Terminal {
        Terminal {
            net: net.to_string(),
            lo: metal.x0 + VIA_END,
            hi: metal.x1 - VIA_END,
            y: metal.centre().y,
            metal1,
        }
    }

    fn shift(&self, dx: Nm, dy: Nm) -> Terminal {
        Terminal { lo: self.lo + dx, hi: self.hi + dx, y: self.y + dy, ..self.clone() }
    }

    /// Lowest y of the Metal2 pad under a drop from Metal1.
    fn pad_bottom(&self) -> Nm {
        if self.metal1 {
            self.y + VIA_END - PAD_LENGTH
        } else {
            self.y
        }
    }
}

/// The Metal2 line of the quiet net above a band, and the stubs down to its gate bars.
#[derive(Clone, Debug)]
struct Quiet {
    y: Nm,
    /// Centre x and lower end of each stub.
    stubs: Vec<(Nm, Nm)>,
}

/// A drawn band and the terminals its drops start from, in its own frame.
struct Band {
    cell: LayoutCell,
    terminals: Vec<Terminal>,
    /// Outer edge of the ring, or of the resistor.
    outline: Rect,
    /// Lowest y of any shape, pads included.
    bottom: Nm,
    top: Nm,
    right: Nm,
    quiet: Option<Quiet>,
}

/// One contact per finger on a poly strip above the row, under a Metal1 bar over the whole
/// Activ, so that a drop can land anywhere along the device.
fn gate_strip(cell: &mut LayoutCell, row: &mos::Row) -> (Rect, Rect) {
    let top_of_diffusions = row.diffusions.iter().map(|d| d.y1).max().expect("a row has diffusions");
    let contact_y = (row.activ.y1 + CNT_E.value).max(top_of_diffusions + M1_B.value);
    let (x0, x1) = (row.channels[0].x0, row.channels[row.channels.len() - 1].x1);
    let strip = Rect::new(x0, contact_y - CNT_D.value, x1, contact_y + CNT_A.value + CNT_D.value);

    // fingers up into the strip
    for channel in &row.channels {
        cell.rect_nm(Layer::GatPoly, channel.x0, row.activ.y0 - mos::END_CAP, channel.x1, strip.y0);
    }
    cell.rect(Layer::GatPoly, strip);

    // contacts and bar
    for channel in &row.channels {
        let x = (channel.centre().x - CNT_A.value / 2) / GRID * GRID;
        cell.rect_nm(Layer::Cont, x, contact_y, x + CNT_A.value, contact_y + CNT_A.value);
    }
    let bar = cell.rect_nm(Layer::Metal1, row.activ.x0, contact_y, row.activ.x1, contact_y + CNT_A.value + 2 * M1_C1.value);
    (bar, strip)
}

/// Draws one device of the size file at x and returns its terminals, its Activ and its strip.
fn device(cell: &mut LayoutCell, sizing: &Sizing, name: &str, x: Nm) -> Result<(Vec<Terminal>, Rect, Rect), String> {
    let size = sizing.get(name);
    let polarity = match size.kind {
        Kind::Nmos => mos::Polarity::N,
        Kind::Pmos => mos::Polarity::P,
        Kind::Rppd => return Err(format!("{name} is a resistor, not a transistor")),
    };
    let [drain_net, gate_net, source_net, _] = nets_of(name)?;
    let row = mos::row(cell, polarity, um(size.w), um(size.l), size.n, x, 0);
    let (bar, strip) = gate_strip(cell, &row);

    // sources on even diffusions to the lowest bus, drains to the upper one; the bus between
    // stays empty to halve the coupling of the two along the row
    let bus_of: Vec<Option<usize>> = (0..row.diffusions.len()).map(|i| Some(if i % 2 == 0 { 2 } else { 0 })).collect();
    let buses = mos::strap_down(cell, &row, &bus_of, 3);
    let x0 = row.diffusions[0].centre().x - via::PAD / 2;
    let x1 = row.diffusions[row.diffusions.len() - 1].centre().x + via::PAD / 2;
    let mut bus = |index: usize| {
        let y = buses[index].y;
        cell.rect_nm(Layer::Metal2, x0, y - mos::BUS / 2, x1, y + mos::BUS / 2)
    };
    let drain = bus(0);
    let source = bus(2);
    cell.label(name, row.activ.centre());

    let terminals = vec![
        Terminal::on(gate_net, bar, true),
        Terminal::on(drain_net, drain, false),
        Terminal::on(source_net, source, false),
    ];
    Ok((terminals, row.activ, strip))
}

/// Label of the dummies, the matched primitives' name for them.
pub use crate::prim::matched::DUMMY;

/// Draws two devices of one size in a row, each its own units of two fingers about a drain
/// so that they share the source diffusion between them, and a dummy finger at each end
/// with its gate on the source. Returns the terminals, the Activ and the highest strip.
fn pair_row(cell: &mut LayoutCell, sizing: &Sizing, names: [&str; 2], x: Nm) -> Result<(Vec<Terminal>, Rect, Rect), String> {
    let size = sizing.get(names[0]);
    let polarity = match size.kind {
        Kind::Nmos => mos::Polarity::N,
        Kind::Pmos => mos::Polarity::P,
        Kind::Rppd => return Err(format!("{} is a resistor, not a transistor", names[0])),
    };
    let nets = [nets_of(names[0])?, nets_of(names[1])?];
    let source = nets[0][2];
    let fingers = size.n as usize;
    let total = 2 * fingers + 2;
    let row = mos::row(cell, polarity, um(size.w), um(size.l), total as u32, x, 0);

    // drains on the odd diffusions inside each device, every other diffusion on the source
    let device_of = |finger: usize| (1..=2 * fingers).contains(&finger).then(|| (finger - 1) / fingers);
    let drain_of = |diffusion: usize| match (device_of(diffusion.saturating_sub(1)), device_of(diffusion)) {
        (Some(a), Some(b)) if a == b && (diffusion - 1 - a * fingers) % 2 == 1 => Some(a),
        _ => None,
    };
    let bus_of: Vec<Option<usize>> = (0..row.diffusions.len()).map(|j| Some(if drain_of(j).is_some() { 0 } else { 2 })).collect();
    let buses = mos::strap_down(cell, &row, &bus_of, 3);

    // each drain bus over its own device, the source bus over the whole row
    let centre = |j: usize| row.diffusions[j].centre().x;
    let mut terminals = Vec::new();
    for (device, name) in names.iter().enumerate() {
        let drains: Vec<usize> = (0..row.diffusions.len()).filter(|&j| drain_of(j) == Some(device)).collect();
        let (first, last) = (drains[0], drains[drains.len() - 1]);
        let y = buses[0].y;
        let bus = cell.rect_nm(Layer::Metal2, centre(first) - PAD_LENGTH / 2, y - mos::BUS / 2, centre(last) + PAD_LENGTH / 2, y + mos::BUS / 2);
        terminals.push(Terminal::on(nets[device][0], bus, false));

        // the strip's bar made as tall as a lone device's, for the Via1 of the drop
        let bar = mos::gate_strip(cell, &row, 1 + device * fingers, (device + 1) * fingers);
        let bar = cell.rect_nm(Layer::Metal1, bar.x0, bar.y0, bar.x1, bar.y0 + CNT_A.value + 2 * M1_C1.value);
        terminals.push(Terminal::on(nets[device][1], bar, true));
        cell.label(name, Point::new((centre(first) + centre(last)) / 2, row.activ.centre().y));
    }
    let y = buses[2].y;
    let bus = cell.rect_nm(Layer::Metal2, centre(0) - via::PAD / 2, y - mos::BUS / 2, centre(total) + via::PAD / 2, y + mos::BUS / 2);
    terminals.push(Terminal::on(source, bus, false));

    // dummies tied to the outer diffusions
    let mut top = Nm::MIN;
    for (finger, diffusion) in [(0, 0), (total - 1, total)] {
        let bar = mos::gate_strip(cell, &row, finger, finger);
        let outer = row.diffusions[diffusion];
        cell.rect_nm(Layer::Metal1, outer.x0, outer.y1, outer.x1, bar.y1);
        cell.rect_nm(Layer::Metal1, outer.x0.min(bar.x0), bar.y0, outer.x1.max(bar.x1), bar.y1);
        cell.label(DUMMY, Point::new(row.channels[finger].centre().x, row.activ.centre().y));
        top = top.max(bar.y0 + CNT_A.value + CNT_D.value);
    }
    Ok((terminals, row.activ, Rect::new(row.activ.x0, row.activ.y1, row.activ.x1, top)))
}

/// Width of a device's row.
fn device_width(sizing: &Sizing, name: &str) -> Nm {
    let size = sizing.get(name);
    let fingers = size.n as Nm;
    2 * mos::DIFFUSION + fingers * um(size.l) + (fingers - 1) * mos::SHARED
}

/// Draws the NWell tie of a group above its oxide, and the NWell.
fn well(cell: &mut LayoutCell, body: &str, activ: Rect, oxide: Rect) -> Terminal {
    let y0 = oxide.y1 + TGO_B.value;
    let tie = cell.rect_nm(Layer::Activ, activ.x0, y0, activ.x1, y0 + guard_ring::WIDTH);
    let offsets = mos::contact_column(tie.width());
    let first = tie.x0 + offsets[0];
    let pitch = CNT_A.value + CNT_B.value;
    cell.place_array(
        guard_ring::CONTACT,
        &format!("TIE_{body}"),
        Point::new(first, tie.y0 + CNT_C.value),
        (offsets.len() as u32, 1),
        (pitch, pitch),
    );
    let metal = cell.rect_nm(
        Layer::Metal1,
        first - M1_C1.value,
        tie.y0 + CNT_C.value - M1_C1.value,
        tie.x0 + offsets[offsets.len() - 1] + CNT_A.value + M1_C1.value,
        tie.y0 + CNT_C.value + CNT_A.value + M1_C1.value,
    );
    cell.rect_nm(Layer::NWell, activ.x0 - NW_C1.value, activ.y0 - NW_C1.value, activ.x1 + NW_C1.value, tie.y1 + NW_E.value);
    Terminal::on(body, metal, true)
}

/// Joins the quiet net's gate bars by Metal2 stubs to one line above the band's devices, at
/// the point of each bar nearest the others.
fn quiet_line(cell: &mut LayoutCell, bars: &[Terminal]) -> Quiet {
    let top = cell.own_extent().expect("a band holds devices").y1;
    let y = top + QUIET_RISE;
    let middle = bars.iter().map(|t| t.lo + t.hi).sum::<Nm>() / (2 * bars.len() as Nm) / GRID * GRID;
    let mut stubs = Vec::new();
    for bar in bars {
        let x = middle.clamp(bar.lo, bar.hi);
        cell.rect(Layer::Via1, Rect::centred(Point::new(x, bar.y), via::CUT, via::CUT));
        cell.rect_nm(Layer::Metal2, x - LINE / 2, bar.y - VIA_END, x + LINE / 2, y + LINE / 2);
        stubs.push((x, bar.y - VIA_END));
    }
    let first = stubs.iter().map(|s| s.0).min().expect("the quiet net has a bar");
    let last = stubs.iter().map(|s| s.0).max().expect("the quiet net has a bar");
    cell.rect_nm(Layer::Metal2, first - LINE / 2, y - LINE / 2, last + LINE / 2, y + LINE / 2);
    Quiet { y, stubs }
}

/// Replaces each column of evenly spaced contacts with one array of the ring's contact cell,
/// which keeps the GDS of a band of wide devices under the view size limit.
fn contact_arrays(cell: &mut LayoutCell) {
    let pitch = CNT_A.value + CNT_B.value;
    let square = |r: &Rect| r.width() == CNT_A.value && r.height() == CNT_A.value;
    let mut columns: BTreeMap<Nm, Vec<Nm>> = BTreeMap::new();
    for shape in cell.shapes.iter().filter(|s| s.layer == Layer::Cont && square(&s.rect)) {
        columns.entry(shape.rect.x0).or_default().push(shape.rect.y0);
    }
    let mut arrayed: Vec<Point> = Vec::new();
    for (x, mut ys) in columns {
        ys.sort();
        let mut start = 0;
        for end in 1..=ys.len() {
            if end < ys.len() && ys[end] - ys[end - 1] == pitch {
                continue;
            }
            let count = end - start;
            if count > 1 {
                let name = format!("CONT_{x}_{}", ys[start]);
                cell.place_array(guard_ring::CONTACT, &name, Point::new(x, ys[start]), (1, count as u32), (pitch, pitch));
                arrayed.extend(ys[start..end].iter().map(|&y| Point::new(x, y)));
            }
            start = end;
        }
    }
    cell.shapes.retain(|s| !(s.layer == Layer::Cont && arrayed.contains(&Point::new(s.rect.x0, s.rect.y0)) && square(&s.rect)));
}

/// Devices of one body side by side, as `BANDS` lists them or as a fold leaves them.
type Group = (&'static str, Vec<&'static str>);

/// The devices of a group in the rows they stand in: a matched pair shares one row, and
/// every other device has its own.
fn units(sizing: &Sizing, names: &[&'static str]) -> Vec<Vec<&'static str>> {
    let mut out = Vec::new();
    let mut at = 0;
    while at < names.len() {
        let pair = names.get(at + 1).map(|next| [names[at], *next]).filter(|p| PAIRS.contains(p) && shares_row(sizing, *p));
        let unit = match pair {
            Some(p) => p.to_vec(),
            None => vec![names[at]],
        };
        at += unit.len();
        out.push(unit);
    }
    out
}

/// Draws one band of device groups inside its own ring.
fn band(sizing: &Sizing, name: &str, groups: &[Group]) -> Result<Band, String> {
    let mut cell = LayoutCell::new(name);
    let mut terminals = Vec::new();
    let mut x = 0;
    for (body, names) in groups {
        for device_name in names {
            let [.., device_body] = nets_of(device_name)?;
            if device_body != *body {
                return Err(format!("{device_name} has its body on {device_body}, not on {body} of its band"));
            }
        }

        let mut activs = Vec::new();
        let mut strips = Vec::new();
        for unit in units(sizing, names) {
            let (own, activ, strip, width) = match unit[..] {
                [a, b] => {
                    let (own, activ, strip) = pair_row(&mut cell, sizing, [a, b], x)?;
                    (own, activ, strip, activ.width())
                }
                _ => {
                    let (own, activ, strip) = device(&mut cell, sizing, unit[0], x)?;
                    (own, activ, strip, device_width(sizing, unit[0]))
                }
            };
            terminals.extend(own);
            activs.push(activ);
            strips.push(strip);
            x += width + DEVICE_GAP;
        }
        x += GROUP_GAP - DEVICE_GAP;

        // thick oxide over the group's devices and strips
        let activ = Rect::bounding(activs.iter()).ok_or(format!("{name} has an empty group"))?;
        let strip_top = strips.iter().map(|s| s.y1).max().expect("a group has strips");
        let oxide = cell.rect_nm(
            Layer::ThickGateOx,
            activ.x0 - TGO_C.value,
            activ.y0 - TGO_C.value,
            activ.x1 + TGO_C.value,
            (activ.y1 + TGO_C.value).max(strip_top + 100),
        );
        if *body != "VSS" {
            terminals.push(well(&mut cell, body, activ, oxide));
        }
    }

    // quiet net's gates to their line
    let (bars, mut terminals): (Vec<Terminal>, Vec<Terminal>) = terminals.into_iter().partition(|t| t.net == QUIET);
    if let Some(t) = bars.iter().find(|t| !t.metal1) {
        return Err(format!("{QUIET} may reach only gates, but {name} has it on a bus at y = {} nm", t.y));
    }
    let quiet = (!bars.is_empty()).then(|| quiet_line(&mut cell, &bars));

    // ring around everything, grounded by a drop from its lower side
    let inner = cell.own_extent().expect("a band holds devices").grow(RING_CLEAR);
    contact_arrays(&mut cell);
    let ring = guard_ring::draw(&mut cell, inner);
    terminals.push(Terminal::on("VSS", ring.sides[0], true));
    let bottom = terminals.iter().map(Terminal::pad_bottom).min().expect("a band has terminals").min(ring.outer.y0);
    Ok(Band {
        cell,
        terminals,
        outline: ring.outer,
        bottom,
        top: ring.outer.y1,
        right: ring.outer.x1,
        quiet,
    })
}

/// A fold adds a ring and a channel to the height, so only a band longer than this many times
/// every band left whole is folded.
const FOLD_RATIO: f64 = 1.25;

/// Which bands to fold, taken from the longest down: each that can be folded and is longer
/// than FOLD_RATIO times the next. The longest band left whole then sets the width.
fn folded(widths: &[Nm], foldable: &[bool]) -> Vec<bool> {
    let mut order: Vec<usize> = (0..widths.len()).collect();
    order.sort_by_key(|&i| (std::cmp::Reverse(widths[i]), i));
    let mut out = vec![false; widths.len()];
    for pair in order.windows(2) {
        let (longest, next) = (pair[0], pair[1]);
        if !foldable[longest] || widths[longest] as f64 <= FOLD_RATIO * widths[next] as f64 {
            break;
        }
        out[longest] = true;
    }
    out
}

/// Cuts a run of `count` units into the fewest rows of consecutive units that fit in `limit`,
/// or in the widest unit where one alone is wider, and of those cuts the one whose widest row
/// is narrowest. `width(a, b)` is the width of a row of units a to b - 1. Returns the end of
/// each row.
fn split(count: usize, limit: Nm, width: impl Fn(usize, usize) -> Nm) -> Vec<usize> {
    let bound = (0..count).map(|i| width(i, i + 1)).fold(limit, Nm::max);

    // every cut into a given number of rows, by the ends of the rows
    fn cuts(start: usize, count: usize, rows: usize, ends: &mut Vec<usize>, each: &mut dyn FnMut(&[usize])) {
        if rows == 1 {
            ends.push(count);
            each(ends);
            ends.pop();
            return;
        }
        for end in start + 1..=count - (rows - 1) {
            ends.push(end);
            cuts(end, count, rows - 1, ends, each);
            ends.pop();
        }
    }

    for rows in 1..=count {
        let mut best: Option<(Nm, Vec<usize>)> = None;
        cuts(0, count, rows, &mut Vec::new(), &mut |ends| {
            let starts = std::iter::once(0).chain(ends.iter().copied());
            let widest = starts.zip(ends).map(|(a, &b)| width(a, b)).max().expect("a cut has rows");
            if widest <= bound && best.as_ref().map_or(true, |(w, _)| widest < *w) {
                best = Some((widest, ends.to_vec()));
            }
        });
        if let Some((_, ends)) = best {
            return ends;
        }
    }
    unreachable!("one unit a row fits the widest unit")
}

/// The groups of a row that holds units a to b - 1 of a band, run backwards when `back`.
fn row_groups(units: &[(usize, Vec<&'static str>)], bodies: &[&'static str], a: usize, b: usize, back: bool) -> Vec<Group> {
    let mut picked: Vec<&(usize, Vec<&'static str>)> = units[a..b].iter().collect();
    if back {
        picked.reverse();
    }
    let mut out: Vec<(usize, Vec<&'static str>)> = Vec::new();
    for (group, names) in picked {
        match out.last_mut() {
            Some((last, devices)) if last == group => devices.extend(names),
            _ => out.push((*group, names.clone())),
        }
    }
    out.into_iter().map(|(group, names)| (bodies[group], names)).collect()
}

/// Draws a band folded into rows that fit in `limit`, from the top down. The last unit's row
/// is at the bottom and each row above runs back over the one below it, so that devices
/// either side of a fold stand one above the other.
fn fold(sizing: &Sizing, index: usize, groups: &[Group], limit: Nm) -> Result<Vec<Band>, String> {
    let name = format!("buf_ab_band{index}");
    let bodies: Vec<&'static str> = groups.iter().map(|g| g.0).collect();
    let units: Vec<(usize, Vec<&'static str>)> = groups
        .iter()
        .enumerate()
        .flat_map(|(g, (_, names))| units(sizing, names).into_iter().map(move |u| (g, u)))
        .collect();

    // width of every run of units
    let count = units.len();
    let mut widths = vec![vec![0; count + 1]; count + 1];
    for a in 0..count {
        for b in a + 1..=count {
            widths[a][b] = band(sizing, &name, &row_groups(&units, &bodies, a, b, false))?.outline.width();
        }
    }
    let ends = split(count, limit, |a, b| widths[a][b]);

    let mut rows = Vec::new();
    let starts = std::iter::once(0).chain(ends.iter().copied());
    for (row, (a, &b)) in starts.zip(&ends).enumerate() {
        let back = (ends.len() - 1 - row) % 2 == 1;
        let letter = (b'a' + row as u8) as char;
        rows.push(band(sizing, &format!("{name}{letter}"), &row_groups(&units, &bodies, a, b, back))?);
    }
    Ok(rows)
}

/// A vertical line that may lie anywhere from `lo` to `hi`, over y0 to y1. A wide column
/// belongs to a high-impedance node.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Column {
    lo: Nm,
    hi: Nm,
    y0: Nm,
    y1: Nm,
    wide: bool,
}

impl Column {
    fn fixed(x: Nm, y0: Nm, y1: Nm) -> Column {
        Column { lo: x, hi: x, y0, y1, wide: false }
    }

    /// Two lines placed at xa and xb would come closer than `pitch` along a common stretch.
    fn within(&self, xa: Nm, other: &Column, xb: Nm, pitch: Nm) -> bool {
        (xa - xb).abs() < pitch && self.y0 < other.y1 + END_SPACE && other.y0 < self.y1 + END_SPACE
    }

    /// Two lines placed at xa and xb would come too close.
    fn clash(&self, xa: Nm, other: &Column, xb: Nm) -> bool {
        self.within(xa, other, xb, COLUMN_PITCH)
    }

    /// A wide line at xa or xb would come nearer the other than NODE_PITCH.
    fn crowds(&self, xa: Nm, other: &Column, xb: Nm) -> bool {
        (self.wide || other.wide) && self.within(xa, other, xb, NODE_PITCH)
    }
}

/// Places each column at an x in its range, clear of the fixed ones and of each other.
///
/// The columns are taken by the end of their range, and each gets the least x in its range
/// that keeps the pitch from those already placed beside it, trying its range's start and a
/// pitch on either side of every placed column. The error gives the index of a column
/// that found no place.
fn columns(items: &[Column], fixed: &[(Nm, Column)]) -> Result<Vec<Nm>, usize> {
    let mut order: Vec<usize> = (0..items.len()).collect();
    order.sort_by_key(|&i| (items[i].hi, items[i].lo));
    let mut placed: Vec<(Nm, Column)> = fixed.to_vec();
    let mut out: Vec<Option<Nm>> = vec![None; items.len()];
    for i in order {
        let c = &items[i];
        let beside: Vec<&(Nm, Column)> = placed.iter().filter(|(_, p)| c.y0 < p.y1 + END_SPACE && p.y0 < c.y1 + END_SPACE).collect();
        let mut candidates = vec![c.lo];
        candidates.extend(beside.iter().flat_map(|(x, _)| [x - COLUMN_PITCH, x + COLUMN_PITCH]));
        let x = candidates
            .into_iter()
            .filter(|x| c.lo <= *x && *x <= c.hi)
            .filter(|x| beside.iter().all(|(p, other)| !c.clash(*x, other, *p)))
            .min()
            .ok_or(i)?;
        out[i] = Some(x);
        placed.push((x, *c));
    }
    Ok(out.into_iter().map(|x| x.expect("every column is placed")).collect())
}

/// Places each column as near as it can to the x it wants, narrow ranges first, which
/// shortens the tracks but can fail where `columns` would not. A wide column keeps
/// NODE_PITCH from the others where its range leaves room for it, and COLUMN_PITCH where not.
fn columns_near(items: &[Column], fixed: &[(Nm, Column)], wanted: &[Nm]) -> Result<Vec<Nm>, usize> {
    let mut order: Vec<usize> = (0..items.len()).collect();
    order.sort_by_key(|&i| (items[i].hi - items[i].lo, items[i].hi));
    let mut placed: Vec<(Nm, Column)> = fixed.to_vec();
    let mut out: Vec<Option<Nm>> = vec![None; items.len()];
    for i in order {
        let c = &items[i];
        let beside: Vec<&(Nm, Column)> = placed.iter().filter(|(_, p)| c.y0 < p.y1 + END_SPACE && p.y0 < c.y1 + END_SPACE).collect();
        let mut candidates = vec![wanted[i].clamp(c.lo, c.hi), c.lo, c.hi];
        candidates.extend(beside.iter().flat_map(|(x, _)| [x - COLUMN_PITCH, x + COLUMN_PITCH, x - NODE_PITCH, x + NODE_PITCH]));
        let x = candidates
            .into_iter()
            .filter(|x| c.lo <= *x && *x <= c.hi)
            .filter(|x| beside.iter().all(|(p, other)| !c.clash(*x, other, *p)))
            .min_by_key(|x| (beside.iter().any(|(p, other)| c.crowds(*x, other, *p)), (x - wanted[i]).abs(), *x))
            .ok_or(i)?;
        out[i] = Some(x);
        placed.push((x, *c));
    }
    Ok(out.into_iter().map(|x| x.expect("every column is placed")).collect())
}

/// Rows of a channel's tracks: spans that do not overlap share a row, first fit in order of
/// their left ends. Returns the row of each span.
fn pack(spans: &[(Nm, Nm)]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..spans.len()).collect();
    order.sort_by_key(|&i| spans[i]);
    let mut ends: Vec<Nm> = Vec::new();
    let mut out = vec![0; spans.len()];
    for i in order {
        let (x0, x1) = spans[i];
        let row = match ends.iter().position(|&end| end + COLUMN_PITCH <= x0) {
            Some(row) => row,
            None => {
                ends.push(Nm::MIN);
                ends.len() - 1
            }
        };
        ends[row] = x1;
        out[i] = row;
    }
    out
}

/// Reach of a track along its channel from the ranges of its terminals, with its end caps
/// and its minimum length.
fn reach(terminals: &[&Terminal]) -> (Nm, Nm) {
    let x0 = terminals.iter().map(|t| t.lo).min().expect("a track has terminals") - VIA_END;
    let x1 = terminals.iter().map(|t| t.hi).max().expect("a track has terminals") + VIA_END;
    (x0, x1.max(x0 + PAD_LENGTH))
}

/// Length of a net's tracks in all with its spine at x. Each channel is given by the
/// greatest left end and the least right end of its terminals, since its track runs from the
/// spine to the nearest point of each terminal.
fn track_length(reaches: &[(Nm, Nm)], x: Nm) -> Nm {
    reaches.iter().map(|&(lo, hi)| x.max(lo) - x.min(hi)).sum()
}

/// The drop of a terminal to its track, as a column.
fn drop_column(t: &Terminal, track: Nm) -> Column {
    Column { lo: t.lo, hi: t.hi, y0: track - VIA_END, y1: t.y + VIA_END, wide: high_impedance(&t.net) }
}

/// The Metal3 pad of a net's spine on a track, as a column.
fn spine_pad(net: &str, x: Nm, track: Nm) -> (Nm, Column) {
    (x, Column { wide: high_impedance(net), ..Column::fixed(x, track - PAD_LENGTH / 2, track + PAD_LENGTH / 2) })
}

/// Draws a Metal2 track from x0 to x1, at least long enough for the minimum area.
fn draw_track(cell: &mut LayoutCell, y: Nm, x0: Nm, x1: Nm) {
    cell.rect_nm(Layer::Metal2, x0, y - LINE / 2, x1.max(x0 + PAD_LENGTH), y + LINE / 2);
}

/// A net's track in one channel.
struct Track {
    net: String,
    y: Nm,
    cuts: Vec<Nm>,
}

/// Every layout cell of buf_ab, buf_ab last.
pub fn layout(sizing: &Sizing, db: &mut LayoutDb) -> Result<(), String> {
    // every transistor in exactly one band
    for (name, _) in NETS {
        let count = BANDS.iter().flat_map(|b| b.iter()).filter(|(_, names)| names.contains(name)).count();
        if count != 1 {
            return Err(format!("{name} stands in {count} bands of buf_ab, not one"));
        }
    }

    // reference resistor, turned a quarter so that its segments run along x and both ends
    // lie at its right
    let resistor = sizing.get("RREF");
    let mut rref = LayoutCell::new(RESISTOR_CELL);
    let drawn = rppd::draw(&mut rref, um(resistor.w), um(resistor.l), resistor.n as usize);
    for shape in &mut rref.shapes {
        shape.rect = turn(shape.rect);
    }
    let ends = [(RESISTOR.0, turn(drawn.first), HEAD_REACH[0]), (RESISTOR.1, turn(drawn.last), HEAD_REACH[1])];
    for (_, head, reach) in &ends {
        rref.rect_nm(Layer::Metal1, head.x0, head.y0, head.x1 + reach, head.y1);
    }
    let rref_extent = rref.own_extent().expect("the resistor has shapes");
    db.add(rref);

    // the resistor in a band of its own below the others
    let mut cell = LayoutCell::new(&format!("buf_ab_band{}", BANDS.len()));
    cell.place(RESISTOR_CELL, "RREF", Point::new(0, 0));
    let terminals: Vec<Terminal> = ends
        .iter()
        .map(|(net, head, reach)| Terminal::on(net, Rect::new(head.x0, head.y0, head.x1 + reach, head.y1), true))
        .collect();
    let resistor_band = Band {
        cell,
        bottom: terminals.iter().map(Terminal::pad_bottom).min().expect("the resistor has ends").min(rref_extent.y0),
        terminals,
        outline: rref_extent,
        top: rref_extent.y1,
        right: rref_extent.x1,
        quiet: None,
    };

    // every band drawn whole, for its width. The input's band and a band of one device are
    // never folded.
    let groups: Vec<Vec<Group>> = BANDS.iter().map(|b| b.iter().map(|(body, names)| (*body, names.to_vec())).collect()).collect();
    let mut wholes = Vec::new();
    let mut widths = Vec::new();
    let mut foldable = Vec::new();
    for (index, band_groups) in groups.iter().enumerate() {
        let whole = band(sizing, &format!("buf_ab_band{index}"), band_groups)?;
        let rows: usize = band_groups.iter().map(|(_, names)| units(sizing, names).len()).sum();
        widths.push(whole.outline.width());
        foldable.push(rows > 1 && whole.quiet.is_none());
        wholes.push(whole);
    }
    widths.push(resistor_band.outline.width());
    foldable.push(false);
    let folds = folded(&widths, &foldable);
    let limit = (0..widths.len()).filter(|&i| !folds[i]).map(|i| widths[i]).max().expect("some band stays whole");

    // bands from the top down, the rows of a fold under one index
    let mut bands = Vec::new();
    let mut fold_of: Vec<Option<usize>> = Vec::new();
    for (index, whole) in wholes.into_iter().enumerate() {
        if folds[index] {
            let rows = fold(sizing, index, &groups[index], limit)?;
            fold_of.extend(rows.iter().map(|_| Some(index)));
            bands.extend(rows);
        } else {
            bands.push(whole);
            fold_of.push(None);
        }
    }
    bands.push(resistor_band);
    fold_of.push(None);
    let quiet_bands: Vec<usize> = (0..bands.len()).filter(|&i| bands[i].quiet.is_some()).collect();
    if quiet_bands.len() != 1 {
        return Err(format!("the gates of {QUIET} lie in {} bands, not one", quiet_bands.len()));
    }

    // right edges aligned, and the rows of a fold aligned at the fold with their widest row
    // at the others' right edge
    let right = bands.iter().map(|b| b.right).max().expect("buf_ab has bands");
    let edge = right + EDGE_CLEAR + PIN_LENGTH;
    let span = |fold: usize| -> Nm {
        (0..bands.len()).filter(|&k| fold_of[k] == Some(fold)).map(|k| bands[k].right - bands[k].outline.x0).max().expect("a fold has rows")
    };
    let shifts: Vec<Nm> = bands
        .iter()
        .zip(&fold_of)
        .map(|(b, fold)| match fold {
            Some(f) => right - span(*f) - b.outline.x0,
            None => right - b.right,
        })
        .collect();
    let left = bands.iter().zip(&shifts).map(|(b, shift)| b.outline.x0 + shift).min().expect("buf_ab has bands");

    // channels of every net, and the nets on more than one
    let mut channels_of: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (index, b) in bands.iter().enumerate() {
        for t in &b.terminals {
            let list = channels_of.entry(t.net.clone()).or_default();
            if !list.contains(&index) {
                list.push(index);
            }
        }
    }
    for port in PORTS {
        if *port != QUIET && !channels_of.contains_key(*port) {
            return Err(format!("port {port} of buf_ab reaches no device"));
        }
    }
    let spine_nets: Vec<String> = channels_of.iter().filter(|(_, c)| c.len() > 1).map(|(n, _)| n.clone()).collect();

    // the channel whose track carries each port out to the edge: the one reaching furthest right
    let mut pin_channel: BTreeMap<String, usize> = BTreeMap::new();
    for port in PORTS.iter().filter(|p| **p != QUIET) {
        let best = channels_of[*port]
            .iter()
            .max_by_key(|&&k| bands[k].terminals.iter().filter(|t| t.net == *port).map(|t| t.hi + shifts[k]).max())
            .expect("a port has a channel");
        pin_channel.insert(port.to_string(), *best);
    }

    // rows of each channel: local tracks packed nearest the band, spine tracks below them
    let mut rows_of: Vec<BTreeMap<String, usize>> = Vec::new();
    for (index, b) in bands.iter().enumerate() {
        let mut nets: Vec<String> = Vec::new();
        for t in &b.terminals {
            if !nets.contains(&t.net) {
                nets.push(t.net.clone());
            }
        }
        let (spined, local): (Vec<String>, Vec<String>) = nets.into_iter().partition(|n| spine_nets.contains(n));
        let spans: Vec<(Nm, Nm)> = local
            .iter()
            .map(|net| {
                let own: Vec<&Terminal> = b.terminals.iter().filter(|t| t.net == *net).collect();
                let (x0, x1) = reach(&own);
                let x1 = if pin_channel.get(net) == Some(&index) { edge - shifts[index] } else { x1 };
                (x0, x1)
            })
            .collect();
        let packed = pack(&spans);
        let local_rows = packed.iter().max().map_or(0, |r| r + 1);
        let mut rows: BTreeMap<String, usize> = local.into_iter().zip(packed).collect();
        for (i, net) in spined.into_iter().enumerate() {
            rows.insert(net, local_rows + i);
        }
        rows_of.push(rows);
    }

    // bands from the top down, each with its channel below
    let mut top = LayoutCell::new("buf_ab");
    let mut y = 0;
    let mut tracks: Vec<Vec<Track>> = Vec::new();
    let mut terminals: Vec<Vec<Terminal>> = Vec::new();
    let mut quiet: Option<Quiet> = None;
    let mut bands_drawn = Vec::new();
    for (index, b) in bands.into_iter().enumerate() {
        let origin = Point::new(shifts[index], y - b.top);
        let first_track = origin.y + b.bottom - CHANNEL_CLEAR;
        let rows = &rows_of[index];
        tracks.push(
            rows.iter()
                .map(|(net, row)| Track { net: net.clone(), y: first_track - *row as Nm * TRACK_PITCH, cuts: Vec::new() })
                .collect(),
        );
        let last_row = rows.values().max().copied().unwrap_or(0) as Nm;
        y = first_track - last_row * TRACK_PITCH - CHANNEL_CLEAR;
        terminals.push(b.terminals.iter().map(|t| t.shift(origin.x, origin.y)).collect());
        if let Some(q) = &b.quiet {
            quiet = Some(Quiet {
                y: q.y + origin.y,
                stubs: q.stubs.iter().map(|(x, low)| (x + origin.x, low + origin.y)).collect(),
            });
        }
        top.place(&b.cell.name, &format!("B{index}"), origin);
        bands_drawn.push(b.cell);
    }
    let names: Vec<String> = bands_drawn.iter().map(|c| c.name.clone()).collect();
    for cell in bands_drawn {
        db.add(cell);
    }
    let quiet = quiet.expect("one band holds the quiet net");
    let quiet_start = quiet.stubs.iter().map(|s| s.0).min().expect("the quiet net has a stub");
    let quiet_fixed: Vec<(Nm, Column)> = quiet.stubs.iter().map(|&(x, low)| (x, Column::fixed(x, low, quiet.y + LINE / 2))).collect();

    let track_y = |tracks: &[Vec<Track>], k: usize, net: &str| tracks[k].iter().find(|t| t.net == net).map(|t| t.y);
    let drops = |k: usize, tracks: &[Vec<Track>]| -> Vec<Column> {
        terminals[k]
            .iter()
            .map(|t| drop_column(t, track_y(tracks, k, &t.net).expect("every net of a channel has a track")))
            .collect()
    };

    // spines on Metal4 near the middle of their nets' terminals, clear of each other, of
    // the quiet line, and of the drops of every channel they land on
    let mut fixed: Vec<Vec<(Nm, Column)>> = vec![quiet_fixed; tracks.len()];
    let mut spines: Vec<(String, Nm, Nm, Nm)> = Vec::new();
    let mut order = spine_nets.clone();
    order.sort_by_key(|n| std::cmp::Reverse(channels_of[n].len()));
    for net in &order {
        let channels = &channels_of[net];
        let ys: Vec<Nm> = channels.iter().map(|&k| track_y(&tracks, k, net).expect("spine net has tracks")).collect();
        let (low, high) = (*ys.iter().min().expect("a spine has tracks"), *ys.iter().max().expect("a spine has tracks"));
        let mut middles: Vec<Nm> = channels
            .iter()
            .flat_map(|&k| terminals[k].iter().filter(|t| t.net == *net).map(|t| (t.lo + t.hi) / 2))
            .collect();
        middles.sort();
        let reaches: Vec<(Nm, Nm)> = channels
            .iter()
            .map(|&k| {
                let own = terminals[k].iter().filter(|t| t.net == *net);
                (own.clone().map(|t| t.lo).max().expect("a channel has terminals"), own.map(|t| t.hi).min().expect("a channel has terminals"))
            })
            .collect();
        let target = middles[middles.len() / 2] / GRID * GRID;
        let crosses_quiet = low - VIA_END < quiet.y + LINE && quiet.y - LINE < high + VIA_END;
        let fits = |x: Nm| -> bool {
            if x < left || x > right {
                return false;
            }
            if crosses_quiet && x + COLUMN_PITCH > quiet_start - QUIET_CLEAR {
                return false;
            }
            let clear_of_spines = spines.iter().all(|(other, sx, slow, shigh)| {
                let pitch = if high_impedance(net) || high_impedance(other) { NODE_PITCH } else { COLUMN_PITCH };
                (sx - x).abs() >= pitch || low > shigh + END_SPACE + VIA_END || *slow > high + END_SPACE + VIA_END
            });
            clear_of_spines
                && channels.iter().zip(&ys).all(|(&k, &ty)| {
                    let mut with = fixed[k].clone();
                    with.push(spine_pad(net, x, ty));
                    columns(&drops(k, &tracks), &with).is_ok()
                })
        };
        // shortest tracks first, and of equal ones the nearest the target
        let step = 5 * GRID;
        let mut candidates: Vec<Nm> = (0..4000).flat_map(|i| [target + i * step, target - (i + 1) * step]).collect();
        candidates.sort_by_key(|&x| track_length(&reaches, x));
        let x = candidates
            .into_iter()
            .find(|&x| fits(x))
            .ok_or(format!("no place for the spine of {net} near x = {target} nm"))?;
        for (&k, &ty) in channels.iter().zip(&ys) {
            fixed[k].push(spine_pad(net, x, ty));
        }
        spines.push((net.clone(), x, low, high));
    }

    // drops of each band to its tracks, and the spines' stacks on them
    for (k, band_tracks) in tracks.iter_mut().enumerate() {
        let mut route = LayoutCell::new(&format!("buf_ab_route{k}"));
        let items: Vec<Column> = terminals[k]
            .iter()
            .map(|t| drop_column(t, band_tracks.iter().find(|r| r.net == t.net).expect("net has a track").y))
            .collect();
        let wanted: Vec<Nm> = terminals[k]
            .iter()
            .map(|t| match spines.iter().find(|(net, ..)| *net == t.net) {
                Some((_, x, ..)) => *x,
                None => {
                    let mut middles: Vec<Nm> = terminals[k].iter().filter(|o| o.net == t.net).map(|o| (o.lo + o.hi) / 2).collect();
                    middles.sort();
                    middles[middles.len() / 2]
                }
            })
            .collect();
        let xs = columns_near(&items, &fixed[k], &wanted).or_else(|_| columns(&items, &fixed[k])).map_err(|i| {
            let t = &terminals[k][i];
            format!("{} has no column for the drop of {} between {} and {} nm", names[k], t.net, t.lo, t.hi)
        })?;
        for (t, &x) in terminals[k].iter().zip(&xs) {
            let at = Point::new(x, t.y);
            if t.metal1 {
                route.rect(Layer::Via1, Rect::centred(at, via::CUT, via::CUT));
                route.rect_nm(Layer::Metal2, x - LINE / 2, t.pad_bottom(), x + LINE / 2, t.y + VIA_END);
            }
            via::cut(&mut route, 2, at);
            let track = band_tracks.iter_mut().find(|r| r.net == t.net).expect("net has a track");
            route.rect_nm(Layer::Metal3, x - LINE / 2, track.y - VIA_END, x + LINE / 2, t.y + VIA_END);
            via::cut(&mut route, 2, Point::new(x, track.y));
            track.cuts.push(x);
        }
        for (net, x, ..) in &spines {
            if let Some(track) = band_tracks.iter_mut().find(|r| r.net == *net) {
                let at = Point::new(*x, track.y);
                via::cut(&mut route, 2, at);
                via::cut(&mut route, 3, at);
                route.rect(Layer::Metal3, Rect::centred(at, LINE, PAD_LENGTH));
                track.cuts.push(*x);
            }
        }
        for track in band_tracks.iter() {
            let x0 = track.cuts.iter().min().expect("a track has cuts") - VIA_END;
            let mut x1 = track.cuts.iter().max().expect("a track has cuts") + VIA_END;
            if pin_channel.get(&track.net) == Some(&k) {
                x1 = edge;
            }
            draw_track(&mut route, track.y, x0, x1);
        }
        let name = route.name.clone();
        db.add(route);
        top.place(&name, &format!("R{k}"), Point::new(0, 0));
    }

    // spines
    for (_, x, low, high) in &spines {
        top.rect_nm(Layer::Metal4, x - LINE / 2, low - VIA_END, x + LINE / 2, high + VIA_END);
    }

    // quiet line out to the edge, and the pins at the right ends of their tracks
    let quiet_end = quiet.stubs.iter().map(|s| s.0).max().expect("the quiet net has a stub");
    top.rect_nm(Layer::Metal2, quiet_end - LINE / 2, quiet.y - LINE / 2, edge, quiet.y + LINE / 2);
    for port in PORTS {
        let y = match pin_channel.get(*port) {
            Some(&k) => track_y(&tracks, k, port).expect("a port has a track"),
            None => quiet.y,
        };
        let (direction, usage) = match *port {
            "INP" | "INM" => (Direction::Input, Use::Analog),
            "OUT" => (Direction::Output, Use::Analog),
            "VSS" => (Direction::Inout, Use::Ground),
            _ => (Direction::Inout, Use::Power),
        };
        top.pin(port, Layer::Metal2, Rect::new(edge - PIN_LENGTH, y - LINE / 2, edge, y + LINE / 2), direction, usage);
    }

    db.add(top);
    db.normalise("buf_ab");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn free(lo: Nm, hi: Nm) -> Column {
        Column { lo, hi, y0: 0, y1: 1000, wide: false }
    }

    #[test]
    fn columns_keep_their_pitch_inside_their_ranges() {
        let items = vec![free(0, 2000), free(0, 400), free(450, 450), free(1000, 5000)];
        let xs = columns(&items, &[]).unwrap();
        println!("columns: {xs:?}");
        for (c, x) in items.iter().zip(&xs) {
            assert!(c.lo <= *x && *x <= c.hi);
        }
        let mut sorted = xs.clone();
        sorted.sort();
        assert!(sorted.windows(2).all(|p| p[1] - p[0] >= COLUMN_PITCH));
    }

    #[test]
    fn columns_refuse_a_crowded_range() {
        let result = columns(&[free(0, 400), free(0, 400)], &[]);
        println!("{result:?}");
        assert_eq!(result, Err(1));
    }

    #[test]
    fn columns_keep_clear_of_fixed_ones_only_where_they_meet_along_y() {
        let fixed = [(500, Column::fixed(500, 0, 1000))];
        let xs = columns(&[free(300, 2000)], &fixed).unwrap();
        println!("beside a fixed column: {xs:?}");
        assert_eq!(xs, vec![950]);
        let above = Column { lo: 300, hi: 2000, y0: 1000 + END_SPACE, y1: 3000, wide: false };
        assert_eq!(columns(&[above], &fixed).unwrap(), vec![300]);
        let touching = Column { y0: 1000 + END_SPACE - 5, ..above };
        assert_eq!(columns(&[touching], &fixed).unwrap(), vec![950]);
    }

    #[test]
    fn columns_come_near_what_they_want() {
        let items = vec![free(0, 5000), free(0, 5000), free(2000, 2100)];
        let xs = columns_near(&items, &[], &[3000, 3000, 3000]).unwrap();
        println!("wanted at 3000: {xs:?}");
        assert_eq!(xs[2], 2100);
        let mut others = vec![xs[0], xs[1]];
        others.sort();
        assert_eq!(others, vec![2550, 3000]);
    }

    #[test]
    fn contact_columns_become_arrays() {
        let pitch = CNT_A.value + CNT_B.value;
        let mut cell = LayoutCell::new("c");
        for y in [0, pitch, 2 * pitch, 5 * pitch] {
            cell.rect_nm(Layer::Cont, 100, y, 100 + CNT_A.value, y + CNT_A.value);
        }
        cell.rect_nm(Layer::Cont, 900, 0, 900 + CNT_A.value, CNT_A.value);
        contact_arrays(&mut cell);
        let single: Vec<Rect> = cell.shapes_on(Layer::Cont).copied().collect();
        let arrays: Vec<(Point, u32, u32)> = cell.instances.iter().map(|i| (i.origin, i.columns, i.rows)).collect();
        println!("single contacts {single:?}, arrays {arrays:?}");
        assert_eq!(arrays, vec![(Point::new(100, 0), 1, 3)]);
        assert_eq!(single.len(), 2);
    }

    #[test]
    fn only_a_band_past_the_ratio_folds() {
        let both = [true, true];
        let at = folded(&[100_000, 80_000], &both);
        let past = folded(&[100_005, 80_000], &both);
        let swapped = folded(&[80_000, 100_005], &both);
        println!("at the ratio {at:?}, one step past {past:?}, in the other order {swapped:?}");
        assert_eq!(at, vec![false, false]);
        assert_eq!(past, vec![true, false]);
        assert_eq!(swapped, vec![false, true]);
    }

    #[test]
    fn folds_stop_at_a_band_that_cannot_fold() {
        let stopped = folded(&[300_000, 200_000, 100_000], &[false, true, true]);
        let chained = folded(&[300_000, 200_000, 100_000], &[true, true, true]);
        println!("longest fixed {stopped:?}, all foldable {chained:?}");
        assert_eq!(stopped, vec![false, false, false]);
        assert_eq!(chained, vec![true, true, false]);
    }

    /// Width of a row of units of the given widths, 1000 nm apart.
    fn row_width(units: &[Nm]) -> impl Fn(usize, usize) -> Nm + '_ {
        move |a, b| units[a..b].iter().sum::<Nm>() + 1000 * (b - a - 1) as Nm
    }

    #[test]
    fn split_takes_the_fewest_rows_then_the_narrowest() {
        let boost = [20_000, 40_000, 40_000, 20_000, 3_000, 3_000];
        let ends = split(boost.len(), 81_000, row_width(&boost));
        println!("boost band in 81 um: rows end at {ends:?}");
        assert_eq!(ends, vec![2, 6]);

        let even = [10_000; 4];
        let ends = split(even.len(), 31_000, row_width(&even));
        println!("four equal units in 31 um: rows end at {ends:?}");
        assert_eq!(ends, vec![2, 4]);
        assert_eq!(split(even.len(), 43_000, row_width(&even)), vec![4]);
        assert_eq!(split(even.len(), 42_999, row_width(&even)), vec![2, 4]);
    }

    #[test]
    fn split_lets_a_unit_wider_than_the_limit_stand_alone() {
        let units = [50_000, 90_000, 50_000];
        let ends = split(units.len(), 60_000, row_width(&units));
        println!("a 90 um unit in 60 um: rows end at {ends:?}");
        assert_eq!(ends, vec![1, 2, 3]);
        let units = [20_000, 90_000, 20_000, 30_000];
        assert_eq!(split(units.len(), 60_000, row_width(&units)), vec![1, 2, 4]);
    }

    #[test]
    fn a_row_that_runs_back_keeps_its_groups_together() {
        let units = vec![(0, vec!["A"]), (0, vec!["B"]), (1, vec!["C", "D"]), (2, vec!["E"])];
        let bodies = ["VDD", "VSS", "VDD"];
        let forward = row_groups(&units, &bodies, 1, 4, false);
        let back = row_groups(&units, &bodies, 0, 3, true);
        println!("forward {forward:?}, back {back:?}");
        assert_eq!(forward, vec![("VDD", vec!["B"]), ("VSS", vec!["C", "D"]), ("VDD", vec!["E"])]);
        assert_eq!(back, vec![("VSS", vec!["C", "D"]), ("VDD", vec!["B", "A"])]);
    }

    #[test]
    fn track_length_runs_from_the_spine_to_the_nearest_point() {
        let reaches = [(0, 1000), (5000, 4000)];
        for (x, length) in [(500, 4500), (1000, 4000), (4000, 4000), (4500, 4500), (6000, 7000), (-1000, 7000)] {
            println!("spine at {x}: {} nm of track", track_length(&reaches, x));
            assert_eq!(track_length(&reaches, x), length);
        }
    }

    #[test]
    fn a_wide_column_keeps_the_node_pitch_where_it_has_room() {
        let fixed = [(0, Column::fixed(0, 0, 1000))];
        let roomy = Column { wide: true, ..free(0, 5000) };
        let tight = Column { wide: true, ..free(0, 1000) };
        let plain = free(0, 5000);
        let xs: Vec<Nm> = [roomy, tight, plain].iter().map(|c| columns_near(&[*c], &fixed, &[0]).unwrap()[0]).collect();
        println!("wide with room {}, wide in 1 um {}, plain {}", xs[0], xs[1], xs[2]);
        assert_eq!(xs, vec![NODE_PITCH, COLUMN_PITCH, COLUMN_PITCH]);
        let beside_wide = [(0, Column { wide: true, ..Column::fixed(0, 0, 1000) })];
        assert_eq!(columns_near(&[plain], &beside_wide, &[0]).unwrap(), vec![NODE_PITCH]);
    }

    #[test]
    fn tracks_share_a_row_only_when_apart() {
        let spans = [(0, 1000), (1000 + COLUMN_PITCH, 3000), (500, 2000), (3000 + COLUMN_PITCH - 5, 4000)];
        let rows = pack(&spans);
        println!("rows: {rows:?}");
        assert_eq!(rows, vec![0, 0, 1, 1]);
    }
}
