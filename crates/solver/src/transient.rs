// ---------------------------------------------------------------------------
// transient.rs : modified nodal analysis with trapezoidal charge integration
// ---------------------------------------------------------------------------

use crate::circuit::Circuit;
use devtab::profile::{count, span, Count, Part};
use devtab::{Slice, Terminals};
use crate::linear::System;
use crate::Error;

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

/// Newton convergence: every update under VOLTAGE_ABS + VOLTAGE_REL |v| and every
/// KCL residual under CURRENT_ABS + CURRENT_REL times the largest branch current.
pub const VOLTAGE_ABS:  f64 = 1e-6;
pub const VOLTAGE_REL:  f64 = 1e-6;
pub const CURRENT_ABS:  f64 = 1e-15;
pub const CURRENT_REL:  f64 = 1e-6;

/// Largest change of any node in one Newton iteration, as a share of the supply.
pub const ITERATION_SHARE: f64 = 0.1;

/// The next step is sized for this share of the supply share at the last step's largest
/// slope, because a node that starts to switch speeds up and a step sized for the whole share
/// is then rejected. On a 4-bit fa_2 ripple at 0.3 V the whole share rejected 700 of 2,000
/// steps and took 5,945 Newton iterations, this share rejected 38 and took 4,104.
pub const STEP_SAFETY: f64 = 0.9;

/// A device none of whose terminals has moved more than this since its last lookup is
/// moved along that lookup's Jacobian instead of looked up again. The term this leaves out
/// is at most (dv / Vt)^2 / 2 of a current growing as exp(v / Vt), 1.3e-7 at -40 C, which
/// is under a seventh of CURRENT_REL.
pub const BYPASS_VOLTS: f64 = 1e-5;

/// Counts and shares that bound a transient.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Options {
    /// Supply that the step and iteration limits are shares of.
    pub supply:         f64,
    /// Largest move of any node in one step, as a share of the supply.
    pub step_share:     f64,
    pub first_step:     f64,
    pub max_step:       f64,
    /// Newton iterations before a step is halved.
    pub max_iterations: usize,
    /// Halvings of one step before the run stops.
    pub max_halvings:   usize,
    /// Step attempts, accepted or not, before the run stops.
    pub max_steps:      usize,
    /// Solve with the sparse LU at any size.
    pub sparse:         bool,
}

impl Options {
    pub fn new(supply: f64, first_step: f64, max_step: f64, max_steps: usize) -> Options {
        Options {
            supply,
            step_share: 0.02,
            first_step,
            max_step,
            max_iterations: 20,
            max_halvings: 12,
            max_steps,
            sparse: false,
        }
    }
}

/// What a run cost.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Stats {
    pub steps:       usize,
    pub rejected:    usize,
    pub halvings:    usize,
    pub iterations:  usize,
}

/// Watched node voltages at every accepted time point.
#[derive(Debug, Clone, PartialEq)]
pub struct Trace {
    pub nodes:  Vec<usize>,
    pub times:  Vec<f64>,
    /// values[i][k]: node nodes[i] at times[k]
    pub values: Vec<Vec<f64>>,
}

impl Trace {
    fn new(nodes: &[usize]) -> Trace {
        Trace { nodes: nodes.to_vec(), times: Vec::new(), values: vec![Vec::new(); nodes.len()] }
    }

    fn push(&mut self, t: f64, v: &[f64]) {
        self.times.push(t);
        for (i, node) in self.nodes.iter().enumerate() {
            self.values[i].push(v[*node]);
        }
    }

    /// Samples of one watched node.
    pub fn of(&self, node: usize) -> Option<&[f64]> {
        self.nodes.iter().position(|n| *n == node).map(|i| self.values[i].as_slice())
    }
}

// ---------------------------------------------------------------------------
// Evaluation
// ---------------------------------------------------------------------------

/// Node charges and currents at one solution, with the largest branch current.
#[derive(Debug, Clone)]
struct State {
    charge:  Vec<f64>,
    current: Vec<f64>,
    largest: f64,
}

/// Solver for one circuit: the unknowns and the Newton system.
pub struct Solver<'a> {
    pub circuit: &'a Circuit,
    pub options: Options,
    unknowns:    Vec<usize>,
    row:         Vec<Option<usize>>,
    system:      System,
    /// Each device's table at its own shift, which holds for the whole run.
    slices:      Vec<Slice<'a>>,
    /// Each device's terminal voltages at its last lookup, and what the lookup gave
    looked:      Vec<Option<([f64; 4], Terminals)>>,
    lookups:     usize,
    bypasses:    usize,
}

enum Newton {
    Converged { v: Vec<f64>, iterations: usize },
    Failed { node: usize, iterations: usize },
}

impl<'a> Solver<'a> {
    pub fn new(circuit: &'a Circuit, options: Options) -> Solver<'a> {
        let unknowns = circuit.unknowns();
        let mut row = vec![None; circuit.nodes.len()];
        for (k, node) in unknowns.iter().enumerate() {
            row[*node] = Some(k);
        }
        let system = System::new(unknowns.len(), options.sparse);
        let slices = circuit.devices.iter().map(|d| Slice::new(&circuit.tables.tables[d.table], d.shift)).collect();
        let looked = vec![None; circuit.devices.len()];
        Solver { circuit, options, unknowns, row, system, slices, looked, lookups: 0, bypasses: 0 }
    }

    /// Device evaluations so far: looked up, and moved along the last lookup's Jacobian.
    pub fn evaluations(&self) -> (usize, usize) {
        (self.lookups, self.bypasses)
    }

    /// Terminals of device `k` at node voltages `v`, looked up unless the bypass holds.
    pub fn terminals(&mut self, k: usize, v: &[f64]) -> Result<Terminals, Error> {
        let device = &self.circuit.devices[k];
        let volts = device.nodes.map(|node| v[node]);
        if let Some((at, looked)) = &self.looked[k] {
            let dv = std::array::from_fn(|a| volts[a] - at[a]);
            if dv.iter().all(|d: &f64| d.abs() <= BYPASS_VOLTS) {
                self.bypasses += 1;
                count(Count::Bypassed);
                return Ok(looked.moved(dv));
            }
        }
        let t = self.slices[k].terminals(volts).map_err(|e| Error::Table(format!("{}: {e}", device.name)))?;
        self.looked[k] = Some((volts, t));
        self.lookups += 1;
        Ok(t)
    }

    pub fn unknown_count(&self) -> usize {
        self.unknowns.len()
    }

    /// Charges and currents at `v`; with `scale` given, also stamps dQ/dv + scale dI/dv.
    fn evaluate(&mut self, v: &[f64], scale: Option<f64>) -> Result<State, Error> {
        let _timer = span(Part::Evaluate);
        let n = self.circuit.nodes.len();
        let mut state = State { charge: vec![0.0; n], current: vec![0.0; n], largest: 0.0 };
        if scale.is_some() {
            self.system.clear();
        }

        let circuit = self.circuit;
        for (k, device) in circuit.devices.iter().enumerate() {
            let t = self.terminals(k, v)?;
            for a in 0..4 {
                let node = device.nodes[a];
                state.charge[node]  += t.charge[a];
                state.current[node] += t.current[a];
                state.largest = state.largest.max(t.current[a].abs());
                let (Some(scale), Some(r)) = (scale, self.row[node]) else { continue };
                for b in 0..4 {
                    if let Some(c) = self.row[device.nodes[b]] {
                        self.system.add(r, c, t.dcharge[a][b] + scale * t.dcurrent[a][b]);
                    }
                }
            }
        }

        for cap in &self.circuit.capacitors {
            let [a, b] = cap.nodes;
            let q = cap.farads * (v[a] - v[b]);
            state.charge[a] += q;
            state.charge[b] -= q;
            if scale.is_some() {
                self.stamp_pair(a, b, cap.farads);
            }
        }
        for res in &self.circuit.resistors {
            let [a, b] = res.nodes;
            let i = (v[a] - v[b]) / res.ohms;
            state.current[a] += i;
            state.current[b] -= i;
            state.largest = state.largest.max(i.abs());
            if let Some(scale) = scale {
                self.stamp_pair(a, b, scale / res.ohms);
            }
        }
        Ok(state)
    }

    fn stamp_pair(&mut self, a: usize, b: usize, g: f64) {
        let (ra, rb) = (self.row[a], self.row[b]);
        if let Some(r) = ra {
            self.system.add(r, r, g);
            if let Some(c) = rb {
                self.system.add(r, c, -g);
            }
        }
        if let Some(r) = rb {
            self.system.add(r, r, g);
            if let Some(c) = ra {
                self.system.add(r, c, -g);
            }
        }
    }

    /// Newton solve of Q(v) - Q0 + h (theta I(v) + (1 - theta) I0) = 0 at time `t`.
    fn newton(&mut self, t: f64, h: f64, theta: f64, start: &[f64], previous: &State) -> Result<Newton, Error> {
        let mut v = start.to_vec();
        self.circuit.apply_sources(t, &mut v);
        let limit = ITERATION_SHARE * self.options.supply;
        let mut worst = self.unknowns.first().copied().unwrap_or(0);

        for iteration in 1..=self.options.max_iterations {
            let state = self.evaluate(&v, Some(h * theta))?;
            let mut rhs = vec![0.0; self.unknowns.len()];
            let mut residual_ok = true;
            let mut largest_residual = 0.0;
            let tolerance = CURRENT_ABS + CURRENT_REL * state.largest.max(previous.largest);
            for (k, node) in self.unknowns.iter().enumerate() {
                let r = state.charge[*node] - previous.charge[*node]
                    + h * (theta * state.current[*node] + (1.0 - theta) * previous.current[*node]);
                rhs[k] = -r;
                let current = (r / h).abs();
                if current > tolerance {
                    residual_ok = false;
                }
                if current > largest_residual {
                    largest_residual = current;
                    worst = *node;
                }
            }

            let mut delta = self.system.solve(&rhs)?;
            let biggest = delta.iter().fold(0.0_f64, |m, d| m.max(d.abs()));
            if biggest > limit {
                delta.iter_mut().for_each(|d| *d *= limit / biggest);
            }
            let mut update_ok = true;
            for (k, node) in self.unknowns.iter().enumerate() {
                v[*node] += delta[k];
                if delta[k].abs() > VOLTAGE_ABS + VOLTAGE_REL * v[*node].abs() {
                    update_ok = false;
                }
            }
            if residual_ok && update_ok {
                return Ok(Newton::Converged { v, iterations: iteration });
            }
        }
        Ok(Newton::Failed { node: worst, iterations: self.options.max_iterations })
    }

    /// One step from `v` over `h`, halved until Newton converges.
    fn step(&mut self, t: f64, h: f64, theta: f64, v: &[f64], previous: &State, stats: &mut Stats) -> Result<(Vec<f64>, f64), Error> {
        let mut h = h;
        for halving in 0..=self.options.max_halvings {
            match self.newton(t + h, h, theta, v, previous)? {
                Newton::Converged { v, iterations } => {
                    stats.iterations += iterations;
                    return Ok((v, h));
                }
                Newton::Failed { node, iterations } => {
                    stats.iterations += iterations;
                    if halving == self.options.max_halvings {
                        return Err(Error::NoConvergence {
                            time: t + h,
                            node: self.circuit.nodes[node].clone(),
                            halvings: halving,
                        });
                    }
                    stats.halvings += 1;
                    h *= 0.5;
                }
            }
        }
        unreachable!("the loop returns on its last halving")
    }

    /// Largest change of any source over (t, t + h).
    fn source_move(&self, t: f64, h: f64) -> f64 {
        self.circuit.sources.values().fold(0.0_f64, |m, w| m.max((w.value(t + h) - w.value(t)).abs()))
    }

    fn largest_move(&self, from: &[f64], to: &[f64]) -> f64 {
        self.unknowns.iter().fold(0.0_f64, |m, k| m.max((to[*k] - from[*k]).abs()))
    }

    /// Operating point at time `t` from `guess`, by backward-Euler steps that grow until
    /// the circuit no longer moves; a floating node keeps its guess.
    pub fn operating_point(&mut self, t: f64, guess: &[f64]) -> Result<Vec<f64>, Error> {
        let _timer = span(Part::Operating);
        let mut v = guess.to_vec();
        self.circuit.apply_sources(t, &mut v);
        let mut state = self.evaluate(&v, None)?;
        let mut stats = Stats::default();
        let mut h = 1e-12;
        for _ in 0..self.options.max_steps {
            let (next, taken) = self.step(t - h, h, 1.0, &v, &state, &mut stats)?;
            let moved = self.largest_move(&v, &next);
            v = next;
            state = self.evaluate(&v, None)?;
            if taken >= 1e3 && moved < 1e-12 {
                return Ok(v);
            }
            h = (2.0 * taken).min(1e6);
        }
        Err(Error::StepLimit { steps: self.options.max_steps, time: t })
    }

    /// Transient from `start` (every node, sources included) until `stop` or until
    /// `settled` holds, recording the `watch` nodes at every accepted step.
    pub fn transient(
        &mut self,
        start: &[f64],
        stop: f64,
        watch: &[usize],
        mut settled: impl FnMut(f64, &[f64]) -> bool,
    ) -> Result<(Trace, Stats), Error> {
        let options = self.options;
        let breakpoints = self.circuit.breakpoints(stop);
        let mut trace = Trace::new(watch);
        let mut stats = Stats::default();
        let mut t = 0.0;
        let mut v = start.to_vec();
        self.circuit.apply_sources(t, &mut v);
        let mut state = self.evaluate(&v, None)?;
        trace.push(t, &v);

        let mut h = options.first_step;
        let mut euler = true;
        let share = options.step_share * options.supply;
        let mut next_break = 0;

        while t < stop && !settled(t, &v) {
            if stats.steps + stats.rejected >= options.max_steps {
                return Err(Error::StepLimit { steps: options.max_steps, time: t });
            }
            while next_break < breakpoints.len() && breakpoints[next_break] <= t * (1.0 + 1e-12) {
                next_break += 1;
            }
            let target = breakpoints.get(next_break).copied().unwrap_or(stop);
            let mut step = h.min(options.max_step);

            // driven nodes obey the same share per step as the unknowns; their waveforms
            // are straight between breakpoints, so the move over the step is exact
            let source_move = self.source_move(t, step);
            if source_move > share {
                step *= share / source_move;
            }
            let lands = t + step >= target * (1.0 - 1e-12) || target - (t + step) < 1e-3 * step;
            if lands {
                step = target - t;
            }

            let theta = if euler { 1.0 } else { 0.5 };
            let (next, taken) = self.step(t, step, theta, &v, &state, &mut stats)?;
            let moved = self.largest_move(&v, &next);
            if moved > share * (1.0 + 1e-9) && taken > 1e-6 * options.first_step {
                stats.rejected += 1;
                h = taken * (0.9 * share / moved).max(0.1);
                continue;
            }

            let landed = lands && taken == step;
            t = if landed { target } else { t + taken };
            v = next;
            state = self.evaluate(&v, None)?;
            trace.push(t, &v);
            stats.steps += 1;
            euler = landed;
            let growth = if moved > 0.0 { (STEP_SAFETY * share / moved).min(2.0) } else { 2.0 };
            h = taken * growth;
        }
        Ok((trace, stats))
    }
}
