// ---------------------------------------------------------------------------
// linear.rs : dense and sparse LU solves of the Newton system
// ---------------------------------------------------------------------------

use crate::Error;
use nalgebra::{DMatrix, DVector};
use rsparse::data::{Sprs, Symb};

/// Systems above this many unknowns are solved by the sparse LU.
pub const DENSE_LIMIT: usize = 40;

/// Marks a (row, column) of the sparse system that holds no entry yet.
const NO_SLOT: usize = usize::MAX;

/// A square system assembled entry by entry; repeated entries add.
#[derive(Debug, Clone)]
pub struct System {
    pub size:    usize,
    pub sparse:  bool,
    dense:       DMatrix<f64>,
    /// sparse entries: the slot of each (row, column), and each slot's position and value
    slots:       Vec<usize>,
    positions:   Vec<(usize, usize)>,
    values:      Vec<f64>,
    structure:   Option<Structure>,
}

/// The sparse pattern in compressed columns, each of its entries' slot, and the fill-reducing
/// analysis of that pattern, kept until an entry is added at a new position.
#[derive(Debug, Clone)]
struct Structure {
    matrix:   Sprs<f64>,
    order:    Vec<usize>,
    symbolic: Symb,
}

impl System {
    /// An empty system, dense up to DENSE_LIMIT unknowns unless `sparse` forces the sparse LU.
    pub fn new(size: usize, sparse: bool) -> System {
        let sparse = sparse || size > DENSE_LIMIT;
        let dense = if sparse { DMatrix::zeros(0, 0) } else { DMatrix::zeros(size, size) };
        let slots = if sparse { vec![NO_SLOT; size * size] } else { Vec::new() };
        System { size, sparse, dense, slots, positions: Vec::new(), values: Vec::new(), structure: None }
    }

    /// Sets every entry to zero; the sparse pattern stays.
    pub fn clear(&mut self) {
        if self.sparse {
            self.values.fill(0.0);
        } else {
            self.dense.fill(0.0);
        }
    }

    pub fn add(&mut self, row: usize, column: usize, value: f64) {
        if !self.sparse {
            self.dense[(row, column)] += value;
            return;
        }
        let at = row * self.size + column;
        if self.slots[at] == NO_SLOT {
            self.slots[at] = self.values.len();
            self.positions.push((row, column));
            self.values.push(0.0);
            self.structure = None;
        }
        self.values[self.slots[at]] += value;
    }

    /// Solution of the system with right-hand side `rhs`; a singular matrix is an error.
    pub fn solve(&mut self, rhs: &[f64]) -> Result<Vec<f64>, Error> {
        let _timer = devtab::profile::span(devtab::profile::Part::Solve);
        if !self.sparse {
            let lu = self.dense.clone().lu();
            return lu
                .solve(&DVector::from_column_slice(rhs))
                .map(|x| x.iter().copied().collect())
                .ok_or_else(|| Error::Singular("the dense Newton matrix is singular".into()));
        }
        let size = self.size;
        let positions = &self.positions;
        let structure = self.structure.get_or_insert_with(|| {
            let mut order: Vec<usize> = (0..positions.len()).collect();
            order.sort_by_key(|&k| (positions[k].1, positions[k].0));
            let mut matrix = Sprs::zeros(size, size, order.len());
            for (k, &slot) in order.iter().enumerate() {
                let (row, column) = positions[slot];
                matrix.i[k] = row;
                matrix.p[column + 1] += 1;
            }
            for column in 0..size {
                matrix.p[column + 1] += matrix.p[column];
            }

            // fill-reducing order of A + A'
            let symbolic = rsparse::sqr(&matrix, 1, false);
            Structure { matrix, order, symbolic }
        });
        for (k, &slot) in structure.order.iter().enumerate() {
            structure.matrix.x[k] = self.values[slot];
        }

        // partial pivoting (tolerance 1), then x = Q U \ L \ P b; the factors' sizes are kept
        // with a column's room to spare, so that the next factorisation allocates them once
        let mut symbolic = structure.symbolic.clone();
        let factors = rsparse::lu(&structure.matrix, &mut symbolic, 1.0).map_err(|e| Error::Singular(format!("sparse LU: {e}")))?;
        structure.symbolic.lnz = symbolic.lnz + size;
        structure.symbolic.unz = symbolic.unz + size;
        let pivots = factors.pinv.as_ref().ok_or_else(|| Error::Singular("sparse LU without row pivots".into()))?;
        let mut x = vec![0.0; size];
        for k in 0..size {
            x[pivots[k] as usize] = rhs[k];
        }
        rsparse::lsolve(&factors.l, &mut x);
        rsparse::usolve(&factors.u, &mut x);
        let mut out = vec![0.0; size];
        match &symbolic.q {
            Some(q) => (0..size).for_each(|k| out[q[k] as usize] = x[k]),
            None => out.copy_from_slice(&x),
        }
        if out.iter().any(|v| !v.is_finite()) {
            return Err(Error::Singular("the sparse Newton matrix is singular".into()));
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ladder(size: usize, sparse: bool) -> Vec<f64> {
        let mut system = System::new(size, sparse);
        for k in 0..size {
            system.add(k, k, 2.0 + k as f64 * 0.01);
            if k > 0 {
                system.add(k, k - 1, -1.0);
                system.add(k - 1, k, -1.0);
            }
        }
        let rhs: Vec<f64> = (0..size).map(|k| (k as f64).sin()).collect();
        system.solve(&rhs).unwrap()
    }

    #[test]
    fn dense_and_sparse_agree() {
        let dense = ladder(30, false);
        let sparse = ladder(30, true);
        for (a, b) in dense.iter().zip(&sparse) {
            assert!((a - b).abs() < 1e-12, "{a} against {b}");
        }
        assert!(System::new(41, false).sparse);
        assert!(!System::new(40, false).sparse);
    }

    #[test]
    fn sparse_pattern_is_kept_across_values_and_grows_with_a_new_entry() {
        let mut system = System::new(45, true);
        let mut dense = System::new(45, false);
        let stamp = |system: &mut System, scale: f64, extra: bool| {
            system.clear();
            for k in 0..45 {
                system.add(k, k, scale * (3.0 + k as f64 * 0.01));
                if k > 0 {
                    system.add(k, k - 1, -1.0);
                    system.add(k - 1, k, -1.5);
                }
            }
            if extra {
                system.add(44, 0, 0.7);
            }
        };
        let rhs: Vec<f64> = (0..45).map(|k| (k as f64).cos()).collect();
        for (scale, extra) in [(1.0, false), (2.5, false), (1.7, true), (0.9, true)] {
            stamp(&mut system, scale, extra);
            stamp(&mut dense, scale, extra);
            let (a, b) = (system.solve(&rhs).unwrap(), dense.solve(&rhs).unwrap());
            for (x, y) in a.iter().zip(&b) {
                assert!((x - y).abs() < 1e-12, "scale {scale}, extra {extra}: {x} against {y}");
            }
        }
    }

    #[test]
    fn singular_system_fails() {
        for sparse in [false, true] {
            let mut system = System::new(2, sparse);
            system.add(0, 0, 1.0);
            system.add(0, 1, 1.0);
            system.add(1, 0, 2.0);
            system.add(1, 1, 2.0);
            assert!(system.solve(&[1.0, 1.0]).is_err(), "sparse {sparse}");
        }
    }
}
