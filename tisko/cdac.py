"""Netlist, benches and comparison of the coarse CDAC, one side.

| Port | Use |
|---|---|
| TOP | top plate of every unit, to the comparator and the VTC |
| VIN | input of this side, tracked while SAMPLE is high (SAMPLE_B low) |
| VREFP, VCM, VREFN | references; the termination unit's bottom plate is on VCM |
| SAMPLE, SAMPLE_B | sampling switch |
| REFP_B{k} | low: the bottom plate of C_k on VREFP |
| REFN{k} | high: the bottom plate of C_k on VREFN |
| MID{k}, MID_B{k} | high and low: the bottom plate of C_k on VCM |
| VDD, VSS | supply and bulks |

The four controls of C_1 (64 units) come first, those of C_7 (one unit) last."""
import argparse
import math
import statistics
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tisko import netlist as vtc_netlist
from tisko import pdk
from tisko.checks import vtc as vtc_checks
from tisko.checks.spice import MeasureError, run, values
from tisko.sizing import cdac as sizing
from tisko.sizing.cdac import RecordError, capacitors, load_record  # noqa: F401 (the CLI reads records here)

RECORD = Path("designs/cdac.toml")
PREDICTED = Path("build/size/cdac_predicted.toml")
NETLISTS = Path("build/netlist")
SAMPLES = 40
# capacitors that the decks of benches/cdac/ drive
BENCH_BITS = 7
# pairs in benches/cdac/dnl.sp, which runs once a seed
PAIRS = 8
SEED = 1
CAPACITANCE_TOLERANCE = 0.03
NOISE_TOLERANCE = 0.10
# sigma of 40 samples spreads by about 11 %, so 1.4 is about three spreads
DNL_FACTOR = 1.4
SETTLING_FACTOR = 1.5
TRACKING_FACTOR = 1.5
# the injection step within a quarter of the bench's, or within 1 mV where that is more
INJECTION_SHARE = 0.25
INJECTION_FLOOR_MV = 1.0


def ports(bits=7):
    controls = [name for index in range(1, bits + 1)
                for name in (f"REFP_B{index}", f"REFN{index}", f"MID{index}", f"MID_B{index}")]
    return ["TOP", "VIN", "VREFP", "VCM", "VREFN", "SAMPLE", "SAMPLE_B", *controls, "VDD", "VSS"]


def netlist_lines(record):
    parts, unit = record["transistor"], record["unit"]
    lines = ["* bootstrapped sampling switch"]
    for name, device, drain, gate, source, bulk in sizing.SWITCH_PARTS:
        lines += vtc_netlist.plain(f"MS_{name}_", device[0] + "fet", drain, gate, source, bulk, parts[name])
    lines.append(vtc_netlist.capacitor("CBOOST", "BOOST_TOP", "BOOST_BOTTOM", record["boost"]))
    for index, name in enumerate(capacitors(record["conditions"]["bits"]), start=1):
        bottom = f"B{index}"
        lines.append(f"* C_{index}, {record['units'][name]} units")
        lines += [vtc_netlist.capacitor(f"C{index}U{count}", "TOP", bottom, unit)
                  for count in range(record["units"][name])]
        for prefix, kind, gate, source, bulk, part in (("MP", "pfet", "REFP_B", "VREFP", "VDD", "refp"),
                                                       ("MN", "nfet", "REFN", "VREFN", "VSS", "refn"),
                                                       ("MMN", "nfet", "MID", "VCM", "VSS", "mid_n"),
                                                       ("MMP", "pfet", "MID_B", "VCM", "VDD", "mid_p")):
            lines += vtc_netlist.plain(f"{prefix}{index}_", kind, bottom, f"{gate}{index}", source, bulk,
                                       parts[f"{part}_{index}"])
    lines.append("* termination unit")
    lines += [vtc_netlist.capacitor(f"CTU{count}", "TOP", "VCM", unit)
              for count in range(record["units"]["termination"])]
    return lines


def netlist_text(record):
    bits = record["conditions"]["bits"]
    return "\n".join(["* cdac, one side, written by tisko size from the CDAC's design record",
                      f".subckt cdac {' '.join(ports(bits))}", *netlist_lines(record), ".ends cdac", ""])


def write(record, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cdac.spice"
    path.write_text(netlist_text(record))
    return path


# benches

class CompareError(ValueError):
    pass


def deck(name, netlist, process, temp, params, seed=None, vdd=1.8):
    """A bench deck of benches/cdac/ with the kit at a corner (its _mm section and a seed for a mismatch run),
    the netlist included and the parameters set after the deck's own."""
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise MeasureError(f"a mismatch seed is a whole number from 1 (ngspice takes 0 as no seed), not {seed!r}")
    models = [f".lib {pdk.model_library()} {process}"] if seed is None else \
        [f".lib {pdk.model_library()} {process}_mm", f".option seed={seed}"]
    head = [*models, f".param vdd={vdd:g}", f".temp {temp:g}", f".include {Path(netlist).resolve()}"]
    return vtc_checks.assemble(f"cdac/{name}", head, params)


def levels(record, predicted):
    """The references that absorb the top plate's attenuation, as the predictions assume."""
    vcm, span = record["conditions"]["vcm"], predicted["reference_span_v"]
    return {"vcm": vcm, "vrefp": round(vcm + span / 2, 6), "vrefn": round(vcm - span / 2, 6)}


def names_of(name):
    """The figures that a run prints."""
    if name.startswith("dnl"):
        return [f"step_{index}" for index in range(1, PAIRS + 1)]
    return {"capacitance": ["top_plate_ff"], "noise": ["top_noise_uv", "sampled_noise_uv"], "settling": ["settling_mv", "step_mv"],
            "tracking": ["tracking_error_mv", "tracking_step_mv"],
            "injection": ["injection_low_mv", "injection_mv", "injection_high_mv", "boost_v"]}[name]


def read(name, output):
    return values(output, names_of(name))


def runs(record, predicted, netlist):
    """(run name, deck text) of every bench run: the DNL deck once at tt and once a seed at tt_mm."""
    common = levels(record, predicted)
    load = {"load_ff": round(predicted["comparator_input_ff"] + predicted["wiring_ff"], 4)}
    temp, vdd = predicted["noise_temp"], record["conditions"]["vdd"]
    settle = {**common, **load, "settle_ns": record["timing"]["settle_ns"]}
    ends = {"low_v": predicted["input_low_v"], "high_v": predicted["input_high_v"]}
    track = {**common, **load, **ends, "track_ns": record["timing"]["track_ns"]}
    found = [("tracking", deck("tracking", netlist, "ss", -40, track, vdd=vdd)),
             ("injection", deck("injection", netlist, "tt", 27, {**common, **load, **ends}, vdd=vdd)),
             ("capacitance", deck("capacitance", netlist, "tt", 27, common, vdd=vdd)),
             ("noise", deck("noise", netlist, "tt", temp, {**common, **load, "boost_v": predicted["boost_v"],
                                                           "unit_ff": record["unit"]["value_ff"]}, vdd=vdd)),
             ("settling", deck("settling", netlist, "ss", -40, settle, vdd=vdd)),
             ("dnl_nominal", deck("dnl", netlist, "tt", 27, {**common, **load}, vdd=vdd))]
    found += [(f"dnl_seed{seed}", deck("dnl", netlist, "tt", 27, {**common, **load}, seed=seed, vdd=vdd))
              for seed in range(SEED, SEED + SAMPLES // PAIRS)]
    return found


def measure(record, predicted, netlists, workers=2, folder=None, say=None):
    """Every bench run in a folder of its own, at most `workers` ngspice processes at once. Returns the figures
    and the seconds each run took."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise MeasureError(f"workers must be a whole number from 1, not {workers!r}")
    if record["conditions"]["bits"] != BENCH_BITS:
        raise MeasureError(f"the benches drive {BENCH_BITS} capacitors, the record has {record['conditions']['bits']}")
    netlist = Path(netlists) / "cdac.spice"
    if not netlist.is_file():
        raise MeasureError(f"there is no CDAC netlist {netlist}; write it with `tisko netlist`")
    planned = runs(record, predicted, netlist)

    def one(entry, root):
        name, text = entry
        start = time.monotonic()
        found = read(name, run(text, name, folder=Path(root) / name))
        if say:
            say(f"  {name} done in {time.monotonic() - start:.1f} s")
        return name, found, time.monotonic() - start

    with tempfile.TemporaryDirectory(prefix="tisko-cdac-") as temporary:
        root = folder or temporary
        with ThreadPoolExecutor(workers) as pool:
            results = list(pool.map(lambda entry: one(entry, root), planned))
    found = {name: figures for name, figures, _ in results}
    seconds = {name: elapsed for name, _, elapsed in results}
    return figures_of(found, record), seconds


def figures_of(found, record):
    """The bench figures from the runs' values: the DNL of every sample against the nominal step, in fine LSB."""
    lsb = record["conditions"]["lsb_mv"]
    nominal = list(found["dnl_nominal"].values())
    step = statistics.fmean(nominal)
    # the tt section has no mismatch, so its pairs must agree to rounding
    if max(nominal) - min(nominal) > 1e-6 * abs(step) + 1e-9:
        raise MeasureError(f"the nominal DNL run's pairs differ ({min(nominal):.6f} to {max(nominal):.6f} mV), so tt "
                           "is not free of mismatch")
    samples = [value for name in sorted(name for name in found if name.startswith("dnl_seed"))
               for value in found[name].values()]
    if len(samples) < 2:
        raise MeasureError(f"{len(samples)} DNL samples, too few for a sigma")
    dnl = [(value - step) / lsb for value in samples]
    return {"top_plate_ff": found["capacitance"]["top_plate_ff"], "top_noise_uv": found["noise"]["top_noise_uv"],
            "sampled_noise_uv": found["noise"]["sampled_noise_uv"],
            "settling_mv": found["settling"]["settling_mv"], "settling_step_mv": found["settling"]["step_mv"],
            "nominal_step_mv": step, "dnl_lsb": dnl, "dnl_mean_lsb": statistics.fmean(dnl),
            "dnl_sigma_lsb": statistics.stdev(dnl), **found["tracking"], **found["injection"]}


# comparison

def ratio_line(figure, where, predicted, measured, unit, ratio, state):
    return f"{figure:16s} {where:10s} {predicted:>12.4f} {measured:>12.4f} {unit:5s} {ratio:>7s}  {state}"


def judged(figure, where, predicted, measured, unit, inside, limit):
    """(line, failure or None) of one figure; a measured figure at or below zero is a failure, never a pass."""
    if not (math.isfinite(measured) and measured > 0):
        return (ratio_line(figure, where, predicted, measured, unit, "--", "FAIL"),
                f"{figure}: the bench gave {measured!r} {unit}, not a positive number")
    ratio = predicted / measured
    if inside(ratio):
        return ratio_line(figure, where, predicted, measured, unit, f"{ratio:.3f}", "ok"), None
    return (ratio_line(figure, where, predicted, measured, unit, f"{ratio:.3f}", "FAIL"),
            f"{figure}: predicted {predicted:.4g} {unit} against {measured:.4g} {unit} from the bench, past {limit}")


def judged_step(figure, where, predicted, measured):
    """(line, failure or None) of a signed step in mV, held within INJECTION_SHARE of the bench's or the floor."""
    if not math.isfinite(measured):
        return (ratio_line(figure, where, predicted, measured, "mV", "--", "FAIL"),
                f"{figure}: the bench gave {measured!r} mV, not a number")
    allowed = max(INJECTION_SHARE * abs(measured), INJECTION_FLOOR_MV)
    ratio = f"{predicted / measured:.3f}" if measured else "--"
    if abs(predicted - measured) <= allowed:
        return ratio_line(figure, where, predicted, measured, "mV", ratio, "ok"), None
    return (ratio_line(figure, where, predicted, measured, "mV", ratio, "FAIL"),
            f"{figure}: predicted {predicted:.4g} mV against {measured:.4g} mV from the bench, more than "
            f"{allowed:.3g} mV apart ({INJECTION_SHARE:.0%} or {INJECTION_FLOOR_MV:g} mV)")


def judge(measured, predicted, comparator_input_ff_measured=None):
    """Table lines and failures of the seven comparisons."""
    lines = [f"{'figure':16s} {'corner':10s} {'predicted':>12s} {'measured':>12s} {'unit':5s} {'ratio':>7s}"]
    failures = []

    if comparator_input_ff_measured is None:
        comparator, source = predicted["comparator_input_ff"], "the comparator's predicted input"
    else:
        comparator, source = comparator_input_ff_measured, "the comparator's measured input"
    total = measured["top_plate_ff"] + comparator + predicted["wiring_ff"]
    rows = [("top plate", "tt_room", predicted["top_plate_ff"], total, "fF",
             lambda ratio: abs(ratio - 1) <= CAPACITANCE_TOLERANCE, f"+-{CAPACITANCE_TOLERANCE:.0%}"),
            ("noise sampled", f"tt {predicted['noise_temp']:g} C", predicted["noise_uv"],
             measured["sampled_noise_uv"], "uV", lambda ratio: abs(ratio - 1) <= NOISE_TOLERANCE,
             f"+-{NOISE_TOLERANCE:.0%}"),
            ("noise tracking", f"tt {predicted['noise_temp']:g} C", predicted["track_noise_uv"],
             measured["top_noise_uv"], "uV", lambda ratio: abs(ratio - 1) <= NOISE_TOLERANCE,
             f"+-{NOISE_TOLERANCE:.0%}"),
            ("DNL sigma", f"tt {SAMPLES}", predicted["dnl_sigma_lsb"], measured["dnl_sigma_lsb"], "LSB",
             lambda ratio: 1 / DNL_FACTOR <= ratio <= DNL_FACTOR, f"a factor of {DNL_FACTOR:g}"),
            ("settling", "ss_cold", predicted["settling_mv"], measured["settling_mv"], "mV",
             lambda ratio: 1 / SETTLING_FACTOR <= ratio <= SETTLING_FACTOR, f"a factor of {SETTLING_FACTOR:g}"),
            ("tracking", "ss_cold", predicted["tracking_error_mv"], measured["tracking_error_mv"], "mV",
             lambda ratio: 1 / TRACKING_FACTOR <= ratio <= TRACKING_FACTOR, f"a factor of {TRACKING_FACTOR:g}")]
    for figure, where, expected, found, unit, inside, limit in rows:
        line, failure = judged(figure, where, expected, found, unit, inside, limit)
        lines.append(line)
        if failure:
            failures.append(failure)
        if figure == "top plate":
            lines.append(f"{'':16s} bench {measured['top_plate_ff']:.1f} fF + {source} {comparator:g} fF + the "
                         f"wiring assumed {predicted['wiring_ff']:g} fF")
        if figure == "noise sampled":
            lines.append(f"{'':16s} the charge held as SAMPLE falls over C_top (kT/C_top), a side; "
                         f"{predicted['noise_diff_uv']:.1f} uV differential predicted")
        if figure == "noise tracking":
            lines.append(f"{'':16s} the top plate's own voltage while it tracks, which moves with the bottom plates' "
                         "switches and is not what is held")
        if figure == "DNL sigma":
            spread = 1 / math.sqrt(2 * (len(measured["dnl_lsb"]) - 1))
            lines.append(f"{'':16s} {len(measured['dnl_lsb'])} samples, mean {measured['dnl_mean_lsb']:+.4f} LSB, "
                         f"3 sigma {3 * measured['dnl_sigma_lsb']:.4f} LSB; a sigma of {len(measured['dnl_lsb'])} "
                         f"samples spreads by about {spread:.0%}")
        if figure == "tracking":
            lines.append(f"{'':16s} of a {measured['tracking_step_mv']:.1f} mV step from {predicted['input_low_v']:g} V, "
                         f"tau predicted {predicted['tracking_tau_ns']:.3f} ns at its worst input")
        if figure == "settling":
            fits = "fits" if measured["settling_mv"] <= predicted["settling_budget_mv"] else "does NOT fit"
            lines.append(f"{'':16s} of a {measured['settling_step_mv']:.1f} mV step; {fits} the comparator's budget of "
                         f"{predicted['settling_budget_mv']:g} mV")
    line, failure = judged_step("injection", "tt_room", predicted["injection_mv"], measured["injection_mv"])
    lines.append(line)
    if failure:
        failures.append(failure)
    spread = [measured["injection_low_mv"], measured["injection_mv"], measured["injection_high_mv"]]
    lines.append(f"{'':16s} at VCM; at {predicted['input_low_v']:g} and {predicted['input_high_v']:g} V predicted "
                 f"{predicted['injection_low_mv']:.3f} and {predicted['injection_high_mv']:.3f} mV, bench "
                 f"{measured['injection_low_mv']:.3f} and {measured['injection_high_mv']:.3f} mV; spread predicted "
                 f"{predicted['injection_spread_mv']:.3f} mV, bench {max(spread) - min(spread):.3f} mV (printed)")
    lines.append(f"{'':16s} boost at VCM predicted {predicted['boost_v']:.3f} V, bench {measured['boost_v']:.3f} V "
                 "(printed)")
    lines.append("DNL of each sample, LSB: " + " ".join(f"{value:+.3f}" for value in measured["dnl_lsb"]))
    return lines, failures


def compare(record_path, predicted_path, netlists, workers=2, comparator_input_ff_measured=None, say=None):
    """(lines, failures) of the CDAC's benches against tisko size's predictions. Every file is read and checked
    before ngspice starts."""
    record = load_record(record_path)
    predicted = sizing.load_predicted(predicted_path)
    if comparator_input_ff_measured is not None:
        value = comparator_input_ff_measured
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CompareError(f"the comparator's measured input must be a positive number of fF, not {value!r}")
    measured, seconds = measure(record, predicted, netlists, workers, say=say)
    lines, failures = judge(measured, predicted, comparator_input_ff_measured)
    lines.append("bench run times, s: " + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items()))
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tisko.cdac",
                                     description="the CDAC's benches against the predictions of tisko size")
    parser.add_argument("--record", default=str(RECORD), help=f"design record (default: {RECORD})")
    parser.add_argument("--predicted", default=str(PREDICTED), help=f"predictions (default: {PREDICTED})")
    parser.add_argument("--netlists", default=str(NETLISTS), help=f"folder of cdac.spice (default: {NETLISTS})")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once (default: 2)")
    arguments = parser.parse_args(argv)
    try:
        lines, failures = compare(arguments.record, arguments.predicted, arguments.netlists, arguments.workers,
                                  say=lambda line: print(line, flush=True))
    except (RecordError, CompareError, MeasureError) as error:
        print(f"python -m tisko.cdac: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"python -m tisko.cdac: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    raise SystemExit(main())
