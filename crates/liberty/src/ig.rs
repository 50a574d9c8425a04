// ============================================================================
// ig.rs : inverse Gaussian parameter file beside the Liberty
// ============================================================================

use serde::de::Error as _;
use serde::ser::SerializeStruct;
use serde::{Deserialize, Deserializer, Serialize, Serializer};

use crate::error::LibertyError;
use crate::model::Corner;

pub const TIME_UNIT:        &str = "s";
pub const CAPACITANCE_UNIT: &str = "F";

// ----------------------------------------------------------------------------
// File model
// ----------------------------------------------------------------------------

/// The `units` block. Every time in the file is in seconds and every load in
/// farads, and reading refuses any other block.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct SiUnits;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Figures {
    pub average:       f64,
    pub pointwise:     [f64; 5],
    pub pointwise_max: f64,
    pub ks:            f64,
    pub average_floor: f64,
    pub ks_floor:      f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IgArc {
    pub cell:             String,
    pub related_pin:      String,
    pub output:           String,
    #[serde(deserialize_with = "present")]
    pub when:             Option<String>,
    pub output_edge:      String,
    pub input_transition: f64,
    pub load:             f64,
    pub nominal_delay:    f64,
    pub n:                u64,
    pub non_switching:    u64,
    pub window:           f64,
    pub offset:           f64,
    pub mu:               f64,
    pub lambda:           f64,
    pub normal_mean:      f64,
    pub normal_sd:        f64,
    pub lognormal_mu:     f64,
    pub lognormal_sigma:  f64,
    pub ig:               Figures,
    pub normal:           Figures,
    pub lognormal:        Figures,
    /// The same families fitted to the solver's replays of the same seeds, judged against
    /// the ngspice samples.
    #[serde(deserialize_with = "present")]
    pub solver:           Option<SolverFit>,
}

/// Fits to the solver's replays of exactly the ngspice seeds at the reference point.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SolverFit {
    pub n:             u64,
    pub non_switching: u64,
    pub offset:        f64,
    pub mu:            f64,
    pub lambda:        f64,
    pub ig:            Figures,
    pub normal:        Figures,
    pub lognormal:     Figures,
}

/// One arc and output edge's IG over its grid from one engine, every table [index_1][index_2]
/// with index_1 the input transition and index_2 the load; each point's fit is judged
/// against its own samples.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IgGrid {
    pub cell:          String,
    pub related_pin:   String,
    pub output:        String,
    #[serde(deserialize_with = "present")]
    pub when:          Option<String>,
    pub output_edge:   String,
    pub engine:        String,
    pub index_1:       Vec<f64>,
    pub index_2:       Vec<f64>,
    pub n:             Vec<Vec<u64>>,
    pub non_switching: Vec<Vec<u64>>,
    pub offset:        Vec<Vec<f64>>,
    pub mu:            Vec<Vec<f64>>,
    pub lambda:        Vec<Vec<f64>>,
    pub average:       Vec<Vec<f64>>,
    pub pointwise_max: Vec<Vec<f64>>,
    pub ks:            Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub cell:        String,
    pub related_pin: String,
    pub output:      String,
    pub output_edge: String,
    pub reason:      String,
    pub average:     f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IgFile {
    pub units:     SiUnits,
    pub library:   String,
    pub corner:    Corner,
    pub generator: String,
    pub run:       String,
    pub engine:    String,
    pub seeds:     Vec<u64>,
    pub section:   String,
    pub arcs:      Vec<IgArc>,
    pub grid:      Vec<IgGrid>,
    pub left_out:  Vec<LeftOut>,
}

// An Option field read through this function must be present in the file,
// written as null when empty, because serde would otherwise take a missing
// field as None.
fn present<'de, D, T>(deserializer: D) -> Result<Option<T>, D::Error>
where
    D: Deserializer<'de>,
    T: Deserialize<'de>,
{
    Option::<T>::deserialize(deserializer)
}

// ----------------------------------------------------------------------------
// Units block
// ----------------------------------------------------------------------------

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct UnitsBlock {
    time:        String,
    capacitance: String,
}

impl Serialize for SiUnits {
    fn serialize<S: Serializer>(&self, serializer: S) -> Result<S::Ok, S::Error> {
        let mut block = serializer.serialize_struct("SiUnits", 2)?;
        block.serialize_field("time", TIME_UNIT)?;
        block.serialize_field("capacitance", CAPACITANCE_UNIT)?;
        block.end()
    }
}

impl<'de> Deserialize<'de> for SiUnits {
    fn deserialize<D: Deserializer<'de>>(deserializer: D) -> Result<Self, D::Error> {
        let block = UnitsBlock::deserialize(deserializer)?;
        if block.time != TIME_UNIT || block.capacitance != CAPACITANCE_UNIT {
            return Err(D::Error::custom(format!(
                "units block gives time in \"{}\" and capacitance in \"{}\", \
                 the file must be in \"{TIME_UNIT}\" and \"{CAPACITANCE_UNIT}\"",
                block.time, block.capacitance
            )));
        }
        Ok(SiUnits)
    }
}

// ----------------------------------------------------------------------------
// Validation
// ----------------------------------------------------------------------------

fn finite(value: f64, what: &str) -> Result<(), LibertyError> {
    if value.is_finite() {
        Ok(())
    } else {
        Err(LibertyError::invalid(format!("IG file: {what} is {value}, not a finite number")))
    }
}

fn edge(text: &str, what: &str) -> Result<(), LibertyError> {
    match text {
        "rise" | "fall" => Ok(()),
        other => Err(LibertyError::invalid(format!(
            "IG file: {what} output_edge is `{other}`, not rise or fall"
        ))),
    }
}

impl Figures {
    fn validate(&self, what: &str) -> Result<(), LibertyError> {
        finite(self.average, &format!("{what}.average"))?;
        for (k, &value) in self.pointwise.iter().enumerate() {
            finite(value, &format!("{what}.pointwise[{k}]"))?;
        }
        finite(self.pointwise_max, &format!("{what}.pointwise_max"))?;
        finite(self.ks, &format!("{what}.ks"))?;
        finite(self.average_floor, &format!("{what}.average_floor"))?;
        finite(self.ks_floor, &format!("{what}.ks_floor"))
    }
}

impl IgArc {
    fn validate(&self, what: &str) -> Result<(), LibertyError> {
        edge(&self.output_edge, what)?;
        let numbers = [
            ("input_transition", self.input_transition),
            ("load",             self.load),
            ("nominal_delay",    self.nominal_delay),
            ("window",           self.window),
            ("offset",           self.offset),
            ("mu",               self.mu),
            ("lambda",           self.lambda),
            ("normal_mean",      self.normal_mean),
            ("normal_sd",        self.normal_sd),
            ("lognormal_mu",     self.lognormal_mu),
            ("lognormal_sigma",  self.lognormal_sigma),
        ];
        for (name, value) in numbers {
            finite(value, &format!("{what}.{name}"))?;
        }
        self.ig.validate(&format!("{what}.ig"))?;
        self.normal.validate(&format!("{what}.normal"))?;
        self.lognormal.validate(&format!("{what}.lognormal"))?;
        if let Some(solver) = &self.solver {
            solver.validate(&format!("{what}.solver"))?;
        }
        Ok(())
    }
}

impl SolverFit {
    fn validate(&self, what: &str) -> Result<(), LibertyError> {
        for (name, value) in [("offset", self.offset), ("mu", self.mu), ("lambda", self.lambda)] {
            finite(value, &format!("{what}.{name}"))?;
        }
        self.ig.validate(&format!("{what}.ig"))?;
        self.normal.validate(&format!("{what}.normal"))?;
        self.lognormal.validate(&format!("{what}.lognormal"))
    }
}

fn shape<T>(table: &[Vec<T>], rows: usize, columns: usize, what: &str) -> Result<(), LibertyError> {
    if table.len() != rows || table.iter().any(|row| row.len() != columns) {
        return Err(LibertyError::invalid(format!("IG file: {what} is not {rows} by {columns}")));
    }
    Ok(())
}

impl IgGrid {
    fn validate(&self, what: &str) -> Result<(), LibertyError> {
        edge(&self.output_edge, what)?;
        let (rows, columns) = (self.index_1.len(), self.index_2.len());
        for (k, value) in self.index_1.iter().chain(&self.index_2).enumerate() {
            finite(*value, &format!("{what}.index[{k}]"))?;
        }
        shape(&self.n, rows, columns, &format!("{what}.n"))?;
        shape(&self.non_switching, rows, columns, &format!("{what}.non_switching"))?;
        let tables = [
            ("offset",        &self.offset),
            ("mu",            &self.mu),
            ("lambda",        &self.lambda),
            ("average",       &self.average),
            ("pointwise_max", &self.pointwise_max),
            ("ks",            &self.ks),
        ];
        for (name, table) in tables {
            shape(table, rows, columns, &format!("{what}.{name}"))?;
            for (i, row) in table.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    finite(*value, &format!("{what}.{name}[{i}][{j}]"))?;
                }
            }
        }
        Ok(())
    }
}

impl IgFile {
    pub fn validate(&self) -> Result<(), LibertyError> {
        finite(self.corner.vdd, "corner.vdd")?;
        finite(self.corner.temp, "corner.temp")?;
        finite(self.corner.process, "corner.process")?;
        for (k, arc) in self.arcs.iter().enumerate() {
            arc.validate(&format!("arcs[{k}]"))?;
        }
        for (k, grid) in self.grid.iter().enumerate() {
            grid.validate(&format!("grid[{k}]"))?;
        }
        for (k, left) in self.left_out.iter().enumerate() {
            let what = format!("left_out[{k}]");
            edge(&left.output_edge, &what)?;
            finite(left.average, &format!("{what}.average"))?;
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Text
// ----------------------------------------------------------------------------

pub fn write_ig_file(file: &IgFile) -> Result<String, LibertyError> {
    file.validate()?;
    let mut text = serde_json::to_string_pretty(file)
        .map_err(|error| LibertyError::Json { message: error.to_string() })?;
    text.push('\n');
    Ok(text)
}

pub fn read_ig_file(text: &str) -> Result<IgFile, LibertyError> {
    let file: IgFile =
        serde_json::from_str(text).map_err(|error| LibertyError::Json { message: error.to_string() })?;
    file.validate()?;
    Ok(file)
}
