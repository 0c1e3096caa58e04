//! layout/gates.tcl, which reads the gate list of ctrl and gives the devices of its gate rows, run
//! with tclsh: on the list that waspik net writes, against the schematic written beside it, and on
//! the broken lists of tests/cases/gate_list, each of which must stop the reader.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-gate-list-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs a Tcl script that sources layout/gates.tcl; returns whether tclsh exited 0 and its stdout
/// followed by its stderr.
fn tcl(name: &str, body: &str, arguments: &[&Path]) -> (bool, String) {
    let folder = scratch(name);
    let script = folder.join("run.tcl");
    std::fs::write(&script, format!("source {{{}}}\n{body}", root().join("layout/gates.tcl").display())).unwrap();
    let output = Command::new("tclsh").arg(&script).args(arguments).output().expect("tclsh does not start");
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

const LIST_DEVICES: &str = "foreach gate [read_gates [lindex $argv 0]] {
    set devices [gate_devices $gate]
    foreach kind {nmos pmos caps} {
        foreach device [dict get $devices $kind] { puts \"$kind [dict get $gate name] $device\" }
    }
}
";

/// One device of the schematic: its model's kind, its nodes and its w and l.
struct Schematic {
    kind: &'static str,
    nodes: Vec<String>,
    w: f64,
    l: f64,
}

fn schematic(text: &str) -> BTreeMap<String, Schematic> {
    let mut devices = BTreeMap::new();
    for line in text.lines().filter(|line| line.starts_with('X')) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let model = fields.iter().position(|f| f.starts_with("sky130_fd_pr__")).expect("no model");
        let kind = match fields[model] {
            "sky130_fd_pr__nfet_g5v0d10v5" => "nmos",
            "sky130_fd_pr__pfet_g5v0d10v5" => "pmos",
            "sky130_fd_pr__cap_mim_m3_1" => "caps",
            other => panic!("a device of {other} in {line}"),
        };
        let value = |key: &str| -> f64 { fields.iter().find_map(|f| f.strip_prefix(key)).expect("no size").parse().unwrap() };
        let nodes = fields[1..model].iter().map(|s| s.to_string()).collect();
        devices.insert(fields[0][1..].to_ascii_lowercase(), Schematic { kind, nodes, w: value("w="), l: value("l=") });
    }
    devices
}

#[test]
fn gate_rows_hold_the_schematic_devices() {
    let out = scratch("net").join("out");
    let written = Command::new(env!("CARGO_BIN_EXE_waspik")).current_dir(root()).args(["net", "--top", "ctrl", "--out"]).arg(&out).output().unwrap();
    assert!(written.status.success(), "{}", String::from_utf8_lossy(&written.stderr));
    let (success, text) = tcl("devices", LIST_DEVICES, &[&out.join("ctrl_gates.txt")]);
    assert!(success, "{text}");
    let netlist = schematic(&std::fs::read_to_string(out.join("ctrl.spice")).unwrap());

    let mut drawn = BTreeSet::new();
    let mut previous: Option<(String, String, Vec<String>)> = None;
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let (kind, gate, name) = (fields[0], fields[1], fields[2].to_string());
        let device = netlist.get(&name).unwrap_or_else(|| panic!("{name} of gate {gate} is not in ctrl.spice"));
        assert_eq!(device.kind, kind, "{name}");
        assert!(drawn.insert(name.clone()), "{name} twice");
        if kind == "caps" {
            // {name side top bottom}
            let side: f64 = fields[3].parse().unwrap();
            assert_eq!((side, side), (device.w, device.l), "{name}");
            assert_eq!(&fields[4..6], &device.nodes[..], "{name}");
            continue;
        }
        // {name w l left right gate tie}; the schematic's nodes are d g s b
        let (w, l): (f64, f64) = (fields[3].parse().unwrap(), fields[4].parse().unwrap());
        assert_eq!((w, l), (device.w, device.l), "{name}");
        assert_eq!(fields[7], device.nodes[1], "the gate of {name}");
        assert_eq!(fields[8], "none", "{name} has its gate tied to a strip");
        let strips = [device.nodes[0].clone(), device.nodes[2].clone()];
        for strip in &fields[5..7] {
            if !["-", "="].contains(strip) {
                assert!(strips.contains(&strip.to_string()), "{name}: strip {strip} is neither {} nor {}", strips[0], strips[1]);
            }
        }
        if fields[5..7].iter().all(|s| !["-", "="].contains(s)) {
            let mut drawn_pair = [fields[5].to_string(), fields[6].to_string()];
            let mut schematic_pair = strips.clone();
            drawn_pair.sort();
            schematic_pair.sort();
            assert_eq!(drawn_pair, schematic_pair, "{name}");
        }
        // a strip "=" joins the right strip of the device before it, which must be open and share
        // an inner node of the stack with it
        if fields[5] == "=" {
            let (before, before_right, before_strips) = previous.clone().unwrap_or_else(|| panic!("{name} joins no device"));
            assert_eq!(before_right, "-", "{name} joins {before}, whose right strip has a bus");
            let inner: Vec<&String> = strips.iter().filter(|node| before_strips.contains(node) && !["vdd", "vss"].contains(&node.as_str())).collect();
            assert_eq!(inner.len(), 1, "{name} and {before} share no inner node");
        }
        previous = Some((name.clone(), fields[6].to_string(), strips.to_vec()));
    }
    let gates_start = std::fs::read_to_string(out.join("ctrl.spice")).unwrap();
    let after: BTreeSet<String> = gates_start.split("* gates of the pulse table").nth(1).expect("no gates comment").lines().filter(|line| line.starts_with('X')).map(|line| line.split_whitespace().next().unwrap()[1..].to_ascii_lowercase()).collect();
    assert_eq!(drawn, after, "the gate rows and the schematic's gates hold different devices");
    assert_eq!(drawn.len(), 100, "{drawn:?}");
}

#[test]
fn gates_on_decision_apart_and_the_others_in_whole_groups_of_the_table_order() {
    let out = scratch("groups-net").join("out");
    let written = Command::new(env!("CARGO_BIN_EXE_waspik")).current_dir(root()).args(["net", "--top", "ctrl", "--out"]).arg(&out).output().unwrap();
    assert!(written.status.success());
    // as layout/ctrl.tcl takes them: the gates on decision apart, the others in groups
    let body = "lassign [gates_taking [read_gates [lindex $argv 0]] decision] beside others
puts \"beside [lmap gate $beside { dict get $gate name }]\"
foreach group [gate_groups $others 8] {
    set count 0
    foreach gate $group { incr count [llength [dict get [gate_devices $gate] nmos]] }
    puts \"$count [lmap gate $group { dict get $gate name }]\"
}
";
    let (success, text) = tcl("groups", body, &[&out.join("ctrl_gates.txt")]);
    assert!(success, "{text}");
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("beside IA"), "{text}");
    let groups: Vec<&str> = lines.collect();
    // the first group, drawn next to the comparator, carries the reset path on
    assert!(groups[0].split_whitespace().skip(1).take(2).eq(["IB", "IR"]), "{text}");
    for group in &groups {
        let count: usize = group.split_whitespace().next().unwrap().parse().unwrap();
        assert!(count <= 8, "{group}");
    }
    let order: Vec<&str> = ["IA"].into_iter().chain(groups.iter().flat_map(|group| group.split_whitespace().skip(1))).collect();
    let table: Vec<String> = std::fs::read_to_string(out.join("ctrl_gates.txt")).unwrap().lines().filter(|line| !line.starts_with('#')).map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
    assert_eq!(order, table);
}

#[test]
fn broken_gate_lists_stop_the_reader() {
    let cases = root().join("tests/cases/gate_list");
    for (file, says) in [
        ("missing.txt", "no gate list"),
        ("no_columns.txt", "so it is no gate list"),
        ("empty.txt", "holds no gate"),
        ("short_line.txt", "line 4: fewer than five fields"),
        ("unknown_kind.txt", "line 3: unknown kind xor"),
        ("nand_one_input.txt", "line 4: the nand F1 does not take 1 inputs"),
        ("nor_three_inputs.txt", "line 3: the nor NC does not take 3 inputs"),
        ("delay_without_cap.txt", "line 3: the delay DS1 needs a cap size"),
        ("inverter_with_source.txt", "line 3: the inverter IA takes no source size"),
        ("inverter_without_p.txt", "line 3: the inverter IA needs a p size"),
        ("garbled_size.txt", "line 3: no size in n=1/half"),
        ("zero_size.txt", "line 3: a size of zero in n=0/0.5"),
        ("size_twice.txt", "line 3: n given twice"),
        ("gate_twice.txt", "line 4: gate IA twice"),
        ("two_drivers.txt", "line 4: above has a driver already"),
        ("bad_net.txt", "line 3: no net name in deci$ion"),
        ("oblong_cap.txt", "the delay DS1: a MIM square of 8 by 4 um is no square"),
    ] {
        let (success, text) = tcl(file, LIST_DEVICES, &[&cases.join(file)]);
        assert!(!success, "{file}: the reader went on\n{text}");
        assert!(text.contains(says), "{file}: no {says:?} in\n{text}");
    }
}

#[test]
fn netlist_sizes_stop_on_a_missing_or_garbled_netlist() {
    let body = "puts [netlist_sizes [lindex $argv 0]]\n";
    let folder = scratch("sizes");
    let (success, text) = tcl("sizes-missing", body, &[&folder.join("none.spice")]);
    assert!(!success && text.contains("no netlist"), "{text}");
    let cases = root().join("tests/cases/gate_list");
    let (success, text) = tcl("sizes-garbled", body, &[&cases.join("garbled_netlist.spice")]);
    assert!(!success && text.contains("no size in XMB"), "{text}");
    let (success, text) = tcl("sizes-empty", body, &[&cases.join("empty_netlist.spice")]);
    assert!(!success && text.contains("holds no device"), "{text}");
    let (success, text) = tcl("sizes-committed", body, &[&root().join("netlist/ctrl.spice")]);
    assert!(success && text.contains("mh {0.42 20}") && text.contains("m1a {4 1}"), "{text}");
}
