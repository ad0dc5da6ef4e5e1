use std::collections::HashMap;
use std::fs;
use std::path::Path;

use gds21::GdsElement;
use lef21::LefLibrary;

#[allow(dead_code)]
mod common;
use common::{assert_within, gds_of, labels_on, layer_rects, lef_macro, mirror_into, nm, pin_layers, pin_under, structure, top_names, with_extension, Scratch};

const MODEL: &str = "sky130_fd_pr__nfet_g5v0d10v5";

#[test]
fn gds_has_one_top_cell_with_a_labelled_pin_for_every_port() {
    let scratch = Scratch::new("views-gds");
    for (switches, ports) in [(&[][..], &["D0", "D1", "D2", "S", "B"][..]), (&["--no-diode"][..], &["D0", "D1", "D2", "S", "G", "B"][..])] {
        let dir = scratch.join(if switches.is_empty() { "diode" } else { "nodiode" });
        let (prefix, _) = mirror_into(&dir, "mir114", &[], switches);
        let lib = gds_of(&prefix);

        // units: 1 nm database unit, 1000 of them a user unit
        assert!((lib.units.0 - 1e-3).abs() < 1e-15, "{:?}", lib.units);
        assert!((lib.units.1 - 1e-9).abs() < 1e-21, "{:?}", lib.units);

        // top structure
        assert_eq!(top_names(&lib), ["mir114"]);
        let top = structure(&lib, "mir114");

        // pins, drawn metal and labels on met1
        let labels = labels_on(top, 68);
        for port in ports {
            let found = labels.iter().filter(|(name, _, _)| name == port).count();
            assert!(found >= 1, "port {port} has no label on 68/5: {labels:?}");
        }
        for (name, x, y) in &labels {
            assert!(ports.contains(&name.as_str()), "label {name} names no port");
            pin_under(top, 68, name, *x, *y);
        }
    }
}

#[test]
fn lef_has_one_macro_of_the_printed_size_with_a_met1_pin_per_port() {
    let scratch = Scratch::new("views-lef");
    let (prefix, printed) = mirror_into(&scratch.0, "mir114", &[], &[]);
    let (width, height) = (printed.width_nm(), printed.height_nm());
    let cell = lef_macro(&with_extension(&prefix, "lef"), "mir114", width, height);

    let names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["D0", "D1", "D2", "S", "B"]);
    for pin in &cell.pins {
        let layers = pin_layers(pin);
        assert!(!layers.is_empty(), "pin {} has no shape", pin.name);
        for (layer, rects) in &layers {
            assert_eq!(layer, "met1", "pin {}", pin.name);
            assert!(!rects.is_empty(), "pin {} has an empty layer", pin.name);
            for rect in rects {
                assert_within(&pin.name, rect, width, height);
            }
        }
    }
}

/// A device line: name, the four nets, the model and its parameters.
#[derive(Debug)]
struct DeviceLine {
    name: String,
    nets: Vec<String>,
    model: String,
    params: Vec<String>,
}

struct Netlist {
    subckt: Vec<String>,
    devices: Vec<DeviceLine>,
    /// Gate shift sources: name, positive node, negative node, value.
    sources: Vec<(String, String, String, String)>,
}

/// Every line must be a comment, the one .subckt, .ends, a device or a source.
fn read_netlist(path: &Path) -> Netlist {
    let text = fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let mut subckts = Vec::new();
    let mut ends = 0;
    let mut devices = Vec::new();
    let mut sources = Vec::new();
    for line in text.lines() {
        let tokens: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        assert!(
            !tokens.iter().any(|t| t.to_ascii_lowercase().starts_with("m=")),
            "m= in {}: {line}",
            path.display()
        );
        match tokens.first().map(String::as_str) {
            Some(".subckt") => subckts.push(tokens),
            Some(".ends") if tokens.len() == 1 => ends += 1,
            Some(first) if first.starts_with('*') => {}
            Some(first) if first.starts_with('x') && tokens.len() >= 6 => devices.push(DeviceLine {
                name: first[1..].to_string(),
                nets: tokens[1..5].to_vec(),
                model: tokens[5].clone(),
                params: tokens[6..].to_vec(),
            }),
            Some(first) if first.starts_with('v') && tokens.len() == 4 => {
                sources.push((first[1..].to_string(), tokens[1].clone(), tokens[2].clone(), tokens[3].clone()))
            }
            _ => panic!("line not understood in {}: {line:?}", path.display()),
        }
    }
    assert_eq!(subckts.len(), 1, "one .subckt line in {}", path.display());
    assert_eq!(ends, 1, "one .ends line in {}", path.display());
    Netlist { subckt: subckts.remove(0), devices, sources }
}

#[test]
fn netlist_has_one_kit_device_line_per_finger() {
    let scratch = Scratch::new("views-spice");
    let (prefix, _) = mirror_into(&scratch.0, "mir114", &[], &[]);
    let netlist = read_netlist(&with_extension(&prefix, "spice"));
    assert_eq!(netlist.subckt, [".subckt", "mir114", "D0", "D1", "D2", "S", "B"]);
    let ports = &netlist.subckt[2..];
    assert!(netlist.sources.is_empty());
    assert_eq!(netlist.devices.len(), 14, "12 fingers and 2 dummies");
    for device in &netlist.devices {
        assert_eq!(device.model, MODEL, "{device:?}");
        assert_eq!(device.params, ["w=2", "l=1"], "{device:?}");
        assert!(device.nets.iter().all(|n| ports.contains(n)), "a net is not a port: {device:?}");
        assert_eq!(device.nets[2], "S", "{device:?}");
        assert_eq!(device.nets[3], "B", "{device:?}");
    }
    let active: Vec<&str> = netlist.devices.iter().filter(|d| d.nets[1] == "D0").map(|d| d.nets[0].as_str()).collect();
    assert_eq!(active.len(), 12);
    for (drain, units) in [("D0", 1), ("D1", 1), ("D2", 4)] {
        assert_eq!(active.iter().filter(|&&d| d == drain).count(), 2 * units, "fingers of {drain}");
    }
    let dummies: Vec<&DeviceLine> = netlist.devices.iter().filter(|d| d.nets[1] != "D0").collect();
    assert_eq!(dummies.len(), 2);
    assert!(dummies.iter().all(|d| d.nets[1] == "S"), "a dummy's gate is not tied to S: {dummies:?}");
}

#[test]
fn netlist_width_follows_the_split() {
    let scratch = Scratch::new("views-split");
    for (ratio, units) in [("1:2", 3), ("2:4", 6)] {
        let name = format!("mir{}", ratio.replace(':', ""));
        let (prefix, _) = mirror_into(&scratch.0, &name, &[("--ratio", ratio), ("--w", "4")], &[]);
        let netlist = read_netlist(&with_extension(&prefix, "spice"));
        assert_eq!(netlist.subckt[2..], ["D0", "D1", "S", "B"]);
        let active: Vec<&DeviceLine> = netlist.devices.iter().filter(|d| d.nets[1] == "D0").collect();
        assert_eq!(netlist.devices.len() - active.len(), 2, "dummies of {ratio}");
        assert_eq!(active.len() % units, 0, "{ratio}: {} fingers for {units} units", active.len());
        let fingers_per_unit = active.len() / units;
        let widths: Vec<i64> = netlist
            .devices
            .iter()
            .map(|d| {
                assert_eq!(d.params.len(), 2, "{d:?}");
                assert_eq!(d.params[1], "l=1", "{d:?}");
                nm(d.params[0].strip_prefix("w=").unwrap_or_else(|| panic!("no w= first: {d:?}")))
            })
            .collect();
        for width in &widths {
            assert_eq!(width * fingers_per_unit as i64, 4000, "{ratio}: w of {width} nm with {fingers_per_unit} fingers a unit");
        }
        if ratio == "2:4" {
            assert_eq!(fingers_per_unit, 1, "even units need no split");
        }
    }
}

#[test]
fn gradient_view_shifts_active_gates_symmetrically() {
    let scratch = Scratch::new("views-gradient");
    let view = scratch.join("mir114_gradient.spice");
    let view_text = view.display().to_string();
    let (prefix, _) = mirror_into(&scratch.join("out"), "mir114", &[("--gradient-view", &view_text)], &[]);
    let cell = read_netlist(&with_extension(&prefix, "spice"));
    let bench = read_netlist(&view);
    assert_eq!(bench.subckt, [".subckt", "mir114_gradient", "D0", "D1", "D2", "S", "B", "step=1m"]);
    assert_eq!(bench.devices.len(), cell.devices.len());

    let sources: HashMap<&str, &(String, String, String, String)> =
        bench.sources.iter().map(|s| (s.0.strip_suffix("_shift").unwrap_or_else(|| panic!("source {s:?}")), s)).collect();
    assert_eq!(sources.len(), bench.sources.len(), "two sources of one device");
    let mut offsets = Vec::new();
    let mut dummies = 0;
    for (device, plain) in bench.devices.iter().zip(&cell.devices) {
        assert_eq!(device.name, plain.name);
        assert_eq!((&device.model, &device.params), (&plain.model, &plain.params));
        assert_eq!((&device.nets[0], &device.nets[2..]), (&plain.nets[0], &plain.nets[2..]), "{device:?}");
        match sources.get(device.name.as_str()) {
            Some((_, positive, negative, value)) => {
                assert_eq!(positive, &plain.nets[1], "{device:?}");
                assert_eq!(negative, &format!("{}_gate", device.name));
                assert_eq!(&device.nets[1], negative);
                let offset: f64 = value
                    .strip_prefix("{step*")
                    .and_then(|v| v.strip_suffix('}'))
                    .and_then(|v| v.parse().ok())
                    .unwrap_or_else(|| panic!("source value not understood: {value}"));
                offsets.push(offset);
            }
            None => {
                assert_eq!(device.nets[1], plain.nets[1], "{device:?}");
                assert_eq!(plain.nets[1], "S", "a device without a source is not a dummy: {plain:?}");
                dummies += 1;
            }
        }
    }
    assert_eq!(dummies, 2);
    assert_eq!(offsets.len(), 12);
    assert_eq!(sources.len(), 12);
    for pair in offsets.windows(2) {
        assert!((pair[1] - pair[0] - 1.0).abs() < 1e-6, "gates are not one pitch apart: {offsets:?}");
    }
    for (low, high) in offsets.iter().zip(offsets.iter().rev()) {
        assert!((low + high).abs() < 1e-6, "offsets are not symmetric about zero: {offsets:?}");
    }
    assert!((offsets[0] + 5.5).abs() < 1e-6 && (offsets[11] - 5.5).abs() < 1e-6, "{offsets:?}");
}

const PMOS_MODEL: &str = "sky130_fd_pr__pfet_g5v0d10v5";

#[test]
fn pmos_netlist_names_the_pmos_model() {
    let scratch = Scratch::new("views-pmos-spice");
    let (prefix, _) = mirror_into(&scratch.0, "pmir114", &[("--dev", "pfet_g5v0d10v5")], &[]);
    let netlist = read_netlist(&with_extension(&prefix, "spice"));
    assert_eq!(netlist.subckt, [".subckt", "pmir114", "D0", "D1", "D2", "S", "B"]);
    assert_eq!(netlist.devices.len(), 14);
    for device in &netlist.devices {
        assert_eq!(device.model, PMOS_MODEL, "{device:?}");
        assert_eq!(device.params, ["w=2", "l=1"], "{device:?}");
        assert_eq!((device.nets[2].as_str(), device.nets[3].as_str()), ("S", "B"), "{device:?}");
    }
}

#[test]
fn pmos_gds_has_a_well_round_its_diffusion_and_an_n_tap_for_b() {
    let scratch = Scratch::new("views-pmos-gds");
    let (prefix, _) = mirror_into(&scratch.0, "pmir114", &[("--dev", "pfet_g5v0d10v5")], &[]);
    let lib = gds_of(&prefix);
    let top = structure(&lib, "pmir114");
    let rects = |layer, datatype| layer_rects(top, layer, datatype);
    let (nwell, diff, tap, nsdm, psdm, hvi, hvntm) = (rects(64, 20), rects(65, 20), rects(65, 44), rects(93, 44), rects(94, 20), rects(75, 20), rects(125, 20));

    // well, marker and implants
    assert_eq!(nwell.len(), 1, "one n-well");
    assert!(hvntm.is_empty(), "hvntm on a PMOS: {hvntm:?}");
    assert!(!diff.is_empty() && tap.len() == 1, "diff {diff:?}, tap {tap:?}");
    for piece in diff.iter().chain(&tap) {
        assert!(nwell[0].contains(piece), "{piece:?} is outside the n-well");
    }
    assert!(hvi.iter().any(|h| h.contains(&nwell[0])), "the n-well is not inside hvi");
    assert!(diff.iter().all(|d| psdm.iter().any(|p| p.contains(d)) && !nsdm.iter().any(|n| n.overlaps(d))));
    assert!(nsdm.iter().any(|n| n.contains(&tap[0])) && !psdm.iter().any(|p| p.overlaps(&tap[0])));
    assert!(diff.iter().all(|d| d.y0 > tap[0].y1), "the tap runs under the row");

    // B labelled on the tap's met1
    let label = top
        .elems
        .iter()
        .find_map(|e| match e {
            GdsElement::GdsTextElem(t) if t.string == "B" => Some((t.xy.x as i64, t.xy.y as i64)),
            _ => None,
        })
        .expect("a label B");
    let pin = rects(68, 16).into_iter().find(|p| p.contains_point(label.0, label.1)).expect("B's label is in a met1 pin");
    assert!(pin.overlaps(&tap[0]), "B's pin {pin:?} is not over the tap {:?}", tap[0]);
}

#[test]
fn pmos_lef_marks_no_ground_pin() {
    let scratch = Scratch::new("views-pmos-lef");
    let (prefix, _) = mirror_into(&scratch.0, "pmir114", &[("--dev", "pfet_g5v0d10v5")], &[]);
    let (nmos, _) = mirror_into(&scratch.0, "mir114", &[], &[]);
    let uses = |prefix: &Path| {
        let lib = LefLibrary::open(with_extension(prefix, "lef")).expect("the LEF reads back");
        lib.macros[0].pins.iter().map(|p| (p.name.clone(), format!("{:?}", p.use_))).collect::<Vec<_>>()
    };
    let pmos = uses(&prefix);
    assert_eq!(pmos.len(), 5);
    assert!(pmos.iter().all(|(_, u)| u == "Some(Signal)"), "{pmos:?}");
    let nmos = uses(&nmos);
    assert!(nmos.iter().any(|(name, u)| name == "B" && u == "Some(Ground)"), "{nmos:?}");
}
