//! Explored arrays of `waspik tile caparray`: a named grid keeps the sizing's capacitance with a
//! unit side from the kit's law, a grid that cannot hold the capacitors names grids that can, and
//! an explored run writes only under build/, outside the folders of the signed-off build.

use gds21::{GdsElement, GdsLibrary};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use waspik::pdk;
use waspik::tile::{Layer, MimModel};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A scratch folder under build/, the only place where an explored run may write.
fn scratch(name: &str) -> PathBuf {
    let folder = root().join("build/test").join(format!("tile-explore-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder).into_iter().flatten().flatten().map(|entry| entry.path()).collect();
    files.sort();
    files
}

struct Run {
    success: bool,
    stdout: String,
    stderr: String,
}

fn waspik(arguments: &[&str]) -> Run {
    let output = Command::new(env!("CARGO_BIN_EXE_waspik")).current_dir(root()).args(arguments).output().unwrap();
    Run { success: output.status.success(), stdout: String::from_utf8_lossy(&output.stdout).to_string(), stderr: String::from_utf8_lossy(&output.stderr).to_string() }
}

/// waspik tile caparray with its three files in a scratch folder under build/.
fn tile(name: &str, arguments: &[&str]) -> (Run, PathBuf) {
    let folder = scratch(name);
    let text = folder.to_str().unwrap().to_string();
    let mut all = vec!["tile", "caparray"];
    all.extend_from_slice(arguments);
    all.extend(["--gds", &text, "--lef", &text, "--report", &text]);
    let run = waspik(&all);
    println!("{name}:\n{}{}", run.stdout, run.stderr);
    (run, folder)
}

fn fails(name: &str, arguments: &[&str], says: &[&str]) -> String {
    let (run, folder) = tile(name, arguments);
    assert!(!run.success, "{name}: exit 0");
    for words in says {
        assert!(run.stderr.contains(words), "{name}: {:?} does not say {words:?}", run.stderr);
    }
    assert!(files_under(&folder).is_empty(), "{name}: wrote {:?}", files_under(&folder));
    run.stderr
}

fn model() -> MimModel {
    MimModel::read(&pdk::pdk_root().unwrap(), "tt").unwrap()
}

/// The side in nm that count units need to hold the capacitance of `units` units of `side_um`, by
/// C = carea (w + dw)^2, on the 5 nm grid.
fn side_for(side_um: f64, units: u32, count: u32) -> i64 {
    let model = model();
    let um = (side_um + model.dw) * (units as f64 / count as f64).sqrt() - model.dw;
    (um * 1000.0 / 5.0).round() as i64 * 5
}

/// One capacitor's row of the report: units, C at tt in pF, the sizing's units, the sizing's C in
/// pF and the deviation in %.
#[derive(Debug)]
struct Row {
    units: u32,
    pf: f64,
    sizing_units: u32,
    sizing_pf: f64,
    deviation_pct: f64,
}

fn row(report: &str, capacitor: &str) -> Row {
    let line = report
        .lines()
        .find(|line| line.split_whitespace().next() == Some(capacitor) && line.split_whitespace().count() == 8)
        .unwrap_or_else(|| panic!("no row of 8 fields for {capacitor} in the report:\n{report}"));
    let fields: Vec<&str> = line.split_whitespace().collect();
    let number = |index: usize| fields[index].parse::<f64>().unwrap_or_else(|_| panic!("{line:?}: field {index} is not a number"));
    Row { units: number(1) as u32, pf: number(2), sizing_units: number(3) as u32, sizing_pf: number(4), deviation_pct: number(5) }
}

/// The unit side in nm from the report's first line, "CELL: N units of S um, ...".
fn printed_side(report: &str) -> i64 {
    let first = report.lines().next().unwrap_or_default();
    let side = first.split(" units of ").nth(1).and_then(|rest| rest.split(" um").next()).unwrap_or_else(|| panic!("no side in {first:?}"));
    (side.parse::<f64>().unwrap() * 1000.0).round() as i64
}

/// The capm shapes of the GDS, each as its width and height in nm.
fn capm(path: &Path, cell: &str) -> Vec<(i32, i32)> {
    let library = GdsLibrary::load(path).unwrap_or_else(|error| panic!("{}: {error:?}", path.display()));
    let top = library.structs.iter().find(|found| found.name == cell).unwrap();
    top.elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(boundary) if (boundary.layer, boundary.datatype) == Layer::Capm.gds() => {
                let xs: Vec<i32> = boundary.xy.iter().map(|point| point.x).collect();
                let ys: Vec<i32> = boundary.xy.iter().map(|point| point.y).collect();
                Some((xs.iter().max().unwrap() - xs.iter().min().unwrap(), ys.iter().max().unwrap() - ys.iter().min().unwrap()))
            }
            _ => None,
        })
        .collect()
}

/// The largest deviation in % that rounding the side to the 5 nm grid can cause: C goes with
/// (w + dw)^2, and the side moves by 2.5 nm at most. The report prints C to 0.1 fF.
fn rounding_pct(side_nm: i64, pf: f64) -> f64 {
    100.0 * 2.0 * 0.0025 / (side_nm as f64 / 1000.0 + model().dw) + 100.0 * 2.0 * 0.00005 / pf
}

#[test]
fn c1_on_four_by_four_keeps_the_sizing_capacitance() {
    let (run, folder) = tile("c1_4x4", &["--cell", "c1", "--units", "4x4", "--pattern", "centroid", "--dummies", "1"]);
    assert!(run.success, "{}", run.stderr);
    let side = side_for(7.75, 49, 16);
    assert_eq!(printed_side(&run.stdout), side, "the printed unit side");
    assert!(run.stdout.contains("sizing: 49 units of 7.75 um"), "the report names the sizing's units and side");
    let c1 = row(&run.stdout, "c1");
    println!("side {side} nm, {c1:?}");
    assert_eq!((c1.units, c1.sizing_units), (16, 49));
    let model = model();
    let sizing_pf = 49.0 * model.unit(7.75, 7.75) * 1e12;
    assert!((c1.sizing_pf - sizing_pf).abs() < 1e-4, "the sizing's C {} pF against {sizing_pf} pF", c1.sizing_pf);
    let drawn_pf = 16.0 * model.unit(side as f64 / 1000.0, side as f64 / 1000.0) * 1e12;
    assert!((c1.pf - drawn_pf).abs() < 1e-4, "the drawn C {} pF against {drawn_pf} pF", c1.pf);
    assert!(c1.deviation_pct.abs() <= rounding_pct(side, c1.pf), "deviation {} % beyond the grid's rounding", c1.deviation_pct);
    assert!((c1.deviation_pct - 100.0 * (c1.pf / c1.sizing_pf - 1.0)).abs() < 0.01, "deviation {} % is not C against the sizing's", c1.deviation_pct);

    // the GDS holds 6 x 6 units of the printed side, the grid and its ring
    let shapes = capm(&folder.join("c1.gds"), "c1");
    assert_eq!(shapes.len(), 36);
    assert!(shapes.iter().all(|shape| *shape == (side as i32, side as i32)), "{shapes:?}");
    assert_eq!(files_under(&folder).len(), 3, "{:?}", files_under(&folder));
}

#[test]
fn cf_on_grids_of_fewer_places_than_its_units() {
    for (grid, count) in [("2x2", 4), ("4x1", 4), ("3x1", 3)] {
        let (run, folder) = tile(&format!("cf_{grid}"), &["--cell", "cf", "--units", grid]);
        assert!(run.success, "{grid}: {}", run.stderr);
        let side = side_for(9.56, 5, count);
        assert_eq!(printed_side(&run.stdout), side, "{grid}");
        let cf = row(&run.stdout, "cf");
        assert_eq!(cf.units, count);
        assert!(cf.deviation_pct.abs() <= rounding_pct(side, cf.pf), "{grid}: {cf:?}");
        let (columns, rows): (usize, usize) = grid.split_once('x').map(|(c, r)| (c.parse().unwrap(), r.parse().unwrap())).unwrap();
        assert_eq!(capm(&folder.join("cf.gds"), "cf").len(), (columns + 2) * (rows + 2), "{grid}");
    }
}

#[test]
fn two_capacitors_on_grids_that_keep_their_ratio() {
    let cases = [
        ("pair", "5x2", "centroid", [("ca", 5), ("cb", 5)], 7.75, 16),
        ("uneven", "8x4", "centroid", [("big", 18), ("small", 14)], 9.56, 16),
        ("uneven", "4x8", "interdigitated", [("big", 18), ("small", 14)], 9.56, 16),
        ("uneven", "8x2", "plain", [("big", 9), ("small", 7)], 9.56, 16),
    ];
    for (cell, grid, pattern, counts, sizing_side, sizing_units) in cases {
        let (run, folder) = tile(&format!("{cell}_{grid}_{pattern}"), &["--cell", cell, "--units", grid, "--pattern", pattern, "--sizing", "tests/cases/tile_two.toml"]);
        assert!(run.success, "{cell} on {grid}: {}", run.stderr);
        let count: u32 = counts.iter().map(|(_, units)| units).sum();
        let side = side_for(sizing_side, sizing_units, count);
        assert_eq!(printed_side(&run.stdout), side, "{cell} on {grid}");
        let mut ratios = Vec::new();
        for (capacitor, units) in counts {
            let found = row(&run.stdout, capacitor);
            assert_eq!(found.units, units, "{cell} on {grid}: {capacitor}");
            assert!(found.deviation_pct.abs() <= rounding_pct(side, found.pf), "{cell} on {grid}: {capacitor} {found:?}");
            ratios.push(found.pf / found.sizing_pf);
        }
        // both capacitors move by the same factor, so their ratio is the sizing's
        assert!((ratios[0] - ratios[1]).abs() < 1e-3, "{cell} on {grid}: {ratios:?}");
        let shapes = capm(&folder.join(format!("{cell}.gds")), cell);
        assert!(shapes.iter().all(|shape| *shape == (side as i32, side as i32)), "{cell} on {grid}");
    }
}

/// The grids that an error names, each as COLUMNSxROWS with the unit side after it.
fn named_grids(error: &str) -> Vec<String> {
    let list = error.split("grids that fit").nth(1).unwrap_or_else(|| panic!("{error:?} names no grids that fit"));
    list.split(|c: char| c.is_whitespace() || c == ',' || c == ':' || c == ';')
        .filter(|word| {
            let parts: Vec<&str> = word.split('x').collect();
            parts.len() == 2 && parts.iter().all(|part| !part.is_empty() && part.chars().all(|c| c.is_ascii_digit()))
        })
        .map(str::to_string)
        .collect()
}

/// Every grid that the error names tiles, and none of them is the one asked for.
fn named_grids_tile(cell: &str, sizing: &str, asked: &str, error: &str, nearest: &str) {
    let grids = named_grids(error);
    println!("{cell} on {asked}: named {grids:?}");
    assert!(!grids.is_empty() && grids.len() <= 6, "{cell} on {asked}: {grids:?} is not a handful");
    assert_eq!(grids[0], nearest, "{cell} on {asked}: the nearest grid first");
    assert!(!grids.contains(&asked.to_string()));
    for grid in &grids {
        let (run, _) = tile(&format!("{cell}_named_{grid}"), &["--cell", cell, "--units", grid, "--sizing", sizing]);
        assert!(run.success, "{cell} on {grid}, named by the error: {}", run.stderr);
    }
}

#[test]
fn grids_that_cannot_hold_the_capacitors_name_grids_that_can() {
    let two = "tests/cases/tile_two.toml";
    // 9 to 7 in whole units needs a multiple of 16 units
    let error = fails("uneven_5x5", &["--cell", "uneven", "--units", "5x5", "--sizing", two], &["--units 5x5", "multiple of 16", "grids that fit"]);
    named_grids_tile("uneven", two, "5x5", &error, "8x4");
    fails("uneven_4x3", &["--cell", "uneven", "--units", "4x3", "--sizing", two], &["multiple of 16"]);
    // 8 and 8 need an even count
    let error = fails("pair_3x3", &["--cell", "pair", "--units", "3x3", "--sizing", two], &["multiple of 2", "grids that fit"]);
    named_grids_tile("pair", two, "3x3", &error, "4x2");
    // c1 on one unit needs a side far past 30 um
    let error = fails("c1_1x1", &["--cell", "c1", "--units", "1x1"], &["outside the 2 to 30 um", "grids that fit"]);
    named_grids_tile("c1", "sizing/gyro_10k.toml", "1x1", &error, "2x2");
}

#[test]
fn sides_just_inside_and_past_the_kit_limits() {
    let limits = "tests/cases/tile_limits.toml";
    for (cell, grid, side) in [("wide_in", "1x1", 30000), ("narrow_in", "2x2", 2000)] {
        let (run, folder) = tile(cell, &["--cell", cell, "--units", grid, "--sizing", limits]);
        assert!(run.success, "{cell} on {grid}: {}", run.stderr);
        assert_eq!(printed_side(&run.stdout), side, "{cell} on {grid}");
        assert!(capm(&folder.join(format!("{cell}.gds")), cell).iter().all(|shape| *shape == (side as i32, side as i32)));
    }
    let error = fails("wide_out", &["--cell", "wide_out", "--units", "1x1", "--sizing", limits], &["30.01 um", "outside the 2 to 30 um"]);
    named_grids_tile("wide_out", limits, "1x1", &error, "2x1");
    let error = fails("narrow_out", &["--cell", "narrow_out", "--units", "2x2", "--sizing", limits], &["1.995 um", "outside the 2 to 30 um"]);
    named_grids_tile("narrow_out", limits, "2x2", &error, "3x1");
}

/// The bytes of every file in the folders that the signed-off build owns, by path.
fn signed_off_files() -> BTreeMap<PathBuf, Vec<u8>> {
    ["lef", "netlist", "sizing", "build/lef", "build/gds", "build/tile", "build/net"]
        .iter()
        .flat_map(|folder| files_under(&root().join(folder)))
        .map(|path| {
            let bytes = std::fs::read(&path).unwrap();
            (path, bytes)
        })
        .collect()
}

#[test]
fn an_explored_run_writes_under_build_explore_and_leaves_the_signed_off_files_alone() {
    let before = signed_off_files();
    assert!(before.keys().any(|path| path.ends_with("lef/c1.lef")), "no committed lef/c1.lef");
    for (name, arguments) in [
        ("rings", vec!["--cell", "c1", "--dummies", "2"]),
        ("pattern", vec!["--cell", "c1", "--pattern", "plain"]),
        ("sizing", vec!["--cell", "pair", "--sizing", "tests/cases/tile_two.toml"]),
        ("grid", vec!["--cell", "c1", "--units", "4x4"]),
    ] {
        let mut all = vec!["tile", "caparray"];
        all.extend(arguments.iter().copied());
        let run = waspik(&all);
        println!("{name}: {}{}", run.stdout, run.stderr);
        assert!(run.success, "{name}: {}", run.stderr);
        let cell = arguments[1];
        for (folder, extension) in [("gds", "gds"), ("lef", "lef"), ("tile", "txt")] {
            let path = format!("build/explore/{folder}/{cell}.{extension}");
            assert!(run.stdout.contains(&format!("tile: wrote {path}")), "{name}: {path} not written");
            assert!(root().join(&path).is_file(), "{name}: no {path}");
        }
        let after = signed_off_files();
        for (path, bytes) in &before {
            assert!(after.get(path) == Some(bytes), "{name}: {} changed", path.display());
        }
        assert_eq!(before.len(), after.len(), "{name}: files came or went in the signed-off folders");
    }
}

#[test]
fn an_explored_run_into_the_signed_off_folders_is_refused() {
    let before = signed_off_files();
    let outside = std::env::temp_dir().join(format!("waspik-tile-explore-{}", std::process::id()));
    let outside = outside.to_str().unwrap();
    for (flag, folder, says) in [
        ("--lef", "lef", "writes only under build/"),
        ("--lef", "netlist/../lef", "writes only under build/"),
        ("--gds", outside, "writes only under build/"),
        ("--report", "build/../doc", "writes only under build/"),
        ("--lef", "build/lef", "build/lef holds the signed-off build"),
        ("--gds", "./build/gds", "build/gds holds the signed-off build"),
        ("--report", "build/tile", "build/tile holds the signed-off build"),
    ] {
        let run = waspik(&["tile", "caparray", "--cell", "c1", "--units", "4x4", flag, folder]);
        println!("{flag} {folder}: {}", run.stderr.trim());
        assert!(!run.success, "{flag} {folder}: exit 0");
        assert!(run.stderr.contains(flag) && run.stderr.contains(says), "{flag} {folder}: {:?} does not say {says:?}", run.stderr);
        assert!(run.stderr.contains("--units 4x4"), "{flag} {folder}: the error does not name what was explored");
    }
    assert!(!Path::new(outside).exists(), "{outside} was made");
    assert!(before == signed_off_files(), "a refused run changed the signed-off files");
}

#[test]
fn the_lef_names_the_command_and_a_run_as_sized_keeps_the_committed_lef() {
    let (run, folder) = tile("named", &["--cell", "c1", "--units", "4x4", "--dummies", "2"]);
    assert!(run.success, "{}", run.stderr);
    let lef = std::fs::read_to_string(folder.join("c1.lef")).unwrap();
    assert!(lef.starts_with("# Generated by `waspik tile caparray --cell c1 --units 4x4 --dummies 2`;"), "{}", lef.lines().next().unwrap_or_default());

    // options that repeat the sizing's choices draw the signed-off array
    let (run, folder) = tile("as_sized", &["--cell", "c2", "--units", "2x2", "--pattern", "centroid", "--dummies", "1"]);
    assert!(run.success, "{}", run.stderr);
    assert_eq!(std::fs::read_to_string(folder.join("c2.lef")).unwrap(), std::fs::read_to_string(root().join("lef/c2.lef")).unwrap());
    let c2 = row(&run.stdout, "c2");
    assert_eq!((c2.units, c2.sizing_units), (4, 4));
    assert!(c2.deviation_pct.abs() < 1e-9, "{c2:?}");
}

#[test]
fn missing_and_garbled_inputs_with_a_grid_fail() {
    fails("missing", &["--cell", "c1", "--units", "4x4", "--sizing", "tests/cases/no_such_sizing.toml"], &["cannot read the sizing"]);
    fails("garbled", &["--cell", "cf", "--units", "4x4", "--sizing", "tests/cases/tile_garbled.toml"], &["is not a readable sizing"]);
    fails("unknown", &["--cell", "nope", "--units", "4x4"], &["no [caparray.nope]"]);
    fails("three numbers", &["--cell", "c1", "--units", "4x4x2"], &["is not COLUMNSxROWS"]);
    fails("pattern", &["--cell", "c1", "--units", "4x4", "--pattern", "spiral"], &["unknown pattern"]);
    let (run, folder) = {
        let folder = scratch("no_pdk");
        let text = folder.to_str().unwrap().to_string();
        let output = Command::new(env!("CARGO_BIN_EXE_waspik"))
            .current_dir(root())
            .args(["tile", "caparray", "--cell", "c1", "--units", "4x4", "--gds", &text, "--lef", &text, "--report", &text])
            .env_remove("PDK_ROOT")
            .output()
            .unwrap();
        (output, folder)
    };
    assert!(!run.status.success() && String::from_utf8_lossy(&run.stderr).contains("PDK_ROOT"));
    assert!(files_under(&folder).is_empty());
}
