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
    /// Such as "current-source push-out rise (tt)".
    pub fn describe(&self) -> String {
        format!("{} {} ({})", self.check.name(), self.figure, self.corner)
    }

    /// The pending-list key of the class at one net.
    pub fn key(&self, net: &str) -> String {
        format!("{GATE_ROW}{}/{}/{net}/{}", self.check.name(), self.corner, self.figure.replace(' ', "-"))
    }
}

/// The start of a pending-list key of the gates.
pub const GATE_ROW: &str = "brief:gates/";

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

impl Miss {
    pub fn key(&self) -> String {
        self.comparison.class.key(&self.comparison.net)
    }

    /// The miss as a pending row records it, such as "sink4 -2.52 ps (47.50 against 50.02 ps,
    /// bound 2.50 ps)": the place, the error, the model's figure against ngspice's and the bound.
    pub fn record(&self) -> String {
        let comparison = &self.comparison;
        let kind = comparison.class.kind;
        let (unit, factor) = kind.unit();
        format!(
            "{} {} ({:.2} against {:.2} {unit}, bound {})",
            comparison.place,
            kind.signed(comparison.error()),
            comparison.model * factor,
            comparison.ngspice * factor,
            kind.show(self.bound)
        )
    }

    /// The miss as one line, which is itself a pending row that records it.
    pub fn line(&self) -> String {
        let comparison = &self.comparison;
        let class = &comparison.class;
        format!(
            "{}  {} gives a {} past the specification's bound at {}, {} ({})",
            self.key(),
            class.check.subject(),
            class.figure,
            self.record(),
            comparison.at,
            comparison.form
        )
    }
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
    /// every net with a comparison in the class
    pub nets: Vec<String>,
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
                    nets: Vec::new(),
                });
                verdicts.len() - 1
            }
        };
        let verdict = &mut verdicts[at];
        verdict.count += 1;
        if !verdict.nets.contains(&comparison.net) {
            verdict.nets.push(comparison.net.clone());
        }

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
    verdicts.iter().flat_map(|verdict| verdict.failures.iter().map(Miss::line)).collect()
}

/// The records in the text of a pending row, each as `Miss::record` writes it. A record runs
/// from its place, after " at ", ", " or " and ", to the parenthesis that closes its bound.
fn records(text: &str) -> Vec<&str> {
    let mut found = Vec::new();
    let mut from = 0;
    while let Some(offset) = text[from..].find(", bound ") {
        let middle = from + offset;
        let Some(close) = text[middle..].find(')').map(|end| middle + end + 1) else { break };
        let head = &text[from..text[from..middle].rfind('(').map_or(middle, |open| from + open)];
        let start = [" at ", ", ", " and "]
            .iter()
            .filter_map(|separator| head.rfind(separator).map(|at| at + separator.len()))
            .max()
            .unwrap_or(0);
        found.push(text[from + start..close].trim());
        from = close;
    }
    found
}

/// The run's misses against the gate rows of the pending list.
#[derive(Debug, Default, PartialEq)]
pub struct Listing {
    /// every miss, marked as listed or not
    pub lines: Vec<String>,
    /// the misses that no row records exactly, or every miss under `--gate`
    pub unlisted: usize,
    /// the keys of the rows that record what this run does not measure, each with the reason
    pub stale: Vec<(String, String)>,
}

impl Listing {
    /// A row excuses a miss only where it records that miss exactly, as `Miss::record` writes it,
    /// under the miss's key. A row for a class judged at its net in this run is stale where it
    /// records a miss that the run does not measure, records none, or the class passes there; a
    /// row for a net, corner or check that this run did not judge is left alone. Under `gate`
    /// no row excuses a miss.
    pub fn sort(verdicts: &[Verdict], pending: &str, gate: bool) -> Listing {
        let mut listing = Listing::default();
        let mut rows: Vec<(&str, Vec<&str>)> = Vec::new();
        for line in pending.lines() {
            let Some(key) = line.split_whitespace().next().filter(|key| key.starts_with(GATE_ROW)) else { continue };
            if rows.iter().any(|(other, _)| *other == key) {
                listing.stale.push((key.into(), "the key is listed twice".into()));
                continue;
            }
            if key[GATE_ROW.len()..].split('/').count() != 4 {
                listing
                    .stale
                    .push((key.into(), format!("the key is not of the form {GATE_ROW}CHECK/CORNER/NET/CLASS")));
                continue;
            }
            rows.push((key, records(&line[key.len()..])));
        }

        // each miss against its row
        for verdict in verdicts {
            for miss in &verdict.failures {
                let (key, record) = (miss.key(), miss.record());
                let listed =
                    !gate && rows.iter().any(|(row, recorded)| *row == key && recorded.contains(&record.as_str()));
                listing.lines.push(format!(
                    "{} {}",
                    if listed { "listed gate miss" } else { "GATE MISSED" },
                    miss.line()
                ));
                if !listed {
                    listing.unlisted += 1;
                }
            }
        }

        // each row of a class, net and corner that this run judged
        for (key, recorded) in &rows {
            let judged: Vec<&Verdict> = verdicts
                .iter()
                .filter(|verdict| {
                    let prefix = format!("{GATE_ROW}{}/{}/", verdict.class.check.name(), verdict.class.corner);
                    verdict.nets.iter().any(|net| key.starts_with(&format!("{prefix}{net}/")))
                })
                .collect();
            if judged.is_empty() {
                continue;
            }
            let Some(verdict) =
                judged.iter().find(|verdict| verdict.nets.iter().any(|net| verdict.class.key(net) == *key))
            else {
                listing.stale.push((key.to_string(), "it names no class that this run judged at its net".into()));
                continue;
            };
            let measured: Vec<String> =
                verdict.failures.iter().filter(|miss| miss.key() == *key).map(Miss::record).collect();
            if measured.is_empty() {
                listing
                    .stale
                    .push((key.to_string(), "the class now passes at its net, so the row is to be removed".into()));
            } else if recorded.is_empty() {
                listing.stale.push((
                    key.to_string(),
                    format!("it names no error, and this run measures {}", measured.join(", ")),
                ));
            } else {
                for record in recorded {
                    if !measured.iter().any(|miss| miss == record) {
                        listing.stale.push((
                            key.to_string(),
                            format!("it records {record}, and this run measures {}", measured.join(", ")),
                        ));
                    }
                }
            }
        }
        for (key, reason) in &listing.stale {
            listing.lines.push(format!("STALE ROW {key}: {reason}"));
        }
        listing
    }

    /// `sort` on the pending list at `path`, which must be there.
    pub fn read(verdicts: &[Verdict], path: &Path, gate: bool) -> Result<Listing> {
        let pending =
            std::fs::read_to_string(path).with_context(|| format!("pending list {} is missing", path.display()))?;
        Ok(Listing::sort(verdicts, &pending, gate))
    }

    /// An error for the misses that no row excuses and for every stale row.
    pub fn check(&self, path: &Path, gate: bool) -> Result<()> {
        let mut problems = Vec::new();
        if self.unlisted > 0 {
            problems.push(format!(
                "{} comparisons missed the specification's bounds{}.",
                self.unlisted,
                if gate { "" } else { " and are not on the pending list" }
            ));
        }
        if !self.stale.is_empty() {
            let mut keys: Vec<&str> = self.stale.iter().map(|(key, _)| key.as_str()).collect();
            keys.sort();
            keys.dedup();
            problems.push(format!(
                "{} rows of {} do not record what this run measures: {}.",
                keys.len(),
                path.display(),
                keys.join(", ")
            ));
        }
        if !problems.is_empty() {
            bail!("{}", problems.join(" "));
        }
        Ok(())
    }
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
    fn percentage_just_past_each_side() {
        // 5% of 60 ps is 3 ps, above the 2 ps floor
        let limits = limits();
        assert!((delay("sink1", 60.0, 60.0).bound(&limits) - 3.0 * PS).abs() < 1e-18);
        assert!(delay("sink1", 60.0, 62.99).passes(&limits));
        assert!(delay("sink1", 60.0, 57.01).passes(&limits));
        assert!(!delay("sink1", 60.0, 63.01).passes(&limits));
        assert!(!delay("sink1", 60.0, 56.99).passes(&limits));
        let verdicts = judge(&[delay("sink1", 60.0, 62.99), delay("sink2", 60.0, 56.99)], &limits).unwrap();
        assert_eq!(verdicts[0].failures.len(), 1);
        assert_eq!(verdicts[0].failures[0].comparison.place, "sink2");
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

        // 5% of the 100 ps delay, where 5% of the 10 ps push-out would give the 2 ps floor
        let push_out =
            |model: f64| compare(&class("push-out fall", Kind::Delay), "sink3", 10.0 * PS, model * PS, 100.0 * PS);
        assert!(push_out(14.99).passes(&limits));
        assert!(push_out(5.01).passes(&limits));
        assert!(!push_out(15.01).passes(&limits));
        assert!(!push_out(4.99).passes(&limits));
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
        assert!(rows[0].contains(" at sink3 -83.42 ps (0.64 against 84.06 ps, bound 8.65 ps), skews 91.8, 91.8 ps"));
        assert!(table(&verdicts).contains("| push-out fall | 1 | -83.42 ps | 8.65 ps |"));
    }

    /// One class at one net with one miss, -2.52 ps at sink4 against a bound of 2.50 ps.
    fn one_miss() -> Vec<Verdict> {
        let slew = class("quiet slew rise", Kind::Slew);
        let miss = compare(&slew, "sink4", 50.02 * PS, 47.50 * PS, 50.02 * PS);
        let within = compare(&slew, "sink3", 50.0 * PS, 49.0 * PS, 50.0 * PS);
        judge(&[within, miss], &limits()).unwrap()
    }

    const KEY: &str = "brief:gates/current-source/tt/M5_L200_S1p5_A2/quiet-slew-rise";
    const RECORD: &str = "sink4 -2.52 ps (47.50 against 50.02 ps, bound 2.50 ps)";

    fn stale_keys(listing: &Listing) -> Vec<&str> {
        listing.stale.iter().map(|(key, _)| key.as_str()).collect()
    }

    #[test]
    fn records_of_a_row() {
        let verdicts = one_miss();
        assert_eq!(verdicts[0].failures[0].record(), RECORD);
        let line = &misses(&verdicts)[0];
        assert_eq!(records(&line[KEY.len()..]), [RECORD]);

        let row = "the model's slew is fast at sink4 -2.52 ps (47.50 against 50.02 ps, bound 2.50 ps), \
                   sink3 (model sink4) +3.10 ps (12.00 against 8.90 ps, bound 2.00 ps) and \
                   ICG output +12.00 mV (92.00 against 80.00 mV, bound 10.00 mV) (doc/results/accuracy.md)";
        assert_eq!(
            records(row),
            [
                RECORD,
                "sink3 (model sink4) +3.10 ps (12.00 against 8.90 ps, bound 2.00 ps)",
                "ICG output +12.00 mV (92.00 against 80.00 mV, bound 10.00 mV)"
            ]
        );
        assert!(records("the model's slew is fast at sink4 -2.52 ps (doc/results/accuracy.md)").is_empty());
        assert_eq!(
            records("fast at sink4 -2.52 ps 47.50 against 50.02 ps, bound 2.50 ps)"),
            ["sink4 -2.52 ps 47.50 against 50.02 ps, bound 2.50 ps)"]
        );
    }

    #[test]
    fn a_row_excuses_the_miss_that_it_records() {
        let verdicts = one_miss();
        let row = format!("{KEY}  the slew is fast at {RECORD} (doc/results/accuracy.md)\n");
        let listing = Listing::sort(&verdicts, &row, false);
        assert_eq!(listing.unlisted, 0);
        assert!(listing.stale.is_empty(), "{:?}", listing.stale);
        assert!(listing.lines[0].starts_with(&format!("listed gate miss {KEY}  ")));
        assert!(listing.check(Path::new("pending"), false).is_ok());

        // the printed line is a row too
        let listing = Listing::sort(&verdicts, &misses(&verdicts)[0], false);
        assert_eq!((listing.unlisted, listing.stale.len()), (0, 0));

        // no row excuses a miss under --gate
        let listing = Listing::sort(&verdicts, &row, true);
        assert_eq!(listing.unlisted, 1);
        assert!(listing.lines[0].starts_with("GATE MISSED "));
        let message = listing.check(Path::new("pending"), true).unwrap_err().to_string();
        assert!(message.contains("1 comparisons missed the specification's bounds."), "{message}");
    }

    #[test]
    fn a_miss_without_its_row_fails() {
        let verdicts = one_miss();
        let other = "brief:gates/current-source/tt/M5_L200_S1p5_A2/quiet-slew-fall  \
                     the slew is fast at sink4 -2.52 ps (47.50 against 50.02 ps, bound 2.50 ps)\n";
        for pending in ["", "brief:bench/M5_L200_S1p5_A2  a failed net\n", other] {
            let listing = Listing::sort(&verdicts, pending, false);
            assert_eq!(listing.unlisted, 1);
            assert!(listing.lines[0].starts_with(&format!("GATE MISSED {KEY}  ")));
            let message = listing.check(Path::new("pending"), false).unwrap_err().to_string();
            assert!(
                message.contains("1 comparisons missed the specification's bounds and are not on the pending list")
            );
        }
        // a row of a class that this run did not judge at the net is stale
        assert_eq!(stale_keys(&Listing::sort(&verdicts, other, false)), [&other[..other.find(' ').unwrap()]]);
    }

    #[test]
    fn a_row_with_another_error_is_stale() {
        let verdicts = one_miss();
        let rows = [
            // another error, model figure or bound
            "sink4 -2.53 ps (47.50 against 50.03 ps, bound 2.50 ps)",
            "sink4 -2.52 ps (47.51 against 50.03 ps, bound 2.50 ps)",
            "sink4 -2.52 ps (47.50 against 50.02 ps, bound 2.51 ps)",
            // another place
            "sink3 -2.52 ps (47.50 against 50.02 ps, bound 2.50 ps)",
            // another precision
            "sink4 -2.5 ps (47.5 against 50.0 ps, bound 2.5 ps)",
        ];
        for record in rows {
            let pending = format!("{KEY}  the slew is fast at {record}\n");
            let listing = Listing::sort(&verdicts, &pending, false);
            assert_eq!(listing.unlisted, 1, "{record}");
            assert_eq!(stale_keys(&listing), [KEY]);
            assert!(listing.stale[0].1.contains(record) && listing.stale[0].1.contains(RECORD), "{:?}", listing.stale);
            let message = listing.check(Path::new("signoff/pending"), false).unwrap_err().to_string();
            assert!(
                message.contains(&format!("1 rows of signoff/pending do not record what this run measures: {KEY}."))
            );
        }

        // the miss listed with a stale record beside it
        let pending =
            format!("{KEY}  the slew is fast at {RECORD}, sink3 -2.10 ps (47.90 against 50.00 ps, bound 2.50 ps)\n");
        let listing = Listing::sort(&verdicts, &pending, false);
        assert_eq!(listing.unlisted, 0);
        assert_eq!(stale_keys(&listing), [KEY]);
        assert!(
            listing.lines.iter().any(|line| line.starts_with(&format!("STALE ROW {KEY}: it records sink3 -2.10 ps")))
        );
        assert!(listing.check(Path::new("pending"), false).is_err());
    }

    #[test]
    fn a_row_without_an_error_is_stale() {
        let verdicts = one_miss();
        let pending =
            format!("{KEY}  the current-source model's quiet slew rise is fast at sink4 (doc/results/accuracy.md)\n");
        let listing = Listing::sort(&verdicts, &pending, false);
        assert_eq!(listing.unlisted, 1);
        assert_eq!(stale_keys(&listing), [KEY]);
        assert!(listing.stale[0].1.contains("names no error"));
    }

    #[test]
    fn a_row_of_another_corner() {
        // a run at tt leaves a row at ss alone, and the miss at tt stands unexcused
        let ss = KEY.replace("/tt/", "/ss/");
        let pending = format!("{ss}  the slew is fast at {RECORD}\n");
        let listing = Listing::sort(&one_miss(), &pending, false);
        assert_eq!(listing.unlisted, 1);
        assert!(listing.stale.is_empty());

        // a run at both, where the class passes at ss, finds the row stale
        let mut verdicts = one_miss();
        let mut at_ss = class("quiet slew rise", Kind::Slew);
        at_ss.corner = "ss".into();
        verdicts.extend(judge(&[compare(&at_ss, "sink4", 60.0 * PS, 59.0 * PS, 60.0 * PS)], &limits()).unwrap());
        let listing = Listing::sort(&verdicts, &pending, false);
        assert_eq!(listing.unlisted, 1);
        assert_eq!(stale_keys(&listing), [ss.as_str()]);
        assert!(listing.stale[0].1.contains("passes"));
    }

    #[test]
    fn a_row_of_a_class_that_passes_is_stale() {
        let slew = class("quiet slew rise", Kind::Slew);
        let verdicts = judge(&[compare(&slew, "sink4", 50.02 * PS, 49.0 * PS, 50.02 * PS)], &limits()).unwrap();
        let pending = format!("{KEY}  the slew is fast at {RECORD}\n");
        let listing = Listing::sort(&verdicts, &pending, false);
        assert_eq!(listing.unlisted, 0);
        assert_eq!(stale_keys(&listing), [KEY]);
        assert!(listing.stale[0].1.contains("passes"));
        let message = listing.check(Path::new("pending"), false).unwrap_err().to_string();
        assert!(message.contains(KEY) && !message.contains("comparisons missed"), "{message}");

        // a row of a net that this run did not bench is left alone
        let other = pending.replace("M5_L200_S1p5_A2", "M3_L50_S1p0_A1");
        assert_eq!(Listing::sort(&verdicts, &other, false), Listing::default());
    }

    #[test]
    fn garbled_and_repeated_rows_are_stale() {
        let verdicts = one_miss();
        let row = format!("{KEY}  the slew is fast at {RECORD}\n");
        let listing = Listing::sort(&verdicts, &format!("{row}{row}"), false);
        assert_eq!(stale_keys(&listing), [KEY]);
        assert!(listing.stale[0].1.contains("twice"));

        let short = "brief:gates/current-source/tt/M5_L200_S1p5_A2";
        let listing = Listing::sort(&verdicts, &format!("{row}{short}  a row without its class\n"), false);
        assert_eq!(listing.unlisted, 0);
        assert_eq!(stale_keys(&listing), [short]);

        let typo = KEY.replace("slew", "slwe");
        let listing = Listing::sort(&verdicts, &format!("{row}{typo}  the slew is fast at {RECORD}\n"), false);
        assert_eq!(stale_keys(&listing), [typo.as_str()]);
        assert!(listing.stale[0].1.contains("names no class"));
    }

    #[test]
    fn rows_as_the_pending_list_had_them() {
        // M7_L50_S1p0_A2 at tt before the stage inputs were mixed by load: the glitch high at
        // the ICG output and the four sinks and the undershoot low at sinks 2 to 4, with the
        // rows that signoff/pending held for them, and sink1's undershoot within its bound
        let net = |class: &Class, place: &str, ngspice: f64, model: f64| {
            let mut comparison = compare(class, place, ngspice * MV, model * MV, ngspice * MV);
            comparison.net = "M7_L50_S1p0_A2".into();
            comparison
        };
        let high = class("glitch high, sinks", Kind::Glitch);
        let low = class("undershoot low, sinks", Kind::Glitch);
        let near = class("glitch high, near end", Kind::Glitch);
        let compared = [
            net(&near, "ICG output", 200.134, 213.466),
            net(&high, "sink1", 215.88, 229.62),
            net(&high, "sink2", 227.41, 241.52),
            net(&high, "sink3", 234.44, 248.81),
            net(&high, "sink4", 236.76, 251.25),
            net(&low, "sink1", -170.0, -175.0),
            net(&low, "sink2", -183.11, -193.84),
            net(&low, "sink3", -191.81, -203.01),
            net(&low, "sink4", -194.72, -206.07),
        ];
        let verdicts = judge(&compared, &limits()).unwrap();
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gate_rows.pending");
        let listing = Listing::read(&verdicts, &path, false).unwrap();
        assert_eq!(listing.lines.len(), 8, "{:?}", listing.lines);
        assert!(listing.lines.iter().all(|line| line.starts_with("listed gate miss ")), "{:?}", listing.lines);
        assert!(listing.stale.is_empty(), "{:?}", listing.stale);

        // every gate row of the project's list records at least one miss
        let pending = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
        for row in pending.lines().filter(|line| line.starts_with(GATE_ROW)) {
            assert!(!records(row).is_empty(), "{row}");
        }
        assert!(Listing::read(&verdicts, Path::new("no/such/pending"), false).is_err());
    }
}
