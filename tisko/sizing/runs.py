"""Runs of the mc bench that the offset and stage models are held against: the figures of a nominal run, and the
offset with each device group shifted by one sigma."""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from tisko import conversions, record
from tisko.checks import vtc
from tisko.checks.spice import MeasureError, run, values
from tisko.sizing.operating import PROCESS, TEMP, Devices, PredictionError, rss
from tisko.tables import FOLDER

EDGE_PROBES = ("v(start)", "v(outp)", "v(outn)", "v(platep)", "v(platen)")
NODE_PROBES = ("v(xdut.sp)", "v(xdut.sn)", "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", "v(xdut.zero2)")


# nominal run

def deck(netlists, control, vdd=1.8, params=None, process=PROCESS, temp=TEMP):
    """The mc bench without mismatch (tt and 27 C unless given), with our own .control block in place of its own."""
    return vtc.bench_deck("mc", netlists, process, temp, vdd, params, control=control)


def read(path, columns=EDGE_PROBES + NODE_PROBES):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return conversions.read(path, ("time", *columns))
    except conversions.WaveformError as error:
        raise MeasureError(str(error)) from None


def first_after(times, start, stop, what):
    inside = times[(times > start) & (times < stop)]
    if not inside.size:
        raise MeasureError(f"{what} is not found between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(inside[0])


def figures(waves, vdd, vcm, pedestal_mv):
    """What the predictions need from a nominal run: the swings of S at START, the ramp slope and the time gain,
    and the delays of the two detector stages and of the output gates, at zero residue. Every delay is taken on
    both sides and averaged; a missing crossing or an edge out of order fails."""
    time = waves["time"]
    found = conversions.conversions(waves, vdd)
    try:
        edges = conversions.offset_figures(found, pedestal_mv)
    except conversions.WaveformError as error:
        raise MeasureError(f"nominal run: {error}") from None
    if edges["missing_edges"]:
        raise MeasureError(f"nominal run: {edges['missing_edges']} conversions without both edges")
    middle = 1 + conversions.OFFSET_RESIDUES.index(0.0)
    rise, fall = conversions.windows(waves, vdd)[middle]
    falls = conversions.crossings(time, waves["v(xdut.zero2)"], vdd / 2, False)
    if not falls[falls < rise].size:
        raise MeasureError("nominal run: the second auto-zero never ends before START")
    zeroed = float(falls[falls < rise][-1])

    sides = []
    for side in ("p", "n"):
        node, first, second = (waves[f"v(xdut.{name}{side})"] for name in ("s", "y1", "y2"))
        stored = float(numpy.interp(zeroed, time, first))
        crossing = first_after(conversions.crossings(time, node, vcm, False), rise, fall, f"S{side.upper()} through VCM")
        tripped = first_after(conversions.crossings(time, first, stored, True), rise, fall, f"Y1{side.upper()} rising")
        turned = first_after(conversions.crossings(time, second, vdd / 2, False), tripped, fall,
                             f"Y2{side.upper()} falling")
        edge = found[middle][side]
        if not crossing < tripped < turned < edge:
            raise MeasureError(f"nominal run: the {side.upper()} side's detector edges are out of order")
        early = rise + 1e-9
        if crossing <= early:
            raise MeasureError(f"nominal run: S{side.upper()} reaches VCM within 1 ns of START")
        slope = (float(numpy.interp(early, time, node)) - vcm) / (crossing - early) * 1e-6
        sides.append({"swing": (float(numpy.interp(rise, time, node)) - vcm) * 1e3, "slope": slope,
                      "first": (tripped - crossing) * 1e9, "second": (turned - tripped) * 1e9,
                      "gates": (edge - turned) * 1e9})

    def mean(name):
        return float(sides[0][name] + sides[1][name]) / 2

    return {"swing_p_mv": sides[0]["swing"], "swing_n_mv": sides[1]["swing"], "slope_mv_per_ns": mean("slope"),
            "time_gain_ps_per_mv": float(edges["time_gain_ps_per_mv"]), "offset_mv": float(edges["offset_mv"]),
            "first_ns": mean("first"), "second_ns": mean("second"), "gates_ns": mean("gates")}


def nominal(netlists, design, params=None, process=PROCESS, temp=TEMP):
    """figures() of one run of the mc bench without mismatch at the record's cdac_pf (tt and 27 C unless given)."""
    conditions = design.get("conditions", {})
    vdd, vcm = conditions.get("vdd", 1.8), conditions.get("vcm", 0.9)
    params = {"cdac_pf": conditions.get("cdac_pf", 1.0), **(params or {})}
    control = ["set wr_singlescale", "set wr_vecnames", "tran 20p 215n",
               f"wrdata nominal.txt {' '.join(EDGE_PROBES + NODE_PROBES)}"]
    kept = {}

    def keep(folder):
        kept["waves"] = read(Path(folder) / "nominal.txt")
        return ""

    run(deck(netlists, control, vdd, params, process, temp), "nominal", keep)
    return figures(kept["waves"], vdd, vcm, record.pedestal_mv(design))


# shifted device groups

# per contributor, (cell, instance prefix, record part) of each shifted group; {side} is P or N
GROUPS = {
    "discharge": [("vtc_source", "MD{side}", "discharge")],
    "capacitors": [("vtc_cap", "CS{side}", "sample"), ("vtc_cap", "CL{side}", "level_shift_{low}"),
                   ("vtc_cap", "CP{side}", "pedestal")],
    "sampling": [("vtc", "MS{side}N", "sample_n"), ("vtc", "MS{side}P", "sample_p"),
                 ("vtc", "MS{side}DN", "sample_n"), ("vtc", "MS{side}DP", "sample_p")],
    "steering": [("vtc_source", "MS{side}", "steer"), ("vtc_source", "MU{side}", "steer")],
    "reset": [("vtc", "MR{side}N", "reset_n"), ("vtc", "MR{side}P", "reset_p")],
    "auto_zero": [("vtc", "MZ1{side}N", "zero_n"), ("vtc", "MZ1{side}P", "zero_p"),
                  ("vtc", "MZ2{side}N", "zero_n"), ("vtc", "MZ2{side}P", "zero_p")],
    "detector_first": [("vtc", "MI1{side}N", "detector_n"), ("vtc", "MI1{side}P", "detector_p")],
    "detector_second": [("vtc", "MI2{side}N", "second_n"), ("vtc", "MI2{side}P", "second_p")],
    "output_gates": [("vtc", "NO{side}NA", "gate_n"), ("vtc", "NO{side}NB", "gate_n"), ("vtc", "NO{side}PA", "gate_p"),
                     ("vtc", "NO{side}PB", "gate_p"), ("vtc", "IO{side}1N", "driver_n"), ("vtc", "IO{side}1P", "driver_p"),
                     ("vtc", "IO{side}2N", "driver_n"), ("vtc", "IO{side}2P", "driver_p")],
}
CONTRIBUTORS = tuple(GROUPS)
PATHS = {"vtc": "xdut.", "vtc_source": "xdut.xsrc.", "vtc_cap": "xdut.xcap."}


def chosen(contributors):
    names = CONTRIBUTORS if contributors is None else tuple(contributors)
    unknown = [name for name in names if name not in GROUPS]
    if unknown or not names:
        raise PredictionError(f"no shifted groups of {', '.join(map(repr, unknown)) or 'an empty list'}; the "
                              f"contributors are {', '.join(CONTRIBUTORS)}")
    return names


def groups(netlists, parts, contributors=None):
    """Every shifted group of both sides as (contributor, label, [ngspice references], kind, one sigma), the sigma
    in V for a transistor group (its fingers taken as one device) and as a fraction for a capacitor. Only the
    groups of the given contributors are taken (default: all)."""
    lines = {cell: (Path(netlists) / f"{cell}.spice").read_text().splitlines() for cell in PATHS}
    found = []
    for contributor in chosen(contributors):
        entries = GROUPS[contributor]
        for side in ("P", "N"):
            for cell, prefix, name in entries:
                prefix, name = prefix.format(side=side), name.format(low=side.lower())
                pattern = re.compile(rf"^X{prefix}\d*\s")
                matched = [line.split() for line in lines[cell] if pattern.match(line)]
                if not matched:
                    raise PredictionError(f"{cell}.spice has no instance X{prefix}")
                model = next((word for word in matched[0] if word.startswith("sky130_fd_pr__")), "")
                if "cap_mim" in model:
                    found.append((contributor, prefix, [f"@c.{PATHS[cell]}{words[0].lower()}.c1[capacitance]"
                                                        for words in matched], "capacitor", parts.mim(name)))
                    continue
                device = "pfet_01v8" if "pfet_01v8" in model else "nfet_01v8"
                references = [f"@m.{PATHS[cell]}{words[0].lower()}.m{model}[delvto]" for words in matched]
                sigma = parts.sigmas(device, name, len(matched))[0] / 1e3
                found.append((contributor, prefix, references, device, sigma))
    return found


def shift_lines(references, kind, shift):
    """Control lines that shift every referenced instance, delvto by shift (V) for a transistor and the
    capacitance by the fraction shift for a capacitor, and print the change that each one took."""
    if not references or not math.isfinite(shift) or shift == 0:
        raise PredictionError("a shift needs instances and a finite amount other than zero")
    sign = "+" if shift > 0 else "-"
    lines = []
    for index, reference in enumerate(references):
        if kind == "capacitor":
            lines += [f"let base{index} = {reference}", f"let new{index} = base{index} * {1 + shift:.9g}",
                      f"alter {reference} = $&new{index}", f"let applied{index} = {reference} / base{index} - 1"]
        else:
            lines += [f"let base{index} = {reference}", f"let new{index} = base{index} {sign} {abs(shift):.9g}",
                      f"alter {reference} = $&new{index}", f"let applied{index} = {reference} - base{index}"]
        lines.append(f"print applied{index}")
    return lines


def check_applied(output, count, shift):
    """Each change is read back as ngspice took it. It passes the new value through $& with six digits, hence
    the 1 % allowed."""
    found = values(output, [f"applied{index}" for index in range(count)])
    for name, value in found.items():
        if abs(value - shift) > 0.01 * abs(shift):
            raise MeasureError(f"a shifted run took {value:.6g} for {name}, not {shift:.6g}")


def shifted(netlists, references, kind, shift, vdd=1.8):
    """offset_mv of the nominal mc bench with every referenced instance shifted by shift_lines()."""
    control = shift_lines(references, kind, shift)
    control += ["set wr_singlescale", "set wr_vecnames", "tran 20p 215n", f"wrdata mc.txt {' '.join(EDGE_PROBES)}"]
    output = run(deck(netlists, control, vdd), "shifted", vtc.post_script("mc", vdd))
    check_applied(output, len(references), shift)
    return values(output, ["offset_mv"])["offset_mv"]


def sensitivity(netlists, design, folder=FOLDER, workers=2, contributors=None):
    """Per contributor (default: all), the root sum of squares over its groups of half the offset change from
    -1 to +1 sigma."""
    found = groups(netlists, Devices(design, folder), contributors)

    def response(entry):
        _, _, references, kind, sigma = entry
        return (shifted(netlists, references, kind, sigma) - shifted(netlists, references, kind, -sigma)) / 2

    with ThreadPoolExecutor(max_workers=workers) as pool:
        changes = list(pool.map(response, found))
    totals = {}
    for (contributor, label, *_), change in zip(found, changes):
        totals.setdefault(contributor, []).append((label, change))
    return {name: {"sigma_mv": rss(*(change for _, change in entries)), "groups": dict(entries)}
            for name, entries in totals.items()}
