// ============================================================================
// censored.rs  Right-censored fit and log survival tests
// ============================================================================

use stats::{
    fit_ig, fit_ig_censored, fit_ig_offset, fit_ig_offset_censored, fit_lognormal,
    fit_lognormal_censored, fit_normal, fit_normal_censored, ig_cdf, ig_log_survival,
    normal_cdf, normal_log_survival, Rng, StatsError,
};
mod support;

use std::f64::consts::PI;
use support::simpson;

// ---- Helpers ---------------------------------------------------------------

/// IG log density written out in full.
fn ig_log_pdf(x: f64, mu: f64, lambda: f64) -> f64 {
    let exponent = lambda * (x - mu) * (x - mu) / (2.0 * mu * mu * x);
    0.5 * (lambda / (2.0 * PI)).ln() - 1.5 * x.ln() - exponent
}

/// IG log-likelihood of exact and right-censored values.
fn ig_log_likelihood(observed: &[f64], censored: &[f64], mu: f64, lambda: f64) -> f64 {
    observed.iter().map(|&x| ig_log_pdf(x, mu, lambda)).sum::<f64>()
        + censored.iter().map(|&c| ig_log_survival(c, mu, lambda)).sum::<f64>()
}

/// Normal log-likelihood of exact and right-censored values.
fn normal_log_likelihood(observed: &[f64], censored: &[f64], mean: f64, sd: f64) -> f64 {
    let exact = observed
        .iter()
        .map(|&x| -sd.ln() - 0.5 * ((x - mean) / sd).powi(2))
        .sum::<f64>();
    exact + censored.iter().map(|&c| normal_log_survival((c - mean) / sd)).sum::<f64>()
}

/// Relative difference of a from b.
fn relative(a: f64, b: f64) -> f64 {
    (a / b - 1.0).abs()
}

/// Mean and standard deviation (divisor n - 1).
fn mean_and_sd(values: &[f64]) -> (f64, f64) {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    let variance = values.iter().map(|v| (v - mean) * (v - mean)).sum::<f64>() / (n - 1.0);
    (mean, variance.sqrt())
}

/// n IG draws split at the window into switched delays and censoring times.
fn windowed_ig_draws(
    rng: &mut Rng,
    n: usize,
    mu: f64,
    lambda: f64,
    window: f64,
) -> (Vec<f64>, Vec<f64>) {
    let mut observed = Vec::with_capacity(n);
    let mut censored = Vec::new();
    for _ in 0..n {
        let x = rng.ig(mu, lambda).unwrap();
        if x <= window {
            observed.push(x);
        } else {
            censored.push(window);
        }
    }
    (observed, censored)
}

// ---- Recovery --------------------------------------------------------------

#[test]
fn censored_ig_fit_recovers_the_parameters_that_dropping_biases() {
    // Window near the 94th percentile of IG(1, 3). At n = 1000 dropping the cut
    // draws is expected to move mu by about -5.6 and lambda by about +4.2
    // asymptotic standard errors, and at n = 200 lambda by under 2.
    let (mu, lambda, window) = (1.0, 3.0, 2.0);
    let (n, repetitions) = (1000, 100);

    let mut rng = Rng::new(2024);
    let mut censored_mu = Vec::new();
    let mut censored_lambda = Vec::new();
    let mut dropped_mu = Vec::new();
    let mut dropped_lambda = Vec::new();
    let mut cut = 0;
    for _ in 0..repetitions {
        let (observed, censored) = windowed_ig_draws(&mut rng, n, mu, lambda, window);
        cut += censored.len();

        let kept = fit_ig_censored(&observed, &censored).unwrap();
        let dropped = fit_ig(&observed).unwrap();
        censored_mu.push(kept.mu);
        censored_lambda.push(kept.lambda);
        dropped_mu.push(dropped.mu);
        dropped_lambda.push(dropped.lambda);
    }

    // Standard errors of one fit from the spread over repetitions
    let (mu_kept, se_mu) = mean_and_sd(&censored_mu);
    let (lambda_kept, se_lambda) = mean_and_sd(&censored_lambda);
    let (mu_dropped, _) = mean_and_sd(&dropped_mu);
    let (lambda_dropped, _) = mean_and_sd(&dropped_lambda);
    let fraction = cut as f64 / (n * repetitions) as f64;
    let figures = format!(
        "cut {fraction:.4}, mu {mu_kept:.4} dropped {mu_dropped:.4} se {se_mu:.4}, \
         lambda {lambda_kept:.4} dropped {lambda_dropped:.4} se {se_lambda:.4}"
    );

    assert!((0.03..0.08).contains(&fraction), "{figures}");
    assert!((mu_kept - mu).abs() < 2.0 * se_mu, "{figures}");
    assert!((lambda_kept - lambda).abs() < 2.0 * se_lambda, "{figures}");
    assert!(mu_dropped < mu - 2.0 * se_mu, "{figures}");
    assert!(lambda_dropped > lambda + 2.0 * se_lambda, "{figures}");

    // Spread near the asymptotic complete-sample values
    let asymptotic_mu = (mu * mu * mu / (lambda * n as f64)).sqrt();
    let asymptotic_lambda = lambda * (2.0 / n as f64).sqrt();
    assert!(relative(se_mu, asymptotic_mu) < 0.3, "{figures}");
    assert!(relative(se_lambda, asymptotic_lambda) < 0.3, "{figures}");
}

#[test]
fn censored_fits_are_maxima_of_their_likelihoods() {
    let mut rng = Rng::new(7);
    let (observed, censored) = windowed_ig_draws(&mut rng, 300, 1.0, 3.0, 2.0);
    assert!(!censored.is_empty());

    let fit = fit_ig_censored(&observed, &censored).unwrap();
    let best = ig_log_likelihood(&observed, &censored, fit.mu, fit.lambda);
    for (dm, dl) in [(1e-4, 0.0), (-1e-4, 0.0), (0.0, 1e-4), (0.0, -1e-4)] {
        let (mu, lambda) = (fit.mu * (1.0 + dm), fit.lambda * (1.0 + dl));
        let moved = ig_log_likelihood(&observed, &censored, mu, lambda);
        assert!(moved < best, "moved {moved}, best {best}");
    }

    let fit = fit_normal_censored(&observed, &censored).unwrap();
    let best = normal_log_likelihood(&observed, &censored, fit.mean, fit.sd);
    for (dm, ds) in [(1e-4, 0.0), (-1e-4, 0.0), (0.0, 1e-4), (0.0, -1e-4)] {
        let (mean, sd) = (fit.mean + dm * fit.sd, fit.sd * (1.0 + ds));
        let moved = normal_log_likelihood(&observed, &censored, mean, sd);
        assert!(moved < best, "moved {moved}, best {best}");
    }

    // Lognormal likelihood is the normal one of the logs, less a constant
    let fit = fit_lognormal_censored(&observed, &censored).unwrap();
    let logs: Vec<f64> = observed.iter().map(|x| x.ln()).collect();
    let log_window = vec![2.0_f64.ln(); censored.len()];
    let best = normal_log_likelihood(&logs, &log_window, fit.mu_log, fit.sigma_log);
    for (dm, ds) in [(1e-4, 0.0), (-1e-4, 0.0), (0.0, 1e-4), (0.0, -1e-4)] {
        let moved = normal_log_likelihood(
            &logs,
            &log_window,
            fit.mu_log + dm * fit.sigma_log,
            fit.sigma_log * (1.0 + ds),
        );
        assert!(moved < best, "moved {moved}, best {best}");
    }
}

// ---- Complete samples ------------------------------------------------------

#[test]
fn fits_without_censored_values_equal_the_complete_fits() {
    let samples = [0.8, 1.1, 0.9, 1.6, 1.2, 0.7, 1.0, 2.1];
    let close = |a: f64, b: f64| relative(a, b) < 1e-12;

    let (kept, plain) = (fit_ig_censored(&samples, &[]).unwrap(), fit_ig(&samples).unwrap());
    assert!(close(kept.mu, plain.mu) && close(kept.lambda, plain.lambda));
    assert_eq!(kept.n, plain.n);

    let kept = fit_ig_offset_censored(&samples, &[], 0.4).unwrap();
    let plain = fit_ig_offset(&samples, 0.4).unwrap();
    assert!(close(kept.mu, plain.mu) && close(kept.lambda, plain.lambda));
    assert_eq!(kept.offset, 0.4);

    let kept = fit_normal_censored(&samples, &[]).unwrap();
    let plain = fit_normal(&samples).unwrap();
    assert!(close(kept.mean, plain.mean) && close(kept.sd, plain.sd));

    let kept = fit_lognormal_censored(&samples, &[]).unwrap();
    let plain = fit_lognormal(&samples).unwrap();
    assert!(close(kept.mu_log, plain.mu_log) && close(kept.sigma_log, plain.sigma_log));
}

// ---- Limits ----------------------------------------------------------------

#[test]
fn one_censoring_time_below_every_observation_moves_the_fits_without_failing() {
    let samples = [0.8, 1.1, 0.9, 1.6, 1.2, 0.7, 1.0, 2.1];
    let early = [0.5];

    let (kept, plain) = (fit_ig_censored(&samples, &early).unwrap(), fit_ig(&samples).unwrap());
    assert!(kept.mu != plain.mu && kept.lambda != plain.lambda, "{kept:?} {plain:?}");
    assert_eq!(kept.n, 9);

    let kept = fit_normal_censored(&samples, &early).unwrap();
    let plain = fit_normal(&samples).unwrap();
    assert!(kept.mean != plain.mean && kept.sd != plain.sd, "{kept:?} {plain:?}");

    let kept = fit_lognormal_censored(&samples, &early).unwrap();
    let plain = fit_lognormal(&samples).unwrap();
    assert!(kept.mu_log != plain.mu_log && kept.sigma_log != plain.sigma_log, "{kept:?} {plain:?}");
}

#[test]
fn offset_censored_fit_shifts_censoring_times_with_the_samples() {
    // A negative delay and a window moved by the same offset give the fit of the shifted values
    let observed = [-0.5, 0.2, 1.0, 1.7, 0.4];
    let censored = [2.0, 2.0];
    let shifted: Vec<f64> = observed.iter().map(|x| x + 1.0).collect();

    let moved = fit_ig_offset_censored(&observed, &censored, 1.0).unwrap();
    let plain = fit_ig_censored(&shifted, &[3.0, 3.0]).unwrap();
    assert!(relative(moved.mu, plain.mu) < 1e-12 && relative(moved.lambda, plain.lambda) < 1e-12);
    assert_eq!(moved.offset, 1.0);
    assert!((moved.cdf(0.3) - ig_cdf(1.3, moved.mu, moved.lambda)).abs() < 1e-15);

    assert_eq!(
        fit_ig_offset_censored(&observed, &[-1.2], 1.0),
        Err(StatsError::NonPositiveSample { index: 0, value: -1.2, offset: 1.0 })
    );
}

#[test]
fn all_censored_empty_nan_and_negative_inputs_fail() {
    let samples = [0.8, 1.1, 0.9, 1.6];
    let too_few = StatsError::TooFewSamples { needed: 2, found: 0 };

    // All censored or empty
    assert_eq!(fit_ig_censored(&[], &[1.0, 2.0]).unwrap_err(), too_few);
    assert_eq!(fit_ig_censored(&[], &[]).unwrap_err(), too_few);
    assert_eq!(fit_normal_censored(&[], &[1.0]).unwrap_err(), too_few);
    assert_eq!(fit_lognormal_censored(&[], &[1.0]).unwrap_err(), too_few);

    // NaN and infinite values on either side
    assert!(matches!(
        fit_ig_censored(&[0.8, f64::NAN], &[2.0]),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
    assert!(matches!(
        fit_ig_censored(&samples, &[2.0, f64::NAN]),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
    assert!(matches!(
        fit_normal_censored(&samples, &[f64::INFINITY]),
        Err(StatsError::NonFiniteSample { index: 0, .. })
    ));
    assert!(matches!(
        fit_lognormal_censored(&samples, &[f64::NAN]),
        Err(StatsError::NonFiniteSample { index: 0, .. })
    ));

    // Zero and negative values where the family needs positive ones
    assert_eq!(
        fit_ig_censored(&samples, &[0.0]),
        Err(StatsError::NonPositiveSample { index: 0, value: 0.0, offset: 0.0 })
    );
    assert_eq!(
        fit_ig_censored(&[0.8, -1.0], &[2.0]),
        Err(StatsError::NonPositiveSample { index: 1, value: -1.0, offset: 0.0 })
    );
    assert_eq!(
        fit_lognormal_censored(&samples, &[-2.0]).unwrap_err(),
        StatsError::NonPositiveSample { index: 0, value: -2.0, offset: 0.0 }
    );
    assert!(fit_normal_censored(&[-0.8, -1.1, 0.3], &[-0.5]).is_ok());
}

#[test]
fn censored_ig_fit_fails_when_the_likelihood_rises_toward_an_infinite_mean() {
    // Three early switches against a hundred windows at 5 leave the profile
    // likelihood still rising at mu = 1e9, so no finite maximum exists
    let observed = [1.0, 1.1, 1.3];
    let censored = [5.0; 100];
    assert_eq!(
        fit_ig_censored(&observed, &censored),
        Err(StatsError::CountTooSmall {
            name:    "Newton steps of the censored fit",
            value:   100,
            minimum: 101,
        })
    );
}

// ---- Log survival ----------------------------------------------------------

#[test]
fn ig_log_survival_matches_one_minus_the_cdf_where_that_is_representable() {
    let (mu, lambda) = (1.2, 3.0);
    for x in [0.3, 1.0, 1.2, 3.0, 6.0] {
        let direct = (1.0 - ig_cdf(x, mu, lambda)).ln();
        let got = ig_log_survival(x, mu, lambda);
        assert!(relative(got, direct) < 1e-12, "x {x}: {got}, direct {direct}");
    }
    assert_eq!(ig_log_survival(0.0, mu, lambda), 0.0);
    assert_eq!(ig_log_survival(f64::INFINITY, mu, lambda), f64::NEG_INFINITY);
    assert!(ig_log_survival(1.0, -mu, lambda).is_nan());
}

#[test]
fn ig_log_survival_stays_finite_fifty_means_into_the_tail() {
    // 1 - F(50) is near exp(-2400), far below the smallest f64, so the survival
    // is integrated from the density scaled by its value at x
    let (mu, lambda, x) = (1.0, 100.0, 50.0);
    assert_eq!(ig_cdf(x, mu, lambda), 1.0);

    let peak = ig_log_pdf(x, mu, lambda);
    let scaled = simpson(|t| (ig_log_pdf(t, mu, lambda) - peak).exp(), x, x + 1.0, 20_000);
    let reference = peak + scaled.ln();
    let got = ig_log_survival(x, mu, lambda);
    assert!(got.is_finite() && got < -2000.0, "{got}");
    assert!(relative(got, reference) < 1e-12, "{got}, reference {reference}");
}

#[test]
fn normal_log_survival_stays_finite_forty_sigma_into_the_tail() {
    for z in [-3.0, 0.0, 2.0] {
        let direct = (1.0 - normal_cdf(z)).ln();
        let got = normal_log_survival(z);
        let bound = 1e-14 * direct.abs().max(1.0);
        assert!((got - direct).abs() < bound, "z {z}: {got}, direct {direct}");
    }

    // 1 - Phi(40) is near exp(-800), again below the smallest f64
    let z = 40.0;
    assert_eq!(normal_cdf(z), 1.0);
    let scaled = simpson(|t| (-0.5 * (t * t - z * z)).exp(), z, z + 1.0, 20_000);
    let reference = -0.5 * z * z - 0.5 * (2.0 * PI).ln() + scaled.ln();
    let got = normal_log_survival(z);
    assert!(relative(got, reference) < 1e-12, "{got}, reference {reference}");
}
