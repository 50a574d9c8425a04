// ---------------------------------------------------------------------------
// chainstep.rs : chain Monte Carlo runs and the release chain step
// ---------------------------------------------------------------------------

use crate::composition::{judge, solver_models, Model};
use crate::context::Context;
use crate::fit::EdgeSamples;
use crate::release::{
    chain_block_path, chain_blocks_of, chain_solver_path, judge as judge_key, read_step, step_key, write_step, KeyParts, State, Step,
    StepFile, FORMAT,
};
use crate::write::seed_list_text;
use charz::chain::Chain;
use charz::draws::{draws_deck_of, record_draws_of, RecordedDraws};
use charz::montecarlo::{ArcSample, Draws, EdgeSample, Sample, WINDOW_FACTOR};
use charz::nominal::MAX_DOUBLINGS;
use charz::transient::Stimulus;
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use solver::TableSet;
use stats::{fit_ig_censored, fit_shifted_ig, short_chain, stage_moments};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Seeds of the ngspice reference of every chain verdict, 1 to this count.
pub const REFERENCE_SEEDS: u64 = 200;

/// Solver samples of a chain step, seeds 1 to this count from recorded draws.
pub const SOLVER_SAMPLES: u64 = 1000;

/// Version of the chain step's bodies, which its keys hash.
pub const CHAIN_LAYOUT: u32 = 1;

/// The program's file that runs both engines on a chain and forms the solver body.
pub const CHAIN_SOURCE: &str = "crates/cumdelay/src/chainstep.rs";

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Wall and core times of one chain's steps.
#[derive(Debug, Clone, Default, Serialize, Deserialize)]
pub struct ChainTiming {
    pub threads:              usize,
    pub typical_seconds:      f64,
    pub ngspice_seconds:      f64,
    pub draws_seconds:        f64,
    pub replay_seconds:       f64,
    pub solver_seconds:       f64,
    /// Sum over the solver's samples of each sample's own time on its thread.
    pub solver_core_seconds:  f64,
    /// ngspice decks simulated and decks served from the cache, over every step.
    pub decks_simulated:      usize,
    pub decks_cached:         usize,
}

/// One chain's samples: ngspice's, the solver's replay of them, and the solver's from the
/// recorded draws of a longer seed list.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ChainRun {
    pub chain:       String,
    pub corner:      String,
    pub section:     String,
    pub transition:  f64,
    pub window:      f64,
    pub outputs:     Vec<String>,
    pub first_rises: Vec<bool>,
    pub typical:     Sample,
    pub samples:     Vec<Sample>,
    pub replays:     Vec<Sample>,
    pub solver:      Vec<Sample>,
    pub timing:      ChainTiming,
}

/// The nominal section's run at the corner's reference transition and the stimulus every
/// sample starts from.
pub fn typical_of(context: &Context, chain: &Chain) -> Result<(Sample, Stimulus), String> {
    let (typical, nominal) = chain.typical(&context.setup, context.setup.corner.reference_transition)?;
    Ok((typical, nominal.widened(WINDOW_FACTOR)))
}

/// The recorded draws of seeds 1 to `count` and the solver's samples from them.
pub fn solver_run(context: &Context, tables: &TableSet, chain: &Chain, stimulus: &Stimulus, count: u64, timing: &mut ChainTiming) -> Result<(RecordedDraws, Vec<Sample>), String> {
    let setup = &context.setup;
    let begun = Instant::now();
    let drawn: Vec<u64> = (1..=count).collect();
    let draws = record_draws_of(setup, &chain.draw_netlist(), &drawn)?;
    timing.draws_seconds = begun.elapsed().as_secs_f64();

    let begun = Instant::now();
    let solved: Vec<(Sample, f64)> = (1..=count)
        .into_par_iter()
        .map(|seed| {
            let own = Instant::now();
            let sample = chain.solver_seed(setup, tables, stimulus, &draws, seed)?;
            Ok((sample, own.elapsed().as_secs_f64()))
        })
        .collect::<Result<_, String>>()?;
    timing.solver_seconds = begun.elapsed().as_secs_f64();
    timing.solver_core_seconds = solved.iter().map(|(_, s)| s).sum();
    Ok((draws, solved.into_iter().map(|(s, _)| s).collect()))
}

/// ngspice's samples of seeds 1 to `samples` (none for 0), the recorded draws, the paired
/// replay and the solver's samples of one chain.
pub fn run_chain(context: &Context, tables: &TableSet, chain: &Chain, samples: u64, solver_samples: u64) -> Result<ChainRun, String> {
    let setup = &context.setup;
    let mut timing = ChainTiming { threads: rayon::current_num_threads(), ..Default::default() };
    let (cached, simulated) = setup.runner.counts();

    let begun = Instant::now();
    let (typical, stimulus) = typical_of(context, chain)?;
    timing.typical_seconds = begun.elapsed().as_secs_f64();

    let begun = Instant::now();
    let seeds: Vec<u64> = (1..=samples).collect();
    let list = if seeds.is_empty() { Vec::new() } else { chain.run_samples(setup, &stimulus, &seeds)? };
    timing.ngspice_seconds = begun.elapsed().as_secs_f64();

    let (draws, solver) = solver_run(context, tables, chain, &stimulus, samples.max(solver_samples), &mut timing)?;
    draws.check_printed(&list)?;

    let begun = Instant::now();
    let replays: Vec<Sample> = list
        .par_iter()
        .map(|sample| {
            let at = Stimulus { window: sample.arcs[0].window, ..stimulus };
            let shifts = draws.shifts_of(&chain.paths(), sample.seed)?;
            let (arcs, _, _) = chain.solver_sample(setup, tables, &at, &shifts)?;
            Ok(Sample { section: sample.section.clone(), seed: sample.seed, arcs, delvto: Default::default() })
        })
        .collect::<Result<_, String>>()?;
    timing.replay_seconds = begun.elapsed().as_secs_f64();
    let (cached_after, simulated_after) = setup.runner.counts();
    timing.decks_cached = cached_after - cached;
    timing.decks_simulated = simulated_after - simulated;

    Ok(ChainRun {
        chain:       chain.name.clone(),
        corner:      setup.corner.name.clone(),
        section:     setup.corner.mismatch.clone(),
        transition:  setup.corner.reference_transition,
        window:      stimulus.window,
        outputs:     chain.outputs.clone(),
        first_rises: chain.first_rises.clone(),
        typical,
        samples:     list,
        replays,
        solver:      solver.into_iter().take(solver_samples as usize).collect(),
        timing,
    })
}

// ---------------------------------------------------------------------------
// Samples of one input edge
// ---------------------------------------------------------------------------

/// Each output's edge on one input edge: whether it rises.
pub fn output_edges(first_rises: &[bool], input_rises: bool) -> Vec<bool> {
    first_rises.iter().map(|&rises| rises == input_rises).collect()
}

/// Each stage output's cumulative delays on one input edge. A sample with a failed stage is
/// a failure of the chain, counted at every output and never a delay.
pub fn stage_samples(samples: &[Sample], first_rises: &[bool], input_rises: bool, ramp: f64, half_ramp: f64) -> Result<Vec<EdgeSamples>, String> {
    let stages = first_rises.len();
    let mut per_stage: Vec<Vec<ArcSample>> = vec![Vec::new(); stages];
    for sample in samples {
        if sample.arcs.len() != stages {
            return Err(format!("seed {} holds {} stage outputs, the chain has {stages}", sample.seed, sample.arcs.len()));
        }
        let failed = sample.arcs.iter().zip(first_rises).find_map(|(arc, &rises)| match arc.edge(rises == input_rises) {
            EdgeSample::Failed { level } => Some(level),
            _ => None,
        });
        for (k, arc) in sample.arcs.iter().enumerate() {
            let mut arc = *arc;
            if let Some(level) = failed {
                arc.rise = EdgeSample::Failed { level };
                arc.fall = EdgeSample::Failed { level };
            }
            per_stage[k].push(arc);
        }
    }
    Ok(per_stage
        .iter()
        .zip(first_rises)
        .map(|(arcs, &rises)| EdgeSamples::of(arcs.iter(), rises == input_rises, ramp, half_ramp))
        .collect())
}

/// Every sample's cumulative delays at all outputs where each switched.
pub fn switched_rows(samples: &[Sample], first_rises: &[bool], input_rises: bool) -> Vec<Vec<f64>> {
    samples
        .iter()
        .filter_map(|sample| {
            sample
                .arcs
                .iter()
                .zip(first_rises)
                .map(|(arc, &rises)| match arc.edge(rises == input_rises) {
                    EdgeSample::Switched(e) => Some(e.delay),
                    _ => None,
                })
                .collect::<Option<Vec<f64>>>()
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Solver body
// ---------------------------------------------------------------------------

/// The plain IG of one output's cumulative delays, switched and censored, or why there is none.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PlainLine {
    pub fit:      Result<[f64; 2], String>,
    pub n:        usize,
    pub censored: usize,
    pub failed:   usize,
}

impl PlainLine {
    pub fn of(output: &EdgeSamples) -> PlainLine {
        let fit = fit_ig_censored(&output.delays, &output.censored).map(|f| [f.mu, f.lambda]).map_err(|e| e.to_string());
        PlainLine { fit, n: output.n(), censored: output.censored.len(), failed: output.failed }
    }
}

/// The shifted IG of one short-chain output: gamma, mu, lambda and the normal-limit flag.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct ShiftedLine {
    pub fit:          Result<[f64; 3], String>,
    pub normal_limit: bool,
}

/// One input edge of the solver's samples of a chain, as the chain step commits it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SolverEdge {
    pub input_rises: bool,
    /// The plain IG at every output.
    pub fits:        Vec<PlainLine>,
    /// The shifted IG at each short-chain output.
    pub shifted:     Vec<ShiftedLine>,
    /// Each short-chain stage's own delay, mean and variance, over samples that switched at
    /// every output.
    pub moments:     Result<Vec<[f64; 2]>, String>,
    /// Each rule's prediction judged against these samples' last output when the step ran:
    /// the average deviation.
    pub own:         Vec<(String, Result<f64, String>)>,
}

impl SolverEdge {
    /// The committed form of the solver's samples on one input edge.
    pub fn of(samples: &[Sample], first_rises: &[bool], input_rises: bool, ramp: f64, half_ramp: f64) -> Result<SolverEdge, String> {
        let edges = output_edges(first_rises, input_rises);
        let short = short_chain(edges.len());
        let outputs = stage_samples(samples, first_rises, input_rises, ramp, half_ramp)?;
        let last = outputs.last().ok_or("a chain without outputs")?;
        let fits = outputs.iter().map(PlainLine::of).collect();
        let shifted = outputs[..short]
            .iter()
            .map(|o| match fit_shifted_ig(&o.delays, &o.censored) {
                Ok(f) => ShiftedLine { fit: Ok([f.gamma, f.mu, f.lambda]), normal_limit: f.normal_limit },
                Err(e) => ShiftedLine { fit: Err(e.to_string()), normal_limit: false },
            })
            .collect();
        let rows: Vec<Vec<f64>> = switched_rows(samples, first_rises, input_rises).into_iter().map(|row| row[..short].to_vec()).collect();
        let moments = stage_moments(&rows).map(|m| m.iter().map(|s| [s.mean, s.variance]).collect()).map_err(|e| e.to_string());
        let mut edge = SolverEdge { input_rises, fits, shifted, moments, own: Vec::new() };
        edge.own = solver_models(&edge, &edges)
            .into_iter()
            .map(|(rule, model)| (rule.to_string(), model.and_then(|m| own_average(&m, last))))
            .collect();
        Ok(edge)
    }

    /// The committed average deviation of `rule` against the solver's own samples.
    pub fn own_figure(&self, rule: &str) -> Result<f64, String> {
        self.own.iter().find(|(r, _)| r == rule).map(|(_, f)| f.clone()).unwrap_or(Err(format!("no figure of the rule {rule}")))
    }
}

fn own_average(model: &Model, last: &EdgeSamples) -> Result<f64, String> {
    judge(model, last, false).map(|j| j.figures.average)
}

/// The solver part of a chain step: both input edges of the solver's samples from the
/// recorded draws.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SolverBody {
    pub section:             String,
    pub samples:             u64,
    pub transition:          f64,
    pub window:              f64,
    pub first_rises:         Vec<bool>,
    pub edges:               Vec<SolverEdge>,
    pub draws_seconds:       f64,
    pub solver_seconds:      f64,
    pub solver_core_seconds: f64,
}

impl SolverBody {
    pub fn of(context: &Context, run_window: f64, first_rises: &[bool], solver: &[Sample], timing: &ChainTiming) -> Result<SolverBody, String> {
        let setup = &context.setup;
        let ramp = setup.ramp(setup.corner.reference_transition);
        let half = setup.thresholds.delay * ramp;
        let edges = [true, false].iter().map(|&rises| SolverEdge::of(solver, first_rises, rises, ramp, half)).collect::<Result<Vec<_>, _>>()?;
        Ok(SolverBody {
            section: setup.corner.mismatch.clone(),
            samples: solver.len() as u64,
            transition: setup.corner.reference_transition,
            window: run_window,
            first_rises: first_rises.to_vec(),
            edges,
            draws_seconds: timing.draws_seconds,
            solver_seconds: timing.solver_seconds,
            solver_core_seconds: timing.solver_core_seconds,
        })
    }

    pub fn edge(&self, input_rises: bool) -> Result<&SolverEdge, String> {
        self.edges.iter().find(|e| e.input_rises == input_rises).ok_or(format!("no {} input edge in the solver body", if input_rises { "rising" } else { "falling" }))
    }
}

// ---------------------------------------------------------------------------
// ngspice blocks
// ---------------------------------------------------------------------------

/// One sample of a block: its seed and every stage output's edges.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct BlockSample(pub u64, pub Vec<ArcSample>);

/// A block of ngspice samples of a chain: the crossing time of every stage output on both
/// input edges with each sample's outcome.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct BlockBody {
    pub section:         String,
    pub first:           u64,
    pub last:            u64,
    pub transition:      f64,
    pub window:          f64,
    pub outputs:         Vec<String>,
    pub first_rises:     Vec<bool>,
    pub typical:         Vec<ArcSample>,
    pub samples:         Vec<BlockSample>,
    pub ngspice:         String,
    pub ngspice_seconds: f64,
    /// Decks that ngspice simulated for the block and decks its build's cache already held.
    pub decks_simulated: usize,
    pub decks_cached:    usize,
}

impl BlockBody {
    pub fn samples(&self) -> Vec<Sample> {
        self.samples.iter().map(|BlockSample(seed, arcs)| Sample { section: self.section.clone(), seed: *seed, arcs: arcs.clone(), delvto: Default::default() }).collect()
    }
}

/// The blocks of a chain merged: seeds 1 to `count` in order, or why they are not all there.
/// Blocks that overlap, or whose chain outputs differ, fail.
pub fn merge_blocks(blocks: &[&BlockBody], count: u64) -> Result<Result<Vec<Sample>, String>, String> {
    let mut ordered: Vec<&BlockBody> = blocks.to_vec();
    ordered.sort_by_key(|b| b.first);
    let mut samples = Vec::new();
    let mut next = 1;
    let mut gaps = Vec::new();
    for block in &ordered {
        if block.first < next {
            return Err(format!("chain blocks overlap at seed {}", block.first));
        }
        if block.outputs != ordered[0].outputs || block.first_rises != ordered[0].first_rises || block.section != ordered[0].section {
            return Err(format!("the chain block of seeds {} to {} holds other outputs or another section", block.first, block.last));
        }
        let seeds: Vec<u64> = block.samples.iter().map(|s| s.0).collect();
        if seeds != (block.first..=block.last).collect::<Vec<_>>() {
            return Err(format!("the chain block of seeds {} to {} holds the seeds {}", block.first, block.last, seed_list_text(&seeds)));
        }
        if block.first > next {
            gaps.push(format!("{} to {}", next, block.first - 1));
        }
        samples.extend(block.samples());
        next = block.last + 1;
    }
    if next <= count {
        gaps.push(format!("{next} to {count}"));
    }
    if gaps.is_empty() {
        samples.truncate(count as usize);
        Ok(Ok(samples))
    } else {
        Ok(Err(format!("no block holds seeds {}", gaps.join(", "))))
    }
}

/// The seed ranges of 1 to `count` that no block covers.
pub fn uncovered(blocks: &[(u64, u64)], count: u64) -> Vec<(u64, u64)> {
    let mut ranges: Vec<(u64, u64)> = blocks.to_vec();
    ranges.sort();
    let mut gaps = Vec::new();
    let mut next = 1;
    for (first, last) in ranges {
        if first > next && next <= count {
            gaps.push((next, (first - 1).min(count)));
        }
        next = next.max(last + 1);
    }
    if next <= count {
        gaps.push((next, count));
    }
    gaps
}

/// A block's seed range from its text, FIRST-LAST.
pub fn parse_block(text: &str) -> Result<(u64, u64), String> {
    let garbled = || format!("block '{text}' is not FIRST-LAST with 1 <= FIRST <= LAST");
    let (first, last) = text.split_once('-').ok_or_else(garbled)?;
    let number = |word: &str| -> Result<u64, String> {
        if word.is_empty() || !word.bytes().all(|b| b.is_ascii_digit()) {
            return Err(garbled());
        }
        word.parse().map_err(|_| garbled())
    };
    let (first, last) = (number(first)?, number(last)?);
    if first == 0 || first > last {
        return Err(garbled());
    }
    Ok((first, last))
}

// ---------------------------------------------------------------------------
// Keys
// ---------------------------------------------------------------------------

/// The version line of the ngspice on PATH.
pub fn ngspice_version() -> Result<String, String> {
    crate::statics::ngspice_version("ngspice")
}

/// Every kit file that a section of the model library reads, by path and digest: the library
/// file, each file that the section includes, and what those include in turn.
pub fn kit_digests(models: &Path, sections: &[&str], netlist: &Path) -> Result<Vec<(String, String)>, String> {
    fn read(path: &Path) -> Result<String, String> {
        std::fs::read_to_string(path).map_err(|e| format!("kit file {}: {e}", path.display()))
    }
    fn includes(text: &str, section: Option<&str>) -> Vec<String> {
        let mut inside = section.is_none();
        let mut found = Vec::new();
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match (words.first().map(|w| w.to_ascii_lowercase()), section) {
                (Some(w), Some(name)) if w == ".lib" && words.len() == 2 && words[1] == name => inside = true,
                (Some(w), Some(name)) if w == ".endl" && words.get(1) == Some(&name) => inside = false,
                (Some(w), _) if inside && w == ".include" && words.len() >= 2 => found.push(words[1].trim_matches('"').to_string()),
                (Some(w), _) if inside && w == ".lib" && words.len() >= 3 => found.push(words[1].trim_matches('"').to_string()),
                _ => {}
            }
        }
        found
    }
    let mut digests = Vec::new();
    let mut seen = std::collections::BTreeSet::new();
    let library = read(models)?;
    digests.push((models.display().to_string(), ngspice::cache::deck_key(&library)));
    let folder = models.parent().unwrap_or(Path::new("."));
    let mut queue: Vec<PathBuf> = Vec::new();
    for section in sections {
        let found = includes(&library, Some(section));
        if found.is_empty() {
            return Err(format!("{}: section {section} includes no file", models.display()));
        }
        queue.extend(found.iter().map(|f| folder.join(f)));
    }
    while let Some(path) = queue.pop() {
        if !seen.insert(path.clone()) {
            continue;
        }
        let text = read(&path)?;
        let here = path.parent().unwrap_or(Path::new(".")).to_path_buf();
        queue.extend(includes(&text, None).iter().map(|f| here.join(f)));
        digests.push((path.display().to_string(), ngspice::cache::deck_key(&text)));
    }
    digests.push((netlist.display().to_string(), ngspice::cache::deck_key(&read(netlist)?)));
    digests.sort();
    Ok(digests)
}

/// The chain's settings that every part of its step reads.
pub fn chain_settings(context: &Context, chain: &Chain) -> String {
    let s = &context.setup;
    format!(
        "chain {}; outputs {:?}; first rises {:?}; instances {}; corner {}; thresholds {:?}",
        chain.name,
        chain.outputs,
        chain.first_rises,
        chain.instance_lines(),
        s.corner.name,
        s.thresholds
    )
}

/// The key of a block of ngspice samples: what ngspice read, the decks, netlists, kit files
/// and version, and the seeds; no source of the program's own enters it, so a change to
/// the solver or the fits leaves the crossing times current.
pub fn block_key(context: &Context, chain: &Chain, first: u64, last: u64, version: &str) -> Result<String, String> {
    let setup = &context.setup;
    let transition = setup.corner.reference_transition;
    let first_window = Stimulus::new(setup, transition, 0.0, chain.window(setup, transition));
    let typical = chain.sample_deck(setup, &first_window, &setup.corner.section, &Draws::Typical)?;
    let sample = chain.sample_deck(setup, &first_window.widened(WINDOW_FACTOR), &setup.corner.mismatch, &Draws::Batch(vec![first]))?;
    let mut parts = KeyParts {
        step: format!("chain samples, layout {CHAIN_LAYOUT}"),
        settings: chain_settings(context, chain),
        seeds: seed_list_text(&(first..=last).collect::<Vec<_>>()),
        ..Default::default()
    };
    parts.inputs = vec![
        ("typical deck".to_string(), ngspice::cache::deck_key(&typical)),
        ("sample deck".to_string(), ngspice::cache::deck_key(&sample)),
        ("ngspice".to_string(), version.to_string()),
        ("doublings".to_string(), format!("{MAX_DOUBLINGS} of {WINDOW_FACTOR}")),
    ];
    parts.inputs.extend(kit_digests(&setup.models, &[&setup.corner.section, &setup.corner.mismatch], &setup.netlist)?.into_iter().map(|(p, d)| (format!("kit {p}"), d)));
    Ok(step_key(&parts))
}

/// The key of the solver part: keyed as the other steps, by the chain, the seeds, the
/// device tables and draw record it read and the sources that compute it.
pub fn solver_key(context: &Context, chain: &Chain, sources: &[(String, String)], count: u64) -> Result<String, String> {
    let setup = &context.setup;
    let seeds: Vec<u64> = (1..=count).collect();
    let sizes = crate::tables::sizes_of(chain.cells.iter().map(|c| &c.subckt));
    let own = std::fs::read_to_string(CHAIN_SOURCE).map_err(|e| format!("{CHAIN_SOURCE}: {e}"))?;
    let parts = KeyParts {
        step: format!("chain solver, layout {CHAIN_LAYOUT}"),
        settings: format!("{}; corner {:?}", chain_settings(context, chain), setup.corner),
        seeds: seed_list_text(&seeds),
        tables: crate::tables::table_keys(&context.config, &context.build, &setup.corner, sizes)?,
        draws: vec![ngspice::cache::deck_key(&draws_deck_of(setup, &chain.draw_netlist(), &setup.corner.mismatch, &seeds)?)],
        inputs: vec![(CHAIN_SOURCE.to_string(), ngspice::cache::deck_key(&own))],
        sources: sources.to_vec(),
        ..Default::default()
    };
    Ok(step_key(&parts))
}

// ---------------------------------------------------------------------------
// Committed files
// ---------------------------------------------------------------------------

/// A chain's committed step at a corner, each file with its state.
pub struct ChainFiles {
    pub blocks: Vec<(PathBuf, StepFile<BlockBody>, State)>,
    pub solver: Option<(StepFile<SolverBody>, State)>,
}

impl ChainFiles {
    /// Reads every block and the solver part; a garbled file fails.
    pub fn read(context: &Context, folder: &Path, chain: &Chain, sources: &[(String, String)], version: &str) -> Result<ChainFiles, String> {
        let corner = context.corner_name();
        let mut blocks = Vec::new();
        for path in chain_blocks_of(folder, corner, &chain.name)? {
            let file: StepFile<BlockBody> = read_step(&path, Step::Chain, &chain.name, corner)?.ok_or(format!("{}: vanished", path.display()))?;
            let key = block_key(context, chain, file.body.first, file.body.last, version).ok();
            let state = judge_key(Some(&file.key), key.as_deref());
            blocks.push((path, file, state));
        }
        let path = chain_solver_path(folder, corner, &chain.name);
        let solver = match read_step::<SolverBody>(&path, Step::Chain, &chain.name, corner)? {
            Some(file) => {
                let key = solver_key(context, chain, sources, file.body.samples).ok();
                let state = judge_key(Some(&file.key), key.as_deref());
                Some((file, state))
            }
            None => None,
        };
        Ok(ChainFiles { blocks, solver })
    }

    /// The ngspice reference, seeds 1 to REFERENCE_SEEDS from current blocks, or why not.
    pub fn reference(&self) -> Result<Result<(Vec<Sample>, &BlockBody), String>, String> {
        let stale: Vec<String> = self.blocks.iter().filter(|(_, _, s)| *s != State::Current).map(|(p, _, _)| p.display().to_string()).collect();
        if !stale.is_empty() {
            return Ok(Err(format!("stale chain step: the blocks {} carry keys other than those this build computes", stale.join(", "))));
        }
        let bodies: Vec<&BlockBody> = self.blocks.iter().map(|(_, f, _)| &f.body).collect();
        let Some(first) = bodies.iter().min_by_key(|b| b.first).copied() else {
            return Ok(Err("no block of the chain step is committed".to_string()));
        };
        Ok(merge_blocks(&bodies, REFERENCE_SEEDS)?.map(|samples| (samples, first)))
    }

    /// The committed solver part where it is current, or why not.
    pub fn solver_body(&self) -> Result<&SolverBody, String> {
        match &self.solver {
            Some((file, State::Current)) => Ok(&file.body),
            Some(_) => Err("stale chain step: the solver part carries a key other than the one this build computes".to_string()),
            None => Err("the chain step has no solver part".to_string()),
        }
    }
}

// ---------------------------------------------------------------------------
// The step
// ---------------------------------------------------------------------------

/// What `cumdelay release --step chain` was asked for.
pub struct ChainStepArgs<'a> {
    pub samples: u64,
    pub block:   Option<(u64, u64)>,
    pub command: &'a str,
}

/// Runs the blocks of ngspice samples not yet current and the solver part where it is not,
/// and commits each.
pub fn run_step(context: &Context, folder: &Path, chain: &Chain, sources: &[(String, String)], args: &ChainStepArgs) -> Result<(), String> {
    let corner = context.corner_name().to_string();
    let version = ngspice_version()?;
    let files = ChainFiles::read(context, folder, chain, sources, &version)?;
    let current: Vec<(u64, u64)> = files.blocks.iter().filter(|(_, _, s)| *s == State::Current).map(|(_, f, _)| (f.body.first, f.body.last)).collect();
    let ranges = match args.block {
        Some(block) => vec![block],
        None => uncovered(&current, args.samples),
    };
    for (first, last) in ranges {
        let key = block_key(context, chain, first, last, &version)?;
        let path = chain_block_path(folder, &corner, &chain.name, first, last);
        if files.blocks.iter().any(|(p, f, s)| *p == path && *s == State::Current && f.key == key) {
            println!("release {corner} chain {}: seeds {first} to {last} current, not run again", chain.name);
            continue;
        }
        if let Some((p, _, _)) = files.blocks.iter().find(|(p, f, _)| *p != path && f.body.first <= last && first <= f.body.last) {
            return Err(format!("seeds {first} to {last} overlap the block {}; remove it first", p.display()));
        }
        println!("release {corner} chain {}: running ngspice at seeds {first} to {last}", chain.name);
        let begun = Instant::now();
        let (cached, simulated) = context.setup.runner.counts();
        let (typical, stimulus) = typical_of(context, chain)?;
        let seeds: Vec<u64> = (first..=last).collect();
        let samples = chain.run_samples(&context.setup, &stimulus, &seeds)?;
        let body = BlockBody {
            section:         context.setup.corner.mismatch.clone(),
            first,
            last,
            transition:      context.setup.corner.reference_transition,
            window:          stimulus.window,
            outputs:         chain.outputs.clone(),
            first_rises:     chain.first_rises.clone(),
            typical:         typical.arcs.clone(),
            samples:         samples.iter().map(|s| BlockSample(s.seed, s.arcs.clone())).collect(),
            ngspice:         version.clone(),
            ngspice_seconds: begun.elapsed().as_secs_f64(),
            decks_simulated: context.setup.runner.counts().1 - simulated,
            decks_cached:    context.setup.runner.counts().0 - cached,
        };
        let file = StepFile {
            format: FORMAT,
            step: Step::Chain.name().to_string(),
            cell: chain.name.clone(),
            corner: corner.clone(),
            seeds: seed_list_text(&seeds),
            key,
            command: format!("{} --block {first}-{last}", args.command),
            wall_seconds: begun.elapsed().as_secs_f64(),
            threads: rayon::current_num_threads(),
            body,
        };
        write_step(&path, &file)?;
        println!("release {corner} chain {}: wrote {} in {:.0} s", chain.name, path.display(), file.wall_seconds);
    }

    let key = solver_key(context, chain, sources, SOLVER_SAMPLES)?;
    if matches!(&files.solver, Some((f, State::Current)) if f.key == key) {
        println!("release {corner} chain {}: solver part current, not run again", chain.name);
        return Ok(());
    }
    println!("release {corner} chain {}: running the solver part", chain.name);
    let begun = Instant::now();
    let sizes = crate::tables::sizes_of(chain.cells.iter().map(|c| &c.subckt));
    let tables = crate::tables::table_set_of(&context.config, &context.build, &context.setup.corner, sizes)?;
    let mut timing = ChainTiming { threads: rayon::current_num_threads(), ..Default::default() };
    let (_, stimulus) = typical_of(context, chain)?;
    let (_, solver) = solver_run(context, &tables, chain, &stimulus, SOLVER_SAMPLES, &mut timing)?;
    let body = SolverBody::of(context, stimulus.window, &chain.first_rises, &solver, &timing)?;
    let file = StepFile {
        format: FORMAT,
        step: Step::Chain.name().to_string(),
        cell: chain.name.clone(),
        corner: corner.clone(),
        seeds: seed_list_text(&(1..=SOLVER_SAMPLES).collect::<Vec<_>>()),
        key,
        command: args.command.to_string(),
        wall_seconds: begun.elapsed().as_secs_f64(),
        threads: rayon::current_num_threads(),
        body,
    };
    let path = chain_solver_path(folder, &corner, &chain.name);
    write_step(&path, &file)?;
    println!("release {corner} chain {}: wrote {} in {:.0} s", chain.name, path.display(), file.wall_seconds);
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::transient::Edge;

    fn switched(delay: f64) -> EdgeSample {
        EdgeSample::Switched(Edge { delay, slew: 1e-6 })
    }

    /// A two-stage inverting chain sample: the rising input makes output 1 fall, output 2 rise.
    fn sample(seed: u64, one: EdgeSample, two: EdgeSample) -> Sample {
        let arc = |edge: EdgeSample, first_rises: bool| {
            let (rise, fall) = if first_rises { (edge, switched(9e-6)) } else { (switched(9e-6), edge) };
            ArcSample { rise, fall, window: 1e-3, dc: [0.0, 0.3] }
        };
        Sample { section: "tt_mm".into(), seed, arcs: vec![arc(one, false), arc(two, true)], delvto: Default::default() }
    }

    #[test]
    fn a_sample_with_a_failed_stage_is_counted_at_every_output_and_never_fitted() {
        let first_rises = [false, true];
        let samples = [
            sample(1, switched(10e-6), switched(30e-6)),
            sample(2, switched(12e-6), EdgeSample::Failed { level: 0.29 }),
            sample(3, switched(11e-6), switched(33e-6)),
        ];
        let outputs = stage_samples(&samples, &first_rises, true, 0.0, 0.0).unwrap();
        assert_eq!(outputs[0].delays, [10e-6, 11e-6], "output 1 of the failed chain sample is no delay");
        assert_eq!(outputs[1].delays, [30e-6, 33e-6]);
        assert_eq!((outputs[0].failed, outputs[1].failed), (1, 1));
        assert_eq!(outputs[1].n(), 3);
        assert!(switched_rows(&samples, &first_rises, true).iter().all(|row| row[0] != 12e-6));

        // the other input edge saw no failure in this record
        let outputs = stage_samples(&samples, &first_rises, false, 0.0, 0.0).unwrap();
        assert_eq!(outputs[1].failed, 0);
    }

    #[test]
    fn a_missing_stage_output_fails() {
        let mut short = sample(1, switched(10e-6), switched(30e-6));
        short.arcs.pop();
        let error = stage_samples(&[short], &[false, true], true, 0.0, 0.0).unwrap_err();
        assert!(error.contains("holds 1 stage outputs"), "{error}");
    }

    #[test]
    fn a_slow_output_is_censored_at_its_window() {
        let samples = [sample(1, switched(10e-6), EdgeSample::Slow { level: 0.1 }), sample(2, switched(11e-6), switched(40e-6))];
        let outputs = stage_samples(&samples, &[false, true], true, 2e-6, 1e-6).unwrap();
        assert_eq!(outputs[1].delays, [40e-6]);
        assert_eq!(outputs[1].censored.len(), 1);
        assert!((outputs[1].censored[0] - 1.001e-3).abs() < 1e-15, "the window after the input's delay threshold");
    }

    fn block(first: u64, last: u64) -> BlockBody {
        BlockBody {
            section:         "tt_mm".into(),
            first,
            last,
            transition:      5e-6,
            window:          1e-3,
            outputs:         vec!["n1".into(), "n2".into()],
            first_rises:     vec![false, true],
            typical:         Vec::new(),
            samples:         (first..=last).map(|s| BlockSample(s, sample(s, switched(10e-6 + (s % 17) as f64 * 1e-7), switched(30e-6 + (s % 13) as f64 * 3e-7)).arcs)).collect(),
            ngspice:         "ngspice-45".into(),
            ngspice_seconds: 1.0,
            decks_simulated: 1,
            decks_cached:    0,
        }
    }

    #[test]
    fn blocks_merge_in_seed_order_and_a_missing_one_leaves_the_reference_incomplete() {
        let (one, two, whole) = (block(1, 3), block(4, 6), block(1, 6));
        let merged = merge_blocks(&[&two, &one], 6).unwrap().unwrap();
        assert_eq!(merged, merge_blocks(&[&whole], 6).unwrap().unwrap());
        assert_eq!(merged.iter().map(|s| s.seed).collect::<Vec<_>>(), [1, 2, 3, 4, 5, 6]);

        let missing = merge_blocks(&[&one], 6).unwrap().unwrap_err();
        assert!(missing.contains("no block holds seeds 4 to 6"), "{missing}");
        let gap = merge_blocks(&[&block(4, 6)], 6).unwrap().unwrap_err();
        assert!(gap.contains("1 to 3"), "{gap}");
        assert!(merge_blocks(&[&one, &block(3, 6)], 6).is_err(), "overlapping blocks");
        let mut holed = block(1, 3);
        holed.samples.remove(1);
        assert!(merge_blocks(&[&holed, &two], 6).is_err(), "a block without one of its seeds");
    }

    fn block_file(body: BlockBody) -> StepFile<BlockBody> {
        StepFile {
            format:       FORMAT,
            step:         "chain".into(),
            cell:         "inv_2x2".into(),
            corner:       "tt_025C_0v30".into(),
            seeds:        format!("{}-{}", body.first, body.last),
            key:          "0".repeat(64),
            command:      "cumdelay release".into(),
            wall_seconds: 1.0,
            threads:      1,
            body,
        }
    }

    #[test]
    fn a_stale_or_missing_block_leaves_no_reference_and_a_garbled_file_fails() {
        let current = |first, last, state| (PathBuf::from(format!("b{first}")), block_file(block(first, last)), state);
        let whole = ChainFiles { blocks: vec![current(1, 100, State::Current), current(101, 200, State::Current)], solver: None };
        let (samples, first) = whole.reference().unwrap().unwrap();
        assert_eq!((samples.len(), first.first), (200, 1));
        assert!(whole.solver_body().unwrap_err().contains("no solver part"));

        let stale = ChainFiles { blocks: vec![current(1, 100, State::Current), current(101, 200, State::Stale)], solver: None };
        let why = stale.reference().unwrap().unwrap_err();
        assert!(why.starts_with("stale chain step") && why.contains("b101"), "{why}");
        let short = ChainFiles { blocks: vec![current(1, 100, State::Current)], solver: None };
        assert!(short.reference().unwrap().unwrap_err().contains("101 to 200"));
        let none = ChainFiles { blocks: Vec::new(), solver: None };
        assert!(none.reference().unwrap().unwrap_err().contains("no block"));

        let dir = std::env::temp_dir().join(format!("cumdelay-chainstep-{}", std::process::id()));
        let path = crate::release::chain_block_path(&dir, "tt_025C_0v30", "inv_2x2", 1, 3);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, b"not gzip").unwrap();
        let error = read_step::<BlockBody>(&path, Step::Chain, "inv_2x2", "tt_025C_0v30").unwrap_err();
        assert!(error.contains("garbled"), "{error}");
        write_step(&path, &block_file(block(1, 3))).unwrap();
        let back: StepFile<BlockBody> = read_step(&path, Step::Chain, "inv_2x2", "tt_025C_0v30").unwrap().unwrap();
        assert_eq!(back.body.samples.len(), 3);
        assert!(read_step::<BlockBody>(&path, Step::Chain, "inv_2x7", "tt_025C_0v30").is_err(), "another chain's file");
        assert!(read_step::<SolverBody>(&path, Step::Chain, "inv_2x2", "tt_025C_0v30").is_err(), "a block read as a solver part");
    }

    #[test]
    fn two_blocks_merged_give_the_figures_of_one_unsplit_step() {
        let first_rises = vec![false, true];
        let solver: Vec<Sample> = block(1, 300).samples();
        let edge = SolverEdge::of(&solver, &first_rises, true, 0.0, 0.0).unwrap();
        let split = merge_blocks(&[&block(101, 200), &block(1, 100)], 200).unwrap().unwrap();
        let whole = merge_blocks(&[&block(1, 200)], 200).unwrap().unwrap();
        let judged = |samples: &[Sample]| {
            let found = crate::composition::verdict(&edge, samples, None, &first_rises, 0.0, 0.0).unwrap();
            found.judgements.iter().map(|j| format!("{} {:?}", j.rule, j.reference.as_ref().map(|r| r.figures.average))).collect::<Vec<String>>()
        };
        let figures = judged(&whole);
        assert!(figures.iter().filter(|f| f.contains("Ok(")).count() >= 2, "{figures:?}");
        assert_eq!(judged(&split), figures);
    }

    #[test]
    fn uncovered_ranges_are_the_gaps_between_blocks() {
        assert_eq!(uncovered(&[], 200), [(1, 200)]);
        assert_eq!(uncovered(&[(1, 50), (101, 150)], 200), [(51, 100), (151, 200)]);
        assert_eq!(uncovered(&[(1, 200)], 200), []);
        assert_eq!(uncovered(&[(51, 250)], 200), [(1, 50)]);
    }

    #[test]
    fn a_block_range_reads_first_and_last_and_garbled_ones_fail() {
        assert_eq!(parse_block("1-50").unwrap(), (1, 50));
        assert_eq!(parse_block("7-7").unwrap(), (7, 7));
        for bad in ["", "1", "0-5", "5-4", "a-b", "1-", "-3", "1-2-3", " 1-2"] {
            assert!(parse_block(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn the_kit_digests_follow_the_section_includes_and_fail_on_a_missing_file() {
        let dir = std::env::temp_dir().join(format!("cumdelay-kit-{}", std::process::id()));
        std::fs::create_dir_all(dir.join("sub")).unwrap();
        std::fs::write(dir.join("lib.spice"), ".lib tt\n.include sub/a.spice\n.endl tt\n.lib ff\n.include sub/b.spice\n.endl ff\n").unwrap();
        std::fs::write(dir.join("sub/a.spice"), "* a\n.include c.spice\n").unwrap();
        std::fs::write(dir.join("sub/c.spice"), "* c\n").unwrap();
        std::fs::write(dir.join("sub/b.spice"), "* b\n").unwrap();
        std::fs::write(dir.join("cells.spice"), "* cells\n").unwrap();
        let found = kit_digests(&dir.join("lib.spice"), &["tt"], &dir.join("cells.spice")).unwrap();
        let names: Vec<String> = found.iter().map(|(p, _)| Path::new(p).file_name().unwrap().to_string_lossy().to_string()).collect();
        assert_eq!(names.len(), 4, "{names:?}");
        assert!(names.contains(&"c.spice".to_string()) && !names.contains(&"b.spice".to_string()), "{names:?}");

        std::fs::write(dir.join("sub/c.spice"), "* c changed\n").unwrap();
        assert_ne!(kit_digests(&dir.join("lib.spice"), &["tt"], &dir.join("cells.spice")).unwrap(), found);
        assert!(kit_digests(&dir.join("lib.spice"), &["nokit"], &dir.join("cells.spice")).is_err(), "a section that is not there");
        std::fs::remove_file(dir.join("sub/c.spice")).unwrap();
        assert!(kit_digests(&dir.join("lib.spice"), &["tt"], &dir.join("cells.spice")).is_err(), "a missing include");
    }
}
