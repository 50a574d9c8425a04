// ---------------------------------------------------------------------------
// proof.rs : solver against ngspice at stimulus points off every grid
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, Context};
use crate::tables::table_set;
use charz::chain::Chain;
use charz::engine::{bound_share, solve, PAIR_BOUND, PAIR_FLOOR};
use charz::montecarlo::{ArcSample, EdgeSample};
use charz::nominal::{quantity, simulate, QUANTITIES};
use charz::transient::{EdgePair, Reading, Stimulus};
use rayon::prelude::*;
use solver::Stats;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The inverter chain's bound.
pub const CHAIN_BOUND: f64 = 0.10;
pub const CHAIN_STAGES: usize = 7;
/// A point must lie at least this share away from every axis value and midpoint.
pub const OFF_GRID: f64 = 0.01;
/// Histogram bin edges, as shares of the bound; the last bin is open.
pub const BINS: [f64; 5] = [0.2, 0.4, 0.6, 0.8, 1.0];

/// Committed stimulus points of a corner.
pub fn points_path(corner: &str) -> PathBuf {
    PathBuf::from("tests/cases/proof").join(format!("points_{corner}.csv"))
}

/// Reads (transition, load) pairs after comment lines and a `transition,load` header.
pub fn read_points(path: &Path) -> Result<Vec<(f64, f64)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut lines = text.lines().filter(|l| !l.trim().is_empty() && !l.starts_with('#'));
    if lines.next().map(str::trim) != Some("transition,load") {
        return Err(format!("{}: the first line after the comments must be transition,load", path.display()));
    }
    lines
        .map(|line| {
            let numbers: Vec<f64> = line.split(',').map(|w| w.trim().parse::<f64>()).collect::<Result<_, _>>()
                .map_err(|_| format!("{}: '{line}' is not two numbers", path.display()))?;
            match numbers[..] {
                [t, c] if t > 0.0 && c > 0.0 && t.is_finite() && c.is_finite() => Ok((t, c)),
                _ => Err(format!("{}: '{line}' is not two positive numbers", path.display())),
            }
        })
        .collect()
}

/// Fails when a point lies within OFF_GRID of an axis value or midpoint of any arc.
pub fn check_off_grid(points: &[(f64, f64)], axes: &[(String, Vec<f64>, Vec<f64>)]) -> Result<(), String> {
    let near = |x: f64, axis: &[f64]| {
        let mut marks = axis.to_vec();
        marks.extend(axis.windows(2).map(|w| 0.5 * (w[0] + w[1])));
        marks.iter().any(|m| (x - m).abs() <= OFF_GRID * m.abs())
    };
    for (name, transitions, loads) in axes {
        for &(t, c) in points {
            if near(t, transitions) || near(c, loads) {
                return Err(format!("proof point ({t:e} s, {c:e} F) lies on the grid of {name}"));
            }
        }
    }
    Ok(())
}

/// One arc's solver and ngspice values at one point; a solver run that failed or did not
/// settle where ngspice did has no values and misses.
struct Compared {
    cell:       String,
    arc:        String,
    transition: f64,
    load:       f64,
    ngspice:    EdgePair,
    solver:     Result<EdgePair, String>,
    stats:      Stats,
}

impl Compared {
    fn shares(&self) -> [f64; 4] {
        match &self.solver {
            Ok(found) => [0, 1, 2, 3].map(|k| bound_share(quantity(found, k), quantity(&self.ngspice, k), PAIR_BOUND, PAIR_FLOOR)),
            Err(_) => [f64::INFINITY; 4],
        }
    }
}

/// Result of one corner.
pub struct CornerProof {
    corner:   String,
    points:   usize,
    compared: Vec<Compared>,
    chain:    (EdgePair, Result<EdgePair, String>, Stats),
    seconds:  f64,
}

impl CornerProof {
    pub fn passes(&self) -> bool {
        self.compared.iter().all(|c| c.shares().iter().all(|s| *s <= 1.0)) && self.chain_shares().iter().all(|s| *s <= 1.0)
    }

    fn chain_shares(&self) -> [f64; 4] {
        match &self.chain {
            (ngspice, Ok(solver), _) => [0, 1, 2, 3].map(|k| bound_share(quantity(solver, k), quantity(ngspice, k), CHAIN_BOUND, 0.0)),
            (_, Err(_), _) => [f64::INFINITY; 4],
        }
    }
}

/// Runs the proof of one corner.
pub fn prove(config: &Path, build: &Path, corner: &str) -> Result<CornerProof, String> {
    let started = Instant::now();
    let context = Context::new(config, build, corner)?;
    let setup = &context.setup;
    let names: Vec<String> = context.cells.iter().map(|c| c.name.clone()).collect();
    let tables = table_set(&context.config, build, &setup.corner, &names)?;

    let points = read_points(&points_path(corner))?;
    let mut axes = Vec::new();
    for cell in &context.cells {
        let char: CellChar = load(&context.file("char", &cell.name), "char")?;
        for arc in &char.arcs {
            axes.push((format!("{} {}", cell.name, arc.label), arc.transitions.clone(), arc.loads.clone()));
        }
    }
    check_off_grid(&points, &axes)?;

    // ngspice, one deck per arc, arcs in parallel
    let arcs: Vec<(usize, usize)> =
        context.cells.iter().enumerate().flat_map(|(c, cell)| (0..cell.arcs.len()).map(move |a| (c, a))).collect();
    let references: Vec<Vec<(EdgePair, f64)>> = arcs
        .par_iter()
        .map(|&(c, a)| simulate(setup, &context.cells[c], &context.cells[c].arcs[a], &points))
        .collect::<Result<_, _>>()?;

    // the solver at every point of every arc, in the window ngspice settled in
    let tasks: Vec<(usize, usize)> = (0..arcs.len()).flat_map(|k| (0..points.len()).map(move |p| (k, p))).collect();
    let compared: Vec<Compared> = tasks
        .par_iter()
        .map(|&(k, p)| {
            let (c, a) = arcs[k];
            let (cell, arc) = (&context.cells[c], &context.cells[c].arcs[a]);
            let (t, load) = points[p];
            let (reference, window) = references[k][p];
            let stimulus = Stimulus::new(setup, t, load, window);
            let (solver, stats) = match solve(setup, &tables, cell, arc, &stimulus) {
                Ok((Reading::Done(found), stats)) => (Ok(found), stats),
                Ok((Reading::Unsettled { edge, level }, stats)) => {
                    (Err(format!("edge {edge} did not settle where ngspice's did (level {level:.4} V)")), stats)
                }
                Err(e) => (Err(e), Stats::default()),
            };
            Ok(Compared { cell: cell.name.clone(), arc: arc.label(), transition: t, load, ngspice: reference, solver, stats })
        })
        .collect::<Result<_, String>>()?;

    // the inverter chain at the corner's reference transition
    let inverter = context.cells.iter().find(|c| c.name == "inv_2").ok_or("the proof's chain needs inv_2 among the cells")?;
    let chain = Chain::of_cell(inverter, CHAIN_STAGES)?;
    let (typical, stimulus) = chain.typical(setup, setup.corner.reference_transition)?;
    let chain_ngspice = last_pair(&typical.arcs).map_err(|e| format!("the {CHAIN_STAGES} inv_2 chain on ngspice: {e}"))?;
    let (chain_solver, chain_stats) = match chain.solver_typical(setup, &tables, &stimulus) {
        Ok((arcs, stats)) => (last_pair(&arcs), stats),
        Err(e) => (Err(e), Stats::default()),
    };

    Ok(CornerProof {
        corner: corner.to_string(),
        points: points.len(),
        compared,
        chain: (chain_ngspice, chain_solver, chain_stats),
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Both edges of a chain's last output, which must have switched on each.
fn last_pair(arcs: &[ArcSample]) -> Result<EdgePair, String> {
    match arcs.last() {
        Some(ArcSample { rise: EdgeSample::Switched(rise), fall: EdgeSample::Switched(fall), .. }) => Ok(EdgePair { rise: *rise, fall: *fall }),
        Some(arc) => Err(format!("the last output did not switch on both edges: {arc:?}")),
        None => Err("the chain has no output".to_string()),
    }
}

fn histogram(shares: &[f64]) -> [usize; 6] {
    let mut counts = [0; 6];
    for s in shares {
        counts[BINS.iter().position(|edge| s <= edge).unwrap_or(BINS.len())] += 1;
    }
    counts
}

fn relative(found: f64, wanted: f64) -> f64 {
    (found - wanted).abs() / wanted.abs()
}

/// Text of one corner's result: worst error per arc and quantity, histograms, the chain.
fn corner_text(proof: &CornerProof) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "Corner {}: {} points per arc, solver against ngspice, bound {}% or {} ps per point ({:.0} s).\n",
        proof.corner,
        proof.points,
        100.0 * PAIR_BOUND,
        PAIR_FLOOR * 1e12,
        proof.seconds
    );
    let _ = writeln!(text, "| cell | arc | quantity | worst error | at transition, load | share of bound | histogram | verdict |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    let mut keys: Vec<(String, String)> = proof.compared.iter().map(|c| (c.cell.clone(), c.arc.clone())).collect();
    keys.dedup();
    for (cell, arc) in &keys {
        let rows: Vec<&Compared> = proof.compared.iter().filter(|c| &c.cell == cell && &c.arc == arc).collect();
        for (k, name) in QUANTITIES.iter().enumerate() {
            let shares: Vec<f64> = rows.iter().map(|c| c.shares()[k]).collect();
            let (at, worst) = shares.iter().enumerate().fold((0, 0.0), |m, (i, s)| if *s > m.1 { (i, *s) } else { m });
            let row = rows[at];
            let counts: Vec<String> = histogram(&shares).iter().map(|c| c.to_string()).collect();
            let error = match &row.solver {
                Ok(found) => format!("{:.2}%", 100.0 * relative(quantity(found, k), quantity(&row.ngspice, k))),
                Err(_) => "no value".to_string(),
            };
            let _ = writeln!(
                text,
                "| {cell} | {arc} | {name} | {error} | {:.3e} s, {:.3e} F | {:.2} | {} | {} |",
                row.transition,
                row.load,
                worst,
                counts.join(" "),
                if worst <= 1.0 { "pass" } else { "MISS" }
            );
        }
    }
    for failed in proof.compared.iter().filter(|c| c.solver.is_err()) {
        let _ = writeln!(
            text,
            "\nThe solver gave no values for {} {} at {:.3e} s, {:.3e} F: {}.",
            failed.cell,
            failed.arc,
            failed.transition,
            failed.load,
            failed.solver.as_ref().err().expect("failed")
        );
    }
    let steps: usize = proof.compared.iter().map(|c| c.stats.steps).sum();
    let iterations: usize = proof.compared.iter().map(|c| c.stats.iterations).sum();
    let _ = writeln!(
        text,
        "\nThe solver took {:.0} steps and {:.0} Newton iterations per transient on average.\n",
        steps as f64 / proof.compared.len() as f64,
        iterations as f64 / proof.compared.len() as f64
    );
    let (ngspice, solver, stats) = &proof.chain;
    let shares = proof.chain_shares();
    let _ = writeln!(text, "The {CHAIN_STAGES} inv_2 chain is driven by a ramp at the corner's reference transition and judged against {}%.\n", 100.0 * CHAIN_BOUND);
    let _ = writeln!(text, "| quantity | ngspice | solver | error | verdict |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for (k, name) in QUANTITIES.iter().enumerate() {
        let (found, error) = match solver {
            Ok(found) => (
                format!("{:.4e} s", quantity(found, k)),
                format!("{:.2}%", 100.0 * relative(quantity(found, k), quantity(ngspice, k))),
            ),
            Err(_) => ("none".to_string(), "no value".to_string()),
        };
        let verdict = if shares[k] <= 1.0 { "pass" } else { "MISS" };
        let _ = writeln!(text, "| {name} | {:.4e} s | {found} | {error} | {verdict} |", quantity(ngspice, k));
    }
    if let Err(e) = solver {
        let _ = writeln!(text, "\nThe solver gave no chain values: {e}.");
    }
    let _ = writeln!(text, "\nThe chain transient took {} steps and {} Newton iterations.\n", stats.steps, stats.iterations);
    text
}

pub fn run(config: &Path, build: &Path, corners: &[String], report: Option<&Path>) -> Result<(), String> {
    let report_name = report.map(|path| crate::report::report_path(path, build)).transpose()?;
    let mut proofs = Vec::new();
    for corner in corners {
        let proof = prove(config, build, corner)?;
        print!("{}", corner_text(&proof));
        proofs.push(proof);
    }
    if let (Some(path), Some(name)) = (report, report_name) {
        let mut text = String::from("# Solver proof\n\n");
        let _ = writeln!(
            text,
            "This report was written by `cumdelay proof {} --report {}`. At every committed stimulus point of \
             `tests/cases/proof/`, which lie off every arc's grid, the table-driven solver and ngspice simulate \
             the same cell, sources and load, and both edges' delay and slew are compared. The histogram columns \
             count points by error as a share of the allowed difference, in the bins {} and above.\n",
            corners.iter().map(|c| format!("--corner {c}")).collect::<Vec<_>>().join(" "),
            name,
            BINS.iter().map(|b| b.to_string()).collect::<Vec<_>>().join(", ")
        );
        for (k, proof) in proofs.iter().enumerate() {
            let _ = writeln!(text, "## {}. {}\n", k + 1, proof.corner);
            text.push_str(&corner_text(proof));
        }
        ngspice::cache::write_atomic(path, &text).map_err(|e| e.to_string())?;
        println!("proof: wrote {}", path.display());
    }
    let failed: Vec<&str> = proofs.iter().filter(|p| !p.passes()).map(|p| p.corner.as_str()).collect();
    if !failed.is_empty() {
        return Err(format!("solver proof misses its bound at {}", failed.join(", ")));
    }
    println!("proof: every point and chain within its bound");
    Ok(())
}
