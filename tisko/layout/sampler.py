"""tisko_devices: one of each generator at small sizes, so that sign-off checks the ones the VTC cells do not use."""
import gdstk

from tisko import pdk
from tisko.layout import devices
from tisko.layout.geometry import Box, label

GAP = 3.0
RING = devices.TAP_WIDTH

# name, generator, sizes and the nets of its terminals
PARTS = [
    ("N1", devices.nfet, (0.42, 0.15, 2)),
    ("N2", devices.nfet, (1.0, 0.15, 3)),
    ("P1", devices.pfet, (0.42, 0.15, 1)),
    ("P2", devices.pfet, (1.0, 0.5, 2)),
    ("C1", devices.cap_mim, (1.0, 1.0)),
]
TERMINALS = {"gate": "G", "source": "S", "drain": "D", "body": "B", "top": "T", "bottom": "B"}


def ports():
    names = []
    for name, generator, sizes in PARTS:
        names += [name + TERMINALS[terminal] for terminal in generator(*sizes).terminals]
    return names + ["VSS"]


def tisko_devices():
    cell = gdstk.Cell("tisko_devices")
    x = 0.0
    top = 0.0
    for name, generator, sizes in PARTS:
        drawn = generator(*sizes)
        bound = drawn.bbox
        origin = (x - bound.x0, 0.0)
        cell.add(gdstk.Reference(drawn.cell, origin))
        for terminal, (metal, box) in drawn.terminals.items():
            label(cell, metal, name + TERMINALS[terminal], box.moved(*origin))
        x += bound.width + GAP
        top = max(top, bound.y1)
    bottom = min(generator(*sizes).bbox.y0 for _, generator, sizes in PARTS)
    inner = Box(-GAP, bottom - GAP, x, top + GAP)
    ring = devices.guard_ring(pdk.snap(inner.width), pdk.snap(inner.height), RING)
    cell.add(gdstk.Reference(ring.cell, (inner.x0, inner.y0)))
    label(cell, "met1", "VSS", Box(inner.x0 + 1.0, inner.y0 - RING / 2 - 0.1, inner.x0 + 3.0, inner.y0 - RING / 2 + 0.1))
    return cell
