"""Sizing equations of the VTC's signal path, written in sympy so that doc/sizing.rst can print them."""
import math
import re

import sympy as sp

from tisko import pdk
from tisko.sizing.noise import node_capacitance
from tisko.sizing.offset import Devices, PredictionError
from tisko.tables import TableError, grid, lookup

k, T, C_D, C_S, I_D, V_DD = sp.symbols("k T C_D C_S I_D V_DD", positive=True)
C_LS, C_PED, V_res, V_cm, V_inj, t_rec, t_det, R_on, t_s = sp.symbols(
    "C_LS C_PED V_res V_cm V_inj t_rec t_det R_on t_s", positive=True)
A_VT, A_beta, W, L, gm_id, swing, g_ds, dV, C_NB, g_m = sp.symbols("A_VT A_beta W L g_m/I_D swing g_ds dV_S C_NB g_m",
                                                                   positive=True)

ALPHA = C_D / (C_D + C_S)
GAIN = ALPHA * C_S / I_D
SAMPLING = sp.sqrt(2 * k * T / (C_D * C_S / (C_D + C_S)))
RESET = sp.sqrt(2 * k * T / C_S)
SLOPE = I_D / C_S
LIFT = V_DD * C_LS / C_S
PEDESTAL_NODE = V_DD * C_PED / C_S
PEDESTAL = PEDESTAL_NODE / ALPHA
RAMP_N = (LIFT - ALPHA * (V_cm + V_res / 2) - V_inj) / SLOPE
RAMP_P = (LIFT + PEDESTAL_NODE + ALPHA * (V_cm + V_res / 2) - V_inj) / SLOPE + t_det
UNSETTLED = sp.exp(-t_s / (R_on * C_D * C_S / (C_D + C_S)))
MIRROR_OFFSET = swing / ALPHA * sp.sqrt(2) * sp.sqrt((gm_id * A_VT) ** 2 + A_beta ** 2) / sp.sqrt(2 * W * L)
MIRROR_INL = g_ds * dV / I_D / 8

# printed by doc/sizing.rst, in this order
EQUATIONS = (
    ("alpha", "charge sharing", ALPHA), ("G", "time gain", GAIN), ("v_samp", "sampling kT/C", SAMPLING),
    ("v_reset", "reset kT/C of S", RESET), ("s", "ramp slope", SLOPE), ("V_LS", "lift at S", LIFT),
    ("V_PED", "pedestal at the residue", PEDESTAL), ("T_N", "N ramp at the top of the range", RAMP_N),
    ("T_P", "P ramp and detector delay at the top of the range", RAMP_P),
    ("epsilon", "share of alpha unsettled after SAMPLE", UNSETTLED),
    ("sigma_D", "discharge sources' offset", MIRROR_OFFSET), ("INL_D", "mirror bow over the swing", MIRROR_INL))

BOLTZMANN = 1.380649e-23
HOT = 125.0
CORNERS = {f"{process}_{name}": (process, temp) for process in grid.PROCESSES
           for name, temp in (("cold", -40), ("room", 27), ("hot", 125))}
SLOW = ("ss", -40.0)


class Infeasible(ValueError):
    """No design meets the specification input: names the row and the equation that bind."""

    def __init__(self, row, equation, text):
        super().__init__(f"infeasible: row {row}, equation {equation}: {text}")
        self.row, self.equation = row, equation


def evaluate(expression, **values):
    symbols = {str(symbol): symbol for symbol in expression.free_symbols}
    missing = set(symbols) - set(values)
    if missing:
        raise ValueError(f"no value for {', '.join(sorted(missing))}")
    return float(expression.subs({symbols[name]: value for name, value in values.items() if name in symbols}))


# kit

def mim_density():
    """Area density (F/um2) and edge growth (um) of cap_mim_m3_1 at the nominal cap corner, from the kit."""
    path = pdk.model_library().parent / "continuous" / "parameters_cap_nom.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the kit's MIM parameters {path}: {error.strerror}") from None
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
        if not match:
            raise TableError(f"{path} holds no {name}")
        found[name] = float(match.group(1))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_value_ff(side, density, growth):
    return density * 1e15 * (side + growth) ** 2


def mim_side(value_ff, density, growth, up=True):
    """Side of a square MIM for a capacitance, on the drawn grid (rounded up, or to the nearest)."""
    wanted = math.sqrt(value_ff / (density * 1e15)) - growth
    steps = wanted / pdk.GRID
    side = (math.ceil(steps - 1e-9) if up else round(steps)) * pdk.GRID
    side = round(max(side, 1.0), 4)  # capm.1
    return wanted, side


# the block at one corner

def devices(design, process, temp):
    try:
        return Devices(design, process=process, temp=temp)
    except TableError as error:
        raise PredictionError(f"tables: {error}") from None


def first_input_ff(parts, vdd):
    """Stage 1's input capacitance at its threshold, its C_gd taken with the Miller gain of the auto-zeroed stage."""
    stage = parts.inverter("detector_n", "detector_p", vdd)
    level = stage["threshold"]
    n = parts.figures("nfet_01v8", "detector_n", level, level, 0.0)
    p = parts.figures("pfet_01v8", "detector_p", vdd - level, vdd - level, 0.0)
    return (n["cgs"] + p["cgs"] + (n["cgd"] + p["cgd"]) * (1 + stage["gain"])) * 1e15


def node_ff(design, parts, vdd, vcm, mim_scale=1.0):
    """C_S in fF; a cap corner scales the MIM parts on S."""
    total = node_capacitance(parts, vdd, vcm, first_input_ff(parts, vdd))
    drawn = sum(parts.value(name) for name in ("sample", "level_shift_p", "pedestal"))
    return total + (mim_scale - 1) * drawn


def mirror_point(parts, vdd, vcm, reference_ua):
    """Gate of M_B at the reference current, the drain that the steering switch leaves the output, the output's
    current and its small-signal figures."""
    gate = parts.solve(lambda vgs: parts.figures("nfet_01v8", "reference", vgs, vgs, 0.0)["id"] * 1e6 - reference_ua,
                       0.3, 1.3, "gate voltage of M_B")
    output_ua = reference_ua

    # the output current sets the drop of the steering switch, which sets the output current, twice is plenty
    for _ in range(3):
        drain = parts.solve(lambda drop: parts.figures("nfet_01v8", "steer", vdd - drop, vcm - drop, drop)["id"] * 1e6
                            - output_ua, 0.3, vcm - 0.002, "drain voltage of the discharge source")
        output = parts.figures("nfet_01v8", "discharge", gate, drain, 0.0)
        output_ua = output["id"] * 1e6
    reference = parts.figures("nfet_01v8", "reference", gate, gate, 0.0)
    steer = parts.figures("nfet_01v8", "steer", vdd - drain, vcm - drain, drain)
    return {"gate": gate, "drain": drain, "current_ua": output_ua, "output": output, "reference": reference,
            "steer": steer}


def switch_resistance(parts, vdd, level):
    """On-resistance of the sampling gate with both terminals near `level`, from the tables' g_ds."""
    vds = float(grid.VDS[1])
    n = parts.figures("nfet_01v8", "sample_n", vdd - level, vds, level)
    p = parts.figures("pfet_01v8", "sample_p", level, vds, vdd - level)
    return 1 / (n["gds"] + p["gds"])


def stage_currents(parts, vdd, lift_mv, pedestal_mv, coupling_ff, input_ff, phases, slope_mv_per_ns, steps=40):
    """Mean current of both sides' two detector stages over a period, at zero residue. Each stage sits at its
    threshold through RST and SAMPLE. From the lift to its crossing stage 1 is pushed up by the lift through its
    coupling capacitor, and after the crossing S keeps falling until START ends, so stage 1 draws what its NMOS
    still passes with Y1 at VDD. Stage 2 is driven to a rail by Y1 outside RST and SAMPLE and draws nothing."""
    first = parts.inverter("detector_n", "detector_p", vdd)
    second = parts.inverter("second_n", "second_p", vdd)
    share = coupling_ff / (coupling_ff + input_ff)

    def pushed(level):
        def balance(output):
            return (parts.figures("nfet_01v8", "detector_n", level, output, 0.0)["id"]
                    - parts.figures("pfet_01v8", "detector_p", vdd - level, vdd - output, 0.0)["id"])
        low = float(grid.VDS[1])
        if balance(low) > 0:
            # the output sits below the table's first V_DS, where the PMOS alone sets the current
            return parts.figures("pfet_01v8", "detector_p", vdd - level, vdd - low, 0.0)["id"]
        output = parts.solve(balance, low, vdd - low, "output of stage 1 after the lift")
        return parts.figures("nfet_01v8", "detector_n", level, output, 0.0)["id"]

    period = sum(phases.values())
    held = phases["rst_ns"] + phases["sample_ns"]
    total = 0.0
    for swing_mv in (lift_mv, lift_mv + pedestal_mv):
        ramp = swing_mv / slope_mv_per_ns
        after = max(phases["start_ns"] - ramp, 0.0)
        lifted = pushed(first["threshold"] + swing_mv * 1e-3 * share)
        # the NMOS current decays as S falls below VCM; the gap holds S where START left it
        drops = [(index + 0.5) / steps * after for index in range(steps)]
        falling = sum(parts.figures("nfet_01v8", "detector_n",
                                    max(first["threshold"] - slope_mv_per_ns * 1e-3 * time * share, 0.0), vdd, 0.0)["id"]
                      for time in drops) / steps
        gap = parts.figures("nfet_01v8", "detector_n", max(first["threshold"] - slope_mv_per_ns * 1e-3 * after * share,
                                                           0.0), vdd, 0.0)["id"]
        charge = (held * (first["current"] + second["current"]) + (phases["lift_ns"] + ramp) * lifted
                  + after * falling + phases["gap_ns"] * gap)
        total += charge / period
    return total * 1e6, first, second


def switched_ff(parts, vdd, lines, still):
    """Gate capacitance of every finger whose gate is a logic net, at half the supply."""
    total = 0.0
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X") or "_01v8" not in line:
            continue
        if words[2] in still:
            continue
        device = "nfet_01v8" if "nfet_01v8" in line else "pfet_01v8"
        width = float(re.search(r" W=([\d.]+)", line).group(1))
        length = float(re.search(r" L=([\d.]+)", line).group(1))
        drawn_l, drawn_w = lookup.nearest_length(length), lookup.nearest_length(width, grid.WIDTHS)
        try:
            found = lookup.lookup(device, parts.process, parts.temp, drawn_l, drawn_w, 1, vgs=vdd / 2, vds=vdd / 2,
                                  vsb=0.0)
        except TableError as error:
            raise PredictionError(f"tables: {error}") from None
        total += found["cgg"] * width / drawn_w * 1e15
    return total
