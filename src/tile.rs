//! The unit-capacitor array compiler.

use anyhow::{bail, Result};
use std::path::Path;

/// Options of `waspik tile caparray`; a field left as None comes from the sizing.
#[derive(Debug, Clone, Default)]
pub struct CapArrayOptions {
    pub cell: String,
    pub units: Option<(u32, u32)>,
    pub pattern: Option<String>,
    pub dummies: Option<u32>,
}

/// Tile one array of [caparray.CELL] of `sizing` and write its GDS, LEF, netlist and report.
pub fn caparray(options: &CapArrayOptions, sizing: &Path, gds_dir: &Path, lef_dir: &Path, netlist_dir: &Path, report_dir: &Path) -> Result<Vec<std::path::PathBuf>> {
    let _ = (options, sizing, gds_dir, lef_dir, netlist_dir, report_dir);
    bail!("waspik tile caparray is not built yet")
}
