import math
import re
import statistics
import tomllib
from pathlib import Path

import pytest

from tisko import comparator, pdk
from tisko.checks.spice import MeasureError, run, values
from tisko.sizing import equations as eq
from tisko.sizing import strongarm as sa

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORD = CASES / "comparator_record.toml"


def spec():
    return tomllib.loads((ROOT / "tisko" / "sizing" / "vtc.toml").read_text())


# equations against hand figures

def test_pair_offset_from_a_vt_a_beta_and_gm_id():
    # L 0.5 um, W 2 um, 10 fingers a side: A_VT 6.36 mV um and A_beta 0.163 % um over sqrt(10 um2)
    sigma_vt, sigma_beta = 6.36e-3 / math.sqrt(10), 0.163e-2 / math.sqrt(10)
    found = sa.value("sigma_in", sigma_VT=sigma_vt, sigma_beta=sigma_beta, **{"g_m/I_D": 12.0})
    assert found == pytest.approx(math.sqrt(2.0112e-3 ** 2 + (5.1545e-4 / 12) ** 2), rel=1e-4)
    assert found * 1e3 == pytest.approx(2.0117, abs=1e-3)


def test_total_offset_refers_the_latch_through_both_gains():
    found = sa.value("sigma_os", sigma_VT=2e-3, sigma_beta=0.0, **{"g_m/I_D": 10.0}, sigma_VTn=30e-3,
                     sigma_VTp=40e-3, A_1=20.0, A_2=8.0)
    assert found == pytest.approx(math.sqrt(4e-6 + 1.5e-3 ** 2 + 0.25e-3 ** 2))


def test_integration_gain_and_kick():
    kick = sa.value("V_kick", x_D=0.4, Q_ch=10e-15, Q_clk=1e-15, C_X=4e-15)
    assert kick == pytest.approx((4e-15 + 1e-15) / 4e-15)
    assert sa.value("A_1", **{"g_m/I_D": 9.0}, V_TN=0.9, V_kick=1.25) == pytest.approx(9 * 2.15)
    assert sa.value("A_2", **{"(g_m/I_D)_n": 10.0}, V_DD=1.8, V_Y=1.2) == pytest.approx(6.0)


def test_decision_time_parts_by_hand():
    # integration: 0.3 ns of tail settling that drew 1 fC, then 4 fF x 0.9 V + 1 fC + 0.4 x 10 fC - 1 fC at 16 uA
    found = sa.value("t_int", t_s=0.3e-9, C_X=4e-15, V_TN=0.9, Q_clk=1e-15, x_D=0.4, Q_ch=10e-15, Q_s=1e-15,
                     I_D=16e-6)
    assert found == pytest.approx(0.3e-9 + 7.6e-15 / 16e-6)
    assert found * 1e9 == pytest.approx(0.775)
    # regeneration: 100 ps times ln(1.8 V / (20 x 8 x 1 mV))
    assert sa.value("t_reg", tau=100e-12, V_DD=1.8, A_1=20.0, A_2=8.0, V_in=1e-3) == pytest.approx(
        100e-12 * math.log(1.8 / 0.16))
    assert sa.value("t_cm", C_X=4e-15, C_O=4e-15, V_DD=1.8, V_TN=0.9, V_lin=0.3, V_Y=1.2, I_D=16e-6) == \
        pytest.approx((4e-15 * 0.6 + 4e-15 * 0.6) / 16e-6)
    assert sa.value("t_inv", C_out=6e-15, V_DD=1.8, I_P=100e-6) == pytest.approx(6e-15 * 0.9 / 100e-6)


def test_regeneration_constant():
    values = dict(C_O=4e-15, C_X=4e-15, g_n=0.5e-3, g_p=0.1e-3, g_1=0.2e-3)
    tau = sa.value("tau", **values)
    growth = 1 / tau
    # the growth rate solves det(G - s C) = 0 of the half circuit
    left = (values["g_p"] + values["g_n"] - growth * values["C_O"]) * (-values["g_n"] - values["g_1"]
                                                                       - growth * values["C_X"])
    assert left + values["g_n"] ** 2 == pytest.approx(0.0, abs=1e-12)
    # with the latch sources held, it is C_O over both transconductances
    held = sa.value("tau", C_O=4e-15, C_X=4e-9, g_n=0.5e-3, g_p=0.1e-3, g_1=0.2e-3)
    assert held == pytest.approx(4e-15 / 0.6e-3, rel=1e-3)


def test_energy_and_input_capacitance_by_hand():
    found = sa.value("E", V_DD=1.8, Q_X=17e-15, Q_ch=10e-15, Q_j=0.3e-15, Q_O=7.5e-15, C_O=4e-15, V_Y=1.2,
                     C_out=5.5e-15, C_clk=7e-15)
    charge = 2 * 27.3e-15 + 7.5e-15 + 4e-15 * 0.6 + 12.5e-15 * 1.8
    assert found == pytest.approx(1.8 * charge)
    assert found * 1e15 == pytest.approx(156.6)
    assert sa.value("C_in", C_gg=65e-15, C_gs=56e-15) == pytest.approx(37e-15)


def test_value_refuses_a_missing_value():
    with pytest.raises(ValueError, match="no value for C_X"):
        sa.value("V_kick", x_D=0.4, Q_ch=1e-15, Q_clk=1e-15)


# specification input

def test_specification_input_passes():
    found = sa.check_input(spec())
    assert found["three_sigma_mv"] == 7.5
    assert sa.allowance_mv(spec()) == pytest.approx(12.75)


def test_budget_past_the_fine_range_is_refused_naming_the_keys():
    changed = spec()
    changed["comparator"]["budget"]["three_sigma_mv"] = 7.51
    with pytest.raises(sa.InputError) as found:
        sa.check_input(changed)
    for key in sa.BUDGET:
        assert key in str(found.value)
    assert "12.76" in str(found.value) and "12.75" in str(found.value)


@pytest.mark.parametrize("table, key, wrong, message", [
    ("comparator", "decision_ns", None, r"\[comparator\] decision_ns must be a number, not None"),
    ("comparator", "load_ff", "5", r"\[comparator\] load_ff must be a number, not '5'"),
    ("budget", "mean_mv", -1.5, r"\[comparator.budget\] mean_mv must be positive, not -1.5"),
    ("budget", "window_mv", None, r"\[comparator.budget\] window_mv must be a number, not None"),
    ("comparator", "margin", 0.9, r"\[comparator\] margin must be at least 1"),
])
def test_missing_or_garbled_key_is_named(table, key, wrong, message):
    changed = spec()
    where = changed["comparator"] if table == "comparator" else changed["comparator"]["budget"]
    if wrong is None:
        del where[key]
    else:
        where[key] = wrong
    with pytest.raises(sa.InputError, match=message):
        sa.check_input(changed)


def test_an_offset_that_no_pair_meets_fails_naming_the_bound(tmp_path):
    changed = spec()
    changed["comparator"]["budget"]["three_sigma_mv"] = 0.3
    out = tmp_path / "comparator.toml"
    with pytest.raises(eq.Infeasible) as found:
        out.write_text(sa.record_text(sa.size(changed)["record"], "test"))
    assert (found.value.row, found.value.equation) == ("three_sigma_mv", "sigma_os")
    assert "0.100 mV" in str(found.value)
    assert not out.exists()


# records

def test_record_and_predictions_read_back(tmp_path):
    record = sa.load_record(RECORD)
    path = tmp_path / "comparator.toml"
    path.write_text(sa.record_text(record, "test"))
    assert sa.load_record(path) == record
    assert path.read_text().startswith("# Design record of the comparator, written by `tisko size` from test")
    predicted = {"offset": {"sigma_mv": 2.3, "mean_mv": 0.0}, "capacitance": {"input_ff": 37.0},
                 "energy": {"decision_fj": 160.0}, "phases_ns": {"integration": 0.8},
                 "decision_ns": {name: 1.5 for name in eq.CORNERS}}
    path = tmp_path / "predicted.toml"
    path.write_text(sa.predicted_text(predicted, "test"))
    assert sa.load_predicted(path)["decision_ns"]["fs_hot"] == 1.5
    assert sa.input_ff(predicted) == 37.0


def test_missing_record_fails(tmp_path):
    with pytest.raises(sa.RecordError, match="cannot read"):
        sa.load_record(tmp_path / "none.toml")


@pytest.mark.parametrize("change, message", [
    (("[conditions]", "[conditions"), "not valid TOML"),
    (("fingers = 3", "fingers = 2.5"), r"\[transistor.input\] fingers .* whole number"),
    (("width = 0.75", "width = 0.751"), r"\[transistor.tail\] width .* multiple of 5 nm"),
    (("[transistor.latch_p]", "[transistor.latch_q]"), r"no \[transistor.latch_p\]"),
    (("mean_mv = 1.5", "mean_mv = \"1.5\""), r"\[budget\] mean_mv .* must be a number, not '1.5'"),
])
def test_garbled_record_fails(tmp_path, change, message):
    text = RECORD.read_text()
    assert change[0] in text
    path = tmp_path / "comparator.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(sa.RecordError, match=message):
        sa.load_record(path)


# netlist

def test_netlist_holds_kit_fingers_only():
    record = sa.load_record(RECORD)
    text = comparator.netlist_text(record)
    assert ".subckt comparator INP INN CLK OUTP OUTN VDD VSS" in text
    instances = [line for line in text.splitlines() if line and line[0] not in "*."]
    assert all(re.search(r" sky130_fd_pr__[np]fet_01v8 W=\S+ L=\S+ AD=\S+ AS=\S+ PD=\S+ PS=\S+$", line)
               for line in instances)
    assert not re.search(r"\bm\s*=", text, re.I)
    assert sum(line.startswith("XMIP") for line in instances) == record["transistor"]["input"]["fingers"]
    assert len(instances) == sum(record["transistor"][name]["fingers"] * count for name, count in (
        ("input", 2), ("tail", 1), ("latch_n", 2), ("latch_p", 2), ("reset_drain", 2), ("reset_output", 2),
        ("buffer_n", 2), ("buffer_p", 2)))


# offset reader on synthetic decisions

def ramp(offset_mv, low=-15.0, high=15.0, step=0.25):
    count = int(round((high - low) / step)) + 1
    return [(low + index * step, low + index * step > offset_mv) for index in range(count)]


@pytest.mark.parametrize("offset_mv", [-3.3, 2.7])
def test_known_offset_is_found_in_both_signs(offset_mv):
    assert comparator.turning_point(ramp(offset_mv)) == pytest.approx(offset_mv, abs=0.125)
    # the same threshold searched by halving steps and then a fine ramp
    decisions, level = [], 0.0
    for index in range(9):
        high = level > offset_mv
        decisions.append((level, high))
        level += -8.0 / 2 ** index if high else 8.0 / 2 ** index
    decisions += [(level + (index - 4) * 0.025, level + (index - 4) * 0.025 > offset_mv) for index in range(9)]
    assert comparator.turning_point(decisions) == pytest.approx(offset_mv, abs=0.0125)


@pytest.mark.parametrize("offset_mv", [-16.0, 16.0])
def test_a_sample_that_never_flips_fails(offset_mv):
    with pytest.raises(MeasureError, match="outside the range searched"):
        comparator.turning_point(ramp(offset_mv))


def test_decisions_flipping_back_and_forth_fail():
    decisions = ramp(0.0)
    for index in (55, 57, 63):
        decisions[index] = (decisions[index][0], not decisions[index][1])
    with pytest.raises(comparator.Undecided, match="change sign 7 times"):
        comparator.turning_point(decisions)
    decisions = ramp(0.0)
    decisions[58] = (decisions[58][0], True)
    assert comparator.turning_point(decisions) == pytest.approx(-0.25)


def bench_file(columns, samples=comparator.SAMPLES, rows=None):
    names = ["time"] + [f"v(x{index}.{kind})" for index in range(1, samples + 1) for kind in ("in", "decision")]
    lines = [" ".join(names)]
    for row in rows or []:
        lines.append(" ".join(f"{value:g}" for value in row))
    return "\n".join(lines) + "\n"


def synthetic(record, offsets_mv):
    """A wrdata file of the offset bench: each sample decides high above its offset on a ramp of inputs."""
    times = comparator.read_times(record)
    vdd = record["conditions"]["vdd"]
    rows = []
    for index, moment in enumerate(times):
        level = (-15 + index * 30 / (len(times) - 1)) * 1e-3
        for edge in (moment - 0.2e-9, moment + 0.2e-9):
            row = [edge]
            for offset in offsets_mv:
                row += [level, vdd if level * 1e3 > offset else -vdd]
            rows.append(row)
    return bench_file(None, rows=rows)


def test_offsets_read_from_a_bench_file():
    record = sa.load_record(RECORD)
    wanted = [(-1) ** index * 0.5 * index for index in range(comparator.SAMPLES)]
    found = comparator.offsets(synthetic(record, wanted), record, first_sample=21)
    assert sorted(found) == list(range(21, 41))
    step = 30 / (len(comparator.read_times(record)) - 1)
    for sample, value_ in found.items():
        assert value_ == pytest.approx(wanted[sample - 21], abs=step / 2 + 1e-9)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("v(x3.in)", "v(x3.out)", 1), "columns"),
    (lambda text: text.replace("\n", "\nnan " + "0 " * 40 + "\n", 2).replace("nan", "1e-12", 1), "no number|holds"),
    (lambda text: "\n".join(text.splitlines()[:-1] + [text.splitlines()[-1].rsplit(" ", 1)[0]]), "fields"),
    (lambda text: "\n".join(text.splitlines()[:5]) + "\n", "before the read"),
    (lambda text: "", "empty"),
])
def test_garbled_bench_file_fails(garble, message):
    record = sa.load_record(RECORD)
    text = synthetic(record, [0.0] * comparator.SAMPLES)
    with pytest.raises(MeasureError, match=message):
        comparator.offsets(garble(text), record)


def test_an_unresolved_decision_fails():
    record = sa.load_record(RECORD)
    text = synthetic(record, [0.0] * comparator.SAMPLES)
    lines = text.splitlines()
    # the two rows around the fourth read, sample 2's decision column
    for index in (7, 8):
        fields = lines[index].split()
        fields[4] = "0.3"
        lines[index] = " ".join(fields)
    with pytest.raises(comparator.Undecided, match="offset sample 2: decision 4 left OUTP - OUTN at 0.300 V"):
        comparator.offsets("\n".join(lines) + "\n", record)


# comparisons

def figures():
    predicted = {"offset": {"sigma_mv": 2.0, "mean_mv": 0.0}, "capacitance": {"input_ff": 40.0},
                 "energy": {"decision_fj": 150.0}, "decision_ns": {name: 1.5 for name in eq.CORNERS}}
    measured = {"offsets_mv": {index: 0.0 for index in range(1, 41)}, "offset_mean_mv": 0.2,
                "offset_sigma_mv": 2.0, "energy_fj": 150.0, "input_ff": 40.0,
                "decision_ns": {name: {"positive_ns": 1.5, "negative_ns": 1.5} for name in eq.CORNERS}}
    return predicted, measured


def judged(predicted, measured):
    return comparator.judge(sa.load_record(RECORD), predicted, measured)


PLACES = {"offset": (("offset", "sigma_mv"), "offset sigma", 1.4, True),
          "tt_room": (("decision_ns", "tt_room"), "decision time at tt_room", 0.25, False),
          "ss_cold": (("decision_ns", "ss_cold"), "decision time at ss_cold", 0.25, False),
          "energy": (("energy", "decision_fj"), "energy per decision", 1.5, True),
          "capacitance": (("capacitance", "input_ff"), "input capacitance", 0.15, False)}


def test_matching_figures_pass():
    lines, failures = judged(*figures())
    assert failures == []
    assert any(line.startswith("decision time") and "fs_hot" in line and "printed" in line for line in lines)


@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("scale, passes", [(2.0, False), (0.5, False), ("inside", True), ("outside", False),
                                           ("inside_low", True), ("outside_low", False)])
def test_each_comparison_at_its_limit(place, scale, passes):
    (table, key), name, limit, factor = PLACES[place]
    predicted, measured = figures()
    if scale == 2.0 or scale == 0.5:
        ratio = scale
    else:
        margin = 0.99 if scale.startswith("inside") else 1.01
        if factor:
            ratio = limit ** margin
        else:
            ratio = 1 / (1 + limit * margin) if scale.endswith("low") else 1 / (1 - limit * margin)
        if factor and scale.endswith("low"):
            ratio = 1 / ratio
    predicted[table][key] *= ratio
    if place == "ss_cold":
        # the bench figure at ss_cold must also stay within decision_ns on its own row
        measured["decision_ns"]["ss_cold"] = {"positive_ns": 1.5, "negative_ns": 1.5}
    _, failures = judged(predicted, measured)
    assert (failures == []) is passes, failures
    if not passes:
        assert any(failure.startswith(name) for failure in failures)


@pytest.mark.parametrize("positive, negative, passes", [
    (1.99, 1.5, True), (2.01, 1.5, False), (1.5, 2.01, False), (1.5, 1.99, True)])
def test_slowest_decision_at_ss_cold_against_decision_ns(positive, negative, passes):
    predicted, measured = figures()
    predicted["decision_ns"]["ss_cold"] = positive
    measured["decision_ns"]["ss_cold"] = {"positive_ns": positive, "negative_ns": negative}
    _, failures = judged(predicted, measured)
    assert (failures == []) is passes, failures
    if not passes:
        assert "decision at ss_cold: 2.01 ns, more than decision_ns = 2 ns" in failures


@pytest.mark.parametrize("late, later", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_the_slowest_corner_of_all_15_is_held_to_decision_ns(late, later):
    predicted, measured = figures()
    predicted["decision_ns"][late] = predicted["decision_ns"][later] = 2.0
    measured["decision_ns"][late] = {"positive_ns": 1.5, "negative_ns": 2.02}
    measured["decision_ns"][later] = {"positive_ns": 2.05, "negative_ns": 1.5}
    _, failures = judged(predicted, measured)
    assert f"decision at {later}: 2.05 ns, more than decision_ns = 2 ns" in failures


@pytest.mark.parametrize("mean, passes", [(1.49, True), (-1.49, True), (1.51, False), (-1.51, False)])
def test_offset_mean_against_the_budget(mean, passes):
    predicted, measured = figures()
    measured["offset_mean_mv"] = mean
    _, failures = judged(predicted, measured)
    assert (failures == []) is passes, failures


def test_a_garbled_figure_fails():
    predicted, measured = figures()
    measured["energy_fj"] = float("nan")
    with pytest.raises(ValueError, match="measured figure must be a positive number"):
        judged(predicted, measured)
    with pytest.raises(MeasureError, match="input capacitance"):
        comparator.input_ff({"input_ff": 0.0})


# decision bench in ngspice, tt and 27 C

def swapped(text):
    return text.replace(" INP TAIL ", " SWAP TAIL ").replace(" INN TAIL ", " INP TAIL ").replace(" SWAP TAIL ",
                                                                                                 " INN TAIL ")


@pytest.mark.parametrize("swap", [False, True])
def test_decision_bench_reads_the_sign(tmp_path, swap):
    record = sa.load_record(RECORD)
    path = comparator.write(record, tmp_path)
    if swap:
        path.write_text(swapped(path.read_text()))
        with pytest.raises(MeasureError, match="OUTN rose during the positive decision, so the inputs read the "
                                               "other way"):
            comparator.decision(record, tmp_path, "tt_room")
    else:
        found = comparator.decision(record, tmp_path, "tt_room")
        assert 0.5 < found["positive_ns"] < 2.0
        assert found["negative_ns"] == pytest.approx(found["positive_ns"], rel=0.02)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no comparator netlist"):
        comparator.decision(sa.load_record(RECORD), tmp_path, "tt_room")



def test_the_kit_draws_each_finger_of_each_sample_on_its_own(tmp_path):
    # the offset bench holds 20 samples in one deck, which needs every finger drawn on its own under tt_mm
    record = sa.load_record(RECORD)
    path = comparator.write(record, tmp_path)
    fingers = record["transistor"]["input"]["fingers"]
    names = [f"@m.x{sample}.x{side}{index}.msky130_fd_pr__nfet_01v8[vth]" for sample in (1, 2)
             for side in ("mip", "min") for index in range(fingers)]
    deck = "\n".join([
        "* mismatch draws", f".lib {pdk.model_library()} tt_mm", ".option seed=1", f".include {path}",
        "vdd vdd 0 1.8", "vcm vcm 0 0.9", "vclk clk 0 0",
        "x1 vcm vcm clk p1 n1 vdd 0 comparator", "x2 vcm vcm clk p2 n2 vdd 0 comparator",
        ".control", "set num_threads=1", "op", *(f"print {name}" for name in names), ".endc", ".end", ""])
    found = values(run(deck, "draws"), names)
    assert len({round(value_, 9) for value_ in found.values()}) == len(names)
    # one finger's sigma is A_VT / sqrt(2 W L), 2.09 mV at 2/2 um
    assert 0.5e-3 < statistics.stdev(found.values()) < 8e-3
