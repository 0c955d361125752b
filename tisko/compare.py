"""Predicted figures against sign-off's: the offset sigma from the mc bench's mean +- 3 sigma bounds, and the
noise at the residue from the transient noise bench, read from spec/values.csv after `signoff run`."""
import csv
import math
from pathlib import Path

from tisko.checks import noise as noise_prediction
from tisko.checks import offset as offset_prediction
from tisko.checks.spice import MeasureError

VALUES = Path("build/signoff/vtc/spec/values.csv")
OFFSET_FACTOR = 1.5  # sigma of 40 samples spreads by about 11 % (design review, third revision, 5)
NOISE_FACTOR = 1.4  # five times the 7 % spread of a sigma from 100 conversions
OFFSET_LIMIT_MV = 6.0
NOISE_CORNERS = ("tt_room", "tt_hot")  # gated; every corner is printed
COLUMNS = ("row", "where", "value", "unit", "netlist")


class CompareError(ValueError):
    pass


def read_values(path=VALUES):
    """The rows of sign-off's values.csv, each with a float value."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or tuple(field.strip() for field in lines[0].split(",")) != COLUMNS:
        raise CompareError(f"{path} does not start with the header {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(COLUMNS):
            raise CompareError(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise CompareError(f"{path}, line {number}: the value {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]):
            raise CompareError(f"{path}, line {number}: the value is {entry['value']}")
        rows.append(entry)
    return rows


def corner_of(where):
    """The corner of a values.csv place such as 'tt_room' or 'tt_room plate_cm_mv=42, 3sigma of 40 samples'."""
    return where.split(",")[0].split()[0]


def offset_figures(rows, row="offset"):
    """Mean and sigma of a 3sigma row from its two bounds, mean - 3 sigma and mean + 3 sigma."""
    bounds = sorted(entry["value"] for entry in rows if entry["row"] == row)
    if len(bounds) != 2:
        raise CompareError(f"values.csv holds {len(bounds)} values of the {row} row, not its two bounds")
    lower, upper = bounds
    return {"lower": lower, "upper": upper, "mean": (lower + upper) / 2, "sigma": (upper - lower) / 6}


def noise_figures(rows, row="noise"):
    """noise_mv_rms of the row at each corner, at the locked conditions (a place without parameters)."""
    found = {}
    for entry in rows:
        if entry["row"] != row:
            continue
        where = entry["where"].strip()
        if " " in where or "," in where:
            continue
        if where in found:
            raise CompareError(f"values.csv holds the {row} row twice at {where}")
        found[where] = entry["value"]
    return found


def verdict(measured, predicted, factor, what):
    """The ratio predicted / measured and whether it lies within the factor either way."""
    try:
        inside = offset_prediction.within(measured, predicted, factor)
    except offset_prediction.PredictionError as error:
        raise CompareError(f"{what}: {error}") from None
    return predicted / measured, inside


def line(figure, corner, predicted, measured, factor, state):
    return f"{figure:15s} {corner:9s} {predicted:8.3f} mV {measured:8.3f} mV {factor:6.2f}  {state}"


def offset_lines(rows, predicted_sigma, samples=40):
    """Table lines and failures of the offset: its sigma against the prediction, its mean within 3 sigma /
    sqrt(samples) of V_PED, and each bound beside the specification's limit (sign-off judges that row)."""
    lines, failures = [], []
    for row in ("offset", "offset_cdac_max"):
        if not any(entry["row"] == row for entry in rows):
            if row == "offset":
                raise CompareError("values.csv holds no offset row")
            continue
        figures = offset_figures(rows, row)
        for name, sign in (("lower", "-"), ("upper", "+")):
            if abs(figures[name]) > OFFSET_LIMIT_MV:
                lines.append(f"{row}: mean {sign} 3 sigma is {figures[name]:+.3f} mV, past +-{OFFSET_LIMIT_MV:g} mV")
        if row != "offset":
            continue
        factor, inside = verdict(figures["sigma"], predicted_sigma, OFFSET_FACTOR, "offset sigma")
        lines.append(line("offset sigma", "tt_room", predicted_sigma, figures["sigma"], factor, "ok" if inside else "FAIL"))
        if not inside:
            failures.append(f"offset sigma: predicted {predicted_sigma:.3f} mV against {figures['sigma']:.3f} mV from "
                            f"sign-off's bounds, past a factor of {OFFSET_FACTOR:g}")
        bound = 3 * figures["sigma"] / math.sqrt(samples)
        centred = abs(figures["mean"]) <= bound
        lines.append(f"offset mean     tt_room   {figures['mean']:+.3f} mV against V_PED, within +-{bound:.3f} mV: "
                     f"{'ok' if centred else 'FAIL'}")
        if not centred:
            failures.append(f"offset mean: {figures['mean']:+.3f} mV, beyond 3 sigma / sqrt({samples}) = {bound:.3f} mV")
    return lines, failures


def noise_lines(rows, predicted):
    """Table lines and failures of the noise at every corner that sign-off ran; the gated corners must be there."""
    measured = noise_figures(rows)
    lines, failures = [], []
    for corner in NOISE_CORNERS:
        if corner not in measured:
            raise CompareError(f"values.csv holds no noise figure at {corner}")
    for corner in sorted(measured):
        if corner not in predicted:
            raise CompareError(f"no predicted noise at {corner}, where sign-off measured it")
        factor, inside = verdict(measured[corner], predicted[corner], NOISE_FACTOR, f"noise at {corner}")
        gated = corner in NOISE_CORNERS
        lines.append(line("noise", corner, predicted[corner], measured[corner], factor,
                          ("ok" if inside else "FAIL") if gated else "(printed)"))
        if gated and not inside:
            failures.append(f"noise at {corner}: predicted {predicted[corner]:.3f} mV against {measured[corner]:.3f} mV, "
                            f"past a factor of {NOISE_FACTOR:g}")
    return lines, failures


def compare(design, netlists, path=VALUES):
    """Lines of the comparison table and the failures; the predictions are worked here."""
    rows = read_values(path)
    try:
        nominal = offset_prediction.nominal(netlists, design)
        sigma = offset_prediction.predict(design, nominal)["total_mv"]
        predicted = {corner: noise_prediction.predict(design, process, temp)["total_mv"]
                     for corner, (process, temp) in noise_prediction.CORNERS.items()}
    except (offset_prediction.PredictionError, MeasureError) as error:
        raise CompareError(f"prediction: {error}") from None
    lines = ["figure          corner    predicted    measured   ratio"]
    offset, offset_failures = offset_lines(rows, sigma)
    noise, noise_failures = noise_lines(rows, predicted)
    return lines + offset + noise, offset_failures + noise_failures
