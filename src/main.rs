use anyhow::Result;
use clap::builder::RangedU64ValueParser;
use clap::{Args, Parser, Subcommand};
use std::path::PathBuf;
use varcx::kit::{Corner, Kit, prepare};
use varcx::spice::Runner;
use varcx::{bench, charlib, netgen, reduce, sense, tech};

/// A job count: zero is refused, because a pool of no threads is taken as one a core.
fn job_count() -> RangedU64ValueParser<usize> {
    RangedU64ValueParser::<usize>::new().range(1..)
}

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
        /// corner to characterise
        #[arg(long, default_value = "tt")]
        corner: String,
        /// cells to characterise (default: BUFx4 and ICGx2)
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// ngspice runs at once, one or more (default: the number of cores)
        #[arg(long, value_parser = job_count())]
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
        /// folder of the net files, written or, with --check, compared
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
    Reduce(ReduceArgs),
    /// Run the transistor-level testbench on nets at each corner given: worst patterns and skews from
    /// the reduced model, confirmed by ngspice
    Bench {
        /// net files from tests/cases
        cases: Vec<PathBuf>,
        /// the default validation set (M3, M5 and M7 at 50 and 200 um, 1.0x and 1.5x, one and two
        /// aggressors), after the named nets
        #[arg(long)]
        validation: bool,
        /// the corners, one after the other: tt, ss or ff, or several as --corner tt --corner ss --corner ff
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
        /// ngspice runs at once, one or more (default: the number of cores)
        #[arg(long, value_parser = job_count())]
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
        /// corner of the models
        #[arg(long, default_value = "tt")]
        corner: String,
        /// layers whose training loads record the stage inputs (default: those of the nets, or
        /// M3,M5,M7)
        #[arg(long, value_delimiter = ',')]
        layers: Vec<String>,
        /// ngspice runs at once, one or more (default: the number of cores)
        #[arg(long, value_parser = job_count())]
        jobs: Option<usize>,
    },
    /// Run the sense check on the worst delay points that `varcx bench` wrote
    Sense {
        /// files build/bench/CORNER/NET.toml
        reports: Vec<PathBuf>,
    },
    /// Print what the corner's shipped Liberty header sets
    Header {
        /// corner whose header is printed
        #[arg(long, default_value = "tt")]
        corner: String,
    },
}

#[derive(Args)]
struct ReduceArgs {
    /// net files from tests/cases
    cases: Vec<PathBuf>,
    /// every net of the default sweep in tests/cases, after the named ones
    #[arg(long)]
    sweep: bool,
    /// the linear drivers (TOML); the options below override single values
    #[arg(long, default_value = "tests/cases/linear_drivers.toml")]
    drivers: PathBuf,
    /// victim driver resistance while its ramp switches the victim, for the delay figures (ohm)
    #[arg(long, allow_negative_numbers = true)]
    victim_ohm: Option<f64>,
    /// victim driver resistance while it holds the victim's level, for the noise figures (ohm)
    #[arg(long, allow_negative_numbers = true)]
    victim_hold_ohm: Option<f64>,
    /// victim source ramp, 0 to 100% (ps)
    #[arg(long, allow_negative_numbers = true)]
    victim_ramp_ps: Option<f64>,
    /// resistance of every aggressor's driver, quiet or switching (ohm)
    #[arg(long, allow_negative_numbers = true)]
    aggressor_ohm: Option<f64>,
    /// every aggressor's source ramp, 0 to 100% (ps)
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
    /// ngspice runs at once, one or more (default: the number of cores)
    #[arg(long, value_parser = job_count())]
    jobs: Option<usize>,
    /// the pending list; a net with a row brief:reduce/NET there is a listed miss
    #[arg(long, default_value = "signoff/pending")]
    pending: PathBuf,
    /// time the reduction of every net against its linear ngspice run, one net at a time on
    /// one thread, and write the results page (markdown) to this file
    #[arg(long, conflicts_with_all = ["compare", "jobs", "victim_ohm", "victim_hold_ohm", "victim_ramp_ps",
        "aggressor_ohm", "aggressor_ramp_ps"])]
    benchmark: Option<PathBuf>,
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    varcx::spice::stop_runs_on_interrupt()?;
    let result = run(cli);
    varcx::spice::await_interrupt();
    result
}

fn run(cli: Cli) -> Result<()> {
    let kit = Kit::locate(&cli.kit)?;
    let build = &cli.build;
    match cli.command {
        Command::Charlib { corner, cells, jobs } => charlib::cli::Charlib { corner, cells, jobs }.run(&kit, build),
        Command::Prepare { cells } => {
            let prepared = prepare::prepare_cells(&kit, &cells, build)?;
            for cell in &cells {
                println!("{}", prepared[cell].0.display());
            }
            Ok(())
        }
        Command::Nets { layers, lengths, spacings, aggressors, nets, out, check, pending } => {
            netgen::cli::Nets { layers, lengths, spacings, aggressors, nets, out, check, pending }.run(&kit, build)
        }
        Command::Tech { check } => tech::cli::run(&kit, check.as_deref()),
        Command::Reduce(args) => reduce::cli::Reduce {
            cases: args.cases,
            sweep: args.sweep,
            drivers: args.drivers,
            victim_ohm: args.victim_ohm,
            victim_hold_ohm: args.victim_hold_ohm,
            victim_ramp_ps: args.victim_ramp_ps,
            aggressor_ohm: args.aggressor_ohm,
            aggressor_ramp_ps: args.aggressor_ramp_ps,
            corner: args.corner,
            compare: args.compare,
            write: args.write,
            jobs: args.jobs,
            pending: args.pending,
            benchmark: args.benchmark,
        }
        .run(&kit, build),
        Command::Drivers { cases, corner, layers, jobs } => {
            bench::cli::Drivers { cases, corner, layers, jobs }.run(&kit, build)
        }
        Command::Bench { cases, validation, corner, write, drivers_page, accuracy, gate, jobs, pending } => {
            bench::cli::Bench { cases, validation, corners: corner, write, drivers_page, accuracy, gate, jobs, pending }
                .run(&kit, build)
        }
        Command::Sense { reports } => sense::run(&kit, &Runner::new(build, 2)?, build, &reports),
        Command::Header { corner } => {
            println!("{:#?}", kit.header(Corner::parse(&corner)?)?);
            Ok(())
        }
    }
}
