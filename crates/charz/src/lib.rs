// ---------------------------------------------------------------------------
// lib.rs : measurements, arcs, grids and Monte Carlo for cumdelay
// ---------------------------------------------------------------------------

pub mod cell;
pub mod chain;
pub mod config;
pub mod draws;
pub mod engine;
pub mod leakage;
pub mod lef;
pub mod logic;
pub mod montecarlo;
pub mod nominal;
pub mod pincap;
pub mod replay;
pub mod setup;
pub mod switch;
pub mod table;
pub mod transient;

pub use cell::{ArcSpec, Cell};
pub use config::{Config, Corner};
pub use setup::{Setup, Thresholds};
