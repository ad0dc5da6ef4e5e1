use std::f64::consts::{E, PI};
use std::ops::RangeInclusive;
use std::path::Path;

use serde_json::{Map, Value};

use crate::error::{Error, Result};
use crate::tables::{self, Passives, Row, Table};
use crate::tech::MosKind;
use crate::value;

pub const DEFAULT_DEVICE: &str = "pfet_g5v0d10v5";
/// Gate length of the input device in um.
pub const DEFAULT_L: &str = "0.5";
pub const DEFAULT_CORNER: &str = "tt";
pub const DEFAULT_TABLES: &str = "data";

/// Corners of the specification; the peaking time is sized from ss and ff.
pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];
const TT: usize = 0;
const SS: usize = 1;
const FF: usize = 2;
const DELAY_NAMES: [[&str; 4]; 3] = [
    ["delay_csa_tt", "delay_shaper_amplifier_tt", "delay_output_stage_tt", "delay_channel_rest_tt"],
    ["delay_csa_ss", "delay_shaper_amplifier_ss", "delay_output_stage_ss", "delay_channel_rest_ss"],
    ["delay_csa_ff", "delay_shaper_amplifier_ff", "delay_output_stage_ff", "delay_channel_rest_ff"],
];

const FINGER_WIDTH_UM: f64 = 10.0;
const FINGERS: RangeInclusive<u32> = 100..=300;

pub const FEEDBACK_C: f64 = 1e-12;
pub const FEEDBACK_RC: f64 = 5e-6;
const TEST_C: f64 = 1e-12;
/// Charge gain at the output, 4.7 mV/fC in V/C.
const CHARGE_GAIN: f64 = 4.7e12;
/// Feedback capacitor of the shaper amplifier; Cpz follows from the gain.
pub const SHAPER_C: f64 = 0.25e-12;

// source follower between the CSA and the pole-zero network
const FOLLOWER: MosKind = MosKind::Nfet5v;
const FOLLOWER_CURRENT: f64 = 55e-6;
const FOLLOWER_L_UM: f64 = 1.0;
const FOLLOWER_GM_ID: f64 = 10.0;
/// Body transconductance over gm of the follower, whose bulk sits on ground; an estimate.
const FOLLOWER_GMB_OVER_GM: f64 = 0.2;

// amplifier delays in the peaking time
/// Capacitance at the CSA output beside Cf: the cascodes' drains and the follower's gate, found at
/// 1.6 MHz with the input held at AC ground on the cell of 80 input fingers of 25 um and the
/// 1000/2 um cascode at tt (tb/csa/output_capacitance.sp, before extraction).
const CSA_OUTPUT_PARASITIC_C: f64 = 1.17e-12;
/// A1's delay after the RC at tt, ss and ff, the midpoint of the 10 mV and 150 mV steps of the
/// shaper_amp_pulse bench in "Stages after the preamplifier and the channel's current budget",
/// section Shaper amplifier A1.
const SHAPER_AMPLIFIER_DELAY: [f64; 3] = [11.05e-9, 14.35e-9, 8.9e-9];
/// A1's RC peak over an ideal amplifier's at tt, ss and ff, from the same bench.
const SHAPER_AMPLIFIER_PEAK_GAIN: [f64; 3] = [1.068, 1.082, 1.057];
/// A1's noise referred to the preamplifier output at 1 MHz at tt, ss and ff, from the
/// shaper_amp_loop bench of the same study. That bench drives the pole-zero network from an
/// ideal source where sf_out now is, so the figure is the density at sf_out. It is taken as white
/// near the shaper's band. The study's other point, 68 nV/rtHz at 100 kHz at tt, is 11.6 times
/// the power of the 1 MHz point, more than 1/f alone, because the bench's network refers it with
/// a gain that changes over the decade, so it gives no 1/f coefficient.
const SHAPER_AMPLIFIER_NOISE: [f64; 3] = [20.1e-9, 21.7e-9, 19.2e-9];
/// Output stage's delay on a 1.0 V pulse at tt, ss and ff, from the output_stage_pulse bench of
/// the same study, section Output stage. The peaking time row is read at 144 fC, about 0.7 V at
/// the output, which is nearer the 1.0 V pulse than the 2.12 V one. The stage keeps the pulse's
/// peak within 0.2 %, so its delay enters the peaking time and not the peak.
const OUTPUT_STAGE_DELAY: [f64; 3] = [7.0e-9, 8.0e-9, 6.7e-9];
/// Delay that the channel adds beyond the three terms above, at tt, ss and ff on the requested
/// strip: the pulse bench's peaking time on the channel cell (tb/csa/pulse.sp at 50 pF, with the
/// cell of 80 input fingers of 25 um at 2 mA and the 1000/2 um cascode that `make csa` built
/// before this fit) less its drawn Rs Cs at the corner's RC factor and less these terms.
const CHANNEL_REST_DELAY: [f64; 3] = [4.60e-9, 2.21e-9, 6.71e-9];
/// The shortest strip of the specification, at which the peaking time is lowest at ff.
const SHORT_STRIP_C: f64 = 20e-12;
/// The same rest at ff on the short strip, from the same bench at 20 pF. It is 1.1 ns under the
/// 50 pF figure, so the CSA's rise changes with Cdet more than the two-pole term above says.
const CHANNEL_REST_DELAY_SHORT_FF: f64 = 5.62e-9;
/// Charge gain that the channel keeps beyond the terms above, at tt, ss and ff: the pulse bench's
/// gain on the channel cell (tb/csa/pulse.sp at 50 pF, on the same cell as the delays above) over
/// this estimate's for the cell as drawn. It holds the CSA's charge fraction, Cf's own corner,
/// which the shaper's ratios don't cancel, and the loading of the follower and A1.
const CHANNEL_REST_GAIN: [f64; 3] = [0.8274, 0.7193, 0.9453];

// Cascodes, each carrying the input current, sized for their job and not for the input's width:
// their drains and gate-drain overlap load the CSA output, which slows the CSA's rise on the long
// strip more than on the short one.
const CASCODE_W_UM: f64 = 1000.0;
const CASCODE_L_UM: f64 = 2.0;
const LOAD_CASCODE_W_UM: f64 = 200.0;
const LOAD_CASCODE_L_UM: f64 = 0.5;
/// Length and gm/Id of the load current source. The CSA noise study chose 200 units of 2/8 um
/// at gm/Id 1.98 for 2 mA, a long device at low gm/Id whose drain noise is small against the
/// input's gm.
const LOAD_L_UM: f64 = 8.0;
const LOAD_GM_ID: f64 = 2.0;

/// The load's gate: a diode of the load's device at its length and gm/Id, so that the load
/// mirrors it by width, and the RC filter of the noise study's chosen design, a corner near
/// 970 Hz. The diode takes two units of the 10 uA bias, so that it is one finger about twice the
/// narrowest width and its model bin stays near the load's. The two units deliver 17.4 uA, not
/// 20 uA, because their drain sits at the load cascode's gate, 0.86 V under the supply, where the
/// reference diode has 1.19 V (the cell's operating point at tt).
pub const LOAD_DIODE_CURRENT: f64 = 17.4e-6;
pub const BIAS_FILTER_R: f64 = 13.27e6;
pub const BIAS_FILTER_C: f64 = 12.36e-12;

/// Open-loop gain of the CSA in the shaper's band that keeps the 20 pF and 50 pF gains together.
const OPEN_LOOP_GAIN_MIN: f64 = 1000.0;
const CHARGE_FRACTION_CDET: [f64; 2] = [20e-12, 50e-12];
/// Peaking time window around the requested tp.
const TP_WINDOW: (f64, f64) = (0.75, 1.25);

const BOLTZMANN: f64 = 1.380649e-23;
const ELECTRON: f64 = 1.602176634e-19;

// CR-RC shape factors. The weighting function of a CR-RC of time constant tau is
// w(t) = (t/tau) e^(1 - t/tau), the output for a unit charge scaled to 1 at its peak at
// t = tau, so ENC refers the output noise to the peak and brings in the e^2.
// Parallel white noise S_i gives ENC^2 = (S_i/2) int w^2 dt = (S_i/2) e^2 tau int x^2 e^(-2x) dx
// = (S_i/2) e^2 tau / 4 = (e^2/8) S_i tau.
// Series white noise S_v on Ctot gives (S_v/2) Ctot^2 int w'^2 dt = (S_v/2) Ctot^2 e^2 / (4 tau)
// = (e^2/8) Ctot^2 S_v / tau.
// Series 1/f noise Af/f: in frequency, with x = 2 pi f tau, the series weighting is
// e^2 Ctot^2 x^2 / (1 + x^2)^2, and int (Af/f) x^2 / (1 + x^2)^2 df = Af int x / (1 + x^2)^2 dx
// = Af / 2, so (e^2/2) Ctot^2 Af.
const SHAPE_WHITE: f64 = E * E / 8.0;
const SHAPE_FLICKER: f64 = E * E / 2.0;

/// The command's values as given, defaults filled in.
pub struct CsaArguments<'a> {
    pub cdet: &'a str,
    pub tp: &'a str,
    pub ibias: &'a str,
    pub dev: &'a str,
    pub l: &'a str,
    pub corner: &'a str,
    pub tables: &'a Path,
    pub fingers: Option<&'a str>,
}

#[derive(Clone, Debug)]
pub struct Request {
    pub cdet: f64,
    pub tp: f64,
    pub ibias: f64,
    pub device: MosKind,
    pub l_um: f64,
    pub corner: &'static str,
    /// The input's finger count where one is given; otherwise the count of least ENC is chosen.
    pub fingers: Option<u32>,
}

impl Request {
    pub fn parse(args: &CsaArguments) -> Result<Request> {
        let cdet = value::positive("--cdet", args.cdet, "capacitance in F", "50p")?;
        let tp = value::positive("--tp", args.tp, "time in s", "100n")?;
        let ibias = value::positive("--ibias", args.ibias, "current in A", "2m")?;
        let device = MosKind::from_name(args.dev).ok_or_else(|| {
            let allowed: Vec<&str> = MosKind::ALL.iter().map(|k| k.short_name()).collect();
            Error::argument("--dev", args.dev, format!("unknown device; allowed {}", allowed.join(", ")))
        })?;
        let l_um = value::length_nm("--l", args.l)? as f64 / 1000.0;
        let corner = CORNERS
            .into_iter()
            .find(|c| *c == args.corner)
            .ok_or_else(|| Error::argument("--corner", args.corner, format!("unknown corner; allowed {}", CORNERS.join(", "))))?;
        let fingers = args.fingers.map(parse_fingers).transpose()?;
        Ok(Request { cdet, tp, ibias, device, l_um, corner, fingers })
    }
}

fn parse_fingers(text: &str) -> Result<u32> {
    text.trim().parse::<u32>().ok().filter(|count| FINGERS.contains(count)).ok_or_else(|| {
        Error::argument("--fingers", text, format!("give a whole number of input fingers from {} to {}", FINGERS.start(), FINGERS.end()))
    })
}

/// The two device tables and the passives' ratios.
struct Kit {
    nfet: Table,
    pfet: Table,
    passives: Passives,
}

impl Kit {
    fn load(folder: &Path) -> Result<Kit> {
        let table = |kind: MosKind| Table::load(&tables::device_path(folder, kind.short_name())).map_err(|e| missing(folder, e));
        Ok(Kit {
            nfet: table(MosKind::Nfet5v)?,
            pfet: table(MosKind::Pfet5v)?,
            passives: Passives::load(&folder.join("passives.csv")).map_err(|e| missing(folder, e))?,
        })
    }

    fn table(&self, kind: MosKind) -> &Table {
        match kind {
            MosKind::Nfet5v => &self.nfet,
            MosKind::Pfet5v => &self.pfet,
        }
    }
}

/// A table that can't be opened is a wrong --tables; a garbled one stays a data error.
fn missing(folder: &Path, error: Error) -> Error {
    match error {
        Error::Io { path, source } => Error::argument(
            "--tables",
            &folder.display().to_string(),
            format!("can't read {}: {source}; give the folder of the device tables and passives.csv", path.display()),
        ),
        other => other,
    }
}

fn other_polarity(kind: MosKind) -> MosKind {
    match kind {
        MosKind::Nfet5v => MosKind::Pfet5v,
        MosKind::Pfet5v => MosKind::Nfet5v,
    }
}

/// One device at its bias, whole-device values.
#[derive(Clone, Debug)]
pub struct Transistor {
    pub device: &'static str,
    pub w_um: f64,
    pub l_um: f64,
    pub id: f64,
    pub gm_id: f64,
    pub vgs: f64,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
    pub temp_c: f64,
    pub sid_white: f64,
    pub sid_flicker_1mhz: f64,
    pub flicker_slope: f64,
}

impl Transistor {
    fn from_row(kind: MosKind, row: &Row, w_um: f64, id: f64) -> Transistor {
        Transistor {
            device: kind.short_name(),
            w_um,
            l_um: row.l_um,
            id,
            gm_id: row.gm_id,
            vgs: row.vgs_v,
            gm: row.gm_s_um * w_um,
            gds: row.gds_s_um * w_um,
            cgg: row.cgg_f_um * w_um,
            temp_c: row.temp_c,
            sid_white: row.sid_white_a2_hz_um * w_um,
            sid_flicker_1mhz: row.sid_flicker_1mhz_a2_hz_um * w_um,
            flicker_slope: row.flicker_slope,
        }
    }

    /// The device at the gm/Id that its width and current set, or none where the table doesn't
    /// reach that current density.
    fn at_width(table: &Table, kind: MosKind, corner: &str, l_um: f64, w_um: f64, id: f64) -> Result<Option<Transistor>> {
        match gm_id_at_density(table, corner, l_um, id / w_um) {
            Some(gm_id) => Ok(Some(Transistor::from_row(kind, &table.at(corner, l_um, gm_id)?, w_um, id))),
            None => Ok(None),
        }
    }

    /// The device at one gm/Id, its width set by the current.
    fn at_gm_id(table: &Table, kind: MosKind, corner: &str, l_um: f64, gm_id: f64, id: f64) -> Result<Transistor> {
        let row = table.at(corner, l_um, gm_id)?;
        Ok(Transistor::from_row(kind, &row, id / row.id_a_um, id))
    }

    fn sid_flicker_at(&self, f: f64) -> f64 {
        self.sid_flicker_1mhz * (tables::FLICKER_REFERENCE_HZ / f).powf(self.flicker_slope)
    }
}

/// gm/Id at a current density in A/um, linear between the rows around it as the table is.
fn gm_id_at_density(table: &Table, corner: &str, l_um: f64, density: f64) -> Option<f64> {
    let mut curve: Vec<&Row> = table.rows.iter().filter(|r| r.corner == corner && (r.l_um - l_um).abs() < 1e-6).collect();
    curve.sort_by(|a, b| a.gm_id.total_cmp(&b.gm_id));
    curve.windows(2).find_map(|pair| {
        let (a, b) = (pair[0], pair[1]);
        let (low, high) = (a.id_a_um.min(b.id_a_um), a.id_a_um.max(b.id_a_um));
        if !(low..=high).contains(&density) {
            None
        } else if high == low {
            Some(a.gm_id)
        } else {
            Some(a.gm_id + (density - a.id_a_um) / (b.id_a_um - a.id_a_um) * (b.gm_id - a.gm_id))
        }
    })
}

/// The passives' ratios over tt at one corner.
#[derive(Clone, Copy, Debug)]
struct Scale {
    res: f64,
    cap: f64,
}

impl Scale {
    fn rc(self) -> f64 {
        self.res * self.cap
    }
}

/// The amplifiers' time constants that add to the peaking time at one corner.
#[derive(Clone, Copy, Debug)]
pub struct Delays {
    pub csa: f64,
    pub shaper_amplifier: f64,
    pub output_stage: f64,
    pub channel_rest: f64,
}

impl Delays {
    fn sum(self) -> f64 {
        self.csa + self.shaper_amplifier + self.output_stage + self.channel_rest
    }
}

/// ENC terms in e- rms.
#[derive(Clone, Copy, Debug)]
pub struct Enc {
    pub series_white: f64,
    pub series_flicker: f64,
    pub rf: f64,
    pub load_drain: f64,
    pub load_gate: f64,
    /// Rin, Rpz and Rs.
    pub shaper_resistor: f64,
    pub shaper_amplifier: f64,
}

impl Enc {
    pub fn load(&self) -> f64 {
        self.load_drain.hypot(self.load_gate)
    }

    pub fn total(&self) -> f64 {
        [self.series_white, self.series_flicker, self.rf, self.load_drain, self.load_gate, self.shaper_resistor, self.shaper_amplifier]
            .iter()
            .map(|e| e * e)
            .sum::<f64>()
            .sqrt()
    }
}

/// The devices that don't change with the input's width, at the chosen corner.
#[derive(Clone, Debug)]
pub struct Branch {
    pub cascode: Transistor,
    pub load: Transistor,
    pub load_cascode: Transistor,
    pub diode: Transistor,
    pub follower: Follower,
}

/// The source follower with its body effect.
#[derive(Clone, Debug)]
pub struct Follower {
    pub device: Transistor,
    pub gain: f64,
    pub resistance: f64,
}

impl Follower {
    fn new(device: Transistor) -> Follower {
        let conductance = device.gm * (1.0 + FOLLOWER_GMB_OVER_GM) + device.gds;
        Follower { gain: device.gm / conductance, resistance: 1.0 / conductance, device }
    }
}

/// One input width with its shaper, peaking time and noise.
#[derive(Clone, Debug)]
pub struct Design {
    pub fingers: u32,
    /// The input device at tt, ss and ff, in the order of CORNERS.
    pub input: Vec<Transistor>,
    pub cpz: f64,
    pub rin: f64,
    pub peak_fraction: f64,
    pub tau: f64,
    pub delays: Vec<Delays>,
    pub tp: Vec<f64>,
    /// Peaking time at ff on the short strip, or on the requested one where it is shorter.
    pub tp_short_ff: f64,
    pub enc: Enc,
}

#[derive(Clone, Debug)]
pub struct Sizing {
    pub request: Request,
    pub branch: Branch,
    pub design: Design,
    rc: Vec<f64>,
    scale: Scale,
}

/// Everything that one input width needs.
struct Context<'a> {
    request: &'a Request,
    kit: &'a Kit,
    branch: &'a Branch,
    scales: Vec<Scale>,
    chosen: usize,
}

pub fn size_csa(args: &CsaArguments) -> Result<Sizing> {
    let request = Request::parse(args)?;
    let kit = Kit::load(args.tables)?;
    let (scales, branch) = setup(&kit, &request, args)?;
    // the CR-RC needs tau under Rf Cf, since Rpz / (Rpz + Rin + r_sf) = 1 - tau / (Rf Cf)
    let longest_tau = (TP_WINDOW.0 + TP_WINDOW.1) * request.tp / (scales[SS].rc() + scales[FF].rc());
    if longest_tau >= FEEDBACK_RC {
        return Err(Error::argument(
            "--tp",
            args.tp,
            format!(
                "too long for the pole-zero network; the CR-RC's time constant before the amplifiers' delays, {:.4e} s, must stay under Rf Cf = {FEEDBACK_RC:e} s",
                longest_tau
            ),
        ));
    }
    let chosen = CORNERS.iter().position(|c| *c == request.corner).expect("a corner of the specification");
    let context = Context { request: &request, kit: &kit, branch: &branch, scales: scales.clone(), chosen };
    let counts = request.fingers.map_or(FINGERS, |count| count..=count);
    let (tabulated, designs) = designs(&context, counts)?;
    if tabulated == 0 {
        let (low, high) = density_range(kit.table(request.device), request.l_um);
        return Err(match (request.fingers, args.fingers) {
            (Some(count), Some(text)) => Error::argument(
                "--fingers",
                text,
                format!(
                    "{count} fingers of {FINGER_WIDTH_UM} um carry {:.4e} A/um, outside the {low:.4e} to {high:.4e} A/um that the table \
                     has at L = {} um at every corner",
                    request.ibias / (count as f64 * FINGER_WIDTH_UM),
                    request.l_um
                ),
            ),
            _ => Error::argument(
                "--ibias",
                args.ibias,
                format!(
                    "no input width of {} to {} fingers of {FINGER_WIDTH_UM} um gives a current density the table has at L = {} um \
                     at every corner ({low:.4e} to {high:.4e} A/um)",
                    FINGERS.start(),
                    FINGERS.end(),
                    request.l_um
                ),
            ),
        });
    }
    let design = least_enc(designs, |d| d.enc.total()).ok_or_else(|| {
        let widths = request.fingers.map_or("every input width".to_string(), |count| format!("{count} fingers"));
        Error::argument(
            "--tp",
            args.tp,
            format!("too short for the amplifiers' delays at {widths} (tau or Rin comes out negative); give a longer peaking time"),
        )
    })?;
    let rc = scales.iter().map(|s| s.rc()).collect();
    Ok(Sizing { request, branch, design, rc, scale: scales[chosen] })
}

/// The passives' ratios at each corner and the devices beside the input, once the input's
/// length is found in its table.
fn setup(kit: &Kit, request: &Request, args: &CsaArguments) -> Result<(Vec<Scale>, Branch)> {
    let input_table = kit.table(request.device);
    for corner in CORNERS {
        let lengths = input_table.lengths(corner);
        if lengths.is_empty() {
            return Err(Error::data(&input_table.path, None, format!("no rows at corner {corner}")));
        }
        if !lengths.iter().any(|&l| (l - request.l_um).abs() < 1e-6) {
            let listed: Vec<String> = lengths.iter().map(|l| format!("{l}")).collect();
            return Err(Error::argument(
                "--l",
                args.l,
                format!("{} has L = {} um at corner {corner}", input_table.path.display(), listed.join(", ")),
            ));
        }
    }
    let scales = CORNERS
        .iter()
        .map(|c| kit.passives.at(c).map(|row| Scale { res: row.res_ratio, cap: row.cap_ratio }))
        .collect::<Result<Vec<Scale>>>()?;
    Ok((scales, branch(kit, request, args)?))
}

/// The number of input widths that the table covers, and the design of each that meets the
/// peaking time.
fn designs(context: &Context, counts: RangeInclusive<u32>) -> Result<(usize, Vec<Design>)> {
    let mut tabulated = 0;
    let mut designs = Vec::new();
    for fingers in counts {
        let Some(input) = input_at(context, fingers)? else { continue };
        tabulated += 1;
        designs.extend(design(context, fingers, input));
    }
    Ok((tabulated, designs))
}

/// The item of least ENC, the first of equals.
fn least_enc<T>(items: impl IntoIterator<Item = T>, enc: impl Fn(&T) -> f64) -> Option<T> {
    let mut best: Option<T> = None;
    for item in items {
        if best.as_ref().is_none_or(|b| enc(&item) < enc(b)) {
            best = Some(item);
        }
    }
    best
}

/// Current densities that a table covers at one corner and length, A/um.
fn density_span(table: &Table, corner: &str, l_um: f64) -> (f64, f64) {
    let ids = table.rows.iter().filter(|r| r.corner == corner && (r.l_um - l_um).abs() < 1e-6).map(|r| r.id_a_um);
    ids.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), v| (low.min(v), high.max(v)))
}

/// Current densities the input's table covers at every corner, A/um.
fn density_range(table: &Table, l_um: f64) -> (f64, f64) {
    CORNERS
        .iter()
        .map(|corner| density_span(table, corner, l_um))
        .fold((f64::NEG_INFINITY, f64::INFINITY), |(low, high), (l, h)| (low.max(l), high.min(h)))
}

fn branch(kit: &Kit, request: &Request, args: &CsaArguments) -> Result<Branch> {
    let corner = request.corner;
    let load_kind = other_polarity(request.device);
    let load_table = kit.table(load_kind);
    let cascode = |name: &str, kind: MosKind, w_um: f64, l_um: f64| -> Result<Transistor> {
        let table = kit.table(kind);
        Transistor::at_width(table, kind, corner, l_um, w_um, request.ibias)?.ok_or_else(|| {
            let (low, high) = density_span(table, corner, l_um);
            Error::argument(
                "--ibias",
                args.ibias,
                format!(
                    "the {name} of {w_um}/{l_um} um would carry {:.4e} A/um, outside the {low:.4e} to \
                     {high:.4e} A/um that {} has at L = {l_um} um at corner {corner}",
                    request.ibias / w_um,
                    table.path.display()
                ),
            )
        })
    };
    Ok(Branch {
        cascode: cascode("input cascode", request.device, CASCODE_W_UM, CASCODE_L_UM)?,
        load: Transistor::at_gm_id(load_table, load_kind, corner, LOAD_L_UM, LOAD_GM_ID, request.ibias)?,
        load_cascode: cascode("load cascode", load_kind, LOAD_CASCODE_W_UM, LOAD_CASCODE_L_UM)?,
        diode: Transistor::at_gm_id(load_table, load_kind, corner, LOAD_L_UM, LOAD_GM_ID, LOAD_DIODE_CURRENT)?,
        follower: Follower::new(Transistor::at_gm_id(kit.table(FOLLOWER), FOLLOWER, corner, FOLLOWER_L_UM, FOLLOWER_GM_ID, FOLLOWER_CURRENT)?),
    })
}

/// The input device of some fingers at every corner, none where a corner's table misses its
/// current density.
fn input_at(context: &Context, fingers: u32) -> Result<Option<Vec<Transistor>>> {
    let request = context.request;
    let table = context.kit.table(request.device);
    let w_um = fingers as f64 * FINGER_WIDTH_UM;
    let mut input = Vec::new();
    for corner in CORNERS {
        match Transistor::at_width(table, request.device, corner, request.l_um, w_um, request.ibias)? {
            Some(device) => input.push(device),
            None => return Ok(None),
        }
    }
    Ok(Some(input))
}

/// Cpz for the charge gain, G = (g_sf / Cf) (Cpz / Cs) (Rpz / (Rpz + Rin + r_sf)) (k / e), with
/// a share k of the CR-RC peak left after the amplifiers. Since Rpz Cpz = Rf Cf = T and
/// tau = Cpz ((Rin + r_sf) || Rpz), the divider Rpz / (Rpz + Rin + r_sf) is 1 - tau / T.
fn pole_zero_c(follower_gain: f64, peak_fraction: f64, tau: f64) -> f64 {
    CHARGE_GAIN * E * FEEDBACK_C * SHAPER_C / (follower_gain * peak_fraction * (1.0 - tau / FEEDBACK_RC))
}

/// Rin that sets tau = Cpz ((Rin + r_sf) || Rpz).
fn input_resistor(cpz: f64, tau: f64, follower_resistance: f64) -> f64 {
    let rpz = FEEDBACK_RC / cpz;
    tau * rpz / (FEEDBACK_RC - tau) - follower_resistance
}

fn delays(cdet: f64, input: &Transistor, corner: usize, scale: Scale, channel_rest: f64) -> Delays {
    let cf = FEEDBACK_C * scale.cap;
    let cin = cdet + input.cgg + TEST_C;
    let cout = CSA_OUTPUT_PARASITIC_C;
    Delays {
        csa: (cin * cout + cf * (cin + cout)) / (input.gm * cf),
        shaper_amplifier: SHAPER_AMPLIFIER_DELAY[corner],
        output_stage: OUTPUT_STAGE_DELAY[corner],
        channel_rest,
    }
}

/// The shaper for one input width: tau with equal tp margins at ss on the requested strip and at ff
/// on the short strip, where the peaking time is shortest, the share of the peak
/// that the CSA's rise and A1 leave, and Cpz and Rin from them. None where tau or Rin comes out
/// negative.
fn design(context: &Context, fingers: u32, input: Vec<Transistor>) -> Option<Design> {
    let request = context.request;
    let delays: Vec<Delays> = input
        .iter()
        .zip(&context.scales)
        .enumerate()
        .map(|(corner, (device, &scale))| self::delays(request.cdet, device, corner, scale, CHANNEL_REST_DELAY[corner]))
        .collect();
    let short = self::delays(request.cdet.min(SHORT_STRIP_C), &input[FF], FF, context.scales[FF], CHANNEL_REST_DELAY_SHORT_FF);
    let tau = ((TP_WINDOW.0 + TP_WINDOW.1) * request.tp - delays[SS].sum() - short.sum()) / (context.scales[SS].rc() + context.scales[FF].rc());
    if tau <= 0.0 {
        return None;
    }
    let chosen = context.chosen;
    let peak_fraction =
        crrc_peak_fraction(context.scales[chosen].rc() * tau, &[delays[chosen].csa]) * SHAPER_AMPLIFIER_PEAK_GAIN[chosen] * CHANNEL_REST_GAIN[chosen];
    let follower = &context.branch.follower;
    let cpz = pole_zero_c(follower.gain, peak_fraction, tau);
    let rin = input_resistor(cpz, tau, follower.resistance);
    if rin <= 0.0 {
        return None;
    }
    let tp = delays.iter().zip(&context.scales).map(|(d, s)| s.rc() * tau + d.sum()).collect();
    let tp_short_ff = context.scales[FF].rc() * tau + short.sum();
    let enc = noise(context, &input[chosen], cpz, rin, tau);
    Some(Design { fingers, input, cpz, rin, peak_fraction, tau, delays, tp, tp_short_ff, enc })
}

/// Peak of a CR-RC of time constant `tau` behind single poles `lags`, over the peak without them.
fn crrc_peak_fraction(tau: f64, lags: &[f64]) -> f64 {
    let span = 12.0 * (tau + lags.iter().sum::<f64>());
    let steps = 10_000;
    let dt = span / steps as f64;
    let decays: Vec<f64> = lags.iter().map(|&lag| if lag > 0.0 { (-dt / lag).exp() } else { 0.0 }).collect();
    let step_decay = (-dt / tau).exp();
    let mut states = vec![0.0; lags.len()];
    let mut falling = E;
    let mut peak: f64 = 0.0;
    for n in 1..=steps {
        falling *= step_decay;
        // the pulse (t/tau) e^(1 - t/tau) through each pole, input held over the step
        let mut signal = n as f64 * dt / tau * falling;
        for (state, &decay) in states.iter_mut().zip(&decays) {
            *state = decay * *state + (1.0 - decay) * signal;
            signal = *state;
        }
        peak = peak.max(signal);
    }
    peak
}

/// The ENC terms at the chosen corner, with the passives at that corner.
fn noise(context: &Context, input: &Transistor, cpz: f64, rin: f64, tau: f64) -> Enc {
    let request = context.request;
    let branch = context.branch;
    let scale = context.scales[context.chosen];
    let kt4 = 4.0 * BOLTZMANN * (input.temp_c + 273.15);
    let tau = tau * scale.rc();
    let cf = FEEDBACK_C * scale.cap;
    let rf = FEEDBACK_RC / FEEDBACK_C * scale.res;
    let cpz_corner = cpz * scale.cap;
    let rpz = FEEDBACK_RC / cpz * scale.res;
    let rin = rin * scale.res;
    let rs = tau / (SHAPER_C * scale.cap);
    let follower = &branch.follower;
    let ctot = request.cdet + input.cgg + cf + TEST_C;
    let fc = 1.0 / (2.0 * PI * tau);
    let gm2 = input.gm * input.gm;

    let white = |sv: f64| SHAPE_WHITE * ctot * ctot * sv / tau;
    let flicker = |af: f64| SHAPE_FLICKER * ctot * ctot * af;
    let parallel = |si: f64| SHAPE_WHITE * si * tau;
    let at_csa_output = |sv: f64| SHAPE_WHITE * cf * cf * sv / tau;
    let electrons = |enc2: f64| enc2.sqrt() / ELECTRON;

    let load = &branch.load;
    let diode = &branch.diode;
    let filter_r = BIAS_FILTER_R * scale.res;
    let filter_corner = 1.0 / (2.0 * PI * filter_r * BIAS_FILTER_C * scale.cap);
    // the load's gate: the diode's noise on 1/gm and the filter resistor, both low-passed, so
    // above the corner a series noise A2/f^2 at the input, which is a parallel white noise
    let gate = (diode.sid_white + diode.sid_flicker_at(fc)) / (diode.gm * diode.gm) + kt4 * filter_r;
    let a2 = gate * filter_corner * filter_corner * (load.gm / input.gm).powi(2);
    let two_pi_ctot = 2.0 * PI * ctot;

    // Rin in series with the network that sf_out drives, Rpz and Rs as currents at x and sin;
    // Rs counts twice because its current reaches the output through one pole only
    let rin_noise = at_csa_output(kt4 * rin / follower.gain.powi(2));
    let shaper_currents = parallel(kt4 * (1.0 / rpz + 2.0 / rs)) * (cf / (follower.gain * cpz_corner)).powi(2);
    let amplifier_noise = SHAPER_AMPLIFIER_NOISE[context.chosen];

    Enc {
        series_white: electrons(white(input.sid_white / gm2)),
        series_flicker: electrons(flicker(input.sid_flicker_at(fc) / gm2 * fc)),
        rf: electrons(parallel(kt4 / rf)),
        load_drain: electrons(white(load.sid_white / gm2) + flicker(load.sid_flicker_at(fc) / gm2 * fc)),
        load_gate: electrons(parallel(a2 * two_pi_ctot * two_pi_ctot)),
        shaper_resistor: electrons(rin_noise + shaper_currents),
        shaper_amplifier: electrons(at_csa_output((amplifier_noise / follower.gain).powi(2))),
    }
}

/// One printed figure.
enum Figure {
    Count(&'static str, u32),
    Number(&'static str, f64, &'static str),
    Text(&'static str, String),
    Flag(&'static str, bool),
}

fn json_key(name: &str, unit: &str) -> String {
    let tag = match unit {
        "" => return name.to_string(),
        "mA/V" => "ma_per_v",
        "uA/V" => "ua_per_v",
        "/V" => "per_v",
        "MOhm" => "megohm",
        "%" => "pct",
        "e-" => "e",
        "mV/fC" => "mv_per_fc",
        other => return format!("{name}_{}", other.to_ascii_lowercase()),
    };
    format!("{name}_{tag}")
}

/// A number to four significant digits, without trailing zeros.
fn significant(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let decimals = (3 - value.abs().log10().floor() as i32).clamp(0, 9) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// A number to nine significant digits, which drops the last bits of arithmetic from the JSON.
fn nine_digits(value: f64) -> f64 {
    format!("{value:.8e}").parse().unwrap_or(value)
}

impl Sizing {
    pub fn chosen_input(&self) -> &Transistor {
        &self.design.input[CORNERS.iter().position(|c| *c == self.request.corner).expect("a corner of the specification")]
    }

    /// Open-loop gain in the shaper's band: gm1 over the output conductance of both cascoded
    /// sides and Rf. The follower's gate takes no real current.
    pub fn open_loop_gain(&self) -> f64 {
        let input = self.chosen_input();
        let branch = &self.branch;
        let rf = FEEDBACK_RC / FEEDBACK_C * self.scale.res;
        let gout = input.gds * branch.cascode.gds / branch.cascode.gm
            + branch.load.gds * branch.load_cascode.gds / branch.load_cascode.gm
            + 1.0 / rf;
        input.gm / gout
    }

    /// Share of the input charge that reaches the CSA output with a detector of `cdet`.
    pub fn charge_fraction(&self, cdet: f64) -> f64 {
        let gain = self.open_loop_gain();
        let cf = FEEDBACK_C * self.scale.cap;
        let ctot = cdet + self.chosen_input().cgg + cf + TEST_C;
        gain * cf / (ctot + gain * cf)
    }

    fn figures(&self) -> Vec<Figure> {
        use Figure::{Count, Flag, Number, Text};
        let request = &self.request;
        let design = &self.design;
        let input = self.chosen_input();
        let branch = &self.branch;
        let (low, high) = (TP_WINDOW.0 * request.tp, TP_WINDOW.1 * request.tp);
        let pf = 1e12;
        let ns = 1e9;
        let megohm = 1e-6;
        let kilohm = 1e-3;
        let follower = &branch.follower;
        let gain = self.open_loop_gain();
        let enc = design.enc;
        let mut figures = vec![
            Text("device", input.device.to_string()),
            Text("corner", request.corner.to_string()),
            Number("temperature", input.temp_c, "C"),
            Count("fingers", design.fingers),
            Number("w", input.w_um, "um"),
            Number("l", input.l_um, "um"),
            Number("id", input.id * 1e3, "mA"),
            Number("vgs", input.vgs, "V"),
            Number("gm", input.gm * 1e3, "mA/V"),
            Number("gds", input.gds * 1e6, "uA/V"),
            Number("cgg", input.cgg * pf, "pF"),
            Number("gm_id", input.gm_id, "/V"),
            Number("cdet", request.cdet * pf, "pF"),
            Number("ctest", TEST_C * pf, "pF"),
            Number("ctot", (request.cdet + input.cgg + FEEDBACK_C * self.scale.cap + TEST_C) * pf, "pF"),
            Number("cf", FEEDBACK_C * pf, "pF"),
            Number("rf", FEEDBACK_RC / FEEDBACK_C * megohm, "MOhm"),
            Number("cpz", design.cpz * pf, "pF"),
            Number("rpz", FEEDBACK_RC / design.cpz * megohm, "MOhm"),
            Number("rin", design.rin * kilohm, "kOhm"),
            Number("cs", SHAPER_C * pf, "pF"),
            Number("rs", design.tau / SHAPER_C * megohm, "MOhm"),
            Number("cpz_over_cs", design.cpz / SHAPER_C, ""),
            Number("peak_fraction", design.peak_fraction, ""),
            Number("charge_gain", CHARGE_GAIN * 1e-12, "mV/fC"),
            Text("cascode_device", branch.cascode.device.to_string()),
            Number("cascode_w", branch.cascode.w_um, "um"),
            Number("cascode_l", branch.cascode.l_um, "um"),
            Number("cascode_gm_id", branch.cascode.gm_id, "/V"),
            Text("load_device", branch.load.device.to_string()),
            Number("load_w", branch.load.w_um, "um"),
            Number("load_l", branch.load.l_um, "um"),
            Number("load_gm_id", branch.load.gm_id, "/V"),
            Number("load_gm", branch.load.gm * 1e3, "mA/V"),
            Number("load_cascode_w", branch.load_cascode.w_um, "um"),
            Number("load_cascode_l", branch.load_cascode.l_um, "um"),
            Number("load_cascode_gm_id", branch.load_cascode.gm_id, "/V"),
            Text("bias_diode_device", branch.diode.device.to_string()),
            Number("bias_diode_w", branch.diode.w_um, "um"),
            Number("bias_diode_l", branch.diode.l_um, "um"),
            Number("bias_diode_gm_id", branch.diode.gm_id, "/V"),
            Number("bias_mirror_ratio", request.ibias / LOAD_DIODE_CURRENT, ""),
            Number("bias_filter_r", BIAS_FILTER_R * megohm, "MOhm"),
            Number("bias_filter_c", BIAS_FILTER_C * pf, "pF"),
            Text("follower_device", follower.device.device.to_string()),
            Number("follower_id", follower.device.id * 1e6, "uA"),
            Number("follower_w", follower.device.w_um, "um"),
            Number("follower_l", follower.device.l_um, "um"),
            Number("follower_gm_id", follower.device.gm_id, "/V"),
            Number("follower_gm", follower.device.gm * 1e3, "mA/V"),
            Number("g_sf", follower.gain, ""),
            Number("r_sf", follower.resistance * kilohm, "kOhm"),
            Number("open_loop_gain", gain, ""),
            Number("open_loop_gain_min", OPEN_LOOP_GAIN_MIN, ""),
            Flag("open_loop_gain_ok", gain >= OPEN_LOOP_GAIN_MIN),
            Number("charge_fraction_20pf", self.charge_fraction(CHARGE_FRACTION_CDET[0]) * 100.0, "%"),
            Number("charge_fraction_50pf", self.charge_fraction(CHARGE_FRACTION_CDET[1]) * 100.0, "%"),
            Number("tau", design.tau * ns, "ns"),
            Number("rc_factor_ss", self.rc[SS], ""),
            Number("rc_factor_ff", self.rc[FF], ""),
        ];
        for ([csa, amplifier, output_stage, rest], delays) in DELAY_NAMES.into_iter().zip(&design.delays) {
            figures.push(Number(csa, delays.csa * ns, "ns"));
            figures.push(Number(amplifier, delays.shaper_amplifier * ns, "ns"));
            figures.push(Number(output_stage, delays.output_stage * ns, "ns"));
            figures.push(Number(rest, delays.channel_rest * ns, "ns"));
        }
        figures.extend([
            Number("tp_tt", design.tp[TT] * ns, "ns"),
            Number("tp_ss", design.tp[SS] * ns, "ns"),
            Number("tp_ff", design.tp[FF] * ns, "ns"),
            Number("tp_ff_short_strip", design.tp_short_ff * ns, "ns"),
            Number("tp_min", low * ns, "ns"),
            Number("tp_max", high * ns, "ns"),
            Number("margin_ss", (high - design.tp[SS]) * ns, "ns"),
            Number("margin_ff", (design.tp_short_ff - low) * ns, "ns"),
            Flag("tp_window_ok", design.tp.iter().chain([&design.tp_short_ff]).all(|tp| (low..=high).contains(tp))),
            Number("enc_series_white", enc.series_white, "e-"),
            Number("enc_series_flicker", enc.series_flicker, "e-"),
            Number("enc_rf", enc.rf, "e-"),
            Number("enc_load_drain", enc.load_drain, "e-"),
            Number("enc_load_gate", enc.load_gate, "e-"),
            Number("enc_load", enc.load(), "e-"),
            Number("enc_shaper", enc.shaper_resistor, "e-"),
            Number("enc_shaper_amplifier", enc.shaper_amplifier, "e-"),
            Number("enc_total", enc.total(), "e-"),
        ]);
        figures
    }

    /// One `name = value unit` line per figure, or one JSON object.
    pub fn report(&self, json: bool) -> String {
        let figures = self.figures();
        if json {
            let mut object = Map::new();
            for figure in figures {
                let (key, value) = match figure {
                    Figure::Count(name, count) => (name.to_string(), Value::from(count)),
                    Figure::Number(name, value, unit) => (json_key(name, unit), Value::from(nine_digits(value))),
                    Figure::Text(name, text) => (name.to_string(), Value::from(text)),
                    Figure::Flag(name, flag) => (name.to_string(), Value::from(flag)),
                };
                object.insert(key, value);
            }
            Value::Object(object).to_string()
        } else {
            let lines: Vec<String> = figures
                .into_iter()
                .map(|figure| match figure {
                    Figure::Count(name, count) => format!("{name} = {count}"),
                    Figure::Number(name, value, "") => format!("{name} = {}", significant(value)),
                    Figure::Number(name, value, unit) => format!("{name} = {} {unit}", significant(value)),
                    Figure::Text(name, text) => format!("{name} = {text}"),
                    Figure::Flag(name, flag) => format!("{name} = {}", if flag { "yes" } else { "no" }),
                })
                .collect();
            lines.join("\n")
        }
    }
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;

    fn cases(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizing").join(name)
    }

    fn arguments<'a>(tables: &'a Path, cdet: &'a str) -> CsaArguments<'a> {
        CsaArguments { cdet, tp: "100n", ibias: "2m", dev: DEFAULT_DEVICE, l: DEFAULT_L, corner: DEFAULT_CORNER, tables, fingers: None }
    }

    /// The chosen design and every design the table allows.
    fn choice(tables: &Path, cdet: &str) -> (Design, Vec<Design>) {
        let args = arguments(tables, cdet);
        let sizing = size_csa(&args).unwrap();
        let request = Request::parse(&args).unwrap();
        let kit = Kit::load(tables).unwrap();
        let (scales, branch) = setup(&kit, &request, &args).unwrap();
        let context = Context { request: &request, kit: &kit, branch: &branch, scales, chosen: 0 };
        (sizing.design, designs(&context, FINGERS).unwrap().1)
    }

    fn enc_of(all: &[Design], fingers: u32) -> f64 {
        all.iter().find(|d| d.fingers == fingers).unwrap().enc.total()
    }

    #[test]
    fn least_enc_of_two_in_either_order() {
        for (first, second) in [((150, 700.0), (250, 650.0)), ((250, 650.0), (150, 700.0))] {
            assert_eq!(least_enc([first, second], |c| c.1).unwrap().0, 250);
        }
        for (first, second) in [((150, 600.0), (250, 650.0)), ((250, 650.0), (150, 600.0))] {
            assert_eq!(least_enc([first, second], |c| c.1).unwrap().0, 150);
        }
        assert!(least_enc(Vec::<(u32, f64)>::new(), |c| c.1).is_none());
    }

    #[test]
    fn fingers_inside_the_range() {
        let (chosen, all) = choice(&cases("wide"), "50p");
        assert_eq!(all.len(), 201);
        assert!(chosen.fingers > 100 && chosen.fingers < 300, "{}", chosen.fingers);
        assert!(enc_of(&all, chosen.fingers - 1) > chosen.enc.total());
        assert!(enc_of(&all, chosen.fingers + 1) > chosen.enc.total());
        assert!(all.iter().all(|d| d.enc.total() >= chosen.enc.total()));
    }

    #[test]
    fn fingers_at_the_bound() {
        let (chosen, all) = choice(&cases("wide"), "5p");
        assert_eq!(chosen.fingers, 100);
        assert!(enc_of(&all, 101) > chosen.enc.total());
        assert!(all.iter().all(|d| d.enc.total() >= chosen.enc.total()));
    }

    #[test]
    fn margins_equal_at_ss_and_ff() {
        for (folder, cdet) in [("round", "50p"), ("wide", "20p"), ("wide", "50p")] {
            let design = size_csa(&arguments(&cases(folder), cdet)).unwrap().design;
            let (upper, lower) = (1.25e-7 - design.tp[SS], design.tp_short_ff - 0.75e-7);
            assert!(upper > 0.0 && (upper - lower).abs() < 1e-15, "{folder} {cdet}: {upper} {lower}");
        }
    }

    #[test]
    fn peak_fraction_from_the_csa_rise_and_the_shaper_amplifier() {
        let sizing = size_csa(&arguments(&cases("round"), "50p")).unwrap();
        let design = sizing.design;
        let again = crrc_peak_fraction(design.tau, &[design.delays[TT].csa]) * SHAPER_AMPLIFIER_PEAK_GAIN[TT] * CHANNEL_REST_GAIN[TT];
        assert!((again - design.peak_fraction).abs() < 1e-9);
        let follower = &sizing.branch.follower;
        let divider = 1.0 - design.tau / FEEDBACK_RC;
        assert!((design.cpz - CHARGE_GAIN * E * FEEDBACK_C * SHAPER_C / (follower.gain * design.peak_fraction * divider)).abs() < 1e-24);
        // tau = Cpz ((Rin + r_sf) || Rpz) and the charge gain with Rpz / (Rpz + Rin + r_sf)
        let (series, rpz) = (design.rin + follower.resistance, FEEDBACK_RC / design.cpz);
        assert!((design.cpz * series * rpz / (series + rpz) - design.tau).abs() < 1e-9 * design.tau);
        let gain = follower.gain / FEEDBACK_C * design.cpz / SHAPER_C * rpz / (rpz + series) * design.peak_fraction / E;
        assert!((gain - CHARGE_GAIN).abs() < 1e-9 * CHARGE_GAIN, "{gain}");
    }

    #[test]
    fn follower_gain_and_resistance() {
        let sizing = size_csa(&arguments(&cases("round"), "50p")).unwrap();
        let follower = &sizing.branch.follower;
        // 27.5 um of nfet at 2 uA/um: gm 0.55 mS, gds 2.75 uS, gmb 0.11 mS
        assert!((follower.device.gm - 0.55e-3).abs() < 1e-12);
        assert!((follower.gain - 0.55e-3 / 0.66275e-3).abs() < 1e-9);
        assert!((follower.resistance - 1.0 / 0.66275e-3).abs() < 1e-6);
    }

    #[test]
    fn peak_fraction_of_one_pole() {
        assert!((crrc_peak_fraction(1e-7, &[]) - 1.0).abs() < 1e-6);
        // (t/tau) e^(-t/tau) through a/(s + a): A e^(-a t) - A e^(-b t) + C t e^(-b t)
        let (tau, lag) = (1e-7, 2e-8);
        let (a, b) = (1.0 / lag, 1.0 / tau);
        let big_a = (a / tau) / ((b - a) * (b - a));
        let big_c = (a / tau) / (a - b);
        let peak = (1..200_000)
            .map(|n| n as f64 * 5e-12)
            .map(|t| big_a * (-a * t).exp() - big_a * (-b * t).exp() + big_c * t * (-b * t).exp())
            .fold(0.0, f64::max);
        let fraction = crrc_peak_fraction(tau, &[lag]);
        assert!((fraction - peak * E).abs() < 1e-6, "{fraction} {}", peak * E);
        assert!(fraction < 0.99 && fraction > 0.97);
    }

    #[test]
    fn gm_id_from_current_density() {
        let table = Table::load(&cases("round").join("pfet_g5v0d10v5.csv")).unwrap();
        assert!((gm_id_at_density(&table, "tt", 0.5, 1e-6).unwrap() - 10.0).abs() < 1e-9);
        assert!((gm_id_at_density(&table, "tt", 0.5, 1.001e-6).unwrap() - 9.95).abs() < 1e-9);
        assert_eq!(gm_id_at_density(&table, "tt", 0.5, 1.002e-6), Some(9.9));
        assert_eq!(gm_id_at_density(&table, "tt", 0.5, 1.0021e-6), None);
        assert_eq!(gm_id_at_density(&table, "tt", 0.5, 0.9979e-6), None);
        assert_eq!(gm_id_at_density(&table, "tt", 2.0, 1e-6), None);
    }

    #[test]
    fn refuses_missing_and_garbled_tables() {
        let missing = cases("absent");
        let error = size_csa(&arguments(&missing, "50p")).unwrap_err();
        assert!(matches!(&error, Error::Argument { name, .. } if name == "--tables"), "{error}");
        let error = size_csa(&arguments(&cases("garbled"), "50p")).unwrap_err();
        assert!(matches!(error, Error::Data { line: Some(5), .. }), "{error}");
        assert!(error.to_string().contains("pfet_g5v0d10v5.csv:5: gm_s_um is not a number"), "{error}");
    }

    #[test]
    fn significant_digits() {
        assert_eq!(significant(2000.0), "2000");
        assert_eq!(significant(12.25), "12.25");
        assert_eq!(significant(0.93215), "0.9322");
        assert_eq!(significant(21616.4), "21616");
        assert_eq!(significant(0.0), "0");
    }
}
