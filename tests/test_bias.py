import copy
import math
import shutil
import tomllib
from pathlib import Path

import pytest

from tisko import record
from tisko.sizing import bias
from tisko.sizing.equations import evaluate
from tisko.sizing.operating import PredictionError
from tisko.tables import FOLDER

FIXTURES = Path(__file__).resolve().parent / "fixtures"
# allowed distance of the prediction from ngspice at tt and 27 C, as studies/nb_settling.py holds it
ALLOWED = {"gate_v": 0.02, "gm_us": 0.05, "c_nb_ff": 0.05, "tau_ns": 0.10, "settle_ns": 0.10, "drained_ns": 0.10}


# equations against hand figures

def test_net_capacitance_by_hand():
    # M_B's C_gd comes off twice and 40 % of its C_gs once: 363 + 4.7 - 4.6 - 134 + 2 x 363
    found = evaluate(bias.NET, **{"C_gg,B": 363.0, "C_dd,B": 4.7, "C_gd,B": 2.3, "C_gs,B": 335.0, "C_gg,D": 363.0},
                     x_D=0.4)
    assert found == pytest.approx(955.1)


def test_time_constant_and_settling_by_hand():
    values = dict(C_NB=1e-12, g_m=50e-6, g_ds=0.0, e_0=0.10, epsilon=0.013, x_D=0.4, **{"C_gs,D": 0.3e-12})
    assert evaluate(bias.TAU, **values) == pytest.approx(20e-9)
    assert evaluate(bias.LAG, **values) == pytest.approx(1.12)
    # 20 ns times ln(1.12 x 0.10 / 0.013) = 20 ns times ln 8.615
    assert evaluate(bias.SETTLE, **values) == pytest.approx(43.07e-9, rel=1e-3)


def test_slew_by_hand():
    assert evaluate(bias.SLEW, Q_NB=0.5e-12, I_BIAS=7.8e-6) == pytest.approx(64.10e-9, rel=1e-3)


def test_charge_of_a_linear_capacitance():
    # 100 fF + 1000 fF/V from 0 to 0.8 V: 80 + 320 fF V
    assert bias.charge_pc(lambda level: 100.0 + 1000.0 * level, 0.8) == pytest.approx(0.4)


def test_current_at_s_while_nb_charges_by_hand():
    # 7 uA less 40 % of 300 fF times the 1.8 uA left over for 1000 fF
    assert bias.delivered_ua(7.0, 300.0, 7.8, 6.0, 1000.0) == pytest.approx(7.0 - 0.4 * 300 * 1.8 / 1000)


def test_drained_time_of_a_diode_with_a_knee():
    # 1 pF, IBIAS 10 uA, a diode that turns on at 0.5 V with 100 uS: 50 ns of slew, then 10 ns times ln(1 / 0.013)
    def diode(level):
        return max(0.0, 100.0 * (level - 0.5))
    found = bias.charge_time(lambda level: 1000.0, diode, 10.0, 0.6 - 0.013 * 0.1, 0.6)
    assert found == pytest.approx(50.0 + 10.0 * math.log(1 / 0.013), rel=2e-3)


# refusals

def test_missing_device_table_fails(tmp_path):
    shutil.copy(Path(FOLDER) / "mismatch_tt_mm.npz", tmp_path)
    with pytest.raises(PredictionError, match="no table"):
        bias.predict(record.load(), "tt", 27.0, folder=tmp_path)


def test_missing_mismatch_table_fails(tmp_path):
    with pytest.raises(PredictionError, match="mismatch table"):
        bias.predict(record.load(), "tt", 27.0, folder=tmp_path)


def test_unsolvable_gate_voltage_fails():
    design = copy.deepcopy(record.load())
    design["budget"]["discharge_current_ua"] = 5000.0
    with pytest.raises(PredictionError, match="gate voltage of M_B"):
        bias.predict(design, "tt", 27.0)


def test_criterion_above_the_start_fails():
    with pytest.raises(PredictionError, match="criterion"):
        bias.predict(record.load(), "tt", 27.0, start=0.01, criterion=0.013)


def test_diode_that_takes_all_of_ibias_fails():
    with pytest.raises(PredictionError, match="sinks all of IBIAS"):
        bias.charge_time(lambda level: 1000.0, lambda level: 20.0, 10.0, 0.5, 0.6)


# against ngspice

def test_tt_prediction_against_the_simulation():
    simulated = tomllib.loads((FIXTURES / "nb_settling_tt.toml").read_text())
    predicted = bias.predict(record.load(), "tt", 27.0)
    for key, allowed in ALLOWED.items():
        assert predicted[key] / simulated[key] == pytest.approx(1.0, abs=allowed), key


def test_a_sizing_gives_what_its_record_gives():
    class Held:
        def __init__(self, design):
            self.held = design

        def design(self):
            return self.held

    design = record.load()
    expected = bias.predict(design, "ss", 125.0)["tau_ns"]
    assert bias.predict(Held(design), "ss", 125.0)["tau_ns"] == pytest.approx(expected)
