// Liberty characterisation of the testbench cells from our own ngspice runs

pub mod cells;
pub mod cli;
pub mod plan;
pub mod write;

use crate::kit::{Corner, Header, Kit, lef, prepare};
use crate::spice::{Deck, Measurements, RawRequest, Runner};
use anyhow::{Context, Result, anyhow, bail};
use cells::{CellSpec, Sequence};
use plan::{Bench, Measure, Plan, Point, value};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// An output must end each step within this share of VDD of the rail it was expected at.
pub const SETTLED_SHARE: f64 = 0.02;

/// Lead-in before the first edge of every timing point.
const LEAD: f64 = 20e-12;

/// Length of each step of the leakage sequence.
const LEAKAGE_STEP: f64 = 1e-9;
const LEAKAGE_RAW: &str = "states.raw";

/// Load axis points added above the kit template, in the header's capacitance unit.
pub const EXTRA_LOADS: [f64; 2] = [92.16, 200.0];

/// Largest transient step; 0.1 ps moved delays by 0.05% at ten times the run time.
pub const MAX_STEP: f64 = 2e-12;

/// Light loads give output edges of a few ps, which a 2 ps step would measure coarsely, so the
/// step is cut to a tenth of a rough edge estimate there.
pub fn max_step(load: f64) -> f64 {
    ((5e-12 + 2e-12 * (load / 1e-15)) / 10.0).clamp(0.25e-12, MAX_STEP)
}

/// Time allowed after an input ramp for an output into `load` farads to settle.
fn settle_time(load: f64) -> f64 {
    100e-12 + 15e-12 * (load / 1e-15)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Axes {
    /// input slews in seconds
    pub slews: Vec<f64>,
    /// output loads in farads
    pub loads: Vec<f64>,
}

impl Axes {
    /// The kit template's slews, and its loads extended up to 200 fF.
    pub fn from_header(header: &Header) -> Axes {
        let mut loads = header.load_axis.clone();
        for extra in EXTRA_LOADS {
            if loads.last().is_none_or(|last| *last < extra) {
                loads.push(extra);
            }
        }
        Axes {
            slews: header.slew_axis.iter().map(|slew| slew * header.time_unit.si).collect(),
            loads: loads.iter().map(|load| load * header.capacitance_si).collect(),
        }
    }
}

/// Delay, transition and internal energy of one arc over slew (rows) by load (columns), SI units.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct ArcTables {
    pub related: String,
    pub output: String,
    pub positive: bool,
    pub delay_rise: Vec<Vec<f64>>,
    pub delay_fall: Vec<Vec<f64>>,
    pub transition_rise: Vec<Vec<f64>>,
    pub transition_fall: Vec<Vec<f64>>,
    pub energy_rise: Vec<Vec<f64>>,
    pub energy_fall: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinEnergy {
    pub when: String,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinResult {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub energies: Vec<PinEnergy>,
}

#[derive(Debug, Clone)]
pub struct CellResult {
    pub spec: &'static CellSpec,
    pub area: f64,
    pub leakage: Vec<(String, f64)>,
    pub pins: Vec<PinResult>,
    pub arcs: Vec<ArcTables>,
    pub runs: usize,
    pub seconds: f64,
}

/// Internal energy of a step: supply energy less leakage and, where the output rose, the load's C V^2.
pub fn internal_energy(vdd: f64, supply_charge: f64, end_current: f64, duration: f64, load_energy: f64) -> f64 {
    -vdd * supply_charge + vdd * end_current * duration - load_energy
}

/// Leakage power from the mean VDD current, which ngspice gives as negative while the source supplies.
pub fn leakage_power(vdd: f64, end_current: f64) -> f64 {
    -vdd * end_current
}

/// Rise and fall capacitance from the charge out of the input's source over each edge.
pub fn pin_capacitance(vdd: f64, charge_rise: f64, charge_fall: f64) -> Result<(f64, f64)> {
    let rise = -charge_rise / vdd;
    let fall = charge_fall / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("input charge has the wrong sign (rise {charge_rise:e} C, fall {charge_fall:e} C)");
    }
    Ok((rise, fall))
}

/// Fails unless `level` lies within SETTLED_SHARE of VDD of the expected rail.
pub fn check_settled(what: &str, vdd: f64, level: f64, high: bool) -> Result<()> {
    let rail = if high { vdd } else { 0.0 };
    if (level - rail).abs() > SETTLED_SHARE * vdd {
        bail!("{what} ends at {level:.4} V, not settled at {rail} V");
    }
    Ok(())
}

/// Elementwise largest of several tables of the same shape.
pub fn slowest(tables: &[Vec<Vec<f64>>]) -> Result<Vec<Vec<f64>>> {
    let first = tables.first().ok_or_else(|| anyhow!("no tables to compare"))?;
    let mut worst = first.clone();
    for table in &tables[1..] {
        if table.len() != worst.len() || table.iter().zip(&worst).any(|(a, b)| a.len() != b.len()) {
            bail!("tables of different shapes");
        }
        for (row, other) in worst.iter_mut().zip(table) {
            for (cell, value) in row.iter_mut().zip(other) {
                *cell = cell.max(*value);
            }
        }
    }
    Ok(worst)
}

/// An arc's tables over its side states: each delay and transition entry is the slowest side's,
/// and the energy is the first side's, which is the functional state.
pub fn slowest_side(sides: &[ArcTables]) -> Result<ArcTables> {
    let first = sides.first().ok_or_else(|| anyhow!("an arc with no side state"))?;
    let gather =
        |pick: fn(&ArcTables) -> &Vec<Vec<f64>>| sides.iter().map(|side| pick(side).clone()).collect::<Vec<_>>();
    Ok(ArcTables {
        delay_rise: slowest(&gather(|tables| &tables.delay_rise))?,
        delay_fall: slowest(&gather(|tables| &tables.delay_fall))?,
        transition_rise: slowest(&gather(|tables| &tables.transition_rise))?,
        transition_fall: slowest(&gather(|tables| &tables.transition_fall))?,
        ..first.clone()
    })
}

/// Runs every deck; any failure fails the whole call, listing each failed deck by name.
fn run_every(runner: &Runner, decks: &[Deck], what: &str) -> Result<Vec<Measurements>> {
    let results = runner.run_all(decks, &format!("charlib {what}"))?;
    let failed: Vec<String> =
        results.iter().filter_map(|result| result.as_ref().err().map(|error| format!("{error:#}"))).collect();
    if !failed.is_empty() {
        bail!("{} of {} {what} failed:\n  {}", failed.len(), decks.len(), failed.join("\n  "));
    }
    results.into_iter().collect()
}

/// Everything needed to write decks for one corner.
pub struct Setup {
    pub kit: Kit,
    pub corner: Corner,
    pub header: Header,
    pub axes: Axes,
    pub build: PathBuf,
    pub benches: BTreeMap<String, Bench>,
}

impl Setup {
    pub fn new(kit: Kit, corner: Corner, cells: &[String], build: &Path) -> Result<Setup> {
        let header = kit.header(corner)?;
        let axes = Axes::from_header(&header);
        let prepared = prepare::prepare_cells(&kit, cells, build)?;
        let model = kit.model_card(corner)?;
        let osdi = kit.osdi()?;
        let mut benches = BTreeMap::new();
        for cell in cells {
            let spec = cells::find(cell)?;
            let (netlist, prepared) = &prepared[cell];
            let listed: Vec<&str> = spec.inputs.iter().chain(spec.outputs).map(|pin| pin.name).collect();
            for port in &prepared.ports {
                if port != "VDD" && port != "VSS" && !listed.contains(&port.as_str()) {
                    bail!("{cell}: port {port} of the netlist is not in the plan");
                }
            }
            benches.insert(
                cell.clone(),
                Bench {
                    cell: cell.clone(),
                    ports: prepared.ports.clone(),
                    inputs: spec.inputs.iter().map(|pin| pin.name.to_string()).collect(),
                    outputs: spec.outputs.iter().map(|pin| pin.name.to_string()).collect(),
                    netlist: std::fs::canonicalize(netlist)?,
                    model: model.clone(),
                    osdi: osdi.clone(),
                    vdd: header.nom_voltage * header.voltage_unit.si,
                    temperature: header.nom_temperature,
                    header: header.clone(),
                },
            );
        }
        Ok(Setup { kit, corner, header, axes, build: build.to_path_buf(), benches })
    }

    pub fn bench(&self, cell: &str) -> Result<&Bench> {
        self.benches.get(cell).ok_or_else(|| anyhow!("cell {cell} was not prepared"))
    }
}

/// A measure of every output level that the sequence expects at the end of a step.
fn level_checks(sequence: &Sequence) -> Vec<Measure> {
    let mut measures = Vec::new();
    for (k, expected) in sequence.expect.iter().enumerate() {
        for pin in expected.keys() {
            measures.push(Measure::EndLevel {
                name: format!("v{k}_{}", pin.to_ascii_lowercase()),
                pin: pin.clone(),
                step: k,
            });
        }
    }
    measures
}

/// The deck of one arc, one side state and one slew row.
pub fn arc_plan(bench: &Bench, arc: &cells::Arc, side: &cells::Side, slew: f64, loads: &[f64]) -> Result<Plan> {
    let sequence = Sequence::parse(side.sequence)?;
    let related = arc.related.to_string();
    let level = |step: usize| sequence.levels.get(step).and_then(|levels| levels.get(&related)).copied();
    if level(side.rise_step) != Some(true) || level(side.rise_step - 1) != Some(false) {
        bail!("{}: {} does not rise at step {}", side.sequence, arc.related, side.rise_step);
    }
    if level(side.fall_step) != Some(false) || level(side.fall_step - 1) != Some(true) {
        bail!("{}: {} does not fall at step {}", side.sequence, arc.related, side.fall_step);
    }
    let ramp = bench.header.ramp_rise(slew).max(bench.header.ramp_fall(slew));
    let points = loads
        .iter()
        .map(|&load| Point { slew, load, lead: LEAD, step: ramp + settle_time(load), max_step: max_step(load) })
        .collect();
    let output = arc.output.to_string();
    let mut measures = vec![
        Measure::Delay {
            name: "delay_r".into(),
            from: related.clone(),
            from_rise: true,
            to: output.clone(),
            to_rise: arc.positive,
        },
        Measure::Delay {
            name: "delay_f".into(),
            from: related.clone(),
            from_rise: false,
            to: output.clone(),
            to_rise: !arc.positive,
        },
        Measure::Transition { name: "tran_r".into(), pin: output.clone(), rise: arc.positive },
        Measure::Transition { name: "tran_f".into(), pin: output.clone(), rise: !arc.positive },
        Measure::SupplyCharge { name: "q_r".into(), step: side.rise_step },
        Measure::SupplyCharge { name: "q_f".into(), step: side.fall_step },
        Measure::EndCurrent { name: "i_r".into(), step: side.rise_step },
        Measure::EndCurrent { name: "i_f".into(), step: side.fall_step },
    ];
    measures.extend(level_checks(&sequence));
    Ok(Plan::new(format!("{} to {} ({})", arc.related, arc.output, side.sequence), sequence.levels, points, measures))
}

/// One row (one slew) of an arc: delays, transitions and energies over the loads.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcRow {
    pub delay_rise: Vec<f64>,
    pub delay_fall: Vec<f64>,
    pub transition_rise: Vec<f64>,
    pub transition_fall: Vec<f64>,
    pub energy_rise: Vec<f64>,
    pub energy_fall: Vec<f64>,
}

pub fn arc_row(
    bench: &Bench,
    arc: &cells::Arc,
    side: &cells::Side,
    plan: &Plan,
    values: &Measurements,
) -> Result<ArcRow> {
    let vdd = bench.vdd;
    let derate = bench.header.slew_derate;
    let sequence = Sequence::parse(side.sequence)?;
    let mut row = ArcRow {
        delay_rise: vec![],
        delay_fall: vec![],
        transition_rise: vec![],
        transition_fall: vec![],
        energy_rise: vec![],
        energy_fall: vec![],
    };
    for (index, point) in plan.points.iter().enumerate() {
        check_expected_levels(
            bench,
            &sequence,
            values,
            index,
            &format!("{} at slew {:e} s, load {:e} F", arc.output, point.slew, point.load),
        )?;
        let get = |name: &str| value(values, index, name);
        // the output rises on the related pin's rising edge when the arc is positive
        let load_energy = point.load * vdd * vdd;
        let energy_r =
            internal_energy(vdd, get("q_r")?, get("i_r")?, point.step, if arc.positive { load_energy } else { 0.0 });
        let energy_f =
            internal_energy(vdd, get("q_f")?, get("i_f")?, point.step, if arc.positive { 0.0 } else { load_energy });
        let (delay_rise, delay_fall, tran_rise, tran_fall, energy_rise, energy_fall) = if arc.positive {
            (get("delay_r")?, get("delay_f")?, get("tran_r")?, get("tran_f")?, energy_r, energy_f)
        } else {
            (get("delay_f")?, get("delay_r")?, get("tran_f")?, get("tran_r")?, energy_f, energy_r)
        };
        row.delay_rise.push(delay_rise);
        row.delay_fall.push(delay_fall);
        // the table slew times the derate is the time between the slew thresholds
        row.transition_rise.push(tran_rise / derate);
        row.transition_fall.push(tran_fall / derate);
        row.energy_rise.push(energy_rise);
        row.energy_fall.push(energy_fall);
    }
    Ok(row)
}

/// Transient that walks the leakage sequence and writes node voltages in the middle of each step.
pub fn leakage_plan(bench: &Bench, spec: &CellSpec) -> Result<Plan> {
    let sequence = Sequence::parse(spec.leakage_sequence)?;
    let measures = level_checks(&sequence);
    let slew = bench.header.slew_axis[0] * bench.header.time_unit.si;
    Ok(Plan {
        title: "leakage states".into(),
        steps: sequence.levels,
        points: vec![Point { slew, load: 1e-15, lead: LEAKAGE_STEP, step: LEAKAGE_STEP, max_step: MAX_STEP }],
        measures,
        print_step: LEAKAGE_STEP / 2.0,
        tail: vec!["set filetype=ascii".into(), "linearize".into(), format!("write {LEAKAGE_RAW}")],
    })
}

/// The transient deck of the leakage sequence, asking for node voltages halfway through each state.
pub fn leakage_sequence_deck(bench: &Bench, spec: &CellSpec, name: &str) -> Result<Deck> {
    let plan = leakage_plan(bench, spec)?;
    let point = plan.points[0];
    let mut deck = bench.deck(&plan, name)?;
    deck.raw = Some(RawRequest {
        file: LEAKAGE_RAW.into(),
        times: spec
            .leakage_states
            .iter()
            .map(|state| (format!("s{}", state.step), point.end(state.step) - LEAKAGE_STEP / 2.0))
            .collect(),
        series: Vec::new(),
    });
    Ok(deck)
}

/// One DC deck a state, started from the node voltages that the sequence left.
pub fn leakage_state_decks(
    bench: &Bench,
    spec: &CellSpec,
    sequence_values: &Measurements,
    prefix: &str,
) -> Result<Vec<Deck>> {
    let sequence = Sequence::parse(spec.leakage_sequence)?;
    check_expected_levels(bench, &sequence, sequence_values, 0, "leakage sequence")?;
    let inputs: Vec<String> = bench.inputs.iter().map(|pin| format!("v({})", pin.to_ascii_lowercase())).collect();
    spec.leakage_states
        .iter()
        .map(|state| {
            let label = format!("s{}:", state.step);
            let guesses: Vec<(String, f64)> = sequence_values
                .iter()
                .filter_map(|(key, voltage)| key.strip_prefix(&label).map(|node| (node.to_string(), *voltage)))
                .filter(|(node, _)| {
                    node.starts_with("v(") && !inputs.contains(node) && node != "v(vdd)" && node != "v(vss)"
                })
                .collect();
            let levels =
                sequence.levels.get(state.step).ok_or_else(|| anyhow!("{}: no step {}", spec.name, state.step))?;
            bench.leakage_deck(&format!("{prefix}-s{}", state.step), levels, &guesses)
        })
        .collect()
}

/// Leakage power of each state from its DC deck; the outputs must hold the levels the sequence gave them.
pub fn leakage_result(bench: &Bench, spec: &CellSpec, state_values: &[Measurements]) -> Result<Vec<(String, f64)>> {
    let sequence = Sequence::parse(spec.leakage_sequence)?;
    if state_values.len() != spec.leakage_states.len() {
        bail!("{}: {} leakage states, {} results", spec.name, spec.leakage_states.len(), state_values.len());
    }
    spec.leakage_states
        .iter()
        .zip(state_values)
        .map(|(state, values)| {
            for (pin, high) in &sequence.expect[state.step] {
                let level = values
                    .get(&format!("v_{}", pin.to_ascii_lowercase()))
                    .copied()
                    .ok_or_else(|| anyhow!("{}: no level of {pin} in state {}", spec.name, state.when))?;
                check_settled(&format!("{} in state {}: {pin}", spec.name, state.when), bench.vdd, level, *high)?;
            }
            let current = values
                .get("ivdd")
                .copied()
                .ok_or_else(|| anyhow!("{}: no VDD current in state {}", spec.name, state.when))?;
            let power = leakage_power(bench.vdd, current);
            if !(power > 0.0) {
                bail!("{}: leakage in state {} is {power:e} W", spec.name, state.when);
            }
            Ok((state.when.to_string(), power))
        })
        .collect()
}

fn check_expected_levels(
    bench: &Bench,
    sequence: &Sequence,
    values: &Measurements,
    index: usize,
    what: &str,
) -> Result<()> {
    for (k, expected) in sequence.expect.iter().enumerate() {
        for (pin, high) in expected {
            let level = value(values, index, &format!("v{k}_{}", pin.to_ascii_lowercase()))?;
            check_settled(&format!("{what}: {pin} in step {k}"), bench.vdd, level, *high)?;
        }
    }
    Ok(())
}

pub fn pin_plan(bench: &Bench, case: &cells::PinCase, slews: &[f64], load: f64) -> Result<Plan> {
    let sequence = Sequence::parse(case.sequence)?;
    let mut measures = level_checks(&sequence);
    for (tag, step) in [("rise", case.rise_step), ("fall", case.fall_step)] {
        measures.push(Measure::PinCharge { name: format!("qin_{tag}"), pin: case.pin.into(), step });
        measures.push(Measure::SupplyCharge { name: format!("q_{tag}"), step });
        measures.push(Measure::EndCurrent { name: format!("i_{tag}"), step });
    }
    let points = slews
        .iter()
        .map(|&slew| {
            let ramp = bench.header.ramp_rise(slew).max(bench.header.ramp_fall(slew));
            Point { slew, load, lead: 200e-12, step: ramp + settle_time(load) + 200e-12, max_step: MAX_STEP }
        })
        .collect();
    Ok(Plan::new(format!("pin {} ({})", case.pin, case.sequence), sequence.levels, points, measures))
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinCaseResult {
    pub rise: f64,
    pub fall: f64,
    pub energy: Option<PinEnergy>,
}

/// A pin's capacitances are the largest of its cases; every case with an energy adds a group.
pub fn combine_pin(name: &str, cases: &[PinCaseResult]) -> Result<PinResult> {
    if cases.is_empty() {
        bail!("no pin case measures the capacitance of {name}");
    }
    Ok(PinResult {
        name: name.into(),
        rise_capacitance: cases.iter().map(|case| case.rise).fold(f64::MIN, f64::max),
        fall_capacitance: cases.iter().map(|case| case.fall).fold(f64::MIN, f64::max),
        energies: cases.iter().filter_map(|case| case.energy.clone()).collect(),
    })
}

/// Capacitance (mean over the slews) and, where the case asks for it, energy per slew.
pub fn pin_case_result(
    bench: &Bench,
    case: &cells::PinCase,
    plan: &Plan,
    values: &Measurements,
) -> Result<PinCaseResult> {
    let sequence = Sequence::parse(case.sequence)?;
    let (mut rise_sum, mut fall_sum) = (0.0, 0.0);
    let (mut rise_energy, mut fall_energy) = (Vec::new(), Vec::new());
    for (index, point) in plan.points.iter().enumerate() {
        check_expected_levels(bench, &sequence, values, index, &format!("pin {} case", case.pin))?;
        let get = |name: &str| value(values, index, name);
        let (rise, fall) = pin_capacitance(bench.vdd, get("qin_rise")?, get("qin_fall")?)
            .with_context(|| format!("pin {} at slew {:e} s", case.pin, point.slew))?;
        rise_sum += rise;
        fall_sum += fall;
        rise_energy.push(internal_energy(bench.vdd, get("q_rise")?, get("i_rise")?, point.step, 0.0));
        fall_energy.push(internal_energy(bench.vdd, get("q_fall")?, get("i_fall")?, point.step, 0.0));
    }
    let count = plan.points.len() as f64;
    let energy = case.energy_when.map(|when| PinEnergy { when: when.into(), rise: rise_energy, fall: fall_energy });
    Ok(PinCaseResult { rise: rise_sum / count, fall: fall_sum / count, energy })
}

enum Job {
    Arc { cell: String, arc: usize, side: usize, row: usize, plan: Plan },
    Leakage { cell: String },
    Pin { cell: String, case: usize, plan: Plan },
}

/// Characterises the cells at one corner; any failed run fails the whole call, by name.
pub fn characterise(setup: &Setup, runner: &Runner, cells: &[String]) -> Result<Vec<CellResult>> {
    let mut jobs = Vec::new();
    let mut decks: Vec<Deck> = Vec::new();
    let corner = setup.corner.name();
    for cell in cells {
        let spec = cells::find(cell)?;
        let bench = setup.bench(cell)?;
        for (arc_index, arc) in spec.arcs.iter().enumerate() {
            for (side_index, side) in arc.sides.iter().enumerate() {
                for (row, &slew) in setup.axes.slews.iter().enumerate() {
                    let plan = arc_plan(bench, arc, side, slew, &setup.axes.loads)?;
                    let name = format!("{cell}-{corner}-{}{}-s{side_index}-r{row}", arc.related, arc.output);
                    decks.push(bench.deck(&plan, &name)?);
                    jobs.push(Job::Arc { cell: cell.clone(), arc: arc_index, side: side_index, row, plan });
                }
            }
        }
        decks.push(leakage_sequence_deck(bench, spec, &format!("{cell}-{corner}-leakage"))?);
        jobs.push(Job::Leakage { cell: cell.clone() });
        for (case_index, case) in spec.pin_cases.iter().enumerate() {
            let plan = pin_plan(bench, case, &setup.axes.slews, setup.axes.loads[0])?;
            decks.push(bench.deck(&plan, &format!("{cell}-{corner}-pin{case_index}-{}", case.pin))?);
            jobs.push(Job::Pin { cell: cell.clone(), case: case_index, plan });
        }
    }

    let started = Instant::now();
    let before = runner.tally();
    let values = run_every(runner, &decks, "decks")?;

    // leakage states: DC decks started from the sequence's node voltages
    let mut state_decks = Vec::new();
    let mut state_owner = Vec::new();
    for ((job, deck), measured) in jobs.iter().zip(&decks).zip(&values) {
        if let Job::Leakage { cell } = job {
            let spec = cells::find(cell)?;
            let more = leakage_state_decks(setup.bench(cell)?, spec, measured, &deck.name)
                .with_context(|| format!("deck {}", deck.name))?;
            state_owner.extend(std::iter::repeat_n(cell.clone(), more.len()));
            state_decks.extend(more);
        }
    }
    let state_results = run_every(runner, &state_decks, "leakage decks")?;
    let mut state_values: BTreeMap<String, Vec<Measurements>> = BTreeMap::new();
    for (cell, result) in state_owner.into_iter().zip(state_results) {
        state_values.entry(cell).or_default().push(result);
    }

    // rows of every arc and side state, the leakage and the pin cases, by cell
    let mut rows: BTreeMap<(String, usize, usize), Vec<Option<ArcRow>>> = BTreeMap::new();
    let mut leakage: BTreeMap<String, Vec<(String, f64)>> = BTreeMap::new();
    let mut pin_results: BTreeMap<(String, &str), Vec<PinCaseResult>> = BTreeMap::new();
    let mut run_count: BTreeMap<String, usize> = BTreeMap::new();
    for ((job, deck), measured) in jobs.iter().zip(&decks).zip(&values) {
        let context = || format!("deck {}", deck.name);
        match job {
            Job::Arc { cell, arc, side, row, plan } => {
                let spec = cells::find(cell)?;
                let bench = setup.bench(cell)?;
                let arc_spec = &spec.arcs[*arc];
                let result = arc_row(bench, arc_spec, &arc_spec.sides[*side], plan, measured).with_context(context)?;
                let slot =
                    rows.entry((cell.clone(), *arc, *side)).or_insert_with(|| vec![None; setup.axes.slews.len()]);
                slot[*row] = Some(result);
                *run_count.entry(cell.clone()).or_default() += plan.points.len();
            }
            Job::Leakage { cell } => {
                let spec = cells::find(cell)?;
                let states = state_values.get(cell).map(Vec::as_slice).unwrap_or(&[]);
                leakage.insert(cell.clone(), leakage_result(setup.bench(cell)?, spec, states).with_context(context)?);
                *run_count.entry(cell.clone()).or_default() += 1 + states.len();
            }
            Job::Pin { cell, case, plan } => {
                let spec = cells::find(cell)?;
                let pin_case = &spec.pin_cases[*case];
                let result = pin_case_result(setup.bench(cell)?, pin_case, plan, measured).with_context(context)?;
                pin_results.entry((cell.clone(), pin_case.pin)).or_default().push(result);
                *run_count.entry(cell.clone()).or_default() += plan.points.len();
            }
        }
    }

    let elapsed = started.elapsed().as_secs_f64();
    let mut out = Vec::new();
    for cell in cells {
        let spec = cells::find(cell)?;
        let lef_path = setup.kit.lef_file(cell)?;
        let lef_text = std::fs::read_to_string(&lef_path).with_context(|| format!("reading {}", lef_path.display()))?;
        let (width, height) = lef::macro_size(&lef_text, cell)?;

        let mut arcs = Vec::new();
        for (arc_index, arc) in spec.arcs.iter().enumerate() {
            let mut sides: Vec<ArcTables> = Vec::new();
            for side_index in 0..arc.sides.len() {
                let slot = &rows[&(cell.clone(), arc_index, side_index)];
                let rows: Vec<&ArcRow> = slot.iter().map(|row| row.as_ref().unwrap()).collect();
                let column =
                    |pick: fn(&ArcRow) -> &Vec<f64>| rows.iter().map(|row| pick(row).clone()).collect::<Vec<_>>();
                sides.push(ArcTables {
                    related: arc.related.into(),
                    output: arc.output.into(),
                    positive: arc.positive,
                    delay_rise: column(|row| &row.delay_rise),
                    delay_fall: column(|row| &row.delay_fall),
                    transition_rise: column(|row| &row.transition_rise),
                    transition_fall: column(|row| &row.transition_fall),
                    energy_rise: column(|row| &row.energy_rise),
                    energy_fall: column(|row| &row.energy_fall),
                });
            }
            arcs.push(slowest_side(&sides)?);
        }

        let mut pins = Vec::new();
        for pin in spec.inputs {
            let cases = pin_results.get(&(cell.clone(), pin.name)).map(Vec::as_slice).unwrap_or(&[]);
            pins.push(combine_pin(pin.name, cases).with_context(|| cell.clone())?);
        }

        out.push(CellResult {
            spec,
            area: width * height,
            leakage: leakage.remove(cell).unwrap_or_default(),
            pins,
            arcs,
            runs: run_count.get(cell).copied().unwrap_or(0),
            seconds: 0.0,
        });
    }
    let tally = runner.tally();
    let total_runs: usize = out.iter().map(|cell| cell.runs).sum();
    for cell in &mut out {
        cell.seconds = runner.seconds_of(&format!("{}-", cell.spec.name));
    }
    eprintln!(
        "charlib {corner}: {} decks ({} run, {} from the cache), {total_runs} analyses, {elapsed:.1} s",
        decks.len() + state_decks.len(),
        tally.executed - before.executed,
        tally.cached - before.cached
    );
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_takes_the_larger_in_either_order() {
        let a = vec![vec![1.0, 5.0], vec![3.0, 2.0]];
        let b = vec![vec![2.0, 4.0], vec![3.5, 1.0]];
        let expected = vec![vec![2.0, 5.0], vec![3.5, 2.0]];
        assert_eq!(slowest(&[a.clone(), b.clone()]).unwrap(), expected);
        assert_eq!(slowest(&[b, a.clone()]).unwrap(), expected);
        assert!(slowest(&[a, vec![vec![1.0]]]).is_err());
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn side_tables_take_the_slowest_in_either_order_and_the_first_energy() {
        let side = |delay: f64, transition: f64, energy: f64| ArcTables {
            related: "CLK".into(),
            output: "GCLK".into(),
            positive: true,
            delay_rise: vec![vec![delay, 1.0]],
            delay_fall: vec![vec![1.0, delay]],
            transition_rise: vec![vec![transition]],
            transition_fall: vec![vec![transition]],
            energy_rise: vec![vec![energy]],
            energy_fall: vec![vec![energy]],
        };
        let open = side(14.4e-12, 6.0e-12, 1.0e-15);
        let closed = side(14.6e-12, 5.9e-12, 2.0e-15);
        let worst = slowest_side(&[open.clone(), closed.clone()]).unwrap();
        assert_eq!(worst.delay_rise, vec![vec![14.6e-12, 1.0]]);
        assert_eq!(worst.delay_fall, vec![vec![1.0, 14.6e-12]]);
        assert_eq!(worst.transition_rise, vec![vec![6.0e-12]]);
        assert_eq!(worst.energy_rise, vec![vec![1.0e-15]]);
        let swapped = slowest_side(&[closed, open]).unwrap();
        assert_eq!(swapped.delay_rise, worst.delay_rise);
        assert_eq!(swapped.transition_fall, worst.transition_fall);
        assert_eq!(swapped.energy_fall, vec![vec![2.0e-15]]);
        assert!(slowest_side(&[]).is_err());
    }

    #[test]
    fn pin_takes_the_largest_case_in_either_order() {
        let gated = PinCaseResult { rise: 1.6e-15, fall: 2.1e-15, energy: None };
        let open = PinCaseResult { rise: 2.0e-15, fall: 1.9e-15, energy: None };
        for cases in [[gated.clone(), open.clone()], [open, gated]] {
            let pin = combine_pin("CLK", &cases).unwrap();
            assert_eq!(pin.rise_capacitance, 2.0e-15);
            assert_eq!(pin.fall_capacitance, 2.1e-15);
        }
        assert!(combine_pin("CLK", &[]).is_err());
    }

    fn state(current: f64, output: f64) -> Measurements {
        [("ivdd".to_string(), current), ("v_y".to_string(), output)].into_iter().collect()
    }

    #[test]
    fn leakage_needs_supply_current_and_the_expected_state() {
        let bench = plan::test_bench();
        let spec = &cells::BUFX4;
        let good = leakage_result(&bench, spec, &[state(-2e-10, 0.0), state(-1e-10, 0.7)]).unwrap();
        assert_eq!(good[0].0, "!A");
        assert!((good[0].1 - 1.4e-10).abs() < 1e-22);
        // a source that absorbs current, an output that lost its state, a state missing
        assert!(leakage_result(&bench, spec, &[state(2e-10, 0.0), state(-1e-10, 0.7)]).is_err());
        assert!(leakage_result(&bench, spec, &[state(-2e-10, 0.7), state(-1e-10, 0.7)]).is_err());
        assert!(leakage_result(&bench, spec, &[state(-2e-10, 0.0)]).is_err());
    }

    #[test]
    fn settled_limit() {
        let vdd = 0.7;
        assert!(check_settled("y", vdd, vdd * (1.0 - 0.99 * SETTLED_SHARE), true).is_ok());
        assert!(check_settled("y", vdd, vdd * (1.0 - 1.01 * SETTLED_SHARE), true).is_err());
        assert!(check_settled("y", vdd, vdd * 1.01 * SETTLED_SHARE, false).is_err());
        assert!(check_settled("y", vdd, -vdd * 0.99 * SETTLED_SHARE, false).is_ok());
    }

    #[test]
    fn energy_by_hand() {
        // 1 fC from a 0.7 V supply is 0.7 fJ; 1 nA of leakage over 1 ns is 0.7e-18 J more
        let vdd = 0.7;
        let energy = internal_energy(vdd, -1e-15, -1e-9, 1e-9, 0.0);
        assert!((energy - (0.7e-15 - 0.7e-18)).abs() < 1e-24);
        // an output rising into 1 fF takes C V^2 = 0.49 fJ of it
        let energy = internal_energy(vdd, -1e-15, 0.0, 1e-9, 1e-15 * vdd * vdd);
        assert!((energy - 0.21e-15).abs() < 1e-24);
        assert_eq!(leakage_power(vdd, -1e-9), 0.7e-9);
    }

    #[test]
    fn capacitance_by_hand_and_sign() {
        let (rise, fall) = pin_capacitance(0.7, -0.35e-15, 0.42e-15).unwrap();
        assert!((rise - 0.5e-15).abs() < 1e-24);
        assert!((fall - 0.6e-15).abs() < 1e-24);
        assert!(pin_capacitance(0.7, 0.35e-15, 0.42e-15).is_err());
        assert!(pin_capacitance(0.7, -0.35e-15, -0.42e-15).is_err());
    }

    #[test]
    fn axes_reach_200_ff() {
        let text =
            std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/seq_rvt_tt_header.lib"))
                .unwrap();
        let header = Header::read(&text).unwrap();
        let axes = Axes::from_header(&header);
        assert_eq!(axes.slews.len(), 7);
        assert!((axes.loads.last().unwrap() - 200e-15).abs() < 1e-20);
        assert!(axes.loads.windows(2).all(|pair| pair[0] < pair[1]));
    }
}
