"""Sizing equations of the VTC's detector: both auto-zeroed stages, their coupling capacitors, stage 1's load,
the auto-zero switches and the late release of stage 2."""
import math

import sympy as sp
from scipy.optimize import brentq

from tisko import pdk
from tisko.sizing import equations as eq
from tisko.sizing.noise import GAMMA

A, g_mn, g_mp, g_dsn, g_dsp = sp.symbols("A g_mn g_mp g_dsn g_dsp", positive=True)
C_C, C_in, C_L, C_X, gamma, rho, v_n, a_2 = sp.symbols("C_C C_in C_L C_X gamma rho v_n a_2", positive=True)
R_on, t_z, Q_ch, V_err, n_tau = sp.symbols("R_on t_Z Q_ch V_err n_tau", positive=True)

GAIN = (g_mn + g_mp) / (g_dsn + g_dsp)
# stage 1 at the crossing, a single pole, and its auto-zero (switch and stage) referred to the residue
NOISE_FIRST = sp.sqrt(2) / eq.ALPHA * (C_C + C_in) / C_C * sp.sqrt(gamma * eq.k * eq.T / (A * C_L))
NOISE_ZERO = sp.sqrt(2) / eq.ALPHA * sp.sqrt(eq.k * eq.T * (gamma + rho / (1 + rho)) * (C_C + C_in)) / C_C
ATTENUATION = C_C / (C_C + C_in)
ZERO_TAU = (C_C + C_in) * R_on
ZERO_LEFT = Q_ch / (2 * (C_C + C_in)) * sp.exp(-t_z / ZERO_TAU)

EQUATIONS = (
    ("A_k", "gain of an auto-zeroed stage at its threshold", GAIN),
    ("v_1", "stage 1 at the crossing, at the residue", NOISE_FIRST),
    ("v_Z", "auto-zero of stage 1, at the residue", NOISE_ZERO),
    ("a_2", "share of Y1's edge that reaches X2", ATTENUATION),
    ("tau_Z", "auto-zero time constant through its switch", ZERO_TAU),
    ("V_Z", "half the switch's channel charge left on X after RST", ZERO_LEFT),
)

FIRST = ("detector_n", "detector_p")
SECOND = ("second_n", "second_p")
WIDTH_STEP = pdk.GRID
LEAST_WIDTH = 0.42


def snap(width):
    return round(max(math.ceil(width / WIDTH_STEP - 1e-9) * WIDTH_STEP, LEAST_WIDTH), 4)


def set_stage(sizing, names, lengths, n_width, ratio):
    """Both devices of a stage, the PMOS at `ratio` times the NMOS, each on the grid and at least the least
    width; a PMOS held at the least width takes the NMOS down with it."""
    p_width = n_width * ratio
    if p_width < LEAST_WIDTH:
        n_width, p_width = LEAST_WIDTH / ratio, LEAST_WIDTH
    n_width, p_width = snap(n_width), snap(p_width)
    for name, width, length in zip(names, (n_width, p_width), lengths):
        sizing.transistors[name] = {"width": width, "length": length, "fingers": 1}


def point(sizing, names, process="tt", temp=27.0):
    return sizing.parts(process, temp).inverter(*names, sizing.vdd)


def bisect(function, low, high, what, row, steps=20):
    """The ratio at which an increasing function crosses zero."""
    if function(low) > 0 or function(high) < 0:
        raise eq.Infeasible(row, "A_k", f"no PMOS to NMOS ratio between {low:g} and {high:g} gives {what}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return low


def ratio_by_gain(sizing, names, lengths, least, n_width):
    """Widest PMOS against the NMOS that keeps the stage's gain at least `least` at tt and 27 C. The gain falls
    and the threshold rises with the ratio, so this is the threshold nearest VCM that the gain allows."""
    def short(ratio):
        set_stage(sizing, names, lengths, n_width, ratio)
        return least - point(sizing, names)["gain"]
    return bisect(short, 0.05, 5.0, f"a gain of {least:g}", "noise")


def ratio_by_threshold(sizing, names, lengths, n_width):
    """PMOS against the NMOS that puts the stage's threshold at VCM at tt and 27 C."""
    def above(ratio):
        set_stage(sizing, names, lengths, n_width, ratio)
        return point(sizing, names)["threshold"] - sizing.vcm
    return bisect(above, 0.05, 5.0, "a threshold at VCM", "margin")


def scale_to_current(sizing, names, lengths, ratio, current_ua):
    """Widths at `ratio` that draw `current_ua` at the stage's threshold at tt and 27 C (the current goes with
    the width at a fixed ratio, so two passes land it on the grid)."""
    n_width = sizing.transistors[names[0]]["width"]
    for _ in range(3):
        set_stage(sizing, names, lengths, n_width, ratio)
        found = point(sizing, names)["current"] * 1e6
        n_width *= current_ua / found
    set_stage(sizing, names, lengths, n_width, ratio)
    return point(sizing, names)["current"] * 1e6


# stage 1's load, the coupling capacitors and the auto-zero switches

def first_input_ff(parts, names, vdd):
    stage = parts.inverter(*names, vdd)
    level = stage["threshold"]
    n = parts.figure("nfet_01v8", names[0], "cgg", level, level, 0.0)
    p = parts.figure("pfet_01v8", names[1], "cgg", vdd - level, vdd - level, 0.0)
    return (n + p) * 1e15, stage


def zero_figures(parts, vdd, level):
    """g_ds and C_dd of both auto-zero switches, on with both terminals at `level`."""
    return ({quantity: parts.figure(device, name, quantity, vgs, 0.0, vsb) for quantity in ("gds", "cdd")}
            for device, name, vgs, vsb in (("nfet_01v8", "zero_n", vdd - level, level),
                                           ("pfet_01v8", "zero_p", level, vdd - level)))


def first_load_ff(sizing, alpha, share_mv, temp=eq.HOT):
    """Load capacitor on Y1 (fF) that brings stage 1's noise at the crossing to its share at tt and `temp`,
    with everything else on Y1 counted."""
    parts = sizing.parts("tt", temp)
    input_ff, stage = first_input_ff(parts, FIRST, sizing.vdd)
    coupling = sizing.capacitors["coupling_first"]["value_ff"]
    wanted = float(sp.solve(sp.Eq(NOISE_FIRST.subs({eq.C_D: 1.0, eq.C_S: (1 - alpha) / alpha, gamma: GAMMA,
                                                    eq.k: eq.BOLTZMANN, eq.T: temp + 273.15, A: stage["gain"],
                                                    C_C: coupling * 1e-15, C_in: input_ff * 1e-15}),
                                  share_mv * 1e-3), C_L)[0]) * 1e15
    return wanted - stage_one_load_ff(sizing, parts)


def stage_one_load_ff(sizing, parts):
    """Everything on Y1 but the load capacitor: both drains, the auto-zero switch and stage 2 through C_C2."""
    level = parts.inverter(*FIRST, sizing.vdd)["threshold"]
    n = parts.figure("nfet_01v8", FIRST[0], "cdd", level, level, 0.0)
    p = parts.figure("pfet_01v8", FIRST[1], "cdd", sizing.vdd - level, sizing.vdd - level, 0.0)
    switch_n, switch_p = zero_figures(parts, sizing.vdd, level)
    second, _ = first_input_ff(parts, SECOND, sizing.vdd)
    coupling = sizing.capacitors["coupling_second"]["value_ff"]
    return (n + p + switch_n["cdd"] + switch_p["cdd"]) * 1e15 + coupling * second / (coupling + second)


def zero_ratio(parts, vdd, names):
    """Stage g_m against the auto-zero switch's conductance, which sets the switch's share of the kT/C."""
    stage = parts.inverter(*names, vdd)
    switch_n, switch_p = zero_figures(parts, vdd, stage["threshold"])
    return (stage["gm_n"] + stage["gm_p"]) / (switch_n["gds"] + switch_p["gds"])


def coupling_first_ff(sizing, alpha, share_mv, temp=eq.HOT):
    """C_C1 (fF) that brings the auto-zero's noise to its share at tt and `temp`."""
    parts = sizing.parts("tt", temp)
    input_ff, _ = first_input_ff(parts, FIRST, sizing.vdd)
    noise = sp.lambdify(C_C, NOISE_ZERO.subs({eq.C_D: 1.0, eq.C_S: (1 - alpha) / alpha, gamma: GAMMA, eq.k: eq.BOLTZMANN,
                                               eq.T: temp + 273.15, rho: zero_ratio(parts, sizing.vdd, FIRST),
                                               C_in: input_ff * 1e-15}))
    low, high = 1e-15, 1e-10
    if noise(high) > share_mv * 1e-3:
        raise eq.Infeasible("noise", "v_Z", f"no coupling capacitor up to {high * 1e12:g} pF gives {share_mv:g} mV")
    return brentq(lambda value: noise(value) - share_mv * 1e-3, low, high, xtol=1e-19) * 1e15


def coupling_second_ff(sizing, share):
    """C_C2 (fF) for the share of Y1's edge that reaches X2, at the largest input capacitance of stage 2 over
    the 15 corners."""
    inputs = [first_input_ff(sizing.parts(*corner), SECOND, sizing.vdd)[0] for corner in eq.CORNERS.values()]
    return float(sp.solve(sp.Eq(ATTENUATION.subs(C_in, max(inputs)), share), C_C)[0])


def zero_settling(sizing, names, coupling, rst_ns, process, temp):
    """Time constant of an auto-zero (ns), and the part (mV) of the switch's release charge of the previous
    period still on X at the end of RST."""
    parts = sizing.parts(process, temp)
    input_ff, stage = first_input_ff(parts, names, sizing.vdd)
    switch_n, switch_p = zero_figures(parts, sizing.vdd, stage["threshold"])
    resistance = 1 / (switch_n["gds"] + switch_p["gds"]) + 1 / (stage["gm_n"] + stage["gm_p"])
    charge = (parts.channel("nfet_01v8", "zero_n", sizing.vdd - stage["threshold"], stage["threshold"])
              + parts.channel("pfet_01v8", "zero_p", stage["threshold"], sizing.vdd - stage["threshold"])) \
        * 1e-15 * sizing.vdd
    values = dict(C_C=coupling * 1e-15, C_in=input_ff * 1e-15, R_on=resistance, t_Z=rst_ns * 1e-9, Q_ch=charge)
    return eq.evaluate(ZERO_TAU, **values) * 1e9, eq.evaluate(ZERO_LEFT, **values) * 1e3




def trip_points(sizing):
    """Each stage's threshold (V) and the correction its auto-zero stores (mV, VCM or Y1 less the threshold)
    at the 15 corners."""
    found = {"first_threshold_v": {}, "second_threshold_v": {}, "first_correction_mv": {},
             "second_correction_mv": {}}
    for corner, (process, temp) in eq.CORNERS.items():
        parts = sizing.parts(process, temp)
        first = parts.inverter(*FIRST, sizing.vdd)["threshold"]
        second = parts.inverter(*SECOND, sizing.vdd)["threshold"]
        found["first_threshold_v"][corner] = round(first, 4)
        found["second_threshold_v"][corner] = round(second, 4)
        found["first_correction_mv"][corner] = round((sizing.vcm - first) * 1e3, 1)
        found["second_correction_mv"][corner] = round((first - second) * 1e3, 1)
    return found


def figures(sizing, alpha_hot):
    """Predicted detector figures: the trip points and auto-zero corrections, the auto-zero time constants and
    what they leave at the end of RST at the 15 corners, and the noise and gain figures that sized the stages."""
    spec = sizing.spec
    tables = trip_points(sizing)
    tables.update({"zero_tau_ns": {}, "zero_left_mv": {}, "second_share": {}})
    for corner, (process, temp) in eq.CORNERS.items():
        tau, left = zero_settling(sizing, FIRST, sizing.capacitors["coupling_first"]["value_ff"],
                                  spec["phases"]["rst_ns"], process, temp)
        tables["zero_tau_ns"][corner] = round(tau, 3)
        tables["zero_left_mv"][corner] = round(left, 5)
        second, _ = first_input_ff(sizing.parts(process, temp), SECOND, sizing.vdd)
        coupling = sizing.capacitors["coupling_second"]["value_ff"]
        tables["second_share"][corner] = round(eq.evaluate(ATTENUATION, C_C=coupling, C_in=second), 4)

    parts = sizing.parts("tt", eq.HOT)
    input_ff, stage = first_input_ff(parts, FIRST, sizing.vdd)
    coupling = sizing.capacitors["coupling_first"]["value_ff"] * 1e-15
    values = dict(C_D=1.0, C_S=(1 - alpha_hot) / alpha_hot, gamma=GAMMA, k=eq.BOLTZMANN, T=eq.HOT + 273.15,
                  C_C=coupling, C_in=input_ff * 1e-15)
    load = (sizing.capacitors["first_load"]["value_ff"] + stage_one_load_ff(sizing, parts)) * 1e-15
    nominal = {"first_gain": round(point(sizing, FIRST)["gain"], 2), "second_gain": round(point(sizing, SECOND)["gain"], 2),
               "first_current_ua": round(point(sizing, FIRST)["current"] * 1e6, 3),
               "second_current_ua": round(point(sizing, SECOND)["current"] * 1e6, 3),
               "noise_first_mv": round(eq.evaluate(NOISE_FIRST, A=stage["gain"], C_L=load, **values) * 1e3, 4),
               "noise_zero_mv": round(eq.evaluate(NOISE_ZERO, rho=zero_ratio(parts, sizing.vdd, FIRST), **values) * 1e3, 4)}
    return tables, nominal
