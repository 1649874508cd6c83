// The ngspice runner on small resistor decks: failures by name, the cache and its key

use std::path::PathBuf;
use varcx::spice::{Deck, Runner};

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn divider(folder: &PathBuf, target: f64) -> Deck {
    let include = folder.join("load.inc");
    let text = format!(
        "runner test\n.include \"{}\"\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\n.control\nset num_threads=1\ntran 10p 1n\n\
         meas tran reach trig v(a) val=0.1 rise=1 targ v(b) val={target} rise=1\n.endc\n.end\n",
        include.display()
    );
    Deck { name: format!("divider-{target}"), text, expects: vec!["reach".into()], raw: None }
}

#[test]
fn failed_measure_fails_by_name_and_is_not_cached() {
    let build = scratch("runner-fail");
    std::fs::write(build.join("load.inc"), "r2 b 0 1k\n").unwrap();
    let runner = Runner::new(&build, 1).unwrap();
    // b never passes 0.5 V: a 1:1 divider of a ramp to 1 V
    let deck = divider(&build, 0.6);
    let error = format!("{:#}", runner.run(&deck).unwrap_err());
    assert!(error.contains("reach"), "{error}");
    let cached = std::fs::read_dir(&runner.cache).unwrap().count();
    assert_eq!(cached, 0);
    assert!(runner.run(&deck).is_err());
    assert_eq!(runner.tally().cached, 0);
}

#[test]
fn cache_serves_the_second_run_and_follows_included_files() {
    let build = scratch("runner-cache");
    std::fs::write(build.join("load.inc"), "r2 b 0 1k\n").unwrap();
    let runner = Runner::new(&build, 1).unwrap();
    let deck = divider(&build, 0.25);
    let key = runner.cache_key(&deck).unwrap();
    let first = runner.run(&deck).unwrap();
    let second = runner.run(&deck).unwrap();
    assert_eq!(first, second);
    assert_eq!(runner.tally().executed, 1);
    assert_eq!(runner.tally().cached, 1);
    // v(b) = v(a)/2 reaches 0.25 V at 0.5 ns, 0.4 ns after v(a) passed 0.1 V
    assert!((first["reach"] - 0.4e-9).abs() < 1e-12, "{first:?}");

    std::fs::write(build.join("load.inc"), "r2 b 0 3k\n").unwrap();
    let changed = runner.cache_key(&deck).unwrap();
    assert_ne!(key, changed);
    let third = runner.run(&deck).unwrap();
    assert_eq!(runner.tally().executed, 2);
    assert!(third["reach"] < first["reach"]);
}

#[test]
fn missing_include_or_value_fails() {
    let build = scratch("runner-missing");
    let runner = Runner::new(&build, 1).unwrap();
    let deck = divider(&build, 0.25);
    assert!(runner.run(&deck).is_err());

    std::fs::write(build.join("load.inc"), "r2 b 0 1k\n").unwrap();
    let mut deck = divider(&build, 0.25);
    deck.expects.push("never_printed".into());
    let error = format!("{:#}", runner.run(&deck).unwrap_err());
    assert!(error.contains("never_printed"), "{error}");
}

#[test]
fn pool_runs_every_deck() {
    let build = scratch("runner-pool");
    std::fs::write(build.join("load.inc"), "r2 b 0 1k\n").unwrap();
    let runner = Runner::new(&build, 2).unwrap();
    let decks = vec![divider(&build, 0.2), divider(&build, 0.6), divider(&build, 0.3)];
    let results = runner.run_all(&decks, "pool test").unwrap();
    assert!(results[0].is_ok());
    assert!(results[1].is_err());
    assert!(results[2].is_ok());
}

// A project with its build folder, as sign-off copies it: the deck names a netlist under the build
// folder and a net under the project, by absolute path
fn project_deck(root: &std::path::Path) -> Deck {
    let text = format!(
        "runner copy test\n.include \"{}\"\n.include \"{}\"\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\n.control\n\
         set num_threads=1\ntran 10p 1n\nmeas tran reach trig v(a) val=0.1 rise=1 targ v(b) val=0.25 rise=1\n.endc\n.end\n",
        root.join("build/netlists/load.inc").display(),
        root.join("tests/cases/net.inc").display()
    );
    Deck { name: "copy".into(), text, expects: vec!["reach".into()], raw: None }
}

#[test]
fn a_copy_of_the_project_keeps_its_cache_and_a_changed_byte_misses() {
    let scratch_root = scratch("runner-copy");
    let original = scratch_root.join("original");
    std::fs::create_dir_all(original.join("build/netlists")).unwrap();
    std::fs::create_dir_all(original.join("tests/cases")).unwrap();
    std::fs::write(original.join("build/netlists/load.inc"), "r2 b 0 1k\n").unwrap();
    std::fs::write(original.join("tests/cases/net.inc"), "c1 b 0 1f\n").unwrap();
    let runner = Runner::for_project(&original.join("build"), &original, 1).unwrap();
    let key = runner.cache_key(&project_deck(&original)).unwrap();
    runner.run(&project_deck(&original)).unwrap();
    assert_eq!(runner.tally().executed, 1);

    let copy = scratch_root.join("elsewhere/copy");
    std::fs::create_dir_all(copy.parent().unwrap()).unwrap();
    let status = std::process::Command::new("cp").arg("-r").arg(&original).arg(&copy).status().unwrap();
    assert!(status.success());
    let runner = Runner::for_project(&copy.join("build"), &copy, 1).unwrap();
    let deck = project_deck(&copy);
    assert_ne!(deck.text, project_deck(&original).text);
    assert_eq!(runner.cache_key(&deck).unwrap(), key);
    runner.run(&deck).unwrap();
    assert_eq!((runner.tally().executed, runner.tally().cached), (0, 1));

    // one byte of an included netlist changes the key in the copy
    std::fs::write(copy.join("build/netlists/load.inc"), "r2 b 0 2k\n").unwrap();
    assert_ne!(runner.cache_key(&deck).unwrap(), key);
    runner.run(&deck).unwrap();
    assert_eq!(runner.tally().executed, 1);
    std::fs::write(copy.join("build/netlists/load.inc"), "r2 b 0 1k\n").unwrap();
    std::fs::write(copy.join("tests/cases/net.inc"), "c1 b 0 2f\n").unwrap();
    assert_ne!(runner.cache_key(&deck).unwrap(), key);
}

/// Starts varcx with `arguments` in a build folder of its own, sends it SIGINT as soon as an
/// ngspice run has started under it, and returns its output with the runs that it had started.
fn interrupt_at_first_run(name: &str, arguments: &[&str]) -> (std::process::Output, Vec<String>, PathBuf) {
    use std::process::{Command, Stdio};
    let build = scratch(name);
    let varcx = Command::new(env!("CARGO_BIN_EXE_varcx"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .arg("--build")
        .arg(&build)
        .args(arguments)
        .stdout(Stdio::null())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    let pid = varcx.id().to_string();

    // wait, by a count of polls, until ngspice runs under it
    let mut children = Vec::new();
    for _ in 0..400 {
        let found = Command::new("pgrep").args(["-P", &pid, "ngspice"]).output().unwrap();
        children = String::from_utf8_lossy(&found.stdout).split_whitespace().map(String::from).collect();
        if !children.is_empty() {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(10));
    }
    assert!(!children.is_empty(), "no ngspice run started");
    assert!(Command::new("kill").args(["-INT", &pid]).status().unwrap().success());
    (varcx.wait_with_output().unwrap(), children, build)
}

// An interrupt stops every ngspice run that varcx started and leaves no half run behind
#[test]
fn an_interrupt_stops_the_runs_and_leaves_no_half_run() {
    let (output, children, build) =
        interrupt_at_first_run("runner-interrupt", &["reduce", "--sweep", "--compare", "--jobs", "2"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(130), "{stderr}");
    assert!(stderr.contains("interrupted: stopped"), "{stderr}");
    // a killed child may linger a moment as a zombie until it is reaped; it no longer runs
    for child in &children {
        let stat = std::fs::read_to_string(format!("/proc/{child}/stat")).unwrap_or_default();
        let state = stat.rsplit(')').next().unwrap_or("").split_whitespace().next().unwrap_or("gone");
        assert!(state == "gone" || state == "Z", "ngspice {child} still runs (state {state})");
    }
    for entry in std::fs::read_dir(build.join("runs")).unwrap() {
        let folder = entry.unwrap().path();
        assert!(folder.join("run.log").is_file(), "half run left in {}", folder.display());
    }
}

// The bench reports the interrupt itself: the runs that the interrupt failed must not end the
// command first with an error of their own, such as an empty gate
#[test]
fn an_interrupted_bench_reports_the_interrupt() {
    let (output, _, _) =
        interrupt_at_first_run("runner-interrupt-bench", &["bench", "tests/cases/M5_L50_S1p0_A1.sp", "--jobs", "2"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(130), "{stderr}");
    assert!(stderr.contains("interrupted: stopped"), "{stderr}");
    assert!(!stderr.contains("Error"), "{stderr}");
}
