//! The tables of `waspik lut` against ngspice at single bias points, at tt and 27 C: table id, gm
//! and gds against a plain .op within 1 %, cgg against the gate current of an AC run within 5 %,
//! and weak-inversion gm/ID against 1/(n UT) within 10 %, with n from the table's own
//! subthreshold slope. Needs ngspice and PDK_ROOT.

use indicatif::ProgressBar;
use std::path::PathBuf;
use waspik::lut::{self, Table};
use waspik::pdk::{self, Device};
use waspik::spice;

const BOLTZMANN: f64 = 1.380649e-23;
const CHARGE: f64 = 1.602176634e-19;
const AC_HZ: f64 = 1e6;

/// A bias point in magnitudes, and whether it lies on the grid.
struct Bias {
    l: f64,
    vgs: f64,
    vds: f64,
    vsb: f64,
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-crosscheck-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// One deck with a device of each bias on its own sources: an .op that prints id, gm and gds, and
/// an AC run at 1 MHz that prints the gate current over j w V.
fn reference_deck(device: &Device, library: &std::path::Path, points: &[Bias]) -> String {
    let sign = if device.polarity == pdk::Polarity::N { 1.0 } else { -1.0 };
    let mut deck = vec![
        format!("crosscheck of {} at tt and 27 C", device.name),
        format!(".lib {} tt", library.display()),
        ".temp 27".to_string(),
        ".option gmin=1e-15".to_string(),
    ];
    for (index, bias) in points.iter().enumerate() {
        deck.push(format!("vg{index} g{index} 0 dc {} ac 1", sign * bias.vgs));
        deck.push(format!("vd{index} d{index} 0 {}", sign * bias.vds));
        deck.push(format!("vb{index} b{index} 0 {}", -sign * bias.vsb));
        deck.push(format!("x{index} d{index} g{index} 0 b{index} {} w=5 l={}", device.subckt(), bias.l * 1e6));
    }
    deck.extend([".control".to_string(), "set num_threads=1".to_string(), "op".to_string()]);
    for index in 0..points.len() {
        for parameter in ["id", "gm", "gds"] {
            deck.push(format!("let {parameter}{index} = abs({})", device.probe(&format!("x{index}"), parameter)));
            deck.push(format!("echo \"{parameter}{index} = $&{parameter}{index}\""));
        }
    }
    deck.push(format!("ac lin 1 {AC_HZ} {AC_HZ}"));
    for index in 0..points.len() {
        deck.push(format!("let cgg{index} = abs(imag(i(vg{index}))) / (2 * pi * {AC_HZ})"));
        deck.push(format!("echo \"cgg{index} = $&cgg{index}\""));
    }
    deck.extend([".endc".to_string(), ".end".to_string()]);
    deck.join("\n") + "\n"
}

struct Checks {
    failures: Vec<String>,
}

impl Checks {
    fn compare(&mut self, what: &str, table: f64, reference: f64, limit_pct: f64) {
        let apart = (table / reference - 1.0) * 100.0;
        let line = format!("{what}: table {table:.5e}, reference {reference:.5e}, {apart:+.3} % apart (limit {limit_pct} %)");
        println!("{line}");
        if !(apart.abs() <= limit_pct) {
            self.failures.push(line);
        }
    }
}

#[test]
fn tables_against_ngspice() {
    let kit = &pdk::SKY130A;
    let library = kit.library(&pdk::pdk_root().unwrap()).unwrap();
    let corner = kit.corners().into_iter().find(|corner| corner.name() == "tt_27").unwrap();
    let devices: Vec<&Device> = kit.devices.iter().collect();
    let out = scratch("tables");
    lut::make(kit, &devices, &[corner], &out, 2, &ProgressBar::hidden()).unwrap();
    let mut checks = Checks { failures: Vec::new() };
    let ut = BOLTZMANN * (27.0 + 273.15) / CHARGE;

    for device in devices {
        let table = Table::read(&lut::table_path(&out, kit, device, &corner)).unwrap();
        let strong = if device.polarity == pdk::Polarity::N { 1.2 } else { 1.4 };
        // on the grid in every axis, then between grid points in VGS and VDS
        let on_grid = Bias { l: 1e-6, vgs: strong, vds: 1.65, vsb: 0.5 };
        let between = Bias { l: 1e-6, vgs: strong + 0.0125, vds: 1.7, vsb: 0.5 };
        // the point that the table gives for gm/ID = 12 /V
        let found = table.by_gmid(1e-6, 12.0, 1.65, 0.0).unwrap();
        let by_gmid = Bias { l: 1e-6, vgs: found.vgs, vds: 1.65, vsb: 0.0 };
        let points = [on_grid, between, by_gmid];

        let folder = out.join("reference").join(device.name);
        spice::run(&folder, &reference_deck(device, &library, &points)).unwrap();
        let values = spice::printed(&folder).unwrap();
        let reference = |name: &str| *values.get(name).unwrap_or_else(|| panic!("the reference run printed no {name}"));

        for (index, label) in [(0, "on the grid"), (1, "between grid points")] {
            let bias = &points[index];
            let place = format!("{} at L 1 um, VGS {:.4} V, VDS {} V, VSB {} V ({label})", device.name, bias.vgs, bias.vds, bias.vsb);
            for parameter in ["id", "gm", "gds"] {
                let value = table.at(parameter, bias.l, bias.vgs, bias.vds, bias.vsb).unwrap();
                checks.compare(&format!("{parameter} of {place} against .op"), value, reference(&format!("{parameter}{index}")), 1.0);
            }
            let cgg = table.at("cgg", bias.l, bias.vgs, bias.vds, bias.vsb).unwrap();
            checks.compare(&format!("cgg of {place} against the AC gate current"), cgg, reference(&format!("cgg{index}")), 5.0);
        }

        // the gm/ID lookup: the .op at the VGS it found has that gm/ID and that current
        let place = format!("{} at L 1 um, VDS 1.65 V, VSB 0 V, gm/ID 12 /V (VGS {:.4} V)", device.name, found.vgs);
        checks.compare(&format!("gm/ID of {place} against .op"), 12.0, reference("gm2") / reference("id2"), 2.0);
        checks.compare(&format!("id/W of {place} against .op"), found.id_w, reference("id2") / table.w, 2.0);

        // weak inversion, 0.3 V below threshold: n from the slope of ln id over 50 mV either side
        let vth = table.at("vth", 1e-6, 1.0, 1.65, 0.0).unwrap();
        let vgs = ((vth - 0.3) / 0.025).round() * 0.025;
        let low = table.at("id", 1e-6, vgs - 0.05, 1.65, 0.0).unwrap();
        let high = table.at("id", 1e-6, vgs + 0.05, 1.65, 0.0).unwrap();
        let slope_n = 0.1 / (ut * (high / low).ln());
        let gmid = table.at("gmid", 1e-6, vgs, 1.65, 0.0).unwrap();
        checks.compare(
            &format!("weak-inversion gm/ID of {} at L 1 um, VGS {vgs:.3} V, VDS 1.65 V against 1/(n UT), n = {slope_n:.3}", device.name),
            gmid,
            1.0 / (slope_n * ut),
            10.0,
        );
    }
    assert!(checks.failures.is_empty(), "lut cross-check failed:\n{}", checks.failures.join("\n"));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn comparison_limits() {
    // just inside and just past each limit, with the table above and below the reference
    for limit in [1.0, 2.0, 5.0, 10.0] {
        for sign in [1.0, -1.0] {
            let mut checks = Checks { failures: Vec::new() };
            checks.compare("inside", 1.0 + sign * (limit - 0.01) / 100.0, 1.0, limit);
            assert!(checks.failures.is_empty(), "{limit} % failed inside");
            checks.compare("past", 1.0 + sign * (limit + 0.01) / 100.0, 1.0, limit);
            assert_eq!(checks.failures.len(), 1, "{limit} % passed just past");
        }
    }
    // a reference of zero or a value that is not a number fails
    let mut checks = Checks { failures: Vec::new() };
    checks.compare("zero", 1.0, 0.0, 1.0);
    checks.compare("nan", f64::NAN, 1.0, 1.0);
    assert_eq!(checks.failures.len(), 2);
}
