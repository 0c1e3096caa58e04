//! Bad inputs to `waspik lut`: each must name what is wrong, exit non-zero and leave no table.

use std::path::{Path, PathBuf};
use std::process::Command;

const DEVICES: &str = "nfet_g5v0d10v5,pfet_g5v0d10v5";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-inputs-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn tables_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut stack = vec![folder.to_path_buf()];
    while let Some(folder) = stack.pop() {
        for entry in std::fs::read_dir(&folder).into_iter().flatten().flatten() {
            let path = entry.path();
            if path.is_dir() {
                stack.push(path);
            } else if path.to_string_lossy().contains(".npz") {
                found.push(path);
            }
        }
    }
    found
}

/// Runs waspik lut with the given arguments and environment changes; returns its stderr and
/// asserts a non-zero exit with no table left under the output folder.
fn fails(name: &str, arguments: &[&str], environment: &[(&str, Option<&str>)]) -> String {
    let out = scratch(name);
    let mut command = Command::new(env!("CARGO_BIN_EXE_waspik"));
    command.arg("lut").args(arguments).arg("--out").arg(&out).arg("--jobs").arg("2");
    for (key, value) in environment {
        match value {
            Some(value) => command.env(key, value),
            None => command.env_remove(key),
        };
    }
    let output = command.output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    assert!(!output.status.success(), "{name}: exit 0\n{stderr}");
    assert!(tables_under(&out).is_empty(), "{name}: tables left behind: {:?}", tables_under(&out));
    stderr
}

/// A PDK_ROOT whose model library exists but is empty, for runs that never reach the models.
fn empty_library(name: &str) -> String {
    let pdk = scratch(&format!("{name}-pdk"));
    let library = pdk.join("sky130A/libs.tech/combined/sky130.lib.spice");
    std::fs::create_dir_all(library.parent().unwrap()).unwrap();
    std::fs::write(&library, "").unwrap();
    pdk.to_string_lossy().to_string()
}

fn path_with(folder: &str) -> String {
    let cases = root().join("tests/cases").join(folder);
    format!("{}:{}", cases.display(), std::env::var("PATH").unwrap_or_default())
}

#[test]
fn unknown_device() {
    let stderr = fails("device", &["--kit", "sky130A", "--dev", "nfet_g5v0d10v5,nfet_nosuch"], &[]);
    assert!(stderr.contains("--dev nfet_nosuch: unknown device in kit sky130A"), "{stderr}");
}

#[test]
fn unknown_kit() {
    let stderr = fails("kit", &["--kit", "nokit", "--dev", DEVICES], &[]);
    assert!(stderr.contains("--kit nokit: unknown kit"), "{stderr}");
}

#[test]
fn pdk_root_unset() {
    let stderr = fails("unset", &["--kit", "sky130A", "--dev", DEVICES], &[("PDK_ROOT", None)]);
    assert!(stderr.contains("PDK_ROOT is not set"), "{stderr}");
}

#[test]
fn pdk_root_missing() {
    let stderr = fails("missing", &["--kit", "sky130A", "--dev", DEVICES], &[("PDK_ROOT", Some("/nonexistent/pdk"))]);
    assert!(stderr.contains("PDK_ROOT=/nonexistent/pdk: no such folder"), "{stderr}");
}

#[test]
fn pdk_root_without_the_kit() {
    let empty = scratch("empty-pdk");
    let stderr = fails("wrong", &["--kit", "sky130A", "--dev", DEVICES], &[("PDK_ROOT", Some(empty.to_str().unwrap()))]);
    assert!(stderr.contains("no model library sky130A/libs.tech/combined/sky130.lib.spice"), "{stderr}");
}

#[test]
fn ngspice_missing() {
    let empty = scratch("empty-path");
    let stderr = fails(
        "no-ngspice",
        &["--kit", "sky130A", "--dev", DEVICES],
        &[("PATH", Some(empty.to_str().unwrap())), ("PDK_ROOT", Some(&empty_library("no-ngspice")))],
    );
    assert!(stderr.contains("ngspice is not on PATH"), "{stderr}");
}

#[test]
fn ngspice_run_fails() {
    let garbled = root().join("tests/cases/pdk_garbled");
    let stderr = fails("garbled-pdk", &["--kit", "sky130A", "--dev", DEVICES], &[("PDK_ROOT", Some(garbled.to_str().unwrap()))]);
    assert!(stderr.contains("18 of 18 tables failed"), "{stderr}");
    assert!(stderr.contains("ngspice failed") && stderr.contains("no_such_model_file.spice"), "{stderr}");
}

#[test]
fn ngspice_exits_with_error() {
    let path = path_with("ngspice_failing");
    let stderr = fails("failing", &["--kit", "sky130A", "--dev", DEVICES], &[("PATH", Some(&path)), ("PDK_ROOT", Some(&empty_library("failing")))]);
    assert!(stderr.contains("ngspice failed") && stderr.contains("the stand-in ngspice fails"), "{stderr}");
}

#[test]
fn ngspice_writes_nothing() {
    let path = path_with("ngspice_silent");
    let stderr = fails("silent", &["--kit", "sky130A", "--dev", DEVICES], &[("PATH", Some(&path)), ("PDK_ROOT", Some(&empty_library("silent")))]);
    assert!(stderr.contains("no wrdata file"), "{stderr}");
}

#[test]
fn ngspice_writes_a_short_sweep() {
    let path = path_with("ngspice_truncated");
    let stderr = fails("truncated", &["--kit", "sky130A", "--dev", DEVICES], &[("PATH", Some(&path)), ("PDK_ROOT", Some(&empty_library("truncated")))]);
    assert!(stderr.contains("3 rows, not the 4389 of the sweep"), "{stderr}");
}

#[test]
fn a_failed_run_removes_an_older_table() {
    let out = scratch("stale");
    let stale = out.join("sky130A/nfet_g5v0d10v5/tt_27.npz");
    std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
    std::fs::write(&stale, b"an older table").unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_waspik"))
        .args(["lut", "--kit", "sky130A", "--dev", "nfet_g5v0d10v5", "--jobs", "2", "--out"])
        .arg(&out)
        .env("PATH", path_with("ngspice_failing"))
        .env("PDK_ROOT", empty_library("stale"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(!stale.exists(), "the older table is still there");
}
