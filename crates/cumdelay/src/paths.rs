// ---------------------------------------------------------------------------
// paths.rs : chains timed as paths in OpenSTA against ngspice's nominal chain
// ---------------------------------------------------------------------------

use crate::chain::{chains, edge_word};
use crate::chainstep::{output_edges, switched_rows, ChainRun, SolverEdge};
use crate::composition::{linear_model, Model};
use crate::context::{load, save, Context};
use crate::gridstats::QUANTILE;
use crate::lvfcheck::{absolute, library_units, parse_tagged, relative_error, run_script, tcl_word, Arrivals, Quantiles};
use crate::pending::{listed, read_keys};
use crate::report::{report_path, TimeUnit};
use charz::chain::{Chain, Placed, INPUT_NET};
use charz::cell::SUPPLY_PORTS;
use charz::montecarlo::{EdgeSample, Sample};
use liberty::Group;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// OpenSTA's nominal path delay must lie within this share of ngspice's nominal chain.
pub const PATH_BOUND: f64 = 0.10;

/// A class of case paths may take a wider bound than PATH_BOUND, with its measured reason,
/// up to this one.
pub const WIDEST_BOUND: f64 = 2.0 * PATH_BOUND;

/// Script that `sta` sources after the prelude, from the workspace root.
pub const SCRIPT: &str = "sta/chain_path.tcl";

/// Module name of every chain netlist.
const TOP: &str = "chain_top";

/// The nominal early and late arrivals of one path may differ by this share at most; they
/// are the same path's arrival.
const NOMINAL_SPREAD: f64 = 1e-9;

/// What `cumdelay paths` was asked for.
pub struct PathArgs<'a> {
    pub corner:  &'a str,
    pub chains:  &'a [String],
    pub library: Option<&'a Path>,
    pub report:  Option<&'a Path>,
    /// Input transitions to time beside the reference ramp, per chain.
    pub cases:   Option<&'a Path>,
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

/// Input transitions beside the corner's reference ramp at which chains are timed, and paths
/// of mixed cells timed beside them, read from a file of tests/cases/paths/.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathCases {
    /// The corner whose library and ngspice runs the transitions are for.
    pub corner: String,
    #[serde(rename = "case", default)]
    pub cases:  Vec<PathCase>,
    #[serde(rename = "path", default)]
    pub paths:  Vec<CasePath>,
}

/// A path of single-output cells, each entered through one pin (`CELL.PIN`) with every other
/// input tied to `side`. Stage k's output (1-based) also drives the inputs that `fanout`
/// lists under "k", whose outputs are left open, and the last stage drives `load`. A path
/// of a class with a wider bound than PATH_BOUND gives it with its reason.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CasePath {
    pub name:        String,
    pub stages:      Vec<String>,
    pub side:        bool,
    #[serde(default)]
    pub fanout:      BTreeMap<String, Vec<String>>,
    pub load:        String,
    pub transitions: Vec<f64>,
    #[serde(default)]
    pub bound:       Option<f64>,
    #[serde(default)]
    pub reason:      Option<String>,
}

/// A `CELL.PIN` entry of a case path, split.
fn cell_pin(text: &str) -> Result<(&str, &str), String> {
    match text.split_once('.') {
        Some((cell, pin)) if !cell.is_empty() && !pin.is_empty() && !pin.contains('.') => Ok((cell, pin)),
        _ => Err(format!("{text} is not CELL.PIN")),
    }
}

impl CasePath {
    fn check(&self, what: &str) -> Result<(), String> {
        let named = |e: String| format!("{what}: path {}: {e}", self.name);
        if self.stages.is_empty() {
            return Err(named("no stage".into()));
        }
        for entry in self.stages.iter().chain(self.fanout.values().flatten()).chain(std::iter::once(&self.load)) {
            cell_pin(entry).map_err(named)?;
        }
        for stage in self.fanout.keys() {
            let k: usize = stage.parse().map_err(|_| named(format!("fanout stage {stage} is not a stage number")))?;
            if k.to_string() != *stage {
                return Err(named(format!("fanout stage {stage} is not written as {k}")));
            }
            if k == 0 || k > self.stages.len() {
                return Err(named(format!("fanout stage {k} is not one of stages 1 to {}", self.stages.len())));
            }
        }
        match (self.bound, self.reason.as_deref().map(str::trim)) {
            (None, None) => {}
            (Some(bound), Some(reason)) if !reason.is_empty() => {
                if !(bound > PATH_BOUND && bound <= WIDEST_BOUND) {
                    return Err(named(format!("bound {bound} is not wider than {PATH_BOUND} and at most {WIDEST_BOUND}")));
                }
            }
            _ => return Err(named("a wider bound needs its reason, and a reason its bound".into())),
        }
        check_transitions(&self.transitions, &format!("{what}: path {}", self.name))
    }

    /// The path's bound against ngspice.
    pub fn bound(&self) -> f64 {
        self.bound.unwrap_or(PATH_BOUND)
    }

    /// The path as a chain: stage k drives n`k`, the fanout and load instances hang on the
    /// stage outputs, and every side input sits at `side`.
    pub fn chain(&self, config: &charz::Config, netlist_text: &str) -> Result<Chain, String> {
        let mut cells: Vec<charz::Cell> = Vec::new();
        let mut index_of = |name: &str| -> Result<usize, String> {
            if let Some(k) = cells.iter().position(|c| c.name == name) {
                return Ok(k);
            }
            cells.push(charz::Cell::new(config, &charz::config::CellConfig { name: name.to_string() }, netlist_text)?);
            Ok(cells.len() - 1)
        };
        // instance, cell, pin, input net, and the stage number of a path stage
        let mut entries: Vec<(String, usize, String, String, Option<usize>)> = Vec::new();
        for (k, stage) in self.stages.iter().enumerate() {
            let (cell, pin) = cell_pin(stage)?;
            entries.push((format!("x{}", k + 1), index_of(cell)?, pin.to_string(), format!("n{k}"), Some(k + 1)));
        }
        for (stage, loads) in &self.fanout {
            for (j, load) in loads.iter().enumerate() {
                let (cell, pin) = cell_pin(load)?;
                entries.push((format!("xf{stage}_{}", j + 1), index_of(cell)?, pin.to_string(), format!("n{stage}"), None));
            }
        }
        let (cell, pin) = cell_pin(&self.load)?;
        entries.push(("xload".to_string(), index_of(cell)?, pin.to_string(), format!("n{}", self.stages.len()), None));

        let mut placed = Vec::new();
        let mut first_rises = Vec::new();
        let mut rises = true;
        for (name, index, pin, input, stage) in entries {
            let cell = &cells[index];
            let [output] = &cell.outputs[..] else {
                return Err(format!("path {}: {} has more than one output", self.name, cell.name));
            };
            if !cell.inputs.contains(&pin) {
                return Err(format!("path {}: {} has no input {pin}", self.name, cell.name));
            }
            let mut values: BTreeMap<String, bool> = cell.inputs.iter().map(|p| (p.clone(), self.side)).collect();
            values.insert(pin.clone(), false);
            let low = output.function.eval(&values)?;
            values.insert(pin.clone(), true);
            let high = output.function.eval(&values)?;
            if low == high {
                return Err(format!("path {}: side inputs at {} do not sensitise {}.{pin}", self.name, self.side as u8, cell.name));
            }
            let out_net = match stage {
                Some(k) => format!("n{k}"),
                None => format!("{name}_{}", output.name.to_ascii_lowercase()),
            };
            if stage.is_some() {
                rises = if high { rises } else { !rises };
                first_rises.push(rises);
            }
            let nets = cell
                .subckt
                .ports
                .iter()
                .map(|port| match SUPPLY_PORTS.iter().find(|(s, _)| s == port) {
                    Some((_, supply)) => supply.to_string(),
                    None if *port == pin => input.clone(),
                    None if *port == output.name => out_net.clone(),
                    None => (if self.side { "vpwr" } else { "vgnd" }).to_string(),
                })
                .collect();
            placed.push(Placed { name, cell: index, nets });
        }
        let outputs = (1..=self.stages.len()).map(|k| format!("n{k}")).collect();
        Ok(Chain { name: self.name.clone(), cells, placed, outputs, first_rises })
    }
}

fn check_transitions(transitions: &[f64], what: &str) -> Result<(), String> {
    if transitions.is_empty() {
        return Err(format!("{what} has no transition"));
    }
    for (j, t) in transitions.iter().enumerate() {
        if !(t.is_finite() && *t > 0.0) {
            return Err(format!("{what} transition {t} is not a positive time"));
        }
        if transitions[..j].contains(t) {
            return Err(format!("{what} lists transition {t:e} twice"));
        }
    }
    Ok(())
}

/// One chain's input transitions (20 to 80%), in seconds.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathCase {
    pub chain:       String,
    pub transitions: Vec<f64>,
}

impl PathCases {
    pub fn parse(text: &str, what: &str) -> Result<PathCases, String> {
        let cases: PathCases = toml::from_str(text).map_err(|e| format!("{what}: {e}"))?;
        if cases.cases.is_empty() && cases.paths.is_empty() {
            return Err(format!("{what}: no [[case]] and no [[path]]"));
        }
        for (k, case) in cases.cases.iter().enumerate() {
            if cases.cases[..k].iter().any(|c| c.chain == case.chain) {
                return Err(format!("{what}: chain {} has two cases", case.chain));
            }
            check_transitions(&case.transitions, &format!("{what}: chain {}", case.chain))?;
        }
        for (k, path) in cases.paths.iter().enumerate() {
            if cases.paths[..k].iter().any(|p| p.name == path.name) || cases.cases.iter().any(|c| c.chain == path.name) {
                return Err(format!("{what}: {} is named twice", path.name));
            }
            path.check(what)?;
        }
        Ok(cases)
    }

    pub fn read(path: &Path) -> Result<PathCases, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        PathCases::parse(&text, &path.display().to_string())
    }

    /// The cases must be for this run's corner and name only chains that it times.
    pub fn fit(&self, corner: &str, chains: &[&str]) -> Result<(), String> {
        if self.corner != corner {
            return Err(format!("the cases are for {}, this run times {corner}", self.corner));
        }
        let unknown: Vec<&str> = self.cases.iter().filter(|c| !chains.contains(&c.chain.as_str())).map(|c| c.chain.as_str()).collect();
        if !unknown.is_empty() {
            return Err(format!("the cases name {}, which this run does not time", unknown.join(", ")));
        }
        if let Some(path) = self.paths.iter().find(|p| chains.contains(&p.name.as_str())) {
            return Err(format!("the case path {} has the name of a chain", path.name));
        }
        Ok(())
    }

    /// The transitions of `chain` or of a case path, none where the file has no case for it.
    pub fn of(&self, chain: &str) -> &[f64] {
        let path = self.paths.iter().find(|p| p.name == chain).map(|p| &p.transitions[..]);
        self.cases.iter().find(|c| c.chain == chain).map(|c| &c.transitions[..]).or(path).unwrap_or(&[])
    }
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

/// Verilog of a chain: its input net and its last stage output on ports, every instance of
/// the chain with its signal pins (side inputs tied to constants), supplies left to the
/// library's power pins.
pub fn chain_verilog(chain: &Chain) -> Result<String, String> {
    let output = chain.outputs.last().ok_or(format!("chain {} has no output", chain.name))?;
    let mut wires: Vec<String> = Vec::new();
    let mut lines: Vec<String> = Vec::new();
    for placed in &chain.placed {
        let cell = &chain.cells[placed.cell];
        if placed.nets.len() != cell.subckt.ports.len() {
            return Err(format!("chain {}: {} has {} nets for {} ports", chain.name, placed.name, placed.nets.len(), cell.subckt.ports.len()));
        }
        let mut pins = Vec::new();
        for (port, net) in cell.subckt.ports.iter().zip(&placed.nets) {
            if SUPPLY_PORTS.iter().any(|(s, _)| s == port) {
                continue;
            }
            let signal = cell.inputs.contains(port) || cell.outputs.iter().any(|o| o.name == *port);
            if !signal {
                return Err(format!("chain {}: {} port {port} is neither a supply nor a pin", chain.name, cell.full));
            }
            let wire = match net.as_str() {
                "vpwr" => "1'b1".to_string(),
                "vgnd" => "1'b0".to_string(),
                other => {
                    if other != INPUT_NET && other != output && !wires.iter().any(|w| w == other) {
                        wires.push(other.to_string());
                    }
                    other.to_string()
                }
            };
            pins.push(format!(".{port}({wire})"));
        }
        lines.push(format!("  {} {} ({});", cell.full, placed.name, pins.join(", ")));
    }
    let mut text = String::new();
    let _ = writeln!(text, "// {}: written by cumdelay paths from its configuration entry or case", chain.name);
    let _ = writeln!(text, "module {TOP} ({INPUT_NET}, {output});");
    let _ = writeln!(text, "  input {INPUT_NET};");
    let _ = writeln!(text, "  output {output};");
    if !wires.is_empty() {
        let _ = writeln!(text, "  wire {};", wires.join(", "));
    }
    for line in lines {
        let _ = writeln!(text, "{line}");
    }
    let _ = writeln!(text, "endmodule");
    Ok(text)
}

/// The Tcl variables that sta/chain_path.tcl reads, then the script itself.
pub fn prelude(chain: &Chain, library: &Path, netlist: &Path, script: &Path, transition: f64, pocv: bool) -> Result<String, String> {
    let path = |p: &Path| tcl_word(&p.display().to_string());
    let output = chain.outputs.last().ok_or(format!("chain {} has no output", chain.name))?;
    let mut text = String::new();
    let _ = writeln!(text, "set path_library    {}", path(library)?);
    let _ = writeln!(text, "set path_netlist    {}", path(netlist)?);
    let _ = writeln!(text, "set path_top        {TOP}");
    let _ = writeln!(text, "set path_input      {}", tcl_word(INPUT_NET)?);
    let _ = writeln!(text, "set path_output     {}", tcl_word(output)?);
    let _ = writeln!(text, "set path_transition {transition:.12e}");
    let _ = writeln!(text, "set path_pocv       {}", pocv as u8);
    let _ = writeln!(text, "set path_quantile   {QUANTILE}");
    let _ = writeln!(text, "source {}", path(script)?);
    Ok(text)
}

/// OpenSTA's early and late arrivals at the chain's last output, per input edge (rise, then
/// fall), in seconds; `transition` is the input's 20-80% transition in seconds.
pub fn sta_arrivals(chain: &Chain, library: &Path, script: &Path, folder: &Path, transition: f64, pocv: bool) -> Result<Arrivals, String> {
    let group = liberty::read_file(library).map_err(|e| format!("{}: {e}", library.display()))?;
    let (time_unit, _) = library_units(&group)?;
    let (library, script) = (absolute(library)?, absolute(script)?);
    let (stdout, folder) =
        run_script(folder, &chain_verilog(chain)?, &|netlist| prelude(chain, &library, netlist, &script, transition / time_unit, pocv))?;
    parse_tagged(&stdout, "path").map_err(|e| format!("sta in {}: {e}", folder.display()))
}

// ---------------------------------------------------------------------------
// Library look-ups
// ---------------------------------------------------------------------------

/// Cells of the chain that the library does not hold.
pub fn missing_cells(library: &Group, chain: &Chain) -> Vec<String> {
    chain.cells.iter().filter(|c| library.group("cell", &c.full).is_none()).map(|c| c.full.clone()).collect()
}

/// Whether every timing group of the chained cell's output that relates to the chained pin
/// carries delay sigma tables of both senses.
pub fn path_has_lvf(library: &Group, chain: &Chain, pin: &str, output: &str) -> bool {
    let Some(cell) = chain.cells.first().and_then(|c| library.group("cell", &c.full)) else { return false };
    let Some(pin_group) = cell.group("pin", output) else { return false };
    let timing: Vec<&Group> = pin_group.groups("timing").filter(|t| t.optional_text("related_pin").as_deref() == Some(pin)).collect();
    !timing.is_empty()
        && timing.iter().all(|t| {
            ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall"].iter().all(|kind| {
                ["early", "late"].iter().all(|sense| t.groups(kind).any(|g| g.optional_text("sigma_type").as_deref() == Some(*sense)))
            })
        })
}

// ---------------------------------------------------------------------------
// Judgement
// ---------------------------------------------------------------------------

/// One input edge of a timed path: OpenSTA's nominal arrival against ngspice's nominal
/// delay at the last output.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct PathEdge {
    /// The input's 20 to 80% transition.
    pub transition:  f64,
    pub input_rises: bool,
    pub ngspice:     f64,
    pub sta:         f64,
    pub error:       f64,
    pub bound:       f64,
    pub passed:      bool,
}

impl PathEdge {
    /// The gate: |sta - ngspice| / ngspice within `bound`; a figure that is not a number
    /// fails.
    pub fn new(transition: f64, input_rises: bool, sta: f64, ngspice: f64, bound: f64) -> PathEdge {
        let error = relative_error(sta, ngspice);
        PathEdge { transition, input_rises, ngspice, sta, error, bound, passed: error <= bound }
    }
}

/// OpenSTA's nominal arrival of one input edge: early and late must agree.
pub fn nominal_arrival(quantiles: &Quantiles) -> Result<f64, String> {
    if relative_error(quantiles.early, quantiles.late) > NOMINAL_SPREAD {
        return Err(format!("the nominal early and late arrivals differ: {:e} and {:e} s", quantiles.early, quantiles.late));
    }
    Ok(quantiles.late)
}

/// ngspice's delay at the chain's last output on one input edge; an output that did not
/// switch fails.
pub fn last_delay(sample: &Sample, first_rises: &[bool], input_rises: bool) -> Result<f64, String> {
    let arc = sample.arcs.last().ok_or("a chain sample without outputs")?;
    let rises = *first_rises.last().ok_or("a chain without outputs")?;
    match arc.edge(rises == input_rises) {
        EdgeSample::Switched(edge) => Ok(edge.delay),
        other => Err(format!("the last output on the {} input edge did not switch: {other:?}", edge_word(input_rises))),
    }
}

/// The sample quantile at `p` by linear interpolation between order statistics (the
/// definition that puts p = 0 on the least value and p = 1 on the greatest).
pub fn sample_quantile(values: &[f64], p: f64) -> Result<f64, String> {
    if values.is_empty() {
        return Err("no sample to take a quantile of".into());
    }
    if !(0.0..=1.0).contains(&p) {
        return Err(format!("{p} is not a probability"));
    }
    if values.iter().any(|v| !v.is_finite()) {
        return Err("a sample that is not a finite number".into());
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let at = p * (sorted.len() - 1) as f64;
    let low = at.floor() as usize;
    let high = (low + 1).min(sorted.len() - 1);
    Ok(sorted[low] + (at - low as f64) * (sorted[high] - sorted[low]))
}

/// Standard deviation over n - 1.
fn sd(values: &[f64]) -> f64 {
    let n = values.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt()
}

/// The statistical side of one input edge: OpenSTA's POCV arrivals beside the chain's own
/// samples and the composed IG.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Statistical {
    pub input_rises:   bool,
    pub pocv:          Quantiles,
    pub nominal:       f64,
    /// Solver samples of the last output that switched, of all.
    pub switched:      usize,
    pub samples:       usize,
    pub solver:        Quantiles,
    pub solver_mean:   f64,
    pub solver_sd:     f64,
    /// Root-sum-of-squares of the stage increments' standard deviations over the same samples.
    pub stage_rss:     f64,
    pub ngspice_mean:  f64,
    pub ngspice_sd:    f64,
    pub ngspice_n:     usize,
    pub composed:      Result<Quantiles, String>,
}

pub fn statistical(run: &ChainRun, input_rises: bool, composed: &Result<Model, String>, pocv: Quantiles, nominal: f64) -> Result<Statistical, String> {
    let p = [stats::normal_cdf(-QUANTILE), stats::normal_cdf(QUANTILE)];
    let solver_rows = switched_rows(&run.solver, &run.first_rises, input_rises);
    let last: Vec<f64> = solver_rows.iter().map(|r| *r.last().expect("a row per output")).collect();
    if last.len() < 2 {
        return Err(format!("chain {}: fewer than two solver samples switched", run.chain));
    }
    let increments: Vec<Vec<f64>> = solver_rows
        .iter()
        .map(|r| r.iter().enumerate().map(|(k, v)| if k == 0 { *v } else { v - r[k - 1] }).collect())
        .collect();
    let stages = run.first_rises.len();
    let stage_rss = (0..stages).map(|k| sd(&increments.iter().map(|r| r[k]).collect::<Vec<_>>()).powi(2)).sum::<f64>().sqrt();
    let ngspice: Vec<f64> =
        switched_rows(&run.samples, &run.first_rises, input_rises).iter().map(|r| *r.last().expect("a row per output")).collect();
    let composed = match composed {
        Ok(model) => (|| Ok(Quantiles { early: model_quantile(model, p[0])?, late: model_quantile(model, p[1])? }))(),
        Err(e) => Err(e.clone()),
    };
    Ok(Statistical {
        input_rises,
        pocv,
        nominal,
        switched: last.len(),
        samples: run.solver.len(),
        solver: Quantiles { early: sample_quantile(&last, p[0])?, late: sample_quantile(&last, p[1])? },
        solver_mean: last.iter().sum::<f64>() / last.len() as f64,
        solver_sd: sd(&last),
        stage_rss,
        ngspice_mean: ngspice.iter().sum::<f64>() / ngspice.len().max(1) as f64,
        ngspice_sd: if ngspice.len() > 1 { sd(&ngspice) } else { f64::NAN },
        ngspice_n: ngspice.len(),
        composed,
    })
}

fn model_quantile(model: &Model, p: f64) -> Result<f64, String> {
    match *model {
        Model::Plain { mu, lambda } => stats::ig_quantile(p, mu, lambda).map_err(|e| e.to_string()),
        Model::Shifted { gamma, mu, lambda } => stats::ig_quantile(p, mu, lambda).map(|q| gamma + q).map_err(|e| e.to_string()),
    }
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

/// Key of a chain with no path to time at a corner, because a library lacks its cells.
pub fn timed_key(chain: &str, corner: &str) -> String {
    format!("cumdelay:timed_paths:{chain}/{corner}")
}

/// One chain at one corner: timed, or the reason it is not.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PathResult {
    pub chain:       String,
    pub corner:      String,
    pub library:     PathBuf,
    pub untimed:     Option<String>,
    /// The bound of each edge against ngspice, and the reason where it is wider than PATH_BOUND.
    pub bound:        f64,
    pub bound_reason: Option<String>,
    pub edges:       Vec<PathEdge>,
    pub statistical: Vec<Statistical>,
    pub lvf:         bool,
    /// Why no POCV arrivals are printed beside the chain Monte Carlo.
    pub no_statistics: Option<String>,
}

pub fn run(config: &Path, build: &Path, args: &PathArgs) -> Result<(), String> {
    let context = Context::new(config, build, args.corner)?;
    let setup = &context.setup;
    let corner = context.corner_name().to_string();
    let library = args.library.map(Path::to_path_buf).unwrap_or_else(|| build.join("lib").join(format!("cumdelay__{corner}.lib")));
    let group = liberty::read_file(&library).map_err(|e| format!("{}: {e}", library.display()))?;
    let script = PathBuf::from(SCRIPT);
    let transition = setup.corner.reference_transition;

    // a run that writes a report names its paths as the report does, and fails before any
    // timing when one lies outside the project root
    let name = |path: &Path| if args.report.is_some() { report_path(path, build) } else { Ok(path.display().to_string()) };
    let command = match args.report {
        Some(_) => command_text(&context, args)?,
        None => String::new(),
    };
    let library_name = name(&library)?;
    let cases_name = args.cases.map(|c| name(c)).transpose()?;

    let cases = args.cases.map(PathCases::read).transpose()?;
    let mut timed = chains(&context, args.chains)?;
    let mut bounds: BTreeMap<String, (f64, Option<String>)> = BTreeMap::new();
    let case_paths = cases.as_ref().is_some_and(|c| !c.paths.is_empty());
    if let Some(cases) = &cases {
        let names: Vec<&str> = timed.iter().map(|c| c.name.as_str()).collect();
        cases.fit(&corner, &names).map_err(|e| format!("paths: {e}"))?;
        let netlist = &context.setup.netlist;
        let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        for path in &cases.paths {
            timed.push(path.chain(&context.config, &text)?);
            bounds.insert(path.name.clone(), (path.bound(), path.reason.clone()));
        }
    }

    let mut results = Vec::new();
    for chain in timed {
        let spec = context.config.chain.iter().find(|c| c.name == chain.name);
        let missing = missing_cells(&group, &chain);
        let (bound, bound_reason) = bounds.get(&chain.name).cloned().unwrap_or((PATH_BOUND, None));
        let mut result = PathResult {
            bound,
            bound_reason,
            chain:       chain.name.clone(),
            corner:      corner.clone(),
            library:     library.clone(),
            untimed:     None,
            edges:       Vec::new(),
            statistical: Vec::new(),
            lvf:         false,
            no_statistics: None,
        };
        if !missing.is_empty() {
            let why = format!("{library_name} holds no {}", missing.join(", "));
            println!("paths {corner} {}: not timed: {why}", chain.name);
            result.untimed = Some(why);
            results.push(result);
            continue;
        }

        let folder = build.join("paths").join(&corner).join(&chain.name);
        let extra = cases.as_ref().map(|c| c.of(&chain.name)).unwrap_or(&[]);
        for (n, &at) in std::iter::once(&transition).chain(extra).enumerate() {
            let (typical, _) = chain.typical(setup, at)?;
            let run_folder = if n == 0 { folder.join("nominal") } else { folder.join(format!("nominal_{n}")) };
            let nominal = sta_arrivals(&chain, &library, &script, &run_folder, at, false)?;
            for (k, input_rises) in [true, false].into_iter().enumerate() {
                let ngspice = last_delay(&typical, &chain.first_rises, input_rises)?;
                let sta = nominal_arrival(&nominal[k])?;
                let edge = PathEdge::new(at, input_rises, sta, ngspice, bound);
                println!(
                    "paths {corner} {} transition {at:.4e} s input {}: OpenSTA {:.4e} s, ngspice {:.4e} s, error {:.4}, {}",
                    chain.name,
                    edge_word(input_rises),
                    sta,
                    ngspice,
                    edge.error,
                    if edge.passed { "pass" } else { "miss" }
                );
                result.edges.push(edge);
            }
        }

        let Some(spec) = spec else {
            result.no_statistics = Some("a path of tests/cases/paths/ has no chain Monte Carlo".to_string());
            results.push(result);
            continue;
        };
        result.lvf = path_has_lvf(&group, &chain, &spec.pin, &spec.output);
        let run_file = context.file("chain", &chain.name);
        if result.lvf && !run_file.exists() {
            // the POCV arrivals are printed beside the chain Monte Carlo, which this build lacks
            result.no_statistics = Some(format!("no chain Monte Carlo in {} (cumdelay chain)", name(&run_file)?));
        } else if result.lvf {
            let pocv = sta_arrivals(&chain, &library, &script, &folder.join("pocv"), transition, true)?;
            let run: ChainRun = load(&run_file, "chain")?;
            let ramp = setup.ramp(run.transition);
            for (k, input_rises) in [true, false].into_iter().enumerate() {
                let edge = SolverEdge::of(&run.solver, &run.first_rises, input_rises, ramp, setup.thresholds.delay * ramp)?;
                let composed = linear_model(&edge.fits, &output_edges(&run.first_rises, input_rises));
                // the first two edges are the reference ramp's, which the chain Monte Carlo shares
                result.statistical.push(statistical(&run, input_rises, &composed, pocv[k], result.edges[k].sta)?);
            }
        } else {
            result.no_statistics = Some("the library has no LVF tables for the chain's cell".to_string());
        }
        results.push(result);
    }
    save(&build.join("paths").join(&corner).join("paths.json"), &results)?;

    if let Some(path) = args.report {
        ngspice::cache::write_atomic(path, &report_text(&context, &command, &library_name, cases_name.as_deref(), case_paths, &results)?).map_err(|e| e.to_string())?;
        println!("paths: wrote {}", path.display());
    }

    // a timed path that misses fails; a chain with no path to time must stand pending, and
    // one that is timed may not
    if let Some(misses) = miss_text(&results) {
        return Err(misses);
    }
    let pending = read_keys(Path::new("signoff/pending"))?;
    let wrong: Vec<String> = results
        .iter()
        .filter_map(|r| {
            let key = timed_key(&r.chain, &corner);
            match (r.untimed.is_some(), listed(&pending, &key)) {
                (true, false) => Some(format!("{key} is not timed and not on signoff/pending")),
                (false, true) => Some(format!("{key} is timed but stands on signoff/pending")),
                _ => None,
            }
        })
        .collect();
    if !wrong.is_empty() {
        return Err(format!("timed paths: {}", wrong.join("; ")));
    }
    Ok(())
}

/// The edges that miss their bounds, grouped by bound; none where every edge passed.
pub fn miss_text(results: &[PathResult]) -> Option<String> {
    let mut by_bound: BTreeMap<u64, Vec<String>> = BTreeMap::new();
    for r in results {
        for e in r.edges.iter().filter(|e| !e.passed) {
            let miss = format!("{} at {:.4e} s input {} ({:.4})", r.chain, e.transition, edge_word(e.input_rises), e.error);
            by_bound.entry(e.bound.to_bits()).or_default().push(miss);
        }
    }
    let groups: Vec<String> = by_bound
        .iter()
        .map(|(bound, misses)| format!("timed paths miss the bound of {}% against ngspice: {}", 100.0 * f64::from_bits(*bound), misses.join(", ")))
        .collect();
    if groups.is_empty() { None } else { Some(groups.join("; ")) }
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// The command line as the report names it: the default configuration and build folder go
/// unnamed, and every path is named from the project root.
fn command_text(context: &Context, args: &PathArgs) -> Result<String, String> {
    let build   = &context.build;
    let config  = report_path(&context.config_path, build)?;
    let folder  = report_path(build, build)?;
    let chains  = args.chains.iter().map(|c| format!(" --chain {c}")).collect::<String>();
    let library = args.library.map(|l| report_path(l, build)).transpose()?;
    let report  = args.report.map(|r| report_path(r, build)).transpose()?;
    let cases   = args.cases.map(|c| report_path(c, build)).transpose()?;
    Ok(format!(
        "cumdelay{}{} paths --corner {}{chains}{}{}{}",
        if config == crate::context::DEFAULT_CONFIG { String::new() } else { format!(" --config {config}") },
        if folder == "build" { String::new() } else { format!(" --build {folder}") },
        context.corner_name(),
        library.map(|l| format!(" --library {l}")).unwrap_or_default(),
        cases.map(|c| format!(" --cases {c}")).unwrap_or_default(),
        report.map(|r| format!(" --report {r}")).unwrap_or_default()
    ))
}

/// `case_paths` tells whether the cases file lists paths of mixed cells.
fn report_text(context: &Context, command: &str, library: &str, cases: Option<&str>, case_paths: bool, results: &[PathResult]) -> Result<String, String> {
    let corner = context.corner_name();
    let unit = TimeUnit::of_vdd(context.setup.corner.vdd);
    let t = |s: f64| unit.text(s);
    let version = crate::lvfcheck::sta_version()?;
    let mut w = String::new();
    let _ = writeln!(w, "# Timed paths at {corner}\n");
    let _ = writeln!(
        w,
        "This report was written by `{command}` against `{library}`. Each chain's Verilog netlist (its \
         input on a port, its last stage output on another, the extra load stage inside) was timed in OpenSTA {version} by \
         `{SCRIPT}` with the input transition of the corner's reference ramp ({} {} 20 to 80%){}, against ngspice's nominal run of \
         the same chain with the same ramp and loads (`cumdelay chain`'s nominal deck). Times are in {}.{}\n",
        t(context.setup.corner.reference_transition),
        unit.symbol,
        cases.map(|c| format!(" and with those that `{c}` lists for it")).unwrap_or_default(),
        unit.name,
        cases
            .filter(|_| case_paths)
            .map(|c| format!(
                " The paths of mixed cells that `{c}` lists are timed in the same way, each with its fanout and load inside \
                 the netlist and in the deck."
            ))
            .unwrap_or_default()
    );

    let _ = writeln!(w, "## 1. Nominal paths\n");
    let _ = writeln!(
        w,
        "OpenSTA's arrival at the last output on the nominal tables against ngspice's delay there, from the input's 50% \
         crossing. The path must agree within {}% on each input edge, or within the wider bound that a class of case paths \
         gives with its reason below; this is an accuracy gate. A chain whose cells the library does not hold has no path to \
         time and stands on `signoff/pending` under `{}`.\n",
        100.0 * PATH_BOUND,
        timed_key("CHAIN", corner)
    );
    let _ = writeln!(w, "| chain | input transition | input | ngspice | OpenSTA | error | bound | verdict |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|");
    for r in results {
        if let Some(why) = &r.untimed {
            let _ = writeln!(w, "| {} | | both | | | | | not timed: {why} |", r.chain);
            continue;
        }
        for e in &r.edges {
            let _ = writeln!(
                w,
                "| {} | {} | {} | {} | {} | {:+.2}% | {}% | {} |",
                r.chain,
                t(e.transition),
                edge_word(e.input_rises),
                t(e.ngspice),
                t(e.sta),
                100.0 * (e.sta - e.ngspice) / e.ngspice,
                100.0 * e.bound,
                if e.passed { "pass" } else { "miss" }
            );
        }
    }
    for r in results.iter().filter(|r| r.untimed.is_none()) {
        if let Some(reason) = &r.bound_reason {
            let _ = writeln!(w, "\n{} is bounded at {}%: {}", r.chain, 100.0 * r.bound, reason.trim());
        }
    }

    let _ = writeln!(w, "\n## 2. Statistical paths\n");
    let timed: Vec<&PathResult> = results.iter().filter(|r| !r.statistical.is_empty()).collect();
    for r in results.iter().filter(|r| r.untimed.is_none()) {
        if let Some(why) = &r.no_statistics {
            let _ = writeln!(w, "{}: not run, {why}.\n", r.chain);
        }
    }
    if timed.is_empty() {
        return Ok(w);
    }
    let _ = writeln!(
        w,
        "OpenSTA in POCV normal mode (set before `read_liberty`) at quantile {QUANTILE}: its early and late arrivals at the \
         last output, beside the chain Monte Carlo's quantiles at Phi(-{QUANTILE}) and Phi({QUANTILE}) (the solver's samples \
         of `cumdelay chain` from recorded draws, by linear interpolation between order statistics, so at 1,000 samples each \
         rests on the two most extreme samples of its side) and the composed IG's quantiles (the deliverable's linear rule from \
         the short chain, as gated in the chain report). Printed, not gated.\n"
    );
    let _ = writeln!(
        w,
        "| chain | input | OpenSTA early | Monte Carlo Phi(-3) | composed IG Phi(-3) | OpenSTA nominal | Monte Carlo mean (solver, n) | ngspice mean (n) | composed IG Phi(3) | Monte Carlo Phi(3) | OpenSTA late |"
    );
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|");
    let composed = |c: &Result<Quantiles, String>, late: bool| match c {
        Ok(q) => t(if late { q.late } else { q.early }),
        Err(e) => format!("not defined: {e}"),
    };
    for r in &timed {
        for s in &r.statistical {
            let _ = writeln!(
                w,
                "| {} | {} | {} | {} | {} | {} | {} ({} of {}) | {} ({}) | {} | {} | {} |",
                r.chain,
                edge_word(s.input_rises),
                t(s.pocv.early),
                t(s.solver.early),
                composed(&s.composed, false),
                t(s.nominal),
                t(s.solver_mean),
                s.switched,
                s.samples,
                t(s.ngspice_mean),
                s.ngspice_n,
                composed(&s.composed, true),
                t(s.solver.late),
                t(s.pocv.late)
            );
        }
    }
    let _ = writeln!(
        w,
        "\nOpenSTA's sigma of a path is the root-sum-of-squares of its stages' sigmas, each read from the stage's own table at \
         the nominal slew and load and split into an early and a late side by the library's early and late tables, and it \
         centres both sides on the nominal arrival. The chain's own spread differs in two ways that the table below measures. \
         First, the chain's standard deviation over the solver's samples against the root-sum-of-squares of the standard \
         deviations of each stage's increment over the same samples: the two are equal only where the increments are \
         uncorrelated, and a chain's sd above the stage RSS means that they covary positively (a slow stage hands a slower \
         slew to the next). Second, the IG's skew puts the chain's mean and its Phi(3) quantile above a normal's about the \
         nominal, which the early and late sigmas only partly carry.\n"
    );
    let _ = writeln!(w, "| chain | input | OpenSTA early sigma | OpenSTA late sigma | chain sd (solver) | stage RSS (solver) | ngspice sd (n) |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|");
    for r in &timed {
        for s in &r.statistical {
            let _ = writeln!(
                w,
                "| {} | {} | {} | {} | {} | {} | {} ({}) |",
                r.chain,
                edge_word(s.input_rises),
                t((s.nominal - s.pocv.early) / QUANTILE),
                t((s.pocv.late - s.nominal) / QUANTILE),
                t(s.solver_sd),
                t(s.stage_rss),
                t(s.ngspice_sd),
                s.ngspice_n
            );
        }
    }
    Ok(w)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_path_just_past_ten_percent_fails_on_either_side() {
        let ngspice = 4.0e-4;
        for sign in [1.0, -1.0] {
            assert!(PathEdge::new(5e-6, true, ngspice * (1.0 + sign * 0.0999), ngspice, PATH_BOUND).passed);
            assert!(!PathEdge::new(5e-6, true, ngspice * (1.0 + sign * 0.1001), ngspice, PATH_BOUND).passed);
            // a wider bound of a class of case paths
            assert!(PathEdge::new(5e-6, true, ngspice * (1.0 + sign * 0.1999), ngspice, WIDEST_BOUND).passed);
            assert!(!PathEdge::new(5e-6, true, ngspice * (1.0 + sign * 0.2001), ngspice, WIDEST_BOUND).passed);
        }
        assert!(!PathEdge::new(5e-6, false, f64::NAN, ngspice, PATH_BOUND).passed);
        assert!(!PathEdge::new(5e-6, false, ngspice, 0.0, PATH_BOUND).passed);
    }

    #[test]
    fn path_cases_are_read_per_chain_and_a_garbled_file_fails() {
        let text = "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransitions = [1.0e-9, 1.5e-9]\n";
        let cases = PathCases::parse(text, "cases").unwrap();
        assert_eq!(cases.of("inv_2x7"), &[1.0e-9, 1.5e-9]);
        assert!(cases.of("and2_4x5").is_empty());
        assert_eq!(cases.corner, "tt_025C_1v80");
        assert!(PathCases::parse(&text.replace("corner = \"tt_025C_1v80\"\n", ""), "cases").is_err());
        assert!(cases.fit("tt_025C_1v80", &["inv_2x7", "and2_4x5"]).is_ok());
        assert!(cases.fit("tt_025C_0v30", &["inv_2x7"]).is_err());
        assert!(cases.fit("tt_025C_1v80", &["and2_4x5"]).is_err());
        for bad in [
            "",
            "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransitions = []\n",
            "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransitions = [0.0]\n",
            "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransitions = [-1e-9]\n",
            "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransitions = [1e-9, 1e-9]\n",
            "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransitions = [1e-9]\n[[case]]\nchain = \"inv_2x7\"\ntransitions = [2e-9]\n",
            "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransition = [1e-9]\n",
            "corner = \"tt_025C_1v80\"\n[[case]]\nchain = \"inv_2x7\"\ntransitions = [1e-9\n",
        ] {
            assert!(PathCases::parse(bad, "cases").is_err(), "{bad}");
        }
        assert!(PathCases::read(Path::new("tests/cases/paths/nokit.toml")).is_err());
    }

    #[test]
    fn the_committed_path_cases_parse() {
        for corner in ["tt_025C_0v30", "tt_025C_1v80"] {
            let cases = PathCases::read(&root().join(format!("tests/cases/paths/{corner}.toml"))).unwrap();
            assert!(!cases.of("inv_2x7").is_empty(), "{corner}");
            assert_eq!(cases.corner, corner);
            let config = charz::Config::read(&root().join("config/cumdelay.toml")).unwrap();
            let netlist = std::fs::read_to_string(config.netlist().unwrap()).unwrap();
            for path in &cases.paths {
                path.chain(&config, &netlist).unwrap();
            }
        }
    }

    const CASE_PATH: &str = "corner = \"tt_025C_0v30\"\n[[path]]\nname = \"p\"\n\
        stages = [\"inv_2.A\", \"nand2_1.A\", \"inv_2.A\", \"nand2_1.B\"]\nside = true\n\
        fanout = { 2 = [\"nand2_1.B\", \"inv_2.A\"] }\nload = \"nand2_1.B\"\ntransitions = [5e-6]\n";

    #[test]
    fn a_case_path_places_its_stages_fanout_and_load() {
        let cases = PathCases::parse(CASE_PATH, "cases").unwrap();
        assert_eq!(cases.of("p"), &[5e-6]);
        assert!(cases.fit("tt_025C_0v30", &["inv_2x7"]).is_ok());
        assert!(cases.fit("tt_025C_0v30", &["p"]).is_err());

        let config = charz::Config::read(&root().join("config/cumdelay.toml")).unwrap();
        let netlist = std::fs::read_to_string(config.netlist().unwrap()).unwrap();
        let chain = cases.paths[0].chain(&config, &netlist).unwrap();
        assert_eq!(chain.outputs, vec!["n1", "n2", "n3", "n4"]);
        // inverting stages: a rising input makes n1 fall, n2 rise, n3 fall, n4 rise
        assert_eq!(chain.first_rises, vec![false, true, false, true]);
        let text = chain_verilog(&chain).unwrap();
        assert!(text.contains("module chain_top (n0, n4);"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__nand2_1 x2 (.A(n1), .B(1'b1), .Y(n2));"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__nand2_1 x4 (.A(1'b1), .B(n3), .Y(n4));"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__nand2_1 xf2_1 (.A(1'b1), .B(n2), .Y(xf2_1_y));"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__inv_2 xf2_2 (.A(n2), .Y(xf2_2_y));"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__nand2_1 xload (.A(1'b1), .B(n4), .Y(xload_y));"), "{text}");
        assert_eq!(chain.placed.len(), 7);

        // side inputs tied low leave a nand2_1 stuck high
        let low = PathCases::parse(&CASE_PATH.replace("side = true", "side = false"), "cases").unwrap();
        assert!(low.paths[0].chain(&config, &netlist).is_err());
        let unknown_pin = PathCases::parse(&CASE_PATH.replace("\"nand2_1.A\"", "\"nand2_1.C\""), "cases").unwrap();
        assert!(unknown_pin.paths[0].chain(&config, &netlist).is_err());
    }

    #[test]
    fn a_garbled_case_path_fails() {
        for (from, to) in [
            ("stages = [\"inv_2.A\", \"nand2_1.A\", \"inv_2.A\", \"nand2_1.B\"]", "stages = []"),
            ("\"inv_2.A\", \"nand2_1.A\"", "\"inv_2A\", \"nand2_1.A\""),
            ("load = \"nand2_1.B\"", "load = \"nand2_1.\""),
            ("{ 2 = [", "{ 5 = ["),
            ("{ 2 = [", "{ 0 = ["),
            ("{ 2 = [", "{ two = ["),
            ("{ 2 = [", "{ 02 = ["),
            ("transitions = [5e-6]", "transitions = []"),
            ("transitions = [5e-6]", "transitions = [5e-6, 5e-6]"),
            ("side = true\n", ""),
            ("load = \"nand2_1.B\"\n", ""),
        ] {
            let text = CASE_PATH.replace(from, to);
            assert_ne!(text, CASE_PATH, "{from}");
            assert!(PathCases::parse(&text, "cases").is_err(), "{text}");
        }
        let twice = format!("{CASE_PATH}{}", &CASE_PATH[CASE_PATH.find("[[path]]").unwrap()..]);
        assert!(PathCases::parse(&twice, "cases").is_err());
    }

    #[test]
    fn misses_are_named_under_their_own_bounds() {
        let result = |chain: &str, bound: f64, errors: &[f64]| PathResult {
            chain: chain.to_string(),
            corner: "tt_025C_0v30".to_string(),
            library: PathBuf::from("lib.lib"),
            untimed: None,
            bound,
            bound_reason: None,
            edges: errors.iter().map(|e| PathEdge::new(5e-6, true, 1e-4 * (1.0 + e), 1e-4, bound)).collect(),
            statistical: Vec::new(),
            lvf: false,
            no_statistics: None,
        };
        assert_eq!(miss_text(&[result("inv_2x7", PATH_BOUND, &[0.05]), result("p", WIDEST_BOUND, &[-0.15])]), None);
        let text = miss_text(&[result("inv_2x7", PATH_BOUND, &[0.12, 0.05]), result("p", WIDEST_BOUND, &[-0.15, -0.25])]).unwrap();
        assert!(text.starts_with("timed paths miss the bound of 10% against ngspice: inv_2x7 at 5.0000e-6 s input rise (0.1200)"), "{text}");
        assert!(text.contains("; timed paths miss the bound of 20% against ngspice: p at 5.0000e-6 s input rise (0.2500)"), "{text}");
        assert!(!text.contains("0.1500") && !text.contains("0.0500"), "{text}");
    }

    #[test]
    fn a_wider_bound_needs_its_reason_and_stays_within_twice_the_path_bound() {
        let with = |extra: &str| PathCases::parse(&format!("{CASE_PATH}{extra}"), "cases");
        assert_eq!(with("").unwrap().paths[0].bound(), PATH_BOUND);
        let wide = with("bound = 0.2\nreason = \"measured\"\n").unwrap();
        assert_eq!(wide.paths[0].bound(), 0.2);
        assert_eq!(with("bound = 0.1001\nreason = \"measured\"\n").unwrap().paths[0].bound(), 0.1001);
        for bad in [
            "bound = 0.2001\nreason = \"measured\"\n",
            "bound = 0.1\nreason = \"measured\"\n",
            "bound = 0.05\nreason = \"measured\"\n",
            "bound = 0.2\n",
            "bound = 0.2\nreason = \"  \"\n",
            "reason = \"measured\"\n",
            "bound = \"0.2\"\nreason = \"measured\"\n",
        ] {
            assert!(with(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn nominal_early_and_late_must_agree() {
        assert_eq!(nominal_arrival(&Quantiles { early: 2e-4, late: 2e-4 }).unwrap(), 2e-4);
        assert!(nominal_arrival(&Quantiles { early: 2e-4, late: 2.0001e-4 }).is_err());
        assert!(nominal_arrival(&Quantiles { early: 2.0001e-4, late: 2e-4 }).is_err());
    }

    #[test]
    fn sample_quantiles_interpolate_order_statistics_in_any_order() {
        let up = [1.0, 2.0, 4.0, 8.0, 16.0];
        let down: Vec<f64> = up.iter().rev().copied().collect();
        for values in [&up[..], &down[..]] {
            assert_eq!(sample_quantile(values, 0.0).unwrap(), 1.0);
            assert_eq!(sample_quantile(values, 1.0).unwrap(), 16.0);
            // p (n - 1) = 3.5: halfway from 8 to 16, in the last interval
            assert_eq!(sample_quantile(values, 0.875).unwrap(), 12.0);
            // 0.3 of the way from 1 to 2
            assert!((sample_quantile(values, 0.075).unwrap() - 1.3).abs() < 1e-12);
        }
        assert!(sample_quantile(&[], 0.5).is_err());
        assert!(sample_quantile(&up, 1.5).is_err());
        assert!(sample_quantile(&[1.0, f64::NAN], 0.5).is_err());
    }

    // ---------------------------------------------------------------------------
    // OpenSTA on a written library
    // ---------------------------------------------------------------------------

    use liberty::{Arc, Cell as LibCell, Corner, InputPin, Library, Lvf, OutputPin};

    use crate::lvfcheck::tests::{scaled, table, LOADS, TRANSITIONS};

    /// The IG of mu 200 us and lambda 20 ms at Phi(-3) and Phi(3), solved by bisection on its
    /// closed-form CDF (with the normal CDF from the error function) outside this crate.
    const IG_MU: f64 = 2.0e-4;
    const IG_LAMBDA: f64 = 2.0e-2;
    const IG_LOW: f64 = 1.476562779473791e-4;
    const IG_HIGH: f64 = 2.6825192579212173e-4;

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("cumdelay-paths-{}", std::process::id())).join(name);
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    /// The kit's inv_2 as a chain of one stage, loaded by a second.
    fn one_stage() -> Chain {
        let config = charz::Config::read(&root().join("config/cumdelay.toml")).unwrap();
        let text = std::fs::read_to_string(config.netlist().unwrap()).unwrap();
        let cell = charz::Cell::new(&config, &charz::config::CellConfig { name: "inv_2".to_string() }, &text).unwrap();
        Chain::of_cell(&cell, 1).unwrap()
    }

    /// inv_2 whose pin capacitance is the load axis's middle value, so that a stage loaded by
    /// one more inv_2 sits on grid point (1, 1), and whose early and late sigmas put that
    /// point's fall delay minus and plus three of them on the IG's quantiles.
    fn library() -> Library {
        let cell_fall = table(1.3e-4);
        let nominal = cell_fall.values[1][1];
        let early = (nominal - IG_LOW) / (QUANTILE * nominal);
        let late = (IG_HIGH - nominal) / (QUANTILE * nominal);
        let tables = [table(2.3e-4), cell_fall, table(2.9e-4), table(1.5e-4)];
        let lvf = Lvf {
            sigma_early: tables.clone().map(|t| scaled(&t, early)),
            sigma_late:  tables.clone().map(|t| scaled(&t, late)),
            mean_shift:  tables.clone().map(|t| scaled(&t, 0.01)),
        };
        let [cell_rise, cell_fall, rise_transition, fall_transition] = tables;
        let inv = LibCell {
            name:      "sky130_fd_sc_hd__inv_2".to_string(),
            area:      3.75,
            footprint: None,
            leakage:   vec![liberty::Leakage { when: Some("A".to_string()), power: 1.2e-12 }, liberty::Leakage { when: Some("!A".to_string()), power: 2.3e-12 }],
            inputs:    vec![InputPin { name: "A".to_string(), rise_capacitance: LOADS[1], fall_capacitance: LOADS[1], max_transition: 4e-5 }],
            outputs:   vec![OutputPin {
                name:            "Y".to_string(),
                function:        "!A".to_string(),
                max_capacitance: 6e-14,
                max_transition:  4e-5,
                arcs:            vec![Arc {
                    related_pin: "A".to_string(),
                    timing_sense: "negative_unate".to_string(),
                    when: None,
                    sdf_cond: None,
                    lvf: Some(lvf),
                    cell_rise,
                    cell_fall,
                    rise_transition,
                    fall_transition,
                }],
            }],
        };
        Library {
            name:    "cumdelay__tt_025C_0v30".to_string(),
            corner:  Corner { name: "tt_025C_0v30".to_string(), vdd: 0.3, temp: 25.0, process: 1.0 },
            comment: "written by the paths tests".to_string(),
            cells:   vec![inv],
        }
    }

    fn written_library(dir: &Path) -> PathBuf {
        let config = charz::Config::read(&root().join("config/cumdelay.toml")).unwrap();
        let header = liberty::read_header(config.liberty().unwrap()).unwrap();
        let path = dir.join("lib.lib");
        std::fs::write(&path, liberty::write_library(&library(), &header).unwrap()).unwrap();
        path
    }

    #[test]
    fn pocv_arrivals_of_a_one_stage_path_are_the_ig_quantiles() {
        // the crate's IG quantiles agree with the ones solved outside it
        assert!(relative_error(stats::ig_quantile(stats::normal_cdf(-QUANTILE), IG_MU, IG_LAMBDA).unwrap(), IG_LOW) < 1e-6);
        assert!(relative_error(stats::ig_quantile(stats::normal_cdf(QUANTILE), IG_MU, IG_LAMBDA).unwrap(), IG_HIGH) < 1e-6);

        let dir = scratch("pocv");
        let written = written_library(&dir);
        let chain = one_stage();
        let script = root().join(SCRIPT);
        // the rising input makes the stage's output fall: cell_fall at grid point (1, 1)
        let pocv = sta_arrivals(&chain, &written, &script, &dir.join("pocv"), TRANSITIONS[1], true).unwrap();
        assert!(relative_error(pocv[0].early, IG_LOW) < 1e-5, "{:?}", pocv[0]);
        assert!(relative_error(pocv[0].late, IG_HIGH) < 1e-5, "{:?}", pocv[0]);
        let nominal = sta_arrivals(&chain, &written, &script, &dir.join("nominal"), TRANSITIONS[1], false).unwrap();
        let fall = library().cells[0].outputs[0].arcs[0].cell_fall.values[1][1];
        assert!(relative_error(nominal_arrival(&nominal[0]).unwrap(), fall) < 1e-5, "{:?}", nominal[0]);
        // the falling input: cell_rise, whose sigmas are other shares of its own values
        let rise = library().cells[0].outputs[0].arcs[0].cell_rise.values[1][1];
        assert!(relative_error(nominal_arrival(&nominal[1]).unwrap(), rise) < 1e-5, "{:?}", nominal[1]);
        assert!(pocv[1].early < rise && rise < pocv[1].late);
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn an_opensta_run_that_cannot_read_the_netlist_fails() {
        let dir = scratch("garbled");
        let library = absolute(&written_library(&dir)).unwrap();
        let chain = one_stage();
        let script = absolute(&root().join(SCRIPT)).unwrap();
        let garbled = chain_verilog(&chain).unwrap().replace(");\n", "\n");
        let found = run_script(&dir.join("run"), &garbled, &|netlist| prelude(&chain, &library, netlist, &script, 5.0e3, false))
            .and_then(|(stdout, _)| parse_tagged(&stdout, "path"));
        assert!(found.is_err(), "{found:?}");
        let _ = std::fs::remove_dir_all(&dir);
    }

    #[test]
    fn the_chain_netlist_ties_side_inputs_and_keeps_the_extra_stage() {
        let chain = one_stage();
        let text = chain_verilog(&chain).unwrap();
        assert!(text.contains("module chain_top (n0, n1);"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__inv_2 x1 (.A(n0), .Y(n1));"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__inv_2 x2 (.A(n1), .Y(n2));"), "{text}");
        assert!(text.contains("wire n2;"), "{text}");

        let config = charz::Config::read(&root().join("config/cumdelay.toml")).unwrap();
        let netlist = std::fs::read_to_string(config.netlist().unwrap()).unwrap();
        let adder = config.chain.iter().find(|c| c.name == "fa_2x4").unwrap();
        let chain = Chain::from_config(&config, adder, &netlist).unwrap();
        let text = chain_verilog(&chain).unwrap();
        assert!(text.contains(".A(1'b1)") && text.contains(".B(1'b0)"), "{text}");
        assert!(text.contains(".CIN(n0)") && text.contains(".COUT(n1)") && text.contains(".SUM(x1_sum)"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__inv_2 xl1 (.A(x1_sum), .Y(xl1_y));"), "{text}");
    }
}
