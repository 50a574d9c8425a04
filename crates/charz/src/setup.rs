// ---------------------------------------------------------------------------
// setup.rs : what every simulation of one corner shares
// ---------------------------------------------------------------------------

use crate::config::Corner;
use crate::engine::Engine;
use ngspice::Runner;
use std::path::PathBuf;

/// Delay and slew thresholds as shares of the supply, from the Liberty header.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub delay:     f64,
    pub slew_low:  f64,
    pub slew_high: f64,
}

impl Thresholds {
    /// Share of the ramp's full swing covered between the slew thresholds.
    pub fn slew_share(&self) -> f64 {
        self.slew_high - self.slew_low
    }
}

/// Corner, kit files, deck templates, runner and engine of one characterisation.
#[derive(Debug, Clone)]
pub struct Setup {
    pub corner:     Corner,
    pub models:     PathBuf,
    pub netlist:    PathBuf,
    pub decks:      PathBuf,
    pub thresholds: Thresholds,
    pub runner:     Runner,
    pub engine:     Engine,
}

impl Setup {
    /// Text of the deck template `name` under the decks folder.
    pub fn template(&self, name: &str) -> Result<String, String> {
        let path = self.decks.join(name);
        std::fs::read_to_string(&path).map_err(|e| format!("deck template {}: {e}", path.display()))
    }

    /// Template values every deck shares: corner, kit files, supply and the cell instance.
    pub fn deck_values(&self, cell: &crate::cell::Cell, section: &str) -> Vec<(&'static str, String)> {
        let mut values = vec![("cell", cell.name.clone())];
        values.extend(self.corner_values(section));
        values.extend([("connections", cell.connections()), ("subckt", cell.full.clone())]);
        values
    }

    /// Template values of the corner, the kit files and the supply.
    pub fn corner_values(&self, section: &str) -> Vec<(&'static str, String)> {
        vec![
            ("corner", self.corner.name.clone()),
            ("models", self.models.display().to_string()),
            ("section", section.to_string()),
            ("netlist", self.netlist.display().to_string()),
            ("temp", format!("{}", self.corner.temp)),
            ("vdd", format!("{}", self.corner.vdd)),
        ]
    }

    /// Full ramp time of an input whose slew-threshold time is `transition`.
    pub fn ramp(&self, transition: f64) -> f64 {
        transition / self.thresholds.slew_share()
    }
}

/// Number in a form ngspice reads exactly.
pub fn num(value: f64) -> String {
    format!("{value:.6e}")
}
