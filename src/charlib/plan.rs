// Vector plans of one cell, written as decks from decks/cell.sp

use crate::kit::Header;
use crate::spice::{Deck, Measurements, render, template};
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::PathBuf;

/// What a plan needs to know about the cell and the corner.
#[derive(Debug, Clone)]
pub struct Bench {
    pub cell: String,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub netlist: PathBuf,
    pub model: PathBuf,
    pub osdi: PathBuf,
    pub header: Header,
    pub vdd: f64,
    pub temperature: f64,
}

/// One transient: input slew, output load and step lengths, all in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub lead: f64,
    pub step: f64,
    pub max_step: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Measure {
    /// input edge at its threshold to the last output crossing of its threshold
    Delay { name: String, from: String, from_rise: bool, to: String, to_rise: bool },
    /// last crossings of the slew thresholds, before the derate
    Transition { name: String, pin: String, rise: bool },
    /// charge out of the VDD source over a step
    SupplyCharge { name: String, step: usize },
    /// charge out of an input's source over a step
    PinCharge { name: String, pin: String, step: usize },
    /// mean VDD current over the last tenth of a step
    EndCurrent { name: String, step: usize },
    /// a node's voltage 1 ps before a step ends
    EndLevel { name: String, pin: String, step: usize },
}

impl Measure {
    pub fn name(&self) -> &str {
        match self {
            Measure::Delay { name, .. }
            | Measure::Transition { name, .. }
            | Measure::SupplyCharge { name, .. }
            | Measure::PinCharge { name, .. }
            | Measure::EndCurrent { name, .. }
            | Measure::EndLevel { name, .. } => name,
        }
    }
}

#[derive(Debug, Clone)]
pub struct Plan {
    pub title: String,
    /// level of every input at each step; step 0 is the starting state
    pub steps: Vec<BTreeMap<String, bool>>,
    pub points: Vec<Point>,
    pub measures: Vec<Measure>,
    /// output step of each transient (the solver's own step stays at or below 2 ps)
    pub print_step: f64,
    /// control lines after the measures of each point
    pub tail: Vec<String>,
}

impl Plan {
    /// A plan whose transients print every picosecond and need no extra control lines.
    pub fn new(title: String, steps: Vec<BTreeMap<String, bool>>, points: Vec<Point>, measures: Vec<Measure>) -> Plan {
        Plan { title, steps, points, measures, print_step: 1e-12, tail: Vec::new() }
    }
}

impl Point {
    /// Start of step k in seconds.
    pub fn start(&self, k: usize) -> f64 {
        if k == 0 { 0.0 } else { self.lead + (k - 1) as f64 * self.step }
    }

    pub fn end(&self, k: usize) -> f64 {
        self.start(k + 1)
    }
}

fn level(on: bool) -> &'static str {
    if on { "{vdd}" } else { "0" }
}

fn edge_time(k: usize) -> String {
    if k == 1 { "lead".into() } else { format!("lead+{}*step", k - 1) }
}

fn source(pin: &str, levels: &[bool]) -> String {
    let mut pwl = format!("0 {}", level(levels[0]));
    for k in 1..levels.len() {
        if levels[k] != levels[k - 1] {
            let ramp = if levels[k] { "rampr" } else { "rampf" };
            let at = edge_time(k);
            pwl.push_str(&format!(" {{{at}}} {} {{{at}+{ramp}}} {}", level(levels[k - 1]), level(levels[k])));
        }
    }
    format!("v{} {pin} 0 pwl({pwl})", pin.to_ascii_lowercase())
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

impl Bench {
    fn threshold_in(&self, rise: bool) -> f64 {
        self.vdd * if rise { self.header.input_threshold_rise } else { self.header.input_threshold_fall }
    }

    fn threshold_out(&self, rise: bool) -> f64 {
        self.vdd * if rise { self.header.output_threshold_rise } else { self.header.output_threshold_fall }
    }

    fn measure_line(&self, index: usize, point: &Point, measure: &Measure) -> String {
        let name = format!("p{index}_{}", measure.name());
        let edge = |rise: bool| if rise { "rise" } else { "fall" };
        match measure {
            Measure::Delay { from, from_rise, to, to_rise, .. } => format!(
                "meas tran {name} trig v({}) val={:.6} {}=1 targ v({}) val={:.6} {}=last",
                node(from),
                self.threshold_in(*from_rise),
                edge(*from_rise),
                node(to),
                self.threshold_out(*to_rise),
                edge(*to_rise)
            ),
            Measure::Transition { pin, rise, .. } => {
                let header = &self.header;
                let (first, second) = if *rise {
                    (header.slew_lower_rise, header.slew_upper_rise)
                } else {
                    (header.slew_upper_fall, header.slew_lower_fall)
                };
                format!(
                    "meas tran {name} trig v({0}) val={1:.6} {2}=last targ v({0}) val={3:.6} {2}=last",
                    node(pin),
                    first * self.vdd,
                    edge(*rise),
                    second * self.vdd
                )
            }
            Measure::SupplyCharge { step, .. } => {
                format!("meas tran {name} integ i(vdd) from={:e} to={:e}", point.start(*step), point.end(*step))
            }
            Measure::PinCharge { pin, step, .. } => format!(
                "meas tran {name} integ i(v{}) from={:e} to={:e}",
                node(pin),
                point.start(*step),
                point.end(*step)
            ),
            Measure::EndCurrent { step, .. } => {
                let end = point.end(*step);
                let length = end - point.start(*step);
                format!("meas tran {name} avg i(vdd) from={:e} to={:e}", end - 0.1 * length, end)
            }
            Measure::EndLevel { pin, step, .. } => {
                format!("meas tran {name} find v({}) at={:e}", node(pin), point.end(*step) - 1e-12)
            }
        }
    }

    /// The deck of a plan; every measure of every point is expected back.
    pub fn deck(&self, plan: &Plan, name: &str) -> Result<Deck> {
        if plan.steps.len() < 2 {
            bail!("{name}: a plan needs a starting state and at least one step");
        }
        for (k, step) in plan.steps.iter().enumerate() {
            for input in &self.inputs {
                if !step.contains_key(input) {
                    bail!("{name}: step {k} leaves input {input} unset");
                }
            }
            if let Some(extra) = step.keys().find(|pin| !self.inputs.contains(pin)) {
                bail!("{name}: step {k} sets {extra}, which is not an input of {}", self.cell);
            }
        }
        let last_step = plan.steps.len() - 1;
        for measure in &plan.measures {
            if let Measure::SupplyCharge { step, .. }
            | Measure::PinCharge { step, .. }
            | Measure::EndCurrent { step, .. }
            | Measure::EndLevel { step, .. } = measure
            {
                if *step > last_step {
                    bail!("{name}: measure {} looks at step {step} of {last_step}", measure.name());
                }
            }
        }

        let sources: Vec<String> = self
            .inputs
            .iter()
            .map(|pin| {
                let levels: Vec<bool> = plan.steps.iter().map(|step| step[pin]).collect();
                source(pin, &levels)
            })
            .collect();
        let loads: Vec<String> =
            self.outputs.iter().map(|pin| format!("cload_{0} {0} 0 {{load}}", node(pin))).collect();

        let mut points = String::new();
        let mut expects = Vec::new();
        for (index, point) in plan.points.iter().enumerate() {
            let ramp_rise = self.header.ramp_rise(point.slew);
            let ramp_fall = self.header.ramp_fall(point.slew);
            if point.step <= ramp_rise.max(ramp_fall) || point.lead <= 0.0 {
                bail!("{name}: point {index} has steps shorter than its input ramp");
            }
            points.push_str(&format!(
                "alterparam rampr={ramp_rise:e}\nalterparam rampf={ramp_fall:e}\nalterparam load={:e}\n\
                 alterparam lead={:e}\nalterparam step={:e}\nreset\ntran {:e} {:e} 0 {:e}\n",
                point.load,
                point.lead,
                point.step,
                plan.print_step,
                point.end(last_step),
                point.max_step
            ));
            for measure in &plan.measures {
                points.push_str(&self.measure_line(index, point, measure));
                points.push('\n');
                expects.push(format!("p{index}_{}", measure.name()));
            }
            for line in &plan.tail {
                points.push_str(line);
                points.push('\n');
            }
        }

        let text = render(
            &template("cell.sp")?,
            "cell.sp",
            &[
                ("title", format!("{} {}", self.cell, plan.title)),
                ("model", self.model.display().to_string()),
                ("netlist", self.netlist.display().to_string()),
                ("vdd", format!("{}", self.vdd)),
                ("temp", format!("{}", self.temperature)),
                ("sources", sources.join("\n")),
                ("ports", self.port_nodes()),
                ("cell", self.cell.clone()),
                ("loads", loads.join("\n")),
                ("osdi", self.osdi.display().to_string()),
                ("points", points.trim_end().to_string()),
            ],
        )?;
        Ok(Deck { name: name.to_string(), text, expects, raw: None })
    }

    fn port_nodes(&self) -> String {
        let nodes: Vec<String> = self
            .ports
            .iter()
            .map(|port| match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                other => node(other),
            })
            .collect();
        nodes.join(" ")
    }

    /// A DC operating point of the inputs at `levels`, started from the node voltages `guesses`.
    pub fn leakage_deck(&self, name: &str, levels: &BTreeMap<String, bool>, guesses: &[(String, f64)]) -> Result<Deck> {
        let mut sources = Vec::new();
        for input in &self.inputs {
            let high = levels.get(input).ok_or_else(|| anyhow!("{name}: input {input} has no level"))?;
            sources.push(format!("v{} {input} 0 {}", node(input), if *high { self.vdd } else { 0.0 }));
        }
        let nodesets: Vec<String> =
            guesses.iter().map(|(node, voltage)| format!(".nodeset {node}={voltage:e}")).collect();
        if nodesets.is_empty() {
            bail!("{name}: no node voltages to start from");
        }
        let mut prints = Vec::new();
        let mut expects = vec!["ivdd".to_string()];
        for output in &self.outputs {
            let variable = format!("v_{}", node(output));
            prints.push(format!("let {variable} = v({})\nprint {variable}", node(output)));
            expects.push(variable);
        }
        let text = render(
            &template("leakage.sp")?,
            "leakage.sp",
            &[
                ("title", format!("{} {name}", self.cell)),
                ("model", self.model.display().to_string()),
                ("netlist", self.netlist.display().to_string()),
                ("temp", format!("{}", self.temperature)),
                ("vdd", format!("{}", self.vdd)),
                ("sources", sources.join("\n")),
                ("ports", self.port_nodes()),
                ("cell", self.cell.clone()),
                ("nodesets", nodesets.join("\n")),
                ("osdi", self.osdi.display().to_string()),
                ("levels", prints.join("\n")),
            ],
        )?;
        Ok(Deck { name: name.to_string(), text, expects, raw: None })
    }
}

/// A measure of one point, by the name given in the plan.
pub fn value(values: &Measurements, index: usize, name: &str) -> Result<f64> {
    values.get(&format!("p{index}_{name}")).copied().ok_or_else(|| anyhow!("no value p{index}_{name}"))
}

/// BUFx4 with the fixture header, for tests that write decks without running them.
#[cfg(test)]
pub(crate) fn test_bench() -> Bench {
    let text =
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/seq_rvt_tt_header.lib")).unwrap();
    Bench {
        cell: "BUFx4_ASAP7_75t_R".into(),
        ports: vec!["VSS".into(), "VDD".into(), "A".into(), "Y".into()],
        inputs: vec!["A".into()],
        outputs: vec!["Y".into()],
        netlist: "/dev/null".into(),
        model: "/dev/null".into(),
        osdi: "/dev/null".into(),
        header: Header::read(&text).unwrap(),
        vdd: 0.7,
        temperature: 25.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bench() -> Bench {
        test_bench()
    }

    #[test]
    fn pwl_follows_the_steps() {
        assert_eq!(
            source("A", &[false, true, false]),
            "va A 0 pwl(0 0 {lead} 0 {lead+rampr} {vdd} {lead+1*step} {vdd} {lead+1*step+rampf} 0)"
        );
        assert_eq!(source("SE", &[true, true]), "vse SE 0 pwl(0 {vdd})");
    }

    fn plan(steps: &[&[(&str, bool)]], step: f64, measures: Vec<Measure>) -> Plan {
        Plan {
            title: "test".into(),
            steps: steps
                .iter()
                .map(|levels| levels.iter().map(|(pin, high)| (pin.to_string(), *high)).collect())
                .collect(),
            points: vec![Point { slew: 20e-12, load: 1e-15, lead: 20e-12, step, max_step: 2e-12 }],
            measures,
            print_step: 1e-12,
            tail: vec![],
        }
    }

    #[test]
    fn deck_measures_at_the_header_thresholds() {
        let measures =
            vec![Measure::Delay { name: "d".into(), from: "A".into(), from_rise: true, to: "Y".into(), to_rise: true }];
        let deck = bench().deck(&plan(&[&[("A", false)], &[("A", true)]], 1e-9, measures), "ok").unwrap();
        assert!(deck.text.contains("meas tran p0_d trig v(a) val=0.350000 rise=1 targ v(y) val=0.350000 rise=last"));
        assert!(deck.text.contains("xdut vss vdd a y BUFx4_ASAP7_75t_R"));
        // a 10-90 slew of 20 ps is a 25 ps ramp
        let ramp: f64 =
            deck.text.lines().find_map(|line| line.strip_prefix("alterparam rampr=")).unwrap().parse().unwrap();
        assert!((ramp - 25e-12).abs() < 1e-20);
        assert_eq!(deck.expects, vec!["p0_d"]);
    }

    #[test]
    fn deck_refuses_bad_plans() {
        let bench = bench();
        // an input left unset, an unknown pin, a measure past the last step, a step shorter than the ramp
        assert!(bench.deck(&plan(&[&[], &[("A", true)]], 1e-9, vec![]), "unset").is_err());
        assert!(bench.deck(&plan(&[&[("A", false), ("B", true)], &[("A", true)]], 1e-9, vec![]), "unknown").is_err());
        let late = vec![Measure::EndCurrent { name: "i".into(), step: 2 }];
        assert!(bench.deck(&plan(&[&[("A", false)], &[("A", true)]], 1e-9, late), "late").is_err());
        assert!(bench.deck(&plan(&[&[("A", false)], &[("A", true)]], 20e-12, vec![]), "short").is_err());
    }

    #[test]
    fn step_times() {
        let point = Point { slew: 1e-11, load: 1e-15, lead: 2e-11, step: 1e-9, max_step: 2e-12 };
        assert_eq!(point.start(0), 0.0);
        assert_eq!(point.start(1), 2e-11);
        assert!((point.end(2) - 2.02e-9).abs() < 1e-21);
    }

    #[test]
    fn deck_needs_a_step_after_the_start() {
        let bench = bench();
        assert!(bench.deck(&Plan::new("one".into(), vec![BTreeMap::new()], vec![], vec![]), "one").is_err());
    }
}
