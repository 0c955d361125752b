"""Running the table decks in parallel and writing build/tables."""
import concurrent.futures
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from tisko import pdk
from tisko.tables import TableError, deck, grid, raw

QUANTITIES = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F", "vth": "V"}
AXES = {"lengths": "um", "widths": "um", "temperatures": "degC", "vsb": "V", "vds": "V", "vgs": "V"}
GENERATOR = ("deck.py", "grid.py", "raw.py", "build.py")
CONVENTIONS = (
    "Magnitudes for the pfet (V_GS, V_DS, V_SB, I_D). Each point is one finger, whose source and drain "
    "columns are both shared with a neighbour (AD = AS = 0.14 um * W), so figures of N fingers are N times "
    "these. I_D is the drain terminal current. C_gg, C_gs, C_gd and C_dd are seen at the terminals, as an AC "
    "drive of one terminal with the others held finds them: overlaps and the drain junction included, and "
    "the kit's source and drain resistances (rsh times nrs and nrd, series_ohm in this header) taken into "
    "account. C_gs and C_gd are the gate charge lost per volt raised at the source or drain. g_m, g_ds and g_mb "
    "are BSIM4's own, at the nodes inside those resistances. Arrays are indexed [length, width, temperature, "
    "vsb, vds, vgs].")
MISMATCH_CONVENTIONS = (
    "A_VT in mV um and A_beta in % um, pair convention: sigma(dV_T) = A_VT / sqrt(W L) for two devices of "
    "W by L. dbeta/beta of one instance is dI_D/I_D + (g_m/I_D) dV_T at the bias stated. The MIM "
    "coefficient is the kit's sw_mm_cmim, sigma(dC/C) of one capacitor times sqrt(area), and its pair value.")


def digest():
    """Hash of the files that make the tables; a change to any of them rebuilds them."""
    folder = Path(__file__).resolve().parent
    hasher = hashlib.sha256()
    for name in GENERATOR:
        hasher.update((folder / name).read_bytes())
    return hasher.hexdigest()[:16]


def kit():
    library = pdk.model_library()
    return {"kit": library.parents[2].name, "library": str(library)}


def ngspice(text, folder, start=""):
    """Run one deck in its own folder on one thread, with `start` as its .spiceinit; returns ({seconds,
    peak memory in kB, model loads}, log text)."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(start)
    start = time.monotonic()
    # model check warnings go to stderr unbuffered and would land inside the showmod lines of the log
    with open(folder / "ngspice.log", "w") as log, open(folder / "ngspice.err", "w") as err:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err,
                                       env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise TableError("ngspice is not on PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - start
    output = (folder / "ngspice.log").read_text(errors="replace")
    warnings = (folder / "ngspice.err").read_text(errors="replace")
    if process.returncode != 0:
        raise TableError(f"ngspice stopped with exit code {process.returncode} in {folder}; see ngspice.log and ngspice.err there")
    errors = [line for line in (output + "\n" + warnings).splitlines() if line.lower().startswith("error")]
    if errors:
        raise TableError(f"ngspice reported {len(errors)} errors in {folder}, the first: {errors[0]}")
    return {"seconds": round(seconds, 1), "peak_kb": usage.ru_maxrss, "loads": text.count("\n.lib ")}, output


def bins(log):
    """Model bin of each instance, from the showmod lines of the sweep deck's log."""
    return dict(re.findall(r"^\s*model\s+(x[np]\d+):(\S+)", log, re.M))


def constants(log):
    """Drain and source series resistance (ohm, rsh times nrd and nrs) and gate-bulk overlap (F) of each
    instance, from the sweep deck's log."""
    sheets = dict(re.findall(r"^\s*model\s+(x[np]\d+):\S+\s+lmin\s+\S+\s+rsh\s+(\S+)\s*$", log, re.M))
    printed = {(name, key): value for name, key, value in
               re.findall(r"^@m\.(x[np]\d+)\.\S+\[(\w+)\]\s*=\s*(\S+)\s*$", log, re.M)}
    found = {}
    for name, sheet in sheets.items():
        try:
            values = {"drain_ohm": float(sheet) * float(printed[(name, "nrd")]),
                      "source_ohm": float(sheet) * float(printed[(name, "nrs")]), "cgbo": float(printed[(name, "cgbo")])}
        except (KeyError, ValueError):
            raise TableError(f"the sweep log gives no readable rsh, {', '.join(deck.CONSTANT)} of {name}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values.values()):
            raise TableError(f"the sweep log gives {name} {values}")
        found[name] = values
    return found


def terminal(value, drain_ohm, source_ohm):
    """C_gg, C_gs, C_gd and C_dd at the terminals from BSIM4's capacitances at its internal drain and source
    nodes. ngspice puts rsh times nrd and nrs in series with them, and the channel current through those
    resistances moves the internal nodes against a terminal that is driven, by gm R_S / (1 + gm R_S) at the
    source in strong inversion. Left out, C_gg of a 0.42 um pfet at L 0.15 um reads 4 % high. The source
    junction is left out of C_dd, which it moves by 0.3 % at most (deep triode), to save a vector."""
    gm, gds, gmb = value["gm"], value["gds"], value["gmbs"]
    total = gm + gds + gmb
    denominator = 1 + total * source_ohm + gds * drain_ohm

    # gate charge against the gate, internal drain and internal source
    gate = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
    gate_drain = value["cgd"] - value["cgdo"]
    gate_source = value["cgs"] - value["cgso"]

    # internal node movement per volt at each terminal
    by_gate = (-drain_ohm * gm / denominator, source_ohm * gm / denominator)
    by_source = (drain_ohm * total / denominator, (1 + gds * drain_ohm) / denominator)
    by_drain = (1 - drain_ohm * gds / denominator, source_ohm * gds / denominator)

    # the drain charge also moves the channel current through the resistances
    drain_charge = (value["cdd"] + value["cgdo"] + value["capbd"]) * by_drain[0] + value["cds"] * by_drain[1]
    source_charge = value["csd"] * by_drain[0] + (value["css"] + value["cgso"]) * by_drain[1]
    return {"cgg": gate + gate_drain * by_gate[0] + gate_source * by_gate[1],
            "cgs": -(gate_drain * by_source[0] + gate_source * by_source[1]),
            "cgd": -(gate_drain * by_drain[0] + gate_source * by_drain[1]),
            "cdd": drain_charge * (1 - gds * drain_ohm / denominator) + total * source_ohm * source_charge / denominator}


def header(device, process, simulator, command, extra):
    return {**kit(), "device": device, "process": process, "simulator": simulator, "command": command, "commit": commit(),
            "made": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
            "generator": digest(), **extra}


def save(path, head, arrays):
    """Write an npz whole or not at all."""
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(head)), **arrays)
    os.replace(partial, path)


def expect(vectors, name, values, where):
    found = vectors.get(name)
    if found is None or found.shape != values.shape or not np.allclose(found, values, atol=1e-9):
        raise TableError(f"{where}: {name} does not run over the planned sweep")


def sweep_arrays(folder, fixed):
    """The sweep deck's raw files as {device: {quantity: array}}, each raw file removed once read.
    fixed holds constants() of each instance by its name."""
    geometries = deck.geometries()
    shape = (len(grid.LENGTHS), len(grid.WIDTHS), len(grid.TEMPERATURES), len(grid.VSB), len(grid.VDS), len(grid.VGS))
    arrays = {device: {name: np.empty(shape, np.float32) for name in QUANTITIES} for device in grid.DEVICES}
    simulator = None
    for temp_index in range(len(grid.TEMPERATURES)):
        for vsb_index, vsb in enumerate(grid.VSB):
            first = 0
            for part, (start, stop, step) in enumerate(grid.VDS_PARTS):
                vds = grid.axis(start, stop, step)
                path = folder / deck.raw_name(temp_index, vsb_index, part)
                fields, vectors = raw.read(path)
                simulator = raw.version(fields)
                expect(vectors, "v(g)", np.tile(grid.VGS, len(vds)), path)
                expect(vectors, "v(d)", np.repeat(vds, len(grid.VGS)), path)
                expect(vectors, "v(b)", np.full(len(vds) * len(grid.VGS), -vsb), path)
                block = (temp_index, vsb_index, slice(first, first + len(vds)))
                for index, (length, width) in enumerate(geometries):
                    length_index, width_index = divmod(index, len(grid.WIDTHS))
                    for device, sign in (("nfet_01v8", 1.0), ("pfet_01v8", -1.0)):
                        try:
                            value = {name: vectors[deck.parameter(device, index, name)] for name in deck.SAVED}
                            current = sign * vectors[f"i({deck.ammeter(device, index)})"]
                            known = fixed[deck.instance(device, index)]
                        except KeyError as error:
                            raise TableError(f"{path} has no vector {error}") from None
                        value["cgbo"] = known["cgbo"]
                        figures = {"id": current, "gm": value["gm"], "gds": value["gds"], "gmb": value["gmbs"],
                                   **terminal(value, known["drain_ohm"], known["source_ohm"]), "vth": value["vth"]}
                        for name, values in figures.items():
                            if not np.all(np.isfinite(values)):
                                raise TableError(f"{path}: {name} of {device} at L {length} W {width} is not finite")
                            arrays[device][name][(length_index, width_index) + block] = values.reshape(len(vds), len(grid.VGS))
                path.unlink()
                first += len(vds)
    return arrays, simulator


def sweep(process, out, command):
    folder = out / "run" / process
    stats, log = ngspice(deck.sweep(process), folder)
    used, fixed = bins(log), constants(log)
    missing = [deck.instance(device, index) for device in grid.DEVICES for index in range(len(deck.geometries()))
               if deck.instance(device, index) not in fixed]
    if missing:
        raise TableError(f"the {process} log gives no series resistance of {len(missing)} instances, the first {missing[0]}")
    arrays, simulator = sweep_arrays(folder, fixed)
    for device in grid.DEVICES:
        prefix = deck.PREFIX[device]
        chosen = {f"{length:g}x{width:g}": used.get(f"x{prefix}{index}")
                  for index, (length, width) in enumerate(deck.geometries())}
        if None in chosen.values():
            raise TableError(f"the {process} log names no model bin for some {device} instances")
        ohms = {f"{length:g}x{width:g}": [fixed[deck.instance(device, index)][key] for key in ("drain_ohm", "source_ohm")]
                for index, (length, width) in enumerate(deck.geometries())}
        missing = grid.uncovered(grid.kit_bins(device), chosen.values())
        if missing:
            raise TableError(f"the {device} grid leaves the model bins {', '.join(missing)} without a device")
        head = header(device, process, simulator, command, {
            "units": {**QUANTITIES, **AXES}, "conventions": CONVENTIONS, "bins": chosen, "series_ohm": ohms,
            "vdd": grid.VDD})
        axes = {"lengths": grid.LENGTHS, "widths": grid.WIDTHS, "temperatures": grid.TEMPERATURES,
                "vsb": grid.VSB, "vds": grid.VDS, "vgs": grid.VGS}
        path = out / f"{device}_{process}.npz"
        save(path, head, {**{name: np.asarray(values, float) for name, values in axes.items()}, **arrays[device]})
    return stats


def mim_coefficient():
    """sigma(dC/C) times sqrt(area) of one cap_mim_m3_1, as the kit's models state it, in %um."""
    folder = pdk.model_library().parent / "continuous"
    try:
        constants = (folder / "models_global.spice").read_text()
        capacitors = (folder / "models_capacitors.spice").read_text()
    except OSError as error:
        raise TableError(f"cannot read the kit's capacitor matching: {error}") from None
    found = re.search(r"^\+\s*sw_mm_cmim\s*=\s*([0-9.eE+-]+)", constants, re.M)
    model = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", capacitors, re.S)
    if not found or not model or "sw_mm_cmim/sqrt(wc*lc*mult)" not in model.group(1).replace(" ", ""):
        raise TableError(f"the kit's models in {folder} do not state the MIM matching as sw_mm_cmim/sqrt(area)")
    return float(found.group(1)) * 100


def mismatch_figures(vectors, where):
    rows = []
    count = grid.MISMATCH_SAMPLES
    for point, (device, length, width) in enumerate(deck.mismatch_points()):
        try:
            sample = {name: np.array([vectors[deck.parameter(device, point * count + index, name)][0]
                                      for index in range(count)]) for name in deck.MISMATCH_SAVED}
        except KeyError as error:
            raise TableError(f"{where} has no vector {error}") from None
        if not all(np.all(np.isfinite(values)) for values in sample.values()) or np.any(sample["id"] <= 0):
            raise TableError(f"{where}: {device} at L {length} W {width} has no valid operating point")
        threshold = sample["vth"] - sample["vth"].mean()
        beta = sample["id"] / sample["id"].mean() - 1 + sample["gm"] / sample["id"] * threshold
        area = math.sqrt(width * length)
        rows.append({"device": device, "length": length, "width": width, "samples": count,
                     "sigma_vt_mv": threshold.std(ddof=1) * 1e3, "sigma_beta_pct": beta.std(ddof=1) * 100,
                     "a_vt": math.sqrt(2) * threshold.std(ddof=1) * 1e3 * area,
                     "a_beta": math.sqrt(2) * beta.std(ddof=1) * 100 * area})
    return rows


def mismatch(out, command):
    """The mismatch deck runs with the kit's start-up file, as the checks and sign-off do, so that its samples
    come from the same generator. It also loads the instances about four times faster with it."""
    folder = out / "run" / "mismatch"
    try:
        start = pdk.spice_init()
    except pdk.KitError as error:
        raise TableError(str(error)) from None
    stats, _ = ngspice(deck.mismatch(), folder, start)
    path = folder / "mismatch.raw"
    fields, vectors = raw.read(path)
    rows = mismatch_figures(vectors, path)
    path.unlink()
    mim = mim_coefficient()
    head = header("nfet_01v8 pfet_01v8", grid.MISMATCH_PROCESS, raw.version(fields), command, {
        "conventions": MISMATCH_CONVENTIONS, "seed": grid.MISMATCH_SEED, "temperature": 27,
        "bias": {"vgs": grid.MISMATCH_VGS, "vds": grid.MISMATCH_VDS, "vsb": 0.0},
        "units": {"a_vt": "mV um", "a_beta": "% um", "sigma_vt_mv": "mV", "sigma_beta_pct": "%",
                  "mim_single": "% um", "mim_pair": "% um"}})
    arrays = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    arrays.update(mim_single=np.array(mim), mim_pair=np.array(mim * math.sqrt(2)))
    save(out / f"mismatch_{grid.MISMATCH_PROCESS}.npz", head, arrays)
    return stats


def folder_size(folder):
    return sum(path.stat().st_size for path in folder.glob("*.npz"))


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=Path(__file__).resolve().parent)
        dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True,
                               cwd=Path(__file__).resolve().parent).stdout.strip()
    except FileNotFoundError:
        return "unknown"
    if result.returncode != 0:
        return "unknown"
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def build(out, jobs, command, say=print):
    """Run the five sweep processes and the mismatch process over `jobs` workers."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    kit()
    history = out / "runs.json"
    try:
        earlier = json.loads(history.read_text()) if history.exists() else []
    except json.JSONDecodeError as error:
        raise TableError(f"{history} is not valid JSON ({error}); remove it to start a new history") from None
    runs = [("mismatch", lambda: mismatch(out, command))]
    runs += [(process, lambda process=process: sweep(process, out, command)) for process in grid.PROCESSES]
    say(f"tables: {len(runs)} ngspice processes over {jobs} jobs, one thread each")
    start = time.monotonic()
    stats = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(work): name for name, work in runs}
        failure = None
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                stats[name] = future.result()
            except Exception as error:
                failure = failure or error
                for other in futures:
                    other.cancel()
                continue
            say(f"tables: {name} done in {stats[name]['seconds']:.0f} s, peak {stats[name]['peak_kb'] / 1024:.0f} MB "
                f"({len(stats)} of {len(runs)})")
        if failure:
            raise failure
    wall = time.monotonic() - start
    loads = sum(stat["loads"] for stat in stats.values())
    size = folder_size(out)
    record = {"made": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
              "command": command, "commit": commit(), "jobs": jobs, "cores": len(os.sched_getaffinity(0)),
              "wall_s": round(wall, 1), "model_loads": loads, "processes": stats,
              "peak_kb": max(stat["peak_kb"] for stat in stats.values()), "size_bytes": size}
    history.write_text(json.dumps(earlier + [record], indent=1) + "\n")
    say(f"tables: {loads} model loads, wall {wall:.0f} s on {jobs} jobs, peak ngspice memory "
        f"{record['peak_kb'] / 1024:.0f} MB, {size / 1e6:.0f} MB in {out}")
    return record
