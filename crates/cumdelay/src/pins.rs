// ---------------------------------------------------------------------------
// pins.rs : input pin capacitance at the cell's own output crossing
// ---------------------------------------------------------------------------

// The Liberty pin capacitance of each edge is the charge that the pin draws from the start of
// its edge until its cell's output crosses the delay threshold, over the voltage that the pin
// has moved by then. That is all the charge that the pin can take from its driver before the
// arrival at its own output; what it draws later (the rest of the Miller charge, as its output
// settles) changes no arrival on a path. The charge over the whole swing, which char.rs
// measures, stays the reference load's measure and the one signoff compares with.

use crate::context::{load, save, Context};
use charz::cell::Cell;
use charz::nominal::MAX_DOUBLINGS;
use charz::pincap::PinCap;
use charz::setup::{num, Setup};
use charz::transient::{level_lines, source_lines, unsettled, Stimulus};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

/// A cell's input pin capacitances at its output crossing, by pin.
pub type Pins = BTreeMap<String, PinCap>;

/// The pin capacitances that `cumdelay pins` wrote for `cell`.
pub fn pins_of(context: &Context, cell: &str) -> Result<Pins, String> {
    load(&context.file("pins", cell), "pins")
}

/// The deck template of this measurement, in decks/.
pub const DECK: &str = "pins.sp";

/// The sources that compute this measurement beside the release steps' shared ones.
pub const SOURCES: [&str; 2] = ["crates/cumdelay/src/pins.rs", "decks/pins.sp"];

/// Deck that ramps `pin` up and down with the output unloaded and side inputs sensitising,
/// and integrates the pin source's current on each edge up to the output's crossing.
pub fn pins_deck(setup: &Setup, cell: &Cell, pin: &str, stimulus: &Stimulus) -> Result<String, String> {
    let corner = &setup.corner;
    let arc = cell.arcs_of(pin).into_iter().next().ok_or(format!("{}: pin {pin} has no arc", cell.name))?;
    let net    = pin.to_ascii_lowercase();
    let output = arc.output.to_ascii_lowercase();
    let half   = num(corner.vdd * setup.thresholds.delay);
    let first  = if arc.output_starts_high() { "fall" } else { "rise" };
    let second = if arc.output_starts_high() { "rise" } else { "fall" };
    let second_edge = num(stimulus.second_edge());
    let last = num(stimulus.last_reading());
    // an output that does not cross leaves each time at the last reading, so that the deck
    // still runs to its level readings, which then widen the window
    let mut analyses = vec![
        stimulus.tran(),
        format!("let pin_t1 = {last}"),
        format!("let pin_t2 = {last}"),
        format!("meas tran pin_t1 when v({output})={half} {first}=1"),
        format!("meas tran pin_t2 when v({output})={half} {second}=1"),
        format!("meas tran pin_q1 integ i(v{net}) from=0 to=$&pin_t1"),
        format!("meas tran pin_v1 find v({net}) at=$&pin_t1"),
        format!("meas tran pin_q2 integ i(v{net}) from={second_edge} to=$&pin_t2"),
        format!("meas tran pin_v2 find v({net}) at=$&pin_t2"),
    ];
    analyses.extend(level_lines(&output, stimulus, "pin"));
    let mut values = setup.deck_values(cell, &corner.section);
    values.extend([
        ("pin", pin.to_string()),
        ("sources", source_lines(setup, cell, arc, stimulus)),
        ("analyses", analyses.join("\n")),
    ]);
    spice::fill(&setup.template(DECK)?, &values).map_err(|e| e.to_string())
}

/// Charge drawn over the voltage moved; the source's current is negative while it charges the
/// pin, so `charge` is the integral of that current on a rising edge, negated, or on a falling
/// edge as it is. Both must be positive and the voltage at least a tenth of the swing.
pub fn capacitance_of(charge: f64, moved: f64, vdd: f64) -> Result<f64, String> {
    if !(moved.is_finite() && charge.is_finite()) {
        return Err(format!("charge {charge:e} C over {moved:e} V is not a number"));
    }
    if moved < 0.1 * vdd {
        return Err(format!("the pin had moved {moved:e} V of {vdd} V at the output's crossing"));
    }
    if charge <= 0.0 {
        return Err(format!("the pin drew {charge:e} C by the output's crossing"));
    }
    Ok(charge / moved)
}

/// Rise and fall capacitance of `pin` at the corner's reference transition.
pub fn crossing_capacitance(setup: &Setup, cell: &Cell, pin: &str) -> Result<PinCap, String> {
    let corner = &setup.corner;
    let vdd = corner.vdd;
    let transition = corner.reference_transition;
    let mut window = corner.window(0.0, setup.ramp(transition));
    let arc = cell.arcs_of(pin).into_iter().next().ok_or(format!("{}: pin {pin} has no arc", cell.name))?;

    for _ in 0..=MAX_DOUBLINGS {
        let stimulus = Stimulus::new(setup, transition, 0.0, window);
        let deck = pins_deck(setup, cell, pin, &stimulus)?;
        let out = setup.runner.run(&format!("pins-{}-{}-{pin}", corner.name, cell.name), &deck).map_err(|e| e.to_string())?;
        if unsettled(setup, arc, &out, "pin")?.is_some() {
            window *= 2.0;
            continue;
        }
        let get = |name: &str| out.get(name).map_err(|e| format!("{} pin {pin}: {e}", cell.name));
        // a crossing that ngspice did not measure fails here, so that the deck's default time
        // never stands in for it
        get("pin_t1")?;
        get("pin_t2")?;
        let what = |edge: &str, e: String| format!("{} pin {pin} {edge}: {e}", cell.name);
        let rise = capacitance_of(-get("pin_q1")?, get("pin_v1")?, vdd).map_err(|e| what("rise", e))?;
        let fall = capacitance_of(get("pin_q2")?, vdd - get("pin_v2")?, vdd).map_err(|e| what("fall", e))?;
        return Ok(PinCap { rise, fall, transition, window });
    }
    Err(format!("{} pin {pin}: output not settled after {MAX_DOUBLINGS} window doublings", cell.name))
}

/// Every input pin's capacitance at the output crossing of every configured cell, into
/// build/pins/CORNER/CELL.json.
pub fn run(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    run_in(&Context::new(config, build, corner)?)
}

pub fn run_in(context: &Context) -> Result<(), String> {
    let setup = &context.setup;
    let corner = context.corner_name();
    let started = Instant::now();
    let tasks: Vec<(usize, &String)> = context.cells.iter().enumerate().flat_map(|(c, cell)| cell.inputs.iter().map(move |p| (c, p))).collect();
    let done: Vec<Result<PinCap, String>> =
        tasks.par_iter().map(|&(c, pin)| crossing_capacitance(setup, &context.cells[c], pin)).collect();
    let mut found: Vec<Pins> = vec![Pins::new(); context.cells.len()];
    for (&(c, pin), cap) in tasks.iter().zip(done) {
        let cap = cap?;
        println!(
            "pins {corner} {} pin {pin} capacitance at the output crossing rise {:.4e} F fall {:.4e} F",
            context.cells[c].name, cap.rise, cap.fall
        );
        found[c].insert(pin.clone(), cap);
    }
    for (cell, caps) in context.cells.iter().zip(&found) {
        save(&context.file("pins", &cell.name), caps)?;
    }
    println!("pins {corner}: done in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn capacitance_is_charge_over_the_voltage_moved() {
        assert!((capacitance_of(4.0e-15, 1.0, 1.8).unwrap() - 4.0e-15).abs() < 1e-27);
        assert!((capacitance_of(2.0e-15, 0.2, 0.3).unwrap() - 1.0e-14).abs() < 1e-26);
    }

    /// A second simulation of inv_2's A at 1.8 V: the same ramps as piecewise-linear sources,
    /// and the charge taken from a current-controlled source into a 1 fF integrator (its 1 TOhm
    /// leak holds the charge for a millisecond, far longer than the deck) rather than
    /// from ngspice's integ measure. Needs the kit and ngspice.
    #[test]
    fn the_capacitance_agrees_with_an_integrator_in_a_second_deck() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let scratch = std::env::temp_dir().join(format!("cumdelay-pins-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&scratch);
        let mut context = Context::new(&root.join("config/cumdelay.toml"), &scratch, "tt_025C_1v80").unwrap();
        context.setup.decks = root.join("decks");
        let setup = &context.setup;
        let cell = context.cells.iter().find(|c| c.name == "inv_2").unwrap();
        let cap = crossing_capacitance(setup, cell, "A").unwrap();

        let vdd = setup.corner.vdd;
        let s = Stimulus::new(setup, cap.transition, 0.0, cap.window);
        let (rise_at, fall_at) = (s.lead(), s.second_edge());
        let models = context.config.models().unwrap();
        let netlist = context.config.netlist().unwrap();
        let deck = format!(
            "* second deck\n.option scale=1e-6 gmin=1e-18 method=gear reltol=1e-3 chgtol=1e-16\n\
             .lib \"{}\" tt\n.include \"{}\"\n.temp 25\nvpwr vpwr 0 {vdd}\nvgnd vgnd 0 0\n\
             va a 0 pwl(0 0 {rise_at:e} 0 {:e} {vdd} {fall_at:e} {vdd} {:e} 0)\n\
             x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2\nfq 0 q va 1\ncq q 0 1f\nrq q 0 1e12\n\
             .control\nset num_threads=1\ntran {:e} {:e}\n\
             meas tran q1 find v(q) when v(y)={half} fall=1\nmeas tran a1 find v(a) when v(y)={half} fall=1\n\
             meas tran q0 find v(q) at={fall_at:e}\n\
             meas tran q2 find v(q) when v(y)={half} rise=1\nmeas tran a2 find v(a) when v(y)={half} rise=1\n\
             echo \"@END\"\n.endc\n.end\n",
            models.display(),
            netlist.display(),
            rise_at + s.ramp,
            fall_at + s.ramp,
            s.max_step / 10.0,
            s.stop(),
            half = vdd / 2.0,
        );
        let out = setup.runner.run("pins-second-deck", &deck).unwrap();
        let get = |name: &str| out.get(name).unwrap();
        // the integrator's volts times 1 fF are the coulombs that the source delivered
        let rise = -get("q1") * 1e-15 / get("a1");
        let fall = (get("q2") - get("q0")) * 1e-15 / (vdd - get("a2"));
        assert!((rise / cap.rise - 1.0).abs() < 0.01, "rise {rise:e} against {:e}", cap.rise);
        assert!((fall / cap.fall - 1.0).abs() < 0.01, "fall {fall:e} against {:e}", cap.fall);
        // the two edges differ by more than the tolerance, so an exchange would fail
        assert!((cap.rise / cap.fall - 1.0).abs() > 0.05, "{cap:?}");
        let _ = std::fs::remove_dir_all(&scratch);
    }

    #[test]
    fn a_library_cell_without_its_pins_file_or_with_a_garbled_one_fails() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let scratch = std::env::temp_dir().join(format!("cumdelay-pins-file-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&scratch);
        let context = Context::new(&root.join("config/cumdelay.toml"), &scratch, "tt_025C_0v30").unwrap();
        assert!(pins_of(&context, "inv_2").is_err());
        let path = context.file("pins", "inv_2");
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "{\"A\": {\"rise\": 2.5e-15}}").unwrap();
        assert!(pins_of(&context, "inv_2").is_err());
        let cap = PinCap { rise: 2.5e-15, fall: 2.4e-15, transition: 5e-6, window: 1e-4 };
        save(&path, &BTreeMap::from([("A".to_string(), cap)])).unwrap();
        assert_eq!(pins_of(&context, "inv_2").unwrap()["A"], cap);
        let _ = std::fs::remove_dir_all(&scratch);
    }

    #[test]
    fn a_pin_that_has_barely_moved_or_drew_no_charge_fails() {
        // a tenth of the swing is the least; just below it fails
        assert!(capacitance_of(1e-15, 0.181, 1.8).is_ok());
        assert!(capacitance_of(1e-15, 0.179, 1.8).is_err());
        assert!(capacitance_of(0.0, 1.0, 1.8).is_err());
        assert!(capacitance_of(-1e-15, 1.0, 1.8).is_err());
        assert!(capacitance_of(f64::NAN, 1.0, 1.8).is_err());
        assert!(capacitance_of(1e-15, f64::NAN, 1.8).is_err());
    }
}
