// ---------------------------------------------------------------------------
// interpolation.rs : cubic lookup and terminal evaluation on synthetic tables
// ---------------------------------------------------------------------------

mod support;

use devtab::table::{DRAIN, QG, SOURCE};
use devtab::{Axis, Error, Slice, Table, Terminals};
use stats::Rng;
use support::{assert_close, Synthetic, NFET, PFET};

/// Relative agreement of a lookup with a function the cubic reproduces exactly.
const EXACT: f64 = 1e-9;

/// Point `t` of the way through interval `k` of `axis`.
fn inside(axis: &Axis, k: usize, t: f64) -> f64 {
    axis.values[k] + t * (axis.values[k + 1] - axis.values[k])
}

fn check_exact(table: &Table, device: &Synthetic, x: [f64; 4]) {
    let found = table.lookup(x[0], x[1], x[2], x[3]).unwrap();
    assert_close(&found, &device.exact(x), EXACT, &format!("{x:?}"));
}

// ---------------------------------------------------------------------------
// Lookup of exact functions
// ---------------------------------------------------------------------------

#[test]
fn lookup_on_every_node_is_exact() {
    let (table, device) = (support::synthetic(NFET), Synthetic::new());
    let [g, d, b, s] = support::axes();
    for &shift in &s.values {
        for &vbs in &b.values {
            for &vds in &d.values {
                for &vgs in &g.values {
                    check_exact(&table, &device, [vgs, vds, vbs, shift]);
                }
            }
        }
    }
}

#[test]
fn lookup_off_grid_in_each_pair_is_exact() {
    let (table, device) = (support::synthetic(NFET), Synthetic::new());
    let axes = support::axes();
    for i in 0..4 {
        for j in i + 1..4 {
            for ki in 0..axes[i].len() - 1 {
                for kj in 0..axes[j].len() - 1 {
                    let mut x = [0.0; 4];
                    for (m, axis) in axes.iter().enumerate() {
                        x[m] = axis.values[(ki + 2 * kj + m) % axis.len()];
                    }
                    x[i] = inside(&axes[i], ki, 0.37);
                    x[j] = inside(&axes[j], kj, 0.81);
                    check_exact(&table, &device, x);
                }
            }
        }
    }
}

#[test]
fn lookup_off_grid_in_all_four_axes_is_exact() {
    let (table, device) = (support::synthetic(NFET), Synthetic::new());
    let axes = support::axes();
    let mut rng = Rng::new(11);
    for _ in 0..500 {
        let x: [f64; 4] = std::array::from_fn(|i| {
            let k = (rng.uniform() * (axes[i].len() - 1) as f64) as usize;
            inside(&axes[i], k, 0.05 + 0.9 * rng.uniform())
        });
        check_exact(&table, &device, x);
    }
}

#[test]
fn lookup_in_the_last_interval_of_every_axis_is_exact() {
    let (table, device) = (support::synthetic(NFET), Synthetic::new());
    let axes = support::axes();
    let last = |i: usize, t: f64| inside(&axes[i], axes[i].len() - 2, t);
    for t in [0.02, 0.5, 0.97] {
        check_exact(&table, &device, [last(0, t), last(1, t), last(2, t), last(3, t)]);
        for i in 0..4 {
            let mut x = [inside(&axes[0], 1, 0.3), inside(&axes[1], 2, 0.6), inside(&axes[2], 0, 0.4), inside(&axes[3], 1, 0.7)];
            x[i] = last(i, t);
            check_exact(&table, &device, x);
        }
    }
}

// ---------------------------------------------------------------------------
// Order of the cubic on a smooth function
// ---------------------------------------------------------------------------

/// Gate charge exp(sin(...)), which no polynomial reproduces.
fn smooth(x: [f64; 4]) -> f64 {
    1e-15 * (2.0 * x[0] + 1.5 * x[1] - 1.2 * x[2] + 3.0 * x[3]).sin().exp()
}

fn worst_smooth_error(axes: [Axis; 4]) -> f64 {
    let device = Synthetic::new();
    let table = support::table_from(NFET, axes.clone(), |x| {
        let mut row = device.stored(x);
        row[QG] = smooth(x);
        row
    });
    let mut rng = Rng::new(5);
    let mut worst: f64 = 0.0;
    for _ in 0..4000 {
        let x: [f64; 4] = std::array::from_fn(|i| axes[i].first() + rng.uniform() * (axes[i].last() - axes[i].first()));
        let found = table.lookup(x[0], x[1], x[2], x[3]).unwrap().value[QG];
        worst = worst.max((found - smooth(x)).abs());
    }
    worst
}

#[test]
fn smooth_function_error_falls_by_eight_when_every_step_halves() {
    let coarse = [
        Axis::new("vgs", vec![-0.2, -0.05, 0.05, 0.2, 0.3, 0.45, 0.6, 0.8]).unwrap(),
        Axis::new("vds", vec![0.0, 0.1, 0.15, 0.3, 0.4, 0.5, 0.6]).unwrap(),
        Axis::new("vbs", vec![-0.5, -0.4, -0.2, -0.1, 0.0, 0.1, 0.2]).unwrap(),
        Axis::new("dvth", vec![-0.1, 0.0, 0.05, 0.1, 0.2, 0.3]).unwrap(),
    ];
    let fine = coarse.clone().map(|axis| axis.halved(axis.first(), axis.last()));

    let (e1, e2) = (worst_smooth_error(coarse), worst_smooth_error(fine));
    println!("largest error {e1:e} C coarse, {e2:e} C fine, ratio {}", e1 / e2);
    let peak = 1e-15 * std::f64::consts::E;
    assert!(e1 < 0.01 * peak, "coarse error {e1:e} C against a peak of {peak:e} C");
    assert!(e1 / e2 > 6.0 && e1 / e2 < 11.0, "ratio {}", e1 / e2);
}

// ---------------------------------------------------------------------------
// Drain and source exchange, pfet polarity
// ---------------------------------------------------------------------------

fn swap_terminal(i: usize) -> usize {
    match i {
        DRAIN => SOURCE,
        SOURCE => DRAIN,
        other => other,
    }
}

/// The same device result with drain and source entries exchanged.
fn exchanged(t: &Terminals) -> Terminals {
    let vector = |a: [f64; 4]| std::array::from_fn(|i| a[swap_terminal(i)]);
    let matrix = |m: [[f64; 4]; 4]| std::array::from_fn(|i| std::array::from_fn(|j| m[swap_terminal(i)][swap_terminal(j)]));
    Terminals {
        current:  vector(t.current),
        charge:   vector(t.charge),
        dcurrent: matrix(t.dcurrent),
        dcharge:  matrix(t.dcharge),
    }
}

#[test]
fn nfet_below_zero_vds_is_the_exchanged_device() {
    let nfet = support::synthetic(NFET);
    for v in [[0.1, 0.55, 0.43, -0.12], [-0.2, 0.3, 0.05, -0.3], [0.0, 0.7, 0.6, 0.05]] {
        let reversed = nfet.terminals(v, 0.03).unwrap();
        let forward = nfet.terminals([v[SOURCE], v[1], v[DRAIN], v[3]], 0.03).unwrap();
        assert_eq!(reversed, exchanged(&forward), "at {v:?}");
        assert!(reversed.current[DRAIN] < 0.0 && forward.current[DRAIN] > 0.0, "channel current at {v:?}");
    }
}

#[test]
fn pfet_is_the_negated_nfet_at_negated_voltages() {
    let (nfet, pfet) = (support::synthetic(NFET), support::synthetic(PFET));
    for v in [[-0.3, -0.6, -0.05, 0.1], [-0.05, -0.45, -0.4, -0.2], [0.1, -0.2, 0.1, 0.3]] {
        let p = pfet.terminals(v, -0.04).unwrap();
        let n = nfet.terminals(v.map(|x| -x), -0.04).unwrap();
        assert_eq!(p.current, n.current.map(|x| -x), "currents at {v:?}");
        assert_eq!(p.charge, n.charge.map(|x| -x), "charges at {v:?}");
        assert_eq!((p.dcurrent, p.dcharge), (n.dcurrent, n.dcharge), "Jacobians at {v:?}");
    }
}

// ---------------------------------------------------------------------------
// Conservation and Jacobians
// ---------------------------------------------------------------------------

/// Terminal voltages (drain, gate, source, bulk) inside the table, in both vds signs
/// and for both polarities.
const BIASES: [(&str, [f64; 4]); 4] = [
    (NFET, [0.37, 0.52, 0.04, -0.13]),
    (NFET, [0.06, 0.61, 0.33, 0.02]),
    (NFET, [0.21, 0.17, 0.09, -0.28]),
    (PFET, [-0.42, -0.55, -0.07, 0.11]),
];

fn largest(values: impl IntoIterator<Item = f64>) -> f64 {
    values.into_iter().fold(0.0, |m, x| m.max(x.abs()))
}

#[test]
fn terminal_currents_and_charges_sum_to_zero() {
    for (model, v) in BIASES {
        let t = support::synthetic(model).terminals(v, 0.0).unwrap();
        assert!(t.current.iter().sum::<f64>().abs() <= 1e-14 * largest(t.current), "currents {:?}", t.current);
        assert!(t.charge.iter().sum::<f64>().abs() <= 1e-14 * largest(t.charge), "charges {:?}", t.charge);
    }
}

#[test]
fn common_shift_of_all_voltages_changes_nothing() {
    for (model, v) in BIASES {
        let table = support::synthetic(model);
        let t = table.terminals(v, 0.0).unwrap();
        for row in t.dcurrent.iter().chain(&t.dcharge) {
            assert!(row.iter().sum::<f64>().abs() <= 1e-12 * largest(*row), "{model} at {v:?}: row {row:?}");
        }
        let shifted = table.terminals(v.map(|x| x + 0.0625), 0.0).unwrap();
        for k in 0..4 {
            assert!((shifted.current[k] - t.current[k]).abs() <= 1e-9 * largest(t.current), "{model} current {k}");
            assert!((shifted.charge[k] - t.charge[k]).abs() <= 1e-9 * largest(t.charge), "{model} charge {k}");
        }
    }
}

#[test]
fn jacobian_matches_central_differences() {
    const STEP: f64 = 1e-6;
    for (model, v) in BIASES {
        let table = support::synthetic(model);
        let t = table.terminals(v, 0.02).unwrap();
        for j in 0..4 {
            let moved = |dv: f64| {
                let mut u = v;
                u[j] += dv;
                table.terminals(u, 0.02).unwrap()
            };
            let (up, down) = (moved(STEP), moved(-STEP));
            for i in 0..4 {
                let current = (up.current[i] - down.current[i]) / (2.0 * STEP);
                let charge = (up.charge[i] - down.charge[i]) / (2.0 * STEP);
                let (current_scale, charge_scale) = (largest(t.dcurrent[i]), largest(t.dcharge[i]));
                assert!(
                    (current - t.dcurrent[i][j]).abs() <= 1e-6 * t.dcurrent[i][j].abs() + 1e-8 * current_scale + 1e-18,
                    "{model} at {v:?}: dI{i}/dV{j} {:e}, central difference {current:e}",
                    t.dcurrent[i][j]
                );
                assert!(
                    (charge - t.dcharge[i][j]).abs() <= 1e-6 * t.dcharge[i][j].abs() + 1e-8 * charge_scale + 1e-27,
                    "{model} at {v:?}: dQ{i}/dV{j} {:e}, central difference {charge:e}",
                    t.dcharge[i][j]
                );
            }
        }
    }
}

// ---------------------------------------------------------------------------
// Table edges
// ---------------------------------------------------------------------------

#[test]
fn lookup_just_outside_each_axis_fails_and_counts() {
    let table = support::synthetic(NFET);
    let axes = support::axes();
    let centre = [inside(&axes[0], 2, 0.5), inside(&axes[1], 1, 0.5), inside(&axes[2], 2, 0.5), inside(&axes[3], 1, 0.5)];
    let mut count = 0;
    for i in 0..4 {
        for beyond in [axes[i].first() - 1e-6, axes[i].last() + 1e-6] {
            let mut x = centre;
            x[i] = beyond;
            let result = table.lookup(x[0], x[1], x[2], x[3]);
            assert!(matches!(result, Err(Error::Outside(_))), "{} at {beyond}: {result:?}", axes[i].name);
            count += 1;
            assert_eq!(table.outside_count(), count);
        }
    }

    let first = axes.each_ref().map(Axis::first);
    let last = axes.each_ref().map(Axis::last);
    for x in [first, last] {
        assert!(table.lookup(x[0], x[1], x[2], x[3]).is_ok(), "on the node {x:?}");
    }
    assert_eq!(table.outside_count(), count);
}

// ---------------------------------------------------------------------------
// Slice at one threshold shift
// ---------------------------------------------------------------------------

/// Relative agreement of a slice with the full four-axis lookup: rounding only.
const SAME: f64 = 1e-12;

fn check_slice(table: &Table, x: [f64; 4]) {
    let mut slice = Slice::new(table, x[3]);
    let found = slice.lookup(x[0], x[1], x[2]).unwrap();
    let wanted = table.lookup(x[0], x[1], x[2], x[3]).unwrap();
    assert_close(&found, &wanted, SAME, &format!("slice at {x:?}"));
}

#[test]
fn slice_equals_the_full_lookup_off_the_grid_in_all_four_axes() {
    // the synthetic table's corners all differ, so a node taken from the wrong plane shows
    let table = support::synthetic(NFET);
    let axes = support::axes();
    let mut rng = Rng::new(23);
    for _ in 0..300 {
        let x: [f64; 4] = std::array::from_fn(|i| {
            let k = (rng.uniform() * (axes[i].len() - 1) as f64) as usize;
            inside(&axes[i], k, 0.05 + 0.9 * rng.uniform())
        });
        check_slice(&table, x);
    }
}

#[test]
fn slice_equals_the_full_lookup_in_the_last_interval_of_each_axis() {
    let table = support::synthetic(PFET);
    let axes = support::axes();
    for i in 0..4 {
        for t in [0.13, 0.71, 1.0] {
            let mut x: [f64; 4] = std::array::from_fn(|m| inside(&axes[m], 1, 0.42));
            x[i] = inside(&axes[i], axes[i].len() - 2, t);
            check_slice(&table, x);
        }
    }
    let last: [f64; 4] = std::array::from_fn(|m| inside(&axes[m], axes[m].len() - 2, 0.77));
    check_slice(&table, last);
}

#[test]
fn a_slice_reuses_its_nodes_and_a_new_shift_collapses_them_again() {
    let table = support::synthetic(NFET);
    let axes = support::axes();
    let shift = inside(&axes[3], 1, 0.3);
    let x = [inside(&axes[0], 2, 0.4), inside(&axes[1], 1, 0.6), inside(&axes[2], 2, 0.5)];
    let nearby = [x[0] + 0.2 * (axes[0].values[3] - axes[0].values[2]), x[1], x[2]];

    // the second lookup shares most nodes with the first and still equals the full lookup
    let mut slice = Slice::new(&table, shift);
    slice.lookup(x[0], x[1], x[2]).unwrap();
    let collapsed = slice.filled();
    assert_eq!(collapsed, 64);
    let again = slice.lookup(nearby[0], nearby[1], nearby[2]).unwrap();
    assert!(slice.filled() < 2 * collapsed, "{} nodes after two lookups", slice.filled());
    assert_close(&again, &table.lookup(nearby[0], nearby[1], nearby[2], shift).unwrap(), SAME, "reused nodes");
    drop(slice);

    // a slice at another shift takes the same store on this thread and must not read the
    // nodes of the first, shifted just past its interval
    let other = inside(&axes[3], 2, 0.3);
    let mut next = Slice::new(&table, other);
    assert_eq!(next.filled(), 0, "a passed store holds no node of the earlier shift");
    let found = next.lookup(x[0], x[1], x[2]).unwrap();
    assert_close(&found, &table.lookup(x[0], x[1], x[2], other).unwrap(), SAME, "new shift");
    assert!(found.value != table.lookup(x[0], x[1], x[2], shift).unwrap().value);
}

#[test]
fn slice_terminals_equal_the_tables_and_outside_points_fail_and_count() {
    let table = support::synthetic(PFET);
    let axes = support::axes();
    let shift = inside(&axes[3], 1, 0.55);
    let mut slice = Slice::new(&table, shift);
    for v in [[-0.12, -0.2, -0.01, 0.0], [-0.02, -0.25, -0.15, 0.0]] {
        let (found, wanted) = (slice.terminals(v).unwrap(), table.terminals(v, shift).unwrap());
        let pairs = [
            (found.current.to_vec(), wanted.current.to_vec()),
            (found.charge.to_vec(), wanted.charge.to_vec()),
            (found.dcurrent.concat(), wanted.dcurrent.concat()),
            (found.dcharge.concat(), wanted.dcharge.concat()),
        ];
        for (a, b) in pairs {
            let scale = largest(b.iter().map(|x| x.abs()));
            for (x, y) in a.iter().zip(&b) {
                assert!((x - y).abs() <= SAME * scale, "{v:?}: {x:e} against {y:e}");
            }
        }
    }

    let before = table.outside_count();
    let centre = [inside(&axes[0], 2, 0.5), inside(&axes[1], 1, 0.5), inside(&axes[2], 2, 0.5)];
    let beyond = axes[0].last() + 1e-6;
    assert!(matches!(slice.lookup(beyond, centre[1], centre[2]), Err(Error::Outside(_))));
    let mut outside = Slice::new(&table, axes[3].last() + 1e-6);
    assert!(matches!(outside.lookup(centre[0], centre[1], centre[2]), Err(Error::Outside(_))));
    assert_eq!(table.outside_count(), before + 2);
}

#[test]
fn a_lookup_just_past_its_block_refills_and_equals_the_full_lookup() {
    let table = support::synthetic(NFET);
    let axes = support::axes();
    let shift = inside(&axes[3], 1, 0.6);
    let x = [inside(&axes[0], 2, 0.5), inside(&axes[1], 1, 0.5), inside(&axes[2], 2, 0.5)];
    let mut slice = Slice::new(&table, shift);
    let first = slice.lookup(x[0], x[1], x[2]).unwrap();

    // just past the interval's upper node in each axis the block moves on by one node
    for i in 0..3 {
        let k = if i == 1 { 1 } else { 2 };
        let mut past = x;
        past[i] = axes[i].values[k + 1] + 1e-9;
        let found = slice.lookup(past[0], past[1], past[2]).unwrap();
        assert_close(&found, &table.lookup(past[0], past[1], past[2], shift).unwrap(), SAME, &format!("past axis {i}"));
        let fresh = Slice::new(&table, shift).lookup(past[0], past[1], past[2]).unwrap();
        assert_eq!(found, fresh, "a refilled block against a fresh slice, axis {i}");

        // back in the first block, the same bits as the first lookup
        assert_eq!(slice.lookup(x[0], x[1], x[2]).unwrap(), first, "back from axis {i}");
    }

    // just below the node the block stays, and the lookup still equals the full one
    let mut below = x;
    below[0] = axes[0].values[3] - 1e-9;
    let found = slice.lookup(below[0], below[1], below[2]).unwrap();
    assert_close(&found, &table.lookup(below[0], below[1], below[2], shift).unwrap(), SAME, "just below the node");
}

#[test]
fn slice_terminals_along_a_sweep_equal_the_tables_as_curve_intervals_change() {
    // the drain sweeps through zero, so the junction changes piece and the overlaps change
    // interval from one call to the next
    let table = support::synthetic(NFET);
    let axes = support::axes();
    let shift = inside(&axes[3], 2, 0.35);
    let mut slice = Slice::new(&table, shift);
    for k in 0..=40 {
        let vd = -0.2 + 0.4 * k as f64 / 40.0;
        let v = [vd, 0.17 - 0.1 * vd, 0.02, -0.05];
        let (found, wanted) = (slice.terminals(v).unwrap(), table.terminals(v, shift).unwrap());
        let scale = largest(wanted.current.iter().chain(&wanted.dcurrent.concat()).map(|x| x.abs()));
        let charge_scale = largest(wanted.charge.iter().chain(&wanted.dcharge.concat()).map(|x| x.abs()));
        for (a, b) in found.current.iter().chain(&found.dcurrent.concat()).zip(wanted.current.iter().chain(&wanted.dcurrent.concat())) {
            assert!((a - b).abs() <= SAME * scale, "vd {vd}: current {a:e} against {b:e}");
        }
        for (a, b) in found.charge.iter().chain(&found.dcharge.concat()).zip(wanted.charge.iter().chain(&wanted.dcharge.concat())) {
            assert!((a - b).abs() <= SAME * charge_scale, "vd {vd}: charge {a:e} against {b:e}");
        }
    }
}
