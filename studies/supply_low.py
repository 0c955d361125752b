"""The ramp bench with the supply below 1.8 V, at the corners where the switches at VCM are weakest and at two
others, with the plates at VCM and 1.0 pF (`tisko netlist` first; writes studies/supply_low.txt).

    .venv/bin/python studies/supply_low.py"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tisko.checks import vtc  # noqa: E402
from tisko.checks.spice import run  # noqa: E402

CASES = (("ss", -40, 1.71), ("ss", -40, 1.62), ("tt", 27, 1.62), ("ff", 125, 1.62))
FIGURES = re.compile(r"^\s*(time_gain_ps_per_mv|inl_lsb|margin_ns|missing_edges)\s*=\s*(\S+)")


def one(case):
    process, temp, vdd = case
    deck = vtc.bench_deck("ramp", ROOT / "build" / "netlist", process, temp, vdd=vdd)
    output = run(deck, "ramp", vtc.post_script("ramp", vdd))
    found = dict(match.groups() for match in map(FIGURES.match, output.splitlines()) if match)
    if len(found) != 4:
        raise SystemExit(f"{process}/{temp} at {vdd} V: the ramp bench printed {sorted(found)}, not its four figures")
    return f"{process} {temp:g} C, VDD {vdd:g} V: " + ", ".join(f"{key} = {value}" for key, value in sorted(found.items()))


def main():
    with ThreadPoolExecutor(2) as pool:
        lines = list(pool.map(one, CASES))
    text = "# written by .venv/bin/python studies/supply_low.py (ramp bench, plates at VCM, 1.0 pF, schematic)\n"
    text += "\n".join(lines) + "\n"
    (ROOT / "studies" / "supply_low.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
