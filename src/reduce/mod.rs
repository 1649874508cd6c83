// Reduced models of a driven net: moments, two-pole and Arnoldi models, pi model and noise

pub mod arnoldi;
pub mod band;
pub mod benchmark;
pub mod cli;
pub mod linear;
pub mod moments;
pub mod pade;
pub mod pi;
pub mod playback;
pub mod response;
pub mod run;

use crate::network::{Network, Role};
use anyhow::{Context, Result, anyhow, bail};
use moments::Mna;
use pade::{Fit, PoleResidue, Rational, Verdict};
use response::{Edge, Glitch, Pwl, Thresholds};
use serde::Deserialize;
use std::path::Path;

/// The linear drivers: a ramp behind a resistance for a switching wire, a resistance to its
/// rail for a quiet one. The fitted values of the cells come with the testbench.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Drivers {
    pub victim: VictimDriver,
    pub aggressor: AggressorDriver,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct VictimDriver {
    pub resistance_ohm: f64,
    pub hold_ohm: f64,
    /// source ramp, 0 to 100%
    pub ramp_ps: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AggressorDriver {
    pub resistance_ohm: f64,
    pub ramp_ps: f64,
}

impl Drivers {
    pub fn parse(text: &str) -> Result<Drivers> {
        let drivers: Drivers = toml::from_str(text)?;
        drivers.check()?;
        Ok(drivers)
    }

    pub fn read(path: &Path) -> Result<Drivers> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("driver file {} is missing", path.display()))?;
        Drivers::parse(&text).with_context(|| format!("driver file {}", path.display()))
    }

    pub fn check(&self) -> Result<()> {
        for (name, value) in [
            ("victim.resistance_ohm", self.victim.resistance_ohm),
            ("victim.hold_ohm", self.victim.hold_ohm),
            ("victim.ramp_ps", self.victim.ramp_ps),
            ("aggressor.resistance_ohm", self.aggressor.resistance_ohm),
            ("aggressor.ramp_ps", self.aggressor.ramp_ps),
        ] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{name} = {value} is not a positive number");
            }
        }
        Ok(())
    }

    /// Driver resistance of every wire while the victim switches and the aggressors are quiet.
    pub fn switching(&self, aggressors: u8) -> Vec<f64> {
        let mut resistances = vec![self.victim.resistance_ohm];
        resistances.extend((0..aggressors).map(|_| self.aggressor.resistance_ohm));
        resistances
    }

    /// Driver resistance of every wire while the victim is held and the aggressors switch.
    pub fn holding(&self, aggressors: u8) -> Vec<f64> {
        let mut resistances = vec![self.victim.hold_ohm];
        resistances.extend((0..aggressors).map(|_| self.aggressor.resistance_ohm));
        resistances
    }
}

/// The Arnoldi model is raised from this order by one until its figures settle.
pub const FIRST_ORDER: usize = 3;
pub const LAST_ORDER: usize = 10;
/// Largest change of a 50% delay and of a glitch peak from one order to the next that counts
/// as settled.
pub const DELAY_SETTLED: f64 = 0.1e-12;
pub const GLITCH_SETTLED: f64 = 0.5e-3;
/// The two-pole delay and slew are published where they lie this close to the settled Arnoldi
/// model: a tenth of the mission's delay bound (5% or 2 ps), as the glitch budget gives the
/// reduction a tenth of its 10 mV.
pub fn two_pole_share(arnoldi: f64) -> f64 {
    (0.005 * arnoldi.abs()).max(0.2e-12)
}
/// Largest difference, in volts, between the closed-form ramp response and the numerical
/// convolution of every reported model, checked at times spread evenly over the source ramp and
/// over the whole stop time (CONVOLUTION_POINTS, each way).
pub const CONVOLUTION_AGREEMENT: f64 = 0.1e-3;
pub const CONVOLUTION_POINTS: (usize, usize) = (8, 16);
/// Relative difference allowed between the moments used by the fit and those of path tracing.
pub const MOMENT_AGREEMENT: f64 = 1e-9;
/// Stop time of a response: the source ramp plus this many of the slowest time constant.
pub const SETTLING: f64 = 10.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Model {
    TwoPole,
    Arnoldi(usize),
}

impl Model {
    pub fn name(self) -> String {
        match self {
            Model::TwoPole => "two-pole".into(),
            Model::Arnoldi(order) => format!("Arnoldi {order}"),
        }
    }
}

#[derive(Debug, Clone)]
pub struct SinkDelay {
    pub sink: u8,
    pub elmore: f64,
    /// m0 to m3 from MNA, from path tracing, and as the [1/2] fit used them
    pub moments: [f64; 4],
    pub traced: [f64; 4],
    pub used: [f64; 4],
    pub all_pole: Result<Verdict, String>,
    pub two_pole: Result<Verdict, String>,
    /// the stable two-pole model's edge, or why there is none
    pub two_pole_edge: Result<Edge, String>,
    pub arnoldi: Edge,
    pub published: Edge,
    pub model: Model,
    /// why the two-pole model is not the published one
    pub fallback: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Place {
    Near,
    Sink(u8),
}

impl Place {
    pub fn name(self) -> String {
        match self {
            Place::Near => "near end".into(),
            Place::Sink(index) => format!("sink{index}"),
        }
    }

    pub fn role(self) -> Role {
        match self {
            Place::Near => Role::VictimDriver,
            Place::Sink(index) => Role::Sink(index),
        }
    }

    pub const ALL: [Place; 5] = [Place::Near, Place::Sink(1), Place::Sink(2), Place::Sink(3), Place::Sink(4)];
}

/// Noise on the held victim with every aggressor rising at once, by superposition.
#[derive(Debug, Clone)]
pub struct NoiseNode {
    pub place: Place,
    pub arnoldi: Glitch,
    pub per_aggressor: Vec<Glitch>,
    pub two_pole: Result<Glitch, String>,
}

#[derive(Debug, Clone)]
pub struct Reduction {
    pub net: String,
    pub aggressors: u8,
    pub vdd: f64,
    pub drivers: Drivers,
    pub delay_stop: f64,
    pub noise_stop: f64,
    pub delay_order: usize,
    pub noise_order: usize,
    pub sinks: Vec<SinkDelay>,
    pub pi: pi::Pi,
    pub noise: Vec<NoiseNode>,
    /// the settled Arnoldi models: victim driver to each sink, and all aggressors to each place
    pub delay_models: Vec<PoleResidue>,
    pub noise_models: Vec<PoleResidue>,
    /// largest difference between the closed-form and the convolved responses, in volts
    pub convolution_gap: f64,
}

impl Reduction {
    /// Sinks whose [1/2] fit passes the stability check.
    pub fn two_pole_stable(&self) -> usize {
        self.sinks.iter().filter(|sink| sink.two_pole.as_ref().is_ok_and(Verdict::stable)).count()
    }

    /// Sinks whose published delay is the two-pole model's.
    pub fn two_pole_published(&self) -> usize {
        self.sinks.iter().filter(|sink| sink.model == Model::TwoPole).count()
    }

    /// Sinks whose moments, as the fit used them, differ from path tracing.
    pub fn moment_disagreements(&self) -> Vec<String> {
        let mut found = Vec::new();
        for sink in &self.sinks {
            for q in 0..4 {
                let (used, traced) = (sink.used[q], sink.traced[q]);
                if !((used - traced).abs() <= MOMENT_AGREEMENT * traced.abs()) {
                    found.push(format!(
                        "{} sink{}: m{q} used by the fit is {used:e}, path tracing gives {traced:e}",
                        self.net, sink.sink
                    ));
                }
            }
        }
        found
    }
}

pub struct Setup {
    pub vdd: f64,
    pub thresholds: Thresholds,
    pub drivers: Drivers,
}

fn source(vdd: f64, ramp: f64) -> Pwl {
    Pwl::ramp(0.0, ramp, 0.0, vdd)
}

/// Edges at every sink from one model per sink.
fn edges(models: &[PoleResidue], setup: &Setup, stop: f64) -> Result<Vec<Edge>> {
    let drive = source(setup.vdd, setup.drivers.victim.ramp_ps * 1e-12);
    models
        .iter()
        .map(|model| {
            let response = response::Curve::response(model, &drive);
            response::edge(&response, &drive, setup.vdd, &setup.thresholds, stop)
        })
        .collect()
}

/// Glitch at every output, per aggressor and for all aggressors at once.
fn glitches(transfers: &[Vec<PoleResidue>], setup: &Setup, stop: f64) -> Result<Vec<(Glitch, Vec<Glitch>)>> {
    let drive = source(setup.vdd, setup.drivers.aggressor.ramp_ps * 1e-12);
    transfers
        .iter()
        .map(|row| {
            let singles = row.iter().map(|model| glitch_of(model, &drive, stop)).collect::<Result<Vec<_>>>()?;
            let all = PoleResidue::sum(row);
            Ok((glitch_of(&all, &drive, stop)?, singles))
        })
        .collect()
}

// The curve that gives the figures against the numerical convolution
fn convolution_gap_of(model: &PoleResidue, drive: &Pwl, stop: f64) -> f64 {
    let curve = response::Curve::response(model, drive);
    let ramp = drive.points.last().map_or(0.0, |point| point.0);
    let during = (1..=CONVOLUTION_POINTS.0).map(|step| ramp * step as f64 / CONVOLUTION_POINTS.0 as f64);
    let over = (0..=CONVOLUTION_POINTS.1).map(|step| stop * step as f64 / CONVOLUTION_POINTS.1 as f64);
    during.chain(over).map(|t| (curve.at(t) - response::convolution(model, drive, t)).abs()).fold(0.0, worse)
}

/// Fails where the closed form and the convolution differ by more than CONVOLUTION_AGREEMENT.
pub fn check_convolution(net: &str, gap: f64) -> Result<()> {
    if !(gap <= CONVOLUTION_AGREEMENT) {
        bail!(
            "net {net}: the closed-form ramp response and the numerical convolution differ by {:.4} mV (limit {:.1} mV)",
            gap * 1e3,
            CONVOLUTION_AGREEMENT * 1e3
        );
    }
    Ok(())
}

/// The larger of two differences; a NaN wins, so that it cannot pass a limit.
pub fn worse(a: f64, b: f64) -> f64 {
    if a.is_nan() || b.is_nan() { f64::NAN } else { a.max(b) }
}

fn glitch_of(model: &PoleResidue, drive: &Pwl, stop: f64) -> Result<Glitch> {
    response::glitch(&response::Curve::response(model, drive), stop)
}

/// Raises the Arnoldi order from FIRST_ORDER until `figures` have moved less than `settled` on
/// each of the last two raises. One quiet raise is not enough: on M5_L400_S1p0_A2 the near-end
/// glitch moved 0.2 mV from order 5 to 6 while still 1.8 mV off its settled value.
pub fn settle<T>(
    what: &str,
    unit: (&str, f64),
    settled: f64,
    mut build: impl FnMut(usize) -> Result<(T, Vec<(String, f64)>)>,
) -> Result<(usize, T)> {
    let (_, mut previous) = build(FIRST_ORDER)?;
    // largest move of each raise, with the figure that made it
    let mut moves: Vec<(f64, String, usize)> = Vec::new();
    for order in FIRST_ORDER + 1..=LAST_ORDER {
        let (kept, figures) = build(order)?;
        if let Some((label, value)) = figures.iter().find(|(_, value)| !value.is_finite()) {
            bail!("the Arnoldi {what} at order {order}: {label} is {value}");
        }
        let largest = figures
            .iter()
            .zip(&previous)
            .map(|((label, a), (_, b))| ((a - b).abs(), label.clone(), order))
            .fold((0.0, String::new(), order), |best, next| if next.0 > best.0 { next } else { best });
        moves.push(largest);
        if moves.len() >= 2 && moves[moves.len() - 2..].iter().all(|(moved, _, _)| *moved < settled) {
            return Ok((order, kept));
        }
        previous = figures;
    }
    let (name, scale) = unit;
    let (moved, label, order) = moves[moves.len() - 2..]
        .iter()
        .fold((0.0, String::new(), 0), |best, next| if next.0 > best.0 { next.clone() } else { best });
    Err(anyhow::Error::new(Unsettled(format!(
        "the Arnoldi {what} does not settle by order {LAST_ORDER}: {label} moved {:.3} {name} from order {} to \
         {order}, more than {:.3} {name}",
        moved * scale,
        order - 1,
        settled * scale
    ))))
}

/// An Arnoldi model that has not settled by the last order.
#[derive(Debug)]
pub struct Unsettled(pub String);

impl std::fmt::Display for Unsettled {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        formatter.write_str(&self.0)
    }
}

impl std::error::Error for Unsettled {}

/// Every model and figure of a net, without the convolution check.
pub fn reduce_models(network: &Network, setup: &Setup) -> Result<Reduction> {
    network.validate()?;
    let aggressors = network.aggressors();
    let drivers = setup.drivers;
    let sinks: Vec<usize> = (1..=Role::SINKS).map(|index| network.port(Role::Sink(index))).collect::<Result<_>>()?;

    // victim switching, aggressors quiet
    let switching = drivers.switching(aggressors);
    let mna = Mna::new(network, &switching)?;
    let all = mna.moments(0, 4)?;
    let traced = moments::path_tracing(network, &switching, 0, 4)?;
    let elmore = moments::elmore(network, &switching, 0)?;
    let krylov = arnoldi::Krylov::new(&mna, &[0], &sinks, LAST_ORDER)?;
    let first = krylov.reduce(FIRST_ORDER)?;
    let slowest = first.transfers.iter().map(|row| row[0].slowest()).fold(0.0, f64::max);
    let delay_stop = drivers.victim.ramp_ps * 1e-12 + SETTLING * slowest;

    let (delay_order, (delay_models, arnoldi_edges)) = settle("delay", ("ps", 1e12), DELAY_SETTLED, |order| {
        let reduced = krylov.reduce(order)?;
        let models: Vec<PoleResidue> = reduced.transfers.iter().map(|row| row[0].clone()).collect();
        let found = edges(&models, setup, delay_stop)?;
        let delays =
            found.iter().enumerate().map(|(index, edge)| (format!("sink{} delay", index + 1), edge.delay)).collect();
        Ok(((models, found), delays))
    })
    .with_context(|| format!("net {}", network.name))?;

    let mut sink_delays = Vec::new();
    for (index, &node) in sinks.iter().enumerate() {
        let moments = [all[0][node], all[1][node], all[2][node], all[3][node]];
        let used = [moments[0], moments[1], moments[2], moments[3]];
        let all_pole = Rational::fit(Fit::AllPole, &used)
            .and_then(|rational| rational.model())
            .map(|model| Verdict::of(&model))
            .map_err(|error| error.to_string());
        let two_pole_model = Rational::fit(Fit::OneTwo, &used).and_then(|rational| rational.model());
        let two_pole = two_pole_model.as_ref().map(Verdict::of).map_err(|error| error.to_string());
        // a stable fit whose edge cannot be taken falls back like an unstable one
        let two_pole_edge = match (&two_pole_model, &two_pole) {
            (Err(error), _) => Err(format!("no [1/2] fit: {error}")),
            (Ok(_), Ok(verdict)) if !verdict.stable() => Err(verdict.reason()),
            (Ok(model), _) => edges(std::slice::from_ref(model), setup, delay_stop)
                .map(|found| found[0])
                .map_err(|error| format!("two-pole edge: {error:#}")),
        };
        let arnoldi = arnoldi_edges[index];
        let (published, model, fallback) = publish(&two_pole_edge, arnoldi, delay_order);
        sink_delays.push(SinkDelay {
            sink: index as u8 + 1,
            elmore: elmore[node],
            moments,
            traced: [traced[0][node], traced[1][node], traced[2][node], traced[3][node]],
            used,
            all_pole,
            two_pole,
            two_pole_edge,
            arnoldi,
            published,
            model,
            fallback,
        });
    }

    // driving point, with the aggressors held by their drivers
    let victim_driver = network.port(Role::VictimDriver)?;
    let mut g = mna.g.clone();
    g[(victim_driver, victim_driver)] -= 1.0 / drivers.victim.resistance_ohm;
    let y = pi::admittance(&g, &mna.c, victim_driver)?;
    let pi = pi::Pi::from_moments([y[1], y[2], y[3]]).with_context(|| format!("net {}", network.name))?;

    // victim held, every aggressor switching
    let holding = drivers.holding(aggressors);
    let quiet = Mna::new(network, &holding)?;
    let outputs: Vec<usize> = Place::ALL.iter().map(|place| network.port(place.role())).collect::<Result<_>>()?;
    let sources: Vec<usize> = (1..=usize::from(aggressors)).collect();
    let krylov = arnoldi::Krylov::new(&quiet, &sources, &outputs, LAST_ORDER)?;
    let first = krylov.reduce(FIRST_ORDER)?;
    let slowest = first.transfers.iter().flatten().map(PoleResidue::slowest).fold(0.0, f64::max);
    let noise_stop = drivers.aggressor.ramp_ps * 1e-12 + SETTLING * slowest;
    // peaks settle the order; widths are taken on the settled model only
    let aggressor_drive = source(setup.vdd, drivers.aggressor.ramp_ps * 1e-12);
    let (noise_order, transfers) = settle("glitch peak", ("mV", 1e3), GLITCH_SETTLED, |order| {
        let reduced = krylov.reduce(order)?;
        let mut peaks = Vec::new();
        for (place, row) in Place::ALL.iter().zip(&reduced.transfers) {
            let peak_of = |model: &PoleResidue| {
                response::peak(&response::Curve::response(model, &aggressor_drive), noise_stop).map(|(peak, _)| peak)
            };
            peaks.push((format!("{} glitch", place.name()), peak_of(&PoleResidue::sum(row))?));
            for (index, single) in row.iter().enumerate() {
                peaks.push((format!("{} glitch of aggressor {}", place.name(), index + 1), peak_of(single)?));
            }
        }
        Ok((reduced.transfers, peaks))
    })
    .with_context(|| format!("net {}", network.name))?;
    let arnoldi_glitches = glitches(&transfers, setup, noise_stop).with_context(|| format!("net {}", network.name))?;
    let noise_models: Vec<PoleResidue> = transfers.iter().map(|row| PoleResidue::sum(row)).collect();

    let noise_moments: Vec<Vec<nalgebra::DVector<f64>>> =
        sources.iter().map(|&wire| quiet.moments(wire, 4)).collect::<Result<_>>()?;
    let mut noise = Vec::new();
    for ((place, &node), (arnoldi, per_aggressor)) in Place::ALL.iter().zip(&outputs).zip(arnoldi_glitches) {
        let two_pole = noise_moments
            .iter()
            .map(|all| {
                let moments = [all[0][node], all[1][node], all[2][node], all[3][node]];
                let model = Rational::fit(Fit::OneTwo, &moments)?.model()?;
                let verdict = Verdict::of(&model);
                if verdict.real_part >= 0.0 {
                    bail!("{}", verdict.reason());
                }
                Ok(model)
            })
            .collect::<Result<Vec<_>>>()
            .and_then(|models| {
                let all = PoleResidue::sum(&models);
                glitch_of(&all, &aggressor_drive, noise_stop)
            })
            .map_err(|error| error.to_string());
        noise.push(NoiseNode { place: *place, arnoldi, per_aggressor, two_pole });
    }

    Ok(Reduction {
        net: network.name.clone(),
        aggressors,
        vdd: setup.vdd,
        drivers,
        delay_stop,
        noise_stop,
        delay_order,
        noise_order,
        sinks: sink_delays,
        pi,
        noise,
        delay_models,
        noise_models,
        convolution_gap: f64::NAN,
    })
}

/// Reduces a net and checks the closed form of its settled models against numerical convolution.
pub fn reduce(network: &Network, setup: &Setup) -> Result<Reduction> {
    let mut reduction = reduce_models(network, setup)?;
    reduction.convolution_gap = convolution_gap(&reduction, setup);
    check_convolution(&network.name, reduction.convolution_gap)?;
    Ok(reduction)
}

/// Largest difference between the closed form and the numerical convolution over every settled
/// model of a reduction.
pub fn convolution_gap(reduction: &Reduction, setup: &Setup) -> f64 {
    let victim_drive = source(setup.vdd, reduction.drivers.victim.ramp_ps * 1e-12);
    let aggressor_drive = source(setup.vdd, reduction.drivers.aggressor.ramp_ps * 1e-12);
    let delay =
        reduction.delay_models.iter().map(|model| convolution_gap_of(model, &victim_drive, reduction.delay_stop));
    let noise =
        reduction.noise_models.iter().map(|model| convolution_gap_of(model, &aggressor_drive, reduction.noise_stop));
    delay.chain(noise).fold(0.0, worse)
}

/// The published edge of a sink: the two-pole model's where it has one (it is stable) and it lies
/// within `two_pole_share` of the settled Arnoldi model in delay and slew, else the Arnoldi
/// model's, with the reason.
pub fn publish(two_pole_edge: &Result<Edge, String>, arnoldi: Edge, order: usize) -> (Edge, Model, Option<String>) {
    let fallback = match two_pole_edge {
        Err(reason) => reason.clone(),
        Ok(edge) => {
            let delay = edge.delay - arnoldi.delay;
            let slew = edge.slew - arnoldi.slew;
            if delay.abs() <= two_pole_share(arnoldi.delay) && slew.abs() <= two_pole_share(arnoldi.slew) {
                return (*edge, Model::TwoPole, None);
            }
            format!("two-pole delay {:+.2} ps and slew {:+.2} ps off the Arnoldi model", delay * 1e12, slew * 1e12)
        }
    };
    (arnoldi, Model::Arnoldi(order), Some(fallback))
}

/// Reads a net from tests/cases.
pub fn read_case(path: &Path) -> Result<Network> {
    let text = std::fs::read_to_string(path).with_context(|| format!("case {} is missing", path.display()))?;
    Network::from_spice(&text).with_context(|| format!("case {}", path.display()))
}

/// The report that `varcx reduce` prints for one net.
pub fn report(reduction: &Reduction) -> String {
    use std::fmt::Write;
    let ps = |t: f64| t * 1e12;
    let mut out = String::new();
    let _ = writeln!(
        out,
        "net {}: Arnoldi order {} (delay) and {} (noise); two-pole stable at {} and published at {} of {} sinks",
        reduction.net,
        reduction.delay_order,
        reduction.noise_order,
        reduction.two_pole_stable(),
        reduction.two_pole_published(),
        reduction.sinks.len()
    );
    let _ = writeln!(
        out,
        "  pi model at the driver: C1 {:.3} fF, R {:.1} ohm, C2 {:.3} fF; closed form and convolution within {:.4} mV",
        reduction.pi.c1 * 1e15,
        reduction.pi.resistance,
        reduction.pi.c2 * 1e15,
        reduction.convolution_gap * 1e3
    );
    let _ = writeln!(
        out,
        "  {:<6} {:>9} {:>11} {:>11} {:>11} {:>8} {:>9} {:>9} {:>9} {:>9}  {}",
        "sink", "Elmore", "m1 (ps)", "m2 (ps2)", "m3 (ps3)", "[0/2]", "[1/2]", "delay", "slew", "crossings", "model"
    );
    for sink in &reduction.sinks {
        let verdict = |result: &Result<Verdict, String>| match result {
            Ok(verdict) if verdict.stable() => "stable".to_string(),
            Ok(_) | Err(_) => "unstable".to_string(),
        };
        let _ = writeln!(
            out,
            "  sink{:<2} {:>9.2} {:>11.3} {:>11.1} {:>11.1} {:>8} {:>9} {:>9.2} {:>9.2} {:>9}  {}",
            sink.sink,
            ps(sink.elmore),
            sink.moments[1] * 1e12,
            sink.moments[2] * 1e24,
            sink.moments[3] * 1e36,
            verdict(&sink.all_pole),
            verdict(&sink.two_pole),
            ps(sink.published.delay),
            ps(sink.published.slew),
            sink.published.crossings,
            sink.model.name()
        );
    }
    let _ = writeln!(
        out,
        "  {:<9} {:>10} {:>10} {:>12}  per aggressor (mV)",
        "noise", "peak (mV)", "width (ps)", "two-pole (mV)"
    );
    for node in &reduction.noise {
        let two_pole = match &node.two_pole {
            Ok(glitch) => format!("{:.2}", glitch.peak * 1e3),
            Err(_) => "unstable".into(),
        };
        let singles: Vec<String> =
            node.per_aggressor.iter().map(|glitch| format!("{:.2}", glitch.peak * 1e3)).collect();
        let _ = writeln!(
            out,
            "  {:<9} {:>10.2} {:>10.2} {:>12}  {}",
            node.place.name(),
            node.arnoldi.peak * 1e3,
            ps(node.arnoldi.width),
            two_pole,
            singles.join(" ")
        );
    }
    out
}

impl Setup {
    pub fn new(header: &crate::kit::Header, drivers: Drivers) -> Result<Setup> {
        drivers.check()?;
        if header.nom_voltage <= 0.0 {
            return Err(anyhow!("the header's nom_voltage is {}", header.nom_voltage));
        }
        Ok(Setup { vdd: header.nom_voltage, thresholds: Thresholds::rise(header), drivers })
    }
}
