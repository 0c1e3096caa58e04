//! waspik measure on synthetic waveforms of the gain testbench: each figure just past its limit
//! on both sides, the worst capture first and last, waveforms without a capture, a move or a
//! ratio, missing and garbled files, and hand figures of a stage that lags ca_out and of a settling tail.

use std::f64::consts::PI;
use std::path::PathBuf;
use std::process::{Command, Output};
use waspik::measure::{self, Figure, Setting, Waveform};
use waspik::spec::{self, Spec};

const VCM: f64 = 1.65;
const VDD: f64 = 3.3;
const CARRIER: f64 = 10e3;
const EDGE: f64 = 10e-9;
/// Cin / Cfb of the arrays, 24 units over 5
const RATIO: f64 = 4.8;
/// the two moves of ca_out's DC, each inside a reset half period, and the file's end
const MOVES_AT: [f64; 2] = [120e-6, 220e-6];
const END: f64 = 310e-6;
/// amp's level in reset, against vcm
const RESET_LEVEL: f64 = 0.5e-3;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(case: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("waspik-measure-gain-{}-{case}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn setting() -> Setting {
    let Spec::Gyro(gyro) = spec::load(&root().join("specs/gyro_10k.toml")).unwrap() else { panic!("not a front end") };
    Setting::new(&gyro, None, VDD, 1e3).unwrap()
}

/// A stage of the testbench's timing: the reset opens at 50, 150 and 250 us and closes 50 us
/// after each. In capture k amp is vcm plus levels[k], plus ratios[k] x RATIO times ca_out's
/// fall from the sample, ca_out taken `lag` late, plus a kick of the switch's charge that decays
/// over 0.5 us. ca_out is vcm plus the sine and the two moves.
#[derive(Clone)]
struct Stage {
    amplitude: f64,
    ratios: [f64; 4],
    levels: [f64; 4],
    moves: [f64; 2],
    lag: f64,
    kick: f64,
    cin_i: f64,
    cfb_i: f64,
    /// the reset never opens
    held: bool,
    /// after each move, amp in reset is off its level by a kick that decays with a time constant
    settle: [(f64, f64); 2],
    moves_at: [f64; 2],
    end: f64,
}

impl Stage {
    fn new() -> Stage {
        Stage { amplitude: 0.2145, ratios: [1.0; 4], levels: [0.0; 4], moves: [0.0, 0.05], lag: 0.0, kick: 0.0, cin_i: 24.0 * 0.1886e-9, cfb_i: 5.0 * 0.1886e-9, held: false, settle: [(0.0, 1e-6); 2], moves_at: MOVES_AT, end: END }
    }

    fn ca_out(&self, t: f64) -> f64 {
        let moved: f64 = self.moves_at.iter().zip(self.moves).map(|(&at, size)| size * ((t - at) / 1e-6).clamp(0.0, 1.0)).sum();
        VCM + self.amplitude * (2.0 * PI * CARRIER * t).sin() + moved
    }

    fn reset(&self, t: f64) -> f64 {
        if self.held {
            return VDD;
        }
        let period = 1.0 / CARRIER;
        let phase = t.rem_euclid(period);
        let half = period / 2.0;
        if phase < EDGE / 2.0 {
            VDD * (phase + EDGE / 2.0) / EDGE
        } else if phase < half - EDGE / 2.0 {
            VDD
        } else if phase < half + EDGE / 2.0 {
            VDD * (half + EDGE / 2.0 - phase) / EDGE
        } else if phase < period - EDGE / 2.0 {
            0.0
        } else {
            VDD * (phase - period + EDGE / 2.0) / EDGE
        }
    }

    fn amp(&self, t: f64) -> f64 {
        let period = 1.0 / CARRIER;
        let k = (t / period).floor() as usize;
        let opening = k as f64 * period + period / 2.0;
        if self.held || t < opening || k > 3 {
            let mut level = VCM + RESET_LEVEL;
            for (&at, (kick, tau)) in self.moves_at.iter().zip(self.settle) {
                let end = at + 1e-6;
                if t > at && t <= end {
                    level += kick * (t - at) / 1e-6;
                } else if t > end && t < at + 30e-6 {
                    level += kick * (-(t - end) / tau).exp();
                }
            }
            return level;
        }
        let fall = self.ca_out(opening) - self.ca_out(t - self.lag);
        VCM + self.levels[k] + self.ratios[k] * RATIO * fall + self.kick * (-(t - opening) / 0.5e-6).exp()
    }

    fn wave(&self) -> Waveform {
        let period = 1.0 / CARRIER;
        let mut breaks = Vec::new();
        for k in 0..5 {
            for centre in [k as f64 * period, k as f64 * period + period / 2.0] {
                breaks.extend([centre - EDGE / 2.0, centre, centre + EDGE / 2.0]);
            }
        }
        for at in self.moves_at {
            breaks.extend([at, at + 1e-6]);
        }
        let time = grid(self.end, &breaks);
        let mut columns = vec![time.clone()];
        columns.push(time.iter().map(|&t| self.ca_out(t)).collect());
        columns.push(time.iter().map(|&t| self.amp(t)).collect());
        columns.push(time.iter().map(|_| VCM).collect());
        columns.push(time.iter().map(|&t| self.reset(t)).collect());
        columns.push(time.iter().map(|_| self.cin_i).collect());
        columns.push(time.iter().map(|_| self.cfb_i).collect());
        let names = ["time", "ca_out", "amp", "vcm", "reset", "cin_i", "cfb_i"].iter().map(|name| name.to_string()).collect();
        Waveform { file: "synthetic".to_string(), names, columns }
    }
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

fn text(waveform: &Waveform) -> String {
    let mut text = format!(" {}\n", waveform.names.join("  "));
    for row in 0..waveform.columns[0].len() {
        let fields: Vec<String> = waveform.columns.iter().map(|column| format!("{:e}", column[row])).collect();
        text.push_str(&format!(" {}\n", fields.join("  ")));
    }
    text
}

fn figure(figure: Figure, stage: &Stage) -> f64 {
    measure::measure(figure, &stage.wave(), &setting()).unwrap()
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

#[test]
fn figures_of_a_lagging_stage_against_a_hand_calculation() {
    // 0.5 % short of Cin / Cfb, 12 mV above vcm with a kick of 5 mV, ca_out taken 0.5 us late,
    // and 0.3 mV more level after the second move. The hand figure: amp peaks 4.8 x 0.995 x 214.5 mV =
    // 1024.5 mV above its level, over a fall of 214.5 mV; the lag moves the fitted level by
    // about 4.8 x 214.5 mV x (2 pi f 0.5 us)^2 / 2 = 0.5 mV, 0.05 % of the peak.
    let mut stage = Stage::new();
    stage.ratios = [0.995; 4];
    stage.levels = [12e-3, 12e-3, 12.3e-3, 12.3e-3];
    stage.lag = 0.5e-6;
    stage.kick = 5e-3;
    near("gain_ratio", figure(Figure::GainRatio, &stage), 0.995, 6e-4);
    near("gain_offset_mv", figure(Figure::GainOffsetMv, &stage), 12.3, 0.6);
    near("gain_rejection_mv", figure(Figure::GainRejectionMv, &stage), 0.3, 2e-3);
    // without the lag the fit is exact
    stage.lag = 0.0;
    near("gain_ratio without lag", figure(Figure::GainRatio, &stage), 0.995, 1e-6);
    near("gain_offset_mv without lag", figure(Figure::GainOffsetMv, &stage), 12.3, 1e-3);
}

#[test]
fn gain_ratio_just_past_each_limit() {
    for (ratio, amplitude) in [(1.0101, 0.2145), (1.0099, 0.2145), (0.9899, 0.0165), (0.9901, 0.0165)] {
        let mut stage = Stage::new();
        stage.amplitude = amplitude;
        stage.ratios = [ratio; 4];
        near(&format!("gain_ratio of {ratio} at {amplitude} V"), figure(Figure::GainRatio, &stage), ratio, 2e-5);
    }
}

#[test]
fn gain_ratio_takes_the_farthest_from_one_in_either_order() {
    for ratios in [[1.0101, 0.995, 1.0, 1.0], [1.0, 0.995, 1.0101, 1.0], [0.9899, 1.005, 1.0, 1.0], [1.0, 1.005, 0.9899, 1.0]] {
        let mut stage = Stage::new();
        stage.ratios = ratios;
        let worst = ratios.iter().copied().max_by(|a, b| (a - 1.0).abs().total_cmp(&(b - 1.0).abs())).unwrap();
        near(&format!("gain_ratio of {ratios:?}"), figure(Figure::GainRatio, &stage), worst, 2e-5);
    }
}

#[test]
fn gain_offset_just_past_30_mv_either_side_and_in_either_order() {
    for (levels, expected) in [([30.05e-3; 4], 30.05), ([29.95e-3; 4], 29.95), ([-30.05e-3; 4], 30.05), ([30.05e-3, 5e-3, 5e-3, 5e-3], 30.05), ([5e-3, 5e-3, -30.05e-3, 5e-3], 30.05)] {
        let mut stage = Stage::new();
        stage.levels = levels;
        stage.moves = [0.0, 0.0];
        near(&format!("gain_offset_mv of {levels:?}"), figure(Figure::GainOffsetMv, &stage), expected, 1e-6);
    }
}

#[test]
fn gain_rejection_just_past_0_5_mv_and_in_either_order() {
    // the first move changes the level by a, the second by b
    for ((a, b), expected) in [((0.0, 0.505e-3), 0.505), ((0.0, 0.495e-3), 0.495), ((0.505e-3, 0.1e-3), 0.505), ((0.1e-3, -0.505e-3), 0.505)] {
        let mut stage = Stage::new();
        stage.moves = [0.05, 0.05];
        stage.levels = [0.0, a, a + b, a + b];
        // each peak is the greatest sample, within a few uV of the sine's crest on this grid
        near(&format!("gain_rejection_mv of {a} and {b}"), figure(Figure::GainRejectionMv, &stage), expected, 2e-3);
    }
}

#[test]
fn figures_fail_without_a_capture_a_move_a_fall_or_a_ratio() {
    let mut held = Stage::new();
    held.held = true;
    assert_eq!(figure(Figure::GainRatio, &held), 0.0);
    assert_eq!(figure(Figure::GainOffsetMv, &held), 1000.0);
    assert_eq!(figure(Figure::GainRejectionMv, &held), 1000.0);
    // a move of less than 25 mV is not a move
    let mut still = Stage::new();
    still.moves = [0.0, 0.02];
    assert_eq!(figure(Figure::GainRejectionMv, &still), 1000.0);
    // no sine, so no fall
    let mut flat = Stage::new();
    flat.amplitude = 0.0;
    assert_eq!(figure(Figure::GainRatio, &flat), 0.0);
    // a dead or reversed probe of Cfb
    for current in [0.0, -0.9e-9] {
        let mut probe = Stage::new();
        probe.cfb_i = current;
        assert_eq!(figure(Figure::GainRatio, &probe), 0.0, "Cfb's probe at {current} A");
    }
}

/// The time constant that brings a kick of `kick` V into 1 % of a 50 mV move in `settle` s. The
/// move of ca_out is timed from where it comes within 1 % of its end, 10 ns before the end of
/// its ramp of 1 us, where the kick starts to decay.
fn tau_for(kick: f64, settle: f64) -> f64 {
    (settle - 0.01e-6) / (kick / (0.01 * 0.05)).ln()
}

#[test]
fn settle_against_a_hand_calculation_and_just_past_1_us() {
    // a kick of 5 mV through 0.3 us: 0.01 us + 0.3 us x ln(5 mV / 0.5 mV) = 0.701 us
    let mut stage = Stage::new();
    stage.settle = [(0.0, 1e-6), (5e-3, 0.3e-6)];
    near("gain_settle_us against the hand figure", figure(Figure::GainSettleUs, &stage), 0.01 + 0.3 * (10.0f64).ln(), 2e-3);
    for settle in [0.99e-6, 1.01e-6] {
        stage.settle = [(0.0, 1e-6), (5e-3, tau_for(5e-3, settle))];
        near(&format!("gain_settle_us {settle}"), figure(Figure::GainSettleUs, &stage), settle * 1e6, 2e-3);
    }
}

#[test]
fn settle_takes_the_slower_move_in_either_order() {
    let (slow, fast) = ((5e-3, tau_for(5e-3, 1.01e-6)), (-5e-3, tau_for(5e-3, 0.4e-6)));
    // two periods apart, since each reset half period is taken against the one before
    for settle in [[slow, fast], [fast, slow]] {
        let mut stage = Stage::new();
        stage.moves = [0.05, -0.05];
        stage.moves_at = [120e-6, 320e-6];
        stage.end = 410e-6;
        stage.settle = settle;
        near(&format!("gain_settle_us of {settle:?}"), figure(Figure::GainSettleUs, &stage), 1.01, 2e-3);
    }
}

#[test]
fn settle_fails_without_a_move_or_a_return() {
    let mut still = Stage::new();
    still.moves = [0.0, 0.0];
    assert_eq!(figure(Figure::GainSettleUs, &still), 1000.0);
    // a tail of 20 mV over 20 us, 4.7 mV out when the reset opens and still moving
    let mut slow = Stage::new();
    slow.settle = [(0.0, 1e-6), (20e-3, 20e-6)];
    assert_eq!(figure(Figure::GainSettleUs, &slow), 1000.0);
    // two moves one period apart: the second is taken against a period that moved
    let mut twice = Stage::new();
    twice.moves = [0.05, 0.05];
    assert_eq!(figure(Figure::GainSettleUs, &twice), 1000.0);
}

#[test]
fn binary_prints_the_figures_and_refuses_bad_files() {
    let folder = scratch("binary");
    let write = |name: &str, text: &str| {
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path.to_str().unwrap().to_string()
    };
    let mut stage = Stage::new();
    stage.ratios = [1.002; 4];
    stage.levels = [3e-3, 3e-3, 3.2e-3, 3.2e-3];
    let good = text(&stage.wave());
    let path = write("gain_sine.txt", &good);
    let output = run(&[&path, "gain_ratio", "gain_offset_mv", "gain_rejection_mv"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let values: Vec<f64> = stdout.lines().map(|line| line.split_once(" = ").unwrap().1.parse().unwrap()).collect();
    near("printed gain_ratio", values[0], 1.002, 1e-5);
    near("printed gain_offset_mv", values[1], 3.2, 1e-3);
    near("printed gain_rejection_mv", values[2], 0.2, 1e-3);
    // a missing file, a missing column, a row cut short and a garbled value
    refused("missing file", &[folder.join("none.txt").to_str().unwrap(), "gain_ratio"], &["no waveform file"]);
    let renamed = write("renamed.txt", &good.replacen("amp", "v(amp)", 1));
    refused("no amp column", &[&renamed, "gain_ratio"], &["gain_ratio needs column amp"]);
    let truncated = write("truncated.txt", &good[..good.trim_end().rfind("  ").unwrap()]);
    refused("truncated", &[&truncated, "gain_offset_mv"], &["truncated.txt", "has 6 fields, not the 7 columns"]);
    let mut lines: Vec<String> = good.lines().map(str::to_string).collect();
    lines[40] = lines[40].replacen('e', "x", 1);
    let garbled = write("garbled.txt", &(lines.join("\n") + "\n"));
    refused("garbled", &[&garbled, "gain_rejection_mv"], &["garbled.txt", "line 41"]);
}
