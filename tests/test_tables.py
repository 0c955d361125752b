import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from tisko import cli, netlist, record
from tisko.checks import capacitance
from tisko.checks import tables as check
from tisko.layout import devices
from tisko.tables import FOLDER, TableError, build, deck, grid, lookup, raw, report

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333e-5


# raw files

def raw_file(path, names, rows, flags="real", points=None, cut=0):
    header = ["Title: * test", "Date: now", "Command: ngspice-45, Build test", "Plotname: Operating Point",
              f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, "<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_raw_file_is_read(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(g)", "v(@m.x0.m[vth])"], [[0.1, 0.5], [0.2, 0.6]])
    fields, vectors = raw.read(path)
    assert raw.version(fields) == "ngspice-45"
    assert vectors["v(g)"].tolist() == [0.1, 0.2]
    assert vectors["@m.x0.m[vth]"].tolist() == [0.5, 0.6]


@pytest.mark.parametrize("change, message", [
    ({"cut": 8}, "bytes of data"),
    ({"points": 3}, "bytes of data"),
    ({"flags": "complex"}, "not real"),
])
def test_damaged_raw_file_fails(tmp_path, change, message):
    path = raw_file(tmp_path / "a.raw", ["v(g)", "v(d)"], [[0.1, 0.5], [0.2, 0.6]], **change)
    with pytest.raises(raw.RawError, match=message):
        raw.read(path)


def test_raw_file_without_data_or_variables_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nNo. Variables: 1\n")
    with pytest.raises(raw.RawError, match="not a binary raw file"):
        raw.read(path)
    good = raw_file(tmp_path / "b.raw", ["v(g)"], [[0.1]]).read_bytes()
    path.write_bytes(good.replace(b"\t0\tv(g)\tvoltage", b"garbled"))
    with pytest.raises(raw.RawError, match="garbled variable line"):
        raw.read(path)
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "missing.raw")


# decks

def test_every_deck_loads_the_models_once_on_one_thread():
    for text in [deck.mismatch()] + [deck.sweep(process) for process in grid.PROCESSES]:
        assert text.count("\n.lib ") == 1
        assert "set num_threads=1" in text
    # option numthreads is not an ngspice option and left two threads running
    others = [check.op_deck("tt", 27, [(device, 0.5, 1.0, 2, 0.9, 0.9, 0.0) for device in grid.DEVICES]),
              check.gate_deck("tt", 27, [(device, 0.5, 1.0, 0.9, 0.9, 0.0) for device in grid.DEVICES]),
              check.pair_deck("nfet_01v8", [(0.5, 2.0), (0.15, 0.42)], 10, 1e-5),
              capacitance.deck({"vtc_cap": netlist.vtc_cap(record.load())})]
    for text in others:
        assert "set num_threads=1" in text and "numthreads" not in text
    assert f".option seed={grid.MISMATCH_SEED}" in deck.mismatch() and grid.MISMATCH_SEED >= 1
    assert deck.mismatch().count(" sky130_fd_pr__nfet_01v8 ") == grid.MISMATCH_SAMPLES * len(grid.MISMATCH_POINTS)


def test_table_finger_carries_the_diffusion_of_a_finger_inside_a_row():
    # a column between two gates is 0.28 um long and split between its two fingers
    assert "AD=0.14 AS=0.14 PD=1.28 PS=1.28" in deck.finger("nfet_01v8", 1.0, 0.5)


def test_grid_is_on_the_drawn_grid_and_holds_the_required_points():
    for length in grid.LENGTHS:
        devices.check_mos(min(grid.WIDTHS), length, 1)
    for width in grid.WIDTHS:
        devices.check_mos(width, min(grid.LENGTHS), 1)
    assert {0.15, 0.5, 1, 2, 4, 8} <= set(grid.LENGTHS)
    assert {0.42, 1, 2, 5} <= set(grid.WIDTHS)
    for length, width in grid.MISMATCH_POINTS:
        devices.check_mos(width, length, 1)
    assert {0.15, 0.5, 2, 8} <= {length for length, _ in grid.MISMATCH_POINTS} and grid.MISMATCH_SAMPLES >= 200
    assert {0.42, 1, 2} <= {width for length, width in grid.MISMATCH_POINTS if length == 0.15}


def test_uncovered_bins_are_named():
    bins = {"m.1": (0.15, 0.18, 0.42, 0.55), "m.2": (0.18, 0.25, 0.42, 0.55), "m.3": (8.0, 20.2, 0.42, 0.55)}
    assert grid.uncovered(bins, ["m.1"], lengths=(0.15, 8.0), widths=(0.42, 5.0)) == ["m.2"]
    assert grid.uncovered(bins, ["m.2", "m.1"], lengths=(0.15, 8.0), widths=(0.42, 5.0)) == []


def test_kit_bins_are_read():
    bins = grid.kit_bins("nfet_01v8")
    assert len(bins) == 48
    assert (0.25, 0.5, 0.55, 1.0) in bins.values()


# terminal capacitances

SERIES_LOG = """
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model   xn0:nshort_model.48

       lmin               1.5e-07
        rsh               655.643

@m.xn0.msky130_fd_pr__nfet_01v8[nrd] = 3.333333e-01
@m.xn0.msky130_fd_pr__nfet_01v8[nrs] = 3.333333e-01
@m.xn0.msky130_fd_pr__nfet_01v8[cgbo] = 1.302420e-20
"""

# ngspice's own figures of nfet_01v8, L 0.15 um, W 0.42 um, at 1.4 V, 0.9 V, tt and 27 C (F and S)
STRONG = {"gm": 1.89689e-4, "gds": 2.06947e-5, "gmbs": 3.9505e-5, "cgg": 3.53875e-16, "cgs": -2.89602e-16,
          "cgd": -4.32066e-19, "cdd": 7.28231e-19, "cds": 1.37638e-16, "csd": 1.76095e-19, "css": 2.06386e-16,
          "cgso": 1.03452e-16, "cgdo": 1.03452e-16, "capbd": 1.25599e-16}


def test_series_resistance_and_gate_bulk_overlap_are_read_from_the_log():
    found = build.constants(SERIES_LOG)["xn0"]
    assert (found["drain_ohm"], found["source_ohm"], found["cgbo"]) == pytest.approx((218.548, 218.548, 1.30242e-20), rel=1e-5)
    for garbled in (SERIES_LOG.replace("[nrs]", "[nrx]"), SERIES_LOG.replace("655.643", "abc"),
                    SERIES_LOG.replace("1.302420e-20", "-1.302420e-20")):
        with pytest.raises(TableError, match="xn0"):
            build.constants(garbled)


def test_terminal_capacitance_without_series_resistance_is_the_sum_of_its_parts():
    found = build.terminal({**STRONG, "cgbo": 1.30242e-20}, 0.0, 0.0)
    assert found["cgg"] == pytest.approx(STRONG["cgg"] + STRONG["cgso"] + STRONG["cgdo"] + 1.30242e-20, rel=1e-12)
    assert found["cgs"] == pytest.approx(STRONG["cgso"] - STRONG["cgs"], rel=1e-12)
    assert found["cgd"] == pytest.approx(STRONG["cgdo"] - STRONG["cgd"], rel=1e-12)
    assert found["cdd"] == pytest.approx(STRONG["cdd"] + STRONG["cgdo"] + STRONG["capbd"], rel=1e-12)


def test_terminal_capacitance_against_an_ac_drive_of_each_terminal():
    # imag(I) / omega at 1 MHz of the same device in ngspice, with 218.5 ohm at drain and source
    found = build.terminal({**STRONG, "cgbo": 1.30242e-20}, 218.548, 218.548)
    for name, driven in (("cgg", 5.4947e-16), ("cgs", 3.7814e-16), ("cgd", 1.0512e-16), ("cdd", 2.2858e-16)):
        assert found[name] == pytest.approx(driven, rel=1e-3), name


# mismatch arithmetic

def mismatch_vectors(threshold, current, gm):
    vectors = {}
    count = grid.MISMATCH_SAMPLES
    for point, (device, _, _) in enumerate(deck.mismatch_points()):
        for index in range(count):
            number = point * count + index
            vectors[deck.parameter(device, number, "vth")] = np.array([threshold[index]])
            vectors[deck.parameter(device, number, "id")] = np.array([current[index]])
            vectors[deck.parameter(device, number, "gm")] = np.array([gm[index]])
    return vectors


def test_avt_of_a_known_spread():
    count = grid.MISMATCH_SAMPLES
    signs = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    threshold = 0.5 + 0.004 * signs
    gm_id = 10.0
    current = 1e-5 * (1 - gm_id * 0.004 * signs)
    rows = build.mismatch_figures(mismatch_vectors(threshold, current, np.full(count, gm_id) * current), "test")
    sigma = 4.0 * math.sqrt(count / (count - 1))
    for row in rows:
        # pair convention: sqrt(2) sigma of one device times sqrt(W L)
        assert row["a_vt"] == pytest.approx(math.sqrt(2) * sigma * math.sqrt(row["width"] * row["length"]), rel=1e-9)
        assert row["a_beta"] < 0.05


def test_mismatch_without_a_vector_or_current_fails():
    count = grid.MISMATCH_SAMPLES
    vectors = mismatch_vectors(np.full(count, 0.5), np.full(count, 1e-5), np.full(count, 1e-4))
    del vectors[deck.parameter("pfet_01v8", len(deck.mismatch_points()) * count - 1, "gm")]
    with pytest.raises(TableError, match="has no vector"):
        build.mismatch_figures(vectors, "test")
    vectors = mismatch_vectors(np.full(count, 0.5), np.full(count, -1e-5), np.full(count, 1e-4))
    with pytest.raises(TableError, match="no valid operating point"):
        build.mismatch_figures(vectors, "test")


# choices that pick a least or greatest

def test_corner_picker_in_both_orders():
    values = {("tt", 27): 2.0, ("ss", -40): 1.0, ("ff", 125): 3.0}
    reverse = dict(reversed(list(values.items())))
    for given in (values, reverse):
        assert lookup.pick(given) == (("ss", -40), 1.0)
        assert lookup.pick(given, greatest=True) == (("ff", 125), 3.0)


@pytest.mark.parametrize("values", [{}, {("tt", 27): float("nan")}, {("tt", 27): 1.0, ("ss", 27): None}])
def test_corner_picker_refuses_missing_values(values):
    with pytest.raises(TableError):
        lookup.pick(values)


def test_nearest_length_in_both_orders():
    for lengths in ((0.3, 0.5, 1.0), (1.0, 0.5, 0.3)):
        assert lookup.nearest_length(0.42, lengths) == 0.5
        assert lookup.nearest_length(0.36, lengths) == 0.3
        # equally near by ratio: the longer
        assert lookup.nearest_length(math.sqrt(0.5), lengths) == 1.0


def test_mismatch_row_is_nearest_in_length_and_width_in_both_orders():
    rows = [{"device": "nfet_01v8", "length": length, "width": width}
            for length, width in ((0.15, 0.42), (0.15, 1.0), (0.15, 2.0), (0.5, 1.0), (0.5, 2.0), (8.0, 2.0))]
    rows.append({"device": "pfet_01v8", "length": 8.0, "width": 2.0})
    for given in (rows, rows[::-1]):
        def pick(length, width):
            row = lookup.mismatch_row(given, "nfet_01v8", length, width)
            return row["length"], row["width"]
        assert pick(0.17, 0.42) == (0.15, 0.42)
        assert pick(0.15, 1.14) == (0.15, 1.0)
        assert pick(0.15, 1.68) == (0.15, 2.0)
        assert pick(0.5, 0.76) == (0.5, 1.0)
        assert pick(0.5, 2.26) == (0.5, 2.0)
        assert pick(8.0, 0.42) == (8.0, 2.0)
        # as near to both: the smaller device
        assert pick(0.15, math.sqrt(0.42)) == (0.15, 0.42)
        assert lookup.mismatch_row(given, "pfet_01v8", 0.15, 0.42)["length"] == 8.0
    with pytest.raises(TableError, match="no row of"):
        lookup.mismatch_row(rows[:3], "pfet_01v8", 0.15, 0.42)


def test_finger_split_in_both_orders():
    for widths in ((2.0, 5.0), (5.0, 2.0)):
        assert lookup.finger_split(10.0, widths) == (5.0, 2)
        assert lookup.finger_split(4.1, widths) == (2.0, 2)
    for widths in ((0.42, 1.0), (1.0, 0.42)):
        assert lookup.finger_split(0.3, widths) == (0.42, 1)


# refusals that need no table

@pytest.mark.parametrize("width, length, message", [
    (0.415, 0.5, "under the 0.42 um minimum"),
    (1.0, 0.145, "under the 0.15 um minimum"),
    (0.4225, 0.5, "off the 5 nm grid"),
])
def test_size_off_the_drawn_grid_is_refused(width, length, message):
    with pytest.raises(devices.SizeError, match=message):
        lookup.lookup("nfet_01v8", "tt", 27, length, width, vgs=0.9, vds=0.9, vsb=0.0)


@pytest.mark.parametrize("name, value", [("V_GS", 1.805), ("V_GS", -0.005), ("V_DS", 1.805), ("V_SB", 0.905)])
def test_bias_5_mv_past_the_sweep_is_refused(name, value):
    low, high = (0.0, 0.9) if name == "V_SB" else (0.0, 1.8)
    with pytest.raises(TableError, match="outside the sweep"):
        lookup.check_bias(name, value, low, high)
    lookup.check_bias(name, min(max(value, low), high), low, high)


# damaged tables

def lookup_arguments(folder):
    return ["lookup", "nfet_01v8", "--process", "tt", "--temp", "27", "--l", "0.5", "--w", "1",
            "--vgs", "0.9", "--vds", "0.9", "--vsb", "0", "--tables", str(folder)]


def fake_table(path, head):
    arrays = {name: np.zeros(2) for name in ("lengths", "widths", "temperatures", "vsb", "vds", "vgs")}
    arrays.update({name: np.zeros((2,) * 6) for name in build.QUANTITIES})
    with open(path, "wb") as stream:
        np.savez(stream, header=np.array(json.dumps(head)), **arrays)


def damaged(folder, kind):
    path = folder / "nfet_01v8_tt.npz"
    head = {**build.kit(), "device": "nfet_01v8", "process": "tt", "generator": build.digest()}
    if kind == "truncated":
        fake_table(path, head)
        path.write_bytes(path.read_bytes()[:1000])
    elif kind == "nokit":
        fake_table(path, {**head, "kit": "nokit", "library": "/nokit/libs.tech/combined/sky130.lib.spice"})
    return {"missing": "no table at", "truncated": "not a readable table", "nokit": "made with the kit nokit"}[kind]


@pytest.mark.parametrize("kind", ["missing", "truncated", "nokit"])
def test_damaged_table_fails_lookup_and_writes_nothing(tmp_path, capsys, kind):
    message = damaged(tmp_path, kind)
    assert cli.main(lookup_arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("kind", ["missing", "truncated", "nokit"])
def test_damaged_table_fails_the_report_and_writes_nothing(tmp_path, kind):
    message = damaged(tmp_path, kind)
    target = tmp_path / "doc" / "device_tables.md"
    target.parent.mkdir()
    with pytest.raises(TableError, match=message):
        report.write(tmp_path, target, "test")
    assert list(target.parent.rglob("*")) == []


def test_check_output_must_be_there_once_and_a_number():
    assert check.values("id = 1.5e-06\n", ["id"]) == {"id": 1.5e-06}
    for output in ("", "id = 1\nid = 2\n", "id = abc\n", "id = nan\n"):
        with pytest.raises(check.MeasureError):
            check.values(output, ["id"])


@pytest.mark.parametrize("ratio, missed", [(1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False)])
def test_comparison_just_past_one_percent(ratio, missed):
    assert bool(check.misses({"id": ratio}, {"id": 1.0}, 0.01)) is missed


# against the built tables

@pytest.fixture(scope="module")
def tables():
    for device in grid.DEVICES:
        for process in grid.PROCESSES:
            lookup.table(device, process)
    return FOLDER


# between sweep points on every bias axis, two fingers
BETWEEN = {"nfet_01v8": 0.7125, "pfet_01v8": 0.8125}
VDS_BETWEEN, VSB_BETWEEN = 0.95, 0.1125

# (device, L, W, V_GS, least g_m/I_D of a weak-inversion point, or minus the most of a strong one). The
# pfet at L 0.15 um never reaches 20 /V, so its weak point is at L 1 um.
GATE_POINTS = [("nfet_01v8", 0.15, 0.42, 1.4, -10), ("pfet_01v8", 0.15, 0.42, 1.4, -10), ("pfet_01v8", 0.15, 2.0, 0.9, -10),
               ("nfet_01v8", 1.0, 2.0, 0.5125, 20), ("pfet_01v8", 1.0, 2.0, 0.5625, 20)]

PAIRS = [(0.5, 2.0), (0.15, 0.42)]


@pytest.fixture(scope="module")
def simulated():
    """The direct operating points, the gate drives and the pair Monte Carlo, each one ngspice run, started
    two at a time. Each test takes the result of its own run, so that a failed run fails only its tests."""
    operating = [(device, 0.5, 1.0, 2, BETWEEN[device], VDS_BETWEEN, VSB_BETWEEN) for device in grid.DEVICES]
    gates = [(device, length, width, vgs, 0.9, 0.0) for device, length, width, vgs, _ in GATE_POINTS]
    jobs = {"pairs": lambda: dict(zip(PAIRS, check.pair_avts("nfet_01v8", PAIRS, seeds=200))),
            "direct": lambda: dict(zip(grid.DEVICES, check.operating_points("tt", 27, operating))),
            "driven": lambda: dict(zip(GATE_POINTS, check.gate_capacitances("tt", 27, gates)))}
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {name: pool.submit(job) for name, job in jobs.items()}


@pytest.fixture(scope="module")
def direct(simulated):
    return simulated["direct"].result()


@pytest.fixture(scope="module")
def driven(simulated):
    return simulated["driven"].result()


@pytest.fixture(scope="module")
def pair_avts(simulated):
    return simulated["pairs"].result()


@pytest.mark.parametrize("device", grid.DEVICES)
def test_lookup_agrees_with_a_direct_operating_point(tables, direct, device):
    table = lookup.lookup(device, "tt", 27, 0.5, 1.0, fingers=2, vgs=BETWEEN[device], vds=VDS_BETWEEN, vsb=VSB_BETWEEN)
    assert check.misses(table, direct[device], 0.01) == {}


@pytest.mark.parametrize("device, length, width, vgs, gm_id", GATE_POINTS)
def test_gate_capacitance_agrees_with_an_ac_drive(tables, driven, device, length, width, vgs, gm_id):
    table = lookup.lookup(device, "tt", 27, length, width, vgs=vgs, vds=0.9, vsb=0.0)
    assert table["gm_id"] >= gm_id if gm_id > 0 else table["gm_id"] <= -gm_id
    cgg = driven[(device, length, width, vgs, gm_id)]
    assert check.misses({"cgg": table["cgg"]}, {"cgg": cgg}, 0.01) == {}


@pytest.mark.parametrize("output, message", [("", "0 values of cgg0"), ("cgg0 = 1e-16\n", "0 values of cgg1"),
                                             ("cgg0 = 1e-16\ncgg1 = 1e-16\ncgg1 = 1e-16\n", "2 values"),
                                             ("cgg0 = 1e-16\ncgg1 = garbled\n", "no number"),
                                             ("cgg0 = 1e-16\ncgg1 = -4.5e-16\n", "gave C_gg")])
def test_gate_drive_without_one_good_value_fails(monkeypatch, output, message):
    monkeypatch.setattr(check, "run", lambda text, name: output)
    with pytest.raises(check.MeasureError, match=message):
        check.gate_capacitances("tt", 27, [("nfet_01v8", 0.15, 0.42, 1.4, 0.9, 0.0), ("pfet_01v8", 0.15, 0.42, 1.4, 0.9, 0.0)])


def weak_inversion_peak(device, temp):
    data = lookup.table(device, "tt")
    block = data.interpolators(grid.TEMPERATURES.index(temp), grid.LENGTHS.index(1.0), grid.WIDTHS.index(2.0))
    vgs = np.linspace(0.1, 1.0, 181)
    current, gm = block["id"](0.0, 0.9, vgs), block["gm"](0.0, 0.9, vgs)
    return float(np.max(gm / current))


@pytest.mark.parametrize("device", grid.DEVICES)
def test_weak_inversion_gm_id_against_the_thermal_voltage(tables, device):
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    peak = weak_inversion_peak(device, 27)
    assert 1 / (1.6 * thermal) <= peak <= 1 / thermal
    # g_m/I_D scales with 1/T once the slope factor is taken as constant
    cold, hot = weak_inversion_peak(device, -40), weak_inversion_peak(device, 125)
    assert cold * 233.15 / (hot * 398.15) == pytest.approx(1.0, abs=0.15)


@pytest.mark.parametrize("length, width", PAIRS)
def test_avt_agrees_with_a_pair_monte_carlo(tables, pair_avts, length, width):
    # 200 single devices in the table and 200 pairs here each give sigma to about 5 %, so the two agree
    # within 21 % (three times 7 %), which a factor of sqrt(2) or 2 passes
    rows = lookup.mismatch()[1]
    table = next(row["a_vt"] for row in rows
                 if row["device"] == "nfet_01v8" and row["length"] == length and row["width"] == width)
    assert pair_avts[(length, width)] == pytest.approx(table, rel=0.21)


def test_grid_devices_use_every_model_bin_between_the_ends(tables):
    for device in grid.DEVICES:
        head = lookup.table(device, "tt").head
        assert grid.uncovered(grid.kit_bins(device), head["bins"].values()) == []


def test_geometry_off_the_table_names_the_nearest_points(tables):
    with pytest.raises(TableError, match=r"L 0.6 um is not a table point; the nearest are 0.5 and 0.75 um"):
        lookup.lookup("nfet_01v8", "tt", 27, 0.6, 1.0, vgs=0.9, vds=0.9, vsb=0.0)
    with pytest.raises(TableError, match=r"finger width 0.5 um is not a table point; the nearest are 0.42 and 0.75 um"):
        lookup.lookup("nfet_01v8", "tt", 27, 0.5, 0.5, vgs=0.9, vds=0.9, vsb=0.0)
    with pytest.raises(TableError, match=r"temperature 30 C is not a table point; the nearest are 27 and 125 C"):
        lookup.lookup("nfet_01v8", "tt", 30, 0.5, 1.0, vgs=0.9, vds=0.9, vsb=0.0)
    with pytest.raises(TableError, match="outside the sweep"):
        lookup.lookup("nfet_01v8", "tt", 27, 0.5, 1.0, vgs=1.805, vds=0.9, vsb=0.0)


def test_gm_id_bias_gives_back_its_gm_id(tables):
    figures = lookup.lookup("pfet_01v8", "ss", -40, 2.0, 1.0, gm_id=15, vds=0.6, vsb=0.2)
    assert figures["gm_id"] == pytest.approx(15, rel=1e-4)
    again = lookup.lookup("pfet_01v8", "ss", -40, 2.0, 1.0, vgs=figures["vgs"], vds=0.6, vsb=0.2)
    assert again["id"] == pytest.approx(figures["id"], rel=1e-6)
    with pytest.raises(TableError, match="above the most this device reaches"):
        lookup.lookup("pfet_01v8", "ss", -40, 2.0, 1.0, gm_id=60, vds=0.6, vsb=0.2)


def test_gm_id_bias_takes_the_strong_inversion_side(tables):
    # the pfet's g_m/I_D passes 15 /V three times below 0.65 V at L = 0.15 um
    figures = lookup.lookup("pfet_01v8", "tt", 27, 0.15, 2.0, gm_id=15, vds=0.9, vsb=0.0)
    assert 0.6 < figures["vgs"] < 0.65
    above = lookup.lookup("pfet_01v8", "tt", 27, 0.15, 2.0, vgs=figures["vgs"] + 0.01, vds=0.9, vsb=0.0)
    assert above["gm_id"] < 15


def test_lookup_prints_one_line_a_figure(tables, capsys):
    assert cli.main(lookup_arguments(tables)[:-2] + ["--fingers", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:8] == ["id", "gm", "gds", "cgg", "vth", "gm_id", "ft", "tau"]
    single = lookup.lookup("nfet_01v8", "tt", 27, 0.5, 1.0, vgs=0.9, vds=0.9, vsb=0.0)
    assert float(lines[0].split()[2]) == pytest.approx(3 * single["id"], rel=1e-5)
    assert lines[0].endswith(" A") and lines[7].endswith(" s")


def test_snapped_size_is_drawn_and_looked_up_again(tables):
    drawn = lookup.snap("nfet_01v8", width=8.1, length=7.0, vgs=0.8, vds=0.9)
    assert (drawn.length, drawn.finger_width, drawn.fingers) == (8.0, 4.0, 2)
    devices.check_mos(drawn.finger_width, drawn.length, drawn.fingers)
    assert drawn.figures == lookup.lookup("nfet_01v8", "tt", 27, 8.0, 4.0, 2, vgs=0.8, vds=0.9, vsb=0.0)


def test_extreme_corner_is_the_least_of_the_fifteen(tables):
    values = lookup.corner_values("nfet_01v8", "id", 1.0, 2.0, vgs=0.9, vds=0.9, vsb=0.0)
    corner, value = lookup.extreme("nfet_01v8", "id", 1.0, 2.0, vgs=0.9, vds=0.9, vsb=0.0)
    assert value == min(values.values()) and values[corner] == value
    # the kit's fs shifts the nfet threshold up by 27 mV (parameters_fet_fs.spice), so its nfet is the
    # slowest of the five, and sf's the fastest, whatever the header of sky130.lib.spice says
    assert corner[0] == "fs"
    assert lookup.extreme("nfet_01v8", "id", 1.0, 2.0, greatest=True, vgs=0.9, vds=0.9, vsb=0.0)[0][0] == "sf"


def test_swapped_pfet_sign_is_caught(tables, direct, tmp_path):
    # the patched look-up against the direct operating point of the test above
    shutil.copytree(ROOT / "tisko", tmp_path / "tisko", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/pfet_id_sign.patch")], cwd=tmp_path, check=True)
    bias = f"vgs={BETWEEN['pfet_01v8']!r}, vds={VDS_BETWEEN!r}, vsb={VSB_BETWEEN!r}"
    script = (
        "from tisko.tables import lookup\n"
        "from tisko.checks import tables as check\n"
        f"table = lookup.lookup('pfet_01v8', 'tt', 27, 0.5, 1.0, fingers=2, {bias}, folder={str(tables)!r})\n"
        f"print(sorted(check.misses(table, {direct['pfet_01v8']!r}, 0.01)))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "['id']"


def test_make_build_never_rebuilds_the_tables():
    result = subprocess.run(["make", "-n", "-B", "build"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "tisko netlist" in result.stdout and "tisko tables" not in result.stdout
    result = subprocess.run(["make", "-n", "-B", "all"], cwd=ROOT, capture_output=True, text=True)
    assert "tisko tables" in result.stdout


def test_report_refuses_a_garbled_build_history(tables, tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in Path(tables).glob("*.npz"):
        (folder / path.name).symlink_to(path)
    target = tmp_path / "doc" / "device_tables.md"
    target.parent.mkdir()
    for text, message in (("[{\"jobs\": 2}]", "without made"), ("{", "not valid JSON")):
        (folder / "runs.json").write_text(text)
        with pytest.raises(TableError, match=message):
            report.write(folder, target, "test")
        assert list(target.parent.rglob("*")) == []


def test_sweep_raw_off_the_planned_sweep_fails(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        build.sweep_arrays(tmp_path, {})
    raw_file(tmp_path / deck.raw_name(0, 0, 0), ["v(g)", "v(d)", "v(b)"], [[0.0, 0.0, 0.0]])
    with pytest.raises(TableError, match="does not run over the planned sweep"):
        build.sweep_arrays(tmp_path, {})


def test_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(TableError, match="error"):
        build.ngspice("* broken deck\nx1 a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("command", [["tables"], lookup_arguments(FOLDER)])
def test_design_record_is_refused_where_it_is_not_read(command):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--record", "designs/vtc.toml"] + command)
    assert stop.value.code == 2
