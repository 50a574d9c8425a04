// ---------------------------------------------------------------------------
// deliverable.rs : Monte Carlo of the deliverable's Table 4-4 transitions
// ---------------------------------------------------------------------------

use crate::context::{save, Context};
use crate::fit::{fit_point, EdgeFit};
use crate::mc::{reference_load, RefPoint};
use crate::pending::{ig_key, read_keys};
use crate::report::{report_path, TABLE_4_4};
use charz::montecarlo::{run_deck, run_samples, ArcPoint, Draws, WINDOW_FACTOR};
use charz::nominal::simulate;
use charz::transient::Stimulus;
use charz::Cell;
use std::fmt::Write as _;
use std::path::Path;

/// Index of the axis value nearest `target` on a log scale; the first of equals.
fn nearest(axis: &[f64], target: f64) -> f64 {
    let distance = |x: f64| (x / target).ln().abs();
    *axis.iter().min_by(|a, b| distance(**a).total_cmp(&distance(**b))).expect("axis is not empty")
}

/// Samples and fits of the two transitions at the reference point of the corner's starting
/// axes, which every refined grid of the cell keeps.
pub fn run(config_path: &Path, build: &Path, corner: &str, samples: u64, out: &Path) -> Result<(), String> {
    let context = Context::new(config_path, build, corner)?;
    let setup = &context.setup;
    let out_name = report_path(out, build)?;
    let netlist = std::fs::read_to_string(&setup.netlist).map_err(|e| format!("{}: {e}", setup.netlist.display()))?;
    let (load_target, _) = reference_load(&context)?;
    let corner_axes = &setup.corner;
    if corner_axes.transitions.is_empty() {
        return Err(format!("corner {corner} has no starting axes of its own"));
    }
    let transition = nearest(&corner_axes.transitions, corner_axes.reference_transition);
    let load = nearest(&corner_axes.loads, load_target);
    let seeds: Vec<u64> = (1..=samples).collect();

    let mut fits: Vec<EdgeFit> = Vec::new();
    for (name, label, edge, _, _) in TABLE_4_4 {
        let cell = Cell::new(&context.config, &charz::config::CellConfig { name: name.to_string() }, &netlist)?;
        let arc = cell.arcs.iter().find(|a| a.label() == label).ok_or(format!("{name} has no arc {label}"))?.clone();
        let (table, window) = simulate(setup, &cell, &arc, &[(transition, load)])?[0];
        let stimulus = Stimulus::new(setup, transition, load, window).widened(WINDOW_FACTOR);
        let points = vec![ArcPoint { arc: arc.clone(), stimulus }];
        let typical = run_deck(setup, &cell, &points, &setup.corner.section, &Draws::Typical)?.remove(0);
        let list = run_samples(setup, &cell, &points, &seeds)?;
        let point = RefPoint {
            output: arc.output.clone(),
            label: label.to_string(),
            pin: arc.pin.clone(),
            when: arc.when(),
            transition,
            load,
            window: stimulus.window,
            table,
        };
        fits.extend(fit_point(setup, name, &point, 0, &typical, &list, None)?.into_iter().filter(|f| f.output_edge == edge));
    }
    save(&context.file("fit", "table_4_4"), &fits)?;

    let mut text = String::from("# The deliverable's Table 4-4 transitions\n\n");
    let _ = writeln!(
        text,
        "This report was written by `cumdelay table-4-4 --corner {corner} --samples {samples} --report {}`. Each \
         transition of the reference deliverable's Table 4-4 (Circuit Level Fault Models for Sub-powered CMOS \
         Circuits, section 4.4) ran in ngspice at {transition:e} s and {load:e} F, seeds 1 to {samples} of section \
         `{}` in batches, and four families were fitted to each transition's own samples. The deliverable's figures \
         are deviations at 1, 3, 5 and 7 ns and the average over 0 to 10 ns on another process, so the rows are a \
         comparison and judge nothing. The shifted IG's average deviation is gated at {} as for every arc.\n",
        out_name,
        setup.corner.mismatch,
        stats::AVERAGE_DEVIATION_BOUND
    );
    let _ = writeln!(text, "| cell | inputs A B C | arc, output | gamma | mu | lambda | failed | family | average (floor) | pointwise at 10/25/50/75/90% | deliverable 1/3/5/7 ns | deliverable average | gate |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    for (name, label, edge, inputs, theirs) in TABLE_4_4 {
        let Some(f) = fits.iter().find(|f| f.cell == name && f.label == label) else { continue };
        let [gamma, mu, lambda] = crate::fit::Shifted::columns(f.shifted(), |t| format!("{t:.4e} s"));
        for (k, (family, judged, average)) in f.fits.named().into_iter().enumerate() {
            let (figure, pointwise) = match judged {
                Some(j) => (
                    format!("{:.4} ({:.4})", j.average, j.average_floor),
                    j.pointwise.iter().map(|p| format!("{:.1}%", 100.0 * p)).collect::<Vec<_>>().join(" / "),
                ),
                None => (average, String::new()),
            };
            let gate = match (k, f.passed) {
                (0, true) => "pass",
                (0, false) => "miss",
                _ => "comparison",
            };
            let (lead, theirs_text) = if k == 0 {
                (
                    format!("{name} | {inputs} | {label}, {edge} | {gamma} | {mu} | {lambda} | {}", f.failures.text()),
                    format!("{} | {}", theirs[..4].join(" / "), theirs[4]),
                )
            } else {
                (" | | | | | | ".to_string(), " | ".to_string())
            };
            let _ = writeln!(text, "| {lead} | {family} | {figure} | {pointwise} | {theirs_text} | {gate} |");
        }
    }
    ngspice::cache::write_atomic(out, &text).map_err(|e| e.to_string())?;
    print!("{text}");
    let pending = read_keys(Path::new("signoff/pending"))?;
    let unlisted: Vec<String> =
        fits.iter().filter(|f| !f.passed).map(|f| ig_key(&f.cell, &f.label, &f.output_edge)).filter(|k| !pending.contains(k)).collect();
    if !unlisted.is_empty() {
        return Err(format!("IG fit misses the average deviation bound and is not pending: {}", unlisted.join(", ")));
    }
    Ok(())
}
