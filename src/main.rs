use anyhow::Result;
use clap::{Parser, Subcommand};
use indicatif::{ProgressBar, ProgressStyle};
use std::path::PathBuf;
use std::process::ExitCode;
use std::time::Instant;
use waspik::{check, layout_check, lut, measure, net, pdk, size, tile};

#[derive(Parser)]
#[command(name = "waspik", version, about = "Sizing tool and array compiler for capacitive-sensor readout")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Sweep each device at every corner into gm/ID, fT and gds tables (one .npz a device and corner)
    Lut {
        /// the process kit, under PDK_ROOT
        #[arg(long)]
        kit: String,
        /// devices of the kit, comma-separated
        #[arg(long, value_delimiter = ',', required = true)]
        dev: Vec<String>,
        /// ngspice runs at a time, each with one thread (default: the cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// the tables go to OUT/KIT/DEVICE/CORNER.npz
        #[arg(long, default_value = "build/lut")]
        out: PathBuf,
    },
    /// Size the cells of a specification from the device tables
    Size {
        /// specs/NAME.toml
        #[arg(long)]
        spec: PathBuf,
        /// the folder of waspik lut's tables, one folder a kit below it
        #[arg(long, default_value = "build/lut")]
        lut: PathBuf,
        /// NAME.toml goes here (default: sizing for a specification of specs/, else
        /// build/explore/sizing; only a specification of specs/ may write into sizing)
        #[arg(long)]
        sizing: Option<PathBuf>,
        /// NAME.rst and NAME.tcl go here (default: build/size for a specification of specs/, else
        /// build/explore/size)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Tile arrays of unit devices
    Tile {
        #[command(subcommand)]
        kind: TileKind,
    },
    /// Write the schematic of each top cell and of every cell below it, one subcircuit a file
    Net {
        /// a cell to write with the cells below it; give it again for more
        #[arg(long, required = true)]
        top: Vec<String>,
        /// the sizing that the generators read; any of its [caparray.CELL] is a cell
        #[arg(long, default_value = net::DEFAULT_SIZING)]
        sizing: PathBuf,
        /// columns x rows of active units of each array given as --top, as waspik tile caparray draws it
        #[arg(long, value_parser = parse_units)]
        units: Option<(u32, u32)>,
        /// the pattern of each array given as --top: centroid, interdigitated or plain
        #[arg(long)]
        pattern: Option<String>,
        /// rings of dummy units of each array given as --top
        #[arg(long)]
        dummies: Option<u32>,
        /// CELL.spice goes here [default: build/net, or build/explore/net for a run that departs from the sizing]
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// Run signoff on each block and print its specification rows from signoff's report
    Check {
        /// one block of signoff/, or every block when left out
        block: Option<String>,
        /// with --schematic BLOCK BENCH, run one testbench on the schematic through signoff sim
        #[arg(long, num_args = 2, value_names = ["BLOCK", "BENCH"], conflicts_with = "block")]
        schematic: Option<Vec<String>>,
        /// the corner for --schematic
        #[arg(long, requires = "schematic")]
        corner: Option<String>,
    },
    /// Figures of a transient testbench from the waveform file that it wrote with wrdata
    Measure {
        /// the waveform file, in $SIGNOFF_DIR when the path is relative and that is set
        file: PathBuf,
        /// the figures to print, each as "name = value"
        #[arg(required = true)]
        figures: Vec<String>,
        /// the specification that gives the carrier, the levels and the nominal gain
        #[arg(long, default_value = "specs/gyro_10k.toml")]
        spec: PathBuf,
        /// the carrier, overriding the specification's (for the 50 kHz testbench)
        #[arg(long)]
        carrier_hz: Option<f64>,
        /// the supply for logic thresholds (default: $SIGNOFF_VDD, else the specification's)
        #[arg(long)]
        vdd: Option<f64>,
        /// the frequency of the supply ripple for psrr_db
        #[arg(long, default_value_t = 1e3)]
        ripple_hz: f64,
        /// the bias testbench's run at tt and 27 C, for current_ratio
        #[arg(long)]
        typical: Option<PathBuf>,
    },
    /// Check guard rings, dummies and centroids of the drawn cells
    LayoutCheck {
        /// cells to check, each read from GDS/CELL.gds
        #[arg(required = true)]
        cells: Vec<String>,
        /// the folder of the GDS files
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        /// the sizing whose [caparray.*] names the arrays
        #[arg(long, default_value = "sizing/gyro_10k.toml")]
        sizing: PathBuf,
    },
}

#[derive(Subcommand)]
enum TileKind {
    /// An array of cap_mim_m3_1 units with rings of dummies and a substrate guard ring
    Caparray {
        /// the array, a [caparray.CELL] of the sizing
        #[arg(long)]
        cell: String,
        /// columns x rows of active units, overriding the sizing's choice; the units keep the sizing's capacitance
        #[arg(long, value_parser = parse_units)]
        units: Option<(u32, u32)>,
        /// centroid, interdigitated or plain
        #[arg(long)]
        pattern: Option<String>,
        /// rings of dummy units around the active units
        #[arg(long)]
        dummies: Option<u32>,
        /// the sizing that holds [caparray.CELL]
        #[arg(long, default_value = "sizing/gyro_10k.toml")]
        sizing: PathBuf,
        /// CELL.gds goes here [default: build/gds, or build/explore/gds for a run that departs from the sizing]
        #[arg(long)]
        gds: Option<PathBuf>,
        /// CELL.lef goes here [default: lef, or build/explore/lef for a run that departs from the sizing]
        #[arg(long)]
        lef: Option<PathBuf>,
        /// CELL.txt, the placement and centroid report, goes here [default: build/tile, or build/explore/tile]
        #[arg(long)]
        report: Option<PathBuf>,
    },
}

fn parse_units(text: &str) -> std::result::Result<(u32, u32), String> {
    let (columns, rows) = text.split_once('x').ok_or_else(|| format!("{text:?} is not COLUMNSxROWS"))?;
    let number = |part: &str| part.trim().parse::<u32>().ok().filter(|n| *n > 0).ok_or_else(|| format!("{text:?} is not COLUMNSxROWS of positive whole numbers"));
    Ok((number(columns)?, number(rows)?))
}

fn lut_command(kit: &str, dev: &[String], jobs: Option<usize>, out: &PathBuf) -> Result<()> {
    let kit = pdk::Kit::find(kit)?;
    let devices = dev.iter().map(|name| kit.device(name)).collect::<Result<Vec<_>>>()?;
    let corners = kit.corners();
    let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    let progress = ProgressBar::new((devices.len() * corners.len()) as u64);
    progress.set_style(ProgressStyle::with_template("lut [{bar:30}] {pos}/{len} tables, {elapsed}").unwrap());
    let start = Instant::now();
    let written = lut::make(kit, &devices, &corners, out, jobs, &progress);
    progress.finish_and_clear();
    let written = written?;
    println!(
        "lut: {} tables under {} in {:.1} s with {jobs} jobs",
        written.len(),
        out.join(kit.name).display(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Lut { kit, dev, jobs, out } => lut_command(kit, dev, *jobs, out),
        Command::Size { spec, lut, sizing, out } => size::run(spec, lut, sizing.as_deref(), out.as_deref()).map(|written| {
            for path in written {
                println!("size: wrote {}", path.display());
            }
        }),
        Command::Tile { kind: TileKind::Caparray { cell, units, pattern, dummies, sizing, gds, lef, report } } => {
            let options = tile::CapArrayOptions { cell: cell.clone(), units: *units, pattern: pattern.clone(), dummies: *dummies };
            let folders = tile::OutputFolders { gds: gds.clone(), lef: lef.clone(), report: report.clone() };
            tile::caparray(&options, sizing, &folders).map(|written| {
                for path in written {
                    println!("tile: wrote {}", path.display());
                }
            })
        }
        Command::Net { top, sizing, units, pattern, dummies, out } => {
            let options = tile::CapArrayOptions { cell: String::new(), units: *units, pattern: pattern.clone(), dummies: *dummies };
            net::run(top, sizing, out.as_deref(), &options).map(|written| {
                for path in written {
                    println!("net: wrote {}", path.display());
                }
            })
        }
        Command::Check { block, schematic, corner } => {
            // the exit code follows signoff's: 0 on PASS, OPEN and PARTIAL, 1 on FAIL, 2 on ERROR
            let result = match schematic {
                Some(pair) => check::schematic(&pair[0], &pair[1], corner.as_deref()),
                None => check::run(block.as_deref()),
            };
            return match result {
                Ok(code) => ExitCode::from(code),
                Err(error) => {
                    eprintln!("waspik: {error:#}");
                    ExitCode::FAILURE
                }
            };
        }
        Command::Measure { file, figures, spec, carrier_hz, vdd, ripple_hz, typical } => measure::run(&measure::Options {
            file: file.clone(),
            figures: figures.clone(),
            spec: spec.clone(),
            carrier_hz: *carrier_hz,
            vdd: *vdd,
            ripple_hz: *ripple_hz,
            typical: typical.clone(),
        }),
        Command::LayoutCheck { cells, gds, sizing } => layout_check::run(cells, gds, sizing),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("waspik: {error:#}");
            ExitCode::FAILURE
        }
    }
}
