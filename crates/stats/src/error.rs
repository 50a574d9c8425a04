// ============================================================================
// error.rs  Error type of the stats crate
// ============================================================================

use std::fmt;

/// Every failure of a fit, figure, floor or draw in this crate.
#[derive(Debug, Clone, PartialEq)]
pub enum StatsError {
    /// The sample holds fewer values than the operation needs.
    TooFewSamples { needed: usize, found: usize },
    /// A sample value is NaN or infinite.
    NonFiniteSample { index: usize, value: f64 },
    /// A sample value plus the offset is zero or negative.
    NonPositiveSample { index: usize, value: f64, offset: f64 },
    /// The time offset is NaN or infinite.
    NonFiniteOffset { offset: f64 },
    /// Every sample value is the same, so no spread can be fitted.
    ZeroSpread,
    /// A fitted quantity came out NaN, infinite or zero.
    NotRepresentable { quantity: &'static str, value: f64 },
    /// The CDF returned a value outside [0, 1] or NaN.
    CdfOutOfRange { x: f64, value: f64 },
    /// A named figure is NaN or infinite.
    NonFiniteFigure { name: String, value: f64 },
    /// The list of figures is empty.
    NoFigures,
    /// A distribution parameter is not a positive finite number.
    InvalidParameter { name: &'static str, value: f64 },
    /// A count is below its minimum.
    CountTooSmall { name: &'static str, value: usize, minimum: usize },
    /// The generator state is all zero, which xoshiro256** never leaves.
    ZeroGeneratorState,
    /// A per-output parameter is NaN or infinite.
    NonFiniteParameter { output: usize, position: usize, value: f64 },
    /// A cumulative delay of one sample is NaN or infinite.
    NonFiniteDelay { row: usize, output: usize, value: f64 },
    /// A row of per-sample delays differs in length from the first row.
    RaggedRows { row: usize, length: usize, expected: usize },
    /// An output past the short chain has an edge with no increment inside it.
    MissingIncrement { output: usize, rising: bool },
}

impl fmt::Display for StatsError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Self::TooFewSamples { needed, found } => {
                write!(f, "sample holds {found} values, at least {needed} are needed")
            }
            Self::NonFiniteSample { index, value } => {
                write!(f, "sample value at index {index} is {value}, not a finite number")
            }
            Self::NonPositiveSample { index, value, offset } if *offset == 0.0 => write!(
                f,
                "sample value at index {index} is {value}, the distribution needs positive values"
            ),
            Self::NonPositiveSample { index, value, offset } => write!(
                f,
                "sample value at index {index} is {value}, which plus offset {offset} is not positive"
            ),
            Self::NonFiniteOffset { offset } => {
                write!(f, "offset is {offset}, not a finite number")
            }
            Self::ZeroSpread => write!(f, "every sample value is the same, the spread is zero"),
            Self::NotRepresentable { quantity, value } => {
                write!(f, "fitted {quantity} is {value}, outside the range of f64 arithmetic")
            }
            Self::CdfOutOfRange { x, value } => {
                write!(f, "CDF at {x} is {value}, outside [0, 1]")
            }
            Self::NonFiniteFigure { name, value } => {
                write!(f, "figure '{name}' is {value}, not a finite number")
            }
            Self::NoFigures => write!(f, "no figures were given to pick the worst from"),
            Self::InvalidParameter { name, value } => {
                write!(f, "parameter {name} is {value}, a positive finite number is needed")
            }
            Self::CountTooSmall { name, value, minimum } => {
                write!(f, "{name} is {value}, at least {minimum} is needed")
            }
            Self::ZeroGeneratorState => write!(f, "generator state is all zero"),
            Self::NonFiniteParameter { output, position, value } => {
                write!(f, "parameter {position} of output {output} is {value}, not a finite number")
            }
            Self::NonFiniteDelay { row, output, value } => {
                write!(f, "delay of row {row} at output {output} is {value}, not a finite number")
            }
            Self::RaggedRows { row, length, expected } => {
                write!(f, "row {row} holds {length} delays, the first row holds {expected}")
            }
            Self::MissingIncrement { output, rising } => {
                let edge = if *rising { "rising" } else { "falling" };
                write!(f, "output {output} is {edge}, no {edge} output of the short chain has an increment")
            }
        }
    }
}

impl std::error::Error for StatsError {}
