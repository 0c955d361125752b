"""Sizing equations of the coarse CDAC (one side): unit capacitor, bootstrapped sampling switch, bottom-plate
switches."""
import math

import numpy as np
import sympy as sp
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq, curve_fit

from tisko import pdk, tables
from tisko.sizing import equations as eq
from tisko.sizing import inputs
from tisko.sizing.operating import Devices, PredictionError
from tisko.tables import TableError, grid, lookup

b, FS, V_P, V_N = sp.symbols("b FS V_REFP V_REFN", positive=True)
N, C_u, C_w, C_sw, C_cmp, C_top, C_k = sp.symbols("N C_u C_w C_sw C_cmp C_top C_k", positive=True)
k, T, A_C, W, L, dw, sigma_u, V_span, V_LSB = sp.symbols("k T A_C W L dw sigma_u V_span V_LSB", positive=True)
R_on, R_k, t_track, t_settle = sp.symbols("R_on R_k t_track t_settle", positive=True)
V_DD, C_B, C_G = sp.symbols("V_DD C_B C_G", positive=True)

UNITS = 2 ** (b + 1) * (V_P - V_N) / FS
TOP = N * C_u + C_w + C_sw + C_cmp
SPAN = FS / 2 * C_top / (N * C_u)
NOISE = sp.sqrt(k * T / C_top)
NOISE_DIFF = sp.sqrt(2 * k * T / C_top)
UNIT_SIGMA = A_C / sp.sqrt((W + dw) * (L + dw))
# C_1 moves against C_2 to C_7, N - 1 units with their own draws, on both sides
DNL = sp.sqrt(2) * V_span * sp.sqrt(N - 1) * sigma_u * C_u / (C_top * V_LSB)
SAMPLE_LEFT = sp.exp(-t_track / (R_on * C_top))
BOOST = V_DD * C_B / (C_B + C_G)
BOTTOM_LEFT = sp.exp(-t_settle / (R_k * C_k))

# printed by doc/sizing.rst, in this order
EQUATIONS = (
    ("N", "units a side", UNITS), ("C_top", "top-plate total a side", TOP),
    ("V_span", "reference span that absorbs the top plate's attenuation", SPAN),
    ("v_n", "sampled noise a side", NOISE), ("v_nd", "sampled noise, differential", NOISE_DIFF),
    ("sigma_u", "relative mismatch of one unit", UNIT_SIGMA), ("sigma_DNL", "DNL of the MSB transition", DNL),
    ("V_boost", "gate boost of the sampling switch", BOOST),
    ("epsilon_s", "step left by the sampling switch after tracking", SAMPLE_LEFT),
    ("epsilon_b", "step left on a bottom plate after its slot", BOTTOM_LEFT))

SLOW = ("ss", -40.0)
NOMINAL = ("tt", 27.0)
EDGE_NS = 0.1
# the reference switches' gate edge in benches/cdac/settling.sp
SWITCH_EDGE_NS = 0.02
HELD_SWING = 0.25
LENGTH = 0.15
SWITCH_FINGERS_MAX = 64
LEVEL_STEP = 0.025
# the switch's R_on rises smoothly over the input range, and each level costs a boost of its own
SWITCH_LEVEL_STEP = 0.1
PASSES = 10
CAPACITORS = ("c1", "c2", "c3", "c4", "c5", "c6", "c7")
# switches of each capacitor: record name, device, what it connects the bottom plate to, gate level when on
SWITCHES = (("refp", "pfet_01v8", "vrefp", 0.0), ("refn", "nfet_01v8", "vrefn", "vdd"),
            ("mid_n", "nfet_01v8", "vcm", "vdd"), ("mid_p", "pfet_01v8", "vcm", 0.0))
CDAC_KEYS = ("bits", "full_scale_v", "vrefp", "vrefn", "track_ns", "noise_temp", "dnl_3sigma_lsb", "aim",
             "wiring_unit_ff", "wiring_trunk_ff", "noise_share", "logic_ns", "settling_margin", "boost_share",
             "boost_rise_share")


class InputError(ValueError):
    pass


class RecordError(ValueError):
    pass


def evaluate(expression, **values):
    return eq.evaluate(expression, **values)


# specification input

def _number(value, where, positive=True):
    return inputs.number(value, where, InputError, positive)


def _table(source, name):
    return inputs.table(source, name, InputError)


def check_input(spec):
    """The values the CDAC is sized from, checked; an InputError names the key that is missing or wrong."""
    cdac = _table(spec, "cdac")
    for key in CDAC_KEYS:
        if key not in cdac:
            raise InputError(f"[cdac] {key} is missing")
    bits = cdac["bits"]
    if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= len(CAPACITORS):
        raise InputError(f"[cdac] bits must be a whole number from 1 to {len(CAPACITORS)}, not {bits!r}")
    found = {"bits": bits}
    for key in CDAC_KEYS[1:]:
        found[key] = _number(cdac[key], f"[cdac] {key}", positive=key != "noise_temp")
    if found["noise_temp"] <= -273.15:
        raise InputError(f"[cdac] noise_temp must lie above -273.15 C, not {found['noise_temp']:g}")
    if found["aim"] > 1:
        raise InputError(f"[cdac] aim is a share of the interface range, from 0 to 1, not {found['aim']:g}")
    for key in ("noise_share", "boost_share", "boost_rise_share"):
        if found[key] > 1 or (key != "noise_share" and found[key] >= 1):
            raise InputError(f"[cdac] {key} is a share, under 1, not {found[key]:g}")

    conditions = _table(spec, "conditions")
    for key in ("vdd", "vcm", "lsb_mv", "period_ns"):
        found[key] = _number(conditions.get(key), f"[conditions] {key}")
    interface = _table(spec, "interface")
    window = interface.get("cdac_pf")
    if not isinstance(window, list) or len(window) != 2:
        raise InputError(f"[interface] cdac_pf must give its least and greatest value, not {window!r}")
    found["cdac_pf"] = tuple(_number(value, "[interface] cdac_pf") for value in window)
    if found["cdac_pf"][0] >= found["cdac_pf"][1]:
        raise InputError("[interface] cdac_pf must give the least value first")
    found["sample_ns"] = _number(_table(spec, "phases").get("sample_ns"), "[phases] sample_ns")
    comparator = _table(spec, "comparator")
    found["decision_ns"] = _number(comparator.get("decision_ns"), "[comparator] decision_ns")
    budget = comparator.get("budget")
    if not isinstance(budget, dict):
        raise InputError("the specification input has no [comparator.budget]")
    found["settling_mv"] = _number(budget.get("settling_mv"), "[comparator.budget] settling_mv")

    # references
    if not found["vrefn"] < found["vcm"] < found["vrefp"] <= found["vdd"]:
        raise InputError(f"[cdac] vrefn {found['vrefn']:g} V and vrefp {found['vrefp']:g} V must lie on either side of "
                         f"[conditions] vcm {found['vcm']:g} V, inside the supply")
    if abs((found["vrefp"] - found["vcm"]) - (found["vcm"] - found["vrefn"])) > 1e-9:
        raise InputError(f"[cdac] vrefp and vrefn must lie as far above [conditions] vcm as below it, not "
                         f"{found['vrefp'] - found['vcm']:g} V and {found['vcm'] - found['vrefn']:g} V")
    units = evaluate(UNITS, b=bits, V_REFP=found["vrefp"], V_REFN=found["vrefn"], FS=found["full_scale_v"])
    if abs(units - 2 ** bits) > 1e-6 * 2 ** bits:
        raise InputError(f"[cdac] vrefp, vrefn, full_scale_v and bits ask for {units:g} units, which is no binary "
                         f"array of {bits} bits ({2 ** bits} units); the reference span must be half the full scale")
    found["units"] = 2 ** bits

    # timing
    slot = (found["period_ns"] - found["sample_ns"] - found["track_ns"]) / bits
    found["slot_ns"] = slot
    found["settle_ns"] = slot - found["decision_ns"] - found["logic_ns"]
    if found["settle_ns"] <= EDGE_NS:
        raise InputError(f"a decision slot of {slot:.3f} ns leaves no time to settle after [comparator] decision_ns "
                         f"and [cdac] logic_ns")
    return found


def capacitor_units(bits):
    """Units of C_1 to C_bits and of the termination unit."""
    return [2 ** (bits - index) for index in range(1, bits + 1)] + [1]


def capacitors(bits):
    return CAPACITORS[:bits]


def kt(temp):
    return eq.BOLTZMANN * (temp + 273.15)


# unit capacitor

class Unit:
    """The unit's side from the three bounds, given the parasitics on the top plate."""

    def __init__(self, values, comparator_ff, coefficient):
        self.values, self.comparator_ff = values, comparator_ff
        self.density, self.growth = eq.mim_density()
        self.coefficient = coefficient / 100  # sw_mm_cmim in um
        self.units = values["units"]
        self.wiring_ff = self.units * values["wiring_unit_ff"] + values["wiring_trunk_ff"]

    def value(self, side):
        return eq.mim_value_ff(side, self.density, self.growth)

    def top_ff(self, side, switch_ff):
        return evaluate(TOP, N=self.units, C_u=self.value(side), C_w=self.wiring_ff, C_sw=switch_ff,
                        C_cmp=self.comparator_ff)

    def sigma(self, side):
        return evaluate(UNIT_SIGMA, A_C=self.coefficient, W=side, L=side, dw=self.growth)

    def dnl_sigma(self, side, top_ff):
        """sigma of the MSB-transition DNL in fine LSB, with the references set to the span that absorbs the
        attenuation, so that the parasitics do not dilute it."""
        unit = self.value(side)
        span = evaluate(SPAN, FS=self.values["full_scale_v"], C_top=top_ff, N=self.units, C_u=unit)
        return evaluate(DNL, V_span=span, N=self.units, sigma_u=self.sigma(side), C_u=unit, C_top=top_ff,
                        V_LSB=self.values["lsb_mv"] * 1e-3)

    def noise_limit_uv(self):
        """Least differential sampled noise allowed: a share of the quantisation noise of the fine LSB."""
        return self.values["noise_share"] * self.values["lsb_mv"] * 1e3 / math.sqrt(12)

    def side(self, switch_ff):
        """(side, lines, binding bound)."""
        values = self.values
        low, high = (value * 1e3 for value in values["cdac_pf"])
        fixed = self.wiring_ff + switch_ff + self.comparator_ff
        lines = []

        # (a) aim inside the interface range
        aim = low + values["aim"] * (high - low)
        wanted_unit = (aim - fixed) / self.units
        if wanted_unit <= 0:
            raise eq.Infeasible("cdac_pf", "C_top", f"the wiring ({self.wiring_ff:.1f} fF), the sampling gate "
                                f"({switch_ff:.1f} fF) and the comparator ({self.comparator_ff:g} fF) alone take "
                                f"{fixed:.1f} fF, past the aim of {aim:.1f} fF")
        wanted, aimed = eq.mim_side(wanted_unit, self.density, self.growth, up=False)
        lines.append(f"unit for C_top {aim:.1f} fF ({values['aim']:g} of [{low:g}, {high:g}] fF): wanted "
                     f"{wanted_unit:.3f} fF (side {wanted:.4f} um), nearest side {aimed:g} um")

        # (b) kT/C at noise_temp
        limit = self.noise_limit_uv() * 1e-6
        least_top = 2 * kt(values["noise_temp"]) / limit ** 2 * 1e15
        noise_unit = (least_top - fixed) / self.units
        noise_side = eq.mim_side(max(noise_unit, 1e-6), self.density, self.growth)[1]
        lines.append(f"unit for kT/C: C_top at least {least_top:.1f} fF for {limit * 1e6:.1f} uV differential at "
                     f"{values['noise_temp']:g} C, least side {noise_side:g} um")

        # (c) matching of the MSB transition; with the references absorbing the attenuation sigma_DNL depends on
        # sigma_u alone, so the least unit area follows directly
        least_sigma = values["dnl_3sigma_lsb"] / 3
        span_per_top = values["full_scale_v"] / 2 / self.units  # V_span C_u / C_top, the parasitics cancel
        sigma_needed = least_sigma * values["lsb_mv"] * 1e-3 / (math.sqrt(2) * math.sqrt(self.units - 1) * span_per_top)
        area = (self.coefficient / sigma_needed) ** 2
        match_unit = self.density * 1e15 * area
        match_wanted, match_side = eq.mim_side(match_unit, self.density, self.growth)
        lines.append(f"unit for the MSB transition: sigma_u at most {sigma_needed * 100:.4f} %, "
                     f"{match_unit:.3f} fF (side {match_wanted:.4f} um), least side {match_side:g} um")

        sides = {"cdac_pf": aimed, "noise_share": noise_side, "dnl_3sigma_lsb": match_side}
        binding = max(sides, key=lambda key: (sides[key], key == "cdac_pf"))
        side = sides[binding]
        top = self.top_ff(side, switch_ff)
        if top > high + 1e-9:
            equation = {"noise_share": "v_nd", "dnl_3sigma_lsb": "sigma_DNL", "cdac_pf": "C_top"}[binding]
            raise eq.Infeasible(binding, equation, f"the least unit side {side:g} um gives C_top {top:.1f} fF, past "
                                f"[interface] cdac_pf {high / 1e3:g} pF")
        if top < low - 1e-9:
            raise eq.Infeasible("cdac_pf", "C_top", f"the unit side {side:g} um gives C_top {top:.1f} fF, under "
                                f"[interface] cdac_pf {low / 1e3:g} pF")
        return side, lines, binding


# switches

def transistor(width, fingers, length=LENGTH):
    return {"width": round(width, 4), "length": length, "fingers": int(fingers)}


def _parts(transistors, folder, corner):
    try:
        return Devices({"transistor": transistors}, folder, *corner)
    except PredictionError as error:
        raise PredictionError(f"CDAC: {error}") from None


# bootstrapped sampling switch

# record name, device, drain, gate, source, bulk; the capitalised nodes other than ports are the cell's own
# In both phases every |V_GS|, |V_GD| and |V_DS| stays within VDD and GATE is never across one device to VSS: the
# pull-down is a cascode with its gate at VDD, and stack_hold holds its middle node at VDD while SAMPLE is high,
# since left at VDD - V_T (about 1.0 V at ss and -40 C) it would put 1.8 V across the cascode at the top input.
# The PMOS wells sit on BOOST_TOP, the highest node of the cell.
SWITCH_PARTS = (
    ("sample", "nfet_01v8", "TOP", "GATE", "VIN", "VSS"),
    ("bottom_input", "nfet_01v8", "BOOST_BOTTOM", "GATE", "VIN", "VSS"),
    ("bottom_ground", "nfet_01v8", "BOOST_BOTTOM", "SAMPLE_B", "VSS", "VSS"),
    ("top_charge", "pfet_01v8", "BOOST_TOP", "GATE", "VDD", "BOOST_TOP"),
    ("top_gate", "pfet_01v8", "GATE", "BOOST_CONTROL", "BOOST_TOP", "BOOST_TOP"),
    ("control_hold", "pfet_01v8", "BOOST_CONTROL", "SAMPLE", "VDD", "VDD"),
    ("control_start", "nfet_01v8", "BOOST_CONTROL", "SAMPLE", "BOOST_BOTTOM", "VSS"),
    ("control_follow", "nfet_01v8", "BOOST_CONTROL", "GATE", "BOOST_BOTTOM", "VSS"),
    ("gate_cascode", "nfet_01v8", "GATE", "VDD", "GATE_STACK", "VSS"),
    ("gate_ground", "nfet_01v8", "GATE_STACK", "SAMPLE_B", "VSS", "VSS"),
    ("stack_hold", "pfet_01v8", "GATE_STACK", "SAMPLE_B", "VDD", "VDD"),
)
SWITCH_NAMES = tuple(entry[0] for entry in SWITCH_PARTS)
DEVICE = {entry[0]: entry[1] for entry in SWITCH_PARTS}
# the parts that carry the boost up when SAMPLE rises, all of one size
RISE_PARTS = ("bottom_input", "top_gate", "control_start", "control_follow")
# the boost counts as up once it is within this share of its level
BOOST_SETTLED = 0.01
BITS_TRACKED = 10


class Extended:
    """Figures of the switch's parts from the tables, past their sweep where the boosted gate takes them. Above
    the last V_SB point (0.9 V) an NMOS is looked up there with V_GS lowered by the rise of V_T, which a fit of
    the tables' V_T over V_SB carries on (V_T0 + gamma (sqrt(phi + V_SB) - sqrt(phi))). Above the last V_GS point
    the current goes on along that point's g_m. Capacitances are held at the edge."""

    def __init__(self, parts):
        self.parts = parts
        self.fits = {}
        self.vsb_edge = float(grid.VSB[-1])
        self.vgs_edge = float(grid.VGS[-1])

    def fit(self, device, name):
        if (device, name) not in self.fits:
            vds = float(grid.VDS[1])
            points = np.array(grid.VSB, dtype=float)
            found = [self.parts.figure(device, name, "vth", self.vgs_edge, vds, float(vsb)) for vsb in points]
            try:
                self.fits[(device, name)] = curve_fit(threshold, points, np.array(found), p0=(0.3, 0.5, 0.7),
                                                      bounds=([-2.0, 0.0, 0.05], [2.0, 3.0, 3.0]))[0]
            except (RuntimeError, ValueError) as error:
                raise PredictionError(f"CDAC: no body-effect fit of {name}'s V_T ({error})") from None
        return self.fits[(device, name)]

    def shifted(self, device, name, vgs, vsb):
        """(V_GS, V_SB) inside the sweep that stand for the bias given."""
        if vsb <= self.vsb_edge:
            return vgs, max(vsb, 0.0)
        fit = self.fit(device, name)
        return vgs - (threshold(vsb, *fit) - threshold(self.vsb_edge, *fit)), self.vsb_edge

    def current(self, device, name, vgs, vds, vsb):
        vgs, vsb = self.shifted(device, name, vgs, vsb)
        vds = min(max(vds, 0.0), float(grid.VDS[-1]))
        if vgs <= 0 or vds <= 0:
            return 0.0
        try:
            if vgs <= self.vgs_edge:
                return self.parts.figure(device, name, "id", vgs, vds, vsb)
            return (self.parts.figure(device, name, "id", self.vgs_edge, vds, vsb)
                    + self.parts.figure(device, name, "gm", self.vgs_edge, vds, vsb) * (vgs - self.vgs_edge))
        except PredictionError:
            # below threshold the table's current can round to zero, where the look-up refuses it
            return 0.0

    def resistance(self, device, name, vgs, vsb):
        """R_on at the terminals, V_DS over I_D at the first V_DS step; the kit's series resistors are in it."""
        vds = float(grid.VDS[1])
        current = self.current(device, name, vgs, vds, vsb)
        if current <= 0:
            raise PredictionError(f"CDAC: {name} does not conduct at V_GS {vgs:.3f} V, V_SB {vsb:.3f} V")
        return vds / current

    def capacitance(self, device, name, quantity, vgs, vds, vsb):
        """A terminal capacitance in fF, biases held inside the sweep."""
        vgs, vsb = self.shifted(device, name, vgs, vsb)
        vgs = min(max(vgs, 0.0), self.vgs_edge)
        vds = min(max(vds, float(grid.VDS[1])), float(grid.VDS[-1]))
        return self.parts.figure(device, name, quantity, vgs, vds, vsb) * 1e15


def threshold(vsb, base, gamma, phi):
    return base + gamma * np.sqrt(phi + vsb)


def input_levels(values, step=LEVEL_STEP):
    low, high = values["vcm"] - values["full_scale_v"] / 4, values["vcm"] + values["full_scale_v"] / 4
    count = int(round((high - low) / step))
    return [low + (high - low) * index / count for index in range(count + 1)]


def switch_nodes(ext, transistors, values, boost, level):
    """Capacitances (fF) of the boost's nodes while SAMPLE is high with the input at level: the gate with the
    boost capacitor's top (GATE), the boost capacitor's bottom (BOOST_BOTTOM) and the top PMOS's gate
    (BOOST_CONTROL). The PMOS wells sit on BOOST_TOP, so their junctions there add nothing."""
    vdd, small = values["vdd"], float(grid.VDS[1])
    gate = level + boost
    on = {name: ext.capacitance(DEVICE[name], name, "cgg", boost, small, level)
          for name in ("sample", "bottom_input", "control_follow")}
    node_gate = (sum(on.values())
                 + ext.capacitance("pfet_01v8", "top_charge", "cgg", 0.0, gate - vdd, 0.0)
                 + ext.capacitance("pfet_01v8", "top_gate", "cdd", boost, small, 0.0)
                 + ext.capacitance("nfet_01v8", "gate_cascode", "cdd", 0.0, gate - vdd, vdd))
    node_bottom = (ext.capacitance("nfet_01v8", "bottom_input", "cdd", boost, small, level)
                   + ext.capacitance("nfet_01v8", "bottom_ground", "cdd", 0.0, level, 0.0)
                   + ext.capacitance("nfet_01v8", "control_start", "cdd", 0.0, small, level)
                   + ext.capacitance("nfet_01v8", "control_follow", "cdd", boost, small, level))
    node_control = (ext.capacitance("pfet_01v8", "top_gate", "cgg", boost, small, 0.0)
                    + ext.capacitance("pfet_01v8", "control_hold", "cdd", 0.0, vdd - level, 0.0)
                    + ext.capacitance("nfet_01v8", "control_start", "cdd", 0.0, small, level)
                    + ext.capacitance("nfet_01v8", "control_follow", "cdd", boost, small, level))
    return {"gate": node_gate, "bottom": node_bottom, "control": node_control}


def boost_level(boost_ff, gate_ff, vdd):
    return evaluate(BOOST, V_DD=vdd, C_B=boost_ff, C_G=gate_ff)


def boost_at(ext, transistors, boost_ff, values, level):
    """Gate boost (V) over the input at level, from the charge that C_B gives up as its top plate and the gate rise
    from VSS to the input plus the boost. The gates whose channels sit at the input take their overlap over the
    whole rise and their channel charge over the boost alone; the rest of the gate's capacitance, which is
    returned to fixed nodes, takes the whole rise. This is why the boost falls as the input rises, by about
    C_fixed / (C_B + C_G) of it, which VDD C_B / (C_B + C_G) leaves out."""
    vdd, small = values["vdd"], float(grid.VDS[1])
    steps = np.linspace(0.0, vdd, 19)
    fixed = (ext.capacitance("pfet_01v8", "top_charge", "cgg", 0.0, level + values["boost_share"] * vdd - vdd, 0.0)
             + ext.capacitance("nfet_01v8", "gate_cascode", "cdd", 0.0, level + values["boost_share"] * vdd - vdd, vdd))
    channel = np.zeros(len(steps))
    for name in ("sample", "bottom_input", "control_follow"):
        curve = np.array([ext.capacitance("nfet_01v8", name, "cgg", vgs, small, level) for vgs in steps])
        fixed += curve[0]
        channel += curve - curve[0]
    taken = np.concatenate([[0.0], np.cumsum((channel[1:] + channel[:-1]) / 2 * np.diff(steps))])

    def balance(boost):
        return boost_ff * (vdd - boost) - fixed * (level + boost) - np.interp(boost, steps, taken)

    if balance(0.0) <= 0:
        raise PredictionError(f"CDAC: C_B ({boost_ff:.1f} fF) gives no boost at an input of {level:.3f} V")
    return float(brentq(balance, 0.0, vdd, xtol=1e-6))


class Switch:
    """Sizes of the bootstrapped switch at one unit and C_top. Every part is a row of L = 0.15 um fingers."""

    def __init__(self, values, folder):
        self.values, self.folder = values, folder
        self.density, self.growth = eq.mim_density()
        self.rise_ns = values["boost_rise_share"] * values["track_ns"]
        # the time constant of a boost node that settles within rise_ns
        self.node_tau = self.rise_ns * 1e-9 / math.log(1 / BOOST_SETTLED)

    def corner(self, transistors, corner):
        return Extended(_parts(transistors, self.folder, corner))

    def boost_ff(self, transistors):
        """C_B's value (fF) and side for a boost of boost_share VDD at tt and at ss and -40 C."""
        share = self.values["boost_share"]
        gate = max(switch_nodes(self.corner(transistors, corner), transistors, self.values,
                                share * self.values["vdd"], self.values["vcm"])["gate"] for corner in (NOMINAL, SLOW))
        wanted = gate * share / (1 - share)
        side = eq.mim_side(wanted, self.density, self.growth)[1]
        return eq.mim_value_ff(side, self.density, self.growth), side, gate

    def rise_tau(self, ext, transistors, boost_ff, boost, level):
        """Time constant (s) of the boost's rise: the input charges the boost capacitor's bottom and, through it,
        the gate, while the top PMOS's gate falls to the bottom plate."""
        nodes = switch_nodes(ext, transistors, self.values, boost, level)
        series = nodes["gate"] * boost_ff / (nodes["gate"] + boost_ff)
        vdd = self.values["vdd"]
        input_ohm = ext.resistance("nfet_01v8", "bottom_input", boost, level)
        top_ohm = ext.resistance("pfet_01v8", "top_gate", boost, 0.0)
        control_ohm = ext.resistance("nfet_01v8", "control_start", vdd, 0.0)
        return (input_ohm * (nodes["bottom"] + series) + top_ohm * series + control_ohm * nodes["control"]) * 1e-15

    def hold_taus(self, ext, transistors, boost_ff, boost, level):
        """Time constants (s) of the hold side: the gate pulled down through the cascode, the bottom plate to
        VSS, the top PMOS's gate to VDD, and C_B recharged."""
        nodes = switch_nodes(ext, transistors, self.values, boost, level)
        series = nodes["gate"] * boost_ff / (nodes["gate"] + boost_ff)
        vdd = self.values["vdd"]
        resistance = {name: ext.resistance(DEVICE[name], name, vdd, 0.0)
                      for name in ("gate_cascode", "gate_ground", "bottom_ground", "control_hold", "top_charge")}
        return {"gate_cascode": (resistance["gate_cascode"] + resistance["gate_ground"]) * nodes["gate"] * 1e-15,
                "gate_ground": (resistance["gate_cascode"] + resistance["gate_ground"]) * nodes["gate"] * 1e-15,
                "bottom_ground": resistance["bottom_ground"] * (nodes["bottom"] + series) * 1e-15,
                "control_hold": resistance["control_hold"] * nodes["control"] * 1e-15,
                "top_charge": resistance["top_charge"] * boost_ff * 1e-15}

    def hold_limit(self, name):
        if name == "top_charge":
            hold = (self.values["period_ns"] - self.values["track_ns"]) * 1e-9
            return hold / (BITS_TRACKED * math.log(2))
        return self.node_tau

    def helpers(self, transistors, boost_ff):
        """The rise parts, one size for all four, and each hold part: the least width of table finger widths
        (then more fingers of 5 um) that meets its time constant at ss and -40 C at the top of the range."""
        found = dict(transistors)
        level = max(input_levels(self.values))
        boost = self.values["boost_share"] * self.values["vdd"]
        for option in options():
            for name in RISE_PARTS:
                found[name] = option
            if self.rise_tau(self.corner(found, SLOW), found, boost_ff, boost, level) <= self.node_tau:
                break
        else:
            raise eq.Infeasible("boost_rise_share", "tau_r", f"{SWITCH_FINGERS_MAX} fingers of 5 um do not raise the "
                                f"boost within {self.rise_ns:g} ns")
        for name in ("gate_cascode", "bottom_ground", "control_hold", "top_charge"):
            for option in options():
                found[name] = option
                if name == "gate_cascode":
                    found["gate_ground"] = option
                tau = self.hold_taus(self.corner(found, SLOW), found, boost_ff, boost, level)[name]
                if tau <= self.hold_limit(name):
                    break
            else:
                raise eq.Infeasible("boost_rise_share", "tau_r", f"{SWITCH_FINGERS_MAX} fingers of 5 um of {name} "
                                    f"do not settle their node in time")
        found["stack_hold"] = transistor(grid.WIDTHS[0], 1)
        return found

    def sample(self, transistors, top_ff):
        """The least M_S whose R_on at ss and -40 C, at the boost that its C_B gives and at its worst input, lets the
        top plate settle to 10 bits in the tracking time left after the boost's rise. (part, R_on, level, boost)."""
        time = (self.values["track_ns"] - EDGE_NS - self.rise_ns) * 1e-9
        limit = time / (BITS_TRACKED * math.log(2)) / (top_ff * 1e-15)
        found = dict(transistors)
        for option in options():
            found["sample"] = option
            ext = self.corner(found, SLOW)
            boost_ff = self.boost_ff(found)[0]
            worst = max((ext.resistance("nfet_01v8", "sample", boost, level), level, boost)
                        for level in input_levels(self.values, SWITCH_LEVEL_STEP)
                        for boost in [boost_at(ext, found, boost_ff, self.values, level)])
            if worst[0] <= limit:
                return option, *worst
        raise eq.Infeasible("track_ns", "epsilon_s", f"{SWITCH_FINGERS_MAX} fingers of 5 um still leave R_on "
                            f"{worst[0]:.0f} ohm against {limit:.0f} ohm for {top_ff:.0f} fF at ss and -40 C")


def options():
    """One finger of each table width, then more fingers of the widest."""
    yield from (transistor(width, 1) for width in grid.WIDTHS)
    yield from (transistor(grid.WIDTHS[-1], count) for count in range(2, SWITCH_FINGERS_MAX + 1))


def switch_top_ff(transistors, values, folder, corner=NOMINAL):
    """Capacitance of the sampling switch, off, on the top plate (M_S's drain)."""
    parts = _parts(transistors, folder, corner)
    return parts.figure("nfet_01v8", "sample", "cdd", 0.0, values["vcm"], 0.0) * 1e15


def on_bias(kind, levels):
    """(V_GS, V_SB) magnitudes of an on bottom-plate switch with both terminals at its source."""
    _, device, source, gate = next(entry for entry in SWITCHES if entry[0] == kind)
    vdd, level = levels["vdd"], levels[source]
    gate = vdd if gate == "vdd" else gate
    if device == "nfet_01v8":
        return gate - level, level
    return level - gate, vdd - level


def switch_conductance(parts, kind, name, levels):
    device = next(entry[1] for entry in SWITCHES if entry[0] == kind)
    vgs, vsb = on_bias(kind, levels)
    return parts.figure(device, name, "gds", vgs, float(grid.VDS[1]), vsb)


def compensated(values, top_ff, unit_ff):
    span = evaluate(SPAN, FS=values["full_scale_v"], C_top=top_ff, N=values["units"], C_u=unit_ff)
    return {"vdd": values["vdd"], "vcm": values["vcm"], "vrefp": values["vcm"] + span / 2,
            "vrefn": values["vcm"] - span / 2}


def bottom_time_constant(values):
    """tau_b of every bottom plate (s): the largest step (FS/4 at the top plates, differential) left at the
    settling target after the settling time of a slot."""
    target = values["settling_mv"] / values["settling_margin"] * 1e-3
    return values["settle_ns"] * 1e-9 / math.log(values["full_scale_v"] / 4 / target)


def bottom_switches(values, unit_ff, levels, folder):
    """Each switch of each capacitor: the least total width (then the fewest fingers) of table finger widths at
    L = 0.15 um whose R_on at ss and -40 C times the capacitor is at most tau_b. The VCM gate's PMOS has the
    NMOS's fingers and finger width, and the pair's conductance counts both."""
    tau = bottom_time_constant(values)
    single = {}
    for width in grid.WIDTHS:
        one = {kind: transistor(width, 1) for kind, *_ in SWITCHES}
        parts = _parts(one, folder, SLOW)
        single[width] = {kind: switch_conductance(parts, kind, kind, levels) for kind, *_ in SWITCHES}
    found = {}
    for name, units in zip(capacitors(values["bits"]), capacitor_units(values["bits"])[:-1]):
        limit = tau / (units * unit_ff * 1e-15)
        for kinds in (("refp",), ("refn",), ("mid_n", "mid_p")):
            options = []
            for width in grid.WIDTHS:
                conductance = sum(single[width][kind] for kind in kinds)
                fingers = max(1, math.ceil(1 / (limit * conductance) - 1e-9))
                if fingers <= SWITCH_FINGERS_MAX:
                    options.append((fingers * width, fingers, width))
            if not options:
                raise eq.Infeasible("settling_mv", "epsilon_b", f"{SWITCH_FINGERS_MAX} fingers of {kinds[0]} do not "
                                    f"reach {limit:.0f} ohm for {name} at ss and -40 C")
            _, fingers, width = min(options)
            for kind in kinds:
                found[f"{kind}_{name[1:]}"] = transistor(width, fingers)
    return found, tau


# settling of the largest step

# C_1's VCM gate opens this long before its reference switch closes, middle to middle of the edges in
# benches/cdac/settling.sp
BREAK_NS = 0.1
# the gates swing in tens of picoseconds, faster than a plate follows, so each side takes half the channel
CHANNEL_SHARE = 0.5


def _currents(parts, device, name, gate, source, vdd, voltages):
    """Current (A) into a node at each voltage from a switch whose other terminal sits at source."""
    found = np.zeros(len(voltages))
    for index, voltage in enumerate(voltages):
        high, low = max(voltage, source), min(voltage, source)
        vds = high - low
        if vds < 1e-6:
            continue
        if device == "nfet_01v8":
            vgs, vsb = gate - low, low
        else:
            vgs, vsb = high - gate, vdd - high
        if vgs <= 0:
            continue
        try:
            current = parts.figure(device, name, "id", vgs, vds, vsb)
        except PredictionError:
            # below threshold the table's current can round to zero, where the look-up refuses it
            current = 0.0
        found[index] = current if voltage < source else -current
    return found


def bottom_ff(parts, suffix, levels, moving, side):
    """Drain capacitance (fF) of a bottom plate's four switches. A plate that holds VCM has its VCM gate on and
    its reference switches off. The plate that moves has its VCM gate off and the reference switch of its side
    (VREFP on P, VREFN on N) on, all taken half way through the swing."""
    vdd, vcm = levels["vdd"], levels["vcm"]
    small = float(grid.VDS[1])
    if not moving:
        return (parts.figure("pfet_01v8", f"refp_{suffix}", "cdd", 0.0, levels["vrefp"] - vcm, vdd - levels["vrefp"])
                + parts.figure("nfet_01v8", f"refn_{suffix}", "cdd", 0.0, vcm - levels["vrefn"], levels["vrefn"])
                + parts.figure("nfet_01v8", f"mid_n_{suffix}", "cdd", vdd - vcm, small, vcm)
                + parts.figure("pfet_01v8", f"mid_p_{suffix}", "cdd", vcm, small, vdd - vcm)) * 1e15
    target = levels["vrefp"] if side == "p" else levels["vrefn"]
    plate = (vcm + target) / 2
    off_mid = (parts.figure("nfet_01v8", f"mid_n_{suffix}", "cdd", 0.0, abs(plate - vcm), min(plate, vcm))
               + parts.figure("pfet_01v8", f"mid_p_{suffix}", "cdd", 0.0, abs(plate - vcm), vdd - max(plate, vcm)))
    if side == "p":
        on = parts.figure("pfet_01v8", f"refp_{suffix}", "cdd", levels["vrefp"], levels["vrefp"] - plate,
                          vdd - levels["vrefp"])
        off = parts.figure("nfet_01v8", f"refn_{suffix}", "cdd", 0.0, plate - levels["vrefn"], levels["vrefn"])
    else:
        on = parts.figure("nfet_01v8", f"refn_{suffix}", "cdd", vdd - levels["vrefn"], plate - levels["vrefn"],
                          levels["vrefn"])
        off = parts.figure("pfet_01v8", f"refp_{suffix}", "cdd", 0.0, levels["vrefp"] - plate, vdd - levels["vrefp"])
    return (off_mid + on + off) * 1e15


def edge_charge(parts, kind, name, levels, closing):
    """Charge (C) that the gate edge of a bottom-plate switch leaves on its plate: the overlap (the tables' C_gd
    with the gate off) over the rail-to-rail swing, and CHANNEL_SHARE of the channel charge, which the switch
    gives up as it opens and draws from both sides as it closes. The channel charge is Devices.channel integrated
    from V_GS = 0 to the switch's on bias. A falling gate pulls the plate down, so an NMOS that opens or a PMOS
    that closes gives a negative charge."""
    device = next(entry[1] for entry in SWITCHES if entry[0] == kind)
    vgs, vsb = on_bias(kind, levels)
    steps = np.linspace(0.0, vgs, max(2, math.ceil(vgs / LEVEL_STEP) + 1))
    channel = np.trapezoid([parts.channel(device, name, point, vsb) for point in steps], steps)
    overlap = parts.figure(device, name, "cgd", 0.0, float(grid.VDS[1]), vsb) * 1e15 * levels["vdd"]
    rising = (device == "nfet_01v8") == closing
    return (overlap + CHANNEL_SHARE * float(channel)) * 1e-15 * (1.0 if rising else -1.0)


def settling(record, top_parasitic_ff, levels, folder, corner=SLOW, say=None):
    """Step left on each top plate (V) and differentially (mV) at the end of the settling time after C_1 moves
    from VCM to VREFP on one side and to VREFN on the other, from a network of the top plate, the seven bottom
    plates and their switches. C_1's VCM gate opens BREAK_NS before its reference switch closes. The charge of
    its two gate edges kicks C_1's plate, and the top plate with it, and while C_1's plate floats the VCM gates
    of the other plates pull the top plate back. The reference switch then adds the charge of its own edge and
    carries the tables' current at every voltage, as do the VCM gates that hold the other plates. The
    termination unit's bottom plate is VCM."""
    unit = record["unit"]["value_ff"] * 1e-15
    names = capacitors(record["conditions"]["bits"])
    units = [record["units"][name] for name in names]
    transistors = record["transistor"]
    parts = _parts(transistors, folder, corner)
    vdd, vcm = levels["vdd"], levels["vcm"]
    count = len(units) + 1

    # capacitance matrix: top plate first, then the bottom plates with their switches' drain sides as they are
    # during the step: C_1's VCM gate off and one reference switch on, the other plates on their VCM gates
    matrix = np.zeros((count, count))
    matrix[0, 0] = top_parasitic_ff * 1e-15 + record["units"]["termination"] * unit
    bottoms = []
    for index, (name, size) in enumerate(zip(names, units), start=1):
        value = size * unit
        matrix[0, 0] += value
        matrix[0, index] = matrix[index, 0] = -value
        bottoms.append([bottom_ff(parts, name[1:], levels, index == 1, side) for side in ("p", "n")])
        matrix[index, index] = value
    inverse = {}
    for column, side in enumerate(("p", "n")):
        sided = matrix.copy()
        for index in range(1, count):
            sided[index, index] += bottoms[index - 1][column] * 1e-15
        inverse[side] = np.linalg.inv(sided)

    # charges of C_1's switch edges
    first = names[0][1:]
    opening = sum(edge_charge(parts, kind, f"{kind}_{first}", levels, False) for kind in ("mid_n", "mid_p"))
    closing = {side: edge_charge(parts, f"ref{side}", f"ref{side}_{first}", levels, True) for side in ("p", "n")}

    # the held plates move a few tens of millivolts, and below VCM every point of their curve is a V_SB of its own
    near = np.arange(vcm - HELD_SWING, vcm + HELD_SWING + 1e-9, 0.005)
    holding = [_currents(parts, "nfet_01v8", f"mid_n_{name[1:]}", vdd, vcm, vdd, near)
               + _currents(parts, "pfet_01v8", f"mid_p_{name[1:]}", 0.0, vcm, vdd, near) for name in names]

    def solved(side, start, duration, moving=None):
        def slope(_, state):
            injected = np.zeros(count)
            if moving is not None:
                injected[1] = np.interp(state[1], *moving)
            for index in range(2, count):
                injected[index] = np.interp(state[index], near, holding[index - 1])
            return inverse[side] @ injected

        found = solve_ivp(slope, (0.0, duration), start, method="Radau", rtol=1e-9, atol=1e-12)
        if not found.success:
            raise PredictionError(f"CDAC settling: the network did not solve ({found.message})")
        if np.abs(found.y[2:] - vcm).max() > HELD_SWING:
            raise PredictionError("CDAC settling: a held bottom plate left the range of its VCM gate's current curve")
        return found.y

    time = (record["timing"]["settle_ns"] - SWITCH_EDGE_NS / 2) * 1e-9
    left = {}
    for side, device, reference, gate in (("p", "pfet_01v8", levels["vrefp"], 0.0),
                                          ("n", "nfet_01v8", levels["vrefn"], vdd)):
        kick = np.zeros(count)
        kick[1] = opening
        floating = solved(side, np.full(count, vcm) + inverse[side] @ kick, BREAK_NS * 1e-9)
        kick[1] = closing[side]
        start = floating[:, -1] + inverse[side] @ kick

        # C_1's plate starts off VCM after the kicks, so its curve spans that start too
        low, high = min(reference, vcm, start[1]), max(reference, vcm, start[1])
        swing = np.arange(low - 0.05, high + 0.05 + 1e-9, 0.002)
        moving = _currents(parts, device, f"ref{side}_{first}", gate, reference, vdd, swing)
        states = solved(side, start, time, (swing, moving))
        if not swing[0] <= states[1].min() <= states[1].max() <= swing[-1]:
            raise PredictionError("CDAC settling: C_1's bottom plate left the range of its switch's current curve")
        final = vcm + (reference - vcm) * units[0] * unit / matrix[0, 0]
        left[side] = float(states[0, -1] - final)
    return {"left_p_v": left["p"], "left_n_v": left["n"], "differential_mv": abs(left["p"] - left["n"]) * 1e3,
            "bottom_ff": bottoms, "opening_c": opening, "closing_c": closing}


def tracking_noise(record, load_ff, levels, temp, boost, folder):
    """rms noise (V) of the top plate while it tracks, sqrt(kT (C^-1)_tt), with the sampling switch on and every
    bottom plate on its VCM gate. Every resistor of this network is at one temperature, so each node holds kT
    over the inverse of the capacitance matrix. The bottom plates see only their switches' drains to ground, so
    the top plate carries more than the kT/C_top it holds once the switch opens."""
    unit = record["unit"]["value_ff"] * 1e-15
    parts = _parts(record["transistor"], folder, ("tt", temp))
    vcm = levels["vcm"]
    switch = Extended(parts).capacitance("nfet_01v8", "sample", "cdd", boost, 0.0, vcm) * 1e-15
    names = capacitors(record["conditions"]["bits"])
    count = len(names) + 1
    matrix = np.zeros((count, count))
    matrix[0, 0] = switch + load_ff * 1e-15 + record["units"]["termination"] * unit
    for index, name in enumerate(names, start=1):
        value = record["units"][name] * unit
        matrix[0, 0] += value
        matrix[0, index] = matrix[index, 0] = -value
        matrix[index, index] = value + bottom_ff(parts, name[1:], levels, False, "p") * 1e-15
    return math.sqrt(kt(temp) * np.linalg.inv(matrix)[0, 0])


def tracking(record, top_parasitic_ff, levels, values, folder, corner=SLOW):
    """Error (V) left on the top plate track_ns after SAMPLE rises, for the input's largest step, up from the
    bottom of the range to its top with the top plate holding the bottom. The gate rises as exp(-t/tau_r) from
    the middle of SAMPLE's edge to the input plus the boost. The top plate is a network with every bottom plate
    on its VCM gate, and M_S carries the tables' current at each gate and top-plate voltage."""
    transistors = record["transistor"]
    ext = Extended(_parts(transistors, folder, corner))
    levels_in = input_levels(values)
    low, high = levels_in[0], levels_in[-1]
    boost = boost_at(ext, transistors, record["boost"]["value_ff"], values, high)
    switch = Switch(values, folder)
    rise = switch.rise_tau(ext, transistors, record["boost"]["value_ff"], boost, high)

    unit = record["unit"]["value_ff"] * 1e-15
    names = capacitors(record["conditions"]["bits"])
    count = len(names) + 1
    matrix = np.zeros((count, count))
    matrix[0, 0] = top_parasitic_ff * 1e-15 + record["units"]["termination"] * unit
    parts = ext.parts
    for index, name in enumerate(names, start=1):
        value = record["units"][name] * unit
        matrix[0, 0] += value
        matrix[0, index] = matrix[index, 0] = -value
        matrix[index, index] = value + bottom_ff(parts, name[1:], levels, False, "p") * 1e-15
    inverse = np.linalg.inv(matrix)
    # the step reaches the bottom plates faster than their VCM gates hold them
    vdd, vcm = levels["vdd"], levels["vcm"]
    swing = high - low
    near = np.arange(vcm - swing, vcm + swing + 1e-9, 0.01)
    holding = [_currents(parts, "nfet_01v8", f"mid_n_{name[1:]}", vdd, vcm, vdd, near)
               + _currents(parts, "pfet_01v8", f"mid_p_{name[1:]}", 0.0, vcm, vdd, near) for name in names]

    # M_S's current into the top plate on a grid of gate and top-plate voltages
    final = high + boost
    plate = np.arange(low - 0.02, high + 0.01 + 1e-9, 0.01)
    gates = np.linspace(0.0, final, 25)
    current = np.zeros((len(gates), len(plate)))
    for row, gate in enumerate(gates):
        for column, voltage in enumerate(plate):
            if voltage <= high:
                current[row, column] = ext.current("nfet_01v8", "sample", gate - voltage, high - voltage, voltage)
            else:
                current[row, column] = -ext.current("nfet_01v8", "sample", gate - high, voltage - high, high)
    into = RegularGridInterpolator((gates, plate), current)

    def slope(time, state):
        gate = final * (1 - math.exp(-max(time - EDGE_NS / 2 * 1e-9, 0.0) / rise))
        injected = np.zeros(count)
        injected[0] = into((gate, min(max(state[0], plate[0]), plate[-1])))
        for index in range(1, count):
            injected[index] = np.interp(state[index], near, holding[index - 1])
        return inverse @ injected

    start = np.concatenate([[low], np.full(count - 1, vcm)])
    time = (values["track_ns"] - EDGE_NS / 2) * 1e-9
    solved = solve_ivp(slope, (0.0, time), start, method="Radau", rtol=1e-7, atol=1e-10)
    if not solved.success:
        raise PredictionError(f"CDAC tracking: the network did not solve ({solved.message})")
    if np.abs(solved.y[1:] - vcm).max() > swing:
        raise PredictionError("CDAC tracking: a bottom plate left the range of its VCM gate's current curve")
    return {"left_v": float(high - solved.y[0, -1]), "low_v": low, "high_v": high, "boost_v": boost,
            "rise_s": rise}


def injection(record, top_ff, values, level, folder, corner=NOMINAL):
    """Step (V) on the top plate as SAMPLE falls with the input at level: the charge that the gate's fall moves
    through M_S's gate-drain capacitance, integrated from the boosted gate down to VSS. The gate falls in tens of
    picoseconds, far faster than R_on C_top, so the channel's charge goes to both sides and the overlap's
    coupling to the top plate is whole."""
    ext = Extended(_parts(record["transistor"], folder, corner))
    boost = boost_at(ext, record["transistor"], record["boost"]["value_ff"], values, level)
    small = float(grid.VDS[1])
    steps = np.linspace(0.0, boost, 37)
    coupled = [ext.capacitance("nfet_01v8", "sample", "cgd", vgs, small, level) for vgs in steps]
    charge = np.trapezoid(coupled, steps) + coupled[0] * level
    return -float(charge) / top_ff


# the whole sizing

def size(spec, comparator_input_ff, folder=tables.FOLDER):
    """{"record": dict, "predicted": dict, "lines": [wanted against drawn]}."""
    values = check_input(spec)
    comparator_ff = _number(comparator_input_ff, "the comparator's input capacitance (fF)")
    try:
        _, _, coefficient, _ = lookup.mismatch(folder)
    except TableError as error:
        raise PredictionError(f"mismatch table: {error}") from None
    unit = Unit(values, comparator_ff, coefficient)
    switch = Switch(values, folder)

    parts = {name: transistor(grid.WIDTHS[0], 1) for name in SWITCH_NAMES}
    switch_ff, seen = 0.0, []
    for _ in range(PASSES):
        side, unit_lines, binding = unit.side(switch_ff)
        top_ff = unit.top_ff(side, switch_ff)
        boost_ff, boost_side, gate_ff = switch.boost_ff(parts)
        parts = switch.helpers(parts, boost_ff)
        parts["sample"], resistance, worst, boost = switch.sample(parts, top_ff)
        switch_ff = switch_top_ff(parts, values, folder)
        state = (side, boost_side, tuple((name, tuple(sorted(parts[name].items()))) for name in SWITCH_NAMES))
        if state in seen:
            break
        seen.append(state)
    else:
        raise eq.Infeasible("cdac_pf", "C_top", f"the unit and the sampling switch did not settle in {PASSES} passes")
    # the unit, C_B and the switch of the last pass must hold each other, which a cycle of two passes would not
    side, unit_lines, binding = unit.side(switch_ff)
    top_ff = unit.top_ff(side, switch_ff)
    unit_ff = unit.value(side)
    boost_ff, boost_side, gate_ff = switch.boost_ff(parts)
    again = switch.helpers(parts, boost_ff)
    again["sample"] = switch.sample(again, top_ff)[0]
    if again != parts or (side, boost_side) != state[:2]:
        raise eq.Infeasible("cdac_pf", "C_top", "the unit and the sampling switch alternate between two sizes")

    lines = list(unit_lines)
    lines.append(f"unit drawn: {side:g} x {side:g} um, {unit_ff:.3f} fF ({binding} binds)")
    time = (values["track_ns"] - EDGE_NS - switch.rise_ns) * 1e-9
    left = evaluate(SAMPLE_LEFT, t_track=time, R_on=resistance, C_top=top_ff * 1e-15)
    sample = parts["sample"]
    lines.append(f"boost capacitor: {boost_side:g} x {boost_side:g} um, {boost_ff:.1f} fF against {gate_ff:.1f} fF on "
                 f"the gate, a boost of at least {values['boost_share']:g} VDD")
    lines.append(f"sampling switch: M_S {sample['fingers']} x {sample['width']:g}/{LENGTH:g} um, R_on "
                 f"{resistance:.0f} ohm at {worst:.3f} V (worst of {input_levels(values)[0]:g} to "
                 f"{input_levels(values)[-1]:g} V) with a boost of {boost:.3f} V at ss and -40 C, leaves {left:.2e} of "
                 f"a step after {time * 1e9:.2f} ns (at most 2^-{BITS_TRACKED})")
    lines.append(f"boost parts, each rising node within {switch.rise_ns:g} ns (tau {switch.node_tau * 1e9:.3f} ns): "
                 + ", ".join(f"{name} {parts[name]['fingers']} x {parts[name]['width']:g}" for name in SWITCH_NAMES[1:]))

    levels = compensated(values, top_ff, unit_ff)
    switches, tau = bottom_switches(values, unit_ff, levels, folder)
    lines.append(f"bottom-plate switches: R_on C_k at most {tau * 1e9:.3f} ns at ss and -40 C for every capacitor "
                 f"(slot {values['slot_ns']:.3f} ns less {values['decision_ns']:g} ns of decision and "
                 f"{values['logic_ns']:g} ns of logic leaves {values['settle_ns']:.3f} ns)")
    for name in capacitors(values["bits"]):
        kinds = {kind: switches[f"{kind}_{name[1:]}"] for kind, *_ in SWITCHES}
        lines.append(f"  {name}: " + ", ".join(f"{kind} {part['fingers']} x {part['width']:g}/{LENGTH:g} um"
                                               for kind, part in kinds.items()))

    record = {
        "conditions": {"vdd": values["vdd"], "vcm": values["vcm"], "vrefp": values["vrefp"], "vrefn": values["vrefn"],
                       "bits": values["bits"], "lsb_mv": values["lsb_mv"]},
        "timing": {"track_ns": values["track_ns"], "settle_ns": round(values["settle_ns"], 4)},
        "unit": {"width": side, "length": side, "value_ff": round(unit_ff, 3)},
        "units": {**dict(zip(CAPACITORS, capacitor_units(values["bits"])[:-1])), "termination": 1},
        "boost": {"width": boost_side, "length": boost_side, "value_ff": round(boost_ff, 3)},
        "transistor": {**parts, **switches},
    }
    predicted = predict(record, values, comparator_ff, unit, folder)
    lines.append(f"C_top {predicted['top_plate_ff']:.1f} fF (array {predicted['array_ff']:.1f}, sampling switch "
                 f"{predicted['switch_top_ff']:.1f}, wiring {predicted['wiring_ff']:.1f}, comparator "
                 f"{predicted['comparator_input_ff']:g}), inside {list(values['cdac_pf'])} pF")
    lines.append(f"reference span that absorbs the attenuation: {predicted['reference_span_v']:.4f} V "
                 f"(VREFP {levels['vrefp']:.4f} V, VREFN {levels['vrefn']:.4f} V)")
    lines.append(f"tracking at ss and -40 C: tau {predicted['tracking_tau_ns']:.3f} ns at {worst:.3f} V, the step from "
                 f"{predicted['input_low_v']:g} to {predicted['input_high_v']:g} V leaves "
                 f"{predicted['tracking_error_mv']:.4f} mV after {values['track_ns']:g} ns "
                 f"({predicted['tracking_error_mv'] / ((predicted['input_high_v'] - predicted['input_low_v']) * 1e3):.2e}"
                 f" of it)")
    lines.append(f"injection as SAMPLE falls at tt and 27 C: {predicted['injection_mv']:.3f} mV at VCM, "
                 f"{predicted['injection_low_mv']:.3f} and {predicted['injection_high_mv']:.3f} mV at the range's "
                 f"ends (spread {predicted['injection_spread_mv']:.3f} mV); boost {predicted['boost_v']:.3f} V at VCM")
    lines.append(f"sampled noise at {values['noise_temp']:g} C: {predicted['noise_uv']:.1f} uV a side, "
                 f"{predicted['noise_diff_uv']:.1f} uV differential (at most {unit.noise_limit_uv():.1f}); the top "
                 f"plate carries {predicted['track_noise_uv']:.1f} uV while it tracks")
    lines.append(f"MSB-transition DNL: sigma {predicted['dnl_sigma_lsb']:.4f} LSB, 3 sigma "
                 f"{predicted['dnl_3sigma_lsb']:.4f} LSB (at most {values['dnl_3sigma_lsb']:g})")
    fits = "fits" if predicted["settling_mv"] <= values["settling_mv"] else "does NOT fit"
    lines.append(f"settling of the largest step at ss and -40 C: {predicted['settling_mv']:.4f} mV differential "
                 f"after {values['settle_ns']:.3f} ns, {fits} the comparator budget of {values['settling_mv']:g} mV")
    return {"record": record, "predicted": predicted, "lines": lines}


def predict(record, values, comparator_ff, unit, folder):
    side = record["unit"]["width"]
    unit_ff = unit.value(side)
    transistors = record["transistor"]
    switch_ff = switch_top_ff(transistors, values, folder)
    top_ff = unit.top_ff(side, switch_ff)
    levels = compensated(values, top_ff, unit_ff)
    slow_ff = unit.wiring_ff + comparator_ff + switch_top_ff(transistors, values, folder, SLOW)
    settled = settling(record, slow_ff, levels, folder)
    tracked = tracking(record, slow_ff, levels, values, folder)
    slow = Extended(_parts(transistors, folder, SLOW))
    boost_ff = record["boost"]["value_ff"]
    worst = max((slow.resistance("nfet_01v8", "sample", boost_at(slow, transistors, boost_ff, values, level), level),
                 level) for level in input_levels(values, SWITCH_LEVEL_STEP))
    slow_top = unit.top_ff(side, switch_top_ff(transistors, values, folder, SLOW))
    ends = input_levels(values)
    steps = {level: injection(record, top_ff, values, level, folder) * 1e3 for level in (ends[0], values["vcm"], ends[-1])}
    nominal = Extended(_parts(transistors, folder, NOMINAL))
    boost = boost_at(nominal, transistors, boost_ff, values, values["vcm"])
    noise = evaluate(NOISE, k=eq.BOLTZMANN, T=values["noise_temp"] + 273.15, C_top=top_ff * 1e-15) * 1e6
    tracking_uv = tracking_noise(record, unit.wiring_ff + comparator_ff, levels, values["noise_temp"], boost,
                                 folder) * 1e6
    sigma = unit.dnl_sigma(side, top_ff)
    return {
        "unit_ff": round(unit_ff, 4), "array_ff": round(unit.units * unit_ff, 3),
        "switch_top_ff": round(switch_ff, 3), "comparator_input_ff": comparator_ff,
        "wiring_ff": round(unit.wiring_ff, 3), "top_plate_ff": round(top_ff, 3),
        "reference_span_v": round(levels["vrefp"] - levels["vrefn"], 6),
        "noise_temp": values["noise_temp"], "noise_uv": round(noise, 3),
        "noise_diff_uv": round(noise * math.sqrt(2), 3), "track_noise_uv": round(tracking_uv, 3),
        "dnl_sigma_lsb": round(sigma, 5), "dnl_3sigma_lsb": round(3 * sigma, 5),
        "settling_mv": round(settled["differential_mv"], 5), "settling_budget_mv": values["settling_mv"],
        "boost_v": round(boost, 4), "input_low_v": round(ends[0], 4), "input_high_v": round(ends[-1], 4),
        "tracking_tau_ns": round(worst[0] * slow_top * 1e-6, 5), "tracking_error_mv": round(tracked["left_v"] * 1e3, 5),
        "injection_mv": round(steps[values["vcm"]], 4), "injection_low_mv": round(steps[ends[0]], 4),
        "injection_high_mv": round(steps[ends[-1]], 4),
        "injection_spread_mv": round(max(steps.values()) - min(steps.values()), 4),
    }


# writing and reading

PREDICTED_KEYS = ("unit_ff", "array_ff", "switch_top_ff", "comparator_input_ff", "wiring_ff", "top_plate_ff",
                  "reference_span_v", "noise_temp", "noise_uv", "noise_diff_uv", "track_noise_uv", "dnl_sigma_lsb",
                  "dnl_3sigma_lsb", "settling_mv", "settling_budget_mv", "boost_v", "input_low_v", "input_high_v",
                  "tracking_tau_ns", "tracking_error_mv", "injection_mv", "injection_low_mv", "injection_high_mv",
                  "injection_spread_mv")
# the top plate falls as the switch opens
SIGNED_KEYS = ("noise_temp", "injection_mv", "injection_low_mv", "injection_high_mv")


def transistor_names(bits):
    return [*SWITCH_NAMES] + [f"{kind}_{index}" for index in range(1, bits + 1) for kind, *_ in SWITCHES]


def record_text(record, source):
    bits = record["conditions"]["bits"]
    lines = [f"# Design record of the CDAC (one side), written by `tisko size` from {source}; do not edit, change the",
             "# input and run it again.", "", "[conditions]"]
    lines += [f"{key} = {record['conditions'][key]!r}" for key in ("vdd", "vcm", "vrefp", "vrefn", "bits", "lsb_mv")]
    lines += ["", "# settle_ns: what a bottom plate has of a decision slot after its switch's edge", "[timing]"]
    lines += [f"{key} = {record['timing'][key]!r}" for key in ("track_ns", "settle_ns")]
    lines += ["", "# cap_mim_m3_1, square, sides in um, value at the nominal cap corner", "[unit]"]
    lines += [f"{key} = {record['unit'][key]!r}" for key in ("width", "length", "value_ff")]
    lines += ["", "# units of each capacitor; the termination unit's bottom plate is VCM", "[units]"]
    lines += [f"{name} = {record['units'][name]!r}" for name in [*CAPACITORS[:bits], "termination"]]
    lines += ["", "# the sampling switch's boost capacitor, cap_mim_m3_1, as [unit]", "[boost]"]
    lines += [f"{key} = {record['boost'][key]!r}" for key in ("width", "length", "value_ff")]
    lines += ["", "# nfet_01v8 and pfet_01v8, width per finger and length in um"]
    for name in transistor_names(bits):
        part = record["transistor"][name]
        lines += [f"[transistor.{name}]", *(f"{key} = {part[key]!r}" for key in ("width", "length", "fingers")), ""]
    return "\n".join(lines).rstrip() + "\n"


def predicted_text(predicted, source):
    lines = [f"# written by tisko size from {source}: the CDAC's figures, capacitances in fF at the nominal cap",
             "# corner, noise a side at noise_temp (noise_uv held once the gate opens, track_noise_uv on the top plate",
             "# while it tracks), DNL in fine LSB, settling at ss and -40 C in mV differential; the switch's boost at tt",
             "# and VCM, tracking of the step from input_low_v to input_high_v at ss and -40 C (tau at its worst input,",
             "# the error left after track_ns), injection as SAMPLE falls at tt and 27 C", "",
             "[cdac]"]
    lines += [f"{key} = {predicted[key]!r}" for key in PREDICTED_KEYS]
    return "\n".join(lines) + "\n"


def _field(table, key, where, kind=float):
    value = table.get(key) if isinstance(table, dict) else None
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RecordError(f"{where} {key} must be a whole number from 1, not {value!r}")
        return value
    return inputs.number(value, f"{where} {key}", RecordError)


def load_record(path):
    """The CDAC's design record, refused whole if anything in it is missing, garbled or off the drawn grid."""
    record = inputs.read(path, "CDAC design record", RecordError)
    where = f"{path}:"
    conditions = record.get("conditions")
    for key in ("vdd", "vcm", "vrefp", "vrefn", "lsb_mv"):
        _field(conditions, key, f"{where} [conditions]")
    bits = _field(conditions, "bits", f"{where} [conditions]", int)
    if bits > len(CAPACITORS):
        raise RecordError(f"{where} [conditions] bits = {bits}, more than the {len(CAPACITORS)} capacitors drawn")
    for key in ("track_ns", "settle_ns"):
        _field(record.get("timing"), key, f"{where} [timing]")
    for name in ("unit", "boost"):
        table = record.get(name)
        for key in ("width", "length", "value_ff"):
            _field(table, key, f"{where} [{name}]")
        for key in ("width", "length"):
            if not pdk.on_grid(table[key]) or table[key] < 1.0:
                raise RecordError(f"{where} [{name}] {key} = {table[key]!r} um is off the {pdk.GRID:g} um grid or "
                                  "under 1 um")
    units = record.get("units")
    for name, wanted in zip([*CAPACITORS[:bits], "termination"], capacitor_units(bits)):
        if _field(units, name, f"{where} [units]", int) != wanted:
            raise RecordError(f"{where} [units] {name} = {units[name]}, not {wanted} of a binary array")
    parts = record.get("transistor")
    for name in transistor_names(bits):
        part = parts.get(name) if isinstance(parts, dict) else None
        if not isinstance(part, dict):
            raise RecordError(f"{where} has no [transistor.{name}]")
        width, length = (_field(part, key, f"{where} [transistor.{name}]") for key in ("width", "length"))
        _field(part, "fingers", f"{where} [transistor.{name}]", int)
        if not (pdk.on_grid(width) and pdk.on_grid(length)) or not 0.42 <= width <= 5.0 or length < 0.15:
            raise RecordError(f"{where} [transistor.{name}] {width:g}/{length:g} um is off the drawn grid (finger "
                              "width 0.42 to 5 um, L at least 0.15 um, both on 5 nm)")
    return record


def load_predicted(path):
    """The [cdac] table of tisko size's predictions, every key a finite number."""
    found = inputs.read(path, "CDAC predictions", RecordError).get("cdac")
    if not isinstance(found, dict):
        raise RecordError(f"{path} has no [cdac] table")
    unknown = sorted(set(found) - set(PREDICTED_KEYS))
    if unknown:
        raise RecordError(f"{path}: unknown keys {', '.join(unknown)} in [cdac]")
    predicted = {}
    for key in PREDICTED_KEYS:
        value = found.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: [cdac] {key} must be a number, not {value!r}")
        if key not in SIGNED_KEYS and (value < 0 if key == "injection_spread_mv" else value <= 0):
            raise RecordError(f"{path}: [cdac] {key} must be positive, not {value!r}")
        predicted[key] = float(value)
    return predicted
