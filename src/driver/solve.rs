// The reduced net with its drivers' current sources and the sinks' input stages, integrated
// together: the trapezoidal rule at a fixed step, with Newton on the ports and internal nodes

use super::receiver::Receiver;
use super::{CellModel, Recording};
use crate::network::{Network, Role};
use anyhow::{Result, anyhow, bail};
use nalgebra::{DMatrix, DVector};

/// Conductance from each driven port to ground when the slowest mode of a port-form net is taken;
/// it stands in for the driving cell.
pub const TIE: f64 = 1e-3;
/// The fixed time step.
pub const STEP: f64 = 0.1e-12;
/// Newton iterations allowed in one step.
pub const NEWTON_STEPS: usize = 30;
/// A step has converged when no port voltage moves by more than this in an iteration.
pub const NEWTON_TOLERANCE: f64 = 1e-9;
/// Time steps allowed in one run.
pub const MAX_STEPS: usize = 400_000;

/// What moves the stage input of a driver.
#[derive(Debug, Clone, Copy)]
pub enum Input<'a> {
    /// the recorded waveform, moved so that its t = 0 (the cell input's crossing) falls at `at`
    Wave {
        recording: &'a Recording,
        at: f64,
    },
    Level(f64),
}

impl Input<'_> {
    pub fn at(&self, t: f64) -> f64 {
        match self {
            Input::Wave { recording, at } => recording.wave.at(t - at),
            Input::Level(level) => *level,
        }
    }

    /// When the input has settled: the recording's settling time within 0.1% of its swing.
    pub fn settled(&self) -> f64 {
        match self {
            Input::Wave { recording, at } => at + recording.settled(1e-3),
            Input::Level(_) => f64::NEG_INFINITY,
        }
    }

    /// When the input starts to move.
    pub fn start(&self) -> f64 {
        match self {
            Input::Wave { recording, at } => at + recording.wave.points[0].0,
            Input::Level(_) => f64::INFINITY,
        }
    }
}

/// One driven port: the cell's model and its stage input.
#[derive(Debug, Clone, Copy)]
pub struct Driver<'a> {
    pub model: &'a CellModel,
    pub input: Input<'a>,
}

impl Driver<'_> {
    /// The level at which the port rests with the input where it starts.
    fn rest(&self, t: f64) -> Result<f64> {
        let v_in = self.input.at(t);
        self.model.table.zero_along_y(v_in).map_err(|error| {
            anyhow!(
                "{} at {}: no resting output for stage input {v_in:.4} V: {error:#}",
                self.model.cell,
                self.model.corner
            )
        })
    }
}

/// Outputs sampled at a fixed step from `begin`.
#[derive(Debug, Clone)]
pub struct Sampled {
    pub begin: f64,
    pub step: f64,
    /// one row an output, one column a time point
    pub values: Vec<Vec<f64>>,
    /// the most Newton iterations that a step took
    pub newton_most: usize,
}

impl Sampled {
    pub fn stop(&self) -> f64 {
        self.begin + self.step * (self.values[0].len() - 1) as f64
    }

    /// Linear interpolation between the samples; the first or last value outside them.
    pub fn at(&self, output: usize, t: f64) -> f64 {
        let row = &self.values[output];
        let x = (t - self.begin) / self.step;
        if x <= 0.0 {
            return row[0];
        }
        let last = row.len() - 1;
        let k = (x.floor() as usize).min(last);
        if k >= last {
            return row[last];
        }
        let w = x - k as f64;
        row[k] + w * (row[k + 1] - row[k])
    }

    /// Every time at which `output` crosses `level`, between samples by linear interpolation.
    pub fn crossings(&self, output: usize, level: f64) -> Vec<f64> {
        let row = &self.values[output];
        let mut found = Vec::new();
        for k in 1..row.len() {
            let (a, b) = (row[k - 1] - level, row[k] - level);
            if (a < 0.0 && b >= 0.0) || (a > 0.0 && b <= 0.0) {
                found.push(self.begin + self.step * ((k - 1) as f64 + a / (a - b)));
            }
        }
        found
    }
}

/// Solves p x p by Gaussian elimination with partial pivoting.
fn solve_small(mut a: DMatrix<f64>, mut b: DVector<f64>) -> Option<DVector<f64>> {
    let n = b.len();
    for column in 0..n {
        let pivot = (column..n).max_by(|i, j| a[(*i, column)].abs().total_cmp(&a[(*j, column)].abs()))?;
        if a[(pivot, column)] == 0.0 || !a[(pivot, column)].is_finite() {
            return None;
        }
        a.swap_rows(column, pivot);
        b.swap_rows(column, pivot);
        for row in column + 1..n {
            let factor = a[(row, column)] / a[(column, column)];
            for k in column..n {
                a[(row, k)] -= factor * a[(column, k)];
            }
            b[row] -= factor * b[column];
        }
    }
    for row in (0..n).rev() {
        let mut sum = b[row];
        for k in row + 1..n {
            sum -= a[(row, k)] * b[k];
        }
        b[row] = sum / a[(row, row)];
    }
    Some(b)
}

/// The reduced net in port form, as playback writes it: every port node a state of its own, so
/// that drivers and sink stages attach to states, and the trapezoidal rule's matrices for STEP.
#[derive(Debug, Clone)]
pub struct PortNet {
    pub name: String,
    /// the state of every port role
    roles: Vec<(Role, usize)>,
    /// port states come first
    ports: usize,
    g: DMatrix<f64>,
    /// (2C/h + G)^-1 (2C/h - G) and (2C/h + G)^-1 on the port states
    m: DMatrix<f64>,
    z: DMatrix<f64>,
    slowest: f64,
}

impl PortNet {
    /// Reduces `network` with a port at every role, `order` Krylov blocks deep, and adds each
    /// grounded capacitance of `added` at its role's node. The model adds none, because the
    /// drivers' output capacitances depend on the bias and are the solver's charges.
    pub fn new(network: &Network, added: &[(Role, f64)], order: usize) -> Result<PortNet> {
        let reduced = crate::reduce::playback::reduce(network, order)?;
        let ports = reduced.nodes.len();
        let mut roles = Vec::new();
        for (role, node) in &reduced.ports {
            let state = reduced
                .nodes
                .iter()
                .position(|found| found == node)
                .ok_or_else(|| anyhow!("net {}: port {} has no state", network.name, role.name()))?;
            roles.push((*role, state));
        }
        let mut c = reduced.c.clone();
        for (role, value) in added {
            if !(*value >= 0.0 && value.is_finite()) {
                bail!("net {}: capacitance {value:e} F at {} is not usable", network.name, role.name());
            }
            let state = roles
                .iter()
                .find(|(found, _)| found == role)
                .map(|(_, state)| *state)
                .ok_or_else(|| anyhow!("net {} has no port {}", network.name, role.name()))?;
            c[(state, state)] += value;
        }
        let g = reduced.g.clone();
        let h = STEP;
        let a = &c * (2.0 / h) + &g;
        let b = &c * (2.0 / h) - &g;
        let cholesky =
            a.cholesky().ok_or_else(|| anyhow!("net {}: 2C/h + G is not positive definite", network.name))?;
        let m = cholesky.solve(&b);
        let mut unit = DMatrix::zeros(g.nrows(), ports);
        for state in 0..ports {
            unit[(state, state)] = 1.0;
        }
        let z = cholesky.solve(&unit);
        // the slowest mode with the drivers' ties, which stand in for their cells' conductance
        let mut tied = g.clone();
        for (role, state) in &roles {
            if matches!(role, Role::VictimDriver | Role::AggressorDriver(_)) {
                tied[(*state, *state)] += TIE;
            }
        }
        let lower = c
            .clone()
            .cholesky()
            .ok_or_else(|| anyhow!("net {}: reduced C is not positive definite", network.name))?
            .l();
        let inverse = lower.try_inverse().ok_or_else(|| anyhow!("net {}: reduced C is singular", network.name))?;
        let rates = (&inverse * tied * inverse.transpose()).symmetric_eigen().eigenvalues;
        let least = rates.iter().copied().fold(f64::INFINITY, f64::min);
        if !(least > 0.0) {
            bail!("net {}: the tied net has a rate {least:e}", network.name);
        }
        Ok(PortNet { name: network.name.clone(), roles, ports, g, m, z, slowest: 1.0 / least })
    }

    pub fn state(&self, role: Role) -> Result<usize> {
        self.roles
            .iter()
            .find(|(found, _)| *found == role)
            .map(|(_, state)| *state)
            .ok_or_else(|| anyhow!("net {} has no port {}", self.name, role.name()))
    }

    pub fn slowest(&self) -> f64 {
        self.slowest
    }

    /// The states at rest with every port of a wire at `levels[wire]`: the internal states from
    /// G x = 0 on their rows, and a check that the port rows hold too.
    fn rest(&self, levels: &[f64]) -> Result<DVector<f64>> {
        let size = self.g.nrows();
        let mut x = DVector::zeros(size);
        for (role, state) in &self.roles {
            let level = levels
                .get(usize::from(role.wire()))
                .ok_or_else(|| anyhow!("net {}: no rest level for wire {}", self.name, role.wire()))?;
            x[*state] = *level;
        }
        let inner = size - self.ports;
        if inner > 0 {
            let g_ii = self.g.view((self.ports, self.ports), (inner, inner)).into_owned();
            let g_ip = self.g.view((self.ports, 0), (inner, self.ports)).into_owned();
            let right = -(g_ip * x.rows(0, self.ports));
            let solved = g_ii
                .cholesky()
                .ok_or_else(|| anyhow!("net {}: the internal block of G is not positive definite", self.name))?
                .solve(&right);
            x.rows_mut(self.ports, inner).copy_from(&solved);
        }
        let residual = (&self.g * &x).amax();
        let scale = self.g.amax() * x.amax().max(1e-3);
        if !(residual <= 1e-9 * scale) {
            bail!("net {}: the reduced net does not rest with its wires at {levels:?} ({residual:e})", self.name);
        }
        Ok(x)
    }
}

/// Integrates the port-form net with drivers on their roles and sink stages on theirs, at the
/// fixed step from `begin` to `stop`, and samples `outputs`. Every wire needs a driver, which
/// sets the level at which the wire rests at `begin`; the stages start at rest on their pins.
/// Each step solves the port voltages and the stages' internal nodes and second outputs by Newton,
/// the second output of a stage of one inverter held where it rests.
pub fn simulate(
    net: &PortNet,
    drivers: &[(Role, Driver)],
    receivers: &[(Role, &Receiver)],
    outputs: &[Role],
    begin: f64,
    stop: f64,
) -> Result<Sampled> {
    simulate_limited(net, drivers, receivers, outputs, begin, stop, NEWTON_STEPS)
}

/// `simulate` with a limit of its own on the Newton iterations of a step.
pub fn simulate_limited(
    net: &PortNet,
    drivers: &[(Role, Driver)],
    receivers: &[(Role, &Receiver)],
    outputs: &[Role],
    begin: f64,
    stop: f64,
    newton_steps: usize,
) -> Result<Sampled> {
    if !(stop > begin) || !begin.is_finite() || !stop.is_finite() {
        bail!("net {}: the run from {begin:e} to {stop:e} s is empty", net.name);
    }
    let steps = ((stop - begin) / STEP).ceil() as usize;
    if steps > MAX_STEPS {
        bail!("net {}: {steps} steps of {:.1} ps are more than the {MAX_STEPS} allowed", net.name, STEP * 1e12);
    }
    let h = STEP;
    let ports = net.ports;
    let wires = drivers.iter().map(|(role, _)| usize::from(role.wire()) + 1).max().unwrap_or(0);
    let mut levels = vec![f64::NAN; wires];
    let mut driven = Vec::new();
    for (role, driver) in drivers {
        levels[usize::from(role.wire())] = driver.rest(begin)?;
        driven.push((net.state(*role)?, *driver, role.name()));
    }
    if let Some(wire) = levels.iter().position(|level| level.is_nan()) {
        bail!("net {}: wire {wire} has no driver", net.name);
    }
    let mut x = net.rest(&levels)?;
    let mut stages = Vec::new();
    for (role, receiver) in receivers {
        let state = net.state(*role)?;
        stages.push((state, *receiver, receiver.rest(x[state], begin)?, role.name()));
    }
    let rows: Vec<usize> = outputs.iter().map(|role| net.state(*role)).collect::<Result<_>>()?;
    let mut values: Vec<Vec<f64>> = rows.iter().map(|state| vec![x[*state]]).collect();
    let mut currents: Vec<f64> = driven
        .iter()
        .map(|(state, driver, name)| {
            driver
                .model
                .current(driver.input.at(begin), x[*state], begin)
                .map(|(current, _)| current)
                .map_err(|error| anyhow!("net {}, port {name} ({}): {error:#}", net.name, driver.model.cell))
        })
        .collect::<Result<_>>()?;
    let z_ports = net.z.rows(0, ports).into_owned();
    // each stage's internal node, then its second output
    let unknowns = ports + 2 * stages.len();
    let mut newton_most = 0;
    for n in 0..steps {
        let (t0, t1) = (begin + n as f64 * h, begin + (n + 1) as f64 * h);
        let history = &net.m * &x;
        let mut v: DVector<f64> = x.rows(0, ports).into_owned();
        let mut internal: Vec<f64> = stages.iter().map(|(_, _, state, _)| state.internal).collect();
        let mut second: Vec<f64> = stages.iter().map(|(_, _, state, _)| state.second).collect();
        let inputs: Vec<(f64, f64)> =
            driven.iter().map(|(_, driver, _)| (driver.input.at(t0), driver.input.at(t1))).collect();
        // each driver's charge into its port over the step, the Miller charge less the output
        // capacitance's, with both capacitances at the step's mean bias, and its slope along
        // the port's end voltage
        let charge = |k: usize, port: f64| -> Result<(f64, f64)> {
            let (state, driver, name) = &driven[k];
            let (start, end) = inputs[k];
            let (output, miller) = driver
                .model
                .capacitances_at(0.5 * (start + end), 0.5 * (x[*state] + port), t1)
                .map_err(|error| anyhow!("net {}, port {name} ({}): {error:#}", net.name, driver.model.cell))?;
            Ok((miller * (end - start) - output * (port - x[*state]), -output))
        };
        let mut converged = false;
        let mut moved = 0;
        let mut sources: DVector<f64> = DVector::zeros(ports);
        for iteration in 1..=newton_steps {
            newton_most = newton_most.max(iteration);
            let mut jacobian = DMatrix::zeros(unknowns, unknowns);
            let mut residual = DVector::zeros(unknowns);
            sources.fill(0.0);
            let mut slopes: DVector<f64> = DVector::zeros(ports);
            for (k, (state, driver, name)) in driven.iter().enumerate() {
                let (current, slope) = driver
                    .model
                    .current(inputs[k].1, v[*state], t1)
                    .map_err(|error| anyhow!("net {}, port {name} ({}): {error:#}", net.name, driver.model.cell))?;
                let (moved, moved_slope) = charge(k, v[*state])?;
                sources[*state] += currents[k] + current + 2.0 * moved / h;
                slopes[*state] += slope + 2.0 * moved_slope / h;
            }
            let mut steps_of = Vec::with_capacity(stages.len());
            for (r, (state, receiver, start, name)) in stages.iter().enumerate() {
                let step = receiver
                    .step(start, v[*state], internal[r], second[r], h, t1)
                    .map_err(|error| anyhow!("net {}, port {name}: {error:#}", net.name))?;
                sources[*state] -= 2.0 * step.charge / h;
                slopes[*state] -= 2.0 * step.charge_slopes[0] / h;
                for k in 0..2 {
                    let row = ports + 2 * r + k;
                    residual[row] = step.residuals[k];
                    jacobian[(row, *state)] = step.residual_slopes[k][0];
                    jacobian[(row, ports + 2 * r)] = step.residual_slopes[k][1];
                    jacobian[(row, ports + 2 * r + 1)] = step.residual_slopes[k][2];
                }
                steps_of.push(step);
            }
            let predicted = history.rows(0, ports) + &z_ports * &sources;
            for i in 0..ports {
                residual[i] = v[i] - predicted[i];
                for j in 0..ports {
                    jacobian[(i, j)] = if i == j { 1.0 } else { 0.0 } - z_ports[(i, j)] * slopes[j];
                }
            }
            for (r, (state, _, _, _)) in stages.iter().enumerate() {
                for k in 0..2 {
                    let d_source = -2.0 * steps_of[r].charge_slopes[1 + k] / h;
                    for i in 0..ports {
                        jacobian[(i, ports + 2 * r + k)] -= z_ports[(i, *state)] * d_source;
                    }
                }
            }
            let delta = solve_small(jacobian, -residual)
                .ok_or_else(|| anyhow!("net {}: singular Newton step at {:.2} ps", net.name, t1 * 1e12))?;
            for i in 0..ports {
                v[i] += delta[i];
            }
            for r in 0..stages.len() {
                internal[r] += delta[ports + 2 * r];
                second[r] += delta[ports + 2 * r + 1];
            }
            moved = delta.iamax();
            if delta.amax() < NEWTON_TOLERANCE {
                converged = true;
                break;
            }
        }
        if !converged {
            let place = if moved < ports {
                net.roles.iter().find(|(_, state)| *state == moved).map(|(role, _)| role.name()).unwrap_or_default()
            } else {
                let node = if (moved - ports) % 2 == 0 { "internal node" } else { "second output" };
                format!("{} {node}", stages[(moved - ports) / 2].3)
            };
            bail!(
                "net {}: Newton did not converge in {newton_steps} iterations at {:.2} ps at {place}",
                net.name,
                t1 * 1e12
            );
        }
        // the sources and states at the converged voltages
        sources.fill(0.0);
        for (k, (state, driver, _)) in driven.iter().enumerate() {
            let (current, _) = driver.model.current(inputs[k].1, v[*state], t1)?;
            let (moved, _) = charge(k, v[*state])?;
            sources[*state] += currents[k] + current + 2.0 * moved / h;
            currents[k] = current;
        }
        for (r, (state, receiver, start, _)) in stages.iter_mut().enumerate() {
            let step = receiver.step(start, v[*state], internal[r], second[r], h, t1)?;
            sources[*state] -= 2.0 * step.charge / h;
            *start = step.state(v[*state], internal[r], second[r]);
        }
        x = history + &net.z * &sources;
        for (row, state) in values.iter_mut().zip(&rows) {
            row.push(x[*state]);
        }
    }
    Ok(Sampled { begin, step: h, values, newton_most })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::table::Table2;
    use crate::driver::{Capacitances, axis};
    use crate::network::Element;
    use crate::reduce::response::Pwl;

    const VDD: f64 = 0.7;
    const SATURATION: f64 = 100e-6;

    /// An inverter-like stage: with the input high it sinks SATURATION wherever the output is above
    /// 0.2 V (saturation), less below; with it low it sources the same.
    fn stage() -> CellModel {
        let x = axis(VDD, crate::driver::INPUT_LOW, crate::driver::INPUT_HIGH);
        let y = axis(VDD, crate::driver::OUTPUT_LOW, crate::driver::OUTPUT_HIGH);
        let values = x
            .iter()
            .map(|v_in| {
                let on = (v_in / VDD).clamp(0.0, 1.0);
                y.iter()
                    .map(|v_out| {
                        let down = (v_out / 0.2).clamp(-1.0, 1.0);
                        let up = ((VDD - v_out) / 0.2).clamp(-1.0, 1.0);
                        SATURATION * ((1.0 - on) * up - on * down)
                    })
                    .collect()
            })
            .collect();
        CellModel {
            cell: "stage".into(),
            corner: "tt".into(),
            vdd: VDD,
            table: Table2::new(x, y, values).unwrap(),
            capacitances: Capacitances::flat(0.0, 0.0, VDD).unwrap(),
        }
    }

    /// One wire of two nodes, 5 fF each, joined by 1 ohm; the sinks sit on the far node.
    fn lumped() -> Network {
        let mut ports = vec![(Role::VictimDriver, 0)];
        ports.extend((1..=4).map(|k| (Role::Sink(k), 1)));
        let capacitor = |name: &str, a: usize| Element { name: name.into(), a, b: None, value: 5e-15 };
        Network {
            name: "lumped".into(),
            nodes: vec!["near".into(), "far".into()],
            resistors: vec![Element { name: "r1".into(), a: 0, b: Some(1), value: 1.0 }],
            grounded: vec![capacitor("c1", 0), capacitor("c2", 1)],
            couplings: Vec::new(),
            ports,
        }
    }

    fn rising_input() -> crate::driver::Recording {
        crate::driver::Recording {
            wave: Pwl::new(vec![(0.0, 0.0), (1e-12, VDD)]).unwrap(),
            spread: 0.0,
            shift: 0.0,
            load: "none".into(),
            loads: Vec::new(),
        }
    }

    /// A sink stage that is one capacitance on its pin and nothing else.
    fn capacitor(slot: usize, pin: f64) -> Receiver {
        Receiver::capacitance("SINK", slot, "tt", VDD, pin).unwrap()
    }

    fn falling_slope(sampled: &Sampled, output: usize) -> f64 {
        let crossing = |level: f64| sampled.crossings(output, level)[0];
        (0.45 - 0.55) / (crossing(0.45) - crossing(0.55))
    }

    // hand calculation: in saturation dv/dt = -I/C = -100 uA / 10 fF = -10 mV/ps
    #[test]
    fn saturated_stage_into_a_capacitor_falls_at_i_over_c() {
        let model = stage();
        let recording = rising_input();
        let net = PortNet::new(&lumped(), &[], 4).unwrap();
        let driver = Driver { model: &model, input: Input::Wave { recording: &recording, at: 0.0 } };
        let drivers = [(Role::VictimDriver, driver)];
        let sampled = simulate(&net, &drivers, &[], &[Role::Sink(4)], -1e-12, 300e-12).unwrap();
        let expected = -SATURATION / 10e-15;
        let slope = falling_slope(&sampled, 0);
        assert!((slope / expected - 1.0).abs() < 0.01, "{slope:e} against {expected:e}");
        // at rest before the edge, at the other rail after it
        assert!((sampled.at(0, -0.5e-12) - VDD).abs() < 1e-6);
        assert!(sampled.at(0, 299e-12).abs() < 1e-3);
        // four stages of 1 fF each on the far node and 2 fF of output capacitance: 16 fF
        let stages: Vec<Receiver> = (0..4).map(|slot| capacitor(slot, 1e-15)).collect();
        let receivers: Vec<(Role, &Receiver)> =
            stages.iter().enumerate().map(|(k, stage)| (Role::Sink(k as u8 + 1), stage)).collect();
        let net = PortNet::new(&lumped(), &[(Role::VictimDriver, 2e-15)], 4).unwrap();
        let sampled = simulate(&net, &drivers, &receivers, &[Role::Sink(4)], -1e-12, 300e-12).unwrap();
        let expected = -SATURATION / 16e-15;
        let slope = falling_slope(&sampled, 0);
        assert!((slope / expected - 1.0).abs() < 0.01, "{slope:e} against {expected:e}");
    }

    #[test]
    fn a_second_inverter_that_does_nothing_changes_nothing_and_one_that_runs_out_stops_by_name() {
        use crate::driver::receiver::Second;
        let model = stage();
        let recording = rising_input();
        let net = PortNet::new(&lumped(), &[], 4).unwrap();
        let driver = Driver { model: &model, input: Input::Wave { recording: &recording, at: 0.0 } };
        let drivers = [(Role::VictimDriver, driver)];
        let ends = vec![-0.5 * VDD, 1.5 * VDD];
        let plane = |[a, c]: [f64; 2]| {
            let values = ends.iter().map(|_| ends.iter().map(|y| a + c * y).collect()).collect();
            Table2::new(ends.clone(), ends.clone(), values).unwrap()
        };
        // the second output held at ground by 1 nS, coupled to nothing
        let idle = Second {
            current: plane([0.0, -1e-9]),
            internal_miller: plane([0.0, 0.0]),
            second_miller: plane([0.0, 0.0]),
            load: plane([1e-15, 0.0]),
            slow: plane([0.0, 0.0]),
            tau: plane([1e-12, 0.0]),
            pin_miller: plane([0.0, 0.0]),
            from_pin: plane([0.0, 0.0]),
        };
        let plain: Vec<Receiver> = (0..4).map(|slot| capacitor(slot, 1e-15)).collect();
        let mut with_second = plain.clone();
        with_second[3].second = Some(idle.clone());
        let run = |stages: &[Receiver]| {
            let receivers: Vec<(Role, &Receiver)> =
                stages.iter().enumerate().map(|(k, stage)| (Role::Sink(k as u8 + 1), stage)).collect();
            simulate(&net, &drivers, &receivers, &[Role::Sink(4)], -1e-12, 300e-12)
        };
        let (a, b) = (run(&plain).unwrap(), run(&with_second).unwrap());
        for (x, y) in a.values[0].iter().zip(&b.values[0]) {
            assert!((x - y).abs() < 1e-12, "{x} against {y}");
        }
        // the pin's fall pushed whole into the second output, which leaves its table at -0.35 V
        let mut runaway = idle;
        runaway.from_pin = plane([1e-15, 0.0]);
        with_second[3].second = Some(runaway);
        let error = format!("{:#}", run(&with_second).unwrap_err());
        assert!(error.contains("net lumped, port sink4") && error.contains("outside the second inverter's"), "{error}");
    }

    // in saturation the edge falls at I over the net's 10 fF and four pins of C1 above the
    // threshold, and of C2 below it; the input moves through a whole time step in twenty phases,
    // so that the threshold falls everywhere within the step that crosses it
    #[test]
    fn two_piece_pins_change_the_slope_at_their_threshold() {
        let model = stage();
        let recording = rising_input();
        let net = PortNet::new(&lumped(), &[], 4).unwrap();
        let level = 0.35;
        let slope = |sampled: &Sampled, from: f64, to: f64| {
            (to - from) / (sampled.crossings(0, to)[0] - sampled.crossings(0, from)[0])
        };
        let expected = |pin: f64| -SATURATION / (10e-15 + 4.0 * pin);
        for (first, second) in [(0.5e-15, 2e-15), (2e-15, 0.5e-15), (1e-15, 1e-15)] {
            let pins: Vec<Receiver> = (0..4)
                .map(|slot| {
                    let direction = crate::circuit::edge::Direction::Fall;
                    Receiver::two_piece("SINK", slot, "tt", VDD, direction, level, [first, second]).unwrap()
                })
                .collect();
            let receivers: Vec<(Role, &Receiver)> =
                pins.iter().enumerate().map(|(k, pin)| (Role::Sink(k as u8 + 1), pin)).collect();
            for phase in 0..20 {
                let at = phase as f64 * STEP / 20.0;
                let driver = Driver { model: &model, input: Input::Wave { recording: &recording, at } };
                let drivers = [(Role::VictimDriver, driver)];
                let sampled = simulate(&net, &drivers, &receivers, &[Role::Sink(4)], -1e-12, 300e-12)
                    .unwrap_or_else(|error| panic!("C1 {first:e}, C2 {second:e}, phase {phase}: {error:#}"));
                assert_eq!(sampled.crossings(0, level).len(), 1);
                let (above, below) = (slope(&sampled, 0.5, 0.45), slope(&sampled, 0.3, 0.25));
                assert!((above / expected(first) - 1.0).abs() < 0.01, "{above:e} against {:e}", expected(first));
                assert!((below / expected(second) - 1.0).abs() < 0.01, "{below:e} against {:e}", expected(second));
            }
        }
    }

    // the output capacitance as the driver's charge at the step's mean bias against the same
    // capacitor in the net: the trapezoidal rule makes both the same equation
    #[test]
    fn the_drivers_output_capacitance_as_charge_or_in_the_net() {
        let recording = rising_input();
        let mut charged = stage();
        charged.capacitances = Capacitances::flat(2e-15, 0.0, VDD).unwrap();
        let run = |model: &CellModel, added: &[(Role, f64)]| {
            let net = PortNet::new(&lumped(), added, 4).unwrap();
            let drivers =
                [(Role::VictimDriver, Driver { model, input: Input::Wave { recording: &recording, at: 0.0 } })];
            simulate(&net, &drivers, &[], &[Role::VictimDriver, Role::Sink(4)], -1e-12, 300e-12).unwrap()
        };
        let (ours, netted) = (run(&charged, &[]), run(&stage(), &[(Role::VictimDriver, 2e-15)]));
        for output in 0..2 {
            for (a, b) in ours.values[output].iter().zip(&netted.values[output]) {
                assert!((a - b).abs() < 1e-9, "{a} against {b}");
            }
        }
        // a Miller capacitance pushes the output against the input's edge
        charged.capacitances = Capacitances::flat(2e-15, 1e-15, VDD).unwrap();
        let miller = run(&charged, &[]);
        let highest = miller.values[0].iter().copied().fold(f64::MIN, f64::max);
        assert!(highest > VDD + 0.01, "{highest}");
    }

    #[test]
    fn a_newton_count_just_past_the_limit_fails_by_name() {
        let model = stage();
        let recording = rising_input();
        let net = PortNet::new(&lumped(), &[], 4).unwrap();
        let drivers =
            [(Role::VictimDriver, Driver { model: &model, input: Input::Wave { recording: &recording, at: 0.0 } })];
        let outputs = [Role::Sink(1)];
        let most = simulate(&net, &drivers, &[], &outputs, -1e-12, 20e-12).unwrap().newton_most;
        assert!(most > 1 && most <= NEWTON_STEPS, "{most}");
        assert!(simulate_limited(&net, &drivers, &[], &outputs, -1e-12, 20e-12, most).is_ok());
        let error = simulate_limited(&net, &drivers, &[], &outputs, -1e-12, 20e-12, most - 1).unwrap_err().to_string();
        assert!(
            error.contains("lumped") && error.contains("did not converge") && error.contains("victim_driver"),
            "{error}"
        );
        assert!(error.contains(" ps"), "{error}");
    }

    #[test]
    fn a_point_outside_the_table_stops_the_run_with_cell_corner_and_time() {
        let model = stage();
        let beyond = crate::driver::Recording {
            wave: Pwl::new(vec![(0.0, 0.0), (1e-12, 1.2 * VDD)]).unwrap(),
            spread: 0.0,
            shift: 0.0,
            load: "none".into(),
            loads: Vec::new(),
        };
        let net = PortNet::new(&lumped(), &[], 4).unwrap();
        let drivers =
            [(Role::VictimDriver, Driver { model: &model, input: Input::Wave { recording: &beyond, at: 0.0 } })];
        let error = format!("{:#}", simulate(&net, &drivers, &[], &[Role::Sink(1)], -1e-12, 20e-12).unwrap_err());
        assert!(
            error.contains("stage at tt") && error.contains("outside the current table") && error.contains(" ps"),
            "{error}"
        );
        // a wire without a driver is refused
        assert!(simulate(&net, &[], &[], &[Role::Sink(1)], -1e-12, 20e-12).is_err());
    }

    #[test]
    fn sampled_crossings_and_values_between_samples() {
        let sampled = Sampled { begin: 1.0, step: 0.5, values: vec![vec![0.0, 1.0, 0.0, 2.0]], newton_most: 1 };
        assert_eq!(sampled.crossings(0, 0.5), vec![1.25, 1.75, 2.125]);
        assert_eq!(sampled.at(0, 1.25), 0.5);
        assert_eq!(sampled.at(0, 0.0), 0.0);
        assert_eq!(sampled.at(0, 9.0), 2.0);
        assert_eq!(sampled.stop(), 2.5);
    }
}
