// ============================================================================
// exact_model.rs : fits to draws of a known model against the gate
// ============================================================================

use stats::{average_passes, cdf_figures, fit_ig, fit_normal, Rng};

/// Seeds 1 to 50 of the project's generator, one IG draw each, as a Monte Carlo run draws
/// one sample per seed.
fn ig_draws(mu: f64, lambda: f64) -> Vec<f64> {
    (1..=50).map(|seed| Rng::new(seed).ig(mu, lambda).unwrap()).collect()
}

#[test]
fn ig_fitted_to_fifty_ig_draws_passes_the_gate() {
    // CV 0.7, the planning figure of the 0.3 V delays
    let draws = ig_draws(1e-4, 1e-4 / 0.49);
    let fit = fit_ig(&draws).unwrap();
    let figures = cdf_figures(&draws, &|x| fit.cdf(x)).unwrap();
    assert!(average_passes(figures.average), "IG average deviation {}", figures.average);
}

#[test]
fn normal_fitted_to_strongly_skewed_draws_misses_the_gate() {
    // CV 2, so the IG skewness is 6
    let draws = ig_draws(1e-4, 1e-4 / 4.0);
    let fit = fit_normal(&draws).unwrap();
    let figures = cdf_figures(&draws, &|x| fit.cdf(x)).unwrap();
    assert!(!average_passes(figures.average), "normal average deviation {}", figures.average);

    let ig = fit_ig(&draws).unwrap();
    let own = cdf_figures(&draws, &|x| ig.cdf(x)).unwrap();
    assert!(own.average < figures.average, "IG {} against normal {}", own.average, figures.average);
}
