// Thevenin fits of the ICG and the buffer to ngspice runs into the training nets

use super::model::Drive;
use super::pattern::Direction;
use crate::circuit::stage::Driven;
use crate::circuit::training::Training;
use crate::network::Network;
use crate::reduce::arnoldi;
use crate::reduce::moments::Mna;
use crate::reduce::response::{Pwl, Thresholds, closed_form, crossings_between};
use anyhow::{Result, anyhow, bail};

/// Resistance that ties a wire that is not driven to ground in the fit's model.
const TIE: f64 = 1e-3;
/// Arnoldi order of the training nets' models.
const ORDER: usize = 8;
/// Nelder-Mead steps of each fit.
const STEPS: usize = 400;
/// The layer of a net from its name, such as M3 from M3_L50_S1p0_1p5_A2.
pub fn layer(net: &str) -> Result<&str> {
    net.split('_').next().filter(|layer| layer.starts_with('M')).ok_or_else(|| anyhow!("net {net} names no layer"))
}

/// A fitted drive with the model's figures next to ngspice's.
#[derive(Debug, Clone)]
pub struct Fitted {
    pub drive: Drive,
    pub rows: Vec<(String, Training, Training)>,
}

impl Fitted {
    /// Largest difference between the model and ngspice over every training figure.
    pub fn worst(&self) -> f64 {
        self.rows
            .iter()
            .flat_map(|(_, model, measured)| {
                [
                    (model.near_delay - measured.near_delay).abs(),
                    (model.near_slew - measured.near_slew).abs(),
                    (model.far_delay - measured.far_delay).abs(),
                ]
            })
            .fold(0.0, crate::reduce::worse)
    }
}

/// The training figures of the linear model: `drive` on the driven wire, the others tied.
pub fn model_training(
    network: &Network,
    driven: Driven,
    drive: Drive,
    direction: Direction,
    vdd: f64,
    thresholds: &Thresholds,
) -> Result<Training> {
    let wires = usize::from(network.aggressors()) + 1;
    let mut resistances = vec![TIE; wires];
    resistances[driven.wire()] = drive.resistance;
    let mna = Mna::new(network, &resistances)?;
    let outputs = [network.port(driven.near())?, network.port(driven.far())?];
    let reduced = arnoldi::project(&mna, &[driven.wire()], &outputs, ORDER.min(network.nodes.len()))?;
    let (from, to) = direction.levels();
    let source = Pwl::ramp(drive.offset, drive.ramp, from * vdd, to * vdd);
    let stop =
        drive.offset + drive.ramp + 12.0 * reduced.transfers.iter().map(|row| row[0].slowest()).fold(0.0, f64::max);
    let begin = drive.offset.min(0.0) - 1e-12;
    let level = |share: f64| share * vdd;
    let last = |row: usize, share: f64| -> Result<f64> {
        let model = &reduced.transfers[row][0];
        let found = crossings_between(&|t| closed_form(model, &source, t), level(share), begin, stop, 3000);
        found.last().copied().ok_or_else(|| anyhow!("{}: the model never crosses {:.0}%", network.name, share * 100.0))
    };
    Ok(Training {
        near_delay: last(0, thresholds.output)?,
        near_slew: (last(0, thresholds.upper)? - last(0, thresholds.lower)?).abs(),
        far_delay: last(1, thresholds.input)?,
    })
}

/// Least squares over the delays and slews of every training net, by Nelder-Mead on the ramp
/// start, the logarithm of the ramp and the logarithm of the resistance.
pub fn fit(
    nets: &[Network],
    driven: Driven,
    direction: Direction,
    measured: &[Training],
    vdd: f64,
    thresholds: &Thresholds,
) -> Result<Fitted> {
    if nets.len() < 2 || nets.len() != measured.len() {
        bail!(
            "a driver fit needs at least two training nets with results, not {} nets and {} results",
            nets.len(),
            measured.len()
        );
    }
    let drive_of = |x: &[f64; 3]| Drive { offset: x[0] * 1e-12, ramp: x[1].exp() * 1e-12, resistance: x[2].exp() };
    let cost = |x: &[f64; 3]| -> f64 {
        let drive = drive_of(x);
        let mut sum = 0.0;
        for (network, target) in nets.iter().zip(measured) {
            match model_training(network, driven, drive, direction, vdd, thresholds) {
                Ok(model) => {
                    for (a, b) in [
                        (model.near_delay, target.near_delay),
                        (model.near_slew, target.near_slew),
                        (model.far_delay, target.far_delay),
                    ] {
                        sum += ((a - b) * 1e12).powi(2);
                    }
                }
                Err(_) => return f64::INFINITY,
            }
        }
        sum
    };
    let first = measured[0];
    let ramp = (first.near_slew / 0.8).max(1e-12);
    let start = [(first.near_delay - 0.5 * ramp) * 1e12, (ramp * 1e12).ln(), 500f64.ln()];
    let best = nelder_mead(&cost, start, [5.0, 0.3, 0.5], STEPS);
    if !cost(&best).is_finite() {
        bail!("the {} {} fit found no usable model", driven.cell(), direction.name());
    }
    let drive = drive_of(&best);
    let rows = nets
        .iter()
        .zip(measured)
        .map(|(network, target)| {
            Ok((network.name.clone(), model_training(network, driven, drive, direction, vdd, thresholds)?, *target))
        })
        .collect::<Result<_>>()?;
    Ok(Fitted { drive, rows })
}

/// Nelder-Mead minimisation in three dimensions with a fixed number of steps.
pub fn nelder_mead(cost: &dyn Fn(&[f64; 3]) -> f64, start: [f64; 3], scale: [f64; 3], steps: usize) -> [f64; 3] {
    let mut simplex: Vec<([f64; 3], f64)> = Vec::new();
    simplex.push((start, cost(&start)));
    for axis in 0..3 {
        let mut point = start;
        point[axis] += scale[axis];
        simplex.push((point, cost(&point)));
    }
    let blend = |a: &[f64; 3], b: &[f64; 3], t: f64| {
        [a[0] + t * (b[0] - a[0]), a[1] + t * (b[1] - a[1]), a[2] + t * (b[2] - a[2])]
    };
    for _ in 0..steps {
        simplex.sort_by(|a, b| a.1.total_cmp(&b.1));
        let mut centroid = [0.0; 3];
        for (point, _) in &simplex[..3] {
            for axis in 0..3 {
                centroid[axis] += point[axis] / 3.0;
            }
        }
        let worst = simplex[3];
        let reflected = blend(&centroid, &worst.0, -1.0);
        let reflected_cost = cost(&reflected);
        if reflected_cost < simplex[0].1 {
            let expanded = blend(&centroid, &worst.0, -2.0);
            let expanded_cost = cost(&expanded);
            simplex[3] =
                if expanded_cost < reflected_cost { (expanded, expanded_cost) } else { (reflected, reflected_cost) };
        } else if reflected_cost < simplex[2].1 {
            simplex[3] = (reflected, reflected_cost);
        } else {
            let contracted = blend(&centroid, &worst.0, 0.5);
            let contracted_cost = cost(&contracted);
            if contracted_cost < worst.1 {
                simplex[3] = (contracted, contracted_cost);
            } else {
                let best = simplex[0].0;
                for entry in simplex.iter_mut().skip(1) {
                    let point = blend(&best, &entry.0, 0.5);
                    *entry = (point, cost(&point));
                }
            }
        }
    }
    simplex.sort_by(|a, b| a.1.total_cmp(&b.1));
    simplex[0].0
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nelder_mead_finds_a_bowl() {
        let cost = |x: &[f64; 3]| (x[0] - 1.0).powi(2) + 2.0 * (x[1] + 2.0).powi(2) + 0.5 * (x[2] - 3.0).powi(2);
        let best = nelder_mead(&cost, [0.0, 0.0, 0.0], [1.0, 1.0, 1.0], 400);
        assert!(
            (best[0] - 1.0).abs() < 1e-4 && (best[1] + 2.0).abs() < 1e-4 && (best[2] - 3.0).abs() < 1e-4,
            "{best:?}"
        );
    }

    #[test]
    fn a_fit_needs_two_training_nets() {
        let thresholds = Thresholds { input: 0.5, output: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
        let one = Training { near_delay: 20e-12, near_slew: 15e-12, far_delay: 22e-12 };
        assert!(fit(&[], Driven::Icg, Direction::Rise, &[one], 0.7, &thresholds).is_err());
        assert!(fit(&[], Driven::Icg, Direction::Rise, &[], 0.7, &thresholds).is_err());
    }

    #[test]
    fn worst_training_error_keeps_a_nan() {
        let row = |delay: f64| {
            let measured = Training { near_delay: 20e-12, near_slew: 15e-12, far_delay: 22e-12 };
            ("n".to_string(), Training { near_delay: delay, ..measured }, measured)
        };
        let drive = Drive { offset: 0.0, ramp: 1e-12, resistance: 1.0 };
        assert!((Fitted { drive, rows: vec![row(21e-12), row(23e-12)] }.worst() - 3e-12).abs() < 1e-24);
        assert!((Fitted { drive, rows: vec![row(23e-12), row(21e-12)] }.worst() - 3e-12).abs() < 1e-24);
        assert!(Fitted { drive, rows: vec![row(f64::NAN), row(21e-12)] }.worst().is_nan());
        assert!(Fitted { drive, rows: vec![row(21e-12), row(f64::NAN)] }.worst().is_nan());
    }

    #[test]
    fn layer_of_a_net() {
        assert_eq!(layer("M3_L50_S1p0_1p5_A2").unwrap(), "M3");
        assert!(layer("nokit_net").is_err());
    }
}
