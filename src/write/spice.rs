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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Device, Instance};
    use crate::geom::{Point, Transform};

    fn unit() -> Cell {
        let mut cell = Cell::new("unit");
        cell.ports = vec!["A".into(), "B".into()];
        cell.devices.push(Device {
            name: "m0".into(),
            model: "sky130_fd_pr__nfet_g5v0d10v5".into(),
            terminals: vec!["A".into(), "B".into(), "B".into(), "B".into()],
            params: vec![("w".into(), "2".into()), ("l".into(), "1".into())],
            at: Point::default(),
            dummy: false,
        });
        cell
    }

    #[test]
    fn own_subcircuits_are_repeated_never_multiplied() {
        let mut top = Cell::new("pair");
        top.ports = vec!["X".into(), "Y".into()];
        for k in 0..2 {
            top.instances.push(Instance {
                name: format!("u{k}"),
                cell: unit(),
                transform: Transform::shift(k * 1000, 0),
                connections: vec!["X".into(), "Y".into()],
            });
        }
        let text = netlist(&top);
        assert_eq!(text.matches(".subckt unit A B").count(), 1);
        assert!(text.contains("xu0 X Y unit\n") && text.contains("xu1 X Y unit\n"), "{text}");
        assert!(!text.contains("m="), "{text}");
        let unit_at = text.find(".subckt unit").unwrap();
        let pair_at = text.find(".subckt pair").unwrap();
        assert!(unit_at < pair_at, "a subcircuit is written before its first use");
    }

    #[test]
    fn every_finger_is_one_line() {
        let mut cell = unit();
        cell.devices.push(cell.devices[0].clone());
        cell.devices[1].name = "m1".into();
        let text = netlist(&cell);
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with('x')).collect();
        assert_eq!(lines, ["xm0 A B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1", "xm1 A B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1"]);
    }
}
