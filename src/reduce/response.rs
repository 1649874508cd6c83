// Responses of pole-residue models to piecewise-linear waveforms, and the figures taken from them

use super::pade::PoleResidue;
use super::pade::{Complex64, decay};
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
/// makes the impulse response too steep while the step response stays smooth. Adaptive Simpson
/// on each segment, to CONVOLUTION_TOLERANCE a segment.
pub fn convolution(model: &PoleResidue, input: &Pwl, t: f64) -> f64 {
    let mut value = model.dc() * input.points[0].1;
    for (start, end, slope) in input.segments() {
        let end = end.min(t);
        if end <= start || slope == 0.0 {
            continue;
        }
        let f = |s: f64| model.step(t - s);
        let edges = panel_edges(start, end, t - end, slope, model);
        let tolerance = CONVOLUTION_TOLERANCE / slope.abs() / (edges.len() - 1) as f64;
        let integral: f64 =
            edges.windows(2).map(|pair| adaptive_simpson(&f, pair[0], pair[1], tolerance, CONVOLUTION_DEPTH)).sum();
        value += slope * integral;
    }
    value
}

/// Error allowed in each segment's share of the convolution, in volts; a hundredth of the 0.1 mV
/// that the closed form must agree to.
pub const CONVOLUTION_TOLERANCE: f64 = 1e-6;
/// Deepest halving of a panel.
const CONVOLUTION_DEPTH: u32 = 30;
/// Halvings made whatever the error estimate says.
const CONVOLUTION_FORCED: u32 = 1;

// Panel edges over [start, end]: widths doubling from an eighth of the fastest time constant at
// `end`, where the step response of a fast pole bends sharply and the first samples of a wide
// panel can agree while both miss it. A panel is then never wider than its distance from `end`, over
// which every pole's term is smooth, and never wider than a quarter of the segment. `settled` is
// the time that the step response has already had at `end`. A pole whose whole share of the
// integral (slope k / p^2) is below a hundredth of the tolerance sets no width.
fn panel_edges(start: f64, end: f64, settled: f64, slope: f64, model: &PoleResidue) -> Vec<f64> {
    let fastest = model
        .poles
        .iter()
        .zip(&model.residues)
        .filter(|(p, k)| slope.abs() * k.norm() / p.norm_sqr() > 0.01 * CONVOLUTION_TOLERANCE)
        .map(|(p, _)| p.norm())
        .fold(0.0, f64::max);
    let widest = 0.25 * (end - start);
    let mut edges = vec![end];
    let mut width = if fastest > 0.0 { (0.125 / fastest).max(0.5 * settled) } else { widest };
    let mut at = end;
    while at > start {
        at = (at - width.min(widest)).max(start);
        edges.push(at);
        width *= 2.0;
    }
    edges.reverse();
    edges
}

fn adaptive_simpson(f: &dyn Fn(f64) -> f64, a: f64, b: f64, tolerance: f64, depth: u32) -> f64 {
    let (fa, fm, fb) = (f(a), f(0.5 * (a + b)), f(b));
    let whole = (b - a) / 6.0 * (fa + 4.0 * fm + fb);
    simpson_panel(f, a, b, fa, fm, fb, whole, tolerance, depth)
}

#[allow(clippy::too_many_arguments)]
fn simpson_panel(
    f: &dyn Fn(f64) -> f64,
    a: f64,
    b: f64,
    fa: f64,
    fm: f64,
    fb: f64,
    whole: f64,
    tolerance: f64,
    depth: u32,
) -> f64 {
    let m = 0.5 * (a + b);
    let (left_mid, right_mid) = (0.5 * (a + m), 0.5 * (m + b));
    let (fl, fr) = (f(left_mid), f(right_mid));
    let left = (m - a) / 6.0 * (fa + 4.0 * fl + fm);
    let right = (b - m) / 6.0 * (fm + 4.0 * fr + fb);
    let error = left + right - whole;
    if depth == 0 || (depth + CONVOLUTION_FORCED <= CONVOLUTION_DEPTH && error.abs() <= 15.0 * tolerance) {
        return left + right + error / 15.0;
    }
    simpson_panel(f, a, m, fa, fl, fm, left, 0.5 * tolerance, depth - 1)
        + simpson_panel(f, m, b, fm, fr, fb, right, 0.5 * tolerance, depth - 1)
}

/// Samples of a waveform, evenly spaced over [0, stop], where a waveform is only known point by
/// point (the testbench's model).
pub const SAMPLES: usize = 4000;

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

/// Steps that one piece of a curve may take in a root search before the search fails. A smooth
/// response needs a few dozen; only a curve that grazes the level for long runs into it.
pub const ROOT_STEPS: usize = 100_000;
/// Shortest step of a root search. Two crossings closer than this count as none.
pub const SHORTEST_STEP: f64 = 1e-18;
/// Samples that set the floor of a peak search.
const PEAK_SAMPLES: usize = 16;

/// One piece of a closed-form response, a + b tau + Re sum c e^(p tau) with tau = t - start.
#[derive(Debug, Clone, PartialEq)]
struct Piece {
    start: f64,
    a: f64,
    b: f64,
    real: Vec<(f64, f64)>,
    complex: Vec<(Complex64, Complex64)>,
}

impl Piece {
    fn constant(start: f64, value: f64) -> Piece {
        Piece { start, a: value, b: 0.0, real: Vec::new(), complex: Vec::new() }
    }

    /// The q-th derivative at tau, for q up to 3.
    fn derivative(&self, q: usize, tau: f64) -> f64 {
        let mut value = match q {
            0 => self.a + self.b * tau,
            1 => self.b,
            _ => 0.0,
        };
        for &(c, p) in &self.real {
            value += c * p.powi(q as i32) * decay(p * tau);
        }
        for &(c, p) in &self.complex {
            value += (c * p.powi(q as i32) * (p * tau).exp()).re;
        }
        value
    }

    /// The value and the first two derivatives at tau, and bounds on the second and third
    /// derivatives over [tau, until] (each exponential at its larger end), with one exponential a
    /// term.
    fn probe(&self, tau: f64, until: f64) -> Probe {
        let mut probe = Probe { derivatives: [self.a + self.b * tau, self.b, 0.0], bounds: [0.0; 2] };
        for &(c, p) in &self.real {
            let (e, largest) = if p < 0.0 {
                let e = decay(p * tau);
                (e, e)
            } else {
                ((p * tau).exp(), (p * until).exp())
            };
            let mut term = c * e;
            for derivative in &mut probe.derivatives {
                *derivative += term;
                term *= p;
            }
            let second = (c * p * p).abs() * largest;
            probe.bounds[0] += second;
            probe.bounds[1] += second * p.abs();
        }
        for &(c, p) in &self.complex {
            let e = (p * tau).exp();
            let largest = if p.re < 0.0 { e.norm() } else { (p.re * until).exp() };
            let mut term = c * e;
            for derivative in &mut probe.derivatives {
                *derivative += term.re;
                term *= p;
            }
            let second = c.norm() * p.norm_sqr() * largest;
            probe.bounds[0] += second;
            probe.bounds[1] += second * p.norm();
        }
        probe
    }

    /// Local times in (from, until] where derivative q (0 or 1) crosses `level`, found by certified
    /// steps. Over a step of length h from tau the function stays within v + g h +- M h^2 / 2, with
    /// v and g its value and slope at tau and M the bound on the next derivative, so a step either
    /// provably holds no crossing or provably holds at most one (the slope keeps its sign), which a
    /// sign change then shows. With a `floor`, stretches where |f| provably stays below it are
    /// stepped over, for a search of the extremes that matter to a peak.
    #[allow(clippy::too_many_arguments)]
    fn roots(
        &self,
        q: usize,
        level: f64,
        (from, until): (f64, f64),
        floor: f64,
        steps: usize,
        found: &mut Vec<f64>,
    ) -> Result<()> {
        let mut tau = from;
        let mut probe = self.probe(tau, until);
        for _ in 0..steps {
            if tau >= until {
                return Ok(());
            }
            let value = probe.derivatives[q] - level;
            let slope = probe.derivatives[q + 1];
            let curvature = probe.bounds[q];
            let toward = if value < 0.0 { slope } else { -slope };
            // no crossing while |v| - toward h - M h^2 / 2 stays above zero
            let free = reach(value.abs(), toward, curvature);
            // the slope keeps its sign for |g| / M
            let monotone = if curvature > 0.0 { slope.abs() / curvature } else { f64::INFINITY };
            // |f| stays below the floor while |f| + |f'| h + M h^2 / 2 does
            let low = probe.derivatives[0].abs();
            let quiet = if low < floor { reach(floor - low, probe.derivatives[1].abs(), probe.bounds[0]) } else { 0.0 };
            let step = (0.999 * free.max(monotone).max(quiet)).max(SHORTEST_STEP);
            let next = (tau + step).min(until);
            let next_probe = self.probe(next, until);
            let next_value = next_probe.derivatives[q] - level;
            if (value < 0.0) != (next_value < 0.0) {
                let probe = |t: f64| {
                    let found = self.probe(t, until);
                    (found.derivatives[q] - level, found.derivatives[q + 1])
                };
                found.push(refine(&probe, tau, next, value < 0.0));
            }
            tau = next;
            probe = next_probe;
        }
        bail!("the root search took more than {steps} steps; the response grazes {level:e} for too long")
    }
}

/// Values of a piece at one time, and bounds ahead of it.
struct Probe {
    derivatives: [f64; 3],
    bounds: [f64; 2],
}

/// Largest h with gap - toward h - curvature h^2 / 2 > 0, for gap >= 0: how far a function that
/// starts `gap` short of a level, closes on it at rate `toward` and bends by at most `curvature`
/// is sure not to reach it.
fn reach(gap: f64, toward: f64, curvature: f64) -> f64 {
    if curvature > 0.0 {
        (-toward + (toward * toward + 2.0 * curvature * gap).sqrt()) / curvature
    } else if toward > 0.0 {
        gap / toward
    } else {
        f64::INFINITY
    }
}

/// A root of g in [low, high], where g changes sign once and `low_negative` says g(low) < 0, from
/// `probe` giving g and its slope: Newton steps where they stay inside the bracket, bisection
/// elsewhere, until a step moves less than SHORTEST_STEP or the last bits of the time.
fn refine(probe: &dyn Fn(f64) -> (f64, f64), low: f64, high: f64, low_negative: bool) -> f64 {
    let (mut low, mut high) = (low, high);
    let mut x = 0.5 * (low + high);
    for _ in 0..100 {
        let (value, slope) = probe(x);
        if value == 0.0 {
            return x;
        }
        if (value < 0.0) == low_negative {
            low = x;
        } else {
            high = x;
        }
        let newton = x - value / slope;
        let next = if newton > low && newton < high { newton } else { 0.5 * (low + high) };
        let resolution = SHORTEST_STEP.max(4.0 * f64::EPSILON * x.abs());
        if (next - x).abs() <= resolution || high - low <= resolution {
            return next;
        }
        x = next;
    }
    x
}

/// A response in closed form, piece by piece between the breakpoints of its input. Crossings and
/// extremes are found by certified root search on each piece, so that none is missed however
/// narrow, as happens with sampling.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    /// the first piece holds from minus infinity
    pieces: Vec<Piece>,
    /// steps that the root search of one piece may take
    steps: usize,
}

impl Curve {
    /// Response of `model` to `input`.
    pub fn response(model: &PoleResidue, input: &Pwl) -> Curve {
        let v0 = input.points[0].1;
        let dc = model.dc();
        let mut pieces = vec![Piece::constant(f64::NEG_INFINITY, dc * v0)];

        // slope changes at each breakpoint
        let mut changes = Vec::new();
        let mut slope = 0.0;
        for (start, _, next) in input.segments() {
            changes.push((start, next - slope));
            slope = next;
        }
        if let Some(&(end, _)) = input.points.last() {
            changes.push((end, -slope));
        }

        // sum over poles of k / p^2, the ramp response's constant
        let mut lag = 0.0;
        for (p, k) in model.poles.iter().zip(&model.residues) {
            lag += (k / (p * p)).re;
        }
        for (index, &(start, _)) in changes.iter().enumerate() {
            let before = &changes[..=index];
            let mut piece = Piece::constant(start, dc * v0);
            for &(at, change) in before {
                piece.a += change * (dc * (start - at) - lag);
                piece.b += change * dc;
            }
            for (p, k) in model.poles.iter().zip(&model.residues) {
                let c: Complex64 =
                    before.iter().map(|&(at, change)| change * k / (p * p) * (p * (start - at)).exp()).sum();
                if p.im == 0.0 && c.im == 0.0 {
                    piece.real.push((c.re, p.re));
                } else {
                    piece.complex.push((c, *p));
                }
            }
            pieces.push(piece);
        }
        Curve { pieces, steps: ROOT_STEPS }
    }

    /// The waveform itself, piece by piece.
    pub fn of_pwl(input: &Pwl) -> Curve {
        let mut pieces = vec![Piece::constant(f64::NEG_INFINITY, input.points[0].1)];
        for (start, _, slope) in input.segments() {
            pieces.push(Piece { start, a: input.at(start), b: slope, real: Vec::new(), complex: Vec::new() });
        }
        if let Some(&(end, value)) = input.points.last() {
            pieces.push(Piece::constant(end, value));
        }
        Curve { pieces, steps: ROOT_STEPS }
    }

    /// The same curve with another limit on the steps of a root search.
    pub fn with_step_limit(self, steps: usize) -> Curve {
        Curve { steps, ..self }
    }

    fn piece(&self, t: f64) -> &Piece {
        let index = self.pieces.partition_point(|piece| piece.start <= t).max(1) - 1;
        &self.pieces[index]
    }

    pub fn at(&self, t: f64) -> f64 {
        let piece = self.piece(t);
        let tau = if piece.start.is_finite() { t - piece.start } else { 0.0 };
        piece.derivative(0, tau)
    }

    /// The spans of [begin, stop] that each piece covers, in local time.
    fn spans(&self, begin: f64, stop: f64) -> Vec<(&Piece, f64, f64)> {
        let mut spans = Vec::new();
        for (index, piece) in self.pieces.iter().enumerate() {
            let end = self.pieces.get(index + 1).map_or(f64::INFINITY, |next| next.start);
            let (from, until) = (piece.start.max(begin), end.min(stop));
            if from < until {
                let origin = if piece.start.is_finite() { piece.start } else { from };
                spans.push((piece, from - origin, until - origin));
            }
        }
        spans
    }

    /// Every time in [begin, stop] where the curve crosses `level`, as a change of the sign of
    /// curve - level (zero counts as above).
    pub fn crossings(&self, level: f64, begin: f64, stop: f64) -> Result<Vec<f64>> {
        let mut found = Vec::new();
        let mut previous: Option<bool> = None;
        for (piece, from, until) in self.spans(begin, stop) {
            let origin = if piece.start.is_finite() { piece.start } else { begin };
            let below = piece.derivative(0, from) - level < 0.0;
            // a curve is continuous, so a sign change across a breakpoint lies on the breakpoint
            if previous.is_some_and(|was| was != below) {
                found.push(origin + from);
            }
            let mut local = Vec::new();
            piece.roots(0, level, (from, until), 0.0, self.steps, &mut local)?;
            found.extend(local.iter().map(|tau| origin + tau));
            previous = Some(piece.derivative(0, until) - level < 0.0);
        }
        Ok(found)
    }

    /// Times in [begin, stop] where the curve may take its largest or least value: both ends,
    /// every breakpoint and every zero of the slope where |curve| may reach `floor`.
    pub fn extremes(&self, begin: f64, stop: f64, floor: f64) -> Result<Vec<f64>> {
        let mut times = vec![begin, stop];
        for (piece, from, until) in self.spans(begin, stop) {
            let origin = if piece.start.is_finite() { piece.start } else { begin };
            times.push(origin + from);
            let mut local = Vec::new();
            piece.roots(1, 0.0, (from, until), floor, self.steps, &mut local)?;
            times.extend(local.iter().map(|tau| origin + tau));
        }
        times.sort_by(f64::total_cmp);
        Ok(times)
    }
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
pub fn edge(response: &Curve, source: &Pwl, swing: f64, thresholds: &Thresholds, stop: f64) -> Result<Edge> {
    let last = |curve: &Curve, share: f64, what: &str| -> Result<(f64, usize)> {
        let found = curve.crossings(share * swing, 0.0, stop)?;
        match found.last() {
            Some(&t) => Ok((t, found.len())),
            None => bail!("{what} never crosses {:.0}% of the swing within {:.1} ps", share * 100.0, stop * 1e12),
        }
    };
    let (start, _) = last(&Curve::of_pwl(source), thresholds.input, "the source")?;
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

impl Glitch {
    const NONE: Glitch = Glitch { peak: 0.0, time: 0.0, width: 0.0 };

    /// Width from the times where the excursion crosses half its peak, given whether it starts
    /// beyond half.
    fn width(crossings: &[f64], starts_beyond: bool, stop: f64) -> Result<f64> {
        let mut width = 0.0;
        let mut beyond_since = if starts_beyond { Some(0.0) } else { None };
        for &t in crossings {
            match beyond_since.take() {
                Some(since) => width += t - since,
                None => beyond_since = Some(t),
            }
        }
        if beyond_since.is_some() {
            bail!("the glitch is still above half its peak at {:.1} ps", stop * 1e12);
        }
        Ok(width)
    }
}

/// Largest excursion of a response from zero over [0, stop], signed, and its time. The largest of
/// a few samples sets a floor that the search of the extremes may skip below.
pub fn peak(response: &Curve, stop: f64) -> Result<(f64, f64)> {
    let floor = (0..=PEAK_SAMPLES)
        .map(|index| response.at(stop * index as f64 / PEAK_SAMPLES as f64).abs())
        .fold(0.0, f64::max);
    let (mut peak, mut time) = (0.0f64, 0.0);
    for t in response.extremes(0.0, stop, floor)? {
        let value = response.at(t);
        if value.abs() > peak.abs() {
            (peak, time) = (value, t);
        }
    }
    Ok((peak, time))
}

/// Glitch of a response over [0, stop], from its extremes and its crossings of half the peak.
pub fn glitch(response: &Curve, stop: f64) -> Result<Glitch> {
    let (peak, time) = self::peak(response, stop)?;
    if peak == 0.0 {
        return Ok(Glitch::NONE);
    }
    let half = 0.5 * peak;
    let found = response.crossings(half, 0.0, stop)?;
    let width = Glitch::width(&found, (response.at(0.0) - half) * peak.signum() > 0.0, stop)?;
    Ok(Glitch { peak, time, width })
}

/// Glitch of a waveform known only point by point, from SAMPLES samples over [0, stop] refined
/// by golden section around the largest.
pub fn glitch_sampled(response: &dyn Fn(f64) -> f64, stop: f64) -> Result<Glitch> {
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
        return Ok(Glitch::NONE);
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
    let found = crossings_between(&half, 0.0, 0.0, stop, SAMPLES);
    let width = Glitch::width(&found, half(0.0) > 0.0, stop)?;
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
