// The output current of a cell's output stage as a table I(v_in, v_out), interpolated bilinearly

use anyhow::{Result, bail};

/// Values on a rectangular grid: `x` is the stage input, `y` the output, and `values[i][j]` the
/// value at (x[i], y[j]).
#[derive(Debug, Clone, PartialEq)]
pub struct Table2 {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// A point that the table does not cover; the caller names the cell, corner and time.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Outside {
    pub x: f64,
    pub y: f64,
}

/// Value and slopes of the interpolant at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Lookup {
    pub value: f64,
    pub slope_x: f64,
    pub slope_y: f64,
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!("table axis {name} has {} points; it needs at least two", axis.len());
    }
    if axis.iter().any(|value| !value.is_finite()) {
        bail!("table axis {name} holds a value that is not a number");
    }
    if let Some(pair) = axis.windows(2).find(|pair| !(pair[1] > pair[0])) {
        bail!("table axis {name} does not rise: {} then {}", pair[0], pair[1]);
    }
    Ok(())
}

/// Index i of the interval [axis[i], axis[i+1]] that holds `value`; the last point belongs to
/// the last interval.
fn interval(axis: &[f64], value: f64) -> Option<usize> {
    let last = axis.len() - 1;
    if !(value >= axis[0] && value <= axis[last]) {
        return None;
    }
    let above = axis.partition_point(|point| *point <= value);
    Some(above.saturating_sub(1).min(last - 1))
}

impl Table2 {
    pub fn new(x: Vec<f64>, y: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Table2> {
        check_axis("x", &x)?;
        check_axis("y", &y)?;
        if values.len() != x.len() || values.iter().any(|row| row.len() != y.len()) {
            bail!("table values are not {} rows of {}", x.len(), y.len());
        }
        if values.iter().flatten().any(|value| !value.is_finite()) {
            bail!("table holds a value that is not a number");
        }
        Ok(Table2 { x, y, values })
    }

    /// Bilinear interpolation between the four grid points around (x, y); a point outside the
    /// grid is refused, never clamped or extrapolated.
    pub fn lookup(&self, x: f64, y: f64) -> Result<Lookup, Outside> {
        let (Some(i), Some(j)) = (interval(&self.x, x), interval(&self.y, y)) else {
            return Err(Outside { x, y });
        };
        let u = (x - self.x[i]) / (self.x[i + 1] - self.x[i]);
        let w = (y - self.y[j]) / (self.y[j + 1] - self.y[j]);
        let v = &self.values;
        let low = v[i][j] + u * (v[i + 1][j] - v[i][j]);
        let high = v[i][j + 1] + u * (v[i + 1][j + 1] - v[i][j + 1]);
        let left = v[i][j] + w * (v[i][j + 1] - v[i][j]);
        let right = v[i + 1][j] + w * (v[i + 1][j + 1] - v[i + 1][j]);
        Ok(Lookup {
            value: low + w * (high - low),
            slope_x: (right - left) / (self.x[i + 1] - self.x[i]),
            slope_y: (high - low) / (self.y[j + 1] - self.y[j]),
        })
    }

    pub fn value(&self, x: f64, y: f64) -> Result<f64, Outside> {
        self.lookup(x, y).map(|found| found.value)
    }

    /// The y at which the value is zero for a given x, by bisection over the grid's y range;
    /// fails where the value does not change sign there.
    pub fn zero_along_y(&self, x: f64) -> Result<f64> {
        let (mut low, mut high) = (self.y[0], self.y[self.y.len() - 1]);
        let at = |y: f64| self.value(x, y).map_err(|outside| anyhow::anyhow!("{outside:?} is outside the table"));
        let (mut f_low, f_high) = (at(low)?, at(high)?);
        if f_low == 0.0 {
            return Ok(low);
        }
        if f_low.signum() == f_high.signum() {
            bail!("the table's value at x = {x} does not change sign over y ({f_low:e} to {f_high:e})");
        }
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            let f = at(middle)?;
            if f == 0.0 {
                return Ok(middle);
            }
            if f.signum() == f_low.signum() {
                low = middle;
                f_low = f;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

/// A table for tests whose corners all differ and whose surface is not a plane, so that a wrong
/// cell, weight or axis shows.
#[cfg(test)]
pub(crate) fn sample() -> Table2 {
    Table2::new(
        vec![0.0, 0.2, 0.5, 1.0],
        vec![-0.5, 0.0, 0.4, 1.2],
        vec![vec![1.0, 2.0, 3.5, 7.0], vec![-1.0, 0.5, 2.0, 4.0], vec![0.3, -2.0, 6.0, 1.5], vec![9.0, 8.0, -3.0, 2.5]],
    )
    .unwrap()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table2 {
        sample()
    }

    fn by_hand(x0: f64, x1: f64, y0: f64, y1: f64, corners: [f64; 4], x: f64, y: f64) -> f64 {
        // corners: (x0,y0), (x1,y0), (x0,y1), (x1,y1)
        let (u, w) = ((x - x0) / (x1 - x0), (y - y0) / (y1 - y0));
        corners[0] * (1.0 - u) * (1.0 - w)
            + corners[1] * u * (1.0 - w)
            + corners[2] * (1.0 - u) * w
            + corners[3] * u * w
    }

    #[test]
    fn off_the_grid_in_both_axes_and_in_the_last_interval() {
        let t = table();
        // first interval in x, second in y
        let expected = by_hand(0.0, 0.2, 0.0, 0.4, [2.0, 0.5, 3.5, 2.0], 0.07, 0.13);
        assert!((t.value(0.07, 0.13).unwrap() - expected).abs() < 1e-12);
        // last interval in both axes
        let expected = by_hand(0.5, 1.0, 0.4, 1.2, [6.0, -3.0, 1.5, 2.5], 0.83, 1.05);
        assert!((t.value(0.83, 1.05).unwrap() - expected).abs() < 1e-12);
        // last interval in x only, first in y
        let expected = by_hand(0.5, 1.0, -0.5, 0.0, [0.3, 9.0, -2.0, 8.0], 0.61, -0.21);
        assert!((t.value(0.61, -0.21).unwrap() - expected).abs() < 1e-12);
        // on the grid and on the far corner
        assert_eq!(t.value(0.2, 0.4).unwrap(), 2.0);
        assert_eq!(t.value(1.0, 1.2).unwrap(), 2.5);
        assert_eq!(t.value(0.0, -0.5).unwrap(), 1.0);
    }

    #[test]
    fn slopes_are_those_of_the_interpolant() {
        let t = table();
        let d = 1e-7;
        for (x, y) in [(0.83, 0.9), (0.07, 0.13), (0.61, -0.21)] {
            let along_y = (t.value(x, y + d).unwrap() - t.value(x, y - d).unwrap()) / (2.0 * d);
            let along_x = (t.value(x + d, y).unwrap() - t.value(x - d, y).unwrap()) / (2.0 * d);
            let found = t.lookup(x, y).unwrap();
            assert!((found.slope_y - along_y).abs() < 1e-6, "({x}, {y})");
            assert!((found.slope_x - along_x).abs() < 1e-6, "({x}, {y})");
        }
    }

    #[test]
    fn a_point_just_outside_is_refused() {
        let t = table();
        for (x, y) in [(1.0 + 1e-12, 0.0), (-1e-12, 0.0), (0.3, 1.2 + 1e-12), (0.3, -0.5 - 1e-12), (f64::NAN, 0.0)] {
            assert!(t.value(x, y).is_err(), "({x}, {y})");
        }
    }

    #[test]
    fn garbled_tables_fail() {
        assert!(Table2::new(vec![0.0, 1.0], vec![0.0, 1.0], vec![vec![1.0, 2.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![0.0, 1.0], vec![vec![1.0, 2.0], vec![3.0]]).is_err());
        assert!(Table2::new(vec![0.0, 0.0], vec![0.0, 1.0], vec![vec![1.0, 2.0], vec![3.0, 4.0]]).is_err());
        assert!(Table2::new(vec![0.0, 1.0], vec![0.0, 1.0], vec![vec![1.0, f64::NAN], vec![3.0, 4.0]]).is_err());
        assert!(Table2::new(vec![0.0], vec![0.0, 1.0], vec![vec![1.0, 2.0]]).is_err());
    }

    #[test]
    fn zero_along_y_by_bisection() {
        let t = Table2::new(vec![0.0, 1.0], vec![0.0, 1.0], vec![vec![0.3, -0.7], vec![0.6, -0.4]]).unwrap();
        // at x = 0.5 the value runs from 0.45 to -0.55: zero at 0.45
        assert!((t.zero_along_y(0.5).unwrap() - 0.45).abs() < 1e-12);
        let positive = Table2::new(vec![0.0, 1.0], vec![0.0, 1.0], vec![vec![1.0, 2.0], vec![3.0, 4.0]]).unwrap();
        assert!(positive.zero_along_y(0.5).is_err());
    }
}
