// ---------------------------------------------------------------------------
// release.rs : the release run in committed steps, and its libraries assembled from them
// ---------------------------------------------------------------------------
//
// Each step of a cell writes lib/release/CORNER/STEP_CELL.json.gz, gzip-compressed JSON,
// under a temporary name and renames it when complete. The file carries a key that hashes everything the step read, so
// a step whose file carries the key the current build computes is not run again, and a file
// with another key is refused. `cumdelay lib` on a configuration that names a steps folder
// assembles the libraries from these files alone.

use crate::char::{CellChar, OutputChar};
use charz::leakage::LeakageState;
use charz::pincap::PinCap;
use crate::context::{load, save, Context};
use crate::fit::{edge_samples, four_fits, EdgeFit, FourFits, Shifted};
use charz::montecarlo::Sample;
use crate::gridstats::{grid_of, large_of, ArcStats, CellStats, EdgeStats, FamilyFigures, LargeSet, PointFigures, PointStats, LOW_TAIL};
use crate::mc::{pair_histogram, McCell, McPoints, RefPoint};
use crate::meancheck::{sample_means, CheckArc, MeasuredArc};
use crate::write::{cell_failures, seed_list_text};
use charz::nominal::{ArcTable, Midpoint};
use charz::transient::{Edge, EdgePair};
use serde::{de::DeserializeOwned, Deserialize, Serialize};
use std::collections::BTreeMap;
use flate2::{read::GzDecoder, write::GzEncoder, Compression};
use std::fmt::Write as _;
use std::io::{Read, Write as _};
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The steps folder of the release configuration.
pub const DEFAULT_STEPS: &str = "lib/release";

/// Version of the step files' layout; a file of another version is refused. Layout 1 was
/// plain JSON; layout 2 is the same JSON gzip-compressed, which `--repack` writes from it.
pub const FORMAT: u32 = 2;

/// Version of the step bodies' fields, which every key hashes: a body of other fields is
/// another result. Compressing the files (layout 2) left the bodies as they were.
pub const BODY_LAYOUT: u32 = 1;

/// The step files of one corner may hold at most this many bytes.
pub const STEP_BYTES_LIMIT: u64 = 1_500_000;

/// Significant digits kept of every number that is not a count.
pub const SIGNIFICANT_DIGITS: usize = 6;

/// The folders whose source enters every key: the crates that compute the steps.
pub const SOURCE_DIRS: [&str; 6] = [
    "crates/solver/src",
    "crates/devtab/src",
    "crates/charz/src",
    "crates/stats/src",
    "crates/spice/src",
    "crates/ngspice/src",
];

/// The program's own files that compute a step, and the deck templates by name: those of the
/// nominal, Monte Carlo, draw and device-table runs that the steps read, with the chain,
/// device-check and delvto-draw decks that lay beside them when the steps were first keyed,
/// which stay so that the committed keys stand. A deck added later that no step reads, as the
/// static failure table's, enters no key.
pub const SOURCE_FILES: [&str; 16] = [
    "crates/cumdelay/src/char.rs",
    "crates/cumdelay/src/context.rs",
    "crates/cumdelay/src/fit.rs",
    "crates/cumdelay/src/gridstats.rs",
    "crates/cumdelay/src/mc.rs",
    "crates/cumdelay/src/meancheck.rs",
    "crates/cumdelay/src/tables.rs",
    "decks/chain.sp",
    "decks/delvto_draws.sp",
    "decks/device_check.sp",
    "decks/device_sweep.sp",
    "decks/draws.sp",
    "decks/leakage.sp",
    "decks/montecarlo.sp",
    "decks/nominal.sp",
    "decks/pincap.sp",
];

// ---------------------------------------------------------------------------
// Steps
// ---------------------------------------------------------------------------

/// The steps in the order they run.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Step {
    /// The nominal tables, pin capacitance and leakage from ngspice.
    Nominal,
    /// The input pin capacitances at the cell's output crossing that Liberty takes (pins.rs).
    Pins,
    /// The reference point of every arc on both engines, the fits and the large set.
    Reference,
    /// The grid statistics on the solver.
    Grid,
    /// ngspice's means at the mean check's points.
    Mean,
    /// A chain's ngspice samples in seed blocks and the solver's fits, one chain per step.
    Chain,
}

/// The steps of a cell, in the order they run.
pub const STEPS: [Step; 5] = [Step::Nominal, Step::Pins, Step::Reference, Step::Grid, Step::Mean];

impl Step {
    pub fn name(self) -> &'static str {
        match self {
            Step::Nominal => "nominal",
            Step::Pins => "pins",
            Step::Reference => "reference",
            Step::Grid => "grid",
            Step::Mean => "mean",
            Step::Chain => "chain",
        }
    }

    pub fn parse(text: &str) -> Result<Step, String> {
        STEPS
            .into_iter()
            .chain([Step::Chain])
            .find(|s| s.name() == text)
            .ok_or(format!("no release step {text}; the steps are nominal, pins, reference, grid, mean and chain"))
    }

    /// A step that runs no Monte Carlo, so its file names no seeds.
    pub fn seedless(self) -> bool {
        matches!(self, Step::Nominal | Step::Pins)
    }
}

/// lib/release/CORNER/STEP_CELL.json.gz under the configuration's steps folder.
pub fn step_path(folder: &Path, corner: &str, step: Step, cell: &str) -> PathBuf {
    folder.join(corner).join(format!("{}_{cell}.json.gz", step.name()))
}

/// The file of a grid step run over some of a cell's arcs, committed until every arc's part
/// is and the parts are merged into the cell's grid step: grid_CELL.LABEL+LABEL.json.gz.
pub fn part_path(folder: &Path, corner: &str, cell: &str, labels: &[String]) -> PathBuf {
    folder.join(corner).join(format!("grid_{cell}.{}.json.gz", labels.join("+")))
}

/// The solver part of a chain step: chain_CHAIN.json.gz.
pub fn chain_solver_path(folder: &Path, corner: &str, chain: &str) -> PathBuf {
    folder.join(corner).join(format!("chain_{chain}.json.gz"))
}

/// A block of a chain step's ngspice samples: chain_CHAIN.seeds_FIRST-LAST.json.gz.
pub fn chain_block_path(folder: &Path, corner: &str, chain: &str, first: u64, last: u64) -> PathBuf {
    folder.join(corner).join(format!("chain_{chain}.seeds_{first}-{last}.json.gz"))
}

/// Every committed block of a chain at a corner, in name order.
pub fn chain_blocks_of(folder: &Path, corner: &str, chain: &str) -> Result<Vec<PathBuf>, String> {
    let dir = folder.join(corner);
    let entries = match std::fs::read_dir(&dir) {
        Ok(entries) => entries,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(e) => return Err(format!("{}: {e}", dir.display())),
    };
    let prefix = format!("chain_{chain}.seeds_");
    let mut found = Vec::new();
    for entry in entries {
        let path = entry.map_err(|e| e.to_string())?.path();
        let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
        if name.starts_with(&prefix) && name.ends_with(".json.gz") {
            found.push(path);
        }
    }
    found.sort();
    Ok(found)
}

/// Key of a chain step that is stale, or incomplete where a verdict needs it.
pub fn chain_stale_key(corner: &str, chain: &str) -> String {
    format!("cumdelay:release_steps:{corner}/chain_{chain}")
}

/// The same path with `suffix` added to its file name.
fn with_suffix(path: &Path, suffix: &str) -> PathBuf {
    let mut name = path.as_os_str().to_os_string();
    name.push(suffix);
    PathBuf::from(name)
}

/// Key of a committed step that no longer matches the build, or that is missing where a
/// later step needs it.
pub fn stale_key(corner: &str, step: Step, cell: &str) -> String {
    format!("cumdelay:release_steps:{corner}/{}_{cell}", step.name())
}

// ---------------------------------------------------------------------------
// Step files
// ---------------------------------------------------------------------------

/// One step's file: what it is, its key, its cost and its results.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StepFile<B> {
    pub format:       u32,
    pub step:         String,
    pub cell:         String,
    pub corner:       String,
    pub seeds:        String,
    pub key:          String,
    pub command:      String,
    pub wall_seconds: f64,
    pub threads:      usize,
    pub body:         B,
}

/// Every number that is not a whole count rounded to SIGNIFICANT_DIGITS.
pub fn round_numbers(value: &mut serde_json::Value) {
    match value {
        serde_json::Value::Number(n) if n.is_f64() => {
            let x = n.as_f64().expect("a float");
            let rounded: f64 = format!("{:.*e}", SIGNIFICANT_DIGITS - 1, x).parse().expect("a formatted float");
            if let Some(number) = serde_json::Number::from_f64(rounded) {
                *n = number;
            }
        }
        serde_json::Value::Array(items) => items.iter_mut().for_each(round_numbers),
        serde_json::Value::Object(map) => map.values_mut().for_each(round_numbers),
        _ => {}
    }
}

/// Writes a step file, its numbers rounded and its JSON gzip-compressed, under a temporary
/// name and renames it, so that a half-written file is never read as complete.
pub fn write_step<B: Serialize>(path: &Path, file: &StepFile<B>) -> Result<(), String> {
    let mut value = serde_json::to_value(file).map_err(|e| format!("{}: {e}", path.display()))?;
    round_numbers(&mut value);
    let text = serde_json::to_string(&value).map_err(|e| format!("{}: {e}", path.display()))? + "\n";
    let mut encoder = GzEncoder::new(Vec::new(), Compression::best());
    encoder.write_all(text.as_bytes()).map_err(|e| format!("{}: {e}", path.display()))?;
    let bytes = encoder.finish().map_err(|e| format!("{}: {e}", path.display()))?;
    let folder = path.parent().ok_or(format!("{}: no folder", path.display()))?;
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let temporary = with_suffix(path, ".tmp");
    std::fs::write(&temporary, bytes).map_err(|e| format!("{}: {e}", temporary.display()))?;
    std::fs::rename(&temporary, path).map_err(|e| format!("{}: {e}", path.display()))
}

/// The JSON text of a step file.
fn step_text(path: &Path) -> Result<Option<String>, String> {
    let bytes = match std::fs::read(path) {
        Ok(bytes) => bytes,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {
            let plain = path.with_extension("");
            if path.extension().is_some_and(|x| x == "gz") && plain.exists() {
                return Err(format!("{}: a step file of layout 1, which `cumdelay release --repack` rewrites", plain.display()));
            }
            return Ok(None);
        }
        Err(e) => return Err(format!("{}: {e}", path.display())),
    };
    let mut text = String::new();
    GzDecoder::new(&bytes[..]).read_to_string(&mut text).map_err(|e| format!("{}: garbled step file: {e}", path.display()))?;
    Ok(Some(text))
}

/// Reads a step file: none where it is absent; a garbled file, one of another layout or
/// one that names another step, cell or corner fails by name.
pub fn read_step<B: DeserializeOwned>(path: &Path, step: Step, cell: &str, corner: &str) -> Result<Option<StepFile<B>>, String> {
    let Some(text) = step_text(path)? else { return Ok(None) };
    let file: StepFile<B> = serde_json::from_str(&text).map_err(|e| format!("{}: garbled step file: {e}", path.display()))?;
    if file.format != FORMAT {
        return Err(format!("{}: layout {} where this build reads {FORMAT}", path.display(), file.format));
    }
    if file.step != step.name() || file.cell != cell || file.corner != corner {
        return Err(format!(
            "{}: holds step {} of {} at {}, not {} of {cell} at {corner}",
            path.display(),
            file.step,
            file.cell,
            file.corner,
            step.name()
        ));
    }
    if file.key.len() != 64 || !file.key.bytes().all(|b| b.is_ascii_hexdigit()) {
        return Err(format!("{}: garbled key '{}'", path.display(), file.key));
    }
    Ok(Some(file))
}

/// Bytes of the step files of a corner; more than STEP_BYTES_LIMIT fails.
pub fn corner_bytes(folder: &Path) -> Result<u64, String> {
    let mut total = 0;
    let entries = match std::fs::read_dir(folder) {
        Ok(entries) => entries,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(0),
        Err(e) => return Err(format!("{}: {e}", folder.display())),
    };
    for entry in entries {
        let entry = entry.map_err(|e| e.to_string())?;
        total += entry.metadata().map_err(|e| e.to_string())?.len();
    }
    if total > STEP_BYTES_LIMIT {
        return Err(format!("the step files of {} hold {total} bytes, more than {STEP_BYTES_LIMIT}", folder.display()));
    }
    Ok(total)
}

/// Rewrites every step file of layout 1 (plain JSON) in a corner's folder as layout 2, with
/// the same fields, key and numbers, checks that it reads back equal, and removes the plain
/// file; returns the files written. A garbled file, one of another layout or one whose name
/// does not fit its step and cell fails by name.
pub fn repack(folder: &Path) -> Result<Vec<PathBuf>, String> {
    let entries = match std::fs::read_dir(folder) {
        Ok(entries) => entries,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(e) => return Err(format!("{}: {e}", folder.display())),
    };
    let mut plain: Vec<PathBuf> = Vec::new();
    for entry in entries {
        let path = entry.map_err(|e| e.to_string())?.path();
        if path.extension().is_some_and(|x| x == "json") {
            plain.push(path);
        }
    }
    plain.sort();
    let mut written = Vec::new();
    for path in plain {
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let mut file: StepFile<serde_json::Value> = serde_json::from_str(&text).map_err(|e| format!("{}: garbled step file: {e}", path.display()))?;
        if file.format != 1 {
            return Err(format!("{}: layout {} is not the plain layout 1", path.display(), file.format));
        }
        let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
        let fits = name == format!("{}_{}.json", file.step, file.cell) || (file.step == "grid" && name.starts_with(&format!("grid_{}.", file.cell)));
        if !fits {
            return Err(format!("{}: holds step {} of {}, which another file name would hold", path.display(), file.step, file.cell));
        }
        file.format = FORMAT;
        let target = with_suffix(&path, ".gz");
        write_step(&target, &file)?;
        let step = Step::parse(&file.step)?;
        let back: StepFile<serde_json::Value> = read_step(&target, step, &file.cell, &file.corner)?.ok_or(format!("{}: not written", target.display()))?;
        let mut body = file.body.clone();
        round_numbers(&mut body);
        if back.key != file.key || back.body != body {
            return Err(format!("{}: reads back other than {}", target.display(), path.display()));
        }
        std::fs::remove_file(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        written.push(target);
    }
    Ok(written)
}

// ---------------------------------------------------------------------------
// Keys
// ---------------------------------------------------------------------------

/// Everything a step read, as its key hashes it.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct KeyParts {
    pub step:     String,
    /// The cell's settings and netlist, the corner's settings and the kit's paths.
    pub settings: String,
    pub seeds:    String,
    /// Keys of the step files this step read.
    pub needs:    Vec<String>,
    /// Keys of the device tables it read.
    pub tables:   Vec<String>,
    /// Keys of the draw records it read.
    pub draws:    Vec<String>,
    /// Other inputs the step read, by name and digest.
    pub inputs:   Vec<(String, String)>,
    /// Each source file by path and digest.
    pub sources:  Vec<(String, String)>,
}

/// SHA-256 of text, as the ngspice cache keys decks.
fn digest(text: &str) -> String {
    ngspice::cache::deck_key(text)
}

/// The key of a step: a digest of every part, each named.
pub fn step_key(parts: &KeyParts) -> String {
    let mut text = format!("cumdelay release step, layout {BODY_LAYOUT}\nstep {}\nsettings {}\nseeds {}\n", parts.step, parts.settings, parts.seeds);
    for need in &parts.needs {
        let _ = writeln!(text, "needs {need}");
    }
    for table in &parts.tables {
        let _ = writeln!(text, "table {table}");
    }
    for draws in &parts.draws {
        let _ = writeln!(text, "draws {draws}");
    }
    for (name, value) in &parts.inputs {
        let _ = writeln!(text, "input {name} {value}");
    }
    for (path, value) in &parts.sources {
        let _ = writeln!(text, "source {path} {value}");
    }
    digest(&text)
}

/// Digest of every file under SOURCE_DIRS and of SOURCE_FILES, below `root`, sorted by path;
/// a missing folder or file fails.
pub fn source_digests(root: &Path) -> Result<Vec<(String, String)>, String> {
    fn walk(dir: &Path, found: &mut Vec<PathBuf>) -> Result<(), String> {
        for entry in std::fs::read_dir(dir).map_err(|e| format!("{}: {e}", dir.display()))? {
            let path = entry.map_err(|e| e.to_string())?.path();
            if path.is_dir() {
                walk(&path, found)?;
            } else {
                found.push(path);
            }
        }
        Ok(())
    }
    let mut files = Vec::new();
    for dir in SOURCE_DIRS {
        walk(&root.join(dir), &mut files)?;
    }
    for file in SOURCE_FILES {
        let path = root.join(file);
        if !path.is_file() {
            return Err(format!("{}: a source of the release steps is missing", path.display()));
        }
        files.push(path);
    }
    let mut digests = Vec::new();
    for path in files {
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
        let name = path.strip_prefix(root).unwrap_or(&path).to_string_lossy().replace('\\', "/");
        digests.push((name, digest(&text)));
    }
    digests.sort();
    Ok(digests)
}

/// The settings of a cell at a corner that every step of it reads.
fn settings(context: &Context, cell: &charz::Cell) -> String {
    let s = &context.setup;
    format!(
        "cell {} {}; ports {:?}; devices {:?}; corner {:?}; thresholds {:?}; models {}; netlist {}",
        cell.name,
        cell.full,
        cell.subckt.ports,
        cell.subckt.devices,
        s.corner,
        s.thresholds,
        s.models.display(),
        s.netlist.display()
    )
}

// ---------------------------------------------------------------------------
// Bodies
// ---------------------------------------------------------------------------

/// One arc's nominal tables: each point's rise delay, rise slew, fall delay and fall slew.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NominalArc {
    pub output:      String,
    pub pin:         String,
    pub label:       String,
    pub when:        Option<String>,
    pub sdf_cond:    Option<String>,
    pub sense:       String,
    pub transitions: Vec<f64>,
    pub loads:       Vec<f64>,
    pub values:      Vec<Vec<[f64; 4]>>,
    pub windows:     Vec<Vec<f64>>,
    pub rounds:      usize,
    pub midpoints:   usize,
    pub worst:       Midpoint,
    pub misses:      Vec<Midpoint>,
}

fn pair_of(v: &[f64; 4]) -> EdgePair {
    EdgePair { rise: Edge { delay: v[0], slew: v[1] }, fall: Edge { delay: v[2], slew: v[3] } }
}

fn values_of(p: &EdgePair) -> [f64; 4] {
    [p.rise.delay, p.rise.slew, p.fall.delay, p.fall.slew]
}

impl NominalArc {
    fn of(arc: &ArcTable) -> NominalArc {
        NominalArc {
            output:      arc.output.clone(),
            pin:         arc.pin.clone(),
            label:       arc.label.clone(),
            when:        arc.when.clone(),
            sdf_cond:    arc.sdf_cond.clone(),
            sense:       arc.sense.clone(),
            transitions: arc.transitions.clone(),
            loads:       arc.loads.clone(),
            values:      arc.values.iter().map(|row| row.iter().map(values_of).collect()).collect(),
            windows:     arc.windows.clone(),
            rounds:      arc.rounds,
            midpoints:   arc.midpoints,
            worst:       arc.worst.clone(),
            misses:      arc.misses.clone(),
        }
    }

    fn table(&self) -> ArcTable {
        ArcTable {
            output:      self.output.clone(),
            pin:         self.pin.clone(),
            label:       self.label.clone(),
            when:        self.when.clone(),
            sdf_cond:    self.sdf_cond.clone(),
            sense:       self.sense.clone(),
            transitions: self.transitions.clone(),
            loads:       self.loads.clone(),
            values:      self.values.iter().map(|row| row.iter().map(pair_of).collect()).collect(),
            windows:     self.windows.clone(),
            rounds:      self.rounds,
            midpoints:   self.midpoints,
            worst:       self.worst.clone(),
            misses:      self.misses.clone(),
        }
    }
}

/// The nominal step of one cell.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NominalBody {
    pub full:    String,
    pub area:    f64,
    pub outputs: Vec<OutputChar>,
    pub pincap:  BTreeMap<String, PinCap>,
    pub leakage: Vec<LeakageState>,
    pub arcs:    Vec<NominalArc>,
}

impl NominalBody {
    pub fn of(char: &CellChar) -> NominalBody {
        NominalBody {
            full:    char.full.clone(),
            area:    char.area,
            outputs: char.outputs.clone(),
            pincap:  char.pincap.clone(),
            leakage: char.leakage.clone(),
            arcs:    char.arcs.iter().map(NominalArc::of).collect(),
        }
    }

    pub fn char(&self, cell: &str) -> CellChar {
        CellChar {
            cell:    cell.to_string(),
            full:    self.full.clone(),
            area:    self.area,
            outputs: self.outputs.clone(),
            pincap:  self.pincap.clone(),
            leakage: self.leakage.clone(),
            arcs:    self.arcs.iter().map(NominalArc::table).collect(),
        }
    }
}

/// The pairs of one arc's replay: the worst share of the bound, its seed and the misses.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairLine {
    pub label:      String,
    pub worst:      f64,
    pub worst_seed: u64,
    pub misses:     usize,
}

/// Seeds of the CI flow's fit, 1 to this count; the release run's later seeds judge it.
pub const CI_SEEDS: u64 = 50;

/// Each family fitted to ngspice's samples at seeds 1 to CI_SEEDS of one arc and output edge,
/// judged against the release run's later seeds: the CI fit's out-of-sample figure.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HeldOut {
    pub label:       String,
    pub output_edge: String,
    pub fitted:      String,
    pub judged:      String,
    pub fits:        FourFits,
}

/// Fits to the samples of seeds 1 to CI_SEEDS of arc `k`, judged against the other seeds.
pub fn held_out(setup: &charz::Setup, point: &RefPoint, k: usize, samples: &[Sample]) -> Result<Vec<HeldOut>, String> {
    let (fitted, judged): (Vec<Sample>, Vec<Sample>) = samples.iter().cloned().partition(|s| s.seed <= CI_SEEDS);
    if fitted.is_empty() || judged.is_empty() {
        return Err(format!("{}: held-out figures need seeds on both sides of {CI_SEEDS}", point.label));
    }
    let seeds = |list: &[Sample]| seed_list_text(&list.iter().map(|s| s.seed).collect::<Vec<_>>());
    [true, false]
        .into_iter()
        .map(|rise| {
            let fits = four_fits(&edge_samples(setup, point, k, &fitted, rise), &edge_samples(setup, point, k, &judged, rise))?;
            Ok(HeldOut {
                label:       point.label.clone(),
                output_edge: if rise { "rise" } else { "fall" }.to_string(),
                fitted:      seeds(&fitted),
                judged:      seeds(&judged),
                fits,
            })
        })
        .collect()
}

/// The held-out figures of a cell's committed reference step, or why there are none; a
/// garbled file fails.
pub fn committed_held_out(folder: &Path, corner: &str, cell: &str) -> Result<Result<Vec<HeldOut>, String>, String> {
    let path = step_path(folder, corner, Step::Reference, cell);
    Ok(match read_step::<ReferenceBody>(&path, Step::Reference, cell, corner)? {
        None => Err(format!("{} is not committed", path.display())),
        Some(file) if file.body.held_out.is_empty() => Err(format!("{} ran seeds {} only", path.display(), file.seeds)),
        Some(file) => Ok(file.body.held_out),
    })
}

/// The reference step of one cell.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReferenceBody {
    pub section:       String,
    pub seeds:         Vec<u64>,
    pub points:        Vec<RefPoint>,
    pub fits:          Vec<EdgeFit>,
    /// The CI fit's out-of-sample figures, where the step ran seeds past CI_SEEDS.
    pub held_out:      Vec<HeldOut>,
    pub pairs:         Vec<PairLine>,
    pub large:         Vec<LargeSet>,
    pub ngspice_seconds: f64,
    pub draws_seconds: f64,
    pub replay_seconds: f64,
    pub large_seconds: f64,
}

/// A shifted IG as its parameters: gamma, mu and lambda, or at the normal limit gamma, mu,
/// lambda, mean and sd.
fn shifted_values(s: &Shifted) -> Vec<f64> {
    if s.normal_limit { vec![s.gamma, s.mu, s.lambda, s.mean, s.sd] } else { vec![s.gamma, s.mu, s.lambda] }
}

fn shifted_of(values: &[f64]) -> Result<Shifted, String> {
    match *values {
        [gamma, mu, lambda] => {
            Ok(Shifted { gamma, mu, lambda, normal_limit: false, mean: gamma + mu, sd: (mu.powi(3) / lambda).sqrt() })
        }
        [gamma, mu, lambda, mean, sd] => Ok(Shifted { gamma, mu, lambda, normal_limit: true, mean, sd }),
        _ => Err(format!("{values:?} is neither a shifted IG nor a normal")),
    }
}

fn quantiles(s: &Shifted, n: usize) -> Result<(f64, f64), String> {
    let fit = stats::ShiftedIgFit {
        gamma:          s.gamma,
        mu:             s.mu,
        lambda:         s.lambda,
        normal_limit:   s.normal_limit,
        mean:           s.mean,
        sd:             s.sd,
        log_likelihood: f64::NAN,
        n,
    };
    let q = |p: f64| fit.quantile(p).map_err(|e| e.to_string());
    Ok((q(LOW_TAIL)?, q(1.0 - LOW_TAIL)?))
}

/// One output edge at one grid point: n, slow, failed, the delay's shifted IG, the shifted
/// IG's average, largest and KS deviation, and the slew's shifted IG.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct GridEdge(pub usize, pub usize, pub usize, pub Vec<f64>, pub Vec<f64>, pub Vec<f64>);

impl GridEdge {
    fn of(e: &EdgeStats) -> GridEdge {
        let figures = e.figures.shifted.map(|f| vec![f.average, f.pointwise_max, f.ks]).unwrap_or_default();
        GridEdge(e.n, e.slow, e.failed, shifted_values(&e.delay), figures, shifted_values(&e.slew))
    }

    fn stats(&self) -> Result<EdgeStats, String> {
        let GridEdge(n, slow, failed, delay, figures, slew) = self;
        let (delay, slew) = (shifted_of(delay)?, shifted_of(slew)?);
        let shifted = match figures[..] {
            [] => None,
            [average, pointwise_max, ks] => Some(PointFigures { average, pointwise_max, ks }),
            _ => return Err(format!("{figures:?} are not three figures")),
        };
        let (early, late) = quantiles(&delay, *n)?;
        let (slew_early, slew_late) = quantiles(&slew, n - slow - failed)?;
        // without a slow or failed sample the shifted IG's mean is the sample mean
        let complete = *slow == 0 && *failed == 0;
        Ok(EdgeStats {
            n:          *n,
            slow:       *slow,
            failed:     *failed,
            mean_delay: complete.then_some(delay.mean),
            mean_slew:  complete.then_some(slew.mean),
            delay,
            figures:    FamilyFigures { shifted, plain: None, lognormal: None, normal: None },
            early,
            late,
            slew,
            slew_early,
            slew_late,
        })
    }
}

/// One grid point: its window and both output edges.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct GridPoint(pub f64, pub GridEdge, pub GridEdge);

/// One arc's statistics over its refined grid, with the refinement's record.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridArc {
    pub output:      String,
    pub label:       String,
    pub transitions: Vec<f64>,
    pub loads:       Vec<f64>,
    pub rounds:      usize,
    pub midpoints:   usize,
    pub worst:       Midpoint,
    pub misses:      Vec<Midpoint>,
    pub points:      Vec<Vec<GridPoint>>,
}

/// The grid step of one cell.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridBody {
    pub seeds:      Vec<u64>,
    pub transients: usize,
    pub arcs:       Vec<GridArc>,
}

impl GridArc {
    fn of(arc: &ArcStats) -> GridArc {
        GridArc {
            output:      arc.output.clone(),
            label:       arc.label.clone(),
            transitions: arc.transitions.clone(),
            loads:       arc.loads.clone(),
            rounds:      arc.mean.rounds,
            midpoints:   arc.mean.midpoints,
            worst:       arc.mean.worst.clone(),
            misses:      arc.mean.misses.clone(),
            points:      arc
                .points
                .iter()
                .map(|row| row.iter().map(|p| GridPoint(p.window, GridEdge::of(&p.rise), GridEdge::of(&p.fall))).collect())
                .collect(),
        }
    }

    /// The arc's statistics, its mean tables the shifted IG means at every point and its
    /// timing group's names those of the nominal arc.
    fn stats(&self, nominal: &ArcTable) -> Result<ArcStats, String> {
        let points: Vec<Vec<PointStats>> = self
            .transitions
            .iter()
            .zip(&self.points)
            .map(|(t, row)| {
                if row.len() != self.loads.len() {
                    return Err(format!("{}: a row of {} points for {} loads", self.label, row.len(), self.loads.len()));
                }
                self.loads
                    .iter()
                    .zip(row)
                    .map(|(c, GridPoint(window, rise, fall))| {
                        Ok(PointStats { transition: *t, load: *c, window: *window, rise: rise.stats()?, fall: fall.stats()? })
                    })
                    .collect()
            })
            .collect::<Result<_, String>>()?;
        if points.len() != self.transitions.len() {
            return Err(format!("{}: {} rows for {} transitions", self.label, points.len(), self.transitions.len()));
        }
        let mean = ArcTable {
            output:      self.output.clone(),
            pin:         nominal.pin.clone(),
            label:       self.label.clone(),
            when:        nominal.when.clone(),
            sdf_cond:    nominal.sdf_cond.clone(),
            sense:       nominal.sense.clone(),
            transitions: self.transitions.clone(),
            loads:       self.loads.clone(),
            values:      points
                .iter()
                .map(|row| {
                    row.iter()
                        .map(|p| EdgePair {
                            rise: Edge { delay: p.rise.delay.mean, slew: p.rise.slew.mean },
                            fall: Edge { delay: p.fall.delay.mean, slew: p.fall.slew.mean },
                        })
                        .collect()
                })
                .collect(),
            windows:     points.iter().map(|row| row.iter().map(|p| p.window).collect()).collect(),
            rounds:      self.rounds,
            midpoints:   self.midpoints,
            worst:       self.worst.clone(),
            misses:      self.misses.clone(),
        };
        Ok(ArcStats {
            output: self.output.clone(),
            label: self.label.clone(),
            transitions: self.transitions.clone(),
            loads: self.loads.clone(),
            points,
            mean,
        })
    }
}

/// The pins step of one cell: each input's capacitance at the output crossing.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinsBody {
    pub pins: BTreeMap<String, PinCap>,
}

/// The mean step of one cell: ngspice's sample means at its check points.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MeanBody {
    pub section: String,
    pub seeds:   Vec<u64>,
    pub arcs:    Vec<MeasuredArc>,
}

// ---------------------------------------------------------------------------
// Running the steps
// ---------------------------------------------------------------------------

/// The cell whose pin capacitance sets every corner's reference load.
const FANOUT_CELL: &str = "inv_2";

/// What `cumdelay release` was asked for.
pub struct ReleaseArgs<'a> {
    pub corner:  &'a str,
    /// The steps to run, every step when empty.
    pub steps:   &'a [Step],
    /// The cells to run, every configured cell when empty.
    pub cells:   &'a [String],
    pub samples: u64,
    /// Report each step file's state and run nothing.
    pub status:  bool,
    /// Markdown report of the step files to write, after the steps.
    pub report:  Option<&'a Path>,
    /// signoff's report.json of the assembled release library's sign-off, for the report.
    pub signoff: Option<&'a Path>,
    /// The arcs of a grid step run as one part, by label; every arc when empty.
    pub arcs:    &'a [String],
    /// Rewrite the corner's step files of layout 1 and run nothing.
    pub repack:  bool,
    /// Rewrite the keys taken with every file of decks/ and run nothing.
    pub rekey:   bool,
    /// The chains of a chain step, every configured chain when empty.
    pub chains:  &'a [String],
    /// The seeds of one block of a chain step's ngspice samples; every seed not in a current
    /// block when none.
    pub block:   Option<(u64, u64)>,
}

/// The steps folder that the configuration names.
pub fn steps_folder(context: &Context) -> Result<PathBuf, String> {
    context
        .config
        .release_steps
        .as_ref()
        .map(PathBuf::from)
        .ok_or(format!("{} names no release_steps folder", context.config_path.display()))
}

/// The mean check's points of the release run at a corner.
pub fn release_points_path(corner: &str) -> PathBuf {
    PathBuf::from("tests/cases/mean").join(format!("release_{corner}.toml"))
}

/// The key of `step` of `cell` as this build computes it, from the committed files of the
/// steps it reads; a step it needs that is missing fails.
pub fn current_key(context: &Context, folder: &Path, sources: &[(String, String)], step: Step, cell: &charz::Cell, seeds: &[u64]) -> Result<String, String> {
    let corner = context.corner_name();
    let setup = &context.setup;
    let need = |step: Step, name: &str| -> Result<String, String> {
        let path = step_path(folder, corner, step, name);
        let file: StepFile<serde_json::Value> = read_step(&path, step, name, corner)?.ok_or(format!("needs {}, which is missing", path.display()))?;
        Ok(file.key)
    };
    let sizes = crate::tables::sizes_of(std::iter::once(&cell.subckt));
    let tables = || crate::tables::table_keys(&context.config, &context.build, &setup.corner, sizes.clone());
    let draws = |list: &[u64]| -> Result<String, String> {
        Ok(ngspice::cache::deck_key(&charz::draws::draws_deck(setup, cell, &setup.corner.mismatch, list)?))
    };
    let mut parts = KeyParts {
        step: step.name().to_string(),
        settings: settings(context, cell),
        seeds: if step.seedless() { "none".to_string() } else { seed_list_text(seeds) },
        sources: sources.to_vec(),
        ..Default::default()
    };
    match step {
        Step::Nominal => {}
        Step::Pins => {
            // its own source and deck beside the shared ones, which key every step
            for path in crate::pins::SOURCES {
                let text = std::fs::read_to_string(path).map_err(|e| format!("{path}: {e}"))?;
                parts.sources.push((path.to_string(), digest(&text)));
            }
        }
        Step::Reference => {
            parts.needs = vec![need(Step::Nominal, &cell.name)?, need(Step::Nominal, FANOUT_CELL)?];
            parts.tables = tables()?;
            let large: Vec<u64> = (1..=crate::gridstats::LARGE_SEEDS).collect();
            parts.draws = vec![draws(seeds)?, draws(&large)?];
        }
        Step::Grid => {
            parts.needs = vec![need(Step::Nominal, &cell.name)?, need(Step::Reference, &cell.name)?];
            parts.tables = tables()?;
            parts.draws = vec![draws(seeds)?];
        }
        Step::Mean => {
            parts.needs = vec![need(Step::Nominal, &cell.name)?];
            let points = cell_points(corner, &cell.name)?;
            parts.inputs = vec![("points".to_string(), digest(&format!("{points:?}")))];
        }
        Step::Chain => return Err("a chain step is keyed by its chain, not by a cell".to_string()),
    }
    Ok(step_key(&parts))
}

/// The release check points of one cell's arcs.
fn cell_points(corner: &str, cell: &str) -> Result<Vec<CheckArc>, String> {
    let all = crate::meancheck::read_points(&release_points_path(corner), corner)?;
    Ok(all.into_iter().filter(|a| a.cell == cell).collect())
}

/// Writes every committed nominal step of the configured cells into the build folder as
/// `cumdelay char` writes it, so that later steps read the committed tables.
fn materialise_nominal(context: &Context, folder: &Path) -> Result<(), String> {
    let corner = context.corner_name();
    for cell in &context.cells {
        let path = step_path(folder, corner, Step::Nominal, &cell.name);
        if let Some(file) = read_step::<NominalBody>(&path, Step::Nominal, &cell.name, corner)? {
            save(&context.file("char", &cell.name), &file.body.char(&cell.name))?;
        }
    }
    Ok(())
}

/// The reference step of a cell, read back: its fits and large sets.
fn reference_of(folder: &Path, corner: &str, cell: &str) -> Result<Option<StepFile<ReferenceBody>>, String> {
    read_step(&step_path(folder, corner, Step::Reference, cell), Step::Reference, cell, corner)
}

/// Every failed edge of a cell's reference step: ngspice's samples, the solver's replays
/// and the large set.
pub fn reference_failures(body: &ReferenceBody, cell: &str) -> Vec<String> {
    let mut lines = cell_failures(&body.fits, None, cell);
    for set in &body.large {
        for (edge, fit) in [("rise", &set.rise), ("fall", &set.fall)] {
            if fit.failures.k > 0 {
                lines.push(format!("{} {edge}: solver large set {}", set.label, fit.failures.text()));
            }
        }
    }
    lines
}

/// Whether a cell gets its grid step: not where any edge of its reference step failed a
/// sample, because the libraries leave such a cell out whatever its grid shows; the reason
/// names each failing edge with k of n and its interval.
pub fn grid_allowed(body: &ReferenceBody, cell: &str) -> Result<(), String> {
    let failed = reference_failures(body, cell);
    if failed.is_empty() { Ok(()) } else { Err(format!("the cell has failed samples: {}", failed.join("; "))) }
}

/// Each committed grid part of a cell with its state against the key that this build
/// computes for a part over its arcs and seeds (stale where a step it needs is missing).
fn part_states(context: &Context, folder: &Path, sources: &[(String, String)], cell: &charz::Cell) -> Result<Vec<(PathBuf, StepFile<GridBody>, State)>, String> {
    let mut states = Vec::new();
    for (path, file) in parts_of(folder, context.corner_name(), &cell.name)? {
        let labels: Vec<String> = file.body.arcs.iter().map(|a| a.label.clone()).collect();
        let grid_key = current_key(context, folder, sources, Step::Grid, cell, &file.body.seeds).ok();
        let key = grid_key.map(|k| part_key(&k, &labels));
        let found = judge(Some(&file.key), key.as_deref());
        states.push((path, file, found));
    }
    Ok(states)
}

// ---------------------------------------------------------------------------
// Keys of the folder of decks
// ---------------------------------------------------------------------------

/// The source digests as keys took them before the decks were named one by one, when every
/// file in decks/ entered them.
pub fn folder_deck_digests(root: &Path) -> Result<Vec<(String, String)>, String> {
    let mut digests = source_digests(root)?;
    let dir = root.join("decks");
    for entry in std::fs::read_dir(&dir).map_err(|e| format!("{}: {e}", dir.display()))? {
        let path = entry.map_err(|e| e.to_string())?.path();
        if !path.is_file() {
            return Err(format!("{}: the decks folder holds a folder", path.display()));
        }
        let name = path.strip_prefix(root).unwrap_or(&path).to_string_lossy().replace('\\', "/");
        if !digests.iter().any(|(known, _)| *known == name) {
            let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            digests.push((name, digest(&text)));
        }
    }
    digests.sort();
    Ok(digests)
}

/// The key a file is rewritten with: this build's, where the file carries the key that this
/// build computes with every deck of the folder hashed and not this build's own; none
/// otherwise, and none where either key cannot be computed.
pub fn rekeyed(file_key: &str, now: Option<&str>, before: Option<&str>) -> Option<String> {
    match (now, before) {
        (Some(now), Some(before)) if file_key != now && file_key == before => Some(now.to_string()),
        _ => None,
    }
}

/// Rewrites with this build's key every step file and grid part of the corner whose key is
/// the one that this build computes with every file of decks/ hashed, as keys were taken
/// before the decks were named one by one; inputs are then the same but for decks that the
/// step never read. Steps go in their order, so a step's needs are rewritten before it.
/// Returns the files rewritten; a file with any other key is left as it is.
pub fn rekey(context: &Context, folder: &Path) -> Result<Vec<PathBuf>, String> {
    let corner = context.corner_name();
    let sources = source_digests(Path::new("."))?;
    let before = folder_deck_digests(Path::new("."))?;
    let mut written = Vec::new();
    for step in STEPS {
        for cell in &context.cells {
            let path = step_path(folder, corner, step, &cell.name);
            if let Some(mut file) = read_step::<serde_json::Value>(&path, step, &cell.name, corner)? {
                let seeds = if step.seedless() { Vec::new() } else { crate::meancheck::parse_seed_list(&file.seeds)? };
                let now = current_key(context, folder, &sources, step, cell, &seeds).ok();
                let then = current_key(context, folder, &before, step, cell, &seeds).ok();
                if let Some(key) = rekeyed(&file.key, now.as_deref(), then.as_deref()) {
                    file.key = key;
                    write_step(&path, &file)?;
                    written.push(path);
                }
            }
            if step == Step::Grid {
                for (path, mut file) in parts_of(folder, corner, &cell.name)? {
                    let labels: Vec<String> = file.body.arcs.iter().map(|a| a.label.clone()).collect();
                    let key_with = |digests: &[(String, String)]| current_key(context, folder, digests, step, cell, &file.body.seeds).ok().map(|k| part_key(&k, &labels));
                    if let Some(key) = rekeyed(&file.key, key_with(&sources).as_deref(), key_with(&before).as_deref()) {
                        file.key = key;
                        write_step(&path, &file)?;
                        written.push(path);
                    }
                }
            }
        }
    }
    Ok(written)
}

/// Each arc and edge of a grid step whose shifted IG misses 0.05 at some point, or has no
/// finite figure there, with the count of such points and the worst figure.
pub fn grid_misses(grid: &GridBody) -> Vec<String> {
    let mut lines = Vec::new();
    for arc in &grid.arcs {
        for (edge, pick) in [("rise", 0), ("fall", 1)] {
            let figures: Vec<f64> = arc
                .points
                .iter()
                .flatten()
                .map(|GridPoint(_, rise, fall)| if pick == 0 { rise } else { fall })
                .map(|e| e.4.first().copied().unwrap_or(f64::NAN))
                .collect();
            let missed = figures.iter().filter(|a| !(a.is_finite() && stats::average_passes(**a))).count();
            if missed > 0 {
                let worst = figures.iter().copied().fold(f64::NEG_INFINITY, |w, a| if a.is_nan() || a > w { a } else { w });
                lines.push(format!("{} {edge} at {missed} of {} points, worst {worst:.4}", arc.label, figures.len()));
            }
        }
    }
    lines
}

/// Why a cell whose grid misses is left out of both libraries: each arc whose shifted IG
/// misses 0.05 at a point, or has no figure there, with the count over both output edges
/// and the edge, figure and point of its worst; none where every point passes.
pub fn grid_miss_reason(grid: &GridBody) -> Option<String> {
    let mut clauses = Vec::new();
    for arc in &grid.arcs {
        let mut figures = Vec::new();
        for (i, row) in arc.points.iter().enumerate() {
            for (j, GridPoint(_, rise, fall)) in row.iter().enumerate() {
                for (edge, found) in [("rise", rise), ("fall", fall)] {
                    figures.push((found.4.first().copied().unwrap_or(f64::NAN), edge, i, j));
                }
            }
        }
        let missed: Vec<&(f64, &str, usize, usize)> = figures.iter().filter(|f| !stats::average_passes(f.0)).collect();
        let averages: Vec<f64> = missed.iter().map(|f| f.0).collect();
        if let Some(k) = stats::worst_index(&averages) {
            let (average, edge, i, j) = *missed[k];
            let axis = |values: &[f64], k: usize| values.get(k).copied().unwrap_or(f64::NAN);
            clauses.push(format!(
                "at {} of {} points ({} {edge}, worst {average:.4} at {:.3e} s and {:.3e} F)",
                missed.len(),
                figures.len(),
                arc.label,
                axis(&arc.transitions, i),
                axis(&arc.loads, j)
            ));
        }
    }
    (!clauses.is_empty()).then(|| format!("the shifted IG of its grid misses {} {}", stats::AVERAGE_DEVIATION_BOUND, clauses.join(" and ")))
}

/// Whether a cell's grid step can run: its reference step is committed and none of its
/// samples failed; otherwise the reason.
fn grid_ready(folder: &Path, corner: &str, cell: &str) -> Result<Result<(), String>, String> {
    let Some(reference) = reference_of(folder, corner, cell)? else { return Ok(Err("no reference step, so no grid yet".to_string())) };
    Ok(grid_allowed(&reference.body, cell))
}

fn run_step(context: &Context, cell: &charz::Cell, step: Step, seeds: &[u64]) -> Result<serde_json::Value, String> {
    let one = Context::new(&context.config_path, &context.build, context.corner_name())?.only(std::slice::from_ref(&cell.name))?;
    let setup = &one.setup;
    let corner = one.corner_name();
    let value = |body: serde_json::Result<serde_json::Value>| body.map_err(|e| format!("{} {}: {e}", cell.name, step.name()));
    match step {
        Step::Nominal => {
            crate::char::run_in(&one)?;
            let char: CellChar = load(&one.file("char", &cell.name), "char")?;
            value(serde_json::to_value(NominalBody::of(&char)))
        }
        Step::Pins => {
            crate::pins::run_in(&one)?;
            let pins = crate::pins::pins_of(&one, &cell.name)?;
            value(serde_json::to_value(PinsBody { pins }))
        }
        Step::Reference => {
            crate::mc::run_in(&one, seeds.len() as u64)?;
            crate::fit::run_in(&one, false)?;
            let fits: Vec<EdgeFit> = load(&one.file("fit", "fits"), "fit")?;
            let mc: McCell = load(&one.file("mc", &cell.name), "mc")?;
            let char: CellChar = load(&one.file("char", &cell.name), "char")?;
            let tables = crate::tables::table_set(&one.config, &one.build, &setup.corner, std::slice::from_ref(&cell.name))?;
            let large = large_of(&one, &tables, cell, &char, &mc)?;
            let pairs = mc
                .points
                .iter()
                .enumerate()
                .map(|(k, p)| {
                    let h = pair_histogram(&mc.replays, &mc.samples, k);
                    PairLine { label: p.label.clone(), worst: h.worst, worst_seed: h.worst_seed, misses: h.misses }
                })
                .collect();
            let timing = mc.timing.clone().ok_or(format!("{}: the Monte Carlo file has no timing", cell.name))?;
            let points: McPoints = load(&crate::mc::points_file(&one, &cell.name), "mc")?;
            let mut held = Vec::new();
            if seeds.len() as u64 > CI_SEEDS {
                for (k, point) in mc.points.iter().enumerate() {
                    held.extend(held_out(setup, point, k, &mc.samples)?);
                }
            }
            value(serde_json::to_value(ReferenceBody {
                section: points.section,
                seeds: points.seeds,
                points: points.points,
                fits: fits.into_iter().filter(|f| f.cell == cell.name).collect(),
                held_out: held,
                pairs,
                large: large.large,
                ngspice_seconds: timing.ngspice_seconds,
                draws_seconds: timing.draws_seconds,
                replay_seconds: timing.replay_seconds,
                large_seconds: large.draws_seconds + large.large_seconds,
            }))
        }
        Step::Grid => {
            let char: CellChar = load(&one.file("char", &cell.name), "char")?;
            let tables = crate::tables::table_set(&one.config, &one.build, &setup.corner, std::slice::from_ref(&cell.name))?;
            let draws = charz::draws::record_draws(setup, cell, seeds)?;
            let body = grid_body(&one, &tables, cell, &char, &draws, seeds)?;
            println!("release {corner} {}: grid of {} transients", cell.name, body.transients);
            value(serde_json::to_value(body))
        }
        Step::Mean => {
            let arcs = cell_points(corner, &cell.name)?;
            let measured = sample_means(&one, &arcs, seeds)?;
            value(serde_json::to_value(MeanBody { section: setup.corner.mismatch.clone(), seeds: seeds.to_vec(), arcs: measured }))
        }
        Step::Chain => Err("a chain step runs by chain, with --chain".to_string()),
    }
}

// ---------------------------------------------------------------------------
// Grid parts
// ---------------------------------------------------------------------------

/// A cell's grid statistics over the arcs of `cell` and `char` from the recorded draws of
/// `seeds`, as the grid step commits them.
pub fn grid_body(
    context: &Context,
    tables: &solver::TableSet,
    cell: &charz::Cell,
    char: &CellChar,
    draws: &charz::draws::RecordedDraws,
    seeds: &[u64],
) -> Result<GridBody, String> {
    let grid = grid_of(context, tables, cell, char, draws)?;
    Ok(GridBody { seeds: seeds.to_vec(), transients: grid.transients, arcs: grid.arcs.iter().map(GridArc::of).collect() })
}

/// The cell and its nominal tables restricted to the arcs named, kept in the cell's order; a
/// label the cell lacks, one named twice or no label at all fails.
pub fn arc_subset(cell: &charz::Cell, char: &CellChar, labels: &[String]) -> Result<(charz::Cell, CellChar), String> {
    if char.arcs.len() != cell.arcs.len() {
        return Err(format!("{}: {} nominal arcs for {} arcs", cell.name, char.arcs.len(), cell.arcs.len()));
    }
    if labels.is_empty() {
        return Err(format!("{}: a grid part names no arc", cell.name));
    }
    for (k, label) in labels.iter().enumerate() {
        if labels[..k].contains(label) {
            return Err(format!("{}: arc {label} is named twice", cell.name));
        }
        if !char.arcs.iter().any(|a| &a.label == label) {
            let all: Vec<&str> = char.arcs.iter().map(|a| a.label.as_str()).collect();
            return Err(format!("{}: no arc {label}; its arcs are {}", cell.name, all.join(", ")));
        }
    }
    let keep: Vec<bool> = char.arcs.iter().map(|a| labels.contains(&a.label)).collect();
    let mut part_cell = cell.clone();
    part_cell.arcs = cell.arcs.iter().zip(&keep).filter(|(_, k)| **k).map(|(a, _)| a.clone()).collect();
    let mut part_char = char.clone();
    part_char.arcs = char.arcs.iter().zip(&keep).filter(|(_, k)| **k).map(|(a, _)| a.clone()).collect();
    Ok((part_cell, part_char))
}

/// The key of a grid part: the key of the cell's grid step, which hashes all it reads, and
/// the part's arcs.
pub fn part_key(grid_key: &str, labels: &[String]) -> String {
    digest(&format!("grid part of {grid_key} over {}", labels.join(" ")))
}

/// Grid parts merged into the cell's grid body, its arcs in `order`: every arc of the cell in
/// exactly one part, the same seeds in every part, the transients summed.
pub fn merge_parts(order: &[String], parts: &[GridBody]) -> Result<GridBody, String> {
    let first = parts.first().ok_or("no grid parts to merge")?;
    if parts.iter().any(|p| p.seeds != first.seeds) {
        return Err("the grid parts ran different seeds".to_string());
    }
    let mut arcs = Vec::new();
    for label in order {
        let found: Vec<&GridArc> = parts.iter().flat_map(|p| &p.arcs).filter(|a| &a.label == label).collect();
        match found[..] {
            [arc] => arcs.push(arc.clone()),
            [] => return Err(format!("no grid part holds arc {label}")),
            _ => return Err(format!("{} grid parts hold arc {label}", found.len())),
        }
    }
    if let Some(extra) = parts.iter().flat_map(|p| &p.arcs).find(|a| !order.contains(&a.label)) {
        return Err(format!("a grid part holds arc {}, which the cell lacks", extra.label));
    }
    Ok(GridBody { seeds: first.seeds.clone(), transients: parts.iter().map(|p| p.transients).sum(), arcs })
}

/// The committed grid parts of a cell.
fn parts_of(folder: &Path, corner: &str, cell: &str) -> Result<Vec<(PathBuf, StepFile<GridBody>)>, String> {
    let dir = folder.join(corner);
    let entries = match std::fs::read_dir(&dir) {
        Ok(entries) => entries,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(Vec::new()),
        Err(e) => return Err(format!("{}: {e}", dir.display())),
    };
    let whole = format!("grid_{cell}.json.gz");
    let prefix = format!("grid_{cell}.");
    let mut paths: Vec<PathBuf> = Vec::new();
    for entry in entries {
        let path = entry.map_err(|e| e.to_string())?.path();
        let name = path.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
        if name != whole && name.starts_with(&prefix) && name.ends_with(".json.gz") {
            paths.push(path);
        }
    }
    paths.sort();
    let mut parts = Vec::new();
    for path in paths {
        let file = read_step::<GridBody>(&path, Step::Grid, cell, corner)?.ok_or(format!("{}: vanished while read", path.display()))?;
        parts.push((path, file));
    }
    Ok(parts)
}

/// Runs the grid step of `cell` over the arcs `labels` as one part and commits it, unless a
/// part over the same arcs with the same key is committed; then merges the parts into the
/// cell's grid step once every arc is in a current part.
fn run_part(all: &Context, folder: &Path, sources: &[(String, String)], cell: &charz::Cell, labels: &[String], seeds: &[u64], command: &str) -> Result<(), String> {
    let corner = all.corner_name();
    let key = current_key(all, folder, sources, Step::Grid, cell, seeds)?;
    let char: CellChar = load(&all.file("char", &cell.name), "char")?;
    let (part_cell, part_char) = arc_subset(cell, &char, labels)?;
    let order: Vec<String> = part_char.arcs.iter().map(|a| a.label.clone()).collect();
    let key_of_part = part_key(&key, &order);
    let path = part_path(folder, corner, &cell.name, &order);
    let was: Option<StepFile<serde_json::Value>> = read_step(&path, Step::Grid, &cell.name, corner)?;
    if was.is_some_and(|f| f.key == key_of_part) {
        println!("release {corner} grid {} over {}: current, not run again", cell.name, order.join(", "));
    } else {
        println!("release {corner} grid {} over {}: running", cell.name, order.join(", "));
        let begun = Instant::now();
        let one = Context::new(&all.config_path, &all.build, corner)?.only(std::slice::from_ref(&cell.name))?;
        let tables = crate::tables::table_set(&one.config, &one.build, &one.setup.corner, std::slice::from_ref(&cell.name))?;
        let draws = charz::draws::record_draws(&one.setup, cell, seeds)?;
        let body = grid_body(&one, &tables, &part_cell, &part_char, &draws, seeds)?;
        let file = StepFile {
            format: FORMAT,
            step: Step::Grid.name().to_string(),
            cell: cell.name.clone(),
            corner: corner.to_string(),
            seeds: seed_list_text(seeds),
            key: key_of_part,
            command: command.to_string(),
            wall_seconds: begun.elapsed().as_secs_f64(),
            threads: rayon::current_num_threads(),
            body,
        };
        write_step(&path, &file)?;
        println!("release {corner} grid {}: wrote {} in {:.0} s", cell.name, path.display(), file.wall_seconds);
    }
    merge_if_complete(corner, folder, cell, &key, &char)
}

/// Merges a cell's current grid parts into its grid step where they hold every arc, and
/// removes them; stale parts are named and left.
fn merge_if_complete(corner: &str, folder: &Path, cell: &charz::Cell, key: &str, char: &CellChar) -> Result<(), String> {
    let order: Vec<String> = char.arcs.iter().map(|a| a.label.clone()).collect();
    let mut current = Vec::new();
    for (path, file) in parts_of(folder, corner, &cell.name)? {
        let labels: Vec<String> = file.body.arcs.iter().map(|a| a.label.clone()).collect();
        if file.key == part_key(key, &labels) {
            current.push((path, file));
        } else {
            println!("release {corner} grid {}: {} is stale and is not merged", cell.name, path.display());
        }
    }
    let held: Vec<&String> = order.iter().filter(|l| current.iter().any(|(_, f)| f.body.arcs.iter().any(|a| &a.label == *l))).collect();
    if held.len() < order.len() {
        println!("release {corner} grid {}: {} of {} arcs are in current parts", cell.name, held.len(), order.len());
        return Ok(());
    }
    let bodies: Vec<GridBody> = current.iter().map(|(_, f)| f.body.clone()).collect();
    let body = merge_parts(&order, &bodies)?;
    let threads = current.iter().map(|(_, f)| f.threads).max().unwrap_or(1).max(1);
    let core_seconds: f64 = current.iter().map(|(_, f)| f.wall_seconds * f.threads as f64).sum();
    let file = StepFile {
        format: FORMAT,
        step: Step::Grid.name().to_string(),
        cell: cell.name.clone(),
        corner: corner.to_string(),
        seeds: seed_list_text(&body.seeds),
        key: key.to_string(),
        command: current.iter().map(|(_, f)| f.command.clone()).collect::<Vec<_>>().join("; "),
        wall_seconds: core_seconds / threads as f64,
        threads,
        body,
    };
    let path = step_path(folder, corner, Step::Grid, &cell.name);
    write_step(&path, &file)?;
    for (part, _) in &current {
        std::fs::remove_file(part).map_err(|e| format!("{}: {e}", part.display()))?;
    }
    println!("release {corner} grid {}: merged {} parts into {}", cell.name, current.len(), path.display());
    Ok(())
}

/// One step file's state against the build.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum State {
    Missing,
    Current,
    Stale,
}

/// The state of a cell's step file and the key the build computes for it; a step whose
/// needed steps are missing has no key yet.
pub fn state(context: &Context, folder: &Path, sources: &[(String, String)], step: Step, cell: &charz::Cell, seeds: &[u64]) -> Result<(State, Option<String>), String> {
    let corner = context.corner_name();
    let path = step_path(folder, corner, step, &cell.name);
    let file: Option<StepFile<serde_json::Value>> = read_step(&path, step, &cell.name, corner)?;
    let key = current_key(context, folder, sources, step, cell, seeds).ok();
    Ok((judge(file.as_ref().map(|f| f.key.as_str()), key.as_deref()), key))
}

/// A file's state from its key and the one the build computes (none where a step it needs
/// is missing): stale unless the two are the same.
pub fn judge(file_key: Option<&str>, current: Option<&str>) -> State {
    match (file_key, current) {
        (None, _) => State::Missing,
        (Some(f), Some(k)) if f == k => State::Current,
        (Some(_), _) => State::Stale,
    }
}

pub fn run(config: &Path, build: &Path, args: &ReleaseArgs) -> Result<(), String> {
    let context = Context::new(config, build, args.corner)?;
    let folder = steps_folder(&context)?;
    let corner = context.corner_name().to_string();
    let sources = source_digests(Path::new("."))?;
    let seeds: Vec<u64> = (1..=args.samples).collect();
    let names: Vec<String> = if args.cells.is_empty() { context.cells.iter().map(|c| c.name.clone()).collect() } else { args.cells.to_vec() };
    let context = context.only(&names)?;
    let all = Context::new(config, build, args.corner)?;
    let steps: Vec<Step> = if args.steps.is_empty() { STEPS.to_vec() } else { args.steps.to_vec() };
    let config_text = config_words(&context)?;
    // a report that would name a machine path fails before any step runs
    report_command(&all, args)?;

    if args.repack {
        for path in repack(&folder.join(&corner))? {
            println!("release {corner}: rewrote {} in layout {FORMAT}", path.display());
        }
        return Ok(());
    }
    if args.rekey {
        for path in rekey(&all, &folder)? {
            println!("release {corner}: rewrote {} with the key of the decks by name", path.display());
        }
        return Ok(());
    }

    if steps.contains(&Step::Chain) {
        if steps != [Step::Chain] || !args.arcs.is_empty() {
            return Err("--step chain runs alone, without --arc".to_string());
        }
        let version = crate::chainstep::ngspice_version()?;
        for chain in crate::chain::chains(&all, args.chains)? {
            if args.status {
                chain_status(&all, &folder, &chain, &sources, &version)?;
                continue;
            }
            let command = format!("cumdelay{config_text} release --corner {corner} --step chain --chain {} --samples {}", chain.name, args.samples);
            let step = crate::chainstep::ChainStepArgs { samples: args.samples, block: args.block, command: &command };
            crate::chainstep::run_step(&all, &folder, &chain, &sources, &step)?;
        }
        println!("release {corner}: the step files hold {} bytes", corner_bytes(&folder.join(&corner))?);
        return Ok(());
    }
    if args.chains.len() + args.block.iter().count() > 0 {
        return Err("--chain and --block belong to --step chain".to_string());
    }

    if !args.arcs.is_empty() {
        let [cell] = &context.cells[..] else { return Err("--arc runs a part of one cell's grid step: name one --cell".to_string()) };
        if steps != [Step::Grid] {
            return Err("--arc runs a part of the grid step: give --step grid alone".to_string());
        }
        materialise_nominal(&all, &folder)?;
        if let Err(why) = grid_ready(&folder, &corner, &cell.name)? {
            println!("release {corner} grid {}: not run, {why}", cell.name);
        } else {
            let arcs: String = args.arcs.iter().map(|a| format!(" --arc {a}")).collect();
            let command = format!("cumdelay{config_text} release --corner {corner} --step grid --cell {} --samples {}{arcs}", cell.name, args.samples);
            run_part(&all, &folder, &sources, cell, args.arcs, &seeds, &command)?;
        }
        println!("release {corner}: the step files hold {} bytes", corner_bytes(&folder.join(&corner))?);
        return write_report(&all, &folder, args);
    }

    if args.status {
        for step in STEPS {
            for cell in &context.cells {
                let (found, _) = state(&all, &folder, &sources, step, cell, &seeds)?;
                println!("release {corner} {} {}: {found:?}", step.name(), cell.name);
                if step == Step::Grid {
                    for (path, _, found) in part_states(&all, &folder, &sources, cell)? {
                        println!("release {corner} grid part {}: {found:?}", path.display());
                    }
                }
            }
        }
        println!("release {corner}: the step files hold {} bytes", corner_bytes(&folder.join(&corner))?);
        return write_report(&all, &folder, args);
    }

    for step in steps {
        for cell in &context.cells {
            materialise_nominal(&all, &folder)?;
            let path = step_path(&folder, &corner, step, &cell.name);
            if step == Step::Grid {
                if let Err(why) = grid_ready(&folder, &corner, &cell.name)? {
                    println!("release {corner} grid {}: not run, {why}", cell.name);
                    continue;
                }
            }
            if step == Step::Mean && cell_points(&corner, &cell.name)?.is_empty() {
                println!("release {corner} mean {}: no check points in {}", cell.name, release_points_path(&corner).display());
                continue;
            }
            let key = current_key(&all, &folder, &sources, step, cell, &seeds)?;
            let was: Option<StepFile<serde_json::Value>> = read_step(&path, step, &cell.name, &corner)?;
            match judge(was.as_ref().map(|f| f.key.as_str()), Some(&key)) {
                State::Current => {
                    println!("release {corner} {} {}: current, not run again", step.name(), cell.name);
                    continue;
                }
                State::Stale => println!("release {corner} {} {}: stale, running again", step.name(), cell.name),
                State::Missing => println!("release {corner} {} {}: running", step.name(), cell.name),
            }
            let begun = Instant::now();
            let body = run_step(&all, cell, step, &seeds)?;
            let file = StepFile {
                format: FORMAT,
                step: step.name().to_string(),
                cell: cell.name.clone(),
                corner: corner.clone(),
                seeds: if step.seedless() { "none".to_string() } else { seed_list_text(&seeds) },
                key,
                command: format!(
                    "cumdelay{config_text} release --corner {corner} --step {} --cell {}{}",
                    step.name(),
                    cell.name,
                    if step.seedless() { String::new() } else { format!(" --samples {}", args.samples) }
                ),
                wall_seconds: begun.elapsed().as_secs_f64(),
                threads: rayon::current_num_threads(),
                body,
            };
            write_step(&path, &file)?;
            println!("release {corner} {} {}: wrote {} in {:.0} s", step.name(), cell.name, path.display(), file.wall_seconds);
            if step == Step::Grid {
                // the whole grid step supersedes any part of it
                for (part, _) in parts_of(&folder, &corner, &cell.name)? {
                    std::fs::remove_file(&part).map_err(|e| format!("{}: {e}", part.display()))?;
                    println!("release {corner} grid {}: removed the part {}", cell.name, part.display());
                }
            }
        }
    }
    println!("release {corner}: the step files hold {} bytes", corner_bytes(&folder.join(&corner))?);
    write_report(&all, &folder, args)
}

/// Prints the state of each file of a chain step.
fn chain_status(context: &Context, folder: &Path, chain: &charz::chain::Chain, sources: &[(String, String)], version: &str) -> Result<(), String> {
    let corner = context.corner_name();
    let files = crate::chainstep::ChainFiles::read(context, folder, chain, sources, version)?;
    for (path, _, found) in &files.blocks {
        println!("release {corner} chain {}: {}: {found:?}", chain.name, path.display());
    }
    let solver = files.solver.as_ref().map_or(State::Missing, |(_, s)| *s);
    println!("release {corner} chain {}: solver part: {solver:?}", chain.name);
    match files.reference()? {
        Ok(_) => println!("release {corner} chain {}: seeds 1 to {} complete", chain.name, crate::chainstep::REFERENCE_SEEDS),
        Err(why) => println!("release {corner} chain {}: {why}", chain.name),
    }
    Ok(())
}

/// The configuration as the steps' commands and the report name it: the default goes
/// unnamed, and another is named from the project root.
fn config_words(context: &Context) -> Result<String, String> {
    let config = crate::report::report_path(&context.config_path, &context.build)?;
    Ok(if config == crate::context::DEFAULT_CONFIG { String::new() } else { format!(" --config {config}") })
}

/// The command line that writes the report, with its paths named from the project root;
/// none without a report.
fn report_command(context: &Context, args: &ReleaseArgs) -> Result<Option<String>, String> {
    let Some(path) = args.report else { return Ok(None) };
    let name = |p: &Path| crate::report::report_path(p, &context.build);
    let signoff = args.signoff.map(|p| name(p).map(|n| format!(" --signoff {n}"))).transpose()?.unwrap_or_default();
    Ok(Some(format!("cumdelay{} release --corner {} --status --report {}{signoff}", config_words(context)?, context.corner_name(), name(path)?)))
}

fn write_report(context: &Context, folder: &Path, args: &ReleaseArgs) -> Result<(), String> {
    let (Some(path), Some(command)) = (args.report, report_command(context, args)?) else { return Ok(()) };
    let mut text = report_text(context, folder, &command)?;
    if let Some(json) = args.signoff {
        text.push('\n');
        text.push_str(&crate::report::signoff_section_numbered(json, 6)?);
    }
    ngspice::cache::write_atomic(path, &text).map_err(|e| e.to_string())?;
    println!("release {}: wrote {}", context.corner_name(), path.display());
    Ok(())
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// The report of a corner's step files: each step's state and cost, the reference points
/// with all four families and their failure counts, the CI fit against the later seeds, the
/// grids and the mean steps' points.
pub fn report_text(context: &Context, folder: &Path, command: &str) -> Result<String, String> {
    let corner = context.corner_name();
    let sources = source_digests(Path::new("."))?;
    let bytes = corner_bytes(&folder.join(corner))?;
    let steps = crate::report::report_path(&folder.join(corner), &context.build)?;
    let mut w = String::new();
    let _ = writeln!(w, "# Release run at {corner}\n");
    let _ = writeln!(
        w,
        "This report was written by `{command}` from the step files under `{}` ({bytes} bytes against the limit of {STEP_BYTES_LIMIT}). \
         Each step ran the command its file names; its state compares the file's key with the one this build computes. \
         Times are wall seconds on the threads given, and core-hours are their product; a step whose decks the ngspice cache \
         of its build folder already held, from an earlier run there, shows its own wall time only.\n",
        steps
    );

    let _ = writeln!(w, "## 1. Steps\n");
    let _ = writeln!(w, "| step | cell | state | seeds | wall s | threads | core-hours | command |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|");
    let mut total = 0.0;
    for step in STEPS {
        for cell in &context.cells {
            let path = step_path(folder, corner, step, &cell.name);
            let file: Option<StepFile<serde_json::Value>> = read_step(&path, step, &cell.name, corner)?;
            let seeds: Vec<u64> = match &file {
                Some(f) if !step.seedless() => crate::meancheck::parse_seed_list(&f.seeds)?,
                _ => Vec::new(),
            };
            let (found, _) = state(context, folder, &sources, step, cell, &seeds)?;
            if step == Step::Grid {
                for (_, part, found) in part_states(context, folder, &sources, cell)? {
                    let labels: Vec<&str> = part.body.arcs.iter().map(|a| a.label.as_str()).collect();
                    let hours = part.wall_seconds * part.threads as f64 / 3600.0;
                    total += hours;
                    let _ = writeln!(
                        w,
                        "| grid part over {} | {} | {} | {} | {:.0} | {} | {hours:.3} | `{}` |",
                        labels.join(", "),
                        cell.name,
                        format!("{found:?}").to_lowercase(),
                        part.seeds,
                        part.wall_seconds,
                        part.threads,
                        part.command
                    );
                }
            }
            match file {
                None => {
                    let _ = writeln!(w, "| {} | {} | missing | | | | | |", step.name(), cell.name);
                }
                Some(f) => {
                    let hours = f.wall_seconds * f.threads as f64 / 3600.0;
                    total += hours;
                    let _ = writeln!(
                        w,
                        "| {} | {} | {} | {} | {:.0} | {} | {:.3} | `{}` |",
                        step.name(),
                        cell.name,
                        format!("{found:?}").to_lowercase(),
                        f.seeds,
                        f.wall_seconds,
                        f.threads,
                        hours,
                        f.command
                    );
                }
            }
        }
    }
    let _ = writeln!(w, "\nThe committed steps took {total:.2} core-hours in all.\n");

    let _ = writeln!(w, "## 2. Reference points\n");
    let _ = writeln!(
        w,
        "Every arc's reference point on ngspice, each family fitted to the ngspice samples and judged against them (average CDF \
         deviation, failures as the defect), the shifted IG of the solver's replays of the same seeds judged against ngspice (the \
         second fit, gated at 0.05), the shifted IG of the solver's {} recorded draws against its own samples, the paired replay's worst \
         share of its bound, and the failed samples as k of n with the 95% Clopper-Pearson interval.\n",
        crate::gridstats::LARGE_SEEDS
    );
    let _ = writeln!(w, "| cell | arc | output | n | failed | shifted IG | plain IG | lognormal | normal | second fit | large set | worst pair |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    let mut held = Vec::new();
    for cell in &context.cells {
        let Some(file) = reference_of(folder, corner, &cell.name)? else { continue };
        for f in &file.body.fits {
            let second = f.second.as_ref().map_or("none".to_string(), |s| s.fits.shifted.average_text());
            let large = file.body.large.iter().find(|l| l.label == f.label).map_or("none".to_string(), |l| {
                let fit = if f.output_edge == "rise" { &l.rise } else { &l.fall };
                format!("{} ({})", fit.own.shifted.average_text(), fit.failures.text())
            });
            let pair = file.body.pairs.iter().find(|p| p.label == f.label).map_or("none".to_string(), |p| format!("{:.3} (seed {})", p.worst, p.worst_seed));
            let _ = writeln!(
                w,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {second} | {large} | {pair} |",
                f.cell,
                f.label,
                f.output_edge,
                f.n,
                f.failures.text(),
                f.fits.shifted.average_text(),
                f.fits.plain.average_text(),
                f.fits.lognormal.average_text(),
                f.fits.normal.average_text()
            );
        }
        held.extend(file.body.held_out.iter().map(|h| (cell.name.clone(), h.clone())));
    }

    let _ = writeln!(w, "\n## 3. The CI fit against the later seeds\n");
    let _ = writeln!(
        w,
        "Each family fitted to the ngspice samples of seeds 1 to {CI_SEEDS}, as the CI flow fits them, and judged against the samples of \
         the later seeds, which it never saw. A comparison; it gates nothing.\n"
    );
    let _ = writeln!(w, "| cell | arc | output | fitted to | judged against | shifted IG | plain IG | lognormal | normal |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|");
    for (cell, h) in &held {
        let f = &h.fits;
        let _ = writeln!(
            w,
            "| {cell} | {} | {} | {} | {} | {} | {} | {} | {} |",
            h.label,
            h.output_edge,
            h.fitted,
            h.judged,
            f.shifted.average_text(),
            f.plain.average_text(),
            f.lognormal.average_text(),
            f.normal.average_text()
        );
    }

    let _ = writeln!(w, "\n## 4. Grid statistics\n");
    let _ = writeln!(
        w,
        "The solver's shifted IG at every point of each arc's mean grid, judged against its own samples and gated at 0.05; a cell with a \
         failed reference sample gets no grid.\n"
    );
    let _ = writeln!(w, "| cell | arc | grid | points above 0.05 | worst shifted IG average | slow edges | failed edges |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|");
    let arc_row = |w: &mut String, cell: &str, label: &str, arc: &GridArc| {
        let edges: Vec<&GridEdge> = arc.points.iter().flatten().flat_map(|GridPoint(_, r, f)| [r, f]).collect();
        let averages: Vec<f64> = edges.iter().map(|e| e.4.first().copied().unwrap_or(f64::NAN)).collect();
        let above = averages.iter().filter(|a| !(a.is_finite() && stats::average_passes(**a))).count();
        let worst = stats::worst_index(&averages).map_or(f64::NAN, |k| averages[k]);
        let _ = writeln!(
            w,
            "| {cell} | {label} | {} x {} | {above} of {} | {worst:.4} | {} | {} |",
            arc.transitions.len(),
            arc.loads.len(),
            averages.len(),
            edges.iter().filter(|e| e.1 > 0).count(),
            edges.iter().filter(|e| e.2 > 0).count()
        );
    };
    for cell in &context.cells {
        let path = step_path(folder, corner, Step::Grid, &cell.name);
        let Some(file) = read_step::<GridBody>(&path, Step::Grid, &cell.name, corner)? else {
            let why = match reference_of(folder, corner, &cell.name)? {
                None => "no reference step yet".to_string(),
                Some(r) => match grid_allowed(&r.body, &cell.name) {
                    Err(why) => format!("not run, {why}"),
                    Ok(()) => "not built yet".to_string(),
                },
            };
            let parts = parts_of(folder, corner, &cell.name)?;
            let held: Vec<&GridArc> = parts.iter().flat_map(|(_, f)| &f.body.arcs).collect();
            for arc in &held {
                arc_row(&mut w, &cell.name, &format!("{} (a committed part)", arc.label), arc);
            }
            let label = if held.is_empty() { "every arc" } else { "the other arcs" };
            let _ = writeln!(w, "| {} | {label} | | | {why} | | |", cell.name);
            continue;
        };
        for arc in &file.body.arcs {
            arc_row(&mut w, &cell.name, &arc.label, arc);
        }
    }

    let _ = writeln!(w, "\n## 5. Mean steps\n");
    let _ = writeln!(
        w,
        "ngspice's sample means at the release check points (`{}`), which `cumdelay lib` compares with the assembled mean library.\n",
        release_points_path(corner).display()
    );
    let _ = writeln!(w, "| cell | arc | transition (us) | load (fF) | seeds | cell_rise (us) | cell_fall (us) | rise_transition (us) | fall_transition (us) |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|");
    for cell in &context.cells {
        let path = step_path(folder, corner, Step::Mean, &cell.name);
        let Some(file) = read_step::<MeanBody>(&path, Step::Mean, &cell.name, corner)? else { continue };
        for arc in &file.body.arcs {
            for p in &arc.points {
                let means = match &p.mean {
                    Some(m) => format!("{:.3} | {:.3} | {:.3} | {:.3}", m.rise.delay * 1e6, m.fall.delay * 1e6, m.rise.slew * 1e6, m.fall.slew * 1e6),
                    None => format!("no mean: {} samples did not switch | | |", p.not_switched),
                };
                let _ = writeln!(w, "| {} | {} | {:.2} | {:.2} | {} | {means} |", cell.name, arc.label, p.transition * 1e6, p.load * 1e15, file.seeds);
            }
        }
    }
    Ok(w)
}

// ---------------------------------------------------------------------------
// Assembly
// ---------------------------------------------------------------------------

/// What the assembly found in the committed step files.
pub struct Materialised {
    /// Cells with a current nominal step, by name.
    pub with_nominal: Vec<String>,
    /// Keys of the stale steps.
    pub stale:        Vec<String>,
    /// Cells without a current nominal step, by full name, with the reason.
    pub without:      Vec<(String, String)>,
    /// Cells whose grid misses, by name, with the reason; both libraries leave them out.
    pub grid_missed:  Vec<(String, String)>,
}

/// Writes the build folder's results of every cell from its committed step files, as the
/// steps' own commands write them: a step whose file is missing or stale writes nothing, so
/// the libraries leave its cell out. A cell whose grid misses writes no statistics either.
pub fn materialise(context: &Context) -> Result<Materialised, String> {
    let folder = steps_folder(context)?;
    let corner = context.corner_name();
    let bytes = corner_bytes(&folder.join(corner))?;
    println!("lib {corner}: assembling from the step files of {}, {bytes} bytes", folder.join(corner).display());
    let sources = source_digests(Path::new("."))?;
    for step in ["char", "pins", "mc", "fit", "stats"] {
        let dir = context.build.join(step).join(corner);
        if dir.exists() {
            std::fs::remove_dir_all(&dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        }
    }

    let mut with_nominal = Vec::new();
    let mut stale = Vec::new();
    let mut without = Vec::new();
    let mut grid_missed = Vec::new();
    let mut fits: Vec<EdgeFit> = Vec::new();
    for cell in &context.cells {
        let read_current = |step: Step, seeds: &[u64], stale: &mut Vec<String>| -> Result<Option<serde_json::Value>, String> {
            let path = step_path(&folder, corner, step, &cell.name);
            let Some(file) = read_step::<serde_json::Value>(&path, step, &cell.name, corner)? else { return Ok(None) };
            let key = current_key(context, &folder, &sources, step, cell, seeds).ok();
            if judge(Some(&file.key), key.as_deref()) != State::Current {
                println!("lib {corner}: refused {}: its key is not the one this build computes", path.display());
                stale.push(stale_key(corner, step, &cell.name));
                return Ok(None);
            }
            Ok(Some(file.body))
        };
        let Some(nominal) = read_current(Step::Nominal, &[], &mut stale)? else {
            without.push((cell.full.clone(), "no current nominal step".to_string()));
            continue;
        };
        let nominal: NominalBody = serde_json::from_value(nominal).map_err(|e| format!("{} nominal: {e}", cell.name))?;
        let char = nominal.char(&cell.name);
        save(&context.file("char", &cell.name), &char)?;
        let Some(pins) = read_current(Step::Pins, &[], &mut stale)? else {
            without.push((cell.full.clone(), "no current pins step".to_string()));
            continue;
        };
        let pins: PinsBody = serde_json::from_value(pins).map_err(|e| format!("{} pins: {e}", cell.name))?;
        save(&context.file("pins", &cell.name), &pins.pins)?;
        with_nominal.push(cell.name.clone());

        // the reference step's seeds are the ones every later step of the cell ran
        let path = step_path(&folder, corner, Step::Reference, &cell.name);
        let Some(seeds) = read_step::<ReferenceBody>(&path, Step::Reference, &cell.name, corner)?.map(|f| f.body.seeds) else { continue };
        let Some(reference) = read_current(Step::Reference, &seeds, &mut stale)? else { continue };
        let reference: ReferenceBody = serde_json::from_value(reference).map_err(|e| format!("{} reference: {e}", cell.name))?;
        let points = McPoints { cell: cell.name.clone(), section: reference.section.clone(), seeds: reference.seeds.clone(), points: reference.points.clone() };
        save(&crate::mc::points_file(context, &cell.name), &points)?;
        fits.extend(reference.fits.iter().cloned());

        let Some(grid) = read_current(Step::Grid, &seeds, &mut stale)? else { continue };
        let grid: GridBody = serde_json::from_value(grid).map_err(|e| format!("{} grid: {e}", cell.name))?;
        if let Some(reason) = grid_miss_reason(&grid) {
            // a model that misses its gate is left out of both libraries, so no statistics
            println!("lib {corner}: {}'s shifted IG misses 0.05 at grid points, {}", cell.full, grid_misses(&grid).join("; "));
            grid_missed.push((cell.name.clone(), reason));
            continue;
        }
        let arcs = grid
            .arcs
            .iter()
            .map(|arc| {
                let table = char.arcs.iter().find(|a| a.label == arc.label).ok_or(format!("{}: no nominal arc {}", cell.name, arc.label))?;
                arc.stats(table)
            })
            .collect::<Result<Vec<_>, String>>()?;
        let stats = CellStats {
            cell:          cell.name.clone(),
            engine:        "solver".to_string(),
            seeds:         grid.seeds.clone(),
            transients:    grid.transients,
            seconds:       0.0,
            threads:       0,
            arcs,
            large:         reference.large.clone(),
            draws_seconds: 0.0,
            large_seconds: reference.large_seconds,
        };
        save(&context.file("stats", &cell.name), &stats)?;
    }
    save(&context.file("fit", "fits"), &fits)?;
    Ok(Materialised { with_nominal, stale, without, grid_missed })
}

/// The release libraries of a corner from the committed step files alone: the nominal
/// library with LVF and its IG file, checked in OpenSTA against the shifted IG's quantiles,
/// the mean library, checked against ngspice's means of the mean steps, and both read by
/// OpenSTA and a 4-bit adder mapped onto the nominal one by Yosys.
pub fn assemble_libraries(context: Context) -> Result<(), String> {
    let corner = context.corner_name().to_string();
    let pending = crate::pending::read_keys(Path::new("signoff/pending"))?;
    let Materialised { with_nominal, stale, without, grid_missed } = materialise(&context)?;
    let mut unlisted: Vec<String> = stale.iter().filter(|k| !pending.contains(k)).cloned().collect();
    for (full, reason) in &without {
        let key = crate::pending::present_key("NAME", full, &corner);
        println!("lib {corner}: {full} left out ({key}): {reason}");
        if !crate::pending::present_listed(&pending, full, &corner) {
            unlisted.push(key);
        }
    }
    if with_nominal.is_empty() {
        return Err(format!("lib {corner}: no cell has a current nominal step, so there is no library to write"));
    }
    let context = context.only(&with_nominal)?;
    let no_lvf: Vec<(String, String)> = grid_missed.iter().map(|(cell, why)| (cell.clone(), format!("{why}, so no LVF"))).collect();
    let written = crate::write::run_leaving(&context, &no_lvf);
    let folder = steps_folder(&context)?;

    // the mean library, and its gate against the committed ngspice means; a library written
    // with cells left out that are not pending is still checked, and fails at the end
    let first_mean = crate::write::write_mean_leaving(&context, &grid_missed, &[]);
    let mean_path = context.build.join("lib").join(format!("{}.lib", crate::write::mean_library_name(&context)));
    let library = crate::meancheck::read_mean_library(&mean_path)?;
    let in_mean: Vec<String> =
        context.cells.iter().filter(|c| library.model.cells.iter().any(|m| m.name == c.full)).map(|c| c.name.clone()).collect();
    let mean_context = Context::new(&context.config_path, &context.build, &corner)?.only(&in_mean)?;
    let sources = source_digests(Path::new("."))?;
    let mut measured = Vec::new();
    let mut no_mean = Vec::new();
    for cell in &mean_context.cells {
        let path = step_path(&folder, &corner, Step::Mean, &cell.name);
        let file: Option<StepFile<MeanBody>> = read_step(&path, Step::Mean, &cell.name, &corner)?;
        let key = file.as_ref().and_then(|f| current_key(&mean_context, &folder, &sources, Step::Mean, cell, &f.body.seeds).ok());
        match file {
            Some(f) if key.as_deref() == Some(f.key.as_str()) => {
                if f.body.seeds != library.seeds || f.body.section != library.section {
                    return Err(format!("{}: means over seeds {} of {}, the mean library's over {} of {}", path.display(), seed_list_text(&f.body.seeds), f.body.section, seed_list_text(&library.seeds), library.section));
                }
                measured.extend(f.body.arcs);
            }
            Some(_) => {
                unlisted.extend([stale_key(&corner, Step::Mean, &cell.name)].into_iter().filter(|k| !pending.contains(k)));
                no_mean.push(cell.name.clone());
            }
            None => no_mean.push(cell.name.clone()),
        }
    }
    let axes = crate::meancheck::library_axes(&mean_context, &library.model)?;
    let checked: Vec<&crate::meancheck::ArcAxes> = axes.iter().filter(|a| !no_mean.contains(&a.cell)).collect();
    let arcs: Vec<CheckArc> = measured
        .iter()
        .map(|m| CheckArc { cell: m.cell.clone(), label: m.label.clone(), points: m.points.iter().map(|p| [p.transition, p.load]).collect() })
        .collect();
    let owned: Vec<crate::meancheck::ArcAxes> = checked.into_iter().cloned().collect();
    crate::meancheck::check_points_of(&arcs, &owned, 2).map_err(|e| format!("{}: {e}", release_points_path(&corner).display()))?;
    let checks = crate::meancheck::compare(&mean_context, &library.model, &measured)?;
    let mut left_out: Vec<(String, String, String)> = Vec::new();
    for check in &checks {
        println!("lib {corner}: mean check {} {}: {}", check.cell, check.label, if check.passed { "pass".to_string() } else { check.miss() });
        if !check.passed {
            left_out.push((check.cell.clone(), check.label.clone(), format!("the mean check against ngspice missed: {}", check.miss())));
        }
    }
    for cell in &mean_context.cells {
        if no_mean.contains(&cell.name) {
            for arc in &cell.arcs {
                left_out.push((cell.name.clone(), arc.label(), "no current mean step, so its means are not checked against ngspice".to_string()));
            }
        }
    }
    let missed = checks.iter().filter(|c| !c.passed).count();
    let mean_written = if left_out.is_empty() { Ok(mean_path.clone()) } else { crate::write::write_mean_leaving(&context, &grid_missed, &left_out) };

    // both libraries as OpenSTA and Yosys read them
    let nominal_path = context.build.join("lib").join(format!("{}.lib", context.library_name()));
    let tools = tool_checks(&nominal_path, &mean_path, &context.build.join("release_tools"));

    let mut faults = Vec::new();
    if let Err(e) = written {
        faults.push(e);
    }
    if let Err(e) = first_mean {
        faults.push(e);
    }
    if let Err(e) = mean_written {
        faults.push(e);
    }
    if missed > 0 {
        faults.push(format!("the mean check missed {missed} arcs, left out of the mean library"));
    }
    match tools {
        // a library without a buffer stands pending by the mapping's key
        Err(e) if e.ends_with(NO_BUFFER) && !e.contains("; ") && pending.contains(&map_key(&corner)) => {
            println!("lib {corner}: not mapped by Yosys ({}): {e}", map_key(&corner));
        }
        Err(e) => faults.push(e),
        Ok(()) => {}
    }
    if !unlisted.is_empty() {
        faults.push(format!("left out but not on signoff/pending: {}", unlisted.join(", ")));
    }
    if !faults.is_empty() {
        return Err(faults.join("; "));
    }
    println!("lib {corner}: assembled the release libraries from {}", folder.join(&corner).display());
    Ok(())
}

/// Lines of a tool's output that warn or report an error.
fn complaints(text: &str) -> Vec<&str> {
    text.lines().filter(|l| l.contains("Warning") || l.contains("Error") || l.contains("ERROR")).collect()
}

fn tool(program: &str, args: &[&str], folder: &Path) -> Result<String, String> {
    let output = std::process::Command::new(program)
        .args(args)
        .current_dir(folder)
        .output()
        .map_err(|e| format!("{program} could not be started from PATH: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join(format!("{program}.log")), &text).map_err(|e| e.to_string())?;
    if !output.status.success() {
        return Err(format!("{program} in {} gave {}", folder.display(), output.status));
    }
    Ok(text)
}

/// OpenSTA reads the nominal library in POCV normal mode and the mean library without a
/// warning, and Yosys maps the 4-bit adder of tests/cases/adder4.v onto the nominal library
/// with abc, every mapped instance one of its cells.
/// Why Yosys maps nothing onto a library: its `abc -liberty` fails on one without a buffer.
pub const NO_BUFFER: &str = "no buffer, so Yosys's abc -liberty cannot map the 4-bit adder onto it";

/// Pending key of the Yosys mapping of a corner's release library.
pub fn map_key(corner: &str) -> String {
    format!("cumdelay:release_map:{corner}")
}

/// Whether a library holds a buffer: a cell of one input whose output's function is that
/// input.
pub fn holds_buffer(library: &liberty::Group) -> bool {
    let text = |pin: &liberty::Group, name: &str| pin.simple(name).map(|s| s.value.text.trim_matches(|c| c == '"' || c == '(' || c == ')' || c == ' ').to_string());
    library.groups("cell").any(|cell| {
        let inputs: Vec<&str> = cell.groups("pin").filter(|p| text(p, "direction").as_deref() == Some("input")).filter_map(|p| p.name()).collect();
        inputs.len() == 1 && cell.groups("pin").any(|p| text(p, "function").as_deref() == Some(inputs[0]))
    })
}

pub fn tool_checks(nominal: &Path, mean: &Path, folder: &Path) -> Result<(), String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let folder = crate::lvfcheck::absolute(folder)?;
    let (nominal, mean) = (crate::lvfcheck::absolute(nominal)?, crate::lvfcheck::absolute(mean)?);
    let adder = crate::lvfcheck::absolute(Path::new("tests/cases/adder4.v"))?;
    let mut faults = Vec::new();
    for (path, pocv) in [(&nominal, true), (&mean, false)] {
        let script = folder.join(if pocv { "read_nominal.tcl" } else { "read_mean.tcl" });
        let body = format!(
            "{}read_liberty {{{}}}\nputs \"cells [llength [get_lib_cells */*]]\"\n",
            if pocv { "sta::set_pocv_mode normal\n" } else { "" },
            path.display()
        );
        std::fs::write(&script, body).map_err(|e| e.to_string())?;
        let text = tool("sta", &["-no_init", "-no_splash", "-exit", &script.display().to_string()], &folder)?;
        let found = complaints(&text);
        println!("lib: OpenSTA read {}{} with {} warnings", path.display(), if pocv { " in POCV normal mode" } else { "" }, found.len());
        if !found.is_empty() {
            faults.push(format!("OpenSTA warned on {}: {}", path.display(), found[0]));
        }
    }

    let group = liberty::read_file(&nominal).map_err(|e| e.to_string())?;
    let cells: Vec<String> = group.groups("cell").filter_map(|c| c.name().map(str::to_string)).collect();
    if !holds_buffer(&group) {
        faults.push(format!("{}: {NO_BUFFER}", nominal.display()));
        return Err(faults.join("; "));
    }
    let mapped = folder.join("adder4.json");
    let script = format!(
        "read_verilog {}; synth -flatten -top adder4; abc -liberty {}; opt_clean; write_json {}",
        adder.display(),
        nominal.display(),
        mapped.display()
    );
    let text = tool("yosys", &["-q", "-p", &script], &folder)?;
    let found = complaints(&text);
    if !found.is_empty() {
        faults.push(format!("Yosys warned on the adder mapping: {}", found[0]));
    }
    let json: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(&mapped).map_err(|e| format!("{}: {e}", mapped.display()))?).map_err(|e| e.to_string())?;
    let instances = json["modules"]["adder4"]["cells"].as_object().ok_or(format!("{}: no module adder4 with cells", mapped.display()))?;
    let foreign: Vec<String> = instances
        .values()
        .filter_map(|c| c["type"].as_str())
        .filter(|t| !cells.iter().any(|c| c == t))
        .map(str::to_string)
        .collect();
    println!("lib: Yosys mapped the 4-bit adder onto {} instances of {}", instances.len(), nominal.display());
    if instances.is_empty() {
        faults.push("Yosys mapped the 4-bit adder onto no instance".to_string());
    }
    if !foreign.is_empty() {
        faults.push(format!("the mapped adder holds cells that are not in the library: {}", foreign.join(", ")));
    }
    if faults.is_empty() { Ok(()) } else { Err(faults.join("; ")) }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn parts() -> KeyParts {
        KeyParts {
            step:     "grid".into(),
            settings: "cell inv_2".into(),
            seeds:    "1-200".into(),
            needs:    vec!["a".repeat(64)],
            tables:   vec!["t1".into(), "t2".into()],
            draws:    vec!["d1".into()],
            inputs:   vec![],
            sources:  vec![("crates/solver/src/lib.rs".into(), "s1".into())],
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("cumdelay-release-{}", std::process::id())).join(name);
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn file(key: &str) -> StepFile<GridBody> {
        StepFile {
            format:       FORMAT,
            step:         "grid".into(),
            cell:         "inv_2".into(),
            corner:       "tt_025C_0v30".into(),
            seeds:        "1-200".into(),
            key:          key.into(),
            command:      "cumdelay release".into(),
            wall_seconds: 12.345678901,
            threads:      2,
            body:         GridBody { seeds: (1..=200).collect(), transients: 7, arcs: vec![] },
        }
    }

    #[test]
    fn numbers_keep_six_significant_digits_and_counts_stay_whole() {
        let mut value = serde_json::json!({"x": 1.23456789e-4, "n": 200, "v": [0.1234564999, -98765.4321]});
        round_numbers(&mut value);
        assert_eq!(value["x"].as_f64(), Some(1.23457e-4));
        assert_eq!(value["n"].as_u64(), Some(200));
        assert_eq!(value["v"][0].as_f64(), Some(0.123456));
        assert_eq!(value["v"][1].as_f64(), Some(-98765.4));
    }

    #[test]
    fn a_written_step_reads_back_and_a_garbled_or_half_written_one_fails() {
        let dir = scratch("files");
        let path = step_path(&dir, "tt_025C_0v30", Step::Grid, "inv_2");
        let key = "c".repeat(64);
        write_step(&path, &file(&key)).unwrap();
        let back: StepFile<GridBody> = read_step(&path, Step::Grid, "inv_2", "tt_025C_0v30").unwrap().unwrap();
        assert_eq!((back.key, back.wall_seconds, back.body.transients), (key.clone(), 12.3457, 7));
        assert!(!with_suffix(&path, ".tmp").exists(), "the temporary file is renamed");

        // another step or cell, and a missing file, which is none
        assert!(read_step::<GridBody>(&path, Step::Mean, "inv_2", "tt_025C_0v30").is_err());
        assert!(read_step::<GridBody>(&path, Step::Grid, "nand2_1", "tt_025C_0v30").is_err());
        assert!(read_step::<GridBody>(&dir.join("none.json.gz"), Step::Grid, "inv_2", "tt_025C_0v30").unwrap().is_none());

        // a file cut short, as a write that stopped half way would leave it, one whose JSON
        // is cut short inside a whole gzip stream, plain JSON under the compressed name, and a
        // bad key
        let bytes = std::fs::read(&path).unwrap();
        std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
        let error = read_step::<GridBody>(&path, Step::Grid, "inv_2", "tt_025C_0v30").unwrap_err();
        assert!(error.contains("garbled step file"), "{error}");
        let text = serde_json::to_string(&file(&key)).unwrap();
        let mut encoder = GzEncoder::new(Vec::new(), Compression::best());
        encoder.write_all(text[..text.len() / 2].as_bytes()).unwrap();
        std::fs::write(&path, encoder.finish().unwrap()).unwrap();
        let error = read_step::<GridBody>(&path, Step::Grid, "inv_2", "tt_025C_0v30").unwrap_err();
        assert!(error.contains("garbled step file"), "{error}");
        std::fs::write(&path, &text).unwrap();
        let error = read_step::<GridBody>(&path, Step::Grid, "inv_2", "tt_025C_0v30").unwrap_err();
        assert!(error.contains("garbled step file"), "{error}");
        write_step(&path, &file("not a key")).unwrap();
        assert!(read_step::<GridBody>(&path, Step::Grid, "inv_2", "tt_025C_0v30").unwrap_err().contains("garbled key"));
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn a_plain_step_file_is_refused_until_repacked_with_its_values_and_key() {
        let dir = scratch("repack");
        let corner = dir.join("tt_025C_0v30");
        std::fs::create_dir_all(&corner).unwrap();
        let key = "d".repeat(64);
        let mut plain = file(&key);
        plain.format = 1;
        let mut value = serde_json::to_value(&plain).unwrap();
        round_numbers(&mut value);
        std::fs::write(corner.join("grid_inv_2.json"), serde_json::to_string(&value).unwrap()).unwrap();
        let path = step_path(&dir, "tt_025C_0v30", Step::Grid, "inv_2");
        let error = read_step::<GridBody>(&path, Step::Grid, "inv_2", "tt_025C_0v30").unwrap_err();
        assert!(error.contains("--repack"), "{error}");

        assert_eq!(repack(&corner).unwrap(), vec![path.clone()]);
        assert!(!corner.join("grid_inv_2.json").exists());
        let back: StepFile<serde_json::Value> = read_step(&path, Step::Grid, "inv_2", "tt_025C_0v30").unwrap().unwrap();
        assert_eq!((back.format, back.key.as_str(), &back.body), (FORMAT, key.as_str(), &value["body"]));
        assert!(repack(&corner).unwrap().is_empty(), "nothing is left to repack");

        // a plain file of another layout, a garbled one and one under another step's name fail
        for (name, text) in [
            ("grid_inv_2.json", serde_json::to_string(&file(&key)).unwrap()),
            ("grid_inv_2.json", "{\"format\": 1".to_string()),
            ("mean_inv_2.json", serde_json::to_string(&value).unwrap()),
        ] {
            let _ = std::fs::remove_file(&path);
            std::fs::write(corner.join(name), text).unwrap();
            assert!(repack(&corner).is_err(), "{name}");
            std::fs::remove_file(corner.join(name)).unwrap();
        }
        let _ = std::fs::remove_dir_all(&dir);
    }

    /// A grid body of one arc whose every number differs from another arc's.
    fn grid_arc(label: &str, scale: f64) -> GridArc {
        let edge = GridEdge(200, 0, 0, vec![-1e-7 * scale, 3e-5 * scale, 5e-4 * scale], vec![0.02 * scale, 0.03, 0.04], vec![-2e-7, 4e-5 * scale, 6e-4]);
        GridArc {
            output:      "X".into(),
            label:       label.into(),
            transitions: vec![5e-6, 1e-5],
            loads:       vec![1e-15, 2e-15],
            rounds:      1,
            midpoints:   2,
            worst:       Midpoint { transition: 7.5e-6, load: 1.5e-15, quantity: "cell_rise".into(), error: 0.01 * scale, table: 1e-4, reference: 1.01e-4 },
            misses:      vec![],
            points:      vec![vec![GridPoint(1e-3 * scale, edge.clone(), edge.clone()); 2]; 2],
        }
    }

    #[test]
    fn grid_parts_merge_in_the_cells_order_only_when_each_arc_is_in_one_part() {
        let order: Vec<String> = ["A_B0", "A_B1", "B_A0"].map(String::from).to_vec();
        let body = |labels: &[(&str, f64)], transients: usize| GridBody {
            seeds: (1..=200).collect(),
            transients,
            arcs: labels.iter().map(|(l, k)| grid_arc(l, *k)).collect(),
        };
        let whole = body(&[("A_B0", 1.0), ("A_B1", 2.0), ("B_A0", 3.0)], 60);
        // parts in either order give the whole, arcs in the cell's order
        for parts in [
            vec![body(&[("B_A0", 3.0)], 25), body(&[("A_B0", 1.0), ("A_B1", 2.0)], 35)],
            vec![body(&[("A_B0", 1.0), ("A_B1", 2.0)], 35), body(&[("B_A0", 3.0)], 25)],
        ] {
            let merged = merge_parts(&order, &parts).unwrap();
            assert_eq!(serde_json::to_value(&merged).unwrap(), serde_json::to_value(&whole).unwrap());
        }
        // an arc in no part, in two parts, one the cell lacks, and parts of other seeds fail
        assert!(merge_parts(&order, &[body(&[("A_B0", 1.0), ("A_B1", 2.0)], 35)]).unwrap_err().contains("B_A0"));
        assert!(merge_parts(&order, &[body(&[("A_B0", 1.0), ("A_B1", 2.0)], 35), body(&[("B_A0", 3.0), ("A_B1", 2.0)], 25)]).is_err());
        assert!(merge_parts(&order, &[body(&[("A_B0", 1.0), ("A_B1", 2.0), ("B_A0", 3.0), ("C_A0", 4.0)], 60)]).unwrap_err().contains("C_A0"));
        let mut other = body(&[("B_A0", 3.0)], 25);
        other.seeds = (1..=50).collect();
        assert!(merge_parts(&order, &[body(&[("A_B0", 1.0), ("A_B1", 2.0)], 35), other]).is_err());
        assert!(merge_parts(&order, &[]).is_err());

        // a part's key follows its arcs and the cell's grid key
        let key = "e".repeat(64);
        let a = part_key(&key, &order[..2]);
        assert_ne!(a, part_key(&key, &order[..1]));
        assert_ne!(a, part_key(&"f".repeat(64), &order[..2]));
        assert_eq!(a.len(), 64);
    }

    /// The committed nominal tables of a release cell, each arc's axes cut to the values at
    /// `keep`, so that a small grid refines from them.
    fn small_char(cell: &str, keep: &[usize]) -> CellChar {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let path = step_path(&root.join("lib/release"), "tt_025C_0v30", Step::Nominal, cell);
        let file: StepFile<NominalBody> = read_step(&path, Step::Nominal, cell, "tt_025C_0v30").unwrap().unwrap();
        let mut char = file.body.char(cell);
        fn pick<T: Clone>(values: &[T], keep: &[usize]) -> Vec<T> {
            keep.iter().map(|&k| values[k].clone()).collect()
        }
        for arc in &mut char.arcs {
            arc.transitions = pick(&arc.transitions, keep);
            arc.loads = pick(&arc.loads, keep);
            arc.values = pick(&arc.values, keep).iter().map(|row| pick(row, keep)).collect();
            arc.windows = pick(&arc.windows, keep).iter().map(|row| pick(row, keep)).collect();
        }
        char
    }

    #[test]
    fn a_grid_split_into_two_arc_groups_gives_the_unsplit_grid() {
        // a second computation on a small configuration: nand2_1 at 0.3 V from 3 x 3 nominal
        // axes (every third value, so that each arc refines over its own rounds) at seeds 1
        // to 6, its two arcs run together and as two parts on the solver
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let build = scratch("grid_parts");
        let mut context = Context::new(&root.join("config/cumdelay.toml"), &build, "tt_025C_0v30").unwrap().only(&["nand2_1".to_string()]).unwrap();
        context.setup.decks = root.join("decks");
        let cell = context.cells[0].clone();
        let corner = context.setup.corner.clone();

        // the device tables from the folder that the other crates' ngspice tests share,
        // swept where it lacks them
        let target = std::env::var_os("CARGO_TARGET_DIR").map_or(root.join("target"), PathBuf::from);
        let folder = target.join("tmp").join("devtab-ngspice");
        let runner = ngspice::Runner::new(folder.join("run"), folder.join("cache"));
        let store = devtab::Store::new(&context.setup.models, &root.join("decks"), runner, &folder.join("tables"));
        let tables = solver::TableSet {
            tables: crate::tables::sizes_of(std::iter::once(&cell.subckt))
                .into_iter()
                .map(|device| {
                    let spec = devtab::TableSpec { device, temp: corner.temp, section: corner.section.clone(), range: devtab::Range::for_supply(corner.vdd) };
                    std::sync::Arc::new(store.table(&spec).unwrap().table)
                })
                .collect(),
        };

        let seeds: Vec<u64> = (1..=6).collect();
        let char = small_char("nand2_1", &[0, 3, 6]);
        let draws = charz::draws::record_draws(&context.setup, &cell, &seeds).unwrap();
        let whole = grid_body(&context, &tables, &cell, &char, &draws, &seeds).unwrap();
        let order: Vec<String> = char.arcs.iter().map(|a| a.label.clone()).collect();
        assert_eq!(order, ["A", "B"]);

        // the parts in the order B, A, each from the cell and tables cut to its arc
        let mut parts = Vec::new();
        for label in order.iter().rev() {
            let (part_cell, part_char) = arc_subset(&cell, &char, std::slice::from_ref(label)).unwrap();
            assert_eq!((part_cell.arcs.len(), part_char.arcs[0].label.as_str()), (1, label.as_str()));
            parts.push(grid_body(&context, &tables, &part_cell, &part_char, &draws, &seeds).unwrap());
        }
        let merged = merge_parts(&order, &parts).unwrap();
        let mut a = serde_json::to_value(&whole).unwrap();
        let mut b = serde_json::to_value(&merged).unwrap();
        round_numbers(&mut a);
        round_numbers(&mut b);
        assert!(whole.transients > 0 && whole.arcs.iter().all(|arc| arc.rounds > 1), "the axes refine");
        assert_eq!(a, b, "the merged parts differ from the unsplit grid");

        // a label the cell lacks, one named twice and none at all fail
        assert!(arc_subset(&cell, &char, &["C".to_string()]).unwrap_err().contains("no arc C"));
        assert!(arc_subset(&cell, &char, &["A".to_string(), "A".to_string()]).is_err());
        assert!(arc_subset(&cell, &char, &[]).is_err());
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn a_key_taken_with_the_folder_of_decks_is_rewritten_only_where_it_is_that_key() {
        let (now, before) = ("a".repeat(64), "b".repeat(64));
        assert_eq!(rekeyed(&before, Some(&now), Some(&before)), Some(now.clone()));
        // this build's own key, another key, and keys that cannot be computed stay
        assert_eq!(rekeyed(&now, Some(&now), Some(&before)), None);
        assert_eq!(rekeyed(&"c".repeat(64), Some(&now), Some(&before)), None);
        assert_eq!(rekeyed(&before, None, Some(&before)), None);
        assert_eq!(rekeyed(&before, Some(&now), None), None);

        // the folder's digests hold a deck that no step names, and a folder in it fails
        let root = scratch("deck_folder");
        for file in SOURCE_FILES {
            std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
            std::fs::write(root.join(file), file).unwrap();
        }
        for dir in SOURCE_DIRS {
            std::fs::create_dir_all(root.join(dir)).unwrap();
        }
        let named = source_digests(&root).unwrap();
        assert_eq!(folder_deck_digests(&root).unwrap(), named);
        std::fs::write(root.join("decks/static.sp"), "a deck no step reads").unwrap();
        let folder = folder_deck_digests(&root).unwrap();
        assert_eq!(folder.len(), named.len() + 1);
        assert!(folder.iter().any(|(name, _)| name == "decks/static.sp"));
        assert_eq!(source_digests(&root).unwrap(), named);
        std::fs::create_dir_all(root.join("decks/more")).unwrap();
        assert!(folder_deck_digests(&root).is_err());
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn a_grid_misses_where_a_point_passes_0_05_or_has_no_figure_on_either_edge() {
        let body = |rise: f64, fall: f64| {
            let mut arc = grid_arc("A", 1.0);
            arc.points[1][0].1 .4[0] = rise;
            arc.points[0][1].2 .4[0] = fall;
            GridBody { seeds: (1..=200).collect(), transients: 8, arcs: vec![arc] }
        };
        assert!(grid_misses(&body(0.05, 0.0499)).is_empty());
        assert_eq!(grid_misses(&body(0.0501, 0.02)), vec!["A rise at 1 of 4 points, worst 0.0501".to_string()]);
        assert_eq!(grid_misses(&body(0.02, 0.0501)), vec!["A fall at 1 of 4 points, worst 0.0501".to_string()]);
        assert_eq!(grid_misses(&body(f64::NAN, 0.02)), vec!["A rise at 1 of 4 points, worst NaN".to_string()]);
        let mut empty = body(0.02, 0.02);
        empty.arcs[0].points[1][1].1 .4.clear();
        assert_eq!(grid_misses(&empty).len(), 1, "a point without figures misses");

        // two misses on one edge give the larger, in either order
        for (first, second) in [(0.061, 0.072), (0.072, 0.061)] {
            let mut two = body(first, 0.02);
            two.arcs[0].points[1][1].1 .4[0] = second;
            assert_eq!(grid_misses(&two), vec!["A rise at 2 of 4 points, worst 0.0720".to_string()]);
        }
    }

    #[test]
    fn a_grid_just_past_0_05_gives_its_count_worst_figure_and_point_as_the_reason() {
        let body = |rise: f64| {
            let mut arc = grid_arc("A", 1.0);
            arc.points[1][0].1 .4[0] = rise;
            GridBody { seeds: (1..=200).collect(), transients: 8, arcs: vec![arc] }
        };
        assert_eq!(grid_miss_reason(&body(0.05)), None);
        assert_eq!(grid_miss_reason(&body(0.0499)), None);
        let past = "at 1 of 8 points (A rise, worst 0.0501 at 1.000e-5 s and 1.000e-15 F)";
        assert_eq!(grid_miss_reason(&body(0.0501)).unwrap(), format!("the shifted IG of its grid misses 0.05 {past}"));

        // a point without its figure misses, and each arc names its own worst
        let mut two = body(0.0501);
        let mut other = grid_arc("B", 1.0);
        other.points[0][1].2 .4.clear();
        two.arcs.push(other);
        assert_eq!(
            grid_miss_reason(&two).unwrap(),
            format!("the shifted IG of its grid misses 0.05 {past} and at 1 of 8 points (B fall, worst NaN at 5.000e-6 s and 2.000e-15 F)")
        );
    }

    #[test]
    fn a_library_holds_a_buffer_only_where_an_output_repeats_its_one_input() {
        let library = |cells: &str| liberty::parse_str(&format!("library (l) {{\n{cells}}}\n")).unwrap();
        let cell = |name: &str, inputs: &[&str], function: &str| {
            let pins: String = inputs.iter().map(|p| format!("pin ({p}) {{ direction : \"input\"; }}\n")).collect();
            format!("cell ({name}) {{\n{pins}pin (X) {{ direction : \"output\"; function : \"{function}\"; }}\n}}\n")
        };
        assert!(holds_buffer(&library(&cell("buf", &["A"], "A"))));
        assert!(holds_buffer(&library(&(cell("inv", &["A"], "!A") + &cell("buf", &["A"], "(A)")))));
        assert!(!holds_buffer(&library(&cell("inv", &["A"], "!A"))));
        assert!(!holds_buffer(&library(&cell("and2", &["A", "B"], "A"))), "two inputs");
        assert!(!holds_buffer(&library(&cell("buf", &["A"], "B"))), "another pin");
        assert!(!holds_buffer(&library("")));
    }

    #[test]
    fn step_files_just_past_the_corner_limit_fail() {
        let dir = scratch("size");
        std::fs::write(dir.join("a.json"), vec![b' '; 1_000_000]).unwrap();
        std::fs::write(dir.join("b.json"), vec![b' '; (STEP_BYTES_LIMIT - 1_000_000) as usize]).unwrap();
        assert_eq!(corner_bytes(&dir).unwrap(), STEP_BYTES_LIMIT);
        std::fs::write(dir.join("c.json"), b" ").unwrap();
        assert!(corner_bytes(&dir).is_err());
        assert_eq!(corner_bytes(&dir.join("none")).unwrap(), 0);
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn source_digests_follow_the_step_sources_and_no_other_file() {
        let root = scratch("sources");
        for dir in SOURCE_DIRS {
            std::fs::create_dir_all(root.join(dir)).unwrap();
            std::fs::write(root.join(dir).join("lib.rs"), dir).unwrap();
        }
        for file in SOURCE_FILES {
            std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
            std::fs::write(root.join(file), file).unwrap();
        }
        let base = source_digests(&root).unwrap();
        std::fs::write(root.join("decks/static.sp"), "a deck no step reads").unwrap();
        std::fs::create_dir_all(root.join("crates/liberty/src")).unwrap();
        std::fs::write(root.join("crates/liberty/src/lib.rs"), "unrelated").unwrap();
        std::fs::write(root.join("README.md"), "unrelated").unwrap();
        std::fs::write(root.join("crates/cumdelay/src/write.rs"), "unrelated").unwrap();
        assert_eq!(source_digests(&root).unwrap(), base);
        std::fs::write(root.join("crates/solver/src/lib.rs"), "changed").unwrap();
        assert_ne!(source_digests(&root).unwrap(), base);
        std::fs::write(root.join("crates/solver/src/lib.rs"), "crates/solver/src").unwrap();
        std::fs::write(root.join("decks/montecarlo.sp"), "changed").unwrap();
        assert_ne!(source_digests(&root).unwrap(), base);
        std::fs::remove_file(root.join("crates/cumdelay/src/gridstats.rs")).unwrap();
        assert!(source_digests(&root).is_err());
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn a_grid_edge_gives_back_its_quantiles_and_means() {
        let delay = Shifted { gamma: 1e-5, mu: 2e-4, lambda: 2e-2, normal_limit: false, mean: 2.1e-4, sd: (8e-12f64 / 2e-2).sqrt() };
        let slew = Shifted { gamma: 0.0, mu: 1e-4, lambda: 1e-2, normal_limit: false, mean: 1e-4, sd: (1e-12f64 / 1e-2).sqrt() };
        let (early, late) = quantiles(&delay, 200).unwrap();
        let edge = EdgeStats {
            n: 200,
            slow: 0,
            failed: 0,
            mean_delay: Some(delay.mean),
            mean_slew: Some(slew.mean),
            delay: delay.clone(),
            figures: FamilyFigures { shifted: Some(PointFigures { average: 0.02, pointwise_max: 0.05, ks: 0.06 }), plain: None, lognormal: None, normal: None },
            early,
            late,
            slew: slew.clone(),
            slew_early: 0.0,
            slew_late: 0.0,
        };
        let back = GridEdge::of(&edge).stats().unwrap();
        assert!((back.early - stats::ig_quantile(LOW_TAIL, 2e-4, 2e-2).unwrap() - 1e-5).abs() < 1e-15);
        assert!((back.late - late).abs() < 1e-15 && back.early < back.delay.mean && back.delay.mean < back.late);
        assert_eq!((back.mean_delay, back.delay.mean), (Some(2.1e-4), 2.1e-4));
        assert_eq!(back.figures.shifted.map(|f| f.ks), Some(0.06));

        // with a failed sample no sample mean stands
        let failed = GridEdge(200, 0, 1, shifted_values(&delay), vec![], shifted_values(&slew)).stats().unwrap();
        assert_eq!((failed.mean_delay, failed.figures.shifted), (None, None));
        // a normal limit keeps its mean and sd; a garbled parameter list fails
        let normal = Shifted { gamma: -1.0, mu: 1.0, lambda: 1e9, normal_limit: true, mean: 3e-4, sd: 2e-5 };
        let back = GridEdge(50, 0, 0, shifted_values(&normal), vec![], shifted_values(&slew)).stats().unwrap();
        assert!(back.delay.normal_limit && (back.late - 3e-4 - 3.0 * 2e-5).abs() < 1e-9);
        assert!(GridEdge(50, 0, 0, vec![1.0, 2.0], vec![], shifted_values(&slew)).stats().is_err());
    }

    fn reference(failed: usize) -> ReferenceBody {
        use crate::write::placement_tests::edge_fit;
        ReferenceBody {
            section:         "tt_mm".into(),
            seeds:           (1..=50).collect(),
            points:          vec![],
            fits:            vec![edge_fit("rise", failed), edge_fit("fall", 0)],
            held_out:        vec![],
            pairs:           vec![],
            large:           vec![],
            ngspice_seconds: 0.0,
            draws_seconds:   0.0,
            replay_seconds:  0.0,
            large_seconds:   0.0,
        }
    }

    #[test]
    fn a_cell_with_one_failed_reference_sample_gets_no_grid_and_is_listed_with_its_count() {
        let why = grid_allowed(&reference(1), "inv_2").unwrap_err();
        assert!(why.contains("A rise: ngspice 1 of 50"), "{why}");
        assert!(grid_allowed(&reference(0), "inv_2").is_ok());
    }

    #[test]
    fn a_file_with_another_key_is_stale_and_one_without_its_needs_too() {
        let (a, b) = ("a".repeat(64), "b".repeat(64));
        assert_eq!(judge(Some(&a), Some(&a)), State::Current);
        assert_eq!(judge(Some(&a), Some(&b)), State::Stale);
        assert_eq!(judge(Some(&b), Some(&a)), State::Stale);
        assert_eq!(judge(Some(&a), None), State::Stale);
        assert_eq!(judge(None, Some(&a)), State::Missing);
    }

    #[test]
    fn the_held_out_figure_judges_the_ci_fit_against_the_later_seeds_only() {
        use charz::montecarlo::{ArcSample, EdgeSample};
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let build = scratch("held_out");
        let context = Context::new(&root.join("config/cumdelay.toml"), &build, "tt_025C_0v30").unwrap();
        let sample = |seed: u64, delay: f64| {
            let edge = EdgeSample::Switched(Edge { delay, slew: 0.5 * delay });
            Sample { section: "tt_mm".into(), seed, arcs: vec![ArcSample { rise: edge, fall: edge, window: 1e-2, dc: [0.0, 0.3] }], delvto: Default::default() }
        };
        let mut rng = stats::Rng::new(3);
        let mut samples: Vec<Sample> = (1..=CI_SEEDS).map(|seed| sample(seed, rng.ig(1e-4, 2e-4).unwrap())).collect();
        // five later seeds, far slower than the fitted ones
        let later = [3.1e-4, 2.2e-4, 4.0e-4, 2.6e-4, 3.4e-4];
        samples.extend(later.iter().enumerate().map(|(k, d)| sample(CI_SEEDS + 1 + k as u64, *d)));
        let point = RefPoint {
            output:     "Y".into(),
            label:      "A".into(),
            pin:        "A".into(),
            when:       None,
            transition: 5e-6,
            load:       1.1e-14,
            window:     1e-2,
            table:      EdgePair { rise: Edge { delay: 1e-4, slew: 5e-5 }, fall: Edge { delay: 1e-4, slew: 5e-5 } },
        };
        let held = held_out(&context.setup, &point, 0, &samples).unwrap();
        assert_eq!((held.len(), held[0].fitted.as_str(), held[0].judged.as_str()), (2, "1-50", "51-55"));

        // by hand: the fitted shifted IG's CDF at the five sorted later delays against the
        // empirical CDF's midpoints (i - 0.5)/5
        let family = &held[0].fits.shifted;
        let s = family.parameters().unwrap();
        let mut sorted = later.to_vec();
        sorted.sort_by(f64::total_cmp);
        let hand: f64 = sorted
            .iter()
            .enumerate()
            .map(|(i, x)| (stats::ig_cdf(x - s.gamma, s.mu, s.lambda) - (i as f64 + 0.5) / 5.0).abs())
            .sum::<f64>()
            / 5.0;
        assert!(!s.normal_limit);
        assert!((family.judged().unwrap().average - hand).abs() < 1e-12, "{} against {hand}", family.judged().unwrap().average);
        assert!(hand > 0.3, "the later seeds lie far above the fitted ones: {hand}");

        // without later seeds there is nothing to judge
        assert!(held_out(&context.setup, &point, 0, &samples[..CI_SEEDS as usize]).is_err());
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn the_committed_step_files_of_every_corner_fit_their_limit() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../lib/release");
        let corners: Vec<PathBuf> = match std::fs::read_dir(&folder) {
            Ok(entries) => entries.map(|e| e.unwrap().path()).filter(|p| p.is_dir()).collect(),
            Err(_) => Vec::new(),
        };
        for corner in corners {
            let bytes = corner_bytes(&corner).unwrap();
            assert!(bytes <= STEP_BYTES_LIMIT, "{}: {bytes} bytes", corner.display());
        }
    }

    #[test]
    fn the_key_changes_with_the_seeds_a_table_key_or_a_source() {
        let base = step_key(&parts());
        assert_eq!(base, step_key(&parts()));
        let mut p = parts();
        p.seeds = "1-50".into();
        assert_ne!(step_key(&p), base);
        let mut p = parts();
        p.tables[1] = "t3".into();
        assert_ne!(step_key(&p), base);
        let mut p = parts();
        p.sources[0].1 = "s2".into();
        assert_ne!(step_key(&p), base);
        let mut p = parts();
        p.needs[0] = "b".repeat(64);
        assert_ne!(step_key(&p), base);
    }
}
