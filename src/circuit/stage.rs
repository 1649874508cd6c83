// The two driver cells, and each one's copy with the gates of its output stage brought out

use super::Context;
use super::cells::{self, BUFFER, ICG};
use crate::kit::prepare::{self, Prepared};
use crate::network::Role;
use anyhow::{Context as _, Result};
use std::path::PathBuf;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Driven {
    Icg,
    Buffer,
}

impl Driven {
    pub fn cell(self) -> &'static str {
        match self {
            Driven::Icg => ICG,
            Driven::Buffer => BUFFER,
        }
    }

    /// The wire the cell drives: the victim, or aggressor 1.
    pub fn wire(self) -> usize {
        match self {
            Driven::Icg => 0,
            Driven::Buffer => 1,
        }
    }

    pub fn near(self) -> Role {
        match self {
            Driven::Icg => Role::VictimDriver,
            Driven::Buffer => Role::AggressorDriver(1),
        }
    }

    pub fn far(self) -> Role {
        match self {
            Driven::Icg => Role::Sink(Role::SINKS),
            Driven::Buffer => Role::AggressorFar(1),
        }
    }
}

/// The output port of a driver cell.
pub fn output_port(driven: Driven) -> &'static str {
    match driven {
        Driven::Icg => "GCLK",
        Driven::Buffer => "Y",
    }
}

/// A cell with the gates of its output stage as the last ports of a subcircuit CELL_stage,
/// named STAGE0, STAGE1 and on.
#[derive(Debug, Clone)]
pub struct Stage {
    pub driven: Driven,
    pub path: PathBuf,
    pub subckt: String,
    pub ports: Vec<String>,
    /// the gate nodes in the cell; the first one is recorded
    pub gates: Vec<String>,
}

/// Writes BUILD/netlists/CELL_stage.sp from the prepared netlist of the cell.
pub fn stage(context: &Context, driven: Driven) -> Result<Stage> {
    let cell = driven.cell();
    let (path, ports) = context.netlist(cell)?;
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let gates = prepare::stage_inputs(&text, cell, output_port(driven))?;
    let prepared = Prepared { cell: cell.to_string(), ports: ports.clone(), text };
    let (subckt, exposed) = prepare::expose(&prepared, &gates)?;
    let out = path.with_file_name(format!("{subckt}.sp"));
    crate::spice::write_whole(&out, &exposed)?;
    let mut ports = ports.clone();
    ports.extend((0..gates.len()).map(|index| format!("STAGE{index}")));
    Ok(Stage { driven, path: std::fs::canonicalize(&out)?, subckt, ports, gates })
}

impl Stage {
    /// The instance nodes with every gate of the output stage on the forced node `stage`, so that
    /// no current of the gate net's own driver drops across its wires: the other inputs hold the
    /// stage enabled (ENA high, SE and CLK low for the ICG; A low for the buffer).
    pub fn forced_nodes(&self) -> Result<String> {
        cells::instance_nodes(&self.subckt, &self.ports, &|port| match port {
            "VSS" | "SE" | "CLK" | "A" => Some("vss".to_string()),
            "VDD" | "ENA" => Some("vdd".to_string()),
            "GCLK" | "Y" => Some("out".to_string()),
            gate if gate.starts_with("STAGE") => Some("stage".to_string()),
            _ => None,
        })
    }

    /// The instance line of the cell in a run of its own: `input` on CLK or A, `output` on GCLK or
    /// Y, its first gate on `stage` and the others on nodes of their own.
    pub fn instance(&self, name: &str, input: &str, output: &str, stage: &str) -> Result<String> {
        let nodes = cells::instance_nodes(&self.subckt, &self.ports, &|port| match port {
            "VSS" | "SE" => Some("vss".to_string()),
            "VDD" | "ENA" => Some("vdd".to_string()),
            "CLK" | "A" => Some(input.to_string()),
            "GCLK" | "Y" => Some(output.to_string()),
            "STAGE0" => Some(stage.to_string()),
            gate if gate.starts_with("STAGE") => Some(format!("{stage}_{}", &gate[5..])),
            _ => None,
        })?;
        Ok(format!("{name} {nodes} {}", self.subckt))
    }
}
