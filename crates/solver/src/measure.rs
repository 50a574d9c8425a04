// ---------------------------------------------------------------------------
// measure.rs : threshold crossings of traced waveforms
// ---------------------------------------------------------------------------

/// Time of the `count`-th crossing of `level` in the given direction, by linear
/// interpolation between samples, as ngspice's `meas ... val=X rise=N` finds it.
pub fn crossing(times: &[f64], values: &[f64], level: f64, rising: bool, count: usize) -> Option<f64> {
    let mut seen = 0;
    for k in 1..times.len().min(values.len()) {
        let (a, b) = (values[k - 1] - level, values[k] - level);
        let crosses = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
        if crosses {
            seen += 1;
            if seen == count {
                let share = a / (a - b);
                return Some(times[k - 1] + share * (times[k] - times[k - 1]));
            }
        }
    }
    None
}

/// Value at time `t` by linear interpolation; None outside the samples.
pub fn value_at(times: &[f64], values: &[f64], t: f64) -> Option<f64> {
    let k = times.partition_point(|x| *x < t);
    if k == 0 {
        return (times.first() == Some(&t)).then(|| values[0]);
    }
    if k == times.len() {
        return None;
    }
    let share = (t - times[k - 1]) / (times[k] - times[k - 1]);
    Some(values[k - 1] + share * (values[k] - values[k - 1]))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossings_in_both_directions() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 0.0, 1.0, 0.0];
        assert_eq!(crossing(&t, &v, 0.5, true, 1), Some(0.5));
        assert_eq!(crossing(&t, &v, 0.5, true, 2), Some(2.5));
        assert_eq!(crossing(&t, &v, 0.25, false, 1), Some(1.75));
        assert_eq!(crossing(&t, &v, 0.5, true, 3), None);
        assert_eq!(crossing(&t, &v, 2.0, true, 1), None);
    }

    #[test]
    fn values_between_samples() {
        let t = [0.0, 1.0, 3.0];
        let v = [0.0, 1.0, 0.0];
        assert_eq!(value_at(&t, &v, 2.0), Some(0.5));
        assert_eq!(value_at(&t, &v, 0.0), Some(0.0));
        assert_eq!(value_at(&t, &v, 3.5), None);
    }
}
