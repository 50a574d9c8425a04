// ---------------------------------------------------------------------------
// axis.rs : table axes and cubic Hermite weights
// ---------------------------------------------------------------------------

use crate::Error;

/// Strictly increasing node values of one table axis.
#[derive(Debug, Clone, PartialEq)]
pub struct Axis {
    pub name:   String,
    pub values: Vec<f64>,
}

/// Node window of one lookup: values at `start..start + 4` times `value`, slope by `slope`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Weights {
    pub start: usize,
    pub value: [f64; 4],
    pub slope: [f64; 4],
}

impl Axis {
    /// Axis of `count` nodes from `first` in steps of `step`.
    pub fn uniform(name: &str, first: f64, step: f64, count: usize) -> Axis {
        let values = (0..count).map(|k| round_volts(first + step * k as f64)).collect();
        Axis { name: name.to_string(), values }
    }

    /// Checks the node count and order.
    pub fn new(name: &str, values: Vec<f64>) -> Result<Axis, Error> {
        if values.len() < 4 {
            return Err(Error::Axis(format!("axis {name} has {} nodes; a cubic needs 4", values.len())));
        }
        if values.iter().any(|v| !v.is_finite()) || values.windows(2).any(|w| w[1] <= w[0]) {
            return Err(Error::Axis(format!("axis {name} is not strictly increasing")));
        }
        Ok(Axis { name: name.to_string(), values })
    }

    /// The axis with a node added at the middle of every interval inside [from, to].
    pub fn halved(&self, from: f64, to: f64) -> Axis {
        let mut values = vec![self.values[0]];
        for pair in self.values.windows(2) {
            if pair[0] >= from - 1e-12 && pair[1] <= to + 1e-12 {
                values.push(round_volts(0.5 * (pair[0] + pair[1])));
            }
            values.push(pair[1]);
        }
        Axis { name: self.name.clone(), values }
    }

    pub fn len(&self) -> usize {
        self.values.len()
    }

    pub fn is_empty(&self) -> bool {
        self.values.is_empty()
    }

    pub fn first(&self) -> f64 {
        self.values[0]
    }

    pub fn last(&self) -> f64 {
        self.values[self.values.len() - 1]
    }

    /// Whether `x` lies inside the axis, within a rounding margin.
    pub fn contains(&self, x: f64) -> bool {
        let margin = 1e-9 * (self.last() - self.first());
        x >= self.first() - margin && x <= self.last() + margin
    }

    /// Interval k with values[k] <= x <= values[k + 1]; None outside the axis.
    pub fn interval(&self, x: f64) -> Option<usize> {
        if !self.contains(x) {
            return None;
        }
        let n = self.values.len();

        // the first node above x, walked from where an even spacing would put it, which
        // every swept axis nearly has
        let (first, last) = (self.first(), self.last());
        // the cast truncates, which is the floor of a guess made non-negative
        let guess = (x - first) / (last - first) * (n - 1) as f64;
        let mut above = if guess.is_finite() { (guess.max(0.0) as usize + 1).min(n) } else { 0 };
        while above > 0 && self.values[above - 1] > x {
            above -= 1;
        }
        while above < n && self.values[above] <= x {
            above += 1;
        }
        Some(above.clamp(1, n - 1) - 1)
    }

    /// The slope stencil of every node, for `weights_with`.
    pub fn stencils(&self) -> Vec<[(usize, f64); 3]> {
        (0..self.values.len()).map(|node| self.slope_stencil(node)).collect()
    }

    /// Cubic Hermite weights at `x`, with node slopes from the quadratic through each node
    /// and its neighbours (one-sided at the ends), so the interpolant is C1 and exact for
    /// quadratics on any spacing.
    pub fn weights(&self, x: f64) -> Option<Weights> {
        self.weights_with(x, |node| self.slope_stencil(node))
    }

    /// As `interval`, tried first at interval `hint`, which is set to the result. A lookup
    /// mostly falls in the interval of the lookup before.
    pub fn interval_near(&self, x: f64, hint: &mut usize) -> Option<usize> {
        let k = *hint;
        if k + 1 < self.values.len() && self.values[k] <= x && x < self.values[k + 1] {
            return Some(k);
        }
        let k = self.interval(x)?;
        *hint = k;
        Some(k)
    }

    /// As `weights`, with the node slope stencils given, as `stencils` returns them.
    pub fn weights_with(&self, x: f64, stencil: impl Fn(usize) -> [(usize, f64); 3]) -> Option<Weights> {
        let k = self.interval(x)?;
        Some(self.weights_in(x, k, stencil))
    }

    /// As `weights_with`, the interval tried first at `hint` as `interval_near` does.
    pub fn weights_near(&self, x: f64, hint: &mut usize, stencil: impl Fn(usize) -> [(usize, f64); 3]) -> Option<Weights> {
        let k = self.interval_near(x, hint)?;
        Some(self.weights_in(x, k, stencil))
    }

    /// Cubic Hermite weights at `x` in interval `k`.
    fn weights_in(&self, x: f64, k: usize, stencil: impl Fn(usize) -> [(usize, f64); 3]) -> Weights {
        let n = self.values.len();
        let start = k.max(1).saturating_sub(1).min(n - 4);
        let (x0, x1) = (self.values[k], self.values[k + 1]);
        let h = x1 - x0;
        let t = ((x - x0) / h).clamp(0.0, 1.0);

        let h00 = (2.0 * t - 3.0) * t * t + 1.0;
        let h10 = ((t - 2.0) * t + 1.0) * t;
        let h01 = (3.0 - 2.0 * t) * t * t;
        let h11 = (t - 1.0) * t * t;
        let d00 = 6.0 * t * (t - 1.0) / h;
        let d10 = (3.0 * t - 4.0) * t + 1.0;
        let d01 = -d00;
        let d11 = (3.0 * t - 2.0) * t;

        let mut value = [0.0; 4];
        let mut slope = [0.0; 4];
        value[k - start] += h00;
        value[k + 1 - start] += h01;
        slope[k - start] += d00;
        slope[k + 1 - start] += d01;
        for (node, (hv, dv)) in [(k, (h10, d10)), (k + 1, (h11, d11))] {
            for (j, c) in stencil(node) {
                value[j - start] += h * hv * c;
                slope[j - start] += dv * c;
            }
        }
        Weights { start, value, slope }
    }

    /// Slope at a node as weights on three nodes: the derivative there of the quadratic
    /// through the node and its neighbours, or through the first or last three nodes.
    fn slope_stencil(&self, node: usize) -> [(usize, f64); 3] {
        let n = self.values.len();
        let a = node.max(1).min(n - 2) - 1;
        let nodes = [a, a + 1, a + 2];
        let x = self.values[node];
        let p = nodes.map(|j| self.values[j]);
        let mut out = [(0, 0.0); 3];
        for i in 0..3 {
            let (j, m) = ((i + 1) % 3, (i + 2) % 3);
            let derivative = ((x - p[j]) + (x - p[m])) / ((p[i] - p[j]) * (p[i] - p[m]));
            out[i] = (nodes[i], derivative);
        }
        out
    }
}

/// Rounds a swept voltage to 1e-12 V, so axes and ngspice sweeps agree to the last digit.
pub fn round_volts(v: f64) -> f64 {
    (v * 1e12).round() / 1e12
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    /// The interval by binary search, the definition the walk must reproduce.
    fn searched(axis: &Axis, x: f64) -> usize {
        let n = axis.values.len();
        axis.values.partition_point(|v| *v <= x).clamp(1, n - 1) - 1
    }

    #[test]
    fn walked_interval_equals_the_binary_search_on_even_and_uneven_axes() {
        let even = Axis::uniform("vgs", -0.5, 0.02, 51);
        let halved = even.halved(0.1, 0.2);
        let uneven = Axis::new("t", vec![1e-6, 5e-6, 1.5e-5, 4e-5, 1e-4, 2e-4, 3.5e-4, 5e-4, 7e-4, 1e-3]).unwrap();
        for axis in [&even, &halved, &uneven] {
            let (first, last) = (axis.first(), axis.last());
            for k in 0..axis.len() {
                let x = axis.values[k];
                let step = 1e-9 * (last - first);
                for probe in [x - step, x, x + step] {
                    if axis.contains(probe) {
                        assert_eq!(axis.interval(probe), Some(searched(axis, probe)), "{} at {probe}", axis.name);
                    }
                }
            }
            for t in 0..=1000 {
                let probe = first + (last - first) * t as f64 / 1000.0;
                assert_eq!(axis.interval(probe), Some(searched(axis, probe)), "{} at {probe}", axis.name);
            }
            assert_eq!(axis.interval(first - 0.01 * (last - first)), None);
            assert_eq!(axis.interval(last + 0.01 * (last - first)), None);
        }
    }

    #[test]
    fn interval_near_equals_the_interval_from_every_hint() {
        let even = Axis::uniform("vgs", -0.5, 0.02, 51);
        let uneven = Axis::new("t", vec![1e-6, 5e-6, 1.5e-5, 4e-5, 1e-4, 2e-4, 3.5e-4, 5e-4, 7e-4, 1e-3]).unwrap();
        for axis in [&even, &uneven] {
            let (first, last) = (axis.first(), axis.last());
            let n = axis.len();
            let mut probes: Vec<f64> = (0..=200).map(|t| first + (last - first) * t as f64 / 200.0).collect();
            for x in &axis.values {
                probes.extend([x - 1e-9 * (last - first), *x, x + 1e-9 * (last - first)]);
            }
            probes.extend([first - 1e-3 * (last - first), last + 1e-3 * (last - first), f64::NAN]);
            for x in probes {
                for start in [0, 1, n / 2, n - 2, n - 1, n + 3] {
                    let mut hint = start;
                    let found = axis.interval_near(x, &mut hint);
                    assert_eq!(found, axis.interval(x), "{} at {x} from hint {start}", axis.name);
                    if let Some(k) = found {
                        assert_eq!(hint, k, "the hint follows the interval");
                        assert_eq!(axis.weights_near(x, &mut hint, |node| axis.slope_stencil(node)), axis.weights(x));
                    }
                }
            }
        }
    }

    #[test]
    fn weights_with_cached_stencils_equal_the_weights() {
        let axis = Axis::new("t", vec![1e-6, 5e-6, 1.5e-5, 4e-5, 1e-4, 2e-4, 3.5e-4]).unwrap();
        let stencils = axis.stencils();
        for x in [1e-6, 3.3e-6, 4.1e-5, 3.49e-4, 3.5e-4] {
            assert_eq!(axis.weights_with(x, |node| stencils[node]), axis.weights(x), "{x}");
        }
    }

    fn interpolate(axis: &Axis, f: impl Fn(f64) -> f64, x: f64) -> (f64, f64) {
        let w = axis.weights(x).unwrap();
        let mut value = 0.0;
        let mut slope = 0.0;
        for i in 0..4 {
            let y = f(axis.values[w.start + i]);
            value += w.value[i] * y;
            slope += w.slope[i] * y;
        }
        (value, slope)
    }

    #[test]
    fn quadratic_is_exact_on_uneven_spacing() {
        let axis = Axis::new("v", vec![-0.5, -0.3, -0.25, 0.0, 0.1, 0.45, 0.5]).unwrap();
        let f = |x: f64| 3.0 * x * x - 2.0 * x + 0.7;
        for x in [-0.5, -0.41, -0.27, -0.01, 0.05, 0.33, 0.47, 0.5] {
            let (value, slope) = interpolate(&axis, f, x);
            assert!((value - f(x)).abs() < 1e-12, "value at {x}: {value} against {}", f(x));
            assert!((slope - (6.0 * x - 2.0)).abs() < 1e-10, "slope at {x}: {slope}");
        }
    }

    #[test]
    fn weights_sum_to_one_and_slopes_to_zero() {
        let axis = Axis::uniform("v", 0.0, 0.02, 26);
        for x in [0.0, 0.003, 0.25, 0.4999, 0.5] {
            let w = axis.weights(x).unwrap();
            assert!((w.value.iter().sum::<f64>() - 1.0).abs() < 1e-12);
            assert!(w.slope.iter().sum::<f64>().abs() < 1e-9);
        }
    }

    #[test]
    fn cubic_error_shrinks_by_eight_when_the_step_halves() {
        let f = |x: f64| (3.0 * x).exp();
        let coarse = Axis::uniform("v", 0.0, 0.1, 11);
        let fine = Axis::uniform("v", 0.0, 0.05, 21);
        let worst = |axis: &Axis| {
            (0..400).map(|k| 0.3 + 0.001 * k as f64).map(|x| (interpolate(axis, f, x).0 - f(x)).abs()).fold(0.0, f64::max)
        };
        let (e1, e2) = (worst(&coarse), worst(&fine));
        assert!(e1 / e2 > 6.0 && e1 / e2 < 10.0, "ratio {}", e1 / e2);
    }

    #[test]
    fn continuous_across_a_node() {
        let axis = Axis::uniform("v", 0.0, 0.1, 8);
        let f = |x: f64| (5.0 * x).sin();
        let below = interpolate(&axis, f, 0.3 - 1e-12);
        let above = interpolate(&axis, f, 0.3 + 1e-12);
        assert!((below.0 - above.0).abs() < 1e-9);
        assert!((below.1 - above.1).abs() < 1e-7, "slopes {} and {}", below.1, above.1);
    }

    #[test]
    fn outside_the_axis_has_no_weights() {
        let axis = Axis::uniform("v", -0.5, 0.02, 51);
        assert!(axis.weights(0.5).is_some());
        assert!(axis.weights(-0.5).is_some());
        assert!(axis.weights(0.5 + 1e-6).is_none());
        assert!(axis.weights(-0.5 - 1e-6).is_none());
        assert!(axis.weights(f64::NAN).is_none());
    }

    #[test]
    fn halving_adds_midpoints_inside_the_span_only() {
        let axis = Axis::uniform("v", 0.0, 0.05, 5).halved(0.0, 0.1);
        assert_eq!(axis.values, vec![0.0, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2]);
        let twice = axis.halved(0.0, 0.05);
        assert_eq!(twice.values, vec![0.0, 0.0125, 0.025, 0.0375, 0.05, 0.075, 0.1, 0.15, 0.2]);
    }

    #[test]
    fn short_or_unordered_axis_fails() {
        assert!(Axis::new("v", vec![0.0, 0.1, 0.2]).is_err());
        assert!(Axis::new("v", vec![0.0, 0.1, 0.1, 0.2]).is_err());
        assert!(Axis::new("v", vec![0.0, 0.2, 0.1, 0.3]).is_err());
    }
}
