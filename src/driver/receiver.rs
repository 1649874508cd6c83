// Each sink's clock pin as its input stage: the pin, the inverter that it drives, and the sink's
// internal clock node with its load

use super::table::{Outside, Table2};
use super::{OUTPUT_HIGH, OUTPUT_LOW, axis, sweep_deck, sweep_table};
use crate::circuit::cells::{SINKS, includes, sink_instance, transparent_high};
use crate::circuit::edge::Direction;
use crate::circuit::edge::Victim;
use crate::circuit::state::{Setup, States};
use crate::circuit::{Context, number};
use crate::kit::prepare::{self, Prepared};
use crate::spice::{Deck, Measurements, render, template};
use anyhow::{Context as _, Result, anyhow, bail};
use std::path::PathBuf;

/// Bias points of the capacitance runs on the pin and on the internal node, as shares of VDD,
/// over the current table's range. The internal node, which an inverter drives, stops at 1.25
/// VDD, because at ff BSIM-CMG gave NaN with SDFHx1's internal clock node at 1.5 VDD.
pub const PIN_BIAS: [f64; 7] = [-0.5, 0.0, 0.25, 0.5, 0.75, 1.0, 1.5];
pub const INTERNAL_BIAS: [f64; 7] = [-0.5, 0.0, 0.25, 0.5, 0.75, 1.0, 1.25];
/// Times of the capacitance runs: the step starts at STEP_START and lasts STEP_TIME; the charge
/// is taken over windows that end WINDOWS after the step.
pub const STEP_START: f64 = 10e-12;
pub const STEP_TIME: f64 = 1e-12;
pub const WINDOWS: [f64; 7] = [0.5e-12, 1e-12, 2e-12, 4e-12, 8e-12, 16e-12, 32e-12];
/// Time constants tried by the fit of the internal node's load, from TAU_LEAST to TAU_MOST.
const TAU_LEAST: f64 = 0.2e-12;
const TAU_MOST: f64 = 100e-12;
const TAU_COUNT: usize = 200;

/// The fixture: each pin on a ramp behind these resistances and FIXTURE_LOAD.
pub const FIXTURE_RESISTANCES: [f64; 3] = [2e3, 6e3, 20e3];
pub const FIXTURE_LOAD: f64 = 1.9e-15;
/// Agreement of the stage model with the transistor pin on the fixture, delay and slew.
pub const FIXTURE_BOUND: f64 = 0.5e-12;
/// Fixture times: the rising edge starts at FIXTURE_LEAD, the falling one FIXTURE_HALF later.
const FIXTURE_LEAD: f64 = 20e-12;
const FIXTURE_HALF: f64 = 600e-12;
/// Step of our own fixture run.
const FIXTURE_STEP: f64 = 0.05e-12;

/// A sink with the outputs of its clock pin's inverter as the last ports of a subcircuit
/// CELL_receiver.
#[derive(Debug, Clone)]
pub struct ReceiverStage {
    pub slot: usize,
    pub cell: String,
    pub path: PathBuf,
    /// the same subcircuit with the pin's inverter as its only transistors, for the DC sweep
    pub alone: PathBuf,
    pub subckt: String,
    pub ports: Vec<String>,
    pub outputs: Vec<String>,
    /// the outputs of the inverter behind the internal node, in the two-inverter form only
    pub seconds: Vec<String>,
    /// the same subcircuit with that inverter as its only transistors, for its DC sweep, in the
    /// two-inverter form only
    pub behind: Option<PathBuf>,
}

/// Writes BUILD/netlists/CELL_receiver.sp from the prepared netlist of sink `slot` (0 to 3).
pub fn receiver_stage(context: &Context, slot: usize) -> Result<ReceiverStage> {
    let cell = *SINKS.get(slot).ok_or_else(|| anyhow!("there is no sink {}", slot + 1))?;
    let (path, ports) = context.netlist(cell)?;
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let outputs = prepare::receiver_outputs(&text, cell, "CLK")?;
    let prepared = Prepared { cell: cell.to_string(), ports: ports.clone(), text };
    let what = "the clock inverter's outputs";
    let (subckt, exposed) = prepare::expose_as(&prepared, &outputs, "receiver", what)?;
    let out = path.with_file_name(format!("{subckt}.sp"));
    crate::spice::write_whole(&out, &exposed)?;
    let (_, alone) = prepare::expose_as(&prepare::only_stage(&prepared, "CLK")?, &outputs, "receiver", what)?;
    let alone_path = path.with_file_name(format!("{subckt}_alone.sp"));
    crate::spice::write_whole(&alone_path, &alone)?;
    let mut ports = ports.clone();
    ports.extend((0..outputs.len()).map(|index| format!("INTERNAL{index}")));
    Ok(ReceiverStage {
        slot,
        cell: cell.to_string(),
        path: std::fs::canonicalize(&out)?,
        alone: std::fs::canonicalize(&alone_path)?,
        subckt,
        ports,
        outputs,
        seconds: Vec::new(),
        behind: None,
    })
}

/// Writes BUILD/netlists/CELL_second.sp from the prepared netlist of sink `slot`: the sink with
/// the outputs of its clock pin's inverter and then those of the inverter behind them as its last
/// ports, CELL_second_alone.sp with the clock pin's inverter as its only transistors, and
/// CELL_second_behind.sp with the second inverter as its only transistors.
pub fn two_inverter_stage(context: &Context, slot: usize) -> Result<ReceiverStage> {
    let cell = *SINKS.get(slot).ok_or_else(|| anyhow!("there is no sink {}", slot + 1))?;
    let (path, ports) = context.netlist(cell)?;
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let outputs = prepare::receiver_outputs(&text, cell, "CLK")?;
    let seconds = prepare::second_outputs(&text, cell, &outputs[0])?;
    let prepared = Prepared { cell: cell.to_string(), ports: ports.clone(), text };
    let what = "the clock inverters' outputs";
    let exposed_nodes: Vec<String> = outputs.iter().chain(&seconds).cloned().collect();
    let (subckt, exposed) = prepare::expose_as(&prepared, &exposed_nodes, "second", what)?;
    let out = path.with_file_name(format!("{subckt}.sp"));
    crate::spice::write_whole(&out, &exposed)?;
    let (_, alone) = prepare::expose_as(&prepare::only_stage(&prepared, "CLK")?, &exposed_nodes, "second", what)?;
    let alone_path = path.with_file_name(format!("{subckt}_alone.sp"));
    crate::spice::write_whole(&alone_path, &alone)?;
    let (_, behind) =
        prepare::expose_as(&prepare::only_inverter(&prepared, &outputs[0])?, &exposed_nodes, "second", what)?;
    let behind_path = path.with_file_name(format!("{subckt}_behind.sp"));
    crate::spice::write_whole(&behind_path, &behind)?;
    let mut ports = ports.clone();
    ports.extend((0..outputs.len()).map(|index| format!("INTERNAL{index}")));
    ports.extend((0..seconds.len()).map(|index| format!("SECOND{index}")));
    Ok(ReceiverStage {
        slot,
        cell: cell.to_string(),
        path: std::fs::canonicalize(&out)?,
        alone: std::fs::canonicalize(&alone_path)?,
        subckt,
        ports,
        outputs,
        seconds,
        behind: Some(std::fs::canonicalize(&behind_path)?),
    })
}

impl ReceiverStage {
    /// The instance nodes with the clock pin on `stage` and the inverter's outputs on `out`; data
    /// as in SETUP, set and reset inactive, scan off, the output on a node of its own.
    pub fn forced_nodes(&self) -> Result<String> {
        self.nodes("stage", "out", "second")
    }

    /// The instance nodes with the clock pin on `pin`, the inverter's outputs on `internal` and
    /// the second inverter's on `second`, the rest as in `forced_nodes`.
    pub fn nodes(&self, pin: &str, internal: &str, second: &str) -> Result<String> {
        let data = if SETUP.data_high(transparent_high(&self.cell)) { "vdd" } else { "vss" };
        crate::circuit::cells::instance_nodes(&self.subckt, &self.ports, &|port| match port {
            "D" => Some(data.to_string()),
            "VSS" | "SE" | "SI" => Some("vss".to_string()),
            "VDD" | "SETN" | "RESETN" => Some("vdd".to_string()),
            "CLK" => Some(pin.to_string()),
            "Q" | "QN" => Some("q".to_string()),
            node if node.starts_with("INTERNAL") => Some(internal.to_string()),
            node if node.starts_with("SECOND") => Some(second.to_string()),
            _ => None,
        })
    }

    fn what(&self, context: &Context) -> String {
        format!("sink{} {} at {}", self.slot + 1, self.cell, context.corner.name())
    }

    /// The state run's lines of this sink before the edge of `setup`, as a starting guess for
    /// the instance xdut. The inverter's outputs are ports here, forced by the deck, so they are
    /// left out.
    pub fn initial(&self, states: &States, setup: &Setup) -> Result<String> {
        let prefix = format!("v(xsink{}.", self.slot + 1);
        let forced: Vec<String> = self
            .outputs
            .iter()
            .chain(&self.seconds)
            .map(|node| format!("{prefix}{})", node.to_ascii_lowercase()))
            .collect();
        let lines: Vec<String> = states
            .of(setup)
            .lines()
            .filter(|line| line.contains(&prefix))
            .filter(|line| !forced.iter().any(|node| line.to_ascii_lowercase().contains(&format!("{node}="))))
            .filter_map(|line| {
                line.split_once(' ').map(|(_, rest)| format!(".nodeset {}", rest.replace(&prefix, "v(xdut.")))
            })
            .collect();
        if lines.is_empty() {
            bail!("the state run holds no node of sink{}", self.slot + 1);
        }
        Ok(lines.join("\n"))
    }
}

/// The sinks' state in every receiver run: as before a rising clock edge of the testbench.
pub const SETUP: Setup = Setup { victim: Victim::Switch(Direction::Rise), stored: false };

/// The DC sweep of the pin's inverter: the current into the internal node over the pin and the
/// internal node, both on the drivers' output axis. It runs on the inverter alone, because the
/// forced internal node leaves the sink's latches without a stable state at some points, where
/// Newton and gmin stepping failed; the latches draw no DC current from the internal node.
pub fn dc_deck(context: &Context, stage: &ReceiverStage) -> Result<Deck> {
    let axis = axis(context.vdd, OUTPUT_LOW, OUTPUT_HIGH);
    sweep_deck(
        context,
        &format!("{}-receiver-dc-{}", context.corner.name(), stage.cell),
        &stage.what(context),
        &stage.alone,
        &format!("{} {}", stage.forced_nodes()?, stage.subckt),
        &axis,
        &axis,
        &format!(".options rshunt={FLOATING_SHUNT:e}"),
    )
}

/// Shunt from every node to ground in the DC sweep of the inverter alone, whose other nets float:
/// at 1.5 VDD it carries about a picoampere against the inverter's tens of microamperes.
pub const FLOATING_SHUNT: f64 = 1e12;

/// Which node a capacitance run steps.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stepped {
    Pin,
    Internal,
}

/// One bias point of the capacitance runs.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub stepped: Stepped,
    pub pin: f64,
    pub internal: f64,
    pub step: f64,
}

/// The capacitance runs: the pin stepped at every bias point with the internal node held, then
/// the internal node stepped with the pin held. The points go into three decks by the internal
/// node's level. Below mid-swing Newton starts from the sink's state run with the clock high,
/// above it from the state with the clock low, and at mid-swing, where the latches behind the
/// node have no clear state, from no guess. With no guess Newton went to NaN at ff where the
/// pin was high and the internal node low, and with the clock-low guess at every point it did
/// so at tt at bias points far from that state.
pub fn cap_decks(context: &Context, stage: &ReceiverStage, states: &States) -> Result<(Vec<Deck>, Vec<Bias>)> {
    cap_decks_in(context, stage, states, CapForm::first(context.corner))
}

/// The capacitance decks in their second form, by the same index as those of `cap_decks`.
pub fn retry_decks(context: &Context, stage: &ReceiverStage, states: &States) -> Result<Vec<Deck>> {
    Ok(cap_decks_in(context, stage, states, CapForm::first(context.corner).other())?.0)
}

/// The two forms of a capacitance deck, with and without a 1 Tohm shunt from each node to ground.
/// At tt and ss every deck runs first with the shunt, and only one that fails runs again without
/// it, so the decks that pass keep their figures and cached runs. At ff the order is the other
/// way round: there BSIM-CMG gave NaN with the shunt at every point of SDFHx1's decks and of
/// DFFHQNx2's deck above mid-swing and at none without it, and the runner keeps no failed run,
/// so each ff run would repeat those 140 failing points, about four minutes on two cores.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CapForm {
    Shunted,
    Unshunted,
}

impl CapForm {
    pub fn first(corner: crate::kit::Corner) -> CapForm {
        match corner {
            crate::kit::Corner::Ff => CapForm::Unshunted,
            crate::kit::Corner::Tt | crate::kit::Corner::Ss => CapForm::Shunted,
        }
    }

    pub fn other(self) -> CapForm {
        match self {
            CapForm::Shunted => CapForm::Unshunted,
            CapForm::Unshunted => CapForm::Shunted,
        }
    }

    fn template(self) -> &'static str {
        match self {
            CapForm::Shunted => "receiver_cap.sp",
            CapForm::Unshunted => "receiver_cap_unshunted.sp",
        }
    }

    fn suffix(self) -> &'static str {
        match self {
            CapForm::Shunted => "",
            CapForm::Unshunted => "-unshunted",
        }
    }
}

fn cap_decks_in(
    context: &Context,
    stage: &ReceiverStage,
    states: &States,
    form: CapForm,
) -> Result<(Vec<Deck>, Vec<Bias>)> {
    let vdd = context.vdd;
    let step = vdd / super::STEPS as f64;
    let mut biases = Vec::new();
    for stepped in [Stepped::Pin, Stepped::Internal] {
        for pin in PIN_BIAS {
            for internal in INTERNAL_BIAS {
                biases.push(Bias { stepped, pin: pin * vdd, internal: internal * vdd, step });
            }
        }
    }
    let end = STEP_START + STEP_TIME + WINDOWS[WINDOWS.len() - 1];
    // high first: of the two stages whose first forms fail at ff, one fails only there
    let groups = [
        ("high", Some(SETUP)),
        ("middle", None),
        ("low", Some(Setup { victim: Victim::Switch(Direction::Fall), stored: SETUP.stored })),
    ];
    let mut decks = Vec::new();
    for (place, (label, setup)) in groups.iter().enumerate() {
        let mut points = String::new();
        let mut expects = Vec::new();
        for (index, bias) in biases.iter().enumerate().filter(|(_, bias)| internal_group(bias.internal / vdd) == place)
        {
            let (din, dout) = match bias.stepped {
                Stepped::Pin => (bias.step, 0.0),
                Stepped::Internal => (0.0, bias.step),
            };
            points.push_str(&format!(
                "alterparam vin={}\nalterparam vout={}\nalterparam din={}\nalterparam dout={}\nreset\ntran 0.05p {} 0 0.1p\n",
                number(bias.pin),
                number(bias.internal),
                number(din),
                number(dout),
                number(end)
            ));
            for source in ["stage", "out"] {
                let name = format!("c{index}_{source}");
                points.push_str(&format!("meas tran {name}_before find i(v{source}) at={}\n", number(STEP_START)));
                expects.push(format!("{name}_before"));
                for (window, after) in WINDOWS.iter().enumerate() {
                    let to = number(STEP_START + STEP_TIME + after);
                    points.push_str(&format!(
                        "meas tran {name}_q{window} integ i(v{source}) from=0 to={to}\nmeas tran {name}_a{window} find i(v{source}) at={to}\n"
                    ));
                    expects.extend([format!("{name}_q{window}"), format!("{name}_a{window}")]);
                }
            }
        }
        let initial = match setup {
            Some(setup) => stage.initial(states, setup)?,
            None => String::new(),
        };
        let text = render(
            &template(form.template())?,
            form.template(),
            &[
                ("title", format!("{}, internal node {label}", stage.what(context))),
                ("model", context.model.display().to_string()),
                ("netlist", stage.path.display().to_string()),
                ("vdd", format!("{vdd}")),
                ("temp", format!("{}", context.temperature)),
                ("t0", number(STEP_START)),
                ("t1", number(STEP_START + STEP_TIME)),
                ("ports", format!("{} {}", stage.forced_nodes()?, stage.subckt)),
                ("initial", initial),
                ("osdi", context.osdi.display().to_string()),
                ("points", points),
            ],
        )?;
        let name = format!("{}-receiver-cap-{}-{label}{}", context.corner.name(), stage.cell, form.suffix());
        decks.push(Deck { name, text, expects, raw: None });
    }
    Ok((decks, biases))
}

/// Runs a stage's capacitance decks one after the other and gives all their values. A deck that
/// fails, or gives fewer values than it expects, runs once more in its second form (`retries`, by
/// the same index). Where that fails too the stage stops there, and the decks after it count as
/// skipped.
pub fn run_cap_decks(
    decks: &[Deck],
    retries: &[Deck],
    run: &dyn Fn(&Deck) -> Result<Measurements>,
    progress: &crate::progress::Progress,
) -> Result<Measurements> {
    if decks.len() != retries.len() {
        bail!("{} capacitance decks but {} second forms", decks.len(), retries.len());
    }
    let checked = |deck: &Deck| -> Result<Measurements> {
        let found = run(deck)?;
        crate::spice::Runner::check_expected(deck, &found)?;
        Ok(found)
    };
    let mut values = Measurements::new();
    for (index, (deck, retry)) in decks.iter().zip(retries).enumerate() {
        let found = match progress.track(|| checked(deck)) {
            Ok(found) => found,
            Err(first) => {
                if crate::spice::interrupted() {
                    progress.skip(decks.len() - index - 1);
                    return Err(first);
                }
                progress.add(1);
                match progress.track(|| checked(retry)) {
                    Ok(found) => {
                        eprintln!("drivers: deck {} failed, and its second form {} passed", deck.name, retry.name);
                        found
                    }
                    Err(second) => {
                        progress.skip(decks.len() - index - 1);
                        bail!("{second:#}, after its first form {first:#}");
                    }
                }
            }
        };
        values.extend(found);
    }
    Ok(values)
}

/// The capacitance deck of an internal node at `share` of VDD: 0 above mid-swing, 1 at it, 2
/// below it.
pub fn internal_group(share: f64) -> usize {
    if (share - 0.5).abs() < 1e-9 {
        1
    } else if share > 0.5 {
        0
    } else {
        2
    }
}

/// Levels of the second output in the second inverter's capacitance runs, as shares of VDD.
pub const SECOND_BIAS: [f64; 7] = INTERNAL_BIAS;

/// The DC sweep of the inverter behind the internal node: its current into the second output over
/// the internal node and the second output, both on the drivers' output axis, on the copy of the
/// sink with that inverter as its only transistors.
pub fn second_dc_deck(context: &Context, stage: &ReceiverStage) -> Result<Deck> {
    let behind =
        stage.behind.as_ref().ok_or_else(|| anyhow!("{}: the stage has no second inverter", stage.what(context)))?;
    let axis = axis(context.vdd, OUTPUT_LOW, OUTPUT_HIGH);
    sweep_deck(
        context,
        &format!("{}-receiver-second-dc-{}", context.corner.name(), stage.cell),
        &format!("{}, second inverter", stage.what(context)),
        behind,
        &format!("{} {}", stage.nodes("vss", "stage", "out")?, stage.subckt),
        &axis,
        &axis,
        &format!(".options rshunt={FLOATING_SHUNT:e}"),
    )
}

/// The two grids of the capacitance runs with the second inverter: the first inverter's over
/// (pin, internal node) with the second output where its inverter rests, and the second
/// inverter's over (internal node, second output) with the pin held.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Grid {
    First,
    Second,
}

/// One bias point of those runs; `stepped` names the grid's input (Pin) or its output (Internal).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub grid: Grid,
    pub stepped: Stepped,
    pub pin: f64,
    pub internal: f64,
    pub second: f64,
    pub step: f64,
}

impl Point {
    /// The name of the point's measurements and the sources of the grid's input and output.
    fn names(&self, index: usize) -> (String, [&'static str; 2]) {
        match self.grid {
            Grid::First => (format!("c{index}"), ["stage", "out"]),
            Grid::Second => (format!("d{index}"), ["out", "second"]),
        }
    }
}

/// The pin's level in the second inverter's runs: on the side where the first inverter pulls the
/// internal node towards its forced level, and low at mid-swing, because with the pin, the
/// internal node and the second output all at mid-swing the transient's operating point failed
/// at ss for SDFHx1.
pub fn held_pin(internal_share: f64, vdd: f64) -> f64 {
    if internal_group(internal_share) == 2 { vdd } else { 0.0 }
}

/// The capacitance runs of the two-inverter form, in three decks by the internal node's level as
/// in `cap_decks`; `behind` is the second inverter's current table, whose rest gives the second
/// output's level on the first grid.
pub fn second_cap_decks(
    context: &Context,
    stage: &ReceiverStage,
    states: &States,
    behind: &Table2,
) -> Result<(Vec<Deck>, Vec<Point>)> {
    let vdd = context.vdd;
    let what = stage.what(context);
    let points = second_points(vdd, behind, &what)?;
    let end = STEP_START + STEP_TIME + WINDOWS[WINDOWS.len() - 1];
    let groups = [
        ("high", Some(SETUP)),
        ("middle", None),
        ("low", Some(Setup { victim: Victim::Switch(Direction::Fall), stored: SETUP.stored })),
    ];
    let mut decks = Vec::new();
    for (place, (label, setup)) in groups.iter().enumerate() {
        let mut text = String::new();
        let mut expects = Vec::new();
        for (index, point) in
            points.iter().enumerate().filter(|(_, point)| internal_group(point.internal / vdd) == place)
        {
            let mut moves = [0.0; 3];
            let moved = match (point.grid, point.stepped) {
                (Grid::First, Stepped::Pin) => 0,
                (Grid::First, Stepped::Internal) | (Grid::Second, Stepped::Pin) => 1,
                (Grid::Second, Stepped::Internal) => 2,
            };
            moves[moved] = point.step;
            text.push_str(&format!(
                "alterparam vin={}\nalterparam vout={}\nalterparam vsec={}\nalterparam din={}\nalterparam dout={}\nalterparam dsec={}\nreset\ntran 0.05p {} 0 0.1p\n",
                number(point.pin),
                number(point.internal),
                number(point.second),
                number(moves[0]),
                number(moves[1]),
                number(moves[2]),
                number(end)
            ));
            let (prefix, _) = point.names(index);
            for source in ["stage", "out", "second"] {
                let name = format!("{prefix}_{source}");
                text.push_str(&format!("meas tran {name}_before find i(v{source}) at={}\n", number(STEP_START)));
                expects.push(format!("{name}_before"));
                for (window, after) in WINDOWS.iter().enumerate() {
                    let to = number(STEP_START + STEP_TIME + after);
                    text.push_str(&format!(
                        "meas tran {name}_q{window} integ i(v{source}) from=0 to={to}\nmeas tran {name}_a{window} find i(v{source}) at={to}\n"
                    ));
                    expects.extend([format!("{name}_q{window}"), format!("{name}_a{window}")]);
                }
            }
        }
        let initial = match setup {
            Some(setup) => stage.initial(states, setup)?,
            None => String::new(),
        };
        let deck = render(
            &template("receiver_second_cap.sp")?,
            "receiver_second_cap.sp",
            &[
                ("title", format!("{what}, internal node {label}")),
                ("model", context.model.display().to_string()),
                ("netlist", stage.path.display().to_string()),
                ("vdd", format!("{vdd}")),
                ("temp", format!("{}", context.temperature)),
                ("t0", number(STEP_START)),
                ("t1", number(STEP_START + STEP_TIME)),
                ("ports", format!("{} {}", stage.forced_nodes()?, stage.subckt)),
                ("initial", initial),
                ("stepping", if *label == "middle" { String::new() } else { " gminsteps=0".to_string() }),
                ("osdi", context.osdi.display().to_string()),
                ("points", text),
            ],
        )?;
        let name = format!("{}-receiver-second-cap-{}-{label}", context.corner.name(), stage.cell);
        decks.push(Deck { name, text: deck, expects, raw: None });
    }
    Ok((decks, points))
}

/// The bias points of the two-inverter runs, first grid first, each stepped at its input and then
/// at its output.
pub fn second_points(vdd: f64, behind: &Table2, what: &str) -> Result<Vec<Point>> {
    let step = vdd / super::STEPS as f64;
    let mut points = Vec::new();
    for stepped in [Stepped::Pin, Stepped::Internal] {
        for pin in PIN_BIAS {
            for internal in INTERNAL_BIAS {
                let second = behind
                    .zero_along_y(internal * vdd)
                    .with_context(|| format!("{what}: no resting second output for internal node {internal} VDD"))?;
                points.push(Point {
                    grid: Grid::First,
                    stepped,
                    pin: pin * vdd,
                    internal: internal * vdd,
                    second,
                    step,
                });
            }
        }
    }
    for stepped in [Stepped::Pin, Stepped::Internal] {
        for internal in INTERNAL_BIAS {
            for second in SECOND_BIAS {
                let pin = held_pin(internal, vdd);
                points.push(Point {
                    grid: Grid::Second,
                    stepped,
                    pin,
                    internal: internal * vdd,
                    second: second * vdd,
                    step,
                });
            }
        }
    }
    Ok(points)
}

/// Charge drawn from a source per volt of the step over a window that ends `after` the step:
/// the charge through it less what the DC current carries (the current before the step up to
/// its start, the mean over the step, the current at the window's end after it). A source
/// pushing current into the cell reads negative in ngspice, so the drawn charge is the negative
/// of what remains.
pub fn drawn(charge: f64, before: f64, at_end: f64, after: f64, step: f64) -> Result<f64> {
    if !(charge.is_finite() && before.is_finite() && at_end.is_finite()) {
        bail!("a charge or current of a capacitance run is not a number");
    }
    let resistive = before * STEP_START + 0.5 * (before + at_end) * STEP_TIME + at_end * after;
    Ok(-(charge - resistive) / step)
}

/// The internal node's load over time after a step: `fast` at once, and `slow` more that
/// follows with time constant `tau`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Settling {
    pub fast: f64,
    pub slow: f64,
    pub tau: f64,
}

/// Least-squares fit of c(t) = fast + slow (1 - exp(-t / tau)) to capacitances taken at
/// `times` after a step, with tau on a fixed logarithmic grid and slow never negative.
pub fn settling(times: &[f64], values: &[f64]) -> Result<Settling> {
    if times.len() != values.len() || times.len() < 3 {
        bail!("a settling fit needs three or more windows ({} times, {} values)", times.len(), values.len());
    }
    if times.iter().chain(values).any(|value| !value.is_finite()) || times.iter().any(|time| !(*time > 0.0)) {
        bail!("a settling fit was given a window or a value that is not a number");
    }
    let n = times.len() as f64;
    let mean = values.iter().sum::<f64>() / n;
    let residual = |fast: f64, slow: f64, tau: f64| -> f64 {
        times.iter().zip(values).map(|(t, v)| (fast + slow * (1.0 - (-t / tau).exp()) - v).powi(2)).sum()
    };
    // slow = 0 is the fit of a constant
    let mut best = (residual(mean, 0.0, TAU_LEAST), Settling { fast: mean, slow: 0.0, tau: TAU_LEAST });
    for k in 0..TAU_COUNT {
        let tau = TAU_LEAST * (TAU_MOST / TAU_LEAST).powf(k as f64 / (TAU_COUNT - 1) as f64);
        let basis: Vec<f64> = times.iter().map(|t| 1.0 - (-t / tau).exp()).collect();
        let (sb, sbb) = (basis.iter().sum::<f64>(), basis.iter().map(|b| b * b).sum::<f64>());
        let (sv, sbv) = (mean * n, basis.iter().zip(values).map(|(b, v)| b * v).sum::<f64>());
        let determinant = n * sbb - sb * sb;
        if determinant.abs() <= 1e-12 * n * sbb {
            continue;
        }
        let slow = (n * sbv - sb * sv) / determinant;
        let fast = (sv - slow * sb) / n;
        if slow < 0.0 {
            continue;
        }
        let found = residual(fast, slow, tau);
        if found < best.0 {
            best = (found, Settling { fast, slow, tau });
        }
    }
    if !(best.1.fast > 0.0) {
        bail!("the settling fit gives a load of {:e} F at once, which is not positive", best.1.fast);
    }
    Ok(best.1)
}

/// Capacitances of the stage at one bias point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Capacitances {
    /// charge into the pin per volt of the pin, the internal node held
    pub pin: f64,
    /// charge out of the pin per volt of the internal node, the pin held
    pub pin_miller: f64,
    /// charge into the internal node per volt of the pin, the internal node held
    pub internal_miller: f64,
    /// the internal node's load at once, and what follows through the slow branch
    pub internal: f64,
    pub slow: f64,
    pub tau: f64,
}

/// The stage model of one sink at one corner. Currents and charges follow the pin's inverter:
/// the pin draws C_pin dv_pin - C_pin_miller dv_internal, and the internal node obeys
/// C_internal dv_internal - C_internal_miller dv_pin + i_slow = I(v_pin, v_internal), where
/// i_slow charges the slow part of its load through a branch of time constant tau. In the
/// two-inverter form the inverter behind the internal node has its own output as one more node:
/// the pin then also gives up C_pin_miller' dv_second and the internal node C_internal_miller'
/// dv_second, and the second output obeys C_load dv_second - C_second_miller dv_internal -
/// C_from_pin dv_pin + i_slow' = I'(v_internal, v_second).
#[derive(Debug, Clone)]
pub struct Receiver {
    pub cell: String,
    pub slot: usize,
    pub corner: String,
    pub vdd: f64,
    pub form: PinForm,
    /// current into the internal node, in A, over (pin, internal node) in V
    pub current: Table2,
    pub pin: Table2,
    pub pin_miller: Table2,
    pub internal_miller: Table2,
    pub internal: Table2,
    pub slow: Table2,
    pub tau: Table2,
    /// the inverter behind the internal node, in the two-inverter form
    pub second: Option<Second>,
}

/// The inverter behind the internal node: its current into its output and its capacitances, all
/// over (internal node, second output) in V.
#[derive(Debug, Clone)]
pub struct Second {
    pub current: Table2,
    /// charge out of the internal node per volt of the second output, the internal node held
    pub internal_miller: Table2,
    /// charge into the second output per volt of the internal node, the second output held
    pub second_miller: Table2,
    /// the second output's load at once, and what follows through its slow branch
    pub load: Table2,
    pub slow: Table2,
    pub tau: Table2,
    /// charge out of the pin per volt of the second output, through the cell's wiring
    pub pin_miller: Table2,
    /// charge into the second output per volt of the pin, over (pin, internal node)
    pub from_pin: Table2,
}

/// Capacitances of the second inverter at one bias point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SecondCapacitances {
    pub internal_miller: f64,
    pub second_miller: f64,
    pub load: f64,
    pub slow: f64,
    pub tau: f64,
    pub pin_miller: f64,
    pub from_pin: f64,
}

/// How a sink's clock pin is modelled.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinForm {
    /// its input stage
    Stage,
    /// its input stage and the inverter behind it, where the input stage alone misses the fixture
    TwoStage,
    /// one capacitance, where the stage misses the fixture
    Capacitance,
}

impl PinForm {
    pub fn name(self) -> &'static str {
        match self {
            PinForm::Stage => "input stage",
            PinForm::TwoStage => "input stage with its second inverter",
            PinForm::Capacitance => "one capacitance",
        }
    }
}

/// The tables of the capacitance runs, by bias point.
pub fn capacitance_tables(values: &Measurements, biases: &[Bias], vdd: f64, what: &str) -> Result<[Table2; 6]> {
    let named: Vec<(String, Bias)> =
        biases.iter().enumerate().map(|(index, bias)| (format!("c{index}"), *bias)).collect();
    let pins: Vec<f64> = PIN_BIAS.iter().map(|share| share * vdd).collect();
    let internals: Vec<f64> = INTERNAL_BIAS.iter().map(|share| share * vdd).collect();
    grid_tables(values, &named, ["stage", "out"], (pins, internals), vdd, what)
}

/// The tables of the two-inverter runs: the first inverter's six as `capacitance_tables` gives
/// them, with the second output resting; the second inverter's Miller charge out of the internal
/// node, its Miller charge into the second output, and the second output's load at once, its slow
/// part and time constant; and the pin's direct coupling to the second output, the charge out of
/// the pin per volt of the second output over (internal node, second output) and that into the
/// second output per volt of the pin over (pin, internal node).
pub fn second_tables(
    values: &Measurements,
    points: &[Point],
    vdd: f64,
    what: &str,
) -> Result<([Table2; 6], [Table2; 7])> {
    let shares = |shares: &[f64]| -> Vec<f64> { shares.iter().map(|share| share * vdd).collect() };
    let of = |grid: Grid| -> Vec<(String, Bias)> {
        points
            .iter()
            .enumerate()
            .filter(|(_, point)| point.grid == grid)
            .map(|(index, point)| {
                let (x, y) = match grid {
                    Grid::First => (point.pin, point.internal),
                    Grid::Second => (point.internal, point.second),
                };
                (point.names(index).0, Bias { stepped: point.stepped, pin: x, internal: y, step: point.step })
            })
            .collect()
    };
    let first = grid_tables(
        values,
        &of(Grid::First),
        ["stage", "out"],
        (shares(&PIN_BIAS), shares(&INTERNAL_BIAS)),
        vdd,
        what,
    )?;
    let second_what = format!("{what}, second inverter");
    let [_, internal_miller, second_miller, load, slow, tau] = grid_tables(
        values,
        &of(Grid::Second),
        ["out", "second"],
        (shares(&INTERNAL_BIAS), shares(&SECOND_BIAS)),
        vdd,
        &second_what,
    )?;
    let pin_miller = coupling(
        values,
        &of(Grid::Second),
        (Stepped::Internal, "stage"),
        (shares(&INTERNAL_BIAS), shares(&SECOND_BIAS)),
        vdd,
        &format!("{second_what}, pin Miller"),
    )?;
    let from_pin = coupling(
        values,
        &of(Grid::First),
        (Stepped::Pin, "second"),
        (shares(&PIN_BIAS), shares(&INTERNAL_BIAS)),
        vdd,
        &format!("{second_what}, Miller from the pin"),
    )?;
    Ok((first, [internal_miller, second_miller, load, slow, tau, pin_miller, from_pin]))
}

/// The charge pushed into the node of `source` per volt of the step, from the last window of the
/// points of `named` stepped as `stepped`, as a table over their bias.
fn coupling(
    values: &Measurements,
    named: &[(String, Bias)],
    (stepped, source): (Stepped, &str),
    (xs, ys): (Vec<f64>, Vec<f64>),
    vdd: f64,
    what: &str,
) -> Result<Table2> {
    let place = |axis: &[f64], level: f64| -> Result<usize> {
        axis.iter()
            .position(|value| (value - level).abs() <= 1e-9 * vdd)
            .ok_or_else(|| anyhow!("{what}: bias {level} V is not on the grid"))
    };
    let get =
        |name: String| values.get(&name).copied().ok_or_else(|| anyhow!("{what}: the capacitance run gave no {name}"));
    let mut grid = vec![vec![f64::NAN; ys.len()]; xs.len()];
    let last = WINDOWS.len() - 1;
    for (prefix, bias) in named.iter().filter(|(_, bias)| bias.stepped == stepped) {
        let (i, j) = (place(&xs, bias.pin)?, place(&ys, bias.internal)?);
        let drawn = drawn(
            get(format!("{prefix}_{source}_q{last}"))?,
            get(format!("{prefix}_{source}_before"))?,
            get(format!("{prefix}_{source}_a{last}"))?,
            WINDOWS[last],
            bias.step,
        )
        .with_context(|| format!("{what}: bias ({:.3}, {:.3}) V", bias.pin, bias.internal))?;
        grid[i][j] = -drawn;
    }
    if grid.iter().flatten().any(|value| value.is_nan()) {
        bail!("{what}: the capacitance runs leave bias points of the table empty");
    }
    Table2::new(xs, ys, grid).with_context(|| what.to_string())
}

/// The six tables of one inverter's capacitance runs over (its input, its output), from the
/// points named in `named`, whose bias gives the input as `pin` and the output as `internal`, and
/// the input's and output's sources `sources`: the input's capacitance, the Miller charge out of
/// the input per volt of the output, that into the output per volt of the input, and the output's
/// load at once, its slow part and time constant.
fn grid_tables(
    values: &Measurements,
    named: &[(String, Bias)],
    sources: [&str; 2],
    (pins, internals): (Vec<f64>, Vec<f64>),
    vdd: f64,
    what: &str,
) -> Result<[Table2; 6]> {
    let place = |axis: &[f64], level: f64| -> Result<usize> {
        axis.iter()
            .position(|value| (value - level).abs() <= 1e-9 * vdd)
            .ok_or_else(|| anyhow!("{what}: bias {level} V is not on the grid"))
    };
    let mut grids = vec![vec![vec![f64::NAN; internals.len()]; pins.len()]; 6];
    for (prefix, bias) in named {
        let (i, j) = (place(&pins, bias.pin)?, place(&internals, bias.internal)?);
        let curve = |source: &str| -> Result<Vec<f64>> {
            let get = |name: String| {
                values.get(&name).copied().ok_or_else(|| anyhow!("{what}: the capacitance run gave no {name}"))
            };
            let before = get(format!("{prefix}_{source}_before"))?;
            WINDOWS
                .iter()
                .enumerate()
                .map(|(window, after)| {
                    let charge = get(format!("{prefix}_{source}_q{window}"))?;
                    let at_end = get(format!("{prefix}_{source}_a{window}"))?;
                    drawn(charge, before, at_end, *after, bias.step)
                        .with_context(|| format!("{what}: bias ({:.3}, {:.3}) V", bias.pin, bias.internal))
                })
                .collect()
        };
        let (pin, internal) = (curve(sources[0])?, curve(sources[1])?);
        let last = WINDOWS.len() - 1;
        match bias.stepped {
            Stepped::Pin => {
                if !(pin[last] > 0.0) {
                    bail!(
                        "{what}: the {} draws {:e} F at bias ({:.3}, {:.3}) V, which is not positive",
                        if sources[0] == "stage" { "pin" } else { "internal node" },
                        pin[last],
                        bias.pin,
                        bias.internal
                    );
                }
                grids[0][i][j] = pin[last];
                grids[2][i][j] = -internal[last];
            }
            Stepped::Internal => {
                grids[1][i][j] = -pin[last];
                let fitted = settling(&WINDOWS, &internal)
                    .with_context(|| format!("{what}: bias ({:.3}, {:.3}) V", bias.pin, bias.internal))?;
                grids[3][i][j] = fitted.fast;
                grids[4][i][j] = fitted.slow;
                grids[5][i][j] = fitted.tau;
            }
        }
    }
    let names = if sources[0] == "stage" {
        ["pin", "pin Miller", "internal Miller", "internal", "slow", "tau"]
    } else {
        ["internal", "internal Miller", "second Miller", "second output", "second slow", "second tau"]
    };
    let mut tables = Vec::new();
    for (grid, name) in grids.into_iter().zip(names) {
        if grid.iter().flatten().any(|value| value.is_nan()) {
            bail!("{what}: the capacitance runs leave bias points of the {name} table empty");
        }
        tables
            .push(Table2::new(pins.clone(), internals.clone(), grid).with_context(|| format!("{what}: {name} table"))?);
    }
    Ok(tables.try_into().map_err(|_| anyhow!("{what}: six tables expected"))?)
}

/// The state of one stage at a time point. A stage of one inverter keeps its second output at
/// zero.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct State {
    pub pin: f64,
    pub internal: f64,
    /// the far node of the slow branch
    pub far: f64,
    /// the DC current into the internal node at (pin, internal)
    pub current: f64,
    pub second: f64,
    pub second_far: f64,
    /// the DC current into the second output at (internal, second)
    pub second_current: f64,
}

/// One step of the stage for trial end voltages (pin, internal node, second output): the charge
/// that the pin draws over the step, the residuals of the internal node's and the second output's
/// charge balance, their slopes along the three voltages (capacitances held at the step's mean
/// bias), and the far nodes' voltages. In a stage of one inverter the second residual holds the
/// second output where it started.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step {
    pub charge: f64,
    pub charge_slopes: [f64; 3],
    pub residuals: [f64; 2],
    pub residual_slopes: [[f64; 3]; 2],
    pub far: f64,
    pub second_far: f64,
    pub current: f64,
    pub second_current: f64,
}

impl Step {
    /// The state at the step's end voltages.
    pub fn state(&self, pin: f64, internal: f64, second: f64) -> State {
        State {
            pin,
            internal,
            far: self.far,
            current: self.current,
            second,
            second_far: self.second_far,
            second_current: self.second_current,
        }
    }
}

/// A slow branch over one step by the trapezoidal rule, from `start` and `start_far` to the node's
/// end voltage `node`: the far node's end voltage, the charge that the branch takes from the node
/// and its slope along `node`.
fn slow_branch(slow: f64, tau: f64, h: f64, start: f64, start_far: f64, node: f64) -> (f64, f64, f64) {
    if !(slow > 0.0) {
        return (node, 0.0, 0.0);
    }
    let half = 0.5 * h * slow / tau;
    let far = (slow * start_far + half * (start - start_far + node)) / (slow + half);
    let far_node = half / (slow + half);
    (far, half * ((start - start_far) + (node - far)), half * (1.0 - far_node))
}

impl Receiver {
    /// A pin that is one capacitance and nothing else: no current, no Miller charge, no slow
    /// load, over the current table's range.
    pub fn capacitance(cell: &str, slot: usize, corner: &str, vdd: f64, value: f64) -> Result<Receiver> {
        if !(value > 0.0 && value.is_finite()) {
            bail!("sink{} pin capacitance {value:e} F is not usable", slot + 1);
        }
        let ends = vec![OUTPUT_LOW * vdd, OUTPUT_HIGH * vdd];
        let flat = |value: f64| Table2::new(ends.clone(), ends.clone(), vec![vec![value; 2]; 2]);
        // the internal node, which nothing couples to the pin, held at ground by 1 uS so that it
        // rests inside the tables
        let hold: Vec<f64> = ends.iter().map(|level| -1e-6 * level).collect();
        let current = Table2::new(ends.clone(), ends.clone(), vec![hold.clone(), hold])?;
        Ok(Receiver {
            cell: cell.to_string(),
            slot,
            corner: corner.to_string(),
            vdd,
            form: PinForm::Capacitance,
            current,
            pin: flat(value)?,
            pin_miller: flat(0.0)?,
            internal_miller: flat(0.0)?,
            internal: flat(1e-15)?,
            slow: flat(0.0)?,
            tau: flat(1e-12)?,
            second: None,
        })
    }

    /// A pin of two capacitances as a CCS receiver model has them: `pieces[0]` while the pin is on
    /// its starting side of `level` on an edge of `direction`, `pieces[1]` after it, and nothing
    /// else, as in `capacitance`. The pin table steps across a ramp of RAMP centred on `level`.
    /// Its mean over the ramp is that of the step, so an edge that has passed it has drawn the
    /// step's charge. A sharper step leaves Newton without a root in the time step that crosses
    /// the level whenever the second piece is the larger, because the capacitance is taken at
    /// the step's mean bias, and the iterations then swing between the two pieces.
    pub fn two_piece(
        cell: &str,
        slot: usize,
        corner: &str,
        vdd: f64,
        direction: Direction,
        level: f64,
        pieces: [f64; 2],
    ) -> Result<Receiver> {
        const RAMP: f64 = 1e-3;
        if let Some(value) = pieces.iter().find(|value| !(**value > 0.0 && value.is_finite())) {
            bail!("sink{} CCS receiver capacitance {value:e} F is not usable", slot + 1);
        }
        let (low, high) = (OUTPUT_LOW * vdd, OUTPUT_HIGH * vdd);
        let half = 0.5 * RAMP;
        if !(level - half > low && level + half < high) {
            bail!("sink{} CCS receiver threshold {level} V is not inside the pin's range", slot + 1);
        }
        let (below, above) = match direction {
            Direction::Rise => (pieces[0], pieces[1]),
            Direction::Fall => (pieces[1], pieces[0]),
        };
        let mut receiver = Receiver::capacitance(cell, slot, corner, vdd, below)?;
        let pins = vec![low, level - half, level + half, high];
        let ends = receiver.pin.y.clone();
        let values = vec![vec![below; 2], vec![below; 2], vec![above; 2], vec![above; 2]];
        receiver.pin = Table2::new(pins, ends, values)?;
        Ok(receiver)
    }

    fn outside(&self, table: &str, outside: Outside, time: f64) -> anyhow::Error {
        anyhow!(
            "sink{} {} at {}: the point (pin {:.4} V, internal node {:.4} V) at {:.2} ps is outside the {table} table",
            self.slot + 1,
            self.cell,
            self.corner,
            outside.x,
            outside.y,
            time * 1e12
        )
    }

    fn outside_second(&self, table: &str, outside: Outside, time: f64) -> anyhow::Error {
        anyhow!(
            "sink{} {} at {}: the point (internal node {:.4} V, second output {:.4} V) at {:.2} ps is outside the second inverter's {table} table",
            self.slot + 1,
            self.cell,
            self.corner,
            outside.x,
            outside.y,
            time * 1e12
        )
    }

    /// The second inverter's capacitances at (pin, internal, second), in the two-inverter form.
    pub fn second_capacitances(
        &self,
        pin: f64,
        internal: f64,
        second: f64,
        time: f64,
    ) -> Result<Option<SecondCapacitances>> {
        let Some(behind) = &self.second else { return Ok(None) };
        let get =
            |table: &Table2, name: &str| table.value(internal, second).map_err(|o| self.outside_second(name, o, time));
        Ok(Some(SecondCapacitances {
            internal_miller: get(&behind.internal_miller, "internal Miller")?,
            second_miller: get(&behind.second_miller, "second Miller")?,
            load: get(&behind.load, "load")?,
            slow: get(&behind.slow, "slow load")?,
            tau: get(&behind.tau, "slow time constant")?,
            pin_miller: get(&behind.pin_miller, "pin Miller")?,
            from_pin: behind
                .from_pin
                .value(pin, internal)
                .map_err(|o| self.outside("second inverter's Miller from the pin", o, time))?,
        }))
    }

    pub fn capacitances(&self, pin: f64, internal: f64, time: f64) -> Result<Capacitances> {
        let get = |table: &Table2, name: &str| table.value(pin, internal).map_err(|o| self.outside(name, o, time));
        Ok(Capacitances {
            pin: get(&self.pin, "pin capacitance")?,
            pin_miller: get(&self.pin_miller, "pin Miller")?,
            internal_miller: get(&self.internal_miller, "internal Miller")?,
            internal: get(&self.internal, "internal capacitance")?,
            slow: get(&self.slow, "slow load")?,
            tau: get(&self.tau, "slow time constant")?,
        })
    }

    /// The stage at rest with its pin at `pin`: the internal node where the inverter's current is
    /// zero, the slow branch settled with it.
    pub fn rest(&self, pin: f64, time: f64) -> Result<State> {
        let internal = self.current.zero_along_y(pin).with_context(|| {
            format!(
                "sink{} {} at {}: no resting internal node for pin {pin:.4} V",
                self.slot + 1,
                self.cell,
                self.corner
            )
        })?;
        let current = self.current.value(pin, internal).map_err(|o| self.outside("current", o, time))?;
        let (second, second_current) = match &self.second {
            Some(behind) => {
                let second = behind.current.zero_along_y(internal).with_context(|| {
                    format!(
                        "sink{} {} at {}: no resting second output for internal node {internal:.4} V",
                        self.slot + 1,
                        self.cell,
                        self.corner
                    )
                })?;
                let found =
                    behind.current.value(internal, second).map_err(|o| self.outside_second("current", o, time))?;
                (second, found)
            }
            None => (0.0, 0.0),
        };
        Ok(State { pin, internal, far: internal, current, second, second_far: second, second_current })
    }

    /// One step of length `h` from `start` to the trial voltages (`pin`, `internal`, `second`) at
    /// `time`: the trapezoidal rule on the DC currents and the slow branches, and charges over the
    /// step with the capacitances at the mean bias.
    pub fn step(&self, start: &State, pin: f64, internal: f64, second: f64, h: f64, time: f64) -> Result<Step> {
        let c = self.capacitances(0.5 * (start.pin + pin), 0.5 * (start.internal + internal), time)?;
        let (dp, di, ds) = (pin - start.pin, internal - start.internal, second - start.second);
        let found = self.current.lookup(pin, internal).map_err(|o| self.outside("current", o, time))?;
        let (far, branch, branch_slope) = slow_branch(c.slow, c.tau, h, start.internal, start.far, internal);
        let mut step = Step {
            charge: c.pin * dp - c.pin_miller * di,
            charge_slopes: [c.pin, -c.pin_miller, 0.0],
            residuals: [
                c.internal * di - c.internal_miller * dp + branch - 0.5 * h * (start.current + found.value),
                ds,
            ],
            residual_slopes: [
                [
                    -c.internal_miller - 0.5 * h * found.slope_x,
                    c.internal + branch_slope - 0.5 * h * found.slope_y,
                    0.0,
                ],
                [0.0, 0.0, 1.0],
            ],
            far,
            second_far: second,
            current: found.value,
            second_current: 0.0,
        };
        let Some(behind) = &self.second else { return Ok(step) };
        let b = self
            .second_capacitances(
                0.5 * (start.pin + pin),
                0.5 * (start.internal + internal),
                0.5 * (start.second + second),
                time,
            )?
            .ok_or_else(|| anyhow!("sink{}: the second inverter has no tables", self.slot + 1))?;
        let found = behind.current.lookup(internal, second).map_err(|o| self.outside_second("current", o, time))?;
        let (second_far, branch, branch_slope) = slow_branch(b.slow, b.tau, h, start.second, start.second_far, second);
        step.charge -= b.pin_miller * ds;
        step.charge_slopes[2] = -b.pin_miller;
        step.residuals[0] -= b.internal_miller * ds;
        step.residual_slopes[0][2] = -b.internal_miller;
        step.residuals[1] = b.load * ds - b.second_miller * di - b.from_pin * dp + branch
            - 0.5 * h * (start.second_current + found.value);
        step.residual_slopes[1] =
            [-b.from_pin, -b.second_miller - 0.5 * h * found.slope_x, b.load + branch_slope - 0.5 * h * found.slope_y];
        step.second_far = second_far;
        step.second_current = found.value;
        Ok(step)
    }
}

/// The solution of a 3 by 3 system by Gaussian elimination with partial pivoting, or None where it
/// is singular.
pub fn solve3(mut a: [[f64; 3]; 3], mut b: [f64; 3]) -> Option<[f64; 3]> {
    for column in 0..3 {
        let pivot = (column..3).max_by(|i, j| a[*i][column].abs().total_cmp(&a[*j][column].abs()))?;
        if !(a[pivot][column].abs() > 0.0) {
            return None;
        }
        a.swap(column, pivot);
        b.swap(column, pivot);
        for row in column + 1..3 {
            let factor = a[row][column] / a[column][column];
            for k in column..3 {
                a[row][k] -= factor * a[column][k];
            }
            b[row] -= factor * b[column];
        }
    }
    let mut x = [0.0; 3];
    for row in (0..3).rev() {
        let known: f64 = (row + 1..3).map(|k| a[row][k] * x[k]).sum();
        x[row] = (b[row] - known) / a[row][row];
    }
    x.iter().all(|value| value.is_finite()).then_some(x)
}

/// Delay and slew of one fixture edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub slew: f64,
}

/// Settings of the fixture's edges: the ramp's rail-to-rail time, the thresholds of each edge.
#[derive(Debug, Clone, Copy)]
pub struct Fixture {
    pub vdd: f64,
    pub ramp: f64,
    pub thresholds: [crate::reduce::response::Thresholds; 2],
}

impl Fixture {
    pub fn of(context: &Context) -> Fixture {
        Fixture { vdd: context.vdd, ramp: context.ramp(), thresholds: context.both_thresholds() }
    }

    /// The source's level at `time` for an edge of `direction` that starts at FIXTURE_LEAD.
    fn source(&self, direction: Direction, time: f64) -> f64 {
        let share = ((time - FIXTURE_LEAD) / self.ramp).clamp(0.0, 1.0);
        let (from, to) = direction.levels();
        self.vdd * (from + (to - from) * share)
    }

    /// Delay from the source's input threshold to the pin's last crossing of it, and the pin's
    /// slew, the time between the slew thresholds over the derate, from sampled pin voltages.
    fn edge(&self, direction: Direction, times: &[f64], pins: &[f64]) -> Result<Edge> {
        let thresholds = self.thresholds[usize::from(direction == Direction::Fall)];
        let last = |share: f64| -> Result<f64> {
            let level = share * self.vdd;
            let mut found = None;
            for k in 1..pins.len() {
                let (a, b) = (pins[k - 1] - level, pins[k] - level);
                if (a < 0.0 && b >= 0.0) || (a > 0.0 && b <= 0.0) {
                    found = Some(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b));
                }
            }
            found
                .ok_or_else(|| anyhow!("the fixture's pin never crosses {level:.4} V on its {} edge", direction.name()))
        };
        // the source's crossing of its threshold, rising or falling from FIXTURE_LEAD
        let share = if direction == Direction::Fall { 1.0 - thresholds.input } else { thresholds.input };
        let source = FIXTURE_LEAD + share * self.ramp;
        let slew = (last(thresholds.upper)? - last(thresholds.lower)?).abs() / thresholds.derate;
        Ok(Edge { delay: last(thresholds.input)? - source, slew })
    }

    /// Our run of the fixture: the ramp behind `resistance` into `load` and the stage model.
    pub fn model(&self, receiver: &Receiver, resistance: f64, load: f64, direction: Direction) -> Result<Edge> {
        let stop = FIXTURE_LEAD + self.ramp + 12.0 * resistance * (load + 2e-15) + 50e-12;
        let steps = (stop / FIXTURE_STEP).ceil() as usize;
        let mut state = receiver.rest(self.source(direction, 0.0), 0.0)?;
        let (mut times, mut pins) = (vec![0.0], vec![state.pin]);
        for n in 0..steps {
            let (t0, t1) = (n as f64 * FIXTURE_STEP, (n + 1) as f64 * FIXTURE_STEP);
            let (s0, s1) = (self.source(direction, t0), self.source(direction, t1));
            let (mut pin, mut internal, mut second) = (state.pin, state.internal, state.second);
            let mut converged = None;
            for _ in 0..50 {
                let step = receiver.step(&state, pin, internal, second, FIXTURE_STEP, t1)?;
                // the pin node: the resistor's current over the step feeds the load and the pin
                let pin_residual = load * (pin - state.pin) + step.charge
                    - 0.5 * FIXTURE_STEP * ((s0 - state.pin) + (s1 - pin)) / resistance;
                let mut first = step.charge_slopes;
                first[0] += load + 0.5 * FIXTURE_STEP / resistance;
                let a = [first, step.residual_slopes[0], step.residual_slopes[1]];
                let b = [-pin_residual, -step.residuals[0], -step.residuals[1]];
                let [dp, di, ds] = solve3(a, b)
                    .ok_or_else(|| anyhow!("the fixture's Newton step is singular at {:.2} ps", t1 * 1e12))?;
                pin += dp;
                internal += di;
                second += ds;
                if dp.abs().max(di.abs()).max(ds.abs()) < 1e-10 {
                    let step = receiver.step(&state, pin, internal, second, FIXTURE_STEP, t1)?;
                    converged = Some(step.state(pin, internal, second));
                    break;
                }
            }
            state = converged.ok_or_else(|| {
                anyhow!("the fixture of sink{} did not converge at {:.2} ps", receiver.slot + 1, t1 * 1e12)
            })?;
            times.push(t1);
            pins.push(state.pin);
        }
        self.edge(direction, &times, &pins)
    }

    /// The fixture with a two-piece capacitance in place of the stage: `first` until the pin
    /// crosses its delay threshold, `second` after, as a CCS receiver model has it.
    pub fn two_piece(&self, first: f64, second: f64, resistance: f64, load: f64, direction: Direction) -> Result<Edge> {
        if !(first > 0.0 && second > 0.0) {
            bail!("receiver capacitances {first:e} and {second:e} F are not both positive");
        }
        let thresholds = self.thresholds[usize::from(direction == Direction::Fall)];
        let level = thresholds.input * self.vdd;
        let stop = FIXTURE_LEAD + self.ramp + 12.0 * resistance * (load + first.max(second)) + 50e-12;
        let steps = (stop / FIXTURE_STEP).ceil() as usize;
        let mut pin = self.source(direction, 0.0);
        let mut passed = false;
        let (mut times, mut pins) = (vec![0.0], vec![pin]);
        for n in 0..steps {
            let (t0, t1) = (n as f64 * FIXTURE_STEP, (n + 1) as f64 * FIXTURE_STEP);
            let c = load + if passed { second } else { first };
            let (s0, s1) = (self.source(direction, t0), self.source(direction, t1));
            let k = 0.5 * FIXTURE_STEP / resistance;
            let next = (c * pin + k * (s0 - pin + s1)) / (c + k);
            passed |= (pin - level) * (next - level) <= 0.0 && pin != next;
            pin = next;
            times.push(t1);
            pins.push(pin);
        }
        self.edge(direction, &times, &pins)
    }
}

/// The transistor fixture of one sink: its clock pin on one ramp behind a resistor and
/// FIXTURE_LOAD, at each of FIXTURE_RESISTANCES, rising then falling. Each sink has a deck of its
/// own: with all four in one circuit the operating point failed in every stepping mode. The state
/// run's voltages of the sink and its output, before a rising edge, are Newton's starting guess.
pub fn fixture_deck(context: &Context, slot: usize, states: &States) -> Result<Deck> {
    let vdd = context.vdd;
    let ramp = context.ramp();
    let cell = *SINKS.get(slot).ok_or_else(|| anyhow!("there is no sink {}", slot + 1))?;
    let k = slot + 1;
    let fall = FIXTURE_LEAD + FIXTURE_HALF;
    let stop = fall + FIXTURE_HALF;
    let source = format!(
        "0 0 {} 0 {} {vdd} {} {vdd} {} 0",
        number(FIXTURE_LEAD),
        number(FIXTURE_LEAD + ramp),
        number(fall),
        number(fall + ramp)
    );
    let fixture = format!(
        "rdrive{k} src node{k} {{rdrive}}\ncload{k} node{k} 0 {}\nvpin{k} node{k} pin{k} 0\nvd{k} d{k} 0 {}\n",
        number(FIXTURE_LOAD),
        if SETUP.data_high(transparent_high(cell)) { vdd } else { 0.0 }
    );
    let (_, ports) = context.netlist(cell)?;
    let (sink, _) = sink_instance(k, cell, ports, &format!("pin{k}"), &format!("d{k}"), &format!("out{k}"))?;
    let (inside, output) = (format!(".nodeset v(xsink{k}."), format!(".nodeset v(out{k})="));
    let initial: String = states
        .of(&SETUP)
        .lines()
        .filter(|line| line.starts_with(&inside) || line.starts_with(&output))
        .map(|line| format!("{line}\n"))
        .collect();
    if !initial.contains(&inside) {
        bail!("the state run at {} holds no node of sink{k}", context.corner.name());
    }
    let mut points = String::new();
    let mut expects = Vec::new();
    for (point, resistance) in FIXTURE_RESISTANCES.iter().enumerate() {
        points.push_str(&format!("alterparam rdrive={resistance:e}\nreset\ntran 0.1p {} 0 0.5p\n", number(stop)));
        for (edge, direction) in Direction::BOTH.iter().enumerate() {
            let thresholds = context.thresholds(*direction);
            let sense = if *direction == Direction::Rise { "rise" } else { "fall" };
            let (from, to) = if edge == 0 { (0.0, fall) } else { (fall, stop) };
            let window = format!("from={} to={}", number(from), number(to));
            points
                .push_str(&format!("meas tran src{point}_{edge} when v(src)={:e} {sense}=1\n", thresholds.input * vdd));
            expects.push(format!("src{point}_{edge}"));
            let name = format!("p{point}_{k}_{edge}");
            for (label, share) in [("mid", thresholds.input), ("low", thresholds.lower), ("high", thresholds.upper)] {
                points.push_str(&format!(
                    "meas tran {label}{name} when v(node{k})={:e} {sense}=last {window}\n",
                    share * vdd
                ));
                expects.push(format!("{label}{name}"));
            }
            // charge into the pin up to its threshold crossing and after it, for the CCS baseline
            points.push_str(&format!(
                "meas tran first{name} integ i(vpin{k}) from={} to=$&mid{name}\n\
                 meas tran second{name} integ i(vpin{k}) from=$&mid{name} to={}\n",
                number(from),
                number(to)
            ));
            expects.extend([format!("first{name}"), format!("second{name}")]);
        }
    }
    let text = render(
        &template("receiver_fixture.sp")?,
        "receiver_fixture.sp",
        &[
            ("title", format!("sink{k} {cell} at {}", context.corner.name())),
            ("model", context.model.display().to_string()),
            ("includes", includes(context, &[cell.to_string()])?),
            ("vdd", format!("{vdd}")),
            ("temp", format!("{}", context.temperature)),
            ("ramp", source),
            ("fixtures", fixture),
            ("sinks", sink),
            ("initial", initial),
            ("osdi", context.osdi.display().to_string()),
            ("points", points),
        ],
    )?;
    Ok(Deck { name: format!("{}-receiver-fixture-{cell}", context.corner.name()), text, expects, raw: None })
}

/// One row of the fixture comparison: a sink, a resistance and an edge.
#[derive(Debug, Clone, PartialEq)]
pub struct FixtureRow {
    pub slot: usize,
    pub resistance: f64,
    pub direction: Direction,
    pub transistor: Edge,
    pub model: Edge,
    /// the two-piece CCS capacitances from the transistor pin's own charge, and the edge they give
    pub ccs: [f64; 2],
    pub ccs_edge: Edge,
}

impl FixtureRow {
    pub fn delay_error(&self) -> f64 {
        self.model.delay - self.transistor.delay
    }

    pub fn slew_error(&self) -> f64 {
        self.model.slew - self.transistor.slew
    }

    /// Within FIXTURE_BOUND in delay and slew; a figure that is not a number is not.
    pub fn agrees(&self) -> bool {
        self.delay_error().abs() <= FIXTURE_BOUND && self.slew_error().abs() <= FIXTURE_BOUND
    }
}

/// The fixture's rows from the transistor run and the stage models of the four sinks.
pub fn fixture_rows(values: &Measurements, receivers: &[Receiver], fixture: &Fixture) -> Result<Vec<FixtureRow>> {
    let get = |name: String| values.get(&name).copied().ok_or_else(|| anyhow!("the receiver fixture gave no {name}"));
    let mut rows = Vec::new();
    for (point, resistance) in FIXTURE_RESISTANCES.iter().enumerate() {
        for (edge, direction) in Direction::BOTH.iter().enumerate() {
            let thresholds = fixture.thresholds[edge];
            let source = get(format!("src{point}_{edge}"))?;
            for receiver in receivers {
                let name = format!("p{point}_{}_{edge}", receiver.slot + 1);
                let (mid, low, high) =
                    (get(format!("mid{name}"))?, get(format!("low{name}"))?, get(format!("high{name}"))?);
                let transistor = Edge { delay: mid - source, slew: (high - low).abs() / thresholds.derate };
                let model = fixture
                    .model(receiver, *resistance, FIXTURE_LOAD, *direction)
                    .with_context(|| format!("sink{} fixture at {resistance} ohm", receiver.slot + 1))?;
                // the series source carries the pin's current from node to pin, positive while
                // the pin rises
                let (first, second) = (get(format!("first{name}"))?, get(format!("second{name}"))?);
                let level = thresholds.input * fixture.vdd;
                let (swing_first, swing_second) = match direction {
                    Direction::Rise => (level, fixture.vdd - level),
                    Direction::Fall => (fixture.vdd - level, level),
                };
                let sign = if *direction == Direction::Rise { 1.0 } else { -1.0 };
                let ccs = [sign * first / swing_first, sign * second / swing_second];
                let ccs_edge = fixture.two_piece(ccs[0], ccs[1], *resistance, FIXTURE_LOAD, *direction)?;
                rows.push(FixtureRow {
                    slot: receiver.slot,
                    resistance: *resistance,
                    direction: *direction,
                    transistor,
                    model,
                    ccs,
                    ccs_edge,
                });
            }
        }
    }
    Ok(rows)
}

/// The stage models of the four sinks at one corner, from their DC sweeps and capacitance runs,
/// `jobs` runs at a time through the caller's pool. A sink whose runs fail is returned apart with
/// its error, and the other sinks go on.
pub fn build(
    context: &Context,
    runner: &crate::spice::Runner,
    states: &States,
    progress: &crate::progress::Progress,
) -> Result<(Vec<Receiver>, Vec<(usize, String)>)> {
    use rayon::prelude::*;
    let stages: Vec<ReceiverStage> =
        (0..SINKS.len()).map(|slot| receiver_stage(context, slot)).collect::<Result<_>>()?;
    let built: Vec<Result<Receiver>> = stages
        .par_iter()
        .map(|stage| -> Result<Receiver> {
            let what = stage.what(context);
            let axis = axis(context.vdd, OUTPUT_LOW, OUTPUT_HIGH);
            let dc = progress.track(|| runner.run(&dc_deck(context, stage)?))?;
            let current = sweep_table(&dc, axis.clone(), axis, context.vdd, &what)?;
            let (decks, biases) = cap_decks(context, stage, states)?;
            let retries = retry_decks(context, stage, states)?;
            let values = run_cap_decks(&decks, &retries, &|deck| runner.run(deck), progress)?;
            let [pin, pin_miller, internal_miller, internal, slow, tau] =
                capacitance_tables(&values, &biases, context.vdd, &what)?;
            Ok(Receiver {
                cell: stage.cell.clone(),
                slot: stage.slot,
                corner: context.corner.name().to_string(),
                vdd: context.vdd,
                form: PinForm::Stage,
                current,
                pin,
                pin_miller,
                internal_miller,
                internal,
                slow,
                tau,
                second: None,
            })
        })
        .collect();
    let mut receivers = Vec::new();
    let mut unmeasured = Vec::new();
    for (stage, found) in stages.iter().zip(built) {
        match found {
            Ok(receiver) => receivers.push(receiver),
            Err(error) => {
                // a failed deck lists every measurement that it lost; its log holds them all
                let mut text = format!("{error:#}");
                if let Some((end, _)) = text.char_indices().nth(400) {
                    text.truncate(end);
                    text.push_str(" ...");
                }
                eprintln!("drivers: the stage of {} was not measured: {text}", stage.what(context));
                unmeasured.push((stage.slot, text));
            }
        }
    }
    Ok((receivers, unmeasured))
}

/// The two-inverter models of the sinks of `ones`, the stage models of one inverter whose fixture
/// rows miss: the DC sweep of the second inverter and the capacitance runs of both, with the
/// first inverter's current table taken from its own model. A sink whose runs fail is returned
/// apart with its error, as in `build`.
pub fn build_two_inverter(
    context: &Context,
    runner: &crate::spice::Runner,
    states: &States,
    ones: &[&Receiver],
    progress: &crate::progress::Progress,
) -> Result<(Vec<Receiver>, Vec<(usize, String)>)> {
    use rayon::prelude::*;
    let built: Vec<(usize, Result<Receiver>)> =
        ones.par_iter()
            .map(|one| {
                let found = || -> Result<Receiver> {
                    let stage = two_inverter_stage(context, one.slot)?;
                    let what = stage.what(context);
                    let axis = axis(context.vdd, OUTPUT_LOW, OUTPUT_HIGH);
                    let dc = progress.track(|| runner.run(&second_dc_deck(context, &stage)?))?;
                    let behind =
                        sweep_table(&dc, axis.clone(), axis, context.vdd, &format!("{what}, second inverter"))?;
                    let (decks, points) = second_cap_decks(context, &stage, states, &behind)?;
                    let mut values = Measurements::new();
                    for (index, deck) in decks.iter().enumerate() {
                        match progress.track(|| runner.run(deck)) {
                            Ok(found) => values.extend(found),
                            Err(error) => {
                                progress.skip(decks.len() - index - 1);
                                return Err(error);
                            }
                        }
                    }
                    let ([pin, pin_miller, internal_miller, internal, slow, tau], second) =
                        second_tables(&values, &points, context.vdd, &what)?;
                    let [
                        second_internal_miller,
                        second_miller,
                        load,
                        second_slow,
                        second_tau,
                        second_pin_miller,
                        from_pin,
                    ] = second;
                    Ok(Receiver {
                        cell: one.cell.clone(),
                        slot: one.slot,
                        corner: one.corner.clone(),
                        vdd: one.vdd,
                        form: PinForm::TwoStage,
                        current: one.current.clone(),
                        pin,
                        pin_miller,
                        internal_miller,
                        internal,
                        slow,
                        tau,
                        second: Some(Second {
                            current: behind,
                            internal_miller: second_internal_miller,
                            second_miller,
                            load,
                            slow: second_slow,
                            tau: second_tau,
                            pin_miller: second_pin_miller,
                            from_pin,
                        }),
                    })
                };
                (one.slot, found())
            })
            .collect();
    let mut receivers = Vec::new();
    let mut unmeasured = Vec::new();
    for (slot, found) in built {
        match found {
            Ok(receiver) => receivers.push(receiver),
            Err(error) => {
                let mut text = format!("{error:#}");
                if let Some((end, _)) = text.char_indices().nth(400) {
                    text.truncate(end);
                    text.push_str(" ...");
                }
                eprintln!("drivers: the two-inverter stage of sink{} was not measured: {text}", slot + 1);
                unmeasured.push((slot, text));
            }
        }
    }
    Ok((receivers, unmeasured))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::reduce::response::Thresholds;

    const VDD: f64 = 0.7;

    fn thresholds() -> [Thresholds; 2] {
        let edge = Thresholds { input: 0.5, output: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
        [edge, edge]
    }

    fn flat(value: f64) -> Table2 {
        let pins: Vec<f64> = PIN_BIAS.iter().map(|share| share * VDD).collect();
        let internals: Vec<f64> = INTERNAL_BIAS.iter().map(|share| share * VDD).collect();
        Table2::new(pins.clone(), internals.clone(), vec![vec![value; internals.len()]; pins.len()]).unwrap()
    }

    /// A stage that is one capacitance `pin` on the pin and nothing else: no current, no Miller
    /// charge, no slow load.
    fn capacitor(pin: f64) -> Receiver {
        Receiver {
            cell: "SINK".into(),
            slot: 0,
            corner: "tt".into(),
            vdd: VDD,
            form: PinForm::Stage,
            current: flat(0.0),
            pin: flat(pin),
            pin_miller: flat(0.0),
            internal_miller: flat(0.0),
            internal: flat(1e-15),
            slow: flat(0.0),
            tau: flat(1e-12),
            second: None,
        }
    }

    /// A table over `axis` by `axis` that is a + b x + c y + d x y, so that its bilinear value
    /// is that exactly and no two corners are equal.
    fn plane(axis: &[f64], [a, b, c, d]: [f64; 4]) -> Table2 {
        let values = axis.iter().map(|x| axis.iter().map(|y| a + b * x + c * y + d * x * y).collect()).collect();
        Table2::new(axis.to_vec(), axis.to_vec(), values).unwrap()
    }

    /// The second inverter on three levels a side: a current that pulls the second output
    /// against the internal node, and capacitances whose corners all differ.
    fn second_stage() -> Second {
        let axis = [-0.5 * VDD, 0.5 * VDD, 1.5 * VDD];
        Second {
            current: plane(&axis, [30e-6, -40e-6, -50e-6, 1e-6]),
            internal_miller: plane(&axis, [0.10e-15, 0.02e-15, 0.01e-15, 0.004e-15]),
            second_miller: plane(&axis, [0.12e-15, 0.03e-15, -0.01e-15, 0.002e-15]),
            load: plane(&axis, [0.60e-15, 0.05e-15, 0.04e-15, -0.01e-15]),
            slow: plane(&axis, [0.20e-15, 0.01e-15, 0.02e-15, 0.003e-15]),
            tau: plane(&axis, [3e-12, 0.5e-12, 0.2e-12, 0.1e-12]),
            pin_miller: plane(&axis, [0.004e-15, 0.001e-15, 0.002e-15, 0.0005e-15]),
            from_pin: plane(&axis, [0.005e-15, 0.001e-15, -0.001e-15, 0.0003e-15]),
        }
    }

    /// The ramp of rail-to-rail time `ramp` through R into C: the time at which it crosses
    /// `share` of VDD, by bisection on the closed form.
    fn rc_crossing(ramp: f64, tau: f64, share: f64) -> f64 {
        let v = |t: f64| {
            if t <= ramp {
                (t - tau * (1.0 - (-t / tau).exp())) / ramp
            } else {
                1.0 - tau / ramp * ((ramp / tau).exp() - 1.0) * (-t / tau).exp()
            }
        };
        let (mut low, mut high) = (0.0, ramp + 50.0 * tau);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if v(middle) < share { low = middle } else { high = middle }
        }
        0.5 * (low + high)
    }

    #[test]
    fn ff_runs_the_capacitance_decks_without_the_shunt_first() {
        use crate::kit::Corner;
        assert_eq!(CapForm::first(Corner::Tt), CapForm::Shunted);
        assert_eq!(CapForm::first(Corner::Ss), CapForm::Shunted);
        assert_eq!(CapForm::first(Corner::Ff), CapForm::Unshunted);
        for form in [CapForm::Shunted, CapForm::Unshunted] {
            assert_ne!(form.other(), form);
            assert_eq!(form.other().other(), form);
        }
    }

    #[test]
    fn a_linear_pin_gives_the_analytic_rc_edge_within_one_percent() {
        let fixture = Fixture { vdd: VDD, ramp: 25e-12, thresholds: thresholds() };
        let (resistance, load, pin) = (6e3, FIXTURE_LOAD, 0.5e-15);
        let tau = resistance * (load + pin);
        let slew = rc_crossing(25e-12, tau, 0.9) - rc_crossing(25e-12, tau, 0.1);
        let delay = rc_crossing(25e-12, tau, 0.5) - 0.5 * 25e-12;
        for direction in Direction::BOTH {
            let edge = fixture.model(&capacitor(pin), resistance, load, direction).unwrap();
            assert!((edge.slew / slew - 1.0).abs() < 0.01, "{direction:?}: {:e} against {slew:e}", edge.slew);
            assert!((edge.delay / delay - 1.0).abs() < 0.01, "{direction:?}: {:e} against {delay:e}", edge.delay);
            // the two-piece form with equal pieces is the same capacitor
            let two = fixture.two_piece(pin, pin, resistance, load, direction).unwrap();
            assert!((two.slew / slew - 1.0).abs() < 0.01 && (two.delay / delay - 1.0).abs() < 0.01);
        }
        // a second piece twice the first slows the edge after the threshold only
        let two = fixture.two_piece(pin, 2.0 * pin, resistance, load, Direction::Rise).unwrap();
        let one = fixture.two_piece(pin, pin, resistance, load, Direction::Rise).unwrap();
        assert!((two.delay - one.delay).abs() < 0.05e-12 && two.slew > one.slew + 0.5e-12);
        assert!(fixture.two_piece(0.0, pin, resistance, load, Direction::Rise).is_err());
        // with slew_derate_from_library 0.5 the same crossings are a slew of twice the time
        let mut derated = fixture;
        for edge in &mut derated.thresholds {
            edge.derate = 0.5;
        }
        let edge = derated.model(&capacitor(pin), resistance, load, Direction::Rise).unwrap();
        assert!((edge.slew / (2.0 * slew) - 1.0).abs() < 0.01, "{:e} against {:e}", edge.slew, 2.0 * slew);
    }

    #[test]
    fn miller_charge_that_lags_slows_the_pin() {
        // an inverter-like stage into a 1 fF internal node, whose Miller charge slows the pin
        let axis = flat(0.0).x;
        let current: Vec<Vec<f64>> = axis
            .iter()
            .map(|pin| {
                let on = (pin / VDD).clamp(0.0, 1.0);
                axis.iter().map(|internal| 40e-6 * ((1.0 - on) * (VDD - internal) - on * internal) / VDD).collect()
            })
            .collect();
        let mut stage = capacitor(0.3e-15);
        stage.current = Table2::new(axis.clone(), axis, current).unwrap();
        let fixture = Fixture { vdd: VDD, ramp: 25e-12, thresholds: thresholds() };
        let plain = fixture.model(&stage, 6e3, FIXTURE_LOAD, Direction::Rise).unwrap();
        stage.pin_miller = flat(0.15e-15);
        stage.internal_miller = flat(0.15e-15);
        let miller = fixture.model(&stage, 6e3, FIXTURE_LOAD, Direction::Rise).unwrap();
        assert!(miller.slew > plain.slew + 0.3e-12, "{:e} against {:e}", miller.slew, plain.slew);
    }

    #[test]
    fn a_pin_just_outside_the_tables_stops_by_name() {
        let stage = capacitor(0.5e-15);
        let state = stage.rest(0.0, 0.0).unwrap();
        let edge = OUTPUT_HIGH * VDD;
        assert!(stage.step(&state, edge - 1e-9, 0.0, 0.0, 1e-13, 0.0).is_ok());
        let error = format!("{:#}", stage.step(&state, edge + 0.1, 0.0, 0.0, 1e-13, 5e-12).unwrap_err());
        assert!(
            error.contains("sink1 SINK at tt") && error.contains("outside") && error.contains("5.00 ps"),
            "{error}"
        );
    }

    #[test]
    fn second_tables_off_the_grid_in_the_last_interval() {
        let mut stage = capacitor(0.5e-15);
        stage.second = Some(second_stage());
        // past the middle level on both axes, so in the last interval of each
        let (internal, second) = (1.17 * VDD, 0.9 * VDD);
        let at = |[a, b, c, d]: [f64; 4]| a + b * internal + c * second + d * internal * second;
        let found = stage.second_capacitances(0.2, internal, second, 0.0).unwrap().unwrap();
        assert!((found.internal_miller - at([0.10e-15, 0.02e-15, 0.01e-15, 0.004e-15])).abs() < 1e-27);
        assert!((found.second_miller - at([0.12e-15, 0.03e-15, -0.01e-15, 0.002e-15])).abs() < 1e-27);
        assert!((found.load - at([0.60e-15, 0.05e-15, 0.04e-15, -0.01e-15])).abs() < 1e-27);
        assert!((found.slow - at([0.20e-15, 0.01e-15, 0.02e-15, 0.003e-15])).abs() < 1e-27);
        assert!((found.tau - at([3e-12, 0.5e-12, 0.2e-12, 0.1e-12])).abs() < 1e-24);
        assert!((found.pin_miller - at([0.004e-15, 0.001e-15, 0.002e-15, 0.0005e-15])).abs() < 1e-27);
        // over (pin, internal node)
        let from_pin = 0.005e-15 + 0.001e-15 * 0.2 - 0.001e-15 * internal + 0.0003e-15 * 0.2 * internal;
        assert!((found.from_pin - from_pin).abs() < 1e-27);
        // the step's second residual from those values at the step's mean bias, by hand
        let start = State {
            pin: 0.1,
            internal: 1.1 * VDD,
            far: 1.1 * VDD,
            current: 0.0,
            second: 0.8 * VDD,
            second_far: 0.8 * VDD,
            second_current: 1e-6,
        };
        let (h, end_internal, end_second) = (1e-13, 1.24 * VDD, VDD);
        let step = stage.step(&start, 0.3, end_internal, end_second, h, 0.0).unwrap();
        let mean = stage.second_capacitances(0.2, 1.17 * VDD, 0.9 * VDD, 0.0).unwrap().unwrap();
        let current = 30e-6 - 40e-6 * end_internal - 50e-6 * end_second + 1e-6 * end_internal * end_second;
        let half = 0.5 * h * mean.slow / mean.tau;
        let far =
            (mean.slow * start.second_far + half * (start.second - start.second_far + end_second)) / (mean.slow + half);
        let branch = half * (end_second - far);
        let expected = mean.load * (end_second - start.second)
            - mean.second_miller * (end_internal - start.internal)
            - mean.from_pin * 0.2
            + branch
            - 0.5 * h * (start.second_current + current);
        assert!((step.residuals[1] - expected).abs() < 1e-22, "{:e} against {expected:e}", step.residuals[1]);
        assert!((step.second_current - current).abs() < 1e-15 && (step.second_far - far).abs() < 1e-12);
        assert!((step.residual_slopes[0][2] + mean.internal_miller).abs() < 1e-27);
        assert!((step.residual_slopes[1][0] + mean.from_pin).abs() < 1e-27);
        // the pin's charge with the second output's wiring coupling
        let charge = 0.5e-15 * 0.2 - mean.pin_miller * (end_second - start.second);
        assert!((step.charge - charge).abs() < 1e-30 && (step.charge_slopes[2] + mean.pin_miller).abs() < 1e-27);
    }

    #[test]
    fn a_second_output_outside_its_tables_stops_by_name() {
        let mut stage = capacitor(0.5e-15);
        stage.second = Some(second_stage());
        let state = stage.rest(0.0, 0.0).unwrap();
        assert!(stage.step(&state, 0.0, state.internal, 1.5 * VDD - 1e-9, 1e-13, 0.0).is_ok());
        let error =
            format!("{:#}", stage.step(&state, 0.0, state.internal, 1.5 * VDD + 1e-3, 1e-13, 7e-12).unwrap_err());
        assert!(
            error.contains("sink1 SINK at tt")
                && error.contains("second output 1.0510 V")
                && error.contains("outside the second inverter's")
                && error.contains("7.00 ps"),
            "{error}"
        );
        // and on the fixture, whose Newton stops with it: a second output that rests at 1.3 VDD
        // with the internal node high and heads for 1.6 VDD as it falls
        let mut stage = inverter();
        let mut runaway = second_stage();
        let g = 40e-6 / VDD;
        runaway.current = plane(&[-0.5 * VDD, 0.5 * VDD, 1.5 * VDD], [1.6 * VDD * g, -0.3 * g, -g, 0.0]);
        stage.second = Some(runaway);
        let fixture = Fixture { vdd: VDD, ramp: 25e-12, thresholds: thresholds() };
        let error = format!("{:#}", fixture.model(&stage, 6e3, FIXTURE_LOAD, Direction::Rise).unwrap_err());
        assert!(
            error.contains("sink1 SINK at tt") && error.contains("outside the second inverter's current table"),
            "{error}"
        );
    }

    /// The stage of miller_charge_that_lags_slows_the_pin with Miller charges and a slow load.
    fn inverter() -> Receiver {
        let axis = flat(0.0).x;
        let current: Vec<Vec<f64>> = axis
            .iter()
            .map(|pin| {
                let on = (pin / VDD).clamp(0.0, 1.0);
                axis.iter().map(|internal| 40e-6 * ((1.0 - on) * (VDD - internal) - on * internal) / VDD).collect()
            })
            .collect();
        let mut one = capacitor(0.3e-15);
        one.current = Table2::new(axis.clone(), axis, current).unwrap();
        one.pin_miller = flat(0.15e-15);
        one.internal_miller = flat(0.16e-15);
        one.slow = flat(0.2e-15);
        one.tau = flat(4e-12);
        one
    }

    #[test]
    fn a_zero_second_stage_gives_the_stage_of_one_inverter() {
        let one = inverter();
        // a second inverter that draws nothing and couples nothing, its output held at ground by
        // 1 uS so that it rests inside its tables
        let ends = [-0.5 * VDD, 1.5 * VDD];
        let zero = Second {
            current: plane(&ends, [0.0, 0.0, -1e-6, 0.0]),
            internal_miller: plane(&ends, [0.0; 4]),
            second_miller: plane(&ends, [0.0; 4]),
            load: plane(&ends, [1e-15, 0.0, 0.0, 0.0]),
            slow: plane(&ends, [0.0; 4]),
            tau: plane(&ends, [1e-12, 0.0, 0.0, 0.0]),
            pin_miller: plane(&ends, [0.0; 4]),
            from_pin: plane(&ends, [0.0; 4]),
        };
        let mut two = one.clone();
        two.second = Some(zero);
        two.form = PinForm::TwoStage;
        let fixture = Fixture { vdd: VDD, ramp: 25e-12, thresholds: thresholds() };
        for direction in Direction::BOTH {
            let a = fixture.model(&one, 20e3, FIXTURE_LOAD, direction).unwrap();
            let b = fixture.model(&two, 20e3, FIXTURE_LOAD, direction).unwrap();
            assert!((a.delay - b.delay).abs() < 1e-18 && (a.slew - b.slew).abs() < 1e-18, "{a:?} against {b:?}");
        }
        // a second inverter whose Miller charge comes back into the internal node slows that node,
        // which then draws less Miller charge from the pin, so the pin's edge is quicker
        let mut coupled = two.clone();
        let behind = coupled.second.as_mut().unwrap();
        behind.current = plane(&ends, [40e-6, -40e-6 / VDD, -40e-6 / VDD, 0.0]);
        behind.internal_miller = plane(&ends, [0.2e-15, 0.0, 0.0, 0.0]);
        behind.second_miller = plane(&ends, [0.2e-15, 0.0, 0.0, 0.0]);
        let plain = fixture.model(&one, 20e3, FIXTURE_LOAD, Direction::Fall).unwrap();
        let slowed = fixture.model(&coupled, 20e3, FIXTURE_LOAD, Direction::Fall).unwrap();
        assert!(slowed.slew < plain.slew - 0.05e-12, "{:e} against {:e}", slowed.slew, plain.slew);
    }

    #[test]
    fn solve3_by_hand_and_singular() {
        let a = [[2.0, 1.0, 0.0], [1.0, 3.0, 1.0], [0.0, 1.0, 4.0]];
        let x = solve3(a, [3.0, 5.0, 5.0]).unwrap();
        for (found, wanted) in x.iter().zip([1.0, 1.0, 1.0]) {
            assert!((found - wanted).abs() < 1e-12, "{x:?}");
        }
        // a zero first pivot is swapped away
        let x = solve3([[0.0, 1.0, 0.0], [1.0, 0.0, 0.0], [0.0, 0.0, 2.0]], [2.0, 3.0, 4.0]).unwrap();
        assert_eq!(x, [3.0, 2.0, 2.0]);
        assert!(solve3([[1.0, 2.0, 0.0], [2.0, 4.0, 0.0], [0.0, 0.0, 1.0]], [1.0, 2.0, 3.0]).is_none());
    }

    #[test]
    fn settling_fit_recovers_a_known_load() {
        let times = WINDOWS.to_vec();
        let values: Vec<f64> = times.iter().map(|t| 0.8e-15 + 0.25e-15 * (1.0 - (-t / 4e-12).exp())).collect();
        let fitted = settling(&times, &values).unwrap();
        assert!((fitted.fast / 0.8e-15 - 1.0).abs() < 0.02, "{fitted:?}");
        assert!((fitted.slow / 0.25e-15 - 1.0).abs() < 0.05, "{fitted:?}");
        assert!((fitted.tau / 4e-12 - 1.0).abs() < 0.05, "{fitted:?}");
        // a load that does not move has no slow part
        let fitted = settling(&times, &[1e-15; 7]).unwrap();
        assert!(fitted.slow.abs() < 1e-20 && (fitted.fast - 1e-15).abs() < 1e-20, "{fitted:?}");
        // one that falls is taken as a constant, never as a negative slow load
        let falling: Vec<f64> = times.iter().map(|t| 1e-15 - 0.1e-15 * (1.0 - (-t / 4e-12).exp())).collect();
        assert!(settling(&times, &falling).unwrap().slow >= 0.0);
    }

    #[test]
    fn settling_fit_refuses_garbled_input() {
        assert!(settling(&WINDOWS[..2], &[1e-15, 1e-15]).is_err());
        assert!(settling(&WINDOWS, &[1e-15; 6]).is_err());
        let mut values = [1e-15; 7];
        values[3] = f64::NAN;
        assert!(settling(&WINDOWS, &values).is_err());
        assert!(settling(&WINDOWS, &[-1e-15; 7]).is_err());
    }

    // 2 fF stepped by 14 mV behind 10 kohm: 28 aC through the capacitor on top of the DC current
    #[test]
    fn drawn_charge_by_hand() {
        let (g, c, step, after) = (1e-4, 2e-15, 0.014, WINDOWS[6]);
        let before = 1e-6;
        let at_end = before + g * step;
        let resistive = before * STEP_START + 0.5 * (before + at_end) * STEP_TIME + at_end * after;
        let charge = resistive - c * step;
        assert!((drawn(charge, before, at_end, after, step).unwrap() - c).abs() < 1e-27);
        assert!(drawn(f64::NAN, before, at_end, after, step).is_err());
    }

    pub(crate) fn row(delay_error: f64, slew_error: f64) -> FixtureRow {
        let transistor = Edge { delay: 11e-12, slew: 40e-12 };
        FixtureRow {
            slot: 3,
            resistance: 6e3,
            direction: Direction::Fall,
            transistor,
            model: Edge { delay: transistor.delay + delay_error, slew: transistor.slew + slew_error },
            ccs: [0.3e-15, 0.6e-15],
            ccs_edge: transistor,
        }
    }

    #[test]
    fn fixture_bound_just_inside_and_just_outside() {
        for error in [0.499e-12, -0.499e-12] {
            assert!(row(error, 0.0).agrees() && row(0.0, error).agrees());
        }
        for error in [0.501e-12, -0.501e-12, f64::NAN] {
            assert!(!row(error, 0.0).agrees() && !row(0.0, error).agrees());
        }
    }

    /// The capacitance runs' values for a stage whose every source draws `pin` when the pin
    /// steps, and whose internal node draws 0.8 fF at once and 0.2 fF more with 4 ps, and the
    /// Miller charges 0.15 fF one way and 0.14 fF the other.
    fn capacitance_runs(biases: &[Bias]) -> Measurements {
        let mut values = Measurements::new();
        for (index, bias) in biases.iter().enumerate() {
            let (pin, internal) = match bias.stepped {
                Stepped::Pin => ([0.33e-15; 7], [-0.15e-15; 7]),
                Stepped::Internal => {
                    let mut load = [0.0; 7];
                    for (k, after) in WINDOWS.iter().enumerate() {
                        load[k] = 0.8e-15 + 0.2e-15 * (1.0 - (-after / 4e-12).exp());
                    }
                    ([-0.14e-15; 7], load)
                }
            };
            for (source, drawn) in [("stage", pin), ("out", internal)] {
                values.insert(format!("c{index}_{source}_before"), 0.0);
                for (k, capacitance) in drawn.iter().enumerate() {
                    // with no DC current the drawn charge is the negative of the source's
                    values.insert(format!("c{index}_{source}_q{k}"), -capacitance * bias.step);
                    values.insert(format!("c{index}_{source}_a{k}"), 0.0);
                }
            }
        }
        values
    }

    fn biases() -> Vec<Bias> {
        let mut biases = Vec::new();
        for stepped in [Stepped::Pin, Stepped::Internal] {
            for pin in PIN_BIAS {
                for internal in INTERNAL_BIAS {
                    biases.push(Bias { stepped, pin: pin * VDD, internal: internal * VDD, step: VDD / 50.0 });
                }
            }
        }
        biases
    }

    #[test]
    fn capacitance_tables_from_the_runs_and_their_faults() {
        let biases = biases();
        let [pin, pin_miller, internal_miller, internal, slow, tau] =
            capacitance_tables(&capacitance_runs(&biases), &biases, VDD, "t").unwrap();
        let at = |table: &Table2| table.value(0.3, 0.2).unwrap();
        assert!((at(&pin) - 0.33e-15).abs() < 1e-24);
        assert!((at(&internal_miller) - 0.15e-15).abs() < 1e-24 && (at(&pin_miller) - 0.14e-15).abs() < 1e-24);
        assert!((at(&internal) / 0.8e-15 - 1.0).abs() < 0.02 && (at(&slow) / 0.2e-15 - 1.0).abs() < 0.05);
        assert!((at(&tau) / 4e-12 - 1.0).abs() < 0.05, "{}", at(&tau));
        // a missing value, a pin that gives charge back, a bias off the grid, a bias left out
        let mut missing = capacitance_runs(&biases);
        missing.remove("c17_out_q3");
        let error = format!("{:#}", capacitance_tables(&missing, &biases, VDD, "t").unwrap_err());
        assert!(error.contains("gave no c17_out_q3"), "{error}");
        let mut giving = capacitance_runs(&biases);
        giving.insert("c5_stage_q6".into(), 0.1e-15 * VDD / 50.0);
        let error = format!("{:#}", capacitance_tables(&giving, &biases, VDD, "t").unwrap_err());
        assert!(error.contains("not positive"), "{error}");
        let mut off = biases.clone();
        off[3].pin += 0.01;
        assert!(capacitance_tables(&capacitance_runs(&off), &off, VDD, "t").is_err());
        let error =
            format!("{:#}", capacitance_tables(&capacitance_runs(&biases[1..]), &biases[1..], VDD, "t").unwrap_err());
        assert!(error.contains("left out") || error.contains("empty"), "{error}");
    }

    /// The two-inverter runs' values: on the first grid those of `capacitance_runs`, on the
    /// second a second output that draws 0.6 fF at once and 0.1 fF more with 3 ps, and Miller
    /// charges of 0.12 fF out of the internal node and 0.13 fF into the second output.
    fn two_inverter_runs(points: &[Point]) -> Measurements {
        let mut values = Measurements::new();
        for (index, point) in points.iter().enumerate() {
            let (prefix, sources) = point.names(index);
            let settled = |fast: f64, slow: f64, tau: f64| {
                let mut load = [0.0; 7];
                for (k, after) in WINDOWS.iter().enumerate() {
                    load[k] = fast + slow * (1.0 - (-after / tau).exp());
                }
                load
            };
            let (input, output) = match (point.grid, point.stepped) {
                (Grid::First, Stepped::Pin) => ([0.33e-15; 7], [-0.15e-15; 7]),
                (Grid::First, Stepped::Internal) => ([-0.14e-15; 7], settled(0.8e-15, 0.2e-15, 4e-12)),
                (Grid::Second, Stepped::Pin) => ([0.9e-15; 7], [-0.13e-15; 7]),
                (Grid::Second, Stepped::Internal) => ([-0.12e-15; 7], settled(0.6e-15, 0.1e-15, 3e-12)),
            };
            let third = match (point.grid, point.stepped) {
                (Grid::First, Stepped::Pin) => ("second", [-0.004e-15; 7]),
                (Grid::Second, Stepped::Internal) => ("stage", [-0.005e-15; 7]),
                (Grid::First, Stepped::Internal) => ("second", [0.0; 7]),
                (Grid::Second, Stepped::Pin) => ("stage", [0.0; 7]),
            };
            for (source, drawn) in sources.iter().chain([&third.0]).zip([input, output, third.1]) {
                values.insert(format!("{prefix}_{source}_before"), 0.0);
                for (k, capacitance) in drawn.iter().enumerate() {
                    values.insert(format!("{prefix}_{source}_q{k}"), -capacitance * point.step);
                    values.insert(format!("{prefix}_{source}_a{k}"), 0.0);
                }
            }
        }
        values
    }

    #[test]
    fn second_tables_from_the_runs_and_their_faults() {
        let ends = [-0.5 * VDD, 1.5 * VDD];
        // the second output rests at 0.9 VDD less half the internal node
        let g = 40e-6 / VDD;
        let behind = plane(&ends, [0.9 * VDD * g, -0.5 * g, -g, 0.0]);
        let points = second_points(VDD, &behind, "t").unwrap();
        assert_eq!(points.len(), 4 * 49);
        let first = points.iter().find(|point| point.grid == Grid::First && point.internal == 0.25 * VDD).unwrap();
        assert!((first.second - 0.775 * VDD).abs() < 1e-9, "{first:?}");
        let values = two_inverter_runs(&points);
        let (first, second) = second_tables(&values, &points, VDD, "t").unwrap();
        let at = |table: &Table2| table.value(0.3, 0.2).unwrap();
        assert!((at(&first[0]) - 0.33e-15).abs() < 1e-24 && (at(&first[1]) - 0.14e-15).abs() < 1e-24);
        assert!((at(&first[3]) / 0.8e-15 - 1.0).abs() < 0.02 && (at(&first[5]) / 4e-12 - 1.0).abs() < 0.05);
        let [internal_miller, second_miller, load, slow, tau, pin_miller, from_pin] = second;
        assert!((at(&pin_miller) - 0.005e-15).abs() < 1e-26 && (at(&from_pin) - 0.004e-15).abs() < 1e-26);
        assert!((at(&internal_miller) - 0.12e-15).abs() < 1e-24 && (at(&second_miller) - 0.13e-15).abs() < 1e-24);
        assert!((at(&load) / 0.6e-15 - 1.0).abs() < 0.02 && (at(&slow) / 0.1e-15 - 1.0).abs() < 0.05);
        assert!((at(&tau) / 3e-12 - 1.0).abs() < 0.05, "{}", at(&tau));
        // a missing value of the second grid, one that is not a number, and points left out
        let last = points.len() - 1;
        let mut missing = values.clone();
        missing.remove(&format!("d{last}_second_q3"));
        let error = format!("{:#}", second_tables(&missing, &points, VDD, "t").unwrap_err());
        assert!(
            error.contains("t, second inverter") && error.contains(&format!("gave no d{last}_second_q3")),
            "{error}"
        );
        let mut missing = values.clone();
        missing.remove(&format!("d{last}_stage_q6"));
        let error = format!("{:#}", second_tables(&missing, &points, VDD, "t").unwrap_err());
        assert!(error.contains("pin Miller") && error.contains(&format!("gave no d{last}_stage_q6")), "{error}");
        let mut garbled = values.clone();
        garbled.insert(format!("d{last}_out_a2"), f64::NAN);
        let error = format!("{:#}", second_tables(&garbled, &points, VDD, "t").unwrap_err());
        assert!(error.contains("t, second inverter") && error.contains("not a number"), "{error}");
        let error = format!("{:#}", second_tables(&values, &points[..last], VDD, "t").unwrap_err());
        assert!(error.contains("t, second inverter") && error.contains("internal Miller table empty"), "{error}");
        // a second inverter that never rests inside its table
        let stuck = plane(&ends, [1e-3, 0.0, 0.0, 0.0]);
        let error = format!("{:#}", second_points(VDD, &stuck, "t").unwrap_err());
        assert!(error.contains("t: no resting second output"), "{error}");
    }

    #[test]
    fn internal_levels_pick_their_capacitance_deck() {
        assert_eq!(internal_group(0.5), 1);
        assert_eq!(internal_group(0.5 - 1e-6), 2);
        assert_eq!(internal_group(0.5 + 1e-6), 0);
        let groups: Vec<usize> = INTERNAL_BIAS.iter().map(|share| internal_group(*share)).collect();
        assert_eq!(groups, [2, 2, 2, 1, 0, 0, 0]);
        // the second inverter's runs hold the pin low from mid-swing up, high below it
        assert_eq!(held_pin(0.5, VDD), 0.0);
        assert_eq!(held_pin(0.5 - 1e-6, VDD), VDD);
        assert_eq!(held_pin(1.25, VDD), 0.0);
    }

    fn cap_deck(name: &str) -> Deck {
        let measure = name.replace('-', "_");
        let expects = vec![format!("{measure}_q0"), format!("{measure}_a0")];
        Deck { name: name.to_string(), text: String::new(), expects, raw: None }
    }

    /// What ngspice would print for `deck`: every value it expects, or for a deck named in
    /// `failing` none, and a NaN for one named in `garbled`.
    fn printed(deck: &Deck, failing: &[&str], garbled: &[&str]) -> Result<Measurements> {
        if failing.contains(&deck.name.as_str()) {
            bail!("deck {} failed: measure {} failed", deck.name, deck.expects[0]);
        }
        let mut stdout = String::new();
        for (index, name) in deck.expects.iter().enumerate() {
            let value = if index == 1 && garbled.contains(&deck.name.as_str()) { "nan" } else { "1e-17" };
            stdout.push_str(&format!("{name}                  =  {value}\n"));
        }
        crate::spice::output::read_values(&stdout)
    }

    fn forms() -> (Vec<Deck>, Vec<Deck>) {
        let names = ["high", "middle", "low"];
        (
            names.iter().map(|name| cap_deck(name)).collect(),
            names.iter().map(|name| cap_deck(&format!("{name}-unshunted"))).collect(),
        )
    }

    #[test]
    fn only_a_failed_capacitance_deck_runs_its_second_form() {
        let (decks, retries) = forms();
        let ran = std::sync::Mutex::new(Vec::new());
        let run = |deck: &Deck| {
            ran.lock().unwrap().push(deck.name.clone());
            printed(deck, &["middle"], &[])
        };
        let progress = crate::progress::Progress::new("drivers", "runs", 3);
        let values = run_cap_decks(&decks, &retries, &run, &progress).unwrap();
        assert_eq!(*ran.lock().unwrap(), ["high", "middle", "middle-unshunted", "low"]);
        assert!(values.contains_key("middle_unshunted_q0") && !values.contains_key("middle_q0"));
        assert_eq!(values.len(), 6);
        assert_eq!(progress.summary(), "drivers: 4 done, 0 running, 1 failed, of 4 runs");
        // every first form passing runs no second form
        ran.lock().unwrap().clear();
        let run = |deck: &Deck| {
            ran.lock().unwrap().push(deck.name.clone());
            printed(deck, &[], &[])
        };
        let progress = crate::progress::Progress::new("drivers", "runs", 3);
        run_cap_decks(&decks, &retries, &run, &progress).unwrap();
        assert_eq!(*ran.lock().unwrap(), ["high", "middle", "low"]);
        assert_eq!(progress.summary(), "drivers: 3 done, 0 running, 0 failed, of 3 runs");
        assert!(run_cap_decks(&decks, &retries[1..], &run, &progress).is_err());
    }

    #[test]
    fn a_second_form_that_fails_stops_the_stage_by_name() {
        let (decks, retries) = forms();
        let progress = crate::progress::Progress::new("drivers", "runs", 3);
        let run = |deck: &Deck| printed(deck, &["high", "high-unshunted"], &[]);
        let error = format!("{:#}", run_cap_decks(&decks, &retries, &run, &progress).unwrap_err());
        assert!(
            error.starts_with("deck high-unshunted failed") && error.contains("first form deck high failed"),
            "{error}"
        );
        assert_eq!(progress.summary(), "drivers: 4 done, 0 running, 2 failed, 2 skipped, of 4 runs");
        // a value left out, or one that is not a number, fails the form that printed it by name
        let progress = crate::progress::Progress::new("drivers", "runs", 3);
        let run = |deck: &Deck| -> Result<Measurements> {
            let mut found = printed(deck, &[], &["low-unshunted"])?;
            if deck.name == "low" {
                found.remove("low_a0");
            }
            Ok(found)
        };
        let error = format!("{:#}", run_cap_decks(&decks, &retries, &run, &progress).unwrap_err());
        assert!(error.contains("low_unshunted_a0 = NaN is not a finite number"), "{error}");
        assert!(error.contains("deck low: no value for low_a0"), "{error}");
        assert_eq!(progress.summary(), "drivers: 4 done, 0 running, 2 failed, of 4 runs");
    }

    #[test]
    fn fixture_rows_need_every_value() {
        let fixture = Fixture { vdd: VDD, ramp: 25e-12, thresholds: thresholds() };
        let error = fixture_rows(&Measurements::new(), &[capacitor(0.5e-15)], &fixture).unwrap_err().to_string();
        assert!(error.contains("gave no src0_0"), "{error}");
    }
}
