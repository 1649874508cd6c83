// Current-source models of the ICG's and the buffer's output stages: the output current as a
// table from one nested DC sweep, the output and Miller capacitances from small steps, the stage
// input recorded in the cell's own run; the sink clock pins as input stages in receiver.rs

pub mod receiver;
pub mod report;
pub mod solve;
pub mod table;

use crate::circuit::Context;
use crate::circuit::cells::{self, SINKS, includes, sink_lines};
use crate::circuit::edge::{Direction, Victim};
use crate::circuit::stage::{Driven, Stage, stage};
use crate::circuit::state::{Setup, States};
use crate::circuit::training::training_run;
use crate::reduce::response::Pwl;
use crate::spice::{Deck, Measurements, RawRequest, render, series, template};
use anyhow::{Context as _, Result, anyhow, bail};
use table::Table2;

/// Table steps: VDD / STEPS on both axes.
pub const STEPS: usize = 50;
/// The output axis spans OUTPUT_LOW to OUTPUT_HIGH times VDD, because glitches leave the rails
/// (a far end reached 1.023 V at tt on a 400 um M3 net) and the Miller kick of an ordinary edge
/// takes the output below ground.
pub const OUTPUT_LOW: f64 = -0.5;
pub const OUTPUT_HIGH: f64 = 1.5;
/// The stage input axis spans INPUT_LOW to INPUT_HIGH times VDD: the output's Miller kick takes
/// the recorded stage input about 30 mV past either rail at tt.
pub const INPUT_LOW: f64 = -0.1;
pub const INPUT_HIGH: f64 = 1.1;
/// Bias points of the capacitance runs, as shares of VDD.
pub const BIAS_INPUTS: [f64; 3] = [0.0, 0.5, 1.0];
pub const BIAS_OUTPUTS: [f64; 5] = [0.0, 0.25, 0.5, 0.75, 1.0];
/// Times of the capacitance runs: the step starts at STEP_START, lasts STEP_TIME, and the
/// charge is taken up to CHARGE_END.
pub const STEP_START: f64 = 10e-12;
pub const STEP_TIME: f64 = 1e-12;
pub const CHARGE_END: f64 = 30e-12;
/// The training load (100 um) against which the others' spread is reported; a net's model mixes
/// the recordings of the loads around its own.
pub const NOMINAL_LOAD: usize = 1;
/// Time of the sink pin runs before the clock edge, and after it.
const PIN_LEAD: f64 = 20e-12;
const PIN_TAIL: f64 = 100e-12;

const DC_RAW: &str = "stage_dc.raw";

fn number(value: f64) -> String {
    format!("{value:.9e}")
}

/// The axis from `low` to `high` times VDD in steps of VDD / STEPS.
pub fn axis(vdd: f64, low: f64, high: f64) -> Vec<f64> {
    let count = ((high - low) * STEPS as f64).round() as usize;
    (0..=count).map(|index| (low + index as f64 / STEPS as f64) * vdd).collect()
}

fn sweep_of(values: &[f64]) -> (String, String, String) {
    let step = values[1] - values[0];
    // the stop a quarter step past the last point, so that rounding never drops it
    (number(values[0]), number(values[values.len() - 1] + 0.25 * step), number(step))
}

/// The nested DC sweep of the output stage.
pub fn dc_deck(context: &Context, stage: &Stage) -> Result<Deck> {
    let vdd = context.vdd;
    let cell = stage.driven.cell();
    sweep_deck(
        context,
        &format!("{}-stage-dc-{cell}", context.corner.name()),
        &format!("{cell} at {}", context.corner.name()),
        &stage.path,
        &format!("{} {}", stage.forced_nodes()?, stage.subckt),
        &axis(vdd, INPUT_LOW, INPUT_HIGH),
        &axis(vdd, OUTPUT_LOW, OUTPUT_HIGH),
        "",
    )
}

/// A nested DC sweep of a stage whose input is forced on node `stage` and its output on `out`,
/// the output inner: the deck of the stage_dc.sp template with `ports` as the instance's nodes and
/// subcircuit.
pub fn sweep_deck(
    context: &Context,
    name: &str,
    title: &str,
    netlist: &std::path::Path,
    ports: &str,
    inputs: &[f64],
    outputs: &[f64],
    initial: &str,
) -> Result<Deck> {
    let (out_from, out_to, out_step) = sweep_of(outputs);
    let (in_from, in_to, in_step) = sweep_of(inputs);
    let text = render(
        &template("stage_dc.sp")?,
        "stage_dc.sp",
        &[
            ("title", title.to_string()),
            ("model", context.model.display().to_string()),
            ("netlist", netlist.display().to_string()),
            ("temp", format!("{}", context.temperature)),
            ("vdd", format!("{}", context.vdd)),
            ("ports", ports.to_string()),
            ("initial", initial.to_string()),
            ("osdi", context.osdi.display().to_string()),
            ("out_from", out_from),
            ("out_to", out_to),
            ("out_step", out_step),
            ("in_from", in_from),
            ("in_to", in_to),
            ("in_step", in_step),
            ("raw", DC_RAW.into()),
        ],
    )?;
    Ok(Deck {
        name: name.to_string(),
        text,
        expects: Vec::new(),
        raw: Some(RawRequest {
            file: DC_RAW.into(),
            times: Vec::new(),
            series: vec!["v(stage)".into(), "v(out)".into(), "i(vout)".into()],
        }),
    })
}

/// The current table from the DC sweep's points: the output runs fastest. A sweep that stopped
/// early, or a point whose forced levels are not those of the grid, fails.
pub fn dc_table(values: &Measurements, vdd: f64, what: &str) -> Result<Table2> {
    sweep_table(values, axis(vdd, INPUT_LOW, INPUT_HIGH), axis(vdd, OUTPUT_LOW, OUTPUT_HIGH), vdd, what)
}

/// The table of a nested DC sweep on the grid `inputs` by `outputs`.
pub fn sweep_table(values: &Measurements, inputs: Vec<f64>, outputs: Vec<f64>, vdd: f64, what: &str) -> Result<Table2> {
    let stage = series(values, "v(stage)").with_context(|| format!("{what}: DC sweep"))?;
    let out = series(values, "v(out)").with_context(|| format!("{what}: DC sweep"))?;
    let current = series(values, "i(vout)").with_context(|| format!("{what}: DC sweep"))?;
    let expected = inputs.len() * outputs.len();
    if current.len() != expected || stage.len() != expected || out.len() != expected {
        bail!("{what}: the DC sweep stopped early: {} of {expected} points", current.len());
    }
    let tolerance = 1e-6 * vdd;
    let mut table = vec![vec![0.0; outputs.len()]; inputs.len()];
    for (i, x) in inputs.iter().enumerate() {
        for (j, y) in outputs.iter().enumerate() {
            let k = i * outputs.len() + j;
            if !((stage[k] - x).abs() <= tolerance && (out[k] - y).abs() <= tolerance) {
                bail!(
                    "{what}: DC point {k} forces ({:.6}, {:.6}) V where the grid has ({x:.6}, {y:.6}) V",
                    stage[k],
                    out[k]
                );
            }
            table[i][j] = current[k];
        }
    }
    Table2::new(inputs, outputs, table).with_context(|| what.to_string())
}

/// The capacitance runs of one cell: the output stepped at every bias point with the input held,
/// then the input stepped with the output held.
pub fn cap_deck(context: &Context, stage: &Stage) -> Result<(Deck, Vec<Bias>)> {
    let vdd = context.vdd;
    let step = vdd / STEPS as f64;
    let mut biases = Vec::new();
    for moved in [Moved::Output, Moved::Input] {
        for input in BIAS_INPUTS {
            for output in BIAS_OUTPUTS {
                biases.push(Bias { moved, input: input * vdd, output: output * vdd, step });
            }
        }
    }
    let mut points = String::new();
    let mut expects = Vec::new();
    for (index, bias) in biases.iter().enumerate() {
        let (din, dout) = match bias.moved {
            Moved::Output => (0.0, bias.step),
            Moved::Input => (bias.step, 0.0),
        };
        points.push_str(&format!(
            "alterparam vin={}\nalterparam vout={}\nalterparam din={}\nalterparam dout={}\nreset\n\
             tran 0.05p {} 0 0.1p\n\
             meas tran c{index}_q integ i(vout) from=0 to={}\n\
             meas tran c{index}_before find i(vout) at={}\n\
             meas tran c{index}_after find i(vout) at={}\n",
            number(bias.input),
            number(bias.output),
            number(din),
            number(dout),
            number(CHARGE_END),
            number(CHARGE_END),
            number(STEP_START),
            number(CHARGE_END),
        ));
        expects.extend([format!("c{index}_q"), format!("c{index}_before"), format!("c{index}_after")]);
    }
    let cell = stage.driven.cell();
    let text = render(
        &template("stage_cap.sp")?,
        "stage_cap.sp",
        &[
            ("title", format!("{cell} at {}", context.corner.name())),
            ("model", context.model.display().to_string()),
            ("netlist", stage.path.display().to_string()),
            ("vdd", format!("{vdd}")),
            ("vin", "0".into()),
            ("vout", "0".into()),
            ("temp", format!("{}", context.temperature)),
            ("t0", number(STEP_START)),
            ("t1", number(STEP_START + STEP_TIME)),
            ("ports", format!("{} {}", stage.forced_nodes()?, stage.subckt)),
            ("osdi", context.osdi.display().to_string()),
            ("points", points),
        ],
    )?;
    Ok((Deck { name: format!("{}-stage-cap-{cell}", context.corner.name()), text, expects, raw: None }, biases))
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Moved {
    Output,
    Input,
}

/// One bias point of the capacitance runs.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub moved: Moved,
    pub input: f64,
    pub output: f64,
    pub step: f64,
}

/// The capacitance of one step: the charge through the output's source less what the DC current
/// carries (the current before the step up to its start, the mean of the two over the step, the
/// current after it to the end), over the step. Stepping the output up draws charge out of its
/// source, so the output capacitance is the negative of that charge over the step; stepping the
/// input up pushes charge into the output through the Miller capacitance.
pub fn step_capacitance(bias: &Bias, charge: f64, before: f64, after: f64) -> Result<f64> {
    if !(charge.is_finite() && before.is_finite() && after.is_finite()) {
        bail!("capacitance run at {bias:?}: a value is not a number");
    }
    let resistive =
        before * STEP_START + 0.5 * (before + after) * STEP_TIME + after * (CHARGE_END - STEP_START - STEP_TIME);
    let moved = charge - resistive;
    let capacitance = match bias.moved {
        Moved::Output => -moved / bias.step,
        Moved::Input => moved / bias.step,
    };
    if !(capacitance > 0.0) {
        bail!("capacitance run at {bias:?} gives {capacitance:e} F, which is not positive");
    }
    Ok(capacitance)
}

/// Output and Miller capacitances of a cell: bilinear tables over (stage input, output) from the
/// bias points, which the solver takes, the mean of each kind for the report, and every point.
#[derive(Debug, Clone, PartialEq)]
pub struct Capacitances {
    pub output: f64,
    pub miller: f64,
    /// in F over (stage input, output) in V, on the current table's range
    pub output_table: Table2,
    pub miller_table: Table2,
    pub points: Vec<(Bias, f64)>,
}

pub fn capacitances(values: &Measurements, biases: &[Bias], vdd: f64, what: &str) -> Result<Capacitances> {
    let mut points = Vec::new();
    for (index, bias) in biases.iter().enumerate() {
        let get = |name: &str| {
            values.get(&format!("c{index}_{name}")).copied().ok_or_else(|| anyhow!("{what}: no value c{index}_{name}"))
        };
        let capacitance =
            step_capacitance(bias, get("q")?, get("before")?, get("after")?).with_context(|| what.to_string())?;
        points.push((*bias, capacitance));
    }
    let mean = |moved: Moved| -> Result<f64> {
        let found: Vec<f64> = points.iter().filter(|(bias, _)| bias.moved == moved).map(|(_, c)| *c).collect();
        if found.is_empty() {
            bail!("{what}: no capacitance run moves the {moved:?}");
        }
        Ok(found.iter().sum::<f64>() / found.len() as f64)
    };
    // the Miller charge is a transcapacitance of the transistors (with the gate net's coupling to
    // the output), so it may exceed the output's own: in ASAP7 nearly all of the output's
    // capacitance is to the stage input
    Ok(Capacitances {
        output: mean(Moved::Output)?,
        miller: mean(Moved::Input)?,
        output_table: bias_table(&points, Moved::Output, vdd)
            .with_context(|| format!("{what}: output capacitance table"))?,
        miller_table: bias_table(&points, Moved::Input, vdd)
            .with_context(|| format!("{what}: Miller capacitance table"))?,
        points,
    })
}

/// The table of the runs that move `moved` over BIAS_INPUTS by BIAS_OUTPUTS. The runs reach only
/// from ground to VDD, so the table holds its edge values out to the current table's range, where
/// the solver and table2d look it up. A run off the grid, a grid point without a run or with two,
/// or a value that is not a number fails.
pub fn bias_table(points: &[(Bias, f64)], moved: Moved, vdd: f64) -> Result<Table2> {
    let inputs: Vec<f64> = BIAS_INPUTS.iter().map(|share| share * vdd).collect();
    let outputs: Vec<f64> = BIAS_OUTPUTS.iter().map(|share| share * vdd).collect();
    let place = |axis: &[f64], level: f64| axis.iter().position(|value| (value - level).abs() <= 1e-9 * vdd);
    let mut grid = vec![vec![f64::NAN; outputs.len()]; inputs.len()];
    for (bias, capacitance) in points.iter().filter(|(bias, _)| bias.moved == moved) {
        let (Some(i), Some(j)) = (place(&inputs, bias.input), place(&outputs, bias.output)) else {
            bail!("the run at bias ({:.4}, {:.4}) V is not on the grid", bias.input, bias.output);
        };
        if !grid[i][j].is_nan() {
            bail!("two runs at bias ({:.4}, {:.4}) V", bias.input, bias.output);
        }
        if !capacitance.is_finite() {
            bail!("the run at bias ({:.4}, {:.4}) V gives {capacitance:e} F", bias.input, bias.output);
        }
        grid[i][j] = *capacitance;
    }
    if grid.iter().flatten().any(|value| value.is_nan()) {
        bail!("the runs that move the {moved:?} leave bias points of the table empty");
    }
    let widen = |row: &Vec<f64>| {
        let mut wide = vec![row[0]];
        wide.extend(row);
        wide.push(row[row.len() - 1]);
        wide
    };
    let mut values = vec![widen(&grid[0])];
    values.extend(grid.iter().map(widen));
    values.push(widen(&grid[grid.len() - 1]));
    // the current table's own ends, so that no point of it falls outside by a rounding
    let reach = |low: f64, points: Vec<f64>, high: f64| {
        let ends = axis(vdd, low, high);
        let mut wide = vec![ends[0]];
        wide.extend(points);
        wide.push(ends[ends.len() - 1]);
        wide
    };
    Table2::new(reach(INPUT_LOW, inputs, INPUT_HIGH), reach(OUTPUT_LOW, outputs, OUTPUT_HIGH), values)
}

/// Where a cell's output and Miller capacitances are taken: its tables over the bias (the model),
/// or everywhere the mean, the least or the greatest of its bias points, each kind on its own.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum BiasPick {
    Tables,
    Mean,
    Least,
    Greatest,
}

impl BiasPick {
    pub const ALL: [BiasPick; 4] = [BiasPick::Tables, BiasPick::Mean, BiasPick::Least, BiasPick::Greatest];

    pub fn name(self) -> &'static str {
        match self {
            BiasPick::Tables => "tables",
            BiasPick::Mean => "mean",
            BiasPick::Least => "least",
            BiasPick::Greatest => "greatest",
        }
    }
}

/// A table on the axes of `like` with `value` everywhere.
fn level(like: &Table2, value: f64) -> Result<Table2> {
    Table2::new(like.x.clone(), like.y.clone(), vec![vec![value; like.y.len()]; like.x.len()])
}

impl Capacitances {
    /// Capacitances that are the same at every bias, on the current table's range, without
    /// bias points.
    pub fn flat(output: f64, miller: f64, vdd: f64) -> Result<Capacitances> {
        let ends = |low: f64, high: f64| {
            let points = axis(vdd, low, high);
            vec![points[0], points[points.len() - 1]]
        };
        let like = Table2::new(ends(INPUT_LOW, INPUT_HIGH), ends(OUTPUT_LOW, OUTPUT_HIGH), vec![vec![0.0; 2]; 2])?;
        Ok(Capacitances {
            output,
            miller,
            output_table: level(&like, output)?,
            miller_table: level(&like, miller)?,
            points: Vec::new(),
        })
    }

    /// The capacitances at `pick`: the tables as they are, or each kind's mean, least or greatest
    /// over its own bias points at every bias, with the points kept. A kind without points, or
    /// with a point that is not a number, fails.
    pub fn picked(&self, pick: BiasPick) -> Result<Capacitances> {
        let extreme = |moved: Moved| -> Result<f64> {
            let found: Vec<f64> = self.points.iter().filter(|(bias, _)| bias.moved == moved).map(|(_, c)| *c).collect();
            if found.is_empty() {
                bail!("no capacitance run moves the {moved:?}");
            }
            if let Some(value) = found.iter().find(|value| !value.is_finite()) {
                bail!("a capacitance run that moves the {moved:?} gives {value:e} F");
            }
            Ok(match pick {
                BiasPick::Least => found.iter().copied().fold(f64::INFINITY, f64::min),
                _ => found.iter().copied().fold(f64::NEG_INFINITY, f64::max),
            })
        };
        let (output, miller) = match pick {
            BiasPick::Tables => return Ok(self.clone()),
            BiasPick::Mean => (self.output, self.miller),
            BiasPick::Least | BiasPick::Greatest => (extreme(Moved::Output)?, extreme(Moved::Input)?),
        };
        Ok(Capacitances {
            output,
            miller,
            output_table: level(&self.output_table, output)?,
            miller_table: level(&self.miller_table, miller)?,
            points: self.points.clone(),
        })
    }
}

/// The stage input of one edge, with the cell input's threshold crossing at t = 0.
#[derive(Debug, Clone, PartialEq)]
pub struct Recording {
    pub wave: Pwl,
    /// largest difference from the nominal load's waveform over the other training loads, in V
    pub spread: f64,
    /// largest shift of the stage input's mid-swing crossing over the other loads, in s
    pub shift: f64,
    /// the load it was recorded into
    pub load: String,
    /// the stage input recorded into every training load, by the capacitance of the wire that
    /// the cell drives, lightest first
    pub loads: Vec<(f64, Pwl)>,
}

impl Recording {
    pub fn first(&self) -> f64 {
        self.wave.points[0].1
    }

    pub fn last(&self) -> f64 {
        self.wave.points[self.wave.points.len() - 1].1
    }

    /// The stage input into a wire of `capacitance`: the recordings of the two training loads
    /// around it, mixed linearly in capacitance at every time point. The output stage's Miller
    /// charge slows its own input the more the lighter the load is (on M7 at tt, BUFx4's rising
    /// stage input took 27.9 ps from 20% to 80% into 20 um and 20.5 ps into 100 um), so a load
    /// outside the training loads is refused rather than given the nearest recording.
    pub fn at_load(&self, capacitance: f64, what: &str) -> Result<Recording> {
        let (lightest, heaviest) = match (self.loads.first(), self.loads.last()) {
            (Some(first), Some(last)) if self.loads.len() >= 2 => (first.0, last.0),
            _ => bail!("{what}: the stage input was recorded into fewer than two loads"),
        };
        if self.loads.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
            bail!("{what}: the training loads are not in order of capacitance");
        }
        if !(capacitance >= lightest && capacitance <= heaviest) {
            bail!(
                "{what}: a load of {:.3} fF lies outside the training loads, {:.3} to {:.3} fF",
                capacitance * 1e15,
                lightest * 1e15,
                heaviest * 1e15
            );
        }
        let upper = self.loads.iter().position(|(load, _)| *load >= capacitance).unwrap().max(1);
        let ((c0, wave0), (c1, wave1)) = (&self.loads[upper - 1], &self.loads[upper]);
        let w = (capacitance - c0) / (c1 - c0);
        let mut times: Vec<f64> = wave0.points.iter().chain(&wave1.points).map(|(t, _)| *t).collect();
        times.sort_by(f64::total_cmp);
        times.dedup();
        let points = times.into_iter().map(|t| (t, (1.0 - w) * wave0.at(t) + w * wave1.at(t))).collect();
        Ok(Recording {
            wave: Pwl::new(points).with_context(|| what.to_string())?,
            spread: self.spread,
            shift: self.shift,
            load: format!("{:.2} fF, between {:.2} and {:.2} fF", capacitance * 1e15, c0 * 1e15, c1 * 1e15),
            loads: self.loads.clone(),
        })
    }

    /// The time after which the waveform stays within `share` of its swing from its last value.
    pub fn settled(&self, share: f64) -> f64 {
        let swing = (self.last() - self.first()).abs();
        let last = self.last();
        self.wave
            .points
            .iter()
            .rev()
            .find(|(_, v)| (v - last).abs() > share * swing)
            .map(|(t, _)| *t)
            .unwrap_or(self.wave.points[0].0)
    }
}

/// Time at which a sampled waveform crosses `level` in [from, to), by linear interpolation; the
/// first crossing.
fn crossing(times: &[f64], values: &[f64], level: f64, from: f64, to: f64) -> Option<f64> {
    for k in 1..times.len() {
        if times[k - 1] < from || times[k] >= to {
            continue;
        }
        let (a, b) = (values[k - 1] - level, values[k] - level);
        if a == 0.0 {
            return Some(times[k - 1]);
        }
        if a * b < 0.0 {
            return Some(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b));
        }
    }
    None
}

/// The stage input of each edge from the training run's series: the rising input edge before
/// `middle`, the falling one after it. `loads` names the training nets in the deck's order.
pub fn recordings(
    values: &Measurements,
    loads: &[String],
    capacitances: &[f64],
    middle: f64,
    vdd: f64,
    thresholds: [f64; 2],
    what: &str,
) -> Result<[Recording; 2]> {
    let times = series(values, "scale").with_context(|| what.to_string())?;
    let input = series(values, "v(in)").with_context(|| what.to_string())?;
    let stages: Vec<Vec<f64>> = (0..loads.len())
        .map(|j| series(values, &format!("v(stage{j})")).with_context(|| what.to_string()))
        .collect::<Result<_>>()?;
    if input.len() != times.len() || stages.iter().any(|stage| stage.len() != times.len()) {
        bail!("{what}: the recorded vectors differ in length");
    }
    if capacitances.len() != loads.len() {
        bail!("{what}: {} training loads with {} capacitances", loads.len(), capacitances.len());
    }
    let end = times[times.len() - 1];
    let mut found = Vec::new();
    for (edge, (from, to)) in [(0.0, middle), (middle, end + 1.0)].into_iter().enumerate() {
        let level = thresholds[edge] * vdd;
        let zero = crossing(&times, &input, level, from, to).ok_or_else(|| {
            anyhow!("{what}: the cell input never crosses {level:.3} V in its {} edge", ["rising", "falling"][edge])
        })?;
        let wave = |stage: &[f64]| -> Result<Pwl> {
            let mut points: Vec<(f64, f64)> = Vec::new();
            for k in 0..times.len() {
                if times[k] < from || times[k] >= to {
                    continue;
                }
                let t = times[k] - zero;
                if points.last().is_none_or(|(last, _)| t > *last) {
                    points.push((t, stage[k]));
                }
            }
            Pwl::new(points).with_context(|| format!("{what}: recorded stage input"))
        };
        let nominal = wave(&stages[NOMINAL_LOAD])?;
        let (first, last) = (nominal.points[0].1, nominal.points[nominal.points.len() - 1].1);
        let half = 0.5 * (first + last);
        let mid = |wave: &Pwl| -> Result<f64> {
            let (t, v): (Vec<f64>, Vec<f64>) = wave.points.iter().copied().unzip();
            crossing(&t, &v, half, f64::NEG_INFINITY, f64::INFINITY)
                .ok_or_else(|| anyhow!("{what}: the stage input does not cross its mid-swing {half:.3} V"))
        };
        let nominal_mid = mid(&nominal)?;
        let (mut spread, mut shift) = (0.0f64, 0.0f64);
        let mut by_load = Vec::new();
        for (j, stage) in stages.iter().enumerate() {
            let other = wave(stage)?;
            if j != NOMINAL_LOAD {
                for (t, v) in &other.points {
                    spread = spread.max((v - nominal.at(*t)).abs());
                }
                shift = shift.max((mid(&other)? - nominal_mid).abs());
            }
            by_load.push((capacitances[j], other));
        }
        by_load.sort_by(|a, b| a.0.total_cmp(&b.0));
        found.push(Recording { wave: nominal, spread, shift, load: loads[NOMINAL_LOAD].clone(), loads: by_load });
    }
    let fall = found.pop().unwrap();
    let rise = found.pop().unwrap();
    Ok([rise, fall])
}

/// The current-source model of one cell at one corner.
#[derive(Debug, Clone)]
pub struct CellModel {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    /// current that the cell pushes into its output, in A, over (stage input, output) in V
    pub table: Table2,
    pub capacitances: Capacitances,
}

impl CellModel {
    /// The cell's DC current and its slope along the output at (v_in, v_out); a point outside
    /// the table is an error that names the cell, the corner and the time.
    pub fn current(&self, v_in: f64, v_out: f64, time: f64) -> Result<(f64, f64)> {
        match self.table.lookup(v_in, v_out) {
            Ok(found) => Ok((found.value, found.slope_y)),
            Err(outside) => bail!(
                "{} at {}: the point (stage input {:.4} V, output {:.4} V) at {:.2} ps is outside the current table \
                 ({:.3} to {:.3} V, {:.3} to {:.3} V)",
                self.cell,
                self.corner,
                outside.x,
                outside.y,
                time * 1e12,
                self.table.x[0],
                self.table.x[self.table.x.len() - 1],
                self.table.y[0],
                self.table.y[self.table.y.len() - 1]
            ),
        }
    }
}

impl CellModel {
    /// The output and Miller capacitances at (v_in, v_out); a point outside their tables is an
    /// error that names the cell, the corner and the time.
    pub fn capacitances_at(&self, v_in: f64, v_out: f64, time: f64) -> Result<(f64, f64)> {
        let get = |table: &Table2, name: &str| {
            table.value(v_in, v_out).map_err(|outside| {
                anyhow!(
                    "{} at {}: the point (stage input {:.4} V, output {:.4} V) at {:.2} ps is outside the {name} \
                     capacitance table",
                    self.cell,
                    self.corner,
                    outside.x,
                    outside.y,
                    time * 1e12
                )
            })
        };
        Ok((get(&self.capacitances.output_table, "output")?, get(&self.capacitances.miller_table, "Miller")?))
    }
}

/// Builds the model of one cell from its DC and capacitance runs.
pub fn cell_model(context: &Context, runner: &crate::spice::Runner, driven: Driven) -> Result<CellModel> {
    let stage = stage(context, driven)?;
    let what = format!("{} at {}", driven.cell(), context.corner.name());
    let dc = runner.run(&dc_deck(context, &stage)?)?;
    let table = dc_table(&dc, context.vdd, &what)?;
    let (deck, biases) = cap_deck(context, &stage)?;
    let values = runner.run(&deck)?;
    let capacitances = capacitances(&values, &biases, context.vdd, &what)?;
    Ok(CellModel {
        cell: driven.cell().to_string(),
        corner: context.corner.name().to_string(),
        vdd: context.vdd,
        table,
        capacitances,
    })
}

/// Rise and fall capacitance of every sink's clock pin.
pub type Pins = [[f64; 2]; 4];

/// The pin run of one edge: each sink's clock pin on an ideal ramp of its own, with data and
/// state as in the testbench before that edge (`initial`, the .nodeset lines of the state run).
pub fn pin_deck(context: &Context, direction: Direction, initial: &str) -> Result<Deck> {
    let vdd = context.vdd;
    let ramp = context.ramp();
    let (from, to) = direction.levels();
    let setup = Setup { victim: Victim::Switch(direction), stored: false };
    let mut sources = String::new();
    let mut measures = String::new();
    let mut expects = Vec::new();
    let stop = PIN_LEAD + ramp + PIN_TAIL;
    for (slot, cell) in SINKS.iter().enumerate() {
        let k = slot + 1;
        sources.push_str(&format!(
            "vpin{k} pin{k} 0 pwl(0 {} {} {} {} {})\n",
            from * vdd,
            number(PIN_LEAD),
            from * vdd,
            number(PIN_LEAD + ramp),
            to * vdd
        ));
        let data = if setup.data_high(cells::transparent_high(cell)) { vdd } else { 0.0 };
        sources.push_str(&format!("vd{k} d{k} 0 {data}\n"));
        measures.push_str(&format!(
            "meas tran q{k} integ i(vpin{k}) from={} to={}\n",
            number(0.5 * PIN_LEAD),
            number(stop)
        ));
        expects.push(format!("q{k}"));
    }
    let (sinks, _) = sink_lines(context, &|k| format!("pin{k}"), &|k| format!("d{k}"))?;
    let sink_cells: Vec<String> = SINKS.iter().map(|cell| cell.to_string()).collect();
    let includes = includes(context, &sink_cells)?;
    // only the sinks are in this run; the ICG's lines of the state run are left out
    let initial: String =
        initial.lines().filter(|line| line.starts_with(".nodeset v(xsink")).map(|line| format!("{line}\n")).collect();
    if initial.is_empty() {
        bail!("the pin run at {} has no state for the sinks", context.corner.name());
    }
    let text = render(
        &template("pins.sp")?,
        "pins.sp",
        &[
            ("title", format!("{} edge at {}", direction.name(), context.corner.name())),
            ("model", context.model.display().to_string()),
            ("includes", includes),
            ("temp", format!("{}", context.temperature)),
            ("vdd", format!("{vdd}")),
            ("sources", sources),
            ("sinks", sinks),
            ("initial", initial),
            ("osdi", context.osdi.display().to_string()),
            ("stop", number(stop)),
            ("measures", measures),
        ],
    )?;
    Ok(Deck { name: format!("{}-pins-{}", context.corner.name(), direction.name()), text, expects, raw: None })
}

/// Pin capacitances from the charge out of each clock source over its edge.
pub fn pins(rise: &Measurements, fall: &Measurements, vdd: f64) -> Result<Pins> {
    let mut pins = [[0.0; 2]; 4];
    for k in 1..=4 {
        let get = |values: &Measurements, edge: &str| {
            values.get(&format!("q{k}")).copied().ok_or_else(|| anyhow!("pin run, {edge} edge: no value q{k}"))
        };
        let (c_rise, c_fall) = crate::charlib::pin_capacitance(vdd, get(rise, "rise")?, get(fall, "fall")?)
            .with_context(|| format!("sink{k} clock pin"))?;
        pins[k - 1] = [c_rise, c_fall];
    }
    Ok(pins)
}

/// The stage inputs of both cells recorded on one layer's training loads, per edge.
#[derive(Debug, Clone)]
pub struct LayerInputs {
    pub layer: String,
    pub icg: [Recording; 2],
    pub buffer: [Recording; 2],
}

/// Everything the current-source model needs at one corner.
#[derive(Debug, Clone)]
pub struct Models {
    pub corner: String,
    pub icg: CellModel,
    pub buffer: CellModel,
    pub pins: Pins,
    /// each sink's clock pin as its input stage, and those stages against the transistor pins on
    /// the fixture
    pub receivers: Vec<receiver::Receiver>,
    pub fixture: Vec<receiver::FixtureRow>,
    /// sinks whose stage runs failed, by slot with the error; their pins are one capacitance
    pub unmeasured: Vec<(usize, String)>,
    /// the two-inverter stages of the sinks whose stage of one inverter misses the fixture, their
    /// fixture rows, and those sinks whose two-inverter runs failed
    pub two_inverter: Vec<receiver::Receiver>,
    pub two_inverter_fixture: Vec<receiver::FixtureRow>,
    pub two_inverter_unmeasured: Vec<(usize, String)>,
    pub layers: Vec<LayerInputs>,
    /// layers whose training runs failed, with the error; the other layers go on
    pub failed: Vec<(String, String)>,
}

impl Models {
    pub fn cell(&self, driven: Driven) -> &CellModel {
        match driven {
            Driven::Icg => &self.icg,
            Driven::Buffer => &self.buffer,
        }
    }

    /// Fails when the stage inputs of any layer were not recorded, naming each layer with its
    /// error.
    pub fn all_recorded(&self) -> Result<()> {
        if self.failed.is_empty() {
            return Ok(());
        }
        let lines: Vec<String> = self.failed.iter().map(|(layer, error)| format!("layer {layer}: {error}")).collect();
        bail!("the stage inputs of {} layers at {} were not recorded:\n{}", lines.len(), self.corner, lines.join("\n"))
    }

    /// The pin model of every sink: its stage of one inverter where every fixture row of it
    /// agrees, else its two-inverter stage where every row of that agrees, else one capacitance,
    /// the mean of its rising and falling edge's, as where its stage was not measured.
    pub fn pin_models(&self) -> Result<Vec<receiver::Receiver>> {
        let passing = |stages: &[receiver::Receiver], fixture: &[receiver::FixtureRow], slot: usize| {
            let stage = stages.iter().find(|stage| stage.slot == slot)?;
            let rows: Vec<&receiver::FixtureRow> = fixture.iter().filter(|row| row.slot == slot).collect();
            (!rows.is_empty() && rows.iter().all(|row| row.agrees())).then(|| stage.clone())
        };
        (0..SINKS.len())
            .map(|slot| {
                if let Some(stage) = passing(&self.receivers, &self.fixture, slot)
                    .or_else(|| passing(&self.two_inverter, &self.two_inverter_fixture, slot))
                {
                    return Ok(stage);
                }
                let [rise, fall] = self.pins[slot];
                receiver::Receiver::capacitance(SINKS[slot], slot, &self.corner, self.icg.vdd, 0.5 * (rise + fall))
            })
            .collect()
    }

    /// The sinks' clock pins as one capacitance each, summed: what the victim's wire carries
    /// beyond the training load's, whose sinks are open.
    pub fn pin_capacitance(&self) -> f64 {
        self.pins.iter().map(|[rise, fall]| 0.5 * (rise + fall)).sum()
    }

    /// Every sink whose stage, or two-inverter stage, was not measured, with the error.
    pub fn unmeasured_stages(&self) -> Vec<String> {
        let one = self.unmeasured.iter().map(|(slot, error)| (slot, "", error));
        let two = self.two_inverter_unmeasured.iter().map(|(slot, error)| (slot, " two-inverter", error));
        one.chain(two)
            .map(|(slot, form, error)| format!("sink{} {}{form} at {}: {error}", slot + 1, SINKS[*slot], self.corner))
            .collect()
    }

    /// The fixture rows of the last stage model tried for each sink: the two-inverter stage's
    /// where the sink has one, else the stage of one inverter's.
    pub fn last_fixture(&self) -> Vec<&receiver::FixtureRow> {
        self.fixture
            .iter()
            .filter(|row| !self.two_inverter_fixture.iter().any(|two| two.slot == row.slot))
            .chain(&self.two_inverter_fixture)
            .collect()
    }

    /// Every fixture row whose last stage model misses the transistor pin, by sink, resistance and
    /// edge with its errors; no gate runs on such a stage.
    pub fn fixture_misses(&self) -> Vec<String> {
        self.last_fixture()
            .into_iter()
            .filter(|row| !row.agrees())
            .map(|row| {
                format!(
                    "sink{} {} at {}, {:.0} kohm {}: delay {:+.3} ps, slew {:+.3} ps (bound {:.1} ps)",
                    row.slot + 1,
                    crate::circuit::cells::SINKS[row.slot],
                    self.corner,
                    row.resistance / 1e3,
                    row.direction.name(),
                    row.delay_error() * 1e12,
                    row.slew_error() * 1e12,
                    receiver::FIXTURE_BOUND * 1e12
                )
            })
            .collect()
    }

    pub fn inputs(&self, layer: &str) -> Result<&LayerInputs> {
        if let Some((_, error)) = self.failed.iter().find(|(name, _)| name == layer) {
            bail!("the stage inputs of layer {layer} at {} were not recorded: {error}", self.corner);
        }
        self.layers
            .iter()
            .find(|found| found.layer == layer)
            .ok_or_else(|| anyhow!("no stage inputs were recorded on layer {layer} at {}", self.corner))
    }
}

/// Runs the DC sweeps and capacitance steps of both cells, the pin runs and the training runs of
/// every layer, `jobs` at a time, and builds the models.
pub fn build(
    context: &Context,
    runner: &crate::spice::Runner,
    states: &States,
    layers: &[String],
    jobs: usize,
) -> Result<Models> {
    use rayon::prelude::*;
    let stages = [stage(context, Driven::Icg)?, stage(context, Driven::Buffer)?];
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
    let progress = crate::progress::Progress::new("drivers", "runs", 4 + 2 + 5 * SINKS.len() + 2 * layers.len());
    let what = |driven: Driven| format!("{} at {}", driven.cell(), context.corner.name());
    pool.install(|| -> Result<Models> {
        let cells: Vec<Result<CellModel>> = stages
            .par_iter()
            .map(|stage| -> Result<CellModel> {
                let dc = progress.track(|| runner.run(&dc_deck(context, stage)?))?;
                let table = dc_table(&dc, context.vdd, &what(stage.driven))?;
                let (deck, biases) = cap_deck(context, stage)?;
                let values = progress.track(|| runner.run(&deck))?;
                Ok(CellModel {
                    cell: stage.driven.cell().to_string(),
                    corner: context.corner.name().to_string(),
                    vdd: context.vdd,
                    table,
                    capacitances: capacitances(&values, &biases, context.vdd, &what(stage.driven))?,
                })
            })
            .collect();
        let pin_runs: Vec<Result<Measurements>> = Direction::BOTH
            .par_iter()
            .map(|direction| {
                let setup = Setup { victim: Victim::Switch(*direction), stored: false };
                progress.track(|| runner.run(&pin_deck(context, *direction, states.of(&setup))?))
            })
            .collect();
        let (receivers, fixture) = rayon::join(
            || receiver::build(context, runner, states, &progress),
            || {
                (0..SINKS.len())
                    .into_par_iter()
                    .map(|slot| progress.track(|| runner.run(&receiver::fixture_deck(context, slot, states)?)))
                    .collect::<Result<Vec<Measurements>>>()
            },
        );
        let jobs: Vec<(&String, &Stage)> =
            layers.iter().flat_map(|layer| stages.iter().map(move |stage| (layer, stage))).collect();
        let recorded: Vec<Result<[Recording; 2]>> = jobs
            .par_iter()
            .map(|(layer, stage)| {
                let run = progress.track(|| training_run(context, runner, stage, layer))?;
                let loads: Vec<String> = run.nets.iter().map(|net| net.name.clone()).collect();
                let capacitances: Vec<f64> = run
                    .nets
                    .iter()
                    .map(|net| net.wire_capacitance(stage.driven.near().wire()))
                    .collect::<Result<_>>()?;
                let thresholds = [context.thresholds(Direction::Rise).input, context.thresholds(Direction::Fall).input];
                recordings(
                    &run.values,
                    &loads,
                    &capacitances,
                    run.middle,
                    context.vdd,
                    thresholds,
                    &format!("{} on {layer}", what(stage.driven)),
                )
            })
            .collect();
        let mut cells = cells.into_iter();
        let icg = cells.next().unwrap()?;
        let buffer = cells.next().unwrap()?;
        let mut pin_runs = pin_runs.into_iter();
        let (rise, fall) = (pin_runs.next().unwrap()?, pin_runs.next().unwrap()?);
        let pins = pins(&rise, &fall, context.vdd)?;
        // a layer whose training run fails leaves the others running
        let mut recorded = recorded.into_iter();
        let mut found = Vec::new();
        let mut failed = Vec::new();
        for layer in layers {
            match (recorded.next().unwrap(), recorded.next().unwrap()) {
                (Ok(icg), Ok(buffer)) => found.push(LayerInputs { layer: layer.clone(), icg, buffer }),
                (Err(error), _) | (_, Err(error)) => {
                    eprintln!("drivers: the stage inputs of layer {layer} failed: {error:#}");
                    failed.push((layer.clone(), format!("{error:#}")));
                }
            }
        }
        let (receivers, unmeasured) = receivers?;
        let mut runs = Measurements::new();
        for values in fixture? {
            runs.extend(values);
        }
        let fixture = receiver::fixture_rows(&runs, &receivers, &receiver::Fixture::of(context))?;
        // the second inverter only for the sinks whose stage of one inverter misses, so that the
        // stages that pass keep their tables and their runs
        let missing: Vec<&receiver::Receiver> = receivers
            .iter()
            .filter(|stage| fixture.iter().any(|row| row.slot == stage.slot && !row.agrees()))
            .collect();
        let (two_inverter, two_inverter_unmeasured) = if missing.is_empty() {
            (Vec::new(), Vec::new())
        } else {
            let progress = crate::progress::Progress::new("drivers", "two-inverter runs", 4 * missing.len());
            receiver::build_two_inverter(context, runner, states, &missing, &progress)?
        };
        let two_inverter_fixture = receiver::fixture_rows(&runs, &two_inverter, &receiver::Fixture::of(context))?;
        Ok(Models {
            two_inverter,
            two_inverter_fixture,
            two_inverter_unmeasured,
            corner: context.corner.name().to_string(),
            icg,
            buffer,
            pins,
            receivers,
            fixture,
            unmeasured,
            layers: found,
            failed,
        })
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn axes_hold_their_ends_in_steps_of_a_fiftieth() {
        let outputs = axis(0.7, OUTPUT_LOW, OUTPUT_HIGH);
        assert_eq!(outputs.len(), 101);
        assert!((outputs[0] + 0.35).abs() < 1e-15 && (outputs[100] - 1.05).abs() < 1e-12);
        assert!(outputs.windows(2).all(|pair| pair[1] - pair[0] <= 0.7 / 50.0 + 1e-15));
        assert_eq!(axis(0.7, INPUT_LOW, INPUT_HIGH).len(), 61);
    }

    fn sweep(vdd: f64, drop: usize, shift: f64) -> Measurements {
        let inputs = axis(vdd, INPUT_LOW, INPUT_HIGH);
        let outputs = axis(vdd, OUTPUT_LOW, OUTPUT_HIGH);
        let mut values = Measurements::new();
        let mut k = 0;
        for x in &inputs {
            for y in &outputs {
                values.insert(format!("v(stage)#{k}"), *x);
                values.insert(format!("v(out)#{k}"), *y + shift);
                values.insert(format!("i(vout)#{k}"), 1e-4 * (vdd - x) - 2e-5 * y);
                k += 1;
            }
        }
        let points = k - drop;
        for name in ["v(stage)", "v(out)", "i(vout)"] {
            values.insert(format!("{name}#points"), points as f64);
        }
        values
    }

    #[test]
    fn dc_table_reads_the_sweep_with_the_output_fastest() {
        let table = dc_table(&sweep(0.7, 0, 0.0), 0.7, "t").unwrap();
        assert!((table.value(0.7 * 0.3, 0.14).unwrap() - (1e-4 * 0.49 - 2e-5 * 0.14)).abs() < 1e-15);
        let error = dc_table(&sweep(0.7, 1, 0.0), 0.7, "t").unwrap_err().to_string();
        assert!(error.contains("stopped early: 6160 of 6161"), "{error}");
        let error = dc_table(&sweep(0.7, 0, 1e-3), 0.7, "t").unwrap_err().to_string();
        assert!(error.contains("where the grid has"), "{error}");
        let mut missing = sweep(0.7, 0, 0.0);
        missing.remove("i(vout)#17");
        assert!(format!("{:#}", dc_table(&missing, 0.7, "t").unwrap_err()).contains("lacks point 17"));
    }

    // a 1 fF capacitor stepped by 14 mV behind a 10 kohm conductance: 14 aC through the
    // capacitor, and the DC current before and after the step
    #[test]
    fn step_capacitance_by_hand() {
        let bias = Bias { moved: Moved::Output, input: 0.0, output: 0.35, step: 0.014 };
        let (g, c) = (1e-4, 1e-15);
        let (before, after) = (1e-5, 1e-5 - g * 0.014);
        let resistive =
            before * STEP_START + 0.5 * (before + after) * STEP_TIME + after * (CHARGE_END - STEP_START - STEP_TIME);
        let charge = resistive - c * 0.014;
        assert!((step_capacitance(&bias, charge, before, after).unwrap() - c).abs() < 1e-27);
        // the Miller step pushes charge into the output's source
        let miller = Bias { moved: Moved::Input, ..bias };
        assert!(
            (step_capacitance(&miller, resistive + 0.2e-15 * 0.014, before, after).unwrap() - 0.2e-15).abs() < 1e-27
        );
        // the wrong sign is refused rather than taken as a capacitance
        assert!(step_capacitance(&bias, resistive + c * 0.014, before, after).is_err());
        assert!(step_capacitance(&bias, f64::NAN, before, after).is_err());
    }

    fn spread(values: &[(Moved, f64)]) -> Capacitances {
        let points = values
            .iter()
            .map(|(moved, c)| (Bias { moved: *moved, input: 0.0, output: 0.35, step: 0.014 }, *c))
            .collect();
        Capacitances { points, ..Capacitances::flat(0.5e-15, 0.6e-15, 0.7).unwrap() }
    }

    /// Runs of both kinds at every bias point: the output's capacitance 0.4 fF plus 0.1 fF per
    /// volt of the input and 0.05 fF per volt of the output, the Miller's 0.1 fF more.
    fn bias_runs(vdd: f64) -> Vec<(Bias, f64)> {
        let mut points = Vec::new();
        for (moved, extra) in [(Moved::Output, 0.0), (Moved::Input, 0.1e-15)] {
            for input in BIAS_INPUTS {
                for output in BIAS_OUTPUTS {
                    let (input, output) = (input * vdd, output * vdd);
                    let capacitance = 0.4e-15 + extra + 0.1e-15 * input + 0.05e-15 * output;
                    points.push((Bias { moved, input, output, step: vdd / 50.0 }, capacitance));
                }
            }
        }
        points
    }

    #[test]
    fn bias_tables_between_points_and_held_past_the_rails() {
        let vdd = 0.7;
        let points = bias_runs(vdd);
        let output = bias_table(&points, Moved::Output, vdd).unwrap();
        let miller = bias_table(&points, Moved::Input, vdd).unwrap();
        let plane = |v_in: f64, v_out: f64| 0.4e-15 + 0.1e-15 * v_in + 0.05e-15 * v_out;
        // the plane is bilinear, so the table gives it between the bias points
        for (v_in, v_out) in [(0.1, 0.2), (0.35, 0.6), (0.69, 0.01)] {
            assert!((output.value(v_in, v_out).unwrap() - plane(v_in, v_out)).abs() < 1e-27);
            assert!((miller.value(v_in, v_out).unwrap() - plane(v_in, v_out) - 0.1e-15).abs() < 1e-27);
        }
        // held at the rails' values out to the current table's range, and refused past it
        let (inputs, outputs) = (axis(vdd, INPUT_LOW, INPUT_HIGH), axis(vdd, OUTPUT_LOW, OUTPUT_HIGH));
        let (first, last) = ((inputs[0], outputs[0]), (inputs[inputs.len() - 1], outputs[outputs.len() - 1]));
        assert!((output.value(first.0, first.1).unwrap() - plane(0.0, 0.0)).abs() < 1e-27);
        assert!((output.value(last.0, last.1).unwrap() - plane(0.7, 0.7)).abs() < 1e-27);
        assert!((output.value(0.3, last.1).unwrap() - plane(0.3, 0.7)).abs() < 1e-27);
        assert!(output.value(last.0 + 1e-9, 0.5).is_err() && output.value(0.3, first.1 - 1e-9).is_err());
        // a run left out, a run twice, a run off the grid, a value that is not a number
        let left = points[1..].to_vec();
        assert!(bias_table(&left, Moved::Output, vdd).unwrap_err().to_string().contains("empty"));
        assert!(bias_table(&left, Moved::Input, vdd).is_ok());
        let mut twice = points.clone();
        twice[1].0 = twice[0].0;
        assert!(bias_table(&twice, Moved::Output, vdd).unwrap_err().to_string().contains("two runs"));
        let mut off = points.clone();
        off[2].0.output += 0.01;
        assert!(bias_table(&off, Moved::Output, vdd).unwrap_err().to_string().contains("not on the grid"));
        let mut garbled = points;
        garbled[20].1 = f64::NAN;
        assert!(bias_table(&garbled, Moved::Input, vdd).is_err());
    }

    #[test]
    fn least_and_greatest_bias_points_in_either_order() {
        let forward =
            [(Moved::Output, 0.40e-15), (Moved::Output, 0.45e-15), (Moved::Input, 0.70e-15), (Moved::Input, 0.62e-15)];
        let mut backward = forward;
        backward.reverse();
        for values in [forward, backward] {
            let capacitances = spread(&values);
            let least = capacitances.picked(BiasPick::Least).unwrap();
            let greatest = capacitances.picked(BiasPick::Greatest).unwrap();
            assert_eq!((least.output, least.miller), (0.40e-15, 0.62e-15));
            assert_eq!((greatest.output, greatest.miller), (0.45e-15, 0.70e-15));
            assert_eq!(capacitances.picked(BiasPick::Tables).unwrap(), capacitances);
            // a pick holds its values at every bias
            for (pick, output, miller) in [
                (BiasPick::Mean, 0.5e-15, 0.6e-15),
                (BiasPick::Least, 0.40e-15, 0.62e-15),
                (BiasPick::Greatest, 0.45e-15, 0.70e-15),
            ] {
                let picked = capacitances.picked(pick).unwrap();
                for (v_in, v_out) in [(-0.069, -0.349), (0.3, 0.2), (0.769, 1.049)] {
                    assert_eq!(picked.output_table.value(v_in, v_out).unwrap(), output, "{pick:?}");
                    assert_eq!(picked.miller_table.value(v_in, v_out).unwrap(), miller, "{pick:?}");
                }
            }
        }
        // a kind without points, or a point that is not a number, fails
        assert!(spread(&forward[..2]).picked(BiasPick::Least).is_err());
        assert!(spread(&[(Moved::Output, f64::NAN), (Moved::Input, 0.6e-15)]).picked(BiasPick::Greatest).is_err());
    }

    #[test]
    fn a_layer_whose_stage_inputs_failed_fails_the_models() {
        let cell = |name: &str| CellModel {
            cell: name.into(),
            corner: "tt".into(),
            vdd: 0.7,
            table: table::sample(),
            capacitances: Capacitances::flat(1e-15, 1e-15, 0.7).unwrap(),
        };
        let mut models = Models {
            corner: "tt".into(),
            icg: cell("icg"),
            buffer: cell("buffer"),
            pins: [[1e-16; 2]; 4],
            receivers: Vec::new(),
            fixture: Vec::new(),
            unmeasured: Vec::new(),
            two_inverter: Vec::new(),
            two_inverter_fixture: Vec::new(),
            two_inverter_unmeasured: Vec::new(),
            layers: Vec::new(),
            failed: Vec::new(),
        };
        assert!(models.all_recorded().is_ok());
        // a stage model past the fixture's bound is named with its errors
        models.fixture = vec![receiver::tests::row(0.1e-12, 0.2e-12), receiver::tests::row(0.0, 0.51e-12)];
        assert_eq!(
            models.fixture_misses(),
            ["sink4 DFFHQNx2_ASAP7_75t_R at tt, 6 kohm fall: delay +0.000 ps, slew +0.510 ps (bound 0.5 ps)"]
        );
        // sink4 misses its fixture and falls back to one capacitance; sink3 keeps its stage
        models.pins[3] = [0.46e-15, 0.48e-15];
        let stage = |slot: usize| {
            let mut stage = receiver::Receiver::capacitance("SINK", slot, "tt", 0.7, 0.9e-15).unwrap();
            stage.form = receiver::PinForm::Stage;
            stage
        };
        models.receivers = vec![stage(2), stage(3)];
        let mut third = receiver::tests::row(0.1e-12, 0.2e-12);
        third.slot = 2;
        models.fixture.push(third);
        let pins = models.pin_models().unwrap();
        assert_eq!(pins.len(), 4);
        assert_eq!(pins[2].form, receiver::PinForm::Stage);
        assert_eq!(pins[3].form, receiver::PinForm::Capacitance);
        assert!((pins[3].pin.value(0.35, 0.0).unwrap() - 0.47e-15).abs() < 1e-24);
        // sinks 1 and 2, whose stages were not measured, are one capacitance and named
        assert!(pins[..2].iter().all(|pin| pin.form == receiver::PinForm::Capacitance));
        assert_eq!((pins[0].slot, pins[1].slot), (0, 1));
        models.unmeasured.push((0, "deck tt-receiver-cap-X-low failed".into()));
        assert_eq!(
            models.unmeasured_stages(),
            ["sink1 DFFASRHQNx1_ASAP7_75t_L at tt: deck tt-receiver-cap-X-low failed"]
        );
        // a sink with no fixture rows is not taken as passing
        models.fixture.clear();
        assert!(models.pin_models().unwrap().iter().all(|pin| pin.form == receiver::PinForm::Capacitance));
        models.failed.push(("M9".into(), "M9 is not set in setRC.tcl".into()));
        let error = models.all_recorded().unwrap_err().to_string();
        assert!(error.contains("layer M9: M9 is not set in setRC.tcl"), "{error}");
        assert!(models.inputs("M9").is_err());
    }

    #[test]
    fn recording_settling() {
        let recording = Recording {
            wave: Pwl::new(vec![(0.0, 0.7), (10e-12, 0.35), (20e-12, 0.0), (30e-12, 0.001)]).unwrap(),
            spread: 0.0,
            shift: 0.0,
            load: "n".into(),
            loads: Vec::new(),
        };
        assert_eq!(recording.settled(0.01), 10e-12);
        assert_eq!(recording.first(), 0.7);
    }

    fn training_series(shift: f64) -> Measurements {
        // input rises at 20 ps and falls at 120 ps; the stage input falls 5 ps later, and rises
        // 5 ps after the falling input; load 0 is 2 ps later than the nominal load 1
        let mut values = Measurements::new();
        let times: Vec<f64> = (0..=400).map(|k| k as f64 * 0.5e-12).collect();
        let ramp = |t: f64, start: f64| ((t - start) / 10e-12).clamp(0.0, 1.0);
        for (k, t) in times.iter().enumerate() {
            values.insert(format!("scale#{k}"), *t);
            values.insert(format!("v(in)#{k}"), 0.7 * (ramp(*t, 20e-12) - ramp(*t, 120e-12)));
            for (j, delay) in [(0, 2e-12 + shift), (1, 0.0), (2, 0.0)] {
                let v = 0.7 * (1.0 - ramp(*t, 25e-12 + delay) + ramp(*t, 125e-12 + delay));
                values.insert(format!("v(stage{j})#{k}"), v);
            }
        }
        for name in ["scale", "v(in)", "v(stage0)", "v(stage1)", "v(stage2)"] {
            values.insert(format!("{name}#points"), times.len() as f64);
        }
        values
    }

    #[test]
    fn recordings_start_at_the_input_crossing_and_report_their_spread() {
        let loads: Vec<String> = ["a", "b", "c"].iter().map(|s| s.to_string()).collect();
        let capacitances = [2e-15, 10e-15, 40e-15];
        let [rise, fall] =
            recordings(&training_series(0.0), &loads, &capacitances, 100e-12, 0.7, [0.5, 0.5], "t").unwrap();
        // the input crosses half at 25 ps; the stage input crosses half 5 ps later
        assert!((rise.wave.at(5e-12) - 0.35).abs() < 1e-9, "{}", rise.wave.at(5e-12));
        assert!((fall.wave.at(5e-12) - 0.35).abs() < 1e-9);
        assert!((rise.shift - 2e-12).abs() < 1e-15, "{}", rise.shift);
        assert!((rise.spread - 0.14).abs() < 1e-9, "{}", rise.spread);
        assert_eq!(rise.load, "b");
        let mut cut = training_series(0.0);
        cut.remove("v(stage2)#7");
        assert!(recordings(&cut, &loads, &capacitances, 100e-12, 0.7, [0.5, 0.5], "t").is_err());
        // every load's wave is kept by its capacitance, load 0 crossing 2 ps after the nominal
        let kept: Vec<f64> = rise.loads.iter().map(|(c, _)| *c).collect();
        assert_eq!(kept, capacitances);
        assert!((rise.loads[0].1.at(7e-12) - 0.35).abs() < 1e-9);
        let short = recordings(&training_series(0.0), &loads, &capacitances[..2], 100e-12, 0.7, [0.5, 0.5], "t");
        assert!(short.unwrap_err().to_string().contains("3 training loads with 2 capacitances"));
    }

    /// A falling stage input of 10 ps from t0, held at its ends.
    fn edge(t0: f64) -> Pwl {
        Pwl::new(vec![(0.0, 0.7), (t0, 0.7), (t0 + 10e-12, 0.0), (100e-12, 0.0)]).unwrap()
    }

    fn loaded(loads: Vec<(f64, Pwl)>) -> Recording {
        Recording { wave: loads[1].1.clone(), spread: 0.0, shift: 0.0, load: "b".into(), loads }
    }

    #[test]
    fn a_load_between_two_training_loads_mixes_their_stage_inputs_in_capacitance() {
        let recording = loaded(vec![(2e-15, edge(10e-12)), (10e-15, edge(20e-12)), (40e-15, edge(40e-12))]);
        // a quarter of the way from 2 to 10 fF, at a time where the lighter load has fallen
        // fully and the heavier not at all: 0.25 * 0.7
        let mixed = recording.at_load(4e-15, "t").unwrap();
        assert!((mixed.wave.at(20e-12) - 0.175).abs() < 1e-12, "{}", mixed.wave.at(20e-12));
        assert!(mixed.load.starts_with("4.00 fF, between 2.00 and 10.00 fF"), "{}", mixed.load);
        // in the last interval, a third of the way from 10 to 40 fF
        let last = recording.at_load(20e-15, "t").unwrap();
        assert!((last.wave.at(30e-12) - 0.7 / 3.0).abs() < 1e-12, "{}", last.wave.at(30e-12));
        // at a training load, its own wave; at either end too
        for (capacitance, t0) in [(10e-15, 20e-12), (2e-15, 10e-12), (40e-15, 40e-12)] {
            let exact = recording.at_load(capacitance, "t").unwrap();
            for t in [t0 - 1e-12, t0 + 5e-12, t0 + 11e-12] {
                assert!((exact.wave.at(t) - edge(t0).at(t)).abs() < 1e-12);
            }
        }
    }

    #[test]
    fn the_transition_of_a_stage_input_runs_from_20_to_80_percent_of_its_swing() {
        let falling = report::transition(&edge(10e-12)).unwrap();
        assert!((falling - 6e-12).abs() < 1e-18, "{falling}");
        let rising = Pwl::new(vec![(0.0, 0.0), (4e-12, 0.0), (24e-12, 0.7)]).unwrap();
        assert!((report::transition(&rising).unwrap() - 12e-12).abs() < 1e-18);
        assert!(report::transition(&Pwl::new(vec![(0.0, 0.7), (1e-12, 0.7)]).unwrap()).is_none());
    }

    #[test]
    fn a_load_outside_the_training_loads_or_unordered_loads_fail_by_name() {
        let recording = loaded(vec![(2e-15, edge(10e-12)), (10e-15, edge(20e-12)), (40e-15, edge(40e-12))]);
        for outside in [1.99e-15, 40.01e-15, f64::NAN] {
            let error = recording.at_load(outside, "net n").unwrap_err().to_string();
            assert!(error.contains("net n") && error.contains("outside the training loads"), "{error}");
        }
        let unordered = loaded(vec![(10e-15, edge(20e-12)), (2e-15, edge(10e-12)), (40e-15, edge(40e-12))]);
        assert!(unordered.at_load(5e-15, "t").unwrap_err().to_string().contains("not in order"));
        let single = Recording { loads: vec![(2e-15, edge(10e-12))], ..loaded(vec![(1e-15, edge(1e-12)); 2]) };
        assert!(single.at_load(2e-15, "t").unwrap_err().to_string().contains("fewer than two loads"));
    }
}
