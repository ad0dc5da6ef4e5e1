pub mod lin;
pub mod pulse;
pub mod raw;

use std::path::Path;

use crate::error::{Error, Result};
use crate::value;
use lin::{Missing, Slot};
use pulse::{Failure, WIDTH_LEVEL};
use raw::Plot;

pub const PULSE_HELP: &str = "\
Measure one pulse of a transient in an ngspice raw file, binary or ascii, and print baseline and peak in volts, gain_mv_fc, tp_ns, fw1pm_ns and excursion_mv as `name = value` lines.

The first plot with a time scale is read. The injection time t0 is the test step's midpoint, and the baseline is the node's value at the last sample at or before the step begins, half the rise time before t0 (or at the record's first sample where that is later). The pulse takes the sign of its larger deviation from the baseline at or after t0, and the peak is the sample farthest from the baseline in that direction, so a negative pulse gives a negative gain. gain_mv_fc is the peak less the baseline in mV over the charge in fC. tp_ns runs from t0 to the peak, whose time is refined by a parabola through the peak sample and its two neighbours. fw1pm_ns is the full width at 1 % of the peak height, between the crossings nearest the peak on either side, each interpolated linearly between samples. excursion_mv is the largest deviation from the baseline at or after t0, with its sign.

A pulse that is still above 1 % of its height at the record's end has no fw1pm_ns. The other figures are then printed, one line on stderr says why, and the exit code is 1. A record with no pulse (no sample at or after t0 farther from the baseline than 1 uV plus a millionth of the baseline), a pulse whose farthest sample is the record's last, a missing node, and a missing, truncated or garbled file each fail with one line and exit code 1. Bad arguments exit with code 2.";

pub const LIN_HELP: &str = "\
Measure the gain and the integral nonlinearity over the eleven charges 0, 36 ... 360 fC in an ngspice raw file, binary or ascii, and print gain_mv_fc and inl_pct as `name = value` lines.

The charges come either in one record, the first plot with a time scale, where the k-th charge is injected at --first plus k times --spacing, or as eleven plots with a time scale in the order of charge, each injected at --t0. Each pulse is measured as `measure pulse` measures it, with its own baseline before its step and its window up to the next step or the record's end. The 0 fC charge has no pulse, so its height is its deviation from its baseline at the 36 fC pulse's peaking time after its injection. gain_mv_fc is the slope of the least-squares line through (charge, height), and inl_pct is the worst distance of a height from that line over the 360 fC height, in percent.

A missing pulse, a pulse that has not peaked by the next injection, a record that ends before the last injection, a count of plots other than eleven, a missing node, and a missing, truncated or garbled file each fail with one line and exit code 1. Bad arguments exit with code 2.";

/// Figures in the order printed, and the reason for a figure left out.
#[derive(Debug)]
pub struct Report {
    pub figures: Vec<(&'static str, f64)>,
    pub failure: Option<Error>,
}

impl Report {
    /// One `name = value` line a figure.
    pub fn text(&self) -> String {
        self.figures.iter().map(|(name, value)| format!("{name} = {}", figure(*value))).collect::<Vec<_>>().join("\n")
    }
}

/// Seven significant digits, without an exponent for ordinary values.
fn figure(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let decimals = 6 - value.abs().log10().floor() as i32;
    if (0..=12).contains(&decimals) {
        format!("{value:.*}", decimals as usize)
    } else {
        format!("{value:.6e}")
    }
}

/// `measure pulse`: the figures of the pulse on `node` injected at `t0` with `charge`.
pub fn pulse(path: &Path, node: &str, charge: &str, t0: &str, rise: &str) -> Result<Report> {
    let charge = charge_fc("--charge", charge)?;
    let t0_given = t0;
    let t0 = time_s("--t0", t0)?;
    let rise = time_s("--rise", rise)?;
    let plots = raw::read(path)?;
    let plot = first_transient(path, &plots)?;
    let (name, value) = node_values(path, plot, node)?;
    let time = plot.scale();
    check_time(path, time)?;
    inside("--t0", t0_given, t0, time)?;

    let measured = pulse::measure(time, value, step_start(t0, rise, time), t0, time.len() - 1)
        .map_err(|failure| Error::measure(path, failure_text(&format!("on {name}"), &failure, "the record's end")))?;
    let mut figures = vec![
        ("baseline", measured.baseline),
        ("peak", measured.peak),
        ("gain_mv_fc", 1e3 * measured.height() / charge),
        ("tp_ns", 1e9 * measured.peaking_time()),
    ];
    if let Some(width) = measured.width {
        figures.push(("fw1pm_ns", 1e9 * width));
    }
    figures.push(("excursion_mv", 1e3 * measured.excursion));
    let failure = measured.width.is_none().then(|| {
        Error::measure(
            path,
            format!(
                "fw1pm_ns: the pulse on {name} stays above {} % of its height to the record's end at {}, where it is at {:.2} %",
                100.0 * WIDTH_LEVEL,
                seconds(time[time.len() - 1]),
                100.0 * measured.tail
            ),
        )
    });
    Ok(Report { figures, failure })
}

/// `measure lin`: gain and nonlinearity over the eleven charges, in one record spaced by
/// `spacing` from `first`, or in eleven plots injected at `t0`.
pub fn lin(path: &Path, node: &str, spacing: Option<&str>, first: Option<&str>, t0: &str, rise: &str) -> Result<Report> {
    let record = match (spacing, first) {
        (Some(spacing), Some(first)) => Some(((time_s("--spacing", spacing)?, spacing), (time_s("--first", first)?, first))),
        (None, None) => None,
        (Some(spacing), None) => return Err(Error::argument("--spacing", spacing, "give --first with --spacing, the time of the 0 fC injection")),
        (None, Some(first)) => return Err(Error::argument("--first", first, "give --spacing with --first, the time between injections")),
    };
    let t0 = (time_s("--t0", t0)?, t0);
    let rise = time_s("--rise", rise)?;
    if let Some(((spacing, given), _)) = record {
        if spacing <= 0.0 {
            return Err(Error::argument("--spacing", given, "give a time between injections above zero, in us or with a suffix in seconds"));
        }
    }
    let plots = raw::read(path)?;
    let charges = match record {
        Some((spacing, first)) => charges_in_record(path, &plots, node, spacing, first, rise)?,
        None => charges_in_plots(path, &plots, node, t0, rise)?,
    };

    let Charges { name, slots, places } = &charges;
    let heights = lin::heights(slots).map_err(|missing| {
        let message = match missing {
            Missing::Pulse(k, failure) => failure_text(&format!("of {} fC on {name} {}", lin::charge_fc(k), places[k].0), &failure, places[k].1),
            Missing::ZeroReading { at, end } => format!(
                "the 0 fC window on {name} {} ends at {}, before the 36 fC pulse's peaking time after injection at {}",
                places[0].0,
                seconds(end),
                seconds(at)
            ),
        };
        Error::measure(path, message)
    })?;
    let line = lin::fit(&heights);
    Ok(Report { figures: vec![("gain_mv_fc", 1e3 * line.gain), ("inl_pct", line.inl_pct)], failure: None })
}

/// The eleven charges' samples on the node `name`, with where each is found and what ends its
/// window, for the messages.
struct Charges<'a> {
    name: String,
    slots: Vec<Slot<'a>>,
    places: Vec<(String, &'static str)>,
}

/// Charges injected every `spacing` from `first` in the first plot with a time scale; each
/// value comes with its text as given.
fn charges_in_record<'a>(path: &Path, plots: &'a [Plot], node: &str, spacing: (f64, &str), first: (f64, &str), rise: f64) -> Result<Charges<'a>> {
    let plot = first_transient(path, plots)?;
    let (name, value) = node_values(path, plot, node)?;
    let time = plot.scale();
    check_time(path, time)?;
    inside("--first", first.1, first.0, time)?;
    let injections: Vec<f64> = (0..lin::CHARGES).map(|k| first.0 + k as f64 * spacing.0).collect();
    let (end, last_injection) = (time[time.len() - 1], injections[lin::CHARGES - 1]);
    if last_injection >= end {
        return Err(Error::measure(path, format!("the record ends at {}, before the 360 fC injection at {}", seconds(end), seconds(last_injection))));
    }
    let starts: Vec<f64> = injections.iter().map(|&t| step_start(t, rise, time)).collect();
    let bases: Vec<usize> = starts.iter().map(|&t| pulse::index_at(time, t).expect("inside the record")).collect();
    if bases.windows(2).any(|pair| pair[0] == pair[1]) {
        return Err(Error::argument("--spacing", spacing.1, "shorter than the record's time step; give the time between injections"));
    }
    let mut charges = Charges { name, slots: Vec::new(), places: Vec::new() };
    for (k, &t0) in injections.iter().enumerate() {
        let (last, ends) = match bases.get(k + 1) {
            Some(&next) => (next, "the next injection"),
            None => (time.len() - 1, "the record's end"),
        };
        charges.slots.push(Slot { time, value, start: starts[k], t0, last });
        charges.places.push((format!("injected at {}", seconds(t0)), ends));
    }
    Ok(charges)
}

/// Charges injected at `t0` in eleven plots with a time scale, in the order of charge.
fn charges_in_plots<'a>(path: &Path, plots: &'a [Plot], node: &str, t0: (f64, &str), rise: f64) -> Result<Charges<'a>> {
    let transients: Vec<&Plot> = plots.iter().filter(|p| p.has_time_scale()).collect();
    if transients.len() != lin::CHARGES {
        let count = transients.len();
        return Err(Error::measure(
            path,
            format!(
                "holds {count} plot{} with a time scale; measure lin takes eleven, one for each charge 0, 36 ... 360 fC, or one record with --spacing and --first",
                if count == 1 { "" } else { "s" }
            ),
        ));
    }
    let mut charges = Charges { name: String::new(), slots: Vec::new(), places: Vec::new() };
    for (k, plot) in transients.into_iter().enumerate() {
        let (name, value) = node_values(path, plot, node)?;
        let time = plot.scale();
        check_time(path, time)?;
        inside("--t0", t0.1, t0.0, time)?;
        charges.slots.push(Slot { time, value, start: step_start(t0.0, rise, time), t0: t0.0, last: time.len() - 1 });
        charges.places.push((format!("in plot {}", k + 1), "the record's end"));
        charges.name = name;
    }
    Ok(charges)
}

fn first_transient<'a>(path: &Path, plots: &'a [Plot]) -> Result<&'a Plot> {
    plots.iter().find(|p| p.has_time_scale()).ok_or_else(|| {
        let names: Vec<&str> = plots.iter().map(|p| p.name.as_str()).collect();
        Error::measure(path, format!("holds no real plot with a time scale, only {}", names.join(", ")))
    })
}

/// The vector that `node` names, which must be a voltage, with its name in the file.
fn node_values<'a>(path: &Path, plot: &'a Plot, node: &str) -> Result<(String, &'a [f64])> {
    let Some(index) = plot.find(node) else {
        let names: Vec<&str> = plot.variables.iter().skip(1).map(|v| v.name.as_str()).collect();
        let listed = if names.len() > 8 { format!("{} and {} more", names[..8].join(", "), names.len() - 8) } else { names.join(", ") };
        return Err(Error::measure(path, format!("no node {node} in plot {}; it holds {listed}", plot.name)));
    };
    let variable = &plot.variables[index];
    if index == 0 || !matches!(variable.kind.as_str(), "voltage" | "notype") {
        return Err(Error::measure(path, format!("{} is a {}, not a node voltage", variable.name, variable.kind)));
    }
    Ok((variable.name.clone(), plot.column(index)))
}

/// A record needs a few samples and a time that never runs backwards.
fn check_time(path: &Path, time: &[f64]) -> Result<()> {
    if time.len() < 3 {
        return Err(Error::measure(path, format!("the record holds {} points; a pulse needs at least 3", time.len())));
    }
    if let Some(i) = time.windows(2).position(|pair| pair[1] < pair[0]) {
        return Err(Error::measure(path, format!("time runs backwards after point {i} at {}", seconds(time[i]))));
    }
    Ok(())
}

/// The test step begins half its rise before its midpoint, or with the record where that is later.
fn step_start(t0: f64, rise: f64, time: &[f64]) -> f64 {
    (t0 - rise / 2.0).max(time[0])
}

/// An injection time must leave samples of the record before and after it.
fn inside(name: &str, given: &str, t: f64, time: &[f64]) -> Result<()> {
    let (start, end) = (time[0], time[time.len() - 1]);
    if t < start || t >= end {
        return Err(Error::argument(name, given, format!("outside the record, which runs from {} to {}", seconds(start), seconds(end))));
    }
    Ok(())
}

/// Why the pulse that `which` describes, such as `on v(out)`, could not be measured.
fn failure_text(which: &str, failure: &Failure, end: &str) -> String {
    match failure {
        Failure::NoPulse { baseline, largest, noise } => format!(
            "no pulse {which}: its farthest sample is {:.3} uV from the baseline {} V, within the noise of {:.3} uV",
            1e6 * largest,
            figure(*baseline),
            1e6 * noise
        ),
        Failure::NotPeaked { last_time } => format!("the pulse {which} has not peaked by {end} at {}", seconds(*last_time)),
    }
}

/// A time for a message, in ns below 1 us and in us above.
fn seconds(t: f64) -> String {
    if t.abs() < 1e-6 {
        format!("{} ns", (t * 1e12).round() / 1e3)
    } else {
        format!("{} us", (t * 1e9).round() / 1e3)
    }
}

/// A charge in fC, or with a suffix in coulombs; nonzero, of either sign.
pub fn charge_fc(name: &str, text: &str) -> Result<f64> {
    let refuse = || Error::argument(name, text, "give a nonzero charge in fC, or with a suffix in coulombs, such as 144 or 144f");
    let (number, scale) = value::parse_spice(text).ok_or_else(refuse)?;
    let charge = scale.map_or(number, |scale| number * scale * 1e15);
    if charge == 0.0 || !charge.is_finite() {
        return Err(refuse());
    }
    Ok(charge)
}

/// A time in us, or with a suffix in seconds; zero or more.
pub fn time_s(name: &str, text: &str) -> Result<f64> {
    let refuse = || Error::argument(name, text, "give a time of zero or more in us, or with a suffix in seconds, such as 1 or 1u");
    let (number, scale) = value::parse_spice(text).ok_or_else(refuse)?;
    let time = scale.map_or(number * 1e-6, |scale| number * scale);
    if time < 0.0 || !time.is_finite() {
        return Err(refuse());
    }
    Ok(time)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_keep_seven_digits() {
        assert_eq!(figure(0.6), "0.6000000");
        assert_eq!(figure(100.01234), "100.0123");
        assert_eq!(figure(-4.7), "-4.700000");
        assert_eq!(figure(763.46597), "763.4660");
        assert_eq!(figure(0.0123), "0.01230000");
        assert_eq!(figure(2e-9), "2.000000e-9");
        assert_eq!(figure(0.0), "0");
    }

    #[test]
    fn charges_and_times_parse() {
        assert_eq!(charge_fc("--charge", "144").unwrap(), 144.0);
        assert!((charge_fc("--charge", "144f").unwrap() - 144.0).abs() < 1e-9);
        assert!((charge_fc("--charge", "-0.144p").unwrap() + 144.0).abs() < 1e-9);
        assert!((time_s("--t0", "1").unwrap() - 1e-6).abs() < 1e-18);
        assert!((time_s("--t0", "100.5n").unwrap() - 100.5e-9).abs() < 1e-18);
        assert_eq!(time_s("--t0", "0").unwrap(), 0.0);
        for bad in ["0", "0f", "2x", "", "f", "nan"] {
            let e = charge_fc("--charge", bad).unwrap_err();
            assert_eq!(e.exit_code(), 2, "{bad}");
            assert!(e.to_string().starts_with("--charge "), "{e}");
        }
        for bad in ["-1u", "1x", "u"] {
            assert_eq!(time_s("--t0", bad).unwrap_err().exit_code(), 2, "{bad}");
        }
    }

    #[test]
    fn times_in_messages() {
        assert_eq!(seconds(100.5e-9), "100.5 ns");
        assert_eq!(seconds(23e-6), "23 us");
        assert_eq!(seconds(1.2e-6), "1.2 us");
    }
}
