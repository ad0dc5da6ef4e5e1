pub mod gds;
pub mod spice;

use std::fs;
use std::path::{Path, PathBuf};

use crate::cell::{Cell, Instance};
use crate::error::{Error, Result};
use crate::geom::Transform;

use gds::Layout;
use spice::Subcircuit;

fn with_extension(prefix: &Path, extension: &str) -> PathBuf {
    let mut name = prefix.as_os_str().to_owned();
    name.push(".");
    name.push(extension);
    PathBuf::from(name)
}

/// The cell that `PREFIX.gds` and `PREFIX.spice` hold, as our writers wrote them, named after
/// the prefix's last part. A missing or unreadable file, a file that is not ours, and two files
/// that disagree are refused as a bad value of `argument`.
pub fn cell(prefix: &Path, argument: &str) -> Result<Cell> {
    let value = prefix.display().to_string();
    let refuse = |reason: String| Error::argument(argument, &value, reason);
    let name = prefix.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    if name.is_empty() {
        return Err(refuse("give the prefix of a cell's files, such as build/mir114".into()));
    }
    let gds_path = with_extension(prefix, "gds");
    let spice_path = with_extension(prefix, "spice");
    let bytes = fs::read(&gds_path).map_err(|e| refuse(format!("can't read {}: {}", gds_path.display(), io_reason(&e))))?;
    let text = fs::read(&spice_path).map_err(|e| refuse(format!("can't read {}: {}", spice_path.display(), io_reason(&e))))?;
    let text = String::from_utf8(text).map_err(|_| refuse(format!("{} is not text", spice_path.display())))?;
    let layout = gds::read(&bytes).map_err(|why| refuse(format!("{}: {why}", gds_path.display())))?;
    let netlist = spice::read(&text).map_err(|why| refuse(format!("{}: {why}", spice_path.display())))?;
    if !netlist.iter().any(|s| s.name == name) {
        return Err(refuse(format!("{} has no subcircuit {name}", spice_path.display())));
    }
    if layout.top != name {
        return Err(refuse(format!("the top structure of {} is {}, not {name}", gds_path.display(), layout.top)));
    }
    build(&name, &layout, &netlist, &mut Vec::new()).map_err(|why| refuse(format!("the GDS and SPICE of {name} disagree: {why}")))
}

fn io_reason(error: &std::io::Error) -> String {
    match error.kind() {
        std::io::ErrorKind::NotFound => "no such file".into(),
        _ => error.to_string(),
    }
}

fn build(name: &str, layout: &Layout, netlist: &[Subcircuit], stack: &mut Vec<String>) -> std::result::Result<Cell, String> {
    if stack.iter().any(|s| s == name) {
        return Err(format!("{name} places itself"));
    }
    let structure = layout.structure(name).ok_or_else(|| format!("{name} is in the SPICE only"))?;
    let subcircuit = netlist.iter().find(|s| s.name == name).ok_or_else(|| format!("{name} is in the GDS only"))?;

    // ports and pins
    for port in &subcircuit.ports {
        if !structure.pins.iter().any(|p| &p.net == port) {
            return Err(format!("port {port} of {name} has no pin in the GDS"));
        }
    }
    if let Some(pin) = structure.pins.iter().find(|p| !subcircuit.ports.contains(&p.net)) {
        return Err(format!("pin {} of {name} in the GDS is no port in the SPICE", pin.net));
    }

    // instances, paired in the order written
    let mut names: Vec<&str> = subcircuit.calls.iter().map(|c| c.subcircuit.as_str()).chain(structure.references.iter().map(|(r, _)| r.as_str())).collect();
    names.sort_unstable();
    names.dedup();
    stack.push(name.to_string());
    let mut instances = Vec::new();
    for sub in names {
        let calls: Vec<_> = subcircuit.calls.iter().filter(|c| c.subcircuit == sub).collect();
        let places: Vec<_> = structure.references.iter().filter(|(r, _)| r == sub).collect();
        if calls.len() != places.len() {
            return Err(format!("{name} places {} of {sub} in the GDS and {} in the SPICE", places.len(), calls.len()));
        }
        let inner = build(sub, layout, netlist, stack)?;
        for (call, (_, at)) in calls.into_iter().zip(places) {
            if call.nets.len() != inner.ports.len() {
                return Err(format!("instance {} of {sub} in {name} has {} nets for {} ports", call.name, call.nets.len(), inner.ports.len()));
            }
            instances.push((call, Instance { name: call.name.clone(), cell: inner.clone(), transform: Transform::shift(at.x, at.y), connections: call.nets.clone() }));
        }
    }
    stack.pop();
    let order = |c: &spice::Call| subcircuit.calls.iter().position(|d| d == c).unwrap_or(usize::MAX);
    instances.sort_by_key(|(call, _)| order(call));

    Ok(Cell {
        name: name.to_string(),
        ports: subcircuit.ports.clone(),
        shapes: structure.shapes.clone(),
        pins: structure.pins.clone(),
        devices: subcircuit.devices.clone(),
        instances: instances.into_iter().map(|(_, i)| i).collect(),
    })
}
