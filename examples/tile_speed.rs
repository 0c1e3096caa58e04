//! Times `waspik tile caparray` on an array of 32 x 32 units of 9.56 um against the same units
//! placed through the kit's generator in Magic by examples/tile_speed.tcl. The two run in turn,
//! three rounds of one tiler run and one Magic run, as whole processes from the project's root, and
//! the ratio is given as the range over the rounds.
//!
//!     cargo build --release --examples
//!     taskset -c 7 build/cargo/release/examples/tile_speed

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;
use waspik::tile::{read_sizing, CapArray, CapArrayOptions};

const COLUMNS: u32 = 32;
const ROWS: u32 = 32;
const SIDE_UM: f64 = 9.56;
const ROUNDS: usize = 3;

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

fn tiler(out: &Path, sizing: &Path, dummies: u32) -> Result<f64> {
    let mut command = Command::new("build/cargo/release/waspik");
    command.args(["tile", "caparray", "--cell", "speed", "--dummies", &dummies.to_string(), "--sizing"]).arg(sizing);
    for folder in ["gds", "lef", "report"] {
        command.arg(format!("--{folder}")).arg(out);
    }
    Ok(timed(&mut command)?.0)
}

/// The least, the median and the greatest of a list.
fn spread(values: &[f64]) -> (f64, f64, f64) {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    (sorted[0], sorted[sorted.len() / 2], sorted[sorted.len() - 1])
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

    let rcfile = format!("{}/sky130A/libs.tech/magic/sky130A.magicrc", std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?);
    let mut bare = Vec::new();
    let mut ringed = Vec::new();
    let mut magic = Vec::new();
    let mut place = Vec::new();
    let mut ratios = Vec::new();
    for _ in 0..ROUNDS {
        bare.push(tiler(&out, &sizing, 0)?);
        ringed.push(tiler(&out, &sizing, 1)?);
        let mut command = Command::new("magic");
        command
            .args(["-dnull", "-noconsole", "-rcfile", &rcfile, "examples/tile_speed.tcl"])
            .env("TILE_SPEED_COLUMNS", COLUMNS.to_string())
            .env("TILE_SPEED_ROWS", ROWS.to_string())
            .env("TILE_SPEED_SIDE_UM", SIDE_UM.to_string())
            .env("TILE_SPEED_PITCH_X_UM", (geometry.pitch_x as f64 / 1000.0).to_string())
            .env("TILE_SPEED_PITCH_Y_UM", (geometry.pitch_y as f64 / 1000.0).to_string())
            .env("TILE_SPEED_GDS", out.join("magic.gds"));
        let (seconds, text) = timed(&mut command)?;
        magic.push(seconds);
        place.push(figure(&text, "magic_place_s")?);
        ratios.push(seconds / bare[bare.len() - 1]);
    }
    tiler(&out, &sizing, 0)?;
    let gds_bytes = std::fs::metadata(out.join("speed.gds"))?.len();

    let (bare_least, bare_median, bare_greatest) = spread(&bare);
    let (_, ringed_median, _) = spread(&ringed);
    let (magic_least, magic_median, magic_greatest) = spread(&magic);
    let (_, place_median, _) = spread(&place);
    let (ratio_least, ratio_median, ratio_greatest) = spread(&ratios);
    println!("units = {COLUMNS} x {ROWS} of {SIDE_UM} um");
    println!("rounds = {ROUNDS}");
    println!("tiler_no_dummies_least_s = {bare_least:.3}");
    println!("tiler_no_dummies_median_s = {bare_median:.3}");
    println!("tiler_no_dummies_greatest_s = {bare_greatest:.3}");
    println!("tiler_one_ring_median_s = {ringed_median:.3}");
    println!("tiler_gds_mb = {:.1}", gds_bytes as f64 / 1e6);
    println!("magic_process_least_s = {magic_least:.1}");
    println!("magic_process_median_s = {magic_median:.1}");
    println!("magic_process_greatest_s = {magic_greatest:.1}");
    println!("magic_place_median_s = {place_median:.1}");
    println!("ratio_least = {ratio_least:.0}");
    println!("ratio_median = {ratio_median:.0}");
    println!("ratio_greatest = {ratio_greatest:.0}");
    Ok(())
}
