use super::pulse::{self, Failure};

/// The eleven charges 0, 36 ... 360 fC of the linearity bench.
pub const CHARGES: usize = 11;
pub const CHARGE_STEP_FC: f64 = 36.0;

pub fn charge_fc(index: usize) -> f64 {
    index as f64 * CHARGE_STEP_FC
}

/// The samples that hold one charge's pulse: a step that begins at `start` with its midpoint at
/// `t0`, measured up to the sample `last`.
pub struct Slot<'a> {
    pub time: &'a [f64],
    pub value: &'a [f64],
    pub start: f64,
    pub t0: f64,
    pub last: usize,
}

/// Why a charge has no height.
#[derive(Debug, PartialEq)]
pub enum Missing {
    Pulse(usize, Failure),
    /// The 0 fC window ends before the 36 fC pulse's peaking time after its injection.
    ZeroReading { at: f64, end: f64 },
}

/// Each charge's pulse height in volts with its sign. The 0 fC charge has no pulse, so its
/// height is read at the 36 fC pulse's peaking time after its own injection.
pub fn heights(slots: &[Slot]) -> Result<Vec<f64>, Missing> {
    assert_eq!(slots.len(), CHARGES);
    let mut heights = vec![0.0; CHARGES];
    let mut first_peaking_time = 0.0;
    for (index, slot) in slots.iter().enumerate().skip(1) {
        let pulse = pulse::measure(slot.time, slot.value, slot.start, slot.t0, slot.last).map_err(|f| Missing::Pulse(index, f))?;
        if index == 1 {
            first_peaking_time = pulse.peaking_time();
        }
        heights[index] = pulse.height();
    }
    let zero = &slots[0];
    let at = zero.t0 + first_peaking_time;
    let end = zero.time[zero.last];
    let baseline = zero.value[pulse::index_at(zero.time, zero.start).expect("the step begins inside the record")];
    let reading = pulse::value_at(&zero.time[..=zero.last], &zero.value[..=zero.last], at).ok_or(Missing::ZeroReading { at, end })?;
    heights[0] = reading - baseline;
    Ok(heights)
}

/// The least-squares line through (charge, height) and the worst distance from it.
#[derive(Clone, Debug, PartialEq)]
pub struct Linearity {
    /// Slope in volts per fC.
    pub gain: f64,
    /// Height of the line at 0 fC in volts.
    pub offset: f64,
    /// Worst distance of a height from the line over the 360 fC height, in percent.
    pub inl_pct: f64,
}

pub fn fit(heights: &[f64]) -> Linearity {
    let count = heights.len() as f64;
    let charges: Vec<f64> = (0..heights.len()).map(charge_fc).collect();
    let mean_charge = charges.iter().sum::<f64>() / count;
    let mean_height = heights.iter().sum::<f64>() / count;
    let covariance: f64 = charges.iter().zip(heights).map(|(q, h)| (q - mean_charge) * (h - mean_height)).sum();
    let variance: f64 = charges.iter().map(|q| (q - mean_charge).powi(2)).sum();
    let gain = covariance / variance;
    let offset = mean_height - gain * mean_charge;
    let worst = charges.iter().zip(heights).map(|(q, h)| (h - offset - gain * q).abs()).fold(0.0, f64::max);
    let full_scale = heights.last().expect("eleven heights").abs();
    Linearity { gain, offset, inl_pct: 100.0 * worst / full_scale }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Heights of a gain `gain` in V/fC with a quadratic term `square` in V/fC^2.
    fn quadratic(gain: f64, square: f64) -> Vec<f64> {
        (0..CHARGES).map(|k| gain * charge_fc(k) + square * charge_fc(k).powi(2)).collect()
    }

    #[test]
    fn a_straight_line_fits_exactly() {
        let heights: Vec<f64> = (0..CHARGES).map(|k| 0.002 + 4.7e-3 * charge_fc(k)).collect();
        let line = fit(&heights);
        assert!((line.gain - 4.7e-3).abs() < 1e-15);
        assert!((line.offset - 0.002).abs() < 1e-12);
        assert!(line.inl_pct < 1e-10);
    }

    #[test]
    fn a_quadratic_term_gives_the_hand_inl() {
        // Over k = 0 ... 10 the line through k^2 is 10 k - 15, farthest (15) at k = 0 and 10, so
        // a term c Q^2 with Q = 36 k fC leaves 15 * 1296 c against 360 g + 129600 c at 360 fC.
        for (square, inl) in [(4.5e-7, 0.4997943), (9.6e-7, 1.0274298)] {
            let line = fit(&quadratic(4.7e-3, square));
            assert!((line.inl_pct - inl).abs() < 1e-6, "{square}: {line:?}");
            assert!((line.gain - (4.7e-3 + 360.0 * square)).abs() < 1e-12);
        }
    }

    #[test]
    fn the_worse_of_two_deviations_counts_in_either_order() {
        // d (1, -2, 1) at three neighbouring charges has no mean and no slope, so the line stays
        // 4.7 mV/fC through zero and the middle charge sits 2 d off it
        let bent = |early: f64, late: f64| {
            let mut heights = quadratic(4.7e-3, 0.0);
            for (k, weight) in [(2, 1.0), (3, -2.0), (4, 1.0)] {
                heights[k] += early * weight;
            }
            for (k, weight) in [(6, 1.0), (7, -2.0), (8, 1.0)] {
                heights[k] += late * weight;
            }
            fit(&heights)
        };
        let expected = 100.0 * 0.04 / (4.7e-3 * 360.0);
        for (early, late) in [(0.01, 0.02), (0.02, 0.01), (-0.01, 0.02), (0.02, -0.01), (0.01, -0.02), (-0.02, 0.01)] {
            let line = bent(early, late);
            assert!((line.gain - 4.7e-3).abs() < 1e-12, "{early} {late}: {line:?}");
            assert!((line.inl_pct - expected).abs() < 1e-9, "{early} {late}: {line:?}");
        }
    }

    #[test]
    fn a_negative_channel_has_a_negative_gain() {
        let heights: Vec<f64> = quadratic(4.7e-3, 4.5e-7).iter().map(|h| -h).collect();
        let line = fit(&heights);
        assert!((line.gain + 4.862e-3).abs() < 1e-12);
        assert!((line.inl_pct - 0.4997943).abs() < 1e-6);
    }

    #[test]
    fn heights_of_separate_records() {
        let time: Vec<f64> = (0..600).map(|i| i as f64 * 1e-9).collect();
        let records: Vec<Vec<f64>> = (0..CHARGES)
            .map(|k| {
                let height = 4.7e-3 * charge_fc(k);
                time.iter()
                    .map(|t| {
                        let x = ((t - 100e-9) / 100e-9).max(0.0);
                        0.6 + height * x * (1.0 - x).exp()
                    })
                    .collect()
            })
            .collect();
        let slots: Vec<Slot> = records.iter().map(|value| Slot { time: &time, value, start: 99.5e-9, t0: 100e-9, last: time.len() - 1 }).collect();
        let heights = heights(&slots).unwrap();
        assert!(heights[0].abs() < 1e-12);
        for (k, h) in heights.iter().enumerate() {
            assert!((h - 4.7e-3 * charge_fc(k)).abs() < 1e-12, "{k}: {h}");
        }

        let mut flat = records.clone();
        flat[4] = vec![0.6; time.len()];
        let slots: Vec<Slot> = flat.iter().map(|value| Slot { time: &time, value, start: 99.5e-9, t0: 100e-9, last: time.len() - 1 }).collect();
        assert!(matches!(super::heights(&slots), Err(Missing::Pulse(4, Failure::NoPulse { .. }))));

        let short = &time[..150];
        let slots: Vec<Slot> = records.iter().map(|value| Slot { time: short, value, start: 99.5e-9, t0: 100e-9, last: 149 }).collect();
        assert!(matches!(super::heights(&slots), Err(Missing::Pulse(1, Failure::NotPeaked { .. }))));
    }
}
