//! LEF writer through lef21

use crate::geom::{Nm, Rect};
use crate::layout::{Direction, LayoutDb, Use};
use crate::tech::{Layer, LAYERS};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

fn dec(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(dec(r.x0), dec(r.y0)),
        LefPoint::new(dec(r.x1), dec(r.y1)),
    ))
}

fn geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.name().to_string(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

/// The LEF abstract of one cell, with its instances flattened.
///
/// Pins carry their port shapes. Each metal layer with shapes outside the pins gets one
/// obstruction rectangle over all of that layer's metal, which keeps the file small.
pub fn abstract_of(db: &LayoutDb, name: &str) -> Result<LefMacro, String> {
    let cell = db.cell(name).ok_or(format!("no layout cell {name}"))?;
    let extent = db
        .extent(name)
        .ok_or(format!("layout cell {name} is empty"))?;
    if (extent.x0, extent.y0) != (0, 0) {
        return Err(format!(
            "layout cell {name} must start at the origin, not at {}",
            extent
        ));
    }
    let mut lef = LefMacro::new(name);
    lef.class = Some(LefMacroClass::Block { tp: None });
    lef.foreign = Some(LefForeign {
        cell_name: name.to_string(),
        pt: Some(LefPoint::new(dec(0), dec(0))),
        orient: None,
    });
    lef.origin = Some(LefPoint::new(dec(0), dec(0)));
    lef.size = Some((dec(extent.width()), dec(extent.height())));

    // pins, grouped by name in order of first appearance
    let mut names: Vec<&str> = Vec::new();
    for pin in &cell.pins {
        if !names.contains(&pin.name.as_str()) {
            names.push(&pin.name);
        }
    }
    for pin_name in names {
        let shapes: Vec<_> = cell.pins.iter().filter(|p| p.name == pin_name).collect();
        let first = shapes[0];
        let mut port = LefPort::default();
        for entry in LAYERS.iter().filter(|i| i.metal) {
            let rects: Vec<Rect> = shapes
                .iter()
                .filter(|p| p.layer == entry.layer)
                .map(|p| p.rect)
                .collect();
            if !rects.is_empty() {
                port.layers.push(geometries(entry.layer, &rects));
            }
        }
        lef.pins.push(LefPin {
            name: pin_name.to_string(),
            ports: vec![port],
            direction: Some(match first.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match first.usage {
                Use::Signal => LefPinUse::Signal,
                Use::Analog => LefPinUse::Analog,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            ..Default::default()
        });
    }

    // obstructions, one rectangle per metal
    let flat = db.flat_shapes(name);
    for entry in LAYERS.iter().filter(|i| i.metal) {
        let metal: Vec<Rect> = flat
            .iter()
            .filter(|s| s.layer == entry.layer)
            .map(|s| s.rect)
            .collect();
        let pins: Vec<Rect> = cell
            .pins
            .iter()
            .filter(|p| p.layer == entry.layer)
            .map(|p| p.rect)
            .collect();
        let uncovered = metal
            .iter()
            .any(|m| !pins.iter().any(|p| p.contains(m)));
        if uncovered {
            let cover = Rect::bounding(metal.iter()).expect("metal is not empty");
            lef.obs.push(geometries(entry.layer, &[cover]));
        }
    }
    Ok(lef)
}

/// LEF text of a one-macro library, behind a generated-file header.
pub fn text(lef: LefMacro, header: &str) -> Result<String, String> {
    let name = lef.name.clone();
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(lef);
    let body = lib.to_string().map_err(|e| format!("LEF write failed: {e:?}"))?;

    // lef21 writes `MACRO name ;`, which LEF does not have and its own reader refuses
    let wrong = format!("MACRO {name} ; \n");
    if !body.contains(&wrong) {
        return Err(format!("LEF writer gave no MACRO line for {name}"));
    }
    let body = body.replacen(&wrong, &format!("MACRO {name}\n"), 1);
    Ok(format!("{header}{body}"))
}
