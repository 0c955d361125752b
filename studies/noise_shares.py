#!/usr/bin/env python3
"""Each source of the transient noise bench alone, at tt and 27 C and at tt and 125 C, over the realisation
that sign-off's runs draw (seed 1). Writes studies/noise_shares.txt."""
import argparse
import json
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko import netlist, noise, record  # noqa: E402
from tisko.checks import vtc  # noqa: E402

SOURCES = ("discharge", "reference", "first", "second", "steps")
CORNERS = (("tt", 27.0), ("tt", 125.0))


def share(netlists, design, process, temp, alone, folder):
    found = noise.noise_run(vtc.bench_deck("noise", netlists, process, temp), design, 1.0, folder / "noise")
    scale = None if alone == "all" else {name: 1.0 if name == alone else 1e-12 for name in SOURCES}

    def deck(lines):
        return vtc.bench_deck("tnoise", netlists, process, temp, lines=lines).replace(".control\n", ".option klu\n.control\n", 1)

    figures, _ = noise.transient(found, deck, 1.8, seed=1, folder=folder, scale=scale)
    return figures["noise_mv_rms"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    design = record.load()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    with tempfile.TemporaryDirectory() as temporary:
        netlists = Path(temporary) / "netlist"
        netlist.write(design, netlists)
        work = [(process, temp, alone) for process, temp in CORNERS for alone in (*SOURCES, "all")]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            found = list(pool.map(lambda job: share(netlists, design, *job, Path(temporary) / f"{job[0]}{job[1]:g}_{job[2]}"),
                                  work))
    lines = [f"# written by studies/noise_shares.py at {commit} (with the work tree): noise_mv_rms of each source alone, "
             "tnoise bench at a 50 ps step with KLU, schematic"]
    lines += [json.dumps({"process": process, "temp": temp, "alone": alone, "noise_mv_rms": round(value, 4)})
              for (process, temp, alone), value in zip(work, found)]
    (ROOT / "studies" / "noise_shares.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
