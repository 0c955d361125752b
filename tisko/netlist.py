"""SPICE netlists of the VTC cells, written from the design record."""
from pathlib import Path

from tisko.layout import devices, sampler, vtc

MIM = "sky130_fd_pr__cap_mim_m3_1"

PORTS = {
    "vtc_cap": ["SP", "SN", "LSP", "LSN", "PED", "VSS"],
    "vtc_source": ["IBIAS", "SP", "SN", "DUMP", "STEER", "STEER_B", "VSS"],
    "vtc": ["INP", "INN", "VCM", "IBIAS", "RST", "SAMPLE", "START", "OUTP", "OUTN", "VDD", "VSS"],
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


def plain(name, kind, drain, gate, source, bulk, part):
    """The fingers of a plain row (sources at both ends), each with its share of the row's diffusion."""
    drawn = shares(part["width"], devices.plain_columns(part["fingers"]))["drain"]
    return fingers(name, kind, drain, gate, source, bulk, part, drawn)


def vtc_cap(record):
    parts = record["capacitor"]
    lines = [
        capacitor("CSP", "SP", "VSS", parts["sample"]),
        capacitor("CLP", "SP", "LSP", parts["level_shift_p"]),
        capacitor("CPP", "SP", "PED", parts["pedestal"]),
        capacitor("CSN", "SN", "VSS", parts["sample"]),
        capacitor("CLN", "SN", "LSN", parts["level_shift_n"]),
        "* pedestal dummy, bottom plate at VSS",
        capacitor("CPN", "SN", "VSS", parts["pedestal"]),
    ]
    return lines


def vtc_source(record):
    parts = record["transistor"]
    mirror, steer = parts["discharge"], parts["steer"]
    # the layout draws both in one row and refuses unequal sizes; the netlist writes what the record holds
    columns = vtc.mirror_columns(record)
    row, reference = shares(mirror["width"], columns), shares(parts["reference"]["width"], columns)
    dummies = {"width": mirror["width"], "length": mirror["length"], "fingers": 2 * vtc.MIRROR_DUMMIES}
    lines = ["* reference and discharge mirror"]
    lines += fingers("MB", "nfet", "IBIAS", "IBIAS", "VSS", "VSS", parts["reference"], reference.get("IBIAS", []))
    lines += fingers("MDP", "nfet", "DP", "IBIAS", "VSS", "VSS", mirror, row.get("DP", []))
    lines += fingers("MDN", "nfet", "DN", "IBIAS", "VSS", "VSS", mirror, row.get("DN", []))
    lines += fingers("MX", "nfet", "VSS", "VSS", "VSS", "VSS", dummies, row.get("source", []))
    lines += ["* steering"]
    lines += plain("MSP", "nfet", "SP", "STEER", "DP", "VSS", steer)
    lines += plain("MUP", "nfet", "DUMP", "STEER_B", "DP", "VSS", steer)
    lines += plain("MSN", "nfet", "SN", "STEER", "DN", "VSS", steer)
    lines += plain("MUN", "nfet", "DUMP", "STEER_B", "DN", "VSS", steer)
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
        lines += plain(name, kind, f"{name}D", f"{name}G", f"{name}S", bulk, part)
    return lines


SIDES = (("P", "INP", "OUTP"), ("N", "INN", "OUTN"))


class Writer:
    """Collects instance lines, each transistor finger with the diffusion that a plain row draws for it, and in
    fingers the gate net, device, width and length of every transistor finger, in the order of the lines."""

    def __init__(self, record):
        self.parts = record["transistor"]
        self.capacitors = record["capacitor"]
        self.lines = []
        self.fingers = []

    def comment(self, text):
        self.lines.append(f"* {text}")

    def mos(self, name, kind, drain, gate, source, part, count=None):
        part = dict(self.parts[part])
        if count is not None:
            part["fingers"] = count
        self.lines += plain(name, kind, drain, gate, source, "VDD" if kind == "pfet" else "VSS", part)
        self.fingers += [(gate, f"{kind}_01v8", part["width"], part["length"])] * part["fingers"]

    def inverter(self, name, output, input_, kind="buffer"):
        self.mos(f"{name}N", "nfet", output, input_, "VSS", f"{kind}_n")
        self.mos(f"{name}P", "pfet", output, input_, "VDD", f"{kind}_p")

    def nor(self, name, output, first, second, kind="logic"):
        self.mos(f"{name}NA", "nfet", output, first, "VSS", f"{kind}_n")
        self.mos(f"{name}NB", "nfet", output, second, "VSS", f"{kind}_n")
        self.mos(f"{name}PA", "pfet", f"{name}_M", first, "VDD", f"{kind}_p")
        self.mos(f"{name}PB", "pfet", output, second, f"{name}_M", f"{kind}_p")

    def gate_pair(self, name, left, right, gate, gate_b, kind):
        """A transmission gate, the NMOS on the true phase."""
        self.mos(f"{name}N", "nfet", left, gate, right, f"{kind}_n")
        self.mos(f"{name}P", "pfet", left, gate_b, right, f"{kind}_p")

    def capacitor(self, name, top, bottom, part):
        self.lines.append(capacitor(name, top, bottom, self.capacitors[part]))


def half_fingers(part, name):
    if part["fingers"] % 2:
        raise ValueError(f"[transistor.{name}] needs an even finger count, so that its dummies are exactly half of it")
    return part["fingers"] // 2


def vtc_top(record):
    return vtc_writer(record).lines


def vtc_writer(record):
    """The Writer that holds the whole VTC's instances."""
    out = Writer(record)

    out.comment("input buffers, RST's sized for the reset gates")
    out.inverter("IR1", "RST_B", "RST", kind="reset_driver")
    out.inverter("IR2", "RST_I", "RST_B", kind="reset_driver")
    out.inverter("IS1", "SAMPLE_B", "SAMPLE")
    out.inverter("IS2", "SAMPLE_I", "SAMPLE_B")
    out.inverter("IT1", "STEER_B", "START")
    out.inverter("IT2", "STEER", "STEER_B")

    out.comment("late auto-zero phase of the second detector stages")
    out.inverter("ID1", "ZERO_D", "RST_I", kind="delay")
    out.inverter("ID2", "ZERO2", "ZERO_D", kind="delay")
    out.inverter("ID3", "ZERO2_B", "ZERO2")

    out.comment("lift latch, set by SAMPLE and read once SAMPLE falls, cleared by RST")
    out.nor("NQ", "LATCH", "RST_I", "LATCH_B")
    out.nor("NQB", "LATCH_B", "SAMPLE_I", "LATCH")
    out.nor("NL", "LIFT", "LATCH_B", "SAMPLE_I")
    out.inverter("IL", "LIFT_B", "LIFT")
    out.inverter("DLP", "LSP", "LIFT_B", kind="driver")
    out.inverter("DLN", "LSN", "LIFT_B", kind="driver")
    out.inverter("DLE", "PED", "LIFT_B", kind="driver")

    out.comment("capacitors and discharge source")
    out.lines.append("XCAP SP SN LSP LSN PED VSS vtc_cap")
    out.lines.append("XSRC IBIAS SP SN VCM STEER STEER_B VSS vtc_source")

    sample_n, sample_p = (record["transistor"][name] for name in ("sample_n", "sample_p"))
    dummy_n, dummy_p = half_fingers(sample_n, "sample_n"), half_fingers(sample_p, "sample_p")
    for side, top, output in SIDES:
        node = "S" + side
        out.comment(f"{side} side: sampling switch with half-size dummies on S, reset switch")
        out.gate_pair(f"MS{side}", top, node, "SAMPLE_I", "SAMPLE_B", "sample")
        out.mos(f"MS{side}DN", "nfet", node, "SAMPLE_B", node, "sample_n", count=dummy_n)
        out.mos(f"MS{side}DP", "pfet", node, "SAMPLE_I", node, "sample_p", count=dummy_p)
        out.gate_pair(f"MR{side}", node, "VCM", "RST_I", "RST_B", "reset")

        for stage, (coupled, zero, zero_b) in enumerate(((node, "RST_I", "RST_B"),
                                                         (f"Y1{side}", "ZERO2", "ZERO2_B")), start=1):
            x, y = f"X{stage}{side}", f"Y{stage}{side}"
            out.comment(f"{side} side: detector stage {stage}, a low-skew inverter")
            out.capacitor(f"CC{stage}{side}", x, coupled, "coupling_first" if stage == 1 else "coupling_second")
            out.inverter(f"MI{stage}{side}", y, x, kind="detector" if stage == 1 else "second")
            out.gate_pair(f"MZ{stage}{side}", x, y, zero, zero_b, "zero")
            if stage == 1:
                out.capacitor(f"CL1{side}", y, "VSS", "first_load")

        out.comment(f"{side} side: output gate, high once the detector has fired while START is high")
        out.nor(f"NO{side}", f"G{side}", "STEER_B", f"Y2{side}", kind="gate")
        out.inverter(f"IO{side}1", f"G{side}_B", f"G{side}", kind="driver")
        out.inverter(f"IO{side}2", output, f"G{side}_B", kind="driver")
    return out


CELLS = {"vtc_cap": vtc_cap, "vtc_source": vtc_source, "tisko_devices": tisko_devices, "vtc": vtc_top}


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
