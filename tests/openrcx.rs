// OpenRCX on three parallel wires against our reading of rcx_patterns.rules and our model of
// OpenRCX's own lookup

use anyhow::{Result, ensure};
use std::path::{Path, PathBuf};
use varcx::kit::Kit;
use varcx::tech::openrcx::{self, BOUND, Comparison};
use varcx::tech::{Tech, um};

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn nanometres(value: f64) -> f64 {
    value * 1e-9
}

/// The extraction at `spacing` against our straight line between rows and against our model of
/// OpenRCX's lookup.
fn both(kit: &Kit, tech: &Tech, layer: &str, spacing: f64, work: &Path) -> Result<(Vec<Comparison>, Vec<Comparison>)> {
    let wire = tech.layer(layer)?;
    let extraction = openrcx::extract(&kit.flow_home, tech, layer, spacing, work)?;
    let linear = wire.rule(spacing)?;
    let lookup = wire.openrcx_rule(spacing)?;
    Ok((
        extraction.against(wire, linear.coupling, linear.ground),
        extraction.against(wire, lookup.rule.coupling, lookup.rule.ground),
    ))
}

fn outside(comparisons: &[Comparison]) -> Vec<String> {
    comparisons.iter().filter(|comparison| !comparison.within(BOUND)).map(Comparison::line).collect()
}

// Every layer from M2 to M7 at its minimum spacing and at a second spacing on OpenRCX's 4 nm grid:
// a row on M2, M3, M6 and M7, between rows on M4 and M5
#[test]
fn reading_matches_openrcx_on_its_grid_on_every_layer() -> Result<()> {
    let kit = Kit::locate("asap7")?;
    let tech = Tech::read(&kit)?;
    let work = scratch("openrcx-on-grid");
    let mut failures = Vec::new();
    for (layer, second) in [("M2", 36.0), ("M3", 36.0), ("M4", 36.0), ("M5", 36.0), ("M6", 48.0), ("M7", 48.0)] {
        let wire = tech.layer(layer)?;
        for spacing in [wire.min_spacing, nanometres(second)] {
            let (linear, _) = both(&kit, &tech, layer, spacing, &work)?;
            for comparison in &linear {
                eprintln!("{}", comparison.line());
            }
            failures.extend(outside(&linear));
            let lookup = wire.openrcx_rule(spacing)?;
            ensure!(lookup.grid_point == wire.snap(spacing), "{layer} at {} um is off the grid", um(spacing));
        }
    }
    ensure!(failures.is_empty(), "beyond {}%:\n{}", 100.0 * BOUND, failures.join("\n"));
    Ok(())
}

// Off the grid: M3 at 1.5x (27 nm) and M4 at 1.25x (30 nm), the failing cases of the review, M4
// just off a grid point (29 nm) beside one on it (28 nm), M2 at 1.25x (22.5 nm, 23 once rounded),
// and M3 at 44 nm, where the grid of the stretch from the 45 nm row overwrites the one from 36 nm
#[test]
fn openrcx_lookup_matches_extraction_off_its_grid() -> Result<()> {
    let kit = Kit::locate("asap7")?;
    let tech = Tech::read(&kit)?;
    let work = scratch("openrcx-off-grid");
    let mut failures = Vec::new();
    let mut straight = Vec::new();
    for (layer, spacing) in [("M3", 27.0), ("M4", 30.0), ("M4", 28.0), ("M4", 29.0), ("M2", 22.5), ("M3", 44.0)] {
        let (linear, lookup) = both(&kit, &tech, layer, nanometres(spacing), &work)?;
        for comparison in &lookup {
            eprintln!("lookup {}", comparison.line());
        }
        failures.extend(outside(&lookup));
        straight.push(((layer, spacing), outside(&linear).len()));
    }
    ensure!(
        failures.is_empty(),
        "our model of OpenRCX's lookup is beyond {}%:\n{}",
        100.0 * BOUND,
        failures.join("\n")
    );
    eprintln!("straight line outside the bound: {straight:?}");
    for ((layer, spacing), missed) in straight {
        let expected = match (layer, spacing) {
            ("M4", 28.0) => false,
            ("M3", 27.0) | ("M4", 30.0) | ("M4", 29.0) => true,
            _ => continue,
        };
        ensure!((missed > 0) == expected, "{layer} at {spacing} nm: the straight line misses at {missed} values");
    }
    Ok(())
}

#[test]
fn missing_program_failed_script_and_hang_all_fail() {
    let folder = scratch("openrcx-runs");
    let script = folder.join("stop.tcl");

    std::fs::write(&script, "puts \"rcx v.ground = 1.0\"\n").unwrap();
    assert!(openrcx::run("openroad-not-installed", &folder, &script, openrcx::POLLS).is_err());

    std::fs::write(&script, "puts \"rcx v.ground = 1.0\"\nerror \"stopped\"\n").unwrap();
    let error = openrcx::run("openroad", &folder, &script, openrcx::POLLS).unwrap_err().to_string();
    assert!(error.contains("stopped"), "{error}");

    std::fs::write(&script, "after 60000\n").unwrap();
    let error = openrcx::run("openroad", &folder, &script, 4).unwrap_err().to_string();
    assert!(error.contains("did not finish"), "{error}");
}
