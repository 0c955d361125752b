"""Second simulations of what the device tables hold: a direct operating point, an AC drive of the gate,
and a pair Monte Carlo of the threshold mismatch."""
import math

from tisko import pdk
from tisko.checks.spice import MeasureError, run, values
from tisko.tables import deck

SIGN = {"nfet_01v8": 1, "pfet_01v8": -1}
OP_FIGURES = ("id", "gm", "gds")


def terminals(device, vgs, vds, vsb):
    sign = SIGN[device]
    return [f"vd d 0 {sign * vds:g}", f"vb b 0 {-sign * vsb:g}"], sign * vgs


def op_deck(device, process, temp, length, width, fingers, vgs, vds, vsb):
    """`fingers` table fingers in parallel behind one drain ammeter."""
    sources, gate = terminals(device, vgs, vds, vsb)
    lines = [f"* {fingers} fingers of {device} at one operating point", f".lib {pdk.model_library()} {process}",
             f".temp {temp:g}", f"vg g 0 {gate:g}", *sources, "vm d dm 0"]
    lines += [f"x{index} dm g 0 b {deck.finger(device, width, length)}" for index in range(fingers)]
    lines += [".control", "set num_threads=1", "op", f"let id = {SIGN[device]} * i(vm)"]
    for figure in ("gm", "gds"):
        terms = [f"@m.x{index}.msky130_fd_pr__{device}[{figure}]" for index in range(fingers)]
        lines.append(f"let {figure} = " + " + ".join(terms))
    lines += [f"print {figure}" for figure in OP_FIGURES] + [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(device, process, temp, length, width, fingers, vgs, vds, vsb):
    """I_D, g_m and g_ds of `fingers` fingers from ngspice's own operating point."""
    text = op_deck(device, process, temp, length, width, fingers, vgs, vds, vsb)
    return values(run(text, "op"), OP_FIGURES)


AC_HZ = 1e6


def gate_deck(device, process, temp, length, width, vgs, vds, vsb):
    """A 1 V AC source on the gate of one table finger at its operating point, with drain, source and bulk
    held by DC sources."""
    sources, gate = terminals(device, vgs, vds, vsb)
    return "\n".join([
        f"* gate capacitance of {device} from an AC drive of the gate", f".lib {pdk.model_library()} {process}",
        f".temp {temp:g}", f"vg g 0 dc {gate:g} ac 1", *sources, f"x0 d g 0 b {deck.finger(device, width, length)}",
        ".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let cgg = -imag(i(vg)) / (2 * pi * {AC_HZ:g})", "print cgg", ".endc", ".end", ""])


def gate_cgg(device, process, temp, length, width, vgs, vds, vsb):
    """C_gg of one finger, imag(I_G) / omega at 1 MHz."""
    found = values(run(gate_deck(device, process, temp, length, width, vgs, vds, vsb), "gate"), ["cgg"])["cgg"]
    if not found > 0:
        raise MeasureError(f"the AC drive of the gate gave C_gg = {found:g} F")
    return found


def pair_deck(device, length, width, seeds, current):
    """Two diode-connected devices at one current, redrawn for each seed with setseed and reset. Seeds
    start at 1, since ngspice takes 0 as a request for a random seed."""
    supply = "s 0 1.8" if device == "nfet_01v8" else "s 0 -1.8"
    lines = [f"* V_GS difference of a {device} pair, {seeds} seeds", f".lib {pdk.model_library()} tt_mm", f"vs {supply}"]
    for side in ("a", "b"):
        if device == "nfet_01v8":
            lines += [f"i{side} s {side} {current:g}", f"x{side} {side} {side} 0 0 {deck.finger(device, width, length)}"]
        else:
            lines += [f"i{side} {side} s {current:g}", f"x{side} {side} {side} 0 0 {deck.finger(device, width, length)}"]
    lines += [".control", "set num_threads=1", f"let difference = vector({seeds})", "let k = 0", f"while k < {seeds}",
              "  let seed = k + 1", "  setseed $&seed", "  reset", "  op", "  let difference[k] = v(a) - v(b)",
              "  let k = k + 1", "end", "let spread = sqrt(mean(difference * difference) - mean(difference) ^ 2)",
              "print spread", ".endc", ".end", ""]
    return "\n".join(lines)


def pair_avt(device, length, width, seeds=200, current=10e-6):
    """A_VT in mV um from the spread of V_GS differences of a pair, taken as the spread of V_T differences
    (the kit's models vary V_T only, so the current factor adds nothing here)."""
    spread = values(run(pair_deck(device, length, width, seeds, current), "pair"), ["spread"])["spread"]
    if not spread > 0:
        raise MeasureError(f"the pair Monte Carlo gave a spread of {spread}")
    return spread * 1e3 * math.sqrt(width * length) * math.sqrt(seeds / (seeds - 1))


def misses(table, simulated, tolerance):
    """The figures whose relative difference passes the tolerance, as {name: (table, simulated)}."""
    found = {}
    for name, value in simulated.items():
        if name not in table:
            raise MeasureError(f"the look-up gave no {name}")
        if not (value != 0 and math.isfinite(table[name])) or abs(table[name] / value - 1) > tolerance:
            found[name] = (table[name], value)
    return found
