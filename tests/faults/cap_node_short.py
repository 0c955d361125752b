"""Deliberate test bug: shorts the P sampling node to VSS in a built vtc_cap GDS.

A via stack from the SP lead (met3) down to met1 is dropped where the lead crosses the guard ring,
which ties the sampling capacitor's top plate to the ring. Only a copy of the build is touched.
"""
import sys

import gdstk

from tisko import pdk
from tisko.layout.geometry import Box
from tisko.layout.route import via_stack


def main(path):
    library = gdstk.read_gds(path)
    top = next(cell for cell in library.top_level() if cell.name == "vtc_cap")
    layer, texttype = pdk.LABELS["met3"]
    spot = next(mark for mark in top.labels if mark.text == "SP" and (mark.layer, mark.texttype) == (layer, texttype))
    x, y = spot.origin
    via_stack(top, "met1", "met3", Box(x - 0.3, y - 0.25, x + 0.3, y + 0.25))
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
