use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefPinUse, LefShape};
use serde_json::Value;

#[allow(dead_code)]
mod common;
use common::Scratch;

const PORTS: [&str; 5] = ["A1", "A2", "B1", "B2", "SUB"];

/// Values changed from rarray_xhigh_12_ab's, with the argument the refusal must name and what
/// it must allow.
type BadCase = (&'static [(&'static str, &'static str)], &'static str, &'static str);

/// The rarray_xhigh_12_ab call's settings.
const RARRAY: [(&str, &str); 5] = [("--dev", "res_xhigh_po"), ("--w", "0.35"), ("--l", "10"), ("--units", "12"), ("--interleave", "AB")];

/// The rarray_xhigh_12_ab call with some values changed or added, then the given switches,
/// run in `dir`.
fn rarray(dir: &Path, changes: &[(&str, &str)], switches: &[&str]) -> Output {
    let mut args: Vec<String> = vec!["prim".into(), "rarray".into()];
    for (flag, value) in RARRAY {
        let value = changes.iter().find(|(f, _)| *f == flag).map_or(value, |(_, v)| *v);
        args.extend([flag.to_string(), value.to_string()]);
    }
    for (flag, value) in changes.iter().filter(|(f, _)| !RARRAY.iter().any(|(r, _)| r == f)) {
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
            names.push(format!("{name}/"));
        } else {
            names.push(name);
        }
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

fn with_extension(prefix: &Path, extension: &str) -> PathBuf {
    let mut name = prefix.as_os_str().to_owned();
    name.push(".");
    name.push(extension);
    PathBuf::from(name)
}

fn nm(text: &str) -> i64 {
    let um: f64 = text.parse().unwrap_or_else(|_| panic!("not a number: {text:?}"));
    (um * 1000.0).round() as i64
}

/// The printed line `NAME width W um height H um area A um2 devices N`: name, width and
/// height in nm, area in um2 and devices.
fn summary(line: &str) -> (String, i64, i64, f64, usize) {
    let tokens: Vec<&str> = line.split(' ').collect();
    let [cell, "width", width, "um", "height", height, "um", "area", area, "um2", "devices", devices] = tokens.as_slice() else {
        panic!("summary line not understood: {line:?}");
    };
    (cell.to_string(), nm(width), nm(height), area.parse().expect("area is a number"), devices.parse().expect("devices is a count"))
}

#[test]
fn bad_input_exits_2_naming_the_argument_and_writes_nothing() {
    let cases: &[BadCase] = &[
        (&[("--w", "0.5")], "--w", "0.35, 0.69, 1.41, 2.85 or 5.73 um"),
        (&[("--w", "0.36")], "--w", "0.35, 0.69, 1.41, 2.85 or 5.73 um"),
        (&[("--w", "u")], "--w", "give a length in um"),
        (&[("--l", "0.505")], "--l", "0.51 to 1000 um"),
        (&[("--l", "10.002")], "--l", "on the 5 nm grid"),
        (&[("--l", "um")], "--l", "give a length in um"),
        (&[("--units", "0")], "--units", "give 2 to 400 stripes"),
        (&[("--units", "x")], "--units", "give a count"),
        (&[("--units", "11")], "--units", "give --ratio, such as 6:5"),
        (&[("--ratio", "7:4")], "--ratio", "sum to --units 12"),
        (&[("--ratio", "4:4:4")], "--ratio", "sum to --units 12"),
        (&[("--ratio", "x:4")], "--ratio", "whole unit counts of 1 or more"),
        (&[("--ratio", "12:0")], "--ratio", "whole unit counts of 1 or more"),
        (&[("--interleave", "ABA")], "--interleave", "3 letters for --units 12"),
        (&[("--interleave", "ABCABCABCABC")], "--interleave", "one capital letter A or B"),
        (&[("--interleave", "abababababab")], "--interleave", "one capital letter A or B"),
        (&[("--interleave", "AAAAAAAAAAAA")], "--interleave", "A and B at least one stripe each"),
        (&[("--interleave", "ABABABABABAB"), ("--ratio", "8:4")], "--ratio", "holds 6:6"),
        (&[("--dummies", "x")], "--dummies", "give a count"),
        (&[("--dummies", "5")], "--dummies", "allowed 0 to 4"),
        (&[("--dev", "nokit_res")], "--dev", "allowed res_xhigh_po"),
        (&[("-o", "out/9bad")], "-o", "a letter, then letters, digits or _"),
    ];
    let mut failures = Vec::new();
    for (changes, argument, allowed) in cases {
        let scratch = Scratch::new("rarray-bad");
        let output = rarray(&scratch.0, changes, &[]);
        let message = stderr(&output);
        let line = message.lines().next().unwrap_or_default();
        let case = format!("{changes:?}");
        if output.status.code() != Some(2) {
            failures.push(format!("{case}: exit {:?}, want 2", output.status.code()));
        }
        if message.lines().count() != 1 {
            failures.push(format!("{case}: stderr has {} lines: {message:?}", message.lines().count()));
        }
        if !line.starts_with(&format!("error: {argument} ")) || !line.contains(allowed) {
            failures.push(format!("{case}: stderr does not name {argument} with {allowed:?}: {line:?}"));
        }
        if !output.stdout.is_empty() {
            failures.push(format!("{case}: stdout {:?}", stdout(&output)));
        }
        if !entries(&scratch.0).is_empty() {
            failures.push(format!("{case}: left {:?}", entries(&scratch.0)));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn default_call_writes_three_views_under_build() {
    let scratch = Scratch::new("rarray-default");
    let line = succeeded(&rarray(&scratch.0, &[], &[]));
    assert_eq!(
        entries(&scratch.0),
        ["build/", "build/rarray_xhigh_12_ab.gds", "build/rarray_xhigh_12_ab.lef", "build/rarray_xhigh_12_ab.spice"]
    );
    let (cell, width, height, area, devices) = summary(&line);
    assert_eq!(cell, "rarray_xhigh_12_ab");
    assert_eq!(devices, 14, "12 stripes and 2 dummies");
    assert!((width as f64 * height as f64 / 1e6 - area).abs() <= 0.005 + 1e-9, "{line}");
}

#[test]
fn unequal_split_and_explicit_pattern_name_the_cell() {
    let scratch = Scratch::new("rarray-names");
    let split = succeeded(&rarray(&scratch.0, &[("--ratio", "8:4")], &[]));
    assert_eq!(summary(&split).0, "rarray_xhigh_12_ab_8_4");
    let pattern = succeeded(&rarray(&scratch.0, &[("--units", "4"), ("--interleave", "ABBA"), ("--dummies", "0")], &[]));
    assert_eq!(summary(&pattern).0, "rarray_xhigh_4_abba");
    assert_eq!(summary(&pattern).4, 4);
    let odd = succeeded(&rarray(&scratch.0, &[("--units", "3"), ("--interleave", "ABA")], &[]));
    assert_eq!(summary(&odd).0, "rarray_xhigh_3_aba_2_1");
}

#[test]
fn json_summary_is_one_object_matching_the_line() {
    let scratch = Scratch::new("rarray-json");
    let line = succeeded(&rarray(&scratch.0, &[("-o", "line/r")], &[]));
    let printed = succeeded(&rarray(&scratch.0, &[("-o", "json/r")], &["--json"]));
    let value: Value = serde_json::from_str(&printed).unwrap_or_else(|e| panic!("not JSON: {e}: {printed:?}"));
    let object = value.as_object().unwrap_or_else(|| panic!("not one object: {printed}"));
    let mut keys: Vec<&str> = object.keys().map(String::as_str).collect();
    keys.sort();
    assert_eq!(keys, ["area_um2", "cell", "devices", "height_um", "width_um"]);
    let (cell, width, height, area, devices) = summary(&line);
    assert_eq!(object["cell"].as_str(), Some(cell.as_str()));
    assert_eq!(object["devices"].as_u64(), Some(devices as u64));
    assert_eq!(nm(&object["width_um"].to_string()), width);
    assert_eq!(nm(&object["height_um"].to_string()), height);
    assert!((object["area_um2"].as_f64().unwrap() - area).abs() <= 0.005 + 1e-9, "{printed} against {line}");
}

#[test]
fn netlist_has_one_kit_line_per_stripe_without_multiplier() {
    let scratch = Scratch::new("rarray-spice");
    for (width, model) in [("0.35", "sky130_fd_pr__res_xhigh_po_0p35"), ("5.73", "sky130_fd_pr__res_xhigh_po_5p73")] {
        let prefix = format!("out_{}/r", width.replace('.', ""));
        succeeded(&rarray(&scratch.0, &[("-o", &prefix), ("--w", width), ("--dummies", "2")], &[]));
        let text = fs::read_to_string(with_extension(&scratch.join(&prefix), "spice")).unwrap();
        assert!(!text.to_ascii_lowercase().contains("m="), "{text}");
        let mut subckt = Vec::new();
        let mut devices = Vec::new();
        for line in text.lines() {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            match tokens.first() {
                Some(&".subckt") => subckt = tokens.clone(),
                Some(&".ends") => assert_eq!(tokens.len(), 1),
                Some(first) if first.starts_with('*') => {}
                Some(first) if first.starts_with('x') => devices.push(tokens.clone()),
                _ => panic!("line not understood: {line:?}"),
            }
        }
        assert_eq!(subckt, [".subckt", "r", "A1", "A2", "B1", "B2", "SUB"]);
        assert_eq!(devices.len(), 16, "12 stripes and 4 dummies: {text}");
        for device in &devices {
            assert_eq!(device.len(), 6, "{device:?}");
            assert_eq!(device[3..], ["SUB", model, "l=10"], "{device:?}");
        }
        let dummies = devices.iter().filter(|d| d[1] == "SUB" && d[2] == "SUB").count();
        assert_eq!(dummies, 4);
    }
}

#[derive(Clone, Copy, Debug)]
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
}

fn gds_rect(points: &[gds21::GdsPoint]) -> Rect {
    assert_eq!(points.len(), 5, "a rectangle closes on its fifth point: {points:?}");
    let xs = points.iter().map(|p| p.x as i64);
    let ys = points.iter().map(|p| p.y as i64);
    Rect { x0: xs.clone().min().unwrap(), y0: ys.clone().min().unwrap(), x1: xs.max().unwrap(), y1: ys.max().unwrap() }
}

#[test]
fn gds_top_cell_has_a_labelled_pin_for_every_port() {
    let scratch = Scratch::new("rarray-gds");
    succeeded(&rarray(&scratch.0, &[("-o", "out/rarray_xhigh_12_ab")], &[]));
    let lib = GdsLibrary::load(scratch.join("out/rarray_xhigh_12_ab.gds")).expect("the GDS reads back");
    assert_eq!(lib.structs.len(), 1, "one structure, no instances");
    let top = &lib.structs[0];
    assert_eq!(top.name, "rarray_xhigh_12_ab");
    let mut pins = Vec::new();
    let mut drawn = Vec::new();
    let mut labels = Vec::new();
    for elem in &top.elems {
        match elem {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (68, 16) => pins.push(gds_rect(&b.xy)),
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (68, 20) => drawn.push(gds_rect(&b.xy)),
            GdsElement::GdsTextElem(t) => {
                assert_eq!((t.layer, t.texttype), (68, 5), "label {} is not on met1's label datatype", t.string);
                labels.push((t.string.clone(), t.xy.x as i64, t.xy.y as i64));
            }
            _ => {}
        }
    }
    let mut named: Vec<&str> = labels.iter().map(|(n, _, _)| n.as_str()).collect();
    named.sort();
    assert_eq!(named, ["A1", "A2", "B1", "B2", "SUB"]);
    for (name, x, y) in &labels {
        let pin = pins.iter().find(|p| p.contains_point(*x, *y)).unwrap_or_else(|| panic!("label {name} at ({x}, {y}) is in no 68/16 pin"));
        assert!(drawn.iter().any(|d| d.contains(pin)), "pin of {name} {pin:?} is not drawn on 68/20");
    }
    assert_eq!(pins.len(), PORTS.len());
}

#[test]
fn lef_reads_back_with_a_met1_pin_per_port_and_sub_as_ground() {
    let scratch = Scratch::new("rarray-lef");
    let line = succeeded(&rarray(&scratch.0, &[("-o", "out/rarray_xhigh_12_ab")], &[]));
    let (_, width, height, _, _) = summary(&line);
    let path = scratch.join("out/rarray_xhigh_12_ab.lef");
    let raw = fs::read_to_string(&path).unwrap();
    let macro_lines: Vec<&str> = raw.lines().map(str::trim).filter(|l| l.starts_with("MACRO")).collect();
    assert_eq!(macro_lines, ["MACRO rarray_xhigh_12_ab"]);
    let lib = LefLibrary::open(&path).unwrap_or_else(|e| panic!("{}: {e:?}", path.display()));
    assert_eq!(lib.macros.len(), 1);
    let cell = &lib.macros[0];
    let (w, h) = cell.size.expect("SIZE is given");
    assert_eq!((nm(&w.to_string()), nm(&h.to_string())), (width, height));
    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, PORTS);
    for pin in &cell.pins {
        let expected = if pin.name == "SUB" { LefPinUse::Ground } else { LefPinUse::Signal };
        assert_eq!(pin.use_, Some(expected), "pin {}", pin.name);
        let layers: Vec<_> = pin.ports.iter().flat_map(|p| &p.layers).collect();
        assert!(!layers.is_empty(), "pin {} has no shape", pin.name);
        for layer in layers {
            assert_eq!(layer.layer_name, "met1", "pin {}", pin.name);
            for geometry in &layer.geometries {
                let LefGeometry::Shape(LefShape::Rect(a, b)) = geometry else {
                    panic!("pin {} has a shape other than a rectangle: {geometry:?}", pin.name);
                };
                let (x0, y0, x1, y1) = (nm(&a.x.to_string()), nm(&a.y.to_string()), nm(&b.x.to_string()), nm(&b.y.to_string()));
                assert!(0 <= x0 && x0 < x1 && x1 <= width && 0 <= y0 && y0 < y1 && y1 <= height, "pin {} {x0} {y0} {x1} {y1}", pin.name);
            }
        }
    }
}
