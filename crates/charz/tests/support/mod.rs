// ---------------------------------------------------------------------------
// support/mod.rs : set-up and scratch folders for the ngspice tests
// ---------------------------------------------------------------------------

#![allow(dead_code)]

use charz::{Cell, Config, Corner, Setup, Thresholds};
use ngspice::Runner;
use std::path::{Path, PathBuf};

pub const CONFIG: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../../config/cumdelay.toml");
pub const DECKS:  &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../../decks");

// ---------------------------------------------------------------------------
// Configuration and corners
// ---------------------------------------------------------------------------

pub fn config() -> Config {
    Config::read(Path::new(CONFIG)).unwrap_or_else(|e| panic!("configuration: {e}"))
}

/// The release configuration. Its include is a path from the project root, not from the
/// test's folder, so a copy naming the included file in full is read instead.
pub fn release_config() -> Config {
    let root = concat!(env!("CARGO_MANIFEST_DIR"), "/../..");
    let path = format!("{root}/config/release.toml");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    let mut table: toml::Table = toml::from_str(&text).unwrap_or_else(|e| panic!("{path}: {e}"));
    let include = table.get("include").and_then(|v| v.as_str()).unwrap_or_else(|| panic!("{path} includes no configuration"));
    let include = format!("{root}/{include}");
    table.insert("include".to_string(), toml::Value::String(include));
    let copy = scratch("release-config").join("release.toml");
    std::fs::write(&copy, toml::to_string(&table).expect("release configuration as text")).expect("release configuration copy");
    Config::read(&copy).unwrap_or_else(|e| panic!("release configuration: {e}"))
}

pub fn corner_0v30(config: &Config) -> Corner {
    config.corner("tt_025C_0v30").unwrap_or_else(|e| panic!("{e}")).clone()
}

/// The 0.3 V corner moved to 1.8 V with a nanosecond window.
pub fn corner_1v80(config: &Config) -> Corner {
    let mut corner = corner_0v30(config);
    corner.name             = "tt_025C_1v80".to_string();
    corner.vdd              = 1.8;
    corner.window_base      = 2e-9;
    corner.window_per_farad = 2e4;
    corner
}

/// Delay and slew thresholds from the kit Liberty header, one set for both edges.
pub fn thresholds(config: &Config) -> Thresholds {
    let path   = config.liberty().unwrap_or_else(|e| panic!("{e}"));
    let header = liberty::read_header(&path).unwrap_or_else(|e| panic!("{e}"));
    let t = &header.thresholds;
    assert!(
        t.input_threshold_pct_rise == t.input_threshold_pct_fall
            && t.input_threshold_pct_rise == t.output_threshold_pct_rise
            && t.output_threshold_pct_rise == t.output_threshold_pct_fall
            && t.slew_lower_threshold_pct_rise == t.slew_lower_threshold_pct_fall
            && t.slew_upper_threshold_pct_rise == t.slew_upper_threshold_pct_fall
            && t.slew_derate_from_library == 1.0,
        "the kit header's thresholds differ by edge or derate the slew"
    );
    Thresholds {
        delay:     t.input_threshold_pct_rise / 100.0,
        slew_low:  t.slew_lower_threshold_pct_rise / 100.0,
        slew_high: t.slew_upper_threshold_pct_rise / 100.0,
    }
}

// ---------------------------------------------------------------------------
// Folders and set-up
// ---------------------------------------------------------------------------

/// Fresh folder under the system temporary folder, one per test and name.
pub fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("charz-tests-{}", std::process::id())).join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// Setup of one corner with its own run and cache folders under `scratch(test)`.
pub fn setup(config: &Config, corner: Corner, test: &str) -> Setup {
    let folder = scratch(test);
    Setup {
        corner,
        models:     config.models().unwrap_or_else(|e| panic!("{e}")),
        netlist:    config.netlist().unwrap_or_else(|e| panic!("{e}")),
        decks:      PathBuf::from(DECKS),
        thresholds: thresholds(config),
        runner:     Runner::new(folder.join("run"), folder.join("cache")),
        engine:     charz::engine::Engine::Ngspice,
    }
}

/// A kit cell read from the kit netlist, whether the configuration lists it or not.
pub fn cell(config: &Config, name: &str) -> Cell {
    let entry = charz::config::CellConfig { name: name.to_string() };
    let path  = config.netlist().unwrap_or_else(|e| panic!("{e}"));
    let text  = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    Cell::new(config, &entry, &text).unwrap_or_else(|e| panic!("{e}"))
}

/// Every file below a folder; a missing folder holds none.
pub fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return found };
    for entry in entries.flatten() {
        let path = entry.path();
        if path.is_dir() {
            found.extend(files_under(&path));
        } else {
            found.push(path);
        }
    }
    found
}
