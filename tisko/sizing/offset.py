"""Offset sigma of the VTC at the residue, predicted by hand from its contributors, and the runs that check it."""
import argparse
import hashlib
import math
import re
import shlex
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
from scipy.optimize import brentq

from tisko import conversions, netlist, offset, record
from tisko.checks import vtc
from tisko.checks.spice import MeasureError, run, values
from tisko.tables import FOLDER, TableError, grid, lookup

PROCESS, TEMP = "tt", 27
# cap_mim_m3_1 in the kit: its mismatch scales with the drawn W and L, each grown by sw_cap_mim_dw
MIM_GROWTH_UM = 0.15
EDGE_PROBES = ("v(start)", "v(outp)", "v(outn)", "v(platep)", "v(platen)")
NODE_PROBES = ("v(xdut.sp)", "v(xdut.sn)", "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)", "v(xdut.zero2)")
MEASURED = ("swing_p_mv", "swing_n_mv", "slope_mv_per_ns", "time_gain_ps_per_mv", "first_ns", "second_ns", "gates_ns")
CONTRIBUTORS = ("discharge", "capacitors", "sampling", "steering", "reset", "auto_zero", "detector_first",
                "detector_second", "output_gates")


class PredictionError(ValueError):
    pass


# nominal run

def deck(netlists, control, vdd=1.8, params=None):
    """The mc bench at tt and 27 C without mismatch, with our own .control block in place of its own."""
    return vtc.bench_deck("mc", netlists, PROCESS, TEMP, vdd, params, control=control)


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
    """What the prediction needs from a nominal run: the swings of S at START, the ramp slope and the time gain,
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


def nominal(netlists, design, params=None):
    """figures() of one run of the mc bench without mismatch, at tt and 27 C and the record's cdac_pf."""
    conditions = design.get("conditions", {})
    vdd, vcm = conditions.get("vdd", 1.8), conditions.get("vcm", 0.9)
    params = {"cdac_pf": conditions.get("cdac_pf", 1.0), **(params or {})}
    control = ["set wr_singlescale", "set wr_vecnames", "tran 20p 205n",
               f"wrdata nominal.txt {' '.join(EDGE_PROBES + NODE_PROBES)}"]
    kept = {}

    def keep(folder):
        kept["waves"] = read(Path(folder) / "nominal.txt")
        return ""

    run(deck(netlists, control, vdd, params), "nominal", keep)
    return figures(kept["waves"], vdd, vcm, record.pedestal_mv(design))


# tables

class Devices:
    """Figures and mismatch of the record's parts from the device tables at one corner (tt and 27 C unless
    given). A part whose L or finger width is not a table point is looked up at the nearest one (by ratio), its
    current and capacitances scaled by the width; biases outside the sweep are held at its edge. Each
    substitution is listed in notes."""

    def __init__(self, design, folder=FOLDER, process=PROCESS, temp=TEMP):
        self.process, self.temp = process, temp
        self.parts = design.get("transistor", {})
        self.capacitors = design.get("capacitor", {})
        self.folder = folder
        self.notes = {}
        try:
            _, rows, self.mim_single, _ = lookup.mismatch(folder)
        except TableError as error:
            raise PredictionError(f"mismatch table: {error}") from None
        if not (isinstance(self.mim_single, float) and math.isfinite(self.mim_single) and self.mim_single > 0):
            raise PredictionError(f"mismatch table: the MIM coefficient is {self.mim_single}, not a positive number")
        for row in rows:
            if not all(math.isfinite(row[key]) for key in ("length", "width", "a_vt", "a_beta")) or row["a_vt"] <= 0 \
                    or row["a_beta"] < 0 or row["length"] <= 0 or row["width"] <= 0:
                raise PredictionError(f"mismatch table: the row of {row['device']} at L {row['length']} W {row['width']} "
                                      f"holds A_VT {row['a_vt']} and A_beta {row['a_beta']}")
        self.rows = rows

    # the record's numbers were checked by record.load
    def part(self, name, fingers=None):
        part = self.parts.get(name)
        if not isinstance(part, dict):
            raise PredictionError(f"the design record has no [transistor.{name}]")
        return {**part, "fingers": part["fingers"] if fingers is None else fingers}

    def capacitor(self, name):
        part = self.capacitors.get(name)
        if not isinstance(part, dict):
            raise PredictionError(f"the design record has no [capacitor.{name}]")
        return part

    def area(self, name):
        part = self.capacitor(name)
        return (part["width"] + MIM_GROWTH_UM) * (part["length"] + MIM_GROWTH_UM)

    def value(self, name):
        """Capacitance in fF, as the record states it (tests/test_capacitance.py holds it against ngspice)."""
        return self.capacitor(name)["value_ff"]

    def mim(self, name):
        """sigma(dC/C) of one capacitor, as a fraction."""
        return self.mim_single / 100 / math.sqrt(self.area(name))

    def sigmas(self, device, name, fingers=None):
        """sigma of V_T (mV) and of beta (fraction) of all the part's fingers together as one device, from the
        mismatch row nearest its L and finger width."""
        part = self.part(name, fingers)
        try:
            row = lookup.mismatch_row(self.rows, device, part["length"], part["width"])
        except TableError as error:
            raise PredictionError(f"mismatch table: {error}") from None
        changed = [f"{label} {row[key]:g} um for {label} {part[key]:g} um"
                   for key, label in (("length", "L"), ("width", "W")) if abs(row[key] - part[key]) > 1e-9]
        if changed:
            self.notes[f"mismatch of {name}"] = f"A_VT and A_beta of {device} at {' and '.join(changed)}"
        area = part["width"] * part["length"] * part["fingers"]
        return row["a_vt"] / math.sqrt(2 * area), row["a_beta"] / 100 / math.sqrt(2 * area)

    def bias(self, device, name, value, axis):
        low, high = lookup.table(device, self.process, self.folder).bias_range(axis)
        if value < low or value > high:
            held = min(max(value, low), high)
            self.notes[f"{axis} of {name}"] = (f"{axis.upper()} {value:.3f} V of {name} held at {held:g} V, "
                                               "the edge of the sweep")
            return held
        return value

    def figures(self, device, name, vgs, vds, vsb, fingers=None):
        """lookup.lookup() of the part at a bias given in magnitudes, for all its fingers."""
        part = self.part(name, fingers)
        length = lookup.nearest_length(part["length"])
        width = lookup.nearest_length(part["width"], grid.WIDTHS)
        if abs(length - part["length"]) > 1e-9 or abs(width - part["width"]) > 1e-9:
            self.notes[f"size of {name}"] = (f"{name} ({part['width']:g}/{part['length']:g} um) looked up at "
                                             f"{width:g}/{length:g} um and scaled by the width")
        vgs, vds, vsb = (self.bias(device, name, value, axis) for value, axis in ((vgs, "vgs"), (vds, "vds"), (vsb, "vsb")))
        try:
            found = lookup.lookup(device, self.process, self.temp, length, width, 1, vgs=vgs, vds=vds, vsb=vsb,
                                  folder=self.folder)
        except TableError as error:
            raise PredictionError(f"{name}: {error}") from None
        scale = part["width"] / width * part["fingers"]
        return {key: value * scale if key in lookup.SCALED else value for key, value in found.items()}

    def channel(self, device, name, vgs, vsb, fingers=None):
        """Capacitance (fF) by which the channel charge of a switch changes with its V_T: C_gs + C_gd on, less
        their overlap and fringe part, which is what is left with the gate off."""
        vds = float(lookup.table(device, self.process, self.folder).axes["vds"][1])
        on, off = (self.figures(device, name, gate, vds, vsb, fingers) for gate in (vgs, 0.0))
        return (on["cgs"] + on["cgd"] - off["cgs"] - off["cgd"]) * 1e15

    def solve(self, function, low, high, what):
        if function(low) * function(high) > 0:
            raise PredictionError(f"no {what} between {low:g} and {high:g} V in the tables")
        return brentq(function, low, high, xtol=1e-6)

    def inverter(self, n_name, p_name, vdd):
        """Self-biased point of an auto-zeroed inverter: input and output at the V where both currents are equal."""
        def balance(voltage):
            return (self.figures("nfet_01v8", n_name, voltage, voltage, 0.0)["id"]
                    - self.figures("pfet_01v8", p_name, vdd - voltage, vdd - voltage, 0.0)["id"])
        voltage = self.solve(balance, 0.3, vdd - 0.3, f"threshold of the {n_name} and {p_name} inverter")
        n = self.figures("nfet_01v8", n_name, voltage, voltage, 0.0)
        p = self.figures("pfet_01v8", p_name, vdd - voltage, vdd - voltage, 0.0)
        exponents = []
        for device, name, vgs in (("nfet_01v8", n_name, voltage), ("pfet_01v8", p_name, vdd - voltage)):
            up, down = (self.figures(device, name, vgs + step, vgs, 0.0) for step in (0.01, -0.01))
            exponents.append(math.log(up["gm"] / down["gm"]) / math.log(up["id"] / down["id"]))
        return {"threshold": voltage, "current": n["id"], "gm_n": n["gm"], "gm_p": p["gm"],
                "gain": (n["gm"] + p["gm"]) / (n["gds"] + p["gds"]),
                "exponent": (n["gm"] * exponents[0] + p["gm"] * exponents[1]) / (n["gm"] + p["gm"])}


# prediction

def number(source, key, where):
    value = source.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{where} {key} must be a positive number, not {value!r}")
    return float(value)


def rss(*terms):
    return math.sqrt(sum(term * term for term in terms))


def predict(design, measured, folder=FOLDER):
    """Each contributor's offset sigma in mV at the residue and their root sum of squares, at tt and 27 C, from
    the design record, the device tables and the figures of a nominal run. S-node errors are referred to the
    residue by alpha = G s, the ramp capacitance is C_S = I_D / s."""
    conditions = design.get("conditions", {})
    vdd, vcm = number(conditions, "vdd", "[conditions]"), number(conditions, "vcm", "[conditions]")
    current_ua = number(design.get("budget", {}), "discharge_current_ua", "[budget]")
    pedestal_mv = number(design.get("constant", {}), "pedestal_residue_mv", "[constant]")
    for key in MEASURED:
        number(measured, key, "the nominal run's")
    gain, slope = measured["time_gain_ps_per_mv"], measured["slope_mv_per_ns"]
    alpha = gain * slope / 1e3
    node_ff = current_ua / slope * 1e3
    parts = Devices(design, folder)
    found = {}

    # discharge source, its drain held by the steering switch; the ramp slope also sets stage one's delay
    def steered(drop):
        return parts.figures("nfet_01v8", "steer", vdd - drop, vcm - drop, drop)["id"] * 1e6 - current_ua
    drain = parts.solve(steered, vcm - 0.45, vcm - 0.002, "drain voltage of the discharge source")
    gate = parts.solve(lambda vgs: parts.figures("nfet_01v8", "discharge", vgs, drain, 0.0)["id"] * 1e6 - current_ua,
                       0.3, 1.2, "gate voltage of the discharge source")
    gm_id = parts.figures("nfet_01v8", "discharge", gate, drain, 0.0)["gm_id"]
    sigma_vt, sigma_beta = parts.sigmas("nfet_01v8", "discharge")
    relative = math.hypot(gm_id * sigma_vt / 1e3, sigma_beta)
    swing = (measured["swing_p_mv"] + measured["swing_n_mv"]) / 2 + slope * measured["first_ns"] / 2
    found["discharge"] = swing * math.sqrt(2) * relative / alpha

    # capacitors
    terms = [vdd * 1e3 * parts.value(name) / node_ff * parts.mim(name) / alpha
             for name in ("level_shift_p", "level_shift_n", "pedestal")]
    terms.append(pedestal_mv * alpha * parts.mim("sample") / math.sqrt(2))
    found["capacitors"] = rss(*terms)

    # sampling switches and their dummies
    charges = []
    for device, name, vgs, vsb in (("nfet_01v8", "sample_n", vdd - vcm, vcm), ("pfet_01v8", "sample_p", vcm, vdd - vcm)):
        count = parts.part(name)["fingers"]
        for fingers in (count, count // 2):
            if fingers:
                charges.append(parts.channel(device, name, vgs, vsb, fingers) * parts.sigmas(device, name, fingers)[0])
    found["sampling"] = math.sqrt(2) * rss(*charges) / node_ff / alpha

    # steering pair, through the charge parked on the drain node of the source
    on = parts.figures("nfet_01v8", "steer", vdd - drain, vcm - drain, drain)
    off = parts.figures("nfet_01v8", "steer", 0.0, vcm - drain, drain)
    drain_ff = (parts.figures("nfet_01v8", "discharge", gate, drain, 0.0)["cdd"] + on["cdd"] + off["cdd"]) * 1e15
    transfer = on["gm"] / (on["gm"] + on["gds"] + on["gmb"])
    found["steering"] = 2 * drain_ff * transfer * parts.sigmas("nfet_01v8", "steer")[0] / node_ff / alpha

    # reset switches, left on S only in the share that charge sharing does not overwrite
    charges = [parts.channel(device, name, vgs, vsb) * parts.sigmas(device, name)[0]
               for device, name, vgs, vsb in (("nfet_01v8", "reset_n", vdd - vcm, vcm),
                                              ("pfet_01v8", "reset_p", vcm, vdd - vcm))]
    found["reset"] = math.sqrt(2) * (1 - alpha) * rss(*charges) / node_ff / alpha

    # auto-zero switches: stage one's through CC1, stage two's through CC2 and stage one's gain
    first = parts.inverter("detector_n", "detector_p", vdd)
    second = parts.inverter("second_n", "second_p", vdd)
    terms = []
    for stage, coupling, divisor in ((first, "coupling_first", 1.0), (second, "coupling_second", first["gain"])):
        level = stage["threshold"]
        charges = [parts.channel(device, name, vgs, vsb) * parts.sigmas(device, name)[0]
                   for device, name, vgs, vsb in (("nfet_01v8", "zero_n", vdd - level, level),
                                                  ("pfet_01v8", "zero_p", level, vdd - level))]
        terms.append(rss(*charges) / parts.value(coupling) / divisor / alpha)
    found["auto_zero"] = math.sqrt(2) * rss(*terms)

    # detector stages and output gates, from the large-signal model of their edges with each device shifted
    from tisko.sizing import stages
    detector = stages.analyse(design, slope=slope, lifts=(measured["swing_p_mv"], measured["swing_n_mv"]), gain=gain,
                              folder=folder)
    for key in ("detector_first", "detector_second", "output_gates"):
        found[key] = detector["offset_mv"][key]
    parts.notes.update({f"stage model {index}": note for index, note in enumerate(detector["notes"])})

    return {"contributors": found, "total_mv": rss(*found.values()), "alpha": alpha, "node_ff": node_ff,
            "notes": sorted(parts.notes.values())}


def within(measured, predicted, factor=1.4):
    """Whether a measured sigma is within a factor of the predicted one, either way."""
    for name, value in (("measured", measured), ("predicted", predicted)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PredictionError(f"the {name} sigma must be a positive number, not {value!r}")
    return 1 / factor <= measured / predicted <= factor


# sensitivity runs, which hold each hand term against ngspice

# per contributor, (cell, instance prefix, record part, fingers) of each shifted group; {side} is P or N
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
    control += ["set wr_singlescale", "set wr_vecnames", "tran 20p 205n", f"wrdata mc.txt {' '.join(EDGE_PROBES)}"]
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


# mismatch samples kept outside CI

SEED_KEYS = ("record_sha256", "first_seed", "samples", "mean_mv", "sigma_mv")


def record_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_seeds(path, command, digest, first, count, statistics):
    lines = [f"# generated by `{command}`, do not edit",
             f'record_sha256 = "{digest}"',
             f"first_seed = {first}",
             f"samples = {count}",
             f"mean_mv = {statistics['mean']:.4f}",
             f"sigma_mv = {statistics['sigma']:.4f}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m tisko.sizing.offset",
                                     description="offset sigma of the VTC by hand, against ngspice")
    parser.add_argument("--record", default=str(record.DEFAULT))
    parser.add_argument("--sensitivity", action="store_true", help="also shift each device group by one sigma")
    parser.add_argument("--samples", type=int, default=0,
                        help="also run SAMPLES seeds of the mc bench from --first-seed")
    parser.add_argument("--first-seed", type=int, default=1, metavar="N")
    parser.add_argument("--seeds-out", metavar="FILE", help="write the samples' mean and sigma to FILE")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.first_seed < 1:
        parser.error("--first-seed must be at least 1")
    if arguments.samples and arguments.samples < 2:
        parser.error("--samples needs at least 2 for a sigma")
    if arguments.seeds_out and not arguments.samples:
        parser.error("--seeds-out needs --samples")
    # hash the bytes before the runs, so that a record rewritten meanwhile is not credited with these samples
    digest = record_digest(arguments.record)
    design = record.load(arguments.record)
    with tempfile.TemporaryDirectory() as netlists:
        netlist.write(design, netlists)
        measured = nominal(netlists, design)
        predicted = predict(design, measured)
        checked = sensitivity(netlists, design, workers=arguments.workers) if arguments.sensitivity else {}
        if arguments.samples:
            found = offset.samples(netlists, arguments.samples, workers=arguments.workers, first=arguments.first_seed)
            statistics = offset.statistics(found)
    for key, value in measured.items():
        print(f"{key} = {value:.6g}")
    print(f"alpha = {predicted['alpha']:.4g}")
    print(f"node_ff = {predicted['node_ff']:.4g}")
    total = predicted["total_mv"]
    for name in CONTRIBUTORS:
        sigma = predicted["contributors"][name]
        line = f"{name}_mv = {sigma:.4g}  ({100 * sigma ** 2 / total ** 2:.1f} % of the variance)"
        if name in checked:
            line += f"  shifted {checked[name]['sigma_mv']:.4g}"
        print(line)
    print(f"total_mv = {total:.4g}")
    if checked:
        print(f"shifted_total_mv = {rss(*(entry['sigma_mv'] for entry in checked.values())):.4g}")
        for name, entry in checked.items():
            print("* " + name + ": " + ", ".join(f"{label} {change:+.4f}" for label, change in entry["groups"].items()))
    if arguments.samples:
        print(f"samples = {arguments.samples} (seeds {arguments.first_seed} to "
              f"{arguments.first_seed + arguments.samples - 1})")
        print(f"mean_mv = {statistics['mean']:.4g}")
        print(f"sigma_mv = {statistics['sigma']:.4g}")
    for note in predicted["notes"]:
        print(f"* {note}")
    if arguments.seeds_out:
        command = "python -m tisko.sizing.offset " + shlex.join(argv)
        path = write_seeds(arguments.seeds_out, command, digest, arguments.first_seed, arguments.samples, statistics)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
