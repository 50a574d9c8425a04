// ---------------------------------------------------------------------------
// lib.rs : device tables from ngspice sweeps and their cubic lookup
// ---------------------------------------------------------------------------

pub mod axis;
pub mod check;
pub mod delvto;
pub mod file;
pub mod profile;
pub mod range;
pub mod raw;
pub mod store;
pub mod sweep;
pub mod table;

pub use axis::Axis;
pub use range::Range;
pub use store::{Built, Store};
pub use table::{DeviceSize, Point, Slice, Table, TableSpec, Terminals};

use std::fmt;

// ---------------------------------------------------------------------------
// Errors
// ---------------------------------------------------------------------------

#[derive(Debug)]
pub enum Error {
    Axis(String),
    Header(String),
    File(String),
    Raw(String),
    Table(String),
    Outside(String),
    Deck(String),
    Check(String),
    Simulator(String),
    Io(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Axis(text) => write!(f, "table axis: {text}"),
            Error::Header(text) => write!(f, "table header: {text}"),
            Error::File(text) => write!(f, "table file: {text}"),
            Error::Raw(text) => write!(f, "sweep output: {text}"),
            Error::Table(text) => write!(f, "table: {text}"),
            Error::Outside(text) => write!(f, "lookup outside the table: {text}"),
            Error::Deck(text) => write!(f, "table deck: {text}"),
            Error::Check(text) => write!(f, "table check: {text}"),
            Error::Simulator(text) => write!(f, "{text}"),
            Error::Io(text) => write!(f, "table: {text}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<ngspice::Error> for Error {
    fn from(e: ngspice::Error) -> Self {
        Error::Simulator(e.to_string())
    }
}
