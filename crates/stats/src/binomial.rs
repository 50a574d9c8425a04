// ============================================================================
// binomial.rs  Clopper-Pearson interval of a failure share
// ============================================================================

use crate::StatsError;

// ---- Settings --------------------------------------------------------------

/// Bisection steps of each interval end; 60 halvings of [0, 1] reach 1e-18.
const BISECTION_STEPS: usize = 60;

// ---- Binomial CDF ----------------------------------------------------------

/// P(X <= k) for X binomial with n trials and share p, summed in logs.
fn binomial_cdf(k: usize, n: usize, p: f64) -> f64 {
    if p <= 0.0 {
        return 1.0;
    }
    if p >= 1.0 {
        return if k >= n { 1.0 } else { 0.0 };
    }
    let log_n = libm::lgamma(n as f64 + 1.0);
    let (log_p, log_q) = (libm::log(p), libm::log1p(-p));
    (0..=k.min(n))
        .map(|i| {
            let log_choose = log_n - libm::lgamma(i as f64 + 1.0) - libm::lgamma((n - i) as f64 + 1.0);
            libm::exp(log_choose + i as f64 * log_p + (n - i) as f64 * log_q)
        })
        .sum::<f64>()
        .min(1.0)
}

/// The share p in [0, 1] at which the decreasing function `f` crosses `target`.
fn crossing(f: impl Fn(f64) -> f64, target: f64) -> f64 {
    let (mut low, mut high) = (0.0, 1.0);
    for _ in 0..BISECTION_STEPS {
        let middle = 0.5 * (low + high);
        if f(middle) > target {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

// ---- Interval --------------------------------------------------------------

/// Exact (Clopper-Pearson) interval of the share behind k failures in n trials at the
/// given confidence: the lower end has P(X >= k) = (1 - confidence)/2, the upper end
/// P(X <= k) = (1 - confidence)/2, and the ends are 0 at k = 0 and 1 at k = n.
pub fn clopper_pearson(k: usize, n: usize, confidence: f64) -> Result<(f64, f64), StatsError> {
    if n == 0 {
        return Err(StatsError::CountTooSmall { name: "trial count", value: 0, minimum: 1 });
    }
    if k > n {
        return Err(StatsError::CountTooSmall { name: "trial count", value: n, minimum: k });
    }
    if !(confidence > 0.0 && confidence < 1.0) {
        return Err(StatsError::InvalidParameter { name: "confidence", value: confidence });
    }
    let tail = 0.5 * (1.0 - confidence);

    // P(X >= k) rises with p, so its complement P(X <= k - 1) falls through 1 - tail
    let low = if k == 0 { 0.0 } else { crossing(|p| binomial_cdf(k - 1, n, p), 1.0 - tail) };
    let high = if k == n { 1.0 } else { crossing(|p| binomial_cdf(k, n, p), tail) };
    Ok((low, high))
}
