// The gates' comparisons of one benched net: the current-source model and the playback of the
// reduced net, each against the transistor testbench on the full ladder

use super::gate::{Check, Class, Comparison, Kind};
use super::pattern::{Direction, Family, Victim};
use super::run::{Confirmed, Evaluated, FIXED, NetResult, skews_text};
use anyhow::{Result, anyhow, bail};

/// The reduction behind the current-source model's figures.
pub fn current_form() -> String {
    format!(
        "block Krylov, {} blocks, ports at the drivers and every sink, each sink pin its input stage where that passes the fixture, else one capacitance",
        super::model::PORT_ORDER
    )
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

/// Sinks of a net, and places of a glitch (the ICG output and the sinks).
const SINKS: usize = 4;
const PLACES: usize = SINKS + 1;

/// The classes of a family's comparisons in one check.
fn family_classes(check: Check, family: Family, corner: &str) -> Vec<Class> {
    match (family.victim(), check) {
        (Victim::Switch(direction), Check::CurrentSource) => vec![
            class(check, &family.name(), corner, Kind::Delay),
            class(check, &format!("same-skew delay {}", direction.name()), corner, Kind::Delay),
        ],
        (Victim::Switch(_), Check::Playback) => {
            vec![class(check, &format!("{} delay", family.name()), corner, Kind::Delay)]
        }
        (Victim::Hold { .. }, _) => {
            (0..2).map(|place| class(check, &glitch_figure(family, place), corner, Kind::Glitch)).collect()
        }
    }
}

/// A family that was searched and left a class without one of its comparisons.
fn lacking(result: &NetResult, classes: &[Class], why: &str) -> anyhow::Error {
    let names: Vec<String> = classes.iter().map(Class::describe).collect();
    anyhow!("{}: {why}, which leaves {} without a comparison", result.net, names.join(" and "))
}

/// The confirmation of a family and its best ngspice point, or an error naming its classes.
fn confirmation<'a>(
    result: &'a NetResult,
    family: Family,
    classes: &[Class],
) -> Result<(&'a Confirmed, &'a Evaluated)> {
    let confirmed = confirmed_of(result, family)
        .ok_or_else(|| lacking(result, classes, &format!("{} has no ngspice confirmation", family.name())))?;
    let best = confirmed
        .points
        .get(confirmed.best)
        .ok_or_else(|| lacking(result, classes, &format!("{} has no best ngspice point", family.name())))?;
    Ok((confirmed, best))
}

/// The current-source model's comparisons: quiet delays and slews at every sink and edge, each
/// engine's own worst push-out and pull-in, same-skew delays at the fixed skews where both
/// engines cross the threshold equally often, and every glitch place at ngspice's worst point.
/// A family without its figures in either engine is an error that names its classes, and so is
/// a same-skew class that unequal crossings leave without a single sink.
pub fn current_source(result: &NetResult, corner: &str) -> Result<Vec<Comparison>> {
    let form = current_form();
    let mut comparisons = Vec::new();
    let mut left_out: Vec<(Class, String)> = Vec::new();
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
            baseline: Some(baseline),
        })
    };

    // quiet edges
    for (slot, direction) in Direction::BOTH.iter().enumerate() {
        let ngspice = if slot == 0 { &result.quiet_rise[0] } else { &result.quiet_fall };
        let (model, baseline) = (&result.model_quiet[slot], &result.baseline_quiet[slot]);
        for k in 0..SINKS {
            let delay = class(Check::CurrentSource, &format!("quiet delay {}", direction.name()), corner, Kind::Delay);
            let clk_pin = ngspice.clk_pin[k];
            push(delay, place_name(k + 1), "quiet".into(), clk_pin, model.delays[k], clk_pin, baseline.delays[k]);
            let slew = class(Check::CurrentSource, &format!("quiet slew {}", direction.name()), corner, Kind::Slew);
            let value = ngspice.slews[k];
            push(slew, place_name(k + 1), "quiet".into(), value, model.slews[k], value, baseline.slews[k]);
        }
    }

    for family in Family::all() {
        let classes = family_classes(Check::CurrentSource, family, corner);
        let missing = |why: String| lacking(result, &classes, &why);
        let (confirmed, best) = confirmation(result, family, &classes)?;
        let figures = [
            ("ngspice", &best.figure.values),
            ("the model at its own worst point", &confirmed.found.figure.values),
            ("the model at ngspice's worst point", &confirmed.model_at_best.values),
            ("the Thevenin model", &confirmed.baseline_at_best.values),
        ];
        let places = if family.is_delay() { SINKS } else { PLACES };
        for (engine, values) in figures {
            if values.len() != places {
                return Err(missing(format!(
                    "{engine} gives {} of the {places} figures of {}",
                    values.len(),
                    family.name()
                )));
            }
        }
        if family.is_delay() {
            // each engine's own worst over skew
            let (place, ngspice) = best.figure.worst()?;
            let (model_place, model) = confirmed.found.figure.worst()?;
            let switch = best
                .switch
                .as_ref()
                .ok_or_else(|| missing(format!("ngspice's worst point of {} has no delays", family.name())))?;
            let where_ = if model_place == place {
                place_name(place + 1)
            } else {
                format!("{} (model {})", place_name(place + 1), place_name(model_place + 1))
            };
            let text =
                format!("ngspice {}; model skews {} ps", at(&best.point.stimulus), skews_text(&confirmed.found.skews));
            let baseline = confirmed.baseline_at_best.values[place];
            push(classes[0].clone(), where_, text, ngspice, model, switch.clk_pin[place], baseline);

            // the same skews, sink by sink where the crossings correspond
            if confirmed.fixed.len() != FIXED.len() {
                return Err(missing(format!(
                    "{} of the {} same-skew points of {} have figures",
                    confirmed.fixed.len(),
                    FIXED.len(),
                    family.name()
                )));
            }
            for fixed in &confirmed.fixed {
                let point = format!("{}, {}", family.name(), at(&fixed.evaluated.point.stimulus));
                let switch = fixed
                    .evaluated
                    .switch
                    .as_ref()
                    .ok_or_else(|| missing(format!("ngspice gives no delays at {point}")))?;
                for (engine, figure) in [("the model", &fixed.model), ("the Thevenin model", &fixed.baseline)] {
                    if figure.times.len() != SINKS || figure.crossings.len() != SINKS {
                        return Err(missing(format!("{engine} gives no delay at every sink at {point}")));
                    }
                }
                let mut unequal = Vec::new();
                for k in 0..SINKS {
                    if fixed.model.crossings[k] != switch.crossings[k] {
                        unequal.push(format!(
                            "{} ({} crossings in ngspice, {} in the model)",
                            place_name(k + 1),
                            switch.crossings[k],
                            fixed.model.crossings[k]
                        ));
                        continue;
                    }
                    push(
                        classes[1].clone(),
                        place_name(k + 1),
                        point.clone(),
                        switch.clk_pin[k],
                        fixed.model.times[k],
                        switch.clk_pin[k],
                        fixed.baseline.times[k],
                    );
                }
                if !unequal.is_empty() {
                    left_out.push((classes[1].clone(), format!("{point}: {}", unequal.join(", "))));
                }
            }
        } else {
            for place in 0..PLACES {
                push(
                    classes[usize::from(place > 0)].clone(),
                    place_name(place),
                    at(&best.point.stimulus),
                    best.figure.values[place],
                    confirmed.model_at_best.values[place],
                    0.0,
                    confirmed.baseline_at_best.values[place],
                );
            }
        }
    }

    // a same-skew class with no sink left
    if let Some((class, _)) = left_out.iter().find(|(class, _)| comparisons.iter().all(|other| other.class != *class)) {
        let points: Vec<&str> =
            left_out.iter().filter(|(other, _)| other == class).map(|(_, text)| text.as_str()).collect();
        return Err(lacking(
            result,
            std::slice::from_ref(class),
            &format!(
                "the engines cross the threshold a different number of times at every sink of every same-skew point [{}]",
                points.join("; ")
            ),
        ));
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
/// the crossings correspond and glitches at every place. A family that was not played back, was
/// played back at another point, or crosses unequally at every sink is an error that names its
/// classes.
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
        for k in 0..SINKS {
            let delay = class(Check::Playback, &format!("quiet delay {}", direction.name()), corner, Kind::Delay);
            push(delay, place_name(k + 1), "quiet".into(), ladder.clk_pin[k], reduced.clk_pin[k], ladder.clk_pin[k]);
            let slew = class(Check::Playback, &format!("quiet slew {}", direction.name()), corner, Kind::Slew);
            push(slew, place_name(k + 1), "quiet".into(), ladder.slews[k], reduced.slews[k], ladder.slews[k]);
        }
    }
    for family in Family::all() {
        let classes = family_classes(Check::Playback, family, corner);
        let missing = |why: String| lacking(result, &classes, &why);
        let (_, best) = confirmation(result, family, &classes)?;
        let mut runs = played.families.iter().filter(|(other, _)| *other == family).map(|(_, point)| point);
        let point =
            runs.next().ok_or_else(|| missing(format!("{} was searched and not played back", family.name())))?;
        if runs.next().is_some() {
            return Err(missing(format!("{} was played back more than once", family.name())));
        }
        if best.point.stimulus != point.point.stimulus {
            return Err(missing(format!("{} was played back at another point than its worst", family.name())));
        }
        match (&best.switch, &point.switch, &best.hold, &point.hold) {
            (Some(ladder), Some(reduced), _, _) => {
                let mut unequal = Vec::new();
                for k in 0..SINKS {
                    if ladder.crossings[k] != reduced.crossings[k] {
                        unequal.push(format!(
                            "{} ({} crossings on the ladder, {} in the playback)",
                            place_name(k + 1),
                            ladder.crossings[k],
                            reduced.crossings[k]
                        ));
                        continue;
                    }
                    push(
                        classes[0].clone(),
                        place_name(k + 1),
                        at(&best.point.stimulus),
                        ladder.clk_pin[k],
                        reduced.clk_pin[k],
                        ladder.clk_pin[k],
                    );
                }
                if unequal.len() == SINKS {
                    return Err(missing(format!(
                        "the ladder and the playback cross the threshold a different number of times at every sink of {} [{}: {}]",
                        family.name(),
                        at(&best.point.stimulus),
                        unequal.join(", ")
                    )));
                }
            }
            (_, _, Some(ladder), Some(reduced)) => {
                for place in 0..PLACES {
                    push(
                        classes[usize::from(place > 0)].clone(),
                        place_name(place),
                        at(&best.point.stimulus),
                        ladder.peaks[place],
                        reduced.peaks[place],
                        0.0,
                    );
                }
            }
            _ => return Err(missing(format!("{} has no figures of the same kind in both runs", family.name()))),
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::deck::Point;
    use crate::bench::gate::{Limits, judge};
    use crate::bench::measure::{HoldResult, SwitchResult};
    use crate::bench::model::{Stimulus, SwitchFigures};
    use crate::bench::pattern::Activity;
    use crate::bench::run::{Evaluated, Fixed, Played, Timing};
    use crate::bench::search::{Figure, Found};

    const PS: f64 = 1e-12;

    fn switch(delays: [f64; 4], crossings: [usize; 4]) -> SwitchResult {
        SwitchResult {
            clk_gclk: 20.0 * PS,
            clk_pin: delays.map(|delay| delay * PS),
            gclk_pin: [10.0 * PS; 4],
            slews: [40.0 * PS; 4],
            crossings,
            dips: crossings.map(|count| if count > 1 { 5e-3 } else { 0.0 }),
            clk_out: None,
            false_clocks: Vec::new(),
        }
    }

    fn figures(delays: [f64; 4]) -> SwitchFigures {
        SwitchFigures {
            gclk: 20.0 * PS,
            delays: delays.map(|delay| delay * PS),
            slews: [39.0 * PS; 4],
            crossings: [1; 4],
            dips: [0.0; 4],
        }
    }

    fn stimulus(victim: Victim, skews: Vec<f64>) -> Stimulus {
        Stimulus { victim, activities: vec![Activity::Against; skews.len()], skews }
    }

    fn evaluated(victim: Victim, skews: Vec<f64>, switch: Option<SwitchResult>, hold: Option<HoldResult>) -> Evaluated {
        let figure = match (&switch, &hold) {
            (Some(result), _) => Figure {
                values: result.clk_pin.map(|delay| delay - 30.0 * PS).to_vec(),
                times: result.clk_pin.to_vec(),
                crossings: result.crossings.to_vec(),
            },
            (_, Some(result)) => Figure { values: result.peaks.to_vec(), times: vec![0.0; 5], crossings: Vec::new() },
            _ => unreachable!(),
        };
        Evaluated { point: Point { stimulus: stimulus(victim, skews), clock: 0.0, stop: 1e-9 }, figure, switch, hold }
    }

    fn held(peaks: [f64; 5]) -> HoldResult {
        HoldResult { peaks, widths: [10.0 * PS; 5], halves: [2; 5], false_clocks: Vec::new() }
    }

    fn fixed(skew: f64, crossings: [usize; 4]) -> Fixed {
        let rise = Victim::Switch(Direction::Rise);
        Fixed {
            evaluated: evaluated(
                rise,
                vec![skew * PS, skew * PS],
                Some(switch([31.0, 32.0, 33.0, 34.0], crossings)),
                None,
            ),
            model: Figure {
                values: vec![0.0; 4],
                times: vec![31.5 * PS, 29.0 * PS, 33.5 * PS, 34.5 * PS],
                crossings: vec![1, 1, 1, 1],
            },
            baseline: Figure { values: vec![0.0; 4], times: vec![30.0 * PS; 4], crossings: vec![1; 4] },
        }
    }

    /// One net with every family: each delay family as the push-out rise (its first fixed point
    /// unequal in crossings at sink2), each held family as the glitch low, which alone has two
    /// singles.
    fn result() -> NetResult {
        let rise = Victim::Switch(Direction::Rise);
        let low = Victim::Hold { high: false };
        let worst = evaluated(rise, vec![5.0 * PS, 6.0 * PS], Some(switch([40.0, 42.0, 44.0, 46.0], [1; 4])), None);
        let model_figure = Figure {
            values: vec![9.0 * PS, 11.0 * PS, 13.0 * PS, 17.5 * PS],
            times: vec![39.0 * PS, 41.0 * PS, 43.0 * PS, 47.5 * PS],
            crossings: vec![1; 4],
        };
        let found = Found {
            family: Family::PushOut(Direction::Rise),
            activities: vec![Activity::Against; 2],
            skews: vec![4.0 * PS, 6.0 * PS],
            figure: model_figure.clone(),
            evaluations: 16,
            visited: Vec::new(),
        };
        let push_out = Confirmed {
            family: Family::PushOut(Direction::Rise),
            found: found.clone(),
            searched: vec![found.clone()],
            window: (-50.0 * PS, 50.0 * PS),
            points: vec![worst.clone()],
            best: 0,
            model_at_best: model_figure.clone(),
            baseline_at_best: model_figure,
            fixed: vec![fixed(-20.0, [1, 3, 1, 1]), fixed(10.0, [1; 4]), fixed(30.0, [1; 4])],
            singles: Vec::new(),
        };
        let both = evaluated(low, vec![0.0, 1.0 * PS], None, Some(held([0.09, 0.12, 0.15, 0.16, 0.17])));
        let single = |peaks| evaluated(low, vec![0.0, 1.0 * PS], None, Some(held(peaks)));
        let glitch_figure =
            Figure { values: vec![0.091, 0.121, 0.152, 0.163, 0.174], times: vec![0.0; 5], crossings: Vec::new() };
        let glitch_found = Found {
            family: Family::Glitch { high: false },
            activities: vec![Activity::With; 2],
            skews: vec![0.0, 1.0 * PS],
            figure: glitch_figure.clone(),
            evaluations: 16,
            visited: Vec::new(),
        };
        let glitch = Confirmed {
            family: Family::Glitch { high: false },
            found: glitch_found.clone(),
            searched: vec![glitch_found],
            window: (0.0, 0.0),
            points: vec![both.clone()],
            best: 0,
            model_at_best: glitch_figure.clone(),
            baseline_at_best: glitch_figure,
            fixed: Vec::new(),
            singles: vec![single([0.05, 0.06, 0.07, 0.08, 0.085]), single([0.04, 0.05, 0.06, 0.075, 0.08])],
        };
        let mut families = Vec::new();
        let mut played = Vec::new();
        for family in Family::all() {
            let mut confirmed = if family.is_delay() { push_out.clone() } else { glitch.clone() };
            if confirmed.family != family {
                confirmed.family = family;
                confirmed.found.family = family;
                confirmed.singles.clear();
                for fixed in &mut confirmed.fixed {
                    fixed.evaluated.switch.as_mut().unwrap().crossings = [1; 4];
                }
            }
            played.push((family, if family.is_delay() { worst.clone() } else { both.clone() }));
            families.push(confirmed);
        }
        let quiet = switch([30.0, 32.0, 34.0, 36.0], [1; 4]);
        NetResult {
            net: "M3_L50_test".into(),
            case: "tests/cases/none.sp".into(),
            aggressors: 2,
            layer: "M3".into(),
            quiet_rise: [quiet.clone(), quiet.clone()],
            quiet_fall: quiet.clone(),
            model_quiet: [figures([31.0, 33.0, 35.0, 37.0]), figures([29.0, 31.0, 33.0, 35.0])],
            baseline_quiet: [figures([25.0, 27.0, 29.0, 31.0]), figures([25.0, 27.0, 29.0, 31.0])],
            families,
            points: 2,
            model_evaluations: 32,
            stop: 1e-9,
            second: Vec::new(),
            timing: Timing { model_first: 0.0, model: 0.0, ngspice: 0.0 },
            playback: Played {
                form: "test form".into(),
                quiet: [quiet.clone(), switch([30.5, 32.0, 34.0, 36.0], [1; 4])],
                families: played,
            },
        }
    }

    #[test]
    fn the_comparisons_of_a_net() {
        let result = result();
        let compared = current_source(&result, "tt").unwrap();
        let of = |figure: &str| compared.iter().filter(|c| c.class.figure == figure).collect::<Vec<_>>();
        assert_eq!(of("quiet delay rise").len(), 4);
        assert_eq!(of("quiet slew fall").len(), 4);

        // each engine's own worst: ngspice 16 ps at sink4 (46 ps less the 30 ps quiet), the model 17.5 ps
        let own = of("push-out rise");
        assert_eq!(own.len(), 1);
        assert!((own[0].ngspice - 16.0 * PS).abs() < 1e-18 && (own[0].model - 17.5 * PS).abs() < 1e-18);
        assert!((own[0].scale - 46.0 * PS).abs() < 1e-18, "the bound is a share of the whole delay");

        // sink2 of the first fixed point crosses three times in ngspice and once in the model
        let same: Vec<_> = of("same-skew delay rise")
            .into_iter()
            .filter(|c| c.at.starts_with("push-out rise") && c.at.contains("skews -20.0, -20.0 ps"))
            .collect();
        assert_eq!(same.iter().map(|c| c.place.as_str()).collect::<Vec<_>>(), ["sink1", "sink3", "sink4"]);
        // three fixed points of push-out and pull-in rise, four sinks each, less that one
        assert_eq!(of("same-skew delay rise").len(), 23);
        assert_eq!(uncorresponding(&result).len(), 1);
        assert!(uncorresponding(&result)[0].contains("sink2 (3 crossings in ngspice, 1 in the model)"));

        // five glitch places, the near end apart
        assert_eq!(of("glitch low, near end").len(), 1);
        assert_eq!(of("glitch low, sinks").len(), 4);
        assert_eq!(of("overshoot high, sinks").len(), 4);
        assert!(compared.iter().all(|c| c.baseline.is_some()));
        let limits = Limits { fraction: 0.05, floor: 2.0 * PS, glitch: 10e-3 };
        let verdicts = judge(&compared, &limits).unwrap();
        let own = verdicts.iter().find(|verdict| verdict.class.figure == "push-out rise").unwrap();
        assert!(own.passed(), "1.5 ps against 2.3 ps");
        let quiet = verdicts.iter().find(|verdict| verdict.class.figure == "quiet delay rise").unwrap();
        assert!(quiet.passed() && (quiet.error - 1.0 * PS).abs() < 1e-18);
    }

    #[test]
    fn push_out_bound_at_ngspice_worst_point() {
        // ngspice's worst push-out rise is 16 ps at sink4, where the whole delay is 46 ps: the bound
        // is 2.3 ps, not the 2 ps floor of the push-out itself nor 5% of the model's own delay
        let limits = Limits { fraction: 0.05, floor: 2.0 * PS, glitch: 10e-3 };
        let judged = |model: f64| {
            let mut result = result();
            result.families[0].found.figure.values[3] = model * PS;
            let compared = current_source(&result, "tt").unwrap();
            let verdicts = judge(&compared, &limits).unwrap();
            let own = verdicts.iter().find(|verdict| verdict.class.figure == "push-out rise").unwrap();
            assert!((own.bound - 2.3 * PS).abs() < 1e-18);
            own.passed()
        };
        assert!(judged(18.29));
        assert!(judged(13.71));
        assert!(!judged(18.31));
        assert!(!judged(13.69));
    }

    #[test]
    fn a_family_without_its_figures_fails() {
        let named = |error: anyhow::Error, classes: &[&str]| {
            let message = error.to_string();
            assert!(message.starts_with("M3_L50_test: "), "{message}");
            for class in classes {
                assert!(message.contains(class), "{message}");
            }
        };
        let mut net = result();
        net.families.retain(|confirmed| confirmed.family != Family::PullIn(Direction::Fall));
        named(
            current_source(&net, "tt").unwrap_err(),
            &["current-source pull-in fall (tt)", "current-source same-skew delay fall (tt)"],
        );

        let mut net = result();
        net.families.retain(|confirmed| confirmed.family != (Family::PastRail { high: true }));
        named(current_source(&net, "ss").unwrap_err(), &["current-source overshoot high, near end (ss)"]);

        // a fixed point, a glitch place or a model figure short
        let mut net = result();
        net.families[2].fixed.pop();
        named(current_source(&net, "tt").unwrap_err(), &["current-source same-skew delay fall (tt)"]);
        let mut net = result();
        net.families[1].fixed[0].model.times.pop();
        named(current_source(&net, "tt").unwrap_err(), &["current-source pull-in rise (tt)"]);
        let mut net = result();
        net.families[4].points[0].figure.values.pop();
        named(current_source(&net, "tt").unwrap_err(), &["current-source glitch low, sinks (tt)"]);
        let mut net = result();
        net.families[6].model_at_best.values.pop();
        named(current_source(&net, "tt").unwrap_err(), &["current-source glitch high, near end (tt)"]);
        let mut net = result();
        net.families[0].points.clear();
        named(current_source(&net, "tt").unwrap_err(), &["current-source push-out rise (tt)"]);

        // the playback without one family, or without any
        let mut net = result();
        net.playback.families.retain(|(family, _)| *family != Family::PullIn(Direction::Fall));
        assert!(current_source(&net, "ss").is_ok());
        named(playback(&net, "ss").unwrap_err(), &["playback pull-in fall delay (ss)"]);
        let mut net = result();
        net.playback.families.retain(|(family, _)| *family != (Family::Glitch { high: false }));
        named(
            playback(&net, "tt").unwrap_err(),
            &["playback glitch low, near end (tt)", "playback glitch low, sinks (tt)"],
        );
        let mut net = result();
        net.playback.families.clear();
        named(playback(&net, "ss").unwrap_err(), &["playback push-out rise delay (ss)"]);
        let mut net = result();
        let again = net.playback.families[3].clone();
        net.playback.families.push(again);
        named(playback(&net, "ss").unwrap_err(), &["playback pull-in fall delay (ss)"]);
        let mut net = result();
        net.families.retain(|confirmed| confirmed.family != Family::PushOut(Direction::Fall));
        named(playback(&net, "tt").unwrap_err(), &["playback push-out fall delay (tt)"]);
    }

    /// Every same-skew point of both rise families crossing three times in ngspice at every sink
    /// but `kept` (family, point, sink), which crosses once as the model does.
    fn rise_crossing_apart(kept: Option<(usize, usize, usize)>) -> NetResult {
        let mut net = result();
        for family in 0..2 {
            for (point, fixed) in net.families[family].fixed.iter_mut().enumerate() {
                let switch = fixed.evaluated.switch.as_mut().unwrap();
                for sink in 0..SINKS {
                    switch.crossings[sink] = if kept == Some((family, point, sink)) { 1 } else { 3 };
                }
            }
        }
        net
    }

    #[test]
    fn a_same_skew_class_without_a_sink_fails() {
        let message = current_source(&rise_crossing_apart(None), "ss").unwrap_err().to_string();
        assert!(message.starts_with("M3_L50_test: "), "{message}");
        assert!(
            message.ends_with("which leaves current-source same-skew delay rise (ss) without a comparison"),
            "{message}"
        );
        assert!(
            message.contains("pull-in rise, against, against, skews 30.0, 30.0 ps: sink1 (3 crossings in ngspice, 1 in the model), sink2"),
            "{message}"
        );
        assert_eq!(message.matches(" (3 crossings in ngspice, 1 in the model)").count(), 24, "{message}");

        // one sink compared, before or after every sink left out
        for kept in [(0, 0, 0), (1, 2, 3)] {
            let net = rise_crossing_apart(Some(kept));
            let compared = current_source(&net, "ss").unwrap();
            let same: Vec<_> = compared.iter().filter(|c| c.class.figure == "same-skew delay rise").collect();
            assert_eq!(same.len(), 1);
            assert_eq!(same[0].place, format!("sink{}", kept.2 + 1));
            assert_eq!(compared.iter().filter(|c| c.class.figure == "same-skew delay fall").count(), 24);
            let listed = uncorresponding(&net);
            assert_eq!(listed.len(), 6);
            assert_eq!(listed.iter().map(|line| line.matches("3 crossings in ngspice").count()).sum::<usize>(), 23);
        }
    }

    #[test]
    fn a_playback_delay_without_a_sink_fails() {
        // pull-in fall played back with three crossings at every sink but `kept`
        let apart = |kept: Option<usize>| {
            let mut net = result();
            let switch = net.playback.families[3].1.switch.as_mut().unwrap();
            for sink in 0..SINKS {
                switch.crossings[sink] = if kept == Some(sink) { 1 } else { 3 };
            }
            net
        };
        let message = playback(&apart(None), "tt").unwrap_err().to_string();
        assert!(message.starts_with("M3_L50_test: "), "{message}");
        assert!(message.ends_with("which leaves playback pull-in fall delay (tt) without a comparison"), "{message}");
        assert!(
            message
                .contains("[against, against, skews 5.0, 6.0 ps: sink1 (1 crossings on the ladder, 3 in the playback)"),
            "{message}"
        );
        assert_eq!(message.matches("1 crossings on the ladder, 3 in the playback").count(), 4, "{message}");
        assert!(current_source(&apart(None), "tt").is_ok());

        for kept in [0, 3] {
            let net = apart(Some(kept));
            let compared = playback(&net, "tt").unwrap();
            let delays: Vec<_> = compared.iter().filter(|c| c.class.figure == "pull-in fall delay").collect();
            assert_eq!(delays.len(), 1);
            assert_eq!(delays[0].place, format!("sink{}", kept + 1));
            assert_eq!(playback_uncorresponding(&net).len(), 3);
        }
    }

    #[test]
    fn superposition_against_the_sum_of_the_singles() {
        let rows = superposition(&result()).unwrap();
        assert_eq!(rows.len(), 5);
        // sink4: 0.17 V with both, 0.085 + 0.08 V alone
        let (_, family, place, both, sum) = &rows[4];
        assert_eq!((family.as_str(), place.as_str()), ("glitch low", "sink4"));
        assert!((both - 0.17).abs() < 1e-12 && (sum - 0.165).abs() < 1e-12);
    }

    #[test]
    fn playback_against_the_ladder_and_at_the_wrong_point() {
        let mut result = result();
        let compared = playback(&result, "ss").unwrap();
        let quiet = compared.iter().find(|c| c.class.figure == "quiet delay fall" && c.place == "sink1").unwrap();
        assert!((quiet.error() - 0.5 * PS).abs() < 1e-18);
        assert!(compared.iter().all(|c| c.form == "test form" && c.baseline.is_none()));
        // 16 quiet, four sinks of each of four delay families, five places of each of four held ones
        assert_eq!(compared.len(), 16 + 4 * 4 + 4 * 5);
        result.playback.families[0].1.point.stimulus.skews[0] += 1.0 * PS;
        let message = playback(&result, "ss").unwrap_err().to_string();
        assert!(message.contains("another point") && message.contains("playback push-out rise delay (ss)"));
    }

    #[test]
    fn dips_of_the_double_crossings() {
        let mut result = result();
        assert!(dips(&result).is_empty());
        let best = &mut result.families[0].points[0];
        let switch = best.switch.as_mut().unwrap();
        switch.crossings[3] = 3;
        switch.dips[3] = 7e-3;
        let found = dips(&result);
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("sink4: 3 crossings, the pin dips 7.00 mV"), "{}", found[0]);
    }
}
