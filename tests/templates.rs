// The deck templates travel with the binary: it opens none at run time, and a copy of the project
// built with a changed template runs its own

use anyhow::{Context, Result, ensure};
use std::path::{Path, PathBuf};
use std::process::Command;

const NET: &str = "tests/cases/M5_L20_S1p0_A1.sp";

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn manifest() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// First line of the linear delay deck that a reduce --compare wrote under `build`.
fn linear_title(build: &Path) -> Result<String> {
    for entry in std::fs::read_dir(build.join("runs"))? {
        let path = entry?.path();
        let name = path.file_name().unwrap().to_string_lossy().to_string();
        if name.starts_with("linear-M5_L20_S1p0_A1-delay") {
            let text = std::fs::read_to_string(path.join("deck.sp"))?;
            return Ok(text.lines().next().unwrap_or("").to_string());
        }
    }
    anyhow::bail!("no linear delay run under {}", build.display())
}

fn reduce(binary: &Path, root: &Path, build: &Path) -> Result<()> {
    let output = Command::new(binary)
        .current_dir(root)
        .arg("--build")
        .arg(build)
        .args(["reduce", NET, "--compare", "--jobs", "1"])
        .output()
        .with_context(|| format!("running {}", binary.display()))?;
    ensure!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    Ok(())
}

#[test]
fn the_binary_opens_no_template_at_run_time() -> Result<()> {
    let build = scratch("templates-strace");
    let trace = build.join("trace");
    let output = Command::new("strace")
        .args(["-f", "-e", "trace=open,openat", "-o"])
        .arg(&trace)
        .arg(env!("CARGO_BIN_EXE_varcx"))
        .arg("--build")
        .arg(&build)
        .args(["reduce", NET, "--compare", "--jobs", "1"])
        .current_dir(manifest())
        .output()
        .context("strace must be installed for this test")?;
    ensure!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let opened = std::fs::read_to_string(&trace)?;
    ensure!(opened.contains("M5_L20_S1p0_A1.sp"), "strace saw no open of the net");
    let templates: Vec<&str> = opened.lines().filter(|line| line.contains("/decks/")).collect();
    ensure!(templates.is_empty(), "templates opened at run time:\n{}", templates.join("\n"));
    Ok(())
}

#[test]
fn a_copy_with_a_changed_template_runs_its_own() -> Result<()> {
    let root = scratch("templates-copy");
    for folder in ["src", "decks"] {
        let status = Command::new("cp").arg("-r").arg(manifest().join(folder)).arg(root.join(folder)).status()?;
        ensure!(status.success(), "copying {folder}");
    }
    for file in ["Cargo.toml", "Cargo.lock", NET, "tests/cases/linear_drivers.toml", "signoff/pending"] {
        std::fs::create_dir_all(root.join(file).parent().unwrap())?;
        std::fs::copy(manifest().join(file), root.join(file))?;
    }
    let template = root.join("decks/linear.sp");
    let text = std::fs::read_to_string(&template)?;
    std::fs::write(&template, text.replacen("varcx linear reference:", "varcx linear reference, changed copy:", 1))?;

    // the copy's own binary, in a target folder of its own
    let target = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("templates-copy-target");
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".into());
    let status = Command::new(cargo)
        .current_dir(&root)
        .env("CARGO_TARGET_DIR", &target)
        .args(["build", "--quiet", "--offline"])
        .status()?;
    ensure!(status.success(), "the copy does not build");
    reduce(&target.join("debug/varcx"), &root, &root.join("build-own"))?;
    let own = linear_title(&root.join("build-own"))?;
    ensure!(own.starts_with("varcx linear reference, changed copy:"), "{own}");

    // the project's binary in the same copy keeps the templates it was built with
    reduce(Path::new(env!("CARGO_BIN_EXE_varcx")), &root, &root.join("build-project"))?;
    let project = linear_title(&root.join("build-project"))?;
    ensure!(project.starts_with("varcx linear reference: "), "{project}");
    Ok(())
}
