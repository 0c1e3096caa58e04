//! Bad inputs to `waspik tile caparray`: each must name what is wrong, exit non-zero and write no
//! file; the cases just inside each limit must tile.

use std::path::{Path, PathBuf};
use std::process::Command;
use waspik::tile::{read_sizing, CapArray, CapArrayOptions};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-tile-inputs-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    std::fs::read_dir(folder).into_iter().flatten().flatten().map(|entry| entry.path()).collect()
}

/// Runs waspik tile caparray with its outputs in a scratch folder; returns whether it succeeded,
/// its stderr and the files it wrote.
fn tile(name: &str, arguments: &[&str], environment: &[(&str, Option<&str>)]) -> (bool, String, Vec<PathBuf>) {
    let out = scratch(name);
    let mut command = Command::new(env!("CARGO_BIN_EXE_waspik"));
    command.current_dir(root()).args(["tile", "caparray"]).args(arguments);
    for folder in ["gds", "lef", "report"] {
        command.arg(format!("--{folder}")).arg(&out);
    }
    for (key, value) in environment {
        match value {
            Some(value) => command.env(key, value),
            None => command.env_remove(key),
        };
    }
    let output = command.output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string(), files_under(&out))
}

fn fails(name: &str, arguments: &[&str], says: &str) {
    let (success, stderr, written) = tile(name, arguments, &[]);
    println!("{name}: {}", stderr.trim());
    assert!(!success, "{name}: exit 0");
    assert!(stderr.contains(says), "{name}: {stderr:?} does not say {says:?}");
    assert!(written.is_empty(), "{name}: wrote {written:?}");
}

/// The cf table of a sizing with one line of it replaced.
fn variant(name: &str, from: &str, to: &str) -> PathBuf {
    let text = "[caparray.cf]\nunit_side_um = 9.56\n\n[caparray.cf.capacitors]\ncf = 5\n";
    assert!(text.contains(from));
    let path = scratch(name).join("sizing.toml");
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

fn sizing_error(path: &Path) -> String {
    format!("{:#}", read_sizing(path, "cf").unwrap_err())
}

#[test]
fn the_sizing_alone_tiles() {
    let (success, stderr, written) = tile("sizing", &["--cell", "cf"], &[]);
    assert!(success, "{stderr}");
    assert_eq!(written.len(), 3, "{written:?}");
}

#[test]
fn a_missing_or_garbled_sizing_fails() {
    fails("missing", &["--cell", "cf", "--sizing", "tests/cases/no_such_sizing.toml"], "cannot read the sizing");
    fails("garbled", &["--cell", "cf", "--sizing", "tests/cases/tile_garbled.toml"], "is not a readable sizing");
    fails("no arrays", &["--cell", "cf", "--sizing", "specs/gyro_10k.toml"], "no [caparray] table");
}

#[test]
fn an_unknown_cell_fails() {
    fails("unknown cell", &["--cell", "nope"], "no [caparray.nope]");
}

/// Grids of other counts than the sizing's are explored runs, in tests/tile_explore.rs.
#[test]
fn the_sizing_grid_named_tiles_where_it_is_told() {
    // 5 x 1 is the grid that the sizing gives cf, so the run is the signed-off build's
    let (success, stderr, written) = tile("row that holds", &["--cell", "cf", "--units", "5x1", "--dummies", "1"], &[]);
    assert!(success, "{stderr}");
    assert_eq!(written.len(), 3, "{written:?}");
}

#[test]
fn an_unknown_pattern_fails() {
    fails("pattern", &["--cell", "cf", "--pattern", "spiral"], "unknown pattern");
}

#[test]
fn bad_flags_fail() {
    fails("units", &["--cell", "cf", "--units", "4by4"], "is not COLUMNSxROWS");
    fails("units zero", &["--cell", "cf", "--units", "0x3"], "positive whole numbers");
    fails("dummies", &["--cell", "cf", "--dummies=-1"], "--dummies");
    fails("dummies as words", &["--cell", "cf", "--dummies", "one"], "--dummies");
    fails("flag", &["--cell", "cf", "--frobnicate"], "--frobnicate");
    fails("no cell", &[], "--cell");
}

#[test]
fn a_kit_that_is_not_there_fails() {
    let pdk = scratch("nokit-pdk");
    std::fs::create_dir_all(pdk.join("nokit/libs.tech")).unwrap();
    let (success, stderr, written) = tile("nokit", &["--cell", "cf"], &[("PDK_ROOT", Some(pdk.to_str().unwrap()))]);
    assert!(!success && stderr.contains("no model file"), "{stderr}");
    assert!(written.is_empty());
    let (success, stderr, _) = tile("no pdk", &["--cell", "cf"], &[("PDK_ROOT", None)]);
    assert!(!success && stderr.contains("PDK_ROOT"), "{stderr}");
}

#[test]
fn unit_sides_just_inside_and_past_the_kit_limits() {
    for (side, good) in [("2.0", true), ("1.995", false), ("30.0", true), ("30.005", false), ("9.562", false)] {
        let path = variant(&format!("side {side}"), "9.56", side);
        let result = read_sizing(&path, "cf");
        assert_eq!(result.is_ok(), good, "{side} um: {:?}", result.err());
    }
}

#[test]
fn garbled_tables_fail() {
    let cases = [
        ("zero units", "cf = 5", "cf = 0", "needs one unit or more"),
        ("negative units", "cf = 5", "cf = -5", "[caparray.cf]"),
        ("no side", "unit_side_um = 9.56", "", "unit_side_um"),
        ("side as text", "unit_side_um = 9.56", "unit_side_um = \"9.56\"", "unit_side_um"),
        ("unknown key", "unit_side_um = 9.56", "unit_side_um = 9.56\npitch_um = 12", "pitch_um"),
        ("no capacitor", "cf = 5", "", "is empty"),
        ("port name", "cf = 5", "Cf = 5", "no port name"),
        ("ground's name", "cf = 5", "vss = 5", "another port"),
        ("names that collide", "cf = 5", "cf = 5\ncf_bottom = 5", "another port"),
    ];
    for (name, from, to, says) in cases {
        let error = sizing_error(&variant(name, from, to));
        println!("{name}: {error}");
        assert!(error.contains(says), "{name}: {error:?} does not say {says:?}");
    }
}

#[test]
fn three_capacitors_in_one_array_fail() {
    let path = variant("three", "cf = 5", "ca = 4\ncb = 4\ncc = 4");
    let sizing = read_sizing(&path, "cf").unwrap();
    let options = CapArrayOptions { cell: "cf".to_string(), ..Default::default() };
    let error = CapArray::new("cf", &sizing, &options).unwrap_err().to_string();
    assert!(error.contains("at most 2"), "{error}");
    let two = variant("two", "cf = 5", "ca = 4\ncb = 4");
    assert!(CapArray::new("cf", &read_sizing(&two, "cf").unwrap(), &options).is_ok());
}
