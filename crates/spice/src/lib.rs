// ---------------------------------------------------------------------------
// lib.rs : kit subcircuit reader and deck templates
// ---------------------------------------------------------------------------

pub mod netlist;
pub mod template;

pub use netlist::{read_subckt, Device, Subckt};
pub use template::fill;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    Syntax { line: usize, text: String },
    MissingSubckt(String),
    UnknownDevice { line: usize, model: String },
    Template(String),
    Io(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Syntax { line, text } => write!(f, "netlist line {line}: cannot read '{text}'"),
            Error::MissingSubckt(name) => write!(f, "netlist: no subcircuit {name}"),
            Error::UnknownDevice { line, model } => {
                write!(f, "netlist line {line}: unknown device model {model}")
            }
            Error::Template(text) => write!(f, "deck template: {text}"),
            Error::Io(text) => write!(f, "netlist: {text}"),
        }
    }
}

impl std::error::Error for Error {}
