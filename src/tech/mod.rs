// Per-layer wire R and C from the platform's setRC.tcl, OpenRCX rules and tech LEF

pub mod cli;
pub mod lef;
pub mod openrcx;
pub mod rules;
pub mod setrc;

use crate::kit::{Corner, Kit};
use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const MICRON: f64 = 1e-6;
// OpenRCX rule capacitance is in pF per um
const RULE_FARADS_PER_METRE: f64 = 1e-12 / MICRON;
// setRC.tcl below this capacitance (F/m) is a placeholder, not a value
const PLACEHOLDER_CAPACITANCE: f64 = 1e-12;

/// A platform file that our values came from.
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    /// path below $FLOW_HOME, the same on every machine
    pub name: String,
    pub path: PathBuf,
    pub sha256: String,
}

impl Source {
    fn read(flow_home: &Path, name: &str) -> Result<(Source, String)> {
        let path = flow_home.join(name);
        let bytes = std::fs::read(&path).with_context(|| format!("platform file {} is missing", path.display()))?;
        let sha256 = Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect();
        let text = String::from_utf8(bytes).with_context(|| format!("{} is not text", path.display()))?;
        Ok((Source { name: name.to_string(), path, sha256 }, text))
    }
}

/// Rule values at one spacing, unscaled, in F/m.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rule {
    pub spacing: f64,
    /// to one neighbour at `spacing`
    pub coupling: f64,
    /// of one side of the wire, facing a neighbour at `spacing`
    pub ground: f64,
}

/// One wire's values per metre, scaled to setRC.tcl.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct WireRc {
    pub resistance: f64,
    pub ground: f64,
    /// to the neighbour on each side, zero where there is none
    pub coupling: [f64; 2],
}

/// One routing layer, in SI units (m, ohm/m, F/m).
#[derive(Debug, Clone)]
pub struct Layer {
    pub name: String,
    pub width: f64,
    pub min_spacing: f64,
    pub pitch: f64,
    pub resistance: f64,
    /// setRC.tcl's total per metre at minimum spacing with two neighbours
    pub capacitance: f64,
    /// the rule rows of "Metal k OVER k-1 UNDER k+1" at the layer's width, up to the last with coupling
    pub rows: Vec<Rule>,
    /// rule ground value of one side with no neighbour (the table's last row, which has no coupling)
    pub isolated_ground: f64,
    /// setRC capacitance over the rule's minimum-spacing total
    pub scale: f64,
    /// the rule table's context, for messages and file headers
    pub context: String,
    /// every row of the rule table, unscaled, for OpenRCX's own lookup
    pub table: Vec<Rule>,
    /// database units per metre of the tech LEF
    pub units: f64,
}

/// OpenRCX's lookup grid: it fills its table every 4 nm from each row up to the next and looks a
/// spacing up at the grid point below it (`extDistRCTable`, read in the OpenROAD source; the grid
/// was confirmed by extraction at spacings between its points).
pub const OPENRCX_GRID: f64 = 4e-9;

/// What OpenRCX's own lookup gives at a spacing: the grid point that it takes and the unscaled
/// rule values there.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Lookup {
    pub grid_point: f64,
    pub rule: Rule,
}

#[derive(Debug, Clone)]
pub struct Tech {
    pub layers: BTreeMap<String, Layer>,
    /// why a layer that the LEF routes on has no values
    pub refused: BTreeMap<String, String>,
    pub sources: Vec<Source>,
}

/// Metres as micrometres, rounded to 1e-9 um for messages and file headers.
pub fn um(metres: f64) -> String {
    format!("{}", (metres / MICRON * 1e9).round() / 1e9)
}

impl Layer {
    fn rows_text(&self) -> String {
        let spacings: Vec<String> = self.rows.iter().map(|row| um(row.spacing)).collect();
        format!("rows with coupling at {} um", spacings.join(", "))
    }

    /// `spacing` rounded to whole database units, as any drawn or extracted geometry has it.
    pub fn snap(&self, spacing: f64) -> f64 {
        (spacing * self.units).round() / self.units
    }

    /// Unscaled rule values at `spacing` (m), linear between rows, after rounding the spacing to
    /// whole database units.
    pub fn rule(&self, spacing: f64) -> Result<Rule> {
        let spacing = self.snap(spacing);
        let first = self.rows[0];
        let last = self.rows[self.rows.len() - 1];
        let tolerance = 1e-6 * first.spacing;
        if !spacing.is_finite() || spacing < first.spacing - tolerance || spacing > last.spacing + tolerance {
            bail!("{}: spacing {} um is outside '{}' ({})", self.name, um(spacing), self.context, self.rows_text());
        }
        let upper = self.rows.iter().position(|row| row.spacing >= spacing - tolerance).unwrap_or(self.rows.len() - 1);
        if upper == 0 || (self.rows[upper].spacing - spacing).abs() <= tolerance {
            return Ok(Rule { spacing, ..self.rows[upper] });
        }
        let (low, high) = (self.rows[upper - 1], self.rows[upper]);
        let weight = (spacing - low.spacing) / (high.spacing - low.spacing);
        Ok(Rule {
            spacing,
            coupling: low.coupling + weight * (high.coupling - low.coupling),
            ground: low.ground + weight * (high.ground - low.ground),
        })
    }

    /// The unscaled values that OpenRCX's lookup takes at `spacing`: straight lines between rows
    /// evaluated on a grid of OPENRCX_GRID from each row, later rows overwriting a grid index that
    /// an earlier stretch filled, and the grid index below the spacing. Refused outside the rows
    /// with coupling, as `rule` refuses.
    pub fn openrcx_rule(&self, spacing: f64) -> Result<Lookup> {
        let spacing = self.snap(spacing);
        self.rule(spacing)?;
        let step = (OPENRCX_GRID * self.units).round() as i64;
        let whole = |value: f64| -> Result<i64> {
            let units = value * self.units;
            if (units - units.round()).abs() > 1e-6 {
                bail!("{}: rule row {} um is not a whole number of database units", self.name, um(value));
            }
            Ok(units.round() as i64)
        };
        let target = whole(spacing)?;
        let mut found: Option<(i64, Rule)> = None;
        for pair in self.table.windows(2) {
            let (low, high) = (whole(pair[0].spacing)?, whole(pair[1].spacing)?);
            let mut at = low;
            while at <= high {
                if at / step == target / step {
                    let weight = (at - low) as f64 / (high - low) as f64;
                    let rule = Rule {
                        spacing: at as f64 / self.units,
                        coupling: pair[0].coupling + weight * (pair[1].coupling - pair[0].coupling),
                        ground: pair[0].ground + weight * (pair[1].ground - pair[0].ground),
                    };
                    found = Some((at, rule));
                }
                at += step;
            }
        }
        let (at, rule) =
            found.ok_or_else(|| anyhow!("{}: OpenRCX's grid has no point for {} um", self.name, um(spacing)))?;
        Ok(Lookup { grid_point: at as f64 / self.units, rule })
    }

    /// A wire's values per metre with its neighbours at these spacings (None where there is none).
    /// Each side carries the rule's ground value at its spacing, or the isolated value where it is
    /// empty, as OpenRCX adds them edge by edge.
    /// A spacing below the LEF minimum is refused even where the rule rows start lower (M6, M7).
    pub fn wire(&self, sides: [Option<f64>; 2]) -> Result<WireRc> {
        let mut ground = 0.0;
        let mut coupling = [0.0; 2];
        for (side, spacing) in sides.iter().enumerate() {
            match spacing {
                Some(spacing) => {
                    let spacing = &self.snap(*spacing);
                    if *spacing < self.min_spacing * (1.0 - 1e-6) {
                        bail!(
                            "{}: spacing {} um is below the LEF minimum spacing {} um",
                            self.name,
                            um(*spacing),
                            um(self.min_spacing)
                        );
                    }
                    let rule = self.rule(*spacing)?;
                    ground += rule.ground;
                    coupling[side] = rule.coupling;
                }
                None => ground += self.isolated_ground,
            }
        }
        Ok(WireRc {
            resistance: self.resistance,
            ground: self.scale * ground,
            coupling: coupling.map(|value| self.scale * value),
        })
    }
}

/// "M5" to 5.
fn level(name: &str) -> Option<u32> {
    name.strip_prefix('M').and_then(|digits| digits.parse().ok())
}

impl Tech {
    pub const SETRC: &'static str = "platforms/asap7/setRC.tcl";
    pub const RULES: &'static str = "platforms/asap7/rcx_patterns.rules";
    pub const LEF: &'static str = "platforms/asap7/lef/asap7_tech_1x_201209.lef";

    /// Reads the platform files of the kit. setRC.tcl is in the units of the platform's Liberty, so
    /// they are read from the tt header, which is listed as a source too.
    pub fn read(kit: &Kit) -> Result<Tech> {
        let header = kit.header(Corner::Tt)?;
        let resistance_unit = header.resistance_unit.si / MICRON;
        let capacitance_unit = header.capacitance_si / MICRON;
        let mut tech = Tech::from_files(&kit.flow_home, resistance_unit, capacitance_unit)?;
        let path = kit.header_file(Corner::Tt)?;
        let name = path.strip_prefix(&kit.flow_home).unwrap_or(&path).display().to_string();
        let (source, _) = Source::read(&kit.flow_home, &name)?;
        tech.sources.push(source);
        Ok(tech)
    }

    /// `resistance_unit` and `capacitance_unit` turn setRC.tcl's numbers into ohm/m and F/m.
    pub fn from_files(flow_home: &Path, resistance_unit: f64, capacitance_unit: f64) -> Result<Tech> {
        let (setrc_source, setrc_text) = Source::read(flow_home, Tech::SETRC)?;
        let (rules_source, rules_text) = Source::read(flow_home, Tech::RULES)?;
        let (lef_source, lef_text) = Source::read(flow_home, Tech::LEF)?;
        let setrc = setrc::SetRc::read(&setrc_text).with_context(|| format!("in {}", setrc_source.path.display()))?;
        let rules = rules::Rules::read(&rules_text).with_context(|| format!("in {}", rules_source.path.display()))?;
        let lef = lef::routing_layers(&lef_text).with_context(|| format!("in {}", lef_source.path.display()))?;
        let units =
            f64::from(lef::database_units(&lef_text).with_context(|| format!("in {}", lef_source.path.display()))?)
                / MICRON;

        let mut layers = BTreeMap::new();
        let mut refused = BTreeMap::new();
        for (name, routing) in &lef {
            // a layer that setRC.tcl leaves out is refused for that, whatever its LEF says
            let built = if setrc.layers.contains_key(name) {
                routing.as_ref().map_err(|error| anyhow!("{error:#}")).and_then(|routing| {
                    Tech::layer_from(name, routing, &setrc, &rules, (resistance_unit, capacitance_unit), units)
                })
            } else {
                Err(anyhow!("{name} is not set in setRC.tcl"))
            };
            match built {
                Ok(layer) => {
                    layers.insert(name.clone(), layer);
                }
                Err(error) => {
                    refused.insert(name.clone(), format!("{error:#}"));
                }
            }
        }
        Ok(Tech { layers, refused, sources: vec![setrc_source, rules_source, lef_source] })
    }

    fn layer_from(
        name: &str,
        routing: &lef::RoutingLayer,
        setrc: &setrc::SetRc,
        rules: &rules::Rules,
        (resistance_unit, capacitance_unit): (f64, f64),
        units: f64,
    ) -> Result<Layer> {
        let values = setrc.layers.get(name).ok_or_else(|| anyhow!("{name} is not set in setRC.tcl"))?;
        let capacitance = values.capacitance * capacitance_unit;
        if capacitance < PLACEHOLDER_CAPACITANCE {
            bail!(
                "{name}: setRC.tcl line {} gives capacitance {:e}, a placeholder, so the layer has no usable C",
                values.line,
                values.capacitance
            );
        }
        let k = level(name).ok_or_else(|| anyhow!("{name} is not a metal layer name"))?;
        let context = format!("OVER {} UNDER {}", k - 1, k + 1);
        let table = rules.table(k, &context, routing.width)?;
        let context = format!("Metal {k} {context}");

        // rows up to the first without coupling; the table's last row is the isolated wire
        let mut rows = Vec::new();
        for row in &table.rows {
            if row.coupling <= 0.0 {
                break;
            }
            rows.push(Rule {
                spacing: row.spacing * MICRON,
                coupling: row.coupling * RULE_FARADS_PER_METRE,
                ground: row.fringe * RULE_FARADS_PER_METRE,
            });
        }
        let last = table.rows.last().ok_or_else(|| anyhow!("'{context}' has no rows"))?;
        if rows.is_empty() || last.coupling != 0.0 {
            bail!("'{context}' (rules line {}) needs rows with coupling and a last row without", table.line);
        }
        if rows.windows(2).any(|pair| pair[1].spacing <= pair[0].spacing) {
            bail!("'{context}' (rules line {}): spacings do not rise", table.line);
        }
        let mut layer = Layer {
            name: name.to_string(),
            width: routing.width * MICRON,
            min_spacing: routing.min_spacing * MICRON,
            pitch: routing.pitch * MICRON,
            resistance: values.resistance * resistance_unit,
            capacitance,
            rows,
            isolated_ground: last.fringe * RULE_FARADS_PER_METRE,
            table: table
                .rows
                .iter()
                .map(|row| Rule {
                    spacing: row.spacing * MICRON,
                    coupling: row.coupling * RULE_FARADS_PER_METRE,
                    ground: row.fringe * RULE_FARADS_PER_METRE,
                })
                .collect(),
            units,
            scale: 1.0,
            context,
        };
        let minimum = layer.rule(layer.min_spacing)?;
        layer.scale = capacitance / (2.0 * (minimum.ground + minimum.coupling));
        Ok(layer)
    }

    pub fn layer(&self, name: &str) -> Result<&Layer> {
        if let Some(layer) = self.layers.get(name) {
            return Ok(layer);
        }
        match self.refused.get(name) {
            Some(reason) => bail!("layer {name} is refused: {reason}"),
            None => {
                let known: Vec<&str> = self.layers.keys().map(String::as_str).collect();
                bail!("unknown layer '{name}' (layers with RC: {})", known.join(", "))
            }
        }
    }
}

/// F/m in fF/um.
pub fn femto_per_um(farads_per_metre: f64) -> f64 {
    farads_per_metre / (1e-15 / MICRON)
}

impl Tech {
    /// The per-layer table of doc/results, at spacings of 1.0 and 1.5 times the minimum.
    pub fn table(&self, command: &str) -> Result<String> {
        let mut text = String::new();
        text.push_str(&format!("<!-- generated by `{command}`; do not edit -->\n"));
        text.push_str("# Wire R and C per layer\n\n");
        text.push_str(&format!(
            "This table was written by `{command}` from the ASAP7 platform files below. R and the total C come from \
             setRC.tcl. The split into ground (Cg) and coupling (Cc) follows the OpenRCX rule table \
             \"Metal k OVER k-1 UNDER k+1\" at the layer's width, scaled by one factor per layer so that Cg + 2 Cc at \
             minimum spacing equals setRC's C. The rule's ground column is a value per side of the wire, as OpenRCX \
             reads it, so Cg here is twice the column for a wire with a neighbour on both sides at the spacing, and \
             Cc is to one of them. The isolated Cg is for a wire with no neighbour at all (twice the table's last \
             row), and a side with no neighbour carries half of it.\n\n"
        ));
        text.push_str("| layer | width (um) | min spacing (um) | R (ohm/um) | setRC C (fF/um) | scale | spacing 1.0x (um) | Cg 1.0x (fF/um) | Cc 1.0x (fF/um) | spacing 1.5x (um) | Cg 1.5x (fF/um) | Cc 1.5x (fF/um) | isolated Cg (fF/um) |\n");
        text.push_str("|---|---|---|---|---|---|---|---|---|---|---|---|---|\n");
        let femto = |value: f64| format!("{:.5}", femto_per_um(value));
        for layer in self.layers.values() {
            let mut cells = vec![
                layer.name.clone(),
                um(layer.width),
                um(layer.min_spacing),
                format!("{:.4}", layer.resistance * MICRON),
                femto(layer.capacitance),
                format!("{:.4}", layer.scale),
            ];
            for multiple in [1.0, 1.5] {
                let spacing = multiple * layer.min_spacing;
                let rule = layer.rule(spacing)?;
                cells.push(um(spacing));
                cells.push(femto(2.0 * layer.scale * rule.ground));
                cells.push(femto(layer.scale * rule.coupling));
            }
            cells.push(femto(2.0 * layer.scale * layer.isolated_ground));
            text.push_str(&format!("| {} |\n", cells.join(" | ")));
        }
        text.push_str("\nLayers of the tech LEF without values:\n\n| layer | reason |\n|---|---|\n");
        for (name, reason) in &self.refused {
            text.push_str(&format!("| {name} | {reason} |\n"));
        }
        text.push_str("\n| platform file (below $FLOW_HOME) | SHA-256 |\n|---|---|\n");
        for source in &self.sources {
            text.push_str(&format!("| {} | {} |\n", source.name, source.sha256));
        }
        Ok(text)
    }
}
