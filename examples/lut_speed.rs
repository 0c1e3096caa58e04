//! Times `waspik lut` (one ngspice run per device and corner, every length in one deck) against
//! the same grid swept with one ngspice run per length, both with the same number of jobs.
//!
//!     cargo run --release --example lut_speed [-- JOBS]

use anyhow::Result;
use indicatif::ProgressBar;
use std::path::PathBuf;
use std::time::Instant;
use waspik::lut::{self, Grid, Table};
use waspik::pdk::{self, Corner, Device};
use waspik::spice;

/// CPU seconds of the children that this process has waited for, from /proc/self/stat.
fn children_cpu_s() -> Result<f64> {
    let stat = std::fs::read_to_string("/proc/self/stat")?;
    let fields: Vec<&str> = stat.rsplit_once(')').map(|(_, rest)| rest).unwrap_or_default().split_whitespace().collect();
    // cutime and cstime are fields 16 and 17 of the line, in ticks of 100 per second
    let ticks: f64 = fields[13].parse::<f64>()? + fields[14].parse::<f64>()?;
    Ok(ticks / 100.0)
}

fn main() -> Result<()> {
    let jobs = match std::env::args().nth(1) {
        Some(jobs) => jobs.parse()?,
        None => std::thread::available_parallelism()?.get(),
    };
    let kit = &pdk::SKY130A;
    let library = kit.library(&pdk::pdk_root()?)?;
    let devices: Vec<&Device> = kit.devices.iter().collect();
    let corners = kit.corners();
    let out = PathBuf::from("build/lut_speed");
    let _ = std::fs::remove_dir_all(&out);

    let (start, cpu) = (Instant::now(), children_cpu_s()?);
    let written = lut::make(kit, &devices, &corners, &out.join("per_file"), jobs, &ProgressBar::hidden())?;
    let per_file = start.elapsed().as_secs_f64();
    let per_file_cpu = children_cpu_s()? - cpu;

    // the same sweeps and tables, one ngspice run for each length
    let grid = Grid::standard();
    let mut work: Vec<(&Device, Corner, usize)> = Vec::new();
    for device in &devices {
        for corner in &corners {
            for index in 0..grid.l.len() {
                work.push((device, *corner, index));
            }
        }
    }
    let (start, cpu) = (Instant::now(), children_cpu_s()?);
    let results = spice::pool(jobs, &work, &ProgressBar::hidden(), |(device, corner, index)| -> Result<()> {
        let grid = Grid { l: vec![grid.l[*index]], ..grid.clone() };
        let folder = out.join("per_length").join(device.name).join(corner.name()).join(index.to_string());
        spice::run(&folder, &lut::sweep_deck(device, corner, &library, &grid))?;
        let columns = spice::read_wrdata(&folder.join("sweep.txt"), &lut::vectors(device, &grid), grid.points())?;
        Table::from_sweep(device, corner, &grid, &columns)?;
        std::fs::remove_file(folder.join("sweep.txt"))?;
        Ok(())
    });
    let per_length = start.elapsed().as_secs_f64();
    let per_length_cpu = children_cpu_s()? - cpu;
    results.into_iter().collect::<Result<Vec<()>>>()?;

    println!("jobs = {jobs}");
    println!("tables = {}", written.len());
    println!("one_run_per_file_s = {per_file:.1}");
    println!("one_run_per_length_runs = {}", work.len());
    println!("one_run_per_length_s = {per_length:.1}");
    println!("one_run_per_file_cpu_s = {per_file_cpu:.1}");
    println!("one_run_per_length_cpu_s = {per_length_cpu:.1}");
    println!("wall_ratio = {:.2}", per_length / per_file);
    println!("cpu_ratio = {:.2}", per_length_cpu / per_file_cpu);
    let _ = std::fs::remove_dir_all(&out);
    Ok(())
}
