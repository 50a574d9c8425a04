// ---------------------------------------------------------------------------
// chain.rs : ramp-driven chains of one inverting cell on both engines
// ---------------------------------------------------------------------------

use crate::cell::{Cell, SUPPLY_PORTS};
use crate::engine::KIT_SCALE;
use crate::setup::{num, Setup};
use crate::transient::{rounded, Edge, EdgePair, Stimulus, SETTLE_SHARE};
use solver::measure::value_at;
use solver::{Circuit, Options, Solver, Stats, TableSet};

/// Window doublings before a chain that has not settled is an error.
pub const MAX_DOUBLINGS: usize = 6;

/// A chain of `stages` inverting stages of one single-input cell, driven at node n0 and
/// observed at node n`stages`, with one more stage as the last load.
#[derive(Debug, Clone)]
pub struct Chain {
    pub cell:   Cell,
    pub stages: usize,
}

impl Chain {
    pub fn new(cell: &Cell, stages: usize) -> Result<Chain, String> {
        if cell.inputs.len() != 1 || cell.arcs.len() != 1 || !cell.arcs[0].output_starts_high() {
            return Err(format!("{} is not a single-input inverting cell", cell.name));
        }
        Ok(Chain { cell: cell.clone(), stages })
    }

    /// Nets of stage k (1-based) in subcircuit port order.
    fn nets(&self, k: usize) -> Vec<String> {
        let input = &self.cell.inputs[0];
        self.cell
            .subckt
            .ports
            .iter()
            .map(|port| {
                if let Some((_, net)) = SUPPLY_PORTS.iter().find(|(s, _)| s == port) {
                    net.to_string()
                } else if port == input {
                    format!("n{}", k - 1)
                } else {
                    format!("n{k}")
                }
            })
            .collect()
    }

    pub fn output_net(&self) -> String {
        format!("n{}", self.stages)
    }

    /// Whether the output rises on the rising input edge: after an even number of inversions.
    fn first_rises(&self) -> bool {
        self.stages % 2 == 0
    }

    /// The chain's first window: the corner's window at each stage, summed.
    pub fn window(&self, setup: &Setup, transition: f64) -> f64 {
        let load = 4e-15;
        self.stages as f64 * setup.corner.window(load, setup.ramp(transition))
    }

    /// ngspice deck of one transient of the chain.
    pub fn deck(&self, setup: &Setup, stimulus: &Stimulus) -> Result<String, String> {
        let vdd = setup.corner.vdd;
        let output = self.output_net();
        let half = num(vdd * setup.thresholds.delay);
        let low = num(vdd * setup.thresholds.slew_low);
        let high = num(vdd * setup.thresholds.slew_high);
        let instances: Vec<String> =
            (1..=self.stages + 1).map(|k| format!("x{k} {} {}", self.nets(k).join(" "), self.cell.full)).collect();

        let mut analyses = vec![stimulus.tran()];
        for (edge, input_rises, output_rises) in [(1, true, self.first_rises()), (2, false, !self.first_rises())] {
            let (i, o) = (direction(input_rises), direction(output_rises));
            analyses.push(format!("meas tran c_d{edge} trig v(n0) val={half} {i}=1 targ v({output}) val={half} {o}=1"));
            let (from, to) = if output_rises { (&low, &high) } else { (&high, &low) };
            analyses.push(format!("meas tran c_s{edge} trig v({output}) val={from} {o}=1 targ v({output}) val={to} {o}=1"));
        }
        analyses.extend(crate::transient::level_lines(&output, stimulus, "c"));

        let values = vec![
            ("stages", self.stages.to_string()),
            ("cell", self.cell.name.clone()),
            ("corner", setup.corner.name.clone()),
            ("models", setup.models.display().to_string()),
            ("section", setup.corner.section.clone()),
            ("netlist", setup.netlist.display().to_string()),
            ("temp", format!("{}", setup.corner.temp)),
            ("vdd", format!("{}", setup.corner.vdd)),
            ("sources", format!("vn0 n0 0 pulse({})", stimulus.pulse(vdd))),
            ("instances", instances.join("\n")),
            ("analyses", analyses.join("\n")),
        ];
        spice::fill(&setup.template("chain.sp")?, &values).map_err(|e| e.to_string())
    }

    fn settled(&self, setup: &Setup, y1: f64, y2: f64) -> bool {
        let vdd = setup.corner.vdd;
        let rail = |rises: bool| if rises { vdd } else { 0.0 };
        (y1 - rail(self.first_rises())).abs() <= SETTLE_SHARE * vdd
            && (y2 - rail(!self.first_rises())).abs() <= SETTLE_SHARE * vdd
    }

    fn pair(&self, one: Edge, two: Edge) -> EdgePair {
        if self.first_rises() {
            EdgePair { rise: one, fall: two }
        } else {
            EdgePair { rise: two, fall: one }
        }
    }

    /// Both output edges from ngspice, the window doubled until the output settles.
    pub fn ngspice(&self, setup: &Setup, transition: f64) -> Result<(EdgePair, Stimulus), String> {
        let mut window = self.window(setup, transition);
        for _ in 0..=MAX_DOUBLINGS {
            let stimulus = Stimulus::new(setup, transition, 0.0, window);
            let deck = self.deck(setup, &stimulus)?;
            let tag = format!("chain-{}-{}x{}", setup.corner.name, self.cell.name, self.stages);
            let out = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
            let get = |name: &str| out.get(name).map_err(|e| e.to_string());
            if self.settled(setup, get("c_y1")?, get("c_y2")?) {
                let one = Edge { delay: get("c_d1")?, slew: get("c_s1")? };
                let two = Edge { delay: get("c_d2")?, slew: get("c_s2")? };
                return Ok((self.pair(one, two), stimulus));
            }
            window *= 2.0;
        }
        Err(format!("chain of {} {}: not settled after {MAX_DOUBLINGS} window doublings", self.stages, self.cell.name))
    }

    /// Both output edges from the solver at the stimulus that ngspice settled in.
    pub fn solver(&self, setup: &Setup, tables: &TableSet, stimulus: &Stimulus) -> Result<(EdgePair, Stats), String> {
        let vdd = setup.corner.vdd;
        let mut circuit = Circuit::new(tables.clone());
        for k in 1..=self.stages + 1 {
            let nets = self.nets(k);
            let refs: Vec<&str> = nets.iter().map(String::as_str).collect();
            circuit.place(&self.cell.subckt, &format!("x{k}"), &refs, KIT_SCALE).map_err(|e| e.to_string())?;
        }
        crate::engine::drive_supplies(&mut circuit, vdd)?;
        let input = circuit.find("n0").map_err(|e| e.to_string())?;
        let output = circuit.find(&self.output_net()).map_err(|e| e.to_string())?;
        circuit.drive(input, stimulus.waveform(vdd)).map_err(|e| e.to_string())?;

        let options = Options::new(vdd, stimulus.ramp / 1000.0, stimulus.window / crate::engine::SOLVER_STEPS_PER_WINDOW, setup.corner.solver_steps);
        let mut solver = Solver::new(&circuit, options);
        let start = solver.operating_point(0.0, &vec![0.5 * vdd; circuit.nodes.len()]).map_err(|e| e.to_string())?;
        let final_level = if self.first_rises() { 0.0 } else { vdd };
        let second_end = stimulus.second_edge() + stimulus.ramp;
        let settled = |t: f64, v: &[f64]| t > second_end && (v[output] - final_level).abs() < 0.5 * SETTLE_SHARE * vdd;
        let (trace, stats) = solver.transient(&start, rounded(stimulus.stop()), &[input, output], settled).map_err(|e| e.to_string())?;

        let (times, vin, vout) = (&trace.times, trace.of(input).expect("watched"), trace.of(output).expect("watched"));
        let y1 = value_at(times, vout, rounded(stimulus.second_edge())).ok_or("the chain run ended early")?;
        let y2 = value_at(times, vout, rounded(stimulus.last_reading())).unwrap_or(*vout.last().expect("samples"));
        if !self.settled(setup, y1, y2) {
            return Err(format!("chain on the solver not settled: levels {y1} V and {y2} V"));
        }
        let (one, two) = crate::engine::edges(setup, times, vin, vout, self.first_rises())?;
        Ok((self.pair(one, two), stats))
    }
}

fn direction(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}
