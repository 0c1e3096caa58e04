//! ctrl: the comparator on drv, the gain stage's reset, the non-overlap generator, the
//! divide-by-two and the gates of Table 2 of Design of the Detection Circuitry (section 2.2). The
//! gates come from one table, GATES, which both the netlist and the gate list for the layout read.

use crate::net::{Device, Sizing, Subckt};
use anyhow::{bail, Result};
use std::fmt::Write as _;

const NFET: &str = "nfet_g5v0d10v5";
const PFET: &str = "pfet_g5v0d10v5";
const MIM: &str = "cap_mim_m3_1";

/// The cell's ports, in order.
pub const PORTS: [&str; 15] = ["drv", "vcm", "ibias", "rst_n", "clk", "share", "dclk", "dclk_b", "p1", "p1_b", "p2", "p2_b", "gain_reset", "vdd", "vss"];

/// A device size, width and length in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Size {
    pub w: f64,
    pub l: f64,
}

/// The current that the bias cell's ibias_ctrl draws out of the diode MB, in uA.
pub const BIAS_UA: f64 = 2.0;
/// The bias diode MB and every PMOS copy of it: the tail units, the second stage's source and
/// each delay element's current source.
pub const MIRROR: Size = Size { w: 4.0, l: 2.0 };
/// Each unit of the tail and of the second stage's source is a copy of MB at twice its width, 4 uA.
/// With 2 uA units the reset opened 82.6 ns after drv's crossing on the extraction at tt and 27 C,
/// where the wiring on d2 and decision slowed the comparator; twice the current in both stages,
/// with the second stage still at the load's current density, brought a schematic with that
/// wiring added from 67 to 47 ns.
pub const SPEED_UNIT: Size = Size { w: 8.0, l: 2.0 };
pub const TAIL_UNITS: u32 = 4;
pub const SOURCE_UNITS: u32 = 2;
/// Each of the four devices of the input pair, two a side.
pub const PAIR: Size = Size { w: 4.0, l: 1.0 };
/// The mirror load and the second stage, one size, so that the second stage runs at the load's
/// current density when drv is on vcm.
pub const LOAD: Size = Size { w: 2.0, l: 1.0 };

/// The hysteresis: a long PMOS copy of MB gives about 21 nA by its W/L, which two switches steer
/// into the side of the pair that holds the comparator's present decision.
pub const HYSTERESIS_SOURCE: Size = Size { w: 0.42, l: 20.0 };
pub const HYSTERESIS_SWITCH: Size = Size { w: 0.42, l: 0.5 };

/// The devices of an ordinary gate.
pub const LOGIC_N: Size = Size { w: 1.0, l: 0.5 };
pub const LOGIC_P: Size = Size { w: 2.0, l: 0.5 };
/// The gain stage's reset is driven through a wider inverter.
pub const DRIVER_N: Size = Size { w: 2.0, l: 0.5 };
pub const DRIVER_P: Size = Size { w: 4.0, l: 0.5 };
/// The side of each delay element's MIM square.
pub const DELAY_CAP_UM: f64 = 8.0;

/// What a gate of the table is.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Inverter,
    /// a NAND of two or three inputs, the first input on the NMOS nearest the output
    Nand,
    /// a NOR of two inputs, the first input on the PMOS nearest the output
    Nor,
    /// an inverter whose pull-up runs through a copy of the bias diode into a MIM square, so that
    /// its output rises in a time set by the bias current and falls at once
    Delay,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Inverter => "inverter",
            Kind::Nand => "nand",
            Kind::Nor => "nor",
            Kind::Delay => "delay",
        }
    }
}

/// One gate of the pulse table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Gate {
    pub name: &'static str,
    pub kind: Kind,
    pub inputs: &'static [&'static str],
    pub output: &'static str,
    pub n: Size,
    pub p: Size,
}

const fn gate(name: &'static str, kind: Kind, inputs: &'static [&'static str], output: &'static str) -> Gate {
    Gate { name, kind, inputs, output, n: LOGIC_N, p: LOGIC_P }
}

/// The pulse table. `decision` is the comparator's output, high while drv is below vcm. The
/// planted fault dclk_swapped exchanges dclk and dclk_b in the two gates of Table 2.
pub const GATES: &[Gate] = &[
    // comparator output and the gain stage's reset, straight from the comparator's edge
    gate("IA", Kind::Inverter, &["decision"], "above"),
    gate("IB", Kind::Inverter, &["above"], "below"),
    Gate { name: "IR", kind: Kind::Inverter, inputs: &["below"], output: "gain_reset", n: DRIVER_N, p: DRIVER_P },
    // non-overlap generator: each phase waits for the other's delayed copy to fall
    gate("NC", Kind::Nor, &["above", "share_late"], "clk_early"),
    gate("NS", Kind::Nor, &["below", "clk_late"], "share_early"),
    gate("DS1", Kind::Delay, &["share_early"], "share_slow1"),
    gate("IS1", Kind::Inverter, &["share_slow1"], "share_mid"),
    gate("DS2", Kind::Delay, &["share_mid"], "share_slow2"),
    gate("IS2", Kind::Inverter, &["share_slow2"], "share_late"),
    gate("DC1", Kind::Delay, &["clk_early"], "clk_slow1"),
    gate("IC1", Kind::Inverter, &["clk_slow1"], "clk_mid"),
    gate("DC2", Kind::Delay, &["clk_mid"], "clk_slow2"),
    gate("IC2", Kind::Inverter, &["clk_slow2"], "clk_late"),
    gate("BC1", Kind::Inverter, &["clk_early"], "clk_early_b"),
    gate("BC2", Kind::Inverter, &["clk_early_b"], "clk"),
    gate("BS1", Kind::Inverter, &["share_early"], "share_early_b"),
    gate("BS2", Kind::Inverter, &["share_early_b"], "share"),
    // the divide-by-two's clock rises halfway through the dead time after share falls
    gate("KA", Kind::Inverter, &["share_mid"], "toggle_a"),
    gate("KB", Kind::Inverter, &["toggle_a"], "toggle_b"),
    gate("KC", Kind::Inverter, &["toggle_b"], "toggle"),
    // edge-triggered flip-flop of six NAND gates, D = flop_q_b, cleared while rst_n is low
    gate("F1", Kind::Nand, &["flop4", "flop2"], "flop1"),
    gate("F2", Kind::Nand, &["flop1", "toggle", "rst_n"], "flop2"),
    gate("F3", Kind::Nand, &["flop2", "toggle", "flop4"], "flop3"),
    gate("F4", Kind::Nand, &["flop3", "flop_q_b", "rst_n"], "flop4"),
    gate("F5", Kind::Nand, &["flop2", "flop_q_b"], "flop_q"),
    gate("F6", Kind::Nand, &["flop_q", "flop3", "rst_n"], "flop_q_b"),
    gate("OD", Kind::Inverter, &["flop_q_b"], "dclk"),
    gate("ODB", Kind::Inverter, &["flop_q"], "dclk_b"),
    // Table 2: P1 = share AND dclk, P2 = share AND dclk_b, each with its complement
    gate("P1N", Kind::Nand, &["share", "dclk"], "p1_b"),
    gate("P1I", Kind::Inverter, &["p1_b"], "p1"),
    gate("P2N", Kind::Nand, &["share", "dclk_b"], "p2_b"),
    gate("P2I", Kind::Inverter, &["p2_b"], "p2"),
];

/// Checks what the netlist cannot mend: inputs of the right number, one driver per net, every
/// input driven by a gate, a port or the comparator, and every output port driven.
pub fn check(gates: &[Gate]) -> Result<()> {
    let mut driven: Vec<&str> = vec!["decision", "rst_n"];
    for gate in gates {
        let count = gate.inputs.len();
        let fits = match gate.kind {
            Kind::Inverter | Kind::Delay => count == 1,
            Kind::Nand => count == 2 || count == 3,
            Kind::Nor => count == 2,
        };
        if !fits {
            bail!("gate {}: a {} does not take {count} inputs", gate.name, gate.kind.name());
        }
        if driven.contains(&gate.output) {
            bail!("gate {}: {} has a driver already", gate.name, gate.output);
        }
        driven.push(gate.output);
    }
    for gate in gates {
        for input in gate.inputs {
            if !driven.contains(input) {
                bail!("gate {}: nothing drives its input {input}", gate.name);
            }
        }
    }
    for port in ["clk", "share", "dclk", "dclk_b", "p1", "p1_b", "p2", "p2_b", "gain_reset"] {
        if !driven.contains(&port) {
            bail!("no gate drives the port {port}");
        }
    }
    Ok(())
}

/// The size of each device of a gate in the gate list: "n=1/0.5 p=2/0.5", with a delay
/// element's current source and MIM square.
fn sizes(gate: &Gate) -> String {
    let mut text = format!("n={}/{} p={}/{}", gate.n.w, gate.n.l, gate.p.w, gate.p.l);
    if gate.kind == Kind::Delay {
        let _ = write!(text, " source={}/{} cap={}x{}", MIRROR.w, MIRROR.l, DELAY_CAP_UM, DELAY_CAP_UM);
    }
    text
}

/// The gate list that layout/ctrl.tcl reads: a header naming the generator, a line naming the
/// columns, and one line a gate in the table's order.
pub fn gate_list(gates: &[Gate]) -> Result<String> {
    check(gates)?;
    let mut text = String::from("# Generated by `waspik net` from the pulse table of src/ctrl.rs; edit the tool, not this file.\n");
    text.push_str("# instance kind inputs output sizes\n");
    for gate in gates {
        let _ = writeln!(text, "{} {} {} {} {}", gate.name, gate.kind.name(), gate.inputs.join(","), gate.output, sizes(gate));
    }
    Ok(text)
}

/// The devices of one gate. Device names start with the gate's name, and the inner nodes of a
/// stack or a delay element take its name in lower case.
fn gate_devices(cell: &mut Subckt, gate: &Gate) {
    let base = gate.name;
    let inner = gate.name.to_ascii_lowercase();
    let n = |name: String, d: &str, g: &str, s: &str| Device::sky130(&name, NFET, &[d, g, s, "vss"], gate.n.w, gate.n.l);
    let p = |name: String, d: &str, g: &str, s: &str| Device::sky130(&name, PFET, &[d, g, s, "vdd"], gate.p.w, gate.p.l);
    let out = gate.output;
    match gate.kind {
        Kind::Inverter => {
            cell.device(n(format!("{base}N"), out, gate.inputs[0], "vss"));
            cell.device(p(format!("{base}P"), out, gate.inputs[0], "vdd"));
        }
        Kind::Nand => {
            // the NMOS in series from the output down, the PMOS side by side
            let count = gate.inputs.len();
            let mut top = out.to_string();
            for (index, input) in gate.inputs.iter().enumerate() {
                let bottom = if index + 1 == count { "vss".to_string() } else { format!("{inner}_{}", index + 1) };
                cell.device(n(format!("{base}N{}", letter(index)), &top, input, &bottom));
                top = bottom;
            }
            for (index, input) in gate.inputs.iter().enumerate() {
                cell.device(p(format!("{base}P{}", letter(index)), out, input, "vdd"));
            }
        }
        Kind::Nor => {
            // the PMOS in series from the output up, the NMOS side by side
            let middle = format!("{inner}_1");
            cell.device(p(format!("{base}PA"), out, gate.inputs[0], &middle));
            cell.device(p(format!("{base}PB"), &middle, gate.inputs[1], "vdd"));
            cell.device(n(format!("{base}NA"), out, gate.inputs[0], "vss"));
            cell.device(n(format!("{base}NB"), out, gate.inputs[1], "vss"));
        }
        Kind::Delay => {
            let source = format!("{inner}_s");
            cell.device(Device::sky130(&format!("{base}PS"), PFET, &[&source, "ibias", "vdd", "vdd"], MIRROR.w, MIRROR.l));
            cell.device(p(format!("{base}P"), out, gate.inputs[0], &source));
            cell.device(n(format!("{base}N"), out, gate.inputs[0], "vss"));
            cell.device(Device::sky130(&format!("{base}C"), MIM, &[out, "vss"], DELAY_CAP_UM, DELAY_CAP_UM));
        }
    }
}

fn letter(index: usize) -> char {
    (b'A' + index as u8) as char
}

fn current(units: u32, size: Size) -> f64 {
    BIAS_UA * units as f64 * (size.w / size.l) / (MIRROR.w / MIRROR.l)
}

/// ctrl's generator. It takes no key of the sizing: its sizes are the constants above and the
/// gates' sizes in GATES.
pub fn subckt(_sizing: &Sizing, name: &str) -> Result<Subckt> {
    check(GATES)?;
    let mut cell = Subckt::new(name, &PORTS);
    let p = |name: &str, d: &str, g: &str, s: &str, b: &str, size: Size| Device::sky130(name, PFET, &[d, g, s, b], size.w, size.l);
    let n = |name: &str, d: &str, g: &str, s: &str, size: Size| Device::sky130(name, NFET, &[d, g, s, "vss"], size.w, size.l);

    cell.comment(&format!(
        "bias mirror, {} uA drawn out of ibias, {} uA tail and {} uA second stage",
        BIAS_UA,
        current(TAIL_UNITS, SPEED_UNIT),
        current(SOURCE_UNITS, SPEED_UNIT)
    ));
    cell.device(p("MB", "ibias", "ibias", "vdd", "vdd", MIRROR));
    for index in 1..=TAIL_UNITS {
        cell.device(p(&format!("MT{index}"), "tail", "ibias", "vdd", "vdd", SPEED_UNIT));
    }
    cell.comment("comparator: input pair in common centroid, A B B A, in its own well tied to tail, drv on M1");
    cell.device(p("M1A", "d1", "drv", "tail", "tail", PAIR));
    cell.device(p("M2A", "d2", "vcm", "tail", "tail", PAIR));
    cell.device(p("M2B", "d2", "vcm", "tail", "tail", PAIR));
    cell.device(p("M1B", "d1", "drv", "tail", "tail", PAIR));
    cell.device(n("MN1", "d1", "d1", "vss", LOAD));
    cell.device(n("MN2", "d2", "d1", "vss", LOAD));
    // A comparator without hysteresis toggled three times at a crossing of the slow triangle: at
    // microvolts of overdrive the first inverter's kick on decision crossed its threshold back.
    cell.comment("hysteresis: the current of MH into d2 while drv is above vcm and into d1 while it is below");
    cell.device(p("MH", "hysteresis", "ibias", "vdd", "vdd", HYSTERESIS_SOURCE));
    cell.device(p("MHA", "d1", "above", "hysteresis", "vdd", HYSTERESIS_SWITCH));
    cell.device(p("MHB", "d2", "below", "hysteresis", "vdd", HYSTERESIS_SWITCH));
    cell.comment("second stage: decision is high while drv is below vcm");
    cell.device(n("MS", "decision", "d2", "vss", LOAD));
    for index in 1..=SOURCE_UNITS {
        cell.device(p(&format!("MP{index}"), "decision", "ibias", "vdd", "vdd", SPEED_UNIT));
    }
    cell.comment("gates of the pulse table in src/ctrl.rs, in its order");
    for gate in GATES {
        gate_devices(&mut cell, gate);
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_table_is_whole() {
        check(GATES).unwrap();
        let list = gate_list(GATES).unwrap();
        assert_eq!(list.lines().count(), GATES.len() + 2);
        assert!(list.contains("\nP1N nand share,dclk p1_b n=1/0.5 p=2/0.5\n"), "{list}");
        assert!(list.contains("\nDS1 delay share_early share_slow1 n=1/0.5 p=2/0.5 source=4/2 cap=8x8\n"), "{list}");
    }

    #[test]
    fn a_broken_table_fails() {
        let mut gates = GATES.to_vec();
        gates[0] = gate("IA", Kind::Inverter, &["decision", "rst_n"], "above");
        assert!(format!("{:#}", check(&gates).unwrap_err()).contains("does not take 2 inputs"));
        let mut gates = GATES.to_vec();
        gates[1] = gate("IB", Kind::Inverter, &["nowhere"], "below");
        assert!(format!("{:#}", check(&gates).unwrap_err()).contains("nothing drives its input nowhere"));
        let mut gates = GATES.to_vec();
        gates[1] = gate("IB", Kind::Inverter, &["above"], "above");
        assert!(format!("{:#}", check(&gates).unwrap_err()).contains("has a driver already"));
        let gates: Vec<Gate> = GATES.iter().copied().filter(|gate| gate.output != "p2").collect();
        assert!(format!("{:#}", check(&gates).unwrap_err()).contains("no gate drives the port p2"));
    }
}
