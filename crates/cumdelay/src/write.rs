// ---------------------------------------------------------------------------
// write.rs : Liberty library and IG file of one corner
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, Context};
use crate::fit::{EdgeFit, FourFits, Judged};
use crate::mc::McPoints;
use crate::pins::{pins_of, Pins};
use crate::pending::{arc_key, grid_key, ig_key, large_key, mean_key, present_key, present_listed, read_keys, second_key};
use charz::nominal::{max_capacitance, ArcTable, QUANTITIES};
use crate::gridstats::{ArcStats, CellStats, EdgeStats, PointFigures, PointStats, QUANTILE};
use liberty::{
    Arc, Cell, Corner, EngineFit, Failures, Family, Figures, GridFigures, IgArc, IgFile, IgGrid, InputPin, Leakage, LeftOut,
    Library, Lognormal, Lvf, Normal, OutputPin, PlainIg, ShiftedIg, Table,
};
use std::path::Path;

fn table(arc: &ArcTable, k: usize) -> Table {
    Table { index_1: arc.transitions.clone(), index_2: arc.loads.clone(), values: arc.grid(k) }
}

/// LVF tables of one arc from the solver's statistics at its grid points: nominal minus and
/// plus QUANTILE sigma are the shifted IG's quantiles at Phi(-3) and Phi(3), and the mean
/// shift is its mean less the nominal value. A sigma cannot be negative, so where the
/// nominal value lies beyond a quantile it is written as zero, provided the nominal value is
/// within the LVF check's relative bound of that quantile; further out is an error naming
/// the point.
pub fn lvf_tables(arc: &ArcTable, stats: &ArcStats) -> Result<Lvf, String> {
    let points = nominal_points(arc, stats)?;
    let grid = |value: &dyn Fn(usize, usize) -> f64| -> Table {
        Table {
            index_1: arc.transitions.clone(),
            index_2: arc.loads.clone(),
            values:  (0..arc.transitions.len()).map(|i| (0..arc.loads.len()).map(|j| value(i, j)).collect()).collect(),
        }
    };
    let bound = crate::lvfcheck::RELATIVE_ERROR_BOUND;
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
                (edge.slew_early, edge.slew_late, edge.slew.mean)
            }
        };
        for i in 0..arc.transitions.len() {
            for j in 0..arc.loads.len() {
                let (low, high, _) = at(i, j);
                let value = nominal[i][j];
                let below = low - value <= bound * low.abs();
                let above = value - high <= bound * high.abs();
                if !(below && above) {
                    return Err(format!(
                        "{} {}: the nominal value {value:e} s at {:e} s, {:e} F lies outside the shifted IG quantiles {low:e} .. {high:e} s by more than {bound} of them",
                        arc.label,
                        QUANTITIES[k],
                        arc.transitions[i],
                        arc.loads[j]
                    ));
                }
            }
        }
        early.push(grid(&|i, j| ((nominal[i][j] - at(i, j).0) / QUANTILE).max(0.0)));
        late.push(grid(&|i, j| ((at(i, j).1 - nominal[i][j]) / QUANTILE).max(0.0)));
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

fn family<P, Q>(fit: &crate::fit::Family<P>, parameters: impl Fn(&P) -> Q) -> Family<Q> {
    match fit {
        crate::fit::Family::Fitted { parameters: p, judged } => Family::Fitted { parameters: parameters(p), figures: figures(judged) },
        crate::fit::Family::NotDefined { reason } => Family::NotDefined { reason: reason.clone() },
    }
}

fn failures(found: &crate::fit::Failures) -> Failures {
    Failures { k: found.k as u64, n: found.n as u64, low: found.low, high: found.high }
}

fn engine_fit(engine: &str, n: usize, switched: usize, slow: usize, found: &crate::fit::Failures, fits: &FourFits) -> EngineFit {
    EngineFit {
        engine:         engine.to_string(),
        judged_against: "ngspice".to_string(),
        n:              n as u64,
        switched:       switched as u64,
        slow:           slow as u64,
        failures:       failures(found),
        shifted_ig:     family(&fits.shifted, |p| ShiftedIg {
            gamma:        p.gamma,
            mu:           p.mu,
            lambda:       p.lambda,
            normal_limit: p.normal_limit,
            mean:         p.mean,
            sd:           p.sd,
        }),
        plain_ig:       family(&fits.plain, |p| PlainIg { mu: p.mu, lambda: p.lambda }),
        lognormal:      family(&fits.lognormal, |p| Lognormal { mu_log: p.mu_log, sigma_log: p.sigma_log }),
        normal:         family(&fits.normal, |p| Normal { mean: p.mean, sd: p.sd }),
    }
}

fn ig_arc(fit: &EdgeFit) -> IgArc {
    let mut fits = vec![engine_fit("ngspice", fit.n, fit.switched, fit.slow, &fit.failures, &fit.fits)];
    if let Some(second) = &fit.second {
        fits.push(engine_fit("solver", second.n, second.switched, second.slow, &second.failures, &second.fits));
    }
    IgArc {
        cell:             fit.cell.clone(),
        related_pin:      fit.pin.clone(),
        output:           fit.output.clone(),
        when:             fit.when.clone(),
        output_edge:      fit.output_edge.clone(),
        input_transition: fit.transition,
        load:             fit.load,
        nominal_delay:    fit.nominal,
        window:           fit.window,
        fits,
    }
}

/// The grid points whose shifted IG average deviation from their own samples misses the
/// bound (a figure that is not a number misses), as a count and the worst; none when every
/// point passes.
pub fn grid_misses(grid: &IgGrid) -> Option<String> {
    let misses: Vec<(f64, usize, usize)> = grid
        .shifted_ig
        .average
        .iter()
        .enumerate()
        .flat_map(|(i, row)| row.iter().enumerate().map(move |(j, average)| (average.unwrap_or(f64::NAN), i, j)))
        .filter(|(average, _, _)| !(average.is_finite() && stats::average_passes(*average)))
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

/// The solver's shifted IG at every nominal grid point of one arc and output edge.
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
    let family = |pick: &dyn Fn(&EdgeStats) -> Option<PointFigures>| -> GridFigures {
        let of = |value: &dyn Fn(&PointFigures) -> f64| -> Vec<Vec<Option<f64>>> {
            points.iter().map(|row| row.iter().map(|e| pick(e).map(|f| value(&f))).collect()).collect()
        };
        GridFigures { average: of(&|f| f.average), pointwise_max: of(&|f| f.pointwise_max), ks: of(&|f| f.ks) }
    };
    Ok(IgGrid {
        cell:         cell.to_string(),
        related_pin:  arc.pin.clone(),
        output:       arc.output.clone(),
        when:         arc.when.clone(),
        output_edge:  if rise { "rise" } else { "fall" }.to_string(),
        engine:       "solver".to_string(),
        index_1:      arc.transitions.clone(),
        index_2:      arc.loads.clone(),
        n:            counts(&|e| e.n),
        slow:         counts(&|e| e.slow),
        failed:       counts(&|e| e.failed),
        gamma:        table(&|e| e.delay.gamma),
        mu:           table(&|e| e.delay.mu),
        lambda:       table(&|e| e.delay.lambda),
        normal_limit: points.iter().map(|row| row.iter().map(|e| e.delay.normal_limit).collect()).collect(),
        mean:         table(&|e| e.delay.mean),
        sd:           table(&|e| e.delay.sd),
        shifted_ig:   family(&|e| e.figures.shifted),
        plain_ig:     family(&|e| e.figures.plain),
        lognormal:    family(&|e| e.figures.lognormal),
        normal:       family(&|e| e.figures.normal),
    })
}

/// The IG file: fits within the bound of the cells in the library, the rest listed with
/// their reason and figure, and the solver's grid of every arc in the library; returns the
/// run too.
fn ig_file(
    context: &Context,
    corner: &Corner,
    grid: Vec<IgGrid>,
    cells_left_out: &[(String, String)],
    pending: &[String],
    unlisted: &mut Vec<String>,
) -> Result<(String, String), String> {
    let fits: Vec<EdgeFit> = load(&context.file("fit", "fits"), "fit")?;
    let mut seeds = Vec::new();
    let mut section = String::new();
    // every cell with Monte Carlo ran the same seeds; a release cell without its reference
    // step has none
    for spec in &context.cells {
        let path = crate::mc::points_file(context, &spec.name);
        if context.config.release_steps.is_some() && !path.exists() {
            continue;
        }
        let mc: McPoints = load(&path, "mc")?;
        if !seeds.is_empty() && mc.seeds != seeds {
            return Err(format!("{}: Monte Carlo over other seeds than the cells before it", spec.name));
        }
        seeds = mc.seeds;
        section = mc.section;
    }
    let run = context.run_command(seeds.len());

    let mut arcs = Vec::new();
    let mut left_out = Vec::new();
    for fit in &fits {
        // the second fit is the engines' gate; a miss is listed and the fit kept beside it
        let second = fit.second.as_ref().ok_or(format!("{} {} {}: no second fit on the solver's replays", fit.cell, fit.label, fit.output_edge))?;
        if !second.passed {
            let key = second_key(&fit.cell, &fit.label, &fit.output_edge);
            println!("lib {}: second fit misses {key}, average deviation {}", corner.name, second.fits.shifted.average_text());
            if !pending.contains(&key) {
                unlisted.push(key);
            }
        }
        let average = fit.fits.shifted.judged().map(|j| j.average);
        let reason = if let Some((_, why)) = cells_left_out.iter().find(|(cell, _)| *cell == fit.cell) {
            format!("the cell is left out of the library: {why}")
        } else if fit.passed {
            arcs.push(ig_arc(fit));
            continue;
        } else {
            let key = ig_key(&fit.cell, &fit.label, &fit.output_edge);
            println!("lib {}: shifted IG fit left out {key}, average deviation {}", corner.name, fit.fits.shifted.average_text());
            if !pending.contains(&key) {
                unlisted.push(key);
            }
            format!("shifted IG average CDF deviation above {}: {}", stats::AVERAGE_DEVIATION_BOUND, fit.fits.shifted.average_text())
        };
        left_out.push(LeftOut {
            cell:        fit.cell.clone(),
            related_pin: fit.pin.clone(),
            output:      fit.output.clone(),
            output_edge: fit.output_edge.clone(),
            reason,
            average,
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

/// One cell of a library: NLDM tables from `tables`, pin limits from the nominal tables, pin
/// capacitances from `pins`.
fn cell_model(
    spec: &charz::Cell,
    char: &CellChar,
    pins: &Pins,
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
            let cap = pins.get(pin).ok_or(format!("{}: no capacitance at the output crossing for {pin}", spec.name))?;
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

// ---------------------------------------------------------------------------
// Cells left out
// ---------------------------------------------------------------------------

/// Every edge of a cell with a failed sample at the corner, in any sample set the project
/// ran (the ngspice samples, the solver's replays of them, the grid statistics and the large
/// set), one line each with k of n and its interval.
pub fn cell_failures(fits: &[EdgeFit], stats: Option<&CellStats>, cell: &str) -> Vec<String> {
    let mut lines = Vec::new();
    for fit in fits.iter().filter(|f| f.cell == cell) {
        let name = format!("{} {}", fit.label, fit.output_edge);
        if fit.failures.k > 0 {
            lines.push(format!("{name}: ngspice {}", fit.failures.text()));
        }
        if let Some(second) = fit.second.as_ref().filter(|s| s.failures.k > 0) {
            lines.push(format!("{name}: solver replay {}", second.failures.text()));
        }
    }
    if let Some(stats) = stats {
        for set in &stats.large {
            for (edge, fit) in [("rise", &set.rise), ("fall", &set.fall)] {
                if fit.failures.k > 0 {
                    lines.push(format!("{} {edge}: solver large set {}", set.label, fit.failures.text()));
                }
            }
        }
        for arc in &stats.arcs {
            for (edge, rise) in [("rise", true), ("fall", false)] {
                let failed = arc.points.iter().flatten().map(|p| if rise { &p.rise } else { &p.fall }).filter(|e| e.failed > 0);
                if let Some(worst) = failed.max_by_key(|e| e.failed) {
                    lines.push(format!("{} {edge}: solver grid, at worst {} of {} at a point", arc.label, worst.failed, worst.n));
                }
            }
        }
    }
    lines
}

/// Keeps a cell left out of a library with its reason, and names its row if none is pending.
fn leave_out(corner: &str, full: &str, cell: &str, reason: String, pending: &[String], left: &mut Vec<(String, String)>, unlisted: &mut Vec<String>) {
    let key = present_key("NAME", full, corner);
    println!("lib {corner}: {cell} left out ({key}): {reason}");
    if !present_listed(pending, full, corner) {
        unlisted.push(key);
    }
    left.push((cell.to_string(), reason));
}

// ---------------------------------------------------------------------------
// Nominal library
// ---------------------------------------------------------------------------

/// Writes the nominal library and IG file; OpenSTA's early and late delays are then checked
/// against the shifted IG's quantiles, and a cell with an arc that misses is left out, as a
/// group without sigma tables would be timed at a sigma of zero, and must be pending.
pub fn run(config: &Path, build: &Path, corner: &str) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    if context.config.release_steps.is_some() {
        return crate::release::assemble_libraries(context);
    }
    run_in(&context)
}

/// As `run`, from the build folder's results of the context's cells.
pub fn run_in(context: &Context) -> Result<(), String> {
    run_leaving(context, &[])
}

/// As `run_in`, without the cells of `leave` (cell, reason).
pub fn run_leaving(context: &Context, leave: &[(String, String)]) -> Result<(), String> {
    let corner = context.corner_name();
    let (path, mut unlisted) = write_nominal(context, leave)?;
    if context.setup.corner.monte_carlo {
        let check = crate::lvfcheck::check_library(context, &path, Path::new(crate::lvfcheck::SCRIPT))?;
        crate::context::save(&context.file("lvf", "check"), &check)?;
        let mut missed: Vec<(String, String)> = Vec::new();
        for edge in check.edges.iter().filter(|e| !e.passed) {
            println!(
                "lib {corner}: LVF check misses {} {} {}: OpenSTA early {:e} s, late {:e} s against the shifted IG's {:e} s, {:e} s",
                edge.cell, edge.label, edge.edge, edge.sta_early, edge.sta_late, edge.ig_early, edge.ig_late
            );
            if !missed.iter().any(|(cell, _)| *cell == edge.cell) {
                missed.push((edge.cell.clone(), format!("OpenSTA's LVF delays of {} {} miss the shifted IG's quantiles", edge.label, edge.edge)));
            }
        }
        if !missed.is_empty() {
            unlisted = write_nominal(context, &[leave, &missed].concat())?.1;
        }
    }
    if !unlisted.is_empty() {
        return Err(format!("left out but not on signoff/pending: {}", unlisted.join(", ")));
    }
    Ok(())
}

/// Where one cell of the nominal library goes: written, with the solver's grid of every arc
/// and the pending keys its misses need, or left out with the reason.
pub enum Placement {
    Written { cell: Cell, grid: Vec<IgGrid>, keys: Vec<String> },
    LeftOut(String),
}

/// One cell of the nominal library. Arcs whose midpoints miss stay out and need their key.
/// With Monte Carlo, the cell is left out where it failed a sample, has no grid statistics,
/// or has an arc whose LVF tables cannot be formed, so that every timing group written
/// carries its sigma tables; grid and large-set misses keep the cell and need their keys.
pub fn place_cell(
    library: &str,
    monte_carlo: bool,
    spec: &charz::Cell,
    char: &CellChar,
    pins: &Pins,
    fits: &[EdgeFit],
    stats: Option<&CellStats>,
) -> Result<Placement, String> {
    let mut keys = Vec::new();
    let mut kept = Vec::new();
    for arc in &char.arcs {
        if arc.passed() {
            kept.push(arc);
        } else {
            println!("lib: left out {}, worst midpoint {:.2}%", arc_key(library, &char.cell, &arc.label), 100.0 * arc.worst.error);
            keys.push(arc_key(library, &char.cell, &arc.label));
        }
    }

    let mut lvf = LvfByLabel::new();
    let mut grid = Vec::new();
    if monte_carlo {
        let failed = cell_failures(fits, stats, &spec.name);
        if !failed.is_empty() {
            return Ok(Placement::LeftOut(format!("failed samples on {} edges: {}", failed.len(), failed.join("; "))));
        }
        let Some(stats) = stats else {
            return Ok(Placement::LeftOut("no grid statistics, so no LVF".to_string()));
        };
        if stats.large.len() != char.arcs.len() {
            return Err(format!("{}: the statistics hold {} large sets for {} arcs", spec.name, stats.large.len(), char.arcs.len()));
        }
        for set in &stats.large {
            for (edge, fit) in [("rise", &set.rise), ("fall", &set.fall)] {
                if !fit.passed {
                    let key = large_key(&char.cell, &set.label, edge);
                    println!("lib: shifted IG on {} solver draws misses {key}, average {}", fit.n, fit.own.shifted.average_text());
                    keys.push(key);
                }
            }
        }
        let mut no_lvf = Vec::new();
        for arc in &kept {
            let Some(found) = stats.arcs.iter().find(|s| s.label == arc.label) else {
                return Err(format!("{}: the statistics hold no arc {}", spec.name, arc.label));
            };
            for rise in [true, false] {
                let edge = ig_grid(&char.full, arc, found, rise)?;
                if let Some(miss) = grid_misses(&edge) {
                    let key = grid_key(&char.cell, &arc.label, &edge.output_edge);
                    println!("lib: shifted IG misses at grid points {key}: {miss}");
                    keys.push(key);
                }
                grid.push(edge);
            }
            match lvf_tables(arc, found) {
                Ok(tables) => {
                    lvf.insert(arc.label.clone(), tables);
                }
                Err(e) => no_lvf.push(e),
            }
        }
        if !no_lvf.is_empty() {
            return Ok(Placement::LeftOut(format!("no LVF tables: {}", no_lvf.join("; "))));
        }
    }
    match cell_model(spec, char, pins, &kept, &kept, &lvf)? {
        Some(cell) => Ok(Placement::Written { cell, grid, keys }),
        None => Ok(Placement::LeftOut("every arc misses the midpoint rule".to_string())),
    }
}

/// The nominal library and IG file without the cells of `leave` (cell, reason); returns the
/// library's path and the keys left out but not pending.
fn write_nominal(context: &Context, leave: &[(String, String)]) -> Result<(std::path::PathBuf, Vec<String>), String> {
    let setup   = &context.setup;
    let corner  = context.corner_name();
    let build   = &context.build;
    let name    = context.library_name();
    let pending = read_keys(Path::new("signoff/pending"))?;
    let fits: Vec<EdgeFit> = if setup.corner.monte_carlo { load(&context.file("fit", "fits"), "fit")? } else { Vec::new() };
    let mut unlisted = Vec::new();
    let mut cells = Vec::new();
    let mut grid = Vec::new();
    let mut left = Vec::new();

    for spec in &context.cells {
        let char: CellChar = load(&context.file("char", &spec.name), "char")?;
        if let Some((_, reason)) = leave.iter().find(|(cell, _)| *cell == spec.name) {
            leave_out(corner, &char.full, &spec.name, reason.clone(), &pending, &mut left, &mut unlisted);
            continue;
        }
        let stats_path = context.file("stats", &spec.name);
        let stats: Option<CellStats> =
            if setup.corner.monte_carlo && stats_path.exists() { Some(load(&stats_path, "stats")?) } else { None };
        let pins = pins_of(context, &spec.name)?;
        match place_cell(&name, setup.corner.monte_carlo, spec, &char, &pins, &fits, stats.as_ref())? {
            Placement::Written { cell, grid: edges, keys } => {
                cells.push(cell);
                grid.extend(edges);
                unlisted.extend(keys.into_iter().filter(|key| !pending.contains(key)));
            }
            Placement::LeftOut(reason) => leave_out(corner, &char.full, &spec.name, reason, &pending, &mut left, &mut unlisted),
        }
    }

    let corner_model = Corner {
        name:    corner.to_string(),
        vdd:     setup.corner.vdd,
        temp:    setup.corner.temp,
        process: 1.0,
    };
    let (run, ig_text) = if setup.corner.monte_carlo {
        let (run, text) = ig_file(context, &corner_model, grid, &left, &pending, &mut unlisted)?;
        (run, Some(text))
    } else {
        (context.flow_command(""), None)
    };
    let statistics = match ig_text {
        Some(_) => format!("statistics in {name}.ig.json"),
        None => "no Monte Carlo at this corner".to_string(),
    };
    let library = Library {
        name:    name.clone(),
        corner:  corner_model,
        comment: format!(
            "Generated by cumdelay lib from the run '{run}': ngspice 45, nominal tables from section {}, input capacitance as the charge each pin draws until its cell's output crosses the delay threshold over the voltage it has moved by then, {statistics}",
            setup.corner.section
        ),
        cells,
    };
    let text = liberty::write_library(&library, &context.header).map_err(|e| e.to_string())?;

    // every delay table of a library with LVF has its sigma, or the library is not written
    let written = liberty::parse_str(&text).map_err(|e| e.to_string())?;
    let missing = liberty::missing_sigma(&written);
    if !missing.is_empty() {
        return Err(format!("{name}: timing groups without sigma tables: {}", missing.join("; ")));
    }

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

/// Writes the mean library: the solver's shifted IG means over one seed list at every point
/// of each arc's mean grid. An arc is left out when a sample at one of its points was slow,
/// when its mean grid misses the midpoint rule, or when it is named in `left_out` with the
/// reason given there; every arc left out must be pending.
pub fn write_mean(context: &Context, left_out: &[(String, String, String)]) -> Result<std::path::PathBuf, String> {
    write_mean_leaving(context, &[], left_out)
}

/// As `write_mean`, without the cells of `leave` (cell, reason) either.
pub fn write_mean_leaving(context: &Context, leave: &[(String, String)], left_out: &[(String, String, String)]) -> Result<std::path::PathBuf, String> {
    let setup    = &context.setup;
    let corner   = context.corner_name().to_string();
    let name     = mean_library_name(context);
    let pending  = read_keys(Path::new("signoff/pending"))?;
    let mut unlisted = Vec::new();
    let mut cells    = Vec::new();
    let mut seeds: Option<Vec<u64>> = None;

    let fits: Vec<EdgeFit> = load(&context.file("fit", "fits"), "fit")?;
    for spec in &context.cells {
        let char: CellChar = load(&context.file("char", &spec.name), "char")?;
        let stats_path = context.file("stats", &spec.name);

        // as in the nominal library: a cell with a failed sample or without grid statistics
        // is left out, and stands pending under signoff's key for a missing cell
        let stats: Option<CellStats> = if stats_path.exists() { Some(load(&stats_path, "stats")?) } else { None };
        let failed = cell_failures(&fits, stats.as_ref(), &spec.name);
        let named = leave.iter().find(|(cell, _)| *cell == spec.name).map(|(_, why)| why.as_str());
        let reason = mean_cell_reason(failed.len(), stats.is_some(), named);
        if let Some(reason) = reason {
            let key = present_key("NAME", &char.full, &corner);
            println!("mean {corner}: {} left out ({key}): {reason}", spec.name);
            if !present_listed(&pending, &char.full, &corner) {
                unlisted.push(key);
            }
            continue;
        }
        let stats = stats.expect("statistics");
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
            let unswitched: usize = found.points.iter().flatten().filter(|p| p.rise.slow + p.fall.slow > 0).count();
            let named = left_out.iter().find(|(cell, label, _)| *cell == spec.name && *label == arc.label);
            let reason = if unswitched > 0 {
                Some(format!("{unswitched} points where a sample was slow, so the mean there rests on the fitted tail"))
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
        if let Some(cell) = cell_model(spec, &char, &pins_of(context, &spec.name)?, &kept, &nominal, &LvfByLabel::new())? {
            cells.push(cell);
        }
    }

    let seeds = seeds.ok_or("no configured cell has grid statistics")?;
    let library = Library {
        name:    name.clone(),
        corner:  Corner { name: corner.clone(), vdd: setup.corner.vdd, temp: setup.corner.temp, process: 1.0 },
        comment: format!(
            "Generated by cumdelay mean from the run '{}': mean NLDM tables, the solver's sample means over seeds {} of section {} at every point, axes refined on the mean surface; pins and capacitances of {}",
            context.run_command(seeds.len()),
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

/// Why a cell is left out of the mean library, from its count of edges with a failed sample,
/// whether it has grid statistics and the reason it was named with; none where it is kept.
pub fn mean_cell_reason(failed: usize, has_statistics: bool, named: Option<&str>) -> Option<String> {
    match (failed, named) {
        (1.., _) => Some(format!("failed samples on {failed} edges")),
        (0, Some(why)) => Some(why.to_string()),
        (0, None) if !has_statistics => Some("no grid statistics".to_string()),
        (0, None) => None,
    }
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

    /// Statistics of a shifted IG of location gamma, its quantiles from stats::ig_quantile.
    fn edge(mu: f64, lambda: f64, gamma: f64) -> EdgeStats {
        let q = |p: f64| gamma + stats::ig_quantile(p, mu, lambda).unwrap();
        let shifted = |gamma: f64, mu: f64, lambda: f64| crate::fit::Shifted {
            gamma,
            mu,
            lambda,
            normal_limit: false,
            mean: gamma + mu,
            sd: (mu * mu * mu / lambda).sqrt(),
        };
        let figures = crate::gridstats::PointFigures { average: 0.02, pointwise_max: 0.04, ks: 0.08 };
        EdgeStats {
            n:          50,
            slow:       0,
            failed:     0,
            mean_delay: Some(gamma + mu),
            mean_slew:  Some(2.0 * mu),
            delay:      shifted(gamma, mu, lambda),
            figures:    crate::gridstats::FamilyFigures { shifted: Some(figures), plain: None, lognormal: None, normal: Some(figures) },
            early:      q(crate::gridstats::LOW_TAIL),
            late:       q(1.0 - crate::gridstats::LOW_TAIL),
            slew:       shifted(0.0, 2.0 * mu, 4.0 * lambda),
            slew_early: stats::ig_quantile(crate::gridstats::LOW_TAIL, 2.0 * mu, 4.0 * lambda).unwrap(),
            slew_late:  stats::ig_quantile(1.0 - crate::gridstats::LOW_TAIL, 2.0 * mu, 4.0 * lambda).unwrap(),
        }
    }

    /// A 2 x 2 arc whose four corners all differ, its nominal delays 0.9 of each IG mean, and
    /// a fall edge whose location lies before the delay origin.
    pub(super) fn arc_and_stats() -> (ArcTable, ArcStats) {
        let mut arc = table("A", "B", 1.0);
        let mus = [[1.0e-4, 1.3e-4], [1.7e-4, 2.6e-4]];
        let offset = 2.0e-4;
        let mut points = Vec::new();
        for i in 0..2 {
            let mut row = Vec::new();
            for j in 0..2 {
                let mu = mus[i][j];
                let rise = edge(mu, 1.5 * mu, 0.0);
                let fall = edge(mu + offset, 3.0 * mu, -offset);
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
                    let d = &e.delay;
                    let early = d.gamma + bisected(low, d.mu, d.lambda);
                    let late = d.gamma + bisected(1.0 - low, d.mu, d.lambda);
                    let sigma_early = lvf.sigma_early[k].values[i][j];
                    let sigma_late = lvf.sigma_late[k].values[i][j];
                    assert!(((delay - 3.0 * sigma_early) - early).abs() < 1e-9 * d.mu, "early at {i} {j} table {k}");
                    assert!(((delay + 3.0 * sigma_late) - late).abs() < 1e-9 * d.mu, "late at {i} {j} table {k}");
                    assert!((lvf.mean_shift[k].values[i][j] - (d.gamma + d.mu - delay)).abs() < 1e-12 * d.mu);

                    // early and late exchanged miss the quantiles, because the IG is skewed
                    assert!(((delay - 3.0 * sigma_late) - early).abs() > 0.05 * d.mu, "exchanged early at {i} {j}");
                    assert!(((delay + 3.0 * sigma_early) - late).abs() > 0.05 * d.mu, "exchanged late at {i} {j}");
                }
            }
        }
    }

    #[test]
    fn a_nominal_value_outside_the_quantiles_has_no_lvf() {
        let (mut arc, stats) = arc_and_stats();
        arc.values[1][0].fall.delay = stats.points[1][0].fall.late * 1.01;
        let error = lvf_tables(&arc, &stats).unwrap_err();
        assert!(error.contains("cell_fall") && error.contains("outside the shifted IG quantiles"), "{error}");
    }

    #[test]
    fn a_nominal_value_just_beyond_a_quantile_gets_a_zero_sigma_and_just_past_the_bound_none() {
        let bound = crate::lvfcheck::RELATIVE_ERROR_BOUND;
        for (slew, early_side) in [(false, true), (false, false), (true, true), (true, false)] {
            let (mut arc, stats) = arc_and_stats();
            let edge = &stats.points[0][1].rise;
            let (low, high) = if slew { (edge.slew_early, edge.slew_late) } else { (edge.early, edge.late) };
            let k = if slew { 2 } else { 0 };
            let set = |arc: &mut ArcTable, value: f64| {
                if slew { arc.values[0][1].rise.slew = value } else { arc.values[0][1].rise.delay = value }
            };

            // inside the bound: the sigma on that side is zero, the other side unchanged
            set(&mut arc, if early_side { low * (1.0 - 0.999 * bound) } else { high * (1.0 + 0.999 * bound) });
            let lvf = lvf_tables(&arc, &stats).unwrap();
            let (zero, other) = if early_side { (&lvf.sigma_early, &lvf.sigma_late) } else { (&lvf.sigma_late, &lvf.sigma_early) };
            assert_eq!(zero[k].values[0][1], 0.0, "slew {slew}, early {early_side}");
            assert!(other[k].values[0][1] > 0.0);

            // just past it: no LVF
            set(&mut arc, if early_side { low * (1.0 - 1.001 * bound) } else { high * (1.0 + 1.001 * bound) });
            assert!(lvf_tables(&arc, &stats).is_err(), "slew {slew}, early {early_side}");
        }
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
            grid.shifted_ig.average = vec![vec![Some(0.02); 2]; 2];
            grid.shifted_ig.average[first.0][first.1] = Some(0.0501);
            grid.shifted_ig.average[second.0][second.1] = Some(0.09);
            let text = grid_misses(&grid).unwrap();
            assert!(text.starts_with("2 of 4 points above 0.05, worst 0.0900"), "{text}");
            assert!(text.contains(&format!("{:.3e} s, {:.3e} F", arc.transitions[second.0], arc.loads[second.1])), "{text}");
        }

        grid.shifted_ig.average = vec![vec![Some(0.05); 2]; 2];
        assert_eq!(grid_misses(&grid), None, "the bound itself passes");

        // a point without a figure, or with one that is not a number, misses
        grid.shifted_ig.average[1][1] = None;
        assert!(grid_misses(&grid).unwrap().starts_with("1 of 4 points"));
        grid.shifted_ig.average[1][1] = Some(f64::NAN);
        assert!(grid_misses(&grid).unwrap().starts_with("1 of 4 points"));
    }
}

// ---------------------------------------------------------------------------
// Cells with failed samples
// ---------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod placement_tests {
    use super::*;
    use crate::fit::{four_fits, EdgeSamples, Failures, LargeFit};
    use crate::gridstats::LargeSet;
    use std::collections::BTreeMap;

    fn root() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    /// inv_2's A at the output crossing, other values than its charge over swing.
    fn pins() -> Pins {
        BTreeMap::from([("A".to_string(), charz::pincap::PinCap { rise: 2.3e-15, fall: 2.2e-15, transition: 5e-6, window: 1e-3 })])
    }

    fn inverter() -> charz::Cell {
        let config = charz::Config::read(&root().join("config/cumdelay.toml")).unwrap();
        let netlist = std::fs::read_to_string(config.netlist().unwrap()).unwrap();
        charz::Cell::new(&config, &charz::config::CellConfig { name: "inv_2".into() }, &netlist).unwrap()
    }

    /// inv_2's one arc on a 2 x 2 grid whose corners all differ, with statistics whose
    /// quantiles straddle every nominal value.
    fn characterised() -> (CellChar, CellStats) {
        let (mut arc, mut arc_stats) = super::tests::arc_and_stats();
        arc.when = None;
        arc.sdf_cond = None;
        arc.sense = "negative_unate".into();
        arc_stats.mean = arc.clone();
        let cap = charz::pincap::PinCap { rise: 2.8e-15, fall: 2.8e-15, transition: 5e-6, window: 1e-3 };
        let char = CellChar {
            cell:    "inv_2".into(),
            full:    "sky130_fd_sc_hd__inv_2".into(),
            area:    3.75,
            outputs: vec![crate::char::OutputChar { name: "Y".into(), function: "!A".into() }],
            pincap:  BTreeMap::from([("A".to_string(), cap)]),
            leakage: vec![
                charz::leakage::LeakageState { when: "A".into(), power: 1.2e-13 },
                charz::leakage::LeakageState { when: "!A".into(), power: 2.1e-13 },
            ],
            arcs:    vec![arc],
        };

        let mut rng = stats::Rng::new(11);
        let delays: Vec<f64> = (0..50).map(|_| rng.ig(1e-4, 2e-4).unwrap()).collect();
        let samples = EdgeSamples { delays: delays.clone(), slews: delays, ..Default::default() };
        let fits = four_fits(&samples, &samples).unwrap();
        let large = LargeFit {
            n:               50,
            slow:            0,
            failures:        Failures::new(0, 50).unwrap(),
            passed:          fits.passed(),
            own:             fits.clone(),
            against_ngspice: fits,
        };
        let stats = CellStats {
            cell:          "inv_2".into(),
            engine:        "solver".into(),
            seeds:         (1..=50).collect(),
            transients:    200,
            seconds:       1.0,
            threads:       1,
            arcs:          vec![arc_stats],
            large:         vec![LargeSet { label: "A".into(), transition: 5e-6, load: 1.1e-14, transients: 100, rise: large.clone(), fall: large }],
            draws_seconds: 0.0,
            large_seconds: 0.0,
        };
        (char, stats)
    }

    /// The reference-point fit of one edge with k failed samples of 50.
    pub(crate) fn edge_fit(edge: &str, failed: usize) -> EdgeFit {
        let mut rng = stats::Rng::new(12);
        let delays: Vec<f64> = (0..50 - failed).map(|_| rng.ig(1e-4, 2e-4).unwrap()).collect();
        let samples = EdgeSamples { delays: delays.clone(), slews: delays, failed, ..Default::default() };
        let fits = four_fits(&samples, &samples).unwrap();
        EdgeFit {
            cell:        "inv_2".into(),
            output:      "Y".into(),
            label:       "A".into(),
            pin:         "A".into(),
            when:        None,
            output_edge: edge.into(),
            transition:  5e-6,
            load:        1.1e-14,
            window:      1e-3,
            nominal:     1e-4,
            typical:     1e-4,
            n:           50,
            switched:    50 - failed,
            slow:        0,
            failures:    Failures::new(failed, 50).unwrap(),
            levels:      vec![0.29; failed],
            sample_mean: 1e-4,
            sample_sd:   7e-5,
            sample_skew: 2.0,
            passed:      fits.passed(),
            fits,
            second:      None,
        }
    }

    fn written(cell: Cell) -> liberty::Group {
        let library = Library {
            name:    "cumdelay__tt_025C_0v30".into(),
            corner:  Corner { name: "tt_025C_0v30".into(), vdd: 0.3, temp: 25.0, process: 1.0 },
            comment: "written by the placement tests".into(),
            cells:   vec![cell],
        };
        let config = charz::Config::read(&root().join("config/cumdelay.toml")).unwrap();
        let header = liberty::read_header(config.liberty().unwrap()).unwrap();
        liberty::parse_str(&liberty::write_library(&library, &header).unwrap()).unwrap()
    }

    #[test]
    fn a_cell_without_failures_is_written_with_every_sigma_table() {
        let (char, stats) = characterised();
        let fits = [edge_fit("rise", 0), edge_fit("fall", 0)];
        let Placement::Written { cell, grid, .. } = place_cell("lib", true, &inverter(), &char, &pins(), &fits, Some(&stats)).unwrap() else {
            panic!("the cell was left out");
        };
        assert_eq!(grid.len(), 2);
        // the pin takes the capacitances at the output crossing, each on its own edge, and not
        // the charge over the swing that the characterisation holds
        let a = &cell.inputs[0];
        assert_eq!((a.rise_capacitance, a.fall_capacitance), (2.3e-15, 2.2e-15));
        let group = written(cell);
        assert!(liberty::carries_lvf(&group));
        assert_eq!(liberty::missing_sigma(&group), Vec::<String>::new());
        let timing = group.groups("cell").next().unwrap().groups("pin").find(|p| p.name() == Some("Y")).unwrap().groups("timing").next().unwrap();
        for table in ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition"] {
            assert_eq!(timing.groups(table).count(), 2, "{table}: one early and one late");
        }
    }

    #[test]
    fn a_cell_with_one_failed_sample_is_left_out_and_names_the_edge() {
        let (char, stats) = characterised();
        for fits in [[edge_fit("rise", 1), edge_fit("fall", 0)], [edge_fit("rise", 0), edge_fit("fall", 1)]] {
            let Placement::LeftOut(reason) = place_cell("lib", true, &inverter(), &char, &pins(), &fits, Some(&stats)).unwrap() else {
                panic!("a cell with a failed sample was written");
            };
            let edge = if fits[0].failures.k == 1 { "A rise" } else { "A fall" };
            assert!(reason.contains(&format!("{edge}: ngspice 1 of 50 (0.05% to 10.6%)")), "{reason}");
        }

        // a failure in the solver's grid statistics leaves it out too
        let (char, mut stats) = characterised();
        stats.arcs[0].points[1][0].fall.failed = 1;
        let fits = [edge_fit("rise", 0), edge_fit("fall", 0)];
        let Placement::LeftOut(reason) = place_cell("lib", true, &inverter(), &char, &pins(), &fits, Some(&stats)).unwrap() else {
            panic!("a cell with a failed grid sample was written");
        };
        assert!(reason.contains("A fall: solver grid"), "{reason}");
    }

    #[test]
    fn the_mean_library_gives_a_cell_left_out_the_reason_it_was_named_with() {
        let why = "the shifted IG of its grid misses 0.05 at 1 of 8 points (A rise, worst 0.0501 at 1.000e-5 s and 1.000e-15 F)";
        assert_eq!(mean_cell_reason(0, false, Some(why)).as_deref(), Some(why));
        assert_eq!(mean_cell_reason(0, false, None).as_deref(), Some("no grid statistics"));
        assert_eq!(mean_cell_reason(2, false, Some(why)).as_deref(), Some("failed samples on 2 edges"));
        assert_eq!(mean_cell_reason(0, true, None), None);
    }

    #[test]
    fn a_cell_without_statistics_or_with_a_nominal_value_past_its_quantiles_is_left_out() {
        let (char, stats) = characterised();
        let fits = [edge_fit("rise", 0), edge_fit("fall", 0)];
        assert!(matches!(place_cell("lib", true, &inverter(), &char, &pins(), &fits, None).unwrap(), Placement::LeftOut(r) if r.contains("no grid statistics")));

        let mut char = char;
        char.arcs[0].values[1][0].fall.delay = stats.arcs[0].points[1][0].fall.late * 1.01;
        assert!(matches!(place_cell("lib", true, &inverter(), &char, &pins(), &fits, Some(&stats)).unwrap(), Placement::LeftOut(r) if r.contains("no LVF tables")));

        // without Monte Carlo the cell is written with NLDM tables only
        let (char, _) = characterised();
        let Placement::Written { cell, .. } = place_cell("lib", false, &inverter(), &char, &pins(), &[], None).unwrap() else {
            panic!("the cell was left out");
        };
        assert!(!liberty::carries_lvf(&written(cell)));
    }

}
