// Markdown summaries of the current-source driver models

use super::{Models, Moved};
use crate::bench::run::NetResult;

/// The models at one corner: each cell's table extremes, capacitances with their spread over the
/// bias points, the sink pins, and each recorded stage input with its spread over the loads.
pub fn summary(models: &Models) -> String {
    let mut text = format!("Current-source drivers at {}:\n\n", models.corner);
    text.push_str(
        "| cell | table points | largest current out (uA) | largest current in (uA) | C out (fF) | C out range (fF) | C Miller (fF) | C Miller range (fF) |\n\
         |---|---|---|---|---|---|---|---|\n",
    );
    for cell in [&models.icg, &models.buffer] {
        let values: Vec<f64> = cell.table.values.iter().flatten().copied().collect();
        let most = values.iter().copied().fold(f64::MIN, f64::max);
        let least = values.iter().copied().fold(f64::MAX, f64::min);
        let range = |moved: Moved| {
            let found: Vec<f64> =
                cell.capacitances.points.iter().filter(|(bias, _)| bias.moved == moved).map(|(_, c)| *c).collect();
            let low = found.iter().copied().fold(f64::MAX, f64::min);
            let high = found.iter().copied().fold(f64::MIN, f64::max);
            format!("{:.3} to {:.3}", low * 1e15, high * 1e15)
        };
        text.push_str(&format!(
            "| {} | {} x {} | {:.1} | {:.1} | {:.3} | {} | {:.3} | {} |\n",
            cell.cell,
            cell.table.x.len(),
            cell.table.y.len(),
            most * 1e6,
            -least * 1e6,
            cell.capacitances.output * 1e15,
            range(Moved::Output),
            cell.capacitances.miller * 1e15,
            range(Moved::Input),
        ));
    }
    text.push_str("\n| sink | clock pin rise (fF) | clock pin fall (fF) |\n|---|---|---|\n");
    for (k, [rise, fall]) in models.pins.iter().enumerate() {
        text.push_str(&format!("| sink{} | {:.4} | {:.4} |\n", k + 1, rise * 1e15, fall * 1e15));
    }
    text.push_str(
        "\nStage inputs, recorded into the nominal training load, with their spread over the other loads:\n\n\
         | layer | cell | output edge | load | first (V) | last (V) | lowest (V) | highest (V) | largest difference (mV) | mid-swing shift (ps) |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
    );
    for layer in &models.layers {
        for (cell, recordings) in [(&models.icg.cell, &layer.icg), (&models.buffer.cell, &layer.buffer)] {
            for (edge, recording) in ["rise", "fall"].iter().zip(recordings) {
                let low = recording.wave.points.iter().map(|(_, v)| *v).fold(f64::MAX, f64::min);
                let high = recording.wave.points.iter().map(|(_, v)| *v).fold(f64::MIN, f64::max);
                text.push_str(&format!(
                    "| {} | {} | {edge} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2} | {:.2} |\n",
                    layer.layer,
                    cell,
                    recording.load,
                    recording.first(),
                    recording.last(),
                    low,
                    high,
                    recording.spread * 1e3,
                    recording.shift * 1e12
                ));
            }
        }
    }
    text
}

/// The specification's delay bound: 5% of the delay or 2 ps, whichever is larger.
pub fn delay_bound(delay: f64) -> f64 {
    (0.05 * delay.abs()).max(2e-12)
}

/// The specification's glitch bound.
pub const GLITCH_BOUND: f64 = 10e-3;

/// One figure at one place of one net: ngspice, the current-source model and the Thevenin
/// baseline. `reference` is the whole delay that the bound is a share of; a glitch has none.
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub net: String,
    pub figure: String,
    pub place: String,
    pub ngspice: f64,
    pub current: f64,
    pub thevenin: f64,
    pub kind: Kind,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Kind {
    /// a delay, or a change of one, whose bound is a share of the whole delay
    Delay {
        reference: f64,
    },
    /// a slew, reported without a bound of the specification
    Slew,
    Glitch,
}

impl Compared {
    pub fn current_error(&self) -> f64 {
        self.current - self.ngspice
    }

    pub fn thevenin_error(&self) -> f64 {
        self.thevenin - self.ngspice
    }

    /// The specification's bound, where it has one.
    pub fn bound(&self) -> Option<f64> {
        match self.kind {
            Kind::Delay { reference } => Some(delay_bound(reference)),
            Kind::Glitch => Some(GLITCH_BOUND),
            Kind::Slew => None,
        }
    }

    /// The current-source model's error over its bound (zero where there is no bound); NaN where
    /// a figure is missing.
    pub fn share(&self) -> f64 {
        match self.bound() {
            Some(bound) => self.current_error().abs() / bound,
            None => 0.0,
        }
    }

    /// Within the bound; a figure that is not a number is not.
    pub fn passes(&self) -> bool {
        self.share() <= 1.0
    }

    fn unit(&self) -> (f64, &'static str) {
        match self.kind {
            Kind::Glitch => (1e3, "mV"),
            _ => (1e12, "ps"),
        }
    }
}

/// Every compared figure of a net: quiet delays and slews at each sink and edge, and each
/// family at ngspice's worst point, at every sink or place.
pub fn compared(result: &NetResult) -> Vec<Compared> {
    let mut rows = Vec::new();
    let mut push = |figure: &str, place: String, ngspice: f64, current: f64, thevenin: f64, kind: Kind| {
        rows.push(Compared {
            net: result.net.clone(),
            figure: figure.to_string(),
            place,
            ngspice,
            current,
            thevenin,
            kind,
        });
    };
    let quiet = [&result.quiet_rise[0], &result.quiet_fall];
    for (edge, name) in ["rise", "fall"].iter().enumerate() {
        for k in 0..4 {
            let measured = quiet[edge];
            push(
                &format!("quiet delay {name}"),
                format!("sink{}", k + 1),
                measured.clk_pin[k],
                result.model_quiet[edge].delays[k],
                result.baseline_quiet[edge].delays[k],
                Kind::Delay { reference: measured.clk_pin[k] },
            );
            push(
                &format!("quiet slew {name}"),
                format!("sink{}", k + 1),
                measured.slews[k],
                result.model_quiet[edge].slews[k],
                result.baseline_quiet[edge].slews[k],
                Kind::Slew,
            );
        }
    }
    for confirmed in &result.families {
        let best = confirmed.best();
        let delay = confirmed.family.is_delay();
        for place in 0..best.figure.values.len() {
            let name = if delay {
                format!("sink{}", place + 1)
            } else if place == 0 {
                "ICG output".into()
            } else {
                format!("sink{place}")
            };
            let kind = if delay { Kind::Delay { reference: best.figure.times[place] } } else { Kind::Glitch };
            push(
                &confirmed.family.name(),
                name,
                best.figure.values[place],
                confirmed.model_at_best.values.get(place).copied().unwrap_or(f64::NAN),
                confirmed.baseline_at_best.values.get(place).copied().unwrap_or(f64::NAN),
                kind,
            );
        }
    }
    rows
}

/// The row with the largest error of the current-source model over its bound (or the largest
/// error where there is no bound) among `rows`; a NaN wins.
pub fn worst<'a>(rows: &[&'a Compared]) -> Option<&'a Compared> {
    let key = |row: &Compared| match row.bound() {
        Some(_) => row.share(),
        None => row.current_error().abs(),
    };
    let mut best: Option<&Compared> = None;
    for row in rows {
        let value = key(row);
        best = match best {
            None => Some(row),
            Some(found) if key(found).is_nan() => Some(found),
            Some(found) => Some(if value.is_nan() || value > key(found) { row } else { found }),
        };
    }
    best
}

/// The worst Thevenin error over `rows` by size.
fn worst_thevenin<'a>(rows: &[&'a Compared]) -> Option<&'a Compared> {
    rows.iter().copied().max_by(|a, b| a.thevenin_error().abs().total_cmp(&b.thevenin_error().abs()))
}

fn signed(value: f64, scale: f64) -> String {
    format!("{:+.2}", value * scale)
}

/// Every figure, net by net, where the current-source model misses the specification's bound:
/// one line a net and figure, with the worst place and its error.
pub fn misses(results: &[NetResult]) -> Vec<String> {
    let mut lines = Vec::new();
    for result in results {
        let rows = compared(result);
        let mut figures: Vec<&str> = Vec::new();
        for row in &rows {
            if !figures.contains(&row.figure.as_str()) {
                figures.push(&row.figure);
            }
        }
        for figure in figures {
            let of: Vec<&Compared> = rows.iter().filter(|row| row.figure == figure).collect();
            if let Some(row) = worst(&of) {
                if !row.passes() {
                    let (scale, unit) = row.unit();
                    lines.push(format!(
                        "{} {}: {} {unit} against ngspice's {:.2} {unit} at {} (bound {:.2} {unit})",
                        row.net,
                        row.figure,
                        signed(row.current_error(), scale),
                        row.ngspice * scale,
                        row.place,
                        row.bound().unwrap_or(f64::NAN) * scale
                    ));
                }
            }
        }
    }
    lines
}

/// How the page was made.
pub struct Run<'a> {
    pub command: &'a str,
    pub version: &'a str,
}

/// The results page of the two driver models against the transistor testbench.
pub fn page(models: &Models, results: &[NetResult], failures: &[crate::bench::run::Failure], run: &Run) -> String {
    let mut out = format!("# Driver models against the transistor testbench at {}\n\n", models.corner);
    let version = run.version.trim_start_matches('*').split(':').next().unwrap_or(run.version).trim();
    out.push_str(&format!(
        "Generated by `{}` with {}, run of {}. Do not edit; run the command again. The method is in doc/drivers.md.\n\n",
        run.command,
        version,
        crate::reduce::run::today()
    ));
    out.push_str(&format!(
        "The reduced net (Arnoldi, order {}) behind each driver model against ngspice on the full ladder with the transistor cells, on {} nets; {} failed. \
         The current-source model is the search's model; the Thevenin model (a ramp behind one resistance, fitted per layer) is the baseline that an NLDM-based calculator would use, and no bound judges it. \
         Delays are in ps and glitches in mV. A bound is the specification's: 5% of the delay or 2 ps, whichever is larger, and 10 mV on a glitch; slews have none. \
         These figures are reported here; the gates that judge them are not built yet.\n\n",
        crate::bench::model::ORDER,
        results.len(),
        failures.len()
    ));
    if !failures.is_empty() {
        out.push_str("## Failed nets\n\n| net | error |\n|---|---|\n");
        for failure in failures {
            out.push_str(&format!("| {} | {} |\n", failure.net, failure.text.replace('|', "/").replace('\n', " ")));
        }
        out.push('\n');
    }
    out.push_str("## The models\n\n");
    out.push_str(&summary(models));

    let all: Vec<Compared> = results.iter().flat_map(compared).collect();
    let mut figures: Vec<String> = Vec::new();
    for row in &all {
        if !figures.contains(&row.figure) {
            figures.push(row.figure.clone());
        }
    }
    out.push_str(
        "\n## Worst error of each figure over the nets\n\n\
         | figure | current source: worst error | where | past the bound | Thevenin: worst error | where | past the bound |\n\
         |---|---|---|---|---|---|---|\n",
    );
    for figure in &figures {
        let of: Vec<&Compared> = all.iter().filter(|row| &row.figure == figure).collect();
        let (Some(current), Some(thevenin)) = (worst(&of), worst_thevenin(&of)) else { continue };
        let (scale, unit) = current.unit();
        let nets_past = |past: &dyn Fn(&Compared) -> bool| -> String {
            if current.bound().is_none() {
                return "-".into();
            }
            let mut nets: Vec<&str> = of.iter().filter(|row| past(row)).map(|row| row.net.as_str()).collect();
            nets.dedup();
            let total = results.len();
            format!("{} of {total} nets", nets.len())
        };
        out.push_str(&format!(
            "| {figure} | {} {unit} | {} {} | {} | {} {unit} | {} {} | {} |\n",
            signed(current.current_error(), scale),
            current.net,
            current.place,
            nets_past(&|row: &Compared| !row.passes()),
            signed(thevenin.thevenin_error(), scale),
            thevenin.net,
            thevenin.place,
            nets_past(&|row: &Compared| row.bound().is_some_and(|bound| !(row.thevenin_error().abs() <= bound))),
        ));
    }

    out.push_str("\n## Each net\n\nThe worst error of each figure over the sinks (or places), current-source model / Thevenin model:\n\n");
    out.push_str(&format!("| net | {} |\n|---|{}\n", figures.join(" | "), "---|".repeat(figures.len())));
    for result in results {
        let rows = compared(result);
        let cells: Vec<String> = figures
            .iter()
            .map(|figure| {
                let of: Vec<&Compared> = rows.iter().filter(|row| &row.figure == figure).collect();
                match (worst(&of), worst_thevenin(&of)) {
                    (Some(current), Some(thevenin)) => {
                        let (scale, _) = current.unit();
                        let mark = if current.passes() { "" } else { " (past)" };
                        format!(
                            "{}{mark} / {}",
                            signed(current.current_error(), scale),
                            signed(thevenin.thevenin_error(), scale)
                        )
                    }
                    _ => "-".into(),
                }
            })
            .collect();
        out.push_str(&format!("| {} | {} |\n", result.net, cells.join(" | ")));
    }

    let missed = misses(results);
    out.push_str("\n## Figures past the bound with the current-source model\n\n");
    if missed.is_empty() {
        out.push_str("None.\n");
    } else {
        for line in &missed {
            out.push_str(&format!("- {line}\n"));
        }
    }

    out.push_str(
        "\n## The solver against its second simulation\n\n\
         The same tables, capacitances and recorded stage inputs as XSPICE table2d sources driving the full ladder in ngspice, against varcx's solver on the reduced net: a quiet rising and falling edge, and the glitches past either rail with every aggressor against the held victim. The bound is 0.5 ps and 1 mV.\n\n\
         | net | figures | largest time difference (ps) | largest voltage difference (mV) |\n|---|---|---|---|\n",
    );
    for result in results {
        let largest = |time: bool| {
            result.second.iter().filter(|row| row.time == time).map(|row| row.difference().abs()).fold(0.0, f64::max)
        };
        out.push_str(&format!(
            "| {} | {} | {:.3} | {:.3} |\n",
            result.net,
            result.second.len(),
            largest(true) * 1e12,
            largest(false) * 1e3
        ));
    }

    out.push_str(
        "\n## One model evaluation against one ngspice point\n\n\
         The quiet rising edge of a whole net with all its ports: the current-source model's first evaluation (with the projection of the net), the median of later ones as the search makes them, and the same point in ngspice with the transistor cells, run afresh, all timed in this run on one thread each while other runs shared the machine.\n\n\
         | net | first evaluation (ms) | evaluation (ms) | ngspice point (s) | ngspice over evaluation |\n|---|---|---|---|---|\n",
    );
    for result in results {
        let timing = result.timing;
        out.push_str(&format!(
            "| {} | {:.1} | {:.1} | {:.2} | {:.0} |\n",
            result.net,
            timing.model_first * 1e3,
            timing.model * 1e3,
            timing.ngspice,
            timing.ngspice / timing.model
        ));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(ngspice: f64, current: f64, kind: Kind) -> Compared {
        Compared {
            net: "n".into(),
            figure: "f".into(),
            place: "sink1".into(),
            ngspice,
            current,
            thevenin: ngspice,
            kind,
        }
    }

    #[test]
    fn the_larger_of_five_percent_and_two_picoseconds() {
        // 5% of 40 ps is 2 ps: the crossover
        assert!((delay_bound(40e-12) - 2e-12).abs() < 1e-24);
        assert!((delay_bound(20e-12) - 2e-12).abs() < 1e-24);
        assert!((delay_bound(100e-12) - 5e-12).abs() < 1e-24);
        let just = |delay: f64, error: f64| row(delay, delay + error, Kind::Delay { reference: delay });
        assert!(just(20e-12, 1.99e-12).passes() && !just(20e-12, 2.01e-12).passes());
        assert!(just(100e-12, -4.99e-12).passes() && !just(100e-12, -5.01e-12).passes());
        assert!(row(0.1, 0.1099, Kind::Glitch).passes() && !row(0.1, 0.1101, Kind::Glitch).passes());
        assert!(!row(0.1, f64::NAN, Kind::Glitch).passes());
        assert!(row(50e-12, 90e-12, Kind::Slew).passes());
    }

    #[test]
    fn the_worst_in_either_order_and_a_nan_wins() {
        let small = row(100e-12, 101e-12, Kind::Delay { reference: 100e-12 });
        let large = row(30e-12, 33e-12, Kind::Delay { reference: 30e-12 });
        assert_eq!(worst(&[&small, &large]).unwrap(), &large);
        assert_eq!(worst(&[&large, &small]).unwrap(), &large);
        let missing = row(30e-12, f64::NAN, Kind::Delay { reference: 30e-12 });
        assert!(worst(&[&large, &missing]).unwrap().current.is_nan());
        assert!(worst(&[&missing, &large]).unwrap().current.is_nan());
        assert!(worst(&[]).is_none());
    }
}
