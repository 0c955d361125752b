"""Ramp bench figures and mc bench offsets at a faster time step held against those at the sign-off step."""
import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

KEYS = ("corner", "plate_cm_mv", "cdac_pf")
TIMES = ("wall_s", "cpu_s")

# figure: (how the two are compared, tolerance)
FIGURES = {
    "time_gain_ps_per_mv": ("relative", 0.002),
    "margin_ns": ("absolute", 0.020),
    "inl_lsb": ("absolute", 0.03),
    "missing_edges": ("equal", 0),
}
UNITS = {"time_gain_ps_per_mv": "", "margin_ns": "ns", "inl_lsb": "LSB", "missing_edges": ""}

OFFSET_KEYS = ("cdac_pf", "sample")
OFFSET_TOLERANCE_MV = 0.05


class FiguresError(ValueError):
    pass


def _rows(path, required, allowed):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise FiguresError(f"{path} is empty")
    reader = csv.DictReader(lines)
    header = reader.fieldnames or []
    missing = [name for name in required if name not in header]
    if missing:
        raise FiguresError(f"{path} has no column {', '.join(missing)}")
    unknown = [name for name in header if name not in allowed]
    if unknown:
        raise FiguresError(f"{path} has unknown column {', '.join(unknown)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            raise FiguresError(f"{path}, row {number}: {len(header)} columns wanted")
        rows.append(row)
    if not rows:
        raise FiguresError(f"{path} holds no row")
    return path, rows


def _key(path, row, names):
    key = tuple(row[name].strip() for name in names)
    if not all(key):
        raise FiguresError(f"{path}: a row without {', '.join(names)}")
    return key


def read(path):
    """{(corner, plate_cm_mv, cdac_pf): {figure: text}} of a figures file, the texts as written."""
    path, rows = _rows(path, KEYS + tuple(FIGURES), KEYS + tuple(FIGURES) + TIMES)
    found = {}
    for row in rows:
        key = _key(path, row, KEYS)
        corner, plate, cdac = key
        try:
            key = (corner, float(plate), float(cdac))
        except ValueError:
            raise FiguresError(f"{path}: configuration {plate!r}, {cdac!r} is not a number pair") from None
        if key in found:
            raise FiguresError(f"{path}: {where(key)} appears twice")
        found[key] = {name: row[name].strip() for name in tuple(FIGURES) + TIMES if name in row}
    return found


def where(key):
    corner, plate, cdac = key
    return f"{corner} plate_cm_mv={plate:g} cdac_pf={cdac:g}"


def number(text, integer=False):
    """The figure as a float, or None when it is empty or no finite number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    if not math.isfinite(value) or (integer and value != int(value)):
        return None
    return value


def difference(figure, reference, faster):
    """The distance of faster from reference in the figure's own terms (relative or absolute)."""
    kind, _ = FIGURES[figure]
    if kind == "relative":
        if reference == 0:
            return 0.0 if faster == 0 else math.inf
        return abs(faster - reference) / abs(reference)
    return abs(faster - reference)


def compare(reference, faster):
    """(worst, misses): worst maps each figure to (difference, key, reference, faster) at its largest
    difference, misses lists every point and figure that is missing, garbled or past its tolerance."""
    worst = {}
    misses = []
    for key in sorted(set(reference) | set(faster)):
        if key not in faster:
            misses.append(f"{where(key)}: no run at the faster step")
            continue
        if key not in reference:
            misses.append(f"{where(key)}: no run at the reference step")
            continue
        for figure, (kind, tolerance) in FIGURES.items():
            texts = reference[key].get(figure, ""), faster[key].get(figure, "")
            values = [number(text, integer=kind == "equal") for text in texts]
            bad = [side for side, text, value in zip(("reference", "faster"), texts, values) if value is None]
            if bad:
                state = ", ".join(f"{side} {'missing' if not texts[index] else repr(texts[index])}"
                                  for index, side in enumerate(("reference", "faster")) if side in bad)
                misses.append(f"{where(key)}: {figure} unreadable ({state})")
                continue
            apart = difference(figure, *values)
            if figure not in worst or apart > worst[figure][0]:
                worst[figure] = (apart, key, *values)
            if apart > tolerance:
                shown = f"{apart * 100:.3f} %" if kind == "relative" else f"{apart:.6g} {UNITS[figure]}".strip()
                limit = f"{tolerance * 100:g} %" if kind == "relative" else f"{tolerance:g} {UNITS[figure]}".strip()
                misses.append(f"{where(key)}: {figure} {values[0]:.6g} at the reference step, {values[1]:.6g} at "
                              f"the faster step, {shown} apart (at most {limit})")
    return worst, misses


def read_offsets(path):
    """{(cdac_pf, sample): text} of an offsets file."""
    path, rows = _rows(path, OFFSET_KEYS + ("offset_mv",), OFFSET_KEYS + ("offset_mv",))
    found = {}
    for row in rows:
        cdac, sample = _key(path, row, OFFSET_KEYS)
        try:
            key = (float(cdac), int(sample))
        except ValueError:
            raise FiguresError(f"{path}: cdac_pf {cdac!r}, sample {sample!r} is not a number pair") from None
        if key in found:
            raise FiguresError(f"{path}: cdac_pf={cdac} sample {sample} appears twice")
        found[key] = row["offset_mv"].strip()
    return found


def offset_moves(reference, faster):
    """(moves, misses): moves maps each cdac_pf to the mean and sigma (mV) at both steps, misses lists every
    sample that is on one side only or unreadable and every statistic that moves by 0.05 mV or more."""
    moves = {}
    misses = []
    for cdac in sorted({key[0] for key in reference} | {key[0] for key in faster}):
        samples = sorted({key[1] for key in reference if key[0] == cdac} | {key[1] for key in faster if key[0] == cdac})
        sides = {"reference": [], "faster": []}
        for sample in samples:
            for side, found in (("reference", reference), ("faster", faster)):
                text = found.get((cdac, sample))
                value = number(text)
                if value is None:
                    state = "missing" if text is None or not text else repr(text)
                    misses.append(f"cdac_pf={cdac:g} sample {sample}: offset_mv at the {side} step {state}")
                sides[side].append(value)
        if any(value is None for values in sides.values() for value in values):
            continue
        if len(samples) < 2:
            misses.append(f"cdac_pf={cdac:g}: {len(samples)} sample, sigma needs at least 2")
            continue
        stats = {side: (statistics.fmean(values), statistics.stdev(values)) for side, values in sides.items()}
        moves[cdac] = stats
        for index, name in enumerate(("mean", "sigma")):
            apart = abs(stats["faster"][index] - stats["reference"][index])
            if not apart < OFFSET_TOLERANCE_MV:
                misses.append(f"cdac_pf={cdac:g}: offset {name} {stats['reference'][index]:.4f} mV at the reference "
                              f"step, {stats['faster'][index]:.4f} mV at the faster step, {apart:.4f} mV apart "
                              f"(less than {OFFSET_TOLERANCE_MV:g} wanted)")
    return moves, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisko.steps",
                                     description="Hold a faster step's figures against the reference step's.")
    parser.add_argument("--offset", action="store_true", help="compare mc offsets (cdac_pf,sample,offset_mv)")
    parser.add_argument("reference")
    parser.add_argument("faster")
    arguments = parser.parse_args(argv)

    try:
        if arguments.offset:
            moves, misses = offset_moves(read_offsets(arguments.reference), read_offsets(arguments.faster))
        else:
            worst, misses = compare(read(arguments.reference), read(arguments.faster))
    except FiguresError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 2

    if arguments.offset:
        for cdac, stats in moves.items():
            (mean, sigma), (faster_mean, faster_sigma) = stats["reference"], stats["faster"]
            print(f"cdac_pf={cdac:g}: mean {mean:.4f} -> {faster_mean:.4f} mV, "
                  f"sigma {sigma:.4f} -> {faster_sigma:.4f} mV")
    else:
        for figure, (apart, key, value, faster_value) in worst.items():
            kind, _ = FIGURES[figure]
            shown = f"{apart * 100:.4f} %" if kind == "relative" else f"{apart:.6g}"
            print(f"{figure}: largest difference {shown} at {where(key)} ({value:.6g}, {faster_value:.6g})")
    for miss in misses:
        print(f"miss: {miss}")
    print("the faster step agrees" if not misses else
          f"the faster step misses at {len(misses)} item{'s' if len(misses) > 1 else ''}")
    return 1 if misses else 0


if __name__ == "__main__":
    raise SystemExit(main())
