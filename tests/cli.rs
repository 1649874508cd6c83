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
