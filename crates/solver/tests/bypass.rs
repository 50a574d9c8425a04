// ---------------------------------------------------------------------------
// bypass.rs : device evaluations moved along the last Jacobian
// ---------------------------------------------------------------------------

mod support;

use solver::circuit::Device;
use solver::transient::BYPASS_VOLTS;
use solver::{Circuit, Options, Solver, TableSet};

/// Largest difference of two terminal sets, relative to the largest current and charge.
fn worst(found: &devtab::Terminals, wanted: &devtab::Terminals) -> f64 {
    let current = wanted.current.iter().fold(0.0_f64, |m, x| m.max(x.abs()));
    let charge = wanted.charge.iter().fold(0.0_f64, |m, x| m.max(x.abs()));
    let currents = found.current.iter().zip(&wanted.current).map(|(a, b)| (a - b).abs() / current);
    let charges = found.charge.iter().zip(&wanted.charge).map(|(a, b)| (a - b).abs() / charge);
    currents.chain(charges).fold(0.0, f64::max)
}

#[test]
fn a_device_within_the_bypass_is_moved_and_one_just_past_it_is_looked_up() {
    let table = support::nfet();
    let mut circuit = Circuit::new(TableSet { tables: vec![table.clone()] });
    let (drain, gate, source) = (circuit.node("d"), circuit.node("g"), circuit.node("s"));
    circuit.devices.push(Device { name: "m1".into(), table: 0, nodes: [drain, gate, source, solver::GROUND], shift: 0.0 });
    let mut solver = Solver::new(&circuit, Options::new(0.3, 1e-9, 1e-6, 100));

    // sub-threshold bias, where the current is exponential in every terminal voltage
    let mut v = vec![0.0; circuit.nodes.len()];
    (v[drain], v[gate], v[source]) = (0.21, 0.13, 0.02);
    solver.terminals(0, &v).unwrap();
    assert_eq!(solver.evaluations(), (1, 0));

    // each terminal in both directions, just inside and just past the threshold
    let mut bypassed = 0;
    let mut looked = 1;
    for node in [drain, gate, source] {
        for sign in [1.0, -1.0] {
            let mut inside = v.clone();
            inside[node] += sign * 0.999 * BYPASS_VOLTS;
            let found = solver.terminals(0, &inside).unwrap();
            bypassed += 1;
            assert_eq!(solver.evaluations(), (looked, bypassed), "node {node} moved by {sign} x 0.999 of the bypass");
            let exact = table.terminals([inside[drain], inside[gate], inside[source], 0.0], 0.0).unwrap();
            let error = worst(&found, &exact);
            assert!(error < 1e-7, "node {node}: the moved device is {error:e} off the lookup");

            let mut past = v.clone();
            past[node] += sign * 1.001 * BYPASS_VOLTS;
            let found = solver.terminals(0, &past).unwrap();
            looked += 1;
            assert_eq!(solver.evaluations(), (looked, bypassed), "node {node} moved by {sign} x 1.001 of the bypass");
            let exact = table.terminals([past[drain], past[gate], past[source], 0.0], 0.0).unwrap();
            assert!(worst(&found, &exact) < 1e-12, "node {node}: a device past the bypass is looked up");

            // back at the first bias, measured from the lookup just made
            solver.terminals(0, &v).unwrap();
            looked += 1;
        }
    }
}
