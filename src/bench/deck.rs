// Testbench and state decks from decks/bench.sp and decks/state.sp

use super::Context;
use super::cells::{self, SINKS};
use super::model::Stimulus;
use super::pattern::{Direction, Victim};
use crate::network::Network;
use crate::spice::{Deck, Measurements, RawRequest, render, template};
use anyhow::{Context as _, Result, anyhow, bail};
use std::path::Path;

/// Idle time before the first source moves.
pub const LEAD: f64 = 20e-12;
/// Time left after the model's stop time, for the sinks' clock-to-output: 50 ps left
/// DFFASRHQNx1's output 24 mV short of its rail at ss.
pub const MARGIN: f64 = 100e-12;
/// Clock edges of the state run, and its two sample times.
const STATE_RISE: f64 = 100e-12;
const STATE_FLOP_DATA: f64 = 250e-12;
const SAMPLE_HIGH: f64 = 350e-12;
const STATE_FALL: f64 = 450e-12;
const STATE_LATCH_DATA: f64 = 600e-12;
const SAMPLE_LOW: f64 = 800e-12;
const STATE_STOP: f64 = 900e-12;
const STATE_RAW: &str = "state.raw";

/// The fixed part of a testbench deck: what the victim does and the value the sinks hold
/// before the edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Setup {
    pub victim: Victim,
    pub stored: bool,
}

impl Setup {
    /// The clock level before the edge, which picks the state sample.
    pub fn clock_high(&self) -> bool {
        self.victim.starts_high()
    }

    /// Data input of a sink: the complement of the stored value, so that a rising edge moves
    /// every output and a false edge shows. A latch that is open while the clock is high is the
    /// exception while the clock is high, and holds the stored value.
    pub fn data_high(&self, transparent_high: bool) -> bool {
        if self.clock_high() && transparent_high { self.stored } else { !self.stored }
    }

    /// Value held by every sink at the end of the run.
    pub fn final_value(&self) -> bool {
        match self.victim {
            Victim::Switch(Direction::Rise) => !self.stored,
            _ => self.stored,
        }
    }

    pub fn name(&self) -> String {
        format!("{}-q{}", self.victim.name().replace(' ', "-"), u8::from(self.stored))
    }
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// The .include lines of the prepared netlists of `cells`.
pub(crate) fn includes(context: &Context, cells: &[String]) -> Result<String> {
    let mut text = String::new();
    for cell in cells {
        let (path, _) = context.netlist(cell)?;
        text.push_str(&format!(".include \"{}\"\n", path.display()));
    }
    Ok(text)
}

/// The instance lines of the four sinks, with the clock and data node of each; whether each output
/// is inverted.
pub(crate) fn sink_lines(
    context: &Context,
    clock: &dyn Fn(usize) -> String,
    data: &dyn Fn(usize) -> String,
) -> Result<(String, [bool; 4])> {
    let mut text = String::new();
    let mut inverted = [false; 4];
    for (slot, cell) in SINKS.iter().enumerate() {
        let index = slot + 1;
        let (_, ports) = context.netlist(cell)?;
        let (line, flag) =
            cells::sink_instance(index, cell, ports, &clock(index), &data(index), &format!("out{index}"))?;
        text.push_str(&line);
        text.push('\n');
        inverted[slot] = flag;
    }
    Ok((text, inverted))
}

/// The state run of one stored value: node voltages with the clock high and with it low, with
/// each data input where the testbench will drive it.
pub fn state_deck(context: &Context, stored: bool) -> Result<Deck> {
    let vdd = context.vdd;
    let ramp = context.ramp();
    let (high, low) = if stored { (vdd, 0.0) } else { (0.0, vdd) };
    let data = |at: f64| format!("0 {high} {} {high} {} {low}", number(at), number(at + ramp));
    let clock = format!(
        "0 0 {} 0 {} {vdd} {} {vdd} {} 0",
        number(STATE_RISE),
        number(STATE_RISE + ramp),
        number(STATE_FALL),
        number(STATE_FALL + ramp)
    );
    let mut sequentials = vec![cells::ICG.to_string()];
    sequentials.extend(SINKS.iter().map(|cell| cell.to_string()));
    let data_node =
        |index: usize| if cells::transparent_high(SINKS[index - 1]) { "dlatch" } else { "dflop" }.to_string();
    let (sinks, _) = sink_lines(context, &|_| "clk".into(), &data_node)?;
    let mut measures = String::new();
    let mut expects = Vec::new();
    for (label, time) in [("high", SAMPLE_HIGH), ("low", SAMPLE_LOW)] {
        for index in 1..=4 {
            measures.push_str(&format!("meas tran {label}_out{index} find v(out{index}) at={}\n", number(time)));
            expects.push(format!("{label}_out{index}"));
        }
    }
    let text = render(
        &template("state.sp")?,
        "state.sp",
        &[
            ("title", format!("stored {}", u8::from(stored))),
            ("model", context.model.display().to_string()),
            ("includes", includes(context, &sequentials)?),
            ("temp", format!("{}", context.temperature)),
            ("vdd", format!("{vdd}")),
            ("clock", clock),
            ("flop_data", data(STATE_FLOP_DATA)),
            ("latch_data", data(STATE_LATCH_DATA)),
            ("sinks", sinks),
            ("osdi", context.osdi.display().to_string()),
            ("step", "1e-12".into()),
            ("stop", number(STATE_STOP)),
            ("measures", measures),
            ("raw", STATE_RAW.into()),
        ],
    )?;
    Ok(Deck {
        name: format!("{}-state-q{}", context.corner.name(), u8::from(stored)),
        text,
        expects,
        raw: Some(RawRequest {
            file: STATE_RAW.into(),
            times: vec![("high".into(), SAMPLE_HIGH), ("low".into(), SAMPLE_LOW)],
            series: Vec::new(),
        }),
    })
}

/// Is `node` (as "v(name)") the gate node of a transistor of one of the five sequentials?
fn is_state_node(node: &str) -> bool {
    let Some(name) = node.strip_prefix("v(").and_then(|rest| rest.strip_suffix(')')) else { return false };
    let Some((instance, inner)) = name.split_once('.') else { return false };
    let sequential = instance == "xicg" || (instance.starts_with("xsink") && instance[5..].parse::<u8>().is_ok());
    let gate = inner
        .strip_prefix("n_m")
        .and_then(|rest| rest.strip_suffix("_g"))
        .is_some_and(|number| !number.is_empty() && number.bytes().all(|byte| byte.is_ascii_digit()));
    sequential && gate
}

/// The .ic lines of one state sample. Only gate nodes are set: setting every node of the cells
/// made a run about five times slower, through a singular matrix and gmin stepping in the
/// operating point.
pub fn initial_lines(
    values: &Measurements,
    clock_high: bool,
    stored: bool,
    inverted: [bool; 4],
    vdd: f64,
) -> Result<String> {
    let label = if clock_high { "high" } else { "low" };
    for index in 1..=4 {
        let key = format!("{label}_out{index}");
        let level = values.get(&key).copied().ok_or_else(|| anyhow!("state run: no value for {key}"))?;
        let high = stored != inverted[index - 1];
        crate::charlib::check_settled(&format!("state run, sink{index} output ({label} clock)"), vdd, level, high)?;
    }
    let prefix = format!("{label}:");
    let mut lines = String::new();
    for (key, voltage) in values {
        if let Some(node) = key.strip_prefix(&prefix) {
            if is_state_node(node) {
                lines.push_str(&format!(".ic {node}={voltage:.6e}\n"));
            }
        }
    }
    if lines.is_empty() {
        bail!("state run: no gate node of the sequentials at the {label} clock sample");
    }
    Ok(lines)
}

/// How ngspice finds a testbench's operating point at a corner.
pub fn op_options(corner: crate::kit::Corner) -> &'static str {
    match corner {
        crate::kit::Corner::Ff => "noopiter",
        _ => "noopiter gminsteps=0",
    }
}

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
    pub initial: &'a str,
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
                "va{k} ain{k} 0 pwl(0 {{a{k}0}} {{ta{k}}} {{a{k}0}} {{ta{k}+ramp}} {{a{k}1}})\nxbuf{k} {} {}\n",
                buffer_nodes(context, k)?,
                cells::BUFFER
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
                ("op", op_options(context.corner).into()),
                ("net_ports", net_ports.join(" ")),
                ("net", self.network.name.clone()),
                ("aggressors", aggressor_lines),
                ("sinks", sinks),
                ("initial", self.initial.to_string()),
                ("osdi", context.osdi.display().to_string()),
                ("saved", saved.join(" ")),
                ("points", body),
            ],
        )?;
        Ok(Deck { name: name.into(), text, expects, raw: None })
    }
}

fn buffer_nodes(context: &Context, k: usize) -> Result<String> {
    let (_, ports) = context.netlist(cells::BUFFER)?;
    cells::instance_nodes(cells::BUFFER, ports, &|port| match port {
        "VSS" | "VDD" => Some(port.to_ascii_lowercase()),
        "A" => Some(format!("ain{k}")),
        "Y" => Some(format!("ag{k}")),
        _ => None,
    })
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn state_nodes_are_gates_of_the_sequentials() {
        assert!(is_state_node("v(xsink4.n_m11_g)"));
        assert!(is_state_node("v(xicg.n_m0_g)"));
        assert!(!is_state_node("v(xsink4.n_m11_d)"));
        assert!(!is_state_node("v(xsink4.x_pm_dffhqnx2_asap7_75t_r%clk.n_m0_g)"));
        assert!(!is_state_node("v(xbuf1.n_m0_g)"));
        assert!(!is_state_node("v(xsink.n_m0_g)"));
        assert!(!is_state_node("v(gclk)"));
        assert!(!is_state_node("v(xsink1.n_m_g)"));
    }

    #[test]
    fn initial_lines_need_the_stored_outputs_and_a_gate_node() {
        let inverted = [true, false, true, true];
        let limit = crate::charlib::SETTLED_SHARE * 0.7;
        let mut values = Measurements::new();
        // stored 0: QN outputs high, the latch's Q low
        for (index, high) in [(1, true), (2, false), (3, true), (4, true)] {
            values.insert(format!("low_out{index}"), if high { 0.7 } else { 0.0 });
        }
        values.insert("low:v(xsink4.n_m11_g)".into(), 0.7);
        values.insert("low:v(xsink4.n_m11_d)".into(), 0.7);
        values.insert("high:v(xsink4.n_m11_g)".into(), 0.0);
        let lines = initial_lines(&values, false, false, inverted, 0.7).unwrap();
        assert_eq!(lines, ".ic v(xsink4.n_m11_g)=7.000000e-1\n");
        values.insert("low_out2".into(), limit * 0.999);
        assert!(initial_lines(&values, false, false, inverted, 0.7).is_ok());
        values.insert("low_out2".into(), limit * 1.001);
        assert!(initial_lines(&values, false, false, inverted, 0.7).is_err());
        values.insert("low_out2".into(), 0.0);
        assert!(initial_lines(&values, false, true, inverted, 0.7).is_err());
        values.remove("low:v(xsink4.n_m11_g)");
        assert!(initial_lines(&values, false, false, inverted, 0.7).is_err());
        values.remove("low_out3");
        assert!(initial_lines(&values, false, false, inverted, 0.7).is_err());
    }

    #[test]
    fn data_is_the_complement_before_a_rising_edge() {
        let rise = Setup { victim: Victim::Switch(Direction::Rise), stored: false };
        assert!(rise.data_high(false) && rise.data_high(true));
        assert!(rise.final_value());
        // with the clock high the flip-flops see the complement and the open latch the stored value
        let fall = Setup { victim: Victim::Switch(Direction::Fall), stored: false };
        assert!(fall.data_high(false) && !fall.data_high(true));
        assert!(!fall.final_value());
        let high = Setup { victim: Victim::Hold { high: true }, stored: true };
        assert!(!high.data_high(false) && high.data_high(true));
        let low = Setup { victim: Victim::Hold { high: false }, stored: true };
        assert!(!low.data_high(false) && !low.data_high(true));
        assert!(low.final_value());
    }
}
