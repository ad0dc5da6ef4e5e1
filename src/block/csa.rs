use std::fmt::Write;

use crate::cell::{Cell, Device, Instance};
use crate::device::mos::format_um;
use crate::error::{Error, Result};
use crate::geom::{Nm, Point, Transform};
use crate::prim::carray::{self, CarrayParams};
use crate::prim::mirror::{self, MirrorParams};
use crate::prim::rarray::{self, RarrayParams};
use crate::sizing::{self, CsaArguments, Sizing};
use crate::tech::{CapKind, MosKind, ResKind, Rules};
use crate::tile::Pattern;

pub const PORTS: [&str; 5] = ["IN", "OUT", "IBIAS", "VDD", "VSS"];
/// Ports of the four stages, each named after the net of the top cell that it joins.
pub const PRE_PORTS: [&str; 9] = ["IN", "csa_out", "sf_out", "x", "gl", "gci", "gcl", "VDD", "VSS"];
pub const SHAPER_PORTS: [&str; 8] = ["csa_out", "sf_out", "x", "sout", "IBIAS", "nbias_csa", "VDD", "VSS"];
pub const BUFFER_PORTS: [&str; 6] = ["sout", "OUT", "IBIAS", "nbias", "VDD", "VSS"];
pub const BIAS_PORTS: [&str; 8] = ["IBIAS", "nbias", "nbias_csa", "gl", "gci", "gcl", "VDD", "VSS"];
/// The amplifier output, which the loop bench splits at the cascodes' drains.
pub const AMPLIFIER_OUTPUT: &str = "csa_out";

const BIAS_CURRENT: f64 = 10e-6;
const FINGER_UM: f64 = 10.0;
/// Widest finger of the input, its cascode and the load's cascode. Each gate is contacted at both
/// ends, which keeps a finger's gate resistance at a twelfth of its poly's end to end.
const WIDE_FINGER_UM: f64 = 25.0;
/// Widest finger of the load, which stays inside the model bin of the 10 um fingers of the tables.
const LOAD_FINGER_UM: f64 = 20.0;
const SINK_UNIT_UM: f64 = 5.0;

// xhigh_po of 0.35 um at typical: 2000 ohm/sq over the width less its offset and the narrow-stripe
// term, plus two heads, as in the kit's model
const XHIGH_WIDTH_UM: f64 = 0.35;
const XHIGH_EFFECTIVE_WIDTH_UM: f64 = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35);
const XHIGH_SHEET: f64 = 2000.0;
const XHIGH_HEAD: f64 = 188.2 / (XHIGH_EFFECTIVE_WIDTH_UM + 1.41);
const XHIGH_LENGTH_OFFSET_UM: f64 = 0.0592;
/// Shortest stripe of a chain of two or more in Rin, so that the heads stay a small part of it.
const SHORTEST_STRIPE_UM: f64 = 1.5;

// MIM of cap_mim_m3_1 at typical: 2 fF/um2 on each side grown by 0.15 um
const MIM_DENSITY: f64 = 2e-15;
const MIM_SIDE_GROWTH_UM: f64 = 0.15;
/// Plate of the bias filters and decoupling, the largest that the kit's model takes.
const FILTER_PLATE_UM: f64 = 30.0;
/// Unit of Cf, Cpz and Cs, so that Cpz / Cf and Cpz / Cs are ratios of plate counts.
const SIGNAL_PLATE_F: f64 = 0.25e-12;

// bias filters and level shifts of the whole-channel study
const QUIET_R: f64 = 10e6;
const QUIET_C: f64 = 5e-12;
const NBIAS_FILTER_R: f64 = 2e6;
const NBIAS_FILTER_C: f64 = 1.8e-12;
const LOAD_CASCODE_DECOUPLING_C: f64 = 9e-12;
const LEVEL_UNIT_R: f64 = 23.1e3;
/// Stripes of the input cascode's gate drop, and the load cascode's gate above the load's.
const GATE_LEVEL_STRIPES: u32 = 3;
const LOAD_CASCODE_LEVEL_DROP: f64 = 0.77;
// A1's reference, 4 / 19 of the supply for a baseline near 0.6 V at OUT, in few stripes, since
// each stripe's body is a behavioural resistor that costs the benches more than a transistor
const REFERENCE_STRIPES: (u32, u32) = (15, 4);
const REFERENCE_UNIT_R: f64 = 543.7e3;
const REFERENCE_C: f64 = 1.8e-12;
/// The follower's sink in a few wide units at the current density of the NMOS bias diode, A/um.
const FOLLOWER_SINK_UNITS: u32 = 5;
const SINK_DENSITY: f64 = 1e-6;
const GATE_FOLLOWER_UNITS: u32 = 3;
const GATE_FOLLOWER_UNIT_UM: f64 = 20.0;

/// A poly resistor of the cell, from one net to another, for the noise view.
#[derive(Clone, Debug, PartialEq)]
pub struct PolyResistor {
    /// Instance of the stage that holds it, such as `pre`.
    pub stage: String,
    pub name: String,
    pub from: String,
    pub to: String,
    pub stripes: u32,
    pub length_um: f64,
}

impl PolyResistor {
    pub fn typical_ohm(&self) -> f64 {
        self.stripes as f64 * stripe_ohm(self.length_um)
    }
}

/// The values the cell was built to, at typical.
#[derive(Clone, Debug)]
pub struct Values {
    /// Input width in fingers of the sizing's 10 um.
    pub fingers: u32,
    /// Input fingers as drawn, and the width of one in um.
    pub input_fingers: u32,
    pub input_finger_um: f64,
    pub load_ratio: f64,
    pub cf: f64,
    pub cpz: f64,
    pub cs: f64,
    pub rf: f64,
    pub rpz: f64,
    pub rin: f64,
    pub rs: f64,
    pub filter_r: f64,
    pub filter_c: f64,
    pub follower_fingers: u32,
    /// Width of the follower's sink in um.
    pub follower_sink_um: f64,
}

pub struct Csa {
    pub cell: Cell,
    pub values: Values,
    pub resistors: Vec<PolyResistor>,
    pub sizing: Sizing,
}

pub fn stripe_ohm(length_um: f64) -> f64 {
    2.0 * XHIGH_HEAD + XHIGH_SHEET * (length_um - XHIGH_LENGTH_OFFSET_UM) / XHIGH_EFFECTIVE_WIDTH_UM
}

fn stripe_length_nm(ohm: f64, rules: &Rules) -> Nm {
    let um = (ohm - 2.0 * XHIGH_HEAD) * XHIGH_EFFECTIVE_WIDTH_UM / XHIGH_SHEET + XHIGH_LENGTH_OFFSET_UM;
    snap(um, rules)
}

pub fn plate_farad(side_um: f64) -> f64 {
    MIM_DENSITY * (side_um + MIM_SIDE_GROWTH_UM).powi(2)
}

fn plate_side_nm(farad: f64, rules: &Rules) -> Nm {
    snap((farad / MIM_DENSITY).sqrt() - MIM_SIDE_GROWTH_UM, rules)
}

fn snap(um: f64, rules: &Rules) -> Nm {
    let grid = rules.x_1b_grid as f64;
    ((um * 1000.0 / grid).round() * grid) as Nm
}

fn um_of(nm: Nm) -> f64 {
    nm as f64 / 1000.0
}

/// The channel as four stage cells of kit devices under the top cell, sized by `size csa`.
pub fn build(args: &CsaArguments, rules: &Rules) -> Result<Csa> {
    if MosKind::from_name(args.dev) != Some(MosKind::Pfet5v) {
        return Err(Error::argument("--dev", args.dev, "the channel is drawn for a pfet_g5v0d10v5 input"));
    }
    let sizing = sizing::size_csa(args)?;
    let request = &sizing.request;
    let design = &sizing.design;
    let branch = &sizing.branch;
    let um = |v: f64| snap(v, rules);

    // the load and its diode, mirrored by width
    let load_ratio = request.ibias / sizing::LOAD_DIODE_CURRENT;
    let (load_fingers, load_finger) = fingers_of(branch.load.w_um, LOAD_FINGER_UM, rules);
    let load_limit = mirror::MAX_FINGERS - 2;
    if load_ratio < 1.0 {
        return Err(Error::argument("--ibias", args.ibias, format!("the load mirrors its diode's {:e} A; give at least that, such as 2m", sizing::LOAD_DIODE_CURRENT)));
    }
    if load_fingers > load_limit {
        return Err(Error::argument(
            "--ibias",
            args.ibias,
            format!("the load of {:.1} um would need {load_fingers} fingers of at most {LOAD_FINGER_UM} um, allowed {load_limit}; give less, such as 2m", branch.load.w_um),
        ));
    }
    let diode_width = um(branch.load.w_um / load_ratio);
    let diode_units = (sizing::LOAD_DIODE_CURRENT / BIAS_CURRENT).ceil() as u32;

    // Cf and Cpz in one plate, so that Cpz / Cf is a ratio of plate counts
    let signal_side = plate_side_nm(SIGNAL_PLATE_F, rules);
    let unit_c = plate_farad(um_of(signal_side));
    let feedback_plates = (sizing::FEEDBACK_C / unit_c).round().max(1.0) as u32;
    let pole_zero_plates = (design.cpz / unit_c).round().max(1.0) as u32;
    let (cf, cpz) = (feedback_plates as f64 * unit_c, pole_zero_plates as f64 * unit_c);

    // Rf and Rpz in stripes of one length, Rpz Cpz = Rf Cf by the counts over their common factor
    let common = gcd(pole_zero_plates, feedback_plates);
    let (rf_stripes, rpz_stripes) = (pole_zero_plates / common, feedback_plates / common);
    let rf_target = sizing::FEEDBACK_RC / sizing::FEEDBACK_C;
    let feedback_length = stripe_length_nm(rf_target / rf_stripes as f64, rules);
    let feedback_unit = stripe_ohm(um_of(feedback_length));
    let (rf, rpz) = (rf_stripes as f64 * feedback_unit, rpz_stripes as f64 * feedback_unit);

    // Rin for tau = Cpz ((Rin + r_sf) || Rpz), Rs in whole stripes of Rin's, and Cs for tau = Rs Cs
    let rs_target = design.tau / sizing::SHAPER_C;
    let rin_target = design.tau * rpz / (rf * cf - design.tau) - branch.follower.resistance;
    if rin_target <= 0.0 {
        return Err(Error::argument("--tp", args.tp, "the shaper's input resistor comes out negative; give a longer peaking time"));
    }
    let (input_stripes, shaper_stripes) = stripe_split(rs_target / rin_target, rin_target);
    let shaper_length = stripe_length_nm(rin_target / input_stripes as f64, rules);
    let shaper_unit = stripe_ohm(um_of(shaper_length));
    let (rin, rs) = (input_stripes as f64 * shaper_unit, shaper_stripes as f64 * shaper_unit);
    let shaper_side = plate_side_nm(design.tau / rs, rules);
    let cs = plate_farad(um_of(shaper_side));

    // bias filter of the load's gate and the quiet lines, in stripes of one length
    let filter_r_target = sizing::BIAS_FILTER_R;
    let filter_stripes = (filter_r_target / 1e6).round().max(1.0) as u32;
    let filter_length = stripe_length_nm(filter_r_target / filter_stripes as f64, rules);
    let filter_unit = stripe_ohm(um_of(filter_length));
    let quiet_stripes = (QUIET_R / filter_unit).round().max(1.0) as u32;
    let nbias_stripes = (NBIAS_FILTER_R / filter_unit).round().max(1.0) as u32;
    let filter_plate = snap(FILTER_PLATE_UM, rules);
    let plates = |farad: f64| (farad / plate_farad(FILTER_PLATE_UM)).round().max(1.0) as u32;
    let filter_plates = plates(sizing::BIAS_FILTER_C);

    let follower_fingers = (branch.follower.device.w_um / FINGER_UM).ceil().max(1.0) as u32;
    let follower_sink_width = um(branch.follower.device.id / FOLLOWER_SINK_UNITS as f64 / SINK_DENSITY);
    let (input_fingers, input_finger) = fingers_of(design.input[0].w_um, WIDE_FINGER_UM, rules);
    let (cascode_fingers, cascode_finger) = fingers_of(branch.cascode.w_um, WIDE_FINGER_UM, rules);
    let (load_cascode_fingers, load_cascode_finger) = fingers_of(branch.load_cascode.w_um, WIDE_FINGER_UM, rules);
    let mut resistors = Vec::new();

    // preamplifier
    let mut pre = Cell::new("csa_pre");
    pre.ports = PRE_PORTS.map(String::from).to_vec();
    let input = wide_row("csa_input", MosKind::Pfet5v, input_fingers, input_finger, um(request.l_um), rules)?;
    place(&mut pre, "input", input, &[("D0", "n1"), ("S", "VDD"), ("G", "IN"), ("B", "VDD")])?;
    let cascode = wide_row("csa_cascode", MosKind::Pfet5v, cascode_fingers, cascode_finger, um(branch.cascode.l_um), rules)?;
    place(&mut pre, "cascode", cascode, &[("D0", AMPLIFIER_OUTPUT), ("S", "n1"), ("G", "gci"), ("B", "VDD")])?;
    let load_cascode = wide_row("csa_load_cascode", MosKind::Nfet5v, load_cascode_fingers, load_cascode_finger, um(branch.load_cascode.l_um), rules)?;
    place(&mut pre, "load_cascode", load_cascode, &[("D0", AMPLIFIER_OUTPUT), ("S", "n2"), ("G", "gcl"), ("B", "VSS")])?;
    let load = wide_row("csa_load", MosKind::Nfet5v, load_fingers, load_finger, um(branch.load.l_um), rules)?;
    place(&mut pre, "load", load, &[("D0", "n2"), ("S", "VSS"), ("G", "gl"), ("B", "VSS")])?;
    place(&mut pre, "cf", capacitors("csa_cf", feedback_plates, signal_side, rules)?, &[("C0", "IN"), ("C1", AMPLIFIER_OUTPUT)])?;
    let feedback_r = resistor_pair("csa_feedback_r", feedback_length, rf_stripes, rpz_stripes, rules)?;
    place(&mut pre, "feedback_r", feedback_r, &[("A1", AMPLIFIER_OUTPUT), ("A2", "IN"), ("B1", "sf_out"), ("B2", "x"), ("SUB", "VSS")])?;
    resistors.push(poly("pre", "rf", AMPLIFIER_OUTPUT, "IN", rf_stripes, feedback_length));
    resistors.push(poly("pre", "rpz", "sf_out", "x", rpz_stripes, feedback_length));

    // follower, pole-zero and shaper
    let mut shaper = Cell::new("csa_shaper");
    shaper.ports = SHAPER_PORTS.map(String::from).to_vec();
    let follower = row("csa_follower", MosKind::Nfet5v, &[follower_fingers], um(FINGER_UM), um(branch.follower.device.l_um), false, true, rules)?;
    place(&mut shaper, "follower", follower, &[("D0", "VDD"), ("S", "sf_out"), ("G", AMPLIFIER_OUTPUT), ("B", "VSS")])?;
    let follower_sink = row("csa_follower_sink", MosKind::Nfet5v, &[FOLLOWER_SINK_UNITS], follower_sink_width, um(2.0), false, true, rules)?;
    place(&mut shaper, "follower_sink", follower_sink, &[("D0", "sf_out"), ("S", "VSS"), ("G", "nbias_csa"), ("B", "VSS")])?;
    place(&mut shaper, "cpz", capacitors("csa_cpz", pole_zero_plates, signal_side, rules)?, &[("C0", "sf_out"), ("C1", "x")])?;
    let shaper_r = resistor_pair("csa_shaper_r", shaper_length, input_stripes, shaper_stripes, rules)?;
    place(&mut shaper, "shaper_r", shaper_r, &[("A1", "x"), ("A2", "sin"), ("B1", "sin"), ("B2", "sout"), ("SUB", "VSS")])?;
    resistors.push(poly("shaper", "rin", "x", "sin", input_stripes, shaper_length));
    resistors.push(poly("shaper", "rs", "sin", "sout", shaper_stripes, shaper_length));
    place(&mut shaper, "cs", capacitors("csa_cs", 1, shaper_side, rules)?, &[("C0", "sin"), ("C1", "sout")])?;
    place(&mut shaper, "shaper_amp", shaper_amplifier(), &[("inn", "sin"), ("inp", "ref"), ("out", "sout"), ("vdd", "VDD"), ("vss", "VSS"), ("pbias", "IBIAS")])?;
    let reference_length = stripe_length_nm(REFERENCE_UNIT_R, rules);
    let reference_r = resistor_pair("csa_reference_r", reference_length, REFERENCE_STRIPES.0, REFERENCE_STRIPES.1, rules)?;
    place(&mut shaper, "reference_r", reference_r, &[("A1", "VDD"), ("A2", "ref"), ("B1", "ref"), ("B2", "VSS"), ("SUB", "VSS")])?;
    resistors.push(poly("shaper", "rref_top", "VDD", "ref", REFERENCE_STRIPES.0, reference_length));
    resistors.push(poly("shaper", "rref_bottom", "ref", "VSS", REFERENCE_STRIPES.1, reference_length));
    place(&mut shaper, "cref", capacitors("csa_cref", plates(REFERENCE_C), filter_plate, rules)?, &[("C0", "ref"), ("C1", "VSS")])?;

    // bias from IBIAS, the filters of the quiet lines and the cascodes' gates
    let mut bias = Cell::new("csa_bias");
    bias.ports = BIAS_PORTS.map(String::from).to_vec();
    let pdiode = row("csa_pdiode", MosKind::Pfet5v, &[1], um(10.0), um(1.0), true, true, rules)?;
    place(&mut bias, "bias_p", row("csa_bias_p", MosKind::Pfet5v, &[1, 1], um(10.0), um(1.0), true, false, rules)?, &[("D0", "IBIAS"), ("D1", "nbias"), ("S", "VDD"), ("B", "VDD")])?;
    place(&mut bias, "bias_n", row("csa_bias_n", MosKind::Nfet5v, &[2], um(SINK_UNIT_UM), um(2.0), true, false, rules)?, &[("D0", "nbias"), ("S", "VSS"), ("B", "VSS")])?;
    let source_p = row("csa_source_p", MosKind::Pfet5v, &[diode_units, 3], um(10.0), um(1.0), false, true, rules)?;
    place(&mut bias, "source_p", source_p, &[("D0", "gcl"), ("D1", "gci"), ("S", "VDD"), ("G", "pbias_csa"), ("B", "VDD")])?;
    place(&mut bias, "sink_n", row("csa_sink_n", MosKind::Nfet5v, &[2], um(SINK_UNIT_UM), um(2.0), false, true, rules)?, &[("D0", "vg"), ("S", "VSS"), ("G", "nbias_csa"), ("B", "VSS")])?;
    let filter_r = resistor_pair("csa_filter_r", filter_length, filter_stripes, quiet_stripes, rules)?;
    place(&mut bias, "filter_r", filter_r, &[("A1", "nb"), ("A2", "gl"), ("B1", "IBIAS"), ("B2", "pbias_csa"), ("SUB", "VSS")])?;
    resistors.push(poly("bias", "rfilter", "nb", "gl", filter_stripes, filter_length));
    resistors.push(poly("bias", "rquiet_p", "IBIAS", "pbias_csa", quiet_stripes, filter_length));
    let quiet_r = resistor_pair("csa_quiet_r", filter_length, quiet_stripes, nbias_stripes, rules)?;
    place(&mut bias, "quiet_r", quiet_r, &[("A1", "vg"), ("A2", "vg_filtered"), ("B1", "nbias"), ("B2", "nbias_csa"), ("SUB", "VSS")])?;
    resistors.push(poly("bias", "rquiet_gate", "vg", "vg_filtered", quiet_stripes, filter_length));
    resistors.push(poly("bias", "rbias_n", "nbias", "nbias_csa", nbias_stripes, filter_length));
    place(&mut bias, "cfilter", capacitors("csa_cfilter", filter_plates, filter_plate, rules)?, &[("C0", "gl"), ("C1", "VSS")])?;
    let quiet_c = capacitors("csa_cquiet", plates(QUIET_C), filter_plate, rules)?;
    place(&mut bias, "cbias_p", quiet_c.clone(), &[("C0", "pbias_csa"), ("C1", "VDD")])?;
    place(&mut bias, "cgate", quiet_c, &[("C0", "vg_filtered"), ("C1", "VSS")])?;
    place(&mut bias, "cbias_n", capacitors("csa_cbias_n", plates(NBIAS_FILTER_C), filter_plate, rules)?, &[("C0", "nbias_csa"), ("C1", "VSS")])?;
    let level_length = stripe_length_nm(LEVEL_UNIT_R, rules);
    let load_cascode_stripes = (LOAD_CASCODE_LEVEL_DROP / sizing::LOAD_DIODE_CURRENT / stripe_ohm(um_of(level_length))).round().max(1.0) as u32;
    let level_r = resistor_pair("csa_level_r", level_length, GATE_LEVEL_STRIPES, load_cascode_stripes, rules)?;
    place(&mut bias, "level_r", level_r, &[("A1", "gb"), ("A2", "vg"), ("B1", "gcl"), ("B2", "nb"), ("SUB", "VSS")])?;
    resistors.push(poly("bias", "rgate", "gb", "vg", GATE_LEVEL_STRIPES, level_length));
    resistors.push(poly("bias", "rload_cascode", "gcl", "nb", load_cascode_stripes, level_length));
    place(&mut bias, "load_diode", row("csa_load_diode", MosKind::Nfet5v, &[1], diode_width, um(branch.load.l_um), true, true, rules)?, &[("D0", "nb"), ("S", "VSS"), ("B", "VSS")])?;
    place(&mut bias, "cdec_load", capacitors("csa_cdec_load", plates(LOAD_CASCODE_DECOUPLING_C), filter_plate, rules)?, &[("C0", "gcl"), ("C1", "VSS")])?;
    place(&mut bias, "gate_diode", pdiode.clone(), &[("D0", "ga"), ("S", "VDD"), ("B", "VDD")])?;
    place(&mut bias, "gate_replica", pdiode, &[("D0", "gb"), ("S", "ga"), ("B", "ga")])?;
    let gate_follower = row("csa_gate_follower", MosKind::Pfet5v, &[GATE_FOLLOWER_UNITS], um(GATE_FOLLOWER_UNIT_UM), um(1.0), false, true, rules)?;
    place(&mut bias, "gate_follower", gate_follower, &[("D0", "VSS"), ("S", "gci"), ("G", "vg_filtered"), ("B", "gci")])?;

    // the stages under the top cell
    let mut top = Cell::new("csa");
    top.ports = PORTS.map(String::from).to_vec();
    let pre_nets: Vec<(&str, &str)> = PRE_PORTS.iter().map(|p| (*p, *p)).collect();
    place(&mut top, "pre", pre, &pre_nets)?;
    let shaper_nets: Vec<(&str, &str)> = SHAPER_PORTS.iter().map(|p| (*p, *p)).collect();
    place(&mut top, "shaper", shaper, &shaper_nets)?;
    let buffer_nets: Vec<(&str, &str)> = BUFFER_PORTS.iter().map(|p| (*p, *p)).collect();
    place(&mut top, "buffer", output_stage(), &buffer_nets)?;
    let bias_nets: Vec<(&str, &str)> = BIAS_PORTS.iter().map(|p| (*p, *p)).collect();
    place(&mut top, "bias", bias, &bias_nets)?;

    let values = Values {
        fingers: design.fingers,
        input_fingers,
        input_finger_um: um_of(input_finger),
        load_ratio,
        cf,
        cpz,
        cs,
        rf,
        rpz,
        rin,
        rs,
        filter_r: filter_stripes as f64 * filter_unit,
        filter_c: filter_plates as f64 * plate_farad(FILTER_PLATE_UM),
        follower_fingers,
        follower_sink_um: um_of(follower_sink_width) * FOLLOWER_SINK_UNITS as f64,
    };
    Ok(Csa { cell: top, values, resistors, sizing })
}

/// Fingers of at most `widest` um that make up `total` um, and the width of one.
fn fingers_of(total_um: f64, widest_um: f64, rules: &Rules) -> (u32, Nm) {
    let count = (total_um / widest_um - 1e-9).ceil().max(1.0) as u32;
    (count, snap(total_um / count as f64, rules))
}

fn gcd(a: u32, b: u32) -> u32 {
    if b == 0 { a.max(1) } else { gcd(b, a % b) }
}

/// Stripe counts of Rin and Rs closest to the ratio Rs / Rin, with Rin in one to three stripes of
/// at least the shortest stripe.
fn stripe_split(ratio: f64, rin: f64) -> (u32, u32) {
    (1..=3u32)
        .filter(|&input| input == 1 || rin / input as f64 >= stripe_ohm(SHORTEST_STRIPE_UM))
        .map(|input| (input, (ratio * input as f64).round().max(1.0) as u32))
        .min_by(|a, b| {
            let error = |(i, s): &(u32, u32)| (*s as f64 / *i as f64 / ratio - 1.0).abs();
            error(a).total_cmp(&error(b))
        })
        .expect("three splits")
}

fn poly(stage: &str, name: &str, from: &str, to: &str, stripes: u32, length: Nm) -> PolyResistor {
    PolyResistor { stage: stage.into(), name: name.into(), from: from.into(), to: to.into(), stripes, length_um: um_of(length) }
}

/// A mirror row with a dummy at each end; `whole_units` keeps each unit one finger, which the
/// rows of many units take for fewer device lines.
#[allow(clippy::too_many_arguments)]
fn row(name: &str, kind: MosKind, ratio: &[u32], width: Nm, length: Nm, diode: bool, whole_units: bool, rules: &Rules) -> Result<Cell> {
    let pattern = if ratio.len() == 1 { Pattern::Interdigitated } else { Pattern::CommonCentroid };
    let params = MirrorParams { name: name.into(), kind, ratio: ratio.to_vec(), width, length, pattern, dummies: 1, diode, whole_units };
    Ok(mirror::draw(&params, rules)?.cell)
}

/// One device of `fingers` whole fingers of `width`.
fn wide_row(name: &str, kind: MosKind, fingers: u32, width: Nm, length: Nm, rules: &Rules) -> Result<Cell> {
    row(name, kind, &[fingers], width, length, false, true, rules)
}

fn resistor_pair(name: &str, length: Nm, a: u32, b: u32, rules: &Rules) -> Result<Cell> {
    let order = rarray::plan_order(a + b, "AB", Some(&format!("{a}:{b}")))?;
    let params = RarrayParams { name: name.into(), kind: ResKind::XhighPo, width: snap(XHIGH_WIDTH_UM, rules), length, order, dummies: 1 };
    Ok(rarray::draw(&params, rules)?.cell)
}

fn capacitors(name: &str, units: u32, side: Nm, rules: &Rules) -> Result<Cell> {
    let params = CarrayParams { name: name.into(), kind: CapKind::MimM3, units, width: side, length: side };
    Ok(carray::draw(&params, rules)?.cell)
}

/// Place a subcell with each of its ports on a net of the parent; a port left out or unknown is
/// a fault of the generator.
fn place(parent: &mut Cell, name: &str, cell: Cell, nets: &[(&str, &str)]) -> Result<()> {
    let mut connections = Vec::new();
    for port in &cell.ports {
        let net = nets.iter().find(|(p, _)| p == port).ok_or_else(|| Error::layout(&parent.name, format!("{name}: port {port} of {} is not connected", cell.name)))?;
        connections.push(net.1.to_string());
    }
    if let Some((port, _)) = nets.iter().find(|(p, _)| !cell.ports.iter().any(|q| q == p)) {
        return Err(Error::layout(&parent.name, format!("{name}: {} has no port {port}", cell.name)));
    }
    parent.instances.push(Instance { name: name.into(), cell, transform: Transform::default(), connections });
    Ok(())
}

/// Devices given as name, kind, drain, gate, source, body, W and L in um, and a finger count.
type MosLine<'a> = (&'a str, MosKind, [&'a str; 4], f64, f64, u32);

fn devices(cell: &mut Cell, lines: &[MosLine]) {
    for &(name, kind, terminals, w, l, count) in lines {
        for k in 0..count {
            let name = if count == 1 { name.to_string() } else { format!("{name}{k}") };
            cell.devices.push(Device {
                name,
                model: kind.model().into(),
                terminals: terminals.iter().map(|t| t.to_string()).collect(),
                params: vec![("w".into(), um_text(w)), ("l".into(), um_text(l))],
                at: Point::new(0, 0),
                dummy: false,
            });
        }
    }
}

fn um_text(value: f64) -> String {
    format_um((value * 1000.0).round() as Nm)
}

fn mim(cell: &mut Cell, name: &str, top: &str, bottom: &str, side: f64) {
    cell.devices.push(Device {
        name: name.into(),
        model: CapKind::MimM3.model().into(),
        terminals: vec![top.into(), bottom.into()],
        params: vec![("w".into(), um_text(side)), ("l".into(), um_text(side))],
        at: Point::new(0, 0),
        dummy: false,
    });
}

/// A1: PMOS pair on an NMOS mirror, NMOS common-source second stage with a PMOS current-source
/// pull-up, Miller compensated.
fn shaper_amplifier() -> Cell {
    use MosKind::{Nfet5v as N, Pfet5v as P};
    let mut cell = Cell::new("csa_shaper_amp");
    cell.ports = ["inn", "inp", "out", "vdd", "vss", "pbias"].map(String::from).to_vec();
    devices(
        &mut cell,
        &[
            ("tail", P, ["tail", "pbias", "vdd", "vdd"], 10.0, 1.0, 3),
            ("in_n", P, ["load", "inn", "tail", "vdd"], 10.0, 0.5, 2),
            ("in_p", P, ["stage", "inp", "tail", "vdd"], 10.0, 0.5, 2),
            ("load1", N, ["load", "load", "vss", "vss"], 10.0, 2.0, 1),
            ("load2", N, ["stage", "load", "vss", "vss"], 10.0, 2.0, 1),
            ("drive", N, ["out", "stage", "vss", "vss"], 10.0, 2.0, 7),
            ("pullup", P, ["out", "pbias", "vdd", "vdd"], 20.0, 1.0, 5),
        ],
    );
    mim(&mut cell, "comp", "out", "stage", 8.8);
    cell
}

/// Class-AB output stage as a unity follower: complementary degenerated input pairs with current
/// switches, a folded cascode summing circuit, floating class-AB control and common-source output
/// devices.
fn output_stage() -> Cell {
    use MosKind::{Nfet5v as N, Pfet5v as P};
    let mut cell = Cell::new("csa_buffer");
    cell.ports = BUFFER_PORTS.map(String::from).to_vec();
    devices(
        &mut cell,
        &[
            // input pairs and tails
            ("tail_p", P, ["tail_p", "pbias", "vdd", "vdd"], 10.0, 1.0, 2),
            ("tail_n", N, ["tail_n", "nbias", "vss", "vss"], 10.0, 2.0, 2),
            ("pin_in", P, ["fold_b2", "in", "deg_p1", "tail_p"], 10.0, 1.0, 2),
            ("pin_fb", P, ["fold_b1", "fb", "deg_p2", "tail_p"], 10.0, 1.0, 2),
            ("nin_in", N, ["fold_t2", "in", "deg_n1", "vss"], 10.0, 1.0, 2),
            ("nin_fb", N, ["fold_t1", "fb", "deg_n2", "vss"], 10.0, 1.0, 2),
            // The switches take each tail from its pair in the other pair's part of the range, so
            // the summing currents stay constant across the handover.
            ("psw1", P, ["fold_b1", "ncas", "tail_p", "tail_p"], 10.0, 1.0, 2),
            ("psw2", P, ["fold_b2", "ncas", "tail_p", "tail_p"], 10.0, 1.0, 2),
            ("nsw1", N, ["fold_t1", "pcas", "deg_n3", "vss"], 10.0, 1.0, 2),
            ("nsw2", N, ["fold_t2", "pcas", "deg_n4", "vss"], 10.0, 1.0, 2),
            // summing circuit
            ("top1", P, ["fold_t1", "pbias", "vdd", "vdd"], 12.0, 1.0, 2),
            ("top2", P, ["fold_t2", "pbias", "vdd", "vdd"], 12.0, 1.0, 2),
            ("pcas1", P, ["branch_t1", "pcas", "fold_t1", "vdd"], 10.0, 0.5, 1),
            ("pcas2", P, ["gate_p", "pcas", "fold_t2", "vdd"], 10.0, 0.5, 1),
            ("ncas1", N, ["branch_b1", "ncas", "fold_b1", "vss"], 10.0, 0.5, 1),
            ("ncas2", N, ["gate_n", "ncas", "fold_b2", "vss"], 10.0, 0.5, 1),
            ("mirror1", N, ["fold_b1", "branch_b1", "vss", "vss"], 10.0, 2.0, 2),
            ("mirror2", N, ["fold_b2", "branch_b1", "vss", "vss"], 10.0, 2.0, 2),
            // floating current source and class-AB control
            ("float_p", P, ["branch_b1", "class_p", "branch_t1", "vdd"], 5.0, 0.5, 1),
            ("float_n", N, ["branch_t1", "class_n", "branch_b1", "vss"], 5.0, 0.5, 1),
            ("class_p", P, ["gate_n", "class_p", "gate_p", "vdd"], 5.0, 0.5, 1),
            ("class_n", N, ["gate_p", "class_n", "gate_n", "vss"], 5.0, 0.5, 1),
            // output devices
            ("out_p", P, ["out", "gate_p", "vdd", "vdd"], 20.0, 0.5, 5),
            ("out_n", N, ["out", "gate_n", "vss", "vss"], 20.0, 0.5, 2),
            // class-AB and cascode bias
            ("stack_p1", P, ["stack_p", "stack_p", "vdd", "vdd"], 10.0, 0.5, 1),
            ("stack_p2", P, ["class_p", "class_p", "stack_p", "vdd"], 5.0, 0.5, 1),
            ("sink_class", N, ["class_p", "nbias", "vss", "vss"], 5.0, 2.0, 1),
            ("source_class", P, ["class_n", "pbias", "vdd", "vdd"], 5.0, 1.0, 1),
            ("stack_n2", N, ["class_n", "class_n", "stack_n", "vss"], 5.0, 0.5, 1),
            ("stack_n1", N, ["stack_n", "stack_n", "vss", "vss"], 4.0, 0.5, 1),
            ("pcas_diode", P, ["pcas", "pcas", "vdd", "vdd"], 2.0, 2.0, 1),
            ("sink_pcas", N, ["pcas", "nbias", "vss", "vss"], 5.0, 2.0, 1),
            ("source_ncas", P, ["ncas", "pbias", "vdd", "vdd"], 5.0, 1.0, 1),
            ("ncas_diode", N, ["ncas", "ncas", "vss", "vss"], 1.0, 4.0, 1),
        ],
    );
    // The 20 kOhm degeneration widens the pairs' linear range to the tracking error of a fast edge.
    for (name, from, to) in [
        ("rdeg_p1", "deg_p1", "tail_p"),
        ("rdeg_p2", "deg_p2", "tail_p"),
        ("rdeg_n1", "deg_n1", "tail_n"),
        ("rdeg_n2", "deg_n2", "tail_n"),
        ("rdeg_n3", "deg_n3", "tail_n"),
        ("rdeg_n4", "deg_n4", "tail_n"),
    ] {
        cell.devices.push(Device {
            name: name.into(),
            model: "sky130_fd_pr__res_high_po_0p35".into(),
            terminals: vec![from.into(), to.into(), "vss".into()],
            params: vec![("l".into(), "20.5".into())],
            at: Point::new(0, 0),
            dummy: false,
        });
    }
    mim(&mut cell, "comp_p", "out", "fold_t2", 7.5);
    mim(&mut cell, "comp_n", "out", "fold_b2", 7.5);
    // a unity follower: the feedback input on the output, and the stage's nets on its ports
    for device in &mut cell.devices {
        for terminal in &mut device.terminals {
            let net = match terminal.as_str() {
                "in" => "sout",
                "fb" | "out" => "OUT",
                "pbias" => "IBIAS",
                "vdd" => "VDD",
                "vss" => "VSS",
                _ => continue,
            };
            *terminal = net.into();
        }
    }
    cell
}

/// A bench view that adds the thermal noise of each xhigh_po resistor, whose body the kit models
/// as a noiseless equation resistor under ngspice: a resistor of the same value at the corner in
/// parallel with a VCCS of the opposite conductance, for a deck that places the cell as
/// `xdut in out ibias vdd 0 csa`.
pub fn noise_view(csa: &Csa) -> String {
    let width = format!("({XHIGH_WIDTH_UM}-0.056+2*sw_polycd-0.0672*{:.2})", 0.69 - XHIGH_WIDTH_UM);
    let mut out = String::new();
    let _ = writeln!(out, "* thermal noise of the poly resistors of csa placed as xdut on in out ibias vdd 0;");
    let _ = writeln!(out, "* written by wacstriptile block csa --noise-view");
    for resistor in &csa.resistors {
        let name = &resistor.name;
        let _ = writeln!(
            out,
            ".param ohm_{name} = {{{}*(2*sw_poly_head_res*188.2/({width}+1.41)+sw_sky130_fd_pr__res_xhigh_po_rs*({}-{XHIGH_LENGTH_OFFSET_UM})/{width})}}",
            resistor.stripes,
            resistor.length_um
        );
        let (from, to) = (deck_net(&resistor.stage, &resistor.from), deck_net(&resistor.stage, &resistor.to));
        let _ = writeln!(out, "rnoise_{name} {from} {to} {{ohm_{name}}}");
        let _ = writeln!(out, "gnoise_{name} {from} {to} {from} {to} {{-1/ohm_{name}}}");
    }
    out
}

fn deck_net(stage: &str, net: &str) -> String {
    let top = PRE_PORTS.iter().chain(&SHAPER_PORTS).chain(&BUFFER_PORTS).chain(&BIAS_PORTS).any(|p| *p == net);
    match net {
        "IN" => "in".into(),
        "OUT" => "out".into(),
        "IBIAS" => "ibias".into(),
        "VDD" => "vdd".into(),
        "VSS" => "0".into(),
        _ if top => format!("xdut.{net}"),
        inner => format!("xdut.x{stage}.{inner}"),
    }
}


/// One line, or one JSON object, that names the view written, gives the device lines of the
/// channel and of each stage, and says that the layout is not drawn yet.
pub fn summary(csa: &Csa, spice: &std::path::Path, json: bool) -> String {
    let v = &csa.values;
    let devices = csa.cell.device_count();
    let stages: Vec<(String, usize)> = csa.cell.instances.iter().map(|i| (i.cell.name.clone(), i.cell.device_count())).collect();
    if json {
        let counts: serde_json::Map<String, serde_json::Value> = stages.iter().map(|(name, count)| (name.clone(), (*count).into())).collect();
        serde_json::json!({
            "cell": csa.cell.name,
            "spice": spice.display().to_string(),
            "layout": "none yet; the SPICE view alone is written",
            "devices": devices,
            "stage_devices": counts,
            "input_fingers": v.fingers,
            "input_drawn_fingers": v.input_fingers,
            "input_finger_um": v.input_finger_um,
            "load_ratio": v.load_ratio,
            "cf_pf": v.cf * 1e12,
            "cpz_pf": v.cpz * 1e12,
            "cs_pf": v.cs * 1e12,
            "rf_megohm": v.rf * 1e-6,
            "rpz_megohm": v.rpz * 1e-6,
            "rin_kohm": v.rin * 1e-3,
            "rs_kohm": v.rs * 1e-3,
            "filter_r_megohm": v.filter_r * 1e-6,
            "filter_c_pf": v.filter_c * 1e12,
            "follower_fingers": v.follower_fingers,
            "follower_sink_um": v.follower_sink_um,
        })
        .to_string()
    } else {
        let listed: Vec<String> = stages.iter().map(|(name, count)| format!("{name} {count}")).collect();
        format!(
            "csa spice {} devices {devices} ({}) (SPICE view alone, no layout yet) input {} fingers of {} um load 1:{:.1} Cf {:.4} pF Cpz {:.4} pF Cs {:.4} pF Rf {:.4} MOhm Rpz {:.4} MOhm Rin {:.4} kOhm Rs {:.4} kOhm",
            spice.display(),
            listed.join(", "),
            v.input_fingers,
            v.input_finger_um,
            v.load_ratio,
            v.cf * 1e12,
            v.cpz * 1e12,
            v.cs * 1e12,
            v.rf * 1e-6,
            v.rpz * 1e-6,
            v.rin * 1e-3,
            v.rs * 1e-3
        )
    }
}
