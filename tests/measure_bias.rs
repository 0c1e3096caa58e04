//! waspik measure on synthetic waveforms of the bias testbenches: each figure just past its limit
//! on both sides, the worst case first and last, degenerate and missing waveforms, and hand
//! figures of an exponential recovery and start.

use std::path::PathBuf;
use std::process::{Command, Output};
use waspik::measure::{self, Figure, Setting, Waveform, BIAS_OUTPUTS};
use waspik::spec::{self, Spec};

const VCM: f64 = 1.65;
const BAND: f64 = 1e-3;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(case: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-measure-bias-{}-{case}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn setting() -> Setting {
    let Spec::Gyro(gyro) = spec::load(&root().join("specs/gyro_10k.toml")).unwrap() else { panic!("not a front end") };
    Setting::new(&gyro, None, 3.3, 1e3).unwrap()
}

/// Times from 0 to `end` in steps that alternate between 17 and 43 ns, with each breakpoint.
fn grid(end: f64, breaks: &[f64]) -> Vec<f64> {
    let mut times = Vec::new();
    let (mut t, mut short) = (0.0, true);
    while t < end {
        times.push(t);
        t += if short { 17e-9 } else { 43e-9 };
        short = !short;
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

fn text(waveform: &Waveform) -> String {
    let mut text = format!(" {}\n", waveform.names.join("  "));
    for row in 0..waveform.columns[0].len() {
        let fields: Vec<String> = waveform.columns.iter().map(|column| format!("{:e}", column[row])).collect();
        text.push_str(&format!(" {}\n", fields.join("  ")));
    }
    text
}

fn figure(figure: Figure, waveform: &Waveform) -> f64 {
    measure::measure(figure, waveform, &setting()).unwrap()
}

fn near(what: &str, found: f64, expected: f64, tolerance: f64) {
    println!("{what}: {found} against {expected}");
    assert!((found - expected).abs() <= tolerance, "{what}: {found}, not {expected} within {tolerance}");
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

/// vcm_dump after dumps at 20 us and 40 us, each of `jump` V that decays with its own time
/// constant, join high for 10 us from each dump with 10 ns edges, and vcm held with a small
/// move during each dump. The file ends at `end`.
fn dump_wave(jumps: [f64; 2], taus: [f64; 2], end: f64) -> Waveform {
    let edges = [20e-6, 40e-6];
    let join = move |t: f64| {
        edges
            .iter()
            .map(|&edge| {
                let rise = ((t - edge) / 10e-9).clamp(0.0, 1.0);
                let fall = ((t - edge - 10e-6) / 10e-9).clamp(0.0, 1.0);
                3.3 * (rise - fall)
            })
            .sum::<f64>()
    };
    let dump = move |t: f64| {
        let mut value = VCM;
        for k in 0..2 {
            if t > edges[k] + 5e-9 {
                value += jumps[k] * (-(t - edges[k] - 5e-9) / taus[k]).exp();
            }
        }
        value
    };
    let vcm = move |t: f64| VCM + edges.iter().map(|&edge| if t > edge { 0.4e-3 * (-(t - edge) / 1e-6).exp() } else { 0.0 }).sum::<f64>();
    let mut breaks = Vec::new();
    for edge in edges {
        breaks.extend([edge, edge + 5e-9, edge + 10e-9, edge + 10e-6, edge + 10.01e-6]);
    }
    sampled(grid(end, &breaks), &[("vcm", &vcm), ("vcm_dump", &dump), ("join", &join)])
}

/// The recovery of an exponential of `jump` V that starts 5 ns after the switch closes at the
/// join's mid-point, 5 ns after its rise begins: 5 ns less 5 ns plus tau ln(jump / band).
fn recovery_by_hand(jump: f64, tau: f64) -> f64 {
    tau * (jump.abs() / BAND).ln()
}

/// The time constant that recovers a jump of `jump` V in `recovery` s.
fn tau_for(jump: f64, recovery: f64) -> f64 {
    recovery / (jump.abs() / BAND).ln()
}

#[test]
fn recovery_by_hand_and_just_past_the_limit() {
    // 1.04 V through 0.3 us: 0.3 us x ln(1040) = 2.084 us, and the other dump faster
    let wave = dump_wave([1.04, -1.04], [0.3e-6, 0.2e-6], 60e-6);
    near("recovery_us by hand", figure(Figure::RecoveryUs, &wave), recovery_by_hand(1.04, 0.3e-6) * 1e6, 5e-3);
    // a recovery of 4.95 and of 5.05 us either side of the row's 5 us
    for recovery in [4.95e-6, 5.05e-6] {
        let wave = dump_wave([1.04, -1.04], [tau_for(1.04, recovery), 0.2e-6], 60e-6);
        near(&format!("recovery_us {recovery}"), figure(Figure::RecoveryUs, &wave), recovery * 1e6, 5e-3);
    }
}

#[test]
fn recovery_takes_the_slower_dump_in_either_order() {
    let (slow, fast) = (tau_for(1.04, 5.05e-6), tau_for(1.04, 1.0e-6));
    let first = dump_wave([1.04, -1.04], [slow, fast], 60e-6);
    let last = dump_wave([1.04, -1.04], [fast, slow], 60e-6);
    near("slow dump first", figure(Figure::RecoveryUs, &first), 5.05, 5e-3);
    near("slow dump last", figure(Figure::RecoveryUs, &last), 5.05, 5e-3);
}

#[test]
fn recovery_fails_without_a_dump_or_a_return() {
    // no rise of join
    let flat = sampled(grid(60e-6, &[]), &[("vcm", &|_| VCM), ("vcm_dump", &|_| VCM), ("join", &|_| 0.0)]);
    assert_eq!(figure(Figure::RecoveryUs, &flat), 1000.0);
    // the first dump still outside the band when the second begins, and the second when the file ends
    assert_eq!(figure(Figure::RecoveryUs, &dump_wave([1.04, -1.04], [10e-6, 0.2e-6], 60e-6)), 1000.0);
    assert_eq!(figure(Figure::RecoveryUs, &dump_wave([1.04, -1.04], [0.2e-6, 10e-6], 60e-6)), 1000.0);
}

#[test]
fn kick_of_vcm_during_the_dumps() {
    // vcm moves by 0.4 mV at each dump
    near("kick_mv", figure(Figure::KickMv, &dump_wave([1.04, -1.04], [0.3e-6, 0.2e-6], 60e-6)), 0.4, 0.01);
}

/// A file of the bias outputs, each at its `final` current, with vcm, vcm_dump and idd, 40 us
/// long; each current approaches its final value from zero with its own time constant after
/// 10 us.
fn op_wave(finals: [f64; 5], taus: [f64; 5], vcm: f64, vcm_dump: f64, idd: f64) -> Waveform {
    let currents: Vec<Box<dyn Fn(f64) -> f64>> = (0..5)
        .map(|k| {
            let (last, tau) = (finals[k], taus[k]);
            Box::new(move |t: f64| if t < 10e-6 { 0.0 } else { last * (1.0 - (-(t - 10e-6) / tau).exp()) }) as Box<dyn Fn(f64) -> f64>
        })
        .collect();
    let vcm_signal = move |_: f64| vcm;
    let dump_signal = move |_: f64| vcm_dump;
    let idd_signal = move |t: f64| idd * (1.0 + 0.01 * (t * 2.0 * std::f64::consts::PI * 1e6).sin());
    let mut signals: Vec<Signal> = BIAS_OUTPUTS.iter().zip(&currents).map(|(name, signal)| (*name, signal.as_ref() as &dyn Fn(f64) -> f64)).collect();
    signals.extend([("vcm", &vcm_signal as &dyn Fn(f64) -> f64), ("vcm_dump", &dump_signal), ("idd", &idd_signal)]);
    sampled(grid(40e-6, &[10e-6]), &signals)
}

const TYPICAL: [f64; 5] = [5e-6, 2e-6, 2e-6, 2e-6, 2e-6];
const QUICK: [f64; 5] = [0.5e-6; 5];

fn scaled(factors: [f64; 5]) -> [f64; 5] {
    let mut currents = TYPICAL;
    for (current, factor) in currents.iter_mut().zip(factors) {
        *current *= factor;
    }
    currents
}

fn ratio(factors: [f64; 5]) -> f64 {
    let typical = op_wave(TYPICAL, QUICK, VCM, VCM, 28e-6);
    measure::measure_against(Figure::CurrentRatio, &op_wave(scaled(factors), QUICK, VCM, VCM, 28e-6), &typical).unwrap()
}

#[test]
fn current_ratio_by_hand_and_just_past_the_limits() {
    // 5.4 uA against 5 uA
    near("current_ratio by hand", ratio([1.08, 1.0, 1.0, 1.0, 1.0]), 1.08, 1e-9);
    for factor in [0.849, 0.851, 1.149, 1.151] {
        near(&format!("current_ratio {factor}"), ratio([factor, 1.0, 1.0, 1.0, 1.0]), factor, 1e-9);
    }
}

#[test]
fn current_ratio_takes_the_farthest_from_one_in_either_order() {
    // 0.86 and 1.151: 1.151 is farther from 1, first or last among the pins
    near("high last", ratio([0.86, 1.0, 1.0, 1.0, 1.151]), 1.151, 1e-9);
    near("high first", ratio([1.151, 1.0, 1.0, 1.0, 0.86]), 1.151, 1e-9);
    near("low last", ratio([1.14, 1.0, 1.0, 1.0, 0.849]), 0.849, 1e-9);
    near("low first", ratio([0.849, 1.0, 1.0, 1.0, 1.14]), 0.849, 1e-9);
}

#[test]
fn current_ratio_fails_on_a_dead_or_short_run() {
    let typical = op_wave(TYPICAL, QUICK, VCM, VCM, 28e-6);
    let dead = op_wave([0.0; 5], QUICK, VCM, VCM, 28e-6);
    // a corner run against a dead typical run, and a typical run shorter than two windows
    assert_eq!(measure::measure_against(Figure::CurrentRatio, &typical, &dead).unwrap(), 0.0);
    let short = Waveform { file: "short".to_string(), names: typical.names.clone(), columns: typical.columns.iter().map(|column| column[..column.len() / 3].to_vec()).collect() };
    assert_eq!(measure::measure_against(Figure::CurrentRatio, &typical, &short).unwrap(), 0.0);
    // the figure takes two runs
    assert!(measure::measure(Figure::CurrentRatio, &typical, &setting()).is_err());
}

#[test]
fn vcm_and_vcm_dump_just_past_their_limits() {
    for error in [9.9e-3, 10.1e-3, -9.9e-3, -10.1e-3] {
        let wave = op_wave(TYPICAL, QUICK, VCM + error, VCM + error, 28e-6);
        near(&format!("vcm_error_mv {error}"), figure(Figure::VcmErrorMv, &wave), error.abs() * 1e3, 1e-9);
    }
    for offset in [4.9e-3, 5.1e-3, -4.9e-3, -5.1e-3] {
        let wave = op_wave(TYPICAL, QUICK, VCM, VCM + offset, 28e-6);
        near(&format!("dump_offset_mv {offset}"), figure(Figure::DumpOffsetMv, &wave), offset.abs() * 1e3, 1e-9);
    }
    // vcm_dump beside a vcm just outside the range where it is judged, on either side
    for off in [0.0999, -0.0999] {
        near(&format!("dump_offset_mv at vcm {off}"), figure(Figure::DumpOffsetMv, &op_wave(TYPICAL, QUICK, VCM + off, VCM + off, 28e-6)), 0.0, 1e-9);
    }
    for off in [0.1001, -0.1001] {
        assert_eq!(figure(Figure::DumpOffsetMv, &op_wave(TYPICAL, QUICK, VCM + off, VCM + off, 28e-6)), 1000.0, "vcm {off} V off");
    }
    // 28 uA with 1 % of ripple at 1 MHz, ten whole periods in the last 10 us
    near("supply_ua", figure(Figure::SupplyUa, &op_wave(TYPICAL, QUICK, VCM, VCM, 28e-6)), 28.0, 0.01);
}

#[test]
fn start_by_hand_in_either_order() {
    // an exponential from zero is within 1 % of its end after tau ln(100), from 10 us
    let taus = [0.5e-6, 0.5e-6, 0.5e-6, 0.5e-6, 2e-6];
    let hand = (10e-6 + 2e-6 * 100f64.ln()) * 1e6;
    near("start_us slow pin last", figure(Figure::StartUs, &op_wave(TYPICAL, taus, VCM, VCM, 28e-6)), hand, 5e-3);
    let mut first = taus;
    first.reverse();
    near("start_us slow pin first", figure(Figure::StartUs, &op_wave(TYPICAL, first, VCM, VCM, 28e-6)), hand, 5e-3);
}

#[test]
fn start_fails_on_a_dead_or_late_pin() {
    let mut dead = TYPICAL;
    dead[2] = 0.0;
    assert_eq!(figure(Figure::StartUs, &op_wave(dead, QUICK, VCM, VCM, 28e-6)), 1000.0);
    // a pin still 1 % away inside the last 10 us
    let mut late = QUICK;
    late[3] = 5e-6;
    assert_eq!(figure(Figure::StartUs, &op_wave(TYPICAL, late, VCM, VCM, 28e-6)), 1000.0);
}

#[test]
fn binary_prints_the_figures_and_refuses_bad_files() {
    let folder = scratch("binary");
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path.to_str().unwrap().to_string()
    };
    let corner = write("corner.txt", &text(&op_wave(scaled([1.08, 1.0, 1.0, 1.0, 1.0]), QUICK, VCM + 2e-3, VCM + 2.5e-3, 28e-6)));
    let typical = write("typical.txt", &text(&op_wave(TYPICAL, QUICK, VCM, VCM, 28e-6)));
    let output = run(&[&corner, "current_ratio", "vcm_error_mv", "dump_offset_mv", "--typical", &typical]);
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let values: Vec<f64> = stdout.lines().map(|line| line.split_once(" = ").unwrap().1.parse().unwrap()).collect();
    near("printed current_ratio", values[0], 1.08, 1e-9);
    near("printed vcm_error_mv", values[1], 2.0, 1e-9);
    near("printed dump_offset_mv", values[2], 0.5, 1e-9);
    // no typical run, a missing one, and one without a pin's column
    refused("no typical run", &[&corner, "current_ratio"], &["current_ratio needs the run at tt and 27 C"]);
    let missing = folder.join("absent.txt");
    refused("missing typical", &[&corner, "current_ratio", "--typical", missing.to_str().unwrap()], &["no waveform file", "absent.txt"]);
    let renamed = write("renamed.txt", &std::fs::read_to_string(&typical).unwrap().replacen("pdet", "i(vpdet)", 1));
    refused("typical without pdet", &[&corner, "current_ratio", "--typical", &renamed], &["current_ratio needs column pdet in the typical run"]);
    // a dump file with join renamed, one cut short in its last row, and a garbled value
    let dump = text(&dump_wave([1.04, -1.04], [0.3e-6, 0.2e-6], 60e-6));
    let no_join = write("no_join.txt", &dump.replacen("join", "v(join)", 1));
    refused("no join column", &[&no_join, "recovery_us"], &["recovery_us needs column join"]);
    let truncated = write("truncated.txt", &dump[..dump.trim_end().rfind("  ").unwrap()]);
    refused("truncated dump", &[&truncated, "recovery_us"], &["truncated.txt", "has 3 fields, not the 4 columns"]);
    let mut lines: Vec<String> = dump.lines().map(str::to_string).collect();
    lines[30] = lines[30].replacen('e', "x", 1);
    let garbled = write("garbled.txt", &(lines.join("\n") + "\n"));
    refused("garbled dump", &[&garbled, "recovery_us"], &["garbled.txt", "line 31"]);
    refused("missing dump", &[folder.join("none.txt").to_str().unwrap(), "recovery_us"], &["no waveform file"]);
}
