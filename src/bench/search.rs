// Worst pattern and skew: a scan and golden-section search on the reduced model

use super::measure::worst;
use super::pattern::{Activity, Family};
use crate::reduce::response::greatest;
use anyhow::{Result, anyhow, bail};

/// Points of the first scan of a window, and evaluations of one line search in all.
pub const SCAN: usize = 9;
pub const LINE: usize = 16;
/// Bisection steps of the model's line search at a jump of the last crossing, a side.
pub const JUMP_STEPS: usize = 8;
const GOLDEN: f64 = 0.618_033_988_749_894_8;

/// Per-place figures of one evaluation (delay change at each sink, or glitch at each place),
/// with the time at which each one occurs.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub values: Vec<f64>,
    pub times: Vec<f64>,
    /// threshold crossings at each sink of a switching victim, empty for a held one
    pub crossings: Vec<usize>,
}

impl Figure {
    /// The place with the largest figure by size, and the signed figure there.
    pub fn worst(&self) -> Result<(usize, f64)> {
        worst(&self.values)
    }

    pub fn size(&self) -> Result<f64> {
        Ok(self.worst()?.1.abs())
    }
}

/// What the search needs to know of a net: the figure of a pattern at given skews, each
/// aggressor's skew window, and the window of one aggressor's skew relative to another's.
pub trait Objective: Sync {
    fn figure(&self, family: Family, activities: &[Activity], skews: &[f64]) -> Result<Figure>;
    fn window(&self, family: Family, activities: &[Activity], aggressor: usize) -> Result<(f64, f64)>;
    fn relative_window(
        &self,
        family: Family,
        activities: &[Activity],
        first: usize,
        second: usize,
    ) -> Result<(f64, f64)>;
}

/// Golden-section search for a maximum between a and b, one new point a step. The model's line
/// search and ngspice's confirmation both step through it.
#[derive(Debug, Clone, Copy)]
pub struct Golden {
    a: f64,
    b: f64,
    c: f64,
    d: f64,
    fc: f64,
    fd: f64,
    lower: bool,
}

impl Golden {
    pub fn new(a: f64, b: f64) -> Golden {
        let (c, d) = (b - GOLDEN * (b - a), a + GOLDEN * (b - a));
        Golden { a, b, c, d, fc: f64::NAN, fd: f64::NAN, lower: true }
    }

    /// The two interior points, to be evaluated first.
    pub fn interior(&self) -> (f64, f64) {
        (self.c, self.d)
    }

    pub fn start(&mut self, fc: f64, fd: f64) {
        self.fc = fc;
        self.fd = fd;
    }

    /// Narrows the interval towards the larger interior value and returns the new point.
    pub fn next(&mut self) -> f64 {
        self.lower = self.fc >= self.fd;
        if self.lower {
            self.b = self.d;
            self.d = self.c;
            self.fd = self.fc;
            self.c = self.b - GOLDEN * (self.b - self.a);
            self.c
        } else {
            self.a = self.c;
            self.c = self.d;
            self.fc = self.fd;
            self.d = self.a + GOLDEN * (self.b - self.a);
            self.d
        }
    }

    /// The value at the point that `next` returned.
    pub fn record(&mut self, value: f64) {
        if self.lower {
            self.fc = value;
        } else {
            self.fd = value;
        }
    }
}

/// Largest size of `f` over [low, high]: a scan of SCAN points, then golden section between the
/// neighbours of the best one, LINE evaluations in all, then bisection at a jump of the last
/// crossing beside the best point. Returns the best point with its figure, and every point
/// with its size in the order evaluated.
pub fn line(f: &mut dyn FnMut(f64) -> Result<Figure>, low: f64, high: f64) -> Result<((f64, Figure), Vec<(f64, f64)>)> {
    if !(low.is_finite() && high.is_finite() && high >= low) {
        bail!("search window [{low:e}, {high:e}] is empty or not finite");
    }
    let mut seen: Vec<(f64, Figure)> = Vec::new();
    let mut evaluate = |x: f64, seen: &mut Vec<(f64, Figure)>| -> Result<f64> {
        let figure = f(x)?;
        let size = figure.size()?;
        seen.push((x, figure));
        Ok(size)
    };
    let step = (high - low) / (SCAN - 1) as f64;
    let mut sizes = Vec::new();
    for i in 0..SCAN {
        sizes.push(evaluate(low + i as f64 * step, &mut seen)?);
    }
    let top = greatest(&sizes).expect("the scan has points");
    let (a, b) = (low + top.saturating_sub(1) as f64 * step, low + (top + 1).min(SCAN - 1) as f64 * step);
    if b > a {
        let mut golden = Golden::new(a, b);
        let (c, d) = golden.interior();
        let (fc, fd) = (evaluate(c, &mut seen)?, evaluate(d, &mut seen)?);
        golden.start(fc, fd);
        while seen.len() < LINE {
            let x = golden.next();
            golden.record(evaluate(x, &mut seen)?);
        }
    }
    for jump in jumps(&seen)? {
        bisect(
            &mut |x| {
                evaluate(x, &mut seen)?;
                Ok(seen.last().expect("just evaluated").1.clone())
            },
            &jump,
            JUMP_STEPS,
        )?;
    }
    let sizes = seen.iter().map(|(_, figure)| figure.size()).collect::<Result<Vec<_>>>()?;
    let best = greatest(&sizes).expect("the scan evaluated at least one point");
    let found = seen[best].clone();
    Ok((found, seen.iter().zip(sizes).map(|((x, _), size)| (*x, size)).collect()))
}

/// A jump of the last crossing beside the best point: the best point's coordinate, that of its
/// nearest evaluated neighbour whose crossing count differs at the best point's worst place,
/// the place and the best point's count there.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Jump {
    pub inside: f64,
    pub outside: f64,
    pub place: usize,
    pub count: usize,
}

/// The jumps on either side of the best of `points` (largest size, the first on a tie). A held
/// victim's figures carry no crossings and have none.
pub fn jumps(points: &[(f64, Figure)]) -> Result<Vec<Jump>> {
    let sizes = points.iter().map(|(_, figure)| figure.size()).collect::<Result<Vec<_>>>()?;
    let Some(best) = greatest(&sizes) else { return Ok(Vec::new()) };
    let (x, figure) = &points[best];
    if figure.crossings.is_empty() {
        return Ok(Vec::new());
    }
    let (place, _) = figure.worst()?;
    let count = *figure.crossings.get(place).ok_or_else(|| anyhow!("no crossing count at place {place}"))?;
    let below = points.iter().filter(|(other, _)| other < x).max_by(|a, b| a.0.total_cmp(&b.0));
    let above = points.iter().filter(|(other, _)| other > x).min_by(|a, b| a.0.total_cmp(&b.0));
    let mut found = Vec::new();
    for (other, neighbour) in [below, above].into_iter().flatten() {
        if neighbour.crossings.get(place) != Some(&count) {
            found.push(Jump { inside: *x, outside: *other, place, count });
        }
    }
    Ok(found)
}

/// Bisects a jump `steps` times: a point with the best point's count moves the inside end to it,
/// any other the outside end.
pub fn bisect(evaluate: &mut dyn FnMut(f64) -> Result<Figure>, jump: &Jump, steps: usize) -> Result<()> {
    let (mut inside, mut outside) = (jump.inside, jump.outside);
    for _ in 0..steps {
        let x = 0.5 * (inside + outside);
        let figure = evaluate(x)?;
        if figure.crossings.get(jump.place) == Some(&jump.count) {
            inside = x;
        } else {
            outside = x;
        }
    }
    Ok(())
}

/// The worst skews of one pattern and its figure.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub family: Family,
    pub activities: Vec<Activity>,
    pub skews: Vec<f64>,
    pub figure: Figure,
    pub evaluations: usize,
    /// the skews of every evaluation of the line searches
    pub visited: Vec<Vec<f64>>,
}

impl Found {
    pub fn size(&self) -> f64 {
        self.figure.size().unwrap_or(f64::NAN)
    }
}

/// Searches one pattern. One switching aggressor: a line over its window. Two on a switching
/// victim: a line over a common skew, then one over each aggressor's own skew with the other
/// held. Two on a held victim: the common skew does not matter, so the second aggressor is
/// placed where its single glitch peaks at the same time as the first one's, at the place
/// where their sum is largest, and a line refines its relative skew from there.
pub fn pattern(objective: &dyn Objective, family: Family, activities: &[Activity]) -> Result<Found> {
    let active: Vec<usize> = (0..activities.len()).filter(|k| activities[*k] != Activity::Quiet).collect();
    let mut skews = vec![0.0; activities.len()];
    let mut evaluations = 0;
    // Each line moves the skews only where it beats the best point so far, because its own scan
    // need not contain the point it started from.
    let mut best: Option<Figure> = None;
    let visited = std::cell::RefCell::new(Vec::new());
    let mut along =
        |skews: &mut Vec<f64>, moved: &[usize], low: f64, high: f64, evaluations: &mut usize| -> Result<()> {
            let base = skews.clone();
            let ((x, figure), seen) = line(
                &mut |x| {
                    let mut trial = base.clone();
                    for k in moved {
                        trial[*k] = x;
                    }
                    visited.borrow_mut().push(trial.clone());
                    objective.figure(family, activities, &trial)
                },
                low,
                high,
            )?;
            *evaluations += seen.len();
            let better = match &best {
                None => true,
                Some(found) => figure.size()? > found.size()?,
            };
            if better {
                for k in moved {
                    skews[*k] = x;
                }
                best = Some(figure);
            }
            Ok(())
        };
    match active.as_slice() {
        [] => bail!("pattern {activities:?} has no switching aggressor"),
        [_] if !family.is_delay() => {
            evaluations += 1;
            best = Some(objective.figure(family, activities, &skews)?);
        }
        [k] => {
            let (low, high) = objective.window(family, activities, *k)?;
            along(&mut skews, &[*k], low, high, &mut evaluations)?;
        }
        [first, second] if family.is_delay() => {
            let (low1, high1) = objective.window(family, activities, *first)?;
            let (low2, high2) = objective.window(family, activities, *second)?;
            along(&mut skews, &[*first, *second], low1.min(low2), high1.max(high2), &mut evaluations)?;
            along(&mut skews, &[*second], low2, high2, &mut evaluations)?;
            along(&mut skews, &[*first], low1, high1, &mut evaluations)?;
        }
        [first, second] => {
            let mut alone = |k: usize| -> Result<Figure> {
                let single: Vec<Activity> =
                    (0..activities.len()).map(|j| if j == k { activities[j] } else { Activity::Quiet }).collect();
                evaluations += 1;
                objective.figure(family, &single, &vec![0.0; activities.len()])
            };
            let (one, two) = (alone(*first)?, alone(*second)?);
            let sums: Vec<f64> = one.values.iter().zip(&two.values).map(|(a, b)| a.abs() + b.abs()).collect();
            let (place, _) = worst(&sums)?;
            let aligned = one.times[place] - two.times[place];
            let (low, high) = objective.relative_window(family, activities, *first, *second)?;
            let reach = 0.5 * (high - low);
            along(&mut skews, &[*second], aligned - reach, aligned + reach, &mut evaluations)?;
        }
        _ => bail!("the search handles at most two aggressors, not {}", active.len()),
    }
    let figure = best.expect("every branch evaluated a point");
    Ok(Found { family, activities: activities.to_vec(), skews, figure, evaluations, visited: visited.into_inner() })
}

/// The worst pattern of a family: every pattern searched, the largest figure by size kept
/// (the first pattern on a tie).
pub fn family(objective: &dyn Objective, family: Family, aggressors: usize) -> Result<(Found, Vec<Found>)> {
    let mut all = Vec::new();
    for activities in family.patterns(aggressors) {
        all.push(pattern(objective, family, &activities)?);
    }
    let sizes = all.iter().map(|found| found.figure.size()).collect::<Result<Vec<_>>>()?;
    let best = greatest(&sizes).ok_or_else(|| anyhow!("{} has no pattern", family.name()))?;
    Ok((all[best].clone(), all))
}
