// OpenRCX extraction of three parallel wires, against our reading of the rule file

use super::{Layer, MICRON, Tech, femto_per_um, um};
use crate::spice::{render, template};
use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Duration;

/// Agreement asked of OpenRCX and our reading of the rule file.
pub const BOUND: f64 = 0.02;

// Long against the pitch, so that the wire ends hardly count.
const LENGTH_UM: i64 = 50;

// A run takes well under a second. The wait is a count of polls, not a clock reading.
pub const POLLS: u32 = 400;
const POLL: Duration = Duration::from_millis(50);

const KEYS: [&str; 5] = ["a.ground", "v.ground", "b.ground", "v.coupling.a", "v.coupling.b"];

/// What OpenRCX extracts per metre for a victim v between wires a and b at one spacing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Extraction {
    pub spacing: f64,
    pub coupling: [f64; 2],
    pub victim_ground: f64,
    pub outer_ground: [f64; 2],
}

/// One value set against OpenRCX.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub what: String,
    pub extracted: f64,
    pub ours: f64,
}

impl Comparison {
    pub fn relative(&self) -> f64 {
        (self.ours - self.extracted) / self.extracted
    }

    pub fn within(&self, bound: f64) -> bool {
        within(self.ours, self.extracted, bound)
    }

    pub fn line(&self) -> String {
        format!(
            "{}: OpenRCX {:.6} fF/um, ours {:.6} fF/um, {:+.2}%",
            self.what,
            femto_per_um(self.extracted),
            femto_per_um(self.ours),
            100.0 * self.relative()
        )
    }
}

/// `measured` within `bound` of a nonzero `expected`; a NaN never is.
pub fn within(measured: f64, expected: f64, bound: f64) -> bool {
    measured.is_finite() && expected.is_finite() && expected != 0.0 && ((measured - expected) / expected).abs() <= bound
}

/// The `rcx NAME = VALUE` lines of an openroad log, which must give each of `keys` exactly once.
/// Any other line than an INFO message fails, warnings included.
pub fn read_values(log: &str, keys: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut values = BTreeMap::new();
    for (index, line) in log.lines().enumerate() {
        let number = index + 1;
        let line = line.trim_end();
        if line.is_empty() || line.starts_with("[INFO ") {
            continue;
        }
        let Some(rest) = line.strip_prefix("rcx ") else {
            bail!("openroad log line {number} is neither ours nor an INFO message: '{line}'");
        };
        let fields: Vec<&str> = rest.split_whitespace().collect();
        let &[name, "=", text] = fields.as_slice() else {
            bail!("openroad log line {number} is not 'rcx NAME = VALUE': '{line}'");
        };
        let value = text
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .with_context(|| format!("openroad log line {number}: '{text}' is not a number"))?;
        ensure!(keys.contains(&name), "openroad log line {number}: unexpected value '{name}'");
        ensure!(values.insert(name.to_string(), value).is_none(), "openroad log line {number}: '{name}' given twice");
    }
    let missing: Vec<&str> = keys.iter().copied().filter(|key| !values.contains_key(*key)).collect();
    ensure!(missing.is_empty(), "openroad printed no {}", missing.join(", "));
    Ok(values)
}

/// Victim v between a and b on metal `level`, all of one width at one pitch, between planes on
/// the layers below and above, in database units.
pub fn wires_def(level: u32, width: i64, pitch: i64, units: i64) -> String {
    let length = LENGTH_UM * units;
    let margin = 5 * units;
    let (die_x, die_y) = (2 * margin, length + 2 * margin);
    let (start, end) = (margin, margin + length);
    let left = -(width / 2);
    let right = width + left;
    let wires = [("a", margin - pitch), ("v", margin), ("b", margin + pitch)];

    let mut pins = String::new();
    let mut nets = String::new();
    for (name, x) in wires {
        pins.push_str(&format!(
            "- {name}_in + NET {name} + DIRECTION INPUT + USE SIGNAL\n  + LAYER M{level} ( {left} 0 ) ( {right} {width} ) + FIXED ( {x} {start} ) N ;\n\
             - {name}_out + NET {name} + DIRECTION OUTPUT + USE SIGNAL\n  + LAYER M{level} ( {left} -{width} ) ( {right} 0 ) + FIXED ( {x} {end} ) N ;\n"
        ));
        // zero extension at both ends, so the wire is exactly LENGTH_UM long
        nets.push_str(&format!(
            "- {name} ( PIN {name}_in ) ( PIN {name}_out ) + USE SIGNAL\n  + ROUTED M{level} ( {x} {start} 0 ) ( * {end} 0 ) ;\n"
        ));
    }
    let (below, above) = (level - 1, level + 1);
    format!(
        "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN wires ;\nUNITS DISTANCE MICRONS {units} ;\n\
         DIEAREA ( 0 0 ) ( {die_x} {die_y} ) ;\n\
         PINS 6 ;\n{pins}END PINS\n\
         SPECIALNETS 1 ;\n- VSS + USE GROUND\n  + RECT M{below} ( 0 0 ) ( {die_x} {die_y} )\n  + RECT M{above} ( 0 0 ) ( {die_x} {die_y} ) ;\nEND SPECIALNETS\n\
         NETS 3 ;\n{nets}END NETS\nEND DESIGN\n"
    )
}

/// Runs `program` on a Tcl script in `folder` and returns its log, failing on a missing program, a
/// non-zero exit, anything on stderr or more than `polls` polls.
pub fn run(program: &str, folder: &Path, script: &Path, polls: u32) -> Result<String> {
    let log_path = folder.join("openroad.log");
    let errors_path = folder.join("openroad.err");
    let mut child = crate::spice::start_tracked(folder, false, || {
        Command::new(program)
            .args(["-exit", "-no_init", "-no_splash", "-threads", "1"])
            .arg(script)
            .current_dir(folder)
            .stdin(Stdio::null())
            .stdout(File::create(&log_path)?)
            .stderr(File::create(&errors_path)?)
            .spawn()
            .with_context(|| format!("cannot start {program}; OpenROAD must be on PATH"))
    })?;
    let result = wait(&mut child, program, folder, polls);
    crate::spice::untrack(child.id())?;
    result
}

fn wait(child: &mut std::process::Child, program: &str, folder: &Path, polls: u32) -> Result<String> {
    let log_path = folder.join("openroad.log");
    let errors_path = folder.join("openroad.err");

    let mut status = None;
    for _ in 0..polls {
        status = child.try_wait()?;
        if status.is_some() {
            break;
        }
        std::thread::sleep(POLL);
    }
    let Some(status) = status else {
        child.kill()?;
        child.wait()?;
        bail!("{program} did not finish within {polls} polls of {POLL:?}; log in {}", log_path.display());
    };

    let log = std::fs::read_to_string(&log_path)?;
    let errors = std::fs::read_to_string(&errors_path)?;
    ensure!(status.success(), "{program} failed ({status}):\n{log}{errors}");
    ensure!(errors.trim().is_empty(), "{program} wrote to stderr:\n{errors}");
    Ok(log)
}

fn whole_units(layer: &Layer, metres: f64) -> Result<i64> {
    let units = metres * layer.units;
    ensure!(
        units > 0.0 && (units - units.round()).abs() < 1e-6,
        "{} um is no whole number of database units",
        um(metres)
    );
    Ok(units.round() as i64)
}

/// OpenRCX on three wires of `layer` at `spacing` (m), in a scratch folder under `work`.
pub fn extract(flow_home: &Path, tech: &Tech, layer: &str, spacing: f64, work: &Path) -> Result<Extraction> {
    let wire = tech.layer(layer)?;
    let level: u32 = layer.strip_prefix('M').and_then(|digits| digits.parse().ok()).context("layer name")?;
    let spacing = wire.snap(spacing);
    let units = whole_units(wire, MICRON)?;

    let folder = work.join(format!("{layer}-{}", um(spacing)));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let folder = std::fs::canonicalize(&folder)?;
    let def = folder.join("wires.def");
    let script = folder.join("openrcx_wires.tcl");
    std::fs::write(
        &def,
        wires_def(level, whole_units(wire, wire.width)?, whole_units(wire, wire.width + spacing)?, units),
    )?;
    let paths: [(&str, PathBuf); 4] = [
        ("tech_lef", flow_home.join(Tech::LEF)),
        ("rules", flow_home.join(Tech::RULES)),
        ("def", def),
        ("spef", folder.join("wires.spef")),
    ];
    let mut fields = Vec::new();
    for (key, path) in paths {
        let text = path.display().to_string();
        ensure!(!text.contains(|c: char| c.is_whitespace() || "{}[]$\"".contains(c)), "path {text} needs Tcl quoting");
        fields.push((key, text));
    }
    std::fs::write(&script, render(&template("openrcx_wires.tcl")?, "openrcx_wires.tcl", &fields)?)?;

    let log = run("openroad", &folder, &script, POLLS)
        .with_context(|| format!("OpenRCX on {layer} at {} um", um(spacing)))?;
    let values = read_values(&log, &KEYS).with_context(|| format!("OpenRCX on {layer} at {} um", um(spacing)))?;

    // fF over the whole wire to F/m
    let per_metre = |key: &str| values[key] * 1e-15 / (LENGTH_UM as f64 * MICRON);
    Ok(Extraction {
        spacing,
        coupling: [per_metre("v.coupling.a"), per_metre("v.coupling.b")],
        victim_ground: per_metre("v.ground"),
        outer_ground: [per_metre("a.ground"), per_metre("b.ground")],
    })
}

impl Extraction {
    /// The extracted values against unscaled rule values at the spacing: coupling to one
    /// neighbour and ground of one side.
    pub fn against(&self, layer: &Layer, coupling: f64, ground: f64) -> Vec<Comparison> {
        let name = |what: &str| format!("{} at {} um, {what}", layer.name, um(self.spacing));
        vec![
            Comparison { what: name("coupling to a"), extracted: self.coupling[0], ours: coupling },
            Comparison { what: name("coupling to b"), extracted: self.coupling[1], ours: coupling },
            Comparison { what: name("ground"), extracted: self.victim_ground, ours: 2.0 * ground },
            Comparison {
                what: name("ground of a"),
                extracted: self.outer_ground[0],
                ours: ground + layer.isolated_ground,
            },
            Comparison {
                what: name("ground of b"),
                extracted: self.outer_ground[1],
                ours: ground + layer.isolated_ground,
            },
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bound_holds_just_inside_and_fails_just_outside() {
        let expected = 9.53253e-11;
        assert!(within(expected * 1.0199, expected, BOUND));
        assert!(within(expected * 0.9801, expected, BOUND));
        assert!(!within(expected * 1.0201, expected, BOUND));
        assert!(!within(expected * 0.9799, expected, BOUND));
        assert!(!within(2.0 * expected, expected, BOUND));
        assert!(!within(f64::NAN, expected, BOUND));
        assert!(!within(expected, 0.0, BOUND));
    }

    #[test]
    fn garbled_or_incomplete_output_is_refused() {
        let good = "[INFO RCX-0443] 3 nets finished\nrcx a.ground = 5.6\nrcx v.ground = 3.6\nrcx b.ground = 5.6\n\
                    rcx v.coupling.a = 4.77\nrcx v.coupling.b = 4.77\n";
        assert_eq!(read_values(good, &KEYS).unwrap()["v.ground"], 3.6);

        let victim = "rcx v.ground = 3.6";
        let info = "[INFO RCX-0443] 3 nets finished";
        let changes = [
            (victim, "rcx v.ground = 3.6O"),
            (victim, "rcx v.ground = nan"),
            (victim, "rcx v.ground = "),
            (victim, "rcx v.ground 3.6"),
            (victim, "rcx v.ground = 3.6 fF"),
            (victim, ""),
            (victim, "rcx v.ground = 3.6\nrcx v.ground = 3.6"),
            (victim, "rcx v.ground = 3.6\nrcx v.coupling.VSS = 0.2"),
            (info, "[WARNING RCX-0114] Net 3 v does not start from an iterm or a bterm."),
            (info, "Error: openrcx_m5.tcl, 12 invalid command name \"findNet\""),
        ];
        for (line, replacement) in changes {
            let text = good.replacen(line, replacement, 1);
            assert!(read_values(&text, &KEYS).is_err(), "accepted:\n{text}");
        }
    }
}
