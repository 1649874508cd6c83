// Pole-residue models, the two-pole Pade fits and their stability check

use anyhow::{Result, bail};
use nalgebra::Complex;

pub type Complex64 = Complex<f64>;

/// e^x, taken as zero well below the smallest double, where libm's underflow path is slow.
pub fn decay(x: f64) -> f64 {
    if x < -746.0 { 0.0 } else { x.exp() }
}

/// H(s) = sum of k / (s - p) over the poles; strictly proper, so H(inf) = 0.
#[derive(Debug, Clone, PartialEq)]
pub struct PoleResidue {
    pub poles: Vec<Complex64>,
    pub residues: Vec<Complex64>,
}

impl PoleResidue {
    pub fn dc(&self) -> f64 {
        self.poles.iter().zip(&self.residues).map(|(p, k)| (-k / p).re).sum()
    }

    /// Largest time constant, 1 / |Re p| of the slowest pole.
    pub fn slowest(&self) -> f64 {
        self.poles.iter().map(|p| 1.0 / p.re.abs()).fold(0.0, f64::max)
    }

    pub fn impulse(&self, t: f64) -> f64 {
        if t < 0.0 {
            return 0.0;
        }
        self.terms(|p, k| k * decay(p * t), |p, k| (k * (p * t).exp()).re)
    }

    /// Response to a unit step at t = 0.
    pub fn step(&self, t: f64) -> f64 {
        if t <= 0.0 {
            return 0.0;
        }
        self.terms(|p, k| k / p * (decay(p * t) - 1.0), |p, k| (k / p * ((p * t).exp() - 1.0)).re)
    }

    /// Response to the unit ramp t u(t), the integral of the step response.
    pub fn ramp(&self, t: f64) -> f64 {
        if t <= 0.0 {
            return 0.0;
        }
        self.terms(|p, k| k / p * ((decay(p * t) - 1.0) / p - t), |p, k| (k / p * (((p * t).exp() - 1.0) / p - t)).re)
    }

    // Sum over the poles, in real arithmetic where pole and residue are real (Arnoldi models of RC
    // nets), which is several times faster than the complex exponential.
    fn terms(&self, real: impl Fn(f64, f64) -> f64, complex: impl Fn(Complex64, Complex64) -> f64) -> f64 {
        self.poles
            .iter()
            .zip(&self.residues)
            .map(|(p, k)| if p.im == 0.0 && k.im == 0.0 { real(p.re, k.re) } else { complex(*p, *k) })
            .sum()
    }

    /// Sum of models driven by the same input (superposition).
    pub fn sum(models: &[PoleResidue]) -> PoleResidue {
        PoleResidue {
            poles: models.iter().flat_map(|model| model.poles.iter().copied()).collect(),
            residues: models.iter().flat_map(|model| model.residues.iter().copied()).collect(),
        }
    }
}

/// Two-pole fits: [1/2] from m0 to m3, and the all-pole [0/2] from m0 to m2 that R1 of the
/// design review found unstable near the driver.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fit {
    AllPole,
    OneTwo,
}

impl Fit {
    pub fn name(self) -> &'static str {
        match self {
            Fit::AllPole => "[0/2]",
            Fit::OneTwo => "[1/2]",
        }
    }
}

/// Denominator 1 + b1 s + b2 s^2 and numerator a0 + a1 s of a two-pole fit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rational {
    pub a: [f64; 2],
    pub b: [f64; 2],
}

impl Rational {
    pub fn fit(fit: Fit, moments: &[f64; 4]) -> Result<Rational> {
        let [m0, m1, m2, m3] = *moments;
        match fit {
            Fit::AllPole => {
                if m0 == 0.0 {
                    bail!("the [0/2] fit needs m0 other than zero");
                }
                let b1 = -m1 / m0;
                let b2 = (m1 * m1 - m0 * m2) / (m0 * m0);
                Ok(Rational { a: [m0, 0.0], b: [b1, b2] })
            }
            Fit::OneTwo => {
                let det = m1 * m1 - m0 * m2;
                if det == 0.0 {
                    bail!("the [1/2] fit is singular (m1^2 = m0 m2)");
                }
                let b1 = (m0 * m3 - m1 * m2) / det;
                let b2 = (m2 * m2 - m1 * m3) / det;
                Ok(Rational { a: [m0, m1 + b1 * m0], b: [b1, b2] })
            }
        }
    }

    pub fn poles(&self) -> Result<[Complex64; 2]> {
        let [b1, b2] = self.b;
        if b2 == 0.0 {
            bail!("b2 = 0 leaves one pole");
        }
        let root = Complex64::new(b1 * b1 - 4.0 * b2, 0.0).sqrt();
        Ok([(-b1 + root) / (2.0 * b2), (-b1 - root) / (2.0 * b2)])
    }

    pub fn model(&self) -> Result<PoleResidue> {
        let poles = self.poles()?;
        if (poles[0] - poles[1]).norm() <= 1e-9 * poles[0].norm() {
            bail!("the two poles coincide");
        }
        let [a0, a1] = self.a;
        let residues: Vec<Complex64> =
            (0..2).map(|i| (a0 + a1 * poles[i]) / (self.b[1] * (poles[i] - poles[1 - i]))).collect();
        Ok(PoleResidue { poles: poles.to_vec(), residues })
    }
}

/// Share of the final value by which a step response may leave [0, final].
pub const STEP_MARGIN: f64 = 1e-3;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Verdict {
    /// largest real part of a pole
    pub real_part: f64,
    /// lowest and highest step response as shares of the final value
    pub low: f64,
    pub high: f64,
}

impl Verdict {
    pub fn of(model: &PoleResidue) -> Verdict {
        if model.poles.iter().chain(&model.residues).any(|value| !(value.re.is_finite() && value.im.is_finite())) {
            return Verdict { real_part: f64::NAN, low: f64::NAN, high: f64::NAN };
        }
        let real_part = model.poles.iter().map(|p| p.re).fold(f64::NEG_INFINITY, f64::max);
        if real_part >= 0.0 {
            return Verdict { real_part, low: f64::NEG_INFINITY, high: f64::INFINITY };
        }
        let final_value = model.dc();
        let (low, high) = step_extremes(model);
        Verdict { real_part, low: low / final_value, high: high / final_value }
    }

    pub fn stable(&self) -> bool {
        self.real_part < 0.0 && self.low >= -STEP_MARGIN && self.high <= 1.0 + STEP_MARGIN
    }

    pub fn reason(&self) -> String {
        if self.real_part.is_nan() {
            "a pole or residue is not a finite number".into()
        } else if self.real_part >= 0.0 {
            format!("pole in the right half plane (Re p = {:.3e} /s)", self.real_part)
        } else if !(self.low >= -STEP_MARGIN) {
            format!("step response falls to {:.4} of its final value", self.low)
        } else if !(self.high <= 1.0 + STEP_MARGIN) {
            format!("step response overshoots to {:.4} of its final value", self.high)
        } else {
            "stable".into()
        }
    }
}

/// Lowest and highest value of a stable two-pole step response, found at t = 0, at the final
/// value and where the impulse response is zero (the stationary points, in closed form).
pub fn step_extremes(model: &PoleResidue) -> (f64, f64) {
    let mut times = vec![0.0];
    if let ([p1, p2], [k1, k2]) = (model.poles.as_slice(), model.residues.as_slice()) {
        if p1.im == 0.0 {
            // k1 e^(p1 t) + k2 e^(p2 t) = 0
            let ratio = -k2.re / k1.re;
            if ratio > 0.0 {
                let t = ratio.ln() / (p1.re - p2.re);
                if t > 0.0 {
                    times.push(t);
                }
            }
        } else {
            // 2 |k| e^(sigma t) cos(omega t + phi) = 0, taking the pole with omega > 0
            let (pole, residue) = if p1.im > 0.0 { (p1, k1) } else { (p2, k2) };
            let omega = pole.im;
            let phi = residue.arg();
            for n in -2..64 {
                let t = (std::f64::consts::FRAC_PI_2 + n as f64 * std::f64::consts::PI - phi) / omega;
                if t > 0.0 {
                    times.push(t);
                }
            }
        }
    }
    let mut low = model.dc().min(0.0);
    let mut high = model.dc().max(0.0);
    for t in times {
        let value = model.step(t);
        low = low.min(value);
        high = high.max(value);
    }
    (low, high)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_pole_pair_matches_its_moments() {
        // H = 1 / ((1 + s)(1 + 2 s)) = 1 - 3 s + 7 s^2 - 15 s^3
        let moments = [1.0, -3.0, 7.0, -15.0];
        for fit in [Fit::AllPole, Fit::OneTwo] {
            let rational = Rational::fit(fit, &moments).unwrap();
            assert!((rational.b[0] - 3.0).abs() < 1e-12 && (rational.b[1] - 2.0).abs() < 1e-12, "{fit:?}");
            let model = rational.model().unwrap();
            assert!((model.dc() - 1.0).abs() < 1e-12);
            let mut poles: Vec<f64> = model.poles.iter().map(|p| p.re).collect();
            poles.sort_by(f64::total_cmp);
            assert!((poles[0] + 1.0).abs() < 1e-12 && (poles[1] + 0.5).abs() < 1e-12);
        }
    }

    #[test]
    fn step_and_ramp_of_one_pole() {
        let model = PoleResidue { poles: vec![Complex64::new(-2.0, 0.0)], residues: vec![Complex64::new(2.0, 0.0)] };
        let t = 0.7;
        assert!((model.step(t) - (1.0 - (-2.0 * t).exp())).abs() < 1e-14);
        assert!((model.ramp(t) - (t - 0.5 * (1.0 - (-2.0 * t).exp()))).abs() < 1e-14);
        assert!((model.impulse(t) - 2.0 * (-2.0 * t).exp()).abs() < 1e-14);
    }
}
