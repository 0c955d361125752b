"""ngspice decks of the device tables: one sweep deck per process corner and one mismatch deck."""
import itertools

from tisko import pdk
from tisko.layout import devices
from tisko.netlist import number
from tisko.tables import grid

SAVED = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cds", "csd", "css", "cgso", "cgdo", "capbd", "vth")
# the same at every bias and temperature, so printed once from the first operating point
CONSTANT = ("nrd", "nrs", "cgbo")
MISMATCH_SAVED = ("vth", "id", "gm")
PREFIX = {"nfet_01v8": "n", "pfet_01v8": "p"}


def geometries():
    return list(itertools.product(grid.LENGTHS, grid.WIDTHS))


def instance(device, index):
    return f"x{PREFIX[device]}{index}"


def parameter(device, index, name):
    return f"@m.{instance(device, index)}.msky130_fd_pr__{device}[{name}]"


def ammeter(device, index):
    return f"v{PREFIX[device]}{index}"


def finger(device, width, length):
    """Size of one finger with the diffusion of a finger inside a row, whose source and drain columns
    are both shared with a neighbour."""
    left, right = devices.junctions(width, ("source", "drain", "source", "drain"))[1]
    return (f"sky130_fd_pr__{device} W={number(width)} L={number(length)} "
            f"AD={number(right[1])} AS={number(left[1])} PD={number(right[2])} PS={number(left[2])}")


def saves(names):
    return [".save " + " ".join(names[start:start + 40]) for start in range(0, len(names), 40)]


def raw_name(temp_index, vsb_index, part):
    return f"sweep_{temp_index}_{vsb_index}_{part}.raw"


def sweep(process):
    """Both device types at every grid geometry. The nfet terminals sit on g, d and b with the source at
    ground; the pfet's on their negatives, so one sweep gives both in magnitudes. The first operating point
    logs each instance's model bin, the sheet resistance and squares of its source and drain, and its
    gate-bulk overlap. Every saved vector costs about 3 % of the run time."""
    lines = [f"* device tables, nfet_01v8 and pfet_01v8, process {process}",
             f".lib {pdk.model_library()} {process}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1"]
    names = ["v(g)", "v(d)", "v(b)"]
    for index, (length, width) in enumerate(geometries()):
        for device, drain, gate, bulk in (("nfet_01v8", "d", "g", "b"), ("pfet_01v8", "dp", "gp", "bp")):
            node = f"{drain}{index}"
            lines.append(f"{ammeter(device, index)} {drain} {node} 0")
            lines.append(f"{instance(device, index)} {node} {gate} 0 {bulk} {finger(device, width, length)}")
            names.append(f"i({ammeter(device, index)})")
            names += [parameter(device, index, name) for name in SAVED]
    lines += saves(names)
    lines += [".control", "set num_threads=1", "set filetype=binary", "op"]
    for device in grid.DEVICES:
        for index in range(len(geometries())):
            lines.append(f"showmod m.{instance(device, index)}.msky130_fd_pr__{device} : lmin rsh")
            lines += [f"print {parameter(device, index, name)}" for name in CONSTANT]
    lines.append("destroy all")
    for temp_index, temp in enumerate(grid.TEMPERATURES):
        lines.append(f"option temp={temp}")
        for vsb_index, vsb in enumerate(grid.VSB):
            lines.append(f"alter vb dc = {number(-vsb)}")
            for part, (start, stop, step) in enumerate(grid.VDS_PARTS):
                lines += [f"dc vg 0 {grid.VDD} {grid.VGS_STEP} vd {start} {stop} {step}",
                          f"write {raw_name(temp_index, vsb_index, part)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_points():
    return [(device, length, width) for device in grid.DEVICES for length, width in grid.MISMATCH_POINTS]


def mismatch():
    """Many mismatched instances of each device at each point, all drawn in one model load. ngspice takes
    seed 0 as a request for a random seed, so the seed is counted from 1."""
    lines = [f"* device mismatch, {grid.MISMATCH_SAMPLES} instances a point, process {grid.MISMATCH_PROCESS}",
             f".option seed={grid.MISMATCH_SEED}",
             f".lib {pdk.model_library()} {grid.MISMATCH_PROCESS}",
             f"vgn gn 0 {grid.MISMATCH_VGS}", f"vdn dn 0 {grid.MISMATCH_VDS}",
             f"vgp gp 0 {-grid.MISMATCH_VGS}", f"vdp dp 0 {-grid.MISMATCH_VDS}"]
    names = []
    for point, (device, length, width) in enumerate(mismatch_points()):
        drain, gate = ("dn", "gn") if device == "nfet_01v8" else ("dp", "gp")
        for sample in range(grid.MISMATCH_SAMPLES):
            index = point * grid.MISMATCH_SAMPLES + sample
            lines.append(f"{instance(device, index)} {drain} {gate} 0 0 {finger(device, width, length)}")
            names += [parameter(device, index, name) for name in MISMATCH_SAVED]
    lines += saves(names)
    lines += [".control", "set num_threads=1", "set filetype=binary", "op", "write mismatch.raw", ".endc", ".end", ""]
    return "\n".join(lines)
