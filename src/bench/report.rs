// What `varcx bench` prints and writes: tables per net, the results page and the worst cases

use super::pattern::{Family, Victim, describe};
use super::run::{Confirmed, Failure, Layer, NetResult, skews_text};
use crate::circuit::stage::Driven;
use anyhow::Result;
use serde::Serialize;
use std::fmt::Write;
use std::path::Path;

fn ps(value: f64) -> String {
    format!("{:.2}", value * 1e12)
}

fn mv(value: f64) -> String {
    format!("{:.2}", value * 1e3)
}

fn place_name(place: usize) -> String {
    if place == 0 { "ICG output".into() } else { format!("sink{place}") }
}

/// Fitted drivers of every layer, as a Markdown table.
pub fn fits(layers: &[Layer]) -> String {
    let mut out = String::new();
    let _ =
        writeln!(out, "| layer | cell | edge | ramp start (ps) | ramp (ps) | R (ohm) | worst training error (ps) |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|");
    for layer in layers {
        for (driven, direction, fitted) in &layer.fits {
            let cell = match driven {
                Driven::Icg => "ICGx2 (GCLK)",
                Driven::Buffer => "BUFx4 (Y)",
            };
            let _ = writeln!(
                out,
                "| {} | {cell} | {} | {} | {} | {:.0} | {} |",
                layer.name,
                direction.name(),
                ps(fitted.drive.offset),
                ps(fitted.drive.ramp),
                fitted.drive.resistance,
                ps(fitted.worst())
            );
        }
    }
    out
}

fn worst_row(out: &mut String, confirmed: &Confirmed) {
    let best = confirmed.best();
    let (place, value) = best.figure.worst().unwrap_or((0, f64::NAN));
    let model = confirmed.model_at_best.values.get(place).copied().unwrap_or(f64::NAN);
    let (model_place, model_own) = confirmed.found.figure.worst().unwrap_or((0, f64::NAN));
    let delay = confirmed.family.is_delay();
    let format = |value: f64| if delay { ps(value) } else { mv(value) };
    // delay figures are indexed by sink from 0, glitch figures by place with the ICG output first
    let name = |place: usize| if delay { place_name(place + 1) } else { place_name(place) };
    let _ = writeln!(
        out,
        "| {} | {} | {} | {} | {} | {} | {} ({}) | {} |",
        confirmed.family.name(),
        describe(&best.point.stimulus.activities),
        skews_text(&best.point.stimulus.skews),
        name(place),
        format(value),
        format(model),
        format(model_own),
        name(model_place),
        confirmed.points.len()
    );
}

/// The tables of one net.
pub fn net(result: &NetResult) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "### {}\n\n{} ngspice points and {} evaluations of the search's model; the longest run is {} ps.\n",
        result.net,
        result.points,
        result.model_evaluations,
        ps(result.stop)
    );
    let _ = writeln!(out, "Quiet aggressors, ngspice (the current-source model in brackets), in ps:\n");
    let _ = writeln!(
        out,
        "| sink | CLK to pin rise | CLK to pin fall | GCLK to pin rise | GCLK to pin fall | slew rise | slew fall | CLK to output, capturing 1 | CLK to output, capturing 0 |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
    for k in 0..4 {
        let rise = &result.quiet_rise[0];
        let fall = &result.quiet_fall;
        let output =
            |index: usize| result.quiet_rise[index].clk_out.map(|outputs| ps(outputs[k])).unwrap_or_else(|| "-".into());
        let _ = writeln!(
            out,
            "| sink{} | {} ({}) | {} ({}) | {} | {} | {} ({}) | {} ({}) | {} | {} |",
            k + 1,
            ps(rise.clk_pin[k]),
            ps(result.model_quiet[0].delays[k]),
            ps(fall.clk_pin[k]),
            ps(result.model_quiet[1].delays[k]),
            ps(rise.gclk_pin[k]),
            ps(fall.gclk_pin[k]),
            ps(rise.slews[k]),
            ps(result.model_quiet[0].slews[k]),
            ps(fall.slews[k]),
            ps(result.model_quiet[1].slews[k]),
            output(0),
            output(1)
        );
    }
    let _ = writeln!(
        out,
        "\nWorst pattern of each figure (ps for delays, mV for glitches): ngspice's worst point, the current-source model at the same skews, and that model's own worst:\n"
    );
    let _ = writeln!(
        out,
        "| figure | pattern | skews (ps) | at | ngspice | model there | model's worst | ngspice points |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|");
    for confirmed in &result.families {
        worst_row(&mut out, confirmed);
    }
    let _ = writeln!(
        out,
        "\nEvery sink and place at each figure's worst point (ngspice, the current-source model in brackets):\n"
    );
    let _ = writeln!(out, "| figure | ICG output | sink1 | sink2 | sink3 | sink4 |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for confirmed in &result.families {
        let best = confirmed.best();
        let mut cells = Vec::new();
        if confirmed.family.is_delay() {
            cells.push("-".to_string());
            for k in 0..4 {
                let crossings = best.switch.as_ref().map_or(0, |result| result.crossings[k]);
                let slew = best.switch.as_ref().map_or(f64::NAN, |result| result.slews[k]);
                cells.push(format!(
                    "{} ({}) ps, slew {} ps{}",
                    ps(best.figure.values[k]),
                    ps(confirmed.model_at_best.values[k]),
                    ps(slew),
                    if crossings > 1 { format!(", {crossings} crossings") } else { String::new() }
                ));
            }
        } else {
            for place in 0..5 {
                let width = best.hold.as_ref().map_or(f64::NAN, |result| result.widths[place]);
                let halves = best.hold.as_ref().map_or(0, |result| result.halves[place]);
                cells.push(format!(
                    "{} ({}) mV, {} ps wide{}",
                    mv(best.figure.values[place]),
                    mv(confirmed.model_at_best.values[place]),
                    ps(width),
                    if halves > 2 { format!(", {halves} half crossings") } else { String::new() }
                ));
            }
        }
        let _ = writeln!(out, "| {} | {} |", confirmed.family.name(), cells.join(" | "));
    }
    let doubles = result.double_edges();
    let _ = writeln!(
        out,
        "\nDouble clock edges in the ngspice points: {}",
        if doubles.is_empty() { "none.".into() } else { String::new() }
    );
    for line in &doubles {
        let _ = writeln!(out, "- {line}");
    }
    let falses = result.false_clocks();
    let _ = writeln!(
        out,
        "\nSink outputs changed by a glitch or by a falling clock edge: {}",
        if falses.is_empty() { "none.".into() } else { String::new() }
    );
    for line in &falses {
        let _ = writeln!(out, "- {line}");
    }
    out
}

/// The worst point of each delay figure, which the sense check reads.
#[derive(Debug, Serialize)]
struct Worst {
    net: String,
    case: String,
    corner: String,
    input_slew_ps: f64,
    delay: Vec<WorstDelay>,
}

#[derive(Debug, Serialize)]
struct WorstDelay {
    figure: String,
    victim: String,
    activities: Vec<String>,
    skews_ps: Vec<f64>,
    sink: usize,
    value_ps: f64,
    stop_ps: f64,
}

pub fn write_worst(result: &NetResult, corner: &str, input_slew: f64, folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder)?;
    let mut worst = Worst {
        net: result.net.clone(),
        case: result.case.display().to_string(),
        corner: corner.into(),
        input_slew_ps: input_slew * 1e12,
        delay: Vec::new(),
    };
    for confirmed in &result.families {
        let (figure, direction) = match confirmed.family {
            Family::PushOut(direction) => ("push_out", direction),
            Family::PullIn(direction) => ("pull_in", direction),
            Family::Glitch { .. } | Family::PastRail { .. } => continue,
        };
        let best = confirmed.best();
        let (place, value) = best.figure.worst()?;
        let Victim::Switch(_) = best.point.stimulus.victim else { continue };
        worst.delay.push(WorstDelay {
            figure: figure.into(),
            victim: direction.name().into(),
            activities: best.point.stimulus.activities.iter().map(|activity| activity.name().to_string()).collect(),
            skews_ps: best.point.stimulus.skews.iter().map(|skew| skew * 1e12).collect(),
            sink: place + 1,
            value_ps: value * 1e12,
            stop_ps: (best.point.stop - best.point.clock) * 1e12,
        });
    }
    let path = folder.join(format!("{}.toml", result.net));
    std::fs::write(&path, toml::to_string(&worst)?)?;
    Ok(())
}

/// How a results page was made.
pub struct Run<'a> {
    pub command: &'a str,
    pub version: &'a str,
    pub seconds: f64,
    pub executed: usize,
    pub cached: usize,
}

/// The results page of one corner.
pub fn page(corner: &str, layers: &[Layer], results: &[NetResult], failures: &[Failure], run: &Run) -> String {
    let mut out = String::new();
    let points: usize = results.iter().map(|result| result.points).sum();
    let _ = writeln!(out, "# Testbench results at {corner}\n");
    let version = run.version.trim_start_matches('*').split(':').next().unwrap_or(run.version).trim();
    let _ = writeln!(
        out,
        "Generated by `{}` with {}, run of {}. Do not edit; run the command again. The method is in doc/bench.md.\n",
        run.command,
        version,
        crate::reduce::run::today()
    );
    let _ = writeln!(
        out,
        "{} of {} nets were benched and {} failed. They took {points} ngspice points in {} decks run and {} decks taken from the cache, and {:.1} core-minutes of ngspice in this run. Delays are in ps and glitches in mV.\n",
        results.len(),
        results.len() + failures.len(),
        failures.len(),
        run.executed,
        run.cached,
        run.seconds / 60.0
    );
    if !failures.is_empty() {
        let _ = writeln!(out, "## Failed nets\n\n| net | error |\n|---|---|");
        for failure in failures {
            let text = failure.text.replace('|', "/").replace('\n', " ");
            let _ = writeln!(out, "| {} | {text} |", failure.net);
        }
        out.push('\n');
    }
    let _ = writeln!(
        out,
        "## Thevenin fits\n\nThe baseline driver model. The search runs on the current-source model of doc/drivers.md.\n"
    );
    out.push_str(&fits(layers));
    let _ = writeln!(out, "\n## Nets\n");
    for result in results {
        out.push_str(&net(result));
        out.push('\n');
    }
    out
}
