// Routing layers of the technology LEF

use crate::kit::lef::{Token, tokens};
use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

/// A routing layer in micrometres, as the LEF gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct RoutingLayer {
    pub name: String,
    pub horizontal: bool,
    pub width: f64,
    pub min_spacing: f64,
    /// pitch across the preferred direction
    pub pitch: f64,
}

fn number(layer: &str, key: &str, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => bail!("LEF layer {layer}: {key} '{text}' is not a positive number"),
    }
}

// The statements of one LAYER block, split at ';'.
fn layer(name: &str, statements: &[Vec<&str>]) -> Result<Option<RoutingLayer>> {
    let find = |key: &str, length: usize| statements.iter().find(|words| words[0] == key && words.len() == length);
    if find("TYPE", 2).map(|words| words[1]) != Some("ROUTING") {
        return Ok(None);
    }
    let horizontal = match find("DIRECTION", 2).map(|words| words[1]) {
        Some("HORIZONTAL") => true,
        Some("VERTICAL") => false,
        _ => bail!("LEF layer {name}: DIRECTION is missing"),
    };
    let width = find("WIDTH", 2).ok_or_else(|| anyhow!("LEF layer {name}: WIDTH is missing"))?;
    let spacing = find("SPACING", 2).ok_or_else(|| anyhow!("LEF layer {name}: a plain SPACING is missing"))?;
    let pitch = match (find("PITCH", 2), find("PITCH", 3)) {
        (Some(words), _) => number(name, "PITCH", words[1])?,
        (None, Some(words)) => number(name, "PITCH", words[if horizontal { 2 } else { 1 }])?,
        (None, None) => bail!("LEF layer {name}: PITCH is missing"),
    };
    Ok(Some(RoutingLayer {
        name: name.to_string(),
        horizontal,
        width: number(name, "WIDTH", width[1])?,
        min_spacing: number(name, "SPACING", spacing[1])?,
        pitch,
    }))
}

// Index of the END that closes a block opened at `from`, named `name`.
fn block_end(all: &[Token], from: usize, name: &str) -> Result<usize> {
    (from..all.len().saturating_sub(1))
        .find(|&index| all[index] == Token::Word("END") && all[index + 1] == Token::Word(name))
        .ok_or_else(|| anyhow!("LEF: block {name} has no END {name}"))
}

/// Database units per micron, from UNITS ... DATABASE MICRONS N.
pub fn database_units(text: &str) -> Result<u32> {
    let all = tokens(text)?;
    let start = all.iter().position(|token| *token == Token::Word("UNITS")).ok_or_else(|| anyhow!("LEF: no UNITS"))?;
    let end = block_end(&all, start + 1, "UNITS")?;
    let found = all[start..end].windows(3).find(|words| words[0] == Token::Word("DATABASE"));
    match found {
        Some([_, Token::Word("MICRONS"), Token::Word(count)]) => match count.parse::<u32>() {
            Ok(units) if units > 0 => Ok(units),
            _ => bail!("LEF: DATABASE MICRONS '{count}' is not a positive whole number"),
        },
        _ => bail!("LEF: UNITS has no DATABASE MICRONS"),
    }
}

/// Every routing layer of a technology LEF; a layer that can't be read keeps its error.
pub fn routing_layers(text: &str) -> Result<BTreeMap<String, Result<RoutingLayer>>> {
    let all = tokens(text)?;
    let mut layers = BTreeMap::new();
    let mut at = 0;
    while at < all.len() {
        let Token::Word(keyword) = all[at] else { bail!("LEF: a quoted string at the top level") };
        match keyword {
            "UNITS" | "PROPERTYDEFINITIONS" => at = block_end(&all, at + 1, keyword)? + 2,
            "LAYER" | "VIA" | "VIARULE" | "SITE" | "MACRO" | "NONDEFAULTRULE" => {
                let Some(Token::Word(name)) = all.get(at + 1) else { bail!("LEF: {keyword} without a name") };
                let end = block_end(&all, at + 2, name)?;
                if keyword == "LAYER" {
                    let mut statements = Vec::new();
                    let mut words = Vec::new();
                    for token in &all[at + 2..end] {
                        match token {
                            Token::Word(";") => {
                                if !words.is_empty() {
                                    statements.push(std::mem::take(&mut words));
                                }
                            }
                            Token::Word(word) => words.push(*word),
                            Token::Quoted => words.push("\"\""),
                        }
                    }
                    match layer(name, &statements) {
                        Ok(None) => {}
                        Ok(Some(routing)) => {
                            layers.insert(name.to_string(), Ok(routing));
                        }
                        Err(error) => {
                            layers.insert(name.to_string(), Err(error));
                        }
                    }
                }
                at = end + 2;
            }
            "END" => at += 2,
            _ => {
                let semicolon = (at..all.len())
                    .find(|&index| all[index] == Token::Word(";"))
                    .ok_or_else(|| anyhow!("LEF: statement {keyword} has no ';'"))?;
                at = semicolon + 1;
            }
        }
    }
    Ok(layers)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "VERSION 5.8 ;\nPROPERTYDEFINITIONS\n LAYER LEF58_TYPE STRING ;\nEND PROPERTYDEFINITIONS\nLAYER V1\n TYPE CUT ;\nEND V1\nLAYER M2\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n \
        WIDTH 0.018 ; # Min Width\n SPACING 0.018 ; # Min Spacing\n PITCH 0.045 0.036 ;\n \
        PROPERTY LEF58_SPACING \"\n SPACING 0.5 ; \" ;\n SPACING 0.018 RANGE 0.036 1.0 ;\nEND M2\n\
        LAYER M3\n TYPE ROUTING ;\n DIRECTION VERTICAL ;\n PITCH 0.036 ;\n WIDTH 0.018 ;\n SPACING 0.02 ;\nEND M3\nVIA V12 DEFAULT\n LAYER M2 ;\n RECT 0 0 1 1 ;\nEND V12\nEND LIBRARY\n";

    #[test]
    fn routing_layers_only() {
        let layers = routing_layers(LEF).unwrap();
        assert_eq!(layers.len(), 2);
        let m2 = layers["M2"].as_ref().unwrap();
        assert_eq!((m2.width, m2.min_spacing, m2.pitch, m2.horizontal), (0.018, 0.018, 0.036, true));
        let m3 = layers["M3"].as_ref().unwrap();
        assert_eq!((m3.min_spacing, m3.pitch), (0.02, 0.036));
    }

    #[test]
    fn database_units_and_their_faults() {
        let units = "VERSION 5.8 ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n";
        assert_eq!(database_units(units).unwrap(), 1000);
        for (from, to, needle) in [
            ("1000", "1000.5", "whole number"),
            ("1000", "0", "whole number"),
            ("DATABASE MICRONS 1000 ;", "", "no DATABASE"),
            ("END UNITS", "END", "no END UNITS"),
            ("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n", "", "no UNITS"),
        ] {
            let error = database_units(&units.replacen(from, to, 1)).unwrap_err().to_string();
            assert!(error.contains(needle), "{to}: {error}");
        }
    }

    #[test]
    fn garbled_layers_fail() {
        for (from, to, needle) in [
            (" WIDTH 0.018 ; # Min", " WIDTH x18 ; # Min", "WIDTH 'x18'"),
            (" SPACING 0.02 ;\n", "", "SPACING is missing"),
            ("END M3", "END", "no END M3"),
            ("END V12\n", "", "no END V12"),
            ("\" ;\n SPACING 0.018 RANGE", " ;\n SPACING 0.018 RANGE", "unclosed quote"),
        ] {
            let error = match routing_layers(&LEF.replacen(from, to, 1)) {
                Err(error) => error.to_string(),
                Ok(layers) => {
                    layers.values().filter_map(|layer| layer.as_ref().err()).map(|error| error.to_string()).collect()
                }
            };
            assert!(error.contains(needle), "{to}: {error}");
        }
    }
}
