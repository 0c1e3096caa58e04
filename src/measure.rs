//! Figures of the transient testbenches from their waveform files.

use anyhow::{bail, Result};
use std::path::PathBuf;

/// Options of `waspik measure`.
#[derive(Debug, Clone)]
pub struct Options {
    pub file: PathBuf,
    pub figures: Vec<String>,
    pub spec: PathBuf,
    pub carrier_hz: Option<f64>,
    pub vdd: Option<f64>,
    pub ripple_hz: f64,
}

pub fn run(options: &Options) -> Result<()> {
    bail!("waspik measure is not built yet ({})", options.file.display())
}
