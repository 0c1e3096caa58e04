//! The layout rule check of guard rings, dummies and centroids.

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};
use std::collections::{BTreeMap, BTreeSet, HashMap, VecDeque};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// The greatest centroid error of the pair and of every capacitor of an array, in um.
pub const CENTROID_LIMIT_UM: f64 = 0.1;

/// Cells with an input pair: the cell, the gate net of the A devices and that of the B devices.
pub const PAIR_CELLS: &[(&str, &str, &str)] = &[("ca", "in", "vcm"), ("ctrl", "drv", "vcm")];

pub const TAP: (i16, i16) = (65, 44);
pub const PSDM: (i16, i16) = (94, 20);
pub const LI: (i16, i16) = (67, 20);
pub const DIFF: (i16, i16) = (65, 20);
pub const POLY: (i16, i16) = (66, 20);
pub const CAPM: (i16, i16) = (89, 44);
const LAYERS: [(i16, i16); 6] = [TAP, PSDM, LI, DIFF, POLY, CAPM];

/// The longest that Magic may take to read and extract one cell.
const MAGIC_TIMEOUT: Duration = Duration::from_secs(900);

/// Check the structures of the cells named, each from build/gds/CELL.gds, and print what was
/// found for each; an error when any structure fails or cannot be checked.
pub fn run(cells: &[String], gds_dir: &Path, sizing: &Path) -> Result<()> {
    let arrays = array_cells(sizing)?;
    let mut failed = Vec::new();
    for cell in cells {
        let path = gds_dir.join(format!("{cell}.gds"));
        match check_cell(cell, &path, &arrays) {
            Ok(report) => {
                for line in &report.lines {
                    println!("{line}");
                }
                if report.failures.is_empty() {
                    println!("{cell}: pass");
                } else {
                    for failure in &report.failures {
                        println!("{cell}: fail: {failure}");
                    }
                    failed.push(cell.clone());
                }
            }
            Err(error) => {
                println!("{cell}: cannot be checked: {error:#}");
                failed.push(cell.clone());
            }
        }
    }
    if failed.is_empty() {
        println!("layout-check: pass ({})", cells.join(", "));
        Ok(())
    } else {
        bail!("layout-check: fail ({})", failed.join(", "))
    }
}

/// What the check found in one cell, and the failures among it.
#[derive(Debug, Default)]
pub struct Report {
    pub lines: Vec<String>,
    pub failures: Vec<String>,
}

/// The names of [caparray.*] in the sizing file.
pub fn array_cells(sizing: &Path) -> Result<BTreeSet<String>> {
    let text = fs::read_to_string(sizing).with_context(|| format!("cannot read the sizing {}", sizing.display()))?;
    let table: toml::Table = toml::from_str(&text).with_context(|| format!("the sizing {} is not valid TOML", sizing.display()))?;
    let arrays = match table.get("caparray") {
        Some(toml::Value::Table(arrays)) => arrays,
        Some(_) => bail!("the sizing {}: caparray is not a table", sizing.display()),
        None => bail!("the sizing {} has no [caparray.*] table", sizing.display()),
    };
    Ok(arrays.keys().cloned().collect())
}

/// Check one cell: its input pair when it is a pair cell, its array when the sizing names it.
pub fn check_cell(cell: &str, gds: &Path, arrays: &BTreeSet<String>) -> Result<Report> {
    let pair = PAIR_CELLS.iter().find(|(name, _, _)| *name == cell);
    if pair.is_none() && !arrays.contains(cell) {
        bail!("no structure of {cell} is known to the check (pair cells: {}; arrays: {})", pair_names(), arrays.iter().cloned().collect::<Vec<_>>().join(", "));
    }
    let layout = Layout::read(gds, cell)?;
    let extraction = extract(gds, cell, layout.unit_m)?;
    let mut report = Report::default();
    if let Some((_, gate_a, gate_b)) = pair {
        check_pair(cell, gate_a, gate_b, &layout, &extraction, &mut report)?;
        // arrays placed in the cell
        let placed: Vec<(String, Rect)> = layout.placements.iter().filter(|(name, _)| arrays.contains(name)).cloned().collect();
        for (array, within) in placed {
            check_array(cell, &array, Some(within), &layout, &extraction, &mut report)?;
        }
    } else {
        check_array(cell, cell, None, &layout, &extraction, &mut report)?;
    }
    Ok(report)
}

fn pair_names() -> String {
    PAIR_CELLS.iter().map(|(name, _, _)| *name).collect::<Vec<_>>().join(", ")
}

/// A rectangle in database units, x1 < x2 and y1 < y2.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x1: i64,
    pub y1: i64,
    pub x2: i64,
    pub y2: i64,
}

impl Rect {
    pub fn new(x1: i64, y1: i64, x2: i64, y2: i64) -> Rect {
        Rect { x1: x1.min(x2), y1: y1.min(y2), x2: x1.max(x2), y2: y1.max(y2) }
    }

    fn intersection(&self, other: &Rect) -> Option<Rect> {
        let rect = Rect { x1: self.x1.max(other.x1), y1: self.y1.max(other.y1), x2: self.x2.min(other.x2), y2: self.y2.min(other.y2) };
        (rect.x1 < rect.x2 && rect.y1 < rect.y2).then_some(rect)
    }

    /// Overlap or a shared edge or corner.
    fn touches(&self, other: &Rect) -> bool {
        self.x1 <= other.x2 && other.x1 <= self.x2 && self.y1 <= other.y2 && other.y1 <= self.y2
    }

    fn contains(&self, x: i64, y: i64) -> bool {
        self.x1 <= x && x <= self.x2 && self.y1 <= y && y <= self.y2
    }

    fn union(&self, other: &Rect) -> Rect {
        Rect { x1: self.x1.min(other.x1), y1: self.y1.min(other.y1), x2: self.x2.max(other.x2), y2: self.y2.max(other.y2) }
    }
}

/// The rectangles of every layer that the check reads, flattened from one cell of a GDS.
pub struct Layout {
    /// metres per database unit
    pub unit_m: f64,
    pub shapes: HashMap<(i16, i16), Vec<Rect>>,
    /// every placed cell at any depth, with the box of the shapes of these layers that it drew
    pub placements: Vec<(String, Rect)>,
}

impl Layout {
    /// Read `cell` of the GDS at `path` and flatten the layers of the check.
    pub fn read(path: &Path, cell: &str) -> Result<Layout> {
        if !path.is_file() {
            bail!("no GDS {}", path.display());
        }
        let library = load_gds(path)?;
        let unit_m = library.units.db_unit();
        if !(unit_m.is_finite() && unit_m > 0.0 && unit_m < 1e-6) {
            bail!("{}: a database unit of {unit_m} m is not a GDS of nanometres", path.display());
        }
        let structs: HashMap<&str, &GdsStruct> = library.structs.iter().map(|s| (s.name.as_str(), s)).collect();
        let top = structs.get(cell).ok_or_else(|| anyhow!("{} holds no cell {cell}", path.display()))?;
        let mut layout = Layout { unit_m, shapes: HashMap::new(), placements: Vec::new() };
        flatten(&structs, top, &Transform::IDENTITY, 0, &mut layout).with_context(|| format!("cannot flatten {cell} of {}", path.display()))?;
        Ok(layout)
    }

    pub fn layer(&self, layer: (i16, i16)) -> &[Rect] {
        self.shapes.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }

    pub fn um(&self, dbu: f64) -> f64 {
        dbu * self.unit_m * 1e6
    }

    /// The p+ substrate ring as drawn: tap under psdm, with li over it.
    pub fn substrate_ring(&self) -> Vec<Rect> {
        intersect(&intersect(self.layer(TAP), self.layer(PSDM)), self.layer(LI))
    }
}

/// gds21 indexes past the end of some truncated records, so a panic while parsing is caught and
/// reported as a garbled file, with the panic message kept off the terminal.
fn load_gds(path: &Path) -> Result<GdsLibrary> {
    let hook = std::panic::take_hook();
    std::panic::set_hook(Box::new(|_| {}));
    let parsed = std::panic::catch_unwind(|| GdsLibrary::load(path));
    std::panic::set_hook(hook);
    match parsed {
        Ok(Ok(library)) => Ok(library),
        Ok(Err(error)) => bail!("{} is not a readable GDS: {error:?}", path.display()),
        Err(_) => bail!("{} is not a readable GDS: the parser stopped on a garbled record", path.display()),
    }
}

/// A placement: a rotation by a multiple of 90 degrees after an optional reflection about x, then
/// a shift.
#[derive(Clone, Copy, Debug)]
struct Transform {
    m: [[i64; 2]; 2],
    dx: i64,
    dy: i64,
}

impl Transform {
    const IDENTITY: Transform = Transform { m: [[1, 0], [0, 1]], dx: 0, dy: 0 };

    fn placement(strans: &Option<GdsStrans>, origin: &GdsPoint) -> Result<Transform> {
        let (reflected, angle, mag) = match strans {
            Some(strans) => (strans.reflected, strans.angle.unwrap_or(0.0), strans.mag.unwrap_or(1.0)),
            None => (false, 0.0, 1.0),
        };
        if (mag - 1.0).abs() > 1e-9 {
            bail!("a placement magnified by {mag}");
        }
        let quarter = angle / 90.0;
        if (quarter - quarter.round()).abs() > 1e-9 {
            bail!("a placement rotated by {angle} degrees");
        }
        let (cos, sin) = match (quarter.round() as i64).rem_euclid(4) {
            0 => (1, 0),
            1 => (0, 1),
            2 => (-1, 0),
            _ => (0, -1),
        };
        let flip = if reflected { -1 } else { 1 };
        Ok(Transform { m: [[cos, -sin * flip], [sin, cos * flip]], dx: origin.x as i64, dy: origin.y as i64 })
    }

    fn apply(&self, x: i64, y: i64) -> (i64, i64) {
        (self.m[0][0] * x + self.m[0][1] * y + self.dx, self.m[1][0] * x + self.m[1][1] * y + self.dy)
    }

    /// This placement after `inner`, that is a point of the inner cell into this cell's parent.
    fn then(&self, inner: &Transform) -> Transform {
        let mut m = [[0; 2]; 2];
        for (row, m_row) in m.iter_mut().enumerate() {
            for (column, value) in m_row.iter_mut().enumerate() {
                *value = self.m[row][0] * inner.m[0][column] + self.m[row][1] * inner.m[1][column];
            }
        }
        let (dx, dy) = self.apply(inner.dx, inner.dy);
        Transform { m, dx, dy }
    }

    fn rect(&self, rect: &Rect) -> Rect {
        let (x1, y1) = self.apply(rect.x1, rect.y1);
        let (x2, y2) = self.apply(rect.x2, rect.y2);
        Rect::new(x1, y1, x2, y2)
    }
}

/// Flatten one placement of a cell, and record its box when it drew any shape of the check.
fn place_cell(structs: &HashMap<&str, &GdsStruct>, cell: &GdsStruct, placement: &Transform, depth: usize, layout: &mut Layout) -> Result<()> {
    let before: HashMap<(i16, i16), usize> = layout.shapes.iter().map(|(layer, rects)| (*layer, rects.len())).collect();
    flatten(structs, cell, placement, depth, layout)?;
    let mut drawn: Option<Rect> = None;
    for (layer, rects) in &layout.shapes {
        for rect in &rects[before.get(layer).copied().unwrap_or(0)..] {
            drawn = Some(drawn.map_or(*rect, |d| d.union(rect)));
        }
    }
    if let Some(drawn) = drawn {
        layout.placements.push((cell.name.clone(), drawn));
    }
    Ok(())
}

fn flatten(structs: &HashMap<&str, &GdsStruct>, cell: &GdsStruct, placement: &Transform, depth: usize, layout: &mut Layout) -> Result<()> {
    // stop at 64 levels, since a garbled GDS may place cells in a cycle
    if depth > 64 {
        bail!("cells placed more than 64 deep at {}", cell.name);
    }
    let child = |name: &str| structs.get(name).copied().ok_or_else(|| anyhow!("{} places {name}, which the GDS does not hold", cell.name));
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let layer = (boundary.layer, boundary.datatype);
                if LAYERS.contains(&layer) {
                    let points: Vec<(i64, i64)> = boundary.xy.iter().map(|p| placement.apply(p.x as i64, p.y as i64)).collect();
                    let rects = rectangles(&points).with_context(|| format!("a polygon of layer {}/{} in {}", layer.0, layer.1, cell.name))?;
                    layout.shapes.entry(layer).or_default().extend(rects);
                }
            }
            GdsElement::GdsPath(path) => {
                let layer = (path.layer, path.datatype);
                if LAYERS.contains(&layer) {
                    let rects = path_rectangles(path).with_context(|| format!("a path of layer {}/{} in {}", layer.0, layer.1, cell.name))?;
                    layout.shapes.entry(layer).or_default().extend(rects.iter().map(|r| placement.rect(r)));
                }
            }
            GdsElement::GdsStructRef(reference) => {
                let inner = Transform::placement(&reference.strans, &reference.xy).with_context(|| format!("{} places {}", cell.name, reference.name))?;
                place_cell(structs, child(&reference.name)?, &placement.then(&inner), depth + 1, layout)?;
            }
            GdsElement::GdsArrayRef(array) => {
                let [origin, column_end, row_end] = &array.xy;
                let (columns, rows) = (array.cols as i64, array.rows as i64);
                if columns < 1 || rows < 1 {
                    bail!("{} places {} in an array of {columns} by {rows}", cell.name, array.name);
                }
                let column_step = ((column_end.x - origin.x) as i64 / columns, (column_end.y - origin.y) as i64 / columns);
                let row_step = ((row_end.x - origin.x) as i64 / rows, (row_end.y - origin.y) as i64 / rows);
                let definition = child(&array.name)?;
                for column in 0..columns {
                    for row in 0..rows {
                        let at = GdsPoint::new(
                            (origin.x as i64 + column * column_step.0 + row * row_step.0) as i32,
                            (origin.y as i64 + column * column_step.1 + row * row_step.1) as i32,
                        );
                        let inner = Transform::placement(&array.strans, &at).with_context(|| format!("{} places {}", cell.name, array.name))?;
                        place_cell(structs, definition, &placement.then(&inner), depth + 1, layout)?;
                    }
                }
            }
            // text, boxes and nodes draw no mask shape
            GdsElement::GdsTextElem(_) | GdsElement::GdsBox(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(())
}

/// A rectilinear polygon cut into rectangles, in horizontal slabs merged where they continue.
fn rectangles(points: &[(i64, i64)]) -> Result<Vec<Rect>> {
    let mut points = points.to_vec();
    if points.len() > 1 && points.first() == points.last() {
        points.pop();
    }
    if points.len() < 4 {
        bail!("fewer than four corners");
    }
    let mut edges = Vec::new();
    for (k, &(x1, y1)) in points.iter().enumerate() {
        let (x2, y2) = points[(k + 1) % points.len()];
        if x1 != x2 && y1 != y2 {
            bail!("an edge from ({x1}, {y1}) to ({x2}, {y2}) that is not horizontal or vertical");
        }
        if x1 == x2 && y1 != y2 {
            edges.push((x1, y1.min(y2), y1.max(y2)));
        }
    }
    let mut ys: Vec<i64> = points.iter().map(|p| p.1).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut done = Vec::new();
    let mut open: Vec<Rect> = Vec::new();
    for slab in ys.windows(2) {
        let (low, high) = (slab[0], slab[1]);
        let mut xs: Vec<i64> = edges.iter().filter(|e| e.1 <= low && e.2 >= high).map(|e| e.0).collect();
        xs.sort_unstable();
        let mut next = Vec::new();
        for pair in xs.chunks(2) {
            if pair.len() != 2 || pair[0] == pair[1] {
                continue;
            }
            match open.iter().position(|r| r.x1 == pair[0] && r.x2 == pair[1] && r.y2 == low) {
                Some(k) => {
                    let mut rect = open.swap_remove(k);
                    rect.y2 = high;
                    next.push(rect);
                }
                None => next.push(Rect { x1: pair[0], y1: low, x2: pair[1], y2: high }),
            }
        }
        done.append(&mut open);
        open = next;
    }
    done.append(&mut open);
    Ok(done)
}

fn path_rectangles(path: &gds21::GdsPath) -> Result<Vec<Rect>> {
    let width = path.width.unwrap_or(0).abs() as i64;
    if width == 0 {
        return Ok(Vec::new());
    }
    if width % 2 != 0 {
        bail!("an odd width of {width} database units, whose half is not on the grid");
    }
    let half = width / 2;
    let (begin, end) = match path.path_type.unwrap_or(0) {
        0 => (0, 0),
        1 | 2 => (half, half),
        4 => (path.begin_extn.unwrap_or(0) as i64, path.end_extn.unwrap_or(0) as i64),
        other => bail!("path type {other}"),
    };
    let points: Vec<(i64, i64)> = path.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    let mut rects = Vec::new();
    for k in 0..points.len().saturating_sub(1) {
        let ((x1, y1), (x2, y2)) = (points[k], points[k + 1]);
        if x1 != x2 && y1 != y2 {
            bail!("a segment from ({x1}, {y1}) to ({x2}, {y2}) that is not horizontal or vertical");
        }
        // each joint is covered by extending both segments by half the width
        let start = if k == 0 { begin } else { half };
        let stop = if k + 2 == points.len() { end } else { half };
        let rect = if y1 == y2 {
            let (low, high) = if x1 <= x2 { (x1 - start, x2 + stop) } else { (x2 - stop, x1 + start) };
            Rect::new(low, y1 - half, high, y1 + half)
        } else {
            let (low, high) = if y1 <= y2 { (y1 - start, y2 + stop) } else { (y2 - stop, y1 + start) };
            Rect::new(x1 - half, low, x1 + half, high)
        };
        rects.push(rect);
    }
    Ok(rects)
}

/// The pieces where a rectangle of `a` overlaps one of `b`.
pub fn intersect(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    let mut sorted = b.to_vec();
    sorted.sort_by_key(|r| r.x1);
    let mut pieces = Vec::new();
    for rect in a {
        let end = sorted.partition_point(|r| r.x1 < rect.x2);
        for other in &sorted[..end] {
            if let Some(piece) = rect.intersection(other) {
                pieces.push(piece);
            }
        }
    }
    pieces
}

/// A grid on the coordinates of a set of rectangles, each cell wholly inside or outside each.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    filled: Vec<bool>,
}

impl Grid {
    fn new(rects: &[Rect], window: Option<Rect>) -> Grid {
        let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x1, r.x2]).collect();
        let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y1, r.y2]).collect();
        if let Some(w) = window {
            xs.extend([w.x1, w.x2]);
            ys.extend([w.y1, w.y2]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let cells = xs.len().saturating_sub(1) * ys.len().saturating_sub(1);
        let mut grid = Grid { xs, ys, filled: vec![false; cells] };
        for rect in rects {
            let (i1, i2) = (grid.xs.partition_point(|&x| x < rect.x1), grid.xs.partition_point(|&x| x < rect.x2));
            let (j1, j2) = (grid.ys.partition_point(|&y| y < rect.y1), grid.ys.partition_point(|&y| y < rect.y2));
            for j in j1..j2 {
                for i in i1..i2 {
                    let k = grid.index(i, j);
                    grid.filled[k] = true;
                }
            }
        }
        grid
    }

    fn nx(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn ny(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * self.nx() + i
    }

    fn cell(&self, k: usize) -> (usize, usize) {
        (k % self.nx(), k / self.nx())
    }

    fn bounds(&self, i: usize, j: usize) -> Rect {
        Rect { x1: self.xs[i], y1: self.ys[j], x2: self.xs[i + 1], y2: self.ys[j + 1] }
    }

    /// The cell that holds a point, the upper and right cell where it lies on a grid line.
    fn locate(&self, x: i64, y: i64) -> Option<(usize, usize)> {
        let i = self.xs.partition_point(|&v| v <= x);
        let j = self.ys.partition_point(|&v| v <= y);
        (i >= 1 && i < self.xs.len() && j >= 1 && j < self.ys.len()).then(|| (i - 1, j - 1))
    }

    fn neighbours(&self, k: usize) -> impl Iterator<Item = usize> + '_ {
        let (i, j) = self.cell(k);
        let (nx, ny) = (self.nx(), self.ny());
        [(i > 0).then(|| k - 1), (i + 1 < nx).then(|| k + 1), (j > 0).then(|| k - nx), (j + 1 < ny).then(|| k + nx)].into_iter().flatten()
    }

    /// Area and first moments of the filled cells, the moments of doubled coordinates.
    fn moments(&self) -> (i128, i128, i128) {
        let (mut area, mut mx, mut my) = (0i128, 0i128, 0i128);
        for (k, filled) in self.filled.iter().enumerate() {
            if *filled {
                let (i, j) = self.cell(k);
                let b = self.bounds(i, j);
                let a = ((b.x2 - b.x1) as i128) * ((b.y2 - b.y1) as i128);
                area += a;
                mx += a * (b.x1 + b.x2) as i128;
                my += a * (b.y1 + b.y2) as i128;
            }
        }
        (area, mx, my)
    }
}

/// Whether the walls enclose every seed in a closed loop, and where the loop is open if not.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum RingFinding {
    Closed,
    /// open on one side of the nearest ring, at the free stretch of that side
    Gap { side: &'static str, at: Rect },
    /// no wall surrounds the seeds
    Missing,
}

/// Rasterise the walls on the grid of their own coordinates and flood-fill outward from the seeds;
/// reaching the window's edge means open. Seeds are points in database units.
pub fn guard_ring(walls: &[Rect], seeds: &[(i64, i64)]) -> Result<RingFinding> {
    if seeds.is_empty() {
        bail!("no structure to surround");
    }
    let mut window = Rect { x1: seeds[0].0, y1: seeds[0].1, x2: seeds[0].0, y2: seeds[0].1 };
    for &(x, y) in seeds {
        window = window.union(&Rect { x1: x, y1: y, x2: x, y2: y });
    }
    for wall in walls {
        window = window.union(wall);
    }
    let margin = 1000;
    let window = Rect { x1: window.x1 - margin, y1: window.y1 - margin, x2: window.x2 + margin, y2: window.y2 + margin };
    let grid = Grid::new(walls, Some(window));
    let (nx, ny) = (grid.nx(), grid.ny());
    let mut parent = vec![usize::MAX; nx * ny];
    let mut queue = VecDeque::new();
    let mut seed_cells = Vec::new();
    for &(x, y) in seeds {
        let (i, j) = grid.locate(x, y).ok_or_else(|| anyhow!("a structure point ({x}, {y}) outside the window"))?;
        let k = grid.index(i, j);
        if grid.filled[k] {
            bail!("a device of the structure at ({x}, {y}) database units lies under the ring");
        }
        if parent[k] == usize::MAX {
            parent[k] = k;
            queue.push_back(k);
        }
        seed_cells.push((i, j));
    }
    let mut escape = None;
    while let Some(k) = queue.pop_front() {
        let (i, j) = grid.cell(k);
        if i == 0 || j == 0 || i + 1 == nx || j + 1 == ny {
            escape = Some(k);
            break;
        }
        for next in grid.neighbours(k) {
            if !grid.filled[next] && parent[next] == usize::MAX {
                parent[next] = k;
                queue.push_back(next);
            }
        }
    }
    let Some(escape) = escape else { return Ok(RingFinding::Closed) };
    let mut path = vec![escape];
    while parent[*path.last().unwrap()] != *path.last().unwrap() {
        path.push(parent[*path.last().unwrap()]);
    }
    path.reverse();

    // nearest ring, the smallest joined walls whose box holds every seed
    let mut label = vec![usize::MAX; nx * ny];
    let mut best: Option<(i128, (usize, usize, usize, usize))> = None;
    for start in 0..nx * ny {
        if !grid.filled[start] || label[start] != usize::MAX {
            continue;
        }
        label[start] = start;
        let mut stack = vec![start];
        let (si, sj) = grid.cell(start);
        let mut bounds = (si, sj, si, sj);
        while let Some(k) = stack.pop() {
            let (i, j) = grid.cell(k);
            bounds = (bounds.0.min(i), bounds.1.min(j), bounds.2.max(i), bounds.3.max(j));
            for next in grid.neighbours(k) {
                if grid.filled[next] && label[next] == usize::MAX {
                    label[next] = start;
                    stack.push(next);
                }
            }
        }
        let holds = seed_cells.iter().all(|&(i, j)| bounds.0 < i && i < bounds.2 && bounds.1 < j && j < bounds.3);
        if holds {
            let area = ((grid.xs[bounds.2 + 1] - grid.xs[bounds.0]) as i128) * ((grid.ys[bounds.3 + 1] - grid.ys[bounds.1]) as i128);
            if best.is_none_or(|(smallest, _)| area < smallest) {
                best = Some((area, bounds));
            }
        }
    }
    let Some((_, (i1, j1, i2, j2))) = best else { return Ok(RingFinding::Missing) };
    let inside = |k: usize| {
        let (i, j) = grid.cell(k);
        i1 <= i && i <= i2 && j1 <= j && j <= j2
    };
    let exit = path.iter().position(|&k| !inside(k)).unwrap_or(path.len() - 1).max(1);
    let (i, j) = grid.cell(path[exit - 1]);
    let (oi, oj) = grid.cell(path[exit]);
    let side = if oi < i {
        "left"
    } else if oi > i {
        "right"
    } else if oj < j {
        "bottom"
    } else {
        "top"
    };
    // gap along the side where the fill left
    let mut at = grid.bounds(i, j);
    let free = |i: usize, j: usize| !grid.filled[grid.index(i, j)];
    if side == "left" || side == "right" {
        let (mut low, mut high) = (j, j);
        while low > j1 && free(i, low - 1) {
            low -= 1;
        }
        while high < j2 && free(i, high + 1) {
            high += 1;
        }
        at = at.union(&grid.bounds(i, low)).union(&grid.bounds(i, high));
    } else {
        let (mut low, mut high) = (i, i);
        while low > i1 && free(low - 1, j) {
            low -= 1;
        }
        while high < i2 && free(high + 1, j) {
            high += 1;
        }
        at = at.union(&grid.bounds(low, j)).union(&grid.bounds(high, j));
    }
    Ok(RingFinding::Gap { side, at })
}

/// The region of `pieces` within `slack` of the point, with every piece joined to it.
fn region_at(pieces: &[Rect], x: i64, y: i64, slack: i64) -> Vec<Rect> {
    let mut taken = vec![false; pieces.len()];
    let near = |r: &Rect| Rect { x1: r.x1 - slack, y1: r.y1 - slack, x2: r.x2 + slack, y2: r.y2 + slack }.contains(x, y);
    let mut stack: Vec<usize> = (0..pieces.len()).filter(|&k| near(&pieces[k])).collect();
    for &k in &stack {
        taken[k] = true;
    }
    let mut region = Vec::new();
    while let Some(k) = stack.pop() {
        region.push(pieces[k]);
        for (other, piece) in pieces.iter().enumerate() {
            if !taken[other] && piece.touches(&pieces[k]) {
                taken[other] = true;
                stack.push(other);
            }
        }
    }
    region
}

/// One extracted device, with its terminals' nets: first the substrate, then the gate or top
/// plate, then the diffusions or the bottom plate.
#[derive(Debug, Clone)]
pub struct ExtractedDevice {
    pub model: String,
    /// the lower left of the device's gate or plate, in database units of the GDS
    pub x: i64,
    pub y: i64,
    pub terminals: Vec<String>,
}

/// Magic's extraction of one cell: its devices and every name of each net.
#[derive(Debug, Default)]
pub struct Extraction {
    pub devices: Vec<ExtractedDevice>,
    pub names: HashMap<String, BTreeSet<String>>,
    /// Magic's internal unit in database units, rounded up
    pub unit_dbu: i64,
}

impl Extraction {
    /// Whether a net carries the name, a label or an equivalent of it, in any case. Magic keeps a
    /// placed cell's label under the placement's name, such as cf_0.vss, which also counts.
    pub fn named(&self, net: &str, name: &str) -> bool {
        let is = |label: &str| label.rsplit(['/', '.']).next().is_some_and(|leaf| leaf.eq_ignore_ascii_case(name));
        is(net) || self.names.get(net).is_some_and(|names| names.iter().any(|n| is(n)))
    }

    /// The nets that carry the name.
    fn nets_named(&self, name: &str) -> BTreeSet<String> {
        let mut nets: BTreeSet<String> = self.names.keys().filter(|net| self.named(net, name)).cloned().collect();
        for device in &self.devices {
            nets.extend(device.terminals.iter().filter(|net| self.named(net, name)).cloned());
        }
        nets
    }
}

fn magic() -> Result<PathBuf> {
    crate::on_path("magic")
}

/// Run Magic on the GDS in a temporary folder: read it, flatten `cell`, extract it and read the
/// .ext file back with its coordinates in database units of `unit_m` metres.
pub fn extract(gds: &Path, cell: &str, unit_m: f64) -> Result<Extraction> {
    let magic = magic()?;
    let pdk_root = crate::pdk::pdk_root()?;
    let rcfile = pdk_root.join("sky130A/libs.tech/magic/sky130A.magicrc");
    if !rcfile.is_file() {
        bail!("PDK_ROOT={}: no Magic startup file sky130A/libs.tech/magic/sky130A.magicrc", pdk_root.display());
    }
    let gds = fs::canonicalize(gds).with_context(|| format!("no GDS {}", gds.display()))?;
    let folder = scratch_folder(cell)?;
    let result = run_magic(&magic, &rcfile, &gds, cell, &folder, unit_m);
    let _ = fs::remove_dir_all(&folder);
    result
}

fn scratch_folder(cell: &str) -> Result<PathBuf> {
    use std::sync::atomic::{AtomicUsize, Ordering};
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let safe: String = cell.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    let folder = std::env::temp_dir().join(format!("waspik-layout-check-{}-{}-{safe}", std::process::id(), COUNT.fetch_add(1, Ordering::SeqCst)));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).with_context(|| format!("cannot make the extraction folder {}", folder.display()))?;
    Ok(folder)
}

const FLAT_CELL: &str = "waspik_flat";

fn run_magic(magic: &Path, rcfile: &Path, gds: &Path, cell: &str, folder: &Path, unit_m: f64) -> Result<Extraction> {
    if cell.contains(|c: char| c == '{' || c == '}' || c.is_whitespace()) || gds.to_string_lossy().contains(['{', '}']) {
        bail!("the cell name {cell:?} or the path {} cannot be quoted for Magic", gds.display());
    }
    let script = format!(
        "drc off\n\
         gds read {{{gds}}}\n\
         if {{[lsearch -exact [cellname list allcells] {{{cell}}}] < 0}} {{ puts \"waspik: no cell {cell}\"; quit -noprompt }}\n\
         load {{{cell}}} -silent\n\
         flatten {FLAT_CELL}\n\
         load {FLAT_CELL} -silent\n\
         extract no all\n\
         extract all\n\
         puts \"waspik: unit [cif scale out]\"\n\
         quit -noprompt\n",
        gds = gds.display()
    );
    fs::write(folder.join("extract.tcl"), script).with_context(|| format!("cannot write the Magic script in {}", folder.display()))?;
    let log_path = folder.join("magic.log");
    let log = fs::File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;
    let mut child = Command::new(magic)
        .arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(rcfile)
        .arg("extract.tcl")
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .spawn()
        .with_context(|| format!("cannot start {}", magic.display()))?;
    let start = Instant::now();
    let status = loop {
        if let Some(status) = child.try_wait()? {
            break status;
        }
        if start.elapsed() > MAGIC_TIMEOUT {
            let _ = child.kill();
            let _ = child.wait();
            bail!("Magic took more than {} s on {cell}", MAGIC_TIMEOUT.as_secs());
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let text = fs::read_to_string(&log_path).unwrap_or_default();
    let tail = || text.lines().rev().take(12).collect::<Vec<_>>().into_iter().rev().collect::<Vec<_>>().join("\n");
    if !status.success() {
        bail!("Magic failed on {cell} ({status}):\n{}", tail());
    }
    if text.contains(&format!("waspik: no cell {cell}")) {
        bail!("Magic finds no cell {cell} in {}", gds.display());
    }
    let unit_um: f64 = text
        .lines()
        .find_map(|line| line.strip_prefix("waspik: unit "))
        .and_then(|value| value.trim().parse().ok())
        .ok_or_else(|| anyhow!("Magic stopped before the end of its extraction of {cell}:\n{}", tail()))?;
    let ext_path = folder.join(format!("{FLAT_CELL}.ext"));
    let ext = fs::read_to_string(&ext_path).with_context(|| format!("Magic wrote no extraction of {cell}:\n{}", tail()))?;
    parse_ext(&ext, unit_um, unit_m).with_context(|| format!("cannot read Magic's extraction of {cell}"))
}

/// The words of an .ext line, quotes taken off the quoted ones, which are marked.
fn words(line: &str) -> Result<Vec<(String, bool)>> {
    let mut words = Vec::new();
    let mut chars = line.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if c == '"' {
            chars.next();
            let mut word = String::new();
            loop {
                match chars.next() {
                    Some('\\') => word.extend(chars.next()),
                    Some('"') => break,
                    Some(c) => word.push(c),
                    None => bail!("an unclosed quote in {line:?}"),
                }
            }
            words.push((word, true));
        } else {
            let mut word = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_whitespace() {
                    break;
                }
                word.push(c);
                chars.next();
            }
            words.push((word, false));
        }
    }
    Ok(words)
}

/// Read a flat .ext file. Coordinates are in Magic's internal units of `unit_um`, converted to
/// database units of `unit_m`.
pub fn parse_ext(text: &str, unit_um: f64, unit_m: f64) -> Result<Extraction> {
    if !(unit_um.is_finite() && unit_um > 0.0) {
        bail!("Magic's unit of {unit_um} um");
    }
    let to_dbu = |value: &str| -> Result<i64> {
        let units: f64 = value.parse().with_context(|| format!("{value:?} is not a coordinate"))?;
        Ok((units * unit_um * 1e-6 / unit_m).round() as i64)
    };
    let mut parent: HashMap<String, String> = HashMap::new();
    fn root(parent: &HashMap<String, String>, name: &str) -> String {
        let mut name = name.to_string();
        while let Some(next) = parent.get(&name) {
            if *next == name {
                break;
            }
            name = next.clone();
        }
        name
    }
    let mut nodes = Vec::new();
    let mut devices = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words = words(line).with_context(|| format!("line {}", number + 1))?;
        let Some((keyword, _)) = words.first() else { continue };
        match keyword.as_str() {
            "node" | "substrate" => {
                let (name, _) = words.get(1).ok_or_else(|| anyhow!("line {}: a node without a name", number + 1))?;
                nodes.push(name.clone());
                parent.entry(name.clone()).or_insert_with(|| name.clone());
            }
            "equiv" | "merge" => {
                let (Some((a, _)), Some((b, _))) = (words.get(1), words.get(2)) else { bail!("line {}: {keyword} needs two names", number + 1) };
                let (ra, rb) = (root(&parent, a), root(&parent, b));
                parent.entry(ra.clone()).or_insert_with(|| ra.clone());
                parent.entry(rb.clone()).or_insert_with(|| rb.clone());
                if ra != rb {
                    // the name of a node line stays the net's name
                    if nodes.contains(&rb) && !nodes.contains(&ra) {
                        parent.insert(ra, rb);
                    } else {
                        parent.insert(rb, ra);
                    }
                }
            }
            "device" => {
                if words.len() < 7 {
                    bail!("line {}: a device line too short", number + 1);
                }
                let model = words[2].0.clone();
                let (x, y) = (to_dbu(&words[3].0)?, to_dbu(&words[4].0)?);
                let terminals: Vec<String> = words[7..].iter().filter(|(_, quoted)| *quoted).map(|(w, _)| w.clone()).collect();
                if terminals.len() < 2 {
                    bail!("line {}: a device with fewer than two terminals", number + 1);
                }
                devices.push(ExtractedDevice { model, x, y, terminals });
            }
            "use" => bail!("line {}: a subcell in an extraction that should be flat", number + 1),
            _ => {}
        }
    }
    let mut names: HashMap<String, BTreeSet<String>> = HashMap::new();
    for name in parent.keys() {
        names.entry(root(&parent, name)).or_default().insert(name.clone());
    }
    for device in &mut devices {
        for terminal in &mut device.terminals {
            *terminal = root(&parent, terminal);
        }
    }
    let unit_dbu = (unit_um * 1e-6 / unit_m).ceil() as i64;
    Ok(Extraction { devices, names, unit_dbu })
}

/// Area-weighted centroid sums, with moments of doubled coordinates so that they stay whole.
#[derive(Clone, Copy, Debug, Default)]
pub struct Centroid {
    pub weight: i128,
    pub mx: i128,
    pub my: i128,
}

impl Centroid {
    fn add(&mut self, weight: i128, mx: i128, my: i128) {
        self.weight += weight;
        self.mx += mx;
        self.my += my;
    }

    fn x(&self) -> f64 {
        self.mx as f64 / (2.0 * self.weight as f64)
    }

    fn y(&self) -> f64 {
        self.my as f64 / (2.0 * self.weight as f64)
    }
}

/// The centroid error of `a` against `b` in x and y, in database units, and whether each exceeds
/// the limit. The comparison is exact in whole numbers when the limit is a whole number of
/// database units, so that an error of exactly the limit passes.
pub fn centroid_error(a: &Centroid, b: &Centroid, limit_dbu: f64) -> ((f64, bool), (f64, bool)) {
    let judge = |ma: i128, mb: i128| -> (f64, bool) {
        let error = (ma as f64 / a.weight as f64 - mb as f64 / b.weight as f64).abs() / 2.0;
        let whole = limit_dbu.round();
        let over = if (limit_dbu - whole).abs() < 1e-9 {
            (ma * b.weight - mb * a.weight).abs() > 2 * (whole as i128) * a.weight * b.weight
        } else {
            error > limit_dbu
        };
        (error, over)
    };
    (judge(a.mx, b.mx), judge(a.my, b.my))
}

/// One device placed on the layout: its region's centroid sums and its box.
#[derive(Clone, Debug)]
struct Placed {
    device: ExtractedDevice,
    centroid: Centroid,
    bounds: Rect,
}

impl Placed {
    fn centre(&self) -> (i64, i64) {
        ((self.centroid.x()).round() as i64, (self.centroid.y()).round() as i64)
    }
}

/// Find the region of the layout (gate or plate) at each device's lower-left point. Magic snaps
/// what it reads to its own grid, so the point may lie up to one of its units off the region.
fn place(devices: &[&ExtractedDevice], pieces: &[Rect], what: &str, layout: &Layout, slack: i64) -> Result<Vec<Placed>> {
    let mut placed = Vec::new();
    for device in devices {
        let region = region_at(pieces, device.x, device.y, slack);
        if region.is_empty() {
            bail!("the {} at x {:.3} um, y {:.3} um has no {what} in the GDS", device.model, layout.um(device.x as f64), layout.um(device.y as f64));
        }
        let grid = Grid::new(&region, None);
        let (area, mx, my) = grid.moments();
        let bounds = region.iter().skip(1).fold(region[0], |b, r| b.union(r));
        placed.push(Placed { device: (*device).clone(), centroid: Centroid { weight: area, mx, my }, bounds });
    }
    Ok(placed)
}

fn ring_line(layout: &Layout, finding: &RingFinding) -> String {
    let um = |v: i64| layout.um(v as f64);
    match finding {
        RingFinding::Closed => "guard ring: closed, p+ tap under psdm with li around it".to_string(),
        RingFinding::Gap { side, at } => {
            if *side == "left" || *side == "right" {
                format!("guard ring: open on its {side} side at y {:.3} to {:.3} um, x {:.3} to {:.3} um", um(at.y1), um(at.y2), um(at.x1), um(at.x2))
            } else {
                format!("guard ring: open on its {side} side at x {:.3} to {:.3} um, y {:.3} to {:.3} um", um(at.x1), um(at.x2), um(at.y1), um(at.y2))
            }
        }
        RingFinding::Missing => "guard ring: missing, no p+ tap under psdm with li surrounds it".to_string(),
    }
}

fn check_ring(layout: &Layout, seeds: &[(i64, i64)], structure: &str, report: &mut Report) -> Result<()> {
    let finding = guard_ring(&layout.substrate_ring(), seeds)?;
    let line = ring_line(layout, &finding);
    if finding != RingFinding::Closed {
        report.failures.push(format!("{structure} {line}"));
    }
    report.lines.push(format!("  {line}"));
    Ok(())
}

fn check_pair(cell: &str, gate_a: &str, gate_b: &str, layout: &Layout, extraction: &Extraction, report: &mut Report) -> Result<()> {
    let mos: Vec<&ExtractedDevice> = extraction.devices.iter().filter(|d| d.model.contains("fet") && d.terminals.len() >= 4).collect();
    let sourced = |d: &ExtractedDevice| d.terminals[2] == d.terminals[0] || d.terminals[3] == d.terminals[0];

    // tail, the well of both inputs' sources
    let mut wells: BTreeMap<&str, (bool, bool)> = BTreeMap::new();
    for device in &mos {
        if sourced(device) {
            let entry = wells.entry(device.terminals[0].as_str()).or_default();
            entry.0 |= extraction.named(&device.terminals[1], gate_a);
            entry.1 |= extraction.named(&device.terminals[1], gate_b);
        }
    }
    let tails: Vec<&str> = wells.iter().filter(|(_, (a, b))| *a && *b).map(|(net, _)| *net).collect();
    let tail = match tails.as_slice() {
        [tail] => tail.to_string(),
        [] => {
            report.lines.push(format!("{cell}: input pair"));
            report.failures.push(format!("no input pair, no well holds devices gated by {gate_a} and by {gate_b} with a source on the well's net"));
            return Ok(());
        }
        _ => bail!("more than one well of {cell} holds devices gated by {gate_a} and by {gate_b}: {}", tails.join(", ")),
    };
    let on_tail = |net: &String| *net == tail;
    let well: Vec<&ExtractedDevice> = mos.iter().copied().filter(|d| d.terminals[0] == tail).collect();
    let gates = intersect(layout.layer(POLY), layout.layer(DIFF));
    let placed = place(&well, &gates, "gate of poly over diff", layout, extraction.unit_dbu)?;

    // roles of the devices
    let role_of = |d: &ExtractedDevice| -> char {
        if d.terminals.iter().all(on_tail) {
            'D'
        } else if extraction.named(&d.terminals[1], gate_a) && sourced(d) {
            'A'
        } else if extraction.named(&d.terminals[1], gate_b) && sourced(d) {
            'B'
        } else {
            '?'
        }
    };
    let drains = |role: char| -> BTreeSet<&str> {
        placed.iter().filter(|p| role_of(&p.device) == role).flat_map(|p| p.device.terminals[2..4].iter().filter(|n| !on_tail(n)).map(String::as_str)).collect()
    };
    let (drains_a, drains_b) = (drains('A'), drains('B'));
    let role = |d: &ExtractedDevice| -> char {
        match role_of(d) {
            '?' if d.terminals[2..4].iter().any(|n| drains_a.contains(n.as_str())) => 'K',
            '?' if d.terminals[2..4].iter().any(|n| drains_b.contains(n.as_str())) => 'J',
            other => other,
        }
    };
    report.lines.push(format!("{cell}: input pair, {} devices in the well of tail net {tail}", placed.len()));

    // rows of overlapping gates
    let mut order: Vec<usize> = (0..placed.len()).collect();
    order.sort_by_key(|&k| (placed[k].bounds.y1, placed[k].bounds.x1));
    let mut rows: Vec<(Rect, Vec<usize>)> = Vec::new();
    for k in order {
        let bounds = placed[k].bounds;
        match rows.iter_mut().find(|(span, _)| span.y1 < bounds.y2 && bounds.y1 < span.y2) {
            Some((span, members)) => {
                *span = span.union(&bounds);
                members.push(k);
            }
            None => rows.push((bounds, vec![k])),
        }
    }
    for (span, members) in &mut rows {
        members.sort_by_key(|&k| placed[k].centre().0);
        let roles: Vec<char> = members.iter().map(|&k| role(&placed[k].device)).collect();
        if !roles.iter().any(|r| *r == 'A' || *r == 'B') {
            continue;
        }
        let sequence: Vec<String> = roles.iter().map(char::to_string).collect();
        report.lines.push(format!("  row at y {:.3} to {:.3} um, from the left: {}", layout.um(span.y1 as f64), layout.um(span.y2 as f64), sequence.join(" ")));
        for (end, k) in [("left", members[0]), ("right", *members.last().unwrap())] {
            let x = layout.um(placed[k].centre().0 as f64);
            let found = role(&placed[k].device);
            if found == 'D' {
                report.lines.push(format!("  {end} end: dummy at x {x:.3} um"));
            } else {
                report.lines.push(format!("  {end} end: no dummy, {found} at x {x:.3} um"));
                report.failures.push(format!("input pair row at y {:.3} um lacks its {end} dummy", layout.um(span.y1 as f64)));
            }
        }
    }

    let seeds: Vec<(i64, i64)> = placed.iter().map(Placed::centre).collect();
    check_ring(layout, &seeds, "input pair", report)?;

    let mut centroids = [Centroid::default(), Centroid::default()];
    for p in &placed {
        match role(&p.device) {
            'A' => centroids[0].add(p.centroid.weight, p.centroid.mx, p.centroid.my),
            'B' => centroids[1].add(p.centroid.weight, p.centroid.mx, p.centroid.my),
            _ => {}
        }
    }
    let limit = CENTROID_LIMIT_UM * 1e-6 / layout.unit_m;
    let ((ex, over_x), (ey, over_y)) = centroid_error(&centroids[0], &centroids[1], limit);
    let (ex, ey) = (layout.um(ex), layout.um(ey));
    report.lines.push(format!(
        "  centroid of A ({gate_a}) against B ({gate_b}): {ex:.3} um in x, {ey:.3} um in y, limit {CENTROID_LIMIT_UM} um (A at x {:.3} y {:.3} um, B at x {:.3} y {:.3} um)",
        layout.um(centroids[0].x()),
        layout.um(centroids[0].y()),
        layout.um(centroids[1].x()),
        layout.um(centroids[1].y())
    ));
    for (axis, error, over) in [("x", ex, over_x), ("y", ey, over_y)] {
        if over {
            report.failures.push(format!("input pair centroid error {error:.3} um in {axis} exceeds {CENTROID_LIMIT_UM} um"));
        }
    }
    Ok(())
}

/// Clusters of sorted values that lie closer than `tolerance` to the previous one.
fn columns(mut values: Vec<i64>, tolerance: i64) -> Vec<i64> {
    values.sort_unstable();
    let mut centres: Vec<Vec<i64>> = Vec::new();
    for &v in values.iter() {
        match centres.last_mut() {
            Some(group) if v - *group.last().unwrap() <= tolerance => group.push(v),
            _ => centres.push(vec![v]),
        }
    }
    centres.iter().map(|group| group.iter().sum::<i64>() / group.len() as i64).collect()
}

fn nearest(centres: &[i64], value: i64) -> usize {
    (0..centres.len()).min_by_key(|&k| (centres[k] - value).abs()).unwrap_or(0)
}

/// Check the array `array` of `cell`, the whole cell or the units inside one placement's box.
fn check_array(cell: &str, array: &str, within: Option<Rect>, layout: &Layout, extraction: &Extraction, report: &mut Report) -> Result<()> {
    let units: Vec<&ExtractedDevice> = extraction
        .devices
        .iter()
        .filter(|d| d.model.contains("cap_mim_m3_1") && d.terminals.len() >= 3)
        .filter(|d| within.is_none_or(|w| w.contains(d.x, d.y)))
        .collect();
    match within {
        None => report.lines.push(format!("{cell}: array of {} cap_mim_m3_1 units", units.len())),
        Some(w) => report.lines.push(format!(
            "{cell}: array {array} placed at x {:.3} to {:.3} um, y {:.3} to {:.3} um, {} cap_mim_m3_1 units",
            layout.um(w.x1 as f64),
            layout.um(w.x2 as f64),
            layout.um(w.y1 as f64),
            layout.um(w.y2 as f64),
            units.len()
        )),
    }
    let structure = format!("array {array}");
    if units.is_empty() {
        report.failures.push(format!("{structure} has no cap_mim_m3_1 unit"));
        return Ok(());
    }
    let placed = place(&units, layout.layer(CAPM), "capm plate", layout, extraction.unit_dbu)?;
    let vss = extraction.nets_named("vss");
    if vss.is_empty() {
        bail!("no net of {cell} is named vss");
    }
    let dummy = |p: &Placed| vss.contains(&p.device.terminals[1]) && vss.contains(&p.device.terminals[2]);
    // unit centres as the centres of their plates' boxes, doubled so that they stay whole
    let centre = |p: &Placed| (p.bounds.x1 + p.bounds.x2, p.bounds.y1 + p.bounds.y2);
    // units within half a side of each other share a column or a row; in doubled coordinates
    // that is one side
    let tolerance = placed.iter().map(|p| (p.bounds.x2 - p.bounds.x1).min(p.bounds.y2 - p.bounds.y1)).min().unwrap_or(0);
    let xs = columns(placed.iter().map(|p| centre(p).0).collect(), tolerance);
    let ys = columns(placed.iter().map(|p| centre(p).1).collect(), tolerance);
    let mut grid: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
    for (k, p) in placed.iter().enumerate() {
        let (x, y) = centre(p);
        grid.entry((nearest(&xs, x), nearest(&ys, y))).or_default().push(k);
    }
    let (columns_n, rows_n) = (xs.len(), ys.len());
    report.lines.push(format!("  {columns_n} columns by {rows_n} rows of unit positions"));
    let half_um = |v: i64| layout.um(v as f64 / 2.0);
    let mut outer = 0;
    let mut good = 0;
    let mut faults = Vec::new();
    for (row, &y) in ys.iter().enumerate() {
        for (column, &x) in xs.iter().enumerate() {
            if !(row == 0 || column == 0 || row + 1 == rows_n || column + 1 == columns_n) {
                continue;
            }
            outer += 1;
            let at = format!("column {column} row {row} (x {:.3} um, y {:.3} um)", half_um(x), half_um(y));
            match grid.get(&(column, row)).map(Vec::as_slice) {
                None | Some([]) => faults.push(format!("{at} holds no unit")),
                Some([k]) if dummy(&placed[*k]) => good += 1,
                Some([k]) => faults.push(format!("{at} holds a unit with plates on {} and {}", placed[*k].device.terminals[1], placed[*k].device.terminals[2])),
                Some(many) => faults.push(format!("{at} holds {} units", many.len())),
            }
        }
    }
    report.lines.push(format!("  ring of dummy units: {good} of {outer} outer positions hold a unit with both plates on vss"));
    for fault in &faults {
        report.lines.push(format!("  ring of dummy units: {fault}"));
        report.failures.push(format!("{structure} ring of dummy units: {fault}"));
    }

    let seeds: Vec<(i64, i64)> = placed.iter().map(|p| ((p.bounds.x1 + p.bounds.x2) / 2, (p.bounds.y1 + p.bounds.y2) / 2)).collect();
    check_ring(layout, &seeds, &structure, report)?;

    // capacitors by their plates' nets
    let mut active = Centroid::default();
    let mut capacitors: BTreeMap<(String, String), Centroid> = BTreeMap::new();
    for p in placed.iter().filter(|p| !dummy(p)) {
        let (x, y) = centre(p);
        active.add(1, x as i128, y as i128);
        capacitors.entry((p.device.terminals[1].clone(), p.device.terminals[2].clone())).or_default().add(1, x as i128, y as i128);
    }
    if capacitors.is_empty() {
        report.failures.push(format!("{structure} has no active unit"));
        return Ok(());
    }
    report.lines.push(format!("  centre of the {} active units at x {:.3} um, y {:.3} um", active.weight, layout.um(active.x()), layout.um(active.y())));
    let limit = CENTROID_LIMIT_UM * 1e-6 / layout.unit_m;
    for ((top, bottom), centroid) in &capacitors {
        let ((ex, over_x), (ey, over_y)) = centroid_error(centroid, &active, limit);
        let (ex, ey) = (layout.um(ex), layout.um(ey));
        report.lines.push(format!("  capacitor {top} to {bottom}, {} units: centroid error {ex:.3} um in x, {ey:.3} um in y, limit {CENTROID_LIMIT_UM} um", centroid.weight));
        for (axis, error, over) in [("x", ex, over_x), ("y", ey, over_y)] {
            if over {
                report.failures.push(format!("{structure} capacitor {top} to {bottom} centroid error {error:.3} um in {axis} exceeds {CENTROID_LIMIT_UM} um"));
            }
        }
    }
    Ok(())
}
