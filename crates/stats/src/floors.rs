// ============================================================================
// floors.rs  Parametric bootstrap floors of the CDF figures
// ============================================================================

use crate::figures::cdf_figures;
use crate::ig::{fit_ig_offset, IgFit};
use crate::normal::{fit_lognormal, fit_normal, LognormalFit, NormalFit};
use crate::shifted::{fit_shifted_ig, ShiftedIgFit};
use crate::{Rng, StatsError};

// ---- Settings --------------------------------------------------------------

/// Seed of the floor bootstrap.
pub const FLOOR_SEED:         u64   = 1;
/// Replicate count of the floor bootstrap.
pub const DEFAULT_REPLICATES: usize = 400;

/// Seed and replicate count of one bootstrap.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct BootstrapPlan {
    /// Generator seed.
    pub seed:       u64,
    /// Number of replicates.
    pub replicates: usize,
}

impl Default for BootstrapPlan {
    fn default() -> Self {
        Self { seed: FLOOR_SEED, replicates: DEFAULT_REPLICATES }
    }
}

// ---- Models ----------------------------------------------------------------

/// A fitted model of one of the four families.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum FittedModel {
    /// Inverse Gaussian, with its offset.
    InverseGaussian(IgFit),
    /// Normal.
    Normal(NormalFit),
    /// Lognormal.
    Lognormal(LognormalFit),
    /// Shifted inverse Gaussian, with its fitted location.
    ShiftedIg(ShiftedIgFit),
}

impl FittedModel {
    /// Fitted CDF at x.
    pub fn cdf(&self, x: f64) -> f64 {
        match self {
            Self::InverseGaussian(fit) => fit.cdf(x),
            Self::Normal(fit) => fit.cdf(x),
            Self::Lognormal(fit) => fit.cdf(x),
            Self::ShiftedIg(fit) => fit.cdf(x),
        }
    }

    /// One draw from the model, on the caller's time axis.
    pub fn draw(&self, rng: &mut Rng) -> Result<f64, StatsError> {
        match self {
            Self::InverseGaussian(fit) => Ok(rng.ig(fit.mu, fit.lambda)? - fit.offset),
            Self::Normal(fit) => Ok(fit.mean + fit.sd * rng.normal()),
            Self::Lognormal(fit) => Ok(libm::exp(fit.mu_log + fit.sigma_log * rng.normal())),
            Self::ShiftedIg(fit) if fit.normal_limit => Ok(fit.mean + fit.sd * rng.normal()),
            Self::ShiftedIg(fit) => Ok(fit.gamma + rng.ig(fit.mu, fit.lambda)?),
        }
    }

    /// Fit of the same family (and IG offset) to another sample.
    pub fn refit(&self, samples: &[f64]) -> Result<FittedModel, StatsError> {
        match self {
            Self::InverseGaussian(fit) => Ok(Self::InverseGaussian(fit_ig_offset(samples, fit.offset)?)),
            Self::Normal(_) => Ok(Self::Normal(fit_normal(samples)?)),
            Self::Lognormal(_) => Ok(Self::Lognormal(fit_lognormal(samples)?)),
            Self::ShiftedIg(_) => Ok(Self::ShiftedIg(fit_shifted_ig(samples, &[])?)),
        }
    }
}

// ---- Floors ----------------------------------------------------------------

/// Median and 95th percentile of one figure over the replicates.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FigureFloor {
    /// Median.
    pub median: f64,
    /// 95th percentile.
    pub p95:    f64,
}

/// Sampling floors of the three CDF figures for one model and sample size.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SamplingFloors {
    /// Floor of the average deviation.
    pub average:    FigureFloor,
    /// Floor of the largest pointwise deviation.
    pub pointwise:  FigureFloor,
    /// Floor of the KS distance.
    pub ks:         FigureFloor,
    /// Sample size of each replicate.
    pub n:          usize,
    /// Number of replicates.
    pub replicates: usize,
}

/// Percentile of sorted values, linear between order statistics at (len - 1) p.
fn percentile(sorted: &[f64], p: f64) -> f64 {
    let position = (sorted.len() - 1) as f64 * p;
    let low = position.floor() as usize;
    let high = (low + 1).min(sorted.len() - 1);
    sorted[low] + (position - low as f64) * (sorted[high] - sorted[low])
}

/// Median and 95th percentile of the values.
fn floor_of(mut values: Vec<f64>) -> FigureFloor {
    values.sort_by(f64::total_cmp);
    FigureFloor { median: percentile(&values, 0.5), p95: percentile(&values, 0.95) }
}

/// Parametric bootstrap: draw n values from the model, refit, take the three figures.
pub fn sampling_floors(
    model: &FittedModel,
    n: usize,
    plan: &BootstrapPlan,
) -> Result<SamplingFloors, StatsError> {
    replicate_floors(model, n, plan, &|draws| model.refit(draws))
}

/// Floors of the model's own CDF against n draws it was not fitted to.
pub fn exact_floors(
    model: &FittedModel,
    n: usize,
    plan: &BootstrapPlan,
) -> Result<SamplingFloors, StatsError> {
    replicate_floors(model, n, plan, &|_| Ok(*model))
}

/// Draw n values from the model per replicate and take the figures of the CDF that
/// `judged` gives for those draws.
fn replicate_floors(
    model: &FittedModel,
    n: usize,
    plan: &BootstrapPlan,
    judged: &dyn Fn(&[f64]) -> Result<FittedModel, StatsError>,
) -> Result<SamplingFloors, StatsError> {
    if n < 2 {
        return Err(StatsError::CountTooSmall { name: "sample size", value: n, minimum: 2 });
    }
    if plan.replicates < 1 {
        return Err(StatsError::CountTooSmall {
            name:    "replicate count",
            value:   plan.replicates,
            minimum: 1,
        });
    }

    let mut rng = Rng::new(plan.seed);
    let mut averages = Vec::with_capacity(plan.replicates);
    let mut pointwise = Vec::with_capacity(plan.replicates);
    let mut ks = Vec::with_capacity(plan.replicates);
    let mut draws = vec![0.0; n];

    for _ in 0..plan.replicates {
        for slot in draws.iter_mut() {
            *slot = model.draw(&mut rng)?;
        }
        let fit = judged(&draws)?;
        let figures = cdf_figures(&draws, &|x| fit.cdf(x))?;
        averages.push(figures.average);
        pointwise.push(figures.pointwise_max);
        ks.push(figures.ks);
    }

    Ok(SamplingFloors {
        average:    floor_of(averages),
        pointwise:  floor_of(pointwise),
        ks:         floor_of(ks),
        n,
        replicates: plan.replicates,
    })
}
