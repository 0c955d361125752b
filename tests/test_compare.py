from pathlib import Path

import pytest

from tisko import cli, compare

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, offset=(-2.59, 2.84), noise=None, extra=""):
    noise = {"tt_room": 0.70, "tt_hot": 0.80, "ff_hot": 0.85} if noise is None else noise
    lines = [f'offset,"tt_room, 3sigma of 40 samples",{bound},mV,schematic' for bound in offset]
    lines += [f"noise,{corner},{value},mV rms,schematic" for corner, value in noise.items()]
    lines.append("time_gain,tt_room,36.7,ps/mV,schematic")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n" + extra)
    return compare.read_values(path)


PREDICTED = {"tt_room": 0.80, "tt_hot": 0.95, "ff_hot": 1.0}


def test_offset_from_the_bounds(tmp_path):
    figures = compare.offset_figures(values(tmp_path))
    assert figures["mean"] == pytest.approx(0.125)
    assert figures["sigma"] == pytest.approx((2.84 + 2.59) / 6)


@pytest.mark.parametrize("offset, reported", [((-6.01, 2.0), True), ((-2.0, 6.01), True), ((-5.99, 5.99), False)])
def test_bounds_past_the_limit_are_reported(tmp_path, offset, reported):
    lines, _ = compare.offset_lines(values(tmp_path, offset), 2.0)
    assert any("past +-6 mV" in entry for entry in lines) is reported


@pytest.mark.parametrize("scale, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True),
                                          (2.0, True), (0.5, True)])
def test_offset_sigma_against_the_prediction(tmp_path, scale, fails):
    rows = values(tmp_path, (-2.7, 2.7))
    _, failures = compare.offset_lines(rows, 0.9 * scale)
    assert any("offset sigma" in failure for failure in failures) is fails


@pytest.mark.parametrize("offset, fails", [((-2.4, 3.0), False), ((-2.2, 3.2), True), ((-3.2, 2.2), True)])
def test_offset_mean_against_the_pedestal(tmp_path, offset, fails):
    _, failures = compare.offset_lines(values(tmp_path, offset), 0.9)
    assert any("offset mean" in failure for failure in failures) is fails


@pytest.mark.parametrize("corner, scale, fails", [("tt_room", 1.39, False), ("tt_room", 1.41, True),
                                                  ("tt_room", 1 / 1.41, True), ("tt_hot", 1.41, True),
                                                  ("tt_hot", 1 / 1.39, False), ("ff_hot", 2.0, False)])
def test_noise_against_the_prediction(tmp_path, corner, scale, fails):
    measured = {"tt_room": 0.70, "tt_hot": 0.80, "ff_hot": 0.85}
    predicted = dict(measured)
    predicted[corner] = measured[corner] * scale
    lines, failures = compare.noise_lines(values(tmp_path, noise=measured), predicted)
    assert bool(failures) is fails
    assert len(lines) == 3


def test_noise_at_a_gated_corner_must_be_there(tmp_path):
    with pytest.raises(compare.CompareError, match="no noise figure at tt_hot"):
        compare.noise_lines(values(tmp_path, noise={"tt_room": 0.7}), PREDICTED)


def test_noise_without_a_prediction_fails(tmp_path):
    rows = values(tmp_path, noise={"tt_room": 0.7, "tt_hot": 0.8, "sf_cold": 0.6})
    with pytest.raises(compare.CompareError, match="no predicted noise at sf_cold"):
        compare.noise_lines(rows, PREDICTED)


def test_noise_under_a_condition_is_left_out(tmp_path):
    rows = values(tmp_path, extra="noise,tt_room plate_cm_mv=42,0.9,mV rms,schematic\n")
    assert compare.corner_figures(rows, "noise") == {"tt_room": 0.70, "tt_hot": 0.80, "ff_hot": 0.85}


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value\n", "header"),
    (HEADER + "noise,tt_room,0.7x,mV rms,schematic\n", "not a number"),
    (HEADER + "noise,tt_room,0.7,mV rms\n", "4 fields"),
    (HEADER + "noise,tt_room,nan,mV rms,schematic\n", "value is nan"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_values(path)


def test_offset_needs_both_bounds(tmp_path):
    rows = values(tmp_path, offset=(2.0,))
    with pytest.raises(compare.CompareError, match="1 values of the offset row"):
        compare.offset_figures(rows)


def test_noise_row_twice_fails(tmp_path):
    rows = values(tmp_path, extra="noise,tt_room,0.71,mV rms,schematic\n")
    with pytest.raises(compare.CompareError, match="twice at tt_room"):
        compare.corner_figures(rows, "noise")


def test_command_fails_without_a_values_file(tmp_path, capsys):
    assert cli.main(["compare", "--values", str(tmp_path / "values.csv")]) == 1
    assert "cannot read" in capsys.readouterr().err


# time gain and supply current
SIGNOFF = Path(__file__).parent / "fixtures" / "compare_values.csv"
SIZED = Path(__file__).parent / "cases" / "compare_predicted.toml"
TABLES = {"time_gain": "time_gain_ps_per_mv", "supply_current": "supply_current_ua"}


def edited(tmp_path, source, old, new=""):
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def scaled(row, corner, scale):
    rows = compare.read_values(SIGNOFF)
    predicted = compare.read_predicted(SIZED)
    measured = compare.corner_figures(rows, row)[corner]
    predicted[TABLES[row]][corner] = measured * scale
    return compare.corner_lines(rows, predicted)


def test_corners_within_the_tolerance_pass():
    lines, failures = compare.corner_lines(compare.read_values(SIGNOFF), compare.read_predicted(SIZED))
    assert failures == []
    assert len(lines) == 30
    assert all(entry.endswith("ok") for entry in lines)


@pytest.mark.parametrize("row, corner", [("time_gain", "ss_hot"), ("supply_current", "fs_cold")])
@pytest.mark.parametrize("scale, fails", [(1.101, True), (0.899, True), (1.099, False), (0.901, False)])
def test_corners_against_the_tolerance(row, corner, scale, fails):
    _, failures = scaled(row, corner, scale)
    assert bool(failures) is fails
    assert all(f"at {corner}:" in failure for failure in failures)


def test_listed_miss_is_printed_without_failing():
    lines, failures = scaled("supply_current", "ff_cold", 1.113)
    assert failures == []
    assert any("ff_cold" in entry and "FAIL, listed miss" in entry for entry in lines)


def test_negative_gain_is_a_swapped_sign(tmp_path):
    path = edited(tmp_path, SIGNOFF, "time_gain,tt_hot,35.9649", "time_gain,tt_hot,-35.9649")
    _, failures = compare.corner_lines(compare.read_values(path), compare.read_predicted(SIZED))
    assert len(failures) == 1
    assert "sign is swapped" in failures[0]


@pytest.mark.parametrize("value", [0.0, -37.0, float("inf"), float("nan")])
def test_predicted_value_must_be_positive_and_finite(value):
    predicted = compare.read_predicted(SIZED)
    predicted["time_gain_ps_per_mv"]["tt_room"] = value
    with pytest.raises(compare.CompareError, match="not a positive finite number"):
        compare.corner_lines(compare.read_values(SIGNOFF), predicted)


def test_corner_missing_from_the_predictions_fails(tmp_path):
    path = edited(tmp_path, SIZED, "fs_cold = 69.73\n")
    with pytest.raises(compare.CompareError, match="no predicted supply current at fs_cold"):
        compare.corner_lines(compare.read_values(SIGNOFF), compare.read_predicted(path))


def test_corner_missing_from_signoff_fails(tmp_path):
    path = edited(tmp_path, SIGNOFF, "time_gain,sf_room,36.6565,ps/mV,schematic\n")
    with pytest.raises(compare.CompareError, match="no time_gain figure at sf_room"):
        compare.corner_lines(compare.read_values(path), compare.read_predicted(SIZED))


@pytest.mark.parametrize("old, new, message", [
    ("tt_room = 37.91", "tt_room = 37.91 ps", "not TOML"),
    ("tt_room = 82.71", 'tt_room = "82.71"', "not a number"),
    ("tt_room = 82.71", "tt_room = true", "not a number"),
    ("tt_cold = 38.03", "tt_warm = 38.03", "'tt_warm', which is not one of the 15 corners"),
    ("[supply_current_ua]", "[supply_current_ma]", "unknown key 'supply_current_ma'"),
])
def test_garbled_predictions_fail(tmp_path, old, new, message):
    path = edited(tmp_path, SIZED, old, new)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_predicted(path)


def test_predictions_without_a_table_fail(tmp_path):
    text = SIZED.read_text()
    path = tmp_path / "predicted.toml"
    path.write_text(text[:text.index("[supply_current_ua]")])
    with pytest.raises(compare.CompareError, match=r"no table \[supply_current_ua\]"):
        compare.read_predicted(path)


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.read_predicted(tmp_path / "predicted.toml")


def test_garbled_signoff_line_fails(tmp_path):
    path = edited(tmp_path, SIGNOFF, "supply_current,ss_cold,47.9411,", "supply_current,ss_cold,47.94.11,")
    with pytest.raises(compare.CompareError, match="line 24: the value '47.94.11' is not a number"):
        compare.read_values(path)


def test_command_fails_without_predictions(tmp_path, capsys):
    assert cli.main(["compare", "--values", str(SIGNOFF), "--predicted", str(tmp_path / "predicted.toml")]) == 1
    assert "cannot read" in capsys.readouterr().err
