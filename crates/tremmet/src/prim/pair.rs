//! Matched pair

use crate::circuit::Subckt;
use crate::geom::Nm;
use crate::layout::LayoutCell;
use crate::prim::matched::{Device, Matched, Pattern};
use crate::prim::mos::Polarity;

/// Two devices A and B of one size, nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PairSize {
    pub polarity: Polarity,
    /// Width of one finger.
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each device, an even number: the fingers come in twos about a drain.
    pub fingers: u32,
    pub pattern: Pattern,
}

/// A and B on gates GA and GB and drains DA and DB, with the common source S.
pub fn matched(size: &PairSize) -> Result<Matched, String> {
    if size.fingers == 0 || !size.fingers.is_multiple_of(2) {
        return Err(format!("a pair needs an even number of fingers per device, not {}", size.fingers));
    }
    let device = |name: &str, side: &str| Device {
        name: name.to_string(),
        gate: format!("G{side}"),
        drain: format!("D{side}"),
        units: size.fingers / 2,
    };
    Ok(Matched {
        polarity: size.polarity,
        w: size.w,
        l: size.l,
        devices: vec![device("MA", "A"), device("MB", "B")],
        source: "S".to_string(),
        pattern: size.pattern,
    })
}

pub fn layout(name: &str, size: &PairSize) -> Result<LayoutCell, String> {
    matched(size).map_err(|e| format!("{name}: {e}"))?.layout(name)
}

pub fn circuit(name: &str, size: &PairSize) -> Result<Subckt, String> {
    Ok(matched(size).map_err(|e| format!("{name}: {e}"))?.circuit(name))
}
