// ---------------------------------------------------------------------------
// negative_delay.rs : inv_2 fall delay below zero at 1.8 V and its fits
// ---------------------------------------------------------------------------

mod support;

use charz::nominal::simulate;
use stats::{fit_ig, fit_shifted_ig, StatsError};

const TRANSITION: f64 = 1.5e-9;
const LOAD:       f64 = 0.5e-15;

/// Delays around zero, all different, as a fast edge under a slow input gives them.
const SAMPLES: [f64; 8] = [-3.1e-11, -1.7e-11, -0.6e-11, 0.4e-11, 1.3e-11, 2.2e-11, 3.5e-11, 5.9e-11];

fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

#[test]
fn inv_2_fall_delay_is_negative_at_1v80() {
    let config = support::config();
    let cell   = support::cell(&config, "inv_2");
    let setup  = support::setup(&config, support::corner_1v80(&config), "negative-delay");
    let arc    = &cell.arcs[0];

    let found = simulate(&setup, &cell, arc, &[(TRANSITION, LOAD)]).unwrap();
    let (pair, window) = found[0];
    println!(
        "inv_2 A at 1.8 V, 25 C, {TRANSITION:e} s input, {LOAD:e} F: fall delay {:e} s, rise delay {:e} s, window {window:e} s",
        pair.fall.delay, pair.rise.delay
    );
    assert!(pair.fall.delay < 0.0, "fall delay {:e} s is not negative", pair.fall.delay);
    assert!(pair.fall.slew > 0.0 && pair.rise.slew > 0.0, "{pair:?}");
}

// ---------------------------------------------------------------------------
// Fits across zero
// ---------------------------------------------------------------------------

#[test]
fn delays_across_zero_have_no_plain_ig_and_a_shifted_ig_below_the_earliest() {
    let error = fit_ig(&SAMPLES).unwrap_err();
    println!("plain IG: {error}");
    assert!(matches!(error, StatsError::NonPositiveSample { index: 0, .. }), "{error}");

    let fit = fit_shifted_ig(&SAMPLES, &[]).unwrap();
    println!(
        "shifted IG: gamma {:e} s, mu {:e} s, lambda {:e} s, normal limit {}, mean {:e} s against sample mean {:e} s",
        fit.gamma,
        fit.mu,
        fit.lambda,
        fit.normal_limit,
        fit.mean,
        mean(&SAMPLES)
    );
    assert!(fit.normal_limit || fit.gamma < SAMPLES[0], "{fit:?}");
    assert!((fit.mean - mean(&SAMPLES)).abs() <= 1e-9 * fit.sd, "{fit:?}");

    let mut reversed = SAMPLES;
    reversed.reverse();
    let error = fit_ig(&reversed).unwrap_err();
    assert!(matches!(error, StatsError::NonPositiveSample { index: 5, .. }), "{error}");
}
