use std::fs;
use std::path::Path;
use std::process::Output;

use gds21::{GdsElement, GdsLibrary};

#[allow(dead_code)]
mod common;
use common::{
    assert_within, entries, json_object, layer_rects, lef_macro, pin_layers, pin_under, prim, refused, run, succeeded, summary, text, BadCase, Scratch,
};

const MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// The carray_mim_4 call's settings.
const CARRAY_MIM_4: [(&str, &str); 4] = [("--dev", "cap_mim_m3_1"), ("--units", "4"), ("--w", "5"), ("--l", "5")];

/// The carray_mim_4 call with some values changed or added, then the given switches, run in `dir`.
fn carray_in(dir: &Path, changes: &[(&str, &str)], switches: &[&str]) -> Output {
    prim("carray", &CARRAY_MIM_4, changes, switches, Some(dir))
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
        let case = format!("{changes:?}");
        if let Err(why) = refused(&output, argument, allowed) {
            failures.push(format!("{case}: {why}"));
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
    let output = run(&["prim", "carray", "--dev", "cap_mim_m3_1", "--units", "4"], Some(&scratch.0));
    let line = succeeded(&output);
    let printed = summary(&line);
    assert_eq!(printed.cell, "carray_mim_4");
    assert_eq!((printed.width_nm(), printed.height_nm(), printed.devices), (11_120, 11_120, 4), "{line}");
    assert!((printed.area_um2() - 123.65).abs() < 0.005 + 1e-9, "{line}");
    assert_eq!(entries(&scratch.0), ["build", "build/carray_mim_4.gds", "build/carray_mim_4.lef", "build/carray_mim_4.spice"]);
}

#[test]
fn json_summary_matches_the_line() {
    let scratch = Scratch::new("carray-json");
    let line = succeeded(&carray_in(&scratch.0, &[("-o", "line/carray_mim_4")], &[]));
    let printed = succeeded(&carray_in(&scratch.0, &[("-o", "json/carray_mim_4")], &["--json"]));
    let expected = summary(&line);
    let object = json_object(&printed);
    let figure = |key: &str| object[key].as_f64().unwrap_or_else(|| panic!("{key} is not a number: {printed}"));
    assert_eq!(object["cell"].as_str(), Some(expected.cell.as_str()));
    assert_eq!(object["devices"].as_u64(), Some(expected.devices as u64));
    assert_eq!(
        ((figure("width_um") * 1000.0).round() as i64, (figure("height_um") * 1000.0).round() as i64),
        (expected.width_nm(), expected.height_nm())
    );
    assert!((figure("area_um2") - expected.area_um2()).abs() <= 0.005 + 1e-9, "{printed} against {line}");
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

        let capm = layer_rects(top, 89, 44);
        assert_eq!(capm.len(), units.parse::<usize>().unwrap());
        let mut labelled = Vec::new();
        for elem in &top.elems {
            if let GdsElement::GdsTextElem(t) = elem {
                let (port, layer) = layers.iter().find(|(p, _)| *p == t.string).unwrap_or_else(|| panic!("label {} names no port", t.string));
                assert_eq!((t.layer, t.texttype), (*layer, 5), "label {} is not on its metal's label datatype", t.string);
                let pin = pin_under(top, *layer, port, t.xy.x as i64, t.xy.y as i64);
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
    let printed = summary(&line);
    let (width, height) = (printed.width_nm(), printed.height_nm());
    let cell = lef_macro(&scratch.join("carray_mim_4.lef"), "carray_mim_4", width, height);

    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["C0", "C1"]);
    for (pin, metal) in cell.pins.iter().zip(["met4", "met3"]) {
        let layers = pin_layers(pin);
        assert_eq!(layers.len(), 1, "pin {}", pin.name);
        assert_eq!(layers[0].0, metal, "pin {}", pin.name);
        assert_eq!(layers[0].1.len(), 1, "pin {}", pin.name);
        assert_within(&pin.name, &layers[0].1[0], width, height);
    }
    let obstructed: Vec<&str> = cell.obs.iter().map(|l| l.layer_name.as_str()).collect();
    assert!(obstructed.contains(&"met3") && obstructed.contains(&"met4"), "{obstructed:?}");
}
