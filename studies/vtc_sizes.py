#!/usr/bin/env python3
"""Ramp and power figures of the whole VTC with one size of the design record changed at a time, at the corners
where each size binds (`make build` first; writes studies/vtc_sizes.txt)."""
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import netlist, record  # noqa: E402
from tisko.checks import vtc  # noqa: E402
from tisko.checks.spice import values  # noqa: E402

# name, edits of the record as (part, key, value), bench, process, temperature, bench parameters
CASES = [
    ("reset switch 1 um + 1 um", [("reset_n", "fingers", 1), ("reset_p", "fingers", 1)], "ramp", "fs", -40, {}),
    ("reset switch 4 um + 4 um (design)", [], "ramp", "fs", -40, {}),
    ("sampling nfet 8 um", [("sample_n", "fingers", 4)], "ramp", "ss", -40, {"plate_cm_mv": 42}),
    ("sampling nfet 16 um (design)", [], "ramp", "ss", -40, {"plate_cm_mv": 42}),
    ("detector as in the feasibility deck", [("detector_n", "width", 2.0), ("detector_n", "length", 0.5),
                                             ("detector_p", "width", 1.0), ("detector_p", "length", 0.15),
                                             ("second_n", "width", 2.0), ("second_n", "length", 0.5),
                                             ("second_p", "width", 1.0), ("second_p", "length", 0.15)], "power", "ff", 125, {}),
    ("detector of the design", [], "power", "ff", 125, {}),
]
# the detector stages with an NB-biased tail (2 x 2.25 um / 2 um, about 15 uA) under each inverter's nfet, with NB
# itself, an ideal copy of it, or that copy behind 25 kOhm
TAIL = "XMT{stage}{side}{index} T{stage}{side} {bias} VSS VSS sky130_fd_pr__nfet_01v8 W=2.25 L=2 AD=0.315 AS=0.6525 PD=2.53 PS=5.08"
BIAS = {"NB": [], "ideal copy of NB": ["EBIAS NBD VSS IBIAS VSS 1"],
        "ideal copy of NB behind 25 kOhm": ["EBIAS NBX VSS IBIAS VSS 1", "RBIAS NBX NBD 25k"]}


def tailed(folder, bias):
    path = Path(folder) / "vtc.spice"
    text = path.read_text()
    net = "IBIAS" if bias == "NB" else "NBD"
    added = list(BIAS[bias])
    for stage in (1, 2):
        for side in "PN":
            text, count = re.subn(rf"^(XMI{stage}{side}N0 \S+ \S+) VSS", rf"\1 T{stage}{side}", text, flags=re.M)
            if count != 1:
                raise SystemExit(f"no stage {stage} nfet on side {side}")
            added += [TAIL.format(stage=stage, side=side, index=index, bias=net) for index in range(2)]
    path.write_text(text.replace(".ends vtc", "\n".join(added) + "\n.ends vtc"))
    return folder


CASES += [(f"detector tails on {bias}", [], "ramp", "tt", 27, {}, bias) for bias in BIAS]
FIGURES = {"ramp": ("time_gain_ps_per_mv", "inl_lsb", "margin_ns", "missing_edges"), "power": ("supply_current_ua",)}


def edited(edits, folder):
    text = record.DEFAULT.read_text()
    for part, key, value in edits:
        text, count = re.subn(rf"(\[transistor\.{part}\]\n(?:\w+ = [^\n]*\n)*?){key} = [^\n]*", rf"\g<1>{key} = {value}", text)
        if count != 1:
            raise SystemExit(f"no {key} in [transistor.{part}]")
    path = Path(folder) / "vtc.toml"
    path.write_text(text)
    netlist.write(record.load(path), folder)
    return folder


def case(entry):
    name, edits, bench, process, temp, params, *bias = entry
    with tempfile.TemporaryDirectory() as folder:
        edited(edits, folder)
        if bias:
            tailed(folder, bias[0])
        output = vtc.bench(bench, folder, process, temp, params=params)
    found = values(output, FIGURES[bench])
    setting = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{name:38} {bench:6} {process} {temp:4} {setting:16} " + " ".join(f"{key} {value:.4g}" for key, value in found.items())


if __name__ == "__main__":
    with ThreadPoolExecutor(max_workers=int(sys.argv[1]) if len(sys.argv) > 1 else 2) as pool:
        lines = list(pool.map(case, CASES))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    text = f"# written by studies/vtc_sizes.py from designs/vtc.toml at {commit}, one ngspice thread a run\n" + "\n".join(lines) + "\n"
    (ROOT / "studies" / "vtc_sizes.txt").write_text(text)
    print(text, end="")
