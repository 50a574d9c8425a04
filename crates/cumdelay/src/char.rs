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

pub fn run(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let setup   = &context.setup;
    let lef     = std::fs::read_to_string(context.config.lef()?).map_err(|e| e.to_string())?;
    let started = Instant::now();

    // every arc of every cell in parallel; each arc's decks run in parallel too
    let jobs: Vec<(usize, usize)> = context
        .cells
        .iter()
        .enumerate()
        .flat_map(|(c, cell)| (0..cell.arcs.len()).map(move |a| (c, a)))
        .collect();
    let starts = context.starting_axes()?;
    let tables: Vec<Result<ArcTable, String>> = jobs
        .par_iter()
        .map(|&(c, a)| characterise_arc(setup, &context.cells[c], &context.cells[c].arcs[a], &starts[c][a]))
        .collect();
    let mut tables = tables.into_iter();

    for cell in &context.cells {
        let pincap = cell
            .inputs
            .par_iter()
            .map(|pin| pin_capacitance(setup, cell, pin).map(|c| (pin.clone(), c)))
            .collect::<Result<BTreeMap<_, _>, _>>()?;
        let result = CellChar {
            cell:     cell.name.clone(),
            full:     cell.full.clone(),
            area:     charz::lef::macro_area(&lef, &cell.full)?,
            function: cell.function_text.clone(),
            output:   cell.output.clone(),
            pincap,
            leakage:  leakage(setup, cell)?,
            arcs:     tables.by_ref().take(cell.arcs.len()).collect::<Result<Vec<_>, _>>()?,
        };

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
