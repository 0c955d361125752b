"""tisko size's predictions against sign-off's spec/values.csv: offset, noise, time gain and supply current."""
import csv
import math
import re
import tempfile
import tomllib
from pathlib import Path

from tisko import netlist, record
from tisko.sizing import noise as noise_prediction
from tisko.sizing import offset as offset_prediction
from tisko.checks.spice import MeasureError
from tisko.tables import TableError

VALUES = Path("build/signoff/vtc/spec/values.csv")
LIMITS = Path("signoff/vtc.limits.toml")
SEEDS = Path("studies/offset_seeds.toml")
OFFSET_FACTOR = 1.5  # sigma of 40 samples spreads by about 11 % (design review, third revision, 5)
MEAN_TOLERANCE_MV = 1.0
NOISE_FACTOR = 1.4  # five times the 7 % spread of a sigma from 100 conversions
OFFSET_LIMIT_MV = 6.0
COLUMNS = ("row", "where", "value", "unit", "netlist")

# the run of other seeds, made outside CI
SEEDS_FIRST, SEEDS_COUNT = 101, 100
# the detector's share of the offset, shifted by one sigma in CI
# the detector stages' share, held against one-sigma shift runs in CI; the output gates' 16 groups would add
# about 4.5 minutes on 2 cores for 0.1 mV, so they are printed with the other contributors only
DETECTOR = ("detector_first", "detector_second")
SHIFT_WORKERS = 2

PREDICTED = Path("build/size/predicted.toml")
CORNER_TOLERANCE = 0.10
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


def offset_lines(rows, predicted, seeds, samples=40):
    """Table lines and failures of the offset: sigma of sign-off's 40 samples and of the run of other seeds
    against the prediction, the means at 1.0 and 1.25 pF against theirs, the 1.0 pF mean within 3 sigma /
    sqrt(samples) of V_PED, and each bound beside the specification's limit (sign-off judges that row). The
    1.25 pF row is the characterisation's alone (the plan's second CI cut), so CI's values print it as not drawn."""
    lines, failures = [], []
    found = {}
    for row in ("offset", "offset_cdac_max"):
        if not any(entry["row"] == row for entry in rows):
            if row == "offset_cdac_max":
                lines.append(f"{'offset mean':15s} {'1.25 pF':9s} not drawn in this run (offset_cdac_max is in the "
                             "characterisation)")
                continue
            raise CompareError(f"values.csv holds no {row} row")
        found[row] = offset_figures(rows, row)
        for name, sign in (("lower", "-"), ("upper", "+")):
            if abs(found[row][name]) > OFFSET_LIMIT_MV:
                lines.append(f"{row}: mean {sign} 3 sigma is {found[row][name]:+.3f} mV, past +-{OFFSET_LIMIT_MV:g} mV")

    # sigma
    for place, measured, source in (("40 seeds", found["offset"]["sigma"], "sign-off's bounds"),
                                    (f"{seeds['samples']} seeds", seeds["sigma_mv"],
                                     f"seeds {seeds['first_seed']} to {seeds['first_seed'] + seeds['samples'] - 1}")):
        factor, inside = verdict(measured, predicted["sigma_mv"], OFFSET_FACTOR, f"offset sigma of {place}")
        lines.append(line("offset sigma", place, predicted["sigma_mv"], measured, factor, "ok" if inside else "FAIL"))
        if not inside:
            failures.append(f"offset sigma: predicted {predicted['sigma_mv']:.3f} mV against {measured:.3f} mV from "
                            f"{source}, past a factor of {OFFSET_FACTOR:g}")

    # mean
    for place, row, key in (("1.0 pF", "offset", "mean_mv"), ("1.25 pF", "offset_cdac_max", "mean_cdac_max_mv")):
        if row not in found:
            continue
        measured, expected = found[row]["mean"], predicted[key]
        difference = measured - expected
        inside = abs(difference) <= MEAN_TOLERANCE_MV
        lines.append(f"{'offset mean':15s} {place:9s} {expected:+8.3f} mV {measured:+8.3f} mV {difference:+6.2f}  "
                     f"{'ok' if inside else 'FAIL'} (difference, within +-{MEAN_TOLERANCE_MV:g} mV)")
        if not inside:
            failures.append(f"offset mean at {place}: {measured:+.3f} mV from the {row} row against {expected:+.3f} mV "
                            f"predicted, {difference:+.3f} mV apart, past +-{MEAN_TOLERANCE_MV:g} mV")
    mean = found["offset"]["mean"]
    bound = 3 * found["offset"]["sigma"] / math.sqrt(samples)
    centred = abs(mean) <= bound
    lines.append(f"{'offset mean':15s} {'1.0 pF':9s} {'V_PED':>8s}    {mean:+8.3f} mV {'':6s}  "
                 f"{'ok' if centred else 'FAIL'} (within +-{bound:.3f} mV, 3 sigma / sqrt({samples}))")
    if not centred:
        failures.append(f"offset mean: {mean:+.3f} mV, beyond 3 sigma / sqrt({samples}) = {bound:.3f} mV")
    return lines, failures


def detector_lines(shifted, predicted_sigma):
    """The table line and failures of the detector's offset: the root sum of squares of the shifted sigma of
    the DETECTOR contributors against the prediction."""
    missing = [name for name in DETECTOR if name not in shifted]
    if missing:
        raise CompareError(f"the shifted runs give no sigma of {', '.join(missing)}")
    measured = offset_prediction.rss(*(shifted[name] for name in DETECTOR))
    factor, inside = verdict(measured, predicted_sigma, OFFSET_FACTOR, "detector offset")
    shares = ", ".join(f"{name} {shifted[name]:.3f}" for name in DETECTOR)
    lines = [line("offset detector", "shifted", predicted_sigma, measured, factor, "ok" if inside else "FAIL"),
             f"                (shifted by one sigma, mV: {shares})"]
    failures = []
    if not inside:
        failures.append(f"detector offset: predicted {predicted_sigma:.3f} mV against {measured:.3f} mV from the "
                        f"shifted runs of {', '.join(DETECTOR)}, past a factor of {OFFSET_FACTOR:g}")
    return lines, failures


def contributor_line(contributors):
    shares = ", ".join(f"{name} {contributors[name]:.3f}" for name in offset_prediction.CONTRIBUTORS
                       if name in contributors)
    return f"offset shares   predicted, mV (printed): {shares}"


def noise_corners(limits=LIMITS):
    """The corners at which the configuration's locked limits hold the noise row (all 15 where it names none)."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{limits}: {error}") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == "noise"]
    if len(found) != 1:
        raise CompareError(f"{limits}: {len(found)} noise rows, not one")
    corners = found[0].get("corners", list(noise_prediction.CORNERS))
    if not corners or not isinstance(corners, list) or any(corner not in noise_prediction.CORNERS for corner in corners):
        raise CompareError(f"{limits}: the noise row's corners {corners!r} are not a list of the 15 corners")
    return corners


# own offset rows drawn at named corners: offset_ss_cold in every configuration, offset_corners in the characterisation
CORNER_OFFSET_ROWS = ("offset_ss_cold", "offset_corners")


def corner_offsets(rows, row):
    """sigma (mV) of a 3sigma row at each corner that it was drawn at, from the two bounds at that corner."""
    bounds = {}
    for entry in rows:
        if entry["row"] == row:
            bounds.setdefault(corner_of(entry["where"]), []).append(entry["value"])
    for corner, pair in bounds.items():
        if len(pair) != 2:
            raise CompareError(f"values.csv holds {len(pair)} values of the {row} row at {corner}, not its two bounds")
    return {corner: (max(pair) - min(pair)) / 6 for corner, pair in bounds.items()}


def offset_corner_lines(rows, predicted):
    """Table lines and failures of the offset sigma at the corners of the own offset rows against the predicted
    sigma there. offset_ss_cold must be in the values; offset_corners is in the characterisation's only."""
    if not any(entry["row"] == CORNER_OFFSET_ROWS[0] for entry in rows):
        raise CompareError(f"values.csv holds no {CORNER_OFFSET_ROWS[0]} row")
    lines, failures = [], []
    for row in CORNER_OFFSET_ROWS:
        for corner, measured in corner_offsets(rows, row).items():
            if corner not in predicted:
                raise CompareError(f"no predicted offset sigma at {corner}, where sign-off drew the {row} row")
            factor, inside = verdict(measured, predicted[corner], OFFSET_FACTOR, f"offset sigma at {corner}")
            lines.append(line("offset sigma", corner, predicted[corner], measured, factor, "ok" if inside else "FAIL"))
            if not inside:
                failures.append(f"offset sigma at {corner} ({row}): predicted {predicted[corner]:.3f} mV against "
                                f"{measured:.3f} mV, past a factor of {OFFSET_FACTOR:g}")
    return lines, failures


def noise_lines(rows, predicted, corners=noise_prediction.CORNERS):
    """Table lines and failures of the noise, gated at each corner at which sign-off runs the noise row."""
    measured = corner_figures(rows, "noise")
    for place in measured:
        if place not in corners:
            raise CompareError(f"values.csv holds noise at {place!r}, which is not one of the noise row's corners")
    lines, failures = [], []
    for corner in corners:
        if corner not in measured:
            raise CompareError(f"values.csv holds no noise figure at {corner}")
        if corner not in predicted:
            raise CompareError(f"no predicted noise at {corner}, where sign-off measured it")
        factor, inside = verdict(measured[corner], predicted[corner], NOISE_FACTOR, f"noise at {corner}")
        lines.append(line("noise", corner, predicted[corner], measured[corner], factor, "ok" if inside else "FAIL"))
        if not inside:
            failures.append(f"noise at {corner}: predicted {predicted[corner]:.3f} mV against {measured[corner]:.3f} mV, "
                            f"past a factor of {NOISE_FACTOR:g}")
    return lines, failures


# tables of tisko size that no bench measures yet
PRINTED_ONLY = ("mirror_inl_lsb", "nominal", "nb_gate_v", "nb_gm_us", "nb_c_ff", "nb_tau_ns", "nb_settle_ns",
                "nb_slew_ns", "nb_drained_ns", "first_threshold_v", "second_threshold_v", "first_correction_mv",
                "second_correction_mv", "zero_tau_ns", "zero_left_mv", "second_share", "detector_delay_ns")


OFFSET_KEYS = ("sigma_mv", "mean_mv", "mean_cdac_max_mv", "detector_sigma_mv")
SIGNED = ("mean_mv", "mean_cdac_max_mv")


def number(where, value, least=None):
    """A finite TOML number; least "zero" or "positive" bounds it from below."""
    # bool is a subclass of int, so a TOML true would pass as 1 without the first test
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where} = {value!r} is not a number")
    if (least == "zero" and value < 0) or (least == "positive" and value <= 0):
        raise CompareError(f"{where} = {value!r} must be {'at least zero' if least == 'zero' else 'above zero'}")
    return float(value)


def table_of(path, tables, table):
    entries = tables.get(table)
    if not isinstance(entries, dict):
        raise CompareError(f"{path} has no table [{table}]")
    return entries


def read_predicted(path=PREDICTED):
    """tisko size's predictions: {table: {corner: value}} for each CORNER_FIGURES table and noise_mv_rms (all 15
    corners), the offset table and its contributors."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path} is not TOML: {error}") from None

    known = (*CORNER_FIGURES, "noise_mv_rms", "offset_sigma_mv", "offset", "offset_contributors")
    for key in tables:
        if key not in known and key not in PRINTED_ONLY:
            raise CompareError(f"{path}: unknown key {key!r}, expected the tables {', '.join(known)}")
    predicted = {}
    for table in (*CORNER_FIGURES, "noise_mv_rms", "offset_sigma_mv"):
        entries = table_of(path, tables, table)
        for corner in entries:
            if corner not in noise_prediction.CORNERS:
                raise CompareError(f"{path}: [{table}] has the key {corner!r}, which is not one of the 15 corners")
        # the time gain and current are refused at or below zero by corner_lines, with the sign's cause
        least = "positive" if table in ("noise_mv_rms", "offset_sigma_mv") else None
        predicted[table] = {corner: number(f"{path}: [{table}] {corner}", value, least)
                            for corner, value in entries.items()}
    for table in ("noise_mv_rms", "offset_sigma_mv"):
        for corner in noise_prediction.CORNERS:
            if corner not in predicted[table]:
                raise CompareError(f"{path}: [{table}] has no {corner}")

    # offset
    entries = table_of(path, tables, "offset")
    for key in entries:
        if key not in OFFSET_KEYS:
            raise CompareError(f"{path}: [offset] has the unknown key {key!r}, expected {', '.join(OFFSET_KEYS)}")
    for key in OFFSET_KEYS:
        if key not in entries:
            raise CompareError(f"{path}: [offset] has no {key}")
    predicted["offset"] = {key: number(f"{path}: [offset] {key}", entries[key], None if key in SIGNED else "positive")
                           for key in OFFSET_KEYS}
    entries = table_of(path, tables, "offset_contributors")
    for key in entries:
        if key not in offset_prediction.CONTRIBUTORS:
            raise CompareError(f"{path}: [offset_contributors] has the key {key!r}, which is not one of "
                               f"{', '.join(offset_prediction.CONTRIBUTORS)}")
    predicted["offset_contributors"] = {key: number(f"{path}: [offset_contributors] {key}", value, "zero")
                                        for key, value in entries.items()}
    return predicted


def seeds_command(path, record_path):
    return (f"python -m tisko.sizing.offset --record {record_path} --samples {SEEDS_COUNT} --first-seed {SEEDS_FIRST} "
            f"--seeds-out {path} --workers 2")


def read_seeds(path, record_path):
    """The mean and sigma of the run of other seeds (offset_prediction.write_seeds), which must be seeds SEEDS_FIRST
    on of the record being compared."""
    path = Path(path)
    rerun = f"; make it with `{seeds_command(path, record_path)}`"
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}{rerun}") from None
    try:
        entries = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path} is not TOML: {error}{rerun}") from None
    keys = offset_prediction.SEED_KEYS
    if set(entries) != set(keys):
        raise CompareError(f"{path} holds the keys {', '.join(sorted(entries)) or 'none'}, not {', '.join(keys)}{rerun}")
    digest = entries["record_sha256"]
    if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise CompareError(f"{path}: record_sha256 = {digest!r} is not a sha256 digest{rerun}")
    for key in ("first_seed", "samples"):
        if isinstance(entries[key], bool) or not isinstance(entries[key], int):
            raise CompareError(f"{path}: {key} = {entries[key]!r} is not a whole number{rerun}")
    if (entries["first_seed"], entries["samples"]) != (SEEDS_FIRST, SEEDS_COUNT):
        raise CompareError(f"{path} holds {entries['samples']} samples from seed {entries['first_seed']}, not "
                           f"{SEEDS_COUNT} from seed {SEEDS_FIRST}{rerun}")
    try:
        found = {"mean_mv": number(f"{path}: mean_mv", entries["mean_mv"]),
                 "sigma_mv": number(f"{path}: sigma_mv", entries["sigma_mv"], "positive")}
    except CompareError as error:
        raise CompareError(f"{error}{rerun}") from None
    if digest != offset_prediction.record_digest(record_path):
        raise CompareError(f"{path} is stale: it was made from another design record than {record_path}; rerun "
                           f"`{seeds_command(path, record_path)}`")
    return {**found, "first_seed": entries["first_seed"], "samples": entries["samples"]}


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
            state = "ok" if inside else "FAIL"
            lines.append(corner_line(figure, corner, value, reference, unit, f"{ratio:.3f}", state))
            if not inside:
                failures.append(f"{figure} at {corner}: predicted {value:.2f} {unit} against {reference:.2f} {unit}, "
                                f"a ratio of {ratio:.3f}, past +-{CORNER_TOLERANCE:.0%}")
    return lines, failures


def shifted_detector(design, workers=SHIFT_WORKERS):
    """Shifted sigma (mV) of each DETECTOR contributor, from the sensitivity runs on the record's netlists."""
    try:
        with tempfile.TemporaryDirectory() as netlists:
            netlist.write(design, netlists)
            found = offset_prediction.sensitivity(netlists, design, workers=workers, contributors=DETECTOR)
    except (offset_prediction.PredictionError, MeasureError, TableError) as error:
        raise CompareError(f"detector shift runs: {error}") from None
    return {name: entry["sigma_mv"] for name, entry in found.items()}


def compare(design, path=VALUES, predictions=PREDICTED, seeds=SEEDS, record_path=record.DEFAULT,
            workers=SHIFT_WORKERS, limits=LIMITS):
    """Lines of the comparison table and the failures. Every file is read and checked before the detector's
    shift runs start."""
    rows = read_values(path)
    noise_at = noise_corners(limits)
    sized = read_predicted(predictions)
    other = read_seeds(seeds, record_path)
    offset, offset_failures = offset_lines(rows, sized["offset"], other)
    at_corners, corner_offset_failures = offset_corner_lines(rows, sized["offset_sigma_mv"])
    noise, noise_failures = noise_lines(rows, sized["noise_mv_rms"], noise_at)
    corners, corner_failures = corner_lines(rows, sized)
    detector, detector_failures = detector_lines(shifted_detector(design, workers), sized["offset"]["detector_sigma_mv"])
    lines = ["figure          corner    predicted    measured   ratio"]
    lines += offset + at_corners + [contributor_line(sized["offset_contributors"])] + detector + noise + corners
    return lines, offset_failures + corner_offset_failures + detector_failures + noise_failures + corner_failures
