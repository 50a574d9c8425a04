// ============================================================================
// lib.rs : Liberty reader, writer and IG parameter file
// ============================================================================

mod coverage;
mod error;
mod header;
mod ig;
mod model;
mod parse;
mod tables;
mod units;
mod write;

pub use error::LibertyError;
pub use header::{
    read_header, Header, PgPin, PgStyle, RelatedPins, Thresholds, VoltageMap, REFERENCE_CELL,
};
pub use coverage::{carries_lvf, missing_sigma};
pub use ig::{
    read_ig_file, write_ig_file, EngineFit, Failures, Family, Figures, GridFigures, IgArc, IgFile, IgGrid, LeftOut,
    Lognormal, Normal, PlainIg, ShiftedIg, SiUnits, CAPACITANCE_UNIT, TIME_UNIT,
};
pub use model::{
    Arc, Cell, Corner, InputPin, Leakage, Library, Lvf, OutputPin, Table, TIMING_SENSES,
};
pub use parse::{parse_str, read_file, Complex, Group, Simple, Statement, Value};
pub use tables::{library_from_group, read_tables};
pub use units::{unit_value, CapacitiveLoadUnit, Unit, Units};
pub use write::{format_number, template_name, write_library};
