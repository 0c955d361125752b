"""Edges of the VTC outputs in each START window of a bench's waveform file, and the figures made from them:
the ramp bench's gain, INL and margin, and the mc bench's offset of one mismatch sample."""
import math
import os
import sys
from pathlib import Path

import numpy

from tisko import record

LSB = 1.5625e-3  # fine LSB, V
OFFSET_RESIDUES = (-20e-3, 0.0, 20e-3)  # V, the mc bench's inputs after its warm-up (architecture, Figure definitions)
COLUMNS = ("time", "v(start)", "v(outp)", "v(outn)", "v(platep)", "v(platen)")


class WaveformError(ValueError):
    pass


def read(path, columns=COLUMNS):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path} has no column {', '.join(missing)} (its header: {lines[0].strip()})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}, line {number}: {len(fields)} values where the header names {len(names)}")
        rows.append(values)
    if not rows:
        raise WaveformError(f"{path} holds fewer than two time points")
    table = numpy.array(rows)
    steps = numpy.diff(table[:, 0])
    if numpy.any(steps < 0):
        raise WaveformError(f"{path}: time goes back")
    # wrdata prints 9 digits, so a step of a few fs at a breakpoint shows as a repeated time
    table = table[numpy.concatenate(([True], steps > 0))]
    if len(table) < 2:
        raise WaveformError(f"{path} holds fewer than two time points")
    return {name: table[:, names.index(name)] for name in columns}


def crossings(time, value, level, rising):
    """Times at which value passes level upwards (rising) or downwards, interpolated between points."""
    above = value > level
    if rising:
        found = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def windows(waves, vdd):
    """(rise, fall) of every START pulse; a pulse still high at the end is left out."""
    rises = crossings(waves["time"], waves["v(start)"], vdd / 2, True)
    falls = crossings(waves["time"], waves["v(start)"], vdd / 2, False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return pairs


def conversions(waves, vdd):
    """One entry a START window: its residue, the first rising edge of OUTP and of OUTN inside it (None when
    there is none) and the fall of START."""
    found = []
    for rise, fall in windows(waves, vdd):
        at = numpy.searchsorted(waves["time"], rise)
        residue = waves["v(platep)"][at] - waves["v(platen)"][at]
        edges = []
        for name in ("v(outp)", "v(outn)"):
            times = crossings(waves["time"], waves[name], vdd / 2, True)
            inside = times[(times >= rise) & (times <= fall)]
            edges.append(float(inside[0]) if inside.size else None)
        found.append({"residue": float(residue), "p": edges[0], "n": edges[1], "fall": float(fall)})
    return found


def fit(residues, delays):
    """Slope and intercept of the least-squares line, and the largest distance of a point from it."""
    residues, delays = numpy.asarray(residues, float), numpy.asarray(delays, float)
    if residues.size < 3:
        raise WaveformError(f"{residues.size} conversions with both edges; a line needs at least 3")
    slope, intercept = numpy.polyfit(residues, delays, 1)
    error = delays - (slope * residues + intercept)
    return slope, intercept, float(numpy.abs(error).max())


def ramp_figures(found, warmup=1):
    """time_gain_ps_per_mv, inl_lsb, margin_ns and missing_edges of the conversions after the warm-up ones."""
    measured = found[warmup:]
    if not measured:
        raise WaveformError(f"{len(found)} START windows, none after the {warmup} warm-up conversion")
    complete = [entry for entry in measured if entry["p"] is not None and entry["n"] is not None]
    figures = {"missing_edges": len(measured) - len(complete)}
    if complete:
        figures["margin_ns"] = min(entry["fall"] - max(entry["p"], entry["n"]) for entry in complete) * 1e9
    if len(complete) >= 3:
        slope, _, worst = fit([entry["residue"] for entry in complete], [entry["p"] - entry["n"] for entry in complete])
        figures["time_gain_ps_per_mv"] = slope * 1e9
        figures["inl_lsb"] = worst / abs(slope * LSB)
    return figures


def offset_figures(found, pedestal_mv, warmup=1):
    """offset_mv = DeltaT(0) / G - V_PED of one mismatch sample, G fitted from its conversions at -20, 0 and
    +20 mV after the warm-up ones, and DeltaT = t(OUTP) - t(OUTN). A conversion without both edges is
    counted in missing_edges and leaves the sample without an offset, so that the sample fails."""
    measured = found[warmup:]
    residues = [entry["residue"] for entry in measured]
    if len(residues) != len(OFFSET_RESIDUES) or any(abs(got - wanted) > 0.5e-3
                                                     for got, wanted in zip(residues, OFFSET_RESIDUES)):
        wanted = ", ".join(f"{value * 1e3:+.0f}" for value in OFFSET_RESIDUES)
        got = ", ".join(f"{value * 1e3:+.2f}" for value in residues)
        raise WaveformError(f"the conversions after the warm-up are at {got or 'nothing'} mV, not at {wanted} mV")
    complete = [entry for entry in measured if entry["p"] is not None and entry["n"] is not None]
    figures = {"missing_edges": len(measured) - len(complete)}
    if figures["missing_edges"]:
        return figures
    slope, _, _ = fit(residues, [entry["p"] - entry["n"] for entry in measured])
    if slope <= 0:
        raise WaveformError(f"DeltaT falls with the residue ({slope * 1e9:.4g} ps/mV): the outputs are swapped")
    middle = measured[OFFSET_RESIDUES.index(0.0)]
    figures["time_gain_ps_per_mv"] = slope * 1e9
    figures["offset_mv"] = (middle["p"] - middle["n"]) / slope * 1e3 - pedestal_mv
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    offset = argv[:1] == ["--offset"]
    if offset:
        argv = argv[1:]
    if len(argv) != 1:
        print("usage: python -m tisko.conversions [--offset] FILE (in $SIGNOFF_DIR unless absolute)", file=sys.stderr)
        return 2
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[0]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = conversions(read(path), vdd)
        figures = offset_figures(found, record.pedestal_mv(record.load())) if offset else ramp_figures(found)
    except (WaveformError, record.RecordError) as error:
        print(f"conversions: {error}", file=sys.stderr)
        return 1
    for index, entry in enumerate(found):
        edges = " ".join("none" if entry[side] is None else f"{entry[side] * 1e9:.4f}" for side in ("p", "n"))
        print(f"* conversion {index}: residue {entry['residue'] * 1e3:+.2f} mV, edges P N {edges} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
