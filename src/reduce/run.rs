// `varcx reduce`: reduce nets, run their linear references, print and write the comparison

use super::linear::{self, Row};
use super::{Reduction, Setup, read_case, reduce, report};
use crate::network::Network;
use crate::progress::Progress;
use crate::spice::Runner;
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::fmt::Write;
use std::path::{Path, PathBuf};

type Reduced = (PathBuf, Network, Reduction);

/// A failure, the net it belongs to, and whether a pending row of that net may excuse it. Only a
/// model that does not settle or a missed bound can be a listed miss; a failed run, a moment
/// that disagrees with path tracing and an unreadable file never are.
pub struct Failure {
    pub net: String,
    pub text: String,
    pub excusable: bool,
}

/// Net name of a case file, from its file name.
pub fn net_of(case: &Path) -> String {
    case.file_stem().map_or_else(|| case.display().to_string(), |stem| stem.to_string_lossy().to_string())
}

fn reduce_all(cases: &[PathBuf], setup: &Setup, pool: &rayon::ThreadPool) -> (Vec<Reduced>, Vec<Failure>) {
    let progress = Progress::new("reduce", "nets", cases.len());
    let results: Vec<Result<Reduced>> = pool.install(|| {
        cases
            .par_iter()
            .map(|case| {
                progress.track(|| {
                    let network = read_case(case)?;
                    let reduction = reduce(&network, setup).with_context(|| format!("case {}", case.display()))?;
                    Ok((case.clone(), network, reduction))
                })
            })
            .collect()
    });
    let mut reduced = Vec::new();
    let mut failures = Vec::new();
    for (case, result) in cases.iter().zip(results) {
        match result {
            Ok(found) => reduced.push(found),
            Err(error) => failures.push(Failure {
                net: net_of(case),
                text: format!("{error:#}"),
                excusable: error.downcast_ref::<super::Unsettled>().is_some(),
            }),
        }
    }
    (reduced, failures)
}

/// What `varcx reduce` was asked to do beyond reducing.
pub struct Options<'a> {
    pub compare: bool,
    pub write: Option<&'a Path>,
    pub jobs: usize,
    pub build: &'a Path,
    /// the pending list whose rows brief:reduce/NET name listed misses
    pub pending: Option<&'a Path>,
    /// the command line, for the written summary
    pub command: &'a str,
}

pub fn run(cases: &[PathBuf], setup: &Setup, options: &Options) -> Result<()> {
    let Options { compare, write, jobs, build, pending, command } = *options;
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build()?;
    let (reduced, mut failures) = reduce_all(cases, setup, &pool);
    for (_, _, reduction) in &reduced {
        print!("{}", report(reduction));
        failures.extend(reduction.moment_disagreements().into_iter().map(|text| Failure {
            net: reduction.net.clone(),
            text,
            excusable: false,
        }));
    }
    let sinks: usize = reduced.iter().map(|(_, _, reduction)| reduction.sinks.len()).sum();
    let stable: usize = reduced.iter().map(|(_, _, reduction)| reduction.two_pole_stable()).sum();
    let published: usize = reduced.iter().map(|(_, _, reduction)| reduction.two_pole_published()).sum();
    println!(
        "two-pole model stable at {stable} and published at {published} of {sinks} sinks; the Arnoldi model gives the others"
    );

    let mut rows = Vec::new();
    if compare {
        let runner = Runner::new(build, jobs)?;
        let mut decks = Vec::new();
        for (case, network, reduction) in &reduced {
            decks.extend(linear::decks(network, case, reduction, setup)?);
        }
        let results = runner.run_in(&pool, &decks, "ngspice");
        for ((_, _, reduction), pair) in reduced.iter().zip(results.chunks(2)) {
            match (&pair[0], &pair[1]) {
                (Ok(delay), Ok(noise)) => match linear::compare(reduction, setup, delay, noise) {
                    Ok(found) => rows.extend(found),
                    Err(error) => failures.push(Failure {
                        net: reduction.net.clone(),
                        text: format!("{}: {error:#}", reduction.net),
                        excusable: false,
                    }),
                },
                (delay, noise) => {
                    for error in [delay.as_ref().err(), noise.as_ref().err()].into_iter().flatten() {
                        failures.push(Failure {
                            net: reduction.net.clone(),
                            text: format!("{}: {error:#}", reduction.net),
                            excusable: false,
                        });
                    }
                }
            }
        }
        print!("{}", linear::table(&rows));
        let tally = runner.tally();
        println!(
            "ngspice: {} runs, {} from the cache, {:.1} core-seconds",
            tally.executed, tally.cached, tally.seconds
        );
        for row in rows.iter().filter(|row| row.missed()) {
            failures.push(Failure { net: row.net.clone(), text: row.describe(), excusable: true });
        }
        if let Some(path) = write {
            let listed = listed_nets(pending, "reduce")?;
            let text = summary(&reduced, &rows, &failures, &listed, setup, command, &runner.version);
            std::fs::write(path, text)?;
            println!("wrote {}", path.display());
        }
    }

    // a net with a row brief:reduce/NET in the pending list is a listed miss
    let listed = listed_nets(pending, "reduce")?;
    let names: Vec<String> = cases.iter().map(|case| net_of(case)).collect();
    let (known, unmet) = sort_failures(failures, &listed, &names);
    for failure in &known {
        println!("listed miss: {}", failure.text);
    }
    if !unmet.is_empty() {
        println!("{} failures:", unmet.len());
        for failure in &unmet {
            println!("  {failure}");
        }
        bail!("{} of {} nets reduced; {} failures:\n  {}", reduced.len(), cases.len(), unmet.len(), unmet.join("\n  "));
    }
    println!(
        "{} nets reduced{}; listed misses: {}",
        reduced.len(),
        if compare { ", every other bound met against linear ngspice" } else { "" },
        known.len()
    );
    Ok(())
}

/// Splits failures into listed misses and the rest; a listed net among `nets` that has no
/// listed miss is a failure too, until its row is removed.
pub fn sort_failures(failures: Vec<Failure>, listed: &[String], nets: &[String]) -> (Vec<Failure>, Vec<String>) {
    let (known, new): (Vec<Failure>, Vec<Failure>) =
        failures.into_iter().partition(|failure| failure.excusable && listed.contains(&failure.net));
    let mut unmet: Vec<String> = new.into_iter().map(|failure| failure.text).collect();
    for net in listed {
        if nets.contains(net) && !known.iter().any(|failure| failure.net == *net) {
            unmet.push(format!("{net} passes now; remove its row brief:reduce/{net} from the pending list"));
        }
    }
    (known, unmet)
}

/// Nets named by rows brief:reduce/NET of the pending list.
pub fn listed_nets(pending: Option<&Path>, area: &str) -> Result<Vec<String>> {
    let Some(path) = pending else { return Ok(Vec::new()) };
    let text = std::fs::read_to_string(path).with_context(|| format!("pending list {} is missing", path.display()))?;
    let prefix = format!("brief:{area}/");
    Ok(text
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter_map(|key| key.strip_prefix(prefix.as_str()))
        .map(String::from)
        .collect())
}

/// The date (UTC) as YYYY-MM-DD, from the days since 1970 (civil calendar).
pub fn today() -> String {
    let seconds = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .map_or(0, |elapsed| elapsed.as_secs() as i64);
    let days = seconds.div_euclid(86_400) + 719_468;
    let era = days.div_euclid(146_097);
    let day_of_era = days - era * 146_097;
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_index = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_index + 2) / 5 + 1;
    let month = if month_index < 10 { month_index + 3 } else { month_index - 9 };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02}")
}

/// Worst row of a class by absolute error.
fn worst<'a>(rows: impl Iterator<Item = &'a Row>) -> Option<&'a Row> {
    let rows: Vec<&Row> = rows.collect();
    let errors: Vec<f64> = rows.iter().map(|row| row.error().abs()).collect();
    super::response::greatest(&errors).map(|index| rows[index])
}

/// The summary committed in doc/results: worst error per class, the two-pole noise table and
/// one line a net.
pub fn summary(
    reduced: &[Reduced],
    rows: &[Row],
    failures: &[Failure],
    listed: &[String],
    setup: &Setup,
    command: &str,
    version: &str,
) -> String {
    let mut out = String::new();
    let drivers = setup.drivers;
    let _ = writeln!(out, "# Reduced models against linear ngspice\n");
    let version = version.trim_start_matches('*').split(':').next().unwrap_or(version).trim();
    let _ = writeln!(
        out,
        "Generated by `{command}` with {version}, run of {}. Do not edit; run the command again.\n",
        today()
    );
    let _ = writeln!(
        out,
        "The victim switches through {} ohm with a {} ps source ramp and is held by {} ohm while the \
         aggressors switch; each aggressor switches through {} ohm with a {} ps ramp. The supply is {} V. \
         Delays run from the source's {:.0}% point to the sink's last {:.0}% crossing, and slews between \
         the last {:.0}% and {:.0}% crossings. Glitches are for every aggressor rising at once with the victim low.\n",
        drivers.victim.resistance_ohm,
        drivers.victim.ramp_ps,
        drivers.victim.hold_ohm,
        drivers.aggressor.resistance_ohm,
        drivers.aggressor.ramp_ps,
        setup.vdd,
        setup.thresholds.input * 100.0,
        setup.thresholds.output * 100.0,
        setup.thresholds.lower * 100.0,
        setup.thresholds.upper * 100.0
    );
    let sinks: usize = reduced.iter().map(|(_, _, reduction)| reduction.sinks.len()).sum();
    let stable: usize = reduced.iter().map(|(_, _, reduction)| reduction.two_pole_stable()).sum();
    let published: usize = reduced.iter().map(|(_, _, reduction)| reduction.two_pole_published()).sum();
    let all_pole: usize = reduced
        .iter()
        .flat_map(|(_, _, reduction)| &reduction.sinks)
        .filter(|sink| sink.all_pole.as_ref().is_ok_and(|verdict| verdict.stable()))
        .count();
    let _ = writeln!(
        out,
        "The [1/2] two-pole model is stable at {stable} of {sinks} sinks ({:.1}%), and the all-pole [0/2] fit at \
         {all_pole}. The two-pole delay is published at {published} sinks, where it is stable and its delay and \
         slew lie within 0.5% or 0.2 ps of the settled Arnoldi model; the Arnoldi model gives the others.\n",
        100.0 * stable as f64 / sinks.max(1) as f64
    );

    type Member = Box<dyn Fn(&Row) -> bool>;
    let classes: [(&str, Member); 6] = [
        ("delay", Box::new(|row: &Row| row.figure == "delay" && row.bound.is_some())),
        ("slew", Box::new(|row: &Row| row.figure == "slew")),
        ("glitch peak, near end", Box::new(|row: &Row| row.figure == "glitch peak" && row.place == "near end")),
        (
            "glitch peak, sinks 1 to 3",
            Box::new(|row: &Row| row.figure == "glitch peak" && row.place != "near end" && row.place != "sink4"),
        ),
        ("glitch peak, far end", Box::new(|row: &Row| row.figure == "glitch peak" && row.place == "sink4")),
        ("glitch width", Box::new(|row: &Row| row.figure == "glitch width")),
    ];
    let _ = writeln!(out, "| class | rows | worst error | at | model | bound | missed |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|");
    for (class, keep) in &classes {
        let members: Vec<&Row> = rows.iter().filter(|row| keep(row) && !listed.contains(&row.net)).collect();
        let missed = members.iter().filter(|row| row.missed()).count();
        if let Some(row) = worst(members.iter().copied()) {
            let (scale, unit) = linear::unit(row.figure);
            let relative = if row.reference != 0.0 { 100.0 * row.error() / row.reference.abs() } else { 0.0 };
            let bound = row.bound.map_or("none".to_string(), |bound| format!("{:.2} {unit}", bound * scale));
            let _ = writeln!(
                out,
                "| {class} | {} | {:+.3} {unit} ({relative:+.1}%) | {} {} | {} | {bound} | {missed} |",
                members.len(),
                row.error() * scale,
                row.net,
                row.place,
                row.model
            );
        }
    }

    // Elmore is the first moment, not a 50% delay, so it is given as a ratio and never as an error
    let mut ratios = Vec::new();
    for (_, _, reduction) in reduced {
        for sink in &reduction.sinks {
            let place = format!("sink{}", sink.sink);
            let delay = rows.iter().find(|row| {
                row.net == reduction.net && row.place == place && row.figure == "delay" && row.bound.is_some()
            });
            if let Some(delay) = delay {
                ratios.push((sink.elmore / delay.reference, format!("{} {place}", reduction.net)));
            }
        }
    }
    let least = ratios.iter().min_by(|a, b| a.0.total_cmp(&b.0));
    let most = ratios.iter().max_by(|a, b| a.0.total_cmp(&b.0));
    if let (Some(least), Some(most)) = (least, most) {
        let _ = writeln!(
            out,
            "\nThe Elmore delay (-m1) is the first moment of the impulse response, a different quantity from the \
             50% delay, so it is not set against ngspice as an error. Its ratio to ngspice's 50% delay runs from \
             {:.2} ({}) to {:.2} ({}) over {} sinks.",
            least.0,
            least.1,
            most.0,
            most.1,
            ratios.len()
        );
    }

    let _ = writeln!(out, "\n## Two-pole noise models\n");
    let _ = writeln!(
        out,
        "Reported, never gated: the gated glitch peaks come from the Arnoldi model. A dash marks a node \
         where a two-pole noise fit fails or has a pole in the right half plane.\n"
    );
    let _ = writeln!(out, "| net | near end (mV) | sink1 | sink2 | sink3 | far end |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for (_, _, reduction) in reduced {
        let mut cells = Vec::new();
        for node in &reduction.noise {
            let place = node.place.name();
            let found = rows
                .iter()
                .find(|row| row.net == reduction.net && row.place == place && row.figure == "two-pole glitch peak");
            cells.push(found.map_or("-".to_string(), |row| format!("{:+.2}", row.error() * 1e3)));
        }
        let _ = writeln!(out, "| {} | {} |", reduction.net, cells.join(" | "));
    }

    let _ = writeln!(out, "\n## Per net\n");
    let _ = writeln!(
        out,
        "| net | two-pole stable | two-pole published | delay order | noise order | worst delay error (ps) | worst glitch error (mV) | far-end glitch (mV) |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|");
    for (_, _, reduction) in reduced {
        let of = |figure: &str| {
            worst(rows.iter().filter(|row| row.net == reduction.net && row.figure == figure && row.bound.is_some()))
                .map(|row| row.error())
        };
        let far = reduction.noise.last().map_or(0.0, |node| node.arnoldi.peak);
        let _ = writeln!(
            out,
            "| {} | {} of {} | {} | {} | {} | {} | {} | {:.1} |",
            reduction.net,
            reduction.two_pole_stable(),
            reduction.sinks.len(),
            reduction.two_pole_published(),
            reduction.delay_order,
            reduction.noise_order,
            of("delay").map_or("-".into(), |error| format!("{:+.3}", error * 1e12)),
            of("glitch peak").map_or("-".into(), |error| format!("{:+.3}", error * 1e3)),
            far * 1e3
        );
    }
    if !failures.is_empty() {
        let _ = writeln!(out, "\n## Failures\n");
        let _ = writeln!(
            out,
            "A listed miss stands in the pending list by name, and its rows are left out of the class table.\n"
        );
        for failure in failures {
            let listed = failure.excusable && listed.contains(&failure.net);
            let kind = if listed { "listed miss" } else { "failure" };
            let _ = writeln!(out, "- {kind}: {}", failure.text);
        }
    }
    out
}
