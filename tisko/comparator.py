"""Netlist and testbenches of the StrongARM comparator, held against the predictions of tisko size."""
import argparse
import math
import re
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tisko import netlist, pdk
from tisko.checks.spice import MeasureError, run, values
from tisko.checks.vtc import assemble
from tisko.sizing import equations as eq
from tisko.sizing.strongarm import load_predicted, load_record

PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
RECORD = Path("designs/comparator.toml")
PREDICTED = Path("build/size/comparator_predicted.toml")
NETLISTS = Path("build/netlist")

# limits of the comparison
OFFSET_FACTOR = 1.4  # a sigma from 40 samples spreads by about 11 %, so 1.4 is three spreads
DECISION_TOLERANCE = 0.25
ENERGY_FACTOR = 1.5
CAPACITANCE_TOLERANCE = 0.15
COMPARED_CORNERS = ("tt_room", "ss_cold")

# offset bench: 20 samples a run, two seeds
SEEDS = (1, 2)
SAMPLES = 20
SEARCHES, RAMP_COUNT = 9, 9
# clock high time of each bench; the decision bench takes twice decision_ns, so that a late decision is measured
WINDOW_NS = {"offset": 4.0, "decision": None, "energy": 2.5, "capacitance": 2.5}
# the search's update ends GAP_NS before the clock falls, and each decision is read READ_NS before the update
UPDATE_NS, SLOPE_NS, GAP_NS, READ_NS = 0.4, 0.02, 0.05, 0.3
# a sample's decisions, sorted by input, may change sign this often before it counts as undecided
MOST_FLIPS = 3
# a decision counts as high when OUTP - OUTN is past this share of the supply, and as low past its negative
DECIDED = 0.8

LABEL = ("figure", "corner", "predicted", "measured", "ratio", "state")


def netlist_text(record):
    parts = record["transistor"]

    def row(name, kind, drain, gate, source, part):
        return netlist.plain(name, kind, drain, gate, source, "VDD" if kind == "pfet" else "VSS", parts[part])

    lines = ["* comparator, written by tisko netlist from the design record",
             f".subckt comparator {' '.join(PORTS)}",
             "* tail and input pair", *row("MT", "nfet", "TAIL", "CLK", "VSS", "tail"),
             *row("MIP", "nfet", "DP", "INP", "TAIL", "input"), *row("MIN", "nfet", "DN", "INN", "TAIL", "input"),
             "* latch; LP falls when INP is above INN",
             *row("MLNP", "nfet", "LP", "LN", "DP", "latch_n"), *row("MLNN", "nfet", "LN", "LP", "DN", "latch_n"),
             *row("MLPP", "pfet", "LP", "LN", "VDD", "latch_p"), *row("MLPN", "pfet", "LN", "LP", "VDD", "latch_p"),
             "* reset while CLK is low",
             *row("MRDP", "pfet", "DP", "CLK", "VDD", "reset_drain"),
             *row("MRDN", "pfet", "DN", "CLK", "VDD", "reset_drain"),
             *row("MROP", "pfet", "LP", "CLK", "VDD", "reset_output"),
             *row("MRON", "pfet", "LN", "CLK", "VDD", "reset_output"),
             "* output inverters, both outputs low in reset: the SAR logic takes their OR as its ready signal and",
             "* holds the bit itself, so an SR latch would only add a gate delay",
             *row("MOPN", "nfet", "OUTP", "LP", "VSS", "buffer_n"), *row("MOPP", "pfet", "OUTP", "LP", "VDD", "buffer_p"),
             *row("MONN", "nfet", "OUTN", "LN", "VSS", "buffer_n"), *row("MONP", "pfet", "OUTN", "LN", "VDD", "buffer_p"),
             ".ends comparator", ""]
    return "\n".join(lines)


def write(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "comparator.spice"
    path.write_text(netlist_text(record))
    return path


# benches

def parameters(record, name):
    conditions = record["conditions"]
    found = {"vcm": f"{conditions['vcm']:g}", "reset": f"{conditions['reset_ns']:g}n",
             "load": f"{conditions['load_ff']:g}f"}
    window = WINDOW_NS[name] if WINDOW_NS[name] is not None else 2 * conditions["decision_ns"]
    found["window"] = f"{window:g}n"
    if name == "offset":
        found.update(searches=str(SEARCHES), ramp_count=str(RAMP_COUNT), update=f"{UPDATE_NS:g}n",
                     slope=f"{SLOPE_NS * 1e3:g}p", gap=f"{GAP_NS:g}n")
    else:
        found["vin"] = f"{conditions['decision_input_mv']:g}m"
    return found


def deck(name, record, netlists, process="tt", temp=27.0, seed=None, params=None):
    """A bench of benches/comparator/ with the kit at one corner (its _mm section with a seed), the supply,
    the comparator's netlist and the record's conditions after its title."""
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise MeasureError(f"a mismatch seed is a whole number from 1 (ngspice takes 0 as no seed), not {seed!r}")
    path = Path(netlists) / "comparator.spice"
    if not path.is_file():
        raise MeasureError(f"there is no comparator netlist {path}; write it with `tisko netlist`")
    models = [f".lib {pdk.model_library()} {process}"] if seed is None else \
        [f".lib {pdk.model_library()} {process}_mm", f".option seed={seed}"]
    head = [*models, f".temp {temp:g}", f".param vdd={record['conditions']['vdd']:g}", f".include {path.resolve()}"]
    return assemble(f"comparator/{name}", head, {**parameters(record, name), **(params or {})})


DECISION = ("positive_ns", "negative_ns", "positive_late", "negative_late", "positive_other", "negative_other")


def decision_figures(output, where):
    """Both decision times of the decision bench, each checked for its output rising inside its own decision
    and the other output staying low."""
    found = values(output, DECISION)
    for sign, rising, other in (("positive", "OUTP", "OUTN"), ("negative", "OUTN", "OUTP")):
        if found[f"{sign}_other"] >= 0:
            raise MeasureError(f"{where}: {other} rose during the {sign} decision, so the inputs read the other way")
        if found[f"{sign}_late"] >= 0:
            raise MeasureError(f"{where}: {rising} did not rise during the {sign} decision")
        if found[f"{sign}_ns"] <= 0:
            raise MeasureError(f"{where}: the {sign} decision took {found[f'{sign}_ns']:g} ns")
    return {"positive_ns": found["positive_ns"], "negative_ns": found["negative_ns"]}


def decision(record, netlists, name):
    process, temp = eq.CORNERS[name]
    output = run(deck("decision", record, netlists, process, temp), "decision")
    return decision_figures(output, f"decision bench at {name}")


def energy(record, netlists):
    output = run(deck("energy", record, netlists), "energy")
    found = values(output, ("decision_fj", "clock_fj"))
    if found["decision_fj"] <= 0:
        raise MeasureError(f"the energy bench read {found['decision_fj']:g} fJ a decision")
    return found["decision_fj"]


def capacitance(record, netlists):
    found = values(run(deck("capacitance", record, netlists), "capacitance"), ("input_ff",))["input_ff"]
    if found <= 0:
        raise MeasureError(f"the capacitance bench read {found:g} fF")
    return found


# offset

class Undecided(MeasureError):
    pass


def read_columns(text, samples=SAMPLES):
    """The offset bench's wrdata file as {sample: (times, inputs, decisions)}; every line must hold a number in
    each of its columns."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("the offset bench wrote an empty file")
    names = lines[0].split()
    wanted = ["time"] + [f"{kind}{index}" for index in range(1, samples + 1) for kind in ("in", "decision")]
    found = [re.sub(r"^v\(x(\d+)\.(\w+)\)$", r"\2\1", name.lower()) for name in names]
    if found != wanted:
        raise MeasureError(f"the offset bench's columns are {' '.join(names[:6])} ..., not time and each sample's "
                           "input and decision")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise MeasureError(f"line {number} of the offset bench's file holds {len(fields)} fields, not "
                               f"{len(wanted)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number} of the offset bench's file holds a field that is no number") from None
        if not all(math.isfinite(field) for field in row):
            raise MeasureError(f"line {number} of the offset bench's file holds {line.strip()[:60]}")
        rows.append(row)
    times = [row[0] for row in rows]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the offset bench's times do not rise from line to line")
    return times, {index: ([row[2 * index - 1] for row in rows], [row[2 * index] for row in rows])
                   for index in range(1, samples + 1)}


def at(times, column, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"the offset bench's file ends at {times[-1]:g} s, before the read at {moment:g} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return column[index - 1] + share * (column[index] - column[index - 1])
    return column[-1]


def read_times(record, decisions=SEARCHES + RAMP_COUNT):
    conditions = record["conditions"]
    period = (conditions["reset_ns"] + WINDOW_NS["offset"]) * 1e-9
    late = (conditions["reset_ns"] + WINDOW_NS["offset"] - UPDATE_NS - SLOPE_NS - GAP_NS - READ_NS) * 1e-9
    return [index * period + late for index in range(decisions)]


def decisions_of(times, inputs, outputs, moments, vdd):
    """Each decision as (input in mV, True for high); an output between the two bands fails as undecided."""
    found = []
    for index, moment in enumerate(moments):
        difference = at(times, outputs, moment)
        if difference >= DECIDED * vdd:
            high = True
        elif difference <= -DECIDED * vdd:
            high = False
        else:
            raise Undecided(f"decision {index + 1} left OUTP - OUTN at {difference:.3f} V")
        found.append((at(times, inputs, moment) * 1e3, high))
    return found


def turning_point(decisions, most_flips=MOST_FLIPS):
    """The input (mV) at which the decisions turn from low to high: halfway between the highest input that
    decided low and the lowest that decided high. A sample that never turns, or whose decisions sorted by input
    change sign more than most_flips times, fails."""
    if not decisions:
        raise MeasureError("no decisions to read")
    ordered = sorted(decisions)
    highs = [level for level, high in ordered if high]
    lows = [level for level, high in ordered if not high]
    if not highs or not lows:
        side = "high" if highs else "low"
        raise MeasureError(f"every decision from {ordered[0][0]:+.4f} to {ordered[-1][0]:+.4f} mV read {side}, so the "
                           "offset lies outside the range searched")
    flips = sum(1 for first, second in zip(ordered, ordered[1:]) if first[1] != second[1])
    if flips > most_flips:
        raise Undecided(f"the decisions change sign {flips} times along the input, more than {most_flips}")
    return (max(lows) + min(highs)) / 2


def offsets(text, record, first_sample=1):
    """Each sample's offset in mV from the offset bench's file."""
    times, columns = read_columns(text)
    moments = read_times(record)
    found = {}
    for index, (inputs, outputs) in columns.items():
        sample = first_sample + index - 1
        try:
            found[sample] = turning_point(decisions_of(times, inputs, outputs, moments, record["conditions"]["vdd"]))
        except MeasureError as error:
            raise type(error)(f"offset sample {sample}: {error}") from None
    return found


def offset_run(record, netlists, seed):
    kept = {}

    def keep(folder):
        path = Path(folder) / "offset.txt"
        try:
            kept["text"] = path.read_text()
        except OSError as error:
            raise MeasureError(f"the offset bench wrote no {path.name}: {error.strerror}") from None
        return ""

    run(deck("offset", record, netlists, seed=seed), "offset", after=keep)
    return offsets(kept["text"], record, first_sample=(seed - 1) * SAMPLES + 1)


def statistics_of(found):
    if len(found) < 2:
        raise MeasureError(f"{len(found)} offset samples, too few for a sigma")
    values_ = list(found.values())
    return statistics.mean(values_), statistics.stdev(values_)


# all benches

def measure(record, netlists, workers=2, say=None):
    """Every bench of the comparator, at most `workers` ngspice runs at once, each in a folder of its own. Returns
    the figures and each bench's run time in seconds."""
    jobs = {f"offset seed {seed}": (offset_run, (record, netlists, seed)) for seed in SEEDS}
    jobs.update({f"decision {name}": (decision, (record, netlists, name)) for name in eq.CORNERS})
    jobs["energy"] = (energy, (record, netlists))
    jobs["capacitance"] = (capacitance, (record, netlists))

    def timed(label):
        function, arguments = jobs[label]
        start = time.monotonic()
        found = function(*arguments)
        if say:
            say(f"  {label}: {time.monotonic() - start:.1f} s")
        return found, time.monotonic() - start

    with ThreadPoolExecutor(max(1, int(workers))) as pool:
        futures = {label: pool.submit(timed, label) for label in jobs}
        results = {label: future.result() for label, future in futures.items()}
    samples = {}
    for seed in SEEDS:
        samples.update(results[f"offset seed {seed}"][0])
    mean, sigma = statistics_of(samples)
    return ({"offsets_mv": samples, "offset_mean_mv": mean, "offset_sigma_mv": sigma,
             "decision_ns": {name: results[f"decision {name}"][0] for name in eq.CORNERS},
             "energy_fj": results["energy"][0], "input_ff": results["capacitance"][0]},
            {label: found[1] for label, found in results.items()})


# comparison

def positive(measured, predicted):
    for name, figure in (("measured", measured), ("predicted", predicted)):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure) or figure <= 0:
            raise ValueError(f"the {name} figure must be a positive number, not {figure!r}")


def ratio_within(measured, predicted, factor):
    positive(measured, predicted)
    return 1 / factor <= measured / predicted <= factor


def share_within(measured, predicted, tolerance):
    positive(measured, predicted)
    return abs(measured / predicted - 1) <= tolerance


def row(figure, corner, predicted, measured, unit, state):
    """One line of the table, with the ratio predicted / measured as tisko compare prints it."""
    ratio = predicted / measured if measured else float("nan")
    return f"{figure:22s} {corner:8s} {predicted:10.4g} {measured:10.4g} {unit:3s} {ratio:6.3f}  {state}"


def judge(record, predicted, measured):
    """Table lines and failures of every comparison."""
    conditions = record["conditions"]
    lines = [f"{LABEL[0]:22s} {LABEL[1]:8s} {LABEL[2]:>10s} {LABEL[3]:>10s} {'':3s} {LABEL[4]:>6s}  {LABEL[5]}"]
    failures = []

    def compare(figure, corner, expected, found, unit, inside, limit):
        state = "ok" if inside else "FAIL"
        lines.append(row(figure, corner, expected, found, unit, f"{state} ({limit})"))
        if not inside:
            failures.append(f"{figure} at {corner}: {found:.4g} {unit} measured against {expected:.4g} {unit} "
                            f"predicted, past {limit}")

    count = len(measured["offsets_mv"])
    compare("offset sigma", "tt_room", predicted["offset"]["sigma_mv"], measured["offset_sigma_mv"], "mV",
            ratio_within(measured["offset_sigma_mv"], predicted["offset"]["sigma_mv"], OFFSET_FACTOR),
            f"a factor of {OFFSET_FACTOR:g}, {count} samples")
    mean, limit = measured["offset_mean_mv"], record["budget"]["mean_mv"]
    inside = abs(mean) <= limit
    lines.append(f"{'offset mean':22s} {'tt_room':8s} {'':>10s} {mean:+10.4g} mV  {'':6s}  "
                 f"{'ok' if inside else 'FAIL'} (|mean| at most {limit:g} mV)")
    if not inside:
        failures.append(f"offset mean: {mean:+.4g} mV over {count} samples, past the budget of {limit:g} mV")

    for name in eq.CORNERS:
        expected = predicted["decision_ns"][name]
        found = measured["decision_ns"][name]["positive_ns"]
        if name in COMPARED_CORNERS:
            compare("decision time", name, expected, found, "ns", share_within(found, expected, DECISION_TOLERANCE),
                    f"{DECISION_TOLERANCE:.0%}")
        else:
            lines.append(row("decision time", name, expected, found, "ns", "printed"))
    # decision_ns is stated at ss and -40 C, but ss and 125 C decides later, so every corner is held to it
    slowest = max(eq.CORNERS, key=lambda name: max(measured["decision_ns"][name].values()))
    late = max(measured["decision_ns"][slowest].values())
    inside = late <= conditions["decision_ns"]
    lines.append(f"{'decision, both signs':22s} {slowest:8s} {'':>10s} {late:10.4g} ns  {'':6s}  "
                 f"{'ok' if inside else 'FAIL'} (slowest of the 15 corners, at most decision_ns = "
                 f"{conditions['decision_ns']:g} ns)")
    if not inside:
        failures.append(f"decision at {slowest}: {late:.4g} ns, more than decision_ns = {conditions['decision_ns']:g} "
                        "ns")

    compare("energy per decision", "tt_room", predicted["energy"]["decision_fj"], measured["energy_fj"], "fJ",
            ratio_within(measured["energy_fj"], predicted["energy"]["decision_fj"], ENERGY_FACTOR),
            f"a factor of {ENERGY_FACTOR:g}")
    compare("input capacitance", "tt_room", predicted["capacitance"]["input_ff"], measured["input_ff"], "fF",
            share_within(measured["input_ff"], predicted["capacitance"]["input_ff"], CAPACITANCE_TOLERANCE),
            f"{CAPACITANCE_TOLERANCE:.0%}")
    return lines, failures


def compare(record_path, predicted_path, netlists, workers=2, say=None):
    """(table lines, failures, measured figures) of the comparator's benches against its predictions."""
    record = load_record(record_path)
    predicted = load_predicted(predicted_path)
    measured, _ = measure(record, netlists, workers, say)
    lines, failures = judge(record, predicted, measured)
    offsets_ = measured["offsets_mv"]
    lines.append(f"offset samples (mV): {' '.join(f'{offsets_[key]:+.3f}' for key in sorted(offsets_))}")
    lines.append(f"offset: mean {measured['offset_mean_mv']:+.4f} mV, sigma {measured['offset_sigma_mv']:.4f} mV over "
                 f"{len(offsets_)} samples (a sigma from 40 samples spreads by about 11 %)")
    return lines, failures, measured


def input_ff(measured):
    """The measured input capacitance in reset (fF), for the CDAC's top-plate total."""
    found = measured.get("input_ff") if isinstance(measured, dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise MeasureError(f"the comparator's measured input capacitance must be a positive number, not {found!r}")
    return float(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisko.comparator",
                                     description="the comparator's benches against the predictions of tisko size")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--predicted", default=str(PREDICTED))
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of comparator.spice")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        lines, failures, _ = compare(arguments.record, arguments.predicted, arguments.netlists, arguments.workers,
                                     say=lambda text: print(text, flush=True))
    except (ValueError, RuntimeError) as error:
        print(f"python -m tisko.comparator: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"python -m tisko.comparator: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
