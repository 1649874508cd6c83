// The testbench on the reduced model: an Arnoldi model of the whole net behind current-source
// drivers (the search's model) or behind Thevenin drivers (the baseline)

use super::pattern::{Activity, Direction, Victim};
use crate::driver::receiver::Receiver;
use crate::driver::solve::{self, Driver, Input, PortNet, Sampled};
use crate::driver::{CellModel, Recording};
use crate::network::{Network, Role};
use crate::reduce::arnoldi;
use crate::reduce::moments::Mna;
use crate::reduce::pade::PoleResidue;
use crate::reduce::response::{self, Pwl, Thresholds};
use anyhow::{Result, anyhow, bail};
use std::collections::HashMap;
use std::sync::{Arc, Mutex};

/// A cell output as a ramp behind a resistance: the ramp starts `offset` after the cell's input
/// crosses its threshold and takes `ramp` from rail to rail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drive {
    pub offset: f64,
    pub ramp: f64,
    pub resistance: f64,
}

/// Drives of the ICG and the buffer for each edge. A held wire keeps the resistance of the edge
/// that pulls it to its level.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DriverSet {
    pub icg: [Drive; 2],
    pub buffer: [Drive; 2],
}

pub fn slot(direction: Direction) -> usize {
    match direction {
        Direction::Rise => 0,
        Direction::Fall => 1,
    }
}

fn pulling(high: bool) -> Direction {
    if high { Direction::Rise } else { Direction::Fall }
}

impl DriverSet {
    pub fn icg(&self, direction: Direction) -> Drive {
        self.icg[slot(direction)]
    }

    pub fn buffer(&self, direction: Direction) -> Drive {
        self.buffer[slot(direction)]
    }

    pub fn check(&self) -> Result<()> {
        for drive in self.icg.iter().chain(&self.buffer) {
            if !(drive.offset.is_finite() && drive.ramp > 0.0 && drive.resistance > 0.0 && drive.resistance.is_finite())
            {
                bail!("driver model {drive:?} is not usable");
            }
        }
        Ok(())
    }
}

/// Arnoldi order of the search model: the reduction's highest order.
pub const ORDER: usize = crate::reduce::LAST_ORDER;
/// Krylov blocks of the current-source model's port-form net, as playback writes it.
pub const PORT_ORDER: usize = crate::reduce::playback::ORDER;
/// Samples of each waveform between the first source edge and the stop time.
pub const SAMPLES: usize = 2000;
/// The skew window reaches from these shares of each transition.
pub const WINDOW_LOW: f64 = 0.02;
pub const WINDOW_HIGH: f64 = 0.98;
/// The stop time leaves this many of the slowest time constants after the last source edge.
pub const SETTLING_TIMES: f64 = 5.0;

/// One point of the testbench: what the victim does, and each aggressor's activity and skew
/// (its input threshold crossing after the ICG's CLK crossing).
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub victim: Victim,
    pub activities: Vec<Activity>,
    pub skews: Vec<f64>,
}

impl Stimulus {
    pub fn quiet(victim: Victim, aggressors: usize) -> Stimulus {
        Stimulus { victim, activities: vec![Activity::Quiet; aggressors], skews: vec![0.0; aggressors] }
    }

    /// Edge of aggressor k, or None while it is quiet.
    pub fn aggressor_edge(&self, k: usize) -> Option<Direction> {
        self.activities[k].edge(self.victim.reference())
    }

    /// Level of a quiet aggressor: the victim's starting level.
    pub fn quiet_high(&self) -> bool {
        self.victim.starts_high()
    }
}

/// The roles of the outputs, in the order of `outputs`.
pub fn output_roles(network: &Network) -> Vec<Role> {
    let mut roles = vec![Role::VictimDriver];
    roles.extend((1..=Role::SINKS).map(Role::Sink));
    for k in 1..=network.aggressors() {
        roles.extend([Role::AggressorDriver(k), Role::AggressorFar(k)]);
    }
    roles
}

/// Outputs of the model, in this order: the ICG output, the four sink pins, then the near and
/// far end of each aggressor.
pub fn outputs(network: &Network) -> Result<Vec<usize>> {
    let mut nodes = vec![network.port(Role::VictimDriver)?];
    for index in 1..=Role::SINKS {
        nodes.push(network.port(Role::Sink(index))?);
    }
    for k in 1..=network.aggressors() {
        nodes.push(network.port(Role::AggressorDriver(k))?);
        nodes.push(network.port(Role::AggressorFar(k))?);
    }
    Ok(nodes)
}

pub const GCLK: usize = 0;
pub fn pin(index: usize) -> usize {
    index
}
pub fn aggressor_near(k: usize) -> usize {
    5 + 2 * k
}
pub fn aggressor_far(k: usize) -> usize {
    6 + 2 * k
}

/// A transfer with real poles in the form its ramp response needs: a = k / p and b = 1 / p.
/// Congruence keeps the poles of an RC network real, so the complex form is not needed here.
#[derive(Debug, Clone)]
pub struct RealTransfer {
    poles: Vec<f64>,
    a: Vec<f64>,
    b: Vec<f64>,
    dc: f64,
    slowest: f64,
}

impl RealTransfer {
    fn new(model: &PoleResidue) -> Result<RealTransfer> {
        let mut transfer =
            RealTransfer { poles: Vec::new(), a: Vec::new(), b: Vec::new(), dc: model.dc(), slowest: model.slowest() };
        for (p, k) in model.poles.iter().zip(&model.residues) {
            if p.im.abs() > 1e-9 * p.re.abs() || k.im.abs() > 1e-9 * k.re.abs().max(1e-30) || !(p.re < 0.0) {
                bail!("the reduced model has a pole {p} that is not real and negative");
            }
            transfer.poles.push(p.re);
            transfer.a.push(k.re / p.re);
            transfer.b.push(1.0 / p.re);
        }
        Ok(transfer)
    }

    /// Response to the unit ramp t u(t).
    fn ramp(&self, t: f64) -> f64 {
        if t <= 0.0 {
            return 0.0;
        }
        let mut sum = 0.0;
        for i in 0..self.poles.len() {
            sum += self.a[i] * (self.b[i] * ((self.poles[i] * t).exp() - 1.0) - t);
        }
        sum
    }

    /// Response to a waveform of one level or one ramp.
    fn respond(&self, source: &Pwl, t: f64) -> f64 {
        let (t0, v0) = source.points[0];
        let mut value = v0 * self.dc;
        if let Some(&(t1, v1)) = source.points.get(1) {
            let slope = (v1 - v0) / (t1 - t0);
            value += slope * (self.ramp(t - t0) - self.ramp(t - t1));
        }
        value
    }
}

type Transfers = Arc<Vec<Vec<RealTransfer>>>;

/// The current-source drivers of one net at one corner: both cells' models, their stage inputs
/// recorded on the layer's training loads and mixed for the load of each wire, and the sink
/// clock pins as input stages.
#[derive(Debug, Clone)]
pub struct CurrentDrivers {
    pub icg: CellModel,
    pub buffer: CellModel,
    pub icg_inputs: [Recording; 2],
    /// aggressor k's stage inputs at index k - 1
    pub buffer_inputs: Vec<[Recording; 2]>,
    /// the pin model of sink k at index k - 1: its input stage, with its second inverter where the
    /// stage of one inverter misses the fixture, or one capacitance where both miss
    pub receivers: Vec<Receiver>,
}

impl CurrentDrivers {
    /// The drivers of `network` on `layer`. The ICG's stage input is mixed for the victim's wire
    /// with the sinks' pins, which the training loads leave open, and each aggressor's for its
    /// own wire.
    pub fn of(models: &crate::driver::Models, layer: &str, network: &Network) -> Result<CurrentDrivers> {
        let inputs = models.inputs(layer)?;
        let mixed = |recordings: &[Recording; 2], capacitance: f64, what: String| -> Result<[Recording; 2]> {
            Ok([recordings[0].at_load(capacitance, &what)?, recordings[1].at_load(capacitance, &what)?])
        };
        let victim = network.wire_capacitance(0)? + models.pin_capacitance();
        let icg_inputs =
            mixed(&inputs.icg, victim, format!("{}: stage input of {} on the victim", network.name, models.icg.cell))?;
        let buffer_inputs = (1..=network.aggressors())
            .map(|k| {
                let what = format!("{}: stage input of {} on aggressor {k}", network.name, models.buffer.cell);
                mixed(&inputs.buffer, network.wire_capacitance(k)?, what)
            })
            .collect::<Result<_>>()?;
        Ok(CurrentDrivers {
            icg: models.icg.clone(),
            buffer: models.buffer.clone(),
            icg_inputs,
            buffer_inputs,
            receivers: models.pin_models()?,
        })
    }

    /// Each wire's stage input for a stimulus, the victim's first: the recording of its edge
    /// placed at its skew, or the level that holds it.
    pub fn inputs(&self, stimulus: &Stimulus) -> Vec<Input<'_>> {
        let mut inputs = vec![match stimulus.victim {
            Victim::Switch(direction) => Input::Wave { recording: &self.icg_inputs[slot(direction)], at: 0.0 },
            Victim::Hold { high } => Input::Level(Self::hold(&self.icg_inputs, high)),
        }];
        for k in 0..stimulus.activities.len() {
            let recorded = &self.buffer_inputs[k];
            inputs.push(match stimulus.aggressor_edge(k) {
                Some(edge) => Input::Wave { recording: &recorded[slot(edge)], at: stimulus.skews[k] },
                None => Input::Level(Self::hold(recorded, stimulus.quiet_high())),
            });
        }
        inputs
    }

    /// The stage input that holds a cell's output high or low: where its rising output edge ends
    /// or starts.
    pub fn hold(inputs: &[Recording; 2], high: bool) -> f64 {
        if high { inputs[0].last() } else { inputs[0].first() }
    }
}

/// The driver model in front of the reduced net.
#[derive(Debug, Clone)]
pub enum Engine {
    Thevenin(DriverSet),
    Current(Arc<CurrentDrivers>),
}

impl Engine {
    pub fn name(&self) -> &'static str {
        match self {
            Engine::Thevenin(_) => "Thevenin",
            Engine::Current(_) => "current source",
        }
    }
}

pub struct NetModel {
    pub network: Network,
    pub vdd: f64,
    /// the header's thresholds for a rising and a falling edge
    pub thresholds: [Thresholds; 2],
    pub engine: Engine,
    outputs: Vec<usize>,
    cache: Mutex<HashMap<Vec<u64>, Transfers>>,
    /// the current-source model's reduced net with a port at every driver and sink
    port_net: Mutex<Option<Arc<PortNet>>>,
}

enum Kind {
    Closed { transfers: Transfers, sources: Vec<Pwl> },
    Sampled(Sampled),
}

/// Waveforms of one stimulus: every output as a sum of ramp responses, or sampled by the
/// current-source model's solver.
pub struct Waveforms {
    kind: Kind,
    pub begin: f64,
    pub stop: f64,
}

impl Waveforms {
    pub fn at(&self, output: usize, t: f64) -> f64 {
        match &self.kind {
            Kind::Closed { transfers, sources } => {
                transfers[output].iter().zip(sources).map(|(transfer, source)| transfer.respond(source, t)).sum()
            }
            Kind::Sampled(sampled) => sampled.at(output, t),
        }
    }

    /// Every time at which `output` crosses `level`: refined by bisection in the closed form,
    /// by linear interpolation between the solver's samples.
    pub fn crossings(&self, output: usize, level: f64) -> Vec<f64> {
        match &self.kind {
            Kind::Closed { .. } => {
                response::crossings_between(&|t| self.at(output, t), level, self.begin, self.stop, SAMPLES)
            }
            Kind::Sampled(sampled) => sampled.crossings(output, level),
        }
    }

    /// How far `output` goes back past `level` after `from`, against the direction of an edge
    /// that rises or falls through it; zero where it never does.
    pub fn dip(&self, output: usize, level: f64, rising: bool, from: f64) -> f64 {
        match &self.kind {
            Kind::Closed { .. } => {
                let step = (self.stop - from) / SAMPLES as f64;
                dip((0..=SAMPLES).map(|k| self.at(output, from + k as f64 * step)), level, rising)
            }
            Kind::Sampled(sampled) => {
                let first = ((from - sampled.begin) / sampled.step).ceil().max(0.0) as usize;
                dip(sampled.values[output].iter().skip(first).copied(), level, rising)
            }
        }
    }
}

/// How far `values` go back past `level` against an edge that rises or falls through it; zero
/// where they never do.
pub fn dip(values: impl Iterator<Item = f64>, level: f64, rising: bool) -> f64 {
    values.map(|v| if rising { level - v } else { v - level }).fold(0.0, f64::max)
}

/// Delay from the ICG's CLK threshold to each sink pin's last threshold crossing, the ICG output's
/// last crossing, slews and crossing counts.
#[derive(Debug, Clone, PartialEq)]
pub struct SwitchFigures {
    pub gclk: f64,
    pub delays: [f64; 4],
    pub slews: [f64; 4],
    pub crossings: [usize; 4],
    /// how far each pin dips back past its threshold after its first crossing
    pub dips: [f64; 4],
}

/// Glitch at the ICG output and at each sink pin, as the excursion towards the other rail
/// (negative when the victim is pushed past its own rail) and its width at half of it.
#[derive(Debug, Clone, PartialEq)]
pub struct HoldFigures {
    pub peaks: [f64; 5],
    pub widths: [f64; 5],
    pub times: [f64; 5],
}

fn bits(values: &[f64]) -> Vec<u64> {
    values.iter().map(|value| value.to_bits()).collect()
}

impl NetModel {
    pub fn new(network: Network, vdd: f64, thresholds: [Thresholds; 2], engine: Engine) -> Result<NetModel> {
        network.validate()?;
        if let Engine::Thevenin(drivers) = &engine {
            drivers.check()?;
        }
        let outputs = outputs(&network)?;
        Ok(NetModel {
            network,
            vdd,
            thresholds,
            engine,
            outputs,
            cache: Mutex::new(HashMap::new()),
            port_net: Mutex::new(None),
        })
    }

    fn thevenin(&self) -> Result<&DriverSet> {
        match &self.engine {
            Engine::Thevenin(drivers) => Ok(drivers),
            Engine::Current(_) => bail!("net {}: the current-source model has no Thevenin drives", self.network.name),
        }
    }

    /// The bare net with a port at every driver and every sink; the drivers' capacitances and
    /// the sink pins' stages, which depend on the bias, are the solver's at their ports.
    fn port_net(&self) -> Result<Arc<PortNet>> {
        if let Some(found) = self.port_net.lock().unwrap().as_ref() {
            return Ok(found.clone());
        }
        let net = Arc::new(PortNet::new(&self.network, &[], PORT_ORDER)?);
        *self.port_net.lock().unwrap() = Some(net.clone());
        Ok(net)
    }

    /// The current-source model's waveforms of one stimulus, sampled at the solver's step from
    /// the first input's start to SETTLING_TIMES of the slowest mode after the last one settles.
    fn sampled(&self, drivers: &CurrentDrivers, stimulus: &Stimulus) -> Result<Waveforms> {
        let net = self.port_net()?;
        let inputs = drivers.inputs(stimulus);
        let begin = inputs.iter().map(Input::start).fold(f64::INFINITY, f64::min).min(0.0) - 1e-12;
        let settled = inputs.iter().map(Input::settled).fold(0.0, f64::max);
        let stop = settled + SETTLING_TIMES * net.slowest();
        let cells: Vec<(Role, Driver)> = inputs
            .iter()
            .enumerate()
            .map(|(k, input)| {
                if k == 0 {
                    (Role::VictimDriver, Driver { model: &drivers.icg, input: *input })
                } else {
                    (Role::AggressorDriver(k as u8), Driver { model: &drivers.buffer, input: *input })
                }
            })
            .collect();
        if drivers.receivers.len() != usize::from(Role::SINKS) {
            bail!("net {}: {} sink stages for {} sinks", self.network.name, drivers.receivers.len(), Role::SINKS);
        }
        let receivers: Vec<(Role, &Receiver)> =
            drivers.receivers.iter().enumerate().map(|(k, receiver)| (Role::Sink(k as u8 + 1), receiver)).collect();
        let sampled = solve::simulate(&net, &cells, &receivers, &output_roles(&self.network), begin, stop)?;
        Ok(Waveforms { kind: Kind::Sampled(sampled), begin, stop })
    }

    pub fn aggressors(&self) -> usize {
        usize::from(self.network.aggressors())
    }

    fn resistances(&self, drivers: &DriverSet, stimulus: &Stimulus) -> Vec<f64> {
        let victim = match stimulus.victim {
            Victim::Switch(direction) => drivers.icg(direction),
            Victim::Hold { high } => drivers.icg(pulling(high)),
        };
        let mut resistances = vec![victim.resistance];
        for k in 0..stimulus.activities.len() {
            let edge = stimulus.aggressor_edge(k).unwrap_or(pulling(stimulus.quiet_high()));
            resistances.push(drivers.buffer(edge).resistance);
        }
        resistances
    }

    fn transfers(&self, resistances: &[f64]) -> Result<Transfers> {
        let key = bits(resistances);
        if let Some(found) = self.cache.lock().unwrap().get(&key) {
            return Ok(found.clone());
        }
        let mna = Mna::new(&self.network, resistances)?;
        let sources: Vec<usize> = (0..resistances.len()).collect();
        let reduced = arnoldi::project(&mna, &sources, &self.outputs, ORDER)?;
        let transfers = Arc::new(
            reduced
                .transfers
                .iter()
                .map(|row| row.iter().map(RealTransfer::new).collect::<Result<Vec<_>>>())
                .collect::<Result<Vec<_>>>()?,
        );
        self.cache.lock().unwrap().insert(key, transfers.clone());
        Ok(transfers)
    }

    /// Source waveforms with the ICG's CLK threshold crossing at t = 0.
    fn sources(&self, drivers: &DriverSet, stimulus: &Stimulus) -> Vec<Pwl> {
        let ramp = |drive: Drive, start: f64, direction: Direction| {
            let (from, to) = direction.levels();
            Pwl::ramp(start + drive.offset, drive.ramp, from * self.vdd, to * self.vdd)
        };
        let level = |high: bool| Pwl { points: vec![(0.0, if high { self.vdd } else { 0.0 })] };
        let mut sources = vec![match stimulus.victim {
            Victim::Switch(direction) => ramp(drivers.icg(direction), 0.0, direction),
            Victim::Hold { high } => level(high),
        }];
        for k in 0..stimulus.activities.len() {
            sources.push(match stimulus.aggressor_edge(k) {
                Some(edge) => ramp(drivers.buffer(edge), stimulus.skews[k], edge),
                None => level(stimulus.quiet_high()),
            });
        }
        sources
    }

    pub fn waveforms(&self, stimulus: &Stimulus) -> Result<Waveforms> {
        if stimulus.activities.len() != self.aggressors() || stimulus.skews.len() != self.aggressors() {
            bail!(
                "net {} has {} aggressors, the stimulus {}",
                self.network.name,
                self.aggressors(),
                stimulus.activities.len()
            );
        }
        if stimulus.skews.iter().any(|skew| !skew.is_finite()) {
            bail!("skew {:?} is not finite", stimulus.skews);
        }
        if let Engine::Current(drivers) = &self.engine {
            return self.sampled(drivers, stimulus);
        }
        let drivers = self.thevenin()?;
        let transfers = self.transfers(&self.resistances(drivers, stimulus))?;
        let sources = self.sources(drivers, stimulus);
        let slowest = transfers.iter().flatten().map(|transfer| transfer.slowest).fold(0.0, f64::max);
        let begin = sources.iter().map(|source| source.points[0].0).fold(0.0, f64::min) - 1e-12;
        let last_edge = sources.iter().map(|source| source.points.last().unwrap().0).fold(0.0, f64::max);
        Ok(Waveforms { kind: Kind::Closed { transfers, sources }, begin, stop: last_edge + SETTLING_TIMES * slowest })
    }

    /// Figures of a point whose victim switches.
    pub fn switch_figures(&self, stimulus: &Stimulus) -> Result<SwitchFigures> {
        let Victim::Switch(direction) = stimulus.victim else { bail!("the victim does not switch") };
        let waves = self.waveforms(stimulus)?;
        let thresholds = self.thresholds[slot(direction)];
        let level = |share: f64| share * self.vdd;
        let last = |output: usize, share: f64, what: &str| -> Result<(f64, usize)> {
            let found = waves.crossings(output, level(share));
            found.last().map(|t| (*t, found.len())).ok_or_else(|| {
                anyhow!("{}: {what} never crosses {:.0}% in the reduced model", self.network.name, share * 100.0)
            })
        };
        let (gclk, _) = last(GCLK, thresholds.output, "the ICG output")?;
        let mut figures = SwitchFigures { gclk, delays: [0.0; 4], slews: [0.0; 4], crossings: [0; 4], dips: [0.0; 4] };
        for index in 1..=4 {
            let (arrival, count) = last(pin(index), thresholds.input, &format!("sink{index}"))?;
            if count > 1 {
                let first = waves.crossings(pin(index), level(thresholds.input))[0];
                figures.dips[index - 1] =
                    waves.dip(pin(index), level(thresholds.input), direction == Direction::Rise, first);
            }
            let (low, _) = last(pin(index), thresholds.lower, &format!("sink{index}"))?;
            let (high, _) = last(pin(index), thresholds.upper, &format!("sink{index}"))?;
            figures.delays[index - 1] = arrival;
            figures.crossings[index - 1] = count;
            figures.slews[index - 1] = (high - low).abs() / thresholds.derate;
        }
        Ok(figures)
    }

    /// Figures of a point whose victim is held.
    pub fn hold_figures(&self, stimulus: &Stimulus) -> Result<HoldFigures> {
        let Victim::Hold { high } = stimulus.victim else { bail!("the victim is not held") };
        let waves = self.waveforms(stimulus)?;
        let (rail, towards) = if high { (self.vdd, -1.0) } else { (0.0, 1.0) };
        let mut figures = HoldFigures { peaks: [0.0; 5], widths: [0.0; 5], times: [0.0; 5] };
        for place in 0..5 {
            let excursion = |t: f64| towards * (waves.at(place, waves.begin + t) - rail);
            let glitch = response::glitch_sampled(&excursion, waves.stop - waves.begin)?;
            figures.peaks[place] = glitch.peak;
            figures.widths[place] = glitch.width;
            figures.times[place] = waves.begin + glitch.time;
        }
        Ok(figures)
    }

    /// Skews at which aggressor k's transition, somewhere on its wire, overlaps the victim's
    /// transition at some sink, from the quiet victim's edge and the aggressor switching alone.
    pub fn skew_window(&self, victim: Direction, k: usize, edge: Direction) -> Result<(f64, f64)> {
        let aggressors = self.aggressors();
        let quiet = Stimulus::quiet(Victim::Switch(victim), aggressors);
        let waves = self.waveforms(&quiet)?;
        let (from, to) = victim.levels();
        let share = |s: f64| (from + s * (to - from)) * self.vdd;
        let mut first = f64::INFINITY;
        let mut last = f64::NEG_INFINITY;
        for index in 1..=4 {
            let early = waves.crossings(pin(index), share(WINDOW_LOW));
            let late = waves.crossings(pin(index), share(WINDOW_HIGH));
            let (Some(early), Some(late)) = (early.first(), late.last()) else {
                bail!("{}: sink{index} does not complete its edge in the reduced model", self.network.name);
            };
            first = first.min(*early);
            last = last.max(*late);
        }
        let (start, end) = self.aggressor_span(victim == Direction::Fall, k, edge)?;
        Ok((first - end, last - start))
    }

    /// When aggressor k's transition starts at its near end and ends at its far end, switching
    /// alone at zero skew with the victim held at its starting level.
    pub fn aggressor_span(&self, victim_high: bool, k: usize, edge: Direction) -> Result<(f64, f64)> {
        let aggressors = self.aggressors();
        let mut alone = Stimulus::quiet(Victim::Hold { high: victim_high }, aggressors);
        alone.activities[k] = if edge == alone.victim.reference() { Activity::With } else { Activity::Against };
        let waves = self.waveforms(&alone)?;
        let (from, to) = edge.levels();
        let share = |s: f64| (from + s * (to - from)) * self.vdd;
        let start = waves.crossings(aggressor_near(k), share(WINDOW_LOW));
        let end = waves.crossings(aggressor_far(k), share(WINDOW_HIGH));
        match (start.first(), end.last()) {
            (Some(start), Some(end)) => Ok((*start, *end)),
            _ => bail!("{}: aggressor {} does not complete its edge in the reduced model", self.network.name, k + 1),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::reduce::pade::Complex64;

    fn model(poles: &[(f64, f64)]) -> PoleResidue {
        PoleResidue {
            poles: poles.iter().map(|(p, _)| Complex64::new(*p, 0.0)).collect(),
            residues: poles.iter().map(|(_, k)| Complex64::new(*k, 0.0)).collect(),
        }
    }

    #[test]
    fn real_form_matches_the_closed_form() {
        let exact = model(&[(-2e10, 1.5e10), (-7e10, 0.5e10), (-3e11, -0.2e11)]);
        let real = RealTransfer::new(&exact).unwrap();
        for source in
            [Pwl::ramp(10e-12, 25e-12, 0.0, 0.7), Pwl::ramp(-5e-12, 20e-12, 0.7, 0.0), Pwl { points: vec![(0.0, 0.7)] }]
        {
            for t in [-20e-12, 0.0, 12e-12, 30e-12, 34.9e-12, 80e-12, 400e-12] {
                let (a, b) = (real.respond(&source, t), response::closed_form(&exact, &source, t));
                assert!((a - b).abs() < 1e-12, "t {t:e}: {a} against {b}");
            }
        }
    }

    #[test]
    fn complex_or_unstable_poles_are_refused() {
        let mut complex = model(&[(-2e10, 1e10)]);
        complex.poles[0].im = 1e10;
        assert!(RealTransfer::new(&complex).is_err());
        assert!(RealTransfer::new(&model(&[(1e10, 1e10)])).is_err());
    }
}
