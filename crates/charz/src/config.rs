// ---------------------------------------------------------------------------
// config.rs : kit paths, corners and cells from the configuration file
// ---------------------------------------------------------------------------

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub models:  String,
    pub netlist: String,
    pub liberty: String,
    pub lef:     String,
    pub prefix:  String,
}

/// One process, voltage and temperature point with its table axes.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name:                 String,
    pub process:              String,
    pub vdd:                  f64,
    pub temp:                 f64,
    pub section:              String,
    pub mismatch:             String,
    #[serde(default)]
    pub transitions:          Vec<f64>,
    #[serde(default)]
    pub loads:                Vec<f64>,
    /// Kit Liberty whose index values are each cell's starting axes, in place of the lists.
    #[serde(default)]
    pub kit_axes:             Option<String>,
    /// Whether the corner gets mismatch Monte Carlo and an IG file.
    #[serde(default = "yes")]
    pub monte_carlo:          bool,
    pub window_base:          f64,
    pub window_per_farad:     f64,
    pub reference_transition: f64,
    pub reference_fanout:     u32,
    /// Step attempts the solver may take in one transient.
    pub solver_steps:         usize,
}

fn yes() -> bool {
    true
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellConfig {
    pub name: String,
}

/// A chain of one kit cell, each stage driving the next through `pin`, the side inputs
/// tied to a supply, another output loaded by a cell of its own where `loads` names one,
/// and the last stage loaded by one more stage of the same cell.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ChainConfig {
    pub name:   String,
    pub cell:   String,
    pub pin:    String,
    pub output: String,
    pub stages: usize,
    #[serde(default)]
    pub side:   BTreeMap<String, bool>,
    /// Output port of each stage, and the kit cell whose input loads it.
    #[serde(default)]
    pub loads:  BTreeMap<String, String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit:    Kit,
    pub corner: Vec<Corner>,
    pub cell:   Vec<CellConfig>,
    #[serde(default)]
    pub chain:  Vec<ChainConfig>,
    /// Folder of the release run's committed step files, one subfolder per corner; a
    /// configuration that names one has its libraries assembled from them.
    #[serde(default)]
    pub release_steps: Option<String>,
}

/// A configuration that adds cells to an included one.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct Extra {
    include: String,
    cell:    Vec<CellConfig>,
    #[serde(default)]
    release_steps: Option<String>,
}

impl Config {
    /// Reads and checks a configuration file. A file that starts with `include = "PATH"`
    /// holds only [[cell]] entries, which are added to those of the included file (a path
    /// relative to the project's root).
    pub fn read(path: &Path) -> Result<Config, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        let at = |e: String| format!("{}: {e}", path.display());
        let value: toml::Value = toml::from_str(&text).map_err(|e| at(e.to_string()))?;
        if value.get("include").is_some() {
            let extra: Extra = toml::from_str(&text).map_err(|e| at(e.to_string()))?;
            let mut config = Config::read(Path::new(&extra.include)).map_err(at)?;
            for cell in extra.cell {
                if config.cell.iter().any(|c| c.name == cell.name) {
                    return Err(at(format!("cell {} is listed twice", cell.name)));
                }
                config.cell.push(cell);
            }
            if extra.release_steps.is_some() {
                config.release_steps = extra.release_steps;
            }
            return Ok(config);
        }
        Config::parse(&text).map_err(at)
    }


    /// Parses and checks configuration text.
    pub fn parse(text: &str) -> Result<Config, String> {
        let config: Config = toml::from_str(text).map_err(|e| e.to_string())?;
        for corner in &config.corner {
            corner.check()?;
        }
        if config.cell.is_empty() {
            return Err("no [[cell]] is listed".to_string());
        }
        for (k, chain) in config.chain.iter().enumerate() {
            if chain.stages < 2 {
                return Err(format!("chain {}: {} stages, at least 2 are needed", chain.name, chain.stages));
            }
            if config.chain[..k].iter().any(|c| c.name == chain.name) {
                return Err(format!("chain {} is listed twice", chain.name));
            }
        }
        Ok(config)
    }

    /// The corner of that name; an unknown name lists the known ones.
    pub fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.corner.iter().find(|c| c.name == name).ok_or_else(|| {
            let known: Vec<&str> = self.corner.iter().map(|c| c.name.as_str()).collect();
            format!("unknown corner '{name}'; the configuration has {}", known.join(", "))
        })
    }

    /// A kit path with $PDK_ROOT expanded; the file must exist.
    pub fn kit_file(&self, template: &str) -> Result<PathBuf, String> {
        let path = expand(template)?;
        if !path.is_file() {
            return Err(format!("kit file {} does not exist", path.display()));
        }
        Ok(path)
    }

    pub fn models(&self) -> Result<PathBuf, String> {
        self.kit_file(&self.kit.models)
    }
    pub fn netlist(&self) -> Result<PathBuf, String> {
        self.kit_file(&self.kit.netlist)
    }
    pub fn liberty(&self) -> Result<PathBuf, String> {
        self.kit_file(&self.kit.liberty).map_err(|e| format!("kit Liberty: {e}"))
    }
    pub fn lef(&self) -> Result<PathBuf, String> {
        self.kit_file(&self.kit.lef)
    }
}

impl Corner {
    fn check(&self) -> Result<(), String> {
        let name = &self.name;
        if !(self.vdd > 0.0 && self.vdd.is_finite()) {
            return Err(format!("corner {name}: supply {} V is not a positive voltage", self.vdd));
        }
        if !(-60.0..=175.0).contains(&self.temp) {
            return Err(format!("corner {name}: temperature {} C is out of range", self.temp));
        }
        match (&self.kit_axes, self.transitions.is_empty() && self.loads.is_empty()) {
            (Some(_), false) => {
                return Err(format!("corner {name}: give either kit_axes or transitions and loads, not both"))
            }
            (Some(_), true) => {}
            (None, _) => check_axes(name, &self.transitions, &self.loads)?,
        }
        if self.window_base <= 0.0 || self.window_per_farad < 0.0 {
            return Err(format!("corner {name}: the observation window must be positive"));
        }
        if self.reference_transition <= 0.0 || self.reference_fanout == 0 {
            return Err(format!("corner {name}: the reference point must be positive"));
        }
        Ok(())
    }

    /// Observation window after each input edge for a load and a full ramp.
    pub fn window(&self, load: f64, ramp: f64) -> f64 {
        (self.window_base + self.window_per_farad * load).max(ramp)
    }
}

/// Both table axes: at least two values each, positive and strictly increasing.
pub fn check_axes(name: &str, transitions: &[f64], loads: &[f64]) -> Result<(), String> {
    for (axis, values) in [("transitions", transitions), ("loads", loads)] {
        if values.len() < 2 {
            return Err(format!("corner {name}: {axis} needs at least two values"));
        }
        if values.iter().any(|v| !(*v > 0.0 && v.is_finite())) {
            return Err(format!("corner {name}: {axis} holds a value that is not positive"));
        }
        if values.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!("corner {name}: {axis} are not strictly increasing"));
        }
    }
    Ok(())
}

/// Expands $NAME and ${NAME} from the environment; an unset name is an error.
pub fn expand(template: &str) -> Result<PathBuf, String> {
    let mut out = String::new();
    let mut rest = template;
    while let Some(at) = rest.find('$') {
        out.push_str(&rest[..at]);
        let after = &rest[at + 1..];
        let (name, tail) = if let Some(inner) = after.strip_prefix('{') {
            let end = inner.find('}').ok_or(format!("unclosed ${{ in {template}"))?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = after.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(after.len());
            (&after[..end], &after[end..])
        };
        let value = std::env::var(name).map_err(|_| format!("{template}: ${name} is not set"))?;
        out.push_str(&value);
        rest = tail;
    }
    out.push_str(rest);
    Ok(PathBuf::from(out))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = r#"
[kit]
models  = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
lef     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
prefix  = "sky130_fd_sc_hd__"

[[corner]]
name        = "tt_025C_0v30"
process     = "tt"
vdd         = 0.3
temp        = 25
section     = "tt"
mismatch    = "tt_mm"
transitions = [1e-6, 5e-6]
loads       = [0.5e-15, 2e-15]
window_base = 40e-6
window_per_farad = 5e10
reference_transition = 5e-6
reference_fanout     = 4
solver_steps         = 100000

[[cell]]
name = "inv_2"
"#;

    #[test]
    fn corner_is_read_from_configuration() {
        let config = Config::parse(TEXT).unwrap();
        let corner = config.corner("tt_025C_0v30").unwrap();
        assert_eq!(corner.vdd, 0.3);
        assert_eq!(corner.window(1e-15, 1e-6), 40e-6 + 5e-5);
    }

    #[test]
    fn unknown_corner_fails() {
        let config = Config::parse(TEXT).unwrap();
        let error = config.corner("nokit_corner").unwrap_err();
        assert!(error.contains("unknown corner 'nokit_corner'"), "{error}");
    }

    #[test]
    fn zero_supply_fails() {
        let error = Config::parse(&TEXT.replace("vdd         = 0.3", "vdd = 0.0")).unwrap_err();
        assert!(error.contains("not a positive voltage"), "{error}");
    }

    #[test]
    fn missing_kit_liberty_fails() {
        let text = TEXT.replace("sky130_fd_sc_hd__tt_025C_1v80.lib", "nokit__tt_025C_1v80.lib");
        let config = Config::parse(&text).unwrap();
        if std::env::var("PDK_ROOT").is_ok() {
            let error = config.liberty().unwrap_err();
            assert!(error.contains("kit Liberty") && error.contains("does not exist"), "{error}");
        }
    }

    #[test]
    fn garbled_axes_and_keys_fail() {
        assert!(Config::parse(&TEXT.replace("[1e-6, 5e-6]", "[5e-6, 1e-6]")).is_err());
        assert!(Config::parse(&TEXT.replace("[0.5e-15, 2e-15]", "[0.5e-15]")).is_err());
        assert!(Config::parse(&TEXT.replace("name = \"inv_2\"", "name = \"inv_2\"\ncolour = 1")).is_err());
        assert!(Config::parse(&TEXT.replace("name = \"inv_2\"", "name = \"inv_2\"\nfunction = \"(!A)\"")).is_err());
    }

    #[test]
    fn included_configuration_gains_cells_and_refuses_a_repeat() {
        let folder = std::env::temp_dir().join(format!("charz-config-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let base = folder.join("base.toml");
        std::fs::write(&base, TEXT).unwrap();
        let extra = folder.join("extra.toml");
        let include = format!("include = \"{}\"\n", base.display());

        std::fs::write(&extra, format!("{include}\n[[cell]]\nname = \"fa_2\"\n")).unwrap();
        let config = Config::read(&extra).unwrap();
        let names: Vec<&str> = config.cell.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["inv_2", "fa_2"]);
        assert_eq!(config.corner.len(), 1);

        std::fs::write(&extra, format!("{include}\n[[cell]]\nname = \"inv_2\"\n")).unwrap();
        assert!(Config::read(&extra).unwrap_err().contains("listed twice"));
        std::fs::write(&extra, "include = \"nokit.toml\"\n\n[[cell]]\nname = \"fa_2\"\n").unwrap();
        assert!(Config::read(&extra).is_err());
        std::fs::write(&extra, format!("{include}\n[[cell]]\nname = \"fa_2\"\ncolour = 1\n")).unwrap();
        assert!(Config::read(&extra).is_err());
    }

    #[test]
    fn kit_axes_stand_in_for_the_lists_but_not_beside_them() {
        let kit = "kit_axes = \"$PDK_ROOT/nokit.lib\"\nwindow_base";
        let without = TEXT.replace("transitions = [1e-6, 5e-6]\nloads       = [0.5e-15, 2e-15]\n", "").replacen("window_base", kit, 1);
        let config = Config::parse(&without).unwrap();
        assert!(config.corner[0].kit_axes.is_some() && config.corner[0].transitions.is_empty());
        let both = TEXT.replacen("window_base", kit, 1);
        assert!(Config::parse(&both).unwrap_err().contains("not both"));
        assert!(config.corner[0].monte_carlo);
    }

    #[test]
    fn chains_need_two_stages_and_names_of_their_own() {
        let chain = "\n[[chain]]\nname = \"inv_2x2\"\ncell = \"inv_2\"\npin = \"A\"\noutput = \"Y\"\nstages = 2\n";
        let config = Config::parse(&format!("{TEXT}{chain}")).unwrap();
        assert_eq!((config.chain[0].stages, config.chain[0].side.len()), (2, 0));
        let short = chain.replace("stages = 2", "stages = 1");
        assert!(Config::parse(&format!("{TEXT}{short}")).unwrap_err().contains("at least 2"));
        assert!(Config::parse(&format!("{TEXT}{chain}{chain}")).unwrap_err().contains("listed twice"));
        assert!(Config::parse(&format!("{TEXT}{}", chain.replace("stages", "stage"))).is_err());
        let sided = chain.replace("stages = 2", "stages = 2\nside = { B = true }");
        assert_eq!(Config::parse(&format!("{TEXT}{sided}")).unwrap().chain[0].side["B"], true);
    }

    #[test]
    fn unset_variable_fails() {
        assert!(expand("$CUMDELAY_NOT_SET_ANYWHERE/x").is_err());
    }
}
