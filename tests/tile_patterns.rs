//! The patterns of waspik tile caparray: centroid errors, alternation, counts in both orders and
//! the grids that cannot hold the units.

use waspik::tile::{assign, nearly_square, Capacitor, Pattern, Placement};

const PITCH: (f64, f64) = (12.76, 11.36);

fn two(first: u32, second: u32) -> Vec<Capacitor> {
    vec![Capacitor::new("a", first), Capacitor::new("b", second)]
}

fn errors(placement: &Placement, capacitors: usize) -> Vec<(f64, f64)> {
    placement.centroid_errors(capacitors, PITCH.0, PITCH.1)
}

fn worst(errors: &[(f64, f64)]) -> f64 {
    errors.iter().map(|(x, y)| x.abs().max(y.abs())).fold(0.0, f64::max)
}

fn rows_of(placement: &Placement) -> Vec<Vec<Option<usize>>> {
    (0..placement.rows).map(|row| (0..placement.columns).map(|column| placement.at(column, row)).collect()).collect()
}

#[test]
fn centroid_of_two_equal_capacitors_is_exact() {
    let capacitors = two(8, 8);
    let centroid = assign(&capacitors, 4, 4, Pattern::Centroid).unwrap();
    assert_eq!((centroid.count(0), centroid.count(1)), (8, 8));
    println!("centroid errors {:?}", errors(&centroid, 2));
    assert!(worst(&errors(&centroid, 2)) < 1e-9, "{:?}", errors(&centroid, 2));

    let plain = assign(&capacitors, 4, 4, Pattern::Plain).unwrap();
    let plain_errors = errors(&plain, 2);
    println!("plain errors {plain_errors:?}");
    assert!(worst(&plain_errors) > 0.5 * PITCH.1, "{plain_errors:?}");
}

#[test]
fn centroid_with_even_unequal_counts_in_both_orders() {
    for (first, second) in [(6, 10), (10, 6)] {
        let placement = assign(&two(first, second), 4, 4, Pattern::Centroid).unwrap();
        assert_eq!((placement.count(0), placement.count(1)), (first as usize, second as usize));
        assert!(worst(&errors(&placement, 2)) < 1e-9, "{first} and {second}: {:?}", errors(&placement, 2));
    }
}

#[test]
fn centroid_gives_the_centre_to_the_smaller_odd_capacitor_in_both_orders() {
    // 3 and 5 units on a 3 x 3 grid with one dummy: the centre goes to the 3, and the 5 shares a
    // pair with the dummy
    let mut shared = Vec::new();
    for (first, second, small) in [(3, 5, 0), (5, 3, 1)] {
        let placement = assign(&two(first, second), 3, 3, Pattern::Centroid).unwrap();
        assert_eq!(placement.at(1, 1), Some(small), "{first} and {second}: the centre is not the smaller's");
        let found = errors(&placement, 2);
        println!("{first} and {second}: {found:?}");
        assert!(worst(&[found[small]]) < 1e-9);
        shared.push(worst(&[found[1 - small]]));
    }
    assert!(shared[0] > 0.0 && (shared[0] - shared[1]).abs() < 1e-9, "{shared:?}");
}

#[test]
fn centroid_with_two_odd_counts_in_both_orders() {
    // no centre on 4 x 4: the two share the innermost pair, the error falls as 1 / units
    let mut magnitudes = Vec::new();
    for (first, second) in [(7, 9), (9, 7)] {
        let placement = assign(&two(first, second), 4, 4, Pattern::Centroid).unwrap();
        assert_eq!((placement.count(0), placement.count(1)), (first as usize, second as usize));
        let found = errors(&placement, 2);
        println!("{first} and {second}: {found:?}");
        let (seven, nine) = if first == 7 { (found[0], found[1]) } else { (found[1], found[0]) };
        // a pair at half a pitch from the centre in x and in y
        assert!((seven.0.abs() - PITCH.0 / 2.0 / 7.0).abs() < 1e-9, "{seven:?}");
        assert!((nine.1.abs() - PITCH.1 / 2.0 / 9.0).abs() < 1e-9, "{nine:?}");
        magnitudes.push((seven.0.abs(), nine.0.abs()));
    }
    assert_eq!(magnitudes[0], magnitudes[1]);
}

#[test]
fn interdigitated_alternates_along_each_row() {
    let placement = assign(&two(8, 8), 4, 4, Pattern::Interdigitated).unwrap();
    for row in rows_of(&placement) {
        println!("{row:?}");
        assert!(row.windows(2).all(|pair| pair[0] != pair[1]), "{row:?}");
    }
    // unequal counts: the smaller capacitor's units never stand side by side, in both orders
    for (first, second, small) in [(4, 12, 0), (12, 4, 1)] {
        let placement = assign(&two(first, second), 4, 4, Pattern::Interdigitated).unwrap();
        assert_eq!((placement.count(0), placement.count(1)), (first as usize, second as usize));
        for row in rows_of(&placement) {
            assert_eq!(row.iter().filter(|cell| **cell == Some(small)).count(), 1, "{first} and {second}: {row:?}");
        }
    }
}

#[test]
fn plain_keeps_each_capacitor_in_one_block() {
    let placement = assign(&two(6, 10), 4, 4, Pattern::Plain).unwrap();
    let first: Vec<usize> = placement.cells.iter().enumerate().filter(|(_, cell)| **cell == Some(0)).map(|(index, _)| index).collect();
    assert_eq!(first, (0..6).collect::<Vec<_>>());
}

#[test]
fn fill_dummies_take_what_is_left() {
    for pattern in Pattern::ALL {
        let placement = assign(&[Capacitor::new("cf", 5)], 4, 4, pattern).unwrap();
        assert_eq!(placement.count(0), 5, "{pattern:?}");
        assert_eq!(placement.cells.iter().filter(|cell| cell.is_none()).count(), 11, "{pattern:?}");
    }
    let centroid = assign(&[Capacitor::new("cf", 5)], 5, 1, Pattern::Centroid).unwrap();
    assert!(worst(&errors(&centroid, 1)) < 1e-9);
}

#[test]
fn a_grid_too_small_fails() {
    assert!(assign(&two(8, 8), 4, 4, Pattern::Centroid).is_ok());
    for pattern in Pattern::ALL {
        let error = assign(&two(8, 9), 4, 4, pattern).unwrap_err().to_string();
        assert!(error.contains("17 units do not fit a grid of 4 x 4"), "{error}");
    }
    assert!(assign(&[], 4, 4, Pattern::Centroid).is_err());
    assert!(assign(&two(0, 4), 4, 4, Pattern::Centroid).is_err());
}

#[test]
fn an_unknown_pattern_fails() {
    for name in ["centroid", "interdigitated", "plain"] {
        assert_eq!(Pattern::parse(name).unwrap().name(), name);
    }
    for name in ["spiral", "Centroid", ""] {
        let error = Pattern::parse(name).unwrap_err().to_string();
        assert!(error.contains("unknown pattern"), "{error}");
    }
}

#[test]
fn the_most_nearly_square_grid() {
    for (units, grid) in [(5, (5, 1)), (24, (6, 4)), (49, (7, 7)), (4, (2, 2)), (12, (4, 3)), (18, (6, 3)), (13, (13, 1))] {
        assert_eq!(nearly_square(units), grid, "{units} units");
    }
}
