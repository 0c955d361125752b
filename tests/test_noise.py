import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from tisko import noise
from tisko.checks import vtc
from tisko.checks.spice import MeasureError, run
from tisko.conversions import WaveformError
from test_conversions import VDD, bench, rising

GAIN = 36e-9  # s/V, 36 ps/mV
PEDESTAL = 1.3e-9


def conversion(residue, delta, missing=False):
    start = 38e-9
    return {"residue": residue, "p": None if missing else start + PEDESTAL + delta, "n": start, "fall": 50e-9}


def schedule(deltas, gain=GAIN, ends=4):
    """A warm-up, `ends` conversions at -20 and at +20 mV, then one at 0 mV for each delta (s)."""
    found = [conversion(0.0, 0.0)]
    found += [conversion(-20e-3, gain * -20e-3) for _ in range(ends)]
    found += [conversion(20e-3, gain * 20e-3) for _ in range(ends)]
    found += [conversion(0.0, delta) for delta in deltas]
    return found


def normal(count, sigma, seed=3):
    values = numpy.random.default_rng(seed).standard_normal(count)
    return (values - values.mean()) / values.std(ddof=1) * sigma


# the transient bench's figures on synthetic edges

def test_known_sigma_over_the_gain():
    figures = noise.transient_figures(schedule(normal(100, 18e-12)))
    assert figures["time_gain_ps_per_mv"] == pytest.approx(36.0, rel=1e-3)
    assert figures["noise_mv_rms"] == pytest.approx(0.5, rel=1e-3)
    assert figures["conversions"] == 100 and figures["missing_edges"] == 0
    assert figures["spread_pct"] == pytest.approx(100 / math.sqrt(198))


def test_missing_edge_is_counted():
    found = schedule(normal(101, 18e-12))
    found[20] = conversion(0.0, 0.0, missing=True)
    figures = noise.transient_figures(found)
    assert figures["missing_edges"] == 1 and figures["conversions"] == 100


@pytest.mark.parametrize("count, passes", [(99, False), (100, True)])
def test_fewer_than_100_at_zero_fails(count, passes):
    found = schedule(normal(count, 18e-12))
    if passes:
        assert noise.transient_figures(found)["conversions"] == count
    else:
        with pytest.raises(WaveformError, match="fewer than 100"):
            noise.transient_figures(found)


def test_swapped_outputs_fail():
    with pytest.raises(WaveformError, match="swapped"):
        noise.transient_figures(schedule(normal(100, 18e-12), gain=-GAIN))


def test_no_gain_conversions_fail():
    with pytest.raises(WaveformError, match="no time gain"):
        noise.transient_figures(schedule(normal(100, 18e-12), ends=0))


def test_stray_residue_fails():
    found = schedule(normal(100, 18e-12))
    found[3] = conversion(-15e-3, GAIN * -15e-3)
    with pytest.raises(WaveformError, match="-15.00 mV"):
        noise.transient_figures(found)


def test_waveform_file(tmp_path):
    periods = [(0.0, rising(11000.0), rising(11000.0))]
    periods += [(residue, rising(11000.0 + 36.0 * residue / 2), rising(11000.0 - 36.0 * residue / 2))
                for residue in [-20.0] * 4 + [20.0] * 4]
    periods += [(0.0, rising(11000.0 + jitter), rising(11000.0)) for jitter in normal(100, 18.0)]
    path = bench(tmp_path / "tnoise.txt", periods)
    figures, found = noise.transient_file(path, VDD)
    assert len(found) == 109
    assert figures["noise_mv_rms"] == pytest.approx(0.5, rel=1e-3)


def test_garbled_waveform_file(tmp_path):
    path = tmp_path / "tnoise.txt"
    path.write_text("time v(start) v(outp) v(outn) v(platep) v(platen)\n0 0 0 0 0.9 0.9\n1e-9 0 0 0 x 0.9\n")
    with pytest.raises(WaveformError, match="not a number"):
        noise.transient_file(path, VDD)


# sources of the transient bench

FOUND = {"densities": {name: 4e-24 for name in noise.CHANNELS},
         "sampled": {"reset": 100e-6, "sampling": 80e-6, "zero_first": 90e-6, "zero_second": 200e-6},
         "capacitance": {"node": 400e-15, "first_input": 310e-15, "second_input": 55e-15},
         "alpha": 0.71, "coupling": 300e-15}


def test_amplitudes_from_densities():
    rms = noise.amplitudes(FOUND, {"first": 2.0})
    assert rms["discharge_p"] == pytest.approx(math.sqrt(4e-24 / (2 * noise.SAMPLE_S)))
    assert rms["first_p"] == pytest.approx(math.sqrt(2) * rms["discharge_p"])
    assert rms["second_n"] == pytest.approx(rms["discharge_p"])


def test_unknown_source_is_refused():
    with pytest.raises(noise.NoiseError, match="no noise source named third"):
        noise.amplitudes(FOUND, {"third": 2.0})


def charges(lines, name):
    line = next(line for line in lines if line.startswith(f"Istep_{name} "))
    numbers = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()]
    currents = numbers[1::2]
    return numpy.array(currents[2::4]) * sum(noise.WINDOW_S[1:])


def test_steps_carry_the_sampled_charges():
    lines = noise.steps(FOUND, 2000, 5, 30e-9, 50e-9)
    node, first, second = (charges(lines, name) for name in ("sp", "x1p", "x2p"))
    assert numpy.std(first) == pytest.approx(90e-6 * 310e-15, rel=0.05)
    assert numpy.std(second) == pytest.approx(200e-6 * 55e-15, rel=0.05)
    # S gives up the coupling capacitor's part of the auto-zero error
    own = node + first * 300e-15 / 310e-15
    assert numpy.std(own) == pytest.approx(math.hypot(0.71 * 100e-6, 80e-6) * 400e-15, rel=0.05)
    assert abs(numpy.corrcoef(own, first)[0, 1]) < 0.1


def test_steps_repeat_with_the_seed():
    assert noise.steps(FOUND, 10, 5, 30e-9, 50e-9) == noise.steps(FOUND, 10, 5, 30e-9, 50e-9)
    assert noise.steps(FOUND, 10, 5, 30e-9, 50e-9) != noise.steps(FOUND, 10, 6, 30e-9, 50e-9)


def test_source_file_repeats(tmp_path):
    rms = noise.amplitudes(FOUND)
    noise.write_sources(tmp_path / "one.txt", rms, 20e-9, seed=1)
    noise.write_sources(tmp_path / "two.txt", rms, 20e-9, seed=1)
    assert (tmp_path / "one.txt").read_text() == (tmp_path / "two.txt").read_text()
    table = numpy.loadtxt(tmp_path / "one.txt")
    assert table.shape[1] == 1 + len(noise.CHANNELS)
    assert table[-1, 0] >= 20e-9


def test_source_density_in_ngspice(tmp_path):
    """The filesource of the transient bench against the density it was written for, a second simulation."""
    density = 4e-24
    rms = {name: math.sqrt(density / (2 * noise.SAMPLE_S)) for name in noise.CHANNELS}
    # 10 us hold about 190 Welch segments, and the band mean lands within 1 % of that of 40 us
    duration = 10e-6
    deck = "\n".join([
        "* filesource density", "Asources %id([a 0 b 0 c 0 d 0 e 0 f 0 g 0]) channel",
        ".model channel filesource (file=\"tnoise_sources.txt\" amploffset=[0 0 0 0 0 0 0] "
        "amplscale=[1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        *[f"R{node} {node} 0 1" for node in "abcdefg"],
        ".control", "set num_threads=1", f"tran {noise.SAMPLE_S / 4:g} {duration:g} 0 {noise.SAMPLE_S / 4:g}",
        "linearize v(a) v(d)", "wrdata source.txt v(a) v(d)", ".endc", ".end", ""])
    kept = {}

    def keep(folder):
        kept["table"] = numpy.loadtxt(f"{folder}/source.txt")
        return ""

    run(deck, "source", keep, prepare=lambda folder: noise.write_sources(f"{folder}/tnoise_sources.txt", rms,
                                                                          duration, seed=1))
    from scipy.signal import welch
    table = kept["table"]
    for column in (1, 3):
        frequency, power = welch(table[:, column], fs=4 / noise.SAMPLE_S, nperseg=4096)
        band = (frequency > 10e6) & (frequency < 200e6)
        assert power[band].mean() == pytest.approx(density, rel=0.1)


@pytest.mark.parametrize("words, message", [(["first"], "NAME=FACTOR"), (["first=x"], "NAME=FACTOR"),
                                            (["first=0"], "positive")])
def test_scale_words(words, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.parse_scale(words)


def test_corner_from_the_environment():
    assert noise.corner({"SIGNOFF_CDAC_PF": "1.25", "SIGNOFF_SEED": ""}) == (1.25, 1)
    assert noise.corner({"SIGNOFF_SEED": "7"}) == (1.0, 7)
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise.corner({"SIGNOFF_SEED": "x"})


def test_timing_of_the_deck():
    text = ".param vcm=0.9\n.param t0=30n period=50n edge=100p\n.control\ntran 50p 5455n\n"
    assert noise.timing(text) == pytest.approx((30e-9, 50e-9, 5455e-9))
    assert noise.timing(open(noise.ROOT / "benches" / "tnoise.sp").read()) == pytest.approx((30e-9, 50e-9, 5465e-9))


@pytest.mark.parametrize("text, message", [(".param t0=30n period=50n\nop\n", "no stop"),
                                           (".param period=50n\ntran 50p 1u\n", "no t0"),
                                           (".param t0=30x period=50n\ntran 50p 1u\n", "not a time")])
def test_timing_refuses_a_deck_without_it(text, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.timing(text)


@pytest.mark.parametrize("argv, message", [(["transient", "--scal", "first=2"], "unknown argument"),
                                           (["bench", "--scale", "first=2"], "takes no arguments"),
                                           (["transient", "--scale", "first"], "NAME=FACTOR")])
def test_command_refuses_garbled_words(tmp_path, monkeypatch, capsys, argv, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(argv) == 1
    assert message in capsys.readouterr().err


# the noise bench, run once at tt and 27 C

@pytest.fixture(scope="module")
def noise_bench(noise_benches):
    return noise_benches(27)


def test_noise_bench_figures(noise_bench):
    found = noise_bench["found"]
    kt = noise.BOLTZMANN * 300.15
    assert found["sampled"]["reset"] == pytest.approx(math.sqrt(kt / found["capacitance"]["node"]), rel=0.1)
    # the switch and its dummies on S against the charge sharing: alpha kT / C_S
    assert found["sampled"]["sampling"] == pytest.approx(math.sqrt(found["alpha"] * kt / found["capacitance"]["node"]),
                                                         rel=0.15)
    assert found["current"] == pytest.approx(noise_bench["design"]["budget"]["discharge_current_ua"] * 1e-6, rel=0.01)
    assert all(value > 0 for value in noise.bench_figures(found).values())


@pytest.mark.parametrize("name", ["crossing_noise_xdut.y1p", "crossing_ac_y1p", "reset_noise_xdut.x1p", "crossing_op"])
def test_noise_bench_missing_file(noise_bench, tmp_path, name):
    folder = tmp_path / "copy"
    shutil.copytree(noise_bench["folder"], folder)
    (folder / name).unlink()
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.analyse(folder, noise_bench["design"], 1.0)


@pytest.mark.parametrize("name, cut", [("crossing_noise_xdut.sp", 1000), ("crossing_ac_sp", 0)])
def test_noise_bench_garbled_file(noise_bench, tmp_path, name, cut):
    folder = tmp_path / "copy"
    shutil.copytree(noise_bench["folder"], folder)
    path = folder / name
    if cut:
        path.write_bytes(path.read_bytes()[:-cut])
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.analyse(folder, noise_bench["design"], 1.0)


def test_doubled_density_grows_its_share_by_root_two(noise_bench, tmp_path):
    """Stage 1's source alone, at its density and at twice it, over one noise realisation: the figure must
    grow by sqrt(2). Twenty conversions at 0 mV suffice because both runs draw the same samples. With ten,
    the ratio fell 2.7 % short of sqrt(2) (2.1 % with twenty), too near the 3 % allowed, so we keep twenty.
    KLU, as in sign-off, gives the same edges a little sooner."""
    found, netlists = noise_bench["found"], noise_bench["netlists"]
    quiet = {name: 1e-12 for name in ("discharge", "reference", "second", "steps")}

    def deck(lines):
        text = vtc.bench_deck("tnoise", netlists, "tt", 27, lines=[".option klu", *lines])
        text, count = re.subn(r"^(\s*tran\s+\S+\s+)\S+", r"\g<1>1465n", text, flags=re.M)
        assert count, "the transient noise bench has no tran line"
        return text

    def figure(factor):
        result, _ = noise.transient(found, deck, 1.8, seed=1, folder=tmp_path / f"run{factor:g}",
                                    scale={**quiet, "first": factor}, minimum=20)
        return result["noise_mv_rms"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        single, double = pool.map(figure, (1.0, 2.0))
    assert double / single == pytest.approx(math.sqrt(2), rel=0.03)


def test_noise_bench_latch_half_way_fails(noise_bench, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(noise_bench["folder"], folder)
    path = folder / "crossing_op"
    names, values = (line.split() for line in path.read_text().splitlines()[:2])
    values[names.index("v(xdut.lift)")] = "8.7e-01"
    path.write_text(" ".join(names) + "\n" + " ".join(values) + "\n")
    with pytest.raises(noise.NoiseError, match="lift latch is not set"):
        noise.analyse(folder, noise_bench["design"], 1.0)
