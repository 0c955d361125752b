"""Noise of the VTC at the residue, predicted from its contributors at one corner, from the design record and
the device tables."""
import argparse
import math
import sys

from tisko import record
from tisko.sizing.operating import Devices, PredictionError, mirror_point, number, rss
from tisko.tables import FOLDER, TableError, grid

BOLTZMANN = 1.380649e-23
# thermal noise of the kit's BSIM4 cards (tnoimod = 1): 4 kT V_dseff g_m^2 / I_D, and V_dseff g_m / I_D is
# about 2 in saturation, so a transistor's drain current density is 4 kT 2 g_m
GAMMA = 2.0
CONTRIBUTORS = ("reset", "sampling", "zero_switch", "zero_stage", "first", "second", "discharge")
CORNERS = {f"{process}_{name}": (process, temp) for process in grid.PROCESSES
           for name, temp in (("cold", -40), ("room", 27), ("hot", 125))}


def node_terms(parts, vdd, vcm, first_input_ff):
    """Each part of C_S in fF, from the end of SAMPLE on: the record's capacitors on S, stage 1's input through its
    coupling capacitor, the drain sides of the switches on S that are off (each finger's C_dd from the tables),
    and the sampling switch's half-size dummies, which are on once SAMPLE has fallen and hold their channel and
    both junctions on S (studies/node_capacitance.py holds each part against ngspice)."""
    coupling = parts.value("coupling_first")
    terms = {"capacitors": sum(parts.value(name) for name in ("sample", "level_shift_p", "pedestal")),
             "detector": coupling * first_input_ff / (coupling + first_input_ff)}
    for device, name in (("nfet_01v8", "sample_n"), ("pfet_01v8", "sample_p"), ("nfet_01v8", "reset_n"),
                         ("pfet_01v8", "reset_p"), ("nfet_01v8", "steer")):
        terms[name] = parts.figure(device, name, "cdd", 0.0, vdd - vcm if device == "pfet_01v8" else vcm, 0.0) * 1e15
    for device, name, gate, body in (("nfet_01v8", "sample_n", vdd - vcm, vcm), ("pfet_01v8", "sample_p", vcm, vdd - vcm)):
        half = parts.part(name)["fingers"] // 2
        junction = parts.figure(device, name, "cdd", 0.0, body, 0.0, fingers=half)
        terms[f"{name}_dummies"] = parts.channel(device, name, gate, body, fingers=half) + 2 * junction * 1e15
    return terms


def node_capacitance(parts, vdd, vcm, first_input_ff):
    """C_S in fF, the sum of node_terms()."""
    terms = node_terms(parts, vdd, vcm, first_input_ff)
    switches = sum(value for name, value in terms.items() if name not in ("capacitors", "detector"))
    return terms["capacitors"] + terms["detector"] + switches


def predict(design, process="tt", temp=27.0, cdac_pf=1.0, folder=FOLDER):
    """Each contributor's rms noise in mV at the residue and their root sum of squares, both sides counted."""
    conditions = design.get("conditions", {})
    vdd, vcm = number(conditions, "vdd", "[conditions]"), number(conditions, "vcm", "[conditions]")
    current_ua = number(design.get("budget", {}), "discharge_current_ua", "[budget]")
    current = current_ua * 1e-6
    try:
        parts = Devices(design, folder, process, temp)
        kt = BOLTZMANN * (temp + 273.15)
        first = parts.inverter("detector_n", "detector_p", vdd)
        second = parts.inverter("second_n", "second_p", vdd)
        level = first["threshold"]
        n_first = parts.figures("nfet_01v8", "detector_n", level, level, 0.0)
        p_first = parts.figures("pfet_01v8", "detector_p", vdd - level, vdd - level, 0.0)
        first_input = (n_first["cgg"] + p_first["cgg"]) * 1e15
        node = node_capacitance(parts, vdd, vcm, first_input) * 1e-15
        top = cdac_pf * 1e-12
        alpha = top / (top + node)
        coupling = parts.value("coupling_first") * 1e-15
        first_node = coupling + first_input * 1e-15

        def residue(at_node):
            """Both sides, each alone, from a node error to the residue."""
            return math.sqrt(2) * at_node / alpha * 1e3

        found = {}
        # sampled kT/C: the reset is referred through the auto-zero that took S's value as its reference
        found["reset"] = residue(alpha * math.sqrt(kt / node))
        found["sampling"] = residue(math.sqrt(kt * alpha / node))

        # auto-zero of stage 1: the switch's share of kT/C falls as its resistance gets small against 1/g_m
        gm_first = first["gm_n"] + first["gm_p"]
        switch_n = parts.figures("nfet_01v8", "zero_n", vdd - level, 0.0, level)
        switch_p = parts.figures("pfet_01v8", "zero_p", level, 0.0, vdd - level)
        ratio = gm_first / (switch_n["gds"] + switch_p["gds"])
        found["zero_switch"] = residue(math.sqrt(kt / first_node * ratio / (1 + ratio)) * first_node / coupling)
        found["zero_stage"] = residue(math.sqrt(GAMMA * kt / first_node) * first_node / coupling)

        # stage 1 at the crossing, a single pole: GAMMA kT / (A_0 C_L) at its input
        n_second = parts.figures("nfet_01v8", "second_n", second["threshold"], second["threshold"], 0.0)
        p_second = parts.figures("pfet_01v8", "second_p", vdd - second["threshold"], vdd - second["threshold"], 0.0)
        second_input = (n_second["cgg"] + p_second["cgg"]) * 1e15
        load = (n_first["cdd"] + p_first["cdd"] + switch_n["cdd"] + switch_p["cdd"]) * 1e15 + parts.value("first_load")
        coupling_second = parts.value("coupling_second")
        load += coupling_second * second_input / (coupling_second + second_input)
        found["first"] = residue(math.sqrt(GAMMA * kt / (first["gain"] * load * 1e-15)) * first_node / coupling)

        # stage 2 the same way, through stage 1's gain
        # stage 2 drives the output gate's NMOS and series PMOS at its threshold
        nor_n = parts.figures("nfet_01v8", "gate_n", second["threshold"], vdd / 2, 0.0)
        nor_p = parts.figures("pfet_01v8", "gate_p", vdd - second["threshold"], vdd / 2, 0.0)
        load_second = (n_second["cdd"] + p_second["cdd"] + nor_n["cgg"] + nor_p["cgg"]) * 1e15
        found["second"] = residue(math.sqrt(GAMMA * kt / (second["gain"] * load_second * 1e-15)) / first["gain"]
                                  * first_node / coupling)

        # discharge source over each side's ramp, and M_B over the part where only one side ramps
        mirror = mirror_point(parts, vdd, vcm, current_ua)
        output, reference = mirror["output"], mirror["reference"]
        lift = vdd * parts.value("level_shift_p") * 1e-15
        pedestal = vdd * parts.value("pedestal") * 1e-15
        ramps = (lift / current, (lift + pedestal) / current)
        density = 4 * kt * GAMMA * output["gm"]
        common = 4 * kt * GAMMA * reference["gm"] * (output["gm"] / reference["gm"]) ** 2
        charge = math.sqrt(density * sum(ramps) / 2 + common * (ramps[1] - ramps[0]) / 2)
        found["discharge"] = charge / node / alpha * 1e3
    except TableError as error:
        raise PredictionError(f"tables: {error}") from None
    return {"contributors": found, "total_mv": rss(*found.values()), "alpha": alpha, "node_ff": node * 1e15,
            "first_gain": first["gain"], "first_load_ff": load, "notes": sorted(parts.notes.values())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisko.sizing.noise",
                                     description="noise at the residue predicted from its contributors")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: all 15")
    parser.add_argument("--cdac-pf", type=float, default=1.0)
    arguments = parser.parse_args(argv)
    try:
        design = record.load()
        for name in arguments.corner or sorted(CORNERS):
            process, temp = CORNERS[name]
            found = predict(design, process, temp, arguments.cdac_pf)
            terms = " ".join(f"{key} {value:.3f}" for key, value in found["contributors"].items())
            print(f"{name}: total {found['total_mv']:.3f} mV ({terms})")
    except (PredictionError, record.RecordError) as error:
        print(f"noise prediction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
