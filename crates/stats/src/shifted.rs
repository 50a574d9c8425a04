// ============================================================================
// shifted.rs  Shifted inverse Gaussian with a fitted location
// ============================================================================

use crate::censored::{
    ascend, fit_normal_censored, ig_log_survival, ig_objective, normal_log_survival, Objective,
};
use crate::ig::{ig_cdf, ig_pdf, ig_quantile};
use crate::normal::{fit_normal, normal_cdf, normal_pdf, normal_quantile};
use crate::sample::{check_finite, check_fitted, check_spread};
use crate::StatsError;
use std::f64::consts::{LN_10, PI};

// ---- Settings --------------------------------------------------------------

/// Fewest observed values of a fit.
const MINIMUM_OBSERVED:       usize = 3;
/// Decades of the location search either side of the sample spread.
const SEARCH_DECADES:         usize = 4;
/// Grid points per decade of the location search.
const GRID_POINTS_PER_DECADE: usize = 20;
/// Golden-section steps allowed after the grid.
const GOLDEN_STEPS:           usize = 60;
/// Bracket width in ln d, so relative width in d, taken as converged.
const GOLDEN_TOLERANCE:       f64   = 1e-10;
/// Bracket fraction kept by each golden-section step, (sqrt 5 - 1)/2.
const GOLDEN_FRACTION:        f64   = 0.618_033_988_749_894_9;

// ---- Fit -------------------------------------------------------------------

/// Shifted IG maximum-likelihood fit, density f(x - gamma; mu, lambda) for x > gamma.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ShiftedIgFit {
    /// Location; at the normal limit, that of the last grid point searched.
    pub gamma:          f64,
    /// Mean of x - gamma.
    pub mu:             f64,
    /// Shape parameter.
    pub lambda:         f64,
    /// The profile maximum lay at the far end of the location search.
    pub normal_limit:   bool,
    /// Distribution mean, gamma + mu, or the normal mean at the normal limit.
    pub mean:           f64,
    /// Distribution sd, sqrt(mu^3/lambda), or the normal sd at the normal limit.
    pub sd:             f64,
    /// Full log-likelihood at the fit, that of the normal at the normal limit.
    pub log_likelihood: f64,
    /// Observed and censored count.
    pub n:              usize,
}

impl ShiftedIgFit {
    /// Fitted CDF at x.
    pub fn cdf(&self, x: f64) -> f64 {
        if self.normal_limit {
            normal_cdf((x - self.mean) / self.sd)
        } else {
            ig_cdf(x - self.gamma, self.mu, self.lambda)
        }
    }

    /// Fitted density at x.
    pub fn pdf(&self, x: f64) -> f64 {
        if self.normal_limit {
            normal_pdf((x - self.mean) / self.sd) / self.sd
        } else {
            ig_pdf(x - self.gamma, self.mu, self.lambda)
        }
    }

    /// Fitted quantile at probability p in (0, 1).
    pub fn quantile(&self, p: f64) -> Result<f64, StatsError> {
        if !self.normal_limit {
            return Ok(self.gamma + ig_quantile(p, self.mu, self.lambda)?);
        }
        if !(p > 0.0 && p < 1.0) {
            return Err(StatsError::InvalidParameter { name: "probability", value: p });
        }
        Ok(self.mean + self.sd * normal_quantile(p))
    }

    /// Skewness, 3 sqrt(mu/lambda), and zero at the normal limit.
    pub fn skewness(&self) -> f64 {
        if self.normal_limit {
            0.0
        } else {
            3.0 * (self.mu / self.lambda).sqrt()
        }
    }
}

// ---- Sample ----------------------------------------------------------------

/// Sorted sample, and its values less the smallest observed value.
struct Offsets {
    smallest:        f64,
    index:           usize,
    sorted_observed: Vec<f64>,
    sorted_censored: Vec<f64>,
    observed:        Vec<f64>,
    censored:        Vec<f64>,
}

impl Offsets {
    /// Checked sample: at least three spread finite observed values, finite censored values.
    fn new(observed: &[f64], censored: &[f64]) -> Result<Self, StatsError> {
        check_finite(observed, MINIMUM_OBSERVED)?;
        check_spread(observed)?;
        check_finite(censored, 0)?;

        let mut index = 0;
        for (k, &x) in observed.iter().enumerate() {
            if x < observed[index] {
                index = k;
            }
        }
        let smallest = observed[index];

        // Sums run in sorted order so that the fit does not depend on the order given
        let mut sorted_observed = observed.to_vec();
        let mut sorted_censored = censored.to_vec();
        sorted_observed.sort_by(f64::total_cmp);
        sorted_censored.sort_by(f64::total_cmp);
        Ok(Self {
            smallest,
            index,
            observed: sorted_observed.iter().map(|x| x - smallest).collect(),
            censored: sorted_censored.iter().map(|c| c - smallest).collect(),
            sorted_observed,
            sorted_censored,
        })
    }
}

/// Parameters that maximise the likelihood at one location.
#[derive(Debug, Clone)]
struct Profile {
    mu:             f64,
    lambda:         f64,
    log_likelihood: f64,
    /// Why the censored ascent stopped short, the point then being the best it reached.
    failure:        Option<StatsError>,
}

/// IG mu and lambda of the complete sample u_i + d in closed form.
fn closed_form(offsets: &[f64], d: f64) -> Result<(f64, f64), StatsError> {
    let count = offsets.len() as f64;
    let centre = offsets.iter().sum::<f64>() / count;
    let mu = check_fitted("shifted IG mu", d + centre)?;

    // n/lambda = sum 1/y - n/mu is summed as sum (y - mu)^2/(mu^2 y), the same
    // value without the cancellation that loses eight digits at the far end
    let deviance = offsets
        .iter()
        .map(|u| (u - centre) * (u - centre) / (d + u))
        .sum::<f64>()
        / (mu * mu);
    let lambda = check_fitted("shifted IG lambda", count / deviance)?;
    Ok((mu, lambda))
}

/// Full IG log-likelihood of exact values y and censoring times c.
fn ig_log_likelihood(
    observed: impl Iterator<Item = f64>,
    censored: impl Iterator<Item = f64>,
    mu: f64,
    lambda: f64,
) -> f64 {
    let constant = 0.5 * libm::log(lambda / (2.0 * PI));
    let mut total = 0.0;
    for y in observed {
        if y <= 0.0 {
            return f64::NEG_INFINITY;
        }
        total += constant - 1.5 * libm::log(y) - lambda * (y - mu) * (y - mu) / (2.0 * mu * mu * y);
    }
    for c in censored {
        total += ig_log_survival(c, mu, lambda);
    }
    total
}

/// IG mu and lambda of exact values y and censoring times c by damped Newton ascent.
///
/// The ascent runs in theta = (ln(mu/mu0)/cv0, ln(sd/sd0)) about the complete-sample
/// start, because in (ln mu, ln lambda) it runs out of steps far from the sample.
/// There the surface is a ridge along lambda = mu^3/sd^2 whose two curvatures differ
/// by about 2 (mu/sd)^2, some 1e8 at the far end of the location search.
fn censored_parameters(
    observed: &[f64],
    censored: &[f64],
    start: (f64, f64),
) -> (f64, f64, Option<StatsError>) {
    let (mu0, lambda0) = start;
    let sd0 = (mu0 * mu0 * mu0 / lambda0).sqrt();
    let cv0 = sd0 / mu0;
    let natural = |theta: [f64; 2]| {
        let log_mu = libm::log(mu0) + cv0 * theta[0];
        let log_sd = libm::log(sd0) + theta[1];
        [log_mu, 3.0 * log_mu - 2.0 * log_sd]
    };

    let ascent = ascend([0.0, 0.0], |theta| {
        let here = ig_objective(observed, censored, natural(theta));
        let [by_mu, by_lambda] = here.gradient;
        Objective { value: here.value, gradient: [cv0 * (by_mu + 3.0 * by_lambda), -2.0 * by_lambda] }
    });

    let [log_mu, log_lambda] = natural(ascent.theta);
    (libm::exp(log_mu), libm::exp(log_lambda), ascent.outcome.err())
}

/// Profile maximum at distance d of the location below the smallest observed value.
fn profile_at(offsets: &Offsets, d: f64) -> Result<Profile, StatsError> {
    let observed: Vec<f64> = offsets.observed.iter().map(|u| u + d).collect();

    // A censoring time at or below the location adds ln 1 = 0 and is left out
    let censored: Vec<f64> = offsets.censored.iter().map(|c| c + d).filter(|&c| c > 0.0).collect();

    let start = closed_form(&offsets.observed, d)?;
    let (mu, lambda, failure) = if censored.is_empty() {
        (start.0, start.1, None)
    } else {
        censored_parameters(&observed, &censored, start)
    };
    let mu = check_fitted("shifted IG mu", mu)?;
    let lambda = check_fitted("shifted IG lambda", lambda)?;

    let log_likelihood = ig_log_likelihood(observed.iter().copied(), censored.iter().copied(), mu, lambda);
    if log_likelihood.is_nan() {
        return Err(StatsError::NotRepresentable {
            quantity: "shifted IG log-likelihood",
            value:    log_likelihood,
        });
    }
    Ok(Profile { mu, lambda, log_likelihood, failure })
}

/// Full log-likelihood of the shifted IG at (gamma, mu, lambda).
///
/// Minus infinity when an observed value is at or below gamma, NaN for a
/// non-finite value or parameter.
pub fn shifted_ig_log_likelihood(
    observed: &[f64],
    censored: &[f64],
    gamma: f64,
    mu: f64,
    lambda: f64,
) -> f64 {
    let valid = gamma.is_finite() && mu.is_finite() && mu > 0.0 && lambda.is_finite() && lambda > 0.0;
    let finite = observed.iter().chain(censored).all(|x| x.is_finite());
    if !valid || !finite {
        return f64::NAN;
    }
    ig_log_likelihood(observed.iter().map(|x| x - gamma), censored.iter().map(|c| c - gamma), mu, lambda)
}

/// Mu, lambda and log-likelihood maximised at a fixed location gamma below every observed value.
pub fn shifted_ig_profile(
    observed: &[f64],
    censored: &[f64],
    gamma: f64,
) -> Result<(f64, f64, f64), StatsError> {
    if !gamma.is_finite() {
        return Err(StatsError::NonFiniteOffset { offset: -gamma });
    }
    let offsets = Offsets::new(observed, censored)?;
    let d = offsets.smallest - gamma;
    if d <= 0.0 {
        return Err(StatsError::NonPositiveSample {
            index:  offsets.index,
            value:  offsets.smallest,
            offset: -gamma,
        });
    }

    let profile = profile_at(&offsets, d)?;
    match profile.failure {
        Some(error) => Err(error),
        None => Ok((profile.mu, profile.lambda, profile.log_likelihood)),
    }
}

// ---- Location search -------------------------------------------------------

/// Replace the best point, held as (ln d, profile), by a candidate of greater likelihood.
fn keep_better(best: &mut (f64, Profile), candidate: &(f64, Profile)) {
    if candidate.1.log_likelihood > best.1.log_likelihood {
        *best = candidate.clone();
    }
}

/// Golden-section maximum of the profile in ln d over [low, high].
fn golden_section(
    offsets: &Offsets,
    low: f64,
    high: f64,
    best: &mut (f64, Profile),
) -> Result<(), StatsError> {
    let evaluate = |t: f64| profile_at(offsets, libm::exp(t)).map(|profile| (t, profile));

    let (mut low, mut high) = (low, high);
    let mut left = evaluate(high - GOLDEN_FRACTION * (high - low))?;
    let mut right = evaluate(low + GOLDEN_FRACTION * (high - low))?;
    keep_better(best, &left);
    keep_better(best, &right);

    for _ in 0..GOLDEN_STEPS {
        if high - low <= GOLDEN_TOLERANCE {
            break;
        }
        if left.1.log_likelihood >= right.1.log_likelihood {
            high = right.0;
            right = left;
            left = evaluate(high - GOLDEN_FRACTION * (high - low))?;
            keep_better(best, &left);
        } else {
            low = left.0;
            left = right;
            right = evaluate(low + GOLDEN_FRACTION * (high - low))?;
            keep_better(best, &right);
        }
    }
    Ok(())
}

/// Full normal log-likelihood of exact values and censoring times.
fn normal_log_likelihood(observed: &[f64], censored: &[f64], mean: f64, sd: f64) -> f64 {
    let constant = -0.5 * libm::log(2.0 * PI) - libm::log(sd);
    let exact = observed.iter().map(|x| (x - mean) / sd).map(|z| constant - 0.5 * z * z);
    let exact = exact.sum::<f64>();
    exact + censored.iter().map(|c| normal_log_survival((c - mean) / sd)).sum::<f64>()
}

/// Fit a shifted IG, location included, by maximum likelihood to exact and right-censored values.
///
/// The location is searched as d = min x - gamma over a log grid from 1e-4 to
/// 1e4 times the observed sd, then refined by golden section around the best
/// grid point. A maximum at the far end of the grid is the normal limit.
pub fn fit_shifted_ig(observed: &[f64], censored: &[f64]) -> Result<ShiftedIgFit, StatsError> {
    let offsets = Offsets::new(observed, censored)?;
    let sorted_observed = &offsets.sorted_observed[..];
    let sorted_censored = &offsets.sorted_censored[..];
    let n = observed.len() + censored.len();
    let spread = fit_normal(sorted_observed)?.sd;

    // Location grid
    let intervals = 2 * SEARCH_DECADES * GRID_POINTS_PER_DECADE;
    let first = libm::log(spread) - SEARCH_DECADES as f64 * LN_10;
    let step = 2.0 * SEARCH_DECADES as f64 * LN_10 / intervals as f64;
    let mut grid = Vec::with_capacity(intervals + 1);
    for k in 0..=intervals {
        let t = first + k as f64 * step;
        grid.push((t, profile_at(&offsets, libm::exp(t))?));
    }
    let mut peak = 0;
    for (k, point) in grid.iter().enumerate() {
        if point.1.log_likelihood > grid[peak].1.log_likelihood {
            peak = k;
        }
    }

    // Normal limit, given exactly as the normal fit of the sample as given
    if peak == intervals {
        let (t, profile) = grid.swap_remove(intervals);
        if let Some(error) = profile.failure {
            return Err(error);
        }
        let normal = fit_normal_censored(observed, censored)?;
        let fit = ShiftedIgFit {
            gamma:          offsets.smallest - libm::exp(t),
            mu:             profile.mu,
            lambda:         profile.lambda,
            normal_limit:   true,
            mean:           normal.mean,
            sd:             normal.sd,
            log_likelihood: normal_log_likelihood(observed, censored, normal.mean, normal.sd),
            n,
        };
        return checked(fit);
    }

    // Golden-section refinement
    let mut best = grid[peak].clone();
    let low = grid[peak.saturating_sub(1)].0;
    let high = grid[(peak + 1).min(intervals)].0;
    golden_section(&offsets, low, high, &mut best)?;

    // A location whose inner ascent stopped short is ranked by the best point
    // it reached, but is not returned as the fit
    let (t, profile) = best;
    if let Some(error) = profile.failure {
        return Err(error);
    }
    let gamma = offsets.smallest - libm::exp(t);
    let (mu, lambda) = (profile.mu, profile.lambda);
    let fit = ShiftedIgFit {
        gamma,
        mu,
        lambda,
        normal_limit:   false,
        mean:           gamma + mu,
        sd:             (mu * mu * mu / lambda).sqrt(),
        log_likelihood: shifted_ig_log_likelihood(sorted_observed, sorted_censored, gamma, mu, lambda),
        n,
    };
    checked(fit)
}

/// Fail unless every parameter and the log-likelihood of the fit are finite.
fn checked(fit: ShiftedIgFit) -> Result<ShiftedIgFit, StatsError> {
    let entries = [
        ("shifted IG gamma",          fit.gamma),
        ("shifted IG mu",             fit.mu),
        ("shifted IG lambda",         fit.lambda),
        ("shifted IG mean",           fit.mean),
        ("shifted IG sd",             fit.sd),
        ("shifted IG log-likelihood", fit.log_likelihood),
    ];
    match entries.iter().find(|(_, value)| !value.is_finite()) {
        Some(&(quantity, value)) => Err(StatsError::NotRepresentable { quantity, value }),
        None => Ok(fit),
    }
}
