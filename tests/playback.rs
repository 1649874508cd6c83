// The reduced net in ngspice against the full ladder, and a garbled model

use std::fmt::Write;
use std::path::{Path, PathBuf};
use varcx::network::{Network, Role};
use varcx::reduce::{playback, read_case};
use varcx::spice::{Deck, Measurements, Runner};

const NET: &str = "M5_L50_S1p0_A1";
const VDD: f64 = 0.7;
const RAMP: f64 = 20e-12;
const DRIVER: f64 = 1e3;
const STOP: f64 = 200e-12;
const STEP: f64 = 0.05e-12;

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn case() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(format!("{NET}.sp"))
}

/// The net in `include` behind a source and DRIVER on every wire; `switching` is the wire whose
/// source ramps to VDD, and every other source stays at 0.
fn deck(name: &str, include: &Path, network: &Network, switching: u8) -> Deck {
    let aggressors = network.aggressors();
    let mut text = format!("playback check {name}\n.include \"{}\"\n", include.display());
    text.push_str(".options reltol=1e-4 abstol=1e-12 vntol=1e-7\n");
    for wire in 0..=aggressors {
        let source = if wire == switching { format!("PWL(0 0 {RAMP:e} {VDD:e})") } else { "0".into() };
        let driver = if wire == 0 { Role::VictimDriver } else { Role::AggressorDriver(wire) }.name();
        let _ = writeln!(text, "vsource{wire} source{wire} 0 {source}\nrdriver{wire} source{wire} {driver} {DRIVER:e}");
    }
    let ports: Vec<String> = Role::order(aggressors).iter().map(|role| role.name()).collect();
    let _ = writeln!(text, "xnet {} {}", ports.join(" "), network.name);
    let _ = writeln!(text, ".control\nset num_threads=1\ntran {STEP:e} {STOP:e} 0 {STEP:e}");
    let mut expects = Vec::new();
    if switching == 0 {
        for sink in 1..=Role::SINKS {
            let half = 0.5 * VDD;
            let _ = writeln!(
                text,
                "meas tran delay_sink{sink} trig v(source0) val={half:e} rise=1 targ v(sink{sink}) val={half:e} rise=1"
            );
            expects.push(format!("delay_sink{sink}"));
        }
    } else {
        let _ = writeln!(text, "meas tran glitch max v(sink4)");
        expects.push("glitch".into());
    }
    text.push_str(".endc\n.end\n");
    Deck { name: name.into(), text, expects, raw: None }
}

fn runs(runner: &Runner, label: &str, include: &Path, network: &Network) -> (Measurements, Measurements) {
    let delay = runner.run(&deck(&format!("{label}-delay"), include, network, 0)).unwrap();
    let noise = runner.run(&deck(&format!("{label}-noise"), include, network, 1)).unwrap();
    (delay, noise)
}

// The model at the default order keeps 28 of the net's 42 states, and at order 2 it keeps 21, so
// both leave states out and both must give the ladder's delays and glitch.
#[test]
fn playback_runs_like_the_ladder() {
    let build = scratch("playback-ngspice");
    let network = read_case(&case()).unwrap();
    let runner = Runner::new(&build, 1).unwrap();
    let (full_delay, full_noise) = runs(&runner, "full", &case(), &network);
    for order in [playback::ORDER, 2] {
        let model = playback::reduce(&network, order).unwrap();
        let written = build.join(format!("{NET}_order{order}.sp"));
        std::fs::write(&written, model.to_spice(&[format!("{NET} for the playback test")])).unwrap();
        eprintln!("{NET} at order {order}: {} states of {}", model.size, network.nodes.len());

        let (delay, noise) = runs(&runner, &format!("order{order}"), &written, &network);
        for sink in 1..=Role::SINKS {
            let name = format!("delay_sink{sink}");
            let (ours, reference) = (delay[&name], full_delay[&name]);
            eprintln!(
                "  sink{sink} delay {:.4} ps, ladder {:.4} ps, {:+.2e} ps apart",
                ours * 1e12,
                reference * 1e12,
                (ours - reference) * 1e12
            );
            assert!(reference > 1e-12, "sink{sink} delay {reference:e}");
            assert!((ours - reference).abs() < 0.1e-12, "order {order} sink{sink}: {ours:e} against {reference:e}");
        }
        let (ours, reference) = (noise["glitch"], full_noise["glitch"]);
        eprintln!(
            "  far-end glitch {:.4} mV, ladder {:.4} mV, {:+.2e} mV apart",
            ours * 1e3,
            reference * 1e3,
            (ours - reference) * 1e3
        );
        assert!(reference > 5e-3, "glitch {reference:e}");
        assert!((ours - reference).abs() < 0.5e-3, "order {order} glitch: {ours:e} against {reference:e}");
    }
}

#[test]
fn garbled_model_fails_in_ngspice() {
    let build = scratch("playback-garbled");
    let network = read_case(&case()).unwrap();
    let text = playback::reduce(&network, 2).unwrap().to_spice(&[]);
    let line = text.lines().find(|line| line.starts_with('R')).unwrap();
    let name = line.split_whitespace().next().unwrap();
    let garbled = text.replacen(line, &format!("{} abc", line.rsplit_once(' ').unwrap().0), 1);
    let written = build.join("garbled.sp");
    std::fs::write(&written, garbled).unwrap();
    let deck = deck("garbled", &written, &network, 0);

    let runner = Runner::new(&build, 1).unwrap();
    assert!(runner.run(&deck).is_err());
    std::fs::write(build.join("deck.sp"), &deck.text).unwrap();
    let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&build).output().unwrap();
    let printed = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{printed}");
    let lower = printed.to_ascii_lowercase();
    assert!(lower.contains("error") && lower.contains(&name.to_ascii_lowercase()), "{printed}");
}
