use std::fs;
use std::path::Path;
use std::process::Output;

use gds21::GdsLibrary;
use lef21::LefPinUse;

#[allow(dead_code)]
mod common;
use common::{
    assert_within, json_object, labels_on, layer_rects, lef_macro, nm, pin_layers, pin_under, prim, refused, succeeded, summary, with_extension, BadCase,
    Scratch,
};

const PORTS: [&str; 5] = ["A1", "A2", "B1", "B2", "SUB"];

/// The rarray_xhigh_12_ab call's settings.
const RARRAY: [(&str, &str); 5] = [("--dev", "res_xhigh_po"), ("--w", "0.35"), ("--l", "10"), ("--units", "12"), ("--interleave", "AB")];

/// The rarray_xhigh_12_ab call with some values changed or added, then the given switches,
/// run in `dir`.
fn rarray(dir: &Path, changes: &[(&str, &str)], switches: &[&str]) -> Output {
    prim("rarray", &RARRAY, changes, switches, Some(dir))
}

/// Names in a folder and its subfolders as `common::entries` gives them, with a slash after
/// each folder's own name.
fn entries(dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = common::entries(dir).into_iter().map(|name| if dir.join(&name).is_dir() { format!("{name}/") } else { name }).collect();
    names.sort();
    names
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
        let case = format!("{changes:?}");
        if let Err(why) = refused(&output, argument, allowed) {
            failures.push(format!("{case}: {why}"));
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
    let printed = summary(&line);
    assert_eq!(printed.cell, "rarray_xhigh_12_ab");
    assert_eq!(printed.devices, 14, "12 stripes and 2 dummies");
    assert!((printed.width_nm() as f64 * printed.height_nm() as f64 / 1e6 - printed.area_um2()).abs() <= 0.005 + 1e-9, "{line}");
}

#[test]
fn unequal_split_and_explicit_pattern_name_the_cell() {
    let scratch = Scratch::new("rarray-names");
    let split = succeeded(&rarray(&scratch.0, &[("--ratio", "8:4")], &[]));
    assert_eq!(summary(&split).cell, "rarray_xhigh_12_ab_8_4");
    let pattern = succeeded(&rarray(&scratch.0, &[("--units", "4"), ("--interleave", "ABBA"), ("--dummies", "0")], &[]));
    assert_eq!(summary(&pattern).cell, "rarray_xhigh_4_abba");
    assert_eq!(summary(&pattern).devices, 4);
    let odd = succeeded(&rarray(&scratch.0, &[("--units", "3"), ("--interleave", "ABA")], &[]));
    assert_eq!(summary(&odd).cell, "rarray_xhigh_3_aba_2_1");
}

#[test]
fn json_summary_is_one_object_matching_the_line() {
    let scratch = Scratch::new("rarray-json");
    let line = succeeded(&rarray(&scratch.0, &[("-o", "line/r")], &[]));
    let printed = succeeded(&rarray(&scratch.0, &[("-o", "json/r")], &["--json"]));
    let object = json_object(&printed);
    let expected = summary(&line);
    assert_eq!(object["cell"].as_str(), Some(expected.cell.as_str()));
    assert_eq!(object["devices"].as_u64(), Some(expected.devices as u64));
    assert_eq!(nm(&object["width_um"].to_string()), expected.width_nm());
    assert_eq!(nm(&object["height_um"].to_string()), expected.height_nm());
    assert!((object["area_um2"].as_f64().unwrap() - expected.area_um2()).abs() <= 0.005 + 1e-9, "{printed} against {line}");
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

#[test]
fn gds_top_cell_has_a_labelled_pin_for_every_port() {
    let scratch = Scratch::new("rarray-gds");
    succeeded(&rarray(&scratch.0, &[("-o", "out/rarray_xhigh_12_ab")], &[]));
    let lib = GdsLibrary::load(scratch.join("out/rarray_xhigh_12_ab.gds")).expect("the GDS reads back");
    assert_eq!(lib.structs.len(), 1, "one structure, no instances");
    let top = &lib.structs[0];
    assert_eq!(top.name, "rarray_xhigh_12_ab");
    let labels = labels_on(top, 68);
    let mut named: Vec<&str> = labels.iter().map(|(n, _, _)| n.as_str()).collect();
    named.sort();
    assert_eq!(named, ["A1", "A2", "B1", "B2", "SUB"]);
    for (name, x, y) in &labels {
        pin_under(top, 68, name, *x, *y);
    }
    assert_eq!(layer_rects(top, 68, 16).len(), PORTS.len());
}

#[test]
fn lef_reads_back_with_a_met1_pin_per_port_and_sub_as_ground() {
    let scratch = Scratch::new("rarray-lef");
    let line = succeeded(&rarray(&scratch.0, &[("-o", "out/rarray_xhigh_12_ab")], &[]));
    let printed = summary(&line);
    let (width, height) = (printed.width_nm(), printed.height_nm());
    let cell = lef_macro(&scratch.join("out/rarray_xhigh_12_ab.lef"), "rarray_xhigh_12_ab", width, height);
    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, PORTS);
    for pin in &cell.pins {
        let expected = if pin.name == "SUB" { LefPinUse::Ground } else { LefPinUse::Signal };
        assert_eq!(pin.use_, Some(expected), "pin {}", pin.name);
        let layers = pin_layers(pin);
        assert!(!layers.is_empty(), "pin {} has no shape", pin.name);
        for (layer, rects) in &layers {
            assert_eq!(layer, "met1", "pin {}", pin.name);
            for rect in rects {
                assert_within(&pin.name, rect, width, height);
            }
        }
    }
}
