// ---------------------------------------------------------------------------
// montecarlo.rs : mismatch samples at the reference point, batched per deck
// ---------------------------------------------------------------------------

use crate::cell::{ArcSpec, Cell};
use crate::nominal::MAX_DOUBLINGS;
use crate::setup::Setup;
use crate::transient::{alter_lines, measure_lines, source_lines, vector_alter_lines, Edge, Stimulus};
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

/// Output levels of the outcome table, in volts: a low output lies below `low` (the low
/// slew threshold), a high one above `high` (the high slew threshold).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub low:  f64,
    pub high: f64,
}

impl Levels {
    pub fn of(setup: &Setup) -> Levels {
        let vdd = setup.corner.vdd;
        Levels { low: vdd * setup.thresholds.slew_low, high: vdd * setup.thresholds.slew_high }
    }
}

/// One output edge of one sample.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub enum EdgeSample {
    /// The output passed both slew thresholds inside the window.
    Switched(Edge),
    /// Not switched inside the window, though the DC output at the edge's final input vector
    /// lies beyond the far slew threshold; the level where the window ended.
    Slow { level: f64 },
    /// The DC output at the edge's initial or final input vector lies on the wrong side of its
    /// slew threshold: a logic failure, with no delay; that DC level.
    Failed { level: f64 },
}

/// Outcome of one output edge from its transient (`None` where the output did not pass both
/// slew thresholds), the level where its window ended, and the DC output at its initial and
/// final input vectors. A DC level that is not a number fails.
pub fn classify(
    transient: Option<Edge>,
    end_level: f64,
    initial: f64,
    last: f64,
    output_rises: bool,
    levels: &Levels,
) -> Result<EdgeSample, String> {
    if !initial.is_finite() || !last.is_finite() {
        return Err(format!("DC output levels {initial} V and {last} V are not both numbers"));
    }
    let (start_wrong, final_wrong) = if output_rises {
        (initial > levels.low, last < levels.high)
    } else {
        (initial < levels.high, last > levels.low)
    };
    if start_wrong {
        return Ok(EdgeSample::Failed { level: initial });
    }
    if final_wrong {
        return Ok(EdgeSample::Failed { level: last });
    }
    Ok(match transient {
        Some(edge) => EdgeSample::Switched(edge),
        None => EdgeSample::Slow { level: end_level },
    })
}

/// Both output edges of one arc in one sample, with the window each edge was watched for and
/// the DC output at the arc's two input vectors (related input low, then high).
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct ArcSample {
    pub rise:   EdgeSample,
    pub fall:   EdgeSample,
    pub window: f64,
    pub dc:     [f64; 2],
}

impl ArcSample {
    /// Whether an edge is slow, so that the arc runs again with a wider window.
    pub fn slow(&self) -> bool {
        matches!(self.rise, EdgeSample::Slow { .. }) || matches!(self.fall, EdgeSample::Slow { .. })
    }

    pub fn edge(&self, rise: bool) -> EdgeSample {
        if rise { self.rise } else { self.fall }
    }
}

/// Both edges of one output, which rises on the rising input where `first_rises` holds, from
/// the transient's measured edges and end levels and the DC outputs: the first edge (rising
/// input) from vector 0 to 1, the second back. The second edge starts from the first one's
/// rail, so it counts as slow while the first is.
pub fn output_sample(
    first_rises: bool,
    measured: [Option<Edge>; 2],
    ends: [f64; 2],
    dc: [f64; 2],
    window: f64,
    levels: &Levels,
) -> Result<ArcSample, String> {
    let one = classify(measured[0], ends[0], dc[0], dc[1], first_rises, levels)?;
    let second = if matches!(one, EdgeSample::Switched(_)) { measured[1] } else { None };
    let two = classify(second, ends[1], dc[1], dc[0], !first_rises, levels)?;
    Ok(if first_rises { ArcSample { rise: one, fall: two, window, dc } } else { ArcSample { rise: two, fall: one, window, dc } })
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
            let name = prefix(seed, k);
            let output = point.arc.output.to_ascii_lowercase();
            for (vector, pin_high) in [(0, false), (1, true)] {
                analyses.extend(vector_alter_lines(setup, cell, &point.arc, &point.stimulus, pin_high));
                analyses.push("op".to_string());
                analyses.push(format!("let {name}_v{vector} = v({output})"));
                analyses.push(format!("print {name}_v{vector}"));
                analyses.extend(prints.iter().cloned());
                analyses.push("destroy all".to_string());
            }
            analyses.extend(alter_lines(setup, cell, &point.arc, &point.stimulus));
            analyses.push(point.stimulus.tran());
            analyses.extend(measure_lines(setup, &point.arc, &point.stimulus, &name));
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

/// A deck of `count` transients of one arc point under one draw, for timing the engines:
/// the draw is made once by `.option seed=N` when the netlist is parsed, so every
/// transient sees the same shifts and shares one load of the kit's models. Transient k
/// measures under `prefix(seed, k)`; the shifts are printed once.
pub fn repeat_deck(setup: &Setup, cell: &Cell, point: &ArcPoint, section: &str, seed: u64, count: usize) -> Result<String, String> {
    if count == 0 {
        return Err("a repeated deck needs at least one transient".to_string());
    }
    let mut analyses = Vec::new();
    for k in 0..count {
        analyses.extend(alter_lines(setup, cell, &point.arc, &point.stimulus));
        analyses.push(point.stimulus.tran());
        analyses.extend(measure_lines(setup, &point.arc, &point.stimulus, &prefix(seed, k)));
        analyses.push("destroy all".to_string());
    }
    analyses.extend(cell.subckt.devices.iter().map(|d| format!("print {}", delvto_vector(&d.instance_path("x1")))));
    let mut values = setup.deck_values(cell, section);
    values.extend([
        ("seeds", format!("{seed}, {count} transients")),
        ("seed_option", format!(".option seed={seed}")),
        ("sources", source_lines(setup, cell, &point.arc, &point.stimulus)),
        ("loads", crate::transient::load_lines(cell, &point.arc, &point.stimulus)),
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
    let paths: Vec<String> = cell.subckt.devices.iter().map(|d| d.instance_path("x1")).collect();
    check_delvto_of(&paths, output, analyses, index)
}

/// As `check_delvto`, for the devices at `paths`.
pub fn check_delvto_of(paths: &[String], output: &Output, analyses: usize, index: usize) -> Result<BTreeMap<String, f64>, String> {
    let mut shifts = BTreeMap::new();
    for path in paths {
        let all    = output.all(&delvto_vector(path));
        let values = all.get(index * analyses..(index + 1) * analyses).ok_or_else(|| {
            format!("{}: delvto of {path} printed {} times, short of sample {} with {analyses} analyses", output.tag, all.len(), index + 1)
        })?;
        if values.iter().any(|v| *v != values[0]) {
            return Err(format!("{}: delvto of {path} changed between analyses of one sample: {values:?}", output.tag));
        }
        shifts.insert(path.clone(), values[0]);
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

/// Both edges of one arc, classified by the outcome table: the measured edges, the levels at
/// the ends of their windows and the DC outputs at both input vectors. A measurement that is
/// missing, rather than failed, is an error that names it.
pub fn read_arc(arc: &ArcSpec, output: &Output, prefix: &str, window: f64, levels: &Levels) -> Result<ArcSample, String> {
    read_output(!arc.output_starts_high(), output, prefix, window, levels)
}

/// As `read_arc`, for an output that rises on the rising input where `first_rises` holds.
pub fn read_output(first_rises: bool, output: &Output, prefix: &str, window: f64, levels: &Levels) -> Result<ArcSample, String> {
    let value = |name: &str| output.get(&format!("{prefix}_{name}")).map_err(|e| e.to_string());
    let ends = [value("y1")?, value("y2")?];
    let dc = [value("v0")?, value("v1")?];

    let edge = |n: u8| -> Result<Option<Edge>, String> {
        let delay = measured(output, &format!("{prefix}_d{n}"))?;
        let slew  = measured(output, &format!("{prefix}_s{n}"))?;
        Ok(match (delay, slew) {
            (Some(delay), Some(slew)) if slew > 0.0 => Some(Edge { delay, slew }),
            _ => None,
        })
    };
    output_sample(first_rises, [edge(1)?, edge(2)?], ends, dc, window, levels).map_err(|e| format!("{}: {prefix}: {e}", output.tag))
}

/// Analyses of one arc in one sample: an operating point at each input vector, then the
/// transient.
pub const ANALYSES_PER_ARC: usize = 3;

/// Reads every sample of a finished deck.
pub fn read_samples(setup: &Setup, cell: &Cell, points: &[ArcPoint], section: &str, draws: &Draws, out: &Output) -> Result<Vec<Sample>, String> {
    let levels = Levels::of(setup);
    draws
        .seeds()
        .iter()
        .enumerate()
        .map(|(index, &seed)| {
            let delvto = check_delvto(cell, out, ANALYSES_PER_ARC * points.len(), index)?;
            let arcs = points
                .iter()
                .enumerate()
                .map(|(k, p)| read_arc(&p.arc, out, &prefix(seed, k), p.stimulus.window, &levels))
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
    read_samples(setup, cell, points, section, draws, &out)
}

/// Seeds whose arc k has a slow edge, to run again with a wider window; a switched or
/// failed sample is not among them.
pub fn slow_seeds(samples: &[Sample], k: usize) -> Vec<u64> {
    samples.iter().filter(|s| s.arcs[k].slow()).map(|s| s.seed).collect()
}

/// Every seed in batches, one per parallel job; then, for each arc, the samples in which an
/// edge was slow again with the window doubled, up to MAX_DOUBLINGS times. A sample that is
/// still slow keeps its last window and level. A failed sample is never run again.
pub fn run_samples(setup: &Setup, cell: &Cell, points: &[ArcPoint], seeds: &[u64]) -> Result<Vec<Sample>, String> {
    let section = &setup.corner.mismatch;
    let batch = seeds.len().div_ceil(rayon::current_num_threads().max(1)).max(1);
    let batches: Vec<Vec<u64>> = seeds.chunks(batch).map(|c| c.to_vec()).collect();
    let done: Vec<Result<Vec<Sample>, String>> =
        batches.into_par_iter().map(|b| run_deck(setup, cell, points, section, &Draws::Batch(b))).collect();
    let mut samples: Vec<Sample> = done.into_iter().collect::<Result<Vec<_>, _>>()?.into_iter().flatten().collect();

    for _ in 0..MAX_DOUBLINGS {
        let retries: Vec<(usize, Vec<u64>)> =
            (0..points.len()).map(|k| (k, slow_seeds(&samples, k))).filter(|(_, seeds)| !seeds.is_empty()).collect();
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

    // inv_2 at 0.3 V: DC output 0.2999 V with the input low and 30 uV with it high
    const BOTH: &str = "a0_v0 = 2.999e-01\na0_v1 = 3.0e-05\na0_d1 = 7.8e-06\na0_s1 = 7.7e-06\na0_d2 = 2.1e-04\na0_s2 = 2.8e-04\na0_y1 = 2.9e-03\na0_y2 = 2.99e-01\n";

    const LEVELS: Levels = Levels { low: 0.06, high: 0.24 };

    #[test]
    fn both_edges_switched() {
        let arc = read_arc(&inverter_arc(), &output(BOTH), "a0", 1e-3, &LEVELS).unwrap();
        assert_eq!(arc.fall, EdgeSample::Switched(Edge { delay: 7.8e-6, slew: 7.7e-6 }));
        assert_eq!(arc.rise, EdgeSample::Switched(Edge { delay: 2.1e-4, slew: 2.8e-4 }));
        assert_eq!(arc.dc, [0.2999, 3.0e-5]);
    }

    #[test]
    fn failed_slew_with_right_dc_levels_is_slow_and_keeps_its_level() {
        let text = BOTH.replace("a0_s2 = 2.8e-04\n", " meas tran a0_s2 trig v(y) val=0.06 rise=1 targ v(y) val=0.24 rise=1 failed!\n");
        let arc = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3, &LEVELS).unwrap();
        assert_eq!(arc.rise, EdgeSample::Slow { level: 0.299 });
        assert!(matches!(arc.fall, EdgeSample::Switched(_)));
        assert!(arc.slow());
    }

    #[test]
    fn second_edge_is_slow_after_a_slow_first() {
        let text = BOTH.replace("a0_d1 = 7.8e-06\n", " meas tran a0_d1 trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1 failed!\n");
        let arc = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3, &LEVELS).unwrap();
        assert_eq!(arc.fall, EdgeSample::Slow { level: 2.9e-3 });
        assert_eq!(arc.rise, EdgeSample::Slow { level: 0.299 });
    }

    #[test]
    fn a_dc_level_on_the_wrong_side_fails_both_edges_whatever_the_transient() {
        // the output held high with the input high, as maj3_1 seed 13 held it at 010
        let text = BOTH.replace("a0_v1 = 3.0e-05", "a0_v1 = 2.98e-01");
        let arc = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3, &LEVELS).unwrap();
        assert_eq!(arc.fall, EdgeSample::Failed { level: 0.298 });
        assert_eq!(arc.rise, EdgeSample::Failed { level: 0.298 });
        assert!(!arc.slow(), "a failed sample is never run again");
    }

    #[test]
    fn dc_levels_just_inside_and_just_past_the_slew_thresholds() {
        let edge = Some(Edge { delay: 1e-5, slew: 1e-5 });
        let outcome = |initial: f64, last: f64, rises: bool| classify(edge, 0.0, initial, last, rises, &LEVELS).unwrap();

        // a rising output: low below 0.06 V at its initial vector, high above 0.24 V at its final one
        assert!(matches!(outcome(0.0599, 0.2401, true), EdgeSample::Switched(_)));
        assert_eq!(outcome(0.0601, 0.2401, true), EdgeSample::Failed { level: 0.0601 });
        assert_eq!(outcome(0.0599, 0.2399, true), EdgeSample::Failed { level: 0.2399 });

        // a falling output, the same thresholds the other way round
        assert!(matches!(outcome(0.2401, 0.0599, false), EdgeSample::Switched(_)));
        assert_eq!(outcome(0.2399, 0.0599, false), EdgeSample::Failed { level: 0.2399 });
        assert_eq!(outcome(0.2401, 0.0601, false), EdgeSample::Failed { level: 0.0601 });

        // not switched with both levels right is slow
        assert_eq!(classify(None, 0.1, 0.0, 0.3, true, &LEVELS).unwrap(), EdgeSample::Slow { level: 0.1 });
    }

    #[test]
    fn garbled_or_missing_dc_levels_fail() {
        assert!(classify(None, 0.1, f64::NAN, 0.3, true, &LEVELS).is_err());
        assert!(classify(None, 0.1, 0.0, f64::INFINITY, true, &LEVELS).is_err());
        let text = BOTH.replace("a0_v0 = 2.999e-01\n", "");
        let error = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3, &LEVELS).unwrap_err();
        assert!(error.contains("a0_v0"), "{error}");
        let text = BOTH.replace("a0_v1 = 3.0e-05", "a0_v1 = garbled");
        assert!(read_arc(&inverter_arc(), &output(&text), "a0", 1e-3, &LEVELS).is_err());
    }

    #[test]
    fn only_slow_samples_run_again() {
        let arc = |rise: EdgeSample| ArcSample { rise, fall: EdgeSample::Switched(Edge { delay: 1e-5, slew: 1e-5 }), window: 1e-3, dc: [0.3, 0.0] };
        let sample = |seed: u64, rise: EdgeSample| Sample { section: "tt_mm".into(), seed, arcs: vec![arc(rise)], delvto: BTreeMap::new() };
        let samples = [
            sample(1, EdgeSample::Switched(Edge { delay: 2e-5, slew: 1e-5 })),
            sample(2, EdgeSample::Slow { level: 0.1 }),
            sample(3, EdgeSample::Failed { level: 0.29 }),
            sample(4, EdgeSample::Slow { level: 0.2 }),
        ];
        assert_eq!(slow_seeds(&samples, 0), [2, 4]);
    }

    #[test]
    fn missing_level_is_an_error() {
        let text = BOTH.replace("a0_y2 = 2.99e-01\n", "");
        let error = read_arc(&inverter_arc(), &output(&text), "a0", 1e-3, &LEVELS).unwrap_err();
        assert!(error.contains("a0_y2"), "{error}");
    }
}
