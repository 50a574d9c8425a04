// ============================================================================
// compose.rs  Chain delay composed from a short chain
// ============================================================================

use crate::ig::ig_cdf;
use crate::StatsError;

// ---- Short chain -----------------------------------------------------------

/// Outputs fitted for an n-output chain: ceil(n/2), at least 3 and at most n.
pub fn short_chain(n: usize) -> usize {
    n.div_ceil(2).max(3).min(n)
}

/// For each output past the short chain, the short-chain output whose increment it takes:
/// the last one past output 0 with the same edge.
fn stand_ins(short: usize, edges: &[bool]) -> Result<Vec<usize>, StatsError> {
    if short < 2 {
        return Err(StatsError::CountTooSmall { name: "short chain length", value: short, minimum: 2 });
    }
    if edges.len() < short {
        return Err(StatsError::CountTooSmall { name: "chain outputs", value: edges.len(), minimum: short });
    }

    // Output 0 is driven by the input ramp, so its delay is no stage increment
    (short..edges.len())
        .map(|j| {
            (1..short)
                .rev()
                .find(|&i| edges[i] == edges[j])
                .ok_or(StatsError::MissingIncrement { output: j, rising: edges[j] })
        })
        .collect()
}

/// Fail on the first per-output value that is NaN or infinite.
fn check_parameters<const P: usize>(parameters: &[[f64; P]]) -> Result<(), StatsError> {
    for (output, values) in parameters.iter().enumerate() {
        if let Some(position) = values.iter().position(|x| !x.is_finite()) {
            return Err(StatsError::NonFiniteParameter { output, position, value: values[position] });
        }
    }
    Ok(())
}

// ---- Composed IG -----------------------------------------------------------

/// IG at location 0 of the delay from the chain input to its last output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ComposedIg {
    /// Mean.
    pub mu:     f64,
    /// Shape parameter.
    pub lambda: f64,
}

impl ComposedIg {
    /// Composed CDF at x.
    pub fn cdf(&self, x: f64) -> f64 {
        ig_cdf(x, self.mu, self.lambda)
    }
}

/// Composed IG, failing unless mu and lambda are positive finite numbers.
fn composed(mu: f64, lambda: f64) -> Result<ComposedIg, StatsError> {
    if !(mu.is_finite() && mu > 0.0) {
        return Err(StatsError::InvalidParameter { name: "composed mu", value: mu });
    }
    if !(lambda.is_finite() && lambda > 0.0) {
        return Err(StatsError::InvalidParameter { name: "composed lambda", value: lambda });
    }
    Ok(ComposedIg { mu, lambda })
}

// ---- Linear rule -----------------------------------------------------------

/// Parameters at the last output: the short chain's last plus same-edge increments.
pub fn linear_rule<const P: usize>(parameters: &[[f64; P]], edges: &[bool]) -> Result<[f64; P], StatsError> {
    let sources = stand_ins(parameters.len(), edges)?;
    check_parameters(parameters)?;

    let mut result = parameters[parameters.len() - 1];
    for &i in &sources {
        let (now, before) = (&parameters[i], &parameters[i - 1]);
        for (value, (a, b)) in result.iter_mut().zip(now.iter().zip(before.iter())) {
            *value += a - b;
        }
    }

    if let Some(&value) = result.iter().find(|x| !x.is_finite()) {
        return Err(StatsError::NotRepresentable { quantity: "extrapolated parameter", value });
    }
    Ok(result)
}

/// Plain IG at the last output by the linear rule on the short chain's [mu, lambda].
pub fn linear_ig(parameters: &[[f64; 2]], edges: &[bool]) -> Result<ComposedIg, StatsError> {
    let [mu, lambda] = linear_rule(parameters, edges)?;
    composed(mu, lambda)
}

// ---- Variance-additive rule ------------------------------------------------

/// Mean and variance of one stage's own delay.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageMoments {
    /// Mean.
    pub mean:     f64,
    /// Variance with divisor n - 1.
    pub variance: f64,
}

/// Per-stage moments from rows of per-sample cumulative delays at outputs 0, 1, ...
pub fn stage_moments(rows: &[Vec<f64>]) -> Result<Vec<StageMoments>, StatsError> {
    if rows.len() < 2 {
        return Err(StatsError::TooFewSamples { needed: 2, found: rows.len() });
    }
    let outputs = rows[0].len();
    if outputs < 1 {
        return Err(StatsError::CountTooSmall { name: "outputs per row", value: outputs, minimum: 1 });
    }
    for (row, values) in rows.iter().enumerate() {
        if values.len() != outputs {
            return Err(StatsError::RaggedRows { row, length: values.len(), expected: outputs });
        }
        if let Some(output) = values.iter().position(|x| !x.is_finite()) {
            return Err(StatsError::NonFiniteDelay { row, output, value: values[output] });
        }
    }

    // Stage delays, that of the first stage being its cumulative delay
    let count = rows.len() as f64;
    let moments = (0..outputs)
        .map(|i| {
            let delay = |values: &Vec<f64>| if i == 0 { values[0] } else { values[i] - values[i - 1] };
            let mean = rows.iter().map(delay).sum::<f64>() / count;
            let squares = rows.iter().map(|values| (delay(values) - mean).powi(2)).sum::<f64>();
            StageMoments { mean, variance: squares / (count - 1.0) }
        })
        .collect();
    Ok(moments)
}

/// IG with the summed stage means and variances, stages past the short chain as the linear rule picks.
pub fn variance_additive(stages: &[StageMoments], edges: &[bool]) -> Result<ComposedIg, StatsError> {
    let sources = stand_ins(stages.len(), edges)?;
    let pairs: Vec<[f64; 2]> = stages.iter().map(|stage| [stage.mean, stage.variance]).collect();
    check_parameters(&pairs)?;

    // Sums over all outputs
    let (mut mean, mut variance) = (0.0, 0.0);
    for stage in stages.iter().chain(sources.iter().map(|&i| &stages[i])) {
        mean += stage.mean;
        variance += stage.variance;
    }

    if !(mean.is_finite() && mean > 0.0) {
        return Err(StatsError::InvalidParameter { name: "summed mean", value: mean });
    }
    if !(variance.is_finite() && variance > 0.0) {
        return Err(StatsError::InvalidParameter { name: "summed variance", value: variance });
    }
    composed(mean, mean * mean * mean / variance)
}
