use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

use serde_json::Value;
use wacstriptile::device::mos::format_um;
use wacstriptile::prim::mirror::two_tap_widest;
use wacstriptile::tech::{MosKind, Rules};

#[allow(dead_code)]
mod common;
use common::{entries, json_object, number, parse_summary, prim, refused, stderr, stdout, succeeded, summary_of, text, BadCase, Scratch, MIR114};

/// The mir114 call with some values changed or added, then the given switches.
fn mirror(changes: &[(&str, &str)], switches: &[&str]) -> Output {
    prim("mirror", &MIR114, changes, switches, None)
}

fn spice_lines(path: &Path) -> Vec<Vec<String>> {
    let text = fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.lines().map(|l| l.split_whitespace().map(str::to_string).collect()).collect()
}

fn subckt_ports(lines: &[Vec<String>]) -> Vec<String> {
    let subckts: Vec<&Vec<String>> = lines.iter().filter(|t| t.first().is_some_and(|w| w == ".subckt")).collect();
    assert_eq!(subckts.len(), 1, "one .subckt line");
    subckts[0][2..].to_vec()
}

/// Device lines as (drain, gate); every line must be a comment, .subckt, .ends or a device.
fn devices(lines: &[Vec<String>]) -> Vec<(String, String)> {
    let mut out = Vec::new();
    for tokens in lines {
        match tokens.first().map(String::as_str) {
            Some(".subckt") | Some(".ends") => {}
            Some(first) if first.starts_with('*') => {}
            Some(first) if first.starts_with('x') && tokens.len() >= 6 => out.push((tokens[1].clone(), tokens[2].clone())),
            _ => panic!("netlist line not understood: {tokens:?}"),
        }
    }
    out
}

#[test]
fn bad_input_is_refused_before_anything_is_written() {
    let cases: [BadCase; 18] = [
        (&[("--w", "0.3")], "--w", "0.42 to 100 um"),
        (&[("--w", "0.415")], "--w", "0.42 to 100 um"),
        (&[("--w", "4.002")], "--w", "on the 5 nm grid"),
        (&[("--l", "0.4")], "--l", "0.5 to 100 um"),
        (&[("--l", "0.495")], "--l", "0.5 to 100 um"),
        (&[("--dev", "nokit_fet")], "--dev", "allowed nfet_g5v0d10v5"),
        (&[("--ratio", "1:x:4")], "--ratio", "whole unit counts of 1 or more"),
        (&[("--ratio", "1::4")], "--ratio", "whole unit counts of 1 or more"),
        (&[("--ratio", "0:1")], "--ratio", "whole unit counts of 1 or more"),
        (&[("--pattern", "AACCCCBBCCCC")], "--pattern", "every device needs the array's centroid"),
        (&[("--pattern", "ABBA"), ("--w", "0.5")], "--pattern", "every device the array's centroid"),
        (&[("--pattern", "ACCCCBBCCCCA"), ("--w", "0.5")], "--pattern", "under the kit's least width"),
        (&[("--pattern", "abba")], "--pattern", "allowed ABBA, ABAB"),
        (&[("--w", "u")], "--w", "give a length in um"),
        (&[("--l", "um")], "--l", "give a length in um"),
        (&[("--dummies", "x")], "--dummies", "give a count"),
        (&[("--dummies", "9")], "--dummies", "allowed 0 to 4"),
        (&[("-o", "9bad")], "-o", "a letter, then letters, digits or _"),
    ];
    let mut failures = Vec::new();
    for (changes, argument, allowed) in cases {
        let scratch = Scratch::new("cli-bad");
        let out = scratch.join("out");
        fs::create_dir_all(&out).unwrap();
        let prefix = text(&out.join(changes.iter().find(|(f, _)| *f == "-o").map_or("mir114", |(_, v)| *v)));
        let view = text(&out.join("mir114_gradient.spice"));
        let mut changes: Vec<(&str, &str)> = changes.iter().filter(|(f, _)| *f != "-o").copied().collect();
        changes.push(("-o", &prefix));
        changes.push(("--gradient-view", &view));
        let output = mirror(&changes, &[]);
        let case = format!("{changes:?}");
        if let Err(why) = refused(&output, argument, allowed) {
            failures.push(format!("{case}: {why}"));
        }
        if !entries(&out).is_empty() || entries(&scratch.0) != ["out"] {
            failures.push(format!("{case}: left {:?} in the output folder", entries(&out)));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn writes_exactly_three_views() {
    let scratch = Scratch::new("cli-three");
    let out = scratch.join("out");
    fs::create_dir_all(&out).unwrap();
    let prefix = text(&out.join("mir114"));
    succeeded(&mirror(&[("-o", &prefix)], &[]));
    assert_eq!(entries(&out), ["mir114.gds", "mir114.lef", "mir114.spice"]);
    for name in entries(&out) {
        assert!(fs::metadata(out.join(&name)).unwrap().len() > 0, "{name} is empty");
    }
}

#[test]
fn summary_line_gives_name_size_area_and_devices() {
    let scratch = Scratch::new("cli-summary");
    let prefix = text(&scratch.join("mir114"));
    let summary = summary_of(&mirror(&[("-o", &prefix)], &[]));
    assert_eq!(summary.cell, "mir114");
    assert_eq!(summary.devices, 14, "12 fingers and 2 dummies");
    let (width, height, area) = (number(&summary.width), number(&summary.height), number(&summary.area));
    assert!(width > 0.0 && height > 0.0, "{summary:?}");
    assert!((width * height - area).abs() <= 0.005 + 1e-9, "area {area} is not width times height, {summary:?}");
}

#[test]
fn summary_parser_refuses_garbled_lines() {
    for bad in [
        "",
        "mir114 width 18.580 um height 3.265 um area 60.66 um2",
        "mir114 width 18.58 um height 3.265 um area 60.66 um2 devices 14",
        "mir114 width x.580 um height 3.265 um area 60.66 um2 devices 14",
        "mir114 width 18.580 um height 3.265 um area 60.66 um2 devices many",
        "mir114 height 3.265 um width 18.580 um area 60.66 um2 devices 14",
    ] {
        assert!(parse_summary(bad).is_none(), "{bad:?}");
    }
    assert!(parse_summary("mir114 width 18.580 um height 3.265 um area 60.66 um2 devices 14").is_some());
}

#[test]
fn json_summary_matches_the_line() {
    let scratch = Scratch::new("cli-json");
    let line_prefix = text(&scratch.join("line").join("mir114"));
    let json_prefix = text(&scratch.join("json").join("mir114"));
    let summary = summary_of(&mirror(&[("-o", &line_prefix)], &[]));
    let printed = succeeded(&mirror(&[("-o", &json_prefix)], &["--json"]));
    let object = json_object(&printed);
    let figure = |key: &str| object[key].as_f64().unwrap_or_else(|| panic!("{key} is not a number: {printed}"));
    assert_eq!(object["cell"].as_str(), Some(summary.cell.as_str()));
    assert_eq!(object["devices"].as_u64(), Some(summary.devices as u64));
    assert_eq!(format!("{:.3}", figure("width_um")), summary.width);
    assert_eq!(format!("{:.3}", figure("height_um")), summary.height);
    assert!((figure("area_um2") - number(&summary.area)).abs() <= 0.005 + 1e-9, "{printed} against {summary:?}");
}

#[test]
fn interdigitated_pattern_orders_fingers_in_turn() {
    let scratch = Scratch::new("cli-abab");
    let prefix = scratch.join("mir114");
    let summary = summary_of(&mirror(&[("-o", &text(&prefix)), ("--pattern", "ABAB")], &[]));
    assert_eq!(summary.devices, 14);
    let lines = spice_lines(&prefix.with_extension("spice"));
    assert_eq!(subckt_ports(&lines), ["D0", "D1", "D2", "S", "B"]);
    let active: Vec<String> = devices(&lines).into_iter().filter(|(_, gate)| gate == "D0").map(|(drain, _)| drain).collect();
    assert_eq!(active, ["D2", "D2", "D0", "D0", "D2", "D2", "D1", "D1", "D2", "D2", "D2", "D2"]);
}

#[test]
fn no_diode_adds_gate_port() {
    let scratch = Scratch::new("cli-nodiode");
    let prefix = scratch.join("mir114");
    let summary = summary_of(&mirror(&[("-o", &text(&prefix))], &["--no-diode"]));
    assert_eq!(summary.devices, 14);
    let lines = spice_lines(&prefix.with_extension("spice"));
    assert_eq!(subckt_ports(&lines), ["D0", "D1", "D2", "S", "G", "B"]);
    let gates: Vec<(String, String)> = devices(&lines);
    assert_eq!(gates.iter().filter(|(_, gate)| gate == "G").count(), 12);
    assert!(gates.iter().all(|(_, gate)| gate != "D0"), "a gate is still on D0: {gates:?}");
}

#[test]
fn edge_values_inside_the_limits_pass() {
    let scratch = Scratch::new("cli-edge");
    let narrow = scratch.join("narrow").join("mir114");
    let short = scratch.join("short").join("mir114");
    summary_of(&mirror(&[("-o", &text(&narrow)), ("--w", "0.84")], &[]));
    summary_of(&mirror(&[("-o", &text(&short)), ("--l", "0.5")], &[]));
    let narrow_text = fs::read_to_string(narrow.with_extension("spice")).unwrap();
    let short_text = fs::read_to_string(short.with_extension("spice")).unwrap();
    assert_eq!(narrow_text.matches(" w=0.42 l=1\n").count(), 14, "{narrow_text}");
    assert_eq!(short_text.matches(" w=2 l=0.5\n").count(), 14, "{short_text}");
}

#[test]
fn write_under_a_regular_file_fails_and_leaves_nothing() {
    let scratch = Scratch::new("cli-blocked");
    let blocker = scratch.join("blocker");
    fs::write(&blocker, "keep\n").unwrap();
    let output = mirror(&[("-o", &text(&blocker.join("mir114")))], &[]);
    assert!(!output.status.success(), "stdout {}", stdout(&output));
    assert_eq!(stderr(&output).lines().count(), 1, "{}", stderr(&output));
    assert_eq!(entries(&scratch.0), ["blocker"]);
    assert_eq!(fs::read_to_string(&blocker).unwrap(), "keep\n");
}

#[test]
fn failed_view_write_removes_temporary_files() {
    let scratch = Scratch::new("cli-viewblocked");
    let out = scratch.join("out");
    fs::create_dir_all(&out).unwrap();
    let blocker = scratch.join("blocker");
    fs::write(&blocker, "keep\n").unwrap();
    let view = text(&blocker.join("mir114_gradient.spice"));
    let output = mirror(&[("-o", &text(&out.join("mir114"))), ("--gradient-view", &view)], &[]);
    assert!(!output.status.success(), "stdout {}", stdout(&output));
    assert_eq!(stderr(&output).lines().count(), 1, "{}", stderr(&output));
    assert_eq!(entries(&out), Vec::<String>::new());
    assert_eq!(entries(&scratch.0), ["blocker", "out"]);
}

#[test]
fn failed_rename_leaves_no_partial_cell() {
    // a folder in place of the LEF makes the last rename fail after the others have landed
    let scratch = Scratch::new("cli-rename");
    let out = scratch.join("out");
    fs::create_dir_all(out.join("mir114.lef")).unwrap();
    let output = mirror(&[("-o", &text(&out.join("mir114")))], &[]);
    assert!(!output.status.success(), "stdout {}", stdout(&output));
    assert_eq!(entries(&out), ["mir114.lef"], "a failed run left views of the cell behind");
}

#[test]
fn prefix_ending_in_a_slash_writes_no_hidden_views() {
    let scratch = Scratch::new("cli-slash");
    let out = scratch.join("out");
    let prefix = format!("{}/", text(&out.join("mir114")));
    let output = mirror(&[("-o", &prefix)], &[]);
    let found = entries(&out);
    if output.status.success() {
        assert_eq!(found, ["mir114.gds", "mir114.lef", "mir114.spice"], "written for -o {prefix}");
    } else {
        assert_eq!(output.status.code(), Some(2), "{}", stderr(&output));
        assert_eq!(found, Vec::<String>::new());
    }
}

fn report_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build/signoff/prims/report.json")
}

/// The figure `<cell>.area_um2` of a sign-off report's text.
fn area_from_report(text: &str, cell: &str) -> Result<f64, String> {
    let report: Value = serde_json::from_str(text).map_err(|e| format!("the report is not JSON: {e}"))?;
    let key = format!("{cell}.area_um2");
    let figure = report.get("figures").and_then(|f| f.get(&key)).ok_or_else(|| format!("the report has no figure {key}"))?;
    figure.as_f64().filter(|v| v.is_finite() && *v > 0.0).ok_or_else(|| format!("figure {key} is not a positive number: {figure}"))
}

fn area_from_report_file(path: &Path, cell: &str) -> Result<f64, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("can't read {}: {e}", path.display()))?;
    area_from_report(&text, cell)
}

#[test]
fn report_reader_refuses_missing_or_garbled_reports() {
    let scratch = Scratch::new("cli-report");
    assert!(area_from_report_file(&scratch.join("report.json"), "mir114").is_err());
    for bad in [
        "",
        "{",
        "[]",
        r#"{"figures": {}}"#,
        r#"{"figures": {"mir114.wiring_fF": 17.3}}"#,
        r#"{"figures": {"mir114.area_um2": "60.66"}}"#,
        r#"{"figures": {"mir114.area_um2": 0}}"#,
        r#"{"mir114.area_um2": 60.66}"#,
    ] {
        assert!(area_from_report(bad, "mir114").is_err(), "{bad:?}");
    }
    assert_eq!(area_from_report(r#"{"figures": {"mir114.area_um2": 60.6637}}"#, "mir114"), Ok(60.6637));
}

/// The printed area of `cell`, drawn with mir114's settings, the given changes and switches, is
/// within 1 % of the sign-off report's.
fn assert_area_matches_signoff_report(cell: &str, changes: &[(&str, &str)], switches: &[&str]) {
    let path = report_path();
    let expected = area_from_report_file(&path, cell)
        .unwrap_or_else(|why| panic!("{why}; run `make signoff-area` or `make signoff` first, which writes {}", path.display()));
    let scratch = Scratch::new(&format!("cli-area-{cell}"));
    let prefix = text(&scratch.join(cell));
    let mut changes = changes.to_vec();
    changes.push(("-o", &prefix));
    let summary = summary_of(&mirror(&changes, switches));
    let printed = number(&summary.area);
    assert!(
        (printed - expected).abs() <= 0.01 * expected,
        "printed area {printed} um2 against {expected} um2 in {}",
        path.display()
    );
}

#[test]
fn area_matches_signoff_report() {
    assert_area_matches_signoff_report("mir114", &[], &[]);
}

#[test]
fn pmos_area_matches_signoff_report() {
    assert_area_matches_signoff_report("pmir114", &[("--dev", "pfet_g5v0d10v5")], &[]);
}

#[test]
fn wide_area_matches_signoff_report() {
    let pmos = [("--dev", "pfet_g5v0d10v5"), ("--ratio", "1:4"), ("--w", "25"), ("--l", "0.5")];
    assert_area_matches_signoff_report("pmir_wide", &pmos, &["--whole-units"]);
    let nmos = [("--ratio", "1:4"), ("--w", "20"), ("--l", "8")];
    assert_area_matches_signoff_report("mir_wide", &nmos, &["--whole-units", "--no-diode"]);
}

/// FNV-1a over a GDS stream's records, leaving out the write times of BGNLIB and BGNSTR, so
/// that two writes of the same cell agree.
fn gds_digest(bytes: &[u8]) -> Result<u64, String> {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    let mut at = 0;
    while at < bytes.len() {
        let header = bytes.get(at..at + 4).ok_or_else(|| format!("a record header is cut at byte {at}"))?;
        let length = u16::from_be_bytes([header[0], header[1]]) as usize;
        if length < 4 || at + length > bytes.len() {
            return Err(format!("a record of {length} bytes at byte {at} does not fit"));
        }
        let record = &bytes[at..at + length];
        let kept = if matches!(&record[2..4], [1, 2] | [5, 2]) { &record[..4] } else { record };
        for byte in kept {
            hash = (hash ^ u64::from(*byte)).wrapping_mul(0x0100_0000_01b3);
        }
        at += length;
    }
    Ok(hash)
}

/// Digest of mir114's GDS as drawn before the PMOS kind was added.
const MIR114_GDS_DIGEST: u64 = 0x6de2_f762_33fd_d636;

#[test]
fn gds_digest_ignores_write_times_and_sees_a_moved_shape() {
    let scratch = Scratch::new("cli-digest");
    let prefix = scratch.join("mir114");
    succeeded(&mirror(&[("-o", &text(&prefix))], &[]));
    let bytes = fs::read(prefix.with_extension("gds")).unwrap();
    let record = |kind: [u8; 2]| {
        let mut at = 0;
        while bytes[at + 2..at + 4] != kind {
            at += u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        }
        at
    };
    let mut stamped = bytes.clone();
    stamped[record([1, 2]) + 5] ^= 0x01;
    stamped[record([5, 2]) + 5] ^= 0x01;
    assert_eq!(gds_digest(&stamped), gds_digest(&bytes));
    let mut moved = bytes.clone();
    moved[record([16, 3]) + 7] ^= 0x05;
    assert_ne!(gds_digest(&moved), gds_digest(&bytes));
    assert!(gds_digest(&bytes[..bytes.len() - 3]).is_err());
    assert!(gds_digest(&[0, 2, 0, 0]).is_err());
}

#[test]
fn pmos_device_draws_and_the_nmos_cell_is_unchanged() {
    let scratch = Scratch::new("cli-pmos");
    let pmos = scratch.join("pmos").join("pmir114");
    let nmos = scratch.join("nmos").join("mir114");
    let p = summary_of(&mirror(&[("-o", &text(&pmos)), ("--dev", "pfet_g5v0d10v5")], &[]));
    assert_eq!((p.cell.as_str(), p.devices), ("pmir114", 14));
    assert_eq!(entries(&scratch.join("pmos")), ["pmir114.gds", "pmir114.lef", "pmir114.spice"]);
    let lines = spice_lines(&pmos.with_extension("spice"));
    assert_eq!(subckt_ports(&lines), ["D0", "D1", "D2", "S", "B"]);
    let models: Vec<&str> = lines.iter().filter(|t| t.first().is_some_and(|w| w.starts_with('x'))).map(|t| t[5].as_str()).collect();
    assert_eq!(models, ["sky130_fd_pr__pfet_g5v0d10v5"; 14]);

    let line = succeeded(&mirror(&[("-o", &text(&nmos))], &[]));
    assert_eq!(line, "mir114 width 18.580 um height 3.265 um area 60.66 um2 devices 14");
    let golden = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mir114.spice")).unwrap();
    let drawn = fs::read_to_string(nmos.with_extension("spice")).unwrap();
    let body = |text: &str| text.lines().filter(|l| !l.starts_with('*')).map(str::to_string).collect::<Vec<_>>();
    assert_eq!(body(&drawn), body(&golden), "mir114's netlist moved from tests/cases/mir114.spice");
    let digest = gds_digest(&fs::read(nmos.with_extension("gds")).unwrap()).unwrap();
    assert_eq!(digest, MIR114_GDS_DIGEST, "mir114's GDS moved: digest {digest:#x}");
    assert!(number(&p.width) > 18.58 && number(&p.height) > 3.265, "the well round the PMOS row makes it larger: {p:?}");
}

/// Device lines' w, one a finger.
fn finger_widths(path: &Path) -> Vec<String> {
    let lines = spice_lines(path);
    lines.iter().filter(|t| t.first().is_some_and(|w| w.starts_with('x'))).map(|t| t[6].clone()).collect()
}

#[test]
fn whole_units_give_one_finger_a_unit_where_a_split_is_legal() {
    let scratch = Scratch::new("cli-whole");
    let wide = [("--dev", "pfet_g5v0d10v5"), ("--ratio", "1:4"), ("--w", "25"), ("--l", "0.5")];
    for (name, switches, devices, width) in [("split", &[][..], 12, "w=12.5"), ("whole", &["--whole-units"][..], 7, "w=25")] {
        let prefix = scratch.join(name);
        let output = text(&prefix);
        let mut changes = wide.to_vec();
        changes.push(("-o", &output));
        assert_eq!(summary_of(&mirror(&changes, switches)).devices, devices, "{name}");
        assert_eq!(finger_widths(&prefix.with_extension("spice")), vec![width; devices], "{name}");
    }
}

#[test]
fn whole_units_with_a_value_is_refused_and_nothing_is_written() {
    let scratch = Scratch::new("cli-whole-value");
    let out = scratch.join("out");
    fs::create_dir_all(&out).unwrap();
    for value in ["--whole-units=yes", "--whole-units=1"] {
        let output = mirror(&[("-o", &text(&out.join("mir114")))], &[value]);
        assert_eq!(output.status.code(), Some(2), "{value}: {}", stderr(&output));
        assert!(stderr(&output).contains("--whole-units"), "{value}: {}", stderr(&output));
        assert!(output.stdout.is_empty() && entries(&out).is_empty(), "{value}: left {:?}", entries(&out));
    }
}

#[test]
fn a_finger_past_the_reach_of_two_taps_is_refused_and_one_at_it_is_drawn() {
    let rules = Rules::SKY130;
    for (dev, kind) in [("nfet_g5v0d10v5", MosKind::Nfet5v), ("pfet_g5v0d10v5", MosKind::Pfet5v)] {
        let widest = two_tap_widest(kind, &rules);
        let scratch = Scratch::new("cli-two-taps");
        let out = scratch.join("out");
        fs::create_dir_all(&out).unwrap();
        let prefix = text(&out.join("wide"));
        let past = format_um(widest + rules.x_1b_grid);
        let output = mirror(&[("--dev", dev), ("--ratio", "1:4"), ("--w", &past), ("-o", &prefix)], &["--whole-units"]);
        refused(&output, "--w", "on both sides of the row (LU.2)").unwrap_or_else(|why| panic!("{dev} --w {past}: {why}"));
        assert!(entries(&out).is_empty(), "{dev} --w {past}: left {:?}", entries(&out));
        let at = format_um(widest);
        assert_eq!(summary_of(&mirror(&[("--dev", dev), ("--ratio", "1:4"), ("--w", &at), ("-o", &prefix)], &["--whole-units"])).devices, 7);
        assert_eq!(finger_widths(&out.join("wide.spice")), vec![format!("w={at}"); 7]);
    }
}
