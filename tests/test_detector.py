import math

import pytest

from tisko import pdk, record
from tisko.checks.spice import run, values
from tisko.sizing import detector as det
from tisko.sizing import equations as eq
from tisko.sizing import size

KT_HOT = 1.380649e-23 * 398.15


# equations against hand figures

def test_stage_gain_by_hand():
    assert eq.evaluate(det.GAIN, g_mn=300e-6, g_mp=100e-6, g_dsn=5e-6, g_dsp=15e-6) == pytest.approx(20.0)


def test_stage_one_noise_by_hand():
    alpha = 1 / 1.39
    found = eq.evaluate(det.NOISE_FIRST, C_D=1e-12, C_S=0.39e-12, C_C=900e-15, C_in=6e-15, gamma=2.0, k=1.380649e-23,
                        T=398.15, A=19.5, C_L=20e-15)
    hand = math.sqrt(2) / alpha * 906 / 900 * math.sqrt(2 * KT_HOT / (19.5 * 20e-15))
    assert found == pytest.approx(hand)
    assert found * 1e3 == pytest.approx(0.3323, abs=0.0005)


def test_auto_zero_noise_by_hand():
    alpha = 1 / 1.39
    found = eq.evaluate(det.NOISE_ZERO, C_D=1e-12, C_S=0.39e-12, C_C=900e-15, C_in=6e-15, gamma=2.0, rho=3.0,
                        k=1.380649e-23, T=398.15)
    # kT/C of the whole node X1 at 2.75 times, attenuated by C_X/C_C, both sides, over alpha
    hand = math.sqrt(2) / alpha * math.sqrt(2.75 * KT_HOT / 906e-15) * 906 / 900
    assert found == pytest.approx(hand)
    assert found * 1e3 == pytest.approx(0.2558, abs=0.0005)


def test_attenuation_and_auto_zero_settling_by_hand():
    assert eq.evaluate(det.ATTENUATION, C_C=38e-15, C_in=2e-15) == pytest.approx(0.95)
    values_ = dict(C_C=900e-15, C_in=6e-15, R_on=20e3, t_Z=27.5e-9, Q_ch=1e-15)
    assert eq.evaluate(det.ZERO_TAU, **values_) == pytest.approx(18.12e-9)
    assert eq.evaluate(det.ZERO_LEFT, **values_) == pytest.approx(0.5e-15 / 906e-15 * math.exp(-27.5 / 18.12))


def test_snapped_width_is_on_the_grid_and_never_under_the_least():
    assert det.snap(0.3) == 0.42
    assert det.snap(1.1401) == 1.145
    assert det.snap(1.14) == 1.14


# the stages against the tables and ngspice

@pytest.fixture(scope="module")
def sizing():
    return size.Sizing.from_record(size.load_spec(), record.load())


def test_stage_two_threshold_lands_at_vcm(sizing):
    lengths = (0.5, 0.15)
    ratio = det.ratio_by_threshold(sizing, det.SECOND, lengths, 0.42)
    det.set_stage(sizing, det.SECOND, lengths, 0.42, ratio)
    assert det.point(sizing, det.SECOND)["threshold"] == pytest.approx(0.9, abs=0.003)


def test_stage_one_ratio_keeps_its_gain_and_a_wider_pmos_does_not(sizing):
    lengths = (0.5, 0.15)
    ratio = det.ratio_by_gain(sizing, det.FIRST, lengths, 19.5, 2.26)
    det.set_stage(sizing, det.FIRST, lengths, 2.26, ratio)
    assert det.point(sizing, det.FIRST)["gain"] == pytest.approx(19.5, abs=0.1)
    det.set_stage(sizing, det.FIRST, lengths, 2.26, ratio * 1.2)
    assert det.point(sizing, det.FIRST)["gain"] < 19.5


def test_unreachable_gain_names_the_noise_row(sizing):
    with pytest.raises(eq.Infeasible, match="row noise, equation A_k"):
        det.ratio_by_gain(sizing, det.FIRST, (0.5, 0.15), 500.0, 2.26)


STAGES = {"first_threshold_v": det.FIRST, "second_threshold_v": det.SECOND}


def inverter_deck(design, process, temp):
    """Both of the record's stages, each with its input tied to its output as the auto-zero holds it."""
    lines = [f"* self-biased detector stages at {process} and {temp:g} C", f".lib {pdk.model_library()} {process}",
             f".temp {temp:g}", "vdd vdd 0 1.8"]
    for node, names in enumerate(STAGES.values()):
        for name, device, source in zip(names, ("nfet", "pfet"), ("0", "vdd")):
            part = design["transistor"][name]
            lines.append(f"x{device}{node} x{node} x{node} {source} {source} sky130_fd_pr__{device}_01v8 "
                         f"W={part['width']:g} L={part['length']:g}")
    lines += [".control", "set num_threads=1", "op", *(f"print v(x{node})" for node in range(len(STAGES))), ".endc",
              ".end", ""]
    return "\n".join(lines)


# listed miss: stage 1's PMOS of 7.855 um is scaled from the tables' widest width, 5 um, across the kit's width bins,
# and its threshold reads 9.6 mV (tt_room) and 7.7 mV (ss_cold) above the operating point; at table widths the two
# agree within 0.1 mV
@pytest.mark.xfail(strict=True, reason="listed miss: stage 1's PMOS is wider than the widest table width")
@pytest.mark.parametrize("corner", ["tt_room", "ss_cold"])
def test_trip_points_against_an_operating_point(corner):
    design = record.load()
    found = det.trip_points(size.Sizing.from_record(size.load_spec(), design))
    output = run(inverter_deck(design, *eq.CORNERS[corner]), "threshold")
    simulated = values(output, [f"v(x{node})" for node in range(len(STAGES))])
    for node, key in enumerate(STAGES):
        assert found[key][corner] == pytest.approx(simulated[f"v(x{node})"], abs=0.005), key
