import copy
import math
import tomllib
from pathlib import Path

import pytest

from tisko import cdac, pdk
from tisko.checks.spice import MeasureError, run
from tisko.sizing import cdac as sizing
from tisko.sizing import equations as eq
from tisko.tables import FOLDER, lookup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KT_HOT = 1.380649e-23 * 398.15


def spec(*changes):
    text = (CASES / "cdac_spec.toml").read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return tomllib.loads(text)


@pytest.fixture(scope="module")
def sized():
    return sizing.size(spec(), 20.0)


# equations against hand figures

def test_unit_count_and_reference_span_by_hand():
    assert sizing.evaluate(sizing.UNITS, b=7, V_REFP=1.3, V_REFN=0.5, FS=1.6) == pytest.approx(128)
    # 1222.5 fF on the top plate against 128 units of 6.48 fF
    span = sizing.evaluate(sizing.SPAN, FS=1.6, C_top=1222.5e-15, N=128, C_u=6.48e-15)
    assert span == pytest.approx(0.8 * 1222.5 / 829.44)


def test_unit_value_from_the_kit_density():
    density, growth = eq.mim_density()
    unit = sizing.Unit(sizing.check_input(spec()), 20.0, lookup.mismatch(FOLDER)[2])
    # 2 fF/um2 over (1.65 + 0.15 um) squared
    assert unit.value(1.65) == pytest.approx(2.0 * 1.8 ** 2)
    assert (density, growth) == (pytest.approx(2e-15), pytest.approx(0.15))


def test_dnl_sigma_by_hand():
    # sw_mm_cmim 0.47 % um over the grown side of 1.8 um, 127 units on each side, the span absorbing the parasitics
    sigma_u = 0.0047 / 1.8
    sigma = math.sqrt(2) * 0.8 * math.sqrt(127) * sigma_u / 128 / 1.5625e-3
    assert sigma == pytest.approx(0.16646, abs=1e-5)
    unit = sizing.Unit(sizing.check_input(spec()), 20.0, 0.47)
    assert unit.dnl_sigma(1.65, 1222.5) == pytest.approx(sigma, rel=1e-9)
    assert unit.dnl_sigma(1.65, 1000.0) == pytest.approx(sigma, rel=1e-9)
    # with the references left at 0.8 V the parasitics would dilute it
    plain = sizing.evaluate(sizing.DNL, V_span=0.8, N=128, sigma_u=sigma_u, C_u=6.48e-15, C_top=1222.5e-15,
                            V_LSB=1.5625e-3)
    assert plain == pytest.approx(sigma * 829.44 / 1222.5)


def test_noise_by_hand():
    noise = sizing.evaluate(sizing.NOISE, k=1.380649e-23, T=398.15, C_top=1e-12)
    assert noise == pytest.approx(math.sqrt(KT_HOT / 1e-12))
    assert noise * 1e6 == pytest.approx(74.14, abs=0.01)
    assert sizing.evaluate(sizing.NOISE_DIFF, k=1.380649e-23, T=398.15, C_top=1e-12) == pytest.approx(
        math.sqrt(2 * KT_HOT / 1e-12))


def test_settling_shares_by_hand():
    assert sizing.evaluate(sizing.SAMPLE_LEFT, t_track=7.9e-9, R_on=928, C_top=1.2225e-12) == pytest.approx(
        math.exp(-7.9e-9 / (928 * 1.2225e-12)))
    assert sizing.evaluate(sizing.BOTTOM_LEFT, t_settle=2.743e-9, R_k=1000, C_k=414.72e-15) == pytest.approx(
        math.exp(-2.743 / 0.41472))


def test_edge_charge_by_hand():
    # C_1's VCM gate and reference switches, each 4 fingers of 2 um, at tt and 27 C with VREFN at 0.5 V
    part = sizing.transistor(2.0, 4)
    parts = sizing._parts({f"{kind}_1": part for kind in ("refp", "refn", "mid_n", "mid_p")}, FOLDER, sizing.NOMINAL)
    levels = {"vdd": 1.8, "vcm": 0.9, "vrefp": 1.3, "vrefn": 0.5}

    # refn on: V_GS 1.3 V, V_SB 0.5 V; channel charge by the trapezoid rule over four steps of 0.325 V
    overlap = parts.figure("nfet_01v8", "refn_1", "cgd", 0.0, 0.025, 0.5)
    points = [parts.channel("nfet_01v8", "refn_1", 0.325 * step, 0.5) * 1e-15 for step in range(5)]
    channel = 0.325 * (points[0] / 2 + sum(points[1:4]) + points[4] / 2)
    by_hand = overlap * 1.8 + channel / 2
    assert sizing.edge_charge(parts, "refn", "refn_1", levels, True) == pytest.approx(by_hand, rel=0.01)
    assert sizing.edge_charge(parts, "refn", "refn_1", levels, False) == pytest.approx(-by_hand, rel=0.01)

    # a falling gate pulls the plate down: NMOS opening or PMOS closing
    assert sizing.edge_charge(parts, "mid_n", "mid_n_1", levels, False) < 0
    assert sizing.edge_charge(parts, "mid_p", "mid_p_1", levels, False) > 0
    assert sizing.edge_charge(parts, "refp", "refp_1", levels, True) < 0


def test_sized_figures_hold_together(sized):
    record, predicted = sized["record"], sized["predicted"]
    assert predicted["array_ff"] == pytest.approx(128 * record["unit"]["value_ff"], rel=1e-4)
    assert predicted["top_plate_ff"] == pytest.approx(predicted["array_ff"] + predicted["switch_top_ff"]
                                                      + predicted["wiring_ff"] + predicted["comparator_input_ff"])
    assert 1000 <= predicted["top_plate_ff"] <= 1250
    assert predicted["noise_uv"] == pytest.approx(math.sqrt(KT_HOT / (predicted["top_plate_ff"] * 1e-15)) * 1e6,
                                                  rel=1e-4)
    assert predicted["dnl_3sigma_lsb"] <= 0.5
    assert predicted["settling_mv"] <= predicted["settling_budget_mv"]
    step_mv = (predicted["input_high_v"] - predicted["input_low_v"]) * 1e3
    assert 0 < predicted["tracking_error_mv"] <= step_mv * 2 ** -10
    # inside the VTC's window of the plates' common mode, +-42 mV
    assert -42 < predicted["injection_low_mv"] < 0 and -42 < predicted["injection_high_mv"] < 0
    assert predicted["boost_v"] >= 0.8 * 1.8 * 0.95
    for part in record["transistor"].values():
        assert pdk.on_grid(part["width"]) and pdk.on_grid(part["length"]) and 0.42 <= part["width"] <= 5.0
        assert isinstance(part["fingers"], int) and part["fingers"] >= 1
    assert pdk.on_grid(record["unit"]["width"]) and record["unit"]["width"] == record["unit"]["length"]


# snapping

def matching_dnl(side):
    """dnl_3sigma_lsb whose least unit side is exactly `side` um."""
    sigma_u = 0.0047 / (side + 0.15)
    return 3 * math.sqrt(2) * 0.8 * math.sqrt(127) * sigma_u / 128 / 1.5625e-3


@pytest.mark.parametrize("offset, drawn", [(-0.0005, 1.9), (0.0005, 1.905)])
def test_least_side_rounds_up_just_under_and_over_a_grid_step(offset, drawn):
    # the aim of 1.0 pF asks for a side of about 1.76 um
    values = sizing.check_input(spec(("dnl_3sigma_lsb = 0.5", f"dnl_3sigma_lsb = {matching_dnl(1.9 + offset)!r}"),
                                     ("cdac_pf = [1.0, 1.25]", "cdac_pf = [0.5, 1.5]")))
    side, _, binding = sizing.Unit(values, 20.0, 0.47).side(0.0)
    assert (side, binding) == (pytest.approx(drawn), "dnl_3sigma_lsb")


@pytest.mark.parametrize("offset, drawn", [(-0.0005, 1.9), (0.0005, 1.905)])
def test_aimed_side_is_the_nearest_just_under_and_over_half_a_grid_step(offset, drawn):
    # the aim asks for a side of 1.9025 um plus the offset; the matching bound sits far under it
    unit_ff = 2.0 * (1.9025 + offset + 0.15) ** 2
    top_pf = (128 * unit_ff + 42.0 + 200.0 + 20.0) / 1e3
    values = sizing.check_input(spec(("cdac_pf = [1.0, 1.25]", f"cdac_pf = [{top_pf - 0.1!r}, {top_pf + 0.1!r}]"),
                                     ("dnl_3sigma_lsb = 0.5", "dnl_3sigma_lsb = 2.0")))
    side, _, binding = sizing.Unit(values, 20.0, 0.47).side(200.0)
    assert (side, binding) == (pytest.approx(drawn), "cdac_pf")


# kT/C asks for 1.35 pF at a share of 0.2, matching for 0.89 pF at 0.5 LSB and 2.3 pF at 0.3 LSB
@pytest.mark.parametrize("noise_share, dnl, binding", [(0.2, "0.5", "noise_share"), (0.2, "0.3", "dnl_3sigma_lsb")])
def test_the_larger_least_side_binds_in_either_order(noise_share, dnl, binding):
    values = sizing.check_input(spec(("noise_share = 0.5", f"noise_share = {noise_share}"),
                                     ("dnl_3sigma_lsb = 0.5", f"dnl_3sigma_lsb = {dnl}"),
                                     ("cdac_pf = [1.0, 1.25]", "cdac_pf = [0.5, 5.0]"), ("aim = 0.5", "aim = 0.01")))
    unit = sizing.Unit(values, 20.0, 0.47)
    side, lines, found = unit.side(0.0)
    assert found == binding
    assert side > 1.0


# infeasible and garbled inputs

def size_and_write(values, folder):
    """What tisko size does: size, then write the record and the predictions."""
    found = sizing.size(values, 20.0)
    (folder / "cdac.toml").write_text(sizing.record_text(found["record"], "a test"))
    (folder / "cdac_predicted.toml").write_text(sizing.predicted_text(found["predicted"], "a test"))


def test_interface_range_that_matching_cannot_meet_fails_and_writes_nothing(tmp_path):
    with pytest.raises(eq.Infeasible) as found:
        size_and_write(spec(("cdac_pf = [1.0, 1.25]", "cdac_pf = [0.3, 0.35]")), tmp_path)
    assert (found.value.row, found.value.equation) == ("dnl_3sigma_lsb", "sigma_DNL")
    assert "cdac_pf" in str(found.value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change, message", [
    (("aim = 0.5\n", ""), r"\[cdac\] aim is missing"),
    (("bits = 7", 'bits = "7"'), r"\[cdac\] bits must be a whole number"),
    (("vrefp = 1.3", "vrefp = true"), r"\[cdac\] vrefp must be a number"),
    (("track_ns = 8", "track_ns = -8"), r"\[cdac\] track_ns must be positive"),
    (("vrefp = 1.3\nvrefn = 0.5", "vrefp = 1.4\nvrefn = 0.4"), "vrefp, vrefn, full_scale_v and bits ask for 160 units"),
    (("vrefn = 0.5", "vrefn = 0.6"), "as far above"),
    (("[cdac]", "[cdacs]"), r"no \[cdac\]"),
])
def test_missing_or_garbled_input_names_the_key(change, message):
    with pytest.raises(sizing.InputError, match=message):
        sizing.check_input(spec(change))


def test_input_error_is_a_value_error():
    assert issubclass(sizing.InputError, ValueError) and issubclass(sizing.RecordError, ValueError)


# design record

def test_written_record_reads_back(sized, tmp_path):
    path = tmp_path / "cdac.toml"
    path.write_text(sizing.record_text(sized["record"], "the embedded specification input"))
    assert path.read_text().startswith("# Design record of the CDAC (one side), written by `tisko size` from the "
                                       "embedded specification input; do not edit")
    assert sizing.load_record(path) == sized["record"]
    predicted = tmp_path / "predicted.toml"
    predicted.write_text(sizing.predicted_text(sized["predicted"], "the embedded specification input"))
    assert sizing.load_predicted(predicted) == pytest.approx(sized["predicted"])


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(sizing.RecordError, match="cannot read"):
        sizing.load_record(tmp_path / "none.toml")
    with pytest.raises(sizing.RecordError, match=r"\[transistor.refp_3\] fingers must be a whole number"):
        sizing.load_record(CASES / "cdac_garbled_record.toml")
    (tmp_path / "broken.toml").write_text("[unit\nwidth = 1.65\n")
    with pytest.raises(sizing.RecordError, match="not valid TOML"):
        cdac.load_record(tmp_path / "broken.toml")


def test_record_off_the_grid_fails(sized, tmp_path):
    side = sized["record"]["unit"]["width"]
    text = sizing.record_text(sized["record"], "a test").replace(f"[unit]\nwidth = {side!r}",
                                                                 f"[unit]\nwidth = {side + 0.002!r}")
    (tmp_path / "cdac.toml").write_text(text)
    with pytest.raises(sizing.RecordError, match=rf"\[unit\] width = {side + 0.002!r} um is off the"):
        sizing.load_record(tmp_path / "cdac.toml")


# netlist

def test_netlist_draws_every_unit_and_finger_from_the_kit(sized):
    text = cdac.netlist_text(sized["record"])
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt cdac " + " ".join(cdac.ports())
    assert cdac.ports()[:7] == ["TOP", "VIN", "VREFP", "VCM", "VREFN", "SAMPLE", "SAMPLE_B"]
    assert cdac.ports()[-2:] == ["VDD", "VSS"] and len(cdac.ports()) == 7 + 4 * 7 + 2
    body = lines[1:-1]
    units = [line for line in body if "cap_mim_m3_1" in line and not line.startswith("XCBOOST")]
    assert [line.split()[1:3] for line in body if line.startswith("XCBOOST")] == [["BOOST_TOP", "BOOST_BOTTOM"]]
    side = sized["record"]["unit"]["width"]
    assert len(units) == 128 and all(line.split()[1] == "TOP" and f"W={side:g} L={side:g}" in line for line in units)
    assert sum(line.split()[2] == "B1" for line in units) == 64 and sum(line.split()[2] == "VCM" for line in units) == 1
    assert all(line.startswith("X") for line in body)
    assert not any(" m=" in line.lower() for line in body)
    fingers = sum(part["fingers"] for part in sized["record"]["transistor"].values())
    assert sum("_01v8 " in line for line in body) == fingers
    # the sampling switch takes SAMPLE and SAMPLE_B and nothing else from outside the cell
    switch = [line.split() for line in body if line.startswith("XMS_")]
    outside = {node for fields in switch for node in fields[1:5]} - {"GATE", "BOOST_TOP", "BOOST_BOTTOM",
                                                                       "BOOST_CONTROL", "GATE_STACK"}
    assert outside == {"TOP", "VIN", "SAMPLE", "SAMPLE_B", "VDD", "VSS"}


def test_boost_by_hand():
    assert sizing.boost_level(20.0, 5.0, 1.8) == pytest.approx(1.44)
    assert sizing.evaluate(sizing.BOOST, V_DD=1.8, C_B=4.0, C_G=1.0) == pytest.approx(1.44)


def test_boost_falls_as_the_input_rises(sized):
    record = sized["record"]
    values = sizing.check_input(spec())
    ext = sizing.Extended(sizing._parts(record["transistor"], FOLDER, sizing.SLOW))
    low, high = (sizing.boost_at(ext, record["transistor"], record["boost"]["value_ff"], values, level)
                 for level in (0.5, 1.3))
    assert high < low < sizing.boost_level(record["boost"]["value_ff"], 1e-9, 1.8)


def test_no_boost_from_a_capacitor_too_small_fails(sized):
    record = sized["record"]
    values = sizing.check_input(spec())
    ext = sizing.Extended(sizing._parts(record["transistor"], FOLDER, sizing.SLOW))
    with pytest.raises(sizing.PredictionError, match="gives no boost"):
        sizing.boost_at(ext, record["transistor"], 0.01, values, 1.3)


def test_threshold_carried_past_the_sweep_against_ngspice():
    """R_on of one 5/0.15 um NMOS finger at ss and -40 C and V_SB 1.3 V, past the tables' 0.9 V."""
    part = {"sample": sizing.transistor(5.0, 1)}
    ext = sizing.Extended(sizing._parts(part, FOLDER, sizing.SLOW))
    vgs, vsb, vds = 1.4, 1.3, 0.025
    lines = ["* R_on past the sweep", f".lib {pdk.model_library()} ss", ".temp -40", f"vs s 0 {vsb}",
             f"vg g 0 {vsb + vgs}", f"vd d 0 {vsb + vds}",
             "x1 d g s 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 AD=0.7 AS=0.7 PD=5.28 PS=5.28",
             ".control", "op", "let r = -0.025 / i(vd)", 'echo "r = $&r"', ".endc", ".end", ""]
    measured = float(run("\n".join(lines), "vsb").split("r = ")[1].split()[0])
    assert ext.resistance("nfet_01v8", "sample", vgs, vsb) == pytest.approx(measured, rel=0.03)
    # held at the sweep's edge instead, the finger would read about 7 % strong
    assert ext.resistance("nfet_01v8", "sample", vgs, 0.9) < 0.95 * measured


# comparisons

PREDICTED = {"comparator_input_ff": 20.0, "wiring_ff": 42.0, "top_plate_ff": 1222.5, "noise_temp": 125.0,
             "noise_uv": 67.06, "noise_diff_uv": 94.83, "track_noise_uv": 76.0, "dnl_sigma_lsb": 0.1665,
             "settling_mv": 0.25, "settling_budget_mv": 2.75, "tracking_error_mv": 0.4, "tracking_tau_ns": 0.74,
             "input_low_v": 0.5, "input_high_v": 1.3, "injection_mv": -8.0, "injection_low_mv": -7.5,
             "injection_high_mv": -8.5, "injection_spread_mv": 1.0, "boost_v": 1.44}
MEASURED = {"top_plate_ff": 1160.5, "top_noise_uv": 76.0, "sampled_noise_uv": 67.06, "dnl_sigma_lsb": 0.1665, "dnl_mean_lsb": 0.01,
            "dnl_lsb": [0.1, -0.1] * 20, "settling_mv": 0.25, "settling_step_mv": 394.0, "tracking_error_mv": 0.4,
            "tracking_step_mv": 800.0, "injection_mv": -8.0, "injection_low_mv": -7.5, "injection_high_mv": -8.5,
            "boost_v": 1.42}
FIGURES = {"top plate": "top_plate_ff", "noise sampled": "noise_uv", "noise tracking": "track_noise_uv", "DNL sigma": "dnl_sigma_lsb",
           "settling": "settling_mv", "tracking": "tracking_error_mv", "injection": "injection_mv"}


def failing(predicted, measured=MEASURED, comparator=None):
    lines, failures = cdac.judge(measured, predicted, comparator)
    return {figure for figure in FIGURES if any(failure.startswith(f"{figure}:") for failure in failures)}


def test_predictions_that_equal_the_benches_pass():
    assert failing(PREDICTED) == set()


@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_doubled_or_halved_prediction_fails(figure, factor):
    changed = dict(PREDICTED, **{FIGURES[figure]: PREDICTED[FIGURES[figure]] * factor})
    assert failing(changed) == {figure}


# the ratio predicted / measured just inside and just past each limit, on both sides
LIMITS = {"top plate": (0.97, 1.03), "noise sampled": (0.90, 1.10), "noise tracking": (0.90, 1.10), "DNL sigma": (1 / 1.4, 1.4),
          "settling": (1 / 1.5, 1.5), "tracking": (1 / 1.5, 1.5)}


@pytest.mark.parametrize("figure", LIMITS)
@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("nudge, fails", [(0.999, False), (1.001, True)])
def test_just_inside_and_just_past_each_limit(figure, side, nudge, fails):
    ratio = LIMITS[figure][side] * (nudge if side else 1 / nudge)
    changed = dict(PREDICTED, **{FIGURES[figure]: PREDICTED[FIGURES[figure]] * ratio})
    assert failing(changed) == ({figure} if fails else set())


def test_top_plate_takes_the_measured_comparator_input_when_given():
    lines, _ = cdac.judge(MEASURED, PREDICTED, 30.0)
    assert "the comparator's measured input 30 fF" in "\n".join(lines)
    assert failing(PREDICTED, comparator=30.0 + 0.04 * 1222.5) == {"top plate"}


# the injection step within 25 % of the bench's -8 mV (2 mV), and within the 1 mV floor for a bench's -2 mV
@pytest.mark.parametrize("measured, allowed", [(-8.0, 2.0), (-2.0, 1.0)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("nudge, fails", [(0.999, False), (1.001, True)])
def test_injection_just_inside_and_just_past_its_limit(measured, allowed, sign, nudge, fails):
    predicted = dict(PREDICTED, injection_mv=measured + sign * allowed * nudge)
    assert failing(predicted, dict(MEASURED, injection_mv=measured)) == ({"injection"} if fails else set())


@pytest.mark.parametrize("value", [0.0, -0.1, math.nan])
def test_a_bench_figure_at_or_below_zero_fails(value):
    assert failing(PREDICTED, dict(MEASURED, settling_mv=value)) == {"settling"}
    assert failing(PREDICTED, dict(MEASURED, tracking_error_mv=value)) == {"tracking"}


def test_an_injection_that_is_no_number_fails():
    assert failing(PREDICTED, dict(MEASURED, injection_mv=math.nan)) == {"injection"}


# bench readers

def test_bench_readers_fail_on_a_missing_or_garbled_value():
    good = "\n".join(f"step_{index} = 12.5{index}" for index in range(1, cdac.PAIRS + 1))
    assert cdac.read("dnl_seed1", good)["step_3"] == pytest.approx(12.53)
    with pytest.raises(MeasureError, match="0 values of step_3"):
        cdac.read("dnl_seed1", good.replace("step_3 = 12.53\n", ""))
    with pytest.raises(MeasureError, match="no number"):
        cdac.read("dnl_seed1", good.replace("step_3 = 12.53", "step_3 = twelve"))
    with pytest.raises(MeasureError, match="nan for settling_mv"):
        cdac.read("settling", "settling_mv = nan\nstep_mv = 394\n")
    with pytest.raises(MeasureError, match="0 values of top_noise_uv"):
        cdac.read("noise", "Error: no such vector onoise_total\n")
    with pytest.raises(MeasureError, match="0 values of sampled_noise_uv"):
        cdac.read("noise", "top_noise_uv = 134.9\n")
    tracked = "tracking_error_mv = 0.402\ntracking_step_mv = 801.4\n"
    assert cdac.read("tracking", tracked)["tracking_error_mv"] == pytest.approx(0.402)
    with pytest.raises(MeasureError, match="0 values of tracking_error_mv"):
        cdac.read("tracking", "tracking_step_mv = 801.4\n")
    injected = "injection_low_mv = -1.5\ninjection_mv = -1.6\ninjection_high_mv = -1.7\nboost_v = 1.42\n"
    assert cdac.read("injection", injected)["injection_mv"] == pytest.approx(-1.6)
    with pytest.raises(MeasureError, match="0 values of injection_high_mv"):
        cdac.read("injection", injected.replace("injection_high_mv = -1.7\n", ""))
    with pytest.raises(MeasureError, match="no number"):
        cdac.read("injection", injected.replace("-1.6", "-1.6mV?"))


def test_a_nominal_run_with_a_spread_fails():
    nominal = {f"step_{index}": 12.5 for index in range(1, cdac.PAIRS + 1)}
    found = {"capacitance": {"top_plate_ff": 1160.0}, "noise": {"top_noise_uv": 76.0, "sampled_noise_uv": 67.0},
             "tracking": {"tracking_error_mv": 0.4, "tracking_step_mv": 800.0},
             "injection": {"injection_low_mv": -1.5, "injection_mv": -1.6, "injection_high_mv": -1.7, "boost_v": 1.42},
             "settling": {"settling_mv": 0.25, "step_mv": 394.0}, "dnl_nominal": nominal,
             "dnl_seed1": {key: 12.5 + 0.1 * index for index, key in enumerate(nominal)}}
    record = {"conditions": {"lsb_mv": 1.5625}}
    figures = cdac.figures_of(found, record)
    assert figures["dnl_lsb"][1] == pytest.approx(0.1 / 1.5625)
    spread = copy.deepcopy(found)
    spread["dnl_nominal"]["step_2"] = 12.6
    with pytest.raises(MeasureError, match="tt is not free of mismatch"):
        cdac.figures_of(spread, record)


def test_compare_without_a_netlist_fails_before_ngspice(sized, tmp_path):
    (tmp_path / "cdac.toml").write_text(sizing.record_text(sized["record"], "a test"))
    (tmp_path / "predicted.toml").write_text(sizing.predicted_text(sized["predicted"], "a test"))
    with pytest.raises(MeasureError, match="no CDAC netlist"):
        cdac.compare(tmp_path / "cdac.toml", tmp_path / "predicted.toml", tmp_path / "none")


# the one ngspice deck: the kit draws every MIM instance on its own under tt_mm

def test_every_mim_instance_draws_its_own_mismatch():
    count, side = 120, 1.65
    lines = ["* unit MIMs under tt_mm", f".lib {pdk.model_library()} tt_mm", ".option seed=1", "vtop top 0 dc 0 ac 1"]
    lines += [f"v{index} b{index} 0 0\nx{index} top b{index} sky130_fd_pr__cap_mim_m3_1 W={side} L={side}"
              for index in range(count)]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    lines += [f"let c = imag(i(v{index})) / (2 * pi * 1e6) * 1e15\necho \"c_{index} = $&c\"" for index in range(count)]
    lines += [".endc", ".end", ""]
    output = run("\n".join(lines), "mim")
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("c_")]
    assert len(values) == count
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    assert mean == pytest.approx(2.0 * (side + 0.15) ** 2, rel=0.01)
    # sw_mm_cmim over the grown side; a sigma of 120 samples spreads by about 7 %
    assert sigma / mean == pytest.approx(0.0047 / (side + 0.15), rel=0.25)
