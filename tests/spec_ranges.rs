//! The plausible range of every number of a specification, and the folders that `waspik size`
//! writes into: a specification outside the project's specs/ never writes into a committed sizing/,
//! and a refused specification writes nothing.

use std::path::{Path, PathBuf};
use std::process::Command;
use waspik::spec::{self, check_ranges, engineering, kind_of, quantities, Kind, KEYS, KINDS};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-spec-ranges-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn locked(name: &str) -> toml::Table {
    toml::from_str(&std::fs::read_to_string(root().join("specs").join(name)).unwrap()).unwrap()
}

const LOCKED: [&str; 2] = ["gyro_10k.toml", "allpass_10k.toml"];

fn outside_message(file: &Path, key: &str, value: f64, kind: &Kind) -> String {
    let article = if kind.name.starts_with(['a', 'e', 'i', 'o', 'u']) { "an" } else { "a" };
    format!(
        "{}: {key} = {} {} is outside the range of {article} {}, {} to {} {}",
        file.display(),
        engineering(value),
        kind.unit,
        kind.name,
        engineering(kind.low),
        engineering(kind.high),
        kind.unit
    )
}

/// The number at `key` of a table, an array's element as key[index].
fn slot<'a>(table: &'a mut toml::Table, key: &str) -> &'a mut toml::Value {
    let (path, index) = match key.split_once('[') {
        Some((path, rest)) => (path, Some(rest.trim_end_matches(']').parse::<usize>().unwrap())),
        None => (key, None),
    };
    let (section, name) = path.split_once('.').unwrap();
    let value = table.get_mut(section).and_then(|inner| inner.as_table_mut()).and_then(|inner| inner.get_mut(name)).unwrap();
    match index {
        Some(index) => &mut value.as_array_mut().unwrap()[index],
        None => value,
    }
}

/// The table with the number at `key` set to `value`, kept an integer where the file has one.
fn with_value(table: &toml::Table, key: &str, value: f64) -> toml::Table {
    let mut table = table.clone();
    let slot = slot(&mut table, key);
    *slot = match slot {
        toml::Value::Integer(_) => toml::Value::Integer(value as i64),
        _ => toml::Value::Float(value),
    };
    table
}

/// The locked specification and the key of the first number that `key` of KEYS covers.
fn locked_with(key: &str) -> Option<(&'static str, String)> {
    for name in LOCKED {
        for (found, _) in quantities(&locked(name)) {
            if found == key || found == format!("{key}[0]") {
                return Some((name, found));
            }
        }
    }
    None
}

#[test]
fn every_number_of_the_locked_specifications_has_a_kind_and_every_key_a_number() {
    for name in LOCKED {
        for (key, value) in quantities(&locked(name)) {
            assert!(kind_of(&key).is_some(), "{name}: {key} = {value} has no kind");
        }
    }
    for (key, _) in KEYS {
        assert!(locked_with(key).is_some(), "{key} is in neither locked specification");
    }
}

#[test]
fn every_range_just_inside_and_just_outside_at_both_ends() {
    let folder = scratch("ends");
    let mut cases = 0;
    for (key, _) in KEYS {
        let (name, element) = locked_with(key).unwrap();
        let kind = kind_of(&element).unwrap();
        let mut table = locked(name);
        let integer = slot(&mut table, &element).is_integer();
        for (end, bound, outward) in [("low", kind.low, -1.0), ("high", kind.high, 1.0)] {
            let outside = if integer { bound + outward } else { bound + outward * bound.abs() * 1e-6 };
            // just inside: the end itself, which the range holds
            let inside_table = with_value(&table, &element, bound);
            assert!(check_ranges("x.toml", &inside_table).is_ok(), "{element} = {bound}: {:#}", check_ranges("x.toml", &inside_table).unwrap_err());
            let inside = folder.join(format!("{}_{end}_inside.toml", element.replace(['.', '[', ']'], "_")));
            std::fs::write(&inside, toml::to_string(&inside_table).unwrap()).unwrap();
            if let Err(error) = spec::load(&inside) {
                // another number may no longer agree with this one, but the range holds it
                let message = format!("{error:#}");
                assert!(!message.contains("is outside the range"), "{message}");
            }
            let path = folder.join(format!("{}_{end}_outside.toml", element.replace(['.', '[', ']'], "_")));
            std::fs::write(&path, toml::to_string(&with_value(&table, &element, outside)).unwrap()).unwrap();
            let message = format!("{:#}", spec::load(&path).unwrap_err());
            assert_eq!(message, outside_message(&path, &element, outside, kind));
            cases += 2;
        }
    }
    println!("{cases} cases at the ends of {} keys", KEYS.len());
}

#[test]
fn locked_values_well_inside_and_a_slip_of_1000_outside() {
    for name in LOCKED {
        let table = locked(name);
        for (key, value) in quantities(&table) {
            let kind = kind_of(&key).unwrap();
            // at least a twentieth of the range from either end, in decades where the range is positive
            let (low, high, at) = if kind.low > 0.0 { (kind.low.log10(), kind.high.log10(), value.log10()) } else { (kind.low, kind.high, value) };
            let margin = (at - low).min(high - at) / (high - low);
            println!("{name}: {key} = {} sits {:.0} % of the range of the {} from its nearer end", engineering(value), margin * 100.0, kind.name);
            assert!(margin >= 0.05, "{name}: {key} = {value} is near an end of {} to {}", kind.low, kind.high);
            if value == 0.0 {
                continue;
            }
            let times = with_value(&table, &key, value * 1e3);
            assert!(check_ranges(name, &times).is_err(), "{name}: {key} x 1000 passes");
            // a range that holds zero holds a value divided by 1000 too
            if kind.low > 0.0 {
                let divided = with_value(&table, &key, value / 1e3);
                assert!(check_ranges(name, &divided).is_err(), "{name}: {key} / 1000 passes");
            }
        }
    }
}

/// The ranges as doc/size.rst lists them.
fn range_table() -> String {
    let mut text = String::from(".. list-table:: Plausible ranges\n   :header-rows: 1\n\n   * - quantity\n     - range\n     - keys\n");
    for kind in KINDS {
        let keys: Vec<String> = KEYS.iter().filter(|(_, name)| *name == kind.name).map(|(key, _)| format!("``{key}``")).collect();
        text += &format!("   * - {}\n     - {} to {} {}\n     - {}\n", kind.name, engineering(kind.low), engineering(kind.high), kind.unit, keys.join(", "));
    }
    text
}

#[test]
fn the_sizing_page_lists_the_ranges() {
    let page = std::fs::read_to_string(root().join("doc/size.rst")).unwrap();
    let table = range_table();
    assert!(page.contains(&table), "doc/size.rst does not hold this table:\n\n{table}");
}

/// A scratch project with empty specs/ and sizing/ folders, and its specification files.
fn project(name: &str, specs: &[(&str, &str)]) -> PathBuf {
    let folder = scratch(name);
    std::fs::create_dir_all(folder.join("specs")).unwrap();
    std::fs::create_dir_all(folder.join("sizing")).unwrap();
    for (file, text) in specs {
        std::fs::write(folder.join(file), text).unwrap();
    }
    folder
}

/// Every file under a folder, relative to it.
fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut stack = vec![folder.to_path_buf()];
    while let Some(next) = stack.pop() {
        for entry in std::fs::read_dir(&next).unwrap().flatten() {
            let path = entry.path();
            if path.is_dir() {
                stack.push(path);
            } else {
                found.push(path.strip_prefix(folder).unwrap().to_path_buf());
            }
        }
    }
    found.sort();
    found
}

/// Runs waspik size in a project with the tables of this one; returns whether it succeeded, its
/// stdout and its stderr.
fn size(project: &Path, arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_waspik"))
        .current_dir(project)
        .arg("size")
        .args(arguments)
        .arg("--lut")
        .arg(root().join("build/lut"))
        .output()
        .unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn variant(spec: &str, from: &str, to: &str) -> String {
    let text = std::fs::read_to_string(root().join("specs").join(spec)).unwrap();
    assert!(text.contains(from), "{from:?} is not in {spec}");
    text.replacen(from, to, 1)
}

/// A refused specification fails saying `says` and leaves the project as it was.
fn refused(name: &str, file: &str, text: &str, arguments: &[&str], says: &str) {
    let project = project(name, &[(file, text)]);
    let before = files_under(&project);
    let (success, _, stderr) = size(&project, arguments);
    println!("{name}: {}", stderr.trim());
    assert!(!success, "{name}: exit 0");
    assert!(stderr.contains(says), "{name}: {stderr:?} does not say {says:?}");
    assert_eq!(files_under(&project), before, "{name}: wrote into the project");
    assert!(!project.join("build").exists(), "{name}: made build/");
}

#[test]
fn a_number_outside_its_range_writes_nothing() {
    let cases = [
        ("cs_mean", "gyro_10k.toml", "cs_mean = 0.53e-12", "cs_mean = 0.53", "sensor.cs_mean = 0.53 F is outside the range of a sensor capacitance, 10e-15 to 100e-12 F"),
        ("vdd", "gyro_10k.toml", "vdd = 3.3", "vdd = 3300", "supply.vdd = 3300 V is outside the range of a supply voltage, 1.8 to 5.5 V"),
        ("dcs_max", "gyro_10k.toml", "dcs_max = 130e-15", "dcs_max = -130e-15", "sensor.dcs_max = -130e-15 F is outside the range of a capacitance change, 1e-15 to 5e-12 F"),
        ("dcs_order", "gyro_10k.toml", "dcs_min = 10e-15", "dcs_min = 140e-15", "sensor.dcs_min = 140e-15 F is not below sensor.dcs_max = 130e-15 F"),
        ("load_c", "allpass_10k.toml", "load_c = 2e-12", "load_c = 2e-9", "allpass.load_c = 2e-9 F is outside the range of a load capacitance, 10e-15 to 100e-12 F"),
    ];
    for (name, spec, from, to, says) in cases {
        let text = variant(spec, from, to);
        // a specification of the project's specs/ with the default folders
        let file = format!("specs/{spec}");
        refused(&format!("{name}_own"), &file, &text, &["--spec", &file], &format!("specs/{spec}: {says}"));
        // and one elsewhere with make's folders
        refused(&format!("{name}_elsewhere"), "x.toml", &text, &["--spec", "x.toml", "--sizing", "build/sizing", "--out", "build/size"], &format!("x.toml: {says}"));
    }
}

#[test]
fn a_garbled_or_missing_specification_writes_nothing() {
    let garbled = std::fs::read_to_string(root().join("tests/cases/spec_garbled.toml")).unwrap();
    refused("garbled", "specs/gyro_10k.toml", &garbled, &["--spec", "specs/gyro_10k.toml"], "specs/gyro_10k.toml: TOML parse error");
    refused("missing", "specs/other.toml", "", &["--spec", "specs/gyro_10k.toml"], "no specification specs/gyro_10k.toml");
}

#[test]
fn a_specification_elsewhere_sizes_into_build_explore() {
    let spec = root().join("tests/cases/spec_allpass_20k.toml");
    let project = project("explore", &[]);
    let (success, stdout, stderr) = size(&project, &["--spec", spec.to_str().unwrap()]);
    assert!(success, "{stderr}");
    assert_eq!(stdout, "size: wrote build/explore/sizing/spec_allpass_20k.toml\nsize: wrote build/explore/size/spec_allpass_20k.rst\n");
    assert_eq!(files_under(&project), [PathBuf::from("build/explore/size/spec_allpass_20k.rst"), PathBuf::from("build/explore/sizing/spec_allpass_20k.toml")]);
}

#[test]
fn a_specification_elsewhere_may_not_write_into_sizing() {
    let spec = root().join("tests/cases/spec_allpass_20k.toml");
    let text = std::fs::read_to_string(&spec).unwrap();
    let says = "lies in the committed sizing";
    refused("into_sizing", "x.toml", &text, &["--spec", "x.toml", "--sizing", "sizing"], says);
    refused("into_sizing_below", "x.toml", &text, &["--spec", "x.toml", "--sizing", "build/../sizing/more"], says);
    refused("out_into_sizing", "x.toml", &text, &["--spec", "x.toml", "--out", "sizing"], says);
    // a specification of another project's specs/ is not this project's
    refused("other_project", "x.toml", &text, &["--spec", spec.to_str().unwrap(), "--sizing", "sizing"], says);

    // the committed sizing of this project, which the refusal leaves as it is
    let committed = root().join("sizing");
    let before: Vec<(PathBuf, Vec<u8>)> = files_under(&committed).into_iter().map(|file| (file.clone(), std::fs::read(committed.join(&file)).unwrap())).collect();
    refused("into_this_sizing", "x.toml", &text, &["--spec", "x.toml", "--sizing", committed.to_str().unwrap()], says);
    let after: Vec<(PathBuf, Vec<u8>)> = files_under(&committed).into_iter().map(|file| (file.clone(), std::fs::read(committed.join(&file)).unwrap())).collect();
    assert!(before == after, "the committed sizing changed");
    let (success, _, stderr) = size(&root(), &["--spec", "tests/cases/spec_allpass_20k.toml", "--sizing", "sizing"]);
    assert!(!success && stderr.contains("tests/cases/spec_allpass_20k.toml is not one of them, and without --sizing its files go to build/explore/sizing"), "{stderr}");
}

#[test]
fn a_specification_of_specs_sizes_into_sizing_or_where_make_asks() {
    let text = std::fs::read_to_string(root().join("specs/allpass_10k.toml")).unwrap();
    let committed = std::fs::read_to_string(root().join("sizing/allpass_10k.toml")).unwrap();
    let project = project("own", &[("specs/allpass_10k.toml", &text)]);
    let (success, stdout, stderr) = size(&project, &["--spec", "specs/allpass_10k.toml"]);
    assert!(success, "{stderr}");
    assert_eq!(stdout, "size: wrote sizing/allpass_10k.toml\nsize: wrote build/size/allpass_10k.rst\n");
    assert_eq!(std::fs::read_to_string(project.join("sizing/allpass_10k.toml")).unwrap(), committed);
    let (success, stdout, stderr) = size(&project, &["--spec", "specs/allpass_10k.toml", "--sizing", "build/sizing", "--out", "build/size"]);
    assert!(success, "{stderr}");
    assert_eq!(stdout, "size: wrote build/sizing/allpass_10k.toml\nsize: wrote build/size/allpass_10k.rst\n");
    assert_eq!(std::fs::read_to_string(project.join("build/sizing/allpass_10k.toml")).unwrap(), committed);
}
