"""Large-signal delays of the detector stages and the output gates, integrated on the device tables, and the
offset that each device's mismatch gives through them."""
import argparse
import sys
import tempfile
import time

import numpy
from scipy.interpolate import RectBivariateSpline

from tisko import netlist, record
from tisko.layout import devices
from tisko.checks.spice import MeasureError
from tisko.sizing import delvto, runs
from tisko.sizing.operating import PROCESS, TEMP, Devices, PredictionError, number, rss
from tisko.tables import FOLDER, TableError, grid, lookup

# the mc bench loads each output with a TDC input
OUTPUT_LOAD_FF = 10.0
# SAMPLE falls, and the level shift is applied, this long before START
LIFT_LEAD_NS = 2.0
FIRST_STEP_PS = 5.0
GATE_STEP_PS = 2.0
# resampling step of the current tables
GRID_V = 0.005
# before this long ahead of the first crossing of S, stage 1 moves slowly and takes double steps
EARLY_NS = 1.5
# the integration gives up this long after the last case's S crosses its zeroed level
SETTLE_NS = 20.0
LONGEST_RAMP_NS = 100.0
STAGES = ("first_ns", "second_ns", "gates_ns")

# every device on one side's path as (instance in vtc.spice without its side letter, device, record part)
PATH = (("MI1N", "nfet_01v8", "detector_n"), ("MI1P", "pfet_01v8", "detector_p"),
        ("MI2N", "nfet_01v8", "second_n"), ("MI2P", "pfet_01v8", "second_p"),
        ("NONA", "nfet_01v8", "gate_n"), ("NONB", "nfet_01v8", "gate_n"),
        ("NOPA", "pfet_01v8", "gate_p"), ("NOPB", "pfet_01v8", "gate_p"),
        ("IO1N", "nfet_01v8", "driver_n"), ("IO1P", "pfet_01v8", "driver_p"),
        ("IO2N", "nfet_01v8", "driver_n"), ("IO2P", "pfet_01v8", "driver_p"))
LABELS = tuple(label for label, _, _ in PATH)
GROUPS = {"detector_first": ("MI1N", "MI1P"), "detector_second": ("MI2N", "MI2P"),
          "output_gates": ("NONA", "NONB", "NOPA", "NOPB", "IO1N", "IO1P", "IO2N", "IO2P")}


class Current:
    """Drain current of a record part (all its fingers) over V_GS and V_DS in magnitudes at V_SB = 0, a cubic
    spline through the table. The width is scaled from the nearest table width, as Devices.figures() does it.
    A length between two table lengths is interpolated in 1/L between them, because the 0.17 um PMOS of the
    second stage is noticeably weaker than the 0.15 um table row."""

    def __init__(self, parts, device, name):
        part = parts.part(name)
        width = lookup.nearest_length(part["width"], grid.WIDTHS)
        parts.figures(device, name, grid.VDD / 2, grid.VDD / 2, 0.0)
        parts.notes.pop(f"size of {name}", None)
        lengths = [length for length in grid.LENGTHS if abs(length - part["length"]) < 1e-9]
        if not lengths:
            below = [length for length in grid.LENGTHS if length < part["length"]]
            above = [length for length in grid.LENGTHS if length > part["length"]]
            if not below or not above:
                raise PredictionError(f"{name}: L {part['length']:g} um is outside the tables")
            lengths = [below[-1], above[0]]
        try:
            data = lookup.table(device, parts.process, parts.folder)
            rows = [data.arrays["id"][data.index("lengths", length, "L", "um"),
                                      data.index("widths", width, "finger width", "um"),
                                      data.index("temperatures", parts.temp, "temperature", "C"),
                                      data.index("vsb", 0.0, "V_SB", "V")].astype(float) for length in lengths]
        except TableError as error:
            raise PredictionError(f"{name}: {error}") from None
        values = rows[0]
        if len(rows) == 2:
            weight = (1 / part["length"] - 1 / lengths[0]) / (1 / lengths[1] - 1 / lengths[0])
            values = (1 - weight) * rows[0] + weight * rows[1]
        if len(lengths) == 2 or abs(width - part["width"]) > 1e-9:
            drawn = " and ".join(f"{length:g}" for length in lengths)
            parts.notes[f"current of {name}"] = (f"current of {name} ({part['width']:g}/{part['length']:g} um) "
                                                 f"from W {width:g} um, L {drawn} um")
        values = values * part["width"] / width * part["fingers"]
        spline = RectBivariateSpline(data.axes["vds"], data.axes["vgs"], values)

        # resampled once on a fine square grid, so that a step costs a few array look-ups and not a spline
        self.top = float(data.axes["vgs"][-1])
        self.points = round(self.top / GRID_V) + 1
        axis = numpy.linspace(0.0, self.top, self.points)
        planes = numpy.stack([spline(axis, axis), spline(axis, axis, dx=1), spline(axis, axis, dy=1)])
        self.flat = planes.reshape(3, -1)
        last = self.points - 1
        self.per_volt, self.edge = last / self.top, last - 1e-9
        self.neighbours = numpy.array([0, 1, self.points, self.points + 1])[:, None]
        self.values = memoryview(numpy.ascontiguousarray(self.flat).reshape(-1))
        self.planes = tuple(range(0, self.flat.size, self.flat.shape[1]))

    def __call__(self, vgs, vds):
        """Current, g_ds and g_m, each an array over the cases, by bilinear interpolation."""
        column = numpy.minimum(numpy.maximum(vgs * self.per_volt, 0.0), self.edge)
        row = numpy.minimum(numpy.maximum(vds * self.per_volt, 0.0), self.edge)
        left, low = column.astype(int), row.astype(int)
        across, up = column - left, row - low
        other, down = 1 - across, 1 - up
        corners = self.flat.take(low * self.points + left + self.neighbours, axis=1)
        weights = numpy.array([other * down, across * down, other * up, across * up])
        return (corners * weights).sum(axis=1)

    def at(self, vgs, vds):
        """__call__() of one case in floats, to the same bits, for the integrations of few cases, where numpy's
        cost per call would be most of the time."""
        column = min(max(vgs * self.per_volt, 0.0), self.edge)
        row = min(max(vds * self.per_volt, 0.0), self.edge)
        left, low = int(column), int(row)
        across, up = column - left, row - low
        other, down = 1 - across, 1 - up
        first, second, third, fourth = other * down, across * down, other * up, across * up
        values, points = self.values, self.points
        found = []
        for plane in self.planes:
            corner = plane + low * points + left
            found.append(values[corner] * first + values[corner + 1] * second + values[corner + points] * third
                         + values[corner + points + 1] * fourth)
        return found


def current(parts, device, name):
    """Current(parts, device, name), made once for each corner and size of the part."""
    found = parts.remembered("current", (name,), (device,), lambda: Current(parts, device, name))
    parts.notes.pop(f"size of {name}", None)
    return found


def crossing(times, values, level, rising, after):
    """First time of each column after its own `after` at which it passes level, interpolated between steps."""
    levels = numpy.broadcast_to(level, values.shape[1:])
    found = numpy.empty(values.shape[1])
    for column in range(values.shape[1]):
        wave, level = values[:, column], levels[column]
        beyond = wave >= level if rising else wave <= level
        index = numpy.flatnonzero(beyond & (times > after[column]))
        if not index.size or index[0] == 0:
            raise PredictionError(f"no crossing of {level:.3f} V in the integrated waveform")
        stop = index[0]
        before, past = wave[stop - 1], wave[stop]
        found[column] = times[stop - 1] + (times[stop] - times[stop - 1]) * (level - before) / (past - before)
    return found


def settle(n, p, driven, output, load, step, vdd, feed=0.0):
    """One linearly implicit Euler step of an inverter's output node: load in F, step in s, and n and p
    giving (current, g_ds, g_m) at V_GS and V_DS in magnitudes."""
    up, down = p(vdd - driven, vdd - output), n(driven, output)
    return output + step * (up[0] - down[0] + feed) / (load + step * (up[1] + down[1]))


class Detector:
    """Both detector stages and the output gates of one side, at one corner, with the capacitances of every
    node taken from the tables at a bias in the middle of its swing."""

    def __init__(self, design, process=PROCESS, temp=TEMP, folder=FOLDER):
        conditions = design.get("conditions", {})
        self.vdd = number(conditions, "vdd", "[conditions]")
        self.vcm = number(conditions, "vcm", "[conditions]")
        self.parts = parts = Devices(design, folder, process, temp)
        self.design = design
        self.currents = {label: current(parts, device, name) for label, device, name in PATH}
        vdd, half = self.vdd, self.vdd / 2

        # detector stages at their self-biased points
        first = parts.inverter("detector_n", "detector_p", vdd)
        second = parts.inverter("second_n", "second_p", vdd)

        def stage(n_name, p_name, level):
            return (self.figures("nfet_01v8", n_name, level, level),
                    self.figures("pfet_01v8", p_name, vdd - level, vdd - level))

        def switch(level):
            return sum(self.figures(device, name, 0.0, level)["cdd"]
                       for device, name in (("nfet_01v8", "zero_n"), ("pfet_01v8", "zero_p")))

        def logic(device, name):
            return self.figures(device, name, half, half)

        self.levels = first["threshold"], second["threshold"]
        one, two = stage("detector_n", "detector_p", first["threshold"]), stage("second_n", "second_p", second["threshold"])
        nor_n, nor_p = logic("nfet_01v8", "gate_n"), logic("pfet_01v8", "gate_p")
        driver_n, driver_p = logic("nfet_01v8", "driver_n"), logic("pfet_01v8", "driver_p")

        # input dividers: coupling capacitor against the inverter's gate and the open auto-zero switch
        coupling_first, coupling_second = (parts.value(name) * 1e-15 for name in ("coupling_first", "coupling_second"))
        input_first = one[0]["cgg"] + one[1]["cgg"] + switch(first["threshold"])
        input_second = two[0]["cgg"] + two[1]["cgg"] + switch(second["threshold"])
        self.first_total = coupling_first + input_first
        self.second_total = coupling_second + input_second
        self.first_coupling, self.second_coupling = coupling_first, coupling_second
        self.first_feedback = one[0]["cgd"] + one[1]["cgd"]
        self.second_feedback = two[0]["cgd"] + two[1]["cgd"]

        # the Miller share of each logic input is taken twice, because its output moves the other way
        def gate_input(*figures):
            return sum(entry["cgg"] + entry["cgd"] for entry in figures)

        self.loads = {
            "y1": one[0]["cdd"] + one[1]["cdd"] + parts.value("first_load") * 1e-15 + switch(first["threshold"])
            + coupling_second * input_second / self.second_total,
            "y2": two[0]["cdd"] + two[1]["cdd"] + switch(second["threshold"]) + gate_input(nor_n, nor_p),
            "middle": 2 * nor_p["cdd"],
            "gate": 2 * nor_n["cdd"] + nor_p["cdd"] + gate_input(driver_n, driver_p),
            "inverted": driver_n["cdd"] + driver_p["cdd"] + gate_input(driver_n, driver_p),
            "out": driver_n["cdd"] + driver_p["cdd"] + OUTPUT_LOAD_FF * 1e-15,
        }

    def figures(self, device, name, vgs, vds):
        """Devices.figures() at V_SB = 0, with C_dd carrying the junction of the part as drawn. A table finger
        shares both of its columns, and a plain row's end column is about twice as large in area and in
        perimeter, so the junction is scaled by the drawn drain area. The table's junction is taken as C_dd less
        C_gd with the gate off, where the channel adds nothing."""
        found = dict(self.parts.figures(device, name, vgs, vds, 0.0))
        off = self.parts.figures(device, name, 0.0, vds, 0.0)
        part = self.parts.part(name)
        drawn = netlist.shares(part["width"], devices.plain_columns(part["fingers"]))["drain"]
        table = part["fingers"] * devices.INNER / 2 * part["width"]
        ratio = sum(area for (area, _), _ in drawn) / table
        found["cdd"] += (ratio - 1) * (off["cdd"] - off["cgd"])
        return found

    def efficacies(self):
        """delvto.Efficacy of each PATH device, the detector devices at their self-biased V_GS and the output
        gates over the whole gate drive."""
        entries = efficacy_entries(self.parts, self.vdd, self.levels)
        found = measure_efficacies(entries.values(), self.parts.process, self.parts.temp)
        return {label: found[entry] for label, entry in entries.items()}

    # defaults from the record

    def slope(self):
        """I_D / C_S in V/s."""
        budget = self.design.get("budget", {})
        return number(budget, "discharge_current_ua", "[budget]") / number(budget, "node_capacitance_ff", "[budget]") * 1e9

    def lifts(self):
        """Swing of S above VCM at START on the P side (level shift and pedestal) and the N side, in V."""
        node = number(self.design.get("budget", {}), "node_capacitance_ff", "[budget]")
        level = self.vdd * self.parts.value("level_shift_n") / node
        return self.vdd * (self.parts.value("level_shift_p") + self.parts.value("pedestal")) / node, level

    # integration

    def threshold(self, n, p):
        """Self-biased level of each case's inverter, input and output together, by bisection."""
        low, high = numpy.full(n.count, 0.05), numpy.full(n.count, self.vdd - 0.05)
        for _ in range(40):
            middle = (low + high) / 2
            excess = n(middle, middle)[0] - p(self.vdd - middle, self.vdd - middle)[0]
            high, low = numpy.where(excess > 0, middle, high), numpy.where(excess > 0, low, middle)
        level = (low + high) / 2
        if numpy.any(high - low > 1e-6) or numpy.any((level < 0.1) | (level > self.vdd - 0.1)):
            raise PredictionError("no self-biased level of a detector stage inside the supply")
        return level

    def first_delays(self, swings, slope, held=0.0, zeroed=0.0):
        """Stage 1's delay in s for each swing with no device shifted, as run() integrates it (Y1 does not see
        stage 2), one case at a time in floats."""
        count = len(swings)
        zero = numpy.zeros(count)
        n, p = self.currents["MI1N"], self.currents["MI1P"]
        stored = self.threshold(Batch(n, zero, zero), Batch(p, zero, zero))
        ramp = (swings - zeroed) / slope
        if numpy.any(ramp <= 0) or numpy.any(ramp > LONGEST_RAMP_NS * 1e-9):
            raise PredictionError(f"S would reach its zeroed level {numpy.max(ramp) * 1e9:.3g} ns after START, "
                                  f"not within 0 to {LONGEST_RAMP_NS:g} ns")
        stop = float(numpy.max(ramp)) + SETTLE_NS * 1e-9
        early = float(numpy.min(ramp)) - EARLY_NS * 1e-9
        step, vdd, vcm, load = FIRST_STEP_PS * 1e-12, self.vdd, self.vcm, self.loads["y1"]
        levels = stored + held
        tripped = []
        for swing, level, trip in zip(swings.tolist(), stored.tolist(), levels.tolist()):
            now, first = -LIFT_LEAD_NS * 1e-9, level
            while True:
                then, last = now, first
                taken = step if now > early else 2 * step
                now += taken
                node = vcm + swing - slope * max(now, 0.0)
                driven = level + (self.first_coupling * (node - vcm - zeroed)
                                  + self.first_feedback * (first - level)) / self.first_total
                up, down = p.at(vdd - driven, vdd - first), n.at(driven, first)
                first = first + taken * (up[0] - down[0]) / (load + taken * (up[1] + down[1]))
                if now > 0 and first >= trip:
                    break
                if now > stop:
                    raise PredictionError(f"the first detector stage has not switched {stop * 1e9:.1f} ns after START")
            tripped.append(then + (now - then) * (trip - last) / (first - last))
        return numpy.array(tripped) - swings / slope

    def run(self, shifts_vt, shifts_beta, swings, slope, held=0.0, zeroed=0.0, efficacy=None):
        """Delays in s of each case (rows of the shift arrays, in V and as fractions, one column per PATH
        device), for the swing of S at START of each case and a ramp slope in V/s. Stage 1 is zeroed with S at
        VCM + zeroed, and stage 2 with Y1 held above its self-biased level by held (V). efficacy, from
        efficacies(), scales each V_T shift; without it a shift moves the full gate drive."""
        count = len(swings)
        efficacy = efficacy or {}
        batch = {}
        for column, label in enumerate(LABELS):
            batch[label] = Batch(self.currents[label], shifts_vt[:, column], shifts_beta[:, column],
                                 efficacy.get(label))
        vdd, vcm = self.vdd, self.vcm
        stored_first = self.threshold(batch["MI1N"], batch["MI1P"])
        stored_second = self.threshold(batch["MI2N"], batch["MI2P"])

        # both stages from the level shift on, with a linearly implicit Euler step
        step = FIRST_STEP_PS * 1e-12
        start = -LIFT_LEAD_NS * 1e-9
        ramp = (swings - zeroed) / slope
        if numpy.any(ramp <= 0) or numpy.any(ramp > LONGEST_RAMP_NS * 1e-9):
            raise PredictionError(f"S would reach its zeroed level {numpy.max(ramp) * 1e9:.3g} ns after START, "
                                  f"not within 0 to {LONGEST_RAMP_NS:g} ns")
        stop = float(numpy.max(ramp)) + SETTLE_NS * 1e-9
        first, second = stored_first.copy(), stored_second.copy()
        input_second = stored_second.copy()
        times, outputs_first, outputs_second = [start], [first.copy()], [second.copy()]
        now = start
        early = float(numpy.min(ramp)) - EARLY_NS * 1e-9
        while True:
            taken = step if now > early else 2 * step
            now += taken
            node = vcm + swings - slope * max(now, 0.0)
            input_first = stored_first + (self.first_coupling * (node - vcm - zeroed)
                                          + self.first_feedback * (first - stored_first)) / self.first_total
            first = settle(batch["MI1N"], batch["MI1P"], input_first, first, self.loads["y1"], taken, vdd)
            previous = input_second
            input_second = stored_second + (self.second_coupling * (first - stored_first - held)
                                            + self.second_feedback * (second - stored_second)) / self.second_total
            feed = self.second_feedback * (input_second - previous) / taken
            second = settle(batch["MI2N"], batch["MI2P"], input_second, second, self.loads["y2"], taken, vdd, feed)
            times.append(now)
            outputs_first.append(first.copy())
            outputs_second.append(second.copy())
            if now > 0 and numpy.all(second < vdd / 2 - 0.1) and numpy.all(first > stored_first + held):
                break
            if now > stop:
                raise PredictionError(f"the second detector stage has not switched {stop * 1e9:.1f} ns after START")
        times = numpy.array(times)
        outputs_first, outputs_second = numpy.array(outputs_first), numpy.array(outputs_second)
        tripped = crossing(times, outputs_first, stored_first + held, True, numpy.zeros(count))
        turned = crossing(times, outputs_second, vdd / 2, False, tripped)

        # output gates, from the last moment at which every case's Y2 was still high; G, G_B and OUT as left
        # by STEER_B, the NOR's middle node at VDD
        high = outputs_second > vdd - 0.15
        ready = [times[numpy.flatnonzero(high[:, column] & (times < turned[column]))] for column in range(count)]
        begin = min(float(found[-1]) if found.size else 0.0 for found in ready)
        begin = max(begin - 50e-12, 0.0)
        step = GATE_STEP_PS * 1e-12
        middle, gate, inverted, out = (numpy.full(count, value) for value in (vdd, 0.0, vdd, 0.0))
        now, gate_times, outputs = begin, [begin], [out.copy()]
        while True:
            now += step
            driving = interpolate_columns(now, times, outputs_second)
            middle, gate = self.nor(batch, driving, middle, gate, step)
            inverted = settle(batch["IO1N"], batch["IO1P"], gate, inverted, self.loads["inverted"], step, vdd)
            out = settle(batch["IO2N"], batch["IO2P"], inverted, out, self.loads["out"], step, vdd)
            gate_times.append(now)
            outputs.append(out.copy())
            if numpy.all(out > vdd / 2 + 0.1):
                break
            if now > stop:
                raise PredictionError(f"the output gates have not switched {stop * 1e9:.1f} ns after START")
        edge = crossing(numpy.array(gate_times), numpy.array(outputs), vdd / 2, True, numpy.full(count, begin))
        return {"first": tripped - swings / slope, "second": turned - tripped, "gates": edge - turned,
                "thresholds": (stored_first, stored_second),
                "waves": {"time": times, "y1": outputs_first, "y2": outputs_second,
                          "gate_time": numpy.array(gate_times), "out": numpy.array(outputs)}}

    def nor(self, batch, driven, middle, gate, step):
        """One step of the NOR with STEER_B low: NOPA on from VDD to the middle node, NOPB from there to G and
        NONB from G to VSS, both driven by Y2. The NOPB's body effect is left out."""
        vdd = self.vdd
        top, lower = batch["NOPA"], batch["NOPB"]
        pulled, idle = batch["NONB"], batch["NONA"]
        through_top, top_ds, _ = top(vdd, vdd - middle)
        through_lower, lower_ds, lower_gs = lower(middle - driven, middle - gate)
        pulled_now, idle_now = pulled(driven, gate), idle(numpy.zeros_like(gate), gate)
        through_down, down_ds = pulled_now[0] + idle_now[0], pulled_now[1] + idle_now[1]

        # (C - h J) d = h f on the two nodes
        rate_middle, rate_gate = through_top - through_lower, through_lower - through_down
        a = self.loads["middle"] + step * (top_ds + lower_gs + lower_ds)
        b = -step * lower_ds
        c = -step * (lower_gs + lower_ds)
        d = self.loads["gate"] + step * (lower_ds + down_ds)
        determinant = a * d - b * c
        change_middle = step * (rate_middle * d - rate_gate * b) / determinant
        change_gate = step * (rate_gate * a - rate_middle * c) / determinant
        return middle + change_middle, gate + change_gate


class Batch:
    """One PATH device in every case, each with its own V_T and beta shift. The V_T shift is applied through
    g_m, to first order, because a shift of a few millivolts inside one cell of the resampled grid would
    otherwise see a piecewise linear current. It is scaled by the device's delvto efficacy at each step, so
    that it moves the current as the kit's delvto does."""

    def __init__(self, current, vt, beta, efficacy=None):
        self.table, self.vt, self.scale, self.efficacy = current, vt, 1 + beta, efficacy
        self.count = len(vt)
        self.shifted = bool(numpy.any(vt != 0) or numpy.any(beta != 0))

    def __call__(self, vgs, vds):
        found = self.table(vgs, vds)
        if not self.shifted:
            return found
        share = 1.0 if self.efficacy is None else self.efficacy(vgs, vds)
        found[0] -= self.vt * share * found[2]
        return self.scale * found


def efficacy_entries(parts, vdd, levels):
    """delvto.tables() entry of each PATH device, with both stages' self-biased levels as their gate drives."""
    drives = {"MI1N": levels[0], "MI1P": vdd - levels[0], "MI2N": levels[1], "MI2P": vdd - levels[1]}
    entries = {}
    for label, device, name in PATH:
        part = parts.part(name)
        gates = (drives[label],) if label in drives else delvto.GATES_V
        entries[label] = (device, part["width"], part["length"], gates)
    return entries


def measure_efficacies(entries, process, temp):
    try:
        return delvto.tables(entries, process, temp)
    except MeasureError as error:
        raise PredictionError(f"delvto efficacy: {error}") from None


def prepare_efficacies(designs, process=PROCESS, temp=TEMP, folder=FOLDER):
    """Measures the efficacies that analyse() will ask for on each of the records, in one ngspice run."""
    entries = []
    for design in designs:
        parts = Devices(design, folder, process, temp)
        vdd = number(design.get("conditions", {}), "vdd", "[conditions]")
        levels = [parts.inverter(*names, vdd)["threshold"] for names in (("detector_n", "detector_p"),
                                                                          ("second_n", "second_p"))]
        entries += efficacy_entries(parts, vdd, levels).values()
    measure_efficacies(entries, process, temp)


def interpolate_columns(now, times, values):
    index = int(numpy.clip(numpy.searchsorted(times, now), 1, len(times) - 1))
    weight = (now - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + weight * (values[index] - values[index - 1])


def cases(parts, swings, labels=LABELS):
    """Shift arrays and swings of the nominal case and of each PATH device in labels at -1 and +1 sigma of V_T
    and of beta, on each side, with the sigmas used. The rows of a kind follow the order of PATH."""
    sigmas = numpy.array([parts.sigmas(device, name) for _, device, name in PATH])
    count = len(PATH)
    rows_vt, rows_beta = [numpy.zeros(count)], [numpy.zeros(count)]
    for kind in range(2):
        for column in (column for column, label in enumerate(LABELS) if label in labels):
            for sign in (-1, 1):
                shift = numpy.zeros(count)
                shift[column] = sign * sigmas[column, kind] / (1e3 if kind == 0 else 1)
                rows_vt.append(shift if kind == 0 else numpy.zeros(count))
                rows_beta.append(shift if kind == 1 else numpy.zeros(count))
    single = len(rows_vt)
    vt, beta = numpy.array(rows_vt * len(swings)), numpy.array(rows_beta * len(swings))
    return vt, beta, numpy.repeat(numpy.asarray(swings, float), single), single, sigmas


def analyse(design, process=PROCESS, temp=TEMP, slope=None, lifts=None, gain=None, held=0.0, zeroed=0.0,
            folder=FOLDER, efficacy=True, groups=tuple(GROUPS)):
    """Delays of both detector stages and the output gates at one corner, their sensitivity to each PATH
    device's V_T and beta, and the sigma of the two sides' delay difference per offset contributor.

    slope is the ramp of S in mV/ns (I_D / C_S of the record unless given), lifts the swings of S above VCM at
    START in mV on the P and N side (V_LS + V_PED,node and V_LS of the record), gain the time gain in ps/mV
    that refers a delay to the residue (the record's budget), held and zeroed in mV as in Detector.run().
    With efficacy false, a V_T shift moves the full gate drive and no ngspice run is made. Only the devices of
    the named groups are shifted, and the sigmas and the sensitivities are of those groups alone."""
    unknown = sorted(set(groups) - set(GROUPS))
    if unknown or not groups:
        raise PredictionError(f"the offset groups are {', '.join(GROUPS)}, not {', '.join(unknown) or 'none'}")
    labels = tuple(label for label in LABELS if any(label in GROUPS[group] for group in groups))
    model = Detector(design, process, temp, folder)
    slope = model.slope() if slope is None else number({"slope": slope}, "slope", "the") * 1e6
    swings = model.lifts() if lifts is None else tuple(number({"lift": lift}, "lift", "the") / 1e3 for lift in lifts)
    if len(swings) != 2:
        raise PredictionError("give the swings of S of the P and the N side")
    gain = number(design.get("budget", {}), "time_gain_ps_per_mv", "[budget]") if gain is None else \
        number({"gain": gain}, "gain", "the time")
    vt, beta, where, single, sigmas = cases(model.parts, swings, labels)
    shares = model.efficacies() if efficacy else {}
    found = model.run(vt, beta, where, slope, held / 1e3, zeroed / 1e3, shares)
    delays = numpy.stack([found["first"], found["second"], found["gates"]]) * 1e12
    delays = delays.reshape(3, len(swings), single)

    nominal = delays[:, :, 0]
    count = len(labels)
    sensitivity, terms = {}, {}
    for column, (label, device, name) in enumerate(PATH):
        if label not in labels:
            continue
        index = labels.index(label)
        entry = {"part": name, "sigma_vt_mv": float(sigmas[column, 0]), "sigma_beta": float(sigmas[column, 1])}
        for kind, key in ((0, "vt_ps_per_mv"), (1, "beta_ps")):
            low, high = 1 + 2 * (kind * count + index), 2 + 2 * (kind * count + index)
            per_unit = (delays[:, :, high] - delays[:, :, low]) / (2 * sigmas[column, kind])
            entry[key] = tuple(float(value) for value in per_unit.mean(axis=1))
            # one term a side, each side's device independent of the other's
            terms[(label, kind)] = [float(per_unit[:, side].sum()) * sigmas[column, kind] for side in range(len(swings))]
        sensitivity[label] = entry

    sigma_ps, sigma_vt_ps = {}, {}
    for group in groups:
        members = GROUPS[group]
        sigma_vt_ps[group] = rss(*(term for label in members for term in terms[(label, 0)]))
        sigma_ps[group] = rss(sigma_vt_ps[group], *(term for label in members for term in terms[(label, 1)]))
    sigma_ps["total"] = rss(*(sigma_ps[group] for group in groups))
    sigma_vt_ps["total"] = rss(*(sigma_vt_ps[group] for group in groups))
    means = nominal.mean(axis=1) / 1e3
    return {"process": process, "temp": temp, "slope_mv_per_ns": slope / 1e6, "swings_mv": tuple(1e3 * value for value in swings),
            "time_gain_ps_per_mv": gain,
            "delays": dict(zip(STAGES, (float(value) for value in means))),
            "sides": {side: dict(zip(STAGES, (float(value) / 1e3 for value in nominal[:, index])))
                      for index, side in enumerate("PN")},
            "sensitivity": sensitivity, "sigma_ps": sigma_ps, "sigma_vt_ps": sigma_vt_ps,
            "offset_mv": {group: value / gain for group, value in sigma_ps.items()},
            "offset_vt_mv": {group: value / gain for group, value in sigma_vt_ps.items()},
            "efficacy": shares,
            "notes": sorted(model.parts.notes.values())}


# delays by record, corner and ramp, since the sizing's current searches ask for some of them twice
DELAYS = {}


def delays(design, process=PROCESS, temp=TEMP, slope=None, lifts=None, held=0.0, zeroed=0.0, folder=FOLDER,
           first_only=False):
    """first_ns, second_ns and gates_ns, the mean of both sides as runs.figures() takes them (first_ns alone
    with first_only)."""
    tables = Devices(design, folder, process, temp).tables()
    key = (repr(design), tables, temp, slope, None if lifts is None else tuple(lifts), held, zeroed, first_only)
    if key not in DELAYS:
        DELAYS[key] = integrate(design, process, temp, slope, lifts, held, zeroed, folder, first_only)
    return dict(DELAYS[key])


def integrate(design, process, temp, slope, lifts, held, zeroed, folder, first_only=False):
    model = Detector(design, process, temp, folder)
    slope = model.slope() if slope is None else slope * 1e6
    swings = numpy.array(model.lifts() if lifts is None else [lift / 1e3 for lift in lifts])
    if first_only:
        return {"first_ns": float(numpy.mean(model.first_delays(swings, slope, held / 1e3, zeroed / 1e3))) * 1e9}
    zero = numpy.zeros((len(swings), len(PATH)))
    found = model.run(zero, zero, swings, slope, held / 1e3, zeroed / 1e3)
    return {key: float(numpy.mean(found[stage])) * 1e9 for key, stage in zip(STAGES, ("first", "second", "gates"))}


def corner(text):
    process, _, temp = text.partition("/")
    if process not in grid.PROCESSES or not temp.lstrip("-").isdigit() or int(temp) not in grid.TEMPERATURES:
        raise argparse.ArgumentTypeError(f"a corner is PROCESS/TEMP from {', '.join(grid.PROCESSES)} and "
                                         f"{', '.join(str(value) for value in grid.TEMPERATURES)}, not {text}")
    return process, int(temp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisko.sizing.stages",
                                     description="large-signal delays of the detector and output gates, and their offset")
    parser.add_argument("--record", default=str(record.DEFAULT))
    parser.add_argument("--corner", type=corner, action="append", help="PROCESS/TEMP, for example ss/-40 (tt/27)")
    parser.add_argument("--slope", type=float, help="ramp of S in mV/ns (I_D / C_S of the record)")
    parser.add_argument("--lifts", type=float, nargs=2, metavar=("P", "N"), help="swings of S at START in mV")
    parser.add_argument("--gain", type=float, help="time gain in ps/mV (the record's budget)")
    parser.add_argument("--check", action="store_true",
                        help="also run the mc bench without mismatch at each corner, and the shifted groups at tt/27")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--plain", action="store_true", help="shift the full gate drive, without the delvto efficacy")
    arguments = parser.parse_args(argv)
    design = record.load(arguments.record)
    corners = arguments.corner or [(PROCESS, TEMP)]
    with tempfile.TemporaryDirectory() as netlists:
        if arguments.check:
            netlist.write(design, netlists)
        for process, temp in corners:
            begun = time.perf_counter()
            found = analyse(design, process, temp, arguments.slope, arguments.lifts, arguments.gain,
                            efficacy=not arguments.plain)
            took = time.perf_counter() - begun
            print(f"[{process} {temp}]")
            print(f"model_s = {took:.2f}")
            print(f"slope_mv_per_ns = {found['slope_mv_per_ns']:.4g}")
            print("swings_mv = " + ", ".join(f"{value:.4g}" for value in found["swings_mv"]))
            measured = runs.nominal(netlists, design, process=process, temp=temp) if arguments.check else {}
            for key in STAGES:
                line = f"{key} = {found['delays'][key]:.4g}"
                if measured:
                    line += f"  ngspice {measured[key]:.4g} ({100 * (found['delays'][key] / measured[key] - 1):+.0f} %)"
                print(line)
            for label, entry in found["sensitivity"].items():
                print(f"* {label} ({entry['part']}, sigma {entry['sigma_vt_mv']:.3g} mV, {100 * entry['sigma_beta']:.3g} %): "
                      "dt/dV_T " + " ".join(f"{value:+.4f}" for value in entry["vt_ps_per_mv"]) + " ps/mV, dt/(dbeta/beta) "
                      + " ".join(f"{value:+.1f}" for value in entry["beta_ps"]) + " ps")
            shown = set()
            for label, table in found["efficacy"].items():
                if id(table) in shown:
                    continue
                shown.add(id(table))
                for gate, row in zip(table.gates, table.grid):
                    drains = ", ".join(f"{drain:g}" for drain in table.drains)
                    print(f"* delvto efficacy of {label} at V_GS {gate:.3f} V, V_DS {drains} V: "
                          + " ".join(f"{value:.3f}" for value in row))
            checked = runs.sensitivity(netlists, design, workers=arguments.workers, contributors=GROUPS) \
                if arguments.check and (process, temp) == (PROCESS, TEMP) else {}
            for group in (*GROUPS, "total"):
                line = (f"{group}: sigma {found['sigma_ps'][group]:.4g} ps ({found['sigma_vt_ps'][group]:.4g} from V_T), "
                        f"offset {found['offset_mv'][group]:.4g} mV ({found['offset_vt_mv'][group]:.4g} from V_T)")
                if group in checked:
                    line += f"  shifted {checked[group]['sigma_mv']:.4g} mV"
                print(line)
            for note in found["notes"]:
                print(f"* {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
