use crate::error::{Error, Result};
use crate::geom::Nm;

const SUFFIXES: [(&str, f64); 7] = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3)];

/// A number with an optional SPICE suffix. Returns the number and the suffix's scale, if any.
pub fn parse_spice(text: &str) -> Option<(f64, Option<f64>)> {
    let lower = text.trim().to_ascii_lowercase();
    for (suffix, scale) in SUFFIXES {
        if let Some(number) = lower.strip_suffix(suffix) {
            return number_of(number).map(|n| (n, Some(scale)));
        }
    }
    number_of(&lower).map(|n| (n, None))
}

fn number_of(text: &str) -> Option<f64> {
    let starts_well = text.starts_with(|c: char| c.is_ascii_digit() || c == '.' || c == '-' || c == '+');
    if !starts_well || text.contains(|c: char| c.is_ascii_alphabetic() && c != 'e') {
        return None;
    }
    text.parse::<f64>().ok().filter(|v| v.is_finite())
}

/// A length given in um, or with a suffix in metres (`4`, `4u` and `4000n` are all 4 um).
pub fn length_nm(name: &str, text: &str) -> Result<Nm> {
    let (number, scale) = parse_spice(text).ok_or_else(|| {
        Error::argument(name, text, "not a number; give a length in um, such as 4 or 4u (suffixes f p n u m k meg)")
    })?;
    let nm = match scale {
        Some(scale) => number * scale * 1e9,
        None => number * 1e3,
    };
    if nm <= 0.0 || (nm - nm.round()).abs() > 1e-6 {
        return Err(Error::argument(name, text, "give a positive length in whole nanometres"));
    }
    Ok(nm.round() as Nm)
}

/// A positive quantity in SI units, with an optional SPICE suffix (`50p` is 50e-12).
pub fn positive(name: &str, text: &str, what: &str, example: &str) -> Result<f64> {
    let (number, scale) = parse_spice(text).ok_or_else(|| {
        Error::argument(name, text, format!("not a number; give {what}, such as {example} (suffixes f p n u m k meg)"))
    })?;
    let value = number * scale.unwrap_or(1.0);
    if value <= 0.0 {
        return Err(Error::argument(name, text, format!("give a positive {what}, such as {example}")));
    }
    Ok(value)
}

/// A whole count such as a ratio term or a number of dummies.
pub fn count(name: &str, text: &str) -> Result<u32> {
    text.trim().parse::<u32>().map_err(|_| Error::argument(name, text, "not a whole number; give a count such as 1"))
}

/// A ratio `a:b:c` of whole unit counts.
pub fn ratio(name: &str, text: &str) -> Result<Vec<u32>> {
    text.split(':')
        .map(|term| term.trim().parse::<u32>().ok().filter(|&v| v > 0))
        .collect::<Option<Vec<u32>>>()
        .ok_or_else(|| Error::argument(name, text, "give whole unit counts of 1 or more separated by colons, such as 1:1:4"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn suffixes_scale() {
        assert_eq!(length_nm("--w", "4").unwrap(), 4000);
        assert_eq!(length_nm("--w", "4u").unwrap(), 4000);
        assert_eq!(length_nm("--w", "4000n").unwrap(), 4000);
        assert_eq!(length_nm("--w", "0.42").unwrap(), 420);
        assert_eq!(length_nm("--w", "1e-3m").unwrap(), 1000);
        assert_eq!(parse_spice("2meg"), Some((2.0, Some(1e6))));
        assert_eq!(parse_spice("50p"), Some((50.0, Some(1e-12))));
    }

    #[test]
    fn values_without_a_number_are_refused() {
        for bad in ["u", "", "meg", "four", "4x", "4uu", "-", "nan", "inf"] {
            let e = length_nm("--w", bad).unwrap_err();
            assert_eq!(e.exit_code(), 2, "{bad}");
            assert!(e.to_string().starts_with("--w "), "{e}");
        }
        assert!(length_nm("--w", "-4").is_err());
        assert!(length_nm("--w", "4.0001").is_err());
    }

    #[test]
    fn positive_quantities_in_si_units() {
        assert_eq!(positive("--cdet", "50p", "capacitance in F", "50p").unwrap(), 50e-12);
        assert_eq!(positive("--ibias", "0.002", "current in A", "2m").unwrap(), 0.002);
        assert!((positive("--tp", "100n", "time in s", "100n").unwrap() - 1e-7).abs() < 1e-20);
        for bad in ["0", "-1n", "2x", "", "0p"] {
            let e = positive("--tp", bad, "time in s", "100n").unwrap_err();
            assert_eq!(e.exit_code(), 2, "{bad}");
            assert!(e.to_string().starts_with("--tp "), "{e}");
        }
    }

    #[test]
    fn ratios_parse_and_refuse() {
        assert_eq!(ratio("--ratio", "1:1:4").unwrap(), vec![1, 1, 4]);
        for bad in ["1:x:4", "1::4", "0:1", "", "1:1.5"] {
            assert!(ratio("--ratio", bad).is_err(), "{bad}");
        }
    }
}
