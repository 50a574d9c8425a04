// ============================================================================
// normal.rs  Normal and lognormal CDFs and fits
// ============================================================================

use crate::sample::{check_finite, check_fitted, check_positive, check_spread, mean};
use crate::StatsError;
use std::f64::consts::{FRAC_1_SQRT_2, PI};

// Above this argument exp(t^2) nears overflow and erfc(t) nears underflow,
// so erfcx switches to its asymptotic series.
const ERFCX_SERIES_FROM: f64 = 25.0;
const ERFCX_SERIES_TERMS: usize = 8;

// ---- Special functions -----------------------------------------------------

/// Standard normal CDF, Phi(z).
pub fn normal_cdf(z: f64) -> f64 {
    0.5 * libm::erfc(-z * FRAC_1_SQRT_2)
}

/// Scaled complementary error function, exp(t^2) erfc(t).
pub fn erfcx(t: f64) -> f64 {
    if t.is_nan() {
        return f64::NAN;
    }
    if t < ERFCX_SERIES_FROM {
        return libm::exp(t * t) * libm::erfc(t);
    }

    // 1/(t sqrt(pi)) * sum (-1)^k (2k-1)!! / (2t^2)^k
    let step = 1.0 / (2.0 * t * t);
    let mut term = 1.0;
    let mut sum = 1.0;
    for k in 1..=ERFCX_SERIES_TERMS {
        term *= -((2 * k - 1) as f64) * step;
        sum += term;
    }
    sum / (t * PI.sqrt())
}

// ---- Normal ----------------------------------------------------------------

/// Normal maximum-likelihood fit (sd with divisor n).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NormalFit {
    /// Sample mean.
    pub mean: f64,
    /// Standard deviation with divisor n.
    pub sd:   f64,
    /// Sample count.
    pub n:    usize,
}

impl NormalFit {
    /// Fitted CDF at x.
    pub fn cdf(&self, x: f64) -> f64 {
        normal_cdf((x - self.mean) / self.sd)
    }
}

/// Fit a normal distribution by maximum likelihood.
pub fn fit_normal(samples: &[f64]) -> Result<NormalFit, StatsError> {
    check_finite(samples, 2)?;
    check_spread(samples)?;

    let n = samples.len();
    let mean = mean(samples);
    let variance = samples.iter().map(|x| (x - mean) * (x - mean)).sum::<f64>() / n as f64;
    let sd = check_fitted("normal sd", variance.sqrt())?;

    Ok(NormalFit { mean, sd, n })
}

// ---- Lognormal -------------------------------------------------------------

/// Lognormal maximum-likelihood fit (moments of ln x, divisor n).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LognormalFit {
    /// Mean of ln x.
    pub mu_log:    f64,
    /// Standard deviation of ln x with divisor n.
    pub sigma_log: f64,
    /// Sample count.
    pub n:         usize,
}

impl LognormalFit {
    /// Fitted CDF at x, zero for x <= 0.
    pub fn cdf(&self, x: f64) -> f64 {
        if x <= 0.0 {
            return 0.0;
        }
        normal_cdf((libm::log(x) - self.mu_log) / self.sigma_log)
    }
}

/// Fit a lognormal distribution by maximum likelihood.
pub fn fit_lognormal(samples: &[f64]) -> Result<LognormalFit, StatsError> {
    check_finite(samples, 2)?;
    check_positive(samples, 0.0)?;
    check_spread(samples)?;

    let logs: Vec<f64> = samples.iter().map(|&x| libm::log(x)).collect();
    let n = logs.len();
    let mu_log = mean(&logs);
    let variance = logs.iter().map(|y| (y - mu_log) * (y - mu_log)).sum::<f64>() / n as f64;
    let sigma_log = check_fitted("lognormal sigma", variance.sqrt())?;

    Ok(LognormalFit { mu_log, sigma_log, n })
}
