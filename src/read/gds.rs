use gds21::{GdsElement, GdsError, GdsLibrary, GdsPoint, GdsStrans};

use crate::cell::{Pin, Shape};
use crate::geom::{Point, Rect};
use crate::tech::Layer;

/// One structure as our GDS writer writes it.
#[derive(Clone, Debug, PartialEq)]
pub struct Structure {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// References in the order written, each the structure's name and where its origin lands.
    pub references: Vec<(String, Point)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Layout {
    pub top: String,
    pub structures: Vec<Structure>,
}

impl Layout {
    pub fn structure(&self, name: &str) -> Option<&Structure> {
        self.structures.iter().find(|s| s.name == name)
    }
}

/// The layout in a GDS stream of ours, which has 1 nm database units, rectangles on the kit's
/// drawing layers, pins as rectangles on a pin datatype with a label inside on the label datatype,
/// references placed without mirror, rotation or magnification, and one top structure.
/// Anything else is refused with the reason.
pub fn read(bytes: &[u8]) -> Result<Layout, String> {
    let lib = GdsLibrary::from_bytes(bytes).map_err(|e| format!("not a GDS stream that can be read ({})", reason(&e)))?;
    let (user, metres) = (lib.units.0, lib.units.1);
    if (metres - 1e-9).abs() > 1e-15 || (user - 1e-3).abs() > 1e-9 {
        return Err(format!("database unit of {metres:e} m, ours is 1 nm"));
    }
    let mut structures = Vec::new();
    for s in &lib.structs {
        if structures.iter().any(|t: &Structure| t.name == s.name) {
            return Err(format!("two structures named {}", s.name));
        }
        structures.push(structure(s)?);
    }
    let mut tops: Vec<&str> = structures
        .iter()
        .map(|s| s.name.as_str())
        .filter(|name| !structures.iter().any(|s| s.references.iter().any(|(r, _)| r == name)))
        .collect();
    tops.sort_unstable();
    let top = match tops.as_slice() {
        [one] => one.to_string(),
        [] => return Err("no top structure".into()),
        many => return Err(format!("{} top structures ({}), ours have one", many.len(), many.join(", "))),
    };
    for s in &structures {
        for (name, _) in &s.references {
            if !structures.iter().any(|t| &t.name == name) {
                return Err(format!("{} places {name}, which is not in the file", s.name));
            }
        }
    }
    Ok(Layout { top, structures })
}

fn reason(error: &GdsError) -> String {
    let text = match error {
        GdsError::Parse { msg, .. } => msg.clone(),
        GdsError::Str(text) => text.clone(),
        GdsError::RecordLen(_) | GdsError::RecordDecode(..) => "a record of the wrong length".into(),
        GdsError::InvalidDataType(_) | GdsError::InvalidRecordType(_) => "an unknown record".into(),
        GdsError::Unsupported(..) => "a record that gds21 does not read".into(),
        GdsError::Boxed(e) => e.to_string(),
    };
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

fn rectangle(xy: &[GdsPoint]) -> Option<Rect> {
    let [a, b, c, d, e] = xy else { return None };
    if a != e {
        return None;
    }
    let corners = [a, b, c, d];
    let rect = Rect::new(a.x as i64, a.y as i64, c.x as i64, c.y as i64);
    let on_corner = |p: &GdsPoint| (p.x as i64 == rect.x0 || p.x as i64 == rect.x1) && (p.y as i64 == rect.y0 || p.y as i64 == rect.y1);
    let edges_straight = corners.iter().zip(corners.iter().cycle().skip(1)).all(|(p, q)| p.x == q.x || p.y == q.y);
    let distinct = corners.iter().enumerate().all(|(i, p)| corners[i + 1..].iter().all(|q| p != q));
    (rect.width() > 0 && rect.height() > 0 && corners.iter().all(|p| on_corner(p)) && edges_straight && distinct).then_some(rect)
}

fn plain(strans: &Option<GdsStrans>) -> bool {
    match strans {
        None => true,
        Some(s) => !s.reflected && s.mag.is_none_or(|m| m == 1.0) && s.angle.is_none_or(|a| a == 0.0),
    }
}

fn pin_layer(number: i16, datatype: i16) -> Option<Layer> {
    Layer::ALL.into_iter().find(|l| l.gds().number == number && l.gds().pin == Some(datatype))
}

fn label_layer(number: i16, datatype: i16) -> Option<Layer> {
    Layer::ALL.into_iter().find(|l| l.gds().number == number && l.gds().label == Some(datatype))
}

fn structure(s: &gds21::GdsStruct) -> Result<Structure, String> {
    let name = &s.name;
    let mut shapes = Vec::new();
    let mut pin_rects: Vec<(Layer, Rect)> = Vec::new();
    let mut labels: Vec<(Layer, Point, String)> = Vec::new();
    let mut references = Vec::new();
    for elem in &s.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let place = format!("{}/{} in {name}", b.layer, b.datatype);
                let rect = rectangle(&b.xy).ok_or_else(|| format!("a shape on {place} is not a rectangle"))?;
                if let Some(layer) = Layer::from_gds(b.layer, b.datatype) {
                    shapes.push(Shape { layer, rect, net: None });
                } else if let Some(layer) = pin_layer(b.layer, b.datatype) {
                    pin_rects.push((layer, rect));
                } else {
                    return Err(format!("a shape on {place}, a layer that our writer does not use"));
                }
            }
            GdsElement::GdsTextElem(t) => {
                let layer = label_layer(t.layer, t.texttype)
                    .ok_or_else(|| format!("label {} on {}/{} in {name}, which is no label datatype", t.string, t.layer, t.texttype))?;
                labels.push((layer, Point::new(t.xy.x as i64, t.xy.y as i64), t.string.clone()));
            }
            GdsElement::GdsStructRef(r) => {
                if !plain(&r.strans) {
                    return Err(format!("{name} places {} mirrored, rotated or magnified", r.name));
                }
                references.push((r.name.clone(), Point::new(r.xy.x as i64, r.xy.y as i64)));
            }
            GdsElement::GdsArrayRef(r) => return Err(format!("{name} places {} as an array", r.name)),
            GdsElement::GdsPath(p) => return Err(format!("a path on {}/{} in {name}", p.layer, p.datatype)),
            GdsElement::GdsNode(_) | GdsElement::GdsBox(_) => return Err(format!("a node or box element in {name}")),
        }
    }

    // every pin takes the label at its centre, or else the one label inside it
    let mut used = vec![false; labels.len()];
    let mut pins = Vec::new();
    for (layer, rect) in pin_rects {
        let inside: Vec<usize> = (0..labels.len()).filter(|&i| labels[i].0 == layer && rect.contains_point(labels[i].1)).collect();
        let chosen = inside.iter().copied().find(|&i| labels[i].1 == rect.center()).or(match inside.as_slice() {
            [one] => Some(*one),
            _ => None,
        });
        let Some(i) = chosen else {
            let gds = layer.gds();
            return Err(format!("a pin on {}/{} in {name} has no label of its own", gds.number, gds.pin.unwrap_or_default()));
        };
        used[i] = true;
        pins.push(Pin { net: labels[i].2.clone(), layer, rect });
    }
    if let Some(i) = used.iter().position(|u| !u) {
        return Err(format!("label {} in {name} lies on no pin", labels[i].2));
    }
    Ok(Structure { name: name.clone(), shapes, pins, references })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Cell;
    use gds21::{GdsBoundary, GdsStruct, GdsUnits};

    fn boundary(layer: i16, datatype: i16, xy: &[(i32, i32)]) -> GdsElement {
        GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: xy.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect(), ..Default::default() })
    }

    fn bytes(lib: &GdsLibrary) -> Vec<u8> {
        let mut out = Vec::new();
        lib.write(&mut out).unwrap();
        out
    }

    fn library(elems: Vec<GdsElement>) -> GdsLibrary {
        let mut lib = GdsLibrary::new("t");
        lib.units = GdsUnits::new(1e-3, 1e-9);
        let mut s = GdsStruct::new("t");
        s.elems = elems;
        lib.structs.push(s);
        lib
    }

    const SQUARE: [(i32, i32); 5] = [(0, 0), (100, 0), (100, 50), (0, 50), (0, 0)];

    #[test]
    fn our_writer_reads_back() {
        let mut cell = Cell::new("t");
        cell.add(Layer::Diff, Rect::new(0, 0, 100, 50));
        cell.add_pin("A", Layer::Met1, Rect::new(0, 0, 40, 40));
        let layout = read(&crate::write::gds::to_bytes(&cell).unwrap()).unwrap();
        assert_eq!(layout.top, "t");
        let s = layout.structure("t").unwrap();
        assert_eq!(s.pins, cell.pins);
        assert_eq!(s.shapes.len(), 2);
    }

    #[test]
    fn a_rectangle_in_either_winding_is_read() {
        assert_eq!(rectangle(&SQUARE.map(|(x, y)| GdsPoint::new(x, y))), Some(Rect::new(0, 0, 100, 50)));
        let clockwise = [(0, 0), (0, 50), (100, 50), (100, 0), (0, 0)];
        assert_eq!(rectangle(&clockwise.map(|(x, y)| GdsPoint::new(x, y))), Some(Rect::new(0, 0, 100, 50)));
    }

    #[test]
    fn shapes_that_are_not_ours_are_refused() {
        let cases: Vec<(Vec<GdsElement>, &str)> = vec![
            (vec![boundary(65, 20, &[(0, 0), (100, 0), (100, 50), (50, 80), (0, 50), (0, 0)])], "not a rectangle"),
            (vec![boundary(65, 20, &[(0, 0), (100, 0), (80, 50), (0, 50), (0, 0)])], "not a rectangle"),
            (vec![boundary(99, 0, &SQUARE)], "99/0"),
            (vec![boundary(68, 16, &SQUARE)], "no label"),
        ];
        for (elems, expected) in cases {
            let e = read(&bytes(&library(elems))).unwrap_err();
            assert!(e.contains(expected), "{e}");
        }
    }

    #[test]
    fn garbled_or_foreign_streams_are_refused() {
        assert!(read(b"").is_err());
        assert!(read(b"this is no GDS stream").is_err());
        let mut cut = bytes(&library(vec![boundary(65, 20, &SQUARE)]));
        cut.truncate(cut.len() / 2);
        assert!(read(&cut).is_err());
        let mut lib = library(vec![boundary(65, 20, &SQUARE)]);
        lib.units = GdsUnits::new(1e-3, 1e-8);
        assert!(read(&bytes(&lib)).unwrap_err().contains("1 nm"));
    }

    #[test]
    fn two_top_structures_are_refused() {
        let mut lib = library(vec![boundary(65, 20, &SQUARE)]);
        let mut other = GdsStruct::new("u");
        other.elems.push(boundary(65, 20, &SQUARE));
        lib.structs.push(other);
        let e = read(&bytes(&lib)).unwrap_err();
        assert!(e.contains("2 top structures (t, u)"), "{e}");
    }
}
