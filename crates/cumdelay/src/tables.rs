// ---------------------------------------------------------------------------
// tables.rs : device tables of the listed cells and their check
// ---------------------------------------------------------------------------

use crate::pending::read_keys;
use charz::Config;
use devtab::check::{read_points, Checked, Quantity, BINS};
use devtab::{DeviceSize, Range, Store, TableSpec};
use ngspice::Runner;
use rayon::prelude::*;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// What `cumdelay tables` was asked for.
pub struct TablesArgs<'a> {
    pub corners: &'a [String],
    pub cells:   &'a [String],
    pub check:   bool,
    pub report:  Option<&'a Path>,
}

/// Channel currents from this level up are reported apart from the deep-cutoff points.
pub const LOW_CURRENT: f64 = 1e-25;

/// Key of a table whose check misses a bound.
pub fn table_key(spec: &TableSpec) -> String {
    let d = &spec.device;
    let short = d.model.trim_start_matches("sky130_fd_pr__");
    format!(
        "cumdelay:tables:{short}_{}_{}/{}C/{}",
        devtab::table::microns(d.w),
        devtab::table::microns(d.l),
        spec.temp,
        spec.range.name()
    )
}

/// Every distinct device size of the named kit cells, in model, W, L order.
pub fn device_sizes(config: &Config, cells: &[String]) -> Result<Vec<DeviceSize>, String> {
    let netlist = config.netlist()?;
    let text = std::fs::read_to_string(&netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let subckts = cells
        .iter()
        .map(|cell| spice::read_subckt(&text, &format!("{}{cell}", config.kit.prefix)).map_err(|e| e.to_string()))
        .collect::<Result<Vec<_>, _>>()?;
    Ok(sizes_of(subckts.iter()))
}

/// Every device size of the subcircuits, once each, sorted by model, width and length.
pub fn sizes_of<'s>(subckts: impl Iterator<Item = &'s spice::Subckt>) -> Vec<DeviceSize> {
    let mut sizes: Vec<DeviceSize> = Vec::new();
    for subckt in subckts {
        for device in &subckt.devices {
            let size = DeviceSize { model: device.model.clone(), w: device.w * 1e-6, l: device.l * 1e-6 };
            if !sizes.contains(&size) {
                sizes.push(size);
            }
        }
    }
    sizes.sort_by(|a, b| (&a.model, a.w, a.l).partial_cmp(&(&b.model, b.w, b.l)).expect("finite sizes"));
    sizes
}

pub fn run(config_path: &Path, build: &Path, args: &TablesArgs) -> Result<(), String> {
    let config = Config::read(config_path)?;
    let cells: Vec<String> = if args.cells.is_empty() {
        config.cell.iter().map(|c| c.name.clone()).collect()
    } else {
        args.cells.to_vec()
    };
    let corners: Vec<String> = if args.corners.is_empty() {
        config.corner.iter().map(|c| c.name.clone()).collect()
    } else {
        args.corners.to_vec()
    };
    let sizes = device_sizes(&config, &cells)?;

    // one table per size, temperature, section and range
    let mut specs: Vec<TableSpec> = Vec::new();
    for name in &corners {
        let corner = config.corner(name)?;
        for device in &sizes {
            let spec = TableSpec {
                device:  device.clone(),
                temp:    corner.temp,
                section: corner.section.clone(),
                range:   Range::for_supply(corner.vdd),
            };
            if !specs.contains(&spec) {
                specs.push(spec);
            }
        }
    }

    let runner = Runner::new(build.join("run"), build.join("cache"));
    let store = Store::new(&config.models()?, Path::new("decks"), runner, &build.join("cache").join("tables"));
    println!("tables: {} tables for {} sizes of {}", specs.len(), sizes.len(), cells.join(", "));

    let results: Vec<Result<Row, String>> = specs
        .par_iter()
        .map(|spec| {
            let built = store.table(spec).map_err(|e| e.to_string())?;
            println!(
                "tables: {} {} points, {:.1} s sweep{}, {:.1} MB",
                spec.label(),
                built.table.points(),
                built.seconds,
                if built.swept { "" } else { " (from the cache)" },
                built.bytes as f64 / 1e6
            );
            let checked = if args.check {
                let points = read_points(&check_points(spec.range)).map_err(|e| e.to_string())?;
                let checked = store.check(&built.table, &points).map_err(|e| e.to_string())?;
                if built.table.outside_count() > 0 {
                    return Err(format!("{}: {} lookups fell outside the table", spec.label(), built.table.outside_count()));
                }
                Some(checked)
            } else {
                None
            };
            Ok(Row { spec: spec.clone(), points: built.table.points(), seconds: built.seconds, bytes: built.bytes, checked })
        })
        .collect();
    let rows: Vec<Row> = results.into_iter().collect::<Result<_, _>>()?;

    let mut text = String::new();
    for row in &rows {
        if let Some(checked) = &row.checked {
            text.push_str(&check_text(checked));
        }
    }
    print!("{text}");
    if let Some(path) = args.report {
        let report = report(&rows, &cells, &corners, args.check, path);
        ngspice::cache::write_atomic(path, &report).map_err(|e| e.to_string())?;
        println!("tables: wrote {}", path.display());
    }

    // a miss fails unless its table stands on the pending list by name
    if args.check {
        let pending = read_keys(Path::new("signoff/pending"))?;
        let mut unlisted = Vec::new();
        for row in &rows {
            let checked = row.checked.as_ref().expect("checked");
            let key = table_key(&row.spec);
            if !checked.passes() {
                if pending.contains(&key) {
                    println!("tables: {key} misses and stands on signoff/pending");
                } else {
                    unlisted.push(key);
                }
            } else if pending.contains(&key) {
                return Err(format!("{key} passes; remove its row from signoff/pending"));
            }
        }
        if !unlisted.is_empty() {
            return Err(format!("table check misses its bounds: {}", unlisted.join(", ")));
        }
        println!("tables: every table check passes or stands on signoff/pending");
    }
    Ok(())
}

/// Committed check points of a range.
pub fn check_points(range: Range) -> PathBuf {
    PathBuf::from("tests/cases/tables").join(format!("check_{}.csv", range.name()))
}

struct Row {
    spec:    TableSpec,
    points:  usize,
    seconds: f64,
    bytes:   u64,
    checked: Option<Checked>,
}

fn bin_labels() -> Vec<String> {
    let mut labels = Vec::new();
    let mut low = 0.0;
    for edge in BINS {
        labels.push(format!("{low}-{edge}"));
        low = edge;
    }
    labels.push(format!(">{low}"));
    labels
}

fn quantity_line(q: &Quantity) -> String {
    let (worst, at) = q.worst();
    let counts: Vec<String> = q.histogram().iter().map(|c| c.to_string()).collect();
    format!(
        "  {:<6} worst {:>9.4}% {:<8} (bound {}%, point {at:>3})  histogram {}  {}\n",
        q.name,
        100.0 * worst,
        q.scale,
        100.0 * q.bound,
        counts.join(" "),
        if q.passes() { "pass" } else { "MISS" }
    )
}

fn check_text(checked: &Checked) -> String {
    let mut text = format!(
        "table check {}: {} points, histogram bins in multiples of the bound: {}\n",
        checked.label,
        checked.points.len(),
        bin_labels().join(", ")
    );
    for q in &checked.quantities {
        text.push_str(&quantity_line(q));
    }
    text
}

/// Nodes of an axis as runs of one step, e.g. "0 to 0.05 V in 12.5 mV, 0.05 to 0.15 V in 25 mV".
fn axis_text(axis: &devtab::Axis) -> String {
    devtab::sweep::runs(&axis.values)
        .iter()
        .map(|&(first, step, count)| {
            if count == 1 {
                format!("{first} V")
            } else {
                let last = devtab::axis::round_volts(first + step * (count - 1) as f64);
                format!("{first} to {last} V in {} mV", devtab::axis::round_volts(step * 1e3))
            }
        })
        .collect::<Vec<_>>()
        .join(", ")
}

fn report(rows: &[Row], cells: &[String], corners: &[String], checked: bool, path: &Path) -> String {
    let mut text = String::new();
    let command = format!(
        "cumdelay tables --check --cell {} --corner {}",
        cells.join(" --cell "),
        corners.join(" --corner ")
    );
    let _ = writeln!(text, "# Device tables\n");
    let _ = writeln!(
        text,
        "This report was written by `{command} --report {}`. Sweep times are \
         wall times of one ngspice process each, with the model load, measured when the table was \
         swept. Errors compare cubic table lookups with ngspice operating points at the committed \
         check points of each range, which lie off every axis and off its half step.\n",
        path.display()
    );
    let _ = writeln!(text, "## 1. Axes\n\nThe table below gives the four axes of each range (nfet signs, vds at or above 0).\n");
    let _ = writeln!(text, "| range | vgs | vds | vbs | delvto shift | points |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for range in [Range::Low, Range::Full] {
        let axes = range.axes();
        let texts: Vec<String> = axes.iter().map(axis_text).collect();
        let points: usize = axes.iter().map(devtab::Axis::len).product();
        let _ = writeln!(text, "| {} | {} | {points} |", range.name(), texts.join(" | "));
    }
    let _ = writeln!(
        text,
        "\nJunction currents and charges are also stored against each junction's own voltage in 5 mV \
         steps, split at 0 V where BSIM4's junction capacitance steps, and the overlap charges against \
         the gate-drain or gate-source voltage in 5 mV steps.\n"
    );
    let _ = writeln!(text, "## 2. Tables\n\nThe table below lists every table with its size and cost.\n");
    let _ = writeln!(text, "| device | temperature | range | points | sweep time | file size |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for row in rows {
        let _ = writeln!(
            text,
            "| {} | {} C | {} | {} | {:.1} s | {:.1} MB |",
            row.spec.device.label(),
            row.spec.temp,
            row.spec.range.name(),
            row.points,
            row.seconds,
            row.bytes as f64 / 1e6
        );
    }
    if !checked {
        return text;
    }
    let _ = writeln!(
        text,
        "\n## 3. Worst errors\n\nThe table below gives the worst error of each quantity over the check points. \
         Currents (id, ibd, ibs) are judged as a share of ngspice's value against 1%, the substrate current \
         (isub) as a share of the drain current (id plus isub) against 1%, and charges (qg, qd, qs) \
         as a share of the charge's range over the table against 0.5%. The junction capacitances (capbd, capbs), \
         the slopes of the integrated junction charges, and the overlap capacitances (cgdo, cgso), the slopes of the \
         integrated overlap charges, are judged as a share of ngspice's value against 0.5%. ngspice's overlap \
         capacitance is its small-signal capacitance at 1 MHz less the intrinsic cdg or csg, taken with drain, \
         source and bulk at 0 V at each check point's vgs and vgd (400 points per table).\n"
    );
    let names: Vec<String> = rows[0].checked.as_ref().map(|c| c.quantities.iter().map(|q| q.name.clone()).collect()).unwrap_or_default();
    let _ = writeln!(text, "| device | range | {} | verdict |", names.join(" | "));
    let _ = writeln!(text, "|---|---|{}---|", "---|".repeat(names.len()));
    for row in rows {
        let checked = row.checked.as_ref().expect("checked");
        let cells: Vec<String> = checked.quantities.iter().map(|q| format!("{:.3}%", 100.0 * q.worst().0)).collect();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} |",
            row.spec.device.label(),
            row.spec.range.name(),
            cells.join(" | "),
            if checked.passes() { "pass" } else { "miss" }
        );
    }
    let _ = writeln!(
        text,
        "\nThe table below gives, for each table that misses, how many check points miss the channel-current \
         bound, the largest ngspice current among them, and the worst channel-current error among the points \
         whose current is at least {LOW_CURRENT:e} A.\n"
    );
    let _ = writeln!(text, "| device | range | points missing id | largest missed current | worst id at or above {LOW_CURRENT:e} A | other quantities missing |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for row in rows {
        let checked = row.checked.as_ref().expect("checked");
        if checked.passes() {
            continue;
        }
        let id = &checked.quantities[0];
        let misses = id.errors.iter().filter(|e| **e > id.bound).count();
        let others: Vec<String> = checked
            .quantities
            .iter()
            .skip(1)
            .filter(|q| !q.passes())
            .map(|q| format!("{} {:.2}%", q.name, 100.0 * q.worst().0))
            .collect();
        let _ = writeln!(
            text,
            "| {} | {} | {misses} of {} | {:.2e} A | {:.3}% | {} |",
            row.spec.device.label(),
            row.spec.range.name(),
            id.errors.len(),
            checked.largest_missed_current(),
            100.0 * checked.worst_current_above(LOW_CURRENT),
            if others.is_empty() { "none".to_string() } else { others.join(", ") }
        );
    }
    let _ = writeln!(
        text,
        "\n## 4. Histograms\n\nEach line counts the check points whose error falls in the bins {} of the bound.\n",
        bin_labels().join(", ")
    );
    let _ = writeln!(text, "```");
    for row in rows {
        text.push_str(&check_text(row.checked.as_ref().expect("checked")));
    }
    let _ = writeln!(text, "```");
    text
}

/// Tables of every device size of `cells` at `corner`, read from the cache or swept.
pub fn table_set(config: &Config, build: &Path, corner: &charz::Corner, cells: &[String]) -> Result<solver::TableSet, String> {
    table_set_of(config, build, corner, device_sizes(config, cells)?)
}

/// The keys of the tables of `sizes` at the corner, which name their files, without sweeping.
pub fn table_keys(config: &Config, build: &Path, corner: &charz::Corner, sizes: Vec<DeviceSize>) -> Result<Vec<String>, String> {
    let runner = Runner::new(build.join("run"), build.join("cache"));
    let store = Store::new(&config.models()?, Path::new("decks"), runner, &build.join("cache").join("tables"));
    sizes
        .into_iter()
        .map(|device| {
            let spec = TableSpec { device, temp: corner.temp, section: corner.section.clone(), range: Range::for_supply(corner.vdd) };
            store.key(&spec).map_err(|e| e.to_string())
        })
        .collect()
}

/// The tables of `sizes` at the corner, swept where the store lacks them.
pub fn table_set_of(config: &Config, build: &Path, corner: &charz::Corner, sizes: Vec<DeviceSize>) -> Result<solver::TableSet, String> {
    let runner = Runner::new(build.join("run"), build.join("cache"));
    let store = Store::new(&config.models()?, Path::new("decks"), runner, &build.join("cache").join("tables"));
    let specs: Vec<TableSpec> = sizes
        .into_iter()
        .map(|device| TableSpec {
            device,
            temp:    corner.temp,
            section: corner.section.clone(),
            range:   Range::for_supply(corner.vdd),
        })
        .collect();
    let tables: Vec<std::sync::Arc<devtab::Table>> = specs
        .par_iter()
        .map(|spec| store.table(spec).map(|built| std::sync::Arc::new(built.table)).map_err(|e| e.to_string()))
        .collect::<Result<_, _>>()?;
    Ok(solver::TableSet { tables })
}
