// ============================================================================
// lib.rs  Delay distribution fits and CDF figures
// ============================================================================

//! Fits of inverse Gaussian, shifted inverse Gaussian, normal and lognormal delay
//! distributions.

mod binomial;
mod censored;
mod compose;
mod error;
mod figures;
mod floors;
mod ig;
mod moments;
mod normal;
mod rng;
mod sample;
mod shifted;

pub use binomial::clopper_pearson;
pub use censored::{
    fit_ig_censored, fit_ig_offset_censored, fit_lognormal_censored, fit_normal_censored,
    ig_log_survival, normal_log_survival,
};
pub use compose::{
    linear_ig, linear_rule, short_chain, stage_moments, variance_additive, ComposedIg, StageMoments,
};
pub use error::StatsError;
pub use figures::{
    average_passes, cdf_figures, cdf_figures_censored, cdf_figures_defective, worst_figure, worst_index,
    CdfFigures, AVERAGE_DEVIATION_BOUND, QUANTILE_PERCENTS,
};
pub use floors::{
    exact_floors, sampling_floors, BootstrapPlan, FigureFloor, FittedModel, SamplingFloors,
    DEFAULT_REPLICATES, FLOOR_SEED,
};
pub use ig::{fit_ig, fit_ig_offset, ig_cdf, ig_pdf, ig_quantile, IgFit};
pub use moments::{sample_moments, Moments};
pub use normal::{erfcx, fit_lognormal, fit_normal, log_normal_cdf, normal_cdf, LognormalFit, NormalFit};
pub use rng::Rng;
pub use shifted::{fit_shifted_ig, shifted_ig_log_likelihood, shifted_ig_profile, ShiftedIgFit};
