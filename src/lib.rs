pub mod check;
pub mod ctrl;
pub mod laws;
pub mod lut;
pub mod measure;
pub mod net;
pub mod pdk;
pub mod size;
pub mod spec;
pub mod spice;
pub mod layout_check;
pub mod tile;

/// The program `name` on PATH.
pub fn on_path(name: &str) -> anyhow::Result<std::path::PathBuf> {
    let path = std::env::var_os("PATH").unwrap_or_default();
    for folder in std::env::split_paths(&path) {
        let candidate = folder.join(name);
        if candidate.is_file() {
            return Ok(candidate);
        }
    }
    anyhow::bail!("{name} is not on PATH");
}
