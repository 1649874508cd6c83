// Figures of one testbench point from the values that ngspice printed

use super::deck::{Point, output_high};
use super::pattern::{Direction, Victim};
use crate::circuit::state::Setup;
use crate::spice::Measurements;
use anyhow::{Result, anyhow, bail};

/// A node counts as settled within this share of the supply from its rail.
pub const SETTLED_SHARE: f64 = crate::charlib::SETTLED_SHARE;

/// Delays from the ICG's CLK threshold (clk_*) and from the ICG output's last crossing
/// (gclk_*), each to a sink pin's last crossing; slews before the derate is applied
/// are divided by it.
#[derive(Debug, Clone, PartialEq)]
pub struct SwitchResult {
    pub clk_gclk: f64,
    pub clk_pin: [f64; 4],
    pub gclk_pin: [f64; 4],
    pub slews: [f64; 4],
    pub crossings: [usize; 4],
    /// how far each pin dips back past its threshold after its first crossing, in volts
    pub dips: [f64; 4],
    /// CLK to each sink output, measured on rising edges only
    pub clk_out: Option<[f64; 4]>,
    /// sinks whose output changed on a falling edge, so a bump of the edge clocked them
    pub false_clocks: Vec<usize>,
}

/// Glitch at the ICG output and the four pins: the larger excursion from the rail, positive
/// towards the other rail and negative past its own, the time between the first and last
/// crossings of its half, and the number of those crossings.
#[derive(Debug, Clone, PartialEq)]
pub struct HoldResult {
    pub peaks: [f64; 5],
    pub widths: [f64; 5],
    pub halves: [usize; 5],
    /// sinks whose output changed, so the glitch clocked them
    pub false_clocks: Vec<usize>,
}

fn get(values: &Measurements, key: &str) -> Result<f64> {
    let value = values.get(key).copied().ok_or_else(|| anyhow!("no value for {key}"))?;
    if !value.is_finite() {
        bail!("{key} = {value} is not finite");
    }
    Ok(value)
}

/// A count printed as a real number; anything but a whole number is garbled.
pub fn count(values: &Measurements, key: &str) -> Result<usize> {
    let value = get(values, key)?;
    let rounded = value.round();
    if (value - rounded).abs() > 1e-6 || rounded < 0.0 {
        bail!("{key} = {value} is not a count");
    }
    Ok(rounded as usize)
}

fn settled(level: f64, high: bool, vdd: f64) -> bool {
    let rail = if high { vdd } else { 0.0 };
    (level - rail).abs() <= SETTLED_SHARE * vdd
}

/// Fails unless every sink output starts at the value stored before the edge. An operating
/// point that left the state run's state (a latch in the other state) would otherwise pass
/// for a glitch that clocked the sink.
pub fn check_start(values: &Measurements, index: usize, setup: &Setup, inverted: [bool; 4], vdd: f64) -> Result<()> {
    for k in 1..=4 {
        let start = get(values, &format!("p{index}_start_out{k}"))?;
        if !settled(start, setup.stored != inverted[k - 1], vdd) {
            bail!(
                "p{index}: sink{k} output starts at {start:.4} V, not at the stored value, so the operating \
                 point left the state of the state run"
            );
        }
    }
    Ok(())
}

pub fn switch_result(
    values: &Measurements,
    index: usize,
    point: &Point,
    setup: &Setup,
    inverted: [bool; 4],
    vdd: f64,
    derate: f64,
) -> Result<SwitchResult> {
    let Victim::Switch(direction) = setup.victim else { bail!("point p{index} does not switch the victim") };
    let p = format!("p{index}");
    let window = point.stop - point.clock;
    let delay = |name: String| -> Result<f64> {
        let value = get(values, &name)?;
        if !(value > 0.0 && value < window) {
            bail!(
                "{name} = {:.3} ps lies outside the run (0 to {:.3} ps after the clock)",
                value * 1e12,
                window * 1e12
            );
        }
        Ok(value)
    };
    check_start(values, index, setup, inverted, vdd)?;
    let pin_high = !setup.victim.starts_high();
    let outputs = output_high(setup, inverted);
    let mut result = SwitchResult {
        clk_gclk: delay(format!("{p}_clk_gclk"))?,
        clk_pin: [0.0; 4],
        gclk_pin: [0.0; 4],
        slews: [0.0; 4],
        crossings: [0; 4],
        dips: [0.0; 4],
        clk_out: None,
        false_clocks: Vec::new(),
    };
    for k in 1..=4 {
        let end = get(values, &format!("{p}_end_pin{k}"))?;
        if !settled(end, pin_high, vdd) {
            bail!("{p}: sink{k} pin ends at {end:.4} V, not settled by the stop time");
        }
        // a rising edge must move every output; a falling one moves none unless it clocks a sink
        let out = get(values, &format!("{p}_end_out{k}"))?;
        if !settled(out, outputs[k - 1], vdd) {
            if direction == Direction::Rise {
                bail!("{p}: sink{k} output ends at {out:.4} V, not at the level that the rising edge leaves");
            }
            result.false_clocks.push(k);
        }
        result.clk_pin[k - 1] = delay(format!("{p}_clk_pin{k}"))?;
        result.gclk_pin[k - 1] = get(values, &format!("{p}_gclk_pin{k}"))?;
        let slew = delay(format!("{p}_slew{k}"))?;
        result.slews[k - 1] = slew / derate;
        let crossings = count(values, &format!("{p}_cross{k}"))?;
        if crossings == 0 {
            bail!("{p}: sink{k} pin never crosses its threshold");
        }
        result.crossings[k - 1] = crossings;
        let dip = get(values, &format!("{p}_dip{k}"))?;
        if dip < 0.0 || (crossings > 1) != (dip > 0.0) {
            bail!("{p}: sink{k} dips {:.3} mV past its threshold with {crossings} crossings", dip * 1e3);
        }
        result.dips[k - 1] = dip;
    }
    if direction == Direction::Rise {
        let mut outputs = [0.0; 4];
        for k in 1..=4 {
            outputs[k - 1] = delay(format!("{p}_clk_out{k}"))?;
        }
        result.clk_out = Some(outputs);
    }
    Ok(result)
}

pub fn hold_result(
    values: &Measurements,
    index: usize,
    setup: &Setup,
    inverted: [bool; 4],
    vdd: f64,
) -> Result<HoldResult> {
    let Victim::Hold { high } = setup.victim else { bail!("point p{index} does not hold the victim") };
    check_start(values, index, setup, inverted, vdd)?;
    let p = format!("p{index}");
    let outputs = output_high(setup, inverted);
    let mut result = HoldResult { peaks: [0.0; 5], widths: [0.0; 5], halves: [0; 5], false_clocks: Vec::new() };
    for place in 0..5 {
        let top = get(values, &format!("{p}_top{place}"))?;
        let bottom = get(values, &format!("{p}_bottom{place}"))?;
        let (towards, away) = if high { (vdd - bottom, top - vdd) } else { (top, -bottom) };
        result.peaks[place] = if towards >= away { towards } else { -away };
        let width = get(values, &format!("{p}_width{place}"))?;
        if !(width > 0.0) {
            bail!("{p}_width{place} = {width:e} is not a positive width");
        }
        result.widths[place] = width;
        let halves = count(values, &format!("{p}_halves{place}"))?;
        if halves < 2 || halves % 2 == 1 {
            bail!("{p}: the glitch at place {place} crosses its half {halves} times, so it does not return");
        }
        result.halves[place] = halves;
    }
    for k in 1..=4 {
        let end = get(values, &format!("{p}_end_pin{k}"))?;
        if !settled(end, high, vdd) {
            bail!("{p}: sink{k} pin ends at {end:.4} V, not back at its rail by the stop time");
        }
        let out = get(values, &format!("{p}_end_out{k}"))?;
        if !settled(out, outputs[k - 1], vdd) {
            result.false_clocks.push(k);
        }
    }
    Ok(result)
}

/// The largest figure by size and where it lies; the first one on a tie, and a NaN is an error.
pub fn worst(values: &[f64]) -> Result<(usize, f64)> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        bail!("figures {values:?} are empty or not finite");
    }
    let mut best = 0;
    for (index, value) in values.iter().enumerate() {
        if value.abs() > values[best].abs() {
            best = index;
        }
    }
    Ok((best, values[best]))
}
