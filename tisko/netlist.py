"""SPICE netlists of the VTC cells, written from the design record."""
from pathlib import Path

from tisko.layout import devices, sampler, vtc

MIM = "sky130_fd_pr__cap_mim_m3_1"

PORTS = {
    "vtc_cap": ["SP", "SN", "LSP", "LSN", "PED", "VSS"],
    "vtc_source": ["IBIAS", "SP", "SN", "DUMP", "STEER", "STEER_B", "VSS"],
}


def number(value):
    return f"{value:g}"


def capacitor(name, top, bottom, part):
    return f"X{name} {top} {bottom} {MIM} W={number(part['width'])} L={number(part['length'])}"


def shares(width, columns):
    """Drawn diffusion of each finger of a row as {drain net: [(drain (area, perimeter), source (area, perimeter))]};
    a finger with sources on both sides (a dummy) is listed under 'source'."""
    found = {}
    for left, right in devices.junctions(width, columns):
        drain, source = (right, left) if left[0] == "source" and right[0] != "source" else (left, right)
        found.setdefault(drain[0], []).append((drain[1:], source[1:]))
    return found


def fingers(name, kind, drain, gate, source, bulk, part, drawn):
    """One instance per drawn finger, since a subcircuit of the kit takes no m, each with the diffusion
    that the layout draws for it."""
    count = part["fingers"]
    if len(drawn) != count:
        raise ValueError(f"{name}: the layout draws {len(drawn)} fingers on {drain}, the record asks for {count}")
    size = f"W={number(part['width'])} L={number(part['length'])}"
    lines = []
    for index, ((ad, pd), (as_, ps)) in enumerate(drawn):
        area = f"AD={number(ad)} AS={number(as_)} PD={number(pd)} PS={number(ps)}"
        lines.append(f"X{name}{index} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 {size} {area}")
    return lines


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
    mirror, steer = parts["discharge"], parts["steer"]
    row = shares(mirror["width"], vtc.mirror_columns(record))
    dummies = {"width": mirror["width"], "length": mirror["length"], "fingers": 2 * vtc.MIRROR_DUMMIES}
    switch = shares(steer["width"], devices.plain_columns(1))["drain"]
    lines = ["* reference and discharge mirror"]
    lines += fingers("MB", "nfet", "IBIAS", "IBIAS", "VSS", "VSS", parts["reference"], row.get("IBIAS", []))
    lines += fingers("MDP", "nfet", "DP", "IBIAS", "VSS", "VSS", mirror, row.get("DP", []))
    lines += fingers("MDN", "nfet", "DN", "IBIAS", "VSS", "VSS", mirror, row.get("DN", []))
    lines += fingers("MX", "nfet", "VSS", "VSS", "VSS", "VSS", dummies, row.get("source", []))
    lines += ["* steering"]
    lines += fingers("MSP", "nfet", "SP", "STEER", "DP", "VSS", steer, switch)
    lines += fingers("MUP", "nfet", "DUMP", "STEER_B", "DP", "VSS", steer, switch)
    lines += fingers("MSN", "nfet", "SN", "STEER", "DN", "VSS", steer, switch)
    lines += fingers("MUN", "nfet", "DUMP", "STEER_B", "DN", "VSS", steer, switch)
    return lines


def tisko_devices(record):
    lines = []
    for name, generator, sizes in sampler.PARTS:
        if generator is sampler.devices.cap_mim:
            lines.append(capacitor(name, f"{name}T", f"{name}B", {"width": sizes[0], "length": sizes[1]}))
            continue
        kind = "pfet" if generator is sampler.devices.pfet else "nfet"
        bulk = f"{name}B" if kind == "pfet" else "VSS"
        part = {"width": sizes[0], "length": sizes[1], "fingers": sizes[2]}
        drawn = shares(sizes[0], devices.plain_columns(sizes[2]))["drain"]
        lines += fingers(name, kind, f"{name}D", f"{name}G", f"{name}S", bulk, part, drawn)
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
