// ---------------------------------------------------------------------------
// fit.rs : four delay families fitted to the reference-point samples
// ---------------------------------------------------------------------------

use crate::context::{load, save, Context};
use crate::mc::{McCell, RefPoint};
use crate::pending::{ig_key, read_keys, second_key};
use charz::montecarlo::{ArcSample, EdgeSample, Sample};
use serde::{Deserialize, Serialize};
use stats::{
    average_passes, cdf_figures_defective, fit_ig_censored, fit_lognormal_censored, fit_normal_censored,
    fit_shifted_ig, sample_moments, sampling_floors, BootstrapPlan, CdfFigures, FittedModel, ShiftedIgFit,
    AVERAGE_DEVIATION_BOUND,
};
use std::path::Path;

// ---------------------------------------------------------------------------
// Samples of one edge
// ---------------------------------------------------------------------------

/// One output edge's samples sorted by outcome: switched delays and slews, the censoring
/// times of slow samples, the count of failed ones, and the end or DC level of every sample
/// that did not switch.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct EdgeSamples {
    pub delays:   Vec<f64>,
    pub slews:    Vec<f64>,
    pub censored: Vec<f64>,
    pub failed:   usize,
    pub levels:   Vec<f64>,
}

impl EdgeSamples {
    /// Every sample, failed ones included.
    pub fn n(&self) -> usize {
        self.delays.len() + self.censored.len() + self.failed
    }

    /// One edge over samples of one arc: a slow sample is censored at its window after the
    /// input's delay threshold, `ramp - half_ramp` being the rest of the input ramp.
    pub fn of<'a>(arcs: impl Iterator<Item = &'a ArcSample>, rise: bool, ramp: f64, half_ramp: f64) -> EdgeSamples {
        let mut found = EdgeSamples::default();
        for arc in arcs {
            match arc.edge(rise) {
                EdgeSample::Switched(e) => {
                    found.delays.push(e.delay);
                    found.slews.push(e.slew);
                }
                EdgeSample::Slow { level } => {
                    found.levels.push(level);
                    found.censored.push(arc.window + ramp - half_ramp);
                }
                EdgeSample::Failed { level } => {
                    found.levels.push(level);
                    found.failed += 1;
                }
            }
        }
        found
    }
}

/// One edge of arc k over samples at its reference point.
pub fn edge_samples(setup: &charz::Setup, point: &RefPoint, k: usize, samples: &[Sample], rise: bool) -> EdgeSamples {
    let ramp = setup.ramp(point.transition);
    EdgeSamples::of(samples.iter().map(|s| &s.arcs[k]), rise, ramp, setup.thresholds.delay * ramp)
}

// ---------------------------------------------------------------------------
// Failure counts
// ---------------------------------------------------------------------------

/// Failed samples of one edge, k of n, with the 95% Clopper-Pearson interval of their share.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Failures {
    pub k:    usize,
    pub n:    usize,
    pub low:  f64,
    pub high: f64,
}

impl Failures {
    pub fn new(k: usize, n: usize) -> Result<Failures, String> {
        let (low, high) = stats::clopper_pearson(k, n, 0.95).map_err(|e| e.to_string())?;
        Ok(Failures { k, n, low, high })
    }

    /// As a report prints it, e.g. "1 of 50 (0.05% to 10.6%)".
    pub fn text(&self) -> String {
        format!("{} of {} ({} to {})", self.k, self.n, percent(self.low), percent(self.high))
    }
}

fn percent(share: f64) -> String {
    if share == 0.0 {
        "0%".to_string()
    } else if share < 0.01 {
        format!("{:.2}%", 100.0 * share)
    } else {
        format!("{:.1}%", 100.0 * share)
    }
}

// ---------------------------------------------------------------------------
// Families
// ---------------------------------------------------------------------------

/// Three CDF figures of one fit with the sampling floors of the same family at the same n.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct Judged {
    pub average:         f64,
    pub pointwise:       [f64; 5],
    pub pointwise_max:   f64,
    pub ks:              f64,
    pub average_floor:   f64,
    pub average_p95:     f64,
    pub pointwise_floor: f64,
    pub ks_floor:        f64,
    pub ks_p95:          f64,
}

/// The shifted IG: location, mean and shape of x - gamma, or a normal at the normal limit.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Shifted {
    pub gamma:        f64,
    pub mu:           f64,
    pub lambda:       f64,
    pub normal_limit: bool,
    pub mean:         f64,
    pub sd:           f64,
}

impl Shifted {
    pub fn of(fit: &ShiftedIgFit) -> Shifted {
        Shifted { gamma: fit.gamma, mu: fit.mu, lambda: fit.lambda, normal_limit: fit.normal_limit, mean: fit.mean, sd: fit.sd }
    }

    /// Skewness, 3 sqrt(mu/lambda), and 0 at the normal limit.
    pub fn skewness(&self) -> f64 {
        if self.normal_limit { 0.0 } else { 3.0 * (self.mu / self.lambda).sqrt() }
    }

    /// gamma, mu and lambda as report columns with times printed by `time`; at the normal
    /// limit the normal's mean and sd, and none at all where no fit exists.
    pub fn columns(fit: Option<&Shifted>, time: impl Fn(f64) -> String) -> [String; 3] {
        match fit {
            Some(s) if s.normal_limit => ["normal limit".to_string(), format!("mean {}", time(s.mean)), format!("sd {}", time(s.sd))],
            Some(s) => [time(s.gamma), time(s.mu), time(s.lambda)],
            None => ["not defined".to_string(), String::new(), String::new()],
        }
    }
}

/// The plain IG, location 0.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Plain {
    pub mu:     f64,
    pub lambda: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Lognormal {
    pub mu_log:    f64,
    pub sigma_log: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Normal {
    pub mean: f64,
    pub sd:   f64,
}

/// One family's fit with its figures, or the reason it has none.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub enum Family<P> {
    Fitted { parameters: P, judged: Judged },
    NotDefined { reason: String },
}

impl<P> Family<P> {
    pub fn judged(&self) -> Option<&Judged> {
        match self {
            Family::Fitted { judged, .. } => Some(judged),
            Family::NotDefined { .. } => None,
        }
    }

    pub fn parameters(&self) -> Option<&P> {
        match self {
            Family::Fitted { parameters, .. } => Some(parameters),
            Family::NotDefined { .. } => None,
        }
    }

    /// The average deviation as a report prints it, or "not defined" and the reason.
    pub fn average_text(&self) -> String {
        match self {
            Family::Fitted { judged, .. } => format!("{:.4}", judged.average),
            Family::NotDefined { reason } => format!("not defined ({reason})"),
        }
    }

    /// The average deviation followed by its sampling floor, or "not defined" and the reason.
    pub fn average_with_floor(&self) -> String {
        match self {
            Family::Fitted { judged, .. } => format!("{:.4} ({:.4})", judged.average, judged.average_floor),
            Family::NotDefined { .. } => self.average_text(),
        }
    }
}

/// The four families fitted to one engine's samples of one edge.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct FourFits {
    pub shifted:   Family<Shifted>,
    pub plain:     Family<Plain>,
    pub lognormal: Family<Lognormal>,
    pub normal:    Family<Normal>,
}

impl FourFits {
    /// The gate: the shifted IG's average deviation within the bound; a family that could
    /// not be fitted, or a figure that is not finite, fails.
    pub fn passed(&self) -> bool {
        self.shifted.judged().is_some_and(|j| j.average.is_finite() && average_passes(j.average))
    }

    /// The shifted IG's average deviation, NaN where it could not be fitted.
    pub fn average(&self) -> f64 {
        self.shifted.judged().map_or(f64::NAN, |j| j.average)
    }

    pub fn shifted(&self) -> Option<&Shifted> {
        self.shifted.parameters()
    }

    /// The families in report order, each with its name, figures and average text.
    pub fn named(&self) -> [(&'static str, Option<&Judged>, String); 4] {
        [
            ("shifted IG", self.shifted.judged(), self.shifted.average_text()),
            ("plain IG", self.plain.judged(), self.plain.average_text()),
            ("lognormal", self.lognormal.judged(), self.lognormal.average_text()),
            ("normal", self.normal.judged(), self.normal.average_text()),
        ]
    }

    /// Each family's average deviation with its floor, in report order.
    pub fn averages_with_floors(&self) -> [String; 4] {
        [
            self.shifted.average_with_floor(),
            self.plain.average_with_floor(),
            self.lognormal.average_with_floor(),
            self.normal.average_with_floor(),
        ]
    }
}

/// Figures of a fitted model against samples, failures as the CDF's defect, with the
/// sampling floors of the same family at the judged sample's size less its failures.
fn judge(judged: &EdgeSamples, model: &FittedModel) -> Result<Judged, String> {
    let figures: CdfFigures = cdf_figures_defective(&judged.delays, &judged.censored, judged.failed, &|x| model.cdf(x))
        .map_err(|e| e.to_string())?;
    let size = judged.delays.len() + judged.censored.len();
    let floors = sampling_floors(model, size, &BootstrapPlan::default()).map_err(|e| e.to_string())?;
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

/// The first value that is zero or negative, which no family of positive support can hold.
fn not_positive(samples: &EdgeSamples) -> Option<String> {
    let count = samples.delays.iter().filter(|d| **d <= 0.0).count();
    (count > 0).then(|| format!("{count} of {} delays are zero or negative", samples.delays.len()))
}

/// A family fitted by `fit` and judged, or not defined with the fit's error as the reason.
fn family<P, F>(fit: F, judged: &EdgeSamples) -> Result<Family<P>, String>
where
    F: FnOnce() -> Result<(P, FittedModel), String>,
{
    match fit() {
        Err(reason) => Ok(Family::NotDefined { reason }),
        Ok((parameters, model)) => Ok(Family::Fitted { parameters, judged: judge(judged, &model)? }),
    }
}

/// The four families fitted to `fitted` (switched and censored samples) and judged against
/// `judged`, whose failures enter the judged CDF as its defect.
pub fn four_fits(fitted: &EdgeSamples, judged: &EdgeSamples) -> Result<FourFits, String> {
    let (delays, censored) = (&fitted.delays, &fitted.censored);
    let positive = not_positive(fitted);

    // the shifted IG's bootstrap floor costs the most, so it runs beside the other three
    let shifted = || {
        family(
            || {
                let fit = fit_shifted_ig(delays, censored).map_err(|e| e.to_string())?;
                Ok((Shifted::of(&fit), FittedModel::ShiftedIg(fit)))
            },
            judged,
        )
    };
    let others = || -> Result<(Family<Plain>, Family<Lognormal>, Family<Normal>), String> {
        let plain = match &positive {
            Some(reason) => Family::NotDefined { reason: reason.clone() },
            None => family(
                || {
                    let fit = fit_ig_censored(delays, censored).map_err(|e| e.to_string())?;
                    Ok((Plain { mu: fit.mu, lambda: fit.lambda }, FittedModel::InverseGaussian(fit)))
                },
                judged,
            )?,
        };
        let lognormal = match &positive {
            Some(reason) => Family::NotDefined { reason: reason.clone() },
            None => family(
                || {
                    let fit = fit_lognormal_censored(delays, censored).map_err(|e| e.to_string())?;
                    Ok((Lognormal { mu_log: fit.mu_log, sigma_log: fit.sigma_log }, FittedModel::Lognormal(fit)))
                },
                judged,
            )?,
        };
        let normal = family(
            || {
                let fit = fit_normal_censored(delays, censored).map_err(|e| e.to_string())?;
                Ok((Normal { mean: fit.mean, sd: fit.sd }, FittedModel::Normal(fit)))
            },
            judged,
        )?;
        Ok((plain, lognormal, normal))
    };
    let (shifted, others) = rayon::join(shifted, others);
    let (plain, lognormal, normal) = others?;
    Ok(FourFits { shifted: shifted?, plain, lognormal, normal })
}

// ---------------------------------------------------------------------------
// Reference-point fits
// ---------------------------------------------------------------------------

/// All fits of one arc's output edge at its reference point.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EdgeFit {
    pub cell:        String,
    pub output:      String,
    pub label:       String,
    pub pin:         String,
    pub when:        Option<String>,
    pub output_edge: String,
    pub transition:  f64,
    pub load:        f64,
    pub window:      f64,
    pub nominal:     f64,
    pub typical:     f64,
    /// Every sample; switched, slow (censored at its window) and failed.
    pub n:           usize,
    pub switched:    usize,
    pub slow:        usize,
    pub failures:    Failures,
    /// End or DC levels of the samples that did not switch.
    pub levels:      Vec<f64>,
    pub sample_mean: f64,
    pub sample_sd:   f64,
    pub sample_skew: f64,
    /// The four families on the ngspice samples, judged against them.
    pub fits:        FourFits,
    /// The shifted IG's gate.
    pub passed:      bool,
    /// The same families fitted to the solver's replays of the same seeds.
    pub second:      Option<SecondFit>,
}

/// The second fit: the four families on the solver's replays of the ngspice seeds, each
/// judged against the ngspice samples.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct SecondFit {
    pub n:        usize,
    pub switched: usize,
    pub slow:     usize,
    pub failures: Failures,
    pub fits:     FourFits,
    pub passed:   bool,
}

impl EdgeFit {
    pub fn shifted(&self) -> Option<&Shifted> {
        self.fits.shifted()
    }

    /// The shifted IG's mean less the nominal delay, as a share of the nominal delay.
    pub fn mean_shift(&self) -> f64 {
        self.shifted().map_or(f64::NAN, |s| (s.mean - self.nominal) / self.nominal)
    }

    /// Skewness of the fitted shifted IG.
    pub fn skewness(&self) -> f64 {
        self.shifted().map_or(f64::NAN, |s| s.skewness())
    }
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
        let name = format!("{} {} {} {edge}", setup.corner.name, cell, point.label);
        let found = edge_samples(setup, point, k, samples, rise);
        let typical = match typical.arcs[k].edge(rise) {
            EdgeSample::Switched(e) => e.delay,
            other => return Err(format!("{name}: the typical sample did not switch ({other:?})")),
        };
        let nominal = if rise { point.table.rise.delay } else { point.table.fall.delay };
        let moments = sample_moments(&found.delays).map_err(|e| format!("{name}: {e}"))?;
        let own = four_fits(&found, &found).map_err(|e| format!("{name}: {e}"))?;

        // the second fit: the same families on the solver's replays, judged against ngspice
        let second = match replays {
            None => None,
            Some(replays) => {
                let solver = edge_samples(setup, point, k, replays, rise);
                let fits = four_fits(&solver, &found).map_err(|e| format!("{name} second fit: {e}"))?;
                Some(SecondFit {
                    n:        solver.n(),
                    switched: solver.delays.len(),
                    slow:     solver.censored.len(),
                    failures: Failures::new(solver.failed, solver.n())?,
                    passed:   fits.passed(),
                    fits,
                })
            }
        };
        let fit = EdgeFit {
            cell:        cell.to_string(),
            output:      point.output.clone(),
            label:       point.label.clone(),
            pin:         point.pin.clone(),
            when:        point.when.clone(),
            output_edge: edge.to_string(),
            transition:  point.transition,
            load:        point.load,
            window:      point.window,
            nominal,
            typical,
            n:           found.n(),
            switched:    found.delays.len(),
            slow:        found.censored.len(),
            failures:    Failures::new(found.failed, found.n())?,
            levels:      found.levels.clone(),
            sample_mean: moments.mean,
            sample_sd:   moments.sd,
            sample_skew: moments.skewness,
            passed:      own.passed(),
            fits:        own,
            second,
        };
        print_fit(&fit);
        fits.push(fit);
    }
    Ok(fits)
}

fn print_fit(fit: &EdgeFit) {
    let [gamma, mu, lambda] = Shifted::columns(fit.shifted(), |t| format!("{t:.4e} s"));
    let location = match fit.shifted() {
        Some(s) if !s.normal_limit => format!("gamma {gamma}, mu {mu}, lambda {lambda}"),
        _ => format!("{gamma} {mu} {lambda}").trim().to_string(),
    };
    let averages: Vec<String> = fit.fits.named().iter().map(|(name, _, text)| format!("{name} {text}")).collect();
    println!(
        "fit {} {:<8} {}: n {} (slow {}, failed {}), {location}, average {}, {}",
        fit.cell,
        fit.label,
        fit.output_edge,
        fit.n,
        fit.slow,
        fit.failures.text(),
        averages.join(", "),
        if fit.passed { "pass" } else { "MISS" }
    );
    if let Some(second) = &fit.second {
        let averages: Vec<String> = second.fits.named().iter().map(|(name, _, text)| format!("{name} {text}")).collect();
        println!(
            "fit {} {:<8} {}: second fit on {} solver replays (failed {}), against ngspice: {}, {}",
            fit.cell,
            fit.label,
            fit.output_edge,
            second.n,
            second.failures.text(),
            averages.join(", "),
            if second.passed { "pass" } else { "MISS" }
        );
    }
}

// ---------------------------------------------------------------------------
// Large solver sets
// ---------------------------------------------------------------------------

/// The families fitted to a large solver set at a reference point: judged against their own
/// samples (the shifted IG gated at the bound) and against the ngspice samples for
/// information only.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct LargeFit {
    pub n:               usize,
    pub slow:            usize,
    pub failures:        Failures,
    pub own:             FourFits,
    pub against_ngspice: FourFits,
    pub passed:          bool,
}

/// Both edges' fits to the solver's samples of arc k at its reference point.
pub fn fit_large(setup: &charz::Setup, point: &RefPoint, k: usize, solver: &[ArcSample], ngspice: &[Sample]) -> Result<[LargeFit; 2], String> {
    let ramp = setup.ramp(point.transition);
    let fit = |rise: bool| -> Result<LargeFit, String> {
        let found = EdgeSamples::of(solver.iter(), rise, ramp, setup.thresholds.delay * ramp);
        let reference = edge_samples(setup, point, k, ngspice, rise);
        let (own, against_ngspice) = rayon::join(|| four_fits(&found, &found), || four_fits(&found, &reference));
        let own = own?;
        Ok(LargeFit {
            n:               found.n(),
            slow:            found.censored.len(),
            failures:        Failures::new(found.failed, found.n())?,
            passed:          own.passed(),
            own,
            against_ngspice: against_ngspice?,
        })
    };
    let (rise, fall) = rayon::join(|| fit(true), || fit(false));
    Ok([rise?, fall?])
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

pub fn run(config: &Path, build: &Path, corner: &str, check: bool) -> Result<(), String> {
    run_in(&Context::new(config, build, corner)?, check)
}

/// As `run`, for the context's cells.
pub fn run_in(context: &Context, check: bool) -> Result<(), String> {
    let corner = context.corner_name();
    let setup = &context.setup;
    let mut fits = Vec::new();

    for cell in &context.cells {
        let mc: McCell = load(&context.file("mc", &cell.name), "mc")?;
        for (k, point) in mc.points.iter().enumerate() {
            fits.extend(fit_point(setup, &cell.name, point, k, &mc.typical, &mc.samples, Some(&mc.replays))?);
        }
    }
    save(&context.file("fit", "fits"), &fits)?;

    let averages: Vec<f64> = fits.iter().map(|f| f.fits.average()).collect();
    if let Some(k) = stats::worst_index(&averages) {
        let f = &fits[k];
        println!(
            "fit {corner}: worst shifted IG average deviation {:.4} ({} {} {}), bound {AVERAGE_DEVIATION_BOUND}",
            averages[k], f.cell, f.label, f.output_edge
        );
    }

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
        println!("fit {corner}: every shifted IG fit and second fit within {AVERAGE_DEVIATION_BOUND} or pending");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::transient::Edge;

    fn arc(rise: EdgeSample, window: f64) -> ArcSample {
        ArcSample { rise, fall: EdgeSample::Switched(Edge { delay: 1.0, slew: 1.0 }), window, dc: [0.0, 0.3] }
    }

    fn switched(delay: f64) -> EdgeSample {
        EdgeSample::Switched(Edge { delay, slew: 0.5 * delay })
    }

    #[test]
    fn outcomes_go_to_delays_censoring_times_and_failure_counts() {
        let arcs = [
            arc(switched(2.0), 10.0),
            arc(EdgeSample::Slow { level: 0.1 }, 40.0),
            arc(EdgeSample::Failed { level: 0.29 }, 10.0),
            arc(switched(3.0), 10.0),
        ];
        let found = EdgeSamples::of(arcs.iter(), true, 1.0, 0.5);
        assert_eq!(found.delays, [2.0, 3.0]);
        assert_eq!(found.censored, [40.5], "censored at the window after the input's delay threshold");
        assert_eq!((found.failed, found.n()), (1, 4));
        assert_eq!(found.levels, [0.1, 0.29]);
    }

    #[test]
    fn a_failed_sample_is_counted_and_never_fitted() {
        // the same 30 delays with and without one failed sample give the same parameters
        let mut rng = stats::Rng::new(3);
        let delays: Vec<f64> = (0..30).map(|_| 1.0 + rng.ig(2.0, 8.0).unwrap()).collect();
        let clean = EdgeSamples { delays: delays.clone(), slews: delays.clone(), ..Default::default() };
        let failing = EdgeSamples { failed: 1, levels: vec![0.29], ..clean.clone() };
        let a = four_fits(&clean, &clean).unwrap();
        let b = four_fits(&failing, &failing).unwrap();
        assert_eq!(a.shifted(), b.shifted());

        // the failure enters the judged CDF as its defect: the model reaches only 30/31
        let judged_a = a.shifted.judged().unwrap();
        let judged_b = b.shifted.judged().unwrap();
        assert!(judged_b.average != judged_a.average);
        assert_eq!(Failures::new(1, 31).unwrap().k, 1);
    }

    #[test]
    fn a_family_that_cannot_be_fitted_is_not_defined_with_its_reason() {
        let delays = vec![-0.5, 0.25, 1.0, 2.0, 3.0, 1.5, 0.7, 2.2];
        let samples = EdgeSamples { delays: delays.clone(), slews: vec![1.0; 8], ..Default::default() };
        let fits = four_fits(&samples, &samples).unwrap();
        assert!(fits.shifted.judged().is_some());
        assert!(fits.normal.judged().is_some());
        for family in [fits.plain.average_text(), fits.lognormal.average_text()] {
            assert!(family.starts_with("not defined (1 of 8 delays are zero or negative"), "{family}");
        }

        // too few samples for any family: every one not defined, and the gate fails
        let two = EdgeSamples { delays: vec![1.0, 2.0], slews: vec![1.0; 2], ..Default::default() };
        let fits = four_fits(&two, &two).unwrap();
        assert!(fits.shifted.judged().is_none() && !fits.passed());
        assert!(fits.average().is_nan());
    }

    #[test]
    fn failure_intervals_are_clopper_pearson() {
        // 0 of 50: (0, 1 - 0.025^(1/50)); 50 of 50: (0.025^(1/50), 1)
        let none = Failures::new(0, 50).unwrap();
        assert_eq!(none.low, 0.0);
        assert!((none.high - (1.0 - 0.025f64.powf(1.0 / 50.0))).abs() < 1e-9, "{none:?}");
        let all = Failures::new(50, 50).unwrap();
        assert!((all.low - 0.025f64.powf(1.0 / 50.0)).abs() < 1e-9 && all.high == 1.0, "{all:?}");
        assert_eq!(Failures::new(1, 50).unwrap().text(), "1 of 50 (0.05% to 10.6%)");
        assert!(Failures::new(3, 2).is_err());
    }
}
