#!/usr/bin/env python3
"""Time step of the ramp and mc benches by temperature, from the figures of studies/step_study.py."""
import argparse
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import steps  # noqa: E402

sys.path.insert(0, str(ROOT / "studies"))
import step_study  # noqa: E402

LIMITS = ROOT / "signoff" / "vtc.limits.toml"
REFERENCE = ROOT / "studies" / "step_study_20p.csv"
FASTER = {"50 ps with trtol=1": ROOT / "studies" / "step_study_50p_trtol1.csv",
          "40 ps with trtol=1": ROOT / "studies" / "step_study_40p_trtol1.csv"}
OUTPUT = ROOT / "studies" / "step_by_temperature.txt"
CHECK = ROOT / "build" / "step_check"

# the bench's choice, and one corner on each side of it run again through the committed deck
COLD = ROOT / "studies" / "step_study_30p_trtol1_cold.csv"
CHOSEN, CHOSEN_COLD = "40 ps with trtol=1", "30 ps with trtol=1"
CHECK_CORNERS = {"tt_cold": CHOSEN_COLD, "tt_room": CHOSEN}


def temperatures():
    return {corner["name"]: corner["temp"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def split(figures, cold):
    return {key: entry for key, entry in figures.items() if (temperatures()[key[0]] < 0) is cold}


def cpu(figures):
    return sum(float(entry["cpu_s"]) for entry in figures.values())


def worst_lines(worst):
    lines = []
    for figure, (kind, tolerance) in steps.FIGURES.items():
        apart, key, value, faster = worst[figure]
        shown = f"{apart * 100:.3f} %" if kind == "relative" else f"{apart:.4g}"
        limit = {"relative": f"{tolerance * 100:g} %", "absolute": f"{tolerance:g}", "equal": "equal"}[kind]
        lines.append(f"| {figure} | {shown} | {steps.where(key)} | {value:.6g}, {faster:.6g} | {limit} |")
    return lines


def cold_runs(step, jobs):
    """The ramp at step with trtol=1 at the -40 C corners in every configuration, through step_study's runs."""
    cold = [corner for corner, temp in temperatures().items() if temp < 0]
    setting = step_study.label(step, True)
    config = step_study.write_setting("ramp", step, True)
    results = step_study.ramp_runs(cold, {setting: config}, jobs)[setting]
    path = ROOT / "studies" / f"step_study_{setting}_cold.csv"
    step_study.write_figures(path, results, f"ramp bench figures and run times of studies/step_by_temperature.py "
                                            f"--cold {step} at {step_study.revision()}, tran {step}, trtol=1")
    return path


def check_run(corner):
    """The committed ramp deck through sign-off at one corner, at the locked conditions."""
    out = CHECK / corner
    command = ["signoff", "sim", "signoff/vtc.toml", "ramp", "--schematic", "--corner", corner, "--out",
               str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"{shlex.join(command)} failed:\n{done.stdout}{done.stderr}")
    for line in done.stdout.splitlines():
        if line.startswith(f"ramp {corner}:"):
            return dict(item.split("=") for item in line.split(":", 1)[1].replace(",", " ").split())
    raise SystemExit(f"{shlex.join(command)} printed no figures of ramp {corner}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-check", action="store_true", help="leave out the two runs of the committed deck")
    parser.add_argument("--cold", metavar="STEP", help="also run the -40 C corners at STEP with trtol=1 (for example 30p)")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs of --cold (default 4)")
    arguments = parser.parse_args()

    reference = steps.read(REFERENCE)
    lines = ["Time step of the ramp and mc benches by temperature, from the figures of studies/step_study.py "
             f"(`{shlex.join(['.venv/bin/python', 'studies/step_by_temperature.py', *sys.argv[1:]])}`)", "",
             "No faster step held sign-off's 20 ps figures at every point, and every miss was at −40 °C. "
             "Here the same figures are compared again with the −40 °C corners apart from the others.", ""]
    agrees = {}
    for setting, path in FASTER.items():
        faster = steps.read(path)
        for cold in (True, False):
            group = "−40 °C" if cold else "27 and 125 °C"
            worst, misses = steps.compare(split(reference, cold), split(faster, cold))
            agrees[setting, cold] = not misses
            lines += [f"{setting} against 20 ps at {group}: "
                      + ("agrees" if not misses else f"{len(misses)} misses"), "",
                      "| Figure | Largest difference | Where | 20 ps, faster | Tolerance |", "|---|---|---|---|---|"]
            lines += worst_lines(worst) + [""]
            lines += [f"- {miss}" for miss in misses] + ([""] if misses else [])

    # the -40 C corners again at a step between, run by this script
    if arguments.cold:
        cold_runs(arguments.cold, arguments.jobs)
    cold_figures = steps.read(COLD)
    worst, misses = steps.compare(split(reference, True), cold_figures)
    agrees[CHOSEN_COLD, True] = not misses
    lines += [f"{CHOSEN_COLD} against 20 ps at −40 °C, run by this script (studies/step_study_30p_trtol1_cold.csv): "
              + ("agrees" if not misses else f"{len(misses)} misses"), "",
              "| Figure | Largest difference | Where | 20 ps, faster | Tolerance |", "|---|---|---|---|---|"]
    lines += worst_lines(worst) + [""] + [f"- {miss}" for miss in misses] + ([""] if misses else [])

    if not agrees[CHOSEN, False] or not agrees[CHOSEN_COLD, True]:
        OUTPUT.write_text("\n".join(lines) + "\n")
        raise SystemExit(f"{CHOSEN} at 27 and 125 °C or {CHOSEN_COLD} at −40 °C does not agree")
    mixed = (cpu(cold_figures) + cpu(split(steps.read(FASTER[CHOSEN]), False))) / cpu(reference)
    lines += ["The benches take 30 ps at −40 °C and 40 ps at 27 and 125 °C, both with trtol=1. At 27 and 125 °C "
              "40 ps keeps a wider margin to every tolerance than 50 ps, which came within 0.03 % of the time "
              "gain's and 0.5 ps of the margin's there. At −40 °C 30 ps comes as close to the time gain's "
              "tolerance, and is taken because it saves about a quarter of the cold runs, which are the costliest "
              "of the bench. The control block reads the circuit's temperature from a behavioural source after an "
              "operating point and picks the step. Over the 90 runs of the study this costs "
              f"{mixed:.2f} of the CPU time at 20 ps. "
              "The mc bench runs at tt and 27 °C, where its offsets moved by less than 0.05 mV between 20 ps and "
              "40 ps with trtol=1 (studies/step_study.txt).", ""]

    if not arguments.no_check:
        lines += ["The committed deck run through `signoff sim signoff/vtc.toml ramp --schematic` at one corner on "
                  "each side gives the study's figures of the step that it should pick:", "",
                  "| Corner | Step | Time gain | Margin | INL | Same as the study |", "|---|---|---|---|---|---|"]
        failed = False
        for corner, step in CHECK_CORNERS.items():
            found = check_run(corner)
            study = (cold_figures if step == CHOSEN_COLD else steps.read(FASTER[step]))[corner, 0.0, 1.0]
            same = all(abs(float(found[name]) - float(study[name])) <= 1e-4 * max(1.0, abs(float(study[name])))
                       for name in ("time_gain_ps_per_mv", "margin_ns", "inl_lsb"))
            failed |= not same
            lines.append(f"| {corner} | {step} | {found['time_gain_ps_per_mv']} | {found['margin_ns']} | "
                         f"{found['inl_lsb']} | {'yes' if same else 'no'} |")
        lines.append("")
        if failed:
            OUTPUT.write_text("\n".join(lines) + "\n")
            raise SystemExit("the committed deck does not pick the step that the study chose")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(OUTPUT.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
