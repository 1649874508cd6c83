// ASAP7 file locations, cell netlists and the shipped Liberty header

pub mod header;
pub mod lef;
pub mod prepare;

use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};

pub use header::Header;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Corner {
    Tt,
    Ff,
    Ss,
}

impl Corner {
    pub const ALL: [Corner; 3] = [Corner::Tt, Corner::Ff, Corner::Ss];

    pub fn name(self) -> &'static str {
        match self {
            Corner::Tt => "tt",
            Corner::Ff => "ff",
            Corner::Ss => "ss",
        }
    }

    pub fn parse(text: &str) -> Result<Corner> {
        match text.to_ascii_lowercase().as_str() {
            "tt" => Ok(Corner::Tt),
            "ff" => Ok(Corner::Ff),
            "ss" => Ok(Corner::Ss),
            _ => bail!("unknown corner '{text}' (tt, ff or ss)"),
        }
    }

    fn upper(self) -> String {
        self.name().to_ascii_uppercase()
    }
}

/// The kit's files on this machine.
#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub pdk_root: PathBuf,
    pub flow_home: PathBuf,
}

fn variable(name: &str) -> Result<PathBuf> {
    let value = std::env::var_os(name).with_context(|| format!("environment variable {name} is not set"))?;
    let path = PathBuf::from(value);
    if !path.is_dir() {
        bail!("{name} = {} is not a folder", path.display());
    }
    Ok(path)
}

fn existing(path: PathBuf) -> Result<PathBuf> {
    if !path.exists() {
        bail!("kit file {} is missing", path.display());
    }
    Ok(path)
}

// The one file in `folder` whose name starts with `prefix` and ends with `suffix`.
fn single_match(folder: &Path, prefix: &str, suffix: &str) -> Result<PathBuf> {
    let entries = std::fs::read_dir(folder).with_context(|| format!("kit folder {} is missing", folder.display()))?;
    let mut found: Vec<PathBuf> = entries
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| {
            let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
            name.starts_with(prefix) && name.ends_with(suffix)
        })
        .collect();
    found.sort();
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => bail!("no file {prefix}*{suffix} in {}", folder.display()),
        _ => bail!("several files {prefix}*{suffix} in {}", folder.display()),
    }
}

impl Kit {
    /// The named kit from $PDK_ROOT and $FLOW_HOME.
    pub fn locate(name: &str) -> Result<Kit> {
        if name != "asap7" {
            bail!("kit '{name}' is not on this machine; varcx knows asap7");
        }
        Kit::at(name, &variable("PDK_ROOT")?, &variable("FLOW_HOME")?)
    }

    pub fn at(name: &str, pdk_root: &Path, flow_home: &Path) -> Result<Kit> {
        if name != "asap7" {
            bail!("kit '{name}' is not on this machine; varcx knows asap7");
        }
        let kit = Kit { name: name.into(), pdk_root: pdk_root.into(), flow_home: flow_home.into() };
        existing(kit.pdk_root.join("asap7"))?;
        existing(kit.platform())?;
        Ok(kit)
    }

    fn platform(&self) -> PathBuf {
        self.flow_home.join("platforms/asap7")
    }

    pub fn model_card(&self, corner: Corner) -> Result<PathBuf> {
        existing(self.pdk_root.join(format!("asap7/models/ngspice/7nm_{}.pm", corner.upper())))
    }

    pub fn osdi(&self) -> Result<PathBuf> {
        existing(self.pdk_root.join("asap7/models/osdi/bsimcmg.osdi"))
    }

    /// The SEQ RVT Liberty of a corner, whose header sets thresholds, units and conditions.
    pub fn header_file(&self, corner: Corner) -> Result<PathBuf> {
        single_match(
            &self.platform().join("lib/NLDM"),
            &format!("asap7sc7p5t_SEQ_RVT_{}_nldm_", corner.upper()),
            ".lib",
        )
    }

    pub fn header(&self, corner: Corner) -> Result<Header> {
        Header::read_file(&self.header_file(corner)?)
    }

    /// R, L or SL from a cell name such as DHLx1_ASAP7_75t_SL.
    pub fn threshold_flavour(cell: &str) -> Result<&str> {
        match cell.rsplit_once("_ASAP7_75t_") {
            Some((_, flavour @ ("R" | "L" | "SL"))) => Ok(flavour),
            _ => bail!("cell {cell} is in no asap7 netlist (names end in _ASAP7_75t_R, _L or _SL)"),
        }
    }

    pub fn netlist_file(&self, cell: &str) -> Result<PathBuf> {
        let flavour = Kit::threshold_flavour(cell)?;
        existing(self.pdk_root.join(format!("asap7/netlist/asap7sc7p5t_28_{flavour}.sp")))
    }

    pub fn lef_file(&self, cell: &str) -> Result<PathBuf> {
        let flavour = Kit::threshold_flavour(cell)?;
        single_match(&self.platform().join("lef"), &format!("asap7sc7p5t_28_{flavour}_1x_"), ".lef")
    }
}
