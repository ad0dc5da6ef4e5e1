use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::atomic::{AtomicUsize, Ordering};

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use lef21::{LefGeometry, LefLibrary, LefMacro, LefPin, LefShape};
use serde_json::{Map, Value};

/// The mir114 call's settings.
pub const MIR114: [(&str, &str); 6] = [
    ("--dev", "nfet_g5v0d10v5"),
    ("--ratio", "1:1:4"),
    ("--w", "4"),
    ("--l", "1"),
    ("--pattern", "ABBA"),
    ("--dummies", "1"),
];

/// Values changed from a call's settings, with the argument the refusal must name and what it
/// must allow.
pub type BadCase = (&'static [(&'static str, &'static str)], &'static str, &'static str);

static SCRATCH_COUNT: AtomicUsize = AtomicUsize::new(0);

/// A folder of its own under the system's temporary folder, removed when dropped.
pub struct Scratch(pub PathBuf);

impl Scratch {
    pub fn new(tag: &str) -> Scratch {
        let count = SCRATCH_COUNT.fetch_add(1, Ordering::SeqCst);
        let path = std::env::temp_dir().join(format!("wacstriptile-{tag}-{}-{count}", std::process::id()));
        if path.exists() {
            fs::remove_dir_all(&path).unwrap();
        }
        fs::create_dir_all(&path).unwrap();
        Scratch(path)
    }

    pub fn join(&self, part: &str) -> PathBuf {
        self.0.join(part)
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.0);
    }
}

pub fn text(path: &Path) -> String {
    path.display().to_string()
}

pub fn with_extension(prefix: &Path, extension: &str) -> PathBuf {
    let mut name = prefix.as_os_str().to_owned();
    name.push(".");
    name.push(extension);
    PathBuf::from(name)
}

/// The command with `args`, run in `dir` where one is given.
pub fn run<S: AsRef<OsStr>>(args: &[S], dir: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wacstriptile"));
    command.args(args);
    if let Some(dir) = dir {
        command.current_dir(dir);
    }
    command.output().expect("the command starts")
}

/// The command `prim PRIMITIVE` with the given settings, some of them changed or added, then
/// the given switches, run in `dir` where one is given.
pub fn prim(primitive: &str, settings: &[(&str, &str)], changes: &[(&str, &str)], switches: &[&str], dir: Option<&Path>) -> Output {
    let mut args: Vec<String> = vec!["prim".into(), primitive.into()];
    for (flag, value) in settings {
        let value = changes.iter().find(|(f, _)| f == flag).map_or(*value, |(_, v)| *v);
        args.extend([flag.to_string(), value.to_string()]);
    }
    for (flag, value) in changes.iter().filter(|(f, _)| !settings.iter().any(|(s, _)| s == f)) {
        args.extend([flag.to_string(), value.to_string()]);
    }
    args.extend(switches.iter().map(|s| s.to_string()));
    run(&args, dir)
}

/// Draw a mirror with mir114's settings, some changed or added, into `dir/name`; the prefix
/// and the printed summary, which must name the cell `name`.
pub fn mirror_into(dir: &Path, name: &str, changes: &[(&str, &str)], switches: &[&str]) -> (PathBuf, Summary) {
    let prefix = dir.join(name);
    let output = text(&prefix);
    let mut changes = changes.to_vec();
    changes.push(("-o", &output));
    let summary = summary_of(&prim("mirror", &MIR114, &changes, switches, None));
    assert_eq!(summary.cell, name);
    (prefix, summary)
}

pub fn stdout(output: &Output) -> String {
    String::from_utf8(output.stdout.clone()).expect("stdout is UTF-8")
}

pub fn stderr(output: &Output) -> String {
    String::from_utf8(output.stderr.clone()).expect("stderr is UTF-8")
}

/// The one line printed by a run that succeeded.
pub fn succeeded(output: &Output) -> String {
    assert!(output.status.success(), "exit {:?}, stderr {}", output.status.code(), stderr(output));
    let out = stdout(output);
    assert_eq!(out.lines().count(), 1, "one line on stdout: {out:?}");
    out.trim_end().to_string()
}

/// A refusal exits with 2, prints one line on stderr that names the argument and says what is
/// allowed, and prints nothing on stdout; otherwise what it got wrong.
pub fn refused(output: &Output, argument: &str, allowed: &str) -> Result<(), String> {
    let message = stderr(output);
    let line = message.lines().next().unwrap_or_default();
    let mut wrong = Vec::new();
    if output.status.code() != Some(2) {
        wrong.push(format!("exit {:?}, want 2", output.status.code()));
    }
    if message.lines().count() != 1 {
        wrong.push(format!("stderr has {} lines: {message:?}", message.lines().count()));
    }
    if !line.starts_with(&format!("error: {argument} ")) {
        wrong.push(format!("stderr does not name {argument}: {line:?}"));
    }
    if !line.contains(allowed) {
        wrong.push(format!("stderr does not say {allowed:?}: {line:?}"));
    }
    if !output.stdout.is_empty() {
        wrong.push(format!("stdout {:?}", String::from_utf8_lossy(&output.stdout)));
    }
    if wrong.is_empty() {
        Ok(())
    } else {
        Err(wrong.join("; "))
    }
}

/// Names in a folder and its subfolders, sorted, a subfolder's own name among them; none where
/// the folder is absent.
pub fn entries(dir: &Path) -> Vec<String> {
    let Ok(read) = fs::read_dir(dir) else { return Vec::new() };
    let mut names = Vec::new();
    for entry in read {
        let entry = entry.unwrap();
        let name = entry.file_name().to_string_lossy().to_string();
        if entry.path().is_dir() {
            names.extend(entries(&entry.path()).into_iter().map(|inner| format!("{name}/{inner}")));
        }
        names.push(name);
    }
    names.sort();
    names
}

pub fn number(text: &str) -> f64 {
    text.parse().unwrap_or_else(|_| panic!("not a number: {text:?}"))
}

/// A length in um as text, in nm.
pub fn nm(text: &str) -> i64 {
    (number(text) * 1000.0).round() as i64
}

/// The printed line's figures as printed.
#[derive(Debug)]
pub struct Summary {
    pub cell: String,
    pub width: String,
    pub height: String,
    pub area: String,
    pub devices: usize,
}

impl Summary {
    pub fn width_nm(&self) -> i64 {
        nm(&self.width)
    }

    pub fn height_nm(&self) -> i64 {
        nm(&self.height)
    }

    pub fn area_um2(&self) -> f64 {
        number(&self.area)
    }
}

fn decimals(number: &str) -> Option<usize> {
    number.parse::<f64>().ok()?;
    number.split_once('.').map(|(_, fraction)| fraction.len())
}

/// The printed line `NAME width W um height H um area A um2 devices N`; anything else is None.
pub fn parse_summary(line: &str) -> Option<Summary> {
    let tokens: Vec<&str> = line.split(' ').collect();
    let [cell, "width", width, "um", "height", height, "um", "area", area, "um2", "devices", devices] = tokens.as_slice() else {
        return None;
    };
    if decimals(width)? != 3 || decimals(height)? != 3 || decimals(area)? != 2 {
        return None;
    }
    Some(Summary {
        cell: cell.to_string(),
        width: width.to_string(),
        height: height.to_string(),
        area: area.to_string(),
        devices: devices.parse().ok()?,
    })
}

pub fn summary(line: &str) -> Summary {
    parse_summary(line).unwrap_or_else(|| panic!("summary line not understood: {line:?}"))
}

pub fn summary_of(output: &Output) -> Summary {
    summary(&succeeded(output))
}

/// The `--json` summary, which must be one object with the summary line's five keys.
pub fn json_object(printed: &str) -> Map<String, Value> {
    let value: Value = serde_json::from_str(printed).unwrap_or_else(|e| panic!("not JSON: {e}: {printed:?}"));
    let Value::Object(object) = value else { panic!("not one object: {printed}") };
    let mut keys: Vec<&str> = object.keys().map(String::as_str).collect();
    keys.sort();
    assert_eq!(keys, ["area_um2", "cell", "devices", "height_um", "width_um"]);
    object
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }
}

pub fn gds_of(prefix: &Path) -> GdsLibrary {
    GdsLibrary::load(with_extension(prefix, "gds")).expect("the GDS reads back")
}

/// A closed boundary of four corners on axis-parallel edges; anything else fails.
pub fn gds_rect(points: &[GdsPoint]) -> Rect {
    assert_eq!(points.len(), 5, "a rectangle closes on its fifth point: {points:?}");
    assert_eq!(points[0], points[4], "{points:?}");
    for pair in points.windows(2) {
        assert!(pair[0].x == pair[1].x || pair[0].y == pair[1].y, "an edge is not axis-parallel: {points:?}");
    }
    let xs = points.iter().map(|p| p.x as i64);
    let ys = points.iter().map(|p| p.y as i64);
    let rect = Rect { x0: xs.clone().min().unwrap(), y0: ys.clone().min().unwrap(), x1: xs.max().unwrap(), y1: ys.max().unwrap() };
    assert!(rect.x0 < rect.x1 && rect.y0 < rect.y1, "an empty rectangle: {points:?}");
    rect
}

pub fn structure<'a>(lib: &'a GdsLibrary, name: &str) -> &'a GdsStruct {
    lib.structs.iter().find(|s| s.name == name).unwrap_or_else(|| panic!("no structure {name}"))
}

/// Names of the structures that a structure places, once for each placement.
pub fn referenced(lib: &GdsLibrary) -> Vec<String> {
    let mut names = Vec::new();
    for s in &lib.structs {
        for elem in &s.elems {
            match elem {
                GdsElement::GdsStructRef(r) => names.push(r.name.clone()),
                GdsElement::GdsArrayRef(r) => names.push(r.name.clone()),
                _ => {}
            }
        }
    }
    names
}

/// Names of the structures that no structure places.
pub fn top_names(lib: &GdsLibrary) -> Vec<&str> {
    let referenced = referenced(lib);
    lib.structs.iter().map(|s| s.name.as_str()).filter(|n| !referenced.iter().any(|r| r == n)).collect()
}

/// Rectangles of one layer and datatype in a structure.
pub fn layer_rects(top: &GdsStruct, layer: i16, datatype: i16) -> Vec<Rect> {
    top.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (layer, datatype) => Some(gds_rect(&b.xy)),
            _ => None,
        })
        .collect()
}

/// Every text of a structure as text and position; each must be on `layer`'s label datatype 5.
pub fn labels_on(top: &GdsStruct, layer: i16) -> Vec<(String, i64, i64)> {
    let mut labels = Vec::new();
    for elem in &top.elems {
        if let GdsElement::GdsTextElem(t) = elem {
            assert_eq!((t.layer, t.texttype), (layer, 5), "label {} is not on {layer}/5", t.string);
            labels.push((t.string.clone(), t.xy.x as i64, t.xy.y as i64));
        }
    }
    labels
}

/// The pin under the label `name` at (x, y): a rectangle on `layer`/16 that holds the point and
/// lies on drawn metal, `layer`/20.
pub fn pin_under(top: &GdsStruct, layer: i16, name: &str, x: i64, y: i64) -> Rect {
    let pin = layer_rects(top, layer, 16)
        .into_iter()
        .find(|p| p.contains_point(x, y))
        .unwrap_or_else(|| panic!("label {name} at ({x}, {y}) is in no {layer}/16 pin"));
    assert!(layer_rects(top, layer, 20).iter().any(|d| d.contains(&pin)), "pin of {name} {pin:?} is not drawn on {layer}/20");
    pin
}

/// The one macro of a LEF file, named alone on its MACRO line and of the given size in nm.
pub fn lef_macro(path: &Path, name: &str, width: i64, height: i64) -> LefMacro {
    // lef21 writes `MACRO name ;`, which the writer mends
    let raw = fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let macro_lines: Vec<&str> = raw.lines().map(str::trim).filter(|l| l.starts_with("MACRO")).collect();
    assert_eq!(macro_lines, [format!("MACRO {name}")]);

    let lib = LefLibrary::open(path).unwrap_or_else(|e| panic!("{}: {e:?}", path.display()));
    assert_eq!(lib.macros.len(), 1);
    let cell = lib.macros.into_iter().next().unwrap();
    assert_eq!(cell.name, name);
    let (w, h) = cell.size.expect("SIZE is given");
    assert_eq!((nm(&w.to_string()), nm(&h.to_string())), (width, height));
    cell
}

/// A LEF pin's layers, each with its rectangles in nm; any other shape fails.
pub fn pin_layers(pin: &LefPin) -> Vec<(String, Vec<Rect>)> {
    let mut layers = Vec::new();
    for layer in pin.ports.iter().flat_map(|p| &p.layers) {
        let mut rects = Vec::new();
        for geometry in &layer.geometries {
            let LefGeometry::Shape(LefShape::Rect(a, b)) = geometry else {
                panic!("pin {} has a shape other than a rectangle: {geometry:?}", pin.name);
            };
            rects.push(Rect { x0: nm(&a.x.to_string()), y0: nm(&a.y.to_string()), x1: nm(&b.x.to_string()), y1: nm(&b.y.to_string()) });
        }
        layers.push((layer.layer_name.clone(), rects));
    }
    layers
}

/// A pin's rectangle is not empty and lies inside the cell's `width` by `height` nm.
pub fn assert_within(pin: &str, rect: &Rect, width: i64, height: i64) {
    let Rect { x0, y0, x1, y1 } = *rect;
    assert!(0 <= x0 && x0 < x1 && x1 <= width, "pin {pin} x {x0}..{x1}");
    assert!(0 <= y0 && y0 < y1 && y1 <= height, "pin {pin} y {y0}..{y1}");
}
