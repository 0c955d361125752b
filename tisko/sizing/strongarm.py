"""Sizing equations and predicted figures of the coarse SAR's StrongARM comparator."""
import math

import numpy as np
import sympy as sp

from tisko import netlist
from tisko.layout import devices
from tisko.sizing import equations as eq
from tisko.sizing import inputs
from tisko.sizing.operating import Devices, PredictionError
from tisko.tables import FOLDER, TableError, grid, lookup

N, P = "nfet_01v8", "pfet_01v8"

sigma_VT, sigma_beta, gm_id, A_1, A_2, sigma_n, sigma_p = sp.symbols(
    "sigma_VT sigma_beta g_m/I_D A_1 A_2 sigma_VTn sigma_VTp", positive=True)
V_TN, V_DD, V_kick, V_lin, V_Y, V_in, gm_id_n, x_D = sp.symbols(
    "V_TN V_DD V_kick V_lin V_Y V_in (g_m/I_D)_n x_D", positive=True)
C_X, C_O, C_out, C_clk, C_gg, C_gs, Q_ch, Q_j, Q_clk, I_D, I_P = sp.symbols(
    "C_X C_O C_out C_clk C_gg C_gs Q_ch Q_j Q_clk I_D I_P", positive=True)
g_n, g_p, g_1, tau, t_s, Q_s, Q_X, Q_O = sp.symbols("g_n g_p g_1 tau t_s Q_s Q_X Q_O", positive=True)

# offset: the pair, and the latch pairs referred through the gain the input has seen when each turns on
PAIR = sp.sqrt(sigma_VT ** 2 + (sigma_beta / gm_id) ** 2)
KICK = (x_D * Q_ch + Q_clk) / C_X
GAIN_PAIR = gm_id * (V_TN + V_kick)
GAIN_LATCH = gm_id_n * (V_DD - V_Y)
OFFSET = sp.sqrt(PAIR ** 2 + (sigma_n / A_1) ** 2 + (sigma_p / (A_1 * A_2)) ** 2)

# decision: integration, common-mode fall to the pair's triode edge, regeneration, output inverter
INTEGRATION = t_s + (C_X * V_TN + Q_clk + x_D * Q_ch - Q_s) / I_D
COMMON = (C_X * (V_DD - V_TN - V_lin) + C_O * (V_DD - V_Y)) / I_D
_b = C_O * (g_n + g_1) - C_X * (g_p + g_n)
GROWTH = (-_b + sp.sqrt(_b ** 2 + 4 * C_O * C_X * (g_p * g_n + g_p * g_1 + g_n * g_1))) / (2 * C_O * C_X)
TAU = 1 / GROWTH
REGENERATION = tau * sp.log(V_DD / (A_1 * A_2 * V_in))
INVERTER = C_out * V_DD / (2 * I_P)

ENERGY = V_DD * (2 * (Q_X + Q_ch + Q_j) + Q_O + C_O * (V_DD - V_Y) + (C_out + C_clk) * V_DD)
INPUT = C_gg - C_gs / 2

# printed by doc/sizing.rst, in this order
EQUATIONS = (
    ("sigma_in", "input pair's offset", PAIR),
    ("V_kick", "rise of the pair's drains at the clock edge", KICK),
    ("A_1", "gain of the pair until the latch NMOS turn on", GAIN_PAIR),
    ("A_2", "gain of the latch NMOS until the common mode reaches the latch", GAIN_LATCH),
    ("sigma_os", "input-referred offset", OFFSET),
    ("t_int", "integration until the latch NMOS turn on", INTEGRATION),
    ("t_cm", "common-mode fall until the pair leaves saturation", COMMON),
    ("tau", "regeneration time constant, latch sources held by C_X and the pair", TAU),
    ("t_reg", "regeneration to a full swing", REGENERATION),
    ("t_inv", "output inverter", INVERTER),
    ("E", "energy per decision", ENERGY),
    ("C_in", "input capacitance in reset, the tail following half the step", INPUT),
)

_FAST = {key: sp.lambdify(sorted(expression.free_symbols, key=str), expression, "math")
         for key, _, expression in EQUATIONS}
_ARGUMENTS = {key: [str(symbol) for symbol in sorted(expression.free_symbols, key=str)]
              for key, _, expression in EQUATIONS}


def value(key, **values):
    """An equation of EQUATIONS at the given values, through its compiled form."""
    missing = set(_ARGUMENTS[key]) - set(values)
    if missing:
        raise ValueError(f"no value for {', '.join(sorted(missing))}")
    return float(_FAST[key](*(values[name] for name in _ARGUMENTS[key])))


PARTS = ("input", "tail", "latch_n", "latch_p", "reset_drain", "reset_output", "buffer_n", "buffer_p")
DEVICE = {"input": N, "tail": N, "latch_n": N, "latch_p": P, "reset_drain": P, "reset_output": P, "buffer_n": N,
          "buffer_p": P}
FIXED = {"reset_drain": {"width": 1.0, "length": 0.15, "fingers": 1},
         "reset_output": {"width": 1.0, "length": 0.15, "fingers": 1},
         "buffer_n": {"width": 0.42, "length": 0.15, "fingers": 1},
         "buffer_p": {"width": 1.0, "length": 0.15, "fingers": 1}}

# search
PAIR_POINTS = grid.MISMATCH_POINTS
MOST_FINGERS = 48
LATCH_N = tuple((length, width, fingers) for length, width in ((0.15, 0.42), (0.15, 1.0), (0.15, 2.0), (0.5, 1.0),
                                                                (0.5, 2.0)) for fingers in (1, 2))
LATCH_P = ((0.15, 0.42, 1), (0.15, 1.0, 1), (0.5, 1.0, 1))
TAILS = tuple((length, width, fingers) for length in (0.15, 0.2, 0.3, 0.5, 0.75, 1.0)
              for width in (0.42, 0.75, 1.0, 2.0) for fingers in (1, 2, 3, 4))

# BSIM4 with xpart = 0, as the kit's cards set it, gives the drain 40 % of the channel charge in saturation
DRAIN_SHARE = 0.4
# bias steps: V_SB is rounded to this, so that look-ups at nearby sources share one interpolation plane
SOURCE_STEP = 0.005
TAIL_STEP = 0.005
RESET_STEP = 0.01

# the input capacitance is stated this long into the reset, when the CDAC has switched
LEAD_NS = 0.5

# solved points by kind, corner, sizes of the parts involved and arguments, and figures by corner, part and bias:
# the search asks for the same points for many sizes of the other parts
SOLVED = {}
FIGURES = {}
DIFFUSION = {}

BUDGET = ("window_mv", "settling_mv", "mean_mv", "three_sigma_mv")
CONDITIONS = ("decision_ns", "decision_input_mv", "load_ff", "reset_ns", "margin")


class InputError(ValueError):
    pass


class RecordError(ValueError):
    pass


# specification input

def _number(value, where):
    return inputs.number(value, where, InputError)


def _table(source, key, where):
    return inputs.table(source, key, InputError, label=where)


def allowance_mv(spec):
    """What the fine range leaves for a coarse decision error: the range less half a coarse LSB and the VTC's
    offset limit."""
    conditions = _table(spec, "conditions", "conditions")
    cdac = _table(spec, "cdac", "cdac")
    bits = cdac.get("bits")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise InputError(f"[cdac] bits must be a whole number of at least 1, not {bits!r}")
    coarse_lsb = _number(cdac.get("full_scale_v"), "[cdac] full_scale_v") * 1e3 / 2 ** bits
    offset = _table(_table(spec, "rows", "rows"), "offset", "rows.offset")
    limit = _number(offset.get("max"), "[rows] offset max")
    return _number(conditions.get("range_mv"), "[conditions] range_mv") - coarse_lsb / 2 - limit


def check_input(spec):
    """The comparator's part of the specification input, as {key: value}."""
    conditions = _table(spec, "conditions", "conditions")
    found = {key: _number(conditions.get(key), f"[conditions] {key}") for key in ("vdd", "vcm")}
    comparator = _table(spec, "comparator", "comparator")
    for key in CONDITIONS:
        found[key] = _number(comparator.get(key), f"[comparator] {key}")
    if found["margin"] < 1:
        raise InputError(f"[comparator] margin must be at least 1, not {found['margin']:g}")
    budget = _table(comparator, "budget", "comparator.budget")
    for key in BUDGET:
        found[key] = _number(budget.get(key), f"[comparator.budget] {key}")
    total, allowed = sum(found[key] for key in BUDGET), allowance_mv(spec)
    if total > allowed + 1e-9:
        keys = " + ".join(f"{key} {found[key]:g}" for key in BUDGET)
        raise InputError(f"[comparator.budget] {keys} add up to {total:g} mV, more than the {allowed:g} mV that the "
                         "fine range leaves")
    if not found["vcm"] < found["vdd"]:
        raise InputError(f"[conditions] vcm {found['vcm']:g} V must lie below vdd {found['vdd']:g} V")
    return found


# the circuit at one corner

def grid_between(low, high, step):
    """low, the multiples of step between, and high, so that look-ups inside repeat from size to size."""
    inside = np.arange(math.floor(low / step) + 1, math.ceil(high / step)) * step
    return np.concatenate([[low], inside[(inside > low) & (inside < high)], [high]])


def diffusion(size, side):
    """Drawn diffusion of a plain row on one side against that of its fingers in the tables, whose columns are
    all shared (area 0.14 um times W, perimeter 0.28 um plus W)."""
    key = (size["width"], size["fingers"], side)
    if key not in DIFFUSION:
        drawn = netlist.shares(size["width"], devices.plain_columns(size["fingers"]))["drain"]
        index = 0 if side == "drain" else 1
        area = sum(finger[index][0] for finger in drawn)
        perimeter = sum(finger[index][1] for finger in drawn)
        table = devices.junctions(size["width"], ("source", "drain", "source", "drain"))[1][1]
        DIFFUSION[key] = (area / (table[1] * size["fingers"]) + perimeter / (table[2] * size["fingers"])) / 2
    return DIFFUSION[key]


def part(length, width, fingers):
    return {"width": width, "length": length, "fingers": fingers}


class Latch:
    """Operating points of the comparator's parts at one corner, from the device tables. V_SB is rounded to
    5 mV, and a source above the sweep's 0.9 V is taken on the line through its last two points (listed in
    notes)."""

    def __init__(self, parts, conditions, process="tt", temp=27.0, folder=FOLDER):
        self.devices = Devices({"transistor": parts}, folder, process, temp)
        self.vdd, self.vcm = conditions["vdd"], conditions["vcm"]
        self.conditions = conditions
        self.highest = lookup.table(N, process, folder).bias_range("vsb")[1]
        self.below = float(lookup.table(N, process, folder).axes["vsb"][-2])

    @property
    def notes(self):
        return self.devices.notes

    def at(self, name, quantity, vgs, vds, vsb=0.0):
        """A figure of all the part's fingers. The tables refuse a point that carries no current, so a capacitance
        at V_DS = 0 is taken at the first V_DS of the sweep."""
        vsb = max(round(vsb / SOURCE_STEP) * SOURCE_STEP, 0.0)
        if quantity != "id":
            vds = max(vds, float(grid.VDS[1]))
        key = (str(self.devices.folder), self.devices.process, self.devices.temp,
               tuple(sorted(self.devices.part(name).items())), DEVICE[name],
               quantity, round(vgs, 9), round(max(vds, 0.0), 9), round(vsb, 9))
        if key not in FIGURES:
            kept, self.devices.notes = self.devices.notes, {}
            try:
                FIGURES[key] = self.look_up(name, quantity, vgs, max(vds, 0.0), vsb), dict(self.devices.notes)
            finally:
                kept.update(self.devices.notes)
                self.devices.notes = kept
        found, notes = FIGURES[key]
        self.devices.notes.update(notes)
        return found

    def look_up(self, name, quantity, vgs, vds, vsb):
        device = DEVICE[name]
        if vsb <= self.highest + 1e-9:
            return self.devices.figure(device, name, quantity, vgs, vds, vsb)
        self.devices.notes[f"vsb of {name}"] = (f"{name} with its source above {self.highest:g} V taken on the line "
                                                f"through V_SB = {self.below:g} and {self.highest:g} V")
        low = self.devices.figure(device, name, quantity, vgs, vds, self.below)
        high = self.devices.figure(device, name, quantity, vgs, vds, self.highest)
        return high + (high - low) / (self.highest - self.below) * (vsb - self.highest)

    def node(self, name, vgs, vds, vsb=0.0, side="drain"):
        """Capacitance that the part adds to the node on its drain (or source) side: C_gd and the junction. A
        table finger shares both its columns with neighbours, while a drawn row ends on whole columns, so the
        junction is scaled by the drawn diffusion (the mean of the area and perimeter ratios)."""
        overlap = self.at(name, "cgd", vgs, vds, vsb)
        return overlap + (self.at(name, "cdd", vgs, vds, vsb) - overlap) * diffusion(self.devices.part(name), side)

    def current(self, name, vgs, vds, vsb=0.0):
        return self.at(name, "id", vgs, vds, vsb)

    def crossing(self, function, low, high, step, what):
        """The first zero of a function, found on a grid of `step` and interpolated."""
        points = np.arange(low, high + step / 2, step)
        previous = None
        for point in points:
            found = function(point)
            if previous is not None and (previous[1] < 0 <= found or previous[1] > 0 >= found):
                return previous[0] + (point - previous[0]) * (-previous[1]) / (found - previous[1])
            previous = (point, found)
        raise PredictionError(f"no {what} between {low:g} and {high:g} V in the tables")

    def latch_threshold(self):
        """V_TN of the latch NMOS with the source at V_DD - V_TN, where it turns on."""
        return self.crossing(lambda level: self.at("latch_n", "vth", level, level, self.vdd - level) - level, 0.2,
                             self.vdd - 0.2, SOURCE_STEP, "threshold of the latch NMOS")

    def tail_level(self, drains):
        """The tail node where the tail carries both halves of the pair, with the drains at `drains`."""
        def balance(level):
            return self.current("tail", self.vdd, level) - 2 * self.current("input", self.vcm - level, drains - level,
                                                                            level)
        return self.crossing(balance, TAIL_STEP, self.vcm - 0.05, TAIL_STEP,
                             "tail level that carries the pair")

    def tail_junctions(self, level):
        vgs, vds = self.vcm - level, self.vdd - level
        pair = self.node("input", vgs, vds, level, "source") - self.at("input", "cgd", vgs, vds, level)
        return 2 * pair + self.node("tail", 0.0, level)

    def reset_level(self, start, duration):
        """The tail node `duration` (s) into the reset: the pair, its drains held at V_DD, charges it from `start`."""
        levels = np.arange(math.ceil(start / RESET_STEP) * RESET_STEP, self.vcm, RESET_STEP)
        time = 0.0
        for level in levels:
            node = self.tail_junctions(level) + 2 * self.at("input", "cgs", self.vcm - level, self.vdd - level, level)
            current = 2 * self.current("input", self.vcm - level, self.vdd - level, level)
            step = node * RESET_STEP / current
            if time + step >= duration:
                return level + RESET_STEP * (duration - time) / step
            time += step
        return levels[-1]

    def channel(self, level):
        """d(channel charge)/dV_S of one half of the pair with its drain at V_DD: gate to source, less the overlap
        that stays when it is off, times the body factor."""
        vgs, vds = self.vcm - level, self.vdd - level
        factor = 1 + self.at("input", "gmb", vgs, vds, level) / self.at("input", "gm", vgs, vds, level)
        held = self.at("input", "cgs", 0.0, vds, level)
        return max(self.at("input", "cgs", vgs, vds, level) - held, 0.0) * factor

    def tail_charge(self, level):
        """The tail node over a cycle: its level at the end of the reset and LEAD_NS into it, one half's channel
        and junction charge between there and the integration level, and its fall back when the clock rises. The
        tail sinks the source's share of the channel and the junctions with what it carries beyond the pair's
        current, and meanwhile the pair draws charge from each drain: times and charges hold both, cumulated."""
        reset = self.reset_level(level, self.conditions["reset_ns"] * 1e-9)
        lead = self.reset_level(level, LEAD_NS * 1e-9)
        levels = grid_between(level, reset, TAIL_STEP)
        channel = [self.channel(point) for point in levels]
        junctions = [self.tail_junctions(point) / 2 for point in levels]
        falling = grid_between(level + 2 * TAIL_STEP, reset, TAIL_STEP)[::-1]
        times, charges = [0.0], [0.0]
        for high, low in zip(falling, falling[1:]):
            middle = (high + low) / 2
            node = 2 * (1 - DRAIN_SHARE) * self.channel(middle) + self.tail_junctions(middle)
            pair = self.current("input", self.vcm - middle, self.vdd - middle, middle)
            excess = self.current("tail", self.vdd, middle) - 2 * pair
            if excess <= 0:
                break
            step = node * (high - low) / excess
            times.append(times[-1] + step)
            charges.append(charges[-1] + pair * step)
        return {"reset": reset, "lead": lead, "q_ch": float(np.trapezoid(channel, levels)),
                "q_j": float(np.trapezoid(junctions, levels)), "times": times, "charges": charges}

    def key(self, *names):
        return (str(self.devices.folder), self.devices.process, self.devices.temp, self.vdd, self.vcm,
                self.conditions["reset_ns"],
                *(tuple(sorted(self.devices.part(name).items())) for name in names))

    def remembered(self, kind, names, arguments, solve):
        """solve() once for each corner, set of arguments and sizes of the named parts; the search asks for the
        same tail charge and latch threshold for many latch sizes."""
        key = (kind, self.key(*names), arguments)
        if key not in SOLVED:
            kept, self.devices.notes = self.devices.notes, {}
            try:
                SOLVED[key] = solve(), dict(self.devices.notes)
            finally:
                kept.update(self.devices.notes)
                self.devices.notes = kept
        found, notes = SOLVED[key]
        self.devices.notes.update(notes)
        return found

    def integration(self):
        vdd = self.vdd
        vtn = self.remembered("threshold", ("latch_n",), (), self.latch_threshold)
        middle = vdd - vtn / 2
        level = self.remembered("tail", ("input", "tail"), (round(middle, 6),), lambda: self.tail_level(middle))
        pair = {quantity: self.at("input", quantity, self.vcm - level, middle - level, level) for quantity in ("id", "gm")}
        cx = (self.node("input", self.vcm - level, middle - level, level) + self.node("latch_n", 0.0, middle)
              + self.node("reset_drain", 0.0, vdd - middle))
        tail = self.remembered("charge", ("input", "tail"), (round(level, 6),), lambda: self.tail_charge(level))
        on = self.at("reset_drain", "cgd", vdd, grid.VDS[1])
        off = self.at("reset_drain", "cgd", 0.0, grid.VDS[1])
        q_clk = vdd * (on + off) / 2
        kick = value("V_kick", x_D=DRAIN_SHARE, Q_ch=tail["q_ch"], Q_clk=q_clk, C_X=cx)
        gain = value("A_1", **{"g_m/I_D": pair["gm"] / pair["id"]}, V_TN=vtn, V_kick=kick)

        # the drains may reach the latch threshold while the tail node is still falling
        needed = cx * vtn + q_clk + DRAIN_SHARE * tail["q_ch"]
        times, charges = tail["times"], tail["charges"]
        if charges[-1] >= needed:
            index = next(index for index, charge in enumerate(charges) if charge >= needed)
            share = (needed - charges[index - 1]) / (charges[index] - charges[index - 1])
            settled, drawn = times[index - 1] + share * (times[index] - times[index - 1]), needed
        else:
            settled, drawn = times[-1], charges[-1]
        time = value("t_int", t_s=settled, C_X=cx, V_TN=vtn, Q_clk=q_clk, x_D=DRAIN_SHARE, Q_ch=tail["q_ch"],
                     Q_s=drawn, I_D=pair["id"])
        return {"vtn": vtn, "tail": level, "reset": tail["reset"], "lead": tail["lead"], "current": pair["id"],
                "gm_id": pair["gm"] / pair["id"], "cx": cx, "q_ch": tail["q_ch"], "q_j": tail["q_j"], "q_clk": q_clk,
                "kick": kick, "gain": gain, "settled": settled, "t_int": time}

    def swing(self, function):
        """Charge (C) that a node takes over a full swing, integrated over its own voltage."""
        levels = np.linspace(0.0, self.vdd, 19)
        return float(np.trapezoid([function(level) for level in levels], levels))

    def drain_charge(self):
        """One pair drain from VSS to V_DD with the tail node at VSS, where the pair ends each decision in triode."""
        vdd, vcm = self.vdd, self.vcm
        return self.swing(lambda level: self.node("input", vcm, level) + self.node("latch_n", 0.0, level)
                          + self.node("reset_drain", 0.0, vdd - level))

    def output_charge(self):
        """The falling latch node from V_DD to VSS, the other held at V_DD."""
        vdd = self.vdd
        return self.swing(lambda level: self.node("latch_n", vdd, level) + self.node("latch_p", 0.0, vdd - level)
                          + self.at("latch_n", "cgg", level, vdd) + self.at("latch_p", "cgg", vdd - level, 0.0)
                          + self.node("reset_output", 0.0, vdd - level)
                          + self.at("buffer_n", "cgg", level, vdd / 2) + self.at("buffer_p", "cgg", vdd - level, vdd / 2))

    def output_node(self, level):
        vdd = self.vdd
        return (self.node("latch_n", level, level) + self.at("latch_n", "cgg", level, level)
                + self.node("latch_p", vdd - level, vdd - level) + self.at("latch_p", "cgg", vdd - level, vdd - level)
                + self.node("reset_output", 0.0, vdd - level)
                + self.at("buffer_n", "cgg", level, vdd / 2) + self.at("buffer_p", "cgg", vdd - level, vdd / 2))

    def decision(self, first):
        """The phases after the integration, for the amplified input A_1 V_in."""
        vdd, current = self.vdd, first["current"]
        edge = first["tail"] + 2 / first["gm_id"]
        vgs = self.crossing(lambda gate: self.current("latch_n", gate, vdd / 2, edge) - current, 0.05, vdd, 0.01,
                            "latch NMOS gate that carries the pair's current")
        level = min(edge + vgs, vdd - 0.05)
        latch = {quantity: self.at("latch_n", quantity, vgs, level - edge, edge) for quantity in ("id", "gm")}
        pmos = self.at("latch_p", "gm", vdd - level, vdd - level)
        co = self.output_node(level)
        common = value("t_cm", C_X=first["cx"], C_O=co, V_DD=vdd, V_TN=first["vtn"], V_lin=edge, V_Y=level,
                       I_D=current)
        second = value("A_2", **{"(g_m/I_D)_n": latch["gm"] / latch["id"]}, V_DD=vdd, V_Y=level)
        g1 = self.at("input", "gds", self.vcm - first["tail"], edge - first["tail"], first["tail"])
        constant = value("tau", C_O=co, C_X=first["cx"], g_n=latch["gm"], g_p=pmos, g_1=g1)
        amplified = first["gain"] * second * self.conditions["decision_input_mv"] * 1e-3
        regeneration = max(value("t_reg", tau=constant, V_DD=vdd, A_1=first["gain"], A_2=second,
                                 V_in=self.conditions["decision_input_mv"] * 1e-3), 0.0) if amplified < vdd else 0.0
        out = self.output_load()
        inverter = value("t_inv", C_out=out, V_DD=vdd, I_P=self.current("buffer_p", vdd, vdd / 2))
        return {"edge": edge, "level": level, "co": co, "t_cm": common, "gain_latch": second, "tau": constant,
                "t_reg": regeneration, "t_inv": inverter, "cout": out,
                "total": first["t_int"] + common + regeneration + inverter}

    def output_load(self):
        vdd = self.vdd
        return (self.conditions["load_ff"] * 1e-15 + self.node("buffer_n", 0.0, vdd / 2)
                + self.node("buffer_p", vdd, vdd / 2))

    def clock_load(self):
        """Charge over V_DD that the clock draws while it is high: the gates of the tail and the four resets
        (the mean of on and off), and the overlap of each reset whose drain then falls to VSS (both pair
        drains, one latch node)."""
        vdd, first = self.vdd, float(grid.VDS[1])

        def gate(name):
            return (self.at(name, "cgg", vdd, first) + self.at(name, "cgg", 0.0, first)) / 2

        miller = 2 * self.at("reset_drain", "cgd", 0.0, vdd / 2) + self.at("reset_output", "cgd", 0.0, vdd / 2)
        return gate("tail") + 2 * gate("reset_drain") + 2 * gate("reset_output") + miller


def sigmas(latch, name, fingers=None):
    """sigma of dV_T (V) and of dbeta/beta of the part's pair, from the mismatch row at its drawn size."""
    vt, beta = latch.devices.sigmas(DEVICE[name], name, fingers)
    return vt * math.sqrt(2) * 1e-3, beta * math.sqrt(2)


def offset(latch, first, second_gain):
    pair_vt, pair_beta = sigmas(latch, "input")
    latch_n, _ = sigmas(latch, "latch_n")
    latch_p, _ = sigmas(latch, "latch_p")
    pair = value("sigma_in", sigma_VT=pair_vt, sigma_beta=pair_beta, **{"g_m/I_D": first["gm_id"]})
    total = value("sigma_os", sigma_VT=pair_vt, sigma_beta=pair_beta, **{"g_m/I_D": first["gm_id"]},
                  sigma_VTn=latch_n, sigma_VTp=latch_p, A_1=first["gain"], A_2=second_gain)
    return {"sigma_mv": total * 1e3, "pair_mv": pair * 1e3, "latch_n_mv": latch_n / first["gain"] * 1e3,
            "latch_p_mv": latch_p / (first["gain"] * second_gain) * 1e3}


def energy(latch, first, second):
    drains = latch.remembered("drains", ("input", "latch_n", "reset_drain"), (), latch.drain_charge)
    outputs = latch.remembered("outputs", ("latch_n", "latch_p", "reset_output", "buffer_n", "buffer_p"), (),
                               latch.output_charge)
    return value("E", V_DD=latch.vdd, Q_X=drains, Q_ch=first["q_ch"], Q_j=first["q_j"], Q_O=outputs,
                 C_O=second["co"], V_Y=second["level"], C_out=second["cout"], C_clk=latch.clock_load())


def input_capacitance(latch, first):
    level = first["lead"]
    vgs, vds = latch.vcm - level, latch.vdd - level
    return value("C_in", C_gg=latch.at("input", "cgg", vgs, vds, level), C_gs=latch.at("input", "cgs", vgs, vds, level))


def corner(parts, conditions, process, temp, folder=FOLDER):
    """Every figure at one corner: offset (mV), decision time (ns), energy (fJ), input capacitance (fF)."""
    latch = Latch(parts, conditions, process, temp, folder)
    try:
        first = latch.integration()
        second = latch.decision(first)
        found = {"integration": first, "decision": second, "decision_ns": second["total"] * 1e9,
                 "energy_fj": energy(latch, first, second) * 1e15,
                 "input_ff": input_capacitance(latch, first) * 1e15}
        found.update(offset(latch, first, second["gain_latch"]))
    except TableError as error:
        raise PredictionError(f"tables: {error}") from None
    found["notes"] = dict(latch.notes)
    return found


# sizing

def design(pair, fingers, latch_n, latch_p, tail):
    parts = {"input": part(*pair, fingers), "tail": part(*tail), "latch_n": part(*latch_n),
             "latch_p": part(*latch_p)}
    parts.update({name: dict(size) for name, size in FIXED.items()})
    return parts


def pair_fingers(row, target):
    """The least fingers of a pair at a mismatch row for a pair offset of `target` (V)."""
    one = row["a_vt"] * 1e-3 / math.sqrt(row["length"] * row["width"])
    return max(1, math.ceil((one / target) ** 2 - 1e-9))


class Search:
    def __init__(self, found, folder):
        self.found, self.folder = found, folder
        self.target = found["three_sigma_mv"] / 3 * 1e-3
        self.limit = found["decision_ns"] / found["margin"]
        _, rows, _, _ = lookup.mismatch(folder)
        self.rows = rows
        self.tried = {}

    def figures(self, parts, process="tt", temp=27.0):
        """corner()'s figures, or None for a size whose operating point the tables do not hold (a latch NMOS too
        small to carry the pair's current, say)."""
        key = (repr(sorted((name, tuple(sorted(size.items()))) for name, size in parts.items())), process, temp)
        if key not in self.tried:
            try:
                self.tried[key] = corner(parts, self.found, process, temp, self.folder)
            except PredictionError:
                self.tried[key] = None
        return self.tried[key]

    def fingers(self, pair, latch_n, latch_p, tail):
        """The least pair fingers that meet the offset target with the latch's share, or None."""
        row = lookup.mismatch_row(self.rows, N, *pair)
        fingers = pair_fingers(row, self.target)
        while fingers <= MOST_FINGERS:
            found = self.figures(design(pair, fingers, latch_n, latch_p, tail))
            if found is None:
                return None, None
            if found["sigma_mv"] <= self.target * 1e3:
                return fingers, found
            share = math.sqrt(max(self.target ** 2 - (found["latch_n_mv"] ** 2 + found["latch_p_mv"] ** 2) * 1e-6,
                                  0.0))
            wanted = pair_fingers(row, share) if share > 0 else MOST_FINGERS + 1
            fingers = max(fingers + 1, wanted)
        return None, None

    def best(self):
        """The least energy at tt and 27 C over the pair points and latch sizes, each with the weakest tail that
        decides within decision_ns / margin at ss and -40 C. Raises Infeasible naming the bound that fails."""
        order = sorted(TAILS, key=lambda size: (size[1] * size[2] / size[0], size[0]))
        chosen, offset_met, slowest = None, False, None
        for pair in PAIR_POINTS:
            row = lookup.mismatch_row(self.rows, N, *pair)
            if pair_fingers(row, self.target) > MOST_FINGERS:
                continue
            for latch_n in LATCH_N:
                for latch_p in LATCH_P:
                    found = self.weakest_tail(pair, latch_n, latch_p, order)
                    if found is None:
                        continue
                    offset_met = True
                    if found[0] == "slow":
                        slowest = found[1] if slowest is None else min(slowest, found[1])
                        continue
                    if chosen is None or found[1]["energy_fj"] < chosen[1]["energy_fj"]:
                        chosen = found
        if chosen is None:
            if not offset_met:
                raise eq.Infeasible("three_sigma_mv", "sigma_os",
                                    f"no pair of at most {MOST_FINGERS} fingers a side at a mismatch point meets "
                                    f"sigma {self.target * 1e3:.3f} mV with the latch's share")
            raise eq.Infeasible("decision_ns", "t_int + t_cm + t_reg + t_inv",
                                f"the fastest size that meets the offset decides in {slowest:.3f} ns at ss and -40 C, "
                                f"more than decision_ns / margin = {self.limit:.3f} ns")
        return chosen

    def weakest_tail(self, pair, latch_n, latch_p, order):
        """("fast", figures at tt, parts, figures at ss and -40 C) with the weakest tail in time, ("slow", least
        time) if even the strongest tail is late, or None if the offset cannot be met."""
        def attempt(tail):
            fingers, nominal = self.fingers(pair, latch_n, latch_p, tail)
            if fingers is None:
                return None
            parts = design(pair, fingers, latch_n, latch_p, tail)
            slow = self.figures(parts, *eq.SLOW)
            return None if slow is None else (slow["decision_ns"], parts, nominal, slow)

        strongest = attempt(order[-1])
        if strongest is None:
            return None
        if strongest[0] > self.limit:
            return "slow", strongest[0]
        low, high, kept = 0, len(order) - 1, strongest
        while low < high:
            middle = (low + high) // 2
            found = attempt(order[middle])
            if found is not None and found[0] <= self.limit:
                high, kept = middle, found
            else:
                low = middle + 1
        return "fast", kept[2], kept[1], kept[3]


def size(spec, folder=FOLDER):
    """The comparator's design record, its predicted figures and the wanted-against-drawn lines."""
    found = check_input(spec)
    search = Search(found, folder)
    try:
        _, nominal, parts, slow = search.best()
    except TableError as error:
        raise PredictionError(f"tables: {error}") from None
    conditions = {key: found[key] for key in ("vdd", "vcm") + CONDITIONS}
    record = {"conditions": conditions, "budget": {key: found[key] for key in BUDGET}, "transistor": parts}
    predicted = predict(record, folder)
    pair = parts["input"]
    lines = [f"input pair: sigma at most {search.target * 1e3:.3f} mV wanted, {predicted['offset']['sigma_mv']:.3f} "
             f"mV drawn with {pair['fingers']} fingers of {pair['width']:g}/{pair['length']:g} um a side",
             f"decision at ss and -40 C for {found['decision_input_mv']:g} mV: at most {search.limit:.3f} ns wanted "
             f"(decision_ns / margin), {predicted['decision_ns']['ss_cold']:.3f} ns drawn",
             f"energy per decision at tt and 27 C: {predicted['energy']['decision_fj']:.1f} fJ, the least of the "
             f"{len({key[0] for key in search.tried})} sizes tried",
             f"input capacitance in reset: {predicted['capacitance']['input_ff']:.1f} fF"]
    for name in PARTS:
        size_ = parts[name]
        lines.append(f"  {name}: {size_['fingers']} x {size_['width']:g}/{size_['length']:g} um")
    lines += [f"note: {text}" for text in predicted.get("notes", {}).values()]
    return {"record": record, "predicted": predicted, "lines": lines}


def predict(record, folder=FOLDER):
    """predicted.toml's figures of a record: offset and energy at tt and 27 C, decision time at the 15 corners."""
    parts, conditions = record["transistor"], record["conditions"]
    nominal = corner(parts, conditions, "tt", 27.0, folder)
    times, notes = {}, dict(nominal["notes"])
    for name, (process, temp) in eq.CORNERS.items():
        found = nominal if (process, temp) == ("tt", 27) else corner(parts, conditions, process, float(temp), folder)
        times[name] = round(found["decision_ns"], 4)
        notes.update(found["notes"])
    first, second = nominal["integration"], nominal["decision"]
    return {"offset": {"sigma_mv": round(nominal["sigma_mv"], 4), "mean_mv": 0.0,
                       "pair_mv": round(nominal["pair_mv"], 4), "latch_n_mv": round(nominal["latch_n_mv"], 4),
                       "latch_p_mv": round(nominal["latch_p_mv"], 4), "gain": round(first["gain"], 3)},
            "capacitance": {"input_ff": round(nominal["input_ff"], 3)},
            "energy": {"decision_fj": round(nominal["energy_fj"], 3)},
            "decision_ns": times,
            "phases_ns": {"integration": round(first["t_int"] * 1e9, 4), "common": round(second["t_cm"] * 1e9, 4),
                          "regeneration": round(second["t_reg"] * 1e9, 4),
                          "inverter": round(second["t_inv"] * 1e9, 4)},
            "notes": notes}


def input_ff(predicted):
    """The predicted input capacitance in reset (fF), which the CDAC's top-plate total takes."""
    found = predicted.get("capacitance", {}).get("input_ff") if isinstance(predicted, dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise RecordError(f"the comparator's predicted input capacitance must be a positive number, not {found!r}")
    return float(found)


# records

RECORD_HEAD = ("# Design record of the comparator, written by `tisko size` from {source}; do not edit, change the input "
               "and run it again.")


def record_text(record, source):
    conditions = record["conditions"]
    lines = [RECORD_HEAD.format(source=source), "",
             "[conditions]", *(f"{key} = {conditions[key]!r}" for key in ("vdd", "vcm") + CONDITIONS), "",
             "# the offset budget in mV, of which the benches hold |mean| to mean_mv",
             "[budget]", *(f"{key} = {record['budget'][key]!r}" for key in BUDGET), "",
             "# nfet_01v8 and pfet_01v8, width per finger and length in um"]
    for name in PARTS:
        size_ = record["transistor"][name]
        lines += [f"[transistor.{name}]", f"width = {size_['width']!r}", f"length = {size_['length']!r}",
                  f"fingers = {size_['fingers']!r}", ""]
    return "\n".join(lines).rstrip() + "\n"


def predicted_text(predicted, source):
    lines = [f"# Figures of the comparator predicted by `tisko size` from {source}, from the device tables", ""]
    for table in ("offset", "capacitance", "energy", "phases_ns"):
        lines.append(f"[{table}]")
        lines += [f"{key} = {value!r}" for key, value in predicted[table].items()]
        lines.append("")
    lines.append("[decision_ns]")
    lines += [f"{name} = {predicted['decision_ns'][name]!r}" for name in eq.CORNERS]
    return "\n".join(lines) + "\n"


def load_record(path):
    """A written design record of the comparator, with every condition and every part's size checked."""
    record = inputs.read(path, "comparator's design record", RecordError)
    where = f"the comparator's design record {path}"
    conditions = inputs.table(record, "conditions", RecordError, where)
    for key in ("vdd", "vcm") + CONDITIONS:
        inputs.number(conditions.get(key), f"[conditions] {key} in {path}", RecordError)
    budget = inputs.table(record, "budget", RecordError, where)
    for key in BUDGET:
        inputs.number(budget.get(key), f"[budget] {key} in {path}", RecordError)
    parts = inputs.table(record, "transistor", RecordError, where)
    for name in PARTS:
        size_ = inputs.table(parts, name, RecordError, where, label=f"transistor.{name}")
        for key in ("width", "length"):
            found = inputs.number(size_.get(key), f"[transistor.{name}] {key} in {path}", RecordError)
            if abs(found / 0.005 - round(found / 0.005)) > 1e-6:
                raise RecordError(f"[transistor.{name}] {key} in {path} must be a multiple of 5 nm, not {found!r}")
        if size_["width"] < 0.42 - 1e-9 or size_["width"] > 5.0 + 1e-9:
            raise RecordError(f"[transistor.{name}] width in {path} must lie from 0.42 to 5 um, not {size_['width']}")
        fingers = size_.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise RecordError(f"[transistor.{name}] fingers in {path} must be a whole number of at least 1, "
                              f"not {fingers!r}")
    return record


def load_predicted(path):
    """predicted_text()'s file, with every figure checked."""
    found = inputs.read(path, "comparator's predictions", RecordError)
    wanted = {"offset": ("sigma_mv",), "capacitance": ("input_ff",), "energy": ("decision_fj",),
              "decision_ns": tuple(eq.CORNERS)}
    for table, keys in wanted.items():
        entries = inputs.table(found, table, RecordError, f"the comparator's predictions {path}")
        for key in keys:
            inputs.number(entries.get(key), f"[{table}] {key} in {path}", RecordError)
    inputs.number(found["offset"].get("mean_mv"), f"[offset] mean_mv in {path}", RecordError, positive=False)
    return found
