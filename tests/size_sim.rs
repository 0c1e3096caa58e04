//! Each prediction of sizing/gyro_10k.toml and sizing/allpass_10k.toml against one ngspice run
//! of the sized parts at tt and 27 C. Needs ngspice and PDK_ROOT.

use std::collections::BTreeMap;
use std::path::PathBuf;
use waspik::{pdk, spice};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sizing(name: &str) -> toml::Table {
    let path = root().join("sizing").join(format!("{name}.toml"));
    toml::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap()
}

fn number(table: &toml::Table, path: &str) -> f64 {
    let mut value = toml::Value::Table(table.clone());
    for key in path.split('.') {
        value = value.get(key).unwrap_or_else(|| panic!("the sizing has no {path}")).clone();
    }
    value.as_float().or_else(|| value.as_integer().map(|integer| integer as f64)).unwrap_or_else(|| panic!("{path} is not a number"))
}

fn predicted(table: &toml::Table, name: &str) -> f64 {
    number(table, &format!("predicted.{name}.value"))
}

/// Runs a deck with the kit's models at tt and 27 C and returns what it echoes as "name = value".
fn simulate(name: &str, body: &str) -> BTreeMap<String, f64> {
    simulate_at(name, "tt", 27.0, body)
}

fn simulate_at(name: &str, process: &str, temp: f64, body: &str) -> BTreeMap<String, f64> {
    let library = pdk::SKY130A.library(&pdk::pdk_root().unwrap()).unwrap();
    let folder = std::env::temp_dir().join(format!("waspik-size-sim-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let deck = format!("{name}\n.lib {} {process}\n.temp {temp}\n.option gmin=1e-15\n{body}\n.end\n", library.display());
    spice::run(&folder, &deck).unwrap();
    let values = spice::printed(&folder).unwrap();
    let _ = std::fs::remove_dir_all(&folder);
    values
}

fn within(what: &str, simulated: f64, predicted: f64, limit_pct: f64) {
    let apart = (predicted / simulated - 1.0) * 100.0;
    println!("{what}: predicted {predicted:.5e}, simulated {simulated:.5e}, {apart:+.3} % apart (limit {limit_pct} %)");
    assert!(apart.abs() <= limit_pct, "{what}: prediction {apart:+.2} % from ngspice, limit {limit_pct} %");
}

/// n MIM units of the given side between two nodes, one instance each.
fn mim_units(prefix: &str, top: &str, bottom: &str, units: u32, side: f64) -> String {
    (0..units).map(|index| format!("x{prefix}{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}\n")).collect()
}

#[test]
fn charge_amplifier_amplitude() {
    // the sensor's swing as an AC source: dCs from a node at Vb in AC to in, Cs from ground to in
    let gyro = sizing("gyro_10k");
    let netlist = ca_netlist();
    // the schematic has no wiring, so the 55.7 fF of edge and wiring that the sizing adds to Cf
    // for the extracted cell sits across Cf here
    let body = format!(
        ".include {}\nvdd vdd 0 3.3\nvcm vcm 0 1.65\nibias ibias 0 5u\nvrst rst_n 0 3.3\nvswing swing 0 dc 0 ac 1.65\n\
         cdcs swing in 130f\ncs in 0 0.53p\ncwiring in out 55.7f\ncload out 0 2p\nxdut in out vcm ibias rst_n vdd 0 ca\n\
         .control\nset num_threads=1\nac lin 1 10k 10k\nlet amplitude = mag(v(out))\necho \"amplitude = $&amplitude\"\n.endc",
        netlist
    );
    let values = simulate("ca_amplitude", &body);
    within("ca amplitude at 130 fF", values["amplitude"] * 1e3, predicted(&gyro, "ca_amplitude_mv"), 3.0);
}

/// The sized ca at 0.66 pF, the ca_noise row's sensor capacitance, with the 55.7 fF of wiring
/// that extraction adds to Cf.
fn noise_deck(analysis: &str) -> String {
    format!(
        ".include {}\nvdd vdd 0 3.3\nvcm vcm 0 dc 1.65 ac 1\nibias ibias 0 5u\nvrst rst_n 0 3.3\ncs in 0 0.66p\n\
         cwiring in out 55.7f\ncload out 0 2p\nxdut in out vcm ibias rst_n vdd 0 ca\n\
         .control\nset num_threads=1\n{analysis}\n.endc",
        ca_netlist()
    )
}

/// The include lines of ca and of the Cf array that it instantiates.
fn ca_netlist() -> String {
    format!("{}\n.include {}", root().join("netlist/ca.spice").display(), root().join("netlist/cf.spice").display())
}

#[test]
fn charge_amplifier_highpass() {
    // the measurement of the ca_ac testbench: the rotor drives in through the mean sensor
    // capacitance, and the corner is where the gain falls 3 dB below its value at 10 kHz
    let gyro = sizing("gyro_10k");
    let body = format!(
        ".include {}\nvdd vdd 0 3.3\nvcm vcm 0 1.65\nvrotor rotor 0 dc 0 ac 1\nibias ibias 0 5u\nvrst rst_n 0 3.3\n\
         csensor rotor in 0.53p\ncwiring in out 55.7f\ncload out 0 2p\nxdut in out vcm ibias rst_n vdd 0 ca\n\
         .control\nset num_threads=1\nac dec 20 0.01 1e5\nlet gain = mag(v(out))\nmeas ac pass find gain at=1e4\n\
         let corner_level = pass / sqrt(2)\nmeas ac corner when gain=corner_level rise=1\necho \"corner = $&corner\"\n.endc",
        ca_netlist()
    );
    let values = simulate("ca_highpass", &body);
    within("ca high-pass corner at tt and 27 C", values["corner"], predicted(&gyro, "ca_highpass_tt_27_hz"), 10.0);
}

#[test]
fn charge_amplifier_thermal_noise() {
    // the output density at 1 MHz, where the pair's flicker noise is about a sixth of its thermal
    // noise in power and the loop still has its low-frequency gain, against the thermal density of the law
    let gyro = sizing("gyro_10k");
    let values = simulate("ca_thermal", &noise_deck("noise v(out) vcm lin 1 1meg 1meg\nlet density = onoise_spectrum\necho \"density = $&density\""));
    let [low, high] = [1e3, 100e3];
    let white = (predicted(&gyro, "ca_thermal_noise_uv") * 1e-6).powi(2) / (high - low);
    within("ca thermal output density at 1 MHz", values["density"], white.sqrt(), 15.0);
}

#[test]
fn charge_amplifier_noise() {
    // the output noise from 1 to 100 kHz, as the ca_noise row integrates it
    let gyro = sizing("gyro_10k");
    let analysis = "noise v(out) vcm dec 50 1e3 1e5\nsetplot noise2\nlet total = onoise_total\necho \"total = $&total\"";
    let values = simulate("ca_noise", &noise_deck(analysis));
    within("ca output noise from 1 to 100 kHz", values["total"] * 1e6, predicted(&gyro, "ca_noise_uv"), 10.0);
}

#[test]
fn gain_stage_gain() {
    // the sized Cin and Cfb around an amplifier of the gain stage amplifier's predicted DC gain
    let gyro = sizing("gyro_10k");
    let side = number(&gyro, "gain.unit_side_um");
    let a0 = predicted(&gyro, "gain_amplifier_dc_gain");
    let body = format!(
        "vin in 0 dc 0 ac 1\n{}{}eamp out 0 0 inv {a0}\nrhold inv out 10g\n\
         .control\nset num_threads=1\nac lin 1 10k 10k\nlet gain = mag(v(out))\necho \"gain = $&gain\"\n.endc",
        mim_units("in", "in", "inv", number(&gyro, "gain.cin_units") as u32, side),
        mim_units("fb", "inv", "out", number(&gyro, "gain.cfb_units") as u32, side),
    );
    let values = simulate("gain_stage", &body);
    within("gain stage gain at 10 kHz", values["gain"], predicted(&gyro, "gain_stage_gain"), 1.0);
}

#[test]
fn share_residual_with_transmission_gates() {
    // C2 starts at vcm and C1 at vcm + 1 V; a gate of 5 V devices joins them for 40 us, C1 is
    // charged again, and a second share follows; what is left of the 1 V step is measured
    let gyro = sizing("gyro_10k");
    let side = number(&gyro, "hold.unit_side_um");
    let cp = number(&gyro, "hold.cp_pf");
    let body = format!(
        "vdd vdd 0 3.3\n{}{}cp hold 0 {cp}p\n\
         xn c1 share hold 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\nxp c1 share_b hold vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5\n\
         vshare share 0 pwl(0 0 10u 0 10.1u 3.3 50u 3.3 50.1u 0 110u 0 110.1u 3.3 150u 3.3 150.1u 0)\n\
         vshare_b share_b 0 pwl(0 3.3 10u 3.3 10.1u 0 50u 0 50.1u 3.3 110u 3.3 110.1u 0 150u 0 150.1u 3.3)\n\
         vcharge charge 0 pwl(0 0 60u 0 60.1u 3.3 100u 3.3 100.1u 0)\n\
         vtop top 0 2.65\nscharge top c1 charge 0 switch\n.model switch sw vt=1.65 vh=0.1 ron=100 roff=1e15\n\
         .ic v(c1)=2.65 v(hold)=1.65\n\
         .control\nset num_threads=1\ntran 0.1u 170u uic\nmeas tran held find v(hold) at=165u\n\
         let residual = (2.65 - held) / 1.0\necho \"residual = $&residual\"\n.endc",
        mim_units("c1", "c1", "0", number(&gyro, "hold.c1_units") as u32, side),
        mim_units("c2", "hold", "0", number(&gyro, "hold.c2_units") as u32, side),
    );
    let values = simulate("share", &body);
    within("residual after two shares", values["residual"] * 100.0, predicted(&gyro, "share_residual_pct"), 10.0);
}

#[test]
fn droop_through_the_output_gates() {
    // the sized C2 and Cp with the two off output gates at ff and 85 C, the hold node starting at
    // the full-scale peak and the far sides on vcm; the fall from the first period to the tenth,
    // per period, with tolerances tight enough to see microvolts
    let gyro = sizing("gyro_10k");
    let side = number(&gyro, "hold.unit_side_um");
    let (w, l) = (number(&gyro, "hold.gate.w_um"), number(&gyro, "hold.gate.l_um"));
    let junction = format!("as={} ad={} ps={} pd={}", w * 0.6, w * 0.6, 2.0 * (w + 0.6), 2.0 * (w + 0.6));
    let held = 1.65 + predicted(&gyro, "amp_amplitude_v");
    let mut body = format!(
        "vdd vdd 0 3.3\nvside side 0 1.65\n{}cp hold 0 {}p\n",
        mim_units("c2", "hold", "0", number(&gyro, "hold.c2_units") as u32, side),
        number(&gyro, "hold.cp_pf")
    );
    for gate in 0..2 {
        body += &format!(
            "xn{gate} side 0 hold 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} {junction}\n\
             xp{gate} side vdd hold vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} {junction}\n"
        );
    }
    body += &format!(
        ".ic v(hold)={held}\n.option reltol=1e-7 vntol=1e-10 abstol=1e-18\n\
         .control\nset num_threads=1\ntran 1u 1m uic\nmeas tran first find v(hold) at=100u\nmeas tran last find v(hold) at=1m\n\
         let droop = (first - last) / 9\necho \"droop = $&droop\"\n.endc"
    );
    let values = simulate_at("droop", "ff", 85.0, &body);
    within("droop per period at ff and 85 C", values["droop"] * 1e3, predicted(&gyro, "droop_mv"), 20.0);
}

#[test]
fn bias_reference_current() {
    // the generated bias cell at tt and 27 C, each sink pin on a 2.3 V source as a cell's PMOS
    // diode would hold it and ibias_buffer on 1 V; ca's pin carries five units of the reference
    let gyro = sizing("gyro_10k");
    let body = format!(
        ".include {}\nvdd vdd 0 3.3\nvca ca 0 2.3\nvgain gain 0 2.3\nvbuffer buffer 0 1.0\nvpdet pdet 0 2.3\nvctrl ctrl 0 2.3\n\
         xbias vcm vcm_dump ca gain buffer pdet ctrl vdd vdd 0 bias\n\
         .control\nset num_threads=1\nop\nlet current = -i(vca)\nlet supply = -i(vdd)\nlet level = v(vcm)\n\
         echo \"current = $&current\"\necho \"supply = $&supply\"\necho \"level = $&level\"\n.endc",
        root().join("netlist/bias.spice").display()
    );
    let values = simulate("bias", &body);
    within("ca's bias current at tt and 27 C", values["current"] * 1e6, predicted(&gyro, "bias_ca_ua"), 10.0);
    within("the bias cell's supply current at tt and 27 C", values["supply"] * 1e6, predicted(&gyro, "bias_supply_ua"), 10.0);
    within("vcm at tt and 27 C", values["level"], predicted(&gyro, "vcm_v"), 1.0);
}

#[test]
fn bias_filter_corner() {
    // vcm's filter as the generator writes it, Rf's segments and the MIM bank lifted out of the
    // cell, driven at vr by an AC source: the corner where vf is 3 dB down
    let gyro = sizing("gyro_10k");
    let netlist = std::fs::read_to_string(root().join("netlist/bias.spice")).unwrap();
    let filter: String = netlist.lines().filter(|line| line.starts_with("XRF_") || line.starts_with("XCF")).map(|line| format!("{line}\n")).collect();
    let units = (number(&gyro, "bias.filter.columns") * number(&gyro, "bias.filter.rows")) as usize;
    assert_eq!(filter.lines().filter(|line| line.starts_with("XCF")).count(), units, "the netlist's bank against the sizing");
    assert_eq!(filter.lines().filter(|line| line.starts_with("XRF_")).count() as f64, number(&gyro, "bias.rf.segments"));
    let body = format!(
        "vr vr 0 dc 1.65 ac 1\nvss vss 0 0\n{filter}\
         .control\nset num_threads=1\nac dec 100 1 1e5\nlet level = mag(v(vf))\n\
         meas ac corner when level=0.70711 fall=1\necho \"corner = $&corner\"\n.endc"
    );
    let values = simulate("bias_filter", &body);
    within("vcm's filter corner at tt and 27 C", values["corner"], predicted(&gyro, "bias_filter_hz"), 10.0);
}

/// A sized amplifier of the sizing, open in loop for AC: 1 GOhm from the output to the inverting
/// input and 1 F from there to ground hold the DC point and leave the loop open above a nanohertz.
/// Tails and current sources mirror ideal currents through diodes of their own size.
/// A device of several units is drawn as one of their whole width, and a nulling resistor, where
/// given, stands in series with the Miller capacitor.
fn two_stage_deck(amplifier: &toml::Table, load: &str, nulling_ohm: Option<f64>) -> String {
    let size = |name: &str| (number(amplifier, &format!("{name}.w_um")) * number(amplifier, &format!("{name}.count")).max(1.0), number(amplifier, &format!("{name}.l_um")));
    let (cc_top, nulling) = match nulling_ohm {
        Some(ohm) => ("cz", format!("rz o1 cz {ohm}\n")),
        None => ("o1", String::new()),
    };
    let (pair, mirror, tail, second, source) = (size("pair"), size("load"), size("tail"), size("second"), size("source"));
    let pfet = "sky130_fd_pr__pfet_g5v0d10v5";
    let nfet = "sky130_fd_pr__nfet_g5v0d10v5";
    format!(
        "vdd vdd 0 3.3\nvinp inp 0 dc 1.65 ac 1\n\
         xbt bt bt vdd vdd {pfet} w={} l={}\nibt bt 0 {}u\nxtail tail bt vdd vdd {pfet} w={} l={}\n\
         xm1 x inn tail tail {pfet} w={} l={}\nxm2 o1 inp tail tail {pfet} w={} l={}\n\
         xm3 x x 0 0 {nfet} w={} l={}\nxm4 o1 x 0 0 {nfet} w={} l={}\n\
         xm6 out o1 0 0 {nfet} w={} l={}\nxbs bs bs vdd vdd {pfet} w={} l={}\nibs bs 0 {}u\nxm7 out bs vdd vdd {pfet} w={} l={}\n\
         {nulling}cc {cc_top} out {}p\n{load}\nrservo out inn 1g noisy=0\ncservo inn 0 1\n\
         .control\nset num_threads=1\nac dec 20 0.01 100meg\nlet gain = mag(v(out))\nlet phase = cph(v(out)) * 180 / pi\n\
         meas ac a0 find gain at=0.01\nmeas ac unity when gain=1 fall=1\nmeas ac lag find phase at=unity\nlet margin = 180 + lag\n\
         echo \"a0 = $&a0\"\necho \"unity = $&unity\"\necho \"margin = $&margin\"\n.endc",
        tail.0, tail.1, number(amplifier, "tail_current_ua"), tail.0, tail.1,
        pair.0, pair.1, pair.0, pair.1,
        mirror.0, mirror.1, mirror.0, mirror.1,
        second.0, second.1, source.0, source.1, number(amplifier, "second_current_ua"), source.0, source.1,
        number(amplifier, "cc_pf"),
    )
}

fn amplifier_against_prediction(what: &str, sizing: &toml::Table, amplifier: &str, prefix: &str, load: &str, nulling_ohm: Option<f64>) {
    let table = sizing[amplifier.split('.').next().unwrap()].as_table().unwrap();
    let table = amplifier.split('.').skip(1).fold(table, |table, key| table[key].as_table().unwrap());
    let values = simulate(&format!("{prefix}_open_loop"), &two_stage_deck(table, load, nulling_ohm));
    within(&format!("{what} DC gain"), values["a0"], predicted(sizing, &format!("{prefix}_dc_gain")), 30.0);
    within(&format!("{what} unity-gain frequency"), values["unity"] * 1e-6, predicted(sizing, &format!("{prefix}_unity_gain_mhz")), 20.0);
    let margin = values["margin"];
    let expected = predicted(sizing, &format!("{prefix}_phase_margin_deg"));
    println!("{what} phase margin: predicted {expected:.1}, simulated {margin:.1} degrees (limit 10 degrees apart)");
    assert!((margin - expected).abs() <= 10.0, "{what} phase margin {margin:.1} against {expected:.1} degrees");
}

#[test]
fn gain_stage_amplifier() {
    let gyro = sizing("gyro_10k");
    // in reset: the loop closed at unity and Cin on the output beside the 2 pF of the capture path
    let cin = number(&gyro, "gain.cin_units") * 2e-3 * (number(&gyro, "gain.unit_side_um") + 0.15).powi(2);
    let nulling = number(&gyro, "gain.compensation.nulling_ohm");
    amplifier_against_prediction("gain stage amplifier", &gyro, "gain.amplifier", "gain_amplifier", &format!("cload out 0 {}p", 2.0 + cin), Some(nulling));
}

#[test]
fn allpass_amplifier() {
    // the load of the all-pass: 2 pF and R3 to the virtual ground at 1.65 V
    let allpass = sizing("allpass_10k");
    amplifier_against_prediction("all-pass amplifier", &allpass, "amplifier", "amplifier", "cload out 0 2p\nvground ground 0 1.65\nrload out ground 200k", None);
}

#[test]
fn output_buffer() {
    // the follower open in loop as above, the input near 2.1 V where its pair's VSB is near 1 V
    let gyro = sizing("gyro_10k");
    let size = |name: &str| (number(&gyro, &format!("hold.buffer.{name}.w_um")), number(&gyro, &format!("hold.buffer.{name}.l_um")));
    let (pair, mirror, tail) = (size("pair"), size("load"), size("tail"));
    let pfet = "sky130_fd_pr__pfet_g5v0d10v5";
    let nfet = "sky130_fd_pr__nfet_g5v0d10v5";
    let body = format!(
        "vdd vdd 0 3.3\nvinp inp 0 dc 2.1 ac 1\n\
         ibt vdd bt {}u\nxbt bt bt 0 0 {nfet} w={} l={}\nxtail tail bt 0 0 {nfet} w={} l={}\n\
         xm1 x inp tail 0 {nfet} w={} l={}\nxm2 out inn tail 0 {nfet} w={} l={}\n\
         xm3 x x vdd vdd {pfet} w={} l={}\nxm4 out x vdd vdd {pfet} w={} l={}\n\
         cload out 0 1p\nrservo out inn 1g noisy=0\ncservo inn 0 1\n\
         .control\nset num_threads=1\nac dec 20 0.01 100meg\nlet gain = mag(v(out))\n\
         meas ac a0 find gain at=0.01\nmeas ac unity when gain=1 fall=1\necho \"a0 = $&a0\"\necho \"unity = $&unity\"\n.endc",
        number(&gyro, "hold.buffer.tail_current_ua"), tail.0, tail.1, tail.0, tail.1,
        pair.0, pair.1, pair.0, pair.1,
        mirror.0, mirror.1, mirror.0, mirror.1,
    );
    let values = simulate("buffer_open_loop", &body);
    within("output buffer DC gain", values["a0"], predicted(&gyro, "buffer_dc_gain"), 30.0);
    within("output buffer unity-gain frequency", values["unity"] * 1e-6, predicted(&gyro, "buffer_unity_gain_mhz"), 20.0);
}

#[test]
fn recharge_current() {
    // each period C1 is emptied to vcm and charged again to vcm + A from the source vpeak; the
    // mean current of vpeak over ten periods against C1 A f
    let gyro = sizing("gyro_10k");
    let side = number(&gyro, "hold.unit_side_um");
    let amplitude = predicted(&gyro, "amp_amplitude_v");
    let body = format!(
        "{}vcm vcm 0 1.65\nvpeak peak 0 {}\n\
         vempty empty 0 pulse(0 3.3 0 10n 10n 40u 100u)\nvfill fill 0 pulse(0 3.3 50u 10n 10n 40u 100u)\n\
         sempty c1 vcm empty 0 switch\nsfill peak c1 fill 0 switch\n.model switch sw vt=1.65 vh=0.1 ron=100 roff=1e15\n\
         .control\nset num_threads=1\ntran 0.1u 1m\nmeas tran charge integ i(vpeak) from=0 to=1m\n\
         let mean = -charge / 1m\necho \"mean = $&mean\"\n.endc",
        mim_units("c1", "c1", "0", number(&gyro, "hold.c1_units") as u32, side),
        1.65 + amplitude
    );
    let values = simulate("recharge", &body);
    within("recharge current at full scale", values["mean"] * 1e9, predicted(&gyro, "recharge_current_na"), 5.0);
}

#[test]
fn allpass_phase() {
    // the sized R1, R2, R3 and C1 of res_xhigh_po and cap_mim_m3_1 around an ideal amplifier
    let allpass = sizing("allpass_10k");
    let resistor = |name: &str, a: &str, b: &str| {
        format!(
            "x{name} {a} {b} 0 sky130_fd_pr__res_xhigh_po w={} l={}\n",
            number(&allpass, &format!("{name}.w_um")),
            number(&allpass, &format!("{name}.l_um"))
        )
    };
    let body = format!(
        "vin in 0 dc 1.65 ac 1\n{}{}{}{}eamp out 0 plus inv 1e6\n\
         .control\nset num_threads=1\nac lin 1 10k 10k\nlet lag = -180 / pi * cph(v(out))\nlet gain = mag(v(out))\n\
         echo \"lag = $&lag\"\necho \"gain = $&gain\"\n.endc",
        resistor("r1", "in", "inv"),
        resistor("r3", "inv", "out"),
        resistor("r2", "in", "plus"),
        mim_units("c1", "plus", "0", number(&allpass, "c1_units") as u32, number(&allpass, "c1_unit_side_um")),
    );
    let values = simulate("allpass", &body);
    let lag = values["lag"];
    println!("all-pass gain at 10 kHz: {}", values["gain"]);
    let apart = predicted(&allpass, "phase_deg") - lag;
    println!("all-pass phase at 10 kHz: predicted {}, simulated {lag:.3} degrees, {apart:+.3} apart (limit 1 degree)", predicted(&allpass, "phase_deg"));
    assert!(apart.abs() <= 1.0, "all-pass phase {apart:+.3} degrees from ngspice");
}

#[test]
fn comparison_limits() {
    // just inside and just past a limit, with the prediction above and below the simulation
    for sign in [1.0, -1.0] {
        within("inside", 1.0, 1.0 + sign * 0.0499, 5.0);
        let past = std::panic::catch_unwind(|| within("past", 1.0, 1.0 + sign * 0.0501, 5.0));
        assert!(past.is_err(), "a prediction 5.01 % off passed a 5 % limit");
    }
    assert!(std::panic::catch_unwind(|| within("not a number", f64::NAN, 1.0, 5.0)).is_err());
    // the corner's limit of 10 % catches a prediction half or twice the simulation
    for factor in [0.5, 2.0] {
        assert!(std::panic::catch_unwind(|| within("a factor of two", 6.0, 6.0 * factor, 10.0)).is_err(), "a corner {factor} times the simulation passed");
    }
}

#[test]
fn charge_amplifier_lag() {
    // a current into in at 10 kHz, the sensor's charge, against -1 / (j w Cf): out's lag behind
    // the ideal +90 degrees
    let gyro = sizing("gyro_10k");
    let body = format!(
        ".include {}\nvdd vdd 0 3.3\nvcm vcm 0 1.65\nvrotor rotor 0 0\nibias ibias 0 5u\nvrst rst_n 0 3.3\n\
         csensor rotor in 0.53p\nicharge 0 in dc 0 ac 1\ncload out 0 2p\nxdut in out vcm ibias rst_n vdd 0 ca\n\
         .control\nset num_threads=1\nac lin 1 10k 10k\nlet lag = 90 - cph(v(out)) * 180 / pi\necho \"lag = $&lag\"\n.endc",
        ca_netlist()
    );
    let values = simulate("ca_lag", &body);
    within("ca lag at 10 kHz", values["lag"], predicted(&gyro, "ca_lag_deg"), 40.0);
}

/// The gain stage's schematic with ideal bias and vcm, its reset opened at 50 and 150 us as drv
/// falls through vcm, and ca_out a 10 kHz sine of `amplitude` lagging drv by `lag_deg`. Returns
/// amp's rise in the second capture, its peak less its level just before the opening.
fn gain_stage_rise(name: &str, amplitude: f64, lag_deg: f64) -> f64 {
    let netlist = |cell: &str| format!(".include {}\n", root().join("netlist").join(format!("{cell}.spice")).display());
    let body = format!(
        "{}{}{}vdd vdd 0 3.3\nvcm vcm 0 1.65\nigain ibias 0 2u\nvrst rst_n 0 3.3\n\
         vreset reset 0 pulse(3.3 0 49.995u 10n 10n 49.99u 100u)\n\
         vsine ca_out 0 sin(1.65 {amplitude} 10k 0 0 {})\ncload amp 0 2p\n\
         xdut ca_out amp vcm ibias reset rst_n vdd 0 gain\n\
         .control\nset num_threads=1\ntran 0.05u 200u 0 0.05u\n\
         meas tran level find v(amp) at=149.9u\nmeas tran peak max v(amp) from=150u to=200u\n\
         let rise = peak - level\necho \"rise = $&rise\"\n.endc",
        netlist("gain"),
        netlist("cin"),
        netlist("cfb"),
        -lag_deg,
    );
    simulate(name, &body)["rise"]
}

#[test]
fn gain_stage_sampled_error() {
    // with ca_out lagging drv by 3 degrees, Cin samples it A sin(3 degrees) above its centre and the
    // fall to its trough is A (1 + sin(3 degrees)): 5.23 % more rise than in phase
    let gyro = sizing("gyro_10k");
    let amplitude = 0.2145;
    let in_phase = gain_stage_rise("gain_in_phase", amplitude, 0.0);
    let lagging = gain_stage_rise("gain_lagging", amplitude, 3.0);
    let law = waspik::laws::sampled_gain_error(3f64.to_radians(), 0.0);
    within("sampled error at 3 degrees of lag", lagging / in_phase - 1.0, law, 3.0);
    // in phase, amp's rise over ca_out's amplitude is the stage gain less the capture's tracking
    let expected = predicted(&gyro, "gain_stage_gain") * predicted(&gyro, "gain_tracking_factor");
    within("gain stage rise over ca_out's amplitude in phase", in_phase / amplitude, expected, 1.0);
}
