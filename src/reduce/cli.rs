// `varcx reduce`: the models of each net, their check against linear ngspice runs, or the
// timing of the reduction against ngspice

use super::{Drivers, Setup};
use crate::kit::{Corner, Kit};
use crate::spice::Runner;
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub struct Reduce {
    pub cases: Vec<PathBuf>,
    pub sweep: bool,
    pub drivers: PathBuf,
    pub victim_ohm: Option<f64>,
    pub victim_hold_ohm: Option<f64>,
    pub victim_ramp_ps: Option<f64>,
    pub aggressor_ohm: Option<f64>,
    pub aggressor_ramp_ps: Option<f64>,
    pub corner: String,
    pub compare: bool,
    pub write: Option<PathBuf>,
    pub jobs: Option<usize>,
    pub pending: PathBuf,
    pub benchmark: Option<PathBuf>,
}

impl Reduce {
    pub fn run(self, kit: &Kit, build: &Path) -> Result<()> {
        // the pages' paths are checked before anything runs, so that a bad one shows at once
        for (flag, path) in [("--write", &self.write), ("--benchmark", &self.benchmark)] {
            if let Some(path) = path {
                crate::cli::check_writable(flag, path)?;
            }
        }
        let mut drivers = Drivers::read(&self.drivers)?;
        let overrides = [
            (&mut drivers.victim.resistance_ohm, self.victim_ohm),
            (&mut drivers.victim.hold_ohm, self.victim_hold_ohm),
            (&mut drivers.victim.ramp_ps, self.victim_ramp_ps),
            (&mut drivers.aggressor.resistance_ohm, self.aggressor_ohm),
            (&mut drivers.aggressor.ramp_ps, self.aggressor_ramp_ps),
        ];
        for (field, value) in overrides {
            if let Some(value) = value {
                *field = value;
            }
        }
        let corner = Corner::parse(&self.corner)?;
        let setup = Setup::new(&kit.header(corner)?, drivers)?;
        let mut cases = self.cases;
        if self.sweep {
            cases.extend(
                crate::netgen::default_sweep()
                    .iter()
                    .map(|spec| PathBuf::from("tests/cases").join(format!("{}.sp", spec.name()))),
            );
        }
        if cases.is_empty() {
            bail!("name the nets to reduce, or give --sweep");
        }
        let jobs = crate::cli::jobs(self.jobs)?;
        let command = crate::cli::command_line();
        if let Some(path) = self.benchmark {
            let runner = Runner::new(build, 1)?;
            let process =
                super::benchmark::Process::reduce(&kit.name, build, &self.drivers, corner.name(), &self.pending)?;
            let run = super::benchmark::run(&cases, &setup, &runner, &process)?;
            let version = runner.version.trim_start_matches('*').split(':').next().unwrap_or("").trim();
            let page = super::benchmark::page(&run, &command, version);
            std::fs::write(&path, &page).with_context(|| format!("writing {}", path.display()))?;
            print!("{page}");
            println!("wrote {}", path.display());
            // a net that the pending list names as a listed miss of the reduction is not timed
            // either, and stays out of the count
            let listed = super::run::listed_nets(Some(&self.pending), "reduce")?;
            let unlisted: Vec<&str> = run
                .failures
                .iter()
                .map(|(net, _)| net.as_str())
                .filter(|net| !listed.iter().any(|name| name == net))
                .collect();
            if !unlisted.is_empty() {
                bail!("{} of {} nets could not be timed: {}", unlisted.len(), cases.len(), unlisted.join(", "));
            }
            return Ok(());
        }
        let options = super::run::Options {
            compare: self.compare,
            write: self.write.as_deref(),
            jobs,
            build,
            pending: Some(&self.pending),
            command: &command,
        };
        super::run::run(&cases, &setup, &options)
    }
}
