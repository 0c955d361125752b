from pathlib import Path

import pytest

from tisko import cli, compare, netlist, record
from tisko.sizing import offset as offset_prediction
from tisko.sizing.operating import Devices
from tisko.sizing.runs import groups
from tisko.sizing.noise import CORNERS

HEADER = "row,where,value,unit,netlist\n"
NOISE = {corner: round(0.50 + 0.01 * index, 3) for index, corner in enumerate(CORNERS)}
OFFSET = {"sigma_mv": 0.9, "mean_mv": 0.0, "mean_cdac_max_mv": -1.9, "detector_sigma_mv": 0.5}
SEEDS = {"first_seed": 101, "samples": 100, "mean_mv": 0.05, "sigma_mv": 0.9}


def values(tmp_path, offset=(-2.59, 2.84), cdac_max=(-5.16, 1.32), noise=None, extra=""):
    noise = NOISE if noise is None else noise
    lines = [f'offset,"tt_room, 3sigma of 40 samples",{bound},mV,schematic' for bound in offset]
    lines += [f'offset_cdac_max,"tt_room cdac_pf=1.25, 3sigma of 40 samples",{bound},mV,schematic'
              for bound in cdac_max]
    lines += [f"noise,{corner},{value},mV rms,schematic" for corner, value in noise.items()]
    lines.append("time_gain,tt_room,36.7,ps/mV,schematic")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n" + extra)
    return compare.read_values(path)


def offset_failures(rows, seeds=None, **predicted):
    return compare.offset_lines(rows, {**OFFSET, **predicted}, {**SEEDS, **(seeds or {})})[1]


def test_offset_from_the_bounds(tmp_path):
    figures = compare.offset_figures(values(tmp_path))
    assert figures["mean"] == pytest.approx(0.125)
    assert figures["sigma"] == pytest.approx((2.84 + 2.59) / 6)


@pytest.mark.parametrize("offset, reported", [((-6.01, 2.0), True), ((-2.0, 6.01), True), ((-5.99, 5.99), False)])
def test_bounds_past_the_limit_are_reported(tmp_path, offset, reported):
    lines, _ = compare.offset_lines(values(tmp_path, offset), {**OFFSET, "sigma_mv": 2.0}, SEEDS)
    assert any("past +-6 mV" in entry for entry in lines) is reported


def test_offset_within_every_limit_passes(tmp_path):
    lines, failures = compare.offset_lines(values(tmp_path, (-2.7, 2.7)), OFFSET, SEEDS)
    assert failures == []
    assert sum(entry.startswith("offset sigma") for entry in lines) == 2
    assert sum(entry.startswith("offset mean") for entry in lines) == 3


# the 40 seeds' sigma, predicted above and below the measured one
@pytest.mark.parametrize("scale, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True),
                                          (2.0, True), (0.5, True)])
def test_offset_sigma_against_the_prediction(tmp_path, scale, fails):
    rows = values(tmp_path, (-2.7, 2.7))
    failures = offset_failures(rows, {"sigma_mv": 0.9 * scale}, sigma_mv=0.9 * scale)
    assert any("offset sigma" in failure and "sign-off's bounds" in failure for failure in failures) is fails


# the 40 seeds' sigma, measured above and below the predicted one
@pytest.mark.parametrize("scale, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_offset_sigma_measured_either_way(tmp_path, scale, fails):
    bound = 3 * 0.9 * scale
    failures = offset_failures(values(tmp_path, (-bound, bound)))
    assert any("sign-off's bounds" in failure for failure in failures) is fails


@pytest.mark.parametrize("scale, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
@pytest.mark.parametrize("measured", [True, False])
def test_offset_sigma_of_the_other_seeds(tmp_path, scale, fails, measured):
    rows = values(tmp_path, (-2.7, 2.7))
    if measured:
        failures = offset_failures(rows, {"sigma_mv": 0.9 * scale})
    else:
        failures = offset_failures(rows, {"sigma_mv": 0.9 * scale}, sigma_mv=0.9 * scale * scale)
    assert any("seeds 101 to 200" in failure for failure in failures) is fails


@pytest.mark.parametrize("offset, fails", [((-2.4, 3.0), False), ((-2.2, 3.2), True), ((-3.2, 2.2), True)])
def test_offset_mean_against_the_pedestal(tmp_path, offset, fails):
    failures = offset_failures(values(tmp_path, offset))
    assert any("offset mean" in failure for failure in failures) is fails


# measured means 0.0 mV at 1.0 pF and -1.92 mV at 1.25 pF
@pytest.mark.parametrize("key, place, measured", [("mean_mv", "1.0 pF", 0.0), ("mean_cdac_max_mv", "1.25 pF", -1.92)])
@pytest.mark.parametrize("apart, fails", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_offset_mean_against_the_prediction(tmp_path, key, place, measured, apart, fails):
    failures = offset_failures(values(tmp_path, (-2.7, 2.7)), **{key: measured + apart})
    assert any(f"offset mean at {place}" in failure for failure in failures) is fails
    assert all(f"offset mean at {place}" in failure for failure in failures)


def test_offset_row_missing_fails(tmp_path):
    rows = [entry for entry in values(tmp_path) if entry["row"] != "offset"]
    with pytest.raises(compare.CompareError, match="values.csv holds no offset row"):
        compare.offset_lines(rows, OFFSET, SEEDS)


def test_offset_at_1_25_pf_is_printed_as_not_drawn_in_ci(tmp_path):
    # CI leaves the 1.25 pF row to the characterisation, so only the 1.0 pF mean is judged; a mean far off the
    # prediction at 1.25 pF could not fail it
    rows = [entry for entry in values(tmp_path) if entry["row"] != "offset_cdac_max"]
    lines, failures = compare.offset_lines(rows, {**OFFSET, "mean_cdac_max_mv": 40.0}, SEEDS)
    assert failures == []
    assert any("1.25 pF" in entry and "not drawn in this run" in entry for entry in lines)
    assert len([entry for entry in lines if entry.startswith("offset mean")]) == 3


def test_offset_cdac_max_needs_both_bounds(tmp_path):
    with pytest.raises(compare.CompareError, match="1 values of the offset_cdac_max row"):
        compare.offset_lines(values(tmp_path, cdac_max=(1.3,)), OFFSET, SEEDS)


# every one of the 15 corners is gated
@pytest.mark.parametrize("corner, scale, fails", [("tt_room", 1.39, False), ("tt_room", 1.41, True),
                                                  ("tt_room", 1 / 1.41, True), ("tt_hot", 1.41, True),
                                                  ("tt_hot", 1 / 1.39, False), ("ff_hot", 2.0, True),
                                                  ("ff_hot", 1.41, True), ("ff_hot", 1 / 1.41, True),
                                                  ("ss_cold", 1.39, False), ("sf_room", 1 / 1.39, False)])
def test_noise_against_the_prediction(tmp_path, corner, scale, fails):
    predicted = dict(NOISE)
    predicted[corner] = NOISE[corner] * scale
    lines, failures = compare.noise_lines(values(tmp_path), predicted)
    assert bool(failures) is fails
    assert all(f"noise at {corner}:" in failure for failure in failures)
    assert len(lines) == 15


@pytest.mark.parametrize("corner", ["tt_hot", "ss_hot"])
def test_noise_at_every_corner_must_be_there(tmp_path, corner):
    measured = {name: value for name, value in NOISE.items() if name != corner}
    with pytest.raises(compare.CompareError, match=f"no noise figure at {corner}"):
        compare.noise_lines(values(tmp_path, noise=measured), NOISE)


def test_noise_without_a_prediction_fails(tmp_path):
    predicted = {name: value for name, value in NOISE.items() if name != "sf_cold"}
    with pytest.raises(compare.CompareError, match="no predicted noise at sf_cold"):
        compare.noise_lines(values(tmp_path), predicted)


def test_noise_at_an_unknown_corner_fails(tmp_path):
    rows = values(tmp_path, extra="noise,tt_warm,0.6,mV rms,schematic\n")
    with pytest.raises(compare.CompareError, match="'tt_warm', which is not one of the noise row's corners"):
        compare.noise_lines(rows, NOISE)


def test_noise_under_a_condition_is_left_out(tmp_path):
    rows = values(tmp_path, extra="noise,tt_room plate_cm_mv=42,0.9,mV rms,schematic\n")
    assert compare.corner_figures(rows, "noise") == NOISE


CI_NOISE = ["tt_room", "tt_hot", "ff_hot", "ss_hot", "sf_hot", "fs_hot"]


def limits(tmp_path, row):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n\n[[spec]]\nname = "time_gain"\nmin = 30\n\n' + row)
    return path


def test_noise_corners_of_the_locked_row(tmp_path):
    row = f'[[spec]]\nname = "noise"\nmax = 0.6\ncorners = {CI_NOISE!r}\n'.replace("'", '"')
    assert compare.noise_corners(limits(tmp_path, row)) == CI_NOISE


def test_noise_corners_default_to_all_fifteen(tmp_path):
    assert compare.noise_corners(limits(tmp_path, '[[spec]]\nname = "noise"\nmax = 0.6\n')) == list(CORNERS)


@pytest.mark.parametrize("row, message", [
    ("", "0 noise rows"),
    ('[[spec]]\nname = "noise"\ncorners = ["tt_warm"]\n', "not a list of the 15 corners"),
    ('[[spec]]\nname = "noise"\ncorners = []\n', "not a list of the 15 corners"),
    ('[[spec]\nname = "noise"\n', "limits.toml"),
])
def test_noise_corners_of_a_bad_limits_file_fail(tmp_path, row, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.noise_corners(limits(tmp_path, row))


def test_noise_corners_of_a_missing_limits_file_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="missing.toml"):
        compare.noise_corners(tmp_path / "missing.toml")


def test_committed_limits_give_the_ci_noise_corners():
    assert compare.noise_corners() == CI_NOISE
    assert compare.noise_corners("signoff/vtc_characterisation.limits.toml") == list(CORNERS)


def test_noise_at_the_ci_corners_only(tmp_path):
    measured = {corner: NOISE[corner] for corner in CI_NOISE}
    lines, failures = compare.noise_lines(values(tmp_path, noise=measured), NOISE, CI_NOISE)
    assert failures == [] and len(lines) == 6


def test_noise_off_the_row_corners_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="'tt_cold', which is not one of the noise row's corners"):
        compare.noise_lines(values(tmp_path), NOISE, CI_NOISE)


@pytest.mark.parametrize("corner", ["tt_room", "fs_hot"])
def test_noise_missing_at_a_row_corner_fails(tmp_path, corner):
    measured = {name: NOISE[name] for name in CI_NOISE if name != corner}
    with pytest.raises(compare.CompareError, match=f"no noise figure at {corner}"):
        compare.noise_lines(values(tmp_path, noise=measured), NOISE, CI_NOISE)


# the detector's shift runs
SHIFTED = {"detector_first": 0.3, "detector_second": 0.4}


@pytest.mark.parametrize("scale, fails", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
@pytest.mark.parametrize("predicted", [True, False])
def test_detector_against_the_shifted_runs(scale, fails, predicted):
    if predicted:
        lines, failures = compare.detector_lines(SHIFTED, 0.5 * scale)
    else:
        lines, failures = compare.detector_lines({name: value * scale for name, value in SHIFTED.items()}, 0.5)
    assert bool(failures) is fails
    assert lines[0].startswith("offset detector") and "0.500 mV" in lines[0]


def test_detector_without_a_group_fails():
    with pytest.raises(compare.CompareError, match="no sigma of detector_second"):
        compare.detector_lines({"detector_first": 0.3}, 0.5)


def test_detector_groups_only(tmp_path):
    netlist.write(record.load(), tmp_path)
    found = groups(tmp_path, Devices(record.load()), compare.DETECTOR)
    assert {contributor for contributor, *_ in found} == set(compare.DETECTOR)
    assert len(found) == 8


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


def test_current_at_ff_cold_is_gated_like_every_corner():
    lines, failures = scaled("supply_current", "ff_cold", 1.113)
    assert len(failures) == 1 and "at ff_cold:" in failures[0]
    assert any("ff_cold" in entry and entry.endswith("FAIL") for entry in lines)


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
    ("sigma_mv = 0.94", 'sigma_mv = "0.94"', r"\[offset\] sigma_mv = '0.94' is not a number"),
    ("sigma_mv = 0.94", "sigma_mv = nan", "sigma_mv = nan is not a number"),
    ("sigma_mv = 0.94", "sigma_mv = -0.94", "must be above zero"),
    ("mean_cdac_max_mv = -1.9", "mean_cdac_max_mv = [-1.9]", "is not a number"),
    ("detector_sigma_mv = 0.42\n", "", r"\[offset\] has no detector_sigma_mv"),
    ("mean_mv = 0.0\n", "mean_mv = 0.0\nmean_cdac_min_mv = 0.0\n", "unknown key 'mean_cdac_min_mv'"),
    ("detector_second = 0.15", "detector_third = 0.15", "'detector_third', which is not one of"),
    ("output_gates = 0.21", "output_gates = -0.21", "must be at least zero"),
    ("sf_hot = 0.683", "sf_warm = 0.683", "'sf_warm', which is not one of the 15 corners"),
    ("sf_hot = 0.683\n", "", r"\[noise_mv_rms\] has no sf_hot"),
    ("fs_room = 0.596", "fs_room = 0", r"\[noise_mv_rms\] fs_room = 0 must be above zero"),
    ("fs_room = 0.596", "fs_room = 0.596 mV", "not TOML"),
    ("fs_hot = 1.28\n", "", r"\[offset_sigma_mv\] has no fs_hot"),
    ("ss_cold = 1.12", "ss_cold = -1.12", r"\[offset_sigma_mv\] ss_cold = -1.12 must be above zero"),
])
def test_garbled_predictions_fail(tmp_path, old, new, message):
    path = edited(tmp_path, SIZED, old, new)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_predicted(path)


@pytest.mark.parametrize("table", ["supply_current_ua", "offset", "offset_contributors", "noise_mv_rms", "offset_sigma_mv"])
def test_predictions_without_a_table_fail(tmp_path, table):
    text = SIZED.read_text()
    start = text.index(f"[{table}]")
    end = text.find("\n\n", start)
    path = tmp_path / "predicted.toml"
    path.write_text(text[:start] + (text[end + 2:] if end >= 0 else ""))
    with pytest.raises(compare.CompareError, match=rf"no table \[{table}\]"):
        compare.read_predicted(path)


def test_predictions_read_every_table():
    predicted = compare.read_predicted(SIZED)
    assert predicted["offset"] == {"sigma_mv": 0.94, "mean_mv": 0.0, "mean_cdac_max_mv": -1.9,
                                   "detector_sigma_mv": 0.42}
    assert set(predicted["noise_mv_rms"]) == set(CORNERS)
    assert predicted["offset_contributors"]["detector_first"] == 0.33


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


# the run of seeds 101 to 200, made outside CI
def seeds_file(tmp_path, source=record.DEFAULT, first=101, count=100, sigma=0.95):
    digest = offset_prediction.record_digest(source)
    return offset_prediction.write_seeds(tmp_path / "offset_seeds.toml", "python -m tisko.sizing.offset ...", digest,
                                         first, count, {"mean": 0.05, "sigma": sigma})


def test_seeds_are_read_back(tmp_path):
    found = compare.read_seeds(seeds_file(tmp_path), record.DEFAULT)
    assert found == {"mean_mv": 0.05, "sigma_mv": 0.95, "first_seed": 101, "samples": 100}
    assert (tmp_path / "offset_seeds.toml").read_text().startswith("# generated by `python -m tisko.sizing.offset")


def test_stale_seeds_fail(tmp_path):
    other = tmp_path / "vtc.toml"
    other.write_bytes(record.DEFAULT.read_bytes() + b"\n")
    path = seeds_file(tmp_path, source=other)
    with pytest.raises(compare.CompareError, match=r"stale.*rerun `python -m tisko.sizing.offset --record .* "
                                                   r"--samples 100 --first-seed 101 --seeds-out"):
        compare.read_seeds(path, record.DEFAULT)


def test_missing_seeds_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read .*make it with `python -m tisko.sizing.offset"):
        compare.read_seeds(tmp_path / "offset_seeds.toml", record.DEFAULT)


@pytest.mark.parametrize("old, new, message", [
    ("samples = 100", "samples = 100 x", "not TOML"),
    ("samples = 100\n", "", "holds the keys"),
    ("samples = 100", "samples = 100\nseeds = 2", "holds the keys"),
    ("samples = 100", "samples = 40", "40 samples from seed 101, not 100 from seed 101"),
    ("first_seed = 101", "first_seed = 1", "100 samples from seed 1, not 100 from seed 101"),
    ("first_seed = 101", "first_seed = 101.0", "not a whole number"),
    ("sigma_mv = 0.9500", 'sigma_mv = "0.95"', "not a number"),
    ("sigma_mv = 0.9500", "sigma_mv = 0.0", "must be above zero"),
    ("mean_mv = 0.0500", "mean_mv = inf", "not a number"),
    ('record_sha256 = "', 'record_sha256 = "x', "not a sha256 digest"),
])
def test_garbled_seeds_fail(tmp_path, old, new, message):
    path = edited(tmp_path, seeds_file(tmp_path), old, new)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_seeds(path, record.DEFAULT)


# the whole command on the fixtures, the shift runs replaced by fixed figures
def signoff_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(SIGNOFF.read_text() + "\n".join(lines) + "\n")
    return path


OFFSET_ROWS = ['offset,"tt_room, 3sigma of 40 samples",-3.3133,mV,schematic',
               'offset,"tt_room, 3sigma of 40 samples",3.5319,mV,schematic',
               'offset_cdac_max,"tt_room cdac_pf=1.25, 3sigma of 40 samples",-5.1633,mV,schematic',
               'offset_cdac_max,"tt_room cdac_pf=1.25, 3sigma of 40 samples",1.3154,mV,schematic',
               'offset_ss_cold,"ss_cold, 3sigma of 40 samples",-3.9,mV,schematic',
               'offset_ss_cold,"ss_cold, 3sigma of 40 samples",4.5,mV,schematic']


def command(tmp_path, monkeypatch, shifted, rows=OFFSET_ROWS, corners=CI_NOISE):
    monkeypatch.setattr(compare, "shifted_detector", lambda design, workers: shifted)
    predicted = compare.read_predicted(SIZED)["noise_mv_rms"]
    noise = [f"noise,{corner},{predicted[corner] / 1.05:.4f},mV rms,schematic" for corner in corners]
    limits = "signoff/vtc.limits.toml" if corners == CI_NOISE else "signoff/vtc_characterisation.limits.toml"
    return cli.main(["compare", "--values", str(signoff_file(tmp_path, rows + noise)), "--predicted", str(SIZED),
                     "--seeds", str(seeds_file(tmp_path)), "--limits", limits])


def test_command_passes_on_the_fixtures(tmp_path, monkeypatch, capsys):
    assert command(tmp_path, monkeypatch, {"detector_first": 0.35, "detector_second": 0.12, "output_gates": 0.2}) == 0
    out = capsys.readouterr().out
    assert len([entry for entry in out.splitlines() if entry.startswith("offset sigma")]) == 3
    assert len([entry for entry in out.splitlines() if entry.startswith("noise")]) == 6
    assert "offset detector" in out and "offset shares" in out


def test_command_passes_on_the_characterisation_corners(tmp_path, monkeypatch, capsys):
    shifted = {"detector_first": 0.35, "detector_second": 0.12, "output_gates": 0.2}
    assert command(tmp_path, monkeypatch, shifted, corners=list(CORNERS)) == 0
    assert len([entry for entry in capsys.readouterr().out.splitlines() if entry.startswith("noise")]) == 15


def test_command_fails_on_noise_off_the_ci_corners(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "shifted_detector", lambda design, workers: pytest.fail("shift runs started"))
    predicted = compare.read_predicted(SIZED)["noise_mv_rms"]
    noise = [f"noise,{corner},{value:.4f},mV rms,schematic" for corner, value in predicted.items()]
    assert cli.main(["compare", "--values", str(signoff_file(tmp_path, OFFSET_ROWS + noise)), "--predicted", str(SIZED),
                     "--seeds", str(seeds_file(tmp_path))]) == 1
    assert "not one of the noise row's corners" in capsys.readouterr().err


def test_command_fails_on_the_detector(tmp_path, monkeypatch, capsys):
    assert command(tmp_path, monkeypatch, {"detector_first": 0.7, "detector_second": 0.3, "output_gates": 0.2}) == 1
    assert "detector offset: predicted 0.420 mV" in capsys.readouterr().err


def test_command_passes_without_the_cdac_max_row(tmp_path, monkeypatch, capsys):
    shifted = {"detector_first": 0.35, "detector_second": 0.12, "output_gates": 0.2}
    assert command(tmp_path, monkeypatch, shifted, OFFSET_ROWS[:2] + OFFSET_ROWS[4:]) == 0
    assert "not drawn in this run" in capsys.readouterr().out


def test_command_fails_on_stale_seeds(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(compare, "shifted_detector", lambda design, workers: pytest.fail("shift runs started"))
    other = tmp_path / "vtc.toml"
    other.write_bytes(record.DEFAULT.read_bytes() + b"\n")
    seeds = seeds_file(tmp_path, source=other)
    assert cli.main(["compare", "--values", str(signoff_file(tmp_path, OFFSET_ROWS)), "--predicted", str(SIZED),
                     "--seeds", str(seeds)]) == 1
    assert "stale" in capsys.readouterr().err


# the offset sigma at the corners of the own offset rows

PREDICTED_SIGMA = {corner: 1.0 for corner in CORNERS}


def corner_rows(tmp_path, bounds, row="offset_ss_cold"):
    lines = [f'{row},"{corner}, 3sigma of 40 samples",{bound},mV,schematic'
             for corner, pair in bounds.items() for bound in pair]
    return values(tmp_path, extra="\n".join(lines) + "\n")


@pytest.mark.parametrize("sigma, fails", [(1.0 / 1.501, True), (1.0 / 1.499, False), (1.501, True), (1.499, False)])
def test_offset_sigma_at_ss_cold_against_the_prediction(tmp_path, sigma, fails):
    rows = corner_rows(tmp_path, {"ss_cold": (0.2 - 3 * sigma, 0.2 + 3 * sigma)})
    lines, failures = compare.offset_corner_lines(rows, PREDICTED_SIGMA)
    assert len(lines) == 1 and bool(failures) is fails
    assert all("at ss_cold (offset_ss_cold)" in failure for failure in failures)


def bound_lines(bounds, row):
    return [f'{row},"{corner}, 3sigma of 40 samples",{bound},mV,schematic' for corner, pair in bounds.items()
            for bound in pair]


@pytest.mark.parametrize("first, second", [(0.9, 1.6), (1.6, 0.9)])
def test_offset_sigma_at_each_drawn_corner_is_judged(tmp_path, first, second):
    # the characterisation's row at two corners, one inside the factor and one past it, in either order
    lines = bound_lines({"ss_cold": (-3.0, 3.0)}, "offset_ss_cold")
    lines += bound_lines({"tt_cold": (-3 * first, 3 * first), "fs_hot": (-3 * second, 3 * second)}, "offset_corners")
    rows = values(tmp_path, extra="\n".join(lines) + "\n")
    found, failures = compare.offset_corner_lines(rows, PREDICTED_SIGMA)
    assert len(found) == 3 and len(failures) == 1
    assert ("tt_cold" if first > 1.5 else "fs_hot") in failures[0]


def test_offset_ss_cold_row_missing_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no offset_ss_cold row"):
        compare.offset_corner_lines(values(tmp_path), PREDICTED_SIGMA)


def test_offset_ss_cold_with_one_bound_fails(tmp_path):
    rows = corner_rows(tmp_path, {"ss_cold": (-3.0,)})
    with pytest.raises(compare.CompareError, match="1 values of the offset_ss_cold row at ss_cold"):
        compare.offset_corner_lines(rows, PREDICTED_SIGMA)


def test_offset_sigma_without_a_prediction_fails(tmp_path):
    rows = corner_rows(tmp_path, {"ss_cold": (-3.0, 3.0)})
    with pytest.raises(compare.CompareError, match="no predicted offset sigma at ss_cold"):
        compare.offset_corner_lines(rows, {"tt_room": 1.0})
