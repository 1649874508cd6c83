// The state runs: the sinks' and the ICG's gate nodes with each value stored and the clock on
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

/// The .ic lines of every clock level and stored value.
pub struct States {
    lines: HashMap<(bool, bool), String>,
}

impl States {
    pub fn run(context: &Context, runner: &Runner) -> Result<States> {
        let mut lines = HashMap::new();
        for stored in [false, true] {
            let values = runner.run(&state_deck(context, stored)?)?;
            for clock_high in [false, true] {
                lines.insert(
                    (clock_high, stored),
                    initial_lines(&values, clock_high, stored, context.inverted, context.vdd)?,
                );
            }
        }
        Ok(States { lines })
    }

    pub fn of(&self, setup: &Setup) -> &str {
        &self.lines[&(setup.clock_high(), setup.stored)]
    }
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
