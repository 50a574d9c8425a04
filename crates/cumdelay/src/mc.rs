// ---------------------------------------------------------------------------
// mc.rs : mismatch Monte Carlo at each arc's reference point
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, save, Context};
use charz::draws::{record_draws, RecordedDraws};
use charz::montecarlo::{run_deck, run_samples, ArcPoint, Draws, EdgeSample, Sample, WINDOW_FACTOR};
use charz::replay::{pair_shares, replay_samples};
use charz::transient::{EdgePair, Stimulus};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::path::Path;
use std::time::Instant;

/// Cell whose input pin sets the reference load.
pub const FANOUT_CELL: &str = "inv_2";
pub const FANOUT_PIN:  &str = "A";

/// An arc's reference point and its nominal values there.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RefPoint {
    pub output:     String,
    pub label:      String,
    pub pin:        String,
    pub when:       Option<String>,
    pub transition: f64,
    pub load:       f64,
    pub window:     f64,
    pub table:      EdgePair,
}

/// Wall times of one cell's Monte Carlo steps, each run on every thread of the pool.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct McTiming {
    pub threads:         usize,
    /// The mismatch samples on ngspice, batched decks and window doublings included.
    pub ngspice_seconds: f64,
    /// The operating-point deck that records the draws.
    pub draws_seconds:   f64,
    /// The solver's replay of every sample.
    pub replay_seconds:  f64,
    /// Sample decks served from the ngspice cache and decks simulated.
    #[serde(default)]
    pub decks_cached:    usize,
    #[serde(default)]
    pub decks_simulated: usize,
}

/// Samples of one cell: ngspice's, their recorded draws and the solver's replays of them.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct McCell {
    pub cell:     String,
    pub section:  String,
    pub points:   Vec<RefPoint>,
    pub typical:  Sample,
    pub samples:  Vec<Sample>,
    pub draws:    RecordedDraws,
    pub replays:  Vec<Sample>,
    #[serde(default)]
    pub timing:   Option<McTiming>,
}

/// The reference points of one cell's Monte Carlo, its seeds and section, without the
/// samples: what the libraries and the LVF check read.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct McPoints {
    pub cell:    String,
    pub section: String,
    pub seeds:   Vec<u64>,
    pub points:  Vec<RefPoint>,
}

/// build/mc/CORNER/CELL.points.json
pub fn points_file(context: &Context, cell: &str) -> std::path::PathBuf {
    context.file("mc", &format!("{cell}.points"))
}

/// Histogram edges of the paired shares of the bound; the last bin is open.
pub const PAIR_BINS: [f64; 5] = [0.2, 0.4, 0.6, 0.8, 1.0];

/// The pairs of one arc: counts per bin, the worst share and its seed, the misses, and the
/// edges that were slow on both engines or failed on both (no figure).
#[derive(Debug, Clone, PartialEq)]
pub struct PairHistogram {
    pub counts:     [usize; 6],
    pub worst:      f64,
    pub worst_seed: u64,
    pub misses:     usize,
    pub neither:    usize,
    pub failed:     usize,
}

/// Every delay and slew pair of arc k; a share that is not a number counts as worst.
pub fn pair_histogram(replays: &[Sample], samples: &[Sample], k: usize) -> PairHistogram {
    pair_histogram_of(replays, samples, &[k], |solver, ngspice| pair_shares(solver, ngspice).map(|s| s.to_vec()))
}

/// The pairs of arcs `arcs`, each edge's shares of its bound given by `shares` (none where
/// both engines were slow or both failed).
pub fn pair_histogram_of(
    replays: &[Sample],
    samples: &[Sample],
    arcs: &[usize],
    shares: impl Fn(EdgeSample, EdgeSample) -> Option<Vec<f64>>,
) -> PairHistogram {
    let mut found = PairHistogram { counts: [0; 6], worst: 0.0, worst_seed: 0, misses: 0, neither: 0, failed: 0 };
    for (replay, sample) in replays.iter().zip(samples) {
        let pairs = arcs.iter().flat_map(|&k| [(replay.arcs[k].rise, sample.arcs[k].rise), (replay.arcs[k].fall, sample.arcs[k].fall)]);
        for (solver, ngspice) in pairs {
            let Some(shares) = shares(solver, ngspice) else {
                if matches!(ngspice, EdgeSample::Failed { .. }) {
                    found.failed += 1;
                } else {
                    found.neither += 1;
                }
                continue;
            };
            for share in shares {
                found.counts[PAIR_BINS.iter().position(|edge| share <= *edge).unwrap_or(PAIR_BINS.len())] += 1;
                if share > found.worst || !share.is_finite() {
                    found.worst = share;
                    found.worst_seed = sample.seed;
                }
                if !(share <= 1.0) {
                    found.misses += 1;
                }
            }
        }
    }
    found
}

/// Every pair of one arc as one printed line, and its misses.
fn pair_report(cell: &str, label: &str, replays: &[Sample], samples: &[Sample], k: usize) -> (String, usize) {
    let found = pair_histogram(replays, samples, k);
    let counts: Vec<String> = found.counts.iter().map(|c| c.to_string()).collect();
    let text = format!(
        "pairs {cell} {label:<8} delay and slew of both edges: worst {:.3} of the bound at seed {}, histogram {} (bins {:?} and above), {} edges slow and {} failed on both engines, {}",
        found.worst,
        found.worst_seed,
        counts.join(" "),
        PAIR_BINS,
        found.neither,
        found.failed,
        if found.misses == 0 { "pass".to_string() } else { format!("{} MISS", found.misses) }
    );
    (text, found.misses)
}

/// Index of the axis value nearest `target` on a log scale; the first of equals.
fn nearest(axis: &[f64], target: f64) -> usize {
    let distance = |x: f64| (x / target).ln().abs();
    (0..axis.len()).min_by(|&a, &b| distance(axis[a]).total_cmp(&distance(axis[b]))).expect("axis is not empty")
}

/// The corner's reference load: its fanout count of inv_2 input capacitances, from `char`.
pub fn reference_load(context: &Context) -> Result<(f64, f64), String> {
    let fanout: CellChar = load(&context.file("char", FANOUT_CELL), "char")?;
    let pin_cap = fanout.pincap.get(FANOUT_PIN).ok_or("the fanout cell has no pin capacitance")?.mean();
    Ok((context.setup.corner.reference_fanout as f64 * pin_cap, pin_cap))
}

pub fn run(config: &Path, build: &Path, corner: &str, samples: u64) -> Result<(), String> {
    run_in(&Context::new(config, build, corner)?, samples)
}

/// As `run`, for the context's cells.
pub fn run_in(context: &Context, samples: u64) -> Result<(), String> {
    let corner = context.corner_name();
    let build = &context.build;
    let setup = &context.setup;
    let started = Instant::now();
    if !setup.corner.monte_carlo {
        return Err(format!("corner {corner} has monte_carlo = false in the configuration"));
    }

    let (reference_load, pin_cap) = reference_load(&context)?;
    println!(
        "mc {corner}: reference point near {:.3e} s and {} x {:.3e} F = {:.3e} F",
        setup.corner.reference_transition, setup.corner.reference_fanout, pin_cap, reference_load
    );

    // reference points on each arc's own grid
    let mut plans = Vec::new();
    for cell in &context.cells {
        let char: CellChar = load(&context.file("char", &cell.name), "char")?;
        let mut points = Vec::new();
        let mut arc_points = Vec::new();
        for (spec, table) in cell.arcs.iter().zip(&char.arcs) {
            let i = nearest(&table.transitions, setup.corner.reference_transition);
            let j = nearest(&table.loads, reference_load);
            // the sample window is wider than the nominal one, but its edges need the same step
            let stimulus = Stimulus::new(setup, table.transitions[i], table.loads[j], table.windows[i][j]).widened(WINDOW_FACTOR);
            let window = stimulus.window;
            arc_points.push(ArcPoint { arc: spec.clone(), stimulus });
            points.push(RefPoint {
                output: table.output.clone(),
                label: table.label.clone(),
                pin: table.pin.clone(),
                when: table.when.clone(),
                transition: table.transitions[i],
                load: table.loads[j],
                window,
                table: table.values[i][j],
            });
        }
        plans.push((cell, points, arc_points));
    }

    // the typical decks, then each cell's seeds in batches over every thread, one cell at a
    // time so that each cell's wall time is its own
    let seeds: Vec<u64> = (1..=samples).collect();
    let typicals: Vec<Result<Sample, String>> = plans
        .par_iter()
        .map(|(cell, _, arc_points)| Ok(run_deck(setup, cell, arc_points, &setup.corner.section, &Draws::Typical)?.remove(0)))
        .collect();
    let mut per_cell = Vec::new();
    let mut timings = Vec::new();
    for ((cell, _, arc_points), typical) in plans.iter().zip(typicals) {
        let begun = Instant::now();
        let (served, simulated) = setup.runner.counts();
        let list = run_samples(setup, cell, arc_points, &seeds)?;
        let (served_after, simulated_after) = setup.runner.counts();
        timings.push(McTiming {
            threads:         rayon::current_num_threads(),
            ngspice_seconds: begun.elapsed().as_secs_f64(),
            draws_seconds:   0.0,
            replay_seconds:  0.0,
            decks_cached:    served_after - served,
            decks_simulated: simulated_after - simulated,
        });
        per_cell.push((typical?, list));
    }

    // recorded draws of the same seeds, and each sample replayed on the solver
    let names: Vec<String> = context.cells.iter().map(|c| c.name.clone()).collect();
    let tables = crate::tables::table_set(&context.config, build, &setup.corner, &names)?;
    let mut replayed = Vec::new();
    for (((cell, _, arc_points), (_, list)), timing) in plans.iter().zip(&per_cell).zip(timings.iter_mut()) {
        let begun = Instant::now();
        let draws = record_draws(setup, cell, &seeds)?;
        timing.draws_seconds = begun.elapsed().as_secs_f64();
        draws.check_printed(list)?;
        let begun = Instant::now();
        let replays = replay_samples(setup, &tables, cell, arc_points, list, &draws)?;
        timing.replay_seconds = begun.elapsed().as_secs_f64();
        replayed.push((draws, replays));
    }

    let mut pair_misses = 0;
    for ((((cell, points, _), (typical, list)), (draws, replays)), timing) in plans.into_iter().zip(per_cell).zip(replayed).zip(timings) {
        for (k, point) in points.iter().enumerate() {
            let (line, misses) = pair_report(&cell.name, &point.label, &replays, &list, k);
            println!("mc {corner} {line}");
            pair_misses += misses;
        }
        let edges: Vec<EdgeSample> = list.iter().flat_map(|s| s.arcs.iter()).flat_map(|a| [a.rise, a.fall]).collect();
        let switched = edges.iter().filter(|e| matches!(e, EdgeSample::Switched(_))).count();
        let failed = edges.iter().filter(|e| matches!(e, EdgeSample::Failed { .. })).count();
        println!(
            "mc {corner} {}: {} samples, {} of {} edges switched and {failed} failed; on {} threads ngspice took {:.1} s ({} decks simulated, {} from the cache), the draw record {:.1} s and the solver's replay {:.1} s",
            cell.name,
            list.len(),
            switched,
            edges.len(),
            timing.threads,
            timing.ngspice_seconds,
            timing.decks_simulated,
            timing.decks_cached,
            timing.draws_seconds,
            timing.replay_seconds
        );
        let summary = McPoints {
            cell:    cell.name.clone(),
            section: setup.corner.mismatch.clone(),
            seeds:   list.iter().map(|s| s.seed).collect(),
            points:  points.clone(),
        };
        save(&points_file(context, &cell.name), &summary)?;
        let result = McCell {
            cell: cell.name.clone(),
            section: setup.corner.mismatch.clone(),
            points,
            typical,
            samples: list,
            draws,
            replays,
            timing: Some(timing),
        };
        save(&context.file("mc", &cell.name), &result)?;
    }
    println!("mc {corner}: done in {:.0} s", started.elapsed().as_secs_f64());
    if pair_misses > 0 {
        return Err(format!("solver replay misses the pair bound of 5% or 2 ps in {pair_misses} delays and slews"));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::{nearest, pair_histogram};
    use charz::montecarlo::{ArcSample, EdgeSample, Sample};
    use charz::transient::Edge;

    fn sample(seed: u64, rise: EdgeSample, fall: EdgeSample) -> Sample {
        Sample { section: "tt_mm".into(), seed, arcs: vec![ArcSample { rise, fall, window: 1e-3, dc: [0.0, 0.3] }], delvto: Default::default() }
    }

    fn switched(delay: f64) -> EdgeSample {
        EdgeSample::Switched(Edge { delay, slew: 1e-4 })
    }

    #[test]
    fn pair_histogram_takes_the_worst_share_in_either_order() {
        // 1% and 4.5% of ngspice: shares 0.2 and 0.9 of the 5% bound
        let ngspice = [sample(1, switched(1e-4), switched(1e-4)), sample(2, switched(1e-4), switched(1e-4))];
        let solver = [sample(1, switched(1.01e-4), switched(1e-4)), sample(2, switched(1.045e-4), switched(1e-4))];
        let found = pair_histogram(&solver, &ngspice, 0);
        assert!((found.worst - 0.9).abs() < 1e-9 && found.worst_seed == 2 && found.misses == 0, "{found:?}");
        assert_eq!(found.counts.iter().sum::<usize>(), 8);

        let (ngspice, solver) = ([ngspice[1].clone(), ngspice[0].clone()], [solver[1].clone(), solver[0].clone()]);
        let found = pair_histogram(&solver, &ngspice, 0);
        assert!((found.worst - 0.9).abs() < 1e-9 && found.worst_seed == 2, "{found:?}");
    }

    #[test]
    fn pair_histogram_counts_a_miss_past_the_bound_and_a_switching_mismatch() {
        let ngspice = [sample(1, switched(1e-4), switched(1e-4))];
        let past = [sample(1, switched(1.0501e-4), switched(1e-4))];
        let found = pair_histogram(&past, &ngspice, 0);
        assert_eq!(found.misses, 1);
        assert_eq!(found.counts[5], 1);

        let stuck = [sample(1, EdgeSample::Slow { level: 0.1 }, switched(1e-4))];
        let found = pair_histogram(&stuck, &ngspice, 0);
        assert_eq!(found.misses, 2);
        assert!(found.worst.is_infinite());

        let neither = [sample(1, EdgeSample::Slow { level: 0.1 }, switched(1e-4))];
        let found = pair_histogram(&neither, &neither, 0);
        assert_eq!((found.neither, found.failed, found.misses), (1, 0, 0));

        // failed on both engines has no figure; failed on one only is a miss
        let failed = [sample(1, EdgeSample::Failed { level: 0.29 }, EdgeSample::Failed { level: 0.29 })];
        let found = pair_histogram(&failed, &failed, 0);
        assert_eq!((found.failed, found.misses), (2, 0));
        let found = pair_histogram(&failed, &ngspice, 0);
        assert_eq!(found.misses, 4);
    }

    #[test]
    fn nearest_on_a_log_scale_in_both_orders() {
        // 11.1 lies nearer 11 than 7 or 16; 5 is nearer 4 (ratio 1.25) than 7 (1.4)
        assert_eq!(nearest(&[7.0, 11.0, 16.0], 11.1), 1);
        assert_eq!(nearest(&[16.0, 11.0, 7.0], 11.1), 1);
        assert_eq!(nearest(&[4.0, 7.0], 5.0), 0);
        assert_eq!(nearest(&[7.0, 4.0], 5.0), 1);
    }
}
