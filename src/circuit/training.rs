// The runs of each driver cell into the training nets of a layer, which the Thevenin fits and
// the current-source models both take

use super::Context;
use super::edge::Direction;
use super::stage::Stage;
use crate::netgen::{self, NetSpec};
use crate::network::{Network, Role};
use crate::reduce::arnoldi;
use crate::reduce::moments::Mna;
use crate::spice::{Deck, Measurements, RawRequest, Runner, render, template};
use crate::tech::Tech;
use anyhow::{Context as _, Result, anyhow, bail};
use std::path::PathBuf;

/// Lengths of the training nets in um; every accuracy figure is taken on other lengths.
pub const TRAINING: [u32; 3] = [20, 100, 400];
/// Lead before the input rises, and the margin left after each edge has settled.
pub const LEAD: f64 = 20e-12;
/// The rawfile of a training run, which holds the cell input and every stage input.
const RECORD_RAW: &str = "driver.raw";

/// The training nets of a layer: one aggressor at minimum spacing, at each training length.
pub fn training_specs(layer: &str) -> Vec<NetSpec> {
    TRAINING
        .iter()
        .map(|length| NetSpec { layer: layer.to_string(), length_um: f64::from(*length), multiples: vec![1.0] })
        .collect()
}

/// The training nets of a layer, built from the platform files; a layer without usable values
/// fails here, before any run.
pub fn build_training(tech: &Tech, layer: &str) -> Result<Vec<netgen::Net>> {
    training_specs(layer)
        .iter()
        .map(|spec| {
            netgen::build(tech, spec, &format!("varcx bench, training net of {layer}"))
                .with_context(|| format!("training net {} of layer {layer}", spec.name()))
        })
        .collect()
}

/// Builds the training nets of a layer and writes them to BUILD/training, so that a layer with
/// no committed nets can be benched too.
pub fn training_nets(context: &Context, layer: &str) -> Result<(Vec<PathBuf>, Vec<Network>)> {
    let folder = context.build.join("training");
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let mut paths = Vec::new();
    let mut nets = Vec::new();
    for net in build_training(&context.tech, layer)? {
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

pub fn training_run(context: &Context, runner: &Runner, stage: &Stage, layer: &str) -> Result<TrainingRun> {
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

#[cfg(test)]
mod tests {
    use super::*;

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
}
