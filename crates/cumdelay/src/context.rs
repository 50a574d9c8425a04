// ---------------------------------------------------------------------------
// context.rs : configuration, corner set-up and build files
// ---------------------------------------------------------------------------

use charz::{Cell, Config, Setup, Thresholds};
use ngspice::Runner;
use serde::{de::DeserializeOwned, Serialize};
use std::path::{Path, PathBuf};

/// The configuration read when none is given.
pub const DEFAULT_CONFIG: &str = "config/cumdelay.toml";

/// Everything a subcommand needs for one corner.
pub struct Context {
    pub config: Config,
    pub setup:  Setup,
    pub header: liberty::Header,
    pub cells:  Vec<Cell>,
    pub build:  PathBuf,
    /// The configuration file as given on the command line
    pub config_path: PathBuf,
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
            engine: charz::engine::Engine::Ngspice,
        };
        Ok(Context { config, setup, header, cells, build: build.to_path_buf(), config_path: config_path.to_path_buf() })
    }

    /// The same context with only the cells named, in the configuration's order; an unknown
    /// name fails.
    pub fn only(mut self, names: &[String]) -> Result<Context, String> {
        if let Some(unknown) = names.iter().find(|n| !self.cells.iter().any(|c| c.name == **n)) {
            return Err(format!("no configured cell {unknown}"));
        }
        self.cells.retain(|c| names.contains(&c.name));
        Ok(self)
    }

    /// The run that made a library's statistics over `samples` seeds: the flow, or for a
    /// configuration with release steps, those steps and their assembly.
    pub fn run_command(&self, samples: usize) -> String {
        match &self.config.release_steps {
            Some(folder) => format!(
                "cumdelay --config {config} release --corner {corner} --samples {samples}, steps in {folder}/{corner}, assembled by cumdelay --config {config} lib --corner {corner}",
                config = self.config_path.display(),
                corner = self.corner_name()
            ),
            None => self.flow_command(&format!(" --samples {samples}")),
        }
    }

    /// The flow command of this configuration and corner, as library comments name their run:
    /// the default configuration goes unnamed.
    pub fn flow_command(&self, extra: &str) -> String {
        let config = if self.config_path == Path::new(DEFAULT_CONFIG) {
            String::new()
        } else {
            format!(" --config {}", self.config_path.display())
        };
        format!("cumdelay{config} flow --corner {}{extra}", self.setup.corner.name)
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

    /// Starting axes of every arc of every cell, in the order of `cells` and their arcs:
    /// the corner's own lists, or the index values of the cell's table in the kit Liberty.
    pub fn starting_axes(&self) -> Result<Vec<Vec<(Vec<f64>, Vec<f64>)>>, String> {
        let corner = &self.setup.corner;
        let Some(kit) = &corner.kit_axes else {
            return Ok(self
                .cells
                .iter()
                .map(|c| c.arcs.iter().map(|_| (corner.transitions.clone(), corner.loads.clone())).collect())
                .collect());
        };
        let path = self.config.kit_file(kit).map_err(|e| format!("kit axes of {}: {e}", corner.name))?;
        let library = liberty::read_file(&path).map_err(|e| e.to_string())?;
        let header = liberty::Header::from_group(&library).map_err(|e| e.to_string())?;
        let (time, cap) = (header.units.time_unit.si, header.units.capacitive_load_unit.si);
        self.cells
            .iter()
            .map(|cell| {
                cell.arcs
                    .iter()
                    .map(|arc| {
                        let axes = kit_index(&library, &cell.full, &arc.output, &arc.pin)
                            .map_err(|e| format!("{}: {e}", path.display()))?;
                        Ok((axes.0.iter().map(|t| t * time).collect(), axes.1.iter().map(|c| c * cap).collect()))
                    })
                    .collect()
            })
            .collect()
    }
}

/// index_1 and index_2 of the kit's cell_rise table for one arc, in the file's units.
pub fn kit_index(library: &liberty::Group, cell: &str, output: &str, pin: &str) -> Result<(Vec<f64>, Vec<f64>), String> {
    let cell_group = library.group("cell", cell).ok_or(format!("no cell {cell}"))?;
    let pin_group = cell_group.group("pin", output).ok_or(format!("{cell} has no pin {output}"))?;
    let timing = pin_group
        .groups("timing")
        .find(|t| t.optional_text("related_pin").as_deref() == Some(pin))
        .ok_or(format!("{cell}/{output} has no timing group from {pin}"))?;
    let table = timing.groups("cell_rise").next().ok_or(format!("{cell} {pin}: no cell_rise table"))?;
    let index = |name: &str| -> Result<Vec<f64>, String> {
        let complex = table.require_complex(name).map_err(|e| e.to_string())?;
        let value = complex.single().map_err(|e| e.to_string())?;
        value.numbers(complex.line).map_err(|e| e.to_string())
    };
    Ok((index("index_1")?, index("index_2")?))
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

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::kit_index;

    const KIT: &str = r#"library ("nokit") {
  cell ("c") {
    pin ("Y") {
      timing () {
        related_pin : "B";
        cell_rise ("t") { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.004, 0.01"); values ("1, 2, 3", "4, 5, 6"); }
      }
      timing () {
        related_pin : "A";
        cell_rise ("t") { index_1 ("0.01, 0.05, 1.5"); index_2 ("0.0005, 0.3"); values ("1, 2", "3, 4", "5, 6"); }
      }
    }
  }
}
"#;

    #[test]
    fn index_values_of_the_arc_s_own_table() {
        let library = liberty::parse_str(KIT).unwrap();
        assert_eq!(kit_index(&library, "c", "Y", "A").unwrap(), (vec![0.01, 0.05, 1.5], vec![0.0005, 0.3]));
        assert_eq!(kit_index(&library, "c", "Y", "B").unwrap().1, vec![0.001, 0.004, 0.01]);
    }

    #[test]
    fn missing_cell_pin_or_arc_fails() {
        let library = liberty::parse_str(KIT).unwrap();
        assert!(kit_index(&library, "d", "Y", "A").unwrap_err().contains("no cell d"));
        assert!(kit_index(&library, "c", "Z", "A").is_err());
        assert!(kit_index(&library, "c", "Y", "C").unwrap_err().contains("no timing group from C"));
        let garbled = liberty::parse_str(&KIT.replace("0.05, 1.5", "0.05, x")).unwrap();
        assert!(kit_index(&garbled, "c", "Y", "A").is_err());
    }
}
