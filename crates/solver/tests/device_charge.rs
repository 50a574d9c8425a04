// ---------------------------------------------------------------------------
// device_charge.rs : charge kept on a floating gate through a transient
// ---------------------------------------------------------------------------

mod support;

use solver::circuit::Device;
use solver::{Circuit, Options, Solver, TableSet, Waveform};

#[test]
fn floating_gate_keeps_its_charge_across_every_step() {
    let table = support::nfet();
    let mut circuit = Circuit::new(TableSet { tables: vec![table.clone()] });
    let input = circuit.node("in");
    let gate = circuit.node("g");
    let drain = circuit.node("d");
    circuit.drive(input, Waveform::Pulse { low: 0.0, high: 0.3, delay: 1e-6, rise: 2e-6, fall: 2e-6, width: 5e-6 }).unwrap();
    circuit.drive(drain, Waveform::Dc(0.3)).unwrap();
    circuit.capacitor(input, gate, 1e-15);
    circuit.devices.push(Device { name: "m1".into(), table: 0, nodes: [drain, gate, solver::GROUND, solver::GROUND], shift: 0.0 });

    let mut solver = Solver::new(&circuit, Options::new(0.3, 1e-9, 1e-6, 10_000));
    let start = [0.0, 0.0, 0.05, 0.3];
    let (trace, stats) = solver.transient(&start, 12e-6, &[input, gate, drain], |_, _| false).unwrap();

    // charge on the floating node: the coupling capacitor's plate and the gate terminal
    let charge = |k: usize| {
        let (vin, vg, vd) = (trace.values[0][k], trace.values[1][k], trace.values[2][k]);
        let gate_charge = table.terminals([vd, vg, 0.0, 0.0], 0.0).unwrap().charge[1];
        1e-15 * (vg - vin) + gate_charge
    };
    let first = charge(0);
    let worst = (0..trace.times.len()).map(|k| (charge(k) - first).abs()).fold(0.0, f64::max);
    let swing = (trace.values[1].iter().cloned().fold(f64::MIN, f64::max) - 0.05) * 1e-15;
    println!("{} steps; largest change of the floating node's charge {worst:e} C against a coupled charge of {swing:e} C", stats.steps);
    assert!(swing > 5e-17, "the gate barely moved");
    assert!(worst < 1e-6 * swing.abs(), "the floating node's charge moved by {worst:e} C");
}
