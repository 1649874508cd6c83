// Block Arnoldi projection by congruence (PRIMA) and the pole-residue form of its transfers

use super::moments::Mna;
use super::pade::{Complex64, PoleResidue};
use anyhow::{Result, anyhow, bail};
use nalgebra::{DMatrix, DVector};

/// A column whose norm falls below this share of its norm before orthogonalisation adds nothing
/// new to the Krylov space and is dropped.
const DEFLATION: f64 = 1e-10;

#[derive(Debug, Clone)]
pub struct Reduced {
    /// Krylov blocks, each one column a source
    pub order: usize,
    /// transfer from each source (columns) to each output (rows)
    pub transfers: Vec<Vec<PoleResidue>>,
}

/// The columns that add to `basis`, orthonormal. Gram-Schmidt runs twice, so that the basis stays
/// orthogonal to machine precision, and a column that adds nothing new is dropped.
pub fn orthonormalise(basis: &[DVector<f64>], columns: Vec<DVector<f64>>) -> Vec<DVector<f64>> {
    let mut added: Vec<DVector<f64>> = Vec::new();
    for mut column in columns {
        let before = column.norm();
        for _ in 0..2 {
            for vector in basis.iter().chain(&added) {
                let along = vector.dot(&column);
                column.axpy(-along, vector, 1.0);
            }
        }
        let after = column.norm();
        if after > DEFLATION * before && after > 0.0 {
            added.push(column / after);
        }
    }
    added
}

/// Projects (G + sC) x = B u onto the block Krylov space of G^-1 C and G^-1 B, `order` blocks
/// deep, with V^T G V and V^T C V. For RC networks both stay symmetric and definite, so
/// the reduced model is passive and its poles are real and negative.
pub fn project(mna: &Mna, sources: &[usize], outputs: &[usize], order: usize) -> Result<Reduced> {
    Krylov::new(mna, sources, outputs, order)?.reduce(order)
}

/// The Krylov basis and the projected matrices up to a deepest order. A lower order's basis is
/// the leading columns of a deeper one, so every order up to it is a leading block of these.
pub struct Krylov {
    /// columns of the basis after each block
    ends: Vec<usize>,
    g: DMatrix<f64>,
    c: DMatrix<f64>,
    b: DMatrix<f64>,
    l: DMatrix<f64>,
}

impl Krylov {
    pub fn new(mna: &Mna, sources: &[usize], outputs: &[usize], deepest: usize) -> Result<Krylov> {
        let mut basis: Vec<DVector<f64>> = Vec::new();
        let mut ends = Vec::new();
        let mut block: Vec<DVector<f64>> = sources.iter().map(|&wire| mna.factor.solve(&mna.input(wire))).collect();
        for _ in 0..deepest {
            let added = orthonormalise(&basis, block);
            if added.is_empty() {
                break;
            }
            block = added.iter().map(|vector| mna.factor.solve(&mna.c_entries.times(vector))).collect();
            basis.extend(added);
            ends.push(basis.len());
        }
        if basis.is_empty() {
            bail!("the Krylov space is empty");
        }
        let v = DMatrix::from_columns(&basis);
        Ok(Krylov {
            ends,
            g: mna.g_entries.project(&v),
            c: mna.c_entries.project(&v),
            b: DMatrix::from_columns(&sources.iter().map(|&wire| v.transpose() * mna.input(wire)).collect::<Vec<_>>()),
            l: DMatrix::from_columns(&outputs.iter().map(|&node| v.row(node).transpose()).collect::<Vec<_>>()),
        })
    }

    /// V^T G V, V^T C V, V^T B and the output rows of V (as columns) of the model of `order`
    /// blocks, or of every block where the space ran out sooner.
    pub fn matrices(&self, order: usize) -> Result<(DMatrix<f64>, DMatrix<f64>, DMatrix<f64>, DMatrix<f64>)> {
        if order == 0 {
            bail!("an Arnoldi model needs at least one block");
        }
        let size = self.ends[order.min(self.ends.len()) - 1];
        Ok((
            self.g.view((0, 0), (size, size)).into_owned(),
            self.c.view((0, 0), (size, size)).into_owned(),
            self.b.rows(0, size).into_owned(),
            self.l.rows(0, size).into_owned(),
        ))
    }

    /// The model of `order` blocks, or of every block where the space ran out sooner.
    pub fn reduce(&self, order: usize) -> Result<Reduced> {
        let (g, c, b, l) = self.matrices(order)?;
        let (sources, outputs) = (b.ncols(), l.ncols());
        // G = L L^T and M = L^-1 C L^-T = Q diag(lambda) Q^T give
        // H(s) = sum over k of f_k g_k / (1 + s lambda_k)
        let cholesky = g.cholesky().ok_or_else(|| anyhow!("reduced G is not positive definite"))?;
        let lower = cholesky.l();
        let inverse = lower.clone().try_inverse().ok_or_else(|| anyhow!("reduced G is singular"))?;
        let m = &inverse * c * inverse.transpose();
        let m = (&m + m.transpose()) * 0.5;
        let eigen = m.symmetric_eigen();
        let f = eigen.eigenvectors.transpose() * &inverse * l;
        let gains = eigen.eigenvectors.transpose() * &inverse * b;
        let mut poles = Vec::new();
        for &lambda in eigen.eigenvalues.iter() {
            if !(lambda > 0.0) {
                bail!("reduced C has eigenvalue {lambda:e}; the network has a node without capacitance");
            }
            poles.push(Complex64::new(-1.0 / lambda, 0.0));
        }
        let mut transfers = Vec::new();
        for output in 0..outputs {
            let mut row = Vec::new();
            for source in 0..sources {
                let residues = (0..poles.len())
                    .map(|k| Complex64::new(f[(k, output)] * gains[(k, source)] / eigen.eigenvalues[k], 0.0))
                    .collect();
                row.push(PoleResidue { poles: poles.clone(), residues });
            }
            transfers.push(row);
        }
        Ok(Reduced { order, transfers })
    }
}
