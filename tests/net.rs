//! waspik net: every file it writes reads back into ngspice, and every bad input or hierarchy
//! stops it with an error that names the fault and leaves no file behind.

use std::path::{Path, PathBuf};
use std::process::Command;
use waspik::net::{self, Cell, Device, Instance, Sizing, Subckt};
use waspik::{pdk, spice};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-net-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder).into_iter().flatten().flatten().map(|entry| entry.path()).collect();
    files.sort();
    files
}

/// Runs waspik net from the project's root into OUT, a scratch folder; returns whether it
/// succeeded, its stderr and the files it wrote.
fn net(name: &str, arguments: &[&str]) -> (bool, String, Vec<PathBuf>) {
    let folder = scratch(name);
    let out = folder.join("out");
    let output = Command::new(env!("CARGO_BIN_EXE_waspik")).current_dir(root()).arg("net").args(arguments).arg("--out").arg(&out).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string(), files_under(&out))
}

fn fails(name: &str, arguments: &[&str], says: &[&str]) {
    let (success, stderr, written) = net(name, arguments);
    println!("{name}: {}", stderr.trim());
    assert!(!success, "{name}: exit 0");
    for words in says {
        assert!(stderr.contains(words), "{name}: {stderr:?} does not say {words:?}");
    }
    assert!(written.is_empty(), "{name}: wrote {written:?}");
}

const TOPS: [&str; 7] = ["ca", "bias", "cin", "cfb", "c1", "c3", "c2"];

fn top_arguments() -> Vec<&'static str> {
    TOPS.iter().flat_map(|top| ["--top", *top]).collect()
}

/// The subcircuit's name and ports from the .subckt line of a written file.
fn header(text: &str) -> (String, Vec<String>) {
    let line = text.lines().find(|line| line.starts_with(".subckt ")).expect("no .subckt line");
    let mut fields = line.split_whitespace().skip(1);
    let name = fields.next().expect("no name on the .subckt line").to_string();
    (name, fields.map(str::to_string).collect())
}

#[test]
fn every_file_reads_back_into_ngspice() {
    let (success, stderr, written) = net("read_back", &top_arguments());
    assert!(success, "waspik net failed: {stderr}");
    let names: Vec<String> = written.iter().map(|path| path.file_stem().unwrap().to_string_lossy().to_string()).collect();
    assert_eq!(names, ["bias", "c1", "c2", "c3", "ca", "cf", "cfb", "cin"], "files written");
    let library = pdk::SKY130A.library(&pdk::pdk_root().unwrap()).unwrap();
    let includes: String = written.iter().map(|path| format!(".include {}\n", path.display())).collect();
    for path in &written {
        let text = std::fs::read_to_string(path).unwrap();
        let (name, ports) = header(&text);
        assert_eq!(path.file_stem().unwrap().to_string_lossy(), name, "{}: one subcircuit a file, named as the file", path.display());
        assert_eq!(text.lines().filter(|line| line.starts_with(".subckt")).count(), 1, "{}: one subcircuit", path.display());
        // vdd at 3.3 V, vss at ground and every other port through 1 Mohm to mid-rail
        let mut deck = format!("read-back of {name}\n.lib {} tt\n.temp 27\n.option gmin=1e-15\n{includes}vmid mid 0 1.65\n", library.display());
        for port in &ports {
            match port.as_str() {
                "vdd" => deck += "vvdd p_vdd 0 3.3\n",
                "vss" => deck += "vvss p_vss 0 0\n",
                port => deck += &format!("r_{port} p_{port} mid 1meg\n"),
            }
        }
        let nodes: Vec<String> = ports.iter().map(|port| format!("p_{port}")).collect();
        deck += &format!("xtop {} {name}\n.control\nop\n", nodes.join(" "));
        for port in &ports {
            deck += &format!("let value_{port} = v(p_{port})\necho \"{port} = $&value_{port}\"\n");
        }
        deck += ".endc\n.end\n";
        let folder = scratch(&format!("read_back_{name}"));
        spice::run(&folder, &deck).unwrap_or_else(|error| panic!("{name}: {error:#}"));
        let values = spice::printed(&folder).unwrap();
        for port in &ports {
            let value = values.get(port).unwrap_or_else(|| panic!("{name}: the .op printed no voltage of {port}"));
            assert!(value.is_finite() && (-0.1..=3.4).contains(value), "{name}: {port} at {value} V");
        }
        println!("{name}: .op of {} ports read back", ports.len());
    }
}

#[test]
fn no_multiplier_on_any_instance() {
    let (success, stderr, written) = net("multiplier", &top_arguments());
    assert!(success, "waspik net failed: {stderr}");
    for path in written.iter().chain(files_under(&root().join("netlist")).iter()) {
        let text = std::fs::read_to_string(path).unwrap();
        for line in text.lines().filter(|line| line.starts_with('X')) {
            let multiplier = line.split_whitespace().any(|field| field.to_ascii_lowercase().starts_with("m="));
            assert!(!multiplier, "{}: {line:?} has m=", path.display());
        }
    }
}

#[test]
fn the_front_end_names_each_missing_generator() {
    fails("gyro_fe", &["--top", "gyro_fe"], &["no generator yet for ctrl (in gyro_fe), gain (in gyro_fe), pdet (in gyro_fe); nothing written"]);
    // a cell with a generator beside it is not written either
    fails("gyro_fe_and_ca", &["--top", "ca", "--top", "gyro_fe"], &["no generator yet for", "gain (in gyro_fe)"]);
    fails("gain", &["--top", "gain"], &["no generator yet for gain;"]);
}

#[test]
fn an_unknown_cell_fails() {
    fails("unknown", &["--top", "nocell"], &["--top nocell: not a cell", "known: gyro_fe, ca"]);
}

/// The committed sizing with one line replaced, in a scratch folder.
fn sizing_variant(name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(root().join("sizing/gyro_10k.toml")).unwrap();
    assert!(text.contains(from), "the sizing has no {from:?}");
    let path = scratch(&format!("{name}_sizing")).join("gyro_10k.toml");
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

#[test]
fn a_missing_sizing_key_fails() {
    let path = sizing_variant("no_pair_width", "[ca.pair]\nw_um = 26.0\n", "[ca.pair]\n");
    fails("no_pair_width", &["--top", "ca", "--sizing", path.to_str().unwrap()], &["the generator of ca", "has no ca.pair.w_um"]);
    let path = sizing_variant("no_cf_array", "[caparray.cf]\n", "[caparray.cf_spare]\n");
    fails("no_cf_array", &["--top", "cf", "--sizing", path.to_str().unwrap()], &["the generator of cf", "[caparray.cf]: missing field `unit_side_um`"]);
    fails("no_sizing", &["--top", "ca", "--sizing", "sizing/nokit_10k.toml"], &["cannot read the sizing sizing/nokit_10k.toml"]);
    let path = sizing_variant("garbled", "[ca.pair]\n", "[ca.pair\n");
    fails("garbled", &["--top", "ca", "--sizing", path.to_str().unwrap()], &["is not a readable sizing"]);
}

#[test]
fn a_count_that_the_circuit_cannot_take_fails() {
    let path = sizing_variant("pair_of_six", "l_um = 0.5\ncount = 8\n", "l_um = 0.5\ncount = 6\n");
    fails("pair_of_six", &["--top", "ca", "--sizing", path.to_str().unwrap()], &["ca.pair.count = 6 is not a multiple of 4"]);
    let path = sizing_variant("cf_apart", "cf_units = 5\n", "cf_units = 4\n");
    fails("cf_apart", &["--top", "ca", "--sizing", path.to_str().unwrap()], &["ca.cf_units = 4, but [caparray.cf] holds 5 units"]);
    let path = sizing_variant("half_width", "[ca.pair]\nw_um = 26.0\n", "[ca.pair]\nw_um = -26.0\n");
    fails("half_width", &["--top", "ca", "--sizing", path.to_str().unwrap()], &["ca.pair.w_um = -26.0 is not a positive number"]);
    // the bias cell: a PMOS unit short of its legs, a cascode over, and a resistor of a width the
    // PDK does not draw
    let path = sizing_variant("bias_mirror", "[bias.mirror]\nw_um = 2.0\nl_um = 8.0\ncount = 28\n", "[bias.mirror]\nw_um = 2.0\nl_um = 8.0\ncount = 27\n");
    fails("bias_mirror", &["--top", "bias", "--sizing", path.to_str().unwrap()], &["bias.mirror.count = 27, but the circuit has 28"]);
    let path = sizing_variant("bias_cascode", "[bias.cascode]\nw_um = 4.0\nl_um = 1.0\ncount = 16\n", "[bias.cascode]\nw_um = 4.0\nl_um = 1.0\ncount = 17\n");
    fails("bias_cascode", &["--top", "bias", "--sizing", path.to_str().unwrap()], &["bias.cascode.count = 17, but the circuit has 16"]);
    let path = sizing_variant("bias_resistor", "[bias.r1]\nw_um = 0.69\n", "[bias.r1]\nw_um = 1.0\n");
    fails("bias_resistor", &["--top", "bias", "--sizing", path.to_str().unwrap()], &["bias.r1.w_um = 1, but the bias cell draws res_xhigh_po of 0.69 um"]);
}

/// A registry of made-up cells for the hierarchy's faults, each with a generator below.
fn generate(sizing: &Sizing, name: &str) -> anyhow::Result<Subckt> {
    let _ = sizing;
    let mut cell = Subckt::new(name, &["a", "vss"]);
    match name {
        "top" => {
            cell.instance(Instance::new("one", "leaf", &["a", "vss"]));
            cell.instance(Instance::new("two", "leaf", &["a", "vss"]));
        }
        "looping" => cell.instance(Instance::new("down", "back", &["a", "vss"])),
        "back" => cell.instance(Instance::new("up", "looping", &["a", "vss"])),
        "itself" => cell.instance(Instance::new("again", "itself", &["a", "vss"])),
        "twice" => {
            cell.instance(Instance::new("unit", "leaf", &["a", "vss"]));
            cell.instance(Instance::new("UNIT", "leaf", &["vss", "a"]));
        }
        "twice_device" => {
            cell.device(Device::sky130("M1", "nfet_g5v0d10v5", &["a", "a", "vss", "vss"], 1.0, 1.0));
            cell.instance(Instance::new("M1", "leaf", &["a", "vss"]));
        }
        "nokit" => {
            let mut device = Device::sky130("M1", "nfet_g5v0d10v5", &["a", "a", "vss", "vss"], 1.0, 1.0);
            device.kit = "nokit".to_string();
            cell.device(device);
        }
        "nodevice" => cell.device(Device::sky130("M1", "nfet_nokit", &["a", "a", "vss", "vss"], 1.0, 1.0)),
        "three_nodes" => cell.device(Device::sky130("M1", "nfet_g5v0d10v5", &["a", "a", "vss"], 1.0, 1.0)),
        "multiplied" => {
            let mut device = Device::sky130("M1", "nfet_g5v0d10v5", &["a", "a", "vss", "vss"], 1.0, 1.0);
            device.parameters.push(("m".to_string(), 2.0));
            cell.device(device);
        }
        "short_instance" => cell.instance(Instance::new("one", "leaf", &["a"])),
        "stranger" => cell.instance(Instance::new("one", "nocell", &["a", "vss"])),
        "orphan" => cell.instance(Instance::new("one", "unbuilt", &["a", "vss"])),
        "spaced" => cell.instance(Instance::new("one", "leaf", &["a b", "vss"])),
        _ => cell.device(Device::sky130("C1", "cap_mim_m3_1", &["a", "vss"], 5.0, 5.0)),
    }
    Ok(cell)
}

const CELLS: &[Cell] = &[
    Cell { name: "top", generator: Some(("test", generate)) },
    Cell { name: "leaf", generator: Some(("test", generate)) },
    Cell { name: "looping", generator: Some(("test", generate)) },
    Cell { name: "back", generator: Some(("test", generate)) },
    Cell { name: "itself", generator: Some(("test", generate)) },
    Cell { name: "twice", generator: Some(("test", generate)) },
    Cell { name: "twice_device", generator: Some(("test", generate)) },
    Cell { name: "nokit", generator: Some(("test", generate)) },
    Cell { name: "nodevice", generator: Some(("test", generate)) },
    Cell { name: "three_nodes", generator: Some(("test", generate)) },
    Cell { name: "multiplied", generator: Some(("test", generate)) },
    Cell { name: "short_instance", generator: Some(("test", generate)) },
    Cell { name: "stranger", generator: Some(("test", generate)) },
    Cell { name: "orphan", generator: Some(("test", generate)) },
    Cell { name: "spaced", generator: Some(("test", generate)) },
    Cell { name: "unbuilt", generator: None },
];

fn build_error(top: &str) -> String {
    let sizing = Sizing::parse("", "empty.toml").unwrap();
    match net::build(&[top.to_string()], CELLS, &sizing) {
        Ok(built) => panic!("{top}: built {} cells", built.len()),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn a_hierarchy_builds_children_first_and_each_once() {
    let sizing = Sizing::parse("", "empty.toml").unwrap();
    let built = net::build(&["top".to_string(), "leaf".to_string()], CELLS, &sizing).unwrap();
    let names: Vec<&str> = built.iter().map(|generated| generated.subckt.name.as_str()).collect();
    assert_eq!(names, ["leaf", "top"]);
}

#[test]
fn hierarchy_faults_fail() {
    let cases = [
        ("looping", "the hierarchy loops: looping -> back -> looping"),
        ("itself", "the hierarchy loops: itself -> itself"),
        ("twice", "twice: two instances named unit and UNIT"),
        ("twice_device", "twice_device: two instances named M1 and M1"),
        ("nokit", "--kit nokit: unknown kit"),
        ("nodevice", "device nfet_nokit: not a device of kit sky130A"),
        ("three_nodes", "device M1 has 3 nodes; nfet_g5v0d10v5 of kit sky130A has 4 (d g s b)"),
        ("multiplied", "device M1 has m=, which nfet_g5v0d10v5 does not take"),
        ("short_instance", "short_instance: instance one has 1 nodes; leaf has 2 ports (a vss)"),
        ("stranger", "stranger instantiates nocell, which is not a cell"),
        ("orphan", "no generator yet for unbuilt (in orphan); nothing written"),
        ("spaced", "node \"a b\" is not a SPICE name"),
    ];
    for (top, says) in cases {
        let error = build_error(top);
        println!("{top}: {error}");
        assert!(error.contains(says), "{top}: {error:?} does not say {says:?}");
    }
}

#[test]
fn the_kit_of_a_device_is_named() {
    // the nokit case names the device and the kits that exist
    let error = build_error("nokit");
    assert!(error.contains("nokit: device M1") && error.contains("known: sky130A"), "{error}");
}
