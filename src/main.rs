use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use wacstriptile::block::csa;
use wacstriptile::cell::Cell;
use wacstriptile::geom::um;
use wacstriptile::prim::carray::{self, CarrayParams};
use wacstriptile::prim::mirror::{self, MirrorParams};
use wacstriptile::prim::rarray::{self, RarrayParams};
use wacstriptile::prim::ring::{self, RingKind};
use wacstriptile::sizing::{self, CsaArguments};
use wacstriptile::tech::{CapKind, MosKind, ResKind, Rules};
use wacstriptile::tile::Pattern;
use wacstriptile::write::{self, gds, lef, spice};
use wacstriptile::{measure, read, value, Error, Result};

#[derive(Parser)]
#[command(name = "wacstriptile", version, about = "SKY130 layout primitives and a cathode-strip readout front end")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw a primitive and write its SPICE, GDS and LEF.
    #[command(subcommand)]
    Prim(Prim),
    /// Read an ngspice raw file and print pulse figures as name = value lines.
    #[command(subcommand)]
    Measure(Measure),
    /// Size a block of the channel from the device tables.
    #[command(subcommand)]
    Size(Size),
    /// Build a block of the channel from the primitives and write its views.
    #[command(subcommand)]
    Block(Block),
}

#[derive(Subcommand)]
enum Block {
    /// The channel: preamplifier, pole-zero, CR-RC shaper and output stage, sized by `size csa`.
    Csa(BlockCsaArgs),
}

#[derive(Args)]
struct BlockCsaArgs {
    #[command(flatten)]
    channel: ChannelArgs,
    /// Prefix of the files written; the cell is always named csa.
    #[arg(short = 'o', long = "output", default_value = "build/csa")]
    prefix: PathBuf,
    /// Also write the bench view that adds the poly resistors' thermal noise to this file.
    #[arg(long)]
    noise_view: Option<PathBuf>,
    /// Print the summary as one JSON object.
    #[arg(long)]
    json: bool,
}

#[derive(Subcommand)]
enum Measure {
    /// Baseline, peak, gain, peaking time, FW1%M and excursion of one pulse.
    #[command(long_about = measure::PULSE_HELP)]
    Pulse(PulseArgs),
    /// Gain and integral nonlinearity over the charges 0, 36 ... 360 fC.
    #[command(long_about = measure::LIN_HELP)]
    Lin(LinArgs),
}

#[derive(Args)]
struct PulseArgs {
    /// The ngspice raw file, binary or ascii.
    raw: PathBuf,
    /// The node as the raw file names it, such as out or v(out).
    #[arg(long)]
    node: String,
    /// The injected charge in fC, or with a suffix in coulombs (144 or 144f); its sign is kept.
    #[arg(long, allow_hyphen_values = true)]
    charge: String,
    /// Injection time, the test step's midpoint, in us or with a suffix in seconds (1 or 1u).
    #[arg(long, default_value = "0", allow_hyphen_values = true)]
    t0: String,
    /// Rise time of the test step; the baseline is read before the step begins.
    #[arg(long, default_value = "1n", allow_hyphen_values = true)]
    rise: String,
}

#[derive(Args)]
struct LinArgs {
    /// The ngspice raw file, binary or ascii.
    raw: PathBuf,
    /// The node as the raw file names it, such as out or v(out).
    #[arg(long)]
    node: String,
    /// Time between injections in one record, in us or with a suffix in seconds (25 or 25u).
    #[arg(long, requires = "first", allow_hyphen_values = true)]
    spacing: Option<String>,
    /// Time of the 0 fC injection in one record, in us or with a suffix in seconds.
    #[arg(long, requires = "spacing", allow_hyphen_values = true)]
    first: Option<String>,
    /// Injection time in each of eleven plots, in us or with a suffix in seconds.
    #[arg(long, default_value = "0", conflicts_with = "spacing", allow_hyphen_values = true)]
    t0: String,
    /// Rise time of the test step; each baseline is read before its step begins.
    #[arg(long, default_value = "1n", allow_hyphen_values = true)]
    rise: String,
}

#[derive(Subcommand)]
enum Size {
    /// The charge amplifier, pole-zero and CR-RC shaper, with the ENC estimate.
    Csa(CsaArgs),
}

/// The request that `size csa` and `block csa` share.
#[derive(Args)]
struct ChannelArgs {
    /// Detector capacitance in F (SPICE suffixes allowed), such as 50p.
    #[arg(long, allow_hyphen_values = true)]
    cdet: String,
    /// Peaking time in s, the centre of the window 0.75 tp to 1.25 tp, such as 100n.
    #[arg(long, allow_hyphen_values = true)]
    tp: String,
    /// Drain current of the input device in A, such as 2m.
    #[arg(long, allow_hyphen_values = true)]
    ibias: String,
    /// Folder of the device tables and passives.csv.
    #[arg(long, default_value = sizing::DEFAULT_TABLES)]
    tables: PathBuf,
    /// Input finger count, 100 to 300; without it the count of least ENC is chosen.
    #[arg(long, allow_hyphen_values = true)]
    fingers: Option<String>,
}

impl ChannelArgs {
    fn arguments<'a>(&'a self, dev: &'a str, l: &'a str, corner: &'a str) -> CsaArguments<'a> {
        CsaArguments {
            cdet: &self.cdet,
            tp: &self.tp,
            ibias: &self.ibias,
            dev,
            l,
            corner,
            tables: &self.tables,
            fingers: self.fingers.as_deref(),
        }
    }
}

#[derive(Args)]
struct CsaArgs {
    #[command(flatten)]
    channel: ChannelArgs,
    /// Input device: pfet_g5v0d10v5 or nfet_g5v0d10v5.
    #[arg(long, default_value = sizing::DEFAULT_DEVICE)]
    dev: String,
    /// Gate length of the input device in um (SPICE suffixes allowed).
    #[arg(long, default_value = sizing::DEFAULT_L, allow_hyphen_values = true)]
    l: String,
    /// Corner at which the width is chosen and the ENC estimated: tt, ss or ff.
    #[arg(long, default_value = sizing::DEFAULT_CORNER)]
    corner: String,
    /// Print the figures as one JSON object.
    #[arg(long)]
    json: bool,
}

#[derive(Subcommand)]
enum Prim {
    /// A current mirror of thick-oxide MOS units in one row.
    Mirror(MirrorArgs),
    /// A capacitor array of MIM plates in parallel.
    Carray(CarrayArgs),
    /// Two resistors of precision poly stripes interleaved in one row.
    Rarray(RarrayArgs),
    /// A closed guard ring round a cell of ours, read from its GDS and SPICE.
    Ring(RingArgs),
}

#[derive(Args)]
struct RingArgs {
    /// Kind of ring: ptap, ntap or dnwell.
    #[arg(long)]
    kind: String,
    /// Prefix of the inner cell's files, which reads PREFIX.gds and PREFIX.spice.
    #[arg(long)]
    around: PathBuf,
    #[command(flatten)]
    output: Output,
}

#[derive(Args)]
struct MirrorArgs {
    /// Device kind: nfet_g5v0d10v5 or pfet_g5v0d10v5.
    #[arg(long, default_value = "nfet_g5v0d10v5")]
    dev: String,
    /// Unit counts of the devices, the first diode-connected, such as 1:1:4.
    #[arg(long, default_value = "1:1")]
    ratio: String,
    /// Width of one unit in um (SPICE suffixes allowed).
    #[arg(long, default_value = "4")]
    w: String,
    /// Gate length in um (SPICE suffixes allowed).
    #[arg(long, default_value = "1")]
    l: String,
    /// ABBA (common centroid), ABAB (interdigitated), or one letter per finger.
    #[arg(long, default_value = "ABBA")]
    pattern: String,
    /// Dummy fingers at each row end.
    #[arg(long, default_value = "1")]
    dummies: String,
    /// Leave the first device's gate apart from its drain, as port G.
    #[arg(long)]
    no_diode: bool,
    /// Keep every unit one finger, never split into fingers of half width.
    #[arg(long)]
    whole_units: bool,
    /// Also write the bench view under a linear threshold gradient to this file.
    #[arg(long)]
    gradient_view: Option<PathBuf>,
    #[command(flatten)]
    output: Output,
}

#[derive(Args)]
struct CarrayArgs {
    /// Device kind: cap_mim_m3_1.
    #[arg(long, default_value = "cap_mim_m3_1")]
    dev: String,
    /// Number of unit plates, all in parallel.
    #[arg(long, default_value = "4")]
    units: String,
    /// Plate width in um (SPICE suffixes allowed).
    #[arg(long, default_value = "5")]
    w: String,
    /// Plate length in um (SPICE suffixes allowed).
    #[arg(long, default_value = "5")]
    l: String,
    #[command(flatten)]
    output: Output,
}

#[derive(Args)]
struct RarrayArgs {
    /// Device kind: res_xhigh_po.
    #[arg(long, default_value = "res_xhigh_po")]
    dev: String,
    /// Poly width of a stripe in um, one of the kit's model widths 0.35, 0.69, 1.41, 2.85, 5.73.
    #[arg(long, default_value = "0.35")]
    w: String,
    /// Body length of a stripe in um (SPICE suffixes allowed).
    #[arg(long, default_value = "10")]
    l: String,
    /// Unit stripes of A and B together, dummies aside.
    #[arg(long, default_value = "12")]
    units: String,
    /// AB (A and B alternating as evenly as the split allows), or one letter A or B per stripe.
    #[arg(long, default_value = "AB")]
    interleave: String,
    /// Stripes of A and of B, such as 8:4; an equal split by default.
    #[arg(long)]
    ratio: Option<String>,
    /// Dummy stripes at each end, tied to SUB.
    #[arg(long, default_value = "1")]
    dummies: String,
    #[command(flatten)]
    output: Output,
}

#[derive(Args)]
struct Output {
    /// Prefix of the three files written; the cell takes its last part as its name.
    #[arg(short = 'o', long = "output")]
    prefix: Option<PathBuf>,
    /// Print the summary as one JSON object.
    #[arg(long)]
    json: bool,
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(e) if !e.use_stderr() => {
            let _ = e.print();
            return ExitCode::SUCCESS;
        }
        Err(e) => {
            let text = e.to_string();
            eprintln!("{}", text.lines().next().unwrap_or("error: bad arguments"));
            return ExitCode::from(2);
        }
    };
    match run(cli) {
        Ok(line) => {
            println!("{line}");
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("error: {e}");
            ExitCode::from(e.exit_code() as u8)
        }
    }
}

fn run(cli: Cli) -> Result<String> {
    let rules = Rules::SKY130;
    match cli.command {
        Command::Size(Size::Csa(args)) => {
            let arguments = args.channel.arguments(&args.dev, &args.l, &args.corner);
            Ok(sizing::size_csa(&arguments)?.report(args.json))
        }
        Command::Block(Block::Csa(args)) => {
            let arguments = args.channel.arguments(sizing::DEFAULT_DEVICE, sizing::DEFAULT_L, sizing::DEFAULT_CORNER);
            let built = csa::build(&arguments, &rules)?;
            let mut files = vec![(with_extension(&args.prefix, "spice"), spice::netlist(&built.cell).into_bytes())];
            if let Some(path) = &args.noise_view {
                files.push((path.clone(), csa::noise_view(&built).into_bytes()));
            }
            write::write_all(&files)?;
            Ok(csa::summary(&built, &files[0].0, args.json))
        }
        Command::Prim(Prim::Mirror(args)) => {
            let ratio = value::ratio("--ratio", &args.ratio)?;
            let kind = device_kind(&args.dev, MosKind::from_name, &MosKind::ALL, MosKind::short_name)?;
            let width = value::length_nm("--w", &args.w)?;
            let length = value::length_nm("--l", &args.l)?;
            let pattern = Pattern::parse(&args.pattern).ok_or_else(|| {
                Error::argument("--pattern", &args.pattern, "allowed ABBA, ABAB, or one capital letter per finger, A for the first device")
            })?;
            let dummies = value::count("--dummies", &args.dummies)?;
            let default_name = format!("mirror_{}_{}", kind.short_name(), args.ratio.replace(':', "_"));
            let (prefix, name) = output_prefix(args.output.prefix.as_deref(), &default_name)?;
            let params = MirrorParams { name, kind, ratio, width, length, pattern, dummies, diode: !args.no_diode, whole_units: args.whole_units };
            let built = mirror::draw(&params, &rules)?;
            // a PMOS body is its n-well, tied to the supply, so it is no ground pin
            let ground: &[&str] = if kind.is_pmos() { &[] } else { &["B"] };
            let mut files = views(&built.cell, &prefix, ground)?;
            if let Some(path) = &args.gradient_view {
                files.push((path.clone(), spice::gradient_view(&built.cell, built.pitch).into_bytes()));
            }
            write::write_all(&files)?;
            Ok(summary(&built.cell, args.output.json))
        }
        Command::Prim(Prim::Carray(args)) => {
            let kind = device_kind(&args.dev, CapKind::from_name, &CapKind::ALL, CapKind::short_name)?;
            let units = value::count("--units", &args.units)?;
            let width = value::length_nm("--w", &args.w)?;
            let length = value::length_nm("--l", &args.l)?;
            let default_name = format!("carray_{}_{units}", kind.tag());
            let (prefix, name) = output_prefix(args.output.prefix.as_deref(), &default_name)?;
            let params = CarrayParams { name, kind, units, width, length };
            let built = carray::draw(&params, &rules)?;
            write::write_all(&views(&built.cell, &prefix, &[])?)?;
            Ok(summary(&built.cell, args.output.json))
        }
        Command::Prim(Prim::Rarray(args)) => {
            let kind = device_kind(&args.dev, ResKind::from_name, &ResKind::ALL, ResKind::short_name)?;
            let width = value::length_nm("--w", &args.w)?;
            let length = value::length_nm("--l", &args.l)?;
            let units = value::count("--units", &args.units)?;
            let dummies = value::count("--dummies", &args.dummies)?;
            let order = rarray::plan_order(units, &args.interleave, args.ratio.as_deref())?;
            let default_name = rarray::default_name(kind, &args.interleave, &order);
            let (prefix, name) = output_prefix(args.output.prefix.as_deref(), &default_name)?;
            let params = RarrayParams { name, kind, width, length, order, dummies };
            let built = rarray::draw(&params, &rules)?;
            write::write_all(&views(&built.cell, &prefix, &[rarray::SUBSTRATE])?)?;
            Ok(summary(&built.cell, args.output.json))
        }
        Command::Prim(Prim::Ring(args)) => {
            let kind = RingKind::from_name(&args.kind).ok_or_else(|| {
                let allowed: Vec<&str> = RingKind::ALL.iter().map(|k| k.name()).collect();
                Error::argument("--kind", &args.kind, format!("unknown kind of ring; allowed {}", allowed.join(", ")))
            })?;
            let inner = read::cell(&args.around, "--around")?;
            let (prefix, name) = output_prefix(args.output.prefix.as_deref(), &format!("{}_ring", inner.name))?;
            if let Some(taken) = cell_names(&inner).into_iter().find(|n| *n == name) {
                return Err(Error::argument("-o", &prefix.display().to_string(), format!("the inner cell already holds a cell named {taken}; give the ring another name")));
            }
            let around = args.around.display().to_string();
            let mut cell = ring::draw(inner, kind, &rules).map_err(|e| match e {
                Error::Argument { name, reason, .. } if name == "--around" => Error::argument(&name, &around, reason),
                other => other,
            })?;
            cell.name = name;
            let ground = ring::substrate_ports(&cell);
            let ground: Vec<&str> = ground.iter().map(String::as_str).collect();
            write::write_all(&views(&cell, &prefix, &ground)?)?;
            Ok(summary(&cell, args.output.json))
        }
        Command::Measure(Measure::Pulse(args)) => figures(measure::pulse(&args.raw, &args.node, &args.charge, &args.t0, &args.rise)?),
        Command::Measure(Measure::Lin(args)) => {
            figures(measure::lin(&args.raw, &args.node, args.spacing.as_deref(), args.first.as_deref(), &args.t0, &args.rise)?)
        }
    }
}

/// The figures as lines; where one is missing, the others are printed here and the run fails.
fn figures(report: measure::Report) -> Result<String> {
    let text = report.text();
    match report.failure {
        None => Ok(text),
        Some(failure) => {
            println!("{text}");
            Err(failure)
        }
    }
}

/// The device kind that `--dev` names; the refusal lists the kinds allowed.
fn device_kind<K: Copy>(given: &str, from_name: fn(&str) -> Option<K>, all: &[K], short_name: fn(K) -> &'static str) -> Result<K> {
    from_name(given).ok_or_else(|| {
        let allowed: Vec<&str> = all.iter().map(|k| short_name(*k)).collect();
        Error::argument("--dev", given, format!("unknown device; allowed {}", allowed.join(", ")))
    })
}

/// Names of the cell and every cell under it.
fn cell_names(cell: &Cell) -> Vec<String> {
    let mut names = vec![cell.name.clone()];
    for inst in &cell.instances {
        names.extend(cell_names(&inst.cell));
    }
    names
}

/// The prefix and the cell name, its last part, which must be a legal cell name.
fn output_prefix(given: Option<&Path>, default_name: &str) -> Result<(PathBuf, String)> {
    let prefix = given.map(Path::to_path_buf).unwrap_or_else(|| Path::new("build").join(default_name));
    let text = prefix.to_string_lossy();
    let name = if text.ends_with(std::path::MAIN_SEPARATOR) || text.ends_with('/') {
        String::new()
    } else {
        prefix.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default()
    };
    let legal = name.starts_with(|c: char| c.is_ascii_alphabetic()) && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !legal {
        return Err(Error::argument("-o", &prefix.display().to_string(), "give a file prefix whose last part names the cell: a letter, then letters, digits or _"));
    }
    Ok((prefix, name))
}

fn with_extension(prefix: &Path, extension: &str) -> PathBuf {
    let mut name = prefix.as_os_str().to_owned();
    name.push(".");
    name.push(extension);
    PathBuf::from(name)
}

fn views(cell: &Cell, prefix: &Path, ground: &[&str]) -> Result<Vec<(PathBuf, Vec<u8>)>> {
    Ok(vec![
        (with_extension(prefix, "spice"), spice::netlist(cell).into_bytes()),
        (with_extension(prefix, "gds"), gds::to_bytes(cell)?),
        (with_extension(prefix, "lef"), lef::to_string(cell, ground)?.into_bytes()),
    ])
}

fn summary(cell: &Cell, json: bool) -> String {
    let (w, h) = (cell.width(), cell.height());
    let area = um(w) * um(h);
    if json {
        serde_json::json!({
            "cell": cell.name,
            "width_um": um(w),
            "height_um": um(h),
            "area_um2": (area * 1e4).round() / 1e4,
            "devices": cell.device_count(),
        })
        .to_string()
    } else {
        format!("{} width {:.3} um height {:.3} um area {:.2} um2 devices {}", cell.name, um(w), um(h), area, cell.device_count())
    }
}
