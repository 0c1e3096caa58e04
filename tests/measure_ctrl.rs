//! waspik measure on synthetic waveforms of the ctrl testbench: reset_delay_ns, trip_error_mv,
//! chatter_edges and period_supply_ua just past their limits, the worst crossing first and
//! last, waveforms without a crossing, an edge or a reset, missing, truncated and garbled files,
//! and a waveform with a known delay, trip point and current against its hand figures.

use std::f64::consts::PI;
use std::path::PathBuf;
use std::process::{Command, Output};
use waspik::measure::{self, Figure, Setting, Waveform};
use waspik::spec::{self, Spec};

const VDD: f64 = 3.3;
const CARRIER: f64 = 10e3;
const PERIOD: f64 = 1.0 / CARRIER;
/// vcm off 1.65 V, as the bias cell's vcm is, so that a figure that used 1.65 V would show it
const VCM: f64 = 1.653;
const EDGE: f64 = 2e-9;
const RELEASE: f64 = 20e-6;
const END: f64 = 1.02e-3;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(case: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-measure-ctrl-{}-{case}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn setting() -> Setting {
    let Spec::Gyro(gyro) = spec::load(&root().join("specs/gyro_10k.toml")).unwrap() else { panic!("not a front end") };
    Setting::new(&gyro, None, VDD, 1e3).unwrap()
}

fn figure(figure: Figure, waveform: &Waveform) -> f64 {
    measure::measure(figure, waveform, &setting()).unwrap()
}

fn near(what: &str, found: f64, expected: f64, tolerance: f64) {
    println!("{what}: {found} against {expected}");
    assert!((found - expected).abs() <= tolerance, "{what}: {found}, not {expected} within {tolerance}");
}

/// Times from 0 to `end` by `step`, with every breakpoint and a point either side of it.
fn grid(end: f64, step: f64, breaks: &[f64]) -> Vec<f64> {
    let mut times: Vec<f64> = (0..=((end / step).round() as usize)).map(|k| k as f64 * step).collect();
    for &at in breaks {
        times.extend([at - 0.1e-9, at, at + 0.1e-9]);
    }
    times.retain(|&t| (0.0..=end).contains(&t));
    times.sort_by(f64::total_cmp);
    times.dedup_by(|later, earlier| *later - *earlier < 1e-14);
    times
}

/// A logic level that steps from `from` to the other rail across EDGE, centred on `at`.
fn step(t: f64, at: f64, rising: bool) -> f64 {
    let fraction = ((t - at) / EDGE + 0.5).clamp(0.0, 1.0);
    if rising {
        VDD * fraction
    } else {
        VDD * (1.0 - fraction)
    }
}

/// The fast part of the testbench: drv a sine of 1 V on vcm, rst_n rising at 20 us, and
/// gain_reset falling delays[k] after the k-th falling crossing of drv (at 50 us plus k periods)
/// and rising 30 ns after each rising crossing. A delay of None leaves that crossing without a
/// fall. idd is 10 uA until rst_n rises and then 12 uA plus a sine of 3 uA at the carrier.
struct Fast {
    delays: Vec<Option<f64>>,
    release: Option<f64>,
    end: f64,
}

impl Fast {
    fn new(delays: &[f64]) -> Fast {
        Fast { delays: delays.iter().copied().map(Some).collect(), release: Some(RELEASE), end: END }
    }

    fn falling(k: usize) -> f64 {
        PERIOD / 2.0 + k as f64 * PERIOD
    }

    fn rising(k: usize) -> f64 {
        k as f64 * PERIOD
    }

    fn gain_reset(&self, t: f64) -> f64 {
        // the level between the rising crossing k and the next
        let k = (t / PERIOD).floor() as usize;
        let fall = Fast::falling(k) + self.delays.get(k).copied().flatten().unwrap_or(f64::INFINITY);
        let rise = Fast::rising(k) + 30e-9;
        if t < fall - PERIOD / 4.0 {
            step(t, rise, true)
        } else {
            step(t, fall, false) + step(t, Fast::rising(k + 1) + 30e-9, true)
        }
    }

    fn wave(&self) -> Waveform {
        let mut breaks = vec![];
        for k in 0..=((self.end / PERIOD) as usize + 1) {
            breaks.extend([Fast::rising(k), Fast::falling(k), Fast::rising(k) + 30e-9]);
            if let Some(Some(delay)) = self.delays.get(k) {
                breaks.push(Fast::falling(k) + delay);
            }
        }
        breaks.extend(self.release);
        let time = grid(self.end, 0.1e-6, &breaks);
        let rst_n = |t: f64| self.release.map_or(0.0, |at| step(t, at, true));
        let released = |t: f64| self.release.is_some_and(|at| t > at);
        let columns: Vec<Vec<f64>> = vec![
            time.iter().map(|&t| VCM + (2.0 * PI * CARRIER * t).sin()).collect(),
            time.iter().map(|_| VCM).collect(),
            time.iter().map(|&t| self.gain_reset(t)).collect(),
            time.iter().map(|&t| rst_n(t)).collect(),
            time.iter().map(|&t| if released(t) { 12e-6 + 3e-6 * (2.0 * PI * CARRIER * t).sin() } else { 10e-6 }).collect(),
        ];
        let mut names = vec!["time".to_string()];
        names.extend(["drv", "vcm", "gain_reset", "rst_n", "idd"].map(str::to_string));
        let mut all = vec![time];
        all.extend(columns);
        Waveform { file: "synthetic".to_string(), names, columns: all }
    }
}

/// The slow part: drv a triangle of 20 mV about vcm, down to vcm - 20 mV at 200 us and back by
/// 400 us, and gain_reset falling where drv - vcm passes -falls[k] on the way down and rising
/// where it passes rises[k] on the way up, in mV, once per crossing unless `extra` adds edges:
/// (crossing, count) puts count more pairs of edges 1 us apart after that crossing's edge.
struct Slow {
    fall_mv: f64,
    rise_mv: f64,
    extra: Vec<(usize, usize)>,
    /// two triangles instead of one, with the second pair of trip points
    second: Option<(f64, f64)>,
}

impl Slow {
    fn triangle(t: f64) -> f64 {
        let phase = t.rem_euclid(400e-6);
        if phase < 200e-6 {
            0.02 - 0.04 * phase / 200e-6
        } else {
            -0.02 + 0.04 * (phase - 200e-6) / 200e-6
        }
    }

    /// The time at which the triangle of cycle `cycle` passes `level` going down or up.
    fn when(cycle: usize, level: f64, down: bool) -> f64 {
        let start = cycle as f64 * 400e-6;
        if down {
            start + (0.02 - level) / 0.04 * 200e-6
        } else {
            start + 200e-6 + (level + 0.02) / 0.04 * 200e-6
        }
    }

    fn edges(&self) -> Vec<(f64, bool)> {
        let mut trips = vec![(self.fall_mv, self.rise_mv)];
        trips.extend(self.second);
        let mut edges = Vec::new();
        for (cycle, (fall, rise)) in trips.iter().enumerate() {
            edges.push((Slow::when(cycle, -fall * 1e-3, true), false));
            edges.push((Slow::when(cycle, rise * 1e-3, false), true));
        }
        for &(crossing, count) in &self.extra {
            let (at, rising) = edges[crossing];
            for pair in 1..=count {
                edges.push((at + (2 * pair - 1) as f64 * 1e-6, !rising));
                edges.push((at + (2 * pair) as f64 * 1e-6, rising));
            }
        }
        edges.sort_by(|a, b| a.0.total_cmp(&b.0));
        edges
    }

    fn wave(&self) -> Waveform {
        let edges = self.edges();
        let end = if self.second.is_some() { 800e-6 } else { 400e-6 };
        let breaks: Vec<f64> = edges.iter().map(|edge| edge.0).collect();
        let time = grid(end, 0.1e-6, &breaks);
        let gain_reset = |t: f64| {
            let mut level = VDD;
            for &(at, rising) in &edges {
                if t >= at - EDGE / 2.0 {
                    level = step(t, at, rising);
                }
            }
            level
        };
        let names = ["time", "drv", "vcm", "gain_reset"].map(str::to_string).to_vec();
        let columns = vec![
            time.clone(),
            time.iter().map(|&t| VCM + Slow::triangle(t)).collect(),
            time.iter().map(|_| VCM).collect(),
            time.iter().map(|&t| gain_reset(t)).collect(),
        ];
        Waveform { file: "synthetic".to_string(), names, columns }
    }
}

fn slow(fall_mv: f64, rise_mv: f64) -> Slow {
    Slow { fall_mv, rise_mv, extra: vec![], second: None }
}

#[test]
fn reset_delay_just_past_the_limit() {
    // nine falling crossings after rst_n rises; the worst first and last
    for worst in [79.9e-9, 80.1e-9] {
        let mut delays = vec![40e-9; 10];
        delays[0] = worst;
        near("reset_delay_ns, worst first", figure(Figure::ResetDelayNs, &Fast::new(&delays).wave()), worst * 1e9, 1e-3);
        let mut delays = vec![40e-9; 10];
        delays[9] = worst;
        near("reset_delay_ns, worst last", figure(Figure::ResetDelayNs, &Fast::new(&delays).wave()), worst * 1e9, 1e-3);
    }
}

#[test]
fn reset_delay_by_hand() {
    // every opening 50 ns after drv's falling crossing through vcm: 50 ns
    near("reset_delay_ns of 50 ns", figure(Figure::ResetDelayNs, &Fast::new(&[50e-9; 10]).wave()), 50.0, 1e-3);
    // an opening 20 ns before the crossing and the rest before it too: -20 ns, which fails a lone
    // maximum under signoff's rule on negative figures
    near("reset_delay_ns of an early opening", figure(Figure::ResetDelayNs, &Fast::new(&[-30e-9, -20e-9, -25e-9, -30e-9, -30e-9, -30e-9, -30e-9, -30e-9, -30e-9, -30e-9]).wave()), -20.0, 1e-3);
}

#[test]
fn reset_delay_fails_without_a_reset_or_an_opening() {
    let failing = Figure::ResetDelayNs.failing();
    let no_release = Fast { release: None, ..Fast::new(&[40e-9; 10]) };
    assert_eq!(figure(Figure::ResetDelayNs, &no_release.wave()), failing, "rst_n never rises");
    let mut delays: Vec<Option<f64>> = vec![Some(40e-9); 10];
    delays[4] = None;
    let missing = Fast { delays, ..Fast::new(&[]) };
    assert_eq!(figure(Figure::ResetDelayNs, &missing.wave()), failing, "a crossing without an opening");
    // an opening a third of a period late belongs to no crossing
    let mut delays = vec![40e-9; 10];
    delays[3] = PERIOD / 3.0;
    assert_eq!(figure(Figure::ResetDelayNs, &Fast::new(&delays).wave()), failing, "an opening 33 us late");
    let short = Fast { end: 40e-6, ..Fast::new(&[40e-9; 10]) };
    assert_eq!(figure(Figure::ResetDelayNs, &short.wave()), failing, "no falling crossing after rst_n rises");
}

#[test]
fn trip_error_just_past_the_limit() {
    // the worst on the falling sweep and on the rising one, in both orders
    for worst in [4.99, 5.01] {
        near("trip_error_mv, falling worst", figure(Figure::TripErrorMv, &slow(worst, 1.0).wave()), worst, 1e-4);
        near("trip_error_mv, rising worst", figure(Figure::TripErrorMv, &slow(1.0, worst).wave()), worst, 1e-4);
    }
    // the worst in the second triangle, and in the first
    let later = Slow { second: Some((0.5, 4.99)), ..slow(1.0, 1.0) };
    near("trip_error_mv, worst in the second triangle", figure(Figure::TripErrorMv, &later.wave()), 4.99, 1e-4);
    let earlier = Slow { second: Some((0.5, 1.0)), ..slow(5.01, 1.0) };
    near("trip_error_mv, worst in the first triangle", figure(Figure::TripErrorMv, &earlier.wave()), 5.01, 1e-4);
}

#[test]
fn trip_point_by_hand() {
    // trip points at -2.5 mV falling and +1.5 mV rising: 2.5 mV, and one edge per crossing
    let wave = slow(2.5, 1.5).wave();
    near("trip_error_mv by hand", figure(Figure::TripErrorMv, &wave), 2.5, 1e-4);
    assert_eq!(figure(Figure::ChatterEdges, &wave), 1.0);
    // a trip past the crossing on the wrong side (the output falls while drv is still above vcm)
    near("trip_error_mv of an early trip", figure(Figure::TripErrorMv, &slow(-3.0, 1.0).wave()), 3.0, 1e-4);
}

#[test]
fn chatter_counts_edges_per_crossing() {
    let chattering = |extra: Vec<(usize, usize)>| Slow { extra, ..slow(1.0, 1.0) };
    assert_eq!(figure(Figure::ChatterEdges, &chattering(vec![(0, 1)]).wave()), 3.0, "three edges at the falling crossing");
    assert_eq!(figure(Figure::ChatterEdges, &chattering(vec![(1, 1)]).wave()), 3.0, "three edges at the rising crossing");
    // unequal counts in both orders: 1 and 5 edges
    assert_eq!(figure(Figure::ChatterEdges, &chattering(vec![(1, 2)]).wave()), 5.0, "five edges last");
    assert_eq!(figure(Figure::ChatterEdges, &chattering(vec![(0, 2)]).wave()), 5.0, "five edges first");
    // a crossing without an edge, first and last
    let two = Slow { second: Some((1.0, 1.0)), ..slow(1.0, 1.0) };
    assert_eq!(figure(Figure::ChatterEdges, &two.wave()), 1.0, "two whole triangles");
    let flat = |t: f64| if t < Slow::when(0, -1e-3, true) { VDD } else { 0.0 };
    let wave = slow(1.0, 1.0).wave();
    let time = wave.time().to_vec();
    let mut missing = wave.clone();
    missing.columns[3] = time.iter().map(|&t| flat(t)).collect();
    assert_eq!(figure(Figure::ChatterEdges, &missing), 0.0, "no edge at the rising crossing");
    let mut missing = wave.clone();
    missing.columns[3] = time.iter().map(|&t| if t < Slow::when(0, 1e-3, false) { VDD } else { 0.0 }).collect();
    assert_eq!(figure(Figure::ChatterEdges, &missing), 0.0, "no edge at the falling crossing");
    // as far from 1 each way, 0 and 2 edges: the greater
    let mut tied = wave.clone();
    let (down, up) = (Slow::when(0, -1e-3, true), Slow::when(0, 1e-3, false));
    tied.columns[3] = time.iter().map(|&t| if t < up || t > up + 1e-6 { VDD } else { 0.0 }).collect();
    assert!(down < up);
    assert_eq!(figure(Figure::ChatterEdges, &tied), 2.0, "no edge at the falling crossing and two at the rising one");
}

#[test]
fn trip_and_chatter_fail_without_crossings_or_edges() {
    let wave = slow(1.0, 1.0).wave();
    let mut flat = wave.clone();
    flat.columns[3] = vec![VDD; wave.time().len()];
    assert_eq!(figure(Figure::TripErrorMv, &flat), Figure::TripErrorMv.failing(), "gain_reset never moves");
    let mut above = wave.clone();
    above.columns[1] = wave.time().iter().map(|_| VCM + 0.02).collect();
    assert_eq!(figure(Figure::ChatterEdges, &above), Figure::ChatterEdges.failing(), "drv never crosses vcm");
}

#[test]
fn supply_just_past_the_budget_and_by_hand() {
    // 12 uA after rst_n rises, with a sine of 3 uA that whole periods cancel
    let wave = Fast::new(&[40e-9; 10]).wave();
    near("period_supply_ua by hand", figure(Figure::PeriodSupplyUa, &wave), 12.0, 1e-3);
    for current in [24.99e-6, 25.01e-6] {
        let mut drawn = wave.clone();
        let time = drawn.time().to_vec();
        drawn.columns[5] = time.iter().map(|&t| if t > RELEASE { current } else { 0.0 }).collect();
        near("period_supply_ua at the budget", figure(Figure::PeriodSupplyUa, &drawn), current * 1e6, 1e-3);
    }
    let short = Fast { end: RELEASE + 0.9 * PERIOD, ..Fast::new(&[40e-9; 10]) };
    assert_eq!(figure(Figure::PeriodSupplyUa, &short.wave()), Figure::PeriodSupplyUa.failing(), "less than a period after rst_n rises");
    let no_release = Fast { release: None, ..Fast::new(&[40e-9; 10]) };
    assert_eq!(figure(Figure::PeriodSupplyUa, &no_release.wave()), Figure::PeriodSupplyUa.failing(), "rst_n never rises");
}

/// The waveform as wrdata writes it.
fn text(waveform: &Waveform) -> String {
    let mut text = format!(" {}\n", waveform.names.join("  "));
    for row in 0..waveform.columns[0].len() {
        let fields: Vec<String> = waveform.columns.iter().map(|column| format!("{:e}", column[row])).collect();
        text.push_str(&format!(" {}\n", fields.join("  ")));
    }
    text
}

fn run(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_waspik")).current_dir(root()).arg("measure").args(arguments).env_remove("SIGNOFF_DIR").env_remove("SIGNOFF_VDD").output().unwrap()
}

fn refused(case: &str, arguments: &[&str], says: &[&str]) {
    let output = run(arguments);
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    println!("{case}: {}", stderr.trim());
    assert!(!output.status.success(), "{case}: exit 0");
    assert!(output.stdout.is_empty(), "{case}: printed {:?}", String::from_utf8_lossy(&output.stdout));
    for words in says {
        assert!(stderr.contains(words), "{case}: {stderr:?} does not say {words:?}");
    }
}

#[test]
fn binary_prints_the_figures_of_both_files() {
    let folder = scratch("binary");
    let fast = folder.join("ctrl.txt");
    std::fs::write(&fast, text(&Fast::new(&[50e-9; 10]).wave())).unwrap();
    let slow_file = folder.join("ctrl_trip.txt");
    std::fs::write(&slow_file, text(&slow(2.5, 1.5).wave())).unwrap();
    let printed = |arguments: &[&str]| -> Vec<(String, f64)> {
        let output = run(arguments);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        String::from_utf8_lossy(&output.stdout)
            .lines()
            .map(|line| {
                let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("{line:?} is not name = value"));
                (name.to_string(), value.parse().unwrap_or_else(|_| panic!("{line:?} holds no number")))
            })
            .collect()
    };
    let lines = printed(&[fast.to_str().unwrap(), "reset_delay_ns", "period_supply_ua"]);
    assert_eq!(lines.iter().map(|(name, _)| name.as_str()).collect::<Vec<_>>(), ["reset_delay_ns", "period_supply_ua"]);
    near("reset_delay_ns through the binary", lines[0].1, 50.0, 1e-3);
    near("period_supply_ua through the binary", lines[1].1, 12.0, 1e-3);
    let lines = printed(&[slow_file.to_str().unwrap(), "trip_error_mv", "chatter_edges"]);
    near("trip_error_mv through the binary", lines[0].1, 2.5, 1e-4);
    assert_eq!(lines[1], ("chatter_edges".to_string(), 1.0));
}

#[test]
fn binary_refuses_bad_files() {
    let folder = scratch("bad");
    let good = text(&slow(1.0, 1.0).wave());
    let case = |name: &str, text: &str| {
        let path = folder.join(format!("{name}.txt"));
        std::fs::write(&path, text).unwrap();
        path.to_str().unwrap().to_string()
    };
    let missing = folder.join("missing.txt");
    refused("missing file", &[missing.to_str().unwrap(), "trip_error_mv"], &["no waveform file", "missing.txt"]);
    let rows = good.lines().count();
    let truncated = &good[..good.trim_end().rfind("  ").unwrap()];
    refused("truncated last row", &[&case("truncated", truncated), "trip_error_mv"], &["truncated.txt", &format!("line {rows} has 3 fields, not the 4 columns")]);
    let mut lines: Vec<String> = good.lines().map(str::to_string).collect();
    lines[20] = lines[20].replacen("1.6", "l.6", 1);
    refused("garbled number", &[&case("garbled", &(lines.join("\n") + "\n")), "chatter_edges"], &["garbled.txt", "line 21", "is not a number"]);
    refused("empty file", &[&case("empty", ""), "trip_error_mv"], &["empty.txt", "no header"]);
    let renamed = good.replacen("gain_reset", "v(gain_reset)", 1);
    refused("missing column", &[&case("column", &renamed), "trip_error_mv"], &["column.txt", "trip_error_mv needs column gain_reset"]);
    // the fast file has no rst_n column here, which reset_delay_ns needs
    refused("no rst_n", &[&case("no_rst_n", &good), "reset_delay_ns"], &["reset_delay_ns needs column rst_n"]);
}
