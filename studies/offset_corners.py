"""Offset of the mc bench at any corner over fixed-seed mismatch samples, with the levels that the auto-zero
leaves behind: S, X1 and X2 of both sides at the fall of RST before the conversion at 0 mV.

    .venv/bin/python studies/offset_corners.py --corners ss_cold tt_room --samples 40 [--netlists build/netlist]

Each offset is printed against the record's V_PED (as the mc row judges it) and against the same figure
without mismatch at that corner. The correlations of the offset with each side difference tell which level
carries it."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tisko import conversions, record  # noqa: E402
from tisko.checks import vtc  # noqa: E402
from tisko.checks.spice import run, values  # noqa: E402
from tisko.sizing import runs  # noqa: E402
from tisko.sizing.operating import Devices, rss  # noqa: E402

CORNERS = {f"{process}_{name}": (process, temp) for process in ("tt", "ff", "ss", "sf", "fs")
           for name, temp in (("cold", -40), ("room", 27), ("hot", 125))}
PROBES = ("v(start)", "v(outp)", "v(outn)", "v(platep)", "v(platen)", "v(rst)",
          "v(xdut.sp)", "v(xdut.sn)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)")
LEVELS = ("sp", "sn", "x1p", "x1n", "x2p", "x2n")


def control(temp):
    step = "30p" if temp < 0 else "40p"
    return ["set wr_singlescale", "set wr_vecnames", "op", "option trtol=1", f"tran {step} 215n", f"wrdata mc.txt {' '.join(PROBES)}"]


def one(netlists, corner, seed, pedestal_mv, params):
    process, temp = CORNERS[corner]
    deck = vtc.bench_deck("mc", netlists, process, temp, params=params, seed=seed, control=control(temp))

    found_here = {}

    def read(folder):
        waves = conversions.read(Path(folder) / "mc.txt", ("time", *PROBES))
        found = conversions.conversions(waves, 1.8)
        figures = conversions.offset_figures(found, pedestal_mv)
        # the fall of RST just before the START window of the conversion at 0 mV
        rise = conversions.windows(waves, 1.8)[1 + conversions.OFFSET_RESIDUES.index(0.0)][0]
        falls = conversions.crossings(waves["time"], waves["v(rst)"], 0.9, False)
        released = float(falls[falls < rise][-1])
        levels = {name: float(numpy.interp(released, waves["time"], waves[f"v(xdut.{name})"])) for name in LEVELS}
        found_here.update(figures=figures, levels=levels)
        return ""

    run(deck, "mc", read)
    return found_here


def correlation(first, second):
    first, second = numpy.asarray(first), numpy.asarray(second)
    if first.std() == 0 or second.std() == 0:
        return math.nan
    return float(numpy.corrcoef(first, second)[0, 1])


def study(netlists, corner, samples, workers, params, design):
    pedestal_mv = record.pedestal_mv(design)
    nominal = one(netlists, corner, None, pedestal_mv, params)
    if nominal["figures"]["missing_edges"]:
        return f"{corner}: the nominal run misses edges"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        drawn = list(pool.map(lambda seed: one(netlists, corner, seed, pedestal_mv, params), range(1, samples + 1)))
    missing = [seed for seed, entry in enumerate(drawn, start=1) if entry["figures"]["missing_edges"]]
    kept = [entry for entry in drawn if not entry["figures"]["missing_edges"]]
    offsets = numpy.array([entry["figures"]["offset_mv"] for entry in kept])
    base = nominal["figures"]["offset_mv"]
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    level = nominal["levels"]
    lines = [f"{corner}: {len(kept)} samples{f', seeds {missing} miss an edge' if missing else ''}",
             f"  nominal: offset {base:+.3f} mV against V_PED {pedestal_mv:g} mV, gain "
             f"{nominal['figures']['time_gain_ps_per_mv']:.2f} ps/mV, at the fall of RST S_P {level['sp'] - 0.9:+.4f} V "
             f"S_N {level['sn'] - 0.9:+.4f} V from VCM, X1 {level['x1p']:.4f} V",
             f"  against V_PED: mean {mean:+.3f} mV, sigma {sigma:.3f} mV, mean -+ 3 sigma {mean - 3 * sigma:+.3f} to "
             f"{mean + 3 * sigma:+.3f} mV",
             f"  against the nominal run: mean {mean - base:+.3f} mV, 3 sigma {3 * sigma:.3f} mV"]
    for name in ("s", "x1", "x2"):
        difference = [(entry["levels"][f"{name}p"] - entry["levels"][f"{name}n"]) * 1e3 for entry in kept]
        lines.append(f"  {name.upper()}_P - {name.upper()}_N at the fall of RST: sigma {numpy.std(difference, ddof=1):.3f} mV, "
                     f"correlation with the offset {correlation(difference, offsets):+.2f}")
    return "\n".join(lines)


def shares(netlists, corner, workers, params, design, contributors=None):
    """Each device group's share of the offset at a corner: half the change of the nominal offset from -1 to +1
    sigma of its delvto (or capacitance), the sigma taken from the tt_mm mismatch table."""
    process, temp = CORNERS[corner]
    found = runs.groups(netlists, Devices(design, "build/tables"), contributors)

    def shifted(references, kind, shift):
        lines = runs.shift_lines(references, kind, shift) + control(temp)
        deck = runs.deck(netlists, lines, params={"cdac_pf": 1.0, **params}, process=process, temp=temp)
        output = run(deck, "shifted", vtc.post_script("mc", 1.8))
        return values(output, ["offset_mv"])["offset_mv"]

    def response(entry):
        _, _, references, kind, sigma = entry
        return (shifted(references, kind, sigma) - shifted(references, kind, -sigma)) / 2

    with ThreadPoolExecutor(max_workers=workers) as pool:
        changes = list(pool.map(response, found))
    totals = {}
    for (contributor, label, *_), change in zip(found, changes):
        totals.setdefault(contributor, []).append((label, change))
    lines = [f"{corner}: shares of the offset sigma from one-sigma shifts"]
    for name, entries in totals.items():
        groups = ", ".join(f"{label} {change:+.3f}" for label, change in entries)
        lines.append(f"  {name:16s} {rss(*(change for _, change in entries)):.3f} mV ({groups})")
    lines.append(f"  root sum of squares {rss(*changes):.3f} mV")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["ss_cold"], choices=sorted(CORNERS))
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--shares", action="store_true", help="the shares of each device group in place of samples")
    parser.add_argument("--record", default="designs/vtc.toml", help="the design record of the netlists")
    parser.add_argument("--groups", nargs="+", help="contributors of the shares (default: all)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for the bench")
    arguments = parser.parse_args()
    params = dict(item.split("=", 1) for item in arguments.param)
    design = record.load(arguments.record)
    for corner in arguments.corners:
        if arguments.shares:
            print(shares(arguments.netlists, corner, arguments.workers, params, design, arguments.groups), flush=True)
            continue
        print(study(arguments.netlists, corner, arguments.samples, arguments.workers, params, design), flush=True)


if __name__ == "__main__":
    main()
