//! Each array's capacitance against its units times the kit's model of cap_mim_m3_1, and against
//! an ngspice AC run of its committed netlist at tt, held to a part in a million so that one unit
//! dropped or one unit 5 % wider fails. Needs ngspice and PDK_ROOT.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use waspik::tile::{read_sizing, ArraySizing, MimModel};
use waspik::{pdk, spice};

const TOLERANCE: f64 = 1e-6;
const ARRAYS: [&str; 6] = ["cf", "cin", "cfb", "c1", "c3", "c2"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn model() -> MimModel {
    MimModel::read(&pdk::pdk_root().unwrap(), "tt").unwrap()
}

fn sizing(cell: &str) -> ArraySizing {
    read_sizing(&root().join("sizing/gyro_10k.toml"), cell).unwrap()
}

/// The sizes (w, l) in um of the units between each pair of nodes.
type Units = BTreeMap<(String, String), Vec<(f64, f64)>>;

/// The subcircuit's ports and its units, from a netlist.
fn units_of(netlist: &str) -> Result<(Vec<String>, Units), String> {
    let ports = netlist
        .lines()
        .find_map(|line| line.strip_prefix(".subckt "))
        .ok_or("no .subckt line")?
        .split_whitespace()
        .skip(1)
        .map(str::to_string)
        .collect();
    let mut units = Units::new();
    for line in netlist.lines().filter(|line| line.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 6 || words[3] != "sky130_fd_pr__cap_mim_m3_1" {
            return Err(format!("{line:?} is not one unit of cap_mim_m3_1"));
        }
        let size = |key: &str| -> Result<f64, String> {
            words[4..].iter().find_map(|word| word.strip_prefix(key)).ok_or(format!("{line:?}: no {key}"))?.parse().map_err(|_| format!("{line:?}: {key}"))
        };
        units.entry((words[1].to_string(), words[2].to_string())).or_default().push((size("w=")?, size("l=")?));
    }
    Ok((ports, units))
}

/// The capacitance between a capacitor's plates from one AC run at 1 MHz, with every other port
/// on ground. It is printed to 12 digits, because echo's six would take up the tolerance.
fn ac_capacitance(name: &str, cell: &str, netlist: &Path, ports: &[String], top: &str, bottom: &str) -> f64 {
    let library = pdk::SKY130A.library(&pdk::pdk_root().unwrap()).unwrap();
    let nodes: Vec<&str> = ports
        .iter()
        .map(|port| if port == top { "top" } else if port == bottom { "bottom" } else { "0" })
        .collect();
    let deck = format!(
        "capacitance of {cell}\n.lib {} tt\n.temp 27\n.option gmin=1e-15\n.include {}\nxarray {} {cell}\n\
         vtop top 0 dc 0 ac 1\nvbottom bottom 0 dc 0\n.control\nset numdgt=12\nac lin 1 1e6 1e6\n\
         let capacitance = abs(imag(i(vbottom))) / (2 * pi * 1e6)\nprint capacitance\n.endc\n.end\n",
        library.display(),
        netlist.display(),
        nodes.join(" ")
    );
    let folder = std::env::temp_dir().join(format!("waspik-tile-capacitance-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    spice::run(&folder, &deck).unwrap();
    let value = spice::printed(&folder).unwrap().get("capacitance").copied().unwrap_or_else(|| panic!("{name}: no capacitance printed"));
    let _ = std::fs::remove_dir_all(&folder);
    value
}

fn agrees(what: &str, found: f64, expected: f64) -> Result<(), String> {
    let apart = found / expected - 1.0;
    println!("{what}: {:.6} pF against {:.6} pF, {apart:+.2e} apart (limit {TOLERANCE:e})", found * 1e12, expected * 1e12);
    if apart.abs() <= TOLERANCE {
        Ok(())
    } else {
        Err(format!("{what}: {:.6} pF is {apart:+.2e} from {:.6} pF", found * 1e12, expected * 1e12))
    }
}

/// Holds one array's netlist to its sizing by the model's law and by ngspice; every failure is
/// named, and neither check stands in for the other.
fn check(name: &str, cell: &str, netlist: &Path) -> Result<(), String> {
    let array = sizing(cell);
    let model = model();
    let text = std::fs::read_to_string(netlist).map_err(|error| format!("{}: {error}", netlist.display()))?;
    let (ports, units) = units_of(&text)?;
    let side = array.side_nm as f64 / 1000.0;
    let mut failures = Vec::new();
    for (top, bottom) in units.keys() {
        let dummy = top == "vss" && bottom == "vss";
        if !dummy && !array.capacitors.iter().any(|capacitor| capacitor.top_port() == *top && capacitor.bottom_port() == *bottom) {
            failures.push(format!("{cell}: units between {top} and {bottom}, which are no capacitor's plates"));
        }
    }
    for capacitor in &array.capacitors {
        let (top, bottom) = (capacitor.top_port(), capacitor.bottom_port());
        let expected = capacitor.units as f64 * model.unit(side, side);
        let sizes = units.get(&(top.clone(), bottom.clone())).cloned().unwrap_or_default();
        let by_law: f64 = sizes.iter().map(|(w, l)| model.unit(*w, *l)).sum();
        failures.extend(agrees(&format!("{name}: {} by the law from the netlist", capacitor.name), by_law, expected).err());
        let measured = ac_capacitance(name, cell, netlist, &ports, &top, &bottom);
        failures.extend(agrees(&format!("{name}: {} by ngspice", capacitor.name), measured, expected).err());
    }
    if failures.is_empty() {
        Ok(())
    } else {
        Err(failures.join("; "))
    }
}

#[test]
fn model_is_read_from_the_kit() {
    let model = model();
    println!("carea {:e} F/um2, cperi {:e} F/um, dw {} um", model.carea, model.cperi, model.dw);
    assert!(model.carea > 0.0 && model.dw > 0.0);
    assert!((model.cperi - model.carea * model.dw / 2.0).abs() < 1e-30);
}

#[test]
fn every_array_has_its_capacitance() {
    for cell in ARRAYS {
        check(cell, cell, &root().join(format!("netlist/{cell}.spice"))).unwrap();
    }
}

#[test]
fn a_unit_dropped_or_too_wide_fails() {
    let netlist = root().join("netlist/c1.spice");
    let text = std::fs::read_to_string(&netlist).unwrap();
    let folder = std::env::temp_dir().join(format!("waspik-tile-capacitance-{}-faults", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let first = text.lines().find(|line| line.starts_with("Xc1_")).unwrap();

    let dropped = folder.join("dropped.spice");
    std::fs::write(&dropped, text.replacen(&format!("{first}\n"), "", 1)).unwrap();
    let error = check("dropped", "c1", &dropped).unwrap_err();
    println!("one unit dropped: {error}");
    assert!(error.contains("by the law") && error.contains("by ngspice"), "{error}");

    let wide = folder.join("wide.spice");
    let side = sizing("c1").side_nm as f64 / 1000.0;
    let wider = first.replace(&format!("w={side}"), &format!("w={}", side * 1.05));
    assert_ne!(wider, first);
    std::fs::write(&wide, text.replacen(first, &wider, 1)).unwrap();
    let error = check("wide", "c1", &wide).unwrap_err();
    println!("one unit 5 % wider: {error}");
    assert!(error.contains("by the law") && error.contains("by ngspice"), "{error}");

    assert!(check("missing", "c1", &folder.join("missing.spice")).is_err());
    let garbled = folder.join("garbled.spice");
    std::fs::write(&garbled, text.replacen("sky130_fd_pr__cap_mim_m3_1 w=", "sky130_fd_pr__cap_mim_m3_1 w=x", 1)).unwrap();
    assert!(check("garbled", "c1", &garbled).is_err());
}

#[test]
fn a_garbled_or_missing_model_fails() {
    let pdk_root = pdk::pdk_root().unwrap();
    let folder = std::env::temp_dir().join(format!("waspik-tile-model-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let combined = folder.join("sky130A/libs.tech/combined");
    std::fs::create_dir_all(combined.join("continuous")).unwrap();
    let kit = pdk_root.join("sky130A/libs.tech/combined");
    std::fs::copy(kit.join("sky130.lib.spice"), combined.join("sky130.lib.spice")).unwrap();
    std::fs::copy(kit.join("continuous/parameters_cap_nom.spice"), combined.join("continuous/parameters_cap_nom.spice")).unwrap();
    let model = std::fs::read_to_string(kit.join("continuous/models_capacitors.spice")).unwrap();
    let model_path = combined.join("continuous/models_capacitors.spice");

    std::fs::write(&model_path, &model).unwrap();
    assert_eq!(MimModel::read(&folder, "tt").unwrap(), MimModel::read(&pdk_root, "tt").unwrap());

    // the growth dw gone from the law
    std::fs::write(&model_path, model.replacen("wc = {w+sw_cap_mim_dw*1e6}", "wc = {w}", 1)).unwrap();
    let error = format!("{:#}", MimModel::read(&folder, "tt").unwrap_err());
    assert!(error.contains("no longer has the form"), "{error}");

    std::fs::write(combined.join("continuous/parameters_cap_nom.spice"), ".param sw_cap_mim_ca = {two+corner_factor*0.0}\n").unwrap();
    std::fs::write(&model_path, &model).unwrap();
    assert!(MimModel::read(&folder, "tt").is_err());

    // a tt section that names no capacitor parameters
    std::fs::write(combined.join("sky130.lib.spice"), ".lib tt\n.include continuous/parameters_fet_tt.spice\n.endl tt\n").unwrap();
    let error = format!("{:#}", MimModel::read(&folder, "tt").unwrap_err());
    assert!(error.contains("no parameters_cap_"), "{error}");

    std::fs::remove_file(&model_path).unwrap();
    assert!(MimModel::read(&folder, "tt").is_err());
}
