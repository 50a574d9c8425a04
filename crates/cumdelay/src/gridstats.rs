// ---------------------------------------------------------------------------
// gridstats.rs : solver statistics at every grid point of every arc
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, save, Context};
use crate::mc::McCell;
use crate::tables::table_set;
use charz::draws::{record_draws, RecordedDraws};
use crate::fit::{fit_large, origin_offset, LargeFit};
use charz::engine::run_arc;
use charz::montecarlo::{ArcSample, EdgeSample, WINDOW_FACTOR};
use charz::nominal::{refine_cell, ArcTable, MAX_DOUBLINGS};
use charz::replay::read_replay;
use charz::transient::{Edge, EdgePair, Stimulus};
use charz::setup::Thresholds;
use charz::{ArcSpec, Cell, Setup};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use solver::TableSet;
use stats::{cdf_figures_censored, fit_ig_offset_censored, ig_quantile};
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

/// Standard normal probability of -3 sigma; LVF's early and late quantiles sit at it and
/// at its complement.
pub const LOW_TAIL: f64 = 0.0013498980316300946;
/// The sigma multiple those quantiles stand for.
pub const QUANTILE: f64 = 3.0;

/// One output edge's samples at one point: counts, means, and the IG with its figures.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EdgeStats {
    pub n:             usize,
    pub non_switching: usize,
    /// Means over every sample; none where a sample did not switch.
    pub mean_delay:    Option<f64>,
    pub mean_slew:     Option<f64>,
    pub offset:        f64,
    pub mu:            f64,
    pub lambda:        f64,
    pub average:       f64,
    pub pointwise_max: f64,
    pub ks:            f64,
    /// IG quantiles of the delay at Phi(-3) and Phi(3), with the offset taken off.
    pub early:         f64,
    pub late:          f64,
    /// The IG of the slews and its quantiles at Phi(-3) and Phi(3).
    pub slew_mu:       f64,
    pub slew_lambda:   f64,
    pub slew_early:    f64,
    pub slew_late:     f64,
}

impl EdgeStats {
    /// IG mean of the delay, the offset taken off.
    pub fn mean(&self) -> f64 {
        self.mu - self.offset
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

/// Samples of one point on the solver, every seed from its recorded draw, the window of a
/// sample that has not switched doubled up to MAX_DOUBLINGS times.
pub fn sample_point(
    setup: &Setup,
    tables: &TableSet,
    cell: &Cell,
    arc: &ArcSpec,
    stimulus: &Stimulus,
    draws: &RecordedDraws,
) -> Result<(Vec<ArcSample>, usize), String> {
    let done: Vec<(ArcSample, usize)> = draws
        .seeds
        .par_iter()
        .map(|&seed| {
            let shifts = draws.shifts(cell, seed)?;
            let mut stimulus = *stimulus;
            let mut transients = 0;
            loop {
                let run = run_arc(setup, tables, cell, arc, &stimulus, &shifts)?;
                transients += 1;
                let sample = read_replay(setup, arc, &stimulus, &run);
                if sample.switched() || transients > MAX_DOUBLINGS {
                    return Ok((sample, transients));
                }
                stimulus = stimulus.widened(2.0);
            }
        })
        .collect::<Result<_, String>>()?;
    let transients = done.iter().map(|(_, count)| count).sum();
    Ok((done.into_iter().map(|(sample, _)| sample).collect(), transients))
}

/// The IG fitted to one edge's delays, with its figures, means and LVF quantiles.
pub fn edge_stats(thresholds: &Thresholds, transition: f64, samples: &[ArcSample], rise: bool) -> Result<EdgeStats, String> {
    let ramp = transition / thresholds.slew_share();
    let ramp_offset = thresholds.delay * ramp;
    let mut delays = Vec::new();
    let mut slews = Vec::new();
    let mut censored = Vec::new();
    for sample in samples {
        match if rise { sample.rise } else { sample.fall } {
            EdgeSample::Switched(Edge { delay, slew }) => {
                delays.push(delay);
                slews.push(slew);
            }
            EdgeSample::NotSwitched { .. } => censored.push(sample.window + ramp - ramp_offset),
        }
    }
    let offset = origin_offset(&delays, ramp_offset);
    let ig = fit_ig_offset_censored(&delays, &censored, offset).map_err(|e| e.to_string())?;
    let figures = cdf_figures_censored(&delays, &censored, &|x| ig.cdf(x)).map_err(|e| e.to_string())?;
    let quantile = |p: f64| ig_quantile(p, ig.mu, ig.lambda).map(|q| q - offset).map_err(|e| e.to_string());

    // a sample that did not switch has no slew and no censoring time for one, so the slew
    // IG is fitted to the switched samples; the edge's non_switching counts the others
    let slew = fit_ig_offset_censored(&slews, &[], 0.0).map_err(|e| e.to_string())?;
    let slew_quantile = |p: f64| ig_quantile(p, slew.mu, slew.lambda).map_err(|e| e.to_string());
    let mean = |values: &[f64]| {
        if censored.is_empty() {
            Some(values.iter().sum::<f64>() / values.len() as f64)
        } else {
            None
        }
    };
    Ok(EdgeStats {
        n: delays.len() + censored.len(),
        non_switching: censored.len(),
        mean_delay: mean(&delays),
        mean_slew: mean(&slews),
        offset,
        mu: ig.mu,
        lambda: ig.lambda,
        average: figures.average,
        pointwise_max: figures.pointwise_max,
        ks: figures.ks,
        early: quantile(LOW_TAIL)?,
        late: quantile(1.0 - LOW_TAIL)?,
        slew_mu: slew.mu,
        slew_lambda: slew.lambda,
        slew_early: slew_quantile(LOW_TAIL)?,
        slew_late: slew_quantile(1.0 - LOW_TAIL)?,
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
) -> Result<(PointStats, usize), String> {
    let stimulus = Stimulus::new(setup, transition, load, window).widened(WINDOW_FACTOR);
    let (samples, transients) = sample_point(setup, tables, cell, arc, &stimulus, draws)?;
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

/// Mean delay and slew of both edges at a point; not a number where a sample did not switch.
fn means(point: &PointStats) -> EdgePair {
    let edge = |e: &EdgeStats| Edge { delay: e.mean_delay.unwrap_or(f64::NAN), slew: e.mean_slew.unwrap_or(f64::NAN) };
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
        let cell_started = Instant::now();
        let char: CellChar = load(&context.file("char", &cell.name), "char")?;
        let mc: McCell = load(&context.file("mc", &cell.name), "mc")?;
        let starts: Vec<(Vec<f64>, Vec<f64>)> = char.arcs.iter().map(|t| (t.transitions.clone(), t.loads.clone())).collect();
        let mut known: BTreeMap<(usize, u64, u64), PointStats> = BTreeMap::new();
        let mut transients = 0;

        // every round's points of all arcs in parallel
        let mut evaluate = |requests: &[(usize, f64, f64)]| -> Result<Vec<(EdgePair, f64)>, String> {
            let done: Vec<(PointStats, usize)> = requests
                .par_iter()
                .map(|&(a, t, c)| {
                    let table = &char.arcs[a];
                    point_stats(setup, &tables, cell, &cell.arcs[a], t, c, window(setup, table, t, c), &mc.draws)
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
            let censored: usize = points.iter().flatten().map(|p| p.rise.non_switching + p.fall.non_switching).sum();
            let worst = points.iter().flatten().flat_map(|p| [p.rise.average, p.fall.average]).fold(0.0, f64::max);
            println!(
                "stats {corner} {} {:<8} mean grid {}x{} after {} rounds, worst midpoint {:.2}% {}, {} misses, {censored} edges not switched, worst IG average deviation {worst:.4}",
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

        // the large set at every reference point, its first seeds those that ngspice ran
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
            let (samples, count) = sample_point(setup, &tables, cell, &cell.arcs[a], &stimulus, &draws)?;
            let [rise, fall] = fit_large(setup, point, k, &samples, &mc.samples).map_err(|e| format!("{} {}: {e}", cell.name, point.label))?;
            for (edge, fit) in [("rise", &rise), ("fall", &fall)] {
                println!(
                    "stats {corner} {} {:<8} {edge}: IG on {} solver draws, average {:.4} against its own samples (floor {:.4}), {}; against the {} ngspice samples {:.4} (floor {:.4})",
                    cell.name,
                    point.label,
                    fit.n,
                    fit.own.average,
                    fit.own.average_floor,
                    if fit.passed { "pass" } else { "MISS" },
                    mc.samples.len(),
                    fit.against_ngspice.average,
                    fit.against_ngspice.average_floor
                );
            }
            large.push(LargeSet { label: point.label.clone(), transition: point.transition, load: point.load, transients: count, rise, fall });
        }
        let large_seconds = begun.elapsed().as_secs_f64();
        println!("stats {corner} {}: {LARGE_SEEDS} draws recorded in {draws_seconds:.0} s and replayed in {large_seconds:.0} s", cell.name);

        let result = CellStats {
            cell: cell.name.clone(),
            engine: "solver".into(),
            seeds: mc.draws.seeds.clone(),
            transients,
            seconds,
            threads,
            arcs,
            large,
            draws_seconds,
            large_seconds,
        };
        save(&context.file("stats", &cell.name), &result)?;
        println!(
            "stats {corner} {}: {transients} solver transients in {seconds:.0} s on {} threads, {:.1} ms each on one thread",
            cell.name,
            rayon::current_num_threads(),
            1e3 * seconds * rayon::current_num_threads() as f64 / transients.max(1) as f64
        );
    }
    println!("stats {corner}: done in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use stats::{ig_cdf, Rng};

    const THRESHOLDS: Thresholds = Thresholds { delay: 0.5, slew_low: 0.2, slew_high: 0.8 };

    fn slew(seed: u64) -> f64 {
        1e-4 * (1.0 + 0.01 * seed as f64)
    }

    fn sample(delay: f64, slew: f64) -> ArcSample {
        let edge = EdgeSample::Switched(Edge { delay, slew });
        ArcSample { rise: edge, fall: edge, window: 1e-2 }
    }

    #[test]
    fn samples_that_straddle_zero_are_fitted_from_the_ramp_start() {
        // a 2 ms transition puts the ramp's start T/1.2 = 1.667 ms before its Vdd/2 point;
        // times from the ramp's start near 1.7 ms give delays of both signs
        let transition = 2e-3;
        let offset = transition / 1.2;
        let samples: Vec<ArcSample> =
            (1..=50).map(|seed| sample(Rng::new(seed).ig(1.7e-3, 0.2).unwrap() - offset, slew(seed))).collect();
        let delays: Vec<f64> = samples.iter().map(|s| if let EdgeSample::Switched(e) = s.rise { e.delay } else { f64::NAN }).collect();
        assert!(delays.iter().any(|d| *d < 0.0) && delays.iter().any(|d| *d > 0.0), "{delays:?}");

        let edge = edge_stats(&THRESHOLDS, transition, &samples, true).unwrap();
        assert!((edge.offset - offset).abs() < 1e-15, "offset {}", edge.offset);

        // the written mean and quantiles are delays again, the offset taken off
        let mean = delays.iter().sum::<f64>() / delays.len() as f64;
        assert!((edge.mean() - mean).abs() < 1e-12, "mean {} against {mean}", edge.mean());
        assert_eq!(edge.mean_delay, Some(mean));
        assert!(edge.early < 0.0 && edge.early > -offset, "early {}", edge.early);
        assert!((ig_cdf(edge.early + offset, edge.mu, edge.lambda) - LOW_TAIL).abs() < 1e-9);
        assert!((ig_cdf(edge.late + offset, edge.mu, edge.lambda) - (1.0 - LOW_TAIL)).abs() < 1e-9);
        assert!(edge.average <= stats::AVERAGE_DEVIATION_BOUND, "average {}", edge.average);
    }

    #[test]
    fn positive_samples_get_no_offset() {
        let samples: Vec<ArcSample> = (1..=50).map(|seed| sample(Rng::new(seed).ig(1e-4, 2e-4).unwrap(), slew(seed))).collect();
        let edge = edge_stats(&THRESHOLDS, 5e-6, &samples, false).unwrap();
        assert_eq!(edge.offset, 0.0);
        assert!(edge.early > 0.0 && edge.early < edge.mean() && edge.mean() < edge.late);
    }

    #[test]
    fn a_sample_that_did_not_switch_leaves_no_mean() {
        let mut samples: Vec<ArcSample> = (1..=50).map(|seed| sample(Rng::new(seed).ig(1e-4, 2e-4).unwrap(), slew(seed))).collect();
        samples[7].rise = EdgeSample::NotSwitched { level: 0.1 };
        let edge = edge_stats(&THRESHOLDS, 5e-6, &samples, true).unwrap();
        assert_eq!((edge.n, edge.non_switching), (50, 1));
        assert_eq!(edge.mean_delay, None);
        assert!(means(&PointStats { transition: 5e-6, load: 1e-15, window: 1e-2, rise: edge.clone(), fall: edge }).rise.delay.is_nan());
    }
}
