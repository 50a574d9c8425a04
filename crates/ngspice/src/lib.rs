// ---------------------------------------------------------------------------
// lib.rs : ngspice batch runner, output parser and deck-key cache
// ---------------------------------------------------------------------------

pub mod cache;
pub mod output;
pub mod runner;

pub use cache::{deck_key, Cache};
pub use output::{parse, Output, END_MARK};
pub use runner::Runner;

use std::fmt;

// ---------------------------------------------------------------------------
// Errors
// ---------------------------------------------------------------------------

#[derive(Debug)]
pub enum Error {
    Io(String),
    Simulator { tag: String, line: String },
    Truncated { tag: String },
    Measure { tag: String, name: String },
    Missing { tag: String, name: String },
    Cache(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Io(text) => write!(f, "ngspice: {text}"),
            Error::Simulator { tag, line } => write!(f, "ngspice run {tag}: error: {line}"),
            Error::Truncated { tag } => {
                write!(f, "ngspice run {tag}: output ends before the {END_MARK} line")
            }
            Error::Measure { tag, name } => write!(f, "ngspice run {tag}: measurement {name} failed"),
            Error::Missing { tag, name } => write!(f, "ngspice run {tag}: no value for {name}"),
            Error::Cache(text) => write!(f, "ngspice cache: {text}"),
        }
    }
}

impl std::error::Error for Error {}
