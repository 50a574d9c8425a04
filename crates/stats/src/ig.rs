// ============================================================================
// ig.rs  Inverse Gaussian density, CDF and fit
// ============================================================================

use crate::normal::{erfcx, log_normal_cdf, normal_cdf};
use crate::sample::{check_finite, check_fitted, check_positive, check_spread, mean};
use crate::StatsError;
use std::f64::consts::{FRAC_1_SQRT_2, PI};

// ---- Density and CDF -------------------------------------------------------

/// True when mu and lambda are positive finite numbers.
fn valid_parameters(mu: f64, lambda: f64) -> bool {
    mu.is_finite() && mu > 0.0 && lambda.is_finite() && lambda > 0.0
}

/// IG density with mean mu and shape lambda, zero for x <= 0 and NaN for bad parameters.
pub fn ig_pdf(x: f64, mu: f64, lambda: f64) -> f64 {
    if !valid_parameters(mu, lambda) || x.is_nan() {
        return f64::NAN;
    }
    if x <= 0.0 || x.is_infinite() {
        return 0.0;
    }

    // Taken through logs so that x^3 cannot underflow for tiny x
    let log_density = 0.5 * libm::log(lambda / (2.0 * PI))
        - 1.5 * libm::log(x)
        - lambda * (x - mu) * (x - mu) / (2.0 * mu * mu * x);
    libm::exp(log_density)
}

/// Arguments a = sqrt(lambda/x) (x/mu - 1) and b = sqrt(lambda/x) (x/mu + 1) of the IG CDF.
fn cdf_arguments(x: f64, mu: f64, lambda: f64) -> (f64, f64) {
    let root = (lambda / x).sqrt();
    if root > 0.0 && root.is_finite() {
        return (root * (x / mu - 1.0), root * (x / mu + 1.0));
    }

    // lambda/x left the f64 range, so the root is split between lambda and x
    // to keep a zero or infinite root from meeting an infinite or zero factor.
    let scale = lambda.sqrt();
    let r = x.sqrt();
    (scale * (r / mu - 1.0 / r), scale * (r / mu + 1.0 / r))
}

/// IG CDF with mean mu and shape lambda, zero for x <= 0 and NaN for bad parameters.
pub fn ig_cdf(x: f64, mu: f64, lambda: f64) -> f64 {
    if !valid_parameters(mu, lambda) || x.is_nan() {
        return f64::NAN;
    }
    if x <= 0.0 {
        return 0.0;
    }
    if x.is_infinite() {
        return 1.0;
    }

    // F = Phi(a) + exp(2 lambda/mu) Phi(-b), the second term summed in logs
    let (a, b) = cdf_arguments(x, mu, lambda);
    let drift = 2.0 * lambda / mu;
    let exponent = if drift.is_finite() {
        drift + log_normal_cdf(-b)
    } else {
        // Where 2 lambda/mu overflows the exponent comes from the identity
        // 2 lambda/mu - b^2/2 = -a^2/2, as b^2/2 overflows too and the sum
        // would be infinity less infinity.
        libm::log(0.5 * erfcx(b * FRAC_1_SQRT_2)) - 0.5 * a * a
    };
    (normal_cdf(a) + libm::exp(exponent)).min(1.0)
}

/// IG quantile at probability p in (0, 1): Newton steps on the CDF from the mean, kept
/// inside a bracket that grows until it holds p and halves when a step leaves it.
pub fn ig_quantile(p: f64, mu: f64, lambda: f64) -> Result<f64, StatsError> {
    if !(p > 0.0 && p < 1.0) {
        return Err(StatsError::InvalidParameter { name: "probability", value: p });
    }
    if !(mu.is_finite() && mu > 0.0) {
        return Err(StatsError::InvalidParameter { name: "mu", value: mu });
    }
    if !(lambda.is_finite() && lambda > 0.0) {
        return Err(StatsError::InvalidParameter { name: "lambda", value: lambda });
    }
    let (mut low, mut high) = (0.0, mu);
    for _ in 0..200 {
        if ig_cdf(high, mu, lambda) >= p {
            break;
        }
        high *= 2.0;
    }
    let mut x = mu.min(high);
    for _ in 0..200 {
        let f = ig_cdf(x, mu, lambda) - p;
        if f == 0.0 {
            return Ok(x);
        }
        if f < 0.0 {
            low = x;
        } else {
            high = x;
        }
        let density = ig_pdf(x, mu, lambda);
        let newton = x - f / density;
        let next = if density > 0.0 && newton > low && newton < high { newton } else { 0.5 * (low + high) };
        if (next - x).abs() <= 1e-14 * x.abs() || high - low <= 1e-14 * high {
            return Ok(next);
        }
        x = next;
    }
    Err(StatsError::CountTooSmall { name: "steps of the IG quantile", value: 200, minimum: 201 })
}

// ---- Fit -------------------------------------------------------------------

/// IG maximum-likelihood fit to x + offset.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct IgFit {
    /// Mean of the shifted values.
    pub mu:     f64,
    /// Shape parameter.
    pub lambda: f64,
    /// Offset added to every sample before the fit.
    pub offset: f64,
    /// Sample count.
    pub n:      usize,
}

impl IgFit {
    /// Fitted CDF at x, that is ig_cdf(x + offset).
    pub fn cdf(&self, x: f64) -> f64 {
        ig_cdf(x + self.offset, self.mu, self.lambda)
    }

    /// Fitted density at x, that is ig_pdf(x + offset).
    pub fn pdf(&self, x: f64) -> f64 {
        ig_pdf(x + self.offset, self.mu, self.lambda)
    }

    /// Mean on the caller's time axis, mu - offset.
    pub fn mean(&self) -> f64 {
        self.mu - self.offset
    }

    /// Standard deviation, sqrt(mu^3/lambda).
    pub fn sd(&self) -> f64 {
        (self.mu * self.mu * self.mu / self.lambda).sqrt()
    }

    /// Skewness, 3 sqrt(mu/lambda).
    pub fn skewness(&self) -> f64 {
        3.0 * self.cv()
    }

    /// Coefficient of variation of the shifted values, sqrt(mu/lambda).
    pub fn cv(&self) -> f64 {
        (self.mu / self.lambda).sqrt()
    }
}

/// Fit an IG to the sample by maximum likelihood.
pub fn fit_ig(samples: &[f64]) -> Result<IgFit, StatsError> {
    fit_ig_offset(samples, 0.0)
}

/// Fit an IG to x_i + offset by maximum likelihood.
pub fn fit_ig_offset(samples: &[f64], offset: f64) -> Result<IgFit, StatsError> {
    if !offset.is_finite() {
        return Err(StatsError::NonFiniteOffset { offset });
    }
    check_finite(samples, 2)?;
    check_positive(samples, offset)?;

    // Spread is checked after the shift because a large offset can round
    // nearby values together
    let shifted: Vec<f64> = samples.iter().map(|x| x + offset).collect();
    check_spread(&shifted)?;

    let mu = check_fitted("IG mu", mean(&shifted))?;
    let inverse_mu = 1.0 / mu;
    let inverse_lambda = shifted.iter().map(|x| 1.0 / x - inverse_mu).sum::<f64>()
        / shifted.len() as f64;
    let inverse_lambda = check_fitted("IG 1/lambda", inverse_lambda)?;
    let lambda = check_fitted("IG lambda", 1.0 / inverse_lambda)?;

    Ok(IgFit { mu, lambda, offset, n: samples.len() })
}
