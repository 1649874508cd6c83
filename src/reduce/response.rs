// Responses of pole-residue models to piecewise-linear waveforms, and the figures taken from them

use super::pade::PoleResidue;
use anyhow::{Result, bail};

/// A piecewise-linear waveform, constant before its first point and after its last.
#[derive(Debug, Clone, PartialEq)]
pub struct Pwl {
    pub points: Vec<(f64, f64)>,
}

impl Pwl {
    pub fn new(points: Vec<(f64, f64)>) -> Result<Pwl> {
        if points.is_empty() {
            bail!("a waveform needs at least one point");
        }
        if points.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
            bail!("waveform times must rise strictly");
        }
        if points.iter().any(|(t, v)| !(t.is_finite() && v.is_finite())) {
            bail!("waveform point is not finite");
        }
        Ok(Pwl { points })
    }

    /// A straight ramp from `from` to `to`, starting at `start` and lasting `duration`.
    pub fn ramp(start: f64, duration: f64, from: f64, to: f64) -> Pwl {
        Pwl { points: vec![(start, from), (start + duration, to)] }
    }

    pub fn at(&self, t: f64) -> f64 {
        let first = self.points[0];
        if t <= first.0 {
            return first.1;
        }
        for pair in self.points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if t <= t1 {
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            }
        }
        self.points.last().unwrap().1
    }

    /// Segments as (start, end, slope).
    fn segments(&self) -> impl Iterator<Item = (f64, f64, f64)> + '_ {
        self.points.windows(2).map(|pair| {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            (t0, t1, (v1 - v0) / (t1 - t0))
        })
    }
}

/// Response in closed form: the waveform as its first value plus a sum of ramps that start
/// where its slope changes, each answered by the model's ramp response.
pub fn closed_form(model: &PoleResidue, input: &Pwl, t: f64) -> f64 {
    let mut value = model.dc() * input.points[0].1;
    let mut slope = 0.0;
    for (start, _, next) in input.segments() {
        value += (next - slope) * model.ramp(t - start);
        slope = next;
    }
    if let Some(&(end, _)) = input.points.last() {
        value -= slope * model.ramp(t - end);
    }
    value
}

/// Response by numerical convolution of the impulse response with the waveform. The integral
/// is taken by parts, as the step response against the waveform's slope, because a fast pole
/// makes the impulse response too steep for a fixed grid while the step response stays
/// smooth. Composite Simpson on each segment, at most 0.05 ps a step.
pub fn convolution(model: &PoleResidue, input: &Pwl, t: f64) -> f64 {
    let mut value = model.dc() * input.points[0].1;
    for (start, end, slope) in input.segments() {
        let end = end.min(t);
        if end <= start || slope == 0.0 {
            continue;
        }
        let steps = (((end - start) / 0.05e-12).ceil() as usize).max(64).next_multiple_of(2);
        let h = (end - start) / steps as f64;
        let mut sum = 0.0;
        for i in 0..=steps {
            let weight = if i == 0 || i == steps {
                1.0
            } else if i % 2 == 1 {
                4.0
            } else {
                2.0
            };
            sum += weight * model.step(t - (start + i as f64 * h));
        }
        value += slope * sum * h / 3.0;
    }
    value
}

/// Samples of a waveform, evenly spaced over [0, stop].
pub const SAMPLES: usize = 4000;

/// Every time where `f` crosses `level`, each refined by bisection.
pub fn crossings(f: &dyn Fn(f64) -> f64, level: f64, stop: f64) -> Vec<f64> {
    crossings_between(f, level, 0.0, stop, SAMPLES)
}

/// Every time in [begin, stop] where `f` crosses `level`, found between `samples` even steps and
/// each refined by bisection.
pub fn crossings_between(f: &dyn Fn(f64) -> f64, level: f64, begin: f64, stop: f64, samples: usize) -> Vec<f64> {
    let step = (stop - begin) / samples as f64;
    let mut found = Vec::new();
    let mut previous = f(begin) - level;
    for i in 1..=samples {
        let t = begin + i as f64 * step;
        let value = f(t) - level;
        if (previous < 0.0) != (value < 0.0) {
            let (mut low, mut high) = (t - step, t);
            let low_sign = previous < 0.0;
            for _ in 0..60 {
                let middle = 0.5 * (low + high);
                if (f(middle) - level < 0.0) == low_sign {
                    low = middle;
                } else {
                    high = middle;
                }
            }
            found.push(0.5 * (low + high));
        }
        previous = value;
    }
    found
}

/// Delay and slew thresholds as shares of the swing, and the slew derate
/// (slew_derate_from_library).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub lower: f64,
    pub upper: f64,
    pub derate: f64,
}

impl Thresholds {
    pub fn rise(header: &crate::kit::Header) -> Thresholds {
        Thresholds {
            input: header.input_threshold_rise,
            output: header.output_threshold_rise,
            lower: header.slew_lower_rise,
            upper: header.slew_upper_rise,
            derate: header.slew_derate,
        }
    }

    pub fn fall(header: &crate::kit::Header) -> Thresholds {
        Thresholds {
            input: header.input_threshold_fall,
            output: header.output_threshold_fall,
            lower: header.slew_lower_fall,
            upper: header.slew_upper_fall,
            derate: header.slew_derate,
        }
    }
}

/// Delay from the source to a node and the node's slew, both at the last crossing of their
/// thresholds, with the number of output-threshold crossings.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub slew: f64,
    pub crossings: usize,
}

/// A rising edge of swing `swing` at a node, given the node's response and the source ramp.
pub fn edge(
    response: &dyn Fn(f64) -> f64,
    source: &Pwl,
    swing: f64,
    thresholds: &Thresholds,
    stop: f64,
) -> Result<Edge> {
    let last = |f: &dyn Fn(f64) -> f64, share: f64, what: &str| -> Result<(f64, usize)> {
        let found = crossings(f, share * swing, stop);
        match found.last() {
            Some(&t) => Ok((t, found.len())),
            None => bail!("{what} never crosses {:.0}% of the swing within {:.1} ps", share * 100.0, stop * 1e12),
        }
    };
    let (start, _) = last(&|t| source.at(t), thresholds.input, "the source")?;
    let (arrival, count) = last(response, thresholds.output, "the node")?;
    let (low, _) = last(response, thresholds.lower, "the node")?;
    let (high, _) = last(response, thresholds.upper, "the node")?;
    // the table slew times the derate is the time between the slew thresholds
    Ok(Edge { delay: arrival - start, slew: (high - low) / thresholds.derate, crossings: count })
}

/// Largest excursion from the rail and the time it stays beyond half of it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Glitch {
    /// signed, in volts
    pub peak: f64,
    pub time: f64,
    pub width: f64,
}

pub fn glitch(response: &dyn Fn(f64) -> f64, stop: f64) -> Result<Glitch> {
    let step = stop / SAMPLES as f64;
    let (mut best, mut best_t) = (0.0f64, 0.0);
    for i in 0..=SAMPLES {
        let t = i as f64 * step;
        let value = response(t);
        if value.abs() > best.abs() {
            best = value;
            best_t = t;
        }
    }
    if best == 0.0 {
        return Ok(Glitch { peak: 0.0, time: 0.0, width: 0.0 });
    }

    // golden section on |v| inside the samples either side of the largest one
    let sign = best.signum();
    let golden = 0.5 * (5f64.sqrt() - 1.0);
    let (mut a, mut b) = ((best_t - step).max(0.0), (best_t + step).min(stop));
    for _ in 0..80 {
        let x1 = b - golden * (b - a);
        let x2 = a + golden * (b - a);
        if sign * response(x1) > sign * response(x2) {
            b = x2;
        } else {
            a = x1;
        }
    }
    let time = 0.5 * (a + b);
    let peak = if sign * response(time) > sign * best { response(time) } else { best };

    let half = |t: f64| sign * response(t) - 0.5 * peak.abs();
    let found = crossings(&half, 0.0, stop);
    let mut width = 0.0;
    let mut above_since = if half(0.0) > 0.0 { Some(0.0) } else { None };
    for t in found {
        match above_since.take() {
            Some(since) => width += t - since,
            None => above_since = Some(t),
        }
    }
    if above_since.is_some() {
        bail!("the glitch is still above half its peak at {:.1} ps", stop * 1e12);
    }
    Ok(Glitch { peak, time, width })
}

/// Index of the largest value; the first one on a tie.
pub fn greatest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if best.is_none_or(|found| *value > values[found]) {
            best = Some(index);
        }
    }
    best
}
