// ---------------------------------------------------------------------------
// nominal.rs : NLDM grids from ngspice, refined until midpoints agree
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell};
use crate::engine::{solve, Engine};
use crate::setup::Setup;
use rayon::prelude::*;
use crate::table::bilinear;
use crate::transient::{alter_lines, measure_lines, read_measures, source_lines, EdgePair, Reading, Stimulus};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Bilinear interpolation at every cell midpoint must be within this share of ngspice,
/// or within the specification's absolute floor of 2 ps where that is larger. A delay
/// that crosses zero at slow input edges has no relative error there, and the
/// specification pairs its own 5% arc bound with the same floor.
pub const MIDPOINT_BOUND: f64 = 0.03;
pub const MIDPOINT_FLOOR: f64 = 2e-12;

/// Midpoint error as a share of the ngspice value, whose magnitude is taken as at least
/// MIDPOINT_FLOOR / MIDPOINT_BOUND; it passes at MIDPOINT_BOUND or less.
pub fn midpoint_error(table: f64, ngspice: f64) -> f64 {
    (table - ngspice).abs() / ngspice.abs().max(MIDPOINT_FLOOR / MIDPOINT_BOUND)
}

/// Refinement rounds, window doublings, points per deck and axis length, all counts.
pub const MAX_ROUNDS:      usize = 8;
pub const MAX_DOUBLINGS:   usize = 6;
pub const MAX_AXIS:        usize = 32;

/// Loading the kit's models takes about 12 s and a transient about 20 ms, so each
/// refinement round puts all of an arc's new points into as few decks as this allows.
pub const POINTS_PER_DECK: usize = 400;

/// The four table quantities, in Liberty's names.
pub const QUANTITIES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Quantity `k` of QUANTITIES of an edge pair.
pub fn quantity(pair: &EdgePair, k: usize) -> f64 {
    match k {
        0 => pair.rise.delay,
        1 => pair.fall.delay,
        2 => pair.rise.slew,
        _ => pair.fall.slew,
    }
}

/// A midpoint whose bilinear estimate is checked against the engine's value there (ngspice
/// for the nominal tables, the solver's sample mean for the mean tables).
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Midpoint {
    pub transition: f64,
    pub load:       f64,
    pub quantity:   String,
    pub table:      f64,
    #[serde(alias = "ngspice")]
    pub reference:  f64,
    pub error:      f64,
}

/// One arc's nominal tables and the record of its refinement.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArcTable {
    pub output:       String,
    pub pin:          String,
    pub label:        String,
    pub when:         Option<String>,
    pub sdf_cond:     Option<String>,
    pub sense:        String,
    pub transitions:  Vec<f64>,
    pub loads:        Vec<f64>,
    pub values:       Vec<Vec<EdgePair>>,
    pub windows:      Vec<Vec<f64>>,
    pub rounds:       usize,
    pub midpoints:    usize,
    pub worst:        Midpoint,
    pub misses:       Vec<Midpoint>,
}

impl ArcTable {
    /// Values of one quantity as [transition][load].
    pub fn grid(&self, k: usize) -> Vec<Vec<f64>> {
        self.values.iter().map(|row| row.iter().map(|p| quantity(p, k)).collect()).collect()
    }

    pub fn passed(&self) -> bool {
        self.misses.is_empty()
    }
}

// ---------------------------------------------------------------------------
// Simulation of a set of points
// ---------------------------------------------------------------------------

type Key = (u64, u64);

fn key(transition: f64, load: f64) -> Key {
    (transition.to_bits(), load.to_bits())
}

/// Deck for several points of a cell's arcs, one transient each; between transients every
/// input source and load changes by alter.
pub fn nominal_deck(setup: &Setup, cell: &Cell, items: &[(&ArcSpec, Stimulus)]) -> Result<String, String> {
    let corner = &setup.corner;
    let (first_arc, first) = items.first().ok_or("a nominal deck needs a point")?;
    let mut analyses = Vec::new();
    for (k, (arc, stimulus)) in items.iter().enumerate() {
        if k > 0 {
            analyses.extend(alter_lines(setup, cell, arc, stimulus));
        }
        analyses.push(stimulus.tran());
        analyses.extend(measure_lines(setup, arc, stimulus, &format!("p{k}")));
        analyses.push("destroy all".to_string());
    }
    let labels: Vec<String> = {
        let mut labels: Vec<String> = items.iter().map(|(a, _)| a.label()).collect();
        labels.dedup();
        labels
    };
    let mut values = setup.deck_values(cell, &corner.section);
    values.extend([
        ("arc", labels.join(" ")),
        ("sources", source_lines(setup, cell, first_arc, first)),
        ("loads", crate::transient::load_lines(cell, first_arc, first)),
        ("analyses", analyses.join("\n")),
    ]);
    spice::fill(&setup.template("nominal.sp")?, &values).map_err(|e| e.to_string())
}

/// Number of decks a round of `points` is split into: one per parallel job, each within
/// POINTS_PER_DECK.
fn deck_count(points: usize) -> usize {
    let jobs = rayon::current_num_threads().max(1);
    jobs.max(points.div_ceil(POINTS_PER_DECK)).min(points.max(1))
}

/// Values at each (arc, transition, load) of one cell, the window doubled where an edge
/// has not settled. On ngspice the points of a pass share as few decks as the jobs allow.
pub fn simulate_cell(setup: &Setup, cell: &Cell, points: &[(usize, f64, f64)]) -> Result<Vec<(EdgePair, f64)>, String> {
    let mut pending: Vec<(usize, Stimulus)> = points
        .iter()
        .map(|&(a, t, c)| (a, Stimulus::new(setup, t, c, setup.corner.window(c, setup.ramp(t)))))
        .collect();
    let mut found: BTreeMap<(usize, Key), (EdgePair, f64)> = BTreeMap::new();

    for _ in 0..=MAX_DOUBLINGS {
        if pending.is_empty() {
            break;
        }
        let readings: Vec<(usize, Stimulus, Reading)> = match &setup.engine {
            Engine::Ngspice => {
                let size = pending.len().div_ceil(deck_count(pending.len()));
                let decks: Vec<&[(usize, Stimulus)]> = pending.chunks(size).collect();
                let done: Vec<Result<Vec<(usize, Stimulus, Reading)>, String>> = decks
                    .par_iter()
                    .enumerate()
                    .map(|(d, chunk)| {
                        let items: Vec<(&ArcSpec, Stimulus)> = chunk.iter().map(|(a, s)| (&cell.arcs[*a], *s)).collect();
                        let deck = nominal_deck(setup, cell, &items)?;
                        let tag  = format!("nominal-{}-{}-{d}", setup.corner.name, cell.name);
                        let out  = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
                        chunk
                            .iter()
                            .enumerate()
                            .map(|(k, (a, s))| Ok((*a, *s, read_measures(setup, &cell.arcs[*a], &out, &format!("p{k}"))?)))
                            .collect()
                    })
                    .collect();
                done.into_iter().collect::<Result<Vec<_>, _>>()?.into_iter().flatten().collect()
            }
            Engine::Solver(tables) => pending
                .par_iter()
                .map(|(a, s)| solve(setup, tables, cell, &cell.arcs[*a], s).map(|(reading, _)| (*a, *s, reading)))
                .collect::<Result<_, _>>()?,
        };

        let mut next = Vec::new();
        for (a, stimulus, reading) in readings {
            match reading {
                Reading::Done(pair) => {
                    found.insert((a, key(stimulus.transition, stimulus.load)), (pair, stimulus.window));
                }
                Reading::Unsettled { .. } => {
                    next.push((a, Stimulus::new(setup, stimulus.transition, stimulus.load, 2.0 * stimulus.window)));
                }
            }
        }
        pending = next;
    }

    if let Some((a, s)) = pending.first() {
        return Err(format!(
            "{} {} at {:e} s, {:e} F: output not settled after {} window doublings (window {:e} s)",
            cell.name,
            cell.arcs[*a].label(),
            s.transition,
            s.load,
            MAX_DOUBLINGS,
            s.window
        ));
    }
    points
        .iter()
        .map(|&(a, t, c)| found.get(&(a, key(t, c))).copied().ok_or_else(|| format!("point {t:e}, {c:e} missing")))
        .collect()
}

/// Values at each (transition, load) of one arc.
pub fn simulate(setup: &Setup, cell: &Cell, arc: &ArcSpec, points: &[(f64, f64)]) -> Result<Vec<(EdgePair, f64)>, String> {
    let a = cell.arcs.iter().position(|x| x == arc).ok_or(format!("{} has no arc {}", cell.name, arc.label()))?;
    let requests: Vec<(usize, f64, f64)> = points.iter().map(|&(t, c)| (a, t, c)).collect();
    simulate_cell(setup, cell, &requests)
}

// ---------------------------------------------------------------------------
// Refinement
// ---------------------------------------------------------------------------

fn midpoint(axis: &[f64], i: usize) -> f64 {
    0.5 * (axis[i] + axis[i + 1])
}

/// One arc's grid while its cell is refined.
struct Grid {
    transitions: Vec<f64>,
    loads:       Vec<f64>,
    known:       BTreeMap<Key, (EdgePair, f64)>,
    rounds:      usize,
    result:      Option<ArcTable>,
}

impl Grid {
    /// Grid points and cell midpoints not yet simulated.
    fn wanted(&self) -> Vec<(f64, f64)> {
        let mut wanted = Vec::new();
        for &t in &self.transitions {
            for &c in &self.loads {
                wanted.push((t, c));
            }
        }
        for i in 0..self.transitions.len() - 1 {
            for j in 0..self.loads.len() - 1 {
                wanted.push((midpoint(&self.transitions, i), midpoint(&self.loads, j)));
            }
        }
        wanted.retain(|&(t, c)| !self.known.contains_key(&key(t, c)));
        wanted
    }

    /// Bilinear interpolation against the engine at every midpoint; ends the arc when all
    /// pass, a limit is reached or a grid value is not a number, and splits the intervals
    /// whose curvature causes a miss.
    fn judge(&mut self, cell: &Cell, arc: &ArcSpec) -> Result<(), String> {
        let (transitions, loads) = (&self.transitions, &self.loads);
        let values: Vec<Vec<EdgePair>> =
            transitions.iter().map(|&t| loads.iter().map(|&c| self.known[&key(t, c)].0).collect()).collect();
        let grids: Vec<Vec<Vec<f64>>> = (0..QUANTITIES.len())
            .map(|k| values.iter().map(|row| row.iter().map(|p| quantity(p, k)).collect()).collect())
            .collect();
        let mut checked = Vec::new();
        let mut split_t = vec![false; transitions.len() - 1];
        let mut split_c = vec![false; loads.len() - 1];
        for i in 0..transitions.len() - 1 {
            for j in 0..loads.len() - 1 {
                let (t, c) = (midpoint(transitions, i), midpoint(loads, j));
                let found = self.known[&key(t, c)].0;
                for (k, grid) in grids.iter().enumerate() {
                    let table = bilinear(transitions, loads, grid, t, c)?;
                    let reference = quantity(&found, k);
                    let error = midpoint_error(table, reference);
                    if !(error <= MIDPOINT_BOUND) {
                        let (along_t, along_c) = curvature_terms(transitions, loads, grid, i, j);
                        split_t[i] |= along_t >= 0.5 * along_c;
                        split_c[j] |= along_c >= 0.5 * along_t;
                    }
                    checked.push(Midpoint { transition: t, load: c, quantity: QUANTITIES[k].to_string(), table, reference, error });
                }
            }
        }
        let worst = worst_midpoint(&checked)?;
        let misses: Vec<Midpoint> = checked.into_iter().filter(|m| !(m.error <= MIDPOINT_BOUND)).collect();
        eprintln!(
            "  {} {} round {}: grid {}x{}, {} midpoint misses, worst {:.2}% {} at {:.3e} s {:.3e} F",
            cell.name,
            arc.label(),
            self.rounds,
            transitions.len(),
            loads.len(),
            misses.len(),
            100.0 * worst.error,
            worst.quantity,
            worst.transition,
            worst.load,
        );

        let undefined = grids.iter().flatten().flatten().any(|v| !v.is_finite());
        let done = misses.is_empty()
            || undefined
            || self.rounds >= MAX_ROUNDS
            || transitions.len() + split_t.iter().filter(|s| **s).count() > MAX_AXIS
            || loads.len() + split_c.iter().filter(|s| **s).count() > MAX_AXIS;
        if done {
            let windows = transitions.iter().map(|&t| loads.iter().map(|&c| self.known[&key(t, c)].1).collect()).collect();
            let midpoints = (transitions.len() - 1) * (loads.len() - 1);
            self.result = Some(ArcTable {
                output: arc.output.clone(),
                pin: arc.pin.clone(),
                label: arc.label(),
                when: arc.when(),
                sdf_cond: arc.sdf_cond(),
                sense: arc.sense.liberty().to_string(),
                transitions: transitions.clone(),
                loads: loads.clone(),
                values,
                windows,
                rounds: self.rounds,
                midpoints,
                worst,
                misses,
            });
            return Ok(());
        }
        self.transitions = refine(&self.transitions, &split_t);
        self.loads = refine(&self.loads, &split_c);
        Ok(())
    }
}

/// Characterises every arc of a cell from its starting axes, adding points until every
/// midpoint agrees; each round's new points of all arcs share the round's decks.
pub fn characterise_cell(setup: &Setup, cell: &Cell, starts: &[(Vec<f64>, Vec<f64>)]) -> Result<Vec<ArcTable>, String> {
    refine_cell(&setup.corner.name, cell, starts, &mut |requests| simulate_cell(setup, cell, requests))
}

/// Values and windows at each requested (arc, transition, load) of one cell.
pub type Evaluate<'a> = dyn FnMut(&[(usize, f64, f64)]) -> Result<Vec<(EdgePair, f64)>, String> + 'a;

/// Refines every arc of a cell from its starting axes by the midpoint rule, with values
/// from `evaluate`, which gets each round's new points of all arcs at once.
pub fn refine_cell(corner: &str, cell: &Cell, starts: &[(Vec<f64>, Vec<f64>)], evaluate: &mut Evaluate) -> Result<Vec<ArcTable>, String> {
    if starts.len() != cell.arcs.len() {
        return Err(format!("{}: {} starting axes for {} arcs", cell.name, starts.len(), cell.arcs.len()));
    }
    let mut grids = Vec::new();
    for (transitions, loads) in starts {
        crate::config::check_axes(corner, transitions, loads)?;
        grids.push(Grid { transitions: transitions.clone(), loads: loads.clone(), known: BTreeMap::new(), rounds: 0, result: None });
    }

    while grids.iter().any(|g| g.result.is_none()) {
        let mut requests = Vec::new();
        for (a, grid) in grids.iter_mut().enumerate() {
            if grid.result.is_none() {
                grid.rounds += 1;
                requests.extend(grid.wanted().into_iter().map(|(t, c)| (a, t, c)));
            }
        }
        let results = evaluate(&requests)?;
        if results.len() != requests.len() {
            return Err(format!("{}: {} values for {} points", cell.name, results.len(), requests.len()));
        }
        for (&(a, t, c), result) in requests.iter().zip(results) {
            grids[a].known.insert(key(t, c), result);
        }
        for (a, grid) in grids.iter_mut().enumerate() {
            if grid.result.is_none() {
                grid.judge(cell, &cell.arcs[a])?;
            }
        }
    }
    Ok(grids.into_iter().map(|g| g.result.expect("every arc is done")).collect())
}

/// Second divided difference of three values on an axis, times two: the second derivative.
fn second_derivative(x: [f64; 3], f: [f64; 3]) -> f64 {
    let left  = (f[1] - f[0]) / (x[1] - x[0]);
    let right = (f[2] - f[1]) / (x[2] - x[1]);
    2.0 * (right - left) / (x[2] - x[0])
}

/// Three consecutive indices of an axis that hold interval i.
fn stencil(len: usize, i: usize) -> Option<[usize; 3]> {
    if len < 3 {
        None
    } else if i + 2 < len {
        Some([i, i + 1, i + 2])
    } else {
        Some([i - 1, i, i + 1])
    }
}

/// Bilinear error at the centre of cell (i, j) due to curvature along each axis,
/// h^2 |f''| / 8, estimated from the neighbouring grid points.
pub fn curvature_terms(xs: &[f64], ys: &[f64], grid: &[Vec<f64>], i: usize, j: usize) -> (f64, f64) {
    let along_x = match stencil(xs.len(), i) {
        None => f64::INFINITY,
        Some(s) => {
            let d = |col: usize| second_derivative([xs[s[0]], xs[s[1]], xs[s[2]]], [grid[s[0]][col], grid[s[1]][col], grid[s[2]][col]]);
            let h = xs[i + 1] - xs[i];
            h * h * 0.5 * (d(j).abs() + d(j + 1).abs()) / 8.0
        }
    };
    let along_y = match stencil(ys.len(), j) {
        None => f64::INFINITY,
        Some(s) => {
            let d = |row: usize| second_derivative([ys[s[0]], ys[s[1]], ys[s[2]]], [grid[row][s[0]], grid[row][s[1]], grid[row][s[2]]]);
            let h = ys[j + 1] - ys[j];
            h * h * 0.5 * (d(i).abs() + d(i + 1).abs()) / 8.0
        }
    };
    (along_x, along_y)
}

/// The midpoint with the greatest error; one whose error is not a number counts as greatest.
pub fn worst_midpoint(checked: &[Midpoint]) -> Result<Midpoint, String> {
    let mut worst: Option<&Midpoint> = None;
    for m in checked {
        let greater = match worst {
            None => true,
            Some(w) => m.error.is_nan() && !w.error.is_nan() || m.error > w.error,
        };
        if greater {
            worst = Some(m);
        }
    }
    worst.cloned().ok_or_else(|| "no midpoint was checked".to_string())
}

/// The axis with the midpoint of every marked interval added.
fn refine(axis: &[f64], split: &[bool]) -> Vec<f64> {
    let mut out = Vec::new();
    for i in 0..axis.len() {
        out.push(axis[i]);
        if i < split.len() && split[i] {
            out.push(midpoint(axis, i));
        }
    }
    out
}

/// Largest load at which no output slew of these arcs passes the last transition index.
pub fn max_capacitance(tables: &[&ArcTable], last_transition: f64) -> Result<f64, String> {
    let mut limit = f64::INFINITY;
    for table in tables {
        let worst: Vec<f64> = (0..table.loads.len())
            .map(|j| table.values.iter().map(|row| row[j].rise.slew.max(row[j].fall.slew)).fold(0.0, f64::max))
            .collect();
        let over = worst.iter().position(|s| *s > last_transition);
        let cap = match over {
            None => *table.loads.last().unwrap(),
            Some(0) => {
                return Err(format!(
                    "arc {}: the output slew passes the last transition index even at the smallest load",
                    table.label
                ))
            }
            Some(j) => {
                let (c0, c1) = (table.loads[j - 1], table.loads[j]);
                let (s0, s1) = (worst[j - 1], worst[j]);
                c0 + (c1 - c0) * (last_transition - s0) / (s1 - s0)
            }
        };
        limit = limit.min(cap);
    }
    if !limit.is_finite() {
        return Err("no arc to set max_capacitance from".to_string());
    }
    Ok(limit)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::transient::Edge;

    fn table(slews: &[[f64; 3]; 2]) -> ArcTable {
        let edge = |s: f64| Edge { delay: 1.0, slew: s };
        ArcTable {
            output: "Y".into(),
            sdf_cond: None,
            pin: "A".into(),
            label: "A".into(),
            when: None,
            sense: "negative_unate".into(),
            transitions: vec![1.0, 2.0],
            loads: vec![1.0, 2.0, 4.0],
            values: slews
                .iter()
                .map(|row| row.iter().map(|&s| EdgePair { rise: edge(s), fall: edge(s / 2.0) }).collect())
                .collect(),
            windows: vec![vec![1.0; 3]; 2],
            rounds: 1,
            midpoints: 2,
            worst: Midpoint { transition: 1.5, load: 1.5, quantity: "cell_rise".into(), table: 1.0, reference: 1.0, error: 0.0 },
            misses: vec![],
        }
    }

    #[test]
    fn curvature_points_at_the_curved_axis_in_both_orders() {
        // f = x^2 + y is curved along x only; f = x + y^2 along y only
        let xs = [1.0, 2.0, 3.0, 5.0];
        let ys = [0.0, 1.0, 4.0];
        let along_x: Vec<Vec<f64>> = xs.iter().map(|x| ys.iter().map(|y| x * x + y).collect()).collect();
        let along_y: Vec<Vec<f64>> = xs.iter().map(|x| ys.iter().map(|y| x + y * y).collect()).collect();
        let (tx, ty) = curvature_terms(&xs, &ys, &along_x, 1, 0);
        assert!((tx - 0.25).abs() < 1e-12 && ty == 0.0, "{tx} {ty}");
        let (tx, ty) = curvature_terms(&xs, &ys, &along_y, 2, 1);
        assert!(tx == 0.0 && (ty - 9.0 / 4.0).abs() < 1e-12, "{tx} {ty}");
        let (tx, ty) = curvature_terms(&xs[..2], &ys, &along_x[..2].to_vec(), 0, 0);
        assert!(tx.is_infinite() && ty == 0.0);
    }

    fn point(error: f64) -> Midpoint {
        Midpoint { transition: 1.0, load: 1.0, quantity: "cell_rise".into(), table: 1.0, reference: 1.0, error }
    }

    #[test]
    fn worst_midpoint_in_both_orders() {
        assert_eq!(worst_midpoint(&[point(0.01), point(0.04)]).unwrap().error, 0.04);
        assert_eq!(worst_midpoint(&[point(0.04), point(0.01)]).unwrap().error, 0.04);
        assert!(worst_midpoint(&[point(0.04), point(f64::NAN)]).unwrap().error.is_nan());
        assert!(worst_midpoint(&[point(f64::NAN), point(0.04)]).unwrap().error.is_nan());
        assert!(worst_midpoint(&[]).is_err());
    }

    #[test]
    fn refine_adds_marked_midpoints() {
        assert_eq!(refine(&[1.0, 2.0, 4.0], &[false, true]), vec![1.0, 2.0, 3.0, 4.0]);
    }

    #[test]
    fn max_capacitance_interpolates_where_slew_passes_the_limit() {
        let t = table(&[[0.5, 1.0, 3.0], [0.6, 1.2, 2.2]]);
        // worst slews 0.6, 1.2, 3.0; the limit 2.1 lies half way from 1.2 to 3.0
        assert!((max_capacitance(&[&t], 2.1).unwrap() - 3.0).abs() < 1e-12);
        assert_eq!(max_capacitance(&[&t], 3.0).unwrap(), 4.0);
        assert!(max_capacitance(&[&t], 0.55).is_err());
    }

    #[test]
    fn max_capacitance_takes_the_least_of_two_arcs_in_both_orders() {
        let a = table(&[[0.5, 1.0, 3.0], [0.6, 1.2, 2.2]]);
        let b = table(&[[0.5, 2.1, 3.0], [0.6, 2.1, 2.2]]);
        let one = max_capacitance(&[&a, &b], 2.1).unwrap();
        let two = max_capacitance(&[&b, &a], 2.1).unwrap();
        assert_eq!(one, 2.0);
        assert_eq!(one, two);
    }

    #[test]
    fn midpoint_bound_is_three_percent() {
        // relative above 66.7 ps, absolute 2 ps below
        let big = 1e-9;
        assert!(midpoint_error(1.0301 * big, big) > MIDPOINT_BOUND);
        assert!(midpoint_error(1.0299 * big, big) <= MIDPOINT_BOUND);
        assert!(midpoint_error(0.9699 * big, big) > MIDPOINT_BOUND);
        let small = 10e-12;
        assert!(midpoint_error(small + 2.01e-12, small) > MIDPOINT_BOUND);
        assert!(midpoint_error(small + 1.99e-12, small) <= MIDPOINT_BOUND);
        assert!(midpoint_error(-1.99e-12, 0.0) <= MIDPOINT_BOUND);
        assert!(midpoint_error(-2.01e-12, 0.0) > MIDPOINT_BOUND);
        assert!(!(midpoint_error(f64::NAN, small) <= MIDPOINT_BOUND));
    }
}
