"""Predicted figures against sign-off's spec/values.csv: the offset, the noise, and tisko size's time gain and
supply current at every corner."""
import csv
import math
import tomllib
from pathlib import Path

from tisko.sizing import noise as noise_prediction
from tisko.sizing import offset as offset_prediction
from tisko.checks.spice import MeasureError

VALUES = Path("build/signoff/vtc/spec/values.csv")
OFFSET_FACTOR = 1.5  # sigma of 40 samples spreads by about 11 % (design review, third revision, 5)
NOISE_FACTOR = 1.4  # five times the 7 % spread of a sigma from 100 conversions
OFFSET_LIMIT_MV = 6.0
NOISE_CORNERS = ("tt_room", "tt_hot")  # gated; every corner is printed
COLUMNS = ("row", "where", "value", "unit", "netlist")

PREDICTED = Path("build/size/predicted.toml")
CORNER_TOLERANCE = 0.10
# predictions that miss and are printed as misses without failing; signoff/pending keeps unbuilt:compare:predicted
# open while any stands here
LISTED_MISSES = {
    ("supply_current_ua", "ff_cold"): "the stage-current model of tisko size reads 11 % high at ff and -40 C",
}
# predicted.toml table: figure name, values.csv row, unit
CORNER_FIGURES = {
    "time_gain_ps_per_mv": ("time gain", "time_gain", "ps/mV"),
    "supply_current_ua": ("supply current", "supply_current", "uA"),
}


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


def corner_figures(rows, row):
    """The row's value at each bare corner, the locked conditions (a place without parameters)."""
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
    measured = corner_figures(rows, "noise")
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


# tables of tisko size that no bench measures yet
PRINTED_ONLY = ("nb_settling_ns", "mirror_inl_lsb", "nominal")


def read_predicted(path=PREDICTED):
    """tisko size's predictions, {table: {corner: value}}, one table for each figure of CORNER_FIGURES."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path} is not TOML: {error}") from None

    for key in tables:
        if key not in CORNER_FIGURES and key not in PRINTED_ONLY:
            raise CompareError(f"{path}: unknown key {key!r}, expected the tables {', '.join(CORNER_FIGURES)}")
    predicted = {}
    for table in CORNER_FIGURES:
        entries = tables.get(table)
        if not isinstance(entries, dict):
            raise CompareError(f"{path} has no table [{table}]")
        predicted[table] = {}
        for corner, value in entries.items():
            if corner not in noise_prediction.CORNERS:
                raise CompareError(f"{path}: [{table}] has the key {corner!r}, which is not one of the 15 corners")
            # bool is a subclass of int, so a TOML true would pass as 1 without the first test
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CompareError(f"{path}: [{table}] {corner} = {value!r} is not a number")
            predicted[table][corner] = float(value)
    return predicted


def corner_line(figure, corner, value, reference, unit, ratio, state):
    predicted, measured = f"{value:.2f} {unit}", f"{reference:.2f} {unit}"
    return f"{figure:15s} {corner:9s} {predicted:>11s} {measured:>11s} {ratio:>6s}  {state}"


def corner_lines(rows, predicted):
    """Table lines and failures of the time gain and supply current at the 15 corners, each held to
    CORNER_TOLERANCE of sign-off's figure."""
    lines, failures = [], []
    for table, (figure, row, unit) in CORNER_FIGURES.items():
        measured = corner_figures(rows, row)
        for place in measured:
            if place not in noise_prediction.CORNERS:
                raise CompareError(f"values.csv holds {row} at {place!r}, which is not one of the 15 corners")
        expected = predicted.get(table, {})

        for corner in noise_prediction.CORNERS:
            if corner not in measured:
                raise CompareError(f"values.csv holds no {row} figure at {corner}")
            if corner not in expected:
                raise CompareError(f"no predicted {figure} at {corner}")
            value, reference = expected[corner], measured[corner]
            if not math.isfinite(value) or value <= 0:
                raise CompareError(f"predicted {figure} at {corner} is {value}, not a positive finite number")

            if reference <= 0:
                if row == "time_gain":
                    problem = "the sign is swapped (gain taken as N minus P, or a swapped edge)"
                else:
                    problem = "a current must be above zero"
                lines.append(corner_line(figure, corner, value, reference, unit, "--", "FAIL"))
                failures.append(f"{figure} at {corner}: sign-off measured {reference:g} {unit}, {problem}")
                continue

            ratio = value / reference
            inside = abs(ratio - 1) <= CORNER_TOLERANCE
            listed = LISTED_MISSES.get((table, corner))
            state = "ok" if inside else (f"FAIL, listed miss: {listed}" if listed else "FAIL")
            lines.append(corner_line(figure, corner, value, reference, unit, f"{ratio:.3f}", state))
            if not inside and not listed:
                failures.append(f"{figure} at {corner}: predicted {value:.2f} {unit} against {reference:.2f} {unit}, "
                                f"a ratio of {ratio:.3f}, past +-{CORNER_TOLERANCE:.0%}")
    return lines, failures


def compare(design, netlists, path=VALUES, predictions=PREDICTED):
    """Lines of the comparison table and the failures. The offset and noise are predicted here, and the time
    gain and supply current are read from tisko size's predictions."""
    rows = read_values(path)
    sized = read_predicted(predictions)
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
    corners, corner_failures = corner_lines(rows, sized)
    return lines + offset + noise + corners, offset_failures + noise_failures + corner_failures

