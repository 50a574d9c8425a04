// ---------------------------------------------------------------------------
// engine.rs : one stimulus point on ngspice or on the table-driven solver
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell, SUPPLY_PORTS};
use crate::setup::Setup;
use crate::transient::{input_waveforms, rounded, Edge, EdgePair, Reading, Stimulus, SETTLE_SHARE};
use solver::measure::{crossing, value_at};
use solver::{Circuit, Options, Solver, Stats, TableSet, Waveform};
use std::sync::Arc;

/// Which simulator measures delay and slew.
#[derive(Debug, Clone)]
pub enum Engine {
    Ngspice,
    /// The solver, with the tables of every device size it meets.
    Solver(Arc<TableSet>),
}

/// The solver's largest step is this share of the observation window; the 2% supply
/// rule sets the step wherever a node moves.
pub const SOLVER_STEPS_PER_WINDOW: f64 = 100.0;

/// The kit's cell netlists give sizes in microns under `.option scale=1e-6`.
pub const KIT_SCALE: f64 = 1e-6;

/// A cell with its supplies, inputs and load, ready for the solver.
pub struct CellCircuit {
    pub circuit: Circuit,
    pub input:   usize,
    pub output:  usize,
}

/// The circuit of one arc at one stimulus point: the same sources and load as the decks.
pub fn cell_circuit(setup: &Setup, tables: &TableSet, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> Result<CellCircuit, String> {
    let mut circuit = Circuit::new(tables.clone());
    let nets: Vec<String> = cell.connections().split_whitespace().map(str::to_string).collect();
    let net_refs: Vec<&str> = nets.iter().map(String::as_str).collect();
    circuit.place(&cell.subckt, "x1", &net_refs, KIT_SCALE).map_err(|e| e.to_string())?;

    drive_supplies(&mut circuit, setup.corner.vdd)?;
    for (net, waveform) in input_waveforms(setup, cell, arc, stimulus) {
        let node = circuit.find(&net).map_err(|e| e.to_string())?;
        circuit.drive(node, waveform).map_err(|e| e.to_string())?;
    }
    let input = circuit.find(&arc.pin).map_err(|e| e.to_string())?;
    let output = circuit.find(&arc.output).map_err(|e| e.to_string())?;
    circuit.capacitor(output, solver::GROUND, rounded(stimulus.load));
    Ok(CellCircuit { circuit, input, output })
}

/// The supply nets at their levels: vpwr at the supply, vgnd at 0 V.
pub fn drive_supplies(circuit: &mut Circuit, vdd: f64) -> Result<(), String> {
    for (_, net) in SUPPLY_PORTS {
        let node = circuit.node(net);
        if !circuit.sources.contains_key(&node) {
            let level = if net == "vpwr" { rounded(vdd) } else { 0.0 };
            circuit.drive(node, Waveform::Dc(level)).map_err(|e| e.to_string())?;
        }
    }
    Ok(())
}

/// Delay and slew of the first edge (rising input) and second edge (falling input), as
/// the decks' meas lines find them: the first crossing of each threshold in its direction.
pub fn edges(setup: &Setup, times: &[f64], vin: &[f64], vout: &[f64], first_rises: bool) -> Result<(Edge, Edge), String> {
    let vdd = setup.corner.vdd;
    let half = vdd * setup.thresholds.delay;
    let (low, high) = (vdd * setup.thresholds.slew_low, vdd * setup.thresholds.slew_high);
    let edge = |input_rises: bool, output_rises: bool| -> Result<Edge, String> {
        let missing = |what: &str| format!("no {what} crossing of the {} edge", if input_rises { "first" } else { "second" });
        let trig = crossing(times, vin, half, input_rises, 1).ok_or_else(|| missing("input"))?;
        let targ = crossing(times, vout, half, output_rises, 1).ok_or_else(|| missing("output"))?;
        let (from, to) = if output_rises { (low, high) } else { (high, low) };
        let start = crossing(times, vout, from, output_rises, 1).ok_or_else(|| missing("slew start"))?;
        let end = crossing(times, vout, to, output_rises, 1).ok_or_else(|| missing("slew end"))?;
        Ok(Edge { delay: targ - trig, slew: end - start })
    };
    Ok((edge(true, first_rises)?, edge(false, !first_rises)?))
}

/// Delay, slew and settling of both output edges from the solver, measured as the
/// decks' meas lines measure them.
pub fn solve(setup: &Setup, tables: &TableSet, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> Result<(Reading, Stats), String> {
    let built = cell_circuit(setup, tables, cell, arc, stimulus)?;
    let (input, output) = (built.input, built.output);
    let circuit = &built.circuit;
    let vdd = setup.corner.vdd;
    let stop = rounded(stimulus.stop());
    let options = Options::new(vdd, stimulus.ramp / 1000.0, stimulus.window / SOLVER_STEPS_PER_WINDOW, setup.corner.solver_steps);
    let mut solver = Solver::new(circuit, options);

    let guess = vec![0.5 * vdd; circuit.nodes.len()];
    let start = solver.operating_point(0.0, &guess).map_err(|e| format!("{} {}: {e}", cell.name, arc.label()))?;

    // stop once the second edge has ended and the output sits close to its final rail
    let first_rises = !arc.output_starts_high();
    let final_level = if first_rises { 0.0 } else { vdd };
    let second_end = stimulus.second_edge() + stimulus.ramp;
    let settled = |t: f64, v: &[f64]| t > second_end && (v[output] - final_level).abs() < 0.5 * SETTLE_SHARE * vdd;
    let (trace, stats) = solver
        .transient(&start, stop, &[input, output], settled)
        .map_err(|e| format!("{} {} at {:e} s, {:e} F: {e}", cell.name, arc.label(), stimulus.transition, stimulus.load))?;

    let times = &trace.times;
    let vin = trace.of(input).expect("watched");
    let vout = trace.of(output).expect("watched");

    // settling, read where the decks read it
    let tol = SETTLE_SHARE * vdd;
    let rail = |rises: bool| if rises { vdd } else { 0.0 };
    let y1 = value_at(times, vout, rounded(stimulus.second_edge())).ok_or("the run ended before the second edge")?;
    if (y1 - rail(first_rises)).abs() > tol {
        return Ok((Reading::Unsettled { edge: 1, level: y1 }, stats));
    }
    let y2 = value_at(times, vout, rounded(stimulus.last_reading())).unwrap_or(*vout.last().expect("samples"));
    if (y2 - rail(!first_rises)).abs() > tol {
        return Ok((Reading::Unsettled { edge: 2, level: y2 }, stats));
    }

    let (one, two) = edges(setup, times, vin, vout, first_rises).map_err(|e| format!("{} {}: {e}", cell.name, arc.label()))?;
    let pair = if first_rises { EdgePair { rise: one, fall: two } } else { EdgePair { rise: two, fall: one } };
    Ok((Reading::Done(pair), stats))
}
