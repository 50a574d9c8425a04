// ---------------------------------------------------------------------------
// leakage.rs : static power drawn from the supplies in every input state
// ---------------------------------------------------------------------------

use crate::cell::Cell;
use crate::setup::{num, Setup};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Leakage power of one input state, with its Liberty `when`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeakageState {
    pub when:  String,
    pub power: f64,
}

fn states(cell: &Cell) -> Vec<BTreeMap<String, bool>> {
    let n = cell.inputs.len();
    (0..1u32 << n)
        .map(|code| {
            cell.inputs
                .iter()
                .enumerate()
                .map(|(k, pin)| (pin.clone(), code >> (n - 1 - k) & 1 == 1))
                .collect()
        })
        .collect()
}

fn when(cell: &Cell, state: &BTreeMap<String, bool>) -> String {
    cell.inputs
        .iter()
        .map(|pin| if state[pin] { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// Deck with one operating point per input state.
pub fn leakage_deck(setup: &Setup, cell: &Cell) -> Result<String, String> {
    let corner = &setup.corner;
    let vdd = corner.vdd;
    let sources: Vec<String> =
        cell.inputs.iter().map(|p| format!("v{n} {n} 0 dc 0", n = p.to_ascii_lowercase())).collect();
    let mut analyses = Vec::new();
    for (k, state) in states(cell).iter().enumerate() {
        let mut power = format!("{} * i(vpwr)", num(vdd));
        for pin in &cell.inputs {
            let net = pin.to_ascii_lowercase();
            let level = if state[pin] { vdd } else { 0.0 };
            analyses.push(format!("alter v{net} dc = {}", num(level)));
            power.push_str(&format!(" + {} * i(v{net})", num(level)));
        }
        analyses.push("op".to_string());
        // a source that delivers power carries negative current
        analyses.push(format!("let leak{k} = -({power})"));
        analyses.push(format!("print leak{k}"));
    }
    let mut values = setup.deck_values(cell, &corner.section);
    values.extend([("sources", sources.join("\n")), ("analyses", analyses.join("\n"))]);
    spice::fill(&setup.template("leakage.sp")?, &values).map_err(|e| e.to_string())
}

/// Leakage power in every input state.
pub fn leakage(setup: &Setup, cell: &Cell) -> Result<Vec<LeakageState>, String> {
    let deck = leakage_deck(setup, cell)?;
    let out = setup
        .runner
        .run(&format!("leakage-{}-{}", setup.corner.name, cell.name), &deck)
        .map_err(|e| e.to_string())?;
    states(cell)
        .iter()
        .enumerate()
        .map(|(k, state)| {
            let power = out.get(&format!("leak{k}")).map_err(|e| e.to_string())?;
            if !(power > 0.0) {
                return Err(format!("{} state {}: leakage {power:e} W is not positive", cell.name, when(cell, state)));
            }
            Ok(LeakageState { when: when(cell, state), power })
        })
        .collect()
}
