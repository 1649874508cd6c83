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

/// Projects (G + sC) x = B u onto the block Krylov space of G^-1 C and G^-1 B, `order` blocks
/// deep, with V^T G V and V^T C V. For RC networks both stay symmetric and definite, so
/// the reduced model is passive and its poles are real and negative.
pub fn project(mna: &Mna, sources: &[usize], outputs: &[usize], order: usize) -> Result<Reduced> {
    let lu = mna.g.clone().lu();
    let mut basis: Vec<DVector<f64>> = Vec::new();
    let mut block: Vec<DVector<f64>> = sources
        .iter()
        .map(|&wire| lu.solve(&mna.input(wire)).ok_or_else(|| anyhow!("G is singular")))
        .collect::<Result<_>>()?;
    for _ in 0..order {
        let mut added = Vec::new();
        for mut column in block {
            let before = column.norm();
            // Gram-Schmidt twice, so that the basis stays orthogonal to machine precision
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
        if added.is_empty() {
            break;
        }
        block = added
            .iter()
            .map(|vector| lu.solve(&(&mna.c * vector)).ok_or_else(|| anyhow!("G is singular")))
            .collect::<Result<_>>()?;
        basis.extend(added);
    }
    if basis.is_empty() {
        bail!("the Krylov space is empty");
    }

    let v = DMatrix::from_columns(&basis);
    let g = v.transpose() * &mna.g * &v;
    let c = v.transpose() * &mna.c * &v;
    let b = DMatrix::from_columns(&sources.iter().map(|&wire| v.transpose() * mna.input(wire)).collect::<Vec<_>>());
    let l = DMatrix::from_columns(&outputs.iter().map(|&node| v.row(node).transpose()).collect::<Vec<_>>());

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
    for output in 0..outputs.len() {
        let mut row = Vec::new();
        for source in 0..sources.len() {
            let residues = (0..poles.len())
                .map(|k| Complex64::new(f[(k, output)] * gains[(k, source)] / eigen.eigenvalues[k], 0.0))
                .collect();
            row.push(PoleResidue { poles: poles.clone(), residues });
        }
        transfers.push(row);
    }
    Ok(Reduced { order, transfers })
}
