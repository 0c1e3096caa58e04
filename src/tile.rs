//! The unit-capacitor array compiler.

use crate::pdk;
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint,
    LefPort, LefShape,
};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Component, Path, PathBuf};

/// Options of `waspik tile caparray`; a field left as None comes from the sizing.
#[derive(Debug, Clone, Default)]
pub struct CapArrayOptions {
    pub cell: String,
    pub units: Option<(u32, u32)>,
    pub pattern: Option<String>,
    pub dummies: Option<u32>,
}

/// The assignment of the capacitors' units to the grid of active units.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pattern {
    /// symmetric pairs about the centre, shared out among the capacitors ring by ring
    Centroid,
    /// the capacitors' units in turn along each row
    Interdigitated,
    /// each capacitor's units in one block, row by row
    Plain,
}

impl Pattern {
    pub const ALL: [Pattern; 3] = [Pattern::Centroid, Pattern::Interdigitated, Pattern::Plain];

    pub fn parse(text: &str) -> Result<Pattern> {
        Pattern::ALL
            .into_iter()
            .find(|pattern| pattern.name() == text)
            .ok_or_else(|| anyhow!("--pattern {text}: unknown pattern (known: centroid, interdigitated, plain)"))
    }

    pub fn name(self) -> &'static str {
        match self {
            Pattern::Centroid => "centroid",
            Pattern::Interdigitated => "interdigitated",
            Pattern::Plain => "plain",
        }
    }
}

/// One capacitor of an array: its name, which names its ports, and its count of units.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Capacitor {
    pub name: String,
    pub units: u32,
}

impl Capacitor {
    pub fn new(name: &str, units: u32) -> Capacitor {
        Capacitor { name: name.to_string(), units }
    }

    /// The port of the top plates, on met4.
    pub fn top_port(&self) -> String {
        self.name.clone()
    }

    /// The port of the bottom plates, on met3.
    pub fn bottom_port(&self) -> String {
        format!("{}_bottom", self.name)
    }
}

/// The unit side that the kit's generator of cap_mim_m3_1 draws, least and greatest, in nm.
pub const SIDE_LEAST_NM: i64 = 2000;
pub const SIDE_GREATEST_NM: i64 = 30000;

/// The manufacturing grid of sky130, in nm.
const GRID_NM: i64 = 5;

/// [caparray.CELL] of a sizing: the unit side and the capacitors, in the order of their names.
#[derive(Debug, Clone, PartialEq)]
pub struct ArraySizing {
    pub side_nm: i64,
    pub capacitors: Vec<Capacitor>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayTable {
    unit_side_um: f64,
    capacitors: BTreeMap<String, u32>,
}

/// Reads [caparray.CELL] of the sizing at `path`, with every field checked.
pub fn read_sizing(path: &Path, cell: &str) -> Result<ArraySizing> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the sizing {file}"))?;
    let table: toml::Table = toml::from_str(&text).map_err(|error| anyhow!("{file} is not a readable sizing: {error}"))?;
    array_sizing(&table, &file, cell)
}

/// [caparray.CELL] of a sizing already read from `file`, with every field checked.
pub fn array_sizing(table: &toml::Table, file: &str, cell: &str) -> Result<ArraySizing> {
    let arrays = table
        .get("caparray")
        .and_then(|value| value.as_table())
        .ok_or_else(|| anyhow!("{file} has no [caparray] table, so no array to tile"))?;
    let Some(value) = arrays.get(cell) else {
        let known: Vec<&str> = arrays.keys().map(String::as_str).collect();
        bail!("--cell {cell}: no [caparray.{cell}] in {file} (arrays there: {})", known.join(", "));
    };
    let array: ArrayTable = value.clone().try_into().map_err(|error| anyhow!("{file}: [caparray.{cell}]: {error}"))?;
    let side_nm = side_nm(array.unit_side_um).with_context(|| format!("{file}: [caparray.{cell}] unit_side_um"))?;
    if array.capacitors.is_empty() {
        bail!("{file}: [caparray.{cell}.capacitors] is empty");
    }
    let capacitors: Vec<Capacitor> = array.capacitors.iter().map(|(name, units)| Capacitor::new(name, *units)).collect();
    check_capacitors(&capacitors).with_context(|| format!("{file}: [caparray.{cell}.capacitors]"))?;
    Ok(ArraySizing { side_nm, capacitors })
}

/// A unit side in um as whole nm on the kit's grid, inside the generator's range.
pub fn side_nm(side_um: f64) -> Result<i64> {
    if !side_um.is_finite() {
        bail!("{side_um} is not a length");
    }
    let nm = (side_um * 1000.0).round() as i64;
    if ((side_um * 1000.0) - nm as f64).abs() > 1e-6 || nm % GRID_NM != 0 {
        bail!("{side_um} um is off the kit's grid of {GRID_NM} nm");
    }
    if !(SIDE_LEAST_NM..=SIDE_GREATEST_NM).contains(&nm) {
        bail!("{side_um} um is outside the {} to {} um that the kit's cap_mim_m3_1 takes", um(SIDE_LEAST_NM), um(SIDE_GREATEST_NM));
    }
    Ok(nm)
}

fn check_capacitors(capacitors: &[Capacitor]) -> Result<()> {
    let mut ports: Vec<String> = vec!["vss".to_string()];
    for capacitor in capacitors {
        let name = &capacitor.name;
        let mut characters = name.chars();
        let first_ok = characters.next().is_some_and(|c| c.is_ascii_lowercase());
        if !first_ok || !characters.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            bail!("{name:?} is no port name: a lower-case letter, then lower-case letters, digits and _");
        }
        if capacitor.units == 0 {
            bail!("{name} = 0: a capacitor needs one unit or more");
        }
        for port in [capacitor.top_port(), capacitor.bottom_port()] {
            if ports.contains(&port) {
                bail!("{name}: its port {port} is another port of the array");
            }
            ports.push(port);
        }
    }
    Ok(())
}

/// The most nearly square grid, columns x rows with columns >= rows, of exactly `units` units.
pub fn nearly_square(units: u32) -> (u32, u32) {
    let mut rows = (units as f64).sqrt().floor().max(1.0) as u32;
    while rows > 1 && !units.is_multiple_of(rows) {
        rows -= 1;
    }
    (units / rows.max(1), rows.max(1))
}

/// The capacitor of each place of the active grid, row 0 at the bottom and column 0 on the left;
/// None is a dummy that fills a grid larger than the units.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placement {
    pub columns: u32,
    pub rows: u32,
    pub cells: Vec<Option<usize>>,
}

impl Placement {
    pub fn at(&self, column: u32, row: u32) -> Option<usize> {
        self.cells[(row * self.columns + column) as usize]
    }

    pub fn count(&self, capacitor: usize) -> usize {
        self.cells.iter().filter(|cell| **cell == Some(capacitor)).count()
    }

    /// Each capacitor's centroid less the centre of the active grid, in x and in y, for units on
    /// the pitches given.
    pub fn centroid_errors(&self, capacitors: usize, pitch_x: f64, pitch_y: f64) -> Vec<(f64, f64)> {
        let centre_x = (self.columns as f64 - 1.0) / 2.0;
        let centre_y = (self.rows as f64 - 1.0) / 2.0;
        let mut sums = vec![(0.0, 0.0, 0usize); capacitors];
        for (index, cell) in self.cells.iter().enumerate() {
            if let Some(capacitor) = cell {
                let column = (index as u32 % self.columns) as f64;
                let row = (index as u32 / self.columns) as f64;
                let sum = &mut sums[*capacitor];
                sum.0 += column - centre_x;
                sum.1 += row - centre_y;
                sum.2 += 1;
            }
        }
        sums.into_iter()
            .map(|(x, y, count)| if count == 0 { (0.0, 0.0) } else { (x / count as f64 * pitch_x, y / count as f64 * pitch_y) })
            .collect()
    }
}

/// Assigns the units of the capacitors to a grid of columns x rows; the places left over are
/// dummies.
pub fn assign(capacitors: &[Capacitor], columns: u32, rows: u32, pattern: Pattern) -> Result<Placement> {
    if capacitors.is_empty() {
        bail!("an array needs one capacitor or more");
    }
    if let Some(empty) = capacitors.iter().find(|capacitor| capacitor.units == 0) {
        bail!("{} has no unit", empty.name);
    }
    if columns == 0 || rows == 0 {
        bail!("a grid of {columns} x {rows} holds no unit");
    }
    let places = columns as u64 * rows as u64;
    let units: u64 = capacitors.iter().map(|capacitor| capacitor.units as u64).sum();
    if units > places {
        bail!("{units} units do not fit a grid of {columns} x {rows}, which holds {places}");
    }
    let cells = match pattern {
        Pattern::Centroid => centroid(capacitors, columns, rows),
        Pattern::Interdigitated => {
            let counts: Vec<u32> = capacitors.iter().map(|capacitor| capacitor.units).collect();
            let mut cells: Vec<Option<usize>> = interleave(&counts).into_iter().map(Some).collect();
            cells.resize(places as usize, None);
            cells
        }
        Pattern::Plain => {
            let mut cells: Vec<Option<usize>> = Vec::with_capacity(places as usize);
            for (index, capacitor) in capacitors.iter().enumerate() {
                cells.extend(std::iter::repeat_n(Some(index), capacitor.units as usize));
            }
            cells.resize(places as usize, None);
            cells
        }
    };
    Ok(Placement { columns, rows, cells })
}

/// A sequence in which each class appears in proportion to its count, spread evenly: at each
/// step the class furthest behind its share goes next, the first class on a tie.
fn interleave(counts: &[u32]) -> Vec<usize> {
    let total: u64 = counts.iter().map(|count| *count as u64).sum();
    let mut given = vec![0u64; counts.len()];
    let mut sequence = Vec::with_capacity(total as usize);
    for step in 1..=total {
        let mut best = None;
        let mut best_lag = i128::MIN;
        for (class, count) in counts.iter().enumerate() {
            if given[class] >= *count as u64 {
                continue;
            }
            // lag scaled by the total, so that it stays whole
            let lag = *count as i128 * step as i128 - given[class] as i128 * total as i128;
            if lag > best_lag {
                best_lag = lag;
                best = Some(class);
            }
        }
        let class = best.expect("a class with units left");
        given[class] += 1;
        sequence.push(class);
    }
    sequence
}

/// Common-centroid assignment. Places are taken in pairs that are point-symmetric about the
/// centre, innermost first. A capacitor of odd count takes the centre where the grid has one;
/// two others of odd count share the innermost pair left, the smaller capacitors first. Dummies
/// take the outermost pairs.
fn centroid(capacitors: &[Capacitor], columns: u32, rows: u32) -> Vec<Option<usize>> {
    let places = (columns * rows) as usize;
    let units: u32 = capacitors.iter().map(|capacitor| capacitor.units).sum();
    let dummy = capacitors.len();
    let mut counts: Vec<u32> = capacitors.iter().map(|capacitor| capacitor.units).collect();
    counts.push(places as u32 - units);

    // pairs about the centre, in doubled coordinates so that they stay whole
    let doubled = |index: usize| -> (i64, i64) {
        let column = (index as u32 % columns) as i64;
        let row = (index as u32 / columns) as i64;
        (2 * column - (columns as i64 - 1), 2 * row - (rows as i64 - 1))
    };
    let partner = |index: usize| places - 1 - index;
    let mut centre = None;
    let mut pairs: Vec<(usize, usize)> = Vec::new();
    for index in 0..places {
        let (x, y) = doubled(index);
        if x == 0 && y == 0 {
            centre = Some(index);
        } else if y > 0 || (y == 0 && x > 0) {
            pairs.push((index, partner(index)));
        }
    }
    pairs.sort_by(|a, b| {
        let (ax, ay) = doubled(a.0);
        let (bx, by) = doubled(b.0);
        (ax * ax + ay * ay)
            .cmp(&(bx * bx + by * by))
            .then((ay as f64).atan2(ax as f64).total_cmp(&(by as f64).atan2(bx as f64)))
            .then(a.0.cmp(&b.0))
    });
    let mut cells: Vec<Option<usize>> = vec![None; places];
    let mut left = counts.clone();
    let mut next_pair = 0;

    // the centre, to the smallest capacitor of odd count
    if let Some(centre) = centre {
        let taker = (0..dummy)
            .filter(|class| left[*class] % 2 == 1)
            .min_by_key(|class| (left[*class], *class))
            .unwrap_or(dummy);
        cells[centre] = (taker != dummy).then_some(taker);
        left[taker] -= 1;
    }

    // shared pairs, the innermost to the smallest capacitors of odd count
    let mut odd: Vec<usize> = (0..=dummy).filter(|class| left[*class] % 2 == 1).collect();
    odd.sort_by_key(|class| (*class == dummy, left[*class], *class));
    for couple in odd.chunks(2) {
        let (first, second) = pairs[next_pair];
        next_pair += 1;
        cells[first] = (couple[0] != dummy).then_some(couple[0]);
        cells[second] = (couple[1] != dummy).then_some(couple[1]);
        left[couple[0]] -= 1;
        left[couple[1]] -= 1;
    }

    // whole pairs, shared out evenly over the radii, dummies outermost
    let wanted: Vec<u32> = (0..dummy).map(|class| left[class] / 2).collect();
    for class in interleave(&wanted) {
        let (first, second) = pairs[next_pair];
        next_pair += 1;
        cells[first] = Some(class);
        cells[second] = Some(class);
    }
    cells
}

/// The drawing's layers, with their GDS layer and purpose in sky130.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Psdm,
    Tap,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Capm,
    Met4,
    Boundary,
    Met1Pin,
    Met3Pin,
    Met4Pin,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Psdm => (94, 20),
            Layer::Tap => (65, 44),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Capm => (89, 44),
            Layer::Met4 => (71, 20),
            Layer::Boundary => (235, 4),
            Layer::Met1Pin => (68, 16),
            Layer::Met3Pin => (70, 16),
            Layer::Met4Pin => (71, 16),
        }
    }

    /// The name of a metal in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 | Layer::Met1Pin => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 | Layer::Met3Pin => Some("met3"),
            Layer::Met4 | Layer::Met4Pin => Some("met4"),
            _ => None,
        }
    }

    fn pin(self) -> Layer {
        match self {
            Layer::Met1 => Layer::Met1Pin,
            Layer::Met3 => Layer::Met3Pin,
            Layer::Met4 => Layer::Met4Pin,
            other => other,
        }
    }
}

/// The label purpose of every metal in sky130.
const LABEL_PURPOSE: i16 = 5;

/// A rectangle in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A square of side `side` about (x, y).
    fn square(x: i64, y: i64, side: i64) -> Rect {
        Rect::new(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    }

    fn grown(self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn width(self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(self) -> (i64, i64) {
        (snap((self.x0 + self.x1) / 2), snap((self.y0 + self.y1) / 2))
    }

    pub fn contains(self, other: Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    fn union(self, other: Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }
}

/// Rounds down to the manufacturing grid.
fn snap(nm: i64) -> i64 {
    nm.div_euclid(GRID_NM) * GRID_NM
}

/// A port of the array: a labelled piece of metal in the top cell.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub layer: Layer,
    pub shapes: Vec<Rect>,
    /// where the label sits
    pub label: (i64, i64),
    pub use_: PortUse,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortUse {
    Plate,
    Ground,
}

// Dimensions of the drawing in nm, from the kit's rules (Magic's full rules and the KLayout
// deck sky130A_mr.drc) with a few nm to spare where a rule is met exactly.
/// met3 plate beyond capm on every side; it holds a dummy's via3 and via2 outside capm
const PLATE_SURROUND: i64 = 450;
const VIA3_SIDE: i64 = 200;
const VIA3_PITCH: i64 = 400;
/// via3 inside capm from capm's edge (capm.4 asks 140)
const VIA3_INSET: i64 = 200;
/// a dummy's via3 and via2 from capm's edge (capm.5 asks 140, Magic's capm.8 100)
const DUMMY_VIA_GAP: i64 = 150;
const TRACK_WIDTH: i64 = 500;
/// met3 from any plate but its own: Magic's capm.11 asks 1.34 um from capm, which is 0.89 um
/// from the plate's edge
const TRACK_GAP: i64 = 900;
/// met3 between two tracks, and met4 between two tracks (the wide-metal spacing)
const METAL_GAP: i64 = 400;
/// a met4 track between rows from the plates' edges, so that it lies over no plate
const TRACK_EDGE: i64 = 200;
/// met4 pad inside capm's edge, which keeps its fringe off the plate's rim (via3 keeps 65 inside it)
const PAD_INSET: i64 = 130;
const STUB_WIDTH: i64 = 1000;
const BUS_WIDTH: i64 = 1000;
/// from a bus to the guard ring's inner edge
const RING_GAP: i64 = 500;
const RING_WIDTH: i64 = 600;
/// psdm beyond tap
const PSDM_SURROUND: i64 = 125;
const CONTACT_SIDE: i64 = 170;
/// Sparse, because every cut becomes a node of the RC extraction of a cell that places the
/// array, and a dense row of them slows that cell's transient testbenches.
const CONTACT_PITCH: i64 = 5000;
const VIA1_SIDE: i64 = 150;
const VIA2_SIDE: i64 = 200;
const STRIP_WIDTH: i64 = 500;
/// capacitors whose plates one metal joins without a crossing: the first to the left and
/// below, the second to the right and above
pub const CAPACITORS_DRAWN: usize = 2;

/// What stands at one place of the whole grid, dummy rings included.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Unit {
    Active(usize),
    /// a dummy of the rings
    Ring,
    /// a dummy inside the active grid, where it is larger than the units
    Fill,
}

/// Pitches and origins of the drawing, in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Geometry {
    pub side: i64,
    pub columns: u32,
    pub rows: u32,
    pub channel_x: i64,
    pub channel_y: i64,
    pub pitch_x: i64,
    pub pitch_y: i64,
    /// the lower left corner of the grid, inside the buses
    pub x0: i64,
    pub y0: i64,
    pub grid_width: i64,
    pub grid_height: i64,
    pub width: i64,
    pub height: i64,
}

impl Geometry {
    pub fn new(side: i64, columns: u32, rows: u32, capacitors: usize) -> Geometry {
        let tracks = capacitors.clamp(1, CAPACITORS_DRAWN) as i64;
        let channel_x = 2 * TRACK_GAP + tracks * TRACK_WIDTH + (tracks - 1) * METAL_GAP;
        // the met4 tracks between rows, clear of the plates and METAL_GAP apart
        let channel_y = TRACK_GAP.max(2 * TRACK_EDGE + tracks * TRACK_WIDTH + (tracks - 1) * METAL_GAP);
        let pitch_x = side + 2 * PLATE_SURROUND + channel_x;
        let pitch_y = side + 2 * PLATE_SURROUND + channel_y;
        let margin = PSDM_SURROUND + RING_WIDTH + RING_GAP + BUS_WIDTH;
        let grid_width = columns as i64 * pitch_x + channel_x;
        let grid_height = rows as i64 * pitch_y + channel_y;
        Geometry {
            side,
            columns,
            rows,
            channel_x,
            channel_y,
            pitch_x,
            pitch_y,
            x0: margin,
            y0: margin,
            grid_width,
            grid_height,
            width: grid_width + 2 * margin,
            height: grid_height + 2 * margin,
        }
    }

    /// capm of the unit in column `column` and row `row` of the whole grid
    pub fn capm(&self, column: u32, row: u32) -> Rect {
        let x = self.x0 + self.channel_x + PLATE_SURROUND + column as i64 * self.pitch_x;
        let y = self.y0 + self.channel_y + PLATE_SURROUND + row as i64 * self.pitch_y;
        Rect::new(x, y, x + self.side, y + self.side)
    }

    pub fn grid(&self) -> Rect {
        Rect::new(self.x0, self.y0, self.x0 + self.grid_width, self.y0 + self.grid_height)
    }

    /// the outer edge of the guard ring
    pub fn ring(&self) -> Rect {
        Rect::new(PSDM_SURROUND, PSDM_SURROUND, self.width - PSDM_SURROUND, self.height - PSDM_SURROUND)
    }

    /// the centre of a dummy's via3 and via2, left of its capm
    fn dummy_via(&self, column: u32, row: u32) -> (i64, i64) {
        let capm = self.capm(column, row);
        (capm.x0 - DUMMY_VIA_GAP - VIA3_SIDE / 2, snap(capm.y0 + self.side / 2))
    }
}

/// One array, ready to draw.
#[derive(Debug, Clone)]
pub struct CapArray {
    pub cell: String,
    pub side_nm: i64,
    pub capacitors: Vec<Capacitor>,
    pub pattern: Pattern,
    pub rings: u32,
    pub placement: Placement,
    /// the array as the sizing gives it, before a grid of --units resizes it
    pub sizing: ArraySizing,
}

/// The drawn array.
#[derive(Debug, Clone)]
pub struct Layout {
    pub geometry: Geometry,
    pub shapes: Vec<(Layer, Rect)>,
    pub ports: Vec<Port>,
}

impl CapArray {
    /// The array of [caparray.CELL] with the options' overrides, the capacitors' counts placed
    /// on the grid as they are. A grid larger than the units holds dummies inside it.
    pub fn new(cell: &str, sizing: &ArraySizing, options: &CapArrayOptions) -> Result<CapArray> {
        let units: u32 = sizing.capacitors.iter().map(|capacitor| capacitor.units).sum();
        let (columns, rows) = options.units.unwrap_or_else(|| nearly_square(units));
        if columns == 0 || rows == 0 {
            bail!("--units {columns}x{rows}: a grid needs one column and one row or more");
        }
        let pattern = match &options.pattern {
            Some(text) => Pattern::parse(text)?,
            None => Pattern::Centroid,
        };
        if sizing.capacitors.len() > CAPACITORS_DRAWN {
            bail!(
                "[caparray.{cell}] has {} capacitors; the drawing joins the plates of at most {CAPACITORS_DRAWN} on one metal without a crossing",
                sizing.capacitors.len()
            );
        }
        let placement = assign(&sizing.capacitors, columns, rows, pattern).with_context(|| format!("--units {columns}x{rows}"))?;
        Ok(CapArray {
            cell: cell.to_string(),
            side_nm: sizing.side_nm,
            capacitors: sizing.capacitors.clone(),
            pattern,
            rings: options.dummies.unwrap_or(DEFAULT_RINGS),
            placement,
            sizing: sizing.clone(),
        })
    }

    pub fn columns(&self) -> u32 {
        self.placement.columns + 2 * self.rings
    }

    pub fn rows(&self) -> u32 {
        self.placement.rows + 2 * self.rings
    }

    pub fn geometry(&self) -> Geometry {
        Geometry::new(self.side_nm, self.columns(), self.rows(), self.capacitors.len())
    }

    /// What stands in column `column` and row `row` of the whole grid.
    pub fn unit(&self, column: u32, row: u32) -> Unit {
        let inside = |index: u32, count: u32| index >= self.rings && index < self.rings + count;
        if !inside(column, self.placement.columns) || !inside(row, self.placement.rows) {
            return Unit::Ring;
        }
        match self.placement.at(column - self.rings, row - self.rings) {
            Some(capacitor) => Unit::Active(capacitor),
            None => Unit::Fill,
        }
    }

    /// Each capacitor's centroid error in um, x and y, against the centre of the active units.
    pub fn centroid_errors(&self) -> Vec<(f64, f64)> {
        let geometry = self.geometry();
        self.placement.centroid_errors(self.capacitors.len(), geometry.pitch_x as f64 / 1000.0, geometry.pitch_y as f64 / 1000.0)
    }

    pub fn dummies(&self) -> usize {
        (self.columns() * self.rows()) as usize - self.capacitors.iter().map(|capacitor| capacitor.units as usize).sum::<usize>()
    }

    /// Draws the array: units, dummies, their wiring, the guard ring and the ports.
    pub fn layout(&self) -> Layout {
        let geometry = self.geometry();
        let mut shapes: Vec<(Layer, Rect)> = Vec::new();
        let (columns, rows) = (self.columns(), self.rows());
        let grid = geometry.grid();
        let ring = geometry.ring();

        // units
        let via_count = (geometry.side - 2 * VIA3_INSET - VIA3_SIDE) / VIA3_PITCH + 1;
        let via_span = (via_count - 1) * VIA3_PITCH + VIA3_SIDE;
        let via_offset = snap((geometry.side - via_span) / 2);
        for row in 0..rows {
            for column in 0..columns {
                let capm = geometry.capm(column, row);
                shapes.push((Layer::Capm, capm));
                shapes.push((Layer::Met3, capm.grown(PLATE_SURROUND)));
                for step_y in 0..via_count {
                    for step_x in 0..via_count {
                        let x = capm.x0 + via_offset + step_x * VIA3_PITCH;
                        let y = capm.y0 + via_offset + step_y * VIA3_PITCH;
                        shapes.push((Layer::Via3, Rect::new(x, y, x + VIA3_SIDE, y + VIA3_SIDE)));
                    }
                }
                match self.unit(column, row) {
                    Unit::Active(_) => shapes.push((Layer::Met4, capm.grown(-PAD_INSET))),
                    Unit::Ring | Unit::Fill => {
                        // the pad reaches over the plate's left edge, where via3 joins the plates
                        let (x, y) = geometry.dummy_via(column, row);
                        let pad = capm.grown(-PAD_INSET);
                        shapes.push((Layer::Met4, Rect::new(capm.x0 - PLATE_SURROUND, pad.y0, pad.x1, pad.y1)));
                        shapes.push((Layer::Via3, Rect::square(x, y, VIA3_SIDE)));
                        shapes.push((Layer::Via2, Rect::square(x, y, VIA2_SIDE)));
                    }
                }
            }
        }

        // plates to their tracks
        let mut column_reach: BTreeMap<(usize, u32), (i64, i64)> = BTreeMap::new();
        let mut row_reach: BTreeMap<(usize, u32), (i64, i64)> = BTreeMap::new();
        for row in 0..rows {
            for column in 0..columns {
                let Unit::Active(capacitor) = self.unit(column, row) else { continue };
                let capm = geometry.capm(column, row);
                let plate = capm.grown(PLATE_SURROUND);
                let (middle_x, middle_y) = capm.centre();
                let stub_y = (middle_y - STUB_WIDTH / 2, middle_y + STUB_WIDTH / 2);
                let stub_x = (middle_x - STUB_WIDTH / 2, middle_x + STUB_WIDTH / 2);
                let (bottom_stub, top_stub) = if capacitor == 0 {
                    (
                        Rect::new(plate.x0 - TRACK_GAP - TRACK_WIDTH, stub_y.0, plate.x0, stub_y.1),
                        Rect::new(stub_x.0, plate.y0 - TRACK_EDGE - TRACK_WIDTH, stub_x.1, capm.y0 + PAD_INSET),
                    )
                } else {
                    (
                        Rect::new(plate.x1, stub_y.0, plate.x1 + TRACK_GAP + TRACK_WIDTH, stub_y.1),
                        Rect::new(stub_x.0, capm.y1 - PAD_INSET, stub_x.1, plate.y1 + TRACK_EDGE + TRACK_WIDTH),
                    )
                };
                shapes.push((Layer::Met3, bottom_stub));
                shapes.push((Layer::Met4, top_stub));
                let reach = column_reach.entry((capacitor, column)).or_insert((bottom_stub.y0, bottom_stub.y1));
                *reach = (reach.0.min(bottom_stub.y0), reach.1.max(bottom_stub.y1));
                let reach = row_reach.entry((capacitor, row)).or_insert((top_stub.x0, top_stub.x1));
                *reach = (reach.0.min(top_stub.x0), reach.1.max(top_stub.x1));
            }
        }

        // tracks to the buses
        for ((capacitor, column), (low, high)) in &column_reach {
            let capm = geometry.capm(*column, 0);
            let plate_x0 = capm.x0 - PLATE_SURROUND;
            let plate_x1 = capm.x1 + PLATE_SURROUND;
            let track = if *capacitor == 0 {
                Rect::new(plate_x0 - TRACK_GAP - TRACK_WIDTH, grid.y0 - BUS_WIDTH, plate_x0 - TRACK_GAP, *high)
            } else {
                Rect::new(plate_x1 + TRACK_GAP, *low, plate_x1 + TRACK_GAP + TRACK_WIDTH, grid.y1 + BUS_WIDTH)
            };
            shapes.push((Layer::Met3, track));
        }
        for ((capacitor, row), (low, high)) in &row_reach {
            let plate = geometry.capm(0, *row).grown(PLATE_SURROUND);
            let track = if *capacitor == 0 {
                Rect::new(grid.x0 - BUS_WIDTH, plate.y0 - TRACK_EDGE - TRACK_WIDTH, *high, plate.y0 - TRACK_EDGE)
            } else {
                Rect::new(*low, plate.y1 + TRACK_EDGE, grid.x1 + BUS_WIDTH, plate.y1 + TRACK_EDGE + TRACK_WIDTH)
            };
            shapes.push((Layer::Met4, track));
        }

        // buses and their ports
        let mut ports = Vec::new();
        for (index, capacitor) in self.capacitors.iter().enumerate() {
            let (bottom_bus, top_bus) = if index == 0 {
                (Rect::new(grid.x0, grid.y0 - BUS_WIDTH, grid.x1, grid.y0), Rect::new(grid.x0 - BUS_WIDTH, grid.y0, grid.x0, grid.y1))
            } else {
                (Rect::new(grid.x0, grid.y1, grid.x1, grid.y1 + BUS_WIDTH), Rect::new(grid.x1, grid.y0, grid.x1 + BUS_WIDTH, grid.y1))
            };
            shapes.push((Layer::Met4, top_bus));
            shapes.push((Layer::Met3, bottom_bus));
            ports.push(Port { name: capacitor.top_port(), layer: Layer::Met4, shapes: vec![top_bus], label: top_bus.centre(), use_: PortUse::Plate });
            ports.push(Port {
                name: capacitor.bottom_port(),
                layer: Layer::Met3,
                shapes: vec![bottom_bus],
                label: bottom_bus.centre(),
                use_: PortUse::Plate,
            });
        }

        // guard ring of tap, li and met1
        let inner = ring.grown(-RING_WIDTH);
        let sides = [
            Rect::new(ring.x0, ring.y0, ring.x1, inner.y0),
            Rect::new(ring.x0, inner.y1, ring.x1, ring.y1),
            Rect::new(ring.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, ring.x1, inner.y1),
        ];
        for side in sides {
            shapes.push((Layer::Tap, side));
            shapes.push((Layer::Li, side));
            shapes.push((Layer::Met1, side));
        }
        let outer_psdm = ring.grown(PSDM_SURROUND);
        let inner_psdm = inner.grown(-PSDM_SURROUND);
        for side in [
            Rect::new(outer_psdm.x0, outer_psdm.y0, outer_psdm.x1, inner_psdm.y0),
            Rect::new(outer_psdm.x0, inner_psdm.y1, outer_psdm.x1, outer_psdm.y1),
            Rect::new(outer_psdm.x0, inner_psdm.y0, inner_psdm.x0, inner_psdm.y1),
            Rect::new(inner_psdm.x1, inner_psdm.y0, outer_psdm.x1, inner_psdm.y1),
        ] {
            shapes.push((Layer::Psdm, side));
        }
        let middle = RING_WIDTH / 2;
        let (left, right, bottom, top) = (ring.x0 + middle, ring.x1 - middle, ring.y0 + middle, ring.y1 - middle);
        let mut contacts = Vec::new();
        let mut x = left;
        while x <= right {
            contacts.push((x, bottom));
            contacts.push((x, top));
            x += CONTACT_PITCH;
        }
        let mut y = bottom + CONTACT_PITCH;
        while y <= top - CONTACT_PITCH {
            contacts.push((left, y));
            contacts.push((right, y));
            y += CONTACT_PITCH;
        }
        for (x, y) in contacts {
            shapes.push((Layer::Licon, Rect::square(x, y, CONTACT_SIDE)));
            shapes.push((Layer::Mcon, Rect::square(x, y, CONTACT_SIDE)));
        }
        ports.push(Port { name: "vss".to_string(), layer: Layer::Met1, shapes: sides.to_vec(), label: sides[0].centre(), use_: PortUse::Ground });

        // dummies to the ring on met2, under the rings of dummies and along the rows with fill
        let mut strips_x: Vec<i64> = Vec::new();
        let mut strips_y: Vec<i64> = Vec::new();
        for column in 0..columns {
            if self.unit(column, self.rings.min(rows - 1)) == Unit::Ring {
                strips_x.push(geometry.dummy_via(column, 0).0);
            }
        }
        for row in 0..rows {
            if self.unit(self.rings.min(columns - 1), row) == Unit::Ring {
                strips_y.push(geometry.dummy_via(0, row).1);
            }
        }
        for row in 0..rows {
            let fills: Vec<u32> = (0..columns).filter(|column| self.unit(*column, row) == Unit::Fill).collect();
            if fills.is_empty() {
                continue;
            }
            let channel_y = snap(geometry.capm(0, row).y0 - PLATE_SURROUND - geometry.channel_y / 2);
            strips_y.push(channel_y);
            for column in fills {
                let (x, y) = geometry.dummy_via(column, row);
                shapes.push((Layer::Met2, Rect::new(x - STRIP_WIDTH / 2, channel_y, x + STRIP_WIDTH / 2, y + STRIP_WIDTH / 2)));
            }
        }
        for x in strips_x {
            shapes.push((Layer::Met2, Rect::new(x - STRIP_WIDTH / 2, ring.y0, x + STRIP_WIDTH / 2, ring.y1)));
            shapes.push((Layer::Via1, Rect::square(x, bottom, VIA1_SIDE)));
            shapes.push((Layer::Via1, Rect::square(x, top, VIA1_SIDE)));
        }
        for y in strips_y {
            shapes.push((Layer::Met2, Rect::new(ring.x0, y - STRIP_WIDTH / 2, ring.x1, y + STRIP_WIDTH / 2)));
            shapes.push((Layer::Via1, Rect::square(left, y, VIA1_SIDE)));
            shapes.push((Layer::Via1, Rect::square(right, y, VIA1_SIDE)));
        }

        shapes.push((Layer::Boundary, Rect::new(0, 0, geometry.width, geometry.height)));
        for port in &ports {
            for shape in &port.shapes {
                shapes.push((port.layer.pin(), *shape));
            }
        }
        Layout { geometry, shapes, ports }
    }

    /// The placement and centroid report, with each capacitor's value by the kit's model.
    pub fn report(&self, model: &MimModel) -> String {
        let geometry = self.geometry();
        let mut text = String::new();
        let _ = writeln!(
            text,
            "{}: {} units of {} um, pattern {}, {} of dummies",
            self.cell,
            self.capacitors.iter().map(|capacitor| capacitor.units).sum::<u32>(),
            um(self.side_nm),
            self.pattern.name(),
            match self.rings {
                1 => "1 ring".to_string(),
                rings => format!("{rings} rings"),
            }
        );
        let unit = model.unit(um_f64(self.side_nm), um_f64(self.side_nm));
        let sizing_unit = model.unit(um_f64(self.sizing.side_nm), um_f64(self.sizing.side_nm));
        let _ = writeln!(
            text,
            "sizing: {} units of {} um, {:.4} pF at tt",
            self.sizing.capacitors.iter().map(|capacitor| capacitor.units).sum::<u32>(),
            um(self.sizing.side_nm),
            total_capacitance(&self.sizing, model) * 1e12
        );
        let _ = writeln!(
            text,
            "grid: {} x {} active units, {} x {} with the rings, pitch {} um by {} um, {} um by {} um in all",
            self.placement.columns,
            self.placement.rows,
            self.columns(),
            self.rows(),
            um(geometry.pitch_x),
            um(geometry.pitch_y),
            um(geometry.width),
            um(geometry.height)
        );
        let letters: Vec<char> = (0..self.capacitors.len()).map(|index| (b'A' + (index % 26) as u8) as char).collect();
        let legend: Vec<String> = self.capacitors.iter().zip(&letters).map(|(capacitor, letter)| format!("{letter} {}", capacitor.name)).collect();
        let _ = writeln!(text, "assignment, top row first ({}, d dummy of a ring, . dummy inside the grid):", legend.join(", "));
        for row in (0..self.rows()).rev() {
            let line: Vec<String> = (0..self.columns())
                .map(|column| match self.unit(column, row) {
                    Unit::Active(index) => letters[index].to_string(),
                    Unit::Ring => "d".to_string(),
                    Unit::Fill => ".".to_string(),
                })
                .collect();
            let _ = writeln!(text, "  {}", line.join(" "));
        }
        let _ = writeln!(
            text,
            "{:<12} {:>6} {:>12} {:>13} {:>13} {:>13} {:>14} {:>14}",
            "capacitor", "units", "C at tt, pF", "sizing units", "sizing C, pF", "deviation, %", "centroid x, um", "centroid y, um"
        );
        for ((capacitor, sized), (x, y)) in self.capacitors.iter().zip(&self.sizing.capacitors).zip(self.centroid_errors()) {
            let value = capacitor.units as f64 * unit;
            let sized_value = sized.units as f64 * sizing_unit;
            let _ = writeln!(
                text,
                "{:<12} {:>6} {:>12.4} {:>13} {:>13.4} {:>13.4} {:>14.3} {:>14.3}",
                capacitor.name,
                capacitor.units,
                value * 1e12,
                sized.units,
                sized_value * 1e12,
                100.0 * (value / sized_value - 1.0) + 0.0,
                x + 0.0,
                y + 0.0
            );
        }
        let _ = writeln!(text, "{} dummies, both plates on vss", self.dummies());
        text
    }
}

impl Layout {
    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(on, _)| *on == layer).map(|(_, rect)| rect)
    }

    /// The flat GDS of the cell `name`, in nm.
    pub fn gds(&self, name: &str) -> GdsLibrary {
        let mut cell = GdsStruct::new(name);
        cell.elems.reserve(self.shapes.len() + self.ports.len());
        for (layer, rect) in &self.shapes {
            let (layer, datatype) = layer.gds();
            let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy: vec![GdsPoint::new(x0, y0), GdsPoint::new(x1, y0), GdsPoint::new(x1, y1), GdsPoint::new(x0, y1), GdsPoint::new(x0, y0)],
                ..Default::default()
            }));
        }
        for port in &self.ports {
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: port.name.clone(),
                layer: port.layer.gds().0,
                texttype: LABEL_PURPOSE,
                xy: GdsPoint::new(port.label.0 as i32, port.label.1 as i32),
                ..Default::default()
            }));
        }
        let mut library = GdsLibrary::new(name);
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.structs.push(cell);
        library
    }

    /// The abstract: the size, a PIN for every port and OBS over the rest of the metal.
    pub fn lef(&self, name: &str, command: &str) -> Result<String> {
        let point = |x: i64, y: i64| LefPoint::new(LefDecimal::new(x, 3), LefDecimal::new(y, 3));
        let rects = |layer: &str, rects: &[Rect]| LefLayerGeometries {
            layer_name: layer.to_string(),
            geometries: rects.iter().map(|rect| LefGeometry::Shape(LefShape::Rect(point(rect.x0, rect.y0), point(rect.x1, rect.y1)))).collect(),
            ..Default::default()
        };
        let pins = self
            .ports
            .iter()
            .map(|port| LefPin {
                name: port.name.clone(),
                ports: vec![LefPort { class: None, layers: vec![rects(port.layer.lef_name().unwrap_or("met1"), &port.shapes)] }],
                direction: Some(LefPinDirection::Inout),
                use_: Some(match port.use_ {
                    PortUse::Plate => LefPinUse::Analog,
                    PortUse::Ground => LefPinUse::Ground,
                }),
                ..Default::default()
            })
            .collect();

        // the grid on met3 and met4, which the buses leave free, the ring on li and the strips on met2
        let grid = self.geometry.grid();
        let mut obstructions = Vec::new();
        let li: Vec<Rect> = self.shapes_on(Layer::Li).copied().collect();
        if !li.is_empty() {
            obstructions.push(rects("li1", &li));
        }
        if let Some(first) = self.shapes_on(Layer::Met2).next() {
            let whole = self.shapes_on(Layer::Met2).fold(*first, |outline, rect| outline.union(*rect));
            obstructions.push(rects("met2", &[whole]));
        }
        obstructions.push(rects("met3", &[grid]));
        obstructions.push(rects("met4", &[grid]));
        let cell = LefMacro {
            name: name.to_string(),
            pins,
            obs: obstructions,
            class: Some(LefMacroClass::Block { tp: None }),
            foreign: Some(LefForeign { cell_name: name.to_string(), pt: Some(point(0, 0)), orient: Default::default() }),
            origin: Some(point(0, 0)),
            size: Some((LefDecimal::new(self.geometry.width, 3), LefDecimal::new(self.geometry.height, 3))),
            ..Default::default()
        };
        let library = LefLibrary {
            macros: vec![cell],
            version: Some(LefDecimal::new(58, 1)),
            bus_bit_chars: Some(('[', ']')),
            divider_char: Some('/'),
            ..Default::default()
        };
        let text = library.to_string().map_err(|error| anyhow!("cannot write the LEF of {name}: {error:?}"))?;
        Ok(format!("# Generated by `{command}`; edit the tool, not this file.\n{text}"))
    }
}

/// A length in nm as um, with no trailing zeros.
pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// The kit's model of one cap_mim_m3_1 unit, C = ca (w + dw) (l + dw), written as an area part,
/// an edge part and the corner that the growth dw adds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimModel {
    /// sw_cap_mim_ca, F/um2
    pub carea: f64,
    /// ca dw / 2, F/um of perimeter
    pub cperi: f64,
    /// sw_cap_mim_dw, um
    pub dw: f64,
}

const MIM_MODEL: &str = "sky130A/libs.tech/combined/continuous/models_capacitors.spice";

impl MimModel {
    /// Reads the model of cap_mim_m3_1 and the parameters of its capacitor corner from the kit
    /// under `pdk_root`, for the process corner `process` (tt, ss, ff and the others).
    pub fn read(pdk_root: &Path, process: &str) -> Result<MimModel> {
        let model_path = pdk_root.join(MIM_MODEL);
        let model = std::fs::read_to_string(&model_path).with_context(|| format!("PDK_ROOT={}: no model file {MIM_MODEL}", pdk_root.display()))?;
        let body = model
            .split(".subckt")
            .find(|part| part.split_whitespace().next() == Some("sky130_fd_pr__cap_mim_m3_1"))
            .and_then(|part| part.split(".ends").next())
            .ok_or_else(|| anyhow!("{}: no subcircuit sky130_fd_pr__cap_mim_m3_1", model_path.display()))?;
        let compact: String = body.chars().filter(|c| !c.is_whitespace()).collect();
        for form in ["wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*", "c1c0c1c={carea}"] {
            if !compact.contains(form) {
                bail!("{}: the model of cap_mim_m3_1 no longer has the form {form}, which the array's law reads", model_path.display());
            }
        }

        // the parameter file that the corner's section of the library includes
        let library = pdk::SKY130A.library(pdk_root)?;
        let text = std::fs::read_to_string(&library).with_context(|| format!("cannot read {}", library.display()))?;
        let section = text
            .split(".lib ")
            .skip(1)
            .find(|part| part.split_whitespace().next() == Some(process))
            .ok_or_else(|| anyhow!("{}: no section {process}", library.display()))?;
        let include = section
            .lines()
            .filter_map(|line| line.trim().strip_prefix(".include"))
            .map(str::trim)
            .find(|file| file.contains("parameters_cap_"))
            .ok_or_else(|| anyhow!("{}: section {process} includes no parameters_cap_ file", library.display()))?;
        let parameters_path = library.parent().unwrap_or(Path::new(".")).join(include.trim_matches('"'));
        let parameters = std::fs::read_to_string(&parameters_path).with_context(|| format!("cannot read {}", parameters_path.display()))?;
        let carea = parameter(&parameters, "sw_cap_mim_ca").with_context(|| parameters_path.display().to_string())?;
        let dw = parameter(&parameters, "sw_cap_mim_dw").with_context(|| parameters_path.display().to_string())? * 1e6;
        let plausible = carea > 0.0 && carea < 1e-13 && dw.abs() < 1.0;
        if !plausible {
            bail!("{}: sw_cap_mim_ca = {carea} F/um2 and sw_cap_mim_dw = {dw} um are out of a MIM capacitor's range", parameters_path.display());
        }
        Ok(MimModel { carea, cperi: carea * dw / 2.0, dw })
    }

    /// One unit of w x l um, in F.
    pub fn unit(&self, w: f64, l: f64) -> f64 {
        self.carea * w * l + self.cperi * 2.0 * (w + l) + self.carea * self.dw * self.dw
    }

    /// The side in um of a square unit of `capacitance` F, from C = ca (w + dw)^2.
    pub fn side_for(&self, capacitance: f64) -> f64 {
        (capacitance / self.carea).sqrt() - self.dw
    }
}

/// The nominal value of `.param NAME = {VALUE+corner_factor*DELTA} + ...`, with DELTA applied at
/// corner_factor 1, which the kit's corner files use.
fn parameter(text: &str, name: &str) -> Result<f64> {
    let line = text
        .lines()
        .find(|line| {
            let mut words = line.split_whitespace();
            words.next() == Some(".param") && words.next().map(|word| word.trim_end_matches('=')) == Some(name)
        })
        .ok_or_else(|| anyhow!("no .param {name}"))?;
    let value = line.split_once('{').and_then(|(_, rest)| rest.split_once('}')).map(|(inside, _)| inside.trim()).ok_or_else(|| anyhow!("{name}: no {{value}} in {line:?}"))?;
    let (nominal, delta) = match value.split_once("+corner_factor*") {
        Some((nominal, delta)) => (nominal, Some(delta)),
        None => (value, None),
    };
    let number = |text: &str| text.trim().parse::<f64>().map_err(|_| anyhow!("{name}: {text:?} is not a number in {line:?}"));
    Ok(number(nominal)? + delta.map(number).transpose()?.unwrap_or(0.0))
}

/// The flags of the options given, in the order --units, --pattern, --dummies.
pub fn option_flags(options: &CapArrayOptions) -> String {
    let mut flags = Vec::new();
    if let Some((columns, rows)) = options.units {
        flags.push(format!("--units {columns}x{rows}"));
    }
    if let Some(pattern) = &options.pattern {
        flags.push(format!("--pattern {pattern}"));
    }
    if let Some(dummies) = options.dummies {
        flags.push(format!("--dummies {dummies}"));
    }
    flags.join(" ")
}

/// The command line that made an array, for the headers of its files. A run that the sizing
/// alone makes is named by its cell, since its files are those of `--cell CELL`.
fn command_line(options: &CapArrayOptions, sizing: &Path, explored: bool) -> String {
    let mut text = format!("waspik tile caparray --cell {}", options.cell);
    if !explored {
        return text;
    }
    let flags = option_flags(options);
    if !flags.is_empty() {
        let _ = write!(text, " {flags}");
    }
    if !same_path(sizing, Path::new(DEFAULT_SIZING)) {
        let _ = write!(text, " --sizing {}", sizing.display());
    }
    text
}

pub const DEFAULT_SIZING: &str = "sizing/gyro_10k.toml";

/// Rings of dummy units that the signed-off arrays have.
pub const DEFAULT_RINGS: u32 = 1;

/// The folders that the signed-off build writes and signoff's rebuilt check compares with the
/// committed files; an explored run writes into none of them.
pub const SIGNED_OFF_FOLDERS: [&str; 5] = ["build/gds", "build/lef", "build/net", "build/tile", "build/sizing"];

/// The folder under which an explored run writes when no folder is given.
pub const EXPLORE_FOLDER: &str = "build/explore";

/// A path against the current folder with . and .. taken out, without asking the file system.
fn lexical(path: &Path) -> PathBuf {
    let whole = std::env::current_dir().map(|here| here.join(path)).unwrap_or_else(|_| path.to_path_buf());
    let mut clean = PathBuf::new();
    for component in whole.components() {
        match component {
            Component::CurDir => {}
            Component::ParentDir => {
                clean.pop();
            }
            other => clean.push(other),
        }
    }
    clean
}

fn same_path(a: &Path, b: &Path) -> bool {
    lexical(a) == lexical(b)
}

/// What sets a run of [caparray.CELL] apart from the signed-off build: each option given that
/// differs from the sizing's choice. The sizing gives the most nearly square grid of its units,
/// the centroid pattern and one ring of dummies.
pub fn exploration(sizing: &ArraySizing, options: &CapArrayOptions) -> Vec<String> {
    let mut found = Vec::new();
    let units: u32 = sizing.capacitors.iter().map(|capacitor| capacitor.units).sum();
    if let Some((columns, rows)) = options.units {
        let (sized_columns, sized_rows) = nearly_square(units);
        if (columns, rows) != (sized_columns, sized_rows) {
            found.push(format!("--units {columns}x{rows}, where the sizing gives {sized_columns}x{sized_rows}"));
        }
    }
    if let Some(pattern) = options.pattern.as_deref().filter(|pattern| *pattern != Pattern::Centroid.name()) {
        found.push(format!("--pattern {pattern}, where the sizing gives {}", Pattern::Centroid.name()));
    }
    if let Some(dummies) = options.dummies.filter(|dummies| *dummies != DEFAULT_RINGS) {
        found.push(format!("--dummies {dummies}, where the sizing gives {DEFAULT_RINGS}"));
    }
    found
}

/// The sizing as a reason of exploration, when it is not the committed one.
pub fn other_sizing(sizing: &Path) -> Option<String> {
    (!same_path(sizing, Path::new(DEFAULT_SIZING))).then(|| format!("--sizing {}, where the signed-off build reads {DEFAULT_SIZING}", sizing.display()))
}

/// The folder for one kind of output. A run of the sizing alone writes where it is told, by
/// default into the signed-off build's `signed_off`. An explored run (`exploration` not empty)
/// writes into `explored` by default, and a folder given for it must lie under build/ and outside
/// SIGNED_OFF_FOLDERS, so that lef/, netlist/ and sizing/ and the build that signoff compares with
/// them keep what the sizing makes.
pub fn output_folder(flag: &str, given: Option<&Path>, signed_off: &str, explored: &str, exploration: &[String]) -> Result<PathBuf> {
    if exploration.is_empty() {
        return Ok(given.map(Path::to_path_buf).unwrap_or_else(|| PathBuf::from(signed_off)));
    }
    let Some(given) = given else {
        return Ok(PathBuf::from(explored));
    };
    let folder = lexical(given);
    let why = exploration.join("; ");
    let instead = format!("give no {flag} to write into {explored}, or name another folder under build/");
    if !folder.starts_with(lexical(Path::new("build"))) {
        bail!(
            "{flag} {}: this run departs from the sizing ({why}), so it writes only under build/ and leaves the committed lef/, netlist/ and sizing/ as the sizing makes them; {instead}",
            given.display()
        );
    }
    if let Some(owned) = SIGNED_OFF_FOLDERS.iter().find(|owned| folder.starts_with(lexical(Path::new(owned)))) {
        bail!(
            "{flag} {}: this run departs from the sizing ({why}), and {owned} holds the signed-off build, which signoff's rebuilt check compares with the committed files; {instead}",
            given.display()
        );
    }
    Ok(given.to_path_buf())
}

/// The grids that the error of a grid that cannot hold an array names.
const GRIDS_NAMED: usize = 5;

/// Why a count of units cannot hold an array's capacitors.
enum Misfit {
    /// the capacitors' counts in lowest terms, whose sum the count must be a multiple of
    Ratio(Vec<u64>),
    /// the unit side in nm that the count needs, outside the kit's range
    Side(i64),
}

fn greatest_common_divisor(a: u64, b: u64) -> u64 {
    match b {
        0 => a,
        b => greatest_common_divisor(b, a % b),
    }
}

/// The capacitance of all units of the array at the model's corner, in F.
pub fn total_capacitance(sizing: &ArraySizing, model: &MimModel) -> f64 {
    let side = sizing.side_nm as f64 / 1000.0;
    sizing.capacitors.iter().map(|capacitor| capacitor.units as f64).sum::<f64>() * model.unit(side, side)
}

/// The array of `sizing` on `count` units. Each capacitor keeps its capacitance at the model's
/// corner and the counts keep their ratio, so that all units share one side: the kit's law
/// solved for the total over the count and rounded to the nearest point of the 5 nm grid.
fn fit(sizing: &ArraySizing, count: u64, model: &MimModel) -> std::result::Result<ArraySizing, Misfit> {
    let units: Vec<u64> = sizing.capacitors.iter().map(|capacitor| capacitor.units as u64).collect();
    let divisor = units.iter().copied().fold(0, greatest_common_divisor).max(1);
    let lowest: Vec<u64> = units.iter().map(|units| units / divisor).collect();
    let step: u64 = lowest.iter().sum();
    if count == 0 || !count.is_multiple_of(step) {
        return Err(Misfit::Ratio(lowest));
    }
    let side_nm = nearest_grid_point(model.side_for(total_capacitance(sizing, model) / count as f64) * 1000.0);
    if !(SIDE_LEAST_NM..=SIDE_GREATEST_NM).contains(&side_nm) {
        return Err(Misfit::Side(side_nm));
    }
    let capacitors = sizing.capacitors.iter().zip(&lowest).map(|(capacitor, lowest)| Capacitor::new(&capacitor.name, (lowest * (count / step)) as u32)).collect();
    Ok(ArraySizing { side_nm, capacitors })
}

/// The array of [caparray.CELL] on a grid of columns x rows that active units fill. The
/// capacitors keep the capacitance that the sizing gives them at tt, with the side that `fit`
/// derives from the kit's law. A grid that cannot hold them stops with the grids nearest in count
/// that can, each with its unit side.
pub fn on_grid(cell: &str, sizing: &ArraySizing, columns: u32, rows: u32, model: &MimModel) -> Result<ArraySizing> {
    let count = columns as u64 * rows as u64;
    if count > u32::MAX as u64 {
        bail!("--units {columns}x{rows}: {count} units are more than an array can count");
    }
    let why = match fit(sizing, count, model) {
        Ok(array) => return Ok(array),
        Err(Misfit::Ratio(lowest)) => {
            let names: Vec<&str> = sizing.capacitors.iter().map(|capacitor| capacitor.name.as_str()).collect();
            let ratio: Vec<String> = lowest.iter().map(u64::to_string).collect();
            format!(
                "{} of [caparray.{cell}] stand as {}, which whole units keep only on a multiple of {} units, and {columns} x {rows} holds {count}",
                names.join(" and "),
                ratio.join(":"),
                lowest.iter().sum::<u64>()
            )
        }
        Err(Misfit::Side(side_nm)) => format!(
            "{:.4} pF of [caparray.{cell}] on {count} {} needs a unit side of {} um, outside the {} to {} um that the kit's cap_mim_m3_1 takes",
            total_capacitance(sizing, model) * 1e12,
            if count == 1 { "unit" } else { "units" },
            um(side_nm),
            um(SIDE_LEAST_NM),
            um(SIDE_GREATEST_NM)
        ),
    };
    let grids: Vec<String> = fitting_grids(sizing, columns, rows, model).iter().map(|(columns, rows, side_nm)| format!("{columns}x{rows} of {} um", um(*side_nm))).collect();
    bail!("--units {columns}x{rows}: {why}; grids that fit, the nearest in count first: {}", grids.join(", "))
}

/// The counts of units nearest to the grid's that hold the array, each on the grid of that count
/// nearest in shape to the one asked, with the unit side: at most GRIDS_NAMED of them.
fn fitting_grids(sizing: &ArraySizing, columns: u32, rows: u32, model: &MimModel) -> Vec<(u64, u64, i64)> {
    let asked = columns as u64 * rows as u64;
    // the side shrinks as the count grows, so no count past that of units of the least side fits
    let least = model.unit(um_f64(SIDE_LEAST_NM), um_f64(SIDE_LEAST_NM));
    let last = (total_capacitance(sizing, model) / least).ceil().min(u32::MAX as f64) as u64 + 1;
    let mut counts: Vec<(u64, i64)> = (1..=last).filter_map(|count| fit(sizing, count, model).ok().map(|array| (count, array.side_nm))).collect();
    counts.sort_by_key(|(count, _)| (count.abs_diff(asked), *count));
    counts.truncate(GRIDS_NAMED);
    counts
        .into_iter()
        .map(|(count, side_nm)| {
            let (columns, rows) = (columns as u64, rows as u64);
            let shape = (1..=count)
                .filter(|width| count.is_multiple_of(*width))
                .map(|width| (width, count / width))
                .min_by_key(|(width, height)| (width.abs_diff(columns) + height.abs_diff(rows), height > width, *width))
                .expect("one grid of every count");
            (shape.0, shape.1, side_nm)
        })
        .collect()
}

/// A length in nm rounded to the nearest point of the manufacturing grid.
fn nearest_grid_point(nm: f64) -> i64 {
    (nm / GRID_NM as f64).round() as i64 * GRID_NM
}

fn um_f64(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// The array that `waspik tile caparray` draws and `waspik net` writes for [caparray.CELL] with
/// the options. A grid of --units with another count than the sizing's is filled with active
/// units that keep the sizing's capacitance (see `on_grid`); `model` is read only then.
pub fn plan(cell: &str, sizing: &ArraySizing, options: &CapArrayOptions, model: impl FnOnce() -> Result<MimModel>) -> Result<CapArray> {
    let units: u64 = sizing.capacitors.iter().map(|capacitor| capacitor.units as u64).sum();
    let drawn = match options.units {
        Some((columns, rows)) if columns == 0 || rows == 0 => bail!("--units {columns}x{rows}: a grid needs one column and one row or more"),
        Some((columns, rows)) if columns as u64 * rows as u64 != units => on_grid(cell, sizing, columns, rows, &model()?)?,
        _ => sizing.clone(),
    };
    let mut array = CapArray::new(cell, &drawn, options)?;
    array.sizing = sizing.clone();
    Ok(array)
}

/// The folders of `waspik tile caparray`'s three files; a folder left as None takes its default.
#[derive(Debug, Clone, Default)]
pub struct OutputFolders {
    pub gds: Option<PathBuf>,
    pub lef: Option<PathBuf>,
    pub report: Option<PathBuf>,
}

/// Tile one array of [caparray.CELL] of `sizing` and write its GDS, LEF and report; its netlist
/// is written by `waspik net` from the same placement. An explored run writes under build/explore
/// unless told another folder under build/.
pub fn caparray(options: &CapArrayOptions, sizing: &Path, folders: &OutputFolders) -> Result<Vec<PathBuf>> {
    let array_sizing = read_sizing(sizing, &options.cell)?;
    let model = MimModel::read(&pdk::pdk_root()?, "tt")?;
    let array = plan(&options.cell, &array_sizing, options, || Ok(model))?;
    let mut exploration = exploration(&array_sizing, options);
    exploration.extend(other_sizing(sizing));
    let gds_dir = output_folder("--gds", folders.gds.as_deref(), "build/gds", &format!("{EXPLORE_FOLDER}/gds"), &exploration)?;
    let lef_dir = output_folder("--lef", folders.lef.as_deref(), "lef", &format!("{EXPLORE_FOLDER}/lef"), &exploration)?;
    let report_dir = output_folder("--report", folders.report.as_deref(), "build/tile", &format!("{EXPLORE_FOLDER}/tile"), &exploration)?;
    let command = command_line(options, sizing, !exploration.is_empty());
    let layout = array.layout();
    let report = array.report(&model);
    let cell = &array.cell;

    let mut written = Vec::new();
    for folder in [&gds_dir, &lef_dir, &report_dir] {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make the folder {}", folder.display()))?;
    }
    let gds_path = gds_dir.join(format!("{cell}.gds"));
    layout.gds(cell).save(&gds_path).map_err(|error| anyhow!("cannot write {}: {error:?}", gds_path.display()))?;
    written.push(gds_path);
    let lef_path = lef_dir.join(format!("{cell}.lef"));
    std::fs::write(&lef_path, layout.lef(cell, &command)?).with_context(|| format!("cannot write {}", lef_path.display()))?;
    written.push(lef_path);
    let report_path = report_dir.join(format!("{cell}.txt"));
    std::fs::write(&report_path, &report).with_context(|| format!("cannot write {}", report_path.display()))?;
    written.push(report_path);
    print!("{report}");
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_shapes() {
        assert_eq!(nearly_square(5), (5, 1));
        assert_eq!(nearly_square(24), (6, 4));
        assert_eq!(nearly_square(49), (7, 7));
        assert_eq!(nearly_square(4), (2, 2));
        assert_eq!(nearly_square(12), (4, 3));
        assert_eq!(nearly_square(1), (1, 1));
        assert_eq!(nearly_square(7), (7, 1));
    }

    #[test]
    fn interleave_spreads() {
        assert_eq!(interleave(&[2, 2]), vec![0, 1, 0, 1]);
        assert_eq!(interleave(&[1, 3]), vec![1, 0, 1, 1]);
        assert_eq!(interleave(&[3, 1]), vec![0, 0, 1, 0]);
    }

    #[test]
    fn sides() {
        assert_eq!(side_nm(9.56).unwrap(), 9560);
        assert!(side_nm(1.995).is_err());
        assert!(side_nm(30.005).is_err());
        assert!(side_nm(2.0).is_ok() && side_nm(30.0).is_ok());
        assert!(side_nm(9.562).is_err());
        assert!(side_nm(f64::NAN).is_err());
    }

    #[test]
    fn parameters() {
        let text = ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*GAUSS(0,1,1)\n.param other = 1\n";
        assert_eq!(parameter(text, "sw_cap_mim_ca").unwrap(), 2e-15);
        assert!(parameter(text, "sw_cap_mim_dw").is_err());
        assert!(parameter(".param sw_cap_mim_dw = {x+corner_factor*0.0}\n", "sw_cap_mim_dw").is_err());
    }
}
