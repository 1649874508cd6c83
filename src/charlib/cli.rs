// `varcx charlib`: one corner's Liberty file of the cells

use super::write::Library;
use crate::kit::{Corner, Kit};
use crate::spice::Runner;
use anyhow::{Context, Result};
use std::path::Path;

const DEFAULT_CELLS: [&str; 2] = ["BUFx4_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"];

pub struct Charlib {
    pub corner: String,
    /// empty for BUFx4 and ICGx2
    pub cells: Vec<String>,
    pub jobs: Option<usize>,
}

impl Charlib {
    pub fn run(self, kit: &Kit, build: &Path) -> Result<()> {
        let corner = Corner::parse(&self.corner)?;
        let cells: Vec<String> = if self.cells.is_empty() {
            DEFAULT_CELLS.iter().map(|cell| cell.to_string()).collect()
        } else {
            self.cells
        };
        let jobs = crate::cli::jobs(self.jobs)?;
        let folder = build.join("lib").join(corner.name());
        let path = folder.join(format!("varcx_asap7_{}.lib", corner.name()));
        crate::cli::check_output("library", &path)?;
        let setup = super::Setup::new(kit.clone(), corner, &cells, build)?;
        let runner = Runner::new(build, jobs)?;
        let result = super::characterise(&setup, &runner, &cells)?;
        let command = format!("varcx charlib --corner {} --cells {}", corner.name(), cells.join(","));
        let library = Library { corner, header: &setup.header, axes: &setup.axes, command };
        let text = library.text(&result)?;
        std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
        println!("{:<24} {:>10} {:>12}", "cell", "analyses", "core-hours");
        for cell in &result {
            println!("{:<24} {:>10} {:>12.4}", cell.spec.name, cell.runs, cell.seconds / 3600.0);
        }
        println!("wrote {}", path.display());
        Ok(())
    }
}
