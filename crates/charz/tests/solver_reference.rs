// ---------------------------------------------------------------------------
// solver_reference.rs : the solver against its committed 0.3 V figures
// ---------------------------------------------------------------------------

mod support;

use charz::draws::record_draws;
use charz::engine::solve_shifted;
use charz::transient::{EdgePair, Reading, Stimulus};
use charz::{Cell, Config};
use devtab::{DeviceSize, Range, Store, Table, TableSpec};
use rayon::prelude::*;
use serde::Deserialize;
use solver::TableSet;
use std::path::Path;
use std::sync::Arc;
use std::time::Instant;

const REFERENCE: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/solver/reference_0v30.toml");
const BOUND:     f64  = 0.001;

// ---------------------------------------------------------------------------
// Reference file
// ---------------------------------------------------------------------------

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Reference {
    case: Vec<Case>,
}

/// One committed point of a cell's first arc and the solver's figures there.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    cell:       String,
    arc:        String,
    transition: f64,
    load:       f64,
    window:     f64,
    seed:       u64,
    rise_delay: f64,
    rise_slew:  f64,
    fall_delay: f64,
    fall_slew:  f64,
}

impl Case {
    fn figures(&self) -> [(&'static str, f64); 4] {
        [
            ("rise_delay", self.rise_delay),
            ("rise_slew",  self.rise_slew),
            ("fall_delay", self.fall_delay),
            ("fall_slew",  self.fall_slew),
        ]
    }
}

/// The cases of a reference text; a missing or non-finite figure is an error.
fn parse_reference(text: &str) -> Result<Vec<Case>, String> {
    let reference: Reference = toml::from_str(text).map_err(|e| e.to_string())?;
    if reference.case.is_empty() {
        return Err("the reference holds no [[case]]".to_string());
    }
    for case in &reference.case {
        let stimulus = [("transition", case.transition), ("load", case.load), ("window", case.window)];
        for (name, value) in case.figures().into_iter().chain(stimulus) {
            if !value.is_finite() {
                return Err(format!("{} {}: {name} is {value}, not a number", case.cell, case.arc));
            }
        }
    }
    Ok(reference.case)
}

fn read_reference(path: &Path) -> Result<Vec<Case>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse_reference(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Passes when `found` lies within `share` of `wanted`, both finite.
fn within(found: f64, wanted: f64, share: f64) -> Result<(), String> {
    if !(found.is_finite() && wanted.is_finite()) {
        return Err(format!("found {found:e} against {wanted:e}, not finite"));
    }
    if (found - wanted).abs() > share * wanted.abs() {
        return Err(format!(
            "found {found:e} against {wanted:e}, off by {:+.4}% past {}%",
            100.0 * (found - wanted) / wanted.abs(),
            100.0 * share
        ));
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tables and transients
// ---------------------------------------------------------------------------

/// Device tables of every size in `cells`, swept into the shared test folder when absent.
fn tables(config: &Config, cells: &[Cell]) -> Vec<Arc<Table>> {
    let corner = support::corner_0v30(config);
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("devtab-ngspice");
    let decks = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../decks");
    let runner = ngspice::Runner::new(folder.join("run"), folder.join("cache"));
    let store = Store::new(&config.models().unwrap(), &decks, runner, &folder.join("tables"));
    let mut sizes: Vec<DeviceSize> = Vec::new();
    for device in cells.iter().flat_map(|c| &c.subckt.devices) {
        let size = DeviceSize { model: device.model.clone(), w: device.w * 1e-6, l: device.l * 1e-6 };
        if !sizes.contains(&size) {
            sizes.push(size);
        }
    }

    // each size sweeps in its own ngspice run, so the sweeps go side by side
    sizes
        .into_par_iter()
        .map(|size| {
            let spec = TableSpec { device: size, temp: corner.temp, section: corner.section.clone(), range: Range::for_supply(corner.vdd) };
            let built = store.table(&spec).unwrap_or_else(|e| panic!("{}: {e}", spec.label()));
            let how = if built.swept { "swept in" } else { "read, its sweep took" };
            println!("table {} {how} {:.1} s", spec.label(), built.seconds);
            Arc::new(built.table)
        })
        .collect()
}

/// The solver's edges at a case's point under the case's recorded draw.
fn solve_case(config: &Config, cell: &Cell, case: &Case, tables: &[Arc<Table>]) -> Result<EdgePair, String> {
    let arc = &cell.arcs[0];
    if arc.label() != case.arc {
        return Err(format!("the first arc is {}, not {}", arc.label(), case.arc));
    }
    let setup = support::setup(config, support::corner_0v30(config), &format!("solver-reference-{}", case.cell));
    let shifts = record_draws(&setup, cell, &[case.seed])?.shifts(cell, case.seed)?;
    let devices: Vec<DeviceSize> = cell
        .subckt
        .devices
        .iter()
        .map(|d| DeviceSize { model: d.model.clone(), w: d.w * 1e-6, l: d.l * 1e-6 })
        .collect();
    let own = TableSet { tables: tables.iter().filter(|t| devices.contains(&t.spec.device)).cloned().collect() };
    let stimulus = Stimulus::new(&setup, case.transition, case.load, case.window);
    match solve_shifted(&setup, &own, cell, arc, &stimulus, &shifts)?.0 {
        Reading::Done(pair) => Ok(pair),
        other => Err(format!("the output did not settle: {other:?}")),
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[test]
fn solver_meets_the_reference_figures_within_a_thousandth() {
    let cases = read_reference(Path::new(REFERENCE)).unwrap_or_else(|e| panic!("{e}"));
    let config = support::release_config();
    for case in &cases {
        assert!(config.cell.iter().any(|c| c.name == case.cell), "{} is not a release cell", case.cell);
    }
    let cells: Vec<Cell> = cases.iter().map(|c| support::cell(&config, &c.cell)).collect();

    let started = Instant::now();
    let tables = tables(&config, &cells);
    println!("tables: {} sizes in {:.1} s", tables.len(), started.elapsed().as_secs_f64());

    let started = Instant::now();
    let misses: Vec<String> = cases
        .par_iter()
        .zip(cells.par_iter())
        .flat_map_iter(|(case, cell)| {
            let found = match solve_case(&config, cell, case, &tables) {
                Ok(pair) => pair,
                Err(e) => return vec![format!("{} {}: {e}", case.cell, case.arc)],
            };
            let values = [found.rise.delay, found.rise.slew, found.fall.delay, found.fall.slew];
            let mut misses = Vec::new();
            for ((name, wanted), found) in case.figures().into_iter().zip(values) {
                println!("{:<8} {:<14} {name:<10} {found:e} against {wanted:e}, {:+.2e} of it", case.cell, case.arc, (found - wanted) / wanted);
                if let Err(e) = within(found, wanted, BOUND) {
                    misses.push(format!("{} {} {name}: {e}", case.cell, case.arc));
                }
            }
            misses
        })
        .collect();
    println!("transients: {} cells in {:.1} s", cases.len(), started.elapsed().as_secs_f64());
    let total = 4 * cases.len();
    assert!(misses.is_empty(), "{} of {total} figures lie off the reference by more than {}%:\n{}", misses.len(), 100.0 * BOUND, misses.join("\n"));
}

#[test]
fn within_holds_a_thousandth_either_way_and_refuses_nan() {
    let wanted = 2.5e-4;
    assert!(within(wanted * (1.0 + 0.999e-3), wanted, BOUND).is_ok());
    assert!(within(wanted * (1.0 - 0.999e-3), wanted, BOUND).is_ok());
    assert!(within(wanted * (1.0 + 1.001e-3), wanted, BOUND).is_err());
    assert!(within(wanted * (1.0 - 1.001e-3), wanted, BOUND).is_err());

    // a negative delay is bounded by its magnitude
    assert!(within(-wanted * (1.0 + 0.999e-3), -wanted, BOUND).is_ok());
    assert!(within(-wanted * (1.0 - 1.001e-3), -wanted, BOUND).is_err());

    assert!(within(f64::NAN, wanted, BOUND).is_err());
    assert!(within(wanted, f64::NAN, BOUND).is_err());
    assert!(within(f64::INFINITY, wanted, BOUND).is_err());
}

#[test]
fn reference_file_holds_six_cells_and_garbled_cases_fail() {
    let cases = read_reference(Path::new(REFERENCE)).unwrap_or_else(|e| panic!("{e}"));
    let cells: Vec<&str> = cases.iter().map(|c| c.cell.as_str()).collect();
    assert_eq!(cells, ["inv_2", "nand2_1", "and2_4", "maj3_1", "xor3_1", "fa_2"]);
    assert!(cases.iter().all(|c| c.seed == 1 && c.figures().iter().all(|(_, v)| *v > 0.0)));

    let case = "[[case]]\n\
                cell       = \"inv_2\"\n\
                arc        = \"A\"\n\
                transition = 5e-6\n\
                load       = 1.1e-14\n\
                window     = 1.18e-3\n\
                seed       = 1\n\
                rise_delay = 1.7e-4\n\
                rise_slew  = 2.2e-4\n\
                fall_delay = 1.1e-5\n\
                fall_slew  = 1.1e-5\n";
    assert_eq!(parse_reference(case).unwrap().len(), 1);

    let missing = case.replace("fall_slew  = 1.1e-5\n", "");
    assert!(parse_reference(&missing).unwrap_err().contains("fall_slew"));
    let worded = case.replace("rise_delay = 1.7e-4", "rise_delay = \"1.7e-4\"");
    assert!(parse_reference(&worded).is_err());
    let nan = case.replace("rise_slew  = 2.2e-4", "rise_slew  = nan");
    assert!(parse_reference(&nan).unwrap_err().contains("rise_slew"));
    let unknown = format!("{case}colour     = 1\n");
    assert!(parse_reference(&unknown).is_err());
    assert!(parse_reference("").is_err());
}
