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

/// The shifted IG, density f(x - gamma; mu, lambda); at the normal limit the profile
/// likelihood's maximum lay at the far end of the location search, and the fit is the
/// normal of `mean` and `sd`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ShiftedIg {
    pub gamma:        f64,
    pub mu:           f64,
    pub lambda:       f64,
    pub normal_limit: bool,
    pub mean:         f64,
    pub sd:           f64,
}

/// The plain IG, location 0.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PlainIg {
    pub mu:     f64,
    pub lambda: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Lognormal {
    pub mu_log:    f64,
    pub sigma_log: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Normal {
    pub mean: f64,
    pub sd:   f64,
}

/// One family's fit and its figures, or the reason it could not be fitted.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case", deny_unknown_fields)]
pub enum Family<P> {
    Fitted { parameters: P, figures: Figures },
    NotDefined { reason: String },
}

/// Failed samples, k of n, with the 95% Clopper-Pearson interval of their share.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Failures {
    pub k:    u64,
    pub n:    u64,
    pub low:  f64,
    pub high: f64,
}

/// The four families fitted to one engine's samples of one edge and judged against the
/// samples of `judged_against`, failures entering the judged CDF as its defect.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EngineFit {
    pub engine:         String,
    pub judged_against: String,
    pub n:              u64,
    pub switched:       u64,
    pub slow:           u64,
    pub failures:       Failures,
    pub shifted_ig:     Family<ShiftedIg>,
    pub plain_ig:       Family<PlainIg>,
    pub lognormal:      Family<Lognormal>,
    pub normal:         Family<Normal>,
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
    pub window:           f64,
    /// The ngspice samples' fits, then the solver's replays of the same seeds.
    pub fits:             Vec<EngineFit>,
}

/// One family's figures at every grid point, none where it could not be fitted.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridFigures {
    pub average:       Vec<Vec<Option<f64>>>,
    pub pointwise_max: Vec<Vec<Option<f64>>>,
    pub ks:            Vec<Vec<Option<f64>>>,
}

/// One arc and output edge's shifted IG over its grid from one engine, every table
/// [index_1][index_2] with index_1 the input transition and index_2 the load; each point's
/// fits are judged against its own samples.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct IgGrid {
    pub cell:         String,
    pub related_pin:  String,
    pub output:       String,
    #[serde(deserialize_with = "present")]
    pub when:         Option<String>,
    pub output_edge:  String,
    pub engine:       String,
    pub index_1:      Vec<f64>,
    pub index_2:      Vec<f64>,
    pub n:            Vec<Vec<u64>>,
    pub slow:         Vec<Vec<u64>>,
    pub failed:       Vec<Vec<u64>>,
    pub gamma:        Vec<Vec<f64>>,
    pub mu:           Vec<Vec<f64>>,
    pub lambda:       Vec<Vec<f64>>,
    pub normal_limit: Vec<Vec<bool>>,
    pub mean:         Vec<Vec<f64>>,
    pub sd:           Vec<Vec<f64>>,
    pub shifted_ig:   GridFigures,
    pub plain_ig:     GridFigures,
    pub lognormal:    GridFigures,
    pub normal:       GridFigures,
}

/// An edge whose model is not written, with the reason and the shifted IG's average
/// deviation where it has one.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub cell:        String,
    pub related_pin: String,
    pub output:      String,
    pub output_edge: String,
    pub reason:      String,
    #[serde(deserialize_with = "present")]
    pub average:     Option<f64>,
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

impl<P> Family<P> {
    fn validate(&self, what: &str, numbers: impl Fn(&P) -> Vec<(&'static str, f64)>) -> Result<(), LibertyError> {
        match self {
            Family::Fitted { parameters, figures } => {
                for (name, value) in numbers(parameters) {
                    finite(value, &format!("{what}.{name}"))?;
                }
                figures.validate(&format!("{what}.figures"))
            }
            Family::NotDefined { reason } if reason.trim().is_empty() => {
                Err(LibertyError::invalid(format!("IG file: {what} is not defined and gives no reason")))
            }
            Family::NotDefined { .. } => Ok(()),
        }
    }
}

impl Failures {
    fn validate(&self, what: &str) -> Result<(), LibertyError> {
        let share_ok = |p: f64| p.is_finite() && (0.0..=1.0).contains(&p);
        if self.k > self.n || !share_ok(self.low) || !share_ok(self.high) || self.low > self.high {
            return Err(LibertyError::invalid(format!(
                "IG file: {what} gives {} of {} failed with the interval {} to {}",
                self.k, self.n, self.low, self.high
            )));
        }
        Ok(())
    }
}

impl EngineFit {
    fn validate(&self, what: &str) -> Result<(), LibertyError> {
        if self.switched + self.slow + self.failures.k != self.n || self.failures.n != self.n {
            return Err(LibertyError::invalid(format!(
                "IG file: {what} counts {} switched, {} slow and {} failed of {} samples",
                self.switched, self.slow, self.failures.k, self.n
            )));
        }
        self.failures.validate(&format!("{what}.failures"))?;
        self.shifted_ig.validate(&format!("{what}.shifted_ig"), |p| {
            vec![("gamma", p.gamma), ("mu", p.mu), ("lambda", p.lambda), ("mean", p.mean), ("sd", p.sd)]
        })?;
        self.plain_ig.validate(&format!("{what}.plain_ig"), |p| vec![("mu", p.mu), ("lambda", p.lambda)])?;
        self.lognormal.validate(&format!("{what}.lognormal"), |p| vec![("mu_log", p.mu_log), ("sigma_log", p.sigma_log)])?;
        self.normal.validate(&format!("{what}.normal"), |p| vec![("mean", p.mean), ("sd", p.sd)])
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
        ];
        for (name, value) in numbers {
            finite(value, &format!("{what}.{name}"))?;
        }
        if self.fits.is_empty() {
            return Err(LibertyError::invalid(format!("IG file: {what} holds no fit")));
        }
        for (k, fit) in self.fits.iter().enumerate() {
            fit.validate(&format!("{what}.fits[{k}]"))?;
        }
        Ok(())
    }
}

fn shape<T>(table: &[Vec<T>], rows: usize, columns: usize, what: &str) -> Result<(), LibertyError> {
    if table.len() != rows || table.iter().any(|row| row.len() != columns) {
        return Err(LibertyError::invalid(format!("IG file: {what} is not {rows} by {columns}")));
    }
    Ok(())
}

fn finite_table(table: &[Vec<f64>], rows: usize, columns: usize, what: &str) -> Result<(), LibertyError> {
    shape(table, rows, columns, what)?;
    for (i, row) in table.iter().enumerate() {
        for (j, value) in row.iter().enumerate() {
            finite(*value, &format!("{what}[{i}][{j}]"))?;
        }
    }
    Ok(())
}

impl GridFigures {
    fn validate(&self, rows: usize, columns: usize, what: &str) -> Result<(), LibertyError> {
        for (name, table) in [("average", &self.average), ("pointwise_max", &self.pointwise_max), ("ks", &self.ks)] {
            shape(table, rows, columns, &format!("{what}.{name}"))?;
            for (i, row) in table.iter().enumerate() {
                for (j, value) in row.iter().enumerate() {
                    if let Some(value) = value {
                        finite(*value, &format!("{what}.{name}[{i}][{j}]"))?;
                    }
                }
            }
        }
        Ok(())
    }
}

impl IgGrid {
    fn validate(&self, what: &str) -> Result<(), LibertyError> {
        edge(&self.output_edge, what)?;
        let (rows, columns) = (self.index_1.len(), self.index_2.len());
        for (k, value) in self.index_1.iter().chain(&self.index_2).enumerate() {
            finite(*value, &format!("{what}.index[{k}]"))?;
        }
        shape(&self.n, rows, columns, &format!("{what}.n"))?;
        shape(&self.slow, rows, columns, &format!("{what}.slow"))?;
        shape(&self.failed, rows, columns, &format!("{what}.failed"))?;
        shape(&self.normal_limit, rows, columns, &format!("{what}.normal_limit"))?;
        for (name, table) in [
            ("gamma",  &self.gamma),
            ("mu",     &self.mu),
            ("lambda", &self.lambda),
            ("mean",   &self.mean),
            ("sd",     &self.sd),
        ] {
            finite_table(table, rows, columns, &format!("{what}.{name}"))?;
        }
        for (name, figures) in [
            ("shifted_ig", &self.shifted_ig),
            ("plain_ig",   &self.plain_ig),
            ("lognormal",  &self.lognormal),
            ("normal",     &self.normal),
        ] {
            figures.validate(rows, columns, &format!("{what}.{name}"))?;
        }
        for (name, table) in [
            ("average",       &self.shifted_ig.average),
            ("pointwise_max", &self.shifted_ig.pointwise_max),
            ("ks",            &self.shifted_ig.ks),
        ] {
            if table.iter().flatten().any(Option::is_none) {
                return Err(LibertyError::invalid(format!("IG file: {what}.shifted_ig.{name} has a point without a figure")));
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
            if let Some(average) = left.average {
                finite(average, &format!("{what}.average"))?;
            }
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Text
// ----------------------------------------------------------------------------

pub fn write_ig_file(file: &IgFile) -> Result<String, LibertyError> {
    file.validate()?;
    let text = serde_json::to_string_pretty(file)
        .map_err(|error| LibertyError::Json { message: error.to_string() })?;
    let mut text = scalar_arrays_on_one_line(&text);
    text.push('\n');
    Ok(text)
}

/// Pretty JSON with every array that holds only numbers, booleans and nulls on one line, so
/// a table row reads as a row and the grid tables stay a fraction of their pretty size.
fn scalar_arrays_on_one_line(pretty: &str) -> String {
    let lines: Vec<&str> = pretty.lines().collect();
    let scalar = |line: &str| {
        let item = line.trim().trim_end_matches(',');
        !item.is_empty() && !item.contains(['{', '}', '[', ']', '"'])
    };
    let mut out = String::with_capacity(pretty.len());
    let mut k = 0;
    while k < lines.len() {
        let line = lines[k];
        if line.ends_with('[') {
            let end = (k + 1..lines.len()).find(|&m| !scalar(lines[m]));
            if let Some(end) = end.filter(|&m| m > k + 1 && lines[m].trim_start().starts_with(']')) {
                let items: Vec<&str> = lines[k + 1..end].iter().map(|l| l.trim().trim_end_matches(',')).collect();
                out.push_str(line);
                out.push_str(&items.join(", "));
                out.push_str(lines[end].trim_start());
                out.push('\n');
                k = end + 1;
                continue;
            }
        }
        out.push_str(line);
        out.push('\n');
        k += 1;
    }
    out.pop();
    out
}

pub fn read_ig_file(text: &str) -> Result<IgFile, LibertyError> {
    let file: IgFile =
        serde_json::from_str(text).map_err(|error| LibertyError::Json { message: error.to_string() })?;
    file.validate()?;
    Ok(file)
}
