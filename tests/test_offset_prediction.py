import math

import numpy
import pytest

from tisko import netlist, record
from tisko.sizing import offset as prediction
from tisko.sizing import runs
from tisko.sizing.operating import Devices
from tisko.checks.spice import MeasureError
from tisko.tables import FOLDER, grid

FACTOR = 1.4

# a nominal run of the committed design, so that the prediction's own tests need no ngspice
NOMINAL = {"swing_p_mv": 100.16, "swing_n_mv": 73.25, "slope_mv_per_ns": 19.52, "time_gain_ps_per_mv": 37.26,
           "offset_mv": 0.0001, "first_ns": 0.809, "second_ns": 0.384, "gates_ns": 0.246}


# The 40 mismatch samples are sign-off's, and `tisko compare` holds the prediction against them after `signoff
# run`. The nominal run of the record is tisko size's, which takes V_PED from it, and sign-off's rebuilt check
# holds the record it writes equal to the committed one.

# the comparison by numbers

@pytest.mark.parametrize("measured, predicted, inside", [
    (1.4, 1.0, True), (1.41, 1.0, False), (1.0, 1.4, True), (1.0, 1.41, False), (0.9, 1.0, True)])
def test_within_at_its_limits(measured, predicted, inside):
    assert prediction.within(measured, predicted, FACTOR) is inside


@pytest.mark.parametrize("measured, predicted", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, None), (True, 1.0)])
def test_within_refuses_garbled_sigmas(measured, predicted):
    with pytest.raises(prediction.PredictionError, match="positive number"):
        prediction.within(measured, predicted)


# the prediction

# the detector's terms here shift the full gate drive, so that no delvto run is needed; tisko size's prediction
# with the efficacies is held against the shifted runs in test_sizing.py

def test_prediction_by_numbers():
    found = prediction.predict(record.load(), NOMINAL, efficacy=False)
    assert set(found["contributors"]) == set(prediction.CONTRIBUTORS)
    assert all(value > 0 for value in found["contributors"].values())
    assert found["total_mv"] == pytest.approx(math.sqrt(sum(value ** 2 for value in found["contributors"].values())))
    assert found["alpha"] == pytest.approx(NOMINAL["time_gain_ps_per_mv"] * NOMINAL["slope_mv_per_ns"] / 1e3)
    current = record.load()["budget"]["discharge_current_ua"]
    assert found["node_ff"] == pytest.approx(current / NOMINAL["slope_mv_per_ns"] * 1e3)


@pytest.mark.parametrize("group, part, key, larger, smaller, contributor", [
    ("transistor", "discharge", "length", 8.0, 2.0, "discharge"),
    ("transistor", "steer", "width", 1.0, 0.42, "steering"),
    ("transistor", "detector_p", "width", 0.84, 0.42, "detector_first"),
    ("transistor", "second_p", "width", 0.84, 0.42, "detector_second"),
    ("capacitor", "coupling_first", "value_ff", 300.0, 150.0, "auto_zero"),
])
def test_contributor_grows_when_its_device_shrinks(group, part, key, larger, smaller, contributor):
    found = []
    for value in (larger, smaller):
        design = record.load()
        design[group][part][key] = value
        found.append(prediction.predict(design, NOMINAL, efficacy=False)["contributors"][contributor])
    assert found[1] > found[0], \
        f"{contributor}: {found[0]:.4f} mV with {part} {key} {larger:g}, {found[1]:.4f} mV at {smaller:g}"


def test_length_off_the_mismatch_table_is_noted():
    design = record.load()
    design["transistor"]["detector_n"]["length"] = 0.3
    notes = prediction.predict(design, NOMINAL, efficacy=False)["notes"]
    assert any("L 0.5 um for L 0.3 um" in note for note in notes), notes


def test_narrow_parts_take_their_own_mismatch_row():
    parts = Devices(record.load())
    for name in ("zero_n", "steer", "second_n"):
        part = parts.part(name)
        sigma = parts.sigmas("nfet_01v8", name)[0]
        row = min((row for row in parts.rows if row["device"] == "nfet_01v8"),
                  key=lambda row: abs(math.log(row["length"] / part["length"])) + abs(math.log(row["width"] / part["width"])))
        assert sigma == pytest.approx(row["a_vt"] / math.sqrt(2 * part["width"] * part["length"] * part["fingers"]))
    # second_n (0.42/0.5 um) has no row of its own and takes the one at L 0.5 um and W 1 um
    assert sorted(parts.notes.values()) == ["A_VT and A_beta of nfet_01v8 at W 1 um for W 0.42 um"]


def test_one_figure_is_the_figure_of_all():
    parts = Devices(record.load(), process="ss", temp=-40)
    for quantity in ("id", "gm", "cdd"):
        alone = parts.figure("nfet_01v8", "steer", quantity, 1.1, 0.1, 0.77)
        assert alone == parts.figures("nfet_01v8", "steer", 1.1, 0.1, 0.77)[quantity]
    with pytest.raises(prediction.PredictionError, match="no stored figure 'gain'"):
        parts.figure("nfet_01v8", "steer", "gain", 1.1, 0.1, 0.77)


def test_a_remembered_point_leaves_its_notes_again():
    design = record.load()
    first, again = Devices(design), Devices(design)
    assert first.inverter("second_n", "second_p", 1.8) == again.inverter("second_n", "second_p", 1.8)
    assert again.notes == first.notes and "size of second_p" in again.notes


@pytest.mark.parametrize("group, part", [("transistor", "steer"), ("transistor", "zero_p"),
                                         ("capacitor", "coupling_second")])
def test_missing_part_fails(group, part):
    design = record.load()
    del design[group][part]
    with pytest.raises(prediction.PredictionError, match=rf"no \[{group}\.{part}\]"):
        prediction.predict(design, NOMINAL)


@pytest.mark.parametrize("key, value", [("first_ns", None), ("slope_mv_per_ns", float("nan")), ("swing_n_mv", -3.0)])
def test_garbled_nominal_figure_fails(key, value):
    measured = dict(NOMINAL, **{key: value})
    with pytest.raises(prediction.PredictionError, match=key):
        prediction.predict(record.load(), measured)


def tables_with(tmp_path, mismatch):
    for device in grid.DEVICES:
        (tmp_path / f"{device}_tt.npz").symlink_to(FOLDER / f"{device}_tt.npz")
    mismatch(tmp_path / f"mismatch_{grid.MISMATCH_PROCESS}.npz")
    return tmp_path


def test_unreadable_mismatch_table_fails(tmp_path):
    folder = tables_with(tmp_path, lambda path: path.write_bytes(b"not a table"))
    with pytest.raises(prediction.PredictionError, match="mismatch table"):
        prediction.predict(record.load(), NOMINAL, folder)


@pytest.mark.parametrize("key, value", [("a_vt", float("nan")), ("a_vt", -5.0), ("a_beta", float("inf"))])
def test_garbled_mismatch_value_fails(tmp_path, key, value):
    def garble(path):
        with numpy.load(FOLDER / f"mismatch_{grid.MISMATCH_PROCESS}.npz", allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
        arrays[key] = arrays[key].copy()
        arrays[key][0] = value
        numpy.savez(path, **arrays)
    folder = tables_with(tmp_path, garble)
    with pytest.raises(prediction.PredictionError, match="mismatch table: the row of nfet_01v8"):
        prediction.predict(record.load(), NOMINAL, folder)


# the nominal run's figures, from waveforms drawn here

RESIDUES = (0.0, -20e-3, 0.0, 20e-3)
ALPHA, SLOPE = 0.736, 20e6  # V/s
DELAYS = (0.55e-9, 0.35e-9, 0.25e-9)


def piecewise(time, points):
    times, levels = zip(*sorted(points))
    return numpy.interp(time, times, levels)


def waves(swings=(0.101, 0.074), ramp=True, second=True):
    """Four conversions of the mc bench's timing: S held at its swing above VCM, ramping down from START,
    Y1, Y2 and the output crossing their levels at the given delays after S passes VCM."""
    time = numpy.arange(0, 205e-9, 10e-12)
    edge = 0.1e-9
    found = {"time": time}
    start, zero = [(0, 0.0)], [(0, 1.8)]
    sides = {side: {"s": [(0, 0.9)], "y1": [(0, 0.82)], "y2": [(0, 0.82)], "out": [(0, 0.0)]} for side in "pn"}
    plates = {"p": [(0, 0.9)], "n": [(0, 0.9)]}
    for index, residue in enumerate(RESIDUES):
        rise = 38e-9 + 50e-9 * index
        fall = rise + 12e-9
        start += [(rise, 0.0), (rise + edge, 1.8), (fall, 1.8), (fall + edge, 0.0)]
        zero += [(rise - 7.4e-9, 1.8), (rise - 7.3e-9, 0.0), (fall, 0.0), (fall + edge, 1.8)]
        for side, sign, swing in (("p", 1, swings[0]), ("n", -1, swings[1])):
            plates[side] += [(rise - 20e-9, 0.9 + sign * residue / 2), (fall, 0.9 + sign * residue / 2)]
            level = 0.9 + swing + sign * ALPHA * residue / 2
            crossing = rise + edge + (level - 0.9) / SLOPE
            tripped = crossing + DELAYS[0]
            turned = tripped + DELAYS[1]
            edge_out = turned + DELAYS[2]
            low = level - SLOPE * (fall - rise - edge) if ramp else level
            sides[side]["s"] += [(rise - 2e-9, 0.9), (rise - 1.9e-9, level), (rise + edge, level), (fall, low),
                                 (fall + edge, 0.9)]
            sides[side]["y1"] += [(rise - 2e-9, 0.82), (rise - 1.9e-9, 0.1), (tripped - 0.2e-9, 0.1),
                                  (tripped + 0.2e-9, 1.54), (fall, 1.54), (fall + edge, 0.82)]
            if second:
                sides[side]["y2"] += [(rise - 2e-9, 0.82), (rise - 1.9e-9, 1.7), (turned - edge, 1.7),
                                      (turned + edge, 0.1), (fall, 0.1), (fall + edge, 0.82)]
            sides[side]["out"] += [(edge_out - edge / 2, 0.0), (edge_out + edge / 2, 1.8), (fall, 1.8), (fall + edge, 0.0)]
    found["v(start)"], found["v(xdut.zero2)"] = piecewise(time, start), piecewise(time, zero)
    for side in "pn":
        found[f"v(plate{side})"] = piecewise(time, plates[side])
        found[f"v(out{side})"] = piecewise(time, sides[side]["out"])
        for name in ("s", "y1", "y2"):
            found[f"v(xdut.{name}{side})"] = piecewise(time, sides[side][name])
    return found


def test_figures_by_numbers():
    found = runs.figures(waves(), 1.8, 0.9, 27 / ALPHA)
    assert found["swing_p_mv"] == pytest.approx(101, abs=0.01)
    assert found["swing_n_mv"] == pytest.approx(74, abs=0.01)
    assert found["slope_mv_per_ns"] == pytest.approx(20, rel=1e-3)
    assert found["time_gain_ps_per_mv"] == pytest.approx(ALPHA / SLOPE * 1e9, rel=1e-3)
    assert found["offset_mv"] == pytest.approx(0, abs=0.01)
    for key, delay in zip(("first_ns", "second_ns", "gates_ns"), DELAYS):
        assert found[key] == pytest.approx(delay * 1e9, abs=0.005), key


@pytest.mark.parametrize("changes, message", [({"ramp": False}, "SP through VCM"),
                                              ({"second": False}, "Y2P falling"),
                                              ({"swings": (0.015, 0.074)}, "within 1 ns of START")])
def test_figures_refuse_a_missing_crossing(changes, message):
    with pytest.raises(MeasureError, match=message):
        runs.figures(waves(**changes), 1.8, 0.9, 27 / ALPHA)


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_read_refuses_a_missing_column(tmp_path):
    names = ["time", *runs.EDGE_PROBES, *runs.NODE_PROBES[:-1]]
    path = write(tmp_path / "nominal.txt", names, [[0.0] * len(names), [1e-12] * len(names)])
    with pytest.raises(MeasureError, match=r"no column v\(xdut.zero2\)"):
        runs.read(path)


@pytest.mark.parametrize("second", ["nan", "x", "0"])
def test_read_refuses_garbled_values(tmp_path, second):
    names = ["time", *runs.EDGE_PROBES, *runs.NODE_PROBES]
    path = write(tmp_path / "nominal.txt", names, [[0.0] * len(names), [second] + [1.0] * (len(names) - 1)])
    with pytest.raises(MeasureError):
        runs.read(path)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        runs.read(tmp_path / "nominal.txt")


# the sensitivity runs' groups

def test_groups_cover_both_sides(tmp_path):
    netlist.write(record.load(), tmp_path)
    found = runs.groups(tmp_path, Devices(record.load()))
    labels = {(contributor, label): references for contributor, label, references, *_ in found}
    assert set(contributor for contributor, _ in labels) == set(prediction.CONTRIBUTORS)
    assert len(labels[("discharge", "MDP")]) == len(labels[("discharge", "MDN")]) == 4
    fingers = record.load()["transistor"]["sample_n"]["fingers"]
    assert len(labels[("sampling", "MSNN")]) == fingers and len(labels[("sampling", "MSNDN")]) == fingers // 2
    assert labels[("steering", "MUP")] == ["@m.xdut.xsrc.xmup0.msky130_fd_pr__nfet_01v8[delvto]"]
    assert labels[("capacitors", "CLN")] == ["@c.xdut.xcap.xcln.c1[capacitance]"]


def test_groups_refuse_a_netlist_without_the_instance(tmp_path):
    netlist.write(record.load(), tmp_path)
    path = tmp_path / "vtc.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("XMZ2N")))
    with pytest.raises(prediction.PredictionError, match="no instance XMZ2NN"):
        runs.groups(tmp_path, Devices(record.load()))


MI1PN = "@m.xdut.xmi1pn0.msky130_fd_pr__nfet_01v8[delvto]"


@pytest.mark.parametrize("references, shift", [([], 0.01), ([MI1PN], float("nan")), ([MI1PN], 0.0)])
def test_shift_refuses_nothing_to_shift(tmp_path, references, shift):
    with pytest.raises(prediction.PredictionError, match="a shift needs"):
        runs.shifted(tmp_path, references, "nfet_01v8", shift)


def test_shift_lines_by_kind():
    down = runs.shift_lines([MI1PN], "nfet_01v8", -0.005)
    assert "let new0 = base0 - 0.005" in down and f"alter {MI1PN} = $&new0" in down
    up = runs.shift_lines(["@c.xdut.xcc1p.c1[capacitance]"], "capacitor", 0.002)
    assert "let new0 = base0 * 1.002" in up and "let applied0 = @c.xdut.xcc1p.c1[capacitance] / base0 - 1" in up


@pytest.mark.parametrize("taken, passes", [(0.0101, True), (0.0099, True), (0.010101, False), (0.009899, False),
                                           (0.0, False)])
def test_shift_is_read_back(taken, passes):
    output = f"applied0 = 1.000000e-02\napplied1 = {taken:e}\n"
    if passes:
        runs.check_applied(output, 2, 0.01)
    else:
        with pytest.raises(MeasureError, match="applied1"):
            runs.check_applied(output, 2, 0.01)


def test_shift_read_back_refuses_a_missing_value():
    with pytest.raises(MeasureError, match="0 values of applied1"):
        runs.check_applied("applied0 = 1.000000e-02\n", 2, 0.01)


def test_groups_of_the_chosen_contributors(tmp_path):
    netlist.write(record.load(), tmp_path)
    found = runs.groups(tmp_path, Devices(record.load()), ["detector_second"])
    assert [label for _, label, *_ in found] == ["MI2PN", "MI2PP", "MI2NN", "MI2NP"]


@pytest.mark.parametrize("contributors", [["detector"], []])
def test_groups_refuse_an_unknown_contributor(tmp_path, contributors):
    netlist.write(record.load(), tmp_path)
    with pytest.raises(prediction.PredictionError, match="no shifted groups of"):
        runs.groups(tmp_path, Devices(record.load()), contributors)


@pytest.mark.parametrize("argv", [["--seeds-out", "seeds.toml"], ["--samples", "1"],
                                  ["--samples", "10", "--first-seed", "0"]])
def test_main_refuses_bad_seed_arguments(tmp_path, monkeypatch, argv):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stop:
        prediction.main(argv)
    assert stop.value.code == 2
    assert not (tmp_path / "seeds.toml").exists()


def test_seeds_file_names_its_command(tmp_path):
    path = prediction.write_seeds(tmp_path / "studies" / "seeds.toml", "python -m tisko.sizing.offset --samples 3",
                                  "0" * 64, 101, 3, {"mean": -0.01234, "sigma": 1.16549})
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by `python -m tisko.sizing.offset --samples 3`, do not edit"
    assert lines[1:] == [f'record_sha256 = "{"0" * 64}"', "first_seed = 101", "samples = 3", "mean_mv = -0.0123",
                         "sigma_mv = 1.1655"]
