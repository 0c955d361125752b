import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tisko import netlist, record
from tisko.sizing import size
from tisko.checks import vtc
from tisko.checks.spice import MeasureError, run, values

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.write(record.load(), folder)
    return folder


def body(folder):
    text = (folder / "vtc.spice").read_text()
    return [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]


def test_vtc_holds_kit_devices_and_our_cells_only(netlists):
    for line in body(netlists):
        words = line.split()
        assert words[0].startswith("X"), f"not a subcircuit instance: {line}"
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), words[-1])
        assert model in ("vtc_cap", "vtc_source") or model.startswith("sky130_fd_pr__"), line
        assert not re.search(r"\b(m|mult)=", line, re.I), line


def test_vtc_has_no_ideal_element(netlists):
    ideal = [line for line in body(netlists) if line[0].upper() in "VIBEFGHSWRCLTK"]
    assert not ideal


def test_instance_names_are_unique(netlists):
    names = [line.split()[0] for line in body(netlists)]
    assert len(names) == len(set(names))


def test_sampling_dummies_need_even_fingers(tmp_path):
    text = Path(record.DEFAULT).read_text().replace("[transistor.sample_n]\nwidth = 2.0\nlength = 0.15\nfingers = 10",
                                                    "[transistor.sample_n]\nwidth = 2.0\nlength = 0.15\nfingers = 9")
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="even finger count"):
        netlist.write(record.load(path), tmp_path / "out")


def test_benches_take_the_reference_current_of_the_record():
    wanted = tomllib.loads(Path(record.DEFAULT).read_text())["budget"]["discharge_current_ua"]
    for bench in ("ramp", "power", "mc", "tnoise", "noise"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert float(re.search(r"ibias_ua=([\d.]+)", text).group(1)) == wanted, bench


def test_benches_take_the_phases_of_the_record():
    conditions = tomllib.loads(Path(record.DEFAULT).read_text())["conditions"]
    phases = tomllib.loads(size.SPEC.read_text())["phases"]
    assert conditions["start_ns"] == phases["start_ns"]
    for bench in ("ramp", "power", "mc", "tnoise"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        for name, key in (("lift_len", "lift_ns"), ("start_len", "start_ns")):
            assert float(re.search(rf"{name}=([\d.]+)n", text).group(1)) == phases[key], (bench, name)


def test_reset_point_refuses_a_dead_mirror():
    point = {"vdd_ua": 40.0, "vcm_ua": 0.0, "input_ff": 6.0, "threshold": 0.8}
    with pytest.raises(MeasureError, match="mirror is off"):
        vtc.hand_gain(record.load(), point)


def shortened(deck, stop, window=None, step=None):
    """A bench deck with KLU, as sign-off runs it, cut short at stop in every tran line, and its measurement
    window moved (old, new) in every line that names it. A step, if given, replaces the deck's own with
    trtol=1; at 50 ps that moves the supply current by 0.04 %."""
    pattern = r"^(\s*tran\s+)(\S+)(\s+)\S+\s*$"
    deck, count = re.subn(pattern, lambda match: f"{match[1]}{step or match[2]}{match[3]}{stop}", deck, flags=re.M)
    assert count, "the bench deck has no tran line"
    if window:
        old, new = window
        assert old in deck, f"the bench deck measures no window {old}"
        deck = deck.replace(old, new)
    options = "klu trtol=1" if step else "klu"
    return deck.replace("\n.control\n", f"\n.option {options}\n.control\n", 1)


@pytest.fixture(scope="module")
def runs(netlists):
    """The reset point and the two benches at tt and 27 C, started two at a time. Each test takes the result
    of its own runs, so that a failed run fails only the tests that read it."""
    # the warm-up and three residues over the ramp bench's full span, which a line needs at least
    ramp = vtc.bench_deck("ramp", netlists, "tt", 27, params={"r1": "-25m", "r2": "0", "r3": "25m"})
    # one conversion settles the power bench: the second period's mean is the fourth's to 0.001 %
    power = vtc.bench_deck("power", netlists, "tt", 27)
    jobs = {"ramp": lambda: run(shortened(ramp, "215n"), "ramp", vtc.post_script("ramp", 1.8)),
            "power": lambda: run(shortened(power, "130n", ("from=180n to=230n", "from=80n to=130n"), "50p"), "power"),
            "reset": lambda: vtc.reset_point(netlists, "tt", 27, record.load()["budget"]["discharge_current_ua"])}
    with ThreadPoolExecutor(max_workers=2) as pool:
        return {name: pool.submit(job) for name, job in jobs.items()}


# listed miss: the hand figure counts C_S, C_LS, C_PED and stage 1's input through C_C1 only, and the reset gate,
# the sampling switch, the steering pair and the mirror drain behind it now add enough to S, against a smaller
# C_S, that the ramp bench reads about 32 % more than the 51.1 ps/mV by hand at tt and 27 C; tisko size counts
# them and is held within 10 % at the 15 corners by tisko compare
@pytest.mark.xfail(strict=True, reason="listed miss: the hand time gain leaves out the switches on S")
def test_time_gain_by_hand_against_the_ramp_bench(runs):
    hand = vtc.hand_gain(record.load(), runs["reset"].result())["time_gain_ps_per_mv"]
    output = runs["ramp"].result()
    assert "* conversion 3: residue +25.00 mV" in output
    bench = values(output, ["time_gain_ps_per_mv"])["time_gain_ps_per_mv"]
    assert bench > 0
    assert abs(hand - bench) <= 0.15 * bench, f"hand {hand:.2f} against ramp bench {bench:.2f} ps/mV"


def test_supply_current_by_hand_against_the_power_bench(runs):
    hand = vtc.hand_current(runs["reset"].result(), record.load()["budget"]["discharge_current_ua"])
    bench = values(runs["power"].result(), ["supply_current_ua"])["supply_current_ua"]
    assert abs(hand - bench) <= 0.15 * bench, f"hand {hand:.1f} against power bench {bench:.1f} uA"


def test_hand_gain_by_numbers():
    design = record.load()
    point = {"vdd_ua": 40.0, "vcm_ua": 16.0, "input_ff": 6.0, "threshold": 0.8}
    found = vtc.hand_gain(design, point)
    parts = design["capacitor"]
    node = (parts["sample"]["value_ff"] + parts["level_shift_p"]["value_ff"] + parts["pedestal"]["value_ff"]
            + 1 / (1 / parts["coupling_first"]["value_ff"] + 1 / 6.0))
    assert found["node_ff"] == pytest.approx(node)
    assert found["time_gain_ps_per_mv"] == pytest.approx(1000 / (1000 + node) * node / 8.0)
    assert vtc.hand_current(point, 7.9) == pytest.approx(63.9)


def test_bench_runner_fails_on_a_missing_bench_or_netlist(tmp_path):
    with pytest.raises(MeasureError, match="no bench"):
        vtc.bench("nobench", tmp_path, "tt", 27)
    with pytest.raises(MeasureError, match="ngspice (stopped|failed)"):
        vtc.bench("power", tmp_path, "tt", 27)


@pytest.mark.parametrize("seed", [0, -1, 1.5, True])
def test_bench_deck_refuses_a_seed_that_draws_no_fixed_sample(tmp_path, seed):
    with pytest.raises(MeasureError, match="mismatch seed"):
        vtc.bench_deck("mc", tmp_path, "tt", 27, seed=seed)


def test_bench_deck_of_a_mismatch_sample(tmp_path):
    deck = vtc.bench_deck("mc", tmp_path, "tt", 27, seed=3).splitlines()
    assert deck[1].endswith(" tt_mm") and deck[2] == ".option seed=3"
    nominal = vtc.bench_deck("mc", tmp_path, "tt", 27).splitlines()
    assert nominal[1].endswith(" tt") and not any(line.startswith(".option seed") for line in nominal)
