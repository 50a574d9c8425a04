// ---------------------------------------------------------------------------
// delvto.rs : mismatch draws repeat per seed and hold within a deck
// ---------------------------------------------------------------------------

mod support;

use charz::montecarlo::{check_delvto, delvto_vector, run_deck, sample_deck, ArcPoint, Draws, ANALYSES_PER_ARC};
use charz::transient::Stimulus;
use charz::{Cell, Setup};

const SEED:       u64 = 7;
const TRANSITION: f64 = 5e-6;
const LOAD:       f64 = 11e-15;
const WINDOW:     f64 = 400e-6;

fn points(setup: &Setup, cell: &Cell) -> Vec<ArcPoint> {
    cell.arcs
        .iter()
        .map(|arc| ArcPoint { arc: arc.clone(), stimulus: Stimulus::new(setup, TRANSITION, LOAD, WINDOW) })
        .collect()
}

// ---------------------------------------------------------------------------
// One seed, two runs
// ---------------------------------------------------------------------------

#[test]
fn same_seed_gives_same_delvto_in_two_runs() {
    let config = support::config();
    let cell   = support::cell(&config, "inv_2");
    let mut runs = Vec::new();
    for name in ["delvto-run-one", "delvto-run-two"] {
        let setup  = support::setup(&config, support::corner_0v30(&config), name);
        let points = points(&setup, &cell);
        let sample = run_deck(&setup, &cell, &points, &setup.corner.mismatch, &Draws::Standalone(SEED)).unwrap();
        runs.push(sample[0].delvto.clone());
    }

    for (path, value) in &runs[0] {
        println!("seed {SEED} {path}: delvto {value:e} V, second run {:e} V", runs[1][path]);
    }
    assert_eq!(runs[0].len(), 4, "inv_2 has four devices: {:?}", runs[0]);
    assert_eq!(runs[0], runs[1], "delvto differs between two runs of seed {SEED}");
    assert!(runs[0].values().any(|v| *v != 0.0), "every delvto is zero: {:?}", runs[0]);
}

// ---------------------------------------------------------------------------
// A new draw inside one deck
// ---------------------------------------------------------------------------

/// inv_2 sample deck with one arc point twice and `line` placed before the second tran.
fn deck_with_line_before_second_tran(setup: &Setup, cell: &Cell, line: &str) -> (String, usize) {
    let one    = points(setup, cell);
    let points = vec![one[0].clone(), one[0].clone()];
    let deck   = sample_deck(setup, cell, &points, &setup.corner.mismatch, &Draws::Standalone(SEED)).unwrap();

    let mut lines: Vec<&str> = deck.lines().collect();
    let trans: Vec<usize> =
        lines.iter().enumerate().filter(|(_, l)| l.starts_with("tran ")).map(|(k, _)| k).collect();
    assert_eq!(trans.len(), 2, "the sample deck holds {} tran lines", trans.len());
    lines.insert(trans[1], line);
    (lines.join("\n") + "\n", ANALYSES_PER_ARC * points.len())
}

fn print_delvto(cell: &Cell, output: &ngspice::Output) {
    for device in &cell.subckt.devices {
        let vector = delvto_vector(&device.instance_path("x1"));
        println!("{vector}: {:?}", output.all(&vector));
    }
}

#[test]
#[ignore = "known miss: ngspice 45 reset re-loads the deck and .option seed=7 draws the same sample again, \
            so both analyses print delvto 4.088086e-2, -1.82378e-2, 2.454643e-2, 1.350691e-4 V and check_delvto passes"]
fn delvto_changed_by_reset_fails() {
    let config = support::config();
    let cell   = support::cell(&config, "inv_2");
    let setup  = support::setup(&config, support::corner_0v30(&config), "delvto-reset");
    let (deck, analyses) = deck_with_line_before_second_tran(&setup, &cell, "reset");

    let output = setup.runner.run("delvto-reset", &deck).unwrap();
    print_delvto(&cell, &output);
    let error = check_delvto(&cell, &output, analyses, 0).unwrap_err();
    println!("{error}");
    assert!(error.contains("changed"), "{error}");
}

#[test]
fn delvto_changed_by_alter_fails() {
    let config = support::config();
    let cell   = support::cell(&config, "inv_2");
    let setup  = support::setup(&config, support::corner_0v30(&config), "delvto-alter");
    let vector = delvto_vector(&cell.subckt.devices[0].instance_path("x1"));
    let (deck, analyses) = deck_with_line_before_second_tran(&setup, &cell, &format!("alter {vector} = 0.05"));

    let output = setup.runner.run("delvto-alter", &deck).unwrap();
    print_delvto(&cell, &output);
    // two operating points and a transient per arc point, delvto printed after each
    let printed = output.all(&vector);
    assert_eq!(printed.len(), analyses, "{vector}: {printed:?}");
    assert!(printed[0] != printed[analyses - 1], "{vector} did not change: {printed:?}");
    let error = check_delvto(&cell, &output, analyses, 0).unwrap_err();
    println!("{error}");
    assert!(error.contains("changed"), "{error}");

    let error = check_delvto(&cell, &output, ANALYSES_PER_ARC, 2).unwrap_err();
    assert!(error.contains(&format!("printed {analyses} times, short of sample 3")), "{error}");
}
