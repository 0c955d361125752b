#!/usr/bin/env python3
"""NB of vtc_source in ngspice at tt and 27 C against tisko.sizing.bias (`tisko netlist` first; writes
studies/nb_settling.txt and the simulated figures in tests/fixtures/nb_settling_tt.toml)."""
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import conversions, pdk, record  # noqa: E402
from tisko.checks.spice import MeasureError, run, values  # noqa: E402
from tisko.sizing import bias  # noqa: E402
from tisko.sizing.operating import Devices, mirror_point  # noqa: E402

DECK = ROOT / "studies" / "nb_settling.sp"
NETLIST = ROOT / "build" / "netlist" / "vtc_source.spice"
OUTPUT = ROOT / "studies" / "nb_settling.txt"
FIXTURE = ROOT / "tests" / "fixtures" / "nb_settling_tt.toml"
PROCESS, TEMP = "tt", 27.0
STEP = 0.02
RELEASE_S = 100e-9
# held against the prediction either way; a factor of 2 on any of them fails
LIMITS = {"gate_v": 0.02, "gm_us": 0.05, "c_nb_ff": 0.05, "tau_ns": 0.10, "settle_ns": 0.10, "half_ns": 0.10,
          "drained_ns": 0.10}


def deck(design, step, held):
    conditions = design["conditions"]
    params = (f"ib={design['budget']['discharge_current_ua']:g}u step={step:g} held={held:g} "
              f"vcm={conditions['vcm']:g}")
    text = DECK.read_text()
    for key, value in (("LIBRARY", pdk.model_library()), ("PROCESS", PROCESS), ("TEMP", f"{TEMP:g}"),
                       ("NETLIST", NETLIST), ("PARAMS", params)):
        text = text.replace("{" + key + "}", str(value))
    return text


def simulate(design, step, held, name):
    kept = {}

    def keep(folder):
        try:
            kept["waves"] = conversions.read(Path(folder) / "nb.txt", ("time", "v(nb)", "output"))
        except conversions.WaveformError as error:
            raise MeasureError(str(error)) from None
        return ""

    output = run(deck(design, step, held), name, keep)
    return values(output, ("gate_v", "output_ua", "conductance_us", "capacitance_ff")), kept["waves"]


def last_outside(time, error, bound):
    """Time after the release at which the error last leaves the bound; it must end inside it."""
    outside = numpy.flatnonzero((time > RELEASE_S) & (numpy.abs(error) > bound))
    if not outside.size:
        raise MeasureError(f"the error never leaves {bound:g} after the release")
    if outside[-1] >= len(time) - 1:
        raise MeasureError(f"the error is still beyond {bound:g} at the end of the run")
    index = outside[-1]
    share = (abs(error[index]) - bound) / (abs(error[index]) - abs(error[index + 1]))
    return (time[index] + share * (time[index + 1] - time[index]) - RELEASE_S) * 1e9


def step_figures(waves):
    """Time constant and scaled settling of the output current after IBIAS steps by STEP: the error falls from
    STEP / (1 + STEP) by the same ratio as from the short sleep's start to the criterion."""
    time, current = waves["time"], waves["output"]
    final = float(current[-1])
    error = (final - current) / final
    first = STEP / (1 + STEP)
    inside = (time > RELEASE_S) & (error < 0.5 * first) & (error > 0.05 * first)
    if inside.sum() < 10:
        raise MeasureError("too few points of the step response to fit its time constant")
    slope, _ = numpy.polyfit(time[inside], numpy.log(error[inside]), 1)
    bound = first * bias.CRITERION / bias.SHORT_SLEEP_ERROR
    return {"tau_ns": -1e9 / slope, "settle_ns": last_outside(time, error, bound)}


def drained_figures(waves):
    time, current = waves["time"], waves["output"]
    final = float(current[-1])
    error = (final - current) / final
    half = numpy.flatnonzero((time > RELEASE_S) & (error < 0.5))
    if not half.size:
        raise MeasureError("the output never reaches half its current after the release")
    return {"half_ns": (time[half[0]] - RELEASE_S) * 1e9, "drained_ns": last_outside(time, error, bias.CRITERION)}


def main():
    if not NETLIST.is_file():
        print(f"error: no {NETLIST.relative_to(ROOT)}; run `tisko netlist` first", file=sys.stderr)
        return 1
    design = record.load()

    # prediction
    predicted = bias.predict(design, PROCESS, TEMP)
    parts = Devices(design, process=PROCESS, temp=TEMP)
    mirror = mirror_point(parts, design["conditions"]["vdd"], design["conditions"]["vcm"],
                             design["budget"]["discharge_current_ua"])
    predicted["half_ns"] = bias.from_vss(parts, mirror, design["budget"]["discharge_current_ua"], 0.5)[0]

    # simulation
    point, stepped = simulate(design, STEP, 0.0, "nb_step")
    _, drained = simulate(design, 0.0, 1.8, "nb_drained")
    simulated = {"gate_v": point["gate_v"], "gm_us": point["conductance_us"], "c_nb_ff": point["capacitance_ff"],
                 **step_figures(stepped), **drained_figures(drained)}
    simulated["output_ua"] = point["output_ua"]

    lines = ["NB at tt and 27 C, tisko.sizing.bias against ngspice (studies/nb_settling.sp on build/netlist)", "",
             f"IBIAS is {design['budget']['discharge_current_ua']:g} uA and the current is steered into SP and SN, "
             "held at VCM. In ngspice, g_m and C_NB are the real",
             "and imaginary parts of NB's admittance at 1 MHz. The time constant is fitted to the current into SP "
             f"after IBIAS steps up by {STEP:.0%},",
             f"and settle_ns is the time that response takes to fall from {STEP / (1 + STEP):.2%} by the ratio "
             f"{bias.SHORT_SLEEP_ERROR:.0%} / {bias.CRITERION:.1%}. For the drained case NB is held",
             "at VSS by a 1 Ohm switch and released at 100 ns. half_ns is the time from the release to half the "
             "current, where the slew",
             f"ends, and drained_ns the time to within {bias.CRITERION:.1%}.", "",
             f"{'figure':>12}  {'predicted':>10}  {'ngspice':>10}  {'ratio':>7}  {'allowed':>8}"]
    failed = []
    for key, limit in LIMITS.items():
        ratio = predicted[key] / simulated[key]
        lines.append(f"{key:>12}  {predicted[key]:10.4g}  {simulated[key]:10.4g}  {ratio:7.3f}  {limit:8.0%}")
        if not math.isfinite(ratio) or abs(ratio - 1) > limit:
            failed.append(key)
    reference = mirror["reference"]
    plain = (reference["cgg"] + reference["cdd"] + 2 * mirror["output"]["cgg"]) * 1e15
    lines += ["", f"slew_ns = {predicted['slew_ns']:.4g} (Q_NB {predicted['charge_pc']:.4g} pC over IBIAS)",
              f"C_NB without M_B's shared C_gd and drain charge (C_gg,B + C_dd,B + 2 C_gg,D) = {plain:.4g} fF",
              f"output_ua = {simulated['output_ua']:.4g} in ngspice, {mirror['current_ua']:.4g} predicted", "",
              f"At the 15 corners (small-signal settling from {bias.SHORT_SLEEP_ERROR:.0%}, drained from VSS, "
              f"both to {bias.CRITERION:.1%}):", ""]
    lines += bias.table_lines(bias.corners(design))
    lines.append("")
    lines.append("result: " + ("every figure within its allowance" if not failed else "outside: " + ", ".join(failed)))
    OUTPUT.write_text("\n".join(lines) + "\n")
    FIXTURE.write_text("# NB at tt and 27 C in ngspice, written by studies/nb_settling.py\n"
                       + "".join(f"{key} = {value:.6g}\n" for key, value in simulated.items()))
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
