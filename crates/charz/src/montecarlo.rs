// ---------------------------------------------------------------------------
// montecarlo.rs : mismatch samples at the reference point, one deck per seed
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell};
use crate::setup::Setup;
use crate::transient::{alter_lines, measure_lines, source_lines, Edge, Stimulus, SETTLE_SHARE};
use ngspice::{Error as SpiceError, Output};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// The sample window is this many times the nominal window at the point.
pub const WINDOW_FACTOR: f64 = 8.0;

/// An arc and the stimulus of its reference point.
#[derive(Debug, Clone)]
pub struct ArcPoint {
    pub arc:      ArcSpec,
    pub stimulus: Stimulus,
}

/// One output edge of one sample.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub enum EdgeSample {
    Switched(Edge),
    /// The output did not settle at the new rail inside the window; the level it reached.
    NotSwitched { level: f64 },
}

/// Both output edges of one arc in one sample.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct ArcSample {
    pub rise: EdgeSample,
    pub fall: EdgeSample,
}

/// Everything one sample deck gave.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sample {
    pub section: String,
    pub seed:    u64,
    pub arcs:    Vec<ArcSample>,
    pub delvto:  BTreeMap<String, f64>,
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// ngspice vector of a device's threshold shift.
pub fn delvto_vector(path: &str) -> String {
    format!("@{path}[delvto]")
}

/// One deck: every arc and edge of one sample, changed by alter only.
pub fn sample_deck(setup: &Setup, cell: &Cell, points: &[ArcPoint], section: &str, seed: u64) -> Result<String, String> {
    let corner = &setup.corner;
    let first = points.first().ok_or("no arc to sample")?;
    let prints: Vec<String> =
        cell.subckt.devices.iter().map(|d| format!("print {}", delvto_vector(&d.instance_path("x1")))).collect();

    let mut analyses = Vec::new();
    for (k, point) in points.iter().enumerate() {
        analyses.extend(alter_lines(setup, cell, &point.arc, &point.stimulus));
        analyses.push(point.stimulus.tran());
        analyses.extend(measure_lines(setup, cell, &point.arc, &point.stimulus, &format!("a{k}")));
        analyses.extend(prints.iter().cloned());
    }
    let template = setup.template("montecarlo.sp")?;
    spice::fill(
        &template,
        &[
            ("seed", seed.to_string()),
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("models", setup.models.display().to_string()),
            ("section", section.to_string()),
            ("netlist", setup.netlist.display().to_string()),
            ("temp", format!("{}", corner.temp)),
            ("vdd", format!("{}", corner.vdd)),
            ("sources", source_lines(setup, cell, &first.arc, &first.stimulus)),
            ("connections", cell.connections()),
            ("subckt", cell.full.clone()),
            ("output", cell.output.to_ascii_lowercase()),
            ("load", crate::setup::num(first.stimulus.load)),
            ("analyses", analyses.join("\n")),
        ],
    )
    .map_err(|e| e.to_string())
}

// ---------------------------------------------------------------------------
// Reading a sample
// ---------------------------------------------------------------------------

/// Each device's threshold shift; it must be printed after every analysis and never change.
pub fn check_delvto(cell: &Cell, output: &Output, analyses: usize) -> Result<BTreeMap<String, f64>, String> {
    let mut shifts = BTreeMap::new();
    for device in &cell.subckt.devices {
        let path   = device.instance_path("x1");
        let values = output.all(&delvto_vector(&path));
        if values.len() != analyses {
            return Err(format!("{}: delvto of {path} printed {} times for {analyses} analyses", output.tag, values.len()));
        }
        if values.iter().any(|v| *v != values[0]) {
            return Err(format!("{}: delvto of {path} changed between analyses: {values:?}", output.tag));
        }
        shifts.insert(path, values[0]);
    }
    Ok(shifts)
}

fn measured(output: &Output, name: &str) -> Result<Option<f64>, String> {
    match output.get(name) {
        Ok(v) => Ok(Some(v)),
        Err(SpiceError::Measure { .. }) => Ok(None),
        Err(e) => Err(e.to_string()),
    }
}

/// Both edges of one arc; an edge whose output has not reached its new rail did not switch.
pub fn read_arc(setup: &Setup, arc: &ArcSpec, output: &Output, prefix: &str) -> Result<ArcSample, String> {
    let vdd = setup.corner.vdd;
    let tol = SETTLE_SHARE * vdd;
    let first_rises = !arc.output_starts_high();
    let rail = |rises: bool| if rises { vdd } else { 0.0 };
    let level = |name: &str| output.get(&format!("{prefix}_{name}")).map_err(|e| e.to_string());
    let (y1, y2) = (level("y1")?, level("y2")?);

    let edge = |n: u8, y: f64, rises: bool| -> Result<EdgeSample, String> {
        let delay = measured(output, &format!("{prefix}_d{n}"))?;
        let slew  = measured(output, &format!("{prefix}_s{n}"))?;
        match (delay, slew) {
            (Some(delay), Some(slew)) if (y - rail(rises)).abs() <= tol && slew > 0.0 => {
                Ok(EdgeSample::Switched(Edge { delay, slew }))
            }
            _ => Ok(EdgeSample::NotSwitched { level: y }),
        }
    };
    let one = edge(1, y1, first_rises)?;
    // the second edge starts from the first one's rail, so it is not measured when that failed
    let two = match one {
        EdgeSample::NotSwitched { .. } => EdgeSample::NotSwitched { level: y2 },
        EdgeSample::Switched(_) => edge(2, y2, !first_rises)?,
    };
    Ok(if first_rises { ArcSample { rise: one, fall: two } } else { ArcSample { rise: two, fall: one } })
}

/// Runs one sample deck and reads it.
pub fn run_sample(setup: &Setup, cell: &Cell, points: &[ArcPoint], section: &str, seed: u64) -> Result<Sample, String> {
    let deck = sample_deck(setup, cell, points, section, seed)?;
    let tag  = format!("mc-{}-{}-{section}-{seed}", setup.corner.name, cell.name);
    let out  = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
    read_sample(setup, cell, points, section, seed, &out)
}

/// Reads a finished sample deck's output.
pub fn read_sample(
    setup: &Setup,
    cell: &Cell,
    points: &[ArcPoint],
    section: &str,
    seed: u64,
    out: &Output,
) -> Result<Sample, String> {
    let delvto = check_delvto(cell, out, points.len())?;
    let arcs = points
        .iter()
        .enumerate()
        .map(|(k, p)| read_arc(setup, &p.arc, out, &format!("a{k}")))
        .collect::<Result<Vec<_>, _>>()?;
    Ok(Sample { section: section.to_string(), seed, arcs, delvto })
}

/// Runs every seed in parallel, one deck and one ngspice process each.
pub fn run_samples(setup: &Setup, cell: &Cell, points: &[ArcPoint], seeds: &[u64]) -> Result<Vec<Sample>, String> {
    seeds
        .par_iter()
        .map(|&seed| run_sample(setup, cell, points, &setup.corner.mismatch, seed))
        .collect()
}
