"""Geometry, bias and corner axes of the device tables, and the kit's model bins they must cover."""
import re

import numpy as np

from tisko import pdk

DEVICES = ("nfet_01v8", "pfet_01v8")
PROCESSES = ("tt", "ff", "ss", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VDD = 1.8

# um; L = 0.5, 1, 2, 4 and W = 1, 5 sit on bin edges, so each bin also gets a point inside it
LENGTHS = (0.15, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
WIDTHS = (0.42, 0.75, 1.0, 2.0, 4.0, 5.0)

# V, magnitudes for the pfet. V_DS is swept in two parts, finely through the triode region where
# the current bends at a few U_T, and more coarsely in saturation.
VGS_STEP = 0.025
VDS_PARTS = ((0.0, 0.2, 0.025), (0.3, VDD, 0.1))
VSB = (0.0, 0.225, 0.45, 0.675, 0.9)


def axis(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


VGS = axis(0.0, VDD, VGS_STEP)
VDS = np.concatenate([axis(*part) for part in VDS_PARTS])

# mismatch table, tt_mm at 27 C. (L, finger width) in um: the narrow short fingers that the design
# uses, where the kit's sigma_VT grows well past 1/sqrt(W L), and the trend in L at W = 2 um.
MISMATCH_PROCESS = "tt_mm"
MISMATCH_POINTS = ((0.15, 0.42), (0.15, 1.0), (0.15, 2.0), (0.5, 1.0), (0.5, 2.0), (2.0, 2.0), (8.0, 2.0))
MISMATCH_SAMPLES = 200
MISMATCH_SEED = 1
MISMATCH_VGS = 1.5
MISMATCH_VDS = 0.9

MODEL_NAMES = {"nfet_01v8": "nshort_model", "pfet_01v8": "pshort_model"}


class GridError(ValueError):
    pass


def kit_bins(device, models=None):
    """Model bins of a device in the kit as {bin name: (lmin, lmax, wmin, wmax)} in um."""
    models = models or pdk.model_library().parent / "continuous" / "models_fet.spice"
    try:
        text = models.read_text()
    except OSError as error:
        raise GridError(f"cannot read the kit's transistor models {models}: {error.strerror}") from None
    name = MODEL_NAMES[device]
    bins = {}
    for match in re.finditer(rf"^\.model\s+({name}\.\d+)\s+[np]mos\s*\n((?:\+.*\n)+)", text, re.M | re.I):
        body = match.group(2).lower()
        limits = []
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", body)
            if not found:
                raise GridError(f"{match.group(1)} in {models} has no {key}")
            limits.append(round(float(found.group(1)) * 1e6, 6))
        bins[match.group(1)] = tuple(limits)
    if not bins:
        raise GridError(f"no {name} bins in {models}")
    return bins


def bins_between(bins, lengths=LENGTHS, widths=WIDTHS):
    """The bins that lie wholly between the smallest and largest grid L and W."""
    return {name for name, (lmin, lmax, wmin, wmax) in bins.items()
            if lmin >= min(lengths) and lmax <= max(lengths) and wmin >= min(widths) and wmax <= max(widths)}


def uncovered(bins, used, lengths=LENGTHS, widths=WIDTHS):
    """Bins between the grid's ends that no grid device was given, sorted by name."""
    return sorted(bins_between(bins, lengths, widths) - set(used))
