// ---------------------------------------------------------------------------
// chain.rs : chain Monte Carlo on both engines
// ---------------------------------------------------------------------------

use crate::composition::{study_edge, EdgeStudy, Judged, Prediction};
use crate::context::{save, Context};
use crate::mc::{pair_histogram_of, PairHistogram};
use crate::pending::{composition_key, read_keys};
use crate::plot::{cdf_plot, Curve};
use crate::report::{report_path, TimeUnit};
use charz::chain::Chain;
use charz::draws::record_draws_of;
use charz::montecarlo::{EdgeSample, Sample, WINDOW_FACTOR};
use charz::replay::shares_within;
use charz::transient::Stimulus;
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use solver::TableSet;
use std::fmt::Write as _;
use std::path::Path;
use std::time::Instant;

/// Each solver crossing time must lie within this share of ngspice's, pair by pair.
pub const CHAIN_PAIR_BOUND: f64 = 0.10;

/// What `cumdelay chain` was asked for.
pub struct ChainArgs<'a> {
    pub corner:         &'a str,
    pub chains:         &'a [String],
    pub samples:        u64,
    pub solver_samples: u64,
    pub report:         Option<&'a Path>,
}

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

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// The chains named, or every configured chain.
pub fn chains(context: &Context, names: &[String]) -> Result<Vec<Chain>, String> {
    let netlist = &context.setup.netlist;
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    for name in names {
        if !context.config.chain.iter().any(|c| c.name == *name) {
            return Err(format!("no chain {name} in {}", context.config_path.display()));
        }
    }
    context
        .config
        .chain
        .iter()
        .filter(|c| names.is_empty() || names.contains(&c.name))
        .map(|c| Chain::from_config(&context.config, c, &text))
        .collect()
}

/// Every pair of a chain's replays: each stage output's crossing time on both edges against
/// ngspice's, within CHAIN_PAIR_BOUND.
pub fn chain_pairs(replays: &[Sample], samples: &[Sample], stages: usize) -> PairHistogram {
    let outputs: Vec<usize> = (0..stages).collect();
    pair_histogram_of(replays, samples, &outputs, |solver, ngspice| shares_within(solver, ngspice, CHAIN_PAIR_BOUND).map(|s| vec![s[0]]))
}

/// ngspice's samples, the recorded draws, the paired replay and the solver's samples of one
/// chain.
pub fn run_chain(context: &Context, tables: &TableSet, chain: &Chain, samples: u64, solver_samples: u64) -> Result<ChainRun, String> {
    let setup = &context.setup;
    let transition = setup.corner.reference_transition;
    let mut timing = ChainTiming { threads: rayon::current_num_threads(), ..Default::default() };
    let (cached, simulated) = setup.runner.counts();

    // the nominal section settles the window, which each sample starts from widened
    let begun = Instant::now();
    let (typical, nominal) = chain.typical(setup, transition)?;
    let stimulus = nominal.widened(WINDOW_FACTOR);
    timing.typical_seconds = begun.elapsed().as_secs_f64();

    let begun = Instant::now();
    let seeds: Vec<u64> = (1..=samples).collect();
    let list = chain.run_samples(setup, &stimulus, &seeds)?;
    timing.ngspice_seconds = begun.elapsed().as_secs_f64();

    let begun = Instant::now();
    let drawn: Vec<u64> = (1..=samples.max(solver_samples)).collect();
    let draws = record_draws_of(setup, &chain.draw_netlist(), &drawn)?;
    timing.draws_seconds = begun.elapsed().as_secs_f64();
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

    let begun = Instant::now();
    let solved: Vec<(Sample, f64)> = (1..=solver_samples)
        .into_par_iter()
        .map(|seed| {
            let own = Instant::now();
            let sample = chain.solver_seed(setup, tables, &stimulus, &draws, seed)?;
            Ok((sample, own.elapsed().as_secs_f64()))
        })
        .collect::<Result<_, String>>()?;
    timing.solver_seconds = begun.elapsed().as_secs_f64();
    timing.solver_core_seconds = solved.iter().map(|(_, s)| s).sum();
    let (cached_after, simulated_after) = setup.runner.counts();
    timing.decks_cached = cached_after - cached;
    timing.decks_simulated = simulated_after - simulated;

    Ok(ChainRun {
        chain:       chain.name.clone(),
        corner:      setup.corner.name.clone(),
        section:     setup.corner.mismatch.clone(),
        transition,
        window:      stimulus.window,
        outputs:     chain.outputs.clone(),
        first_rises: chain.first_rises.clone(),
        typical,
        samples:     list,
        replays,
        solver:      solved.into_iter().map(|(s, _)| s).collect(),
        timing,
    })
}

pub fn run(config: &Path, build: &Path, args: &ChainArgs) -> Result<(), String> {
    let context = Context::new(config, build, args.corner)?;
    let setup = &context.setup;
    let chains = chains(&context, args.chains)?;
    // a report that would name a machine path fails before any chain runs
    let names = report_names(&context, args)?;
    // the tables of the devices that the chains' circuits hold
    let sizes = crate::tables::sizes_of(chains.iter().flat_map(|c| c.cells.iter().map(|cell| &cell.subckt)));
    let tables = crate::tables::table_set_of(&context.config, build, &setup.corner, sizes)?;

    let mut studies = Vec::new();
    for chain in &chains {
        let run = run_chain(&context, &tables, chain, args.samples, args.solver_samples)?;
        save(&context.file("chain", &chain.name), &run)?;
        let ramp = setup.ramp(run.transition);
        let half = setup.thresholds.delay * ramp;
        let edges = [true, false]
            .map(|rises| study_edge(&run.solver, &run.samples, &run.first_rises, rises, ramp, half).map_err(|e| format!("chain {}: {e}", chain.name)));
        let [rise, fall] = edges;
        let pairs = chain_pairs(&run.replays, &run.samples, chain.stages());
        let t = &run.timing;
        println!(
            "chain {} {}: ngspice {} samples {:.1} s, draws {:.1} s, replay {:.1} s, solver {} samples {:.1} s on {} threads; pairs worst {:.3} of the bound at seed {}, {} misses",
            args.corner, chain.name, run.samples.len(), t.ngspice_seconds, t.draws_seconds, t.replay_seconds, run.solver.len(),
            t.solver_seconds, t.threads, pairs.worst, pairs.worst_seed, pairs.misses
        );
        studies.push(ChainStudy { chain: chain.clone(), run, pairs, edges: [rise?, fall?] });
    }

    if let Some(path) = args.report {
        let plots = path.with_extension("");
        let text = report_text(&context, args, &names, &studies, &plots)?;
        ngspice::cache::write_atomic(path, &text).map_err(|e| e.to_string())?;
        for study in &studies {
            for edge in &study.edges {
                let name = plot_name(&study.chain.name, edge.input_rises);
                let svg = edge_plot(
                    &study.chain.name,
                    edge,
                    &format!("cumdelay chain, from the run that {} names", names.report),
                    TimeUnit::of_vdd(setup.corner.vdd),
                )?;
                ngspice::cache::write_atomic(&plots.join(&name), &svg).map_err(|e| e.to_string())?;
            }
        }
        println!("chain: wrote {} and its plots in {}", path.display(), plots.display());
    }

    // the pair gate fails the run; a composition that misses must stand pending, and one
    // that passes may not
    let misses: usize = studies.iter().map(|s| s.pairs.misses).sum();
    if misses > 0 {
        return Err(format!("the solver's chain replays miss the pair bound of {}% in {misses} crossing times", 100.0 * CHAIN_PAIR_BOUND));
    }
    let pending = read_keys(Path::new("signoff/pending"))?;
    let mut wrong = Vec::new();
    for study in &studies {
        for edge in &study.edges {
            let key = composition_key(&study.chain.name, args.corner, edge_word(edge.input_rises));
            let listed = pending.contains(&key);
            let passed = edge.linear().passed();
            println!("chain {}: {key}: linear rule average deviation {:.4}, {}", args.corner, edge.linear().average(), if passed { "pass" } else { "miss" });
            if passed == listed {
                wrong.push(format!("{key} {}", if passed { "passes but stands on signoff/pending" } else { "misses and is not on signoff/pending" }));
            }
        }
    }
    if !wrong.is_empty() {
        return Err(format!("chain compositions: {}", wrong.join("; ")));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// One chain's run, pairs and both input edges' studies.
pub struct ChainStudy {
    pub chain: Chain,
    pub run:   ChainRun,
    pub pairs: PairHistogram,
    pub edges: [EdgeStudy; 2],
}

/// The reference deliverable's trend tables (Circuit Level Fault Models for Sub-powered CMOS
/// Circuits, Tables 4-1 to 4-3 in section 4.3, 45 nm, in units of 1e-10 s): the chain's cell,
/// the input edge they match, the table and its transition, and mu, its increment, lambda and
/// its increment per stage output (NaN where the table gives none).
const DELIVERABLE: [(&str, bool, &str, &[[f64; 4]]); 4] = [
    ("inv_2", false, "Table 4-1, input 1-0", &[
        [0.65, f64::NAN, 0.37, f64::NAN],
        [1.3, 0.65, 2.6, 2.23],
        [2.3, 1.0, 2.4, -0.2],
        [3.0, 0.7, 4.5, 2.1],
        [4.0, 1.0, 4.8, 0.3],
        [4.7, 0.7, 6.4, 1.6],
        [5.5, 0.8, 6.6, 0.2],
    ]),
    ("and2_4", true, "Table 4-2, input 10-11", &[
        [2.3, f64::NAN, 3.4, f64::NAN],
        [4.4, 2.1, 5.9, 2.5],
        [6.5, 2.1, 8.4, 2.5],
        [8.7, 2.2, 10.8, 2.4],
        [10.6, 1.9, 13.3, 2.5],
    ]),
    ("and2_4", false, "Table 4-2, input 11-01", &[
        [1.9, f64::NAN, 3.4, f64::NAN],
        [4.4, 2.5, 5.3, 1.9],
        [6.3, 1.9, 8.2, 2.9],
        [8.4, 2.2, 10.6, 2.4],
        [10.6, 2.2, 12.9, 2.3],
    ]),
    ("fa_2", true, "Table 4-3, carry 0-1 of a 5-bit adder", &[
        [5.3, f64::NAN, 5.1, f64::NAN],
        [11.1, 5.8, 10.6, 5.5],
        [16.9, 5.8, 16.3, 5.7],
        [22.8, 5.9, 21.9, 5.6],
        [28.5, 5.7, 27.7, 5.8],
    ]),
];

/// Repetitions of the composition whose time is the cost of one composed prediction.
const COST_REPETITIONS: usize = 10_000;

/// Points at which each timed prediction evaluates its CDF.
const COST_POINTS: usize = 100;

pub fn edge_word(input_rises: bool) -> &'static str {
    if input_rises { "rise" } else { "fall" }
}

fn plot_name(chain: &str, input_rises: bool) -> String {
    format!("{chain}_{}.svg", edge_word(input_rises))
}

fn deliverable(cell: &str, input_rises: bool) -> Option<(&'static str, &'static [[f64; 4]])> {
    DELIVERABLE.iter().find(|(c, r, _, _)| *c == cell && *r == input_rises).map(|(_, _, name, rows)| (*name, *rows))
}

fn number(value: f64) -> String {
    if value.is_finite() { format!("{value}") } else { "-".to_string() }
}

/// Seconds per composed prediction: the linear rule on the short chain's fitted parameters
/// and the predicted CDF at COST_POINTS points, timed over COST_REPETITIONS.
fn composition_seconds(edge: &EdgeStudy) -> Option<f64> {
    let parameters: Vec<[f64; 2]> = edge.fits[..edge.short].iter().map(|f| f.as_ref().ok().map(|f| [f.mu, f.lambda])).collect::<Option<_>>()?;
    let begun = Instant::now();
    let mut sum = 0.0;
    for _ in 0..COST_REPETITIONS {
        let model = stats::linear_ig(std::hint::black_box(&parameters), &edge.edges).ok()?;
        for i in 0..COST_POINTS {
            sum += model.cdf(model.mu * (0.5 + i as f64 / COST_POINTS as f64));
        }
    }
    std::hint::black_box(sum);
    Some(begun.elapsed().as_secs_f64() / COST_REPETITIONS as f64)
}

fn figure_text(judged: &Result<Judged, String>) -> String {
    match judged {
        Ok(j) => match j.floor {
            Some(floor) => format!("{:.4} ({floor:.4})", j.figures.average),
            None => format!("{:.4}", j.figures.average),
        },
        Err(e) => format!("not defined ({e})"),
    }
}

/// The configuration and report as the report names them, from the project root; the
/// default configuration goes unnamed.
struct ReportNames {
    config: String,
    report: String,
}

fn report_names(context: &Context, args: &ChainArgs) -> Result<ReportNames, String> {
    let Some(path) = args.report else { return Ok(ReportNames { config: String::new(), report: String::new() }) };
    let config = report_path(&context.config_path, &context.build)?;
    Ok(ReportNames {
        config: if config == crate::context::DEFAULT_CONFIG { String::new() } else { format!(" --config {config}") },
        report: report_path(path, &context.build)?,
    })
}

fn report_text(context: &Context, args: &ChainArgs, names: &ReportNames, studies: &[ChainStudy], plots: &Path) -> Result<String, String> {
    let setup = &context.setup;
    let corner = args.corner;
    let mut w = String::new();
    let (config, path) = (&names.config, &names.report);
    let threads = studies.first().map_or(0, |s| s.run.timing.threads);
    let unit = TimeUnit::of_vdd(setup.corner.vdd);
    let us = |seconds: f64| unit.text(seconds);
    let _ = writeln!(w, "# Chains at {corner}
");
    let _ = writeln!(
        w,
        "This report was written by `cumdelay{config} chain --corner {corner} --samples {} --solver-samples {} --report {path}` on {threads} threads. \
         Each chain ran in ngspice 45 at seeds 1 to {} of section `{}` in batched decks, and on the table-driven solver at seeds 1 to {} from \
         the kit's own draws, recorded by an ngspice operating-point deck of the whole chain. Times are in {}.\n",
        args.samples,
        args.solver_samples,
        args.samples,
        setup.corner.mismatch,
        args.solver_samples,
        unit.name
    );

    // chains
    let _ = writeln!(w, "## 1. Chains\n");
    let _ = writeln!(
        w,
        "Each chain is built from the kit's cells. Every stage drives the next, and the last is loaded by one more stage of the same cell. \
         The input is a ramp of {} {} (20 to 80%), the corner's reference transition. The delay at a stage output is the time from the \
         input's {}% crossing to that output's. The table gives each chain with its nominal delay at the last output and the window each \
         sample starts from.\n",
        us(setup.corner.reference_transition),
        unit.symbol,
        100.0 * setup.thresholds.delay
    );
    let _ = writeln!(w, "| chain | stages | driven through | side inputs | other outputs loaded by | devices | short chain | nominal, rising input | nominal, falling input | window |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|");
    for study in studies {
        let spec = context.config.chain.iter().find(|c| c.name == study.chain.name).ok_or("chain without its entry")?;
        let side: Vec<String> = spec.side.iter().map(|(p, v)| format!("{p}={}", *v as u8)).collect();
        let loads: Vec<String> = spec.loads.iter().map(|(p, c)| format!("{p}: {c}")).collect();
        let last = study.run.typical.arcs.last().ok_or("a chain without outputs")?;
        let rises = *study.run.first_rises.last().ok_or("a chain without outputs")?;
        let nominal = |edge: EdgeSample| match edge {
            EdgeSample::Switched(e) => us(e.delay),
            other => format!("{other:?}"),
        };
        let _ = writeln!(
            w,
            "| {} | {} | {}.{} to {} | {} | {} | {} | {} of {} | {} | {} | {} |",
            study.chain.name,
            study.chain.stages(),
            spec.cell,
            spec.pin,
            spec.output,
            if side.is_empty() { "none".to_string() } else { side.join(" ") },
            if loads.is_empty() { "none".to_string() } else { loads.join(", ") },
            study.chain.paths().len(),
            stats::short_chain(study.chain.stages()),
            study.chain.stages(),
            nominal(last.edge(rises)),
            nominal(last.edge(!rises)),
            us(study.run.window)
        );
    }

    // samples and pairs
    let _ = writeln!(w, "\n## 2. Samples, outcomes and pairs\n");
    let _ = writeln!(
        w,
        "Each sample runs an operating point with the input low and one with it high, then the transient. A stage output whose DC level \
         lies on the wrong side of its slew threshold fails, and a chain sample with a failed stage is a failure of the chain, counted at \
         every output and never a delay (k of n with the 95% Clopper-Pearson interval). A sample with an output that has not switched in its \
         window runs again with the window doubled, up to {} times, and is then censored at its window. The solver replays each ngspice \
         sample from its recorded draw in the window that sample ended with, and every stage output's crossing time on both edges must lie \
         within {}% of ngspice's. The histogram counts pairs by their share of that bound in the bins {:?} and above; outcomes that differ \
         are misses.\n",
        charz::nominal::MAX_DOUBLINGS,
        100.0 * CHAIN_PAIR_BOUND,
        crate::mc::PAIR_BINS
    );
    let _ = writeln!(w, "| chain | input | ngspice n | ngspice failed | ngspice censored | solver n | solver failed | solver censored | pairs | worst share (seed) | histogram | gate |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for study in studies {
        for edge in &study.edges {
            let (solver, ngspice) = (edge.solver.last().expect("outputs"), edge.ngspice.last().expect("outputs"));
            let pair_columns = if edge.input_rises {
                let counts: Vec<String> = study.pairs.counts.iter().map(|c| c.to_string()).collect();
                format!(
                    "{} | {:.3} ({}) | {} | {}",
                    study.pairs.counts.iter().sum::<usize>(),
                    study.pairs.worst,
                    study.pairs.worst_seed,
                    counts.join(" "),
                    if study.pairs.misses == 0 { "pass".to_string() } else { format!("{} MISS", study.pairs.misses) }
                )
            } else {
                "both edges above | | | ".to_string()
            };
            let _ = writeln!(
                w,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {pair_columns} |",
                study.chain.name,
                edge_word(edge.input_rises),
                ngspice.n(),
                edge.failures[1].text(),
                ngspice.censored.len(),
                solver.n(),
                edge.failures[0].text(),
                solver.censored.len()
            );
        }
    }

    // trends
    let _ = writeln!(w, "\n## 3. Trends of mu and lambda\n");
    let _ = writeln!(
        w,
        "The plain IG (location 0, the deliverable's form) is fitted to the cumulative delay at every stage output of the solver's \
         samples, censored samples included. Each increment is the difference from the output before, kept apart for rising and falling \
         outputs. The deliverable's values for the matching transition (45 nm, in units of 1e-10 s) are printed beside as comparisons.\n"
    );
    for study in studies {
        for edge in &study.edges {
            let theirs = deliverable(&study.chain.cells[0].name, edge.input_rises);
            let _ = writeln!(
                w,
                "The table below gives {} with a {} input{}.\n",
                study.chain.name,
                if edge.input_rises { "rising" } else { "falling" },
                theirs.map_or(String::new(), |(name, _)| format!(", beside the deliverable's {name}"))
            );
            let _ = writeln!(w, "| output | edge | mu | increment | lambda | increment | deliverable mu | increment | lambda | increment |");
            let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|");
            for (k, fit) in edge.fits.iter().enumerate() {
                let ours = match fit {
                    Ok(f) => {
                        let before = if k == 0 { None } else { edge.fits[k - 1].as_ref().ok() };
                        let step = |now: f64, was: Option<f64>| was.map_or("-".to_string(), |b| us(now - b));
                        format!("{} | {} | {} | {}", us(f.mu), step(f.mu, before.map(|b| b.mu)), us(f.lambda), step(f.lambda, before.map(|b| b.lambda)))
                    }
                    Err(e) => format!("not defined ({e}) | | | "),
                };
                let row = theirs.and_then(|(_, rows)| rows.get(k));
                let theirs_text = row.map_or(" | | | ".to_string(), |r| r.map(number).join(" | "));
                let _ = writeln!(w, "| {} | {} | {ours} | {theirs_text} |", study.chain.outputs[k], if edge.edges[k] { "rise" } else { "fall" });
            }
            let _ = writeln!(w);
        }
    }

    // predictions
    let _ = writeln!(w, "## 4. Composed predictions\n");
    let _ = writeln!(
        w,
        "The deliverable's linear rule extrapolates the short chain (its first k outputs, k = ceil(n/2) and at least 3) to the whole \
         chain: each output past k adds the last increment of mu and lambda of its own edge within the short chain. Its predicted CDF at \
         the last output is judged against the solver's samples of the whole chain by the average deviation, failures as the CDF's defect, \
         and gated at {}. The variance-additive rule (stage means and variances summed, mu^3/lambda as the variance) and the linear rule on \
         the shifted IG's gamma, mu and lambda are printed beside it and gate nothing. Each prediction is also judged against the ngspice \
         samples, beside the median figure of its own CDF against as many of its own draws, the sampling floor of a CDF not fitted to the \
         sample. On a chain whose outputs alternate, the linear rule with the rising and falling increments exchanged is printed last.\n",
        stats::AVERAGE_DEVIATION_BOUND
    );
    let _ = writeln!(w, "| chain | input | rule | gamma | mu | lambda | against solver samples | against ngspice samples (floor) | gate |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|");
    for study in studies {
        for edge in &study.edges {
            for (k, prediction) in edge.predictions.iter().chain(edge.exchanged.iter()).enumerate() {
                let (columns, figures) = match &prediction.model {
                    Ok(model) => (model.columns(us), [figure_text(&prediction.solver), figure_text(&prediction.ngspice)]),
                    Err(e) => ([format!("not defined ({e})"), String::new(), String::new()], [String::new(), String::new()]),
                };
                let gate = match (k, prediction.passed()) {
                    (0, true) => "pass",
                    (0, false) => "miss",
                    _ => "comparison",
                };
                let _ = writeln!(
                    w,
                    "| {} | {} | {} | {} | {} | {} | {} | {} | {gate} |",
                    study.chain.name,
                    edge_word(edge.input_rises),
                    prediction.rule,
                    columns[0],
                    columns[1],
                    columns[2],
                    figures[0],
                    figures[1]
                );
            }
        }
    }

    let edges: Vec<(&ChainStudy, &EdgeStudy)> = studies.iter().flat_map(|s| s.edges.iter().map(move |e| (s, e))).collect();
    let passed = edges.iter().filter(|(_, e)| e.linear().passed()).count();
    let worst = edges.iter().max_by(|a, b| a.1.linear().average().total_cmp(&b.1.linear().average()));
    if let Some((study, edge)) = worst {
        let _ = writeln!(
            w,
            "\nThe linear rule passes on {passed} of {} chain edges, the worst at {:.4} ({}, {} input).",
            edges.len(),
            edge.linear().average(),
            study.chain.name,
            edge_word(edge.input_rises)
        );
    }
    let exchanged: Vec<&Prediction> = edges.iter().filter_map(|(_, e)| e.exchanged.as_ref()).collect();
    if !exchanged.is_empty() {
        let _ = writeln!(
            w,
            "With the rising and falling increments exchanged it misses on {} of {} edges of the chains whose outputs alternate.",
            exchanged.iter().filter(|p| !p.passed()).count(),
            exchanged.len()
        );
    }

    // cost
    let _ = writeln!(w, "\n## 5. Cost\n");
    let _ = writeln!(
        w,
        "A composed prediction is the linear rule applied to the short chain's fitted mu and lambda and the predicted CDF evaluated at {COST_POINTS} \
         points, timed over {COST_REPETITIONS} repetitions. It does not include the short chain's own Monte Carlo, which here is the first k \
         outputs of the same chain Monte Carlo. The chain Monte Carlo's cost is the ngspice step's wall time times its threads, and the \
         solver's summed time per sample. The deliverable claims a ratio of at least 10,000.\n"
    );
    let _ = writeln!(w, "| chain | input | composed prediction (s) | ngspice Monte Carlo (core-s, n) | ratio | solver Monte Carlo (core-s, n) | ratio |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|");
    for study in studies {
        let t = &study.run.timing;
        let ngspice = t.ngspice_seconds * t.threads as f64;
        for edge in &study.edges {
            let ratio = |cost: f64, composed: Option<f64>| composed.map_or("not defined".to_string(), |c| format!("{:.3e}", cost / c));
            let composed = composition_seconds(edge);
            let _ = writeln!(
                w,
                "| {} | {} | {} | {:.1}, {} | {} | {:.1}, {} | {} |",
                study.chain.name,
                edge_word(edge.input_rises),
                composed.map_or("not defined".to_string(), |c| format!("{c:.2e}")),
                ngspice,
                study.run.samples.len(),
                ratio(ngspice, composed),
                t.solver_core_seconds,
                study.run.solver.len(),
                ratio(t.solver_core_seconds, composed)
            );
        }
    }
    let _ = writeln!(
        w,
        "\nThe table below gives each chain's steps in wall seconds on {threads} threads. A deck served from the ngspice cache costs \
         nothing, so a step whose decks all came from it has no cost of its own.\n"
    );
    let _ = writeln!(w, "| chain | nominal | ngspice samples | draw record | replay | solver samples | decks simulated | decks from the cache |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|");
    for study in studies {
        let t = &study.run.timing;
        let _ = writeln!(
            w,
            "| {} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} | {} | {} |",
            study.chain.name, t.typical_seconds, t.ngspice_seconds, t.draws_seconds, t.replay_seconds, t.solver_seconds, t.decks_simulated, t.decks_cached
        );
    }

    // plots
    let folder = plots.file_name().map(|f| f.to_string_lossy().to_string()).unwrap_or_default();
    let _ = writeln!(w, "\n## 6. Plots\n");
    let _ = writeln!(
        w,
        "Each plot shows the empirical CDFs of the solver's and ngspice's samples of the last output and the three predictions, each \
         scaled by the share of the solver's samples that switched. The table lists them.\n"
    );
    let _ = writeln!(w, "| chain | input | plot |");
    let _ = writeln!(w, "|---|---|---|");
    for study in studies {
        for edge in &study.edges {
            let name = plot_name(&study.chain.name, edge.input_rises);
            let _ = writeln!(w, "| {} | {} | [{folder}/{name}]({folder}/{name}) |", study.chain.name, edge_word(edge.input_rises));
        }
    }
    Ok(w)
}

/// The SVG plot of one chain edge.
fn edge_plot(chain: &str, edge: &EdgeStudy, generator: &str, unit: TimeUnit) -> Result<String, String> {
    let solver = edge.solver.last().ok_or("a chain without outputs")?;
    let ngspice = edge.ngspice.last().ok_or("a chain without outputs")?;
    let share = 1.0 - solver.failed as f64 / solver.n() as f64;
    let curves: Vec<Curve> = edge
        .predictions
        .iter()
        .filter_map(|p| p.model.as_ref().ok().map(|m| (p.rule, *m)))
        .map(|(rule, model)| Curve { name: rule.to_string(), cdf: Box::new(move |x: f64| share * model.cdf(x)) })
        .collect();
    let title = format!("{chain}, {} input", if edge.input_rises { "rising" } else { "falling" });
    cdf_plot(&title, generator, solver, ngspice, &curves, unit)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::montecarlo::ArcSample;
    use charz::transient::Edge;

    fn sample(seed: u64, delays: &[f64]) -> Sample {
        let arcs = delays
            .iter()
            .map(|&d| {
                let edge = EdgeSample::Switched(Edge { delay: d, slew: 1e-5 });
                ArcSample { rise: edge, fall: edge, window: 1e-3, dc: [0.0, 0.3] }
            })
            .collect();
        Sample { section: "tt_mm".into(), seed, arcs, delvto: Default::default() }
    }

    #[test]
    fn one_pair_just_past_ten_percent_fails_the_chain_gate_in_either_order() {
        let ngspice = [sample(1, &[100e-6, 300e-6]), sample(2, &[110e-6, 320e-6])];
        let inside = [sample(1, &[109.9e-6, 300e-6]), sample(2, &[110e-6, 320e-6])];
        let found = chain_pairs(&inside, &ngspice, 2);
        assert_eq!((found.misses, found.counts.iter().sum::<usize>()), (0, 8), "{found:?}");
        assert!((found.worst - 0.99).abs() < 1e-9 && found.worst_seed == 1);

        // 10.01% at the second seed's second output, then the same with the seeds in reverse
        let past = [sample(1, &[100e-6, 300e-6]), sample(2, &[110e-6, 352.032e-6])];
        let found = chain_pairs(&past, &ngspice, 2);
        assert_eq!(found.misses, 2, "both edges of that output: {found:?}");
        assert_eq!(found.worst_seed, 2);
        let (past, ngspice) = ([past[1].clone(), past[0].clone()], [ngspice[1].clone(), ngspice[0].clone()]);
        let found = chain_pairs(&past, &ngspice, 2);
        assert_eq!((found.misses, found.worst_seed), (2, 2));
    }

    #[test]
    fn an_outcome_that_differs_between_engines_misses_the_chain_gate() {
        let ngspice = [sample(1, &[100e-6, 300e-6])];
        let mut failed = sample(1, &[100e-6, 300e-6]);
        failed.arcs[1].rise = EdgeSample::Failed { level: 0.29 };
        let found = chain_pairs(&[failed], &ngspice, 2);
        assert_eq!(found.misses, 1);
        assert!(found.worst.is_infinite());
    }
}
