// Thevenin fits of the ICG and the buffer to ngspice runs into the training nets

use super::Context;
use super::model::Drive;
use super::pattern::Direction;
use crate::driver::Stage;
use crate::netgen::{self, NetSpec};
use crate::network::{Network, Role};
use crate::reduce::arnoldi;
use crate::reduce::moments::Mna;
use crate::reduce::response::{Pwl, Thresholds, closed_form, crossings_between};
use crate::spice::{Deck, Measurements, RawRequest, render, template};
use anyhow::{Context as _, Result, anyhow, bail};
use std::path::PathBuf;

/// Lengths of the training nets in um; every accuracy figure is taken on other lengths.
pub const TRAINING: [u32; 3] = [20, 100, 400];
/// Resistance that ties a wire that is not driven to ground in the fit's model.
const TIE: f64 = 1e-3;
/// Arnoldi order of the training nets' models.
const ORDER: usize = 8;
/// Nelder-Mead steps of each fit.
const STEPS: usize = 400;
/// Lead before the input rises, and the margin left after each edge has settled.
pub const LEAD: f64 = 20e-12;
/// The rawfile of a training run, which holds the cell input and every stage input.
const RECORD_RAW: &str = "driver.raw";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Driven {
    Icg,
    Buffer,
}

impl Driven {
    pub fn cell(self) -> &'static str {
        match self {
            Driven::Icg => super::cells::ICG,
            Driven::Buffer => super::cells::BUFFER,
        }
    }

    /// The wire the cell drives: the victim, or aggressor 1.
    fn wire(self) -> usize {
        match self {
            Driven::Icg => 0,
            Driven::Buffer => 1,
        }
    }

    fn near(self) -> Role {
        match self {
            Driven::Icg => Role::VictimDriver,
            Driven::Buffer => Role::AggressorDriver(1),
        }
    }

    fn far(self) -> Role {
        match self {
            Driven::Icg => Role::Sink(Role::SINKS),
            Driven::Buffer => Role::AggressorFar(1),
        }
    }
}

/// The layer of a net from its name, such as M3 from M3_L50_S1p0_1p5_A2.
pub fn layer(net: &str) -> Result<&str> {
    net.split('_').next().filter(|layer| layer.starts_with('M')).ok_or_else(|| anyhow!("net {net} names no layer"))
}

/// The training nets of a layer: one aggressor at minimum spacing, at each training length.
pub fn training_specs(layer: &str) -> Vec<NetSpec> {
    TRAINING
        .iter()
        .map(|length| NetSpec { layer: layer.to_string(), length_um: f64::from(*length), multiples: vec![1.0] })
        .collect()
}

/// Builds the training nets of a layer from the platform files and writes them to
/// BUILD/training, so that a layer with no committed nets can be benched too.
pub fn training_nets(context: &Context, layer: &str) -> Result<(Vec<PathBuf>, Vec<Network>)> {
    let folder = context.build.join("training");
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let mut paths = Vec::new();
    let mut nets = Vec::new();
    for spec in training_specs(layer) {
        let net = netgen::build(&context.tech, &spec, &format!("varcx bench, training net of {layer}"))
            .with_context(|| format!("training net {} of layer {layer}", spec.name()))?;
        let path = folder.join(net.file_name());
        crate::spice::write_whole(&path, &net.text())?;
        paths.push(path);
        nets.push(net.network);
    }
    Ok((paths, nets))
}

/// What ngspice gives for one training net and edge: the delay from the cell input's threshold
/// to the near end and to the far end, and the near end's time between the slew thresholds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Training {
    pub near_delay: f64,
    pub near_slew: f64,
    pub far_delay: f64,
}

/// Time from each input edge to the next one (or the end of the run): six of the slowest time
/// constants behind 1 kohm, so that every net has settled.
pub fn half_period(nets: &[Network]) -> Result<f64> {
    let mut slowest = 0.0f64;
    for network in nets {
        let wires = usize::from(network.aggressors()) + 1;
        let mna = Mna::new(network, &vec![1e3; wires])?;
        let reduced = arnoldi::project(&mna, &[0, 1], &[network.port(Role::Sink(4))?], 4)?;
        slowest = slowest.max(reduced.transfers[0].iter().map(|model| model.slowest()).fold(0.0, f64::max));
    }
    Ok(100e-12 + 6.0 * slowest)
}

/// The training run of one cell: a copy of it drives each training net, its input rises and
/// then falls, and its output stage's input is recorded, through the cell's _stage subcircuit,
/// for the current-source model.
pub fn deck(context: &Context, stage: &Stage, paths: &[PathBuf], nets: &[Network], name: &str) -> Result<Deck> {
    let driven = stage.driven;
    let header = &context.header;
    let vdd = context.vdd;
    let ramp = header.ramp_rise(context.input_slew);
    let half = half_period(nets)?;
    let mut includes = String::new();
    let mut instances = String::new();
    let mut measures = String::new();
    let mut expects = Vec::new();
    let recorded: Vec<String> = (0..nets.len()).map(|j| format!("v(stage{j})")).collect();
    for (j, (path, network)) in paths.iter().zip(nets).enumerate() {
        let path = std::fs::canonicalize(path).with_context(|| format!("training net {}", path.display()))?;
        includes.push_str(&format!(".include \"{}\"\n", path.display()));
        instances.push_str(&stage.instance(&format!("xcell{j}"), "in", &format!("near{j}"), &format!("stage{j}"))?);
        instances.push('\n');
        let net_nodes: Vec<String> = Role::order(network.aggressors())
            .iter()
            .map(|role| {
                if *role == driven.near() {
                    format!("near{j}")
                } else if *role == driven.far() {
                    format!("far{j}")
                } else if matches!(role, Role::VictimDriver | Role::AggressorDriver(_)) {
                    "0".to_string()
                } else {
                    format!("open{j}_{}", role.name())
                }
            })
            .collect();
        instances.push_str(&format!("xnet{j} {} {}\n", net_nodes.join(" "), network.name));
        for direction in Direction::BOTH {
            let edge = direction.name();
            let (input, output, lower, upper) = match direction {
                Direction::Rise => (
                    header.input_threshold_rise,
                    header.output_threshold_rise,
                    header.slew_lower_rise,
                    header.slew_upper_rise,
                ),
                Direction::Fall => (
                    header.input_threshold_fall,
                    header.output_threshold_fall,
                    header.slew_upper_fall,
                    header.slew_lower_fall,
                ),
            };
            let trig = format!("trig v(in) val={:.6} {edge}=1", input * vdd);
            measures.push_str(&format!(
                "meas tran near{j}_{edge} {trig} targ v(near{j}) val={:.6} {edge}=last\n\
                 meas tran far{j}_{edge} {trig} targ v(far{j}) val={:.6} {edge}=last\n\
                 meas tran slew{j}_{edge} trig v(near{j}) val={:.6} {edge}=last targ v(near{j}) val={:.6} {edge}=last\n",
                output * vdd,
                input * vdd,
                lower * vdd,
                upper * vdd
            ));
            expects.extend([format!("near{j}_{edge}"), format!("far{j}_{edge}"), format!("slew{j}_{edge}")]);
        }
    }
    let input = format!("0 0 {:e} 0 {:e} {vdd} {:e} {vdd} {:e} 0", LEAD, LEAD + ramp, LEAD + half, LEAD + half + ramp);
    let text = render(
        &template("driver.sp")?,
        "driver.sp",
        &[
            (
                "title",
                format!(
                    "{} into {}",
                    driven.cell(),
                    nets.iter().map(|n| n.name.as_str()).collect::<Vec<_>>().join(", ")
                ),
            ),
            ("model", context.model.display().to_string()),
            ("netlist", stage.path.display().to_string()),
            ("nets", includes),
            ("temp", format!("{}", context.temperature)),
            ("vdd", format!("{vdd}")),
            ("input", input),
            ("instances", instances),
            ("osdi", context.osdi.display().to_string()),
            ("stop", format!("{:e}", LEAD + 2.0 * half + ramp)),
            ("measures", measures),
            ("record", format!("set filetype=ascii\nwrite {RECORD_RAW} v(in) {}", recorded.join(" "))),
        ],
    )?;
    let mut series = vec!["v(in)".to_string()];
    series.extend(recorded);
    Ok(Deck {
        name: name.into(),
        text,
        expects,
        raw: Some(RawRequest { file: RECORD_RAW.into(), times: Vec::new(), series }),
    })
}

/// One cell's training run on a layer: its values, the training nets and the time between its
/// rising and its falling input edge.
pub struct TrainingRun {
    pub values: Measurements,
    pub nets: Vec<Network>,
    pub middle: f64,
}

pub fn training_run(
    context: &Context,
    runner: &crate::spice::Runner,
    stage: &Stage,
    layer: &str,
) -> Result<TrainingRun> {
    let (paths, nets) = training_nets(context, layer)?;
    let name = format!("{}-driver-{}-{layer}", context.corner.name(), stage.driven.cell());
    let values = runner.run(&deck(context, stage, &paths, &nets, &name)?)?;
    Ok(TrainingRun { values, middle: LEAD + half_period(&nets)?, nets })
}

/// The training figures of every net for one edge.
pub fn training(values: &Measurements, nets: usize, direction: Direction) -> Result<Vec<Training>> {
    let edge = direction.name();
    (0..nets)
        .map(|j| {
            let get = |key: String| {
                let value = values.get(&key).copied().ok_or_else(|| anyhow!("driver run: no value for {key}"))?;
                if !(value.is_finite() && value > 0.0) {
                    bail!("driver run: {key} = {value} is not a positive time");
                }
                Ok(value)
            };
            Ok(Training {
                near_delay: get(format!("near{j}_{edge}"))?,
                near_slew: get(format!("slew{j}_{edge}"))?,
                far_delay: get(format!("far{j}_{edge}"))?,
            })
        })
        .collect()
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
    fn training_values_must_be_present_and_positive() {
        let mut values = Measurements::new();
        for j in 0..2 {
            for name in ["near", "far", "slew"] {
                values.insert(format!("{name}{j}_rise"), 10e-12 * (j + 1) as f64);
            }
        }
        assert_eq!(training(&values, 2, Direction::Rise).unwrap()[1].far_delay, 20e-12);
        values.insert("slew1_rise".into(), 1e-18);
        assert!(training(&values, 2, Direction::Rise).is_ok());
        values.insert("slew1_rise".into(), 0.0);
        assert!(training(&values, 2, Direction::Rise).is_err());
        values.insert("slew1_rise".into(), f64::NAN);
        assert!(training(&values, 2, Direction::Rise).is_err());
        values.remove("slew1_rise");
        assert!(training(&values, 2, Direction::Rise).is_err());
        assert!(training(&values, 2, Direction::Fall).is_err());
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
