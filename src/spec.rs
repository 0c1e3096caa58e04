use crate::pdk::Kit;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Supply {
    pub vdd: f64,
    #[serde(default)]
    pub crossing_vdd: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corners {
    pub process: Vec<String>,
    pub temp_c: Vec<f64>,
    #[serde(default)]
    pub monte_carlo_runs: Option<u32>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GyroKit {
    pub name: String,
    pub devices: Vec<String>,
    pub feedback_cap: String,
    pub bias_resistor: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sensor {
    pub cs_mean: f64,
    pub dcs_min: f64,
    pub dcs_max: f64,
    pub carrier: f64,
    pub rotor_v: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DriveReference {
    pub amplitude_v: f64,
    pub offset_v: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub load_c: f64,
    pub fs_gain: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GyroLimits {
    pub nonlinearity_pct_fs: f64,
    pub settling_periods: f64,
    pub startup_periods: f64,
    pub droop_v_per_period: f64,
    pub ca_noise_v_rms: f64,
    pub ca_noise_band_hz: [f64; 2],
    pub gain_spread_pct: f64,
    pub supply_current_a: f64,
    pub control_nonoverlap_s: f64,
    pub gain_prediction_pct: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stretch {
    pub area_m2: f64,
    pub psrr_db: f64,
    pub settling_periods_at_50khz: f64,
    pub cap_noise_f_per_rthz: f64,
}

/// specs/gyro_10k.toml
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GyroSpec {
    pub kit: GyroKit,
    pub supply: Supply,
    pub corners: Corners,
    pub sensor: Sensor,
    pub drive_reference: DriveReference,
    pub output: Output,
    pub limits: GyroLimits,
    pub stretch: Stretch,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AllpassKit {
    pub name: String,
    pub devices: Vec<String>,
    pub capacitor: String,
    pub resistor: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Allpass {
    pub frequency: f64,
    pub phase_deg: f64,
    pub input_offset_v: f64,
    pub input_amplitude_v: f64,
    pub load_c: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AllpassLimits {
    pub phase_prediction_deg: f64,
    pub gain_db: f64,
}

/// specs/allpass_10k.toml
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct AllpassSpec {
    pub kit: AllpassKit,
    pub supply: Supply,
    pub corners: Corners,
    pub allpass: Allpass,
    pub limits: AllpassLimits,
}

#[derive(Clone, Debug)]
pub enum Spec {
    Gyro(GyroSpec),
    Allpass(AllpassSpec),
}

/// The kit's passive devices that a specification may name.
const PASSIVES: [&str; 2] = ["cap_mim_m3_1", "res_xhigh_po"];

struct Checker<'a> {
    file: &'a str,
}

impl Checker<'_> {
    fn positive(&self, key: &str, value: f64) -> Result<()> {
        if !(value.is_finite() && value > 0.0) {
            bail!("{}: {key} = {value}: must be a positive number", self.file);
        }
        Ok(())
    }

    fn finite(&self, key: &str, value: f64) -> Result<()> {
        if !value.is_finite() {
            bail!("{}: {key} = {value}: must be a finite number", self.file);
        }
        Ok(())
    }

    fn kit(&self, name: &str, devices: &[String], passives: &[(&str, &str)]) -> Result<()> {
        let kit = Kit::find(name).map_err(|_| anyhow::anyhow!("{}: kit.name = {name:?}: unknown kit", self.file))?;
        if devices.is_empty() {
            bail!("{}: kit.devices is empty", self.file);
        }
        for device in devices {
            if kit.device(device).is_err() {
                bail!("{}: kit.devices: {device:?} is not a device of {name}", self.file);
            }
        }
        for (key, device) in passives {
            if !PASSIVES.contains(device) {
                bail!("{}: kit.{key} = {device:?}: not a capacitor or resistor of {name}", self.file);
            }
        }
        Ok(())
    }

    fn corners(&self, corners: &Corners) -> Result<()> {
        for process in &corners.process {
            if !["tt", "ss", "ff", "sf", "fs"].contains(&process.as_str()) {
                bail!("{}: corners.process: {process:?} is not a process corner", self.file);
            }
        }
        for temp in &corners.temp_c {
            if !(-55.0..=150.0).contains(temp) {
                bail!("{}: corners.temp_c: {temp} is outside -55 to 150 C", self.file);
            }
        }
        Ok(())
    }
}

impl GyroSpec {
    fn check(&self, file: &str) -> Result<()> {
        let check = Checker { file };
        check.kit(&self.kit.name, &self.kit.devices, &[("feedback_cap", &self.kit.feedback_cap), ("bias_resistor", &self.kit.bias_resistor)])?;
        check.corners(&self.corners)?;
        check.positive("supply.vdd", self.supply.vdd)?;
        for (key, value) in [
            ("sensor.cs_mean", self.sensor.cs_mean),
            ("sensor.dcs_min", self.sensor.dcs_min),
            ("sensor.dcs_max", self.sensor.dcs_max),
            ("sensor.carrier", self.sensor.carrier),
            ("drive_reference.amplitude_v", self.drive_reference.amplitude_v),
            ("drive_reference.offset_v", self.drive_reference.offset_v),
            ("output.load_c", self.output.load_c),
            ("output.fs_gain", self.output.fs_gain),
            ("limits.nonlinearity_pct_fs", self.limits.nonlinearity_pct_fs),
            ("limits.settling_periods", self.limits.settling_periods),
            ("limits.startup_periods", self.limits.startup_periods),
            ("limits.droop_v_per_period", self.limits.droop_v_per_period),
            ("limits.ca_noise_v_rms", self.limits.ca_noise_v_rms),
            ("limits.gain_spread_pct", self.limits.gain_spread_pct),
            ("limits.supply_current_a", self.limits.supply_current_a),
            ("limits.control_nonoverlap_s", self.limits.control_nonoverlap_s),
            ("limits.gain_prediction_pct", self.limits.gain_prediction_pct),
        ] {
            check.positive(key, value)?;
        }
        check.finite("sensor.rotor_v", self.sensor.rotor_v)?;
        if self.sensor.dcs_min >= self.sensor.dcs_max {
            bail!("{file}: sensor.dcs_min = {} is not below sensor.dcs_max = {}", self.sensor.dcs_min, self.sensor.dcs_max);
        }
        let [low, high] = self.limits.ca_noise_band_hz;
        if !(low > 0.0 && high > low) {
            bail!("{file}: limits.ca_noise_band_hz = [{low}, {high}]: must rise from above 0");
        }
        let vb = self.drive_reference.offset_v - self.sensor.rotor_v;
        if !(vb > 0.0 && self.drive_reference.offset_v < self.supply.vdd) {
            bail!("{file}: drive_reference.offset_v = {} must lie above sensor.rotor_v and below supply.vdd", self.drive_reference.offset_v);
        }
        Ok(())
    }
}

impl AllpassSpec {
    fn check(&self, file: &str) -> Result<()> {
        let check = Checker { file };
        check.kit(&self.kit.name, &self.kit.devices, &[("capacitor", &self.kit.capacitor), ("resistor", &self.kit.resistor)])?;
        check.corners(&self.corners)?;
        check.positive("supply.vdd", self.supply.vdd)?;
        for (key, value) in [
            ("allpass.frequency", self.allpass.frequency),
            ("allpass.input_offset_v", self.allpass.input_offset_v),
            ("allpass.input_amplitude_v", self.allpass.input_amplitude_v),
            ("allpass.load_c", self.allpass.load_c),
            ("limits.phase_prediction_deg", self.limits.phase_prediction_deg),
            ("limits.gain_db", self.limits.gain_db),
        ] {
            check.positive(key, value)?;
        }
        if !(self.allpass.phase_deg > 0.0 && self.allpass.phase_deg < 180.0) {
            bail!("{file}: allpass.phase_deg = {}: an all-pass stage gives between 0 and 180 degrees", self.allpass.phase_deg);
        }
        Ok(())
    }
}

/// Reads a specification: one with a [sensor] table is a front end, one with [allpass] an all-pass.
pub fn load(path: &Path) -> Result<Spec> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("no specification {file}"))?;
    let table: toml::Table = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{file}: {error}"))?;
    if table.contains_key("sensor") {
        let spec: GyroSpec = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{file}: {error}"))?;
        spec.check(&file)?;
        Ok(Spec::Gyro(spec))
    } else if table.contains_key("allpass") {
        let spec: AllpassSpec = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{file}: {error}"))?;
        spec.check(&file)?;
        Ok(Spec::Allpass(spec))
    } else {
        bail!("{file}: neither a [sensor] nor an [allpass] table, so neither a front end nor an all-pass")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// The locked specification with one line replaced, written to a scratch file.
    fn variant(spec: &str, name: &str, from: &str, to: &str) -> PathBuf {
        let text = std::fs::read_to_string(root().join("specs").join(spec)).unwrap();
        assert!(text.contains(from), "{from:?} is not in {spec}");
        let folder = std::env::temp_dir().join(format!("waspik-spec-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        path
    }

    fn error(path: &Path) -> String {
        format!("{:#}", load(path).unwrap_err())
    }

    #[test]
    fn locked_specifications_load() {
        let Spec::Gyro(gyro) = load(&root().join("specs/gyro_10k.toml")).unwrap() else { panic!("not a front end") };
        assert_eq!(gyro.sensor.cs_mean, 0.53e-12);
        assert_eq!(gyro.sensor.dcs_max, 130e-15);
        assert_eq!(gyro.output.fs_gain, 8.0e12);
        assert_eq!(gyro.limits.ca_noise_band_hz, [1e3, 100e3]);
        assert_eq!(gyro.corners.monte_carlo_runs, Some(40));
        let Spec::Allpass(allpass) = load(&root().join("specs/allpass_10k.toml")).unwrap() else { panic!("not an all-pass") };
        assert_eq!(allpass.allpass.phase_deg, 90.0);
        assert_eq!(allpass.allpass.load_c, 2e-12);
    }

    #[test]
    fn missing_key() {
        let path = variant("gyro_10k.toml", "missing", "cs_mean = 0.53e-12", "");
        let message = error(&path);
        assert!(message.contains("missing.toml") && message.contains("cs_mean"), "{message}");
    }

    #[test]
    fn garbled_value() {
        let path = variant("gyro_10k.toml", "garbled", "carrier = 10e3", "carrier = \"ten kilohertz\"");
        let message = error(&path);
        assert!(message.contains("garbled.toml") && message.contains("carrier") && message.contains("ten kilohertz"), "{message}");
    }

    #[test]
    fn negative_capacitance() {
        let path = variant("gyro_10k.toml", "negative", "load_c = 1e-12", "load_c = -1e-12");
        assert_eq!(error(&path), format!("{}: output.load_c = -0.000000000001: must be a positive number", path.display()));
        let path = variant("allpass_10k.toml", "negative_allpass", "load_c = 2e-12", "load_c = -2e-12");
        assert!(error(&path).contains("allpass.load_c = -0.000000000002"));
    }

    #[test]
    fn unknown_device() {
        let path = variant("gyro_10k.toml", "device", "\"pfet_g5v0d10v5\"]", "\"pfet_nosuch\"]");
        assert!(error(&path).ends_with("kit.devices: \"pfet_nosuch\" is not a device of sky130A"), "{}", error(&path));
        let path = variant("allpass_10k.toml", "resistor", "resistor = \"res_xhigh_po\"", "resistor = \"res_nosuch\"");
        assert!(error(&path).contains("kit.resistor = \"res_nosuch\""), "{}", error(&path));
    }

    #[test]
    fn wrong_kit() {
        let path = variant("gyro_10k.toml", "nokit", "name = \"sky130A\"", "name = \"nokit\"");
        assert!(error(&path).ends_with("kit.name = \"nokit\": unknown kit"), "{}", error(&path));
    }

    #[test]
    fn unknown_key_and_kind() {
        let path = variant("gyro_10k.toml", "unknown", "rotor_v = 0.0", "rotor_v = 0.0\nrotor_r = 5.0");
        assert!(error(&path).contains("rotor_r"), "{}", error(&path));
        let path = variant("gyro_10k.toml", "kind", "[sensor]", "[sensors]");
        assert!(error(&path).contains("neither"), "{}", error(&path));
        assert!(error(Path::new("specs/no_such.toml")).contains("no specification"));
    }

    #[test]
    fn amplitudes_in_order() {
        let path = variant("gyro_10k.toml", "order", "dcs_min = 10e-15", "dcs_min = 140e-15");
        assert!(error(&path).contains("sensor.dcs_min"), "{}", error(&path));
    }
}
