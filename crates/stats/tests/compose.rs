// ============================================================================
// compose.rs  Chain composition and exact floor tests
// ============================================================================

mod support;

use stats::{
    average_passes, cdf_figures, exact_floors, fit_ig, ig_pdf, linear_ig, linear_rule, sampling_floors,
    short_chain, stage_moments, variance_additive, BootstrapPlan, ComposedIg, FittedModel, IgFit, Rng,
    StageMoments, StatsError,
};
use std::array::from_fn;
use support::simpson;

// ---- Helpers ---------------------------------------------------------------

const R: bool = true;
const F: bool = false;

/// Stage moments of an IG stage delay.
fn ig_stage(mu: f64, lambda: f64) -> StageMoments {
    StageMoments { mean: mu, variance: mu * mu * mu / lambda }
}

/// CDF of X1 + X2 at x for independent IG stages, by Simpson over the joint density.
fn convolved_cdf(x: f64, first: (f64, f64), second: (f64, f64), intervals: usize) -> f64 {
    let second_cdf = |y: f64| simpson(|u| ig_pdf(u, second.0, second.1), 0.0, y, intervals);
    simpson(|t| ig_pdf(t, first.0, first.1) * second_cdf(x - t), 0.0, x, intervals)
}

/// Largest difference from the convolved CDF over the points.
fn largest_difference(convolved: &[(f64, f64)], composed: &ComposedIg) -> f64 {
    convolved.iter().map(|&(x, cdf)| (composed.cdf(x) - cdf).abs()).fold(0.0, f64::max)
}

/// Each parameter's relative difference is within the tolerance.
fn close<const P: usize>(got: [f64; P], expected: [f64; P], tolerance: f64) -> bool {
    got.iter().zip(expected.iter()).all(|(a, b)| (a - b).abs() <= tolerance * b.abs())
}

/// IG with the CV of a lognormal of sigma 0.6, sqrt(exp(0.36) - 1).
fn ig_like_lognormal_06() -> FittedModel {
    let cv2 = 0.36_f64.exp() - 1.0;
    FittedModel::InverseGaussian(IgFit { mu: 1.0, lambda: 1.0 / cv2, offset: 0.0, n: 50 })
}

// ---- Against exact cases ---------------------------------------------------

#[test]
fn variance_additive_matches_convolution_and_lambda_composed_as_mu_does_not() {
    // lambda_i = c mu_i^2 with c = 20, so X1 + X2 ~ IG(2.5, 20 * 2.5^2) exactly
    let (c, mu1, mu2) = (20.0, 1.0, 1.5);
    let (lambda1, lambda2) = (c * mu1 * mu1, c * mu2 * mu2);
    let points = [1.6, 2.0, 2.2, 2.4, 2.5, 2.6, 2.8, 3.1, 3.5, 4.2];
    let convolved: Vec<(f64, f64)> =
        points.iter().map(|&x| (x, convolved_cdf(x, (mu1, lambda1), (mu2, lambda2), 2000))).collect();

    // Simpson at 2000 intervals measured within 1e-13 of the composed CDF
    let bound = 1e-10;
    let stages = [ig_stage(mu1, lambda1), ig_stage(mu2, lambda2)];
    let additive = variance_additive(&stages, &[R, R]).unwrap();
    let difference = largest_difference(&convolved, &additive);
    assert!(difference < bound, "{additive:?}: {difference}");
    assert!((additive.lambda / (c * 2.5 * 2.5) - 1.0).abs() < 1e-14, "{additive:?}");

    // Lambda summed as mu is, the linear rule on independent stages
    let summed = linear_ig(&[[mu1, lambda1], [mu1 + mu2, lambda1 + lambda2]], &[R, R]).unwrap();
    let difference = largest_difference(&convolved, &summed);
    assert!(difference > 10.0 * bound, "{summed:?}: {difference}");
    assert!(difference > 1e-2, "{summed:?}: {difference}");

    // Standard deviations summed as means are, as if the stages were fully correlated
    let sd = stages[0].variance.sqrt() + stages[1].variance.sqrt();
    let correlated = ComposedIg { mu: mu1 + mu2, lambda: (mu1 + mu2).powi(3) / (sd * sd) };
    let difference = largest_difference(&convolved, &correlated);
    assert!(difference > 10.0 * bound, "{correlated:?}: {difference}");
}

#[test]
fn linear_rule_is_exact_for_fully_correlated_stages() {
    // X2 = a X1 gives X1 + X2 = (1 + a) X1 ~ IG((1 + a) mu1, (1 + a) lambda1)
    let (mu1, lambda1, a) = (1.3, 7.1, 2.7);
    let outputs = [[mu1, lambda1], [mu1 + a * mu1, lambda1 + a * lambda1]];
    let two = linear_ig(&outputs, &[R, F]).unwrap();
    assert!(close([two.mu, two.lambda], [(1.0 + a) * mu1, (1.0 + a) * lambda1], 1e-15), "{two:?}");

    // Five outputs with stage scales 1, a, b, a, b of X1, the short chain the first three
    let b = 0.6;
    let scales = [1.0, 1.0 + a, 1.0 + a + b];
    let outputs = scales.map(|s| [s * mu1, s * lambda1]);
    let five = linear_ig(&outputs, &[R, F, R, F, R]).unwrap();
    let total = 1.0 + 2.0 * a + 2.0 * b;
    assert!(close([five.mu, five.lambda], [total * mu1, total * lambda1], 1e-14), "{five:?}");
}

// ---- Linear rule -----------------------------------------------------------

#[test]
fn linear_rule_matches_the_hand_formula_on_an_inverter_chain() {
    // Seven alternating outputs, k = 4: p3 + 2 (p2 - p1) + (p3 - p2); the rising
    // increment at output 1 both above and below that at output 3, the last one
    let edges = [F, R, F, R, F, R, F];
    let sets = [
        [[0.5, 10.0, 40.0], [1.0, 31.0, 95.0], [1.25, 37.0, 120.0], [2.0, 60.0, 170.0]],
        [[0.5, 10.0, 40.0], [4.0, 90.0, 250.0], [4.5, 96.0, 262.0], [5.25, 101.0, 300.0]],
    ];
    for p in sets {
        let got = linear_rule(&p, &edges).unwrap();
        let hand: [f64; 3] = from_fn(|q| p[3][q] + 2.0 * (p[2][q] - p[1][q]) + (p[3][q] - p[2][q]));
        assert_eq!(got, hand, "{p:?}");

        // Rising and falling increments exchanged past the short chain
        let exchanged = linear_rule(&p, &[F, R, F, R, R, F, R]).unwrap();
        let hand: [f64; 3] = from_fn(|q| p[3][q] + 2.0 * (p[3][q] - p[2][q]) + (p[2][q] - p[1][q]));
        assert_eq!(exchanged, hand, "{p:?}");
        assert_ne!(exchanged, got, "{p:?}");
    }
}

#[test]
fn linear_rule_matches_the_hand_formula_on_equal_edges() {
    // Five non-inverting outputs, k = 3: 3 p2 - 2 p1, whichever increment is larger
    let edges = [R; 5];
    let sets = [
        [[2.0, 11.0], [3.5, 30.0], [7.0, 52.0]],
        [[2.0, 11.0], [6.5, 45.0], [7.0, 52.0]],
    ];
    for p in sets {
        let got = linear_rule(&p, &edges).unwrap();
        let hand: [f64; 2] = from_fn(|q| 3.0 * p[2][q] - 2.0 * p[1][q]);
        assert_eq!(got, hand, "{p:?}");
        let ig = linear_ig(&p, &edges).unwrap();
        assert_eq!([ig.mu, ig.lambda], hand, "{p:?}");
    }

    // A chain no longer than the short chain keeps the last fitted output
    let p = [[2.0, 11.0], [3.5, 30.0], [7.0, 52.0]];
    assert_eq!(linear_rule(&p, &[R, R, R]).unwrap(), p[2]);
}

#[test]
fn exchanged_increments_fail_an_inverter_chain_the_linear_rule_passes() {
    // Fully correlated 7-stage chain at 0.3 V, fall about 24 us and rise about 193 us:
    // every stage delay is its scale times one IG draw. The first stage, driven by the
    // input ramp, has its own scale.
    let scales = [30.0, 193.0, 24.0, 193.0, 24.0, 193.0, 24.0];
    let edges = [F, R, F, R, F, R, F];
    let mut rng = Rng::new(17);
    let chains: Vec<Vec<f64>> = (0..1000)
        .map(|_| {
            let base = rng.ig(1.0, 100.0).unwrap();
            let mut total = 0.0;
            scales
                .iter()
                .map(|s| {
                    total += s * base;
                    total
                })
                .collect()
        })
        .collect();

    // Plain IG fits at the outputs of the short chain
    let k = short_chain(edges.len());
    assert_eq!(k, 4);
    let fits: Vec<[f64; 2]> = (0..k)
        .map(|i| {
            let fit = fit_ig(&chains.iter().map(|c| c[i]).collect::<Vec<_>>()).unwrap();
            [fit.mu, fit.lambda]
        })
        .collect();
    let last: Vec<f64> = chains.iter().map(|c| c[edges.len() - 1]).collect();

    let correct = linear_ig(&fits, &edges).unwrap();
    let figures = cdf_figures(&last, &|x| correct.cdf(x)).unwrap();
    assert!(average_passes(figures.average), "{correct:?}: {figures:?}");
    assert!(figures.average < 0.02, "{correct:?}: {figures:?}");

    let exchanged = linear_ig(&fits, &[F, R, F, R, R, F, R]).unwrap();
    let figures = cdf_figures(&last, &|x| exchanged.cdf(x)).unwrap();
    assert!(!average_passes(figures.average), "{exchanged:?}: {figures:?}");
    assert!(figures.average > 0.3, "{exchanged:?}: {figures:?}");
}

// ---- Short chain -----------------------------------------------------------

#[test]
fn short_chain_is_half_the_chain_at_least_three_and_at_most_all() {
    let expected = [(1, 1), (2, 2), (3, 3), (4, 3), (5, 3), (6, 3), (7, 4), (8, 4), (16, 8)];
    for (n, k) in expected {
        assert_eq!(short_chain(n), k, "n {n}");
    }
}

// ---- Variance-additive rule ------------------------------------------------

#[test]
fn stage_moments_take_differences_of_cumulative_delays() {
    // Stage delays 1 2 3, 2 3 1 and 1 2 4
    let rows = vec![vec![1.0, 3.0, 4.0], vec![2.0, 5.0, 7.0], vec![3.0, 4.0, 8.0]];
    let moments = stage_moments(&rows).unwrap();
    let expected = [(2.0, 1.0), (2.0, 1.0), (7.0 / 3.0, 7.0 / 3.0)];
    assert_eq!(moments.len(), 3);
    for (got, (mean, variance)) in moments.iter().zip(expected) {
        assert!((got.mean - mean).abs() < 1e-14 && (got.variance - variance).abs() < 1e-14, "{moments:?}");
    }

    // Two rows, just past the limit
    let moments = stage_moments(&rows[..2]).unwrap();
    let second = moments[1];
    assert!((second.mean - 2.5).abs() < 1e-14 && (second.variance - 0.5).abs() < 1e-14, "{moments:?}");
}

#[test]
fn variance_additive_sums_the_stages_the_linear_rule_picks() {
    // Seven alternating outputs, k = 4: stages 0 to 3, then 2, 3 and 2; the rising
    // stage at output 1 both above and below that at output 3, the last one
    let edges = [F, R, F, R, F, R, F];
    let sets = [
        [(3.0, 0.5), (20.0, 4.0), (2.0, 0.25), (18.0, 3.0)],
        [(3.0, 0.5), (16.0, 2.0), (2.0, 0.25), (18.0, 3.0)],
    ];
    for set in sets {
        let stages = set.map(|(mean, variance)| StageMoments { mean, variance });
        let got = variance_additive(&stages, &edges).unwrap();
        let pick = [0, 1, 2, 3, 2, 3, 2];
        let mean: f64 = pick.iter().map(|&i| stages[i].mean).sum();
        let variance: f64 = pick.iter().map(|&i| stages[i].variance).sum();
        assert_eq!(got.mu, mean, "{got:?}");
        assert!((got.lambda / (mean * mean * mean / variance) - 1.0).abs() < 1e-15, "{got:?}");
    }
}

// ---- Errors ----------------------------------------------------------------

#[test]
fn short_chain_below_two_outputs_and_too_few_edges_fail() {
    let too_short = StatsError::CountTooSmall { name: "short chain length", value: 1, minimum: 2 };
    assert_eq!(linear_rule(&[[1.0, 2.0]], &[R, R]), Err(too_short.clone()));
    assert_eq!(variance_additive(&[ig_stage(1.0, 2.0)], &[R, R]), Err(too_short));
    assert_eq!(
        linear_rule::<2>(&[], &[R, R]),
        Err(StatsError::CountTooSmall { name: "short chain length", value: 0, minimum: 2 })
    );
    assert!(linear_rule(&[[1.0, 2.0], [3.0, 5.0]], &[R, R]).is_ok());

    let p = [[1.0, 2.0], [3.0, 5.0], [4.0, 9.0]];
    assert_eq!(
        linear_rule(&p, &[R, R]),
        Err(StatsError::CountTooSmall { name: "chain outputs", value: 2, minimum: 3 })
    );
    assert_eq!(linear_rule(&p, &[R, R, R]), Ok(p[2]));
}

#[test]
fn non_finite_parameters_fail() {
    let p = [[1.0, 2.0], [3.0, f64::NAN], [4.0, 9.0]];
    let error = linear_rule(&p, &[R; 5]).unwrap_err();
    let nan_found = match error {
        StatsError::NonFiniteParameter { output: 1, position: 1, value } => value.is_nan(),
        _ => false,
    };
    assert!(nan_found, "{error}");

    let p = [[1.0, 2.0], [3.0, 5.0], [f64::INFINITY, 9.0]];
    assert_eq!(
        linear_ig(&p, &[R; 5]),
        Err(StatsError::NonFiniteParameter { output: 2, position: 0, value: f64::INFINITY })
    );

    let stages = [ig_stage(1.0, 2.0), StageMoments { mean: 2.0, variance: f64::NAN }];
    let error = variance_additive(&stages, &[R, R]).unwrap_err();
    assert!(matches!(error, StatsError::NonFiniteParameter { output: 1, position: 1, .. }), "{error}");
}

#[test]
fn an_edge_with_no_increment_in_the_short_chain_fails() {
    // Output 4 rises, but the only rising output of the short chain is output 0
    let p = [[1.0, 2.0], [3.0, 5.0], [4.0, 9.0]];
    let missing = StatsError::MissingIncrement { output: 4, rising: true };
    assert_eq!(linear_rule(&p, &[R, F, F, F, R]), Err(missing.clone()));
    let stages = [ig_stage(1.0, 2.0), ig_stage(2.0, 3.0), ig_stage(1.5, 4.0)];
    assert_eq!(variance_additive(&stages, &[R, F, F, F, R]), Err(missing));

    // Output 2 rising gives the rising edge its increment
    assert!(linear_rule(&p, &[R, F, R, F, R]).is_ok());
    assert!(variance_additive(&stages, &[R, F, R, F, R]).is_ok());

    let error = linear_rule(&p, &[F, R, R, F]).unwrap_err();
    assert_eq!(error, StatsError::MissingIncrement { output: 3, rising: false });
    assert!(error.to_string().contains("falling"), "{error}");
}

#[test]
fn composed_parameters_that_are_not_positive_fail() {
    // Lambda falls by 1 per stage: 1 at the last output of the short chain, 0 one past it
    let p = [[1.0, 3.0], [2.0, 2.0], [3.0, 1.0]];
    assert_eq!(linear_ig(&p, &[R; 3]), Ok(ComposedIg { mu: 3.0, lambda: 1.0 }));
    assert_eq!(
        linear_ig(&p, &[R; 4]),
        Err(StatsError::InvalidParameter { name: "composed lambda", value: 0.0 })
    );
    assert_eq!(
        linear_ig(&p, &[R; 5]),
        Err(StatsError::InvalidParameter { name: "composed lambda", value: -1.0 })
    );

    let p = [[3.0, 1.0], [2.0, 2.0], [1.0, 3.0]];
    assert_eq!(
        linear_ig(&p, &[R; 5]),
        Err(StatsError::InvalidParameter { name: "composed mu", value: -1.0 })
    );

    let flat = [StageMoments { mean: 1.0, variance: 0.0 }, StageMoments { mean: 2.0, variance: 0.0 }];
    assert_eq!(
        variance_additive(&flat, &[R, R]),
        Err(StatsError::InvalidParameter { name: "summed variance", value: 0.0 })
    );
    let negative = [StageMoments { mean: 1.0, variance: 0.5 }, StageMoments { mean: -2.0, variance: 0.5 }];
    assert_eq!(
        variance_additive(&negative, &[R, R]),
        Err(StatsError::InvalidParameter { name: "summed mean", value: -1.0 })
    );
}

#[test]
fn stage_moments_of_one_row_ragged_rows_or_garbled_delays_fail() {
    assert_eq!(
        stage_moments(&[vec![1.0, 2.0]]),
        Err(StatsError::TooFewSamples { needed: 2, found: 1 })
    );
    assert_eq!(stage_moments(&[]), Err(StatsError::TooFewSamples { needed: 2, found: 0 }));
    assert_eq!(
        stage_moments(&[vec![1.0, 2.0, 3.0], vec![1.5, 2.5]]),
        Err(StatsError::RaggedRows { row: 1, length: 2, expected: 3 })
    );
    assert_eq!(
        stage_moments(&[vec![1.0, 2.0], vec![1.5, 2.5], vec![1.0, 2.0, 3.0]]),
        Err(StatsError::RaggedRows { row: 2, length: 3, expected: 2 })
    );
    assert_eq!(
        stage_moments(&[vec![], vec![]]),
        Err(StatsError::CountTooSmall { name: "outputs per row", value: 0, minimum: 1 })
    );
    let error = stage_moments(&[vec![1.0, 2.0], vec![1.5, f64::NAN]]).unwrap_err();
    assert!(matches!(error, StatsError::NonFiniteDelay { row: 1, output: 1, .. }), "{error}");
}

// ---- Exact floors ----------------------------------------------------------

#[test]
fn exact_floors_repeat_and_lie_above_the_fitted_floors() {
    let model = ig_like_lognormal_06();
    let plan = BootstrapPlan { seed: 99, replicates: 100 };
    let first = exact_floors(&model, 50, &plan).unwrap();
    assert_eq!(first, exact_floors(&model, 50, &plan).unwrap());
    assert!(first.average.median <= first.average.p95, "{first:?}");

    // Planning figure for an exact CDF against 50 samples it was not fitted to: median 0.040
    let exact = exact_floors(&model, 50, &BootstrapPlan::default()).unwrap();
    let fitted = sampling_floors(&model, 50, &BootstrapPlan::default()).unwrap();
    assert!((0.03..0.05).contains(&exact.average.median), "{exact:?}");
    assert!(exact.average.median > fitted.average.median, "{exact:?} {fitted:?}");
    assert!(exact.ks.median > fitted.ks.median, "{exact:?} {fitted:?}");
}

#[test]
fn exact_floors_refuse_small_sample_and_zero_replicates() {
    let model = ig_like_lognormal_06();
    assert_eq!(
        exact_floors(&model, 1, &BootstrapPlan::default()),
        Err(StatsError::CountTooSmall { name: "sample size", value: 1, minimum: 2 })
    );
    assert_eq!(
        exact_floors(&model, 50, &BootstrapPlan { seed: 1, replicates: 0 }),
        Err(StatsError::CountTooSmall { name: "replicate count", value: 0, minimum: 1 })
    );
    let smallest = exact_floors(&model, 2, &BootstrapPlan { seed: 1, replicates: 1 }).unwrap();
    assert_eq!((smallest.n, smallest.replicates), (2, 1));
}
