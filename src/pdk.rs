use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Debug)]
pub struct Device {
    pub name: &'static str,
    pub polarity: Polarity,
}

impl Device {
    /// The kit's subcircuit that a netlist instantiates.
    pub fn subckt(&self) -> String {
        format!("sky130_fd_pr__{}", self.name)
    }

    /// The MOS model instance inside that subcircuit, for @ probes of an instance named `x`.
    pub fn probe(&self, instance: &str, parameter: &str) -> String {
        format!("@m.{instance}.msky130_fd_pr__{}[{parameter}]", self.name)
    }
}

/// A device of the kit that a netlist instantiates: the name of its subcircuit without the
/// library's prefix, its terminals in order, and the parameters that it takes.
#[derive(Debug)]
pub struct Primitive {
    pub name: &'static str,
    pub terminals: &'static [&'static str],
    pub parameters: &'static [&'static str],
}

#[derive(Debug)]
pub struct Kit {
    pub name: &'static str,
    pub devices: &'static [Device],
    /// the subcircuits of the kit that `waspik net` writes
    pub primitives: &'static [Primitive],
    /// the prefix of every subcircuit of the kit's devices
    pub prefix: &'static str,
    /// the model library below PDK_ROOT, with one section per process corner
    pub model_library: &'static str,
    pub processes: &'static [&'static str],
}

pub const SKY130A: Kit = Kit {
    name: "sky130A",
    devices: &[
        Device { name: "nfet_g5v0d10v5", polarity: Polarity::N },
        Device { name: "pfet_g5v0d10v5", polarity: Polarity::P },
    ],
    primitives: &[
        Primitive { name: "nfet_g5v0d10v5", terminals: &["d", "g", "s", "b"], parameters: &["w", "l"] },
        Primitive { name: "pfet_g5v0d10v5", terminals: &["d", "g", "s", "b"], parameters: &["w", "l"] },
        Primitive { name: "cap_mim_m3_1", terminals: &["c0", "c1"], parameters: &["w", "l"] },
        Primitive { name: "res_xhigh_po", terminals: &["r0", "r1", "sub"], parameters: &["w", "l"] },
        // the PDK draws res_xhigh_po in fixed widths, and its extraction names the 0.69 um one so
        Primitive { name: "res_xhigh_po_0p69", terminals: &["r0", "r1", "sub"], parameters: &["l"] },
        // a fixed device of 3.4 um by 3.4 um of emitter, whose collector is the substrate
        Primitive { name: "pnp_05v5_W3p40L3p40", terminals: &["c", "b", "e"], parameters: &[] },
    ],
    prefix: "sky130_fd_pr__",
    model_library: "sky130A/libs.tech/combined/sky130.lib.spice",
    processes: &["tt", "ss", "ff"],
};

pub const KITS: &[&Kit] = &[&SKY130A];

pub const TEMPERATURES_C: [f64; 3] = [-40.0, 27.0, 85.0];

impl Kit {
    pub fn find(name: &str) -> Result<&'static Kit> {
        match KITS.iter().find(|kit| kit.name == name) {
            Some(kit) => Ok(kit),
            None => {
                let known: Vec<&str> = KITS.iter().map(|kit| kit.name).collect();
                bail!("--kit {name}: unknown kit (known: {})", known.join(", "))
            }
        }
    }

    pub fn device(&self, name: &str) -> Result<&'static Device> {
        let devices: &'static [Device] = self.devices;
        match devices.iter().find(|device| device.name == name) {
            Some(device) => Ok(device),
            None => {
                let known: Vec<&str> = self.devices.iter().map(|device| device.name).collect();
                bail!("--dev {name}: unknown device in kit {} (known: {})", self.name, known.join(", "))
            }
        }
    }

    pub fn primitive(&self, name: &str) -> Result<&'static Primitive> {
        let primitives: &'static [Primitive] = self.primitives;
        match primitives.iter().find(|primitive| primitive.name == name) {
            Some(primitive) => Ok(primitive),
            None => {
                let known: Vec<&str> = self.primitives.iter().map(|primitive| primitive.name).collect();
                bail!("device {name}: not a device of kit {} that waspik net writes (known: {})", self.name, known.join(", "))
            }
        }
    }

    /// The model library under PDK_ROOT, which must exist.
    pub fn library(&self, pdk_root: &Path) -> Result<PathBuf> {
        let path = pdk_root.join(self.model_library);
        if !path.is_file() {
            bail!("PDK_ROOT={}: no model library {} there", pdk_root.display(), self.model_library);
        }
        Ok(path)
    }

    /// Every process corner at every temperature of the specification, nine for sky130A.
    pub fn corners(&self) -> Vec<Corner> {
        let mut corners = Vec::new();
        for process in self.processes {
            for temp_c in TEMPERATURES_C {
                corners.push(Corner { process, temp_c });
            }
        }
        corners
    }
}

#[derive(Clone, Copy, Debug)]
pub struct Corner {
    pub process: &'static str,
    pub temp_c: f64,
}

impl Corner {
    /// tt_27, ss_m40, ff_85
    pub fn name(&self) -> String {
        let temp = if self.temp_c < 0.0 {
            format!("m{}", -self.temp_c)
        } else {
            format!("{}", self.temp_c)
        };
        format!("{}_{}", self.process, temp)
    }
}

pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set; it names the folder that holds sky130A")?;
    let root = PathBuf::from(root);
    if !root.is_dir() {
        bail!("PDK_ROOT={}: no such folder", root.display());
    }
    Ok(root)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_names() {
        let names: Vec<String> = SKY130A.corners().iter().map(Corner::name).collect();
        assert_eq!(names.len(), 9);
        assert_eq!(names[0], "tt_m40");
        assert_eq!(names[1], "tt_27");
        assert_eq!(names[5], "ss_85");
        assert_eq!(names[8], "ff_85");
    }

    #[test]
    fn unknown_kit_and_device() {
        let error = Kit::find("nokit").unwrap_err().to_string();
        assert!(error.contains("nokit") && error.contains("sky130A"), "{error}");
        let error = SKY130A.device("nfet_01v8_nokit").unwrap_err().to_string();
        assert!(error.contains("nfet_01v8_nokit") && error.contains("nfet_g5v0d10v5"), "{error}");
    }

    #[test]
    fn probe_names() {
        let device = SKY130A.device("pfet_g5v0d10v5").unwrap();
        assert_eq!(device.probe("xm3", "gm"), "@m.xm3.msky130_fd_pr__pfet_g5v0d10v5[gm]");
        assert_eq!(device.polarity, Polarity::P);
    }
}
