use std::fmt::Write;

use crate::cell::Cell;
use crate::geom::Nm;

/// The cell as one subcircuit, after the subcircuits of its instances. Every kit device is
/// one line, one finger; an instance of our own is repeated, never given `m=`.
pub fn netlist(cell: &Cell) -> String {
    let mut out = format!("* {} from wacstriptile {}\n", cell.name, env!("CARGO_PKG_VERSION"));
    let mut written = Vec::new();
    subcircuits(cell, &mut out, &mut written);
    out
}

fn subcircuits(cell: &Cell, out: &mut String, written: &mut Vec<String>) {
    for inst in &cell.instances {
        if !written.contains(&inst.cell.name) {
            subcircuits(&inst.cell, out, written);
        }
    }
    written.push(cell.name.clone());
    let _ = writeln!(out, ".subckt {} {}", cell.name, cell.ports.join(" "));
    for device in &cell.devices {
        let params: Vec<String> = device.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        let _ = writeln!(out, "x{} {} {} {}", device.name, device.terminals.join(" "), device.model, params.join(" "));
    }
    for inst in &cell.instances {
        let _ = writeln!(out, "x{} {} {}", inst.name, inst.connections.join(" "), inst.cell.name);
    }
    let _ = writeln!(out, ".ends");
}

/// A bench view of a MOS array under a linear threshold gradient along x: each active
/// finger's gate is fed through a source of `step` volts per `pitch` of distance from the
/// array's centre, so that a finger right of centre sees a higher threshold.
pub fn gradient_view(cell: &Cell, pitch: Nm) -> String {
    let active: Vec<_> = cell.devices.iter().filter(|d| !d.dummy).collect();
    let low = active.iter().map(|d| d.at.x).min().unwrap_or(0);
    let high = active.iter().map(|d| d.at.x).max().unwrap_or(0);
    let centre = (low + high) as f64 / 2.0;
    let mut out = format!("* {}_gradient: bench view of {} from wacstriptile {}, not a cell\n", cell.name, cell.name, env!("CARGO_PKG_VERSION"));
    let _ = writeln!(out, ".subckt {}_gradient {} step=1m", cell.name, cell.ports.join(" "));
    for device in &cell.devices {
        let params: Vec<String> = device.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        let mut terminals = device.terminals.clone();
        if !device.dummy {
            let offset = (device.at.x as f64 - centre) / pitch as f64;
            let gate = format!("{}_gate", device.name);
            let _ = writeln!(out, "v{}_shift {} {} {{step*{:.6}}}", device.name, terminals[1], gate, offset);
            terminals[1] = gate;
        }
        let _ = writeln!(out, "x{} {} {} {}", device.name, terminals.join(" "), device.model, params.join(" "));
    }
    let _ = writeln!(out, ".ends");
    out
}
