// ---------------------------------------------------------------------------
// lvfcheck.rs : OpenSTA's LVF delays against the IG quantiles
// ---------------------------------------------------------------------------

use crate::context::{load, save, Context};
use crate::gridstats::{CellStats, EdgeStats, PointStats, QUANTILE};
use crate::mc::{McPoints, RefPoint};
use crate::pending::{arc_key, lvf_key, present_key, read_keys};
use crate::report::report_path;
use liberty::Group;
use serde::{Deserialize, Serialize};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Largest relative difference between an OpenSTA arrival and its IG quantile.
pub const RELATIVE_ERROR_BOUND: f64 = 0.005;

/// Script that `sta` sources after the prelude, from the workspace root.
pub const SCRIPT: &str = "sta/lvf_check.tcl";

/// Output edges in the order of `Arrivals`.
pub const EDGES: [&str; 2] = ["rise", "fall"];

/// Delay sigma groups that OpenSTA's arrivals read, each once early and once late.
const SIGMA_GROUPS: [&str; 2] = ["ocv_sigma_cell_rise", "ocv_sigma_cell_fall"];

const TOP: &str = "lvf_top";

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// Early and late delay of one output edge, in seconds.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Quantiles {
    pub early: f64,
    pub late:  f64,
}

/// Quantiles of both output edges, in the order of EDGES.
pub type Arrivals = [Quantiles; 2];

/// OpenSTA against the IG at one arc's reference point and one output edge.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EdgeCheck {
    pub cell:        String,
    pub label:       String,
    pub edge:        String,
    pub transition:  f64,
    pub load:        f64,
    pub sta_early:   f64,
    pub sta_late:    f64,
    pub ig_early:    f64,
    pub ig_late:     f64,
    pub early_error: f64,
    pub late_error:  f64,
    pub passed:      bool,
}

/// An arc that the library holds without LVF, or not at all.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LeftOutArc {
    pub cell:   String,
    pub label:  String,
    pub key:    String,
    pub reason: String,
}

/// Every checked edge and every left-out arc of one library.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LibraryCheck {
    pub library:     String,
    pub sta_version: String,
    pub edges:       Vec<EdgeCheck>,
    pub left_out:    Vec<LeftOutArc>,
}

/// |found - wanted| / |wanted|; infinite or NaN where wanted is zero.
pub fn relative_error(found: f64, wanted: f64) -> f64 {
    (found - wanted).abs() / wanted.abs()
}

impl EdgeCheck {
    pub fn new(cell: &str, label: &str, edge: &str, transition: f64, load: f64, sta: Quantiles, ig: Quantiles) -> EdgeCheck {
        let early_error = relative_error(sta.early, ig.early);
        let late_error = relative_error(sta.late, ig.late);
        EdgeCheck {
            cell:       cell.to_string(),
            label:      label.to_string(),
            edge:       edge.to_string(),
            transition,
            load,
            sta_early:  sta.early,
            sta_late:   sta.late,
            ig_early:   ig.early,
            ig_late:    ig.late,
            early_error,
            late_error,
            // a NaN error fails both comparisons
            passed:     early_error <= RELATIVE_ERROR_BOUND && late_error <= RELATIVE_ERROR_BOUND,
        }
    }

    /// The larger of the two errors; NaN if either is.
    pub fn error(&self) -> f64 {
        worst(&[self]).map(|(error, _)| error).expect("two errors")
    }
}

/// The largest error of the checks with its edge and quantile; a NaN error counts as the
/// largest, and of equal errors the first is kept.
pub fn worst(checks: &[&EdgeCheck]) -> Option<(f64, String)> {
    let errors: Vec<(f64, String)> = checks
        .iter()
        .flat_map(|c| [(c.early_error, format!("{} early", c.edge)), (c.late_error, format!("{} late", c.edge))])
        .collect();
    let values: Vec<f64> = errors.iter().map(|(error, _)| *error).collect();
    stats::worst_index(&values).map(|k| errors[k].clone())
}

// ---------------------------------------------------------------------------
// OpenSTA run
// ---------------------------------------------------------------------------

/// One arc as the one-cell design presents it to OpenSTA, in SI units.
#[derive(Debug, Clone)]
pub struct Probe {
    pub cell:       String,
    pub inputs:     Vec<String>,
    pub outputs:    Vec<String>,
    pub pin:        String,
    pub output:     String,
    pub side:       Vec<(String, bool)>,
    pub transition: f64,
    pub load:       f64,
}

/// Seconds per library time unit and farads per library capacitance unit, from the
/// library's header; a slew derate other than 1 is an error, because the probe's
/// transition is given to OpenSTA as the measured 20-80% transition.
pub fn library_units(library: &Group) -> Result<(f64, f64), String> {
    let units = liberty::Units::from_group(library).map_err(|e| e.to_string())?;
    let derate = library.require_number("slew_derate_from_library").map_err(|e| e.to_string())?;
    if derate != 1.0 {
        return Err(format!("the library's slew_derate_from_library is {derate}, not 1"));
    }
    Ok((units.time_unit.si, units.capacitive_load_unit.si))
}

/// Verilog of one instance of the cell with every pin on a port of its own name.
pub fn netlist(probe: &Probe) -> String {
    let ports: Vec<&String> = probe.inputs.iter().chain(&probe.outputs).collect();
    let mut text = String::new();
    let names: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    let _ = writeln!(text, "module {TOP} ({});", names.join(", "));
    for input in &probe.inputs {
        let _ = writeln!(text, "  input {input};");
    }
    for output in &probe.outputs {
        let _ = writeln!(text, "  output {output};");
    }
    let connections: Vec<String> = ports.iter().map(|p| format!(".{p}({p})")).collect();
    let _ = writeln!(text, "  {} u1 ({});", probe.cell, connections.join(", "));
    let _ = writeln!(text, "endmodule");
    text
}

/// A path or name as a braced Tcl word.
pub fn tcl_word(text: &str) -> Result<String, String> {
    if text.is_empty() || text.contains(['{', '}', '\\', '\n']) {
        return Err(format!("`{text}` cannot be passed to Tcl in braces"));
    }
    Ok(format!("{{{text}}}"))
}

/// The Tcl variables that sta/lvf_check.tcl reads, then the script itself.
pub fn prelude(probe: &Probe, library: &Path, netlist: &Path, script: &Path, units: (f64, f64)) -> Result<String, String> {
    let side: Vec<String> = probe.side.iter().map(|(pin, value)| format!("{pin} {}", *value as u8)).collect();
    let path = |p: &Path| tcl_word(&p.display().to_string());
    let mut text = String::new();
    let _ = writeln!(text, "set lvf_library    {}", path(library)?);
    let _ = writeln!(text, "set lvf_netlist    {}", path(netlist)?);
    let _ = writeln!(text, "set lvf_top        {TOP}");
    let _ = writeln!(text, "set lvf_pin        {}", tcl_word(&probe.pin)?);
    let _ = writeln!(text, "set lvf_output     {}", tcl_word(&probe.output)?);
    let _ = writeln!(text, "set lvf_side       {{{}}}", side.join(" "));
    let _ = writeln!(text, "set lvf_transition {:.12e}", probe.transition / units.0);
    let _ = writeln!(text, "set lvf_load       {:.12e}", probe.load / units.1);
    let _ = writeln!(text, "set lvf_quantile   {QUANTILE}");
    let _ = writeln!(text, "source {}", path(script)?);
    Ok(text)
}

/// Lines of a tool's output that report an error or a warning.
fn tool_messages(text: &str) -> Vec<&str> {
    text.lines()
        .map(str::trim)
        .filter(|line| line.starts_with("Error") || line.starts_with("Warning"))
        .collect()
}

/// The script's `lvf EDGE SENSE SECONDS` lines: exactly one per edge and sense.
pub fn parse_arrivals(text: &str) -> Result<Arrivals, String> {
    parse_tagged(text, "lvf")
}

/// A script's `TAG EDGE SENSE SECONDS` lines, EDGE rise or fall and SENSE early or late:
/// exactly one per edge and sense, and no error or warning from the tool.
pub fn parse_tagged(text: &str, tag: &str) -> Result<Arrivals, String> {
    if let Some(line) = tool_messages(text).first() {
        return Err(format!("sta printed `{line}`"));
    }
    let mut found = [[None::<f64>; 2]; 2];
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix(tag).and_then(|r| r.strip_prefix(' ')) else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [edge, sense, value] = words[..] else {
            return Err(format!("unparsed line `{line}`"));
        };
        let e = EDGES.iter().position(|x| *x == edge).ok_or(format!("unknown edge {edge} in `{line}`"))?;
        let s = ["early", "late"].iter().position(|x| *x == sense).ok_or(format!("unknown sense {sense} in `{line}`"))?;
        let value: f64 = value.parse().map_err(|_| format!("`{value}` in `{line}` is not a number"))?;
        if !value.is_finite() {
            return Err(format!("`{line}` holds no finite arrival"));
        }
        if found[e][s].replace(value).is_some() {
            return Err(format!("two {edge} {sense} lines"));
        }
    }
    let get = |e: usize, s: usize| {
        found[e][s].ok_or(format!("sta printed no {} {} arrival", EDGES[e], ["early", "late"][s]))
    };
    Ok([Quantiles { early: get(0, 0)?, late: get(0, 1)? }, Quantiles { early: get(1, 0)?, late: get(1, 1)? }])
}

/// The version that `sta -version` prints.
pub fn sta_version() -> Result<String, String> {
    let output = Command::new("sta")
        .arg("-version")
        .output()
        .map_err(|e| format!("sta could not be started from PATH: {e}"))?;
    let version = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || version.is_empty() {
        return Err(format!("sta -version gave {} and `{version}`", output.status));
    }
    Ok(version)
}

/// Writes the netlist and prelude of one probe into `folder`, runs OpenSTA there and reads
/// its arrivals; sta's output is kept in sta.log.
pub fn run_sta(probe: &Probe, library: &Path, script: &Path, folder: &Path, units: (f64, f64)) -> Result<Arrivals, String> {
    let library = absolute(library)?;
    let script = absolute(script)?;
    let (stdout, folder) = run_script(folder, &netlist(probe), &|netlist| prelude(probe, &library, netlist, &script, units))?;
    parse_arrivals(&stdout).map_err(|e| format!("sta in {}: {e}", folder.display()))
}

/// A path made absolute; a missing one is an error.
pub fn absolute(path: &Path) -> Result<PathBuf, String> {
    std::fs::canonicalize(path).map_err(|e| format!("{}: {e}", path.display()))
}

/// Writes `netlist.v` and the prelude made for it into `folder`, runs OpenSTA there on the
/// prelude and returns its standard output with the folder's absolute path; sta's output is
/// kept in sta.log. A run that fails or prints an error or warning on standard error fails.
pub fn run_script(folder: &Path, netlist_text: &str, prelude: &dyn Fn(&Path) -> Result<String, String>) -> Result<(String, PathBuf), String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let folder = absolute(folder)?;
    let netlist_path = folder.join("netlist.v");
    let write = |path: &Path, text: &str| ngspice::cache::write_atomic(path, text).map_err(|e| e.to_string());
    write(&netlist_path, netlist_text)?;
    write(&folder.join("prelude.tcl"), &prelude(&netlist_path)?)?;

    let output = Command::new("sta")
        .args(["-threads", "1", "-no_init", "-no_splash", "-exit", "prelude.tcl"])
        .current_dir(&folder)
        .output()
        .map_err(|e| format!("sta could not be started from PATH: {e}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr);
    write(&folder.join("sta.log"), &format!("{stdout}{stderr}"))?;

    let at = |e: String| format!("sta in {}: {e}", folder.display());
    if !output.status.success() {
        let first = tool_messages(&stdout).into_iter().chain(tool_messages(&stderr)).next().unwrap_or("no message");
        return Err(at(format!("{}, `{first}`", output.status)));
    }
    if let Some(line) = tool_messages(&stderr).first() {
        return Err(at(format!("printed `{line}`")));
    }
    Ok((stdout, folder))
}

// ---------------------------------------------------------------------------
// Library and statistics look-ups
// ---------------------------------------------------------------------------

/// Whether the arc's timing group carries the delay sigma tables: Some(true) with one
/// early and one late group of each, Some(false) with none, None where the library has no
/// timing group for the arc. The group is the one whose when is the arc's side state, or
/// failing that the unconditioned group of the pin and sense, which is the one OpenSTA
/// times under the side pins' case analysis.
pub fn arc_lvf(library: &Group, cell: &str, output: &str, pin: &str, sense: &str, when: Option<&str>) -> Result<Option<bool>, String> {
    let cell_group = library.group("cell", cell).ok_or(format!("the library has no cell {cell}"))?;
    let Some(pin_group) = cell_group.group("pin", output) else { return Ok(None) };
    let timing: Vec<&Group> =
        pin_group.groups("timing").filter(|t| t.optional_text("related_pin").as_deref() == Some(pin)).collect();
    let conditioned = timing.iter().find(|t| when.is_some() && t.optional_text("when").as_deref() == when);
    let unconditioned = timing
        .iter()
        .find(|t| t.optional_text("when").is_none() && t.optional_text("timing_sense").as_deref() == Some(sense));
    let Some(group) = conditioned.or(unconditioned) else { return Ok(None) };

    let mut counts = Vec::new();
    for name in SIGMA_GROUPS {
        for sigma_type in ["early", "late"] {
            let count = group.groups(name).filter(|g| g.optional_text("sigma_type").as_deref() == Some(sigma_type)).count();
            counts.push((name, sigma_type, count));
        }
    }
    if counts.iter().all(|c| c.2 == 0) {
        return Ok(Some(false));
    }
    if let Some((name, sigma_type, count)) = counts.iter().find(|c| c.2 != 1) {
        return Err(format!("{cell} {}: {count} {name} groups of sigma_type {sigma_type}", group.describe()));
    }
    Ok(Some(true))
}

/// The statistics of the reference point's arc at exactly its transition and load.
pub fn find_point<'s>(stats: &'s CellStats, point: &RefPoint) -> Result<&'s PointStats, String> {
    let arc = stats
        .arcs
        .iter()
        .find(|a| a.label == point.label && a.output == point.output)
        .ok_or(format!("{}: the statistics hold no arc {}", stats.cell, point.label))?;
    arc.at(point.transition, point.load).map_err(|e| format!("{}: {e}", stats.cell))
}

fn ig_quantiles(edge: &EdgeStats) -> Quantiles {
    Quantiles { early: edge.early, late: edge.late }
}

// ---------------------------------------------------------------------------
// Library check
// ---------------------------------------------------------------------------

/// Runs OpenSTA on `library` at every arc's reference point of the corner and compares
/// both output edges with the solver's IG quantiles there.
pub fn check_library(context: &Context, library: &Path, script: &Path) -> Result<LibraryCheck, String> {
    let group = liberty::read_file(library).map_err(|e| e.to_string())?;
    let name = group.name().ok_or(format!("{}: the library has no name", library.display()))?.to_string();
    let units = library_units(&group).map_err(|e| format!("{}: {e}", library.display()))?;
    let sta_version = sta_version()?;
    let corner = context.corner_name();
    let mut edges = Vec::new();
    let mut left_out = Vec::new();

    for cell in &context.cells {
        // a cell left out of the library is listed under signoff's key for a missing cell
        if group.group("cell", &cell.full).is_none() {
            left_out.push(LeftOutArc {
                cell:   cell.name.clone(),
                label:  "every arc".to_string(),
                key:    present_key("NAME", &cell.full, corner),
                reason: "the library does not hold the cell".to_string(),
            });
            continue;
        }
        let mc: McPoints = load(&crate::mc::points_file(context, &cell.name), "mc")?;
        // a cell the grid statistics have not reached carries no LVF, so it needs none
        let stats_path = context.file("stats", &cell.name);
        let stats: Option<CellStats> = if stats_path.exists() { Some(load(&stats_path, "stats")?) } else { None };
        for spec in &cell.arcs {
            let label = spec.label();
            let point = mc
                .points
                .iter()
                .find(|p| p.label == label)
                .ok_or(format!("{}: the Monte Carlo file holds no reference point of {label}", cell.name))?;
            if point.pin != spec.pin || point.output != spec.output || point.when != spec.when() {
                return Err(format!("{} {label}: the reference point's pin, output or when differs from the arc's", cell.name));
            }

            // arcs the library holds without LVF, or not at all
            match arc_lvf(&group, &cell.full, &spec.output, &spec.pin, spec.sense.liberty(), point.when.as_deref())? {
                Some(true) => {}
                Some(false) => {
                    left_out.push(LeftOutArc {
                        cell:   cell.name.clone(),
                        label:  label.clone(),
                        key:    lvf_key(&name, &cell.name, &label),
                        reason: "the timing group has no delay sigma tables".to_string(),
                    });
                    continue;
                }
                None => {
                    left_out.push(LeftOutArc {
                        cell:   cell.name.clone(),
                        label:  label.clone(),
                        key:    arc_key(&name, &cell.name, &label),
                        reason: "the library has no timing group for the arc".to_string(),
                    });
                    continue;
                }
            }

            let stats = stats.as_ref().ok_or(format!("{}: LVF in the library but no grid statistics in {}", cell.name, stats_path.display()))?;
            let found = find_point(stats, point)?;
            let probe = Probe {
                cell:       cell.full.clone(),
                inputs:     cell.inputs.clone(),
                outputs:    cell.outputs.iter().map(|o| o.name.clone()).collect(),
                pin:        spec.pin.clone(),
                output:     spec.output.clone(),
                side:       spec.side.clone(),
                transition: point.transition,
                load:       point.load,
            };
            let folder = context.build.join("run").join(format!("lvf-{corner}-{}-{label}", cell.name));
            let arrivals = run_sta(&probe, library, script, &folder, units)?;
            for (k, edge) in EDGES.iter().enumerate() {
                let ig = ig_quantiles(if k == 0 { &found.rise } else { &found.fall });
                edges.push(EdgeCheck::new(&cell.name, &label, edge, point.transition, point.load, arrivals[k], ig));
            }
        }
    }
    Ok(LibraryCheck { library: name, sta_version, edges, left_out })
}

/// The report section: one row per checked edge, then the left-out arcs.
fn report_text(check: &LibraryCheck, corner: &str, command: &str) -> String {
    let mut text = format!("# LVF check in OpenSTA at {corner}\n\n");
    let _ = writeln!(
        text,
        "This section was written by `{command}`. For every arc, OpenSTA {} read the library {} in POCV mode with a \
         quantile of {QUANTILE} and timed a one-cell design at the arc's reference point, with the side pins held \
         by case analysis. Its min and max arrivals of each output edge are compared with the IG quantiles at \
         Phi(-{QUANTILE}) and Phi({QUANTILE}) of the solver's samples at the same grid point, and an edge passes \
         when both relative errors are within {RELATIVE_ERROR_BOUND}.\n",
        check.sta_version,
        check.library
    );
    let _ = writeln!(text, "The table below gives the arrivals and quantiles in seconds and the larger relative error of each edge.\n");
    let _ = writeln!(text, "| cell | arc | edge | point | STA early | STA late | IG early | IG late | error | result |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|");
    for e in &check.edges {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:e} s, {:e} F | {:.5e} | {:.5e} | {:.5e} | {:.5e} | {:.2e} | {} |",
            e.cell,
            e.label,
            e.edge,
            e.transition,
            e.load,
            e.sta_early,
            e.sta_late,
            e.ig_early,
            e.ig_late,
            e.error(),
            if e.passed { "pass" } else { "MISS" }
        );
    }
    if !check.left_out.is_empty() {
        let _ = writeln!(text, "\nThe arcs below were not checked, because the library holds no LVF for them.\n");
        let _ = writeln!(text, "| cell | arc | reason | pending key |");
        let _ = writeln!(text, "|---|---|---|---|");
        for arc in &check.left_out {
            let _ = writeln!(text, "| {} | {} | {} | `{}` |", arc.cell, arc.label, arc.reason, arc.key);
        }
    }
    text
}

pub fn run(config: &Path, build: &Path, corner: &str, report: Option<&Path>) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    if !context.setup.corner.monte_carlo {
        return Err(format!("corner {corner} has monte_carlo = false, so there are no IG quantiles to check LVF against"));
    }
    let library: PathBuf = build.join("lib").join(format!("{}.lib", context.library_name()));
    let pending = read_keys(Path::new("signoff/pending"))?;
    let command = match report {
        Some(path) => {
            let (folder, out) = (report_path(build, build)?, report_path(path, build)?);
            format!("cumdelay --build {folder} lvf --corner {corner} --report {out}")
        }
        None => String::new(),
    };
    let check = check_library(&context, &library, Path::new(SCRIPT))?;
    save(&context.file("lvf", "check"), &check)?;

    // one line per arc
    let mut missed = Vec::new();
    let mut arcs: Vec<(&str, &str)> = Vec::new();
    for e in &check.edges {
        if !arcs.contains(&(e.cell.as_str(), e.label.as_str())) {
            arcs.push((e.cell.as_str(), e.label.as_str()));
        }
    }
    for (cell, label) in arcs {
        let own: Vec<&EdgeCheck> = check.edges.iter().filter(|e| e.cell == cell && e.label == label).collect();
        let (error, place) = worst(&own).expect("an arc has two edges");
        let passed = own.iter().all(|e| e.passed);
        println!(
            "lvf {corner} {cell} {label:<8} at {:e} s, {:e} F: worst relative error {error:.2e} ({place}), {}",
            own[0].transition,
            own[0].load,
            if passed { "pass" } else { "MISS" }
        );
        if !passed {
            missed.push(format!("{cell} {label} ({})", lvf_key(&check.library, cell, label)));
        }
    }
    let mut unlisted = Vec::new();
    for arc in &check.left_out {
        let listed = crate::pending::listed(&pending, &arc.key);
        println!(
            "lvf {corner} {} {:<8} left out, {}: {}",
            arc.cell,
            arc.label,
            if listed { "pending" } else { "not on signoff/pending" },
            arc.reason
        );
        if !listed {
            unlisted.push(arc.key.clone());
        }
    }

    if let Some(path) = report {
        let text = report_text(&check, corner, &command);
        ngspice::cache::write_atomic(path, &text).map_err(|e| e.to_string())?;
        println!("lvf {corner}: wrote {}", path.display());
    }

    let mut faults = Vec::new();
    if !missed.is_empty() {
        faults.push(format!("OpenSTA misses the IG quantiles by more than {RELATIVE_ERROR_BOUND} at {}", missed.join(", ")));
    }
    if !unlisted.is_empty() {
        faults.push(format!("left out of LVF but not on signoff/pending: {}", unlisted.join(", ")));
    }
    if !faults.is_empty() {
        return Err(faults.join("; "));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use liberty::{Arc, Cell, Corner, InputPin, Leakage, Library, Lvf, OutputPin, Table};

    const REPORT: &str = "Startpoint: A (input port clocked by clk)
            392450.000000   data arrival time
lvf rise late 3.9244999061e-04
lvf rise early 8.3360675490e-05
lvf fall late 9.0603069751e-05
lvf fall early 4.6959376050e-06
";

    #[test]
    fn arrivals_are_read_per_edge_and_sense() {
        let arrivals = parse_arrivals(REPORT).unwrap();
        assert_eq!(arrivals[0], Quantiles { early: 8.3360675490e-05, late: 3.9244999061e-04 });
        assert_eq!(arrivals[1], Quantiles { early: 4.6959376050e-06, late: 9.0603069751e-05 });
    }

    #[test]
    fn a_missing_edge_line_fails() {
        let text = REPORT.replace("lvf fall early 4.6959376050e-06\n", "");
        assert!(parse_arrivals(&text).unwrap_err().contains("no fall early arrival"));
    }

    #[test]
    fn a_garbled_number_fails() {
        let text = REPORT.replace("3.9244999061e-04", "3.92449x9061e-04");
        assert!(parse_arrivals(&text).unwrap_err().contains("not a number"));
        let text = REPORT.replace("3.9244999061e-04", "nan");
        assert!(parse_arrivals(&text).is_err());
    }

    #[test]
    fn tool_messages_and_repeated_lines_fail() {
        let text = format!("Warning 366: lvf_check.tcl line 19, port 'Q' not found.\n{REPORT}");
        assert!(parse_arrivals(&text).unwrap_err().contains("Warning 366"));
        let text = format!("{REPORT}Error: 0 paths from A to Y rise at max\n");
        assert!(parse_arrivals(&text).unwrap_err().contains("Error"));
        let text = format!("{REPORT}lvf rise late 3.9e-04\n");
        assert!(parse_arrivals(&text).unwrap_err().contains("two rise late"));
    }

    #[test]
    fn the_bound_holds_just_under_and_fails_just_past() {
        let ig = Quantiles { early: 2.0e-5, late: 4.0e-4 };
        let check = |early: f64, late: f64| EdgeCheck::new("inv_2", "A", "rise", 5e-6, 1.1e-14, Quantiles { early, late }, ig);
        assert!(check(ig.early, ig.late * (1.0 + 0.999 * RELATIVE_ERROR_BOUND)).passed);
        assert!(!check(ig.early, ig.late * (1.0 + 1.001 * RELATIVE_ERROR_BOUND)).passed);
        assert!(check(ig.early * (1.0 - 0.999 * RELATIVE_ERROR_BOUND), ig.late).passed);
        assert!(!check(ig.early * (1.0 - 1.001 * RELATIVE_ERROR_BOUND), ig.late).passed);
        assert!(!check(f64::NAN, ig.late).passed);
    }

    #[test]
    fn worst_is_the_largest_error_in_either_order() {
        let ig = Quantiles { early: 1.0, late: 2.0 };
        let rise = EdgeCheck::new("c", "A", "rise", 1.0, 1.0, Quantiles { early: 1.001, late: 2.0 }, ig);
        let fall = EdgeCheck::new("c", "A", "fall", 1.0, 1.0, Quantiles { early: 1.0, late: 2.008 }, ig);
        for pair in [[&rise, &fall], [&fall, &rise]] {
            let (error, place) = worst(&pair).unwrap();
            assert!((error - 0.004).abs() < 1e-12);
            assert_eq!(place, "fall late");
        }
        assert_eq!(worst(&[&rise]).unwrap().1, "rise early");
        assert_eq!(worst(&[&fall]).unwrap().1, "fall late");

        let broken = EdgeCheck::new("c", "A", "fall", 1.0, 1.0, Quantiles { early: f64::NAN, late: 2.0 }, ig);
        for pair in [[&rise, &broken], [&broken, &rise]] {
            let (error, place) = worst(&pair).unwrap();
            assert!(error.is_nan());
            assert_eq!(place, "fall early");
        }
    }

    // ---------------------------------------------------------------------------
    // OpenSTA on a written library
    // ---------------------------------------------------------------------------

    pub(crate) const TRANSITIONS: [f64; 3] = [1e-6, 5e-6, 4e-5];
    pub(crate) const LOADS:       [f64; 3] = [5e-16, 1.1e-14, 6e-14];
    const EARLY_SHARE: f64 = 0.04;
    const LATE_SHARE:  f64 = 0.10;

    /// A table whose entries all differ, scaled by `base`.
    pub(crate) fn table(base: f64) -> Table {
        let values = (0..3)
            .map(|i| (0..3).map(|j| base * (1.0 + 0.37 * i as f64 + 0.113 * j as f64 + 0.0171 * (i * j) as f64)).collect())
            .collect();
        Table { index_1: TRANSITIONS.to_vec(), index_2: LOADS.to_vec(), values }
    }

    pub(crate) fn scaled(table: &Table, share: f64) -> Table {
        let values = table.values.iter().map(|row| row.iter().map(|v| v * share).collect()).collect();
        Table { values, ..table.clone() }
    }

    /// Negative-unate arc with early and late sigmas of fixed shares of the nominal values.
    fn arc(pin: &str, when: Option<&str>, base: f64, early: f64, late: f64) -> Arc {
        let nominal = [table(base), table(0.13 * base), table(1.4 * base), table(0.2 * base)];
        let lvf = Lvf {
            sigma_early: nominal.clone().map(|t| scaled(&t, early)),
            sigma_late:  nominal.clone().map(|t| scaled(&t, late)),
            mean_shift:  nominal.clone().map(|t| scaled(&t, 0.01)),
        };
        let [cell_rise, cell_fall, rise_transition, fall_transition] = nominal;
        Arc {
            related_pin: pin.to_string(),
            timing_sense: "negative_unate".to_string(),
            when: when.map(str::to_string),
            sdf_cond: when.map(|w| format!("{w} == 1'b1")),
            lvf: Some(lvf),
            cell_rise,
            cell_fall,
            rise_transition,
            fall_transition,
        }
    }

    /// nand2_1 whose arc from A has a conditioned group for B and an unconditioned group
    /// with other values, so that timing the wrong group fails the check.
    fn library() -> Library {
        let input = |name: &str| InputPin { name: name.to_string(), rise_capacitance: 1.4e-15, fall_capacitance: 1.4e-15, max_transition: 4e-5 };
        let nand = Cell {
            name:      "sky130_fd_sc_hd__nand2_1".to_string(),
            area:      3.7536,
            footprint: None,
            leakage:   vec![Leakage { when: Some("A&B".to_string()), power: 1.9e-12 }],
            inputs:    vec![input("A"), input("B")],
            outputs:   vec![OutputPin {
                name:            "Y".to_string(),
                function:        "!(A&B)".to_string(),
                max_capacitance: 6e-14,
                max_transition:  4e-5,
                arcs:            vec![
                    arc("A", Some("B"), 1.7e-4, EARLY_SHARE, LATE_SHARE),
                    arc("A", None, 2.9e-4, 0.07, 0.2),
                    arc("B", None, 1.9e-4, EARLY_SHARE, LATE_SHARE),
                ],
            }],
        };
        Library {
            name:    "cumdelay__tt_025C_0v30".to_string(),
            corner:  Corner { name: "tt_025C_0v30".to_string(), vdd: 0.3, temp: 25.0, process: 1.0 },
            comment: "written by the lvfcheck tests".to_string(),
            cells:   vec![nand],
        }
    }

    fn header() -> liberty::Header {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let config = charz::Config::read(&root.join("config/cumdelay.toml")).unwrap();
        liberty::read_header(config.liberty().unwrap()).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("cumdelay-lvf-{}", std::process::id())).join(name);
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    /// Checks arc A of the written library at grid point (1, 1) against nominal minus and
    /// plus QUANTILE times the conditioned group's own sigmas.
    fn check_written(text: &str, dir: &Path) -> Vec<EdgeCheck> {
        std::fs::create_dir_all(dir).unwrap();
        let path = dir.join("lib.lib");
        std::fs::write(&path, text).unwrap();
        let group = liberty::read_file(&path).unwrap();
        let units = library_units(&group).unwrap();
        let probe = Probe {
            cell:       "sky130_fd_sc_hd__nand2_1".to_string(),
            inputs:     vec!["A".to_string(), "B".to_string()],
            outputs:    vec!["Y".to_string()],
            pin:        "A".to_string(),
            output:     "Y".to_string(),
            side:       vec![("B".to_string(), true)],
            transition: TRANSITIONS[1],
            load:       LOADS[1],
        };
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(SCRIPT);
        let arrivals = run_sta(&probe, &path, &script, &dir.join("run"), units).unwrap();

        let a = arc("A", Some("B"), 1.7e-4, EARLY_SHARE, LATE_SHARE);
        let tables = [&a.cell_rise, &a.cell_fall];
        (0..2)
            .map(|k| {
                let nominal = tables[k].values[1][1];
                let ig = Quantiles {
                    early: nominal * (1.0 - QUANTILE * EARLY_SHARE),
                    late:  nominal * (1.0 + QUANTILE * LATE_SHARE),
                };
                EdgeCheck::new("nand2_1", "A", EDGES[k], probe.transition, probe.load, arrivals[k], ig)
            })
            .collect()
    }

    #[test]
    fn opensta_meets_known_sigmas_and_misses_them_exchanged() {
        let text = liberty::write_library(&library(), &header()).unwrap();
        let dir = scratch("sta");

        let checks = check_written(&text, &dir.join("right"));
        for check in &checks {
            assert!(check.passed, "{check:?}");
        }

        let exchanged = text
            .replace("sigma_type : \"early\"", "sigma_type : \"EARLY\"")
            .replace("sigma_type : \"late\"", "sigma_type : \"early\"")
            .replace("sigma_type : \"EARLY\"", "sigma_type : \"late\"");
        assert_ne!(exchanged, text);
        let checks = check_written(&exchanged, &dir.join("exchanged"));
        for check in &checks {
            assert!(!check.passed, "{check:?}");
        }
        let _ = std::fs::remove_dir_all(&dir);
        let _ = std::fs::remove_dir(dir.parent().unwrap());
    }

    #[test]
    fn lvf_groups_are_found_per_arc() {
        let header = header();
        let mut lib = library();
        let group = liberty::parse_str(&liberty::write_library(&lib, &header).unwrap()).unwrap();
        let cell = "sky130_fd_sc_hd__nand2_1";
        assert_eq!(arc_lvf(&group, cell, "Y", "A", "negative_unate", Some("B")).unwrap(), Some(true));
        assert_eq!(arc_lvf(&group, cell, "Y", "B", "negative_unate", Some("A")).unwrap(), Some(true));
        assert_eq!(arc_lvf(&group, cell, "Y", "B", "positive_unate", Some("A")).unwrap(), None);
        assert!(arc_lvf(&group, "sky130_fd_sc_hd__inv_2", "Y", "A", "negative_unate", None).is_err());

        lib.cells[0].outputs[0].arcs[2].lvf = None;
        let group = liberty::parse_str(&liberty::write_library(&lib, &header).unwrap()).unwrap();
        assert_eq!(arc_lvf(&group, cell, "Y", "B", "negative_unate", Some("A")).unwrap(), Some(false));
    }
}
