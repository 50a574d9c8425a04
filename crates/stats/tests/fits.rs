// ============================================================================
// fits.rs  Normal, lognormal and moment tests
// ============================================================================

use stats::{fit_lognormal, fit_normal, normal_cdf, sample_moments, StatsError};

// ---- Normal ----------------------------------------------------------------

#[test]
fn normal_fit_matches_hand_computation() {
    // mean = 15/5 = 3, variance = (4 + 1 + 0 + 1 + 4)/5 = 2
    let fit = fit_normal(&[1.0, 2.0, 3.0, 4.0, 5.0]).unwrap();
    assert!((fit.mean - 3.0).abs() < 1e-12);
    assert!((fit.sd - 2.0_f64.sqrt()).abs() < 1e-12);
    assert_eq!(fit.n, 5);
    assert!((fit.cdf(3.0) - 0.5).abs() < 1e-15);
    assert!((fit.cdf(3.0 + 2.0_f64.sqrt()) - normal_cdf(1.0)).abs() < 1e-15);
}

#[test]
fn normal_fit_rejects_bad_samples() {
    assert!(matches!(
        fit_normal(&[1.0, f64::INFINITY]),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
    assert_eq!(fit_normal(&[1.0]), Err(StatsError::TooFewSamples { needed: 2, found: 1 }));
    assert_eq!(fit_normal(&[0.1, 0.1, 0.1]), Err(StatsError::ZeroSpread));
}

// ---- Lognormal -------------------------------------------------------------

#[test]
fn lognormal_fit_matches_hand_computation() {
    // ln x = 1..5, so mu_log = 3 and sigma_log = sqrt(2) as for the normal case
    let samples: Vec<f64> = (1..=5).map(|k| (k as f64).exp()).collect();
    let fit = fit_lognormal(&samples).unwrap();
    assert!((fit.mu_log - 3.0).abs() < 1e-12);
    assert!((fit.sigma_log - 2.0_f64.sqrt()).abs() < 1e-12);
    assert!((fit.cdf(3.0_f64.exp()) - 0.5).abs() < 1e-12);
    assert_eq!(fit.cdf(0.0), 0.0);
    assert_eq!(fit.cdf(-1.0), 0.0);
}

#[test]
fn lognormal_fit_rejects_non_positive_samples() {
    assert_eq!(
        fit_lognormal(&[1.0, 0.0]),
        Err(StatsError::NonPositiveSample { index: 1, value: 0.0, offset: 0.0 })
    );
    assert_eq!(
        fit_lognormal(&[1.0, -2.0]).unwrap_err().to_string(),
        "sample value at index 1 is -2, the distribution needs positive values"
    );
}

// ---- Moments ---------------------------------------------------------------

#[test]
fn moments_match_hand_computation() {
    // deviations -3, -2, -1, 6: sum2 = 50, sum3 = 180
    // sd = sqrt(50/3), m2 = 12.5, m3 = 45, skewness = 45 / 12.5^1.5
    let m = sample_moments(&[1.0, 2.0, 3.0, 10.0]).unwrap();
    assert!((m.mean - 4.0).abs() < 1e-12);
    assert!((m.sd - (50.0_f64 / 3.0).sqrt()).abs() < 1e-12);
    assert!((m.skewness - 45.0 / 12.5_f64.powf(1.5)).abs() < 1e-12);
    assert_eq!(m.n, 4);
}

#[test]
fn moments_reject_short_flat_and_nan_samples() {
    assert_eq!(sample_moments(&[1.0]), Err(StatsError::TooFewSamples { needed: 2, found: 1 }));
    assert_eq!(sample_moments(&[1.0, 1.0]), Err(StatsError::ZeroSpread));
    assert!(matches!(
        sample_moments(&[f64::NAN, 1.0]),
        Err(StatsError::NonFiniteSample { index: 0, .. })
    ));
}
