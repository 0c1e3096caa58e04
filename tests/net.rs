//! waspik net: every file it writes reads back into ngspice, and every bad input or hierarchy
//! stops it with an error that names the fault and leaves no file behind.

use std::collections::{BTreeMap, BTreeSet};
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

const TOPS: [&str; 9] = ["ca", "bias", "gain", "ctrl", "cin", "cfb", "c1", "c3", "c2"];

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
    let (written, lists): (Vec<PathBuf>, Vec<PathBuf>) = written.into_iter().partition(|path| path.extension().is_some_and(|extension| extension == "spice"));
    let names: Vec<String> = written.iter().map(|path| path.file_stem().unwrap().to_string_lossy().to_string()).collect();
    assert_eq!(names, ["bias", "c1", "c2", "c3", "ca", "cf", "cfb", "cin", "ctrl", "gain"], "files written");
    assert_eq!(lists.iter().map(|path| path.file_name().unwrap().to_string_lossy().to_string()).collect::<Vec<_>>(), ["ctrl_gates.txt"]);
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
    fails("gyro_fe", &["--top", "gyro_fe"], &["no generator yet for pdet (in gyro_fe); nothing written"]);
    // a cell with a generator beside it is not written either
    fails("gyro_fe_and_ca", &["--top", "ca", "--top", "gyro_fe"], &["no generator yet for", "pdet (in gyro_fe)"]);
    fails("pdet", &["--top", "pdet"], &["no generator yet for pdet;"]);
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
fn a_gain_stage_that_the_circuit_cannot_take_fails() {
    let path = sizing_variant("gain_switch", "[gain.reset_switch]\nw_um = 1.0\nl_um = 0.5\ncount = 2\n", "[gain.reset_switch]\nw_um = 1.0\nl_um = 0.5\ncount = 1\n");
    fails("gain_switch", &["--top", "gain", "--sizing", path.to_str().unwrap()], &["gain.reset_switch.count = 1, but the circuit has 2"]);
    let path = sizing_variant("gain_cin_apart", "cin_units = 24\n", "cin_units = 23\n");
    fails("gain_cin_apart", &["--top", "gain", "--sizing", path.to_str().unwrap()], &["gain.cin_units = 23, but [caparray.cin] holds 24 units"]);
    let path = sizing_variant("gain_nulling", "nulling_w_um = 0.69\n", "nulling_w_um = 1.0\n");
    fails("gain_nulling", &["--top", "gain", "--sizing", path.to_str().unwrap()], &["gain.compensation.nulling_w_um = 1, but the gain stage draws res_xhigh_po of 0.69 um"]);
    let path = sizing_variant("gain_no_mirror", "[gain.mirror]\nw_um = 4.0\n", "[gain.mirror]\n");
    fails("gain_no_mirror", &["--top", "gain", "--sizing", path.to_str().unwrap()], &["the generator of gain", "has no gain.mirror.w_um"]);
    let path = sizing_variant("gain_pair_of_three", "[gain.amplifier.pair]\nw_um = 4.0\nl_um = 1.0\ncount = 2\n", "[gain.amplifier.pair]\nw_um = 4.0\nl_um = 1.0\ncount = 3\n");
    fails("gain_pair_of_three", &["--top", "gain", "--sizing", path.to_str().unwrap()], &["gain.amplifier.pair.count = 3, but the circuit has 2"]);
}

/// The gain stage's pair devices, XM1A to XM2B, as (name, drain, gate, w, l) in the netlist's order.
fn gain_pair(text: &str) -> Vec<(String, String, String, f64, f64)> {
    let mut pair = Vec::new();
    for line in text.lines().filter(|line| line.starts_with("XM1") || line.starts_with("XM2")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(fields.len(), 8, "{line:?}");
        let value = |key: &str| -> f64 {
            let field = fields.iter().find_map(|field| field.strip_prefix(key)).unwrap_or_else(|| panic!("no {key} in {line:?}"));
            field.parse().unwrap_or_else(|_| panic!("{key}{field} in {line:?} is not a number"))
        };
        assert_eq!(&fields[3..6], ["tail", "tail", "sky130_fd_pr__pfet_g5v0d10v5"], "{line:?}");
        pair.push((fields[0].to_string(), fields[1].to_string(), fields[2].to_string(), value("w="), value("l=")));
    }
    pair
}

#[test]
fn the_gain_pair_is_two_halves_a_side_in_common_centroid() {
    let wanted = |half: f64| -> Vec<(String, String, String, f64, f64)> {
        [("XM1A", "d1", "sum"), ("XM2A", "d2", "vcm"), ("XM2B", "d2", "vcm"), ("XM1B", "d1", "sum")]
            .iter()
            .map(|(name, drain, gate)| (name.to_string(), drain.to_string(), gate.to_string(), half, 1.0))
            .collect()
    };
    // the committed sizing, 4 um a side, and the committed netlist
    let (success, stderr, written) = net("gain_pair", &["--top", "gain"]);
    assert!(success, "{stderr}");
    let path = written.iter().find(|path| path.ends_with("gain.spice")).expect("no gain.spice written");
    let text = std::fs::read_to_string(path).unwrap();
    assert_eq!(gain_pair(&text), wanted(2.0));
    assert_eq!(text, std::fs::read_to_string(root().join("netlist/gain.spice")).unwrap(), "netlist/gain.spice is not the generator's");
    // 5 um a side gives halves of 2.5 um
    let path = sizing_variant("gain_pair_wider", "[gain.amplifier.pair]\nw_um = 4.0\n", "[gain.amplifier.pair]\nw_um = 5.0\n");
    // a sizing other than the committed one writes only under build/
    let folder = build_scratch("gain_pair_wider");
    let (success, _, stderr) = waspik(&["net", "--top", "gain", "--sizing", path.to_str().unwrap(), "--out", folder.to_str().unwrap()]);
    assert!(success, "{stderr}");
    assert_eq!(gain_pair(&std::fs::read_to_string(folder.join("gain.spice")).unwrap()), wanted(2.5));
}

#[test]
fn a_garbled_gain_pair_line_fails() {
    let text = std::fs::read_to_string(root().join("netlist/gain.spice")).unwrap();
    assert_eq!(gain_pair(&text).len(), 4);
    let garbled = text.replacen("XM2A d2 vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1", "XM2A d2 vcm tail tail sky130_fd_pr__pfet_g5v0d10v5 w=two l=1", 1);
    assert_ne!(garbled, text);
    assert!(std::panic::catch_unwind(|| gain_pair(&garbled)).is_err(), "a width that is not a number was read");
    let short = text.replacen("XM1B d1 sum tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1", "XM1B d1 sum tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2", 1);
    assert_ne!(short, text);
    assert!(std::panic::catch_unwind(|| gain_pair(&short)).is_err(), "a device line without a length was read");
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

/// A scratch folder under build/, the only place where an explored run may write.
fn build_scratch(name: &str) -> PathBuf {
    let folder = root().join("build/test").join(format!("net-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs waspik from the project's root; returns whether it succeeded, its stdout and its stderr.
fn waspik(arguments: &[&str]) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_waspik")).current_dir(root()).args(arguments).output().unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

type Rectangle = (i32, i32, i32, i32);

/// What stands at each column and row of an array.
type Places = BTreeMap<(usize, usize), String>;

/// What stands at each column and row of a tiled array's GDS, read back with gds21: "dummy" for a
/// unit with a via2 beside its capm, else the index of the capacitor, 0 for a unit whose met3 stub
/// leaves its plate to the left and 1 for one whose stub leaves it to the right. Also the sides of
/// the capm shapes.
fn gds_units(path: &Path, cell: &str) -> (Places, BTreeSet<(i32, i32)>) {
    use gds21::{GdsElement, GdsLibrary};
    use waspik::tile::Layer;
    let library = GdsLibrary::load(path).unwrap_or_else(|error| panic!("{}: {error:?}", path.display()));
    let top = library.structs.iter().find(|found| found.name == cell).unwrap();
    let on = |layer: Layer| -> Vec<Rectangle> {
        top.elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsBoundary(boundary) if (boundary.layer, boundary.datatype) == layer.gds() => {
                    let xs: Vec<i32> = boundary.xy.iter().map(|point| point.x).collect();
                    let ys: Vec<i32> = boundary.xy.iter().map(|point| point.y).collect();
                    Some((*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()))
                }
                _ => None,
            })
            .collect()
    };
    let (capm, met3, via2) = (on(Layer::Capm), on(Layer::Met3), on(Layer::Via2));
    let columns: BTreeSet<i32> = capm.iter().map(|shape| shape.0).collect();
    let rows: BTreeSet<i32> = capm.iter().map(|shape| shape.1).collect();
    let columns: Vec<i32> = columns.into_iter().collect();
    let rows: Vec<i32> = rows.into_iter().collect();
    let mut units = BTreeMap::new();
    let mut sides = BTreeSet::new();
    for unit in &capm {
        sides.insert((unit.2 - unit.0, unit.3 - unit.1));
        let place = (columns.binary_search(&unit.0).unwrap(), rows.binary_search(&unit.1).unwrap());
        // the plate is the least met3 shape that holds capm
        let plate = met3
            .iter()
            .filter(|shape| shape.0 <= unit.0 && shape.1 <= unit.1 && shape.2 >= unit.2 && shape.3 >= unit.3)
            .min_by_key(|shape| (shape.2 - shape.0) as i64 * (shape.3 - shape.1) as i64)
            .unwrap_or_else(|| panic!("{cell}: no met3 plate under the capm at {unit:?}"));
        let beside = |shape: &&Rectangle| shape.1 >= plate.1 && shape.3 <= plate.3;
        let dummy = via2.iter().filter(beside).any(|via| via.2 <= unit.0 && via.0 >= plate.0);
        let left = met3.iter().filter(beside).any(|stub| stub.2 == plate.0);
        let right = met3.iter().filter(beside).any(|stub| stub.0 == plate.2);
        let what = match (dummy, left, right) {
            (true, false, false) => "dummy".to_string(),
            (false, true, false) => "0".to_string(),
            (false, false, true) => "1".to_string(),
            other => panic!("{cell}: the unit at {place:?} reads as {other:?}"),
        };
        assert!(units.insert(place, what).is_none(), "{cell}: two capm at {place:?}");
    }
    (units, sides)
}

/// What stands at each column and row of a netlist of an array: "dummy" for a unit with both
/// plates on vss, else the index of its capacitor among the ports. Also each unit's w and l.
fn netlist_units(text: &str) -> (Places, BTreeSet<(String, String)>) {
    let (_, ports) = header(text);
    let mut units = BTreeMap::new();
    let mut sizes = BTreeSet::new();
    for line in text.lines().filter(|line| line.starts_with('X')) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(fields.len(), 6, "{line:?}");
        assert_eq!(fields[3], "sky130_fd_pr__cap_mim_m3_1", "{line:?}");
        let mut place = fields[0].rsplitn(3, '_');
        let row: usize = place.next().unwrap().parse().unwrap();
        let column: usize = place.next().unwrap().parse().unwrap();
        let what = match (fields[1], fields[2]) {
            ("vss", "vss") => "dummy".to_string(),
            (top, bottom) => {
                let index = ports.iter().position(|port| port == top).unwrap_or_else(|| panic!("{line:?}: {top} is no port"));
                assert_eq!(ports[index + 1], bottom, "{line:?}");
                (index / 2).to_string()
            }
        };
        assert!(units.insert((column, row), what).is_none(), "two units at column {column} and row {row}");
        sizes.insert((fields[4].to_string(), fields[5].to_string()));
    }
    (units, sizes)
}

#[test]
fn an_explored_array_nets_unit_for_unit_as_the_tiler_draws_it() {
    let two = "tests/cases/tile_two.toml";
    let cases: [(&str, &str, &[&str]); 4] = [
        ("c1", "sizing/gyro_10k.toml", &["--units", "4x4", "--dummies", "2"]),
        ("uneven", two, &["--units", "8x4", "--pattern", "interdigitated"]),
        ("uneven", two, &["--units", "4x8"]),
        ("pair", two, &["--units", "5x2", "--pattern", "plain", "--dummies", "0"]),
    ];
    for (cell, sizing, options) in cases {
        let folder = build_scratch(&format!("placement_{cell}_{}", options.join("_")));
        let text = folder.to_str().unwrap();
        let mut tile = vec!["tile", "caparray", "--cell", cell, "--sizing", sizing, "--gds", text, "--lef", text, "--report", text];
        tile.extend_from_slice(options);
        let (success, _, stderr) = waspik(&tile);
        assert!(success, "{cell} {options:?}: tile: {stderr}");
        let mut net = vec!["net", "--top", cell, "--sizing", sizing, "--out", text];
        net.extend_from_slice(options);
        let (success, _, stderr) = waspik(&net);
        assert!(success, "{cell} {options:?}: net: {stderr}");

        let (drawn, sides) = gds_units(&folder.join(format!("{cell}.gds")), cell);
        let netlist = std::fs::read_to_string(folder.join(format!("{cell}.spice"))).unwrap();
        let (listed, sizes) = netlist_units(&netlist);
        assert_eq!(sides.len(), 1, "{cell} {options:?}: capm of sides {sides:?}");
        let (width, height) = *sides.iter().next().unwrap();
        let side = format!("{}", width as f64 / 1000.0);
        let wanted: BTreeSet<(String, String)> = [(format!("w={side}"), format!("l={}", height as f64 / 1000.0))].into();
        assert_eq!(sizes, wanted, "{cell} {options:?}: the units' w and l against capm");
        println!("{cell} {options:?}: {} units of {side} um, {} dummies", drawn.len(), drawn.values().filter(|what| *what == "dummy").count());
        assert_eq!(listed, drawn, "{cell} {options:?}: the netlist's units against the GDS's");
        assert!(netlist.lines().next().unwrap().contains(&options.join(" ")), "{cell}: the header names the options");
    }
}

/// The bytes of every file in the folders of the signed-off build, by path.
fn signed_off_files() -> BTreeMap<PathBuf, Vec<u8>> {
    ["lef", "netlist", "sizing", "build/lef", "build/gds", "build/tile", "build/net"]
        .iter()
        .flat_map(|folder| files_under(&root().join(folder)))
        .map(|path| {
            let bytes = std::fs::read(&path).unwrap();
            (path, bytes)
        })
        .collect()
}

#[test]
fn the_arrays_of_another_sizing_are_cells() {
    let before = signed_off_files();
    let (success, stdout, stderr) = waspik(&["net", "--top", "pair", "--top", "uneven", "--sizing", "tests/cases/tile_two.toml"]);
    assert!(success, "{stderr}");
    for cell in ["pair", "uneven"] {
        assert!(stdout.contains(&format!("net: wrote build/explore/net/{cell}.spice")), "{stdout}");
    }
    let text = std::fs::read_to_string(root().join("build/explore/net/pair.spice")).unwrap();
    assert!(text.starts_with("* Generated by `waspik net` with the generator net::caparray from tests/cases/tile_two.toml"), "{text}");
    assert_eq!(header(&text), ("pair".to_string(), ["ca", "ca_bottom", "cb", "cb_bottom", "vss"].map(str::to_string).to_vec()));
    let (units, sizes) = netlist_units(&text);
    assert_eq!(units.len(), 36);
    assert_eq!(units.values().filter(|what| *what == "0").count(), 8);
    assert_eq!(units.values().filter(|what| *what == "1").count(), 8);
    assert_eq!(sizes, [("w=7.75".to_string(), "l=7.75".to_string())].into());
    assert!(before == signed_off_files(), "an explored net changed the signed-off files");
}

#[test]
fn an_explored_net_into_the_signed_off_folders_is_refused() {
    let before = signed_off_files();
    let outside = std::env::temp_dir().join(format!("waspik-net-explore-{}", std::process::id()));
    for (arguments, says) in [
        (vec!["--top", "c1", "--units", "4x4", "--out", "netlist"], "writes only under build/"),
        (vec!["--top", "c1", "--dummies", "2", "--out", outside.to_str().unwrap()], "writes only under build/"),
        (vec!["--top", "c1", "--units", "4x4", "--out", "build/net"], "build/net holds the signed-off build"),
        (vec!["--top", "pair", "--sizing", "tests/cases/tile_two.toml", "--out", "build/net"], "build/net holds the signed-off build"),
    ] {
        let mut all = vec!["net"];
        all.extend(arguments.iter().copied());
        let (success, _, stderr) = waspik(&all);
        println!("{arguments:?}: {}", stderr.trim());
        assert!(!success, "{arguments:?}: exit 0");
        assert!(stderr.contains("--out") && stderr.contains(says), "{arguments:?}: {stderr:?} does not say {says:?}");
    }
    assert!(!outside.exists());
    assert!(before == signed_off_files(), "a refused net changed the signed-off files");
}

#[test]
fn array_options_that_cannot_be_met_fail() {
    let two = "tests/cases/tile_two.toml";
    fails("not_an_array", &["--top", "ca", "--units", "4x4"], &["--top ca", "not a [caparray]"]);
    fails("ratio", &["--top", "uneven", "--units", "5x5", "--sizing", two], &["multiple of 16", "grids that fit", "8x4"]);
    fails("too_wide", &["--top", "c1", "--units", "1x1"], &["outside the 2 to 30 um", "grids that fit", "2x2"]);
    fails("pattern", &["--top", "c1", "--pattern", "spiral"], &["unknown pattern"]);
    fails("units", &["--top", "c1", "--units", "4by4"], &["is not COLUMNSxROWS"]);
    fails("missing", &["--top", "pair", "--units", "4x4", "--sizing", "tests/cases/no_such_sizing.toml"], &["cannot read the sizing"]);
    fails("garbled", &["--top", "cf", "--units", "4x4", "--sizing", "tests/cases/tile_garbled.toml"], &["is not a readable sizing"]);
    fails("unknown", &["--top", "nocell", "--units", "4x4", "--sizing", two], &["nocell"]);
}

#[test]
fn options_that_repeat_the_sizing_write_the_committed_netlist() {
    let (success, stderr, written) = net("as_sized", &["--top", "c2", "--top", "cf", "--units", "2x2", "--pattern", "centroid", "--dummies", "1"]);
    assert!(!success && stderr.contains("--units 2x2, where the sizing gives 5x1"), "cf on 2 x 2 is explored: {stderr}");
    assert!(written.is_empty());
    let (success, stderr, written) = net("as_sized", &["--top", "c2", "--units", "2x2", "--pattern", "centroid", "--dummies", "1"]);
    assert!(success, "{stderr}");
    assert_eq!(written.len(), 1);
    assert_eq!(std::fs::read_to_string(&written[0]).unwrap(), std::fs::read_to_string(root().join("netlist/c2.spice")).unwrap());
}

#[test]
fn ctrl_follows_its_pulse_table() {
    use waspik::ctrl::{Kind, GATES, PORTS};
    let (success, stderr, written) = net("ctrl", &["--top", "ctrl"]);
    assert!(success, "waspik net failed: {stderr}");
    let spice = written.iter().find(|path| path.ends_with("ctrl.spice")).expect("no ctrl.spice");
    let text = std::fs::read_to_string(spice).unwrap();
    let (name, ports) = header(&text);
    assert_eq!(name, "ctrl");
    assert_eq!(ports, PORTS);
    // each gate's devices, with the gate's inputs on their gates and its output on a drain
    let devices: Vec<Vec<&str>> = text.lines().filter(|line| line.starts_with('X')).map(|line| line.split_whitespace().collect()).collect();
    for gate in GATES {
        let suffixes: &[&str] = match gate.kind {
            Kind::Inverter => &["N", "P"],
            Kind::Nand | Kind::Nor => &["NA", "NB", "NC", "PA", "PB", "PC"],
            Kind::Delay => &["PS", "P", "N", "C"],
        };
        let own: Vec<&Vec<&str>> = devices.iter().filter(|fields| suffixes.iter().any(|suffix| fields[0] == format!("X{}{suffix}", gate.name))).collect();
        let expected = match gate.kind {
            Kind::Inverter => 2,
            Kind::Nand | Kind::Nor => 2 * gate.inputs.len(),
            Kind::Delay => 4,
        };
        assert_eq!(own.len(), expected, "gate {}: {own:?}", gate.name);
        for input in gate.inputs {
            assert!(own.iter().any(|fields| fields[2] == *input), "gate {}: no device with its gate on {input}", gate.name);
        }
        assert!(own.iter().any(|fields| fields[1] == gate.output), "gate {}: no device drains into {}", gate.name, gate.output);
    }
    // the gates of Table 2 take share with dclk for P1 and with dclk_b for P2
    let inputs = |name: &str| GATES.iter().find(|gate| gate.name == name).unwrap().inputs;
    assert_eq!(inputs("P1N"), ["share", "dclk"]);
    assert_eq!(inputs("P2N"), ["share", "dclk_b"]);
    // the gate list holds the same gates in the same order
    let list = written.iter().find(|path| path.ends_with("ctrl_gates.txt")).expect("no ctrl_gates.txt");
    let list = std::fs::read_to_string(list).unwrap();
    let rows: Vec<&str> = list.lines().filter(|line| !line.starts_with('#')).collect();
    assert_eq!(rows.len(), GATES.len());
    for (row, gate) in rows.iter().zip(GATES) {
        let fields: Vec<&str> = row.split_whitespace().collect();
        assert_eq!(&fields[..4], [gate.name, gate.kind.name(), &gate.inputs.join(","), gate.output], "{row}");
    }
}
