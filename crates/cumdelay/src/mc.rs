// ---------------------------------------------------------------------------
// mc.rs : mismatch Monte Carlo at each arc's reference point
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, save, Context};
use charz::draws::{record_draws, RecordedDraws};
use charz::montecarlo::{run_deck, run_samples, ArcPoint, Draws, Sample, WINDOW_FACTOR};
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
}

/// Histogram edges of the paired shares of the bound; the last bin is open.
pub const PAIR_BINS: [f64; 5] = [0.2, 0.4, 0.6, 0.8, 1.0];

/// Every pair of one arc: counts per bin, the worst share and where, and the misses.
fn pair_report(cell: &str, label: &str, replays: &[Sample], samples: &[Sample], k: usize) -> (String, usize) {
    let mut counts = [0usize; 6];
    let mut worst = (0.0_f64, 0u64);
    let mut misses = 0;
    for (replay, sample) in replays.iter().zip(samples) {
        for (found, wanted) in [(replay.arcs[k].rise, sample.arcs[k].rise), (replay.arcs[k].fall, sample.arcs[k].fall)] {
            let Some(shares) = pair_shares(found, wanted) else { continue };
            for share in shares {
                counts[PAIR_BINS.iter().position(|edge| share <= *edge).unwrap_or(PAIR_BINS.len())] += 1;
                if share > worst.0 || !share.is_finite() {
                    worst = (share, sample.seed);
                }
                if !(share <= 1.0) {
                    misses += 1;
                }
            }
        }
    }
    let counts: Vec<String> = counts.iter().map(|c| c.to_string()).collect();
    let text = format!(
        "pairs {cell} {label:<8} delay and slew of both edges: worst {:.3} of the bound at seed {}, histogram {} (bins {:?} and above), {}",
        worst.0,
        worst.1,
        counts.join(" "),
        PAIR_BINS,
        if misses == 0 { "pass".to_string() } else { format!("{misses} MISS") }
    );
    (text, misses)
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
    let context = Context::new(config, build, corner)?;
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

    // the typical deck of each cell, then every seed of every cell in batches
    let seeds: Vec<u64> = (1..=samples).collect();
    let results: Vec<Result<(Sample, Vec<Sample>), String>> = plans
        .par_iter()
        .map(|(cell, _, arc_points)| {
            let typical = run_deck(setup, cell, arc_points, &setup.corner.section, &Draws::Typical)?.remove(0);
            let list = run_samples(setup, cell, arc_points, &seeds)?;
            Ok((typical, list))
        })
        .collect();
    let mut per_cell = Vec::new();
    for result in results {
        per_cell.push(result?);
    }

    // recorded draws of the same seeds, and each sample replayed on the solver
    let names: Vec<String> = context.cells.iter().map(|c| c.name.clone()).collect();
    let tables = crate::tables::table_set(&context.config, build, &setup.corner, &names)?;
    let mut replayed = Vec::new();
    for ((cell, _, arc_points), (_, list)) in plans.iter().zip(&per_cell) {
        let draws = record_draws(setup, cell, &seeds)?;
        for (sample, row) in list.iter().zip(&draws.draws) {
            let printed: Vec<f64> = draws.instances.iter().map(|i| sample.delvto[i]).collect();
            if &printed != row {
                return Err(format!("{} seed {}: the draw deck and the sample deck drew differently", cell.name, sample.seed));
            }
        }
        let replays = replay_samples(setup, &tables, cell, arc_points, list, &draws)?;
        replayed.push((draws, replays));
    }

    let mut pair_misses = 0;
    for (((cell, points, _), (typical, list)), (draws, replays)) in plans.into_iter().zip(per_cell).zip(replayed) {
        for (k, point) in points.iter().enumerate() {
            let (line, misses) = pair_report(&cell.name, &point.label, &replays, &list, k);
            println!("mc {corner} {line}");
            pair_misses += misses;
        }
        let switched = list
            .iter()
            .flat_map(|s| s.arcs.iter())
            .flat_map(|a| [a.rise, a.fall])
            .filter(|e| matches!(e, charz::montecarlo::EdgeSample::Switched(_)))
            .count();
        println!(
            "mc {corner} {}: {} samples, {} of {} edges switched",
            cell.name,
            list.len(),
            switched,
            2 * list.len() * points.len()
        );
        let result = McCell {
            cell: cell.name.clone(),
            section: setup.corner.mismatch.clone(),
            points,
            typical,
            samples: list,
            draws,
            replays,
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
    use super::nearest;

    #[test]
    fn nearest_on_a_log_scale_in_both_orders() {
        // 11.1 lies nearer 11 than 7 or 16; 5 is nearer 4 (ratio 1.25) than 7 (1.4)
        assert_eq!(nearest(&[7.0, 11.0, 16.0], 11.1), 1);
        assert_eq!(nearest(&[16.0, 11.0, 7.0], 11.1), 1);
        assert_eq!(nearest(&[4.0, 7.0], 5.0), 0);
        assert_eq!(nearest(&[7.0, 4.0], 5.0), 1);
    }
}
