// ---------------------------------------------------------------------------
// support/mod.rs : synthetic device tables from exact functions
// ---------------------------------------------------------------------------

#![allow(dead_code)]

use devtab::table::{Curve, JUNCTION_WIDTH, OVERLAP_WIDTH, WIDTH};
use devtab::{Axis, DeviceSize, Point, Range, Table, TableSpec};

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
pub const KEY:  &str = "synthetic-0001";

// ---------------------------------------------------------------------------
// Request and axes
// ---------------------------------------------------------------------------

pub fn spec(model: &str) -> TableSpec {
    TableSpec {
        device:  DeviceSize { model: model.to_string(), w: 0.65e-6, l: 0.15e-6 },
        temp:    25.0,
        section: "tt".to_string(),
        range:   Range::Low,
    }
}

/// Uneven axes (vgs, vds, vbs, shift) on a 10 mV raster, so that every vbs - vds of the
/// grid is a node of the junction axes.
pub fn axes() -> [Axis; 4] {
    [
        Axis::new("vgs", vec![-0.2, 0.0, 0.15, 0.4, 0.5, 0.8]).unwrap(),
        Axis::new("vds", vec![0.0, 0.05, 0.2, 0.3, 0.6]).unwrap(),
        Axis::new("vbs", vec![-0.5, -0.3, -0.25, 0.0, 0.1, 0.2]).unwrap(),
        Axis::new("dvth", vec![-0.1, -0.05, 0.05, 0.2]).unwrap(),
    ]
}

pub fn junction_axes() -> [Axis; 2] {
    [Axis::uniform("vj_reverse", -1.2, 0.005, 241), Axis::uniform("vj_forward", 0.0, 0.005, 61)]
}

/// Gate-drain and gate-source voltages of the grid, with room for the exchange.
pub fn overlap_axis() -> Axis {
    Axis::uniform("vov", -1.0, 0.005, 401)
}

// ---------------------------------------------------------------------------
// Exact functions
// ---------------------------------------------------------------------------

/// Per-axis quadratic c0 + c1 x + c2 x^2.
type Quadratic = [f64; 3];

const ONE: Quadratic = [1.0, 0.0, 0.0];

/// scale * (offset + sum of products of per-axis quadratics); the cubic lookup must
/// reproduce it exactly.
pub struct Separable {
    pub scale:  f64,
    pub offset: f64,
    pub terms:  Vec<[Quadratic; 4]>,
}

impl Separable {
    pub fn value(&self, x: [f64; 4]) -> f64 {
        let sum: f64 = self.terms.iter().map(|term| (0..4).map(|i| quadratic(term[i], x[i])).product::<f64>()).sum();
        self.scale * (self.offset + sum)
    }

    /// Derivatives by vgs, vds and vbs.
    pub fn grad(&self, x: [f64; 4]) -> [f64; 3] {
        let mut grad = [0.0; 3];
        for term in &self.terms {
            for (axis, g) in grad.iter_mut().enumerate() {
                let mut product = slope(term[axis], x[axis]);
                for i in (0..4).filter(|i| *i != axis) {
                    product *= quadratic(term[i], x[i]);
                }
                *g += self.scale * product;
            }
        }
        grad
    }
}

fn quadratic(c: Quadratic, x: f64) -> f64 {
    c[0] + (c[1] + c[2] * x) * x
}

fn slope(c: Quadratic, x: f64) -> f64 {
    c[1] + 2.0 * c[2] * x
}

/// Sum of one quadratic per axis plus one product of quadratics over all four.
fn separable(scale: f64, offset: f64, sum: [Quadratic; 4], product: [Quadratic; 4]) -> Separable {
    let mut terms: Vec<[Quadratic; 4]> = (0..4)
        .map(|axis| {
            let mut term = [ONE; 4];
            term[axis] = sum[axis];
            term
        })
        .collect();
    terms.push(product);
    Separable { scale, offset, terms }
}

// ---------------------------------------------------------------------------
// Made-up junction diode
// ---------------------------------------------------------------------------

pub const SATURATION: f64 = 2e-12;
pub const IDEALITY:   f64 = 1.3;
pub const LEAKAGE:    f64 = 1e-12;
pub const ZERO_CAP:   f64 = 0.8e-15;
pub const BUILT_IN:   f64 = 0.8;

/// Junction current and terminal-side charge at the junction's own voltage.
pub fn diode(v: f64, thermal: f64) -> (f64, f64) {
    let current = SATURATION * ((v / (IDEALITY * thermal)).exp() - 1.0) + LEAKAGE * v;
    let charge = -2.0 * ZERO_CAP * BUILT_IN * (1.0 - (1.0 - v / BUILT_IN).sqrt());
    (current, charge)
}

pub const OVERLAP_CAP:    f64 = 0.16e-15;
pub const OVERLAP_CUBIC:  f64 = 0.02e-15;

/// Gate-side overlap charge at gate over drain or source voltage.
pub fn overlap_charge(v: f64) -> f64 {
    OVERLAP_CAP * v + OVERLAP_CUBIC * v * v * v
}

pub fn overlap_curve() -> Curve {
    let axis = overlap_axis();
    let mut values = Vec::with_capacity(axis.len() * OVERLAP_WIDTH);
    for &v in &axis.values {
        values.extend([overlap_charge(v), overlap_charge(v)]);
    }
    Curve { axis, values }
}

pub fn junction_pieces(thermal: f64) -> [Curve; 2] {
    junction_axes().map(|axis| {
        let mut values = Vec::with_capacity(axis.len() * JUNCTION_WIDTH);
        for &v in &axis.values {
            let (current, charge) = diode(v, thermal);
            values.extend([current, current, charge, charge]);
        }
        Curve { axis, values }
    })
}

// ---------------------------------------------------------------------------
// Synthetic device
// ---------------------------------------------------------------------------

/// Exact column functions of the synthetic device.
pub struct Synthetic {
    pub ln_idn:  Separable,
    pub isub:    Separable,
    pub charge:  [Separable; 3],
    pub thermal: f64,
}

impl Synthetic {
    pub fn new() -> Synthetic {
        let ln_idn = separable(
            1.0,
            -14.0,
            [[0.0, 8.0, -3.0], [0.0, 1.5, -0.8], [0.0, 0.9, 0.4], [0.0, -6.0, 2.0]],
            [[0.7, 0.3, -0.5], [1.0, -0.6, 0.2], [1.1, 0.2, -0.3], [0.9, 0.5, 0.7]],
        );
        let isub = separable(
            1e-9,
            2.0,
            [[0.0, 0.4, 1.1], [0.0, 2.5, 0.6], [0.0, -0.3, 0.2], [0.0, -0.7, 0.1]],
            [[0.5, 0.2, 0.9], [0.3, 1.2, -0.4], [1.0, 0.1, 0.6], [1.2, -0.4, 0.3]],
        );
        let qg = separable(
            1e-15,
            0.4,
            [[0.0, 1.3, 0.5], [0.0, -0.2, 0.15], [0.0, 0.35, -0.1], [0.0, -0.6, 0.25]],
            [[0.2, 0.6, -0.3], [0.8, -0.3, 0.5], [1.0, 0.25, 0.2], [0.6, 0.1, -0.4]],
        );
        let qd = separable(
            1e-15,
            -0.1,
            [[0.0, -0.45, -0.2], [0.0, 0.3, -0.25], [0.0, -0.05, 0.3], [0.0, 0.2, 0.1]],
            [[0.1, -0.2, 0.35], [0.5, 0.4, 0.1], [0.9, -0.15, 0.05], [1.1, 0.3, 0.2]],
        );
        let qs = separable(
            1e-15,
            -0.25,
            [[0.0, -0.6, -0.15], [0.0, -0.1, 0.2], [0.0, -0.2, -0.35], [0.0, 0.4, -0.3]],
            [[0.3, -0.1, 0.2], [0.7, -0.5, 0.3], [0.8, 0.45, -0.1], [1.0, -0.2, 0.6]],
        );
        Synthetic { ln_idn, isub, charge: [qg, qd, qs], thermal: spec(NFET).thermal_voltage() }
    }

    /// Stored columns at one point (vgs, vds, vbs, shift), in file order.
    pub fn stored(&self, x: [f64; 4]) -> [f64; WIDTH] {
        let [qg, qd, qs] = self.charge.each_ref().map(|q| q.value(x));
        let ibd = diode(x[2] - x[1], self.thermal).0;
        let ibs = diode(x[2], self.thermal).0;
        [self.ln_idn.value(x).exp(), self.isub.value(x), ibd, ibs, qg, qd, qs]
    }

    /// What a lookup must return: id with its vds factor, junction voltages, the rest as stored.
    pub fn exact(&self, x: [f64; 4]) -> Point {
        let idn = self.ln_idn.value(x).exp();
        let decay = (-x[1] / self.thermal).exp();
        let id = idn * (1.0 - decay);
        let dln = self.ln_idn.grad(x);
        let [qg, qd, qs] = self.charge.each_ref().map(|q| q.value(x));
        let [gg, gd, gs] = self.charge.each_ref().map(|q| q.grad(x));
        Point {
            value: [id, self.isub.value(x), x[2] - x[1], x[2], qg, qd, qs],
            grad:  [
                [id * dln[0], id * dln[1] + idn * decay / self.thermal, id * dln[2]],
                self.isub.grad(x),
                [0.0, -1.0, 1.0],
                [0.0, 0.0, 1.0],
                gg,
                gd,
                gs,
            ],
        }
    }
}

impl Default for Synthetic {
    fn default() -> Self {
        Synthetic::new()
    }
}

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

/// Table of `model` on `axes` with the stored columns that `columns` gives at each point.
pub fn table_from(model: &str, axes: [Axis; 4], columns: impl Fn([f64; 4]) -> [f64; WIDTH]) -> Table {
    let spec = spec(model);
    let thermal = spec.thermal_voltage();
    let mut data = Vec::with_capacity(axes.iter().map(Axis::len).product::<usize>() * WIDTH);
    for &shift in &axes[3].values {
        for &vbs in &axes[2].values {
            for &vds in &axes[1].values {
                for &vgs in &axes[0].values {
                    data.extend(columns([vgs, vds, vbs, shift]));
                }
            }
        }
    }
    Table::new(spec, KEY.to_string(), thermal, axes, data, junction_pieces(thermal), overlap_curve()).unwrap()
}

/// The synthetic device on the uneven axes.
pub fn synthetic(model: &str) -> Table {
    let device = Synthetic::new();
    table_from(model, axes(), |x| device.stored(x))
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

/// Smallest magnitude each column is compared against: A, A, V, V, C, C, C.
pub const FLOOR: [f64; WIDTH] = [1e-20, 1e-12, 1.0, 1.0, 1e-18, 1e-18, 1e-18];

/// Largest difference of two points in each column, relative to the column's larger
/// magnitude, with gradients measured against value per volt.
pub fn difference(found: &Point, wanted: &Point) -> [f64; WIDTH] {
    let mut out = [0.0; WIDTH];
    for q in 0..WIDTH {
        let scale = wanted.grad[q].iter().fold(wanted.value[q].abs(), |m, g| m.max(g.abs())).max(FLOOR[q]);
        let mut worst = (found.value[q] - wanted.value[q]).abs();
        for k in 0..3 {
            worst = worst.max((found.grad[q][k] - wanted.grad[q][k]).abs());
        }
        out[q] = worst / scale;
    }
    out
}

/// Asserts two points agree to `tolerance` in every column.
pub fn assert_close(found: &Point, wanted: &Point, tolerance: f64, at: &str) {
    let difference = difference(found, wanted);
    for (q, d) in difference.iter().enumerate() {
        assert!(
            *d <= tolerance,
            "column {q} at {at}: relative difference {d:e}\n  found  {:e} {:?}\n  wanted {:e} {:?}",
            found.value[q],
            found.grad[q],
            wanted.value[q],
            wanted.grad[q]
        );
    }
}
