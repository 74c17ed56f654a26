//! GDS writer through gds21

use crate::geom::{Nm, Rect};
use crate::layout::{Instance, LayoutCell, LayoutDb};
use crate::tech::{DB_UNIT_M, USER_UNIT};
use gds21::{
    GdsArrayRef, GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint,
    GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};

/// Fixed time stamp, so that a rebuilt GDS equals the last one byte for byte.
fn stamp() -> GdsDateTimes {
    let time = GdsDateTime {
        year: 100,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    };
    GdsDateTimes {
        modified: time.clone(),
        accessed: time,
    }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }
    .into()
}

fn text(layer: (i16, i16), r: &Rect, string: &str) -> GdsElement {
    let c = r.centre();
    GdsTextElem {
        string: string.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(c.x as i32, c.y as i32),
        ..Default::default()
    }
    .into()
}

/// An SREF, or an AREF for an array: its points are the origin, the origin moved by every
/// column and the origin moved by every row.
fn reference(inst: &Instance) -> GdsElement {
    let point = |x: Nm, y: Nm| GdsPoint::new(x as i32, y as i32);
    let (x, y) = (inst.origin.x, inst.origin.y);
    if !inst.is_array() {
        return GdsStructRef {
            name: inst.cell.clone(),
            xy: point(x, y),
            ..Default::default()
        }
        .into();
    }
    let count = |n: u32| i16::try_from(n).expect("a GDS array holds at most 32767 columns or rows");
    GdsArrayRef {
        name: inst.cell.clone(),
        xy: [
            point(x, y),
            point(x + inst.columns as Nm * inst.step.0, y),
            point(x, y + inst.rows as Nm * inst.step.1),
        ],
        cols: count(inst.columns),
        rows: count(inst.rows),
        ..Default::default()
    }
    .into()
}

/// One GDS structure: shapes, then pins with their labels, then instances.
pub fn structure(cell: &LayoutCell) -> GdsStruct {
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = stamp();

    // shapes
    for shape in &cell.shapes {
        s.elems.push(boundary(shape.layer.info().drawing, &shape.rect));
    }

    // pins on pin purpose, labelled on pin and text purposes
    for pin in &cell.pins {
        let info = pin.layer.info();
        let pin_layer = info.pin.expect("a pin is on a metal with a pin purpose");
        s.elems.push(boundary(pin_layer, &pin.rect));
        s.elems.push(text(pin_layer, &pin.rect, &pin.name));
        if let Some(text_layer) = info.text {
            s.elems.push(text(text_layer, &pin.rect, &pin.name));
        }
    }

    // net labels
    for label in &cell.labels {
        let at = Rect::new(label.at.x, label.at.y, label.at.x, label.at.y);
        s.elems.push(text(crate::tech::NET_LABEL, &at, &label.text));
    }

    // instances and arrays
    for inst in &cell.instances {
        s.elems.push(reference(inst));
    }
    s
}

/// A library holding `top` and, with `with_subcells`, every cell below it.
pub fn library(db: &LayoutDb, top: &str, with_subcells: bool) -> GdsLibrary {
    let mut lib = GdsLibrary::new(top);
    lib.dates = stamp();
    lib.units = GdsUnits::new(USER_UNIT, DB_UNIT_M);
    let names = if with_subcells {
        db.hierarchy(top)
    } else {
        vec![top.to_string()]
    };
    for name in names {
        let cell = db.cell(&name).expect("hierarchy names only cells of the database");
        lib.structs.push(structure(cell));
    }
    lib
}

/// GDS bytes of a library.
pub fn bytes(lib: &GdsLibrary) -> Result<Vec<u8>, String> {
    let mut out = Vec::new();
    lib.write(&mut out).map_err(|e| format!("GDS write failed: {e:?}"))?;
    Ok(out)
}
