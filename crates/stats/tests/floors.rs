// ============================================================================
// floors.rs  Bootstrap floor tests
// ============================================================================

use stats::{
    fit_ig, fit_lognormal, fit_normal, fit_shifted_ig, sampling_floors, BootstrapPlan, FittedModel, IgFit,
    Rng, StatsError, DEFAULT_REPLICATES,
};

/// IG with the CV of a lognormal of sigma 0.6, sqrt(exp(0.36) - 1).
fn ig_like_lognormal_06() -> FittedModel {
    let cv2 = 0.36_f64.exp() - 1.0;
    FittedModel::InverseGaussian(IgFit { mu: 1.0, lambda: 1.0 / cv2, offset: 0.0, n: 50 })
}

#[test]
fn floors_repeat_exactly_with_the_same_seed() {
    let samples = [0.8, 1.1, 0.9, 1.6, 1.2, 0.7, 1.0, 2.1];
    let models = [
        FittedModel::InverseGaussian(fit_ig(&samples).unwrap()),
        FittedModel::Normal(fit_normal(&samples).unwrap()),
        FittedModel::Lognormal(fit_lognormal(&samples).unwrap()),
    ];
    let plan = BootstrapPlan { seed: 99, replicates: 100 };
    for model in &models {
        let first = sampling_floors(model, 50, &plan).unwrap();
        let second = sampling_floors(model, 50, &plan).unwrap();
        assert_eq!(first, second);
        assert!(first.average.median <= first.average.p95);
        assert!(first.ks.median <= first.ks.p95);
    }
}

#[test]
fn ig_floor_at_fifty_is_of_the_planning_order() {
    // Planning run: IG fitted to its own 50 lognormal (sigma 0.6) samples gave an
    // average median near 0.027 and a KS median near 0.087
    let floors = sampling_floors(&ig_like_lognormal_06(), 50, &BootstrapPlan::default()).unwrap();
    assert_eq!(floors.replicates, DEFAULT_REPLICATES);
    assert!((0.01..0.05).contains(&floors.average.median), "{floors:?}");
    assert!((0.04..0.15).contains(&floors.ks.median), "{floors:?}");
    assert!(floors.pointwise.median <= floors.ks.p95, "{floors:?}");
}

#[test]
fn offset_ig_floor_matches_the_unshifted_model() {
    let shifted = FittedModel::InverseGaussian(IgFit { mu: 1.0, lambda: 2.3, offset: 0.4, n: 50 });
    let plain = FittedModel::InverseGaussian(IgFit { mu: 1.0, lambda: 2.3, offset: 0.0, n: 50 });
    let plan = BootstrapPlan { seed: 5, replicates: 50 };
    let a = sampling_floors(&shifted, 50, &plan).unwrap();
    let b = sampling_floors(&plain, 50, &plan).unwrap();
    assert!((a.average.median - b.average.median).abs() < 1e-9, "{a:?} {b:?}");
    assert!((a.ks.median - b.ks.median).abs() < 1e-9, "{a:?} {b:?}");
}

#[test]
fn floors_refuse_small_sample_and_zero_replicates() {
    let model = ig_like_lognormal_06();
    assert_eq!(
        sampling_floors(&model, 1, &BootstrapPlan::default()),
        Err(StatsError::CountTooSmall { name: "sample size", value: 1, minimum: 2 })
    );
    assert_eq!(
        sampling_floors(&model, 50, &BootstrapPlan { seed: 1, replicates: 0 }),
        Err(StatsError::CountTooSmall { name: "replicate count", value: 0, minimum: 1 })
    );
}

#[test]
fn shifted_ig_floors_repeat_and_draws_lie_above_the_location() {
    let samples = [0.8, 1.1, 0.9, 1.6, 1.2, 0.7, 1.0, 2.1];
    let fit = fit_shifted_ig(&samples, &[]).unwrap();
    assert!(!fit.normal_limit, "{fit:?}");
    let model = FittedModel::ShiftedIg(fit);

    let plan = BootstrapPlan { seed: 99, replicates: 50 };
    let first = sampling_floors(&model, 50, &plan).unwrap();
    assert_eq!(first, sampling_floors(&model, 50, &plan).unwrap());
    assert!(first.average.median <= first.average.p95);

    let mut rng = Rng::new(3);
    for _ in 0..100 {
        assert!(model.draw(&mut rng).unwrap() > fit.gamma);
    }
    assert_eq!(model.cdf(fit.gamma), 0.0);
}
