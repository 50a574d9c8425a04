// ---------------------------------------------------------------------------
// char.rs : nominal tables, pin capacitance and leakage of every cell
// ---------------------------------------------------------------------------

use crate::context::{save, Context};
use charz::leakage::{leakage, LeakageState};
use charz::nominal::{characterise_arc, ArcTable};
use charz::pincap::{pin_capacitance, PinCap};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

/// Nominal characterisation of one cell at one corner.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellChar {
    pub cell:     String,
    pub full:     String,
    pub area:     f64,
    pub function: String,
    pub output:   String,
    pub pincap:   BTreeMap<String, PinCap>,
    pub leakage:  Vec<LeakageState>,
    pub arcs:     Vec<ArcTable>,
}

/// NLDM tables of every arc from the table-driven solver, by the same stimulus, refinement
/// and measurements as the ngspice engine, into build/char_solver/CORNER. Pin capacitance
/// and leakage come from ngspice only.
pub fn run_solver(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    let mut context = Context::new(config, build, corner)?;
    let names: Vec<String> = context.cells.iter().map(|c| c.name.clone()).collect();
    let tables = crate::tables::table_set(&context.config, build, &context.setup.corner, &names)?;
    context.setup.engine = charz::engine::Engine::Solver(std::sync::Arc::new(tables));
    let started = Instant::now();
    let starts = context.starting_axes()?;
    let lef = std::fs::read_to_string(context.config.lef()?).map_err(|e| e.to_string())?;

    for (c, cell) in context.cells.iter().enumerate() {
        let arcs: Vec<ArcTable> = (0..cell.arcs.len())
            .into_par_iter()
            .map(|a| characterise_arc(&context.setup, cell, &cell.arcs[a], &starts[c][a]))
            .collect::<Result<_, _>>()?;
        for arc in &arcs {
            println!(
                "char {corner} solver {} {:<6} grid {}x{} in {} rounds, worst {} {:.2}%",
                cell.name,
                arc.label,
                arc.transitions.len(),
                arc.loads.len(),
                arc.rounds,
                arc.worst.quantity,
                100.0 * arc.worst.error
            );
        }
        let result = CellChar {
            cell:     cell.name.clone(),
            full:     cell.full.clone(),
            area:     charz::lef::macro_area(&lef, &cell.full)?,
            function: cell.function_text.clone(),
            output:   cell.output.clone(),
            pincap:   BTreeMap::new(),
            leakage:  Vec::new(),
            arcs,
        };
        save(&context.file("char_solver", &cell.name), &result)?;
    }
    println!("char {corner} solver: done in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}

pub fn run(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let setup   = &context.setup;
    let lef     = std::fs::read_to_string(context.config.lef()?).map_err(|e| e.to_string())?;
    let started = Instant::now();

    // every arc, pin and leakage deck of every cell in one parallel list
    enum Task {
        Arc(usize, usize),
        Pin(usize, usize),
        Leak(usize),
    }
    enum Done {
        Arc(ArcTable),
        Pin(String, PinCap),
        Leak(Vec<LeakageState>),
    }
    let mut tasks = Vec::new();
    for (c, cell) in context.cells.iter().enumerate() {
        tasks.extend((0..cell.arcs.len()).map(|a| Task::Arc(c, a)));
        tasks.extend((0..cell.inputs.len()).map(|p| Task::Pin(c, p)));
        tasks.push(Task::Leak(c));
    }
    let starts = context.starting_axes()?;
    let cells = &context.cells;
    let done: Vec<Result<Done, String>> = tasks
        .par_iter()
        .map(|task| match *task {
            Task::Arc(c, a) => characterise_arc(setup, &cells[c], &cells[c].arcs[a], &starts[c][a]).map(Done::Arc),
            Task::Pin(c, p) => {
                let pin = &cells[c].inputs[p];
                pin_capacitance(setup, &cells[c], pin).map(|cap| Done::Pin(pin.clone(), cap))
            }
            Task::Leak(c) => leakage(setup, &cells[c]).map(Done::Leak),
        })
        .collect();
    let mut done = done.into_iter();

    for cell in &context.cells {
        let mut result = CellChar {
            cell:     cell.name.clone(),
            full:     cell.full.clone(),
            area:     charz::lef::macro_area(&lef, &cell.full)?,
            function: cell.function_text.clone(),
            output:   cell.output.clone(),
            pincap:   BTreeMap::new(),
            leakage:  Vec::new(),
            arcs:     Vec::new(),
        };
        for _ in 0..cell.arcs.len() + cell.inputs.len() + 1 {
            match done.next().ok_or("a task has no result")?? {
                Done::Arc(table) => result.arcs.push(table),
                Done::Pin(pin, cap) => {
                    result.pincap.insert(pin, cap);
                }
                Done::Leak(states) => result.leakage = states,
            }
        }

        for arc in &result.arcs {
            let w = &arc.worst;
            println!(
                "char {corner} {} {:<6} grid {}x{} in {} rounds, {} midpoints, worst {} {:.2}% at {:.3e} s {:.3e} F{}",
                cell.name,
                arc.label,
                arc.transitions.len(),
                arc.loads.len(),
                arc.rounds,
                arc.midpoints,
                w.quantity,
                100.0 * w.error,
                w.transition,
                w.load,
                if arc.passed() { String::new() } else { format!(", MISSES {}", arc.misses.len()) }
            );
        }
        for (pin, cap) in &result.pincap {
            println!("char {corner} {} pin {pin} capacitance rise {:.4e} F fall {:.4e} F", cell.name, cap.rise, cap.fall);
        }
        save(&context.file("char", &cell.name), &result)?;
    }
    println!("char {corner}: done in {:.0} s", started.elapsed().as_secs_f64());
    Ok(())
}
