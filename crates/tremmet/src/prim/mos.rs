//! Thick-oxide MOS transistor

use crate::geom::{Nm, Rect};
use crate::layout::LayoutCell;
use crate::tech::{
    Layer, CNT_A, CNT_B, CNT_C, CNT_F, GAT_C, M1_C1, PSD_C, PSD_I1, TGO_A, TGO_C,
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

/// Offsets of a column of contacts along `length`, centred.
pub fn contact_column(length: Nm) -> Vec<Nm> {
    let pitch = CNT_A.value + CNT_B.value;
    let count = ((length - 2 * CNT_C.value + CNT_B.value) / pitch).max(1);
    let span = count * pitch - CNT_B.value;
    let first = (length - span) / 2;
    (0..count).map(|i| first + i * pitch).collect()
}

/// Draws Activ, contacts, Metal1 and the implant of one transistor with its
/// Activ's lower-left corner at (x, y). The gate poly is left to the caller.
pub fn draw(cell: &mut LayoutCell, polarity: Polarity, w: Nm, l: Nm, x: Nm, y: Nm) -> Mos {
    let activ = cell.rect(Layer::Activ, Rect::new(x, y, x + 2 * DIFFUSION + l, y + w));
    let channel = Rect::new(x + DIFFUSION, y, x + DIFFUSION + l, y + w);

    // source and drain contacts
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
    let source = terminal(x + CNT_C.value);
    let drain = terminal(activ.x1 - CNT_C.value - CNT_A.value);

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
    Mos {
        activ,
        channel,
        source,
        drain,
    }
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
}
