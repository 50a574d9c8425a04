// ---------------------------------------------------------------------------
// replay.rs : a recorded mismatch sample on the solver against ngspice
// ---------------------------------------------------------------------------

mod support;

use charz::draws::{read_draws, record_draws, RecordedDraws};
use charz::engine::{bound_share, solve_shifted, PAIR_BOUND, PAIR_FLOOR};
use charz::montecarlo::{run_deck, ArcPoint, Draws, EdgeSample, Sample};
use charz::transient::{EdgePair, Reading, Stimulus};
use charz::Cell;
use devtab::{DeviceSize, Range, Store, TableSpec};
use solver::TableSet;
use rayon::prelude::*;
use std::path::Path;
use std::sync::Arc;

const SEED:       u64 = 7;
const TRANSITION: f64 = 5e-6;
const LOAD:       f64 = 11e-15;
const WINDOW:     f64 = 1e-3;

/// The cell's device tables, swept into the shared test folder when absent.
fn tables(config: &charz::Config, cell: &Cell) -> TableSet {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("devtab-ngspice");
    let decks = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../decks");
    let runner = ngspice::Runner::new(folder.join("run"), folder.join("cache"));
    let store = Store::new(&config.models().unwrap(), &decks, runner, &folder.join("tables"));
    let mut sizes: Vec<DeviceSize> = Vec::new();
    for device in &cell.subckt.devices {
        let size = DeviceSize { model: device.model.clone(), w: device.w * 1e-6, l: device.l * 1e-6 };
        if !sizes.contains(&size) {
            sizes.push(size);
        }
    }

    // each size sweeps in its own ngspice run, so the sweeps go side by side
    let tables = sizes
        .into_par_iter()
        .map(|size| {
            let spec = TableSpec { device: size, temp: 25.0, section: "tt".into(), range: Range::Low };
            Arc::new(store.table(&spec).unwrap().table)
        })
        .collect();
    TableSet { tables }
}

fn edges(sample: &Sample) -> EdgePair {
    match (sample.arcs[0].rise, sample.arcs[0].fall) {
        (EdgeSample::Switched(rise), EdgeSample::Switched(fall)) => EdgePair { rise, fall },
        other => panic!("the ngspice sample did not switch: {other:?}"),
    }
}

/// Largest share of the pair bound over delay and slew of both edges.
fn worst_share(found: &EdgePair, wanted: &EdgePair) -> f64 {
    [
        bound_share(found.rise.delay, wanted.rise.delay, PAIR_BOUND, PAIR_FLOOR),
        bound_share(found.fall.delay, wanted.fall.delay, PAIR_BOUND, PAIR_FLOOR),
        bound_share(found.rise.slew, wanted.rise.slew, PAIR_BOUND, PAIR_FLOOR),
        bound_share(found.fall.slew, wanted.fall.slew, PAIR_BOUND, PAIR_FLOOR),
    ]
    .into_iter()
    .fold(0.0, f64::max)
}

#[test]
fn recorded_sample_replays_within_the_pair_bound_and_its_mirror_does_not() {
    let config = support::config();
    let cell = support::cell(&config, "inv_2");
    let setup = support::setup(&config, support::corner_0v30(&config), "replay-inv2");
    let point = ArcPoint { arc: cell.arcs[0].clone(), stimulus: Stimulus::new(&setup, TRANSITION, LOAD, WINDOW) };

    let draws = record_draws(&setup, &cell, &[SEED]).unwrap();
    let sample = run_deck(&setup, &cell, std::slice::from_ref(&point), &setup.corner.mismatch, &Draws::Standalone(SEED)).unwrap().remove(0);
    let recorded: Vec<f64> = cell.subckt.devices.iter().map(|d| sample.delvto[&d.instance_path("x1")]).collect();
    assert_eq!(recorded, draws.draws[0], "the draw deck and the sample deck drew differently");

    let tables = tables(&config, &cell);
    let shifts = draws.shifts(&cell, SEED).unwrap();
    let replay = |shifts: &[f64]| match solve_shifted(&setup, &tables, &cell, &point.arc, &point.stimulus, shifts).unwrap().0 {
        Reading::Done(pair) => pair,
        other => panic!("the replay did not settle: {other:?}"),
    };
    let wanted = edges(&sample);
    let found = replay(&shifts);
    let mirrored: Vec<f64> = shifts.iter().map(|s| -s).collect();
    let wrong = replay(&mirrored);
    println!("shifts {shifts:?} V\nngspice {wanted:?}\nsolver  {found:?}\nmirror  {wrong:?}");
    assert!(worst_share(&found, &wanted) <= 1.0, "the replay misses the pair bound: {}", worst_share(&found, &wanted));
    assert!(worst_share(&wrong, &wanted) > 1.0, "the mirrored replay still meets the pair bound");
}

#[test]
fn recorded_draws_without_a_seed_or_an_instance_fail() {
    let config = support::config();
    let cell = support::cell(&config, "inv_2");
    let instances: Vec<String> = cell.subckt.devices.iter().map(|d| d.instance_path("x1")).collect();
    let draws = RecordedDraws {
        cell:      "inv_2".into(),
        section:   "tt_mm".into(),
        instances: instances.clone(),
        typical:   vec![0.0; instances.len()],
        seeds:     vec![1, 2],
        draws:     vec![vec![0.01; instances.len()], vec![-0.02; instances.len()]],
    };
    assert_eq!(draws.shifts(&cell, 2).unwrap(), vec![-0.02; instances.len()]);
    assert!(draws.shifts(&cell, 3).unwrap_err().contains("no seed 3"));
    let short = RecordedDraws { instances: instances[1..].to_vec(), ..draws.clone() };
    assert!(short.shifts(&cell, 1).is_err());
    let ragged = RecordedDraws { draws: vec![vec![0.01; instances.len() - 1], vec![0.0; instances.len()]], ..draws.clone() };
    assert!(ragged.shifts(&cell, 1).is_err());

    // samples whose printed delvto values differ from the record, or whose seed it lacks, fail
    let sample = |seed: u64, value: f64| charz::montecarlo::Sample {
        section: "tt_mm".into(),
        seed,
        arcs:    vec![],
        delvto:  instances.iter().map(|i| (i.clone(), value)).collect(),
    };
    assert!(draws.check_printed(&[sample(2, -0.02), sample(1, 0.01)]).is_ok());
    assert!(draws.check_printed(&[sample(1, 0.0100001)]).unwrap_err().contains("drew differently"));
    assert!(draws.check_printed(&[sample(3, 0.01)]).unwrap_err().contains("no recorded draw of seed 3"));
    let mut lost = sample(1, 0.01);
    lost.delvto.remove(&instances[0]);
    assert!(draws.check_printed(&[lost]).is_err());

    // a deck output that lost one instance's value, or a seed, fails by name
    let printed = |lines: &str| ngspice::parse("draws", &format!("{lines}@END\n")).unwrap();
    let mut text = String::from("draw_seed = 1\n");
    for name in &instances[1..] {
        text.push_str(&format!("@{name}[delvto] = 0.01\n"));
    }
    let error = read_draws(&cell, &[1], &printed(&text)).unwrap_err();
    assert!(error.contains(&instances[0]), "{error}");
    assert!(read_draws(&cell, &[1, 2], &printed(&text)).unwrap_err().contains("echoed seeds"));
}
