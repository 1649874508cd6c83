// `varcx bench` and `varcx drivers`: the testbench at each corner with its pages and gates, and
// the current-source driver models with their second simulation

use super::accuracy::{self, CornerRun};
use super::gate::{self, Comparison, Limits};
use super::model::CurrentDrivers;
use super::run::{self, Benched, Failure, Loaded};
use super::{bias, ccs, driver_page, report, table2d};
use crate::circuit::Context;
use crate::circuit::state::States;
use crate::circuit::training;
use crate::kit::{Corner, Kit};
use crate::reduce::run::listed_nets;
use crate::spice::Runner;
use crate::tech::Tech;
use anyhow::{Context as _, Result, bail};
use std::path::{Path, PathBuf};

pub struct Bench {
    pub cases: Vec<PathBuf>,
    pub validation: bool,
    pub corners: Vec<String>,
    pub write: Option<PathBuf>,
    pub drivers_page: Option<PathBuf>,
    pub accuracy: Option<PathBuf>,
    pub gate: bool,
    pub jobs: Option<usize>,
    pub pending: PathBuf,
}

/// What one corner's run leaves for the gates.
struct CornerOutcome {
    run: CornerRun,
    comparisons: Vec<Comparison>,
    unlisted: usize,
}

/// The per-corner page path: {corner} in `path` replaced by the corner's name.
fn per_corner(path: &Option<PathBuf>, corner: Corner) -> Option<PathBuf> {
    path.as_ref().map(|path| PathBuf::from(path.to_string_lossy().replace("{corner}", corner.name())))
}

impl Bench {
    pub fn run(mut self, kit: &Kit, build: &Path) -> Result<()> {
        let corners = self.corners.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;
        let several = corners.len() > 1;
        for (flag, path) in [("--write", &self.write), ("--drivers-page", &self.drivers_page)] {
            if let Some(path) = path
                && several
                && !path.to_string_lossy().contains("{corner}")
            {
                bail!("{flag} {} must hold {{corner}} when several corners are benched", path.display());
            }
        }
        // every page's path is checked before anything runs, so that a bad one shows at once
        for corner in &corners {
            for (flag, path) in [("--write", &self.write), ("--drivers-page", &self.drivers_page)] {
                if let Some(path) = per_corner(path, *corner) {
                    crate::cli::check_writable(flag, &path)?;
                }
            }
        }
        if let Some(path) = &self.accuracy {
            crate::cli::check_writable("--accuracy", path)?;
        }
        if self.validation {
            self.cases.extend(
                crate::netgen::validation_set()
                    .iter()
                    .map(|name| PathBuf::from("tests/cases").join(format!("{name}.sp"))),
            );
        }
        if self.cases.is_empty() {
            bail!("name the nets to bench, or give --validation");
        }
        let jobs = crate::cli::jobs(self.jobs)?;
        let command = crate::cli::command_line();
        let limits = Limits::read(Path::new("signoff/varcx.limits.toml"))?;
        // every net is read before anything is prepared or run, so a bad input shows at once
        let tech = Tech::read(kit)?;
        let (loaded, unread) = run::load(&tech, &self.cases);
        for failure in &unread {
            eprintln!("bench: FAILED {}: {}", failure.net, failure.text);
        }
        if loaded.is_empty() {
            bail!("none of the {} nets can be read, so nothing is benched", self.cases.len());
        }
        let runner = Runner::new(build, jobs)?;
        let listed = listed_nets(Some(&self.pending), "bench")?;
        let mut unlisted = 0;
        let mut corner_runs = Vec::new();
        let mut comparisons = Vec::new();
        for corner in &corners {
            let context = Context::new(kit, *corner, build, tech.clone())?;
            let outcome = self.corner(&context, &runner, &loaded, &unread, &listed, &command, jobs)?;
            unlisted += outcome.unlisted;
            comparisons.extend(outcome.comparisons);
            corner_runs.push(outcome.run);
        }
        self.gates(&runner, &corner_runs, &comparisons, &limits, &command, unlisted)
    }

    /// One corner: the bench of every net read, its pages, and the failed nets against the
    /// pending list.
    fn corner(
        &self,
        context: &Context,
        runner: &Runner,
        loaded: &[Loaded],
        unread: &[Failure],
        listed: &[String],
        command: &str,
        jobs: usize,
    ) -> Result<CornerOutcome> {
        let corner = context.corner;
        let before = runner.tally();
        let Benched { layers, models, results, mut failures } = run::bench(context, runner, loaded, jobs)?;
        failures.extend(unread.iter().map(|failure| Failure { net: failure.net.clone(), text: failure.text.clone() }));
        failures.sort_by(|a, b| a.net.cmp(&b.net));
        let folder = context.build.join("bench").join(corner.name());
        println!("{}", report::fits(&layers));
        println!("{}", crate::driver::report::fixture(&models));
        for result in &results {
            println!("{}", report::net(result));
            report::write_worst(result, corner.name(), context.input_slew, &folder)?;
        }
        let tally = runner.tally().since(&before);
        let points: usize = results.iter().map(|result| result.points).sum();
        println!(
            "bench at {}: {} nets, {points} ngspice points in {} decks run and {} from the cache, {:.1} core-minutes",
            corner.name(),
            results.len(),
            tally.executed,
            tally.cached,
            tally.seconds / 60.0
        );
        let run = report::Run {
            command,
            version: &runner.version,
            seconds: tally.seconds,
            executed: tally.executed,
            cached: tally.cached,
        };
        if let Some(path) = per_corner(&self.write, corner) {
            let page = report::page(corner.name(), &layers, &results, &failures, &run);
            std::fs::write(&path, page).with_context(|| format!("writing {}", path.display()))?;
            println!("wrote {}", path.display());
        }
        if let Some(path) = per_corner(&self.drivers_page, corner) {
            let ccs = ccs::baseline(context, &models, &results)
                .with_context(|| format!("the CCS receiver baseline at {}", corner.name()))?;
            println!("{}", ccs::section(ccs.as_ref()));
            let page = driver_page::page(&models, &results, &failures, &run, ccs.as_ref());
            std::fs::write(&path, page).with_context(|| format!("writing {}", path.display()))?;
            println!("wrote {}", path.display());
        }
        // a failed net leaves no worst points behind for the sense check
        for failure in &failures {
            let stale = folder.join(format!("{}.toml", failure.net));
            if stale.exists() {
                std::fs::remove_file(&stale)?;
            }
        }
        let mut unlisted = 0;
        for failure in &failures {
            let is_listed =
                listed.contains(&failure.net) || listed.contains(&format!("{}/{}", corner.name(), failure.net));
            println!(
                "{} {} at {}: {}",
                if is_listed { "listed miss" } else { "FAILED" },
                failure.net,
                corner.name(),
                failure.text
            );
            if !is_listed {
                unlisted += 1;
            }
        }
        println!(
            "bench at {}: {} of {} nets done, {} failed",
            corner.name(),
            results.len(),
            self.cases.len(),
            failures.len()
        );
        let mut comparisons = Vec::new();
        for result in &results {
            comparisons.extend(accuracy::current_source(result, corner.name())?);
            comparisons.extend(accuracy::playback(result, corner.name())?);
        }
        let failed = failures.iter().map(|failure| (failure.net.clone(), failure.text.clone())).collect();
        Ok(CornerOutcome { run: CornerRun { corner, results, failures: failed, tally }, comparisons, unlisted })
    }

    /// The gates over every corner, the accuracy page, and the verdict of the whole run.
    fn gates(
        &self,
        runner: &Runner,
        corner_runs: &[CornerRun],
        comparisons: &[Comparison],
        limits: &Limits,
        command: &str,
        unlisted: usize,
    ) -> Result<()> {
        let verdicts = gate::judge(comparisons, limits)?;
        println!("{}", gate::table(&verdicts));
        let misses = gate::misses(&verdicts);
        let listing = gate::Listing::read(&verdicts, &self.pending, self.gate)?;
        for line in &listing.lines {
            println!("{line}");
        }
        if let Some(path) = &self.accuracy {
            let total = runner.tally();
            let run = report::Run {
                command,
                version: &runner.version,
                seconds: total.seconds,
                executed: total.executed,
                cached: total.cached,
            };
            let page = accuracy::page(corner_runs, &verdicts, &misses, &run)?;
            std::fs::write(path, page).with_context(|| format!("writing {}", path.display()))?;
            println!("wrote {}", path.display());
        }
        for corner_run in corner_runs {
            println!(
                "bench stage at {}: {} decks run, {} from the cache, {:.1} core-minutes",
                corner_run.corner.name(),
                corner_run.tally.executed,
                corner_run.tally.cached,
                corner_run.tally.seconds / 60.0
            );
        }
        let gate_failures: Vec<String> = corner_runs
            .iter()
            .flat_map(|corner_run| {
                corner_run.failures.iter().map(move |(net, _)| format!("{net} at {}", corner_run.corner.name()))
            })
            .collect();
        if self.gate && !gate_failures.is_empty() {
            bail!("the gates have no figures of {}, which failed", gate_failures.join(", "));
        }
        if unlisted > 0 {
            bail!("{unlisted} nets failed and are not on the pending list");
        }
        listing.check(&self.pending, self.gate)?;
        Ok(())
    }
}

pub struct Drivers {
    pub cases: Vec<PathBuf>,
    pub corner: String,
    /// empty for the layers of the nets, or M3, M5 and M7
    pub layers: Vec<String>,
    pub jobs: Option<usize>,
}

impl Drivers {
    pub fn run(self, kit: &Kit, build: &Path) -> Result<()> {
        let corner = Corner::parse(&self.corner)?;
        let jobs = crate::cli::jobs(self.jobs)?;
        let tech = Tech::read(kit)?;
        let (loaded, unread) = run::load(&tech, &self.cases);
        if let Some(failure) = unread.first() {
            bail!("{}", failure.text);
        }
        let mut layers = self.layers;
        if layers.is_empty() {
            for net in &loaded {
                if !layers.contains(&net.layer) {
                    layers.push(net.layer.clone());
                }
            }
        }
        if layers.is_empty() {
            layers = vec!["M3".into(), "M5".into(), "M7".into()];
        }
        for layer in &layers {
            training::build_training(&tech, layer)?;
        }
        let context = Context::new(kit, corner, build, tech)?;
        let runner = Runner::new(build, jobs)?;
        let states = States::run(&context, &runner)?;
        let models = crate::driver::build(&context, &runner, &states, &layers, jobs)?;
        println!("{}", crate::driver::report::summary(&models));
        models.all_recorded()?;
        if loaded.is_empty() {
            return Ok(());
        }
        let mut rows = Vec::new();
        let mut shifted = Vec::new();
        for net in &loaded {
            let drivers = CurrentDrivers::of(&models, &net.layer, &net.network)?;
            shifted.push(bias::bias_slews(
                &net.network,
                context.vdd,
                context.both_thresholds(),
                &drivers,
                corner.name(),
            )?);
            rows.extend(table2d::compare(&context, &runner, &net.case, &net.network, &drivers)?);
        }
        println!(
            "Quiet slews of the current-source model with both cells' output and Miller capacitances at their means, \
             at the least and at the greatest of each cell's own bias points, and as the model's tables over the bias:\n\n{}",
            bias::table(&shifted)?
        );
        let (table, misses) = table2d::table(&rows);
        println!(
            "varcx's solver on the reduced net against the tables as table2d sources on the full ladder:\n\n{table}"
        );
        if !misses.is_empty() {
            bail!("the two simulations of the current-source model differ past their bounds:\n{}", misses.join("\n"));
        }
        println!("the two simulations agree within 0.5 ps and 1 mV on all {} figures", rows.len());
        Ok(())
    }
}
