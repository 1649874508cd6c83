// Pi model of a driving-point admittance (O'Brien and Savarino)

use anyhow::{Result, anyhow, bail};
use nalgebra::{DMatrix, DVector};

/// C1 at the driver, R, then C2.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pi {
    pub c1: f64,
    pub resistance: f64,
    pub c2: f64,
    /// admittance moments y1, y2, y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 + ...
    pub y: [f64; 3],
}

/// Admittance moments y0 to y3 seen from `node` held at a unit voltage, for G and C without
/// the driver at that node.
pub fn admittance(g: &DMatrix<f64>, c: &DMatrix<f64>, node: usize) -> Result<[f64; 4]> {
    let size = g.nrows();
    if node >= size {
        bail!("node {node} is not in a network of {size} nodes");
    }
    let rest: Vec<usize> = (0..size).filter(|&i| i != node).collect();
    let pick = |m: &DMatrix<f64>, rows: &[usize], columns: &[usize]| {
        DMatrix::from_fn(rows.len(), columns.len(), |i, j| m[(rows[i], columns[j])])
    };
    let g_rr = pick(g, &rest, &rest);
    let g_rd = pick(g, &rest, &[node]);
    let c_rr = pick(c, &rest, &rest);
    let c_rd = pick(c, &rest, &[node]);
    let g_dr = pick(g, &[node], &rest);
    let c_dr = pick(c, &[node], &rest);
    let factor = super::band::Banded::factor(&g_rr)
        .map_err(|error| anyhow!("the network has no DC path from the driver: {error}"))?;

    // x_d is 1 in the zeroth moment and 0 after; the other nodes follow
    let mut y = [0.0; 4];
    let mut previous: Option<DVector<f64>> = None;
    for (q, moment) in y.iter_mut().enumerate() {
        let x_d = if q == 0 { 1.0 } else { 0.0 };
        let mut rhs = -(&g_rd * x_d).column(0).into_owned();
        if let Some(x_r) = &previous {
            let x_d_before = if q == 1 { 1.0 } else { 0.0 };
            rhs -= &c_rr * x_r + (&c_rd * x_d_before).column(0);
        }
        let x_r = factor.solve(&rhs);
        *moment = g[(node, node)] * x_d + (&g_dr * &x_r)[0];
        if let Some(before) = &previous {
            let x_d_before = if q == 1 { 1.0 } else { 0.0 };
            *moment += c[(node, node)] * x_d_before + (&c_dr * before)[0];
        }
        previous = Some(x_r);
    }
    Ok(y)
}

impl Pi {
    pub fn from_moments(y: [f64; 3]) -> Result<Pi> {
        let [y1, y2, y3] = y;
        if !(y1 > 0.0 && y2 < 0.0 && y3 > 0.0) {
            bail!("admittance moments y1 {y1:e}, y2 {y2:e}, y3 {y3:e} are not those of an RC load");
        }
        let c2 = y2 * y2 / y3;
        Ok(Pi { c1: y1 - c2, resistance: -y3 * y3 / (y2 * y2 * y2), c2, y })
    }
}
