// `varcx reduce --benchmark`: time of the reduction per net beside linear ngspice on the same net

use super::linear;
use super::run::{net_of, today};
use super::{Setup, check_convolution, convolution_gap, read_case, reduce_models};
use crate::spice::{Deck, Runner, output, start_tracked, untrack};
use anyhow::{Context, Result, anyhow, bail};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

/// Repeats of every timing of a net; the median is reported.
pub const REPEATS: usize = 5;

/// The speed that the pending row brief:reduce-speed holds the reduction to, on both ratios.
pub const GOAL: f64 = 100.0;

/// `varcx reduce` started for one net: the program and its arguments before the net's file.
#[derive(Debug, Clone)]
pub struct Process {
    pub program: PathBuf,
    pub arguments: Vec<String>,
}

impl Process {
    /// This program's `reduce` with the kit, build folder, drivers, corner and pending list of
    /// the benchmark, so that the process reduces each net exactly as the benchmark does.
    pub fn reduce(kit: &str, build: &Path, drivers: &Path, corner: &str, pending: &Path) -> Result<Process> {
        let program = std::env::current_exe().context("the path of this program cannot be read")?;
        let text = |path: &Path| path.display().to_string();
        let arguments = vec![
            "--kit".into(),
            kit.into(),
            "--build".into(),
            text(build),
            "reduce".into(),
            "--drivers".into(),
            text(drivers),
            "--corner".into(),
            corner.into(),
            "--pending".into(),
            text(pending),
        ];
        Ok(Process { program, arguments })
    }

    /// The command line, with NET where the net's file goes.
    pub fn line(&self) -> String {
        format!("varcx {} NET", self.arguments.join(" "))
    }
}

#[derive(Debug, Clone)]
pub struct Timing {
    pub net: String,
    pub nodes: usize,
    /// models and figures, inside this process
    pub reduction: f64,
    /// the check of the closed form against numerical convolution, inside this process
    pub check: f64,
    /// ngspice's own analysis time of the delay and the noise deck
    pub analysis: f64,
    /// `varcx reduce NET` as a process, wall time
    pub process: f64,
    /// ngspice on the delay and the noise deck as processes, wall time
    pub ngspice: f64,
}

impl Timing {
    /// The reduction alone against ngspice's own analysis time.
    pub fn analysis_ratio(&self) -> f64 {
        self.analysis / self.reduction
    }

    /// The whole process against the whole processes.
    pub fn process_ratio(&self) -> f64 {
        self.ngspice / self.process
    }
}

/// Median of a few values; NaN for none.
pub fn median(values: &[f64]) -> f64 {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    match sorted.len() {
        0 => f64::NAN,
        n if n % 2 == 1 => sorted[n / 2],
        n => 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]),
    }
}

/// Index of the least value, the first of equals; a NaN counts as least, so that it cannot hide.
pub fn least(values: &[f64]) -> Option<usize> {
    let mut found: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        match found {
            Some(best) if values[best].is_nan() || !(value.is_nan() || *value < values[best]) => {}
            _ => found = Some(index),
        }
    }
    found
}

/// The machine and its load, for the page.
#[derive(Debug, Clone)]
pub struct Machine {
    pub cores: usize,
    pub processor: String,
    /// load averages over 1, 5 and 15 minutes when the run began and when it ended
    pub load_before: String,
    pub load_after: String,
}

fn processor() -> Result<String> {
    let text = std::fs::read_to_string("/proc/cpuinfo").context("reading /proc/cpuinfo")?;
    text.lines()
        .find_map(|line| line.strip_prefix("model name")?.trim_start().strip_prefix(':'))
        .map(|name| name.trim().to_string())
        .ok_or_else(|| anyhow!("/proc/cpuinfo names no processor model"))
}

fn load() -> Result<String> {
    let text = std::fs::read_to_string("/proc/loadavg").context("reading /proc/loadavg")?;
    let fields: Vec<&str> = text.split_whitespace().take(3).collect();
    if fields.len() < 3 || fields.iter().any(|field| field.parse::<f64>().is_err()) {
        bail!("/proc/loadavg: '{}' holds no three load averages", text.trim());
    }
    Ok(fields.join(", "))
}

/// A whole run of the benchmark.
#[derive(Debug, Clone)]
pub struct Run {
    pub timings: Vec<Timing>,
    /// nets that were not timed, with the error
    pub failures: Vec<(String, String)>,
    pub machine: Machine,
    /// the child command line, with NET for the net
    pub process: String,
    pub seconds: f64,
}

/// Times every case one after the other on this thread, so that the two engines never share a
/// core with other work of ours. A net that does not reduce, whose process fails or whose decks
/// fail is returned by name with its error.
pub fn run(cases: &[PathBuf], setup: &Setup, runner: &Runner, process: &Process) -> Result<Run> {
    let started = Instant::now();
    let cores = std::thread::available_parallelism().map_or(1, |count| count.get());
    let (processor, load_before) = (processor()?, load()?);
    let mut timings = Vec::new();
    let mut failures = Vec::new();
    for (index, case) in cases.iter().enumerate() {
        let name = net_of(case);
        match time_net(case, setup, &runner.runs, process) {
            Ok(timing) => timings.push(timing),
            Err(error) => failures.push((name, format!("{error:#}"))),
        }
        eprintln!("benchmark: {} done ({} failed) of {}", index + 1, failures.len(), cases.len());
    }
    let machine = Machine { cores, processor, load_before, load_after: load()? };
    Ok(Run { timings, failures, machine, process: process.line(), seconds: started.elapsed().as_secs_f64() })
}

/// Starts a program in the same way for both engines (standard input closed, output through
/// pipes, one thread for OpenMP), waits for it and gives its wall time from the start to the
/// exit, with its output. The run is tracked under `folder`, so that an interrupt stops it.
fn timed(folder: &Path, mut command: Command) -> Result<(f64, String, String)> {
    command.env("OMP_NUM_THREADS", "1").stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped());
    let name = command.get_program().to_string_lossy().to_string();
    let started = Instant::now();
    let child = start_tracked(folder, false, || command.spawn().with_context(|| format!("{name} did not start")))?;
    let pid = child.id();
    let result = child.wait_with_output();
    let seconds = started.elapsed().as_secs_f64();
    untrack(pid)?;
    let result = result.with_context(|| format!("{name} could not be waited for"))?;
    let stdout = String::from_utf8_lossy(&result.stdout).to_string();
    let stderr = String::from_utf8_lossy(&result.stderr).to_string();
    if !result.status.success() {
        let last = stderr.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("");
        bail!("{name} exited with {}: {last}", result.status);
    }
    Ok((seconds, stdout, stderr))
}

/// One ngspice run of a deck written in `folder`: wall time and ngspice's own analysis time.
pub fn run_deck(folder: &Path, deck: &Deck) -> Result<(f64, f64)> {
    let file = format!("{}.sp", deck.name);
    let mut command = Command::new("ngspice");
    command.args(["-b", &file]).current_dir(folder);
    let (seconds, stdout, stderr) = timed(folder, command).with_context(|| format!("deck {}", deck.name))?;
    std::fs::write(folder.join(format!("{}.log", deck.name)), format!("{stdout}\n--- stderr ---\n{stderr}"))?;
    let problems = output::failures(&stdout, &stderr);
    if !problems.is_empty() {
        bail!("deck {} failed ({}): {}", deck.name, folder.display(), problems.join("; "));
    }
    let values = output::read_values(&stdout).with_context(|| format!("deck {}", deck.name))?;
    Runner::check_expected(deck, &values)?;
    let analysis = output::analysis_seconds(&stdout).with_context(|| format!("deck {}", deck.name))?;
    Ok((seconds, analysis))
}

/// Times one net: the reduction inside this process, then in each repeat `varcx reduce NET`,
/// the delay deck and the noise deck as processes.
pub fn time_net(case: &Path, setup: &Setup, runs: &Path, process: &Process) -> Result<Timing> {
    let network = read_case(case)?;
    let (mut seconds, mut checks) = (Vec::new(), Vec::new());
    let mut reduction = None;
    for _ in 0..REPEATS {
        let started = Instant::now();
        let mut found = reduce_models(&network, setup)?;
        let reduced = Instant::now();
        found.convolution_gap = convolution_gap(&found, setup);
        checks.push(reduced.elapsed().as_secs_f64());
        seconds.push((reduced - started).as_secs_f64());
        check_convolution(&network.name, found.convolution_gap)?;
        reduction = Some(found);
    }
    let reduction = reduction.expect("REPEATS is above zero");

    // the decks and the net are on disk before any run is timed
    let folder = runs.join(format!("benchmark-{}-{}", network.name, std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let decks = linear::decks(&network, case, &reduction, setup)?;
    for deck in &decks {
        std::fs::write(folder.join(format!("{}.sp", deck.name)), &deck.text)?;
    }
    let (mut processes, mut walls, mut analyses) = (Vec::new(), Vec::new(), Vec::new());
    for _ in 0..REPEATS {
        let mut command = Command::new(&process.program);
        command.args(&process.arguments).arg(case);
        let (elapsed, _, _) =
            timed(&folder, command).with_context(|| format!("{} {}", process.line(), case.display()))?;
        processes.push(elapsed);
        let (mut wall, mut analysis) = (0.0, 0.0);
        for deck in &decks {
            let (elapsed, own) = run_deck(&folder, deck)?;
            wall += elapsed;
            analysis += own;
        }
        walls.push(wall);
        analyses.push(analysis);
    }
    Ok(Timing {
        net: network.name.clone(),
        nodes: network.nodes.len(),
        reduction: median(&seconds),
        check: median(&checks),
        analysis: median(&analyses),
        process: median(&processes),
        ngspice: median(&walls),
    })
}

/// Median, least (with its net) and count at the goal or above of one ratio over the nets.
fn spread(timings: &[Timing], ratio: fn(&Timing) -> f64) -> (f64, Option<(f64, &str)>, usize) {
    let values: Vec<f64> = timings.iter().map(ratio).collect();
    let lowest = least(&values).map(|index| (values[index], timings[index].net.as_str()));
    (median(&values), lowest, values.iter().filter(|value| **value >= GOAL).count())
}

/// The results page.
pub fn page(run: &Run, command: &str, version: &str) -> String {
    let Run { timings, failures, machine, process, seconds } = run;
    let mut out = String::new();
    let _ = writeln!(out, "<!-- generated by `{command}`; do not edit -->");
    let _ = writeln!(out, "# Reduction against linear ngspice, time per net\n");
    let _ = writeln!(
        out,
        "Written by `{command}` on {} with {version}, in {seconds:.0} s. The machine has {} cores ({}). Its load \
         averages over 1, 5 and 15 minutes were {} when the run began and {} when it ended. This run keeps one \
         core busy, so the load above 1 is other work that shared the machine. Every net was timed in two ways, {REPEATS} times each, and the median of each \
         figure is given.\n",
        today(),
        machine.cores,
        machine.processor,
        machine.load_before,
        machine.load_after
    );
    let _ = writeln!(
        out,
        "The analysis ratio sets the reduction alone against ngspice's own analysis time. The reduction is \
         everything that a delay calculator would take from `varcx reduce`: moments by MNA and path tracing, the \
         two-pole fits, the Arnoldi models raised until they settle, delay, slew and glitch figures and the pi \
         model, timed inside this process on one thread once the net has been read. The check of the closed form \
         against numerical convolution, which `varcx reduce` runs on every settled model, is timed apart and is \
         not in this ratio. ngspice's time is the \"Total analysis time\" that `rusage time` prints at the end of \
         the delay deck and of the noise deck of `varcx reduce --compare`, summed over the two. In ngspice 45 that \
         is the user processor time of its analyses, while the reduction's is wall time, which on one thread is \
         never less than its processor time.\n"
    );
    let _ = writeln!(
        out,
        "The process ratio sets the whole process against the whole process: `{process}` against ngspice in batch \
         mode on each of the two decks, summed. Both are started by this run in the same way, with standard input \
         closed, output read through pipes and OMP_NUM_THREADS=1, and timed from the start to the exit. The net \
         file and the decks are on disk before. The varcx process reads the net, the Liberty header, the drivers \
         and the pending list, reduces, runs the convolution check and prints its report. In each repeat the \
         varcx process ran first, then the delay deck, then the noise deck, and nothing else of ours ran \
         meanwhile.\n"
    );
    let (analysis_median, analysis_least, analysis_fast) = spread(timings, Timing::analysis_ratio);
    let (process_median, process_least, process_fast) = spread(timings, Timing::process_ratio);
    let lowest =
        |found: Option<(f64, &str)>| found.map_or("-".to_string(), |(value, net)| format!("{value:.0} ({net})"));
    let _ = writeln!(out, "Nets timed: {} of {}.\n", timings.len(), timings.len() + failures.len());
    let _ = writeln!(out, "| figure | analysis ratio | process ratio |\n|---|---|---|");
    let _ = writeln!(out, "| median | {analysis_median:.0} | {process_median:.0} |");
    let _ = writeln!(out, "| least | {} | {} |", lowest(analysis_least), lowest(process_least));
    let _ = writeln!(
        out,
        "| nets at {GOAL:.0} times or more | {analysis_fast} of {} | {process_fast} of {} |",
        timings.len(),
        timings.len()
    );
    let _ = writeln!(
        out,
        "\n| net | nodes | reduction (ms) | convolution check (ms) | ngspice analysis (ms) | analysis ratio | \
         varcx process (ms) | ngspice processes (ms) | process ratio |\n|---|---|---|---|---|---|---|---|---|"
    );
    for timing in timings {
        let _ = writeln!(
            out,
            "| {} | {} | {:.2} | {:.2} | {:.0} | {:.0} | {:.1} | {:.0} | {:.0} |",
            timing.net,
            timing.nodes,
            timing.reduction * 1e3,
            timing.check * 1e3,
            timing.analysis * 1e3,
            timing.analysis_ratio(),
            timing.process * 1e3,
            timing.ngspice * 1e3,
            timing.process_ratio()
        );
    }
    if !failures.is_empty() {
        let _ = writeln!(out, "\nNets not timed:\n\n| net | error |\n|---|---|");
        for (net, error) in failures {
            let _ = writeln!(out, "| {net} | {} |", error.replace('|', "/"));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_of_odd_even_and_none_in_both_orders() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), 2.0);
        assert_eq!(median(&[2.0, 1.0, 3.0]), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]), 2.5);
        assert_eq!(median(&[2.0, 3.0, 1.0, 4.0]), 2.5);
        assert!(median(&[]).is_nan());
    }

    #[test]
    fn least_in_both_orders_and_a_nan_wins() {
        assert_eq!(least(&[5.0, 2.0, 9.0]), Some(1));
        assert_eq!(least(&[9.0, 2.0, 5.0]), Some(1));
        assert_eq!(least(&[2.0, 5.0]), Some(0));
        assert_eq!(least(&[5.0, 2.0]), Some(1));
        assert_eq!(least(&[3.0, f64::NAN, 1.0]), Some(1));
        assert_eq!(least(&[1.0, f64::NAN]), Some(1));
        assert_eq!(least(&[]), None);
    }

    fn timing(net: &str, reduction: f64, analysis: f64, process: f64, ngspice: f64) -> Timing {
        Timing { net: net.into(), nodes: 63, reduction, check: 2e-3, analysis, process, ngspice }
    }

    fn sample(timings: Vec<Timing>) -> Run {
        Run {
            timings,
            failures: vec![("bad".into(), "no settle".into())],
            machine: Machine {
                cores: 8,
                processor: "a test processor".into(),
                load_before: "1.00, 2.00, 3.00".into(),
                load_after: "4.00, 5.00, 6.00".into(),
            },
            process: "varcx reduce NET".into(),
            seconds: 12.0,
        }
    }

    #[test]
    fn page_names_the_least_of_each_ratio_in_both_orders() {
        // fast in analysis and slow as a process, and the other way round
        let first = timing("first", 1e-3, 0.3, 20e-3, 0.4);
        let second = timing("second", 10e-3, 0.5, 10e-3, 0.6);
        for order in [[&first, &second], [&second, &first]] {
            let run = sample(order.iter().map(|timing| (*timing).clone()).collect());
            let text = page(&run, "varcx reduce", "ngspice-45");
            assert!(text.contains("| least | 50 (second) | 20 (first) |"), "{text}");
            assert!(text.contains("| median | 175 | 40 |"), "{text}");
            assert!(text.contains("| nets at 100 times or more | 1 of 2 | 0 of 2 |"), "{text}");
            assert!(text.contains("Nets timed: 2 of 3."), "{text}");
            assert!(text.contains("| bad | no settle |"), "{text}");
            assert!(text.contains("| second | 63 | 10.00 | 2.00 | 500 | 50 | 10.0 | 600 | 60 |"), "{text}");
        }
    }

    #[test]
    fn goal_is_met_at_exactly_one_hundred_times() {
        // powers of two, so that the quotients are exact
        let unit = 2f64.powi(-10);
        let at = timing("at", unit, 100.0 * unit, unit, 100.0 * unit);
        let below = timing("below", unit, 99.99 * unit, unit, 99.99 * unit);
        let text = page(&sample(vec![at, below]), "varcx reduce", "ngspice-45");
        assert!(text.contains("| nets at 100 times or more | 1 of 2 | 1 of 2 |"), "{text}");
    }

    #[test]
    fn ratios_of_one_net_against_the_quotients_of_its_page_figures() {
        // M7_L400_S1p5_A2 on the committed page: 824 ms / 20.62 ms = 39.96, 871 ms / 26.3 ms = 33.12
        let net = Timing {
            net: "M7_L400_S1p5_A2".into(),
            nodes: 243,
            reduction: 20.62e-3,
            check: 10.19e-3,
            analysis: 824e-3,
            process: 26.3e-3,
            ngspice: 871e-3,
        };
        assert!((net.analysis_ratio() - 39.96).abs() < 0.005, "{}", net.analysis_ratio());
        assert!((net.process_ratio() - 33.12).abs() < 0.005, "{}", net.process_ratio());
        let text = page(&sample(vec![net]), "varcx reduce", "ngspice-45");
        assert!(text.contains("| M7_L400_S1p5_A2 | 243 | 20.62 | 10.19 | 824 | 40 | 26.3 | 871 | 33 |"), "{text}");
    }
}
