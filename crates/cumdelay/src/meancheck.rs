// ---------------------------------------------------------------------------
// meancheck.rs : the mean library against ngspice off its grid
// ---------------------------------------------------------------------------

use crate::context::{save, Context};
use crate::write::{seed_list_text, write_mean};
use charz::engine::bound_share;
use charz::montecarlo::{run_samples, ArcPoint, EdgeSample, Sample, WINDOW_FACTOR};
use charz::nominal::{quantity, QUANTITIES};
use charz::ArcSpec;
use charz::table::{bilinear, interval};
use charz::transient::{Edge, EdgePair, Stimulus};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

// ---------------------------------------------------------------------------
// Rules
// ---------------------------------------------------------------------------

/// Bound of the library's mean against ngspice's: this share of ngspice's mean or the
/// floor in seconds, whichever is larger.
pub const MEAN_BOUND: f64 = 0.05;
pub const MEAN_FLOOR: f64 = 2e-12;

pub const MIN_POINTS_PER_ARC: usize = 12;

/// A point nearer an axis value than this share of its interval counts as on the grid,
/// because the interpolation there barely differs from the grid value.
pub const ON_GRID_SHARE: f64 = 0.02;

/// A longer seed list is refused as garbled rather than expanded.
pub const MAX_SEEDS: u64 = 100_000;

/// Committed check points of a corner.
pub fn points_path(corner: &str) -> PathBuf {
    PathBuf::from("tests/cases/mean").join(format!("{corner}.toml"))
}

// ---------------------------------------------------------------------------
// Seed list
// ---------------------------------------------------------------------------

/// A seed list as `seed_list_text` writes it: `FIRST-LAST` with FIRST below LAST, or
/// distinct seeds joined by commas.
pub fn parse_seed_list(text: &str) -> Result<Vec<u64>, String> {
    let garbled = |why: &str| format!("seed list '{text}' {why}");
    let number = |word: &str| -> Result<u64, String> {
        if word.is_empty() || !word.bytes().all(|b| b.is_ascii_digit()) {
            return Err(garbled(&format!("holds '{word}', which is not a seed")));
        }
        word.parse::<u64>().map_err(|e| garbled(&e.to_string()))
    };

    let seeds: Vec<u64> = match text.split_once('-') {
        Some((first, last)) => {
            let (first, last) = (number(first)?, number(last)?);
            if first >= last {
                return Err(garbled("is not a rising range"));
            }
            if last - first >= MAX_SEEDS {
                return Err(garbled(&format!("names more than {MAX_SEEDS} seeds")));
            }
            (first..=last).collect()
        }
        None => text.split(',').map(number).collect::<Result<_, _>>()?,
    };

    let mut sorted = seeds.clone();
    sorted.sort_unstable();
    if sorted.windows(2).any(|w| w[0] == w[1]) {
        return Err(garbled("repeats a seed"));
    }
    Ok(seeds)
}

/// Seeds and mismatch section of a mean library, from the `over seeds LIST of section
/// NAME` phrase of its comment.
pub fn comment_seeds(comment: &str) -> Result<(Vec<u64>, String), String> {
    const OPENING: &str = "over seeds ";
    const SECTION: &str = " of section ";
    if comment.matches(OPENING).count() != 1 {
        return Err(format!("the mean library's comment must say '{OPENING}LIST{SECTION}NAME' once: '{comment}'"));
    }
    let rest = &comment[comment.find(OPENING).expect("found") + OPENING.len()..];
    let (list, rest) = rest
        .split_once(SECTION)
        .ok_or(format!("the mean library's comment names no section after its seeds: '{comment}'"))?;
    let section: String = rest.chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
    if section.is_empty() {
        return Err(format!("the mean library's comment names no section after its seeds: '{comment}'"));
    }
    let seeds = parse_seed_list(list).map_err(|e| format!("the mean library's comment: {e}"))?;
    Ok((seeds, section))
}

/// The check's seeds: the library's own list, or 1 to `samples`, which must equal it.
pub fn check_seed_list(library: &[u64], samples: Option<u64>) -> Result<Vec<u64>, String> {
    let Some(samples) = samples else {
        return Ok(library.to_vec());
    };
    if samples == 0 {
        return Err("--samples 0 names no seed".to_string());
    }
    let wanted: Vec<u64> = (1..=samples).collect();
    if wanted != library {
        return Err(format!(
            "--samples {samples} asks for seeds {}, but the mean library holds means over seeds {}; \
             the check must run the library's own seeds",
            seed_list_text(&wanted),
            seed_list_text(library)
        ));
    }
    Ok(wanted)
}

// ---------------------------------------------------------------------------
// Check points
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct PointFile {
    corner: String,
    arc:    Vec<RawArc>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawArc {
    cell:   String,
    label:  String,
    points: Vec<Vec<f64>>,
}

/// Check points of one arc, each (transition in s, load in F).
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct CheckArc {
    pub cell:   String,
    pub label:  String,
    pub points: Vec<[f64; 2]>,
}

/// Axes of one arc of the mean library, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcAxes {
    pub cell:        String,
    pub label:       String,
    pub transitions: Vec<f64>,
    pub loads:       Vec<f64>,
}

/// Parses a check-point file of `corner`.
pub fn parse_points(text: &str, corner: &str) -> Result<Vec<CheckArc>, String> {
    let file: PointFile = toml::from_str(text).map_err(|e| e.to_string())?;
    if file.corner != corner {
        return Err(format!("the points are for corner {}, not {corner}", file.corner));
    }
    let mut arcs = Vec::new();
    for raw in file.arc {
        let mut points = Vec::new();
        for point in &raw.points {
            match point[..] {
                [t, c] => points.push([t, c]),
                _ => return Err(format!("{} {}: the point {point:?} is not a transition and a load", raw.cell, raw.label)),
            }
        }
        arcs.push(CheckArc { cell: raw.cell, label: raw.label, points });
    }
    Ok(arcs)
}

pub fn read_points(path: &Path, corner: &str) -> Result<Vec<CheckArc>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse_points(&text, corner).map_err(|e| format!("{}: {e}", path.display()))
}

/// Interval of `axis` holding `x`; a value outside the axis or on the grid is refused.
pub fn place(axis: &[f64], x: f64, what: &str) -> Result<usize, String> {
    let i = interval(axis, x).map_err(|e| format!("{what} {e}"))?;
    let u = (x - axis[i]) / (axis[i + 1] - axis[i]);
    if u < ON_GRID_SHARE || u > 1.0 - ON_GRID_SHARE {
        return Err(format!(
            "{what} {x:e} lies on the grid: within {ON_GRID_SHARE} of its interval {:e} to {:e} from an axis value",
            axis[i],
            axis[i + 1]
        ));
    }
    Ok(i)
}

/// Every configured arc exactly once, each with MIN_POINTS_PER_ARC points or more, every
/// point off the grid in both axes, and a point in the last interval of each axis.
pub fn check_points(arcs: &[CheckArc], axes: &[ArcAxes]) -> Result<(), String> {
    check_points_of(arcs, axes, MIN_POINTS_PER_ARC)
}

/// As `check_points`, with at least `least` points per arc.
pub fn check_points_of(arcs: &[CheckArc], axes: &[ArcAxes], least: usize) -> Result<(), String> {
    for arc in arcs {
        if !axes.iter().any(|a| a.cell == arc.cell && a.label == arc.label) {
            return Err(format!("{} {}: not an arc of a configured cell", arc.cell, arc.label));
        }
        if arcs.iter().filter(|a| a.cell == arc.cell && a.label == arc.label).count() > 1 {
            return Err(format!("{} {}: listed more than once", arc.cell, arc.label));
        }
    }
    for axis in axes {
        let name = format!("{} {}", axis.cell, axis.label);
        let arc = arcs
            .iter()
            .find(|a| a.cell == axis.cell && a.label == axis.label)
            .ok_or(format!("{name}: no check points"))?;
        if arc.points.len() < least {
            return Err(format!("{name}: {} check points, fewer than {least}", arc.points.len()));
        }

        let (mut last_transition, mut last_load) = (false, false);
        for &[t, c] in &arc.points {
            let i = place(&axis.transitions, t, &format!("{name}: transition"))?;
            let j = place(&axis.loads, c, &format!("{name}: load"))?;
            last_transition |= i == axis.transitions.len() - 2;
            last_load |= j == axis.loads.len() - 2;
        }
        if !last_transition {
            return Err(format!("{name}: no point in the last transition interval"));
        }
        if !last_load {
            return Err(format!("{name}: no point in the last load interval"));
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Bound and worst pick
// ---------------------------------------------------------------------------

/// Difference of the library's mean from ngspice's as a share of the bound; above 1 misses.
pub fn mean_share(library: f64, ngspice: f64) -> f64 {
    bound_share(library, ngspice, MEAN_BOUND, MEAN_FLOOR)
}

/// Index of the worst share; NaN is worst.
pub fn worst(shares: &[f64]) -> Option<usize> {
    stats::worst_index(shares)
}

// ---------------------------------------------------------------------------
// Mean library
// ---------------------------------------------------------------------------

/// The written mean library, in seconds and farads, with its seeds and section.
pub struct MeanLibrary {
    pub path:    PathBuf,
    pub model:   liberty::Library,
    pub seeds:   Vec<u64>,
    pub section: String,
}

pub fn read_mean_library(path: &Path) -> Result<MeanLibrary, String> {
    let group = liberty::read_file(path).map_err(|e| e.to_string())?;
    let model = liberty::library_from_group(&group).map_err(|e| format!("{}: {e}", path.display()))?;
    let (seeds, section) = comment_seeds(&model.comment).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(MeanLibrary { path: path.to_path_buf(), model, seeds, section })
}

/// The timing group of one arc: its side state's own group when the library holds one,
/// else the only group of its pin and sense.
fn library_arc<'l>(library: &'l liberty::Library, full: &str, arc: &ArcSpec) -> Result<&'l liberty::Arc, String> {
    let cell = library.cells.iter().find(|c| c.name == full).ok_or(format!("no cell {full}"))?;
    let output = cell.outputs.iter().find(|o| o.name == arc.output).ok_or(format!("{full} has no output {}", arc.output))?;
    let (sense, when) = (arc.sense.liberty(), arc.when());
    let groups: Vec<&liberty::Arc> =
        output.arcs.iter().filter(|g| g.related_pin == arc.pin && g.timing_sense == sense).collect();
    if let Some(own) = groups.iter().find(|g| g.when.is_some() && g.when == when) {
        return Ok(own);
    }
    match groups.as_slice() {
        [only] if only.when.is_none() => Ok(only),
        _ => Err(format!("{full}: no timing group of arc {} from {} ({sense}) in the mean library", arc.label(), arc.pin)),
    }
}

/// The four tables of a timing group in the order of QUANTITIES.
fn tables(arc: &liberty::Arc) -> [&liberty::Table; 4] {
    [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition]
}

/// Axes of every configured arc in the mean library; the four tables must share them.
pub fn library_axes(context: &Context, library: &liberty::Library) -> Result<Vec<ArcAxes>, String> {
    let mut axes = Vec::new();
    for cell in &context.cells {
        for spec in &cell.arcs {
            let label = spec.label();
            let group = library_arc(library, &cell.full, spec)?;
            let [first, rest @ ..] = tables(group);
            if rest.iter().any(|t| t.index_1 != first.index_1 || t.index_2 != first.index_2) {
                return Err(format!("{} {label}: the mean library's four tables differ in their axes", cell.name));
            }
            axes.push(ArcAxes {
                cell: cell.name.clone(),
                label,
                transitions: first.index_1.clone(),
                loads: first.index_2.clone(),
            });
        }
    }
    Ok(axes)
}

// ---------------------------------------------------------------------------
// Simulation and comparison
// ---------------------------------------------------------------------------

/// One quantity at one point.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct QuantityCheck {
    pub quantity: String,
    pub library:  f64,
    pub ngspice:  f64,
    pub share:    f64,
}

/// One check point with the widest window a sample needed; `quantities` is empty when a
/// sample did not switch there.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PointCheck {
    pub transition:    f64,
    pub load:          f64,
    pub window:        f64,
    pub samples:       usize,
    pub not_switched:  usize,
    pub quantities:    Vec<QuantityCheck>,
}

/// Every check point of one arc.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ArcCheck {
    pub cell:   String,
    pub label:  String,
    pub passed: bool,
    pub points: Vec<PointCheck>,
}

impl ArcCheck {
    pub fn without_mean(&self) -> usize {
        self.points.iter().filter(|p| p.quantities.is_empty()).count()
    }

    /// The worst quantity over every point that has a mean.
    pub fn worst(&self) -> Option<(&PointCheck, &QuantityCheck)> {
        let all: Vec<(&PointCheck, &QuantityCheck)> =
            self.points.iter().flat_map(|p| p.quantities.iter().map(move |q| (p, q))).collect();
        let shares: Vec<f64> = all.iter().map(|(_, q)| q.share).collect();
        worst(&shares).map(|k| all[k])
    }

    fn judge(&mut self) {
        self.passed = self.without_mean() == 0 && self.worst().is_some_and(|(_, q)| q.share <= 1.0);
    }

    /// What missed, with its figure.
    pub fn miss(&self) -> String {
        let mut parts = Vec::new();
        let missing = self.without_mean();
        if missing > 0 {
            parts.push(format!(
                "{missing} of {} check points have no mean, because a sample did not switch after the window doublings",
                self.points.len()
            ));
        }
        if let Some((point, q)) = self.worst() {
            if !(q.share <= 1.0) {
                parts.push(format!(
                    "worst {:.3} of the bound of {}% or {} ps, {} at {:.4e} s {:.4e} F: library {:.4e} s, ngspice mean {:.4e} s",
                    q.share,
                    100.0 * MEAN_BOUND,
                    MEAN_FLOOR * 1e12,
                    q.quantity,
                    point.transition,
                    point.load,
                    q.library,
                    q.ngspice
                ));
            }
        }
        if self.points.is_empty() {
            parts.push("no check point".to_string());
        }
        parts.join("; ")
    }
}

/// Mean of both edges over every sample of arc point `k`, or the count of samples that
/// did not switch.
fn sample_mean(samples: &[Sample], k: usize) -> Result<EdgePair, usize> {
    let mut sum = [0.0; 4];
    let mut missing = 0;
    for sample in samples {
        match (sample.arcs[k].rise, sample.arcs[k].fall) {
            (EdgeSample::Switched(rise), EdgeSample::Switched(fall)) => {
                for (total, value) in sum.iter_mut().zip([rise.delay, fall.delay, rise.slew, fall.slew]) {
                    *total += value;
                }
            }
            _ => missing += 1,
        }
    }
    if missing > 0 || samples.is_empty() {
        return Err(missing);
    }
    let n = samples.len() as f64;
    Ok(EdgePair {
        rise: Edge { delay: sum[0] / n, slew: sum[2] / n },
        fall: Edge { delay: sum[1] / n, slew: sum[3] / n },
    })
}

/// ngspice's sample means at one check point, with the widest window a sample needed;
/// none where a sample did not switch, with their count.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct MeasuredPoint {
    pub transition:   f64,
    pub load:         f64,
    pub window:       f64,
    pub samples:      usize,
    pub not_switched: usize,
    pub mean:         Option<EdgePair>,
}

/// The measured points of one arc.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct MeasuredArc {
    pub cell:   String,
    pub label:  String,
    pub points: Vec<MeasuredPoint>,
}

/// Runs ngspice at every point of `arcs` for every seed and takes the sample means.
pub fn sample_means(context: &Context, arcs: &[CheckArc], seeds: &[u64]) -> Result<Vec<MeasuredArc>, String> {
    let setup = &context.setup;

    // windows and arc points, cell by cell
    let mut cells = Vec::new();
    for cell in &context.cells {
        let own: Vec<&CheckArc> = arcs.iter().filter(|a| a.cell == cell.name).collect();
        if own.is_empty() {
            continue;
        }
        let mut plans = Vec::new();
        let mut points = Vec::new();
        for check in own {
            let name = format!("{} {}", cell.name, check.label);
            let spec = cell.arcs.iter().find(|a| a.label() == check.label).ok_or(format!("{name}: not an arc of the cell"))?;
            let mut windows = Vec::new();
            for &[t, c] in &check.points {
                // the corner's first window at the point, widened as the reference-point
                // Monte Carlo widens it; a sample that has not switched doubles it
                let first = setup.corner.window(c, setup.ramp(t));
                let stimulus = Stimulus::new(setup, t, c, first).widened(WINDOW_FACTOR);
                windows.push(stimulus.window);
                points.push(ArcPoint { arc: spec.clone(), stimulus });
            }
            plans.push((check.clone(), windows));
        }
        cells.push((cell, plans, points));
    }

    let sampled: Vec<Result<Vec<Sample>, String>> =
        cells.par_iter().map(|(cell, _, points)| run_samples(setup, cell, points, seeds)).collect();

    let mut measured = Vec::new();
    for ((_, plans, _), samples) in cells.into_iter().zip(sampled) {
        let samples = samples?;
        let mut k = 0;
        for (check, windows) in plans {
            let mut points = Vec::new();
            for (&[t, c], &first) in check.points.iter().zip(&windows) {
                let window = samples.iter().map(|s| s.arcs[k].window).fold(first, f64::max);
                let (mean, not_switched) = match sample_mean(&samples, k) {
                    Ok(mean) => (Some(mean), 0),
                    Err(missing) => (None, missing),
                };
                points.push(MeasuredPoint { transition: t, load: c, window, samples: samples.len(), not_switched, mean });
                k += 1;
            }
            measured.push(MeasuredArc { cell: check.cell, label: check.label, points });
        }
    }
    Ok(measured)
}

/// The library's interpolated tables against ngspice's means at every measured point.
pub fn compare(context: &Context, library: &liberty::Library, measured: &[MeasuredArc]) -> Result<Vec<ArcCheck>, String> {
    let mut checks = Vec::new();
    for arc in measured {
        let cell = context.cells.iter().find(|c| c.name == arc.cell).ok_or(format!("{}: not a configured cell", arc.cell))?;
        let spec = cell.arcs.iter().find(|a| a.label() == arc.label).ok_or(format!("{} {}: not an arc of the cell", arc.cell, arc.label))?;
        let group = library_arc(library, &cell.full, spec)?;
        let mut points = Vec::new();
        for m in &arc.points {
            let mut point = PointCheck {
                transition:   m.transition,
                load:         m.load,
                window:       m.window,
                samples:      m.samples,
                not_switched: m.not_switched,
                quantities:   Vec::new(),
            };
            if let Some(mean) = &m.mean {
                for (q, table) in tables(group).into_iter().enumerate() {
                    let interpolated = bilinear(&table.index_1, &table.index_2, &table.values, m.transition, m.load)
                        .map_err(|e| format!("{} {} {}: {e}", arc.cell, arc.label, QUANTITIES[q]))?;
                    let ngspice = quantity(mean, q);
                    point.quantities.push(QuantityCheck {
                        quantity: QUANTITIES[q].to_string(),
                        library:  interpolated,
                        ngspice,
                        share:    mean_share(interpolated, ngspice),
                    });
                }
            }
            points.push(point);
        }
        let mut check = ArcCheck { cell: arc.cell.clone(), label: arc.label.clone(), passed: false, points };
        check.judge();
        checks.push(check);
    }
    Ok(checks)
}

/// Runs ngspice at every point of `arcs` for every seed and compares the sample means with
/// the library's interpolated tables.
pub fn measure(context: &Context, library: &liberty::Library, arcs: &[CheckArc], seeds: &[u64]) -> Result<Vec<ArcCheck>, String> {
    // every arc's timing group is found before any simulation
    for arc in arcs {
        if let Some(cell) = context.cells.iter().find(|c| c.name == arc.cell) {
            if let Some(spec) = cell.arcs.iter().find(|a| a.label() == arc.label) {
                library_arc(library, &cell.full, spec)?;
            }
        }
    }
    compare(context, library, &sample_means(context, arcs, seeds)?)
}

// ---------------------------------------------------------------------------
// Output
// ---------------------------------------------------------------------------

#[derive(Serialize)]
struct CheckFile<'a> {
    corner:  &'a str,
    library: String,
    section: &'a str,
    seeds:   &'a [u64],
    bound:   f64,
    floor:   f64,
    arcs:    &'a [ArcCheck],
}

fn line(corner: &str, arc: &ArcCheck) -> String {
    let head = format!("mean check {corner} {} {}: {} points", arc.cell, arc.label, arc.points.len());
    let worst = match arc.worst() {
        Some((p, q)) => format!(
            ", worst {:.3} of the bound, {} at {:.4e} s {:.4e} F (library {:.4e} s, ngspice mean {:.4e} s)",
            q.share, q.quantity, p.transition, p.load, q.library, q.ngspice
        ),
        None => ", no point has a mean".to_string(),
    };
    let missing = match arc.without_mean() {
        0 => String::new(),
        n => format!(", {n} points without a mean"),
    };
    format!("{head}{worst}{missing}, {}", if arc.passed { "pass" } else { "MISS" })
}

fn report(corner: &str, library: &MeanLibrary, arcs: &[ArcCheck]) -> String {
    let mut text = String::new();
    let name = library.path.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let _ = writeln!(text, "## Mean library against ngspice, {corner}\n");
    let _ = writeln!(
        text,
        "The interpolated tables of {name} were compared with ngspice's sample means over seeds {} of section {} \
         at the committed check points, which lie off the library's grid in both axes. \
         A point passes when the library's mean lies within {}% of ngspice's mean or {} ps, whichever is larger. \
         The table below gives the worst quantity of each arc.\n",
        seed_list_text(&library.seeds),
        library.section,
        100.0 * MEAN_BOUND,
        MEAN_FLOOR * 1e12
    );
    let _ = writeln!(
        text,
        "| Arc | Points | Worst quantity | Point (us, fF) | Library mean (us) | ngspice mean (us) | Error (%) | Share of bound | Result |"
    );
    let _ = writeln!(text, "|---|---:|---|---|---:|---:|---:|---:|---|");
    for arc in arcs {
        let result = match (arc.passed, arc.without_mean()) {
            (true, _) => "pass".to_string(),
            (false, 0) => "miss".to_string(),
            (false, n) => format!("miss, {n} points without a mean"),
        };
        let columns = match arc.worst() {
            Some((p, q)) => format!(
                "{} | {:.2}, {:.2} | {:.4} | {:.4} | {:+.2} | {:.3}",
                q.quantity,
                p.transition * 1e6,
                p.load * 1e15,
                q.library * 1e6,
                q.ngspice * 1e6,
                100.0 * (q.library - q.ngspice) / q.ngspice.abs(),
                q.share
            ),
            None => "none | | | | | ".to_string(),
        };
        let _ = writeln!(text, "| {} {} | {} | {columns} | {result} |", arc.cell, arc.label, arc.points.len());
    }
    text
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

pub fn run(config: &Path, build: &Path, corner: &str, samples: Option<u64>, report_path: Option<&Path>) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let started = Instant::now();

    // the library written afresh from the statistics, read back as tools read it; then
    // seeds and points, all before any simulation
    let path = write_mean(&context, &[])?;
    let library = read_mean_library(&path)?;
    if library.section != context.setup.corner.mismatch {
        return Err(format!(
            "{}: means over section {}, but corner {corner} draws mismatch from section {}",
            path.display(),
            library.section,
            context.setup.corner.mismatch
        ));
    }
    let seeds = check_seed_list(&library.seeds, samples)?;
    let points_file = points_path(corner);
    let arcs = read_points(&points_file, corner)?;
    let axes = library_axes(&context, &library.model).map_err(|e| format!("{}: {e}", path.display()))?;
    check_points(&arcs, &axes).map_err(|e| format!("{}: {e}", points_file.display()))?;
    println!(
        "mean check {corner}: {} points of {} arcs, seeds {} of section {}, against {}",
        arcs.iter().map(|a| a.points.len()).sum::<usize>(),
        arcs.len(),
        seed_list_text(&seeds),
        library.section,
        path.display()
    );

    let checks = measure(&context, &library.model, &arcs, &seeds)?;
    let seconds = started.elapsed().as_secs_f64();
    for arc in &checks {
        println!("{}", line(corner, arc));
    }
    println!("mean check {corner}: done in {seconds:.0} s");

    let record = CheckFile {
        corner,
        library: path.display().to_string(),
        section: &library.section,
        seeds:   &seeds,
        bound:   MEAN_BOUND,
        floor:   MEAN_FLOOR,
        arcs:    &checks,
    };
    let json = context.file("meancheck", "check");
    save(&json, &record)?;
    println!("mean check {corner}: wrote {}", json.display());
    if let Some(out) = report_path {
        ngspice::cache::write_atomic(out, &report(corner, &library, &checks)).map_err(|e| e.to_string())?;
        println!("mean check {corner}: wrote {}", out.display());
    }

    // missed arcs leave the mean library, which then needs them pending
    let missed: Vec<&ArcCheck> = checks.iter().filter(|a| !a.passed).collect();
    if missed.is_empty() {
        return Ok(());
    }
    let left_out: Vec<(String, String, String)> = missed
        .iter()
        .map(|a| (a.cell.clone(), a.label.clone(), format!("the mean check against ngspice missed: {}", a.miss())))
        .collect();
    let rewritten = match write_mean(&context, &left_out) {
        Ok(written) => format!("{} rewritten without them", written.display()),
        Err(e) => format!("rewriting the mean library without them failed: {e}"),
    };
    let names: Vec<String> = missed.iter().map(|a| format!("{} {}: {}", a.cell, a.label, a.miss())).collect();
    Err(format!("the mean check missed {} of {} arcs ({rewritten}): {}", missed.len(), checks.len(), names.join(" | ")))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn seed_lists_parse_in_both_written_forms() {
        assert_eq!(parse_seed_list("1-50").unwrap(), (1..=50).collect::<Vec<u64>>());
        assert_eq!(parse_seed_list("3,9,4").unwrap(), [3, 9, 4]);
        assert_eq!(parse_seed_list("7").unwrap(), [7]);
        for list in [(1..=50).collect::<Vec<u64>>(), vec![2, 5, 11], vec![8]] {
            assert_eq!(parse_seed_list(&seed_list_text(&list)).unwrap(), list);
        }
    }

    #[test]
    fn garbled_seed_lists_fail() {
        for text in ["", "1-", "-5", "5-3", "4-4", "1-50-60", "1,,2", "1, 2", "a", "1-x", "2,2", "1-3,5", "+4", "0-999999999"] {
            assert!(parse_seed_list(text).is_err(), "{text}");
        }
    }

    #[test]
    fn seeds_come_from_the_comment() {
        let comment = "Generated by cumdelay mean from the run 'cumdelay flow --corner c --samples 50': mean NLDM \
                       tables, the solver's sample means over seeds 1-50 of section tt_mm at every point";
        let (seeds, section) = comment_seeds(comment).unwrap();
        assert_eq!(seeds.len(), 50);
        assert_eq!(section, "tt_mm");
        assert!(comment_seeds("means over seeds 1-x of section tt_mm").is_err());
        assert!(comment_seeds("means over seeds 1-50").is_err());
        assert!(comment_seeds("means of seeds 1-50 of section tt_mm").is_err());
    }

    #[test]
    fn a_seed_list_other_than_the_library_s_is_refused_naming_both() {
        let library: Vec<u64> = (1..=50).collect();
        assert_eq!(check_seed_list(&library, None).unwrap(), library);
        assert_eq!(check_seed_list(&library, Some(50)).unwrap(), library);
        let error = check_seed_list(&library, Some(20)).unwrap_err();
        assert!(error.contains("seeds 1-20") && error.contains("seeds 1-50"), "{error}");
        let error = check_seed_list(&[1, 3, 5], Some(3)).unwrap_err();
        assert!(error.contains("seeds 1-3") && error.contains("seeds 1,3,5"), "{error}");
        assert!(check_seed_list(&library, Some(0)).is_err());
    }

    // ---- check points ----

    fn axes() -> Vec<ArcAxes> {
        vec![ArcAxes {
            cell:        "inv_2".into(),
            label:       "A".into(),
            transitions: vec![1e-6, 5e-6, 15e-6, 40e-6],
            loads:       vec![0.5e-15, 2e-15, 7e-15],
        }]
    }

    /// Twelve points off the grid, the last two in the last intervals.
    fn good() -> Vec<CheckArc> {
        let mut points: Vec<[f64; 2]> = (0..10).map(|k| [1.37e-6 + 1.1e-6 * k as f64, 0.83e-15 + 0.1e-15 * k as f64]).collect();
        points.push([37.1e-6, 1.23e-15]);
        points.push([2.3e-6, 6.83e-15]);
        vec![CheckArc { cell: "inv_2".into(), label: "A".into(), points }]
    }

    #[test]
    fn good_points_pass() {
        check_points(&good(), &axes()).unwrap();
    }

    #[test]
    fn each_point_rule_refuses() {
        let cases: Vec<(&str, Box<dyn Fn(&mut Vec<CheckArc>)>)> = vec![
            ("fewer than 12", Box::new(|a| {
                a[0].points.remove(0);
            })),
            ("on the grid", Box::new(|a| a[0].points[3][0] = 15e-6)),
            ("on the grid", Box::new(|a| a[0].points[3][1] = 2e-15)),
            ("on the grid", Box::new(|a| a[0].points[3][1] = 2.001e-15)),
            ("outside", Box::new(|a| a[0].points[3][0] = 41e-6)),
            ("outside", Box::new(|a| a[0].points[3][1] = 0.4e-15)),
            ("outside", Box::new(|a| a[0].points[3][1] = f64::NAN)),
            ("last transition interval", Box::new(|a| a[0].points[10][0] = 12.3e-6)),
            ("last load interval", Box::new(|a| a[0].points[11][1] = 1.23e-15)),
            ("not an arc", Box::new(|a| a[0].label = "B".into())),
            ("more than once", Box::new(|a| {
                let copy = a[0].clone();
                a.push(copy);
            })),
        ];
        for (expected, change) in cases {
            let mut arcs = good();
            change(&mut arcs);
            let error = check_points(&arcs, &axes()).unwrap_err();
            assert!(error.contains(expected), "{expected}: {error}");
        }
        assert!(check_points(&[], &axes()).unwrap_err().contains("no check points"));
    }

    #[test]
    fn garbled_point_files_are_refused() {
        let good = "corner = \"c\"\n[[arc]]\ncell = \"inv_2\"\nlabel = \"A\"\npoints = [[3.7e-6, 1.23e-14]]\n";
        assert_eq!(parse_points(good, "c").unwrap()[0].points, [[3.7e-6, 1.23e-14]]);
        for text in [
            good.replace("[[3.7e-6, 1.23e-14]]", "[[3.7e-6]]"),
            good.replace("[[3.7e-6, 1.23e-14]]", "[[3.7e-6, 1.23e-14, 2.0]]"),
            good.replace("1.23e-14", "\"1.23e-14\""),
            good.replace("label", "lable"),
            good.replace("points = ", "points = [[1e-6, 1e-15]]\npoints = "),
            good.replace("]]\n", "]\n"),
            good.replace("corner = \"c\"\n", ""),
        ] {
            assert!(parse_points(&text, "c").is_err(), "{text}");
        }
        assert!(parse_points(good, "nokit").unwrap_err().contains("not nokit"));
    }

    #[test]
    fn the_committed_points_are_well_formed() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(points_path("tt_025C_0v30"));
        let arcs = read_points(&path, "tt_025C_0v30").unwrap();
        assert_eq!(arcs.len(), 3);
        assert!(arcs.iter().all(|a| a.points.len() >= MIN_POINTS_PER_ARC));
    }

    // ---- bound and worst pick ----

    #[test]
    fn bound_is_five_percent_or_two_picoseconds() {
        let mean = 1e-6;
        assert!(mean_share(mean * 1.0499, mean) <= 1.0);
        assert!(mean_share(mean * 1.0501, mean) > 1.0);
        assert!(mean_share(mean * 0.9501, mean) <= 1.0);
        assert!(mean_share(mean * 0.9499, mean) > 1.0);

        // 5% of 10 ps is 0.5 ps, so the 2 ps floor holds
        let small = 10e-12;
        assert!(mean_share(small + 1.99e-12, small) <= 1.0);
        assert!(mean_share(small - 2.01e-12, small) > 1.0);
        assert!((mean_share(small + 1e-12, small) - 0.5).abs() < 1e-9);
        assert!(mean_share(f64::NAN, small).is_nan());
    }

    #[test]
    fn worst_pick_in_both_orders_with_nan_worst() {
        assert_eq!(worst(&[0.3, 0.7]), Some(1));
        assert_eq!(worst(&[0.7, 0.3]), Some(0));
        assert_eq!(worst(&[0.3, f64::NAN, 0.9]), Some(1));
        assert_eq!(worst(&[0.9, f64::NAN]), Some(1));
        assert_eq!(worst(&[f64::NAN, 0.9]), Some(0));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn an_arc_passes_only_with_every_mean_inside_the_bound() {
        let q = |share: f64| QuantityCheck { quantity: "cell_rise".into(), library: 1.0, ngspice: 1.0, share };
        let p = |quantities: Vec<QuantityCheck>| PointCheck {
            transition: 1.0,
            load: 1.0,
            window: 1.0,
            samples: 50,
            not_switched: if quantities.is_empty() { 1 } else { 0 },
            quantities,
        };
        let judged = |points: Vec<PointCheck>| {
            let mut arc = ArcCheck { cell: "inv_2".into(), label: "A".into(), passed: false, points };
            arc.judge();
            arc
        };
        assert!(judged(vec![p(vec![q(0.2), q(1.0)]), p(vec![q(0.9)])]).passed);
        assert!(!judged(vec![p(vec![q(0.2), q(1.01)])]).passed);
        assert!(!judged(vec![p(vec![q(0.2), q(f64::NAN)])]).passed);
        let missing = judged(vec![p(vec![q(0.2)]), p(vec![])]);
        assert!(!missing.passed);
        assert!(missing.miss().contains("1 of 2 check points have no mean"));
        assert!(!judged(vec![]).passed);
    }

    // ---- ngspice ----

    /// Runs ngspice at 50 seeds; needs the kit, ngspice, the nominal characterisation of
    /// inv_2 in build/char and the committed mean library.
    #[test]
    fn one_point_of_inv_2_against_the_committed_mean_library() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let corner = "tt_025C_0v30";
        let scratch = std::env::temp_dir().join(format!("cumdelay-meancheck-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&scratch);

        let mut context = Context::new(&root.join("config/cumdelay.toml"), &scratch, corner).unwrap();
        context.setup.decks = root.join("decks");
        let library = read_mean_library(&root.join("lib/cumdelay__tt_025C_0v30_mean.lib")).unwrap();
        let seeds = check_seed_list(&library.seeds, Some(50)).unwrap();

        // the point must lie off the library's grid before ngspice runs
        let point = [3.7e-5, 1.23e-14];
        let cell = context.cells.iter().find(|c| c.name == "inv_2").unwrap();
        let spec = cell.arcs.iter().find(|a| a.label() == "A").unwrap();
        let group = library_arc(&library.model, &cell.full, spec).unwrap();
        place(&group.cell_rise.index_1, point[0], "transition").unwrap();
        place(&group.cell_rise.index_2, point[1], "load").unwrap();

        let arcs = vec![CheckArc { cell: "inv_2".into(), label: "A".into(), points: vec![point] }];
        let checks = measure(&context, &library.model, &arcs, &seeds).unwrap();
        assert_eq!(checks.len(), 1);
        let arc = &checks[0];
        assert_eq!(arc.points[0].samples, 50);
        assert!(arc.passed, "{}", line(corner, arc));
        let _ = std::fs::remove_dir_all(&scratch);
    }
}
