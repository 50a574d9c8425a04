// ---------------------------------------------------------------------------
// device_charge.rs : charge kept on a floating gate through a transient
// ---------------------------------------------------------------------------

use devtab::{DeviceSize, Range, Store, TableSpec};
use solver::circuit::Device;
use solver::{Circuit, Options, Solver, TableSet, Waveform};
use std::path::Path;
use std::sync::Arc;

/// The low-range nfet 0.65/0.15 table, swept into the test folder when absent.
fn nfet() -> Arc<devtab::Table> {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit folder");
    let models = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("devtab-ngspice");
    let decks = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../decks");
    let runner = ngspice::Runner::new(folder.join("run"), folder.join("cache"));
    let store = Store::new(&models, &decks, runner, &folder.join("tables"));
    let spec = TableSpec {
        device:  DeviceSize { model: "sky130_fd_pr__nfet_01v8".into(), w: 0.65e-6, l: 0.15e-6 },
        temp:    25.0,
        section: "tt".into(),
        range:   Range::Low,
    };
    Arc::new(store.table(&spec).unwrap().table)
}

#[test]
fn floating_gate_keeps_its_charge_across_every_step() {
    let table = nfet();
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
