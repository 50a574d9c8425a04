// ---------------------------------------------------------------------------
// gridstats.rs : solver statistics at every grid point of every arc
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, save, Context};
use crate::mc::McCell;
use crate::tables::table_set;
use charz::draws::{record_draws, RecordedDraws};
use crate::fit::{fit_large, EdgeSamples, LargeFit, Shifted};
use charz::engine::{run_arc, vector_levels};
use charz::montecarlo::{ArcSample, WINDOW_FACTOR};
use charz::nominal::{refine_cell, ArcTable, MAX_DOUBLINGS};
use charz::replay::read_replay;
use charz::transient::{Edge, EdgePair, Stimulus};
use charz::setup::Thresholds;
use charz::{ArcSpec, Cell, Setup};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use solver::TableSet;
use stats::{
    cdf_figures_defective, fit_ig_censored, fit_lognormal_censored, fit_normal_censored, fit_shifted_ig, FittedModel,
    ShiftedIgFit,
};
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

/// Standard normal probability of -3 sigma; LVF's early and late quantiles sit at it and
/// at its complement.
pub const LOW_TAIL: f64 = 0.0013498980316300946;
/// The sigma multiple those quantiles stand for.
pub const QUANTILE: f64 = 3.0;

/// Average, largest pointwise and KS deviation of one family at one point, against the
/// point's own samples with failures as the defect.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct PointFigures {
    pub average:       f64,
    pub pointwise_max: f64,
    pub ks:            f64,
}

/// The four families' figures at one point; a family that cannot be fitted there has none.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct FamilyFigures {
    pub shifted:   Option<PointFigures>,
    pub plain:     Option<PointFigures>,
    pub lognormal: Option<PointFigures>,
    pub normal:    Option<PointFigures>,
}

/// One output edge's samples at one point: outcome counts, sample means, the shifted IG of
/// the delays with the four families' figures, and the LVF quantiles.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EdgeStats {
    pub n:          usize,
    pub slow:       usize,
    pub failed:     usize,
    /// Means over every sample; none where a sample did not switch.
    pub mean_delay: Option<f64>,
    pub mean_slew:  Option<f64>,
    /// The shifted IG of the delays.
    pub delay:      Shifted,
    pub figures:    FamilyFigures,
    /// Shifted IG quantiles of the delay at Phi(-3) and Phi(3).
    pub early:      f64,
    pub late:       f64,
    /// The shifted IG of the slews and its quantiles at Phi(-3) and Phi(3).
    pub slew:       Shifted,
    pub slew_early: f64,
    pub slew_late:  f64,
}

impl EdgeStats {
    /// Shifted IG mean of the delay.
    pub fn mean(&self) -> f64 {
        self.delay.mean
    }

    /// The shifted IG's average deviation, NaN where it has none.
    pub fn average(&self) -> f64 {
        self.figures.shifted.map_or(f64::NAN, |f| f.average)
    }
}

/// Both output edges at one (transition, load).
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PointStats {
    pub transition: f64,
    pub load:       f64,
    pub window:     f64,
    pub rise:       EdgeStats,
    pub fall:       EdgeStats,
}

/// Statistics over one arc's mean grid, [transition][load]: the nominal axes refined by the
/// midpoint rule on the mean surface, so every nominal grid point is among them.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArcStats {
    pub output:      String,
    pub label:       String,
    pub transitions: Vec<f64>,
    pub loads:       Vec<f64>,
    pub points:      Vec<Vec<PointStats>>,
    /// The mean tables and the record of their refinement.
    pub mean:        ArcTable,
}

impl ArcStats {
    /// The point at exactly this transition and load.
    pub fn at(&self, transition: f64, load: f64) -> Result<&PointStats, String> {
        let i = self.transitions.iter().position(|t| *t == transition);
        let j = self.loads.iter().position(|c| *c == load);
        match (i, j) {
            (Some(i), Some(j)) => Ok(&self.points[i][j]),
            _ => Err(format!("{}: no statistics at {transition:e} s, {load:e} F", self.label)),
        }
    }
}

/// Seeds of the solver's large set at each arc's reference point, 1 to LARGE_SEEDS.
pub const LARGE_SEEDS: u64 = 2000;

/// The solver's large set at one arc's reference point and its IG fits.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LargeSet {
    pub label:      String,
    pub transition: f64,
    pub load:       f64,
    pub transients: usize,
    pub rise:       LargeFit,
    pub fall:       LargeFit,
}

/// One cell's statistics from the solver over one seed list.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellStats {
    pub cell:        String,
    pub engine:      String,
    pub seeds:       Vec<u64>,
    pub transients:  usize,
    /// Wall time of the cell's run on `threads` threads.
    #[serde(default)]
    pub seconds:     f64,
    #[serde(default)]
    pub threads:     usize,
    pub arcs:        Vec<ArcStats>,
    /// The large set at every arc's reference point, its draws recorded in
    /// `draws_seconds` and replayed in `large_seconds`.
    #[serde(default)]
    pub large:         Vec<LargeSet>,
    #[serde(default)]
    pub draws_seconds: f64,
    #[serde(default)]
    pub large_seconds: f64,
}

/// The DC output of an arc at both input vectors for every seed of the draws, in their
/// order; it does not depend on the stimulus, so one set serves every grid point.
pub fn seed_levels(setup: &Setup, tables: &TableSet, cell: &Cell, arc: &ArcSpec, draws: &RecordedDraws) -> Result<Vec<[f64; 2]>, String> {
    draws
        .seeds
        .par_iter()
        .map(|&seed| vector_levels(setup, tables, cell, arc, &draws.shifts(cell, seed)?))
        .collect()
}

/// Samples of one point on the solver, every seed from its recorded draw with its DC output
/// `levels` at both input vectors; the window of a slow sample doubled up to MAX_DOUBLINGS
/// times. A failed sample is never run again.
pub fn sample_point(
    setup: &Setup,
    tables: &TableSet,
    cell: &Cell,
    arc: &ArcSpec,
    stimulus: &Stimulus,
    draws: &RecordedDraws,
    levels: &[[f64; 2]],
) -> Result<(Vec<ArcSample>, usize), String> {
    if levels.len() != draws.seeds.len() {
        return Err(format!("{} {}: DC levels of {} seeds for {} draws", cell.name, arc.label(), levels.len(), draws.seeds.len()));
    }
    let done: Vec<(ArcSample, usize)> = draws
        .seeds
        .par_iter()
        .zip(levels)
        .map(|(&seed, &dc)| {
            let shifts = draws.shifts(cell, seed)?;
            let mut stimulus = *stimulus;
            let mut transients = 0;
            loop {
                let run = run_arc(setup, tables, cell, arc, &stimulus, &shifts)?;
                transients += 1;
                let sample = read_replay(setup, arc, &stimulus, &run, dc)?;
                if !sample.slow() || transients > MAX_DOUBLINGS {
                    return Ok((sample, transients));
                }
                stimulus = stimulus.widened(2.0);
            }
        })
        .collect::<Result<_, String>>()?;
    let transients = done.iter().map(|(_, count)| count).sum();
    Ok((done.into_iter().map(|(sample, _)| sample).collect(), transients))
}

/// Figures of one fitted model against the samples, failures as the defect.
fn point_figures(samples: &EdgeSamples, model: &FittedModel) -> Result<PointFigures, String> {
    let figures = cdf_figures_defective(&samples.delays, &samples.censored, samples.failed, &|x| model.cdf(x))
        .map_err(|e| e.to_string())?;
    Ok(PointFigures { average: figures.average, pointwise_max: figures.pointwise_max, ks: figures.ks })
}

/// The shifted IG fitted to one edge's delays at one point, with every family's figures,
/// the sample means and the LVF quantiles of delay and slew.
pub fn edge_stats(thresholds: &Thresholds, transition: f64, samples: &[ArcSample], rise: bool) -> Result<EdgeStats, String> {
    let ramp = transition / thresholds.slew_share();
    let found = EdgeSamples::of(samples.iter(), rise, ramp, thresholds.delay * ramp);
    let (delays, censored) = (&found.delays, &found.censored);
    let shifted = fit_shifted_ig(delays, censored).map_err(|e| e.to_string())?;
    let quantile = |fit: &ShiftedIgFit, p: f64| fit.quantile(p).map_err(|e| e.to_string());
    let positive = delays.iter().all(|d| *d > 0.0);

    // the other families gate nothing here, so one that cannot be fitted just has no figures
    let other = |model: Result<FittedModel, stats::StatsError>| -> Result<Option<PointFigures>, String> {
        match model {
            Ok(model) => point_figures(&found, &model).map(Some),
            Err(_) => Ok(None),
        }
    };
    let figures = FamilyFigures {
        shifted:   Some(point_figures(&found, &FittedModel::ShiftedIg(shifted))?),
        plain:     if positive { other(fit_ig_censored(delays, censored).map(FittedModel::InverseGaussian))? } else { None },
        lognormal: if positive { other(fit_lognormal_censored(delays, censored).map(FittedModel::Lognormal))? } else { None },
        normal:    other(fit_normal_censored(delays, censored).map(FittedModel::Normal))?,
    };

    // a sample that did not switch has no slew and no censoring time for one, so the slew
    // fit takes the switched samples; the edge's counts hold the others
    let slew = fit_shifted_ig(&found.slews, &[]).map_err(|e| e.to_string())?;
    let complete = censored.is_empty() && found.failed == 0;
    let mean = |values: &[f64]| complete.then(|| values.iter().sum::<f64>() / values.len() as f64);
    Ok(EdgeStats {
        n:          found.n(),
        slow:       censored.len(),
        failed:     found.failed,
        mean_delay: mean(delays),
        mean_slew:  mean(&found.slews),
        delay:      Shifted::of(&shifted),
        figures,
        early:      quantile(&shifted, LOW_TAIL)?,
        late:       quantile(&shifted, 1.0 - LOW_TAIL)?,
        slew:       Shifted::of(&slew),
        slew_early: quantile(&slew, LOW_TAIL)?,
        slew_late:  quantile(&slew, 1.0 - LOW_TAIL)?,
    })
}

/// Statistics of one point.
pub fn point_stats(
    setup: &Setup,
    tables: &TableSet,
    cell: &Cell,
    arc: &ArcSpec,
    transition: f64,
    load: f64,
    window: f64,
    draws: &RecordedDraws,
    levels: &[[f64; 2]],
) -> Result<(PointStats, usize), String> {
    let stimulus = Stimulus::new(setup, transition, load, window).widened(WINDOW_FACTOR);
    let (samples, transients) = sample_point(setup, tables, cell, arc, &stimulus, draws, levels)?;
    let at = |e: String| format!("{} {} at {transition:e} s, {load:e} F: {e}", cell.name, arc.label());
    Ok((
        PointStats {
            transition,
            load,
            window: stimulus.window,
            rise: edge_stats(&setup.thresholds, transition, &samples, true).map_err(at)?,
            fall: edge_stats(&setup.thresholds, transition, &samples, false).map_err(at)?,
        },
        transients,
    ))
}

/// The shifted IG means of delay and slew of both edges at a point, on which the mean grid
/// is refined.
fn means(point: &PointStats) -> EdgePair {
    let edge = |e: &EdgeStats| Edge { delay: e.delay.mean, slew: e.slew.mean };
    EdgePair { rise: edge(&point.rise), fall: edge(&point.fall) }
}

/// Window of a point: the nominal one on the nominal grid, the corner's first guess elsewhere;
/// a sample that has not switched doubles it in `sample_point`.
fn window(setup: &Setup, table: &ArcTable, transition: f64, load: f64) -> f64 {
    let i = table.transitions.iter().position(|t| *t == transition);
    let j = table.loads.iter().position(|c| *c == load);
    match (i, j) {
        (Some(i), Some(j)) => table.windows[i][j],
        _ => setup.corner.window(load, setup.ramp(transition)),
    }
}

/// Statistics at every point of every arc, the nominal axes refined by the midpoint rule on
/// the solver's mean surface; `only` names the cells to run, all of them when empty.
pub fn run(config: &Path, build: &Path, corner: &str, only: &[String]) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let setup = &context.setup;
    let started = Instant::now();
    let names: Vec<String> = context.cells.iter().map(|c| c.name.clone()).collect();
    let tables = table_set(&context.config, build, &setup.corner, &names)?;

    for name in only {
        if !names.contains(name) {
            return Err(format!("no configured cell {name}"));
        }
    }
    for cell in context.cells.iter().filter(|c| only.is_empty() || only.contains(&c.name)) {
        let char: CellChar = load(&context.file("char", &cell.name), "char")?;
        let mc: McCell = load(&context.file("mc", &cell.name), "mc")?;
        let grid = grid_of(&context, &tables, cell, &char, &mc.draws)?;
        let large = large_of(&context, &tables, cell, &char, &mc)?;
        let result = CellStats {
            cell: cell.name.clone(),
            engine: "solver".into(),
            seeds: mc.draws.seeds.clone(),
            transients: grid.transients,
            seconds: grid.seconds,
            threads: grid.threads,
            arcs: grid.arcs,
            large: large.large,
            draws_seconds: large.draws_seconds,
            large_seconds: large.large_seconds,
        };
        save(&context.file("stats", &cell.name), &result)?;
    }
    println!("stats {corner}: done in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}

/// One cell's grid statistics over one seed list and their cost.
pub struct GridRun {
    pub arcs:       Vec<ArcStats>,
    pub transients: usize,
    pub seconds:    f64,
    pub threads:    usize,
}

/// Statistics at every point of every arc of `cell` from the recorded `draws`, the nominal
/// axes of `char` refined by the midpoint rule on the solver's mean surface.
pub fn grid_of(context: &Context, tables: &TableSet, cell: &Cell, char: &CellChar, draws: &RecordedDraws) -> Result<GridRun, String> {
    let setup = &context.setup;
    let corner = context.corner_name();
    let cell_started = Instant::now();
    let starts: Vec<(Vec<f64>, Vec<f64>)> = char.arcs.iter().map(|t| (t.transitions.clone(), t.loads.clone())).collect();
    let levels: Vec<Vec<[f64; 2]>> = cell.arcs.iter().map(|arc| seed_levels(setup, tables, cell, arc, draws)).collect::<Result<_, _>>()?;
    let mut known: BTreeMap<(usize, u64, u64), PointStats> = BTreeMap::new();
    let mut transients = 0;

    // every round's points of all arcs in parallel
    let mut evaluate = |requests: &[(usize, f64, f64)]| -> Result<Vec<(EdgePair, f64)>, String> {
        let done: Vec<(PointStats, usize)> = requests
            .par_iter()
            .map(|&(a, t, c)| {
                let table = &char.arcs[a];
                point_stats(setup, tables, cell, &cell.arcs[a], t, c, window(setup, table, t, c), draws, &levels[a])
            })
            .collect::<Result<_, _>>()?;
        let mut out = Vec::with_capacity(done.len());
        for (&(a, t, c), (point, count)) in requests.iter().zip(done) {
            transients += count;
            out.push((means(&point), point.window));
            known.insert((a, t.to_bits(), c.to_bits()), point);
        }
        Ok(out)
    };
    let refined = refine_cell(&setup.corner.name, cell, &starts, &mut evaluate)?;

    let mut arcs = Vec::new();
    for (a, mean) in refined.into_iter().enumerate() {
        let points: Vec<Vec<PointStats>> = mean
            .transitions
            .iter()
            .map(|t| mean.loads.iter().map(|c| known[&(a, t.to_bits(), c.to_bits())].clone()).collect())
            .collect();
        let censored: usize = points.iter().flatten().map(|p| p.rise.slow + p.fall.slow).sum();
        let failed: usize = points.iter().flatten().map(|p| p.rise.failed + p.fall.failed).sum();
        let averages: Vec<f64> = points.iter().flatten().flat_map(|p| [p.rise.average(), p.fall.average()]).collect();
        let worst = stats::worst_index(&averages).map_or(f64::NAN, |k| averages[k]);
        println!(
            "stats {corner} {} {:<8} mean grid {}x{} after {} rounds, worst midpoint {:.2}% {}, {} misses, {censored} slow and {failed} failed edges, worst shifted IG average deviation {worst:.4}",
            cell.name,
            mean.label,
            mean.transitions.len(),
            mean.loads.len(),
            mean.rounds,
            100.0 * mean.worst.error,
            mean.worst.quantity,
            mean.misses.len(),
        );
        arcs.push(ArcStats {
            output: mean.output.clone(),
            label: mean.label.clone(),
            transitions: mean.transitions.clone(),
            loads: mean.loads.clone(),
            points,
            mean,
        });
    }
    let seconds = cell_started.elapsed().as_secs_f64();
    let threads = rayon::current_num_threads();
    println!(
        "stats {corner} {}: {transients} solver transients in {seconds:.0} s on {threads} threads, {:.1} ms each on one thread",
        cell.name,
        1e3 * seconds * threads as f64 / transients.max(1) as f64
    );
    Ok(GridRun { arcs, transients, seconds, threads })
}

/// One cell's large set at every reference point and its cost.
pub struct LargeRun {
    pub large:         Vec<LargeSet>,
    pub draws_seconds: f64,
    pub large_seconds: f64,
}

/// The large set at every reference point of `mc`, its first seeds those that ngspice ran.
pub fn large_of(context: &Context, tables: &TableSet, cell: &Cell, char: &CellChar, mc: &McCell) -> Result<LargeRun, String> {
    let setup = &context.setup;
    let corner = context.corner_name();
    let begun = Instant::now();
    let seeds: Vec<u64> = (1..=LARGE_SEEDS).collect();
    let draws = record_draws(setup, cell, &seeds)?;
    for (k, seed) in mc.draws.seeds.iter().enumerate() {
        if draws.seeds.get(k) != Some(seed) || draws.draws.get(k) != mc.draws.draws.get(k) || draws.typical != mc.draws.typical {
            return Err(format!("{} seed {seed}: the large set's draw differs from the Monte Carlo run's", cell.name));
        }
    }
    let draws_seconds = begun.elapsed().as_secs_f64();
    let begun = Instant::now();
    let mut large = Vec::new();
    for (k, point) in mc.points.iter().enumerate() {
        let a = cell.arcs.iter().position(|s| s.label() == point.label).ok_or(format!("{}: no arc {}", cell.name, point.label))?;
        let table = &char.arcs[a];
        let stimulus = Stimulus::new(setup, point.transition, point.load, window(setup, table, point.transition, point.load)).widened(WINDOW_FACTOR);
        let levels = seed_levels(setup, tables, cell, &cell.arcs[a], &draws)?;
        let (samples, count) = sample_point(setup, tables, cell, &cell.arcs[a], &stimulus, &draws, &levels)?;
        let [rise, fall] = fit_large(setup, point, k, &samples, &mc.samples).map_err(|e| format!("{} {}: {e}", cell.name, point.label))?;
        for (edge, fit) in [("rise", &rise), ("fall", &fall)] {
            println!(
                "stats {corner} {} {:<8} {edge}: shifted IG on {} solver draws (failed {}), average {} against its own samples, {}; against the {} ngspice samples {}",
                cell.name,
                point.label,
                fit.n,
                fit.failures.text(),
                fit.own.shifted.average_text(),
                if fit.passed { "pass" } else { "MISS" },
                mc.samples.len(),
                fit.against_ngspice.shifted.average_text(),
            );
        }
        large.push(LargeSet { label: point.label.clone(), transition: point.transition, load: point.load, transients: count, rise, fall });
    }
    let large_seconds = begun.elapsed().as_secs_f64();
    println!("stats {corner} {}: {LARGE_SEEDS} draws recorded in {draws_seconds:.0} s and replayed in {large_seconds:.0} s", cell.name);
    Ok(LargeRun { large, draws_seconds, large_seconds })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::montecarlo::EdgeSample;
    use stats::{ig_cdf, Rng};

    const THRESHOLDS: Thresholds = Thresholds { delay: 0.5, slew_low: 0.2, slew_high: 0.8 };

    fn slew(seed: u64) -> f64 {
        1e-4 * (1.0 + 0.01 * seed as f64)
    }

    fn sample(delay: f64, slew: f64) -> ArcSample {
        let edge = EdgeSample::Switched(Edge { delay, slew });
        ArcSample { rise: edge, fall: edge, window: 1e-2, dc: [0.0, 0.3] }
    }

    #[test]
    fn samples_that_straddle_zero_get_a_location_below_the_earliest() {
        // a shifted IG whose location lies 1.667 ms before the delay origin gives delays of both signs
        let transition = 2e-3;
        let location = -transition / 1.2;
        let samples: Vec<ArcSample> =
            (1..=50).map(|seed| sample(location + Rng::new(seed).ig(1.7e-3, 0.2).unwrap(), slew(seed))).collect();
        let delays: Vec<f64> = samples.iter().map(|s| if let EdgeSample::Switched(e) = s.rise { e.delay } else { f64::NAN }).collect();
        assert!(delays.iter().any(|d| *d < 0.0) && delays.iter().any(|d| *d > 0.0), "{delays:?}");

        let edge = edge_stats(&THRESHOLDS, transition, &samples, true).unwrap();
        let earliest = delays.iter().copied().fold(f64::INFINITY, f64::min);
        assert!(edge.delay.gamma < earliest, "gamma {} against {earliest}", edge.delay.gamma);

        // the shifted IG's mean is the sample mean without censoring, and its quantiles are delays
        let mean = delays.iter().sum::<f64>() / delays.len() as f64;
        assert!((edge.mean() - mean).abs() < 1e-12, "mean {} against {mean}", edge.mean());
        assert_eq!(edge.mean_delay, Some(mean));
        let d = &edge.delay;
        if !d.normal_limit {
            assert!((ig_cdf(edge.early - d.gamma, d.mu, d.lambda) - LOW_TAIL).abs() < 1e-9);
            assert!((ig_cdf(edge.late - d.gamma, d.mu, d.lambda) - (1.0 - LOW_TAIL)).abs() < 1e-9);
        }
        assert!(edge.early < mean && mean < edge.late);
        assert!(edge.average() <= stats::AVERAGE_DEVIATION_BOUND, "average {}", edge.average());
        assert!(edge.figures.plain.is_none() && edge.figures.lognormal.is_none(), "no positive-support family");
        assert!(edge.figures.normal.is_some());
    }

    #[test]
    fn positive_samples_are_judged_in_all_four_families() {
        let samples: Vec<ArcSample> = (1..=50).map(|seed| sample(Rng::new(seed).ig(1e-4, 2e-4).unwrap(), slew(seed))).collect();
        let edge = edge_stats(&THRESHOLDS, 5e-6, &samples, false).unwrap();
        let f = edge.figures;
        assert!(f.shifted.is_some() && f.plain.is_some() && f.lognormal.is_some() && f.normal.is_some());
        assert!(edge.early > 0.0 && edge.early < edge.mean() && edge.mean() < edge.late);
    }

    #[test]
    fn a_slow_or_failed_sample_leaves_no_sample_mean_and_is_counted() {
        let base: Vec<ArcSample> = (1..=50).map(|seed| sample(Rng::new(seed).ig(1e-4, 2e-4).unwrap(), slew(seed))).collect();
        let mut slow = base.clone();
        slow[7].rise = EdgeSample::Slow { level: 0.1 };
        let edge = edge_stats(&THRESHOLDS, 5e-6, &slow, true).unwrap();
        assert_eq!((edge.n, edge.slow, edge.failed), (50, 1, 0));
        assert_eq!(edge.mean_delay, None);

        let mut failed = base;
        failed[7].rise = EdgeSample::Failed { level: 0.29 };
        let edge = edge_stats(&THRESHOLDS, 5e-6, &failed, true).unwrap();
        assert_eq!((edge.n, edge.slow, edge.failed), (50, 0, 1));
        assert_eq!(edge.mean_delay, None);
        assert!(edge.mean().is_finite(), "the shifted IG keeps a mean of the switched samples");
    }
}
