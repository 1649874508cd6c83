// What the commands share: the job count, the command line that a page names, and the check
// of a page's path

use anyhow::{Context, Result, bail};
use std::fs::OpenOptions;
use std::path::Path;

/// ngspice runs at once: the number given, or one a core. Zero is refused, because a pool of no
/// threads is taken as one a core.
pub fn jobs(given: Option<usize>) -> Result<usize> {
    match given {
        Some(0) => bail!("--jobs 0: at least one run at a time is needed"),
        Some(count) => Ok(count),
        None => Ok(std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)),
    }
}

/// The command line as a page quotes it, from `varcx` on.
pub fn command_line() -> String {
    let mut arguments: Vec<String> = std::env::args().skip(1).collect();
    arguments.insert(0, "varcx".into());
    arguments.join(" ")
}

/// Fails unless the page `path` of option `flag` can be written: its folder exists, and the file
/// opens for appending or can be made there. An existing page keeps its text, and a file made for
/// the check is removed again, so that a bad path shows before any run and a good one is left
/// as it was.
pub fn check_writable(flag: &str, path: &Path) -> Result<()> {
    let what = || format!("{flag} {}", path.display());
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    if !folder.is_dir() {
        bail!("{}: the folder {} does not exist", what(), folder.display());
    }
    if path.is_dir() {
        bail!("{}: a folder, not a file", what());
    }
    if path.exists() {
        OpenOptions::new().append(true).open(path).with_context(|| format!("{}: cannot be written", what()))?;
    } else {
        OpenOptions::new()
            .write(true)
            .create_new(true)
            .open(path)
            .with_context(|| format!("{}: cannot be made", what()))?;
        std::fs::remove_file(path).with_context(|| format!("{}: cannot remove the file made to check it", what()))?;
    }
    Ok(())
}

/// Fails unless the folder `folder` of option `flag` takes new files: it is a folder in which a
/// file can be made, or it is missing and its nearest existing parent is a folder in which a
/// folder can be made. The file or folder made for the check is removed again.
pub fn check_folder(flag: &str, folder: &Path) -> Result<()> {
    folder_takes_files(&format!("{flag} {}", folder.display()), folder)
}

/// Fails unless the file `path` of option `flag` can be written once its folder is made.
pub fn check_output(flag: &str, path: &Path) -> Result<()> {
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    folder_takes_files(&format!("{flag} {}", path.display()), folder)?;
    if folder.is_dir() { check_writable(flag, path) } else { Ok(()) }
}

fn folder_takes_files(what: &str, folder: &Path) -> Result<()> {
    let folder = if folder.as_os_str().is_empty() { Path::new(".") } else { folder };
    let mut existing = folder;
    while !existing.exists() {
        existing = match existing.parent() {
            Some(parent) if !parent.as_os_str().is_empty() => parent,
            _ if existing != Path::new(".") => Path::new("."),
            _ => bail!("{what}: the working folder is gone"),
        };
    }
    if !existing.is_dir() {
        bail!("{what}: {} is a file, so the folder {} cannot be made", existing.display(), folder.display());
    }
    let probe = existing.join(format!(".varcx-check-{}", std::process::id()));
    if existing == folder {
        OpenOptions::new()
            .write(true)
            .create_new(true)
            .open(&probe)
            .with_context(|| format!("{what}: no file can be made in {}", folder.display()))?;
        std::fs::remove_file(&probe)
    } else {
        std::fs::create_dir(&probe)
            .with_context(|| format!("{what}: no folder can be made in {}", existing.display()))?;
        std::fs::remove_dir(&probe)
    }
    .with_context(|| format!("{what}: cannot remove {}, made to check it", probe.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("varcx-cli-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn no_jobs_is_refused() {
        assert!(jobs(Some(0)).is_err());
        assert_eq!(jobs(Some(1)).unwrap(), 1);
        assert!(jobs(None).unwrap() >= 1);
    }

    #[test]
    fn a_page_that_can_be_written_is_left_as_it_was() {
        let folder = scratch("good");
        let new = folder.join("new.md");
        check_writable("--write", &new).unwrap();
        assert!(!new.exists(), "the check left {} behind", new.display());
        let old = folder.join("old.md");
        std::fs::write(&old, "the last run's page\n").unwrap();
        check_writable("--write", &old).unwrap();
        assert_eq!(std::fs::read_to_string(&old).unwrap(), "the last run's page\n");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_page_that_cannot_be_written_is_named() {
        let folder = scratch("bad");
        let file = folder.join("file.md");
        std::fs::write(&file, "").unwrap();
        for (path, says) in [
            (folder.join("missing").join("page.md"), "does not exist"),
            (file.join("page.md"), "does not exist"),
            (folder.clone(), "a folder, not a file"),
        ] {
            let error = format!("{:#}", check_writable("--accuracy", &path).unwrap_err());
            assert!(error.contains(&format!("--accuracy {}", path.display())) && error.contains(says), "{error}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_folder_that_takes_files_is_left_as_it_was() {
        let folder = scratch("folder-good");
        check_folder("--out", &folder).unwrap();
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0, "the check left a file in {}", folder.display());
        let deep = folder.join("nets").join("more");
        check_folder("--out", &deep).unwrap();
        assert!(!folder.join("nets").exists(), "the check made {}", deep.display());

        // a file in a folder yet to be made, and one that is there
        let page = folder.join("lib").join("tt").join("cells.lib");
        check_output("library", &page).unwrap();
        assert!(!folder.join("lib").exists());
        std::fs::create_dir_all(page.parent().unwrap()).unwrap();
        std::fs::write(&page, "the last run's library\n").unwrap();
        check_output("library", &page).unwrap();
        assert_eq!(std::fs::read_to_string(&page).unwrap(), "the last run's library\n");
        assert_eq!(std::fs::read_dir(page.parent().unwrap()).unwrap().count(), 1);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_folder_that_cannot_be_made_is_named() {
        let folder = scratch("folder-bad");
        let file = folder.join("file");
        std::fs::write(&file, "").unwrap();
        for (path, says) in [
            (file.join("nets"), format!("{} is a file", file.display())),
            (file.join("nets").join("more"), format!("{} is a file", file.display())),
            (file.clone(), format!("{} is a file", file.display())),
        ] {
            let error = format!("{:#}", check_folder("--out", &path).unwrap_err());
            assert!(error.contains(&format!("--out {}", path.display())) && error.contains(&says), "{error}");
        }
        for (path, says) in [
            (file.join("tt").join("cells.lib"), format!("{} is a file", file.display())),
            (folder.clone(), "a folder, not a file".to_string()),
        ] {
            let error = format!("{:#}", check_output("library", &path).unwrap_err());
            assert!(error.contains(&format!("library {}", path.display())) && error.contains(&says), "{error}");
        }
        assert_eq!(std::fs::read_to_string(&file).unwrap(), "");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
