// ---------------------------------------------------------------------------
// composition.rs : chain distributions composed from the short chain
// ---------------------------------------------------------------------------

use crate::fit::{EdgeSamples, Failures};
use charz::montecarlo::{ArcSample, EdgeSample, Sample};
use stats::{
    average_passes, cdf_figures_defective, exact_floors, fit_ig_censored, fit_shifted_ig, ig_cdf, linear_ig, linear_rule,
    short_chain, stage_moments, variance_additive, BootstrapPlan, CdfFigures, FittedModel, IgFit,
};

// ---------------------------------------------------------------------------
// Samples of one input edge
// ---------------------------------------------------------------------------

/// Each stage output's cumulative delays on one input edge. A sample with a failed stage is
/// a failure of the chain, counted at every output and never a delay.
pub fn stage_samples(samples: &[Sample], first_rises: &[bool], input_rises: bool, ramp: f64, half_ramp: f64) -> Result<Vec<EdgeSamples>, String> {
    let stages = first_rises.len();
    let mut per_stage: Vec<Vec<ArcSample>> = vec![Vec::new(); stages];
    for sample in samples {
        if sample.arcs.len() != stages {
            return Err(format!("seed {} holds {} stage outputs, the chain has {stages}", sample.seed, sample.arcs.len()));
        }
        let failed = sample.arcs.iter().zip(first_rises).find_map(|(arc, &rises)| match arc.edge(rises == input_rises) {
            EdgeSample::Failed { level } => Some(level),
            _ => None,
        });
        for (k, arc) in sample.arcs.iter().enumerate() {
            let mut arc = *arc;
            if let Some(level) = failed {
                arc.rise = EdgeSample::Failed { level };
                arc.fall = EdgeSample::Failed { level };
            }
            per_stage[k].push(arc);
        }
    }
    Ok(per_stage
        .iter()
        .zip(first_rises)
        .map(|(arcs, &rises)| EdgeSamples::of(arcs.iter(), rises == input_rises, ramp, half_ramp))
        .collect())
}

/// Each output's edge on one input edge: whether it rises.
pub fn output_edges(first_rises: &[bool], input_rises: bool) -> Vec<bool> {
    first_rises.iter().map(|&rises| rises == input_rises).collect()
}

// ---------------------------------------------------------------------------
// Predictions
// ---------------------------------------------------------------------------

/// A predicted distribution of the chain's last output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Model {
    /// IG at location 0.
    Plain { mu: f64, lambda: f64 },
    /// IG of x - gamma.
    Shifted { gamma: f64, mu: f64, lambda: f64 },
}

impl Model {
    pub fn cdf(&self, x: f64) -> f64 {
        match *self {
            Model::Plain { mu, lambda } => ig_cdf(x, mu, lambda),
            Model::Shifted { gamma, mu, lambda } => ig_cdf(x - gamma, mu, lambda),
        }
    }

    /// The same distribution as a fitted model of the stats crate, for its floors.
    fn fitted(&self, n: usize) -> FittedModel {
        match *self {
            Model::Plain { mu, lambda } => FittedModel::InverseGaussian(IgFit { mu, lambda, offset: 0.0, n }),
            Model::Shifted { gamma, mu, lambda } => FittedModel::InverseGaussian(IgFit { mu, lambda, offset: -gamma, n }),
        }
    }

    /// Parameters as report columns: gamma, mu and lambda, with times printed by `time`.
    pub fn columns(&self, time: impl Fn(f64) -> String) -> [String; 3] {
        match *self {
            Model::Plain { mu, lambda } => ["0".to_string(), time(mu), time(lambda)],
            Model::Shifted { gamma, mu, lambda } => [time(gamma), time(mu), time(lambda)],
        }
    }
}

/// A prediction judged against a sample set of the whole chain.
#[derive(Debug, Clone)]
pub struct Judged {
    pub figures: CdfFigures,
    /// Median average deviation of the prediction's own CDF against as many of its own draws,
    /// where the prediction was not fitted to the judged set.
    pub floor:   Option<f64>,
}

/// One rule's prediction and its figures, or the reason it has none.
#[derive(Debug, Clone)]
pub struct Prediction {
    pub rule:          &'static str,
    pub model:         Result<Model, String>,
    pub solver:        Result<Judged, String>,
    pub ngspice:       Result<Judged, String>,
}

impl Prediction {
    /// The gate: the average deviation against the solver's chain samples within the bound;
    /// no prediction, or a figure that is not finite, fails.
    pub fn passed(&self) -> bool {
        self.solver.as_ref().is_ok_and(|j| average_passes(j.figures.average))
    }

    pub fn average(&self) -> f64 {
        self.solver.as_ref().map_or(f64::NAN, |j| j.figures.average)
    }
}

/// The figures of `model` against a sample set, failures as its CDF's defect, with the floor
/// of its own CDF against as many draws where `floor` is asked for.
pub fn judge(model: &Model, set: &EdgeSamples, floor: bool) -> Result<Judged, String> {
    let figures = cdf_figures_defective(&set.delays, &set.censored, set.failed, &|x| model.cdf(x)).map_err(|e| e.to_string())?;
    let floor = if floor {
        let size = set.delays.len() + set.censored.len();
        Some(exact_floors(&model.fitted(size), size, &BootstrapPlan::default()).map_err(|e| e.to_string())?.average.median)
    } else {
        None
    };
    Ok(Judged { figures, floor })
}

/// The plain IG fitted to each output's cumulative delays, switched and censored.
pub fn plain_fits(outputs: &[EdgeSamples]) -> Vec<Result<IgFit, String>> {
    outputs.iter().map(|o| fit_ig_censored(&o.delays, &o.censored).map_err(|e| e.to_string())).collect()
}

/// The deliverable's linear rule on the plain IG of the first k outputs.
pub fn linear_prediction(fits: &[Result<IgFit, String>], edges: &[bool]) -> Result<Model, String> {
    let k = short_chain(edges.len());
    let parameters = fits[..k]
        .iter()
        .enumerate()
        .map(|(i, fit)| fit.as_ref().map(|f| [f.mu, f.lambda]).map_err(|e| format!("output {}: {e}", i + 1)))
        .collect::<Result<Vec<_>, _>>()?;
    let composed = linear_ig(&parameters, edges).map_err(|e| e.to_string())?;
    Ok(Model::Plain { mu: composed.mu, lambda: composed.lambda })
}

/// The variance-additive rule on the stage delays of the first k outputs of every sample
/// whose short chain switched throughout.
pub fn variance_prediction(outputs: &[Vec<f64>], edges: &[bool]) -> Result<Model, String> {
    let k = short_chain(edges.len());
    let rows: Vec<Vec<f64>> = outputs.iter().map(|row| row[..k].to_vec()).collect();
    let moments = stage_moments(&rows).map_err(|e| e.to_string())?;
    let composed = variance_additive(&moments, edges).map_err(|e| e.to_string())?;
    Ok(Model::Plain { mu: composed.mu, lambda: composed.lambda })
}

/// The linear rule on the shifted IG's gamma, mu and lambda of the first k outputs; a fit at
/// the normal limit has no increments.
pub fn shifted_prediction(outputs: &[EdgeSamples], edges: &[bool]) -> Result<Model, String> {
    let k = short_chain(edges.len());
    let mut parameters = Vec::new();
    for (i, output) in outputs[..k].iter().enumerate() {
        let fit = fit_shifted_ig(&output.delays, &output.censored).map_err(|e| format!("output {}: {e}", i + 1))?;
        if fit.normal_limit {
            return Err(format!("output {} is fitted at the normal limit", i + 1));
        }
        parameters.push([fit.gamma, fit.mu, fit.lambda]);
    }
    let [gamma, mu, lambda] = linear_rule(&parameters, edges).map_err(|e| e.to_string())?;
    if !(mu > 0.0 && lambda > 0.0) {
        return Err(format!("the composed mu {:.2} us and lambda {:.2} us are not both positive", mu * 1e6, lambda * 1e6));
    }
    Ok(Model::Shifted { gamma, mu, lambda })
}

/// Every sample's cumulative delays at all outputs where each switched.
pub fn switched_rows(samples: &[Sample], first_rises: &[bool], input_rises: bool) -> Vec<Vec<f64>> {
    samples
        .iter()
        .filter_map(|sample| {
            sample
                .arcs
                .iter()
                .zip(first_rises)
                .map(|(arc, &rises)| match arc.edge(rises == input_rises) {
                    EdgeSample::Switched(e) => Some(e.delay),
                    _ => None,
                })
                .collect::<Option<Vec<f64>>>()
        })
        .collect()
}

// ---------------------------------------------------------------------------
// One chain and input edge
// ---------------------------------------------------------------------------

/// The composition study of one chain on one input edge.
#[derive(Debug, Clone)]
pub struct EdgeStudy {
    pub input_rises: bool,
    pub edges:       Vec<bool>,
    pub short:       usize,
    pub solver:      Vec<EdgeSamples>,
    pub ngspice:     Vec<EdgeSamples>,
    pub fits:        Vec<Result<IgFit, String>>,
    pub failures:    [Failures; 2],
    pub predictions: Vec<Prediction>,
    /// The linear rule with the rising and falling increments exchanged, on a chain whose
    /// outputs alternate.
    pub exchanged:   Option<Prediction>,
}

impl EdgeStudy {
    /// The gated prediction, the deliverable's linear rule.
    pub fn linear(&self) -> &Prediction {
        &self.predictions[0]
    }
}

fn predict(rule: &'static str, model: Result<Model, String>, solver: &EdgeSamples, ngspice: &EdgeSamples) -> Prediction {
    let judged = |set: &EdgeSamples, floor: bool| match &model {
        Ok(m) => judge(m, set, floor),
        Err(e) => Err(e.clone()),
    };
    Prediction { rule, solver: judged(solver, false), ngspice: judged(ngspice, true), model }
}

/// Fits, predictions and failure counts of one input edge, from the solver's samples and
/// ngspice's.
pub fn study_edge(solver: &[Sample], ngspice: &[Sample], first_rises: &[bool], input_rises: bool, ramp: f64, half_ramp: f64) -> Result<EdgeStudy, String> {
    let edges = output_edges(first_rises, input_rises);
    let short = short_chain(edges.len());
    let solver_outputs = stage_samples(solver, first_rises, input_rises, ramp, half_ramp)?;
    let ngspice_outputs = stage_samples(ngspice, first_rises, input_rises, ramp, half_ramp)?;
    let fits = plain_fits(&solver_outputs);
    let (last_solver, last_ngspice) = (solver_outputs.last().ok_or("a chain without outputs")?, ngspice_outputs.last().ok_or("a chain without outputs")?);

    let rows = switched_rows(solver, first_rises, input_rises);
    let predictions = vec![
        predict("linear", linear_prediction(&fits, &edges), last_solver, last_ngspice),
        predict("variance-additive", variance_prediction(&rows, &edges), last_solver, last_ngspice),
        predict("shifted IG, linear", shifted_prediction(&solver_outputs, &edges), last_solver, last_ngspice),
    ];
    let alternating = edges.windows(2).all(|w| w[0] != w[1]);
    let exchanged = alternating.then(|| {
        let swapped: Vec<bool> = edges.iter().enumerate().map(|(j, &e)| if j < short { e } else { !e }).collect();
        predict("linear, increments exchanged", linear_prediction(&fits, &swapped), last_solver, last_ngspice)
    });
    let failures = [
        Failures::new(last_solver.failed, last_solver.n())?,
        Failures::new(last_ngspice.failed, last_ngspice.n())?,
    ];
    Ok(EdgeStudy { input_rises, edges, short, solver: solver_outputs, ngspice: ngspice_outputs, fits, failures, predictions, exchanged })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::transient::Edge;
    use stats::Rng;

    fn switched(delay: f64) -> EdgeSample {
        EdgeSample::Switched(Edge { delay, slew: 1e-6 })
    }

    /// A two-stage inverting chain sample: the rising input makes output 1 fall, output 2 rise.
    fn sample(seed: u64, one: EdgeSample, two: EdgeSample) -> Sample {
        let arc = |edge: EdgeSample, first_rises: bool| {
            let (rise, fall) = if first_rises { (edge, switched(9e-6)) } else { (switched(9e-6), edge) };
            ArcSample { rise, fall, window: 1e-3, dc: [0.0, 0.3] }
        };
        Sample { section: "tt_mm".into(), seed, arcs: vec![arc(one, false), arc(two, true)], delvto: Default::default() }
    }

    #[test]
    fn a_sample_with_a_failed_stage_is_counted_at_every_output_and_never_fitted() {
        let first_rises = [false, true];
        let samples = [
            sample(1, switched(10e-6), switched(30e-6)),
            sample(2, switched(12e-6), EdgeSample::Failed { level: 0.29 }),
            sample(3, switched(11e-6), switched(33e-6)),
        ];
        let outputs = stage_samples(&samples, &first_rises, true, 0.0, 0.0).unwrap();
        assert_eq!(outputs[0].delays, [10e-6, 11e-6], "output 1 of the failed chain sample is no delay");
        assert_eq!(outputs[1].delays, [30e-6, 33e-6]);
        assert_eq!((outputs[0].failed, outputs[1].failed), (1, 1));
        assert_eq!(outputs[1].n(), 3);
        assert!(switched_rows(&samples, &first_rises, true).iter().all(|row| row[0] != 12e-6));

        // the other input edge saw no failure in this record
        let outputs = stage_samples(&samples, &first_rises, false, 0.0, 0.0).unwrap();
        assert_eq!(outputs[1].failed, 0);
    }

    #[test]
    fn a_missing_stage_output_fails() {
        let mut short = sample(1, switched(10e-6), switched(30e-6));
        short.arcs.pop();
        let error = stage_samples(&[short], &[false, true], true, 0.0, 0.0).unwrap_err();
        assert!(error.contains("holds 1 stage outputs"), "{error}");
    }

    #[test]
    fn a_slow_output_is_censored_at_its_window() {
        let samples = [sample(1, switched(10e-6), EdgeSample::Slow { level: 0.1 }), sample(2, switched(11e-6), switched(40e-6))];
        let outputs = stage_samples(&samples, &[false, true], true, 2e-6, 1e-6).unwrap();
        assert_eq!(outputs[1].delays, [40e-6]);
        assert_eq!(outputs[1].censored.len(), 1);
        assert!((outputs[1].censored[0] - 1.001e-3).abs() < 1e-15, "the window after the input's delay threshold");
    }

    /// Cumulative delays of a 7-stage inverting chain whose stages scale one IG draw, so
    /// that the linear rule is exact; output 1 falls on the rising input.
    fn inverter_chain(count: usize) -> Vec<Sample> {
        let mut rng = Rng::new(11);
        let scales = [30.0, 193.0, 24.0, 193.0, 24.0, 193.0, 24.0];
        (1..=count as u64)
            .map(|seed| {
                let draw = rng.ig(1.0, 100.0).unwrap() * 1e-6;
                let mut total = 0.0;
                let arcs = scales
                    .iter()
                    .enumerate()
                    .map(|(k, scale)| {
                        total += scale * draw;
                        let rises = k % 2 == 1;
                        let (rise, fall) = if rises { (switched(total), switched(1e-6)) } else { (switched(1e-6), switched(total)) };
                        ArcSample { rise, fall, window: 1.0, dc: [0.0, 0.3] }
                    })
                    .collect();
                Sample { section: "tt_mm".into(), seed, arcs, delvto: Default::default() }
            })
            .collect()
    }

    #[test]
    fn exchanged_increments_fail_an_inverter_chain_that_the_linear_rule_passes() {
        let chain = inverter_chain(1000);
        let first_rises: Vec<bool> = (0..7).map(|k| k % 2 == 1).collect();
        let study = study_edge(&chain, &chain[..50], &first_rises, true, 0.0, 0.0).unwrap();
        assert_eq!(study.short, 4);
        assert!(study.linear().passed(), "linear {}", study.linear().average());
        let exchanged = study.exchanged.as_ref().expect("an alternating chain");
        assert!(!exchanged.passed(), "exchanged {}", exchanged.average());
        assert!(study.linear().ngspice.as_ref().unwrap().floor.is_some());
    }

    #[test]
    fn a_prediction_without_a_model_fails_the_gate() {
        let missing = Prediction { rule: "linear", model: Err("no fit".into()), solver: Err("no fit".into()), ngspice: Err("no fit".into()) };
        assert!(!missing.passed());
        assert!(missing.average().is_nan());
    }
}
