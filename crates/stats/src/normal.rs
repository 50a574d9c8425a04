// ============================================================================
// normal.rs  Normal and lognormal CDFs and fits
// ============================================================================

use crate::sample::{check_finite, check_fitted, check_positive, check_spread, mean};
use crate::StatsError;
use std::f64::consts::{FRAC_1_SQRT_2, PI};

// Above this argument exp(t^2) nears overflow and erfc(t) nears underflow,
// so erfcx switches to its asymptotic series.
const ERFCX_SERIES_FROM:  f64   = 25.0;
const ERFCX_SERIES_TERMS: usize = 8;

// Below this argument Phi(z) is under 3e-7 and ln Phi(z) is taken from erfcx
// with the Gaussian factor kept apart, so it stays finite past the f64 range.
const LOG_CDF_ERFCX_BELOW: f64 = -5.0;

// Probability bounds of the central region of the inverse normal approximation
const QUANTILE_CENTRAL_LOW:  f64 = 0.02425;
const QUANTILE_CENTRAL_HIGH: f64 = 1.0 - QUANTILE_CENTRAL_LOW;

// ---- Special functions -----------------------------------------------------

/// Standard normal CDF, Phi(z).
pub fn normal_cdf(z: f64) -> f64 {
    0.5 * libm::erfc(-z * FRAC_1_SQRT_2)
}

/// Natural log of the standard normal CDF, ln Phi(z), finite far into the lower tail.
pub fn log_normal_cdf(z: f64) -> f64 {
    if z.is_nan() {
        return f64::NAN;
    }
    if z < LOG_CDF_ERFCX_BELOW {
        return libm::log(0.5 * erfcx(-z * FRAC_1_SQRT_2)) - 0.5 * z * z;
    }
    if z > 0.0 {
        libm::log1p(-normal_cdf(-z))
    } else {
        libm::log(normal_cdf(z))
    }
}

/// Standard normal density, phi(z).
pub(crate) fn normal_pdf(z: f64) -> f64 {
    libm::exp(-0.5 * z * z) / (2.0 * PI).sqrt()
}

/// Standard normal quantile for p in (0, 1), NaN outside.
pub(crate) fn normal_quantile(p: f64) -> f64 {
    if !(p > 0.0 && p < 1.0) {
        return f64::NAN;
    }

    // Acklam's rational approximation, relative error below 1.2e-9
    const A: [f64; 6] = [
        -3.969_683_028_665_376e1,  2.209_460_984_245_205e2, -2.759_285_104_469_687e2,
         1.383_577_518_672_69e2,  -3.066_479_806_614_716e1,  2.506_628_277_459_239e0,
    ];
    const B: [f64; 5] = [
        -5.447_609_879_822_406e1,  1.615_858_368_580_409e2, -1.556_989_798_598_866e2,
         6.680_131_188_771_972e1, -1.328_068_155_288_572e1,
    ];
    const C: [f64; 6] = [
        -7.784_894_002_430_293e-3, -3.223_964_580_411_365e-1, -2.400_758_277_161_838e0,
        -2.549_732_539_343_734e0,   4.374_664_141_464_968e0,   2.938_163_982_698_783e0,
    ];
    const D: [f64; 4] = [
         7.784_695_709_041_462e-3,  3.224_671_290_700_398e-1,  2.445_134_137_142_996e0,
         3.754_408_661_907_416e0,
    ];
    let tail = |q: f64| {
        (((((C[0] * q + C[1]) * q + C[2]) * q + C[3]) * q + C[4]) * q + C[5])
            / ((((D[0] * q + D[1]) * q + D[2]) * q + D[3]) * q + 1.0)
    };
    let z = if p < QUANTILE_CENTRAL_LOW {
        tail((-2.0 * libm::log(p)).sqrt())
    } else if p > QUANTILE_CENTRAL_HIGH {
        -tail((-2.0 * libm::log1p(-p)).sqrt())
    } else {
        let q = p - 0.5;
        let r = q * q;
        (((((A[0] * r + A[1]) * r + A[2]) * r + A[3]) * r + A[4]) * r + A[5]) * q
            / (((((B[0] * r + B[1]) * r + B[2]) * r + B[3]) * r + B[4]) * r + 1.0)
    };

    // One Halley step on Phi(z) - p, leaving the rounding of Phi
    let error = normal_cdf(z) - p;
    let ratio = error / normal_pdf(z);
    z - ratio / (1.0 + 0.5 * z * ratio)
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
