// ---------------------------------------------------------------------------
// replay.rs : ngspice samples replayed on the solver, and their pairing
// ---------------------------------------------------------------------------

use crate::cell::Cell;
use crate::draws::RecordedDraws;
use crate::cell::ArcSpec;
use crate::engine::{bound_share, edge, run_arc, vector_levels, ArcTrace, PAIR_BOUND, PAIR_FLOOR};
use crate::montecarlo::{output_sample, ArcPoint, ArcSample, EdgeSample, Levels, Sample};
use crate::setup::Setup;
use crate::transient::{rounded, Stimulus};
use solver::measure::value_at;
use rayon::prelude::*;
use solver::TableSet;

/// Each sample again on the solver: every instance shifted by its recorded delvto less the
/// `tt` value, every arc at both input vectors and in the window its ngspice sample ended
/// with.
pub fn replay_samples(
    setup: &Setup,
    tables: &TableSet,
    cell: &Cell,
    points: &[ArcPoint],
    samples: &[Sample],
    draws: &RecordedDraws,
) -> Result<Vec<Sample>, String> {
    samples
        .par_iter()
        .map(|sample| {
            let shifts = draws.shifts(cell, sample.seed)?;
            let arcs = points
                .iter()
                .zip(&sample.arcs)
                .map(|(point, measured)| {
                    let s = &point.stimulus;
                    let stimulus = Stimulus { window: measured.window, ..*s };
                    let dc = vector_levels(setup, tables, cell, &point.arc, &shifts)?;
                    let run = run_arc(setup, tables, cell, &point.arc, &stimulus, &shifts)?;
                    read_replay(setup, &point.arc, &stimulus, &run, dc)
                })
                .collect::<Result<Vec<_>, String>>()?;
            Ok(Sample { section: sample.section.clone(), seed: sample.seed, arcs, delvto: sample.delvto.clone() })
        })
        .collect()
}

/// Both edges of a replay, read as a Monte Carlo sample is read: an edge switched when its
/// output crossed both slew thresholds, and the outcome table decides the rest from the DC
/// outputs `dc` at the arc's two input vectors.
pub fn read_replay(setup: &Setup, arc: &ArcSpec, stimulus: &Stimulus, run: &ArcTrace, dc: [f64; 2]) -> Result<ArcSample, String> {
    let first_rises = !arc.output_starts_high();
    let (times, vin, vout) = (&run.times, &run.input, &run.output);
    let last = *vout.last().expect("samples");
    let y1 = value_at(times, vout, rounded(stimulus.second_edge())).unwrap_or(last);
    let y2 = value_at(times, vout, rounded(stimulus.last_reading())).unwrap_or(last);
    let one = edge(setup, times, vin, vout, true, first_rises);
    let two = edge(setup, times, vin, vout, false, !first_rises);
    output_sample(first_rises, [one, two], [y1, y2], dc, stimulus.window, &Levels::of(setup))
        .map_err(|e| format!("{} replay: {e}", arc.label()))
}

/// Shares of the pair bound of one edge's delay and slew where both engines switched; none
/// where both were slow or both failed; an infinite share where the outcomes differ.
pub fn pair_shares(solver: EdgeSample, ngspice: EdgeSample) -> Option<[f64; 2]> {
    shares_within(solver, ngspice, PAIR_BOUND)
}

/// As `pair_shares`, against a relative `bound` with the same floor.
pub fn shares_within(solver: EdgeSample, ngspice: EdgeSample, bound: f64) -> Option<[f64; 2]> {
    match (solver, ngspice) {
        (EdgeSample::Switched(s), EdgeSample::Switched(n)) => Some([
            bound_share(s.delay, n.delay, bound, PAIR_FLOOR),
            bound_share(s.slew, n.slew, bound, PAIR_FLOOR),
        ]),
        (EdgeSample::Slow { .. }, EdgeSample::Slow { .. }) => None,
        (EdgeSample::Failed { .. }, EdgeSample::Failed { .. }) => None,
        _ => Some([f64::INFINITY; 2]),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::transient::Edge;

    #[test]
    fn pairs_just_inside_and_past_the_bound() {
        let n = EdgeSample::Switched(Edge { delay: 100e-6, slew: 50e-6 });
        let inside = EdgeSample::Switched(Edge { delay: 104.99e-6, slew: 47.6e-6 });
        let past = EdgeSample::Switched(Edge { delay: 105.01e-6, slew: 50e-6 });
        assert!(pair_shares(inside, n).unwrap().iter().all(|s| *s <= 1.0));
        assert!(pair_shares(past, n).unwrap()[0] > 1.0);

        // below ngspice as well as above it
        let low_inside = EdgeSample::Switched(Edge { delay: 95.01e-6, slew: 50e-6 });
        let low_past = EdgeSample::Switched(Edge { delay: 94.99e-6, slew: 50e-6 });
        assert!(pair_shares(low_inside, n).unwrap()[0] <= 1.0);
        assert!(pair_shares(low_past, n).unwrap()[0] > 1.0);

        // the floor of 2 ps rules where 5% is smaller
        let fast = EdgeSample::Switched(Edge { delay: 10e-12, slew: 10e-12 });
        let close = EdgeSample::Switched(Edge { delay: 11.9e-12, slew: 10e-12 });
        assert!(pair_shares(close, fast).unwrap()[0] <= 1.0);

        let stuck = EdgeSample::Slow { level: 0.2 };
        let failed = EdgeSample::Failed { level: 0.29 };
        assert_eq!(pair_shares(stuck, stuck), None);
        assert_eq!(pair_shares(failed, failed), None);
        assert!(pair_shares(stuck, n).unwrap()[0].is_infinite());
        assert!(pair_shares(n, stuck).unwrap()[1].is_infinite());
        assert!(pair_shares(failed, stuck).unwrap()[0].is_infinite());
        assert!(pair_shares(n, failed).unwrap()[0].is_infinite());
    }
}
