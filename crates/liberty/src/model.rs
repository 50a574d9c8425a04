// ============================================================================
// model.rs : in-memory library model in SI units
// ============================================================================

use std::collections::BTreeSet;

use serde::{Deserialize, Serialize};

use crate::error::LibertyError;

// ----------------------------------------------------------------------------
// Model
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name:    String,
    pub vdd:     f64,
    pub temp:    f64,
    pub process: f64,
}

/// Table indexed [input transition][load], seconds against farads.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values:  Vec<Vec<f64>>,
}

/// Liberty variation (LVF) tables of one timing group, in seconds, each in the order of
/// `Arc::tables`: early and late sigma and the mean shift.
#[derive(Debug, Clone, PartialEq)]
pub struct Lvf {
    pub sigma_early: [Table; 4],
    pub sigma_late:  [Table; 4],
    pub mean_shift:  [Table; 4],
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related_pin:     String,
    pub timing_sense:    String,
    pub when:            Option<String>,
    pub sdf_cond:        Option<String>,
    pub lvf:             Option<Lvf>,
    pub cell_rise:       Table,
    pub cell_fall:       Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name:             String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition:   f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name:            String,
    pub function:        String,
    pub max_capacitance: f64,
    pub max_transition:  f64,
    pub arcs:            Vec<Arc>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when:  Option<String>,
    pub power: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name:      String,
    pub area:      f64,
    pub footprint: Option<String>,
    pub leakage:   Vec<Leakage>,
    pub inputs:    Vec<InputPin>,
    pub outputs:   Vec<OutputPin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name:    String,
    pub corner:  Corner,
    pub comment: String,
    pub cells:   Vec<Cell>,
}

pub const TIMING_SENSES: [&str; 3] = ["positive_unate", "negative_unate", "non_unate"];

impl Table {
    pub fn shape(&self) -> (usize, usize) {
        (self.index_1.len(), self.index_2.len())
    }
}

impl Arc {
    /// The four tables with their Liberty group names.
    pub fn tables(&self) -> [(&'static str, &Table); 4] {
        [
            ("cell_rise",       &self.cell_rise),
            ("cell_fall",       &self.cell_fall),
            ("rise_transition", &self.rise_transition),
            ("fall_transition", &self.fall_transition),
        ]
    }

    pub fn describe(&self) -> String {
        match &self.when {
            Some(when) => format!("arc from {} when \"{}\"", self.related_pin, when),
            None => format!("arc from {}", self.related_pin),
        }
    }
}

impl Cell {
    /// Mean leakage over the listed states, in watts.
    pub fn mean_leakage(&self) -> f64 {
        self.leakage.iter().map(|state| state.power).sum::<f64>() / self.leakage.len() as f64
    }
}

impl Library {
    /// Distinct (index_1, index_2) table shapes in order of size.
    pub fn table_shapes(&self) -> BTreeSet<(usize, usize)> {
        self.cells
            .iter()
            .flat_map(|cell| cell.outputs.iter())
            .flat_map(|pin| pin.arcs.iter())
            .flat_map(|arc| arc.tables().map(|(_, table)| table.shape()))
            .collect()
    }
}

// ----------------------------------------------------------------------------
// Validation
// ----------------------------------------------------------------------------

fn finite(value: f64, what: &str) -> Result<(), LibertyError> {
    if value.is_finite() {
        Ok(())
    } else {
        Err(LibertyError::invalid(format!("{what} is {value}, not a finite number")))
    }
}

fn positive(value: f64, what: &str) -> Result<(), LibertyError> {
    finite(value, what)?;
    if value > 0.0 {
        Ok(())
    } else {
        Err(LibertyError::invalid(format!("{what} is {value:e}, not positive")))
    }
}

/// Names and expressions are written inside double quotes.
fn quotable(text: &str, what: &str) -> Result<(), LibertyError> {
    if text.trim().is_empty() {
        return Err(LibertyError::invalid(format!("{what} is empty")));
    }
    if text.contains(['"', '\\', '\n', '\r']) {
        return Err(LibertyError::invalid(format!(
            "{what} `{text}` holds a quote, backslash or line break"
        )));
    }
    Ok(())
}

fn unique<'a>(names: impl Iterator<Item = &'a str>, what: &str) -> Result<(), LibertyError> {
    let mut seen = BTreeSet::new();
    for name in names {
        if !seen.insert(name) {
            return Err(LibertyError::invalid(format!("{what} {name} appears twice")));
        }
    }
    Ok(())
}

fn increasing(index: &[f64], what: &str) -> Result<(), LibertyError> {
    for (k, pair) in index.windows(2).enumerate() {
        if pair[1] <= pair[0] {
            return Err(LibertyError::invalid(format!(
                "{what} is not strictly increasing: entry {} ({:e}) follows {:e}",
                k + 1,
                pair[1],
                pair[0]
            )));
        }
    }
    Ok(())
}

impl Table {
    pub fn validate(&self, what: &str) -> Result<(), LibertyError> {
        let (rows, columns) = self.shape();
        if rows == 0 || columns == 0 {
            return Err(LibertyError::invalid(format!(
                "{what} has an empty index ({rows} by {columns})"
            )));
        }
        if self.values.len() != rows {
            return Err(LibertyError::invalid(format!(
                "{what} has {} value rows for {rows} index_1 entries",
                self.values.len()
            )));
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != columns {
                return Err(LibertyError::invalid(format!(
                    "{what} row {i} has {} values for {columns} index_2 entries",
                    row.len()
                )));
            }
        }

        for (k, &slew) in self.index_1.iter().enumerate() {
            positive(slew, &format!("{what} index_1 entry {k} (input transition)"))?;
        }
        for (k, &load) in self.index_2.iter().enumerate() {
            positive(load, &format!("{what} index_2 entry {k} (load capacitance)"))?;
        }
        increasing(&self.index_1, &format!("{what} index_1"))?;
        increasing(&self.index_2, &format!("{what} index_2"))?;

        for (i, row) in self.values.iter().enumerate() {
            for (j, &value) in row.iter().enumerate() {
                finite(value, &format!("{what} value [{i}][{j}]"))?;
            }
        }
        Ok(())
    }
}

impl Corner {
    pub fn validate(&self) -> Result<(), LibertyError> {
        quotable(&self.name, "corner name")?;
        positive(self.vdd, &format!("corner {} vdd", self.name))?;
        finite(self.temp, &format!("corner {} temperature", self.name))?;
        finite(self.process, &format!("corner {} process", self.name))
    }
}

impl Cell {
    pub fn validate(&self) -> Result<(), LibertyError> {
        let cell = format!("cell {}", self.name);
        quotable(&self.name, "cell name")?;
        positive(self.area, &format!("{cell} area"))?;
        if let Some(footprint) = &self.footprint {
            quotable(footprint, &format!("{cell} footprint"))?;
        }

        // Leakage states
        if self.leakage.is_empty() {
            return Err(LibertyError::invalid(format!("{cell} has no leakage state")));
        }
        for state in &self.leakage {
            let what = match &state.when {
                Some(when) => format!("{cell} leakage when \"{when}\""),
                None => format!("{cell} leakage"),
            };
            if let Some(when) = &state.when {
                quotable(when, &what)?;
            }
            finite(state.power, &what)?;
            if state.power < 0.0 {
                return Err(LibertyError::invalid(format!("{what} is negative ({:e} W)", state.power)));
            }
        }

        // Pins
        if self.outputs.is_empty() {
            return Err(LibertyError::invalid(format!("{cell} has no output pin")));
        }
        let pin_names = self
            .inputs
            .iter()
            .map(|pin| pin.name.as_str())
            .chain(self.outputs.iter().map(|pin| pin.name.as_str()));
        unique(pin_names, &format!("{cell} pin"))?;

        for pin in &self.inputs {
            let what = format!("{cell} pin {}", pin.name);
            quotable(&pin.name, &format!("{cell} pin name"))?;
            positive(pin.rise_capacitance, &format!("{what} rise_capacitance"))?;
            positive(pin.fall_capacitance, &format!("{what} fall_capacitance"))?;
            positive(pin.max_transition, &format!("{what} max_transition"))?;
        }

        for pin in &self.outputs {
            let what = format!("{cell} pin {}", pin.name);
            quotable(&pin.name, &format!("{cell} pin name"))?;
            quotable(&pin.function, &format!("{what} function"))?;
            positive(pin.max_capacitance, &format!("{what} max_capacitance"))?;
            positive(pin.max_transition, &format!("{what} max_transition"))?;

            for arc in &pin.arcs {
                let what = format!("{what} {}", arc.describe());
                if !self.inputs.iter().any(|input| input.name == arc.related_pin) {
                    return Err(LibertyError::invalid(format!(
                        "{what} names related_pin {} that is not an input of the cell",
                        arc.related_pin
                    )));
                }
                if !TIMING_SENSES.contains(&arc.timing_sense.as_str()) {
                    return Err(LibertyError::invalid(format!(
                        "{what} has timing_sense `{}`",
                        arc.timing_sense
                    )));
                }
                if let Some(when) = &arc.when {
                    quotable(when, &format!("{what} when"))?;
                }
                for (name, table) in arc.tables() {
                    table.validate(&format!("{what} {name}"))?;
                }
            }
        }
        Ok(())
    }
}

impl Library {
    pub fn validate(&self) -> Result<(), LibertyError> {
        quotable(&self.name, "library name")?;
        quotable(&self.comment, "library comment")?;
        self.corner.validate()?;
        if self.cells.is_empty() {
            return Err(LibertyError::invalid(format!("library {} has no cell", self.name)));
        }
        unique(self.cells.iter().map(|cell| cell.name.as_str()), "cell")?;
        for cell in &self.cells {
            cell.validate()?;
        }
        Ok(())
    }
}
