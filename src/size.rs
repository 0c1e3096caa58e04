//! Sizing of the front end and the all-pass from a specification and the device tables.

use crate::laws;
use crate::lut::Table;
use crate::spec::{AllpassSpec, GyroSpec};
use anyhow::{bail, Context, Result};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

const PFET: &str = "pfet_g5v0d10v5";
const NFET: &str = "nfet_g5v0d10v5";

/// Design choices of the charge amplifier that no law fixes. The load length gives output
/// resistance, and the reset switch is the smallest device that the layout draws cleanly.
const CA_CF: f64 = 1e-12;
const CA_CF_UNITS: u32 = 5;
/// Edge and wiring capacitance between in and out that extraction adds to the five units, from
/// the extracted ca of the charge amplifier page.
const CA_CF_WIRING: f64 = 55.7e-15;
const CA_SWING_LIMIT: f64 = 0.3;
/// The pair has four fingers a side at the tables' shortest length, and its finger is the
/// narrowest whole-um width up to the widest here that leaves the tail its headroom.
const CA_PAIR_L_UM: f64 = 0.5;
const CA_PAIR_FINGERS: u32 = 4;
const CA_PAIR_WIDEST_UM: u32 = 64;
/// Vsd - Vdsat that the tail mirror keeps at ss and -40 C, at the nominal and at the lowest
/// crossing supply.
const CA_TAIL_HEADROOM: f64 = 0.15;
const CA_BIAS_CURRENT: f64 = 5e-6;
const CA_TAIL_UNITS: u32 = 4;
/// Tail mirror and bias diode of 32 um by 1 um. At the same 5 uA a wide unit runs nearer weak
/// inversion, so its Vdsat at ss and -40 C is about 0.10 V where a 4 um by 2 um unit needs 0.34 V,
/// and the pair keeps that much more of the supply.
const CA_MIRROR_UM: (f64, f64) = (32.0, 1.0);
const CA_LOAD_UM: (f64, f64) = (4.0, 4.0);
const CA_SWITCH_UM: (f64, f64) = (1.0, 0.5);
/// The pair's drain sits on a PMOS cascode, two a side of 16 um by 0.5 um with their gates on the
/// mirror diode and their bodies in the pair's well. The cascodes leave the pair about 0.29 V and
/// keep about 0.66 V themselves at tt and 27 C (one .op of the schematic), and they restore the
/// gain that the pair's short length loses.
const CA_PAIR_VSD: f64 = 0.29;
const CA_CASCODE_UM: (f64, f64) = (16.0, 0.5);
const CA_CASCODES_A_SIDE: u32 = 2;
const CA_CASCODE_VSD: f64 = 0.66;
/// DC element across Cf, sizes of the hand design that no law fixes. The pair, the dividers and
/// the mirror are 0.42 um wide, the kit's narrowest, and 20 um long, so that each divider passes
/// about one part in five thousand of the current of its three wide diodes. The element's corner
/// is predicted from these sizes, not sized.
const ELEMENT_TAIL_UM: (f64, f64) = (1.0, 8.0);
const ELEMENT_PAIR_UM: (f64, f64) = (0.42, 20.0);
const ELEMENT_DIODE_UM: (f64, f64) = (20.0, 1.0);
const ELEMENT_DIODES_A_SIDE: u32 = 3;
const ELEMENT_DIVIDER_UM: (f64, f64) = (0.42, 20.0);
const ELEMENT_DIVIDER_STACK: u32 = 2;
const ELEMENT_CASCODE_UM: (f64, f64) = (1.0, 2.0);
const ELEMENT_MIRROR_UM: (f64, f64) = (0.42, 20.0);
/// Devices whose shot noise reaches in: the two dividers, each stack counted once, and the two
/// devices of the mirror, which passes the b side's divider noise along with its own.
const ELEMENT_NOISY_DEVICES: u32 = 4;
/// Wiring on the input node besides the pair's gates.
const CA_INPUT_WIRING: f64 = 10e-15;
/// Load on ca_out in the ca_noise testbench, standing in for the gain stage's input.
const CA_NOISE_LOAD: f64 = 2e-12;

/// Gain stage: Cin and Cfb are whole units of the Cf unit, Cfb at most this many.
const GAIN_CFB_MAX_UNITS: u32 = 5;
const GAIN_CIN_MAX_UNITS: u32 = 40;

/// Hold capacitors: the residual after two shares is held 15 % inside the settling row's 1 %,
/// for the spread of the extracted hold-node capacitance.
const SHARE_RESIDUAL: f64 = 0.0085;
const SHARES: u32 = 2;
/// C2 at the least, which keeps the output gates' charge injection to a few mV.
const HOLD_C2_LEAST: f64 = 0.5e-12;
/// The two output transmission gates on the hold node, each an NMOS and a PMOS of this size.
const HOLD_GATE_UM: (f64, f64) = (2.0, 0.5);
/// Diffusion of a drawn source or drain, from the gate edge, which sets the junctions' leak.
const DIFFUSION_UM: f64 = 0.6;
/// Input capacitance of the output buffer and wiring of the hold node.
const HOLD_CP: f64 = 0.1e-12;
const HOLD_UNIT: f64 = 0.125e-12;

/// Bias: a V/R reference. A PTAT core of one pnp against BIAS_PNP_RATIO units, held at equal
/// emitter voltages by the amplifier A1, gives UT ln(8) / R3, and the amplifier A2 with an NMOS
/// follower puts the single pnp's Vbe across R1. Every current of the cell is a sum of cascoded
/// PMOS unit copies of the two, so that each is an effective voltage over res_xhigh_po.
const BIAS_PNP_RATIO: u32 = 8;
/// The reference current at tt and 27 C is ca's, and it is made of five CTAT and two PTAT units,
/// which gives it about half of the resistor's temperature coefficient.
const BIAS_REFERENCE: f64 = CA_BIAS_CURRENT;
const BIAS_REFERENCE_CTAT: u32 = 5;
const BIAS_REFERENCE_PTAT: u32 = 2;
/// Each output pin takes whole NMOS units of the reference diode, 1 uA each at tt and 27 C. The
/// peak detector's capture amplifier and the comparator are not sized yet; they get 2 uA each.
const BIAS_OUTPUT_UNIT: f64 = 1e-6;
const BIAS_PDET_CURRENT: f64 = 2e-6;
const BIAS_CTRL_CURRENT: f64 = 2e-6;
/// vcm's temperature coefficient is flattened between these two temperatures, where the ends of
/// the specification's range lie.
const BIAS_COLD_C: f64 = -40.0;
const BIAS_HOT_C: f64 = 85.0;
const BIAS_VCM: f64 = 1.65;
/// res_xhigh_po comes in fixed widths, and the PDK draws 0.69 um; each resistor is a series of
/// equal segments of at most this length, for one array of segments.
const BIAS_RESISTOR_W_UM: f64 = 0.69;
const BIAS_SEGMENT_UM: f64 = 20.0;
/// Device sizes of the hand design, which no law fixes. The PMOS unit and the NMOS unit are long
/// for matching and output resistance, and the cascodes keep the units' Vsd equal wherever their
/// drains sit. The cascode bias is a long diode, and four long PMOS with their gates on vss keep A1
/// biased at zero core current, which is the cell's start-up.
const BIAS_MIRROR_UM: (f64, f64) = (2.0, 8.0);
const BIAS_CASCODE_UM: (f64, f64) = (4.0, 1.0);
const BIAS_NMOS_UM: (f64, f64) = (2.0, 8.0);
const BIAS_AMP_PAIR_UM: (f64, f64) = (4.0, 8.0);
const BIAS_FOLLOWER_UM: (f64, f64) = (2.0, 2.0);
const BIAS_CASCODE_BIAS_UM: (f64, f64) = (0.42, 12.0);
const BIAS_KEEPER_UM: (f64, f64) = (0.42, 20.0);
const BIAS_KEEPERS: u32 = 4;
const BIAS_BUFFER_PAIR_UM: (f64, f64) = (8.0, 2.0);
const BIAS_BUFFER_LOAD_UM: (f64, f64) = (4.0, 4.0);
const BIAS_BUFFER_TAIL_UNITS: u32 = 2;
const BIAS_DUMP_PAIR_UM: (f64, f64) = (20.0, 2.0);
const BIAS_DUMP_LOAD_UM: (f64, f64) = (10.0, 4.0);
const BIAS_DUMP_TAIL_UNITS: u32 = 4;
/// PMOS units on the PTAT gate: the core's two, A1's tail of four and its diode load of two, A2's
/// tail of two and its second stage's load, two in the reference, and one each in the vcm leg, the vcm_dump leg and the leg of
/// vcm_dump's tail diode. On the CTAT gate: the cascoded diode, five in the reference and one in
/// each of the three legs. Every unit but A1's and A2's tails and A1's load has a cascode.
const BIAS_PTAT_UNITS: u32 = 16;
const BIAS_CTAT_UNITS: u32 = 9;
const BIAS_CASCODES: u32 = 16;
/// MIM squares: A1's compensation to vss, A2's Miller capacitor as two squares in parallel, which as
/// one square of 25 um let A2 ring at ss and 85 C after a supply ramp, and the decoupling of vcm_dump, of its tail's diode and of the
/// cascode bias, without which a dump moved vcm by 3.6 mV at ss and 85 C through the cascodes.
const BIAS_A1_CAP_UM: f64 = 30.0;
const BIAS_A2_CAP_UM: f64 = 30.0;
const BIAS_DECOUPLING_UM: f64 = 20.0;
/// vcm's filter: a res_xhigh_po Rf from vr to vf and a bank of MIM squares on vf, before the vcm
/// buffer. The reference's own noise reaches vcm about fifteen times over through the PTAT units,
/// 566 uV rms from 1 to 100 kHz at vcm with no filter, and ca's input carries vcm's noise to its
/// output with its noise gain. A corner of 400 Hz takes it to about 50 uV rms at vcm, by that
/// spectrum through the filter's response. Rf carries no DC current, so vf equals vr. The switch
/// below charges the bank during reset, because the filter's time constant of 0.4 ms is longer
/// than the front end may wait after it.
const BIAS_FILTER_HZ: f64 = 400.0;
const BIAS_FILTER_CAP_UM: f64 = 30.0;
const BIAS_FILTER_COLUMNS: u32 = 6;
const BIAS_FILTER_ROWS: u32 = 2;
/// Rf's segments are longer than the others', so that its array stays as wide as the cell.
const BIAS_FILTER_SEGMENT_UM: f64 = 60.0;
/// A PMOS switch from vcm_dump to vf, on while rst_n is low. vcm_dump's leg copies vr's and has
/// no filter, and its buffer charges the bank in a few microseconds; the switch opens with vf and
/// vcm_dump millivolts apart.
const BIAS_FILTER_SWITCH_UM: (f64, f64) = (4.0, 0.5);

/// Amplifiers: the input pair at gm/ID 14 and L = 1 um, mirrors and current sources at gm/ID 8
/// and L = 2 um for matching and output resistance, a Miller capacitor of 1 pF, and the output
/// pole at 2.2 times the unity-gain frequency.
const AMP_PAIR_GMID: f64 = 14.0;
const AMP_MIRROR_GMID: f64 = 8.0;
const AMP_CC: f64 = 1e-12;
const AMP_POLE_RATIO: f64 = 2.2;
/// The gain stage's amplifier: its load is the capture path's input and the wiring, about 2 pF,
/// and in reset Cin as well, with the loop closed at unity. Its bias mirror is a PMOS diode that
/// the bias cell's pin draws GAIN_BIAS out of, the tail is one unit of that diode and the second
/// stage's source GAIN_SECOND_UNITS of them. With the second stage at 10 uA, a Miller capacitor of
/// two 22 um squares and a nulling resistor of 15 um of res_xhigh_po above 1 / gm6, whose zero adds
/// phase, the loop in reset has about 100 degrees of margin by the law and by the size test's AC
/// run at tt and 27 C, where 4.4 uA and 1 pF had left 20 to 35 degrees at ss and 85 C.
const GAIN_AMP_LOAD: f64 = 2e-12;
const GAIN_BIAS: f64 = 2e-6;
const GAIN_UNIT_UM: (f64, f64) = (4.0, 2.0);
const GAIN_SECOND_UNITS: u32 = 5;
const GAIN_CC_SIDE_UM: f64 = 22.0;
const GAIN_CC_SQUARES: u32 = 2;
const GAIN_NULLING_L_UM: f64 = 15.0;
/// The reset switch across Cfb is a transmission gate of one NMOS and one PMOS, driven through
/// a NAND of rst_n and reset's complement; the gates are the smallest devices drawn cleanly.
const GAIN_SWITCH_UM: (f64, f64) = (1.0, 0.5);
const GAIN_LOGIC_UM: (f64, f64) = (1.0, 0.5);
/// The output buffer, a follower of an NMOS pair and a PMOS mirror, reaches 1 MHz into the 1 pF
/// load; its pair sits at VSB of about 1 V, a grid value, with the input near 2.2 V.
const BUFFER_GBW: f64 = 1e6;
const BUFFER_GMID: f64 = 10.0;
const BUFFER_VSB: f64 = 1.0;
/// The all-pass amplifier reaches 5 MHz, so that it adds little phase at 10 kHz.
const ALLPASS_GBW: f64 = 5e6;

/// Supply budget of the plan, section 2.1, for the cells that are not sized yet.
const BUDGET_PDET: f64 = 30e-6;
const BUDGET_CTRL: f64 = 20e-6;
const BUDGET_BIAS: f64 = 35e-6;
const BUDGET_LOGIC: f64 = 5e-6;

/// All-pass: C1 of 5 pF in five units, R2 of res_xhigh_po at 2000 ohm per square, 1 um wide,
/// and R1 = R3 of 200 kOhm, which load the input and the output little against the 2 pF load.
const ALLPASS_C1: f64 = 5e-12;
const ALLPASS_C1_UNITS: u32 = 5;
const ALLPASS_R1: f64 = 200e3;
const XHIGH_SHEET: f64 = 2000.0;
const XHIGH_SHEET_SPREAD: f64 = 300.0;
const XHIGH_WIDTH_UM: f64 = 1.0;

#[derive(Debug, Serialize)]
pub struct Device {
    pub w_um: f64,
    pub l_um: f64,
    pub count: u32,
}

#[derive(Debug, Serialize)]
pub struct CapArray {
    pub unit_side_um: f64,
    pub capacitors: BTreeMap<String, u32>,
}

#[derive(Debug, Serialize)]
pub struct CaSizing {
    pub bias_current_ua: f64,
    pub pair: Device,
    pub cascode: Device,
    pub bias: Device,
    pub tail: Device,
    pub load: Device,
    pub element_tail: Device,
    pub element_pair: Device,
    pub element_diode: Device,
    pub element_divider: Device,
    pub element_cascode: Device,
    pub element_mirror: Device,
    pub reset_switch: Device,
    pub cf_units: u32,
    pub cf_unit_side_um: f64,
}

#[derive(Debug, Serialize)]
pub struct GainSizing {
    pub cin_units: u32,
    pub cfb_units: u32,
    pub unit_side_um: f64,
    pub bias_current_ua: f64,
    pub amplifier: TwoStage,
    pub mirror: Device,
    pub compensation: Compensation,
    pub reset_switch: Device,
    pub logic: Device,
}

/// The Miller capacitor as equal MIM squares in parallel, and the nulling resistor in series
/// with it, one res_xhigh_po of 0.69 um.
#[derive(Debug, Serialize)]
pub struct Compensation {
    pub cc_side_um: f64,
    pub cc_squares: u32,
    pub nulling_w_um: f64,
    pub nulling_l_um: f64,
    pub nulling_ohm: f64,
}

#[derive(Debug, Serialize)]
pub struct HoldSizing {
    pub buffer: Follower,
    pub share_ratio: u32,
    pub gate: Device,
    pub c1_units: u32,
    pub c2_units: u32,
    pub unit_side_um: f64,
    pub cp_pf: f64,
}

/// A predicted figure with the law it came from, for the report.
#[derive(Debug, Serialize, Clone)]
pub struct Prediction {
    pub value: f64,
    pub unit: String,
    pub law: String,
}

/// A two-stage Miller amplifier: PMOS pair with an NMOS mirror, an NMOS common-source second
/// stage at the mirror's current density, and PMOS current sources.
#[derive(Debug, Serialize)]
pub struct TwoStage {
    pub tail_current_ua: f64,
    pub second_current_ua: f64,
    pub cc_pf: f64,
    pub pair: Device,
    pub load: Device,
    pub tail: Device,
    pub second: Device,
    pub source: Device,
}

/// A follower of an NMOS pair with a PMOS mirror and an NMOS tail.
#[derive(Debug, Serialize)]
pub struct Follower {
    pub tail_current_ua: f64,
    pub pair: Device,
    pub load: Device,
    pub tail: Device,
}

#[derive(Debug, Serialize)]
pub struct BiasSizing {
    pub current_ua: f64,
    pub output_unit_ua: f64,
    pub pnp_ratio: u32,
    pub reference_ctat_units: u32,
    pub reference_ptat_units: u32,
    /// NMOS units of each output pin, and the PMOS units of ibias_buffer
    pub outputs: BTreeMap<String, u32>,
    pub mirror: Device,
    pub cascode: Device,
    pub nmos: Device,
    pub amp_pair: Device,
    pub amp_mirror: Device,
    pub follower: Device,
    pub cascode_bias: Device,
    pub keeper: Device,
    pub buffer_pair: Device,
    pub buffer_load: Device,
    pub dump_pair: Device,
    pub dump_load: Device,
    pub filter_switch: Device,
    pub r1: SegmentedResistor,
    pub r3: SegmentedResistor,
    pub rv: SegmentedResistor,
    pub rf: SegmentedResistor,
    pub a1_cap_um: f64,
    pub a2_cap_um: f64,
    pub decoupling_cap_um: f64,
    pub filter: FilterBank,
}

/// vcm's filter capacitor, a bank of equal MIM squares in columns and rows.
#[derive(Debug, Serialize)]
pub struct FilterBank {
    pub side_um: f64,
    pub columns: u32,
    pub rows: u32,
    pub pf: f64,
}

/// A res_xhigh_po of equal segments in series, and its resistance at the typical sheet.
#[derive(Debug, Serialize)]
pub struct SegmentedResistor {
    pub w_um: f64,
    pub segment_l_um: f64,
    pub segments: u32,
    pub ohm: f64,
}

#[derive(Debug, Serialize)]
pub struct GyroSizing {
    pub ca: CaSizing,
    pub bias: BiasSizing,
    pub gain: GainSizing,
    pub hold: HoldSizing,
    pub caparray: BTreeMap<String, CapArray>,
    pub predicted: BTreeMap<String, Prediction>,
}

#[derive(Debug, Serialize)]
pub struct AllpassSizing {
    pub amplifier: TwoStage,
    pub c1_pf: f64,
    pub c1_unit_side_um: f64,
    pub c1_units: u32,
    pub r2: Resistor,
    pub r1: Resistor,
    pub r3: Resistor,
    pub caparray: BTreeMap<String, CapArray>,
    pub predicted: BTreeMap<String, Prediction>,
}

/// A res_xhigh_po as drawn, and its resistance at the typical sheet resistance.
#[derive(Debug, Serialize)]
pub struct Resistor {
    pub w_um: f64,
    pub l_um: f64,
    pub ohm: f64,
}

/// Stores an SI value in the unit named, which sets the scale (pF, uA, mV/fF and the like).
fn predict(table: &mut BTreeMap<String, Prediction>, name: &str, value: f64, unit: &str, law: &str) {
    let scale = match unit {
        "pF" => 1e12,
        "fF" => 1e15,
        "uA" => 1e6,
        "nA" => 1e9,
        "pA" => 1e12,
        "pS" => 1e12,
        "mV" | "mS" => 1e3,
        "uV rms" | "uS" | "us" => 1e6,
        "kHz" => 1e-3,
        "MHz" => 1e-6,
        "mV/fF" => 1e-12,
        "%" => 100.0,
        "V" | "V/V" | "A/A" | "1/V" | "Hz" | "degrees" | "ohm" => 1.0,
        _ => panic!("prediction {name}: no scale for the unit {unit:?}"),
    };
    table.insert(name.to_string(), Prediction { value: value * scale, unit: unit.to_string(), law: law.to_string() });
}

/// The device tables of a kit, read from build/lut.
pub struct Tables {
    folder: PathBuf,
    cache: BTreeMap<(String, String), Table>,
}

impl Tables {
    pub fn new(folder: &Path) -> Tables {
        Tables { folder: folder.to_path_buf(), cache: BTreeMap::new() }
    }

    pub fn get(&mut self, device: &str, corner: &str) -> Result<&Table> {
        let key = (device.to_string(), corner.to_string());
        if !self.cache.contains_key(&key) {
            let path = self.folder.join(device).join(format!("{corner}.npz"));
            let table = Table::read(&path).with_context(|| format!("the sizing needs {}; run waspik lut first", path.display()))?;
            self.cache.insert(key.clone(), table);
        }
        Ok(&self.cache[&key])
    }
}

/// VGS at which a device of width `w_um` carries `current`, by bisection on the table's id.
/// With `diode` the drain sits on the gate.
pub fn vgs_for_current(table: &Table, w_um: f64, l_um: f64, current: f64, vds: f64, vsb: f64, diode: bool) -> Result<f64> {
    let scale = w_um * 1e-6 / table.w;
    let current_at = |vgs: f64| -> Result<f64> {
        let vds = if diode { vgs.clamp(table.vds[0], table.vds[table.vds.len() - 1]) } else { vds };
        Ok(table.at_log("id", l_um * 1e-6, vgs, vds, vsb)? * scale)
    };
    let (mut low, mut high) = (table.vgs[0], table.vgs[table.vgs.len() - 1]);
    if current_at(high)? < current {
        bail!("a {w_um}/{l_um} device does not reach {current} A within the table");
    }
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if current_at(middle)? < current {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// The operating point of one device: gm, gds, cgg and gm/ID at a given current.
struct Point {
    vgs: f64,
    gm: f64,
    gds: f64,
    cgg: f64,
    gmid: f64,
}

fn point(table: &Table, w_um: f64, l_um: f64, current: f64, vds: f64, vsb: f64, diode: bool) -> Result<Point> {
    let vgs = vgs_for_current(table, w_um, l_um, current, vds, vsb, diode)?;
    let vds = if diode { vgs } else { vds };
    let scale = w_um * 1e-6 / table.w;
    let l = l_um * 1e-6;
    Ok(Point {
        vgs,
        gm: table.at_log("gm", l, vgs, vds, vsb)? * scale,
        gds: table.at_log("gds", l, vgs, vds, vsb)? * scale,
        cgg: table.at("cgg", l, vgs, vds, vsb)? * scale,
        gmid: table.at("gmid", l, vgs, vds, vsb)?,
    })
}

/// Drain-current noise of one device at its bias, integrated over [low, high] in A2, from an
/// ngspice .noise of the device alone at tt and 27 C. The tables hold no noise, so this one run
/// stands in for them; it takes the model's 1/f and thermal noise as they are.
fn device_noise(folder: &Path, name: &str, device: &str, w_um: f64, l_um: f64, vgs: f64, vds: f64, band: [f64; 2]) -> Result<f64> {
    let library = crate::pdk::SKY130A.library(&crate::pdk::pdk_root()?)?;
    let sign = if device == PFET { -1.0 } else { 1.0 };
    let deck = format!(
        "drain-current noise of {name}\n.lib {} tt\n.temp 27\n.option gmin=1e-15\nvg g 0 dc {} ac 1\nvd d 0 {}\n\
         vmeter d drain 0\nx1 drain g 0 0 sky130_fd_pr__{device} w={w_um} l={l_um}\nhsense sense 0 vmeter 1\n\
         .control\nset num_threads=1\nnoise v(sense) vg dec 50 {} {}\nsetplot noise2\nlet power = onoise_total^2\n\
         echo \"power = $&power\"\n.endc\n.end\n",
        library.display(),
        sign * vgs,
        sign * vds,
        band[0],
        band[1]
    );
    let run = folder.join(name);
    crate::spice::run(&run, &deck)?;
    crate::spice::printed(&run)?.get("power").copied().with_context(|| format!("the noise run of {name} printed no power"))
}

fn amplifier_current(amplifier: &TwoStage) -> f64 {
    (amplifier.tail_current_ua + amplifier.second_current_ua) * 1e-6
}

/// The width in um, rounded up to 0.5 um, that carries `current` at a gm/ID.
fn width_for(table: &Table, l_um: f64, current: f64, gmid: f64, vds: f64, vsb: f64) -> Result<f64> {
    let point = table.by_gmid(l_um * 1e-6, gmid, vds, vsb)?;
    Ok(((current / point.id_w * 1e6) * 2.0).ceil().max(8.0) / 2.0)
}

/// Sizes a two-stage amplifier for a unity-gain frequency into a load capacitance and
/// conductance at tt and 27 C, and predicts its DC gain, bandwidth, phase margin and current.
fn size_two_stage(
    tables: &mut Tables,
    predicted: &mut BTreeMap<String, Prediction>,
    name: &str,
    gbw: f64,
    load_c: f64,
    load_g: f64,
) -> Result<(TwoStage, f64)> {
    let pfet = tables.get(PFET, "tt_27")?.clone();
    let nfet = tables.get(NFET, "tt_27")?.clone();
    let side = 2.0 * std::f64::consts::PI * gbw * AMP_CC / AMP_PAIR_GMID;
    let w1 = width_for(&pfet, 1.0, side, AMP_PAIR_GMID, 1.85, 0.0)?;
    let w3 = width_for(&nfet, 2.0, side, AMP_MIRROR_GMID, 1.0, 0.0)?;
    let pair = point(&pfet, w1, 1.0, side, 1.85, 0.0, false)?;
    let load = point(&nfet, w3, 2.0, side, 0.0, 0.0, true)?;
    // the second stage at the mirror's current density, so that its VGS matches and the first
    // stage has no offset of its own
    let gm6 = 2.0 * std::f64::consts::PI * AMP_POLE_RATIO * gbw * load_c;
    let ratio = (gm6 / load.gm).max(1.0).ceil();
    let second_current = side * ratio;
    let w6 = w3 * ratio;
    let second = point(&nfet, w6, 2.0, second_current, 1.65, 0.0, false)?;
    let w7 = width_for(&pfet, 2.0, second_current, AMP_MIRROR_GMID, 1.65, 0.0)?;
    let source = point(&pfet, w7, 2.0, second_current, 1.65, 0.0, false)?;
    let w5 = width_for(&pfet, 2.0, 2.0 * side, AMP_MIRROR_GMID, 0.5, 0.0)?;
    let a0 = laws::two_stage_gain(pair.gm, pair.gds, load.gds, second.gm, second.gds, source.gds, load_g);
    let unity = laws::unity_gain(pair.gm, AMP_CC);
    let p2 = laws::unity_gain(second.gm, load_c);
    let zero = laws::unity_gain(second.gm, AMP_CC);
    predict(predicted, &format!("{name}_dc_gain"), a0, "V/V", "gm1 / (gds1 + gds3) x gm6 / (gds6 + gds7 + g_load) from the tables");
    predict(predicted, &format!("{name}_unity_gain_mhz"), unity, "MHz", "gm1 / (2 pi Cc)");
    predict(predicted, &format!("{name}_phase_margin_deg"), laws::miller_phase_margin(unity, p2, zero), "degrees", "90 - atan(GBW / p2) - atan(GBW / z), p2 = gm6 / (2 pi CL), z = gm6 / (2 pi Cc)");
    predict(predicted, &format!("{name}_current_ua"), 2.0 * side + second_current, "uA", "tail and second stage");
    let device = |w_um: f64, l_um: f64, count: u32| Device { w_um, l_um, count };
    Ok((
        TwoStage {
            tail_current_ua: rounded(2.0 * side * 1e6),
            second_current_ua: rounded(second_current * 1e6),
            cc_pf: AMP_CC * 1e12,
            pair: device(w1, 1.0, 2),
            load: device(w3, 2.0, 2),
            tail: device(w5, 2.0, 1),
            second: device(w6, 2.0, 1),
            source: device(w7, 2.0, 1),
        },
        a0,
    ))
}

/// Sizes the gain stage's amplifier from its bias pin: the pair at gm/ID 14, the second stage at
/// the mirror's current density, and the compensation of the constants above. Predicts its DC gain,
/// bandwidth, and phase margin in reset, where the loop is closed at unity and Cin loads the output.
fn size_gain_amplifier(tables: &mut Tables, predicted: &mut BTreeMap<String, Prediction>, cin: f64) -> Result<(TwoStage, Compensation, f64, f64)> {
    let pfet = tables.get(PFET, "tt_27")?.clone();
    let nfet = tables.get(NFET, "tt_27")?.clone();
    let side = GAIN_BIAS / 2.0;
    let w1 = width_for(&pfet, 1.0, side, AMP_PAIR_GMID, 1.85, 0.0)?;
    let w3 = width_for(&nfet, 2.0, side, AMP_MIRROR_GMID, 1.0, 0.0)?;
    let pair = point(&pfet, w1, 1.0, side, 1.85, 0.0, false)?;
    let load = point(&nfet, w3, 2.0, side, 0.0, 0.0, true)?;
    let second_current = GAIN_BIAS * GAIN_SECOND_UNITS as f64;
    let ratio = (second_current / side).round() as u32;
    let second = point(&nfet, w3 * ratio as f64, 2.0, second_current, 1.65, 0.0, false)?;
    let (unit_w, unit_l) = GAIN_UNIT_UM;
    let source = point(&pfet, unit_w * GAIN_SECOND_UNITS as f64, unit_l, second_current, 1.65, 0.0, false)?;
    let cc = GAIN_CC_SQUARES as f64 * laws::mim_unit(GAIN_CC_SIDE_UM);
    let nulling = laws::xhigh_resistance(BIAS_RESISTOR_W_UM, GAIN_NULLING_L_UM, XHIGH_SHEET);
    let a0 = laws::two_stage_gain(pair.gm, pair.gds, load.gds, second.gm, second.gds, source.gds, 0.0);
    let gbw = laws::unity_gain(pair.gm, cc);
    let p2 = laws::unity_gain(second.gm, GAIN_AMP_LOAD + cin);
    // the nulling resistor moves the zero to 1 / (2 pi Cc (1 / gm6 - Rz)), into the left half plane
    // once Rz is above 1 / gm6, where it adds phase and lifts the gain near the crossing
    let zero = 1.0 / (2.0 * std::f64::consts::PI * cc * (1.0 / second.gm - nulling));
    let mut unity = gbw;
    for _ in 0..50 {
        unity = gbw * (1.0 + (unity / zero).powi(2)).sqrt() / (1.0 + (unity / p2).powi(2)).sqrt();
    }
    predict(predicted, "gain_amplifier_dc_gain", a0, "V/V", "gm1 / (gds1 + gds3) x gm6 / (gds6 + gds7) from the tables");
    predict(predicted, "gain_amplifier_unity_gain_mhz", unity, "MHz", "where GBW / f x |1 + j f / z| / |1 + j f / p2| is 1, GBW = gm1 / (2 pi Cc)");
    predict(predicted, "gain_amplifier_cc_pf", cc, "pF", "the Miller capacitor's squares at 2 fF/um2");
    predict(predicted, "gain_amplifier_nulling_ohm", nulling, "ohm", "res_xhigh_po at 2000 ohm per square");
    predict(predicted, "gain_amplifier_phase_margin_deg", laws::miller_phase_margin(unity, p2, zero), "degrees", "in reset, at that crossing f: 90 - atan(f / p2) - atan(f / z), p2 = gm6 / (2 pi (CL + Cin)), z = 1 / (2 pi Cc (1 / gm6 - Rz))");
    predict(predicted, "gain_amplifier_current_ua", GAIN_BIAS * 2.0 + second_current, "uA", "the mirror's diode, the tail and the second stage");
    let device = |w_um: f64, l_um: f64, count: u32| Device { w_um, l_um, count };
    Ok((
        TwoStage {
            tail_current_ua: rounded(GAIN_BIAS * 1e6),
            second_current_ua: rounded(second_current * 1e6),
            cc_pf: rounded(cc * 1e12),
            pair: device(w1, 1.0, 2),
            load: device(w3, 2.0, 2),
            tail: device(unit_w, unit_l, 1),
            second: device(w3, 2.0, ratio),
            source: device(unit_w, unit_l, GAIN_SECOND_UNITS),
        },
        Compensation { cc_side_um: GAIN_CC_SIDE_UM, cc_squares: GAIN_CC_SQUARES, nulling_w_um: BIAS_RESISTOR_W_UM, nulling_l_um: GAIN_NULLING_L_UM, nulling_ohm: rounded(nulling) },
        a0,
        unity,
    ))
}

/// Sizes the output buffer, a unity-gain follower, and predicts its DC gain, bandwidth and the
/// gain it leaves on pout.
fn size_follower(tables: &mut Tables, predicted: &mut BTreeMap<String, Prediction>, load_c: f64) -> Result<(Follower, f64)> {
    let pfet = tables.get(PFET, "tt_27")?.clone();
    let nfet = tables.get(NFET, "tt_27")?.clone();
    let side = 2.0 * std::f64::consts::PI * BUFFER_GBW * load_c / BUFFER_GMID;
    let w1 = width_for(&nfet, 2.0, side, BUFFER_GMID, 1.0, BUFFER_VSB)?;
    let w3 = width_for(&pfet, 2.0, side, AMP_MIRROR_GMID, 1.0, 0.0)?;
    let w5 = width_for(&nfet, 2.0, 2.0 * side, AMP_MIRROR_GMID, 0.5, 0.0)?;
    let pair = point(&nfet, w1, 2.0, side, 1.0, BUFFER_VSB, false)?;
    let load = point(&pfet, w3, 2.0, side, 0.0, 0.0, true)?;
    let a0 = pair.gm / (pair.gds + load.gds);
    let follow = laws::loop_gain_factor(a0, 1.0);
    predict(predicted, "buffer_dc_gain", a0, "V/V", "gm1 / (gds1 + gds3) from the tables");
    predict(predicted, "buffer_unity_gain_mhz", laws::unity_gain(pair.gm, load_c), "MHz", "gm1 / (2 pi CL)");
    predict(predicted, "buffer_gain", follow, "V/V", "1 / (1 + 1 / a0), the follower's gain");
    let device = |w_um: f64, l_um: f64, count: u32| Device { w_um, l_um, count };
    Ok((
        Follower { tail_current_ua: rounded(2.0 * side * 1e6), pair: device(w1, 2.0, 2), load: device(w3, 2.0, 2), tail: device(w5, 2.0, 1) },
        follow,
    ))
}

/// Current that leaks out of the hold node through the two off output gates at ff and 85 C, with
/// the hold node at `held` and the far side of each gate on vcm: NMOS gates at 0, so Vgs is
/// -1.65 V, and PMOS gates at vdd. The tables start at Vgs = 0 and hold no junction current, so one
/// .op of the gates stands in for them.
fn gate_leak(folder: &Path, held: f64, vcm: f64, vdd: f64) -> Result<f64> {
    let library = crate::pdk::SKY130A.library(&crate::pdk::pdk_root()?)?;
    let (w, l) = HOLD_GATE_UM;
    let mut deck = format!(
        "leak of the output gates\n.lib {} ff\n.temp 85\n.option gmin=1e-15\nvdd vdd 0 {vdd}\nvhold hold 0 {held}\nvside side 0 {vcm}\n",
        library.display()
    );
    let junction = format!("as={} ad={} ps={} pd={}", w * DIFFUSION_UM, w * DIFFUSION_UM, 2.0 * (w + DIFFUSION_UM), 2.0 * (w + DIFFUSION_UM));
    for gate in 0..2 {
        deck += &format!("xn{gate} side 0 hold 0 sky130_fd_pr__{NFET} w={w} l={l} {junction}\nxp{gate} side vdd hold vdd sky130_fd_pr__{PFET} w={w} l={l} {junction}\n");
    }
    deck += ".control\nset num_threads=1\nop\nlet leak = -i(vhold)\necho \"leak = $&leak\"\n.endc\n.end\n";
    let run = folder.join("leak");
    crate::spice::run(&run, &deck)?;
    let leak = crate::spice::printed(&run)?.get("leak").copied().context("the leak run printed no leak")?;
    if !(leak > 0.0) {
        bail!("the hold node gains {leak} A through the off gates, where a leak out of it was expected");
    }
    Ok(leak)
}

/// The lowest supply that ca must work at: the least of vdd and the crossing supplies. A supply
/// that is not a positive number is an error.
fn lowest_supply(vdd: f64, crossing: &[f64]) -> Result<f64> {
    let mut lowest = vdd;
    for &supply in std::iter::once(&vdd).chain(crossing) {
        if !(supply.is_finite() && supply > 0.0) {
            bail!("a supply of {supply} V in the specification");
        }
        lowest = lowest.min(supply);
    }
    Ok(lowest)
}

/// The narrowest whole-um width from 1 um to `widest` whose headroom is at least `least`.
fn narrowest_width(widest: u32, least: f64, headroom: impl Fn(f64) -> Result<f64>) -> Result<f64> {
    for width in 1..=widest {
        if headroom(width as f64)? >= least {
            return Ok(width as f64);
        }
    }
    bail!("no finger of the pair up to {widest} um leaves the tail {least} V of headroom");
}

/// Vsd - Vdsat of ca's tail mirror at `supply` with the pair's Vsg, from the table of one corner.
/// Vdsat is read at the Vsd that the tail is left, or at the table's least Vsd where that is
/// lower, since the headroom is then negative in any case.
fn tail_headroom_at(table: &Table, supply: f64, vcm: f64, vsg_pair: f64) -> Result<f64> {
    let vsd = (supply - vcm - vsg_pair).clamp(table.vds[0], table.vds[table.vds.len() - 1]);
    let tail = point(table, CA_MIRROR_UM.0, CA_MIRROR_UM.1, CA_BIAS_CURRENT, vsd, 0.0, false)?;
    Ok(laws::tail_headroom(supply, vcm, vsg_pair, laws::vdsat(tail.gmid, table.temp_c)))
}

fn check_headroom(place: &str, headroom: f64, least: f64) -> Result<()> {
    if !(headroom >= least) {
        bail!("ca's tail keeps {headroom:.4} V of Vsd - Vdsat at ss and -40 C {place}, less than {least} V");
    }
    Ok(())
}

/// The DC element at one corner: its tail current, the current of one side of its pair, the
/// current that side's divider passes, the gm of one pair device, and the changes of the diode's
/// and the divider's currents when a small current is added to the diode.
#[derive(Debug, Clone, Copy, PartialEq)]
struct ElementPoint {
    tail: f64,
    side: f64,
    output: f64,
    gm: f64,
    diode_change: f64,
    output_change: f64,
}

/// Current added to the element's diode to find the divider's small-signal ratio, 1 % of a side
/// at tt and 27 C.
const ELEMENT_STEP: f64 = 0.2e-9;

/// The element's figures as its .op printed them. A missing figure, one that is not a positive
/// number, or a divider that does not divide is an error.
fn element_from_printed(values: &BTreeMap<String, f64>) -> Result<ElementPoint> {
    let figure = |name: &str| -> Result<f64> {
        let value = values.get(name).copied().with_context(|| format!("the element's .op printed no {name}"))?;
        if !(value.is_finite() && value > 0.0) {
            bail!("the element's .op printed {name} = {value}, where a positive figure was expected");
        }
        Ok(value)
    };
    let element = ElementPoint {
        tail: figure("tail")?,
        side: figure("side")?,
        output: figure("output")?,
        gm: figure("gm")?,
        diode_change: figure("diode_change")?,
        output_change: figure("output_change")?,
    };
    if !(element.output < element.side && element.side < element.tail) {
        bail!("the element's .op has a tail of {} A, a side of {} A and a divider of {} A, which do not divide", element.tail, element.side, element.output);
    }
    Ok(element)
}

/// One .op of the element's bias and divider at a corner: the bias diode and the element's tail
/// from the 5 uA reference, the pair with both gates on vcm, the diodes of both sides, and the a
/// side's divider and cascode with the cascode's drain on vcm, where in rests. The tables end at
/// L = 8 um, so this run stands in for them for the 20 um devices.
fn element_point(folder: &Path, corner: &str, process: &str, temp: f64, vdd: f64, vcm: f64) -> Result<ElementPoint> {
    let library = crate::pdk::SKY130A.library(&crate::pdk::pdk_root()?)?;
    let (pfet, nfet) = (format!("sky130_fd_pr__{PFET}"), format!("sky130_fd_pr__{NFET}"));
    let size = |(w, l): (f64, f64)| format!("w={w} l={l}");
    let mut deck = format!(
        "bias and divider of the DC element at {corner}\n.lib {} {process}\n.temp {temp}\n.option gmin=1e-15\n\
         vdd vdd 0 {vdd}\nvcm vcm 0 {vcm}\nibias ibias 0 {CA_BIAS_CURRENT}\nvdrain drain 0 {vcm}\n\
         xb ibias ibias vdd vdd {pfet} {}\nxt tail_drain ibias vdd vdd {pfet} {}\nvtail tail_drain et 0\n\
         xpa pa vcm et et {pfet} {}\nvside pa ea 0\nxpb eb vcm et et {pfet} {}\nistep 0 ea dc 0\n",
        library.display(),
        size(CA_MIRROR_UM),
        size(ELEMENT_TAIL_UM),
        size(ELEMENT_PAIR_UM),
        size(ELEMENT_PAIR_UM),
    );
    for index in 0..ELEMENT_DIODES_A_SIDE {
        deck += &format!("xda{index} ea ea 0 0 {nfet} {}\nxdb{index} eb eb 0 0 {nfet} {}\n", size(ELEMENT_DIODE_UM), size(ELEMENT_DIODE_UM));
    }
    // the stack from the cascode's source down to vss
    let mut top = "na".to_string();
    for index in 0..ELEMENT_DIVIDER_STACK {
        let bottom = if index + 1 == ELEMENT_DIVIDER_STACK { "0".to_string() } else { format!("s{index}") };
        deck += &format!("xo{index} {top} ea {bottom} 0 {nfet} {}\n", size(ELEMENT_DIVIDER_UM));
        top = bottom;
    }
    deck += &format!(
        "xca drain vcm na 0 {nfet} {}\n.control\nset num_threads=1\nop\nlet tail = i(vtail)\nlet side = i(vside)\n\
         let output = -i(vdrain)\nlet gm = {}\necho \"tail = $&tail\"\necho \"side = $&side\"\necho \"output = $&output\"\n\
         echo \"gm = $&gm\"\n\
         dc istep 0 {ELEMENT_STEP} {ELEMENT_STEP}\nlet diode_change = i(vside)[1] - i(vside)[0] + {ELEMENT_STEP}\n\
         let output_change = i(vdrain)[0] - i(vdrain)[1]\necho \"diode_change = $&diode_change\"\n\
         echo \"output_change = $&output_change\"\n.endc\n.end\n",
        size(ELEMENT_CASCODE_UM),
        crate::pdk::SKY130A.device(PFET)?.probe("xpa", "gm"),
    );
    let run = folder.join(format!("element_{corner}"));
    crate::spice::run(&run, &deck)?;
    element_from_printed(&crate::spice::printed(&run)?).with_context(|| format!("the element's .op at {corner}"))
}

pub fn size_gyro(spec: &GyroSpec, tables: &mut Tables, runs: &Path) -> Result<GyroSizing> {
    let mut predicted = BTreeMap::new();
    let vb = spec.drive_reference.offset_v - spec.sensor.rotor_v;
    let vcm = spec.drive_reference.offset_v;
    let vdd = spec.supply.vdd;

    // Cf: whole units, at most as many as the gain window allows
    let window_low = spec.output.fs_gain * (1.0 - spec.limits.gain_spread_pct / 100.0);
    let window_high = spec.output.fs_gain * (1.0 + spec.limits.gain_spread_pct / 100.0);
    let max_units = laws::max_units_for_window(window_low, window_high);
    if CA_CF_UNITS > max_units {
        bail!("Cf of {CA_CF_UNITS} units is more than the {max_units} that the gain window allows");
    }
    let unit_side = laws::mim_side_for((CA_CF - CA_CF_WIRING) / CA_CF_UNITS as f64);
    let cf = CA_CF_UNITS as f64 * laws::mim_unit(unit_side) + CA_CF_WIRING;
    predict(&mut predicted, "ca_cf_pf", cf, "pF", "units x 2 fF/um2 x (side + 0.15 um)^2 plus the extracted edge and wiring");
    let swing = laws::ca_amplitude(spec.sensor.dcs_max, vb, cf);
    if swing > CA_SWING_LIMIT {
        bail!("ca swings {swing:.3} V at full scale, more than {CA_SWING_LIMIT} V");
    }

    // input pair: the narrowest finger whose Vsg at ss and -40 C leaves the tail its headroom at
    // the lowest crossing supply
    let side_current = CA_BIAS_CURRENT * CA_TAIL_UNITS as f64 / 2.0;
    let fingers = CA_PAIR_FINGERS as f64;
    let finger_current = side_current / fingers;
    let low_supply = lowest_supply(vdd, &spec.supply.crossing_vdd)?;
    let ss = tables.get(PFET, "ss_m40")?.clone();
    // the cascodes hold the fingers' drains CA_PAIR_VSD below the tail
    let vsg_cold = |width: f64| vgs_for_current(&ss, width, CA_PAIR_L_UM, finger_current, CA_PAIR_VSD, 0.0, false);
    let finger = narrowest_width(CA_PAIR_WIDEST_UM, CA_TAIL_HEADROOM, |width| tail_headroom_at(&ss, low_supply, vcm, vsg_cold(width)?))?;
    let vsg = vsg_cold(finger)?;
    predict(&mut predicted, "ca_pair_vsg_cold_v", vsg, "V", "Vsg of one finger at its 2.5 uA and 0.29 V of Vsd, from the tables at ss and -40 C");

    // tail headroom at ss and -40 C, at the nominal and the lowest crossing supply
    let headroom = tail_headroom_at(&ss, vdd, vcm, vsg)?;
    let low_headroom = tail_headroom_at(&ss, low_supply, vcm, vsg)?;
    predict(&mut predicted, "ca_tail_headroom_v", headroom, "V", "vdd - vcm - Vsg(pair) - 2 / (gm/ID)(tail) at ss and -40 C, the tail at the Vsd that it is left");
    predict(&mut predicted, "ca_tail_headroom_low_supply_v", low_headroom, "V", "the same at the lowest crossing supply");
    check_headroom(&format!("at vdd = {vdd} V"), headroom, CA_TAIL_HEADROOM)?;
    check_headroom(&format!("at the lowest crossing supply, {low_supply} V"), low_headroom, CA_TAIL_HEADROOM)?;

    // gain, loop gain, noise and bandwidth at tt and 27 C
    let tt = tables.get(PFET, "tt_27")?.clone();
    let pair = point(&tt, finger, CA_PAIR_L_UM, finger_current, CA_PAIR_VSD, 0.0, false)?;
    let nfet_tt = tables.get(NFET, "tt_27")?.clone();
    let load = point(&nfet_tt, CA_LOAD_UM.0, CA_LOAD_UM.1, side_current, 0.0, 0.0, true)?;
    let (gm1, gds1, cgg1) = (pair.gm * fingers, pair.gds * fingers, pair.cgg * fingers);
    // the cascode multiplies the pair's output resistance by its own gm / gds; the tables' VSB
    // grid is too coarse for the cascode's 0.29 V, so it is read at VSB = 0
    let cascodes = CA_CASCODES_A_SIDE as f64;
    let cascode = point(&tt, CA_CASCODE_UM.0, CA_CASCODE_UM.1, side_current / cascodes, CA_CASCODE_VSD, 0.0, false)?;
    let pair_output = laws::cascoded_conductance(gds1, cascode.gm * cascodes, cascode.gds * cascodes);
    let a0 = gm1 / (pair_output + load.gds);
    predict(&mut predicted, "ca_pair_gm_us", gm1, "uS", "one side of the pair from the tables at tt and 27 C");
    predict(&mut predicted, "ca_pair_gmid", pair.gmid, "1/V", "the pair at its current from the tables");
    predict(&mut predicted, "ca_dc_gain", a0, "V/V", "gm1 / (gds1 gds_cascode / (gm_cascode + gds_cascode + gds1) + gds3) from the tables");

    // amplitude with the loop gain, at the sensor's mean capacitance
    let beta = laws::feedback_factor(cf, spec.sensor.cs_mean, cgg1, CA_INPUT_WIRING);
    let ca_gain = vb / cf * laws::loop_gain_factor(a0, beta);
    predict(&mut predicted, "ca_amplitude_mv", spec.sensor.dcs_max * ca_gain, "mV", "dCs Vb / Cf at full scale with the loop gain a0 beta");
    predict(&mut predicted, "ca_gain_mv_ff", ca_gain, "mV/fF", "Vb / Cf with the loop gain");

    // noise of the ca_noise row: thermal noise of pair and load through the noise gain
    let cs_noise = spec.sensor.cs_mean + spec.sensor.dcs_max;
    let gain_of_noise = laws::noise_gain(cs_noise, cgg1, CA_INPUT_WIRING, cf);
    let white = laws::pair_thermal_psd(gm1, load.gm, 27.0);
    let [low, high] = spec.limits.ca_noise_band_hz;
    predict(&mut predicted, "ca_noise_gain", gain_of_noise, "V/V", "1 + (Cs + Cgg + Cp) / Cf with Cs = cs_mean + dcs_max");
    predict(&mut predicted, "ca_thermal_noise_uv", laws::output_noise(white, 0.0, gain_of_noise, low, high), "uV rms", "2 x 4kT x 2/3 / gm1 x (1 + gm3 / gm1) through the noise gain over the band");
    let band = spec.limits.ca_noise_band_hz;
    let pair_noise = device_noise(runs, "pair", PFET, finger, CA_PAIR_L_UM, pair.vgs, CA_PAIR_VSD, band)?;
    let load_noise = device_noise(runs, "load", NFET, CA_LOAD_UM.0, CA_LOAD_UM.1, load.vgs, load.vgs, band)?;
    let amplifier_noise = laws::pair_output_noise(pair_noise, load_noise, fingers, gm1, gain_of_noise);
    predict(&mut predicted, "ca_amplifier_noise_uv", amplifier_noise, "uV rms", "the pair's and the load's drain noise over the band, from one .noise run of each device, over gm1 and through the noise gain");
    let bandwidth = gm1 / (2.0 * std::f64::consts::PI * (CA_NOISE_LOAD + cf * (1.0 - beta)));
    predict(&mut predicted, "ca_unity_gain_mhz", bandwidth, "MHz", "gm1 / (2 pi (CL + Cf (1 - beta)))");

    // DC element: the high-pass corner at three corners from one .op of its bias and divider each
    let mut element_tail = 0.0;
    for (corner, process, temp) in [("ss_m40", "ss", -40.0), ("tt_27", "tt", 27.0), ("ff_85", "ff", 85.0)] {
        let element = element_point(runs, corner, process, temp, vdd, vcm)?;
        let conductance = laws::element_conductance(element.gm, element.output_change, element.diode_change);
        predict(&mut predicted, &format!("ca_highpass_{corner}_hz"), laws::highpass_corner(conductance, cf), "Hz", "gm_side x dI_out / dI_side / (2 pi Cf), from one .op of the element's bias and divider at the corner");
        if corner == "tt_27" {
            predict(&mut predicted, "ca_element_tail_na", element.tail, "nA", "the element's tail from the .op at tt and 27 C");
            predict(&mut predicted, "ca_element_output_pa", element.output, "pA", "one divider's current from the same .op");
            predict(&mut predicted, "ca_element_ratio", element.output / element.side, "A/A", "the divider's current over its side's, from the same .op");
            predict(&mut predicted, "ca_element_small_signal_ratio", element.output_change / element.diode_change, "A/A", "the divider's change over its diode's, for 0.2 nA added to the diode");
            predict(&mut predicted, "ca_element_conductance_ps", conductance, "pS", "gm_side x dI_out / dI_side from the same .op");
            element_tail = element.tail;
            let element_psd = ELEMENT_NOISY_DEVICES as f64 * laws::shot_noise(element.output);
            let element_noise = laws::integrated_current_noise(element_psd, cf, low, high);
            predict(&mut predicted, "ca_element_noise_uv", element_noise, "uV rms", "2 q I_out of each picoamp device into in, over (2 pi f Cf)^2, over the band");
            predict(&mut predicted, "ca_noise_uv", amplifier_noise.hypot(element_noise), "uV rms", "the amplifier's and the element's noise together");
        }
    }

    // gain stage: its amplifier at twice the bandwidth that the gain asks for, then Cin and Cfb
    // in whole units of the Cf unit with that amplifier's loop gain
    let unit = laws::mim_unit(unit_side);
    let stage_target = spec.output.fs_gain / ca_gain;
    let needed = laws::bandwidth_needed(stage_target, spec.sensor.carrier);
    predict(&mut predicted, "gain_bandwidth_needed_khz", needed, "kHz", "20 x gain x carrier");
    // Cin of the gain that the target asks for loads the amplifier in reset
    let cin_estimate = (stage_target * GAIN_CFB_MAX_UNITS as f64).round() * unit;
    let (amplifier, compensation, gain_a0, gain_unity) = size_gain_amplifier(tables, &mut predicted, cin_estimate)?;
    let gain_cgg = {
        let pfet = tables.get(PFET, "tt_27")?;
        pfet.at("cgg", 1e-6, 1.1, 1.85, 0.0)? * amplifier.pair.w_um * 1e-6 / pfet.w
    };
    let stage_of = |cin: u32, cfb: u32| {
        let (cin_f, cfb_f) = (cin as f64 * unit, cfb as f64 * unit);
        cin_f / cfb_f * laws::loop_gain_factor(gain_a0, laws::feedback_factor(cfb_f, cin_f, gain_cgg, CA_INPUT_WIRING))
    };
    let mut best: Option<(u32, u32, f64)> = None;
    for cfb in 1..=GAIN_CFB_MAX_UNITS {
        for cin in 1..=GAIN_CIN_MAX_UNITS {
            let error = (stage_of(cin, cfb) / stage_target - 1.0).abs();
            if best.map_or(true, |(_, _, least)| error < least - 1e-9) {
                best = Some((cin, cfb, error));
            }
        }
    }
    let (cin, cfb, _) = best.unwrap();
    let stage = stage_of(cin, cfb);
    predict(&mut predicted, "gain_stage_gain", stage, "V/V", "Cin / Cfb in whole units with the loop gain of the gain stage's amplifier");

    // settling of the gain stage: at unity in reset, at Cfb's feedback factor in the capture
    let capture_beta = laws::feedback_factor(cfb as f64 * unit, cin as f64 * unit, gain_cgg, CA_INPUT_WIRING);
    let reset_tau = laws::loop_time_constant(gain_unity, 1.0);
    let capture_tau = laws::loop_time_constant(gain_unity, capture_beta);
    predict(&mut predicted, "gain_reset_settle_us", laws::settling_time(reset_tau, 0.01), "us", "ln 100 / (2 pi f_unity), a step to 1 % with the loop at unity in reset");
    predict(&mut predicted, "gain_capture_tau_us", capture_tau, "us", "1 / (2 pi beta f_unity), beta = Cfb / (Cfb + Cin + Cgg + Cp), amp's lag behind ca_out in the capture");
    let tracking = laws::tracking_factor(spec.sensor.carrier, capture_tau);
    predict(&mut predicted, "gain_tracking_factor", tracking, "V/V", "1 / sqrt(1 + (2 pi f tau)^2), the capture's lag on amp's peak");

    // sampled error: ca_out's lag behind drv, less the reset's delay after drv's crossing. The
    // stage's own testbench opens the reset at the crossing; ctrl's delay enters with ctrl.
    // The DC element's lead is left out: its picoamp nodes follow only below a few hundred Hz,
    // and an AC run of ca shows no lead from it at the carrier.
    let ca_lag = laws::closed_loop_lag(spec.sensor.carrier, beta * bandwidth);
    let opening = 0.0;
    predict(&mut predicted, "ca_lag_deg", ca_lag.to_degrees(), "degrees", "atan(f / (beta f_unity)), ca's closed loop at the carrier");
    let sampled = laws::sampled_gain_error(ca_lag, opening);
    predict(&mut predicted, "gain_sampled_error_pct", sampled, "%", "sin(phi - theta0), phi ca's lag behind drv and theta0 the reset's delay after the crossing, here 0");
    let peak_gain = stage * (1.0 + sampled) * tracking;
    predict(&mut predicted, "gain_peak_gain", peak_gain, "V/V", "amp's peak over ca_out's amplitude: the stage gain x (1 + sin(phi - theta0)) x the tracking factor");

    // the output buffer follows the hold node into the load
    let (buffer, follow) = size_follower(tables, &mut predicted, spec.output.load_c)?;
    let full_scale = ca_gain * peak_gain * follow;
    predict(&mut predicted, "fs_gain_mv_ff", full_scale, "mV/fF", "ca gain x the gain stage's peak gain x buffer gain, the capture and the shares taken as exact");
    let amp_amplitude = ca_gain * peak_gain * spec.sensor.dcs_max;
    predict(&mut predicted, "amp_amplitude_v", amp_amplitude, "V", "ca gain x the gain stage's peak gain x dcs_max");

    // hold capacitors
    let k = laws::share_ratio(SHARE_RESIDUAL, SHARES);
    let hold_side = laws::mim_side_for(HOLD_UNIT);
    let hold_unit = laws::mim_unit(hold_side);
    // C2 + Cp holds the droop to a third of the row's limit with the leak of the two output gates
    let leak = gate_leak(runs, vcm + amp_amplitude, vcm, vdd)?;
    let period = 1.0 / spec.sensor.carrier;
    let c2_droop = laws::hold_capacitance(leak, period, spec.limits.droop_v_per_period) - HOLD_CP;
    let c2_units = (HOLD_C2_LEAST.max(c2_droop) / hold_unit).round() as u32;
    let c2 = c2_units as f64 * hold_unit;
    let c1_units = (k as f64 * (c2 + HOLD_CP) / hold_unit).ceil() as u32;
    let c1 = c1_units as f64 * hold_unit;
    predict(&mut predicted, "share_residual_pct", laws::share_residual(c1, c2 + HOLD_CP, SHARES), "%", "((C2 + Cp) / (C1 + C2 + Cp))^2");
    predict(&mut predicted, "hold_leak_pa", leak, "pA", "the two off output gates at ff and 85 C, hold node at the full-scale peak, the other side on vcm, from one .op");
    predict(&mut predicted, "droop_mv", leak * period / (c2 + HOLD_CP), "mV", "I_leak T / (C2 + Cp) over one period");
    let amplitude = amp_amplitude;
    let recharge = laws::recharge_current(c1, amplitude, spec.sensor.carrier);
    predict(&mut predicted, "recharge_current_na", recharge, "nA", "C1 A f at full scale");
    predict(&mut predicted, "capture_peak_current_ua", laws::capture_peak_current(c1, amplitude, spec.sensor.carrier), "uA", "C1 2 pi f A at full scale");
    let ca_current = CA_BIAS_CURRENT * (1 + CA_TAIL_UNITS) as f64 + element_tail;
    let gain_current = amplifier_current(&amplifier);
    let (bias, bias_point) = size_bias(runs, &mut predicted, amplifier.tail_current_ua * 1e-6, buffer.tail_current_ua * 1e-6)?;
    // every cell's current follows the reference, so the supply is taken at its greatest
    let scale = bias_point.greatest / bias_point.typical;
    let followers = ca_current + gain_current + BUDGET_PDET + BUDGET_CTRL + bias_point.supply;
    if scale * bias_point.supply > BUDGET_BIAS {
        bail!("the bias cell draws {:.1} uA at its greatest reference current, more than the plan's {:.0} uA", scale * bias_point.supply * 1e6, BUDGET_BIAS * 1e6);
    }
    let supply = scale * followers + BUDGET_LOGIC + recharge;
    predict(&mut predicted, "supply_current_ua", supply, "uA", "ca's bias, tail and element tail, the gain stage's amplifier, the bias cell and the plan's budget for pdet and ctrl, all at the reference's greatest current, with the logic's budget and C1 A f");

    let mut caparray = BTreeMap::new();
    caparray.insert("cf".to_string(), CapArray { unit_side_um: unit_side, capacitors: BTreeMap::from([("cf".to_string(), CA_CF_UNITS)]) });
    caparray.insert("cin".to_string(), CapArray { unit_side_um: unit_side, capacitors: BTreeMap::from([("cin".to_string(), cin)]) });
    caparray.insert("cfb".to_string(), CapArray { unit_side_um: unit_side, capacitors: BTreeMap::from([("cfb".to_string(), cfb)]) });
    for name in ["c1", "c3"] {
        caparray.insert(name.to_string(), CapArray { unit_side_um: hold_side, capacitors: BTreeMap::from([(name.to_string(), c1_units)]) });
    }
    caparray.insert("c2".to_string(), CapArray { unit_side_um: hold_side, capacitors: BTreeMap::from([("c2".to_string(), c2_units)]) });

    let device = |size: (f64, f64), count: u32| Device { w_um: size.0, l_um: size.1, count };
    Ok(GyroSizing {
        bias,
        ca: CaSizing {
            bias_current_ua: CA_BIAS_CURRENT * 1e6,
            pair: Device { w_um: finger, l_um: CA_PAIR_L_UM, count: 2 * CA_PAIR_FINGERS },
            cascode: device(CA_CASCODE_UM, 2 * CA_CASCODES_A_SIDE),
            bias: device(CA_MIRROR_UM, 1),
            tail: device(CA_MIRROR_UM, CA_TAIL_UNITS),
            load: device(CA_LOAD_UM, 2),
            element_tail: device(ELEMENT_TAIL_UM, 1),
            element_pair: device(ELEMENT_PAIR_UM, 2),
            element_diode: device(ELEMENT_DIODE_UM, 2 * ELEMENT_DIODES_A_SIDE),
            element_divider: device(ELEMENT_DIVIDER_UM, 2 * ELEMENT_DIVIDER_STACK),
            // the NMOS cascodes of the two dividers and the PMOS cascodes of the mirror
            element_cascode: device(ELEMENT_CASCODE_UM, 4),
            element_mirror: device(ELEMENT_MIRROR_UM, 2),
            reset_switch: device(CA_SWITCH_UM, 1),
            cf_units: CA_CF_UNITS,
            cf_unit_side_um: unit_side,
        },
        gain: GainSizing {
            cin_units: cin,
            cfb_units: cfb,
            unit_side_um: unit_side,
            bias_current_ua: GAIN_BIAS * 1e6,
            amplifier,
            mirror: device(GAIN_UNIT_UM, 1),
            compensation,
            reset_switch: device(GAIN_SWITCH_UM, 2),
            logic: device(GAIN_LOGIC_UM, 8),
        },
        hold: HoldSizing { buffer, share_ratio: k, gate: device(HOLD_GATE_UM, 2), c1_units, c2_units, unit_side_um: hold_side, cp_pf: HOLD_CP * 1e12 },
        caparray,
        predicted,
    })
}

/// Vbe of one pnp unit and its difference from that of BIAS_PNP_RATIO units, all at an emitter
/// current that is `current` at 27 C and proportional to absolute temperature, as the PTAT core
/// drives them, at each of `temps`. The tables hold no bipolar device, so one ngspice run with an
/// .op at each temperature stands in for them.
fn pnp_vbe(folder: &Path, current: f64, temps: &[f64]) -> Result<Vec<(f64, f64)>> {
    let library = crate::pdk::SKY130A.library(&crate::pdk::pdk_root()?)?;
    let mut deck = format!("Vbe of the pnp units\n.lib {} tt\n.temp 27\n.option gmin=1e-15\nione 0 one {current}\nimany 0 many {current}\nxone 0 0 one sky130_fd_pr__{BIAS_PNP}\n", library.display());
    for index in 0..BIAS_PNP_RATIO {
        deck += &format!("xmany{index} 0 0 many sky130_fd_pr__{BIAS_PNP}\n");
    }
    deck += ".control\nset num_threads=1\n";
    for (index, temp) in temps.iter().enumerate() {
        let scaled = current * (temp + 273.15) / (27.0 + 273.15);
        deck += &format!(
            "option temp={temp}\nalter ione dc={scaled}\nalter imany dc={scaled}\nop\nlet vbe{index} = v(one)\nlet delta{index} = v(one) - v(many)\n\
             echo \"vbe{index} = $&vbe{index}\"\necho \"delta{index} = $&delta{index}\"\n"
        );
    }
    deck += ".endc\n.end\n";
    let run = folder.join("bias_vbe");
    crate::spice::run(&run, &deck)?;
    vbe_from_printed(&crate::spice::printed(&run)?, temps.len())
}

/// The bias cell's pnp unit as the kit names it.
const BIAS_PNP: &str = "pnp_05v5_W3p40L3p40";

/// The Vbe and dVbe figures of the pnp run, coldest first. A missing one, a Vbe outside 0.2 to
/// 1.2 V or one that does not fall as the temperature rises, or a dVbe outside 10 to 200 mV is an
/// error.
fn vbe_from_printed(values: &BTreeMap<String, f64>, count: usize) -> Result<Vec<(f64, f64)>> {
    let mut points: Vec<(f64, f64)> = Vec::new();
    for index in 0..count {
        let figure = |name: &str| values.get(&format!("{name}{index}")).copied().with_context(|| format!("the pnp run printed no {name}{index}"));
        let (vbe, delta) = (figure("vbe")?, figure("delta")?);
        if !(0.2..=1.2).contains(&vbe) {
            bail!("the pnp run printed vbe{index} = {vbe} V, outside 0.2 to 1.2 V");
        }
        if !(0.01..=0.2).contains(&delta) {
            bail!("the pnp run printed delta{index} = {delta} V, outside 10 to 200 mV");
        }
        if let Some(&(last, _)) = points.last() {
            if !(vbe < last) {
                bail!("the pnp run printed vbe{index} = {vbe} V, not below the {last} V of the colder point");
            }
        }
        points.push((vbe, delta));
    }
    Ok(points)
}

/// A resistor of `ohm` as equal segments of at most BIAS_SEGMENT_UM at the typical sheet.
fn segmented(ohm: f64) -> SegmentedResistor {
    segmented_within(ohm, BIAS_SEGMENT_UM)
}

/// A resistor of `ohm` as equal segments of at most `longest_um` at the typical sheet.
fn segmented_within(ohm: f64, longest_um: f64) -> SegmentedResistor {
    let longest = laws::xhigh_resistance(BIAS_RESISTOR_W_UM, longest_um, XHIGH_SHEET);
    let segments = (ohm / longest).ceil().max(1.0) as u32;
    let segment_l_um = laws::xhigh_length(BIAS_RESISTOR_W_UM, ohm / segments as f64, XHIGH_SHEET);
    let drawn = segments as f64 * laws::xhigh_resistance(BIAS_RESISTOR_W_UM, segment_l_um, XHIGH_SHEET);
    SegmentedResistor { w_um: BIAS_RESISTOR_W_UM, segment_l_um, segments, ohm: rounded(drawn) }
}

fn resistance(resistor: &SegmentedResistor) -> f64 {
    resistor.segments as f64 * laws::xhigh_resistance(resistor.w_um, resistor.segment_l_um, XHIGH_SHEET)
}

/// The reference current of the bias cell at its typical point and at its least and greatest over
/// temperature, and the bias cell's own supply current at the typical point.
#[derive(Debug, Clone, Copy)]
struct BiasPoint {
    typical: f64,
    greatest: f64,
    supply: f64,
}

/// Whole output units for a pin that takes `current`, at least one.
fn output_units(current: f64) -> u32 {
    ((current / BIAS_OUTPUT_UNIT) - 1e-9).ceil().max(1.0) as u32
}

fn size_bias(runs: &Path, predicted: &mut BTreeMap<String, Prediction>, gain_tail: f64, buffer_tail: f64) -> Result<(BiasSizing, BiasPoint)> {
    let (ctat_units, ptat_units) = (BIAS_REFERENCE_CTAT as f64, BIAS_REFERENCE_PTAT as f64);
    let temps = [BIAS_COLD_C, 27.0, BIAS_HOT_C];
    // R1 / R3 flattens one CTAT unit plus one PTAT unit between the cold and the hot end, and R3
    // sets the reference; Vbe depends on the PTAT current, so the two are found together
    let mut ptat = 0.6e-6;
    let (mut r1, mut r3, mut points) = (0.0, 0.0, Vec::new());
    for _ in 0..3 {
        points = pnp_vbe(runs, ptat, &temps)?;
        let (cold, hot) = (points[0], points[2]);
        let flat = laws::flat_sum_ratio(cold.0, hot.0, cold.1, hot.1);
        r3 = (ctat_units * points[1].0 / flat + ptat_units * points[1].1) / BIAS_REFERENCE;
        r1 = flat * r3;
        ptat = laws::ptat_current(points[1].1, r3);
    }
    let (r1, r3) = (segmented(r1), segmented(r3));
    let (r1_ohm, r3_ohm) = (resistance(&r1), resistance(&r3));
    // vcm is one CTAT and one PTAT unit into Rv, centred between its least and greatest
    let legs: Vec<f64> = points.iter().map(|&(vbe, delta)| laws::reference_current(vbe, delta, r1_ohm, r3_ohm, 1.0, 1.0)).collect();
    let (leg_least, leg_greatest) = legs.iter().fold((f64::MAX, f64::MIN), |(least, greatest), &value| (least.min(value), greatest.max(value)));
    let rv = segmented(2.0 * BIAS_VCM / (leg_least + leg_greatest));
    let rv_ohm = resistance(&rv);
    let currents: Vec<f64> = points.iter().map(|&(vbe, delta)| laws::reference_current(vbe, delta, r1_ohm, r3_ohm, ctat_units, ptat_units)).collect();
    let typical = currents[1];
    let least = currents.iter().copied().fold(f64::MAX, f64::min);
    let greatest = currents.iter().copied().fold(f64::MIN, f64::max);
    let ptat_27 = laws::ptat_current(points[1].1, r3_ohm);
    let ctat_27 = laws::ctat_current(points[1].0, r1_ohm);
    let vbe = points.iter().map(|point| point.0).collect::<Vec<f64>>();
    let law = "5 Vbe / R1 + 2 dVbe / R3, Vbe of one pnp unit and dVbe against eight at the PTAT current from one .op";
    predict(predicted, "bias_current_ua", typical, "uA", &format!("{law}, at tt and 27 C"));
    predict(predicted, "bias_current_cold_ua", currents[0], "uA", "the same at -40 C, with the kit's resistor, which ngspice holds flat");
    predict(predicted, "bias_current_hot_ua", currents[2], "uA", "the same at 85 C");
    predict(predicted, "bias_current_least_ua", least, "uA", "the least of the three");
    predict(predicted, "bias_current_greatest_ua", greatest, "uA", "the greatest of the three, which the supply prediction takes");
    predict(predicted, "bias_ptat_ua", ptat_27, "uA", "dVbe / R3 at 27 C, one PTAT unit");
    predict(predicted, "bias_delta_vbe_mv", points[1].1, "mV", "one pnp unit against eight at the PTAT current, 27 C, from the .op, where UT ln(8) is 53.78 mV");
    predict(predicted, "bias_ctat_ua", ctat_27, "uA", "Vbe / R1 at 27 C, one CTAT unit");
    predict(predicted, "bias_vbe_v", vbe[1], "V", "one pnp unit at the PTAT current, 27 C, from the .op");
    predict(predicted, "vcm_v", rv_ohm * legs[1], "V", "Rv (Vbe / R1 + dVbe / R3) at 27 C");
    predict(predicted, "vcm_cold_v", rv_ohm * legs[0], "V", "the same at -40 C");
    predict(predicted, "vcm_hot_v", rv_ohm * legs[2], "V", "the same at 85 C");

    // vcm's filter: the bank's capacitance at tt and Rf for the corner
    let units = BIAS_FILTER_COLUMNS * BIAS_FILTER_ROWS;
    let filter_c = units as f64 * laws::mim_unit(BIAS_FILTER_CAP_UM);
    let rf = segmented_within(laws::filter_resistance(BIAS_FILTER_HZ, filter_c), BIAS_FILTER_SEGMENT_UM);
    let filter_hz = laws::filter_corner(resistance(&rf), filter_c);
    predict(predicted, "bias_filter_hz", filter_hz, "Hz", &format!("1 / (2 pi Rf C) with Rf as drawn and {units} MIM squares of {BIAS_FILTER_CAP_UM} um at 2 fF/um2"));

    // the pins: ca's current, the gain stage's and the output buffer's tails in whole units, and
    // the plan's figures for the two cells not sized yet
    let outputs = BTreeMap::from([
        ("ca".to_string(), output_units(CA_BIAS_CURRENT)),
        ("gain".to_string(), output_units(gain_tail)),
        ("buffer".to_string(), output_units(buffer_tail)),
        ("pdet".to_string(), output_units(BIAS_PDET_CURRENT)),
        ("ctrl".to_string(), output_units(BIAS_CTRL_CURRENT)),
    ]);
    let unit = typical / (BIAS_REFERENCE / BIAS_OUTPUT_UNIT);
    for (pin, units) in &outputs {
        predict(predicted, &format!("bias_{pin}_ua"), *units as f64 * unit, "uA", "whole units of the reference diode, 1 uA each by design");
    }

    // the cell's own supply: every PMOS unit of the two families and the buffer's mirror, the
    // cascode bias, the two buffers' tails and the keeper's current taken as nil
    let (ptat_legs, ctat_legs) = (BIAS_PTAT_UNITS, BIAS_CTAT_UNITS);
    let supply = ptat_legs as f64 * ptat_27
        + ctat_legs as f64 * ctat_27
        + (1 + outputs["buffer"]) as f64 * unit
        + 2.0 * ptat_27
        + BIAS_BUFFER_TAIL_UNITS as f64 * unit
        + BIAS_DUMP_TAIL_UNITS as f64 * (ptat_27 + ctat_27);
    predict(predicted, "bias_supply_ua", supply, "uA", "the PTAT and CTAT units, the buffer pin's mirror, the cascode bias and the two buffers' tails at 27 C");

    let device = |size: (f64, f64), count: u32| Device { w_um: size.0, l_um: size.1, count };
    // the reference diode, the NMOS outputs and the unit that feeds the buffer pin's PMOS diode,
    // the vcm buffer's tail, and the vcm_dump buffer's diode and tail
    let diode_units = (BIAS_REFERENCE / BIAS_OUTPUT_UNIT).round() as u32;
    let sinks: u32 = outputs.iter().filter(|(pin, _)| pin.as_str() != "buffer").map(|(_, units)| units).sum();
    let nmos_units = diode_units + sinks + 1 + BIAS_BUFFER_TAIL_UNITS + 1 + BIAS_DUMP_TAIL_UNITS;
    let sizing = BiasSizing {
        current_ua: rounded(BIAS_REFERENCE * 1e6),
        output_unit_ua: rounded(BIAS_OUTPUT_UNIT * 1e6),
        pnp_ratio: BIAS_PNP_RATIO,
        reference_ctat_units: BIAS_REFERENCE_CTAT,
        reference_ptat_units: BIAS_REFERENCE_PTAT,
        mirror: device(BIAS_MIRROR_UM, ptat_legs + ctat_legs + 1 + outputs["buffer"]),
        cascode: device(BIAS_CASCODE_UM, BIAS_CASCODES),
        nmos: device(BIAS_NMOS_UM, nmos_units),
        amp_pair: device(BIAS_AMP_PAIR_UM, 8),
        amp_mirror: device(BIAS_NMOS_UM, 7),
        follower: device(BIAS_FOLLOWER_UM, 1),
        cascode_bias: device(BIAS_CASCODE_BIAS_UM, 1),
        keeper: device(BIAS_KEEPER_UM, BIAS_KEEPERS),
        buffer_pair: device(BIAS_BUFFER_PAIR_UM, 2),
        buffer_load: device(BIAS_BUFFER_LOAD_UM, 2),
        dump_pair: device(BIAS_DUMP_PAIR_UM, 2),
        dump_load: device(BIAS_DUMP_LOAD_UM, 2),
        filter_switch: device(BIAS_FILTER_SWITCH_UM, 1),
        outputs,
        r1,
        r3,
        rv,
        rf,
        a1_cap_um: BIAS_A1_CAP_UM,
        a2_cap_um: BIAS_A2_CAP_UM,
        decoupling_cap_um: BIAS_DECOUPLING_UM,
        filter: FilterBank { side_um: BIAS_FILTER_CAP_UM, columns: BIAS_FILTER_COLUMNS, rows: BIAS_FILTER_ROWS, pf: rounded(filter_c * 1e12) },
    };
    Ok((sizing, BiasPoint { typical, greatest, supply }))
}

pub fn size_allpass(spec: &AllpassSpec, tables: &mut Tables) -> Result<AllpassSizing> {
    let mut predicted = BTreeMap::new();
    let (amplifier, _) = size_two_stage(tables, &mut predicted, "amplifier", ALLPASS_GBW, spec.allpass.load_c, 1.0 / ALLPASS_R1)?;
    let frequency = spec.allpass.frequency;
    // C1 as whole units of the Cf unit
    let c1_side = laws::mim_side_for(ALLPASS_C1 / ALLPASS_C1_UNITS as f64);
    let c1 = ALLPASS_C1_UNITS as f64 * laws::mim_unit(c1_side);
    let r2_length = laws::xhigh_length(XHIGH_WIDTH_UM, laws::allpass_r2(spec.allpass.phase_deg, frequency, c1), XHIGH_SHEET);
    let r2 = laws::xhigh_resistance(XHIGH_WIDTH_UM, r2_length, XHIGH_SHEET);
    let r13_length = laws::xhigh_length(XHIGH_WIDTH_UM, ALLPASS_R1, XHIGH_SHEET);
    let r13 = laws::xhigh_resistance(XHIGH_WIDTH_UM, r13_length, XHIGH_SHEET);
    predict(&mut predicted, "phase_deg", laws::allpass_phase_deg(frequency, c1, r2), "degrees", "2 atan(2 pi f C1 R2)");
    for (name, sheet) in [("phase_low_sheet_deg", XHIGH_SHEET - XHIGH_SHEET_SPREAD), ("phase_high_sheet_deg", XHIGH_SHEET + XHIGH_SHEET_SPREAD)] {
        let r2 = laws::xhigh_resistance(XHIGH_WIDTH_UM, r2_length, sheet);
        predict(&mut predicted, name, laws::allpass_phase_deg(frequency, c1, r2), "degrees", "the same at the sheet resistance's corner");
    }
    let resistor = |l_um: f64, ohm: f64| Resistor { w_um: XHIGH_WIDTH_UM, l_um, ohm: rounded(ohm) };
    let caparray = BTreeMap::from([(
        "allpass_c1".to_string(),
        CapArray { unit_side_um: c1_side, capacitors: BTreeMap::from([("c1".to_string(), ALLPASS_C1_UNITS)]) },
    )]);
    Ok(AllpassSizing {
        amplifier,
        c1_pf: rounded(c1 * 1e12),
        c1_unit_side_um: c1_side,
        c1_units: ALLPASS_C1_UNITS,
        caparray,
        r2: resistor(r2_length, r2),
        r1: resistor(r13_length, r13),
        r3: resistor(r13_length, r13),
        predicted,
    })
}

/// Four significant digits, so that the committed sizing does not follow the last bits of a run.
fn rounded(value: f64) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let digits = 3 - value.abs().log10().floor() as i32;
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

fn round_predictions(predicted: &mut BTreeMap<String, Prediction>) {
    for prediction in predicted.values_mut() {
        prediction.value = rounded(prediction.value);
    }
}

fn report(title: &str, spec: &Path, predicted: &BTreeMap<String, Prediction>) -> String {
    let mut text = format!("{title}\n{}\n\nGenerated by ``waspik size --spec {}``.\n\n", "=".repeat(title.len()), spec.display());
    text += ".. list-table::\n   :header-rows: 1\n\n   * - figure\n     - value\n     - unit\n     - law\n";
    for (name, prediction) in predicted {
        text += &format!("   * - {name}\n     - {}\n     - {}\n     - {}\n", prediction.value, prediction.unit, prediction.law);
    }
    text
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

fn header(spec: &Path) -> String {
    format!("# Generated by `waspik size --spec {}` from the tables of `waspik lut`; edit the tool, not this file.\n\n", spec.display())
}

/// A path made absolute, with its symbolic links resolved as far as it exists and each `..`
/// taken after the links before it.
fn resolved(path: &Path) -> PathBuf {
    let absolute = std::env::current_dir().map(|folder| folder.join(path)).unwrap_or_else(|_| path.to_path_buf());
    let mut result = PathBuf::new();
    for component in absolute.components() {
        match component {
            std::path::Component::CurDir => {}
            std::path::Component::ParentDir => {
                result.pop();
            }
            other => {
                result.push(other);
                if let Ok(real) = result.canonicalize() {
                    result = real;
                }
            }
        }
    }
    result
}

/// The committed sizing folder that holds `folder`, if any: a folder named sizing beside a
/// folder named specs, as in the project's root.
fn committed_sizing(folder: &Path) -> Option<PathBuf> {
    resolved(folder).ancestors().find(|ancestor| ancestor.file_name().is_some_and(|name| name == "sizing") && ancestor.with_file_name("specs").is_dir()).map(Path::to_path_buf)
}

/// Whether the specification is a file of the specs folder of `project`.
fn of_project(spec_path: &Path, project: &Path) -> bool {
    resolved(spec_path).parent().is_some_and(|folder| folder == resolved(&project.join("specs")))
}

/// The sizing and build folders of a run. A specification of the project's specs/ goes by
/// default into the committed sizing/ and build/size, any other into build/explore, and neither
/// folder of any other specification may lie in a committed sizing/.
pub fn folders(spec_path: &Path, sizing: Option<&Path>, out: Option<&Path>) -> Result<(PathBuf, PathBuf)> {
    let own = of_project(spec_path, Path::new("."));
    let (sizing_default, out_default) = if own { ("sizing", "build/size") } else { ("build/explore/sizing", "build/explore/size") };
    let sizing = sizing.map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from(sizing_default));
    let out = out.map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from(out_default));
    for (option, folder, explore) in [("--sizing", &sizing, "build/explore/sizing"), ("--out", &out, "build/explore/size")] {
        if let Some(committed) = committed_sizing(folder) {
            let project = committed.with_file_name("");
            if !of_project(spec_path, &project) {
                bail!(
                    "{option} {} lies in the committed sizing {}, which holds only the sizings of the specifications in {}. {} is not one of them, and without {option} its files go to {explore}",
                    folder.display(),
                    committed.display(),
                    project.join("specs").display(),
                    spec_path.display()
                );
            }
        }
    }
    Ok((sizing, out))
}

/// Sizes one specification and writes NAME.toml into the sizing folder, and NAME.rst and, for the
/// front end, NAME.tcl with the Magic parameters of ca into the build folder. Nothing is written
/// when the specification or a folder is refused.
pub fn run(spec_path: &Path, lut: &Path, sizing: Option<&Path>, out: Option<&Path>) -> Result<Vec<PathBuf>> {
    let spec = crate::spec::load(spec_path)?;
    let (sizing_folder, build_folder) = folders(spec_path, sizing, out)?;
    let name = spec_path.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
    let toml_path = sizing_folder.join(format!("{name}.toml"));
    let rst_path = build_folder.join(format!("{name}.rst"));
    match spec {
        crate::spec::Spec::Gyro(spec) => {
            let mut tables = Tables::new(&lut.join(&spec.kit.name));
            let mut sizing = size_gyro(&spec, &mut tables, &build_folder.join("run").join(&name))?;
            round_predictions(&mut sizing.predicted);
            let tcl_path = build_folder.join(format!("{name}.tcl"));
            write(&toml_path, &(header(spec_path) + &toml::to_string(&sizing)?))?;
            write(&rst_path, &report(&format!("Sizing of {name}"), spec_path, &sizing.predicted))?;
            write(&tcl_path, &magic_parameters(&sizing, spec_path))?;
            Ok(vec![toml_path, rst_path, tcl_path])
        }
        crate::spec::Spec::Allpass(spec) => {
            let mut tables = Tables::new(&lut.join(&spec.kit.name));
            let mut sizing = size_allpass(&spec, &mut tables)?;
            round_predictions(&mut sizing.predicted);
            write(&toml_path, &(header(spec_path) + &toml::to_string(&sizing)?))?;
            write(&rst_path, &report(&format!("Sizing of {name}"), spec_path, &sizing.predicted))?;
            Ok(vec![toml_path, rst_path])
        }
    }
}

/// The sizes that layout/ca.tcl and layout/bias.tcl read, in um.
fn magic_parameters(sizing: &GyroSizing, spec: &Path) -> String {
    let ca = &sizing.ca;
    let mut text = format!("# Generated by waspik size --spec {}: the sizes that layout/ca.tcl and layout/bias.tcl draw, in um\n", spec.display());
    for (name, value) in [
        ("pair_w", ca.pair.w_um),
        ("pair_l", ca.pair.l_um),
        ("cascode_w", ca.cascode.w_um),
        ("cascode_l", ca.cascode.l_um),
        ("mirror_w", ca.tail.w_um),
        ("mirror_l", ca.tail.l_um),
        ("load_w", ca.load.w_um),
        ("load_l", ca.load.l_um),
        ("element_tail_w", ca.element_tail.w_um),
        ("element_tail_l", ca.element_tail.l_um),
        ("element_pair_w", ca.element_pair.w_um),
        ("element_pair_l", ca.element_pair.l_um),
        ("element_diode_w", ca.element_diode.w_um),
        ("element_diode_l", ca.element_diode.l_um),
        ("element_divider_w", ca.element_divider.w_um),
        ("element_divider_l", ca.element_divider.l_um),
        ("element_cascode_w", ca.element_cascode.w_um),
        ("element_cascode_l", ca.element_cascode.l_um),
        ("element_mirror_w", ca.element_mirror.w_um),
        ("element_mirror_l", ca.element_mirror.l_um),
        ("switch_w", ca.reset_switch.w_um),
        ("switch_l", ca.reset_switch.l_um),
    ] {
        text += &format!("set {name} {value}\n");
    }
    text += &format!("# element diodes a side\nset element_diode_count {}\n", ca.element_diode.count / 2);
    let bias = &sizing.bias;
    text += "# the bias cell: device sizes, resistor segments, MIM squares and unit counts\n";
    for (name, device) in [
        ("mirror", &bias.mirror),
        ("cascode", &bias.cascode),
        ("nmos", &bias.nmos),
        ("amp_pair", &bias.amp_pair),
        ("amp_mirror", &bias.amp_mirror),
        ("follower", &bias.follower),
        ("cascode_bias", &bias.cascode_bias),
        ("keeper", &bias.keeper),
        ("buffer_pair", &bias.buffer_pair),
        ("buffer_load", &bias.buffer_load),
        ("dump_pair", &bias.dump_pair),
        ("dump_load", &bias.dump_load),
        ("filter_switch", &bias.filter_switch),
    ] {
        text += &format!("set bias_{name}_w {}\nset bias_{name}_l {}\n", device.w_um, device.l_um);
    }
    for (name, resistor) in [("r1", &bias.r1), ("r3", &bias.r3), ("rv", &bias.rv), ("rf", &bias.rf)] {
        text += &format!("set bias_{name}_l {}\nset bias_{name}_segments {}\n", resistor.segment_l_um, resistor.segments);
    }
    text += &format!("set bias_a1_cap {}\nset bias_a2_cap {}\nset bias_decoupling_cap {}\n", bias.a1_cap_um, bias.a2_cap_um, bias.decoupling_cap_um);
    text += &format!("set bias_filter_cap {}\nset bias_filter_columns {}\nset bias_filter_rows {}\n", bias.filter.side_um, bias.filter.columns, bias.filter.rows);
    text += &format!("set bias_pnp_ratio {}\nset bias_ctat_units {}\nset bias_ptat_units {}\n", bias.pnp_ratio, bias.reference_ctat_units, bias.reference_ptat_units);
    text += &format!("set bias_diode_units {}\n", (bias.current_ua / bias.output_unit_ua).round() as u32);
    for (pin, units) in &bias.outputs {
        text += &format!("set bias_{pin}_units {units}\n");
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lowest_supply_in_either_order() {
        assert_eq!(lowest_supply(3.3, &[3.0, 3.6]).unwrap(), 3.0);
        assert_eq!(lowest_supply(3.3, &[3.6, 3.0]).unwrap(), 3.0);
        // no crossing supply below vdd leaves vdd
        assert_eq!(lowest_supply(3.3, &[3.6]).unwrap(), 3.3);
        assert_eq!(lowest_supply(3.3, &[]).unwrap(), 3.3);
        assert_eq!(lowest_supply(2.9, &[3.0, 3.6]).unwrap(), 2.9);
    }

    #[test]
    fn lowest_supply_refuses_a_garbled_supply() {
        assert!(lowest_supply(3.3, &[f64::NAN, 3.6]).is_err());
        assert!(lowest_supply(3.3, &[3.6, f64::NAN]).is_err());
        assert!(lowest_supply(3.3, &[0.0]).is_err());
        assert!(lowest_supply(f64::NAN, &[3.0]).is_err());
    }

    #[test]
    fn narrowest_width_meets_the_headroom() {
        // headroom rising 10 mV per um from 0 at 1 um: 0.15 V is first met at 16 um
        let headroom = |width: f64| -> Result<f64> { Ok((width - 1.0) * 0.01) };
        assert_eq!(narrowest_width(64, 0.15, headroom).unwrap(), 16.0);
        // just past the limit: a width that leaves 0.1499 V is not taken
        let short = |width: f64| -> Result<f64> { Ok(if width < 16.0 { 0.1499 } else { 0.15 }) };
        assert_eq!(narrowest_width(64, 0.15, short).unwrap(), 16.0);
        // no width up to the widest that meets it
        assert!(narrowest_width(15, 0.15, headroom).is_err());
        // a headroom that is not a number never meets it, and a failed look-up stops the search
        assert!(narrowest_width(64, 0.15, |_| Ok(f64::NAN)).is_err());
        assert!(narrowest_width(64, 0.15, |_| bail!("outside the table")).is_err());
    }

    #[test]
    fn headroom_check() {
        assert!(check_headroom("here", 0.15, 0.15).is_ok());
        assert!(check_headroom("here", 0.1501, 0.15).is_ok());
        assert!(check_headroom("here", 0.1499, 0.15).is_err());
        assert!(check_headroom("here", -0.2, 0.15).is_err());
        assert!(check_headroom("here", f64::NAN, 0.15).is_err());
    }

    fn printed(tail: f64, side: f64, output: f64, gm: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([
            ("tail".to_string(), tail),
            ("side".to_string(), side),
            ("output".to_string(), output),
            ("gm".to_string(), gm),
            ("diode_change".to_string(), 0.2e-9),
            ("output_change".to_string(), 5.3e-14),
        ])
    }

    #[test]
    fn element_figures() {
        let element = element_from_printed(&printed(39.6e-9, 19.8e-9, 4.0e-12, 157e-9)).unwrap();
        assert_eq!(element, ElementPoint { tail: 39.6e-9, side: 19.8e-9, output: 4.0e-12, gm: 157e-9, diode_change: 0.2e-9, output_change: 5.3e-14 });
        // each figure missing
        for name in ["tail", "side", "output", "gm", "diode_change", "output_change"] {
            let mut values = printed(39.6e-9, 19.8e-9, 4.0e-12, 157e-9);
            values.remove(name);
            assert!(element_from_printed(&values).is_err(), "{name} missing was read");
        }
        // a figure that is not a positive number, and one just past zero
        assert!(element_from_printed(&printed(39.6e-9, 19.8e-9, f64::NAN, 157e-9)).is_err());
        assert!(element_from_printed(&printed(39.6e-9, 19.8e-9, 4.0e-12, f64::INFINITY)).is_err());
        assert!(element_from_printed(&printed(39.6e-9, 19.8e-9, 0.0, 157e-9)).is_err());
        assert!(element_from_printed(&printed(39.6e-9, 19.8e-9, -1e-30, 157e-9)).is_err());
        assert!(element_from_printed(&printed(39.6e-9, 19.8e-9, 1e-30, 157e-9)).is_ok());
    }

    fn pnp_printed(points: &[(f64, f64)]) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        for (index, (vbe, delta)) in points.iter().enumerate() {
            values.insert(format!("vbe{index}"), *vbe);
            values.insert(format!("delta{index}"), *delta);
        }
        values
    }

    #[test]
    fn pnp_figures() {
        let points = [(0.794, 0.0463), (0.667, 0.0544), (0.557, 0.0614)];
        assert_eq!(vbe_from_printed(&pnp_printed(&points), 3).unwrap(), points.to_vec());
        // each figure missing, and a Vbe that does not fall with temperature, in either place
        for name in ["vbe1", "delta2"] {
            let mut values = pnp_printed(&points);
            values.remove(name);
            assert!(vbe_from_printed(&values, 3).is_err(), "{name} missing was read");
        }
        assert!(vbe_from_printed(&pnp_printed(&[(0.667, 0.0544), (0.794, 0.0463), (0.557, 0.0614)]), 3).is_err());
        assert!(vbe_from_printed(&pnp_printed(&[(0.794, 0.0463), (0.557, 0.0614), (0.667, 0.0544)]), 3).is_err());
        assert!(vbe_from_printed(&pnp_printed(&[(0.794, 0.0463), (0.794, 0.0544), (0.557, 0.0614)]), 3).is_err());
        // just past each bound of Vbe and of dVbe, and a figure that is not a number
        assert!(vbe_from_printed(&pnp_printed(&[(1.2001, 0.05)]), 1).is_err());
        assert!(vbe_from_printed(&pnp_printed(&[(1.2, 0.05)]), 1).is_ok());
        assert!(vbe_from_printed(&pnp_printed(&[(0.1999, 0.05)]), 1).is_err());
        assert!(vbe_from_printed(&pnp_printed(&[(0.7, 0.0099)]), 1).is_err());
        assert!(vbe_from_printed(&pnp_printed(&[(0.7, 0.01)]), 1).is_ok());
        assert!(vbe_from_printed(&pnp_printed(&[(0.7, 0.2001)]), 1).is_err());
        assert!(vbe_from_printed(&pnp_printed(&[(f64::NAN, 0.05)]), 1).is_err());
    }

    #[test]
    fn output_units_of_a_pin() {
        assert_eq!(output_units(5e-6), 5);
        assert_eq!(output_units(1.743e-6), 2);
        // just past a whole unit needs one more, and a tiny current still takes one
        assert_eq!(output_units(2.0001e-6), 3);
        assert_eq!(output_units(2e-6), 2);
        assert_eq!(output_units(1e-9), 1);
    }

    #[test]
    fn segments_of_a_resistor() {
        // 891 kOhm of 0.69 um res_xhigh_po in segments of at most 20 um: 63.27 kOhm a segment of
        // 20 um, so 15 segments of 59.4 kOhm, 18.83 um each
        let resistor = segmented(891e3);
        assert_eq!((resistor.segments, resistor.segment_l_um), (15, 18.83));
        assert!((resistance(&resistor) / 891e3 - 1.0).abs() < 1e-3);
        // one just within a segment, and one just past it
        let longest = laws::xhigh_resistance(BIAS_RESISTOR_W_UM, BIAS_SEGMENT_UM, XHIGH_SHEET);
        assert_eq!(segmented(longest * 0.999).segments, 1);
        assert_eq!(segmented(longest * 1.001).segments, 2);
    }

    #[test]
    fn element_that_does_not_divide() {
        // a divider that passes its side's whole current, and a side that carries the whole tail
        assert!(element_from_printed(&printed(39.6e-9, 19.8e-9, 19.8e-9, 157e-9)).is_err());
        assert!(element_from_printed(&printed(39.6e-9, 19.8e-9, 19.79e-9, 157e-9)).is_ok());
        assert!(element_from_printed(&printed(39.6e-9, 39.6e-9, 4.0e-12, 157e-9)).is_err());
        assert!(element_from_printed(&printed(39.6e-9, 39.59e-9, 4.0e-12, 157e-9)).is_ok());
    }
}
