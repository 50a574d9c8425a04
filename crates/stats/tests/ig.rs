// ============================================================================
// ig.rs  Inverse Gaussian CDF and fit tests
// ============================================================================

mod support;

use stats::{
    erfcx, fit_ig, fit_ig_offset, ig_cdf, ig_quantile, ig_pdf, log_normal_cdf, normal_cdf, StatsError,
};
use support::simpson;

// ---- CDF -------------------------------------------------------------------

#[test]
fn cdf_matches_integrated_density() {
    let (mu, lambda, x) = (3.0, 8.0, 2.5);
    let integral = simpson(|t| ig_pdf(t, mu, lambda), 0.0, x, 20_000);
    let cdf = ig_cdf(x, mu, lambda);
    assert!((cdf - integral).abs() < 1e-6, "cdf {cdf}, integral {integral}");
}

#[test]
fn cdf_stays_finite_where_exp_2_lambda_over_mu_overflows() {
    // exp(2 lambda/mu) = exp(2000) overflows f64
    let (mu, lambda, x) = (1.0, 1000.0, 1.02);
    let integral = simpson(|t| ig_pdf(t, mu, lambda), 0.5, x, 20_000);
    let cdf = ig_cdf(x, mu, lambda);
    assert!((cdf - integral).abs() < 1e-6, "cdf {cdf}, integral {integral}");
}

#[test]
fn cdf_matches_integrated_density_at_mu_over_sd_of_100_and_of_the_search_bound() {
    // mu = 1, sd = sqrt(mu^3/lambda), so lambda = (mu/sd)^2; the density is integrated
    // from 12 sd below the mean, where the CDF is below 1e-30
    for ratio in [100.0, 1e4] {
        let (mu, lambda) = (1.0, ratio * ratio);
        let sd = mu / ratio;
        for k in [-4.0, -2.0, -1.0, 0.0, 0.5, 1.0, 2.0, 4.0] {
            let x = mu + k * sd;
            let integral = simpson(|t| ig_pdf(t, mu, lambda), mu - 12.0 * sd, x, 20_000);
            let cdf = ig_cdf(x, mu, lambda);
            assert!((cdf - integral).abs() < 1e-10, "mu/sd {ratio}, x {x}: cdf {cdf}, integral {integral}");
        }
    }
}

#[test]
fn cdf_is_a_probability_everywhere_for_extreme_parameters() {
    let parameters = [(1.0, 1e4), (1.0, 1e8), (1e-10, 1e300), (1e300, 1e-300), (1e-300, 1e300), (1e5, 1e-5)];
    for (mu, lambda) in parameters {
        for x in [1e-300, 1e-12, 0.5 * mu, mu * (1.0 - 1e-9), mu, mu * (1.0 + 1e-9), 2.0 * mu, 1e12, 1e300] {
            let cdf = ig_cdf(x, mu, lambda);
            assert!((0.0..=1.0).contains(&cdf), "mu {mu}, lambda {lambda}, x {x}: cdf {cdf}");
        }
    }
}

#[test]
fn log_normal_cdf_matches_ln_phi_and_the_tail_series() {
    // ln Phi where Phi is representable, either side of the switch at -5
    for z in [-37.0, -20.0, -5.001, -5.0, -4.999, -1.0, 0.0, 0.5] {
        let direct = normal_cdf(z).ln();
        let got = log_normal_cdf(z);
        assert!((got / direct - 1.0).abs() < 1e-14, "z {z}: {got}, ln Phi {direct}");
    }

    // Above the mean ln Phi(z) = ln(1 - Phi(-z)), near -Phi(-z) when that is tiny
    let got = log_normal_cdf(8.0);
    assert!((got / -normal_cdf(-8.0) - 1.0).abs() < 1e-14, "{got}");

    // At z = -40 Phi underflows; asymptotic series through its 1/z^10 term
    let z: f64 = -40.0;
    let w = 1.0 / (z * z);
    let series = 1.0 - w * (1.0 - 3.0 * w * (1.0 - 5.0 * w * (1.0 - 7.0 * w * (1.0 - 9.0 * w))));
    let reference = -0.5 * z * z - (-z).ln() - 0.5 * (2.0 * std::f64::consts::PI).ln() + series.ln();
    let got = log_normal_cdf(z);
    assert!((got / reference - 1.0).abs() < 1e-14, "{got}, series {reference}");

    assert!(log_normal_cdf(f64::NAN).is_nan());
    assert_eq!(log_normal_cdf(f64::NEG_INFINITY), f64::NEG_INFINITY);
    assert_eq!(log_normal_cdf(f64::INFINITY), 0.0);
}

#[test]
fn cdf_is_zero_at_and_below_zero_and_nan_for_bad_parameters() {
    assert_eq!(ig_cdf(0.0, 3.0, 8.0), 0.0);
    assert_eq!(ig_cdf(-1.0, 3.0, 8.0), 0.0);
    assert_eq!(ig_cdf(f64::INFINITY, 3.0, 8.0), 1.0);
    assert!(ig_cdf(1.0, 0.0, 8.0).is_nan());
    assert!(ig_cdf(1.0, 3.0, -8.0).is_nan());
    assert!(ig_cdf(f64::NAN, 3.0, 8.0).is_nan());
}

#[test]
fn erfcx_matches_reference_values_either_side_of_its_series_switch() {
    // exp(t^2) erfc(t) evaluated with 30 significant digits, rounded to f64
    let reference = [
        (1.0,  0.427_583_576_155_807),
        (5.0,  0.110_704_637_733_068_63),
        (24.5, 0.023_009_011_874_778_183),
        (25.0, 0.022_549_572_432_641_36),
        (25.5, 0.022_108_108_052_519_827),
        (40.0, 0.014_100_335_983_377_814),
    ];
    for (t, want) in reference {
        let got = erfcx(t);
        assert!((got / want - 1.0).abs() < 1e-13, "erfcx({t}) = {got}, want {want}");
    }
}

// ---- Fit -------------------------------------------------------------------

#[test]
fn fit_matches_hand_computation_on_one_to_five() {
    // mu = 15/5 = 3
    // 1/lambda = (1 + 1/2 + 1/3 + 1/4 + 1/5)/5 - 1/3 = (137/60)/5 - 1/3 = 137/300 - 100/300 = 37/300
    let fit = fit_ig(&[1.0, 2.0, 3.0, 4.0, 5.0]).unwrap();
    assert!((fit.mu - 3.0).abs() < 1e-12);
    assert!((fit.lambda - 300.0 / 37.0).abs() < 1e-12);
    assert_eq!(fit.n, 5);
    assert_eq!(fit.offset, 0.0);

    // sd = sqrt(27 * 37/300), cv = sqrt(3 * 37/300), skewness = 3 cv
    assert!((fit.sd() - (27.0 * 37.0 / 300.0_f64).sqrt()).abs() < 1e-12);
    assert!((fit.cv() - (3.0 * 37.0 / 300.0_f64).sqrt()).abs() < 1e-12);
    assert!((fit.skewness() - 3.0 * fit.cv()).abs() < 1e-12);
    assert!((fit.mean() - 3.0).abs() < 1e-12);
}

#[test]
fn fit_rejects_zero_negative_nan_single_and_empty_samples() {
    assert_eq!(
        fit_ig(&[1.0, 0.0, 2.0]),
        Err(StatsError::NonPositiveSample { index: 1, value: 0.0, offset: 0.0 })
    );
    assert_eq!(
        fit_ig(&[1.0, 2.0, -0.5]),
        Err(StatsError::NonPositiveSample { index: 2, value: -0.5, offset: 0.0 })
    );
    assert!(matches!(
        fit_ig(&[1.0, f64::NAN, 2.0]),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
    assert_eq!(fit_ig(&[1.0]), Err(StatsError::TooFewSamples { needed: 2, found: 1 }));
    assert_eq!(fit_ig(&[]), Err(StatsError::TooFewSamples { needed: 2, found: 0 }));
    assert_eq!(fit_ig(&[2.0, 2.0, 2.0]), Err(StatsError::ZeroSpread));
}

#[test]
fn offset_fit_accepts_a_negative_delay_and_keeps_the_sample_mean() {
    let samples = [-0.5, 0.2, 1.0, 1.7];
    let plain_mean = samples.iter().sum::<f64>() / samples.len() as f64;

    let fit = fit_ig_offset(&samples, 1.0).unwrap();
    assert!((fit.mean() - plain_mean).abs() < 1e-12);
    assert!((fit.mu - (plain_mean + 1.0)).abs() < 1e-12);
    assert_eq!(fit.cdf(-1.0), 0.0);
    assert!((fit.cdf(0.3) - ig_cdf(1.3, fit.mu, fit.lambda)).abs() < 1e-15);

    // Offset just too small for the negative value
    assert_eq!(
        fit_ig_offset(&samples, 0.5),
        Err(StatsError::NonPositiveSample { index: 0, value: -0.5, offset: 0.5 })
    );
    assert_eq!(
        fit_ig_offset(&samples, f64::NAN).unwrap_err().to_string(),
        "offset is NaN, not a finite number"
    );
}

#[test]
fn quantile_matches_a_bisection_of_the_cdf() {
    // the Phi(-3) and Phi(3) points that LVF's early and late sigma come from
    let (mu, lambda) = (2.0e-4, 1.5e-3);
    for p in [0.0013498980316301, 0.25, 0.5, 0.9986501019683699] {
        let (mut low, mut high) = (0.0, 1.0);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if ig_cdf(middle, mu, lambda) < p {
                low = middle;
            } else {
                high = middle;
            }
        }
        let found = ig_quantile(p, mu, lambda).unwrap();
        assert!((found - low).abs() <= 1e-12 * low, "p {p}: {found:e} against {low:e}");
    }
    assert!(ig_quantile(0.0, mu, lambda).is_err());
    assert!(ig_quantile(1.0, mu, lambda).is_err());
    assert!(ig_quantile(0.5, -1.0, lambda).is_err());
}
