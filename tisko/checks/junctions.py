"""Drain and source junction areas: what a netlist gives its transistors against the diffusion drawn in a GDS.

The drawn side flattens a cell with gdstk, cuts the diffusion at the gates, and follows licon, li1, mcon,
met1, via, met2, via2, met3, via3 and met4 to the labels, so each piece of diffusion gets the name of its net.
The netlist side adds AD and PD to the drain net and AS and PS to the source net of every transistor. Nets
without a label in the GDS are paired with the netlist's internal nets in order of their area.
"""
import re
from pathlib import Path

import gdstk

from tisko import pdk

TOLERANCE = 0.02
# lower conductor, cut, upper conductor
STACK = [("diff", "licon", "li1"), ("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4"), ("capm", "via3", "met4")]
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)


class JunctionError(ValueError):
    pass


def _layer(polygons, name):
    number, datatype = pdk.LAYERS[name]
    return [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def drawn(gds, cell=None):
    """{net: (area um2, perimeter um)} of the transistor diffusion in a cell of a GDS file."""
    gds = Path(gds)
    if not gds.is_file():
        raise JunctionError(f"no GDS file at {gds}")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:  # gdstk raises plain RuntimeError and others on a garbled file
        raise JunctionError(f"cannot read {gds}: {error}") from None
    cells = {item.name: item for item in library.cells}
    if cell is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise JunctionError(f"{gds} has {len(tops)} top cells; name one")
        top = tops[0]
    elif cell in cells:
        top = cells[cell]
    else:
        raise JunctionError(f"{gds} has no cell {cell}")
    flat = top.copy(f"{top.name}_flat").flatten()
    polygons = flat.polygons

    conductors = {}
    pieces = gdstk.boolean(_layer(polygons, "diff"), _layer(polygons, "poly"), "not")
    conductors["diff"] = pieces
    for name in ("li1", "met1", "met2", "met3", "met4", "capm"):
        conductors[name] = gdstk.boolean(_layer(polygons, name), [], "or")
    if not pieces:
        raise JunctionError(f"{top.name} in {gds} draws no transistor diffusion")

    # one node a conductor polygon, joined through the cuts
    nodes = [(name, index) for name in conductors for index in range(len(conductors[name]))]
    number = {node: position for position, node in enumerate(nodes)}
    parent = list(range(len(nodes)))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def owner(layer, points):
        """Index of the polygon of a conductor layer that holds each point, or -1."""
        found = [-1] * len(points)
        for index, polygon in enumerate(conductors[layer]):
            inside = polygon.contain(*points)
            for position, hit in enumerate(inside if len(points) > 1 else [inside]):
                if hit and found[position] < 0:
                    found[position] = index
        return found

    capm = conductors["capm"]
    for lower, cut, upper in STACK:
        cuts = _layer(polygons, cut)
        if cut == "via3":
            # a via3 over capm reaches the capacitor's top plate, elsewhere it joins met3 to met4
            over = [any(plate.contain(_centre(polygon)) for plate in capm) for polygon in cuts]
            cuts = [polygon for polygon, hit in zip(cuts, over) if hit == (lower == "capm")]
        if not cuts:
            continue
        centres = [_centre(polygon) for polygon in cuts]
        below, above = owner(lower, centres), owner(upper, centres)
        for one, two in zip(below, above):
            if one >= 0 and two >= 0:
                parent[root(number[(lower, one)])] = root(number[(upper, two)])

    names = {}
    for metal, (layer, texttype) in pdk.LABELS.items():
        texts = [text for text in flat.labels if (text.layer, text.texttype) == (layer, texttype)]
        if not texts:
            continue
        holders = owner(metal, [tuple(text.origin) for text in texts])
        for text, index in zip(texts, holders):
            if index < 0:
                raise JunctionError(f"label {text.text} in {top.name} lies on no {metal} shape")
            names.setdefault(root(number[(metal, index)]), set()).add(text.text)

    found = {}
    unnamed = {}
    for index, piece in enumerate(pieces):
        node = root(number[("diff", index)])
        name = ",".join(sorted(names[node])) if node in names else unnamed.setdefault(node, f"?{len(unnamed)}")
        area, perimeter = found.get(name, (0.0, 0.0))
        found[name] = (area + piece.area(), perimeter + piece.perimeter())
    return found


def _centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def netlisted(text):
    """{net: (area um2, perimeter um)} from the AD, AS, PD and PS of every transistor of a subcircuit, and its ports."""
    found = {}
    ports = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(" $ ")[0].split()  # ngspice's comment to the end of a line
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if words[0][0] in "Cc" and len(words) == 4:
            continue
        if words[0][0] not in "Xx":
            raise JunctionError(f"line {number} is not an instance, a capacitor or a subcircuit line: {line}")
        model = next((word for word in words if TRANSISTOR.fullmatch(word)), None)
        if model is None:
            if any("cap_mim" in word for word in words):
                continue
            raise JunctionError(f"line {number} names no device that this check knows: {line}")
        if words.index(model) != 5:
            raise JunctionError(f"line {number} does not give drain, gate, source and bulk before the model: {line}")
        drain, source = words[1], words[3]
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise JunctionError(f"line {number}: {word} is not a number") from None
        missing = [key for key in ("ad", "as", "pd", "ps") if key not in values]
        if missing:
            raise JunctionError(f"line {number} gives no {', '.join(key.upper() for key in missing)}: {line}")
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            old = found.get(net, (0.0, 0.0))
            found[net] = (old[0] + area, old[1] + perimeter)
    if ports is None:
        raise JunctionError("the netlist has no .subckt line")
    return found, ports


def compare(drawing, netlist, ports, tolerance=TOLERANCE):
    """Lines naming each net whose area or perimeter differs by more than the tolerance, or that one side lacks."""
    faults = []
    pairs = []
    named = {name: value for name, value in drawing.items() if not name.startswith("?")}
    for name in sorted(set(named) | {net for net in netlist if net in ports}):
        pairs.append((name, named.get(name), netlist.get(name)))
    loose = sorted(value for name, value in drawing.items() if name.startswith("?"))
    internal = sorted((value, net) for net, value in netlist.items() if net not in ports)
    if len(loose) != len(internal):
        faults.append(f"the drawing has {len(loose)} diffusion nets without a label, the netlist {len(internal)} internal nets")
    for drawn_value, (net_value, net) in zip(loose, internal):
        pairs.append((f"{net} (unlabelled in the drawing)", drawn_value, net_value))
    for name, drawn_value, net_value in pairs:
        if drawn_value is None or net_value is None:
            side = "drawing" if drawn_value is None else "netlist"
            faults.append(f"{name}: no diffusion in the {side}")
            continue
        for what, index, unit in (("area", 0, "um2"), ("perimeter", 1, "um")):
            want, have = drawn_value[index], net_value[index]
            if abs(have - want) > tolerance * abs(want):
                faults.append(f"{name}: {what} {have:.4g} {unit} in the netlist, {want:.4g} {unit} drawn")
    return faults
