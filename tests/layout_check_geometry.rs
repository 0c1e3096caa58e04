//! The parts of waspik layout-check that need no Magic: the flood fill of the guard ring, the
//! centroid limit, the flattening of GDS placements and the reading of Magic's .ext files.

use gds21::{GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use std::path::PathBuf;
use waspik::layout_check::{centroid_error, guard_ring, parse_ext, Centroid, Layout, Rect, RingFinding, LI, PSDM, TAP};

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-layout-geometry-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A ring 600 units wide with its inner edge on the box, and a gap of 1000 units in the middle
/// of one side.
fn ring(x1: i64, y1: i64, x2: i64, y2: i64, gap: Option<&str>) -> Vec<Rect> {
    let (mx, my) = ((x1 + x2) / 2, (y1 + y2) / 2);
    let mut sides = Vec::new();
    let mut side = |name: &str, rect: Rect, along_x: bool| {
        if gap == Some(name) {
            if along_x {
                sides.push(Rect::new(rect.x1, rect.y1, mx - 500, rect.y2));
                sides.push(Rect::new(mx + 500, rect.y1, rect.x2, rect.y2));
            } else {
                sides.push(Rect::new(rect.x1, rect.y1, rect.x2, my - 500));
                sides.push(Rect::new(rect.x1, my + 500, rect.x2, rect.y2));
            }
        } else {
            sides.push(rect);
        }
    };
    side("bottom", Rect::new(x1 - 600, y1 - 600, x2 + 600, y1), true);
    side("top", Rect::new(x1 - 600, y2, x2 + 600, y2 + 600), true);
    side("left", Rect::new(x1 - 600, y1 - 600, x1, y2 + 600), false);
    side("right", Rect::new(x2, y1 - 600, x2 + 600, y2 + 600), false);
    sides
}

const SEEDS: [(i64, i64); 2] = [(2000, 2000), (8000, 3000)];

#[test]
fn closed_ring_is_closed() {
    assert_eq!(guard_ring(&ring(0, 0, 10000, 5000, None), &SEEDS).unwrap(), RingFinding::Closed);
}

#[test]
fn gap_on_each_side_is_found_where_it_is() {
    let expected = [
        ("bottom", Rect::new(4500, -600, 5500, 0)),
        ("top", Rect::new(4500, 5000, 5500, 5600)),
        ("left", Rect::new(-600, 2000, 0, 3000)),
        ("right", Rect::new(10000, 2000, 10600, 3000)),
    ];
    for (side, at) in expected {
        let finding = guard_ring(&ring(0, 0, 10000, 5000, Some(side)), &SEEDS).unwrap();
        assert_eq!(finding, RingFinding::Gap { side, at }, "gap on the {side}");
    }
}

#[test]
fn a_closed_ring_outside_an_open_one_closes() {
    let mut walls = ring(0, 0, 10000, 5000, Some("bottom"));
    walls.extend(ring(-3000, -3000, 13000, 8000, None));
    assert_eq!(guard_ring(&walls, &SEEDS).unwrap(), RingFinding::Closed);
    let mut walls = ring(0, 0, 10000, 5000, None);
    walls.extend(ring(-3000, -3000, 13000, 8000, Some("bottom")));
    assert_eq!(guard_ring(&walls, &SEEDS).unwrap(), RingFinding::Closed);
}

#[test]
fn of_two_open_rings_the_inner_gap_is_reported_in_both_orders() {
    let mut walls = ring(0, 0, 10000, 5000, Some("bottom"));
    walls.extend(ring(-3000, -3000, 13000, 8000, Some("top")));
    assert!(matches!(guard_ring(&walls, &SEEDS).unwrap(), RingFinding::Gap { side: "bottom", .. }));
    let mut walls = ring(0, 0, 10000, 5000, Some("top"));
    walls.extend(ring(-3000, -3000, 13000, 8000, Some("bottom")));
    assert!(matches!(guard_ring(&walls, &SEEDS).unwrap(), RingFinding::Gap { side: "top", .. }));
}

#[test]
fn no_ring_is_missing_and_bad_seeds_are_errors() {
    assert_eq!(guard_ring(&[], &SEEDS).unwrap(), RingFinding::Missing);
    // a ring that surrounds only one of the seeds
    assert_eq!(guard_ring(&ring(0, 0, 5000, 5000, None), &SEEDS).unwrap(), RingFinding::Missing);
    let error = guard_ring(&ring(0, 0, 10000, 5000, None), &[(-300, 2000)]).unwrap_err().to_string();
    assert!(error.contains("under the ring"), "{error}");
    assert!(guard_ring(&ring(0, 0, 10000, 5000, None), &[]).is_err());
}

/// A centroid of one unit weight at x, in doubled coordinates.
fn at(x: i128) -> Centroid {
    Centroid { weight: 1, mx: 2 * x, my: 0 }
}

#[test]
fn centroid_error_of_exactly_the_limit_passes_and_one_unit_more_fails() {
    for (a, b) in [(at(100), at(0)), (at(0), at(100))] {
        let ((error, over), (_, over_y)) = centroid_error(&a, &b, 100.0);
        assert!(error == 100.0 && !over && !over_y);
    }
    for (a, b) in [(at(101), at(0)), (at(0), at(101))] {
        let ((error, over), _) = centroid_error(&a, &b, 100.0);
        assert!(error == 101.0 && over);
    }
    // thirds that no float holds exactly: 301 / 3 against 1 / 3 is 100 exactly
    let a = Centroid { weight: 3, mx: 2 * 301, my: 0 };
    let b = Centroid { weight: 3, mx: 2, my: 0 };
    assert!(!centroid_error(&a, &b, 100.0).0 .1);
}

fn boundary(layer: (i16, i16), points: &[(i32, i32)]) -> GdsElement {
    let mut xy = GdsPoint::vec(points);
    xy.push(xy[0].clone());
    GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() })
}

/// A U of a ring 600 wide, open at the top, around x 0 to 10000 and y 0 up to 2500.
fn half_ring() -> GdsStruct {
    let mut cell = GdsStruct::new("half");
    let u = [(-600, -600), (10600, -600), (10600, 2500), (10000, 2500), (10000, 0), (0, 0), (0, 2500), (-600, 2500)];
    for layer in [TAP, PSDM, LI] {
        cell.elems.push(boundary(layer, &u));
    }
    cell
}

fn reference(name: &str, x: i32, y: i32, strans: Option<GdsStrans>) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef { name: name.to_string(), xy: GdsPoint::new(x, y), strans, ..Default::default() })
}

#[test]
fn ring_of_two_placed_polygons_closes() {
    // the lower U as drawn, the upper one reflected about x and shifted up by 5000
    let mut top = GdsStruct::new("top");
    top.elems.push(reference("half", 0, 0, None));
    top.elems.push(reference("half", 0, 5000, Some(GdsStrans { reflected: true, ..Default::default() })));
    let mut library = GdsLibrary::new("geometry");
    library.structs = vec![half_ring(), top];
    let path = scratch("two-u").join("top.gds");
    library.save(&path).unwrap();
    let layout = Layout::read(&path, "top").unwrap();
    assert_eq!(guard_ring(&layout.substrate_ring(), &SEEDS).unwrap(), RingFinding::Closed);

    // the upper U turned by 180 degrees and shifted to (10000, 5000) instead, the same shape
    let turned = Some(GdsStrans { angle: Some(180.0), ..Default::default() });
    library.structs[1].elems[1] = reference("half", 10000, 5000, turned);
    library.save(&path).unwrap();
    let layout = Layout::read(&path, "top").unwrap();
    assert_eq!(guard_ring(&layout.substrate_ring(), &SEEDS).unwrap(), RingFinding::Closed);

    // the same U twice in an array of one column and two rows, both open at the top
    let array = GdsArrayRef {
        name: "half".to_string(),
        xy: [GdsPoint::new(0, 0), GdsPoint::new(20000, 0), GdsPoint::new(0, 20000)],
        cols: 1,
        rows: 2,
        ..Default::default()
    };
    library.structs[1].elems = vec![GdsElement::GdsArrayRef(array)];
    library.save(&path).unwrap();
    let layout = Layout::read(&path, "top").unwrap();
    assert_eq!(layout.substrate_ring().len(), 2 * 3, "two U shapes of three rectangles each");
    assert_eq!(guard_ring(&layout.substrate_ring(), &[(2000, 2000)]).unwrap(), RingFinding::Missing);
}

#[test]
fn slanted_edge_and_missing_child_are_errors() {
    let path = scratch("bad").join("top.gds");
    let mut top = GdsStruct::new("top");
    top.elems.push(boundary(TAP, &[(0, 0), (1000, 0), (1500, 1000), (0, 1000)]));
    let mut library = GdsLibrary::new("geometry");
    library.structs = vec![top];
    library.save(&path).unwrap();
    let error = format!("{:#}", Layout::read(&path, "top").err().unwrap());
    assert!(error.contains("not horizontal or vertical"), "{error}");

    library.structs[0].elems = vec![reference("nowhere", 0, 0, None)];
    library.save(&path).unwrap();
    let error = format!("{:#}", Layout::read(&path, "top").err().unwrap());
    assert!(error.contains("places nowhere, which the GDS does not hold"), "{error}");
    let error = format!("{:#}", Layout::read(&path, "other").err().unwrap());
    assert!(error.contains("holds no cell other"), "{error}");
}

const EXT: &str = r#"tech sky130A
scale 1000 1 500000
node "in" 0 0 100 200 m1 0 0
node "a_10_20#" 0 0 10 20 nw 0 0
node "a_30_20#" 0 0 30 20 mvpdif 0 0
equiv "tail" "a_10_20#"
device msubckt sky130_fd_pr__pfet_g5v0d10v5 400 -100 401 -99 l=100 w=200 "a_10_20#" "in" 200 0 "tail" 200 0,0 "a_30_20#" 200 0,0
"#;

#[test]
fn ext_devices_and_net_names_are_read() {
    // Magic units of 5 nm into a GDS of 1 nm
    let extraction = parse_ext(EXT, 0.005, 1e-9).unwrap();
    assert_eq!(extraction.devices.len(), 1);
    let device = &extraction.devices[0];
    assert_eq!((device.x, device.y), (2000, -500));
    assert_eq!(device.model, "sky130_fd_pr__pfet_g5v0d10v5");
    // the equivalent name tail is the same net as the well
    assert_eq!(device.terminals, ["a_10_20#", "in", "a_10_20#", "a_30_20#"]);
    assert!(extraction.named(&device.terminals[0], "tail") && extraction.named(&device.terminals[1], "IN"));
    assert_eq!(extraction.unit_dbu, 5);
}

#[test]
fn garbled_ext_is_an_error() {
    for (text, says) in [
        ("node \"in 0 0 1 2 m1\n", "unclosed quote"),
        ("use pfet pfet_0 1 0 0 0 1 0\n", "should be flat"),
        ("device msubckt pfet 1 2\n", "too short"),
        ("device msubckt pfet x 2 3 4 \"a\" \"b\"\n", "not a coordinate"),
    ] {
        let error = format!("{:#}", parse_ext(text, 0.005, 1e-9).unwrap_err());
        assert!(error.contains(says), "{text:?}: {error}");
    }
}
