// ---------------------------------------------------------------------------
// pincap.rs : transient pin capacitance against small-signal AC
// ---------------------------------------------------------------------------

mod support;

use charz::pincap::pin_capacitance;
use charz::setup::num;
use charz::{Cell, Setup};

/// DC bias steps across the supply, 5 mV each at 0.3 V.
const STEPS: usize = 60;

/// Frequency of the AC analysis, low enough for the output to follow quasi-statically.
const FREQUENCY: f64 = 1.0;

/// The transient mean must lie within this share of the AC figure.
const BOUND: f64 = 0.10;

/// Deck that biases `pin` at each step and prints C(V) = -imag(i(v{pin})) / (2 pi f).
fn ac_deck(setup: &Setup, cell: &Cell, pin: &str) -> String {
    let corner = &setup.corner;
    let net    = pin.to_ascii_lowercase();
    let mut analyses = Vec::new();
    for k in 0..=STEPS {
        let bias = corner.vdd * k as f64 / STEPS as f64;
        analyses.push(format!("alter v{net} dc = {}", num(bias)));
        analyses.push(format!("ac lin 1 {f} {f}", f = num(FREQUENCY)));
        analyses.push(format!("let cap_{k} = -imag(i(v{net})) / (2 * pi * {})", num(FREQUENCY)));
        analyses.push(format!("print cap_{k}"));
    }
    format!(
        "\
* cumdelay pin capacitance by small-signal AC, {cell} pin {pin}, corner {corner}
.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16
.lib \"{models}\" {section}
.include \"{netlist}\"
.temp {temp}

* supplies and biased input
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
v{net} {net} 0 dc 0 ac 1

* cell under test, output unloaded
x1 {connections} {subckt}

.control
set num_threads=1
{analyses}
echo \"@END\"
.endc
.end
",
        cell        = cell.name,
        corner      = corner.name,
        models      = setup.models.display(),
        section     = corner.section,
        netlist     = setup.netlist.display(),
        temp        = corner.temp,
        vdd         = corner.vdd,
        connections = cell.connections(),
        subckt      = cell.full,
        analyses    = analyses.join("\n"),
    )
}

/// Charge over swing from the AC capacitance, integrated by the trapezoid rule.
fn ac_capacitance(setup: &Setup, cell: &Cell, pin: &str) -> f64 {
    let deck   = ac_deck(setup, cell, pin);
    let output = setup.runner.run(&format!("ac-{}-{pin}", cell.name), &deck).unwrap();
    let caps: Vec<f64> = (0..=STEPS).map(|k| output.get(&format!("cap_{k}")).unwrap()).collect();
    for (k, cap) in caps.iter().enumerate() {
        assert!(cap.is_finite() && *cap > 0.0, "C at step {k} is {cap:e} F");
    }

    let step   = setup.corner.vdd / STEPS as f64;
    let charge = caps.windows(2).map(|w| 0.5 * (w[0] + w[1]) * step).sum::<f64>();
    let (peak, largest) = caps.iter().enumerate().fold((0, 0.0), |best, (k, c)| if *c > best.1 { (k, *c) } else { best });
    println!(
        "AC C(V): {:.4e} F at 0 V, {:.4e} F at {:.3} V, {:.4e} F at {} V",
        caps[0],
        largest,
        step * peak as f64,
        caps[STEPS],
        setup.corner.vdd
    );
    charge / setup.corner.vdd
}

#[test]
fn inv_2_pin_capacitance_agrees_with_ac_at_0v30() {
    let config = support::config();
    let cell   = support::cell(&config, "inv_2");
    let setup  = support::setup(&config, support::corner_0v30(&config), "pincap-inv_2");

    let transient = pin_capacitance(&setup, &cell, "A").unwrap();
    let ac        = ac_capacitance(&setup, &cell, "A");
    let error     = (transient.mean() - ac).abs() / ac;
    println!(
        "inv_2 A at 0.3 V: transient rise {:.4e} F, fall {:.4e} F, mean {:.4e} F; AC {:.4e} F; difference {:.2}%",
        transient.rise,
        transient.fall,
        transient.mean(),
        ac,
        100.0 * error
    );
    assert!(error <= BOUND, "transient {:e} F and AC {ac:e} F differ by {:.1}%", transient.mean(), 100.0 * error);
}
