// ---------------------------------------------------------------------------
// sweep.rs : ngspice sweep decks and table assembly from their raw files
// ---------------------------------------------------------------------------

use crate::axis::{round_volts, Axis};
use crate::raw::{self, Plot};
use crate::table::{microns, Curve, Table, TableSpec, JUNCTION_WIDTH, WIDTH};
use crate::Error;
use ngspice::Output;

/// Device parameters saved at every sweep point.
pub const SAVED: [&str; 9] = ["id", "isub", "qg", "qd", "qs", "gds", "ibd", "ibs", "capbd"];

/// Parameters read from the junction sweep; capbs is saved there as well.
pub const JUNCTION_SAVED: [&str; 4] = ["ibd", "ibs", "capbd", "capbs"];

/// Offset from 0 V at which each junction piece samples its end node, so that each
/// side of the capacitance step at 0 V is sampled by its own formula.
pub const JUNCTION_EDGE: f64 = 1e-9;

/// Frequency of the small-signal points that give the overlap capacitances.
pub const OVERLAP_FREQUENCY: f64 = 1e6;

/// ngspice path of the BSIM4 instance inside the kit's device subcircuit.
pub fn instance(model: &str) -> String {
    format!("@m.xm.m{model}")
}

/// Values every device deck shares: kit, corner and device.
pub fn deck_values(spec: &TableSpec, models: &str) -> Vec<(&'static str, String)> {
    vec![
        ("device", spec.device.model.trim_start_matches("sky130_fd_pr__").to_string()),
        ("w", microns(spec.device.w)),
        ("l", microns(spec.device.l)),
        ("range", spec.range.name().to_string()),
        ("temp", format!("{}", spec.temp)),
        ("models", models.to_string()),
        ("section", spec.section.clone()),
        ("model", spec.device.model.clone()),
        ("instance", instance(&spec.device.model)),
    ]
}

/// Uniform runs of an axis as (first, step, count); each run is one ngspice sweep.
pub fn runs(values: &[f64]) -> Vec<(f64, f64, usize)> {
    let mut out: Vec<(f64, f64, usize)> = Vec::new();
    let mut k = 0;
    while k < values.len() {
        if k + 1 == values.len() {
            out.push((values[k], 1.0, 1));
            break;
        }
        let step = values[k + 1] - values[k];
        let mut end = k + 1;
        while end + 1 < values.len() && ((values[end + 1] - values[end]) - step).abs() < 1e-9 * step.abs().max(1e-3) {
            end += 1;
        }
        out.push((values[k], round_volts(step), end - k + 1));
        k = end + 1;
    }
    out
}

fn volts(v: f64) -> String {
    format!("{}", round_volts(v))
}

/// The sweep deck of one table.
pub fn deck(
    template: &str,
    spec: &TableSpec,
    models: &str,
    axes: &[Axis; 4],
    junction: &[Axis; 2],
    overlap: &Axis,
) -> Result<String, Error> {
    let p = spec.device.polarity();
    let inst = instance(&spec.device.model);
    let saves: Vec<String> = SAVED
        .iter()
        .chain(["capbs"].iter())
        .map(|q| format!("{inst}[{q}]"))
        .chain(["v(d)", "v(b)", "i(vd)", "i(vs)"].map(String::from))
        .collect();

    let mut text = String::new();
    let sweep = |run: (f64, f64, usize)| {
        let (first, step, count) = run;
        let last = first + step * (count as f64 - 1.0);
        let step = if count == 1 { 1.0 } else { step };
        format!("{} {} {}", volts(p * first), volts(p * last), volts(p * step))
    };
    for &shift in &axes[3].values {
        text.push_str(&format!("alter {inst}[delvto] = shift0 + ({})\nprint {inst}[delvto]\n", volts(shift)));
        for &vbs in &axes[2].values {
            text.push_str(&format!("alter vb dc = {}\n", volts(p * vbs)));
            for vd_run in runs(&axes[1].values) {
                for vg_run in runs(&axes[0].values) {
                    text.push_str(&format!("dc vg {} vd {}\nwrite sweep.raw\ndestroy\n", sweep(vg_run), sweep(vd_run)));
                }
            }
        }
    }

    // junction sweep: drain, gate and source at 0, bulk over both junction pieces
    text.push_str(&format!("alter {inst}[delvto] = shift0\nalter vb dc = 0\nalter vd dc = 0\nalter vg dc = 0\n"));
    let [reverse, forward] = junction;
    let inner = [
        (reverse.first(), reverse.values[1] - reverse.values[0], reverse.len() - 1),
        (-JUNCTION_EDGE, 1.0, 1),
        (JUNCTION_EDGE, 1.0, 1),
        (forward.values[1], forward.values[1] - forward.values[0], forward.len() - 1),
    ];
    for (first, step, count) in inner {
        let edge = count == 1;
        let line = if edge { format!("{} {} 1", p * first, p * first) } else { sweep((first, round_volts(step), count)) };
        text.push_str(&format!("dc vb {line}\nwrite junction.raw\ndestroy\n"));
    }

    // overlap points: gate over drain, source and bulk at 0 V; the ac currents of drain
    // and source less the intrinsic cdg and csg leave the overlap capacitances
    for &v in &overlap.values {
        text.push_str(&format!(
            "alter vg dc = {}\nop\nprint {inst}[cdg] {inst}[csg]\nac lin 1 {f} {f}\nlet ovd = imag(i(vd))\nlet ovs = imag(i(vs))\nprint ovd ovs\ndestroy all\n",
            volts(p * v),
            f = OVERLAP_FREQUENCY
        ));
    }

    let mut values = deck_values(spec, models);
    values.push(("saves", saves.join(" ")));
    values.push(("sweeps", text.trim_end().to_string()));
    spice::fill(template, &values).map_err(|e| Error::Deck(e.to_string()))
}

// ---------------------------------------------------------------------------
// Assembly
// ---------------------------------------------------------------------------

fn column(plot: &Plot, parameter: &str) -> Result<Vec<f64>, Error> {
    let mark = format!("[{parameter}]");
    let name = plot
        .variables
        .iter()
        .find(|v| v.contains(&mark))
        .ok_or_else(|| Error::Raw(format!("plot '{}' has no {parameter}", plot.name)))?;
    plot.column(name)
}

fn expect_values(found: &[f64], wanted: &[f64], what: &str) -> Result<(), Error> {
    if found.len() != wanted.len() {
        return Err(Error::Raw(format!("{what}: {} values, {} expected", found.len(), wanted.len())));
    }
    for (f, w) in found.iter().zip(wanted) {
        if (f - w).abs() > 1e-9 {
            return Err(Error::Raw(format!("{what}: swept {f} V where {w} V was due")));
        }
    }
    Ok(())
}

/// Table from the run's printed output and its two raw files.
pub fn assemble(
    spec: &TableSpec,
    key: &str,
    axes: [Axis; 4],
    junction: [Axis; 2],
    overlap: Axis,
    output: &Output,
    sweep_raw: &[u8],
    junction_raw: &[u8],
) -> Result<Table, Error> {
    let p = spec.device.polarity();
    let thermal = spec.thermal_voltage();
    let inst = instance(&spec.device.model);

    // every shift must have reached the instance; ngspice prints seven digits, and a
    // missed alter would be off by a whole step
    let nominal = output.get("shift0").map_err(|e| Error::Raw(e.to_string()))?;
    let applied = output.all(&format!("{inst}[delvto]"));
    let wanted: Vec<f64> = axes[3].values.iter().map(|s| nominal + s).collect();
    if applied.len() != wanted.len() || applied.iter().zip(&wanted).any(|(a, w)| (a - w).abs() > 1e-6) {
        return Err(Error::Raw(format!("delvto printed {applied:?}, expected {wanted:?}")));
    }

    let n = [axes[0].len(), axes[1].len(), axes[2].len(), axes[3].len()];
    let points = n.iter().product::<usize>();
    let mut data = vec![f64::NAN; points * WIDTH];
    let plots = raw::read(sweep_raw)?;
    let (vg_runs, vd_runs) = (runs(&axes[0].values), runs(&axes[1].values));
    let expected = n[3] * n[2] * vg_runs.len() * vd_runs.len();
    if plots.len() != expected {
        return Err(Error::Raw(format!("sweep.raw holds {} plots, {expected} expected", plots.len())));
    }

    let mut plot_iter = plots.iter();
    for s in 0..n[3] {
        for b in 0..n[2] {
            let mut d0 = 0;
            for &(_, _, vd_count) in &vd_runs {
                let mut g0 = 0;
                for &(_, _, vg_count) in &vg_runs {
                    let plot = plot_iter.next().expect("counted");
                    let what = format!("plot at shift {} vbs {}", axes[3].values[s], axes[2].values[b]);
                    let vg: Vec<f64> = axes[0].values[g0..g0 + vg_count].iter().map(|v| p * v).collect();
                    let vd: Vec<f64> = axes[1].values[d0..d0 + vd_count].iter().map(|v| p * v).collect();
                    let gate_rows: Vec<f64> = vg.iter().cycle().take(vg_count * vd_count).copied().collect();
                    let drain_rows: Vec<f64> = vd.iter().flat_map(|v| std::iter::repeat_n(*v, vg_count)).collect();
                    expect_values(&plot.column("v(v-sweep)")?, &gate_rows, &what)?;
                    expect_values(&plot.column("v(d)")?, &drain_rows, &what)?;
                    expect_values(&plot.column("v(b)")?, &vec![p * axes[2].values[b]; vg_count * vd_count], &what)?;

                    let [id, isub, ibd, ibs, qg, qd, qs, gds] =
                        ["id", "isub", "ibd", "ibs", "qg", "qd", "qs", "gds"].map(|name| column(plot, name));
                    let quantities = [isub?, ibd?, ibs?, qg?, qd?, qs?];
                    let (id, gds) = (id?, gds?);
                    for dd in 0..vd_count {
                        for gg in 0..vg_count {
                            let k = dd * vg_count + gg;
                            let vds = axes[1].values[d0 + dd];
                            let index = (((s * n[2] + b) * n[1] + d0 + dd) * n[0] + g0 + gg) * WIDTH;
                            // Id / (1 - exp(-vds/Vt)); at vds = 0 its limit, Vt times gds
                            data[index] = if vds == 0.0 {
                                thermal * gds[k]
                            } else {
                                id[k] / (1.0 - (-vds / thermal).exp())
                            };
                            for (c, column) in quantities.iter().enumerate() {
                                data[index + 1 + c] = column[k];
                            }
                        }
                    }
                    g0 += vg_count;
                }
                d0 += vd_count;
            }
        }
    }

    // junction pieces; each end sample at 1 nV from 0 V stands for the node at 0 V
    let plots = raw::read(junction_raw)?;
    let mut vj = Vec::new();
    let mut columns: [Vec<f64>; 4] = Default::default();
    for plot in &plots {
        vj.extend(plot.column("v(v-sweep)")?.iter().map(|v| p * v));
        for (k, name) in JUNCTION_SAVED.iter().enumerate() {
            columns[k].extend(column(plot, name)?);
        }
    }
    let [reverse, forward] = junction;
    let split = reverse.len();
    if vj.len() != split + forward.len() {
        return Err(Error::Raw(format!("junction sweep: {} values, {} expected", vj.len(), split + forward.len())));
    }
    let mut nodes = vj.clone();
    nodes[split - 1] = 0.0;
    nodes[split] = 0.0;
    expect_values(&vj[split - 1..split + 1], &[-JUNCTION_EDGE, JUNCTION_EDGE], "junction sweep at 0 V")?;
    expect_values(&nodes[..split], &reverse.values, "reverse junction sweep")?;
    expect_values(&nodes[split..], &forward.values, "forward junction sweep")?;

    let piece = |axis: Axis, range: std::ops::Range<usize>, zero: usize| -> Curve {
        let x = &axis.values;
        let qjd = integrate_from(x, &columns[2][range.clone()], zero);
        let qjs = integrate_from(x, &columns[3][range.clone()], zero);
        let mut values = Vec::with_capacity(x.len() * JUNCTION_WIDTH);
        for (k, node) in range.enumerate() {
            // junction charge on the terminal side: minus the integral of its capacitance
            values.extend([columns[0][node], columns[1][node], -qjd[k], -qjs[k]]);
        }
        Curve { axis, values }
    };
    let total = vj.len();
    let reverse = piece(reverse, 0..split, split - 1);
    let forward = piece(forward, split..total, 0);

    // overlap charges: the integral of each overlap capacitance from 0 V
    let printed = |name: String| -> Result<Vec<f64>, Error> {
        let values = output.all(&name);
        if values.len() != overlap.len() {
            return Err(Error::Raw(format!("{} values of {name} for {} overlap points", values.len(), overlap.len())));
        }
        Ok(values)
    };
    let omega = 2.0 * std::f64::consts::PI * OVERLAP_FREQUENCY;
    let (cdg, csg) = (printed(format!("{inst}[cdg]"))?, printed(format!("{inst}[csg]"))?);
    let (ovd, ovs) = (printed("ovd".into())?, printed("ovs".into())?);
    let cgdo: Vec<f64> = cdg.iter().zip(&ovd).map(|(c, i)| c + i / omega).collect();
    let cgso: Vec<f64> = csg.iter().zip(&ovs).map(|(c, i)| c + i / omega).collect();
    let zero = overlap
        .values
        .iter()
        .position(|v| *v == 0.0)
        .ok_or_else(|| Error::Raw("the overlap axis has no node at 0 V".into()))?;
    let qgdo = integrate_from(&overlap.values, &cgdo, zero);
    let qgso = integrate_from(&overlap.values, &cgso, zero);
    let overlap = Curve { values: qgdo.iter().zip(&qgso).flat_map(|(d, s)| [*d, *s]).collect(), axis: overlap };

    Table::new(spec.clone(), key.to_string(), thermal, axes, data, [reverse, forward], overlap)
}

/// Trapezoidal integral of `y` over `x`, zero at node `zero`.
pub fn integrate_from(x: &[f64], y: &[f64], zero: usize) -> Vec<f64> {
    let mut out = vec![0.0; x.len()];
    for k in zero + 1..x.len() {
        out[k] = out[k - 1] + 0.5 * (y[k] + y[k - 1]) * (x[k] - x[k - 1]);
    }
    for k in (0..zero).rev() {
        out[k] = out[k + 1] - 0.5 * (y[k] + y[k + 1]) * (x[k + 1] - x[k]);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn runs_split_an_uneven_axis() {
        let values = [0.0, 0.02, 0.04, 0.05, 0.06, 0.1];
        let r = runs(&values);
        assert_eq!(r.len(), 3);
        assert_eq!(r[0], (0.0, 0.02, 3));
        assert_eq!(r[1], (0.05, 0.01, 2));
        assert_eq!(r[2].0, 0.1);
        assert_eq!(r.iter().map(|x| x.2).sum::<usize>(), values.len());
        assert_eq!(runs(&Axis::uniform("v", -0.5, 0.02, 51).values), vec![(-0.5, 0.02, 51)]);
    }

    #[test]
    fn integral_of_a_line_is_exact() {
        let x: Vec<f64> = (0..11).map(|k| -0.5 + 0.1 * k as f64).collect();
        let y: Vec<f64> = x.iter().map(|v| 2.0 + 3.0 * v).collect();
        let q = integrate_from(&x, &y, 5);
        for (v, got) in x.iter().zip(&q) {
            let exact = 2.0 * v + 1.5 * v * v;
            assert!((got - exact).abs() < 1e-12, "at {v}: {got} against {exact}");
        }
    }
}
