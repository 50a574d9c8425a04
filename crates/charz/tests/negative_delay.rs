// ---------------------------------------------------------------------------
// negative_delay.rs : inv_2 fall delay below zero at 1.8 V and its fit
// ---------------------------------------------------------------------------

mod support;

use charz::nominal::simulate;
use stats::{fit_ig, fit_ig_offset, StatsError};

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
// Fit rule
// ---------------------------------------------------------------------------

#[test]
fn delays_across_zero_fit_with_half_the_ramp_as_offset() {
    let config = support::config();
    let setup  = support::setup(&config, support::corner_1v80(&config), "negative-delay-fit");
    let ramp   = setup.ramp(TRANSITION);
    assert!((ramp - TRANSITION / 0.6).abs() <= 1e-12 * ramp, "ramp {ramp:e} s");

    let error = fit_ig(&SAMPLES).unwrap_err();
    println!("fit without offset: {error}");
    assert!(matches!(error, StatsError::NonPositiveSample { index: 0, .. }), "{error}");

    let fit = fit_ig_offset(&SAMPLES, ramp / 2.0).unwrap();
    println!(
        "offset {:e} s: mu {:e} s, lambda {:e} s, mean {:e} s against sample mean {:e} s",
        fit.offset,
        fit.mu,
        fit.lambda,
        fit.mean(),
        mean(&SAMPLES)
    );
    assert!(fit.mu > 0.0 && fit.lambda > 0.0, "{fit:?}");
    assert!((fit.mean() - mean(&SAMPLES)).abs() <= 1e-12 * fit.mu, "{fit:?}");
}

#[test]
fn offset_just_short_of_the_earliest_delay_fails() {
    let earliest = SAMPLES[0];
    assert!(fit_ig_offset(&SAMPLES, -earliest).is_err());
    assert!(fit_ig_offset(&SAMPLES, -earliest * 0.999).is_err());
    assert!(fit_ig_offset(&SAMPLES, -earliest * 1.001).is_ok());

    let mut reversed = SAMPLES;
    reversed.reverse();
    let error = fit_ig(&reversed).unwrap_err();
    assert!(matches!(error, StatsError::NonPositiveSample { index: 5, .. }), "{error}");
}
