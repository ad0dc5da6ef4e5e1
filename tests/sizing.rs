use std::f64::consts::{E, FRAC_1_SQRT_2, PI, SQRT_2};
use std::process::Output;

use serde_json::{Map, Value};

#[allow(dead_code)]
mod common;
use common::{refused, run, stderr, stdout, BadCase};

const ROUND: &str = "tests/cases/sizing/round";
const CALL: [(&str, &str); 4] = [("--cdet", "50p"), ("--tp", "100n"), ("--ibias", "2m"), ("--tables", ROUND)];
const WIDE: (&str, &str) = ("--tables", "tests/cases/sizing/wide");

/// `size csa` with the call's values, some changed or added, then the given switches.
fn size(changes: &[(&str, &str)], switches: &[&str]) -> Output {
    let mut args: Vec<String> = vec!["size".into(), "csa".into()];
    for (flag, value) in CALL {
        let value = changes.iter().find(|(f, _)| *f == flag).map_or(value, |(_, v)| *v);
        args.extend([flag.to_string(), value.to_string()]);
    }
    for (flag, value) in changes.iter().filter(|(f, _)| !CALL.iter().any(|(c, _)| c == f)) {
        args.extend([flag.to_string(), value.to_string()]);
    }
    args.extend(switches.iter().map(|s| s.to_string()));
    run(&args, Some(env!("CARGO_MANIFEST_DIR").as_ref()))
}

fn figures(changes: &[(&str, &str)]) -> Map<String, Value> {
    let output = size(changes, &["--json"]);
    assert!(output.status.success(), "exit {:?}: {}", output.status.code(), stderr(&output));
    let printed = stdout(&output);
    assert_eq!(printed.lines().count(), 1, "one line of JSON: {printed}");
    match serde_json::from_str(&printed) {
        Ok(Value::Object(object)) => object,
        other => panic!("not one JSON object: {other:?}"),
    }
}

fn figure(object: &Map<String, Value>, key: &str) -> f64 {
    object.get(key).and_then(Value::as_f64).unwrap_or_else(|| panic!("no number {key} in {object:?}"))
}

/// `got` within `fraction` of `want`.
fn near(name: &str, got: f64, want: f64, fraction: f64) {
    assert!((got - want).abs() <= fraction * want.abs(), "{name}: got {got}, hand calculation {want}");
}

/// The printed ENC terms more than 1 % away from their hand values, by name.
fn terms_off(object: &Map<String, Value>, terms: &[(&str, f64)]) -> Vec<String> {
    terms
        .iter()
        .filter(|(key, want)| (figure(object, key) - want).abs() > 0.01 * want.abs())
        .map(|(key, _)| key.to_string())
        .collect()
}

/// Peak of (t/tau) e^(1 - t/tau) behind one pole of time constant `lag`, in closed form.
fn peak_behind_one_pole(tau: f64, lag: f64) -> f64 {
    // A e^(-a t) - A e^(-b t) + C t e^(-b t) with a = 1/lag, b = 1/tau, times e
    let (a, b) = (1.0 / lag, 1.0 / tau);
    let big_a = (a / tau) / ((b - a) * (b - a));
    let big_c = (a / tau) / (a - b);
    let peak = (1..400_000)
        .map(|n| n as f64 * 2.5e-12)
        .map(|t| big_a * (-a * t).exp() - big_a * (-b * t).exp() + big_c * t * (-b * t).exp())
        .fold(0.0, f64::max);
    peak * E
}

#[test]
fn enc_matches_a_hand_calculation() {
    let object = figures(&[]);
    let q = 1.602176634e-19;
    let kt4 = 4.0 * 1.380649e-23 * 300.15;

    // input: 200 fingers of 10 um at 1 uA/um, gm/Id 10, 20 mS, Cgg 2 fF/um
    assert_eq!(figure(&object, "fingers"), 200.0);
    near("gm", figure(&object, "gm_ma_per_v"), 20.0, 1e-9);
    near("cgg", figure(&object, "cgg_pf"), 4.0, 1e-9);
    let gm1 = 20e-3;
    let ctot = (50.0 + 4.0 + 1.0 + 1.0) * 1e-12;
    near("ctot", figure(&object, "ctot_pf") * 1e-12, ctot, 1e-9);

    // follower: 55 uA in nfet at L = 1 um and 2 uA/um, 27.5 um, gm 0.55 mS, gds 2.75 uS, gmb 0.2 gm
    let conductance = 0.55e-3 * 1.2 + 2.75e-6;
    let (g_sf, r_sf) = (0.55e-3 / conductance, 1.0 / conductance);
    near("g_sf", figure(&object, "g_sf"), g_sf, 1e-6);
    near("r_sf", figure(&object, "r_sf_kohm") * 1e3, r_sf, 1e-6);
    near("g_sf from the formula", g_sf, 0.8299, 1e-4);

    // delays: the CSA with Cin = Cdet + Cgg + 1 pF and Cout = 1.17 pF, A1 and the output stage
    // as the stages study measured them, and the rest that the channel's pulse bench saw; MIM x1.1
    // at ss, x0.9 at ff; ff also on the 20 pF strip, with its own rest
    let csa = |cdet: f64, gm: f64, cgg: f64, cap: f64| {
        let (cin, cout, cf) = (cdet + cgg + 1e-12, 1.17e-12, 1e-12 * cap);
        (cin * cout + cf * (cin + cout)) / (gm * cf)
    };
    let csa_tt = csa(50e-12, 20e-3, 4e-12, 1.0);
    let d_ss = csa(50e-12, 16e-3, 4.4e-12, 1.1) + 14.35e-9 + 8.0e-9 + 2.21e-9;
    let d_ff = csa(50e-12, 24e-3, 3.8e-12, 0.9) + 8.9e-9 + 6.7e-9 + 6.71e-9;
    let d_ff_short = csa(20e-12, 24e-3, 3.8e-12, 0.9) + 8.9e-9 + 6.7e-9 + 5.62e-9;
    near("delay_csa_tt", figure(&object, "delay_csa_tt_ns") * 1e-9, csa_tt, 1e-6);
    let (rc_ss, rc_ff) = (1.05 * 1.1, 0.95 * 0.9);
    // 125 ns - (rc_ss tau + d_ss) = (rc_ff tau + d_ff_short) - 75 ns
    let tau = (200e-9 - d_ss - d_ff_short) / (rc_ss + rc_ff);
    near("tau", figure(&object, "tau_ns") * 1e-9, tau, 1e-6);
    near("tp_tt", figure(&object, "tp_tt_ns") * 1e-9, tau + csa_tt + 11.05e-9 + 7.0e-9 + 4.60e-9, 1e-6);
    near("tp_ss", figure(&object, "tp_ss_ns") * 1e-9, rc_ss * tau + d_ss, 1e-6);
    near("tp_ff", figure(&object, "tp_ff_ns") * 1e-9, rc_ff * tau + d_ff, 1e-6);
    near("tp_ff_short_strip", figure(&object, "tp_ff_short_strip_ns") * 1e-9, rc_ff * tau + d_ff_short, 1e-6);
    near("rs", figure(&object, "rs_megohm") * 1e6, tau / 0.25e-12, 1e-6);
    let fc = 1.0 / (2.0 * PI * tau);

    // k: the CR-RC behind the CSA's rise, times A1's peak over an ideal amplifier, 1.068 at tt,
    // times the channel's rest, 0.8274 at tt
    let k = peak_behind_one_pole(tau, csa_tt) * 1.068 * 0.8274;
    near("peak_fraction", figure(&object, "peak_fraction"), k, 1e-5);
    // Cpz from 4.7 mV/fC = (g_sf / Cf) (Cpz / Cs) (1 - tau / Rf Cf) (k / e), Cs = 0.25 pF
    let cpz = 4.7e12 * E * 1e-12 * 0.25e-12 / (g_sf * k * (1.0 - tau / 5e-6));
    let rpz = 5e-6 / cpz;
    near("cpz", figure(&object, "cpz_pf") * 1e-12, cpz, 1e-5);
    near("rpz", figure(&object, "rpz_megohm") * 1e6, rpz, 1e-5);
    // Rin from tau = Cpz ((Rin + r_sf) || Rpz)
    let rin = 1.0 / (cpz / tau - 1.0 / rpz) - r_sf;
    near("rin", figure(&object, "rin_kohm") * 1e3, rin, 1e-5);

    // series white: Sid = 1.6e-25 x 2000 = 3.2e-22 A2/Hz, Sv = 3.2e-22 / (20 mS)^2 = 8e-19 V2/Hz
    let white = (E * E / 8.0 * ctot * ctot * 8e-19 / tau).sqrt() / q;
    // series 1/f: 2e-25 x 2000 = 4e-22 A2/Hz at 1 MHz, slope 1, Af = 4e-22 x 1e6 / (20 mS)^2 = 1e-12 V2,
    // (e^2/2) (56 pF)^2 1e-12 = 1.1586e-32 C2, 671.8 e-
    let flicker = (E * E / 2.0 * ctot * ctot * 1e-12).sqrt() / q;
    near("series 1/f from the formula", flicker, 671.8, 1e-3);
    // Rf = 5 us / 1 pF = 5 MOhm
    let rf = (E * E / 8.0 * kt4 / 5e6 * tau).sqrt() / q;
    // load: 400 um of nfet at L = 8 um, gm/Id 2 and 5 uA/um, 4 mS; Sid 4e-23 A2/Hz white and
    // 4e-22 A2/Hz at 1 MHz with slope 0.8, so Af = 4e-22 (1 MHz / fc)^0.8 fc / gm1^2 at fc = 1 / (2 pi tau)
    assert_eq!(figure(&object, "load_l_um"), 8.0);
    near("load_w", figure(&object, "load_w_um"), 400.0, 1e-9);
    let load_af = 4e-22 * (1e6 / fc).powf(0.8) * fc / (gm1 * gm1);
    let drain = (E * E / 8.0 * ctot * ctot * (4e-23 / (gm1 * gm1)) / tau + E * E / 2.0 * ctot * ctot * load_af).sqrt() / q;
    // load gate: the diode is the load's device at 17.4 uA, 3.48 um, 34.8 uS, Sid 3.48e-25 A2/Hz
    // white and 3.48e-24 A2/Hz at 1 MHz with slope 0.8; with 4kT x 13.27 MOhm it is filtered
    // above fb = 1 / (2 pi 13.27 MOhm 12.36 pF) = 970.3 Hz
    near("bias_diode_w", figure(&object, "bias_diode_w_um"), 3.48, 1e-9);
    let gate = (3.48e-25 + 3.48e-24 * (1e6 / fc).powf(0.8)) / (34.8e-6 * 34.8e-6) + kt4 * 13.27e6;
    let fb = 1.0 / (2.0 * PI * 13.27e6 * 12.36e-12);
    near("fb", fb, 970.35, 1e-4);
    let a2 = gate * fb * fb * (4e-3 / gm1).powi(2);
    let load_gate = (E * E / 8.0 * a2 * (2.0 * PI * ctot).powi(2) * tau).sqrt() / q;
    // shaper input resistor: 4kT Rin / g_sf^2 at csa_out seen through Cf, and 4kT (1/Rpz + 2/Rs)
    // at x and sin referred to the input by Cf / (g_sf Cpz)
    let rs = tau / 0.25e-12;
    let shaper = (E * E / 8.0 * 1e-24 * kt4 * rin / (g_sf * g_sf) / tau
        + E * E / 8.0 * kt4 * (1.0 / rpz + 2.0 / rs) * (1e-12 / (g_sf * cpz)).powi(2) * tau)
        .sqrt()
        / q;
    // shaper amplifier: 20.1 nV/rtHz at sf_out's place at tt, white, seen through Cf / g_sf
    let amplifier = (E * E / 8.0 * (1e-12 / g_sf * 20.1e-9).powi(2) / tau).sqrt() / q;

    let terms = [
        ("enc_series_white_e", white),
        ("enc_series_flicker_e", flicker),
        ("enc_rf_e", rf),
        ("enc_load_drain_e", drain),
        ("enc_load_gate_e", load_gate),
        ("enc_load_e", drain.hypot(load_gate)),
        ("enc_shaper_e", shaper),
        ("enc_shaper_amplifier_e", amplifier),
        ("enc_total_e", [white, flicker, rf, drain, load_gate, shaper, amplifier].iter().map(|e| e * e).sum::<f64>().sqrt()),
    ];
    let off = terms_off(&object, &terms);
    assert!(off.is_empty(), "more than 1 % from the hand calculation: {off:?} in {object:?}");
    // a factor of 2 in any one term, in ENC or in ENC^2, fails the check by that term alone;
    // the total would miss it for the small terms, so each term is held on its own
    for (index, (key, _)) in terms.iter().enumerate() {
        for factor in [2.0, 0.5, SQRT_2, FRAC_1_SQRT_2] {
            let mut wrong = terms;
            wrong[index].1 *= factor;
            assert_eq!(terms_off(&object, &wrong), vec![key.to_string()], "{key} x {factor}");
        }
    }

    // open-loop gain: 20 mS over the input side, 20 uS x 25 uS / 9 mS with the input cascode of
    // 1000/2 um at 2 uA/um and gm/Id 9, the load side, 4 uS x 60 uS / 6 mS with the load cascode of
    // 200/0.5 um at 10 uA/um and gm/Id 6, and 1/Rf
    near("cascode_gm_id", figure(&object, "cascode_gm_id_per_v"), 9.0, 1e-9);
    near("load_cascode_gm_id", figure(&object, "load_cascode_gm_id_per_v"), 6.0, 1e-9);
    let gout = 20e-6 * 25e-6 / 9e-3 + 4e-6 * 60e-6 / 6e-3 + 1.0 / 5e6;
    let gain = gm1 / gout;
    near("open-loop gain", figure(&object, "open_loop_gain"), gain, 0.01);
    assert_eq!(object.get("open_loop_gain_ok"), Some(&Value::Bool(true)));
    for (key, cdet) in [("charge_fraction_20pf_pct", 20e-12), ("charge_fraction_50pf_pct", 50e-12)] {
        let ctot = cdet + 4e-12 + 2e-12;
        near(key, figure(&object, key), 100.0 * gain * 1e-12 / (ctot + gain * 1e-12), 1e-6);
    }
}

#[test]
fn margins_are_equal_at_ss_and_ff() {
    for tp in ["100n", "150n"] {
        let object = figures(&[("--tp", tp)]);
        let (ss, ff) = (figure(&object, "margin_ss_ns"), figure(&object, "margin_ff_ns"));
        assert!(ss > 0.0 && (ss - ff).abs() < 1e-6, "{tp}: margin at ss {ss} ns, at ff {ff} ns");
        let centre = figure(&object, "tp_min_ns") / 0.75;
        near("window", figure(&object, "tp_max_ns"), 1.25 * centre, 1e-12);
    }
}

#[test]
fn peaking_time_window_flag_follows_the_margins() {
    // the spread table's RC of 1.3225 at ss and 0.7225 at ff and the amplifiers' delays leave
    // equal margins, at ss on 50 pF and at ff on 20 pF, that cross zero near 96.1 ns
    let spread = "tests/cases/sizing/spread";
    for (tp, inside) in [("96n", true), ("97n", false), ("150n", false)] {
        let object = figures(&[("--tables", spread), ("--tp", tp)]);
        let (ss, ff) = (figure(&object, "margin_ss_ns"), figure(&object, "margin_ff_ns"));
        assert!((ss - ff).abs() < 1e-6 && (ss > 0.0) == inside, "{tp}: margin at ss {ss} ns, at ff {ff} ns");
        assert_eq!(object.get("tp_window_ok"), Some(&Value::Bool(inside)), "{tp}");
    }
    assert_eq!(figures(&[]).get("tp_window_ok"), Some(&Value::Bool(true)));
}

#[test]
fn prints_one_line_per_figure() {
    let output = size(&[], &[]);
    assert!(output.status.success(), "{}", stderr(&output));
    let printed = stdout(&output);
    let object = figures(&[]);
    assert_eq!(printed.lines().count(), object.len());
    for line in printed.lines() {
        let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("not name = value: {line}"));
        assert!(name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_'), "{line}");
        assert!(!value.is_empty() && value.split(' ').count() <= 2, "{line}");
    }
    for term in ["series_white", "series_flicker", "rf", "load_drain", "load_gate", "load", "shaper", "shaper_amplifier", "total"] {
        assert!(printed.lines().any(|l| l.starts_with(&format!("enc_{term} = ")) && l.ends_with(" e-")), "enc_{term}");
        figure(&object, &format!("enc_{term}_e"));
    }
}

#[test]
fn bad_input_is_refused() {
    let cases: [BadCase; 19] = [
        (&[("--cdet", "0")], "--cdet", "positive capacitance"),
        (&[("--tp", "-1n")], "--tp", "positive time"),
        (&[("--ibias", "2x")], "--ibias", "not a number"),
        (&[("--dev", "nokit_fet")], "--dev", "allowed nfet_g5v0d10v5, pfet_g5v0d10v5"),
        (&[("--l", "0.7")], "--l", "has L = 0.5, 2 um at corner tt"),
        (&[("--l", "x")], "--l", "give a length in um"),
        (&[("--corner", "hot")], "--corner", "allowed tt, ss, ff"),
        (&[("--tables", "tests/cases/sizing/absent")], "--tables", "can't read"),
        // the round table holds 0.998 to 1.002 uA/um, which only 200 fingers reach near 2 mA
        (&[("--ibias", "2.005m")], "--ibias", "no input width of 100 to 300 fingers"),
        (&[("--ibias", "1.995m")], "--ibias", "no input width of 100 to 300 fingers"),
        // the load cascode of 200 um takes 9 to 11 uA/um, the input cascode of 1000 um 1.4 to
        // 2.6 uA/um; the input cascode is sized first
        (&[("--ibias", "2.21m")], "--ibias", "the load cascode of 200/0.5 um would carry 1.1050e-5 A/um"),
        (&[("--ibias", "1.79m")], "--ibias", "the load cascode of 200/0.5 um would carry 8.9500e-6 A/um"),
        (&[("--ibias", "2.59m")], "--ibias", "the load cascode of 200/0.5 um would carry 1.2950e-5 A/um"),
        (&[("--ibias", "2.61m")], "--ibias", "the input cascode of 1000/2 um would carry 2.6100e-6 A/um"),
        (&[("--ibias", "1.39m")], "--ibias", "the input cascode of 1000/2 um would carry 1.3900e-6 A/um"),
        (&[("--tp", "30n")], "--tp", "too short for the amplifiers' delays"),
        // Rin = tau Rpz / (Rf Cf - tau) - r_sf crosses zero near 35.91 ns on the round table
        (&[("--tp", "35.9n")], "--tp", "too short for the amplifiers' delays"),
        // tau before the delays, 2 tp / (1.155 + 0.855), reaches Rf Cf = 5 us at 5.025 us
        (&[("--tp", "5.026u")], "--tp", "too long for the pole-zero network"),
        (&[("--cdet", "")], "--cdet", "not a number"),
    ];
    let mut failures = Vec::new();
    for (changes, argument, allowed) in cases {
        if let Err(why) = refused(&size(changes, &[]), argument, allowed) {
            failures.push(format!("{changes:?}: {why}"));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    for ibias in ["2.003m", "1.997m"] {
        assert_eq!(figure(&figures(&[("--ibias", ibias)]), "fingers"), 200.0, "{ibias}");
    }
    for (ibias, fingers) in [("2.19m", 219.0), ("1.81m", 181.0)] {
        assert_eq!(figure(&figures(&[("--ibias", ibias)]), "fingers"), fingers, "{ibias}");
    }
    for tp in ["36.0n", "5.024u"] {
        assert!(figure(&figures(&[("--tp", tp)]), "rin_kohm") > 0.0, "{tp}");
    }
}

#[test]
fn fingers_given_fix_the_input_width() {
    let free = figures(&[WIDE]);
    let least = figure(&free, "fingers");
    assert!(least > 100.0 && least < 300.0, "{least}");
    for count in ["100", "300", "150", "250"] {
        let fixed = figures(&[WIDE, ("--fingers", count)]);
        assert_eq!(figure(&fixed, "fingers").to_string(), count);
        assert_eq!(figure(&fixed, "w_um"), 10.0 * figure(&fixed, "fingers"));
        assert!(figure(&fixed, "enc_total_e") > figure(&free, "enc_total_e"), "{count}");
    }
    let same = figures(&[WIDE, ("--fingers", &least.to_string())]);
    assert_eq!(figure(&same, "enc_total_e"), figure(&free, "enc_total_e"));
    // the round table holds 0.998 to 1.002 uA/um, so at 2 mA only 200 fingers
    assert_eq!(figure(&figures(&[("--fingers", "200")]), "fingers"), 200.0);

    let cases: [BadCase; 9] = [
        (&[WIDE, ("--fingers", "99")], "--fingers", "give a whole number of input fingers from 100 to 300"),
        (&[WIDE, ("--fingers", "301")], "--fingers", "give a whole number of input fingers from 100 to 300"),
        (&[WIDE, ("--fingers", "2x0")], "--fingers", "give a whole number of input fingers from 100 to 300"),
        (&[WIDE, ("--fingers", "200.5")], "--fingers", "give a whole number of input fingers from 100 to 300"),
        (&[WIDE, ("--fingers", "-200")], "--fingers", "give a whole number of input fingers from 100 to 300"),
        (&[WIDE, ("--fingers", "")], "--fingers", "give a whole number of input fingers from 100 to 300"),
        (&[("--fingers", "199")], "--fingers", "199 fingers of 10 um carry 1.0050e-6 A/um, outside the 9.9800e-7 to 1.0020e-6 A/um"),
        (&[("--fingers", "201")], "--fingers", "201 fingers of 10 um carry 9.9502e-7 A/um, outside the 9.9800e-7 to 1.0020e-6 A/um"),
        (&[("--fingers", "200"), ("--tp", "35.9n")], "--tp", "too short for the amplifiers' delays at 200 fingers"),
    ];
    let mut failures = Vec::new();
    for (changes, argument, allowed) in cases {
        if let Err(why) = refused(&size(changes, &[]), argument, allowed) {
            failures.push(format!("{changes:?}: {why}"));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn garbled_table_is_refused_with_its_line() {
    let output = size(&[("--tables", "tests/cases/sizing/garbled")], &[]);
    assert_eq!(output.status.code(), Some(2));
    let message = stderr(&output);
    assert_eq!(message.lines().count(), 1, "{message}");
    assert!(message.contains("garbled/pfet_g5v0d10v5.csv:5: gm_s_um is not a number"), "{message}");
    assert!(output.stdout.is_empty());
}
