// ---------------------------------------------------------------------------
// montecarlo.rs : mismatch samples at the reference point, batched per deck
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell};
use crate::nominal::MAX_DOUBLINGS;
use crate::setup::Setup;
use crate::transient::{alter_lines, measure_lines, source_lines, Edge, Stimulus};
use ngspice::{Error as SpiceError, Output};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// A sample's first window is this many times the nominal window at the point; a sample
/// that has not switched in it runs again with the window doubled.
pub const WINDOW_FACTOR: f64 = 2.0;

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

/// Both output edges of one arc in one sample, with the window each edge was watched for.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct ArcSample {
    pub rise:   EdgeSample,
    pub fall:   EdgeSample,
    pub window: f64,
}

impl ArcSample {
    pub fn switched(&self) -> bool {
        matches!((self.rise, self.fall), (EdgeSample::Switched(_), EdgeSample::Switched(_)))
    }
}

/// Everything one sample gave.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Sample {
    pub section: String,
    pub seed:    u64,
    pub arcs:    Vec<ArcSample>,
    pub delvto:  BTreeMap<String, f64>,
}

/// The draws of one deck.
#[derive(Debug, Clone, PartialEq)]
pub enum Draws {
    /// The nominal section, no mismatch; read as seed 0.
    Typical,
    /// One sample per seed, each drawn by `setseed N` and `reset`, with no seed option.
    Batch(Vec<u64>),
    /// One sample drawn by `.option seed=N` when the netlist is parsed.
    Standalone(u64),
}

impl Draws {
    pub fn seeds(&self) -> Vec<u64> {
        match self {
            Draws::Typical => vec![0],
            Draws::Batch(seeds) => seeds.clone(),
            Draws::Standalone(seed) => vec![*seed],
        }
    }
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// A seed list as a deck title or a library comment gives it: `1-50` for a run of
/// consecutive seeds, otherwise the seeds joined by commas. A deck's title line must stay
/// short, because ngspice breaks a long first line and reads its tail as a device.
pub fn seed_list_text(seeds: &[u64]) -> String {
    let consecutive = seeds.windows(2).all(|w| w[1] == w[0] + 1);
    match (seeds.first(), seeds.last()) {
        (Some(first), Some(last)) if consecutive && seeds.len() > 1 => format!("{first}-{last}"),
        _ => seeds.iter().map(|s| s.to_string()).collect::<Vec<_>>().join(","),
    }
}

/// ngspice vector of a device's threshold shift.
pub fn delvto_vector(path: &str) -> String {
    format!("@{path}[delvto]")
}

/// Measurement prefix of arc `k` in sample `seed`.
pub fn prefix(seed: u64, k: usize) -> String {
    format!("s{seed}_a{k}")
}

/// One deck of samples: every arc and edge of each, changed by alter only within a sample.
pub fn sample_deck(setup: &Setup, cell: &Cell, points: &[ArcPoint], section: &str, draws: &Draws) -> Result<String, String> {
    let first = points.first().ok_or("no arc to sample")?;
    let prints: Vec<String> =
        cell.subckt.devices.iter().map(|d| format!("print {}", delvto_vector(&d.instance_path("x1")))).collect();
    let seeds = draws.seeds();
    if seeds.is_empty() {
        return Err("a batch needs a seed".to_string());
    }

    let mut analyses = Vec::new();
    for &seed in &seeds {
        if let Draws::Batch(_) = draws {
            analyses.push(format!("setseed {seed}"));
            analyses.push("reset".to_string());
        }
        for (k, point) in points.iter().enumerate() {
            analyses.extend(alter_lines(setup, cell, &point.arc, &point.stimulus));
            analyses.push(point.stimulus.tran());
            analyses.extend(measure_lines(setup, &point.arc, &point.stimulus, &prefix(seed, k)));
            analyses.extend(prints.iter().cloned());
            analyses.push("destroy all".to_string());
        }
    }
    let seed_option = match draws {
        Draws::Standalone(seed) => format!(".option seed={seed}"),
        Draws::Typical => "* the nominal section draws nothing".to_string(),
        Draws::Batch(_) => "* no seed option: setseed and reset draw each sample".to_string(),
    };
    let mut values = setup.deck_values(cell, section);
    values.extend([
        ("seeds", seed_list_text(&seeds)),
        ("seed_option", seed_option),
        ("sources", source_lines(setup, cell, &first.arc, &first.stimulus)),
        ("loads", crate::transient::load_lines(cell, &first.arc, &first.stimulus)),
        ("analyses", analyses.join("\n")),
    ]);
    spice::fill(&setup.template("montecarlo.sp")?, &values).map_err(|e| e.to_string())
}

// ---------------------------------------------------------------------------
// Reading samples
// ---------------------------------------------------------------------------

/// Each device's threshold shift in sample number `index` of a deck of `analyses` analyses
/// per sample; it must be printed after every analysis and never change within a sample.
pub fn check_delvto(cell: &Cell, output: &Output, analyses: usize, index: usize) -> Result<BTreeMap<String, f64>, String> {
    let mut shifts = BTreeMap::new();
    for device in &cell.subckt.devices {
        let path   = device.instance_path("x1");
        let all    = output.all(&delvto_vector(&path));
        let values = all.get(index * analyses..(index + 1) * analyses).ok_or_else(|| {
            format!("{}: delvto of {path} printed {} times, short of sample {} with {analyses} analyses", output.tag, all.len(), index + 1)
        })?;
        if values.iter().any(|v| *v != values[0]) {
            return Err(format!("{}: delvto of {path} changed between analyses of one sample: {values:?}", output.tag));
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
/// the window did not switch, and its level at the window's end is kept. A measurement
/// that is missing, rather than failed, is an error that names it.
pub fn read_arc(arc: &ArcSpec, output: &Output, prefix: &str, window: f64) -> Result<ArcSample, String> {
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
    Ok(if first_rises { ArcSample { rise: one, fall: two, window } } else { ArcSample { rise: two, fall: one, window } })
}

/// Reads every sample of a finished deck.
pub fn read_samples(cell: &Cell, points: &[ArcPoint], section: &str, draws: &Draws, out: &Output) -> Result<Vec<Sample>, String> {
    draws
        .seeds()
        .iter()
        .enumerate()
        .map(|(index, &seed)| {
            let delvto = check_delvto(cell, out, points.len(), index)?;
            let arcs = points
                .iter()
                .enumerate()
                .map(|(k, p)| read_arc(&p.arc, out, &prefix(seed, k), p.stimulus.window))
                .collect::<Result<Vec<_>, _>>()?;
            Ok(Sample { section: section.to_string(), seed, arcs, delvto })
        })
        .collect()
}

/// Runs one deck of samples and reads it.
pub fn run_deck(setup: &Setup, cell: &Cell, points: &[ArcPoint], section: &str, draws: &Draws) -> Result<Vec<Sample>, String> {
    let deck = sample_deck(setup, cell, points, section, draws)?;
    let seeds = draws.seeds();
    let tag  = format!("mc-{}-{}-{section}-{}-{}", setup.corner.name, cell.name, seeds[0], seeds[seeds.len() - 1]);
    let out  = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
    read_samples(cell, points, section, draws, &out)
}

/// Every seed in batches, one per parallel job; then, for each arc, the samples in which it
/// did not switch again with its window doubled, up to MAX_DOUBLINGS times. A sample that
/// still has not switched keeps its last window and level.
pub fn run_samples(setup: &Setup, cell: &Cell, points: &[ArcPoint], seeds: &[u64]) -> Result<Vec<Sample>, String> {
    let section = &setup.corner.mismatch;
    let batch = seeds.len().div_ceil(rayon::current_num_threads().max(1)).max(1);
    let batches: Vec<Vec<u64>> = seeds.chunks(batch).map(|c| c.to_vec()).collect();
    let done: Vec<Result<Vec<Sample>, String>> =
        batches.into_par_iter().map(|b| run_deck(setup, cell, points, section, &Draws::Batch(b))).collect();
    let mut samples: Vec<Sample> = done.into_iter().collect::<Result<Vec<_>, _>>()?.into_iter().flatten().collect();

    for _ in 0..MAX_DOUBLINGS {
        let retries: Vec<(usize, Vec<u64>)> = (0..points.len())
            .map(|k| (k, samples.iter().filter(|s| !s.arcs[k].switched()).map(|s| s.seed).collect::<Vec<_>>()))
            .filter(|(_, seeds)| !seeds.is_empty())
            .collect();
        if retries.is_empty() {
            break;
        }
        let rerun: Vec<Result<(usize, Vec<Sample>), String>> = retries
            .par_iter()
            .map(|(k, seeds)| {
                let window = samples.iter().find(|s| s.seed == seeds[0]).expect("seed").arcs[*k].window;
                let point = ArcPoint { arc: points[*k].arc.clone(), stimulus: points[*k].stimulus.widened(2.0 * window / points[*k].stimulus.window) };
                run_deck(setup, cell, &[point], section, &Draws::Batch(seeds.clone())).map(|s| (*k, s))
            })
            .collect();
        for result in rerun {
            let (k, again) = result?;
            for sample in again {
                let target = samples.iter_mut().find(|s| s.seed == sample.seed).expect("seed");
                if target.delvto != sample.delvto {
                    return Err(format!("{} seed {}: the rerun drew other delvto values", cell.name, sample.seed));
                }
                target.arcs[k] = sample.arcs[0];
            }
        }
    }
    Ok(samples)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::Sense;

    #[test]
    fn seed_lists_stay_short_in_deck_titles() {
        let many: Vec<u64> = (1001..=2000).collect();
        assert_eq!(seed_list_text(&many), "1001-2000");
        assert_eq!(seed_list_text(&[3, 9, 4]), "3,9,4");
        assert_eq!(seed_list_text(&[7]), "7");
        assert_eq!(seed_list_text(&[]), "");
    }

    fn inverter_arc() -> ArcSpec {
        ArcSpec { output: "Y".into(), pin: "A".into(), side: vec![], sense: Sense::Negative, named_output: false }
    }

    fn output(lines: &str) -> Output {
        ngspice::parse("t", &format!("{lines}@END\n")).unwrap()
    }

    const BOTH: &str = "a0_d1 = 7.8e-06\na0_s1 = 7.7e-06\na0_d2 = 2.1e-04\na0_s2 = 2.8e-04\na0_y1 = 2.9e-03\na0_y2 = 2.99e-01\n";

    #[test]
    fn both_edges_switched() {
        let arc = read_arc(&inverter_arc(), &output(BOTH), "a0", 1e-3).unwrap();
        assert_eq!(arc.fall, EdgeSample::Switched(Edge { delay: 7.8e-6, slew: 7.7e-6 }));
        assert_eq!(arc.rise, EdgeSample::Switched(Edge { delay: 2.1e-4, slew: 2.8e-4 }));
    }

    #[test]
    fn failed_slew_is_not_switched_and_keeps_its_level() {
        let text = BOTH.replace("a0_s2 = 2.8e-04\n", " meas tran a0_s2 trig v(y) val=0.06 rise=1 targ v(y) val=0.24 rise=1 failed!\n");
        let arc = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3).unwrap();
        assert_eq!(arc.rise, EdgeSample::NotSwitched { level: 0.299 });
        assert!(matches!(arc.fall, EdgeSample::Switched(_)));
    }

    #[test]
    fn second_edge_is_not_measured_after_a_failed_first() {
        let text = BOTH.replace("a0_d1 = 7.8e-06\n", " meas tran a0_d1 trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1 failed!\n");
        let arc = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3).unwrap();
        assert_eq!(arc.fall, EdgeSample::NotSwitched { level: 2.9e-3 });
        assert_eq!(arc.rise, EdgeSample::NotSwitched { level: 0.299 });
    }

    #[test]
    fn missing_level_is_an_error() {
        let text = BOTH.replace("a0_y2 = 2.99e-01\n", "");
        let error = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3).unwrap_err();
        assert!(error.contains("a0_y2"), "{error}");
    }
}
