// `varcx nets`: the ladders written, or checked against the committed files and OpenRCX

use super::{AGGRESSORS, LAYERS, LENGTHS_UM, NetSpec, SPACINGS};
use crate::kit::Kit;
use crate::tech::Tech;
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub struct Nets {
    pub layers: Vec<String>,
    pub lengths: Vec<f64>,
    pub spacings: Vec<f64>,
    pub aggressors: Vec<u8>,
    /// LAYER:LENGTH:S1[:S2] each
    pub nets: Vec<String>,
    pub out: PathBuf,
    pub check: bool,
    pub pending: PathBuf,
}

impl Nets {
    // The grid of the given axes (defaults elsewhere) and the --net extras, with the arguments
    // that name them; no argument at all is the default sweep.
    fn sweep(&self) -> Result<(Vec<NetSpec>, Vec<String>)> {
        let list = |values: Vec<String>| values.join(",");
        let mut arguments = Vec::new();
        let grid_given = !(self.layers.is_empty()
            && self.lengths.is_empty()
            && self.spacings.is_empty()
            && self.aggressors.is_empty());
        if !grid_given && self.nets.is_empty() {
            return Ok((super::default_sweep(), arguments));
        }
        let mut specs = Vec::new();
        if grid_given {
            let or = |given: &[f64], default: &[f64]| if given.is_empty() { default.to_vec() } else { given.to_vec() };
            let layers = if self.layers.is_empty() { LAYERS.map(String::from).to_vec() } else { self.layers.clone() };
            let lengths = or(&self.lengths, &LENGTHS_UM);
            let spacings = or(&self.spacings, &SPACINGS);
            let aggressors = if self.aggressors.is_empty() { AGGRESSORS.to_vec() } else { self.aggressors.clone() };
            arguments.push(format!("--layers {}", list(layers.clone())));
            arguments.push(format!("--lengths {}", list(lengths.iter().map(f64::to_string).collect())));
            arguments.push(format!("--spacings {}", list(spacings.iter().map(f64::to_string).collect())));
            arguments.push(format!("--aggressors {}", list(aggressors.iter().map(u8::to_string).collect())));
            specs = super::grid(&layers, &lengths, &spacings, &aggressors);
        }
        for net in &self.nets {
            specs.push(NetSpec::parse(net)?);
            arguments.push(format!("--net {net}"));
        }
        Ok((specs, arguments))
    }

    pub fn run(self, kit: &Kit, build: &Path) -> Result<()> {
        // the folder is checked before any net is built, so that a bad one shows at once
        if self.check {
            if !self.out.is_dir() {
                bail!("--out {}: no folder to compare with", self.out.display());
            }
        } else {
            crate::cli::check_folder("--out", &self.out)?;
        }
        let tech = Tech::read(kit)?;
        let (specs, arguments) = self.sweep()?;
        let whole = arguments.is_empty();
        let command = super::command_line(&arguments);
        let built = super::build_all(&tech, &specs, &command)?;
        let rows: Vec<String> = built.iter().filter_map(super::Net::openrcx_row).collect();
        for row in &rows {
            println!("beyond 2% of OpenRCX's lookup, to be listed in {}: {row}", self.pending.display());
        }
        if !self.check {
            let written = super::write(&built, &self.out)?;
            println!(
                "wrote {} nets to {}; {} beyond 2% of OpenRCX's lookup",
                written.len(),
                self.out.display(),
                rows.len()
            );
            return Ok(());
        }
        let mut problems = super::check(&built, &self.out, whole)?;
        let listed = std::fs::read_to_string(&self.pending)
            .with_context(|| format!("pending list {} is missing", self.pending.display()))?;
        problems.extend(super::check_pending(&built, &listed, whole));
        let mut layer_names: Vec<&str> = built.iter().map(|net| net.spec.layer.as_str()).collect();
        layer_names.sort();
        layer_names.dedup();
        for name in layer_names {
            problems.extend(super::check_setrc_total(tech.layer(name)?)?);
        }
        let (lines, missed) = super::compare_with_openrcx(&tech, &kit.flow_home, &built, &build.join("openrcx"))?;
        for line in &lines {
            println!("{line}");
        }
        problems.extend(missed);
        for problem in &problems {
            println!("{problem}");
        }
        if !problems.is_empty() {
            bail!("{} problems with the {} nets of `{command}`", problems.len(), built.len());
        }
        println!(
            "{} nets in {} match `{command}`; OpenRCX agrees with our reading of its lookup at {} values; \
             {} nets beyond 2% of it are listed",
            built.len(),
            self.out.display(),
            lines.len(),
            rows.len()
        );
        Ok(())
    }
}
