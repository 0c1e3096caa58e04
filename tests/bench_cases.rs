//! The measurement cases of the ca testbenches. Each case runs one testbench in ngspice on the ideal
//! stand-in of tests/cases/ca_standin.spice, whose parameters give a known amplitude, phase, corner
//! or noise, and compares the printed figures with the hand figures below. The bias cell beside
//! ca is the ideal stand-in of tests/cases/bias_standin.spice. The broken stand-ins
//! ca_missing.spice and ca_garbled.spice must make every testbench fail. Needs ngspice.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use waspik::spice;

const FOUR_KT: f64 = 4.0 * 1.380649e-23 * 300.15;
const LEAD_LAG_DEG: f64 = 6.0;
const LEAD_LAG_INSIDE_DEG: f64 = 4.0;
const NOMINAL_RF: f64 = 1.59e11;
const BENCHES: [&str; 5] = ["ca_sense", "ca_ac", "ca_noise", "ca_step", "ca_range"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(case: &str) -> PathBuf {
    let name = case.replace([' ', '.'], "-");
    let folder = std::env::temp_dir().join(format!("waspik-bench-cases-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The low-pass capacitance that gives `degrees` of lag behind `resistance` at `frequency`.
fn lag_capacitance(degrees: f64, resistance: f64, frequency: f64) -> f64 {
    degrees.to_radians().tan() / (2.0 * PI * frequency * resistance)
}

/// The high-pass resistance that gives `degrees` of lead with `capacitance` at `frequency`.
fn lead_resistance(degrees: f64, capacitance: f64, frequency: f64) -> f64 {
    let corner = frequency * degrees.to_radians().tan();
    1.0 / (2.0 * PI * corner * capacitance)
}

/// The feedback resistance that puts the high-pass corner at `corner_hz` with 1 pF.
fn feedback_resistance(corner_hz: f64) -> f64 {
    let capacitance = 1e-12;
    1.0 / (2.0 * PI * corner_hz * capacitance)
}

fn resistor_noise_uv(resistance: f64) -> f64 {
    let (capacitance, low, high) = (1e-12, 1e3, 1e5);
    // the resistor's current noise across Cf, integrated over the band
    let density = FOUR_KT / resistance / (2.0 * PI * capacitance).powi(2);
    (density * (1.0 / low - 1.0 / high)).sqrt() * 1e6
}

fn resistor_density_af(resistance: f64) -> f64 {
    let (capacitance, frequency) = (1e-12, 1e4);
    let density = (FOUR_KT / resistance).sqrt() / (2.0 * PI * frequency * capacitance);
    density / (1.65 / 1e-12) * 1e18
}

fn baseline_step_mv(corner_hz: f64) -> f64 {
    let (vb, cf, low, high, frequency) = (1.65, 1e-12, 10e-15, 130e-15, 10e3);
    // A sine that starts at a rising zero crossing through a first-order high-pass leaves a
    // transient -A w wc / (w^2 + wc^2) exp(-wc t). ca_step's sine starts at 0 with dcs_low and
    // steps to dcs_high at 400 us; the figure is the change of the mean from 300 to 400 us to
    // the mean from 600 to 700 us.
    let (w, wc) = (2.0 * PI * frequency, 2.0 * PI * corner_hz);
    let k = w * wc / (w * w + wc * wc);
    let mean_decay = |start: f64, end: f64, origin: f64| ((-wc * (start - origin)).exp() - (-wc * (end - origin)).exp()) / (wc * (end - start));
    let (a_low, a_step) = (low * vb / cf, (high - low) * vb / cf);
    let shift = -k * (a_low * (mean_decay(600e-6, 700e-6, 0.0) - mean_decay(300e-6, 400e-6, 0.0)) + a_step * mean_decay(600e-6, 700e-6, 400e-6));
    shift.abs() * 1e3
}

fn step_corner(move_mv: f64) -> f64 {
    // the corner whose transient gives a baseline move of move_mv, by bisection
    let (mut low, mut high) = (0.1_f64, 1000.0_f64);
    for _ in 0..100 {
        let middle = (low * high).sqrt();
        if baseline_step_mv(middle) < move_mv {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low * high).sqrt()
}

/// The stand-in with each of `parameters` set on its own .param line.
fn standin(parameters: &[(&str, f64)]) -> String {
    let text = std::fs::read_to_string(root().join("tests/cases/ca_standin.spice")).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    for (name, value) in parameters {
        let prefix = format!(".param {name} = ");
        let found: Vec<usize> = (0..lines.len()).filter(|&index| lines[index].starts_with(&prefix)).collect();
        assert_eq!(found.len(), 1, "the stand-in sets {name} on {} lines, not one", found.len());
        lines[found[0]] = format!("{prefix}{value:e}");
    }
    lines.join("\n") + "\n"
}

/// Writes `cell` into `folder` and returns the testbench with the supply, the bias cell's ideal
/// stand-in and the cell put in after its title line.
fn deck(bench: &str, folder: &Path, cell: &str) -> String {
    let cell_path = folder.join("cell.spice");
    std::fs::write(&cell_path, cell).unwrap();
    let text = std::fs::read_to_string(root().join("benches").join(format!("{bench}.sp"))).unwrap();
    let mut lines = text.lines();
    let title = lines.next().unwrap_or_else(|| panic!("benches/{bench}.sp is empty"));
    let bias = root().join("tests/cases/bias_standin.spice");
    let mut body = vec![title.to_string(), ".param vdd = 3.3".to_string(), format!(".include {}", bias.display()), format!(".include {}", cell_path.display())];
    body.extend(lines.map(str::to_string));
    body.join("\n") + "\n"
}

/// Runs `bench` on the stand-in with `parameters` set and compares each expected figure, given
/// as name, value and tolerance.
fn check(case: &str, bench: &str, parameters: &[(&str, f64)], expected: &[(&str, f64, f64)]) {
    let folder = scratch(case);
    let deck = deck(bench, &folder, &standin(parameters));
    spice::run(&folder, &deck).unwrap_or_else(|error| panic!("{case} ({bench}): {error:#}"));
    let figures = spice::printed(&folder).unwrap();
    let mut problems = Vec::new();
    let mut compared = Vec::new();
    for &(figure, value, tolerance) in expected {
        let key = figure.strip_prefix("abs_").unwrap_or(figure);
        let Some(&printed) = figures.get(key) else {
            problems.push(format!("{key} not printed"));
            continue;
        };
        let got = if figure.starts_with("abs_") { printed.abs() } else { printed };
        // A figure in degrees has an absolute tolerance and every other one a relative
        // tolerance. An expected zero is met only within 1e-9.
        let limit = if figure.ends_with("_deg") { tolerance } else { (tolerance * value.abs()).max(1e-9) };
        if (got - value).abs() > limit {
            problems.push(format!("{key} = {got}, expected {} within {}", significant(value, 6), significant(limit, 3)));
        }
        compared.push(format!("{key} = {printed}, hand {}", significant(value, 6)));
    }
    assert!(problems.is_empty(), "{case} ({bench}): {}", problems.join("; "));
    println!("{case} ({bench}): {}", compared.join(", "));
}

/// The testbench with its one tran line, tran STEP STOP 0 STEP in microseconds, at `divisor`
/// times a smaller print step and largest step.
fn step_divided(deck: &str, divisor: f64) -> String {
    let microseconds = |word: &str| -> f64 {
        let number = word.strip_suffix('u').unwrap_or_else(|| panic!("{word} of the tran line is not in us"));
        number.parse::<f64>().unwrap_or_else(|_| panic!("{word} of the tran line is not a number")) * 1e-6
    };
    let mut found = 0;
    let lines: Vec<String> = deck
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.first() != Some(&"tran") {
                return line.to_string();
            }
            found += 1;
            assert!(words.len() == 5 && words[3] == "0" && words[1] == words[4], "the tran line '{line}' is not tran STEP STOP 0 STEP");
            let step = microseconds(words[1]) / divisor;
            format!("tran {step:e} {} 0 {step:e}", words[2])
        })
        .collect();
    assert_eq!(found, 1, "the testbench has {found} tran lines, not one");
    lines.join("\n") + "\n"
}

/// Each figure of `tenths` that is missing at either step or moves by its tenth or more from
/// `whole`, the figures at the testbench's step, to `half`, those at half of it.
fn halving_problems(whole: &BTreeMap<String, f64>, half: &BTreeMap<String, f64>, tenths: &[(&str, f64)]) -> Vec<String> {
    let mut problems = Vec::new();
    for &(figure, tenth) in tenths {
        let (Some(&at_step), Some(&at_half)) = (whole.get(figure), half.get(figure)) else {
            problems.push(format!("{figure} not printed at both steps"));
            continue;
        };
        if !((at_half - at_step).abs() < tenth) {
            problems.push(format!("{figure} moves from {at_step} to {at_half} when the step halves, not less than {tenth}"));
        }
    }
    problems
}

/// Runs `bench` on the nominal stand-in at its own largest step and at half of it, and holds each
/// figure, given with a tenth of its row's limit, to a move of less than that tenth.
fn check_halving(case: &str, bench: &str, tenths: &[(&str, f64)]) {
    let mut runs = Vec::new();
    for divisor in [1.0, 2.0] {
        let folder = scratch(&format!("{case} {divisor}"));
        let deck = step_divided(&deck(bench, &folder, &standin(&[])), divisor);
        spice::run(&folder, &deck).unwrap_or_else(|error| panic!("{case} ({bench}): {error:#}"));
        runs.push(spice::printed(&folder).unwrap());
    }
    let problems = halving_problems(&runs[0], &runs[1], tenths);
    let shown = |index: usize, figure: &str| runs[index].get(figure).map_or("missing".to_string(), |value| value.to_string());
    let compared: Vec<String> = tenths.iter().map(|(figure, _)| format!("{figure} {} and {}", shown(0, figure), shown(1, figure))).collect();
    assert!(problems.is_empty(), "{case} ({bench}): {}", problems.join("; "));
    println!("{case} ({bench}): {}", compared.join(", "));
}

/// A set of printed figures.
fn figures(values: &[(&str, f64)]) -> BTreeMap<String, f64> {
    values.iter().map(|&(name, value)| (name.to_string(), value)).collect()
}

/// Runs every testbench on a broken stand-in, which must make ngspice exit non-zero or print an
/// error line on each.
fn check_broken(cell: &str) {
    let text = std::fs::read_to_string(root().join("tests/cases").join(cell)).unwrap();
    let ngspice = spice::ngspice().unwrap();
    let mut unfailed = Vec::new();
    for bench in BENCHES {
        let folder = scratch(&format!("{cell}-{bench}"));
        let deck = deck(bench, &folder, &text);
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        // Run ngspice here rather than through spice::run, because its error does not tell an
        // error that ngspice reported from a failure to start it, which must not pass a case.
        let output = Command::new(&ngspice)
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .output()
            .unwrap_or_else(|error| panic!("cannot start {}: {error}", ngspice.display()));
        let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        std::fs::write(folder.join("ngspice.log"), &log).unwrap();
        let error = log.lines().find(|line| line.trim_start().starts_with("Error"));
        match error {
            Some(line) => println!("{cell} ({bench}): {}, {line}", output.status),
            None if !output.status.success() => println!("{cell} ({bench}): {}", output.status),
            None => unfailed.push(format!("{bench} ran without an error, figures {:?}", spice::printed(&folder).unwrap())),
        }
    }
    assert!(unfailed.is_empty(), "{cell}: {}", unfailed.join("; "));
}

/// `value` rounded to `digits` significant digits, for the messages.
fn significant(value: f64, digits: usize) -> f64 {
    format!("{value:.*e}", digits - 1).parse().unwrap()
}

#[test]
fn amplitude_nominal() {
    check("amplitude nominal", "ca_sense", &[], &[("amp_ratio", 1.0, 0.002), ("phase_deg", 0.0, 0.2)]);
}

#[test]
fn amplitude_just_above_1_05() {
    check("amplitude just above 1.05", "ca_sense", &[("case_cf", 1e-12 / 1.06)], &[("amp_ratio", 1.06, 0.002)]);
}

#[test]
fn amplitude_just_below_1_05() {
    check("amplitude just below 1.05", "ca_sense", &[("case_cf", 1e-12 / 1.04)], &[("amp_ratio", 1.04, 0.002)]);
}

#[test]
fn amplitude_just_above_0_95() {
    check("amplitude just above 0.95", "ca_sense", &[("case_cf", 1e-12 / 0.96)], &[("amp_ratio", 0.96, 0.002)]);
}

#[test]
fn amplitude_just_below_0_95() {
    check("amplitude just below 0.95", "ca_sense", &[("case_cf", 1e-12 / 0.94)], &[("amp_ratio", 0.94, 0.002)]);
}

#[test]
fn phase_lag_just_past_5_degrees() {
    check(
        "phase lag just past 5 degrees",
        "ca_sense",
        &[("case_rlag", 1e3), ("case_clag", lag_capacitance(LEAD_LAG_DEG, 1e3, 10e3))],
        &[("phase_deg", -LEAD_LAG_DEG, 0.2), ("amp_ratio", LEAD_LAG_DEG.to_radians().cos(), 0.003)],
    );
}

#[test]
fn phase_lag_just_inside_5_degrees() {
    check(
        "phase lag just inside 5 degrees",
        "ca_sense",
        &[("case_rlag", 1e3), ("case_clag", lag_capacitance(LEAD_LAG_INSIDE_DEG, 1e3, 10e3))],
        &[("phase_deg", -LEAD_LAG_INSIDE_DEG, 0.2), ("amp_ratio", LEAD_LAG_INSIDE_DEG.to_radians().cos(), 0.003)],
    );
}

#[test]
fn phase_lead_just_past_5_degrees() {
    check(
        "phase lead just past 5 degrees",
        "ca_sense",
        &[("case_chp", 1e-9), ("case_rhp", lead_resistance(LEAD_LAG_DEG, 1e-9, 10e3))],
        &[("phase_deg", LEAD_LAG_DEG, 0.3), ("amp_ratio", LEAD_LAG_DEG.to_radians().cos(), 0.005)],
    );
}

#[test]
fn phase_lead_just_inside_5_degrees() {
    check(
        "phase lead just inside 5 degrees",
        "ca_sense",
        &[("case_chp", 1e-9), ("case_rhp", lead_resistance(LEAD_LAG_INSIDE_DEG, 1e-9, 10e3))],
        &[("phase_deg", LEAD_LAG_INSIDE_DEG, 0.3), ("amp_ratio", LEAD_LAG_INSIDE_DEG.to_radians().cos(), 0.005)],
    );
}

#[test]
fn output_reversed() {
    check("output reversed", "ca_sense", &[("case_sign", -1.0)], &[("abs_phase_deg", 180.0, 1.0)]);
}

#[test]
fn corner_nominal() {
    check("corner nominal", "ca_ac", &[], &[("highpass_hz", 1.0 / (2.0 * PI * NOMINAL_RF * 1e-12), 0.01)]);
}

#[test]
fn corner_just_above_1_hz() {
    check("corner just above 1 Hz", "ca_ac", &[("case_rf", feedback_resistance(1.04))], &[("highpass_hz", 1.04, 0.01)]);
}

#[test]
fn corner_just_below_1_hz() {
    check("corner just below 1 Hz", "ca_ac", &[("case_rf", feedback_resistance(0.96))], &[("highpass_hz", 0.96, 0.01)]);
}

#[test]
fn corner_just_above_25_hz() {
    check("corner just above 25 Hz", "ca_ac", &[("case_rf", feedback_resistance(26.0))], &[("highpass_hz", 26.0, 0.01)]);
}

#[test]
fn corner_just_below_25_hz() {
    check("corner just below 25 Hz", "ca_ac", &[("case_rf", feedback_resistance(24.0))], &[("highpass_hz", 24.0, 0.01)]);
}

#[test]
fn noise_of_the_feedback_resistor() {
    check(
        "noise of the feedback resistor",
        "ca_noise",
        &[],
        &[("vn_uv", resistor_noise_uv(NOMINAL_RF), 0.02), ("cn_af", resistor_density_af(NOMINAL_RF), 0.02)],
    );
}

#[test]
fn noise_of_a_tenth_of_the_resistor() {
    check("noise of a tenth of the resistor", "ca_noise", &[("case_rf", NOMINAL_RF / 10.0)], &[("vn_uv", resistor_noise_uv(NOMINAL_RF / 10.0), 0.05)]);
}

#[test]
fn output_on_vcm() {
    check("output on vcm", "ca_noise", &[], &[("dc_mv", 0.0, 0.0), ("tail_vsd_v", 0.3, 0.001)]);
}

/// ca_range's crest and trough ratios for the stand-in's output u + q u^2 + k u^3, u in volts
/// from vcm. The swing a = 130 fF x 1.65 V / 1 pF sits on -a after a release at a crest and on +a
/// after one at a trough, so the amplitudes are (f(0) - f(-2a)) / 2 and (f(2a) - f(0)) / 2, and
/// the zero-crossing amplitude is (f(a) - f(-a)) / 2 = a + k a^3.
fn range_ratios(square: f64, cube: f64) -> (f64, f64) {
    let a = 130e-15 * 1.65 / 1e-12;
    let zero = 1.0 + cube * a * a;
    ((1.0 - 2.0 * square * a + 4.0 * cube * a * a) / zero, (1.0 + 2.0 * square * a + 4.0 * cube * a * a) / zero)
}

/// The third-order term that puts both of ca_range's ratios at `ratio`, with no second-order term.
fn range_cube(ratio: f64) -> f64 {
    let a = 130e-15 * 1.65 / 1e-12;
    (ratio - 1.0) / ((4.0 - ratio) * a * a)
}

/// Runs ca_range on the stand-in with its feedback resistor at 1e16 ohm, because the default corner
/// of 1 Hz lets the release offset decay by 0.13 mV over the measured period, which moves a ratio by
/// 3e-4, and the hand figures hold the offset still.
fn check_range(case: &str, square: f64, cube: f64, worst: f64) {
    let (crest, trough) = range_ratios(square, cube);
    let parameters = [("case_square", square), ("case_cube", cube), ("case_rf", 1e16)];
    check(case, "ca_range", &parameters, &[("crest_ratio", crest, 2e-4), ("trough_ratio", trough, 2e-4), ("range_ratio", worst, 2e-4)]);
}

#[test]
fn range_of_a_linear_output() {
    check_range("range of a linear output", 0.0, 0.0, 1.0);
}

#[test]
fn range_just_below_0_99() {
    check_range("range just below 0.99", 0.0, range_cube(0.989), 0.989);
}

#[test]
fn range_just_inside_0_99() {
    check_range("range just inside 0.99", 0.0, range_cube(0.991), 0.991);
}

#[test]
fn range_just_above_1_01() {
    check_range("range just above 1.01", 0.0, range_cube(1.011), 1.011);
}

#[test]
fn range_just_inside_1_01() {
    check_range("range just inside 1.01", 0.0, range_cube(1.009), 1.009);
}

#[test]
fn range_worst_at_the_trough() {
    // the second-order term lifts the trough's ratio and lowers the crest's; the third-order term
    // lifts both, so the trough's is farther from 1
    let (crest, trough) = range_ratios(0.02, 0.05);
    assert!((trough - 1.0).abs() > (crest - 1.0).abs());
    check_range("range worst at the trough", 0.02, 0.05, trough);
}

#[test]
fn range_worst_at_the_crest() {
    let (crest, trough) = range_ratios(-0.02, 0.05);
    assert!((crest - 1.0).abs() > (trough - 1.0).abs());
    check_range("range worst at the crest", -0.02, 0.05, crest);
}

/// The upper resistor of the stand-in's tail divider that puts the tail `vsd` below a 3.3 V vdd.
fn tail_resistance(vsd: f64) -> f64 {
    10.0 * vsd / (3.3 - vsd)
}

#[test]
fn tail_just_inside_1_5_v() {
    check("tail just inside 1.5 V", "ca_noise", &[("case_rtail", tail_resistance(1.49))], &[("tail_vsd_v", 1.49, 0.001)]);
}

#[test]
fn tail_just_past_1_5_v() {
    check("tail just past 1.5 V", "ca_noise", &[("case_rtail", tail_resistance(1.51))], &[("tail_vsd_v", 1.51, 0.001)]);
}

#[test]
fn tail_just_below_0_3_v() {
    check("tail just below 0.3 V", "ca_noise", &[("case_rtail", tail_resistance(0.29))], &[("tail_vsd_v", 0.29, 0.001)]);
}

#[test]
fn output_just_past_100_mv_above_vcm() {
    check("output just past 100 mV above vcm", "ca_noise", &[("case_offset", 0.101)], &[("dc_mv", 101.0, 0.001)]);
}

#[test]
fn output_just_inside_100_mv_above_vcm() {
    check("output just inside 100 mV above vcm", "ca_noise", &[("case_offset", 0.099)], &[("dc_mv", 99.0, 0.001)]);
}

#[test]
fn output_just_past_100_mv_below_vcm() {
    check("output just past 100 mV below vcm", "ca_noise", &[("case_offset", -0.101)], &[("dc_mv", 101.0, 0.001)]);
}

#[test]
fn output_just_inside_100_mv_below_vcm() {
    check("output just inside 100 mV below vcm", "ca_noise", &[("case_offset", -0.099)], &[("dc_mv", 99.0, 0.001)]);
}

#[test]
fn element_node_0_5_v_above_in() {
    check("element node 0.5 V above in", "ca_sense", &[], &[("element_before_mv", 500.0, 0.001), ("element_after_mv", 500.0, 0.001)]);
}

#[test]
fn baseline_just_past_1_mv() {
    check("baseline just past 1 mV", "ca_step", &[("case_rf", feedback_resistance(step_corner(1.1)))], &[("baseline_step_mv", 1.1, 0.03)]);
}

#[test]
fn baseline_just_inside_1_mv() {
    check("baseline just inside 1 mV", "ca_step", &[("case_rf", feedback_resistance(step_corner(0.9)))], &[("baseline_step_mv", 0.9, 0.03)]);
}

#[test]
fn baseline_of_a_25_hz_corner() {
    check("baseline of a 25 Hz corner", "ca_step", &[("case_rf", feedback_resistance(25.0))], &[("baseline_step_mv", baseline_step_mv(25.0), 0.03)]);
}

#[test]
fn sense_figures_hold_when_the_step_halves() {
    // a tenth of the half-width of 0.95 to 1.05, and of the 0.5 degrees the plan sets for ca_phase
    check_halving("sense figures hold when the step halves", "ca_sense", &[("amp_ratio", 0.005), ("phase_deg", 0.05)]);
}

#[test]
fn step_figure_holds_when_the_step_halves() {
    check_halving("step figure holds when the step halves", "ca_step", &[("baseline_step_mv", 0.1)]);
}

#[test]
fn halving_just_past_a_tenth_fails() {
    let tenths = [("amp_ratio", 0.005)];
    for (whole, half) in [(0.98, 0.9851), (0.9851, 0.98)] {
        let problems = halving_problems(&figures(&[("amp_ratio", whole)]), &figures(&[("amp_ratio", half)]), &tenths);
        assert_eq!(problems.len(), 1, "{whole} to {half}: {problems:?}");
    }
}

#[test]
fn halving_just_inside_a_tenth_passes() {
    let tenths = [("amp_ratio", 0.005)];
    for (whole, half) in [(0.98, 0.9849), (0.9849, 0.98)] {
        let problems = halving_problems(&figures(&[("amp_ratio", whole)]), &figures(&[("amp_ratio", half)]), &tenths);
        assert!(problems.is_empty(), "{whole} to {half}: {problems:?}");
    }
}

#[test]
fn halving_with_a_figure_missing_fails() {
    let tenths = [("phase_deg", 0.05)];
    let printed = figures(&[("phase_deg", -0.2)]);
    assert_eq!(halving_problems(&printed, &figures(&[]), &tenths).len(), 1);
    assert_eq!(halving_problems(&figures(&[]), &printed, &tenths).len(), 1);
}

#[test]
fn halving_with_a_figure_not_a_number_fails() {
    let tenths = [("phase_deg", 0.05)];
    let problems = halving_problems(&figures(&[("phase_deg", -0.2)]), &figures(&[("phase_deg", f64::NAN)]), &tenths);
    assert_eq!(problems.len(), 1);
}

#[test]
fn step_divided_halves_the_tran_line() {
    let deck = "title\n.control\ntran 0.2u 500u 0 0.2u\n.endc\n";
    assert_eq!(step_divided(deck, 2.0), "title\n.control\ntran 1e-7 500u 0 1e-7\n.endc\n");
}

#[test]
#[should_panic(expected = "not tran STEP STOP 0 STEP")]
fn step_divided_fails_on_unequal_steps() {
    step_divided("title\ntran 0.2u 500u 0 0.1u\n", 2.0);
}

#[test]
#[should_panic(expected = "not one")]
fn step_divided_fails_without_a_tran_line() {
    step_divided("title\nop\n", 2.0);
}

#[test]
#[should_panic(expected = "not in us")]
fn step_divided_fails_on_a_step_in_other_units() {
    step_divided("title\ntran 200n 500u 0 200n\n", 2.0);
}

#[test]
fn missing_ca_fails_every_bench() {
    check_broken("ca_missing.spice");
}

#[test]
fn garbled_ca_fails_every_bench() {
    check_broken("ca_garbled.spice");
}

