// The sense check of push-out and pull-in: one deck per figure, written here from the reported
// worst point alone. Only the kit's netlist preparation and the runner are shared with the
// testbench; nothing of its decks, patterns or search is, so that a polarity swapped there
// cannot hide here.

use crate::kit::{Corner, Kit, prepare};
use crate::network::{Network, Role};
use crate::reduce::linear::delay_bound;
use crate::spice::{Deck, Runner};
use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;
use std::path::{Path, PathBuf};

const CELLS: [&str; 6] = [
    "ICGx2_ASAP7_75t_R",
    "BUFx4_ASAP7_75t_R",
    "DFFASRHQNx1_ASAP7_75t_L",
    "DHLx1_ASAP7_75t_SL",
    "SDFHx1_ASAP7_75t_R",
    "DFFHQNx2_ASAP7_75t_R",
];
const LEAD: f64 = 20e-12;
const MARGIN: f64 = 50e-12;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Report {
    pub net: String,
    pub case: String,
    pub corner: String,
    pub input_slew_ps: f64,
    pub delay: Vec<Reported>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reported {
    pub figure: String,
    pub victim: String,
    pub activities: Vec<String>,
    pub skews_ps: Vec<f64>,
    pub sink: usize,
    pub value_ps: f64,
    pub stop_ps: f64,
}

impl Report {
    pub fn read(path: &Path) -> Result<Report> {
        let text = std::fs::read_to_string(path).with_context(|| format!("report {} is missing", path.display()))?;
        toml::from_str(&text).with_context(|| format!("report {}", path.display()))
    }

    /// The net of the report's case, which must be the net that the report names.
    pub fn network(&self) -> Result<Network> {
        let network = crate::reduce::read_case(Path::new(&self.case))?;
        if network.name != self.net {
            bail!("the report is of net {} but its case {} holds net {}", self.net, self.case, network.name);
        }
        Ok(network)
    }

    /// The largest reported push-out and the most negative pull-in, over both edges.
    pub fn worst(&self) -> Result<(Reported, Reported)> {
        let pick = |figure: &str, larger: bool| {
            let mut found: Option<&Reported> = None;
            for entry in self.delay.iter().filter(|entry| entry.figure == figure) {
                let better = match found {
                    None => true,
                    Some(best) => (entry.value_ps > best.value_ps) == larger && entry.value_ps != best.value_ps,
                };
                if better {
                    found = Some(entry);
                }
            }
            found.cloned().ok_or_else(|| anyhow!("report of {} has no {figure} entry", self.net))
        };
        Ok((pick("push_out", true)?, pick("pull_in", false)?))
    }
}

/// What one sense deck measures, and whether it holds.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub text: String,
    pub passed: bool,
}

/// Push-out must be above zero and pull-in below it, as measured and as reported, and the two
/// must agree within the delay bound of the reported value.
pub fn judge(figure: &str, measured: f64, reported: f64) -> Result<bool> {
    if !(measured.is_finite() && reported.is_finite()) {
        bail!("{figure}: measured {measured:e} or reported {reported:e} is not a number");
    }
    let sense = match figure {
        "push_out" => measured > 0.0 && reported > 0.0,
        "pull_in" => measured < 0.0 && reported < 0.0,
        other => bail!("unknown figure {other}"),
    };
    Ok(sense && (measured - reported).abs() <= delay_bound(reported))
}

fn pin_nodes(ports: &[String], map: &dyn Fn(&str) -> Option<String>, cell: &str) -> Result<String> {
    let nodes: Vec<String> = ports
        .iter()
        .map(|port| map(&port.to_ascii_uppercase()).ok_or_else(|| anyhow!("{cell}: port {port} is not expected")))
        .collect::<Result<_>>()?;
    Ok(nodes.join(" "))
}

/// The deck of one reported figure: a quiet point and the point with every reported aggressor
/// switching against the victim (push-out) or with it (pull-in).
pub fn deck(kit: &Kit, build: &Path, report: &Report, entry: &Reported) -> Result<Deck> {
    let corner = Corner::parse(&report.corner)?;
    let header = kit.header(corner)?;
    let vdd = header.nom_voltage * header.voltage_unit.si;
    let prepared = prepare::prepare_cells(kit, &CELLS.map(String::from), build)?;
    let ramp = header.ramp_rise(report.input_slew_ps * 1e-12);
    let rising = match entry.victim.as_str() {
        "rise" => true,
        "fall" => false,
        other => bail!("victim edge {other} is neither rise nor fall"),
    };
    let aggressor_rises = match entry.figure.as_str() {
        "push_out" => !rising,
        "pull_in" => rising,
        other => bail!("unknown figure {other}"),
    };
    if entry.activities.len() != entry.skews_ps.len() || !(1..=4).contains(&entry.sink) {
        bail!("{} {}: activities, skews or sink do not fit", report.net, entry.figure);
    }
    let skews: Vec<f64> = entry.skews_ps.iter().map(|skew| skew * 1e-12).collect();
    let active: Vec<bool> = entry
        .activities
        .iter()
        .map(|activity| match activity.as_str() {
            "quiet" => Ok(false),
            "with" | "against" => Ok(true),
            other => Err(anyhow!("activity {other} is not known")),
        })
        .collect::<Result<_>>()?;
    if !active.iter().any(|on| *on) {
        bail!("{} {}: no aggressor switches", report.net, entry.figure);
    }

    // the clock edge at `clock`; a falling edge follows a rise that sets the ICG's latch
    let earliest = skews.iter().zip(&active).filter(|(_, on)| **on).map(|(skew, _)| *skew).fold(0.0, f64::min);
    let settle = entry.stop_ps * 1e-12;
    let clock = if rising { LEAD + 0.5 * ramp - earliest } else { LEAD + ramp + settle + 0.5 * ramp - earliest };
    let latest = skews.iter().fold(0.0f64, |latest, skew| latest.max(*skew));
    let stop = clock + latest.max(0.0) + settle + MARGIN;
    let clock_source = if rising {
        format!("pwl(0 0 {:e} 0 {:e} {vdd})", clock - 0.5 * ramp, clock + 0.5 * ramp)
    } else {
        format!(
            "pwl(0 0 {:e} 0 {:e} {vdd} {:e} {vdd} {:e} 0)",
            LEAD,
            LEAD + ramp,
            clock - 0.5 * ramp,
            clock + 0.5 * ramp
        )
    };
    let quiet_level = if rising { 0.0 } else { vdd };

    let case = std::fs::canonicalize(&report.case).with_context(|| format!("case {}", report.case))?;
    let mut text = format!("varcx sense check: {} {} {}\n", report.net, entry.figure, entry.victim);
    text.push_str(&format!(".include \"{}\"\n", kit.model_card(corner)?.display()));
    for cell in CELLS {
        text.push_str(&format!(".include \"{}\"\n", std::fs::canonicalize(&prepared[cell].0)?.display()));
    }
    text.push_str(&format!(".include \"{}\"\n", case.display()));
    text.push_str(&format!(".temp {}\n.options method=gear reltol=1e-3\n", header.nom_temperature));
    text.push_str(&format!("vdd vdd 0 {vdd}\nvss vss 0 0\nvclk clk 0 {clock_source}\nvena ena 0 {vdd}\nvse se 0 0\n"));
    let icg = &prepared[CELLS[0]].1.ports;
    let map_icg = |port: &str| match port {
        "VSS" | "SE" => Some("vss".to_string()),
        "VDD" | "ENA" => Some("vdd".to_string()),
        "CLK" => Some("clk".to_string()),
        "GCLK" => Some("gclk".to_string()),
        _ => None,
    };
    text.push_str(&format!("xicg {} {}\n", pin_nodes(icg, &map_icg, CELLS[0])?, CELLS[0]));
    let aggressors = active.len();
    let mut net_nodes = vec!["gclk".to_string()];
    net_nodes.extend((1..=4).map(|k| format!("pin{k}")));
    for k in 1..=aggressors {
        net_nodes.extend([format!("ag{k}"), format!("agfar{k}")]);
        text.push_str(&format!(
            "vain{k} ain{k} 0 pwl(0 {{from{k}}} {{start{k}}} {{from{k}}} {{start{k}+{ramp:e}}} {{to{k}}})\n"
        ));
        let map_buffer = |port: &str| match port {
            "VSS" => Some("vss".to_string()),
            "VDD" => Some("vdd".to_string()),
            "A" => Some(format!("ain{k}")),
            "Y" => Some(format!("ag{k}")),
            _ => None,
        };
        text.push_str(&format!(
            "xbuf{k} {} {}\n",
            pin_nodes(&prepared[CELLS[1]].1.ports, &map_buffer, CELLS[1])?,
            CELLS[1]
        ));
    }
    let network = report.network()?;
    if usize::from(network.aggressors()) != aggressors || Role::order(network.aggressors()).len() != net_nodes.len() {
        bail!("{}: the net has {} aggressors and the report {aggressors}", report.net, network.aggressors());
    }
    let net_name =
        Path::new(&report.case).file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
    text.push_str(&format!("xnet {} {net_name}\n", net_nodes.join(" ")));
    for (slot, cell) in CELLS[2..].iter().enumerate() {
        let index = slot + 1;
        let map_sink = |port: &str| match port {
            "VSS" | "D" | "SE" | "SI" => Some("vss".to_string()),
            "VDD" | "SETN" | "RESETN" => Some("vdd".to_string()),
            "CLK" => Some(format!("pin{index}")),
            "Q" | "QN" => Some(format!("out{index}")),
            _ => None,
        };
        text.push_str(&format!("xsink{index} {} {cell}\n", pin_nodes(&prepared[*cell].1.ports, &map_sink, cell)?));
    }
    let params: Vec<String> =
        (1..=aggressors).flat_map(|k| [format!("from{k}=0"), format!("to{k}=0"), format!("start{k}=1n")]).collect();
    text.push_str(&format!(".param {}\n", params.join(" ")));

    let threshold = if rising { header.input_threshold_rise } else { header.input_threshold_fall } * vdd;
    let edge = if rising { "rise" } else { "fall" };
    text.push_str(&format!(".control\npre_osdi {}\nset num_threads=1\n", kit.osdi()?.display()));
    for (name, switching) in [("quiet", false), ("active", true)] {
        for k in 1..=aggressors {
            let (from, to) = if switching && active[k - 1] {
                if aggressor_rises { (0.0, vdd) } else { (vdd, 0.0) }
            } else {
                (quiet_level, quiet_level)
            };
            let start = (clock + skews[k - 1] - 0.5 * ramp).max(0.0);
            text.push_str(&format!(
                "alterparam from{k}={from}\nalterparam to{k}={to}\nalterparam start{k}={start:e}\n"
            ));
        }
        text.push_str(&format!("reset\ntran 1e-12 {stop:e} 0 2e-12\n"));
        text.push_str(&format!(
            "meas tran {name} trig v(clk) val={threshold} {edge}=last targ v(pin{}) val={threshold} {edge}=last\n",
            entry.sink
        ));
    }
    text.push_str(".endc\n.end\n");
    Ok(Deck {
        name: format!("{}-{}-sense-{}-{}", report.net, report.corner, entry.figure, entry.victim),
        text,
        expects: vec!["quiet".into(), "active".into()],
        raw: None,
    })
}

/// Runs the sense check on every report; fails where a figure has the wrong sign or misses
/// the delay bound of its reported value.
pub fn run(kit: &Kit, runner: &Runner, build: &Path, reports: &[PathBuf]) -> Result<()> {
    if reports.is_empty() {
        bail!("name the reports that `varcx bench` wrote (build/bench/CORNER/NET.toml)");
    }
    // every report is read and matched with its net before anything runs
    let mut read = Vec::new();
    for path in reports {
        let report = Report::read(path)?;
        report.network().with_context(|| format!("report {}", path.display()))?;
        let worst = report.worst()?;
        read.push((report, worst));
    }
    let mut failures = Vec::new();
    for (report, (push_out, pull_in)) in read {
        for entry in [push_out, pull_in] {
            let deck = deck(kit, build, &report, &entry)?;
            let values = runner.run(&deck)?;
            let measured = values["active"] - values["quiet"];
            let reported = entry.value_ps * 1e-12;
            let passed = judge(&entry.figure, measured, reported)?;
            let line = format!(
                "{} {} {} at sink{}, skews {:?} ps: measured {:.2} ps, reported {:.2} ps, bound {:.2} ps: {}",
                report.net,
                entry.figure.replace('_', "-"),
                entry.victim,
                entry.sink,
                entry.skews_ps,
                measured * 1e12,
                entry.value_ps,
                delay_bound(reported) * 1e12,
                if passed { "holds" } else { "FAILS" }
            );
            println!("{line}");
            if !passed {
                failures.push(line);
            }
        }
    }
    if !failures.is_empty() {
        bail!("the sense check fails: {}", failures.join("; "));
    }
    Ok(())
}
