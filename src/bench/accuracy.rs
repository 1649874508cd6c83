// The gates' comparisons of one benched net: the current-source model and the playback of the
// reduced net, each against the transistor testbench on the full ladder

use super::gate::{Check, Class, Comparison, Kind};
use super::pattern::{Direction, Family, Victim};
use super::run::{Confirmed, NetResult, skews_text};
use anyhow::{Result, anyhow, bail};

/// The reduction behind the current-source model's figures.
pub fn current_form() -> String {
    format!("Arnoldi, {} blocks, ports at the drivers, pins folded", super::model::ORDER)
}

fn place_name(place: usize) -> String {
    if place == 0 { "ICG output".into() } else { format!("sink{place}") }
}

fn class(check: Check, figure: &str, corner: &str, kind: Kind) -> Class {
    Class { check, figure: figure.into(), corner: corner.into(), kind }
}

fn at(stimulus: &super::model::Stimulus) -> String {
    format!("{}, skews {} ps", super::pattern::describe(&stimulus.activities), skews_text(&stimulus.skews))
}

/// The class of a held victim's figure at one place: the ICG output is the near end.
fn glitch_figure(family: Family, place: usize) -> String {
    let end = if place == 0 { "near end" } else { "sinks" };
    format!("{}, {end}", family.name())
}

/// The current-source model's comparisons: quiet delays and slews at every sink and edge, each
/// engine's own worst push-out and pull-in, same-skew delays at the fixed skews where both
/// engines cross the threshold equally often, and every glitch place at ngspice's worst point.
pub fn current_source(result: &NetResult, corner: &str) -> Result<Vec<Comparison>> {
    let form = current_form();
    let mut comparisons = Vec::new();
    let mut push = |class: Class, place: String, at: String, ngspice: f64, model: f64, scale: f64, baseline| {
        comparisons.push(Comparison {
            class,
            net: result.net.clone(),
            place,
            at,
            form: form.clone(),
            ngspice,
            model,
            scale,
            baseline,
        })
    };

    // quiet edges
    for (slot, direction) in Direction::BOTH.iter().enumerate() {
        let ngspice = if slot == 0 { &result.quiet_rise[0] } else { &result.quiet_fall };
        let (model, baseline) = (&result.model_quiet[slot], &result.baseline_quiet[slot]);
        for k in 0..4 {
            let delay = class(Check::CurrentSource, &format!("quiet delay {}", direction.name()), corner, Kind::Delay);
            let clk_pin = ngspice.clk_pin[k];
            push(delay, place_name(k + 1), "quiet".into(), clk_pin, model.delays[k], clk_pin, Some(baseline.delays[k]));
            let slew = class(Check::CurrentSource, &format!("quiet slew {}", direction.name()), corner, Kind::Slew);
            let value = ngspice.slews[k];
            push(slew, place_name(k + 1), "quiet".into(), value, model.slews[k], value, Some(baseline.slews[k]));
        }
    }

    for confirmed in &result.families {
        let family = confirmed.family;
        let best = confirmed.best();
        if family.is_delay() {
            // each engine's own worst over skew
            let (place, ngspice) = best.figure.worst()?;
            let (model_place, model) = confirmed.found.figure.worst()?;
            let switch = best.switch.as_ref().ok_or_else(|| anyhow!("{}: no ngspice delays", family.name()))?;
            let where_ = if model_place == place {
                place_name(place + 1)
            } else {
                format!("{} (model {})", place_name(place + 1), place_name(model_place + 1))
            };
            let text =
                format!("ngspice {}; model skews {} ps", at(&best.point.stimulus), skews_text(&confirmed.found.skews));
            let baseline = confirmed.baseline_at_best.values.get(place).copied();
            push(
                class(Check::CurrentSource, &family.name(), corner, Kind::Delay),
                where_,
                text,
                ngspice,
                model,
                switch.clk_pin[place],
                baseline,
            );

            // the same skews, sink by sink where the crossings correspond
            let Victim::Switch(direction) = family.victim() else { bail!("{} holds its victim", family.name()) };
            for fixed in &confirmed.fixed {
                let switch = fixed.evaluated.switch.as_ref().ok_or_else(|| anyhow!("a fixed point has no delays"))?;
                for k in 0..4 {
                    if fixed.model.crossings.get(k) != Some(&switch.crossings[k]) {
                        continue;
                    }
                    push(
                        class(
                            Check::CurrentSource,
                            &format!("same-skew delay {}", direction.name()),
                            corner,
                            Kind::Delay,
                        ),
                        place_name(k + 1),
                        format!("{}, {}", family.name(), at(&fixed.evaluated.point.stimulus)),
                        switch.clk_pin[k],
                        fixed.model.times[k],
                        switch.clk_pin[k],
                        fixed.baseline.times.get(k).copied(),
                    );
                }
            }
        } else {
            for place in 0..best.figure.values.len() {
                push(
                    class(Check::CurrentSource, &glitch_figure(family, place), corner, Kind::Glitch),
                    place_name(place),
                    at(&best.point.stimulus),
                    best.figure.values[place],
                    confirmed.model_at_best.values[place],
                    0.0,
                    confirmed.baseline_at_best.values.get(place).copied(),
                );
            }
        }
    }
    Ok(comparisons)
}

/// Same-skew points whose crossing counts differ between the engines at some sink, as text a
/// point; they are reported and not judged.
pub fn uncorresponding(result: &NetResult) -> Vec<String> {
    let mut found = Vec::new();
    for confirmed in &result.families {
        for fixed in &confirmed.fixed {
            let Some(switch) = &fixed.evaluated.switch else { continue };
            let sinks: Vec<String> = (0..4)
                .filter(|k| fixed.model.crossings.get(*k) != Some(&switch.crossings[*k]))
                .map(|k| {
                    format!(
                        "sink{} ({} crossings in ngspice, {} in the model)",
                        k + 1,
                        switch.crossings[k],
                        fixed.model.crossings.get(k).copied().unwrap_or(0)
                    )
                })
                .collect();
            if !sinks.is_empty() {
                found.push(format!(
                    "{}: {}, {}: {}",
                    result.net,
                    confirmed.family.name(),
                    at(&fixed.evaluated.point.stimulus),
                    sinks.join(", ")
                ));
            }
        }
    }
    found
}

/// The delay points of a net with more than one crossing at a sink, with how far the pin dips
/// back past its threshold in ngspice (and in the model at the same skews where it has one).
pub fn dips(result: &NetResult) -> Vec<String> {
    let mut found = Vec::new();
    for confirmed in &result.families {
        if !confirmed.family.is_delay() {
            continue;
        }
        let best = confirmed.best();
        let Some(switch) = &best.switch else { continue };
        for k in 0..4 {
            if switch.crossings[k] < 2 {
                continue;
            }
            found.push(format!(
                "{}: {} at {}, {}: {} crossings, the pin dips {:.2} mV past its threshold ({} crossings in the model)",
                result.net,
                confirmed.family.name(),
                at(&best.point.stimulus),
                place_name(k + 1),
                switch.crossings[k],
                switch.dips[k] * 1e3,
                confirmed.model_at_best.crossings.get(k).copied().unwrap_or(0)
            ));
        }
    }
    found
}

fn confirmed_of(result: &NetResult, family: Family) -> Option<&Confirmed> {
    result.families.iter().find(|confirmed| confirmed.family == family)
}

/// The two-aggressor glitch of each held-victim family against the sum of its single-aggressor
/// glitches in ngspice, at every place: (net, family, place, both, sum).
pub fn superposition(result: &NetResult) -> Result<Vec<(String, String, String, f64, f64)>> {
    let mut rows = Vec::new();
    for family in Family::all().into_iter().filter(|family| !family.is_delay()) {
        let Some(confirmed) = confirmed_of(result, family) else { continue };
        if confirmed.singles.is_empty() {
            continue;
        }
        let best = confirmed.best();
        for place in 0..best.figure.values.len() {
            let sum: f64 = confirmed.singles.iter().map(|single| single.figure.values[place]).sum();
            if !sum.is_finite() {
                bail!("{}: {} single-aggressor glitches are not finite", result.net, family.name());
            }
            rows.push((result.net.clone(), family.name(), place_name(place), best.figure.values[place], sum));
        }
    }
    Ok(rows)
}

/// The playback's comparisons with the full ladder, both in ngspice: quiet delays and slews at
/// every sink and edge, and every family at ngspice's own worst point, delays sink by sink where
/// the crossings correspond and glitches at every place.
pub fn playback(result: &NetResult, corner: &str) -> Result<Vec<Comparison>> {
    let played = &result.playback;
    let mut comparisons = Vec::new();
    let mut push = |class: Class, place: String, at: String, ngspice: f64, model: f64, scale: f64| {
        comparisons.push(Comparison {
            class,
            net: result.net.clone(),
            place,
            at,
            form: played.form.clone(),
            ngspice,
            model,
            scale,
            baseline: None,
        })
    };
    for (slot, direction) in Direction::BOTH.iter().enumerate() {
        let ladder = if slot == 0 { &result.quiet_rise[0] } else { &result.quiet_fall };
        let reduced = &played.quiet[slot];
        for k in 0..4 {
            let delay = class(Check::Playback, &format!("quiet delay {}", direction.name()), corner, Kind::Delay);
            push(delay, place_name(k + 1), "quiet".into(), ladder.clk_pin[k], reduced.clk_pin[k], ladder.clk_pin[k]);
            let slew = class(Check::Playback, &format!("quiet slew {}", direction.name()), corner, Kind::Slew);
            push(slew, place_name(k + 1), "quiet".into(), ladder.slews[k], reduced.slews[k], ladder.slews[k]);
        }
    }
    for (family, point) in &played.families {
        let confirmed = confirmed_of(result, *family).ok_or_else(|| anyhow!("{}: no ngspice points", family.name()))?;
        let best = confirmed.best();
        if best.point.stimulus != point.point.stimulus {
            bail!("{}: {} was played back at another point than its worst", result.net, family.name());
        }
        match (&best.switch, &point.switch, &best.hold, &point.hold) {
            (Some(ladder), Some(reduced), _, _) => {
                for k in 0..4 {
                    if ladder.crossings[k] != reduced.crossings[k] {
                        continue;
                    }
                    push(
                        class(Check::Playback, &format!("{} delay", family.name()), corner, Kind::Delay),
                        place_name(k + 1),
                        at(&best.point.stimulus),
                        ladder.clk_pin[k],
                        reduced.clk_pin[k],
                        ladder.clk_pin[k],
                    );
                }
            }
            (_, _, Some(ladder), Some(reduced)) => {
                for place in 0..5 {
                    push(
                        class(Check::Playback, &glitch_figure(*family, place), corner, Kind::Glitch),
                        place_name(place),
                        at(&best.point.stimulus),
                        ladder.peaks[place],
                        reduced.peaks[place],
                        0.0,
                    );
                }
            }
            _ => bail!("{}: {} has no figures of the same kind in both runs", result.net, family.name()),
        }
    }
    Ok(comparisons)
}

/// Playback points whose crossing counts differ from the ladder's at some sink.
pub fn playback_uncorresponding(result: &NetResult) -> Vec<String> {
    let mut found = Vec::new();
    for (family, point) in &result.playback.families {
        let Some(confirmed) = confirmed_of(result, *family) else { continue };
        let (Some(ladder), Some(reduced)) = (&confirmed.best().switch, &point.switch) else { continue };
        for k in 0..4 {
            if ladder.crossings[k] != reduced.crossings[k] {
                found.push(format!(
                    "{}: {} at {}, sink{}: {} crossings on the ladder, {} in the playback",
                    result.net,
                    family.name(),
                    at(&point.point.stimulus),
                    k + 1,
                    ladder.crossings[k],
                    reduced.crossings[k]
                ));
            }
        }
    }
    found
}

/// One corner of a bench run.
pub struct CornerRun {
    pub corner: crate::kit::Corner,
    pub results: Vec<NetResult>,
    /// each failed net with its error
    pub failures: Vec<(String, String)>,
    pub tally: crate::spice::Tally,
}

fn list(out: &mut String, title: &str, lines: &[String]) {
    out.push_str(&format!("{title}: {}\n", if lines.is_empty() { "none." } else { "" }));
    for line in lines {
        out.push_str(&format!("- {line}\n"));
    }
    out.push('\n');
}

/// The accuracy page of every corner benched.
pub fn page(
    runs: &[CornerRun],
    verdicts: &[super::gate::Verdict],
    misses: &[String],
    run: &super::report::Run,
) -> Result<String> {
    let mut out = String::new();
    let version = run.version.trim_start_matches('*').split(':').next().unwrap_or(run.version).trim();
    out.push_str("# Accuracy of the reduced nets and the driver models\n\n");
    out.push_str(&format!(
        "Generated by `{}` with {}, run of {}. Do not edit; run the command again. The method is in doc/bench.md.\n\n",
        run.command,
        version,
        crate::reduce::run::today()
    ));
    out.push_str(
        "Each class is a figure and arc kind at one corner. A delay or slew passes within 5% of ngspice's delay or 2 ps, whichever is larger, and a glitch peak within 10 mV (the specification's bounds). For push-out and pull-in the 5% is of the whole delay at ngspice's worst point. The Thevenin baseline is shown beside the current-source model and is not judged.\n\n",
    );
    out.push_str("| corner | nets benched | failed | decks run | from the cache | core-minutes of ngspice |\n|---|---|---|---|---|---|\n");
    for corner_run in runs {
        out.push_str(&format!(
            "| {} | {} | {} | {} | {} | {:.1} |\n",
            corner_run.corner.name(),
            corner_run.results.len(),
            corner_run.failures.len(),
            corner_run.tally.executed,
            corner_run.tally.cached,
            corner_run.tally.seconds / 60.0
        ));
    }
    out.push_str(&format!(
        "\nIn all {} decks were run and {} taken from the cache, {:.1} core-minutes of ngspice.\n\n## Gates\n\n",
        run.executed,
        run.cached,
        run.seconds / 60.0
    ));
    out.push_str(&super::gate::table(verdicts));
    out.push('\n');
    list(&mut out, "Comparisons past the bounds", misses);
    let failed: Vec<String> =
        runs.iter()
            .flat_map(|corner_run| {
                corner_run.failures.iter().map(move |(net, text)| {
                    format!("{} at {}: {}", net, corner_run.corner.name(), text.replace('\n', " "))
                })
            })
            .collect();
    list(&mut out, "Nets that failed, and so have no figures in the gates", &failed);

    let mut same_skew = Vec::new();
    let mut playback_skipped = Vec::new();
    let mut dipped = Vec::new();
    for corner_run in runs {
        for result in &corner_run.results {
            let corner = corner_run.corner.name();
            same_skew.extend(uncorresponding(result).into_iter().map(|line| format!("{corner}, {line}")));
            playback_skipped
                .extend(playback_uncorresponding(result).into_iter().map(|line| format!("{corner}, {line}")));
            dipped.extend(dips(result).into_iter().map(|line| format!("{corner}, {line}")));
        }
    }
    out.push_str("## Crossings\n\n");
    list(
        &mut out,
        "Same-skew points not compared, because the engines cross the threshold a different number of times",
        &same_skew,
    );
    list(&mut out, "Playback points not compared at a sink, for the same reason", &playback_skipped);
    list(
        &mut out,
        "Worst push-outs and pull-ins with more than one crossing, and how far the pin dips back past its threshold",
        &dipped,
    );

    out.push_str("## Superposition\n\nThe glitch of both aggressors at the worst two-aggressor point against the sum of each one alone at its own skew, in ngspice, in mV:\n\n");
    out.push_str(
        "| corner | net | family | place | both | sum of singles | difference |\n|---|---|---|---|---|---|---|\n",
    );
    for corner_run in runs {
        for result in &corner_run.results {
            for (net, family, place, both, sum) in superposition(result)? {
                out.push_str(&format!(
                    "| {} | {net} | {family} | {place} | {:.2} | {:.2} | {:+.2} |\n",
                    corner_run.corner.name(),
                    both * 1e3,
                    sum * 1e3,
                    (both - sum) * 1e3
                ));
            }
        }
    }
    out.push_str("\n## Reduced forms\n\n| net | current-source model | playback |\n|---|---|---|\n");
    if let Some(first) = runs.first() {
        for result in &first.results {
            out.push_str(&format!("| {} | {} | {} |\n", result.net, current_form(), result.playback.form));
        }
    }
    Ok(out)
}
