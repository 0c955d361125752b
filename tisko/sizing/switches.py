"""Sizing equations of the reset switch of S and the steering pair: how far S is short of VCM when RST ends, and
the charge that each pair's threshold mismatch moves into S."""
import math

import numpy
import sympy as sp

from tisko.sizing.operating import PredictionError, rss

u, u_0, u_R, C_R, sigma_u = sp.symbols("u u_0 u_R C_R sigma_u", positive=True)
g_R, t_RST = sp.symbols("g_R t_RST", positive=True)
g_m, g_ds, g_mb, C_DP, C_S, ALPHA, sigma_V = sp.symbols("g_m g_ds g_mb C_DP C_S alpha sigma_V", positive=True)
I_R = sp.Function("I_R")

RESET_TIME = sp.Integral(C_R / I_R(u), (u, u_R, u_0))
# the reference that the auto-zero stores is S at the fall of RST, and charge sharing keeps an error of it at
# the residue one for one, so each side's spread of u_R goes to the offset as it is
RESET_OFFSET = sp.sqrt(2) * sigma_u
# while RST holds S, the auto-zero of stage 1 pulls X1 to its threshold and drags S through the coupling
# capacitor until late in the phase, so S must also follow VCM on the gate's small-signal conductance there
RESET_CONSTANTS = t_RST * g_R / C_R
STEER_TRANSFER = g_m / (g_m + g_ds + g_mb)
# both sides, the steered and the dump device of each
STEER_OFFSET = 2 * C_DP * STEER_TRANSFER * sigma_V / (C_S * ALPHA)

EQUATIONS = (
    ("t_R", "reset of S from u_0 below VCM to u_R below it", RESET_TIME),
    ("sigma_R", "reset switches' offset, from the spread of u_R", RESET_OFFSET),
    ("n_R", "time constants of the reset gate at VCM in the RST phase", RESET_CONSTANTS),
    ("sigma_T", "steering pair's offset, the charge its threshold moves from the drain node into S", STEER_OFFSET),
)

# the reset gate opens this long before the end of the RST phase: RST falls 0.4 ns before SAMPLE rises, after
# an edge of 0.1 ns
RST_RELEASE_NS = 0.5

# points of the shortfall's integral, spaced evenly in log(u) from the start down to LEAST_V
POINTS = 40
LEAST_V = 1e-6


def reset_phase(slope_mv_per_ns, lift_mv, node_ff, coupling_ff, start_ns, rst_ns):
    """The inputs of shortfall() for the N side at zero residue, which ends START lowest: how far below VCM S
    starts (V), the capacitance that the gate charges (S with the coupling capacitor, since the auto-zero holds X1
    while RST holds S) and the time from the start of RST to its release."""
    start = (slope_mv_per_ns * start_ns - lift_mv) / 1e3
    return {"start": max(start, 1e-3), "capacitance_ff": node_ff + coupling_ff, "duration_ns": rst_ns - RST_RELEASE_NS}


def reset_current(parts, vdd, vcm, gap, shift_n=0.0, shift_p=0.0):
    """Current (A) of the reset gate with S `gap` V below VCM, the NMOS's V_T raised by shift_n and the PMOS's
    |V_T| by shift_p. The PMOS's source is VCM and its well VDD."""
    level = vcm - gap
    n = parts.current("nfet_01v8", "reset_n", vdd - level - shift_n, gap, level)
    p = parts.current("pfet_01v8", "reset_p", vcm - shift_p, gap, vdd - vcm)
    return n + p


def shortfall(parts, vdd, vcm, start, capacitance_ff, duration_ns, shift_n=0.0, shift_p=0.0):
    """How far (V) the reset leaves S below VCM after duration_ns, from `start` V below it, with C_R the charge it
    moves per volt. Each side is an RC of the gate's large-signal current, so t(u) is integrated from the start
    down and read where it reaches the duration."""
    for name, value in (("start", start), ("capacitance", capacitance_ff), ("duration", duration_ns)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PredictionError(f"the reset of S needs a positive {name}, not {value!r}")
    if start <= LEAST_V:
        return start
    gaps = numpy.geomspace(start, LEAST_V, POINTS)
    currents = numpy.array([reset_current(parts, vdd, vcm, gap, shift_n, shift_p) for gap in gaps])
    if numpy.any(currents <= 0) or not numpy.all(numpy.isfinite(currents)):
        raise PredictionError("the reset gate conducts no current below VCM in the tables")
    # dt = C / I du, integrated in log(u) as C u / I dlog(u), from the start downwards
    rate = capacitance_ff * 1e-15 * gaps / currents
    steps = numpy.abs(numpy.diff(numpy.log(gaps)))
    times = numpy.concatenate(([0.0], numpy.cumsum((rate[1:] + rate[:-1]) / 2 * steps))) * 1e9
    if times[-1] < duration_ns:
        return LEAST_V
    return float(numpy.exp(numpy.interp(duration_ns, times, numpy.log(gaps))))


def reset_constants(parts, vdd, vcm, capacitance_ff, duration_ns):
    """How many time constants of the reset gate's conductance at VCM (with C_R) the RST phase holds."""
    gap = 0.01
    conductance = reset_current(parts, vdd, vcm, gap) / gap
    return float(RESET_CONSTANTS.subs({t_RST: duration_ns * 1e-9, g_R: conductance, C_R: capacitance_ff * 1e-15}))


def reset_share(parts, vdd, vcm, start, capacitance_ff, duration_ns):
    """The nominal shortfall (V) and the offset sigma (mV) of both sides' reset gates, each device's V_T moved by
    one sigma of all its fingers."""
    sigma_n = parts.sigmas("nfet_01v8", "reset_n")[0] / 1e3
    sigma_p = parts.sigmas("pfet_01v8", "reset_p")[0] / 1e3
    nominal = shortfall(parts, vdd, vcm, start, capacitance_ff, duration_ns)
    terms = []
    for keyword, sigma in (("shift_n", sigma_n), ("shift_p", sigma_p)):
        high, low = (shortfall(parts, vdd, vcm, start, capacitance_ff, duration_ns, **{keyword: sign * sigma})
                     for sign in (1, -1))
        terms.append((high - low) / 2)
    spread = rss(*terms)
    return nominal, float(RESET_OFFSET.subs(sigma_u, spread)) * 1e3


def steer_share(parts, mirror, vdd, node_ff, alpha, drain=None, level=None):
    """Offset sigma (mV) of both sides' steering pairs. The steered device holds the mirror's current with its
    gate at VDD, so a V_T step moves the drain node by the transfer, and the drain node's capacitance takes that
    charge from S when START rises. The bias is the mirror's, with the drain below VCM as the steering gate leaves
    it, unless drain and level (the steered node) are given."""
    drain = mirror["drain"] if drain is None else drain
    level = drain if level is None else level
    on = parts.figures("nfet_01v8", "steer", vdd - drain, level - drain, drain) if level != drain else mirror["steer"]
    off = parts.figures("nfet_01v8", "steer", 0.0, max(level - drain, 0.0), drain)
    drain_ff = (mirror["output"]["cdd"] + on["cdd"] + off["cdd"]) * 1e15
    values = {C_DP: drain_ff, g_m: on["gm"], g_ds: on["gds"], g_mb: on["gmb"], C_S: node_ff, ALPHA: alpha,
              sigma_V: parts.sigmas("nfet_01v8", "steer")[0]}
    return float(STEER_OFFSET.subs(values))
