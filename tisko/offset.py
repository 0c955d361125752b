"""Offset of the VTC over mismatch samples of the mc bench: the samples, their mean and sigma, and the offset
study's choice of detector current."""
import math
import os
from concurrent.futures import ThreadPoolExecutor

from tisko.checks import vtc
from tisko.checks.spice import MeasureError, values

STUDY_LIMIT_MV = 4.5  # mean + 3 sigma, a margin under the 6 mV row for the spread of 40 samples


def sample(netlists, seed, params=None):
    """offset_mv and time_gain_ps_per_mv of one mismatch sample (seed None: the nominal netlist) at tt and
    27 C, against the design record's V_PED. A sample with a missing edge has no offset and fails."""
    output = vtc.bench("mc", netlists, "tt", 27, params=params, seed=seed)
    missing = values(output, ["missing_edges"])["missing_edges"]
    if missing:
        raise MeasureError(f"mismatch sample {seed}: {missing:g} conversions without both edges")
    return values(output, ["offset_mv", "time_gain_ps_per_mv"])


def samples(netlists, count=40, params=None, workers=None, first=1):
    """The offsets of seeds first to first + count - 1, run over `workers` ngspice processes (default: the core
    count)."""
    if isinstance(first, bool) or not isinstance(first, int) or first < 1:
        raise ValueError(f"the first seed is a whole number from 1, not {first!r}")
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        found = list(pool.map(lambda seed: sample(netlists, seed, params), range(first, first + count)))
    return [entry["offset_mv"] for entry in found]


def statistics(offsets):
    """Mean, sigma (n - 1) and the larger magnitude of mean +- 3 sigma, in the offsets' unit."""
    offsets = list(offsets)
    if len(offsets) < 2:
        raise ValueError(f"a sigma needs at least two samples, not {len(offsets)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in offsets):
        raise ValueError("an offset sample is not a finite number")
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    return {"mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma}


def pick(points, limit=STUDY_LIMIT_MV):
    """Of the study's points (dicts with current_ua, bound_mv and ok), the one of least current whose bound is
    at most the limit and whose other rows hold; of two at that current, the smaller bound. No such point is
    an error that names the nearest one."""
    if not points:
        raise ValueError("the study has no points")
    meeting = [point for point in points if point["ok"] and point["bound_mv"] <= limit]
    if not meeting:
        nearest = min(points, key=lambda point: point["bound_mv"])
        rows = "" if nearest["ok"] else " (its other rows fail)"
        raise ValueError(f"no point meets mean + 3 sigma <= {limit:g} mV with its other rows; the least bound is "
                         f"{nearest['bound_mv']:.3g} mV at {nearest['current_ua']:.3g} uA{rows}")
    return min(meeting, key=lambda point: (point["current_ua"], point["bound_mv"]))
