// ---------------------------------------------------------------------------
// fit.rs : IG, normal and lognormal fits of the reference-point samples
// ---------------------------------------------------------------------------

use crate::context::{load, save, Context};
use crate::mc::{McCell, RefPoint};
use crate::pending::{ig_key, read_keys, second_key};
use charz::montecarlo::{ArcSample, EdgeSample, Sample};
use serde::{Deserialize, Serialize};
use stats::{
    average_passes, cdf_figures_censored, fit_ig_offset_censored, fit_lognormal_censored, fit_normal_censored,
    sample_moments, sampling_floors,
    BootstrapPlan, CdfFigures, FittedModel, AVERAGE_DEVIATION_BOUND,
};
use std::path::Path;

/// Three CDF figures of one fit with the sampling floors of the same family at the same n.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Judged {
    pub average:        f64,
    pub pointwise:      [f64; 5],
    pub pointwise_max:  f64,
    pub ks:             f64,
    pub average_floor:  f64,
    pub average_p95:    f64,
    pub pointwise_floor: f64,
    pub ks_floor:       f64,
    pub ks_p95:         f64,
}

/// All fits of one arc's output edge.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EdgeFit {
    pub cell:          String,
    pub output:        String,
    pub label:         String,
    pub pin:           String,
    pub when:          Option<String>,
    pub output_edge:   String,
    pub transition:    f64,
    pub load:          f64,
    pub window:        f64,
    pub nominal:       f64,
    pub typical:       f64,
    pub n:             usize,
    pub non_switching: usize,
    pub levels:        Vec<f64>,
    pub offset:        f64,
    pub sample_mean:   f64,
    pub sample_sd:     f64,
    pub sample_skew:   f64,
    pub mu:            f64,
    pub lambda:        f64,
    pub normal_mean:   f64,
    pub normal_sd:     f64,
    pub lognormal_mu:  f64,
    pub lognormal_sigma: f64,
    pub ig:            Judged,
    pub normal:        Judged,
    pub lognormal:     Judged,
    pub passed:        bool,
    /// The same families fitted to the solver's replays of the same seeds.
    pub second:        Option<SecondFit>,
}

/// The second fit: IG, normal and lognormal on the solver's replays of the ngspice seeds,
/// each judged against the ngspice samples.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SecondFit {
    pub n:             usize,
    pub non_switching: usize,
    pub offset:        f64,
    pub mu:            f64,
    pub lambda:        f64,
    pub ig:            Judged,
    pub normal:        Judged,
    pub lognormal:     Judged,
    pub passed:        bool,
}

impl EdgeFit {
    /// IG mean less the nominal delay, as a share of the nominal delay.
    pub fn mean_shift(&self) -> f64 {
        (self.mu - self.offset - self.nominal) / self.nominal
    }

    /// Skewness of the fitted IG, 3 sqrt(mu/lambda).
    pub fn ig_skewness(&self) -> f64 {
        3.0 * (self.mu / self.lambda).sqrt()
    }
}

/// Figures of a fit against its own samples, the censored ones at their censoring times.
fn judge(samples: &[f64], censored: &[f64], model: &FittedModel, shift: f64) -> Result<Judged, String> {
    let figures: CdfFigures =
        cdf_figures_censored(samples, censored, &|x| model.cdf(x + shift)).map_err(|e| e.to_string())?;
    let floors = sampling_floors(model, figures.n, &BootstrapPlan::default()).map_err(|e| e.to_string())?;
    Ok(Judged {
        average:         figures.average,
        pointwise:       figures.pointwise,
        pointwise_max:   figures.pointwise_max,
        ks:              figures.ks,
        average_floor:   floors.average.median,
        average_p95:     floors.average.p95,
        pointwise_floor: floors.pointwise.median,
        ks_floor:        floors.ks.median,
        ks_p95:          floors.ks.p95,
    })
}

/// The origin shift of a fit: none while every delay is positive, otherwise `ramp_offset`,
/// which times the samples from the input ramp's start, because an IG exists only for
/// positive times.
pub fn origin_offset<'a>(delays: impl IntoIterator<Item = &'a f64>, ramp_offset: f64) -> f64 {
    if delays.into_iter().all(|d| *d > 0.0) { 0.0 } else { ramp_offset }
}

/// Fits one output edge's samples by maximum likelihood, those that did not switch as
/// right-censored at `censored`; `ramp_offset` moves the origin to the ramp's start.
pub fn fit_edge(
    delays: &[f64],
    censored: &[f64],
    ramp_offset: f64,
) -> Result<(f64, stats::IgFit, stats::NormalFit, stats::LognormalFit), String> {
    let offset = origin_offset(delays, ramp_offset);
    let (ig, normal, lognormal) = fit_families(delays, censored, offset)?;
    Ok((offset, ig, normal, lognormal))
}

/// IG, normal and lognormal fitted with the origin moved by `offset`.
fn fit_families(delays: &[f64], censored: &[f64], offset: f64) -> Result<(stats::IgFit, stats::NormalFit, stats::LognormalFit), String> {
    let ig = fit_ig_offset_censored(delays, censored, offset).map_err(|e| e.to_string())?;
    let normal = fit_normal_censored(delays, censored).map_err(|e| e.to_string())?;
    let shifted: Vec<f64> = delays.iter().map(|d| d + offset).collect();
    let shifted_censored: Vec<f64> = censored.iter().map(|d| d + offset).collect();
    let lognormal = fit_lognormal_censored(&shifted, &shifted_censored).map_err(|e| e.to_string())?;
    Ok((ig, normal, lognormal))
}

fn edge_of(sample: &ArcSample, rise: bool) -> EdgeSample {
    if rise { sample.rise } else { sample.fall }
}

/// Delays of one edge over samples, the levels of those that did not switch, and their
/// censoring times: each window after the input's delay threshold.
fn edge_delays(setup: &charz::Setup, point: &RefPoint, k: usize, samples: &[Sample], rise: bool) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    arc_delays(setup, point, samples.iter().map(|s| &s.arcs[k]), rise)
}

/// As edge_delays, over one arc's samples.
fn arc_delays<'a>(
    setup: &charz::Setup,
    point: &RefPoint,
    arcs: impl Iterator<Item = &'a ArcSample>,
    rise: bool,
) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let mut delays = Vec::new();
    let mut levels = Vec::new();
    let mut censored = Vec::new();
    let ramp = setup.ramp(point.transition);
    let half_ramp = setup.thresholds.delay * ramp;
    for arc in arcs {
        match edge_of(arc, rise) {
            EdgeSample::Switched(e) => delays.push(e.delay),
            EdgeSample::NotSwitched { level } => {
                levels.push(level);
                censored.push(arc.window + ramp - half_ramp);
            }
        }
    }
    (delays, levels, censored)
}

/// The IG fitted to a large solver set at a reference point: judged against its own samples
/// at the 0.05 bound, and against the ngspice samples for information only.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LargeFit {
    pub n:               usize,
    pub non_switching:   usize,
    pub offset:          f64,
    pub mu:              f64,
    pub lambda:          f64,
    pub own:             Judged,
    pub against_ngspice: Judged,
    pub passed:          bool,
}

/// Both edges' IG fits to the solver's samples of arc k at its reference point.
pub fn fit_large(setup: &charz::Setup, point: &RefPoint, k: usize, solver: &[ArcSample], ngspice: &[Sample]) -> Result<[LargeFit; 2], String> {
    let ramp_offset = setup.thresholds.delay * setup.ramp(point.transition);
    let fit = |rise: bool| -> Result<LargeFit, String> {
        let (delays, _, censored) = arc_delays(setup, point, solver.iter(), rise);
        let (reference, _, reference_censored) = edge_delays(setup, point, k, ngspice, rise);
        let offset = origin_offset(delays.iter().chain(&reference), ramp_offset);
        let ig = fit_ig_offset_censored(&delays, &censored, offset).map_err(|e| e.to_string())?;
        let model = FittedModel::InverseGaussian(ig.clone());
        let own = judge(&delays, &censored, &model, 0.0)?;
        Ok(LargeFit {
            n: delays.len() + censored.len(),
            non_switching: censored.len(),
            offset,
            mu: ig.mu,
            lambda: ig.lambda,
            passed: average_passes(own.average),
            own,
            against_ngspice: judge(&reference, &reference_censored, &model, 0.0)?,
        })
    };
    Ok([fit(true)?, fit(false)?])
}

/// Both output edges of one arc's reference point, fitted to its ngspice samples; with the
/// solver's replays of the same seeds, also the second fit, judged against ngspice's.
pub fn fit_point(
    setup: &charz::Setup,
    cell: &str,
    point: &RefPoint,
    k: usize,
    typical: &Sample,
    samples: &[Sample],
    replays: Option<&[Sample]>,
) -> Result<Vec<EdgeFit>, String> {
    let mut fits = Vec::new();
    for (edge, rise) in [("rise", true), ("fall", false)] {
        let (delays, levels, censored) = edge_delays(setup, point, k, samples, rise);
        let typical = match edge_of(&typical.arcs[k], rise) {
            EdgeSample::Switched(e) => e.delay,
            EdgeSample::NotSwitched { level } => {
                return Err(format!("{} {} {edge}: the typical sample did not switch (level {level} V)", cell, point.label))
            }
        };
        let nominal = if rise { point.table.rise.delay } else { point.table.fall.delay };
        let ramp_offset = setup.thresholds.delay * setup.ramp(point.transition);
        let (offset, ig, normal, lognormal) = fit_edge(&delays, &censored, ramp_offset)
            .map_err(|e| format!("{} {} {edge}: {e}", cell, point.label))?;
        let moments = sample_moments(&delays).map_err(|e| e.to_string())?;
        let ig_judged = judge(&delays, &censored, &FittedModel::InverseGaussian(ig.clone()), 0.0)?;

        // the second fit: the same families on the solver's replays, judged against ngspice
        let second = match replays {
            None => None,
            Some(replays) => {
                let (solver_delays, _, solver_censored) = edge_delays(setup, point, k, replays, rise);
                let shift = origin_offset(delays.iter().chain(&solver_delays), ramp_offset);
                let (ig, normal, lognormal) = fit_families(&solver_delays, &solver_censored, shift)?;
                let judged = judge(&delays, &censored, &FittedModel::InverseGaussian(ig.clone()), 0.0)?;
                Some(SecondFit {
                    n: solver_delays.len(),
                    non_switching: solver_censored.len(),
                    offset: shift,
                    mu: ig.mu,
                    lambda: ig.lambda,
                    passed: average_passes(judged.average),
                    ig: judged,
                    normal: judge(&delays, &censored, &FittedModel::Normal(normal), 0.0)?,
                    lognormal: judge(&delays, &censored, &FittedModel::Lognormal(lognormal), shift)?,
                })
            }
        };
        let fit = EdgeFit {
            cell: cell.to_string(),
            output: point.output.clone(),
            label: point.label.clone(),
            pin: point.pin.clone(),
            when: point.when.clone(),
            output_edge: edge.to_string(),
            transition: point.transition,
            load: point.load,
            window: point.window,
            nominal,
            typical,
            n: delays.len(),
            non_switching: levels.len(),
            levels,
            offset,
            sample_mean: moments.mean,
            sample_sd: moments.sd,
            sample_skew: moments.skewness,
            mu: ig.mu,
            lambda: ig.lambda,
            normal_mean: normal.mean,
            normal_sd: normal.sd,
            lognormal_mu: lognormal.mu_log,
            lognormal_sigma: lognormal.sigma_log,
            passed: average_passes(ig_judged.average),
            ig: ig_judged,
            normal: judge(&delays, &censored, &FittedModel::Normal(normal), 0.0)?,
            lognormal: judge(&delays, &censored, &FittedModel::Lognormal(lognormal), offset)?,
            second,
        };
        println!(
            "fit {} {} {:<4} {edge}: n {} (not switched {}), mu {:.4e} s, lambda {:.4e} s, average IG {:.4} normal {:.4} lognormal {:.4} (floor {:.4}), {}",
            setup.corner.name,
            fit.cell,
            fit.label,
            fit.n,
            fit.non_switching,
            fit.mu,
            fit.lambda,
            fit.ig.average,
            fit.normal.average,
            fit.lognormal.average,
            fit.ig.average_floor,
            if fit.passed { "pass" } else { "MISS" }
        );
        if let Some(second) = &fit.second {
            println!(
                "fit {} {} {:<4} {edge}: second fit on {} solver replays, mu {:.4e} s, lambda {:.4e} s, against ngspice: average IG {:.4} normal {:.4} lognormal {:.4}, {}",
                setup.corner.name,
                fit.cell,
                fit.label,
                second.n,
                second.mu,
                second.lambda,
                second.ig.average,
                second.normal.average,
                second.lognormal.average,
                if second.passed { "pass" } else { "MISS" }
            );
        }
        fits.push(fit);
    }
    Ok(fits)
}

pub fn run(config: &Path, build: &Path, corner: &str, check: bool) -> Result<(), String> {
    let context = Context::new(config, build, corner)?;
    let setup = &context.setup;
    let mut fits = Vec::new();

    for cell in &context.cells {
        let mc: McCell = load(&context.file("mc", &cell.name), "mc")?;
        for (k, point) in mc.points.iter().enumerate() {
            fits.extend(fit_point(setup, &cell.name, point, k, &mc.typical, &mc.samples, Some(&mc.replays))?);
        }
    }
    save(&context.file("fit", "fits"), &fits)?;

    let figures: Vec<(String, f64)> =
        fits.iter().map(|f| (format!("{} {} {}", f.cell, f.label, f.output_edge), f.ig.average)).collect();
    let (name, worst) = stats::worst_figure(&figures).map_err(|e| e.to_string())?;
    println!("fit {corner}: worst IG average deviation {worst:.4} ({name}), bound {AVERAGE_DEVIATION_BOUND}");

    if check {
        let listed = read_keys(Path::new("signoff/pending"))?;
        let unlisted: Vec<String> = fits
            .iter()
            .filter(|f| !f.passed)
            .map(|f| ig_key(&f.cell, &f.label, &f.output_edge))
            .filter(|key| !listed.contains(key))
            .collect();
        if !unlisted.is_empty() {
            return Err(format!(
                "IG fit misses the average deviation bound {AVERAGE_DEVIATION_BOUND} and is not pending: {}",
                unlisted.join(", ")
            ));
        }
        let unlisted: Vec<String> = fits
            .iter()
            .filter(|f| f.second.as_ref().is_some_and(|s| !s.passed))
            .map(|f| second_key(&f.cell, &f.label, &f.output_edge))
            .filter(|key| !listed.contains(key))
            .collect();
        if !unlisted.is_empty() {
            return Err(format!(
                "IG fit to the solver's replays misses the average deviation bound {AVERAGE_DEVIATION_BOUND} against ngspice and is not pending: {}",
                unlisted.join(", ")
            ));
        }
        println!("fit {corner}: every IG fit and second fit within {AVERAGE_DEVIATION_BOUND} or pending");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn positive_delays_keep_the_vdd_half_origin() {
        let (offset, ig, normal, _) = fit_edge(&[1.0, 2.0, 3.0, 4.0, 5.0], &[], 10.0).unwrap();
        assert_eq!(offset, 0.0);
        assert!((ig.mu - 3.0).abs() < 1e-12 && (normal.mean - 3.0).abs() < 1e-12);
    }

    #[test]
    fn a_negative_delay_moves_the_origin_to_the_ramp_start() {
        let delays = [-0.5, 0.25, 1.0, 2.0, 3.0];
        let (offset, ig, _, lognormal) = fit_edge(&delays, &[], 1.25).unwrap();
        assert_eq!(offset, 1.25);
        assert!(ig.lambda > 0.0);
        assert!((ig.mean() - 1.15).abs() < 1e-12);
        assert!(lognormal.sigma_log > 0.0);
        assert!(fit_edge(&delays, &[], 0.4).is_err(), "an offset short of the earliest delay must fail");
        assert!(fit_edge(&[0.0, 1.0, 2.0], &[], 0.0).is_err());
    }
}
