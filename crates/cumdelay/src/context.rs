// ---------------------------------------------------------------------------
// context.rs : configuration, corner set-up and build files
// ---------------------------------------------------------------------------

use charz::{Cell, Config, Setup, Thresholds};
use ngspice::Runner;
use serde::{de::DeserializeOwned, Serialize};
use std::path::{Path, PathBuf};

/// Everything a subcommand needs for one corner.
pub struct Context {
    pub config: Config,
    pub setup:  Setup,
    pub header: liberty::Header,
    pub cells:  Vec<Cell>,
    pub build:  PathBuf,
}

impl Context {
    pub fn new(config_path: &Path, build: &Path, corner: &str) -> Result<Context, String> {
        let config  = Config::read(config_path)?;
        let corner  = config.corner(corner)?.clone();
        let liberty = config.liberty()?;
        let header  = liberty::read_header(&liberty).map_err(|e| e.to_string())?;
        let t = &header.thresholds;
        let same = t.input_threshold_pct_rise == t.input_threshold_pct_fall
            && t.input_threshold_pct_rise == t.output_threshold_pct_rise
            && t.output_threshold_pct_rise == t.output_threshold_pct_fall
            && t.slew_lower_threshold_pct_rise == t.slew_lower_threshold_pct_fall
            && t.slew_upper_threshold_pct_rise == t.slew_upper_threshold_pct_fall
            && t.slew_derate_from_library == 1.0;
        if !same {
            return Err("the kit header's thresholds differ by edge or derate the slew; the decks measure one set".into());
        }
        let thresholds = Thresholds {
            delay:     t.input_threshold_pct_rise / 100.0,
            slew_low:  t.slew_lower_threshold_pct_rise / 100.0,
            slew_high: t.slew_upper_threshold_pct_rise / 100.0,
        };

        let netlist = config.netlist()?;
        let text = std::fs::read_to_string(&netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
        let cells = config.cell.iter().map(|c| Cell::new(&config, c, &text)).collect::<Result<Vec<_>, _>>()?;

        let runner = Runner::new(build.join("run"), build.join("cache"));
        let setup = Setup {
            corner,
            models: config.models()?,
            netlist,
            decks: PathBuf::from("decks"),
            thresholds,
            runner,
        };
        Ok(Context { config, setup, header, cells, build: build.to_path_buf() })
    }

    pub fn corner_name(&self) -> &str {
        &self.setup.corner.name
    }

    /// build/STEP/CORNER/NAME.json
    pub fn file(&self, step: &str, name: &str) -> PathBuf {
        self.build.join(step).join(self.corner_name()).join(format!("{name}.json"))
    }

    pub fn library_name(&self) -> String {
        format!("cumdelay__{}", self.corner_name())
    }
}

/// Writes JSON through a temporary file and a rename.
pub fn save<T: Serialize>(path: &Path, value: &T) -> Result<(), String> {
    let text = serde_json::to_string_pretty(value).map_err(|e| e.to_string())?;
    ngspice::cache::write_atomic(path, &text).map_err(|e| e.to_string())
}

/// Reads JSON written by an earlier step; a missing file names the step to run.
pub fn load<T: DeserializeOwned>(path: &Path, step: &str) -> Result<T, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("{}: {e} (run `cumdelay {step}` first)", path.display()))?;
    serde_json::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
}
