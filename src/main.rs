use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};
use std::path::PathBuf;
use varcx::bench;
use varcx::charlib::{self, write::Library};
use varcx::kit::{Corner, Kit, prepare};
use varcx::netgen;
use varcx::reduce::{self, Drivers};
use varcx::sense;
use varcx::spice::Runner;
use varcx::tech::Tech;

#[derive(Parser)]
#[command(name = "varcx", about = "Coupled RC clock nets in ASAP7, their reduced models and ngspice reference data")]
struct Cli {
    /// process kit (only asap7 is on this machine)
    #[arg(long, default_value = "asap7", global = true)]
    kit: String,
    /// build folder for netlists, runs, the cache and libraries
    #[arg(long, default_value = "build", global = true)]
    build: PathBuf,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Characterise cells at one corner and write build/lib/CORNER/varcx_asap7_CORNER.lib
    Charlib {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// cells to characterise (default: BUFx4 and ICGx2)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// ngspice runs at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Prepare kit cell netlists for ngspice in build/netlists
    Prepare { cells: Vec<String> },
    /// Write coupled RC ladders, one net per file (default: the plan's sweep and the CI pair)
    Nets {
        /// layers of the grid (default M3,M5,M7)
        #[arg(long, value_delimiter = ',')]
        layers: Vec<String>,
        /// lengths of the grid in um (default 20,50,100,200,400)
        #[arg(long, value_delimiter = ',', allow_negative_numbers = true)]
        lengths: Vec<f64>,
        /// spacings of the grid as multiples of the layer's minimum spacing (default 1.0,1.5)
        #[arg(long, value_delimiter = ',', allow_negative_numbers = true)]
        spacings: Vec<f64>,
        /// aggressor counts of the grid (default 1,2)
        #[arg(long, value_delimiter = ',', allow_negative_numbers = true)]
        aggressors: Vec<u8>,
        /// one more net, LAYER:LENGTH:S1[:S2], for example M3:50:1.0:1.5
        #[arg(long = "net")]
        nets: Vec<String>,
        #[arg(long, default_value = "tests/cases")]
        out: PathBuf,
        /// compare with the files in --out instead of writing, run OpenRCX on every distinct layer
        /// and spacing, and fail on any difference
        #[arg(long)]
        check: bool,
        /// the pending list, whose rows brief:netgen/openrcx/NET name the nets that differ from
        /// OpenRCX's lookup by more than 2%
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Print the per-layer wire R and C table (markdown) from the platform files
    Tech {
        /// compare with this committed table instead of printing, and fail where it differs
        #[arg(long)]
        check: Option<PathBuf>,
    },
    /// Reduce nets and, with --compare, check the models against linear ngspice runs
    Reduce {
        /// net files from tests/cases
        cases: Vec<PathBuf>,
        /// every net of the default sweep in tests/cases, after the named ones
        #[arg(long)]
        sweep: bool,
        /// the linear drivers (TOML); the options below override single values
        #[arg(long, default_value = "tests/cases/linear_drivers.toml")]
        drivers: PathBuf,
        #[arg(long, allow_negative_numbers = true)]
        victim_ohm: Option<f64>,
        #[arg(long, allow_negative_numbers = true)]
        victim_hold_ohm: Option<f64>,
        #[arg(long, allow_negative_numbers = true)]
        victim_ramp_ps: Option<f64>,
        #[arg(long, allow_negative_numbers = true)]
        aggressor_ohm: Option<f64>,
        #[arg(long, allow_negative_numbers = true)]
        aggressor_ramp_ps: Option<f64>,
        /// corner whose header gives the supply and the thresholds
        #[arg(long, default_value = "tt")]
        corner: String,
        /// run the linear ngspice reference of every net and fail where a bound is missed
        #[arg(long)]
        compare: bool,
        /// write the comparison summary (markdown) to this file
        #[arg(long, requires = "compare")]
        write: Option<PathBuf>,
        /// ngspice runs at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// the pending list; a net with a row brief:reduce/NET there is a listed miss
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// time the reduction of every net against its linear ngspice run, one net at a time on
        /// one thread, and write the results page (markdown) to this file
        #[arg(long, conflicts_with_all = ["compare", "jobs", "victim_ohm", "victim_hold_ohm", "victim_ramp_ps",
            "aggressor_ohm", "aggressor_ramp_ps"])]
        benchmark: Option<PathBuf>,
    },
    /// Run the transistor-level testbench on nets at one corner: worst patterns and skews from
    /// the reduced model, confirmed by ngspice
    Bench {
        /// net files from tests/cases
        cases: Vec<PathBuf>,
        /// the default validation set (M3, M5 and M7 at 50 and 200 um, 1.0x and 1.5x, one and two
        /// aggressors), after the named nets
        #[arg(long)]
        validation: bool,
        /// the corners, one after the other (--corner tt --corner ff)
        #[arg(long, default_value = "tt")]
        corner: Vec<String>,
        /// write the results page (markdown) of each corner to this file; {corner} in the path
        /// names the corner, and must be there when several are benched
        #[arg(long)]
        write: Option<PathBuf>,
        /// write the page of both driver models against the testbench (markdown) of each corner
        /// to this file, {corner} as for --write
        #[arg(long)]
        drivers_page: Option<PathBuf>,
        /// write the accuracy gates' page of every corner (markdown) to this file
        #[arg(long)]
        accuracy: Option<PathBuf>,
        /// fail on any comparison past the specification's bounds and on any failed net, listed
        /// or not, as CI does on the CI pair
        #[arg(long)]
        gate: bool,
        /// ngspice runs at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// the pending list; a net with a row brief:bench/NET there is a listed miss
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Build the current-source driver models of ICGx2 and BUFx4 at one corner (output current
    /// tables, output and Miller capacitances, the sink clock pins, the stage input recorded on
    /// each layer's training loads) and print them
    Drivers {
        /// nets from tests/cases on which the second simulation (the tables as XSPICE table2d
        /// sources driving the full ladder in ngspice) checks varcx's solver; it fails where they
        /// differ by more than 0.5 ps or 1 mV
        cases: Vec<PathBuf>,
        #[arg(long, default_value = "tt")]
        corner: String,
        /// layers whose training loads record the stage inputs (default: those of the nets, or
        /// M3,M5,M7)
        #[arg(long, value_delimiter = ',')]
        layers: Vec<String>,
        /// ngspice runs at once (default: the number of cores)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Run the sense check on the worst delay points that `varcx bench` wrote
    Sense {
        /// files build/bench/CORNER/NET.toml
        reports: Vec<PathBuf>,
    },
    /// Print what the corner's shipped Liberty header sets
    Header {
        #[arg(long, default_value = "tt")]
        corner: String,
    },
}

// The grid of the given axes (defaults elsewhere) and the --net extras, with the arguments that
// name them; no argument at all is the default sweep.
fn sweep(
    layers: Vec<String>,
    lengths: Vec<f64>,
    spacings: Vec<f64>,
    aggressors: Vec<u8>,
    nets: Vec<String>,
) -> Result<(Vec<netgen::NetSpec>, Vec<String>)> {
    let list = |values: Vec<String>| values.join(",");
    let mut arguments = Vec::new();
    let grid_given = !(layers.is_empty() && lengths.is_empty() && spacings.is_empty() && aggressors.is_empty());
    if !grid_given && nets.is_empty() {
        return Ok((netgen::default_sweep(), arguments));
    }
    let mut specs = Vec::new();
    if grid_given {
        let layers = if layers.is_empty() { netgen::LAYERS.map(String::from).to_vec() } else { layers };
        let lengths = if lengths.is_empty() { netgen::LENGTHS_UM.to_vec() } else { lengths };
        let spacings = if spacings.is_empty() { netgen::SPACINGS.to_vec() } else { spacings };
        let aggressors = if aggressors.is_empty() { netgen::AGGRESSORS.to_vec() } else { aggressors };
        arguments.push(format!("--layers {}", list(layers.clone())));
        arguments.push(format!("--lengths {}", list(lengths.iter().map(f64::to_string).collect())));
        arguments.push(format!("--spacings {}", list(spacings.iter().map(f64::to_string).collect())));
        arguments.push(format!("--aggressors {}", list(aggressors.iter().map(u8::to_string).collect())));
        specs = netgen::grid(&layers, &lengths, &spacings, &aggressors);
    }
    for net in nets {
        specs.push(netgen::NetSpec::parse(&net)?);
        arguments.push(format!("--net {net}"));
    }
    Ok((specs, arguments))
}

const DEFAULT_CELLS: [&str; 2] = ["BUFx4_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"];

fn main() -> Result<()> {
    let cli = Cli::parse();
    varcx::spice::stop_runs_on_interrupt()?;
    let kit = Kit::locate(&cli.kit)?;
    match cli.command {
        Command::Charlib { corner, cells, jobs } => {
            let corner = Corner::parse(&corner)?;
            let cells: Vec<String> =
                if cells.is_empty() { DEFAULT_CELLS.iter().map(|cell| cell.to_string()).collect() } else { cells };
            let jobs =
                jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1));
            let setup = charlib::Setup::new(kit, corner, &cells, &cli.build)?;
            let runner = Runner::new(&cli.build, jobs)?;
            let result = charlib::characterise(&setup, &runner, &cells)?;
            let command = format!("varcx charlib --corner {} --cells {}", corner.name(), cells.join(","));
            let library = Library { corner, header: &setup.header, axes: &setup.axes, command };
            let text = library.text(&result)?;
            let folder = cli.build.join("lib").join(corner.name());
            std::fs::create_dir_all(&folder)?;
            let path = folder.join(format!("varcx_asap7_{}.lib", corner.name()));
            std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
            println!("{:<24} {:>10} {:>12}", "cell", "analyses", "core-hours");
            for cell in &result {
                println!("{:<24} {:>10} {:>12.4}", cell.spec.name, cell.runs, cell.seconds / 3600.0);
            }
            println!("wrote {}", path.display());
        }
        Command::Prepare { cells } => {
            let prepared = prepare::prepare_cells(&kit, &cells, &cli.build)?;
            for cell in &cells {
                println!("{}", prepared[cell].0.display());
            }
        }
        Command::Nets { layers, lengths, spacings, aggressors, nets, out, check, pending } => {
            let tech = Tech::read(&kit)?;
            let (specs, arguments) = sweep(layers, lengths, spacings, aggressors, nets)?;
            let whole = arguments.is_empty();
            let command = netgen::command_line(&arguments);
            let built = netgen::build_all(&tech, &specs, &command)?;
            let rows: Vec<String> = built.iter().filter_map(netgen::Net::openrcx_row).collect();
            for row in &rows {
                println!("beyond 2% of OpenRCX's lookup, to be listed in {}: {row}", pending.display());
            }
            if check {
                let mut problems = netgen::check(&built, &out, whole)?;
                let listed = std::fs::read_to_string(&pending)
                    .with_context(|| format!("pending list {} is missing", pending.display()))?;
                problems.extend(netgen::check_pending(&built, &listed, whole));
                let mut layer_names: Vec<&str> = built.iter().map(|net| net.spec.layer.as_str()).collect();
                layer_names.sort();
                layer_names.dedup();
                for name in layer_names {
                    problems.extend(netgen::check_setrc_total(tech.layer(name)?)?);
                }
                let (lines, missed) =
                    netgen::compare_with_openrcx(&tech, &kit.flow_home, &built, &cli.build.join("openrcx"))?;
                for line in &lines {
                    println!("{line}");
                }
                problems.extend(missed);
                for problem in &problems {
                    println!("{problem}");
                }
                if !problems.is_empty() {
                    bail!("{} problems with the {} nets of `{command}`", problems.len(), built.len());
                }
                println!(
                    "{} nets in {} match `{command}`; OpenRCX agrees with our reading of its lookup at {} values; \
                     {} nets beyond 2% of it are listed",
                    built.len(),
                    out.display(),
                    lines.len(),
                    rows.len()
                );
            } else {
                let written = netgen::write(&built, &out)?;
                println!(
                    "wrote {} nets to {}; {} beyond 2% of OpenRCX's lookup",
                    written.len(),
                    out.display(),
                    rows.len()
                );
            }
        }
        Command::Tech { check } => {
            let tech = Tech::read(&kit)?;
            let text = tech.table("varcx tech > doc/results/layer_rc.md")?;
            match check {
                None => print!("{text}"),
                Some(path) => {
                    let committed =
                        std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
                    if committed != text {
                        bail!("{} differs from what `varcx tech` writes now; regenerate it", path.display());
                    }
                    println!("{} is up to date", path.display());
                }
            }
        }
        Command::Reduce {
            cases,
            sweep,
            drivers,
            victim_ohm,
            victim_hold_ohm,
            victim_ramp_ps,
            aggressor_ohm,
            aggressor_ramp_ps,
            corner,
            compare,
            write,
            jobs,
            pending,
            benchmark,
        } => {
            let drivers_file = drivers;
            let mut drivers = Drivers::read(&drivers_file)?;
            let overrides = [
                (&mut drivers.victim.resistance_ohm, victim_ohm),
                (&mut drivers.victim.hold_ohm, victim_hold_ohm),
                (&mut drivers.victim.ramp_ps, victim_ramp_ps),
                (&mut drivers.aggressor.resistance_ohm, aggressor_ohm),
                (&mut drivers.aggressor.ramp_ps, aggressor_ramp_ps),
            ];
            for (field, value) in overrides {
                if let Some(value) = value {
                    *field = value;
                }
            }
            let corner = Corner::parse(&corner)?;
            let setup = reduce::Setup::new(&kit.header(corner)?, drivers)?;
            let mut cases = cases;
            if sweep {
                cases.extend(
                    netgen::default_sweep()
                        .iter()
                        .map(|spec| PathBuf::from("tests/cases").join(format!("{}.sp", spec.name()))),
                );
            }
            if cases.is_empty() {
                bail!("name the nets to reduce, or give --sweep");
            }
            let jobs =
                jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1));
            let mut arguments: Vec<String> = std::env::args().skip(1).collect();
            arguments.insert(0, "varcx".into());
            let command = arguments.join(" ");
            if let Some(path) = benchmark {
                let runner = Runner::new(&cli.build, 1)?;
                let process =
                    reduce::benchmark::Process::reduce(&cli.kit, &cli.build, &drivers_file, corner.name(), &pending)?;
                let run = reduce::benchmark::run(&cases, &setup, &runner, &process)?;
                let version = runner.version.trim_start_matches('*').split(':').next().unwrap_or("").trim();
                let page = reduce::benchmark::page(&run, &command, version);
                std::fs::write(&path, &page).with_context(|| format!("writing {}", path.display()))?;
                print!("{page}");
                println!("wrote {}", path.display());
                return Ok(());
            }
            let options = reduce::run::Options {
                compare,
                write: write.as_deref(),
                jobs,
                build: &cli.build,
                pending: Some(&pending),
                command: &command,
            };
            reduce::run::run(&cases, &setup, &options)?;
        }
        Command::Drivers { cases, corner, layers, jobs } => {
            let corner = Corner::parse(&corner)?;
            let jobs =
                jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1));
            let tech = Tech::read(&kit)?;
            let (loaded, unread) = bench::run::load(&tech, &cases);
            if let Some(failure) = unread.first() {
                bail!("{}", failure.text);
            }
            let mut layers = layers;
            if layers.is_empty() {
                for net in &loaded {
                    if !layers.contains(&net.layer) {
                        layers.push(net.layer.clone());
                    }
                }
            }
            if layers.is_empty() {
                layers = vec!["M3".into(), "M5".into(), "M7".into()];
            }
            let context = bench::Context::new(&kit, corner, &cli.build, tech)?;
            let runner = Runner::new(&cli.build, jobs)?;
            let states = bench::run::States::run(&context, &runner)?;
            let models = varcx::driver::build(&context, &runner, &states, &layers, jobs)?;
            println!("{}", varcx::driver::report::summary(&models));
            if !loaded.is_empty() {
                let mut rows = Vec::new();
                for net in &loaded {
                    let drivers = bench::model::CurrentDrivers::of(&models, &net.layer)?;
                    rows.extend(varcx::driver::table2d::compare(&context, &runner, &net.case, &net.network, &drivers)?);
                }
                let (table, misses) = varcx::driver::table2d::table(&rows);
                println!(
                    "varcx's solver on the reduced net against the tables as table2d sources on the full ladder:\n\n{table}"
                );
                if !misses.is_empty() {
                    bail!(
                        "the two simulations of the current-source model differ past their bounds:\n{}",
                        misses.join("\n")
                    );
                }
                println!("the two simulations agree within 0.5 ps and 1 mV on all {} figures", rows.len());
            }
        }
        Command::Bench { cases, validation, corner, write, drivers_page, accuracy, gate, jobs, pending } => {
            let corners = corner.iter().map(|name| Corner::parse(name)).collect::<Result<Vec<_>>>()?;
            let several = corners.len() > 1;
            for (flag, path) in [("--write", &write), ("--drivers-page", &drivers_page)] {
                if let Some(path) = path
                    && several
                    && !path.to_string_lossy().contains("{corner}")
                {
                    bail!("{flag} {} must hold {{corner}} when several corners are benched", path.display());
                }
            }
            let per_corner = |path: &Option<PathBuf>, corner: Corner| {
                path.as_ref().map(|path| PathBuf::from(path.to_string_lossy().replace("{corner}", corner.name())))
            };
            let mut cases = cases;
            if validation {
                cases.extend(
                    netgen::validation_set().iter().map(|name| PathBuf::from("tests/cases").join(format!("{name}.sp"))),
                );
            }
            if cases.is_empty() {
                bail!("name the nets to bench, or give --validation");
            }
            let jobs =
                jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1));
            let mut arguments: Vec<String> = std::env::args().skip(1).collect();
            arguments.insert(0, "varcx".into());
            let command = arguments.join(" ");
            let limits = bench::gate::Limits::read(std::path::Path::new("signoff/varcx.limits.toml"))?;
            // every net is read before anything is prepared or run, so a bad input shows at once
            let tech = Tech::read(&kit)?;
            let (loaded, unread) = bench::run::load(&tech, &cases);
            for failure in &unread {
                eprintln!("bench: FAILED {}: {}", failure.net, failure.text);
            }
            if loaded.is_empty() {
                bail!("none of the {} nets can be read, so nothing is benched", cases.len());
            }
            let runner = Runner::new(&cli.build, jobs)?;
            let listed = reduce::run::listed_nets(Some(&pending), "bench")?;
            let mut unlisted = 0;
            let mut corner_runs = Vec::new();
            let mut comparisons = Vec::new();
            let mut gate_failures = Vec::new();
            for corner in &corners {
                let corner = *corner;
                let before = runner.tally();
                let context = bench::Context::new(&kit, corner, &cli.build, tech.clone())?;
                let bench::run::Benched { layers, models, results, mut failures } =
                    bench::run::bench(&context, &runner, &loaded, jobs)?;
                failures.extend(
                    unread
                        .iter()
                        .map(|failure| bench::run::Failure { net: failure.net.clone(), text: failure.text.clone() }),
                );
                failures.sort_by(|a, b| a.net.cmp(&b.net));
                let folder = cli.build.join("bench").join(corner.name());
                println!("{}", bench::report::fits(&layers));
                for result in &results {
                    println!("{}", bench::report::net(result));
                    bench::report::write_worst(result, corner.name(), context.input_slew, &folder)?;
                }
                let tally = runner.tally().since(&before);
                let points: usize = results.iter().map(|result| result.points).sum();
                println!(
                    "bench at {}: {} nets, {points} ngspice points in {} decks run and {} from the cache, {:.1} core-minutes",
                    corner.name(),
                    results.len(),
                    tally.executed,
                    tally.cached,
                    tally.seconds / 60.0
                );
                if let Some(path) = per_corner(&write, corner) {
                    let run = bench::report::Run {
                        command: &command,
                        version: &runner.version,
                        seconds: tally.seconds,
                        executed: tally.executed,
                        cached: tally.cached,
                    };
                    let page = bench::report::page(corner.name(), &layers, &results, &failures, &run);
                    std::fs::write(&path, page).with_context(|| format!("writing {}", path.display()))?;
                    println!("wrote {}", path.display());
                }
                if let Some(path) = per_corner(&drivers_page, corner) {
                    let run = varcx::driver::report::Run { command: &command, version: &runner.version };
                    let page = varcx::driver::report::page(&models, &results, &failures, &run);
                    std::fs::write(&path, page).with_context(|| format!("writing {}", path.display()))?;
                    println!("wrote {}", path.display());
                }
                // a failed net leaves no worst points behind for the sense check
                for failure in &failures {
                    let stale = folder.join(format!("{}.toml", failure.net));
                    if stale.exists() {
                        std::fs::remove_file(&stale)?;
                    }
                }
                for failure in &failures {
                    let is_listed =
                        listed.contains(&failure.net) || listed.contains(&format!("{}/{}", corner.name(), failure.net));
                    println!(
                        "{} {} at {}: {}",
                        if is_listed { "listed miss" } else { "FAILED" },
                        failure.net,
                        corner.name(),
                        failure.text
                    );
                    if !is_listed {
                        unlisted += 1;
                    }
                }
                println!(
                    "bench at {}: {} of {} nets done, {} failed",
                    corner.name(),
                    results.len(),
                    cases.len(),
                    failures.len()
                );
                for result in &results {
                    comparisons.extend(bench::accuracy::current_source(result, corner.name())?);
                    comparisons.extend(bench::accuracy::playback(result, corner.name())?);
                }
                gate_failures.extend(failures.iter().map(|failure| (corner, failure.net.clone())));
                let failed = failures.iter().map(|failure| (failure.net.clone(), failure.text.clone())).collect();
                corner_runs.push(bench::accuracy::CornerRun { corner, results, failures: failed, tally });
            }

            // the gates
            let verdicts = bench::gate::judge(&comparisons, &limits)?;
            println!("{}", bench::gate::table(&verdicts));
            let misses = bench::gate::misses(&verdicts);
            let listed_gates = reduce::run::listed_nets(Some(&pending), "gates")?;
            let mut unlisted_misses = 0;
            for miss in &misses {
                let key = miss.split_whitespace().next().unwrap_or_default();
                let is_listed = !gate && listed_gates.iter().any(|row| key == format!("brief:gates/{row}"));
                println!("{} {miss}", if is_listed { "listed gate miss" } else { "GATE MISSED" });
                if !is_listed {
                    unlisted_misses += 1;
                }
            }
            if let Some(path) = accuracy {
                let total = runner.tally();
                let run = bench::report::Run {
                    command: &command,
                    version: &runner.version,
                    seconds: total.seconds,
                    executed: total.executed,
                    cached: total.cached,
                };
                let page = bench::accuracy::page(&corner_runs, &verdicts, &misses, &run)?;
                std::fs::write(&path, page).with_context(|| format!("writing {}", path.display()))?;
                println!("wrote {}", path.display());
            }
            for corner_run in &corner_runs {
                println!(
                    "bench stage at {}: {} decks run, {} from the cache, {:.1} core-minutes",
                    corner_run.corner.name(),
                    corner_run.tally.executed,
                    corner_run.tally.cached,
                    corner_run.tally.seconds / 60.0
                );
            }
            if gate && !gate_failures.is_empty() {
                let names: Vec<String> =
                    gate_failures.iter().map(|(corner, net)| format!("{net} at {}", corner.name())).collect();
                bail!("the gates have no figures of {}, which failed", names.join(", "));
            }
            if unlisted > 0 {
                bail!("{unlisted} nets failed and are not on the pending list");
            }
            if unlisted_misses > 0 {
                bail!(
                    "{unlisted_misses} comparisons missed the specification's bounds{}",
                    if gate { "" } else { " and are not on the pending list" }
                );
            }
        }
        Command::Sense { reports } => {
            let runner = Runner::new(&cli.build, 2)?;
            sense::run(&kit, &runner, &cli.build, &reports)?;
        }
        Command::Header { corner } => {
            let corner = Corner::parse(&corner)?;
            println!("{:#?}", kit.header(corner)?);
        }
    }
    Ok(())
}
