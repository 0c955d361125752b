"""How far a `delvto` shift of one finger moves its drain current, as a share of g_m times the shift, from
ngspice operating points."""
import numpy

from tisko import pdk
from tisko.checks.spice import MeasureError, run, values
from tisko.tables import deck

SIGN = {"nfet_01v8": 1, "pfet_01v8": -1}
DELTA_V = 0.005
DRAINS_V = (0.1, 0.5, 0.9, 1.3, 1.7)
# gate drives at which the output gates are measured, held at the ends outside them
GATES_V = (0.6, 0.9, 1.2, 1.5, 1.8)


def points_deck(points, process, temp, delta=DELTA_V):
    """Three copies of the finger at each point (device, width, length, vgs, vds): as drawn, and with delvto at
    +delta and -delta. Each copy has a drain source of its own."""
    lines = [f"* delvto efficacy at {len(points)} operating points", f".lib {pdk.model_library()} {process}",
             f".temp {temp:g}"]
    control = [".control", "set num_threads=1"]
    for index, (device, width, length, vgs, vds) in enumerate(points):
        sign = SIGN[device]
        lines.append(f"vg{index} g{index} 0 {sign * vgs:g}")
        for copy in ("n", "u", "d"):
            lines += [f"v{copy}{index} {copy}{index} 0 {sign * vds:g}",
                      f"x{copy}{index} {copy}{index} g{index} 0 0 {deck.finger(device, width, length)}"]
        for copy, shift in (("u", delta), ("d", -delta)):
            control.append(f"alter @m.x{copy}{index}.msky130_fd_pr__{device}[delvto] = {shift:g}")
    control.append("op")
    for index, (device, *_) in enumerate(points):
        model = f"msky130_fd_pr__{device}"
        control += [f"let up{index} = {-SIGN[device]} * i(vu{index})",
                    f"let down{index} = {-SIGN[device]} * i(vd{index})",
                    f"let gm{index} = @m.xn{index}.{model}[gm]",
                    f"let shift{index} = @m.xu{index}.{model}[delvto] - @m.xd{index}.{model}[delvto]"]
        control += [f"print {name}{index}" for name in ("up", "down", "gm", "shift")]
    return "\n".join(lines + control + [".endc", ".end", ""])


def read(output, points, delta=DELTA_V):
    """Efficacy of each point from the deck's output: the change of |I_D| per change of |V_T|, over g_m. A
    positive delvto raises the nfet's V_T and lowers the pfet's |V_T|, hence the sign."""
    found = []
    for index, (device, *_) in enumerate(points):
        printed = values(output, [f"{name}{index}" for name in ("up", "down", "gm", "shift")])
        up, down, gm, shift = (printed[f"{name}{index}"] for name in ("up", "down", "gm", "shift"))
        if abs(shift - 2 * delta) > 0.01 * delta:
            raise MeasureError(f"the efficacy run took a delvto step of {shift:.6g} V, not {2 * delta:g} V")
        if not (up > 0 and down > 0 and gm > 0):
            raise MeasureError(f"the efficacy run gave I_D {up:.4g} and {down:.4g} A and g_m {gm:.4g} S")
        found.append(-SIGN[device] * (up - down) / (2 * delta * gm))
    return found


def measure(points, process, temp, delta=DELTA_V):
    return read(run(points_deck(points, process, temp, delta), "efficacy"), points, delta)


def efficacy(device, width, length, vgs, vds, process="tt", temp=27, delta=DELTA_V):
    """Share of g_m times a V_T shift by which a delvto shift moves the drain current of one finger, at
    V_GS and V_DS in magnitudes and V_SB = 0."""
    if device not in SIGN:
        raise ValueError(f"no efficacy of {device}")
    return measure([(device, width, length, vgs, vds)], process, temp, delta)[0]


class Efficacy:
    """Efficacy of one part over V_GS and V_DS, bilinear between the measured points and held at their ends."""

    def __init__(self, gates, drains, grid):
        self.gates, self.drains = numpy.asarray(gates, float), numpy.asarray(drains, float)
        self.grid = numpy.asarray(grid, float).reshape(len(self.gates), len(self.drains))
        if not numpy.all(numpy.isfinite(self.grid)):
            raise MeasureError("an efficacy is not a number")

    def __call__(self, vgs, vds):
        vgs, vds = numpy.broadcast_arrays(numpy.asarray(vgs, float), numpy.asarray(vds, float))
        if len(self.gates) == 1:
            return numpy.interp(vds, self.drains, self.grid[0])
        rows = [numpy.interp(vds, self.drains, row) for row in self.grid]
        position = numpy.interp(vgs, self.gates, numpy.arange(len(self.gates)))
        low = numpy.minimum(position.astype(int), len(self.gates) - 2)
        below, above = numpy.choose(low, rows), numpy.choose(low + 1, rows)
        return below + (position - low) * (above - below)


# one entry per (device, width, length, gate drives, process, temp)
CACHE = {}


def tables(parts, process, temp):
    """An Efficacy for each (device, width, length, gate drives) in parts, measured in one ngspice run for
    whatever is not cached yet."""
    keys = {entry: (*entry[:3], tuple(round(value, 4) for value in entry[3]), process, temp) for entry in parts}
    missing = sorted({key for key in keys.values() if key not in CACHE})
    points = [(device, width, length, vgs, vds) for device, width, length, gates, *_ in missing
              for vgs in gates for vds in DRAINS_V]
    if points:
        found = iter(measure(points, process, temp))
        for key in missing:
            CACHE[key] = Efficacy(key[3], DRAINS_V, [next(found) for _ in range(len(key[3]) * len(DRAINS_V))])
    return {entry: CACHE[key] for entry, key in keys.items()}
