// Model figures judged against transistor-level ngspice, class by class

use anyhow::{Context as _, Result, bail};
use serde::Deserialize;
use std::path::Path;

/// Bound on a glitch peak error (V). The limits file gives only the arc bounds.
pub const GLITCH_BOUND: f64 = 10e-3;

/// The specification's bounds on a model figure.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limits {
    /// share of the delay at the pin
    pub fraction: f64,
    /// least bound on a delay or slew error (s)
    pub floor: f64,
    /// bound on a glitch peak error (V)
    pub glitch: f64,
}

#[derive(Deserialize)]
struct File {
    limits: Section,
}

#[derive(Deserialize)]
struct Section {
    arc_error_pct: f64,
    arc_error_ps: f64,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("limits file {} is missing", path.display()))?;
        Limits::parse(&text).with_context(|| format!("limits file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Limits> {
        let file: File = toml::from_str(text)?;
        let Section { arc_error_pct: percent, arc_error_ps: floor } = file.limits;
        for (key, value) in [("arc_error_pct", percent), ("arc_error_ps", floor)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("[limits] {key} = {value} is not a positive number");
            }
        }
        Ok(Limits { fraction: percent / 100.0, floor: floor * 1e-12, glitch: GLITCH_BOUND })
    }

    /// Largest error that passes. `scale` is the delay from CLK to the pin, which for a push-out
    /// or pull-in is not the figure itself.
    pub fn bound(&self, kind: Kind, scale: f64) -> f64 {
        match kind {
            Kind::Delay | Kind::Slew => (self.fraction * scale).max(self.floor),
            Kind::Glitch => self.glitch,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Check {
    /// the reduced net in ngspice behind transistor cells
    Playback,
    /// the current-source drivers on the reduced net, against the transistor testbench on the
    /// full ladder
    CurrentSource,
}

impl Check {
    pub fn name(self) -> &'static str {
        match self {
            Check::Playback => "playback",
            Check::CurrentSource => "current-source",
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            Check::Playback => "Playback of the reduced net",
            Check::CurrentSource => "Current-source model",
        }
    }

    fn subject(self) -> &'static str {
        match self {
            Check::Playback => "the playback of the reduced net",
            Check::CurrentSource => "the current-source model",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Kind {
    Delay,
    Slew,
    Glitch,
}

impl Kind {
    fn unit(self) -> (&'static str, f64) {
        match self {
            Kind::Delay | Kind::Slew => ("ps", 1e12),
            Kind::Glitch => ("mV", 1e3),
        }
    }

    fn show(self, value: f64) -> String {
        let (unit, factor) = self.unit();
        format!("{:.2} {unit}", value * factor)
    }

    fn signed(self, value: f64) -> String {
        let (unit, factor) = self.unit();
        format!("{:+.2} {unit}", value * factor)
    }
}

/// What is judged together, such as "push-out rise" of the current-source model at tt.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Class {
    pub check: Check,
    pub figure: String,
    pub corner: String,
    pub kind: Kind,
}

impl Class {
    fn describe(&self) -> String {
        format!("{} {} ({})", self.check.name(), self.figure, self.corner)
    }
}

/// One model figure beside ngspice's, in s or V.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub class: Class,
    pub net: String,
    /// sink or ICG output
    pub place: String,
    /// the pattern point, such as "quiet" or "skews 91.8, 91.8 ps"
    pub at: String,
    /// the reduction behind the model figure
    pub form: String,
    pub ngspice: f64,
    pub model: f64,
    /// the delay that the percentage bound applies to
    pub scale: f64,
    /// the Thevenin model's figure, shown and never judged
    pub baseline: Option<f64>,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        self.model - self.ngspice
    }

    pub fn bound(&self, limits: &Limits) -> f64 {
        limits.bound(self.class.kind, self.scale)
    }

    pub fn passes(&self, limits: &Limits) -> bool {
        self.error().abs() <= self.bound(limits)
    }

    pub fn baseline_error(&self) -> Option<f64> {
        self.baseline.map(|baseline| baseline - self.ngspice)
    }

    fn position(&self) -> String {
        format!("{}, {}, {}", self.net, self.place, self.at)
    }
}

/// A comparison past its bound.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub comparison: Comparison,
    pub bound: f64,
}

/// The Thevenin model's largest error in a class and where it was.
#[derive(Debug, Clone, PartialEq)]
pub struct Baseline {
    pub error: f64,
    pub comparison: Comparison,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub class: Class,
    pub count: usize,
    /// the comparison with the largest error against its own bound, the first on a tie
    pub worst: Comparison,
    pub error: f64,
    pub bound: f64,
    pub failures: Vec<Miss>,
    pub baseline: Option<Baseline>,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }
}

/// One verdict per class, in the order the classes first appear.
pub fn judge(comparisons: &[Comparison], limits: &Limits) -> Result<Vec<Verdict>> {
    if comparisons.is_empty() {
        bail!("no model figures to judge");
    }

    // missing results
    for comparison in comparisons {
        let values = [
            ("ngspice", Some(comparison.ngspice)),
            ("model", Some(comparison.model)),
            ("scale", Some(comparison.scale)),
            ("Thevenin", comparison.baseline),
        ];
        for (name, value) in values {
            if let Some(value) = value
                && !value.is_finite()
            {
                bail!(
                    "{}: {} at {} has no {name} figure ({value})",
                    comparison.net,
                    comparison.class.describe(),
                    comparison.place
                );
            }
        }
    }

    let mut verdicts: Vec<Verdict> = Vec::new();
    for comparison in comparisons {
        let error = comparison.error();
        let bound = comparison.bound(limits);
        let at = match verdicts.iter().position(|verdict| verdict.class == comparison.class) {
            Some(at) => at,
            None => {
                verdicts.push(Verdict {
                    class: comparison.class.clone(),
                    count: 0,
                    worst: comparison.clone(),
                    error,
                    bound,
                    failures: Vec::new(),
                    baseline: None,
                });
                verdicts.len() - 1
            }
        };
        let verdict = &mut verdicts[at];
        verdict.count += 1;

        if error.abs() / bound > verdict.error.abs() / verdict.bound {
            verdict.worst = comparison.clone();
            verdict.error = error;
            verdict.bound = bound;
        }
        if !comparison.passes(limits) {
            verdict.failures.push(Miss { comparison: comparison.clone(), bound });
        }
        if let Some(off) = comparison.baseline_error()
            && verdict.baseline.as_ref().is_none_or(|worst| off.abs() > worst.error.abs())
        {
            verdict.baseline = Some(Baseline { error: off, comparison: comparison.clone() });
        }
    }
    Ok(verdicts)
}

fn cell(text: &str) -> String {
    text.replace('|', "\\|")
}

/// A Markdown table for each check and corner.
pub fn table(verdicts: &[Verdict]) -> String {
    let mut groups: Vec<(Check, &str)> = Vec::new();
    for verdict in verdicts {
        let group = (verdict.class.check, verdict.class.corner.as_str());
        if !groups.contains(&group) {
            groups.push(group);
        }
    }

    let mut tables = Vec::new();
    for (check, corner) in groups {
        let mut text = format!("### {}, {corner}\n\n", check.title());
        text.push_str(
            "| Class | Comparisons | Worst error | Bound | Where | Form | Thevenin worst error | Thevenin where | Result |\n",
        );
        text.push_str("|---|---:|---:|---:|---|---|---:|---|---|\n");
        let members = verdicts.iter().filter(|verdict| verdict.class.check == check && verdict.class.corner == corner);
        for verdict in members {
            let kind = verdict.class.kind;
            let (baseline, baseline_where) = match &verdict.baseline {
                Some(worst) => (kind.signed(worst.error), cell(&worst.comparison.position())),
                None => ("none".to_string(), String::new()),
            };
            let result = if verdict.passed() {
                "pass".to_string()
            } else {
                format!("miss ({} of {})", verdict.failures.len(), verdict.count)
            };
            text.push_str(&format!(
                "| {} | {} | {} | {} | {} | {} | {baseline} | {baseline_where} | {result} |\n",
                cell(&verdict.class.figure),
                verdict.count,
                kind.signed(verdict.error),
                kind.show(verdict.bound),
                cell(&verdict.worst.position()),
                cell(&verdict.worst.form),
            ));
        }
        tables.push(text);
    }
    tables.join("\n")
}

/// A pending-list row for every comparison past its bound. Several places of one class at one
/// net share a key.
pub fn misses(verdicts: &[Verdict]) -> Vec<String> {
    let mut rows = Vec::new();
    for verdict in verdicts {
        let class = &verdict.class;
        let kind = class.kind;
        for Miss { comparison, bound } in &verdict.failures {
            rows.push(format!(
                "brief:gates/{}/{}/{}/{}  {} gives {} of {} at {} ({}) where ngspice gives {}, error {} against a bound of {} ({})",
                class.check.name(),
                class.corner,
                comparison.net,
                class.figure.replace(' ', "-"),
                class.check.subject(),
                kind.show(comparison.model),
                class.figure,
                comparison.place,
                comparison.at,
                kind.show(comparison.ngspice),
                kind.signed(comparison.error()),
                kind.show(*bound),
                comparison.form,
            ));
        }
    }
    rows
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const MV: f64 = 1e-3;

    fn limits() -> Limits {
        Limits::parse("[limits]\narc_error_pct = 5\narc_error_ps = 2\n").unwrap()
    }

    fn class(figure: &str, kind: Kind) -> Class {
        Class { check: Check::CurrentSource, figure: figure.into(), corner: "tt".into(), kind }
    }

    fn compare(class: &Class, place: &str, ngspice: f64, model: f64, scale: f64) -> Comparison {
        Comparison {
            class: class.clone(),
            net: "M5_L200_S1p5_A2".into(),
            place: place.into(),
            at: "skews 91.8, 91.8 ps".into(),
            form: "two-pole".into(),
            ngspice,
            model,
            scale,
            baseline: None,
        }
    }

    fn delay(place: &str, ngspice: f64, model: f64) -> Comparison {
        compare(&class("quiet delay rise", Kind::Delay), place, ngspice * PS, model * PS, ngspice * PS)
    }

    #[test]
    fn project_limits() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/varcx.limits.toml");
        assert_eq!(Limits::read(&path).unwrap(), limits());
        assert!(Limits::parse("[limits]\narc_error_pct = 5\n").is_err());
        assert!(Limits::parse("[limits]\narc_error_pct = \"5\"\narc_error_ps = 2\n").is_err());
        assert!(Limits::parse("[limits]\narc_error_pct = 5\narc_error_ps = -2\n").is_err());
    }

    #[test]
    fn delay_edges() {
        let limits = limits();
        assert!(delay("sink1", 20.0, 21.99).passes(&limits));
        assert!(delay("sink1", 20.0, 18.01).passes(&limits));
        assert!(!delay("sink1", 20.0, 22.01).passes(&limits));
        assert!(!delay("sink1", 20.0, 17.99).passes(&limits));
    }

    #[test]
    fn glitch_edges() {
        let limits = limits();
        let glitch = class("glitch victim low", Kind::Glitch);
        let peak = |model: f64| compare(&glitch, "ICG output", 80.0 * MV, model * MV, 40.0 * PS);
        assert!(peak(89.99).passes(&limits));
        assert!(peak(70.01).passes(&limits));
        assert!(!peak(90.01).passes(&limits));
        assert!(!peak(69.99).passes(&limits));
    }

    #[test]
    fn larger_of_percentage_and_floor() {
        let limits = limits();
        assert!((limits.bound(Kind::Delay, 39.0 * PS) - 2.0 * PS).abs() < 1e-18);
        assert!((limits.bound(Kind::Delay, 41.0 * PS) - 2.05 * PS).abs() < 1e-18);
        assert!(delay("sink1", 41.0, 43.04).passes(&limits));
        assert!(!delay("sink1", 39.0, 41.04).passes(&limits));
    }

    #[test]
    fn push_out_bound_from_pin_delay() {
        let limits = limits();
        let push_out = compare(&class("push-out fall", Kind::Delay), "sink3", 10.0 * PS, 14.0 * PS, 100.0 * PS);
        assert!((push_out.bound(&limits) - 5.0 * PS).abs() < 1e-18);
        assert!(push_out.passes(&limits));
    }

    #[test]
    fn worst_in_either_order() {
        let small = delay("sink1", 20.0, 21.0);
        let large = delay("sink2", 20.0, 18.5);
        for list in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let verdicts = judge(&list, &limits()).unwrap();
            assert_eq!(verdicts.len(), 1);
            assert_eq!(verdicts[0].count, 2);
            assert_eq!(verdicts[0].worst.place, "sink2");
            assert!((verdicts[0].error + 1.5 * PS).abs() < 1e-18);
            assert!(verdicts[0].passed());
        }
    }

    #[test]
    fn worst_against_own_bound() {
        // 1.8 ps of a 2 ps bound is worse than 4 ps of 5 ps
        let pull_in = class("pull-in rise", Kind::Delay);
        let wide = compare(&pull_in, "sink1", -10.0 * PS, -6.0 * PS, 100.0 * PS);
        let narrow = compare(&pull_in, "sink2", -10.0 * PS, -8.2 * PS, 20.0 * PS);
        let verdicts = judge(&[wide, narrow], &limits()).unwrap();
        assert_eq!(verdicts[0].worst.place, "sink2");
        assert!((verdicts[0].bound - 2.0 * PS).abs() < 1e-18);

        let glitch = class("past-rail victim high", Kind::Glitch);
        let first = compare(&glitch, "sink1", 0.0, 5.0 * MV, 30.0 * PS);
        let second = compare(&glitch, "sink2", 0.0, -5.0 * MV, 30.0 * PS);
        // a tie keeps the first
        let verdicts = judge(&[first, second], &limits()).unwrap();
        assert_eq!(verdicts[0].worst.place, "sink1");
    }

    #[test]
    fn missing_figure_fails() {
        let limits = limits();
        let mut broken = delay("sink3", 20.0, 21.0);
        broken.model = f64::NAN;
        assert!(!broken.passes(&limits));
        let message = judge(&[delay("sink1", 20.0, 21.0), broken], &limits).unwrap_err().to_string();
        assert!(message.contains("M5_L200_S1p5_A2"));
        assert!(message.contains("quiet delay rise"));
        assert!(message.contains("sink3"));

        let mut broken = delay("sink1", 20.0, 21.0);
        broken.ngspice = f64::NAN;
        assert!(judge(&[broken], &limits).is_err());
        let mut broken = delay("sink1", 20.0, 21.0);
        broken.scale = f64::INFINITY;
        assert!(judge(&[broken], &limits).is_err());
        assert!(judge(&[], &limits).is_err());
    }

    #[test]
    fn baseline_shown_and_not_judged() {
        let mut near = delay("sink1", 20.0, 21.0);
        near.baseline = Some(22.0 * PS);
        let mut far = delay("sink2", 20.0, 20.5);
        far.baseline = Some(70.0 * PS);
        let verdicts = judge(&[near, far], &limits()).unwrap();
        assert!(verdicts[0].passed());
        let worst = verdicts[0].baseline.as_ref().unwrap();
        assert_eq!(worst.comparison.place, "sink2");
        assert!((worst.error - 50.0 * PS).abs() < 1e-18);
        assert!(table(&verdicts).contains("| +50.00 ps | M5_L200_S1p5_A2, sink2, skews 91.8, 91.8 ps | pass |"));
        assert!(misses(&verdicts).is_empty());
    }

    #[test]
    fn miss_rows() {
        let push_out = class("push-out fall", Kind::Delay);
        let miss = compare(&push_out, "sink3", 84.06 * PS, 0.64 * PS, 173.0 * PS);
        let verdicts = judge(&[miss], &limits()).unwrap();
        assert!(!verdicts[0].passed());
        let rows = misses(&verdicts);
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with("brief:gates/current-source/tt/M5_L200_S1p5_A2/push-out-fall  "));
        assert!(rows[0].contains("error -83.42 ps against a bound of 8.65 ps"));
        assert!(table(&verdicts).contains("| push-out fall | 1 | -83.42 ps | 8.65 ps |"));
    }
}
