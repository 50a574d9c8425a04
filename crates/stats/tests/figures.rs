// ============================================================================
// figures.rs  CDF figure, gate and worst-pick tests
// ============================================================================

use stats::{
    average_passes, cdf_figures, cdf_figures_censored, cdf_figures_defective, worst_figure, worst_index,
    StatsError, AVERAGE_DEVIATION_BOUND,
};

/// CDF of the uniform distribution on [0, 1].
fn uniform_cdf(x: f64) -> f64 {
    x.clamp(0.0, 1.0)
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-12
}

// ---- Figures ---------------------------------------------------------------

#[test]
fn figures_of_four_points_against_uniform_cdf() {
    // Sorted 0.1, 0.3, 0.6, 0.9 against plotting positions 0.125, 0.375, 0.625, 0.875:
    // average = (0.025 + 0.075 + 0.025 + 0.025)/4 = 0.0375
    // KS      = |0.3 - 2/4| = 0.2
    // k = ceil(p 4) = 1, 1, 2, 3, 4, so pointwise = |0.1 - 1/4|, |0.1 - 1/4|, |0.3 - 2/4|,
    //           |0.6 - 3/4|, |0.9 - 4/4|
    let figures = cdf_figures(&[0.6, 0.1, 0.9, 0.3], &uniform_cdf).unwrap();
    assert!(close(figures.average, 0.0375), "{figures:?}");
    assert!(close(figures.ks, 0.2), "{figures:?}");
    let expected = [0.15, 0.15, 0.2, 0.15, 0.1];
    for (got, want) in figures.pointwise.iter().zip(expected) {
        assert!(close(*got, want), "{figures:?}");
    }
    assert!(close(figures.pointwise_max, 0.2));
    assert_eq!(figures.n, 4);
}

#[test]
fn pointwise_uses_right_continuous_empirical_cdf_on_ties() {
    // Sorted 0.2, 0.5, 0.5, 0.8: F_n(0.5) = 3/4 at both the 50% and 75% quantiles
    let figures = cdf_figures(&[0.5, 0.8, 0.2, 0.5], &uniform_cdf).unwrap();
    let expected = [0.05, 0.05, 0.25, 0.25, 0.2];
    for (got, want) in figures.pointwise.iter().zip(expected) {
        assert!(close(*got, want), "{figures:?}");
    }
    assert!(close(figures.ks, 0.25));
    assert!(close(figures.average, 0.1));
}

#[test]
fn figures_fail_on_bad_cdf_values_and_bad_samples() {
    assert_eq!(
        cdf_figures(&[0.2, 0.4], &|_| 1.5),
        Err(StatsError::CdfOutOfRange { x: 0.2, value: 1.5 })
    );
    assert!(matches!(
        cdf_figures(&[0.2, 0.4], &|_| f64::NAN),
        Err(StatsError::CdfOutOfRange { value, .. }) if value.is_nan()
    ));
    assert!(matches!(
        cdf_figures(&[0.2, 0.4], &|x| x - 0.3),
        Err(StatsError::CdfOutOfRange { .. })
    ));
    assert_eq!(cdf_figures(&[], &uniform_cdf), Err(StatsError::TooFewSamples { needed: 1, found: 0 }));
    assert!(matches!(
        cdf_figures(&[0.2, f64::NAN], &uniform_cdf),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
}

// ---- Defective figures -----------------------------------------------------

/// CDF x/5 clipped to [0, 1].
fn fifth_cdf(x: f64) -> f64 {
    (x / 5.0).clamp(0.0, 1.0)
}

#[test]
fn defective_figures_of_four_delays_and_one_failure_by_hand() {
    // n = 5, judged CDF (4/5)(x/5) = 0.16, 0.32, 0.48, 0.64 at 1, 2, 3, 4
    // against (i - 0.5)/5 = 0.1, 0.3, 0.5, 0.7:
    // average  = (0.06 + 0.02 + 0.02 + 0.06)/4 = 0.04
    // KS       = |0.16 - 0| = |0.64 - 0.8| = 0.16
    // k = ceil(p 5) = 1, 2, 3, 4, 5; the fifth rank is the failure, judged at +infinity
    // where both give 4/5, so pointwise = 0.04, 0.08, 0.12, 0.16, 0
    let figures = cdf_figures_defective(&[1.0, 2.0, 3.0, 4.0], &[], 1, &fifth_cdf).unwrap();
    assert!((figures.average - 0.04).abs() < 1e-12, "{figures:?}");
    assert!((figures.ks - 0.16).abs() < 1e-12, "{figures:?}");
    for (got, want) in figures.pointwise.iter().zip([0.04, 0.08, 0.12, 0.16, 0.0]) {
        assert!((got - want).abs() < 1e-12, "{figures:?}");
    }
    assert!((figures.pointwise_max - 0.16).abs() < 1e-12, "{figures:?}");
    assert_eq!(figures.n, 5);

    let shuffled = cdf_figures_defective(&[3.0, 1.0, 4.0, 2.0], &[], 1, &fifth_cdf).unwrap();
    assert_eq!(shuffled, figures);
}

#[test]
fn defective_quantile_past_the_delays_is_judged_at_the_earliest_censoring_time() {
    // Observed 1, 2, 3, censored at 5 and 6, one failure: n = 6, judged CDF (5/6)(x/10).
    // The 75% and 90% ranks 5 and 6 lie past the delays: |(5/6)(0.5) - 3/6| = 1/12
    let cdf = |x: f64| (x / 10.0).clamp(0.0, 1.0);
    let forward = cdf_figures_defective(&[1.0, 2.0, 3.0], &[5.0, 6.0], 1, &cdf).unwrap();
    let backward = cdf_figures_defective(&[3.0, 2.0, 1.0], &[6.0, 5.0], 1, &cdf).unwrap();
    assert_eq!(forward, backward);
    assert_eq!(forward.n, 6);
    assert!((forward.pointwise[3] - 1.0 / 12.0).abs() < 1e-12, "{forward:?}");
    assert!((forward.pointwise[4] - 1.0 / 12.0).abs() < 1e-12, "{forward:?}");
}

#[test]
fn defective_figures_without_failures_are_the_censored_figures() {
    let cdf = |x: f64| (x / 10.0).clamp(0.0, 1.0);
    let (observed, censored) = ([3.0, 1.0, 2.0, 7.5], [9.0, 8.0]);
    assert_eq!(
        cdf_figures_defective(&observed, &censored, 0, &cdf).unwrap(),
        cdf_figures_censored(&observed, &censored, &cdf).unwrap()
    );
    assert_eq!(
        cdf_figures_defective(&observed, &[], 0, &cdf).unwrap(),
        cdf_figures(&observed, &cdf).unwrap()
    );
}

#[test]
fn defective_figures_fail_on_missing_and_garbled_input() {
    assert_eq!(
        cdf_figures_defective(&[], &[5.0], 2, &fifth_cdf),
        Err(StatsError::TooFewSamples { needed: 1, found: 0 })
    );
    assert!(matches!(
        cdf_figures_defective(&[1.0, f64::NAN], &[], 1, &fifth_cdf),
        Err(StatsError::NonFiniteSample { index: 1, .. })
    ));
    assert!(matches!(
        cdf_figures_defective(&[1.0, 2.0], &[f64::NAN], 1, &fifth_cdf),
        Err(StatsError::NonFiniteSample { index: 0, .. })
    ));
    assert!(matches!(
        cdf_figures_defective(&[1.0, 2.0], &[], 1, &|_| f64::NAN),
        Err(StatsError::CdfOutOfRange { .. })
    ));
}

// ---- Gate ------------------------------------------------------------------

#[test]
fn gate_just_either_side_of_the_bound() {
    assert_eq!(AVERAGE_DEVIATION_BOUND, 0.05);
    assert!(!average_passes(0.0501));
    assert!(average_passes(0.0499));
    assert!(average_passes(AVERAGE_DEVIATION_BOUND));
    assert!(!average_passes(f64::NAN));
}

#[test]
fn gate_a_rounding_step_either_side_of_the_bound_and_on_non_numbers() {
    assert!(!average_passes(0.05 + 1e-12));
    assert!(average_passes(0.05 - 1e-12));
    assert!(average_passes(0.05));
    assert!(!average_passes(f64::NAN));
    assert!(!average_passes(f64::INFINITY));
    assert!(!average_passes(f64::NEG_INFINITY));
}

// ---- Worst figure ----------------------------------------------------------

#[test]
fn worst_is_the_largest_in_either_order() {
    let forward = [("a", 0.02), ("b", 0.07)];
    let reverse = [("b", 0.07), ("a", 0.02)];
    assert_eq!(worst_figure(&forward).unwrap(), &("b", 0.07));
    assert_eq!(worst_figure(&reverse).unwrap(), &("b", 0.07));
}

#[test]
fn worst_takes_the_first_of_equals() {
    let entries = [("a", 0.01), ("b", 0.04), ("c", 0.04)];
    assert_eq!(worst_figure(&entries).unwrap().0, "b");
}

#[test]
fn worst_fails_on_nan_and_on_an_empty_list() {
    let entries = [("a", 0.02), ("b", f64::NAN)];
    let error = worst_figure(&entries).unwrap_err();
    assert!(matches!(&error, StatsError::NonFiniteFigure { name, .. } if name == "b"));
    assert_eq!(error.to_string(), "figure 'b' is NaN, not a finite number");

    let empty: [(&str, f64); 0] = [];
    assert_eq!(worst_figure(&empty), Err(StatsError::NoFigures));
}

#[test]
fn censored_values_take_the_top_ranks() {
    // uniform CDF on [0, 10]; observed 1, 2, 3 and one value known only to exceed 10
    let cdf = |x: f64| (x / 10.0).clamp(0.0, 1.0);
    let figures = cdf_figures_censored(&[3.0, 1.0, 2.0], &[10.0], &cdf).unwrap();
    assert_eq!(figures.n, 4);
    // |0.1 - 0.125| + |0.2 - 0.375| + |0.3 - 0.625|, over the three observed values
    assert!((figures.average - 0.525 / 3.0).abs() < 1e-12, "average {}", figures.average);
    // the 90% quantile falls on the censored rank: F(10) against the observed share 3/4
    assert!((figures.pointwise[4] - 0.25).abs() < 1e-12, "pointwise {:?}", figures.pointwise);
    // nothing censored gives the plain figures
    let plain = cdf_figures(&[1.0, 2.0, 3.0], &cdf).unwrap();
    assert_eq!(cdf_figures_censored(&[1.0, 2.0, 3.0], &[], &cdf).unwrap(), plain);
    assert!(cdf_figures_censored(&[1.0, 2.0], &[f64::NAN], &cdf).is_err());
}

#[test]
fn worst_index_takes_the_largest_in_either_order_and_nan_above_all() {
    assert_eq!(worst_index(&[0.02, 0.07, 0.05]), Some(1));
    assert_eq!(worst_index(&[0.05, 0.07, 0.02]), Some(1));
    assert_eq!(worst_index(&[0.07, 0.02, 0.07]), Some(0), "the first of equals");
    assert_eq!(worst_index(&[0.02, f64::NAN, f64::INFINITY]), Some(1));
    assert_eq!(worst_index(&[f64::INFINITY, f64::NAN]), Some(1));
    assert_eq!(worst_index(&[f64::NAN, 0.5, f64::NAN]), Some(0));
    assert_eq!(worst_index(&[]), None);
}

