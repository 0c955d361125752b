#!/usr/bin/env python3
"""Release of stage 2's auto-zero against SAMPLE, with today's delay chain and the shorter one, at the rows it
could move. Writes studies/zero_release.txt."""
import argparse
import copy
import json
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import conversions, netlist, noise, offset, record  # noqa: E402
from tisko.checks import vtc  # noqa: E402
from tisko.checks.spice import MeasureError, run, values  # noqa: E402
from tisko.sizing.operating import Devices  # noqa: E402

VDD, VCM = 1.8, 0.9
NFET, PFET = "nfet_01v8", "pfet_01v8"
# delay_n and delay_p, width and length in um
DESIGNS = {"today": (0.42, 1.0), "early": (0.42, 0.3)}
CORNERS = [(process, temp) for process in ("tt", "ff", "ss", "sf", "fs") for temp in (-40, 27, 125)]
INTERFACE_ENDS = [("ss", temp, {"plate_cm_mv": cm, "cdac_pf": 1.25}) for temp in (-40, 27) for cm in (-42, 42)]
NOISE_CORNERS = (("tt", 125), ("ss", 125))
SEEDS = range(1, 41)
# the specification lets RST fall as little as 0.3 ns before SAMPLE rises; the benches give it 0.4 ns
BENCH_GAP_NS, LEAST_GAP_NS = 0.4, 0.3
RESIDUES_MV = (-20, 0, 20)
SOURCE_EDGE_NS = 0.1
# the tables refuse V_DS = 0 at V_GS = 0, so a device without drain voltage is looked up at the first step
LEAST_VDS = 0.025

# nets of the release, and whether the edge that ends reset or starts sampling rises
EDGES = {"rst": False, "rst_b": True, "rst_i": False, "zero_d": True, "zero2": False, "zero2_b": True,
         "sample": True, "sample_b": False, "sample_i": True}
PROBES = [f"v({name})" if name in ("rst", "sample") else f"v(xdut.{name})" for name in EDGES]
PROBES += ["v(xdut.y1p)", "v(xdut.y1n)", "v(start)", "v(outp)", "v(outn)", "v(platep)", "v(platen)"]

# each inverter of the release: input, output, the device that pulls the output and its gate loads as
# (device, part, fingers or None, count, the voltage at the load's source or None for a logic input)
STAGES = {
    "IR1": ("rst", "rst_b", ("buffer", PFET), [(NFET, "buffer_n", None, 1, None), (PFET, "buffer_p", None, 1, None),
                                                (PFET, "reset_p", None, 2, VCM), (PFET, "zero_p", None, 2, VCM)]),
    "IR2": ("rst_b", "rst_i", ("buffer", NFET), [(NFET, "reset_n", None, 2, VCM), (NFET, "zero_n", None, 2, VCM),
                                                 (NFET, "logic_n", None, 1, None), (PFET, "logic_p", None, 1, None),
                                                 (NFET, "delay_n", None, 1, None), (PFET, "delay_p", None, 1, None)]),
    "ID1": ("rst_i", "zero_d", ("delay", PFET), [(NFET, "delay_n", None, 1, None), (PFET, "delay_p", None, 1, None)]),
    "ID2": ("zero_d", "zero2", ("delay", NFET), [(NFET, "buffer_n", None, 1, None), (PFET, "buffer_p", None, 1, None),
                                                 (NFET, "zero_n", None, 2, VCM)]),
    "IS1": ("sample", "sample_b", ("buffer", NFET), [(NFET, "buffer_n", None, 1, None), (PFET, "buffer_p", None, 1, None),
                                                     (PFET, "sample_p", None, 2, VCM), (NFET, "sample_n", "half", 2, VCM)]),
    "IS2": ("sample_b", "sample_i", ("buffer", PFET), [(NFET, "sample_n", None, 2, VCM), (PFET, "sample_p", "half", 2, VCM),
                                                       (NFET, "logic_n", None, 2, None), (PFET, "logic_p", None, 2, None)]),
}


def design_of(base, name):
    design = copy.deepcopy(base)
    width, length = DESIGNS[name]
    for part in ("delay_n", "delay_p"):
        design["transistor"][part].update(width=width, length=length)
    return design


# prediction from the device tables

def gate_load(devices, device, part, fingers, source, rising):
    """Mean C_gg (F) of one load over the first half of its gate's swing, where the driving edge is timed. A logic
    load's own output has not moved yet, so its device that is turning on has no V_DS and one turning off has all
    of it; a switch has none."""
    if fingers == "half":
        fingers = devices.part(part)["fingers"] // 2
    gates = numpy.linspace(0.0, VDD / 2, 5) if rising else numpy.linspace(VDD, VDD / 2, 5)
    held = (0.0 if device == NFET else VDD) if source is None else source
    turning_on = rising == (device == NFET)
    vds = LEAST_VDS if source is not None or not turning_on else VDD
    vsb = held if device == NFET else VDD - held
    total = 0.0
    for gate in gates:
        vgs = gate - held if device == NFET else held - gate
        total += devices.figures(device, part, min(max(vgs, 0.0), VDD), vds, vsb, fingers)["cgg"]
    return total / len(gates)


def stage_delay(devices, stage, input_ns):
    """Delay of one inverter from its input edge (full-swing time input_ns) and its step delay
    t_step = C_load V_DD / (2 I_D), with I_D the pulling device's mean current over the half swing and C_load the
    gate loads, its own drains and once more its own C_gd for the input's opposite swing. Returns the delay, its
    output's full-swing time (2 t_step) and C_load."""
    _, _, (kind, puller), loads = STAGES[stage]
    rising = puller == PFET
    load = sum(count * gate_load(devices, device, part, fingers, source, rising)
               for device, part, fingers, count, source in loads)
    for device, side in ((NFET, "n"), (PFET, "p")):
        own = devices.figures(device, f"{kind}_{side}", VDD / 2, VDD / 2, 0.0)
        load += own["cdd"] + own["cgd"]
    current = numpy.mean([devices.figures(puller, f"{kind}_{'p' if rising else 'n'}", VDD, vds, 0.0)["id"]
                          for vds in (VDD / 2, VDD)])
    step = load * VDD / (2 * current) * 1e9
    return math.hypot(step, input_ns / 2), 2 * step, load * 1e15


def predicted(design, process, temp):
    devices = Devices(design, process=process, temp=temp)
    delays = {}
    for chain in (("IR1", "IR2", "ID1", "ID2"), ("IS1", "IS2")):
        edge = SOURCE_EDGE_NS
        for stage in chain:
            delays[stage] = stage_delay(devices, stage, edge)
            edge = delays[stage][1]
    chain = delays["ID1"][0] + delays["ID2"][0]
    window = BENCH_GAP_NS + delays["IS1"][0] + delays["IS2"][0] - delays["IR1"][0] - delays["IR2"][0]
    return {"chain_ns": chain, "release_ns": window - chain,
            "delays_ns": {stage: round(value[0], 4) for stage, value in delays.items()},
            "loads_ff": {stage: round(value[2], 2) for stage, value in delays.items()}}


# runs

def crossing(waves, name, start, stop):
    found = conversions.crossings(waves["time"], waves[PROBES[list(EDGES).index(name)]], VDD / 2, EDGES[name])
    found = found[(found > start) & (found < stop)]
    if found.size != 1:
        raise MeasureError(f"{name} crosses VDD/2 {found.size} times between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(found[0])


def timing(netlists, process, temp):
    """Edges of the release and Y1 at ZERO2's fall in the three conversions of a nominal mc run."""
    control = ["set wr_singlescale", "set wr_vecnames", "tran 20p 205n", f"wrdata release.txt {' '.join(PROBES)}"]
    kept = {}

    def keep(folder):
        kept["waves"] = conversions.read(Path(folder) / "release.txt", ("time", *PROBES))
        return ""

    run(vtc.bench_deck("mc", netlists, process, temp, control=control), "release", keep)
    waves = kept["waves"]
    found = {"conversions": []}
    for index, residue in enumerate(RESIDUES_MV, start=1):
        sample = 30e-9 + index * 50e-9
        times = {name: crossing(waves, name, sample - 2e-9, sample + 3e-9) for name in EDGES}
        level = {side: float(numpy.interp(times["zero2"], waves["time"], waves[f"v(xdut.y1{side})"])) for side in "pn"}
        found["conversions"].append({"residue_mv": residue, "times": times, "y1p_v": level["p"], "y1n_v": level["n"]})
    times = found["conversions"][1]["times"]
    spread = max(abs(entry["times"]["sample_i"] - entry["times"]["zero2"] - times["sample_i"] + times["zero2"])
                 for entry in found["conversions"])
    found.update({
        "chain_ns": (times["zero2"] - times["rst_i"]) * 1e9,
        "release_ns": (times["sample_i"] - times["zero2"]) * 1e9,
        "release_b_ns": (times["sample_i"] - times["zero2_b"]) * 1e9,
        "spread_ns": spread * 1e9,
        "delays_ns": {stage: round((times[output] - times[input_]) * 1e9, 4)
                      for stage, (input_, output, _, _) in STAGES.items()}})
    try:
        found["edges"] = conversions.offset_figures(conversions.conversions(waves, VDD), 0.0)
    except conversions.WaveformError as error:
        raise MeasureError(f"{process} {temp}: {error}") from None
    return found


def mismatch(netlists, seed, pedestal_mv):
    """offset_mv of one mismatch sample at tt and 27 C against the design's own V_PED, as tisko.offset.sample."""
    kept = {}

    def keep(folder):
        kept["found"] = conversions.conversions(conversions.read(Path(folder) / "mc.txt"), VDD)
        return ""

    run(vtc.bench_deck("mc", netlists, "tt", 27, seed=seed), "mc", keep)
    figures = conversions.offset_figures(kept["found"], pedestal_mv)
    if figures["missing_edges"]:
        raise MeasureError(f"mismatch sample {seed}: {figures['missing_edges']} conversions without both edges")
    return figures["offset_mv"]


def ramp(netlists, process, temp, params):
    output = vtc.bench("ramp", netlists, process, temp, params=params)
    return values(output, ["time_gain_ps_per_mv", "inl_lsb", "margin_ns", "missing_edges"])


def transient_noise(netlists, design, process, temp, folder):
    found = noise.noise_run(vtc.bench_deck("noise", netlists, process, temp), design, 1.0, folder / "noise")

    def deck(lines):
        return vtc.bench_deck("tnoise", netlists, process, temp, lines=lines).replace(".control\n", ".option klu\n.control\n", 1)

    figures, _ = noise.transient(found, deck, VDD, seed=1, folder=folder)
    return figures["noise_mv_rms"]


# report

def rounded(value, digits=4):
    if isinstance(value, dict):
        return {key: rounded(entry, digits) for key, entry in value.items()}
    if isinstance(value, list):
        return [rounded(entry, digits) for entry in value]
    return round(value, digits) if isinstance(value, float) else value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "studies" / "zero_release.txt"))
    arguments = parser.parse_args()
    base = record.load()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    designs = {name: design_of(base, name) for name in DESIGNS}
    summary = {name: {} for name in DESIGNS}
    lines = [f"# written by studies/zero_release.py --jobs {arguments.jobs} at {commit}"
             f"{' plus the work tree' if dirty else ''}, one ngspice thread a run, schematic, nominal cap corner",
             "# delay_n and delay_p (W/L um): " + ", ".join(f"{name} {w:g}/{l:g}" for name, (w, l) in DESIGNS.items())]

    with tempfile.TemporaryDirectory() as temporary, ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        folders = {name: Path(temporary) / name for name in DESIGNS}
        for name, design in designs.items():
            netlist.write(design, folders[name])

        # release timing at 15 corners, measured and predicted
        jobs = [(name, process, temp) for name in DESIGNS for process, temp in CORNERS]
        measured = dict(zip(jobs, pool.map(lambda job: timing(folders[job[0]], job[1], job[2]), jobs)))
        lines.append("# release: ZERO2 falling and ZERO2_B rising to SAMPLE_I rising, RST_I falling to ZERO2 falling "
                     f"(chain), in the nominal mc bench with RST {BENCH_GAP_NS} ns before SAMPLE; least_gap_ns is "
                     f"release_ns at the specification's {LEAST_GAP_NS} ns; Y1 at ZERO2's fall at -20, 0, +20 mV")
        for name, process, temp in jobs:
            found, guess = measured[(name, process, temp)], predicted(designs[name], process, temp)
            entry = {"design": name, "process": process, "temp": temp,
                     "release_ns": found["release_ns"], "least_gap_ns": found["release_ns"] - BENCH_GAP_NS + LEAST_GAP_NS,
                     "release_b_ns": found["release_b_ns"], "chain_ns": found["chain_ns"],
                     "predicted_release_ns": guess["release_ns"], "predicted_chain_ns": guess["chain_ns"],
                     "y1p_v": [entry["y1p_v"] for entry in found["conversions"]],
                     "y1n_v": [entry["y1n_v"] for entry in found["conversions"]],
                     "time_gain_ps_per_mv": found["edges"]["time_gain_ps_per_mv"],
                     "delays_ns": found["delays_ns"], "predicted_delays_ns": guess["delays_ns"],
                     "loads_ff": guess["loads_ff"], "spread_ns": found["spread_ns"]}
            lines.append(json.dumps(rounded(entry)))
            kept = summary[name]
            for key in ("release_ns", "least_gap_ns", "release_b_ns", "chain_ns", "predicted_release_ns"):
                kept.setdefault(key, []).append(entry[key])
            kept.setdefault("release_error_ns", []).append(entry["predicted_release_ns"] - entry["release_ns"])
            kept.setdefault("y1p_step_v", []).append(max(entry["y1p_v"]) - min(entry["y1p_v"]))

        # V_PED of each design, DeltaT(0) / G of the nominal run at tt and 27 C
        pedestal = {name: measured[(name, "tt", 27)]["edges"]["offset_mv"] for name in DESIGNS}
        lines.append(f"# V_PED (mV) of each design; the record holds {record.pedestal_mv(base):g}")
        lines.append(json.dumps(rounded({"v_ped_mv": pedestal})))

        # offset over the sign-off seeds
        jobs = [(name, seed) for name in DESIGNS for seed in SEEDS]
        offsets = list(pool.map(lambda job: mismatch(folders[job[0]], job[1], pedestal[job[0]]), jobs))
        lines.append(f"# offset at tt and 27 C, seeds {SEEDS.start} to {SEEDS.stop - 1}, against each design's V_PED")
        by_design = {name: [value for (design, _), value in zip(jobs, offsets) if design == name] for name in DESIGNS}
        for name, values_mv in by_design.items():
            found = offset.statistics(values_mv)
            summary[name].update(offset_mean_mv=found["mean"], offset_sigma_mv=found["sigma"],
                                 offset_bound_mv=found["bound"])
            lines.append(json.dumps(rounded({"design": name, "mean_mv": found["mean"], "sigma_mv": found["sigma"],
                                             "bound_mv": found["bound"]})))
        found = offset.statistics([early - today for today, early in zip(by_design["today"], by_design["early"])])
        lines.append(json.dumps(rounded({"design": "early - today, seed by seed", "mean_mv": found["mean"],
                                         "sigma_mv": found["sigma"]})))

        # ramp at 15 corners and at the interface ends
        cases = [(process, temp, {}) for process, temp in CORNERS] + INTERFACE_ENDS
        jobs = [(name, *case) for name in DESIGNS for case in cases]
        ramps = list(pool.map(lambda job: ramp(folders[job[0]], job[1], job[2], job[3]), jobs))
        lines.append("# ramp bench: 15 corners at cdac_pf 1.0 and plate_cm_mv 0, then the interface ends")
        for (name, process, temp, params), found in zip(jobs, ramps):
            lines.append(json.dumps(rounded({"design": name, "process": process, "temp": temp, **params, **found})))
            for key in ("time_gain_ps_per_mv", "inl_lsb", "margin_ns", "missing_edges"):
                summary[name].setdefault(key, []).append(found[key])

        # transient noise, seed 1 as sign-off, KLU
        jobs = [(name, process, temp) for name in DESIGNS for process, temp in NOISE_CORNERS]
        noises = list(pool.map(lambda job: transient_noise(folders[job[0]], designs[job[0]], job[1], job[2],
                                                           Path(temporary) / f"{job[0]}_{job[1]}{job[2]}"), jobs))
        lines.append("# tnoise bench, seed 1, KLU, 50 ps step")
        for (name, process, temp), value in zip(jobs, noises):
            lines.append(json.dumps(rounded({"design": name, "process": process, "temp": temp, "noise_mv_rms": value})))
            summary[name][f"noise_{process}{temp}_mv_rms"] = value

    lines.append("# summary: least and largest over the corners above (the ramp's over its 19 runs)")
    for name, kept in summary.items():
        line = {"design": name}
        for key, value in kept.items():
            line[key] = [min(value), max(value)] if isinstance(value, list) else value
        lines.append(json.dumps(rounded(line)))
    Path(arguments.out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
