// ---------------------------------------------------------------------------
// delvto.rs : mismatch threshold (delvto) statistics per device type and size
// ---------------------------------------------------------------------------

use charz::Config;
use devtab::delvto::{self, DeckKit, Summary, MOST_INSTANCES};
use devtab::table::microns;
use devtab::DeviceSize;
use ngspice::Runner;
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// Cells whose device sizes are measured when no --cell is given.
pub const CELLS: [&str; 6] = ["inv_2", "nand2_1", "and2_4", "maj3_1", "xor3_1", "fa_2"];

/// Deck template of both the draw decks and the nominal deck.
pub const TEMPLATE: &str = "decks/delvto_draws.sp";

/// Standard deviations given in the cumdelay architecture, section 3, by size label, in mV.
pub const ARCHITECTURE: [(&str, &str); 5] = [
    ("nfet_01v8 0.42/0.15", "54"),
    ("nfet_01v8 0.65/0.15", "32.6"),
    ("pfet_01v8_hvt 0.63/0.15", "17 to 19"),
    ("pfet_01v8_hvt 0.64/0.15", "17 to 19"),
    ("pfet_01v8_hvt 1/0.15", "13.1"),
];

#[derive(clap::Args, Clone)]
pub struct DelvtoArgs {
    /// Kit cells whose device sizes are measured (default: inv_2, nand2_1, and2_4, maj3_1, xor3_1, fa_2)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Corner whose temperature, nominal section and mismatch section are used
    #[arg(long, default_value = "tt_025C_0v30")]
    corner: String,
    /// Seeds 1 to N in each size's deck
    #[arg(long, default_value_t = 20)]
    seeds: u64,
    /// Markdown report to write
    #[arg(long, default_value = "reports/delvto_statistics.md")]
    out: PathBuf,
}

/// Statistics of one size.
struct Row {
    device:  DeviceSize,
    summary: Summary,
    nominal: f64,
}

/// What was run, for the report.
struct Plan {
    command:   String,
    cells:     Vec<String>,
    corner:    String,
    temp:      f64,
    section:   String,
    mismatch:  String,
    seeds:     u64,
}

pub fn run(config_path: &Path, build: &Path, args: &DelvtoArgs) -> Result<(), String> {
    let started = Instant::now();
    let command = command_line(build)?;
    let config = Config::read(config_path)?;
    let corner = config.corner(&args.corner)?;
    let cells: Vec<String> =
        if args.cells.is_empty() { CELLS.iter().map(|c| c.to_string()).collect() } else { args.cells.clone() };
    delvto::check_plan(MOST_INSTANCES, args.seeds).map_err(|e| e.to_string())?;

    let sizes = crate::tables::device_sizes(&config, &cells)?;
    let template = std::fs::read_to_string(TEMPLATE).map_err(|e| format!("deck template {TEMPLATE}: {e}"))?;
    let models = config.models()?.display().to_string();
    let draw_kit = DeckKit { models: &models, section: &corner.mismatch, temp: corner.temp };
    let nominal_kit = DeckKit { models: &models, section: &corner.section, temp: corner.temp };
    let runner = Runner::new(build.join("run"), build.join("cache"));
    println!(
        "delvto: {} sizes of {}, {MOST_INSTANCES} instances x seeds 1 to {} under {} at {} C, nominal under {}",
        sizes.len(),
        cells.join(", "),
        args.seeds,
        corner.mismatch,
        corner.temp,
        corner.section
    );

    // one draw deck per size, and one nominal deck for all sizes (index sizes.len())
    let jobs: Vec<usize> = (0..=sizes.len()).collect();
    let results: Vec<Result<Vec<f64>, String>> = jobs
        .par_iter()
        .map(|&k| {
            let (deck, tag) = if k < sizes.len() {
                let d = &sizes[k];
                let deck = delvto::draw_deck(&template, &draw_kit, d, MOST_INSTANCES, args.seeds).map_err(|e| e.to_string())?;
                (deck, format!("delvto-{}", d.label().replace([' ', '/'], "_")))
            } else {
                let deck = delvto::nominal_deck(&template, &nominal_kit, &sizes).map_err(|e| e.to_string())?;
                (deck, "delvto-nominal".to_string())
            };
            let cached = runner.cache.load(&deck).map_err(|e| e.to_string())?.is_some();
            let began = Instant::now();
            let output = runner.run(&tag, &deck).map_err(|e| e.to_string())?;
            println!(
                "delvto: {tag} {:.1} s{}",
                began.elapsed().as_secs_f64(),
                if cached { " (from the cache)" } else { "" }
            );
            if k < sizes.len() {
                let draws = delvto::parse_draws(&output, &sizes[k], MOST_INSTANCES, args.seeds).map_err(|e| e.to_string())?;
                Ok(draws.all())
            } else {
                delvto::parse_nominal(&output, &sizes).map_err(|e| e.to_string())
            }
        })
        .collect();
    let mut results: Vec<Vec<f64>> = results.into_iter().collect::<Result<_, _>>()?;
    let nominal = results.pop().expect("nominal deck");

    let mut rows = Vec::new();
    for ((device, draws), nominal) in sizes.into_iter().zip(results).zip(nominal) {
        let summary = delvto::statistics(&draws).map_err(|e| format!("{}: {e}", device.label()))?;
        rows.push(Row { device, summary, nominal });
    }

    let plan = Plan {
        command,
        cells,
        corner: corner.name.clone(),
        temp: corner.temp,
        section: corner.section.clone(),
        mismatch: corner.mismatch.clone(),
        seeds: args.seeds,
    };
    print!("{}", table(&rows));
    ngspice::cache::write_atomic(&args.out, &report(&rows, &plan)).map_err(|e| e.to_string())?;
    println!("delvto: wrote {} in {:.1} s", args.out.display(), started.elapsed().as_secs_f64());
    Ok(())
}

/// The options of the command line that take a path.
const PATH_OPTIONS: [&str; 3] = ["--config", "--build", "--out"];

/// This program's command line, named `cumdelay`, with arguments that hold spaces quoted
/// and each path named from the project root.
fn command_line(build: &Path) -> Result<String, String> {
    command_words(std::env::args().skip(1), build)
}

fn command_words(args: impl Iterator<Item = String>, build: &Path) -> Result<String, String> {
    let name = |word: &str| crate::report::report_path(Path::new(word), build);
    let mut words = vec!["cumdelay".to_string()];
    let mut path_next = false;
    for arg in args {
        let arg = match arg.split_once('=') {
            _ if path_next => name(&arg)?,
            Some((option, value)) if PATH_OPTIONS.contains(&option) => format!("{option}={}", name(value)?),
            _ => arg,
        };
        path_next = PATH_OPTIONS.contains(&arg.as_str());
        words.push(if arg.contains(char::is_whitespace) { format!("'{arg}'") } else { arg });
    }
    Ok(words.join(" "))
}

fn architecture(device: &DeviceSize) -> &'static str {
    let label = device.label();
    ARCHITECTURE.iter().find(|(l, _)| *l == label).map(|(_, v)| *v).unwrap_or("")
}

fn short(device: &DeviceSize) -> &str {
    device.model.strip_prefix("sky130_fd_pr__").unwrap_or(&device.model)
}

fn millivolts(volts: f64) -> String {
    format!("{:.2}", 1e3 * volts)
}

/// The statistics as a plain text table, in mV.
fn table(rows: &[Row]) -> String {
    let mut text = format!(
        "{:<15} {:>10} {:>6} {:>9} {:>8} {:>9} {:>9} {:>10}\n",
        "model", "W/L um", "draws", "mean mV", "sd mV", "se sd mV", "tt mV", "architecture"
    );
    for row in rows {
        let s = &row.summary;
        let _ = writeln!(
            text,
            "{:<15} {:>10} {:>6} {:>9} {:>8} {:>9} {:>9} {:>10}",
            short(&row.device),
            format!("{}/{}", microns(row.device.w), microns(row.device.l)),
            s.count,
            millivolts(s.mean),
            millivolts(s.sd),
            millivolts(s.sd_error),
            millivolts(row.nominal),
            architecture(&row.device)
        );
    }
    text
}

fn report(rows: &[Row], plan: &Plan) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Mismatch threshold shift (delvto) per device size\n");
    let _ = writeln!(
        text,
        "This report was written by `{}`. Each size below ran in one ngspice deck of {MOST_INSTANCES} \
         instances of the kit's device under section `{}` of the combined model library at {} C \
         (corner {}), with seeds 1 to {} each drawn by `setseed` and `reset` in the deck's control \
         block, which gives {} draws per size. The nominal delvto comes from one deck under section \
         `{}` with one instance of each size. The sizes are those of the cells {}.\n",
        plan.command,
        plan.mismatch,
        plan.temp,
        plan.corner,
        plan.seeds,
        MOST_INSTANCES as u64 * plan.seeds,
        plan.section,
        plan.cells.join(", ")
    );
    let _ = writeln!(
        text,
        "The table below gives, for each model and size, the number of draws, their mean and \
         sample standard deviation (with n - 1), the standard error of that standard deviation \
         (sd / sqrt(2 (n - 1)), for normal draws), the nominal delvto under `{}`, and the standard \
         deviation that the cumdelay architecture gives in section 3, where it gives one. Values are in mV; W and L are in microns.\n",
        plan.section
    );
    let _ = writeln!(text, "| model | W/L | draws | mean | standard deviation | standard error | nominal ({}) | architecture sd |", plan.section);
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|");
    for row in rows {
        let s = &row.summary;
        let _ = writeln!(
            text,
            "| {} | {}/{} | {} | {} | {} | {} | {} | {} |",
            short(&row.device),
            microns(row.device.w),
            microns(row.device.l),
            s.count,
            millivolts(s.mean),
            millivolts(s.sd),
            millivolts(s.sd_error),
            millivolts(row.nominal),
            architecture(&row.device)
        );
    }
    let _ = writeln!(
        text,
        "\nEvery deck runs the same seeds in the same order, so the sizes draw from one random \
         stream and their sampling errors move together rather than independently.\n"
    );

    let _ = writeln!(
        text,
        "The kit's mismatch expression gives the standard deviation by hand for two sizes. For \
         nfet_01v8 it is 3.356 mV / sqrt(W L) times the size factors (0.064 / L + 0.992), \
         (0.245 / W + 0.965) and (0.056 / (W L) + 0.999); for pfet_01v8_hvt it is 5.5 mV / sqrt(W L), \
         with W and L in microns. The table below sets them beside the draws.\n"
    );
    let _ = writeln!(text, "| model | W/L | kit expression | draws | difference in standard errors |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for row in rows {
        let Some(hand) = kit_sigma(&row.device) else { continue };
        let s = &row.summary;
        let _ = writeln!(
            text,
            "| {} | {}/{} | {:.2} | {} | {:+.1} |",
            short(&row.device),
            microns(row.device.w),
            microns(row.device.l),
            hand * 1e3,
            millivolts(s.sd),
            (s.sd - hand) / s.sd_error
        );
    }
    text
}

/// Standard deviation of delvto by the kit's own mismatch expression, for the sizes the
/// report compares by hand.
fn kit_sigma(device: &DeviceSize) -> Option<f64> {
    let (w, l) = (device.w * 1e6, device.l * 1e6);
    let root = (w * l).sqrt();
    match device.label().as_str() {
        "nfet_01v8 0.65/0.15" => {
            let factors = (0.008 * 8.0 / l + 0.992) * (0.035 * 7.0 / w + 0.965) * (0.001 * 56.0 / (w * l) + 0.999);
            Some(3.356e-3 / root * factors)
        }
        "pfet_01v8_hvt 1/0.15" => Some(5.5e-3 / root),
        _ => None,
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::command_words;
    use std::path::Path;

    fn words(args: &[&str]) -> Result<String, String> {
        command_words(args.iter().map(|a| a.to_string()), Path::new("build"))
    }

    #[test]
    fn the_command_line_names_its_paths_from_the_project_root_or_fails() {
        let root = std::env::current_dir().unwrap();
        let out = root.join("reports/delvto.md").display().to_string();
        assert_eq!(words(&["--build", "./build", "delvto", "--out", &out]).unwrap(), "cumdelay --build build delvto --out reports/delvto.md");
        assert_eq!(words(&["delvto", &format!("--out={out}"), "--seeds", "2"]).unwrap(), "cumdelay delvto --out=reports/delvto.md --seeds 2");
        let away = root.with_file_name("elsewhere").join("d.md").display().to_string();
        assert!(words(&["delvto", "--out", &away]).unwrap_err().contains("machine path"));
        assert!(words(&["--config", "../x.toml", "delvto"]).is_err());
    }
}
