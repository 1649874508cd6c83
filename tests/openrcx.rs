// OpenRCX on three parallel wires against our reading of rcx_patterns.rules

use anyhow::{Context, Result, bail, ensure};
use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Duration;
use varcx::kit::Kit;
use varcx::spice::render;
use varcx::tech::Tech;

/// Agreement asked of OpenRCX and the unscaled rule values.
const BOUND: f64 = 0.02;

// Long against the 0.048 um pitch, so that the wire ends hardly count.
const LENGTH_UM: i64 = 50;
// DEF units per micron, as in the tech LEF
const DBU_PER_UM: i64 = 1000;

// A run takes well under a second. The wait is a count of polls, not a clock reading.
const POLLS: u32 = 400;
const POLL: Duration = Duration::from_millis(50);

// fF/um to F/m
const FARADS_PER_METRE: f64 = 1e-15 / 1e-6;

const KEYS: [&str; 5] = ["a.ground", "v.ground", "b.ground", "v.coupling.a", "v.coupling.b"];

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn case(name: &str) -> String {
    std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
}

fn within(measured: f64, expected: f64, bound: f64) -> bool {
    measured.is_finite() && expected.is_finite() && expected != 0.0 && ((measured - expected) / expected).abs() <= bound
}

/// The `rcx NAME = VALUE` lines of an openroad log, which must give each of `keys` exactly once.
/// Any other line than an INFO message fails, warnings included.
fn read_values(log: &str, keys: &[&str]) -> Result<BTreeMap<String, f64>> {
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

fn dbu(metres: f64) -> Result<i64> {
    let units = metres / 1e-6 * DBU_PER_UM as f64;
    ensure!(units > 0.0 && (units - units.round()).abs() < 1e-6, "{metres:e} m is no whole number of DEF units");
    Ok(units.round() as i64)
}

/// Victim v between a and b on metal `level`, all of one width at one pitch, between planes on
/// the layers below and above.
fn wires_def(level: u32, width: i64, pitch: i64) -> String {
    let length = LENGTH_UM * DBU_PER_UM;
    let margin = 5 * DBU_PER_UM;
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
        "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN wires ;\nUNITS DISTANCE MICRONS {DBU_PER_UM} ;\n\
         DIEAREA ( 0 0 ) ( {die_x} {die_y} ) ;\n\
         PINS 6 ;\n{pins}END PINS\n\
         SPECIALNETS 1 ;\n- VSS + USE GROUND\n  + RECT M{below} ( 0 0 ) ( {die_x} {die_y} )\n  + RECT M{above} ( 0 0 ) ( {die_x} {die_y} ) ;\nEND SPECIALNETS\n\
         NETS 3 ;\n{nets}END NETS\nEND DESIGN\n"
    )
}

/// Runs `program` on a Tcl script in `folder` and returns its log, failing on a missing program, a
/// non-zero exit, anything on stderr or more than `polls` polls.
fn run(program: &str, folder: &Path, script: &Path, polls: u32) -> Result<String> {
    let log_path = folder.join("openroad.log");
    let errors_path = folder.join("openroad.err");
    let mut child = Command::new(program)
        .args(["-exit", "-no_init", "-no_splash", "-threads", "1"])
        .arg(script)
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(File::create(&log_path)?)
        .stderr(File::create(&errors_path)?)
        .spawn()
        .with_context(|| format!("cannot start {program}; OpenROAD must be on PATH for this test"))?;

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

/// OpenRCX on three wires of `layer` at `multiple` times its minimum spacing; one line per value
/// compared, and the lines outside the bound.
fn extract(kit: &Kit, tech: &Tech, layer: &str, multiple: f64) -> Result<(Vec<String>, Vec<String>)> {
    let wire = tech.layer(layer)?;
    let level: u32 = layer.strip_prefix('M').and_then(|digits| digits.parse().ok()).context("layer name")?;
    let spacing = multiple * wire.min_spacing;
    let rule = wire.rule(spacing)?;

    let folder = scratch(&format!("openrcx-{layer}-{multiple}"));
    let def = folder.join("wires.def");
    let script = folder.join("openrcx_wires.tcl");
    std::fs::write(&def, wires_def(level, dbu(wire.width)?, dbu(wire.width + spacing)?))?;
    let paths = [
        ("tech_lef", kit.flow_home.join(Tech::LEF)),
        ("rules", kit.flow_home.join(Tech::RULES)),
        ("def", def),
        ("spef", folder.join("wires.spef")),
    ];
    let mut fields = Vec::new();
    for (key, path) in paths {
        let text = path.display().to_string();
        ensure!(!text.contains(|c: char| c.is_whitespace() || "{}[]$\"".contains(c)), "path {text} needs Tcl quoting");
        fields.push((key, text));
    }
    std::fs::write(&script, render(&case("openrcx_wires.tcl"), "openrcx_wires.tcl", &fields)?)?;

    let log = run("openroad", &folder, &script, POLLS)?;
    let values = read_values(&log, &KEYS)?;

    // fF over the whole wire to F/m
    let per_metre = |key: &str| values[key] / LENGTH_UM as f64 * FARADS_PER_METRE;
    let checks = [
        ("coupling to a", per_metre("v.coupling.a"), rule.coupling),
        ("coupling to b", per_metre("v.coupling.b"), rule.coupling),
        ("ground", per_metre("v.ground"), 2.0 * rule.ground),
        ("ground of a", per_metre("a.ground"), rule.ground + wire.isolated_ground),
        ("ground of b", per_metre("b.ground"), rule.ground + wire.isolated_ground),
    ];
    let mut lines = Vec::new();
    let mut outside = Vec::new();
    for (what, measured, expected) in checks {
        let line = format!(
            "{layer} at {} um ('{}'), {what}: OpenRCX {:.6} fF/um, rule {:.6} fF/um, {:+.2}%",
            spacing / 1e-6,
            wire.context,
            measured / FARADS_PER_METRE,
            expected / FARADS_PER_METRE,
            100.0 * (measured - expected) / expected
        );
        if !within(measured, expected, BOUND) {
            outside.push(line.clone());
        }
        lines.push(line);
    }
    Ok((lines, outside))
}

// Cases that miss the bound and stand in signoff/pending under this key, with the reason there.
const LISTED_MISSES: [(&str, f64, &str); 1] = [("M3", 1.5, "brief:netgen/openrcx-M3-1p5")];

fn pending_has(key: &str) -> Result<bool> {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("signoff/pending");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    Ok(text.lines().any(|line| line.split_whitespace().next() == Some(key)))
}

// M5 on a row and between rows, M7 whose minimum spacing lies between rows, and M3 at 1.5x,
// whose 0.027 um is off OpenRCX's 4 nm lookup grid
#[test]
fn wires_match_the_rule_on_and_between_rows() -> Result<()> {
    let kit = Kit::locate("asap7")?;
    let tech = Tech::read(&kit)?;
    let mut failures = Vec::new();
    for (layer, multiple) in [("M5", 1.0), ("M5", 1.5), ("M7", 1.0), ("M3", 1.0), ("M3", 1.5)] {
        let (lines, missed) = extract(&kit, &tech, layer, multiple)?;
        for line in lines {
            eprintln!("{line}");
        }
        let listed = LISTED_MISSES.iter().find(|(name, factor, _)| *name == layer && *factor == multiple);
        match (listed, missed.is_empty()) {
            (None, true) => {}
            (None, false) => failures.extend(missed),
            (Some((_, _, key)), false) => {
                ensure!(pending_has(key)?, "{layer} at {multiple}x misses, and signoff/pending has no row {key}");
                eprintln!("listed miss {key}:\n{}", missed.join("\n"));
            }
            (Some((_, _, key)), true) => failures.push(format!("{layer} at {multiple}x passes now; remove {key}")),
        }
    }
    ensure!(failures.is_empty(), "beyond {}%:\n{}", 100.0 * BOUND, failures.join("\n"));
    Ok(())
}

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

#[test]
fn missing_program_failed_script_and_hang_all_fail() {
    let folder = scratch("openrcx-runs");
    let script = folder.join("stop.tcl");

    std::fs::write(&script, "puts \"rcx v.ground = 1.0\"\n").unwrap();
    assert!(run("openroad-not-installed", &folder, &script, POLLS).is_err());

    std::fs::write(&script, "puts \"rcx v.ground = 1.0\"\nerror \"stopped\"\n").unwrap();
    let error = run("openroad", &folder, &script, POLLS).unwrap_err().to_string();
    assert!(error.contains("stopped"), "{error}");

    std::fs::write(&script, "after 60000\n").unwrap();
    let error = run("openroad", &folder, &script, 4).unwrap_err().to_string();
    assert!(error.contains("did not finish"), "{error}");
}
