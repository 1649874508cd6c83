// Reader for the platform's setRC.tcl

use anyhow::{Result, anyhow, bail};
use nom::{
    IResult, Parser,
    bytes::complete::{tag, take_while1},
    character::complete::{space0, space1},
    combinator::all_consuming,
    multi::many0,
    number::complete::double,
    sequence::preceded,
};
use std::collections::BTreeMap;

/// Per-unit-length values of one routing layer, in the file's own units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LayerRc {
    pub resistance: f64,
    pub capacitance: f64,
    pub line: usize,
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct SetRc {
    pub layers: BTreeMap<String, LayerRc>,
    pub vias: BTreeMap<String, f64>,
}

fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace()).parse(input)
}

// "-key value" or a bare "-flag"
fn option(input: &str) -> IResult<&str, (&str, &str)> {
    let (input, key) = preceded((space1, tag("-")), name).parse(input)?;
    match preceded(space1::<&str, nom::error::Error<&str>>, name).parse(input) {
        Ok((rest, value)) if !value.starts_with('-') => Ok((rest, (key, value))),
        _ => Ok((input, (key, ""))),
    }
}

fn command(input: &str) -> IResult<&str, (&str, Vec<(&str, &str)>)> {
    all_consuming((preceded(space0, name), many0(option), space0))
        .map(|(word, options, _)| (word, options))
        .parse(input)
}

fn number(text: &str, key: &str, line: usize) -> Result<f64> {
    let parsed: IResult<&str, f64> = all_consuming(double).parse(text);
    match parsed {
        Ok((_, value)) if value.is_finite() => Ok(value),
        _ => bail!("setRC.tcl line {line}: -{key} '{text}' is not a number"),
    }
}

fn lookup<'a>(options: &[(&str, &'a str)], key: &str, line: usize) -> Result<&'a str> {
    let found: Vec<&str> = options.iter().filter(|(name, _)| *name == key).map(|(_, value)| *value).collect();
    match found.as_slice() {
        [value] if !value.is_empty() => Ok(value),
        [] => bail!("setRC.tcl line {line}: -{key} is missing"),
        _ => bail!("setRC.tcl line {line}: -{key} needs exactly one value"),
    }
}

impl SetRc {
    /// Every line must be a comment, blank, set_layer_rc or set_wire_rc; anything else fails by line number.
    pub fn read(text: &str) -> Result<SetRc> {
        let mut setrc = SetRc::default();
        for (index, raw) in text.lines().enumerate() {
            let line = index + 1;
            let trimmed = raw.trim();
            if trimmed.is_empty() || trimmed.starts_with('#') {
                continue;
            }
            let (_, (word, options)) =
                command(trimmed).map_err(|_| anyhow!("setRC.tcl line {line}: cannot read '{trimmed}'"))?;
            let known: &[&str] = match word {
                "set_layer_rc" => &["layer", "via", "resistance", "capacitance"],
                "set_wire_rc" => &["signal", "clock", "resistance", "capacitance"],
                _ => bail!("setRC.tcl line {line}: unknown command '{word}'"),
            };
            if let Some((key, _)) = options.iter().find(|(key, _)| !known.contains(key)) {
                bail!("setRC.tcl line {line}: unknown option -{key} of {word}");
            }
            if word == "set_wire_rc" {
                continue;
            }
            let resistance = number(lookup(&options, "resistance", line)?, "resistance", line)?;
            let layer = options.iter().any(|(key, _)| *key == "layer");
            let via = options.iter().any(|(key, _)| *key == "via");
            match (layer, via) {
                (true, false) => {
                    let layer = lookup(&options, "layer", line)?.to_string();
                    let capacitance = number(lookup(&options, "capacitance", line)?, "capacitance", line)?;
                    if setrc.layers.insert(layer.clone(), LayerRc { resistance, capacitance, line }).is_some() {
                        bail!("setRC.tcl line {line}: layer {layer} is set twice");
                    }
                }
                (false, true) => {
                    let via = lookup(&options, "via", line)?.to_string();
                    if setrc.vias.insert(via.clone(), resistance).is_some() {
                        bail!("setRC.tcl line {line}: via {via} is set twice");
                    }
                }
                _ => bail!("setRC.tcl line {line}: set_layer_rc needs one of -layer and -via"),
            }
        }
        if setrc.layers.is_empty() {
            bail!("setRC.tcl sets no layer");
        }
        Ok(setrc)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "# comment\nset_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01\n\
        set_wire_rc -clock -resistance 5.1E-02 -capacitance 1.4E-01\n\
        set_layer_rc -via V1 -resistance 1.72E-02\n";

    #[test]
    fn layers_and_vias() {
        let setrc = SetRc::read(TEXT).unwrap();
        assert_eq!(setrc.layers["M2"], LayerRc { resistance: 4.62311e-2, capacitance: 1.84542e-1, line: 2 });
        assert_eq!(setrc.vias["V1"], 1.72e-2);
    }

    #[test]
    fn garbled_lines_fail_by_number() {
        for (bad, needle) in [
            ("set_layer_rc -layer M3 -resistance 3.6E-0x2 -capacitance 0.15", "line 6"),
            ("set_layer_rc -layer M3 -capacitance 0.15", "-resistance is missing"),
            ("set_layer_rc -layer M3 -resistance 0.03 -capacitance", "-capacitance"),
            ("set_layer_rc -layer M3 -resistance 0.03 -capacitance 0.1 -width 2", "-width"),
            ("set_layer_rc -layer M2 -resistance 0.03 -capacitance 0.1", "twice"),
            ("puts hello", "cannot read 'puts hello'"),
            ("puts -nonewline hello", "unknown command 'puts'"),
        ] {
            let text = format!("{TEXT}\n{bad}\n");
            let error = SetRc::read(&text).unwrap_err().to_string();
            assert!(error.contains(needle), "{bad}: {error}");
        }
        assert!(SetRc::read("# nothing\n").is_err());
    }
}
