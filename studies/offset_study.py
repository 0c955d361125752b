#!/usr/bin/env python3
"""Detector current and input area against offset, supply current and the ramp rows of the VTC."""
import argparse
import math
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import netlist, offset, record  # noqa: E402
from tisko.checks import vtc  # noqa: E402
from tisko.checks.spice import MeasureError, run, values  # noqa: E402

CURRENTS_UA = (6, 10, 15, 25)
LOWER_UA = 4
AREAS = (1, 4)
SEEDS = 40
CDAC_MAX_PF = 1.25
TOLERANCE = 0.03
SIZING_RUNS = 12
MIN_WIDTH = 0.42
PRESENT_UA = 14.3  # stage 1 of the record at tt, 27 C in reset, for the first guess only
STAGES = ("detector_n", "detector_p", "second_n", "second_p")
RAMP_CORNERS = (("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125))
MIN_GAIN, MAX_INL, MIN_MARGIN = 30, 0.5, 2
SUPPLY_ROW_UA = 150
ALL_CORNERS = tuple((process, temp) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125))
PROJECT_CONDITIONS = (("cm_low", {"plate_cm_mv": -42}), ("cm_high", {"plate_cm_mv": 42}), ("cdac_max", {"cdac_pf": 1.25}))

OUTPUT = ROOT / "studies" / "offset_study.txt"
FIGURE = ROOT / "doc" / "figures" / "offset_study.png"

RECORD_TEXT = record.DEFAULT.read_text()
DESIGN = record.load()
# the detector of the whole-VTC schematic (89fc732), which every point scales; the record now holds the pick
PRESENT = {"detector_n": (1.5, 0.5), "detector_p": (0.75, 0.15), "second_n": (1.0, 0.5), "second_p": (0.5, 0.15)}
PEDESTAL_MV = record.pedestal_mv(DESIGN)

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


# sizes and netlists

def sizes(first, second, area):
    """W and L of the four detector parts, stage 1's widths scaled by first and its lengths stretched by the
    square root of area, stage 2's widths by second."""
    stretch = math.sqrt(area)
    found = {}
    for part in STAGES:
        width, length = PRESENT[part]
        if part.startswith("detector"):
            width, length = width * first, length * stretch
        else:
            width = width * second
        # under the minimum width we keep W/L by lengthening instead
        if round(width, 2) < MIN_WIDTH:
            width, length = MIN_WIDTH, length * MIN_WIDTH / width
        found[part] = (round(width, 2), round(length, 2))
    return found


def edited(parts, folder):
    text = RECORD_TEXT
    for part, (width, length) in parts.items():
        for key, value in (("width", width), ("length", length)):
            text, count = re.subn(rf"(\[transistor\.{part}\]\n(?:\w+ = [^\n]*\n)*?){key} = [^\n]*",
                                  rf"\g<1>{key} = {value:g}", text)
            if count != 1:
                raise SystemExit(f"no {key} in [transistor.{part}]")
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "vtc.toml"
    path.write_text(text)
    netlist.write(record.load(path), folder)
    return folder


def stage_currents(parts):
    with tempfile.TemporaryDirectory() as folder:
        edited(parts, folder)
        lines = vtc.reset_deck(folder, "tt", 27, 7.9).splitlines()
        at = next(index for index, line in enumerate(lines) if line.startswith("print "))
        lines[at:at] = [f"let i{stage} = 1e6*@m.xdut.xmi{stage}pn0.msky130_fd_pr__nfet_01v8[id]" for stage in (1, 2)]
        lines.insert(at + 3, "print i1 i2")
        found = values(run("\n".join(lines) + "\n", "reset"), ("i1", "i2"))
    return found["i1"], found["i2"]


def scale_for(target, area, second=None):
    """Width scale of stage 1 that draws target uA, stage 2 scaled alike unless second is given. The first
    steps go by target / current until the target is bracketed, then the bracket is halved in log scale."""
    low = high = None
    scale = math.sqrt(area) * target / PRESENT_UA
    best = None
    for _ in range(SIZING_RUNS):
        parts = sizes(scale, scale if second is None else second, area)
        first, stage_two = stage_currents(parts)
        error = abs(first / target - 1)
        if best is None or error < best[0]:
            best = (error, scale, parts, first, stage_two)
        if error <= TOLERANCE:
            break
        if first < target:
            low = scale
        else:
            high = scale
        scale = math.sqrt(low * high) if low and high else scale * target / first
    else:
        say(f"sizing {target} uA x{area}: {best[3]:.3g} uA after {SIZING_RUNS} runs, the closest is kept")
    return best[1:]


def size_current(target):
    """Both areas at one stage-1 current. Stage 2 follows the width scale of area x1 at both."""
    scale, parts, first, second = scale_for(target, 1)
    points = [{"target_ua": target, "area": 1, "sizes": parts, "stage1_ua": first, "stage2_ua": second}]
    _, parts, first, second = scale_for(target, 4, second=scale)
    points.append({"target_ua": target, "area": 4, "sizes": parts, "stage1_ua": first, "stage2_ua": second})
    return points


# runs of one point

def mismatch(folder, seed, cdac_pf):
    params = None if cdac_pf == 1.0 else {"cdac_pf": cdac_pf}
    return offset.sample(folder, seed, params)


def power(folder):
    return values(vtc.bench("power", folder, "ff", 125), ["supply_current_ua"])["supply_current_ua"]


def ramp(folder, process, temp, params=None):
    output = vtc.bench("ramp", folder, process, temp, params=params)
    found = {}
    for name in ("time_gain_ps_per_mv", "inl_lsb", "margin_ns", "missing_edges"):
        try:
            found[name] = values(output, [name])[name]
        except MeasureError:
            found[name] = None
    return found


def jobs(point, seeds):
    folder = point["folder"]
    listed = [(("nominal", cdac_pf), mismatch, (folder, None, cdac_pf)) for cdac_pf in (1.0, CDAC_MAX_PF)]
    listed += [((cdac_pf, seed), mismatch, (folder, seed, cdac_pf))
               for cdac_pf in (1.0, CDAC_MAX_PF) for seed in range(1, seeds + 1)]
    listed.append((("power",), power, (folder,)))
    listed += [(("ramp", process, temp), ramp, (folder, process, temp)) for process, temp in RAMP_CORNERS]
    return listed


def attempt(function, arguments):
    try:
        return function(*arguments), None
    except MeasureError as error:
        return None, str(error)


def summarize(point, results, seeds):
    # offsets against this point's own V_PED, at both capacitances
    nominal, error = results[("nominal", 1.0)]
    point["failures"] = {1.0: [f"nominal: {error}"] if error else []}
    point["gain_tt"] = None if error else nominal["time_gain_ps_per_mv"]
    point["v_ped_mv"] = None if error else PEDESTAL_MV + nominal["offset_mv"]
    extra, error = results[("nominal", CDAC_MAX_PF)]
    point["failures"][CDAC_MAX_PF] = [f"nominal: {error}"] if error else []
    point["nominal_max_mv"] = None if error or nominal is None else extra["offset_mv"] - nominal["offset_mv"]
    for cdac_pf in (1.0, CDAC_MAX_PF):
        offsets = []
        for seed in range(1, seeds + 1):
            found, error = results[(cdac_pf, seed)]
            offsets.append(None if error or nominal is None else found["offset_mv"] - nominal["offset_mv"])
            if error:
                point["failures"][cdac_pf].append(f"seed {seed}: {error}")
        point.setdefault("offsets", {})[cdac_pf] = offsets
        good = [value for value in offsets if value is not None]
        point.setdefault("stats", {})[cdac_pf] = offset.statistics(good) if len(good) > 1 else None

    point["supply_ua"] = results[("power",)][0]
    ramps = [results[("ramp", process, temp)] for process, temp in RAMP_CORNERS]
    figures = [found for found, error in ramps if found is not None]
    point["ramp_errors"] = [error for found, error in ramps if error]

    def gather(name, pick):
        numbers = [found[name] for found in figures if found[name] is not None]
        return pick(numbers) if numbers and len(numbers) == len(RAMP_CORNERS) else None

    point["gain_min"] = gather("time_gain_ps_per_mv", min)
    point["inl_max"] = gather("inl_lsb", max)
    point["margin_min"] = gather("margin_ns", min)
    point["missing_edges"] = gather("missing_edges", sum)
    point["ok"] = (not point["ramp_errors"] and None not in (point["gain_min"], point["inl_max"], point["margin_min"])
                   and point["gain_min"] >= MIN_GAIN and point["inl_max"] <= MAX_INL
                   and point["margin_min"] >= MIN_MARGIN and point["missing_edges"] == 0
                   and not point["failures"][1.0])
    return point


def evaluate(points, pool, seeds):
    """Every run of every point in one queue, a progress line as each point completes."""
    futures = {}
    for index, point in enumerate(points):
        for key, function, arguments in jobs(point, seeds):
            futures[pool.submit(attempt, function, arguments)] = (index, key)
    results = [{} for _ in points]
    total = len(jobs(points[0], seeds))
    for future in as_completed(futures):
        index, key = futures[future]
        results[index][key] = future.result()
        if len(results[index]) == total:
            point = summarize(points[index], results[index], seeds)
            say(progress(point))
    return points


# output

def label(point):
    return f"{point['target_ua']:g}uA x{point['area']}"


def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def progress(point):
    stats = point["stats"][1.0]
    bound = number(stats["bound"]) if stats else "none"
    failed = len(point["failures"][1.0]) + len(point["failures"][CDAC_MAX_PF])
    return (f"done {label(point)}: stage 1 {point['stage1_ua']:.2f} uA, bound {bound} mV, "
            f"{failed} failed samples, supply {number(point['supply_ua'], 1)} uA, ok {point['ok']}")


def point_line(point):
    fields = [f"point {point['target_ua']:g} x{point['area']}"]
    fields += [f"{part} {width:g}/{length:g}" for part, (width, length) in point["sizes"].items()]
    fields += [f"stage1_ua {point['stage1_ua']:.2f}", f"stage2_ua {point['stage2_ua']:.2f}",
               f"v_ped_mv {number(point['v_ped_mv'])}", f"gain_tt_ps_per_mv {number(point['gain_tt'], 2)}"]
    for cdac_pf, tag in ((1.0, ""), (CDAC_MAX_PF, "_125")):
        stats = point["stats"][cdac_pf] or {}
        fields += [f"mean{tag}_mv {number(stats.get('mean'))}", f"sigma{tag}_mv {number(stats.get('sigma'))}",
                   f"bound{tag}_mv {number(stats.get('bound'))}", f"failed{tag} {len(point['failures'][cdac_pf])}"]
    fields += [f"nominal_125_mv {number(point['nominal_max_mv'])}", f"supply_ff_hot_ua {number(point['supply_ua'], 1)}",
               f"gain_min_ps_per_mv {number(point['gain_min'], 2)}", f"inl_max_lsb {number(point['inl_max'])}",
               f"margin_min_ns {number(point['margin_min'], 2)}", f"missing_edges {number(point['missing_edges'], 0)}",
               f"ok {'yes' if point['ok'] else 'no'}"]
    return " ".join(fields)


def offsets_lines(point):
    return [f"offsets {point['target_ua']:g} x{point['area']} {cdac_pf:g}pF "
            + " ".join("failed" if value is None else f"{value:.3f}" for value in point["offsets"][cdac_pf])
            for cdac_pf in (1.0, CDAC_MAX_PF)]


def header():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    tree = " plus the work tree" if dirty else ""
    return f"# written by studies/offset_study.py from designs/vtc.toml at {commit}{tree}, one ngspice thread a run"


def read(path):
    """The points of a study file, for the figure and later checks."""
    points = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] != "point":
            continue
        entry = {"target_ua": float(fields[1]), "area": int(fields[2][1:])}
        pairs = dict(zip(fields[3::2], fields[4::2]))
        for key, value in pairs.items():
            if key in STAGES:
                entry[key] = tuple(float(part) for part in value.split("/"))
            elif key == "ok":
                entry[key] = value == "yes"
            else:
                entry[key] = None if value == "none" else float(value)
        points.append(entry)
    return points


# project ramp rows of chosen points

def worst(found, name, pick):
    numbers = [(entry[name], corner) for corner, entry in found if entry[name] is not None]
    if len(numbers) < len(found):
        return None, None
    return pick(numbers)


def rows_line(point, tag, found):
    gain, gain_at = worst(found, "time_gain_ps_per_mv", min)
    inl, inl_at = worst(found, "inl_lsb", max)
    margin, margin_at = worst(found, "margin_ns", min)
    missing = sum(entry["missing_edges"] or 0 for _, entry in found)
    holds = (None not in (gain, inl, margin) and gain >= MIN_GAIN and inl <= MAX_INL and margin >= MIN_MARGIN
             and missing == 0)

    def where(corner):
        return "none" if corner is None else f"{corner[0]}_{corner[1]}"

    return (f"rows {point['target_ua']:g} x{point['area']} {tag} gain_min_ps_per_mv {number(gain, 2)} at {where(gain_at)} "
            f"inl_max_lsb {number(inl)} at {where(inl_at)} margin_min_ns {number(margin, 2)} at {where(margin_at)} "
            f"missing_edges {missing:g} holds {'yes' if holds else 'no'}")


def project_rows(path, names, workers):
    """The ramp rows of the project's configuration at all 15 corners for the named points of a study file
    (6x4 and so on). Their lines replace any earlier rows lines of the same points in that file."""
    points = {f"{point['target_ua']:g}x{point['area']}": point for point in read(path)}
    unknown = [name for name in names if name not in points]
    if unknown:
        raise SystemExit(f"no point {', '.join(unknown)} in {path}")
    chosen = [points[name] for name in names]
    lines = []
    with ThreadPoolExecutor(max_workers=workers) as pool, tempfile.TemporaryDirectory() as scratch:
        for name, point in zip(names, chosen):
            point["folder"] = edited({part: point[part] for part in STAGES}, Path(scratch) / name)
        for name, point in zip(names, chosen):
            for tag, params in PROJECT_CONDITIONS:
                runs = [pool.submit(ramp, point["folder"], process, temp, params) for process, temp in ALL_CORNERS]
                point.setdefault("runs", []).append((tag, runs))
        for point in chosen:
            for tag, runs in point["runs"]:
                line = rows_line(point, tag, list(zip(ALL_CORNERS, (run.result() for run in runs))))
                say(line)
                lines.append(line)
    replaced = {f"{point['target_ua']:g} x{point['area']}" for point in chosen}
    kept = [line for line in Path(path).read_text().splitlines() if not line.startswith("pick_with_rows ")
            and not (line.startswith("rows ") and " ".join(line.split()[1:3]) in replaced)]
    kept += lines

    # a point without rows lines stands on its four ramp corners
    holds = {}
    for line in kept:
        if line.startswith("rows "):
            key = " ".join(line.split()[1:3])
            holds[key] = holds.get(key, True) and line.endswith("holds yes")
    candidates = []
    for point in read(path):
        key = f"{point['target_ua']:g} x{point['area']}"
        bound = math.inf if point["bound_mv"] is None else point["bound_mv"]
        candidates.append({"current_ua": point["target_ua"], "bound_mv": bound, "key": key,
                           "ok": point["ok"] and holds.get(key, True)})
    try:
        kept.append(f"pick_with_rows {offset.pick(candidates)['key']}")
    except ValueError as error:
        kept.append(f"pick_with_rows none: {error}")
    Path(path).write_text("\n".join(kept) + "\n")


def draw(points, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(7.5, 4.8))
    supply = axis.twinx()
    for area, color in zip(AREAS, ("tab:blue", "tab:orange")):
        chosen = sorted((point for point in points if point["area"] == area), key=lambda point: point["stage1_ua"])
        currents = [point["stage1_ua"] for point in chosen]
        axis.plot(currents, [point["bound_mv"] for point in chosen], "o-", color=color,
                  label=f"|mean| + 3 sigma, area x{area}")
        axis.plot(currents, [point["sigma_mv"] for point in chosen], "s--", color=color, label=f"sigma, area x{area}")
        supply.plot(currents, [point["supply_ff_hot_ua"] for point in chosen], "^:", color=color, alpha=0.6,
                    label=f"supply at ff 125 C, area x{area}")
    axis.axhline(offset.STUDY_LIMIT_MV, color="gray", linewidth=0.8)
    axis.annotate(f"criterion {offset.STUDY_LIMIT_MV:g} mV", (0.01, offset.STUDY_LIMIT_MV), xycoords=("axes fraction", "data"),
                  xytext=(0, 3), textcoords="offset points", fontsize=7, color="gray")
    supply.axhline(SUPPLY_ROW_UA, color="gray", linewidth=0.8, linestyle=":")
    supply.annotate(f"supply row {SUPPLY_ROW_UA:g} uA", (0.99, SUPPLY_ROW_UA), xycoords=("axes fraction", "data"),
                    xytext=(0, 3), textcoords="offset points", fontsize=7, color="gray", ha="right")
    axis.set_xlabel("stage 1 current at tt, 27 C in reset (uA)")
    axis.set_ylabel("offset at 1.0 pF (mV)")
    supply.set_ylabel("supply current at ff, 125 C (uA)")
    axis.set_ylim(0, max(axis.get_ylim()[1], offset.STUDY_LIMIT_MV) * 1.15)
    supply.set_ylim(0, max(supply.get_ylim()[1], SUPPLY_ROW_UA) * 1.15)
    lines = axis.get_legend_handles_labels()
    more = supply.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, ncol=3, loc="upper center",
                bbox_to_anchor=(0.5, -0.14))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workers", type=int, nargs="?", default=5)
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--currents", type=float, nargs="+", default=CURRENTS_UA)
    parser.add_argument("--output", type=Path, default=OUTPUT, help="the figure goes beside it unless this is the default")
    parser.add_argument("--figure-only", action="store_true", help="redraw the figure from the output file")
    parser.add_argument("--rows", nargs="+", metavar="POINT",
                        help="run the project's ramp rows for these points of the output file, such as 6x4")
    arguments = parser.parse_args()
    figure = FIGURE if arguments.output == OUTPUT else arguments.output.with_suffix(".png")
    if arguments.figure_only:
        draw(read(arguments.output), figure)
        return
    if arguments.rows:
        project_rows(arguments.output, arguments.rows, arguments.workers)
        return

    lines = [header()]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool, tempfile.TemporaryDirectory() as scratch:
        def study(currents):
            points = [point for found in pool.map(size_current, currents) for point in found]
            for point in points:
                point["folder"] = str(Path(scratch) / label(point).replace(" ", "_"))
                edited(point["sizes"], point["folder"])
                say(f"sized {label(point)}: stage 1 {point['stage1_ua']:.2f} uA, stage 2 {point['stage2_ua']:.2f} uA, "
                    + " ".join(f"{part} {width:g}/{length:g}" for part, (width, length) in point["sizes"].items()))
            return evaluate(points, pool, arguments.seeds)

        points = study(arguments.currents)
        lowest = min(arguments.currents)
        if lowest == CURRENTS_UA[0] and any(point["target_ua"] == lowest and point["stats"][1.0]
               and point["stats"][1.0]["bound"] <= offset.STUDY_LIMIT_MV for point in points):
            say(f"{lowest:g} uA meets {offset.STUDY_LIMIT_MV} mV, adding {LOWER_UA} uA")
            points = study([LOWER_UA]) + points

    points.sort(key=lambda point: (point["target_ua"], point["area"]))
    lines += [point_line(point) for point in points]
    for point in points:
        lines += offsets_lines(point)
    for point in points:
        for cdac_pf in (1.0, CDAC_MAX_PF):
            lines += [f"failure {label(point)} {cdac_pf:g}pF {failure}" for failure in point["failures"][cdac_pf]]
        lines += [f"failure {label(point)} ramp {error}" for error in point["ramp_errors"]]
    candidates = [{"current_ua": point["target_ua"], "bound_mv": point["stats"][1.0]["bound"] if point["stats"][1.0]
                   else math.inf, "ok": point["ok"], "point": point} for point in points]
    try:
        chosen = offset.pick(candidates)["point"]
        lines.append(f"pick {chosen['target_ua']:g} x{chosen['area']}")
    except ValueError as error:
        lines.append(f"pick none: {error}")

    text = "\n".join(lines) + "\n"
    arguments.output.write_text(text)
    draw(read(arguments.output), figure)
    print(text, end="")


if __name__ == "__main__":
    main()
