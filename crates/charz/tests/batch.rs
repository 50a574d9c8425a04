// ---------------------------------------------------------------------------
// batch.rs : batched mismatch samples against standalone decks
// ---------------------------------------------------------------------------

mod support;

use charz::montecarlo::{read_samples, run_deck, sample_deck, ArcPoint, Draws, EdgeSample, Sample};
use charz::transient::Stimulus;
use charz::{Cell, Setup};

const SEED:       u64 = 5;
const TRANSITION: f64 = 5e-6;
const LOAD:       f64 = 11e-15;
const WINDOW:     f64 = 4e-3;

/// Two arcs of xor3_1: A rising with B = 0 and C = 1 (the deliverable's 001 to 101), and C.
fn points(setup: &Setup, cell: &Cell) -> Vec<ArcPoint> {
    ["A_B0C1", "C_A1B1"]
        .iter()
        .map(|label| {
            let arc = cell.arcs.iter().find(|a| a.label() == *label).unwrap_or_else(|| panic!("no arc {label}")).clone();
            ArcPoint { arc, stimulus: Stimulus::new(setup, TRANSITION, LOAD, WINDOW) }
        })
        .collect()
}

fn delays(sample: &Sample) -> Vec<f64> {
    let mut found = Vec::new();
    for arc in &sample.arcs {
        for edge in [arc.rise, arc.fall] {
            match edge {
                EdgeSample::Switched(e) => found.push(e.delay),
                other => panic!("seed {} did not switch: {other:?}", sample.seed),
            }
        }
    }
    found
}

#[test]
fn batch_sample_equals_the_standalone_deck_at_two_positions() {
    let config = support::config();
    let cell   = support::cell(&config, "xor3_1");
    let setup  = support::setup(&config, support::corner_0v30(&config), "batch-equals-standalone");
    let points = points(&setup, &cell);
    let section = setup.corner.mismatch.clone();

    let standalone = run_deck(&setup, &cell, &points, &section, &Draws::Standalone(SEED)).unwrap().remove(0);
    let first  = run_deck(&setup, &cell, &points, &section, &Draws::Batch(vec![SEED, SEED + 1])).unwrap();
    let third  = run_deck(&setup, &cell, &points, &section, &Draws::Batch(vec![SEED - 2, SEED - 1, SEED])).unwrap();

    for (position, batch) in [(0, &first), (2, &third)] {
        let sample = &batch[position];
        assert_eq!(sample.seed, SEED);
        assert_eq!(sample.delvto.len(), cell.subckt.devices.len());
        assert_eq!(sample.delvto, standalone.delvto, "delvto of seed {SEED} at batch position {position}");
        assert_eq!(delays(sample), delays(&standalone), "delays of seed {SEED} at batch position {position}");
        println!("seed {SEED} at position {position}: delays {:?} s, as standalone", delays(sample));
    }
    assert_ne!(first[1].delvto, standalone.delvto, "the next seed drew the same sample");
}

#[test]
fn delvto_changed_within_a_batch_sample_fails() {
    let config = support::config();
    let cell   = support::cell(&config, "xor3_1");
    let setup  = support::setup(&config, support::corner_0v30(&config), "batch-delvto-changed");
    let points = points(&setup, &cell);
    let draws  = Draws::Batch(vec![SEED, SEED + 1]);
    let deck   = sample_deck(&setup, &cell, &points, &setup.corner.mismatch, &draws).unwrap();

    // a threshold moved between the two analyses of the second sample
    let vector = charz::montecarlo::delvto_vector(&cell.subckt.devices[0].instance_path("x1"));
    let lines: Vec<&str> = deck.lines().collect();
    let trans: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.starts_with("tran ")).map(|(k, _)| k).collect();
    assert_eq!(trans.len(), 4);
    assert_eq!(lines.iter().filter(|l| **l == "op").count(), 8, "an operating point at each input vector of each arc");
    let mut edited: Vec<String> = lines.iter().map(|l| l.to_string()).collect();
    edited.insert(trans[3], format!("alter {vector} = 0.05"));
    let deck = edited.join("\n") + "\n";

    let output = setup.runner.run("batch-delvto-changed", &deck).unwrap();
    let error = read_samples(&setup, &cell, &points, &setup.corner.mismatch, &draws, &output).unwrap_err();
    println!("{error}");
    assert!(error.contains("changed between analyses of one sample"), "{error}");
}

#[test]
fn missing_side_state_measure_fails_by_name() {
    let config = support::config();
    let cell   = support::cell(&config, "xor3_1");
    let setup  = support::setup(&config, support::corner_0v30(&config), "batch-missing-measure");
    let points = points(&setup, &cell);
    let draws  = Draws::Batch(vec![SEED, SEED + 1]);
    let deck   = sample_deck(&setup, &cell, &points, &setup.corner.mismatch, &draws).unwrap();

    // the second side state of the second sample loses its first delay measurement
    let name = format!("s{}_a1_d1", SEED + 1);
    let deck: String = deck.lines().filter(|l| !l.contains(&format!(" {name} "))).map(|l| format!("{l}\n")).collect();
    let output = setup.runner.run("batch-missing-measure", &deck).unwrap();
    let error = read_samples(&setup, &cell, &points, &setup.corner.mismatch, &draws, &output).unwrap_err();
    println!("{error}");
    assert!(error.contains(&name), "{error}");
}

#[test]
fn a_sample_whose_output_holds_the_wrong_level_fails_and_its_neighbour_switches() {
    // maj3_1 with B = 1 and C = 0: seed 13 of tt_mm holds the output near 0.298 V at the
    // input vector 010, whose output should be low
    let config = support::config();
    let cell   = support::cell(&config, "maj3_1");
    let setup  = support::setup(&config, support::corner_0v30(&config), "batch-failed-sample");
    let arc    = cell.arcs.iter().find(|a| a.label() == "A_B1C0").expect("arc A_B1C0").clone();
    let points = vec![ArcPoint { arc, stimulus: Stimulus::new(&setup, TRANSITION, LOAD, WINDOW) }];

    let samples = run_deck(&setup, &cell, &points, &setup.corner.mismatch, &Draws::Batch(vec![12, 13])).unwrap();
    let (good, bad) = (&samples[0].arcs[0], &samples[1].arcs[0]);
    println!("seed 12: {good:?}\nseed 13: {bad:?}");
    assert!(matches!((good.rise, good.fall), (EdgeSample::Switched(_), EdgeSample::Switched(_))), "{good:?}");
    assert!(good.dc[0] < 0.06 && good.dc[1] > 0.24, "{good:?}");
    assert!(bad.dc[0] > 0.06, "the output at 010 is {} V", bad.dc[0]);
    assert!(matches!((bad.rise, bad.fall), (EdgeSample::Failed { .. }, EdgeSample::Failed { .. })), "{bad:?}");
}
