// ---------------------------------------------------------------------------
// write.rs : Liberty library and IG file of one corner
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, Context};
use crate::fit::{EdgeFit, Judged};
use crate::mc::McCell;
use crate::pending::{arc_key, cell_key, grid_key, ig_key, large_key, lvf_key, mean_key, read_keys, second_key};
use charz::nominal::{max_capacitance, ArcTable, QUANTITIES};
use crate::gridstats::{ArcStats, CellStats, EdgeStats, PointStats, QUANTILE};
use liberty::{Arc, Cell, Corner, Figures, IgArc, IgFile, IgGrid, InputPin, Leakage, LeftOut, Library, Lvf, OutputPin, SolverFit, Table};
use std::path::Path;

fn table(arc: &ArcTable, k: usize) -> Table {
    Table { index_1: arc.transitions.clone(), index_2: arc.loads.clone(), values: arc.grid(k) }
}

/// LVF tables of one arc from the solver's statistics at its grid points: nominal minus and
/// plus QUANTILE sigma are the IG quantiles at Phi(-3) and Phi(3), and the mean shift is the
/// IG mean less the nominal value. A negative sigma is an error naming the point.
pub fn lvf_tables(arc: &ArcTable, stats: &ArcStats) -> Result<Lvf, String> {
    let points = nominal_points(arc, stats)?;
    let grid = |value: &dyn Fn(usize, usize) -> f64| -> Table {
        Table {
            index_1: arc.transitions.clone(),
            index_2: arc.loads.clone(),
            values:  (0..arc.transitions.len()).map(|i| (0..arc.loads.len()).map(|j| value(i, j)).collect()).collect(),
        }
    };
    let mut early = Vec::new();
    let mut late = Vec::new();
    let mut shift = Vec::new();
    for k in 0..4 {
        let nominal = arc.grid(k);
        // quantiles and mean of the quantity of table k at point (i, j)
        let at = |i: usize, j: usize| -> (f64, f64, f64) {
            let p = points[i][j];
            let edge = if k % 2 == 0 { &p.rise } else { &p.fall };
            if k < 2 {
                (edge.early, edge.late, edge.mean())
            } else {
                (edge.slew_early, edge.slew_late, edge.slew_mu)
            }
        };
        for i in 0..arc.transitions.len() {
            for j in 0..arc.loads.len() {
                let (low, high, _) = at(i, j);
                if !(low <= nominal[i][j] && nominal[i][j] <= high) {
                    return Err(format!(
                        "{} {}: the nominal value {:e} s at {:e} s, {:e} F lies outside the IG quantiles {low:e} .. {high:e} s",
                        arc.label,
                        QUANTITIES[k],
                        nominal[i][j],
                        arc.transitions[i],
                        arc.loads[j]
                    ));
                }
            }
        }
        early.push(grid(&|i, j| (nominal[i][j] - at(i, j).0) / QUANTILE));
        late.push(grid(&|i, j| (at(i, j).1 - nominal[i][j]) / QUANTILE));
        shift.push(grid(&|i, j| at(i, j).2 - nominal[i][j]));
    }
    let four = |v: Vec<Table>| -> [Table; 4] { v.try_into().expect("four tables") };
    Ok(Lvf { sigma_early: four(early), sigma_late: four(late), mean_shift: four(shift) })
}

/// The statistics at every point of the nominal grid, [transition][load]; the mean grid
/// holds them all, and a point it lacks is an error.
fn nominal_points<'s>(arc: &ArcTable, stats: &'s ArcStats) -> Result<Vec<Vec<&'s PointStats>>, String> {
    arc.transitions.iter().map(|&t| arc.loads.iter().map(|&c| stats.at(t, c)).collect()).collect()
}

/// LVF tables by arc label; an arc without an entry gets none.
type LvfByLabel = std::collections::BTreeMap<String, Lvf>;

/// A timing group of one side state, or with `conditioned` false the unconditioned group.
fn liberty_arc(arc: &ArcTable, conditioned: bool, lvf: &LvfByLabel) -> Arc {
    Arc {
        related_pin:     arc.pin.clone(),
        timing_sense:    arc.sense.clone(),
        when:            if conditioned { arc.when.clone() } else { None },
        sdf_cond:        if conditioned { arc.sdf_cond.clone() } else { None },
        lvf:             lvf.get(&arc.label).cloned(),
        cell_rise:       table(arc, 0),
        cell_fall:       table(arc, 1),
        rise_transition: table(arc, 2),
        fall_transition: table(arc, 3),
    }
}

/// Mean of both delay tables, to rank side states.
fn mean_delay(arc: &ArcTable) -> f64 {
    let cells = (arc.transitions.len() * arc.loads.len()) as f64;
    arc.values.iter().flatten().map(|p| p.rise.delay + p.fall.delay).sum::<f64>() / (2.0 * cells)
}

/// Timing groups of one output: a pin and sense with several side states gets one
/// conditioned group each and an unconditioned group holding the slowest; a pin and sense
/// with one side state gets the unconditioned group only.
fn timing_groups(arcs: &[&ArcTable], lvf: &LvfByLabel) -> Vec<Arc> {
    let mut keys: Vec<(&str, &str)> = Vec::new();
    for arc in arcs {
        if !keys.contains(&(arc.pin.as_str(), arc.sense.as_str())) {
            keys.push((arc.pin.as_str(), arc.sense.as_str()));
        }
    }
    let mut groups = Vec::new();
    for (pin, sense) in keys {
        let states: Vec<&&ArcTable> = arcs.iter().filter(|a| a.pin == pin && a.sense == sense).collect();
        if states.len() == 1 {
            groups.push(liberty_arc(states[0], false, lvf));
            continue;
        }
        for state in &states {
            groups.push(liberty_arc(state, true, lvf));
        }
        let slowest = states.iter().max_by(|a, b| mean_delay(a).total_cmp(&mean_delay(b))).expect("states");
        groups.push(liberty_arc(slowest, false, lvf));
    }
    groups
}

fn figures(judged: &Judged) -> Figures {
    Figures {
        average:       judged.average,
        pointwise:     judged.pointwise,
        pointwise_max: judged.pointwise_max,
        ks:            judged.ks,
        average_floor: judged.average_floor,
        ks_floor:      judged.ks_floor,
    }
}

fn ig_arc(fit: &EdgeFit) -> IgArc {
    IgArc {
        cell:             fit.cell.clone(),
        related_pin:      fit.pin.clone(),
        output:           fit.output.clone(),
        when:             fit.when.clone(),
        output_edge:      fit.output_edge.clone(),
        input_transition: fit.transition,
        load:             fit.load,
        nominal_delay:    fit.nominal,
        n:                fit.n as u64,
        non_switching:    fit.non_switching as u64,
        window:           fit.window,
        offset:           fit.offset,
        mu:               fit.mu,
        lambda:           fit.lambda,
        normal_mean:      fit.normal_mean,
        normal_sd:        fit.normal_sd,
        lognormal_mu:     fit.lognormal_mu,
        lognormal_sigma:  fit.lognormal_sigma,
        ig:               figures(&fit.ig),
        normal:           figures(&fit.normal),
        lognormal:        figures(&fit.lognormal),
        solver:           fit.second.as_ref().map(|second| SolverFit {
            n:             second.n as u64,
            non_switching: second.non_switching as u64,
            offset:        second.offset,
            mu:            second.mu,
            lambda:        second.lambda,
            ig:            figures(&second.ig),
            normal:        figures(&second.normal),
            lognormal:     figures(&second.lognormal),
        }),
    }
}

/// The grid points whose IG average deviation from their own samples passes the bound, as
/// a count and the worst; none when every point passes.
pub fn grid_misses(grid: &IgGrid) -> Option<String> {
    let misses: Vec<(f64, usize, usize)> = grid
        .average
        .iter()
        .enumerate()
        .flat_map(|(i, row)| row.iter().enumerate().map(move |(j, &average)| (average, i, j)))
        .filter(|(average, _, _)| !stats::average_passes(*average))
        .collect();
    let averages: Vec<f64> = misses.iter().map(|m| m.0).collect();
    stats::worst_index(&averages).map(|k| {
        let (average, i, j) = misses[k];
        format!(
            "{} of {} points above {}, worst {average:.4} at {:.3e} s, {:.3e} F",
            misses.len(),
            grid.index_1.len() * grid.index_2.len(),
            stats::AVERAGE_DEVIATION_BOUND,
            grid.index_1[i],
            grid.index_2[j]
        )
    })
}

/// The solver's IG at every nominal grid point of one arc and output edge.
fn ig_grid(cell: &str, arc: &ArcTable, stats: &ArcStats, rise: bool) -> Result<IgGrid, String> {
    let points: Vec<Vec<&EdgeStats>> = nominal_points(arc, stats)?
        .into_iter()
        .map(|row| row.into_iter().map(|p| if rise { &p.rise } else { &p.fall }).collect())
        .collect();
    let table = |value: &dyn Fn(&EdgeStats) -> f64| -> Vec<Vec<f64>> {
        points.iter().map(|row| row.iter().map(|e| value(e)).collect()).collect()
    };
    let counts = |value: &dyn Fn(&EdgeStats) -> usize| -> Vec<Vec<u64>> {
        points.iter().map(|row| row.iter().map(|e| value(e) as u64).collect()).collect()
    };
    Ok(IgGrid {
        cell:          cell.to_string(),
        related_pin:   arc.pin.clone(),
        output:        arc.output.clone(),
        when:          arc.when.clone(),
        output_edge:   if rise { "rise" } else { "fall" }.to_string(),
        engine:        "solver".to_string(),
        index_1:       arc.transitions.clone(),
        index_2:       arc.loads.clone(),
        n:             counts(&|e| e.n),
        non_switching: counts(&|e| e.non_switching),
        offset:        table(&|e| e.offset),
        mu:            table(&|e| e.mu),
        lambda:        table(&|e| e.lambda),
        average:       table(&|e| e.average),
        pointwise_max: table(&|e| e.pointwise_max),
        ks:            table(&|e| e.ks),
    })
}

/// The IG file: fits within the bound, the rest listed with their figure, and the solver's
/// grid of every arc in the library; returns the run too.
fn ig_file(
    context: &Context,
    corner: &Corner,
    grid: Vec<IgGrid>,
    pending: &[String],
    unlisted: &mut Vec<String>,
) -> Result<(String, String), String> {
    let fits: Vec<EdgeFit> = load(&context.file("fit", "fits"), "fit")?;
    let mut seeds = Vec::new();
    let mut section = String::new();
    for spec in &context.cells {
        let mc: McCell = load(&context.file("mc", &spec.name), "mc")?;
        seeds = mc.samples.iter().map(|s| s.seed).collect();
        section = mc.section.clone();
    }
    let run = format!("cumdelay flow --corner {} --samples {}", corner.name, seeds.len());

    let mut arcs = Vec::new();
    let mut left_out = Vec::new();
    for fit in &fits {
        // the second fit is the engines' gate; a miss is listed and the fit kept beside it
        let second = fit.second.as_ref().ok_or(format!("{} {} {}: no second fit on the solver's replays", fit.cell, fit.label, fit.output_edge))?;
        if !second.passed {
            let key = second_key(&fit.cell, &fit.label, &fit.output_edge);
            println!("lib {}: second fit misses {key}, average deviation {:.4}", corner.name, second.ig.average);
            if !pending.contains(&key) {
                unlisted.push(key);
            }
        }
        if fit.passed {
            arcs.push(ig_arc(fit));
            continue;
        }
        let key = ig_key(&fit.cell, &fit.label, &fit.output_edge);
        println!("lib {}: IG fit left out {key}, average deviation {:.4}", corner.name, fit.ig.average);
        if !pending.contains(&key) {
            unlisted.push(key);
        }
        left_out.push(LeftOut {
            cell:        fit.cell.clone(),
            related_pin: fit.pin.clone(),
            output:      fit.output.clone(),
            output_edge: fit.output_edge.clone(),
            reason:      format!("IG average CDF deviation above {}", stats::AVERAGE_DEVIATION_BOUND),
            average:     fit.ig.average,
        });
    }
    let ig = IgFile {
        units: Default::default(),
        library: context.library_name(),
        corner: corner.clone(),
        generator: "cumdelay lib".to_string(),
        run: run.clone(),
        engine: "ngspice".to_string(),
        seeds,
        section,
        arcs,
        grid,
        left_out,
    };
    let text = liberty::write_ig_file(&ig).map_err(|e| e.to_string())?;
    Ok((run, text))
}

/// One cell of a library: NLDM tables from `tables`, pin limits from the nominal tables.
fn cell_model(
    spec: &charz::Cell,
    char: &CellChar,
    tables: &[&ArcTable],
    nominal: &[&ArcTable],
    lvf: &LvfByLabel,
) -> Result<Option<Cell>, String> {
    if tables.is_empty() {
        return Ok(None);
    }
    let last_transition = nominal
        .iter()
        .map(|a| *a.transitions.last().expect("an axis holds two values"))
        .fold(f64::INFINITY, f64::min);
    let mut outputs = Vec::new();
    for output in &char.outputs {
        let own: Vec<&ArcTable> = tables.iter().copied().filter(|a| a.output == output.name).collect();
        let limits: Vec<&ArcTable> = nominal.iter().copied().filter(|a| a.output == output.name).collect();
        if own.is_empty() {
            continue;
        }
        outputs.push(OutputPin {
            name:            output.name.clone(),
            function:        output.function.clone(),
            max_capacitance: max_capacitance(&limits, last_transition)?,
            max_transition:  last_transition,
            arcs:            timing_groups(&own, lvf),
        });
    }
    let inputs = spec
        .inputs
        .iter()
        .map(|pin| {
            let cap = char.pincap.get(pin).ok_or(format!("{}: no capacitance for {pin}", spec.name))?;
            Ok(InputPin {
                name:             pin.clone(),
                rise_capacitance: cap.rise,
                fall_capacitance: cap.fall,
                max_transition:   last_transition,
            })
        })
        .collect::<Result<Vec<_>, String>>()?;
    Ok(Some(Cell {
        name:      char.full.clone(),
        area:      char.area,
        footprint: None,
        leakage:   char.leakage.iter().map(|s| Leakage { when: Some(s.when.clone()), power: s.power }).collect(),
        inputs,
        outputs,
    }))
}

/// Writes the nominal library and IG file; OpenSTA's early and late delays are then checked
/// against the IG quantiles, and an arc that misses is written again without LVF and must
/// be pending.
pub fn run(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let pending = read_keys(Path::new("signoff/pending"))?;
    let (path, mut unlisted) = write_nominal(&context, &[])?;
    if context.setup.corner.monte_carlo {
        let check = crate::lvfcheck::check_library(&context, &path, Path::new(crate::lvfcheck::SCRIPT))?;
        crate::context::save(&context.file("lvf", "check"), &check)?;
        let mut missed: Vec<(String, String)> = Vec::new();
        for edge in check.edges.iter().filter(|e| !e.passed) {
            println!(
                "lib {corner}: LVF check misses {} {} {}: OpenSTA early {:e} s, late {:e} s against IG {:e} s, {:e} s",
                edge.cell, edge.label, edge.edge, edge.sta_early, edge.sta_late, edge.ig_early, edge.ig_late
            );
            let arc = (edge.cell.clone(), edge.label.clone());
            if !missed.contains(&arc) {
                missed.push(arc);
            }
        }
        if !missed.is_empty() {
            unlisted = write_nominal(&context, &missed)?.1;
            for (cell, label) in &missed {
                let key = lvf_key(&context.library_name(), cell, label);
                if !pending.contains(&key) && !unlisted.contains(&key) {
                    unlisted.push(key);
                }
            }
        }
    }
    if !unlisted.is_empty() {
        return Err(format!("left out but not on signoff/pending: {}", unlisted.join(", ")));
    }
    Ok(())
}

/// The nominal library and IG file, with LVF for every arc but those in `without_lvf`
/// (cell, label); returns the library's path and the keys left out but not pending.
fn write_nominal(context: &Context, without_lvf: &[(String, String)]) -> Result<(std::path::PathBuf, Vec<String>), String> {
    let setup   = &context.setup;
    let corner  = context.corner_name();
    let build   = &context.build;
    let name    = context.library_name();
    let pending = read_keys(Path::new("signoff/pending"))?;
    let mut unlisted = Vec::new();
    let mut cells = Vec::new();
    let mut grid = Vec::new();

    for spec in &context.cells {
        let char: CellChar = load(&context.file("char", &spec.name), "char")?;

        // arcs whose midpoints miss stay out of the library and must be pending
        let mut kept = Vec::new();
        for arc in &char.arcs {
            if arc.passed() {
                kept.push(arc);
            } else {
                let key = arc_key(&name, &char.cell, &arc.label);
                println!("lib {corner}: left out {key}, worst midpoint {:.2}%", 100.0 * arc.worst.error);
                if !pending.contains(&key) {
                    unlisted.push(key);
                }
            }
        }
        if kept.is_empty() {
            continue;
        }

        // LVF from the solver's grid statistics; an arc whose tables cannot be formed is
        // left out of LVF and must be pending
        let mut lvf = LvfByLabel::new();
        let stats_path = context.file("stats", &spec.name);
        if setup.corner.monte_carlo && !stats_path.exists() {
            // a cell the grid statistics have not reached is written without LVF, and only
            // while it stands pending as a cell not built yet
            let key = cell_key(&spec.name);
            println!("lib {corner}: {} has no grid statistics, so no LVF ({key})", spec.name);
            if !pending.contains(&key) {
                unlisted.push(key);
            }
        } else if setup.corner.monte_carlo {
            let stats: CellStats = load(&stats_path, "stats")?;
            if stats.large.len() != char.arcs.len() {
                return Err(format!("{}: the statistics hold {} large sets for {} arcs", spec.name, stats.large.len(), char.arcs.len()));
            }
            for set in &stats.large {
                for (edge, fit) in [("rise", &set.rise), ("fall", &set.fall)] {
                    if !fit.passed {
                        let key = large_key(&char.cell, &set.label, edge);
                        println!("lib {corner}: IG on {} solver draws misses {key}, average {:.4}", fit.n, fit.own.average);
                        if !pending.contains(&key) {
                            unlisted.push(key);
                        }
                    }
                }
            }
            for arc in &kept {
                let Some(found) = stats.arcs.iter().find(|s| s.label == arc.label) else {
                    return Err(format!("{}: the statistics hold no arc {}", spec.name, arc.label));
                };
                for rise in [true, false] {
                    let edge = ig_grid(&char.full, arc, found, rise)?;
                    if let Some(miss) = grid_misses(&edge) {
                        let key = grid_key(&char.cell, &arc.label, &edge.output_edge);
                        println!("lib {corner}: IG misses at grid points {key}: {miss}");
                        if !pending.contains(&key) {
                            unlisted.push(key);
                        }
                    }
                    grid.push(edge);
                }
                if without_lvf.contains(&(spec.name.clone(), arc.label.clone())) {
                    continue;
                }
                match lvf_tables(arc, found) {
                    Ok(tables) => {
                        lvf.insert(arc.label.clone(), tables);
                    }
                    Err(e) => {
                        let key = lvf_key(&name, &char.cell, &arc.label);
                        println!("lib {corner}: LVF left out {key}: {e}");
                        if !pending.contains(&key) {
                            unlisted.push(key);
                        }
                    }
                }
            }
        }
        if let Some(cell) = cell_model(spec, &char, &kept, &kept, &lvf)? {
            cells.push(cell);
        }
    }

    let corner_model = Corner {
        name:    corner.to_string(),
        vdd:     setup.corner.vdd,
        temp:    setup.corner.temp,
        process: 1.0,
    };
    let (run, ig_text) = if setup.corner.monte_carlo {
        let (run, text) = ig_file(context, &corner_model, grid, &pending, &mut unlisted)?;
        (run, Some(text))
    } else {
        (format!("cumdelay flow --corner {corner}"), None)
    };
    let statistics = match ig_text {
        Some(_) => format!("statistics in {name}.ig.json"),
        None => "no Monte Carlo at this corner".to_string(),
    };
    let library = Library {
        name:    name.clone(),
        corner:  corner_model,
        comment: format!(
            "Generated by cumdelay lib from the run '{run}': ngspice 45, nominal tables from section {}, {statistics}",
            setup.corner.section
        ),
        cells,
    };
    let text = liberty::write_library(&library, &context.header).map_err(|e| e.to_string())?;

    let folder = build.join("lib");
    let lib_path = folder.join(format!("{name}.lib"));
    ngspice::cache::write_atomic(&lib_path, &text).map_err(|e| e.to_string())?;
    println!("lib {corner}: wrote {}", lib_path.display());
    if let Some(ig_text) = ig_text {
        let ig_path = folder.join(format!("{name}.ig.json"));
        ngspice::cache::write_atomic(&ig_path, &ig_text).map_err(|e| e.to_string())?;
        println!("lib {corner}: wrote {}", ig_path.display());
    }
    Ok((lib_path, unlisted))
}

// ---------------------------------------------------------------------------
// Mean library
// ---------------------------------------------------------------------------

pub use charz::montecarlo::seed_list_text;

/// Name of a corner's mean library.
pub fn mean_library_name(context: &Context) -> String {
    format!("{}_mean", context.library_name())
}

/// Writes the mean library: the solver's sample means over one seed list at every point of
/// each arc's mean grid. An arc is left out when a sample at one of its points did not
/// switch (that point has no mean), when its mean grid misses the midpoint rule, or when it
/// is named in `left_out` with the reason given there; every arc left out must be pending.
pub fn write_mean(context: &Context, left_out: &[(String, String, String)]) -> Result<std::path::PathBuf, String> {
    let setup    = &context.setup;
    let corner   = context.corner_name().to_string();
    let name     = mean_library_name(context);
    let pending  = read_keys(Path::new("signoff/pending"))?;
    let mut unlisted = Vec::new();
    let mut cells    = Vec::new();
    let mut seeds: Option<Vec<u64>> = None;

    for spec in &context.cells {
        let char: CellChar = load(&context.file("char", &spec.name), "char")?;
        let stats_path = context.file("stats", &spec.name);
        if !stats_path.exists() {
            // as in the nominal library, only a cell pending as not built may lack them
            let key = cell_key(&spec.name);
            println!("mean {corner}: {} has no grid statistics, so it is left out ({key})", spec.name);
            if !pending.contains(&key) {
                unlisted.push(key);
            }
            continue;
        }
        let stats: CellStats = load(&stats_path, "stats")?;
        match &seeds {
            None => seeds = Some(stats.seeds.clone()),
            Some(list) if *list != stats.seeds => {
                return Err(format!(
                    "{}: statistics over seeds {}, other cells over {}",
                    spec.name,
                    seed_list_text(&stats.seeds),
                    seed_list_text(list)
                ));
            }
            Some(_) => {}
        }

        let nominal: Vec<&ArcTable> = char.arcs.iter().filter(|a| a.passed()).collect();
        let mut kept = Vec::new();
        for arc in &nominal {
            let found = stats
                .arcs
                .iter()
                .find(|s| s.label == arc.label)
                .ok_or(format!("{}: the statistics hold no arc {}", spec.name, arc.label))?;
            let unswitched: usize = found.points.iter().flatten().filter(|p| p.rise.non_switching + p.fall.non_switching > 0).count();
            let named = left_out.iter().find(|(cell, label, _)| *cell == spec.name && *label == arc.label);
            let reason = if unswitched > 0 {
                Some(format!("{unswitched} points where a sample did not switch, so they have no mean"))
            } else if !found.mean.passed() {
                Some(format!("{} midpoints miss the midpoint rule on the mean surface, worst {:.2}%", found.mean.misses.len(), 100.0 * found.mean.worst.error))
            } else {
                named.map(|(_, _, why)| why.clone())
            };
            match reason {
                None => kept.push(&found.mean),
                Some(why) => {
                    let key = mean_key(&name, &spec.name, &arc.label);
                    println!("mean {corner}: left out {key}: {why}");
                    if !pending.contains(&key) {
                        unlisted.push(key);
                    }
                }
            }
        }
        if let Some(cell) = cell_model(spec, &char, &kept, &nominal, &LvfByLabel::new())? {
            cells.push(cell);
        }
    }

    let seeds = seeds.ok_or("no configured cell has grid statistics")?;
    let library = Library {
        name:    name.clone(),
        corner:  Corner { name: corner.clone(), vdd: setup.corner.vdd, temp: setup.corner.temp, process: 1.0 },
        comment: format!(
            "Generated by cumdelay mean from the run 'cumdelay flow --corner {corner} --samples {}': mean NLDM tables, the solver's sample means over seeds {} of section {} at every point, axes refined on the mean surface; pins and capacitances of {}",
            seeds.len(),
            seed_list_text(&seeds),
            setup.corner.mismatch,
            context.library_name()
        ),
        cells,
    };
    let text = liberty::write_library(&library, &context.header).map_err(|e| e.to_string())?;
    let path = context.build.join("lib").join(format!("{name}.lib"));
    ngspice::cache::write_atomic(&path, &text).map_err(|e| e.to_string())?;
    println!("mean {corner}: wrote {}", path.display());
    if !unlisted.is_empty() {
        return Err(format!("left out but not on signoff/pending: {}", unlisted.join(", ")));
    }
    Ok(path)
}

/// The mean library of a corner, from the solver's grid statistics.
pub fn run_mean(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    write_mean(&context, &[]).map(|_| ())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::nominal::Midpoint;
    use charz::transient::{Edge, EdgePair};

    fn table(label: &str, when: &str, delay: f64) -> ArcTable {
        let pair = EdgePair { rise: Edge { delay, slew: 1.0 }, fall: Edge { delay, slew: 1.0 } };
        ArcTable {
            output: "Y".into(),
            pin: "A".into(),
            label: label.into(),
            when: Some(when.into()),
            sdf_cond: Some(format!("B == 1'b{}", (when == "B") as u8)),
            sense: "positive_unate".into(),
            transitions: vec![1.0, 2.0],
            loads: vec![1.0, 2.0],
            values: vec![vec![pair; 2]; 2],
            windows: vec![vec![1.0; 2]; 2],
            rounds: 1,
            midpoints: 1,
            worst: Midpoint { transition: 1.5, load: 1.5, quantity: "cell_rise".into(), table: 1.0, reference: 1.0, error: 0.0 },
            misses: vec![],
        }
    }

    #[test]
    fn unconditioned_group_holds_the_slowest_side_state_in_both_orders() {
        let fast = table("A_B0", "!B", 1.0);
        let slow = table("A_B1", "B", 2.0);
        for arcs in [vec![&fast, &slow], vec![&slow, &fast]] {
            let groups = timing_groups(&arcs, &LvfByLabel::new());
            assert_eq!(groups.len(), 3);
            let open = groups.iter().find(|g| g.when.is_none()).unwrap();
            assert_eq!(open.cell_rise.values[0][0], 2.0);
        }
    }

    #[test]
    fn each_sense_gets_its_own_unconditioned_group() {
        // an XOR input: two positive-unate and two negative-unate side states
        let mut states = Vec::new();
        for (label, when, sense, delay) in [
            ("A_B0C0", "!B&!C", "positive_unate", 1.0),
            ("A_B1C1", "B&C", "positive_unate", 3.0),
            ("A_B0C1", "!B&C", "negative_unate", 4.0),
            ("A_B1C0", "B&!C", "negative_unate", 2.0),
        ] {
            let mut arc = table(label, when, delay);
            arc.sense = sense.into();
            states.push(arc);
        }
        let refs: Vec<&ArcTable> = states.iter().collect();
        let groups = timing_groups(&refs, &LvfByLabel::new());
        assert_eq!(groups.len(), 6);
        for (sense, slowest) in [("positive_unate", 3.0), ("negative_unate", 4.0)] {
            let open: Vec<&Arc> = groups.iter().filter(|g| g.when.is_none() && g.timing_sense == sense).collect();
            assert_eq!(open.len(), 1, "{sense}");
            assert_eq!(open[0].cell_rise.values[0][0], slowest, "{sense}");
            assert!(open[0].sdf_cond.is_none());
        }
        assert!(groups.iter().filter(|g| g.when.is_some()).all(|g| g.sdf_cond.is_some()));
    }

    #[test]
    fn a_single_side_state_needs_no_when() {
        let only = table("A", "B", 1.0);
        let groups = timing_groups(&[&only], &LvfByLabel::new());
        assert_eq!(groups.len(), 1);
        assert!(groups[0].when.is_none());
    }

    // ---------------------------------------------------------------------------
    // LVF sigma against a bisection of the IG CDF
    // ---------------------------------------------------------------------------

    /// The IG quantile at p by bisection of the CDF, independent of stats::ig_quantile.
    fn bisected(p: f64, mu: f64, lambda: f64) -> f64 {
        let (mut low, mut high) = (0.0, 100.0 * mu);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if stats::ig_cdf(middle, mu, lambda) < p {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }

    fn edge(mu: f64, lambda: f64, offset: f64) -> EdgeStats {
        let q = |p: f64| stats::ig_quantile(p, mu, lambda).unwrap() - offset;
        EdgeStats {
            n: 50,
            non_switching: 0,
            mean_delay: Some(mu - offset),
            mean_slew: Some(2.0 * mu),
            offset,
            mu,
            lambda,
            average: 0.02,
            pointwise_max: 0.04,
            ks: 0.08,
            early: q(crate::gridstats::LOW_TAIL),
            late: q(1.0 - crate::gridstats::LOW_TAIL),
            slew_mu: 2.0 * mu,
            slew_lambda: 4.0 * lambda,
            slew_early: stats::ig_quantile(crate::gridstats::LOW_TAIL, 2.0 * mu, 4.0 * lambda).unwrap(),
            slew_late: stats::ig_quantile(1.0 - crate::gridstats::LOW_TAIL, 2.0 * mu, 4.0 * lambda).unwrap(),
        }
    }

    /// A 2 x 2 arc whose four corners all differ, its nominal delays 0.9 of each IG mean, and
    /// a fall edge whose samples straddle zero so that its fit carries an offset.
    fn arc_and_stats() -> (ArcTable, ArcStats) {
        let mut arc = table("A", "B", 1.0);
        let mus = [[1.0e-4, 1.3e-4], [1.7e-4, 2.6e-4]];
        let offset = 2.0e-4;
        let mut points = Vec::new();
        for i in 0..2 {
            let mut row = Vec::new();
            for j in 0..2 {
                let mu = mus[i][j];
                let rise = edge(mu, 1.5 * mu, 0.0);
                let fall = edge(mu + offset, 3.0 * mu, offset);
                arc.values[i][j] = EdgePair {
                    rise: Edge { delay: 0.9 * mu, slew: 1.9 * mu },
                    fall: Edge { delay: 0.9 * mu, slew: 1.9 * mu },
                };
                row.push(PointStats { transition: arc.transitions[i], load: arc.loads[j], window: 1.0, rise, fall });
            }
            points.push(row);
        }
        let stats = ArcStats {
            output:      "Y".into(),
            label:       "A".into(),
            transitions: arc.transitions.clone(),
            loads:       arc.loads.clone(),
            points,
            mean:        arc.clone(),
        };
        (arc, stats)
    }

    #[test]
    fn sigma_puts_nominal_plus_and_minus_three_sigma_on_the_ig_quantiles() {
        let (arc, stats) = arc_and_stats();
        let lvf = lvf_tables(&arc, &stats).unwrap();
        let low = crate::gridstats::LOW_TAIL;
        for i in 0..2 {
            for j in 0..2 {
                let nominal = arc.values[i][j];
                for (k, delay, e) in [(0, nominal.rise.delay, &stats.points[i][j].rise), (1, nominal.fall.delay, &stats.points[i][j].fall)] {
                    let early = bisected(low, e.mu, e.lambda) - e.offset;
                    let late = bisected(1.0 - low, e.mu, e.lambda) - e.offset;
                    let sigma_early = lvf.sigma_early[k].values[i][j];
                    let sigma_late = lvf.sigma_late[k].values[i][j];
                    assert!(((delay - 3.0 * sigma_early) - early).abs() < 1e-9 * e.mu, "early at {i} {j} table {k}");
                    assert!(((delay + 3.0 * sigma_late) - late).abs() < 1e-9 * e.mu, "late at {i} {j} table {k}");
                    assert!((lvf.mean_shift[k].values[i][j] - (e.mu - e.offset - delay)).abs() < 1e-12 * e.mu);

                    // early and late exchanged miss the quantiles, because the IG is skewed
                    assert!(((delay - 3.0 * sigma_late) - early).abs() > 0.05 * e.mu, "exchanged early at {i} {j}");
                    assert!(((delay + 3.0 * sigma_early) - late).abs() > 0.05 * e.mu, "exchanged late at {i} {j}");
                }
            }
        }
    }

    #[test]
    fn a_nominal_value_outside_the_quantiles_has_no_lvf() {
        let (mut arc, stats) = arc_and_stats();
        arc.values[1][0].fall.delay = stats.points[1][0].fall.late * 1.01;
        let error = lvf_tables(&arc, &stats).unwrap_err();
        assert!(error.contains("cell_fall") && error.contains("outside the IG quantiles"), "{error}");
    }

    #[test]
    fn lvf_needs_statistics_at_every_nominal_point() {
        let (arc, mut stats) = arc_and_stats();
        stats.loads[1] *= 1.001;
        let error = lvf_tables(&arc, &stats).unwrap_err();
        assert!(error.contains("no statistics"), "{error}");
    }

    #[test]
    fn grid_misses_count_every_point_past_the_bound_and_name_the_worst() {
        let (arc, stats) = arc_and_stats();
        let mut grid = ig_grid("sky130_fd_sc_hd__inv_2", &arc, &stats, true).unwrap();
        assert_eq!(grid_misses(&grid), None);

        // just past the bound at one corner, further past at another, in both orders
        for (first, second) in [((0, 1), (1, 0)), ((1, 0), (0, 1))] {
            grid.average = vec![vec![0.02; 2]; 2];
            grid.average[first.0][first.1] = 0.0501;
            grid.average[second.0][second.1] = 0.09;
            let text = grid_misses(&grid).unwrap();
            assert!(text.starts_with("2 of 4 points above 0.05, worst 0.0900"), "{text}");
            assert!(text.contains(&format!("{:.3e} s, {:.3e} F", arc.transitions[second.0], arc.loads[second.1])), "{text}");
        }

        grid.average = vec![vec![0.05; 2]; 2];
        assert_eq!(grid_misses(&grid), None, "the bound itself passes");
    }
}
