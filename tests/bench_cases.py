"""Cases for the measurements in the ca testbenches.

Each case runs one testbench in ngspice on the ideal stand-in of tests/cases/ca_standin.spice,
whose parameters give a known amplitude, phase, corner or noise, and compares the printed figures
with the hand figures below. Run from the project's root: python3 tests/bench_cases.py
"""

import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "ca_standin.spice")
BROKEN = [os.path.join(ROOT, "tests", "cases", name)
          for name in ("ca_missing.spice", "ca_garbled.spice")]

FOUR_KT = 4 * 1.380649e-23 * 300.15
LEAD_LAG_DEG = 6.0


def lag_capacitance(degrees, resistance=1e3, frequency=10e3):
    return math.tan(math.radians(degrees)) / (2 * math.pi * frequency * resistance)


def lead_resistance(degrees, capacitance=1e-9, frequency=10e3):
    corner = frequency * math.tan(math.radians(degrees))
    return 1 / (2 * math.pi * corner * capacitance)


def feedback_resistance(corner_hz, capacitance=1e-12):
    return 1 / (2 * math.pi * corner_hz * capacitance)


def resistor_noise_uv(resistance, capacitance=1e-12, low=1e3, high=1e5):
    # the resistor's current noise across Cf, integrated over the band
    density = FOUR_KT / resistance / (2 * math.pi * capacitance) ** 2
    return math.sqrt(density * (1 / low - 1 / high)) * 1e6


def resistor_density_af(resistance, capacitance=1e-12, frequency=1e4):
    density = math.sqrt(FOUR_KT / resistance) / (2 * math.pi * frequency * capacitance)
    return density / (1.65 / 1e-12) * 1e18


NOMINAL_RF = 1.59e11


def baseline_step_mv(corner_hz, vb=1.65, cf=1e-12, low=10e-15, high=130e-15, frequency=10e3):
    # A sine that starts at a rising zero crossing through a first-order high-pass leaves a
    # transient -A w wc / (w^2 + wc^2) exp(-wc t). ca_step's sine starts at 0 with dcs_low and
    # steps to dcs_high at 400 us; the figure is the change of the mean from 300 to 400 us to
    # the mean from 600 to 700 us.
    w, wc = 2 * math.pi * frequency, 2 * math.pi * corner_hz
    k = w * wc / (w * w + wc * wc)

    def mean_decay(start, end, origin):
        return (math.exp(-wc * (start - origin)) - math.exp(-wc * (end - origin))) / (wc * (end - start))

    a_low, a_step = low * vb / cf, (high - low) * vb / cf
    move = -k * (a_low * (mean_decay(600e-6, 700e-6, 0.0) - mean_decay(300e-6, 400e-6, 0.0))
                 + a_step * mean_decay(600e-6, 700e-6, 400e-6))
    return abs(move) * 1e3


def step_corner(move_mv):
    # the corner whose transient gives a baseline move of move_mv, by bisection
    low, high = 0.1, 1000.0
    for _ in range(100):
        middle = math.sqrt(low * high)
        if baseline_step_mv(middle) < move_mv:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)

# name, testbench, stand-in parameters, expected figures {name: (value, tolerance)}; the tolerance
# is in degrees for a figure in degrees and relative for every other figure
CASES = [
    ("amplitude nominal", "ca_sense", {}, {"amp_ratio": (1.0, 0.002), "phase_deg": (0.0, 0.2)}),
    ("amplitude just above 1.05", "ca_sense", {"case_cf": 1e-12 / 1.06}, {"amp_ratio": (1.06, 0.002)}),
    ("amplitude just below 0.95", "ca_sense", {"case_cf": 1e-12 / 0.94}, {"amp_ratio": (0.94, 0.002)}),
    ("phase lag just past 5 degrees", "ca_sense",
     {"case_rlag": 1e3, "case_clag": lag_capacitance(LEAD_LAG_DEG)},
     {"phase_deg": (-LEAD_LAG_DEG, 0.2), "amp_ratio": (math.cos(math.radians(LEAD_LAG_DEG)), 0.003)}),
    ("phase lead just past 5 degrees", "ca_sense",
     {"case_chp": 1e-9, "case_rhp": lead_resistance(LEAD_LAG_DEG)},
     {"phase_deg": (LEAD_LAG_DEG, 0.3), "amp_ratio": (math.cos(math.radians(LEAD_LAG_DEG)), 0.005)}),
    ("output reversed", "ca_sense", {"case_sign": -1}, {"abs_phase_deg": (180.0, 1.0)}),
    ("corner nominal", "ca_ac", {}, {"highpass_hz": (1 / (2 * math.pi * NOMINAL_RF * 1e-12), 0.01)}),
    ("corner just above 25 Hz", "ca_ac", {"case_rf": feedback_resistance(26.0)},
     {"highpass_hz": (26.0, 0.01)}),
    ("corner just below 25 Hz", "ca_ac", {"case_rf": feedback_resistance(24.0)},
     {"highpass_hz": (24.0, 0.01)}),
    ("noise of the feedback resistor", "ca_noise", {},
     {"vn_uv": (resistor_noise_uv(NOMINAL_RF), 0.02), "cn_af": (resistor_density_af(NOMINAL_RF), 0.02)}),
    ("noise of a tenth of the resistor", "ca_noise", {"case_rf": NOMINAL_RF / 10},
     {"vn_uv": (resistor_noise_uv(NOMINAL_RF / 10), 0.05)}),
    ("output on vcm", "ca_noise", {}, {"dc_mv": (0.0, 0.0), "tail_vsd_v": (0.3, 0.001)}),
    ("output just past 100 mV above vcm", "ca_noise", {"case_offset": 0.101}, {"dc_mv": (101.0, 0.001)}),
    ("output just inside 100 mV above vcm", "ca_noise", {"case_offset": 0.099}, {"dc_mv": (99.0, 0.001)}),
    ("output just past 100 mV below vcm", "ca_noise", {"case_offset": -0.101}, {"dc_mv": (101.0, 0.001)}),
    ("element node 0.5 V above in", "ca_sense", {}, {"element_before_mv": (500.0, 0.001), "element_after_mv": (500.0, 0.001)}),
    ("baseline just past 1 mV", "ca_step", {"case_rf": feedback_resistance(step_corner(1.1))},
     {"baseline_step_mv": (1.1, 0.03)}),
    ("baseline just inside 1 mV", "ca_step", {"case_rf": feedback_resistance(step_corner(0.9))},
     {"baseline_step_mv": (0.9, 0.03)}),
    ("baseline of a 25 Hz corner", "ca_step", {"case_rf": feedback_resistance(25.0)},
     {"baseline_step_mv": (baseline_step_mv(25.0), 0.03)}),
]

BROKEN_BENCHES = ["ca_sense", "ca_ac", "ca_noise", "ca_step"]

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def standin_text(parameters):
    text = open(STANDIN).read()
    for name, value in parameters.items():
        text, count = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value!r}", text,
                              flags=re.M)
        if count != 1:
            raise ValueError(f"the stand-in has no parameter {name}")
    return text


def run(bench, cell_text):
    deck = open(os.path.join(ROOT, "benches", bench + ".sp")).read().splitlines()
    with tempfile.TemporaryDirectory() as folder:
        cell = os.path.join(folder, "cell.spice")
        with open(cell, "w") as handle:
            handle.write(cell_text)
        body = [deck[0], ".param vdd = 3.3", f".include {cell}"] + deck[1:]
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(body) + "\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    failed = result.returncode != 0 or re.search(r"(?m)^\s*Error", output) is not None
    return figures, failed, output


def main():
    passed = failed = 0
    for name, bench, parameters, expected in CASES:
        figures, error, output = run(bench, standin_text(parameters))
        problems = []
        if error:
            problems.append("ngspice reported an error")
        for figure, (value, tolerance) in expected.items():
            key = figure.replace("abs_", "")
            if key not in figures:
                problems.append(f"{key} not printed")
                continue
            got = abs(figures[key]) if figure.startswith("abs_") else figures[key]
            # a figure in degrees has an absolute tolerance, every other one a relative tolerance,
            # and an expected zero is met only within 1e-9
            limit = tolerance if figure.endswith("_deg") else max(tolerance * abs(value), 1e-9)
            if abs(got - value) > limit:
                problems.append(f"{key} = {got:.6g}, expected {value:.6g} within {limit:.3g}")
        if problems:
            failed += 1
            print(f"FAIL {name} ({bench}): " + "; ".join(problems))
        else:
            passed += 1
            print(f"pass {name} ({bench}): " + ", ".join(f"{k} = {v:.6g}" for k, v in figures.items()))
    for path in BROKEN:
        cell_text = open(path).read()
        name = os.path.basename(path)
        for bench in BROKEN_BENCHES:
            figures, error, output = run(bench, cell_text)
            if error:
                passed += 1
                print(f"pass {name} ({bench}): ngspice reported an error")
            else:
                failed += 1
                print(f"FAIL {name} ({bench}): the run gave no error, figures {figures}")
    print(f"bench cases: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
