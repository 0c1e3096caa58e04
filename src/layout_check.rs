//! The layout rule check of guard rings, dummies and centroids.

use anyhow::{bail, Result};
use std::path::Path;

/// Check the structures of the cells named, each from build/gds/CELL.gds, and print what was
/// found for each; an error when any structure fails or cannot be checked.
pub fn run(cells: &[String], gds_dir: &Path, sizing: &Path) -> Result<()> {
    let _ = (cells, gds_dir, sizing);
    bail!("waspik layout-check is not built yet")
}
