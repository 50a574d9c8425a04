// ---------------------------------------------------------------------------
// speed.rs : one transient on each engine, same stimulus and same draw, side by side
// ---------------------------------------------------------------------------

use crate::context::Context;
use crate::report::report_path;
use crate::tables::table_set;
use charz::draws::record_draws;
use charz::engine::{solve, solve_shifted};
use charz::montecarlo::{check_delvto, prefix, repeat_deck, ArcPoint};
use charz::nominal::simulate;
use charz::transient::{read_measures, EdgePair, Reading, Stimulus};
use devtab::profile::{self, Count, Part, Profile};
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

/// What `cumdelay speed` runs.
pub struct SpeedPlan<'a> {
    /// (corner, cell) pairs, each at its corner's reference point on the cell's first arc
    pub cases:       &'a [(String, String)],
    /// Repetitions of each engine's batch; the median and the spread are reported
    pub repetitions: usize,
    /// Transients per batch: ngspice runs them in one deck, sharing one load of the models
    pub batch:       usize,
    /// Seed of the mismatch section whose draw both engines run
    pub seed:        u64,
}

/// Parts of a profiled transient: name, milliseconds and share of the sample's time.
pub fn profile_rows(p: &Profile, transients: usize) -> Vec<(&'static str, f64, f64)> {
    let ms = |part: Part| 1e3 * p.seconds[part as usize] / transients as f64;
    let total = ms(Part::Sample);
    let parts = [
        ("node blocks filled", ms(Part::Fill)),
        ("table lookups, blocks filled aside", ms(Part::Lookup) - ms(Part::Fill)),
        ("junction and overlap curves", ms(Part::Curves)),
        ("terminal currents, charges and Jacobians", ms(Part::Terminals) - ms(Part::Lookup) - ms(Part::Curves)),
        ("bypassed devices and matrix assembly", ms(Part::Evaluate) - ms(Part::Terminals)),
        ("LU solves", ms(Part::Solve)),
        ("Newton and step control", ms(Part::Run) - ms(Part::Evaluate) - ms(Part::Solve)),
        ("operating point at the start, its parts counted above", ms(Part::Operating)),
        ("measurement", total - ms(Part::Run)),
    ];
    parts.into_iter().map(|(name, t)| (name, t, t / total)).collect()
}

/// Counts per transient of a profile: lookups, bypassed evaluations, evaluations of the
/// circuit, LU solves, nodes collapsed and block refills.
pub fn profile_counts(p: &Profile, transients: usize) -> [f64; 6] {
    let per = |x: u64| x as f64 / transients as f64;
    [
        per(p.calls[Part::Lookup as usize]),
        per(p.counts[Count::Bypassed as usize]),
        per(p.calls[Part::Evaluate as usize]),
        per(p.calls[Part::Solve as usize]),
        per(p.counts[Count::Collapsed as usize]),
        per(p.counts[Count::Refilled as usize]),
    ]
}

/// Solves one point of a cell's first arc on the solver `repeat` times and prints what it
/// measured and the median time; with `seed`, under that seed's recorded draw, and with
/// `profiled`, the time per part from a further `repeat` runs with the timers on.
#[allow(clippy::too_many_arguments)]
pub fn point(
    config: &Path,
    build: &Path,
    corner: &str,
    cell: &str,
    transition: f64,
    load: f64,
    window: f64,
    seed: Option<u64>,
    repeat: usize,
    profiled: bool,
) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let found = context.cells.iter().find(|c| c.name == cell).ok_or(format!("no configured cell {cell}"))?;
    let tables = table_set(&context.config, build, &context.setup.corner, &[cell.to_string()])?;
    let setup = &context.setup;
    let stimulus = Stimulus::new(setup, transition, load, window);
    let shifts = match seed {
        Some(seed) => record_draws(setup, found, &[seed])?.shifts(found, seed)?,
        None => Vec::new(),
    };
    let mut times = Vec::new();
    let mut last = None;
    for _ in 0..repeat.max(1) {
        let started = Instant::now();
        let solved = if shifts.is_empty() {
            solve(setup, &tables, found, &found.arcs[0], &stimulus)?
        } else {
            solve_shifted(setup, &tables, found, &found.arcs[0], &stimulus, &shifts)?
        };
        times.push(started.elapsed().as_secs_f64());
        last = Some(solved);
    }
    let (reading, stats) = last.expect("at least one run");
    let Reading::Done(pair) = reading else { return Err("the solver's output did not settle".into()) };
    println!(
        "rise {:e} s slew {:e} s, fall {:e} s slew {:e} s; steps {} iterations {}; median {:.2} ms of {} runs on one thread, tables loaded",
        pair.rise.delay,
        pair.rise.slew,
        pair.fall.delay,
        pair.fall.slew,
        stats.steps,
        stats.iterations,
        1e3 * median(&times),
        times.len()
    );
    if profiled {
        profile::take();
        profile::enable(true);
        for _ in 0..repeat.max(1) {
            solve_shifted(setup, &tables, found, &found.arcs[0], &stimulus, &shifts)?;
        }
        profile::enable(false);
        let taken = profile::take();
        for (name, ms, share) in profile_rows(&taken, repeat.max(1)) {
            println!("  {name:<42} {ms:8.3} ms {:5.1}%", 100.0 * share);
        }
        let [lookups, bypassed, evaluations, solves, collapsed, refills] = profile_counts(&taken, repeat.max(1));
        println!(
            "  per transient: {lookups:.0} lookups, {bypassed:.0} bypassed, {evaluations:.0} evaluations, {solves:.0} LU solves, {collapsed:.0} nodes collapsed, {refills:.0} block refills"
        );
    }
    Ok(())
}

/// The median of `values`, the upper one of an even count; none is an error of the caller.
pub fn median(values: &[f64]) -> f64 {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    sorted[sorted.len() / 2]
}

/// Least and greatest of `values`.
pub fn spread(values: &[f64]) -> (f64, f64) {
    values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| (lo.min(*v), hi.max(*v)))
}

/// Relative difference of the solver's figure from ngspice's.
fn relative(ours: f64, spice: f64) -> f64 {
    (ours - spice) / spice
}

struct Row {
    corner:     String,
    cell:       String,
    arc:        String,
    transition: f64,
    load:       f64,
    devices:    usize,
    spice:      Vec<f64>,
    solver:     Vec<f64>,
    steps:      usize,
    iterations: usize,
    ngspice:    EdgePair,
    ours:       EdgePair,
    profile:    Profile,
}

pub fn run(config: &Path, build: &Path, plan: &SpeedPlan, out: &Path) -> Result<(), String> {
    if plan.repetitions == 0 || plan.batch < 20 {
        return Err(format!(
            "speed needs at least one repetition and 20 transients per ngspice deck, not {} and {}",
            plan.repetitions, plan.batch
        ));
    }
    // the report names both paths from the project root, and one outside it fails at once
    let names = (report_path(config, build)?, report_path(out, build)?);
    let mut rows = Vec::new();
    for (corner, cell) in plan.cases {
        let context = Context::new(config, build, corner)?;
        let found = context.cells.iter().find(|c| &c.name == cell).ok_or(format!("no configured cell {cell}"))?;
        let setup = &context.setup;
        let arc = &found.arcs[0];
        let transition = setup.corner.reference_transition;
        let (load, _) = crate::mc::reference_load(&context)?;

        // the window in which ngspice's nominal output settles, as `cumdelay char` finds it,
        // widened as a Monte Carlo sample's is
        let (_, window) = simulate(setup, found, arc, &[(transition, load)])?[0];
        let stimulus = Stimulus::new(setup, transition, load, window).widened(charz::montecarlo::WINDOW_FACTOR);
        let draws = record_draws(setup, found, &[plan.seed])?;
        let shifts = draws.shifts(found, plan.seed)?;
        let tables = table_set(&context.config, build, &setup.corner, std::slice::from_ref(cell))?;

        let point = ArcPoint { arc: arc.clone(), stimulus };
        let deck = repeat_deck(setup, found, &point, &setup.corner.mismatch, plan.seed, plan.batch)?;
        let folder = build.join("speed").join(format!("{corner}-{cell}"));
        std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
        std::fs::write(folder.join("deck.sp"), &deck).map_err(|e| e.to_string())?;

        let (mut spice, mut ours) = (Vec::new(), Vec::new());
        let mut ngspice = None;
        let mut solved = None;
        for _ in 0..plan.repetitions {
            // ngspice: one process, one load of the models, `batch` transients
            let started = Instant::now();
            let output = Command::new("ngspice")
                .arg("-b")
                .arg("deck.sp")
                .current_dir(&folder)
                .env("OMP_NUM_THREADS", "1")
                .output()
                .map_err(|e| format!("cannot start ngspice: {e}"))?;
            spice.push(started.elapsed().as_secs_f64() / plan.batch as f64);
            let text = String::from_utf8_lossy(&output.stdout).into_owned();
            if !output.status.success() {
                return Err(format!("speed {corner} {cell}: ngspice failed: {}", String::from_utf8_lossy(&output.stderr).trim()));
            }
            let parsed = ngspice::output::parse(&format!("speed-{corner}-{cell}"), &text).map_err(|e| e.to_string())?;
            ngspice = Some(read_batch(setup, found, &point, &parsed, plan, &draws.draws[0])?);

            // the solver: the same stimulus under the same draw, `batch` times on this thread
            let started = Instant::now();
            for _ in 0..plan.batch {
                solved = Some(solve_shifted(setup, &tables, found, arc, &point.stimulus, &shifts)?);
            }
            ours.push(started.elapsed().as_secs_f64() / plan.batch as f64);
        }
        // one more batch on the solver with the part timers on, which slow it a little
        profile::take();
        profile::enable(true);
        let profiled = (0..plan.batch).try_for_each(|_| solve_shifted(setup, &tables, found, arc, &point.stimulus, &shifts).map(|_| ()));
        profile::enable(false);
        let taken = profile::take();
        profiled?;

        let ngspice = ngspice.expect("a repetition ran");
        let (reading, stats) = solved.expect("a repetition ran");
        let Reading::Done(pair) = reading else {
            return Err(format!("speed {corner} {cell}: the solver's output did not settle under seed {}", plan.seed));
        };
        let row = Row {
            corner: corner.clone(),
            cell: cell.clone(),
            arc: arc.label(),
            transition,
            load,
            devices: found.subckt.devices.len(),
            spice,
            solver: ours,
            steps: stats.steps,
            iterations: stats.iterations,
            ngspice,
            ours: pair,
            profile: taken,
        };
        println!(
            "speed {corner} {cell}: ngspice {:.1} ms, solver {:.2} ms per transient, ratio {:.1}; solver rise delay {:+.2}% fall delay {:+.2}% against ngspice",
            1e3 * median(&row.spice),
            1e3 * median(&row.solver),
            median(&row.spice) / median(&row.solver),
            100.0 * relative(row.ours.rise.delay, row.ngspice.rise.delay),
            100.0 * relative(row.ours.fall.delay, row.ngspice.fall.delay)
        );
        rows.push(row);
    }
    let text = report(&rows, plan, &names.0, &names.1);
    ngspice::cache::write_atomic(out, &text).map_err(|e| e.to_string())?;
    println!("speed: wrote {}", out.display());
    Ok(())
}

/// The batch's measurements, every transient equal to the first, and its draw the recorded one.
fn read_batch(
    setup: &charz::Setup,
    cell: &charz::Cell,
    point: &ArcPoint,
    output: &ngspice::Output,
    plan: &SpeedPlan,
    recorded: &[f64],
) -> Result<EdgePair, String> {
    let delvto = check_delvto(cell, output, 1, 0)?;
    for (device, wanted) in cell.subckt.devices.iter().zip(recorded) {
        let found = delvto[&device.instance_path("x1")];
        if found != *wanted {
            return Err(format!("{}: {} drew delvto {found:e} V, the recorded draw is {wanted:e} V", output.tag, device.name));
        }
    }
    let mut first = None;
    for k in 0..plan.batch {
        let Reading::Done(pair) = read_measures(setup, &point.arc, output, &prefix(plan.seed, k))? else {
            return Err(format!("{}: transient {k} did not settle", output.tag));
        };
        match first {
            None => first = Some(pair),
            Some(one) if one == pair => {}
            Some(one) => return Err(format!("{}: transient {k} measured {pair:?}, the first {one:?}", output.tag)),
        }
    }
    Ok(first.expect("a batch holds a transient"))
}

fn report(rows: &[Row], plan: &SpeedPlan, config: &str, out: &str) -> String {
    let cores = std::thread::available_parallelism().map_or(0, |n| n.get());
    let mut text = String::from("# Solver speed\n\n");
    let _ = writeln!(
        text,
        "Written by `cumdelay --config {} speed --report {}` on a machine with {cores} cores. For each case, one \
         transient of the cell's first arc (both input edges) at the corner's reference transition \
         and a load of its reference fanout of inv_2 inputs, in a Monte Carlo sample's window, under the draw of seed {} of the \
         mismatch section on both engines. ngspice runs {} such transients in one batch deck (one \
         process, one load of the kit's models, whose time is shared among them); the solver runs \
         the same transient {} times on one thread with its tables in memory. Each engine's batch \
         ran {} times, the two in turn, one process at a time; the time per transient is the \
         batch's wall time over its count, and the median and the least and greatest over the \
         repetitions are given.\n",
        config,
        out,
        plan.seed,
        plan.batch,
        plan.batch,
        plan.repetitions
    );
    let _ = writeln!(
        text,
        "| corner | cell | arc | devices | ngspice ms, median (spread) | solver ms, median (spread) | ngspice / solver | solver steps | Newton iterations |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|");
    for row in rows {
        let (slo, shi) = spread(&row.spice);
        let (olo, ohi) = spread(&row.solver);
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} ({:.1} to {:.1}) | {:.2} ({:.2} to {:.2}) | {:.1} | {} | {} |",
            row.corner,
            row.cell,
            row.arc,
            row.devices,
            1e3 * median(&row.spice),
            1e3 * slo,
            1e3 * shi,
            1e3 * median(&row.solver),
            1e3 * olo,
            1e3 * ohi,
            median(&row.spice) / median(&row.solver),
            row.steps,
            row.iterations
        );
    }
    profile_section(&mut text, rows, plan);
    let _ = writeln!(text, "\nThe same transient's figures on both engines (the solver against ngspice):\n");
    let _ = writeln!(text, "| corner | cell | transition | load | rise delay | fall delay | rise slew | fall slew |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for row in rows {
        let pct = |ours: f64, spice: f64| format!("{spice:.4e} s ({:+.2}%)", 100.0 * relative(ours, spice));
        let _ = writeln!(
            text,
            "| {} | {} | {:e} s | {:.3e} F | {} | {} | {} | {} |",
            row.corner,
            row.cell,
            row.transition,
            row.load,
            pct(row.ours.rise.delay, row.ngspice.rise.delay),
            pct(row.ours.fall.delay, row.ngspice.fall.delay),
            pct(row.ours.rise.slew, row.ngspice.rise.slew),
            pct(row.ours.fall.slew, row.ngspice.fall.slew)
        );
    }
    text
}

/// Each case's transient by part, from one further batch with the part timers on.
fn profile_section(text: &mut String, rows: &[Row], plan: &SpeedPlan) {
    let _ = writeln!(
        text,
        "\nThe profile below comes from one further batch of {} solver transients per case with the \
         part timers on (each part's wall time summed on its thread, which adds a little to every \
         part). Table lookups interpolate the device's 4 x 4 x 4 node block, filled from the table \
         collapsed along the threshold shift where the lookup leaves the block of the one before. \
         A device none of whose terminals moved more than 10 uV since its last lookup is moved \
         along that lookup's Jacobian instead (bypassed). Times are milliseconds per transient, \
         with each part's share of the transient.\n",
        plan.batch
    );
    let mut header = String::from("| part |");
    let mut rule = String::from("|---|");
    for row in rows {
        let _ = write!(header, " {} {} |", row.cell, if row.corner.ends_with("1v80") { "1.8 V" } else { "0.3 V" });
        rule.push_str("---|");
    }
    let _ = writeln!(text, "{header}\n{rule}");
    let tables: Vec<Vec<(&str, f64, f64)>> = rows.iter().map(|r| profile_rows(&r.profile, plan.batch)).collect();
    for (k, (name, _, _)) in tables.first().map(|t| t.as_slice()).unwrap_or(&[]).iter().enumerate() {
        let mut line = format!("| {name} |");
        for table in &tables {
            let (_, ms, share) = table[k];
            let _ = write!(line, " {ms:.3} ({:.0}%) |", 100.0 * share);
        }
        let _ = writeln!(text, "{line}");
    }
    let counts: Vec<[f64; 6]> = rows.iter().map(|r| profile_counts(&r.profile, plan.batch)).collect();
    let names = ["lookups", "bypassed device evaluations", "circuit evaluations", "LU solves", "nodes collapsed", "block fills"];
    for (k, name) in names.iter().enumerate() {
        let mut line = format!("| {name} |");
        for c in &counts {
            let _ = write!(line, " {:.0} |", c[k]);
        }
        let _ = writeln!(text, "{line}");
    }
    for row in rows {
        let parts = profile_rows(&row.profile, plan.batch);
        let largest = parts.iter().filter(|p| !p.0.starts_with("operating")).max_by(|a, b| a.1.total_cmp(&b.1));
        if let Some((name, _, share)) = largest {
            let _ = writeln!(text, "\nThe largest part of {} at {} is {name}, {:.0}% of its transient.", row.cell, row.corner, 100.0 * share);
        }
    }
}
