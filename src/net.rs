//! The netlister: one subcircuit per cell, made from the sizing by the cell's generator and
//! written one file each.

use crate::pdk::{self, Kit};
use crate::tile::{self, CapArrayOptions, MimModel, Unit};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// A device of a kit: a transistor, capacitor or resistor whose subcircuit the kit's models
/// define. Its name is written with an X in front, as for every subcircuit instance.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub kit: String,
    pub model: String,
    pub nodes: Vec<String>,
    pub parameters: Vec<(String, f64)>,
}

impl Device {
    /// A device of sky130A with its width and length in um.
    pub fn sky130(name: &str, model: &str, nodes: &[&str], w_um: f64, l_um: f64) -> Device {
        Device {
            name: name.to_string(),
            kit: "sky130A".to_string(),
            model: model.to_string(),
            nodes: nodes.iter().map(|node| node.to_string()).collect(),
            parameters: vec![("w".to_string(), w_um), ("l".to_string(), l_um)],
        }
    }
}

/// An instance of one of the project's own subcircuits. It has no multiplier on purpose: ngspice
/// can drop m= on a subcircuit instance silently, so a generator repeats the instance instead.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nodes: Vec<String>,
}

impl Instance {
    pub fn new(name: &str, cell: &str, nodes: &[&str]) -> Instance {
        Instance { name: name.to_string(), cell: cell.to_string(), nodes: nodes.iter().map(|node| node.to_string()).collect() }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    /// a comment above the lines that follow it, one or more lines
    Comment(String),
    Device(Device),
    Instance(Instance),
}

/// One cell's subcircuit: its ports in order and its devices, instances and comments.
#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub items: Vec<Item>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt { name: name.to_string(), ports: ports.iter().map(|port| port.to_string()).collect(), items: Vec::new() }
    }

    pub fn comment(&mut self, text: &str) {
        self.items.push(Item::Comment(text.to_string()));
    }

    pub fn device(&mut self, device: Device) {
        self.items.push(Item::Device(device));
    }

    pub fn instance(&mut self, instance: Instance) {
        self.items.push(Item::Instance(instance));
    }

    pub fn instances(&self) -> impl Iterator<Item = &Instance> {
        self.items.iter().filter_map(|item| match item {
            Item::Instance(instance) => Some(instance),
            _ => None,
        })
    }

    pub fn devices(&self) -> impl Iterator<Item = &Device> {
        self.items.iter().filter_map(|item| match item {
            Item::Device(device) => Some(device),
            _ => None,
        })
    }

    /// Checks what a writer cannot mend: names, ports, and each device against its kit.
    fn validate(&self) -> Result<()> {
        let mut ports = BTreeSet::new();
        for port in &self.ports {
            check_name("port", port)?;
            if !ports.insert(port.to_ascii_lowercase()) {
                bail!("{}: port {port} is listed twice", self.name);
            }
        }
        // SPICE reads names without regard to case, so X1 and x1 are one name
        let mut names = BTreeMap::new();
        for item in &self.items {
            let (name, nodes) = match item {
                Item::Comment(_) => continue,
                Item::Device(device) => (&device.name, &device.nodes),
                Item::Instance(instance) => (&instance.name, &instance.nodes),
            };
            check_name("instance", name).with_context(|| format!("{}", self.name))?;
            for node in nodes {
                check_name("node", node).with_context(|| format!("{}: {name}", self.name))?;
            }
            if let Some(first) = names.insert(name.to_ascii_lowercase(), name.clone()) {
                bail!("{}: two instances named {first} and {name}; SPICE takes them as one", self.name);
            }
        }
        for device in self.devices() {
            let kit = Kit::find(&device.kit).with_context(|| format!("{}: device {}", self.name, device.name))?;
            let primitive = kit.primitive(&device.model).with_context(|| format!("{}: device {}", self.name, device.name))?;
            if device.nodes.len() != primitive.terminals.len() {
                bail!(
                    "{}: device {} has {} nodes; {} of kit {} has {} ({})",
                    self.name,
                    device.name,
                    device.nodes.len(),
                    device.model,
                    kit.name,
                    primitive.terminals.len(),
                    primitive.terminals.join(" ")
                );
            }
            for (parameter, value) in &device.parameters {
                if !primitive.parameters.contains(&parameter.as_str()) {
                    bail!("{}: device {} has {parameter}=, which {} does not take (it takes {})", self.name, device.name, device.model, primitive.parameters.join(", "));
                }
                if !value.is_finite() || *value <= 0.0 {
                    bail!("{}: device {} has {parameter}={value}, which is not a positive size", self.name, device.name);
                }
            }
        }
        Ok(())
    }
}

fn check_name(what: &str, name: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("{what} {name:?} is not a SPICE name of letters, digits and underscores");
    }
    Ok(())
}

/// A number as the shortest decimal that reads back equal, 26 for 26.0.
fn number(value: f64) -> String {
    format!("{value}")
}

/// The text of one file: a header naming the generator and the sizing, then the subcircuit.
pub fn write(subckt: &Subckt, generator: &str, sizing: &str) -> Result<String> {
    let mut text = format!("* Generated by `waspik net` with the generator {generator} from {sizing}; edit the tool, not this file.\n");
    let _ = writeln!(text, ".subckt {} {}", subckt.name, subckt.ports.join(" "));
    for item in &subckt.items {
        match item {
            Item::Comment(comment) => {
                text.push('\n');
                for line in comment.lines() {
                    let _ = writeln!(text, "* {line}");
                }
            }
            Item::Device(device) => {
                let kit = Kit::find(&device.kit)?;
                let parameters: Vec<String> = device.parameters.iter().map(|(name, value)| format!("{name}={}", number(*value))).collect();
                let _ = writeln!(text, "X{} {} {}{} {}", device.name, device.nodes.join(" "), kit.prefix, device.model, parameters.join(" "));
            }
            Item::Instance(instance) => {
                let _ = writeln!(text, "X{} {} {}", instance.name, instance.nodes.join(" "), instance.cell);
            }
        }
    }
    let _ = writeln!(text, ".ends {}", subckt.name);
    Ok(text)
}

/// The sizing that generators read, with errors that name the file and the key, and the options
/// of `waspik net` for its arrays.
pub struct Sizing {
    pub file: String,
    table: toml::Table,
    arrays: CapArrayOptions,
}

/// A device's size from the sizing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Size {
    pub w: f64,
    pub l: f64,
    pub count: u32,
}

impl Sizing {
    pub fn read(path: &Path) -> Result<Sizing> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the sizing {file}"))?;
        Sizing::parse(&text, &file)
    }

    pub fn parse(text: &str, file: &str) -> Result<Sizing> {
        let table: toml::Table = toml::from_str(text).map_err(|error| anyhow!("{file} is not a readable sizing: {error}"))?;
        Ok(Sizing { file: file.to_string(), table, arrays: CapArrayOptions::default() })
    }

    pub fn table(&self) -> &toml::Table {
        &self.table
    }

    /// The sizing with --units, --pattern and --dummies for the arrays that net::caparray writes.
    pub fn with_array_options(mut self, options: &CapArrayOptions) -> Sizing {
        self.arrays = options.clone();
        self
    }

    /// The options of the array `cell`.
    pub fn array_options(&self, cell: &str) -> CapArrayOptions {
        CapArrayOptions { cell: cell.to_string(), ..self.arrays.clone() }
    }

    /// The names of the [caparray.NAME] tables, each a cell that net::caparray writes.
    pub fn arrays(&self) -> Vec<&str> {
        match self.table.get("caparray").and_then(|value| value.as_table()) {
            Some(arrays) => arrays.keys().map(String::as_str).collect(),
            None => Vec::new(),
        }
    }

    fn value(&self, key: &str) -> Result<&toml::Value> {
        let mut parts = key.split('.');
        let first = parts.next().unwrap_or_default();
        let mut value = self.table.get(first).ok_or_else(|| anyhow!("{} has no {key}", self.file))?;
        for part in parts {
            value = value.as_table().and_then(|table| table.get(part)).ok_or_else(|| anyhow!("{} has no {key}", self.file))?;
        }
        Ok(value)
    }

    /// A positive number.
    pub fn number(&self, key: &str) -> Result<f64> {
        let value = self.value(key)?;
        let number = value.as_float().or_else(|| value.as_integer().map(|n| n as f64)).ok_or_else(|| anyhow!("{}: {key} = {value} is not a number", self.file))?;
        if !number.is_finite() || number <= 0.0 {
            bail!("{}: {key} = {value} is not a positive number", self.file);
        }
        Ok(number)
    }

    /// A whole count of one or more.
    pub fn count(&self, key: &str) -> Result<u32> {
        let value = self.value(key)?;
        match value.as_integer() {
            Some(count) if count >= 1 && count <= u32::MAX as i64 => Ok(count as u32),
            _ => bail!("{}: {key} = {value} is not a whole count of one or more", self.file),
        }
    }

    /// w_um, l_um and count of the table at `key`.
    pub fn size(&self, key: &str) -> Result<Size> {
        Ok(Size { w: self.number(&format!("{key}.w_um"))?, l: self.number(&format!("{key}.l_um"))?, count: self.count(&format!("{key}.count"))? })
    }
}

/// A cell's generator: it takes the sizing and the cell's name and returns the subcircuit.
pub type Generator = fn(&Sizing, &str) -> Result<Subckt>;

/// A cell of the design, with the generator that writes it once that cell is built.
pub struct Cell {
    pub name: &'static str,
    /// the generator's name for the header, and the function
    pub generator: Option<(&'static str, Generator)>,
}

/// Every cell of the plan's front end and all-pass. A cell without a generator stops `waspik net`
/// for any top that holds it.
pub const CELLS: &[Cell] = &[
    Cell { name: "gyro_fe", generator: Some(("net::gyro_fe", gyro_fe)) },
    Cell { name: "ca", generator: Some(("net::ca", ca)) },
    Cell { name: "gain", generator: Some(("net::gain", gain)) },
    Cell { name: "bias", generator: Some(("net::bias", bias)) },
    Cell { name: "ctrl", generator: Some(("ctrl::subckt", crate::ctrl::subckt)) },
    Cell { name: "pdet", generator: None },
    Cell { name: "cf", generator: Some(("net::caparray", caparray)) },
    Cell { name: "cin", generator: Some(("net::caparray", caparray)) },
    Cell { name: "cfb", generator: Some(("net::caparray", caparray)) },
    Cell { name: "c1", generator: Some(("net::caparray", caparray)) },
    Cell { name: "c3", generator: Some(("net::caparray", caparray)) },
    Cell { name: "c2", generator: Some(("net::caparray", caparray)) },
    Cell { name: "allpass", generator: None },
];

/// A generated subcircuit with the name of its generator.
#[derive(Debug, Clone)]
pub struct Generated {
    pub subckt: Subckt,
    pub generator: &'static str,
}

struct Walk<'a> {
    cells: &'a [Cell],
    sizing: &'a Sizing,
    path: Vec<String>,
    built: BTreeMap<String, Generated>,
    order: Vec<String>,
    /// cells without a generator, with the cells that instantiate them
    missing: BTreeMap<String, BTreeSet<String>>,
}

impl Walk<'_> {
    fn visit(&mut self, name: &str, parent: Option<&str>) -> Result<()> {
        if let Some(position) = self.path.iter().position(|cell| cell == name) {
            bail!("the hierarchy loops: {} -> {name}", self.path[position..].join(" -> "));
        }
        if self.built.contains_key(name) {
            return Ok(());
        }
        // a cell of the registry, else an array of the sizing
        let arrays = self.sizing.arrays();
        let generator = match self.cells.iter().find(|cell| cell.name == name) {
            Some(cell) => cell.generator,
            None if arrays.contains(&name) => Some(("net::caparray", caparray as Generator)),
            None => {
                let mut known: Vec<&str> = self.cells.iter().map(|cell| cell.name).collect();
                known.extend(arrays.iter().filter(|array| !known.contains(array)).collect::<Vec<_>>());
                match parent {
                    Some(parent) => bail!("{parent} instantiates {name}, which is not a cell (known: {})", known.join(", ")),
                    None => bail!("--top {name}: not a cell (known: {})", known.join(", ")),
                }
            }
        };
        let Some((generator_name, generator)) = generator else {
            let parents = self.missing.entry(name.to_string()).or_default();
            parents.extend(parent.map(str::to_string));
            return Ok(());
        };
        let subckt = generator(self.sizing, name).with_context(|| format!("the generator of {name}"))?;
        if subckt.name != name {
            bail!("the generator of {name} returned a subcircuit named {}", subckt.name);
        }
        subckt.validate()?;
        self.path.push(name.to_string());
        let children: Vec<String> = subckt.instances().map(|instance| instance.cell.clone()).collect();
        for child in children {
            self.visit(&child, Some(name))?;
        }
        self.path.pop();
        self.built.insert(name.to_string(), Generated { subckt, generator: generator_name });
        self.order.push(name.to_string());
        Ok(())
    }
}

/// Generates each top cell and every cell below it, children first, each once. Any cell without
/// a generator makes it an error that names each such cell.
pub fn build(tops: &[String], cells: &[Cell], sizing: &Sizing) -> Result<Vec<Generated>> {
    let mut walk = Walk { cells, sizing, path: Vec::new(), built: BTreeMap::new(), order: Vec::new(), missing: BTreeMap::new() };
    for top in tops {
        walk.visit(top, None)?;
    }
    if !walk.missing.is_empty() {
        let named: Vec<String> = walk
            .missing
            .iter()
            .map(|(cell, parents)| match parents.is_empty() {
                true => cell.clone(),
                false => format!("{cell} (in {})", parents.iter().cloned().collect::<Vec<_>>().join(", ")),
            })
            .collect();
        bail!("no generator yet for {}; nothing written", named.join(", "));
    }
    for generated in walk.built.values() {
        for instance in generated.subckt.instances() {
            let child = &walk.built[&instance.cell].subckt;
            if instance.nodes.len() != child.ports.len() {
                bail!(
                    "{}: instance {} has {} nodes; {} has {} ports ({})",
                    generated.subckt.name,
                    instance.name,
                    instance.nodes.len(),
                    child.name,
                    child.ports.len(),
                    child.ports.join(" ")
                );
            }
        }
    }
    let mut built = walk.built;
    Ok(walk.order.iter().map(|name| built.remove(name).expect("every visited cell is built")).collect())
}

pub const DEFAULT_SIZING: &str = "sizing/gyro_10k.toml";

/// `waspik net`: generates the tops and the cells below them and writes OUT/CELL.spice for each.
/// --units, --pattern and --dummies apply to tops that are arrays, and only such tops may take
/// them. A run that departs from the committed sizing writes into build/explore/net unless told
/// another folder under build/ (see tile::output_folder). Nothing is written unless every cell is
/// generated.
pub fn run(tops: &[String], sizing_path: &Path, out: Option<&Path>, options: &CapArrayOptions) -> Result<Vec<PathBuf>> {
    let sizing = Sizing::read(sizing_path)?.with_array_options(options);
    let flags = tile::option_flags(options);
    let mut exploration = Vec::new();
    if !flags.is_empty() {
        for top in tops {
            if !sizing.arrays().contains(&top.as_str()) {
                bail!("--top {top}: not a [caparray] of {}, and {flags} applies to arrays alone", sizing.file);
            }
            let array = tile::array_sizing(sizing.table(), &sizing.file, top)?;
            exploration.extend(tile::exploration(&array, &sizing.array_options(top)));
        }
    }
    // options that repeat the sizing's choices make the signed-off files, headers included
    let source = match exploration.is_empty() {
        true => sizing.file.clone(),
        false => format!("{} with {flags}", sizing.file),
    };
    exploration.extend(tile::other_sizing(sizing_path));
    let generated = build(tops, CELLS, &sizing)?;
    let texts = generated
        .iter()
        .map(|generated| Ok((generated.subckt.name.clone(), write(&generated.subckt, generated.generator, &source)?)))
        .collect::<Result<Vec<_>>>()?;
    let out = tile::output_folder("--out", out, "build/net", &format!("{}/net", tile::EXPLORE_FOLDER), &exploration)?;
    let out = out.as_path();
    std::fs::create_dir_all(out).with_context(|| format!("cannot make the folder {}", out.display()))?;
    let mut written = Vec::new();
    for (name, text) in texts {
        let path = out.join(format!("{name}.spice"));
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path);
    }
    // the gate list of ctrl, from the same table as its netlist, for layout/ctrl.tcl
    if generated.iter().any(|generated| generated.subckt.name == "ctrl") {
        let path = out.join("ctrl_gates.txt");
        std::fs::write(&path, crate::ctrl::gate_list(crate::ctrl::GATES)?).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path);
    }
    Ok(written)
}

const NFET: &str = "nfet_g5v0d10v5";
const PFET: &str = "pfet_g5v0d10v5";

/// The letters that name the fingers of one group: A, B, C and so on.
fn letter(index: u32) -> Result<char> {
    if index >= 26 {
        bail!("more than 26 fingers in one group");
    }
    Ok((b'A' + index as u8) as char)
}

/// Fails unless `count` is a multiple of `step`, with the reason the topology needs it.
fn multiple(key: &str, count: u32, step: u32, reason: &str) -> Result<u32> {
    if count % step != 0 {
        bail!("{key}.count = {count} is not a multiple of {step}: {reason}");
    }
    Ok(count / step)
}

fn exactly(key: &str, count: u32, wanted: u32, reason: &str) -> Result<()> {
    if count != wanted {
        bail!("{key}.count = {count}, but the circuit has {wanted}: {reason}");
    }
    Ok(())
}

/// The charge amplifier: a PMOS pair with PMOS cascodes and an NMOS mirror load, its bias mirror,
/// the DC element across Cf, the reset switch and the tiled Cf.
pub fn ca(sizing: &Sizing, name: &str) -> Result<Subckt> {
    let mut cell = Subckt::new(name, &["in", "out", "vcm", "ibias", "rst_n", "vdd", "vss"]);
    let pair = sizing.size("ca.pair")?;
    let cascode = sizing.size("ca.cascode")?;
    let bias = sizing.size("ca.bias")?;
    let tail = sizing.size("ca.tail")?;
    let load = sizing.size("ca.load")?;
    let element_tail = sizing.size("ca.element_tail")?;
    let element_pair = sizing.size("ca.element_pair")?;
    let element_diode = sizing.size("ca.element_diode")?;
    let element_divider = sizing.size("ca.element_divider")?;
    let element_cascode = sizing.size("ca.element_cascode")?;
    let element_mirror = sizing.size("ca.element_mirror")?;
    let reset_switch = sizing.size("ca.reset_switch")?;
    let bias_current = sizing.number("ca.bias_current_ua")?;
    let cf_units = sizing.count("ca.cf_units")?;

    // counts that the topology takes
    let pair_quarter = multiple("ca.pair", pair.count, 4, "each side's fingers are split about the other side's")?;
    let cascode_side = multiple("ca.cascode", cascode.count, 2, "one group a side")?;
    exactly("ca.bias", bias.count, 1, "one diode")?;
    exactly("ca.load", load.count, 2, "a diode and its mirror")?;
    exactly("ca.element_tail", element_tail.count, 1, "one tail")?;
    exactly("ca.element_pair", element_pair.count, 2, "one device a side")?;
    let diode_side = multiple("ca.element_diode", element_diode.count, 2, "one diode a side")?;
    let divider_side = multiple("ca.element_divider", element_divider.count, 2, "one stack a side")?;
    exactly("ca.element_cascode", element_cascode.count, 4, "two NMOS cascodes of the dividers and two PMOS cascodes of the mirror")?;
    exactly("ca.element_mirror", element_mirror.count, 2, "a diode and its output")?;
    exactly("ca.reset_switch", reset_switch.count, 1, "one switch")?;
    let array = tile::array_sizing(sizing.table(), &sizing.file, "cf")?;
    let array_units: u32 = array.capacitors.iter().map(|capacitor| capacitor.units).sum();
    if array_units != cf_units {
        bail!("{}: ca.cf_units = {cf_units}, but [caparray.cf] holds {array_units} units", sizing.file);
    }

    let tail_current = bias_current * tail.count as f64 * (tail.w / tail.l) / (bias.w / bias.l);
    cell.comment(&format!("bias mirror, {} uA reference and {} uA tail", number(bias_current), number((tail_current * 1000.0).round() / 1000.0)));
    cell.device(Device::sky130("MB", PFET, &["ibias", "ibias", "vdd", "vdd"], bias.w, bias.l));
    for index in 1..=tail.count {
        cell.device(Device::sky130(&format!("MT{index}"), PFET, &["tail", "ibias", "vdd", "vdd"], tail.w, tail.l));
    }

    // A A B B B B A A for two fingers a quarter, so that both sides share one centroid
    cell.comment("input pair in common centroid, A B B A, in its own well tied to tail");
    let first = |index: u32| -> Result<Device> { Ok(Device::sky130(&format!("M1{}", letter(index)?), PFET, &["c1", "in", "tail", "tail"], pair.w, pair.l)) };
    for index in 0..pair_quarter {
        cell.device(first(index)?);
    }
    for index in 0..2 * pair_quarter {
        cell.device(Device::sky130(&format!("M2{}", letter(index)?), PFET, &["c2", "vcm", "tail", "tail"], pair.w, pair.l));
    }
    for index in pair_quarter..2 * pair_quarter {
        cell.device(first(index)?);
    }

    cell.comment("cascodes in the pair's well, gates on the mirror diode");
    for index in 0..cascode_side {
        cell.device(Device::sky130(&format!("K1{}", letter(index)?), PFET, &["out", "x", "c1", "tail"], cascode.w, cascode.l));
    }
    for index in 0..cascode_side {
        cell.device(Device::sky130(&format!("K2{}", letter(index)?), PFET, &["x", "x", "c2", "tail"], cascode.w, cascode.l));
    }

    cell.comment("mirror load");
    cell.device(Device::sky130("MN1", NFET, &["x", "x", "vss", "vss"], load.w, load.l));
    cell.device(Device::sky130("MN2", NFET, &["out", "x", "vss", "vss"], load.w, load.l));

    cell.comment(
        "DC element across Cf: a PMOS pair senses out against in and its two drain currents, divided\n\
         down to picoamps, leave in through an NMOS output and enter it through a PMOS mirror",
    );
    cell.device(Device::sky130("ET", PFET, &["et", "ibias", "vdd", "vdd"], element_tail.w, element_tail.l));
    cell.device(Device::sky130("EPA", PFET, &["ea", "out", "et", "et"], element_pair.w, element_pair.l));
    cell.device(Device::sky130("EPB", PFET, &["eb", "in", "et", "et"], element_pair.w, element_pair.l));
    for side in ["a", "b"] {
        let diode = format!("e{side}");
        for index in 1..=diode_side {
            cell.device(Device::sky130(&format!("ED{}{index}", side.to_ascii_uppercase()), NFET, &[&diode, &diode, "vss", "vss"], element_diode.w, element_diode.l));
        }
    }
    for side in ["a", "b"] {
        let diode = format!("e{side}");
        // the stack from its drain n{side} down to vss, through s{side}, s{side}2 and so on
        let node = |index: u32| match index {
            0 => format!("n{side}"),
            index if index == divider_side => "vss".to_string(),
            1 => format!("s{side}"),
            index => format!("s{side}{index}"),
        };
        for index in 0..divider_side {
            let (drain, source) = (node(index), node(index + 1));
            cell.device(Device::sky130(&format!("EO{}{}", side.to_ascii_uppercase(), index + 1), NFET, &[&drain, &diode, &source, "vss"], element_divider.w, element_divider.l));
        }
    }
    let (cascode_w, cascode_l) = (element_cascode.w, element_cascode.l);
    cell.device(Device::sky130("ECA", NFET, &["in", "vcm", "na", "vss"], cascode_w, cascode_l));
    cell.device(Device::sky130("ECB", NFET, &["ex", "vcm", "nb", "vss"], cascode_w, cascode_l));
    cell.device(Device::sky130("EMX", PFET, &["pxin", "ex", "vdd", "vdd"], element_mirror.w, element_mirror.l));
    cell.device(Device::sky130("ECX", PFET, &["ex", "vcm", "pxin", "vdd"], cascode_w, cascode_l));
    cell.device(Device::sky130("EMO", PFET, &["px", "ex", "vdd", "vdd"], element_mirror.w, element_mirror.l));
    cell.device(Device::sky130("ECO", PFET, &["in", "vcm", "px", "vdd"], cascode_w, cascode_l));

    cell.comment("reset switch across Cf, in its own well on vcm");
    cell.device(Device::sky130("S", PFET, &["in", "rst_n", "out", "vcm"], reset_switch.w, reset_switch.l));

    cell.comment(&format!("Cf, the array of {cf_units} units that waspik tile caparray draws, top plates on in"));
    cell.instance(Instance::new("cf", "cf", &["in", "out", "vss"]));
    Ok(cell)
}

/// The gain stage: a two-stage Miller amplifier with a nulling resistor, its bias mirror on a
/// PMOS diode that the bias cell's pin draws its current out of, Cin from ca_out and Cfb from amp
/// to the summing node, and the reset switch across Cfb, a transmission gate closed while reset is
/// high or rst_n is low.
pub fn gain(sizing: &Sizing, name: &str) -> Result<Subckt> {
    let mut cell = Subckt::new(name, &["ca_out", "amp", "vcm", "ibias", "reset", "rst_n", "vdd", "vss"]);
    let pair = sizing.size("gain.amplifier.pair")?;
    let load = sizing.size("gain.amplifier.load")?;
    let tail = sizing.size("gain.amplifier.tail")?;
    let second = sizing.size("gain.amplifier.second")?;
    let source = sizing.size("gain.amplifier.source")?;
    let mirror = sizing.size("gain.mirror")?;
    let reset_switch = sizing.size("gain.reset_switch")?;
    let logic = sizing.size("gain.logic")?;
    let bias_current = sizing.number("gain.bias_current_ua")?;
    let cc_side = sizing.number("gain.compensation.cc_side_um")?;
    let cc_squares = sizing.count("gain.compensation.cc_squares")?;
    let nulling_width = sizing.number("gain.compensation.nulling_w_um")?;
    let nulling_length = sizing.number("gain.compensation.nulling_l_um")?;
    let cin_units = sizing.count("gain.cin_units")?;
    let cfb_units = sizing.count("gain.cfb_units")?;

    // counts that the topology takes
    exactly("gain.amplifier.pair", pair.count, 2, "one size a side, drawn as two devices of half the width")?;
    exactly("gain.amplifier.load", load.count, 2, "a diode and its mirror")?;
    exactly("gain.mirror", mirror.count, 1, "one diode")?;
    exactly("gain.reset_switch", reset_switch.count, 2, "the NMOS and the PMOS of one transmission gate")?;
    exactly("gain.logic", logic.count, 8, "an inverter, a NAND and an inverter")?;
    if (nulling_width - 0.69).abs() > 1e-9 {
        bail!("{}: gain.compensation.nulling_w_um = {nulling_width}, but the gain stage draws res_xhigh_po of 0.69 um", sizing.file);
    }
    for (key, units) in [("cin", cin_units), ("cfb", cfb_units)] {
        let array = tile::array_sizing(sizing.table(), &sizing.file, key)?;
        let array_units: u32 = array.capacitors.iter().map(|capacitor| capacitor.units).sum();
        if array_units != units {
            bail!("{}: gain.{key}_units = {units}, but [caparray.{key}] holds {array_units} units", sizing.file);
        }
    }

    let ratio = |size: Size| size.count as f64 * (size.w / size.l) / (mirror.w / mirror.l);
    let current = |size: Size| number((bias_current * ratio(size) * 1000.0).round() / 1000.0);
    cell.comment(&format!("bias mirror, {} uA drawn out of ibias, {} uA tail and {} uA second stage", number(bias_current), current(tail), current(source)));
    cell.device(Device::sky130("MB", PFET, &["ibias", "ibias", "vdd", "vdd"], mirror.w, mirror.l));
    for index in 1..=tail.count {
        cell.device(Device::sky130(&format!("MT{index}"), PFET, &["tail", "ibias", "vdd", "vdd"], tail.w, tail.l));
    }

    // each side as two devices of half the width, so that the layout can draw A B B A
    cell.comment("input pair in common centroid, A B B A, in its own well tied to tail, the summing node on M1");
    cell.device(Device::sky130("M1A", PFET, &["d1", "sum", "tail", "tail"], pair.w / 2.0, pair.l));
    cell.device(Device::sky130("M2A", PFET, &["d2", "vcm", "tail", "tail"], pair.w / 2.0, pair.l));
    cell.device(Device::sky130("M2B", PFET, &["d2", "vcm", "tail", "tail"], pair.w / 2.0, pair.l));
    cell.device(Device::sky130("M1B", PFET, &["d1", "sum", "tail", "tail"], pair.w / 2.0, pair.l));

    cell.comment("mirror load");
    cell.device(Device::sky130("MN1", NFET, &["d1", "d1", "vss", "vss"], load.w, load.l));
    cell.device(Device::sky130("MN2", NFET, &["d2", "d1", "vss", "vss"], load.w, load.l));

    cell.comment("second stage and its current source");
    for index in 1..=second.count {
        cell.device(Device::sky130(&format!("MS{index}"), NFET, &["amp", "d2", "vss", "vss"], second.w, second.l));
    }
    for index in 1..=source.count {
        cell.device(Device::sky130(&format!("MP{index}"), PFET, &["amp", "ibias", "vdd", "vdd"], source.w, source.l));
    }

    cell.comment("Miller capacitor, top plates on the nulling resistor's node, and the nulling resistor");
    cell.device(Device {
        name: "RZ".to_string(),
        kit: "sky130A".to_string(),
        model: "res_xhigh_po_0p69".to_string(),
        nodes: vec!["d2".to_string(), "cz".to_string(), "vss".to_string()],
        parameters: vec![("l".to_string(), nulling_length)],
    });
    for index in 1..=cc_squares {
        cell.device(Device::sky130(&format!("CC{index}"), "cap_mim_m3_1", &["cz", "amp"], cc_side, cc_side));
    }

    cell.comment("close is high while reset is high or rst_n is low: an inverter, a NAND and an inverter");
    cell.device(Device::sky130("LIN", NFET, &["reset_b", "reset", "vss", "vss"], logic.w, logic.l));
    cell.device(Device::sky130("LIP", PFET, &["reset_b", "reset", "vdd", "vdd"], logic.w, logic.l));
    cell.device(Device::sky130("LNA", NFET, &["close", "reset_b", "nand", "vss"], logic.w, logic.l));
    cell.device(Device::sky130("LNB", NFET, &["nand", "rst_n", "vss", "vss"], logic.w, logic.l));
    cell.device(Device::sky130("LPA", PFET, &["close", "reset_b", "vdd", "vdd"], logic.w, logic.l));
    cell.device(Device::sky130("LPB", PFET, &["close", "rst_n", "vdd", "vdd"], logic.w, logic.l));
    cell.device(Device::sky130("LON", NFET, &["close_b", "close", "vss", "vss"], logic.w, logic.l));
    cell.device(Device::sky130("LOP", PFET, &["close_b", "close", "vdd", "vdd"], logic.w, logic.l));

    cell.comment(
        "reset switch across Cfb, a transmission gate. It opens with both sides on vcm plus the\n\
         amplifier's offset, so its charge is the same at every opening whatever amp does after.",
    );
    cell.device(Device::sky130("SN", NFET, &["sum", "close", "amp", "vss"], reset_switch.w, reset_switch.l));
    cell.device(Device::sky130("SP", PFET, &["sum", "close_b", "amp", "vdd"], reset_switch.w, reset_switch.l));

    cell.comment(&format!("Cin of {cin_units} units from ca_out and Cfb of {cfb_units} units from amp, top plates on the summing node"));
    cell.instance(Instance::new("cin", "cin", &["sum", "ca_out", "vss"]));
    cell.instance(Instance::new("cfb", "cfb", &["sum", "amp", "vss"]));
    Ok(cell)
}

/// A resistor of the sizing as segments in series from `top` to `bottom`, named PREFIX_1 and on,
/// with its inner nodes NODE_1 and on.
fn segments(cell: &mut Subckt, sizing: &Sizing, key: &str, prefix: &str, node: &str, top: &str, bottom: &str) -> Result<()> {
    let width = sizing.number(&format!("{key}.w_um"))?;
    if (width - 0.69).abs() > 1e-9 {
        bail!("{}: {key}.w_um = {width}, but the bias cell draws res_xhigh_po of 0.69 um", sizing.file);
    }
    let length = sizing.number(&format!("{key}.segment_l_um"))?;
    let count = sizing.count(&format!("{key}.segments"))?;
    for index in 1..=count {
        let from = if index == 1 { top.to_string() } else { format!("{node}_{}", index - 1) };
        let to = if index == count { bottom.to_string() } else { format!("{node}_{index}") };
        cell.device(Device {
            name: format!("{prefix}_{index}"),
            kit: "sky130A".to_string(),
            model: "res_xhigh_po_0p69".to_string(),
            nodes: vec![from, to, "vss".to_string()],
            parameters: vec![("l".to_string(), length)],
        });
    }
    Ok(())
}

/// The bias cell: a PTAT core and a CTAT follower on the kit's pnp, the reference of five CTAT
/// and two PTAT units with its NMOS outputs, the vcm and vcm_dump legs into res_xhigh_po, vcm's
/// filter with the switch that charges it during reset, and two unity-gain buffers.
pub fn bias(sizing: &Sizing, name: &str) -> Result<Subckt> {
    let mut cell = Subckt::new(name, &["vcm", "vcm_dump", "ibias_ca", "ibias_gain", "ibias_buffer", "ibias_pdet", "ibias_ctrl", "rst_n", "vdd", "vss"]);
    let mirror = sizing.size("bias.mirror")?;
    let cascode = sizing.size("bias.cascode")?;
    let nmos = sizing.size("bias.nmos")?;
    let amp_pair = sizing.size("bias.amp_pair")?;
    let amp_mirror = sizing.size("bias.amp_mirror")?;
    let follower = sizing.size("bias.follower")?;
    let cascode_bias = sizing.size("bias.cascode_bias")?;
    let keeper = sizing.size("bias.keeper")?;
    let buffer_pair = sizing.size("bias.buffer_pair")?;
    let buffer_load = sizing.size("bias.buffer_load")?;
    let dump_pair = sizing.size("bias.dump_pair")?;
    let dump_load = sizing.size("bias.dump_load")?;
    let filter_switch = sizing.size("bias.filter_switch")?;
    let ratio = sizing.count("bias.pnp_ratio")?;
    let ctat_units = sizing.count("bias.reference_ctat_units")?;
    let ptat_units = sizing.count("bias.reference_ptat_units")?;
    let reference = sizing.number("bias.current_ua")?;
    let unit = sizing.number("bias.output_unit_ua")?;
    let pins = ["ca", "gain", "buffer", "pdet", "ctrl"];
    let mut outputs = BTreeMap::new();
    for pin in pins {
        outputs.insert(pin, sizing.count(&format!("bias.outputs.{pin}"))?);
    }
    let diode_units = (reference / unit).round() as u32;
    if diode_units < 1 || (diode_units as f64 * unit - reference).abs() > 1e-9 {
        bail!("{}: bias.current_ua = {reference} is not a whole number of {unit} uA units", sizing.file);
    }

    // counts that the topology takes
    let ptat = 2 + 4 + 2 + 3 + ptat_units + 3;
    let ctat = 1 + ctat_units + 3;
    exactly("bias.mirror", mirror.count, ptat + ctat + 1 + outputs["buffer"], "the PTAT and CTAT units and the buffer pin's mirror")?;
    exactly("bias.cascode", cascode.count, 2 + 1 + ctat_units + ptat_units + 6, "one on every cascoded unit")?;
    let sinks: u32 = pins.iter().filter(|pin| **pin != "buffer").map(|pin| outputs[pin]).sum();
    exactly("bias.nmos", nmos.count, diode_units + sinks + 1 + 2 + 1 + 4, "the reference diode, the outputs, the buffer pin's feed and the two buffers' tails")?;
    exactly("bias.amp_pair", amp_pair.count, 8, "two pairs of two devices a side, for a common centroid")?;
    exactly("bias.amp_mirror", amp_mirror.count, 7, "two mirrors, the two second stages and the cascode bias's sink")?;
    exactly("bias.follower", follower.count, 1, "one follower")?;
    exactly("bias.cascode_bias", cascode_bias.count, 1, "one diode")?;
    exactly("bias.buffer_pair", buffer_pair.count, 2, "one pair")?;
    exactly("bias.buffer_load", buffer_load.count, 2, "one mirror")?;
    exactly("bias.dump_pair", dump_pair.count, 2, "one pair")?;
    exactly("bias.filter_switch", filter_switch.count, 1, "one switch")?;
    exactly("bias.dump_load", dump_load.count, 2, "one mirror")?;
    if ratio < 2 {
        bail!("{}: bias.pnp_ratio = {ratio}, but the PTAT core needs at least 2", sizing.file);
    }

    let p = |name: &str, d: &str, g: &str, s: &str, size: Size| Device::sky130(name, PFET, &[d, g, s, "vdd"], size.w, size.l);
    let n = |name: &str, d: &str, g: &str, s: &str, size: Size| Device::sky130(name, NFET, &[d, g, s, "vss"], size.w, size.l);
    let pnp = |name: &str, emitter: &str| Device {
        name: name.to_string(),
        kit: "sky130A".to_string(),
        model: "pnp_05v5_W3p40L3p40".to_string(),
        nodes: vec!["vss".to_string(), "vss".to_string(), emitter.to_string()],
        parameters: Vec::new(),
    };
    let mim = |name: &str, top: &str, side: f64| Device::sky130(name, "cap_mim_m3_1", &[top, "vss"], side, side);

    cell.comment(&format!("PTAT core: one pnp on a, {ratio} on e2 under R3, equal cascoded currents"));
    cell.device(p("PA", "pa", "pg", "vdd", mirror));
    cell.device(p("KA", "a", "pcas", "pa", cascode));
    cell.device(p("PB", "pb", "pg", "vdd", mirror));
    cell.device(p("KB", "b", "pcas", "pb", cascode));
    cell.device(pnp("Q1", "a"));
    for index in 0..ratio {
        cell.device(pnp(&format!("Q2{}", letter(index)?), "e2"));
    }
    segments(&mut cell, sizing, "bias.r3", "R3", "r3", "b", "e2")?;

    cell.comment("A1: holds b on a; its tail never falls to nil, which starts the cell");
    for index in 1..=4 {
        cell.device(p(&format!("PT{index}"), "t1", "pg", "vdd", mirror));
    }
    for index in 1..=keeper.count {
        let from = if index == 1 { "vdd".to_string() } else { format!("w{}", index - 1) };
        let to = if index == keeper.count { "t1".to_string() } else { format!("w{index}") };
        cell.device(Device::sky130(&format!("W{index}"), PFET, &[&to, "vss", &from, "vdd"], keeper.w, keeper.l));
    }
    for index in 1..=2 {
        cell.device(p(&format!("A1A{index}"), "d1", "a", "t1", amp_pair));
        cell.device(p(&format!("A1B{index}"), "o1", "b", "t1", amp_pair));
    }
    cell.device(n("M1A", "d1", "d1", "vss", amp_mirror));
    cell.device(n("M1B", "o1", "d1", "vss", amp_mirror));
    cell.device(n("M6", "pg", "o1", "vss", amp_mirror));
    cell.device(p("PD1", "pg", "pg", "vdd", mirror));
    cell.device(p("PD2", "pg", "pg", "vdd", mirror));
    cell.device(mim("C1", "o1", sizing.number("bias.a1_cap_um")?));

    cell.comment("cascode bias, its current a copy of A1's second stage, decoupled against a dump's kick");
    cell.device(n("NC", "pcas", "o1", "vss", amp_mirror));
    cell.device(Device::sky130("PC", PFET, &["pcas", "pcas", "vdd", "vdd"], cascode_bias.w, cascode_bias.l));
    cell.device(mim("C5", "pcas", sizing.number("bias.decoupling_cap_um")?));

    cell.comment("CTAT: A2, of two stages, and the follower hold c on a, R1 from c, the cascoded diode on cg");
    cell.device(p("CD", "pc", "cg", "vdd", mirror));
    cell.device(p("KD", "cg", "pcas", "pc", cascode));
    cell.device(n("F", "cg", "o3", "c", follower));
    segments(&mut cell, sizing, "bias.r1", "R1", "r1", "c", "vss")?;
    for index in 5..=6 {
        cell.device(p(&format!("PT{index}"), "t2", "pg", "vdd", mirror));
    }
    for index in 1..=2 {
        cell.device(p(&format!("A2A{index}"), "d2", "c", "t2", amp_pair));
        cell.device(p(&format!("A2B{index}"), "o2", "a", "t2", amp_pair));
    }
    cell.device(n("M2A", "d2", "d2", "vss", amp_mirror));
    cell.device(n("M2B", "o2", "d2", "vss", amp_mirror));
    cell.device(n("M2C", "o3", "o2", "vss", amp_mirror));
    cell.device(p("PT7", "o3", "pg", "vdd", mirror));
    // the Miller capacitor as two units, since the PDK draws cap_mim_m3_1 up to 30 um a side
    let side = sizing.number("bias.a2_cap_um")?;
    cell.device(Device::sky130("C2A", "cap_mim_m3_1", &["o3", "o2"], side, side));
    cell.device(Device::sky130("C2B", "cap_mim_m3_1", &["o3", "o2"], side, side));

    cell.comment(&format!("reference: {ctat_units} CTAT and {ptat_units} PTAT units into the NMOS diode nref"));
    let cascoded = |cell: &mut Subckt, unit: &str, gate: &str, drain: &str| {
        cell.device(p(&format!("P{unit}"), &format!("s{}", unit.to_ascii_lowercase()), gate, "vdd", mirror));
        cell.device(p(&format!("K{unit}"), drain, "pcas", &format!("s{}", unit.to_ascii_lowercase()), cascode));
    };
    for index in 1..=ctat_units {
        cascoded(&mut cell, &format!("RC{index}"), "cg", "nref");
    }
    for index in 1..=ptat_units {
        cascoded(&mut cell, &format!("RP{index}"), "pg", "nref");
    }
    for index in 1..=diode_units {
        cell.device(n(&format!("ND{index}"), "nref", "nref", "vss", nmos));
    }

    cell.comment("outputs, each drawn out of its pin; ibias_buffer is sourced by a PMOS mirror");
    for (pin, prefix) in [("ca", "OA"), ("gain", "OG"), ("pdet", "OP"), ("ctrl", "OC")] {
        for index in 1..=outputs[pin] {
            cell.device(n(&format!("{prefix}{index}"), &format!("ibias_{pin}"), "nref", "vss", nmos));
        }
    }
    cell.device(n("OB", "pbuf", "nref", "vss", nmos));
    cell.device(p("BD", "pbuf", "pbuf", "vdd", mirror));
    for index in 1..=outputs["buffer"] {
        cell.device(p(&format!("BO{index}"), "ibias_buffer", "pbuf", "vdd", mirror));
    }

    cell.comment("vcm: one CTAT and one PTAT unit into Rv, a low-pass of Rf and a MIM bank, and a unity-gain buffer, decoupled against the wiring's coupling from vcm_dump");
    cascoded(&mut cell, "VC", "cg", "vr");
    cascoded(&mut cell, "VP", "pg", "vr");
    segments(&mut cell, sizing, "bias.rv", "RV", "rv", "vr", "vss")?;
    segments(&mut cell, sizing, "bias.rf", "RF", "rf", "vr", "vf")?;
    let filter_side = sizing.number("bias.filter.side_um")?;
    let filter_units = sizing.count("bias.filter.columns")? * sizing.count("bias.filter.rows")?;
    for index in 1..=filter_units {
        cell.device(mim(&format!("CF{index}"), "vf", filter_side));
    }
    cell.device(p("FS", "vf", "rst_n", "vcm_dump", filter_switch));
    for index in 1..=2 {
        cell.device(n(&format!("VT{index}"), "vt", "nref", "vss", nmos));
    }
    cell.device(n("VA", "vd", "vf", "vt", buffer_pair));
    cell.device(n("VB", "vcm", "vcm", "vt", buffer_pair));
    cell.device(p("VLA", "vd", "vd", "vdd", buffer_load));
    cell.device(p("VLB", "vcm", "vd", "vdd", buffer_load));
    cell.device(mim("C6", "vcm", sizing.number("bias.decoupling_cap_um")?));

    cell.comment("vcm_dump: a leg, a tail diode and a buffer of its own, so that a dump kicks no other node");
    cascoded(&mut cell, "WC", "cg", "vw");
    cascoded(&mut cell, "WP", "pg", "vw");
    segments(&mut cell, sizing, "bias.rv", "RW", "rw", "vw", "vss")?;
    cascoded(&mut cell, "NC", "cg", "ndd");
    cascoded(&mut cell, "NP", "pg", "ndd");
    cell.device(n("DD", "ndd", "ndd", "vss", nmos));
    cell.device(mim("C3", "ndd", sizing.number("bias.decoupling_cap_um")?));
    for index in 1..=4 {
        cell.device(n(&format!("DT{index}"), "dt", "ndd", "vss", nmos));
    }
    cell.device(n("DA", "dd", "vw", "dt", dump_pair));
    cell.device(n("DB", "vcm_dump", "vcm_dump", "dt", dump_pair));
    cell.device(p("DLA", "dd", "dd", "vdd", dump_load));
    cell.device(p("DLB", "vcm_dump", "dd", "vdd", dump_load));
    cell.device(mim("C4", "vcm_dump", sizing.number("bias.decoupling_cap_um")?));
    Ok(cell)
}

/// A capacitor array of [caparray.CELL] with the sizing's array options, unit by unit as `waspik
/// tile caparray` places it: every unit its own instance, top plate first, and the dummies with
/// both plates on vss.
pub fn caparray(sizing: &Sizing, name: &str) -> Result<Subckt> {
    let array_sizing = tile::array_sizing(sizing.table(), &sizing.file, name)?;
    let array = tile::plan(name, &array_sizing, &sizing.array_options(name), || MimModel::read(&pdk::pdk_root()?, "tt"))?;
    let ports: Vec<String> = array.capacitors.iter().flat_map(|capacitor| [capacitor.top_port(), capacitor.bottom_port()]).chain(["vss".to_string()]).collect();
    let port_names: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut cell = Subckt::new(name, &port_names);
    let side = array.side_nm as f64 / 1000.0;
    const MIM: &str = "cap_mim_m3_1";
    for (index, capacitor) in array.capacitors.iter().enumerate() {
        cell.comment(&format!("{}, {} units", capacitor.name, capacitor.units));
        let (top, bottom) = (capacitor.top_port(), capacitor.bottom_port());
        for row in 0..array.rows() {
            for column in 0..array.columns() {
                if array.unit(column, row) == Unit::Active(index) {
                    cell.device(Device::sky130(&format!("{}_{column}_{row}", capacitor.name), MIM, &[&top, &bottom], side, side));
                }
            }
        }
    }
    cell.comment("dummies, both plates on vss");
    for row in 0..array.rows() {
        for column in 0..array.columns() {
            if !matches!(array.unit(column, row), Unit::Active(_)) {
                cell.device(Device::sky130(&format!("dummy_{column}_{row}"), MIM, &["vss", "vss"], side, side));
            }
        }
    }
    Ok(cell)
}

/// The front end of the plan: its ports, and one instance of each cell. The ports of pdet here
/// are the plan's, with the bias pins that the bias cell gives it and the phases that ctrl gives
/// it; its generator settles them when it lands.
pub fn gyro_fe(_sizing: &Sizing, name: &str) -> Result<Subckt> {
    let mut cell = Subckt::new(name, &["vdd", "vss", "in", "drv", "rst_n", "pout", "ca_out"]);
    cell.comment("bias current references and vcm, with vcm_dump for the hold capacitors' charge");
    cell.instance(Instance::new("bias", "bias", &["vcm", "vcm_dump", "ibias_ca", "ibias_gain", "ibias_buffer", "ibias_pdet", "ibias_ctrl", "rst_n", "vdd", "vss"]));
    cell.comment("charge amplifier and gain stage");
    cell.instance(Instance::new("ca", "ca", &["in", "ca_out", "vcm", "ibias_ca", "rst_n", "vdd", "vss"]));
    cell.instance(Instance::new("gain", "gain", &["ca_out", "amp", "vcm", "ibias_gain", "gain_reset", "rst_n", "vdd", "vss"]));
    cell.comment("comparator on drv with the gain stage's reset, non-overlap generator, divide-by-two and the gates of the pulse table");
    cell.instance(Instance::new("ctrl", "ctrl", &["drv", "vcm", "ibias_ctrl", "rst_n", "clk", "share", "dclk", "dclk_b", "p1", "p1_b", "p2", "p2_b", "gain_reset", "vdd", "vss"]));
    cell.comment("peak capture into C1 or C3, shares into C2 and the buffer to pout");
    cell.instance(Instance::new("pdet", "pdet", &["amp", "pout", "clk", "dclk", "dclk_b", "p1", "p1_b", "p2", "p2_b", "vcm_dump", "ibias_pdet", "ibias_buffer", "vdd", "vss"]));
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers() {
        assert_eq!(number(26.0), "26");
        assert_eq!(number(0.42), "0.42");
        assert_eq!(number(9.56), "9.56");
        assert_eq!(number(20.0), "20");
    }

    #[test]
    fn writer() {
        let mut cell = Subckt::new("two", &["a", "b", "vss"]);
        cell.comment("one device\nand one instance");
        cell.device(Device::sky130("M1", NFET, &["a", "b", "vss", "vss"], 1.0, 0.5));
        cell.instance(Instance::new("unit", "one", &["a", "vss"]));
        let text = write(&cell, "test", "sizing.toml").unwrap();
        assert_eq!(
            text,
            "* Generated by `waspik net` with the generator test from sizing.toml; edit the tool, not this file.\n\
             .subckt two a b vss\n\n* one device\n* and one instance\n\
             XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nXunit a vss one\n.ends two\n"
        );
    }

    #[test]
    fn sizing_keys() {
        let sizing = Sizing::parse("[ca.pair]\nw_um = 26.0\nl_um = 0.5\ncount = 8\n[ca.bad]\nw_um = -1\nl_um = 1\ncount = 0.5\n", "s.toml").unwrap();
        assert_eq!(sizing.size("ca.pair").unwrap(), Size { w: 26.0, l: 0.5, count: 8 });
        assert!(format!("{:#}", sizing.size("ca.tail").unwrap_err()).contains("s.toml has no ca.tail.w_um"));
        assert!(format!("{:#}", sizing.number("ca.bad.w_um").unwrap_err()).contains("not a positive number"));
        assert!(format!("{:#}", sizing.count("ca.bad.count").unwrap_err()).contains("not a whole count"));
        assert!(format!("{:#}", sizing.count("ca.pair.w_um.x").unwrap_err()).contains("has no ca.pair.w_um.x"));
        assert!(Sizing::parse("[ca\n", "s.toml").is_err());
    }
}
