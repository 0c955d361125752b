"""Layouts of the VTC cells, drawn as two halves mirrored about x = 0."""
import datetime
import math
from pathlib import Path

import gdstk

from tisko import pdk
from tisko.layout import devices, sampler
from tisko.layout.geometry import Box, label, rect
from tisko.layout.route import via_stack

RING = devices.TAP_WIDTH
MARGIN = 1.0  # from a guard ring's inner edge to what it encloses
PLATE_GAP = 1.6  # capm to capm where the bottom plates are on different nets (capm.2b plus two capm.3)
ISLAND_GAP = 2.0  # from the pedestal's capm up to the met3 island of the top plate
STACK = 0.6  # side of a via stack
PIN = 0.6  # length of a pin shape at the cell edge


class Half:
    """Draws into a cell on the side x >= 0 (sign +1) or its mirror image (sign -1)."""

    def __init__(self, cell, sign):
        self.cell, self.sign = cell, sign

    def box(self, box):
        return box if self.sign > 0 else box.mirrored()

    def rect(self, layer, box):
        return rect(self.cell, layer, self.box(box))

    def stack(self, lower, upper, box):
        return via_stack(self.cell, lower, upper, self.box(box))

    def label(self, metal, text, box):
        label(self.cell, metal, text, self.box(box))

    def place(self, drawn, x, y):
        """A reference with its origin at x, y in this side's own coordinates."""
        if self.sign > 0:
            self.cell.add(gdstk.Reference(drawn.cell, (x, y)))
        else:
            # a reflection about the x axis, then half a turn, mirrors the cell about the y axis
            self.cell.add(gdstk.Reference(drawn.cell, (-x, y), rotation=math.pi, x_reflection=True))

    @staticmethod
    def terminal(drawn, name, x, y):
        """Where a terminal of a cell placed at x, y lies, in the side's own coordinates."""
        return drawn.terminals[name][1].moved(x, y)


def level_shift(record):
    """The level-shift capacitor of both sides, which the halves draw as mirror images."""
    parts = record["capacitor"]
    sides = [(parts[name]["width"], parts[name]["length"]) for name in ("level_shift_p", "level_shift_n")]
    if sides[0] != sides[1]:
        raise ValueError(f"the level-shift pair is drawn as mirror images and must be equal; the record gives "
                         f"P {sides[0][0]:g} x {sides[0][1]:g} um and N {sides[1][0]:g} x {sides[1][1]:g} um")
    return parts["level_shift_p"]


def vtc_cap(record):
    parts = dict(record["capacitor"], level_shift=level_shift(record))
    sample = devices.cap_mim(parts["sample"]["width"], parts["sample"]["length"])
    shift = devices.cap_mim(parts["level_shift"]["width"], parts["level_shift"]["length"])
    pedestal = devices.cap_mim(parts["pedestal"]["width"], parts["pedestal"]["length"])
    cell = gdstk.Cell("vtc_cap")
    capm = {}

    # placement in the side's own coordinates, the ring's inner bottom edge at y = 0
    left = RING + MARGIN
    capm["sample"] = Box(left, MARGIN, left + parts["sample"]["width"], MARGIN + parts["sample"]["length"])
    column = capm["sample"].x1 + PLATE_GAP
    capm["shift"] = Box(column, MARGIN, column + parts["level_shift"]["width"], MARGIN + parts["level_shift"]["length"])
    bottom = capm["shift"].y1 + PLATE_GAP
    capm["pedestal"] = Box(column, bottom, column + parts["pedestal"]["width"], bottom + parts["pedestal"]["length"])
    island = Box(column, capm["pedestal"].y1 + ISLAND_GAP, column + 1.0, capm["pedestal"].y1 + ISLAND_GAP + 1.0)
    inner = Box(RING, 0, max(capm["shift"].x1, capm["pedestal"].x1, island.x1) + MARGIN,
                max(capm["sample"].y1, island.y1) + MARGIN)
    outer = inner.grown(RING)
    ring = devices.guard_ring(pdk.snap(inner.width), pdk.snap(inner.height), RING)

    for sign, side in ((-1, "P"), (1, "N")):
        half = Half(cell, sign)
        half.place(ring, inner.x0, inner.y0)
        for name, drawn in (("sample", sample), ("shift", shift), ("pedestal", pedestal)):
            half.place(drawn, capm[name].x0, capm[name].y0)

        # top plates joined on met4, down to a met3 island and up to the pin
        spine = Box(capm["sample"].x1 - 0.5, capm["shift"].y0, column + 0.5, island.y1)
        half.rect("met4", spine)
        half.rect("met4", island)
        half.stack("met3", "met4", island)
        lead = half.rect("met3", Box(island.x0, island.y0, island.x0 + 0.6, outer.y1))
        half.label("met3", f"S{side}", Box(island.x0, outer.y1 - PIN, island.x0 + 0.6, outer.y1))

        # sample capacitor's bottom plate down to the ring
        for x in (capm["sample"].x0 + 1.0, capm["sample"].x1 - 1.0 - STACK):
            half.rect("met3", Box(x, -RING / 2 - STACK / 2, x + STACK, capm["sample"].y0))
            half.stack("met1", "met3", Box(x, -RING / 2 - STACK / 2, x + STACK, -RING / 2 + STACK / 2))

        # level shift bottom plate out through the bottom edge
        tab = Box(column, outer.y0, column + 1.0, capm["shift"].y0)
        half.rect("met3", tab)
        half.label("met3", f"LS{side}", Box(tab.x0, outer.y0, tab.x1, outer.y0 + PIN))

        # pedestal bottom plate out through the side on P, to the ring on N
        arm = Box(capm["pedestal"].x1, capm["pedestal"].y0, outer.x1 if side == "P" else inner.x1 + RING / 2 + STACK / 2,
                  capm["pedestal"].y1)
        half.rect("met3", arm)
        if side == "P":
            half.label("met3", "PED", Box(outer.x1 - PIN, arm.y0, outer.x1, arm.y1))
        else:
            half.stack("met1", "met3", Box(inner.x1 + RING / 2 - STACK / 2, arm.y0, inner.x1 + RING / 2 + STACK / 2, arm.y0 + STACK))

    # the two rings share the axis, so their met1 is drawn as one
    shared = RING / 2 + pdk.RULES["licon_size"] / 2 + pdk.RULES["met1_around_mcon_end"]
    rect(cell, "met1", Box(-shared, outer.y0 + RING / 2 - shared, shared, outer.y1 - RING / 2 + shared))
    label(cell, "met1", "VSS", Box(RING + 1.0, -RING / 2 - 0.1, RING + 3.0, -RING / 2 + 0.1))
    return cell


# finger pairs of the mirror row, common centroid about the axis
MIRROR_PAIRS = ("DP", "DN", "IBIAS", "IBIAS", "DN", "DP")
AXIS_GAP = 0.8  # from the axis to the first steering device
STEER_PITCH = 1.0  # between the two steering devices of one side
STEER_RISE = 0.75  # from a steering gate up to the STEER strip
IBIAS_X = -30.0  # where the reference pin leaves the gate bar


def _riser(cell, box, top):
    """A met3 wire from a via stack pad up to the cell's top edge."""
    return rect(cell, "met3", Box(box.x0, box.y0, box.x1, top))


MIRROR_DUMMIES = 1  # dummy fingers at each end of the mirror row


def mirror_columns(record):
    """Column nets of the mirror row: a dummy finger at each end, then the pairs, each drain between two sources."""
    parts = record["transistor"]
    if parts["discharge"]["fingers"] != 4 or parts["reference"]["fingers"] != 4:
        raise ValueError("the mirror row draws four fingers a device, as two pairs on either side of the axis")
    columns = ["source"] * (1 + MIRROR_DUMMIES)
    for net in MIRROR_PAIRS:
        columns += [net, "source"]
    columns += ["source"] * MIRROR_DUMMIES
    return tuple(columns)


def vtc_source(record):
    parts = record["transistor"]
    mirror, steer = parts["discharge"], parts["steer"]
    if parts["reference"] != mirror:
        raise ValueError("the mirror row draws the reference and discharge devices alike, so their sizes must be equal")
    columns = mirror_columns(record)
    if steer["fingers"] != 1:
        raise ValueError("the steering devices are drawn with one finger")
    row = devices.mos_row("nfet", mirror["width"], mirror["length"], columns, dummies=MIRROR_DUMMIES, order=("IBIAS", "DN", "DP"))
    switch = devices.nfet(steer["width"], steer["length"], 1)
    cell = gdstk.Cell("vtc_source")

    # mirror row, centred on the axis
    length = 2 * devices.OUTER + (len(columns) - 1) * mirror["length"] + (len(columns) - 2) * devices.INNER
    origin = (-pdk.snap(length / 2), 0.0)
    cell.add(gdstk.Reference(row.cell, origin))
    gate = row.terminals["gate"][1].moved(*origin)
    source = row.terminals["source"][1].moved(*origin)
    strips = {net: row.terminals[net][1].moved(*origin) for net in ("IBIAS", "DN", "DP")}

    # diode connection of the reference at the axis
    rect(cell, "met2", Box(-0.2, strips["IBIAS"].y0, 0.2, gate.y0 + 0.4))
    rect(cell, "met1", Box(-0.2, gate.y0, 0.2, gate.y0 + 0.4))
    size, middle = pdk.RULES["via_size"], gate.y0 + 0.2
    rect(cell, "via", Box(-size / 2, middle - size / 2, size / 2, middle + size / 2))

    # steering devices, the dump pair next to the axis
    base = pdk.snap(gate.y1 + 1.4)
    near, far = AXIS_GAP, pdk.snap(AXIS_GAP + switch.cell.bounding_box()[1][0] + STEER_PITCH)
    risers = {}
    for sign, side in ((-1, "P"), (1, "N")):
        half = Half(cell, sign)
        half.place(switch, near, base)
        half.place(switch, far, base)
        dump = {name: Half.terminal(switch, name, near, base) for name in ("source", "drain", "gate")}
        steered = {name: Half.terminal(switch, name, far, base) for name in ("source", "drain", "gate")}

        # sources of the pair, down to this side's mirror drain strip
        half.rect("met1", Box(dump["source"].x0, dump["source"].y0, steered["source"].x1, dump["source"].y1))
        x = dump["source"].center[0]
        pad = half.stack("met1", "met3", Box(x - 0.2, dump["source"].y1 - 0.6, x + 0.2, dump["source"].y1))
        strip = strips["D" + side]
        landing = half.stack("met2", "met3", Box(x - 0.2, strip.center[1] - 0.2, x + 0.2, strip.center[1] + 0.2))
        half.rect("met3", Box(x - 0.2, strip.center[1] - 0.2, x + 0.2, dump["source"].y1))

        # dump drains and STEER_B gates joined across the axis
        half.rect("met2", Box(0, dump["drain"].y0, dump["drain"].x1, dump["drain"].y1))
        half.rect("met1", Box(0, dump["gate"].y0, dump["gate"].x1, dump["gate"].y1))

        # steered drain up to its pin
        x, y = steered["drain"].center
        risers["S" + side] = half.stack("met2", "met3", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))

        # STEER gates up to a met2 strip above both pairs
        top_gate = steered["gate"]
        line = Box(0, top_gate.y0 + STEER_RISE, top_gate.x1, top_gate.y0 + STEER_RISE + 0.32)
        half.stack("met1", "met2", Box(top_gate.x0, top_gate.y0, top_gate.x1, top_gate.y0 + 0.4))
        half.rect("met2", Box(top_gate.x0, top_gate.y0, top_gate.x1, line.y1))
        half.rect("met2", line)
        if side == "N":
            x, y = dump["drain"].center
            risers["DUMP"] = half.stack("met2", "met3", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        else:
            x = dump["drain"].center[0]
            risers["STEER"] = half.stack("met2", "met3", Box(x - 0.2, line.y0 - 0.04, x + 0.2, line.y1 + 0.04))
    risers["STEER_B"] = via_stack(cell, "met1", "met3", Box(-0.2, dump["gate"].y0, 0.2, dump["gate"].y0 + 0.4))
    risers["IBIAS"] = via_stack(cell, "met1", "met3", Box(IBIAS_X - 0.2, gate.y0, IBIAS_X + 0.2, gate.y0 + 0.6))

    # guard ring, tied to the mirror sources
    inner = Box(origin[0] - MARGIN, source.y0 - MARGIN, -origin[0] + MARGIN, line.y1 + MARGIN)
    ring = devices.guard_ring(pdk.snap(inner.width), pdk.snap(inner.height), RING)
    cell.add(gdstk.Reference(ring.cell, (inner.x0, inner.y0)))
    for x in (-50.0, -25.0, 0.0, 25.0, 50.0):
        rect(cell, "met1", Box(x - 0.25, inner.y0 - RING / 2, x + 0.25, source.y1))
    outer = inner.grown(RING)

    # pins
    for name, box in risers.items():
        _riser(cell, box, outer.y1)
        label(cell, "met3", name, Box(box.x0, outer.y1 - PIN, box.x1, outer.y1))
    label(cell, "met1", "VSS", Box(-10.0, inner.y0 - RING / 2 - 0.1, -8.0, inner.y0 - RING / 2 + 0.1))
    return cell


def check_names(top):
    """Refuse a library in which two different cells carry one name, as a GDS file keeps only one of them."""
    # gdstk's dependencies keep one cell a name, so the references are walked here
    seen, waiting = {}, [top]
    while waiting:
        cell = waiting.pop()
        if id(cell) not in seen:
            seen[id(cell)] = cell
            waiting += [reference.cell for reference in cell.references if isinstance(reference.cell, gdstk.Cell)]
    names = [cell.name for cell in seen.values()]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ValueError(f"{top.name}: two different cells are named {', '.join(twice)}")


def write(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, build in (("vtc_cap", vtc_cap), ("vtc_source", vtc_source), ("tisko_devices", lambda record: sampler.tisko_devices())):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        top = build(record)
        check_names(top)
        library.add(top, *top.dependencies(True))
        path = folder / f"{name}.gds"
        # a fixed timestamp keeps two builds byte-identical
        library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))
        paths.append(path)
    return paths
