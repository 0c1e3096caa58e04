//! netlist/ca.spice follows sizing/gyro_10k.toml: every device of ca, and every unit of the Cf
//! array that ca instantiates, has the sized width, length and count.

use std::path::PathBuf;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// (instance, w, l) of every device line of a netlist.
fn devices(text: &str) -> Vec<(String, f64, f64)> {
    let mut found = Vec::new();
    for line in text.lines().filter(|line| line.starts_with('X')) {
        let value = |key: &str| {
            line.split_whitespace()
                .find_map(|field| field.strip_prefix(key))
                .and_then(|value| value.parse::<f64>().ok())
                .unwrap_or_else(|| panic!("no {key} in {line:?}"))
        };
        found.push((line.split_whitespace().next().unwrap().to_string(), value("w="), value("l=")));
    }
    found
}

fn check(sizing: &toml::Table, netlist: &[(String, f64, f64)]) -> Vec<String> {
    let ca = sizing["ca"].as_table().unwrap();
    let number = |value: &toml::Value| value.as_float().or_else(|| value.as_integer().map(|n| n as f64)).unwrap();
    let device = |name: &'static str, prefixes: &'static [&'static str]| {
        (name, prefixes, (number(&ca[name]["w_um"]), number(&ca[name]["l_um"])), number(&ca[name]["count"]))
    };
    let side = number(&ca["cf_unit_side_um"]);
    let groups: [(&str, &[&str], (f64, f64), f64); 13] = [
        device("pair", &["XM1", "XM2"]),
        device("cascode", &["XK"]),
        device("bias", &["XMB"]),
        device("tail", &["XMT"]),
        device("load", &["XMN"]),
        device("element_tail", &["XET"]),
        device("element_pair", &["XEP"]),
        device("element_diode", &["XED"]),
        device("element_divider", &["XEO"]),
        // the NMOS cascodes of the dividers and the PMOS cascodes of the mirror, of one size
        device("element_cascode", &["XEC"]),
        device("element_mirror", &["XEM"]),
        device("reset_switch", &["XS"]),
        ("cf", &["Xcf_"], (side, side), number(&ca["cf_units"])),
    ];
    let mut differences = Vec::new();
    for (name, prefixes, size, count) in groups {
        let members: Vec<&(String, f64, f64)> = netlist.iter().filter(|(instance, _, _)| prefixes.iter().any(|prefix| instance.starts_with(prefix))).collect();
        if members.len() as f64 != count {
            differences.push(format!("{name}: {} devices in the netlist, {count} in the sizing", members.len()));
        }
        for (instance, w, l) in members {
            if (w - size.0).abs() > 1e-9 || (l - size.1).abs() > 1e-9 {
                differences.push(format!("{name}: {instance} is {w}/{l}, the sizing has {}/{}", size.0, size.1));
            }
        }
    }
    // a device that no group takes, such as one left from an earlier design
    for (instance, _, _) in netlist {
        if !groups.iter().any(|(_, prefixes, _, _)| prefixes.iter().any(|prefix| instance.starts_with(prefix))) {
            differences.push(format!("{instance}: no device of the sizing"));
        }
    }
    differences
}

#[test]
fn ca_follows_the_sizing() {
    let differences = check(&sizing(), &devices(&netlist_text()));
    assert!(differences.is_empty(), "netlist/ca.spice differs from sizing/gyro_10k.toml:\n{}", differences.join("\n"));
}

fn sizing() -> toml::Table {
    toml::from_str(&std::fs::read_to_string(root().join("sizing/gyro_10k.toml")).unwrap()).unwrap()
}

/// ca's netlist with its instance of the Cf array replaced by the array's active units, whose
/// plates are on in and out; the array's dummies have both plates on vss and are left out.
fn netlist_text() -> String {
    let ca = std::fs::read_to_string(root().join("netlist/ca.spice")).unwrap();
    let array = std::fs::read_to_string(root().join("netlist/cf.spice")).unwrap();
    let instance = "Xcf in out vss cf";
    assert_eq!(ca.lines().filter(|line| *line == instance).count(), 1, "netlist/ca.spice has no {instance:?}");
    let units: String = array
        .lines()
        .filter(|line| line.starts_with("Xcf_"))
        .map(|line| line.replacen(" cf cf_bottom ", " in out ", 1) + "\n")
        .collect();
    ca.replacen(&format!("{instance}\n"), &units, 1)
}

fn without(text: &str, instance: &str) -> String {
    text.lines().filter(|line| line.split_whitespace().next() != Some(instance)).map(|line| format!("{line}\n")).collect()
}

#[test]
fn a_changed_device_is_found() {
    let sizing = sizing();
    let text = netlist_text();
    // one pair finger wider, and one Cf unit missing
    let finger = text.lines().find(|line| line.starts_with("XM1A ")).expect("no XM1A in the netlist");
    let wider = text.replacen(finger, &finger.replacen(" w=", " w=1", 1), 1);
    assert_ne!(wider, text);
    assert_eq!(check(&sizing, &devices(&wider)).len(), 1);
    assert_eq!(check(&sizing, &devices(&without(&text, "Xcf_5_1"))), vec!["cf: 4 devices in the netlist, 5 in the sizing".to_string()]);
}

#[test]
fn a_changed_element_device_is_found() {
    let sizing = sizing();
    let text = netlist_text();
    // a divider 10 nm wider, a PMOS cascode longer, one diode missing
    let wider = text.replacen("XEOB2 sb eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42", "XEOB2 sb eb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.43", 1);
    assert_ne!(wider, text);
    assert_eq!(check(&sizing, &devices(&wider)), vec!["element_divider: XEOB2 is 0.43/20, the sizing has 0.42/20".to_string()]);
    let longer = text.replacen("XECO in vcm px vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2", "XECO in vcm px vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3", 1);
    assert_ne!(longer, text);
    assert_eq!(check(&sizing, &devices(&longer)), vec!["element_cascode: XECO is 1/3, the sizing has 1/2".to_string()]);
    assert_eq!(check(&sizing, &devices(&without(&text, "XEDB3"))), vec!["element_diode: 5 devices in the netlist, 6 in the sizing".to_string()]);
}

#[test]
fn a_device_outside_the_sizing_is_found() {
    // a pseudo-resistor device of the earlier design left in the netlist
    let text = netlist_text() + "XR1 in rmid rmid rmid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n";
    assert_eq!(check(&sizing(), &devices(&text)), vec!["XR1: no device of the sizing".to_string()]);
}

#[test]
fn a_garbled_device_line_fails() {
    let text = netlist_text().replacen("XET et ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 ", "XET et ibias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=one ", 1);
    assert!(std::panic::catch_unwind(|| devices(&text)).is_err(), "a width that is not a number was read");
    let text = netlist_text().replacen("XEPA ea out et et sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20", "XEPA ea out et et sky130_fd_pr__pfet_g5v0d10v5 w=0.42", 1);
    assert!(std::panic::catch_unwind(|| devices(&text)).is_err(), "a device line without a length was read");
}

#[test]
fn a_sizing_without_an_element_device_fails() {
    let mut sizing = sizing();
    sizing["ca"].as_table_mut().unwrap().remove("element_mirror");
    let netlist = devices(&netlist_text());
    assert!(std::panic::catch_unwind(|| check(&sizing, &netlist)).is_err(), "a sizing without element_mirror was checked");
}
