// ---------------------------------------------------------------------------
// report.rs : markdown report of the reference-point statistics
// ---------------------------------------------------------------------------

use crate::char::CellChar;
use crate::context::{load, Context};
use crate::fit::EdgeFit;
use crate::gridstats::CellStats;
use std::fmt::Write;
use std::path::{Component, Path, PathBuf};

/// Largest skewness a skew-normal distribution can have.
pub const SKEW_NORMAL_LIMIT: f64 = 0.9953;

/// The deliverable's two transitions of its Table 4-4 (cell, arc label, output edge, inputs
/// A B C before and after) and its figures: deviation at 1, 3, 5 and 7 ns and the average.
pub const TABLE_4_4: [(&str, &str, &str, &str, [&str; 5]); 2] = [
    ("xor3_1", "A_B0C1", "fall", "001 to 101", ["0.2%", "2%", "1.4%", "0.7%", "1.2%"]),
    ("maj3_1", "B_A0C1", "fall", "011 to 001", ["3%", "1%", "0.3%", "0.1%", "0.8%"]),
];

/// Seconds in microseconds, as the reports print times.
pub fn us(seconds: f64) -> String {
    format!("{:.2}", seconds * 1e6)
}

/// The time unit of a corner's reports: microseconds below 1 V, picoseconds from 1 V up.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TimeUnit {
    /// Units per second.
    pub scale:  f64,
    pub symbol: &'static str,
    pub name:   &'static str,
}

impl TimeUnit {
    pub fn of_vdd(vdd: f64) -> TimeUnit {
        if vdd < 1.0 {
            TimeUnit { scale: 1e6, symbol: "us", name: "microseconds" }
        } else {
            TimeUnit { scale: 1e12, symbol: "ps", name: "picoseconds" }
        }
    }

    /// Seconds in this unit, two decimals.
    pub fn text(&self, seconds: f64) -> String {
        format!("{:.2}", seconds * self.scale)
    }
}

// ---------------------------------------------------------------------------
// Paths in reports
// ---------------------------------------------------------------------------

/// A path as a report names it, from the folder the program runs in, which is the project
/// root: relative to that root where the path lies inside it, or else below the build
/// folder as the command line named it, where that name is relative. Any other path fails,
/// as the report would name a machine path.
pub fn report_path(path: &Path, build: &Path) -> Result<String, String> {
    let root = std::env::current_dir().map_err(|e| format!("the project root: {e}"))?;
    report_path_in(&root, path, build)
}

/// As `report_path`, from the project root `root`.
pub fn report_path_in(root: &Path, path: &Path, build: &Path) -> Result<String, String> {
    if let Some(found) = inside(root, root, path) {
        return Ok(path_text(&found));
    }
    if build.is_relative() {
        if let (Some(name), Some(rest)) = (inside(root, root, build), inside(root, build, path)) {
            return Ok(path_text(&name.join(rest)));
        }
    }
    Err(format!(
        "{} lies outside the project root {}, so the report would name a machine path; give a path inside the project root",
        path.display(),
        root.display()
    ))
}

/// `path` relative to `base`, both taken from `root`, where it lies inside `base` in either
/// form of the two.
fn inside(root: &Path, base: &Path, path: &Path) -> Option<PathBuf> {
    let (base, path) = (forms(root, base), forms(root, path));
    base.iter().zip(&path).find_map(|(b, p)| p.strip_prefix(b).ok().map(Path::to_path_buf))
}

/// A path from `root` as written, with `.` and `..` taken out, and with the links of its
/// existing part followed.
fn forms(root: &Path, path: &Path) -> [PathBuf; 2] {
    let mut lexical = PathBuf::new();
    for part in root.join(path).components() {
        match part {
            Component::CurDir => {}
            Component::ParentDir => {
                lexical.pop();
            }
            other => lexical.push(other),
        }
    }
    let followed = followed(&lexical);
    [lexical, followed]
}

/// The longest existing head of a path with its links followed, and the rest after it.
fn followed(path: &Path) -> PathBuf {
    let mut rest = Vec::new();
    let mut head = path;
    loop {
        if let Ok(found) = head.canonicalize() {
            return rest.iter().rev().fold(found, |p, part| p.join(part));
        }
        match (head.file_name(), head.parent()) {
            (Some(name), Some(parent)) => {
                rest.push(name);
                head = parent;
            }
            _ => return path.to_path_buf(),
        }
    }
}

fn path_text(path: &Path) -> String {
    let text = path.to_string_lossy().replace('\\', "/");
    if text.is_empty() { ".".to_string() } else { text }
}

// ---------------------------------------------------------------------------
// Sign-off section
// ---------------------------------------------------------------------------

/// The sign-off section from signoff's report.json: the configuration, the verdict and each
/// check's status; a file without them is an error.
fn signoff_section(path: &Path) -> Result<String, String> {
    signoff_section_numbered(path, 7)
}

/// As `signoff_section`, under section number `number`.
pub fn signoff_section_numbered(path: &Path, number: usize) -> Result<String, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let report: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    let field = |name: &str| report[name].as_str().ok_or(format!("{}: no {name}", path.display()));
    let (name, verdict, version) = (field("name")?, field("verdict")?, field("version")?);
    let checks = report["checks"].as_object().ok_or(format!("{}: no checks", path.display()))?;
    let mut md = String::new();
    let _ = writeln!(md, "## {number}. Sign-off\n");
    let _ = writeln!(
        md,
        "The library was judged by `signoff run signoff/{name}.toml` (signoff {version}), whose last line was SIGNOFF {verdict}. \
         The table gives each check's status as signoff reported it.\n"
    );
    let _ = writeln!(md, "| check | status |\n|---|---|");
    let mut open = Vec::new();
    for (check, body) in checks {
        let status = body["status"].as_str().ok_or(format!("{}: check {check} has no status", path.display()))?;
        let _ = writeln!(md, "| {check} | {status} |");
        for item in body["items"].as_array().into_iter().flatten() {
            if let Some(reason) = item["pending"].as_str() {
                let name = item["name"].as_str().ok_or(format!("{}: an item of {check} has no name", path.display()))?;
                open.push(format!("| {check} | {name} | {reason} |"));
            }
        }
    }
    if !open.is_empty() {
        let _ = writeln!(md, "\nThe items below failed and stand on `signoff/pending`, each with its reason there.\n");
        let _ = writeln!(md, "| check | item | reason |\n|---|---|---|");
        for line in open {
            let _ = writeln!(md, "{line}");
        }
    }
    Ok(md)
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

pub fn run(config: &Path, build: &Path, corner: &str, out: &Path, signoff: Option<&Path>) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let config_name = report_path(config, build)?;
    let fits: Vec<EdgeFit> = load(&context.file("fit", "fits"), "fit")?;
    let n = fits.iter().map(|f| f.n).max().unwrap_or(0);
    let mut md = String::new();
    let w = &mut md;

    let _ = writeln!(w, "# Cells at {corner}\n");
    let _ = writeln!(
        w,
        "Generated by `cumdelay report` from the characterisation, Monte Carlo and fits of the configuration \
         `{}` at {corner} (ngspice 45, nominal section `{}`, mismatch section `{}`, seeds 1 to {n}). \
         Times are in microseconds.\n",
        config_name, context.setup.corner.section, context.setup.corner.mismatch
    );

    let _ = writeln!(w, "## 1. Grids and pin capacitance\n");
    let _ = writeln!(w, "Each arc's grid was refined until bilinear interpolation at every cell midpoint lay within 3% of ngspice. The table gives the final grid and the worst midpoint.\n");
    let _ = writeln!(w, "| cell | arc | grid | midpoints | worst midpoint | quantity |");
    let _ = writeln!(w, "|---|---|---|---|---|---|");
    let mut caps = Vec::new();
    for cell in &context.cells {
        let char: CellChar = load(&context.file("char", &cell.name), "char")?;
        for arc in &char.arcs {
            let _ = writeln!(
                w,
                "| {} | {} | {} x {} | {} | {:.2}% | {} |",
                cell.name,
                arc.label,
                arc.transitions.len(),
                arc.loads.len(),
                arc.midpoints,
                100.0 * arc.worst.error,
                arc.worst.quantity
            );
        }
        for (pin, cap) in &char.pincap {
            caps.push(format!("| {} | {pin} | {:.3} | {:.3} |", cell.name, cap.rise * 1e15, cap.fall * 1e15));
        }
    }
    let _ = writeln!(w, "\nPin capacitance is the charge drawn over each input ramp divided by the supply, with the output unloaded.\n");
    let _ = writeln!(w, "| cell | pin | rise (fF) | fall (fF) |\n|---|---|---|---|");
    for line in caps {
        let _ = writeln!(w, "{line}");
    }

    let _ = writeln!(w, "\n## 2. Reference point\n");
    let _ = writeln!(
        w,
        "Every arc is sampled at the grid point nearest a {} us input transition and {} inv_2 input loads. \
         The nominal delay is the table value there, and the typical deck is the same point rerun in the sample deck \
         with section `{}` and a window {} times longer. Each sample edge is switched when its output passes both slew \
         thresholds inside the window. Otherwise the DC operating points of the sample at the arc's two input vectors \
         decide. The edge is slow where both lie on the right side of their slew thresholds, and failed where one does \
         not. A slow edge runs again with the window doubled, up to {} times, and one still slow enters every fit as \
         right-censored at its window. A failed edge is a logic failure with no delay, counted as k of n with its 95% \
         Clopper-Pearson interval. The shifted IG (location gamma, mean mu and shape lambda of x - gamma) is the model \
         written to the library. Its mean gamma + mu, less the nominal delay, is the mean shift, and its skewness is \
         3 sqrt(mu/lambda). A fit at the normal limit is a normal of skewness 0.\n",
        context.setup.corner.reference_transition * 1e6,
        context.setup.corner.reference_fanout,
        context.setup.corner.section,
        charz::montecarlo::WINDOW_FACTOR,
        charz::nominal::MAX_DOUBLINGS
    );
    let _ = writeln!(w, "| cell | arc | output | transition | load (fF) | nominal | typical deck | gamma | mu | lambda | n | slow | failed (95% interval) | window | mean shift | skewness |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for f in &fits {
        let [gamma, mu, lambda] = crate::fit::Shifted::columns(f.shifted(), us);
        let _ = writeln!(
            w,
            "| {} | {} | {} | {} | {:.2} | {} | {} | {gamma} | {mu} | {lambda} | {} | {} | {} | {} | {:+.1}% | {:.2} |",
            f.cell,
            f.label,
            f.output_edge,
            us(f.transition),
            f.load * 1e15,
            us(f.nominal),
            us(f.typical),
            f.n,
            f.slow,
            f.failures.text(),
            us(f.window),
            100.0 * f.mean_shift(),
            f.skewness()
        );
    }

    let _ = writeln!(w, "\n## 3. CDF figures\n");
    let _ = writeln!(
        w,
        "Each family is fitted to the switched and slow samples and judged against the samples it was fitted to, a \
         failed sample entering the judged CDF as its defect, (1 - k/n) F(x) against the empirical CDF over all n. \
         The floor is the median of the same figure for the same family fitted to its own draws of the same size \
         (parametric bootstrap, 400 replicates, fixed seed). The shifted IG's average deviation is gated at 0.05. The \
         plain IG (location 0, the deliverable's form), the lognormal and the normal are comparisons, and a family \
         that cannot be fitted is not defined, with the reason.\n"
    );
    let _ = writeln!(w, "| cell | arc | output | failed | fit | average (floor) | pointwise (floor) | KS (floor) | gate |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|");
    for f in &fits {
        for (k, (family, judged, text)) in f.fits.named().into_iter().enumerate() {
            let gate = match (k, f.passed) {
                (0, true) => "pass",
                (0, false) => "miss",
                _ => "comparison",
            };
            let figures = match judged {
                Some(j) => format!(
                    "{:.4} ({:.4}) | {:.4} ({:.4}) | {:.4} ({:.4})",
                    j.average, j.average_floor, j.pointwise_max, j.pointwise_floor, j.ks, j.ks_floor
                ),
                None => format!("{text} | | "),
            };
            let _ = writeln!(w, "| {} | {} | {} | {} of {} | {family} | {figures} | {gate} |", f.cell, f.label, f.output_edge, f.failures.k, f.n);
        }
    }
    let _ = writeln!(
        w,
        "\nThe reference deliverable reports CDF errors under 2% for its own 45 nm model. That figure comes from another process and another sample size, so it is printed here only as a comparison and judges nothing.\n"
    );

    let over: Vec<&EdgeFit> = fits.iter().filter(|f| f.skewness() > SKEW_NORMAL_LIMIT).collect();
    let without: Vec<&str> =
        context.cells.iter().filter(|c| !context.file("stats", &c.name).exists()).map(|c| c.name.as_str()).collect();
    let lvf = if without.is_empty() {
        "The library carries LVF early and late sigma instead, set from the shifted IG quantiles of the solver's grid statistics.".to_string()
    } else {
        format!("LVF early and late sigma need the solver's grid statistics, which this build does not hold for {}.", without.join(", "))
    };
    let _ = writeln!(w, "## 4. Skewness against the skew-normal limit\n");
    let _ = writeln!(
        w,
        "A skew-normal distribution cannot have a skewness above {SKEW_NORMAL_LIMIT}. {} of {} fitted edges have a shifted IG skewness above it, so LVF moment tables from these fits could not be matched by OpenSTA's skew_normal mode. {lvf}\n",
        over.len(),
        fits.len()
    );

    let _ = writeln!(w, "## 5. The deliverable's Table 4-4 transitions\n");
    let _ = writeln!(
        w,
        "The reference deliverable's Table 4-4 (Circuit Level Fault Models for Sub-powered CMOS Circuits, \
         section 4.4) gives the CDF error of its IG model against SPICE Monte Carlo for a 3-input XOR and a \
         majority gate, each at one input transition read as inputs A B C. The table below sets our figures for \
         the same transitions beside the deliverable's. Ours are pointwise deviations at the sample's 10, 25, 50, \
         75 and 90% quantiles and the average deviation; the deliverable's are deviations at 1, 3, 5 and 7 ns and \
         the average over 0 to 10 ns on another process. The rows are a comparison and judge nothing.\n"
    );
    let _ = writeln!(w, "| cell | transition | arc, output | ours: shifted IG pointwise at 10/25/50/75/90% | ours: shifted IG average | ours: plain IG average | failed | deliverable: 1/3/5/7 ns | deliverable: average |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|");
    for (cell, label, edge, inputs, theirs) in TABLE_4_4 {
        match fits.iter().find(|f| f.cell == cell && f.label == label && f.output_edge == edge) {
            Some(f) => {
                let (pointwise, average) = match f.fits.shifted.judged() {
                    Some(j) => (
                        j.pointwise.iter().map(|p| format!("{:.1}%", 100.0 * p)).collect::<Vec<_>>().join(" / "),
                        format!("{:.1}%", 100.0 * j.average),
                    ),
                    None => (f.fits.shifted.average_text(), String::new()),
                };
                let plain = f.fits.plain.judged().map_or(f.fits.plain.average_text(), |j| format!("{:.1}%", 100.0 * j.average));
                let _ = writeln!(
                    w,
                    "| {cell} | {inputs} | {label}, {edge} | {pointwise} | {average} | {plain} | {} | {} | {} |",
                    f.failures.text(),
                    theirs[..4].join(" / "),
                    theirs[4]
                );
            }
            None => {
                let _ = writeln!(w, "| {cell} | {inputs} | {label}, {edge} | not run | | | | {} | {} |", theirs[..4].join(" / "), theirs[4]);
            }
        }
    }
    let _ = writeln!(w);
    grid_section(w, &context)?;
    if let Some(path) = signoff {
        let section = signoff_section(path)?;
        let _ = writeln!(w, "{section}");
    }

    if let Some(folder) = out.parent() {
        std::fs::create_dir_all(folder).map_err(|e| e.to_string())?;
    }
    std::fs::write(out, md).map_err(|e| format!("{}: {e}", out.display()))?;
    println!("report {corner}: wrote {}", out.display());
    Ok(())
}

/// Seeds the release run is to take, against which the cost of the grid statistics is
/// estimated.
pub const RELEASE_SEEDS: usize = 200;

/// The solver's grid statistics per cell and their cost, with the cost at RELEASE_SEEDS
/// seeds: the grid part scaled by the seed count, the large set of fixed size as measured.
fn grid_section(w: &mut String, context: &Context) -> Result<(), String> {
    let _ = writeln!(w, "## 6. Grid statistics and their cost
");
    let _ = writeln!(
        w,
        "The solver's statistics cover every grid point of every arc, each from the recorded draws of the \
         Monte Carlo seeds, with the axes refined on the mean surface, and the large set of {} draws at each \
         arc's reference point. Wall times are those of `cumdelay stats` on the threads given; core-hours are \
         wall time times threads. The estimate at {RELEASE_SEEDS} seeds scales the grid part by the seed count \
         and keeps the large set, whose size does not change. The large set's draws are recorded by ngspice \
         unless its cache already holds them, so a rerun shows mostly the replay. A cell marked not run has \
         no statistics in this build.\n",
        crate::gridstats::LARGE_SEEDS
    );
    let _ = writeln!(w, "| cell | arcs | grid points | seeds | grid transients | worst shifted IG average | slow / failed edges | grid wall s | threads | ms per transient on one thread | large set wall s | core-hours | at {RELEASE_SEEDS} seeds: wall s | at {RELEASE_SEEDS} seeds: core-hours |");
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    let (mut total, mut estimate) = (0.0, 0.0);
    for cell in &context.cells {
        let path = context.file("stats", &cell.name);
        if !path.exists() {
            let _ = writeln!(w, "| {} | not run | | | | | | | | | | | | |", cell.name);
            continue;
        }
        let stats: CellStats = load(&path, "stats")?;
        if stats.threads == 0 || stats.transients == 0 || stats.seeds.is_empty() {
            return Err(format!("{}: the statistics file holds no timing", cell.name));
        }
        let points: usize = stats.arcs.iter().map(|a| a.transitions.len() * a.loads.len()).sum();
        let edges = stats.arcs.iter().flat_map(|a| a.points.iter().flatten()).flat_map(|p| [&p.rise, &p.fall]);
        let (slow, failed) = edges.clone().fold((0, 0), |(s, f), e| (s + e.slow, f + e.failed));
        let averages: Vec<f64> = edges.map(|e| e.average()).collect();
        let worst = stats::worst_index(&averages).map_or("none".to_string(), |k| format!("{:.4}", averages[k]));
        let threads = stats.threads as f64;
        let large = stats.draws_seconds + stats.large_seconds;
        let scaled = stats.seconds * RELEASE_SEEDS as f64 / stats.seeds.len() as f64 + large;
        total += (stats.seconds + large) * threads / 3600.0;
        estimate += scaled * threads / 3600.0;
        let _ = writeln!(
            w,
            "| {} | {} | {points} | {} | {} | {worst} | {slow} / {failed} | {:.0} | {} | {:.1} | {large:.0} | {:.2} | {scaled:.0} | {:.2} |",
            cell.name,
            stats.arcs.len(),
            charz::montecarlo::seed_list_text(&stats.seeds),
            stats.transients,
            stats.seconds,
            stats.threads,
            1e3 * stats.seconds * threads / stats.transients as f64,
            (stats.seconds + large) * threads / 3600.0,
            scaled * threads / 3600.0
        );
    }
    let _ = writeln!(w, "\nThe cells with statistics took {total:.2} core-hours in all, and would take about {estimate:.2} at {RELEASE_SEEDS} seeds.\n");
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::{report_path_in, signoff_section};
    use std::path::{Path, PathBuf};

    /// The first word of a line that names a machine path: a slash that opens a word, at the
    /// line's start or after a space, quote, bracket or sign, with a letter after it. A
    /// fraction such as 20/80 or a relative path such as build/lib opens no word.
    fn machine_path(line: &str) -> Option<&str> {
        let bytes = line.as_bytes();
        let opens = |k: usize| k == 0 || matches!(bytes[k - 1], b' ' | b'\t' | b'`' | b'(' | b'[' | b'"' | b'\'' | b'=' | b',' | b'|' | b':');
        let start = (0..bytes.len()).find(|&k| bytes[k] == b'/' && opens(k) && bytes.get(k + 1).is_some_and(|c| c.is_ascii_alphabetic()))?;
        let end = line[start..].find(|c: char| c.is_whitespace() || "`)\"'|,".contains(c)).map_or(line.len(), |e| start + e);
        Some(&line[start..end])
    }

    /// Every markdown file below `dir`.
    fn markdown(dir: &Path, found: &mut Vec<PathBuf>) {
        for entry in std::fs::read_dir(dir).unwrap_or_else(|e| panic!("{}: {e}", dir.display())) {
            let path = entry.unwrap().path();
            if path.is_dir() {
                markdown(&path, found);
            } else if path.extension().is_some_and(|e| e == "md") {
                found.push(path);
            }
        }
    }

    #[test]
    fn no_committed_report_names_a_machine_path() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
        let mut files = Vec::new();
        markdown(&root.join("reports"), &mut files);
        assert!(!files.is_empty(), "no reports found");
        let mut named = Vec::new();
        for file in &files {
            let text = std::fs::read_to_string(file).unwrap();
            for (n, line) in text.lines().enumerate() {
                if let Some(word) = machine_path(line) {
                    named.push(format!("{}:{}: {word}", file.strip_prefix(&root).unwrap_or(file).display(), n + 1));
                }
            }
        }
        assert!(named.is_empty(), "reports name machine paths:\n{}", named.join("\n"));
    }

    #[test]
    fn a_machine_path_fails_and_a_relative_path_or_fraction_passes() {
        assert_eq!(machine_path("against `/tmp/x/lib.lib`."), Some("/tmp/x/lib.lib"));
        assert_eq!(machine_path("--signoff /work/b/report.json"), Some("/work/b/report.json"));
        assert_eq!(machine_path("/home/a at the start"), Some("/home/a"));
        assert_eq!(machine_path("(--build=/opt/b)"), Some("/opt/b"));
        assert_eq!(machine_path("against `build/lib/x.lib`."), None);
        assert_eq!(machine_path("the 1/2 point and the 20/80 slew, rise / fall"), None);
        assert_eq!(machine_path(""), None);
    }

    /// A scratch project root holding a build folder.
    fn project(test: &str) -> PathBuf {
        let root = std::env::temp_dir().join(format!("cumdelay-paths-{}-{test}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(root.join("build/lib")).unwrap();
        root
    }

    #[test]
    fn a_path_inside_the_project_root_is_named_from_it() {
        let root = project("inside");
        let build = Path::new("build");
        assert_eq!(report_path_in(&root, &root.join("build/lib/x.lib"), build).unwrap(), "build/lib/x.lib");
        assert_eq!(report_path_in(&root, Path::new("./build/../build/lib/x.lib"), build).unwrap(), "build/lib/x.lib");
        assert_eq!(report_path_in(&root, Path::new("reports/new.md"), build).unwrap(), "reports/new.md");
        assert_eq!(report_path_in(&root, &root, build).unwrap(), ".");
        let _ = std::fs::remove_dir_all(&root);
    }

    #[test]
    fn a_path_outside_the_project_root_fails_unless_below_a_build_folder_named_relative() {
        let root = project("outside");
        let away = root.with_file_name(format!("{}-away", root.file_name().unwrap().to_string_lossy()));
        std::fs::create_dir_all(away.join("lib")).unwrap();
        let library = away.join("lib/x.lib");

        // outside, and one step above the root
        let error = report_path_in(&root, &library, Path::new("build")).unwrap_err();
        assert!(error.contains("would name a machine path"), "{error}");
        assert!(report_path_in(&root, Path::new("../x.lib"), Path::new("build")).is_err());
        assert!(report_path_in(&root, &library, &away).is_err(), "a build folder named by its machine path names nothing");

        // a build folder named relative whose folder lies elsewhere
        #[cfg(unix)]
        {
            std::os::unix::fs::symlink(&away, root.join("linked")).unwrap();
            assert_eq!(report_path_in(&root, &library, Path::new("linked")).unwrap(), "linked/lib/x.lib");
            assert_eq!(report_path_in(&root, &away.join("lib/new.md"), Path::new("linked")).unwrap(), "linked/lib/new.md");
        }
        let _ = std::fs::remove_dir_all(&root);
        let _ = std::fs::remove_dir_all(&away);
    }

    fn written(test: &str, text: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("cumdelay-report-{}-{test}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("report.json");
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn signoff_section_names_the_run_and_each_check() {
        let path = written(
            "good",
            r#"{"version": "1.6c", "name": "cumdelay_0v30_release", "verdict": "PASS",
                "checks": {"logic": {"status": "pass"}, "reference": {"status": "n/a"}}}"#,
        );
        let section = signoff_section(&path).unwrap();
        assert!(section.contains("`signoff run signoff/cumdelay_0v30_release.toml` (signoff 1.6c)"), "{section}");
        assert!(section.contains("SIGNOFF PASS"), "{section}");
        assert!(section.contains("| logic | pass |") && section.contains("| reference | n/a |"), "{section}");
        assert!(!section.contains("stand on `signoff/pending`"), "{section}");
    }

    #[test]
    fn signoff_section_lists_each_open_item_with_its_pending_reason() {
        let path = written(
            "open",
            r#"{"version": "1.6c", "name": "cumdelay_0v30_release", "verdict": "OPEN",
                "checks": {"liberty": {"status": "open", "items": [
                    {"name": "tt_025C_0v30/opensta", "status": "pass"},
                    {"name": "sky130_fd_sc_hd__maj3_1/tt_025C_0v30/present", "status": "fail", "pending": "unmet: 1 of 50 failed"}]}}}"#,
        );
        let section = signoff_section(&path).unwrap();
        assert!(section.contains("SIGNOFF OPEN"), "{section}");
        assert!(section.contains("| liberty | sky130_fd_sc_hd__maj3_1/tt_025C_0v30/present | unmet: 1 of 50 failed |"), "{section}");
        assert!(!section.contains("opensta |"), "{section}");
    }

    #[test]
    fn signoff_report_without_verdict_status_or_json_fails() {
        let no_verdict = written("verdict", r#"{"version": "1.6c", "name": "x", "checks": {}}"#);
        assert!(signoff_section(&no_verdict).unwrap_err().contains("no verdict"));
        let no_status = written("status", r#"{"version": "1.6c", "name": "x", "verdict": "FAIL", "checks": {"arcs": {}}}"#);
        assert!(signoff_section(&no_status).unwrap_err().contains("check arcs has no status"));
        let garbled = written("garbled", r#"{"version": "1.6c", "name""#);
        assert!(signoff_section(&garbled).is_err());
        assert!(signoff_section(&no_verdict.with_file_name("missing.json")).is_err());
    }
}
