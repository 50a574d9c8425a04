// ============================================================================
// rng.rs  Generator vector and draw tests
// ============================================================================

use stats::{Rng, StatsError};

// ---- Reference vectors -----------------------------------------------------

#[test]
fn xoshiro_matches_reference_outputs_from_state_1_2_3_4() {
    // First ten outputs of the reference implementation, as given in the tests of rand_xoshiro
    let expected: [u64; 10] = [
        11520,
        0,
        1509978240,
        1215971899390074240,
        1216172134540287360,
        607988272756665600,
        16172922978634559625,
        8476171486693032832,
        10595114339597558777,
        2904607092377533576,
    ];
    let mut rng = Rng::from_state([1, 2, 3, 4]).unwrap();
    let got: Vec<u64> = (0..10).map(|_| rng.next_u64()).collect();
    assert_eq!(got, expected);
}

#[test]
fn seeding_takes_the_first_four_splitmix64_outputs() {
    // splitmix64 from 0 gives e220a8397b1dcdaf, 6e789e6aa1b965f4, 06c45d188009454f, f88bb8a8724c81ec
    let state = [0xe220_a839_7b1d_cdaf, 0x6e78_9e6a_a1b9_65f4, 0x06c4_5d18_8009_454f, 0xf88b_b8a8_724c_81ec];
    let mut seeded = Rng::new(0);
    let mut direct = Rng::from_state(state).unwrap();
    for _ in 0..8 {
        assert_eq!(seeded.next_u64(), direct.next_u64());
    }
}

#[test]
fn zero_state_is_refused() {
    assert_eq!(Rng::from_state([0; 4]), Err(StatsError::ZeroGeneratorState));
}

// ---- Draws -----------------------------------------------------------------

#[test]
fn ig_draws_have_the_model_mean_and_variance() {
    let (mu, lambda) = (3.0, 8.0);
    let mut rng = Rng::new(7);
    let draws: Vec<f64> = (0..20_000).map(|_| rng.ig(mu, lambda).unwrap()).collect();

    let count = draws.len() as f64;
    let mean = draws.iter().sum::<f64>() / count;
    let variance = draws.iter().map(|x| (x - mean) * (x - mean)).sum::<f64>() / (count - 1.0);
    let model_variance = mu * mu * mu / lambda;

    assert!((mean / mu - 1.0).abs() < 0.03, "mean {mean}");
    assert!((variance / model_variance - 1.0).abs() < 0.03, "variance {variance}");
    assert!(draws.iter().all(|&x| x > 0.0));
}

#[test]
fn uniform_and_normal_draws_stay_in_range() {
    let mut rng = Rng::new(11);
    let uniforms: Vec<f64> = (0..10_000).map(|_| rng.uniform()).collect();
    assert!(uniforms.iter().all(|u| (0.0..1.0).contains(u)));

    let normals: Vec<f64> = (0..20_000).map(|_| rng.normal()).collect();
    let mean = normals.iter().sum::<f64>() / normals.len() as f64;
    let variance = normals.iter().map(|z| (z - mean) * (z - mean)).sum::<f64>() / normals.len() as f64;
    assert!(mean.abs() < 0.03, "mean {mean}");
    assert!((variance - 1.0).abs() < 0.03, "variance {variance}");
}

#[test]
fn ig_draw_refuses_bad_parameters() {
    let mut rng = Rng::new(3);
    assert_eq!(rng.ig(0.0, 1.0), Err(StatsError::InvalidParameter { name: "mu", value: 0.0 }));
    assert_eq!(rng.ig(1.0, -1.0), Err(StatsError::InvalidParameter { name: "lambda", value: -1.0 }));
    assert!(rng.ig(f64::NAN, 1.0).is_err());
}
