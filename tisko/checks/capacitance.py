"""Capacitance of the netlisted vtc_cap in ngspice, against the values that the design record states."""
from tisko import netlist, pdk
from tisko.checks.spice import MeasureError, run, values

TOLERANCE = 0.05
RAMP_NS = 1.0

# each run ramps one port of its own vtc_cap by 1 V and holds the others at 0 V
RUNS = {"lsp": "LSP", "ped": "PED", "sp": "SP", "lsn": "LSN", "sn": "SN"}


def deck(cells, corner="tt"):
    """Each vtc_cap of cells ({subcircuit name: its netlist lines}) in one deck."""
    ports = netlist.PORTS["vtc_cap"]
    lines = ["* charge into each port of vtc_cap, as netlisted", f".lib {pdk.model_library()} {corner}"]
    labels = []
    for cell, body in cells.items():
        lines += [f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"]
        for run, driven in RUNS.items():
            label = f"{cell}_{run}"
            nodes = [f"ramp_{label}" if port == driven else "0" for port in ports]
            lines.append(f"V{label} ramp_{label} 0 PWL(0 0 {RAMP_NS}n 1)")
            lines.append(f"X{label} {' '.join(nodes)} {cell}")
            labels.append(label)
    lines += [".control", "set num_threads=1", f"tran 1p {RAMP_NS}n"]
    lines += [f"meas tran charge_{label} integ i(V{label}) from=0 to={RAMP_NS}n" for label in labels]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, names):
    """Charges in the ngspice log, as capacitances in fF; every one must be there exactly once."""
    charges = values(output, [f"charge_{name}" for name in names])
    return {name: abs(charges[f"charge_{name}"]) * 1e15 for name in names}


def figures(charges):
    """Capacitances of the record's parts from the port charges."""
    return {
        "level_shift_p": charges["lsp"],
        "level_shift_n": charges["lsn"],
        "pedestal": charges["ped"],
        "sample_p": charges["sp"] - charges["lsp"] - charges["ped"],
        "node_n": charges["sn"],
    }


def expected(record):
    parts = {name: part["value_ff"] for name, part in record["capacitor"].items()}
    return {
        "level_shift_p": parts["level_shift_p"],
        "level_shift_n": parts["level_shift_n"],
        "pedestal": parts["pedestal"],
        "sample_p": parts["sample"],
        "node_n": parts["sample"] + parts["level_shift_n"] + parts["pedestal"],
    }


def measure_each(cells, corner="tt"):
    """figures() of each vtc_cap of cells ({subcircuit name: its netlist lines}), all from one run."""
    output = run(deck(cells, corner), "capacitance")
    found = {}
    for cell in cells:
        charges = parse(output, [f"{cell}_{run}" for run in RUNS])
        found[cell] = figures({run: charges[f"{cell}_{run}"] for run in RUNS})
    return found


def measure(record, corner="tt"):
    return measure_each({"vtc_cap": netlist.vtc_cap(record)}, corner)["vtc_cap"]


def compare(record, measured, tolerance=TOLERANCE):
    """Lines naming each figure whose stated value is off the measured one by more than the tolerance."""
    misses = []
    for name, stated in expected(record).items():
        if name not in measured:
            misses.append(f"{name}: no measurement")
            continue
        value = measured[name]
        error = (stated - value) / value
        if abs(error) > tolerance:
            misses.append(f"{name}: the record states {stated:.4g} fF, ngspice gives {value:.4g} fF ({error:+.1%})")
    return misses
