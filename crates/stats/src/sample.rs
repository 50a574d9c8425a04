// ============================================================================
// sample.rs  Shared checks on sample slices
// ============================================================================

use crate::StatsError;
use std::cmp::Ordering;

/// Fail unless the sample holds at least `needed` finite values.
pub(crate) fn check_finite(samples: &[f64], needed: usize) -> Result<(), StatsError> {
    if samples.len() < needed {
        return Err(StatsError::TooFewSamples { needed, found: samples.len() });
    }
    match samples.iter().position(|x| !x.is_finite()) {
        Some(index) => Err(StatsError::NonFiniteSample { index, value: samples[index] }),
        None => Ok(()),
    }
}

/// Fail unless every value plus the offset is positive.
pub(crate) fn check_positive(samples: &[f64], offset: f64) -> Result<(), StatsError> {
    match samples.iter().position(|x| (x + offset).partial_cmp(&0.0) != Some(Ordering::Greater)) {
        Some(index) => Err(StatsError::NonPositiveSample { index, value: samples[index], offset }),
        None => Ok(()),
    }
}

/// Fail when every value is the same.
pub(crate) fn check_spread(samples: &[f64]) -> Result<(), StatsError> {
    let first = samples[0];
    if samples.iter().all(|&x| x == first) {
        return Err(StatsError::ZeroSpread);
    }
    Ok(())
}

/// Fail unless the fitted quantity is finite and positive.
pub(crate) fn check_fitted(quantity: &'static str, value: f64) -> Result<f64, StatsError> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(StatsError::NotRepresentable { quantity, value })
    }
}

/// Arithmetic mean, plain left-to-right sum.
pub(crate) fn mean(samples: &[f64]) -> f64 {
    samples.iter().sum::<f64>() / samples.len() as f64
}
