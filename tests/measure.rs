use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use wacstriptile::measure::raw;

#[allow(dead_code)]
mod common;
use common::{refused, run, stderr, stdout, text, Scratch};

const TAU_NS: f64 = 100.0;

/// Runs a deck of tests/cases with ngspice in `dir` and returns what it printed. A missing
/// ngspice or a deck that fails is a failure of the test.
fn ngspice(deck: &str, dir: &Path) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(deck);
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(dir)
        .output()
        .unwrap_or_else(|e| panic!("ngspice does not start ({e}); the measure tests need ngspice on PATH"));
    let printed = stdout(&output);
    assert!(output.status.success(), "ngspice {deck}: exit {:?}\n{printed}\n{}", output.status.code(), stderr(&output));
    printed
}

/// The raw files that a deck writes, each of which must exist.
fn records(deck: &str, files: &[&str]) -> (Scratch, Vec<PathBuf>) {
    let scratch = Scratch::new("measure");
    ngspice(deck, &scratch.0);
    let paths: Vec<PathBuf> = files.iter().map(|f| scratch.join(f)).collect();
    for path in &paths {
        assert!(path.is_file(), "{deck} wrote no {}", path.display());
    }
    (scratch, paths)
}

fn measure(args: &[&str]) -> Output {
    let mut all = vec!["measure"];
    all.extend(args);
    run(&all, None)
}

/// The `name = value` lines of a run that succeeded, in the order printed.
fn figures(output: &Output) -> Vec<(String, f64)> {
    assert!(output.status.success(), "exit {:?}, stderr {}", output.status.code(), stderr(output));
    assert!(output.stderr.is_empty(), "stderr {}", stderr(output));
    lines(&stdout(output))
}

fn lines(printed: &str) -> Vec<(String, f64)> {
    printed
        .lines()
        .map(|line| {
            let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("not a `name = value` line: {line:?}"));
            (name.to_string(), value.parse().unwrap_or_else(|_| panic!("not a number: {line:?}")))
        })
        .collect()
}

fn by_name(figures: &[(String, f64)]) -> BTreeMap<String, f64> {
    figures.iter().cloned().collect()
}

/// A run that failed with exit code 1, printed nothing and gave one line on stderr that says
/// `says`; the line.
fn failed(output: &Output, says: &str) -> String {
    let message = stderr(output);
    assert_eq!(output.status.code(), Some(1), "stdout {} stderr {message}", stdout(output));
    assert!(output.stdout.is_empty(), "stdout {}", stdout(output));
    assert_eq!(message.lines().count(), 1, "one line on stderr: {message:?}");
    assert!(message.starts_with("error: ") && message.contains(says), "{message:?} does not say {says:?}");
    message.trim_end().to_string()
}

fn pulse(raw: &Path, node: &str, extra: &[&str]) -> Output {
    let raw = text(raw);
    let mut args = vec!["pulse", raw.as_str(), "--node", node, "--charge", "144f"];
    args.extend(extra);
    measure(&args)
}

const PULSE_FIGURES: [&str; 6] = ["baseline", "peak", "gain_mv_fc", "tp_ns", "fw1pm_ns", "excursion_mv"];

fn crrc_records() -> (Scratch, Vec<PathBuf>) {
    records("crrc_pulse.sp", &["crrc_pulse_binary.raw", "crrc_pulse_ascii.raw"])
}

#[test]
fn binary_and_ascii_records_of_one_run_read_alike() {
    let (_scratch, paths) = crrc_records();
    let binary = raw::read(&paths[0]).unwrap();
    let ascii = raw::read(&paths[1]).unwrap();
    assert_eq!((binary.len(), ascii.len()), (1, 1));
    let (binary, ascii) = (&binary[0], &ascii[0]);
    assert!(binary.has_time_scale() && ascii.has_time_scale());
    assert_eq!(binary.variables, ascii.variables);
    assert!(binary.points() > 1200, "{} points", binary.points());
    assert_eq!(binary.points(), ascii.points());
    // ascii holds 16 significant digits
    for index in 0..binary.variables.len() {
        for (b, a) in binary.column(index).iter().zip(ascii.column(index)) {
            assert!((b - a).abs() <= 1e-15 * b.abs(), "{}: {b} against {a}", binary.variables[index].name);
        }
    }
    for node in ["out", "out_negative"] {
        let from_binary = figures(&pulse(&paths[0], node, &["--t0", "100.5n"]));
        let from_ascii = figures(&pulse(&paths[1], node, &["--t0", "100.5n"]));
        assert_eq!(from_binary.iter().map(|(n, _)| n.as_str()).collect::<Vec<_>>(), PULSE_FIGURES);
        for ((name, b), (_, a)) in from_binary.iter().zip(&from_ascii) {
            assert!((b - a).abs() <= 1e-6 * b.abs(), "{node} {name}: binary {b}, ascii {a}");
        }
    }
}

#[test]
fn analytic_crrc_peaks_at_tau_and_is_7_63_tau_wide() {
    // x e^(1 - x) falls to 1 % at x = 0.0036924 and 7.6383521, so FW1%M is 7.6346597 tau and the
    // 7.63 of the architecture is right to its three digits. The record, sampled every 1 ns,
    // gave tp 100.0028 ns (0.003 % over tau) and FW1%M 763.5804 ns (0.015 % over 7.6346597 tau,
    // 0.077 % over 7.63 tau); the leading crossing lies within the first sample after the kink.
    let (_scratch, paths) = crrc_records();
    let measured = by_name(&figures(&pulse(&paths[0], "out", &["--t0", "100.5n"])));
    assert_eq!(measured["baseline"], 0.6);
    let tp_error = measured["tp_ns"] / TAU_NS - 1.0;
    assert!(tp_error.abs() < 0.005, "tp {} ns", measured["tp_ns"]);
    for width in [7.6346597, 7.63] {
        let error = measured["fw1pm_ns"] / (width * TAU_NS) - 1.0;
        assert!(error.abs() < 0.01, "FW1%M {} ns against {width} tau", measured["fw1pm_ns"]);
    }
    // the peak sample lies 0.5 ns off the analytic peak, 1.25e-5 low
    assert!((measured["gain_mv_fc"] / 4.7 - 1.0).abs() < 2e-5, "gain {}", measured["gain_mv_fc"]);
    assert!((measured["excursion_mv"] - 1e3 * (measured["peak"] - 0.6)).abs() < 1e-3);
}

#[test]
fn a_negative_pulse_keeps_its_sign() {
    let (_scratch, paths) = crrc_records();
    let measured = by_name(&figures(&pulse(&paths[0], "out_negative", &["--t0", "100.5n"])));
    assert!((measured["peak"] - 0.3).abs() < 1e-5, "peak {}", measured["peak"]);
    assert!((measured["gain_mv_fc"] + 300.0 / 144.0).abs() < 1e-4, "gain {}", measured["gain_mv_fc"]);
    assert!((measured["excursion_mv"] + 300.0).abs() < 0.01, "excursion {}", measured["excursion_mv"]);
    assert!((measured["tp_ns"] / TAU_NS - 1.0).abs() < 0.005);
    assert!((measured["fw1pm_ns"] / (7.6346597 * TAU_NS) - 1.0).abs() < 0.01);

    let charge_negative = measure(&["pulse", &text(&paths[0]), "--node", "out_negative", "--charge", "-144f", "--t0", "100.5n"]);
    assert!((by_name(&figures(&charge_negative))["gain_mv_fc"] - 300.0 / 144.0).abs() < 1e-4);
}

#[test]
fn pulse_agrees_with_ngspice_meas() {
    let scratch = Scratch::new("measure-meas");
    let printed = ngspice("crrc_network.sp", &scratch.0);
    // meas prints `name = value` with seven significant digits, then more words
    let mut meas = BTreeMap::new();
    for line in printed.lines() {
        if let [name, "=", value, ..] = line.split_whitespace().collect::<Vec<_>>().as_slice() {
            if let Ok(value) = value.parse::<f64>() {
                meas.insert(name.to_string(), value);
            }
        }
    }
    for name in ["baseline", "peak", "peak_time", "rise_time", "fall_time"] {
        assert!(meas.contains_key(name), "ngspice printed no {name}: {printed}");
    }
    let raw = scratch.join("crrc_network.raw");
    let ours = by_name(&figures(&pulse(&raw, "out", &["--t0", "100.5n"])));

    // the same sample, and the same straight lines between samples for the crossings
    assert!((ours["baseline"] - meas["baseline"]).abs() < 1e-6, "baseline {} against {}", ours["baseline"], meas["baseline"]);
    assert!((ours["peak"] - meas["peak"]).abs() < 1e-6, "peak {} against {}", ours["peak"], meas["peak"]);
    let width = 1e9 * (meas["fall_time"] - meas["rise_time"]);
    assert!((ours["fw1pm_ns"] - width).abs() < 3e-4, "FW1%M {} ns against {width} ns", ours["fw1pm_ns"]);
    // meas gives the time of the peak sample, 1 ns apart here, and ours lies between samples; the
    // network itself peaks 100 ns after the middle of its 1 ns current pulse, to within a few ps
    let peak_time = 100.5 + ours["tp_ns"];
    assert!((peak_time - 1e9 * meas["peak_time"]).abs() <= 0.5, "peak at {peak_time} ns against {} ns", 1e9 * meas["peak_time"]);
    assert!((ours["tp_ns"] - TAU_NS).abs() < 0.02, "tp {} ns", ours["tp_ns"]);
    let gain = 1e3 * (meas["peak"] - meas["baseline"]) / 144.0;
    assert!((ours["gain_mv_fc"] - gain).abs() < 1e-5 * gain, "gain {} against {gain}", ours["gain_mv_fc"]);
}

#[test]
fn a_pulse_that_never_falls_back_fails_fw1pm_alone() {
    let (_scratch, paths) = crrc_records();
    for path in &paths {
        let output = pulse(path, "out_tail", &["--t0", "100.5n"]);
        assert_eq!(output.status.code(), Some(1));
        let printed = lines(&stdout(&output));
        let names: Vec<&str> = printed.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["baseline", "peak", "gain_mv_fc", "tp_ns", "excursion_mv"]);
        let message = stderr(&output);
        assert_eq!(message.lines().count(), 1, "{message}");
        assert!(message.starts_with("error: ") && message.contains("fw1pm_ns") && message.contains("above 1 %"), "{message}");
        assert!((by_name(&printed)["tp_ns"] / TAU_NS - 1.0).abs() < 0.005);
    }
}

#[test]
fn excursion_picks_the_worse_of_two_deviations_in_either_order() {
    let (_scratch, paths) = records("excursion.sp", &["excursion.raw"]);
    for (node, worse_mv) in [("dip_bump", 30.0), ("bump_dip", -30.0), ("big_bump_dip", 30.0), ("big_dip_bump", -30.0)] {
        let measured = by_name(&figures(&pulse(&paths[0], node, &["--t0", "100n"])));
        assert!((measured["excursion_mv"] - worse_mv).abs() < 0.01, "{node}: excursion {} mV", measured["excursion_mv"]);
        assert!((1e3 * (measured["peak"] - measured["baseline"]) - measured["excursion_mv"]).abs() < 1e-3, "{node}");
    }
}

#[test]
fn records_without_a_pulse_or_a_node_fail() {
    let (scratch, paths) = crrc_records();
    failed(&pulse(&paths[0], "flat", &["--t0", "100.5n"]), "no pulse");
    failed(&pulse(&paths[1], "flat", &["--t0", "100.5n"]), "no pulse");
    failed(&pulse(&paths[0], "out_late", &["--t0", "1.15u"]), "has not peaked by the record's end");
    failed(&pulse(&paths[0], "nosuch", &["--t0", "100.5n"]), "no node nosuch");
    failed(&pulse(&scratch.join("absent.raw"), "out", &[]), "absent.raw");
}

#[test]
fn truncated_and_garbled_raw_files_fail() {
    let (scratch, paths) = crrc_records();
    let binary = fs::read(&paths[0]).unwrap();
    let ascii = fs::read_to_string(&paths[1]).unwrap();
    let header_end = ascii.find("Values:").unwrap();
    let cases: Vec<(&str, Vec<u8>, &str)> = vec![
        ("binary_cut_by_a_point", binary[..binary.len() - 40].to_vec(), "truncated"),
        ("binary_cut_in_half", binary[..binary.len() / 2].to_vec(), "truncated"),
        ("binary_cut_in_the_header", binary[..200].to_vec(), "truncated"),
        ("ascii_cut_in_half", ascii.as_bytes()[..ascii.len() / 2].to_vec(), "truncated"),
        ("ascii_without_its_last_line", ascii.trim_end().rsplit_once('\n').unwrap().0.as_bytes().to_vec(), "truncated"),
        ("ascii_with_a_bad_count", ascii.replacen("No. Points:", "No. Points: many", 1).into_bytes(), "garbled"),
        ("ascii_with_a_bad_number", format!("{}{}", &ascii[..header_end], ascii[header_end..].replacen("e-01", "e-0x", 1)).into_bytes(), "garbled"),
        ("binary_with_bytes_after_it", [binary.clone(), vec![0x80, 0x81, 0x82, b'\n']].concat(), "garbled"),
        ("empty", Vec::new(), "holds no plot"),
    ];
    for (name, bytes, says) in cases {
        let path = scratch.join(&format!("{name}.raw"));
        fs::write(&path, bytes).unwrap();
        let line = failed(&pulse(&path, "out", &["--t0", "100.5n"]), says);
        assert!(line.contains(&format!("{name}.raw")), "{line}");
    }
}

#[test]
fn bad_arguments_are_refused() {
    let (_scratch, paths) = crrc_records();
    let raw = text(&paths[0]);
    let cases: [(&[&str], &str, &str); 7] = [
        (&["pulse", &raw, "--node", "out", "--charge", "0"], "--charge", "nonzero charge"),
        (&["pulse", &raw, "--node", "out", "--charge", "2x"], "--charge", "nonzero charge"),
        (&["pulse", &raw, "--node", "out", "--charge", "144f", "--t0", "5u"], "--t0", "outside the record"),
        (&["pulse", &raw, "--node", "out", "--charge", "144f", "--t0", "soon"], "--t0", "a time of zero or more"),
        (&["pulse", &raw, "--node", "out", "--charge", "144f", "--rise", "-1n"], "--rise", "a time of zero or more"),
        (&["lin", &raw, "--node", "out", "--spacing", "0", "--first", "1u"], "--spacing", "above zero"),
        (&["lin", &raw, "--node", "out", "--spacing", "2u", "--first", "2"], "--first", "outside the record"),
    ];
    for (args, argument, allowed) in cases {
        if let Err(why) = refused(&measure(args), argument, allowed) {
            panic!("{args:?}: {why}");
        }
    }
    let output = measure(&["lin", &raw, "--node", "out", "--spacing", "2u"]);
    assert_eq!(output.status.code(), Some(2), "--spacing without --first");
}

fn lin_record() -> (Scratch, Vec<PathBuf>) {
    records("lin_record.sp", &["lin_record.raw"])
}

fn lin(raw: &Path, node: &str, extra: &[&str]) -> Output {
    let raw = text(raw);
    let mut args = vec!["lin", raw.as_str(), "--node", node];
    args.extend(extra);
    measure(&args)
}

// Heights of 4.7 mV/fC times Q plus c Q^2 at Q = 36 k fC, k = 0 ... 10: the line through k^2 is
// 10 k - 15, farthest (15) at k = 0 and 10, so the worst distance is 15 * 1296 c over the
// 360 fC height 360 * 4.7 mV/fC + 129600 c, and the slope is 4.7 mV/fC + 360 c.
fn hand_inl_pct(c_mv_fc2: f64) -> f64 {
    100.0 * 15.0 * 1296.0 * c_mv_fc2 / (360.0 * 4.7 + 129600.0 * c_mv_fc2)
}

#[test]
fn lin_in_one_record_gives_the_hand_inl() {
    let (_scratch, paths) = lin_record();
    for (node, c) in [("out_half", 0.45e-3), ("out_past", 0.96e-3)] {
        let printed = figures(&lin(&paths[0], node, &["--spacing", "2u", "--first", "1u"]));
        assert_eq!(printed.iter().map(|(n, _)| n.as_str()).collect::<Vec<_>>(), ["gain_mv_fc", "inl_pct"]);
        let measured = by_name(&printed);
        let inl = hand_inl_pct(c);
        assert!((measured["inl_pct"] - inl).abs() < 1e-4, "{node}: inl {} % against {inl} %", measured["inl_pct"]);
        // every peak sample lies at the same place between samples, which lowers the gain alike
        let gain = 4.7 + 360.0 * c;
        assert!((measured["gain_mv_fc"] / gain - 1.0).abs() < 5e-5, "{node}: gain {} against {gain}", measured["gain_mv_fc"]);
    }
    // 0.4998 % and 1.0274 %, the second just past the 1 % limit
    assert!((hand_inl_pct(0.45e-3) - 0.4997943).abs() < 1e-6);
    assert!((hand_inl_pct(0.96e-3) - 1.0274298).abs() < 1e-6);
}

#[test]
fn lin_in_eleven_plots_gives_the_hand_inl() {
    let (_scratch, paths) = records("lin_plots.sp", &["lin_plots.raw", "lin_ten_plots.raw"]);
    let measured = by_name(&figures(&lin(&paths[0], "out", &["--t0", "100n"])));
    assert!((measured["inl_pct"] - hand_inl_pct(0.45e-3)).abs() < 1e-4, "inl {} %", measured["inl_pct"]);
    assert!((measured["gain_mv_fc"] / (4.7 + 360.0 * 0.45e-3) - 1.0).abs() < 5e-5, "gain {}", measured["gain_mv_fc"]);
    failed(&lin(&paths[1], "out", &["--t0", "100n"]), "holds 10 plots");
}

#[test]
fn lin_fails_on_a_missing_pulse_or_a_short_record() {
    let (_scratch, paths) = lin_record();
    failed(&lin(&paths[0], "out_missing", &["--spacing", "2u", "--first", "1u"]), "no pulse of 144 fC on v(out_missing)");
    // the 360 fC charge would come at 26 us in a 23 us record
    failed(&lin(&paths[0], "out_half", &["--spacing", "2.5u", "--first", "1u"]), "before the 360 fC injection");
    // one plot is no set of eleven
    failed(&lin(&paths[0], "out_half", &[]), "holds 1 plot with");
    failed(&lin(&paths[0], "nosuch", &["--spacing", "2u", "--first", "1u"]), "no node nosuch");
}
