// ---------------------------------------------------------------------------
// linear_circuits.rs : RC response, charge and count limits
// ---------------------------------------------------------------------------

use solver::measure::crossing;
use solver::{Circuit, Error, Options, Solver, TableSet, Waveform};

const R: f64 = 1e6;
const C: f64 = 1e-12;

/// A unit step through R into C, its edge a ten-thousandth of RC long.
fn rc() -> (Circuit, usize, usize) {
    let mut circuit = Circuit::new(TableSet::default());
    let input = circuit.node("in");
    let output = circuit.node("out");
    let tau = R * C;
    circuit
        .drive(input, Waveform::Pulse { low: 0.0, high: 1.0, delay: tau, rise: 1e-4 * tau, fall: 1e-4 * tau, width: 20.0 * tau })
        .unwrap();
    circuit.resistor(input, output, R);
    circuit.capacitor(output, solver::GROUND, C);
    (circuit, input, output)
}

fn rc_options(max_steps: usize) -> Options {
    let tau = R * C;
    Options::new(1.0, 1e-3 * tau, tau, max_steps)
}

#[test]
fn rc_step_delay_is_rc_ln2() {
    let (circuit, input, output) = rc();
    let mut solver = Solver::new(&circuit, rc_options(10_000));
    let start = solver.operating_point(0.0, &[0.0; 3]).unwrap();
    let (trace, stats) = solver.transient(&start, 6.0 * R * C, &[input, output], |_, _| false).unwrap();
    let t_in = crossing(&trace.times, trace.of(input).unwrap(), 0.5, true, 1).unwrap();
    let t_out = crossing(&trace.times, trace.of(output).unwrap(), 0.5, true, 1).unwrap();
    let delay = t_out - t_in;
    let hand = R * C * std::f64::consts::LN_2;
    println!("delay {delay:e} s, RC ln 2 = {hand:e} s, {} steps", stats.steps);
    assert!((delay - hand).abs() / hand < 0.005, "delay {delay:e} s against {hand:e} s");
}

#[test]
fn step_count_just_past_its_limit_fails() {
    let (circuit, input, output) = rc();
    let stop = 3.0 * R * C;
    let run = |max_steps: usize| {
        let mut solver = Solver::new(&circuit, rc_options(max_steps));
        solver.transient(&[0.0, 0.0, 0.0], stop, &[input, output], |_, _| false)
    };
    let (_, stats) = run(10_000).unwrap();
    let needed = stats.steps + stats.rejected;
    assert!(run(needed).is_ok(), "{needed} step attempts must suffice");
    match run(needed - 1) {
        Err(Error::StepLimit { steps, .. }) => assert_eq!(steps, needed - 1),
        other => panic!("one attempt short of {needed} gave {other:?}"),
    }
}

#[test]
fn floating_node_keeps_its_charge() {
    let mut circuit = Circuit::new(TableSet::default());
    let input = circuit.node("in");
    let floating = circuit.node("f");
    circuit.drive(input, Waveform::Pulse { low: 0.0, high: 0.3, delay: 1e-9, rise: 1e-9, fall: 1e-9, width: 5e-9 }).unwrap();
    circuit.capacitor(input, floating, 2e-15);
    circuit.capacitor(floating, solver::GROUND, 3e-15);
    let mut solver = Solver::new(&circuit, Options::new(0.3, 1e-12, 1e-9, 10_000));
    let start = [0.0, 0.0, 0.1];
    let (trace, _) = solver.transient(&start, 1e-8, &[input, floating], |_, _| false).unwrap();
    let charge = |k: usize| {
        let (vi, vf) = (trace.values[0][k], trace.values[1][k]);
        2e-15 * (vf - vi) + 3e-15 * vf
    };
    for k in 0..trace.times.len() {
        assert!((charge(k) - charge(0)).abs() < 1e-24, "step {k}: {:e} C against {:e} C", charge(k), charge(0));
    }
    let top = *trace.values[1].iter().max_by(|a, b| a.partial_cmp(b).unwrap()).unwrap();
    assert!((top - (0.1 + 0.3 * 0.4)).abs() < 1e-9, "the floating node peaks at {top} V");
}

#[test]
fn two_sources_on_one_node_fail() {
    let mut circuit = Circuit::new(TableSet::default());
    let a = circuit.node("a");
    circuit.drive(a, Waveform::Dc(0.3)).unwrap();
    assert!(matches!(circuit.drive(a, Waveform::Dc(0.0)), Err(Error::Netlist(_))));
}

#[test]
fn driven_node_moves_at_most_the_step_share() {
    // a slow RC barely moves while its input ramps, so only the source can hold the step
    let mut circuit = Circuit::new(TableSet::default());
    let input = circuit.node("in");
    let output = circuit.node("out");
    circuit.drive(input, Waveform::Pulse { low: 0.0, high: 1.0, delay: 1e-6, rise: 1e-6, fall: 1e-6, width: 1e-3 }).unwrap();
    circuit.resistor(input, output, 1e8);
    circuit.capacitor(output, solver::GROUND, 1e-12);
    let mut solver = Solver::new(&circuit, Options::new(1.0, 1e-9, 1e-3, 10_000));
    let (trace, _) = solver.transient(&[0.0; 3], 3e-6, &[input], |_, _| false).unwrap();
    let v = trace.of(input).unwrap();
    for k in 1..v.len() {
        assert!((v[k] - v[k - 1]).abs() <= 0.02 * (1.0 + 1e-9), "step {k} moved the input by {} V", v[k] - v[k - 1]);
    }
}

#[test]
fn newton_that_cannot_converge_names_the_time_and_node() {
    let (circuit, input, output) = rc();
    let mut options = rc_options(10_000);
    options.max_iterations = 1;
    let mut solver = Solver::new(&circuit, options);
    match solver.transient(&[0.0; 3], 3.0 * R * C, &[input, output], |_, _| false) {
        Err(Error::NoConvergence { time, node, halvings }) => {
            assert_eq!(node, "out");
            assert_eq!(halvings, options.max_halvings);
            assert!(time > 0.0 && time < 3.0 * R * C, "time {time:e} s");
            let text = Error::NoConvergence { time, node, halvings }.to_string();
            assert!(text.contains("out") && text.contains("s after 12 step halvings"), "{text}");
        }
        other => panic!("one Newton iteration per step gave {other:?}"),
    }
}

#[test]
fn cell_without_a_table_or_with_wrong_ports_fails() {
    let netlist = "\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
";
    let subckt = spice::read_subckt(netlist, "sky130_fd_sc_hd__inv_1").unwrap();
    let mut circuit = Circuit::new(TableSet::default());
    let nets = ["a", "vgnd", "vgnd", "vpwr", "vpwr", "y"];
    match circuit.place(&subckt, "x1", &nets, 1e-6) {
        Err(Error::Netlist(text)) => assert!(text.contains("x1.X0") && text.contains("nfet_01v8 0.65/0.15"), "{text}"),
        other => panic!("a device without a table gave {other:?}"),
    }
    assert!(matches!(circuit.place(&subckt, "x1", &nets[..5], 1e-6), Err(Error::Netlist(_))));
    assert!(spice::read_subckt(netlist, "sky130_fd_sc_hd__nokit").is_err());
    assert!(spice::read_subckt(&netlist.replace("l=150000u\nX1", "l=15x0u\nX1"), "sky130_fd_sc_hd__inv_1").is_err());
}
