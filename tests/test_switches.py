import math

import pytest

from tisko.sizing import equations as eq
from tisko.sizing import switches
from tisko.sizing.operating import PredictionError


class Linear:
    """A reset gate that conducts g (S per finger) times the gap, its V_T shifts moving g by a factor each."""

    def __init__(self, conductance, fingers=1, sigma_mv=(10.0, 10.0), factor=0.05):
        self.conductance, self.fingers, self.sigma, self.factor = conductance, fingers, sigma_mv, factor

    def current(self, device, name, vgs, vds, vsb):
        level = 0.9 - vds
        shift = (1.8 - level - vgs) if device == "nfet_01v8" else (0.9 - vgs)
        share = 0.9 if device == "nfet_01v8" else 0.1
        return share * self.fingers * self.conductance * vds * (1 - self.factor * shift / 0.01)

    def sigmas(self, device, name, fingers=None):
        return (self.sigma[0] if device == "nfet_01v8" else self.sigma[1]) / math.sqrt(self.fingers), 0.0


def test_shortfall_of_a_linear_gate_is_an_rc_decay():
    parts = Linear(1e-5, fingers=10)
    start, capacitance_ff, duration_ns = 0.15, 1000.0, 20.0
    tau_ns = capacitance_ff * 1e-15 / (10 * 1e-5) * 1e9
    found = switches.shortfall(parts, 1.8, 0.9, start, capacitance_ff, duration_ns)
    assert found == pytest.approx(start * math.exp(-duration_ns / tau_ns), rel=0.01)


def test_reset_share_by_hand():
    # with both devices' V_T raised by sigma, the current falls by 5 % a 10 mV step, so u_R rises by
    # u_R * (T / tau) * 0.05 * (sigma / 10 mV) for each device, in the share that it conducts
    parts = Linear(1e-5, fingers=4, sigma_mv=(10.0, 10.0))
    start, capacitance_ff, duration_ns = 0.15, 1000.0, 10.0
    tau_ns = capacitance_ff * 1e-15 / (4 * 1e-5) * 1e9
    nominal, share = switches.reset_share(parts, 1.8, 0.9, start, capacitance_ff, duration_ns)
    assert nominal == pytest.approx(start * math.exp(-duration_ns / tau_ns), rel=0.01)
    step = 0.05 * (10.0 / 2) / 10.0
    terms = [nominal * duration_ns / tau_ns * step * weight for weight in (0.9, 0.1)]
    assert share == pytest.approx(math.sqrt(2) * math.hypot(*terms) * 1e3, rel=0.05)


def test_more_fingers_leave_less():
    few, many = (switches.reset_share(Linear(1e-5, fingers=count), 1.8, 0.9, 0.15, 1000.0, 20.0)
                 for count in (2, 8))
    assert many[0] < few[0] and many[1] < few[1]


@pytest.mark.parametrize("keyword, value", [("start", -0.1), ("capacitance_ff", 0.0), ("duration_ns", float("nan")),
                                            ("start", "0.1")])
def test_reset_inputs_must_be_positive_numbers(keyword, value):
    inputs = {"start": 0.15, "capacitance_ff": 1000.0, "duration_ns": 20.0, keyword: value}
    with pytest.raises(PredictionError, match="positive"):
        switches.shortfall(Linear(1e-5), 1.8, 0.9, **inputs)


def test_a_gate_that_never_conducts_fails():
    with pytest.raises(PredictionError, match="no current"):
        switches.shortfall(Linear(0.0), 1.8, 0.9, 0.15, 1000.0, 20.0)


def test_reset_constants_by_hand():
    parts = Linear(1e-5, fingers=4)
    assert switches.reset_constants(parts, 1.8, 0.9, 1000.0, 20.0) == pytest.approx(20e-9 * 4e-5 / 1e-12)


def test_steer_share_by_hand():
    class Steer:
        def figures(self, device, name, vgs, vds, vsb):
            return {"cdd": 1e-15, "gm": 1e-4, "gds": 3e-4, "gmb": 0.0}

        def sigmas(self, device, name, fingers=None):
            return 8.0, 0.0

    mirror = {"drain": 0.85, "output": {"cdd": 4e-15}, "steer": {"cdd": 1e-15, "gm": 1e-4, "gds": 3e-4, "gmb": 0.0}}
    found = switches.steer_share(Steer(), mirror, 1.8, 400.0, 0.7)
    # 6 fF on the drain, a quarter of a threshold step reaching it, both devices of both sides
    assert found == pytest.approx(2 * 6.0 * 0.25 * 8.0 / (400.0 * 0.7))


def test_steer_share_of_the_record_falls_with_width():
    from tisko import record
    from tisko.sizing.operating import mirror_point

    design = record.load()
    shares = []
    for width in (1.0, 2.0):
        changed = {**design, "transistor": {**design["transistor"],
                                            "steer": {**design["transistor"]["steer"], "width": width}}}
        parts = eq.devices(changed, "ss", -40.0)
        node = eq.node_ff(changed, parts, 1.8, 0.9)
        current = design["budget"]["discharge_current_ua"]
        shares.append(switches.steer_share(parts, mirror_point(parts, 1.8, 0.9, current), 1.8, node, 0.72))
    assert shares[1] < shares[0]


def test_reset_phase_by_hand():
    # 11.5 mV/ns for 21 ns is 241.5 mV, less a lift of 77.7 mV
    found = switches.reset_phase(11.5, 77.7, 389.7, 956.6, 21.0, 19.0)
    assert found["start"] == pytest.approx(0.1638)
    assert found["capacitance_ff"] == pytest.approx(1346.3)
    assert found["duration_ns"] == pytest.approx(19.0 - switches.RST_RELEASE_NS)


def test_reset_phase_that_ends_above_vcm_starts_at_the_least_gap():
    assert switches.reset_phase(1.0, 80.0, 389.7, 956.6, 21.0, 19.0)["start"] == 1e-3
