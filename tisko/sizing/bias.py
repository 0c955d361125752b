"""The gate net NB of the discharge mirror: M_B's operating point, the capacitance on NB, and how long NB takes to
settle after a short sleep and from VSS, at any corner from the device tables."""
import argparse
import math
import sys

import numpy
import sympy as sp

from tisko import record
from tisko.sizing import equations as eq
from tisko.sizing.operating import Devices, PredictionError, mirror_point, number
from tisko.tables import FOLDER, TableError

# half an LSB (0.78 mV) of the time difference at V_res = +25 mV, which holds 25 mV + V_PED (about 34 mV)
CRITERION = 0.013
# NB is isolated while powered down and starts near its value after a short sleep. The isolation is not drawn
# yet, so we take a 10 % error in the current at the release.
SHORT_SLEEP_ERROR = 0.10
# the kit's models give the drain 40 % of the channel charge (xpart = 0)
DRAIN_SHARE = 0.4
# below the first V_DS step of the tables the diode is looked up at that step
FLOOR_V = 0.025

C_gg_B, C_dd_B, C_gd_B, C_gs_B, C_gg_D, C_gs_D = (
    sp.Symbol(name, positive=True) for name in ("C_gg,B", "C_dd,B", "C_gd,B", "C_gs,B", "C_gg,D", "C_gs,D"))
x_D, g_m, g_ds, C_NB, e_0, epsilon, I_BIAS, Q_NB, V, V_G, V_eps = (
    sp.Symbol(name, positive=True) for name in ("x_D", "g_m", "g_ds", "C_NB", "e_0", "epsilon", "I_BIAS", "Q_NB",
                                                "V", "V_G", "V_ε"))
C_of_V, I_B, I_D, C_gs_of_V = sp.Function("C_NB"), sp.Function("I_B"), sp.Function("I_D"), sp.Function("C_gs,D")

# M_B's gate and drain are one net, so its C_gd is taken out of both C_gg and C_dd, and the drain's share of
# the channel charge is taken off the gate's
NET = C_gg_B + C_dd_B - 2 * C_gd_B - x_D * C_gs_B + 2 * C_gg_D
TAU = C_NB / (g_m + g_ds)
# the outputs' drain charge follows NB, so while NB moves the current at S lags the outputs' drain current by
# x_D C_gs,D dV/dt, which is a share x_D C_gs,D / C_NB of the error
LAG = 1 + x_D * C_gs_D / C_NB
SETTLE = TAU * sp.log(LAG * e_0 / epsilon)
CHARGE = sp.Integral(C_of_V(V), (V, 0, V_G))
SLEW = Q_NB / I_BIAS
DRAINED = sp.Integral(C_of_V(V) / (I_BIAS - I_B(V)), (V, 0, V_eps))
DELIVERED = I_D(V) - x_D * C_gs_of_V(V) * (I_BIAS - I_B(V)) / C_of_V(V)

# printed by doc/sizing.rst, in this order
EQUATIONS = (
    ("C_NB", "capacitance on NB at the operating point", NET),
    ("tau_NB", "time constant of NB", TAU),
    ("k_NB", "lag of the current at S behind NB's current factor", LAG),
    ("t_NB", "small-signal settling of NB from an error e_0 to ε", SETTLE),
    ("Q_NB", "charge on NB from VSS to M_B's gate voltage", CHARGE),
    ("t_slew", "slew of a drained NB with IBIAS alone", SLEW),
    ("I_S", "current at S while a drained NB charges, within ε of its final value at V_ε", DELIVERED),
    ("t_drained", "settling of a drained NB to ε", DRAINED),
)


# the integrals over NB's swing take C_NB at a hundred points a corner, too many for sympy's subs
NET_VALUE = sp.lambdify((C_gg_B, C_dd_B, C_gd_B, C_gs_B, C_gg_D, x_D), NET)


def net_ff(parts, gate, drain):
    """Capacitance on NB in fF with NB at `gate` (M_B's drain with it) and the outputs' drains at `drain`."""
    gate, drain = max(gate, FLOOR_V), max(drain, FLOOR_V)
    reference = {name: parts.figure("nfet_01v8", "reference", name, gate, gate, 0.0)
                 for name in ("cgg", "cdd", "cgd", "cgs")}
    output = parts.figure("nfet_01v8", "discharge", "cgg", gate, drain, 0.0)
    return NET_VALUE(reference["cgg"], reference["cdd"], reference["cgd"], reference["cgs"], output,
                     DRAIN_SHARE) * 1e15


def delivered_ua(output_ua, cgs_ff, bias_ua, diode_ua, total_ff):
    """Current at S from one output while NB charges, its drain current less the lag of its drain charge."""
    return float(DELIVERED.subs({I_D(V): output_ua, C_gs_of_V(V): cgs_ff, I_B(V): diode_ua, C_of_V(V): total_ff,
                                 I_BIAS: bias_ua, x_D: DRAIN_SHARE}))


def diode_ua(parts, level):
    if level < FLOOR_V:
        return 0.0
    return parts.current("nfet_01v8", "reference", level, level, 0.0) * 1e6


def charge_time(capacitance_ff, current_ua, bias_ua, top, gate, points=48):
    """Time in ns for IBIAS to take NB from VSS to `top` against the diode current, the integral of
    C(V) / (I_BIAS - I_B(V)) over V. The diode balances IBIAS at `gate`, where the integrand climbs as
    1 / (gate - V), so we integrate over ln(gate - V), in which it is smooth, by Gauss-Legendre."""
    if not 0 < top < gate:
        raise PredictionError(f"NB's end point {top:.4f} V must lie between VSS and the gate voltage {gate:.4f} V")
    nodes, weights = numpy.polynomial.legendre.leggauss(points)
    low, high = math.log(gate - top), math.log(gate)
    total = 0.0
    for node, weight in zip(nodes, weights):
        offset = math.exp(low + (node + 1) / 2 * (high - low))
        level = gate - offset
        room = bias_ua - current_ua(level)
        if room <= 0:
            raise PredictionError(f"M_B sinks all of IBIAS at {level:.4f} V, below the {top:.4f} V asked for")
        total += weight * capacitance_ff(level) / room * offset
    return float(total * (high - low) / 2)  # fF V / uA = ns


def charge_pc(capacitance_ff, top, points=32):
    """Charge on NB in pC from VSS to `top`."""
    nodes, weights = numpy.polynomial.legendre.leggauss(points)
    return float(sum(weight * capacitance_ff((node + 1) / 2 * top) for node, weight in zip(nodes, weights)) * top / 2e3)


def from_vss(parts, mirror, bias_ua, criterion):
    """Time in ns from a drained NB until the current at S is within `criterion` of its final value, and NB's
    voltage then. The outputs' drains are held where the steering switch leaves them at full current."""
    gate, drain = mirror["gate"], mirror["drain"]
    final = mirror["output"]["id"] * 1e6

    def delivered(level):
        output = parts.figures("nfet_01v8", "discharge", level, drain, 0.0)
        found = delivered_ua(output["id"] * 1e6, output["cgs"] * 1e15, bias_ua, diode_ua(parts, level),
                             net_ff(parts, level, drain))
        return found / final - (1 - criterion)

    top = parts.solve(delivered, FLOOR_V, gate, f"NB within {criterion:g} of its current")
    time = charge_time(lambda level: net_ff(parts, level, drain), lambda level: diode_ua(parts, level), bias_ua, top,
                       gate)
    return time, top


def predict(source, process="tt", temp=27.0, start=SHORT_SLEEP_ERROR, criterion=CRITERION, folder=FOLDER):
    """NB at one corner for a design record or a size.Sizing: M_B's gate voltage, g_m + g_ds, C_NB, the time
    constant, the small-signal settling from `start` to `criterion` (both fractions of the current), the slew
    Q_NB / I_BIAS of a drained NB and its whole settling to `criterion`."""
    design = source.design() if callable(getattr(source, "design", None)) else source
    conditions = design.get("conditions", {})
    vdd, vcm = number(conditions, "vdd", "[conditions]"), number(conditions, "vcm", "[conditions]")
    bias_ua = number(design.get("budget", {}), "discharge_current_ua", "[budget]")
    if not 0 < criterion < start < 1:
        raise PredictionError(f"the criterion ({criterion:g}) must lie between 0 and the starting error ({start:g}), "
                              "and both below 1")
    try:
        return at_corner(design, vdd, vcm, bias_ua, process, temp, start, criterion, folder)
    except TableError as error:
        raise PredictionError(f"tables: {error}") from None


def at_corner(design, vdd, vcm, bias_ua, process, temp, start, criterion, folder):
    parts = Devices(design, folder, process, temp)
    mirror = mirror_point(parts, vdd, vcm, bias_ua)
    gate, drain = mirror["gate"], mirror["drain"]
    reference = mirror["reference"]

    # operating point
    conductance = reference["gm"] + reference["gds"]
    c_nb = net_ff(parts, gate, drain)
    tau = eq.evaluate(TAU, C_NB=c_nb * 1e-15, g_m=reference["gm"], g_ds=reference["gds"])
    settle = eq.evaluate(SETTLE, C_NB=c_nb * 1e-15, g_m=reference["gm"], g_ds=reference["gds"], e_0=start,
                         epsilon=criterion, x_D=DRAIN_SHARE, **{"C_gs,D": mirror["output"]["cgs"]})

    # from VSS
    charge = charge_pc(lambda level: net_ff(parts, level, drain), gate)
    slew = eq.evaluate(SLEW, Q_NB=charge * 1e-12, I_BIAS=bias_ua * 1e-6)
    drained, top = from_vss(parts, mirror, bias_ua, criterion)
    outputs_ff = 2 * mirror["output"]["cgg"] * 1e15
    return {"gate_v": gate, "gm_us": conductance * 1e6, "c_nb_ff": c_nb, "tau_ns": tau * 1e9, "settle_ns": settle * 1e9,
            "slew_ns": slew * 1e9, "drained_ns": drained, "charge_pc": charge, "top_v": top,
            "c_reference_ff": c_nb - outputs_ff, "c_outputs_ff": outputs_ff, "start": start, "criterion": criterion,
            "notes": sorted(parts.notes.values())}


def corners(source, folder=FOLDER):
    return {name: predict(source, process, temp, folder=folder) for name, (process, temp) in eq.CORNERS.items()}


def table_lines(found):
    head = ("corner", "gate (V)", "g_m (uS)", "C_NB (fF)", "tau (ns)", "settle (ns)", "slew (ns)", "drained (ns)")
    lines = ["  ".join(f"{word:>12}" for word in head)]
    for name, values in found.items():
        lines.append("  ".join([f"{name:>12}", f"{values['gate_v']:12.4f}", f"{values['gm_us']:12.2f}",
                                f"{values['c_nb_ff']:12.1f}", *(f"{values[key]:12.2f}" for key in
                                                                 ("tau_ns", "settle_ns", "slew_ns", "drained_ns"))]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisko.sizing.bias",
                                     description="settling of NB at the 15 corners from the device tables")
    parser.add_argument("--record", default=str(record.DEFAULT))
    arguments = parser.parse_args(argv)
    design = record.load(arguments.record)
    try:
        found = corners(design)
    except PredictionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"small-signal settling from {SHORT_SLEEP_ERROR:.0%} to {CRITERION:.1%} of the current, "
          f"drained settling from VSS to {CRITERION:.1%}")
    for line in table_lines(found):
        print(line)
    for note in sorted({note for values in found.values() for note in values["notes"]}):
        print(f"* {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
