// ---------------------------------------------------------------------------
// statics.rs : static output levels per input vector and seed
// ---------------------------------------------------------------------------

use crate::context::{save, Context, DEFAULT_CONFIG};
use crate::fit::Failures;
use crate::report::report_path;
use charz::config::Corner;
use charz::logic::Expr;
use charz::montecarlo::{check_delvto, delvto_vector, seed_list_text, Draws, Levels};
use charz::setup::num;
use charz::{Cell, Setup};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

/// Every low-voltage corner takes this configured corner's sections and settings, with its
/// own supply and temperature.
pub const BASE_CORNER: &str = "tt_025C_0v30";

pub const TEMPERATURES: [f64; 3] = [-40.0, 25.0, 125.0];
pub const SUPPLIES:     [f64; 3] = [0.25, 0.3, 0.35];

/// signoff's logic level, as a share of the supply.
pub const LOGIC_LEVEL: f64 = 0.10;

/// Seeds per deck. The batch is fixed, so that a deck's text and cache key do not depend
/// on the seed count or the jobs.
pub const BATCH_SEEDS: usize = 100;

/// A DC level further outside the rails than this share of the supply is no operating
/// point of a static cell.
pub const RAIL_MARGIN: f64 = 0.10;

/// Template under the decks folder.
pub const TEMPLATE: &str = "static.sp";

/// What `cumdelay static` was asked for.
pub struct StaticArgs<'a> {
    pub corners: &'a [String],
    pub cells:   &'a [String],
    pub samples: u64,
    pub report:  Option<&'a Path>,
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

/// Corner name as the project spells it, e.g. tt_n40C_0v25 or tt_125C_1v80.
pub fn corner_name(process: &str, temp: f64, vdd: f64) -> String {
    let degrees = temp.round() as i64;
    let temp = if degrees < 0 { format!("n{:02}", -degrees) } else { format!("{degrees:03}") };
    let hundredths = (vdd * 100.0).round() as i64;
    format!("{process}_{temp}C_{}v{:02}", hundredths / 100, hundredths % 100)
}

/// The nine low-voltage corners, by temperature and then supply.
pub fn low_voltage_corners(base: &Corner) -> Vec<Corner> {
    let mut corners = Vec::new();
    for temp in TEMPERATURES {
        for vdd in SUPPLIES {
            corners.push(Corner { name: corner_name(&base.process, temp, vdd), vdd, temp, ..base.clone() });
        }
    }
    corners
}

/// The corners named, in the order of `all`; an unknown name fails.
pub fn select(all: Vec<Corner>, names: &[String]) -> Result<Vec<Corner>, String> {
    if let Some(unknown) = names.iter().find(|n| !all.iter().any(|c| c.name == **n)) {
        let known: Vec<&str> = all.iter().map(|c| c.name.as_str()).collect();
        return Err(format!("no low-voltage corner {unknown}; the corners are {}", known.join(", ")));
    }
    Ok(all.into_iter().filter(|c| names.is_empty() || names.contains(&c.name)).collect())
}

// ---------------------------------------------------------------------------
// Logic
// ---------------------------------------------------------------------------

/// Inputs in port order and each output's function.
#[derive(Debug, Clone)]
pub struct Logic {
    pub inputs:  Vec<String>,
    pub outputs: Vec<(String, Expr)>,
}

impl Logic {
    pub fn of(cell: &Cell) -> Logic {
        Logic {
            inputs:  cell.inputs.clone(),
            outputs: cell.outputs.iter().map(|o| (o.name.clone(), o.function.clone())).collect(),
        }
    }

    pub fn vectors(&self) -> usize {
        1 << self.inputs.len()
    }

    /// Input values of vector `code`; the first input is the most significant bit.
    pub fn values(&self, code: usize) -> BTreeMap<String, bool> {
        let n = self.inputs.len();
        self.inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), code >> (n - 1 - k) & 1 == 1)).collect()
    }

    /// Vector as bits in input order, e.g. "010".
    pub fn vector_text(&self, code: usize) -> String {
        let n = self.inputs.len();
        (0..n).map(|k| if code >> (n - 1 - k) & 1 == 1 { '1' } else { '0' }).collect()
    }

    /// Whether each output should be high at vector `code`.
    pub fn expected(&self, code: usize) -> Result<Vec<bool>, String> {
        let values = self.values(code);
        self.outputs.iter().map(|(_, function)| function.eval(&values)).collect()
    }

    pub fn output_names(&self) -> Vec<String> {
        self.outputs.iter().map(|(name, _)| name.clone()).collect()
    }
}

// ---------------------------------------------------------------------------
// Judging
// ---------------------------------------------------------------------------

/// Share of the supply between a level and the rail its output should hold.
pub fn deviation(level: f64, high: bool, vdd: f64) -> f64 {
    if high {
        1.0 - level / vdd
    } else {
        level / vdd
    }
}

/// Whether a level lies on the wrong side of its slew threshold.
pub fn wrong(level: f64, high: bool, levels: &Levels) -> bool {
    if high {
        level < levels.high
    } else {
        level > levels.low
    }
}

/// DC output of every output at every input vector under one draw; seed 0 is the nominal
/// section.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Draw {
    pub seed:   u64,
    /// Volts, by vector code and then output.
    pub levels: Vec<Vec<f64>>,
}

/// The level of a draw furthest from its rail.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Worst {
    pub share:  f64,
    pub vector: String,
    pub output: String,
}

/// Worst level of a draw; of equal shares the first vector and output is kept.
pub fn worst(logic: &Logic, draw: &Draw, vdd: f64) -> Result<Worst, String> {
    let mut found: Option<Worst> = None;
    for (code, row) in draw.levels.iter().enumerate() {
        for ((name, _), (&level, high)) in logic.outputs.iter().zip(row.iter().zip(logic.expected(code)?)) {
            let share = deviation(level, high, vdd);
            if found.as_ref().is_none_or(|w| share > w.share) {
                found = Some(Worst { share, vector: logic.vector_text(code), output: name.clone() });
            }
        }
    }
    found.ok_or_else(|| format!("seed {} holds no level", draw.seed))
}

/// Vector codes and output indices at which a draw lies on the wrong side of a threshold.
pub fn wrong_at(logic: &Logic, draw: &Draw, levels: &Levels) -> Result<Vec<(usize, usize)>, String> {
    let mut found = Vec::new();
    for (code, row) in draw.levels.iter().enumerate() {
        for (k, (&level, high)) in row.iter().zip(logic.expected(code)?).enumerate() {
            if wrong(level, high, levels) {
                found.push((code, k));
            }
        }
    }
    Ok(found)
}

/// Seeds that failed at one input vector, in all and per output.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct VectorCount {
    pub vector:    String,
    pub seeds:     usize,
    pub by_output: Vec<(String, usize)>,
}

/// One cell at one corner.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellCorner {
    pub corner:        String,
    pub vdd:           f64,
    pub temp:          f64,
    pub cell:          String,
    pub inputs:        Vec<String>,
    pub outputs:       Vec<String>,
    pub nominal:       Draw,
    pub nominal_worst: Worst,
    /// Whether the nominal output holds signoff's logic level at every vector.
    pub kept:          bool,
    pub failed_seeds:  Vec<u64>,
    pub failures:      Failures,
    pub vectors:       Vec<VectorCount>,
    pub samples:       Vec<Draw>,
}

/// Judges the nominal draw and every sample of one cell at one corner.
pub fn summarise(corner: &Corner, cell: &str, logic: &Logic, nominal: Draw, samples: Vec<Draw>, levels: &Levels) -> Result<CellCorner, String> {
    let vdd = corner.vdd;
    let nominal_worst = worst(logic, &nominal, vdd)?;
    let kept = nominal_worst.share <= LOGIC_LEVEL;

    // failed seeds and counts per vector
    let mut failed_seeds = Vec::new();
    let mut counts: BTreeMap<usize, (usize, Vec<usize>)> = BTreeMap::new();
    for draw in &samples {
        let found = wrong_at(logic, draw, levels)?;
        if found.is_empty() {
            continue;
        }
        failed_seeds.push(draw.seed);
        let mut codes: Vec<usize> = found.iter().map(|(code, _)| *code).collect();
        codes.dedup();
        for code in codes {
            counts.entry(code).or_insert((0, vec![0; logic.outputs.len()])).0 += 1;
        }
        for (code, k) in found {
            counts.get_mut(&code).expect("counted").1[k] += 1;
        }
    }
    let vectors = counts
        .into_iter()
        .map(|(code, (seeds, per_output))| VectorCount {
            vector: logic.vector_text(code),
            seeds,
            by_output: logic.output_names().into_iter().zip(per_output).filter(|(_, n)| *n > 0).collect(),
        })
        .collect();

    let failures = Failures::new(failed_seeds.len(), samples.len())?;
    Ok(CellCorner {
        corner: corner.name.clone(),
        vdd,
        temp: corner.temp,
        cell: cell.to_string(),
        inputs: logic.inputs.clone(),
        outputs: logic.output_names(),
        nominal,
        nominal_worst,
        kept,
        failed_seeds,
        failures,
        vectors,
        samples,
    })
}

// ---------------------------------------------------------------------------
// Deck
// ---------------------------------------------------------------------------

/// Name under which a deck prints one output at one vector of one draw.
pub fn value_name(seed: u64, code: usize, output: &str) -> String {
    format!("s{seed}_v{code}_{}", output.to_ascii_lowercase())
}

/// One deck of draws of one cell: an operating point per input vector in each, the inputs
/// set by alter, and every device's delvto printed after each.
pub fn static_deck(setup: &Setup, cell: &Cell, logic: &Logic, section: &str, draws: &Draws) -> Result<String, String> {
    let vdd = setup.corner.vdd;
    let draw_note = match draws {
        Draws::Typical => "* the nominal section draws nothing",
        Draws::Batch(_) => "* no seed option: setseed and reset draw each sample",
        Draws::Standalone(_) => return Err("a static deck draws by setseed and reset, never by a seed option".to_string()),
    };
    let seeds = draws.seeds();
    if seeds.is_empty() {
        return Err("a batch needs a seed".to_string());
    }
    let prints: Vec<String> =
        cell.subckt.devices.iter().map(|d| format!("print {}", delvto_vector(&d.instance_path("x1")))).collect();

    let mut analyses = Vec::new();
    for &seed in &seeds {
        if let Draws::Batch(_) = draws {
            analyses.push(format!("setseed {seed}"));
            analyses.push("reset".to_string());
        }
        for code in 0..logic.vectors() {
            let values = logic.values(code);
            for pin in &logic.inputs {
                let level = if values[pin] { vdd } else { 0.0 };
                analyses.push(format!("alter v{} dc = {}", pin.to_ascii_lowercase(), num(level)));
            }
            analyses.push("op".to_string());
            for (name, _) in &logic.outputs {
                let value = value_name(seed, code, name);
                analyses.push(format!("let {value} = v({})", name.to_ascii_lowercase()));
                analyses.push(format!("print {value}"));
            }
            analyses.extend(prints.iter().cloned());
            analyses.push("destroy all".to_string());
        }
    }

    let sources: Vec<String> =
        logic.inputs.iter().map(|p| format!("v{n} {n} 0 dc 0", n = p.to_ascii_lowercase())).collect();
    let mut values = setup.deck_values(cell, section);
    values.extend([
        ("seeds", seed_list_text(&seeds)),
        ("draw_note", draw_note.to_string()),
        ("sources", sources.join("\n")),
        ("analyses", analyses.join("\n")),
    ]);
    spice::fill(&setup.template(TEMPLATE)?, &values).map_err(|e| e.to_string())
}

/// Every draw of a finished deck. A missing, repeated or unreadable level fails, and so
/// does one outside the rails.
pub fn read_draws(logic: &Logic, output: &ngspice::Output, seeds: &[u64], vdd: f64) -> Result<Vec<Draw>, String> {
    let mut draws = Vec::new();
    for &seed in seeds {
        let mut levels = Vec::new();
        for code in 0..logic.vectors() {
            let mut row = Vec::new();
            for (name, _) in &logic.outputs {
                let value = value_name(seed, code, name);
                let level = output.get(&value).map_err(|e| e.to_string())?;
                if !(level >= -RAIL_MARGIN * vdd && level <= (1.0 + RAIL_MARGIN) * vdd) {
                    return Err(format!("{}: {value} = {level} V lies outside the rails of {vdd} V", output.tag));
                }
                row.push(level);
            }
            levels.push(row);
        }
        draws.push(Draw { seed, levels });
    }
    Ok(draws)
}

/// Draws of a deck, each with its devices' delvto.
type Drawn = Vec<(Draw, BTreeMap<String, f64>)>;

/// Runs one deck and reads it, with each sample's delvto the same after every operating
/// point.
fn run_deck(setup: &Setup, cell: &Cell, logic: &Logic, section: &str, draws: &Draws) -> Result<Drawn, String> {
    let deck  = static_deck(setup, cell, logic, section, draws)?;
    let seeds = draws.seeds();
    let tag   = format!("static-{}-{}-{section}-{}", setup.corner.name, cell.name, seed_list_text(&seeds));
    let out   = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
    let found = read_draws(logic, &out, &seeds, setup.corner.vdd)?;
    found
        .into_iter()
        .enumerate()
        .map(|(index, draw)| Ok((draw, check_delvto(cell, &out, logic.vectors(), index)?)))
        .collect()
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

/// The version line that `ngspice --version` prints.
pub fn ngspice_version(program: &str) -> Result<String, String> {
    let output = Command::new(program).arg("--version").output().map_err(|e| format!("cannot start {program}: {e}"))?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned();
    let line = text.lines().map(|l| l.trim_matches(|c: char| c == '*' || c.is_whitespace())).find(|l| l.starts_with("ngspice-"));
    match line {
        Some(line) if output.status.success() => Ok(line.to_string()),
        _ => Err(format!("{program} --version gave {} and no version line", output.status)),
    }
}

/// What was run, for the report and the JSON file.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RunInfo {
    pub command:   String,
    pub version:   String,
    pub base:      String,
    pub section:   String,
    pub mismatch:  String,
    pub seeds:     u64,
    pub batch:     usize,
    pub slew_low:  f64,
    pub slew_high: f64,
    pub threads:   usize,
    pub seconds:   f64,
    pub decks:     usize,
    pub simulated: usize,
    pub served:    usize,
}

/// Everything the run wrote into the build folder.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct StaticTable {
    pub run:     RunInfo,
    pub results: Vec<CellCorner>,
}

/// The command line as a report names it; the default configuration goes unnamed, and with
/// a report every path is named from the project root.
fn command_text(config_path: &Path, build: &Path, args: &StaticArgs, threads: usize) -> Result<String, String> {
    let name = |path: &Path| if args.report.is_some() { report_path(path, build) } else { Ok(path.display().to_string()) };
    let mut text = "cumdelay".to_string();
    let config = name(config_path)?;
    if config != DEFAULT_CONFIG {
        let _ = write!(text, " --config {config}");
    }
    let _ = write!(text, " --jobs {threads} static");
    for corner in args.corners {
        let _ = write!(text, " --corner {corner}");
    }
    for cell in args.cells {
        let _ = write!(text, " --cell {cell}");
    }
    let _ = write!(text, " --samples {}", args.samples);
    if let Some(path) = args.report {
        let _ = write!(text, " --report {}", name(path)?);
    }
    Ok(text)
}

struct Job {
    corner: usize,
    cell:   usize,
    draws:  Draws,
}

pub fn run(config_path: &Path, build: &Path, args: &StaticArgs) -> Result<(), String> {
    let started = Instant::now();
    if args.samples == 0 {
        return Err("the static table needs at least one seed".to_string());
    }
    let context = Context::new(config_path, build, BASE_CORNER)?;
    let context = if args.cells.is_empty() { context } else { context.only(args.cells)? };
    let threads = rayon::current_num_threads();
    let command = command_text(config_path, build, args, threads)?;
    let corners = select(low_voltage_corners(&context.setup.corner), args.corners)?;
    let version = ngspice_version(&context.setup.runner.program)?;
    let base    = &context.setup.corner;
    let seeds: Vec<u64> = (1..=args.samples).collect();
    let setups: Vec<Setup> = corners.iter().map(|c| Setup { corner: c.clone(), ..context.setup.clone() }).collect();
    let logics: Vec<Logic> = context.cells.iter().map(Logic::of).collect();

    // nominal deck and seed batches per corner and cell
    let mut jobs = Vec::new();
    for corner in 0..corners.len() {
        for cell in 0..context.cells.len() {
            jobs.push(Job { corner, cell, draws: Draws::Typical });
            for batch in seeds.chunks(BATCH_SEEDS) {
                jobs.push(Job { corner, cell, draws: Draws::Batch(batch.to_vec()) });
            }
        }
    }
    println!(
        "static: {} cells at {} corners, seeds 1 to {}, {} decks on {} threads",
        context.cells.len(),
        corners.len(),
        args.samples,
        jobs.len(),
        rayon::current_num_threads()
    );

    let done: Vec<Result<Drawn, String>> = jobs
        .par_iter()
        .map(|job| {
            let setup = &setups[job.corner];
            let cell = &context.cells[job.cell];
            let section = match job.draws {
                Draws::Typical => &setup.corner.section,
                _ => &setup.corner.mismatch,
            };
            let seeds = seed_list_text(&job.draws.seeds());
            let start = Instant::now();
            let found = run_deck(setup, cell, &logics[job.cell], section, &job.draws)
                .map_err(|e| format!("{} {} seeds {seeds}: {e}", setup.corner.name, cell.name))?;
            println!("static: {} {} {section} {seeds}: {:.1} s", setup.corner.name, cell.name, start.elapsed().as_secs_f64());
            Ok(found)
        })
        .collect();

    // draws per corner and cell
    let mut nominal: BTreeMap<(usize, usize), Draw> = BTreeMap::new();
    let mut samples: BTreeMap<(usize, usize), Drawn> = BTreeMap::new();
    for (job, result) in jobs.iter().zip(done) {
        let found = result?;
        match job.draws {
            Draws::Typical => {
                let (draw, _) = found.into_iter().next().ok_or("a nominal deck gave no draw")?;
                nominal.insert((job.corner, job.cell), draw);
            }
            _ => samples.entry((job.corner, job.cell)).or_default().extend(found),
        }
    }

    let mut results = Vec::new();
    for (corner, setup) in setups.iter().enumerate() {
        for (index, cell) in context.cells.iter().enumerate() {
            let name = format!("{} {}", setup.corner.name, cell.name);
            let nominal = nominal.remove(&(corner, index)).ok_or(format!("{name}: no nominal draw"))?;
            let drawn = samples.remove(&(corner, index)).unwrap_or_default();
            let found: Vec<u64> = drawn.iter().map(|(d, _)| d.seed).collect();
            if found != seeds {
                return Err(format!("{name}: the decks gave seeds {}, not 1 to {}", seed_list_text(&found), args.samples));
            }

            // a reset that draws nothing new would repeat one sample
            if drawn.len() > 1 && drawn.iter().all(|(_, shifts)| *shifts == drawn[0].1) {
                return Err(format!("{name}: every seed drew the same delvto values"));
            }
            let draws: Vec<Draw> = drawn.into_iter().map(|(d, _)| d).collect();
            results.push(summarise(&setup.corner, &cell.name, &logics[index], nominal, draws, &Levels::of(setup))?);
        }
    }

    for r in &results {
        println!(
            "static: {} {}: nominal worst {:.2}% at {} {}{}, failed seeds {}",
            r.corner,
            r.cell,
            100.0 * r.nominal_worst.share,
            r.nominal_worst.output,
            r.nominal_worst.vector,
            if r.kept { "" } else { " (left out)" },
            r.failures.text()
        );
    }

    // JSON and report
    let (served, simulated) = context.setup.runner.counts();
    let run = RunInfo {
        command,
        version,
        base: base.name.clone(),
        section: base.section.clone(),
        mismatch: base.mismatch.clone(),
        seeds: args.samples,
        batch: BATCH_SEEDS,
        slew_low: context.setup.thresholds.slew_low,
        slew_high: context.setup.thresholds.slew_high,
        threads,
        seconds: started.elapsed().as_secs_f64(),
        decks: jobs.len(),
        simulated,
        served,
    };
    let table = StaticTable { run, results };
    let json = build.join("static").join("static_failures.json");
    save(&json, &table)?;
    println!("static: wrote {}", json.display());
    if let Some(path) = args.report {
        let cells: Vec<String> = context.cells.iter().map(|c| c.name.clone()).collect();
        let names: Vec<String> = corners.iter().map(|c| c.name.clone()).collect();
        ngspice::cache::write_atomic(path, &report(&table, &cells, &names)).map_err(|e| e.to_string())?;
        println!("static: wrote {}", path.display());
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

fn percent(share: f64) -> String {
    if share.abs() < 0.001 {
        format!("{:.2}%", 100.0 * share)
    } else if share.abs() < 0.1 {
        format!("{:.1}%", 100.0 * share)
    } else {
        format!("{:.0}%", 100.0 * share)
    }
}

/// Rows of cells against corner columns, one entry each.
fn grid(text: &mut String, cells: &[String], corners: &[String], entry: &dyn Fn(&str, &str) -> String) {
    let _ = writeln!(text, "| cell | {} |", corners.join(" | "));
    let _ = writeln!(text, "|---|{}", "---|".repeat(corners.len()));
    for cell in cells {
        let entries: Vec<String> = corners.iter().map(|corner| entry(cell, corner)).collect();
        let _ = writeln!(text, "| {cell} | {} |", entries.join(" | "));
    }
    let _ = writeln!(text);
}

/// The markdown report of a finished table.
pub fn report(table: &StaticTable, cells: &[String], corners: &[String]) -> String {
    let run = &table.run;
    let find = |cell: &str, corner: &str| table.results.iter().find(|r| r.cell == cell && r.corner == corner);
    let mut text = String::new();
    let _ = writeln!(text, "# Static failures at the low-voltage corners\n");
    let _ = writeln!(
        text,
        "This report was written by `{}`, which ran ngspice in batch mode with one thread per run (version line \
         `{}`). Every corner takes the sections and settings of {} with its own supply and temperature. Each cell's \
         nominal levels come from section `{}` and its samples from section `{}` at seeds 1 to {}.\n",
        run.command, run.version, run.base, run.section, run.mismatch, run.seeds
    );

    let _ = writeln!(text, "## 1. Method\n");
    let _ = writeln!(
        text,
        "One instance of each cell was simulated with its outputs unloaded and each input on a DC source at 0 V or the \
         supply. Every draw took one operating point at every input vector. Each seed was drawn by `setseed` and \
         `reset` in the deck's control block, with no seed option, {} seeds to a deck. Every device's delvto was \
         printed after each operating point and had to stay the same within a seed. An output that should be low fails \
         where it lies above the low slew threshold ({:.0}% of the supply), and one that should be high fails where it \
         lies below the high slew threshold ({:.0}%). Both thresholds come from the kit's hd Liberty header, and the \
         expected level is the output's function, taken from the cell's transistors. A seed fails when any output fails \
         at any input vector.\n",
        run.batch,
        100.0 * run.slew_low,
        100.0 * run.slew_high
    );
    let _ = writeln!(
        text,
        "Input vectors are written as bits in the order of the cell's inputs, so 010 of maj3_1 is A = 0, B = 1 and \
         C = 0, and 100 of fa_2 is A = 1, B = 0 and CIN = 0.\n"
    );

    // nominal levels
    let _ = writeln!(text, "## 2. Nominal output levels\n");
    let _ = writeln!(
        text,
        "The table below gives each cell's worst nominal output level over all input vectors, as the share of the \
         supply between the output and the rail it should hold. A cell past signoff's {:.0}% logic level at a corner \
         is marked (out) and is left out of that corner's libraries.\n",
        100.0 * LOGIC_LEVEL
    );
    grid(&mut text, cells, corners, &|cell, corner| match find(cell, corner) {
        Some(r) if r.kept => percent(r.nominal_worst.share),
        Some(r) => format!("{} (out)", percent(r.nominal_worst.share)),
        None => String::new(),
    });
    let _ = writeln!(text, "The table below gives the input vector and output of each worst nominal level.\n");
    grid(&mut text, cells, corners, &|cell, corner| {
        find(cell, corner).map(|r| format!("{} {}", r.nominal_worst.vector, r.nominal_worst.output)).unwrap_or_default()
    });

    // failed seeds
    let _ = writeln!(text, "## 3. Failed seeds\n");
    let _ = writeln!(
        text,
        "The table below gives the seeds of section `{}` at which some output lay on the wrong side of its slew \
         threshold, as k of n with the 95% Clopper-Pearson interval of the share.\n",
        run.mismatch
    );
    grid(&mut text, cells, corners, &|cell, corner| find(cell, corner).map(|r| r.failures.text()).unwrap_or_default());

    // failing vectors
    let _ = writeln!(text, "## 4. Failing vectors\n");
    let failing: Vec<&CellCorner> = table.results.iter().filter(|r| !r.vectors.is_empty()).collect();
    if failing.is_empty() {
        let _ = writeln!(text, "No seed failed at any corner.\n");
    } else {
        let _ = writeln!(
            text,
            "The table below gives, for each cell and corner with a failed seed, every input vector at which a seed \
             failed and the number of such seeds. For a cell of two outputs the count is given per output.\n"
        );
        let _ = writeln!(text, "| corner | cell | failed seeds | vectors (seeds) |");
        let _ = writeln!(text, "|---|---|---|---|");
        for r in failing {
            let vectors: Vec<String> = r
                .vectors
                .iter()
                .map(|v| {
                    if r.outputs.len() > 1 {
                        let outputs: Vec<String> = v.by_output.iter().map(|(o, n)| format!("{o} {n}")).collect();
                        format!("{} ({})", v.vector, outputs.join(", "))
                    } else {
                        format!("{} ({})", v.vector, v.seeds)
                    }
                })
                .collect();
            let _ = writeln!(text, "| {} | {} | {} of {} | {} |", r.corner, r.cell, r.failures.k, r.failures.n, vectors.join(", "));
        }
        let _ = writeln!(text);
    }

    // cost
    let _ = writeln!(text, "## 5. Run\n");
    let _ = writeln!(
        text,
        "The run took {:.0} s of wall time on {} threads over {} decks, of which {} were simulated and {} were served \
         from the ngspice cache of an earlier run of the same deck text. The levels of every draw are written into the \
         build folder as `static/static_failures.json`.",
        run.seconds, run.threads, run.decks, run.simulated, run.served
    );
    text
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.3;

    fn logic(function: &str) -> Logic {
        Logic { inputs: vec!["A".into(), "B".into()], outputs: vec![("Y".into(), Expr::parse(function).unwrap())] }
    }

    fn corner() -> Corner {
        Corner {
            name:                 "tt_025C_0v30".into(),
            process:              "tt".into(),
            vdd:                  VDD,
            temp:                 25.0,
            section:              "tt".into(),
            mismatch:             "tt_mm".into(),
            transitions:          vec![],
            loads:                vec![],
            kit_axes:             None,
            monte_carlo:          true,
            window_base:          1e-6,
            window_per_farad:     0.0,
            reference_transition: 1e-6,
            reference_fanout:     4,
            solver_steps:         1,
        }
    }

    fn levels() -> Levels {
        Levels { low: 0.2 * VDD, high: 0.8 * VDD }
    }

    /// A nand2 draw with every level on its rail but one, at `at` (vector code and level).
    fn nand(seed: u64, at: Option<(usize, f64)>) -> Draw {
        let mut levels = vec![vec![VDD], vec![VDD], vec![VDD], vec![0.0]];
        if let Some((code, level)) = at {
            levels[code][0] = level;
        }
        Draw { seed, levels }
    }

    /// The lines a deck prints for these draws.
    fn printed(draws: &[Draw]) -> String {
        let mut text = String::new();
        for draw in draws {
            for (code, row) in draw.levels.iter().enumerate() {
                let _ = writeln!(text, "{} = {:e}", value_name(draw.seed, code, "Y"), row[0]);
            }
        }
        text + "@END\n"
    }

    #[test]
    fn corner_names_follow_the_project() {
        let names: Vec<String> = low_voltage_corners(&corner()).iter().map(|c| c.name.clone()).collect();
        assert_eq!(names.len(), 9);
        assert_eq!(names[0], "tt_n40C_0v25");
        assert_eq!(names[4], "tt_025C_0v30");
        assert_eq!(names[8], "tt_125C_0v35");
        assert_eq!(corner_name("tt", 125.0, 1.8), "tt_125C_1v80");
        assert!(select(low_voltage_corners(&corner()), &["tt_025C_1v80".into()]).is_err());
    }

    #[test]
    fn counts_by_hand_on_three_seeds_with_one_failure() {
        let samples = vec![nand(1, Some((3, 0.05))), nand(2, Some((3, 0.07))), nand(3, Some((1, 0.25)))];
        let r = summarise(&corner(), "nand2_1", &logic("!(A&B)"), nand(0, None), samples, &levels()).unwrap();
        assert!(r.kept);
        assert_eq!(r.failed_seeds, vec![2]);
        assert_eq!((r.failures.k, r.failures.n), (1, 3));

        // 1 - 0.975^(1/3), and the p at which (1-p)^3 + 3p(1-p)^2 = 0.025
        assert!((r.failures.low - 0.008403).abs() < 1e-5);
        assert!((r.failures.high - 0.905700).abs() < 1e-5);
        assert_eq!(r.vectors, vec![VectorCount { vector: "11".into(), seeds: 1, by_output: vec![("Y".into(), 1)] }]);
    }

    #[test]
    fn a_missing_or_garbled_operating_point_fails() {
        let logic = logic("!(A&B)");
        let draws = [nand(1, None), nand(2, None)];
        let text = printed(&draws);
        let out = ngspice::parse("t", &text).unwrap();
        assert_eq!(read_draws(&logic, &out, &[1, 2], VDD).unwrap(), draws.to_vec());
        assert!(read_draws(&logic, &out, &[1, 2, 3], VDD).is_err());

        let missing = text.replace("s2_v1_y = 3e-1\n", "");
        assert_ne!(missing, text);
        assert!(read_draws(&logic, &ngspice::parse("t", &missing).unwrap(), &[1, 2], VDD).unwrap_err().contains("s2_v1_y"));

        for garbled in ["s2_v1_y = 3e-1x", "s2_v1_y = nan", "s2_v1_y = 7.5e0", "s2_v1_y = 3e-1\ns2_v1_y = 3e-1"] {
            let text = text.replace("s2_v1_y = 3e-1", garbled);
            assert!(read_draws(&logic, &ngspice::parse("t", &text).unwrap(), &[1, 2], VDD).is_err(), "{garbled}");
        }
    }

    #[test]
    fn a_nominal_level_just_past_ten_percent_leaves_the_cell_out() {
        let logic = logic("!(A&B)");
        for (code, inside, past) in [(3, 0.0999 * VDD, 0.1001 * VDD), (1, 0.9001 * VDD, 0.8999 * VDD)] {
            let kept = summarise(&corner(), "nand2_1", &logic, nand(0, Some((code, inside))), vec![nand(1, None)], &levels()).unwrap();
            let out = summarise(&corner(), "nand2_1", &logic, nand(0, Some((code, past))), vec![nand(1, None)], &levels()).unwrap();
            assert!(kept.kept && !out.kept, "vector {code}");
            assert_eq!(out.nominal_worst.vector, logic.vector_text(code));
            assert_eq!(out.failures.k, 0);
        }
    }

    #[test]
    fn expected_levels_and_the_worst_of_a_two_input_cell_both_ways() {
        // A&!B is high at A = 1, B = 0 only, and !A&B at A = 0, B = 1 only
        let logic = logic("A&!B");
        let mirrored = self::logic("!A&B");
        assert_eq!(logic.vector_text(2), "10");
        assert_eq!((logic.expected(2).unwrap(), logic.expected(1).unwrap()), (vec![true], vec![false]));
        assert_eq!((mirrored.expected(2).unwrap(), mirrored.expected(1).unwrap()), (vec![false], vec![true]));

        // vector 01 (low) and 10 (high) each the worse one in turn
        let rails = |low: f64, high: f64| Draw { seed: 0, levels: vec![vec![0.0], vec![low], vec![high], vec![0.0]] };
        let first = worst(&logic, &rails(0.03, VDD - 0.01), VDD).unwrap();
        assert_eq!(first.vector, "01");
        assert!((first.share - 0.1).abs() < 1e-12);
        let second = worst(&logic, &rails(0.01, VDD - 0.03), VDD).unwrap();
        assert_eq!(second.vector, "10");
        assert!((second.share - 0.1).abs() < 1e-12);

        // the same levels under the mirrored function
        let draw = rails(0.07, 0.25);
        assert_eq!(wrong_at(&logic, &draw, &levels()).unwrap(), vec![(1, 0)]);
        assert_eq!(wrong_at(&mirrored, &draw, &levels()).unwrap(), vec![(1, 0), (2, 0)]);
    }
}
