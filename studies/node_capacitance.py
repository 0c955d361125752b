#!/usr/bin/env python3
"""C_S of the P side at tt and 27 C, each part of tisko.sizing.noise.node_terms against ngspice on the P side's
lines of build/netlist/vtc.spice (`tisko netlist` first; writes studies/node_capacitance.txt). Each part's
ngspice figure is the fall of the node's capacitance at 100 kHz when its lines are left out."""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import pdk, record  # noqa: E402
from tisko.checks.spice import MeasureError, run, values  # noqa: E402
from tisko.sizing import equations as eq, size  # noqa: E402
from tisko.sizing.noise import node_capacitance, node_terms  # noqa: E402
from tisko.sizing.operating import Devices, mirror_point  # noqa: E402

DECK = ROOT / "studies" / "node_capacitance.sp"
NETLISTS = ROOT / "build" / "netlist"
OUTPUT = ROOT / "studies" / "node_capacitance.txt"
BENCH = ROOT / "tests" / "fixtures" / "sizing_values.csv"
PROCESS, TEMP = "tt", 27.0
# the P side's lines of the whole VTC: both cells, the sampling switch and its dummies, the reset gate, both
# detector stages and the output gate that loads stage 2
LINES = re.compile(r"^X(CAP|SRC|MSP|MRP|CC1P|MI1P|MZ1P|CL1P|CC2P|MI2P|MZ2P|NOP)\S*\s", re.M)
# each group of lines against the terms of node_terms() that stand for it
GROUPS = {
    "capacitors": (r"^XCAP\s", ("capacitors",)),
    "detector": (r"^XCC1P\s", ("detector",)),
    "sampling switch, off": (r"^XMSP[NP]\d", ("sample_n", "sample_p")),
    "its dummies, on": (r"^XMSPD[NP]\d", ("sample_n_dummies", "sample_p_dummies")),
    "reset gate, off": (r"^XMRP[NP]\d", ("reset_n", "reset_p")),
    "steered source": (r"^XSRC\s", ("steer",)),
}


def deck(design, parts):
    conditions = design["conditions"]
    text = DECK.read_text()
    for key, value in (("LIBRARY", pdk.model_library()), ("PROCESS", PROCESS), ("TEMP", f"{TEMP:g}"),
                       ("CAP", NETLISTS / "vtc_cap.spice"), ("SOURCE", NETLISTS / "vtc_source.spice"),
                       ("VCM", f"{conditions['vcm']:g}"), ("IBIAS", f"{design['budget']['discharge_current_ua']:g}u"),
                       ("CC1", f"{design['capacitor']['coupling_first']['value_ff']:g}"), ("PARTS", parts)):
        text = text.replace("{" + key + "}", str(value))
    return text


def simulate(design, lines, name):
    output = run(deck(design, "\n".join(lines)), name)
    return values(output, ("node_ff", "first_gain", "first_input_ff", "threshold_v"))


def main():
    netlist = NETLISTS / "vtc.spice"
    if not netlist.is_file():
        print(f"error: no {netlist.relative_to(ROOT)}; run `tisko netlist` first", file=sys.stderr)
        return 1
    design = record.load()
    lines = [line for line in netlist.read_text().splitlines() if LINES.match(line + " ")]
    if not lines:
        print(f"error: {netlist.relative_to(ROOT)} holds none of the P side's lines", file=sys.stderr)
        return 1

    vdd, vcm = design["conditions"]["vdd"], design["conditions"]["vcm"]
    parts = Devices(design, process=PROCESS, temp=TEMP)
    stage = parts.inverter("detector_n", "detector_p", vdd)
    first_input = eq.first_input_ff(parts, vdd)
    terms = node_terms(parts, vdd, vcm, first_input)
    model = node_capacitance(parts, vdd, vcm, first_input)

    try:
        whole = simulate(design, lines, "whole")
        left = {}
        for group, (pattern, _) in GROUPS.items():
            kept = [line for line in lines if not re.match(pattern, line)]
            if len(kept) == len(lines):
                raise MeasureError(f"no line of {group} in {netlist.relative_to(ROOT)}")
            left[group] = simulate(design, kept, re.sub(r"\W+", "_", group))["node_ff"]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = [f"C_S of the P side at tt and 27 C and S at VCM, tisko.sizing.noise.node_terms against ngspice "
           f"(studies/node_capacitance.sp on build/netlist)", "",
           "The deck holds the ramp's state with each auto-zero loop closed by 1 TOhm, and reads the node's capacitance "
           "at 100 kHz.", "A part's ngspice figure is the fall of that capacitance when its lines are left out.", "",
           f"{'part':>22}  {'model fF':>9}  {'ngspice fF':>10}  {'ratio':>6}"]
    counted = 0.0
    for group, (_, names) in GROUPS.items():
        predicted = sum(terms[name] for name in names)
        measured = whole["node_ff"] - left[group]
        counted += measured
        out.append(f"{group:>22}  {predicted:9.2f}  {measured:10.2f}  {predicted / measured:6.3f}")
    out.append(f"{'whole node':>22}  {model:9.2f}  {whole['node_ff']:10.2f}  {model / whole['node_ff']:6.3f}")
    out.append(f"{'(parts alone sum to)':>22}  {'':9}  {counted:10.2f}")
    out += ["", "Stage 1 at its self-biased point, the tables against ngspice:",
            f"  threshold {stage['threshold']:.4f} V against {whole['threshold_v']:.4f} V",
            f"  gain {stage['gain']:.2f} against {whole['first_gain']:.2f}",
            f"  input C_gg + C_gd times the gain {first_input:.2f} fF against {whole['first_input_ff']:.2f} fF", ""]

    current = mirror_point(parts, vdd, vcm, design["budget"]["discharge_current_ua"])["current_ua"]
    top = size.load_spec()["interface"]["cdac_pf"][0] * 1e3
    gains = {label: eq.evaluate(eq.GAIN, C_D=top * 1e-15, C_S=node * 1e-15, I_D=current * 1e-6) * 1e9
             for label, node in (("model", model), ("ngspice", whole["node_ff"]))}
    try:
        with BENCH.open() as handle:
            bench = next(float(row["value"]) for row in csv.DictReader(handle)
                         if row["row"] == "time_gain" and row["where"] == "tt_room")
    except (OSError, StopIteration, KeyError, ValueError) as error:
        print(f"error: no time gain at tt_room in {BENCH.relative_to(ROOT)}: {error}", file=sys.stderr)
        return 1
    out += [f"G = C_D C_S / (C_D + C_S) / I_D with C_D {top:g} fF and I_D {current:.3f} uA from the tables:",
            f"  {gains['model']:.2f} ps/mV with the model's node, {gains['ngspice']:.2f} ps/mV with ngspice's, "
            f"{bench:.2f} ps/mV on the ramp bench ({BENCH.relative_to(ROOT)}, tt_room)"]
    OUTPUT.write_text("\n".join(out) + "\n")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
