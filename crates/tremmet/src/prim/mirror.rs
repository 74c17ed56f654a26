//! Current mirror

use crate::circuit::Subckt;
use crate::geom::Nm;
use crate::layout::LayoutCell;
use crate::prim::matched::{Device, Matched, Pattern};
use crate::prim::mos::Polarity;

/// A diode-connected reference and its outputs, every finger of one size, nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MirrorSize {
    pub polarity: Polarity,
    /// Width of one finger.
    pub w: Nm,
    pub l: Nm,
    /// Units of the reference, then of each output; a unit is two fingers about a drain.
    pub ratio: Vec<u32>,
    pub pattern: Pattern,
}

/// Names of the outputs: OUT for one, OUT1 and up for several.
pub fn outputs(count: usize) -> Vec<String> {
    if count == 1 {
        return vec!["OUT".to_string()];
    }
    (1..=count).map(|i| format!("OUT{i}")).collect()
}

/// The reference on IN, drain and gate, and each output on its own drain, sources on S.
pub fn matched(size: &MirrorSize) -> Result<Matched, String> {
    if size.ratio.len() < 2 {
        return Err(format!("a mirror needs a reference and at least one output, not the ratio {:?}", size.ratio));
    }
    let mut devices = vec![Device {
        name: "MREF".to_string(),
        gate: "IN".to_string(),
        drain: "IN".to_string(),
        units: size.ratio[0],
    }];
    for (out, &units) in outputs(size.ratio.len() - 1).iter().zip(&size.ratio[1..]) {
        devices.push(Device {
            name: format!("M{out}"),
            gate: "IN".to_string(),
            drain: out.clone(),
            units,
        });
    }
    Ok(Matched {
        polarity: size.polarity,
        w: size.w,
        l: size.l,
        devices,
        source: "S".to_string(),
        pattern: size.pattern,
    })
}

pub fn layout(name: &str, size: &MirrorSize) -> Result<LayoutCell, String> {
    matched(size).map_err(|e| format!("{name}: {e}"))?.layout(name)
}

pub fn circuit(name: &str, size: &MirrorSize) -> Result<Subckt, String> {
    Ok(matched(size).map_err(|e| format!("{name}: {e}"))?.circuit(name))
}
