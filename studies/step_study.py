#!/usr/bin/env python3
"""Time step of the ramp and mc benches: sign-off's runs at 20 ps and at a faster step, compared figure by figure."""
import argparse
import csv
import os
import re
import shlex
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import steps  # noqa: E402

STUDY = ROOT / "build" / "step_study"
LIMITS = "signoff/vtc.limits.toml"
CONFIGURATIONS = ((0, 1.0), (-42, 1.0), (42, 1.0), (0, 1.25), (-42, 1.25), (42, 1.25))
REFERENCE_STEP = "20p"
MC_SAMPLES = 40
MC_CDAC_PF = (1.0, 1.25)
ROWS = {"time_gain": "time_gain_ps_per_mv", "inl": "inl_lsb", "margin": "margin_ns", "missing_edges": "missing_edges"}
OUTPUT = ROOT / "studies" / "step_study.txt"

BENCHES = {
    "ramp": ("benches/ramp.sp", ".venv/bin/python -m tisko.conversions ramp.txt"),
    "mc": ("benches/mc.sp", ".venv/bin/python -m tisko.conversions --offset mc.txt"),
}

# the margin and missing-edge rows of the project's configuration, so that values.csv carries all four figures
RAMP_ROWS = """
[[spec]]
name = "missing_edges"
figure = "ramp.missing_edges"
max = 0
unit = "conversions"

[[spec]]
name = "margin"
figure = "ramp.margin_ns"
min = 2
unit = "ns"
"""

CONFIG = """include = ["{limits}"]
name = "{name}"

[library]
cells = ["vtc_cap", "vtc_source", "tisko_devices"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/netlist/{{cell}}.spice"

[[cell]]
name = "vtc"
layout = ""
schematic = "build/netlist/vtc.spice"

[[bench]]
name = "{bench}"
deck = "{deck}"
post = "{post}"

[spice]
options = "klu"
{rows}"""

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


def label(step, trtol):
    return f"{step}_trtol1" if trtol else step


# decks and configurations

def variant(text, step, trtol, show_options=False):
    """The deck with its control block's tran at step, with option trtol=1 before it when trtol is set."""
    kept = [line for line in text.splitlines() if not re.fullmatch(r"\s*\.?option\s+trtol\s*=\s*\S+\s*", line)]
    # the committed decks pick their step by temperature in an if block, which one tran replaces here
    opened = [index for index, line in enumerate(kept) if re.match(r"\s*if\s", line)]
    if opened:
        closed = [index for index, line in enumerate(kept) if re.fullmatch(r"\s*end\s*", line) and index > opened[0]]
        if len(opened) != 1 or not closed:
            raise SystemExit("the bench's control block has an if block this study does not rewrite")
        tran = [line.strip() for line in kept[opened[0]:closed[0]] if re.match(r"\s*tran\s", line)]
        kept[opened[0]:closed[0] + 1] = tran[:1]
    if any("trtol" in line for line in kept if not line.lstrip().startswith("*")):
        raise SystemExit("the bench sets trtol in a form this study does not rewrite")
    tran = [index for index, line in enumerate(kept) if re.match(r"\s*tran\s", line)]
    if len(tran) != 1:
        raise SystemExit(f"{len(tran)} tran lines in the bench, one wanted")
    fields = kept[tran[0]].split()
    if len(fields) < 3:
        raise SystemExit(f"tran line {kept[tran[0]]!r} has no stop time")
    lines = ["option trtol=1"] if trtol else []
    lines.append(" ".join(["tran", step, *fields[2:]]))
    if show_options:
        lines.append("option")
    kept[tran[0]:tran[0] + 1] = lines
    return "\n".join(kept) + "\n"


def write_setting(bench, step, trtol, show_options=False):
    deck_path, post = BENCHES[bench]
    name = f"{bench}_{label(step, trtol)}" + ("_options" if show_options else "")
    deck = STUDY / f"{name}.sp"
    deck.write_text(variant((ROOT / deck_path).read_text(), step, trtol, show_options))
    config = STUDY / f"{name}.toml"
    config.write_text(CONFIG.format(limits=LIMITS, name=f"step_study_{name}", bench=bench,
                                    deck=deck.relative_to(ROOT), post=post,
                                    rows=RAMP_ROWS if bench == "ramp" else ""))
    checked = subprocess.run(["signoff", "validate", str(config.relative_to(ROOT))], cwd=ROOT,
                             capture_output=True, text=True)
    if checked.returncode:
        raise SystemExit(f"signoff validate {config.relative_to(ROOT)}:\n{checked.stdout}{checked.stderr}")
    return config


# runs

def simulate(config, bench, out, arguments):
    """One signoff sim call in its own folder: wall and CPU seconds (its children included) and the exit code."""
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic", "--out",
               str(out.relative_to(ROOT)), *arguments]
    start = time.perf_counter()
    with open(out.parent / f"{out.name}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        # wait4 rather than wait, because only it gives the CPU time of this call's ngspice and post script
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return time.perf_counter() - start, usage.ru_utime + usage.ru_stime, process.returncode


def values(out, corner):
    """The four ramp figures of one run from its values.csv, as printed; a figure without a row stays empty."""
    path = out / "spec" / "values.csv"
    found = {figure: "" for figure in ROWS.values()}
    if not path.exists():
        return found
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            figure = ROWS.get(row.get("row"))
            if figure is None:
                continue
            if not row.get("where", "").startswith(corner) or found[figure]:
                raise SystemExit(f"{path}: unexpected {row['row']} row at {row.get('where')}")
            found[figure] = row.get("value", "")
    return found


def at_arguments(plate, cdac):
    # exactly what the rows of the project's configuration pass, nothing for the locked conditions
    arguments = []
    if plate:
        arguments += ["--at", f"plate_cm_mv={plate}"]
    if cdac != 1.0:
        arguments += ["--at", f"cdac_pf={cdac}"]
    return arguments


def ramp_runs(corners, settings, jobs):
    planned = [(corner, plate, cdac, setting) for corner in corners for plate, cdac in CONFIGURATIONS
               for setting in settings]
    results = {setting: {} for setting in settings}
    done = 0

    def one(corner, plate, cdac, setting):
        out = STUDY / "runs" / setting / f"{corner}_cm{plate}_cdac{cdac}"
        wall, cpu, code = simulate(settings[setting], "ramp", out,
                                   ["--corner", corner, "-j", "1", *at_arguments(plate, cdac)])
        return wall, cpu, code, values(out, corner)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, *entry): entry for entry in planned}
        for future in as_completed(futures):
            corner, plate, cdac, setting = futures[future]
            wall, cpu, code, figures = future.result()
            results[setting][(corner, float(plate), float(cdac))] = dict(figures, wall_s=f"{wall:.2f}",
                                                                         cpu_s=f"{cpu:.2f}")
            done += 1
            empty = [name for name, value in figures.items() if not value]
            note = f", exit {code}, no {', '.join(empty)}" if empty else ""
            say(f"ramp {done}/{len(planned)}: {setting} {corner} plate_cm_mv={plate} cdac_pf={cdac} "
                f"{wall:.1f} s{note}")
    return results


def write_figures(path, figures, heading):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {heading}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow([*steps.KEYS, *steps.FIGURES, *steps.TIMES])
        for key in sorted(figures):
            corner, plate, cdac = key
            row = figures[key]
            writer.writerow([corner, f"{plate:g}", f"{cdac:g}", *(row[name] for name in steps.FIGURES),
                             *(row[name] for name in steps.TIMES)])


def options_check(config):
    """Solver and trtol in the log of one faster run that prints ngspice's options after its tran."""
    out = STUDY / "runs" / "options"
    wall, _, code = simulate(config, "ramp", out, ["--corner", "tt_room", "-j", "1"])
    logs = sorted((out / "spec" / "ramp").glob("*/run.log"))
    if len(logs) != 1:
        return False, f"the options run left {len(logs)} logs (exit {code})"
    log = logs[0].read_text()
    found = {
        "KLU chosen": "Using KLU as Direct Linear Solver" in log,
        "matrix solver KLU": re.search(r"Matrix solver:\s*\n\s*KLU\b", log) is not None,
        "trtol = 1": re.search(r"^trtol = 1\.0+\s*$", log, re.MULTILINE) is not None,
    }
    text = ", ".join(f"{name} {'yes' if seen else 'no'}" for name, seen in found.items())
    return all(found.values()), f"{logs[0].relative_to(ROOT)}: {text}"


def mc_run(config, setting, jobs):
    out = STUDY / "runs" / f"mc_{setting}"
    cdac = ",".join(str(value) for value in MC_CDAC_PF)
    wall, cpu, code = simulate(config, "mc", out, ["--corner", "tt_room", "--samples", str(MC_SAMPLES),
                                                   "--at", f"cdac_pf={cdac}", "-j", str(jobs)])
    offsets = {}
    for folder in sorted((out / "spec" / "mc").glob("*_sample_*")):
        match = re.fullmatch(r"tt_room_cdac_pf_([0-9.]+)_sample_(\d+)", folder.name)
        if match is None:
            raise SystemExit(f"unexpected mc folder {folder}")
        post = folder / "post.log"
        text = post.read_text() if post.exists() else ""
        printed = re.findall(r"^offset_mv = (\S+)$", text, re.MULTILINE)
        offsets[(float(match[1]), int(match[2]))] = printed[0] if len(printed) == 1 else ""
    bounds = {}
    path = out / "spec" / "values.csv"
    if path.exists():
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                match = re.search(r"cdac_pf=([0-9.]+)", row["where"])
                if row["row"] == "offset" and match:
                    bounds.setdefault(float(match[1]), []).append(float(row["value"]))
    say(f"mc {setting}: {len(offsets)} samples in {wall:.0f} s (exit {code})")
    return offsets, bounds, wall, cpu


def write_offsets(path, offsets, heading):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {heading}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow([*steps.OFFSET_KEYS, "offset_mv"])
        for (cdac, sample), value in sorted(offsets.items()):
            writer.writerow([f"{cdac:g}", sample, value])


# report

def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return commit + (" plus uncommitted changes" if dirty else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--faster", default="50p,40p",
                        help="faster steps to try in order, each run with trtol=1 (default 50p,40p)")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs (default 4)")
    arguments = parser.parse_args()
    command = shlex.join([".venv/bin/python", "studies/step_study.py", *sys.argv[1:]])
    commit = revision()
    STUDY.mkdir(parents=True, exist_ok=True)

    corners = [corner["name"] for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]
    reference = label(REFERENCE_STEP, False)
    fasters = {label(step, True): step for step in arguments.faster.split(",")}
    settings = {reference: write_setting("ramp", REFERENCE_STEP, False)}
    settings.update({setting: write_setting("ramp", step, True) for setting, step in fasters.items()})

    # ramp at every corner and configuration, every step
    started = time.perf_counter()
    results = ramp_runs(corners, settings, arguments.jobs)
    heading = f"ramp bench figures and run times of studies/step_study.py at {commit}"
    files = {}
    for setting, figures in results.items():
        files[setting] = ROOT / "studies" / f"step_study_{setting}.csv"
        write_figures(files[setting], figures, f"{heading}, tran {setting.replace('_trtol1', ', trtol=1')}")
    compared = {setting: steps.compare(steps.read(files[reference]), steps.read(files[setting]))
                for setting in fasters}
    chosen = next((setting for setting, (_, misses) in compared.items() if not misses), None)

    # solver and trtol as ngspice takes them, and the mc offsets at tt, at the chosen step or else the last tried
    mc_setting = chosen or list(fasters)[-1]
    options_ok, options_text = options_check(write_setting("ramp", fasters[mc_setting], True, show_options=True))
    mc = {reference: mc_run(write_setting("mc", REFERENCE_STEP, False), reference, arguments.jobs),
          mc_setting: mc_run(write_setting("mc", fasters[mc_setting], True), mc_setting, arguments.jobs)}
    offset_files = {}
    for setting, (offsets, _, _, _) in mc.items():
        offset_files[setting] = ROOT / "studies" / f"step_study_mc_{setting}.csv"
        write_offsets(offset_files[setting], offsets, f"mc bench offsets of studies/step_study.py at {commit}, "
                                                      f"tt_room, {MC_SAMPLES} samples, tran {setting}")
    moves, offset_misses = steps.offset_moves(steps.read_offsets(offset_files[reference]),
                                              steps.read_offsets(offset_files[mc_setting]))
    elapsed = time.perf_counter() - started

    report = Report(arguments, command, commit, corners, reference, fasters)
    report.write(results, compared, chosen, options_ok, options_text, mc_setting, mc, moves, offset_misses, elapsed)
    print(OUTPUT.read_text())
    return 0 if chosen and options_ok and not offset_misses else 1


def words(setting):
    step, _, trtol = setting.partition("_")
    return f"{step.rstrip('p')} ps" + (" with trtol=1" if trtol else "")


class Report:
    def __init__(self, arguments, command, commit, corners, reference, fasters):
        self.arguments, self.command, self.commit = arguments, command, commit
        self.corners, self.reference, self.fasters = corners, reference, fasters

    def write(self, results, compared, chosen, options_ok, options_text, mc_setting, mc, moves, offset_misses,
              elapsed):
        reference = self.reference
        lines = [f"Time step of the ramp and mc benches, run at {self.commit} with `{self.command}`", ""]

        # summary
        lines += ["Summary", ""]
        for setting, (_, misses) in compared.items():
            if misses:
                points = sorted({miss.split(":")[0] for miss in misses})
                items = "item" if len(misses) == 1 else "items"
                lines += [f"At {words(setting)}, the ramp bench misses sign-off's 20 ps figures in {len(misses)} "
                          f"{items} at {len(points)} of the {len(self.corners) * len(CONFIGURATIONS)} points of "
                          "corner and configuration (listed below)."]
            else:
                lines += [f"At {words(setting)}, the ramp bench gives sign-off's 20 ps figures at all "
                          f"{len(self.corners)} corners and in all {len(CONFIGURATIONS)} interface configurations: "
                          "time gain within 0.2 %, margin within 20 ps, INL within 0.03 LSB and the same "
                          "missing-edge count."]
            lines += [""]
        if chosen:
            lines += [f"The ramp bench takes {words(chosen)}."]
        else:
            lines += ["No faster step agrees everywhere, so the ramp bench keeps 20 ps."]
        moved = "less than 0.05 mV" if not offset_misses else "0.05 mV or more"
        lines += [f"At tt and 27 °C with {MC_SAMPLES} samples, the offset's mean and sigma move by {moved} between "
                  f"20 ps and {words(mc_setting)} (check below)."]
        if chosen and not offset_misses:
            lines += [f"The mc bench takes {words(chosen)} as well."]
        elif chosen:
            lines += ["The mc bench keeps 20 ps."]
        else:
            lines += ["The mc bench keeps 20 ps with the ramp bench."]
        lines += ["", f"The whole study took {elapsed / 60:.0f} minutes with {self.arguments.jobs} runs at a time."]

        # setup
        lines += ["", "Setup", "",
                  "Every setting is a variant of the sign-off deck in which only the tran line of the control block "
                  f"changes (tran {REFERENCE_STEP}, or option trtol=1 and a longer step). Each runs through "
                  "`signoff sim` on a configuration in build/step_study that includes the locked limits and holds "
                  "the vtc cell and the bench as the project's configuration does, with KLU from [spice] options "
                  "and the post script tisko.conversions. Each ramp run is one `signoff sim CONFIG ramp --schematic "
                  "--corner NAME` call in its own folder, with --at as the project's rows pass it (nothing at the "
                  "locked conditions). The figures are those of each run's values.csv, written to "
                  "studies/step_study_SETTING.csv, and each comparison is `python -m tisko.steps` on two of these "
                  "files."]

        for setting, (worst, misses) in compared.items():
            lines += ["", f"Largest differences, {words(setting)} against 20 ps", ""]
            lines += self.worst_table(worst, misses)
            if misses:
                lines += ["", "Misses:", ""] + [f"- {miss}" for miss in misses]

        lines += ["", "Run time against 20 ps, summed over the six configurations of each corner", ""]
        lines += self.time_table(results)
        lines += ["", "The wall time is that of the whole signoff sim call, and the CPU time that of the call with "
                      "its ngspice run and post script. Other work shared the machine while the study ran, so the "
                      "CPU ratio is the steadier of the two."]

        lines += ["", "Options in the log", "",
                  f"One ramp run at {words(mc_setting)} and tt_room with `option` printed after its tran: "
                  f"{options_text}. "
                  + ("ngspice takes trtol=1 from the control block beside sign-off's KLU."
                     if options_ok else "The check fails.")]

        lines += ["", f"Offset at tt and 27 °C, {MC_SAMPLES} samples, {words(mc_setting)} against 20 ps", ""]
        lines += self.offset_table(mc_setting, mc, moves)
        times = {setting: mc[setting][2:] for setting in (reference, mc_setting)}
        lines += ["", f"The check is `python -m tisko.steps --offset` on studies/step_study_mc_{reference}.csv and "
                      f"studies/step_study_mc_{mc_setting}.csv, and passes when both the mean and sigma move by "
                      "less than 0.05 mV at both capacitances. Sigma is the sample standard deviation, as in "
                      f"sign-off's 3sigma statistic. The {len(MC_CDAC_PF) * MC_SAMPLES} runs took "
                      f"{times[reference][0]:.0f} s at 20 ps and {times[mc_setting][0]:.0f} s at "
                      f"{words(mc_setting)} on {self.arguments.jobs} cores ({times[reference][1]:.0f} s and "
                      f"{times[mc_setting][1]:.0f} s of CPU time)."]
        if offset_misses:
            lines += ["", "Misses:", ""] + [f"- {miss}" for miss in offset_misses]
        OUTPUT.write_text("\n".join(lines) + "\n")

    def worst_table(self, worst, misses):
        rows = []
        for figure, (kind, tolerance) in steps.FIGURES.items():
            missed = sum(1 for miss in misses if f": {figure} " in miss)
            if figure not in worst:
                rows.append([figure, "none readable", "", "", "", missed])
                continue
            apart, key, value, faster_value = worst[figure]
            shown = f"{apart * 100:.3f} %" if kind == "relative" else f"{apart:.4g}"
            limit = {"relative": f"{tolerance * 100:g} %", "absolute": f"{tolerance:g}", "equal": "equal"}[kind]
            rows.append([figure, shown, steps.where(key), f"{value:.6g}, {faster_value:.6g}", limit, missed])
        return table(["Figure", "Largest difference", "Where", "20 ps, faster", "Tolerance", "Points past it"], rows)

    def time_table(self, results):
        header = ["Corner"]
        for setting in self.fasters:
            header += [f"Wall {words(setting)}", f"CPU {words(setting)}"]
        rows = []
        sums = {}
        for corner in self.corners + ["all"]:
            row = [corner]
            for setting in self.fasters:
                ratio = []
                for name in ("wall_s", "cpu_s"):
                    if corner != "all":
                        for side in (self.reference, setting):
                            entries = [entry for key, entry in results[side].items() if key[0] == corner]
                            sums[corner, side, name] = sum(float(entry[name]) for entry in entries)
                    pair = [sums[corner, side, name] if corner != "all"
                            else sum(sums[each, side, name] for each in self.corners)
                            for side in (self.reference, setting)]
                    ratio.append(f"{pair[1] / pair[0]:.2f}")
                row += ratio
            rows.append(row)
        return table(header, rows)

    def offset_table(self, mc_setting, mc, moves):
        rows = []
        for cdac in MC_CDAC_PF:
            bounds = []
            for setting in (self.reference, mc_setting):
                found = mc[setting][1].get(cdac, [])
                bounds.append(f"{min(found):.3f} to {max(found):.3f}" if len(found) == 2 else "none")
            stats = moves.get(cdac)
            if stats is None:
                rows.append([f"{cdac:g}", "", "", "", "", *bounds, "no"])
                continue
            (mean, sigma), (faster_mean, faster_sigma) = stats["reference"], stats["faster"]
            agrees = abs(faster_mean - mean) < steps.OFFSET_TOLERANCE_MV and \
                abs(faster_sigma - sigma) < steps.OFFSET_TOLERANCE_MV
            rows.append([f"{cdac:g}", f"{mean:.4f}", f"{faster_mean:.4f}", f"{sigma:.4f}", f"{faster_sigma:.4f}",
                         *bounds, "yes" if agrees else "no"])
        return table(["cdac_pf", "Mean, 20 ps (mV)", "Mean, faster (mV)", "Sigma, 20 ps (mV)", "Sigma, faster (mV)",
                      "Mean ± 3 sigma, 20 ps (mV)", "Mean ± 3 sigma, faster (mV)", "Both move < 0.05 mV"], rows)


if __name__ == "__main__":
    raise SystemExit(main())
