// ---------------------------------------------------------------------------
// engine.rs : one stimulus point on ngspice or on the table-driven solver
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell, SUPPLY_PORTS};
use crate::setup::Setup;
use crate::transient::{input_waveforms, rounded, vector_waveforms, Edge, EdgePair, Reading, Stimulus, SETTLE_SHARE};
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

/// A solver value must lie within this share of ngspice's, or within the floor.
pub const PAIR_BOUND: f64 = 0.05;
pub const PAIR_FLOOR: f64 = 2e-12;

/// Difference of `found` from `wanted` as a share of the allowed difference, `bound` of
/// `wanted` or `floor`, whichever is larger: above 1 misses.
pub fn bound_share(found: f64, wanted: f64, bound: f64, floor: f64) -> f64 {
    (found - wanted).abs() / (bound * wanted.abs()).max(floor)
}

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
    driven_circuit(setup, tables, cell, arc, stimulus.load, input_waveforms(setup, cell, arc, stimulus))
}

/// The cell with its supplies, the given input waveforms and a load on the arc's output.
fn driven_circuit(
    setup: &Setup,
    tables: &TableSet,
    cell: &Cell,
    arc: &ArcSpec,
    load: f64,
    waveforms: Vec<(String, Waveform)>,
) -> Result<CellCircuit, String> {
    let mut circuit = Circuit::new(tables.clone());
    let nets: Vec<String> = cell.connections().split_whitespace().map(str::to_string).collect();
    let net_refs: Vec<&str> = nets.iter().map(String::as_str).collect();
    circuit.place(&cell.subckt, "x1", &net_refs, KIT_SCALE).map_err(|e| e.to_string())?;

    drive_supplies(&mut circuit, setup.corner.vdd)?;
    for (net, waveform) in waveforms {
        let node = circuit.find(&net).map_err(|e| e.to_string())?;
        circuit.drive(node, waveform).map_err(|e| e.to_string())?;
    }
    let input = circuit.find(&arc.pin).map_err(|e| e.to_string())?;
    let output = circuit.find(&arc.output).map_err(|e| e.to_string())?;
    circuit.capacitor(output, solver::GROUND, rounded(load));
    Ok(CellCircuit { circuit, input, output })
}

/// Moves each device's delvto by `shifts`, in the order the circuit placed its devices; none
/// given leaves every device at its table's own threshold.
pub fn apply_shifts(name: &str, circuit: &mut Circuit, shifts: &[f64]) -> Result<(), String> {
    if shifts.is_empty() {
        return Ok(());
    }
    if shifts.len() != circuit.devices.len() {
        return Err(format!("{name}: {} shifts for {} devices", shifts.len(), circuit.devices.len()));
    }
    for (device, shift) in circuit.devices.iter_mut().zip(shifts) {
        device.shift = *shift;
    }
    Ok(())
}

/// The DC output of an arc's cell at its two input vectors (related input low, then high,
/// the side inputs at the arc's state), each device's delvto moved by `shifts`: the
/// operating points that the sample decks run in ngspice.
pub fn vector_levels(setup: &Setup, tables: &TableSet, cell: &Cell, arc: &ArcSpec, shifts: &[f64]) -> Result<[f64; 2], String> {
    let vdd = setup.corner.vdd;
    let mut levels = [0.0; 2];
    for (level, pin_high) in levels.iter_mut().zip([false, true]) {
        let mut built = driven_circuit(setup, tables, cell, arc, 0.0, vector_waveforms(setup, cell, arc, pin_high))?;
        apply_shifts(&cell.name, &mut built.circuit, shifts)?;
        let options = Options::new(vdd, 1e-9, 1e-6, setup.corner.solver_steps);
        let mut solver = Solver::new(&built.circuit, options);
        let guess = vec![0.5 * vdd; built.circuit.nodes.len()];
        let point = solver
            .operating_point(0.0, &guess)
            .map_err(|e| format!("{} {} operating point with {} {}: {e}", cell.name, arc.label(), arc.pin, pin_high as u8))?;
        *level = point[built.output];
    }
    Ok(levels)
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

/// Delay and slew of one output edge, as the decks' meas lines find it: the first crossing
/// of each threshold in its direction; None where a crossing is missing.
pub fn edge(setup: &Setup, times: &[f64], vin: &[f64], vout: &[f64], input_rises: bool, output_rises: bool) -> Option<Edge> {
    let vdd = setup.corner.vdd;
    let half = vdd * setup.thresholds.delay;
    let (low, high) = (vdd * setup.thresholds.slew_low, vdd * setup.thresholds.slew_high);
    let trig = crossing(times, vin, half, input_rises, 1)?;
    let targ = crossing(times, vout, half, output_rises, 1)?;
    let (from, to) = if output_rises { (low, high) } else { (high, low) };
    let start = crossing(times, vout, from, output_rises, 1)?;
    let end = crossing(times, vout, to, output_rises, 1)?;
    Some(Edge { delay: targ - trig, slew: end - start })
}

/// Delay and slew of the first edge (rising input) and second edge (falling input); a
/// missing crossing is an error.
pub fn edges(setup: &Setup, times: &[f64], vin: &[f64], vout: &[f64], first_rises: bool) -> Result<(Edge, Edge), String> {
    let one = edge(setup, times, vin, vout, true, first_rises).ok_or("a crossing of the first edge is missing")?;
    let two = edge(setup, times, vin, vout, false, !first_rises).ok_or("a crossing of the second edge is missing")?;
    Ok((one, two))
}

/// Delay, slew and settling of both output edges from the solver, measured as the
/// decks' meas lines measure them.
pub fn solve(setup: &Setup, tables: &TableSet, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> Result<(Reading, Stats), String> {
    solve_shifted(setup, tables, cell, arc, stimulus, &[])
}

/// One transient of an arc on the solver, each device's delvto moved by `shifts` (in the
/// order of the cell's devices; none given leaves every device at its table's own
/// threshold): the times with the input and output voltages.
pub struct ArcTrace {
    pub times:  Vec<f64>,
    pub input:  Vec<f64>,
    pub output: Vec<f64>,
    pub stats:  Stats,
}

pub fn run_arc(setup: &Setup, tables: &TableSet, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus, shifts: &[f64]) -> Result<ArcTrace, String> {
    let _timer = devtab::profile::span(devtab::profile::Part::Run);
    let mut built = cell_circuit(setup, tables, cell, arc, stimulus)?;
    apply_shifts(&cell.name, &mut built.circuit, shifts)?;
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
    Ok(ArcTrace {
        input: trace.of(input).expect("watched").to_vec(),
        output: trace.of(output).expect("watched").to_vec(),
        times: trace.times,
        stats,
    })
}

/// As `solve`, with each device's delvto moved by `shifts`.
pub fn solve_shifted(
    setup: &Setup,
    tables: &TableSet,
    cell: &Cell,
    arc: &ArcSpec,
    stimulus: &Stimulus,
    shifts: &[f64],
) -> Result<(Reading, Stats), String> {
    let _timer = devtab::profile::span(devtab::profile::Part::Sample);
    let run = run_arc(setup, tables, cell, arc, stimulus, shifts)?;
    let (times, vin, vout, stats) = (&run.times, &run.input, &run.output, run.stats);
    let vdd = setup.corner.vdd;
    let first_rises = !arc.output_starts_high();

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
