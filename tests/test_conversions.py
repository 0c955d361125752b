import re

import numpy
import pytest

from tisko.conversions import COLUMNS, LSB, WaveformError, conversions, main, offset_figures, ramp_figures, read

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
        (HEADER + "\n", "fewer than two time points"),
        (HEADER + "\n0 0 0 0 0.9 0.9\n0 0 0 0 0.9 0.9\n", "fewer than two time points"),
        ("time v(start) v(outp)\n0 0 0\n1e-9 0 0\n", "no column v(outn), v(platep), v(platen)"),
        (HEADER + "\n0 0 0 0 0.9 0.9\n1e-9 0 0 0 0.9x 0.9\n", "not a number"),
        (HEADER + "\n" + GOOD + "2e-9 0 0 0 0.9\n", "values where"),
        (HEADER + "\n" + GOOD + "0.5e-9 0 0 0 0.9 0.9\n", "time goes back"),
    ],
)
def test_bad_file(tmp_path, text, message):
    path = tmp_path / "vtc.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(message)):
        read(path)


def test_repeated_time_is_dropped(tmp_path):
    path = tmp_path / "vtc.txt"
    path.write_text(HEADER + "\n" + GOOD + "1e-9 0 1.8 0 0.9 0.9\n2e-9 0 1.8 0 0.9 0.9\n")
    waves = read(path)
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(outp)"]) == [0.0, 0.0, 1.8]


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


# mc bench: warm-up at 0 mV, then -20, 0 and +20 mV, with DeltaT = G (V_res + V_PED + offset)
V_PED = 37.0  # mV


def sample(offset, gain=GAIN, pedestal=V_PED, residues=(0.0, -20.0, 0.0, 20.0)):
    periods = []
    for residue in residues:
        half = gain * (residue + pedestal + offset) / 2
        periods.append((residue, rising(8000 + PEDESTAL + half), rising(8000 + PEDESTAL - half)))
    return periods


def offsets(tmp_path, periods, pedestal=V_PED):
    return offset_figures(conversions(read(bench(tmp_path / "mc.txt", periods)), VDD), pedestal)


@pytest.mark.parametrize("offset", [2.5, -4.0])
def test_known_offset(tmp_path, offset):
    result = offsets(tmp_path, sample(offset))
    assert result["offset_mv"] == pytest.approx(offset, abs=1e-3)
    assert result["time_gain_ps_per_mv"] == pytest.approx(GAIN, abs=0.01)
    assert result["missing_edges"] == 0


def test_pedestal_sign(tmp_path):
    # a V_PED added where it must be taken away would give 2 V_PED + offset
    result = offsets(tmp_path, sample(1.0))
    assert abs(result["offset_mv"] - 1.0) < 0.01
    assert abs(result["offset_mv"] - (1.0 + 2 * V_PED)) > 1.0


def test_swapped_outputs_fail(tmp_path):
    swapped = [(residue, outn, outp) for residue, outp, outn in sample(1.0)]
    with pytest.raises(WaveformError, match="outputs are swapped"):
        offsets(tmp_path, swapped)


def test_gain_from_the_sample_itself(tmp_path):
    # a sample whose gain is 10 % low keeps its offset in mV
    result = offsets(tmp_path, sample(-1.5, gain=GAIN * 0.9))
    assert result["time_gain_ps_per_mv"] == pytest.approx(GAIN * 0.9, abs=0.01)
    assert result["offset_mv"] == pytest.approx(-1.5, abs=1e-3)


def test_missing_edge_fails_the_sample(tmp_path):
    periods = sample(0.0)
    periods[2] = (periods[2][0], periods[2][1], None)
    result = offsets(tmp_path, periods)
    assert result["missing_edges"] == 1
    assert "offset_mv" not in result


@pytest.mark.parametrize("residues", [(0.0, -20.0, 0.0), (0.0, -20.0, 0.0, 20.0, 25.0), (0.0, -25.0, 0.0, 25.0)])
def test_other_residues_fail(tmp_path, residues):
    with pytest.raises(WaveformError, match="not at -20, \\+0, \\+20 mV"):
        offsets(tmp_path, sample(0.0, residues=residues))


def test_main_offset(tmp_path, monkeypatch, capsys):
    from tisko import record

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wanted = record.pedestal_mv(record.load())
    bench(tmp_path / "mc.txt", sample(0.75, pedestal=wanted))
    assert main(["--offset", "mc.txt"]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^offset_mv = 0\.75\d*$", printed, re.M), printed
    assert "missing_edges = 0" in printed

    (tmp_path / "garbled.txt").write_text(HEADER + "\n0 0 0 0 0.9 0.9\n1e-9 0 0 0 0.9x 0.9\n")
    assert main(["--offset", "garbled.txt"]) != 0
    assert main(["--offset"]) == 2
