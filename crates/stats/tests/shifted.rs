// ============================================================================
// shifted.rs  Shifted inverse Gaussian fit tests
// ============================================================================

use stats::{
    cdf_figures, fit_normal, fit_normal_censored, fit_shifted_ig, ig_log_survival, normal_cdf, sampling_floors,
    shifted_ig_log_likelihood, shifted_ig_profile, BootstrapPlan, FittedModel, Rng, StatsError,
};
use std::f64::consts::PI;

// ---- Helpers ---------------------------------------------------------------

/// n draws of gamma + IG(mu, lambda) from seed 1.
fn shifted_ig_draws(n: usize, gamma: f64, mu: f64, lambda: f64) -> Vec<f64> {
    let mut rng = Rng::new(1);
    (0..n).map(|_| gamma + rng.ig(mu, lambda).unwrap()).collect()
}

/// Shifted IG log density written out in full, minus infinity at or below gamma.
fn log_density(x: f64, gamma: f64, mu: f64, lambda: f64) -> f64 {
    let y = x - gamma;
    if y <= 0.0 {
        return f64::NEG_INFINITY;
    }
    0.5 * (lambda / (2.0 * PI)).ln() - 1.5 * y.ln() - lambda * (y - mu).powi(2) / (2.0 * mu * mu * y)
}

/// Shifted IG log-likelihood of exact and right-censored values.
fn log_likelihood(observed: &[f64], censored: &[f64], gamma: f64, mu: f64, lambda: f64) -> f64 {
    observed.iter().map(|&x| log_density(x, gamma, mu, lambda)).sum::<f64>()
        + censored.iter().map(|&c| ig_log_survival(c - gamma, mu, lambda)).sum::<f64>()
}

/// Smallest value.
fn smallest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::INFINITY, f64::min)
}

/// Inverse of a symmetric 3x3 matrix by cofactors.
fn inverse(m: [[f64; 3]; 3]) -> [[f64; 3]; 3] {
    let cofactor = |i: usize, j: usize| {
        let (r0, r1) = ((i + 1) % 3, (i + 2) % 3);
        let (c0, c1) = ((j + 1) % 3, (j + 2) % 3);
        m[r0][c0] * m[r1][c1] - m[r0][c1] * m[r1][c0]
    };
    let determinant = (0..3).map(|j| m[0][j] * cofactor(0, j)).sum::<f64>();
    let mut result = [[0.0; 3]; 3];
    for (i, row) in result.iter_mut().enumerate() {
        for (j, value) in row.iter_mut().enumerate() {
            *value = cofactor(j, i) / determinant;
        }
    }
    result
}

// ---- Recovery --------------------------------------------------------------

#[test]
fn fit_recovers_a_known_shifted_ig_within_two_standard_errors() {
    let (gamma, mu, lambda) = (2.0, 3.0, 6.0);
    let draws = shifted_ig_draws(200, gamma, mu, lambda);
    let fit = fit_shifted_ig(&draws, &[]).unwrap();
    assert!(!fit.normal_limit, "{fit:?}");

    // Observed information: central-difference Hessian of the log-likelihood
    let at = [fit.gamma, fit.mu, fit.lambda];
    let steps = [1e-3 * (smallest(&draws) - fit.gamma), 1e-4 * fit.mu, 1e-4 * fit.lambda];
    let value = |shift: [f64; 3]| {
        let p: Vec<f64> = (0..3).map(|k| at[k] + shift[k]).collect();
        shifted_ig_log_likelihood(&draws, &[], p[0], p[1], p[2])
    };
    let mut information = [[0.0; 3]; 3];
    for i in 0..3 {
        for j in 0..3 {
            let mut curvature = 0.0;
            for (si, sj, sign) in [(1.0, 1.0, 1.0), (1.0, -1.0, -1.0), (-1.0, 1.0, -1.0), (-1.0, -1.0, 1.0)] {
                let mut shift = [0.0; 3];
                shift[i] += si * steps[i];
                shift[j] += sj * steps[j];
                curvature += sign * value(shift);
            }
            information[i][j] = -curvature / (4.0 * steps[i] * steps[j]);
        }
    }
    let covariance = inverse(information);

    // The band is 2 standard errors, about 95% per parameter
    let truth = [gamma, mu, lambda];
    for k in 0..3 {
        let se = covariance[k][k].sqrt();
        let (found, want) = (at[k], truth[k]);
        assert!((found - want).abs() < 2.0 * se, "parameter {k}: fit {found}, truth {want}, se {se}");
    }
    assert!((fit.mean - (fit.gamma + fit.mu)).abs() < 1e-12);
    assert!((fit.skewness() - 3.0 * (fit.mu / fit.lambda).sqrt()).abs() < 1e-12);
}

// ---- Maximum ---------------------------------------------------------------

#[test]
fn fit_is_at_least_the_profile_on_a_brute_force_location_grid() {
    let draws = shifted_ig_draws(200, 2.0, 3.0, 6.0);
    let fit = fit_shifted_ig(&draws, &[]).unwrap();
    let sd = fit_normal(&draws).unwrap().sd;
    let low = smallest(&draws);
    let n = draws.len() as f64;

    // Closed-form profile at 2000 locations, d = min x - gamma from 1e-6 sd to 1e3 sd
    for k in 0..2000 {
        let d = sd * 10f64.powf(-6.0 + 9.0 * k as f64 / 1999.0);
        let gamma = low - d;
        let mu = draws.iter().map(|x| x - gamma).sum::<f64>() / n;
        let inverse_lambda = draws.iter().map(|x| 1.0 / (x - gamma)).sum::<f64>() / n - 1.0 / mu;
        let value = log_likelihood(&draws, &[], gamma, mu, 1.0 / inverse_lambda);
        assert!(fit.log_likelihood >= value - 1e-9 * value.abs(), "d {d}: profile {value}, fit {fit:?}");
    }

    let (mu, lambda, value) = shifted_ig_profile(&draws, &[], fit.gamma).unwrap();
    assert!((mu / fit.mu - 1.0).abs() < 1e-12 && (lambda / fit.lambda - 1.0).abs() < 1e-12);
    assert!((value - fit.log_likelihood).abs() < 1e-9 * value.abs());
}

#[test]
fn censored_fit_is_at_least_a_three_parameter_brute_force_grid() {
    // Top 10% of 200 draws censored at a window
    let draws = shifted_ig_draws(200, 2.0, 3.0, 6.0);
    let mut sorted = draws.clone();
    sorted.sort_by(f64::total_cmp);
    let window = sorted[179];
    let observed: Vec<f64> = draws.iter().copied().filter(|&x| x <= window).collect();
    let censored = vec![window; draws.len() - observed.len()];
    assert_eq!(censored.len(), 20);

    let fit = fit_shifted_ig(&observed, &censored).unwrap();
    assert!(!fit.normal_limit, "{fit:?}");
    assert_eq!(fit.n, 200);
    let own = log_likelihood(&observed, &censored, fit.gamma, fit.mu, fit.lambda);
    assert!((own - fit.log_likelihood).abs() < 1e-9 * own.abs(), "{own} against {fit:?}");

    // 60 x 40 x 40 grid: d from e^-1 to e times the fitted d, mu within e^±0.3, lambda within e^±0.6
    let low = smallest(&observed);
    let d_fit = low - fit.gamma;
    let spaced = |k: usize, count: usize, half_width: f64| {
        (half_width * (2.0 * k as f64 / (count - 1) as f64 - 1.0)).exp()
    };
    let mut best = f64::NEG_INFINITY;
    for i in 0..60 {
        let gamma = low - d_fit * spaced(i, 60, 1.0);
        for j in 0..40 {
            let mu = fit.mu * spaced(j, 40, 0.3);
            for k in 0..40 {
                let lambda = fit.lambda * spaced(k, 40, 0.6);
                best = best.max(log_likelihood(&observed, &censored, gamma, mu, lambda));
            }
        }
    }
    assert!(fit.log_likelihood >= best - 1e-9 * best.abs(), "grid best {best}, fit {fit:?}");
}

#[test]
fn fit_is_the_same_for_the_sample_in_either_order() {
    let draws = shifted_ig_draws(50, 2.0, 3.0, 6.0);
    let reversed: Vec<f64> = draws.iter().rev().copied().collect();
    let forward = fit_shifted_ig(&draws, &[]).unwrap();
    let backward = fit_shifted_ig(&reversed, &[]).unwrap();
    assert!((forward.gamma - backward.gamma).abs() < 1e-9, "{forward:?} {backward:?}");
    assert!((forward.log_likelihood - backward.log_likelihood).abs() < 1e-9, "{forward:?} {backward:?}");
}

// ---- Normal limit ----------------------------------------------------------

#[test]
fn normal_sample_is_fitted_at_the_normal_limit_within_its_floor() {
    let mut rng = Rng::new(1);
    let draws: Vec<f64> = (0..200).map(|_| 10.0 + rng.normal()).collect();
    let fit = fit_shifted_ig(&draws, &[]).unwrap();
    let normal = fit_normal(&draws).unwrap();

    assert!(fit.normal_limit, "{fit:?}");
    assert_eq!((fit.mean, fit.sd, fit.skewness()), (normal.mean, normal.sd, 0.0));
    assert_eq!(fit.cdf(10.5), normal.cdf(10.5));
    assert!((fit.quantile(normal_cdf(1.0)).unwrap() - (fit.mean + fit.sd)).abs() < 1e-12);

    let figures = cdf_figures(&draws, &|x| fit.cdf(x)).unwrap();
    let model = FittedModel::ShiftedIg(fit);
    let floors = sampling_floors(&model, draws.len(), &BootstrapPlan::default()).unwrap();
    assert!(figures.average <= floors.average.p95, "average {} against {floors:?}", figures.average);
}

#[test]
fn censored_normal_sample_takes_the_censored_normal_fit_at_the_normal_limit() {
    // Top 10% of 200 normal draws censored at a window
    let mut rng = Rng::new(1);
    let draws: Vec<f64> = (0..200).map(|_| 10.0 + rng.normal()).collect();
    let mut sorted = draws.clone();
    sorted.sort_by(f64::total_cmp);
    let window = sorted[179];
    let observed: Vec<f64> = draws.iter().copied().filter(|&x| x <= window).collect();
    let censored = vec![window; draws.len() - observed.len()];

    let fit = fit_shifted_ig(&observed, &censored).unwrap();
    let normal = fit_normal_censored(&observed, &censored).unwrap();
    assert!(fit.normal_limit, "{fit:?}");
    assert_eq!((fit.mean, fit.sd, fit.n), (normal.mean, normal.sd, 200));

    for p in [1e-10, 0.01, 0.3, 0.5, 0.99] {
        let x = fit.quantile(p).unwrap();
        assert!((fit.cdf(x) / p - 1.0).abs() < 1e-12, "p {p}: x {x}, cdf {}", fit.cdf(x));
    }
}

#[test]
fn quantile_inverts_the_cdf_of_a_fitted_shifted_ig() {
    let fit = fit_shifted_ig(&shifted_ig_draws(200, 2.0, 3.0, 6.0), &[]).unwrap();
    for p in [0.001, 0.1, 0.5, 0.9, 0.999] {
        let x = fit.quantile(p).unwrap();
        assert!(x > fit.gamma);
        assert!((fit.cdf(x) - p).abs() < 1e-12, "p {p}: x {x}, cdf {}", fit.cdf(x));
    }
    assert!(fit.quantile(0.0).is_err());
    assert!(fit.quantile(1.0).is_err());
    assert_eq!(fit.cdf(fit.gamma), 0.0);
    assert_eq!(fit.pdf(fit.gamma - 1.0), 0.0);
}

// ---- Bad input -------------------------------------------------------------

#[test]
fn missing_and_garbled_samples_fail() {
    assert_eq!(fit_shifted_ig(&[], &[]), Err(StatsError::TooFewSamples { needed: 3, found: 0 }));
    assert_eq!(fit_shifted_ig(&[1.0, 2.0], &[5.0]), Err(StatsError::TooFewSamples { needed: 3, found: 2 }));
    assert!(matches!(
        fit_shifted_ig(&[1.0, f64::NAN, 2.0, 3.0], &[]),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
    assert!(matches!(
        fit_shifted_ig(&[1.0, 2.0, 3.0, f64::INFINITY], &[]),
        Err(StatsError::NonFiniteSample { index: 3, .. })
    ));
    assert!(matches!(
        fit_shifted_ig(&[1.0, 2.0, 3.0], &[4.0, f64::NAN]),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
    assert_eq!(fit_shifted_ig(&[2.5, 2.5, 2.5, 2.5], &[]), Err(StatsError::ZeroSpread));
}

#[test]
fn three_spread_values_are_enough() {
    let fit = fit_shifted_ig(&[1.0, 1.5, 3.0], &[]).unwrap();
    assert!(fit.gamma < 1.0 && fit.log_likelihood.is_finite(), "{fit:?}");
}

#[test]
fn profile_needs_the_location_below_every_observed_value() {
    let samples = [1.2, 1.0, 1.9, 1.4];
    assert_eq!(
        shifted_ig_profile(&samples, &[], 1.0),
        Err(StatsError::NonPositiveSample { index: 1, value: 1.0, offset: -1.0 })
    );
    assert!(shifted_ig_profile(&samples, &[], 1.0 - 1e-9).is_ok());
    assert!(shifted_ig_profile(&samples, &[], f64::NAN).is_err());

    assert_eq!(shifted_ig_log_likelihood(&samples, &[], 1.0, 1.0, 2.0), f64::NEG_INFINITY);
    assert!(shifted_ig_log_likelihood(&samples, &[], 0.5, -1.0, 2.0).is_nan());
    assert!(shifted_ig_log_likelihood(&samples, &[f64::NAN], 0.5, 1.0, 2.0).is_nan());
}
