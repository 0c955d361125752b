"""Offset sigma of the VTC at the residue, predicted from its contributors, and the runs that check it."""
import argparse
import hashlib
import math
import shlex
import sys
import tempfile
from pathlib import Path

from tisko import netlist, offset, record
from tisko.sizing import stages, switches
from tisko.sizing.operating import Devices, PredictionError, mirror_point, number, rss
from tisko.sizing.runs import CONTRIBUTORS, nominal, sensitivity
from tisko.tables import FOLDER

MEASURED = ("swing_p_mv", "swing_n_mv", "slope_mv_per_ns", "time_gain_ps_per_mv", "first_ns", "second_ns", "gates_ns")


# prediction

def predict(design, measured, folder=FOLDER, efficacy=True, process="tt", temp=27.0):
    """Each contributor's offset sigma in mV at the residue and their root sum of squares at one corner (tt and
    27 C unless given), from the design record, the device tables and the figures of a nominal run at that
    corner. S-node errors are referred to the residue by alpha = G s, the ramp capacitance is C_S = I_D / s.
    efficacy is stages.analyse()'s."""
    conditions = design.get("conditions", {})
    vdd, vcm = number(conditions, "vdd", "[conditions]"), number(conditions, "vcm", "[conditions]")
    current_ua = number(design.get("budget", {}), "discharge_current_ua", "[budget]")
    pedestal_mv = number(design.get("constant", {}), "pedestal_residue_mv", "[constant]")
    for key in MEASURED:
        number(measured, key, "the nominal run's")
    gain, slope = measured["time_gain_ps_per_mv"], measured["slope_mv_per_ns"]
    alpha = gain * slope / 1e3
    node_ff = current_ua / slope * 1e3
    start_ns, rst_ns = (number(conditions, key, "[conditions]") for key in ("start_ns", "rst_ns"))
    parts = Devices(design, folder, process, temp)
    found = {}

    # discharge source, its drain held by the steering switch; the ramp slope also sets stage one's delay
    mirror = mirror_point(parts, vdd, vcm, current_ua)
    drain, gm_id = mirror["drain"], mirror["output"]["gm_id"]
    sigma_vt, sigma_beta = parts.sigmas("nfet_01v8", "discharge")
    relative = math.hypot(gm_id * sigma_vt / 1e3, sigma_beta)
    swing = (measured["swing_p_mv"] + measured["swing_n_mv"]) / 2 + slope * measured["first_ns"] / 2
    found["discharge"] = swing * math.sqrt(2) * relative / alpha

    # capacitors
    terms = [vdd * 1e3 * parts.value(name) / node_ff * parts.mim(name) / alpha
             for name in ("level_shift_p", "level_shift_n", "pedestal")]
    terms.append(pedestal_mv * alpha * parts.mim("sample") / math.sqrt(2))
    found["capacitors"] = rss(*terms)

    # sampling switches and their dummies
    charges = []
    for device, name, vgs, vsb in (("nfet_01v8", "sample_n", vdd - vcm, vcm), ("pfet_01v8", "sample_p", vcm, vdd - vcm)):
        count = parts.part(name)["fingers"]
        for fingers in (count, count // 2):
            if fingers:
                charges.append(parts.channel(device, name, vgs, vsb, fingers) * parts.sigmas(device, name, fingers)[0])
    found["sampling"] = math.sqrt(2) * rss(*charges) / node_ff / alpha

    # steering pair, through the charge parked on the drain node of the source
    found["steering"] = switches.steer_share(parts, mirror, vdd, node_ff, alpha)

    # reset switches: their channel charge, left on S in the share that charge sharing does not overwrite, and
    # the spread of how far S is short of VCM when RST ends, from the lowest S at the end of START
    charges = [parts.channel(device, name, vgs, vsb) * parts.sigmas(device, name)[0]
               for device, name, vgs, vsb in (("nfet_01v8", "reset_n", vdd - vcm, vcm),
                                              ("pfet_01v8", "reset_p", vcm, vdd - vcm))]
    injection = math.sqrt(2) * (1 - alpha) * rss(*charges) / node_ff / alpha
    phase = switches.reset_phase(slope, measured["swing_n_mv"], node_ff, parts.value("coupling_first"), start_ns, rst_ns)
    _, shortfall = switches.reset_share(parts, vdd, vcm, **phase)
    found["reset"] = math.hypot(injection, shortfall)

    # auto-zero switches: stage one's through CC1, stage two's through CC2 and stage one's gain
    first = parts.inverter("detector_n", "detector_p", vdd)
    second = parts.inverter("second_n", "second_p", vdd)
    terms = []
    for stage, coupling, divisor in ((first, "coupling_first", 1.0), (second, "coupling_second", first["gain"])):
        level = stage["threshold"]
        charges = [parts.channel(device, name, vgs, vsb) * parts.sigmas(device, name)[0]
                   for device, name, vgs, vsb in (("nfet_01v8", "zero_n", vdd - level, level),
                                                  ("pfet_01v8", "zero_p", level, vdd - level))]
        terms.append(rss(*charges) / parts.value(coupling) / divisor / alpha)
    found["auto_zero"] = math.sqrt(2) * rss(*terms)

    # detector stages and output gates, from the large-signal model of their edges with each device shifted
    detector = stages.analyse(design, process, temp, slope=slope, lifts=(measured["swing_p_mv"], measured["swing_n_mv"]), gain=gain,
                              folder=folder, efficacy=efficacy)
    for key in ("detector_first", "detector_second", "output_gates"):
        found[key] = detector["offset_mv"][key]
    parts.notes.update({f"stage model {index}": note for index, note in enumerate(detector["notes"])})

    return {"contributors": found, "total_mv": rss(*found.values()), "alpha": alpha, "node_ff": node_ff,
            "notes": sorted(parts.notes.values())}


def within(measured, predicted, factor=1.4):
    """Whether a measured sigma is within a factor of the predicted one, either way."""
    for name, value in (("measured", measured), ("predicted", predicted)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise PredictionError(f"the {name} sigma must be a positive number, not {value!r}")
    return 1 / factor <= measured / predicted <= factor


# mismatch samples kept outside CI

SEED_KEYS = ("record_sha256", "first_seed", "samples", "mean_mv", "sigma_mv")


def record_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_seeds(path, command, digest, first, count, statistics):
    lines = [f"# generated by `{command}`, do not edit",
             f'record_sha256 = "{digest}"',
             f"first_seed = {first}",
             f"samples = {count}",
             f"mean_mv = {statistics['mean']:.4f}",
             f"sigma_mv = {statistics['sigma']:.4f}"]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m tisko.sizing.offset",
                                     description="offset sigma of the VTC predicted from its contributors, against ngspice")
    parser.add_argument("--record", default=str(record.DEFAULT))
    parser.add_argument("--sensitivity", action="store_true", help="also shift each device group by one sigma")
    parser.add_argument("--samples", type=int, default=0,
                        help="also run SAMPLES seeds of the mc bench from --first-seed")
    parser.add_argument("--first-seed", type=int, default=1, metavar="N")
    parser.add_argument("--seeds-out", metavar="FILE", help="write the samples' mean and sigma to FILE")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.first_seed < 1:
        parser.error("--first-seed must be at least 1")
    if arguments.samples and arguments.samples < 2:
        parser.error("--samples needs at least 2 for a sigma")
    if arguments.seeds_out and not arguments.samples:
        parser.error("--seeds-out needs --samples")
    # hash the bytes before the runs, so that a record rewritten meanwhile is not credited with these samples
    digest = record_digest(arguments.record)
    design = record.load(arguments.record)
    with tempfile.TemporaryDirectory() as netlists:
        netlist.write(design, netlists)
        measured = nominal(netlists, design)
        predicted = predict(design, measured)
        checked = sensitivity(netlists, design, workers=arguments.workers) if arguments.sensitivity else {}
        if arguments.samples:
            found = offset.samples(netlists, arguments.samples, workers=arguments.workers, first=arguments.first_seed)
            statistics = offset.statistics(found)
    for key, value in measured.items():
        print(f"{key} = {value:.6g}")
    print(f"alpha = {predicted['alpha']:.4g}")
    print(f"node_ff = {predicted['node_ff']:.4g}")
    total = predicted["total_mv"]
    for name in CONTRIBUTORS:
        sigma = predicted["contributors"][name]
        line = f"{name}_mv = {sigma:.4g}  ({100 * sigma ** 2 / total ** 2:.1f} % of the variance)"
        if name in checked:
            line += f"  shifted {checked[name]['sigma_mv']:.4g}"
        print(line)
    print(f"total_mv = {total:.4g}")
    if checked:
        print(f"shifted_total_mv = {rss(*(entry['sigma_mv'] for entry in checked.values())):.4g}")
        for name, entry in checked.items():
            print("* " + name + ": " + ", ".join(f"{label} {change:+.4f}" for label, change in entry["groups"].items()))
    if arguments.samples:
        print(f"samples = {arguments.samples} (seeds {arguments.first_seed} to "
              f"{arguments.first_seed + arguments.samples - 1})")
        print(f"mean_mv = {statistics['mean']:.4g}")
        print(f"sigma_mv = {statistics['sigma']:.4g}")
    for note in predicted["notes"]:
        print(f"* {note}")
    if arguments.seeds_out:
        command = "python -m tisko.sizing.offset " + shlex.join(argv)
        path = write_seeds(arguments.seeds_out, command, digest, arguments.first_seed, arguments.samples, statistics)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
