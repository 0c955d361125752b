"""Second simulations of what the device tables hold: a direct operating point, an AC drive of the gate,
and a pair Monte Carlo of the threshold mismatch."""
import math

from tisko import pdk
from tisko.checks.spice import MeasureError, run, values
from tisko.tables import deck

SIGN = {"nfet_01v8": 1, "pfet_01v8": -1}
OP_FIGURES = ("id", "gm", "gds")


def terminals(device, vgs, vds, vsb, number):
    sign = SIGN[device]
    return [f"vd{number} d{number} 0 {sign * vds:g}", f"vb{number} b{number} 0 {-sign * vsb:g}"], sign * vgs


def op_deck(process, temp, points):
    """One circuit a point (device, L, W, fingers, V_GS, V_DS, V_SB): its table fingers in parallel behind a
    drain ammeter of their own."""
    lines = [f"* table fingers at {len(points)} operating points", f".lib {pdk.model_library()} {process}",
             f".temp {temp:g}"]
    control = [".control", "set num_threads=1", "op"]
    for number, (device, length, width, fingers, vgs, vds, vsb) in enumerate(points):
        sources, gate = terminals(device, vgs, vds, vsb, number)
        lines += [f"vg{number} g{number} 0 {gate:g}", *sources, f"vm{number} d{number} dm{number} 0"]
        lines += [f"x{number}_{index} dm{number} g{number} 0 b{number} {deck.finger(device, width, length)}"
                  for index in range(fingers)]
        control.append(f"let id{number} = {SIGN[device]} * i(vm{number})")
        for figure in ("gm", "gds"):
            terms = [f"@m.x{number}_{index}.msky130_fd_pr__{device}[{figure}]" for index in range(fingers)]
            control.append(f"let {figure}{number} = " + " + ".join(terms))
        control += [f"print {figure}{number}" for figure in OP_FIGURES]
    return "\n".join(lines + control + [".endc", ".end", ""])


def operating_points(process, temp, points):
    """I_D, g_m and g_ds of each point's fingers from ngspice's own operating point, all in one run."""
    output = run(op_deck(process, temp, points), "op")
    found = values(output, [f"{figure}{number}" for number in range(len(points)) for figure in OP_FIGURES])
    return [{figure: found[f"{figure}{number}"] for figure in OP_FIGURES} for number in range(len(points))]


AC_HZ = 1e6


def gate_deck(process, temp, points):
    """A 1 V AC source on the gate of one table finger a point (device, L, W, V_GS, V_DS, V_SB) at its
    operating point, with drain, source and bulk held by DC sources. The circuits share only ground, so
    their drives do not meet."""
    lines = [f"* gate capacitance of {len(points)} table fingers from an AC drive of each gate",
             f".lib {pdk.model_library()} {process}", f".temp {temp:g}"]
    control = [".control", "set num_threads=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for number, (device, length, width, vgs, vds, vsb) in enumerate(points):
        sources, gate = terminals(device, vgs, vds, vsb, number)
        lines += [f"vg{number} g{number} 0 dc {gate:g} ac 1", *sources,
                  f"x{number} d{number} g{number} 0 b{number} {deck.finger(device, width, length)}"]
        control += [f"let cgg{number} = -imag(i(vg{number})) / (2 * pi * {AC_HZ:g})", f"print cgg{number}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def gate_capacitances(process, temp, points):
    """C_gg of each point's finger, imag(I_G) / omega at 1 MHz, all in one run."""
    names = [f"cgg{number}" for number in range(len(points))]
    found = values(run(gate_deck(process, temp, points), "gate"), names)
    for name in names:
        if not found[name] > 0:
            raise MeasureError(f"the AC drive of the gate gave C_gg = {found[name]:g} F")
    return [found[name] for name in names]


def pair_deck(device, geometries, seeds, current):
    """Two diode-connected devices at one current for each geometry (L, W), all redrawn for each seed with
    setseed and reset. Seeds start at 1, since ngspice takes 0 as a request for a random seed."""
    supply = "s 0 1.8" if device == "nfet_01v8" else "s 0 -1.8"
    lines = [f"* V_GS difference of {device} pairs, {seeds} seeds", f".lib {pdk.model_library()} tt_mm", f"vs {supply}"]
    for number, (length, width) in enumerate(geometries):
        for side in ("a", "b"):
            node = f"{side}{number}"
            source = f"i{node} s {node} {current:g}" if device == "nfet_01v8" else f"i{node} {node} s {current:g}"
            lines += [source, f"x{node} {node} {node} 0 0 {deck.finger(device, width, length)}"]
    pairs = range(len(geometries))
    lines += [".control", "set num_threads=1", *[f"let difference{number} = vector({seeds})" for number in pairs],
              "let k = 0", f"while k < {seeds}", "  let seed = k + 1", "  setseed $&seed", "  reset", "  op",
              *[f"  let difference{number}[k] = v(a{number}) - v(b{number})" for number in pairs], "  let k = k + 1", "end"]
    for number in pairs:
        lines += [f"let spread{number} = sqrt(mean(difference{number} * difference{number}) - mean(difference{number}) ^ 2)",
                  f"print spread{number}"]
    return "\n".join(lines + [".endc", ".end", ""])


def pair_avts(device, geometries, seeds=200, current=10e-6):
    """A_VT in mV um of each geometry (L, W) from the spread of V_GS differences of a pair, taken as the
    spread of V_T differences (the kit's models vary V_T only, so the current factor adds nothing here)."""
    names = [f"spread{number}" for number in range(len(geometries))]
    found = values(run(pair_deck(device, geometries, seeds, current), "pair"), names)
    avts = []
    for name, (length, width) in zip(names, geometries):
        if not found[name] > 0:
            raise MeasureError(f"the pair Monte Carlo gave a spread of {found[name]}")
        avts.append(found[name] * 1e3 * math.sqrt(width * length) * math.sqrt(seeds / (seeds - 1)))
    return avts


def misses(table, simulated, tolerance):
    """The figures whose relative difference passes the tolerance, as {name: (table, simulated)}."""
    found = {}
    for name, value in simulated.items():
        if name not in table:
            raise MeasureError(f"the look-up gave no {name}")
        if not (value != 0 and math.isfinite(table[name])) or abs(table[name] / value - 1) > tolerance:
            found[name] = (table[name], value)
    return found
