// The transistor-level clock-net testbench, its reduced-model twin and the worst-case search

pub mod accuracy;
pub mod cells;
pub mod deck;
pub mod drivers;
pub mod gate;
pub mod measure;
pub mod model;
pub mod pattern;
pub mod report;
pub mod run;
pub mod search;

use crate::kit::{Corner, Header, Kit, prepare};
use crate::reduce::response::Thresholds;
use crate::tech::Tech;
use anyhow::{Result, anyhow, bail};
use pattern::Direction;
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
