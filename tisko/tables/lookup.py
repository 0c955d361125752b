"""Look-up in the device tables: figures at a table geometry and any bias inside the sweep, snapping of
wanted sizes to the drawn grid, and the extreme corner of a figure."""
import dataclasses
import functools
import json
import math
import zipfile
from collections.abc import Mapping
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, RegularGridInterpolator
from scipy.optimize import brentq

from tisko.layout import devices
from tisko.tables import FOLDER, TableError, build, grid

STORED = tuple(build.QUANTITIES)
PRINTED = ("id", "gm", "gds", "cgg", "vth", "gm_id", "ft", "tau", "vgs")
UNITS = {**build.QUANTITIES, "gm_id": "1/V", "id_w": "A/m", "ft": "Hz", "tau": "s", "vgs": "V", "vds": "V", "vsb": "V"}
SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")
SLACK = 1e-9


def table_path(device, process, folder=FOLDER):
    if device not in grid.DEVICES:
        raise TableError(f"no tables for a device {device!r}; there are {', '.join(grid.DEVICES)}")
    if process not in grid.PROCESSES:
        raise TableError(f"no tables for a process {process!r}; there are {', '.join(grid.PROCESSES)}")
    return Path(folder) / f"{device}_{process}.npz"


def read(path, keys):
    """Header and arrays of a table file, refused whole if anything in it is missing, unreadable, or made
    with another kit or another table generator."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table at {path}; build the tables with `tisko tables` (or make)")
    try:
        with np.load(path, allow_pickle=False) as data:
            head = json.loads(str(data["header"]))
            arrays = {key: np.asarray(data[key]) for key in keys}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable table ({error}); rebuild it with `tisko tables`") from None
    if not isinstance(head, dict):
        raise TableError(f"{path} has a garbled header; rebuild it with `tisko tables`")
    expected = build.kit()
    if head.get("kit") != expected["kit"] or head.get("library") != expected["library"]:
        raise TableError(f"{path} was made with the kit {head.get('kit')} ({head.get('library')}), not "
                         f"{expected['kit']} ({expected['library']}); rebuild it with `tisko tables`")
    if head.get("generator") != build.digest():
        raise TableError(f"{path} was made by another version of the table generator; rebuild it with `tisko tables`")
    return head, arrays


class Table:
    def __init__(self, device, process, folder=FOLDER):
        self.path = table_path(device, process, folder)
        self.head, arrays = read(self.path, ("lengths", "widths", "temperatures", "vsb", "vds", "vgs") + STORED)
        if self.head.get("device") != device or self.head.get("process") != process:
            raise TableError(f"{self.path} holds {self.head.get('device')} at {self.head.get('process')}, "
                             f"not {device} at {process}")
        self.device, self.process = device, process
        self.axes = {name: arrays.pop(name) for name in ("lengths", "widths", "temperatures", "vsb", "vds", "vgs")}
        shape = tuple(len(values) for values in self.axes.values())
        for name, values in arrays.items():
            if values.shape != shape:
                raise TableError(f"{self.path}: {name} has the shape {values.shape}, not {shape} of its axes")
        self.arrays = arrays

    def index(self, axis, value, label, unit):
        values = self.axes[axis]
        found = np.flatnonzero(np.abs(values - value) < 1e-6)
        if found.size:
            return int(found[0])
        below, above = values[values < value], values[values > value]
        nearest = " and ".join(f"{side:g}" for side in (below[-1:].tolist() + above[:1].tolist()))
        raise TableError(f"{label} {value:g} {unit} is not a table point; the nearest are {nearest} {unit}")

    @functools.cache
    def interpolators(self, temp_index, length_index, width_index):
        axes = (self.axes["vsb"], self.axes["vds"], self.axes["vgs"])
        return Blocks(axes, self.arrays, (length_index, width_index, temp_index))

    def bias_range(self, axis):
        return float(self.axes[axis][0]), float(self.axes[axis][-1])


class Blocks(Mapping):
    """The Block of each quantity of one geometry, each fitted when it is first asked for."""

    def __init__(self, axes, arrays, index):
        self.axes, self.arrays, self.index = axes, arrays, index
        self.made = {}

    def __getitem__(self, name):
        if name not in self.made:
            self.made[name] = Block(self.axes, self.arrays[name][self.index])
        return self.made[name]

    def __iter__(self):
        return iter(self.arrays)

    def __len__(self):
        return len(self.arrays)


class Block:
    """Cubic interpolation of one quantity of one geometry over (V_SB, V_DS, V_GS). Along V_SB the steps
    are coarse and the current of a weakly inverted device changes by several times between them, so a
    line of values that stays positive is interpolated in its logarithm there. scipy's spline fit solves
    to an absolute tolerance, which rounds femtofarads to zero, so each slice is brought to order one."""

    def __init__(self, axes, values):
        self.vsb, self.vds, self.vgs = axes
        values = values.astype(float)
        self.positive = np.all(values > 0, axis=0)
        shaped = np.where(self.positive, np.log(np.where(self.positive, values, 1.0)), values)
        self.along_vsb = CubicSpline(self.vsb, shaped, axis=0)

    # one cache for every Block, large enough that a plane the sizing needs again is still there
    @functools.lru_cache(maxsize=4096)
    def plane(self, vsb):
        shaped = self.along_vsb(vsb)
        values = np.where(self.positive, np.exp(np.where(self.positive, shaped, 0.0)), shaped)
        scale = float(np.max(np.abs(values))) or 1.0
        return RegularGridInterpolator((self.vds, self.vgs), values / scale, method="cubic"), scale

    def __call__(self, vsb, vds, vgs):
        function, scale = self.plane(float(vsb))
        vgs = np.atleast_1d(np.asarray(vgs, float))
        return function(np.column_stack([np.full_like(vgs, vds), vgs])) * scale


@functools.lru_cache(maxsize=len(grid.DEVICES) * len(grid.PROCESSES))
def _table(device, process, folder, stamp):
    return Table(device, process, folder)


def table(device, process, folder=FOLDER):
    path = table_path(device, process, folder)
    try:
        status = path.stat()
        stamp = (status.st_mtime_ns, status.st_size)
    except OSError:
        stamp = None
    return _table(device, process, str(folder), stamp)


def check_bias(name, value, low, high):
    if value is None or not math.isfinite(value):
        raise TableError(f"{name} must be given as a number")
    if value < low - SLACK or value > high + SLACK:
        raise TableError(f"{name} = {value:g} V is outside the sweep, {low:g} to {high:g} V")


def solve_vgs(interpolate, target, vds, vsb, low, high):
    """The highest V_GS at which g_m/I_D falls through the target. The kit's pfet has a second rise of
    g_m/I_D below threshold, so a value can be met more than once, and the strong-inversion side is the
    one a sizing step wants."""
    vgs = np.linspace(low, high, 721)
    current, gm = interpolate["id"](vsb, vds, vgs), interpolate["gm"](vsb, vds, vgs)
    valid = current > 0
    if not valid.any():
        raise TableError(f"the device carries no current at V_DS = {vds:g} V")
    ratio = np.where(valid, gm / np.where(valid, current, 1), -np.inf)
    reached = np.flatnonzero(ratio >= target)
    if not reached.size:
        peak = int(np.argmax(ratio))
        raise TableError(f"g_m/I_D = {target:g} /V is above the most this device reaches at this bias, "
                         f"{ratio[peak]:.4g} /V at V_GS = {vgs[peak]:.3f} V")
    last = int(reached[-1])
    if last == len(vgs) - 1:
        raise TableError(f"g_m/I_D = {target:g} /V is below the least this device reaches in the sweep, "
                         f"{ratio[-1]:.4g} /V at V_GS = {vgs[-1]:g} V")
    if ratio[last] == target:
        return float(vgs[last])

    def error(value):
        return float(interpolate["gm"](vsb, vds, value)[0] / interpolate["id"](vsb, vds, value)[0]) - target

    return brentq(error, vgs[last], vgs[last + 1], xtol=1e-7)


# the sizing's passes ask again for the biases of the pass before; an off-grid V_SB costs a spline fit
@functools.lru_cache(maxsize=1 << 18)
def _point(data, temp_index, length_index, width_index, vsb, vds, vgs):
    interpolate = data.interpolators(temp_index, length_index, width_index)
    return {name: float(function(vsb, vds, vgs)[0]) for name, function in interpolate.items()}


def point(data, interpolate, temp_index, length_index, width_index, vsb, vds, vgs):
    return dict(_point(data, temp_index, length_index, width_index, vsb, vds, vgs))


# most callers want one or two figures, and each figure at a new V_SB costs a spline fit of its own
@functools.lru_cache(maxsize=1 << 18)
def _figure(data, temp_index, length_index, width_index, name, vsb, vds, vgs):
    return float(data.interpolators(temp_index, length_index, width_index)[name](vsb, vds, vgs)[0])


def locate(device, process, temp, length, width, fingers, vds, vsb, folder):
    """The table and the indices of one geometry and temperature, with V_DS and V_SB checked against the sweep."""
    devices.check_mos(width, length, fingers)
    data = table(device, process, folder)
    temp_index = data.index("temperatures", temp, "temperature", "C")
    length_index = data.index("lengths", length, "L", "um")
    width_index = data.index("widths", width, "finger width", "um")
    check_bias("V_DS", vds, *data.bias_range("vds"))
    check_bias("V_SB", vsb, *data.bias_range("vsb"))
    return data, temp_index, length_index, width_index


def lookup(device, process, temp, length, width, fingers=1, vgs=None, gm_id=None, vds=None, vsb=None, folder=FOLDER):
    """Figures of `fingers` fingers of one table geometry, interpolated in bias only. The bias is given
    as magnitudes, by V_GS or by g_m/I_D."""
    data, temp_index, length_index, width_index = locate(device, process, temp, length, width, fingers, vds, vsb,
                                                         folder)
    interpolate = data.interpolators(temp_index, length_index, width_index)
    if (vgs is None) == (gm_id is None):
        raise TableError("give the bias either by V_GS or by g_m/I_D")
    if gm_id is not None:
        if not math.isfinite(gm_id) or gm_id <= 0:
            raise TableError(f"g_m/I_D must be a positive number, not {gm_id}")
        vgs = solve_vgs(interpolate, gm_id, vds, vsb, *data.bias_range("vgs"))
    check_bias("V_GS", vgs, *data.bias_range("vgs"))
    one = point(data, interpolate, temp_index, length_index, width_index, float(vsb), float(vds), float(vgs))
    figures = {name: one[name] * fingers if name in SCALED else one[name] for name in STORED}
    if one["id"] <= 0:
        raise TableError(f"the device carries no current at V_GS = {vgs:g} V, V_DS = {vds:g} V")
    figures.update(derived(one["id"], one["gm"], one["cgg"], width), vgs=vgs, vds=vds, vsb=vsb)
    return figures


def figure(device, process, temp, length, width, name, vgs, vds, vsb, folder=FOLDER):
    """lookup()[name] of one finger for a stored figure, with the same checks, at a bias given by V_GS."""
    if name not in STORED:
        raise TableError(f"no stored figure {name!r}; there are {', '.join(STORED)}")
    data, temp_index, length_index, width_index = locate(device, process, temp, length, width, 1, vds, vsb, folder)
    check_bias("V_GS", vgs, *data.bias_range("vgs"))
    where = (temp_index, length_index, width_index, float(vsb), float(vds), float(vgs))
    if _figure(data, *where[:3], "id", *where[3:]) <= 0:
        raise TableError(f"the device carries no current at V_GS = {vgs:g} V, V_DS = {vds:g} V")
    return _figure(data, *where[:3], name, *where[3:])


def derived(current, gm, cgg, width):
    """g_m/I_D, I_D/W (A/m, which is uA/um), f_T and the intrinsic delay of one finger of `width` um."""
    return {"gm_id": gm / current, "id_w": current / (width * 1e-6), "ft": gm / (2 * math.pi * cgg),
            "tau": cgg * grid.VDD / current}


@dataclasses.dataclass(frozen=True)
class Drawn:
    length: float
    finger_width: float
    fingers: int
    figures: dict

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)


def nearest_length(length, lengths=grid.LENGTHS):
    """The table L nearest the wanted one by ratio; of two as near, the longer."""
    if not length > 0:
        raise TableError(f"a wanted L must be positive, not {length}")
    return min(lengths, key=lambda value: (round(abs(math.log(value / length)), 9), -value))


def finger_split(width, widths=grid.WIDTHS, tolerance=0.05):
    """(finger width, fingers) for a wanted total W: of the splits within the tolerance of W, the one with
    the fewest fingers (then the least error, then the wider finger); if none is within it, the least error."""
    if not width > 0:
        raise TableError(f"a wanted W must be positive, not {width}")
    splits = []
    for finger in widths:
        count = max(1, round(width / finger))
        splits.append((abs(count * finger - width) / width, count, finger))
    inside = [split for split in splits if split[0] <= tolerance + 1e-12]
    if inside:
        error, count, finger = min(inside, key=lambda split: (split[1], split[0], -split[2]))
    else:
        error, count, finger = min(splits, key=lambda split: (split[0], split[1], -split[2]))
    return finger, count


def snap(device, width, length, process="tt", temp=27, vds=None, vsb=0.0, vgs=None, gm_id=None,
         finger_width=None, folder=FOLDER):
    """The drawn size for a wanted total W and L, with its figures looked up again at the drawn size."""
    drawn_length = nearest_length(length)
    if finger_width is None:
        finger_width, fingers = finger_split(width)
    else:
        if not any(abs(finger_width - value) < 1e-6 for value in grid.WIDTHS):
            raise TableError(f"finger width {finger_width:g} um is not a table width ({', '.join(f'{value:g}' for value in grid.WIDTHS)})")
        fingers = max(1, round(width / finger_width))
    figures = lookup(device, process, temp, drawn_length, finger_width, fingers, vgs=vgs, gm_id=gm_id, vds=vds, vsb=vsb,
                     folder=folder)
    return Drawn(drawn_length, finger_width, fingers, figures)


CORNERS = tuple((process, temp) for process in grid.PROCESSES for temp in grid.TEMPERATURES)


def pick(values, greatest=False):
    """The corner with the least (or greatest) value, as (corner, value)."""
    if not values:
        raise TableError("no corner values to pick from")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise TableError(f"the value at {corner} is {value}, not a number")
    corner = (max if greatest else min)(values, key=values.get)
    return corner, values[corner]


def corner_values(device, figure, length, width, fingers=1, folder=FOLDER, **bias):
    return {(process, temp): lookup(device, process, temp, length, width, fingers, folder=folder, **bias)[figure]
            for process, temp in CORNERS}


def extreme(device, figure, length, width, fingers=1, greatest=False, folder=FOLDER, **bias):
    """The corner of the 15 where a figure is least (or greatest) at a fixed size and bias."""
    return pick(corner_values(device, figure, length, width, fingers, folder, **bias), greatest)


def mismatch_row(rows, device, length, width):
    """The mismatch row of a device nearest a wanted L and finger width, by the ratio of both together. Of two
    rows as near, the smaller device, whose A_VT is the larger in this kit."""
    if not (length > 0 and width > 0):
        raise TableError(f"a mismatch look-up needs a positive L and width, not {length} and {width}")
    candidates = [row for row in rows if row["device"] == device]
    if not candidates:
        raise TableError(f"the mismatch table has no row of {device}")

    def distance(row):
        return round(math.hypot(math.log(row["length"] / length), math.log(row["width"] / width)), 9)

    return min(candidates, key=lambda row: (distance(row), row["length"] * row["width"], row["length"]))


def mismatch(folder=FOLDER):
    """The mismatch table as (header, rows, MIM coefficient of one capacitor, of a pair)."""
    path = Path(folder) / f"mismatch_{grid.MISMATCH_PROCESS}.npz"
    try:
        status = path.stat()
        stamp = (status.st_mtime_ns, status.st_size)
    except OSError:
        stamp = None
    head, rows, single, pair = _mismatch(path, stamp)
    return dict(head), [dict(row) for row in rows], single, pair


@functools.lru_cache(maxsize=8)
def _mismatch(path, stamp):
    keys = ("device", "length", "width", "samples", "sigma_vt_mv", "sigma_beta_pct", "a_vt", "a_beta", "mim_single", "mim_pair")
    head, arrays = read(path, keys)
    count = len(arrays["device"])
    if any(len(arrays[key]) != count for key in keys[:8]):
        raise TableError(f"{path} has columns of unequal length")
    rows = [{key: (str(arrays[key][row]) if key == "device" else float(arrays[key][row])) for key in keys[:8]}
            for row in range(count)]
    return head, rows, float(arrays["mim_single"]), float(arrays["mim_pair"])
