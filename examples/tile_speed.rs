//! Times `waspik tile caparray` on an array of 32 x 32 units of 9.56 um against the same units
//! placed through the kit's generator in Magic by examples/tile_speed.tcl, one after the other in
//! one session. Both run as processes from the project's root.
//!
//!     cargo run --release --example tile_speed

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;
use waspik::tile::{read_sizing, CapArray, CapArrayOptions};

const COLUMNS: u32 = 32;
const ROWS: u32 = 32;
const SIDE_UM: f64 = 9.56;
const TILER_RUNS: usize = 5;

/// Runs a command to its end and returns its wall time and its output.
fn timed(command: &mut Command) -> Result<(f64, String)> {
    let start = Instant::now();
    let output = command.output().with_context(|| format!("cannot start {command:?}"))?;
    let seconds = start.elapsed().as_secs_f64();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    if !output.status.success() {
        bail!("{command:?} failed:\n{text}");
    }
    Ok((seconds, text))
}

fn figure(text: &str, name: &str) -> Result<f64> {
    text.lines()
        .find_map(|line| line.strip_prefix(&format!("{name} = ")))
        .and_then(|value| value.trim().parse().ok())
        .with_context(|| format!("no {name} in the output:\n{text}"))
}

fn tiler(out: &Path, sizing: &Path, dummies: u32) -> Result<Vec<f64>> {
    let mut times = Vec::new();
    for _ in 0..TILER_RUNS {
        let mut command = Command::new("build/cargo/release/waspik");
        command.args(["tile", "caparray", "--cell", "speed", "--dummies", &dummies.to_string(), "--sizing"]).arg(sizing);
        for folder in ["gds", "lef", "report"] {
            command.arg(format!("--{folder}")).arg(out);
        }
        times.push(timed(&mut command)?.0);
    }
    times.sort_by(f64::total_cmp);
    Ok(times)
}

fn main() -> Result<()> {
    let out = PathBuf::from("build/tile_speed");
    let _ = std::fs::remove_dir_all(&out);
    std::fs::create_dir_all(&out)?;
    let sizing = out.join("sizing.toml");
    std::fs::write(&sizing, format!("[caparray.speed]\nunit_side_um = {SIDE_UM}\n\n[caparray.speed.capacitors]\nc = {}\n", COLUMNS * ROWS))?;
    let options = CapArrayOptions { cell: "speed".to_string(), dummies: Some(0), ..Default::default() };
    let array = CapArray::new("speed", &read_sizing(&sizing, "speed")?, &options)?;
    let geometry = array.geometry();
    if (array.columns(), array.rows()) != (COLUMNS, ROWS) {
        bail!("the tiler chose {} x {}, not {COLUMNS} x {ROWS}", array.columns(), array.rows());
    }

    let bare = tiler(&out, &sizing, 0)?;
    let ringed = tiler(&out, &sizing, 1)?;
    let gds_bytes = std::fs::metadata(out.join("speed.gds"))?.len();

    let mut magic = Command::new("magic");
    let rcfile = format!("{}/sky130A/libs.tech/magic/sky130A.magicrc", std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?);
    magic
        .args(["-dnull", "-noconsole", "-rcfile", &rcfile, "examples/tile_speed.tcl"])
        .env("TILE_SPEED_COLUMNS", COLUMNS.to_string())
        .env("TILE_SPEED_ROWS", ROWS.to_string())
        .env("TILE_SPEED_SIDE_UM", SIDE_UM.to_string())
        .env("TILE_SPEED_PITCH_X_UM", (geometry.pitch_x as f64 / 1000.0).to_string())
        .env("TILE_SPEED_PITCH_Y_UM", (geometry.pitch_y as f64 / 1000.0).to_string())
        .env("TILE_SPEED_GDS", out.join("magic.gds"));
    let (magic_s, text) = timed(&mut magic)?;
    let place = figure(&text, "magic_place_s")?;
    let write = figure(&text, "magic_write_s")?;

    let median = |times: &[f64]| times[times.len() / 2];
    println!("units = {COLUMNS} x {ROWS} of {SIDE_UM} um");
    println!("tiler_runs = {TILER_RUNS}");
    println!("tiler_no_dummies_median_s = {:.3}", median(&bare));
    println!("tiler_no_dummies_slowest_s = {:.3}", bare[bare.len() - 1]);
    println!("tiler_one_ring_median_s = {:.3}", median(&ringed));
    println!("tiler_gds_mb = {:.1}", gds_bytes as f64 / 1e6);
    println!("magic_process_s = {magic_s:.1}");
    println!("magic_place_s = {place:.1}");
    println!("magic_write_s = {write:.2}");
    println!("ratio = {:.0}", magic_s / median(&bare));
    Ok(())
}
