"""tisko size: the VTC's signal path sized from the specification input, snapped to the drawn grid, looked up
again and written as the design record with its predicted figures."""
import copy
import math
import multiprocessing
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import sympy as sp

from tisko import netlist
from tisko.checks.spice import MeasureError
from tisko.sizing import bias, cdac, strongarm
from tisko.sizing import detector as det
from tisko.sizing import equations as eq
from tisko.sizing import noise as noise_prediction
from tisko.sizing import offset as offset_check
from tisko.sizing import delvto, runs, stages, switches
from tisko.sizing.operating import PredictionError, mirror_point, rss
from tisko.tables import grid, lookup

SPEC = Path(__file__).with_name("vtc.toml")
RECORD = Path("build/size/vtc.toml")
PREDICTED = Path("build/size/predicted.toml")
# the CDAC's and the comparator's design records and predictions, each as (record, predicted)
BLOCKS = {"comparator": (Path("build/size/comparator.toml"), Path("build/size/comparator_predicted.toml")),
          "cdac": (Path("build/size/cdac.toml"), Path("build/size/cdac_predicted.toml"))}
ROWS = ("time_gain", "inl", "offset", "noise", "supply_current", "wakeup", "pd_leakage", "area")
PHASES = ("sample_ns", "lift_ns", "start_ns", "gap_ns", "rst_ns")
TARGETS = ("time_gain_ps_per_mv", "noise_sampling_mv", "noise_reset_mv", "recovery_ns", "margin_ns", "pedestal_mv",
           "settling", "mirror_offset_mv", "mirror_gm_id", "first_gain", "noise_first_mv", "noise_zero_mv",
           "coupling_second_share", "detector_sigma_ps", "first_sigma_ps", "first_delay_ns", "first_offset_mv",
           "reset_offset_mv", "reset_constants", "steering_offset_mv", "offset_sigma_mv")
FIXED_TRANSISTORS = ("buffer_n", "buffer_p", "delay_n", "delay_p", "logic_n", "logic_p", "gate_n", "gate_p",
                     "driver_n", "driver_p")
EDGE_NS = 0.1
RESET_FINGERS = 96
# stage 1 is scaled to each current from this NMOS width
FIRST_REFERENCE_UM = 2.0
# the range of stage 1's current searches at tt and 27 C, uA
LEAST_FIRST_UA, MOST_FIRST_UA = 4.0, 80.0
CURRENT_STEP_UA = 0.1
# steps of a current search whose tries are measured in one delvto run
LEVELS_AHEAD = 4
# passes of the sizing before it gives up
PASSES = 12
# gate nets that never swing rail to rail, or that the bench drives (RST, SAMPLE, START)
STILL = {"IBIAS", "VSS", "VDD", "X1P", "X1N", "X2P", "X2N", "SP", "SN", "RST", "SAMPLE", "START"}
OUTPUT_LOAD_FF = 10.0  # each output's load in the benches


class SpecError(ValueError):
    pass


# specification input

def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SpecError(f"{where} must be a positive number, not {value!r}")
    return float(value)


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number, not {value!r}")
    return float(value)


def table(source, key, where):
    value = source.get(key)
    if not isinstance(value, dict):
        raise SpecError(f"the specification input has no [{where}{key}]")
    return value


def pair(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{where} must be a list of its least and greatest value, not {value!r}")
    low, high = (finite(item, where) for item in value)
    if low >= high:
        raise SpecError(f"{where} lists {low:g} before {high:g}; give the least first")
    return low, high


def pair_of_lengths(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise SpecError(f"{where} must give the NMOS and the PMOS length, not {value!r}")
    return value


def load_spec(path=SPEC):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read the specification input {path}: {error.strerror}") from None
    try:
        spec = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"the specification input {path} is not valid TOML: {error}") from None

    conditions = table(spec, "conditions", "")
    for key in ("vdd", "vcm", "period_ns", "lsb_mv", "range_mv"):
        positive(conditions.get(key), f"[conditions] {key}")
    rows = table(spec, "rows", "")
    for name in ROWS:
        row = rows.get(name)
        if not isinstance(row, dict) or not isinstance(row.get("figure"), str):
            raise SpecError(f"[rows] {name} must give its figure and limit")
        if "min" not in row and "max" not in row:
            raise SpecError(f"[rows] {name} has no limit")
        for bound in ("min", "max"):
            if bound in row:
                finite(row[bound], f"[rows] {name} {bound}")
    interface = table(spec, "interface", "")
    pair(interface.get("cdac_pf"), "[interface] cdac_pf")
    pair(interface.get("plate_cm_mv"), "[interface] plate_cm_mv")
    corners = table(interface, "cap_corners", "interface.")
    for key in ("low", "high"):
        positive(corners.get(key), f"[interface.cap_corners] {key}")
    phases = table(spec, "phases", "")
    for key in PHASES:
        positive(phases.get(key), f"[phases] {key}")
    total = sum(phases[key] for key in PHASES)
    if abs(total - conditions["period_ns"]) > 1e-6:
        raise SpecError(f"the phases add up to {total:g} ns, not the period of {conditions['period_ns']:g} ns")
    for block in (cdac, strongarm):
        try:
            block.check_input(spec)
        except ValueError as error:
            raise SpecError(f"{path}: {error}") from None
    targets = table(spec, "targets", "")
    for key in TARGETS:
        target = table(targets, key, "targets.")
        positive(target.get("value"), f"[targets.{key}] value")
        if target.get("row") not in list(ROWS) + ["margin"] or not isinstance(target.get("reason"), str):
            raise SpecError(f"[targets.{key}] must name its row and give its reason")
    fixed = table(spec, "fixed", "")
    detector = table(fixed, "detector", "fixed.")
    positive(detector.get("delay_ns"), "[fixed.detector] delay_ns")
    for key in ("first_lengths", "second_lengths"):
        for length in pair_of_lengths(detector.get(key), f"[fixed.detector] {key}"):
            positive(length, f"[fixed.detector] {key}")
    for key in ("width", "length", "pmos_share"):
        positive(table(fixed, "switch", "fixed.").get(key), f"[fixed.switch] {key}")
    positive(table(fixed, "mirror", "fixed.").get("fingers"), "[fixed.mirror] fingers")
    for key in ("width", "length", "driver_n", "driver_p", "fanout"):
        positive(table(fixed, "reset", "fixed.").get(key), f"[fixed.reset] {key}")
    for key in ("length", "fingers"):
        positive(table(fixed, "steer", "fixed.").get(key), f"[fixed.steer] {key}")
    parts = table(fixed, "transistor", "fixed.")
    for name in FIXED_TRANSISTORS:
        part = table(parts, name, "fixed.transistor.")
        for key in ("width", "length", "fingers"):
            positive(part.get(key), f"[fixed.transistor.{name}] {key}")
    return spec


def target(spec, key):
    return spec["targets"][key]["value"]


# the record being sized

class Sizing:
    """The record under sizing: the fixed parts of the input and the signal path's parts as they are sized."""

    def __init__(self, spec):
        self.spec = spec
        self.density, self.growth = eq.mim_density()
        conditions = spec["conditions"]
        self.vdd, self.vcm = conditions["vdd"], conditions["vcm"]
        self.capacitors = {}
        self.transistors = {name: dict(part) for name, part in spec["fixed"]["transistor"].items()}
        reset, steer = spec["fixed"]["reset"], spec["fixed"]["steer"]
        # rough sizes to start the passes from, which the steps replace; the reset gate starts near the records' few
        # fingers, since 32 made the first pass's node so large that the mirror missed its offset share there
        for name in ("reset_n", "reset_p"):
            self.transistors[name] = {"width": reset["width"], "length": reset["length"], "fingers": 8}
        self.reset_drivers(8)
        self.transistors["steer"] = {"width": 1.0, "length": steer["length"], "fingers": int(steer["fingers"])}
        self.current_ua = 4.5
        self.lines = []  # wanted against drawn

    @classmethod
    def from_record(cls, spec, design):
        """A Sizing that holds a written record's sizes, to predict its figures again."""
        sizing = cls(spec)
        sizing.capacitors = {name: dict(part) for name, part in design["capacitor"].items()}
        sizing.transistors = {name: dict(part) for name, part in design["transistor"].items()}
        sizing.current_ua = design["budget"]["discharge_current_ua"]
        return sizing

    def reset_drivers(self, fingers):
        """The RST buffers for a reset gate of `fingers` NMOS and PMOS fingers."""
        reset = self.spec["fixed"]["reset"]
        count = max(1, math.ceil(fingers / reset["fanout"]))
        length = self.spec["fixed"]["transistor"]["buffer_n"]["length"]
        for name, width in (("reset_driver_n", reset["driver_n"]), ("reset_driver_p", reset["driver_p"])):
            self.transistors[name] = {"width": width, "length": length, "fingers": count}

    def mim(self, part):
        part["value_ff"] = round(eq.mim_value_ff(part["width"], self.density, self.growth), 2)
        return part

    def square(self, name, value_ff, up=True):
        wanted, side = eq.mim_side(value_ff, self.density, self.growth, up)
        self.capacitors[name] = self.mim({"width": side, "length": side})
        self.lines.append(f"capacitor.{name}: wanted {value_ff:.2f} fF (side {wanted:.4f} um), drawn side {side:g} um, "
                          f"{self.capacitors[name]['value_ff']:.2f} fF")

    def design(self, pedestal_mv=1.0):
        phases = self.spec["phases"]
        return {"conditions": {"vdd": self.vdd, "vcm": self.vcm, "period_ns": self.spec["conditions"]["period_ns"],
                               "cdac_pf": self.spec["interface"]["cdac_pf"][0], "start_ns": phases["start_ns"],
                               "rst_ns": phases["rst_ns"]},
                "budget": {"discharge_current_ua": self.current_ua},
                "constant": {"pedestal_residue_mv": pedestal_mv},
                "capacitor": self.capacitors, "transistor": self.transistors}

    def parts(self, process="tt", temp=27.0):
        return eq.devices(self.design(), process, temp)


def kt(temp):
    return eq.BOLTZMANN * (temp + 273.15)


def sampling_capacitor(sizing):
    """Least C_S (fF) from the two kT/C shares at 125 C, and the row that binds."""
    spec = sizing.spec
    least_top = spec["interface"]["cdac_pf"][0] * 1e-12
    found = {}
    for key, expression in (("noise_sampling_mv", eq.SAMPLING), ("noise_reset_mv", eq.RESET)):
        share = target(spec, key) * 1e-3
        solved = sp.solve(sp.Eq(expression.subs({eq.k: eq.BOLTZMANN, eq.T: eq.HOT + 273.15, eq.C_D: least_top}), share),
                          eq.C_S)
        if not solved:
            raise eq.Infeasible("noise", key, f"no C_S gives {share * 1e3:g} mV")
        found[key] = float(solved[0]) * 1e15
    binding = max(found, key=found.get)

    # the two sampling capacitors alone must fit the area row
    side = math.sqrt(found[binding] / (sizing.density * 1e15))
    area = 2 * side * side
    limit = spec["rows"]["area"]["max"]
    if area > limit:
        raise eq.Infeasible("area", "v_reset" if binding == "noise_reset_mv" else "v_samp",
                            f"{target(spec, binding):g} mV needs C_S = {found[binding] / 1e3:.2f} pF, whose two "
                            f"capacitors alone take {area:.0f} um2 against {limit:g} um2")
    return found[binding], binding, found


def node_at(sizing, process, temp, mim_scale=1.0):
    parts = sizing.parts(process, temp)
    return eq.node_ff(sizing.design(), parts, sizing.vdd, sizing.vcm, mim_scale), parts


def sample_share(sizing, process, temp, level, top_pf, node_ff):
    """Share of alpha left unsettled at the end of SAMPLE."""
    parts = sizing.parts(process, temp)
    resistance = eq.switch_resistance(parts, sizing.vdd, level)
    return eq.evaluate(eq.UNSETTLED, t_s=(sizing.spec["phases"]["sample_ns"] - EDGE_NS) * 1e-9, R_on=resistance,
                       C_D=top_pf * 1e-12, C_S=node_ff * 1e-15)


def gain_at(sizing, process, temp, top_pf=None, plate_mv=0.0):
    top_pf = sizing.spec["interface"]["cdac_pf"][0] if top_pf is None else top_pf
    node, parts = node_at(sizing, process, temp)
    mirror = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)
    settled = 1 - sample_share(sizing, process, temp, sizing.vcm + plate_mv * 1e-3, top_pf, node)
    ideal = eq.evaluate(eq.GAIN, C_D=top_pf * 1e-12, C_S=node * 1e-15, I_D=mirror["current_ua"] * 1e-6) * 1e9
    return ideal * settled, {"node_ff": node, "current_ua": mirror["current_ua"], "settled": settled}


def size_current(sizing):
    """Reference current from the time-gain target at the least of the 15 corners, on a 0.1 uA step below."""
    wanted = target(sizing.spec, "time_gain_ps_per_mv")
    gains = {name: gain_at(sizing, *corner)[0] for name, corner in eq.CORNERS.items()}
    corner, least = lookup.pick(gains)
    current = sizing.current_ua * least / wanted
    drawn = math.floor(current / CURRENT_STEP_UA + 1e-9) * CURRENT_STEP_UA
    sizing.lines.append(f"reference current: wanted {current:.3f} uA (least gain {least:.2f} ps/mV at {corner} with "
                        f"{sizing.current_ua:g} uA), drawn {drawn:.1f} uA")
    sizing.current_ua = round(drawn, 1)
    return corner


def slow_node(sizing, scale):
    node, parts = node_at(sizing, *eq.SLOW, mim_scale=scale)
    mirror = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)
    return node, mirror["current_ua"]


def ramps(sizing, pedestal_mv=None):
    """N ramp at the top of the range at the lowest common mode, largest C_D and low cap corner, and the P ramp
    with the detector delay at the highest common mode, largest C_D and high cap corner, both at ss and -40 C.
    The P ramp carries V_PED as the V_PED equation gives it there; with the record's measured V_PED (at the
    least C_D, tt and 27 C) that is scaled by the measured against the predicted V_PED. Neither ramp counts the
    sampling switch's injection step."""
    spec = sizing.spec
    corners, top = spec["interface"]["cap_corners"], spec["interface"]["cdac_pf"][1]
    low_cm, high_cm = spec["interface"]["plate_cm_mv"]
    found = {}
    for key, scale, plate, expression in (("T_N", corners["low"], -low_cm, eq.RAMP_N),
                                          ("T_P", corners["high"], high_cm, eq.RAMP_P)):
        node, current = slow_node(sizing, scale)
        values = dict(V_DD=sizing.vdd, C_LS=sizing.capacitors["level_shift_p"]["value_ff"] * scale * 1e-15,
                      C_PED=sizing.capacitors["pedestal"]["value_ff"] * scale * 1e-15, C_S=node * 1e-15,
                      C_D=top * scale * 1e-12, I_D=current * 1e-6, V_cm=plate * 1e-3,
                      V_res=spec["conditions"]["range_mv"] * 1e-3, t_det=spec["fixed"]["detector"]["delay_ns"] * 1e-9)
        values["V_PED"] = eq.evaluate(eq.PEDESTAL, **values)
        if pedestal_mv is not None:
            values["V_PED"] *= pedestal_mv / predicted_pedestal_mv(sizing)
        found[key] = eq.evaluate(expression, **values) * 1e9
    return found


def predicted_pedestal_mv(sizing):
    """V_PED from its equation at the least C_D, tt and 27 C, where the record's is measured."""
    node, _ = node_at(sizing, "tt", 27.0)
    return eq.evaluate(eq.PEDESTAL, V_DD=sizing.vdd, C_D=sizing.spec["interface"]["cdac_pf"][0] * 1e-12,
                       C_S=node * 1e-15, C_PED=sizing.capacitors["pedestal"]["value_ff"] * 1e-15) * 1e3


def size_lift(sizing):
    """Least C_LS whose N ramp lasts the recovery target; the P ramp must then end the margin before START falls."""
    spec = sizing.spec
    recovery = target(spec, "recovery_ns")
    node, _ = slow_node(sizing, spec["interface"]["cap_corners"]["low"])

    # start from a lift that only just covers the residue's common mode, and step up
    low_cm, _ = spec["interface"]["plate_cm_mv"]
    value = (-low_cm + spec["conditions"]["range_mv"] / 2) * 1e-3 * node / sizing.vdd
    for _ in range(40):
        sizing.square("level_shift_p", value)
        sizing.lines.pop()
        found = ramps(sizing)
        if found["T_N"] >= recovery:
            break
        # dT_N / dC_LS = V_DD / I_D, so step by the missing time
        value += max((recovery - found["T_N"]) * 1e-9 * sizing.current_ua * 1e-6 / sizing.vdd * 1e15, 0.01)
    else:
        raise eq.Infeasible("inl", "T_N", f"no C_LS gives an N ramp of {recovery:g} ns")
    sizing.square("level_shift_p", value)
    sizing.capacitors["level_shift_n"] = dict(sizing.capacitors["level_shift_p"])
    # the first pass starts from rough sizes and may overshoot
    if getattr(sizing, "passes", 0) >= 1:
        check_margin(sizing, found)
    return found


def check_margin(sizing, found=None):
    """The P ramp with the lift must end the margin before START falls."""
    spec = sizing.spec
    latest = spec["phases"]["start_ns"] - target(spec, "margin_ns")
    found = ramps(sizing) if found is None else found
    if found["T_P"] > latest:
        raise eq.Infeasible("margin", "T_P", f"the N ramp needs C_LS = {sizing.capacitors['level_shift_p']['value_ff']:.2f} "
                            f"fF, and with it the P ramp and the detector end {found['T_P']:.2f} ns after START rises, "
                            f"past {latest:g} ns ({spec['phases']['start_ns']:g} ns of START less the "
                            f"{target(spec, 'margin_ns'):g} ns margin)")


def size_pedestal(sizing):
    """C_PED for the pedestal target at the residue at the largest alpha (largest C_D), where it is least."""
    node, _ = node_at(sizing, "tt", 27.0)
    top = sizing.spec["interface"]["cdac_pf"][1] * 1e-12
    alpha = eq.evaluate(eq.ALPHA, C_D=top, C_S=node * 1e-15)
    value = target(sizing.spec, "pedestal_mv") * 1e-3 * alpha * node / sizing.vdd
    sizing.square("pedestal", value)


def size_switch(sizing):
    """Fewest even NMOS fingers that leave at most the settling target of alpha at ss and -40 C, with the plates
    at the highest common mode and the largest C_D; the PMOS is its share of the NMOS, at least two fingers."""
    spec = sizing.spec
    switch = spec["fixed"]["switch"]
    wanted = target(spec, "settling")
    level = sizing.vcm + spec["interface"]["plate_cm_mv"][1] * 1e-3
    for fingers in range(2, 41, 2):
        pmos = max(2, 2 * round(fingers * switch["pmos_share"] / 2))
        sizing.transistors["sample_n"] = {"width": switch["width"], "length": switch["length"], "fingers": fingers}
        sizing.transistors["sample_p"] = {"width": switch["width"], "length": switch["length"], "fingers": pmos}
        node, _ = node_at(sizing, *eq.SLOW)
        share = sample_share(sizing, *eq.SLOW, level, spec["interface"]["cdac_pf"][1], node)
        if share <= wanted:
            sizing.lines.append(f"sampling switch: {fingers} NMOS and {pmos} PMOS fingers of {switch['width']:g}/"
                                f"{switch['length']:g} um leave {share * 100:.2f} % of alpha (at most {wanted * 100:g} %)")
            return share
    raise eq.Infeasible("time_gain", "epsilon", f"40 fingers still leave {share * 100:.1f} % of alpha unsettled")


def steer_offset(sizing, process, temp):
    node, parts = node_at(sizing, process, temp)
    mirror = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)
    alpha = eq.evaluate(eq.ALPHA, C_D=sizing.spec["interface"]["cdac_pf"][0] * 1e-12, C_S=node * 1e-15)
    return switches.steer_share(parts, mirror, sizing.vdd, node, alpha)


def size_steer(sizing):
    """The narrowest table finger width of the steering pair whose offset share holds at every one of the 15
    corners."""
    wanted = target(sizing.spec, "steering_offset_mv")
    first = "fs_cold"
    for width in grid.WIDTHS:
        sizing.transistors["steer"]["width"] = width
        # a width that fails at one corner fails, so the corner that failed the width before is tried first
        share = steer_offset(sizing, *eq.CORNERS[first])
        if share > wanted:
            worst, corner = share, first
            continue
        shares = {name: steer_offset(sizing, *corner) for name, corner in eq.CORNERS.items()}
        corner, worst = lookup.pick(shares, greatest=True)
        if worst <= wanted:
            sizing.lines.append(f"steering pair: {width:g}/{sizing.transistors['steer']['length']:g} um, offset share "
                                f"{worst:.3f} mV at {corner} (at most {wanted:g})")
            return worst
        first = corner
    raise eq.Infeasible("offset", "sigma_T", f"the widest table finger of the steering pair leaves {worst:.3f} mV at "
                        f"{corner} against its share of {wanted:g} mV")


def reset_inputs(sizing, process, temp):
    """The device tables and switches.reset_phase() of the reset of S at one corner."""
    phases = sizing.spec["phases"]
    node, parts = node_at(sizing, process, temp)
    ramp = ramp_inputs(sizing, process, temp)
    return parts, switches.reset_phase(ramp["slope"], ramp["lifts"][1], node,
                                       sizing.capacitors["coupling_first"]["value_ff"], phases["start_ns"],
                                       phases["rst_ns"])


def reset_figures(sizing, process, temp):
    """The shortfall (V), the offset share (mV) and the time constants in RST of the reset gate at one corner."""
    parts, inputs = reset_inputs(sizing, process, temp)
    left, share = switches.reset_share(parts, sizing.vdd, sizing.vcm, **inputs)
    constants = switches.reset_constants(parts, sizing.vdd, sizing.vcm, inputs["capacitance_ff"], inputs["duration_ns"])
    return left, share, constants


def size_reset(sizing):
    """The fewest reset fingers (as many NMOS as PMOS) whose offset share and time constants in RST hold at every
    one of the 15 corners, searched at the corner that binds until no corner binds more."""
    wanted, constants = target(sizing.spec, "reset_offset_mv"), target(sizing.spec, "reset_constants")

    def short(fingers, corner):
        """How far a size is from meeting both targets at a corner, as a ratio; at most 1 meets them."""
        for name in ("reset_n", "reset_p"):
            sizing.transistors[name]["fingers"] = fingers
        sizing.reset_drivers(fingers)
        _, share, held = reset_figures(sizing, *eq.CORNERS[corner])
        return max(share / wanted, constants / held)

    fingers, corner = 1, "ss_cold"
    for _ in range(len(eq.CORNERS)):
        if short(RESET_FINGERS, corner) > 1:
            raise eq.Infeasible("offset", "sigma_R", f"{RESET_FINGERS} reset fingers leave {corner} "
                                f"{short(RESET_FINGERS, corner):.2f} times past the reset gate's targets")
        low, high = fingers - 1, RESET_FINGERS
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (low, middle) if short(middle, corner) <= 1 else (middle, high)
        fingers = high
        found = {name: short(fingers, name) for name in eq.CORNERS}
        corner, worst = lookup.pick(found, greatest=True)
        if worst <= 1:
            left, share, held = reset_figures(sizing, *eq.CORNERS[corner])
            sizing.lines.append(f"reset gate: {fingers} NMOS and {fingers} PMOS fingers of "
                                f"{sizing.transistors['reset_n']['width']:g}/{sizing.transistors['reset_n']['length']:g} um, "
                                f"at {corner} offset share {share:.3f} mV (at most {wanted:g}) and "
                                f"{held:.2f} time constants in RST (at least "
                                f"{constants:g}), S {left * 1e3:.3f} mV short of VCM there when RST ends")
            return share
    raise eq.Infeasible("offset", "sigma_R", f"the reset fingers did not settle over the corners ({fingers} at {corner})")


def mirror_offset(sizing, parts, node):
    mirror = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)
    lift = sizing.vdd * sizing.capacitors["level_shift_p"]["value_ff"] / node
    pedestal = sizing.vdd * sizing.capacitors["pedestal"]["value_ff"] / node
    part = sizing.transistors["discharge"]
    row = lookup.mismatch_row(parts.rows, "nfet_01v8", part["length"], part["width"])
    a_vt, a_beta = row["a_vt"], row["a_beta"]
    # A_VT in mV um, A_beta in % um, so the beta term is taken to mV per volt of swing
    return eq.evaluate(eq.MIRROR_OFFSET, swing=(lift + pedestal / 2), C_D=1e-12, C_S=node * 1e-15,
                       **{"g_m/I_D": mirror["output"]["gm_id"]}, A_VT=a_vt, A_beta=a_beta * 10,
                       W=part["width"] * part["fingers"], L=part["length"])


def size_mirror(sizing):
    """The mirror at the tables' longest L and the layout's four fingers, with the narrowest table finger width that
    keeps it in moderate inversion (g_m/I_D target) at tt and 27 C; it must then meet its offset share."""
    spec = sizing.spec
    wanted, least = target(spec, "mirror_offset_mv"), target(spec, "mirror_gm_id")
    fingers = int(spec["fixed"]["mirror"]["fingers"])
    length = grid.LENGTHS[-1]
    for width in grid.WIDTHS:
        part = {"width": width, "length": length, "fingers": fingers}
        sizing.transistors["reference"], sizing.transistors["discharge"] = dict(part), dict(part)
        node, parts = node_at(sizing, "tt", 27.0)
        gm_id = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)["output"]["gm_id"]
        if gm_id < least:
            continue
        found = mirror_offset(sizing, parts, node)
        if found > wanted:
            raise eq.Infeasible("offset", "sigma_D", f"the mirror at {width:g}/{length:g} um leaves {found:.3f} mV "
                                f"against its share of {wanted:g} mV")
        sizing.lines.append(f"mirror: {fingers} fingers of {width:g}/{length:g} um, g_m/I_D {gm_id:.2f} /V (at least "
                            f"{least:g}), offset share {found:.3f} mV (at most {wanted:g})")
        return found
    raise eq.Infeasible("inl", "g_m/I_D", f"no table finger width keeps the mirror at g_m/I_D {least:g} /V")


def size_detector(sizing):
    """Stage 2 at the least width with its threshold at VCM, stage 1 at the widest PMOS its gain target allows and
    the current its delay target at ss and -40 C needs, the auto-zero switches at the least size, and the
    coupling capacitors and stage 1's load from their noise and drive targets."""
    spec = sizing.spec
    lengths = spec["fixed"]["detector"]
    least = det.LEAST_WIDTH
    for name in ("zero_n", "zero_p"):
        sizing.transistors[name] = {"width": least, "length": 0.15, "fingers": 1}

    ratio = det.ratio_by_threshold(sizing, det.SECOND, lengths["second_lengths"], least)
    det.set_stage(sizing, det.SECOND, lengths["second_lengths"], least, ratio)
    second = det.point(sizing, det.SECOND)
    sizing.lines.append(f"detector stage 2: {describe(sizing, det.SECOND)}, threshold {second['threshold']:.3f} V at "
                        f"tt and 27 C, {second['current'] * 1e6:.2f} uA, gain {second['gain']:.1f}")

    wanted = target(spec, "first_gain")
    _, binding = first_current(sizing, wanted)
    first = det.point(sizing, det.FIRST)
    sizing.lines.append(f"detector stage 1: {describe(sizing, det.FIRST)}, threshold {first['threshold']:.3f} V, "
                        f"{first['current'] * 1e6:.2f} uA ({binding}), gain {first['gain']:.1f} (at least {wanted:g})")

    node, _ = node_at(sizing, "tt", eq.HOT)
    top = spec["interface"]["cdac_pf"][0] * 1e3
    alpha = top / (top + node)
    sizing.square("coupling_first", det.coupling_first_ff(sizing, alpha, target(spec, "noise_zero_mv")))
    sizing.square("coupling_second", det.coupling_second_ff(sizing, target(spec, "coupling_second_share")))
    sizing.square("first_load", max(det.first_load_ff(sizing, alpha, target(spec, "noise_first_mv")), 0.0))


def describe(sizing, names):
    return " and ".join(f"{sizing.transistors[name]['width']:g}/{sizing.transistors[name]['length']:g} um"
                        for name in names)


def ramp_inputs(sizing, process, temp):
    """The ramp of S (mV/ns) and its swings above VCM at START (mV, P and N) at zero residue, for the stage model."""
    node, parts = node_at(sizing, process, temp)
    mirror = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)
    lift = sizing.vdd * sizing.capacitors["level_shift_p"]["value_ff"] / node * 1e3
    pedestal = sizing.vdd * sizing.capacitors["pedestal"]["value_ff"] / node * 1e3
    return {"slope": mirror["current_ua"] / node * 1e3, "lifts": (lift + pedestal, lift)}


def least_current(check, low, high, what, steps=8, ahead=None, ends=False):
    """Least stage 1 current (uA) between low and high for which check(current) holds, on a geometric search.
    ahead(low, high, levels), if given, is told the bracket before every LEVELS_AHEAD steps; with ends, the first
    call comes before the bracket's ends are checked, as ahead(low, high, levels, ends=True), so that it can take
    them along."""
    if ahead and ends:
        ahead(low, high, min(LEVELS_AHEAD, steps), ends=True)
    if not check(high):
        raise eq.Infeasible("offset" if "offset" in what else "margin", "I_1", f"no stage 1 current up to {high:g} uA "
                            f"gives {what}")
    if check(low):
        return low
    for step in range(steps):
        if ahead and step % LEVELS_AHEAD == 0 and not (ends and step == 0):
            ahead(low, high, min(LEVELS_AHEAD, steps - step))
        middle = math.sqrt(low * high)
        low, high = (low, middle) if check(middle) else (middle, high)
    return high


# stage 1's offset share by record and ramp, since a pass that repeats the one before asks for the same ones
FIRST_OFFSETS = {}


def first_offset(sizing):
    """Stage 1's share of the offset at ss and -40 C (mV), from the stage model with its noise load on Y1."""
    gain = gain_at(sizing, *eq.SLOW)[0]
    inputs = ramp_inputs(sizing, *eq.SLOW)
    key = (repr(sizing.design()), repr(inputs), gain)
    if key not in FIRST_OFFSETS:
        found = stages.analyse(sizing.design(), *eq.SLOW, **inputs, gain=gain, groups=("detector_first",))
        FIRST_OFFSETS[key] = found["offset_mv"]["detector_first"]
    return FIRST_OFFSETS[key]


def measure_ahead(sizing, place, process, temp):
    """ahead() of least_current(): measures in one ngspice run the delvto efficacies of every stage 1 that the
    next levels of the search may try, each placed as the search places it."""
    def tries(low, high, levels):
        if not levels:
            return []
        middle = math.sqrt(low * high)
        place(middle)
        sizes = {name: dict(sizing.transistors[name]) for name in det.FIRST}
        return [sizes, *tries(low, middle, levels - 1), *tries(middle, high, levels - 1)]

    def ahead(low, high, levels, ends=False):
        now = {name: dict(sizing.transistors[name]) for name in det.FIRST}
        designs, found = [], []
        for current in (low, high) if ends else ():
            place(current)
            found.append({name: dict(sizing.transistors[name]) for name in det.FIRST})
        for entry in found + tries(low, high, levels):
            design = sizing.design()
            designs.append({**design, "transistor": {**design["transistor"], **entry}})
        sizing.transistors.update(now)
        stages.prepare_efficacies(designs, process, temp)
    return ahead


def first_current(sizing, wanted):
    """Stage 1 at the widest PMOS that keeps its gain, and the least current whose delay at ss and -40 C, with
    its noise load on Y1, meets the delay target and whose offset share there meets its own. Every try is scaled
    from the same NMOS width, so that a current always gives the same sizes and the passes can repeat; the ratio
    is found again at the width the first search lands on, since the gain moves a little with the table width
    the look-up scales from."""
    spec = sizing.spec
    lengths = spec["fixed"]["detector"]["first_lengths"]
    limit, share = target(spec, "first_delay_ns"), target(spec, "first_offset_mv")
    slow = ramp_inputs(sizing, *eq.SLOW)
    width = FIRST_REFERENCE_UM

    def place(current):
        det.set_stage(sizing, det.FIRST, lengths, FIRST_REFERENCE_UM, ratio)
        det.scale_to_current(sizing, det.FIRST, lengths, ratio, current)

    def delay(current):
        place(current)
        return stages.delays(sizing.design(), *eq.SLOW, **slow, first_only=True)["first_ns"]

    def offset(current):
        place(current)
        return first_offset(sizing)

    # every search spans the whole range, so that equal inputs give equal sizes and a cycle of passes repeats
    for _ in range(2):
        ratio = det.ratio_by_gain(sizing, det.FIRST, lengths, wanted, width)
        current = least_current(lambda current: delay(current) <= limit, LEAST_FIRST_UA, MOST_FIRST_UA,
                                f"a stage 1 delay of {limit:g} ns at ss and -40 C")
        binding = f"its delay at ss and -40 C is {delay(current):.3f} ns, at most {limit:g} ns"
        if offset(current) > share:
            current = least_current(lambda current: offset(current) <= share, current, MOST_FIRST_UA,
                                    f"a stage 1 offset share of {share:g} mV at ss and -40 C",
                                    ahead=measure_ahead(sizing, place, *eq.SLOW), ends=True)
            binding = f"its offset share at ss and -40 C is {offset(current):.3f} mV, at most {share:g} mV"
        place(current)
        width = sizing.transistors["detector_n"]["width"]
    return current, binding


def offset_current(sizing):
    """Stage 1's current at tt and 27 C (uA) that the offset share alone asks for: the least whose delay mismatch
    meets its share without a load on Y1, at the record's PMOS to NMOS ratio. It is a check point against the
    offset study, and the record's current is what the delay target sets."""
    spec = sizing.spec
    lengths = spec["fixed"]["detector"]["first_lengths"]
    share, gain = target(spec, "first_sigma_ps"), target(spec, "time_gain_ps_per_mv")
    kept = {name: dict(sizing.transistors[name]) for name in det.FIRST}
    load = dict(sizing.capacitors["first_load"])
    ratio = kept["detector_p"]["width"] / kept["detector_n"]["width"]
    room = ramp_inputs(sizing, "tt", 27.0)
    low, high = 2.0, 40.0

    def sigma(current):
        det.scale_to_current(sizing, det.FIRST, lengths, ratio, current)
        sizing.capacitors["first_load"] = {**load, "value_ff": 0.0}
        found = stages.analyse(sizing.design(), gain=gain, **room, groups=("detector_first",))["sigma_ps"]["detector_first"]
        sizing.capacitors["first_load"] = load
        return found

    # Each try needs the delvto efficacy of its stage 1, and an ngspice run costs about 4 s whatever it holds,
    # so the sizes that the next levels of the search may try are measured together. A try scales stage 1 from
    # the sizes of the try before it, and so does this.
    def scaled(current, start):
        sizing.transistors.update(start)
        det.scale_to_current(sizing, det.FIRST, lengths, ratio, current)
        return {name: dict(sizing.transistors[name]) for name in det.FIRST}

    def tries(low, high, start, levels):
        if not levels:
            return []
        middle = math.sqrt(low * high)
        sizes = scaled(middle, start)
        return [sizes, *tries(low, middle, sizes, levels - 1), *tries(middle, high, sizes, levels - 1)]

    def measure(sizes):
        designs = []
        for entry in sizes:
            design = sizing.design()
            designs.append({**design, "transistor": {**design["transistor"], **entry}})
        stages.prepare_efficacies(designs)

    def ahead(low, high, levels):
        now = {name: dict(sizing.transistors[name]) for name in det.FIRST}
        measure(tries(low, high, now, levels))
        sizing.transistors.update(now)

    try:
        top = scaled(high, kept)
        bottom = scaled(low, top)
        measure([kept, top, bottom, *tries(low, high, bottom, LEVELS_AHEAD)])
        sizing.transistors.update(kept)
        found = least_current(lambda current: sigma(current) <= share, low, high, f"{share:g} ps of stage 1 delay "
                              "mismatch", steps=7, ahead=ahead)
    finally:
        sizing.transistors.update(kept)
        sizing.capacitors["first_load"] = load
    return found


class Unsettled(ValueError):
    pass


def drawn_sizes(sizing):
    """Every drawn size of the record under sizing, by part."""
    found = {f"capacitor.{name}": (part["width"], part["length"]) for name, part in sizing.capacitors.items()}
    found.update({f"transistor.{name}": (part["width"], part["length"], part["fingers"])
                  for name, part in sizing.transistors.items()})
    found["reference current"] = sizing.current_ua
    return found


def settled(passes):
    """Index of the pass whose sizes stand, or None while they still move; passes holds drawn_sizes() of each
    pass in order. Sizes equal to those of the pass before have settled. Sizes equal to an earlier pass close a
    cycle, and of the passes in it we keep the one with the widest stage 1, then the largest sizes part by part."""
    last = passes[-1]
    for first in range(len(passes) - 2, -1, -1):
        if passes[first] == last:
            return max(range(first + 1, len(passes)), key=lambda index: rank(passes[index]))
    return None


def rank(sizes):
    # stage 1 is sized to its delay target, and of two grid points the wider meets it with room to spare
    first = tuple(sizes.get(f"transistor.{name}", ()) for name in det.FIRST)
    return first, sorted(sizes.items())


def changing(passes):
    """The parts whose sizes differ between the last two passes."""
    before, last = passes[-2], passes[-1]
    return [name for name in sorted(set(before) | set(last)) if before.get(name) != last.get(name)]


def resize_sample(sizing, least, binding):
    """C_S drawn so that the node holds at least `least` fF with its parasitics. The parasitics move a little with
    C_S itself, so the side is found again until it repeats, and of two sides that take turns the larger is kept."""
    sides = []
    while True:
        node, _ = node_at(sizing, "tt", 27.0)
        parasitic = node - sizing.capacitors["sample"]["value_ff"]
        wanted, side = eq.mim_side(least - parasitic, sizing.density, sizing.growth)
        if side in sides or len(sides) == 6:
            side = max(side, sides[-1])
            break
        sides.append(side)
        sizing.capacitors["sample"] = sizing.mim({"width": side, "length": side})
    sizing.capacitors["sample"] = sizing.mim({"width": side, "length": side})
    sizing.lines.append(f"capacitor.sample: wanted {least - parasitic:.2f} fF (side {wanted:.4f} um), drawn side "
                        f"{side:g} um, {sizing.capacitors['sample']['value_ff']:.2f} fF (C_S at least {least:.1f} fF "
                        f"from {binding}, {parasitic:.1f} fF of it parasitic)")


def size_rest(sizing):
    """The steps after the detector; gives the corner where the time gain is least."""
    size_switch(sizing)
    size_steer(sizing)
    size_mirror(sizing)
    corner = size_current(sizing)
    size_lift(sizing)
    size_pedestal(sizing)
    size_reset(sizing)
    return corner


def size(spec, say=lambda line: None):
    """The sized record (without V_PED) and its Sizing; `say` takes a line of progress after each pass."""
    sizing = Sizing(spec)
    least, binding, _ = sampling_capacitor(sizing)
    first, second = spec["fixed"]["detector"]["first_lengths"], spec["fixed"]["detector"]["second_lengths"]
    # rough sizes to start the passes from, at the specification's detector lengths
    sizing.transistors.update({"reference": {"width": 2.0, "length": 8.0, "fingers": 4},
                               "discharge": {"width": 2.0, "length": 8.0, "fingers": 4},
                               "sample_n": {"width": 2.0, "length": 0.15, "fingers": 8},
                               "sample_p": {"width": 2.0, "length": 0.15, "fingers": 2},
                               "detector_n": {"width": 4.0, "length": first[0], "fingers": 1},
                               "detector_p": {"width": 8.0, "length": first[1], "fingers": 1},
                               "second_n": {"width": 0.42, "length": second[0], "fingers": 1},
                               "second_p": {"width": 0.6, "length": second[1], "fingers": 1},
                               "zero_n": {"width": 0.42, "length": 0.15, "fingers": 1},
                               "zero_p": {"width": 0.42, "length": 0.15, "fingers": 1}})
    sizing.square("coupling_first", 900.0)
    sizing.square("coupling_second", 53.0)
    sizing.square("first_load", 7.6)
    sizing.square("sample", least * 0.9)
    sizing.square("level_shift_p", 0.045 * least)
    sizing.capacitors["level_shift_n"] = dict(sizing.capacitors["level_shift_p"])
    sizing.square("pedestal", 0.016 * least)

    # the parasitics, the current, the lift and the detector move each other, so the passes run until the drawn
    # sizes repeat
    passes, kept = [], None
    while kept is None:
        if len(passes) == PASSES:
            moving = changing([entry["sizes"] for entry in passes])
            raise Unsettled(f"the sizes did not settle in {PASSES} passes: {', '.join(moving)} still change from pass "
                            "to pass")
        sizing.lines = []
        resize_sample(sizing, least, binding)
        start = len(sizing.lines)
        size_detector(sizing)
        detector = sizing.lines[start:]
        corner = size_rest(sizing)
        sizing.passes = len(passes) + 1
        passes.append({"sizes": drawn_sizes(sizing), "sample": sizing.lines[:start], "detector": detector, "corner": corner,
                       "capacitors": copy.deepcopy(sizing.capacitors), "transistors": copy.deepcopy(sizing.transistors),
                       "current_ua": sizing.current_ua})
        kept = settled([entry["sizes"] for entry in passes])
        moved = "" if len(passes) == 1 else f", {len(changing([entry['sizes'] for entry in passes]))} parts moved"
        say(f"  pass {len(passes)}: C_S {sizing.capacitors['sample']['value_ff']:.1f} fF, I_D {sizing.current_ua:.3f} uA, "
            f"stage 1 {sizing.transistors['detector_n']['width']:g}/{sizing.transistors['detector_p']['width']:g} um"
            f"{moved}")

    # a pass picked from a cycle must hold its own sizes through the steps that follow the detector; its C_S is
    # kept as drawn, since in a cycle C_S and the parts it sizes take turns by a grid step
    chosen = passes[kept]
    sizing.capacitors, sizing.transistors = chosen["capacitors"], chosen["transistors"]
    sizing.current_ua, corner = chosen["current_ua"], chosen["corner"]
    if kept != len(passes) - 1:
        sizing.lines = chosen["sample"] + chosen["detector"]
        corner = size_rest(sizing)
        moved = changing([chosen["sizes"], drawn_sizes(sizing)])
        if moved:
            raise Unsettled(f"pass {kept + 1} of a cycle does not hold its own sizes: {', '.join(moved)} move")
    check_margin(sizing)
    sizing.binding = {"C_S": binding, "I_D": corner}
    return sizing


# predictions

def supply_current(sizing, process, temp):
    spec = sizing.spec
    node, parts = node_at(sizing, process, temp)
    mirror = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)
    lift_mv = sizing.vdd * sizing.capacitors["level_shift_p"]["value_ff"] / node * 1e3
    pedestal_mv = sizing.vdd * sizing.capacitors["pedestal"]["value_ff"] / node * 1e3
    stages, _, _ = eq.stage_currents(parts, sizing.vdd, lift_mv, pedestal_mv,
                                     sizing.capacitors["coupling_first"]["value_ff"],
                                     eq.first_input_ff(parts, sizing.vdd), spec["phases"],
                                     mirror["current_ua"] / node * 1e3)
    fingers = netlist.vtc_writer(sizing.design()).fingers
    switched = eq.switched_ff(parts, sizing.vdd, fingers, STILL)
    driven = (2 * sizing.capacitors["level_shift_p"]["value_ff"] + sizing.capacitors["pedestal"]["value_ff"]
              + 2 * sizing.capacitors["first_load"]["value_ff"] + 2 * OUTPUT_LOAD_FF)
    dynamic = (switched + driven) * sizing.vdd / spec["conditions"]["period_ns"]  # fF V / ns = uA
    return sizing.current_ua + 2 * mirror["current_ua"] + stages + dynamic


def gains(sizing):
    return {name: round(gain_at(sizing, process, temp)[0], 3) for name, (process, temp) in eq.CORNERS.items()}


# NB's bias at each corner, the inputs of the power-down step
BIAS_TABLES = {"nb_gate_v": "gate_v", "nb_gm_us": "gm_us", "nb_c_ff": "c_nb_ff", "nb_tau_ns": "tau_ns",
               "nb_settle_ns": "settle_ns", "nb_slew_ns": "slew_ns", "nb_drained_ns": "drained_ns"}


def predict(sizing):
    spec = sizing.spec
    figures = {"time_gain_ps_per_mv": {}, "supply_current_ua": {}, "mirror_inl_lsb": {}}
    figures.update({table: {} for table in BIAS_TABLES})
    for name, (process, temp) in eq.CORNERS.items():
        gain, found = gain_at(sizing, process, temp)
        figures["time_gain_ps_per_mv"][name] = round(gain, 3)
        figures["supply_current_ua"][name] = round(supply_current(sizing, process, temp), 2)
        parts = sizing.parts(process, temp)
        mirror = mirror_point(parts, sizing.vdd, sizing.vcm, sizing.current_ua)
        settling = bias.predict(sizing, process, temp)
        for table, key in BIAS_TABLES.items():
            figures[table][name] = round(settling[key], 4)
        steer = mirror["steer"]
        follow = steer["gds"] / (steer["gm"] + steer["gmb"] + steer["gds"])
        swing = spec["conditions"]["range_mv"] * 1e-3 * eq.evaluate(
            eq.ALPHA, C_D=spec["interface"]["cdac_pf"][0] * 1e-12, C_S=found["node_ff"] * 1e-15)
        bow = eq.evaluate(eq.MIRROR_INL, g_ds=mirror["output"]["gds"], dV_S=swing * follow,
                          I_D=mirror["current_ua"] * 1e-6)
        figures["mirror_inl_lsb"][name] = round(bow * 2 * spec["conditions"]["range_mv"] / spec["conditions"]["lsb_mv"], 5)

    node, parts = node_at(sizing, "tt", 27.0)
    top = spec["interface"]["cdac_pf"][0] * 1e-12
    hot, _ = node_at(sizing, "tt", eq.HOT)
    single = {
        "node_ff": round(node, 2),
        "alpha": round(eq.evaluate(eq.ALPHA, C_D=top, C_S=node * 1e-15), 4),
        "pedestal_residue_mv": round(predicted_pedestal_mv(sizing), 3),
        "lift_mv": round(eq.evaluate(eq.LIFT, V_DD=sizing.vdd, C_S=node * 1e-15,
                                     C_LS=sizing.capacitors["level_shift_p"]["value_ff"] * 1e-15) * 1e3, 2),
        "slope_mv_per_ns": round(eq.evaluate(eq.SLOPE, I_D=sizing.current_ua * 1e-6, C_S=node * 1e-15) * 1e-6, 3),
        "noise_sampling_mv": round(eq.evaluate(eq.SAMPLING, k=eq.BOLTZMANN, T=eq.HOT + 273.15, C_D=top,
                                               C_S=hot * 1e-15) * 1e3, 4),
        "noise_reset_mv": round(eq.evaluate(eq.RESET, k=eq.BOLTZMANN, T=eq.HOT + 273.15, C_S=hot * 1e-15) * 1e3, 4),
        "mirror_offset_mv": round(mirror_offset(sizing, parts, node), 4),
        "unsettled_slow_high": round(sample_share(sizing, *eq.SLOW, sizing.vcm + spec["interface"]["plate_cm_mv"][1] * 1e-3,
                                                  spec["interface"]["cdac_pf"][1], node_at(sizing, *eq.SLOW)[0]), 5),
    }
    tables, detector = det.figures(sizing, eq.evaluate(eq.ALPHA, C_D=top, C_S=hot * 1e-15))
    figures.update(tables)
    figures["detector_delay_ns"] = {}
    for name, (process, temp) in eq.CORNERS.items():
        delays = stages.delays(sizing.design(), process, temp, **ramp_inputs(sizing, process, temp))
        figures["detector_delay_ns"][name] = round(sum(delays.values()), 4)
    single.update(detector)
    return figures, single


def predict_ramps(sizing, pedestal_mv):
    """The ramps at ss and -40 C with the record's measured V_PED, and the margin before START falls."""
    window = ramps(sizing, pedestal_mv)
    return {"ramp_n_slow_ns": round(window["T_N"], 3), "ramp_p_slow_ns": round(window["T_P"], 3),
            "margin_slow_ns": round(sizing.spec["phases"]["start_ns"] - window["T_P"], 3)}


# writing

def part_lines(group, name, part):
    keys = ("width", "length", "value_ff") if group == "capacitor" else ("width", "length", "fingers")
    return [f"[{group}.{name}]", *(f"{key} = {part[key]!r}" for key in keys), ""]


SIZED_CAPACITORS = ("sample", "level_shift_p", "level_shift_n", "pedestal", "coupling_first", "coupling_second",
                    "first_load")
SIZED_TRANSISTORS = ("reference", "discharge", "steer", "sample_n", "sample_p", "reset_n", "reset_p", "reset_driver_n",
                     "reset_driver_p", "detector_n",
                     "detector_p", "second_n", "second_p", "zero_n", "zero_p")


def record_text(sizing, pedestal_mv, source):
    spec = sizing.spec
    node, _ = node_at(sizing, "tt", 27.0)
    top = spec["interface"]["cdac_pf"][0]
    alpha = top * 1e3 / (top * 1e3 + node)
    lines = [f"# Design record of the VTC, written by `tisko size` from {source}; do not edit, change the input and",
             "# run it again (doc/sizing.rst).", "",
             "[conditions]", f"vdd = {sizing.vdd!r}", f"vcm = {sizing.vcm!r}",
             f"period_ns = {spec['conditions']['period_ns']!r}", f"cdac_pf = {top!r}",
             f"start_ns = {spec['phases']['start_ns']!r}", f"rst_ns = {spec['phases']['rst_ns']!r}", "",
             "[budget]", f"node_capacitance_ff = {round(node, 1)!r}", f"alpha = {round(alpha, 3)!r}",
             f"time_gain_ps_per_mv = {target(spec, 'time_gain_ps_per_mv')!r}",
             f"discharge_current_ua = {sizing.current_ua!r}",
             f"level_shift_mv = {round(sizing.vdd * sizing.capacitors['level_shift_p']['value_ff'] / node * 1e3, 1)!r}",
             f"pedestal_mv = {round(sizing.vdd * sizing.capacitors['pedestal']['value_ff'] / node * 1e3, 1)!r}", "",
             "# V_PED, the pedestal referred to the residue: DeltaT(0) / G of the mc bench without mismatch at tt, 27 C on",
             "# the schematic, measured by tisko size on the record it writes",
             "[constant]", f"pedestal_residue_mv = {pedestal_mv!r}", "",
             "# sized by the equations; cap_mim_m3_1 sizes in um, value at the nominal cap corner"]
    for name in SIZED_CAPACITORS:
        lines += part_lines("capacitor", name, sizing.capacitors[name])
    lines.append("# nfet_01v8 and pfet_01v8, width per finger and length in um")
    for name in SIZED_TRANSISTORS:
        lines += part_lines("transistor", name, sizing.transistors[name])
    lines.append("# taken from the specification input as they are")
    for name in FIXED_TRANSISTORS:
        lines += part_lines("transistor", name, sizing.transistors[name])
    return "\n".join(lines).rstrip() + "\n"


def settled_alpha(sizing, top_pf):
    _, found = gain_at(sizing, "tt", 27.0, top_pf)
    return eq.evaluate(eq.ALPHA, C_D=top_pf * 1e-12, C_S=found["node_ff"] * 1e-15) * found["settled"]


def offset_inputs(sizing, delays, process="tt", temp=27.0):
    """What the offset prediction takes from a nominal run, here from the equations at one corner (tt and 27 C
    unless given): the swings of S at START, the ramp slope, the time gain and the detector's stage delays."""
    ramp = ramp_inputs(sizing, process, temp)
    return {"swing_p_mv": ramp["lifts"][0], "swing_n_mv": ramp["lifts"][1], "slope_mv_per_ns": ramp["slope"],
            "time_gain_ps_per_mv": gain_at(sizing, process, temp)[0], "first_ns": delays["first_ns"],
            "second_ns": delays["second_ns"], "gates_ns": delays["gates_ns"]}


def predict_offset_corners(sizing, design, workers=2):
    """The offset sigma predicted at each of the 15 corners; one over the offset_sigma_mv target stops the
    sizing with the corner that binds. The stage model's delvto efficacies of each corner are measured first,
    two corners at a time."""
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda corner: stages.prepare_efficacies([design], *corner), eq.CORNERS.values()))
    found = {}
    for name, (process, temp) in eq.CORNERS.items():
        inputs = ramp_inputs(sizing, process, temp)
        delays = stages.delays(design, process, temp, **inputs)
        measured = offset_inputs(sizing, delays, process, temp)
        found[name] = round(offset_check.predict(design, measured, process=process, temp=temp)["total_mv"], 4)
    corner, worst = lookup.pick(found, greatest=True)
    wanted = target(sizing.spec, "offset_sigma_mv")
    if worst > wanted:
        raise eq.Infeasible("offset", "sigma", f"the predicted offset sigma is {worst:.3f} mV at {corner}, past the "
                            f"{wanted:g} mV that the offset row leaves")
    return found


def predict_offset(sizing, design, delays):
    """[offset] and [offset_contributors] of predicted.toml: sigma at tt and 27 C, and the mean against the
    record's V_PED at both ends of the interface range, where V_PED at the residue goes as 1/alpha."""
    found = offset_check.predict(design, offset_inputs(sizing, delays))
    least, most = sizing.spec["interface"]["cdac_pf"]
    pedestal = design["constant"]["pedestal_residue_mv"]
    shift = pedestal * (settled_alpha(sizing, least) / settled_alpha(sizing, most) - 1)
    detector = rss(*(found["contributors"][name] for name in ("detector_first", "detector_second")))
    offset = {"sigma_mv": round(found["total_mv"], 4), "mean_mv": 0.0, "mean_cdac_max_mv": round(shift, 3),
              "detector_sigma_mv": round(detector, 4)}
    return offset, {name: round(value, 4) for name, value in found["contributors"].items()}


def predict_noise(design):
    return {corner: round(noise_prediction.predict(design, process, temp)["total_mv"], 4)
            for corner, (process, temp) in eq.CORNERS.items()}


def predicted_text(figures, single, source):
    lines = [f"# written by tisko size from {source}; figures predicted at the 15 corners", ""]
    for key, values in figures.items():
        lines.append(f"[{key}]")
        lines += [f"{corner} = {value!r}" for corner, value in values.items()]
        lines.append("")
    lines.append("[nominal]")
    lines += [f"{key} = {value!r}" for key, value in single.items()]
    return "\n".join(lines) + "\n"


def measure_pedestal(design, folder):
    """V_PED of a sized record (its V_PED taken as 1 mV) from the nominal mc-bench run."""
    netlists = Path(folder) / "netlist"
    netlist.write(design, netlists)
    try:
        found = runs.nominal(netlists, design)
    except MeasureError as error:
        raise PredictionError(f"the nominal run for V_PED: {error}") from None
    return round(found["offset_mv"] + 1.0, 3), found


def offset_share(sizing):
    """offset_current(), with the delvto efficacies it measured, which the offset prediction takes next."""
    before = set(delvto.CACHE)
    found = offset_current(sizing)
    return found, {key: value for key, value in delvto.CACHE.items() if key not in before}


def size_blocks(spec, say):
    """The comparator's input pair and then the CDAC unit, whose top-plate total holds the comparator's input."""
    say("sizing the comparator's input pair")
    comparator = strongarm.size(spec)
    for line in comparator["lines"]:
        say(f"  {line}")
    say("sizing the CDAC unit")
    converter = cdac.size(spec, strongarm.input_ff(comparator["predicted"]))
    for line in converter["lines"]:
        say(f"  {line}")
    return {"comparator": comparator, "cdac": converter}


def run(spec_path=SPEC, record_path=RECORD, predicted_path=PREDICTED, say=print, blocks=BLOCKS):
    spec = load_spec(spec_path)
    source = "the embedded specification input" if Path(spec_path) == SPEC else f"{spec_path}"
    say(f"sizing the VTC (the passes run until the drawn sizes repeat, at most {PASSES})")
    sizing = size(spec, say)
    for line in sizing.lines:
        say(f"  {line}")
    sized_blocks = size_blocks(spec, say)

    # The predictions are Python and V_PED's run is ngspice, so they share the two cores with the search for
    # stage 1's offset current, which is both. The search's process is forked before any thread starts.
    say("predicting at the 15 corners, while V_PED is measured on the sized record (mc bench without mismatch, tt, "
        "27 C) and stage 1's current for the offset share alone is searched")
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as process:
        share = process.submit(offset_share, sizing)
        with ThreadPoolExecutor(1) as thread, tempfile.TemporaryDirectory(prefix="tisko-size-") as folder:
            measured = thread.submit(measure_pedestal, copy.deepcopy(sizing.design(1.0)), folder)
            figures, single = predict(sizing)
            pedestal, nominal = measured.result()
        current_ua, efficacies = share.result()
    delvto.CACHE.update(efficacies)
    single.update(predict_ramps(sizing, pedestal))
    single["pedestal_measured_mv"] = pedestal
    single["lift_measured_mv"] = round(nominal["swing_n_mv"], 3)
    say(f"  V_PED {pedestal:.3f} mV measured, {single['pedestal_residue_mv']:.3f} mV predicted")
    say(f"  detector stage 1: the offset share alone asks for {current_ua:.2f} uA at tt and 27 C without a load on Y1")

    text = record_text(sizing, pedestal, source)
    design = tomllib.loads(text)
    say("predicting the offset and the noise at the 15 corners")
    delays = stages.delays(design, "tt", 27.0, **ramp_inputs(sizing, "tt", 27.0))
    figures["offset"], figures["offset_contributors"] = predict_offset(sizing, design, delays)
    figures["offset_sigma_mv"] = predict_offset_corners(sizing, design)
    figures["noise_mv_rms"] = predict_noise(design)
    say(f"  offset sigma {figures['offset']['sigma_mv']:.3f} mV at tt and 27 C, {max(figures['offset_sigma_mv'].values()):.3f} "
        f"mV at most, noise {max(figures['noise_mv_rms'].values()):.3f} mV at most")
    writes = [(record_path, text), (predicted_path, predicted_text(figures, single, source))]
    for name, module in (("comparator", strongarm), ("cdac", cdac)):
        found = sized_blocks[name]
        writes += [(blocks[name][0], module.record_text(found["record"], source)),
                   (blocks[name][1], module.predicted_text(found["predicted"], source))]
    paths = []
    for path, content in writes:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
        paths.append(path)
    return paths, sizing, figures, single
