// ============================================================================
// figures.rs  CDF deviation figures, gate and worst pick
// ============================================================================

use crate::sample::check_finite;
use crate::StatsError;

// ---- Limits ----------------------------------------------------------------

/// Bound on the average CDF deviation of a fit against its own samples.
pub const AVERAGE_DEVIATION_BOUND: f64 = 0.05;

/// Quantile levels, in percent, of the pointwise deviation.
pub const QUANTILE_PERCENTS: [usize; 5] = [10, 25, 50, 75, 90];

// ---- Figures ---------------------------------------------------------------

/// Deviation of a fitted CDF from a sample, as absolute probabilities.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CdfFigures {
    /// Mean of |F(x_i) - (i - 0.5)/n| over the sorted sample.
    pub average:       f64,
    /// |F(q) - F_n(q)| at the quantiles of QUANTILE_PERCENTS.
    pub pointwise:     [f64; 5],
    /// Largest of the five pointwise values.
    pub pointwise_max: f64,
    /// Kolmogorov-Smirnov distance, sup |F - F_n|.
    pub ks:            f64,
    /// Sample count, censored values and failures included.
    pub n:             usize,
}

/// Average, pointwise and KS deviation of `cdf` from the sample.
pub fn cdf_figures(samples: &[f64], cdf: &dyn Fn(f64) -> f64) -> Result<CdfFigures, StatsError> {
    cdf_figures_censored(samples, &[], cdf)
}

/// The figures of a sample with right-censored values: each censored value is known only
/// to exceed its censoring time and takes one of the top ranks, so ranks run over all n
/// values while the average and KS are taken over the observed ones. A quantile that falls
/// among the censored ranks is judged at the smallest censoring time, where the empirical
/// CDF is the observed share. With nothing censored these are the plain figures.
pub fn cdf_figures_censored(observed: &[f64], censored: &[f64], cdf: &dyn Fn(f64) -> f64) -> Result<CdfFigures, StatsError> {
    cdf_figures_defective(observed, censored, 0, cdf)
}

/// The censored figures of a sample with `failed` logic failures among its n values.
///
/// A failure never switches, so it is never a delay: the judged model CDF is
/// (1 - failed/n) F(x) against the empirical CDF over all n values. A quantile
/// beyond the observed ranks with nothing censored is judged at +infinity, where
/// the model gives 1 - failed/n and the empirical CDF the observed share.
pub fn cdf_figures_defective(
    observed: &[f64],
    censored: &[f64],
    failed: usize,
    cdf: &dyn Fn(f64) -> f64,
) -> Result<CdfFigures, StatsError> {
    check_finite(observed, 1)?;
    if !censored.is_empty() {
        check_finite(censored, 1)?;
    }

    let mut sorted = observed.to_vec();
    sorted.sort_by(f64::total_cmp);
    let seen = sorted.len();
    let n = seen + censored.len() + failed;
    let count = n as f64;

    // Switching share 1 - failed/n, exactly 1 with no failure
    let share = (n - failed) as f64 / count;

    // Judged CDF at every observed point
    let value_at = |x: f64| -> Result<f64, StatsError> {
        let value = cdf(x);
        if !(0.0..=1.0).contains(&value) {
            return Err(StatsError::CdfOutOfRange { x, value });
        }
        Ok(share * value)
    };
    let fitted: Vec<f64> = sorted.iter().map(|&x| value_at(x)).collect::<Result<_, _>>()?;

    // Average and KS
    let mut total = 0.0;
    let mut ks: f64 = 0.0;
    for (i, &f) in fitted.iter().enumerate() {
        let rank = (i + 1) as f64;
        total += (f - (rank - 0.5) / count).abs();
        ks = ks.max((f - rank / count).abs()).max((f - (rank - 1.0) / count).abs());
    }
    let average = total / seen as f64;

    // Pointwise, q = x_k with k = ceil(p n) taken in integers to avoid rounding
    let first_censored = censored.iter().copied().fold(f64::INFINITY, f64::min);
    let mut pointwise = [0.0; 5];
    for (slot, &percent) in pointwise.iter_mut().zip(QUANTILE_PERCENTS.iter()) {
        let k = ((percent * n).div_ceil(100)).max(1);
        *slot = if k <= seen {
            let quantile = sorted[k - 1];
            let at_or_below = sorted.partition_point(|&x| x <= quantile);
            (fitted[k - 1] - at_or_below as f64 / count).abs()
        } else if censored.is_empty() {
            (share - seen as f64 / count).abs()
        } else {
            (value_at(first_censored)? - seen as f64 / count).abs()
        };
    }
    let pointwise_max = pointwise.iter().copied().fold(0.0, f64::max);

    Ok(CdfFigures { average, pointwise, pointwise_max, ks, n })
}

// ---- Gate ------------------------------------------------------------------

/// True when the average deviation is within AVERAGE_DEVIATION_BOUND; NaN and infinity fail.
pub fn average_passes(average: f64) -> bool {
    average.is_finite() && average <= AVERAGE_DEVIATION_BOUND
}

// ---- Worst figure ----------------------------------------------------------

/// Index of the largest value, NaN counted above every number and the first of equals
/// kept; none for an empty list. For checks that must report a figure that is not a
/// number as their worst rather than fail on it.
pub fn worst_index(values: &[f64]) -> Option<usize> {
    let mut worst: Option<usize> = None;
    for (k, &value) in values.iter().enumerate() {
        let larger = match worst {
            None => true,
            Some(w) => !values[w].is_nan() && (value.is_nan() || value > values[w]),
        };
        if larger {
            worst = Some(k);
        }
    }
    worst
}

/// Entry with the largest figure, the first of equals; NaN or infinity is an error.
pub fn worst_figure<N: AsRef<str>>(entries: &[(N, f64)]) -> Result<&(N, f64), StatsError> {
    if let Some((name, value)) = entries.iter().find(|(_, value)| !value.is_finite()) {
        return Err(StatsError::NonFiniteFigure { name: name.as_ref().to_string(), value: *value });
    }

    let mut worst = entries.first().ok_or(StatsError::NoFigures)?;
    for entry in &entries[1..] {
        if entry.1 > worst.1 {
            worst = entry;
        }
    }
    Ok(worst)
}
