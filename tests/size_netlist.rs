//! netlist/ca.spice follows sizing/gyro_10k.toml: every device of ca has the sized width, length
//! and count.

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
    let side = number(&ca["cf_unit_side_um"]);
    let groups: [(&str, &[&str], (f64, f64), f64); 7] = [
        ("pair", &["XM1", "XM2"], (number(&ca["pair"]["w_um"]), number(&ca["pair"]["l_um"])), number(&ca["pair"]["count"])),
        ("bias", &["XMB"], (number(&ca["bias"]["w_um"]), number(&ca["bias"]["l_um"])), number(&ca["bias"]["count"])),
        ("tail", &["XMT"], (number(&ca["tail"]["w_um"]), number(&ca["tail"]["l_um"])), number(&ca["tail"]["count"])),
        ("load", &["XMN"], (number(&ca["load"]["w_um"]), number(&ca["load"]["l_um"])), number(&ca["load"]["count"])),
        ("pseudo_resistor", &["XR"], (number(&ca["pseudo_resistor"]["w_um"]), number(&ca["pseudo_resistor"]["l_um"])), number(&ca["pseudo_resistor"]["count"])),
        ("reset_switch", &["XS"], (number(&ca["reset_switch"]["w_um"]), number(&ca["reset_switch"]["l_um"])), number(&ca["reset_switch"]["count"])),
        ("cf", &["XC"], (side, side), number(&ca["cf_units"])),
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
    differences
}

#[test]
fn ca_follows_the_sizing() {
    let sizing: toml::Table = toml::from_str(&std::fs::read_to_string(root().join("sizing/gyro_10k.toml")).unwrap()).unwrap();
    let netlist = devices(&std::fs::read_to_string(root().join("netlist/ca.spice")).unwrap());
    let differences = check(&sizing, &netlist);
    assert!(differences.is_empty(), "netlist/ca.spice differs from sizing/gyro_10k.toml:\n{}", differences.join("\n"));
}

#[test]
fn a_changed_device_is_found() {
    let sizing: toml::Table = toml::from_str(&std::fs::read_to_string(root().join("sizing/gyro_10k.toml")).unwrap()).unwrap();
    let text = std::fs::read_to_string(root().join("netlist/ca.spice")).unwrap();
    // one pair finger wider, and one Cf unit missing
    let wider = text.replacen("XM1A out in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=8", "XM1A out in tail tail sky130_fd_pr__pfet_g5v0d10v5 w=9", 1);
    assert_ne!(wider, text);
    assert_eq!(check(&sizing, &devices(&wider)).len(), 1);
    let fewer: String = text.lines().filter(|line| !line.starts_with("XC5")).map(|line| format!("{line}\n")).collect();
    assert_eq!(check(&sizing, &devices(&fewer)), vec!["cf: 4 devices in the netlist, 5 in the sizing".to_string()]);
}
