// ---------------------------------------------------------------------------
// chain.rs : chain Monte Carlo, the chain verdict and its report
// ---------------------------------------------------------------------------

use crate::chainstep::{run_chain, BlockBody, ChainFiles, ChainRun, SolverBody, REFERENCE_SEEDS};
use crate::composition::{verdict, Judged, Judgement, Role, Verdict, LINEAR, NGSPICE_LINEAR, SOLVER_IG, VARIANCE};
use crate::context::{save, Context};
use crate::mc::{pair_histogram_of, PairHistogram};
use crate::pending::{chain_key, read_rows};
use crate::plot::{cdf_plot, Curve};
use crate::release::{chain_stale_key, source_digests, State, DEFAULT_STEPS};
use crate::report::{report_path, TimeUnit};
use charz::chain::Chain;
use charz::montecarlo::{EdgeSample, Sample};
use charz::replay::shares_within;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Each solver crossing time must lie within this share of ngspice's, pair by pair.
pub const CHAIN_PAIR_BOUND: f64 = 0.10;

/// Seeds of the ngspice samples that a chain run on both engines is judged against, beside
/// the reference, and whose figures are printed for committed chains from the reference.
pub const FIFTY: usize = 50;

/// What `cumdelay chain` was asked for.
pub struct ChainArgs<'a> {
    pub corner:         &'a str,
    pub chains:         &'a [String],
    pub committed:      bool,
    pub steps:          Option<&'a Path>,
    pub samples:        u64,
    pub solver_samples: u64,
    pub report:         Option<&'a Path>,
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

/// One chain as judged: its run on both engines where it ran here, the solver's committed
/// or fresh body, the ngspice reference from its chain step and the verdict of each edge.
pub struct ChainStudy {
    pub chain:     Chain,
    pub fresh:     Option<(ChainRun, PairHistogram)>,
    pub solver:    Result<SolverBody, String>,
    pub files:     ChainFiles,
    pub reference: Result<(Vec<Sample>, BlockBody), String>,
    pub verdicts:  Result<Vec<Verdict>, String>,
}

impl ChainStudy {
    /// Why the chain step cannot decide: stale, incomplete or without its solver part.
    pub fn step_problem(&self) -> Option<String> {
        let mut problems = Vec::new();
        if let Err(why) = &self.reference {
            problems.push(why.clone());
        }
        if self.fresh.is_none() {
            if let Err(why) = &self.solver {
                problems.push(why.clone());
            }
        }
        (!problems.is_empty()).then(|| problems.join("; "))
    }
}

/// The steps folder of the chain steps.
fn steps_folder(context: &Context, args: &ChainArgs) -> PathBuf {
    args.steps.map(Path::to_path_buf).or(context.config.release_steps.as_ref().map(PathBuf::from)).unwrap_or(PathBuf::from(DEFAULT_STEPS))
}

/// Judges one chain: fresh where it ran here, else from its committed solver part.
fn study(context: &Context, folder: &Path, chain: Chain, fresh: Option<(ChainRun, PairHistogram)>, sources: &[(String, String)], version: &str) -> Result<ChainStudy, String> {
    let setup = &context.setup;
    let files = ChainFiles::read(context, folder, &chain, sources, version)?;
    let solver = match &fresh {
        Some((run, _)) => SolverBody::of(context, run.window, &run.first_rises, &run.solver, &run.timing),
        None => files.solver_body().cloned(),
    };
    let reference = files.reference()?.map(|(samples, first)| (samples, first.clone()));
    let ramp = setup.ramp(setup.corner.reference_transition);
    let half = setup.thresholds.delay * ramp;
    let verdicts = match (&solver, &reference) {
        (Ok(body), Ok((samples, _))) => {
            let fifty: Vec<Sample> = match &fresh {
                Some((run, _)) if !run.samples.is_empty() => run.samples.clone(),
                Some(_) => Vec::new(),
                None => samples.iter().take(FIFTY).cloned().collect(),
            };
            let fifty = (!fifty.is_empty()).then_some(&fifty[..]);
            body.edges.iter().map(|edge| verdict(edge, samples, fifty, &chain.first_rises, ramp, half)).collect::<Result<Vec<_>, _>>()
        }
        (Err(why), _) | (_, Err(why)) => Err(why.clone()),
    };
    Ok(ChainStudy { chain, fresh, solver, files, reference, verdicts })
}

pub fn run(config: &Path, build: &Path, args: &ChainArgs) -> Result<(), String> {
    let context = Context::new(config, build, args.corner)?;
    let setup = &context.setup;
    let folder = steps_folder(&context, args);
    let sources = source_digests(Path::new("."))?;
    let version = crate::chainstep::ngspice_version()?;
    let fresh_names: Vec<String> = if args.chains.is_empty() && !args.committed {
        context.config.chain.iter().map(|c| c.name.clone()).collect()
    } else {
        args.chains.to_vec()
    };
    let fresh = if fresh_names.is_empty() { Vec::new() } else { chains(&context, &fresh_names)? };
    let committed: Vec<Chain> =
        if args.committed { chains(&context, &[])?.into_iter().filter(|c| !fresh_names.contains(&c.name)).collect() } else { Vec::new() };

    // a report that would name a machine path fails before any chain runs
    let names = report_names(&context, args)?;

    let mut studies = Vec::new();
    if !fresh.is_empty() {
        // the tables of the devices that the chains' circuits hold
        let sizes = crate::tables::sizes_of(fresh.iter().flat_map(|c| c.cells.iter().map(|cell| &cell.subckt)));
        let tables = crate::tables::table_set_of(&context.config, build, &setup.corner, sizes)?;
        for chain in fresh {
            let run = run_chain(&context, &tables, &chain, args.samples, args.solver_samples)?;
            save(&context.file("chain", &chain.name), &run)?;
            let pairs = chain_pairs(&run.replays, &run.samples, chain.stages());
            let t = &run.timing;
            println!(
                "chain {} {}: ngspice {} samples {:.1} s, draws {:.1} s, replay {:.1} s, solver {} samples {:.1} s on {} threads; pairs worst {:.3} of the bound at seed {}, {} misses",
                args.corner, chain.name, run.samples.len(), t.ngspice_seconds, t.draws_seconds, t.replay_seconds, run.solver.len(),
                t.solver_seconds, t.threads, pairs.worst, pairs.worst_seed, pairs.misses
            );
            studies.push(study(&context, &folder, chain, Some((run, pairs)), &sources, &version)?);
        }
    }
    for chain in committed {
        studies.push(study(&context, &folder, chain, None, &sources, &version)?);
    }

    if let Some(path) = args.report {
        let plots = path.with_extension("");
        let text = report_text(&context, args, &folder, &studies, &plots)?;
        ngspice::cache::write_atomic(path, &text).map_err(|e| e.to_string())?;
        for study in &studies {
            for found in study.verdicts.iter().flatten() {
                let name = plot_name(&study.chain.name, found.input_rises);
                let svg = edge_plot(study, found, &format!("cumdelay chain, from the run that {} names", names.report), TimeUnit::of_vdd(setup.corner.vdd))?;
                ngspice::cache::write_atomic(&plots.join(&name), &svg).map_err(|e| e.to_string())?;
            }
        }
        println!("chain: wrote {} and its plots in {}", path.display(), plots.display());
    }

    let rows = read_rows(Path::new("signoff/pending"))?;
    let wrong = gate_messages(args.corner, &studies, &rows);
    for line in &wrong {
        println!("chain {}: {line}", args.corner);
    }
    if !wrong.is_empty() {
        return Err(format!("chains at {}: {}", args.corner, wrong.join("; ")));
    }
    Ok(())
}

/// Every gate that a chain study fails: pairs beyond the bound, the regression check of a
/// chain run here, a stale or incomplete chain step that is not pending, and each edge
/// whose verdict misses and is not pending with its figures, or passes and is pending.
pub fn gate_messages(corner: &str, studies: &[ChainStudy], rows: &[(String, String)]) -> Vec<String> {
    let reason = |key: &str| rows.iter().find(|(k, _)| k == key).map(|(_, r)| r.as_str());
    let mut wrong = Vec::new();
    for study in studies {
        let name = &study.chain.name;
        if let Some((run, pairs)) = &study.fresh {
            if pairs.misses > 0 {
                wrong.push(format!(
                    "chain {name}: the solver's replays miss the pair bound of {}% in {} crossing times",
                    100.0 * CHAIN_PAIR_BOUND,
                    pairs.misses
                ));
            }
            if let Ok(body) = &study.solver {
                for edge in &body.edges {
                    match edge.own_figure(LINEAR) {
                        Ok(a) if stats::average_passes(a) => {}
                        found => wrong.push(format!(
                            "chain {name}: the solver's linear prediction misses its own {} samples on the {} input at {} (regression check)",
                            run.solver.len(),
                            edge_word(edge.input_rises),
                            found.map_or_else(|e| format!("no figure ({e})"), |a| format!("{a:.4}"))
                        )),
                    }
                }
            }
        }
        wrong.extend(step_gate(corner, name, study.step_problem(), rows));
        for found in study.verdicts.iter().flatten() {
            let key = chain_key(name, corner, edge_word(found.input_rises));
            let missed: Vec<String> = found.gated().filter(|j| !j.passed()).map(|j| format!("{:.4}", j.average())).collect();
            println!(
                "chain {corner}: {key}: linear {:.4}, solver plain IG {:.4} against {} ngspice samples, {}",
                found.rule(LINEAR).map_or(f64::NAN, Judgement::average),
                found.rule(SOLVER_IG).map_or(f64::NAN, Judgement::average),
                found.reference.n(),
                if found.passed() { "pass" } else { "miss" }
            );
            match (found.passed(), reason(&key)) {
                (true, Some(_)) => wrong.push(format!("{key} passes but stands on signoff/pending")),
                (false, None) => wrong.push(format!("{key} misses at {} and is not on signoff/pending", missed.join(" and "))),
                (false, Some(text)) => {
                    let absent: Vec<&String> = missed.iter().filter(|m| !text.contains(m.as_str())).collect();
                    if !absent.is_empty() {
                        wrong.push(format!("{key} stands on signoff/pending without its figures {}", absent.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(" and ")));
                    }
                }
                (true, None) => {}
            }
        }
    }
    wrong
}

/// The gate on a chain step's state: a stale or incomplete step must stand on the pending
/// list under its key, and a complete, current one may not.
pub fn step_gate(corner: &str, chain: &str, problem: Option<String>, rows: &[(String, String)]) -> Option<String> {
    let key = chain_stale_key(corner, chain);
    let listed = rows.iter().any(|(k, _)| *k == key);
    match (problem, listed) {
        (Some(why), false) => Some(format!("{key}: {why}, and it is not on signoff/pending")),
        (None, true) => Some(format!("{key} is complete and current but stands on signoff/pending")),
        _ => None,
    }
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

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
fn composition_seconds(fits: &[crate::chainstep::PlainLine], edges: &[bool]) -> Option<f64> {
    let short = stats::short_chain(edges.len());
    let parameters: Vec<[f64; 2]> = fits.get(..short)?.iter().map(|f| f.fit.clone().ok()).collect::<Option<_>>()?;
    let begun = Instant::now();
    let mut sum = 0.0;
    for _ in 0..COST_REPETITIONS {
        let model = stats::linear_ig(std::hint::black_box(&parameters), edges).ok()?;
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

fn role_text(judgement: &Judgement) -> &'static str {
    match (judgement.role, judgement.passed()) {
        (Role::Gated, true) => "gated, pass",
        (Role::Gated, false) => "gated, miss",
        (Role::InSample, _) => "in sample",
        (Role::Comparison, _) => "comparison",
    }
}

/// Where a chain's solver samples came from, as the report names it.
fn solver_source(study: &ChainStudy) -> String {
    match (&study.fresh, &study.files.solver) {
        (Some(_), _) => "this run".to_string(),
        (None, Some((file, State::Current))) => format!("committed, `{}`", file.command),
        (None, Some(_)) => "committed, stale".to_string(),
        (None, None) => "none".to_string(),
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

fn report_text(context: &Context, args: &ChainArgs, folder: &Path, studies: &[ChainStudy], plots: &Path) -> Result<String, String> {
    let setup = &context.setup;
    let corner = args.corner;
    let mut w = String::new();
    let names = report_names(context, args)?;
    let (config, path) = (&names.config, &names.report);
    let fresh: Vec<&ChainStudy> = studies.iter().filter(|s| s.fresh.is_some()).collect();
    let threads = rayon::current_num_threads();
    let unit = TimeUnit::of_vdd(setup.corner.vdd);
    let us = |seconds: f64| unit.text(seconds);
    let named: String = fresh.iter().map(|s| format!(" --chain {}", s.chain.name)).collect();
    let steps = args.steps.map(|p| report_path(p, &context.build).map(|p| format!(" --steps {p}"))).transpose()?.unwrap_or_default();
    let _ = writeln!(w, "# Chains at {corner}\n");
    let _ = writeln!(
        w,
        "This report was written by `cumdelay{config} chain --corner {corner}{named}{}{steps} --samples {} --solver-samples {} --report {path}` \
         on {threads} threads. Each chain is judged against its ngspice reference, seeds 1 to {REFERENCE_SEEDS} of section `{}`, whose \
         crossing times and outcomes its chain step committed under `{}` (section 6 names each file and the command that ran it). \
         {} Times are in {}.\n",
        if args.committed { " --committed" } else { "" },
        args.samples,
        args.solver_samples,
        setup.corner.mismatch,
        report_path(&folder.join(corner), &context.build)?,
        if fresh.is_empty() {
            "No chain ran here, so every solver figure is the committed solver part of the chain step, 1,000 samples from the kit's own draws.".to_string()
        } else {
            format!(
                "{} ran here on both engines, ngspice at seeds 1 to {} in batched decks and the table-driven solver at seeds 1 to {} from the \
                 kit's own draws, and its solver figures are this run's. Every other chain's solver figures are the committed solver part of its chain step.",
                fresh.iter().map(|s| s.chain.name.as_str()).collect::<Vec<_>>().join(", "),
                args.samples,
                args.solver_samples
            )
        },
        unit.name
    );

    // chains
    let _ = writeln!(w, "## 1. Chains\n");
    let _ = writeln!(
        w,
        "Each chain is built from the kit's cells. Every stage drives the next, and the last is loaded by one more stage of the same cell. \
         The input is a ramp of {} {} (20 to 80%), the corner's reference transition. The delay at a stage output is the time from the \
         input's {}% crossing to that output's. The table gives each chain with the nominal delay at its last output from the reference's \
         nominal run and the window each sample starts from.\n",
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
        let nominal = |edge: EdgeSample| match edge {
            EdgeSample::Switched(e) => us(e.delay),
            other => format!("{other:?}"),
        };
        let (typical, window): (Vec<charz::montecarlo::ArcSample>, f64) = match (&study.fresh, &study.reference) {
            (Some((run, _)), _) => (run.typical.arcs.clone(), run.window),
            (None, Ok((_, block))) => (block.typical.clone(), block.window),
            (None, Err(_)) => (Vec::new(), f64::NAN),
        };
        let rises = *study.chain.first_rises.last().ok_or("a chain without outputs")?;
        let (rise, fall) = typical.last().map_or(("-".to_string(), "-".to_string()), |last| (nominal(last.edge(rises)), nominal(last.edge(!rises))));
        let _ = writeln!(
            w,
            "| {} | {} | {}.{} to {} | {} | {} | {} | {} of {} | {rise} | {fall} | {} |",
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
            us(window)
        );
    }

    // verdict
    let _ = writeln!(w, "\n## 2. Verdict against {REFERENCE_SEEDS} ngspice samples\n");
    let _ = writeln!(
        w,
        "The deciding prediction is the deliverable's linear rule on the plain IG of the solver's short chain (its first k outputs, \
         k = ceil(n/2) and at least 3): each output past k adds the last increment of mu and lambda of its own edge within the short chain. \
         The second fit is the solver's own plain IG at the last output. Both are judged against the ngspice reference's last output by the \
         average deviation, a failed sample counting as the CDF's defect, and each is gated at {}. The sampling floor, the median figure of \
         the prediction's own CDF against as many of its own draws, is printed in parentheses. An edge passes when both figures do; one \
         that misses stands on `signoff/pending` under the key given, with its figures.\n",
        stats::AVERAGE_DEVIATION_BOUND
    );
    let _ = writeln!(w, "| chain | input | linear rule, solver increments (floor) | solver plain IG (floor) | ngspice failed | solver from | verdict | key |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|");
    let mut edges_judged = 0;
    let mut edges_passed = 0;
    for study in studies {
        match &study.verdicts {
            Ok(verdicts) => {
                for found in verdicts {
                    edges_judged += 1;
                    edges_passed += found.passed() as usize;
                    let figure = |rule: &str| found.rule(rule).map_or("-".to_string(), |j| figure_text(&j.reference));
                    let _ = writeln!(
                        w,
                        "| {} | {} | {} | {} | {} | {} | {} | `{}` |",
                        study.chain.name,
                        edge_word(found.input_rises),
                        figure(LINEAR),
                        figure(SOLVER_IG),
                        found.failures[1].text(),
                        solver_source(study),
                        if found.passed() { "pass" } else { "miss" },
                        chain_key(&study.chain.name, corner, edge_word(found.input_rises))
                    );
                }
            }
            Err(why) => {
                let _ = writeln!(w, "| {} | both | not judged ({why}) | | | {} | open | `{}` |", study.chain.name, solver_source(study), chain_stale_key(corner, &study.chain.name));
            }
        }
    }
    let _ = writeln!(w, "\nCounted against ngspice, {edges_passed} of {edges_judged} chain edges pass.");

    // every prediction
    let _ = writeln!(w, "\n## 3. Every prediction\n");
    let _ = writeln!(
        w,
        "The table below gives every prediction with its figures against the ngspice reference ({REFERENCE_SEEDS} samples), against the \
         solver's own samples and against {FIFTY} ngspice samples. The linear rule on the ngspice reference's own increments is the \
         deliverable's form. It is judged on the samples it was fitted to, so it flatters itself, gates nothing and has no floor. The \
         variance-additive rule (stage means and variances summed, mu^3/lambda as the variance), the linear rule on the shifted IG's gamma, \
         mu and lambda, and, on a chain whose outputs alternate, the linear rule with the rising and falling increments exchanged are \
         comparisons. A figure against the solver's own samples of a committed chain is the one its chain step computed when it ran. The \
         {FIFTY} ngspice samples are this run's for a chain run here, tied pair by pair to the solver, and seeds 1 to {FIFTY} of the reference \
         otherwise, and their floor is printed beside each figure; they gate nothing.\n"
    );
    let _ = writeln!(w, "| chain | input | rule | gamma | mu | lambda | against {REFERENCE_SEEDS} ngspice (floor) | against solver samples | against {FIFTY} ngspice (floor) | role |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|");
    for study in studies {
        for found in study.verdicts.iter().flatten() {
            for j in &found.judgements {
                let columns = match &j.model {
                    Ok(model) => model.columns(us),
                    Err(e) => [format!("not defined ({e})"), String::new(), String::new()],
                };
                let solver = match (&j.solver, j.role) {
                    (_, Role::InSample) => "-".to_string(),
                    (Ok(a), _) => format!("{a:.4}"),
                    (Err(e), _) => format!("not defined ({e})"),
                };
                let fifty = j.fifty.as_ref().map_or("-".to_string(), figure_text);
                let _ = writeln!(
                    w,
                    "| {} | {} | {} | {} | {} | {} | {} | {solver} | {fifty} | {} |",
                    study.chain.name,
                    edge_word(found.input_rises),
                    j.rule,
                    columns[0],
                    columns[1],
                    columns[2],
                    figure_text(&j.reference),
                    role_text(j)
                );
            }
        }
    }

    // samples and pairs
    let _ = writeln!(w, "\n## 4. Samples, outcomes, pairs and the regression check\n");
    let _ = writeln!(
        w,
        "Each sample runs an operating point with the input low and one with it high, then the transient. A stage output whose DC level \
         lies on the wrong side of its slew threshold fails, and a chain sample with a failed stage is a failure of the chain, counted at \
         every output and never a delay (k of n with the 95% Clopper-Pearson interval). A sample with an output that has not switched in its \
         window runs again with the window doubled, up to {} times, and is then censored at its window. The table gives the counts at the \
         last output.\n",
        charz::nominal::MAX_DOUBLINGS
    );
    let _ = writeln!(w, "| chain | input | reference n | reference failed | reference censored | solver n | solver failed | solver censored |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|");
    for study in studies {
        for found in study.verdicts.iter().flatten() {
            let solver = found.solver.fits.last().ok_or("a chain without outputs")?;
            let _ = writeln!(
                w,
                "| {} | {} | {} | {} | {} | {} | {} | {} |",
                study.chain.name,
                edge_word(found.input_rises),
                found.reference.n(),
                found.failures[1].text(),
                found.reference.censored.len(),
                solver.n,
                found.failures[0].text(),
                solver.censored
            );
        }
    }
    if !fresh.is_empty() {
        let _ = writeln!(
            w,
            "\nFor a chain run here, the solver replays each of the {} ngspice samples from its recorded draw in the window that sample ended \
             with, and every stage output's crossing time on both edges must lie within {}% of ngspice's, an accuracy gate. The histogram \
             counts pairs by their share of that bound in the bins {:?} and above, and outcomes that differ are misses. The regression check \
             judges the solver's linear prediction against the solver's own samples and is gated at {}, so that a change to the composition \
             shows even where the ngspice reference is unchanged.\n",
            args.samples,
            100.0 * CHAIN_PAIR_BOUND,
            crate::mc::PAIR_BINS,
            stats::AVERAGE_DEVIATION_BOUND
        );
        let _ = writeln!(w, "| chain | pairs | worst share (seed) | histogram | pair gate | regression, rising input | regression, falling input |");
        let _ = writeln!(w, "|---|---|---|---|---|---|---|");
        for study in &fresh {
            let (_, pairs) = study.fresh.as_ref().expect("a chain run here");
            let counts: Vec<String> = pairs.counts.iter().map(|c| c.to_string()).collect();
            let regression = |rises: bool| match study.solver.as_ref().map_err(|e| e.clone()).and_then(|b| b.edge(rises).and_then(|e| e.own_figure(LINEAR))) {
                Ok(a) => format!("{a:.4}, {}", if stats::average_passes(a) { "pass" } else { "miss" }),
                Err(e) => format!("not defined ({e})"),
            };
            let _ = writeln!(
                w,
                "| {} | {} | {:.3} ({}) | {} | {} | {} | {} |",
                study.chain.name,
                pairs.counts.iter().sum::<usize>(),
                pairs.worst,
                pairs.worst_seed,
                counts.join(" "),
                if pairs.misses == 0 { "pass".to_string() } else { format!("{} MISS", pairs.misses) },
                regression(true),
                regression(false)
            );
        }
    }

    // trends
    let _ = writeln!(w, "\n## 5. Trends of mu and lambda\n");
    let _ = writeln!(
        w,
        "The plain IG (location 0, the deliverable's form) is fitted to the cumulative delay at every stage output, censored samples \
         included, of the solver's samples and of the ngspice reference. Each increment is the difference from the output before, kept \
         apart for rising and falling outputs. The deliverable's values for the matching transition (45 nm, in units of 1e-10 s) are printed \
         beside as comparisons.\n"
    );
    for study in studies {
        for found in study.verdicts.iter().flatten() {
            let theirs = deliverable(&study.chain.cells[0].name, found.input_rises);
            let _ = writeln!(
                w,
                "The table below gives {} with a {} input{}.\n",
                study.chain.name,
                if found.input_rises { "rising" } else { "falling" },
                theirs.map_or(String::new(), |(name, _)| format!(", beside the deliverable's {name}"))
            );
            let _ = writeln!(w, "| output | edge | solver mu | increment | solver lambda | increment | ngspice mu | ngspice lambda | deliverable mu | increment | lambda | increment |");
            let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|");
            for (k, line) in found.solver.fits.iter().enumerate() {
                let ours = match &line.fit {
                    Ok([mu, lambda]) => {
                        let before = if k == 0 { None } else { found.solver.fits[k - 1].fit.as_ref().ok() };
                        let step = |now: f64, was: Option<f64>| was.map_or("-".to_string(), |b| us(now - b));
                        format!("{} | {} | {} | {}", us(*mu), step(*mu, before.map(|b| b[0])), us(*lambda), step(*lambda, before.map(|b| b[1])))
                    }
                    Err(e) => format!("not defined ({e}) | | | "),
                };
                let reference = match found.ngspice_fits.get(k).map(|l| &l.fit) {
                    Some(Ok([mu, lambda])) => format!("{} | {}", us(*mu), us(*lambda)),
                    Some(Err(e)) => format!("not defined ({e}) | "),
                    None => " | ".to_string(),
                };
                let row = theirs.and_then(|(_, rows)| rows.get(k));
                let theirs_text = row.map_or(" | | | ".to_string(), |r| r.map(number).join(" | "));
                let _ = writeln!(w, "| {} | {} | {ours} | {reference} | {theirs_text} |", study.chain.outputs[k], if found.edges[k] { "rise" } else { "fall" });
            }
            let _ = writeln!(w);
        }
    }

    // steps and cost
    let _ = writeln!(w, "## 6. Chain steps and cost\n");
    let _ = writeln!(
        w,
        "The table below gives each file of the chain steps, its state against the key that this build computes, the command that ran it \
         and its wall time. A block of ngspice samples is keyed by what ngspice read (the decks, the netlists, the kit's files, the ngspice \
         version and the seeds), and the solver part as the other release steps are.\n"
    );
    let _ = writeln!(w, "| chain | file | state | command | wall seconds | threads |");
    let _ = writeln!(w, "|---|---|---|---|---|---|");
    for study in studies {
        for (file_path, file, state) in &study.files.blocks {
            let _ = writeln!(w, "| {} | `{}` | {state:?} | `{}` | {:.0} | {} |", study.chain.name, report_path(file_path, &context.build)?, file.command, file.wall_seconds, file.threads);
        }
        match &study.files.solver {
            Some((file, state)) => {
                let name = crate::release::chain_solver_path(folder, corner, &study.chain.name);
                let _ = writeln!(w, "| {} | `{}` | {state:?} | `{}` | {:.0} | {} |", study.chain.name, report_path(&name, &context.build)?, file.command, file.wall_seconds, file.threads);
            }
            None => {
                let _ = writeln!(w, "| {} | no solver part | Missing | | | |", study.chain.name);
            }
        }
    }
    let _ = writeln!(
        w,
        "\nA composed prediction is the linear rule applied to the short chain's fitted mu and lambda and the predicted CDF evaluated at \
         {COST_POINTS} points, timed over {COST_REPETITIONS} repetitions. It does not include the short chain's own Monte Carlo. The ngspice \
         Monte Carlo's cost is the summed wall time of the reference's blocks times their threads, and the solver's the summed time per \
         sample of the solver part. The deliverable claims a ratio of at least 10,000.\n"
    );
    let _ = writeln!(w, "| chain | input | composed prediction (s) | ngspice Monte Carlo (core-s, n) | ratio | solver Monte Carlo (core-s, n) | ratio |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|");
    for study in studies {
        let ngspice: f64 = study.files.blocks.iter().map(|(_, f, _)| f.wall_seconds * f.threads as f64).sum();
        let (solver_cost, solver_n) = study.solver.as_ref().map_or((f64::NAN, 0), |b| (b.solver_core_seconds, b.samples));
        for found in study.verdicts.iter().flatten() {
            let composed = composition_seconds(&found.solver.fits, &found.edges);
            let ratio = |cost: f64| composed.map_or("not defined".to_string(), |c| format!("{:.3e}", cost / c));
            let _ = writeln!(
                w,
                "| {} | {} | {} | {:.1}, {} | {} | {:.1}, {} | {} |",
                study.chain.name,
                edge_word(found.input_rises),
                composed.map_or("not defined".to_string(), |c| format!("{c:.2e}")),
                ngspice,
                found.reference.n(),
                ratio(ngspice),
                solver_cost,
                solver_n,
                ratio(solver_cost)
            );
        }
    }

    // plots
    let plot_folder = plots.file_name().map(|f| f.to_string_lossy().to_string()).unwrap_or_default();
    let _ = writeln!(w, "\n## 7. Plots\n");
    let _ = writeln!(
        w,
        "Each plot shows the empirical CDF of the ngspice reference's last output, and of the solver's samples where the chain ran here, \
         with the deciding prediction, the second fit, the ngspice-increment rule and the variance-additive rule, each scaled by the share \
         of the reference that did not fail. The table lists them.\n"
    );
    let _ = writeln!(w, "| chain | input | plot |");
    let _ = writeln!(w, "|---|---|---|");
    for study in studies {
        for found in study.verdicts.iter().flatten() {
            let name = plot_name(&study.chain.name, found.input_rises);
            let _ = writeln!(w, "| {} | {} | [{plot_folder}/{name}]({plot_folder}/{name}) |", study.chain.name, edge_word(found.input_rises));
        }
    }
    Ok(w)
}

/// The SVG plot of one chain edge.
fn edge_plot(study: &ChainStudy, found: &Verdict, generator: &str, unit: TimeUnit) -> Result<String, String> {
    let share = 1.0 - found.reference.failed as f64 / found.reference.n().max(1) as f64;
    let curves: Vec<Curve> = [LINEAR, SOLVER_IG, NGSPICE_LINEAR, VARIANCE]
        .iter()
        .filter_map(|rule| found.rule(rule))
        .filter_map(|j| j.model.as_ref().ok().map(|m| (j.rule, *m)))
        .map(|(rule, model)| Curve { name: rule.to_string(), cdf: Box::new(move |x: f64| share * model.cdf(x)) })
        .collect();
    let title = format!("{}, {} input", study.chain.name, if found.input_rises { "rising" } else { "falling" });
    let label = format!("ngspice reference, {} samples", found.reference.n());
    let mut sets = vec![(label.as_str(), &found.reference)];
    let fresh_set;
    if let Some((run, _)) = &study.fresh {
        fresh_set = crate::chainstep::stage_samples(&run.solver, &run.first_rises, found.input_rises, 0.0, 0.0)?.pop().ok_or("a chain without outputs")?;
        sets.push(("solver samples", &fresh_set));
    }
    cdf_plot(&title, generator, &sets, &curves, unit)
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
    fn an_incomplete_or_stale_step_must_stand_pending_and_a_current_one_may_not() {
        let key = "cumdelay:release_steps:tt_025C_0v30/chain_fa_2x16";
        let listed = vec![(key.to_string(), "not built yet".to_string())];
        let incomplete = Some("no block holds seeds 51 to 200".to_string());
        let found = step_gate("tt_025C_0v30", "fa_2x16", incomplete.clone(), &[]).unwrap();
        assert!(found.contains(key) && found.contains("51 to 200") && found.contains("not on signoff/pending"), "{found}");
        assert!(step_gate("tt_025C_0v30", "fa_2x16", incomplete, &listed).is_none());
        assert!(step_gate("tt_025C_0v30", "fa_2x16", None, &listed).unwrap().contains("stands on signoff/pending"));
        assert!(step_gate("tt_025C_0v30", "fa_2x16", None, &[]).is_none());
    }

    /// Every `says` of a [[fault]] entry in the signoff configurations.
    fn fault_messages() -> Vec<String> {
        let mut says = Vec::new();
        for entry in std::fs::read_dir("../../signoff").expect("the signoff folder") {
            let path = entry.unwrap().path();
            if path.extension().is_some_and(|x| x == "toml") {
                let value: toml::Value = toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
                for fault in value.get("fault").and_then(|f| f.as_array()).into_iter().flatten() {
                    says.extend(fault.get("says").and_then(|s| s.as_str()).map(str::to_string));
                }
            }
        }
        says
    }

    #[test]
    fn a_stale_chain_step_prints_its_own_message_which_no_fault_entry_accepts() {
        let says = fault_messages();
        assert!(says.iter().any(|s| s.contains("misses its own")), "the doubled-nfet entry names the regression check: {says:?}");
        let why = "stale chain step: the blocks lib/release/tt_025C_1v80/chain_inv_2x7.seeds_1-200.json.gz carry keys other than those this build computes";
        let message = step_gate("tt_025C_1v80", "inv_2x7", Some(why.to_string()), &[]).unwrap();
        for entry in &says {
            assert!(!message.contains(entry.as_str()), "the stale message holds the fault message '{entry}': {message}");
        }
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
