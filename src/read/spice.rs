use crate::cell::Device;
use crate::geom::Point;

/// Kit devices carry this prefix in their model name.
pub const KIT_PREFIX: &str = "sky130_fd_pr__";

/// An instance of one of our own subcircuits.
#[derive(Clone, Debug, PartialEq)]
pub struct Call {
    pub name: String,
    pub nets: Vec<String>,
    pub subcircuit: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub calls: Vec<Call>,
}

/// The subcircuits of a netlist as our netlister writes it, with comments, `.subckt` and `.ends`,
/// one line per kit device (`xNAME nets... MODEL key=value...`) and one line per instance of
/// a subcircuit of the file (`xNAME nets... SUBCKT`). Anything else is refused with the reason.
pub fn read(text: &str) -> Result<Vec<Subcircuit>, String> {
    let lines: Vec<(usize, Vec<&str>)> = text
        .lines()
        .enumerate()
        .map(|(i, line)| (i + 1, line.split_whitespace().collect::<Vec<&str>>()))
        .filter(|(_, tokens)| !tokens.is_empty() && !tokens[0].starts_with('*'))
        .collect();
    let names: Vec<&str> = lines.iter().filter(|(_, t)| t[0].eq_ignore_ascii_case(".subckt") && t.len() > 1).map(|(_, t)| t[1]).collect();

    let mut out: Vec<Subcircuit> = Vec::new();
    let mut open: Option<Subcircuit> = None;
    for (number, tokens) in lines {
        let head = tokens[0].to_ascii_lowercase();
        let at = |what: &str| format!("line {number}: {what}");
        match head.as_str() {
            ".subckt" => {
                if open.is_some() {
                    return Err(at(".subckt inside another subcircuit"));
                }
                let Some(name) = tokens.get(1) else { return Err(at(".subckt without a name")) };
                if tokens[2..].iter().any(|t| t.contains('=')) {
                    return Err(at("a subcircuit with parameters"));
                }
                if out.iter().any(|s| s.name == *name) {
                    return Err(at(&format!("a second subcircuit {name}")));
                }
                open = Some(Subcircuit { name: name.to_string(), ports: tokens[2..].iter().map(|t| t.to_string()).collect(), devices: Vec::new(), calls: Vec::new() });
            }
            ".ends" => match open.take() {
                Some(s) => out.push(s),
                None => return Err(at(".ends outside a subcircuit")),
            },
            _ if head.starts_with('x') && head.len() > 1 => {
                let Some(current) = open.as_mut() else { return Err(at("an instance outside a subcircuit")) };
                let name = tokens[0][1..].to_string();
                let first_parameter = tokens.iter().position(|t| t.contains('=')).unwrap_or(tokens.len());
                let last = tokens[first_parameter - 1];
                if first_parameter == tokens.len() && names.contains(&last) {
                    if tokens[1..tokens.len() - 1].is_empty() {
                        return Err(at("an instance with no nets"));
                    }
                    current.calls.push(Call { name, nets: tokens[1..tokens.len() - 1].iter().map(|t| t.to_string()).collect(), subcircuit: last.to_string() });
                } else if last.starts_with(KIT_PREFIX) && first_parameter >= 3 {
                    let mut params = Vec::new();
                    for t in &tokens[first_parameter..] {
                        match t.split_once('=') {
                            Some((key, value)) if !key.is_empty() && !value.is_empty() => params.push((key.to_string(), value.to_string())),
                            _ => return Err(at(&format!("parameter {t} is not key=value"))),
                        }
                    }
                    current.devices.push(Device {
                        name,
                        model: last.to_string(),
                        terminals: tokens[1..first_parameter - 1].iter().map(|t| t.to_string()).collect(),
                        params,
                        at: Point::default(),
                        dummy: false,
                    });
                } else {
                    return Err(at(&format!("{last} is neither a kit device nor a subcircuit of the file")));
                }
            }
            _ => return Err(at(&format!("{} is not a line that our netlister writes", tokens[0]))),
        }
    }
    if let Some(s) = open {
        return Err(format!("subcircuit {} has no .ends", s.name));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn devices_and_calls_are_told_apart() {
        let text = "* t\n.subckt unit A B\nxm0 A B B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n.ends\n.subckt pair X Y\nxu0 X Y unit\nxu1 X Y unit\n.ends\n";
        let subs = read(text).unwrap();
        assert_eq!(subs.len(), 2);
        assert_eq!(subs[0].devices[0].terminals, ["A", "B", "B", "B"]);
        assert_eq!(subs[0].devices[0].params, [("w".to_string(), "2".to_string()), ("l".to_string(), "1".to_string())]);
        assert_eq!(subs[1].calls.len(), 2);
        assert_eq!(subs[1].calls[1], Call { name: "u1".into(), nets: vec!["X".into(), "Y".into()], subcircuit: "unit".into() });
    }

    #[test]
    fn lines_that_are_not_ours_are_refused() {
        for (text, expected) in [
            (".subckt a A\nm0 A A A A nmos\n.ends\n", "line 2"),
            (".subckt a A\nx0 A A nowhere\n.ends\n", "neither a kit device"),
            (".subckt a A\nx0 A A sky130_fd_pr__nfet_g5v0d10v5 w\n.ends\n", "neither a kit device"),
            (".subckt a A\n", "no .ends"),
            (".ends\n", "outside"),
            (".subckt a A p=1\n.ends\n", "parameters"),
            (".subckt a A\n.ends\n.subckt a A\n.ends\n", "second subcircuit"),
            (".include models.lib\n", "line 1"),
        ] {
            let e = read(text).unwrap_err();
            assert!(e.contains(expected), "{text:?}: {e}");
        }
    }
}
