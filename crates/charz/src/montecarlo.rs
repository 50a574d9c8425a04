// ---------------------------------------------------------------------------
// montecarlo.rs : mismatch samples at the reference point, one deck per seed
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell};
use crate::setup::Setup;
use crate::transient::{alter_lines, measure_lines, source_lines, Edge, Stimulus};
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
    /// The output did not pass both slew thresholds inside the window; its level at the end.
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
    let mut values = setup.deck_values(cell, section);
    values.extend([
        ("seed", seed.to_string()),
        ("sources", source_lines(setup, cell, &first.arc, &first.stimulus)),
        ("output", cell.output.to_ascii_lowercase()),
        ("load", crate::setup::num(first.stimulus.load)),
        ("analyses", analyses.join("\n")),
    ]);
    spice::fill(&setup.template("montecarlo.sp")?, &values).map_err(|e| e.to_string())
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

/// Both edges of one arc; an edge whose output has not passed both slew thresholds inside
/// the window did not switch, and its level at the window's end is kept.
pub fn read_arc(arc: &ArcSpec, output: &Output, prefix: &str) -> Result<ArcSample, String> {
    let first_rises = !arc.output_starts_high();
    let level = |name: &str| output.get(&format!("{prefix}_{name}")).map_err(|e| e.to_string());
    let (y1, y2) = (level("y1")?, level("y2")?);

    let edge = |n: u8, y: f64| -> Result<EdgeSample, String> {
        let delay = measured(output, &format!("{prefix}_d{n}"))?;
        let slew  = measured(output, &format!("{prefix}_s{n}"))?;
        match (delay, slew) {
            (Some(delay), Some(slew)) if slew > 0.0 => Ok(EdgeSample::Switched(Edge { delay, slew })),
            _ => Ok(EdgeSample::NotSwitched { level: y }),
        }
    };
    let one = edge(1, y1)?;
    // the second edge starts from the first one's rail, so it is not measured when that failed
    let two = match one {
        EdgeSample::NotSwitched { .. } => EdgeSample::NotSwitched { level: y2 },
        EdgeSample::Switched(_) => edge(2, y2)?,
    };
    Ok(if first_rises { ArcSample { rise: one, fall: two } } else { ArcSample { rise: two, fall: one } })
}

/// Runs one sample deck and reads it.
pub fn run_sample(setup: &Setup, cell: &Cell, points: &[ArcPoint], section: &str, seed: u64) -> Result<Sample, String> {
    let deck = sample_deck(setup, cell, points, section, seed)?;
    let tag  = format!("mc-{}-{}-{section}-{seed}", setup.corner.name, cell.name);
    let out  = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
    read_sample(cell, points, section, seed, &out)
}

/// Reads a finished sample deck's output.
pub fn read_sample(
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
        .map(|(k, p)| read_arc(&p.arc, out, &format!("a{k}")))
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

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::Sense;

    fn inverter_arc() -> ArcSpec {
        ArcSpec { pin: "A".into(), side: vec![], sense: Sense::Negative }
    }

    fn output(lines: &str) -> Output {
        ngspice::parse("t", &format!("{lines}@END\n")).unwrap()
    }

    const BOTH: &str = "a0_d1 = 7.8e-06\na0_s1 = 7.7e-06\na0_d2 = 2.1e-04\na0_s2 = 2.8e-04\na0_y1 = 2.9e-03\na0_y2 = 2.99e-01\n";

    #[test]
    fn both_edges_switched() {
        let arc = read_arc(&inverter_arc(), &output(BOTH), "a0").unwrap();
        assert_eq!(arc.fall, EdgeSample::Switched(Edge { delay: 7.8e-6, slew: 7.7e-6 }));
        assert_eq!(arc.rise, EdgeSample::Switched(Edge { delay: 2.1e-4, slew: 2.8e-4 }));
    }

    #[test]
    fn failed_slew_is_not_switched_and_keeps_its_level() {
        let text = BOTH.replace("a0_s2 = 2.8e-04\n", " meas tran a0_s2 trig v(y) val=0.06 rise=1 targ v(y) val=0.24 rise=1 failed!\n");
        let arc = read_arc(&inverter_arc(), &output(&text), "a0").unwrap();
        assert_eq!(arc.rise, EdgeSample::NotSwitched { level: 0.299 });
        assert!(matches!(arc.fall, EdgeSample::Switched(_)));
    }

    #[test]
    fn second_edge_is_not_measured_after_a_failed_first() {
        let text = BOTH.replace("a0_d1 = 7.8e-06\n", " meas tran a0_d1 trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1 failed!\n");
        let arc = read_arc(&inverter_arc(), &output(&text), "a0").unwrap();
        assert_eq!(arc.fall, EdgeSample::NotSwitched { level: 2.9e-3 });
        assert_eq!(arc.rise, EdgeSample::NotSwitched { level: 0.299 });
    }

    #[test]
    fn missing_level_is_an_error() {
        let text = BOTH.replace("a0_y2 = 2.99e-01\n", "");
        assert!(read_arc(&inverter_arc(), &output(&text), "a0").is_err());
    }
}
