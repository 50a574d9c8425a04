// ---------------------------------------------------------------------------
// mc.rs : mismatch Monte Carlo at each arc's reference point
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, save, Context};
use charz::montecarlo::{run_deck, run_samples, ArcPoint, Draws, Sample, WINDOW_FACTOR};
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

/// Samples of one cell.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct McCell {
    pub cell:     String,
    pub section:  String,
    pub points:   Vec<RefPoint>,
    pub typical:  Sample,
    pub samples:  Vec<Sample>,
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

    for ((cell, points, _), (typical, list)) in plans.into_iter().zip(per_cell) {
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
        };
        save(&context.file("mc", &cell.name), &result)?;
    }
    println!("mc {corner}: done in {:.0} s", started.elapsed().as_secs_f64());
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
