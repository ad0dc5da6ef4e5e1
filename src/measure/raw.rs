use std::fs;
use std::path::Path;

use crate::error::{Error, Result};

/// One vector of a plot as the raw file names it, such as `v(out)` of type `voltage`.
#[derive(Clone, Debug, PartialEq)]
pub struct Variable {
    pub name: String,
    pub kind: String,
}

/// One plot of a raw file. A complex plot keeps the real parts of its values.
#[derive(Clone, Debug)]
pub struct Plot {
    pub name: String,
    pub complex: bool,
    pub variables: Vec<Variable>,
    columns: Vec<Vec<f64>>,
}

impl Plot {
    pub fn points(&self) -> usize {
        self.columns.first().map_or(0, Vec::len)
    }

    /// A real plot whose scale, its first vector, is time: a transient.
    pub fn has_time_scale(&self) -> bool {
        !self.complex && self.variables.first().is_some_and(|v| v.kind == "time")
    }

    pub fn scale(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, index: usize) -> &[f64] {
        &self.columns[index]
    }

    /// The vector that `node` names: its exact name, or `v(node)`, without regard to case.
    pub fn find(&self, node: &str) -> Option<usize> {
        let node = node.trim().to_ascii_lowercase();
        let voltage = format!("v({node})");
        let names: Vec<String> = self.variables.iter().map(|v| v.name.to_ascii_lowercase()).collect();
        names.iter().position(|n| *n == node).or_else(|| names.iter().position(|n| *n == voltage))
    }
}

/// Every plot of an ngspice raw file, binary or ascii, as `write` and `ngspice -r` produce it.
pub fn read(path: &Path) -> Result<Vec<Plot>> {
    let bytes = fs::read(path).map_err(|source| Error::Io { path: path.to_path_buf(), source })?;
    parse(&bytes).map_err(|message| Error::measure(path, message))
}

/// The plots of a raw file's bytes; a file cut short or not of the format fails with the reason.
pub fn parse(bytes: &[u8]) -> std::result::Result<Vec<Plot>, String> {
    let mut cursor = Cursor { bytes, position: 0, line: 0 };
    let mut plots = Vec::new();
    loop {
        cursor.skip_blank_lines();
        if cursor.at_end() {
            break;
        }
        plots.push(plot(&mut cursor, plots.len() + 1)?);
    }
    if plots.is_empty() {
        return Err("holds no plot; an ngspice raw file begins with a Title: or Plotname: line".into());
    }
    Ok(plots)
}

struct Cursor<'a> {
    bytes: &'a [u8],
    position: usize,
    line: usize,
}

impl<'a> Cursor<'a> {
    fn at_end(&self) -> bool {
        self.position >= self.bytes.len()
    }

    /// The next line without its end; None at the end of the file, and so is a last line that
    /// the file cuts off before its newline.
    fn next_line(&mut self) -> Option<std::result::Result<&'a str, String>> {
        if self.at_end() {
            return None;
        }
        let rest = &self.bytes[self.position..];
        let length = rest.iter().position(|&b| b == b'\n').unwrap_or(rest.len());
        self.position += (length + 1).min(rest.len());
        self.line += 1;
        if length == rest.len() {
            return None;
        }
        let text = std::str::from_utf8(&rest[..length]).map_err(|_| format!("garbled: line {} is not text", self.line));
        Some(text.map(|t| t.strip_suffix('\r').unwrap_or(t)))
    }

    fn skip_blank_lines(&mut self) {
        while !self.at_end() {
            let rest = &self.bytes[self.position..];
            let length = rest.iter().position(|&b| b == b'\n').unwrap_or(rest.len());
            if !rest[..length].iter().all(u8::is_ascii_whitespace) {
                return;
            }
            self.position += (length + 1).min(rest.len());
            self.line += 1;
        }
    }
}

#[derive(Default)]
struct Header {
    name: Option<String>,
    complex: Option<bool>,
    variables: Option<usize>,
    points: Option<usize>,
}

fn plot(cursor: &mut Cursor, number: usize) -> std::result::Result<Plot, String> {
    let mut header = Header::default();
    let mut first = true;
    loop {
        let line = cursor.next_line().ok_or_else(|| format!("truncated: ends in the header of plot {number}"))??;
        let at = cursor.line;
        if line.trim().eq_ignore_ascii_case("variables:") {
            break;
        }
        let Some((key, value)) = line.split_once(':') else {
            return Err(garbled(at, number, "a header line of the form `Key: value`", line));
        };
        let key = key.trim().to_ascii_lowercase();
        let value = value.trim();
        if first && key != "title" && key != "plotname" {
            return Err(garbled(at, number, "a Title: or Plotname: line", line));
        }
        first = false;
        match key.as_str() {
            "plotname" => header.name = Some(value.to_string()),
            "flags" => {
                let mut complex = None;
                for flag in value.split_whitespace().map(str::to_ascii_lowercase) {
                    match flag.as_str() {
                        "real" => complex = Some(false),
                        "complex" => complex = Some(true),
                        "padded" | "unpadded" | "forward" | "log" => {}
                        _ => return Err(garbled(at, number, "flags real or complex", line)),
                    }
                }
                header.complex = Some(complex.ok_or_else(|| garbled(at, number, "flags real or complex", line))?);
            }
            "no. variables" => header.variables = Some(count(value).ok_or_else(|| garbled(at, number, "a count of variables", line))?),
            "no. points" => header.points = Some(count(value).ok_or_else(|| garbled(at, number, "a count of points", line))?),
            "values" | "binary" => return Err(garbled(at, number, "a Variables: line before the values", line)),
            _ => {}
        }
    }
    let at = cursor.line;
    let missing = |what: &str| format!("plot {number} has no {what} line before Variables: (line {at})");
    let name = header.name.ok_or_else(|| missing("Plotname:"))?;
    let complex = header.complex.ok_or_else(|| missing("Flags:"))?;
    let count_of_variables = header.variables.ok_or_else(|| missing("No. Variables:"))?;
    let points = header.points.ok_or_else(|| missing("No. Points:"))?;
    if count_of_variables == 0 {
        return Err(format!("plot {number} ({name}) has no variables"));
    }

    let mut variables = Vec::with_capacity(count_of_variables);
    for index in 0..count_of_variables {
        let line = cursor.next_line().ok_or_else(|| format!("truncated: ends in the variables of plot {number} ({name})"))??;
        let at = cursor.line;
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.as_slice() {
            [given, variable, kind, ..] if given.parse::<usize>() == Ok(index) => {
                variables.push(Variable { name: variable.to_string(), kind: kind.to_ascii_lowercase() })
            }
            _ => return Err(garbled(at, number, &format!("variable {index} as `{index} NAME TYPE`"), line)),
        }
    }

    let line = cursor.next_line().ok_or_else(|| format!("truncated: ends before the values of plot {number} ({name})"))??;
    let at = cursor.line;
    let shape = Shape { number, name: &name, complex, variables: count_of_variables, points };
    let columns = match line.trim().to_ascii_lowercase().as_str() {
        "binary:" => binary_values(cursor, &shape)?,
        "values:" => ascii_values(cursor, &shape)?,
        _ => return Err(garbled(at, number, "Values: or Binary:", line)),
    };
    Ok(Plot { name, complex, variables, columns })
}

/// What the header says of a plot's values.
struct Shape<'a> {
    number: usize,
    name: &'a str,
    complex: bool,
    variables: usize,
    points: usize,
}

fn count(text: &str) -> Option<usize> {
    text.split_whitespace().next()?.parse().ok()
}

fn garbled(line: usize, plot: usize, expected: &str, found: &str) -> String {
    let found: String = found.chars().take(60).collect();
    format!("garbled at line {line} (plot {plot}): expected {expected}, found {found:?}")
}

fn binary_values(cursor: &mut Cursor, shape: &Shape) -> std::result::Result<Vec<Vec<f64>>, String> {
    let &Shape { number, name, complex, variables, points } = shape;
    let width = if complex { 16 } else { 8 };
    let point_bytes = width * variables;
    let rest = &cursor.bytes[cursor.position..];
    let needed = point_bytes.checked_mul(points).ok_or_else(|| format!("plot {number} ({name}) claims {points} points, more than a file can hold"))?;
    if rest.len() < needed {
        return Err(format!("truncated: plot {number} ({name}) holds {} of its {points} points", rest.len() / point_bytes));
    }
    let mut columns = vec![Vec::with_capacity(points); variables];
    // ngspice writes doubles in the byte order of the machine that ran it, little-endian on every
    // machine the project uses
    for (point, chunk) in rest[..needed].chunks_exact(point_bytes).enumerate() {
        for (variable, column) in columns.iter_mut().enumerate() {
            let start = variable * width;
            let value = f64::from_le_bytes(chunk[start..start + 8].try_into().expect("eight bytes"));
            if !value.is_finite() {
                return Err(format!("plot {number} ({name}) holds {value} at point {point} of variable {variable}"));
            }
            column.push(value);
        }
    }
    cursor.position += needed;
    Ok(columns)
}

fn ascii_values(cursor: &mut Cursor, shape: &Shape) -> std::result::Result<Vec<Vec<f64>>, String> {
    let &Shape { number, name, complex, variables, points } = shape;
    let mut columns = vec![Vec::with_capacity(points); variables];
    let mut tokens = Tokens { line: Vec::new(), next: 0 };
    let truncated = |point: usize| format!("truncated: plot {number} ({name}) holds {point} of its {points} points");
    for point in 0..points {
        let index = tokens.next(cursor).ok_or_else(|| truncated(point))??;
        if index.parse::<usize>() != Ok(point) {
            return Err(garbled(cursor.line, number, &format!("point {point}"), index));
        }
        for column in columns.iter_mut() {
            let text = tokens.next(cursor).ok_or_else(|| truncated(point))??;
            let real = if complex { text.split_once(',').map_or(text, |(re, _)| re) } else { text };
            let value = real.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| garbled(cursor.line, number, "a number", text))?;
            column.push(value);
        }
    }
    if tokens.next < tokens.line.len() {
        return Err(garbled(cursor.line, number, "the end of the last point", &tokens.line[tokens.next..].join(" ")));
    }
    Ok(columns)
}

/// Whitespace-separated words of the lines that follow, one line at a time.
struct Tokens<'a> {
    line: Vec<&'a str>,
    next: usize,
}

impl<'a> Tokens<'a> {
    fn next(&mut self, cursor: &mut Cursor<'a>) -> Option<std::result::Result<&'a str, String>> {
        while self.next == self.line.len() {
            match cursor.next_line()? {
                Ok(line) => self.line = line.split_whitespace().collect(),
                Err(e) => return Some(Err(e)),
            }
            self.next = 0;
        }
        self.next += 1;
        Some(Ok(self.line[self.next - 1]))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A plot's name, its variables' names and types, and its columns.
    type TestPlot<'a> = (&'a str, &'a [(&'a str, &'a str)], &'a [Vec<f64>]);

    /// A raw file of real plots in ngspice's layout, ascii or binary.
    fn raw_file(binary: bool, plots: &[TestPlot]) -> Vec<u8> {
        let mut bytes = Vec::new();
        for (name, variables, columns) in plots {
            let points = columns[0].len();
            let header = format!(
                "Title: test\nDate: today\nPlotname: {name}\nFlags: real\nNo. Variables: {}\nNo. Points: {points}\nVariables:\n",
                variables.len()
            );
            bytes.extend(header.bytes());
            for (index, (variable, kind)) in variables.iter().enumerate() {
                bytes.extend(format!("\t{index}\t{variable}\t{kind}\n").bytes());
            }
            if binary {
                bytes.extend(b"Binary:\n");
                for point in 0..points {
                    for column in columns.iter() {
                        bytes.extend(column[point].to_le_bytes());
                    }
                }
            } else {
                bytes.extend(b"Values:\n");
                for point in 0..points {
                    bytes.extend(format!(" {point}").bytes());
                    for column in columns.iter() {
                        bytes.extend(format!("\t{:.15e}\n", column[point]).bytes());
                    }
                    bytes.push(b'\n');
                }
            }
        }
        bytes
    }

    fn columns() -> Vec<Vec<f64>> {
        vec![vec![0.0, 1e-9, 2e-9], vec![0.6, 0.7, 0.65], vec![1e-6, -2e-6, 3e-6]]
    }

    const VARIABLES: [(&str, &str); 3] = [("time", "time"), ("v(out)", "voltage"), ("i(v1)", "current")];

    #[test]
    fn binary_and_ascii_read_alike() {
        let columns = columns();
        for binary in [true, false] {
            let bytes = raw_file(binary, &[("Transient Analysis", &VARIABLES, &columns)]);
            let plots = parse(&bytes).unwrap();
            assert_eq!(plots.len(), 1);
            let plot = &plots[0];
            assert!(plot.has_time_scale());
            assert_eq!(plot.points(), 3);
            assert_eq!(plot.find("out"), Some(1));
            assert_eq!(plot.find("V(OUT)"), Some(1));
            assert_eq!(plot.find("i(v1)"), Some(2));
            assert_eq!(plot.find("in"), None);
            for (index, column) in columns.iter().enumerate() {
                assert_eq!(plot.column(index), column.as_slice(), "binary {binary}");
            }
        }
    }

    #[test]
    fn plots_follow_each_other() {
        let columns = columns();
        let operating: Vec<Vec<f64>> = vec![vec![0.6]];
        for binary in [true, false] {
            let bytes = raw_file(
                binary,
                &[("Operating Point", &[("v(out)", "voltage")], &operating), ("Transient Analysis", &VARIABLES, &columns)],
            );
            let plots = parse(&bytes).unwrap();
            assert_eq!(plots.iter().map(|p| p.has_time_scale()).collect::<Vec<_>>(), [false, true]);
            assert_eq!(plots[1].column(1), columns[1].as_slice());
        }
    }

    #[test]
    fn a_file_cut_short_fails() {
        let columns = columns();
        for binary in [true, false] {
            let bytes = raw_file(binary, &[("Transient Analysis", &VARIABLES, &columns)]);
            for keep in [bytes.len() - 3, bytes.len() / 2, 40] {
                let e = parse(&bytes[..keep]).unwrap_err();
                assert!(e.starts_with("truncated") || e.starts_with("garbled"), "binary {binary}, {keep} bytes: {e}");
            }
        }
        let bytes = raw_file(true, &[("Transient Analysis", &VARIABLES, &columns)]);
        let e = parse(&bytes[..bytes.len() - 8]).unwrap_err();
        assert_eq!(e, "truncated: plot 1 (Transient Analysis) holds 2 of its 3 points");
        // a last number cut short still reads as a number, so a line without its newline is cut
        let ascii = raw_file(false, &[("Transient Analysis", &VARIABLES, &columns)]);
        let text = std::str::from_utf8(&ascii).unwrap().trim_end();
        let e = parse(&text.as_bytes()[..text.len() - 4]).unwrap_err();
        assert_eq!(e, "truncated: plot 1 (Transient Analysis) holds 2 of its 3 points");
    }

    #[test]
    fn garbled_files_fail() {
        let columns = columns();
        let ascii = String::from_utf8(raw_file(false, &[("Transient Analysis", &VARIABLES, &columns)])).unwrap();
        let cases = [
            ascii.replace("No. Points: 3", "No. Points: three"),
            ascii.replace("No. Variables: 3\n", ""),
            ascii.replace("Flags: real", "Flags: sideways"),
            ascii.replace("\t1\tv(out)", "\t7\tv(out)"),
            ascii.replace("Values:", "Numbers:"),
            ascii.replace("7.000000000000000e-1", "7.0e-1x"),
            ascii.replace(" 2\t", " 5\t"),
            ascii.replace("Title: test", "junk"),
            format!("{ascii}\t1.0\n"),
            "Title: nothing\n".to_string(),
            String::new(),
        ];
        for (case, text) in cases.iter().enumerate() {
            assert!(parse(text.as_bytes()).is_err(), "case {case} was read: {text}");
        }
        let mut binary = raw_file(true, &[("Transient Analysis", &VARIABLES, &columns)]);
        binary.extend([0xff, 0xfe, 0x00, 0x01]);
        assert!(parse(&binary).is_err(), "bytes after the last point were read");
        let mut not_a_number = raw_file(true, &[("Transient Analysis", &VARIABLES, &columns)]);
        let last = not_a_number.len() - 8;
        not_a_number[last..].copy_from_slice(&f64::NAN.to_le_bytes());
        assert!(parse(&not_a_number).is_err(), "a NaN was read");
    }
}
