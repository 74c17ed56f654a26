//! Thick-oxide MOS transistor

use crate::geom::{Nm, Point, Rect};
use crate::layout::LayoutCell;
use crate::prim::via;
use crate::tech::{
    Layer, CNT_A, CNT_B, CNT_C, CNT_D, CNT_E, CNT_F, GAT_C, GRID, M1_B, M1_C1, PSD_C, PSD_I1, TGO_A,
    TGO_C,
};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// Where a drawn transistor's terminals lie.
#[derive(Clone, Copy, Debug)]
pub struct Mos {
    pub activ: Rect,
    /// Channel: gate poly over Activ.
    pub channel: Rect,
    /// Metal1 over the source and drain contacts.
    pub source: Rect,
    pub drain: Rect,
}

/// Source or drain extension that holds one contact column.
pub const DIFFUSION: Nm = CNT_C.value + CNT_A.value + CNT_F.value;

/// Diffusion shared by two gates: one contact column and its space to both gates.
pub const SHARED: Nm = CNT_F.value + CNT_A.value + CNT_F.value;

/// Width of a Metal2 bus under or over a row of gates.
pub const BUS: Nm = 300;

/// Pitch of the buses: M2.b with room to spare, as a bus may run a long way beside the next.
pub const BUS_PITCH: Nm = 600;

/// Space from a row's Activ to the Metal2 of its nearest bus below.
pub const BUS_CLEAR: Nm = 400;

/// Offsets of a column of contacts along `length`, centred on the grid.
pub fn contact_column(length: Nm) -> Vec<Nm> {
    let pitch = CNT_A.value + CNT_B.value;
    let count = ((length - 2 * CNT_C.value + CNT_B.value) / pitch).max(1);
    let span = count * pitch - CNT_B.value;
    let first = (length - span) / 2 / GRID * GRID;
    (0..count).map(|i| first + i * pitch).collect()
}

/// Gates on one Activ that share their diffusions.
#[derive(Clone, Debug)]
pub struct Row {
    pub activ: Rect,
    /// Gate poly over Activ, left to right.
    pub channels: Vec<Rect>,
    /// Metal1 over the contacts of each diffusion, left to right; one more than the channels.
    pub diffusions: Vec<Rect>,
}

/// Draws Activ, contacts, Metal1 and the implant of `fingers` gates that share their
/// diffusions, with the Activ's lower-left corner at (x, y). The gate poly is left to the caller.
pub fn row(cell: &mut LayoutCell, polarity: Polarity, w: Nm, l: Nm, fingers: u32, x: Nm, y: Nm) -> Row {
    assert!(fingers > 0, "a row holds at least one gate");
    let pitch = l + SHARED;
    let count = fingers as Nm;
    let activ = cell.rect(Layer::Activ, Rect::new(x, y, x + 2 * DIFFUSION + l + (count - 1) * pitch, y + w));
    let channels: Vec<Rect> = (0..count)
        .map(|k| Rect::new(x + DIFFUSION + k * pitch, y, x + DIFFUSION + k * pitch + l, y + w))
        .collect();

    // contacts in every diffusion
    let offsets = contact_column(w);
    let mut terminal = |column_x: Nm| {
        for &dy in &offsets {
            cell.rect_nm(Layer::Cont, column_x, y + dy, column_x + CNT_A.value, y + dy + CNT_A.value);
        }
        let first = y + offsets[0];
        let last = y + offsets[offsets.len() - 1] + CNT_A.value;
        cell.rect_nm(
            Layer::Metal1,
            column_x,
            first - M1_C1.value,
            column_x + CNT_A.value,
            last + M1_C1.value,
        )
    };
    let mut diffusions = vec![terminal(x + CNT_C.value)];
    for channel in &channels[..channels.len() - 1] {
        diffusions.push(terminal(channel.x1 + CNT_F.value));
    }
    diffusions.push(terminal(activ.x1 - CNT_C.value - CNT_A.value));

    // implant for the P device
    if polarity == Polarity::P {
        cell.rect_nm(
            Layer::PSd,
            activ.x0 - PSD_C.value,
            activ.y0 - PSD_I1.value.max(PSD_C.value),
            activ.x1 + PSD_C.value,
            activ.y1 + PSD_I1.value.max(PSD_C.value),
        );
    }
    Row {
        activ,
        channels,
        diffusions,
    }
}

/// Draws Activ, contacts, Metal1 and the implant of one transistor with its
/// Activ's lower-left corner at (x, y). The gate poly is left to the caller.
pub fn draw(cell: &mut LayoutCell, polarity: Polarity, w: Nm, l: Nm, x: Nm, y: Nm) -> Mos {
    let one = row(cell, polarity, w, l, 1, x, y);
    Mos {
        activ: one.activ,
        channel: one.channels[0],
        source: one.diffusions[0],
        drain: one.diffusions[1],
    }
}

/// Joins the gates `first` to `last` of a row in a poly strip above the Activ, with a row
/// of contacts under a Metal1 bar, and returns the bar. The bar clears the diffusions'
/// Metal1 by M1.b, so no diffusion's Metal1 may run up past the Activ.
pub fn gate_strip(cell: &mut LayoutCell, row: &Row, first: usize, last: usize) -> Rect {
    let top_of_diffusions = row.diffusions.iter().map(|d| d.y1).max().expect("a row has diffusions");
    let contact_y = (row.activ.y1 + CNT_E.value).max(top_of_diffusions + M1_B.value);
    let (x0, x1) = (row.channels[first].x0, row.channels[last].x1);

    // fingers up into the strip
    let strip = Rect::new(x0, contact_y - CNT_D.value, x1, contact_y + CNT_A.value + CNT_D.value);
    for channel in &row.channels[first..=last] {
        cell.rect_nm(Layer::GatPoly, channel.x0, row.activ.y0 - END_CAP, channel.x1, strip.y0);
    }
    cell.rect(Layer::GatPoly, strip);

    // contacts under a Metal1 bar with its end caps along the strip
    let offsets = contact_column(strip.width());
    for &dx in &offsets {
        cell.rect_nm(Layer::Cont, x0 + dx, contact_y, x0 + dx + CNT_A.value, contact_y + CNT_A.value);
    }
    cell.rect_nm(
        Layer::Metal1,
        x0 + offsets[0] - M1_C1.value,
        contact_y,
        x0 + offsets[offsets.len() - 1] + CNT_A.value + M1_C1.value,
        contact_y + CNT_A.value,
    )
}

/// A Metal2 bus under a row: its centre y and the x of its first and last landing.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Bus {
    pub y: Nm,
    pub first: Nm,
    pub last: Nm,
}

/// Runs the Metal1 of each diffusion down to the Metal2 bus that `bus_of` names for it, the
/// buses numbered from the Activ down, and lands it there through a Via1. The buses
/// themselves are left to the caller.
pub fn strap_down(cell: &mut LayoutCell, row: &Row, bus_of: &[Option<usize>], buses: usize) -> Vec<Bus> {
    assert_eq!(bus_of.len(), row.diffusions.len(), "one bus choice for each diffusion");
    let first_y = row.activ.y0 - BUS_CLEAR - BUS / 2;
    let mut out: Vec<Bus> = (0..buses as Nm)
        .map(|i| Bus {
            y: first_y - i * BUS_PITCH,
            first: Nm::MAX,
            last: Nm::MIN,
        })
        .collect();
    for (diffusion, bus) in row.diffusions.iter().zip(bus_of) {
        let Some(bus) = *bus else {
            continue;
        };
        let at = Point::new(diffusion.centre().x, out[bus].y);
        cell.rect_nm(Layer::Metal1, diffusion.x0, at.y, diffusion.x1, diffusion.y0);
        land(cell, at);
        out[bus].first = out[bus].first.min(at.x);
        out[bus].last = out[bus].last.max(at.x);
    }
    out
}

/// One Via1 on a Metal1 pad, where a Metal1 strap meets a Metal2 bus of width BUS.
pub fn land(cell: &mut LayoutCell, at: Point) {
    cell.rect(Layer::Via1, Rect::centred(at, via::CUT, via::CUT));
    cell.rect(Layer::Metal1, Rect::centred(at, via::PAD, via::PAD));
}

/// A transistor of several fingers: its row, the Metal1 bar over its gate strip and the
/// Metal2 buses of its drains and sources.
#[derive(Clone, Debug)]
pub struct Fingers {
    pub row: Row,
    pub gate: Rect,
    pub drain: Rect,
    pub source: Rect,
}

/// Draws one transistor of `fingers` gates of width `w` each, sources and drains alternating
/// from the left, the gates joined above the Activ, and the drains and the sources on two
/// Metal2 buses below it, drains nearest.
pub fn draw_fingers(cell: &mut LayoutCell, polarity: Polarity, w: Nm, l: Nm, fingers: u32, x: Nm, y: Nm) -> Fingers {
    let row = row(cell, polarity, w, l, fingers, x, y);
    let gate = gate_strip(cell, &row, 0, row.channels.len() - 1);

    // even diffusions to the sources, odd ones to the drains
    let bus_of: Vec<Option<usize>> = (0..row.diffusions.len()).map(|i| Some(if i % 2 == 0 { 1 } else { 0 })).collect();
    let buses = strap_down(cell, &row, &bus_of, 2);

    // buses over the whole row, so that a single drain still meets M2.d
    let x0 = row.diffusions[0].centre().x - via::PAD / 2;
    let x1 = row.diffusions[row.diffusions.len() - 1].centre().x + via::PAD / 2;
    let mut bus = |index: usize| {
        let y = buses[index].y;
        cell.rect_nm(Layer::Metal2, x0, y - BUS / 2, x1, y + BUS / 2)
    };
    let drain = bus(0);
    let source = bus(1);
    Fingers {
        row,
        gate,
        drain,
        source,
    }
}

/// ThickGateOx over a row of gates.
pub fn thick_oxide_row(row: &Row) -> Rect {
    let devices: Vec<Mos> = row
        .channels
        .iter()
        .map(|channel| Mos {
            activ: row.activ,
            channel: *channel,
            source: row.activ,
            drain: row.activ,
        })
        .collect();
    thick_oxide(&devices)
}

/// ThickGateOx over a set of transistors.
pub fn thick_oxide(devices: &[Mos]) -> Rect {
    let mut cover: Option<Rect> = None;
    for d in devices {
        let around = Rect::new(
            (d.activ.x0 - TGO_A.value).min(d.channel.x0 - TGO_C.value),
            (d.activ.y0 - TGO_A.value).min(d.channel.y0 - TGO_C.value),
            (d.activ.x1 + TGO_A.value).max(d.channel.x1 + TGO_C.value),
            (d.activ.y1 + TGO_A.value).max(d.channel.y1 + TGO_C.value),
        );
        cover = Some(cover.map_or(around, |c| c.union(&around)));
    }
    cover.expect("thick oxide covers at least one device")
}

/// Gate poly end cap beyond Activ.
pub const END_CAP: Nm = GAT_C.value;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn narrow_device_gets_one_contact() {
        assert_eq!(contact_column(600), vec![220]);
    }

    #[test]
    fn wide_device_gets_a_column() {
        assert_eq!(contact_column(1200), vec![180, 520, 860]);
    }

    #[test]
    fn contact_column_stays_on_the_grid() {
        for length in (300..=2000).step_by(5) {
            let column = contact_column(length);
            assert!(column.iter().all(|y| y % GRID == 0), "{length}: {column:?}");
            assert!(column[0] >= CNT_C.value && column[column.len() - 1] + CNT_A.value <= length - CNT_C.value);
        }
    }

    #[test]
    fn row_shares_one_diffusion_between_gates() {
        let mut cell = LayoutCell::new("row");
        let row = row(&mut cell, Polarity::N, 1000, 1000, 4, 0, 0);
        println!("row of 4: activ {}, channels {:?}", row.activ, row.channels);
        assert_eq!((row.channels.len(), row.diffusions.len()), (4, 5));
        assert_eq!(row.activ.width(), 2 * DIFFUSION + 4 * 1000 + 3 * SHARED);
        for pair in row.channels.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x1, SHARED);
        }
        for (k, channel) in row.channels.iter().enumerate() {
            assert_eq!(row.diffusions[k + 1].x0 - channel.x1, CNT_F.value, "contact to gate {k}");
            assert_eq!(channel.x0 - row.diffusions[k].x1, CNT_F.value, "gate {k} to contact");
        }
    }

    #[test]
    fn finger_device_lands_sources_and_drains_on_their_buses() {
        for fingers in [1, 2, 3, 4] {
            let mut cell = LayoutCell::new("fingers");
            let device = draw_fingers(&mut cell, Polarity::N, 1000, 1000, fingers, 0, 0);
            let cuts: Vec<Rect> = cell.shapes_on(Layer::Via1).copied().collect();
            assert_eq!(cuts.len(), fingers as usize + 1, "one landing per diffusion");
            for (i, diffusion) in device.row.diffusions.iter().enumerate() {
                let bus = if i % 2 == 0 { device.source } else { device.drain };
                let cut = cuts.iter().find(|c| c.centre().x == diffusion.centre().x).expect("diffusion has a landing");
                assert!(bus.contains(cut), "diffusion {i} lands on its bus");
            }

            // one strip over every gate, its bar clear of the diffusions
            let strip = cell.shapes_on(Layer::GatPoly).max_by_key(|r| r.width()).copied().unwrap();
            assert!(strip.x0 <= device.row.channels[0].x0 && strip.x1 >= device.row.channels[fingers as usize - 1].x1);
            let top = device.row.diffusions.iter().map(|d| d.y1).max().unwrap();
            assert!(device.gate.y0 - top >= M1_B.value);
            assert!(device.drain.y1 <= device.row.activ.y0 - BUS_CLEAR);
            println!("{fingers} fingers: gate bar {}, drain {}, source {}", device.gate, device.drain, device.source);
        }
    }
}
