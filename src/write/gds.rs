use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;

/// The cell and the cells of its instances, one structure each, in 1 nm database units.
pub fn library(cell: &Cell) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new(&cell.name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    let mut done = Vec::new();
    add_struct(cell, &mut lib, &mut done)?;
    Ok(lib)
}

fn add_struct(cell: &Cell, lib: &mut GdsLibrary, done: &mut Vec<String>) -> Result<()> {
    for inst in &cell.instances {
        if !done.contains(&inst.cell.name) {
            add_struct(&inst.cell, lib, done)?;
        }
    }
    let mut s = GdsStruct::new(&cell.name);
    let coordinate = |v: i64| {
        i32::try_from(v).map_err(|_| Error::Gds { cell: cell.name.clone(), message: format!("coordinate {v} nm is out of range") })
    };
    let boundary = |layer: i16, datatype: i16, r: &Rect| -> Result<GdsElement> {
        let xy = vec![
            GdsPoint::new(coordinate(r.x0)?, coordinate(r.y0)?),
            GdsPoint::new(coordinate(r.x1)?, coordinate(r.y0)?),
            GdsPoint::new(coordinate(r.x1)?, coordinate(r.y1)?),
            GdsPoint::new(coordinate(r.x0)?, coordinate(r.y1)?),
            GdsPoint::new(coordinate(r.x0)?, coordinate(r.y0)?),
        ];
        Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
    };
    for shape in &cell.shapes {
        let gds = shape.layer.gds();
        s.elems.push(boundary(gds.number, gds.drawing, &shape.rect)?);
    }
    for pin in &cell.pins {
        let gds = pin.layer.gds();
        let (Some(pin_type), Some(label_type)) = (gds.pin, gds.label) else {
            return Err(Error::Gds { cell: cell.name.clone(), message: format!("pin {} is on {:?}, which has no pin datatype", pin.net, pin.layer) });
        };
        s.elems.push(boundary(gds.number, pin_type, &pin.rect)?);
        let centre = pin.rect.center();
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: gds.number,
            texttype: label_type,
            xy: GdsPoint::new(coordinate(centre.x)?, coordinate(centre.y)?),
            ..Default::default()
        }));
    }
    for inst in &cell.instances {
        if inst.transform.mirror_x {
            return Err(Error::Gds { cell: cell.name.clone(), message: format!("instance {} is mirrored, which the writer does not place", inst.name) });
        }
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.name.clone(),
            xy: GdsPoint::new(coordinate(inst.transform.dx)?, coordinate(inst.transform.dy)?),
            ..Default::default()
        }));
    }
    lib.structs.push(s);
    done.push(cell.name.clone());
    Ok(())
}

pub fn to_bytes(cell: &Cell) -> Result<Vec<u8>> {
    let lib = library(cell)?;
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| Error::Gds { cell: cell.name.clone(), message: e.to_string() })?;
    Ok(bytes)
}
