"""Straight wires and via stacks."""
from tisko import pdk
from tisko.layout.geometry import Box, cut_array, rect

# cut size and space, and the metal enclosure taken on every side
CUT_RULES = {
    "mcon": (pdk.RULES["mcon_size"], pdk.RULES["mcon_space"], pdk.RULES["met1_around_mcon_end"]),
    "via": (pdk.RULES["via_size"], pdk.RULES["via_space"], pdk.RULES["met1_around_via_end"]),
    "via2": (pdk.RULES["via2_size"], pdk.RULES["via2_space"], pdk.RULES["met2_around_via2_end"]),
    "via3": (pdk.RULES["via3_size"], pdk.RULES["via3_space"], pdk.RULES["met3_around_via3_end"]),
}

WIDTH = {metal: pdk.RULES[f"{metal}_width"] for metal in ("met1", "met2", "met3", "met4")} | {"li1": pdk.RULES["li_width"]}


def wire(cell, metal, start, end, width=None):
    """A straight wire between two points that share x or y, with square ends half a width past them."""
    width = width or WIDTH[metal]
    half = width / 2
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise ValueError(f"{metal} wire from {start} to {end} is not straight")
    box = Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    return rect(cell, metal, box)


def cuts(cell, cut, box):
    """An array of cuts inside a box, which the metals on both sides must cover."""
    size, space, enclosure = CUT_RULES[cut]
    xs = cut_array(box.width, size, space, enclosure)
    ys = cut_array(box.height, size, space, enclosure)
    if not xs or not ys:
        raise ValueError(f"{box} has no room for one {cut}")
    for x in xs:
        for y in ys:
            rect(cell, cut, Box(box.x0 + x, box.y0 + y, box.x0 + x + size, box.y0 + y + size))


def via_stack(cell, lower, upper, box):
    """Every metal from lower to upper over the box, with the cuts between them."""
    first, last = pdk.METALS.index(lower), pdk.METALS.index(upper)
    if first >= last:
        raise ValueError(f"a via stack goes up, not from {lower} to {upper}")
    for metal in pdk.METALS[first:last + 1]:
        rect(cell, metal, box)
    for below, above in zip(pdk.METALS[first:last], pdk.METALS[first + 1:last + 1]):
        cuts(cell, pdk.CUTS[(below, above)], box)
    return box
