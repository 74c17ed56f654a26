//! Buffer layout

use crate::blocks::buf_ab::{NETS, PORTS, RESISTOR};
use crate::geom::{um, Nm, Point, Rect};
use crate::layout::{Direction, LayoutCell, LayoutDb, Use};
use crate::prim::{guard_ring, mos, rppd, via};
use crate::sizing::{Kind, Sizing};
use crate::tech::{Layer, CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, GRID, M1_B, M1_C1, NW_C1, NW_E, TGO_B, TGO_C};
use std::collections::BTreeMap;

/// Devices by body, side by side in a band; bands run from the top of the cell down, and
/// the reference resistor stands beside the first. A body of VSS is the substrate, any
/// other body an NWell tied to that net.
pub const BANDS: &[&[(&str, &[&str])]] = &[
    &[("VSS", &["MS2", "MC2"])],
    &[("VDD", &["MLIM", "MTP"])],
    &[("VDD", &["MBST1", "MBST2", "DRY", "DRZ"])],
    &[("VDD", &["DPB", "MPBC", "MRX1", "MRY2", "DPA", "MUP"])],
    &[
        ("VDDR", &["MR3", "MR4", "MC1", "MV5", "MS1", "MV1", "MV2"]),
        ("cp", &["MSW", "M1P", "M2P"]),
    ],
    &[(
        "VSS",
        &[
            "MRX2C", "MRX2", "DRX", "MRY1C", "MRY1", "MRXY", "MSWD", "MTN", "DNAC", "DNA", "DNBC", "DNB", "MNBCC",
            "MNBC", "M1N", "M2N",
        ],
    )],
    &[("VSS", &["MDNC", "MDN"])],
    &[("VSS", &["MDNC2"])],
    &[("VSS", &["MR1", "MR2", "MS3", "MV3", "MV4"])],
];

/// Name of the cell of the reference resistor.
pub const RESISTOR_CELL: &str = "buf_ab_rref";

/// Activ to Activ between devices of one body, and between bodies.
const DEVICE_GAP: Nm = 1000;
const GROUP_GAP: Nm = 3000;

/// Width of every Metal2 and Metal3 line of the routing.
const LINE: Nm = 200;

/// Centre of a cut to the end of the line over it: half the cut and the endcap.
const VIA_END: Nm = 145;

/// Metal2 under a Via1 and Via2 stack: LINE wide and long enough for M2.d.
const PAD_LENGTH: Nm = 720;

/// Pitch of the Metal3 drops in a band and of the spines, and of the Metal2 tracks.
const COLUMN_PITCH: Nm = 450;
const TRACK_PITCH: Nm = 500;

/// Space around everything a ring holds.
const RING_CLEAR: Nm = 600;

/// From a band's lowest shape to the first track, and from the last track to the next band.
const CHANNEL_CLEAR: Nm = 700;

/// Metal1 bar over a gate strip.
const BAR_HEIGHT: Nm = 250;
const BAR_MIN: Nm = 600;

/// Length of a pin from the right edge.
const PIN_LENGTH: Nm = 1000;

/// The input's tracks, spine and pin keep an empty place on each side, because its
/// capacitance loads the DAC's top plate.
const QUIET: &str = "INP";

/// Places of a route along its channel or the spines, with one left empty on each side of
/// the quiet net.
fn slots(nets: &[String]) -> Vec<Nm> {
    let mut at = 0;
    let mut out = Vec::new();
    for (i, net) in nets.iter().enumerate() {
        let quiet = net == QUIET || (i > 0 && nets[i - 1] == QUIET);
        if quiet && i > 0 {
            at += 1;
        }
        out.push(at);
        at += 1;
    }
    out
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
}

/// A drawn band and the terminals its drops start from, in its own frame.
struct Band {
    cell: LayoutCell,
    terminals: Vec<Terminal>,
    ring: Rect,
    /// Lowest y of any shape, pads included.
    bottom: Nm,
    top: Nm,
    right: Nm,
}

fn nets_of(name: &str) -> Result<[&'static str; 4], String> {
    NETS.iter()
        .find(|(n, _)| *n == name)
        .map(|(_, nets)| *nets)
        .ok_or(format!("buf_ab has no device {name}"))
}

/// One contact per finger on a poly strip above the row, under a Metal1 bar that a Via1 can land on.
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
    let mut first = Nm::MAX;
    let mut last = Nm::MIN;
    for channel in &row.channels {
        let x = (channel.centre().x - CNT_A.value / 2) / GRID * GRID;
        cell.rect_nm(Layer::Cont, x, contact_y, x + CNT_A.value, contact_y + CNT_A.value);
        first = first.min(x);
        last = last.max(x + CNT_A.value);
    }
    let centre = (x0 + x1) / 2 / GRID * GRID;
    let bar = cell.rect_nm(
        Layer::Metal1,
        (first - M1_C1.value).min(centre - BAR_MIN / 2),
        contact_y,
        (last + M1_C1.value).max(centre + BAR_MIN / 2),
        contact_y + BAR_HEIGHT,
    );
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

    // sources on even diffusions to the lower bus, drains to the upper one
    let bus_of: Vec<Option<usize>> = (0..row.diffusions.len()).map(|i| Some(if i % 2 == 0 { 1 } else { 0 })).collect();
    let buses = mos::strap_down(cell, &row, &bus_of, 2);
    let x0 = row.diffusions[0].centre().x - via::PAD / 2;
    let x1 = row.diffusions[row.diffusions.len() - 1].centre().x + via::PAD / 2;
    let mut bus = |index: usize| {
        let y = buses[index].y;
        cell.rect_nm(Layer::Metal2, x0, y - mos::BUS / 2, x1, y + mos::BUS / 2)
    };
    let drain = bus(0);
    let source = bus(1);
    cell.label(name, row.activ.centre());

    let terminals = vec![
        Terminal::on(gate_net, bar, true),
        Terminal::on(drain_net, drain, false),
        Terminal::on(source_net, source, false),
    ];
    Ok((terminals, row.activ, strip))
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

/// Draws one band of device groups inside its own ring.
fn band(sizing: &Sizing, index: usize, groups: &[(&str, &[&str])]) -> Result<Band, String> {
    let mut cell = LayoutCell::new(&format!("buf_ab_band{index}"));
    let mut terminals = Vec::new();
    let mut x = 0;
    for (body, names) in groups {
        let mut activs = Vec::new();
        let mut strips = Vec::new();
        for name in *names {
            let (own, activ, strip) = device(&mut cell, sizing, name, x)?;
            let [.., device_body] = nets_of(name)?;
            if device_body != *body {
                return Err(format!("{name} has its body on {device_body}, not on {body} of its band"));
            }
            terminals.extend(own);
            activs.push(activ);
            strips.push(strip);
            x += device_width(sizing, name) + DEVICE_GAP;
        }
        x += GROUP_GAP - DEVICE_GAP;

        // thick oxide over the group's devices and strips
        let activ = Rect::bounding(activs.iter()).ok_or(format!("band {index} has an empty group"))?;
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

    // ring around everything, grounded by a drop from its lower side
    let inner = cell.own_extent().expect("a band holds devices").grow(RING_CLEAR);
    let ring = guard_ring::draw(&mut cell, inner);
    terminals.push(Terminal::on("VSS", ring.sides[0], true));
    Ok(Band {
        cell,
        terminals,
        ring: ring.outer,
        bottom: ring.outer.y0 - PAD_LENGTH / 2,
        top: ring.outer.y1,
        right: ring.outer.x1,
    })
}

/// Places the drops of a band's terminals along x, no two closer than the column pitch.
///
/// The terminals are taken by the end of their range, and each gets the least x in its range
/// that keeps the pitch from those already placed, trying its range's start and a pitch on
/// either side of every placed drop.
fn columns(terminals: &[Terminal]) -> Result<Vec<Nm>, String> {
    let mut order: Vec<usize> = (0..terminals.len()).collect();
    order.sort_by_key(|&i| (terminals[i].hi, terminals[i].lo));
    let mut placed: Vec<Option<Nm>> = vec![None; terminals.len()];
    let mut taken: Vec<Nm> = Vec::new();
    for i in order {
        let t = &terminals[i];
        let mut candidates: Vec<Nm> = vec![t.lo];
        candidates.extend(taken.iter().flat_map(|p| [p - COLUMN_PITCH, p + COLUMN_PITCH]));
        let x = candidates
            .into_iter()
            .filter(|x| t.lo <= *x && *x <= t.hi)
            .filter(|x| taken.iter().all(|p| (p - x).abs() >= COLUMN_PITCH))
            .min()
            .ok_or(format!("no column for the drop of {} between {} and {} nm", t.net, t.lo, t.hi))?;
        placed[i] = Some(x);
        taken.push(x);
    }
    Ok(placed.into_iter().map(|x| x.expect("every terminal is placed")).collect())
}

/// A Metal2 track of a channel and the x of every cut on it.
struct Track {
    net: String,
    y: Nm,
    cuts: Vec<Nm>,
}

/// Draws a band's drops and its channel's tracks in their own cell, in the frame of the top.
fn channel(index: usize, terminals: &[Terminal], top: Nm) -> Result<(LayoutCell, Vec<Track>, Nm), String> {
    let mut cell = LayoutCell::new(&format!("buf_ab_route{index}"));
    let xs = columns(terminals)?;
    let mut nets: Vec<String> = Vec::new();
    for t in terminals {
        if !nets.contains(&t.net) {
            nets.push(t.net.clone());
        }
    }
    let mut tracks: Vec<Track> = nets
        .iter()
        .zip(slots(&nets))
        .map(|(net, slot)| Track { net: net.clone(), y: top - slot * TRACK_PITCH, cuts: Vec::new() })
        .collect();
    for (t, &x) in terminals.iter().zip(&xs) {
        let at = Point::new(x, t.y);
        if t.metal1 {
            cell.rect(Layer::Via1, Rect::centred(at, via::CUT, via::CUT));
            cell.rect(Layer::Metal2, Rect::centred(at, LINE, PAD_LENGTH));
        }
        via::cut(&mut cell, 2, at);
        let track = tracks.iter_mut().find(|k| k.net == t.net).expect("every net has a track");
        cell.rect_nm(Layer::Metal3, x - LINE / 2, track.y - VIA_END, x + LINE / 2, t.y + VIA_END);
        via::cut(&mut cell, 2, Point::new(x, track.y));
        track.cuts.push(x);
    }
    let bottom = tracks.iter().map(|t| t.y).min().expect("a band has terminals");
    Ok((cell, tracks, bottom))
}

/// Draws a track from its first cut to its last, at least long enough for M2.d.
fn draw_track(cell: &mut LayoutCell, y: Nm, cuts: &[Nm]) {
    let x0 = cuts.iter().min().expect("a track has cuts") - VIA_END;
    let x1 = (cuts.iter().max().expect("a track has cuts") + VIA_END).max(x0 + PAD_LENGTH);
    cell.rect_nm(Layer::Metal2, x0, y - LINE / 2, x1, y + LINE / 2);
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

    // reference resistor
    let resistor = sizing.get("RREF");
    let mut rref = LayoutCell::new(RESISTOR_CELL);
    let drawn = rppd::draw(&mut rref, um(resistor.w), um(resistor.l), resistor.n as usize);
    let rref_extent = rref.own_extent().expect("the resistor has shapes");
    db.add(rref);

    // bands, then their channels below them
    let mut top = LayoutCell::new("buf_ab");
    let mut y = 0;
    let mut all_tracks: Vec<(usize, Track)> = Vec::new();
    let mut band_spans: Vec<(Nm, Nm)> = Vec::new();
    let mut right: Nm = 0;
    for (index, groups) in BANDS.iter().enumerate() {
        let mut b = band(sizing, index, groups)?;
        let mut bottom = b.bottom;
        let mut band_top = b.top;

        // the resistor beside the first band, its lower heads level with the ring
        if index == 0 {
            let at = Point::new(b.right + 2000, b.ring.y0 - rref_extent.y0);
            b.cell.place(RESISTOR_CELL, "RREF", at);
            let first = drawn.first.shift(at.x, at.y);
            let last = drawn.last.shift(at.x, at.y);
            b.terminals.push(Terminal::on(RESISTOR.0, first, true));
            b.terminals.push(Terminal::on(RESISTOR.1, last, true));
            bottom = bottom.min(first.centre().y - PAD_LENGTH / 2);
            band_top = band_top.max(at.y + rref_extent.y1);
            b.right = at.x + rref_extent.x1;
        }
        right = right.max(b.right);

        // place the band with its top at y
        let origin = y - band_top;
        let name = b.cell.name.clone();
        db.add(b.cell);
        top.place(&name, &format!("B{index}"), Point::new(0, origin));
        let terminals: Vec<Terminal> = b
            .terminals
            .into_iter()
            .map(|t| Terminal { y: t.y + origin, ..t })
            .collect();
        band_spans.push((origin + bottom, y));
        let (route, tracks, last) = channel(index, &terminals, origin + bottom - CHANNEL_CLEAR)?;
        let route_name = route.name.clone();
        db.add(route);
        top.place(&route_name, &format!("R{index}"), Point::new(0, 0));
        all_tracks.extend(tracks.into_iter().map(|t| (index, t)));
        y = last - CHANNEL_CLEAR;
    }

    // spines for nets on more than one channel and for the ports, inputs nearest
    let mut channels_of: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (index, t) in &all_tracks {
        channels_of.entry(t.net.clone()).or_default().push(*index);
    }
    let mut spine_nets: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
    for (net, channels) in &channels_of {
        if channels.len() > 1 && !spine_nets.contains(net) {
            spine_nets.push(net.clone());
        }
    }
    for port in PORTS {
        if !channels_of.contains_key(*port) {
            return Err(format!("port {port} of buf_ab reaches no device"));
        }
    }
    let first_spine = right + 1500;
    let places = slots(&spine_nets);
    let spine_x: BTreeMap<String, Nm> = spine_nets
        .iter()
        .zip(&places)
        .map(|(net, place)| (net.clone(), first_spine + place * COLUMN_PITCH))
        .collect();
    let edge = first_spine + (places[places.len() - 1] + 1) * COLUMN_PITCH + PIN_LENGTH;

    // tracks, each to its spine if it has one
    let mut spans: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
    for (_, t) in &all_tracks {
        let mut cuts = t.cuts.clone();
        if let Some(&x) = spine_x.get(&t.net) {
            cuts.push(x);
            via::cut(&mut top, 2, Point::new(x, t.y));
            let span = spans.entry(t.net.clone()).or_insert((t.y, t.y));
            *span = (span.0.min(t.y), span.1.max(t.y));
        }
        draw_track(&mut top, t.y, &cuts);
    }

    // ports on Metal2 at the right edge, each level with the band above its highest track
    let mut slots: BTreeMap<usize, Nm> = BTreeMap::new();
    for port in PORTS {
        let band = *channels_of[*port].iter().min().expect("a port has a channel");
        let slot = slots.entry(band).or_insert(0);
        let (low, high) = band_spans[band];
        let y = low + 1000 + *slot * TRACK_PITCH;
        *slot += if *port == QUIET { 2 } else { 1 };
        if y + 1000 > high {
            return Err(format!("band {band} has no room for the port {port}"));
        }
        let x = spine_x[*port];
        via::cut(&mut top, 2, Point::new(x, y));
        let stub = top.rect_nm(Layer::Metal2, x - VIA_END, y - LINE / 2, edge, y + LINE / 2);
        let span = spans.get_mut(*port).expect("a port has a span");
        *span = (span.0.min(y), span.1.max(y));
        let (direction, usage) = match *port {
            "INP" | "INM" => (Direction::Input, Use::Analog),
            "OUT" => (Direction::Output, Use::Analog),
            "VSS" => (Direction::Inout, Use::Ground),
            _ => (Direction::Inout, Use::Power),
        };
        top.pin(port, Layer::Metal2, Rect::new(edge - PIN_LENGTH, stub.y0, edge, stub.y1), direction, usage);
    }

    // spines
    for (net, (low, high)) in &spans {
        let x = spine_x[net];
        top.rect_nm(Layer::Metal3, x - LINE / 2, low - VIA_END, x + LINE / 2, high + VIA_END);
    }

    db.add(top);
    db.normalise("buf_ab");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn terminal(lo: Nm, hi: Nm) -> Terminal {
        Terminal { net: "n".into(), lo, hi, y: 0, metal1: false }
    }

    #[test]
    fn columns_keep_their_pitch_inside_their_ranges() {
        let terminals = vec![terminal(0, 2000), terminal(0, 400), terminal(450, 450), terminal(1000, 5000)];
        let xs = columns(&terminals).unwrap();
        println!("columns: {xs:?}");
        for (t, x) in terminals.iter().zip(&xs) {
            assert!(t.lo <= *x && *x <= t.hi);
        }
        let mut sorted = xs.clone();
        sorted.sort();
        assert!(sorted.windows(2).all(|p| p[1] - p[0] >= COLUMN_PITCH));
    }

    #[test]
    fn quiet_net_keeps_an_empty_place_on_each_side() {
        let nets = |names: &[&str]| names.iter().map(|n| n.to_string()).collect::<Vec<_>>();
        assert_eq!(slots(&nets(&["a", "b", "c"])), vec![0, 1, 2]);
        assert_eq!(slots(&nets(&["a", QUIET, "b"])), vec![0, 2, 4]);
        assert_eq!(slots(&nets(&[QUIET, "a"])), vec![0, 2]);
        assert_eq!(slots(&nets(&["a", QUIET])), vec![0, 2]);
    }

    #[test]
    fn columns_refuse_a_crowded_range() {
        let terminals = vec![terminal(0, 400), terminal(0, 400)];
        let error = columns(&terminals).unwrap_err();
        println!("{error}");
        assert!(error.contains("no column"));
    }
}
