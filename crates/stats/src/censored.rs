// ============================================================================
// censored.rs  Maximum-likelihood fits with right-censored samples
// ============================================================================

use crate::ig::{fit_ig_offset, IgFit};
use crate::normal::{erfcx, fit_lognormal, fit_normal, normal_cdf, LognormalFit, NormalFit};
use crate::sample::{check_finite, check_fitted, check_positive};
use crate::StatsError;
use std::f64::consts::{FRAC_1_SQRT_2, PI};

// ---- Settings --------------------------------------------------------------

/// Newton steps allowed before a fit is declared not to converge.
const MAX_NEWTON_STEPS: usize = 100;
/// Step halvings allowed in one line search.
const MAX_HALVINGS:     usize = 60;
/// Largest parameter change, in the scaled parameters, taken as converged.
const STEP_TOLERANCE:   f64   = 1e-10;
/// Steps shorter than this, in the scaled parameters, skip the line search.
const WHOLE_STEP_BELOW: f64   = 1e-6;
/// Sufficient-increase fraction of the line search.
const ARMIJO_FRACTION:  f64   = 1e-4;
/// Difference step of the Hessian, in the scaled parameters.
const HESSIAN_STEP:     f64   = 1e-5;
/// Smallest curvature kept, relative to the largest diagonal curvature.
const CURVATURE_FLOOR:  f64   = 1e-6;

// ---- Log survival functions ------------------------------------------------

/// ln(1 - Phi(z)), finite far into the upper tail.
pub fn normal_log_survival(z: f64) -> f64 {
    if z.is_nan() {
        return f64::NAN;
    }
    if z == f64::INFINITY {
        return f64::NEG_INFINITY;
    }
    if z <= 0.0 {
        return libm::log(normal_cdf(-z));
    }

    // 1 - Phi(z) = erfcx(z/sqrt 2) exp(-z^2/2) / 2, kept apart to avoid underflow
    libm::log(0.5 * erfcx(z * FRAC_1_SQRT_2)) - 0.5 * z * z
}

/// Inverse Mills ratio phi(z) / (1 - Phi(z)).
fn normal_hazard(z: f64) -> f64 {
    if z > 0.0 {
        (2.0 / PI).sqrt() / erfcx(z * FRAC_1_SQRT_2)
    } else {
        libm::exp(-0.5 * z * z) / (2.0 * PI).sqrt() / normal_cdf(-z)
    }
}

/// IG log survival at one censoring time, with the terms its gradient needs.
struct IgTail {
    /// ln(1 - F(x)).
    log_survival: f64,
    /// sqrt(lambda/x).
    root:         f64,
    /// erfcx(b/sqrt 2) with b = sqrt(lambda/x) (x/mu + 1).
    erfcx_b:      f64,
    /// exp(-a^2/2) / (1 - F(x)) with a = sqrt(lambda/x) (x/mu - 1).
    ratio:        f64,
}

/// IG tail terms for x > 0 and valid mu and lambda.
fn ig_tail(x: f64, mu: f64, lambda: f64) -> IgTail {
    let root = (lambda / x).sqrt();
    let a = root * (x / mu - 1.0);
    let erfcx_b = erfcx(root * (x / mu + 1.0) * FRAC_1_SQRT_2);

    // 1 - F = Phi(-a) - exp(2 lambda/mu) Phi(-b), and the second term equals
    // erfcx(b/sqrt 2) exp(-a^2/2) / 2. Above the mean Phi(-a) is written the
    // same way, so that exp(-a^2/2) factors out and only a difference of
    // erfcx values remains.
    if a > 0.0 {
        let scaled = 0.5 * (erfcx(a * FRAC_1_SQRT_2) - erfcx_b);
        IgTail {
            log_survival: libm::log(scaled) - 0.5 * a * a,
            root,
            erfcx_b,
            ratio: 1.0 / scaled,
        }
    } else {
        let gaussian = libm::exp(-0.5 * a * a);
        let survival = normal_cdf(-a) - 0.5 * erfcx_b * gaussian;
        IgTail { log_survival: libm::log(survival), root, erfcx_b, ratio: gaussian / survival }
    }
}

/// ln(1 - F(x)) of the IG with mean mu and shape lambda, finite far into the tail.
pub fn ig_log_survival(x: f64, mu: f64, lambda: f64) -> f64 {
    let valid = mu.is_finite() && mu > 0.0 && lambda.is_finite() && lambda > 0.0;
    if !valid || x.is_nan() {
        return f64::NAN;
    }
    if x <= 0.0 {
        return 0.0;
    }
    if x.is_infinite() {
        return f64::NEG_INFINITY;
    }
    ig_tail(x, mu, lambda).log_survival
}

// ---- Maximiser -------------------------------------------------------------

/// Log-likelihood, less its constant terms, and its gradient at one point.
#[derive(Debug, Clone, Copy)]
pub(crate) struct Objective {
    pub(crate) value:    f64,
    pub(crate) gradient: [f64; 2],
}

impl Objective {
    fn is_finite(&self) -> bool {
        self.value.is_finite() && self.gradient.iter().all(|g| g.is_finite())
    }
}

/// Error for a maximiser limit that ran out before convergence.
fn not_converged(name: &'static str, value: usize) -> StatsError {
    // StatsError has no convergence variant, so the exhausted limit is
    // reported as a count one short of what the fit needed.
    StatsError::CountTooSmall { name, value, minimum: value + 1 }
}

/// Error for a log-likelihood or step that left the range of f64.
fn unrepresentable_likelihood(value: f64) -> StatsError {
    StatsError::NotRepresentable { quantity: "censored log-likelihood", value }
}

/// Hessian by central differences of the analytic gradient.
fn hessian(
    evaluate: &impl Fn([f64; 2]) -> Objective,
    theta: [f64; 2],
) -> Result<[[f64; 2]; 2], StatsError> {
    let mut columns = [[0.0; 2]; 2];
    for (j, column) in columns.iter_mut().enumerate() {
        let mut above = theta;
        let mut below = theta;
        above[j] += HESSIAN_STEP;
        below[j] -= HESSIAN_STEP;

        let upper = evaluate(above);
        let lower = evaluate(below);
        if !upper.is_finite() || !lower.is_finite() {
            return Err(unrepresentable_likelihood(f64::NAN));
        }
        *column = [
            (upper.gradient[0] - lower.gradient[0]) / (2.0 * HESSIAN_STEP),
            (upper.gradient[1] - lower.gradient[1]) / (2.0 * HESSIAN_STEP),
        ];
    }

    let cross = 0.5 * (columns[0][1] + columns[1][0]);
    Ok([[columns[0][0], cross], [cross, columns[1][1]]])
}

/// Newton ascent step, with the curvature raised where the surface is not concave.
fn ascent_step(hessian: [[f64; 2]; 2], gradient: [f64; 2]) -> [f64; 2] {
    // Curvature of the negated log-likelihood
    let p = -hessian[0][0];
    let q = -hessian[0][1];
    let r = -hessian[1][1];

    // Smallest eigenvalue held above a floor
    let half_trace = 0.5 * (p + r);
    let radius = (0.25 * (p - r) * (p - r) + q * q).sqrt();
    let smallest = half_trace - radius;
    let floor = CURVATURE_FLOOR * p.abs().max(r.abs());
    let shift = if smallest < floor { floor - smallest } else { 0.0 };
    let p = p + shift;
    let r = r + shift;

    let determinant = p * r - q * q;
    [
        (r * gradient[0] - q * gradient[1]) / determinant,
        (p * gradient[1] - q * gradient[0]) / determinant,
    ]
}

/// Point reached by the damped Newton ascent, and why it stopped if not converged.
pub(crate) struct Ascent {
    pub(crate) theta:   [f64; 2],
    pub(crate) outcome: Result<(), StatsError>,
}

/// Maximise a smooth 2-D log-likelihood from `start` by damped Newton steps.
fn maximise(
    start: [f64; 2],
    evaluate: impl Fn([f64; 2]) -> Objective,
) -> Result<[f64; 2], StatsError> {
    let ascent = ascend(start, evaluate);
    ascent.outcome.map(|_| ascent.theta)
}

/// Damped Newton ascent from `start`, keeping the last accepted point when it fails.
pub(crate) fn ascend(start: [f64; 2], evaluate: impl Fn([f64; 2]) -> Objective) -> Ascent {
    let stop = |theta: [f64; 2], error: StatsError| Ascent { theta, outcome: Err(error) };

    let mut theta = start;
    let mut here = evaluate(theta);
    if !here.is_finite() {
        return stop(theta, unrepresentable_likelihood(here.value));
    }

    for _ in 0..MAX_NEWTON_STEPS {
        let curvature = match hessian(&evaluate, theta) {
            Ok(curvature) => curvature,
            Err(error) => return stop(theta, error),
        };
        let step = ascent_step(curvature, here.gradient);
        if !step.iter().all(|s| s.is_finite()) {
            return stop(theta, unrepresentable_likelihood(here.value));
        }
        let length = step[0].abs().max(step[1].abs());
        if length < STEP_TOLERANCE {
            return Ascent { theta: [theta[0] + step[0], theta[1] + step[1]], outcome: Ok(()) };
        }

        // Take short steps whole. The log-likelihood change they bring is
        // below its own rounding, so a line search would only stall there.
        if length < WHOLE_STEP_BELOW {
            let next = [theta[0] + step[0], theta[1] + step[1]];
            let there = evaluate(next);
            if !there.is_finite() {
                return stop(theta, unrepresentable_likelihood(there.value));
            }
            theta = next;
            here = there;
            continue;
        }

        // Backtracking line search
        let slope = here.gradient[0] * step[0] + here.gradient[1] * step[1];
        let mut fraction = 1.0;
        let mut accepted = None;
        for _ in 0..MAX_HALVINGS {
            let trial = [theta[0] + fraction * step[0], theta[1] + fraction * step[1]];
            let there = evaluate(trial);
            let floor = here.value + ARMIJO_FRACTION * fraction * slope;
            if there.is_finite() && there.value > here.value && there.value >= floor {
                accepted = Some((trial, there));
                break;
            }
            fraction *= 0.5;
        }

        match accepted {
            Some((trial, there)) => {
                theta = trial;
                here = there;
            }
            None => return stop(theta, not_converged("step halvings of the censored fit", MAX_HALVINGS)),
        }
    }

    stop(theta, not_converged("Newton steps of the censored fit", MAX_NEWTON_STEPS))
}

// ---- Inverse Gaussian ------------------------------------------------------

/// IG log-likelihood in (ln mu, ln lambda) for shifted observed and censored values.
pub(crate) fn ig_objective(observed: &[f64], censored: &[f64], theta: [f64; 2]) -> Objective {
    let mu = libm::exp(theta[0]);
    let lambda = libm::exp(theta[1]);

    // Exact observations
    let count = observed.len() as f64;
    let mut deviance = 0.0;
    let mut excess = 0.0;
    for &x in observed {
        deviance += (x - mu) * (x - mu) / x;
        excess += x - mu;
    }
    let spread = lambda * deviance / (2.0 * mu * mu);
    let mut value = 0.5 * count * theta[1] - spread;
    let mut gradient = [lambda * excess / (mu * mu), 0.5 * count - spread];

    // Censored observations
    for &c in censored {
        let tail = ig_tail(c, mu, lambda);
        let drift = lambda / mu * tail.erfcx_b;
        value += tail.log_survival;
        gradient[0] += drift * tail.ratio;
        gradient[1] += (tail.root / (2.0 * PI).sqrt() - drift) * tail.ratio;
    }

    Objective { value, gradient }
}

/// Fit an IG by maximum likelihood to exact and right-censored values.
///
/// Each censored value is the end of its observation window, and the fitted n
/// counts exact and censored values together. Without censored values the
/// result is exactly that of `fit_ig`.
pub fn fit_ig_censored(observed: &[f64], censored: &[f64]) -> Result<IgFit, StatsError> {
    fit_ig_offset_censored(observed, censored, 0.0)
}

/// Fit an IG to x_i + offset with right-censored values c_j + offset.
///
/// At least two spread exact values are needed. An error on a censored value
/// gives its index within `censored`.
pub fn fit_ig_offset_censored(
    observed: &[f64],
    censored: &[f64],
    offset: f64,
) -> Result<IgFit, StatsError> {
    let start = fit_ig_offset(observed, offset)?;
    if censored.is_empty() {
        return Ok(start);
    }
    check_finite(censored, 0)?;
    check_positive(censored, offset)?;

    let observed: Vec<f64> = observed.iter().map(|x| x + offset).collect();
    let censored: Vec<f64> = censored.iter().map(|c| c + offset).collect();
    let theta = maximise([libm::log(start.mu), libm::log(start.lambda)], |theta| {
        ig_objective(&observed, &censored, theta)
    })?;

    let mu = check_fitted("IG mu", libm::exp(theta[0]))?;
    let lambda = check_fitted("IG lambda", libm::exp(theta[1]))?;
    Ok(IgFit { mu, lambda, offset, n: observed.len() + censored.len() })
}

// ---- Normal and lognormal --------------------------------------------------

/// Normal log-likelihood in ((m - m0)/s0, ln(s/s0)).
fn normal_objective(
    observed: &[f64],
    censored: &[f64],
    start: &NormalFit,
    theta: [f64; 2],
) -> Objective {
    let mean = start.mean + start.sd * theta[0];
    let sd = start.sd * libm::exp(theta[1]);

    // Exact observations
    let mut value = -(observed.len() as f64) * libm::log(sd);
    let mut gradient = [0.0; 2];
    for &x in observed {
        let z = (x - mean) / sd;
        value -= 0.5 * z * z;
        gradient[0] += z;
        gradient[1] += z * z - 1.0;
    }

    // Censored observations
    for &c in censored {
        let z = (c - mean) / sd;
        let hazard = normal_hazard(z);
        value += normal_log_survival(z);
        gradient[0] += hazard;
        gradient[1] += hazard * z;
    }

    gradient[0] *= start.sd / sd;
    Objective { value, gradient }
}

/// Mean and sd of a normal fitted to exact and censored values, from `start`.
fn normal_censored_parameters(
    observed: &[f64],
    censored: &[f64],
    start: &NormalFit,
) -> Result<(f64, f64), StatsError> {
    let theta = maximise([0.0, 0.0], |theta| normal_objective(observed, censored, start, theta))?;

    let mean = start.mean + start.sd * theta[0];
    if !mean.is_finite() {
        return Err(StatsError::NotRepresentable { quantity: "normal mean", value: mean });
    }
    let sd = check_fitted("normal sd", start.sd * libm::exp(theta[1]))?;
    Ok((mean, sd))
}

/// Fit a normal distribution by maximum likelihood to exact and right-censored values.
///
/// Without censored values the result is exactly that of `fit_normal`. An error
/// on a censored value gives its index within `censored`.
pub fn fit_normal_censored(observed: &[f64], censored: &[f64]) -> Result<NormalFit, StatsError> {
    let start = fit_normal(observed)?;
    if censored.is_empty() {
        return Ok(start);
    }
    check_finite(censored, 0)?;

    let (mean, sd) = normal_censored_parameters(observed, censored, &start)?;
    Ok(NormalFit { mean, sd, n: observed.len() + censored.len() })
}

/// Fit a lognormal distribution by maximum likelihood to exact and right-censored values.
///
/// Without censored values the result is exactly that of `fit_lognormal`. An
/// error on a censored value gives its index within `censored`.
pub fn fit_lognormal_censored(
    observed: &[f64],
    censored: &[f64],
) -> Result<LognormalFit, StatsError> {
    let start = fit_lognormal(observed)?;
    if censored.is_empty() {
        return Ok(start);
    }
    check_finite(censored, 0)?;
    check_positive(censored, 0.0)?;

    let observed_logs: Vec<f64> = observed.iter().map(|&x| libm::log(x)).collect();
    let censored_logs: Vec<f64> = censored.iter().map(|&c| libm::log(c)).collect();
    let log_start = NormalFit { mean: start.mu_log, sd: start.sigma_log, n: start.n };
    let (mu_log, sigma_log) =
        normal_censored_parameters(&observed_logs, &censored_logs, &log_start)?;

    Ok(LognormalFit { mu_log, sigma_log, n: observed.len() + censored.len() })
}
