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

/// A kind of quantity and the range that a designer finds plausible for it in this readout on the
/// kit's 5 V devices.
#[derive(Clone, Copy, Debug)]
pub struct Kind {
    pub name: &'static str,
    pub unit: &'static str,
    pub low: f64,
    pub high: f64,
}

/// The kinds of quantity, each with its range, both ends allowed. Each range holds the locked
/// values well inside and leaves out each of them multiplied or divided by 1000, except that a
/// division cannot leave a range that holds zero (the temperatures and the rotor's voltage).
pub const KINDS: &[Kind] = &[
    Kind { name: "supply voltage", unit: "V", low: 1.8, high: 5.5 },
    Kind { name: "DC level", unit: "V", low: 0.1, high: 5.5 },
    Kind { name: "signal amplitude", unit: "V", low: 0.01, high: 2.75 },
    Kind { name: "sensor plate voltage", unit: "V", low: -10.0, high: 10.0 },
    Kind { name: "sensor capacitance", unit: "F", low: 10e-15, high: 100e-12 },
    Kind { name: "capacitance change", unit: "F", low: 1e-15, high: 5e-12 },
    Kind { name: "load capacitance", unit: "F", low: 10e-15, high: 100e-12 },
    Kind { name: "carrier frequency", unit: "Hz", low: 100.0, high: 1e6 },
    Kind { name: "lower noise band edge", unit: "Hz", low: 10.0, high: 100e3 },
    Kind { name: "upper noise band edge", unit: "Hz", low: 1e3, high: 10e6 },
    Kind { name: "full-scale gain", unit: "V/F", low: 100e9, high: 100e12 },
    Kind { name: "temperature", unit: "C", low: -55.0, high: 150.0 },
    Kind { name: "count of Monte Carlo runs", unit: "runs", low: 1.0, high: 10e3 },
    Kind { name: "percentage limit", unit: "%", low: 0.02, high: 50.0 },
    Kind { name: "count of carrier periods", unit: "periods", low: 0.5, high: 500.0 },
    Kind { name: "droop per period", unit: "V", low: 10e-6, high: 100e-3 },
    Kind { name: "noise voltage", unit: "V rms", low: 1e-6, high: 100e-3 },
    Kind { name: "supply current", unit: "A", low: 1e-6, high: 10e-3 },
    Kind { name: "nonoverlap time", unit: "s", low: 1e-9, high: 10e-6 },
    Kind { name: "die area", unit: "m2", low: 1e-9, high: 10e-6 },
    Kind { name: "supply rejection", unit: "dB", low: 10.0, high: 120.0 },
    Kind { name: "capacitance noise density", unit: "F/rtHz", low: 1e-21, high: 100e-18 },
    Kind { name: "all-pass phase", unit: "degrees", low: 1.0, high: 179.0 },
    Kind { name: "phase error", unit: "degrees", low: 0.05, high: 45.0 },
    Kind { name: "gain error", unit: "dB", low: 0.01, high: 10.0 },
];

/// The kind of every number of both specifications. An array's key covers each of its elements
/// unless an element has a key of its own, as the two ends of the noise band do.
pub const KEYS: &[(&str, &str)] = &[
    ("supply.vdd", "supply voltage"),
    ("supply.crossing_vdd", "supply voltage"),
    ("corners.temp_c", "temperature"),
    ("corners.monte_carlo_runs", "count of Monte Carlo runs"),
    ("sensor.cs_mean", "sensor capacitance"),
    ("sensor.dcs_min", "capacitance change"),
    ("sensor.dcs_max", "capacitance change"),
    ("sensor.carrier", "carrier frequency"),
    ("sensor.rotor_v", "sensor plate voltage"),
    ("drive_reference.amplitude_v", "signal amplitude"),
    ("drive_reference.offset_v", "DC level"),
    ("output.load_c", "load capacitance"),
    ("output.fs_gain", "full-scale gain"),
    ("limits.nonlinearity_pct_fs", "percentage limit"),
    ("limits.settling_periods", "count of carrier periods"),
    ("limits.startup_periods", "count of carrier periods"),
    ("limits.droop_v_per_period", "droop per period"),
    ("limits.ca_noise_v_rms", "noise voltage"),
    ("limits.ca_noise_band_hz[0]", "lower noise band edge"),
    ("limits.ca_noise_band_hz[1]", "upper noise band edge"),
    ("limits.gain_spread_pct", "percentage limit"),
    ("limits.supply_current_a", "supply current"),
    ("limits.control_nonoverlap_s", "nonoverlap time"),
    ("limits.gain_prediction_pct", "percentage limit"),
    ("stretch.area_m2", "die area"),
    ("stretch.psrr_db", "supply rejection"),
    ("stretch.settling_periods_at_50khz", "count of carrier periods"),
    ("stretch.cap_noise_f_per_rthz", "capacitance noise density"),
    ("allpass.frequency", "carrier frequency"),
    ("allpass.phase_deg", "all-pass phase"),
    ("allpass.input_offset_v", "DC level"),
    ("allpass.input_amplitude_v", "signal amplitude"),
    ("allpass.load_c", "load capacitance"),
    ("limits.phase_prediction_deg", "phase error"),
    ("limits.gain_db", "gain error"),
];

/// The kind of a key of KEYS, or of an element of an array under the array's key.
pub fn kind_of(key: &str) -> Option<&'static Kind> {
    let name = KEYS.iter().find(|(known, _)| *known == key).or_else(|| {
        let array = key.split_once('[')?.0;
        KEYS.iter().find(|(known, _)| *known == array)
    })?;
    KINDS.iter().find(|kind| kind.name == name.1)
}

/// A number as the specifications write it: plain from 0.01 to 10000, else with an exponent that
/// is a multiple of three.
pub fn engineering(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    // nine significant digits drop the last bits of a sum or a division, 530 and not 529.9999999999999
    let value: f64 = format!("{value:.8e}").parse().unwrap_or(value);
    if (0.01..1e4).contains(&value.abs()) {
        return format!("{value}");
    }
    let exponent = (value.abs().log10() / 3.0).floor() as i32 * 3;
    let mantissa: f64 = format!("{:.8e}", value / 10f64.powi(exponent)).parse().unwrap_or(value);
    format!("{mantissa}e{exponent}")
}

fn article(name: &str) -> &'static str {
    if name.starts_with(['a', 'e', 'i', 'o', 'u']) {
        "an"
    } else {
        "a"
    }
}

/// Every number of a specification's table with its key, an array's elements as key[index].
pub fn quantities(table: &toml::Table) -> Vec<(String, f64)> {
    fn number(value: &toml::Value) -> Option<f64> {
        match value {
            toml::Value::Float(number) => Some(*number),
            toml::Value::Integer(number) => Some(*number as f64),
            _ => None,
        }
    }
    fn walk(prefix: &str, table: &toml::Table, found: &mut Vec<(String, f64)>) {
        for (name, value) in table {
            let key = if prefix.is_empty() { name.clone() } else { format!("{prefix}.{name}") };
            match value {
                toml::Value::Table(inner) => walk(&key, inner, found),
                toml::Value::Array(items) => {
                    for (index, item) in items.iter().enumerate() {
                        if let Some(number) = number(item) {
                            found.push((format!("{key}[{index}]"), number));
                        }
                    }
                }
                other => {
                    if let Some(number) = number(other) {
                        found.push((key, number));
                    }
                }
            }
        }
    }
    let mut found = Vec::new();
    walk("", table, &mut found);
    found
}

/// Holds every number of a specification to the range of its kind.
pub fn check_ranges(file: &str, table: &toml::Table) -> Result<()> {
    for (key, value) in quantities(table) {
        let Some(kind) = kind_of(&key) else {
            bail!("{file}: {key} = {}: waspik knows no range for this key", engineering(value));
        };
        if !(kind.low <= value && value <= kind.high) {
            bail!(
                "{file}: {key} = {} {} is outside the range of {} {}, {} to {} {}",
                engineering(value),
                kind.unit,
                article(kind.name),
                kind.name,
                engineering(kind.low),
                engineering(kind.high),
                kind.unit
            );
        }
    }
    Ok(())
}

struct Checker<'a> {
    file: &'a str,
}

impl Checker<'_> {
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
        Ok(())
    }

    /// A sine of this offset and amplitude stays between ground and the supply.
    fn sine_inside_supply(&self, offset_key: &str, offset: f64, amplitude_key: &str, amplitude: f64, vdd: f64) -> Result<()> {
        if !(offset - amplitude >= 0.0 && offset + amplitude <= vdd) {
            bail!(
                "{}: {offset_key} = {} V with {amplitude_key} = {} V swings from {} to {} V, outside 0 V to supply.vdd = {} V",
                self.file,
                engineering(offset),
                engineering(amplitude),
                engineering(offset - amplitude),
                engineering(offset + amplitude),
                engineering(vdd)
            );
        }
        Ok(())
    }
}

impl GyroSpec {
    fn check(&self, file: &str) -> Result<()> {
        let check = Checker { file };
        check.kit(&self.kit.name, &self.kit.devices, &[("feedback_cap", &self.kit.feedback_cap), ("bias_resistor", &self.kit.bias_resistor)])?;
        check.corners(&self.corners)?;
        let sensor = &self.sensor;
        if sensor.dcs_min >= sensor.dcs_max {
            bail!("{file}: sensor.dcs_min = {} F is not below sensor.dcs_max = {} F", engineering(sensor.dcs_min), engineering(sensor.dcs_max));
        }
        if sensor.dcs_max >= sensor.cs_mean {
            bail!("{file}: sensor.dcs_max = {} F is not below sensor.cs_mean = {} F", engineering(sensor.dcs_max), engineering(sensor.cs_mean));
        }
        let [low, high] = self.limits.ca_noise_band_hz;
        if low >= high {
            bail!("{file}: limits.ca_noise_band_hz = [{}, {}] Hz does not rise", engineering(low), engineering(high));
        }
        if !(low <= sensor.carrier && sensor.carrier <= high) {
            bail!("{file}: limits.ca_noise_band_hz = [{}, {}] Hz does not hold sensor.carrier = {} Hz", engineering(low), engineering(high), engineering(sensor.carrier));
        }
        let drive = &self.drive_reference;
        if drive.offset_v <= sensor.rotor_v {
            bail!("{file}: drive_reference.offset_v = {} V is not above sensor.rotor_v = {} V, which leaves the sensor no bias", engineering(drive.offset_v), engineering(sensor.rotor_v));
        }
        check.sine_inside_supply("drive_reference.offset_v", drive.offset_v, "drive_reference.amplitude_v", drive.amplitude_v, self.supply.vdd)?;
        // pout holds vcm, the drive's offset, plus the full-scale gain times dcs
        let full_scale = drive.offset_v + self.output.fs_gain * sensor.dcs_max;
        if full_scale >= self.supply.vdd {
            bail!(
                "{file}: pout at full scale, drive_reference.offset_v + output.fs_gain x sensor.dcs_max = {} V, is not below supply.vdd = {} V",
                engineering(full_scale),
                engineering(self.supply.vdd)
            );
        }
        // the three phases of a carrier period need most of it between their gaps
        let period = 1.0 / sensor.carrier;
        if self.limits.control_nonoverlap_s >= period / 10.0 {
            bail!(
                "{file}: limits.control_nonoverlap_s = {} s is not below a tenth of the carrier period, {} s",
                engineering(self.limits.control_nonoverlap_s),
                engineering(period / 10.0)
            );
        }
        Ok(())
    }
}

impl AllpassSpec {
    fn check(&self, file: &str) -> Result<()> {
        let check = Checker { file };
        check.kit(&self.kit.name, &self.kit.devices, &[("capacitor", &self.kit.capacitor), ("resistor", &self.kit.resistor)])?;
        check.corners(&self.corners)?;
        check.sine_inside_supply("allpass.input_offset_v", self.allpass.input_offset_v, "allpass.input_amplitude_v", self.allpass.input_amplitude_v, self.supply.vdd)
    }
}

/// Reads a specification: one with a [sensor] table is a front end, one with [allpass] an all-pass.
/// Each number must lie in the range of its kind and the numbers must agree with each other, or
/// the error names the file, the key, the value and the range.
pub fn load(path: &Path) -> Result<Spec> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("no specification {file}"))?;
    let table: toml::Table = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{file}: {error}"))?;
    if table.contains_key("sensor") {
        let spec: GyroSpec = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{file}: {error}"))?;
        check_ranges(&file, &table)?;
        spec.check(&file)?;
        Ok(Spec::Gyro(spec))
    } else if table.contains_key("allpass") {
        let spec: AllpassSpec = toml::from_str(&text).map_err(|error| anyhow::anyhow!("{file}: {error}"))?;
        check_ranges(&file, &table)?;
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
        assert_eq!(error(&path), format!("{}: output.load_c = -1e-12 F is outside the range of a load capacitance, 10e-15 to 100e-12 F", path.display()));
        let path = variant("allpass_10k.toml", "negative_allpass", "load_c = 2e-12", "load_c = -2e-12");
        assert!(error(&path).contains("allpass.load_c = -2e-12 F is outside"), "{}", error(&path));
    }

    #[test]
    fn numbers_as_the_specifications_write_them() {
        assert_eq!(engineering(0.53e-12), "530e-15");
        assert_eq!(engineering(0.53), "0.53");
        assert_eq!(engineering(3300.0), "3300");
        assert_eq!(engineering(10e3), "10e3");
        assert_eq!(engineering(-130e-15), "-130e-15");
        assert_eq!(engineering(1e-15), "1e-15");
        assert_eq!(engineering(8.0e12), "8e12");
        assert_eq!(engineering(0.0), "0");
        assert_eq!(engineering(0.009), "9e-3");
        assert_eq!(engineering(f64::NAN), "NaN");
    }

    #[test]
    fn each_kind_once_and_each_key_of_a_kind() {
        for (index, kind) in KINDS.iter().enumerate() {
            assert!(kind.low < kind.high, "{}", kind.name);
            assert!(KINDS[..index].iter().all(|other| other.name != kind.name), "{} twice", kind.name);
            assert!(KEYS.iter().any(|(_, name)| *name == kind.name), "no key is a {}", kind.name);
        }
        for (index, (key, _)) in KEYS.iter().enumerate() {
            assert!(kind_of(key).is_some(), "{key} has no kind of KINDS");
            assert!(KEYS[..index].iter().all(|(other, _)| other != key), "{key} twice");
        }
        assert_eq!(kind_of("limits.ca_noise_band_hz[1]").unwrap().name, "upper noise band edge");
        assert_eq!(kind_of("corners.temp_c[2]").unwrap().name, "temperature");
        assert!(kind_of("sensor.rotor_r").is_none());
    }

    #[test]
    fn a_number_without_a_range_fails() {
        let table: toml::Table = toml::from_str("[sensor]\nrotor_r = 5.0\n").unwrap();
        assert_eq!(format!("{}", check_ranges("x.toml", &table).unwrap_err()), "x.toml: sensor.rotor_r = 5: waspik knows no range for this key");
    }

    #[test]
    fn capacitance_in_farads_not_picofarads() {
        let path = variant("gyro_10k.toml", "cs_mean", "cs_mean = 0.53e-12", "cs_mean = 0.53");
        assert_eq!(error(&path), format!("{}: sensor.cs_mean = 0.53 F is outside the range of a sensor capacitance, 10e-15 to 100e-12 F", path.display()));
    }

    #[test]
    fn supply_in_volts_not_millivolts() {
        let path = variant("gyro_10k.toml", "vdd", "vdd = 3.3", "vdd = 3300");
        assert_eq!(error(&path), format!("{}: supply.vdd = 3300 V is outside the range of a supply voltage, 1.8 to 5.5 V", path.display()));
        let path = variant("allpass_10k.toml", "vdd_allpass", "vdd = 3.3", "vdd = 3300.0");
        assert!(error(&path).ends_with("supply.vdd = 3300 V is outside the range of a supply voltage, 1.8 to 5.5 V"), "{}", error(&path));
        let path = variant("gyro_10k.toml", "crossing", "crossing_vdd = [3.0, 3.6]", "crossing_vdd = [3.0, 3600.0]");
        assert!(error(&path).ends_with("supply.crossing_vdd[1] = 3600 V is outside the range of a supply voltage, 1.8 to 5.5 V"), "{}", error(&path));
    }

    #[test]
    fn negative_amplitude() {
        let path = variant("gyro_10k.toml", "dcs_max", "dcs_max = 130e-15", "dcs_max = -130e-15");
        assert_eq!(error(&path), format!("{}: sensor.dcs_max = -130e-15 F is outside the range of a capacitance change, 1e-15 to 5e-12 F", path.display()));
    }

    #[test]
    fn not_a_number() {
        let path = variant("gyro_10k.toml", "nan", "carrier = 10e3", "carrier = nan");
        assert!(error(&path).ends_with("sensor.carrier = NaN Hz is outside the range of a carrier frequency, 100 to 1e6 Hz"), "{}", error(&path));
        let path = variant("allpass_10k.toml", "inf", "frequency = 10e3", "frequency = inf");
        assert!(error(&path).ends_with("allpass.frequency = inf Hz is outside the range of a carrier frequency, 100 to 1e6 Hz"), "{}", error(&path));
    }

    /// The locked specification with several lines replaced loads, or fails saying `says`.
    fn relation(spec: &str, name: &str, changes: &[(&str, &str)], says: Option<&str>) {
        let mut text = std::fs::read_to_string(root().join("specs").join(spec)).unwrap();
        for (from, to) in changes {
            assert!(text.contains(from), "{from:?} is not in {spec}");
            text = text.replacen(from, to, 1);
        }
        let folder = std::env::temp_dir().join(format!("waspik-spec-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, text).unwrap();
        match (load(&path), says) {
            (Ok(_), None) => {}
            (Ok(_), Some(says)) => panic!("{name}: loads, where it should fail saying {says:?}"),
            (Err(error), None) => panic!("{name}: {error:#}"),
            (Err(error), Some(says)) => {
                let message = format!("{error:#}");
                assert!(message.starts_with(&format!("{}: ", path.display())) && message.contains(says), "{name}: {message:?} does not say {says:?}");
            }
        }
    }

    #[test]
    fn amplitudes_in_order() {
        let path = variant("gyro_10k.toml", "order", "dcs_min = 10e-15", "dcs_min = 140e-15");
        assert_eq!(error(&path), format!("{}: sensor.dcs_min = 140e-15 F is not below sensor.dcs_max = 130e-15 F", path.display()));
        relation("gyro_10k.toml", "dcs_equal", &[("dcs_min = 10e-15", "dcs_min = 130e-15")], Some("sensor.dcs_min = 130e-15 F is not below"));
        relation("gyro_10k.toml", "dcs_just_below", &[("dcs_min = 10e-15", "dcs_min = 129e-15")], None);
    }

    #[test]
    fn amplitude_below_the_mean() {
        relation("gyro_10k.toml", "mean_equal", &[("cs_mean = 0.53e-12", "cs_mean = 130e-15")], Some("sensor.dcs_max = 130e-15 F is not below sensor.cs_mean = 130e-15 F"));
        relation("gyro_10k.toml", "mean_just_above", &[("cs_mean = 0.53e-12", "cs_mean = 131e-15")], None);
    }

    #[test]
    fn noise_band_rises_and_holds_the_carrier() {
        relation("gyro_10k.toml", "band_flat", &[("[1e3, 100e3]", "[50e3, 50e3]")], Some("limits.ca_noise_band_hz = [50e3, 50e3] Hz does not rise"));
        relation("gyro_10k.toml", "band_falls", &[("[1e3, 100e3]", "[2e3, 1e3]")], Some("limits.ca_noise_band_hz = [2000, 1000] Hz does not rise"));
        relation("gyro_10k.toml", "band_from_carrier", &[("[1e3, 100e3]", "[10e3, 100e3]")], None);
        relation("gyro_10k.toml", "band_above_carrier", &[("[1e3, 100e3]", "[10.01e3, 100e3]")], Some("does not hold sensor.carrier = 10e3 Hz"));
        relation("gyro_10k.toml", "band_to_carrier", &[("[1e3, 100e3]", "[1e3, 10e3]")], None);
        relation("gyro_10k.toml", "band_below_carrier", &[("[1e3, 100e3]", "[1e3, 9.99e3]")], Some("does not hold sensor.carrier = 10e3 Hz"));
    }

    #[test]
    fn sensor_biased() {
        relation("gyro_10k.toml", "rotor_on_offset", &[("rotor_v = 0.0", "rotor_v = 1.65")], Some("drive_reference.offset_v = 1.65 V is not above sensor.rotor_v = 1.65 V"));
        relation("gyro_10k.toml", "rotor_below_offset", &[("rotor_v = 0.0", "rotor_v = 1.64")], None);
    }

    #[test]
    fn drive_inside_the_supply() {
        relation("gyro_10k.toml", "drive_to_vdd", &[("amplitude_v = 1.0", "amplitude_v = 1.65")], None);
        relation(
            "gyro_10k.toml",
            "drive_past_vdd",
            &[("amplitude_v = 1.0", "amplitude_v = 1.651")],
            Some("drive_reference.offset_v = 1.65 V with drive_reference.amplitude_v = 1.651 V swings from -1e-3 to 3.301 V, outside 0 V to supply.vdd = 3.3 V"),
        );
        relation("gyro_10k.toml", "drive_to_ground", &[("offset_v = 1.65", "offset_v = 1.0")], None);
        relation("gyro_10k.toml", "drive_past_ground", &[("offset_v = 1.65", "offset_v = 0.99")], Some("swings from -0.01 to 1.99 V, outside 0 V"));
        relation("allpass_10k.toml", "input_to_vdd", &[("input_amplitude_v = 0.5", "input_amplitude_v = 1.65")], None);
        relation("allpass_10k.toml", "input_past_vdd", &[("input_amplitude_v = 0.5", "input_amplitude_v = 1.651")], Some("allpass.input_offset_v = 1.65 V with allpass.input_amplitude_v = 1.651 V swings"));
    }

    #[test]
    fn full_scale_inside_the_supply() {
        relation("gyro_10k.toml", "full_scale_below_vdd", &[("fs_gain = 8.0e12", "fs_gain = 12.6e12")], None);
        relation("gyro_10k.toml", "full_scale_past_vdd", &[("fs_gain = 8.0e12", "fs_gain = 12.7e12")], Some("pout at full scale, drive_reference.offset_v + output.fs_gain x sensor.dcs_max = 3.301 V, is not below supply.vdd = 3.3 V"));
    }

    #[test]
    fn nonoverlap_inside_the_period() {
        let carrier = ("carrier = 10e3", "carrier = 100e3");
        relation("gyro_10k.toml", "gap_short", &[carrier, ("control_nonoverlap_s = 100e-9", "control_nonoverlap_s = 0.99e-6")], None);
        relation("gyro_10k.toml", "gap_long", &[carrier, ("control_nonoverlap_s = 100e-9", "control_nonoverlap_s = 1.01e-6")], Some("limits.control_nonoverlap_s = 1.01e-6 s is not below a tenth of the carrier period, 1e-6 s"));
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
}
