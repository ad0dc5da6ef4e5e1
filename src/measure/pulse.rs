/// Fraction of the peak height at which the full width is taken.
pub const WIDTH_LEVEL: f64 = 0.01;

/// Largest deviation from the baseline that still counts as no pulse: 1 uV, ngspice's default
/// voltage tolerance, plus a millionth of the baseline.
pub fn noise(baseline: f64) -> f64 {
    1e-6 * (1.0 + baseline.abs())
}

/// Figures of one pulse, in volts and seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct Pulse {
    pub t0: f64,
    pub baseline: f64,
    /// The sample farthest from the baseline in the pulse's direction.
    pub peak: f64,
    /// The peak's time, refined by a parabola through the peak sample and its two neighbours.
    pub peak_time: f64,
    /// Full width at 1 % of the height, None where the pulse stays above 1 % to the window's end.
    pub width: Option<f64>,
    /// Deviation at the window's last sample over the height.
    pub tail: f64,
    /// The largest deviation from the baseline, with its sign.
    pub excursion: f64,
}

impl Pulse {
    pub fn height(&self) -> f64 {
        self.peak - self.baseline
    }

    pub fn peaking_time(&self) -> f64 {
        self.peak_time - self.t0
    }
}

/// Why a window holds no measurable pulse.
#[derive(Clone, Debug, PartialEq)]
pub enum Failure {
    /// Every sample after t0 lies within the noise of the baseline.
    NoPulse { baseline: f64, largest: f64, noise: f64 },
    /// The farthest sample is the window's last, so the pulse may still be growing.
    NotPeaked { last_time: f64 },
}

/// Index of the last sample at or before `t`; None before the first sample.
pub fn index_at(time: &[f64], t: f64) -> Option<usize> {
    time.partition_point(|&s| s <= t).checked_sub(1)
}

/// The value at `t`, linear between samples; None outside the record.
pub fn value_at(time: &[f64], value: &[f64], t: f64) -> Option<f64> {
    let i = index_at(time, t)?;
    if i + 1 == time.len() {
        return (time[i] == t).then_some(value[i]);
    }
    let span = time[i + 1] - time[i];
    let fraction = if span > 0.0 { (t - time[i]) / span } else { 0.0 };
    Some(value[i] + fraction * (value[i + 1] - value[i]))
}

/// The pulse of a step that begins at `start` and has its midpoint at `t0`, from the last sample
/// at or before `start`, whose value is the baseline, to the sample `last`. The caller keeps
/// `start` inside the record and before `last`.
pub fn measure(time: &[f64], value: &[f64], start: f64, t0: f64, last: usize) -> Result<Pulse, Failure> {
    let base = index_at(time, start).expect("the step begins inside the record");
    assert!(base < last && last < time.len(), "the window holds samples after the baseline");
    let baseline = value[base];

    // sign from the larger deviation at or after t0
    let first = time.partition_point(|&s| s < t0).max(base + 1);
    let (mut above, mut below) = ((0.0, base), (0.0, base));
    let mut excursion = 0.0_f64;
    for (i, &v) in value.iter().enumerate().take(last + 1).skip(first) {
        let deviation = v - baseline;
        if deviation > above.0 {
            above = (deviation, i);
        }
        if -deviation > below.0 {
            below = (-deviation, i);
        }
        if deviation.abs() > excursion.abs() {
            excursion = deviation;
        }
    }
    let (sign, (height, peak_index)) = if above.0 >= below.0 { (1.0, above) } else { (-1.0, below) };
    if height <= noise(baseline) {
        return Err(Failure::NoPulse { baseline, largest: height, noise: noise(baseline) });
    }
    if peak_index == last {
        return Err(Failure::NotPeaked { last_time: time[last] });
    }

    let unit = |i: usize| sign * (value[i] - baseline) / height;
    let peak_time = vertex(&time[peak_index - 1..=peak_index + 1], &[unit(peak_index - 1), 1.0, unit(peak_index + 1)]);

    // the crossings nearest the peak on either side
    let leading = (base..peak_index).rev().find(|&j| unit(j) <= WIDTH_LEVEL).expect("the baseline sample lies at 0 %");
    let rising = crossing(time, leading, leading + 1, unit(leading), unit(leading + 1));
    let width = (peak_index + 1..=last)
        .find(|&j| unit(j) <= WIDTH_LEVEL)
        .map(|j| crossing(time, j - 1, j, unit(j - 1), unit(j)) - rising);

    Ok(Pulse {
        t0,
        baseline,
        peak: value[peak_index],
        peak_time,
        width,
        tail: unit(last),
        excursion,
    })
}

/// Time at which the straight line between samples `a` and `b` passes the width level.
fn crossing(time: &[f64], a: usize, b: usize, level_a: f64, level_b: f64) -> f64 {
    time[a] + (time[b] - time[a]) * (WIDTH_LEVEL - level_a) / (level_b - level_a)
}

/// Time of the top of the parabola through three samples whose middle one is the highest.
fn vertex(time: &[f64], value: &[f64]) -> f64 {
    let (left, right) = (time[1] - time[0], time[2] - time[1]);
    if left <= 0.0 || right <= 0.0 {
        return time[1];
    }
    let (rise, fall) = ((value[1] - value[0]) / left, (value[2] - value[1]) / right);
    let curvature = (fall - rise) / (left + right);
    if curvature >= 0.0 {
        return time[1];
    }
    let slope = (rise * right + fall * left) / (left + right);
    (time[1] - slope / (2.0 * curvature)).clamp(time[0], time[2])
}

#[cfg(test)]
mod tests {
    use super::*;

    const TAU: f64 = 100e-9;

    /// A CR-RC pulse of height `height` on a baseline, injected at `t0`, sampled every `step`.
    fn crrc(baseline: f64, height: f64, t0: f64, step: f64, points: usize) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..points).map(|i| i as f64 * step).collect();
        let value = time
            .iter()
            .map(|&t| {
                let x = ((t - t0) / TAU).max(0.0);
                baseline + height * x * (1.0 - x).exp()
            })
            .collect();
        (time, value)
    }

    #[test]
    fn crrc_pulse_figures() {
        let (time, value) = crrc(0.6, 0.68, 100.5e-9, 1e-9, 1200);
        let pulse = measure(&time, &value, 100e-9, 100.5e-9, time.len() - 1).unwrap();
        assert_eq!(pulse.baseline, 0.6);
        assert!((pulse.height() - 0.68).abs() < 0.68 * 2e-5, "{pulse:?}");
        assert!((pulse.peaking_time() / TAU - 1.0).abs() < 1e-4, "{pulse:?}");
        // x e^(1 - x) = 0.01 at x = 0.0036924 and 7.6383521, 7.6346597 apart
        let width = pulse.width.unwrap() / TAU;
        assert!((width - 7.6346597).abs() < 2e-3, "{width}");
        assert!((pulse.excursion - pulse.height()).abs() < 1e-15);
    }

    #[test]
    fn a_negative_pulse_keeps_its_sign() {
        let (time, value) = crrc(0.6, -0.3, 100.5e-9, 1e-9, 1200);
        let pulse = measure(&time, &value, 100e-9, 100.5e-9, time.len() - 1).unwrap();
        assert!(pulse.height() < 0.0);
        assert!((pulse.height() + 0.3).abs() < 0.3 * 2e-5);
        assert!((pulse.peaking_time() / TAU - 1.0).abs() < 1e-4);
        assert!((pulse.width.unwrap() / TAU - 7.6346597).abs() < 2e-3);
        assert!(pulse.excursion < 0.0);
    }

    #[test]
    fn the_larger_deviation_sets_the_sign_in_either_order() {
        // a 10 mV and a 30 mV pulse of opposite signs, the smaller first and then the larger first;
        // the earlier pulse's tail takes 11 e^-10 of its height off the later one's peak
        let pair = |early: f64, late: f64| {
            let (time, first) = crrc(0.0, early, 100e-9, 1e-9, 3000);
            let (_, second) = crrc(0.0, late, 1100e-9, 1e-9, 3000);
            let value: Vec<f64> = first.iter().zip(&second).map(|(a, b)| a + b).collect();
            measure(&time, &value, 0.0, 0.0, time.len() - 1).unwrap()
        };
        for (early, late, worse) in [(-0.01, 0.03, 0.03), (0.01, -0.03, -0.03), (0.03, -0.01, 0.03), (-0.03, 0.01, -0.03)] {
            let pulse = pair(early, late);
            assert!((pulse.excursion - worse).abs() < 1e-5, "{early} then {late}: {pulse:?}");
            assert_eq!(pulse.excursion, pulse.height(), "{early} then {late}");
        }
    }

    #[test]
    fn parabola_finds_a_peak_between_samples() {
        let time = [0.0, 1.0, 3.0];
        // y = 4 - (t - 1.4)^2 has its top at 1.4
        let value: Vec<f64> = time.iter().map(|t| 4.0 - (t - 1.4) * (t - 1.4)).collect();
        assert!((vertex(&time, &value) - 1.4).abs() < 1e-12);
        assert_eq!(vertex(&[0.0, 1.0, 2.0], &[1.0, 1.0, 1.0]), 1.0);
    }

    #[test]
    fn a_tail_above_one_percent_leaves_no_width() {
        let (time, mut value) = crrc(0.6, 0.5, 100e-9, 1e-9, 1200);
        for (t, v) in time.iter().zip(value.iter_mut()) {
            if *t > 100e-9 {
                *v += 0.5 * 0.03;
            }
        }
        let pulse = measure(&time, &value, 100e-9, 100e-9, time.len() - 1).unwrap();
        assert_eq!(pulse.width, None);
        assert!(pulse.tail > 0.029, "{pulse:?}");
        assert!(pulse.peaking_time() > 0.0);
    }

    #[test]
    fn a_width_just_inside_the_record_is_found() {
        // the trailing crossing is at 763.835 ns
        let (time, value) = crrc(0.0, 1.0, 0.0, 1e-9, 765);
        assert!(measure(&time, &value, 0.0, 0.0, time.len() - 1).unwrap().width.is_some());
        let (time, value) = crrc(0.0, 1.0, 0.0, 1e-9, 764);
        assert!(measure(&time, &value, 0.0, 0.0, time.len() - 1).unwrap().width.is_none());
    }

    #[test]
    fn flat_and_unfinished_records_fail() {
        let time: Vec<f64> = (0..100).map(|i| i as f64 * 1e-9).collect();
        let flat = vec![0.6; 100];
        assert!(matches!(measure(&time, &flat, 10e-9, 10e-9, 99), Err(Failure::NoPulse { .. })));
        let within: Vec<f64> = (0..100).map(|i| 0.6 + 1.5e-6 * (i % 2) as f64).collect();
        assert!(matches!(measure(&time, &within, 10e-9, 10e-9, 99), Err(Failure::NoPulse { .. })));
        let above: Vec<f64> = (0..100).map(|i| 0.6 + 1.7e-6 * ((i == 50) as u8 as f64)).collect();
        assert!(measure(&time, &above, 10e-9, 10e-9, 99).is_ok());
        let ramp: Vec<f64> = (0..100).map(|i| 0.6 + 1e-3 * i as f64).collect();
        assert!(matches!(measure(&time, &ramp, 10e-9, 10e-9, 99), Err(Failure::NotPeaked { .. })));
    }

    #[test]
    fn values_between_samples() {
        let time = [0.0, 1.0, 2.0];
        let value = [0.0, 10.0, 30.0];
        assert_eq!(value_at(&time, &value, 1.5), Some(20.0));
        assert_eq!(value_at(&time, &value, 2.0), Some(30.0));
        assert_eq!(value_at(&time, &value, 2.5), None);
        assert_eq!(value_at(&time, &value, -0.5), None);
        assert_eq!(index_at(&time, 1.0), Some(1));
        assert_eq!(index_at(&time, 0.999), Some(0));
    }
}
