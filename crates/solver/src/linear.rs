// ---------------------------------------------------------------------------
// linear.rs : dense and sparse LU solves of the Newton system
// ---------------------------------------------------------------------------

use crate::Error;
use nalgebra::{DMatrix, DVector};
use std::collections::BTreeMap;

/// Systems above this many unknowns are solved by the sparse LU.
pub const DENSE_LIMIT: usize = 40;

/// A square system assembled entry by entry; repeated entries add.
#[derive(Debug, Clone)]
pub struct System {
    pub size:    usize,
    pub sparse:  bool,
    dense:       DMatrix<f64>,
    entries:     BTreeMap<(usize, usize), f64>,
}

impl System {
    /// An empty system, dense up to DENSE_LIMIT unknowns unless `sparse` forces the sparse LU.
    pub fn new(size: usize, sparse: bool) -> System {
        let sparse = sparse || size > DENSE_LIMIT;
        let dense = if sparse { DMatrix::zeros(0, 0) } else { DMatrix::zeros(size, size) };
        System { size, sparse, dense, entries: BTreeMap::new() }
    }

    pub fn clear(&mut self) {
        if self.sparse {
            self.entries.clear();
        } else {
            self.dense.fill(0.0);
        }
    }

    pub fn add(&mut self, row: usize, column: usize, value: f64) {
        if self.sparse {
            *self.entries.entry((row, column)).or_insert(0.0) += value;
        } else {
            self.dense[(row, column)] += value;
        }
    }

    /// Solution of the system with right-hand side `rhs`; a singular matrix is an error.
    pub fn solve(&self, rhs: &[f64]) -> Result<Vec<f64>, Error> {
        let _timer = devtab::profile::span(devtab::profile::Part::Solve);
        if !self.sparse {
            let lu = self.dense.clone().lu();
            return lu
                .solve(&DVector::from_column_slice(rhs))
                .map(|x| x.iter().copied().collect())
                .ok_or_else(|| Error::Singular("the dense Newton matrix is singular".into()));
        }
        let mut triplets = rsparse::data::Trpl::new();
        for (&(r, c), &v) in &self.entries {
            triplets.append(r, c, v);
        }
        triplets.m = self.size;
        triplets.n = self.size;
        let matrix = triplets.to_sprs();

        // fill-reducing order of A + A', and partial pivoting (tolerance 1)
        let mut out = rhs.to_vec();
        rsparse::lusol(&matrix, &mut out, 1, 1.0).map_err(|e| Error::Singular(format!("sparse LU: {e}")))?;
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
