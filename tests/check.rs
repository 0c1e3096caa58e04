//! waspik check: the table of rows read from signoff's report.json, and the exit code that
//! follows signoff's verdict. Runs against reports of CI runs kept in tests/fixtures/check and a
//! stand-in signoff in tests/cases/check.

use std::path::{Path, PathBuf};
use std::process::Command;
use waspik::check::{built_inputs, read_report, spec_rows, table, BlockReport, Standing};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-check-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn fixture(name: &str) -> PathBuf {
    root().join("tests/fixtures/check").join(name)
}

/// The configuration that the fixture reports were made with: gyro_fe's of commit 8df27b2, and
/// the project's own for allpass, which has not changed since.
fn configuration(block: &str) -> PathBuf {
    match block {
        "gyro_fe" => root().join("tests/fixtures/check/signoff/gyro_fe.toml"),
        _ => root().join(format!("signoff/{block}.toml")),
    }
}

fn report(block: &str, path: &Path) -> anyhow::Result<BlockReport> {
    read_report(block, &spec_rows(&configuration(block)).unwrap(), path)
}

/// A fixture report with one piece of its text replaced, in a scratch file.
fn variant(name: &str, fixture_name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(fixture(fixture_name)).unwrap();
    assert!(text.contains(from), "{fixture_name} has no {from:?}");
    let path = scratch(name).join("report.json");
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

fn error(block: &str, path: &Path) -> String {
    match report(block, path) {
        Ok(report) => panic!("{} was read: {}", path.display(), table(&report)),
        Err(error) => format!("{error:#}"),
    }
}

fn row<'a>(report: &'a BlockReport, name: &str) -> &'a waspik::check::Row {
    report.rows.iter().find(|row| row.name == name).unwrap_or_else(|| panic!("no row {name}"))
}

#[test]
fn rows_of_the_configuration() {
    let rows = spec_rows(&root().join("signoff/gyro_fe.toml")).unwrap();
    let names: Vec<&str> = rows.iter().map(|row| row.name.as_str()).collect();
    // the locked rows first, then the project's own
    assert_eq!(names[0], "nonlinearity");
    assert_eq!(names.last(), Some(&"control_in_fe"));
    assert_eq!(rows.len(), 54);
    assert!(rows.iter().find(|row| row.name == "psrr").unwrap().stretch);
    assert_eq!(rows.iter().find(|row| row.name == "ca_noise").unwrap().figure, "ca_noise.vn_uv");
}

#[test]
fn an_open_run_of_the_front_end() {
    let report = report("gyro_fe", &fixture("gyro_fe_open.json")).unwrap();
    let text = table(&report);
    println!("{text}");
    assert_eq!(report.verdict, "OPEN");
    assert_eq!((report.passed, report.failed, report.open), (70, 0, 10));
    let noise = row(&report, "ca_noise");
    assert_eq!(noise.standing, Standing::Met);
    let measured = noise.measured.as_ref().unwrap();
    assert_eq!((measured.value, measured.place().as_str()), (19.8491, "ff, 85 C"));
    assert!((measured.margin() - (300.0 - 19.8491)).abs() < 1e-9);
    assert_eq!(row(&report, "nonlinearity").standing, Standing::Open("the front end and its transient bench are not built yet".to_string()));
    assert_eq!(row(&report, "cap_resolution").standing, Standing::Stretch("met".to_string()));
    assert_eq!(row(&report, "cap_resolution").measured.as_ref().unwrap().value, 0.052962);
    assert_eq!(row(&report, "psrr").standing, Standing::Stretch("not measured".to_string()));
    assert!(text.contains("gyro_fe: 10 items open on signoff/pending, verdict OPEN"));
    assert!(text.contains("gyro_fe: 70 passed, 0 failed"));
}

#[test]
fn a_failed_row_of_a_partial_run() {
    // the fault run of sensor_doubled, which ran ca_amplitude alone
    let report = report("gyro_fe", &fixture("gyro_fe_sensor_doubled.json")).unwrap();
    println!("{}", table(&report));
    assert_eq!(report.verdict, "FAIL");
    let amplitude = row(&report, "ca_amplitude");
    assert_eq!(amplitude.standing, Standing::Failed);
    let measured = amplitude.measured.as_ref().unwrap();
    assert_eq!(measured.value, 1.96558);
    assert!((measured.margin() - (1.05 - 1.96558)).abs() < 1e-9);
    assert_eq!(measured.place(), "ss, -40 C");
    assert_eq!(row(&report, "ca_noise").standing, Standing::NotRun);
    assert_eq!(report.failed, 11);
}

#[test]
fn a_row_that_signoff_could_not_judge_stays_a_row_of_the_table() {
    // signoff's report on a fresh clone of 8df27b2 run with nothing built
    let report = report("gyro_fe", &fixture("gyro_fe_unbuilt.json")).unwrap();
    let text = table(&report);
    println!("{text}");
    assert_eq!(report.verdict, "FAIL");
    let words = "9 of 9 runs gave no value: at tt temp=-40, layout of ca: there is no file build/gds/ca.gds";
    for name in ["ca_noise", "ca_amplitude", "ca_phase", "ca_highpass", "ca_dc", "ca_baseline_step"] {
        assert_eq!(row(&report, name).standing, Standing::Error(words.to_string()), "{name}");
        assert!(row(&report, name).measured.is_none());
        assert!(text.lines().any(|line| line.starts_with(&format!("{name} ")) && line.ends_with(&format!("ERROR: {words}"))), "{name}");
    }
    assert_eq!(row(&report, "nonlinearity").standing, Standing::Open("the front end and its transient bench are not built yet".to_string()));
    assert_eq!(row(&report, "cap_resolution").standing, Standing::Stretch("not measured".to_string()));
    // an item in error counts as failed
    assert_eq!((report.passed, report.failed, report.open), (5, 36, 10));
    assert!(text.contains("gyro_fe: 5 passed, 36 failed"));
}

#[test]
fn an_open_run_of_the_allpass() {
    let report = report("allpass", &fixture("allpass_open.json")).unwrap();
    assert_eq!(report.rows.len(), 3);
    assert_eq!(row(&report, "phase_corners").standing, Standing::Stretch("not measured".to_string()));
    assert!(matches!(row(&report, "gain").standing, Standing::Open(_)));
}

#[test]
fn a_missing_or_garbled_report_fails() {
    assert!(error("gyro_fe", &scratch("none").join("report.json")).contains("no report"));
    let path = scratch("garbled").join("report.json");
    std::fs::write(&path, "{\"verdict\": \"OPEN\", \"checks\": {").unwrap();
    assert!(error("gyro_fe", &path).contains("is not a report of signoff"));
    let path = variant("no_spec", "gyro_fe_open.json", "\"spec\": {", "\"spec_other\": {");
    assert!(error("gyro_fe", &path).contains("no spec section"));
    let path = variant("no_row", "gyro_fe_open.json", "\"name\": \"ca_dc\"", "\"name\": \"ca_dc_other\"");
    assert!(error("gyro_fe", &path).contains("no item for the row ca_dc"));
    let path = variant("no_stretch", "gyro_fe_open.json", "stretch row cap_resolution, met:", "stretch cap_resolution, met:");
    assert!(error("gyro_fe", &path).contains("no note on the stretch row cap_resolution"));
    let path = variant("unread_met", "gyro_fe_open.json", "19.8491 uV rms (at most 300)", "19.8491 uV rms [at most 300]");
    assert!(error("gyro_fe", &path).contains("row ca_noise is met but its figure cannot be read"));
    let path = variant("unread_stretch", "gyro_fe_open.json", "met: 0.052962 aF/rtHz (at most 0.5)", "met: small");
    assert!(error("gyro_fe", &path).contains("the note on cap_resolution states no readable figure"));
    let mut value: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(fixture("gyro_fe_open.json")).unwrap()).unwrap();
    let items = value["checks"]["spec"]["items"].as_array_mut().unwrap();
    let noise = items.iter_mut().find(|item| item["name"] == "ca_noise").unwrap();
    noise["status"] = serde_json::Value::from("maybe");
    let path = scratch("status").join("report.json");
    std::fs::write(&path, value.to_string()).unwrap();
    assert!(error("gyro_fe", &path).contains("has the status \"maybe\""));
    let path = variant("no_verdict", "gyro_fe_open.json", "\"verdict\"", "\"outcome\"");
    assert!(error("gyro_fe", &path).contains("is not a report of signoff"));
}

/// A project folder with the configurations and a stand-in signoff on PATH that copies REPORT
/// into build/signoff/BLOCK/report.json and exits with EXIT.
fn stand_in(name: &str, report: Option<&str>, exit: u8) -> (PathBuf, Command) {
    let folder = scratch(name);
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    for file in ["gyro_fe.toml", "gyro_fe.limits.toml"] {
        std::fs::copy(root().join("tests/fixtures/check/signoff").join(file), folder.join("signoff").join(file)).unwrap();
    }
    // the layouts that the configuration names, as empty files
    std::fs::create_dir_all(folder.join("build/gds")).unwrap();
    for cell in ["ca", "cf", "cin", "cfb", "c1", "c3", "c2"] {
        std::fs::write(folder.join(format!("build/gds/{cell}.gds")), "").unwrap();
    }
    let mut command = Command::new(env!("CARGO_BIN_EXE_waspik"));
    let path = format!("{}:{}", root().join("tests/cases/check").display(), std::env::var("PATH").unwrap_or_default());
    command.current_dir(&folder).env("PATH", path).env("STAND_IN_EXIT", exit.to_string());
    match report {
        Some(report) => command.env("STAND_IN_REPORT", fixture(report)),
        None => command.env_remove("STAND_IN_REPORT"),
    };
    (folder, command)
}

fn outcome(mut command: Command) -> (i32, String, String) {
    let output = command.output().unwrap();
    (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

#[test]
fn the_exit_code_follows_signoff() {
    let (_, mut command) = stand_in("open", Some("gyro_fe_open.json"), 0);
    command.arg("check");
    let (code, stdout, stderr) = outcome(command);
    println!("{stdout}{stderr}");
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.contains("stand-in signoff run signoff/gyro_fe.toml"), "signoff's own output is the progress");
    assert!(stdout.contains("gyro_fe: 70 passed, 0 failed"));

    let (_, mut command) = stand_in("fail", Some("gyro_fe_sensor_doubled.json"), 1);
    command.args(["check", "gyro_fe"]);
    let (code, stdout, _) = outcome(command);
    assert_eq!(code, 1);
    assert!(stdout.contains("FAILED"));

    // a report that says FAIL beside an exit code of 0
    let (_, mut command) = stand_in("disagree", Some("gyro_fe_sensor_doubled.json"), 0);
    command.args(["check", "gyro_fe"]);
    let (code, _, stderr) = outcome(command);
    assert_eq!(code, 1);
    assert!(stderr.contains("signoff exited with 0 but its report says FAIL"), "{stderr}");

    let (_, mut command) = stand_in("no_report", None, 0);
    command.args(["check", "gyro_fe"]);
    let (code, stdout, stderr) = outcome(command);
    assert_eq!(code, 1);
    assert!(stderr.contains("no report"), "{stderr}");
    assert!(!stdout.contains("verdict"), "a table was printed without a report: {stdout}");

    let (_, mut command) = stand_in("error", None, 2);
    command.args(["check", "gyro_fe"]);
    assert_eq!(outcome(command).0, 2);

    let (_, mut command) = stand_in("unknown_block", Some("gyro_fe_open.json"), 0);
    command.args(["check", "noblock"]);
    let (code, _, stderr) = outcome(command);
    assert_eq!(code, 1);
    assert!(stderr.contains("no configuration signoff/noblock.toml"), "{stderr}");
}

#[test]
fn a_missing_build_stops_before_signoff_runs() {
    let (folder, mut command) = stand_in("unbuilt", Some("gyro_fe_open.json"), 0);
    std::fs::remove_file(folder.join("build/gds/ca.gds")).unwrap();
    std::fs::create_dir_all(folder.join("netlist")).unwrap();
    std::fs::write(folder.join("netlist/ca.spice"), "").unwrap();
    command.arg("check");
    let (code, stdout, stderr) = outcome(command);
    println!("{stdout}{stderr}");
    assert_eq!(code, 1);
    assert!(stderr.contains("reads files that are not built: build/gds/ca.gds, build/net/ca.spice."), "{stderr}");
    assert!(stderr.contains("`make` builds them"), "{stderr}");
    assert!(!stdout.contains("stand-in signoff"), "signoff ran: {stdout}");
}

#[test]
fn the_built_inputs_of_each_block() {
    let inputs = built_inputs(&root(), Path::new("signoff/gyro_fe.toml")).unwrap();
    for path in ["build/gds/ca.gds", "build/gds/ctrl.gds", "build/gds/c2.gds", "build/sizing/gyro_10k.toml", "build/sizing/allpass_10k.toml", "build/lef/cf.lef", "build/net/ca.spice"] {
        assert!(inputs.contains(&PathBuf::from(path)), "{path} is not among {inputs:?}");
    }
    assert_eq!(inputs.iter().filter(|path| path.starts_with("build/gds")).count(), 10);
    assert!(built_inputs(&root(), Path::new("signoff/allpass.toml")).unwrap().is_empty());
    // a missing, garbled or unreadable configuration
    assert!(format!("{:#}", built_inputs(&root(), Path::new("signoff/none.toml")).unwrap_err()).contains("cannot read the configuration"));
    let folder = scratch("garbled_configuration");
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    std::fs::write(folder.join("signoff/a.toml"), "[library\n").unwrap();
    assert!(format!("{:#}", built_inputs(&folder, Path::new("signoff/a.toml")).unwrap_err()).contains("is not readable TOML"));
    std::fs::write(folder.join("signoff/b.toml"), "[[rebuilt]]\ncommitted = \"*/x/*.lef\"\nbuilt = \"build/*.lef\"\n").unwrap();
    assert!(format!("{:#}", built_inputs(&folder, Path::new("signoff/b.toml")).unwrap_err()).contains("only one * in the file's name"));
    std::fs::write(folder.join("signoff/c.toml"), "[library]\nlayout = 3\n[[cell]]\nname = \"a\"\n").unwrap();
    assert!(format!("{:#}", built_inputs(&folder, Path::new("signoff/c.toml")).unwrap_err()).contains("library.layout = 3 is not a path"));
}

#[test]
fn schematic_runs_signoff_sim() {
    let (_, mut command) = stand_in("schematic", None, 0);
    command.args(["check", "--schematic", "gyro_fe", "ca_noise", "--corner", "ss"]);
    let (code, stdout, stderr) = outcome(command);
    assert_eq!(code, 0, "{stderr}");
    assert!(stdout.contains("stand-in signoff sim signoff/gyro_fe.toml ca_noise --schematic --corner ss"), "{stdout}");
    let (_, mut command) = stand_in("schematic_fails", None, 1);
    command.args(["check", "--schematic", "gyro_fe", "ca_noise"]);
    assert_eq!(outcome(command).0, 1);
}
