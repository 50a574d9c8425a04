// ---------------------------------------------------------------------------
// transient.rs : ramp stimulus, measurements and their decks
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell};
use crate::setup::{num, Setup};
use ngspice::Output;
use serde::{Deserialize, Serialize};
use solver::Waveform;

/// Settled output must lie within this share of the supply from its rail.
pub const SETTLE_SHARE: f64 = 0.01;

/// The largest internal step is this share of the observation window. Measured on inv_2
/// at 0.3 V, 5 us and 11 fF: a step of 1/500 of the window moved the fall delay by 0.8%
/// and one of 1/2000 by 0.04%. The input ramp needs no step limit of its own, because
/// its corners are breakpoints and it is straight between them.
pub const STEPS_PER_WINDOW: f64 = 2000.0;

/// Delay and slew of one output edge, in seconds.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Edge {
    pub delay: f64,
    pub slew:  f64,
}

/// Both output edges at one stimulus point.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct EdgePair {
    pub rise: Edge,
    pub fall: Edge,
}

/// Input ramp and window of one transient: the related input rises, then falls.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stimulus {
    pub transition: f64,
    pub load:       f64,
    pub window:     f64,
    pub ramp:       f64,
    pub max_step:   f64,
}

impl Stimulus {
    pub fn new(setup: &Setup, transition: f64, load: f64, window: f64) -> Stimulus {
        let ramp = setup.ramp(transition);
        let max_step = window / STEPS_PER_WINDOW;
        Stimulus { transition, load, window, ramp, max_step }
    }

    /// The same point with a longer window and the same largest step.
    pub fn widened(&self, factor: f64) -> Stimulus {
        Stimulus { window: factor * self.window, ..*self }
    }

    pub fn lead(&self) -> f64 {
        self.window / 20.0
    }

    /// Start of the second (falling) input ramp.
    pub fn second_edge(&self) -> f64 {
        self.lead() + self.ramp + self.window
    }

    pub fn stop(&self) -> f64 {
        self.second_edge() + self.ramp + self.window
    }

    /// Time of the final level reading, just inside the transient's end.
    pub fn last_reading(&self) -> f64 {
        self.stop() - self.window / 1000.0
    }

    /// ngspice pulse vector for the related input.
    pub fn pulse(&self, vdd: f64) -> String {
        format!(
            "0 {} {} {} {} {} {}",
            num(vdd),
            num(self.lead()),
            num(self.ramp),
            num(self.ramp),
            num(self.window),
            num(2.0 * self.stop())
        )
    }

    /// The related input's waveform for the solver, with the deck's rounded values.
    pub fn waveform(&self, vdd: f64) -> Waveform {
        Waveform::Pulse {
            low:   0.0,
            high:  rounded(vdd),
            delay: rounded(self.lead()),
            rise:  rounded(self.ramp),
            fall:  rounded(self.ramp),
            width: rounded(self.window),
        }
    }

    /// A constant level in the same pulse form, for side inputs that alter may switch later.
    pub fn level(&self, value: f64) -> String {
        format!(
            "{v} {v} {} {} {} {} {}",
            num(self.lead()),
            num(self.ramp),
            num(self.ramp),
            num(self.window),
            num(2.0 * self.stop()),
            v = num(value)
        )
    }

    /// The tran line, with its largest internal step.
    pub fn tran(&self) -> String {
        format!("tran {} {} 0 {}", num(self.max_step), num(self.stop()), num(self.max_step))
    }
}

// ---------------------------------------------------------------------------
// Measurement lines
// ---------------------------------------------------------------------------

fn direction(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// .meas lines for one transient, all names starting with `prefix`.
pub fn measure_lines(setup: &Setup, arc: &ArcSpec, stimulus: &Stimulus, prefix: &str) -> Vec<String> {
    let (input, output) = (arc.pin.to_ascii_lowercase(), arc.output.to_ascii_lowercase());
    output_measure_lines(setup, &input, &output, !arc.output_starts_high(), stimulus, prefix)
}

/// As `measure_lines`, from net `input` to net `output`, which rises on the rising input
/// where `first_rises` holds.
pub fn output_measure_lines(setup: &Setup, input: &str, output: &str, first_rises: bool, stimulus: &Stimulus, prefix: &str) -> Vec<String> {
    let vdd    = setup.corner.vdd;
    let half   = num(vdd * setup.thresholds.delay);
    let low    = num(vdd * setup.thresholds.slew_low);
    let high   = num(vdd * setup.thresholds.slew_high);

    let mut lines = Vec::new();
    for (edge, input_rises, output_rises) in [(1, true, first_rises), (2, false, !first_rises)] {
        let (i, o) = (direction(input_rises), direction(output_rises));
        lines.push(format!(
            "meas tran {prefix}_d{edge} trig v({input}) val={half} {i}=1 targ v({output}) val={half} {o}=1"
        ));
        let (from, to) = if output_rises { (&low, &high) } else { (&high, &low) };
        lines.push(format!(
            "meas tran {prefix}_s{edge} trig v({output}) val={from} {o}=1 targ v({output}) val={to} {o}=1"
        ));
    }
    lines.extend(level_lines(output, stimulus, prefix));
    lines
}

/// .meas lines of the output level where the second edge starts and at the end.
pub fn level_lines(output: &str, stimulus: &Stimulus, prefix: &str) -> [String; 2] {
    [
        format!("meas tran {prefix}_y1 find v({output}) at={}", num(stimulus.second_edge())),
        format!("meas tran {prefix}_y2 find v({output}) at={}", num(stimulus.last_reading())),
    ]
}

/// The first output edge not within SETTLE_SHARE of its new rail, from `level_lines`.
pub fn unsettled(setup: &Setup, arc: &ArcSpec, output: &Output, prefix: &str) -> Result<Option<Reading>, String> {
    let vdd = setup.corner.vdd;
    let tol = SETTLE_SHARE * vdd;
    let y1  = output.get(&format!("{prefix}_y1")).map_err(|e| e.to_string())?;
    let y2  = output.get(&format!("{prefix}_y2")).map_err(|e| e.to_string())?;
    let first_rises = !arc.output_starts_high();
    let rail = |rises: bool| if rises { vdd } else { 0.0 };

    if (y1 - rail(first_rises)).abs() > tol {
        return Ok(Some(Reading::Unsettled { edge: 1, level: y1 }));
    }
    if (y2 - rail(!first_rises)).abs() > tol {
        return Ok(Some(Reading::Unsettled { edge: 2, level: y2 }));
    }
    Ok(None)
}

/// Outcome of one transient's measurements.
#[derive(Debug, Clone, PartialEq)]
pub enum Reading {
    /// Both edges measured and settled.
    Done(EdgePair),
    /// An edge did not settle in the window; the level it reached is given.
    Unsettled { edge: u8, level: f64 },
}

/// Reads the measurements written by `measure_lines`.
pub fn read_measures(setup: &Setup, arc: &ArcSpec, output: &Output, prefix: &str) -> Result<Reading, String> {
    if let Some(reading) = unsettled(setup, arc, output, prefix)? {
        return Ok(reading);
    }
    let first_rises = !arc.output_starts_high();

    let value = |name: String| output.get(&name).map_err(|e| e.to_string());
    let one = Edge { delay: value(format!("{prefix}_d1"))?, slew: value(format!("{prefix}_s1"))? };
    let two = Edge { delay: value(format!("{prefix}_d2"))?, slew: value(format!("{prefix}_s2"))? };
    for edge in [one, two] {
        if !(edge.slew > 0.0) || !edge.delay.is_finite() {
            return Err(format!("{}: measured edge {:?} is not a transition", output.tag, edge));
        }
    }
    let pair = if first_rises { EdgePair { rise: one, fall: two } } else { EdgePair { rise: two, fall: one } };
    Ok(Reading::Done(pair))
}

// ---------------------------------------------------------------------------
// Source lines
// ---------------------------------------------------------------------------

/// Pulse vector of each input: the related pin ramps, side pins hold their level.
fn input_shapes(setup: &Setup, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> Vec<(String, String)> {
    let vdd = setup.corner.vdd;
    cell.inputs
        .iter()
        .map(|pin| {
            let shape = if *pin == arc.pin {
                stimulus.pulse(vdd)
            } else {
                let high = arc.side.iter().any(|(p, v)| p == pin && *v);
                stimulus.level(if high { vdd } else { 0.0 })
            };
            (pin.to_ascii_lowercase(), shape)
        })
        .collect()
}

/// Constant level of each input at one input vector of the arc: the related pin low or
/// high, the side pins at the arc's state.
fn vector_shapes(setup: &Setup, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus, pin_high: bool) -> Vec<(String, String)> {
    let vdd = setup.corner.vdd;
    cell.inputs
        .iter()
        .map(|pin| {
            let high = if *pin == arc.pin { pin_high } else { arc.side.iter().any(|(p, v)| p == pin && *v) };
            (pin.to_ascii_lowercase(), stimulus.level(if high { vdd } else { 0.0 }))
        })
        .collect()
}

/// Level of each input at one input vector of the arc, for the solver.
pub fn vector_waveforms(setup: &Setup, cell: &Cell, arc: &ArcSpec, pin_high: bool) -> Vec<(String, Waveform)> {
    let vdd = setup.corner.vdd;
    cell.inputs
        .iter()
        .map(|pin| {
            let high = if *pin == arc.pin { pin_high } else { arc.side.iter().any(|(p, v)| p == pin && *v) };
            (pin.to_ascii_lowercase(), Waveform::Dc(if high { rounded(vdd) } else { 0.0 }))
        })
        .collect()
}

/// alter lines that hold every input at one input vector of the arc, for an operating point.
pub fn vector_alter_lines(setup: &Setup, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus, pin_high: bool) -> Vec<String> {
    vector_shapes(setup, cell, arc, stimulus, pin_high)
        .iter()
        .map(|(net, shape)| format!("alter @v{net}[pulse] = [ {shape} ]"))
        .collect()
}

/// Waveform of each input for the solver: the related pin ramps, side pins hold their level.
pub fn input_waveforms(setup: &Setup, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> Vec<(String, Waveform)> {
    let vdd = setup.corner.vdd;
    cell.inputs
        .iter()
        .map(|pin| {
            let waveform = if *pin == arc.pin {
                stimulus.waveform(vdd)
            } else {
                let high = arc.side.iter().any(|(p, v)| p == pin && *v);
                Waveform::Dc(if high { rounded(vdd) } else { 0.0 })
            };
            (pin.to_ascii_lowercase(), waveform)
        })
        .collect()
}

/// A value as the decks print it, so that both engines see the same number.
pub fn rounded(value: f64) -> f64 {
    num(value).parse().expect("num prints a number")
}

/// One pulse source per input, for the netlist.
pub fn source_lines(setup: &Setup, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> String {
    input_shapes(setup, cell, arc, stimulus)
        .iter()
        .map(|(net, shape)| format!("v{net} {net} 0 pulse({shape})"))
        .collect::<Vec<_>>()
        .join("\n")
}

/// Load of each output at a point: the arc's output carries the stimulus load, any other 0 F.
fn output_loads(cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> Vec<(String, String)> {
    cell.outputs
        .iter()
        .map(|o| {
            let load = if o.name == arc.output { stimulus.load } else { 0.0 };
            (o.name.to_ascii_lowercase(), num(load))
        })
        .collect()
}

/// One load capacitor per output, for the netlist.
pub fn load_lines(cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> String {
    output_loads(cell, arc, stimulus)
        .iter()
        .map(|(net, load)| format!("cload_{net} {net} 0 {load}"))
        .collect::<Vec<_>>()
        .join("\n")
}

/// alter lines that set every input source and every load for a new transient.
pub fn alter_lines(setup: &Setup, cell: &Cell, arc: &ArcSpec, stimulus: &Stimulus) -> Vec<String> {
    let mut lines: Vec<String> = input_shapes(setup, cell, arc, stimulus)
        .iter()
        .map(|(net, shape)| format!("alter @v{net}[pulse] = [ {shape} ]"))
        .collect();
    for (net, load) in output_loads(cell, arc, stimulus) {
        lines.push(format!("alter @cload_{net}[capacitance] = {load}"));
    }
    lines
}
