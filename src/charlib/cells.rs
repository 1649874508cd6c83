// What we characterise of each cell, and the vectors that set its states

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

/// Input levels at each step and the output levels expected when the step ends.
#[derive(Debug, Clone, PartialEq)]
pub struct Sequence {
    pub levels: Vec<BTreeMap<String, bool>>,
    pub expect: Vec<BTreeMap<String, bool>>,
}

fn assignment(text: &str) -> Result<(String, bool)> {
    let (pin, level) = text.split_once('=').ok_or_else(|| anyhow!("'{text}' is not PIN=0 or PIN=1"))?;
    let level = match level {
        "0" => false,
        "1" => true,
        _ => bail!("'{text}' is not PIN=0 or PIN=1"),
    };
    Ok((pin.to_string(), level))
}

impl Sequence {
    /// "CLK=0 ENA=1 / GCLK=0 | CLK=1 / GCLK=1": steps separated by '|', each listing
    /// the inputs that change and, after '/', the outputs expected at its end.
    pub fn parse(text: &str) -> Result<Sequence> {
        let mut levels = Vec::new();
        let mut expect = Vec::new();
        let mut current = BTreeMap::new();
        for step in text.split('|') {
            let (changes, outputs) = step.split_once('/').unwrap_or((step, ""));
            for word in changes.split_whitespace() {
                let (pin, level) = assignment(word)?;
                current.insert(pin, level);
            }
            let mut expected = BTreeMap::new();
            for word in outputs.split_whitespace() {
                let (pin, level) = assignment(word)?;
                expected.insert(pin, level);
            }
            levels.push(current.clone());
            expect.push(expected);
        }
        Ok(Sequence { levels, expect })
    }
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: &'static str,
    /// Liberty attributes of the pin beyond direction, power pins and capacitance
    pub attributes: &'static [&'static str],
}

/// A delay arc, characterised under each side state that allows it; the tables take the slowest.
#[derive(Debug, Clone)]
pub struct Arc {
    pub related: &'static str,
    pub output: &'static str,
    pub positive: bool,
    pub sides: &'static [Side],
}

/// Vectors of one side state: the related pin rises at `rise_step` and falls at `fall_step`.
#[derive(Debug, Clone)]
pub struct Side {
    pub sequence: &'static str,
    pub rise_step: usize,
    pub fall_step: usize,
}

#[derive(Debug, Clone)]
pub struct LeakageState {
    pub step: usize,
    pub when: &'static str,
}

/// One input toggled with the others held: its charge, and its energy where no output moves.
#[derive(Debug, Clone)]
pub struct PinCase {
    pub pin: &'static str,
    pub sequence: &'static str,
    pub rise_step: usize,
    pub fall_step: usize,
    pub energy_when: Option<&'static str>,
}

#[derive(Debug, Clone)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: &'static [Pin],
    pub outputs: &'static [Pin],
    pub cell_attributes: &'static [&'static str],
    /// statetable and internal pins, written as they stand
    pub extra_groups: &'static str,
    pub arcs: &'static [Arc],
    pub leakage_sequence: &'static str,
    pub leakage_states: &'static [LeakageState],
    pub pin_cases: &'static [PinCase],
}

pub const BUFX4: CellSpec = CellSpec {
    name: "BUFx4_ASAP7_75t_R",
    inputs: &[Pin { name: "A", attributes: &[] }],
    outputs: &[Pin { name: "Y", attributes: &["function : \"A\""] }],
    cell_attributes: &[],
    extra_groups: "",
    arcs: &[Arc {
        related: "A",
        output: "Y",
        positive: true,
        sides: &[Side { sequence: "A=0 / Y=0 | A=1 / Y=1 | A=0 / Y=0", rise_step: 1, fall_step: 2 }],
    }],
    leakage_sequence: "A=0 / Y=0 | A=1 / Y=1",
    leakage_states: &[LeakageState { step: 0, when: "!A" }, LeakageState { step: 1, when: "A" }],
    pin_cases: &[PinCase {
        pin: "A",
        sequence: "A=0 / Y=0 | A=1 / Y=1 | A=0 / Y=0",
        rise_step: 1,
        fall_step: 2,
        energy_when: None,
    }],
};

// The latch is transparent while CLK is low and holds ENA | SE; GCLK = CLK & IQ.
pub const ICGX2: CellSpec = CellSpec {
    name: "ICGx2_ASAP7_75t_R",
    inputs: &[
        Pin { name: "CLK", attributes: &["clock : true", "clock_gate_clock_pin : true"] },
        Pin { name: "ENA", attributes: &["clock_gate_enable_pin : true"] },
        Pin { name: "SE", attributes: &["clock_gate_test_pin : true"] },
    ],
    outputs: &[Pin { name: "GCLK", attributes: &["clock_gate_out_pin : true", "state_function : \"CLK & IQ\""] }],
    cell_attributes: &["clock_gating_integrated_cell : latch_posedge_precontrol"],
    extra_groups: "statetable (\"CLK ENA SE\", \"IQ\") {\n  table : \"L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N\";\n}\n\
                   pin (IQ) {\n  direction : internal;\n  internal_node : \"IQ\";\n}\n",
    // GCLK falls in every state of ENA and SE; the last side closes the gate while CLK is high
    arcs: &[Arc {
        related: "CLK",
        output: "GCLK",
        positive: true,
        sides: &[
            Side {
                sequence: "CLK=0 ENA=1 SE=0 / GCLK=0 | CLK=1 / GCLK=1 | CLK=0 / GCLK=0",
                rise_step: 1,
                fall_step: 2,
            },
            Side {
                sequence: "CLK=0 ENA=0 SE=1 / GCLK=0 | CLK=1 / GCLK=1 | CLK=0 / GCLK=0",
                rise_step: 1,
                fall_step: 2,
            },
            Side {
                sequence: "CLK=0 ENA=1 SE=1 / GCLK=0 | CLK=1 / GCLK=1 | CLK=0 / GCLK=0",
                rise_step: 1,
                fall_step: 2,
            },
            Side {
                sequence: "CLK=0 ENA=1 SE=0 / GCLK=0 | CLK=1 / GCLK=1 | ENA=0 / GCLK=1 | CLK=0 / GCLK=0",
                rise_step: 1,
                fall_step: 3,
            },
        ],
    }],
    leakage_sequence: "CLK=0 ENA=0 SE=0 / GCLK=0 | SE=1 / GCLK=0 | ENA=1 SE=0 / GCLK=0 | SE=1 / GCLK=0 \
                       | CLK=1 / GCLK=1 | SE=0 / GCLK=1 | ENA=0 / GCLK=1 | SE=1 / GCLK=1 \
                       | CLK=0 SE=0 / GCLK=0 | CLK=1 / GCLK=0 | SE=1 / GCLK=0 | ENA=1 / GCLK=0 | SE=0 / GCLK=0",
    leakage_states: &[
        LeakageState { step: 0, when: "!CLK & !ENA & !SE" },
        LeakageState { step: 1, when: "!CLK & !ENA & SE" },
        LeakageState { step: 2, when: "!CLK & ENA & !SE" },
        LeakageState { step: 3, when: "!CLK & ENA & SE" },
        LeakageState { step: 4, when: "CLK & ENA & SE & GCLK" },
        LeakageState { step: 5, when: "CLK & ENA & !SE & GCLK" },
        LeakageState { step: 6, when: "CLK & !ENA & !SE & GCLK" },
        LeakageState { step: 7, when: "CLK & !ENA & SE & GCLK" },
        LeakageState { step: 9, when: "CLK & !ENA & !SE & !GCLK" },
        LeakageState { step: 10, when: "CLK & !ENA & SE & !GCLK" },
        LeakageState { step: 11, when: "CLK & ENA & SE & !GCLK" },
        LeakageState { step: 12, when: "CLK & ENA & !SE & !GCLK" },
    ],
    pin_cases: &[
        PinCase {
            pin: "CLK",
            sequence: "CLK=0 ENA=1 SE=0 / GCLK=0 | CLK=1 / GCLK=1 | CLK=0 / GCLK=0",
            rise_step: 1,
            fall_step: 2,
            energy_when: None,
        },
        PinCase {
            pin: "CLK",
            sequence: "CLK=0 ENA=0 SE=0 / GCLK=0 | CLK=1 / GCLK=0 | CLK=0 / GCLK=0",
            rise_step: 1,
            fall_step: 2,
            energy_when: Some("!ENA & !SE"),
        },
        PinCase {
            pin: "ENA",
            sequence: "CLK=0 ENA=0 SE=0 / GCLK=0 | ENA=1 / GCLK=0 | ENA=0 / GCLK=0",
            rise_step: 1,
            fall_step: 2,
            energy_when: Some("!CLK & !SE"),
        },
        PinCase {
            pin: "ENA",
            sequence: "CLK=0 ENA=0 SE=0 / GCLK=0 | CLK=1 / GCLK=0 | ENA=1 / GCLK=0 | ENA=0 / GCLK=0",
            rise_step: 2,
            fall_step: 3,
            energy_when: Some("CLK & !SE & !GCLK"),
        },
        PinCase {
            pin: "SE",
            sequence: "CLK=0 ENA=0 SE=0 / GCLK=0 | SE=1 / GCLK=0 | SE=0 / GCLK=0",
            rise_step: 1,
            fall_step: 2,
            energy_when: Some("!CLK & !ENA"),
        },
        PinCase {
            pin: "SE",
            sequence: "CLK=0 ENA=0 SE=0 / GCLK=0 | CLK=1 / GCLK=0 | SE=1 / GCLK=0 | SE=0 / GCLK=0",
            rise_step: 2,
            fall_step: 3,
            energy_when: Some("CLK & !ENA & !GCLK"),
        },
    ],
};

pub const ALL: [&CellSpec; 2] = [&BUFX4, &ICGX2];

pub fn find(name: &str) -> Result<&'static CellSpec> {
    ALL.iter()
        .copied()
        .find(|spec| spec.name == name)
        .ok_or_else(|| anyhow!("varcx has no characterisation plan for cell {name}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sequence_carries_levels_forward() {
        let sequence = Sequence::parse("CLK=0 ENA=1 / GCLK=0 | CLK=1 / GCLK=1").unwrap();
        assert_eq!(sequence.levels[1]["ENA"], true);
        assert_eq!(sequence.levels[1]["CLK"], true);
        assert_eq!(sequence.expect[1]["GCLK"], true);
        assert!(Sequence::parse("CLK=2").is_err());
        assert!(Sequence::parse("CLK").is_err());
    }

    #[test]
    fn every_plan_sets_every_input() {
        for spec in ALL {
            let names: Vec<&str> = spec.inputs.iter().map(|pin| pin.name).collect();
            let check = |text: &str| {
                let sequence = Sequence::parse(text).unwrap();
                for step in &sequence.levels {
                    assert_eq!(step.keys().map(String::as_str).collect::<Vec<_>>().len(), names.len(), "{text}");
                }
            };
            check(spec.leakage_sequence);
            for arc in spec.arcs {
                for side in arc.sides {
                    check(side.sequence);
                }
            }
            for case in spec.pin_cases {
                check(case.sequence);
            }
        }
    }
}
