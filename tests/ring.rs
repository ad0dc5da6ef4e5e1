use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct};

use wacstriptile::prim::mirror::{self, MirrorParams};
use wacstriptile::read;
use wacstriptile::tech::{Layer, Rules};

#[allow(dead_code)]
mod common;
use common::{
    entries, gds_of, json_object, labels_on, layer_rects, lef_macro, mirror_into, pin_layers, referenced, refused, run, stderr, structure, succeeded, summary,
    text, top_names, with_extension, Scratch,
};

/// The prefix of mir114's files, drawn by the command into `dir`.
fn mirror_files(dir: &Path) -> PathBuf {
    mirror_into(dir, "mir114", &[], &[]).0
}

fn ring(kind: &str, around: &Path, output: &Path, switches: &[&str]) -> Output {
    let (around, output) = (text(around), text(output));
    let mut args = vec!["prim", "ring", "--kind", kind, "--around", &around, "-o", &output];
    args.extend(switches);
    run(&args, None)
}

fn subckt_line(path: &Path, name: &str) -> Vec<String> {
    let text = fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let line = text.lines().find(|l| l.starts_with(&format!(".subckt {name} "))).unwrap_or_else(|| panic!("no .subckt {name} in {text}"));
    line.split_whitespace().skip(2).map(str::to_string).collect()
}

#[test]
fn a_ptap_ring_round_mir114_writes_three_views_and_takes_b() {
    // without -o the ring is written under build/ of the folder the command runs in
    let scratch = Scratch::new("ring-ptap");
    let inner = mirror_files(&scratch.join("build"));
    let output = run(&["prim", "ring", "--kind", "ptap", "--around", "build/mir114"], Some(&scratch.0));
    let line = succeeded(&output);
    let tokens: Vec<&str> = line.split(' ').collect();
    assert!(matches!(tokens.as_slice(), ["mir114_ring", "width", _, "um", "height", _, "um", "area", _, "um2", "devices", "14"]), "{line}");
    let build = inner.parent().unwrap().to_path_buf();
    assert_eq!(entries(&build), ["mir114.gds", "mir114.lef", "mir114.spice", "mir114_ring.gds", "mir114_ring.lef", "mir114_ring.spice"]);
    assert_eq!(subckt_line(&build.join("mir114_ring.spice"), "mir114_ring"), ["D0", "D1", "D2", "S", "B"]);
    let netlist = fs::read_to_string(build.join("mir114_ring.spice")).unwrap();
    assert!(netlist.contains("\nxmir114 D0 D1 D2 S B mir114\n"), "{netlist}");
}

#[test]
fn every_kind_takes_or_adds_its_port() {
    let scratch = Scratch::new("ring-kinds");
    let inner = mirror_files(&scratch.0);
    for (kind, name, last) in [("ptap", "mir114_ring", "B"), ("ntap", "mir114_nwring", "VNW"), ("dnwell", "mir114_dnwring", "VDNW")] {
        let prefix = scratch.join(name);
        succeeded(&ring(kind, &inner, &prefix, &[]));
        let ports = subckt_line(&with_extension(&prefix, "spice"), name);
        assert_eq!(ports.last().map(String::as_str), Some(last), "{kind}: {ports:?}");
        assert_eq!(ports[..5], ["D0", "D1", "D2", "S", "B"], "{kind}");
    }
}

#[test]
fn json_summary_names_the_ring() {
    let scratch = Scratch::new("ring-json");
    let inner = mirror_files(&scratch.0);
    let printed = succeeded(&ring("ptap", &inner, &scratch.join("out").join("mir114_ring"), &["--json"]));
    let value = json_object(&printed);
    assert_eq!(value["cell"].as_str(), Some("mir114_ring"));
    assert_eq!(value["devices"].as_u64(), Some(14));
    let (w, h, a) = (value["width_um"].as_f64().unwrap(), value["height_um"].as_f64().unwrap(), value["area_um2"].as_f64().unwrap());
    assert!((w * h - a).abs() < 1e-3, "{printed}");
}

#[test]
fn a_second_ring_of_the_same_kind_is_refused_and_writes_nothing() {
    let scratch = Scratch::new("ring-second");
    let inner = mirror_files(&scratch.0);
    let ringed = scratch.join("mir114_ring");
    succeeded(&ring("ptap", &inner, &ringed, &[]));
    let out = scratch.join("out");
    fs::create_dir_all(&out).unwrap();
    let output = ring("ptap", &ringed, &out.join("again"), &[]);
    refused(&output, "--around", "already has a ptap ring").unwrap();
    assert!(stderr(&output).contains(&text(&ringed)), "{}", stderr(&output));
    assert!(entries(&out).is_empty(), "{:?}", entries(&out));

    // a ring of another kind round the ringed cell is allowed, and a ptap ring round that is not
    let twice = out.join("mir114_ring_nw");
    succeeded(&ring("ntap", &ringed, &twice, &[]));
    assert_eq!(subckt_line(&with_extension(&twice, "spice"), "mir114_ring_nw"), ["D0", "D1", "D2", "S", "B", "VNW"]);
    let output = ring("ptap", &twice, &out.join("thrice"), &[]);
    refused(&output, "--around", "already has a ptap ring (in mir114_ring)").unwrap();
    assert_eq!(entries(&out), ["mir114_ring_nw.gds", "mir114_ring_nw.lef", "mir114_ring_nw.spice"]);
}

fn save(lib: &GdsLibrary, prefix: &Path) {
    let mut bytes = Vec::new();
    lib.write(&mut bytes).unwrap();
    fs::write(with_extension(prefix, "gds"), bytes).unwrap();
}

fn boundary(layer: i16, datatype: i16, xy: &[(i32, i32)]) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: xy.iter().map(|&(x, y)| GdsPoint::new(x, y)).collect(), ..Default::default() })
}

/// A copy of mir114's files with `change` applied, in a folder of its own.
fn changed(scratch: &Scratch, tag: &str, change: &dyn Fn(&Path)) -> PathBuf {
    let dir = scratch.join(tag);
    fs::create_dir_all(&dir).unwrap();
    let prefix = mirror_files(&dir);
    fs::remove_file(with_extension(&prefix, "lef")).unwrap();
    change(&prefix);
    prefix
}

#[test]
fn files_that_are_missing_unreadable_or_not_ours_are_refused() {
    let scratch = Scratch::new("ring-bad");
    type Change = Box<dyn Fn(&Path)>;
    let square = [(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)];
    let cases: Vec<(&str, Change, &str)> = vec![
        ("no_gds", Box::new(|p: &Path| fs::remove_file(with_extension(p, "gds")).unwrap()), "mir114.gds: no such file"),
        ("no_spice", Box::new(|p: &Path| fs::remove_file(with_extension(p, "spice")).unwrap()), "mir114.spice: no such file"),
        ("garbled", Box::new(|p: &Path| fs::write(with_extension(p, "gds"), b"garbled, not a stream").unwrap()), "not a GDS stream"),
        (
            "truncated",
            Box::new(|p: &Path| {
                let bytes = fs::read(with_extension(p, "gds")).unwrap();
                fs::write(with_extension(p, "gds"), &bytes[..bytes.len() / 2]).unwrap();
            }),
            "not a GDS stream",
        ),
        (
            "polygon",
            Box::new(|p: &Path| {
                let mut lib = gds_of(p);
                lib.structs[0].elems.push(boundary(66, 20, &[(0, 0), (300, 0), (300, 300), (150, 300), (150, 150), (0, 150), (0, 0)]));
                save(&lib, p);
            }),
            "is not a rectangle",
        ),
        (
            "layer",
            Box::new(move |p: &Path| {
                let mut lib = gds_of(p);
                lib.structs[0].elems.push(boundary(99, 0, &square));
                save(&lib, p);
            }),
            "99/0",
        ),
        (
            "two_tops",
            Box::new(move |p: &Path| {
                let mut lib = gds_of(p);
                let mut other = GdsStruct::new("stray");
                other.elems.push(boundary(68, 20, &square));
                lib.structs.push(other);
                save(&lib, p);
            }),
            "2 top structures (mir114, stray)",
        ),
        (
            "no_subckt",
            Box::new(|p: &Path| {
                let path = with_extension(p, "spice");
                let netlist = fs::read_to_string(&path).unwrap().replace(".subckt mir114 ", ".subckt mirror ");
                fs::write(path, netlist).unwrap();
            }),
            "has no subcircuit mir114",
        ),
        (
            "ports",
            Box::new(|p: &Path| {
                let path = with_extension(p, "spice");
                let netlist = fs::read_to_string(&path).unwrap().replace(".subckt mir114 D0 D1 D2 S B", ".subckt mir114 D0 D1 D2 S B G");
                fs::write(path, netlist).unwrap();
            }),
            "port G of mir114 has no pin",
        ),
        (
            "pins",
            Box::new(|p: &Path| {
                let path = with_extension(p, "spice");
                let netlist = fs::read_to_string(&path).unwrap().replace(".subckt mir114 D0 D1 D2 S B", ".subckt mir114 D0 D1 D2 S");
                fs::write(path, netlist).unwrap();
            }),
            "pin B of mir114 in the GDS is no port",
        ),
        (
            "foreign_line",
            Box::new(|p: &Path| {
                let path = with_extension(p, "spice");
                let netlist = fs::read_to_string(&path).unwrap().replace(".ends", "R1 D0 S 1k\n.ends");
                fs::write(path, netlist).unwrap();
            }),
            "is not a line that our netlister writes",
        ),
    ];
    let mut failures = Vec::new();
    for (tag, change, says) in cases {
        let prefix = changed(&scratch, tag, &*change);
        let out = scratch.join(tag).join("out");
        let before = entries(&scratch.join(tag));
        let output = ring("ptap", &prefix, &out.join("mir114_ring"), &[]);
        if let Err(why) = refused(&output, "--around", says) {
            failures.push(format!("{tag}: {why}"));
        }
        if entries(&scratch.join(tag)) != before || !entries(&out).is_empty() {
            failures.push(format!("{tag}: files were written: {:?}", entries(&scratch.join(tag))));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn a_ring_cell_whose_gds_and_spice_place_different_instances_is_refused() {
    let scratch = Scratch::new("ring-instances");
    let inner = mirror_files(&scratch.0);
    let ringed = scratch.join("mir114_ring");
    succeeded(&ring("ptap", &inner, &ringed, &[]));
    let path = with_extension(&ringed, "spice");
    let netlist = fs::read_to_string(&path).unwrap();
    fs::write(&path, netlist.replace("xmir114 D0 D1 D2 S B mir114\n", "xmir114 D0 D1 D2 S B mir114\nxsecond D0 D1 D2 S B mir114\n")).unwrap();
    let output = ring("ntap", &ringed, &scratch.join("out"), &[]);
    refused(&output, "--around", "places 1 of mir114 in the GDS and 2 in the SPICE").unwrap();
    fs::write(&path, netlist.replace("xmir114 D0 D1 D2 S B mir114\n", "")).unwrap();
    let output = ring("ntap", &ringed, &scratch.join("out"), &[]);
    refused(&output, "--around", "disagree").unwrap();
    assert!(!with_extension(&scratch.join("out"), "gds").exists());
}

#[test]
fn bad_kind_and_name_are_refused() {
    let scratch = Scratch::new("ring-args");
    let inner = mirror_files(&scratch.0);
    refused(&ring("nokit_tap", &inner, &scratch.join("out"), &[]), "--kind", "allowed ptap, ntap, dnwell").unwrap();
    refused(&ring("ptap", &inner, &scratch.join("mir114"), &[]), "-o", "already holds a cell named mir114").unwrap();
    refused(&ring("ptap", &inner, &scratch.join("9ring"), &[]), "-o", "a letter").unwrap();
    refused(&ring("ptap", &scratch.join("absent"), &scratch.join("out"), &[]), "--around", "no such file").unwrap();
    assert_eq!(entries(&scratch.0), ["mir114.gds", "mir114.lef", "mir114.spice"]);
}

#[test]
fn a_mirror_reads_back_as_drawn() {
    let scratch = Scratch::new("ring-roundtrip");
    let prefix = mirror_files(&scratch.0);
    let drawn = mirror::draw(&MirrorParams::mir114(), &Rules::SKY130).unwrap().cell;
    let back = read::cell(&prefix, "--around").unwrap();
    assert_eq!(back.name, drawn.name);
    assert_eq!(back.ports, drawn.ports);
    assert_eq!(back.pins, drawn.pins);
    let key = |s: &wacstriptile::cell::Shape| (s.layer, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1);
    let mut a: Vec<_> = back.shapes.iter().map(key).collect();
    let mut b: Vec<_> = drawn.shapes.iter().map(key).collect();
    a.sort();
    b.sort();
    assert_eq!(a, b);
    let device = |d: &wacstriptile::cell::Device| (d.name.clone(), d.model.clone(), d.terminals.clone(), d.params.clone());
    assert_eq!(back.devices.iter().map(device).collect::<Vec<_>>(), drawn.devices.iter().map(device).collect::<Vec<_>>());
    assert!(back.instances.is_empty());
}

#[test]
fn a_ring_cell_reads_back_with_its_instance() {
    let scratch = Scratch::new("ring-readback");
    let inner = mirror_files(&scratch.0);
    let ringed = scratch.join("mir114_ring");
    succeeded(&ring("dnwell", &inner, &ringed, &[]));
    let back = read::cell(&ringed, "--around").unwrap();
    assert_eq!(back.ports, ["D0", "D1", "D2", "S", "B", "VDNW"]);
    assert_eq!(back.instances.len(), 1);
    assert_eq!(back.instances[0].cell.name, "mir114");
    assert_eq!(back.instances[0].connections, ["D0", "D1", "D2", "S", "B"]);
    assert_eq!(back.device_count(), 14);
    assert_eq!(back.rects_on(Layer::Dnwell).len(), 1);
}

#[test]
fn the_ring_gds_labels_every_port_on_a_pin_in_the_top_cell() {
    let scratch = Scratch::new("ring-gds");
    let inner = mirror_files(&scratch.0);
    for (kind, ports) in [("ptap", &["D0", "D1", "D2", "S", "B"][..]), ("ntap", &["D0", "D1", "D2", "S", "B", "VNW"][..]), ("dnwell", &["D0", "D1", "D2", "S", "B", "VDNW"][..])] {
        let prefix = scratch.join(&format!("ring_{kind}"));
        succeeded(&ring(kind, &inner, &prefix, &[]));
        let lib = gds_of(&prefix);
        let name = format!("ring_{kind}");
        assert_eq!(top_names(&lib), [name.as_str()]);
        assert_eq!(referenced(&lib), ["mir114"]);
        let top = structure(&lib, &name);
        let pins = layer_rects(top, 68, 16);
        let labels = labels_on(top, 68);
        for port in ports {
            assert!(labels.iter().any(|(n, _, _)| n == port), "{kind}: port {port} has no label in the top cell");
        }
        for (label, x, y) in &labels {
            assert!(ports.contains(&label.as_str()), "{kind}: label {label} names no port");
            assert!(pins.iter().any(|p| p.contains_point(*x, *y)), "{kind}: label {label} on no pin");
        }
    }
}

#[test]
fn the_ring_lef_reads_back_with_a_pin_for_every_port() {
    let scratch = Scratch::new("ring-lef");
    let inner = mirror_files(&scratch.0);
    let prefix = scratch.join("mir114_ring");
    let line = succeeded(&ring("ptap", &inner, &prefix, &[]));
    let printed = summary(&line);
    let cell = lef_macro(&with_extension(&prefix, "lef"), "mir114_ring", printed.width_nm(), printed.height_nm());
    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["D0", "D1", "D2", "S", "B"]);
    let ring_pin = cell.pins.iter().find(|p| p.name == "B").unwrap();
    let rects: usize = pin_layers(ring_pin).iter().map(|(_, rects)| rects.len()).sum();
    assert_eq!(rects, 5, "B is the mirror's tap strip and the ring's four arms");
    for pin in &cell.pins {
        for (layer, _) in pin_layers(pin) {
            assert_eq!(layer, "met1", "pin {}", pin.name);
        }
    }
}
