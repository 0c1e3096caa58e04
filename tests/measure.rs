//! waspik measure on synthetic waveforms: each figure just past its limit on both sides, the
//! worst case first and last, degenerate waveforms, hand figures, ngspice's .meas on the same
//! samples replayed through PWL sources, and bad files through the binary.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::PathBuf;
use std::process::{Command, Output};
use waspik::measure::{self, Control, Figure, Setting, Waveform};
use waspik::spec::{self, Spec};
use waspik::spice;

const PERIOD: f64 = 100e-6;
const OMEGA: f64 = 2.0 * PI / PERIOD;
const RAMP: f64 = 1e-9;
const EDGE: f64 = 10e-9;
const VDD: f64 = 3.3;
const LEVELS: [f64; 7] = [10.0, 30.0, 50.0, 70.0, 90.0, 110.0, 130.0];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(case: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-measure-{}-{case}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn setting() -> Setting {
    let Spec::Gyro(gyro) = spec::load(&root().join("specs/gyro_10k.toml")).unwrap() else { panic!("not a front end") };
    Setting::new(&gyro, None, VDD, 1e3).unwrap()
}

/// Times from 0 to `end` with steps alternating between 0.6 and 1.4 us, and every breakpoint.
fn grid(end: f64, breaks: &[f64]) -> Vec<f64> {
    grid_of(end, 0.6e-6, 1.4e-6, breaks)
}

/// Times from 0 to `end` with steps alternating between `short` and `long`, and every breakpoint.
fn grid_of(end: f64, short: f64, long: f64, breaks: &[f64]) -> Vec<f64> {
    let mut times = Vec::new();
    let mut t = 0.0;
    let mut first = true;
    while t < end {
        times.push(t);
        t += if first { short } else { long };
        first = !first;
    }
    times.push(end);
    times.extend(breaks.iter().copied().filter(|&time| (0.0..=end).contains(&time)));
    times.sort_by(f64::total_cmp);
    times.dedup_by(|later, earlier| *later - *earlier < 1e-13);
    times
}

type Signal<'a> = (&'a str, &'a dyn Fn(f64) -> f64);

fn sampled(time: Vec<f64>, signals: &[Signal]) -> Waveform {
    let mut names = vec!["time".to_string()];
    let mut columns = vec![time.clone()];
    for (name, signal) in signals {
        names.push(name.to_string());
        columns.push(time.iter().map(|&t| signal(t)).collect());
    }
    Waveform { file: "synthetic".to_string(), names, columns }
}

/// The waveform as wrdata writes it, with every value in full.
fn text(waveform: &Waveform) -> String {
    let mut text = format!(" {}\n", waveform.names.join("  "));
    for row in 0..waveform.columns[0].len() {
        let fields: Vec<String> = waveform.columns.iter().map(|column| format!("{:e}", column[row])).collect();
        text.push_str(&format!(" {}\n", fields.join("  ")));
    }
    text
}

fn write(case: &str, waveform: &Waveform) -> PathBuf {
    let path = scratch(case).join("wave.txt");
    std::fs::write(&path, text(waveform)).unwrap();
    path
}

fn figure(figure: Figure, waveform: &Waveform) -> f64 {
    measure::measure(figure, waveform, &setting()).unwrap()
}

fn near(what: &str, found: f64, expected: f64, tolerance: f64) {
    println!("{what}: {found} against {expected}");
    assert!((found - expected).abs() <= tolerance, "{what}: {found}, not {expected} within {tolerance}");
}

/// waspik measure from the project's root, without signoff's variables unless `environment`
/// sets them.
fn run(arguments: &[&str], environment: &[(&str, &str)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_waspik"));
    command.current_dir(root()).arg("measure").args(arguments).env_remove("SIGNOFF_DIR").env_remove("SIGNOFF_VDD");
    for (name, value) in environment {
        command.env(name, value);
    }
    command.output().unwrap()
}

/// The lines that the binary printed, in order, as (name, value); a failing exit is a panic.
fn printed(arguments: &[&str], environment: &[(&str, &str)]) -> Vec<(String, f64)> {
    let output = run(arguments, environment);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "exit {}: {}", output.status, String::from_utf8_lossy(&output.stderr));
    stdout
        .lines()
        .map(|line| {
            let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("{line:?} is not name = value"));
            (name.to_string(), value.parse().unwrap_or_else(|_| panic!("{line:?} holds no number")))
        })
        .collect()
}

fn refused(case: &str, arguments: &[&str], says: &[&str]) {
    let output = run(arguments, &[]);
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    println!("{case}: {}", stderr.trim());
    assert!(!output.status.success(), "{case}: exit 0");
    assert!(output.stdout.is_empty(), "{case}: printed {:?}", String::from_utf8_lossy(&output.stdout));
    for words in says {
        assert!(stderr.contains(words), "{case}: {stderr:?} does not say {words:?}");
    }
}

/// A deck that replays columns of a waveform through PWL sources, one node per column, runs
/// the measures and prints each name asked for in full.
fn replay(waveform: &Waveform, nodes: &[&str], measures: &[String], names: &[&str]) -> String {
    let time = waveform.time();
    let mut deck = vec!["replay of a synthetic waveform".to_string()];
    for node in nodes {
        let values = waveform.column(node).unwrap();
        deck.push(format!("v{node} {node} 0 pwl("));
        for (t, value) in time.iter().zip(values) {
            deck.push(format!("+ {t:e} {value:e}"));
        }
        deck.push("+ )".to_string());
        deck.push(format!("r{node} {node} 0 1meg"));
    }
    deck.extend([".control".to_string(), "set num_threads=1".to_string(), "set numdgt=15".to_string()]);
    // A short maximum step keeps ngspice's least breakpoint spacing below the 1 ns edges.
    deck.push(format!("tran 0.1u {:e} 0 0.1u", time[time.len() - 1]));
    deck.extend(measures.iter().cloned());
    deck.extend(names.iter().map(|name| format!("print {name}")));
    deck.extend([".endc".to_string(), ".end".to_string()]);
    deck.join("\n") + "\n"
}

fn ngspice(case: &str, deck: &str) -> BTreeMap<String, f64> {
    let folder = scratch(case);
    spice::run(&folder, deck).unwrap();
    spice::printed(&folder).unwrap()
}

/// dcs through `values`, each level held for `periods` carrier periods after a ramp of 1 ns
/// with a row in its middle.
struct Steps {
    values: Vec<f64>,
    periods: f64,
}

impl Steps {
    fn length(&self) -> f64 {
        self.periods * PERIOD
    }

    fn end(&self) -> f64 {
        self.values.len() as f64 * self.length()
    }

    /// Where the ramp into level k begins.
    fn ramp(&self, k: usize) -> f64 {
        k as f64 * self.length()
    }

    /// Where level k starts, after its ramp.
    fn start(&self, k: usize) -> f64 {
        if k == 0 {
            0.0
        } else {
            self.ramp(k) + RAMP
        }
    }

    /// Where the last period of level k ends.
    fn level_end(&self, k: usize) -> f64 {
        if k + 1 == self.values.len() {
            self.end()
        } else {
            self.start(k + 1)
        }
    }

    /// The level at t and the time since its ramp began.
    fn at(&self, t: f64) -> (usize, f64) {
        let k = ((t / self.length()).floor() as usize).min(self.values.len() - 1);
        (k, t - self.ramp(k))
    }

    fn dcs(&self, t: f64) -> f64 {
        let (k, since) = self.at(t);
        if k > 0 && since < RAMP {
            self.values[k - 1] + (self.values[k] - self.values[k - 1]) * since / RAMP
        } else {
            self.values[k]
        }
    }

    fn breaks(&self) -> Vec<f64> {
        (1..self.values.len()).flat_map(|k| [self.ramp(k), self.ramp(k) + RAMP / 2.0, self.ramp(k) + RAMP]).collect()
    }
}

/// A front end at the levels of `steps` whose pout reaches `targets` (one per level) with a time
/// constant of 5 us and carries 1 mV of carrier, and whose supply current at the level at
/// 130 fF is `idd_130` in A (250 uA at the others) with 50 uA of carrier on it.
fn levels_wave(steps: &Steps, targets: &[f64], idd_130: f64) -> Waveform {
    let pout = |t: f64| {
        let (k, since) = steps.at(t);
        let before = if k == 0 { targets[0] } else { targets[k - 1] };
        targets[k] + (before - targets[k]) * (-since / 5e-6).exp() + 1e-3 * (OMEGA * t).sin()
    };
    let idd = |t: f64| {
        let (k, _) = steps.at(t);
        let current = if steps.values[k] == 130.0 { idd_130 } else { 250e-6 };
        -(current + 50e-6 * (OMEGA * t).sin() + 20e-6 * (2.0 * OMEGA * t).cos())
    };
    let dcs = |t: f64| steps.dcs(t);
    sampled(grid(steps.end(), &steps.breaks()), &[("dcs", &dcs), ("pout", &pout), ("idd", &idd)])
}

/// pout on a nominal line of 8 mV/fF with `deviation` in V at the levels named.
fn targets(values: &[f64], deviation: &[(f64, f64)]) -> Vec<f64> {
    values.iter().map(|&dcs| 0.3 + 8e-3 * dcs + deviation.iter().filter(|(at, _)| *at == dcs).map(|(_, by)| by).sum::<f64>()).collect()
}

fn nonlinearity(order: &[f64], deviation: &[(f64, f64)]) -> f64 {
    let steps = Steps { values: order.to_vec(), periods: 5.0 };
    figure(Figure::NonlinPct, &levels_wave(&steps, &targets(order, deviation), 250e-6))
}

#[test]
fn nonlinearity_just_past_the_limit() {
    let ascending = LEVELS.to_vec();
    let descending: Vec<f64> = LEVELS.iter().rev().copied().collect();
    // 1 % of the 0.96 V span is 9.6 mV
    for pct in [1.01, 0.99] {
        let worst = pct / 100.0 * 0.96;
        for order in [&ascending, &descending] {
            let first = nonlinearity(order, &[(30.0, worst), (110.0, -0.005)]);
            let last = nonlinearity(order, &[(30.0, -0.005), (110.0, worst)]);
            near(&format!("nonlin_pct {pct} at 30 fF, order {order:?}"), first, pct, 1e-4);
            near(&format!("nonlin_pct {pct} at 110 fF, order {order:?}"), last, pct, 1e-4);
        }
    }
    // the worst level as the file's first level
    let rotated = [50.0, 10.0, 30.0, 70.0, 90.0, 110.0, 130.0];
    near("nonlin_pct with 50 fF first", nonlinearity(&rotated, &[(50.0, -0.0101 * 0.96)]), 1.01, 1e-4);
}

#[test]
fn nonlinearity_and_gain_by_hand() {
    // p = 0.38, 0.54 ... 1.34 V with 70 fF 6 mV high: the line runs through the ends, so
    // nonlin_pct = 6 / 960 x 100 = 0.625 and gain_mv_ff = 960 mV / 120 fF = 8
    let steps = Steps { values: LEVELS.to_vec(), periods: 5.0 };
    let wave = levels_wave(&steps, &targets(&LEVELS, &[(70.0, 0.006)]), 250e-6);
    near("nonlin_pct by hand", figure(Figure::NonlinPct, &wave), 0.625, 1e-4);
    near("gain_mv_ff by hand", figure(Figure::GainMvFf, &wave), 8.0, 1e-5);
    // The ends 12 mV inside the nominal line give a span of 0.936 V and an endpoint line 0.2 mV/fF
    // less steep, which lies 8, 4, 0, -4 and -8 mV from the nominal line at 30 to 110 fF. With
    // 90 fF a further 5 mV up, the levels lie -8, -4, 0, 9 and 8 mV from the endpoint line.
    let wave = levels_wave(&steps, &targets(&LEVELS, &[(10.0, 0.012), (130.0, -0.012), (90.0, 0.005)]), 250e-6);
    near("nonlin_pct by hand, tilted ends", figure(Figure::NonlinPct, &wave), 9.0 / 936.0 * 100.0, 1e-4);
    near("gain_mv_ff by hand, tilted ends", figure(Figure::GainMvFf, &wave), 936.0 / 120.0, 1e-5);
}

#[test]
fn gain_just_past_the_limits() {
    let steps = Steps { values: LEVELS.to_vec(), periods: 5.0 };
    for gain in [7.19, 7.21, 8.79, 8.81] {
        let targets: Vec<f64> = LEVELS.iter().map(|dcs| 0.4 + gain * 1e-3 * dcs).collect();
        let wave = levels_wave(&steps, &targets, 250e-6);
        near(&format!("gain_mv_ff {gain}"), figure(Figure::GainMvFf, &wave), gain, 1e-4);
        near(&format!("nonlin_pct at gain {gain}"), figure(Figure::NonlinPct, &wave), 0.0, 1e-4);
    }
}

#[test]
fn level_means_against_ngspice() {
    // pout still settling at 5 us and with 1 mV of carrier on it
    let steps = Steps { values: LEVELS.to_vec(), periods: 5.0 };
    let wave = levels_wave(&steps, &targets(&LEVELS, &[(30.0, 0.004), (90.0, -0.007)]), 250e-6);
    let mut measures = Vec::new();
    let mut names = Vec::new();
    for k in 0..LEVELS.len() {
        let end = steps.level_end(k);
        measures.push(format!("meas tran integral{k} integ v(pout) from={:e} to={end:e}", end - PERIOD));
        measures.push(format!("let mean{k} = integral{k} / {PERIOD:e}"));
        names.push(format!("mean{k}"));
    }
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let values = ngspice("levels", &replay(&wave, &["pout"], &measures, &names));
    // ngspice's avg snaps its window to the samples, so the mean is taken as integ over the
    // length. ngspice keeps seven significant digits of an integ, about 1 uV of a mean here.
    let means: Vec<f64> = (0..LEVELS.len()).map(|k| values[&format!("mean{k}")]).collect();
    let span = means[6] - means[0];
    let worst = (0..LEVELS.len()).map(|k| (means[k] - means[0] - span * (LEVELS[k] - 10.0) / 120.0).abs()).fold(0.0, f64::max);
    near("nonlin_pct against ngspice", figure(Figure::NonlinPct, &wave), worst / span * 100.0, 2e-4);
    near("gain_mv_ff against ngspice", figure(Figure::GainMvFf, &wave), span / 120.0 * 1000.0, 2e-5);
}

#[test]
fn levels_flat_reversed_or_missing() {
    let steps = Steps { values: LEVELS.to_vec(), periods: 5.0 };
    let flat = levels_wave(&steps, &[1.0; 7], 250e-6);
    assert_eq!(figure(Figure::NonlinPct, &flat), 100.0);
    near("gain_mv_ff flat", figure(Figure::GainMvFf, &flat), 0.0, 1e-9);
    let reversed: Vec<f64> = LEVELS.iter().map(|dcs| 1.5 - 8e-3 * dcs).collect();
    let reversed = levels_wave(&steps, &reversed, 250e-6);
    assert_eq!(figure(Figure::NonlinPct, &reversed), 100.0);
    near("gain_mv_ff reversed", figure(Figure::GainMvFf, &reversed), -8.0, 1e-4);
    // a span of 0.45 V is below half the nominal 0.96 V
    let small: Vec<f64> = LEVELS.iter().map(|dcs| 0.4 + 3.75e-3 * dcs).collect();
    assert_eq!(figure(Figure::NonlinPct, &levels_wave(&steps, &small, 250e-6)), 100.0);
    let no_top = Steps { values: LEVELS[..6].to_vec(), periods: 5.0 };
    let no_top = levels_wave(&no_top, &targets(&LEVELS[..6], &[]), 250e-6);
    assert_eq!(figure(Figure::NonlinPct, &no_top), 100.0);
    assert_eq!(figure(Figure::GainMvFf, &no_top), 0.0);
    assert_eq!(figure(Figure::IddUa, &no_top), 1e6);
    // levels shorter than one period are not used, so neither end is there
    let short = Steps { values: LEVELS.to_vec(), periods: 0.8 };
    let short = levels_wave(&short, &targets(&LEVELS, &[]), 250e-6);
    assert_eq!(figure(Figure::NonlinPct, &short), 100.0);
    assert_eq!(figure(Figure::GainMvFf, &short), 0.0);
}

#[test]
fn supply_current_just_past_the_limit() {
    let steps = Steps { values: LEVELS.to_vec(), periods: 5.0 };
    for current in [301e-6, 299e-6] {
        let wave = levels_wave(&steps, &targets(&LEVELS, &[]), current);
        near(&format!("idd_ua {current}"), figure(Figure::IddUa, &wave), current * 1e6, 1e-3);
    }
    // the level at 130 fF first in the file, and again shorter than four periods
    let first = Steps { values: vec![130.0, 10.0, 70.0], periods: 5.0 };
    near("idd_ua at the first level", figure(Figure::IddUa, &levels_wave(&first, &[1.34, 0.38, 0.86], 301e-6)), 301.0, 1e-3);
    let short = Steps { values: LEVELS.to_vec(), periods: 3.9 };
    assert_eq!(figure(Figure::IddUa, &levels_wave(&short, &targets(&LEVELS, &[]), 200e-6)), 1e6);
}

#[test]
fn supply_current_against_ngspice() {
    // The current rises by 10 uA per period through each level, so a window of another length
    // gives another mean. The last level at 130 fF starts at 15 periods and 1 ns, and its last
    // four periods, from 16 to 20, have their mean at 18 periods, 3 periods less 1 ns into the
    // level: 250 uA + 10 uA x (3 - 1e-5) = 280 uA less 0.1 nA.
    let steps = Steps { values: vec![10.0, 130.0, 70.0, 130.0], periods: 5.0 };
    let idd = |t: f64| {
        let (k, since) = steps.at(t);
        -(250e-6 + 10e-6 * (since - if k == 0 { 0.0 } else { RAMP }) / PERIOD + 50e-6 * (OMEGA * t).sin())
    };
    let dcs = |t: f64| steps.dcs(t);
    let wave = sampled(grid(steps.end(), &steps.breaks()), &[("dcs", &dcs), ("idd", &idd)]);
    let end = steps.level_end(3);
    let measures = vec![format!("meas tran charge integ v(idd) from={:e} to={end:e}", end - 4.0 * PERIOD), format!("let idd_ua = -charge / {:e} * 1e6", 4.0 * PERIOD)];
    let values = ngspice("supply", &replay(&wave, &["idd"], &measures, &["idd_ua"]));
    // ngspice keeps seven significant digits of an integ
    near("idd_ua against ngspice", figure(Figure::IddUa, &wave), values["idd_ua"], 5e-4);
    near("idd_ua by hand", figure(Figure::IddUa, &wave), 280.0 - 1e-4, 1e-6);
}

/// Share pulses on p1 and p2 in turn, from 40 to 50 us of each period with 10 ns edges, one per
/// slope; pout moves at slopes[k] V/s in the hold after pulse k, with 5 mV of charge injection
/// that decays within 1 us, and at `outside` V/s before the first pulse and after the last.
fn hold_wave(slopes: &[f64], outside: f64) -> Waveform {
    let pulses = slopes.len() + 1;
    let rise = |k: usize| k as f64 * PERIOD + 40e-6;
    let fall = |k: usize| k as f64 * PERIOD + 50e-6;
    let pulse = move |k: usize, t: f64| {
        let (rise, fall) = (rise(k), fall(k));
        let rising = ((t - rise) / EDGE).clamp(0.0, 1.0);
        let falling = ((t - fall) / EDGE).clamp(0.0, 1.0);
        VDD * (rising - falling)
    };
    let p1 = move |t: f64| (0..pulses).step_by(2).map(|k| pulse(k, t)).sum::<f64>();
    let p2 = move |t: f64| (1..pulses).step_by(2).map(|k| pulse(k, t)).sum::<f64>();
    let base = |k: usize| 1.0 + 0.1 * k as f64;
    let pout = |t: f64| {
        if t < rise(0) {
            return base(0) + outside * (t - rise(0));
        }
        let k = ((t - rise(0)) / PERIOD).floor() as usize;
        let held = fall(k) + EDGE;
        if t < held {
            // the share pulse carries pout to its next value
            let from = if k == 0 { base(0) } else { base(k) + slopes[k - 1] * (rise(k) - fall(k - 1) - EDGE) };
            return from + (base(k + 1) - from) * (t - rise(k)) / (held - rise(k));
        }
        let slope = slopes.get(k).copied().unwrap_or(outside);
        let injection = 5e-3 * (1.0 - (t - held) / 1e-6).max(0.0);
        base(k + 1) + slope * (t - held) + injection
    };
    let end = pulses as f64 * PERIOD;
    let breaks: Vec<f64> = (0..pulses).flat_map(|k| [rise(k), rise(k) + EDGE, fall(k), fall(k) + EDGE, fall(k) + EDGE + 1e-6]).collect();
    sampled(grid(end, &breaks), &[("pout", &pout), ("p1", &p1), ("p2", &p2)])
}

#[test]
fn droop_just_past_the_limit() {
    // 1.01 mV per 100 us is 10.1 V/s; the stretches outside the holds move at 50 V/s
    for droop in [1.01, 0.99] {
        let slope = droop * 1e-3 / PERIOD;
        for sign in [-1.0, 1.0] {
            let first = hold_wave(&[sign * slope, -3.0, 2.0, -3.0, 3.0], -50.0);
            let last = hold_wave(&[-3.0, 2.0, -3.0, 3.0, sign * slope], 50.0);
            near(&format!("droop_mv {droop} of sign {sign}, first hold"), figure(Figure::DroopMv, &first), droop, 1e-6);
            near(&format!("droop_mv {droop} of sign {sign}, last hold"), figure(Figure::DroopMv, &last), droop, 1e-6);
        }
    }
}

#[test]
fn droop_by_hand() {
    // One hold from the fall of p1 at 50.005 us to the rise of p2 at 140.005 us, trimmed by 2 us
    // at each end to 52.005 us and 138.005 us. pout falls 2 V/s x 86 us = 172 uV there, which is
    // 172 uV x 100 us / 86 us = 0.2 mV per period. The injection of 5 mV ends inside the trim.
    let wave = hold_wave(&[-2.0], 0.0);
    let pout = wave.column("pout").unwrap();
    let change = measure::value_at(wave.time(), pout, 138.005e-6) - measure::value_at(wave.time(), pout, 52.005e-6);
    near("pout over the trimmed hold", change, -2.0 * 86e-6, 1e-12);
    near("droop_mv by hand", figure(Figure::DroopMv, &wave), 0.2, 1e-9);
}

#[test]
fn droop_without_a_hold() {
    let flat = sampled(grid(5.0 * PERIOD, &[]), &[("pout", &|_| 1.0), ("p1", &|_| 0.0), ("p2", &|_| 0.0)]);
    assert_eq!(figure(Figure::DroopMv, &flat), 1000.0);
    // a single share pulse has no hold on both sides
    assert_eq!(figure(Figure::DroopMv, &hold_wave(&[], 1.0)), 1000.0);
    // pulses 3 us apart leave a trimmed hold shorter than a tenth of a period
    let close = |t: f64| if (10e-6..12e-6).contains(&t) || (15e-6..17e-6).contains(&t) { VDD } else { 0.0 };
    let close = sampled(grid(5.0 * PERIOD, &[10e-6, 12e-6, 15e-6, 17e-6]), &[("pout", &|t| t), ("p1", &close), ("p2", &|_| 0.0)]);
    assert_eq!(figure(Figure::DroopMv, &close), 1000.0);
}

/// The fe_step testbench: dcs steps through `values`, eight periods each, pout approaches
/// 0.3 V + 8 mV/fF x dcs with the time constant taus[k] from the start of level k, amp carries
/// the carrier at 1.65 mV/fF about vcm = 1.65 V, and both carry a baseline that rises to
/// `baseline` V within 0.5 us of the start of every level after the first and falls with the
/// time constant `baseline_tau`.
fn step_wave(values: &[f64], taus: &[f64], baseline: f64, baseline_tau: f64) -> (Steps, Waveform) {
    let steps = Steps { values: values.to_vec(), periods: 8.0 };
    let target = |k: usize| 0.3 + 8e-3 * values[k];
    let mut ends = vec![target(0)];
    for k in 1..values.len() {
        let length = steps.level_end(k) - steps.start(k);
        ends.push(target(k) + (ends[k - 1] - target(k)) * (-length / taus[k]).exp());
    }
    let offset = |t: f64| {
        let (k, since) = steps.at(t);
        if k == 0 || since < RAMP {
            0.0
        } else {
            let since = since - RAMP;
            baseline * (since / 0.5e-6).min(1.0) * (-since / baseline_tau).exp()
        }
    };
    let pout = |t: f64| {
        let (k, since) = steps.at(t);
        if k == 0 {
            return target(0);
        }
        let since = (since - RAMP).max(0.0);
        target(k) + (ends[k - 1] - target(k)) * (-since / taus[k]).exp() + offset(t)
    };
    let amp = |t: f64| {
        let (k, _) = steps.at(t);
        1.65 + 1.65e-3 * values[k] * (OMEGA * t).sin() + offset(t)
    };
    let dcs = |t: f64| steps.dcs(t);
    // rows at every peak of the carrier, as a fine step there would give
    let peaks = (0..(steps.end() / PERIOD * 2.0) as usize).map(|half| (half as f64 / 2.0 + 0.25) * PERIOD);
    let rises = (1..values.len()).map(|k| steps.start(k) + 0.5e-6);
    let breaks: Vec<f64> = steps.breaks().into_iter().chain(peaks).chain(rises).collect();
    let wave = sampled(grid(steps.end(), &breaks), &[("dcs", &dcs), ("pout", &pout), ("amp", &amp), ("vcm", &|_| 1.65)]);
    (steps, wave)
}

/// The time constant that reaches 1 % of a step in `periods`.
fn tau(periods: f64) -> f64 {
    periods * PERIOD / 100f64.ln()
}

#[test]
fn settling_just_past_the_limit() {
    let values = [10.0, 130.0, 10.0, 130.0, 10.0];
    for slowest in [3.05, 2.95] {
        let first = [0.0, tau(slowest), tau(1.5), tau(2.0), tau(1.0)];
        let last = [0.0, tau(1.5), tau(2.0), tau(1.0), tau(slowest)];
        for (case, taus) in [("first", first), ("last", last)] {
            let (_, wave) = step_wave(&values, &taus, 0.0, 1.0);
            near(&format!("settle_periods {slowest}, slowest step {case}"), figure(Figure::SettlePeriods, &wave), slowest, 2e-3);
        }
    }
}

#[test]
fn settling_against_ngspice() {
    // a fall of 0.96 V to 0.38 V, where pout last leaves 0.38 V + 9.6 mV on its way down
    let (steps, wave) = step_wave(&[130.0, 10.0], &[0.0, tau(2.3)], 0.0, 1.0);
    let start = steps.start(1);
    let measures = vec![format!("meas tran leaves when v(pout)={:e} fall=last from={start:e} to={:e}", 0.38 + 0.0096, steps.end())];
    let values = ngspice("settle", &replay(&wave, &["pout"], &measures, &["leaves"]));
    let settle = figure(Figure::SettlePeriods, &wave);
    near("settle_periods against ngspice", settle, (values["leaves"] - start) / PERIOD, 5e-5);
    near("settle_periods by hand", settle, 2.3, 1e-3);
}

#[test]
fn settling_counts_the_baseline() {
    // pout itself settles within a period, but the baseline of amp and pout falls from 50 mV
    // and leaves the 9.6 mV band at 3.05 periods: tau = 3.05 T / ln(50 / 9.6)
    let baseline_tau = 3.05 * PERIOD / (0.05f64 / 0.0096).ln();
    let (_, wave) = step_wave(&[10.0, 130.0], &[0.0, tau(0.8)], 0.05, baseline_tau);
    near("settle_periods with a falling baseline", figure(Figure::SettlePeriods, &wave), 3.05, 5e-3);
    // a baseline that stays 20 mV up never settles: the window's eight periods
    let (_, wave) = step_wave(&[10.0, 130.0], &[0.0, tau(0.8)], 0.02, 1.0);
    near("settle_periods with a baseline that stays", figure(Figure::SettlePeriods, &wave), 8.0, 1e-4);
}

#[test]
fn settling_unsettled_flat_or_missing() {
    // Still moving with a time constant of 4 periods, pout leaves the band about the final
    // value last at 7.3 periods, inside the last period: the window's eight periods.
    let (_, wave) = step_wave(&[10.0, 130.0, 10.0], &[0.0, tau(1.0), 4.0 * PERIOD], 0.0, 1.0);
    near("settle_periods still moving", figure(Figure::SettlePeriods, &wave), 8.0, 1e-4);
    // With 1.95 periods, the final value is the mean over the last period, 0.96 V x 1.95 x
    // (e^(-7 / 1.95) - e^(-8 / 1.95)) above 0.38 V, and pout leaves 1 % of the step above it at
    // 1.95 x ln(0.96 V / (band + tail)) periods, which fails as well.
    let (_, wave) = step_wave(&[10.0, 130.0, 10.0], &[0.0, tau(1.0), 1.95 * PERIOD], 0.0, 1.0);
    let tail = 0.96 * 1.95 * ((-7.0f64 / 1.95).exp() - (-8.0f64 / 1.95).exp());
    let band = 0.01 * (0.96 - tail);
    near("settle_periods moving slowly", figure(Figure::SettlePeriods, &wave), 1.95 * (0.96 / (band + tail)).ln(), 1e-3);
    let (steps, _) = step_wave(&[10.0, 130.0], &[0.0, 1.0], 0.0, 1.0);
    let dcs = |t: f64| steps.dcs(t);
    let flat = sampled(grid(steps.end(), &steps.breaks()), &[("dcs", &dcs), ("pout", &|_| 0.5), ("amp", &|_| 1.65), ("vcm", &|_| 1.65)]);
    near("settle_periods flat", figure(Figure::SettlePeriods, &flat), 8.0, 1e-4);
    let one = sampled(grid(8.0 * PERIOD, &[]), &[("dcs", &|_| 130.0), ("pout", &|_| 1.34), ("amp", &|_| 1.65), ("vcm", &|_| 1.65)]);
    assert_eq!(figure(Figure::SettlePeriods, &one), 1000.0);
}

/// The control table after reset: states alternate between clk and a share pulse on
/// boundaries T/2 apart, and state i ends gaps[i] before the next boundary.
struct Table {
    gaps: Vec<f64>,
    reset: Option<f64>,
    periods: usize,
    high: f64,
    /// a period whose share pulse goes to the other one of p1 and p2
    swapped_share: Option<usize>,
    /// a period whose dclk is inverted
    swapped_dclk: Option<usize>,
}

impl Table {
    fn new() -> Table {
        Table { gaps: vec![200e-9; 24], reset: Some(170e-6), periods: 12, high: VDD, swapped_share: None, swapped_dclk: None }
    }

    fn with_gap(mut self, state: usize, gap: f64) -> Table {
        self.gaps[state] = gap;
        self
    }

    fn boundary(i: usize) -> f64 {
        i as f64 * PERIOD / 2.0
    }

    fn wave(&self) -> Waveform {
        let states = 2 * self.periods;
        let reset = self.reset.unwrap_or(f64::INFINITY);
        let pulse = |start: f64, end: f64, t: f64| self.high * (((t - start) / EDGE).clamp(0.0, 1.0) - ((t - end) / EDGE).clamp(0.0, 1.0));
        let state = |i: usize, t: f64| pulse(Table::boundary(i), Table::boundary(i + 1) - self.gaps[i], t);
        let active = |i: usize| Table::boundary(i) >= reset;
        let even = |k: usize| k.is_multiple_of(2) != (self.swapped_dclk == Some(k));
        let on_p1 = |k: usize| k.is_multiple_of(2) != (self.swapped_share == Some(k));
        let clk = |t: f64| (0..states).step_by(2).map(|i| state(i, t)).sum::<f64>();
        let p1 = |t: f64| (1..states).step_by(2).filter(|&i| active(i) && on_p1(i / 2)).map(|i| state(i, t)).sum::<f64>();
        let p2 = |t: f64| (1..states).step_by(2).filter(|&i| active(i) && !on_p1(i / 2)).map(|i| state(i, t)).sum::<f64>();
        let dclk = |t: f64| (0..self.periods).filter(|&k| active(2 * k) && even(k)).map(|k| pulse(Table::boundary(2 * k), Table::boundary(2 * k + 2), t)).sum::<f64>();
        let rst_n = |t: f64| self.reset.map_or(0.0, |reset| self.high * ((t - reset) / 100e-9).clamp(0.0, 1.0));
        let mut breaks: Vec<f64> = self.reset.map_or(vec![], |reset| vec![reset, reset + 100e-9]);
        for i in 0..=states {
            let end = Table::boundary(i + 1) - self.gaps.get(i).copied().unwrap_or(0.0);
            breaks.extend([Table::boundary(i), Table::boundary(i) + EDGE, end, end + EDGE]);
        }
        let end = self.periods as f64 * PERIOD;
        sampled(grid(end, &breaks), &[("clk", &clk), ("p1", &p1), ("p2", &p2), ("dclk", &dclk), ("rst_n", &rst_n)])
    }
}

fn table(wave: &Waveform) -> (f64, f64) {
    (figure(Figure::TableOk, wave), figure(Figure::GapNs, wave))
}

#[test]
fn control_table_in_order() {
    // rst_n rises at 170 us, so the window runs from the rise of clk at 200.005 us, state A
    let wave = Table::new().wave();
    let (ok, gap) = table(&wave);
    assert_eq!(ok, 1.0);
    near("gap_ns of the nominal table", gap, 200.0, 1e-6);
    let control = Control {
        clk: wave.column("clk").unwrap(),
        p1: wave.column("p1").unwrap(),
        p2: wave.column("p2").unwrap(),
        dclk: wave.column("dclk").unwrap(),
        rst_n: wave.column("rst_n").unwrap(),
    };
    let intervals = measure::control_intervals(wave.time(), &control, &setting()).unwrap();
    assert!(intervals.len() >= 16, "{} states", intervals.len());
    near("first state's start", intervals[0].start, 200.005e-6, 1e-15);
    near("first state's end", intervals[0].end, 250.005e-6 - 200e-9, 1e-15);
}

#[test]
fn gap_just_past_the_limit() {
    // state 4 is the first A of the window and state 18 the last C before its end
    for gap in [99e-9, 101e-9] {
        for state in [4, 18] {
            let (ok, found) = table(&Table::new().with_gap(state, gap).with_gap(10, 150e-9).wave());
            assert_eq!(ok, 1.0, "gap {gap} after state {state}");
            near(&format!("gap_ns {gap} after state {state}"), found, gap * 1e9, 1e-6);
        }
    }
    // gaps before reset and after the window are not the table's
    let (ok, found) = table(&Table::new().with_gap(2, 50e-9).with_gap(22, 50e-9).wave());
    assert_eq!(ok, 1.0);
    near("gap_ns with short gaps outside the window", found, 200.0, 1e-6);
}

#[test]
fn gap_against_ngspice() {
    let wave = Table::new().with_gap(4, 99e-9).wave();
    // clk's third fall ends the window's first A, and p1's first rise starts its B
    let measures = vec![
        format!("meas tran clk_falls when v(clk)={} fall=3", VDD / 2.0),
        format!("meas tran p1_rises when v(p1)={} rise=1", VDD / 2.0),
        "let gap_ns = (p1_rises - clk_falls) * 1e9".to_string(),
    ];
    let values = ngspice("gap", &replay(&wave, &["clk", "p1"], &measures, &["gap_ns"]));
    near("gap_ns against ngspice", figure(Figure::GapNs, &wave), values["gap_ns"], 1e-6);
    near("gap_ns by hand", figure(Figure::GapNs, &wave), 99.0, 1e-6);
}

#[test]
fn control_table_faults() {
    let swapped = Table { swapped_share: Some(5), ..Table::new() };
    assert_eq!(table(&swapped.wave()).0, 0.0, "P1 in place of P2");
    let swapped = Table { swapped_dclk: Some(4), ..Table::new() };
    assert_eq!(table(&swapped.wave()).0, 0.0, "C in place of A");
    // P1 rises 50 ns before clk falls
    let (ok, gap) = table(&Table::new().with_gap(6, -50e-9).wave());
    assert_eq!(ok, 0.0, "P1 overlapping clk");
    near("gap_ns of P1 overlapping clk", gap, -50.0, 1e-6);
    // with rst_n up at 120 us, P2 from 150 us runs 50 ns into the first capture phase
    let (ok, gap) = table(&Table { reset: Some(120e-6), ..Table::new() }.with_gap(3, -50e-9).wave());
    assert_eq!(ok, 0.0, "P2 running into the window");
    near("gap_ns of P2 running into the window", gap, -50.0, 1e-6);
    let (ok, gap) = table(&Table { reset: Some(120e-6), ..Table::new() }.wave());
    assert_eq!(ok, 1.0, "rst_n up at 120 us");
    near("gap_ns with rst_n up at 120 us", gap, 200.0, 1e-6);
    assert_eq!(table(&Table::new().with_gap(12, 1.2e-6).wave()).0, 0.0, "a gap of 1.2 us");
    assert_eq!(table(&Table::new().with_gap(12, 0.9e-6).wave()).0, 1.0, "a gap of 0.9 us");
    let no_reset = Table { reset: None, ..Table::new() };
    assert_eq!(table(&no_reset.wave()), (0.0, 0.0), "no reset");
    let short = Table { periods: 8, ..Table::new() };
    assert_eq!(table(&short.wave()).0, 0.0, "fewer than sixteen states");
    let dead = sampled(grid(12.0 * PERIOD, &[]), &[("clk", &|_| 0.0), ("p1", &|_| 0.0), ("p2", &|_| 0.0), ("dclk", &|_| 0.0), ("rst_n", &|t| if t > 50e-6 { VDD } else { 0.0 })]);
    assert_eq!(table(&dead), (0.0, 0.0), "clk never rises");
}

/// amp peaks at offsets[k] into period k, each period on its own cosine, and clk is high from
/// 10 to 30 us of every period with 10 ns edges, so above vdd/2 from 10.005 to 30.005 us.
fn peak_wave(offsets: &[f64], end: f64) -> Waveform {
    let amp = |t: f64| {
        let k = ((t / PERIOD).floor() as usize).min(offsets.len() - 1);
        1.65 + 0.2 * (OMEGA * (t - k as f64 * PERIOD - offsets[k])).cos()
    };
    let clk = |t: f64| {
        let within = t - (t / PERIOD).floor() * PERIOD;
        VDD * (((within - 10e-6) / EDGE).clamp(0.0, 1.0) - ((within - 30e-6) / EDGE).clamp(0.0, 1.0))
    };
    let breaks: Vec<f64> = (0..offsets.len()).flat_map(|k| {
        let start = k as f64 * PERIOD;
        [start, start + offsets[k], start + 10e-6, start + 10e-6 + EDGE, start + 30e-6, start + 30e-6 + EDGE]
    })
    .collect();
    sampled(grid(end, &breaks), &[("amp", &amp), ("clk", &clk)])
}

#[test]
fn peak_just_inside_the_capture() {
    let end = 10.5 * PERIOD;
    assert_eq!(figure(Figure::PeakInCapture, &peak_wave(&[29.9e-6; 11], end)), 1.0, "peaks at 29.9 us");
    assert_eq!(figure(Figure::PeakInCapture, &peak_wave(&[30.1e-6; 11], end)), 0.0, "peaks at 30.1 us");
    assert_eq!(figure(Figure::PeakInCapture, &peak_wave(&[10.1e-6; 11], end)), 1.0, "peaks at 10.1 us");
    assert_eq!(figure(Figure::PeakInCapture, &peak_wave(&[9.9e-6; 11], end)), 0.0, "peaks at 9.9 us");
}

#[test]
fn peak_over_the_whole_periods() {
    let end = 10.5 * PERIOD;
    let with = |k: usize, offset: f64| {
        let mut offsets = [20e-6; 11];
        offsets[k] = offset;
        peak_wave(&offsets, end)
    };
    assert_eq!(figure(Figure::PeakInCapture, &with(0, 60e-6)), 1.0, "first start period");
    assert_eq!(figure(Figure::PeakInCapture, &with(1, 60e-6)), 1.0, "second start period");
    assert_eq!(figure(Figure::PeakInCapture, &with(2, 60e-6)), 0.0, "first period measured");
    assert_eq!(figure(Figure::PeakInCapture, &with(9, 60e-6)), 0.0, "last whole period");
    assert_eq!(figure(Figure::PeakInCapture, &with(10, 40e-6)), 1.0, "the half period at the end");
    assert_eq!(figure(Figure::PeakInCapture, &peak_wave(&[20e-6; 3], 2.9 * PERIOD)), 0.0, "no whole period after the start");
}

/// ref and out at the carrier, out leading by `degrees`, with a second harmonic on out, over
/// `periods` carrier periods.
fn phase_wave(degrees: f64, periods: f64) -> Waveform {
    let lead = degrees.to_radians();
    let reference = |t: f64| 1.65 + (OMEGA * t).sin();
    let out = move |t: f64| 1.65 + 0.2145 * (OMEGA * t + lead).sin() + 0.02 * (2.0 * OMEGA * t).sin();
    sampled(grid(periods * PERIOD, &[]), &[("ref", &reference), ("out", &out)])
}

#[test]
fn phase_just_past_the_limits() {
    for degrees in [5.1, 4.9, -5.1, -4.9] {
        near(&format!("phase_deg {degrees}"), figure(Figure::PhaseDeg, &phase_wave(degrees, 5.3)), degrees, 1e-3);
    }
    // over two whole periods when the file holds no more
    near("phase_deg over two periods", figure(Figure::PhaseDeg, &phase_wave(-30.0, 2.5)), -30.0, 1e-3);
}

#[test]
fn phase_wraps_or_fails() {
    near("phase_deg of a 190 degree lead", figure(Figure::PhaseDeg, &phase_wave(190.0, 5.3)), -170.0, 1e-3);
    near("phase_deg of a 175 degree lag", figure(Figure::PhaseDeg, &phase_wave(-175.0, 5.3)), -175.0, 1e-3);
    assert_eq!(figure(Figure::PhaseDeg, &phase_wave(0.0, 0.9)), 180.0, "no whole period");
    let flat = sampled(grid(5.3 * PERIOD, &[]), &[("ref", &|t| (OMEGA * t).sin()), ("out", &|_| 1.65)]);
    assert_eq!(figure(Figure::PhaseDeg, &flat), 180.0, "flat out");
}

/// 10 mV at 1 kHz on vdd, and `db` below it on pout with 0.5 mV of carrier, over 3.4 ms.
fn psrr_wave(db: f64, end: f64) -> Waveform {
    let ripple = 2.0 * PI * 1e3;
    let amplitude = 0.01 * 10f64.powf(-db / 20.0);
    let vdd = |t: f64| VDD + 0.01 * (ripple * t).sin();
    let pout = move |t: f64| 1.2 + amplitude * (ripple * t + 0.7).sin() + 0.5e-3 * (OMEGA * t).sin();
    sampled(grid(end, &[]), &[("vdd", &vdd), ("pout", &pout)])
}

#[test]
fn psrr_just_past_the_limit() {
    for db in [49.9, 50.1] {
        near(&format!("psrr_db {db}"), figure(Figure::PsrrDb, &psrr_wave(db, 3.4e-3)), db, 1e-3);
    }
}

#[test]
fn psrr_degenerate() {
    assert_eq!(figure(Figure::PsrrDb, &psrr_wave(50.0, 0.8e-3)), 0.0, "no whole ripple period");
    let flat = sampled(grid(3.4e-3, &[]), &[("vdd", &|t| VDD + 0.01 * (2e3 * PI * t).sin()), ("pout", &|_| 1.2)]);
    assert_eq!(figure(Figure::PsrrDb, &flat), 200.0, "flat pout");
    let quiet = sampled(grid(3.4e-3, &[]), &[("vdd", &|_| VDD), ("pout", &|t| 1.2 + 1e-3 * (2e3 * PI * t).sin())]);
    assert_eq!(figure(Figure::PsrrDb, &quiet), 0.0, "no ripple on vdd");
}

#[test]
fn binary_prints_in_the_order_asked() {
    let steps = Steps { values: LEVELS.to_vec(), periods: 5.0 };
    let path = write("order", &levels_wave(&steps, &targets(&LEVELS, &[(50.0, 0.0048)]), 299e-6));
    let path = path.to_str().unwrap();
    let lines = printed(&[path, "idd_ua", "gain_mv_ff", "nonlin_pct", "idd_ua"], &[]);
    let names: Vec<&str> = lines.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["idd_ua", "gain_mv_ff", "nonlin_pct", "idd_ua"]);
    near("idd_ua through the binary", lines[0].1, 299.0, 1e-3);
    near("gain_mv_ff through the binary", lines[1].1, 8.0, 1e-4);
    near("nonlin_pct through the binary", lines[2].1, 0.5, 1e-4);
}

#[test]
fn binary_reads_signoff_variables() {
    // a control table at 1.5 V: below a threshold of 1.65 V it holds no state at all
    let wave = Table { high: 1.5, ..Table::new() }.wave();
    let path = write("signoff", &wave);
    let folder = path.parent().unwrap().to_str().unwrap();
    let table = |arguments: &[&str], environment: &[(&str, &str)]| printed(arguments, environment)[0].1;
    assert_eq!(table(&["wave.txt", "table_ok"], &[("SIGNOFF_DIR", folder)]), 0.0, "at the specification's 3.3 V");
    assert_eq!(table(&["wave.txt", "table_ok"], &[("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", "1.5")]), 1.0, "at SIGNOFF_VDD");
    assert_eq!(table(&["wave.txt", "table_ok", "--vdd", "1.5"], &[("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", "3.3")]), 1.0, "--vdd over SIGNOFF_VDD");
    // an absolute path is not under SIGNOFF_DIR
    assert_eq!(table(&[path.to_str().unwrap(), "table_ok", "--vdd", "1.5"], &[("SIGNOFF_DIR", "/nonexistent")]), 1.0, "absolute path");
    refused("relative without SIGNOFF_DIR", &["wave.txt", "table_ok"], &["no waveform file wave.txt"]);
}

#[test]
fn binary_carrier_and_ripple() {
    // Out lags ref by 20 degrees at 10 kHz and leads it by 4 degrees at 50 kHz. The 50 kHz tone
    // has whole periods in the 400 us at 10 kHz, but not the other way round, so the
    // 50 kHz figure comes from a file of that tone alone.
    let fast = 2.0 * PI * 50e3;
    let reference = |t: f64| (fast * t).sin() + (OMEGA * t).sin();
    let out = |t: f64| 0.3 * (fast * t + 4f64.to_radians()).sin() + 0.3 * (OMEGA * t - 20f64.to_radians()).sin();
    let both = write("carrier", &sampled(grid_of(400e-6, 0.06e-6, 0.14e-6, &[]), &[("ref", &reference), ("out", &out)]));
    near("phase_deg at 10 kHz", printed(&[both.to_str().unwrap(), "phase_deg"], &[])[0].1, -20.0, 1e-3);
    let reference = |t: f64| (fast * t).sin();
    let out = |t: f64| 0.3 * (fast * t + 4f64.to_radians()).sin();
    let fast_only = write("carrier_50k", &sampled(grid_of(100e-6, 0.06e-6, 0.14e-6, &[]), &[("ref", &reference), ("out", &out)]));
    near("phase_deg at 50 kHz", printed(&[fast_only.to_str().unwrap(), "phase_deg", "--carrier-hz", "50e3"], &[])[0].1, 4.0, 1e-3);
    // 40 dB at 2 kHz and 60 dB at 1 kHz
    let (one, two) = (2.0 * PI * 1e3, 2.0 * PI * 2e3);
    let vdd = |t: f64| VDD + 0.01 * (two * t).sin() + 0.01 * (one * t).sin();
    let pout = |t: f64| 1.2 + 1e-4 * (two * t).cos() + 1e-5 * (one * t).sin();
    let path = write("ripple", &sampled(grid(3.2e-3, &[]), &[("vdd", &vdd), ("pout", &pout)]));
    let path = path.to_str().unwrap();
    near("psrr_db at 2 kHz", printed(&[path, "psrr_db", "--ripple-hz", "2000"], &[])[0].1, 40.0, 1e-3);
    near("psrr_db at 1 kHz", printed(&[path, "psrr_db"], &[])[0].1, 60.0, 1e-3);
}

#[test]
fn binary_degenerate_waveform() {
    // every column flat at 0 V: every figure fails, finite, and the exit is 0; the bias figures
    // read the same file as the run at tt and 27 C
    let names = ["dcs", "pout", "idd", "p1", "p2", "amp", "vcm", "clk", "dclk", "rst_n", "ref", "out", "vdd", "ca", "gain", "buffer", "pdet", "ctrl", "vcm_dump", "join", "ca_out", "reset", "cin_i", "cfb_i", "drv", "gain_reset"];
    let zero = |_: f64| 0.0;
    let signals: Vec<Signal> = names.iter().map(|name| (*name, &zero as &dyn Fn(f64) -> f64)).collect();
    let path = write("degenerate", &sampled(grid(10.0 * PERIOD, &[]), &signals));
    let all: Vec<&str> = Figure::ALL.iter().map(|figure| figure.name()).collect();
    let mut arguments = vec![path.to_str().unwrap()];
    arguments.extend(&all);
    arguments.extend(["--typical", path.to_str().unwrap()]);
    let lines = printed(&arguments, &[]);
    for (figure, (name, value)) in Figure::ALL.iter().zip(&lines) {
        assert_eq!(name, figure.name());
        // a dead vcm is 1650 mV off its level, and a dead cell draws nothing, which no row judges
        let expected = match figure {
            Figure::VcmErrorMv => 1650.0,
            Figure::SupplyUa => 0.0,
            _ => figure.failing(),
        };
        assert_eq!(*value, expected, "{name}");
    }
    // two rows only, one of them at 130 fF
    let path = write("two_rows", &Waveform::parse(" time dcs pout idd\n 0 130 0 0\n 1e-9 130 0 0\n", "two").unwrap());
    let lines = printed(&[path.to_str().unwrap(), "nonlin_pct", "gain_mv_ff", "idd_ua"], &[]);
    assert_eq!(lines.iter().map(|(_, value)| *value).collect::<Vec<_>>(), [100.0, 0.0, 1e6]);
}

/// The text with field `field` of line `line` (from 1) replaced by `word`.
fn edit(text: &str, line: usize, field: usize, word: &str) -> String {
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let mut fields: Vec<&str> = lines[line - 1].split_whitespace().collect();
    fields[field] = word;
    lines[line - 1] = format!(" {}", fields.join("  "));
    lines.join("\n") + "\n"
}

#[test]
fn binary_refuses_bad_files() {
    let steps = Steps { values: LEVELS.to_vec(), periods: 5.0 };
    let good = text(&levels_wave(&steps, &targets(&LEVELS, &[]), 250e-6));
    let folder = scratch("bad");
    let case = |name: &str, text: &str| {
        let path = folder.join(format!("{name}.txt"));
        std::fs::write(&path, text).unwrap();
        path.to_str().unwrap().to_string()
    };
    let missing = folder.join("missing.txt");
    refused("missing file", &[missing.to_str().unwrap(), "nonlin_pct"], &["no waveform file", "missing.txt"]);
    let rows = good.lines().count();
    let truncated = &good[..good.trim_end().rfind("  ").unwrap()];
    refused("truncated last row", &[&case("truncated", truncated), "nonlin_pct"], &["truncated.txt", &format!("line {rows} has 3 fields, not the 4 columns")]);
    refused("word in time", &[&case("word", &edit(&good, 3, 0, "oops")), "gain_mv_ff"], &["word.txt", "line 3, column time: \"oops\" is not a number"]);
    refused("word in dcs", &[&case("word_dcs", &edit(&good, 40, 1, "ten")), "gain_mv_ff"], &["word_dcs.txt", "line 40, column dcs: \"ten\" is not a number"]);
    let renamed = good.replacen("idd", "i(vdd)", 1);
    refused("missing column", &[&case("column", &renamed), "gain_mv_ff", "idd_ua"], &["column.txt", "idd_ua needs column idd", "no column \"idd\""]);
    refused("unknown figure", &[&case("good", &good), "nonlin_pct", "linearity"], &["unknown figure \"linearity\""]);
    let headless: String = good.lines().skip(1).map(|line| format!("{line}\n")).collect();
    refused("no header", &[&case("headless", &headless), "nonlin_pct"], &["headless.txt", "no header"]);
    let one_row: String = good.lines().take(2).map(|line| format!("{line}\n")).collect();
    refused("one row", &[&case("one_row", &one_row), "nonlin_pct"], &["one_row.txt", "1 rows"]);
    let mut lines: Vec<&str> = good.lines().collect();
    lines.swap(5, 6);
    refused("time not rising", &[&case("backwards", &(lines.join("\n") + "\n")), "nonlin_pct"], &["backwards.txt", "line 7: time"]);
    refused("empty file", &[&case("empty", ""), "nonlin_pct"], &["empty.txt", "no header"]);
}

#[test]
fn library_refuses_a_missing_column() {
    let wave = phase_wave(0.0, 5.0);
    let error = measure::measure(Figure::PsrrDb, &wave, &setting()).unwrap_err();
    assert!(format!("{error:#}").contains("no column \"vdd\""), "{error:#}");
}


#[test]
fn binary_reads_a_file_that_ngspice_wrote() {
    // out leads ref by 3 degrees; ngspice writes 9 significant digits and its own steps
    let deck = [
        "wrdata of two sines",
        "vref ref 0 sin(1.65 1 10k 0 0 0)",
        "vout out 0 sin(1.65 0.2 10k 0 0 3)",
        "rref ref 0 1meg",
        "rout out 0 1meg",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.5u 500u",
        "wrdata wave.txt ref out",
        "wrdata named.txt v(ref) v(out)",
        ".endc",
        ".end",
    ];
    let folder = scratch("wrdata");
    spice::run(&folder, &(deck.join("\n") + "\n")).unwrap();
    let header = std::fs::read_to_string(folder.join("wave.txt")).unwrap().lines().next().unwrap().to_string();
    println!("header of wave.txt: {header:?}");
    let wave = folder.join("wave.txt");
    near("phase_deg of ngspice's file", printed(&[wave.to_str().unwrap(), "phase_deg"], &[])[0].1, 3.0, 1e-2);
    // written as v(ref) and v(out), the columns do not carry the names that the figure reads
    let named = folder.join("named.txt");
    refused("columns named v(ref)", &[named.to_str().unwrap(), "phase_deg"], &["no column \"ref\""]);
}
