//! The GDS of every array reads back with gds21 with one capm shape for each unit and dummy, a
//! closed guard ring around everything and the port labels; a GDS short of a unit or of a side of
//! the ring, a garbled one and a missing one must each fail the reading.

use gds21::{GdsBoundary, GdsElement, GdsLibrary};
use std::path::{Path, PathBuf};
use waspik::tile::{read_sizing, CapArray, CapArrayOptions, Layer};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-tile-gds-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Box {
    x0: i32,
    y0: i32,
    x1: i32,
    y1: i32,
}

fn outline(boundary: &GdsBoundary) -> Result<Box, String> {
    let xs: Vec<i32> = boundary.xy.iter().map(|point| point.x).collect();
    let ys: Vec<i32> = boundary.xy.iter().map(|point| point.y).collect();
    if boundary.xy.len() != 5 || boundary.xy[0] != boundary.xy[4] {
        return Err(format!("a shape on {}/{} is no rectangle", boundary.layer, boundary.datatype));
    }
    Ok(Box { x0: *xs.iter().min().unwrap(), y0: *ys.iter().min().unwrap(), x1: *xs.iter().max().unwrap(), y1: *ys.iter().max().unwrap() })
}

/// What the reading finds: the capm shapes, the inner edge of a closed ring on tap and on met1,
/// and the labels.
#[derive(Debug)]
struct Census {
    capm: usize,
    ring_inside: Box,
    labels: Vec<(String, i16)>,
}

/// The inner box of a closed ring of rectangles on one layer: a side along the bottom and one
/// along the top of their outline, each as wide as it, joined by one at each end.
fn ring(shapes: &[Box]) -> Result<Box, String> {
    let outer = shapes.iter().fold(*shapes.first().ok_or("no ring")?, |a, b| Box { x0: a.x0.min(b.x0), y0: a.y0.min(b.y0), x1: a.x1.max(b.x1), y1: a.y1.max(b.y1) });
    let across = |at_bottom: bool| {
        shapes.iter().find(|side| side.x0 == outer.x0 && side.x1 == outer.x1 && if at_bottom { side.y0 == outer.y0 } else { side.y1 == outer.y1 })
    };
    let (bottom, top) = (across(true).ok_or("no side along the bottom")?, across(false).ok_or("no side along the top")?);
    let upright = |at_left: bool| {
        shapes.iter().find(|side| side.y0 <= bottom.y1 && side.y1 >= top.y0 && if at_left { side.x0 == outer.x0 } else { side.x1 == outer.x1 })
    };
    let (left, right) = (upright(true).ok_or("no side on the left")?, upright(false).ok_or("no side on the right")?);
    Ok(Box { x0: left.x1, y0: bottom.y1, x1: right.x0, y1: top.y0 })
}

fn census(path: &Path, cell: &str) -> Result<Census, String> {
    let library = GdsLibrary::load(path).map_err(|error| format!("{}: {error:?}", path.display()))?;
    let top = library.structs.iter().find(|found| found.name == cell).ok_or(format!("no cell {cell}"))?;
    let on = |layer: Layer| -> Result<Vec<Box>, String> {
        let (number, purpose) = layer.gds();
        top.elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsBoundary(boundary) if boundary.layer == number && boundary.datatype == purpose => Some(outline(boundary)),
                _ => None,
            })
            .collect()
    };
    let capm = on(Layer::Capm)?;
    let tap = ring(&on(Layer::Tap)?).map_err(|why| format!("tap: {why}"))?;
    let metal = ring(&on(Layer::Met1)?).map_err(|why| format!("met1: {why}"))?;
    if tap != metal {
        return Err(format!("the tap ring {tap:?} and the met1 ring {metal:?} differ"));
    }
    for shape in on(Layer::Capm)?.iter().chain(on(Layer::Met3)?.iter()).chain(on(Layer::Met4)?.iter()) {
        if shape.x0 < tap.x0 || shape.y0 < tap.y0 || shape.x1 > tap.x1 || shape.y1 > tap.y1 {
            return Err(format!("{shape:?} is not inside the ring"));
        }
    }
    let labels = top
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsTextElem(text) if text.texttype == 5 => Some((text.string.clone(), text.layer)),
            _ => None,
        })
        .collect();
    Ok(Census { capm: capm.len(), ring_inside: tap, labels })
}

fn draw(cell: &str, sizing: &Path, options: &CapArrayOptions, folder: &Path) -> (CapArray, PathBuf) {
    let array = CapArray::new(cell, &read_sizing(sizing, cell).unwrap(), options).unwrap();
    let path = folder.join(format!("{cell}.gds"));
    array.layout().gds(cell).save(&path).unwrap();
    (array, path)
}

#[test]
fn every_array_reads_back() {
    let folder = scratch("arrays");
    let sizing = root().join("sizing/gyro_10k.toml");
    for cell in ["cf", "cin", "cfb", "c1", "c3", "c2"] {
        let options = CapArrayOptions { cell: cell.to_string(), ..Default::default() };
        let (array, path) = draw(cell, &sizing, &options, &folder);
        let found = census(&path, cell).unwrap();
        let units: usize = array.capacitors.iter().map(|capacitor| capacitor.units as usize).sum();
        println!("{cell}: {} capm shapes, {units} units and {} dummies, ring inside {:?}", found.capm, array.dummies(), found.ring_inside);
        assert_eq!(found.capm, units + array.dummies(), "{cell}");
        assert_eq!(found.capm as u32, array.columns() * array.rows(), "{cell}");
        let mut labels = found.labels.clone();
        labels.sort();
        let mut wanted = vec![(cell.to_string(), 71), (format!("{cell}_bottom"), 70), ("vss".to_string(), 68)];
        wanted.sort();
        assert_eq!(labels, wanted, "{cell}");
    }
}

#[test]
fn two_capacitors_and_fill_read_back() {
    let folder = scratch("two");
    let sizing = root().join("tests/cases/tile_two.toml");
    let options = CapArrayOptions { cell: "uneven".to_string(), units: Some((5, 4)), dummies: Some(2), ..Default::default() };
    let (array, path) = draw("uneven", &sizing, &options, &folder);
    let found = census(&path, "uneven").unwrap();
    assert_eq!(found.capm, 9 * 8);
    assert_eq!(array.dummies(), 72 - 16);
    assert_eq!(found.labels.len(), 5);
}

#[test]
fn a_gds_short_of_a_unit_or_of_the_ring_fails() {
    let folder = scratch("short");
    let sizing = root().join("sizing/gyro_10k.toml");
    let options = CapArrayOptions { cell: "cf".to_string(), ..Default::default() };
    let (array, path) = draw("cf", &sizing, &options, &folder);
    assert_eq!(census(&path, "cf").unwrap().capm, 21);

    // one capm fewer
    let mut library = GdsLibrary::load(&path).unwrap();
    let elements = &mut library.structs[0].elems;
    let first_capm = elements.iter().position(|element| matches!(element, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == Layer::Capm.gds())).unwrap();
    elements.remove(first_capm);
    let short = folder.join("short.gds");
    library.save(&short).unwrap();
    let found = census(&short, "cf").unwrap();
    assert_ne!(found.capm, array.columns() as usize * array.rows() as usize);

    // the left side of the tap ring gone
    for layer in [Layer::Tap, Layer::Met1] {
        let mut library = GdsLibrary::load(&path).unwrap();
        let elements = &mut library.structs[0].elems;
        let left = elements
            .iter()
            .enumerate()
            .filter_map(|(index, element)| match element {
                GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer.gds() => Some((index, outline(b).unwrap())),
                _ => None,
            })
            .filter(|(_, shape)| shape.y1 - shape.y0 > shape.x1 - shape.x0)
            .min_by_key(|(_, shape)| shape.x0)
            .map(|(index, _)| index)
            .unwrap();
        elements.remove(left);
        let open = folder.join("open.gds");
        library.save(&open).unwrap();
        let error = census(&open, "cf").unwrap_err();
        println!("{layer:?} side removed: {error}");
        assert!(error.contains("left"), "{error}");
    }

    // garbled and missing files
    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, b"not a GDS file at all").unwrap();
    assert!(census(&garbled, "cf").is_err());
    assert!(census(&folder.join("missing.gds"), "cf").is_err());
}
