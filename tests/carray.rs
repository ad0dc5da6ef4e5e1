use std::fs;
use std::path::Path;
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};
use serde_json::Value;

#[allow(dead_code)]
mod common;
use common::Scratch;

const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// The carray_mim_4 call's settings.
const CARRAY_MIM_4: [(&str, &str); 4] = [("--dev", "cap_mim_m3_1"), ("--units", "4"), ("--w", "5"), ("--l", "5")];

/// Values changed from carray_mim_4's, with the argument the refusal must name and what it must allow.
type BadCase = (&'static [(&'static str, &'static str)], &'static str, &'static str);

fn text(path: &Path) -> String {
    path.display().to_string()
}

/// The carray_mim_4 call with some values changed or added, then the given switches, run in `dir`.
fn carray_in(dir: &Path, changes: &[(&str, &str)], switches: &[&str]) -> Output {
    let mut args: Vec<String> = vec!["prim".into(), "carray".into()];
    for (flag, value) in CARRAY_MIM_4 {
        let value = changes.iter().find(|(f, _)| *f == flag).map_or(value, |(_, v)| *v);
        args.extend([flag.to_string(), value.to_string()]);
    }
    for (flag, value) in changes.iter().filter(|(f, _)| !CARRAY_MIM_4.iter().any(|(m, _)| m == f)) {
        args.extend([flag.to_string(), value.to_string()]);
    }
    args.extend(switches.iter().map(|s| s.to_string()));
    Command::new(env!("CARGO_BIN_EXE_wacstriptile")).args(&args).current_dir(dir).output().expect("the command starts")
}

fn stdout(output: &Output) -> String {
    String::from_utf8(output.stdout.clone()).expect("stdout is UTF-8")
}

fn stderr(output: &Output) -> String {
    String::from_utf8(output.stderr.clone()).expect("stderr is UTF-8")
}

/// Names in a folder and its subfolders, sorted; none where the folder is absent.
fn entries(dir: &Path) -> Vec<String> {
    let Ok(read) = fs::read_dir(dir) else { return Vec::new() };
    let mut names = Vec::new();
    for entry in read {
        let entry = entry.unwrap();
        let name = entry.file_name().to_string_lossy().to_string();
        if entry.path().is_dir() {
            names.extend(entries(&entry.path()).into_iter().map(|inner| format!("{name}/{inner}")));
        }
        names.push(name);
    }
    names.sort();
    names
}

fn succeeded(output: &Output) -> String {
    assert!(output.status.success(), "exit {:?}, stderr {}", output.status.code(), stderr(output));
    let out = stdout(output);
    assert_eq!(out.lines().count(), 1, "one line on stdout: {out:?}");
    out.trim_end().to_string()
}

fn nm(text: &str) -> i64 {
    let um: f64 = text.parse().unwrap_or_else(|_| panic!("not a number: {text:?}"));
    (um * 1000.0).round() as i64
}

/// Name, width and height in nm of the printed line `NAME width W um height H um area A um2 devices N`.
fn summary(line: &str) -> (String, i64, i64, f64, usize) {
    let tokens: Vec<&str> = line.split(' ').collect();
    let [cell, "width", width, "um", "height", height, "um", "area", area, "um2", "devices", devices] = tokens.as_slice() else {
        panic!("summary line not understood: {line:?}");
    };
    let area: f64 = area.parse().unwrap_or_else(|_| panic!("area is not a number: {line:?}"));
    let devices: usize = devices.parse().unwrap_or_else(|_| panic!("devices is not a count: {line:?}"));
    (cell.to_string(), nm(width), nm(height), area, devices)
}

#[test]
fn bad_input_is_refused_before_anything_is_written() {
    let cases: [BadCase; 15] = [
        (&[("--units", "0")], "--units", "allowed 1 to 256"),
        (&[("--units", "257")], "--units", "allowed 1 to 256"),
        (&[("--units", "x")], "--units", "give a count"),
        (&[("--units", "2.5")], "--units", "give a count"),
        (&[("--w", "1.995")], "--w", "2 to 30 um"),
        (&[("--w", "30.005")], "--w", "2 to 30 um"),
        (&[("--w", "5.002")], "--w", "on the 5 nm grid"),
        (&[("--l", "1.995")], "--l", "2 to 30 um"),
        (&[("--l", "30.005")], "--l", "2 to 30 um"),
        (&[("--l", "5.0025")], "--l", "whole nanometres"),
        (&[("--w", "u")], "--w", "give a length in um"),
        (&[("--l", "um")], "--l", "give a length in um"),
        (&[("--dev", "nokit_cap")], "--dev", "allowed cap_mim_m3_1"),
        (&[("--dev", "nfet_g5v0d10v5")], "--dev", "allowed cap_mim_m3_1"),
        (&[("-o", "9bad")], "-o", "a letter, then letters, digits or _"),
    ];
    let mut failures = Vec::new();
    for (changes, argument, allowed) in cases {
        let scratch = Scratch::new("carray-bad");
        let out = scratch.join("out");
        fs::create_dir_all(&out).unwrap();
        let prefix = text(&out.join(changes.iter().find(|(f, _)| *f == "-o").map_or("carray_mim_4", |(_, v)| *v)));
        let mut changes: Vec<(&str, &str)> = changes.iter().filter(|(f, _)| *f != "-o").copied().collect();
        changes.push(("-o", &prefix));
        let output = carray_in(&scratch.0, &changes, &[]);
        let message = stderr(&output);
        let line = message.lines().next().unwrap_or_default();
        let case = format!("{changes:?}");
        if output.status.code() != Some(2) {
            failures.push(format!("{case}: exit {:?}, want 2", output.status.code()));
        }
        if message.lines().count() != 1 {
            failures.push(format!("{case}: stderr has {} lines: {message:?}", message.lines().count()));
        }
        if !line.starts_with(&format!("error: {argument} ")) {
            failures.push(format!("{case}: stderr does not name {argument}: {line:?}"));
        }
        if !line.contains(allowed) {
            failures.push(format!("{case}: stderr does not say {allowed:?}: {line:?}"));
        }
        if !output.stdout.is_empty() {
            failures.push(format!("{case}: stdout {:?}", stdout(&output)));
        }
        if entries(&scratch.0) != ["out"] {
            failures.push(format!("{case}: left {:?}", entries(&scratch.0)));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn default_call_writes_three_views_of_carray_mim_4_under_build() {
    let scratch = Scratch::new("carray-default");
    let output = Command::new(env!("CARGO_BIN_EXE_wacstriptile"))
        .args(["prim", "carray", "--dev", "cap_mim_m3_1", "--units", "4"])
        .current_dir(&scratch.0)
        .output()
        .expect("the command starts");
    let line = succeeded(&output);
    let (cell, width, height, area, devices) = summary(&line);
    assert_eq!(cell, "carray_mim_4");
    assert_eq!((width, height, devices), (11_120, 11_120, 4), "{line}");
    assert!((area - 123.65).abs() < 0.005 + 1e-9, "{line}");
    assert_eq!(entries(&scratch.0), ["build", "build/carray_mim_4.gds", "build/carray_mim_4.lef", "build/carray_mim_4.spice"]);
}

#[test]
fn json_summary_matches_the_line() {
    let scratch = Scratch::new("carray-json");
    let line = succeeded(&carray_in(&scratch.0, &[("-o", "line/carray_mim_4")], &[]));
    let printed = succeeded(&carray_in(&scratch.0, &[("-o", "json/carray_mim_4")], &["--json"]));
    let (cell, width, height, area, devices) = summary(&line);
    let value: Value = serde_json::from_str(&printed).unwrap_or_else(|e| panic!("not JSON: {e}: {printed:?}"));
    let object = value.as_object().unwrap_or_else(|| panic!("not one object: {printed}"));
    let mut keys: Vec<&str> = object.keys().map(String::as_str).collect();
    keys.sort();
    assert_eq!(keys, ["area_um2", "cell", "devices", "height_um", "width_um"]);
    let figure = |key: &str| object[key].as_f64().unwrap_or_else(|| panic!("{key} is not a number: {printed}"));
    assert_eq!(object["cell"].as_str(), Some(cell.as_str()));
    assert_eq!(object["devices"].as_u64(), Some(devices as u64));
    assert_eq!(((figure("width_um") * 1000.0).round() as i64, (figure("height_um") * 1000.0).round() as i64), (width, height));
    assert!((figure("area_um2") - area).abs() <= 0.005 + 1e-9, "{printed} against {line}");
}

#[test]
fn netlist_has_one_kit_line_per_plate_top_plate_first() {
    let scratch = Scratch::new("carray-spice");
    for (units, w, l, params) in [("4", "5", "5", "l=5 w=5"), ("3", "7.5", "2.005", "l=2.005 w=7.5"), ("1", "30", "30", "l=30 w=30")] {
        let name = format!("carray_{units}");
        succeeded(&carray_in(&scratch.0, &[("--units", units), ("--w", w), ("--l", l), ("-o", &name)], &[]));
        let path = scratch.join(&format!("{name}.spice"));
        let netlist = fs::read_to_string(&path).unwrap();
        let mut subckts = Vec::new();
        let mut devices = Vec::new();
        for line in netlist.lines() {
            assert!(!line.to_ascii_lowercase().split_whitespace().any(|t| t.starts_with("m=")), "m= in {line}");
            match line.split_whitespace().next() {
                Some(".subckt") => subckts.push(line.to_string()),
                Some(".ends") => {}
                Some(first) if first.starts_with('*') => {}
                Some(first) if first.starts_with('x') => devices.push(line.to_string()),
                _ => panic!("netlist line not understood: {line:?}"),
            }
        }
        assert_eq!(subckts, [format!(".subckt {name} C0 C1")]);
        let count: usize = units.parse().unwrap();
        assert_eq!(devices.len(), count, "{netlist}");
        for (k, device) in devices.iter().enumerate() {
            assert_eq!(device, &format!("xc{k} C0 C1 {MODEL} {params}"));
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
struct Rect {
    x0: i64,
    y0: i64,
    x1: i64,
    y1: i64,
}

impl Rect {
    fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

/// A closed boundary of four corners on axis-parallel edges; anything else fails.
fn gds_rect(points: &[gds21::GdsPoint]) -> Rect {
    assert_eq!(points.len(), 5, "a rectangle closes on its fifth point: {points:?}");
    assert_eq!(points[0], points[4], "{points:?}");
    for pair in points.windows(2) {
        assert!(pair[0].x == pair[1].x || pair[0].y == pair[1].y, "an edge is not axis-parallel: {points:?}");
    }
    let xs = points.iter().map(|p| p.x as i64);
    let ys = points.iter().map(|p| p.y as i64);
    let rect = Rect { x0: xs.clone().min().unwrap(), y0: ys.clone().min().unwrap(), x1: xs.max().unwrap(), y1: ys.max().unwrap() };
    assert!(rect.x0 < rect.x1 && rect.y0 < rect.y1, "an empty rectangle: {points:?}");
    rect
}

#[test]
fn gds_has_a_labelled_pin_for_each_port_in_the_top_cell() {
    let scratch = Scratch::new("carray-gds");
    // met3 for the bottom plate, met4 for the top plate: drawing, pin and label datatypes
    let layers = [("C1", 70), ("C0", 71)];
    for units in ["1", "4", "9"] {
        let name = format!("carray_{units}");
        succeeded(&carray_in(&scratch.0, &[("--units", units), ("-o", &name)], &[]));
        let lib = GdsLibrary::load(scratch.join(&format!("{name}.gds"))).expect("the GDS reads back");
        assert!((lib.units.0 - 1e-3).abs() < 1e-15 && (lib.units.1 - 1e-9).abs() < 1e-21, "{:?}", lib.units);
        assert_eq!(lib.structs.len(), 1, "one structure, the top cell");
        let top = &lib.structs[0];
        assert_eq!(top.name, name);

        let boundaries = |layer: i16, datatype: i16| -> Vec<Rect> {
            top.elems
                .iter()
                .filter_map(|e| match e {
                    GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (layer, datatype) => Some(gds_rect(&b.xy)),
                    _ => None,
                })
                .collect()
        };
        let capm = boundaries(89, 44);
        assert_eq!(capm.len(), units.parse::<usize>().unwrap());
        let mut labelled = Vec::new();
        for elem in &top.elems {
            if let GdsElement::GdsTextElem(t) = elem {
                let (port, layer) = layers.iter().find(|(p, _)| *p == t.string).unwrap_or_else(|| panic!("label {} names no port", t.string));
                assert_eq!((t.layer, t.texttype), (*layer, 5), "label {} is not on its metal's label datatype", t.string);
                let (x, y) = (t.xy.x as i64, t.xy.y as i64);
                let pin = boundaries(*layer, 16)
                    .into_iter()
                    .find(|p| p.contains_point(x, y))
                    .unwrap_or_else(|| panic!("label {port} at ({x}, {y}) is in no {layer}/16 pin"));
                assert!(boundaries(*layer, 20).iter().any(|d| d.contains(&pin)), "pin of {port} {pin:?} is not drawn on {layer}/20");
                if *port == "C1" {
                    assert!(capm.iter().all(|c| !c.overlaps(&pin)), "C1's pin {pin:?} lies over capm, which is the top plate in Magic");
                }
                labelled.push(port.to_string());
            }
        }
        labelled.sort();
        assert_eq!(labelled, ["C0", "C1"], "{name}");
    }
}

#[test]
fn gds_holds_only_the_plates_layers() {
    let scratch = Scratch::new("carray-layers");
    succeeded(&carray_in(&scratch.0, &[("-o", "carray_mim_4")], &[]));
    let lib = GdsLibrary::load(scratch.join("carray_mim_4.gds")).expect("the GDS reads back");
    let mut found = Vec::new();
    for elem in &lib.structs[0].elems {
        let key = match elem {
            GdsElement::GdsBoundary(b) => (b.layer, b.datatype),
            GdsElement::GdsTextElem(t) => (t.layer, t.texttype),
            other => panic!("unexpected element {other:?}"),
        };
        if !found.contains(&key) {
            found.push(key);
        }
    }
    found.sort();
    assert_eq!(found, [(70, 5), (70, 16), (70, 20), (70, 44), (71, 5), (71, 16), (71, 20), (89, 44)]);
}

#[test]
fn lef_has_one_macro_of_the_printed_size_with_a_pin_per_port() {
    let scratch = Scratch::new("carray-lef");
    let line = succeeded(&carray_in(&scratch.0, &[("-o", "carray_mim_4")], &[]));
    let (_, width, height, _, _) = summary(&line);
    let path = scratch.join("carray_mim_4.lef");
    let raw = fs::read_to_string(&path).unwrap();
    let macro_lines: Vec<&str> = raw.lines().map(str::trim).filter(|l| l.starts_with("MACRO")).collect();
    assert_eq!(macro_lines, ["MACRO carray_mim_4"]);

    let lib = LefLibrary::open(&path).unwrap_or_else(|e| panic!("{}: {e:?}", path.display()));
    assert_eq!(lib.macros.len(), 1);
    let cell = &lib.macros[0];
    assert_eq!(cell.name, "carray_mim_4");
    let (w, h) = cell.size.expect("SIZE is given");
    assert_eq!((nm(&w.to_string()), nm(&h.to_string())), (width, height));

    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["C0", "C1"]);
    for (pin, metal) in cell.pins.iter().zip(["met4", "met3"]) {
        let layers: Vec<_> = pin.ports.iter().flat_map(|p| &p.layers).collect();
        assert_eq!(layers.len(), 1, "pin {}", pin.name);
        assert_eq!(layers[0].layer_name, metal, "pin {}", pin.name);
        assert_eq!(layers[0].geometries.len(), 1, "pin {}", pin.name);
        let LefGeometry::Shape(LefShape::Rect(a, b)) = &layers[0].geometries[0] else {
            panic!("pin {} has a shape other than a rectangle", pin.name);
        };
        let (x0, y0, x1, y1) = (nm(&a.x.to_string()), nm(&a.y.to_string()), nm(&b.x.to_string()), nm(&b.y.to_string()));
        assert!(0 <= x0 && x0 < x1 && x1 <= width, "pin {} x {x0}..{x1}", pin.name);
        assert!(0 <= y0 && y0 < y1 && y1 <= height, "pin {} y {y0}..{y1}", pin.name);
    }
    let obstructed: Vec<&str> = cell.obs.iter().map(|l| l.layer_name.as_str()).collect();
    assert!(obstructed.contains(&"met3") && obstructed.contains(&"met4"), "{obstructed:?}");
}
