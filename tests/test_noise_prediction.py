import math

import pytest

from tisko import record
from tisko.sizing import noise as prediction
from tisko.sizing.operating import Devices, PredictionError

# the noise bench's static figure that each predicted term stands beside
PAIRS = {"reset": "reset", "sampling": "sampling", "zero_switch": "zero_first", "zero_stage": "first_stored",
         "first": "first", "discharge": "discharge"}
FACTOR = 1.5


def test_sampled_terms_by_hand():
    found = prediction.predict(record.load())
    kt = prediction.BOLTZMANN * 300.15
    node, alpha = found["node_ff"] * 1e-15, found["alpha"]
    assert alpha == pytest.approx(1e-12 / (1e-12 + node))
    assert found["contributors"]["reset"] == pytest.approx(math.sqrt(2 * kt / node) * 1e3)
    series = 1e-12 * node / (1e-12 + node)
    assert found["contributors"]["sampling"] == pytest.approx(math.sqrt(2 * kt / series) * 1e3)
    assert found["total_mv"] == pytest.approx(math.sqrt(sum(value ** 2 for value in found["contributors"].values())))


def test_node_is_the_sum_of_its_parts_with_the_dummies_on():
    design = record.load()
    parts = Devices(design)
    terms = prediction.node_terms(parts, 1.8, 0.9, 100.0)
    assert prediction.node_capacitance(parts, 1.8, 0.9, 100.0) == pytest.approx(sum(terms.values()))
    # a dummy that is on holds its channel on S besides the two junctions that it would hold off
    for device, name, drain in (("nfet_01v8", "sample_n", 0.9), ("pfet_01v8", "sample_p", 0.9)):
        half = parts.part(name)["fingers"] // 2
        off = 2 * parts.figure(device, name, "cdd", 0.0, drain, 0.0, fingers=half) * 1e15
        assert terms[f"{name}_dummies"] > off * 1.5
    # stage 1's input through C_C1 is a series pair
    coupling = design["capacitor"]["coupling_first"]["value_ff"]
    assert terms["detector"] == pytest.approx(coupling * 100.0 / (coupling + 100.0))


# listed miss: the switches, the sampling switch's dummies and stage 1's input add 41 % to the drawn capacitors on S,
# whose C_S is now 224 fF, past the 20 % that this bound was written for
@pytest.mark.xfail(strict=True, reason="listed miss: the parasitics on S are 41 % of the drawn capacitors")
def test_node_capacitance_is_the_record_and_a_little():
    design = record.load()
    found = prediction.predict(design)
    drawn = sum(design["capacitor"][name]["value_ff"] for name in ("sample", "level_shift_p", "pedestal"))
    assert drawn < found["node_ff"] < 1.2 * drawn


def test_hot_is_noisier_than_room():
    design = record.load()
    room, hot = (prediction.predict(design, "tt", temp)["total_mv"] for temp in (27, 125))
    assert hot > room * math.sqrt(398.15 / 300.15) * 0.95


@pytest.mark.parametrize("part, key, larger, smaller, contributor", [
    ("coupling_first", "value_ff", 600.0, 300.0, "zero_stage"),
    ("sample", "value_ff", 660.0, 330.0, "reset"),
])
def test_term_grows_when_its_capacitor_shrinks(part, key, larger, smaller, contributor):
    found = []
    for value in (larger, smaller):
        design = record.load()
        design["capacitor"][part][key] = value
        found.append(prediction.predict(design)["contributors"][contributor])
    assert found[1] > found[0]


def test_missing_tables_fail(tmp_path):
    with pytest.raises(PredictionError):
        prediction.predict(record.load(), folder=tmp_path)


def test_missing_part_fails():
    design = record.load()
    del design["transistor"]["zero_n"]
    with pytest.raises(PredictionError, match=r"no \[transistor.zero_n\]"):
        prediction.predict(design)


# against the noise bench's integrated densities, at tt and at 27 and 125 C

@pytest.fixture(scope="module", params=[27, 125])
def bench(request, noise_benches):
    found = noise_benches(request.param)
    return {"static": found["found"]["static"],
            "predicted": prediction.predict(found["design"], "tt", request.param)["contributors"]}


# listed miss: the auto-zero switch's term read 0.62 of the noise bench's at 27 C and 0.63 at 125 C at a01420f, past
# the factor of 1.5, with stage 1 at 2/0.2 um; the cause is not found yet
ZERO_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the auto-zero switch's term is about 0.6 of the bench's")


@pytest.mark.parametrize("term", [pytest.param(term, marks=ZERO_MISS) if term == "zero_switch" else term
                                  for term in sorted(PAIRS)])
def test_term_against_the_noise_bench(bench, term):
    predicted, measured = bench["predicted"][term], bench["static"][PAIRS[term]] * 1e3
    assert 1 / FACTOR <= predicted / measured <= FACTOR, f"{term}: {predicted:.3f} mV against {measured:.3f} mV"
