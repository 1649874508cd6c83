// Deck templates, the ngspice runner and its result cache

pub mod netlist;
pub mod output;
pub mod raw;

use anyhow::{Context, Result, anyhow, bail};
use rayon::prelude::*;
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

pub type Measurements = BTreeMap<String, f64>;

/// Tool runs in progress (process and run folder), so that an interrupt can stop them and leave
/// no half run behind, and whether an interrupt has come.
static RUNNING: Mutex<(bool, Vec<(u32, PathBuf)>)> = Mutex::new((false, Vec::new()));

fn running() -> std::sync::MutexGuard<'static, (bool, Vec<(u32, PathBuf)>)> {
    RUNNING.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Starts a tool run in `folder` with `start`, unless an interrupt has come; with `fresh` the folder
/// is made anew first. The folder and the process are made under the lock that the interrupt
/// takes, so that none is started after the interrupt has listed the runs to stop.
pub fn start_tracked(
    folder: &Path,
    fresh: bool,
    start: impl FnOnce() -> Result<std::process::Child>,
) -> Result<std::process::Child> {
    let mut guard = running();
    if guard.0 {
        bail!("interrupted");
    }
    if fresh {
        if folder.exists() {
            std::fs::remove_dir_all(folder)?;
        }
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    }
    let child = start()?;
    guard.1.push((child.id(), folder.to_path_buf()));
    Ok(child)
}

/// Ends the tracking of a run; fails once an interrupt has come, so that nothing more is written.
pub fn untrack(pid: u32) -> Result<()> {
    let mut guard = running();
    guard.1.retain(|(running, _)| *running != pid);
    if guard.0 {
        bail!("interrupted");
    }
    Ok(())
}

/// Polls of a killed process, 10 ms apart, before it counts as still running.
const STOP_POLLS: usize = 500;

/// Whether a process is gone or a zombie, within STOP_POLLS polls of its state.
fn stopped(pid: u32) -> bool {
    for _ in 0..STOP_POLLS {
        let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).unwrap_or_default();
        let state = stat.rsplit(')').next().unwrap_or("").split_whitespace().next().unwrap_or("");
        if state.is_empty() || state == "Z" || state == "X" {
            return true;
        }
        std::thread::sleep(std::time::Duration::from_millis(10));
    }
    false
}

/// On SIGINT, SIGTERM or SIGHUP: kill every tool run in progress, remove its folder, and exit with 130.
/// The tools are killed outright because ngspice in batch mode carries on for seconds after an
/// interrupt.
pub fn stop_runs_on_interrupt() -> Result<()> {
    ctrlc::set_handler(|| {
        let runs = {
            let mut guard = running();
            guard.0 = true;
            std::mem::take(&mut guard.1)
        };
        for (pid, _) in &runs {
            let _ = Command::new("kill").arg("-KILL").arg(pid.to_string()).status();
        }
        // a killed process can go on running for a moment on a busy machine, so wait, by a count
        // of polls, until each one is gone or a zombie before its folder goes
        let lingering: Vec<u32> = runs.iter().map(|(pid, _)| *pid).filter(|pid| !stopped(*pid)).collect();
        for (_, folder) in &runs {
            let _ = std::fs::remove_dir_all(folder);
        }
        if lingering.is_empty() {
            eprintln!("interrupted: stopped {} runs and removed their folders", runs.len());
        } else {
            eprintln!("interrupted: {} runs still ran after the kill: processes {lingering:?}", lingering.len());
        }
        std::process::exit(130);
    })
    .context("cannot set the interrupt handler")
}

/// Whether an interrupt has come.
pub fn interrupted() -> bool {
    running().0
}

/// Once an interrupt has come, waits for its handler, which stops the runs, removes their folders
/// and exits with 130, so that an error which the interrupt caused is never reported in its place
/// and no half run is left behind by an early exit.
pub fn await_interrupt() {
    if interrupted() {
        loop {
            std::thread::park();
        }
    }
}

/// Writes a file whole under a name of its own and renames it, so that a reader beside the
/// writer never sees half of it; the process id and a counter keep writers apart.
pub fn write_whole(path: &Path, text: &str) -> Result<()> {
    static WRITES: AtomicUsize = AtomicUsize::new(0);
    let count = WRITES.fetch_add(1, Ordering::Relaxed);
    let name = path.file_name().ok_or_else(|| anyhow!("{} names no file", path.display()))?;
    let partial = path.with_file_name(format!(".{}.{}.{count}", name.to_string_lossy(), std::process::id()));
    std::fs::write(&partial, text).with_context(|| format!("writing {}", partial.display()))?;
    std::fs::rename(&partial, path).with_context(|| format!("renaming {} to {}", partial.display(), path.display()))
}

/// Fills every {{key}} of a template; a missing or an unused key is an error.
pub fn render(template: &str, name: &str, values: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or_else(|| anyhow!("template {name}: '{{{{' without '}}}}'"))?;
        let key = after[..end].trim();
        let (_, value) = values
            .iter()
            .find(|(candidate, _)| *candidate == key)
            .ok_or_else(|| anyhow!("template {name}: no value for {{{{{key}}}}}"))?;
        out.push_str(value);
        used.insert(key.to_string());
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for (key, _) in values {
        if !used.contains(*key) {
            bail!("template {name} has no {{{{{key}}}}}");
        }
    }
    Ok(out)
}

/// The templates of decks/, built into the binary, so that it never reads the tree it was built
/// in and goes on working when that tree moves.
pub const TEMPLATES: [(&str, &str); 15] = [
    ("bench.sp", include_str!("../../decks/bench.sp")),
    ("cell.sp", include_str!("../../decks/cell.sp")),
    ("driver.sp", include_str!("../../decks/driver.sp")),
    ("leakage.sp", include_str!("../../decks/leakage.sp")),
    ("linear.sp", include_str!("../../decks/linear.sp")),
    ("openrcx_wires.tcl", include_str!("../../decks/openrcx_wires.tcl")),
    ("pins.sp", include_str!("../../decks/pins.sp")),
    ("receiver_cap.sp", include_str!("../../decks/receiver_cap.sp")),
    ("receiver_cap_unshunted.sp", include_str!("../../decks/receiver_cap_unshunted.sp")),
    ("receiver_fixture.sp", include_str!("../../decks/receiver_fixture.sp")),
    ("receiver_second_cap.sp", include_str!("../../decks/receiver_second_cap.sp")),
    ("stage_cap.sp", include_str!("../../decks/stage_cap.sp")),
    ("stage_dc.sp", include_str!("../../decks/stage_dc.sp")),
    ("state.sp", include_str!("../../decks/state.sp")),
    ("table2d.sp", include_str!("../../decks/table2d.sp")),
];

/// The text of a template of decks/.
pub fn template(name: &str) -> Result<String> {
    TEMPLATES.iter().find(|(file, _)| *file == name).map(|(_, text)| text.to_string()).ok_or_else(|| {
        let known: Vec<&str> = TEMPLATES.iter().map(|(file, _)| *file).collect();
        anyhow!("no deck template {name} (templates: {})", known.join(", "))
    })
}

#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
    /// every value that the deck must print as "name = value"
    pub expects: Vec<String>,
    /// node voltages to take from an ASCII rawfile that the deck writes
    pub raw: Option<RawRequest>,
}

/// What to keep from a rawfile that a deck writes: node voltages at given times, kept as
/// "LABEL:v(node)", and every point of whole vectors, kept as "NAME#INDEX" with the count as
/// "NAME#points" (the scale, the first vector, as "scale#INDEX").
#[derive(Debug, Clone, Default)]
pub struct RawRequest {
    pub file: String,
    pub times: Vec<(String, f64)>,
    pub series: Vec<String>,
}

/// Every point of one vector kept by a RawRequest's `series`; a missing point is an error.
pub fn series(values: &Measurements, name: &str) -> Result<Vec<f64>> {
    let count = values.get(&format!("{name}#points")).copied().ok_or_else(|| anyhow!("no series {name}"))?;
    if !(count >= 1.0 && count.fract() == 0.0) {
        bail!("series {name} has {count} points");
    }
    (0..count as usize)
        .map(|index| {
            values.get(&format!("{name}#{index}")).copied().ok_or_else(|| anyhow!("series {name} lacks point {index}"))
        })
        .collect()
}

/// Files that a deck reads: .include, .lib and OSDI lines.
pub fn included_files(text: &str) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        if matches!(keyword.as_str(), ".include" | ".inc" | ".lib" | "pre_osdi" | "osdi") {
            let path = words.get(1).ok_or_else(|| anyhow!("'{line}' names no file"))?;
            let path = PathBuf::from(path.trim_matches(|c| c == '"' || c == '\''));
            if !path.is_file() {
                bail!("deck includes {}, which is missing", path.display());
            }
            files.push(path);
        }
    }
    Ok(files)
}

pub struct Runner {
    pub runs: PathBuf,
    pub cache: PathBuf,
    /// the build folder and the project root, as absolute paths, which the cache key writes as
    /// placeholders so that a copy of the project with its build folder keeps its entries
    places: [(String, &'static str); 2],
    pub jobs: usize,
    pub version: String,
    executed: AtomicUsize,
    cached: AtomicUsize,
    seconds: Mutex<BTreeMap<String, f64>>,
}

#[derive(Debug, Clone, Copy, Default)]
pub struct Tally {
    pub executed: usize,
    pub cached: usize,
    pub seconds: f64,
}

impl Tally {
    /// What was run after `before`.
    pub fn since(&self, before: &Tally) -> Tally {
        Tally {
            executed: self.executed - before.executed,
            cached: self.cached - before.cached,
            seconds: self.seconds - before.seconds,
        }
    }
}

/// First line of `ngspice -v` that names the version.
pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice").arg("-v").output().context("ngspice is not on PATH; install ngspice 45")?;
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    text.lines()
        .find(|line| line.contains("ngspice-"))
        .map(|line| line.trim().to_string())
        .ok_or_else(|| anyhow!("ngspice -v printed no version line"))
}

impl Runner {
    /// A runner for the project in the current folder.
    pub fn new(build: &Path, jobs: usize) -> Result<Runner> {
        let root = std::env::current_dir().context("the current folder cannot be read")?;
        Runner::for_project(build, &root, jobs)
    }

    /// A runner for the project at `root`.
    pub fn for_project(build: &Path, root: &Path, jobs: usize) -> Result<Runner> {
        std::fs::create_dir_all(build).with_context(|| format!("creating {}", build.display()))?;
        let absolute = |path: &Path| -> Result<String> {
            let path = std::fs::canonicalize(path).with_context(|| format!("{} cannot be found", path.display()))?;
            Ok(path.to_string_lossy().trim_end_matches('/').to_string() + "/")
        };
        let runner = Runner {
            places: [(absolute(build)?, "{build}/"), (absolute(root)?, "{project}/")],
            runs: build.join("runs"),
            cache: build.join("cache"),
            jobs: jobs.max(1),
            version: ngspice_version()?,
            executed: AtomicUsize::new(0),
            cached: AtomicUsize::new(0),
            seconds: Mutex::new(BTreeMap::new()),
        };
        std::fs::create_dir_all(&runner.runs)?;
        std::fs::create_dir_all(&runner.cache)?;
        Ok(runner)
    }

    /// `text` with the build folder and the project root written as placeholders.
    pub fn relative(&self, text: &str) -> String {
        let mut text = text.to_string();
        for (path, placeholder) in &self.places {
            text = text.replace(path.as_str(), placeholder);
        }
        text
    }

    /// SHA-256 of the ngspice version line, the deck and every file it includes, with the
    /// project's own paths made relative. Every included file is hashed by its content.
    pub fn cache_key(&self, deck: &Deck) -> Result<String> {
        let mut hash = Sha256::new();
        hash.update(self.version.as_bytes());
        hash.update(b"\0deck\0");
        hash.update(self.relative(&deck.text).as_bytes());
        for file in included_files(&deck.text)? {
            let bytes = std::fs::read(&file).with_context(|| format!("reading {}", file.display()))?;
            hash.update(b"\0file\0");
            hash.update(self.relative(&file.to_string_lossy()).as_bytes());
            hash.update(b"\0");
            hash.update(&bytes);
        }
        Ok(hash.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
    }

    pub fn tally(&self) -> Tally {
        Tally {
            executed: self.executed.load(Ordering::Relaxed),
            cached: self.cached.load(Ordering::Relaxed),
            seconds: self.seconds.lock().unwrap().values().fold(0.0, |total, seconds| total + seconds),
        }
    }

    /// ngspice seconds spent on decks whose names start with `prefix` (cache hits cost none).
    pub fn seconds_of(&self, prefix: &str) -> f64 {
        self.seconds
            .lock()
            .unwrap()
            .iter()
            .filter(|(name, _)| name.starts_with(prefix))
            .fold(0.0, |total, (_, seconds)| total + seconds)
    }

    pub fn check_expected(deck: &Deck, values: &Measurements) -> Result<()> {
        let missing: Vec<&str> =
            deck.expects.iter().filter(|name| !values.contains_key(*name)).map(String::as_str).collect();
        if !missing.is_empty() {
            bail!("deck {}: no value for {}", deck.name, missing.join(", "));
        }
        Ok(())
    }

    pub fn run(&self, deck: &Deck) -> Result<Measurements> {
        let key = self.cache_key(deck)?;
        let cache_file = self.cache.join(format!("{key}.meas"));
        if let Ok(text) = std::fs::read_to_string(&cache_file) {
            let values = output::read_cache(&text).with_context(|| format!("cache entry {}", cache_file.display()))?;
            Self::check_expected(deck, &values)?;
            self.cached.fetch_add(1, Ordering::Relaxed);
            return Ok(values);
        }

        let (values, _, folder) = self.execute(deck, &key)?;
        let mut text = String::new();
        for (name, value) in &values {
            text.push_str(&format!("{name} = {value:e}\n"));
        }
        // written whole and renamed, so that a cut-short entry is never read
        let partial = folder.join("cache.meas");
        std::fs::write(&partial, text)?;
        std::fs::rename(&partial, &cache_file)?;
        Ok(values)
    }

    /// Runs a deck in ngspice whether or not the cache holds it, and gives its wall time; the cache
    /// is left as it is.
    pub fn run_timed(&self, deck: &Deck) -> Result<(Measurements, f64)> {
        let key = self.cache_key(deck)?;
        let (values, seconds, _) = self.execute(deck, &key)?;
        Ok((values, seconds))
    }

    /// A run folder of its own for each run: two processes, or two threads of one, that run the
    /// same deck at once (a test and the command it checks, or two tests) never share one.
    fn folder(&self, deck: &Deck, key: &str) -> PathBuf {
        static RUNS: AtomicUsize = AtomicUsize::new(0);
        let count = RUNS.fetch_add(1, Ordering::Relaxed);
        self.runs.join(format!("{}-{}-{}-{count}", deck.name, &key[..12], std::process::id()))
    }

    fn execute(&self, deck: &Deck, key: &str) -> Result<(Measurements, f64, PathBuf)> {
        let folder = self.folder(deck, key);
        let started = Instant::now();
        let child = start_tracked(&folder, true, || {
            std::fs::write(folder.join("deck.sp"), &deck.text)?;
            Command::new("ngspice")
                .args(["-b", "deck.sp"])
                .current_dir(&folder)
                .env("OMP_NUM_THREADS", "1")
                .stdin(Stdio::null())
                .stdout(Stdio::piped())
                .stderr(Stdio::piped())
                .spawn()
                .with_context(|| format!("deck {}: ngspice did not start", deck.name))
        })?;
        let pid = child.id();
        let result = child.wait_with_output();
        untrack(pid)?;
        let result = result.with_context(|| format!("deck {}: ngspice could not be waited for", deck.name))?;
        let seconds = started.elapsed().as_secs_f64();
        *self.seconds.lock().unwrap().entry(deck.name.clone()).or_default() += seconds;
        self.executed.fetch_add(1, Ordering::Relaxed);
        let stdout = String::from_utf8_lossy(&result.stdout);
        let stderr = String::from_utf8_lossy(&result.stderr);
        std::fs::write(folder.join("run.log"), format!("{stdout}\n--- stderr ---\n{stderr}"))?;

        let problems = output::failures(&stdout, &stderr);
        if !problems.is_empty() {
            bail!("deck {} failed ({}): {}", deck.name, folder.display(), problems.join("; "));
        }
        if !result.status.success() {
            bail!("deck {}: ngspice exited with {} ({})", deck.name, result.status, folder.display());
        }
        let mut values = output::read_values(&stdout).with_context(|| format!("deck {}", deck.name))?;
        if let Some(request) = &deck.raw {
            let path = folder.join(&request.file);
            let text = std::fs::read_to_string(&path)
                .with_context(|| format!("deck {}: rawfile {} is missing", deck.name, path.display()))?;
            let data = raw::read_raw(&text).with_context(|| format!("deck {}: {}", deck.name, path.display()))?;
            if !request.series.is_empty() {
                let length = data.points.len();
                let mut columns = vec![("scale".to_string(), 0usize)];
                for name in &request.series {
                    let column = data
                        .variables
                        .iter()
                        .position(|variable| variable.name.eq_ignore_ascii_case(name))
                        .ok_or_else(|| anyhow!("deck {}: the rawfile has no vector {name}", deck.name))?;
                    columns.push((name.clone(), column));
                }
                for (name, column) in columns {
                    values.insert(format!("{name}#points"), length as f64);
                    for (index, row) in data.points.iter().enumerate() {
                        values.insert(format!("{name}#{index}"), row[column]);
                    }
                }
            }
            for (label, time) in &request.times {
                for (node, voltage) in data.voltages_at(*time, 1e-15).with_context(|| format!("deck {}", deck.name))? {
                    values.insert(format!("{label}:{node}"), voltage);
                }
            }
            // the rawfile is bulk data; only what was asked for is kept
            std::fs::remove_file(&path)?;
        }
        Self::check_expected(deck, &values)?;
        Ok((values, seconds, folder))
    }

    /// Runs decks in a pool of `jobs` workers; every deck gets its own result. A progress line
    /// (done, running, failed, of how many) goes to stderr after each deck, headed `label`.
    pub fn run_all(&self, decks: &[Deck], label: &str) -> Result<Vec<Result<Measurements>>> {
        let pool = rayon::ThreadPoolBuilder::new().num_threads(self.jobs).build()?;
        Ok(self.run_in(&pool, decks, label))
    }

    /// `run_all` in a pool that the caller owns.
    pub fn run_in(&self, pool: &rayon::ThreadPool, decks: &[Deck], label: &str) -> Vec<Result<Measurements>> {
        let progress = crate::progress::Progress::new(label, "decks", decks.len());
        pool.install(|| decks.par_iter().map(|deck| progress.track(|| self.run(deck))).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // every file of decks/ is built in, as it stands now
    #[test]
    fn every_template_of_decks_is_built_in() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks");
        let mut files: Vec<String> = std::fs::read_dir(&folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
            .collect();
        files.sort();
        let built: Vec<&str> = TEMPLATES.iter().map(|(file, _)| *file).collect();
        assert_eq!(files, built);
        for (file, text) in TEMPLATES {
            assert_eq!(std::fs::read_to_string(folder.join(file)).unwrap(), text, "{file}");
        }
        assert!(template("nokit.sp").unwrap_err().to_string().contains("linear.sp"));
    }

    #[test]
    fn render_fills_and_refuses() {
        let text = render("a {{x}} b {{ y }}", "t", &[("x", "1".into()), ("y", "2".into())]).unwrap();
        assert_eq!(text, "a 1 b 2");
        assert!(render("a {{x}}", "t", &[]).is_err());
        assert!(render("a", "t", &[("x", "1".into())]).is_err());
        assert!(render("a {{x", "t", &[("x", "1".into())]).is_err());
    }
}
