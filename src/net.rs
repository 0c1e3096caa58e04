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
    Cell { name: "gain", generator: None },
    Cell { name: "bias", generator: None },
    Cell { name: "ctrl", generator: None },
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

/// The front end of the plan: its ports, and one instance of each cell. The ports of gain, bias,
/// ctrl and pdet here are the plan's; each cell's generator settles them when it lands.
pub fn gyro_fe(_sizing: &Sizing, name: &str) -> Result<Subckt> {
    let mut cell = Subckt::new(name, &["vdd", "vss", "in", "drv", "rst_n", "pout", "ca_out"]);
    let pulses = ["clk", "clk_b", "dclk", "dclk_b", "p1", "p1_b", "p2", "p2_b"];
    cell.comment("bias current references and vcm, with vcm_dump for the hold capacitors' charge");
    cell.instance(Instance::new("bias", "bias", &["vcm", "vcm_dump", "ibias_ca", "ibias_gain", "ibias_pdet", "vdd", "vss"]));
    cell.comment("charge amplifier and gain stage");
    cell.instance(Instance::new("ca", "ca", &["in", "ca_out", "vcm", "ibias_ca", "rst_n", "vdd", "vss"]));
    cell.instance(Instance::new("gain", "gain", &["ca_out", "amp", "vcm", "ibias_gain", "rst_n", "vdd", "vss"]));
    cell.comment("comparator on drv, non-overlap generator, divide-by-two and the gates of the pulse table");
    let mut ctrl = vec!["drv", "vcm", "rst_n"];
    ctrl.extend(pulses);
    ctrl.extend(["vdd", "vss"]);
    cell.instance(Instance::new("ctrl", "ctrl", &ctrl));
    cell.comment("peak capture into C1 or C3, shares into C2 and the buffer to pout");
    let mut pdet = vec!["amp", "pout"];
    pdet.extend(pulses);
    pdet.extend(["vcm_dump", "ibias_pdet", "vdd", "vss"]);
    cell.instance(Instance::new("pdet", "pdet", &pdet));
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
