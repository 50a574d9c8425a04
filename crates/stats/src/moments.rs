// ============================================================================
// moments.rs  Sample moments for reports
// ============================================================================

use crate::sample::{check_finite, check_fitted, check_spread, mean};
use crate::StatsError;

/// Sample mean, standard deviation and skewness.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Moments {
    /// Sample mean.
    pub mean:     f64,
    /// Standard deviation with divisor n - 1.
    pub sd:       f64,
    /// Moment coefficient of skewness m3 / m2^1.5, central moments with divisor n.
    pub skewness: f64,
    /// Sample count.
    pub n:        usize,
}

/// Mean, sd (divisor n - 1) and skewness of at least two spread values.
pub fn sample_moments(samples: &[f64]) -> Result<Moments, StatsError> {
    check_finite(samples, 2)?;
    check_spread(samples)?;

    let n = samples.len();
    let count = n as f64;
    let mean = mean(samples);

    // Central sums
    let mut sum2 = 0.0;
    let mut sum3 = 0.0;
    for &x in samples {
        let d = x - mean;
        sum2 += d * d;
        sum3 += d * d * d;
    }

    let m2 = sum2 / count;
    let m3 = sum3 / count;
    let sd = check_fitted("sd", (sum2 / (count - 1.0)).sqrt())?;
    let skewness = m3 / (m2 * m2.sqrt());
    if !skewness.is_finite() {
        return Err(StatsError::NotRepresentable { quantity: "skewness", value: skewness });
    }

    Ok(Moments { mean, sd, skewness, n })
}
