"""Noise of the VTC: what the noise bench's .noise runs give (densities at the injection nets, sampled switch
noise, static figures at the residue), and the transient noise bench that takes its sources from them."""
import math
import os
import sys
from pathlib import Path

import numpy

from tisko import conversions, record
from tisko.checks.spice import MeasureError, run
from tisko.checks.vtc import assemble, bench_text
from tisko.tables import raw

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parent.parent
HOLD_OHM = 100.0  # the noise bench's hold of S
BAND_HZ = (1e7, 1e9)  # where the white sources of the transient bench take their density
CAPACITANCE_HZ = 1e7
SIDES = ("p", "n")
WINDOW_S = (6.4e-9, 0.05e-9, 0.1e-9)  # per-conversion steps: start after t0, ramp, flat top
ZERO_CONVERSIONS = 100
GAIN_RESIDUES = (-20e-3, 20e-3)
SAMPLE_S = 100e-12  # source samples, interpolated: the density is 6.5 % down at 1 GHz
CHANNELS = ("discharge_p", "discharge_n", "reference", "first_p", "first_n", "second_p", "second_n")


class NoiseError(ValueError):
    pass


# reading the noise bench's files

def spectrum(folder, name):
    """Frequency and output noise density (V/sqrt(Hz)) of one .noise run written by the bench."""
    path = Path(folder) / name
    try:
        _, vectors = raw.read(path)
    except raw.RawError as error:
        raise NoiseError(str(error)) from None
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            raise NoiseError(f"{path} holds no {key}; is it the spectrum of a .noise run?")
    frequency, density = vectors["frequency"], vectors["onoise_spectrum"]
    if frequency.size < 10 or not (numpy.all(numpy.isfinite(density)) and numpy.all(density >= 0)):
        raise NoiseError(f"{path}: {frequency.size} points, or a density that is not a finite magnitude")
    return frequency, density


def phasors(folder, name):
    """Frequency and {vector: complex values} of an AC run written by wrdata (real and imaginary columns)."""
    path = Path(folder) / name
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path} holds fewer than two frequencies")
    names = lines[0].split()
    if len(names) < 3 or len(names) % 2 == 0 or any(names[index] != names[index + 1] for index in range(1, len(names), 2)):
        raise NoiseError(f"{path}: the header is not a frequency and pairs of columns ({lines[0].strip()})")
    try:
        table = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a line that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not numpy.all(numpy.isfinite(table)):
        raise NoiseError(f"{path}: a line of another length than its header, or a value that is not finite")
    return table[:, 0], {names[index]: table[:, index] + 1j * table[:, index + 1] for index in range(1, len(names), 2)}


def operating_point(folder):
    path = Path(folder) / "crossing_op"
    try:
        lines = path.read_text().split("\n")
        names, values = lines[0].split(), [float(field) for field in lines[1].split()]
    except (OSError, IndexError, ValueError):
        raise NoiseError(f"cannot read the operating point in {path}") from None
    if len(names) != len(values):
        raise NoiseError(f"{path}: {len(values)} values under {len(names)} names")
    return dict(zip(names, values))


def column(table, net, path):
    if f"v({net})" not in table:
        raise NoiseError(f"{path} has no column v({net})")
    return table[f"v({net})"]


def band_mean(frequency, values, band=BAND_HZ):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise NoiseError(f"fewer than three frequencies between {band[0]:g} and {band[1]:g} Hz")
    return float(values[inside].mean())


def at(frequency, values, where):
    return float(numpy.interp(math.log(where), numpy.log(frequency), values))


def integral(frequency, power):
    return float(numpy.trapezoid(power, frequency))


# the noise bench

NETS = {"sp": "xdut.sp", "sn": "xdut.sn", "ibias": "ibias", "y1p": "xdut.y1p", "y1n": "xdut.y1n",
        "y2p": "xdut.y2p", "y2n": "xdut.y2n"}


def analyse(folder, design, cdac_pf):
    """Densities (A^2/Hz) of the currents that the transient bench injects, the switches' sampled noise (V rms),
    the node capacitances (F) and the static figures at the residue (V rms), from the noise bench's files.

    Each injection net gets its Norton current at the crossing, less what a source upstream already explains:
    S less M_B through NB, stage 2 less stage 1 through its coupling capacitor. The sampled noise of a switch
    is what its node holds in reset or in sampling, less what the stage's own noise explains there; the stage's
    share comes back in the transient bench from its white source."""
    folder = Path(folder)
    point = operating_point(folder)
    frequency = None
    norton, impedance = {}, {}
    probes = {}
    for key, net in NETS.items():
        grid, density = spectrum(folder, f"crossing_noise_{net}")
        probe_grid, table = phasors(folder, f"crossing_ac_{key}")
        if frequency is None:
            frequency = grid
        if grid.shape != frequency.shape or probe_grid.shape != grid.shape or not numpy.allclose(grid, probe_grid):
            raise NoiseError(f"the noise and AC runs of {net} are not on one frequency grid")
        probes[key] = table
        impedance[key] = column(table, net, f"crossing_ac_{key}")
        norton[key] = density ** 2 / numpy.abs(impedance[key]) ** 2

    def through(source, target):
        return numpy.abs(column(probes[source], NETS[target], f"crossing_ac_{source}") / impedance[target]) ** 2

    own = {}
    for side in SIDES:
        own[f"discharge_{side}"] = norton[f"s{side}"] - through("ibias", f"s{side}") * norton["ibias"]
        own[f"first_{side}"] = norton[f"y1{side}"]
        own[f"second_{side}"] = norton[f"y2{side}"] - through(f"y1{side}", f"y2{side}") * norton[f"y1{side}"]
    own["reference"] = norton["ibias"]
    densities = {key: band_mean(frequency, value) for key, value in own.items()}
    for key, value in densities.items():
        if not value > 0:
            raise NoiseError(f"the {key} density between {BAND_HZ[0]:g} and {BAND_HZ[1]:g} Hz is {value:g}")

    # capacitances of the isolated nodes
    omega = 2 * math.pi * frequency
    node = (1 / impedance["sp"] - 1 / HOLD_OHM).imag / omega
    _, first_table = phasors(folder, "crossing_ac_x1p")
    first_input = (1 / column(first_table, "xdut.x1p", "crossing_ac_x1p")).imag / omega
    _, second_table = phasors(folder, "crossing_ac_x2p")
    second_input = (1 / column(second_table, "xdut.x2p", "crossing_ac_x2p")).imag / omega
    capacitance = {"node": at(frequency, node, CAPACITANCE_HZ), "first_input": at(frequency, first_input, CAPACITANCE_HZ),
                   "second_input": at(frequency, second_input, CAPACITANCE_HZ)}
    if not all(value > 0 for value in capacitance.values()):
        raise NoiseError(f"a node capacitance is not positive: {capacitance}")

    # sampled noise of the switches
    def held(name):
        grid, density = spectrum(folder, name)
        if grid.shape != frequency.shape:
            raise NoiseError(f"{name} is not on the crossing runs' frequency grid")
        return integral(grid, density ** 2)

    def explained(name, net, source):
        _, table = phasors(folder, name)
        return integral(frequency, own[source] * numpy.abs(column(table, net, name)) ** 2)

    def rest(total, part, what):
        if part > total:
            raise NoiseError(f"the {what}: the stage alone explains {math.sqrt(part) * 1e6:.1f} uV of the "
                             f"{math.sqrt(total) * 1e6:.1f} uV that the node holds")
        return math.sqrt(total - part)

    sampled = {"reset": math.sqrt(held("reset_noise_xdut.sp")), "sampling": math.sqrt(held("sampling_noise_xdut.sp")),
               "zero_first": rest(held("reset_noise_xdut.x1p"), explained("reset_ac_y1p", "xdut.x1p", "first_p"),
                                  "first stage's auto-zero"),
               "zero_second": rest(held("reset_noise_xdut.x2p"), explained("reset_ac_y2p", "xdut.x2p", "second_p"),
                                   "second stage's auto-zero")}
    stored_first = math.sqrt(explained("reset_ac_y1p", "xdut.x1p", "first_p"))

    # referred to the residue
    current = -point.get("i(vholdp)", float("nan"))
    if not current > 0:
        raise NoiseError(f"the operating point has {current:g} A into S; the discharge source is off")
    vdd = point.get("vdd", float("nan"))
    lift = point.get("v(xdut.lift)", float("nan"))
    if not lift > 0.9 * vdd:
        raise NoiseError(f"the lift latch is not set at the crossing (LIFT at {lift:g} V of {vdd:g} V)")
    alpha = cdac_pf * 1e-12 / (cdac_pf * 1e-12 + capacitance["node"])
    capacitors = design["capacitor"]
    lift = vdd * capacitors["level_shift_p"]["value_ff"] * 1e-15 / capacitance["node"]
    pedestal = vdd * capacitors["pedestal"]["value_ff"] * 1e-15 / capacitance["node"]
    coupling = capacitors["coupling_first"]["value_ff"] * 1e-15
    ramps = {"n": capacitance["node"] * lift / current, "p": capacitance["node"] * (lift + pedestal) / current}

    _, hold = phasors(folder, "crossing_ac_hold")
    low = frequency <= 1e6
    first_gain = float(numpy.abs(column(hold, "xdut.y1p", "crossing_ac_hold"))[low][-1])
    second_gain = float(numpy.abs(column(hold, "xdut.y2p", "crossing_ac_hold"))[low][-1])
    response = numpy.abs(column(hold, "xdut.y1p", "crossing_ac_hold")) ** 2
    bandwidth = integral(frequency, response) / first_gain ** 2

    def residue(at_node):
        """Both sides' node error, each alone, referred to the residue."""
        return math.sqrt(2) * at_node / alpha

    static = {
        "reset": residue(alpha * sampled["reset"]),
        "sampling": residue(sampled["sampling"]),
        "zero_first": residue(sampled["zero_first"] * capacitance["first_input"] / coupling),
        "zero_second": residue(sampled["zero_second"] * capacitance["second_input"] / coupling / first_gain),
        "first_stored": residue(stored_first * capacitance["first_input"] / coupling),
        "first": residue(math.sqrt(integral(frequency, own["first_p"] * numpy.abs(impedance["y1p"]) ** 2)) / first_gain),
        "second": residue(math.sqrt(integral(frequency, own["second_p"] * numpy.abs(impedance["y2p"]) ** 2))
                          / second_gain),
        "discharge": math.sqrt(sum(densities[f"discharge_{side}"] * ramps[side] / 2 for side in SIDES)
                               + densities["reference"] * abs(ramps["p"] - ramps["n"]) / 2)
        / capacitance["node"] / alpha,
    }
    static["total"] = math.sqrt(sum(value ** 2 for value in static.values()))
    return {"densities": densities, "sampled": sampled, "capacitance": capacitance, "static": static,
            "alpha": alpha, "current": current, "ramps": ramps, "bandwidth": bandwidth, "first_gain": first_gain,
            "threshold": point.get("v(xdut.x1p)", float("nan")), "coupling": coupling}


def bench_figures(found):
    """The printed figures of the noise bench, each in the unit its name gives."""
    figures = {f"{key}_pa2_per_hz": value * 1e24 for key, value in found["densities"].items()}
    figures.update({f"static_{key}_mv": value * 1e3 for key, value in found["static"].items()})
    figures.update({f"{key}_ff": value * 1e15 for key, value in found["capacitance"].items()})
    figures.update({"alpha": found["alpha"], "discharge_ua": found["current"] * 1e6,
                    "bandwidth_mhz": found["bandwidth"] / 1e6,
                    "threshold_v": found["threshold"]})
    return figures


# the transient noise bench

def amplitudes(found, scale=None):
    """rms current (A) of each channel of the transient bench's sources, in the order of its filesource: a
    one-sided density S, sampled every SAMPLE_S and interpolated, is an rms of sqrt(S / (2 SAMPLE_S)).
    scale multiplies the density of the named sources (discharge, reference, first, second)."""
    scale = scale or {}
    unknown = set(scale) - {"discharge", "reference", "first", "second", "steps"}
    if unknown:
        raise NoiseError(f"no noise source named {', '.join(sorted(unknown))}")
    densities = found["densities"]
    rms = {}
    for channel in CHANNELS:
        source = channel.rsplit("_", 1)[0] if channel != "reference" else channel
        rms[channel] = math.sqrt(densities[channel] * scale.get(source, 1.0) / (2 * SAMPLE_S))
    return rms


def write_sources(path, rms, duration, seed):
    """The filesource file: time and one column of fixed-seed normal samples a channel, every SAMPLE_S."""
    count = int(math.ceil(duration / SAMPLE_S)) + 2
    generator = numpy.random.default_rng([seed, 1])
    table = numpy.empty((count, 1 + len(CHANNELS)))
    table[:, 0] = numpy.arange(count) * SAMPLE_S
    for index, channel in enumerate(CHANNELS, start=1):
        table[:, index] = generator.standard_normal(count) * rms[channel]
    numpy.savetxt(path, table, fmt="%.5e")


def steps(found, conversions_count, seed, t0, period, scale=None):
    """PWL current sources of the per-conversion steps, one fixed-seed normal draw for each term, side and
    conversion (the first SAMPLE rising at t0), so that they repeat. After the sampling switch opens, S takes the sampled noise of its reset
    (as the charge sharing leaves it) and of its sampling. The auto-zero of stage 1 left X1 off its threshold
    while S was held, so its step puts C_X1 times that error on X1 and takes C_C times it from S, which is
    where the coupling capacitor's charge went; stage 2's step goes on X2 alone, since Y1 is driven."""
    factor = math.sqrt((scale or {}).get("steps", 1.0))
    sampled, capacitance, alpha = found["sampled"], found["capacitance"], found["alpha"]
    node = math.hypot(alpha * sampled["reset"], sampled["sampling"]) * capacitance["node"]
    start, ramp, flat = WINDOW_S
    area = ramp + flat
    generator = numpy.random.default_rng([seed, 2])
    lines = ["* per-conversion steps of the sampled switch noise, written by tisko.noise"]
    for side in SIDES:
        draws = {name: generator.standard_normal(conversions_count) * factor for name in ("node", "first", "second")}
        currents = {
            f"xdut.s{side}": (draws["node"] * node - draws["first"] * sampled["zero_first"] * found["coupling"]) / area,
            f"xdut.x1{side}": draws["first"] * sampled["zero_first"] * capacitance["first_input"] / area,
            f"xdut.x2{side}": draws["second"] * sampled["zero_second"] * capacitance["second_input"] / area,
        }
        for net, values in currents.items():
            points = ["0 0"]
            for index, current in enumerate(values):
                begin = t0 + index * period + start
                points.append(f"{begin:.6e} 0 {begin + ramp:.6e} {current:.6e} "
                              f"{begin + ramp + flat:.6e} {current:.6e} {begin + 2 * ramp + flat:.6e} 0")
            lines.append(f"Istep_{net.split('.')[1]} 0 {net} PWL({' '.join(points)})")
    return lines


def transient_figures(found_conversions, warmup=1, minimum=ZERO_CONVERSIONS):
    """noise_mv_rms = sigma(DeltaT) / G over the conversions at 0 mV, G fitted over every complete conversion
    after the warm-up; missing_edges, the count at 0 mV and the spread of a sigma from that many. A conversion
    without both edges is counted and left out."""
    def near(entry, residue):
        return abs(entry["residue"] - residue) < 0.5e-3

    measured = found_conversions[warmup:]
    complete = [entry for entry in measured if entry["p"] is not None and entry["n"] is not None]
    strays = [entry for entry in complete if not any(near(entry, residue) for residue in (0.0, *GAIN_RESIDUES))]
    if strays:
        raise conversions.WaveformError(f"a conversion at {strays[0]['residue'] * 1e3:+.2f} mV, not at -20, 0 or +20 mV")
    zero = [entry["p"] - entry["n"] for entry in complete if near(entry, 0.0)]
    figures = {"missing_edges": len(measured) - len(complete), "conversions": len(zero)}
    if len(zero) < minimum:
        raise conversions.WaveformError(f"{len(zero)} complete conversions at 0 mV, fewer than {minimum}")
    if not all(any(near(entry, residue) for entry in complete) for residue in GAIN_RESIDUES):
        raise conversions.WaveformError("no complete conversion at -20 mV or at +20 mV, so no time gain")
    slope, _, _ = conversions.fit([entry["residue"] for entry in complete], [entry["p"] - entry["n"] for entry in complete])
    if slope <= 0:
        raise conversions.WaveformError(f"DeltaT falls with the residue ({slope * 1e9:.4g} ps/mV): the outputs are swapped")
    figures["time_gain_ps_per_mv"] = slope * 1e9
    figures["noise_mv_rms"] = float(numpy.std(zero, ddof=1)) / slope * 1e3
    figures["spread_pct"] = 100 / math.sqrt(2 * (len(zero) - 1))
    return figures


# running the two benches

def corner(environment=None):
    """cdac_pf and the seed of a sign-off run from its environment (1.0 pF and seed 1 where unset)."""
    environment = os.environ if environment is None else environment
    try:
        return float(environment.get("SIGNOFF_CDAC_PF") or 1.0), int(environment.get("SIGNOFF_SEED") or 1)
    except ValueError:
        raise NoiseError("SIGNOFF_CDAC_PF or SIGNOFF_SEED is not a number") from None


def signoff_deck(name, environment, lines=None):
    """A bench deck of benches/ for a command bench of sign-off: its header and netlist included, and the
    corner's parameters (SIGNOFF_<NAME> for each .param of the deck) set before .control."""
    try:
        text, start = bench_text(name)
    except MeasureError as error:
        raise NoiseError(str(error)) from None
    names = [word.split("=")[0] for line in text[1:start] if line.startswith(".param") for word in line.split()[1:]]
    given = {key: environment[f"SIGNOFF_{key.upper()}"] for key in names if f"SIGNOFF_{key.upper()}" in environment}
    head = [f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}"]
    return assemble(name, head, given, lines)


def noise_run(deck, design, cdac_pf, folder=None):
    kept = {}

    def keep(where):
        kept["found"] = analyse(where, design, cdac_pf)
        return ""

    try:
        run(deck, "noise", keep, folder=folder)
    except NoiseError as error:
        raise MeasureError(f"noise bench: {error}") from None
    return kept["found"]


def seconds(text, what):
    """A SPICE time such as 5455n or 30n in s."""
    units = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    word = text.lower()
    try:
        return float(word[:-1]) * units[word[-1]] if word[-1:] in units else float(word)
    except ValueError:
        raise NoiseError(f"the {what} {text!r} is not a time") from None


def timing(deck_text):
    """t0, period and stop time in s of the transient bench: its .param t0 and period and its tran line."""
    found = {}
    for line in deck_text.splitlines():
        words = line.split()
        if words[:1] == [".param"]:
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key in ("t0", "period"):
                    found[key] = seconds(value, f".param {key}")
        elif words[:1] == ["tran"] and len(words) >= 3:
            found["stop"] = seconds(words[2], "tran line's stop time")
    missing = [key for key in ("t0", "period", "stop") if key not in found]
    if missing:
        raise NoiseError(f"the transient bench gives no {', '.join(missing)} (.param t0, .param period, tran)")
    return found["t0"], found["period"], found["stop"]


def transient_file(path, vdd, minimum=ZERO_CONVERSIONS):
    """transient_figures() of the bench's waveform file, and its conversions."""
    found = conversions.conversions(conversions.read(path), vdd)
    return transient_figures(found, minimum=minimum), found


def transient(found, deck, vdd, seed, folder=None, scale=None, minimum=ZERO_CONVERSIONS):
    """figures() of the transient bench, whose deck(lines) returns the deck text with the given extra lines;
    its sources come from found, the noise bench's analyse(), scaled by scale."""
    t0, period, duration = timing(deck([]))
    # one step a period from t0 until past the stop time, the last of them after it
    count = math.ceil((duration - t0) / period) + 1
    text = deck(steps(found, count, seed, t0, period, scale))
    rms = amplitudes(found, scale)
    kept = {}

    def prepare(where):
        write_sources(Path(where) / "tnoise_sources.txt", rms, duration, seed)

    def keep(where):
        kept["figures"], kept["found"] = transient_file(Path(where) / "tnoise.txt", vdd, minimum)
        return ""

    try:
        run(text, "tnoise", keep, folder=folder, prepare=prepare)
    except conversions.WaveformError as error:
        raise MeasureError(f"transient noise bench: {error}") from None
    return kept["figures"], kept["found"]


def parse_scale(words):
    scale = {}
    for word in words:
        name, equals, value = word.partition("=")
        try:
            scale[name] = float(value)
        except ValueError:
            raise NoiseError(f"--scale takes NAME=FACTOR, not {word!r}") from None
        if not equals or not scale[name] > 0:
            raise NoiseError(f"--scale takes NAME=FACTOR with a positive factor, not {word!r}")
    return scale


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("bench", "transient"):
        print("usage: python -m tisko.noise bench | transient [--scale NAME=FACTOR ...]", file=sys.stderr)
        return 2
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
    except KeyError:
        print("noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        cdac_pf, seed = corner(environment)
        design = record.load()
        if argv[0] == "bench" and argv[1:]:
            raise NoiseError(f"the bench step takes no arguments, not {' '.join(argv[1:])}")
        if argv[1:] and argv[1] != "--scale":
            raise NoiseError(f"unknown argument {argv[1]!r}; transient takes --scale NAME=FACTOR ...")
        scale = parse_scale(argv[2:]) if argv[1:] else {}
        if argv[0] == "bench":
            figures = bench_figures(analyse(folder, design, cdac_pf))
        else:
            vdd = float(environment.get("SIGNOFF_VDD", "1.8"))
            found = noise_run(signoff_deck("noise", environment), design, cdac_pf, folder / "noise")
            figures, _ = transient(found, lambda lines: signoff_deck("tnoise", environment, lines), vdd, seed,
                                   folder, scale)
            # sign-off runs no bench without a row, so the noise bench's figures are printed here too
            figures = {**figures, **bench_figures(found)}
    except (NoiseError, MeasureError, record.RecordError, conversions.WaveformError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
