// ============================================================================
// binomial.rs  Clopper-Pearson interval tests
// ============================================================================

use stats::clopper_pearson;

#[test]
fn no_failure_and_every_failure_have_closed_ends() {
    // at k = 0 the upper end solves (1 - p)^n = 0.025, at k = n the lower end p^n = 0.025
    let (low, high) = clopper_pearson(0, 50, 0.95).unwrap();
    assert_eq!(low, 0.0);
    assert!((high - (1.0 - 0.025f64.powf(1.0 / 50.0))).abs() < 1e-12, "{high}");
    let (low, high) = clopper_pearson(50, 50, 0.95).unwrap();
    assert!((low - 0.025f64.powf(1.0 / 50.0)).abs() < 1e-12, "{low}");
    assert_eq!(high, 1.0);
}

#[test]
fn one_failure_in_fifty_against_the_written_out_binomial() {
    let (low, high) = clopper_pearson(1, 50, 0.95).unwrap();

    // lower end: P(X >= 1) = 1 - (1 - p)^50 = 0.025
    assert!((1.0 - (1.0 - low).powi(50) - 0.025).abs() < 1e-12, "{low}");

    // upper end: P(X <= 1) = (1 - p)^50 + 50 p (1 - p)^49 = 0.025
    let upper_tail = (1.0 - high).powi(50) + 50.0 * high * (1.0 - high).powi(49);
    assert!((upper_tail - 0.025).abs() < 1e-12, "{high}");
    assert!(low < 1.0 / 50.0 && 1.0 / 50.0 < high);
    assert!((low - 5.06e-4).abs() < 1e-6 && (high - 0.1065).abs() < 1e-4, "{low} {high}");
}

#[test]
fn the_interval_narrows_with_more_trials_at_the_same_share() {
    let (low_50, high_50) = clopper_pearson(1, 50, 0.95).unwrap();
    let (low_200, high_200) = clopper_pearson(4, 200, 0.95).unwrap();
    assert!(high_200 - low_200 < high_50 - low_50);
}

#[test]
fn counts_and_confidence_out_of_range_fail() {
    assert!(clopper_pearson(51, 50, 0.95).is_err(), "one failure past the trial count");
    assert!(clopper_pearson(0, 0, 0.95).is_err());
    assert!(clopper_pearson(1, 50, 1.0).is_err());
    assert!(clopper_pearson(1, 50, 0.0).is_err());
    assert!(clopper_pearson(1, 50, f64::NAN).is_err());
}
