// ---------------------------------------------------------------------------
// chain.rs : chains of kit cells on both engines
// ---------------------------------------------------------------------------

use crate::cell::{Cell, SUPPLY_PORTS};
use crate::config::{ChainConfig, Config};
use crate::draws::{DrawNetlist, RecordedDraws};
use crate::engine::{apply_shifts, drive_supplies, edge, KIT_SCALE, SOLVER_STEPS_PER_WINDOW};
use crate::montecarlo::{
    check_delvto_of, delvto_vector, output_sample, read_output, seed_list_text, ArcSample, Draws, Levels, Sample,
    ANALYSES_PER_ARC,
};
use crate::nominal::MAX_DOUBLINGS;
use crate::setup::Setup;
use crate::transient::{output_measure_lines, rounded, Stimulus, SETTLE_SHARE};
use rayon::prelude::*;
use solver::measure::value_at;
use solver::{Circuit, Options, Solver, Stats, TableSet, Waveform};
use std::collections::BTreeMap;

/// Net of the chain's input.
pub const INPUT_NET: &str = "n0";

/// Load of each stage in the chain's first window, per stage.
const WINDOW_LOAD: f64 = 4e-15;

/// Device delvto values printed on one ngspice line.
const PRINTS_PER_LINE: usize = 16;

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

/// Each stage output's sample, the levels where its windows end, and the run's cost.
pub type SolverReading = (Vec<ArcSample>, Vec<[f64; 2]>, Stats);

/// One placed cell: its instance name, its cell and the net on each subcircuit port.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub name: String,
    pub cell: usize,
    pub nets: Vec<String>,
}

/// A chain driven at net n0. Stage k (1-based) drives net n`k`; `first_rises[k - 1]` holds
/// where that output rises on the chain's rising input.
#[derive(Debug, Clone)]
pub struct Chain {
    pub name:        String,
    pub cells:       Vec<Cell>,
    pub placed:      Vec<Placed>,
    pub outputs:     Vec<String>,
    pub first_rises: Vec<bool>,
}

impl Chain {
    /// The chain of a configuration entry, its cells read from the kit netlist text.
    pub fn from_config(config: &Config, spec: &ChainConfig, netlist_text: &str) -> Result<Chain, String> {
        let cell_of = |name: &str| Cell::new(config, &crate::config::CellConfig { name: name.to_string() }, netlist_text);
        let mut cells = vec![cell_of(&spec.cell)?];
        for load in spec.loads.values() {
            if !cells.iter().any(|c| c.name == *load) {
                cells.push(cell_of(load)?);
            }
        }
        Chain::build(spec, cells)
    }

    /// A chain of `stages` stages of a single-input cell.
    pub fn of_cell(cell: &Cell, stages: usize) -> Result<Chain, String> {
        if cell.inputs.len() != 1 || cell.outputs.len() != 1 {
            return Err(format!("{} is not a cell of one input and one output", cell.name));
        }
        let spec = ChainConfig {
            name:   format!("{}x{stages}", cell.name),
            cell:   cell.name.clone(),
            pin:    cell.inputs[0].clone(),
            output: cell.outputs[0].name.clone(),
            stages,
            side:   BTreeMap::new(),
            loads:  BTreeMap::new(),
        };
        Chain::build(&spec, vec![cell.clone()])
    }

    /// Places the stages, the side loads and the last load stage; `cells[0]` is the chained
    /// cell and the rest are load cells.
    pub fn build(spec: &ChainConfig, cells: Vec<Cell>) -> Result<Chain, String> {
        let cell = cells.first().ok_or("a chain needs its cell")?;
        if spec.stages == 0 {
            return Err(format!("chain {} has no stage", spec.name));
        }
        if !cell.inputs.contains(&spec.pin) {
            return Err(format!("chain {}: {} has no input {}", spec.name, cell.name, spec.pin));
        }
        let function = &cell.output(&spec.output)?.function;
        let mut values: BTreeMap<String, bool> = BTreeMap::new();
        for input in cell.inputs.iter().filter(|p| **p != spec.pin) {
            let level = spec.side.get(input).ok_or(format!("chain {}: side input {input} of {} has no level", spec.name, cell.name))?;
            values.insert(input.clone(), *level);
        }
        if let Some(unknown) = spec.side.keys().find(|p| !cell.inputs.contains(p) || **p == spec.pin) {
            return Err(format!("chain {}: {unknown} is not a side input of {}", spec.name, cell.name));
        }
        values.insert(spec.pin.clone(), false);
        let low = function.eval(&values)?;
        values.insert(spec.pin.clone(), true);
        let high = function.eval(&values)?;
        if low == high {
            return Err(format!("chain {}: the side levels do not sensitise {} to {}", spec.name, spec.output, spec.pin));
        }

        if spec.loads.len() > 1 {
            return Err(format!("chain {}: each stage loads one other output at most", spec.name));
        }

        // stage k drives n`k`; the other outputs get nets of their own and their loads
        let mut placed = Vec::new();
        for k in 1..=spec.stages + 1 {
            let mut nets = Vec::new();
            for port in &cell.subckt.ports {
                let net = if let Some((_, supply)) = SUPPLY_PORTS.iter().find(|(s, _)| s == port) {
                    supply.to_string()
                } else if *port == spec.pin {
                    format!("n{}", k - 1)
                } else if *port == spec.output {
                    format!("n{k}")
                } else if let Some(level) = spec.side.get(port) {
                    (if *level { "vpwr" } else { "vgnd" }).to_string()
                } else {
                    format!("x{k}_{}", port.to_ascii_lowercase())
                };
                nets.push(net);
            }
            placed.push(Placed { name: format!("x{k}"), cell: 0, nets });
        }
        for k in 1..=spec.stages {
            for (port, load) in &spec.loads {
                cell.output(port)?;
                let index = cells.iter().position(|c| c.name == *load).ok_or(format!("chain {}: no load cell {load}", spec.name))?;
                let load_cell = &cells[index];
                if load_cell.inputs.len() != 1 {
                    return Err(format!("chain {}: load cell {load} has more than one input", spec.name));
                }
                let driven = format!("x{k}_{}", port.to_ascii_lowercase());
                let nets = load_cell
                    .subckt
                    .ports
                    .iter()
                    .map(|p| match SUPPLY_PORTS.iter().find(|(s, _)| s == p) {
                        Some((_, supply)) => supply.to_string(),
                        None if *p == load_cell.inputs[0] => driven.clone(),
                        None => format!("xl{k}_{}", p.to_ascii_lowercase()),
                    })
                    .collect();
                placed.push(Placed { name: format!("xl{k}"), cell: index, nets });
            }
        }

        let outputs = (1..=spec.stages).map(|k| format!("n{k}")).collect();
        let first_rises = (1..=spec.stages).map(|k| if high { true } else { k % 2 == 0 }).collect();
        Ok(Chain { name: spec.name.clone(), cells, placed, outputs, first_rises })
    }

    pub fn stages(&self) -> usize {
        self.outputs.len()
    }

    /// Netlist lines of every instance.
    pub fn instance_lines(&self) -> String {
        let lines: Vec<String> = self.placed.iter().map(|p| format!("{} {} {}", p.name, p.nets.join(" "), self.cells[p.cell].full)).collect();
        lines.join("\n")
    }

    /// ngspice path of every device, instance by instance in placement order.
    pub fn paths(&self) -> Vec<String> {
        self.placed
            .iter()
            .flat_map(|p| self.cells[p.cell].subckt.devices.iter().map(move |d| d.instance_path(&p.name)))
            .collect()
    }

    /// The chain as its draw deck holds it.
    pub fn draw_netlist(&self) -> DrawNetlist {
        DrawNetlist {
            name:      self.name.clone(),
            instances: self.instance_lines(),
            sources:   format!("v{INPUT_NET} {INPUT_NET} 0 0"),
            paths:     self.paths(),
        }
    }

    /// The chain's first window: the corner's window at each stage, summed.
    pub fn window(&self, setup: &Setup, transition: f64) -> f64 {
        self.stages() as f64 * setup.corner.window(WINDOW_LOAD, setup.ramp(transition))
    }

    // -----------------------------------------------------------------------
    // ngspice
    // -----------------------------------------------------------------------

    /// One deck of samples, or of the nominal section: per sample an operating point with the
    /// input low and one with it high, then the transient, each followed by every device's
    /// delvto.
    pub fn sample_deck(&self, setup: &Setup, stimulus: &Stimulus, section: &str, draws: &Draws) -> Result<String, String> {
        let vdd = setup.corner.vdd;
        let paths = self.paths();
        let prints: Vec<String> = paths
            .chunks(PRINTS_PER_LINE)
            .map(|chunk| format!("print {}", chunk.iter().map(|p| delvto_vector(p)).collect::<Vec<_>>().join(" ")))
            .collect();
        let mut analyses = Vec::new();
        for seed in draws.seeds() {
            if let Draws::Batch(_) = draws {
                analyses.push(format!("setseed {seed}"));
                analyses.push("reset".to_string());
            }
            for (vector, level) in [(0, 0.0), (1, vdd)] {
                analyses.push(format!("alter @v{INPUT_NET}[pulse] = [ {} ]", stimulus.level(level)));
                analyses.push("op".to_string());
                for (k, net) in self.outputs.iter().enumerate() {
                    let name = format!("{}_v{vector}", prefix(seed, k));
                    analyses.push(format!("let {name} = v({net})"));
                    analyses.push(format!("print {name}"));
                }
                analyses.extend(prints.iter().cloned());
                analyses.push("destroy all".to_string());
            }
            analyses.push(format!("alter @v{INPUT_NET}[pulse] = [ {} ]", stimulus.pulse(vdd)));
            analyses.push(stimulus.tran());
            for (k, net) in self.outputs.iter().enumerate() {
                analyses.extend(output_measure_lines(setup, INPUT_NET, net, self.first_rises[k], stimulus, &prefix(seed, k)));
            }
            analyses.extend(prints.iter().cloned());
            analyses.push("destroy all".to_string());
        }
        let seed_text = match draws {
            Draws::Typical => "nominal".to_string(),
            Draws::Batch(seeds) => title_seeds(seeds),
            Draws::Standalone(_) => return Err("chain decks draw their samples in batches".to_string()),
        };
        let mut values = vec![("chain", self.name.clone()), ("draws", seed_text)];
        values.extend(setup.corner_values(section));
        values.extend([
            ("sources", format!("v{INPUT_NET} {INPUT_NET} 0 pulse({})", stimulus.pulse(vdd))),
            ("instances", self.instance_lines()),
            ("analyses", analyses.join("\n")),
        ]);
        spice::fill(&setup.template("chain.sp")?, &values).map_err(|e| e.to_string())
    }

    /// Every sample of a finished deck, each stage output read as an arc's output is read.
    pub fn read_samples(&self, setup: &Setup, stimulus: &Stimulus, section: &str, draws: &Draws, out: &ngspice::Output) -> Result<Vec<Sample>, String> {
        let levels = Levels::of(setup);
        let paths = self.paths();
        draws
            .seeds()
            .iter()
            .enumerate()
            .map(|(index, &seed)| {
                let delvto = check_delvto_of(&paths, out, ANALYSES_PER_ARC, index)?;
                let arcs = (0..self.stages())
                    .map(|k| read_output(self.first_rises[k], out, &prefix(seed, k), stimulus.window, &levels))
                    .collect::<Result<Vec<_>, _>>()?;
                Ok(Sample { section: section.to_string(), seed, arcs, delvto })
            })
            .collect()
    }

    /// Runs one deck and reads it.
    pub fn run_deck(&self, setup: &Setup, stimulus: &Stimulus, section: &str, draws: &Draws) -> Result<Vec<Sample>, String> {
        let deck = self.sample_deck(setup, stimulus, section, draws)?;
        let seeds = draws.seeds();
        let tag = format!("chain-{}-{}-{section}-{}-{}", setup.corner.name, self.name, seeds[0], seeds[seeds.len() - 1]);
        let out = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
        self.read_samples(setup, stimulus, section, draws, &out)
    }

    /// The nominal section's transient at `transition`, the window doubled from the chain's
    /// first one until every stage output has settled within SETTLE_SHARE of its rails.
    pub fn typical(&self, setup: &Setup, transition: f64) -> Result<(Sample, Stimulus), String> {
        let mut window = self.window(setup, transition);
        for _ in 0..=MAX_DOUBLINGS {
            let stimulus = Stimulus::new(setup, transition, 0.0, window);
            let deck = self.sample_deck(setup, &stimulus, &setup.corner.section, &Draws::Typical)?;
            let tag = format!("chain-{}-{}-{}", setup.corner.name, self.name, setup.corner.section);
            let out = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
            let ends = (0..self.stages())
                .map(|k| -> Result<[f64; 2], String> {
                    let get = |end: &str| out.get(&format!("{}_{end}", prefix(0, k))).map_err(|e| e.to_string());
                    Ok([get("y1")?, get("y2")?])
                })
                .collect::<Result<Vec<_>, _>>()?;
            if self.settled(setup, &ends) {
                let sample = self.read_samples(setup, &stimulus, &setup.corner.section, &Draws::Typical, &out)?.remove(0);
                return Ok((sample, stimulus));
            }
            window *= 2.0;
        }
        Err(format!("chain {}: not settled after {MAX_DOUBLINGS} window doublings", self.name))
    }

    /// Whether every output lies within SETTLE_SHARE of its rail where each edge's window ends.
    fn settled(&self, setup: &Setup, ends: &[[f64; 2]]) -> bool {
        let vdd = setup.corner.vdd;
        let rail = |rises: bool| if rises { vdd } else { 0.0 };
        ends.iter().zip(&self.first_rises).all(|(y, &rises)| {
            (y[0] - rail(rises)).abs() <= SETTLE_SHARE * vdd && (y[1] - rail(!rises)).abs() <= SETTLE_SHARE * vdd
        })
    }

    /// Every seed in batches, one per parallel job; then the samples in which a stage output
    /// was slow, again with the window doubled, up to MAX_DOUBLINGS times. A failed sample is
    /// never run again.
    pub fn run_samples(&self, setup: &Setup, stimulus: &Stimulus, seeds: &[u64]) -> Result<Vec<Sample>, String> {
        let section = &setup.corner.mismatch;
        let batch = seeds.len().div_ceil(rayon::current_num_threads().max(1)).max(1);
        let batches: Vec<Vec<u64>> = seeds.chunks(batch).map(|c| c.to_vec()).collect();
        let done: Vec<Result<Vec<Sample>, String>> =
            batches.into_par_iter().map(|b| self.run_deck(setup, stimulus, section, &Draws::Batch(b))).collect();
        let mut samples: Vec<Sample> = done.into_iter().collect::<Result<Vec<_>, _>>()?.into_iter().flatten().collect();

        for _ in 0..MAX_DOUBLINGS {
            let slow: Vec<&Sample> = samples.iter().filter(|s| s.arcs.iter().any(ArcSample::slow)).collect();
            let mut by_window: BTreeMap<u64, Vec<u64>> = BTreeMap::new();
            for sample in slow {
                by_window.entry(sample.arcs[0].window.to_bits()).or_default().push(sample.seed);
            }
            if by_window.is_empty() {
                break;
            }
            let rerun: Vec<Result<Vec<Sample>, String>> = by_window
                .into_par_iter()
                .map(|(bits, seeds)| {
                    let wider = stimulus.widened(2.0 * f64::from_bits(bits) / stimulus.window);
                    self.run_deck(setup, &wider, section, &Draws::Batch(seeds))
                })
                .collect();
            for again in rerun {
                for sample in again? {
                    let target = samples.iter_mut().find(|s| s.seed == sample.seed).expect("seed");
                    if target.delvto != sample.delvto {
                        return Err(format!("chain {} seed {}: the rerun drew other delvto values", self.name, sample.seed));
                    }
                    *target = sample;
                }
            }
        }
        Ok(samples)
    }

    // -----------------------------------------------------------------------
    // Solver
    // -----------------------------------------------------------------------

    /// The chain on the solver with its input driven by `input`, each device's delvto moved
    /// by `shifts` (none leaves every device at its table's threshold): the circuit, the input
    /// node and every stage output's node.
    pub fn circuit(&self, setup: &Setup, tables: &TableSet, input: Waveform, shifts: &[f64]) -> Result<(Circuit, usize, Vec<usize>), String> {
        let mut circuit = Circuit::new(tables.clone());
        for placed in &self.placed {
            let nets: Vec<&str> = placed.nets.iter().map(String::as_str).collect();
            circuit.place(&self.cells[placed.cell].subckt, &placed.name, &nets, KIT_SCALE).map_err(|e| e.to_string())?;
        }
        drive_supplies(&mut circuit, setup.corner.vdd)?;
        let node = circuit.find(INPUT_NET).map_err(|e| e.to_string())?;
        circuit.drive(node, input).map_err(|e| e.to_string())?;
        let outputs = self.outputs.iter().map(|net| circuit.find(net).map_err(|e| e.to_string())).collect::<Result<Vec<_>, _>>()?;
        apply_shifts(&self.name, &mut circuit, shifts)?;
        Ok((circuit, node, outputs))
    }

    /// The operating point of the chain with its input at `level`.
    fn operating_point(&self, setup: &Setup, tables: &TableSet, level: f64, shifts: &[f64]) -> Result<Vec<f64>, String> {
        let vdd = setup.corner.vdd;
        let (circuit, _, outputs) = self.circuit(setup, tables, Waveform::Dc(level), shifts)?;
        let mut solver = Solver::new(&circuit, Options::new(vdd, 1e-9, 1e-6, setup.corner.solver_steps));
        let point = solver
            .operating_point(0.0, &vec![0.5 * vdd; circuit.nodes.len()])
            .map_err(|e| format!("chain {} operating point with the input at {level} V: {e}", self.name))?;
        Ok(outputs.iter().map(|&n| point[n]).collect())
    }

    /// One sample on the solver at `stimulus`: the operating point with the input low (where
    /// the transient starts) and with it high, and the transient, every stage output read as
    /// the ngspice decks read it, with the levels where its windows end.
    pub fn solver_sample(&self, setup: &Setup, tables: &TableSet, stimulus: &Stimulus, shifts: &[f64]) -> Result<SolverReading, String> {
        let vdd = setup.corner.vdd;
        let high = self.operating_point(setup, tables, rounded(vdd), shifts)?;
        let (circuit, input, outputs) = self.circuit(setup, tables, stimulus.waveform(vdd), shifts)?;
        let options = Options::new(vdd, stimulus.ramp / 1000.0, stimulus.window / SOLVER_STEPS_PER_WINDOW, setup.corner.solver_steps);
        let mut solver = Solver::new(&circuit, options);
        let start = solver.operating_point(0.0, &vec![0.5 * vdd; circuit.nodes.len()]).map_err(|e| format!("chain {}: {e}", self.name))?;
        let low: Vec<f64> = outputs.iter().map(|&n| start[n]).collect();

        // stop once the second edge has ended and every output sits close to its first rail
        let second_end = stimulus.second_edge() + stimulus.ramp;
        let finals: Vec<f64> = self.first_rises.iter().map(|&rises| if rises { 0.0 } else { vdd }).collect();
        let settled = |t: f64, v: &[f64]| t > second_end && outputs.iter().zip(&finals).all(|(&n, f)| (v[n] - f).abs() < 0.5 * SETTLE_SHARE * vdd);
        let mut watch = vec![input];
        watch.extend(&outputs);
        let (trace, stats) = solver
            .transient(&start, rounded(stimulus.stop()), &watch, settled)
            .map_err(|e| format!("chain {} at {:e} s: {e}", self.name, stimulus.transition))?;

        let (times, vin) = (&trace.times, trace.of(input).expect("watched"));
        let levels = Levels::of(setup);
        let mut arcs = Vec::new();
        let mut ends = Vec::new();
        for (k, &node) in outputs.iter().enumerate() {
            let vout = trace.of(node).expect("watched");
            let last = *vout.last().expect("samples");
            let y = [
                value_at(times, vout, rounded(stimulus.second_edge())).unwrap_or(last),
                value_at(times, vout, rounded(stimulus.last_reading())).unwrap_or(last),
            ];
            let rises = self.first_rises[k];
            let measured = [edge(setup, times, vin, vout, true, rises), edge(setup, times, vin, vout, false, !rises)];
            let arc = output_sample(rises, measured, y, [low[k], high[k]], stimulus.window, &levels)
                .map_err(|e| format!("chain {} output {}: {e}", self.name, self.outputs[k]))?;
            arcs.push(arc);
            ends.push(y);
        }
        Ok((arcs, ends, stats))
    }

    /// One seed on the solver from its recorded draw, the window doubled from `stimulus`'s
    /// while a stage output is slow, up to MAX_DOUBLINGS times.
    pub fn solver_seed(&self, setup: &Setup, tables: &TableSet, stimulus: &Stimulus, draws: &RecordedDraws, seed: u64) -> Result<Sample, String> {
        let shifts = draws.shifts_of(&self.paths(), seed)?;
        let mut stimulus = *stimulus;
        for doubling in 0..=MAX_DOUBLINGS {
            let (arcs, _, _) = self.solver_sample(setup, tables, &stimulus, &shifts)?;
            if doubling == MAX_DOUBLINGS || !arcs.iter().any(ArcSample::slow) {
                return Ok(Sample { section: draws.section.clone(), seed, arcs, delvto: BTreeMap::new() });
            }
            stimulus = stimulus.widened(2.0);
        }
        unreachable!("the loop returns at its last doubling")
    }

    /// The nominal transient on the solver at the stimulus that ngspice settled in; an output
    /// that has not settled within SETTLE_SHARE of its rails is an error.
    pub fn solver_typical(&self, setup: &Setup, tables: &TableSet, stimulus: &Stimulus) -> Result<(Vec<ArcSample>, Stats), String> {
        let (arcs, ends, stats) = self.solver_sample(setup, tables, stimulus, &[])?;
        if !self.settled(setup, &ends) {
            return Err(format!("chain {} on the solver not settled: levels {ends:?} V", self.name));
        }
        Ok((arcs, stats))
    }
}

/// A seed list short enough for a deck's title line, which ngspice breaks when it is long.
fn title_seeds(seeds: &[u64]) -> String {
    let text = seed_list_text(seeds);
    match (seeds.first(), seeds.last()) {
        (Some(first), Some(last)) if text.len() > 40 => format!("{} seeds from {first} to {last}", seeds.len()),
        _ => format!("seeds {text}"),
    }
}

/// Measurement prefix of stage output k in sample `seed` (0 for the nominal section).
pub fn prefix(seed: u64, k: usize) -> String {
    format!("s{seed}_o{}", k + 1)
}
