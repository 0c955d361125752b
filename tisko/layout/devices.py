"""Our own drawings of the sky130 devices, each cell named from its sizes."""
import functools
import math
import re

import gdstk

from tisko import pdk
from tisko.layout.geometry import Box, Drawn, cut_array, rect

R = pdk.RULES

# narrowest contacted tap: a licon (licon.1) with the tap around it on both sides (licon.7)
TAP_WIDTH = pdk.snap(R["licon_size"] + 2 * R["tap_around_licon_end"])

# spacing of a diffusion contact column: contact to gate on both sides
INNER = 2 * R["licon_gate_space"] + R["licon_size"]
# end of the diffusion past the last gate, wide enough for poly.7
OUTER = R["licon_gate_space"] + R["licon_size"] + 0.065
COLUMN = 0.26  # met1 column over each contact column, wide enough for a via
STRAP = 0.32  # met1 and met2 straps, a 0.15 um via plus 0.085 on both sides
SOURCE_GAP = 0.23  # from the diffusion down to the source strap
GATE_GAP = 0.2  # from the diffusion up to the poly bar
STRIP_PITCH = 0.6  # between the met2 drain strips of a row


class SizeError(ValueError):
    pass


def name_of(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def check_mos(width, length, fingers):
    """Refuse a transistor that the drawn grid cannot make."""
    for label, value in (("finger width", width), ("length", length)):
        if not pdk.on_grid(value):
            raise SizeError(f"{label} {value} um is off the {pdk.GRID * 1000:g} nm grid")
    if width < R["nfet_width_min"] - 1e-9:
        raise SizeError(f"finger width {width} um is under the {R['nfet_width_min']} um minimum")
    if length < R["poly_width"] - 1e-9:
        raise SizeError(f"length {length} um is under the {R['poly_width']} um minimum (poly.1a)")
    if int(fingers) != fingers or fingers < 1:
        raise SizeError(f"finger count {fingers} is not a whole number of at least 1")


def check_cap(width, length):
    for label, value in (("width", width), ("length", length)):
        if not pdk.on_grid(value):
            raise SizeError(f"capacitor {label} {value} um is off the {pdk.GRID * 1000:g} nm grid")
        if value < R["capm_width"] - 1e-9:
            raise SizeError(f"capacitor {label} {value} um is under the {R['capm_width']} um minimum (capm.1)")


def _contact_column(cell, x_center, length, bottom):
    """Licons, li1 and mcons of one contact column over a diffusion edge."""
    size = R["licon_size"]
    for y in cut_array(length, size, R["licon_space"], R["diff_around_licon_end"]):
        rect(cell, "licon", Box(x_center - size / 2, bottom + y, x_center + size / 2, bottom + y + size))
    ys = cut_array(length, size, R["licon_space"], R["diff_around_licon_end"])
    li = Box(x_center - size / 2, bottom + ys[0] - R["li_around_licon_end"],
             x_center + size / 2, bottom + ys[-1] + size + R["li_around_licon_end"])
    rect(cell, "li1", li)
    mcons = cut_array(li.height, R["mcon_size"], R["mcon_space"], 0.0)
    for y in mcons:
        rect(cell, "mcon", Box(x_center - size / 2, li.y0 + y, x_center + size / 2, li.y0 + y + size))
    metal = Box(x_center - COLUMN / 2, li.y0 + mcons[0] - R["met1_around_mcon_end"],
                x_center + COLUMN / 2, li.y0 + mcons[-1] + size + R["met1_around_mcon_end"])
    if metal.height < STRAP:
        grow = (STRAP - metal.height) / 2
        metal = Box(metal.x0, metal.y0 - grow, metal.x1, metal.y1 + grow)
    return metal


def plain_columns(fingers):
    """Columns of a row whose fingers alternate source and drain, starting and ending on a source column."""
    return tuple("source" if index % 2 == 0 else "drain" for index in range(fingers + 1))


@functools.cache
def mos(kind, width, length, fingers):
    """A multi-finger transistor: sources joined on met1 below, drains on met2 across, gates on met1 above."""
    check_mos(width, length, fingers)
    return mos_row(kind, width, length, plain_columns(fingers))


def _gate_contacts(cell, bar):
    """Licons, npc, li1 and mcons over a poly bar, and the met1 above them."""
    row = Box(bar.x0, bar.y0 + R["poly_around_licon_end"], bar.x1, bar.y1 - R["poly_around_licon_end"])
    offsets = cut_array(row.width, R["licon_size"], R["licon_space"], R["poly_around_licon"])
    if not offsets:
        raise SizeError(f"{cell.name} has no room for a gate contact")
    for x in offsets:
        rect(cell, "licon", Box(row.x0 + x, row.y0, row.x0 + x + R["licon_size"], row.y1))
    first, last = row.x0 + offsets[0], row.x0 + offsets[-1] + R["licon_size"]
    rect(cell, "npc", Box(first, row.y0, last, row.y1).grown(R["npc_around_licon"]))
    li = rect(cell, "li1", Box(first - R["li_around_licon_end"], row.y0, last + R["li_around_licon_end"], row.y1))
    mcons = cut_array(li.width, R["mcon_size"], R["mcon_space"], 0.0)
    for x in mcons:
        rect(cell, "mcon", Box(li.x0 + x, li.y0, li.x0 + x + R["mcon_size"], li.y1))
    metal = Box(li.x0 + mcons[0] - R["met1_around_mcon_end"], li.y0 - R["met1_around_mcon"],
                li.x0 + mcons[-1] + R["mcon_size"] + R["met1_around_mcon_end"], li.y1 + R["met1_around_mcon"])
    short = 0.4 - metal.width
    if short > 0:
        metal = Box(metal.x0 - short / 2, metal.y0, metal.x1 + short / 2, metal.y1)
    return rect(cell, "met1", metal)


def _widened(box, least):
    short = least - box.width
    return Box(box.x0 - short / 2, box.y0, box.x1 + short / 2, box.y1) if short > 0 else box


NET_NAME = re.compile(r"[A-Za-z0-9_]+")
LETTERS = "abcdefgh"


def row_name(kind, width, length, columns, dummies, nets):
    """A cell name that differs wherever the drawing does: sizes, finger count and dummies, and for any
    column pattern but the plain source-drain alternation, the pattern and its nets in strip order."""
    name = f"{kind}_w{name_of(width)}_l{name_of(length)}_f{len(columns) - 1}"
    if dummies:
        name += f"_d{dummies}"
    if columns != plain_columns(len(columns) - 1):
        letters = {net: LETTERS[index] for index, net in enumerate(nets)} | {"source": "s"}
        name += "_" + "".join(letters[net] for net in columns) + "".join(f"_{net}" for net in nets)
    return name


def junctions(width, columns):
    """Drawn diffusion of each finger of a row, as ((net, area, perimeter) left, (net, area, perimeter) right)
    in um2 and um. A column between two gates is split between its two fingers. The perimeter counts the
    edge under the gate, as BSIM4 does with perMod = 1 (the kit's models leave perMod at that default)
    and as Magic's extraction reports it."""
    fingers = len(columns) - 1
    shares = []
    for index, net in enumerate(columns):
        end = index in (0, fingers)
        length, users = (OUTER, 1) if end else (INNER, 2)
        shares.append((net, length * width / users, 2 * (length + width) / users))
    return [(shares[index], shares[index + 1]) for index in range(fingers)]


@functools.cache
def mos_row(kind, width, length, columns, dummies=0, order=()):
    """One diffusion row of fingers. Each column names its net: 'source' columns join on a met1 strap below
    the row, every other net gets a met2 strip across it. The first and last dummies fingers have their
    gates tied to the outer source column, and the rest share one gate bar on met1 above the row.
    Strips are stacked from the top in the given order, then in the order of the columns. Where the contact
    columns are too short for the strips, the drain columns' met1 rises above the diffusion to hold them and
    the gate bar rises with it."""
    fingers = len(columns) - 1
    check_mos(width, length, fingers)
    if kind not in ("nfet", "pfet"):
        raise SizeError(f"no device kind {kind}; nfet or pfet")
    if dummies and (columns[0] != "source" or columns[-1] != "source" or fingers <= 2 * dummies):
        raise SizeError("dummy fingers need source columns at both ends and active fingers between them")
    nets = list(dict.fromkeys([*order, *(net for net in columns if net != "source")]))
    for net in nets:
        if net not in columns:
            raise SizeError(f"net {net} is in the strip order but on no column of the row")
        if not NET_NAME.fullmatch(net):
            raise SizeError(f"net name {net!r} must be letters, digits and underscores, as it goes into the cell name")
    if len(nets) > len(LETTERS):
        raise SizeError(f"a row carries at most {len(LETTERS)} nets besides its sources, not {len(nets)}")
    cell = gdstk.Cell(row_name(kind, width, length, columns, dummies, nets))
    pitch = length + INNER
    total = 2 * OUTER + fingers * length + (fingers - 1) * INNER
    diff = rect(cell, "diff", Box(0, 0, total, width))
    implant = "nsdm" if kind == "nfet" else "psdm"
    rect(cell, implant, diff.grown(R["implant_around_diff"]))

    # gates, the poly bar of the active ones and the pads of the dummies
    gates = [OUTER + index * pitch for index in range(fingers)]
    active = gates[dummies:fingers - dummies]
    column = _contact_column(gdstk.Cell("probe"), 0.0, width, 0.0)
    room = (len(nets) - 1) * STRIP_PITCH + STRAP if len(nets) > 1 else 0.0
    rise = math.ceil(round(max(room - column.height, 0.0) / pdk.GRID, 6)) * pdk.GRID
    bar = _widened(Box(active[0], width + GATE_GAP + rise, active[-1] + length, width + GATE_GAP + rise + 0.33), 0.28)
    for x in gates:
        rect(cell, "poly", Box(x, -R["poly_past_diff"], x + length, bar.y0))
    rect(cell, "poly", bar)
    gate = _gate_contacts(cell, bar)
    pads = []
    for x in gates[:dummies] + gates[fingers - dummies:]:
        pad = rect(cell, "poly", _widened(Box(x, bar.y0, x + length, bar.y1), 0.28))
        pads.append(_gate_contacts(cell, pad))

    # source and drain columns
    centers = [OUTER - R["licon_gate_space"] - R["licon_size"] / 2]
    centers += [x + length + R["licon_gate_space"] + R["licon_size"] / 2 for x in gates]
    boxes = [_contact_column(cell, x, width, 0.0) for x in centers]
    sources = [box for box, net in zip(boxes, columns) if net == "source"]
    source = rect(cell, "met1", Box(sources[0].x0, -SOURCE_GAP - STRAP, sources[-1].x1, -SOURCE_GAP))
    top = boxes[0].y1 + rise - STRAP / 2
    middles = [boxes[0].center[1]] if len(nets) == 1 else [top - index * STRIP_PITCH for index in range(len(nets))]
    if middles and middles[-1] - STRAP / 2 < boxes[0].y0:
        raise SizeError(f"{cell.name}: a finger width of {width} um has no room for {len(nets)} drain strips")
    terminals = {"gate": ("met1", gate), "source": ("met1", source)}
    size = R["via_size"]
    for net, middle in zip(nets, middles):
        mine = [box for box, name in zip(boxes, columns) if name == net]
        strip = rect(cell, "met2", Box(mine[0].x0, middle - STRAP / 2, mine[-1].x1, middle + STRAP / 2))
        terminals[net] = ("met2", strip)
        for box in mine:
            x = box.center[0]
            rect(cell, "via", Box(x - size / 2, middle - size / 2, x + size / 2, middle + size / 2))
    for box, net in zip(boxes, columns):
        rect(cell, "met1", Box(box.x0, source.y1 - 0.05, box.x1, box.y1) if net == "source" else
             Box(box.x0, box.y0, box.x1, box.y1 + rise))

    # dummy gates to their outer source columns
    for pad, column in zip(pads, [boxes[0]] * dummies + [boxes[-1]] * dummies):
        rect(cell, "met1", Box(column.x0, column.y0, column.x1, pad.y1))
        rect(cell, "met1", Box(min(column.x0, pad.x0), pad.y0, max(column.x1, pad.x1), pad.y1))

    if kind == "pfet":
        tap = Box(0, source.y0 - 0.3 - TAP_WIDTH, total, source.y0 - 0.3)
        terminals["body"] = ("met1", tap_strip(cell, tap, "nsdm"))
        rect(cell, "nwell", diff.union(tap).grown(R["nwell_around_pdiff"]))
    return Drawn(cell, terminals)


def nfet(width, length, fingers):
    return mos("nfet", width, length, fingers)


def pfet(width, length, fingers):
    return mos("pfet", width, length, fingers)


def tap_strip(cell, box, implant):
    """A contacted tap along a box of at least TAP_WIDTH across, with li1 and met1 over it."""
    rect(cell, "tap", box)
    rect(cell, implant, box.grown(R["implant_around_diff"]))
    size = R["licon_size"]
    along_x = box.width >= box.height
    length = box.width if along_x else box.height
    across = (box.y0 + box.y1) / 2 if along_x else (box.x0 + box.x1) / 2
    start = box.x0 if along_x else box.y0
    offsets = cut_array(length, size, R["licon_space"], R["tap_around_licon_end"])
    mcons = cut_array(length, R["mcon_size"], R["mcon_space"], R["tap_around_licon_end"])

    def along(a, b, half):
        return Box(a, across - half, b, across + half) if along_x else Box(across - half, a, across + half, b)

    for offset in offsets:
        rect(cell, "licon", along(start + offset, start + offset + size, size / 2))
    li = rect(cell, "li1", along(start + offsets[0] - R["li_around_licon_end"], start + offsets[-1] + size + R["li_around_licon_end"], size / 2))
    for offset in mcons:
        rect(cell, "mcon", along(start + offset, start + offset + size, size / 2))
    return rect(cell, "met1", along(start + mcons[0] - R["met1_around_mcon_end"], start + mcons[-1] + size + R["met1_around_mcon_end"],
                                    size / 2 + R["met1_around_mcon_end"]))


@functools.cache
def guard_ring(width, height, ring=TAP_WIDTH):
    """A closed P+ tap ring whose inner edge is a width by height box at the origin, with li1 and met1 over it."""
    for label, value in (("width", width), ("height", height), ("ring", ring)):
        if not pdk.on_grid(value):
            raise SizeError(f"guard ring {label} {value} um is off the {pdk.GRID * 1000:g} nm grid")
    if ring < TAP_WIDTH - 1e-9:
        raise SizeError(f"guard ring {ring} um is narrower than a contacted tap ({TAP_WIDTH:g} um, licon.1 and licon.7)")
    ring_tag = "" if abs(ring - TAP_WIDTH) < 1e-9 else f"_r{name_of(ring)}"
    cell = gdstk.Cell(f"guard_ring_w{name_of(width)}_h{name_of(height)}{ring_tag}")
    inner = Box(0, 0, width, height)
    outer = inner.grown(ring)
    size = R["licon_size"]
    half = size / 2
    middle = Box(-ring / 2, -ring / 2, width + ring / 2, height + ring / 2)

    # tap and implant as four sides of one ring
    sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        rect(cell, "tap", side)
    implant = R["implant_around_diff"]
    for side in [Box(outer.x0 - implant, outer.y0 - implant, outer.x1 + implant, inner.y0 + implant),
                 Box(outer.x0 - implant, inner.y1 - implant, outer.x1 + implant, outer.y1 + implant),
                 Box(outer.x0 - implant, inner.y0, inner.x0 + implant, inner.y1),
                 Box(inner.x1 - implant, inner.y0, outer.x1 + implant, inner.y1)]:
        rect(cell, "psdm", side)

    # li1 and met1 rings on the centre line
    for metal, half_width in (("li1", half), ("met1", half + R["met1_around_mcon_end"])):
        rect(cell, metal, Box(middle.x0 - half_width, middle.y0 - half_width, middle.x1 + half_width, middle.y0 + half_width))
        rect(cell, metal, Box(middle.x0 - half_width, middle.y1 - half_width, middle.x1 + half_width, middle.y1 + half_width))
        rect(cell, metal, Box(middle.x0 - half_width, middle.y0 - half_width, middle.x0 + half_width, middle.y1 + half_width))
        rect(cell, metal, Box(middle.x1 - half_width, middle.y0 - half_width, middle.x1 + half_width, middle.y1 + half_width))

    # contacts along each side, clear of the corners
    clear = ring + 0.12
    for cut, space in (("licon", R["licon_space"]), ("mcon", R["mcon_space"])):
        for offset in cut_array(middle.width - 2 * clear, size, space, 0.0):
            x = middle.x0 + clear + offset
            for y in (middle.y0, middle.y1):
                rect(cell, cut, Box(x, y - half, x + size, y + half))
        for offset in cut_array(middle.height - 2 * clear, size, space, 0.0):
            y = middle.y0 + clear + offset
            for x in (middle.x0, middle.x1):
                rect(cell, cut, Box(x - half, y, x + half, y + size))
    metal = Box(middle.x0 - half - R["met1_around_mcon_end"], middle.y0 - half - R["met1_around_mcon_end"],
                middle.x1 + half + R["met1_around_mcon_end"], middle.y1 + half + R["met1_around_mcon_end"])
    return Drawn(cell, {"ring": ("met1", metal), "outer": ("tap", outer)})


@functools.cache
def cap_mim(width, length):
    """cap_mim_m3_1: capm over a met3 bottom plate, its top plate reached from met4 through via3."""
    check_cap(width, length)
    cell = gdstk.Cell(f"cap_mim_w{name_of(width)}_l{name_of(length)}")
    capm = rect(cell, "capm", Box(0, 0, width, length))
    bottom = rect(cell, "met3", capm.grown(R["met3_around_capm"]))
    top = rect(cell, "met4", capm)
    size, space = R["via3_size"], R["via3_space"]
    for x in cut_array(width, size, space, R["capm_around_via3"]):
        for y in cut_array(length, size, space, R["capm_around_via3"]):
            rect(cell, "via3", Box(x, y, x + size, y + size))
    return Drawn(cell, {"top": ("met4", top), "bottom": ("met3", bottom)})
