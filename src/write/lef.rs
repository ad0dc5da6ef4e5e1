use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{Nm, Rect};
use crate::tech::Layer;

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(r.x0), decimal(r.y0)), LefPoint::new(decimal(r.x1), decimal(r.y1))))
}

/// The cell's abstract: its size, a pin for each port on its metal, and every other routing
/// shape as an obstruction.
pub fn library(cell: &Cell, ground: &[&str]) -> Result<LefLibrary> {
    let bbox = cell.bbox().ok_or_else(|| Error::Lef { cell: cell.name.clone(), message: "the cell is empty".into() })?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(Error::Lef { cell: cell.name.clone(), message: "the cell does not start at the origin".into() });
    }
    let mut pins = Vec::new();
    for port in &cell.ports {
        let shapes: Vec<_> = cell.pins.iter().filter(|p| &p.net == port).collect();
        if shapes.is_empty() {
            return Err(Error::Lef { cell: cell.name.clone(), message: format!("port {port} has no pin shape") });
        }
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for pin in shapes {
            let name = pin.layer.lef_name().ok_or_else(|| Error::Lef { cell: cell.name.clone(), message: format!("pin {port} is on {:?}", pin.layer) })?;
            match layers.iter_mut().find(|l| l.layer_name == name) {
                Some(l) => l.geometries.push(rect(&pin.rect)),
                None => layers.push(LefLayerGeometries { layer_name: name.into(), geometries: vec![rect(&pin.rect)], ..Default::default() }),
            }
        }
        pins.push(LefPin {
            name: port.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(if ground.contains(&port.as_str()) { LefPinUse::Ground } else { LefPinUse::Signal }),
            ..Default::default()
        });
    }
    let mut obs: Vec<LefLayerGeometries> = Vec::new();
    for shape in cell.flat_shapes() {
        let Some(name) = shape.layer.lef_name() else { continue };
        if shape.layer != Layer::Li && cell.pins.iter().any(|p| p.layer == shape.layer && p.rect.contains(&shape.rect)) {
            continue;
        }
        match obs.iter_mut().find(|l| l.layer_name == name) {
            Some(l) => l.geometries.push(rect(&shape.rect)),
            None => obs.push(LefLayerGeometries { layer_name: name.into(), geometries: vec![rect(&shape.rect)], ..Default::default() }),
        }
    }
    let mut mac = LefMacro::new(&cell.name);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(decimal(0), decimal(0))), orient: None });
    mac.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    mac.size = Some((decimal(bbox.width()), decimal(bbox.height())));
    mac.pins = pins;
    mac.obs = obs;
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    Ok(lib)
}

/// LEF text. lef21 3.0.0-pre.2 writes `MACRO name ;`, which is not LEF; the line is mended.
pub fn to_string(cell: &Cell, ground: &[&str]) -> Result<String> {
    let lib = library(cell, ground)?;
    let text = lib.to_string().map_err(|e| Error::Lef { cell: cell.name.clone(), message: format!("{e:?}") })?;
    Ok(mend_macro_line(&text))
}

pub fn mend_macro_line(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let trimmed = line.trim_end();
        match trimmed.trim_start().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => {
                let indent = &line[..line.len() - line.trim_start().len()];
                out.push_str(&format!("{indent}MACRO {}\n", name.trim()));
            }
            None => {
                out.push_str(line);
                out.push('\n');
            }
        }
    }
    out
}
