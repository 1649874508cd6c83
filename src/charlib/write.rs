// Liberty writer, in the kit header's units and thresholds

use super::{ArcTables, Axes, CellResult};
use crate::kit::{Corner, Header};
use anyhow::{Result, bail};
use std::fmt::Write;

/// Six significant digits, without trailing zeros.
pub fn number(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (5 - magnitude).clamp(0, 12) as usize;
    let text = format!("{value:.decimals$}");
    let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
    if text == "-0" { "0".into() } else { text }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

pub struct Library<'a> {
    pub corner: Corner,
    pub header: &'a Header,
    pub axes: &'a Axes,
    pub command: String,
}

impl Library<'_> {
    fn time(&self, seconds: f64) -> f64 {
        seconds / self.header.time_unit.si
    }

    fn capacitance(&self, farads: f64) -> f64 {
        farads / self.header.capacitance_si
    }

    // internal energy in capacitance unit times voltage unit squared (fJ here)
    fn energy(&self, joules: f64) -> f64 {
        joules / (self.header.capacitance_si * self.header.voltage_unit.si * self.header.voltage_unit.si)
    }

    fn power(&self, watts: f64) -> f64 {
        watts / self.header.leakage_power_unit.si
    }

    fn slews(&self) -> Vec<f64> {
        self.axes.slews.iter().map(|slew| self.time(*slew)).collect()
    }

    fn loads(&self) -> Vec<f64> {
        self.axes.loads.iter().map(|load| self.capacitance(*load)).collect()
    }

    fn table_size(&self) -> String {
        format!("{}x{}", self.axes.slews.len(), self.axes.loads.len())
    }

    // one row is a table over slew alone, several rows are slew by load
    fn table(&self, out: &mut String, kind: &str, template: &str, rows: &[Vec<f64>], scale: impl Fn(f64) -> f64) {
        let _ = writeln!(out, "        {kind} ({template}) {{");
        let _ = writeln!(out, "          index_1 (\"{}\");", list(&self.slews()));
        if rows.len() > 1 {
            let _ = writeln!(out, "          index_2 (\"{}\");", list(&self.loads()));
        }
        let lines: Vec<String> = rows
            .iter()
            .map(|row| format!("            \"{}\"", list(&row.iter().map(|value| scale(*value)).collect::<Vec<_>>())))
            .collect();
        let _ = writeln!(out, "          values ( \\\n{} \\\n          );", lines.join(", \\\n"));
        let _ = writeln!(out, "        }}");
    }

    fn timing(&self, out: &mut String, arc: &ArcTables) {
        let template = format!("delay_{}", self.table_size());
        let _ = writeln!(out, "      timing () {{");
        let _ = writeln!(out, "        related_pin : \"{}\";", arc.related);
        let sense = if arc.positive { "positive_unate" } else { "negative_unate" };
        let _ = writeln!(out, "        timing_sense : {sense};");
        let _ = writeln!(out, "        timing_type : combinational;");
        self.table(out, "cell_rise", &template, &arc.delay_rise, |value| self.time(value));
        self.table(out, "rise_transition", &template, &arc.transition_rise, |value| self.time(value));
        self.table(out, "cell_fall", &template, &arc.delay_fall, |value| self.time(value));
        self.table(out, "fall_transition", &template, &arc.transition_fall, |value| self.time(value));
        let _ = writeln!(out, "      }}");
        let template = format!("energy_{}", self.table_size());
        let _ = writeln!(out, "      internal_power () {{");
        let _ = writeln!(out, "        related_pin : \"{}\";", arc.related);
        let _ = writeln!(out, "        related_pg_pin : VDD;");
        self.table(out, "rise_power", &template, &arc.energy_rise, |value| self.energy(value));
        self.table(out, "fall_power", &template, &arc.energy_fall, |value| self.energy(value));
        let _ = writeln!(out, "      }}");
    }

    fn cell(&self, out: &mut String, cell: &CellResult) -> Result<()> {
        let spec = cell.spec;
        let _ = writeln!(out, "\n  cell ({}) {{", spec.name);
        let _ = writeln!(out, "    area : {};", number(cell.area));
        for attribute in spec.cell_attributes {
            let _ = writeln!(out, "    {attribute};");
        }
        let _ =
            writeln!(out, "    pg_pin (VDD) {{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }}");
        let _ = writeln!(
            out,
            "    pg_pin (VSS) {{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }}"
        );
        if cell.leakage.is_empty() {
            bail!("{}: no leakage state was measured", spec.name);
        }
        let mean = cell.leakage.iter().map(|(_, watts)| watts).sum::<f64>() / cell.leakage.len() as f64;
        let _ = writeln!(out, "    cell_leakage_power : {};", number(self.power(mean)));
        for (when, watts) in &cell.leakage {
            let _ = writeln!(
                out,
                "    leakage_power () {{\n      when : \"{when}\";\n      value : {};\n      related_pg_pin : VDD;\n    }}",
                number(self.power(*watts))
            );
        }
        for line in spec.extra_groups.lines() {
            let _ = writeln!(out, "    {line}");
        }
        let max_slew = self.slews().last().copied().unwrap_or(0.0);
        for pin in &cell.pins {
            let attributes =
                spec.inputs.iter().find(|input| input.name == pin.name).map(|input| input.attributes).unwrap_or(&[]);
            let _ = writeln!(out, "    pin ({}) {{", pin.name);
            let _ = writeln!(out, "      direction : input;");
            for attribute in attributes {
                let _ = writeln!(out, "      {attribute};");
            }
            let _ = writeln!(out, "      related_power_pin : VDD;\n      related_ground_pin : VSS;");
            let rise = self.capacitance(pin.rise_capacitance);
            let fall = self.capacitance(pin.fall_capacitance);
            let _ = writeln!(out, "      capacitance : {};", number(rise.max(fall)));
            let _ = writeln!(out, "      rise_capacitance : {};", number(rise));
            let _ = writeln!(out, "      fall_capacitance : {};", number(fall));
            let _ = writeln!(out, "      max_transition : {};", number(max_slew));
            let template = format!("energy_{}", self.axes.slews.len());
            for energy in &pin.energies {
                let _ = writeln!(out, "      internal_power () {{");
                let _ = writeln!(out, "        when : \"{}\";", energy.when);
                let _ = writeln!(out, "        related_pg_pin : VDD;");
                self.table(out, "rise_power", &template, std::slice::from_ref(&energy.rise), |value| {
                    self.energy(value)
                });
                self.table(out, "fall_power", &template, std::slice::from_ref(&energy.fall), |value| {
                    self.energy(value)
                });
                let _ = writeln!(out, "      }}");
            }
            let _ = writeln!(out, "    }}");
        }
        for output in spec.outputs {
            let _ = writeln!(out, "    pin ({}) {{", output.name);
            let _ = writeln!(out, "      direction : output;");
            for attribute in output.attributes {
                let _ = writeln!(out, "      {attribute};");
            }
            let _ = writeln!(out, "      related_power_pin : VDD;\n      related_ground_pin : VSS;");
            let _ = writeln!(out, "      max_capacitance : {};", number(self.loads().last().copied().unwrap_or(0.0)));
            for arc in cell.arcs.iter().filter(|arc| arc.output == output.name) {
                self.timing(out, arc);
            }
            let _ = writeln!(out, "    }}");
        }
        let _ = writeln!(out, "  }}");
        Ok(())
    }

    /// The whole library. Its conditions come from the corner's header and must match the corner.
    pub fn text(&self, cells: &[CellResult]) -> Result<String> {
        let header = self.header;
        let mut out = String::new();
        let _ =
            writeln!(out, "/* Generated by varcx from its own ngspice runs with '{}'; do not edit. */", self.command);
        let _ = writeln!(out, "library (varcx_asap7_{}) {{", self.corner.name());
        let _ = writeln!(out, "  technology (cmos);\n  delay_model : table_lookup;");
        let _ = writeln!(out, "  time_unit : \"{}\";", header.time_unit.text);
        let _ = writeln!(out, "  voltage_unit : \"{}\";", header.voltage_unit.text);
        let _ = writeln!(out, "  current_unit : \"{}\";", header.current_unit.text);
        let _ = writeln!(out, "  pulling_resistance_unit : \"{}\";", header.resistance_unit.text);
        let _ = writeln!(out, "  leakage_power_unit : \"{}\";", header.leakage_power_unit.text);
        let _ = writeln!(out, "  capacitive_load_unit ({},{});", header.capacitance_unit.0, header.capacitance_unit.1);
        let percent = |share: f64| number(share * 100.0);
        for (name, share) in [
            ("input_threshold_pct_rise", header.input_threshold_rise),
            ("input_threshold_pct_fall", header.input_threshold_fall),
            ("output_threshold_pct_rise", header.output_threshold_rise),
            ("output_threshold_pct_fall", header.output_threshold_fall),
            ("slew_lower_threshold_pct_rise", header.slew_lower_rise),
            ("slew_lower_threshold_pct_fall", header.slew_lower_fall),
            ("slew_upper_threshold_pct_rise", header.slew_upper_rise),
            ("slew_upper_threshold_pct_fall", header.slew_upper_fall),
        ] {
            let _ = writeln!(out, "  {name} : {};", percent(share));
        }
        let _ = writeln!(out, "  slew_derate_from_library : {};", number(header.slew_derate));
        let _ = writeln!(out, "  nom_process : {};", number(header.nom_process));
        let _ = writeln!(out, "  nom_temperature : {};", number(header.nom_temperature));
        let _ = writeln!(out, "  nom_voltage : {};", number(header.nom_voltage));
        let _ = writeln!(out, "  voltage_map (VDD, {});\n  voltage_map (VSS, 0);", number(header.nom_voltage));
        let conditions = format!(
            "PVT_{}V_{}C",
            number(header.nom_voltage).replace('.', "P"),
            number(header.nom_temperature).replace('-', "M")
        );
        let _ = writeln!(
            out,
            "  operating_conditions ({conditions}) {{\n    process : {};\n    temperature : {};\n    voltage : {};\n  }}\n  default_operating_conditions : {conditions};",
            number(header.nom_process),
            number(header.nom_temperature),
            number(header.nom_voltage)
        );
        let size = self.table_size();
        let _ = writeln!(
            out,
            "  lu_table_template (delay_{size}) {{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}",
            list(&self.slews()),
            list(&self.loads())
        );
        let _ = writeln!(
            out,
            "  power_lut_template (energy_{size}) {{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}",
            list(&self.slews()),
            list(&self.loads())
        );
        let _ = writeln!(
            out,
            "  power_lut_template (energy_{}) {{\n    variable_1 : input_transition_time;\n    index_1 (\"{}\");\n  }}",
            self.axes.slews.len(),
            list(&self.slews())
        );
        for cell in cells {
            self.cell(&mut out, cell)?;
        }
        let _ = writeln!(out, "}}");
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(38.23477123), "38.2348");
        assert_eq!(number(0.000123456789), "0.000123457");
        assert_eq!(number(200.0), "200");
        assert_eq!(number(-0.1388), "-0.1388");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(1234567.0), "1234567");
    }
}

#[cfg(test)]
mod units {
    use super::*;
    use crate::charlib::{ArcTables, CellResult, PinResult, cells};
    use crate::liberty::{number_list, read_library};

    #[test]
    fn tables_are_written_in_the_header_units() {
        let text =
            std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/fixtures/seq_rvt_tt_header.lib"))
                .unwrap();
        let header = Header::read(&text).unwrap();
        let axes = Axes::from_header(&header);
        let grid = |value: f64| vec![vec![value; axes.loads.len()]; axes.slews.len()];
        let cell = CellResult {
            spec: &cells::BUFX4,
            area: 0.10206,
            leakage: vec![("!A".into(), 170e-12), ("A".into(), 160e-12)],
            pins: vec![PinResult {
                name: "A".into(),
                rise_capacitance: 0.5e-15,
                fall_capacitance: 0.6e-15,
                energies: vec![],
            }],
            arcs: vec![ArcTables {
                related: "A".into(),
                output: "Y".into(),
                positive: true,
                delay_rise: grid(38.2e-12),
                delay_fall: grid(40.1e-12),
                transition_rise: grid(20e-12),
                transition_fall: grid(18e-12),
                energy_rise: grid(1.5e-15),
                energy_fall: grid(0.25e-15),
            }],
            runs: 0,
            seconds: 0.0,
        };
        let library = Library { corner: Corner::Tt, header: &header, axes: &axes, command: "test".into() };
        let written = library.text(&[cell]).unwrap();
        assert!(written.starts_with("/* Generated by varcx"));

        let parsed = read_library(&written, false).unwrap();
        let cell = parsed.group("cell", "BUFx4_ASAP7_75t_R").unwrap();
        assert_eq!(cell.simple("cell_leakage_power"), Some("165"));
        let pin = cell.group("pin", "A").unwrap();
        assert_eq!(pin.simple("rise_capacitance"), Some("0.5"));
        assert_eq!(pin.simple("capacitance"), Some("0.6"));
        let y = cell.group("pin", "Y").unwrap();
        assert_eq!(y.simple("max_capacitance"), Some("200"));
        let timing = y.groups("timing").next().unwrap();
        let first = |group: &str| {
            let table = timing.groups(group).next().unwrap();
            number_list(&table.complex("values").unwrap()[0]).unwrap()[0]
        };
        assert_eq!(first("cell_rise"), 38.2);
        assert_eq!(first("cell_fall"), 40.1);
        assert_eq!(first("rise_transition"), 20.0);
        let power = y.groups("internal_power").next().unwrap();
        let rise = power.groups("rise_power").next().unwrap();
        assert_eq!(number_list(&rise.complex("values").unwrap()[0]).unwrap()[0], 1.5);
        assert_eq!(parsed.simple("nom_voltage"), Some("0.7"));
        assert_eq!(parsed.simple("slew_upper_threshold_pct_rise"), Some("90"));
    }
}
