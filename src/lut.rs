use crate::pdk::{self, Corner, Device, Kit, Polarity};
use crate::spice;
use anyhow::{anyhow, bail, Context, Result};
use indicatif::ProgressBar;
use ndarray::{s, Array0, Array1, Array2, Array4};
use ndarray_npy::{NpzReader, NpzWriter};
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};

/// The stored tables. PMOS values are magnitudes, like the axes.
pub const TABLES: [&str; 11] = ["id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "gmid", "ft", "gm_gds"];

/// The instance parameters that the sweep saves for each device.
const PROBED: [&str; 11] = ["id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo"];

/// Lengths and widths in metres, voltages in volts; VGS, VDS and VSB are magnitudes.
#[derive(Clone, Debug)]
pub struct Grid {
    pub w: f64,
    pub l: Vec<f64>,
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
}

impl Grid {
    /// W = 5 um; VGS from 0 to 3.3 V by 25 mV, VDS from 0.05 to 3.25 V by 0.1 V, VSB 0 to 1.5 V by 0.5 V.
    pub fn standard() -> Grid {
        Grid {
            w: 5e-6,
            l: [0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0].iter().map(|l| l * 1e-6).collect(),
            vgs: (0..=132).map(|k| k as f64 * 25.0 / 1000.0).collect(),
            vds: (0..33).map(|k| (50.0 + k as f64 * 100.0) / 1000.0).collect(),
            vsb: vec![0.0, 0.5, 1.0, 1.5],
        }
    }

    pub fn points(&self) -> usize {
        self.vgs.len() * self.vds.len()
    }
}

fn instance(il: usize, ib: usize) -> String {
    format!("xl{il}b{ib}")
}

/// The names of the vectors that the sweep writes, in order: v(d), then every probe of every
/// device, body bias outside length.
pub fn vectors(device: &Device, grid: &Grid) -> Vec<String> {
    let mut names = vec!["v(d)".to_string()];
    for ib in 0..grid.vsb.len() {
        for il in 0..grid.l.len() {
            for parameter in PROBED {
                names.push(device.probe(&instance(il, ib), parameter));
            }
        }
    }
    names
}

/// One ngspice deck for one device at one corner: a device for every length and body bias on
/// shared gate and drain sources, and one DC sweep of VGS inside VDS.
pub fn sweep_deck(device: &Device, corner: &Corner, library: &Path, grid: &Grid) -> String {
    let sign = match device.polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    };
    let mut deck = vec![
        format!("waspik lut sweep of {} at {}", device.name, corner.name()),
        format!(".lib {} {}", library.display(), corner.process),
        format!(".temp {}", corner.temp_c),
        ".option gmin=1e-15".to_string(),
        "vgs g 0 0".to_string(),
        "vds d 0 0".to_string(),
    ];
    for (ib, vsb) in grid.vsb.iter().enumerate() {
        deck.push(format!("vb{ib} b{ib} 0 {}", -sign * vsb));
        for (il, l) in grid.l.iter().enumerate() {
            deck.push(format!(
                "{} d g 0 b{ib} {} w={} l={}",
                instance(il, ib),
                device.subckt(),
                grid.w * 1e6,
                l * 1e6
            ));
        }
    }
    let names = vectors(device, grid);
    // grid values are printed to the nanovolt, so that a step of 0.1 V is not written 0.0999...
    let nano = |value: f64| (value * 1e9).round() / 1e9;
    let step = |axis: &[f64]| nano(axis[1] - axis[0]);
    // each stop lies half a step past the last point, so rounding neither drops nor adds one
    let (vgs_step, vds_step) = (step(&grid.vgs), step(&grid.vds));
    deck.extend([
        ".control".to_string(),
        "set num_threads=1".to_string(),
        "set wr_singlescale".to_string(),
        "set wr_vecnames".to_string(),
        format!("save {}", names.join(" ")),
        format!(
            "dc vgs {} {} {} vds {} {} {}",
            nano(sign * grid.vgs[0]),
            nano(sign * (grid.vgs[grid.vgs.len() - 1] + vgs_step / 2.0)),
            sign * vgs_step,
            nano(sign * grid.vds[0]),
            nano(sign * (grid.vds[grid.vds.len() - 1] + vds_step / 2.0)),
            sign * vds_step
        ),
        format!("wrdata sweep.txt {}", names.join(" ")),
        ".endc".to_string(),
        ".end".to_string(),
    ]);
    deck.join("\n") + "\n"
}

#[derive(Clone, Debug)]
pub struct Table {
    pub device: String,
    pub corner: String,
    pub temp_c: f64,
    pub w: f64,
    pub l: Vec<f64>,
    pub vgs: Vec<f64>,
    pub vds: Vec<f64>,
    pub vsb: Vec<f64>,
    pub tables: BTreeMap<String, Array4<f64>>,
}

/// A point found by gm/ID: VGS, drain current per metre of width, fT and intrinsic gain.
#[derive(Clone, Copy, Debug)]
pub struct GmidPoint {
    pub vgs: f64,
    pub id_w: f64,
    pub ft: f64,
    pub gm_gds: f64,
}

impl Table {
    /// The tables from the columns of one sweep, which must follow the grid point by point.
    pub fn from_sweep(device: &Device, corner: &Corner, grid: &Grid, columns: &[Vec<f64>]) -> Result<Table> {
        let sign = match device.polarity {
            Polarity::N => 1.0,
            Polarity::P => -1.0,
        };
        let expected = vectors(device, grid).len() + 1;
        if columns.len() != expected {
            bail!("the sweep has {} columns, not {expected}", columns.len());
        }
        let (nvgs, nvds) = (grid.vgs.len(), grid.vds.len());
        for row in 0..grid.points() {
            let (vgs, vds) = (grid.vgs[row % nvgs], grid.vds[row / nvgs]);
            let (swept_vgs, swept_vds) = (sign * columns[0][row], sign * columns[1][row]);
            if (swept_vgs - vgs).abs() > 1e-6 || (swept_vds - vds).abs() > 1e-6 {
                bail!(
                    "row {row} of the sweep is at VGS {swept_vgs} V, VDS {swept_vds} V, where the grid has VGS {vgs} V, VDS {vds} V"
                );
            }
        }
        let shape = (grid.l.len(), nvgs, nvds, grid.vsb.len());
        let mut raw: BTreeMap<&str, Array4<f64>> = PROBED.iter().map(|name| (*name, Array4::zeros(shape))).collect();
        let mut column = 2;
        for ib in 0..grid.vsb.len() {
            for il in 0..grid.l.len() {
                for parameter in PROBED {
                    // ngspice steps VGS inside VDS, so each column is VDS-major
                    let sweep = Array2::from_shape_vec((nvds, nvgs), columns[column].clone())?.reversed_axes();
                    raw.get_mut(parameter).unwrap().slice_mut(s![il, .., .., ib]).assign(&sweep);
                    column += 1;
                }
            }
        }
        let mut tables = BTreeMap::new();
        let magnitude = |name: &str| raw[name].mapv(f64::abs);
        tables.insert("id".to_string(), magnitude("id"));
        tables.insert("gm".to_string(), magnitude("gm"));
        tables.insert("gds".to_string(), magnitude("gds"));
        tables.insert("gmbs".to_string(), magnitude("gmbs"));
        tables.insert("vth".to_string(), magnitude("vth"));
        // the model's cgg, cgs and cgd are intrinsic; the overlap capacitances come on top, and
        // ngspice reports cgs and cgd as -dQg/dV
        tables.insert("cgg".to_string(), &raw["cgg"] + &raw["cgso"] + &raw["cgdo"] + &raw["cgbo"]);
        tables.insert("cgs".to_string(), &raw["cgso"] - &raw["cgs"]);
        tables.insert("cgd".to_string(), &raw["cgdo"] - &raw["cgd"]);
        let gmid = &tables["gm"] / &tables["id"];
        let ft = &tables["gm"] / &(&tables["cgg"] * (2.0 * PI));
        let gm_gds = &tables["gm"] / &tables["gds"];
        tables.insert("gmid".to_string(), gmid);
        tables.insert("ft".to_string(), ft);
        tables.insert("gm_gds".to_string(), gm_gds);
        let table = Table {
            device: device.name.to_string(),
            corner: corner.name(),
            temp_c: corner.temp_c,
            w: grid.w,
            l: grid.l.clone(),
            vgs: grid.vgs.clone(),
            vds: grid.vds.clone(),
            vsb: grid.vsb.clone(),
            tables,
        };
        table.check_values()?;
        Ok(table)
    }

    fn check_values(&self) -> Result<()> {
        for (name, values) in &self.tables {
            if let Some((index, value)) = values.indexed_iter().find(|(_, value)| !value.is_finite()) {
                let (il, ivgs, ivds, ivsb) = index;
                bail!(
                    "{name} is {value} at L {} um, VGS {} V, VDS {} V, VSB {} V",
                    self.l[il] * 1e6,
                    self.vgs[ivgs],
                    self.vds[ivds],
                    self.vsb[ivsb]
                );
            }
        }
        Ok(())
    }

    /// Writes the tables as NumPy arrays in one .npz, under a temporary name that is renamed once
    /// the file is complete.
    pub fn write(&self, path: &Path) -> Result<()> {
        let partial = path.with_extension("npz.partial");
        let result = (|| -> Result<()> {
            let file = fs::File::create(&partial)?;
            let mut npz = NpzWriter::new(file);
            npz.add_array("w", &Array0::from_elem((), self.w))?;
            npz.add_array("temp_c", &Array0::from_elem((), self.temp_c))?;
            for (name, axis) in [("l", &self.l), ("vgs", &self.vgs), ("vds", &self.vds), ("vsb", &self.vsb)] {
                npz.add_array(name, &Array1::from(axis.clone()))?;
            }
            for (name, values) in &self.tables {
                npz.add_array(name.as_str(), values)?;
            }
            npz.finish()?.sync_all()?;
            fs::rename(&partial, path)?;
            Ok(())
        })();
        if result.is_err() {
            let _ = fs::remove_file(&partial);
        }
        result.with_context(|| format!("cannot write {}", path.display()))
    }

    /// Reads a file that `write` made; every axis and table must be there, in the right shape.
    pub fn read(path: &Path) -> Result<Table> {
        let context = || format!("{}", path.display());
        let file = fs::File::open(path).with_context(|| format!("no table {}", path.display()))?;
        let mut npz = NpzReader::new(file).with_context(context)?;
        let mut scalar = |name: &str| -> Result<f64> {
            let value: Array0<f64> = npz.by_name(name).with_context(|| format!("{}: no {name}", context()))?;
            Ok(value.into_scalar())
        };
        let w = scalar("w")?;
        let temp_c = scalar("temp_c")?;
        let mut axis = |name: &str| -> Result<Vec<f64>> {
            let values: Array1<f64> = npz.by_name(name).with_context(|| format!("{}: no axis {name}", context()))?;
            let values = values.to_vec();
            if values.is_empty() || values.windows(2).any(|pair| !(pair[1] > pair[0])) {
                bail!("{}: axis {name} is empty or not increasing", context());
            }
            Ok(values)
        };
        let (l, vgs, vds, vsb) = (axis("l")?, axis("vgs")?, axis("vds")?, axis("vsb")?);
        let shape = [l.len(), vgs.len(), vds.len(), vsb.len()];
        let mut tables = BTreeMap::new();
        for name in TABLES {
            let values: Array4<f64> = npz.by_name(name).with_context(|| format!("{}: no table {name}", context()))?;
            if values.shape() != shape {
                bail!("{}: table {name} has shape {:?}, the axes give {:?}", context(), values.shape(), shape);
            }
            tables.insert(name.to_string(), values);
        }
        let name_of = |path: Option<&Path>| {
            path.and_then(|path| path.file_stem()).map(|name| name.to_string_lossy().to_string()).unwrap_or_default()
        };
        let table = Table {
            device: name_of(path.parent()),
            corner: name_of(Some(path)),
            temp_c,
            w,
            l,
            vgs,
            vds,
            vsb,
            tables,
        };
        table.check_values().with_context(context)?;
        Ok(table)
    }

    fn values(&self, name: &str) -> Result<&Array4<f64>> {
        self.tables.get(name).ok_or_else(|| anyhow!("no table {name} (tables: {})", TABLES.join(", ")))
    }

    fn brackets(&self, l: f64, vgs: f64, vds: f64, vsb: f64) -> Result<[(usize, f64); 4]> {
        Ok([
            bracket(&self.l, l, "L", 1e6, "um")?,
            bracket(&self.vgs, vgs, "VGS", 1.0, "V")?,
            bracket(&self.vds, vds, "VDS", 1.0, "V")?,
            bracket(&self.vsb, vsb, "VSB", 1.0, "V")?,
        ])
    }

    /// A table at (L, VGS, VDS, VSB) by linear interpolation on all four axes. A point outside
    /// the grid is an error.
    pub fn at(&self, name: &str, l: f64, vgs: f64, vds: f64, vsb: f64) -> Result<f64> {
        let values = self.values(name)?;
        let brackets = self.brackets(l, vgs, vds, vsb)?;
        Ok(interpolate(&brackets, |index| values[index]))
    }

    /// The same, interpolating the logarithm, for tables that grow exponentially with VGS in weak
    /// inversion (id, gm, gds).
    pub fn at_log(&self, name: &str, l: f64, vgs: f64, vds: f64, vsb: f64) -> Result<f64> {
        let values = self.values(name)?;
        let brackets = self.brackets(l, vgs, vds, vsb)?;
        Ok(interpolate(&brackets, |index| values[index].max(f64::MIN_POSITIVE).ln()).exp())
    }

    /// The point of a given gm/ID at (L, VDS, VSB): the crossing nearest strong inversion, where
    /// gm/ID falls through the value as VGS rises. The kit's NMOS has a second, weaker rise of
    /// gm/ID just below threshold, and long devices rise again in deep weak inversion, so the
    /// search runs down from the highest VGS. A gm/ID above the curve or below its least is an error.
    pub fn by_gmid(&self, l: f64, gmid: f64, vds: f64, vsb: f64) -> Result<GmidPoint> {
        let curve: Vec<f64> = self.vgs.iter().map(|&vgs| self.at("gmid", l, vgs, vds, vsb)).collect::<Result<_>>()?;
        let greatest = curve.iter().cloned().fold(f64::MIN, f64::max);
        let place = format!("L {} um, VDS {vds} V, VSB {vsb} V", l * 1e6);
        if gmid > greatest {
            bail!("gm/ID {gmid} /V is above the table's greatest, {greatest:.2} /V, at {place}");
        }
        let last = curve.len() - 1;
        if gmid < curve[last] {
            bail!("gm/ID {gmid} /V is below the table's least, {:.2} /V, at {place}", curve[last]);
        }
        let index = (0..last)
            .rev()
            .find(|&index| curve[index] >= gmid && gmid >= curve[index + 1])
            .ok_or_else(|| anyhow!("gm/ID {gmid} /V is not on a falling part of the curve at {place}"))?;
        let fraction = if curve[index] == curve[index + 1] {
            0.0
        } else {
            (curve[index] - gmid) / (curve[index] - curve[index + 1])
        };
        let vgs = self.vgs[index] + fraction * (self.vgs[index + 1] - self.vgs[index]);
        Ok(GmidPoint {
            vgs,
            id_w: self.at_log("id", l, vgs, vds, vsb)? / self.w,
            ft: self.at("ft", l, vgs, vds, vsb)?,
            gm_gds: self.at("gm_gds", l, vgs, vds, vsb)?,
        })
    }
}

/// The grid index below x and the fraction of the step to x. A point on the grid's last value
/// gives the step below it with fraction 1.
fn bracket(axis: &[f64], x: f64, name: &str, scale: f64, unit: &str) -> Result<(usize, f64)> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    let slack = 1e-9 * (last - first).abs().max(first.abs()).max(1e-12);
    if !x.is_finite() || x < first - slack || x > last + slack {
        bail!(
            "{name} {} {unit} is outside the table ({} to {} {unit})",
            x * scale,
            first * scale,
            last * scale
        );
    }
    if axis.len() == 1 {
        return Ok((0, 0.0));
    }
    let index = axis.partition_point(|&value| value <= x).clamp(1, axis.len() - 1) - 1;
    let fraction = ((x - axis[index]) / (axis[index + 1] - axis[index])).clamp(0.0, 1.0);
    Ok((index, fraction))
}

fn interpolate(brackets: &[(usize, f64); 4], value: impl Fn((usize, usize, usize, usize)) -> f64) -> f64 {
    let mut sum = 0.0;
    for corner in 0..16 {
        let mut weight = 1.0;
        let mut index = [0usize; 4];
        for axis in 0..4 {
            let (below, fraction) = brackets[axis];
            let upper = corner >> axis & 1 == 1;
            weight *= if upper { fraction } else { 1.0 - fraction };
            index[axis] = below + upper as usize;
        }
        if weight != 0.0 {
            sum += weight * value((index[0], index[1], index[2], index[3]));
        }
    }
    sum
}

/// Where the table of a device and corner lives under `out`.
pub fn table_path(out: &Path, kit: &Kit, device: &Device, corner: &Corner) -> PathBuf {
    out.join(kit.name).join(device.name).join(format!("{}.npz", corner.name()))
}

/// Sweeps and writes one table in its own run folder. Any table of the same name is removed
/// first, so a failed run leaves none behind.
pub fn make_one(kit: &Kit, device: &Device, corner: &Corner, library: &Path, grid: &Grid, out: &Path) -> Result<PathBuf> {
    let path = table_path(out, kit, device, corner);
    let context = || format!("{} {} at {}", kit.name, device.name, corner.name());
    let _ = fs::remove_file(&path);
    let folder = out.join("run").join(kit.name).join(device.name).join(corner.name());
    let _ = fs::remove_dir_all(&folder);
    spice::run(&folder, &sweep_deck(device, corner, library, grid)).with_context(context)?;
    let sweep = folder.join("sweep.txt");
    let columns = spice::read_wrdata(&sweep, &vectors(device, grid), grid.points()).with_context(context)?;
    let table = Table::from_sweep(device, corner, grid, &columns).with_context(context)?;
    fs::create_dir_all(path.parent().unwrap())?;
    table.write(&path).with_context(context)?;
    // the sweep's text is 30 MB a run; the deck and log stay
    let _ = fs::remove_file(&sweep);
    Ok(path)
}

/// Every table of the devices at the corners, `jobs` ngspice runs at a time. Fails if any run
/// fails, naming each.
pub fn make(kit: &Kit, devices: &[&Device], corners: &[Corner], out: &Path, jobs: usize, progress: &ProgressBar) -> Result<Vec<PathBuf>> {
    let library = kit.library(&pdk::pdk_root()?)?;
    spice::ngspice()?;
    let grid = Grid::standard();
    let work: Vec<(&Device, &Corner)> = devices.iter().flat_map(|device| corners.iter().map(move |corner| (*device, corner))).collect();
    let results = spice::pool(jobs, &work, progress, |(device, corner)| make_one(kit, device, corner, &library, &grid, out));
    let mut written = Vec::new();
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok(path) => written.push(path),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("{} of {} tables failed:\n{}", failures.len(), work.len(), failures.join("\n"));
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A table whose every value is a known function of its axes: id = 1e-6 (1 + L/um) VGS^2 +
    /// 1e-7 VDS + 1e-8 VSB, which the linear interpolation reproduces on the grid and between
    /// VDS and VSB points.
    fn synthetic() -> Table {
        let grid = Grid {
            w: 5e-6,
            l: vec![1e-6, 2e-6],
            vgs: vec![0.0, 0.5, 1.0, 1.5],
            vds: vec![0.5, 1.0],
            vsb: vec![0.0, 1.0],
        };
        let shape = (2, 4, 2, 2);
        let mut tables = BTreeMap::new();
        let id = Array4::from_shape_fn(shape, |(il, ivgs, ivds, ivsb)| {
            1e-6 * (1.0 + grid.l[il] * 1e6) * grid.vgs[ivgs].powi(2) + 1e-7 * grid.vds[ivds] + 1e-8 * grid.vsb[ivsb]
        });
        // a gm/ID curve that peaks at VGS = 0.5 V: 20, 25, 15, 8 /V
        let gmid = Array4::from_shape_fn(shape, |(_, ivgs, _, _)| [20.0, 25.0, 15.0, 8.0][ivgs]);
        for name in TABLES {
            tables.insert(name.to_string(), Array4::from_elem(shape, 1.0));
        }
        tables.insert("gm".to_string(), &gmid * &id);
        tables.insert("id".to_string(), id);
        tables.insert("gmid".to_string(), gmid);
        Table {
            device: "synthetic".to_string(),
            corner: "tt_27".to_string(),
            temp_c: 27.0,
            w: grid.w,
            l: grid.l,
            vgs: grid.vgs,
            vds: grid.vds,
            vsb: grid.vsb,
            tables,
        }
    }

    #[test]
    fn interpolation_between_points() {
        let table = synthetic();
        let hand = |l: f64, vgs: f64, vds: f64, vsb: f64| 1e-6 * (1.0 + l * 1e6) * vgs * vgs + 1e-7 * vds + 1e-8 * vsb;
        // on the grid, at the last point of every axis, and between VDS and VSB points
        for (l, vgs, vds, vsb) in [(1e-6, 0.5, 0.5, 0.0), (2e-6, 1.5, 1.0, 1.0), (1e-6, 1.0, 0.75, 0.25)] {
            let value = table.at("id", l, vgs, vds, vsb).unwrap();
            assert!((value - hand(l, vgs, vds, vsb)).abs() < 1e-15, "{value}");
        }
        // between VGS points the chord of VGS^2: at 0.75 V, (0.25 + 1) / 2 = 0.625 against 0.5625
        let value = table.at("id", 1e-6, 0.75, 0.5, 0.0).unwrap();
        assert!((value - (2e-6 * 0.625 + 0.5e-7)).abs() < 1e-15, "{value}");
        // halfway in L
        let value = table.at("id", 1.5e-6, 1.0, 0.5, 0.0).unwrap();
        assert!((value - (2.5e-6 + 0.5e-7)).abs() < 1e-15, "{value}");
    }

    #[test]
    fn log_interpolation() {
        let table = synthetic();
        // halfway between 0.5 V and 1 V the geometric mean of the two grid values
        let low = table.at("id", 1e-6, 0.5, 0.5, 0.0).unwrap();
        let high = table.at("id", 1e-6, 1.0, 0.5, 0.0).unwrap();
        let value = table.at_log("id", 1e-6, 0.75, 0.5, 0.0).unwrap();
        assert!((value / (low * high).sqrt() - 1.0).abs() < 1e-12);
    }

    #[test]
    fn outside_every_axis_fails() {
        let table = synthetic();
        let inside = (1e-6, 0.5, 0.5, 0.0);
        assert!(table.at("id", inside.0, inside.1, inside.2, inside.3).is_ok());
        let outside = [
            (0.99e-6, 0.5, 0.5, 0.0, "L"),
            (2.01e-6, 0.5, 0.5, 0.0, "L"),
            (1e-6, -0.01, 0.5, 0.0, "VGS"),
            (1e-6, 1.51, 0.5, 0.0, "VGS"),
            (1e-6, 0.5, 0.49, 0.0, "VDS"),
            (1e-6, 0.5, 1.01, 0.0, "VDS"),
            (1e-6, 0.5, 0.5, -0.01, "VSB"),
            (1e-6, 0.5, 0.5, 1.01, "VSB"),
            (1e-6, f64::NAN, 0.5, 0.0, "VGS"),
        ];
        for (l, vgs, vds, vsb, axis) in outside {
            let error = table.at("id", l, vgs, vds, vsb).unwrap_err().to_string();
            assert!(error.starts_with(axis) && error.contains("outside"), "{error}");
        }
        assert!(table.at("nosuch", inside.0, inside.1, inside.2, inside.3).is_err());
    }

    #[test]
    fn gmid_lookup() {
        let table = synthetic();
        // 20 /V falls between 25 at 0.5 V and 15 at 1 V, halfway: 0.75 V
        let point = table.by_gmid(1e-6, 20.0, 0.5, 0.0).unwrap();
        assert!((point.vgs - 0.75).abs() < 1e-12, "{}", point.vgs);
        let low = table.at("id", 1e-6, 0.5, 0.5, 0.0).unwrap();
        let high = table.at("id", 1e-6, 1.0, 0.5, 0.0).unwrap();
        assert!((point.id_w * 5e-6 / (low * high).sqrt() - 1.0).abs() < 1e-12);
        // 24 and 16 /V lie on either side of 20, in order
        let (steep, shallow) = (table.by_gmid(1e-6, 24.0, 0.5, 0.0).unwrap(), table.by_gmid(1e-6, 16.0, 0.5, 0.0).unwrap());
        assert!(steep.vgs < point.vgs && point.vgs < shallow.vgs);
        // the peak itself and the least value are inside; just past either is not
        assert!((table.by_gmid(1e-6, 25.0, 0.5, 0.0).unwrap().vgs - 0.5).abs() < 1e-12);
        assert!((table.by_gmid(1e-6, 8.0, 0.5, 0.0).unwrap().vgs - 1.5).abs() < 1e-12);
        assert!(table.by_gmid(1e-6, 25.01, 0.5, 0.0).unwrap_err().to_string().contains("above"));
        assert!(table.by_gmid(1e-6, 7.99, 0.5, 0.0).unwrap_err().to_string().contains("below"));
        assert!(table.by_gmid(2.5e-6, 20.0, 0.5, 0.0).is_err());
    }

    #[test]
    fn gmid_lookup_takes_the_crossing_nearest_strong_inversion() {
        let mut table = synthetic();
        // a rise in deep weak inversion and a second bump below threshold: 30, 17, 18.5, 10 /V
        let gmid = Array4::from_shape_fn((2, 4, 2, 2), |(_, ivgs, _, _)| [30.0, 17.0, 18.5, 10.0][ivgs]);
        table.tables.insert("gmid".to_string(), gmid);
        // 18 /V crosses three times; the answer lies between 1 V and 1.5 V
        let point = table.by_gmid(1e-6, 18.0, 0.5, 0.0).unwrap();
        assert!((point.vgs - (1.0 + 0.5 * 0.5 / 8.5)).abs() < 1e-12, "{}", point.vgs);
        // 25 /V only crosses in weak inversion, between 0 and 0.5 V
        let point = table.by_gmid(1e-6, 25.0, 0.5, 0.0).unwrap();
        assert!((point.vgs - 0.5 * 5.0 / 13.0).abs() < 1e-12, "{}", point.vgs);
        assert!(table.by_gmid(1e-6, 30.5, 0.5, 0.0).unwrap_err().to_string().contains("above"));
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("waspik-lut-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn write_and_read_back() {
        let folder = scratch("roundtrip");
        let table = synthetic();
        let path = folder.join("tt_27.npz");
        table.write(&path).unwrap();
        assert!(!folder.join("tt_27.npz.partial").exists());
        let back = Table::read(&path).unwrap();
        assert_eq!(back.corner, "tt_27");
        assert_eq!(back.vgs, table.vgs);
        assert_eq!(back.w, table.w);
        for name in TABLES {
            assert_eq!(back.tables[name], table.tables[name], "{name}");
        }
    }

    #[test]
    fn bad_files_fail() {
        let folder = scratch("bad");
        let missing = folder.join("missing.npz");
        assert!(Table::read(&missing).is_err());
        let garbled = folder.join("garbled.npz");
        fs::write(&garbled, b"PK\x03\x04 not a table").unwrap();
        assert!(Table::read(&garbled).is_err());
        // a table that lacks one of its arrays
        let mut table = synthetic();
        table.tables.remove("ft");
        let short = folder.join("short.npz");
        table.write(&short).unwrap();
        assert!(Table::read(&short).unwrap_err().to_string().contains("no table ft"));
        // a table whose values are not finite
        let mut table = synthetic();
        table.tables.get_mut("gm").unwrap()[(0, 0, 0, 0)] = f64::NAN;
        let nan = folder.join("nan.npz");
        table.write(&nan).unwrap();
        assert!(format!("{:#}", Table::read(&nan).unwrap_err()).contains("gm is NaN"));
    }

    #[test]
    fn sweep_order_is_checked() {
        let kit = &pdk::SKY130A;
        let device = kit.device("nfet_g5v0d10v5").unwrap();
        let corner = kit.corners()[1];
        let grid = Grid { w: 5e-6, l: vec![1e-6], vgs: vec![0.0, 0.5, 1.0], vds: vec![0.5, 1.0], vsb: vec![0.0] };
        let rows = grid.points();
        let mut columns = vec![vec![1e-6; rows]; vectors(device, &grid).len() + 1];
        columns[0] = vec![0.0, 0.5, 1.0, 0.0, 0.5, 1.0];
        columns[1] = vec![0.5, 0.5, 0.5, 1.0, 1.0, 1.0];
        // one distinct id per point, so that a swap of the axes would show
        let id_column = 2 + PROBED.iter().position(|name| *name == "id").unwrap();
        columns[id_column] = (0..rows).map(|row| (row + 1) as f64).collect();
        let table = Table::from_sweep(device, &corner, &grid, &columns).unwrap();
        // row 4 is VGS 0.5 V, VDS 1.0 V
        assert_eq!(table.tables["id"][(0, 1, 1, 0)], 5.0);
        assert_eq!(table.tables["id"][(0, 2, 0, 0)], 3.0);
        // the sweep stepped VDS inside VGS
        let mut swapped = columns.clone();
        swapped[0] = vec![0.0, 0.0, 0.5, 0.5, 1.0, 1.0];
        swapped[1] = vec![0.5, 1.0, 0.5, 1.0, 0.5, 1.0];
        assert!(Table::from_sweep(device, &corner, &grid, &swapped).unwrap_err().to_string().contains("row 1"));
        // a PMOS sweep is read in magnitudes, so its columns are negative
        let pfet = kit.device("pfet_g5v0d10v5").unwrap();
        let mut negative = vec![vec![1e-6; rows]; vectors(pfet, &grid).len() + 1];
        negative[0] = columns[0].iter().map(|v| -v).collect();
        negative[1] = columns[1].iter().map(|v| -v).collect();
        assert!(Table::from_sweep(pfet, &corner, &grid, &negative).is_ok());
        assert!(Table::from_sweep(pfet, &corner, &grid, &columns).is_err());
    }

    #[test]
    fn deck_of_a_pmos() {
        let kit = &pdk::SKY130A;
        let device = kit.device("pfet_g5v0d10v5").unwrap();
        let deck = sweep_deck(device, &kit.corners()[3], Path::new("/pdk/lib.spice"), &Grid::standard());
        assert!(deck.contains(".lib /pdk/lib.spice ss\n.temp -40\n"));
        let sweep = deck.lines().find(|line| line.starts_with("dc ")).unwrap();
        assert_eq!(sweep, "dc vgs -0 -3.3125 -0.025 vds -0.05 -3.3 -0.1");
        assert!(deck.contains("vb3 b3 0 1.5\n"));
        assert!(deck.contains("xl9b3 d g 0 b3 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8\n"));
        assert_eq!(deck.matches(" sky130_fd_pr__pfet_g5v0d10v5 ").count(), 40);
    }
}
