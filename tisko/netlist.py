"""SPICE netlists of the VTC cells, written from the design record."""
from pathlib import Path

from tisko.layout import sampler

NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

PORTS = {
    "vtc_cap": ["SP", "SN", "LSP", "LSN", "PED", "VSS"],
    "vtc_source": ["IBIAS", "SP", "SN", "DUMP", "STEER", "STEER_B", "VSS"],
}


def number(value):
    return f"{value:g}"


def capacitor(name, top, bottom, part):
    return f"X{name} {top} {bottom} {MIM} W={number(part['width'])} L={number(part['length'])}"


def fingers(name, drain, gate, source, part, count=None):
    """One instance per drawn finger, since a subcircuit of the kit takes no m."""
    size = f"W={number(part['width'])} L={number(part['length'])}"
    return [f"X{name}{index} {drain} {gate} {source} VSS {NFET} {size}" for index in range(count or part["fingers"])]


def vtc_cap(record):
    parts = record["capacitor"]
    lines = [
        capacitor("CSP", "SP", "VSS", parts["sample"]),
        capacitor("CLP", "SP", "LSP", parts["level_shift"]),
        capacitor("CPP", "SP", "PED", parts["pedestal"]),
        capacitor("CSN", "SN", "VSS", parts["sample"]),
        capacitor("CLN", "SN", "LSN", parts["level_shift"]),
        "* pedestal dummy, bottom plate at VSS",
        capacitor("CPN", "SN", "VSS", parts["pedestal"]),
    ]
    return lines


def vtc_source(record):
    parts = record["transistor"]
    lines = ["* reference and discharge mirror"]
    lines += fingers("MB", "IBIAS", "IBIAS", "VSS", parts["reference"])
    lines += fingers("MDP", "DP", "IBIAS", "VSS", parts["discharge"])
    lines += fingers("MDN", "DN", "IBIAS", "VSS", parts["discharge"])
    lines += fingers("MX", "VSS", "VSS", "VSS", parts["discharge"], count=2)
    lines += ["* steering"]
    lines += fingers("MSP", "SP", "STEER", "DP", parts["steer"])
    lines += fingers("MUP", "DUMP", "STEER_B", "DP", parts["steer"])
    lines += fingers("MSN", "SN", "STEER", "DN", parts["steer"])
    lines += fingers("MUN", "DUMP", "STEER_B", "DN", parts["steer"])
    return lines


def tisko_devices(record):
    lines = []
    for name, generator, sizes in sampler.PARTS:
        if generator is sampler.devices.cap_mim:
            lines.append(capacitor(name, f"{name}T", f"{name}B", {"width": sizes[0], "length": sizes[1]}))
            continue
        kind = "pfet" if generator is sampler.devices.pfet else "nfet"
        bulk = f"{name}B" if kind == "pfet" else "VSS"
        size = f"W={number(sizes[0])} L={number(sizes[1])}"
        lines += [f"X{name}{index} {name}D {name}G {name}S {bulk} sky130_fd_pr__{kind}_01v8 {size}" for index in range(sizes[2])]
    return lines


CELLS = {"vtc_cap": vtc_cap, "vtc_source": vtc_source, "tisko_devices": tisko_devices}


def ports(name):
    if name == "tisko_devices":
        return sampler.ports()
    return PORTS[name]


def subcircuit(name, record):
    body = CELLS[name](record)
    return "\n".join([f"* {name}, written by tisko netlist from the design record", f".subckt {name} {' '.join(ports(name))}",
                      *body, f".ends {name}", ""])


def write(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in CELLS:
        path = folder / f"{name}.spice"
        path.write_text(subcircuit(name, record))
        paths.append(path)
    return paths
