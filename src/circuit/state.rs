// The state runs: every node of the sinks and the ICG with each value stored and the clock on
// either level, from decks/state.sp, and the testbench setup that picks one of them

use super::cells::{self, SINKS, includes, sink_lines};
use super::edge::{Direction, Victim};
use super::{Context, number};
use crate::spice::{Deck, Measurements, RawRequest, Runner, render, template};
use anyhow::{Result, anyhow, bail};
use std::collections::HashMap;

/// Clock edges of the state run, and its two sample times.
const STATE_RISE: f64 = 100e-12;
const STATE_FLOP_DATA: f64 = 250e-12;
const SAMPLE_HIGH: f64 = 350e-12;
const STATE_FALL: f64 = 450e-12;
const STATE_LATCH_DATA: f64 = 600e-12;
const SAMPLE_LOW: f64 = 800e-12;
const STATE_STOP: f64 = 900e-12;
const STATE_RAW: &str = "state.raw";
/// The state run's BUFx4, on the clock, and its output node.
const BUFFER: &str = "xbuf";
const BUFFER_OUTPUT: &str = "ag";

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

/// The state run of one stored value: node voltages with the clock high and with it low, with
/// each data input where the testbench will drive it, and a BUFx4 on the clock.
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
    let mut cells_used = vec![cells::ICG.to_string(), cells::BUFFER.to_string()];
    cells_used.extend(SINKS.iter().map(|cell| cell.to_string()));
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
            ("includes", includes(context, &cells_used)?),
            ("temp", format!("{}", context.temperature)),
            ("vdd", format!("{vdd}")),
            ("clock", clock),
            ("flop_data", data(STATE_FLOP_DATA)),
            ("latch_data", data(STATE_LATCH_DATA)),
            ("buffer", cells::buffer_instance(context, BUFFER, "clk", BUFFER_OUTPUT)?),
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

/// Is `node` (as "v(name)") a node of one of the five sequentials, or a sink's output?
fn is_state_node(node: &str) -> bool {
    let Some(name) = node.strip_prefix("v(").and_then(|rest| rest.strip_suffix(')')) else { return false };
    let numbered = |text: &str, prefix: &str| text.strip_prefix(prefix).is_some_and(|k| k.parse::<u8>().is_ok());
    match name.split_once('.') {
        Some((instance, inner)) => !inner.is_empty() && (instance == "xicg" || numbered(instance, "xsink")),
        None => numbered(name, "out"),
    }
}

/// The name inside the state run's buffer of `node` (as "v(xbuf.name)").
fn buffer_node(node: &str) -> Option<&str> {
    let name = node.strip_prefix("v(")?.strip_suffix(')')?;
    name.strip_prefix(BUFFER)?.strip_prefix('.').filter(|inner| !inner.is_empty())
}

/// One sample of a state run: a `.nodeset` line on every named node of the ICG and the sinks,
/// the level of the ICG output, and the buffer's node voltages with its input at the clock level.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub lines: String,
    pub clock: f64,
    pub buffer: Vec<(String, f64)>,
    pub buffer_output: f64,
}

impl Sample {
    /// Reads one sample and checks that every sink holds `stored` and that the ICG and the
    /// buffer follow the clock.
    pub fn read(
        values: &Measurements,
        clock_high: bool,
        stored: bool,
        inverted: [bool; 4],
        vdd: f64,
    ) -> Result<Sample> {
        let label = if clock_high { "high" } else { "low" };
        for index in 1..=4 {
            let key = format!("{label}_out{index}");
            let level = values.get(&key).copied().ok_or_else(|| anyhow!("state run: no value for {key}"))?;
            let high = stored != inverted[index - 1];
            crate::charlib::check_settled(&format!("state run, sink{index} output ({label} clock)"), vdd, level, high)?;
        }
        let prefix = format!("{label}:");
        let node = |name: &str| {
            let key = format!("{prefix}v({name})");
            values.get(&key).copied().ok_or_else(|| anyhow!("state run: no value for {key}"))
        };
        let clock = node("gclk")?;
        crate::charlib::check_settled(&format!("state run, ICG output ({label} clock)"), vdd, clock, clock_high)?;
        let buffer_output = node(BUFFER_OUTPUT)?;
        crate::charlib::check_settled(
            &format!("state run, buffer output ({label} clock)"),
            vdd,
            buffer_output,
            clock_high,
        )?;
        let mut lines = String::new();
        let mut buffer = Vec::new();
        for (key, voltage) in values {
            let Some(node) = key.strip_prefix(&prefix) else { continue };
            if is_state_node(node) {
                lines.push_str(&format!(".nodeset {node}={voltage:.6e}\n"));
            } else if let Some(name) = buffer_node(node) {
                buffer.push((name.to_string(), *voltage));
            }
        }
        if !lines.contains("v(xicg.") || !lines.contains("v(xsink") {
            bail!("state run: no node of the ICG or of the sinks at the {label} clock sample");
        }
        if buffer.is_empty() {
            bail!("state run: no node of the buffer at the {label} clock sample");
        }
        Ok(Sample { lines, clock, buffer, buffer_output })
    }
}

/// A node of the aggressor buffers with the input low and high.
#[derive(Debug, Clone, PartialEq)]
pub struct BufferNode {
    /// name inside the buffer, or None for its output
    pub name: Option<String>,
    pub low: f64,
    pub high: f64,
}

/// The samples of every clock level and stored value.
pub struct States {
    samples: HashMap<(bool, bool), Sample>,
}

impl States {
    pub fn run(context: &Context, runner: &Runner) -> Result<States> {
        let mut samples = HashMap::new();
        for stored in [false, true] {
            let values = runner.run(&state_deck(context, stored)?)?;
            for clock_high in [false, true] {
                samples.insert(
                    (clock_high, stored),
                    Sample::read(&values, clock_high, stored, context.inverted, context.vdd)?,
                );
            }
        }
        Ok(States { samples })
    }

    pub fn sample(&self, setup: &Setup) -> &Sample {
        &self.samples[&(setup.clock_high(), setup.stored)]
    }

    /// The `.nodeset` lines of the ICG and the sinks before the edge of `setup`.
    pub fn of(&self, setup: &Setup) -> &str {
        &self.sample(setup).lines
    }

    /// The buffer's nodes with the input low and high, from the state run of `setup`'s stored value.
    pub fn buffer(&self, setup: &Setup) -> Result<Vec<BufferNode>> {
        let low = &self.samples[&(false, setup.stored)];
        let high = &self.samples[&(true, setup.stored)];
        if low.buffer.len() != high.buffer.len() {
            bail!(
                "state run: the buffer has {} nodes with its input low and {} high",
                low.buffer.len(),
                high.buffer.len()
            );
        }
        let mut nodes = vec![BufferNode { name: None, low: low.buffer_output, high: high.buffer_output }];
        for ((name, low), (other, high)) in low.buffer.iter().zip(&high.buffer) {
            if name != other {
                bail!("state run: buffer node {name} with its input low is {other} with it high");
            }
            nodes.push(BufferNode { name: Some(name.clone()), low: *low, high: *high });
        }
        Ok(nodes)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn state_nodes_are_every_node_of_the_sequentials() {
        assert!(is_state_node("v(xsink4.n_m11_g)"));
        assert!(is_state_node("v(xsink4.n_m11_d)"));
        assert!(is_state_node("v(xsink4.x_pm_dffhqnx2_asap7_75t_r%clk.12)"));
        assert!(is_state_node("v(xicg.n_m0_g)"));
        assert!(is_state_node("v(out3)"));
        assert!(!is_state_node("v(xbuf1.n_m0_g)"));
        assert!(!is_state_node("v(xbuf.n_m0_g)"));
        assert!(!is_state_node("v(xsink.n_m0_g)"));
        assert!(!is_state_node("v(xicgx.n_m0_g)"));
        assert!(!is_state_node("v(xsink1.)"));
        assert!(!is_state_node("v(gclk)"));
        assert!(!is_state_node("v(outx)"));
        assert!(!is_state_node("xsink1.n_m0_g"));
        assert_eq!(buffer_node("v(xbuf.n_m0_g)"), Some("n_m0_g"));
        assert_eq!(buffer_node("v(xbuf1.n_m0_g)"), None);
        assert_eq!(buffer_node("v(xbuf.)"), None);
        assert_eq!(buffer_node("v(ag)"), None);
    }

    /// A low-clock sample of stored 0 (QN outputs high, the latch's Q low).
    fn low_sample() -> Measurements {
        let mut values = Measurements::new();
        for (index, high) in [(1, true), (2, false), (3, true), (4, true)] {
            values.insert(format!("low_out{index}"), if high { 0.7 } else { 0.0 });
        }
        for (node, voltage) in [
            ("v(xsink4.n_m11_g)", 0.7),
            ("v(xsink4.x_pm_dffhqnx2_asap7_75t_r%clk.3)", 0.0),
            ("v(xicg.n_15_1)", 0.243),
            ("v(out2)", 0.0),
            ("v(gclk)", 1e-7),
            ("v(ag)", 2e-7),
            ("v(xbuf.n_m0_d)", 0.7),
            ("v(clk)", 0.0),
        ] {
            values.insert(format!("low:{node}"), voltage);
        }
        values.insert("high:v(xsink4.n_m11_g)".into(), 0.0);
        values
    }

    #[test]
    fn a_sample_sets_every_node_and_needs_the_stored_outputs() {
        let inverted = [true, false, true, true];
        let limit = crate::charlib::SETTLED_SHARE * 0.7;
        let mut values = low_sample();
        let sample = Sample::read(&values, false, false, inverted, 0.7).unwrap();
        assert_eq!(
            sample.lines,
            ".nodeset v(out2)=0.000000e0\n.nodeset v(xicg.n_15_1)=2.430000e-1\n\
             .nodeset v(xsink4.n_m11_g)=7.000000e-1\n.nodeset v(xsink4.x_pm_dffhqnx2_asap7_75t_r%clk.3)=0.000000e0\n"
        );
        assert_eq!(sample.clock, 1e-7);
        assert_eq!(sample.buffer, vec![("n_m0_d".to_string(), 0.7)]);
        assert_eq!(sample.buffer_output, 2e-7);
        values.insert("low_out2".into(), limit * 0.999);
        assert!(Sample::read(&values, false, false, inverted, 0.7).is_ok());
        values.insert("low_out2".into(), limit * 1.001);
        assert!(Sample::read(&values, false, false, inverted, 0.7).is_err());
        values.insert("low_out2".into(), 0.0);
        assert!(Sample::read(&values, false, true, inverted, 0.7).is_err());
        assert!(Sample::read(&values, true, false, inverted, 0.7).is_err());
        let sinks = ["low:v(xsink4.n_m11_g)", "low:v(xsink4.x_pm_dffhqnx2_asap7_75t_r%clk.3)"];
        for (keys, garbled) in [
            (&["low_out3"][..], None),
            (&["low:v(gclk)"], None),
            (&["low:v(gclk)"], Some(0.7)),
            (&["low:v(ag)"], None),
            (&["low:v(ag)"], Some(0.3)),
            (&["low:v(xbuf.n_m0_d)"], None),
            (&["low:v(xicg.n_15_1)"], None),
            (&sinks, None),
        ] {
            let mut values = low_sample();
            for key in keys {
                values.remove(*key);
                if let Some(voltage) = garbled {
                    values.insert(key.to_string(), voltage);
                }
            }
            assert!(Sample::read(&values, false, false, inverted, 0.7).is_err(), "{keys:?} {garbled:?}");
        }
    }

    #[test]
    fn buffer_nodes_pair_the_input_levels() {
        let sample = |clock: f64, buffer: Vec<(String, f64)>| Sample {
            lines: String::new(),
            clock,
            buffer,
            buffer_output: clock,
        };
        let node = |name: &str, voltage: f64| (name.to_string(), voltage);
        let mut samples = HashMap::new();
        samples.insert((false, false), sample(0.0, vec![node("a", 0.7), node("b", 0.1)]));
        samples.insert((true, false), sample(0.7, vec![node("a", 0.0), node("b", 0.6)]));
        samples.insert((false, true), sample(0.0, vec![node("a", 0.7)]));
        samples.insert((true, true), sample(0.7, vec![node("c", 0.0)]));
        let states = States { samples };
        let setup = |stored| Setup { victim: Victim::Hold { high: false }, stored };
        let nodes = states.buffer(&setup(false)).unwrap();
        assert_eq!(nodes[0], BufferNode { name: None, low: 0.0, high: 0.7 });
        assert_eq!(nodes[2], BufferNode { name: Some("b".into()), low: 0.1, high: 0.6 });
        assert!(states.buffer(&setup(true)).is_err());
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
