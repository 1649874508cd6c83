// `varcx bench`: driver fits, the search on the reduced model, and the ngspice confirmation

use super::deck::{BenchDeck, Point};
use super::drivers::{self, Fitted};
use super::measure::{self, HoldResult, SwitchResult};
use super::model::{self, CurrentDrivers, DriverSet, Engine, NetModel, Stimulus, SwitchFigures};
use super::pattern::{Activity, Direction, Family, Victim, describe};
use super::search::{self, Figure, Found, Golden, Objective};
use crate::circuit::Context;
use crate::circuit::stage::{self, Driven};
use crate::circuit::state::{Setup, States};
use crate::circuit::training::{self, TrainingRun};
use crate::network::Network;
use crate::progress::Progress;
use crate::reduce::read_case;
use crate::reduce::response::greatest;
use crate::spice::Runner;
use crate::tech::Tech;
use anyhow::{Context as _, Result, anyhow, bail};
use rayon::prelude::*;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

/// ngspice points of a confirmation: a bracket around the model's worst skew, then golden
/// section between the neighbours of the best of them.
pub const BRACKET: usize = 5;
pub const GOLDEN_RUNS: usize = 4;
/// Bracket spacing as a share of the window that the model searched.
pub const BRACKET_SHARE: f64 = 1.0 / 16.0;
/// ngspice points that bisect a jump of the last crossing, a side.
pub const JUMP_RUNS: usize = 4;
/// Shares of the skew window of the fixed same-skew points: odd sixteenths, so off the
/// search's scan grid of eighths.
pub const FIXED: [f64; 3] = [3.0 / 16.0, 9.0 / 16.0, 13.0 / 16.0];
/// A fixed point lies more than APART from every skew that the search visited, moved by NUDGE
/// at most NUDGES times.
pub const APART: f64 = 0.1e-12;
pub const NUDGE: f64 = 0.25e-12;
pub const NUDGES: usize = 8;

/// The drivers of one layer, fitted on its training nets.
pub struct Layer {
    pub name: String,
    pub drivers: DriverSet,
    pub fits: Vec<(Driven, Direction, Fitted)>,
}

pub fn fit_layer(context: &Context, runner: &Runner, layer: &str) -> Result<Layer> {
    let mut fits = Vec::new();
    let mut drives = HashMap::new();
    for driven in [Driven::Icg, Driven::Buffer] {
        let stage = stage::stage(context, driven)?;
        let TrainingRun { values, nets, .. } = training::training_run(context, runner, &stage, layer)?;
        for direction in Direction::BOTH {
            let training = training::training(&values, nets.len(), direction)?;
            let fitted = drivers::fit(&nets, driven, direction, &training, context.vdd, &context.thresholds(direction))
                .with_context(|| format!("layer {layer}"))?;
            if !fitted.worst().is_finite() {
                bail!("the {} {} driver fit on {layer} gives no figures", driven.cell(), direction.name());
            }
            drives.insert((driven, direction), fitted.drive);
            fits.push((driven, direction, fitted));
        }
    }
    let get = |driven, direction| drives[&(driven, direction)];
    let drivers = DriverSet {
        icg: [get(Driven::Icg, Direction::Rise), get(Driven::Icg, Direction::Fall)],
        buffer: [get(Driven::Buffer, Direction::Rise), get(Driven::Buffer, Direction::Fall)],
    };
    Ok(Layer { name: layer.into(), drivers, fits })
}

/// Delay change at each sink against the quiet victim, or the glitch at each place.
pub fn model_figure(model: &NetModel, quiet: &[SwitchFigures; 2], stimulus: &Stimulus) -> Result<Figure> {
    match stimulus.victim {
        Victim::Switch(direction) => {
            let figures = model.switch_figures(stimulus)?;
            let reference = &quiet[model::slot(direction)];
            Ok(Figure {
                values: (0..4).map(|k| figures.delays[k] - reference.delays[k]).collect(),
                times: figures.delays.to_vec(),
                crossings: figures.crossings.to_vec(),
            })
        }
        Victim::Hold { .. } => {
            let figures = model.hold_figures(stimulus)?;
            Ok(Figure { values: figures.peaks.to_vec(), times: figures.times.to_vec(), crossings: Vec::new() })
        }
    }
}

pub struct ModelObjective<'a> {
    pub model: &'a NetModel,
    pub quiet: [SwitchFigures; 2],
}

impl<'a> ModelObjective<'a> {
    pub fn new(model: &'a NetModel) -> Result<ModelObjective<'a>> {
        let aggressors = model.aggressors();
        let quiet = [
            model.switch_figures(&Stimulus::quiet(Victim::Switch(Direction::Rise), aggressors))?,
            model.switch_figures(&Stimulus::quiet(Victim::Switch(Direction::Fall), aggressors))?,
        ];
        Ok(ModelObjective { model, quiet })
    }

    fn edge(family: Family, activities: &[Activity], aggressor: usize) -> Result<Direction> {
        activities
            .get(aggressor)
            .and_then(|activity| activity.edge(family.victim().reference()))
            .ok_or_else(|| anyhow!("{}: aggressor {} does not switch", family.name(), aggressor + 1))
    }
}

impl Objective for ModelObjective<'_> {
    fn figure(&self, family: Family, activities: &[Activity], skews: &[f64]) -> Result<Figure> {
        let stimulus = Stimulus { victim: family.victim(), activities: activities.to_vec(), skews: skews.to_vec() };
        model_figure(self.model, &self.quiet, &stimulus)
    }

    fn window(&self, family: Family, activities: &[Activity], aggressor: usize) -> Result<(f64, f64)> {
        match family.victim() {
            Victim::Switch(direction) => {
                self.model.skew_window(direction, aggressor, Self::edge(family, activities, aggressor)?)
            }
            Victim::Hold { .. } => bail!("a held victim has no skew window of its own"),
        }
    }

    fn relative_window(
        &self,
        family: Family,
        activities: &[Activity],
        first: usize,
        second: usize,
    ) -> Result<(f64, f64)> {
        let high = family.victim().starts_high();
        let (start1, end1) = self.model.aggressor_span(high, first, Self::edge(family, activities, first)?)?;
        let (start2, end2) = self.model.aggressor_span(high, second, Self::edge(family, activities, second)?)?;
        Ok((start1 - end2, end1 - start2))
    }
}

/// One ngspice point with its figure.
#[derive(Debug, Clone)]
pub struct Evaluated {
    pub point: Point,
    pub figure: Figure,
    pub switch: Option<SwitchResult>,
    pub hold: Option<HoldResult>,
}

impl Evaluated {
    pub fn size(&self) -> f64 {
        self.figure.size().unwrap_or(f64::NAN)
    }
}

/// The model's worst pattern of a family and what ngspice found around it.
#[derive(Debug, Clone)]
pub struct Confirmed {
    pub family: Family,
    pub found: Found,
    pub searched: Vec<Found>,
    pub window: (f64, f64),
    pub points: Vec<Evaluated>,
    pub best: usize,
    /// the search's model (current-source drivers) at ngspice's worst point
    pub model_at_best: Figure,
    /// the Thevenin baseline at ngspice's worst point
    pub baseline_at_best: Figure,
    /// same-skew points at fixed skews that the search never visited (delay families)
    pub fixed: Vec<Fixed>,
    /// each aggressor alone at the worst point's skews (held victims with two switching)
    pub singles: Vec<Evaluated>,
}

/// The reduced net played back in ngspice behind the transistor cells: the reduction's form, the
/// quiet rising and falling edges, and each family's worst ngspice point.
#[derive(Debug, Clone)]
pub struct Played {
    pub form: String,
    pub quiet: [SwitchResult; 2],
    pub families: Vec<(Family, Evaluated)>,
}

/// The skews of the fixed same-skew points: every aggressor in `active` at each FIXED share of
/// `window`, moved by NUDGE until the point lies more than APART from every `visited` point (the
/// largest difference over the active aggressors), and an error after NUDGES moves.
pub fn fixed_skews(skews: &[f64], active: &[usize], visited: &[Vec<f64>], window: (f64, f64)) -> Result<Vec<Vec<f64>>> {
    let distance = |trial: &[f64]| -> f64 {
        visited
            .iter()
            .map(|point| active.iter().map(|k| (point[*k] - trial[*k]).abs()).fold(0.0, f64::max))
            .fold(f64::INFINITY, f64::min)
    };
    let (low, high) = window;
    if !(low.is_finite() && high.is_finite() && high > low) {
        bail!("skew window [{low:e}, {high:e}] is empty or not finite");
    }
    let mut found = Vec::new();
    for share in FIXED {
        let mut trial = skews.to_vec();
        let mut at = low + share * (high - low);
        for _ in 0..=NUDGES {
            for k in active {
                trial[*k] = at;
            }
            if distance(&trial) > APART {
                break;
            }
            at += NUDGE;
        }
        if !(distance(&trial) > APART) {
            bail!("no fixed skew near {share} of the window lies apart from the search's points");
        }
        found.push(trial);
    }
    Ok(found)
}

/// One ngspice point at a fixed skew, more than APART from every skew that the search visited,
/// with both models there.
#[derive(Debug, Clone)]
pub struct Fixed {
    pub evaluated: Evaluated,
    pub model: Figure,
    pub baseline: Figure,
}

impl Confirmed {
    pub fn best(&self) -> &Evaluated {
        &self.points[self.best]
    }
}

#[derive(Debug, Clone)]
pub struct NetResult {
    pub net: String,
    pub case: PathBuf,
    pub aggressors: usize,
    pub layer: String,
    /// quiet rising edge with each stored value, and the quiet falling edge
    pub quiet_rise: [SwitchResult; 2],
    pub quiet_fall: SwitchResult,
    pub model_quiet: [SwitchFigures; 2],
    pub baseline_quiet: [SwitchFigures; 2],
    pub families: Vec<Confirmed>,
    pub points: usize,
    pub model_evaluations: usize,
    pub stop: f64,
    /// the current-source model's solver against its second simulation in ngspice
    pub second: Vec<super::table2d::Row>,
    pub timing: Timing,
    pub playback: Played,
}

/// Wall time of one evaluation of the current-source model (a whole net, all ports, the quiet
/// rising edge) and of one ngspice point of the same net, taken in the same run.
#[derive(Debug, Clone, Copy)]
pub struct Timing {
    /// the first evaluation, with the projection of the net
    pub model_first: f64,
    /// the median of TIMED_EVALUATIONS evaluations after it, as the search makes them
    pub model: f64,
    /// the quiet rising point in ngspice, run afresh
    pub ngspice: f64,
}

/// Evaluations timed for the median.
pub const TIMED_EVALUATIONS: usize = 5;

impl NetResult {
    /// The ngspice points with more than one crossing at a clock pin, as one line a figure:
    /// how many of its points, their skews, and the most crossings at each sink.
    pub fn double_edges(&self) -> Vec<String> {
        let mut found = Vec::new();
        for confirmed in &self.families {
            let mut skews = Vec::new();
            let mut most = [0usize; 4];
            for evaluated in &confirmed.points {
                let Some(result) = &evaluated.switch else { continue };
                if result.crossings.iter().any(|count| *count > 1) {
                    skews.push(format!("({})", skews_text(&evaluated.point.stimulus.skews)));
                    for k in 0..4 {
                        most[k] = most[k].max(result.crossings[k]);
                    }
                }
            }
            if skews.is_empty() {
                continue;
            }
            let sinks: Vec<String> =
                (0..4).filter(|k| most[*k] > 1).map(|k| format!("sink{} up to {} crossings", k + 1, most[k])).collect();
            found.push(format!(
                "{}: {} ({}), {} of {} points, {}; skews {} ps",
                self.net,
                confirmed.family.name(),
                describe(&confirmed.best().point.stimulus.activities),
                skews.len(),
                confirmed.points.len(),
                sinks.join(", "),
                skews.join(" ")
            ));
        }
        found
    }

    pub fn false_clocks(&self) -> Vec<String> {
        let mut found = Vec::new();
        for confirmed in &self.families {
            for evaluated in &confirmed.points {
                let clocked = match (&evaluated.switch, &evaluated.hold) {
                    (Some(result), _) => &result.false_clocks,
                    (_, Some(result)) => &result.false_clocks,
                    _ => continue,
                };
                for k in clocked {
                    found.push(format!(
                        "{}: {} ({}), skews {} ps: sink{k} output changed",
                        self.net,
                        confirmed.family.name(),
                        describe(&evaluated.point.stimulus.activities),
                        skews_text(&evaluated.point.stimulus.skews)
                    ));
                }
            }
        }
        found
    }
}

pub fn skews_text(skews: &[f64]) -> String {
    skews.iter().map(|skew| format!("{:.1}", skew * 1e12)).collect::<Vec<_>>().join(", ")
}

struct NetRun<'a> {
    context: &'a Context,
    runner: &'a Runner,
    case: &'a Path,
    network: &'a Network,
    model: &'a NetModel,
    objective: &'a ModelObjective<'a>,
    baseline: &'a ModelObjective<'a>,
    states: &'a States,
    quiet: HashMap<Direction, SwitchResult>,
    points: AtomicUsize,
}

impl NetRun<'_> {
    fn prefix(&self) -> String {
        format!("{}-{}", self.network.name, self.context.corner.name())
    }

    fn deck(&self, setup: Setup, name: &str, stimuli: &[Stimulus]) -> Result<(Vec<Point>, crate::spice::Deck)> {
        self.deck_on(self.case, setup, name, stimuli)
    }

    fn deck_on(
        &self,
        case: &Path,
        setup: Setup,
        name: &str,
        stimuli: &[Stimulus],
    ) -> Result<(Vec<Point>, crate::spice::Deck)> {
        let points: Vec<Point> = stimuli
            .iter()
            .map(|stimulus| Ok(Point::new(stimulus.clone(), self.context.ramp(), self.model.waveforms(stimulus)?.stop)))
            .collect::<Result<_>>()?;
        let bench = BenchDeck { context: self.context, case, network: self.network, setup, states: self.states };
        let deck = bench.deck(name, &points)?;
        Ok((points, deck))
    }

    fn run(&self, setup: Setup, name: &str, stimuli: &[Stimulus]) -> Result<Vec<Evaluated>> {
        self.run_on(self.case, setup, name, stimuli)
    }

    /// The points in a deck that includes `case` as the net.
    fn run_on(&self, case: &Path, setup: Setup, name: &str, stimuli: &[Stimulus]) -> Result<Vec<Evaluated>> {
        let (points, deck) = self.deck_on(case, setup, name, stimuli)?;
        let values = self.runner.run(&deck)?;
        self.points.fetch_add(points.len(), Ordering::Relaxed);
        let derate = self.context.header.slew_derate;
        points
            .into_iter()
            .enumerate()
            .map(|(index, point)| match setup.victim {
                Victim::Switch(direction) => {
                    let result = measure::switch_result(
                        &values,
                        index,
                        &point,
                        &setup,
                        self.context.inverted,
                        self.context.vdd,
                        derate,
                    )
                    .with_context(|| format!("deck {name}"))?;
                    let figure = match self.quiet.get(&direction) {
                        Some(quiet) => Figure {
                            values: (0..4).map(|k| result.clk_pin[k] - quiet.clk_pin[k]).collect(),
                            times: result.clk_pin.to_vec(),
                            crossings: result.crossings.to_vec(),
                        },
                        None => Figure {
                            values: vec![0.0; 4],
                            times: result.clk_pin.to_vec(),
                            crossings: result.crossings.to_vec(),
                        },
                    };
                    Ok(Evaluated { point, figure, switch: Some(result), hold: None })
                }
                Victim::Hold { .. } => {
                    let result = measure::hold_result(&values, index, &setup, self.context.inverted, self.context.vdd)
                        .with_context(|| format!("deck {name}"))?;
                    let figure = Figure { values: result.peaks.to_vec(), times: vec![0.0; 5], crossings: Vec::new() };
                    Ok(Evaluated { point, figure, switch: None, hold: Some(result) })
                }
            })
            .collect()
    }

    /// ngspice around the model's worst skews of a family: a bracket of BRACKET points along
    /// one coordinate, then golden section between the neighbours of the best of them.
    fn confirm(&self, found: &Found, searched: Vec<Found>) -> Result<Confirmed> {
        let family = found.family;
        let setup = Setup { victim: family.victim(), stored: false };
        let active: Vec<usize> =
            (0..found.activities.len()).filter(|k| found.activities[*k] != Activity::Quiet).collect();
        let key = format!("{}-{}", self.prefix(), family.key());
        let stimulus_at =
            |skews: Vec<f64>| Stimulus { victim: family.victim(), activities: found.activities.clone(), skews };

        let (coordinate, start, window): (Box<dyn Fn(f64) -> Vec<f64> + Sync>, f64, (f64, f64)) =
            match (active.as_slice(), family.is_delay()) {
                ([_], false) => {
                    let points = self.run(setup, &format!("{key}-single"), &[stimulus_at(found.skews.clone())])?;
                    let stimulus = &points[0].point.stimulus;
                    let model_at_best = model_figure(self.model, &self.objective.quiet, stimulus)?;
                    let baseline_at_best = model_figure(self.baseline.model, &self.baseline.quiet, stimulus)?;
                    return Ok(Confirmed {
                        family,
                        found: found.clone(),
                        searched,
                        window: (0.0, 0.0),
                        points,
                        best: 0,
                        model_at_best,
                        baseline_at_best,
                        fixed: Vec::new(),
                        singles: Vec::new(),
                    });
                }
                ([k], true) => {
                    let k = *k;
                    let base = found.skews.clone();
                    let window = self.objective.window(family, &found.activities, k)?;
                    (
                        Box::new(move |x| {
                            let mut skews = base.clone();
                            skews[k] = x;
                            skews
                        }),
                        found.skews[k],
                        window,
                    )
                }
                ([first, second], true) => {
                    let base = found.skews.clone();
                    let (low1, high1) = self.objective.window(family, &found.activities, *first)?;
                    let (low2, high2) = self.objective.window(family, &found.activities, *second)?;
                    (
                        Box::new(move |x| base.iter().map(|skew| skew + x).collect()),
                        0.0,
                        (low1.min(low2), high1.max(high2)),
                    )
                }
                ([first, second], false) => {
                    let second = *second;
                    let base = found.skews.clone();
                    let window = self.objective.relative_window(family, &found.activities, *first, second)?;
                    (
                        Box::new(move |x| {
                            let mut skews = base.clone();
                            skews[second] = x;
                            skews
                        }),
                        found.skews[second],
                        window,
                    )
                }
                _ => bail!("{}: the confirmation handles one or two switching aggressors", family.name()),
            };
        let step = (window.1 - window.0) * BRACKET_SHARE;
        let half = (BRACKET / 2) as f64;
        let xs: Vec<f64> = (0..BRACKET).map(|i| start + (i as f64 - half) * step).collect();
        let mut points = self.run(
            setup,
            &format!("{key}-bracket"),
            &xs.iter().map(|x| stimulus_at(coordinate(*x))).collect::<Vec<_>>(),
        )?;
        let mut coordinates = xs.clone();
        let sizes = |points: &[Evaluated]| -> Result<Vec<f64>> {
            let sizes: Vec<f64> = points.iter().map(Evaluated::size).collect();
            if sizes.iter().any(|size| size.is_nan()) {
                bail!("{key}: an ngspice figure is not a number");
            }
            Ok(sizes)
        };
        let top = greatest(&sizes(&points)?).expect("the bracket has points");

        // golden section between the bracket's neighbours of the best point
        let mut golden = Golden::new(xs[top] - step, xs[top] + step);
        let (c, d) = golden.interior();
        let pair =
            self.run(setup, &format!("{key}-golden0"), &[stimulus_at(coordinate(c)), stimulus_at(coordinate(d))])?;
        golden.start(pair[0].size(), pair[1].size());
        points.extend(pair);
        coordinates.extend([c, d]);
        for round in 1..=GOLDEN_RUNS - 2 {
            let x = golden.next();
            let found = self.run(setup, &format!("{key}-golden{round}"), &[stimulus_at(coordinate(x))])?;
            golden.record(found[0].size());
            points.extend(found);
            coordinates.push(x);
        }

        // bisection at a jump of the last crossing beside the best point
        let seen: Vec<(f64, Figure)> =
            coordinates.iter().zip(&points).map(|(x, point)| (*x, point.figure.clone())).collect();
        for (side, jump) in search::jumps(&seen)?.iter().enumerate() {
            let mut round = 0;
            search::bisect(
                &mut |x| {
                    let found = self.run(setup, &format!("{key}-jump{side}-{round}"), &[stimulus_at(coordinate(x))])?;
                    round += 1;
                    let figure = found[0].figure.clone();
                    points.extend(found);
                    coordinates.push(x);
                    Ok(figure)
                },
                jump,
                JUMP_RUNS,
            )?;
        }
        let best = greatest(&sizes(&points)?).expect("the confirmation has points");
        let stimulus = &points[best].point.stimulus;
        let model_at_best = model_figure(self.model, &self.objective.quiet, stimulus)?;
        let baseline_at_best = model_figure(self.baseline.model, &self.baseline.quiet, stimulus)?;
        let fixed = if family.is_delay() { self.fixed(found, &key)? } else { Vec::new() };
        Ok(Confirmed {
            family,
            found: found.clone(),
            searched,
            window,
            points,
            best,
            model_at_best,
            baseline_at_best,
            fixed,
            singles: Vec::new(),
        })
    }

    /// Every switching aggressor of the found pattern at FIXED shares of the skew window, moved
    /// by NUDGE until it lies more than APART from every skew that the search visited, in ngspice
    /// and in both models.
    fn fixed(&self, found: &Found, key: &str) -> Result<Vec<Fixed>> {
        let family = found.family;
        let active: Vec<usize> =
            (0..found.activities.len()).filter(|k| found.activities[*k] != Activity::Quiet).collect();
        let mut low = f64::INFINITY;
        let mut high = f64::NEG_INFINITY;
        for k in &active {
            let (start, end) = self.objective.window(family, &found.activities, *k)?;
            low = low.min(start);
            high = high.max(end);
        }
        let stimuli: Vec<Stimulus> = fixed_skews(&found.skews, &active, &found.visited, (low, high))
            .with_context(|| key.to_string())?
            .into_iter()
            .map(|skews| Stimulus { victim: family.victim(), activities: found.activities.clone(), skews })
            .collect();
        let setup = Setup { victim: family.victim(), stored: false };
        let points = self.run(setup, &format!("{key}-fixed"), &stimuli)?;
        points
            .into_iter()
            .map(|evaluated| {
                let stimulus = &evaluated.point.stimulus;
                Ok(Fixed {
                    model: model_figure(self.model, &self.objective.quiet, stimulus)?,
                    baseline: model_figure(self.baseline.model, &self.baseline.quiet, stimulus)?,
                    evaluated,
                })
            })
            .collect()
    }

    /// The reduced net with a port at every sink, written as a subcircuit and run in place of
    /// the ladder: the quiet edges and every family's worst ngspice point.
    fn playback(&self, families: &[Confirmed]) -> Result<Played> {
        let reduced = crate::reduce::playback::reduce(self.network, crate::reduce::playback::ORDER)?;
        let folder = self.context.build.join("playback");
        std::fs::create_dir_all(&folder)?;
        let path = folder.join(format!("{}.sp", self.network.name));
        let comment = format!(
            "reduced model of {} for playback, generated by varcx bench from {}",
            self.network.name,
            self.case.display()
        );
        crate::spice::write_whole(&path, &reduced.to_spice(&[comment]))?;
        let form =
            format!("Arnoldi, {} blocks, {} states, ports at every sink, no pins folded", reduced.order, reduced.size);

        let aggressors = self.model.aggressors();
        let mut stimuli: Vec<(Option<Family>, Stimulus)> = Direction::BOTH
            .iter()
            .map(|direction| (None, Stimulus::quiet(Victim::Switch(*direction), aggressors)))
            .collect();
        stimuli
            .extend(families.iter().map(|confirmed| (Some(confirmed.family), confirmed.best().point.stimulus.clone())));
        let mut victims: Vec<Victim> = Vec::new();
        for (_, stimulus) in &stimuli {
            if !victims.contains(&stimulus.victim) {
                victims.push(stimulus.victim);
            }
        }
        let mut quiet: HashMap<Direction, SwitchResult> = HashMap::new();
        let mut played = Vec::new();
        let runs: Vec<(Victim, Vec<Evaluated>)> = victims
            .par_iter()
            .map(|victim| {
                let setup = Setup { victim: *victim, stored: false };
                let group: Vec<Stimulus> = stimuli
                    .iter()
                    .filter(|(_, stimulus)| stimulus.victim == *victim)
                    .map(|(_, stimulus)| stimulus.clone())
                    .collect();
                let name = format!("{}-playback-{}", self.prefix(), setup.name());
                Ok((*victim, self.run_on(&path, setup, &name, &group)?))
            })
            .collect::<Result<_>>()?;
        for (victim, evaluated) in runs {
            let group: Vec<&(Option<Family>, Stimulus)> =
                stimuli.iter().filter(|(_, stimulus)| stimulus.victim == victim).collect();
            for ((family, _), point) in group.iter().zip(evaluated) {
                match (family, victim) {
                    (None, Victim::Switch(direction)) => {
                        let result = point.switch.ok_or_else(|| anyhow!("the quiet playback gave no delays"))?;
                        quiet.insert(direction, result);
                    }
                    (Some(family), _) => played.push((*family, point)),
                    (None, Victim::Hold { .. }) => bail!("a quiet point holds its victim"),
                }
            }
        }
        Ok(Played {
            form,
            quiet: [
                quiet.remove(&Direction::Rise).expect("a quiet rise"),
                quiet.remove(&Direction::Fall).expect("a quiet fall"),
            ],
            families: played,
        })
    }

    /// Each aggressor of a held victim's worst two-aggressor point alone at its own skew, for
    /// superposition.
    fn singles(&self, confirmed: &Confirmed) -> Result<Vec<Evaluated>> {
        let best = confirmed.best();
        let stimulus = &best.point.stimulus;
        let active: Vec<usize> =
            (0..stimulus.activities.len()).filter(|k| stimulus.activities[*k] != Activity::Quiet).collect();
        if confirmed.family.is_delay() || active.len() < 2 {
            return Ok(Vec::new());
        }
        let stimuli: Vec<Stimulus> = active
            .iter()
            .map(|k| {
                let activities = (0..stimulus.activities.len())
                    .map(|j| if j == *k { stimulus.activities[j] } else { Activity::Quiet })
                    .collect();
                Stimulus { victim: stimulus.victim, activities, skews: stimulus.skews.clone() }
            })
            .collect();
        let setup = Setup { victim: stimulus.victim, stored: false };
        self.run(setup, &format!("{}-{}-singles", self.prefix(), confirmed.family.key()), &stimuli)
    }
}

/// Benches one net: quiet runs, the model search of every family, the ngspice confirmations.
pub fn bench_net(
    context: &Context,
    runner: &Runner,
    net: &Loaded,
    layer: &Layer,
    states: &States,
    models: &crate::driver::Models,
) -> Result<NetResult> {
    let (case, network) = (net.case.as_path(), net.network.clone());
    let current = Engine::Current(std::sync::Arc::new(CurrentDrivers::of(models, &layer.name, &network)?));
    let model = NetModel::new(network.clone(), context.vdd, context.both_thresholds(), current)?;
    let objective = ModelObjective::new(&model)?;
    let thevenin =
        NetModel::new(network.clone(), context.vdd, context.both_thresholds(), Engine::Thevenin(layer.drivers))?;
    let baseline = ModelObjective::new(&thevenin)?;
    let aggressors = model.aggressors();
    let mut run = NetRun {
        context,
        runner,
        case,
        network: &network,
        model: &model,
        objective: &objective,
        baseline: &baseline,
        states,
        quiet: HashMap::new(),
        points: AtomicUsize::new(0),
    };
    let prefix = run.prefix();

    // quiet aggressors: both stored values on the rising edge, so that every output edge is seen
    let quiet_rise: Vec<SwitchResult> = [false, true]
        .par_iter()
        .map(|stored| {
            let setup = Setup { victim: Victim::Switch(Direction::Rise), stored: *stored };
            let stimulus = Stimulus::quiet(setup.victim, aggressors);
            let evaluated = run.run(setup, &format!("{prefix}-quiet-rise-q{}", u8::from(*stored)), &[stimulus])?;
            evaluated[0].switch.clone().ok_or_else(|| anyhow!("quiet rise gave no delays"))
        })
        .collect::<Result<_>>()?;
    let fall_setup = Setup { victim: Victim::Switch(Direction::Fall), stored: false };
    let quiet_fall =
        run.run(fall_setup, &format!("{prefix}-quiet-fall-q0"), &[Stimulus::quiet(fall_setup.victim, aggressors)])?[0]
            .switch
            .clone()
            .ok_or_else(|| anyhow!("quiet fall gave no delays"))?;
    run.quiet.insert(Direction::Rise, quiet_rise[0].clone());
    run.quiet.insert(Direction::Fall, quiet_fall.clone());

    let evaluations = AtomicUsize::new(0);
    let families: Vec<Confirmed> = Family::all()
        .par_iter()
        .map(|family| {
            let (found, searched) = search::family(&objective, *family, aggressors)?;
            evaluations.fetch_add(searched.iter().map(|found| found.evaluations).sum(), Ordering::Relaxed);
            let mut confirmed =
                run.confirm(&found, searched).with_context(|| format!("{} {}", network.name, family.name()))?;
            confirmed.singles =
                run.singles(&confirmed).with_context(|| format!("{} {} superposition", network.name, family.name()))?;
            eprintln!(
                "bench: {} {} confirmed in {} ngspice points",
                network.name,
                family.name(),
                confirmed.points.len()
            );
            Ok(confirmed)
        })
        .collect::<Result<_>>()?;
    let stop =
        families.iter().flat_map(|confirmed| confirmed.points.iter().map(|point| point.point.stop)).fold(0.0, f64::max);
    let playback = run.playback(&families).with_context(|| format!("{} playback", network.name))?;

    // the second simulation of the current-source model, which must agree with the solver
    let drivers = CurrentDrivers::of(models, &layer.name, &network)?;
    let second = super::table2d::compare(context, runner, case, &network, &drivers)?;
    let (_, misses) = super::table2d::table(&second);
    if !misses.is_empty() {
        bail!("the solver and its second simulation in ngspice differ past their bounds:\n{}", misses.join("\n"));
    }

    // one model evaluation against one ngspice point, timed in this run
    let rise = Stimulus::quiet(Victim::Switch(Direction::Rise), aggressors);
    let fresh = NetModel::new(
        network.clone(),
        context.vdd,
        context.both_thresholds(),
        Engine::Current(std::sync::Arc::new(drivers)),
    )?;
    let started = std::time::Instant::now();
    fresh.switch_figures(&rise)?;
    let model_first = started.elapsed().as_secs_f64();
    let mut times: Vec<f64> = (0..TIMED_EVALUATIONS)
        .map(|_| -> Result<f64> {
            let started = std::time::Instant::now();
            fresh.switch_figures(&rise)?;
            Ok(started.elapsed().as_secs_f64())
        })
        .collect::<Result<_>>()?;
    times.sort_by(f64::total_cmp);
    let setup = Setup { victim: rise.victim, stored: false };
    let (_, deck) = run.deck(setup, &format!("{prefix}-timed-rise-q0"), &[rise])?;
    let (_, ngspice) = runner.run_timed(&deck)?;
    let timing = Timing { model_first, model: times[TIMED_EVALUATIONS / 2], ngspice };
    Ok(NetResult {
        net: network.name.clone(),
        case: case.to_path_buf(),
        aggressors,
        layer: layer.name.clone(),
        quiet_rise: [quiet_rise[0].clone(), quiet_rise[1].clone()],
        quiet_fall,
        model_quiet: objective.quiet.clone(),
        baseline_quiet: baseline.quiet.clone(),
        families,
        points: run.points.load(Ordering::Relaxed),
        model_evaluations: evaluations.load(Ordering::Relaxed),
        stop,
        second,
        timing,
        playback,
    })
}

pub struct Failure {
    pub net: String,
    pub text: String,
}

/// A net read and checked before any run.
pub struct Loaded {
    pub case: PathBuf,
    pub network: Network,
    pub layer: String,
}

/// Reads every net and finds its layer among those with values, before anything runs. A net
/// that can't be read is a failure that names its file.
pub fn load(tech: &Tech, cases: &[PathBuf]) -> (Vec<Loaded>, Vec<Failure>) {
    let mut loaded = Vec::new();
    let mut failures = Vec::new();
    for case in cases {
        let result = read_case(case).and_then(|network| {
            let layer = drivers::layer(&network.name)?.to_string();
            tech.layer(&layer).with_context(|| format!("net {}", network.name))?;
            Ok(Loaded { case: case.clone(), network, layer })
        });
        match result {
            Ok(net) => loaded.push(net),
            Err(error) => {
                let net = crate::reduce::run::net_of(case);
                failures.push(Failure { net, text: format!("{}: {error:#}", case.display()) });
            }
        }
    }
    (loaded, failures)
}

/// What `bench` gives: the Thevenin fits of every layer, the current-source models, the benched
/// nets and the failed ones.
pub struct Benched {
    pub layers: Vec<Layer>,
    pub models: crate::driver::Models,
    pub results: Vec<NetResult>,
    pub failures: Vec<Failure>,
}

/// Benches every net at one corner with `jobs` ngspice runs at once. A failed net, or every net
/// of a layer whose driver fit or stage input recording failed, is reported by name and does not
/// stop the others; the cells' own driver runs (tables, capacitances, pins) serve every net, so
/// their failure stops the bench.
pub fn bench(context: &Context, runner: &Runner, nets: &[Loaded], jobs: usize) -> Result<Benched> {
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
    let mut layer_names: Vec<String> = Vec::new();
    for net in nets {
        if !layer_names.contains(&net.layer) {
            layer_names.push(net.layer.clone());
        }
    }
    // the current-source models first; the Thevenin fits then take the training runs from the cache
    let states = pool.install(|| States::run(context, runner))?;
    let models = crate::driver::build(context, runner, &states, &layer_names, jobs)?;
    let fits: Vec<Result<Layer>> =
        pool.install(|| layer_names.par_iter().map(|layer| fit_layer(context, runner, layer)).collect());
    let mut layers = Vec::new();
    let mut fit_errors = HashMap::new();
    for (name, fit) in layer_names.iter().zip(fits) {
        match fit {
            Ok(layer) => layers.push(layer),
            Err(error) => {
                eprintln!("bench: the driver fit of layer {name} failed: {error:#}");
                fit_errors.insert(name.clone(), format!("the driver fit of layer {name} failed: {error:#}"));
            }
        }
    }
    let progress = Progress::new("bench", "nets", nets.len());
    let failures = Mutex::new(Vec::new());
    let results: Vec<NetResult> = pool.install(|| {
        nets.par_iter()
            .filter_map(|net| {
                let result = progress.track(|| match layers.iter().find(|found| found.name == net.layer) {
                    Some(layer) => bench_net(context, runner, net, layer, &states, &models),
                    None => Err(anyhow!("{}", fit_errors.get(&net.layer).cloned().unwrap_or_default())),
                });
                match result {
                    Ok(found) => Some(found),
                    Err(error) => {
                        let text = format!("{}: {error:#}", net.case.display());
                        failures.lock().unwrap().push(Failure { net: net.network.name.clone(), text });
                        None
                    }
                }
            })
            .collect()
    });
    let mut failures = failures.into_inner().unwrap();
    failures.sort_by(|a, b| a.net.cmp(&b.net));
    Ok(Benched { layers, models, results, failures })
}
