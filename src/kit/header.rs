// Thresholds, units and conditions from a shipped Liberty header

use crate::liberty::{Group, number_list, read_header, read_library};
use anyhow::{Context, Result, anyhow, bail};
use std::io::Read;
use std::path::Path;

/// Bytes of a Liberty file read at first. The shipped headers end within 8 kB of files of
/// 1.5 MB, and reading a whole file took most of the time of reading its header.
const FIRST_READ: usize = 16 * 1024;

/// A unit as written in Liberty ("1ps") and its value in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub text: String,
    pub si: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library: String,
    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub resistance_unit: Unit,
    pub leakage_power_unit: Unit,
    /// capacitive_load_unit (1,ff), kept as its two arguments
    pub capacitance_unit: (String, String),
    pub capacitance_si: f64,
    pub input_threshold_rise: f64,
    pub input_threshold_fall: f64,
    pub output_threshold_rise: f64,
    pub output_threshold_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    /// axes of the delay template, in the header's units
    pub slew_axis: Vec<f64>,
    pub load_axis: Vec<f64>,
}

fn attribute<'a>(library: &'a Group, name: &str) -> Result<&'a str> {
    library.simple(name).ok_or_else(|| anyhow!("attribute {name} is missing from the header"))
}

fn number(library: &Group, name: &str) -> Result<f64> {
    let text = attribute(library, name)?;
    text.parse::<f64>().map_err(|_| anyhow!("attribute {name}: '{text}' is not a number"))
}

fn percent(library: &Group, name: &str) -> Result<f64> {
    let value = number(library, name)?;
    if !(0.0..=100.0).contains(&value) {
        bail!("attribute {name}: {value} is not a percentage");
    }
    Ok(value / 100.0)
}

fn scale(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    })
}

// "1ps", "1kohm", "1mA" and the like, against the base unit expected
fn unit(library: &Group, name: &str, base: &str) -> Result<Unit> {
    let text = attribute(library, name)?;
    let bad = || anyhow!("attribute {name}: '{text}' is not a unit of {base}");
    let digits = text.find(|c: char| !(c.is_ascii_digit() || c == '.')).ok_or_else(bad)?;
    let multiplier: f64 = text[..digits].parse().map_err(|_| bad())?;
    let prefix = text[digits..].strip_suffix(base).ok_or_else(bad)?;
    let si = multiplier * scale(prefix).ok_or_else(bad)?;
    Ok(Unit { text: text.to_string(), si })
}

impl Header {
    pub fn read(text: &str) -> Result<Header> {
        Header::of(read_library(text, true)?)
    }

    /// The header of a Liberty file, read only as far as its first cell group.
    pub fn read_file(path: &Path) -> Result<Header> {
        let file = std::fs::File::open(path).with_context(|| format!("reading {}", path.display()))?;
        Header::read_leading(file, FIRST_READ).with_context(|| format!("in {}", path.display()))
    }

    /// Reads `first` bytes, then twice as many each time, until the text holds the first cell
    /// group. A file that ends before one is read whole, as `read` would read it.
    fn read_leading(mut reader: impl Read, first: usize) -> Result<Header> {
        let mut bytes = Vec::new();
        let mut wanted = first.max(1);
        loop {
            let asked = wanted - bytes.len();
            let got = (&mut reader).take(asked as u64).read_to_end(&mut bytes)?;
            if got < asked {
                let text = String::from_utf8(bytes).map_err(|_| anyhow!("the file is not UTF-8 text"))?;
                return Header::read(&text);
            }
            // the cut may split a character
            let text = match std::str::from_utf8(&bytes) {
                Ok(text) => text,
                Err(error) => std::str::from_utf8(&bytes[..error.valid_up_to()]).unwrap_or_default(),
            };
            if let Ok((library, true)) = read_header(text) {
                return Header::of(library);
            }
            wanted *= 2;
        }
    }

    fn of(library: Group) -> Result<Header> {
        let capacitance = library
            .complex("capacitive_load_unit")
            .ok_or_else(|| anyhow!("attribute capacitive_load_unit is missing from the header"))?;
        let (cap_value, cap_name) = match capacitance {
            [value, name] => (value.clone(), name.clone()),
            _ => bail!("attribute capacitive_load_unit: expected (value, unit)"),
        };
        let cap_multiplier: f64 =
            cap_value.parse().map_err(|_| anyhow!("attribute capacitive_load_unit: '{cap_value}' is not a number"))?;
        let cap_scale = cap_name
            .to_ascii_lowercase()
            .strip_suffix('f')
            .and_then(scale)
            .ok_or_else(|| anyhow!("attribute capacitive_load_unit: '{cap_name}' is not a unit of F"))?;

        let template = library
            .groups("lu_table_template")
            .find(|group| {
                group.simple("variable_1") == Some("input_net_transition")
                    && group.simple("variable_2") == Some("total_output_net_capacitance")
            })
            .ok_or_else(|| anyhow!("no delay lu_table_template (input_net_transition by load) in the header"))?;
        let axis = |name: &str| -> Result<Vec<f64>> {
            let args = template.complex(name).ok_or_else(|| anyhow!("delay template has no {name}"))?;
            number_list(args.first().map(String::as_str).unwrap_or(""))
                .with_context(|| format!("delay template {name}"))
        };

        let header = Header {
            library: library.args.first().cloned().unwrap_or_default(),
            time_unit: unit(&library, "time_unit", "s")?,
            voltage_unit: unit(&library, "voltage_unit", "V")?,
            current_unit: unit(&library, "current_unit", "A")?,
            resistance_unit: unit(&library, "pulling_resistance_unit", "ohm")?,
            leakage_power_unit: unit(&library, "leakage_power_unit", "W")?,
            capacitance_unit: (cap_value, cap_name),
            capacitance_si: cap_multiplier * cap_scale,
            input_threshold_rise: percent(&library, "input_threshold_pct_rise")?,
            input_threshold_fall: percent(&library, "input_threshold_pct_fall")?,
            output_threshold_rise: percent(&library, "output_threshold_pct_rise")?,
            output_threshold_fall: percent(&library, "output_threshold_pct_fall")?,
            slew_lower_rise: percent(&library, "slew_lower_threshold_pct_rise")?,
            slew_lower_fall: percent(&library, "slew_lower_threshold_pct_fall")?,
            slew_upper_rise: percent(&library, "slew_upper_threshold_pct_rise")?,
            slew_upper_fall: percent(&library, "slew_upper_threshold_pct_fall")?,
            slew_derate: number(&library, "slew_derate_from_library")?,
            nom_voltage: number(&library, "nom_voltage")?,
            nom_temperature: number(&library, "nom_temperature")?,
            nom_process: number(&library, "nom_process")?,
            slew_axis: axis("index_1")?,
            load_axis: axis("index_2")?,
        };
        if header.slew_lower_rise >= header.slew_upper_rise || header.slew_lower_fall >= header.slew_upper_fall {
            bail!("slew thresholds: the lower threshold is not below the upper one");
        }
        if !(header.slew_derate > 0.0 && header.slew_derate <= 1.0) {
            bail!("attribute slew_derate_from_library: {} is outside (0, 1]", header.slew_derate);
        }
        Ok(header)
    }

    /// Full-swing time of a straight ramp whose table slew is `slew` (rising edge). The table
    /// slew times slew_derate_from_library is the time between the slew thresholds.
    pub fn ramp_rise(&self, slew: f64) -> f64 {
        slew * self.slew_derate / (self.slew_upper_rise - self.slew_lower_rise)
    }

    pub fn ramp_fall(&self, slew: f64) -> f64 {
        slew * self.slew_derate / (self.slew_upper_fall - self.slew_lower_fall)
    }

    pub fn time_si(&self, value: f64) -> f64 {
        value * self.time_unit.si
    }

    pub fn capacitance_in_units(&self, farads: f64) -> f64 {
        farads / self.capacitance_si
    }

    pub fn time_in_units(&self, seconds: f64) -> f64 {
        seconds / self.time_unit.si
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/seq_rvt_tt_header.lib")).unwrap()
    }

    #[test]
    fn real_tt_header() {
        let header = Header::read(&sample()).unwrap();
        assert_eq!(header.input_threshold_rise, 0.5);
        assert_eq!(header.output_threshold_fall, 0.5);
        assert_eq!(header.slew_lower_rise, 0.1);
        assert_eq!(header.slew_upper_fall, 0.9);
        assert_eq!(header.nom_voltage, 0.7);
        assert_eq!(header.nom_temperature, 25.0);
        assert_eq!(header.time_unit.si, 1e-12);
        assert_eq!(header.capacitance_si, 1e-15);
        assert_eq!(header.resistance_unit.si, 1e3);
        assert_eq!(header.slew_axis.first(), Some(&5.0));
        assert_eq!(header.slew_axis.last(), Some(&320.0));
        // a 10-90 slew of 80 ps is a 100 ps full ramp
        assert!((header.ramp_rise(80e-12) - 100e-12).abs() < 1e-18);
    }

    #[test]
    fn limits_of_percentages_and_derate() {
        let text = sample();
        let with = |from: &str, to: &str| Header::read(&text.replace(from, to));
        assert!(with("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 100;").is_ok());
        assert!(with("slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 100.1;").is_err());
        assert!(with("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 90;").is_err());
        let derated = with("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;").unwrap();
        // a table slew of 80 ps with derate 0.5 is 40 ps from 10% to 90%, so a 50 ps full ramp
        assert!((derated.ramp_rise(80e-12) - 50e-12).abs() < 1e-18);
        assert!((derated.ramp_fall(80e-12) - 50e-12).abs() < 1e-18);
        assert!(with("slew_derate_from_library : 1;", "slew_derate_from_library : 1.01;").is_err());
        assert!(with("slew_derate_from_library : 1;", "slew_derate_from_library : 0;").is_err());
    }

    #[test]
    fn missing_threshold_is_named() {
        let text = sample().replace("slew_upper_threshold_pct_rise : 90;", "");
        let error = format!("{:#}", Header::read(&text).unwrap_err());
        assert!(error.contains("slew_upper_threshold_pct_rise"), "{error}");
    }

    #[test]
    fn garbled_threshold_is_named() {
        let text = sample().replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : fifty;");
        let error = format!("{:#}", Header::read(&text).unwrap_err());
        assert!(error.contains("input_threshold_pct_fall"), "{error}");
        let text = sample().replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall 50;");
        let error = format!("{:#}", Header::read(&text).unwrap_err());
        assert!(error.contains("input_threshold_pct_fall"), "{error}");
        let text = sample().replace("time_unit : \"1ps\";", "time_unit : \"1 parsec\";");
        let error = format!("{:#}", Header::read(&text).unwrap_err());
        assert!(error.contains("time_unit"), "{error}");
    }

    // the sample's library group reopened, with a first cell group that is garbled and never
    // closed, and a character of two bytes that a cut can split
    fn with_cells(header: &str) -> String {
        let open = header.trim_end().strip_suffix('}').unwrap();
        format!("// 1 \u{b5}m\n{open}  cell (DFFHQNx1_ASAP7_75t_R) {{\n    area : ;;; {{\n")
    }

    #[test]
    fn leading_read_stops_at_the_first_cell_group() {
        let whole = Header::read(&sample()).unwrap();
        let text = with_cells(&sample());
        for first in [1, 7, 100, 4096, 1 << 20] {
            let read = Header::read_leading(std::io::Cursor::new(text.as_bytes()), first).unwrap();
            assert_eq!(read, whole, "first read of {first} bytes");
        }
        // a library without cells is read to its end
        let read = Header::read_leading(std::io::Cursor::new(sample().into_bytes()), 100).unwrap();
        assert_eq!(read, whole);
    }

    #[test]
    fn leading_read_of_a_garbled_or_cut_header_fails_by_name() {
        let read = |text: &str| {
            let error = Header::read_leading(std::io::Cursor::new(text.as_bytes()), 64).unwrap_err();
            format!("{error:#}")
        };
        let garbled = with_cells(&sample()).replace("input_threshold_pct_fall : 50;", "input_threshold_pct_fall 50;");
        let error = read(&garbled);
        assert!(error.contains("input_threshold_pct_fall"), "{error}");
        let missing = with_cells(&sample()).replace("slew_upper_threshold_pct_rise : 90;", "");
        let error = read(&missing);
        assert!(error.contains("slew_upper_threshold_pct_rise"), "{error}");
        let text = sample();
        let cut = &text[..text.find("nom_voltage").unwrap() + "nom_volt".len()];
        let error = read(cut);
        assert!(error.contains("nom_volt"), "{error}");
        let cut = &text[..text.find("lu_table_template").unwrap()];
        let error = read(cut);
        assert!(error.contains("not closed"), "{error}");
        let mut bytes = with_cells(&sample()).into_bytes();
        bytes[200] = 0xff;
        let error = format!("{:#}", Header::read_leading(std::io::Cursor::new(bytes), 64).unwrap_err());
        assert!(error.contains("UTF-8"), "{error}");
    }

    #[test]
    fn a_file_cut_short_is_named() {
        let path = std::env::temp_dir().join(format!("varcx-header-{}.lib", std::process::id()));
        let text = sample();
        std::fs::write(&path, &text[..text.find("lu_table_template").unwrap()]).unwrap();
        let error = format!("{:#}", Header::read_file(&path).unwrap_err());
        std::fs::remove_file(&path).unwrap();
        assert!(error.contains(&path.display().to_string()) && error.contains("not closed"), "{error}");
        let error = format!("{:#}", Header::read_file(&path).unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{error}");
    }
}
