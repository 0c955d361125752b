import math

import numpy
import pytest

from tisko import record
from tisko.checks.spice import MeasureError
from tisko.sizing import delvto, stages
from tisko.sizing.operating import Devices, PredictionError

# offset.figures() of the mc bench without mismatch at tt, 27 C on the committed record (python -m
# tisko.sizing.stages --check)
# the nominal mc run of the committed record (studies/offset_seeds.toml was written by the same command)
NGSPICE_NS = {"first_ns": 0.821, "second_ns": 0.316, "gates_ns": 0.259}


class Conductance:
    """A device whose current is fixed plus a conductance times V_DS, as (current, g_ds, g_m) of one case."""

    def __init__(self, current=0.0, conductance=0.0):
        self.current, self.conductance = current, conductance

    def __call__(self, vgs, vds):
        vds = numpy.atleast_1d(numpy.asarray(vds, float))
        return numpy.stack([self.current + self.conductance * vds, numpy.full(vds.shape, self.conductance),
                            numpy.zeros(vds.shape)])


@pytest.fixture(scope="module")
def design():
    return record.load()


# the V_T shifts move the full gate drive here, which needs no ngspice run; test_sizing.py holds the shares
# with the delvto efficacy against the shifted runs
@pytest.fixture(scope="module")
def tt(design):
    return stages.analyse(design, efficacy=False)


# each equation at one point

def test_constant_current_slews_its_load():
    # 10 uA into 10 fF for 0.5 ns is 0.5 V
    output = numpy.array([0.2])
    for _ in range(100):
        output = stages.settle(Conductance(), Conductance(10e-6), 0.0, output, 10e-15, 5e-12, 1.8)
    assert output[0] == pytest.approx(0.7, rel=1e-9)


def test_conductance_discharges_its_load_as_rc():
    # 10 uS on 10 fF is tau = 1 ns, so 1 V falls to exp(-1) V after 1 ns
    output = numpy.array([1.0])
    for _ in range(1000):
        output = stages.settle(Conductance(0.0, 10e-6), Conductance(), 1.0, output, 10e-15, 1e-12, 1.8)
    assert output[0] == pytest.approx(math.exp(-1), rel=1e-3)


def test_crossing_is_interpolated_after_its_start():
    times = numpy.linspace(0, 1e-9, 11)
    values = numpy.column_stack([numpy.linspace(0, 1, 11), numpy.linspace(1, 0, 11)])
    rising = stages.crossing(times, values[:, :1], 0.25, True, numpy.zeros(1))
    falling = stages.crossing(times, values[:, 1:], 0.25, False, numpy.full(1, 0.5e-9))
    assert rising[0] == pytest.approx(0.25e-9)
    assert falling[0] == pytest.approx(0.75e-9)


def test_missing_crossing_fails():
    times = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(PredictionError, match="no crossing"):
        stages.crossing(times, numpy.zeros((11, 1)), 0.9, True, numpy.zeros(1))


def test_current_follows_the_tables(design):
    parts = Devices(design)
    current = stages.Current(parts, "nfet_01v8", "detector_n")
    found = current(numpy.array([0.8]), numpy.array([0.8]))
    table = parts.figures("nfet_01v8", "detector_n", 0.8, 0.8, 0.0)
    assert found[0, 0] == pytest.approx(table["id"], rel=0.01)
    assert found[2, 0] == pytest.approx(table["gm"], rel=0.02)


def test_one_case_in_floats_gives_the_same_bits(design):
    current = stages.Current(Devices(design), "pfet_01v8", "detector_p")
    vgs, vds = numpy.array([0.31, 0.97, -0.2, 1.9]), numpy.array([1.2, 0.004, 0.5, 2.0])
    found = current(vgs, vds)
    for case in range(len(vgs)):
        assert current.at(float(vgs[case]), float(vds[case])) == found[:, case].tolist()


def test_stage_one_alone_gives_the_delays_of_the_whole_integration(design):
    model = stages.Detector(design, "ss", -40)
    swings, zero = numpy.array([0.1, 0.074]), numpy.zeros((2, len(stages.PATH)))
    whole = model.run(zero, zero, swings, 19.8e6, held=0.002, zeroed=-0.003)["first"]
    assert model.first_delays(swings, 19.8e6, held=0.002, zeroed=-0.003).tolist() == whole.tolist()


def test_threshold_shift_moves_the_gate_drive(design):
    current = stages.Current(Devices(design), "pfet_01v8", "detector_p")
    shifted = stages.Batch(current, numpy.array([1e-3]), numpy.array([0.01]))
    expected = 1.01 * current(numpy.array([0.979]), numpy.array([0.98]))[0, 0]
    assert shifted(numpy.array([0.98]), numpy.array([0.98]))[0, 0] == pytest.approx(expected, rel=1e-3)


def test_efficacy_scales_the_shift(design):
    current = stages.Current(Devices(design), "pfet_01v8", "detector_p")
    shifted = stages.Batch(current, numpy.array([1e-3]), numpy.array([0.0]), lambda vgs, vds: 0.8)
    expected = current(numpy.array([0.9792]), numpy.array([0.98]))[0, 0]
    assert shifted(numpy.array([0.98]), numpy.array([0.98]))[0, 0] == pytest.approx(expected, rel=1e-3)


def test_efficacy_is_bilinear_and_held_at_the_ends():
    table = delvto.Efficacy((0.6, 1.8), (0.1, 1.7), [[1.0, 2.0], [3.0, 4.0]])
    assert table(1.2, 0.9) == pytest.approx(2.5)
    found = table(numpy.array([0.0, 2.0, 1.2]), numpy.array([0.9, 0.1, 3.0]))
    assert found == pytest.approx([1.5, 3.0, 3.0])
    assert table(numpy.array([0.6, 1.8]), 0.1) == pytest.approx([1.0, 3.0])


# delvto against g_m in ngspice: the nfet moves the full gate drive, the pfet clearly less, both with
# |V_DS| at 1.5 V and V_GS near the detector's threshold

def test_efficacy_of_each_device_type():
    nfet, pfet = delvto.measure([("nfet_01v8", 2.26, 0.5, 0.85, 1.5), ("pfet_01v8", 1.14, 0.15, 0.95, 1.5)], "tt", 27)
    assert nfet == pytest.approx(1.0, abs=0.05)
    assert 0.6 < pfet < 0.9


@pytest.mark.parametrize("output, message", [("up0 = 1.2e-05\ndown0 = 1.1e-05\nshift0 = 0.01\n", "0 values of gm0"),
                                             ("up0 = 1.2e-05\ndown0 = 1.1e-05\ngm0 = 1.0e-0?\nshift0 = 0.01\n",
                                              "no number"),
                                             ("up0 = 1.2e-05\ndown0 = 1.1e-05\ngm0 = 1e-4\nshift0 = 0\n",
                                              "delvto step")])
def test_garbled_efficacy_run_fails(monkeypatch, output, message):
    monkeypatch.setattr(delvto, "run", lambda text, name: output)
    with pytest.raises(MeasureError, match=message):
        delvto.efficacy("nfet_01v8", 0.42, 0.15, 0.9, 1.5)


# the model on the tables at tt, 27 C

def test_delays_at_tt_against_ngspice(tt):
    for key, measured in NGSPICE_NS.items():
        assert tt["delays"][key] == pytest.approx(measured, rel=0.2), key


def test_offset_groups_at_tt(tt):
    found = tt["offset_mv"]
    assert found["detector_first"] > found["detector_second"] > found["output_gates"] > 0
    assert found["total"] == pytest.approx(math.sqrt(sum(found[group] ** 2 for group in stages.GROUPS)))
    first = tt["sensitivity"]["MI1P"]["vt_ps_per_mv"]
    assert first[0] > 0 and abs(first[1]) < first[0] and tt["sensitivity"]["MI2N"]["vt_ps_per_mv"][0] == 0


def test_zeroed_level_delays_stage_one(design):
    # S zeroed 10 mV below VCM must fall 10 mV further, 0.5 ns at 20 mV/ns
    plain = stages.delays(design, slope=20.0)
    lower = stages.delays(design, slope=20.0, zeroed=-10.0)
    assert lower["first_ns"] - plain["first_ns"] == pytest.approx(0.5, rel=0.05)


def test_ramp_that_never_reaches_vcm_fails(design):
    with pytest.raises(PredictionError, match="zeroed level"):
        stages.delays(design, slope=0.5)


def test_missing_tables_fail(design, tmp_path):
    with pytest.raises(PredictionError):
        stages.analyse(design, folder=tmp_path)


# the sizing's searches shift one group alone; the output gates' integration starts from the last moment at which
# every case's Y2 was high, so fewer cases can move that start and a share by a few tenths of a per cent

@pytest.mark.parametrize("group", ["detector_first", "output_gates"])
def test_one_group_alone_gives_the_same_share_as_all(design, tt, group):
    alone = stages.analyse(design, efficacy=False, groups=(group,))
    assert alone["sigma_ps"][group] == pytest.approx(tt["sigma_ps"][group], rel=0.01)
    assert alone["sigma_ps"]["total"] == alone["sigma_ps"][group]
    assert set(alone["sensitivity"]) == set(stages.GROUPS[group])


@pytest.mark.parametrize("groups", [("detector_third",), ()])
def test_unknown_or_no_group_fails(design, groups):
    with pytest.raises(PredictionError, match="offset groups"):
        stages.analyse(design, efficacy=False, groups=groups)
