//! The starting-values script of the ca testbenches, benches/starting_values.sh, on the divider of
//! tests/cases/starting: the node voltages of a cell run alone become .nodeset lines of the
//! testbench, nodes that a source drives are left out, and every missing or garbled input fails.
//! Needs ngspice.

use std::path::PathBuf;
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(case: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-starting-values-{}-{case}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs the script from the cases' folder, as signoff runs a command from the project's root.
fn run(case: &str, arguments: &[&str]) -> (Output, PathBuf) {
    run_with(case, arguments, "header.spice")
}

fn run_with(case: &str, arguments: &[&str], header: &str) -> (Output, PathBuf) {
    let folder = scratch(case);
    let cases = root().join("tests/cases/starting");
    let output = Command::new("sh")
        .arg(root().join("benches/starting_values.sh"))
        .args(arguments)
        .current_dir(&cases)
        .env("SIGNOFF_DIR", &folder)
        .env("SIGNOFF_HEADER", cases.join(header))
        .env("SIGNOFF_NETLIST", cases.join("cells.spice"))
        .output()
        .expect("sh runs");
    (output, folder)
}

#[test]
fn divider_starts_from_its_own_node_voltages() {
    let (output, folder) = run("divider", &["benches/divider.sp", "divider"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    let starting = std::fs::read_to_string(folder.join("starting.spice")).unwrap();
    let mut lines: Vec<&str> = starting.lines().collect();
    lines.sort();
    // hand figures: 3 V over 1k, 1k and 2k puts inner at 2.25 V and middle at 1.5 V; top is driven
    assert_eq!(lines.len(), 2, "{starting}");
    assert!(lines[0].starts_with(".nodeset v(middle)=1.5"), "{starting}");
    assert!(lines[1].starts_with(".nodeset v(xdut.inner)=2.25"), "{starting}");
    assert!(stdout.contains("middle_v = 1.5"), "{stdout}");
    let deck = std::fs::read_to_string(folder.join("run.sp")).unwrap();
    assert!(deck.starts_with("divider testbench\n"), "{deck}");
    assert!(deck.contains(&format!(".include {}", folder.join("starting.spice").display())), "{deck}");
}

#[test]
fn no_cell_fails() {
    let (output, _) = run("no-cell", &["benches/divider.sp"]);
    assert!(!output.status.success());
}

#[test]
fn missing_testbench_fails() {
    let (output, _) = run("missing-testbench", &["benches/absent.sp", "divider"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no testbench"));
}

#[test]
fn missing_starting_deck_fails() {
    let (output, _) = run("missing-starting", &["benches/divider.sp", "absent"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no starting deck"));
}

#[test]
fn garbled_node_voltages_fail() {
    let (output, _) = run("garbled", &["benches/divider.sp", "garbled"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("unread line"));
}

#[test]
fn silent_starting_deck_fails() {
    let (output, _) = run("silent", &["benches/divider.sp", "silent"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("printed no node voltage"));
}

#[test]
fn second_cell_failing_fails() {
    let (output, _) = run("second-failing", &["benches/divider.sp", "divider", "absent"]);
    assert!(!output.status.success());
}

#[test]
fn header_parameters_override_the_testbench() {
    // signoff's header sets level = 2 for a run at that point; the testbench's own level = 3 goes,
    // so middle is 2 V x 2k / 4k = 1 V and not 1.5 V
    let (output, folder) = run_with("header-level", &["benches/divider_level.sp", "divider"], "header_level.spice");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{stdout}{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("middle_v = 1.0") || stdout.contains("middle_v = 1\n"), "{stdout}");
    let deck = std::fs::read_to_string(folder.join("run.sp")).unwrap();
    assert!(deck.contains("* set by the header: .param level = 3"), "{deck}");
}
