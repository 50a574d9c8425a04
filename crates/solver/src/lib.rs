// ---------------------------------------------------------------------------
// lib.rs : table-driven transient solver for cells and chains
// ---------------------------------------------------------------------------

pub mod circuit;
pub mod linear;
pub mod measure;
pub mod transient;
pub mod waveform;

pub use circuit::{Circuit, TableSet, GROUND};
pub use transient::{Options, Solver, Stats, Trace};
pub use waveform::Waveform;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    Netlist(String),
    Table(String),
    Singular(String),
    NoConvergence { time: f64, node: String, halvings: usize },
    StepLimit { steps: usize, time: f64 },
    Measure(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Netlist(text) => write!(f, "solver netlist: {text}"),
            Error::Table(text) => write!(f, "solver device: {text}"),
            Error::Singular(text) => write!(f, "solver: {text}"),
            Error::NoConvergence { time, node, halvings } => {
                write!(f, "solver: no convergence at {time:e} s after {halvings} step halvings, worst node {node}")
            }
            Error::StepLimit { steps, time } => write!(f, "solver: step limit of {steps} reached at {time:e} s"),
            Error::Measure(text) => write!(f, "solver measurement: {text}"),
        }
    }
}

impl std::error::Error for Error {}
