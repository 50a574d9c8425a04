// ---------------------------------------------------------------------------
// composition.rs : chain distributions composed and judged against ngspice
// ---------------------------------------------------------------------------

use crate::chainstep::{output_edges, stage_samples, PlainLine, ShiftedLine, SolverEdge};
use crate::fit::{EdgeSamples, Failures};
use charz::montecarlo::Sample;
use stats::{
    average_passes, cdf_figures_defective, exact_floors, ig_cdf, linear_ig, linear_rule, short_chain, variance_additive, BootstrapPlan,
    CdfFigures, FittedModel, IgFit, StageMoments,
};

/// The deciding prediction: the linear rule on the solver's short-chain increments.
pub const LINEAR: &str = "linear";

/// The second fit: the solver's plain IG at the last output.
pub const SOLVER_IG: &str = "solver plain IG";

/// The deliverable's form: the linear rule on the ngspice reference's own increments.
pub const NGSPICE_LINEAR: &str = "linear, ngspice increments";

pub const VARIANCE: &str = "variance-additive";
pub const SHIFTED: &str = "shifted IG, linear";
pub const EXCHANGED: &str = "linear, increments exchanged";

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

/// The deliverable's linear rule on the plain IG of the first k outputs.
pub fn linear_model(fits: &[PlainLine], edges: &[bool]) -> Result<Model, String> {
    let k = short_chain(edges.len());
    if fits.len() < k {
        return Err(format!("{} fits for a short chain of {k}", fits.len()));
    }
    let parameters = fits[..k]
        .iter()
        .enumerate()
        .map(|(i, line)| line.fit.clone().map_err(|e| format!("output {}: {e}", i + 1)))
        .collect::<Result<Vec<_>, _>>()?;
    let composed = linear_ig(&parameters, edges).map_err(|e| e.to_string())?;
    Ok(Model::Plain { mu: composed.mu, lambda: composed.lambda })
}

/// The variance-additive rule on the short chain's stage means and variances.
pub fn variance_model(moments: &Result<Vec<[f64; 2]>, String>, edges: &[bool]) -> Result<Model, String> {
    let stages: Vec<StageMoments> = moments.clone()?.iter().map(|m| StageMoments { mean: m[0], variance: m[1] }).collect();
    let composed = variance_additive(&stages, edges).map_err(|e| e.to_string())?;
    Ok(Model::Plain { mu: composed.mu, lambda: composed.lambda })
}

/// The linear rule on the shifted IG's gamma, mu and lambda of the first k outputs; a fit at
/// the normal limit has no increments.
pub fn shifted_model(lines: &[ShiftedLine], edges: &[bool]) -> Result<Model, String> {
    let mut parameters = Vec::new();
    for (i, line) in lines.iter().enumerate() {
        let fit = line.fit.clone().map_err(|e| format!("output {}: {e}", i + 1))?;
        if line.normal_limit {
            return Err(format!("output {} is fitted at the normal limit", i + 1));
        }
        parameters.push(fit);
    }
    let [gamma, mu, lambda] = linear_rule(&parameters, edges).map_err(|e| e.to_string())?;
    if !(mu > 0.0 && lambda > 0.0) {
        return Err(format!("the composed mu {:.2} us and lambda {:.2} us are not both positive", mu * 1e6, lambda * 1e6));
    }
    Ok(Model::Shifted { gamma, mu, lambda })
}

/// On a chain whose outputs alternate, the edges with every output past the short chain
/// exchanged, so that the linear rule adds the other edge's increments.
pub fn exchanged_edges(edges: &[bool]) -> Option<Vec<bool>> {
    let short = short_chain(edges.len());
    let alternating = edges.windows(2).all(|w| w[0] != w[1]);
    alternating.then(|| edges.iter().enumerate().map(|(j, &e)| if j < short { e } else { !e }).collect())
}

/// Every prediction from the solver's samples of one input edge, by rule.
pub fn solver_models(edge: &SolverEdge, edges: &[bool]) -> Vec<(&'static str, Result<Model, String>)> {
    let second = match edge.fits.last().map(|l| &l.fit) {
        Some(Ok([mu, lambda])) => Ok(Model::Plain { mu: *mu, lambda: *lambda }),
        Some(Err(e)) => Err(e.clone()),
        None => Err("a chain without outputs".to_string()),
    };
    let mut models = vec![
        (LINEAR, linear_model(&edge.fits, edges)),
        (SOLVER_IG, second),
        (VARIANCE, variance_model(&edge.moments, edges)),
        (SHIFTED, shifted_model(&edge.shifted, edges)),
    ];
    if let Some(swapped) = exchanged_edges(edges) {
        models.push((EXCHANGED, linear_model(&edge.fits, &swapped)));
    }
    models
}

// ---------------------------------------------------------------------------
// Verdict
// ---------------------------------------------------------------------------

/// What a prediction's figure against the ngspice reference decides.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Role {
    /// Gated at 0.05: the deciding prediction and the second fit.
    Gated,
    /// Printed, judged on the samples it was fitted to.
    InSample,
    /// Printed beside, gating nothing.
    Comparison,
}

/// One prediction's figures: against the ngspice reference, against the solver's own
/// samples and against 50 ngspice samples.
#[derive(Debug, Clone)]
pub struct Judgement {
    pub rule:      &'static str,
    pub role:      Role,
    pub model:     Result<Model, String>,
    pub reference: Result<Judged, String>,
    pub solver:    Result<f64, String>,
    pub fifty:     Option<Result<Judged, String>>,
}

impl Judgement {
    /// Within the bound against the ngspice reference; no prediction, or a figure that is
    /// not finite, fails.
    pub fn passed(&self) -> bool {
        self.reference.as_ref().is_ok_and(|j| average_passes(j.figures.average))
    }

    pub fn average(&self) -> f64 {
        self.reference.as_ref().map_or(f64::NAN, |j| j.figures.average)
    }
}

/// The verdict on one chain and input edge.
#[derive(Debug, Clone)]
pub struct Verdict {
    pub input_rises:  bool,
    pub edges:        Vec<bool>,
    pub solver:       SolverEdge,
    /// The plain IG of the ngspice reference at every output.
    pub ngspice_fits: Vec<PlainLine>,
    pub reference:    EdgeSamples,
    /// Failures at the last output: the solver's, then the ngspice reference's.
    pub failures:     [Failures; 2],
    pub judgements:   Vec<Judgement>,
}

impl Verdict {
    pub fn gated(&self) -> impl Iterator<Item = &Judgement> {
        self.judgements.iter().filter(|j| j.role == Role::Gated)
    }

    /// Both gated figures within the bound.
    pub fn passed(&self) -> bool {
        self.gated().count() == 2 && self.gated().all(Judgement::passed)
    }

    pub fn rule(&self, rule: &str) -> Option<&Judgement> {
        self.judgements.iter().find(|j| j.rule == rule)
    }
}

/// The verdict on one input edge: the solver's predictions and the ngspice reference's own
/// linear rule judged against the reference's last output, and against `fifty` where given.
pub fn verdict(
    solver: &SolverEdge,
    reference: &[Sample],
    fifty: Option<&[Sample]>,
    first_rises: &[bool],
    ramp: f64,
    half_ramp: f64,
) -> Result<Verdict, String> {
    let input_rises = solver.input_rises;
    let edges = output_edges(first_rises, input_rises);
    if solver.fits.len() != edges.len() {
        return Err(format!("the solver body holds {} outputs, the chain {}", solver.fits.len(), edges.len()));
    }
    let outputs = stage_samples(reference, first_rises, input_rises, ramp, half_ramp)?;
    let last = outputs.last().ok_or("a chain without outputs")?.clone();
    let fifty = match fifty {
        Some(set) => Some(stage_samples(set, first_rises, input_rises, ramp, half_ramp)?.pop().ok_or("a chain without outputs")?),
        None => None,
    };
    let ngspice_fits: Vec<PlainLine> = outputs.iter().map(PlainLine::of).collect();

    let mut judgements = Vec::new();
    for (rule, model) in solver_models(solver, &edges) {
        let role = if rule == LINEAR || rule == SOLVER_IG { Role::Gated } else { Role::Comparison };
        judgements.push(judgement(rule, role, model, &last, fifty.as_ref(), solver.own_figure(rule)));
    }
    let own = linear_model(&ngspice_fits, &edges);
    judgements.insert(2, judgement(NGSPICE_LINEAR, Role::InSample, own, &last, None, Err("not from the solver".to_string())));

    let solver_last = solver.fits.last().ok_or("a chain without outputs")?;
    let failures = [Failures::new(solver_last.failed, solver_last.n)?, Failures::new(last.failed, last.n())?];
    Ok(Verdict { input_rises, edges, solver: solver.clone(), ngspice_fits, reference: last, failures, judgements })
}

fn judgement(rule: &'static str, role: Role, model: Result<Model, String>, reference: &EdgeSamples, fifty: Option<&EdgeSamples>, solver: Result<f64, String>) -> Judgement {
    let floor = role != Role::InSample;
    let judged = |set: &EdgeSamples| model.clone().and_then(|m| judge(&m, set, floor));
    Judgement { rule, role, reference: judged(reference), fifty: fifty.map(judged), solver, model }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use charz::montecarlo::{ArcSample, EdgeSample};
    use charz::transient::Edge;
    use stats::Rng;

    fn switched(delay: f64) -> EdgeSample {
        EdgeSample::Switched(Edge { delay, slew: 1e-6 })
    }

    /// Cumulative delays of a 7-stage inverting chain whose stages scale one IG draw, so that
    /// the linear rule is exact, every delay stretched by `stretch` about the chain input;
    /// output 1 falls on the rising input.
    fn inverter_chain(seed: u64, count: usize, stretch: f64) -> Vec<Sample> {
        let mut rng = Rng::new(seed);
        let scales = [30.0, 193.0, 24.0, 193.0, 24.0, 193.0, 24.0];
        (1..=count as u64)
            .map(|seed| {
                let draw = stretch * rng.ig(1.0, 100.0).unwrap();
                let mut total = 0.0;
                let arcs = scales
                    .iter()
                    .enumerate()
                    .map(|(k, scale)| {
                        total += scale * draw * 1e-6;
                        let rises = k % 2 == 1;
                        let (rise, fall) = if rises { (switched(total), switched(1e-6)) } else { (switched(1e-6), switched(total)) };
                        ArcSample { rise, fall, window: 1.0, dc: [0.0, 0.3] }
                    })
                    .collect();
                Sample { section: "tt_mm".into(), seed, arcs, delvto: Default::default() }
            })
            .collect()
    }

    fn first_rises() -> Vec<bool> {
        (0..7).map(|k| k % 2 == 1).collect()
    }

    #[test]
    fn exchanged_increments_fail_an_inverter_chain_that_the_linear_rule_passes() {
        let solver = SolverEdge::of(&inverter_chain(11, 1000, 1.0), &first_rises(), true, 0.0, 0.0).unwrap();
        let reference = inverter_chain(12, 200, 1.0);
        let found = verdict(&solver, &reference, Some(&reference[..50]), &first_rises(), 0.0, 0.0).unwrap();
        assert_eq!(short_chain(found.edges.len()), 4);
        assert!(found.passed(), "linear {}", found.rule(LINEAR).unwrap().average());
        assert!(solver.own_figure(LINEAR).unwrap() <= 0.05, "the regression check");
        let exchanged = found.rule(EXCHANGED).expect("an alternating chain");
        assert!(!exchanged.passed(), "exchanged {}", exchanged.average());
        assert!(!stats::average_passes(solver.own_figure(EXCHANGED).unwrap()), "and against the solver's own samples");
        assert!(found.rule(LINEAR).unwrap().fifty.as_ref().unwrap().as_ref().unwrap().floor.is_some());
        assert!(found.rule(NGSPICE_LINEAR).unwrap().reference.as_ref().unwrap().floor.is_none(), "in-sample, no floor");
    }

    #[test]
    fn a_prediction_fitted_to_solver_samples_ten_percent_wider_passes_them_and_fails_ngspice() {
        // every solver delay 10% longer than ngspice's draw of the same law, so the solver's
        // distribution is 10% wider about the chain input
        let wide = inverter_chain(11, 1000, 1.1);
        let narrow = inverter_chain(12, 200, 1.0);
        let solver = SolverEdge::of(&wide, &first_rises(), true, 0.0, 0.0).unwrap();
        assert!(stats::average_passes(solver.own_figure(LINEAR).unwrap()), "against the solver: {:?}", solver.own_figure(LINEAR));
        let found = verdict(&solver, &narrow, None, &first_rises(), 0.0, 0.0).unwrap();
        let linear = found.rule(LINEAR).unwrap();
        assert!(!linear.passed(), "against ngspice: {}", linear.average());
        assert!(!found.passed());
    }

    #[test]
    fn a_prediction_without_a_model_or_with_a_figure_not_finite_fails_the_gate() {
        let missing = Judgement { rule: LINEAR, role: Role::Gated, model: Err("no fit".into()), reference: Err("no fit".into()), solver: Err("no fit".into()), fifty: None };
        assert!(!missing.passed());
        assert!(missing.average().is_nan());
        let mut figures = CdfFigures { average: f64::NAN, pointwise: [0.0; 5], pointwise_max: 0.0, ks: 0.0, n: 200 };
        let nan = Judgement { reference: Ok(Judged { figures: figures.clone(), floor: None }), ..missing.clone() };
        assert!(!nan.passed());
        for (average, passes) in [(0.0499, true), (0.05, true), (0.0501, false)] {
            figures.average = average;
            let judged = Judgement { reference: Ok(Judged { figures: figures.clone(), floor: None }), ..missing.clone() };
            assert_eq!(judged.passed(), passes, "{average}");
        }
    }

    #[test]
    fn the_verdict_needs_both_gated_figures() {
        let solver = SolverEdge::of(&inverter_chain(11, 1000, 1.0), &first_rises(), true, 0.0, 0.0).unwrap();
        let reference = inverter_chain(12, 200, 1.0);
        let mut found = verdict(&solver, &reference, None, &first_rises(), 0.0, 0.0).unwrap();
        assert!(found.passed());
        for rule in [LINEAR, SOLVER_IG] {
            let mut missed = found.clone();
            let j = missed.judgements.iter_mut().find(|j| j.rule == rule).unwrap();
            j.reference.as_mut().unwrap().figures.average = 0.0501;
            assert!(!missed.passed(), "{rule} just past the bound");
        }
        found.judgements.retain(|j| j.rule != SOLVER_IG);
        assert!(!found.passed(), "a verdict without its second fit");
    }

    #[test]
    fn a_solver_body_of_other_outputs_fails_the_verdict() {
        let solver = SolverEdge::of(&inverter_chain(11, 100, 1.0), &first_rises(), true, 0.0, 0.0).unwrap();
        let reference = inverter_chain(12, 50, 1.0);
        assert!(verdict(&solver, &reference, None, &first_rises()[..6], 0.0, 0.0).is_err());
    }
}
