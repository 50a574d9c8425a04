// ---------------------------------------------------------------------------
// char.rs : nominal tables, pin capacitance and leakage of every cell
// ---------------------------------------------------------------------------

use crate::context::{save, Context};
use charz::leakage::{leakage, LeakageState};
use charz::nominal::{characterise_cell, ArcTable};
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
    pub outputs:  Vec<OutputChar>,
    pub pincap:   BTreeMap<String, PinCap>,
    pub leakage:  Vec<LeakageState>,
    pub arcs:     Vec<ArcTable>,
}

/// One output and the function its transistors give it.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct OutputChar {
    pub name:     String,
    pub function: String,
}

fn outputs(cell: &charz::Cell) -> Vec<OutputChar> {
    cell.outputs.iter().map(|o| OutputChar { name: o.name.clone(), function: o.function_text.clone() }).collect()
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
        let arcs = characterise_cell(&context.setup, cell, &starts[c])?;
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
            outputs:  outputs(cell),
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
    run_in(&Context::new(config, build, corner)?)
}

/// As `run`, for the context's cells.
pub fn run_in(context: &Context) -> Result<(), String> {
    let corner  = context.corner_name();
    let setup   = &context.setup;
    let lef     = std::fs::read_to_string(context.config.lef()?).map_err(|e| e.to_string())?;
    let started = Instant::now();

    // every arc, pin and leakage deck of every cell in one parallel list
    enum Task {
        Arcs(usize),
        Pin(usize, usize),
        Leak(usize),
    }
    enum Done {
        Arcs(Vec<ArcTable>),
        Pin(String, PinCap),
        Leak(Vec<LeakageState>),
    }
    let mut tasks = Vec::new();
    for (c, cell) in context.cells.iter().enumerate() {
        tasks.push(Task::Arcs(c));
        tasks.extend((0..cell.inputs.len()).map(|p| Task::Pin(c, p)));
        tasks.push(Task::Leak(c));
    }
    let starts = context.starting_axes()?;
    let cells = &context.cells;
    let done: Vec<Result<Done, String>> = tasks
        .par_iter()
        .map(|task| match *task {
            Task::Arcs(c) => characterise_cell(setup, &cells[c], &starts[c]).map(Done::Arcs),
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
            outputs:  outputs(cell),
            pincap:   BTreeMap::new(),
            leakage:  Vec::new(),
            arcs:     Vec::new(),
        };
        for _ in 0..cell.inputs.len() + 2 {
            match done.next().ok_or("a task has no result")?? {
                Done::Arcs(tables) => result.arcs = tables,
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
