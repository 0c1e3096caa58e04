//! waspik check: signoff's verdict and the specification rows of its report.

use anyhow::{bail, Result};

pub fn run(block: Option<&str>) -> Result<()> {
    bail!("waspik check is not built yet ({block:?})")
}

pub fn schematic(block: &str, bench: &str, corner: Option<&str>) -> Result<()> {
    bail!("waspik check --schematic is not built yet ({block} {bench} {corner:?})")
}
