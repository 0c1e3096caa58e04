//! waspik layout-check on small GDS cells drawn here with gds21 and extracted by Magic, one case
//! just past each limit, and on the drawn ca and ctrl.
//!
//! The pair cells are named ca, or ctrl with drv in place of in, and hold one row of
//! pfet_g5v0d10v5 devices 3 um apart in an n-well tied to tail, with a p+ ring around it. The
//! array cells are named cf, an array of the sizing, and hold 6 by 4 cap_mim_m3_1 units 8 um
//! apart, the outer ring dummies on vss and two capacitors pa and qa in common centroid inside it.

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-layout-check-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs waspik layout-check on one cell of `gds_dir` with the committed sizing; returns the exit
/// status and stdout followed by stderr.
fn layout_check(gds_dir: &Path, cell: &str, environment: &[(&str, &str)]) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_waspik"));
    command.arg("layout-check").arg(cell).arg("--gds").arg(gds_dir).arg("--sizing").arg(root().join("sizing/gyro_10k.toml"));
    for (key, value) in environment {
        command.env(key, value);
    }
    let output = command.output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

fn passes(name: &str, library: &GdsLibrary, cell: &str) -> String {
    let folder = scratch(name);
    library.save(folder.join(format!("{cell}.gds"))).unwrap();
    let (success, text) = layout_check(&folder, cell, &[]);
    assert!(success, "{name}: the check failed\n{text}");
    assert!(text.contains(&format!("{cell}: pass")) && text.trim_end().ends_with(&format!("layout-check: pass ({cell})")), "{name}\n{text}");
    text
}

fn fails(name: &str, library: &GdsLibrary, cell: &str, says: &str) -> String {
    let folder = scratch(name);
    library.save(folder.join(format!("{cell}.gds"))).unwrap();
    let (success, text) = layout_check(&folder, cell, &[]);
    assert!(!success, "{name}: the check passed\n{text}");
    assert!(text.contains(says), "{name}: no {says:?} in\n{text}");
    assert!(text.trim_end().ends_with(&format!("layout-check: fail ({cell})")), "{name}: the last line is no fail\n{text}");
    text
}

const NWELL: (i16, i16) = (64, 20);
const DIFF: (i16, i16) = (65, 20);
const TAP: (i16, i16) = (65, 44);
const POLY: (i16, i16) = (66, 20);
const LICON: (i16, i16) = (66, 44);
const LI: (i16, i16) = (67, 20);
const MCON: (i16, i16) = (67, 44);
const MET1: (i16, i16) = (68, 20);
const MET3: (i16, i16) = (70, 20);
const VIA3: (i16, i16) = (70, 44);
const MET4: (i16, i16) = (71, 20);
const VIA4: (i16, i16) = (71, 44);
const MET5: (i16, i16) = (72, 20);
const HVI: (i16, i16) = (75, 20);
const CAPM: (i16, i16) = (89, 44);
const NSDM: (i16, i16) = (93, 44);
const PSDM: (i16, i16) = (94, 20);

/// Shapes of one cell, in nm.
struct Cell(GdsStruct);

impl Cell {
    fn new(name: &str) -> Cell {
        Cell(GdsStruct::new(name))
    }

    fn rect(&mut self, layer: (i16, i16), x1: i64, y1: i64, x2: i64, y2: i64) {
        let (x1, y1, x2, y2) = (x1 as i32, y1 as i32, x2 as i32, y2 as i32);
        let xy = GdsPoint::vec(&[(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]);
        self.0.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }));
    }

    fn square(&mut self, layer: (i16, i16), x: i64, y: i64, half: i64) {
        self.rect(layer, x - half, y - half, x + half, y + half);
    }

    /// A text on the layer's label datatype 5.
    fn label(&mut self, layer: (i16, i16), text: &str, x: i64, y: i64) {
        self.0.elems.push(GdsElement::GdsTextElem(GdsTextElem { string: text.to_string(), layer: layer.0, texttype: 5, xy: GdsPoint::new(x as i32, y as i32), ..Default::default() }));
    }

    fn place(&mut self, name: &str, x: i64, y: i64, angle: f64) {
        let strans = (angle != 0.0).then(|| GdsStrans { angle: Some(angle), ..Default::default() });
        self.0.elems.push(GdsElement::GdsStructRef(GdsStructRef { name: name.to_string(), xy: GdsPoint::new(x as i32, y as i32), strans, ..Default::default() }));
    }

    /// A ring 600 nm wide of p+ tap, psdm and li with its inner edge on the box, and a gap of
    /// `gap` (x from and to) in its bottom side.
    fn substrate_ring(&mut self, x1: i64, y1: i64, x2: i64, y2: i64, gap: Option<(i64, i64)>) {
        for layer in [TAP, PSDM, LI] {
            match gap {
                Some((g1, g2)) => {
                    self.rect(layer, x1 - 600, y1 - 600, g1, y1);
                    self.rect(layer, g2, y1 - 600, x2 + 600, y1);
                }
                None => self.rect(layer, x1 - 600, y1 - 600, x2 + 600, y1),
            }
            self.rect(layer, x1 - 600, y2, x2 + 600, y2 + 600);
            self.rect(layer, x1 - 600, y1 - 600, x1, y2 + 600);
            self.rect(layer, x2, y1 - 600, x2 + 600, y2 + 600);
        }
    }
}

fn library(cells: Vec<Cell>) -> GdsLibrary {
    let mut library = GdsLibrary::new("layout_check_case");
    library.structs = cells.into_iter().map(|cell| cell.0).collect();
    library
}

const PITCH: i64 = 3000;
const TAIL_Y: i64 = -2000;
const C1_Y: i64 = -3000;
const C2_Y: i64 = -4000;
const IN_Y: i64 = 2500;
const VCM_Y: i64 = 3500;

/// A pfet of 1 um by 0.5 um with its gate centred on the origin, contacts on source (left),
/// drain (right) and a poly pad above. Magic reads each cell of a GDS on its own, so the device
/// cell carries its own n-well and thick-oxide marker, as the PDK's generated cells do.
fn pfet() -> Cell {
    let mut cell = Cell::new("pfet");
    cell.rect(NWELL, -1100, -900, 1100, 1700);
    cell.rect(HVI, -1100, -900, 1100, 1700);
    cell.rect(DIFF, -750, -500, 750, 500);
    cell.rect(PSDM, -875, -625, 875, 625);
    cell.rect(POLY, -250, -800, 250, 1400);
    for (x, y) in [(-500, 0), (500, 0), (0, 1150)] {
        cell.square(LICON, x, y, 85);
    }
    cell.rect(LI, -600, -300, -400, 300);
    cell.rect(LI, 400, -300, 600, 300);
    cell.rect(LI, -150, 1000, 150, 1300);
    cell
}

/// li from a point down or up to a met1 bus, with the mcon on the bus.
fn strip(cell: &mut Cell, x: i64, from: i64, bus: i64) {
    if bus < from {
        cell.rect(LI, x - 100, bus - 150, x + 100, from);
    } else {
        cell.rect(LI, x - 100, from, x + 100, bus + 150);
    }
    cell.square(MCON, x, bus, 85);
}

/// The pair row from the left, D for a dummy on tail, A gated by in and B by vcm; `moves` shifts
/// device k by (dx, dy) nm.
fn pair(roles: &str, moves: &[(usize, i64, i64)], gap: bool) -> GdsLibrary {
    pair_cell("ca", "in", roles, moves, gap)
}

/// The pair row of `pair` in a cell of another name, with the A devices gated by `gate_a`.
fn pair_cell(cell: &str, gate_a: &str, roles: &str, moves: &[(usize, i64, i64)], gap: bool) -> GdsLibrary {
    let mut top = Cell::new(cell);
    let count = roles.len() as i64;
    let x_last = (count - 1) * PITCH;
    for (k, role) in roles.chars().enumerate() {
        let (dx, dy) = moves.iter().filter(|m| m.0 == k).map(|m| (m.1, m.2)).next().unwrap_or((0, 0));
        let (x, y) = (k as i64 * PITCH + dx, dy);
        top.place("pfet", x, y, 0.0);
        match role {
            'A' | 'B' => {
                strip(&mut top, x - 500, y, TAIL_Y);
                strip(&mut top, x + 500, y, if role == 'A' { C1_Y } else { C2_Y });
                strip(&mut top, x, y + 1150, if role == 'A' { IN_Y } else { VCM_Y });
            }
            'D' => {
                top.rect(LI, x - 600, y - 300, x + 600, y + 1300);
                strip(&mut top, x - 500, y, TAIL_Y);
            }
            other => panic!("no role {other}"),
        }
    }
    // the n-tap of the well, on tail
    top.rect(TAP, -2400, -400, -1600, 400);
    top.rect(NSDM, -2525, -525, -1475, 525);
    top.square(LICON, -2000, 0, 85);
    top.rect(LI, -2200, -300, -1800, 300);
    strip(&mut top, -2000, 0, TAIL_Y);
    top.rect(NWELL, -3000, -1500, x_last + 1500, 2000);
    for y in [TAIL_Y, C1_Y, C2_Y, IN_Y, VCM_Y] {
        top.rect(MET1, -3500, y - 200, x_last + 1500, y + 200);
    }
    top.label(MET1, gate_a, -3300, IN_Y);
    top.label(MET1, "vcm", -3300, VCM_Y);
    top.rect(HVI, -6000, -7000, x_last + 5000, 7000);
    top.substrate_ring(-5000, -5500, x_last + 4000, 5500, gap.then_some((4000, 5000)));
    top.label(LI, "vss", -5300, 0);
    library(vec![pfet(), top])
}

const UNIT_PITCH: i64 = 8000;
const COLUMNS: i64 = 6;
const ROWS: i64 = 4;
const BUS_Y: i64 = 12000;

/// An active unit: met3 bottom plate, capm, met4 over it with a via3 and a via4 at the centre.
fn unit() -> Cell {
    let mut cell = Cell::new("unit");
    cell.rect(MET3, -3000, -3000, 3000, 3000);
    cell.rect(CAPM, -2500, -2500, 2500, 2500);
    cell.rect(MET4, -2000, -2000, 2000, 2000);
    cell.square(VIA3, 0, 0, 100);
    cell
}

/// A dummy unit, the top plate tied to the bottom plate by a via3 outside the capm.
fn dummy() -> Cell {
    let mut cell = unit();
    cell.0.name = "dummy".to_string();
    cell.rect(MET4, 2000, -200, 2900, 200);
    cell.square(VIA3, 2750, 0, 100);
    cell
}

fn outer(column: i64, row: i64) -> bool {
    column == 0 || row == 0 || column == COLUMNS - 1 || row == ROWS - 1
}

/// The array of 6 by 4 positions; `missing` leaves one dummy out, `shift` moves the unit of pa
/// at column 4, row 1 by that many nm in x, and `ring` draws the guard ring.
fn array(missing: Option<(i64, i64)>, shift: i64, ring: bool) -> GdsLibrary {
    let mut top = Cell::new("cf");
    let pa = [(1, 1), (4, 1), (2, 2), (3, 2)];
    for row in 0..ROWS {
        for column in 0..COLUMNS {
            if missing == Some((column, row)) {
                continue;
            }
            let (mut x, y) = (column * UNIT_PITCH, row * UNIT_PITCH);
            if outer(column, row) {
                // the right column turned by 90 degrees, so that flattening turns its tab
                top.place("dummy", x, y, if column == COLUMNS - 1 { 90.0 } else { 0.0 });
                continue;
            }
            if (column, row) == (4, 1) {
                x += shift;
            }
            top.place("unit", x, y, 0.0);
            if pa.contains(&(column, row)) {
                top.square(VIA4, x, y, 400);
                top.square(MET5, x, y, 800);
                top.rect(MET5, x - 300, y.min(BUS_Y), x + 300, y.max(BUS_Y));
            } else {
                top.rect(MET4, x - 300, y.min(BUS_Y), x + 300, y.max(BUS_Y));
            }
        }
    }
    // the dummies joined on met3 around the ring, except beside the one left out
    for row in 0..ROWS {
        for column in 0..COLUMNS {
            let (x, y) = (column * UNIT_PITCH, row * UNIT_PITCH);
            let here = outer(column, row) && missing != Some((column, row));
            let right = outer(column + 1, row) && column + 1 < COLUMNS && missing != Some((column + 1, row));
            let up = outer(column, row + 1) && row + 1 < ROWS && missing != Some((column, row + 1));
            if here && right && (row == 0 || row == ROWS - 1) {
                top.rect(MET3, x + 3000, y - 500, x + UNIT_PITCH - 3000, y + 500);
            }
            if here && up && (column == 0 || column == COLUMNS - 1) {
                top.rect(MET3, x - 500, y + 3000, x + 500, y + UNIT_PITCH - 3000);
            }
        }
    }
    top.label(MET3, "vss", 0, 0);
    // the common bottom plate under the active units, and the buses of pa and qa between rows
    top.rect(MET3, UNIT_PITCH - 3000, UNIT_PITCH - 3000, 4 * UNIT_PITCH + 3000, 2 * UNIT_PITCH + 3000);
    top.label(MET3, "bot", UNIT_PITCH, BUS_Y);
    top.rect(MET5, UNIT_PITCH - 2500, BUS_Y - 300, 4 * UNIT_PITCH + 2500, BUS_Y + 300);
    top.rect(MET4, UNIT_PITCH - 2500, BUS_Y - 300, 4 * UNIT_PITCH + 2500, BUS_Y + 300);
    top.label(MET5, "pa", UNIT_PITCH, BUS_Y);
    top.label(MET4, "qa", 4 * UNIT_PITCH, BUS_Y);
    if ring {
        top.substrate_ring(-5000, -5000, (COLUMNS - 1) * UNIT_PITCH + 5000, (ROWS - 1) * UNIT_PITCH + 5000, None);
    }
    library(vec![unit(), dummy(), top])
}

#[test]
fn drawn_ca_passes() {
    let gds = root().join("build/gds");
    assert!(gds.join("ca.gds").is_file(), "build/gds/ca.gds is missing: run make layout before cargo test");
    let (success, text) = layout_check(&gds, "ca", &[]);
    assert!(success, "the drawn ca fails its layout check\n{text}");
    assert!(text.contains("from the left: D A B B A A B B A D K J J K D"), "{text}");
    assert!(text.contains("guard ring: closed"), "{text}");
}

#[test]
fn drawn_ctrl_passes() {
    let gds = root().join("build/gds");
    assert!(gds.join("ctrl.gds").is_file(), "build/gds/ctrl.gds is missing: run make layout before cargo test");
    let (success, text) = layout_check(&gds, "ctrl", &[]);
    assert!(success, "the drawn ctrl fails its layout check\n{text}");
    assert!(text.contains("from the left: D A B B A D"), "{text}");
    assert!(text.contains("guard ring: closed"), "{text}");
    assert!(text.contains("centroid of A (drv) against B (vcm)"), "{text}");
}

#[test]
fn tiled_arrays_pass() {
    let gds = root().join("build/gds");
    let sizing: toml::Table = toml::from_str(&std::fs::read_to_string(root().join("sizing/gyro_10k.toml")).unwrap()).unwrap();
    let arrays: Vec<&String> = sizing["caparray"].as_table().unwrap().keys().collect();
    assert!(!arrays.is_empty(), "no [caparray.*] in sizing/gyro_10k.toml");
    for array in arrays {
        assert!(gds.join(format!("{array}.gds")).is_file(), "build/gds/{array}.gds is missing: run make layout before cargo test");
        let (success, text) = layout_check(&gds, array, &[]);
        assert!(success, "the tiled {array} fails its layout check\n{text}");
    }
}

#[test]
fn pair_in_common_centroid_passes() {
    let text = passes("pair", &pair("DABBAD", &[], false), "ca");
    assert!(text.contains("from the left: D A B B A D"), "{text}");
    assert!(text.contains("left end: dummy") && text.contains("right end: dummy"), "{text}");
    assert!(text.contains("guard ring: closed"), "{text}");
    assert!(text.contains("0.000 um in x, 0.000 um in y"), "{text}");
}

#[test]
fn pair_centroid_past_the_limit_in_x_fails_in_both_orders() {
    // moving one of two A devices by 0.22 um moves the A centroid by 0.11 um
    let text = fails("pair-a-right", &pair("DABBAD", &[(4, 220, 0)], false), "ca", "input pair centroid error 0.110 um in x exceeds 0.1 um");
    assert!(text.contains("A at x 7.610"), "{text}");
    let text = fails("pair-a-left", &pair("DABBAD", &[(1, -220, 0)], false), "ca", "input pair centroid error 0.110 um in x exceeds 0.1 um");
    assert!(text.contains("A at x 7.390"), "{text}");
}

#[test]
fn pair_centroid_within_the_limit_in_x_passes_in_both_orders() {
    passes("pair-a-right-within", &pair("DABBAD", &[(4, 180, 0)], false), "ca");
    let text = passes("pair-a-left-within", &pair("DABBAD", &[(1, -180, 0)], false), "ca");
    assert!(text.contains("0.090 um in x"), "{text}");
}

#[test]
fn pair_centroid_past_the_limit_in_y_fails_in_both_orders() {
    fails("pair-a-above", &pair("DABBAD", &[(4, 0, 220)], false), "ca", "input pair centroid error 0.110 um in y exceeds 0.1 um");
    fails("pair-a-below", &pair("DABBAD", &[(1, 0, -220)], false), "ca", "input pair centroid error 0.110 um in y exceeds 0.1 um");
    let text = passes("pair-a-above-within", &pair("DABBAD", &[(4, 0, 180)], false), "ca");
    assert!(text.contains("0.090 um in y"), "{text}");
}

#[test]
fn pair_out_of_centroid_fails_with_b_left_of_a() {
    let text = fails("pair-swapped", &pair("DBABAD", &[], false), "ca", "input pair centroid error 3.000 um in x exceeds 0.1 um");
    assert!(text.contains("from the left: D B A B A D"), "{text}");
}

#[test]
fn pair_without_its_left_dummy_fails() {
    let text = fails("pair-no-left", &pair("ABBAD", &[], false), "ca", "lacks its left dummy");
    assert!(text.contains("left end: no dummy, A") && text.contains("right end: dummy"), "{text}");
}

#[test]
fn pair_without_its_right_dummy_fails() {
    let text = fails("pair-no-right", &pair("DABBA", &[], false), "ca", "lacks its right dummy");
    assert!(text.contains("right end: no dummy, A") && text.contains("left end: dummy"), "{text}");
}

#[test]
fn pair_ring_with_one_gap_fails() {
    // the bottom side of the ring is open from x 4 to 5 um, at y -6.1 to -5.5 um
    fails("pair-ring-gap", &pair("DABBAD", &[], true), "ca", "input pair guard ring: open on its bottom side at x 4.000 to 5.000 um, y -6.100 to -5.500 um");
}

#[test]
fn ctrl_pair_on_drv_and_vcm_passes() {
    let text = passes("ctrl-pair", &pair_cell("ctrl", "drv", "DABBAD", &[], false), "ctrl");
    assert!(text.contains("centroid of A (drv) against B (vcm): 0.000 um in x, 0.000 um in y"), "{text}");
}

#[test]
fn ctrl_pair_out_of_centroid_fails() {
    fails("ctrl-pair-swapped", &pair_cell("ctrl", "drv", "DBABAD", &[], false), "ctrl", "input pair centroid error 3.000 um in x exceeds 0.1 um");
    fails("ctrl-pair-a-right", &pair_cell("ctrl", "drv", "DABBAD", &[(4, 220, 0)], false), "ctrl", "input pair centroid error 0.110 um in x exceeds 0.1 um");
}

#[test]
fn ctrl_pair_gated_by_in_fails() {
    // ctrl's pair is gated by drv, so a pair on ca's input net is no pair of ctrl
    fails("ctrl-pair-on-in", &pair_cell("ctrl", "in", "DABBAD", &[], false), "ctrl", "no input pair, no well holds devices gated by drv and by vcm");
}

#[test]
fn array_with_its_ring_of_dummies_passes() {
    let text = passes("array", &array(None, 0, true), "cf");
    assert!(text.contains("6 columns by 4 rows"), "{text}");
    assert!(text.contains("ring of dummy units: 16 of 16 outer positions hold a unit with both plates on vss"), "{text}");
    assert!(text.contains("guard ring: closed"), "{text}");
    assert!(text.contains("capacitor pa to bot, 4 units: centroid error 0.000 um in x, 0.000 um in y"), "{text}");
    assert!(text.contains("capacitor qa to bot, 4 units: centroid error 0.000 um in x, 0.000 um in y"), "{text}");
}

#[test]
fn array_missing_one_dummy_unit_fails() {
    fails("array-missing-dummy", &array(Some((2, 0)), 0, true), "cf", "array cf ring of dummy units: column 2 row 0 (x 16.000 um, y 0.000 um) holds no unit");
}

#[test]
fn array_without_its_guard_ring_fails() {
    fails("array-no-ring", &array(None, 0, false), "cf", "array cf guard ring: missing");
}

#[test]
fn array_centroid_past_the_limit_fails_in_both_orders() {
    // moving one of four pa units by 0.88 um moves pa by 0.22 um and the eight active units by
    // 0.11 um, so that pa and qa are each 0.11 um from the centre
    let text = fails("array-right", &array(None, 880, true), "cf", "array cf capacitor pa to bot centroid error 0.110 um in x exceeds 0.1 um");
    assert!(text.contains("array cf capacitor qa to bot centroid error 0.110 um in x exceeds 0.1 um"), "{text}");
    fails("array-left", &array(None, -880, true), "cf", "array cf capacitor pa to bot centroid error 0.110 um in x exceeds 0.1 um");
}

#[test]
fn array_centroid_within_the_limit_passes() {
    let text = passes("array-within", &array(None, 720, true), "cf");
    assert!(text.contains("capacitor pa to bot, 4 units: centroid error 0.090 um in x"), "{text}");
}

/// The pair cell with the array placed above it, as ca places cf.
fn pair_with_array(missing: Option<(i64, i64)>) -> GdsLibrary {
    let mut library = pair("DABBAD", &[], false);
    let mut array = array(missing, 0, true);
    library.structs[1].elems.push(GdsElement::GdsStructRef(GdsStructRef { name: "cf".to_string(), xy: GdsPoint::new(0, 20000), ..Default::default() }));
    library.structs.append(&mut array.structs);
    library
}

#[test]
fn array_placed_in_the_pair_cell_is_checked() {
    let text = passes("pair-with-array", &pair_with_array(None), "ca");
    assert!(text.contains("ca: array cf placed at") && text.contains("16 of 16 outer positions"), "{text}");
    fails("pair-with-array-missing-dummy", &pair_with_array(Some((0, 2))), "ca", "array cf ring of dummy units: column 0 row 2 (x 0.000 um, y 36.000 um) holds no unit");
}

#[test]
fn missing_gds_fails() {
    let folder = scratch("missing");
    let (success, text) = layout_check(&folder, "ca", &[]);
    assert!(!success && text.contains("ca: cannot be checked: no GDS") && text.trim_end().ends_with("layout-check: fail (ca)"), "{text}");
}

#[test]
fn garbled_gds_fails() {
    let folder = scratch("garbled");
    std::fs::write(folder.join("ca.gds"), "this is not a GDS stream\n").unwrap();
    let (success, text) = layout_check(&folder, "ca", &[]);
    assert!(!success && text.contains("is not a readable GDS"), "{text}");

    // a GDS cut off in the middle of its records
    let whole = folder.join("whole.gds");
    pair("DABBAD", &[], false).save(&whole).unwrap();
    let bytes = std::fs::read(&whole).unwrap();
    std::fs::write(folder.join("ca.gds"), &bytes[..bytes.len() / 2]).unwrap();
    let (success, text) = layout_check(&folder, "ca", &[]);
    assert!(!success && text.contains("is not a readable GDS"), "{text}");
}

#[test]
fn cell_missing_from_its_gds_fails() {
    let folder = scratch("other-cell");
    let mut other = pair("DABBAD", &[], false);
    other.structs[1].name = "other".to_string();
    other.save(folder.join("ca.gds")).unwrap();
    let (success, text) = layout_check(&folder, "ca", &[]);
    assert!(!success && text.contains("holds no cell ca"), "{text}");
}

#[test]
fn cell_without_a_known_structure_fails() {
    let folder = scratch("unknown");
    pair("DABBAD", &[], false).save(folder.join("gain.gds")).unwrap();
    let (success, text) = layout_check(&folder, "gain", &[]);
    assert!(!success && text.contains("no structure of gain is known"), "{text}");
}

#[test]
fn extraction_that_cannot_run_fails() {
    let folder = scratch("no-magicrc");
    pair("DABBAD", &[], false).save(folder.join("ca.gds")).unwrap();
    let pdk = scratch("no-magicrc-pdk");
    let (success, text) = layout_check(&folder, "ca", &[("PDK_ROOT", pdk.to_str().unwrap())]);
    assert!(!success && text.contains("no Magic startup file"), "{text}");
    let (success, text) = layout_check(&folder, "ca", &[("PATH", "/nonexistent")]);
    assert!(!success && text.contains("magic is not on PATH"), "{text}");

    // a Magic that fails, and one that stops at once without a word
    for (name, body, says) in [("magic-fails", "exit 3", "Magic failed on ca"), ("magic-silent", "exit 0", "Magic stopped before the end")] {
        let bin = scratch(name);
        let stub = bin.join("magic");
        std::fs::write(&stub, format!("#!/bin/sh\n{body}\n")).unwrap();
        std::fs::set_permissions(&stub, std::fs::Permissions::from_mode(0o755)).unwrap();
        let (success, text) = layout_check(&folder, "ca", &[("PATH", bin.to_str().unwrap())]);
        assert!(!success && text.contains(says) && text.trim_end().ends_with("layout-check: fail (ca)"), "{name}\n{text}");
    }
}

#[test]
fn missing_sizing_fails() {
    let folder = scratch("no-sizing");
    pair("DABBAD", &[], false).save(folder.join("ca.gds")).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_waspik"))
        .args(["layout-check", "ca", "--gds"])
        .arg(&folder)
        .arg("--sizing")
        .arg(folder.join("none.toml"))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && text.contains("cannot read the sizing"), "{text}");
}
