"""Sizing equations of the VTC's signal path, written in sympy so that doc/sizing.rst can print them."""
import math
import re

import sympy as sp

from tisko import pdk
from tisko.sizing.noise import node_capacitance
from tisko.sizing.operating import Devices, PredictionError
from tisko.tables import TableError, grid, lookup

k, T, C_D, C_S, I_D, V_DD = sp.symbols("k T C_D C_S I_D V_DD", positive=True)
C_LS, C_PED, V_res, V_cm, V_PED, t_rec, t_det, R_on, t_s = sp.symbols(
    "C_LS C_PED V_res V_cm V_PED t_rec t_det R_on t_s", positive=True)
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
# the sampling switch's injection step is left out of both ramps
RAMP_N = (LIFT - ALPHA * (V_cm + V_res / 2)) / SLOPE
RAMP_P = (LIFT + ALPHA * (V_PED + V_cm + V_res / 2)) / SLOPE + t_det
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
        self.row, self.equation, self.text = row, equation, text

    # so that it comes back whole from the process that searches stage 1's current for the offset share
    def __reduce__(self):
        return type(self), (self.row, self.equation, self.text)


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
    """Stage 1's input capacitance at its threshold: C_gg, and C_gd once more for each unit of the auto-zeroed
    stage's gain (Miller)."""
    stage = parts.inverter("detector_n", "detector_p", vdd)
    level = stage["threshold"]
    n, p = ({quantity: parts.figure(device, name, quantity, vgs, vgs, 0.0) for quantity in ("cgg", "cgd")}
            for device, name, vgs in (("nfet_01v8", "detector_n", level), ("pfet_01v8", "detector_p", vdd - level)))
    return (n["cgg"] + p["cgg"] + (n["cgd"] + p["cgd"]) * stage["gain"]) * 1e15


def node_ff(design, parts, vdd, vcm, mim_scale=1.0):
    """C_S in fF; a cap corner scales the MIM parts on S."""
    total = node_capacitance(parts, vdd, vcm, first_input_ff(parts, vdd))
    drawn = sum(parts.value(name) for name in ("sample", "level_shift_p", "pedestal"))
    return total + (mim_scale - 1) * drawn


def switch_resistance(parts, vdd, level):
    """On-resistance of the sampling gate with both terminals near `level`, from the tables' g_ds."""
    vds = float(grid.VDS[1])
    n = parts.figure("nfet_01v8", "sample_n", "gds", vdd - level, vds, level)
    p = parts.figure("pfet_01v8", "sample_p", "gds", level, vds, vdd - level)
    return 1 / (n + p)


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
            return (parts.current("nfet_01v8", "detector_n", level, output, 0.0)
                    - parts.current("pfet_01v8", "detector_p", vdd - level, vdd - output, 0.0))
        low = float(grid.VDS[1])
        if balance(low) > 0:
            # the output sits below the table's first V_DS, where the PMOS alone sets the current
            return parts.current("pfet_01v8", "detector_p", vdd - level, vdd - low, 0.0)
        output = parts.solve(balance, low, vdd - low, "output of stage 1 after the lift")
        return parts.current("nfet_01v8", "detector_n", level, output, 0.0)

    period = sum(phases.values())
    held = phases["rst_ns"] + phases["sample_ns"]
    total = 0.0
    for swing_mv in (lift_mv, lift_mv + pedestal_mv):
        ramp = swing_mv / slope_mv_per_ns
        after = max(phases["start_ns"] - ramp, 0.0)
        lifted = pushed(first["threshold"] + swing_mv * 1e-3 * share)
        # the NMOS current decays as S falls below VCM; the gap holds S where START left it
        drops = [(index + 0.5) / steps * after for index in range(steps)]
        falling = sum(parts.current("nfet_01v8", "detector_n",
                                    max(first["threshold"] - slope_mv_per_ns * 1e-3 * time * share, 0.0), vdd, 0.0)
                      for time in drops) / steps
        gap = parts.current("nfet_01v8", "detector_n", max(first["threshold"] - slope_mv_per_ns * 1e-3 * after * share,
                                                           0.0), vdd, 0.0)
        charge = (held * (first["current"] + second["current"]) + (phases["lift_ns"] + ramp) * lifted
                  + after * falling + phases["gap_ns"] * gap)
        total += charge / period
    return total * 1e6, first, second


def switched_ff(parts, vdd, fingers, still):
    """Gate capacitance of every finger whose gate is a logic net, at half the supply. fingers holds
    (gate net, device, width, length) of each finger, as netlist.Writer lists them."""
    total = 0.0
    for gate, device, width, length in fingers:
        if gate in still:
            continue
        drawn_l, drawn_w = lookup.nearest_length(length), lookup.nearest_length(width, grid.WIDTHS)
        try:
            found = lookup.figure(device, parts.process, parts.temp, drawn_l, drawn_w, "cgg", vgs=vdd / 2, vds=vdd / 2,
                                  vsb=0.0, folder=parts.folder)
        except TableError as error:
            raise PredictionError(f"tables: {error}") from None
        total += found * width / drawn_w * 1e15
    return total
