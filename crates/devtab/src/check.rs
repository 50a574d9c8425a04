// ---------------------------------------------------------------------------
// check.rs : table lookups against ngspice operating points off the grid
// ---------------------------------------------------------------------------

use crate::axis::round_volts;
use crate::sweep::{deck_values, instance, OVERLAP_FREQUENCY};
use crate::table::{Table, TableSpec, IBD, IBS, ID, ISUB, QD, QG, QS};
use crate::Error;
use ngspice::Output;
use std::path::Path;

/// Bound on the channel and junction currents, as a share of ngspice's value.
pub const CURRENT_BOUND: f64 = 0.01;
/// Bound on each charge, as a share of that charge's range over the table.
pub const CHARGE_BOUND: f64 = 0.005;
/// Least number of check points per table.
pub const LEAST_POINTS: usize = 200;

/// Upper edges of the histogram bins, as shares of the bound; the last bin is open.
pub const BINS: [f64; 4] = [0.1, 0.25, 0.5, 1.0];

/// ngspice operating-point values read at every check point, in this order.
pub const COMPARED: [&str; 9] = ["id", "isub", "ibd", "ibs", "qg", "qd", "qs", "capbd", "capbs"];

/// Gate voltages of the overlap points: each check point's vgs, then its vgd.
pub fn overlap_voltages(points: &[CheckPoint]) -> Vec<f64> {
    points.iter().map(|p| p[0]).chain(points.iter().map(|p| p[0] - p[1])).collect()
}

/// One bias in table orientation: vgs, vds, vbs and the delvto shift.
pub type CheckPoint = [f64; 4];

/// Reads a check-point file: comment lines, a header line, then four numbers per line.
pub fn read_points(path: &Path) -> Result<Vec<CheckPoint>, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    parse_points(&text).map_err(|e| Error::Check(format!("{}: {e}", path.display())))
}

pub fn parse_points(text: &str) -> Result<Vec<CheckPoint>, String> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.starts_with('#'));
    match lines.next() {
        Some((_, header)) if header.trim() == "vgs,vds,vbs,dvth" => {}
        _ => return Err("the first line after the comments must be vgs,vds,vbs,dvth".into()),
    }
    let mut points = Vec::new();
    for (k, line) in lines {
        let numbers: Vec<f64> = line.split(',').map(|w| w.trim().parse::<f64>()).collect::<Result<_, _>>()
            .map_err(|_| format!("line {}: '{line}' is not four numbers", k + 1))?;
        let point: CheckPoint = numbers
            .try_into()
            .map_err(|_| format!("line {}: '{line}' is not four numbers", k + 1))?;
        if point.iter().any(|v| !v.is_finite()) {
            return Err(format!("line {}: '{line}' holds a value that is not finite", k + 1));
        }
        points.push(point);
    }
    Ok(points)
}

/// The operating-point deck of a table's check points.
pub fn deck(template: &str, spec: &TableSpec, models: &str, points: &[CheckPoint]) -> Result<String, Error> {
    let p = spec.device.polarity();
    let inst = instance(&spec.device.model);
    let prints: Vec<String> = COMPARED.iter().map(|q| format!("{inst}[{q}]")).collect();
    let mut text = String::new();
    for [vgs, vds, vbs, shift] in points {
        text.push_str(&format!(
            "alter vg dc = {}\nalter vd dc = {}\nalter vb dc = {}\nalter {inst}[delvto] = shift0 + ({})\nop\nprint {}\ndestroy all\n",
            round_volts(p * vgs),
            round_volts(p * vds),
            round_volts(p * vbs),
            round_volts(*shift),
            prints.join(" ")
        ));
    }

    // overlaps at each point's vgs and vgd, with drain, source and bulk at 0 V as in the sweep
    text.push_str(&format!("alter vd dc = 0\nalter vb dc = 0\nalter {inst}[delvto] = shift0\n"));
    for v in overlap_voltages(points) {
        text.push_str(&format!(
            "alter vg dc = {}\nop\nprint {inst}[cdg] {inst}[csg]\nac lin 1 {f} {f}\nlet ovd = imag(i(vd))\nlet ovs = imag(i(vs))\nprint ovd ovs\ndestroy all\n",
            round_volts(p * v),
            f = OVERLAP_FREQUENCY
        ));
    }
    let mut values = deck_values(spec, models);
    values.push(("points", text.trim_end().to_string()));
    spice::fill(template, &values).map_err(|e| Error::Deck(e.to_string()))
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

/// Errors of one quantity over all check points.
#[derive(Debug, Clone, PartialEq)]
pub struct Quantity {
    pub name:      String,
    pub bound:     f64,
    /// How the error is scaled: "of value" or "of range".
    pub scale:     &'static str,
    /// Error of each point as a share (not a multiple of the bound).
    pub errors:    Vec<f64>,
}

impl Quantity {
    /// Largest error and the index of its point; the first of equal errors.
    pub fn worst(&self) -> (f64, usize) {
        let mut worst = (0.0, 0);
        for (k, e) in self.errors.iter().enumerate() {
            if *e > worst.0 || k == 0 {
                worst = (*e, k);
            }
        }
        worst
    }

    pub fn passes(&self) -> bool {
        !self.errors.is_empty() && self.errors.iter().all(|e| *e <= self.bound)
    }

    /// Point counts in the bins of `BINS`, as multiples of the bound, plus the open bin.
    pub fn histogram(&self) -> [usize; 5] {
        let mut counts = [0; 5];
        for e in &self.errors {
            let share = e / self.bound;
            let bin = BINS.iter().position(|edge| share <= *edge).unwrap_or(BINS.len());
            counts[bin] += 1;
        }
        counts
    }
}

/// Result of checking one table.
#[derive(Debug, Clone)]
pub struct Checked {
    pub label:      String,
    pub points:     Vec<CheckPoint>,
    pub quantities: Vec<Quantity>,
    /// ngspice's channel current at each check point.
    pub currents:   Vec<f64>,
}

impl Checked {
    pub fn passes(&self) -> bool {
        self.quantities.iter().all(Quantity::passes)
    }

    /// Largest channel-current error among points whose current is at least `floor`.
    pub fn worst_current_above(&self, floor: f64) -> f64 {
        self.quantities[0]
            .errors
            .iter()
            .zip(&self.currents)
            .filter(|(_, i)| i.abs() >= floor)
            .fold(0.0, |m, (e, _)| m.max(*e))
    }

    /// Largest channel current among points that miss the current bound.
    pub fn largest_missed_current(&self) -> f64 {
        self.quantities[0]
            .errors
            .iter()
            .zip(&self.currents)
            .filter(|(e, _)| **e > CURRENT_BOUND)
            .fold(0.0, |m, (_, i)| m.max(i.abs()))
    }
}

/// Range (largest minus least) of one stored column over the whole table.
pub fn column_range(table: &Table, column: usize) -> f64 {
    let mut low = f64::INFINITY;
    let mut high = f64::NEG_INFINITY;
    for row in table.data.chunks_exact(crate::table::WIDTH) {
        low = low.min(row[column]);
        high = high.max(row[column]);
    }
    high - low
}

/// Compares the table with the printed operating points of its check deck.
pub fn compare(table: &Table, points: &[CheckPoint], output: &Output) -> Result<Checked, Error> {
    if points.len() < LEAST_POINTS {
        return Err(Error::Check(format!("{} check points; at least {LEAST_POINTS} are required", points.len())));
    }
    let inst = instance(&table.spec.device.model);
    let printed = |q: &str| -> Result<Vec<f64>, Error> {
        let values = output.all(&format!("{inst}[{q}]"));
        if values.len() != points.len() {
            return Err(Error::Check(format!(
                "{}: ngspice printed {} values of {q} for {} points",
                table.spec.label(),
                values.len(),
                points.len()
            )));
        }
        Ok(values)
    };
    let reference: Vec<Vec<f64>> = COMPARED.iter().map(|q| printed(q)).collect::<Result<_, _>>()?;
    let voltages = overlap_voltages(points);
    let overlap_printed = |name: String| -> Result<Vec<f64>, Error> {
        let values = output.all(&name);
        if values.len() != voltages.len() {
            return Err(Error::Check(format!("{}: {} values of {name} for {} overlap points", table.spec.label(), values.len(), voltages.len())));
        }
        Ok(values)
    };
    let omega = 2.0 * std::f64::consts::PI * OVERLAP_FREQUENCY;
    let (cdg, csg) = (overlap_printed(format!("{inst}[cdg]"))?, overlap_printed(format!("{inst}[csg]"))?);
    let (ovd, ovs) = (overlap_printed("ovd".into())?, overlap_printed("ovs".into())?);

    let ranges = [QG, QD, QS].map(|c| column_range(table, c));
    let share = |name: &str, bound: f64, scale: &'static str| Quantity {
        name: name.to_string(),
        bound,
        scale,
        errors: Vec::new(),
    };
    let mut quantities = vec![
        share("id", CURRENT_BOUND, "of value"),
        share("isub", CURRENT_BOUND, "of id+isub"),
        share("ibd", CURRENT_BOUND, "of value"),
        share("ibs", CURRENT_BOUND, "of value"),
        share("qg", CHARGE_BOUND, "of range"),
        share("qd", CHARGE_BOUND, "of range"),
        share("qs", CHARGE_BOUND, "of range"),
        share("capbd", CHARGE_BOUND, "of value"),
        share("capbs", CHARGE_BOUND, "of value"),
        share("cgdo", CHARGE_BOUND, "of value"),
        share("cgso", CHARGE_BOUND, "of value"),
    ];

    for (k, [vgs, vds, vbs, shift]) in points.iter().enumerate() {
        let point = table.lookup(*vgs, *vds, *vbs, *shift)?;
        let (drain, _) = table.junction(point.value[IBD])?;
        let (source, _) = table.junction(point.value[IBS])?;
        let drain_current = reference[0][k].abs() + reference[1][k].abs();
        quantities[0].errors.push(relative(point.value[ID], reference[0][k]));
        quantities[1].errors.push((point.value[ISUB] - reference[1][k]).abs() / drain_current);
        quantities[2].errors.push(relative(drain[0], reference[2][k]));
        quantities[3].errors.push(relative(source[0], reference[3][k]));
        for (c, column) in [QG, QD, QS].into_iter().enumerate() {
            quantities[4 + c].errors.push((point.value[column] - reference[4 + c][k]).abs() / ranges[c]);
        }
        quantities[7].errors.push(relative(table.junction_capacitance(point.value[IBD], 0)?, reference[7][k]));
        quantities[8].errors.push(relative(table.junction_capacitance(point.value[IBS], 1)?, reference[8][k]));


    }

    // overlap capacitances: ngspice's small-signal capacitance less its intrinsic part
    for (k, v) in voltages.iter().enumerate() {
        let (_, slope) = table.overlap(*v)?;
        quantities[9].errors.push(relative(slope[0], cdg[k] + ovd[k] / omega));
        quantities[10].errors.push(relative(slope[1], csg[k] + ovs[k] / omega));
    }

    Ok(Checked { label: table.spec.label(), points: points.to_vec(), quantities, currents: reference[0].clone() })
}

/// abs(found - wanted) / abs(wanted); a zero reference with a nonzero value is infinite.
pub fn relative(found: f64, wanted: f64) -> f64 {
    if found == wanted {
        return 0.0;
    }
    (found - wanted).abs() / wanted.abs()
}
