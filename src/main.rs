use anyhow::{Context, Result};
use clap::{Parser, Subcommand};
use std::path::PathBuf;
use varcx::charlib::{self, write::Library};
use varcx::kit::{Corner, Kit, prepare};
use varcx::spice::Runner;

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
    /// Print what the corner's shipped Liberty header sets
    Header {
        #[arg(long, default_value = "tt")]
        corner: String,
    },
}

const DEFAULT_CELLS: [&str; 2] = ["BUFx4_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"];

fn main() -> Result<()> {
    let cli = Cli::parse();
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
        Command::Header { corner } => {
            let corner = Corner::parse(&corner)?;
            println!("{:#?}", kit.header(corner)?);
        }
    }
    Ok(())
}
