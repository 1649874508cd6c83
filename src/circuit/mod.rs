// What the testbench and the driver models share at one corner: the cells and how they are tied,
// the state runs that set the sinks, and the runs of the driver cells into the training nets

pub mod cells;
pub mod edge;
pub mod stage;
pub mod state;
pub mod training;

use crate::kit::{Corner, Header, Kit, prepare};
use crate::reduce::response::Thresholds;
use crate::tech::Tech;
use anyhow::{Result, anyhow, bail};
use edge::Direction;
use std::collections::HashMap;
use std::path::{Path, PathBuf};

/// Table slew of the ideal ramps at the ICG's CLK input and the buffers' inputs.
pub const INPUT_SLEW: f64 = 20e-12;

/// What every deck of one corner shares: the header's conditions, the model card and the
/// prepared cell netlists.
pub struct Context {
    pub corner: Corner,
    pub header: Header,
    pub vdd: f64,
    pub temperature: f64,
    pub model: PathBuf,
    pub osdi: PathBuf,
    pub netlists: HashMap<String, (PathBuf, Vec<String>)>,
    /// the build folder, where the training nets are written
    pub build: PathBuf,
    pub tech: Tech,
    pub input_slew: f64,
    /// whether each sink's output is QN
    pub inverted: [bool; 4],
}

impl Context {
    pub fn new(kit: &Kit, corner: Corner, build: &Path, tech: Tech) -> Result<Context> {
        let header = kit.header(corner)?;
        let prepared = prepare::prepare_cells(kit, &cells::all(), build)?;
        let mut netlists = HashMap::new();
        for (cell, (path, netlist)) in prepared {
            netlists.insert(cell, (std::fs::canonicalize(&path)?, netlist.ports.clone()));
        }
        let mut inverted = [false; 4];
        for (slot, cell) in cells::SINKS.iter().enumerate() {
            let (_, ports) = &netlists[*cell];
            let (_, flag) = cells::sink_instance(slot + 1, cell, ports, "clk", "d", "out")?;
            inverted[slot] = flag;
        }
        let vdd = header.nom_voltage * header.voltage_unit.si;
        if !(vdd > 0.0) {
            bail!("the {} header gives no supply voltage", corner.name());
        }
        Ok(Context {
            corner,
            vdd,
            temperature: header.nom_temperature,
            model: kit.model_card(corner)?,
            osdi: kit.osdi()?,
            netlists,
            build: build.to_path_buf(),
            tech,
            input_slew: INPUT_SLEW,
            inverted,
            header,
        })
    }

    pub fn netlist(&self, cell: &str) -> Result<(&PathBuf, &Vec<String>)> {
        self.netlists
            .get(cell)
            .map(|(path, ports)| (path, ports))
            .ok_or_else(|| anyhow!("cell {cell} was not prepared"))
    }

    /// Rail-to-rail time of the ideal input ramps.
    pub fn ramp(&self) -> f64 {
        self.header.ramp_rise(self.input_slew)
    }

    pub fn thresholds(&self, direction: Direction) -> Thresholds {
        match direction {
            Direction::Rise => Thresholds::rise(&self.header),
            Direction::Fall => Thresholds::fall(&self.header),
        }
    }

    pub fn both_thresholds(&self) -> [Thresholds; 2] {
        [self.thresholds(Direction::Rise), self.thresholds(Direction::Fall)]
    }
}

/// A time or a level in a deck.
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    /// Does a line of `text` that names the crate's own modules name `module`?
    fn names_module(text: &str, module: &str) -> bool {
        text.lines()
            .filter(|line| line.contains("crate::"))
            .any(|line| line.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).any(|word| word == module))
    }

    // the paths are put together here, so that this file itself names no module above
    #[test]
    fn a_use_of_a_module_is_found_in_either_form() {
        let own = |rest: &str| format!("{}::{rest}", "crate");
        assert!(names_module(&format!("use {};", own("bench::Context")), "bench"));
        assert!(names_module(&format!("use {};", own("{bench, kit}")), "bench"));
        assert!(names_module(&format!("    let x = {}(&tech, &cases);", own("bench::run::load")), "bench"));
        assert!(!names_module(&format!("use {};\n// the testbench's bench run", own("benchmark::run")), "bench"));
        assert!(!names_module("// the bench", "bench"));
    }

    // the shared parts name neither the testbench nor the driver models, and the driver models
    // never name the testbench
    #[test]
    fn the_shared_parts_and_the_driver_models_stand_below_the_testbench() {
        let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
        for (folder, above) in [("circuit", &["bench", "driver"][..]), ("driver", &["bench"][..])] {
            let mut files = 0;
            for entry in std::fs::read_dir(source.join(folder)).unwrap() {
                let path = entry.unwrap().path();
                let text = std::fs::read_to_string(&path).unwrap();
                for module in above {
                    assert!(!names_module(&text, module), "{} uses crate::{module}", path.display());
                }
                files += 1;
            }
            assert!(files >= 4, "src/{folder} holds {files} files");
        }
    }
}
