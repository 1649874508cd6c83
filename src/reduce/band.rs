// Banded Cholesky factor of a conductance matrix

use anyhow::{Result, bail};
use nalgebra::{DMatrix, DVector};

/// P G P^T = L L^T for a symmetric positive definite G, with the nodes reordered so that the
/// nonzeros lie within `band` of the diagonal. A ladder has a band of one, so a factor and a solve
/// cost a few operations a node where a dense LU costs n^3.
#[derive(Debug, Clone)]
pub struct Banded {
    size: usize,
    band: usize,
    /// row i holds L[i][i - band ..= i], zero-padded where j < 0
    rows: Vec<f64>,
    /// node of each row, in Cuthill-McKee order
    order: Vec<usize>,
}

// Cuthill-McKee order of the nodes: breadth first from a least-connected node of each part, so
// that a ladder read with its ports first still gets a band of one.
fn cuthill_mckee(g: &DMatrix<f64>) -> Vec<usize> {
    let size = g.nrows();
    let neighbours: Vec<Vec<usize>> =
        (0..size).map(|i| (0..size).filter(|&j| j != i && (g[(i, j)] != 0.0 || g[(j, i)] != 0.0)).collect()).collect();
    let mut placed = vec![false; size];
    let mut order = Vec::with_capacity(size);
    while order.len() < size {
        let start = (0..size).filter(|&i| !placed[i]).min_by_key(|&i| neighbours[i].len()).unwrap();
        placed[start] = true;
        let mut next = order.len();
        order.push(start);
        while next < order.len() {
            let node = order[next];
            next += 1;
            let mut fresh: Vec<usize> = neighbours[node].iter().copied().filter(|&j| !placed[j]).collect();
            fresh.sort_by_key(|&j| neighbours[j].len());
            for j in fresh {
                placed[j] = true;
                order.push(j);
            }
        }
    }
    order
}

impl Banded {
    /// Fails naming the first node whose pivot is not positive: a node with no resistive path to
    /// a driver, or a matrix that is not a conductance matrix.
    pub fn factor(g: &DMatrix<f64>) -> Result<Banded> {
        let size = g.nrows();
        if g.ncols() != size {
            bail!("G is {} x {}, not square", size, g.ncols());
        }
        let order = cuthill_mckee(g);
        let g = DMatrix::from_fn(size, size, |i, j| g[(order[i], order[j])]);
        let mut band = 0;
        for j in 0..size {
            for i in j + 1..size {
                if g[(i, j)] != 0.0 || g[(j, i)] != 0.0 {
                    band = band.max(i - j);
                }
            }
        }
        let width = band + 1;
        let mut rows = vec![0.0; size * width];
        let at = |i: usize, j: usize| i * width + (j + band - i);
        for i in 0..size {
            let first = i.saturating_sub(band);
            for j in first..=i {
                let mut sum = g[(i, j)];
                for k in first.max(j.saturating_sub(band))..j {
                    sum -= rows[at(i, k)] * rows[at(j, k)];
                }
                if i == j {
                    if !(sum > 0.0) {
                        bail!(
                            "G is not positive definite at node index {}: the node has no resistive path to a driver",
                            order[i]
                        );
                    }
                    rows[at(i, i)] = sum.sqrt();
                } else {
                    rows[at(i, j)] = sum / rows[at(j, j)];
                }
            }
        }
        Ok(Banded { size, band, rows, order })
    }

    pub fn band(&self) -> usize {
        self.band
    }

    /// x with G x = b.
    pub fn solve(&self, b: &DVector<f64>) -> DVector<f64> {
        let (size, band, width) = (self.size, self.band, self.band + 1);
        let at = |i: usize, j: usize| i * width + (j + band - i);
        let mut x = DVector::from_fn(size, |i, _| b[self.order[i]]);
        for i in 0..size {
            let mut sum = x[i];
            for k in i.saturating_sub(band)..i {
                sum -= self.rows[at(i, k)] * x[k];
            }
            x[i] = sum / self.rows[at(i, i)];
        }
        for i in (0..size).rev() {
            let mut sum = x[i];
            for k in i + 1..(i + band + 1).min(size) {
                sum -= self.rows[at(k, i)] * x[k];
            }
            x[i] = sum / self.rows[at(i, i)];
        }
        let mut solution = DVector::zeros(size);
        for (row, &node) in self.order.iter().enumerate() {
            solution[node] = x[row];
        }
        solution
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // a ladder whose nodes are numbered out of order, plain and with its end tied back
    fn ladder(tie: bool) -> DMatrix<f64> {
        let numbering = [3, 0, 6, 1, 5, 2, 4];
        let size = numbering.len();
        let mut g = DMatrix::zeros(size, size);
        let mut join = |a: usize, b: usize, value: f64| {
            let (a, b) = (numbering[a], numbering[b]);
            g[(a, a)] += value;
            g[(b, b)] += value;
            g[(a, b)] -= value;
            g[(b, a)] -= value;
        };
        for i in 0..size - 1 {
            join(i, i + 1, 1.0 + i as f64);
        }
        if tie {
            join(1, 5, 0.5);
        }
        g[(numbering[0], numbering[0])] += 2.0;
        g
    }

    #[test]
    fn solves_like_a_dense_lu() {
        for tie in [false, true] {
            let g = ladder(tie);
            let b = DVector::from_fn(g.nrows(), |i, _| (i as f64 - 2.5).powi(2));
            let factor = Banded::factor(&g).unwrap();
            if !tie {
                assert_eq!(factor.band(), 1);
            }
            let x = factor.solve(&b);
            let dense = g.clone().lu().solve(&b).unwrap();
            assert!((&x - &dense).norm() <= 1e-12 * dense.norm(), "{x} against {dense}");
        }
    }

    #[test]
    fn a_floating_node_is_refused_by_index() {
        let mut g = DMatrix::zeros(3, 3);
        g[(0, 0)] = 2.0;
        g[(0, 1)] = -1.0;
        g[(1, 0)] = -1.0;
        g[(1, 1)] = 1.0;
        let error = Banded::factor(&g).unwrap_err().to_string();
        assert!(error.contains("node index 2"), "{error}");
        assert!(Banded::factor(&DMatrix::zeros(2, 3)).is_err());
    }
}
