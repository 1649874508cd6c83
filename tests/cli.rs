// The command line: a page that cannot be written or a bad argument fails at once and names
// what is wrong, before any ngspice run

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::{Duration, Instant};

/// A net whose bench takes many core-minutes, so that a run would show in the time taken.
const NET: &str = "tests/cases/M5_L200_S1p0_A2.sp";
/// Time allowed for a failure that comes before any run.
const AT_ONCE: Duration = Duration::from_secs(10);

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Owned words of a command line.
fn words(list: &[&str]) -> Vec<String> {
    list.iter().map(|word| word.to_string()).collect()
}

fn varcx(build: &Path, arguments: &[String]) -> (Output, Duration) {
    let started = Instant::now();
    let output = Command::new(env!("CARGO_BIN_EXE_varcx"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .arg("--build")
        .arg(build)
        .args(arguments)
        .output()
        .unwrap();
    (output, started.elapsed())
}

/// Whether no ngspice run was started under `build`.
fn ran_nothing(build: &Path) -> bool {
    std::fs::read_dir(build.join("runs")).map_or(true, |mut entries| entries.next().is_none())
}

/// Runs varcx, which must fail at once with every one of `says` in its error, and start no run.
fn fails_at_once(build: &Path, arguments: &[String], says: &[&str]) {
    let line = arguments.join(" ");
    let (output, took) = varcx(build, arguments);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "`{line}` succeeded");
    for text in says {
        assert!(stderr.contains(text), "`{line}` does not say {text}:\n{stderr}");
    }
    assert!(took < AT_ONCE, "`{line}` took {took:?} to fail");
    assert!(ran_nothing(build), "`{line}` started a run");
}

#[test]
fn a_page_that_cannot_be_written_fails_before_any_run() {
    let folder = scratch("cli-pages");
    let build = folder.join("build");
    let file = folder.join("file.md");
    std::fs::write(&file, "").unwrap();
    let text = |path: &Path| path.display().to_string();
    let missing = text(&folder.join("missing").join("page.md"));
    let under_file = text(&file.join("page.md"));
    let a_folder = text(&folder);
    let per_corner = text(&folder.join("missing").join("{corner}.md"));
    let first_corner = text(&folder.join("missing").join("tt.md"));
    let cases = [
        (words(&["bench", NET, "--write", &missing]), &missing),
        (words(&["bench", NET, "--drivers-page", &a_folder]), &a_folder),
        (words(&["bench", NET, "--accuracy", &under_file]), &under_file),
        (words(&["bench", NET, "--corner", "tt", "--corner", "ss", "--write", &per_corner]), &first_corner),
        (words(&["reduce", "--sweep", "--benchmark", &missing]), &missing),
        (words(&["reduce", NET, "--compare", "--write", &under_file]), &under_file),
    ];
    for (arguments, path) in &cases {
        fails_at_once(&build, arguments, &[path]);
    }

    // the nets' folder under a file, a file itself, or missing for --check
    let is_a_file = format!("{} is a file", text(&file));
    let folders = [
        (words(&["nets", "--net", "M3:50:1.0", "--out", &under_file]), &under_file, &is_a_file),
        (words(&["nets", "--out", &text(&file)]), &text(&file), &is_a_file),
        (words(&["nets", "--check", "--net", "M3:50:1.0", "--out", &missing]), &missing, &"no folder".to_string()),
    ];
    for (arguments, path, says) in &folders {
        fails_at_once(&build, arguments, &[&format!("--out {path}"), says]);
    }
}

#[test]
fn a_library_that_cannot_be_written_fails_before_any_run() {
    let folder = scratch("cli-library");
    let file = folder.join("file");
    std::fs::write(&file, "").unwrap();
    let library = |build: &Path, corner: &str| {
        build.join("lib").join(corner).join(format!("varcx_asap7_{corner}.lib")).display().to_string()
    };

    // the build folder under a file, its lib folder a file, and the library a folder
    let under_file = file.join("build");
    let lib_a_file = folder.join("lib-a-file");
    std::fs::create_dir_all(&lib_a_file).unwrap();
    std::fs::write(lib_a_file.join("lib"), "").unwrap();
    let library_a_folder = folder.join("library-a-folder");
    std::fs::create_dir_all(library(&library_a_folder, "ss")).unwrap();
    let cases = [
        (&under_file, "tt", format!("{} is a file", file.display())),
        (&lib_a_file, "ss", format!("{} is a file", lib_a_file.join("lib").display())),
        (&library_a_folder, "ss", "a folder, not a file".to_string()),
    ];
    for (build, corner, says) in &cases {
        let arguments = words(&["charlib", "--corner", corner, "--cells", "BUFx4_ASAP7_75t_R", "--jobs", "1"]);
        fails_at_once(build, &arguments, &[&format!("library {}", library(build, corner)), says]);
    }
}

#[test]
fn the_check_leaves_an_old_page_as_it_was_and_no_new_file() {
    let folder = scratch("cli-old-page");
    let build = folder.join("build");
    let old = folder.join("old.md");
    std::fs::write(&old, "the last run's page\n").unwrap();
    let new = folder.join("new.md");
    let missing = folder.join("missing").join("accuracy.md").display().to_string();
    let (old_text, new_text) = (old.display().to_string(), new.display().to_string());
    let arguments = words(&["bench", NET, "--write", &old_text, "--drivers-page", &new_text, "--accuracy", &missing]);
    fails_at_once(&build, &arguments, &[&missing]);
    assert_eq!(std::fs::read_to_string(&old).unwrap(), "the last run's page\n");
    assert!(!new.exists(), "the check left {} behind", new.display());
}

#[test]
fn a_layer_without_values_fails_the_driver_models_before_any_run() {
    let build = scratch("cli-drivers-layer").join("build");
    fails_at_once(&build, &words(&["drivers", "--layers", "M9", "--jobs", "1"]), &["M9", "not set in setRC.tcl"]);
}

#[test]
fn no_jobs_is_refused_by_every_command_that_runs() {
    let build = scratch("cli-jobs").join("build");
    for command in [
        words(&["charlib", "--jobs", "0"]),
        words(&["reduce", NET, "--compare", "--jobs", "0"]),
        words(&["bench", NET, "--jobs", "0"]),
        words(&["drivers", NET, "--jobs", "0"]),
    ] {
        fails_at_once(&build, &command, &["--jobs", "'0'"]);
    }
}

// a net that cannot be read stands in for one that cannot be timed; the page still names it
#[test]
fn a_net_that_cannot_be_timed_fails_the_benchmark_after_its_page() {
    let folder = scratch("cli-benchmark");
    let build = folder.join("build");
    let page = folder.join("speed.md");
    let missing = "tests/cases/M5_L50_S1p0_A9.sp";
    let (output, _) = varcx(&build, &words(&["reduce", "--benchmark", &page.display().to_string(), missing]));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the benchmark succeeded without its net");
    assert!(stderr.contains("1 of 1 nets could not be timed: M5_L50_S1p0_A9"), "{stderr}");
    let written = std::fs::read_to_string(&page).unwrap();
    assert!(written.contains("| M5_L50_S1p0_A9 |"), "{written}");
    assert!(ran_nothing(&build));
}

#[test]
fn a_report_whose_case_holds_another_net_is_refused() {
    let folder = scratch("cli-sense");
    let build = folder.join("build");
    let report = folder.join("M5_L50_S1p0_A1.toml");
    std::fs::write(
        &report,
        "net = \"M5_L50_S1p0_A1\"\ncase = \"tests/cases/M3_L50_S1p0_1p5_A2.sp\"\ncorner = \"tt\"\n\
         input_slew_ps = 20.0\n\n[[delay]]\nfigure = \"push_out\"\nvictim = \"rise\"\nactivities = [\"against\"]\n\
         skews_ps = [-3.6]\nsink = 4\nvalue_ps = 12.8\nstop_ps = 100.0\n\n[[delay]]\nfigure = \"pull_in\"\n\
         victim = \"rise\"\nactivities = [\"with\"]\nskews_ps = [1.0]\nsink = 4\nvalue_ps = -4.0\nstop_ps = 100.0\n",
    )
    .unwrap();
    fails_at_once(
        &build,
        &words(&["sense", &report.display().to_string()]),
        &["of net M5_L50_S1p0_A1", "holds net M3_L50_S1p0_1p5_A2"],
    );
}

/// Options of a command's help that have no text of their own (a default alone is no text).
fn options_without_help(help: &str) -> Vec<String> {
    let lines: Vec<&str> = help.lines().skip_while(|line| !line.starts_with("Options:")).skip(1).collect();
    let mut bare = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        let trimmed = line.trim_start();
        if !trimmed.starts_with('-') {
            continue;
        }
        let (option, rest) = trimmed.split_once("  ").unwrap_or((trimmed, ""));
        let mut text = rest.trim();
        if text.is_empty() {
            text = lines.get(index + 1).map(|next| next.trim()).filter(|next| !next.starts_with('-')).unwrap_or("");
        }
        if text.is_empty() || text.starts_with("[default") {
            bare.push(option.trim().to_string());
        }
    }
    bare
}

#[test]
fn options_without_help_are_found_in_either_layout() {
    let help = "Options:\n      --corner <CORNER>  [default: tt]\n      --jobs <JOBS>      runs at once\n  \
                -h, --help             Print help\n";
    assert_eq!(options_without_help(help), vec!["--corner <CORNER>"]);
    let long = "Options:\n      --victim-ohm <VICTIM_OHM>\n          resistance (ohm)\n      --sweep\n      \
                --write <WRITE>\n          the page\n";
    assert_eq!(options_without_help(long), vec!["--sweep"]);
    assert_eq!(options_without_help("Usage: varcx\n"), Vec::<String>::new());
}

#[test]
fn every_option_has_help_and_the_bench_names_its_three_corners() {
    let build = scratch("cli-help").join("build");
    let help = |command: &str| {
        let (output, _) = varcx(&build, &words(&[command, "--help"]));
        assert!(output.status.success(), "{command} --help failed");
        String::from_utf8_lossy(&output.stdout).to_string()
    };
    for command in ["charlib", "prepare", "nets", "tech", "reduce", "bench", "drivers", "sense", "header"] {
        let text = help(command);
        let options = text.lines().filter(|line| line.trim_start().starts_with('-')).count();
        assert!(options >= 3, "{command} --help lists {options} options:\n{text}");
        assert_eq!(options_without_help(&text), Vec::<String>::new(), "{command} --help");
    }
    let bench = help("bench");
    let words: Vec<&str> = bench.split(|c: char| !c.is_ascii_alphanumeric()).collect();
    for corner in ["tt", "ss", "ff"] {
        assert!(words.contains(&corner), "bench --help does not name {corner}:\n{bench}");
    }
}
