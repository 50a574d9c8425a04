// ---------------------------------------------------------------------------
// table.rs : two-axis tables and bilinear interpolation
// ---------------------------------------------------------------------------

/// Index of the interval of `axis` that holds `x` (the last one at and past the end).
pub fn interval(axis: &[f64], x: f64) -> Result<usize, String> {
    if axis.len() < 2 {
        return Err("an axis needs two values".to_string());
    }
    if !(x >= axis[0] && x <= axis[axis.len() - 1]) {
        return Err(format!("{x:e} lies outside the axis {:e} to {:e}", axis[0], axis[axis.len() - 1]));
    }
    Ok(axis.windows(2).position(|w| x <= w[1]).unwrap_or(axis.len() - 2))
}

/// Bilinear interpolation in values[i][j] over axes x (i) and y (j), as STA tools do.
pub fn bilinear(x_axis: &[f64], y_axis: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64, String> {
    if values.len() != x_axis.len() || values.iter().any(|row| row.len() != y_axis.len()) {
        return Err("table shape differs from its axes".to_string());
    }
    let i = interval(x_axis, x)?;
    let j = interval(y_axis, y)?;
    let u = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i]);
    let v = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j]);
    let value = (1.0 - u) * (1.0 - v) * values[i][j]
        + u * (1.0 - v) * values[i + 1][j]
        + (1.0 - u) * v * values[i][j + 1]
        + u * v * values[i + 1][j + 1];
    if !value.is_finite() {
        return Err("interpolation gave a value that is not finite".to_string());
    }
    Ok(value)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // f(x, y) = 2 + 3x - 5y + 7xy is bilinear, so interpolation must be exact;
    // its four corners on every cell differ.
    fn exact(x: f64, y: f64) -> f64 {
        2.0 + 3.0 * x - 5.0 * y + 7.0 * x * y
    }

    fn table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let xs = vec![1.0, 2.0, 4.0, 8.0];
        let ys = vec![0.5, 1.5, 6.0];
        let values = xs.iter().map(|&x| ys.iter().map(|&y| exact(x, y)).collect()).collect();
        (xs, ys, values)
    }

    #[test]
    fn off_grid_in_both_axes() {
        let (xs, ys, values) = table();
        for (x, y) in [(1.3, 0.9), (3.1, 1.7), (2.0, 4.0), (1.5, 0.5)] {
            let got = bilinear(&xs, &ys, &values, x, y).unwrap();
            assert!((got - exact(x, y)).abs() < 1e-12, "({x}, {y}): {got}");
        }
    }

    #[test]
    fn last_interval_and_last_corner() {
        let (xs, ys, values) = table();
        let got = bilinear(&xs, &ys, &values, 7.2, 5.1).unwrap();
        assert!((got - exact(7.2, 5.1)).abs() < 1e-12);
        assert_eq!(bilinear(&xs, &ys, &values, 8.0, 6.0).unwrap(), exact(8.0, 6.0));
    }

    #[test]
    fn curved_function_at_cell_centre() {
        // x*x is not bilinear: at the centre of [1, 2] the error is (2 - 1)^2 / 4.
        let xs = vec![1.0, 2.0];
        let ys = vec![0.0, 1.0];
        let values = vec![vec![1.0, 1.0], vec![4.0, 4.0]];
        assert!((bilinear(&xs, &ys, &values, 1.5, 0.5).unwrap() - (2.25 + 0.25)).abs() < 1e-12);
    }

    #[test]
    fn outside_or_misshapen_tables_fail() {
        let (xs, ys, values) = table();
        assert!(bilinear(&xs, &ys, &values, 0.99, 1.0).is_err());
        assert!(bilinear(&xs, &ys, &values, 2.0, 6.01).is_err());
        assert!(bilinear(&xs, &ys, &values[..3], 2.0, 1.0).is_err());
        assert!(bilinear(&xs, &ys, &values, f64::NAN, 1.0).is_err());
    }
}
