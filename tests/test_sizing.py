import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tisko import compare, pdk, record
from tisko.sizing import equations as eq
from tisko.sizing import offset as offset_prediction
from tisko.sizing import size

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
KT_HOT = 1.380649e-23 * 398.15


def test_embedded_rows_equal_the_locked_limits():
    limits = tomllib.loads((ROOT / "signoff" / "vtc.limits.toml").read_text())
    locked = {row["name"]: (row["figure"], row.get("min"), row.get("max")) for row in limits["spec"]}
    embedded = {name: (row["figure"], row.get("min"), row.get("max")) for name, row in size.load_spec()["rows"].items()}
    assert embedded == locked


# equations against hand figures

def test_gain_and_alpha_by_hand():
    alpha = 1.0 / 1.4
    assert eq.evaluate(eq.ALPHA, C_D=1e-12, C_S=0.4e-12) == pytest.approx(alpha)
    assert eq.evaluate(eq.GAIN, C_D=1e-12, C_S=0.4e-12, I_D=7.9e-6) * 1e9 == pytest.approx(alpha * 0.4 / 7.9 * 1e3)
    assert eq.evaluate(eq.GAIN, C_D=1e-12, C_S=0.4e-12, I_D=7.9e-6) * 1e9 == pytest.approx(36.17, abs=0.01)


def test_kt_c_terms_by_hand():
    series = 1.0 * 0.36 / 1.36 * 1e-12
    sampling = eq.evaluate(eq.SAMPLING, k=1.380649e-23, T=398.15, C_D=1e-12, C_S=0.36e-12)
    assert sampling == pytest.approx(math.sqrt(2 * KT_HOT / series))
    assert sampling * 1e3 == pytest.approx(0.204, abs=0.001)
    assert eq.evaluate(eq.RESET, k=1.380649e-23, T=398.15, C_S=0.36e-12) * 1e3 == pytest.approx(0.1746, abs=0.0005)


def test_lift_pedestal_and_ramps_by_hand():
    values = dict(V_DD=1.8, C_LS=16e-15, C_PED=6e-15, C_S=0.4e-12, C_D=1e-12, I_D=8e-6, V_cm=0.042, V_res=0.025,
                  V_PED=0.0336, t_det=3e-9)
    assert eq.evaluate(eq.LIFT, **values) == pytest.approx(0.072)
    assert eq.evaluate(eq.PEDESTAL, **values) == pytest.approx(0.027 * 1.4)
    alpha = 1 / 1.4
    slope = 8e-6 / 0.4e-12
    assert eq.evaluate(eq.RAMP_N, **values) == pytest.approx((0.072 - alpha * 0.0545) / slope)
    # the P ramp carries V_PED as given, here a measured 33.6 mV against 37.8 mV from C_PED
    assert eq.evaluate(eq.RAMP_P, **values) == pytest.approx((0.072 + alpha * (0.0336 + 0.0545)) / slope + 3e-9)


def test_settling_mirror_and_nb_by_hand():
    tau = 2e3 * 1e-12 * 0.4e-12 / 1.4e-12
    assert eq.evaluate(eq.UNSETTLED, t_s=5.9e-9, R_on=2e3, C_D=1e-12, C_S=0.4e-12) == pytest.approx(math.exp(-5.9e-9 / tau))
    offset = eq.evaluate(eq.MIRROR_OFFSET, swing=0.085, C_D=1e-12, C_S=0.4e-12, **{"g_m/I_D": 7.3}, A_VT=5.5,
                         A_beta=10.0, W=8.0, L=8.0)
    assert offset == pytest.approx(0.085 * 1.4 * math.sqrt(2) * math.hypot(7.3 * 5.5, 10.0) / math.sqrt(128))
    assert eq.evaluate(eq.MIRROR_INL, g_ds=1e-8, dV_S=0.01, I_D=8e-6) == pytest.approx(1e-8 * 0.01 / 8e-6 / 8)


def test_evaluate_refuses_a_missing_value():
    with pytest.raises(ValueError, match="no value for C_S"):
        eq.evaluate(eq.GAIN, C_D=1e-12, I_D=8e-6)


# snapping

def test_kit_mim_density():
    density, growth = eq.mim_density()
    assert density == pytest.approx(2e-15)
    assert growth == pytest.approx(0.15)


@pytest.mark.parametrize("offset, drawn", [(-0.001, 5.0), (0.001, 5.005)])
def test_mim_side_just_under_and_over_a_grid_step(offset, drawn):
    value = eq.mim_value_ff(5.0 + offset, 2e-15, 0.15)
    wanted, side = eq.mim_side(value, 2e-15, 0.15)
    assert wanted == pytest.approx(5.0 + offset)
    assert side == pytest.approx(drawn)
    assert pdk.on_grid(side)
    # the drawn capacitor is never smaller than the wanted one, and differs from it off the grid
    assert eq.mim_value_ff(side, 2e-15, 0.15) >= value
    assert eq.mim_value_ff(side, 2e-15, 0.15) != pytest.approx(value, rel=1e-6)


def test_mim_side_under_the_minimum_is_held_at_it():
    wanted, side = eq.mim_side(1.0, 2e-15, 0.15)
    assert wanted < 1.0 and side == 1.0


def test_mim_side_on_a_grid_point_is_kept():
    wanted, side = eq.mim_side(eq.mim_value_ff(2.815, 2e-15, 0.15), 2e-15, 0.15)
    assert side == pytest.approx(2.815)


# specification input

def write(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", [
    (("[phases]", "[phase]"), r"no \[phases\]"),
    (("rst_ns = 19\n", "rst_ns = 21\n"), "add up to 52"),
    (('reason = "our own rule', 'because = "our own rule'), "give its reason"),
    (("max = 150", 'max = "150"'), "supply_current max must be a number"),
    (("cdac_pf = [1.0, 1.25]", "cdac_pf = [1.25, 1.0]"), "give the least first"),
    (("delay_ns = 3.8", "delay_ns = -3.8"), "delay_ns must be a positive number"),
])
def test_garbled_specification_input_fails(tmp_path, change, message):
    text = size.SPEC.read_text()
    assert change[0] in text
    with pytest.raises(size.SpecError, match=message):
        size.load_spec(write(tmp_path, text.replace(change[0], change[1], 1)))


def test_missing_or_unreadable_specification_input_fails(tmp_path):
    with pytest.raises(size.SpecError, match="cannot read"):
        size.load_spec(tmp_path / "none.toml")
    with pytest.raises(size.SpecError, match="not valid TOML"):
        size.load_spec(write(tmp_path, "[conditions\nvdd = 1.8\n"))


@pytest.mark.parametrize("case, row, equation", [
    ("sizing_noise_share_too_small.toml", "area", "v_reset"),
    ("sizing_gain_past_start.toml", "margin", "T_P"),
])
def test_infeasible_input_names_the_binding_row_and_writes_nothing(tmp_path, case, row, equation):
    out, predicted = tmp_path / "vtc.toml", tmp_path / "predicted.toml"
    with pytest.raises(eq.Infeasible) as found:
        size.run(CASES / case, out, predicted, say=lambda line: None)
    assert (found.value.row, found.value.equation) == (row, equation)
    assert f"row {row}" in str(found.value)
    assert not out.exists() and not predicted.exists()


# the predicted gain against sign-off's, and the planted fault; tests/fixtures/sizing_values.csv is sign-off's
# spec/values.csv of signoff run signoff/vtc.toml on the committed design record

def predicted_from(gains):
    measured = compare.corner_figures(compare.read_values(FIXTURES / "sizing_values.csv"), "supply_current")
    return {"time_gain_ps_per_mv": gains, "supply_current_ua": measured}


GAINS = ("import json, sys; from tisko import record; from tisko.sizing import size; "
         "print(json.dumps(size.gains(size.Sizing.from_record(size.load_spec(), record.load(sys.argv[1])))))")


def test_predicted_gain_holds_against_sign_off():
    rows = compare.read_values(FIXTURES / "sizing_values.csv")
    gains = size.gains(size.Sizing.from_record(size.load_spec(), record.load()))
    lines, failures = compare.corner_lines(rows, predicted_from(gains))
    assert not failures, failures


def test_doubled_current_in_the_gain_equation_fails_the_comparison(tmp_path):
    shutil.copytree(ROOT / "tisko", tmp_path / "tisko", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "gain_current_doubled.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    found = subprocess.run([sys.executable, "-c", GAINS, str(record.DEFAULT)], cwd=tmp_path, capture_output=True,
                           text=True, env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert found.returncode == 0, found.stderr
    gains = json.loads(found.stdout)
    rows = compare.read_values(FIXTURES / "sizing_values.csv")
    _, failures = compare.corner_lines(rows, predicted_from(gains))
    assert len(failures) == 15


OFFSET = ("import json, sys; from tisko import record; from tisko.sizing import size, stages; "
          "design = record.load(sys.argv[1]); sizing = size.Sizing.from_record(size.load_spec(), design); "
          "delays = stages.delays(design, 'tt', 27.0, **size.ramp_inputs(sizing, 'tt', 27.0)); "
          "print(json.dumps(size.predict_offset(sizing, design, delays)[0]))")


def detector_shifted():
    found = tomllib.loads((FIXTURES / "detector_shifted.toml").read_text())
    assert found["record_sha256"] == offset_prediction.record_digest(record.DEFAULT), \
        "tests/fixtures/detector_shifted.toml is not of the committed record; run studies/detector_shifted.py again"
    return found["sigma_mv"]


def predicted_offset(folder):
    found = subprocess.run([sys.executable, "-c", OFFSET, str(record.DEFAULT)], cwd=folder, capture_output=True,
                           text=True, env=dict(os.environ, PYTHONPATH=str(folder)))
    assert found.returncode == 0, found.stderr
    return json.loads(found.stdout)


def test_predicted_detector_offset_holds_against_its_shifted_runs():
    _, failures = compare.detector_lines(detector_shifted(), predicted_offset(ROOT)["detector_sigma_mv"])
    assert not failures, failures


def test_halved_detector_offset_fails_the_comparison(tmp_path):
    shutil.copytree(ROOT / "tisko", tmp_path / "tisko", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "detector_offset_halved.patch")], cwd=tmp_path,
                   check=True)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tables").symlink_to(ROOT / "build" / "tables")
    _, failures = compare.detector_lines(detector_shifted(), predicted_offset(tmp_path)["detector_sigma_mv"])
    assert len(failures) == 1


# passes of the sizing until the drawn sizes repeat

def sized(first_n, second_n=0.42, sample=12.67):
    return {"transistor.detector_n": (first_n, 0.5, 1), "transistor.second_n": (second_n, 0.5, 1),
            "capacitor.sample": (sample, sample), "reference current": 7.8}


def test_sizes_that_repeat_have_settled():
    assert size.settled([sized(2.0), sized(2.1)]) is None
    assert size.settled([sized(2.0), sized(2.1), sized(2.1)]) == 2


@pytest.mark.parametrize("order", [(2.19, 2.175), (2.175, 2.19)])
def test_sizes_alternating_between_two_grid_points_keep_the_wider_stage_one(order):
    passes = [sized(2.0), sized(order[0]), sized(order[1]), sized(order[0])]
    assert passes[size.settled(passes)] == sized(2.19)


@pytest.mark.parametrize("order", [(12.67, 12.675), (12.675, 12.67)])
def test_a_cycle_with_one_stage_one_keeps_the_larger_sizes(order):
    passes = [sized(2.0), sized(2.19, sample=order[0]), sized(2.19, sample=order[1]), sized(2.19, sample=order[0])]
    assert passes[size.settled(passes)] == sized(2.19, sample=12.675)


def test_a_longer_cycle_keeps_its_widest_stage_one():
    widths = [1.94, 2.18, 2.185, 2.19, 2.175, 2.18, 2.185]
    passes = [sized(width) for width in widths]
    assert size.settled(passes) == 3


def stepped(monkeypatch, widths, currents=None):
    """size() with the steps after the sampling capacitor replaced: the detector takes the widths in turn. The
    margin check is left out with them, since the rough sizes that the passes start from do not meet it."""
    widths, currents = iter(widths), iter(currents or [])
    monkeypatch.setattr(size, "check_margin", lambda sizing, found=None: None)
    monkeypatch.setattr(size, "resize_sample", lambda sizing, least, binding: sizing.lines.append("sample"))

    def detector(sizing):
        sizing.transistors["detector_n"] = {"width": next(widths), "length": 0.5, "fingers": 1}
        sizing.lines.append("detector")

    def rest(sizing):
        sizing.current_ua = next(currents, sizing.current_ua)
        return "ff_hot"

    monkeypatch.setattr(size, "size_detector", detector)
    monkeypatch.setattr(size, "size_rest", rest)


@pytest.mark.parametrize("widths", [(2.0, 2.19, 2.175, 2.19), (2.0, 2.175, 2.19, 2.175)])
def test_alternating_detector_ends_on_the_wider_pass(monkeypatch, widths):
    stepped(monkeypatch, widths)
    sizing = size.size(size.load_spec())
    assert sizing.transistors["detector_n"]["width"] == 2.19
    assert sizing.lines == ["sample", "detector"]


def test_sizes_that_repeat_on_the_last_pass_settle(monkeypatch):
    widths = [2.0 + 0.005 * number for number in range(size.PASSES - 1)]
    stepped(monkeypatch, widths + widths[-1:])
    assert size.size(size.load_spec()).transistors["detector_n"]["width"] == widths[-1]


def test_sizes_that_never_settle_stop_and_name_the_part(monkeypatch):
    # the repeat would come one pass past the limit
    stepped(monkeypatch, [2.0 + 0.005 * number for number in range(size.PASSES)] + [2.0 + 0.005 * (size.PASSES - 1)])
    with pytest.raises(size.Unsettled, match=rf"did not settle in {size.PASSES} passes: transistor.detector_n still"):
        size.size(size.load_spec())


def test_a_picked_pass_that_moves_again_fails(monkeypatch):
    stepped(monkeypatch, (2.0, 2.175, 2.19, 2.175), currents=(7.8, 7.8, 7.8, 7.8, 7.9))
    with pytest.raises(size.Unsettled, match="pass 3 of a cycle does not hold its own sizes: reference current move"):
        size.size(size.load_spec())
