// ---------------------------------------------------------------------------
// pincap.rs : input pin capacitance as charge over swing
// ---------------------------------------------------------------------------

use crate::cell::Cell;
use crate::nominal::MAX_DOUBLINGS;
use crate::setup::{num, Setup};
use crate::transient::{level_lines, source_lines, unsettled, Stimulus};
use serde::{Deserialize, Serialize};

/// Charge drawn from an input's source over its rising and falling ramps, over the swing.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct PinCap {
    pub rise:       f64,
    pub fall:       f64,
    pub transition: f64,
    pub window:     f64,
}

impl PinCap {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

/// Deck that ramps `pin` up and down with the output unloaded, side inputs sensitising.
pub fn pincap_deck(setup: &Setup, cell: &Cell, pin: &str, stimulus: &Stimulus) -> Result<String, String> {
    let corner = &setup.corner;
    let arc = cell.arcs_of(pin).into_iter().next().ok_or(format!("{}: pin {pin} has no arc", cell.name))?;
    let net    = pin.to_ascii_lowercase();
    let output = arc.output.to_ascii_lowercase();
    let analyses = [
        stimulus.tran(),
        format!("meas tran q_rise integ i(v{net}) from=0 to={}", num(stimulus.second_edge())),
        format!("meas tran q_fall integ i(v{net}) from={} to={}", num(stimulus.second_edge()), num(stimulus.last_reading())),
    ];
    let analyses: Vec<String> = analyses.into_iter().chain(level_lines(&output, stimulus, "pin")).collect();
    let mut values = setup.deck_values(cell, &corner.section);
    values.extend([
        ("pin", pin.to_string()),
        ("sources", source_lines(setup, cell, arc, stimulus)),
        ("analyses", analyses.join("\n")),
    ]);
    spice::fill(&setup.template("pincap.sp")?, &values).map_err(|e| e.to_string())
}

/// Pin capacitance of `pin` at the corner's reference transition.
pub fn pin_capacitance(setup: &Setup, cell: &Cell, pin: &str) -> Result<PinCap, String> {
    let corner = &setup.corner;
    let transition = corner.reference_transition;
    let mut window = corner.window(0.0, setup.ramp(transition));
    let arc = cell.arcs_of(pin).into_iter().next().ok_or(format!("{}: pin {pin} has no arc", cell.name))?;

    for _ in 0..=MAX_DOUBLINGS {
        let stimulus = Stimulus::new(setup, transition, 0.0, window);
        let deck = pincap_deck(setup, cell, pin, &stimulus)?;
        let out = setup
            .runner
            .run(&format!("pincap-{}-{}-{pin}", corner.name, cell.name), &deck)
            .map_err(|e| e.to_string())?;
        if unsettled(setup, arc, &out, "pin")?.is_some() {
            window *= 2.0;
            continue;
        }
        let get = |name: &str| out.get(name).map_err(|e| e.to_string());
        // the source's current is negative while it charges the pin
        let rise = -get("q_rise")? / corner.vdd;
        let fall = get("q_fall")? / corner.vdd;
        if !(rise > 0.0 && fall > 0.0) {
            return Err(format!("{} pin {pin}: charge over swing {rise:e}, {fall:e} F is not positive", cell.name));
        }
        return Ok(PinCap { rise, fall, transition, window });
    }
    Err(format!("{} pin {pin}: output not settled after {MAX_DOUBLINGS} window doublings", cell.name))
}
