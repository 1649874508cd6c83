// `varcx tech`: the per-layer wire R and C table, printed or checked against the committed one

use super::Tech;
use crate::kit::Kit;
use anyhow::{Context, Result, bail};
use std::path::Path;

pub fn run(kit: &Kit, check: Option<&Path>) -> Result<()> {
    let tech = Tech::read(kit)?;
    let text = tech.table("varcx tech > doc/results/layer_rc.md")?;
    match check {
        None => print!("{text}"),
        Some(path) => {
            let committed = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
            if committed != text {
                bail!("{} differs from what `varcx tech` writes now; regenerate it", path.display());
            }
            println!("{} is up to date", path.display());
        }
    }
    Ok(())
}
