import re

import numpy
import pytest

from tisko.conversions import COLUMNS, LSB, WaveformError, conversions, main, ramp_figures, read

VDD = 1.8
PERIOD = 50000.0  # ps
PEDESTAL = 3000.0  # ps after START rises
GAIN = 36.0  # ps/mV
RESIDUES = [-25.0 + 5.0 * step for step in range(11)]  # mV
HEADER = "time v(start) v(outp) v(outn) v(platep) v(platen)"


# output shapes, ps within a period
def rising(at):
    return [(at - 25, 0.0), (at + 25, VDD), (22000.0, VDD), (22050.0, 0.0)]


def falling(at):
    return [(4000.0, 0.0), (4050.0, VDD), (at - 25, VDD), (at + 25, 0.0)]


def ramp(residue, gain=GAIN, bend=0.0):
    half = gain * residue / 2
    return residue, rising(8000 + PEDESTAL + half + bend), rising(8000 + PEDESTAL - half)


def sweep(gain=GAIN, bend=0.0):
    return [ramp(0.0)] + [ramp(residue, gain, bend if residue == 0 else 0.0) for residue in RESIDUES]


def bench(path, periods):
    """Write a wrdata file with one (residue in mV, OUTP points, OUTN points) entry a period."""
    shapes = {name: [] for name in COLUMNS[1:]}
    previous = 0.0
    for index, (residue, outp, outn) in enumerate(periods):
        local = {
            "v(start)": [(7950, 0.0), (8050, VDD), (19950, VDD), (20050, 0.0)],
            "v(outp)": [(0, 0.0)] + (outp or []),
            "v(outn)": [(0, 0.0)] + (outn or []),
            "v(platep)": [(2000, (VDD + previous / 1000) / 2), (2100, (VDD + residue / 1000) / 2)],
            "v(platen)": [(2000, (VDD - previous / 1000) / 2), (2100, (VDD - residue / 1000) / 2)],
        }
        for name, points in local.items():
            shapes[name] += [(index * PERIOD + time, value) for time, value in points]
        previous = residue

    # sample every breakpoint of every signal, so interpolation in the reader is exact
    times = sorted({time for points in shapes.values() for time, _ in points} | {len(periods) * PERIOD})
    columns = [numpy.interp(times, *zip(*shapes[name])) for name in COLUMNS[1:]]
    rows = [" ".join(f"{value:.17g}" for value in [time * 1e-12, *row]) for time, *row in zip(times, *columns)]
    path.write_text("\n".join([HEADER, *rows]) + "\n")
    return path


def figures(tmp_path, periods):
    return ramp_figures(conversions(read(bench(tmp_path / "vtc.txt", periods)), VDD))


def test_gain_and_margin(tmp_path):
    result = figures(tmp_path, sweep())
    assert result["time_gain_ps_per_mv"] == pytest.approx(GAIN, abs=0.01)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=0.001)
    assert result["missing_edges"] == 0

    # worst conversion is at +-25 mV, its later edge at 11.45 ns against a fall at 20 ns
    assert result["margin_ns"] == pytest.approx(20.0 - (8000 + PEDESTAL + GAIN * 25 / 2) / 1000)


def test_falling_edge_is_not_taken(tmp_path):
    periods = sweep()
    periods[3] = (periods[3][0], falling(12000.0), periods[3][2])
    found = conversions(read(bench(tmp_path / "vtc.txt", periods)), VDD)
    assert found[3]["p"] is None
    assert ramp_figures(found)["missing_edges"] == 1


def test_sign_of_gain(tmp_path):
    assert figures(tmp_path, sweep())["time_gain_ps_per_mv"] == pytest.approx(GAIN, abs=0.01)
    swapped = [(residue, outn, outp) for residue, outp, outn in sweep()]
    assert figures(tmp_path, swapped)["time_gain_ps_per_mv"] == pytest.approx(-GAIN, abs=0.01)


def test_one_edge_is_missing_and_not_fitted(tmp_path):
    periods = sweep()
    periods[5] = (periods[5][0], rising(19000.0), None)
    result = figures(tmp_path, periods)
    assert result["missing_edges"] == 1
    assert result["time_gain_ps_per_mv"] == pytest.approx(GAIN, abs=0.01)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=0.001)


@pytest.mark.parametrize("target, passes", [(0.495, True), (0.505, False)])
def test_inl_around_half_lsb(tmp_path, target, passes):
    # We bend the 0 mV point, which sits at the mean residue. The slope then stays at GAIN
    # and that point keeps 10/11 of the bend as its distance from the line.
    bend = target * 11 / 10 * GAIN * LSB * 1e3
    inl = figures(tmp_path, sweep(bend=bend))["inl_lsb"]
    assert inl == pytest.approx(target, abs=1e-6)
    assert (inl <= 0.5) == passes


@pytest.mark.parametrize("later", [(12000.0, 15000.0), (15000.0, 12000.0)])
def test_least_margin(tmp_path, later):
    periods = [ramp(0.0)] + [(0.0, rising(edge), rising(edge)) for edge in later]
    result = figures(tmp_path, periods)
    assert result["margin_ns"] == pytest.approx(5.0)
    assert "time_gain_ps_per_mv" not in result


GOOD = "0 0 0 0 0.9 0.9\n1e-9 0 0 0 0.9 0.9\n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "is empty"),
        ("time v(start) v(outp)\n0 0 0\n1e-9 0 0\n", "no column v(outn), v(platep), v(platen)"),
        (HEADER + "\n0 0 0 0 0.9 0.9\n1e-9 0 0 0 0.9x 0.9\n", "not a number"),
        (HEADER + "\n" + GOOD + "2e-9 0 0 0 0.9\n", "values where"),
        (HEADER + "\n" + GOOD + "0.5e-9 0 0 0 0.9 0.9\n", "time does not increase"),
    ],
)
def test_bad_file(tmp_path, text, message):
    path = tmp_path / "vtc.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(message)):
        read(path)


def test_main(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench(tmp_path / "vtc.txt", sweep())
    assert main(["vtc.txt"]) == 0
    assert "time_gain_ps_per_mv = 36\n" in capsys.readouterr().out

    assert main(["absent.txt"]) != 0
    (tmp_path / "garbled.txt").write_text(HEADER + "\n0 0 0 0 0.9 0.9\n1e-9 0 0 0 0.9x 0.9\n")
    assert main(["garbled.txt"]) != 0
    assert capsys.readouterr().err.count("conversions: ") == 2


def test_too_few_for_a_line(tmp_path):
    periods = sweep()[:3] + [(0.0, rising(11000.0), None), (0.0, None, None)]
    result = figures(tmp_path, periods)
    assert result["missing_edges"] == 2
    assert "time_gain_ps_per_mv" not in result
    assert "inl_lsb" not in result
