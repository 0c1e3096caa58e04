"""Tables of the time step study from its run folders, given as arguments."""

import re
import sys
from pathlib import Path

# A tenth of each row's limit. amp_ratio's window is 0.95 to 1.05, and a tenth of its half-width,
# the distance from the hand figure to either limit, is taken. phase_deg is held to a tenth of the
# 0.5 degrees that the plan sets for ca_phase, not of today's 5 degrees.
TENTHS = {
    ("ca_sense", "amp_ratio"): 0.005,
    ("ca_sense", "phase_deg"): 0.05,
    ("ca_step", "baseline_step_mv"): 0.1,
}
SHOWN = {
    "ca_sense": ["amp_ratio", "phase_deg", "out_mean_mv"],
    "ca_step": ["baseline_step_mv", "baseline_move_mv", "high_amp_mv"],
}
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def microseconds(step):
    return float(step.rstrip("u"))


def read(folder):
    deck, variant, corner, temperature, step = (folder / "case.txt").read_text().split()
    problems = []
    if (folder / "failed.txt").exists():
        problems.append((folder / "failed.txt").read_text().strip())
    figures = {}
    log = folder / "run.log"
    for line in log.read_text(errors="replace").splitlines() if log.exists() else []:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                problems.append(f"{match.group(1)} is not a number: {match.group(2)}")
    for name in SHOWN[deck]:
        if name not in figures:
            problems.append(f"{name} not printed")
    wall = folder / "wall_seconds.txt"
    seconds = wall.read_text().strip().splitlines()[-1] if wall.exists() else "none"
    return (deck, variant, corner, int(temperature), microseconds(step)), figures, seconds, problems


def main(folders):
    results = {}
    walls = {}
    failed = False
    print("\nruns")
    for folder in map(Path, folders):
        key, figures, seconds, problems = read(folder)
        results[key] = figures
        walls[key] = float(seconds) if seconds != "none" else float("nan")
        deck, variant, corner, temperature, step = key
        shown = " ".join(f"{name}={figures[name]:g}" for name in SHOWN[deck] if name in figures)
        print(f"{deck} {variant} {corner} {temperature} C step {step:g} us: {seconds} s {shown}")
        for problem in problems:
            print(f"  failed: {problem}")
            failed = True
    if failed:
        print("\nsome runs failed, so no table is made")
        return 1

    points = sorted({(corner, temperature) for (_, variant, corner, temperature, _) in results if variant == "charge"})
    steps = sorted({step for (_, variant, _, _, step) in results if variant == "charge"}, reverse=True)
    print("\nhalving the largest step, charge-exact sensor")
    print("deck figure corner step_us value half_step_value difference tenth_of_limit verdict")
    inside_at = {step: True for step in steps[:-1]}
    for (deck, figure), tenth in TENTHS.items():
        for corner, temperature in points:
            for step, half in zip(steps, steps[1:]):
                if half != step / 2:
                    print(f"the steps {step} and {half} us are not a halving")
                    return 1
                value = results[(deck, "charge", corner, temperature, step)][figure]
                halved = results[(deck, "charge", corner, temperature, half)][figure]
                difference = halved - value
                inside = abs(difference) < tenth
                inside_at[step] &= inside
                verdict = "inside" if inside else "over"
                print(f"{deck} {figure} {corner}_{temperature} {step:g} {value:.6g} {halved:.6g} {difference:+.4g} {tenth:g} {verdict}")
    passing = [step for step in steps[:-1] if inside_at[step]]
    print("\nsteps at which every halving stays inside a tenth: " + (" ".join(f"{step:g} us" for step in passing) or "none"))

    print("\nmean wall seconds a run, charge-exact sensor")
    for deck in SHOWN:
        for step in steps:
            seconds = [walls[key] for key in walls if key[0] == deck and key[1] == "charge" and key[4] == step]
            print(f"{deck} {step:g} us: {sum(seconds) / len(seconds):.1f} s over {len(seconds)} runs")

    print("\nmean of ca_out after the release, ca_sense at ff 85 C, mV")
    print("step_us charge_exact ddt")
    for step in sorted({step for (deck, variant, _, _, step) in results if variant == "ddt"}, reverse=True):
        charge = results.get(("ca_sense", "charge", "ff", 85, step), {}).get("out_mean_mv")
        ddt = results[("ca_sense", "ddt", "ff", 85, step)]["out_mean_mv"]
        print(f"{step:g} {charge if charge is not None else 'not run'} {ddt:g}")

    print("\nthe dV/dt term left out, against the charge-exact sensor at the same step")
    print("deck figure corner step_us charge_exact no_dvdt difference")
    for (deck, variant, corner, temperature, step), figures in sorted(results.items()):
        if variant != "no_dvdt":
            continue
        whole = results[(deck, "charge", corner, temperature, step)]
        for figure in SHOWN[deck]:
            print(f"{deck} {figure} {corner}_{temperature} {step:g} {whole[figure]:.6g} {figures[figure]:.6g} {figures[figure] - whole[figure]:+.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
