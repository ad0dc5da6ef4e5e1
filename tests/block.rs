use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;
use std::process::Command;

use serde_json::Value;

#[allow(dead_code)]
mod common;
use common::{entries, refused, run, stderr, stdout, succeeded, text, Scratch};

const CALL: [&str; 10] = ["block", "csa", "--cdet", "50p", "--tp", "100n", "--ibias", "2m", "--fingers", "200"];
const PORTS: [&str; 5] = ["IN", "OUT", "IBIAS", "VDD", "VSS"];

/// One subcircuit: its ports and its element lines as tokens.
struct Subckt {
    ports: Vec<String>,
    lines: Vec<Vec<String>>,
}

fn subckts(path: &Path) -> BTreeMap<String, Subckt> {
    let text = fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let mut out = BTreeMap::new();
    let mut open: Option<(String, Subckt)> = None;
    for line in text.lines().filter(|l| !l.trim().is_empty() && !l.starts_with('*')) {
        let tokens: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        assert!(!tokens[0].starts_with('+'), "continuation lines are not written: {line}");
        match tokens[0].as_str() {
            ".subckt" => {
                assert!(open.is_none(), "nested .subckt: {line}");
                open = Some((tokens[1].clone(), Subckt { ports: tokens[2..].to_vec(), lines: Vec::new() }));
            }
            ".ends" => {
                let (name, subckt) = open.take().expect(".ends after .subckt");
                assert!(out.insert(name.clone(), subckt).is_none(), "{name} defined twice");
            }
            _ => open.as_mut().unwrap_or_else(|| panic!("an element outside any subcircuit: {line}")).1.lines.push(tokens),
        }
    }
    assert!(open.is_none(), "a .subckt left open");
    out
}

fn kit_model(name: &str) -> bool {
    name.starts_with("sky130_fd_pr__")
}

/// The subcircuit or model of an element line, ahead of its parameters.
fn model_of(tokens: &[String]) -> &str {
    tokens.iter().rev().find(|t| !t.contains('=')).expect("a model")
}

fn build(scratch: &Scratch) -> (String, Value) {
    let prefix = text(&scratch.join("csa"));
    let noise = text(&scratch.join("noise.spice"));
    let mut args: Vec<&str> = CALL.to_vec();
    args.extend(["-o", &prefix, "--noise-view", &noise, "--json"]);
    let line = succeeded(&run(&args, None));
    (prefix, serde_json::from_str(&line).unwrap_or_else(|e| panic!("{line}: {e}")))
}

/// Device lines of a subcircuit with those of its own instances, one per kit device.
fn device_lines(cells: &BTreeMap<String, Subckt>, name: &str) -> usize {
    cells[name]
        .lines
        .iter()
        .map(|tokens| {
            let model = model_of(tokens);
            if kit_model(model) { 1 } else { device_lines(cells, model) }
        })
        .sum()
}

/// The nets of a subcircuit's element lines, each with its count of connections.
fn connections(cell: &Subckt) -> BTreeMap<String, usize> {
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for tokens in &cell.lines {
        let nodes: Vec<&String> = tokens[1..].iter().filter(|t| !t.contains('=')).collect();
        for node in &nodes[..nodes.len() - 1] {
            *count.entry(node.to_string()).or_default() += 1;
        }
    }
    count
}

#[test]
fn netlist_holds_kit_devices_one_line_per_finger_with_every_port_connected() {
    let scratch = Scratch::new("block-netlist");
    let (prefix, summary) = build(&scratch);
    assert_eq!(summary["layout"].as_str().map(|s| s.contains("SPICE view alone")), Some(true), "{summary}");
    let cells = subckts(Path::new(&format!("{prefix}.spice")));
    let csa = cells.get("csa").expect("a subcircuit csa");
    assert_eq!(csa.ports, PORTS.map(String::from).to_vec());

    for (name, cell) in &cells {
        let mut used = BTreeSet::new();
        for tokens in &cell.lines {
            assert!(tokens[0].starts_with('x'), "{name}: only subcircuit instances, no ideal element: {tokens:?}");
            let params: Vec<&String> = tokens.iter().filter(|t| t.contains('=')).collect();
            let nodes: Vec<&String> = tokens[1..].iter().filter(|t| !t.contains('=')).collect();
            let (model, nodes) = nodes.split_last().expect("nodes and a model");
            for param in &params {
                let key = param.split('=').next().unwrap();
                assert!(key == "w" || key == "l", "{name}: only w and l, one finger a line: {tokens:?}");
            }
            if kit_model(model) {
                if model.contains("fet") {
                    let w: f64 = params.iter().find(|p| p.starts_with("w=")).map(|p| p[2..].parse().unwrap()).expect("w");
                    assert!(w <= 25.0, "{name}: a finger of {w} um: {tokens:?}");
                }
            } else {
                let callee = cells.get(model.as_str()).unwrap_or_else(|| panic!("{name}: {model} is neither a kit model nor defined"));
                assert!(params.is_empty(), "{name}: no parameter on an own subcircuit: {tokens:?}");
                assert_eq!(nodes.len(), callee.ports.len(), "{name}: {tokens:?} against the ports of {model}");
            }
            used.extend(nodes.iter().map(|n| n.to_string()));
        }
        for port in &cell.ports {
            assert!(used.contains(port), "{name}: port {port} reaches no device");
        }
        // every inner net has two connections at least
        for (net, n) in connections(cell) {
            assert!(n >= 2 || cell.ports.contains(&net), "{name}: net {net} has one connection");
        }
    }
}

#[test]
fn channel_holds_at_most_500_device_lines() {
    let scratch = Scratch::new("block-count");
    let (prefix, summary) = build(&scratch);
    let cells = subckts(Path::new(&format!("{prefix}.spice")));
    let lines = device_lines(&cells, "csa");
    assert!(lines <= 500, "{lines} device lines, dummies included");
    assert_eq!(summary["devices"].as_u64(), Some(lines as u64), "{summary}");
    let stages: u64 = summary["stage_devices"].as_object().expect("stage_devices").values().map(|v| v.as_u64().unwrap()).sum();
    assert_eq!(stages, lines as u64, "{summary}");
}

#[test]
fn channel_is_four_stages_of_kit_devices_and_own_cells() {
    let scratch = Scratch::new("block-stages");
    let (prefix, _) = build(&scratch);
    let cells = subckts(Path::new(&format!("{prefix}.spice")));
    let csa = &cells["csa"];
    let placed: Vec<(String, String)> = csa.lines.iter().map(|t| (t[0].clone(), t.last().unwrap().clone())).collect();
    let stages = [("xpre", "csa_pre"), ("xshaper", "csa_shaper"), ("xbuffer", "csa_buffer"), ("xbias", "csa_bias")];
    assert_eq!(placed, stages.map(|(i, c)| (i.to_string(), c.to_string())).to_vec(), "the top places the four stages alone");
    // each stage holds kit devices and instances of cells that hold kit devices alone
    for (_, stage) in stages {
        for tokens in &cells[stage].lines {
            let model = model_of(tokens);
            if kit_model(model) {
                continue;
            }
            let callee = cells.get(model).unwrap_or_else(|| panic!("{stage}: {model} is no cell of the netlist"));
            for inner in &callee.lines {
                assert!(kit_model(model_of(inner)), "{stage}: {model} holds {inner:?}, not a kit device");
            }
        }
    }
    // every net between stages is a port of each stage on it, by the same name
    for tokens in &csa.lines {
        let stage = &cells[tokens.last().unwrap()];
        assert_eq!(tokens[1..tokens.len() - 1].to_vec(), stage.ports, "{} joins its ports to the nets of their names", tokens[0]);
    }
}

#[test]
fn amplifier_output_is_named_and_reaches_the_cascode_drains() {
    let scratch = Scratch::new("block-output");
    let (prefix, _) = build(&scratch);
    let cells = subckts(Path::new(&format!("{prefix}.spice")));
    let on = |cell: &str, net: &str| -> Vec<String> {
        cells[cell].lines.iter().filter(|t| t[1..t.len() - 1].contains(&net.to_string())).map(|t| t[0].clone()).collect()
    };
    assert_eq!(on("csa", "csa_out"), ["xpre", "xshaper"]);
    // in the preamplifier: both cascodes' drains, Cf's bottom plate and Rf's A end
    let pre = &cells["csa_pre"];
    let port_of = |instance: &str, net: &str| -> Vec<String> {
        let tokens = pre.lines.iter().find(|t| t[0] == instance).unwrap_or_else(|| panic!("csa_pre places no {instance}"));
        let callee = &cells[tokens.last().unwrap()];
        tokens[1..tokens.len() - 1].iter().zip(&callee.ports).filter(|(n, _)| *n == net).map(|(_, p)| p.clone()).collect()
    };
    assert_eq!(on("csa_pre", "csa_out"), ["xcascode", "xload_cascode", "xcf", "xfeedback_r"]);
    assert_eq!(port_of("xcascode", "csa_out"), ["D0"]);
    assert_eq!(port_of("xload_cascode", "csa_out"), ["D0"]);
    assert_eq!(port_of("xcf", "csa_out"), ["C1"]);
    assert_eq!(port_of("xfeedback_r", "csa_out"), ["A1"]);
    assert_eq!(port_of("xinput", "IN"), ["G"]);
    // the drains of the rows on csa_out
    for row in ["csa_cascode", "csa_load_cascode"] {
        assert!(cells[row].lines.iter().filter(|t| t[2] == "G").all(|t| t[1] == "D0"), "{row}: every active finger drains to D0");
    }
    // the input row: 80 fingers of 25/0.5 um on IN, 2000 um as the sizing asks
    let input = &cells["csa_input"];
    let active: Vec<&Vec<String>> = input.lines.iter().filter(|t| t[2] == "G").collect();
    assert_eq!(active.len(), 80);
    assert!(active.iter().all(|t| t.contains(&"w=25".to_string()) && t.contains(&"l=0.5".to_string())));
}

#[test]
fn noise_view_covers_every_poly_resistor() {
    let scratch = Scratch::new("block-noise");
    let (prefix, _) = build(&scratch);
    let cells = subckts(Path::new(&format!("{prefix}.spice")));
    let stripes: usize = cells.values().flat_map(|c| &c.lines).filter(|t| t.iter().any(|w| w.starts_with("sky130_fd_pr__res_xhigh_po"))).count();
    assert!(stripes > 0);
    let view = fs::read_to_string(scratch.join("noise.spice")).unwrap();
    let resistors: Vec<&str> = view.lines().filter(|l| l.starts_with("rnoise_")).collect();
    let sources: Vec<&str> = view.lines().filter(|l| l.starts_with("gnoise_")).collect();
    assert_eq!(resistors.len(), 12, "{view}");
    assert_eq!(sources.len(), resistors.len());
    let nets_of = |cell: &str| -> BTreeSet<String> { connections(&cells[cell]).into_keys().collect() };
    let top = nets_of("csa");
    let stages = [("xpre", "csa_pre"), ("xshaper", "csa_shaper"), ("xbuffer", "csa_buffer"), ("xbias", "csa_bias")];
    for line in &resistors {
        for node in line.split_whitespace().skip(1).take(2) {
            let inner = |path: &str| match path.split_once('.') {
                None => top.contains(path),
                Some((instance, net)) => stages.iter().any(|(i, c)| *i == instance && nets_of(c).contains(net) && !cells[*c].ports.contains(&net.to_string())),
            };
            let known = ["in", "out", "ibias", "vdd", "0"].contains(&node) || node.strip_prefix("xdut.").is_some_and(inner);
            assert!(known, "{line}: {node} is no net of the cell");
        }
    }
}

#[test]
fn bad_input_is_refused_and_nothing_is_written() {
    let scratch = Scratch::new("block-bad");
    let prefix = text(&scratch.join("csa"));
    for (flag, value, allowed) in [("--cdet", "0", "give a positive"), ("--tp", "0", "give a positive"), ("--ibias", "2x", "not a number")] {
        let mut args: Vec<&str> = CALL.to_vec();
        let at = args.iter().position(|a| *a == flag).unwrap();
        args[at + 1] = value;
        args.extend(["-o", &prefix, "--noise-view", "noise.spice"]);
        let output = run(&args, Some(&scratch.0));
        if let Err(why) = refused(&output, flag, allowed) {
            panic!("{flag} {value}: {why}; stdout {} stderr {}", stdout(&output), stderr(&output));
        }
        assert!(entries(&scratch.0).is_empty(), "{flag} {value} left {:?}", entries(&scratch.0));
    }
}

/// Gate capacitance of the input row's active fingers at the operating point of the cell at tt,
/// from ngspice: BSIM4's cgg holds the intrinsic part, and cgso and cgdo the two overlaps.
fn input_cgg_pf(prefix: &str, scratch: &Scratch) -> f64 {
    let cells = subckts(Path::new(&format!("{prefix}.spice")));
    let fingers: Vec<String> = cells["csa_input"].lines.iter().filter(|t| t[2] == "G").map(|t| t[0].clone()).collect();
    let models = fs::read_to_string("build/corners/tt.spice").expect("build/corners/tt.spice; run make build/corners/tt.spice");
    let mut deck = format!("input capacitance of csa\n{models}\n.include {prefix}.spice\n");
    deck += "vdd vdd 0 3.3\nibias ibias 0 10u\ncdet in 0 50p\ncload out 0 10p\nxdut in out ibias vdd 0 csa\n";
    deck += ".control\nset num_threads=1\nop\nlet total = 0\n";
    for finger in &fingers {
        let device = format!("@m.xdut.xpre.xinput.{finger}.msky130_fd_pr__pfet_g5v0d10v5");
        deck += &format!("let total = total + {device}[cgg] + {device}[cgso] + {device}[cgdo]\n");
    }
    deck += "echo \"cgg_total = $&total\"\n.endc\n.end\n";
    let path = scratch.join("cgg.sp");
    fs::write(&path, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&scratch.0).output().expect("ngspice starts");
    let printed = stdout(&output);
    assert!(output.status.success(), "ngspice: {printed}{}", stderr(&output));
    let line = printed.lines().find(|l| l.starts_with("cgg_total = ")).unwrap_or_else(|| panic!("no cgg_total: {printed}"));
    line["cgg_total = ".len()..].trim().parse::<f64>().expect("a number") * 1e12
}

#[test]
fn input_capacitance_agrees_with_the_sizing() {
    let scratch = Scratch::new("block-cgg");
    let (prefix, _) = build(&scratch);
    let measured = input_cgg_pf(&prefix, &scratch);
    let sizing = run(&["size", "csa", "--cdet", "50p", "--tp", "100n", "--ibias", "2m", "--fingers", "200", "--json"], None);
    let printed: Value = serde_json::from_str(&succeeded(&sizing)).expect("JSON");
    let expected = printed["cgg_pf"].as_f64().expect("cgg_pf");
    assert!((measured / expected - 1.0).abs() < 0.10, "Cgg of the input row {measured} pF against the sizing's {expected} pF");
}

/// The noise view's value of Rf against the kit's own Rf, the A side of the feedback array, at
/// tt with 0.1 V across it so that the voltage coefficient stays out.
#[test]
fn noise_view_resistance_agrees_with_the_kit_model() {
    let scratch = Scratch::new("block-noise-value");
    let (prefix, summary) = build(&scratch);
    let view = fs::read_to_string(scratch.join("noise.spice")).unwrap();
    let parameter = view.lines().find(|l| l.starts_with(".param ohm_rf ")).expect("a .param of Rf in the noise view");
    let models = fs::read_to_string("build/corners/tt.spice").expect("build/corners/tt.spice; run make build/corners/tt.spice");
    let deck = format!(
        "Rf of the noise view and of the kit\n{models}\n.include {prefix}.spice\n{parameter}\n\
         vkit a 0 0.1\nxarray a 0 b1 b2 0 csa_feedback_r\nrb b1 b2 1\nvview c 0 0.1\nrview c 0 {{ohm_rf}}\n\
         .control\nset num_threads=1\nop\nlet kit = 0.1/abs(i(vkit))\nlet view = 0.1/abs(i(vview))\n\
         echo \"kit_ohm = $&kit\"\necho \"view_ohm = $&view\"\n.endc\n.end\n"
    );
    let path = scratch.join("rf.sp");
    fs::write(&path, deck).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&scratch.0).output().expect("ngspice starts");
    let printed = stdout(&output);
    assert!(output.status.success(), "ngspice: {printed}{}", stderr(&output));
    let value = |name: &str| -> f64 {
        let line = printed.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name}: {printed}"));
        line[name.len() + 3..].trim().parse().expect("a number")
    };
    let (kit, view) = (value("kit_ohm"), value("view_ohm"));
    assert!(kit > 4e6 && kit < 6e6, "the kit's Rf reads {kit} ohm");
    assert!((view / kit - 1.0).abs() < 0.005, "the view's Rf {view} ohm against the kit's {kit} ohm");
    // and the generator's own figure for the drawn Rf
    let drawn = summary["rf_megohm"].as_f64().expect("rf_megohm") * 1e6;
    assert!((drawn / kit - 1.0).abs() < 0.005, "the generator's Rf {drawn} ohm against the kit's {kit} ohm");
}
