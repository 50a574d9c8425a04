// ---------------------------------------------------------------------------
// speed.rs : one transient as a whole process on each engine
// ---------------------------------------------------------------------------

use crate::context::Context;
use crate::tables::table_set;
use charz::engine::solve;
use charz::nominal::{nominal_deck, simulate};
use charz::transient::{Reading, Stimulus};
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

/// Whole-process runs of each engine per case; the median is reported.
pub const RUNS: usize = 3;


/// Solves one point of a cell's first arc on the solver and prints what it measured.
pub fn point(config: &Path, build: &Path, corner: &str, cell: &str, transition: f64, load: f64, window: f64) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let found = context.cells.iter().find(|c| c.name == cell).ok_or(format!("no configured cell {cell}"))?;
    let tables = table_set(&context.config, build, &context.setup.corner, &[cell.to_string()])?;
    let setup = &context.setup;
    let stimulus = Stimulus::new(setup, transition, load, window);
    let started = std::time::Instant::now();
    let (reading, stats) = solve(setup, &tables, found, &found.arcs[0], &stimulus)?;
    let seconds = started.elapsed().as_secs_f64();
    let Reading::Done(pair) = reading else { return Err("the solver's output did not settle".into()) };
    println!(
        "rise {:e} s slew {:e} s, fall {:e} s slew {:e} s; steps {} iterations {}; {:.1} ms on one thread, tables loaded",
        pair.rise.delay, pair.rise.slew, pair.fall.delay, pair.fall.slew, stats.steps, stats.iterations, 1e3 * seconds
    );
    Ok(())
}

fn median(mut values: Vec<f64>) -> f64 {
    values.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
    values[values.len() / 2]
}

/// Wall time of one child process; a failed run is an error.
fn timed(command: &mut Command) -> Result<(f64, String), String> {
    let started = Instant::now();
    let output = command.output().map_err(|e| format!("cannot start {command:?}: {e}"))?;
    let seconds = started.elapsed().as_secs_f64();
    if !output.status.success() {
        return Err(format!("{command:?} failed: {}", String::from_utf8_lossy(&output.stderr).trim()));
    }
    Ok((seconds, String::from_utf8_lossy(&output.stdout).into_owned()))
}

pub fn run(config: &Path, build: &Path, corners: &[String], cells: &[String], out: &Path) -> Result<(), String> {
    let program = std::env::current_exe().map_err(|e| e.to_string())?;
    let mut rows = Vec::new();
    for corner in corners {
        let context = Context::new(config, build, corner)?;
        let transition = context.setup.corner.reference_transition;
        let (load, _) = crate::mc::reference_load(&context)?;
        for cell in cells {
            let found = context.cells.iter().find(|c| &c.name == cell).ok_or(format!("no configured cell {cell}"))?;
            let setup = &context.setup;

            // the window in which ngspice's output settles, as `cumdelay char` finds it
            let (_, window) = simulate(setup, found, &found.arcs[0], &[(transition, load)])?[0];
            let stimulus = Stimulus::new(setup, transition, load, window);
            let folder = build.join("speed").join(format!("{corner}-{cell}"));
            std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
            let deck = nominal_deck(setup, found, &[(&found.arcs[0], stimulus)])?;
            std::fs::write(folder.join("deck.sp"), deck).map_err(|e| e.to_string())?;

            // the solver's tables are read from the cache, as every solver process reads them
            table_set(&context.config, build, &setup.corner, std::slice::from_ref(cell))?;
            let (mut spice, mut ours) = (Vec::new(), Vec::new());
            let mut measured = String::new();
            for _ in 0..RUNS {
                let (s, _) = timed(Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).env("OMP_NUM_THREADS", "1"))?;
                spice.push(s);
                let (t, text) = timed(
                    Command::new(&program)
                        .args(["--config", &config.display().to_string(), "--build", &build.display().to_string(), "--jobs", "1"])
                        .args(["point", "--corner", corner, "--cell", cell])
                        .args(["--transition", &transition.to_string(), "--load", &load.to_string()])
                        .args(["--window", &window.to_string()]),
                )?;
                ours.push(t);
                measured = text.trim().to_string();
            }
            let (spice, ours) = (median(spice), median(ours));
            println!("speed {corner} {cell}: ngspice {spice:.2} s, solver {ours:.2} s, ratio {:.1}; {measured}", spice / ours);
            rows.push((corner.clone(), cell.clone(), transition, load, spice, ours, measured));
        }
    }

    let mut text = String::from("# Solver speed\n\n");
    let _ = writeln!(
        text,
        "This report was written by `cumdelay speed --report {}`. For each cell's first arc at the corner's \
         reference transition and a load of four inv_2 inputs, one transient (both output edges) runs as a \
         whole process on each engine, {RUNS} times in turn, and the median wall time is given. The ngspice \
         process loads the kit's models and runs the same deck as `cumdelay char`; the solver process reads \
         the configuration and its device tables from the cache and runs the same stimulus.\n",
        out.display()
    );
    let _ = writeln!(text, "| corner | cell | transition | load | ngspice | solver | ngspice / solver | solver steps and iterations |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for (corner, cell, t, c, spice, ours, measured) in &rows {
        let counts = measured.split("; ").nth(1).unwrap_or("");
        let _ = writeln!(text, "| {corner} | {cell} | {t:e} s | {c:.3e} F | {spice:.2} s | {ours:.2} s | {:.1} | {counts} |", spice / ours);
    }
    ngspice::cache::write_atomic(out, &text).map_err(|e| e.to_string())?;
    println!("speed: wrote {}", out.display());
    Ok(())
}
