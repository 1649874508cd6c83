// Testbench decks from decks/bench.sp

use super::model::Stimulus;
use super::pattern::{Direction, Victim};
use crate::circuit::cells::{self, SINKS, includes, sink_lines};
use crate::circuit::state::{Setup, States};
use crate::circuit::{Context, number};
use crate::network::Network;
use crate::spice::{Deck, render, template};
use anyhow::{Context as _, Result, bail};
use std::path::Path;

/// Idle time before the first source moves.
pub const LEAD: f64 = 20e-12;
/// Time left after the model's stop time, for the sinks' clock-to-output: 50 ps left
/// DFFASRHQNx1's output 24 mV short of its rail at ss.
pub const MARGIN: f64 = 100e-12;
/// One point of a deck: the stimulus, and where its CLK crosses its threshold.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub stimulus: Stimulus,
    /// time of the ICG's CLK threshold crossing in the run
    pub clock: f64,
    pub stop: f64,
}

impl Point {
    /// Places the stimulus so that every source starts after LEAD; `span` is the model's stop
    /// time after the clock crossing.
    pub fn new(stimulus: Stimulus, ramp: f64, span: f64) -> Point {
        let earliest = stimulus
            .skews
            .iter()
            .zip(&stimulus.activities)
            .filter(|(_, activity)| **activity != super::pattern::Activity::Quiet)
            .map(|(skew, _)| *skew)
            .fold(0.0, f64::min);
        let clock = LEAD + 0.5 * ramp - earliest;
        Point { stimulus, clock, stop: clock + span + MARGIN }
    }
}

/// Names of the sink output nodes' expected end levels, by sink.
pub fn output_high(setup: &Setup, inverted: [bool; 4]) -> [bool; 4] {
    let value = setup.final_value();
    [value != inverted[0], value != inverted[1], value != inverted[2], value != inverted[3]]
}

pub struct BenchDeck<'a> {
    pub context: &'a Context,
    pub case: &'a Path,
    pub network: &'a Network,
    pub setup: Setup,
    pub states: &'a States,
}

impl BenchDeck<'_> {
    fn params(&self) -> String {
        // placeholders that make every PWL source valid until alterparam sets the point
        let mut params = vec!["clk0=0".to_string(), "clk1=0".into(), "tclk=1n".into()];
        for k in 1..=self.network.aggressors() {
            params.extend([format!("a{k}0=0"), format!("a{k}1=0"), format!("ta{k}=1n")]);
        }
        params.join(" ")
    }

    /// Newton's starting guess on every named node of the ICG and the sinks, from the state run,
    /// on the victim's wire ends at the ICG output's level, and on each aggressor buffer and its
    /// wire ends at the level of the buffer's input at the start of each point.
    fn guesses(&self) -> Result<String> {
        let sample = self.states.sample(&self.setup);
        let mut lines = sample.lines.clone();
        for node in ["gclk", "pin1", "pin2", "pin3", "pin4"] {
            lines.push_str(&format!(".nodeset v({node})={:.6e}\n", sample.clock));
        }
        let buffer = self.states.buffer(&self.setup)?;
        for k in 1..=self.network.aggressors() {
            // a{k}0 is 0 or vdd, so this picks one of the two samples
            let level = |low: f64, high: f64| format!("{{{low:.6e}*(1-a{k}0/vdd)+{high:.6e}*a{k}0/vdd}}");
            for node in &buffer {
                match &node.name {
                    Some(name) => {
                        lines.push_str(&format!(".nodeset v(xbuf{k}.{name})={}\n", level(node.low, node.high)))
                    }
                    None => {
                        for end in [format!("ag{k}"), format!("ag{k}far")] {
                            lines.push_str(&format!(".nodeset v({end})={}\n", level(node.low, node.high)));
                        }
                    }
                }
            }
        }
        Ok(lines)
    }

    fn point_lines(&self, index: usize, point: &Point, expects: &mut Vec<String>) -> Result<String> {
        let vdd = self.context.vdd;
        let ramp = self.context.ramp();
        let stimulus = &point.stimulus;
        if stimulus.victim != self.setup.victim {
            bail!("point {index} has {} in a deck of {}", stimulus.victim.name(), self.setup.victim.name());
        }
        let mut lines = String::new();
        let (clock_from, clock_to) = match stimulus.victim {
            Victim::Switch(direction) => direction.levels(),
            Victim::Hold { high } => (f64::from(u8::from(high)), f64::from(u8::from(high))),
        };
        lines.push_str(&format!("alterparam clk0={}\n", clock_from * vdd));
        lines.push_str(&format!("alterparam clk1={}\n", clock_to * vdd));
        lines.push_str(&format!("alterparam tclk={}\n", number(point.clock - 0.5 * ramp)));
        for k in 0..stimulus.activities.len() {
            let (from, to) = match stimulus.aggressor_edge(k) {
                Some(edge) => edge.levels(),
                None => {
                    let level = f64::from(u8::from(stimulus.quiet_high()));
                    (level, level)
                }
            };
            let start = point.clock + stimulus.skews[k] - 0.5 * ramp;
            lines.push_str(&format!("alterparam a{}0={}\n", k + 1, from * vdd));
            lines.push_str(&format!("alterparam a{}1={}\n", k + 1, to * vdd));
            lines.push_str(&format!("alterparam ta{}={}\n", k + 1, number(start.max(0.0))));
        }
        lines.push_str("reset\n");
        lines.push_str(&format!("tran 1e-12 {} 0 2e-12\n", number(point.stop)));

        let p = format!("p{index}");
        let end = number(point.stop - 1e-12);
        let mut measure = |name: &str, body: String| {
            lines.push_str(&format!("meas tran {p}_{name} {body}\n"));
            expects.push(format!("{p}_{name}"));
        };
        let header = &self.context.header;
        match stimulus.victim {
            Victim::Switch(direction) => {
                let edge = direction.name();
                let thresholds = self.context.thresholds(direction);
                let input = number(thresholds.input * vdd);
                let output = number(thresholds.output * vdd);
                let (first, second) = match direction {
                    Direction::Rise => (thresholds.lower, thresholds.upper),
                    Direction::Fall => (thresholds.upper, thresholds.lower),
                };
                let clock = format!("trig v(clk) val={input} {edge}=1");
                measure("clk_gclk", format!("{clock} targ v(gclk) val={output} {edge}=last"));
                for k in 1..=4 {
                    measure(&format!("clk_pin{k}"), format!("{clock} targ v(pin{k}) val={input} {edge}=last"));
                    measure(
                        &format!("gclk_pin{k}"),
                        format!("trig v(gclk) val={output} {edge}=last targ v(pin{k}) val={input} {edge}=last"),
                    );
                    measure(
                        &format!("slew{k}"),
                        format!(
                            "trig v(pin{k}) val={} {edge}=last targ v(pin{k}) val={} {edge}=last",
                            number(first * vdd),
                            number(second * vdd)
                        ),
                    );
                    measure(&format!("end_pin{k}"), format!("find v(pin{k}) at={end}"));
                    measure(&format!("end_out{k}"), format!("find v(out{k}) at={end}"));
                }
                if direction == Direction::Rise {
                    let inverted = self.context.inverted;
                    for k in 1..=4 {
                        let moves_up = self.setup.final_value() != inverted[k - 1];
                        let (out_edge, out_threshold) = if moves_up {
                            ("rise", header.output_threshold_rise)
                        } else {
                            ("fall", header.output_threshold_fall)
                        };
                        measure(
                            &format!("clk_out{k}"),
                            format!("{clock} targ v(out{k}) val={} {out_edge}=last", number(out_threshold * vdd)),
                        );
                    }
                }
                for k in 1..=4 {
                    lines.push_str(&count_lines(&format!("{p}_cross{k}"), &format!("v(pin{k})"), &input));
                    expects.push(format!("{p}_cross{k}"));
                    lines.push_str(&dip_lines(&format!("{p}_dip{k}"), &format!("v(pin{k})"), &input, direction));
                    expects.push(format!("{p}_dip{k}"));
                }
            }
            Victim::Hold { high } => {
                // the excursion either way from the rail, and its width at half of it
                let rail = if high { vdd } else { 0.0 };
                let to = number(point.stop);
                for (place, node) in ["gclk", "pin1", "pin2", "pin3", "pin4"].iter().enumerate() {
                    let dev = format!("{p}_dev{place}");
                    let half = format!("{p}_half{place}");
                    lines.push_str(&format!("let {dev} = abs(v({node}) - {rail})\n"));
                    for (name, extreme, vector) in [
                        ("top", "max", format!("v({node})")),
                        ("bottom", "min", format!("v({node})")),
                        ("size", "max", dev.clone()),
                    ] {
                        lines.push_str(&format!("meas tran {p}_{name}{place} {extreme} {vector} from=0 to={to}\n"));
                    }
                    expects.extend([format!("{p}_top{place}"), format!("{p}_bottom{place}")]);
                    lines.push_str(&format!("let {half} = {p}_size{place}/2\n"));
                    lines.push_str(&format!(
                        "meas tran {p}_width{place} trig {dev} val=$&{half} rise=1 targ {dev} val=$&{half} fall=last\n"
                    ));
                    expects.push(format!("{p}_width{place}"));
                    lines.push_str(&count_lines(&format!("{p}_halves{place}"), &dev, &half));
                    expects.push(format!("{p}_halves{place}"));
                }
                for k in 1..=4 {
                    lines.push_str(&format!("meas tran {p}_end_pin{k} find v(pin{k}) at={end}\n"));
                    lines.push_str(&format!("meas tran {p}_end_out{k} find v(out{k}) at={end}\n"));
                    expects.extend([format!("{p}_end_pin{k}"), format!("{p}_end_out{k}")]);
                }
            }
        }
        // the state that the operating point starts from
        for k in 1..=4 {
            lines.push_str(&format!("meas tran {p}_start_out{k} find v(out{k}) at=0\n"));
            expects.push(format!("{p}_start_out{k}"));
        }
        lines.push_str("destroy all\n");
        Ok(lines)
    }

    pub fn deck(&self, name: &str, points: &[Point]) -> Result<Deck> {
        if points.is_empty() {
            bail!("deck {name} has no points");
        }
        let context = self.context;
        let aggressors = usize::from(self.network.aggressors());
        let case = std::fs::canonicalize(self.case).with_context(|| format!("case {}", self.case.display()))?;
        let mut net_ports = vec!["gclk".to_string(), "pin1".into(), "pin2".into(), "pin3".into(), "pin4".into()];
        let mut aggressor_lines = String::new();
        let mut saved = vec!["v(clk)".to_string(), "v(gclk)".into()];
        for k in 1..=aggressors {
            net_ports.extend([format!("ag{k}"), format!("ag{k}far")]);
            aggressor_lines.push_str(&format!(
                "va{k} ain{k} 0 pwl(0 {{a{k}0}} {{ta{k}}} {{a{k}0}} {{ta{k}+ramp}} {{a{k}1}})\n{}\n",
                cells::buffer_instance(context, &format!("xbuf{k}"), &format!("ain{k}"), &format!("ag{k}"))?
            ));
            saved.extend([format!("v(ag{k})"), format!("v(ag{k}far)")]);
        }
        let (mut sinks, _) = sink_lines(context, &|index| format!("pin{index}"), &|index| format!("d{index}"))?;
        for (slot, cell) in SINKS.iter().enumerate() {
            let data = if self.setup.data_high(cells::transparent_high(cell)) { context.vdd } else { 0.0 };
            sinks.push_str(&format!("vd{} d{} 0 {data}\n", slot + 1, slot + 1));
        }
        for k in 1..=4 {
            saved.extend([format!("v(pin{k})"), format!("v(out{k})")]);
        }
        let mut expects = Vec::new();
        let mut body = String::new();
        for (index, point) in points.iter().enumerate() {
            body.push_str(&self.point_lines(index, point, &mut expects)?);
        }
        let text = render(
            &template("bench.sp")?,
            "bench.sp",
            &[
                ("title", format!("{} at {}, {}", self.network.name, context.corner.name(), self.setup.name())),
                ("model", context.model.display().to_string()),
                ("includes", format!("{}.include \"{}\"\n", includes(context, &cells::all())?, case.display())),
                ("vdd", format!("{}", context.vdd)),
                ("ramp", number(context.ramp())),
                ("params", self.params()),
                ("temp", format!("{}", context.temperature)),
                ("net_ports", net_ports.join(" ")),
                ("net", self.network.name.clone()),
                ("aggressors", aggressor_lines),
                ("sinks", sinks),
                ("guesses", self.guesses()?),
                ("osdi", context.osdi.display().to_string()),
                ("saved", saved.join(" ")),
                ("points", body),
            ],
        )?;
        Ok(Deck { name: name.into(), text, expects, raw: None })
    }
}

/// Control lines that print how often `vector` crosses `level` over the run, counted between
/// neighbouring time points.
fn count_lines(name: &str, vector: &str, level: &str) -> String {
    format!(
        "let {name}_above = {vector} gt {level}\nlet {name}_length = length({name}_above)\n\
         let {name} = mean(abs({name}_above[1,{name}_length-1] - {name}_above[0,{name}_length-2]))*({name}_length-1)\n\
         print {name}\n"
    )
}

/// How far `vector` dips back past `level` after its first crossing in `direction`, in volts,
/// zero where it never does. The integral of the crossed flag is zero until the first crossing.
pub fn dip_lines(name: &str, vector: &str, level: &str, direction: Direction) -> String {
    let (crossed, past) = match direction {
        Direction::Rise => (format!("{vector} gt {level}"), format!("{level} - {vector}")),
        Direction::Fall => (format!("{vector} lt {level}"), format!("{vector} - {level}")),
    };
    format!("let {name}_after = integ({crossed}) gt 0\nlet {name} = vecmax(({past})*{name}_after)\nprint {name}\n")
}
