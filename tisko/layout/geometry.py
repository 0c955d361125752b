"""Rectangles on named layers, snapped to the 5 nm grid."""
from dataclasses import dataclass, field

import gdstk

from tisko import pdk


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        return Box(-self.x1, self.y0, -self.x0, self.y1)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Drawn:
    """A cell with the places of its terminals, each a (layer, Box) in cell coordinates."""

    cell: gdstk.Cell
    terminals: dict = field(default_factory=dict)

    @property
    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return Box(x0, y0, x1, y1)


def rect(cell, layer, box):
    number, datatype = pdk.LAYERS[layer]
    corner0 = (pdk.snap(box.x0), pdk.snap(box.y0))
    corner1 = (pdk.snap(box.x1), pdk.snap(box.y1))
    if corner1[0] <= corner0[0] or corner1[1] <= corner0[1]:
        raise ValueError(f"empty {layer} rectangle {box}")
    cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=datatype))
    return box


def label(cell, metal, text, box):
    """Pin shape and text of a port, both on the metal's pin and label purposes."""
    number, datatype = pdk.PINS[metal]
    cell.add(gdstk.rectangle((pdk.snap(box.x0), pdk.snap(box.y0)), (pdk.snap(box.x1), pdk.snap(box.y1)),
                             layer=number, datatype=datatype))
    number, texttype = pdk.LABELS[metal]
    x, y = box.center
    cell.add(gdstk.Label(text, (pdk.snap(x), pdk.snap(y)), layer=number, texttype=texttype))


def cut_array(length, size, space, enclosure):
    """Offsets of the cuts that fit along a length, centred, with an enclosure at both ends."""
    pitch = size + space
    # one grid step of slack, so that centring on the grid never eats the enclosure
    count = int((length - 2 * (enclosure + pdk.GRID) + space) / pitch + 1e-9)
    if count < 1:
        return []
    used = count * pitch - space
    start = pdk.snap((length - used) / 2)
    return [start + index * pitch for index in range(count)]
