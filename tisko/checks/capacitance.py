"""Capacitance of the netlisted capacitors in ngspice, against the values that the design record states."""
import re
import subprocess
import tempfile
from pathlib import Path

from tisko import netlist, pdk

TOLERANCE = 0.05
RAMP_NS = 1.0


class MeasureError(RuntimeError):
    pass


def deck(record, corner="tt"):
    """One source a capacitor, ramped by 1 V, and the charge it delivers."""
    lines = ["* capacitance of the design record's capacitors, as netlisted", f".lib {pdk.model_library()} {corner}"]
    names = sorted(record["capacitor"])
    for name in names:
        lines.append(f"V{name} n_{name} 0 PWL(0 0 {RAMP_NS}n 1)")
        lines.append(netlist.capacitor(name, f"n_{name}", "0", record["capacitor"][name]))
    lines += [".control", "option numthreads=1", f"tran 1p {RAMP_NS}n"]
    for name in names:
        lines.append(f"meas tran charge_{name} integ i(V{name}) from=0 to={RAMP_NS}n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, names):
    """Charges in the ngspice log, as capacitances in fF; every one must be there exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^charge_{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.M)
        if len(values) != 1:
            raise MeasureError(f"ngspice printed {len(values)} charges for {name}, not one")
        try:
            found[name] = abs(float(values[0])) * 1e15
        except ValueError:
            raise MeasureError(f"ngspice printed a charge for {name} that is no number: {values[0]}") from None
    return found


def measure(record, corner="tt"):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "capacitance.sp"
        path.write_text(deck(record, corner))
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
        except FileNotFoundError:
            raise MeasureError("ngspice is not on PATH") from None
        if done.returncode:
            raise MeasureError(f"ngspice failed ({done.returncode}): {done.stderr.strip()[-300:]}")
    return parse(done.stdout, sorted(record["capacitor"]))


def compare(record, measured, tolerance=TOLERANCE):
    """Lines naming each capacitor whose stated value is off the measured one by more than the tolerance."""
    misses = []
    for name, part in sorted(record["capacitor"].items()):
        if name not in measured:
            misses.append(f"{name}: no measurement")
            continue
        stated, value = part["value_ff"], measured[name]
        error = (stated - value) / value
        if abs(error) > tolerance:
            misses.append(f"{name}: the record states {stated:g} fF, ngspice gives {value:.4g} fF ({error:+.1%})")
    return misses
