// ---------------------------------------------------------------------------
// draws.rs : recorded mismatch draws of every instance, for the solver
// ---------------------------------------------------------------------------

use crate::cell::Cell;
use crate::montecarlo::{delvto_vector, Sample};
use crate::setup::Setup;
use ngspice::Output;
use rayon::prelude::*;
use serde::{Deserialize, Serialize};

/// Name each sample's seed is echoed under, before its delvto values.
pub const SEED_MARK: &str = "draw_seed";

/// Each instance's delvto at `tt` and at every seed of the mismatch section, in the order
/// of the cell's devices.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct RecordedDraws {
    pub cell:      String,
    pub section:   String,
    pub instances: Vec<String>,
    pub typical:   Vec<f64>,
    pub seeds:     Vec<u64>,
    /// draws[k][i]: instance i at seeds[k]
    pub draws:     Vec<Vec<f64>>,
}

impl RecordedDraws {
    /// Every instance's shift from its `tt` value at `seed`, checked against the cell.
    pub fn shifts(&self, cell: &Cell, seed: u64) -> Result<Vec<f64>, String> {
        self.shifts_of(&DrawNetlist::of_cell(cell).paths, seed)
    }

    /// Every instance's shift from its `tt` value at `seed`, checked against the device paths
    /// of the netlist that is replayed.
    pub fn shifts_of(&self, instances: &[String], seed: u64) -> Result<Vec<f64>, String> {
        if instances != self.instances {
            return Err(format!("recorded draws of {} hold instances {:?}, the netlist has {:?}", self.cell, self.instances, instances));
        }
        let k = self
            .seeds
            .iter()
            .position(|s| *s == seed)
            .ok_or_else(|| format!("recorded draws of {} hold no seed {seed}", self.cell))?;
        let row = &self.draws[k];
        if row.len() != self.typical.len() || self.typical.len() != self.instances.len() {
            return Err(format!("recorded draws of {} at seed {seed}: {} values for {} instances", self.cell, row.len(), self.instances.len()));
        }
        Ok(row.iter().zip(&self.typical).map(|(d, t)| d - t).collect())
    }

    /// Fails unless every sample's printed delvto values are exactly this record's draw of
    /// its seed, so that the solver replays what ngspice simulated.
    pub fn check_printed(&self, samples: &[Sample]) -> Result<(), String> {
        for sample in samples {
            let k = self.seeds.iter().position(|s| *s == sample.seed).ok_or(format!("{}: no recorded draw of seed {}", self.cell, sample.seed))?;
            let printed: Vec<f64> = self.instances.iter().map(|i| sample.delvto.get(i).copied().unwrap_or(f64::NAN)).collect();
            if printed != self.draws[k] {
                return Err(format!("{} seed {}: the draw deck and the sample deck drew differently", self.cell, sample.seed));
            }
        }
        Ok(())
    }
}

/// A netlist whose draws are recorded: its name, instance lines, input sources at 0 V and
/// the path of every device, in the order the netlist places them.
#[derive(Debug, Clone, PartialEq)]
pub struct DrawNetlist {
    pub name:      String,
    pub instances: String,
    pub sources:   String,
    pub paths:     Vec<String>,
}

impl DrawNetlist {
    /// One instance x1 of a cell, every input at 0 V.
    pub fn of_cell(cell: &Cell) -> DrawNetlist {
        let sources: Vec<String> = cell.inputs.iter().map(|p| format!("v{0} {0} 0 0", p.to_ascii_lowercase())).collect();
        DrawNetlist {
            name:      cell.name.clone(),
            instances: format!("x1 {} {}", cell.connections(), cell.full),
            sources:   sources.join("\n"),
            paths:     cell.subckt.devices.iter().map(|d| d.instance_path("x1")).collect(),
        }
    }
}

/// The draw deck of `seeds` (none: the nominal section, printed once).
pub fn draws_deck(setup: &Setup, cell: &Cell, section: &str, seeds: &[u64]) -> Result<String, String> {
    draws_deck_of(setup, &DrawNetlist::of_cell(cell), section, seeds)
}

/// As `draws_deck`, for any netlist.
pub fn draws_deck_of(setup: &Setup, netlist: &DrawNetlist, section: &str, seeds: &[u64]) -> Result<String, String> {
    let prints: Vec<String> = netlist.paths.iter().map(|p| delvto_vector(p)).collect();
    let mut analyses = Vec::new();
    if seeds.is_empty() {
        analyses.push(format!("print {}", prints.join(" ")));
    }
    for seed in seeds {
        analyses.push(format!("setseed {seed}"));
        analyses.push("reset".to_string());
        analyses.push(format!("echo {SEED_MARK} = {seed}"));
        analyses.push(format!("print {}", prints.join(" ")));
    }
    // the deck holds no corner supply: delvto does not depend on it, so one record of a
    // netlist, section, temperature and seed list serves every supply, from the ngspice cache;
    // each sample deck prints its own delvto, and RecordedDraws::check_printed compares them
    let mut values = vec![("cell", netlist.name.clone())];
    values.extend(setup.corner_values(section).into_iter().filter(|(name, _)| !["corner", "vdd"].contains(name)));
    values.extend([
        ("instances", netlist.instances.clone()),
        ("seeds", if seeds.is_empty() { "none".to_string() } else { crate::montecarlo::seed_list_text(seeds) }),
        ("sources", netlist.sources.clone()),
        ("analyses", analyses.join("\n")),
    ]);
    spice::fill(&setup.template("draws.sp")?, &values).map_err(|e| e.to_string())
}

/// Every instance's values from a draw deck's output, one row per sample in order; a
/// missing, repeated or misplaced seed or value fails by name.
pub fn read_draws(cell: &Cell, seeds: &[u64], output: &Output) -> Result<Vec<Vec<f64>>, String> {
    read_draws_of(&DrawNetlist::of_cell(cell).paths, seeds, output)
}

/// As `read_draws`, for the devices at `paths`.
pub fn read_draws_of(paths: &[String], seeds: &[u64], output: &Output) -> Result<Vec<Vec<f64>>, String> {
    let printed = if seeds.is_empty() { vec![0] } else { seeds.to_vec() };
    if !seeds.is_empty() {
        let marks: Vec<u64> = output.all(SEED_MARK).iter().map(|v| *v as u64).collect();
        if marks != seeds {
            return Err(format!("{}: the deck echoed seeds {marks:?}, not {seeds:?}", output.tag));
        }
    }
    let mut rows = vec![Vec::new(); printed.len()];
    for path in paths {
        let name = delvto_vector(path);
        let values = output.all(&name);
        if values.len() != printed.len() {
            return Err(format!("{}: {name} printed {} times for {} samples", output.tag, values.len(), printed.len()));
        }
        for (row, value) in rows.iter_mut().zip(values) {
            row.push(value);
        }
    }
    Ok(rows)
}

/// Records the draws of `seeds` in batches over the jobs, and the `tt` values.
pub fn record_draws(setup: &Setup, cell: &Cell, seeds: &[u64]) -> Result<RecordedDraws, String> {
    record_draws_of(setup, &DrawNetlist::of_cell(cell), seeds)
}

/// As `record_draws`, for any netlist, in batches over the jobs.
pub fn record_draws_of(setup: &Setup, netlist: &DrawNetlist, seeds: &[u64]) -> Result<RecordedDraws, String> {
    let run = |section: &str, batch: &[u64]| -> Result<Vec<Vec<f64>>, String> {
        let deck = draws_deck_of(setup, netlist, section, batch)?;
        let tag = format!("draws-{}-{}-{section}", setup.corner.name, netlist.name);
        let out = setup.runner.run(&tag, &deck).map_err(|e| e.to_string())?;
        read_draws_of(&netlist.paths, batch, &out)
    };
    let typical = run(&setup.corner.section, &[])?.remove(0);
    let size = seeds.len().div_ceil(rayon::current_num_threads().max(1)).max(1);
    let batches: Vec<&[u64]> = seeds.chunks(size).collect();
    let rows: Vec<Vec<Vec<f64>>> =
        batches.par_iter().map(|b| run(&setup.corner.mismatch, b)).collect::<Result<_, _>>()?;
    Ok(RecordedDraws {
        cell:      netlist.name.clone(),
        section:   setup.corner.mismatch.clone(),
        instances: netlist.paths.clone(),
        typical,
        seeds:     seeds.to_vec(),
        draws:     rows.into_iter().flatten().collect(),
    })
}
