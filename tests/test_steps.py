import pytest

from tisko import steps

HEADER = ",".join([*steps.KEYS, *steps.FIGURES])
REFERENCE = {"time_gain_ps_per_mv": "40.0", "inl_lsb": "0.200", "margin_ns": "5.000", "missing_edges": "0"}
POINTS = (("tt_room", "0", "1"), ("ss_cold", "-42", "1.25"))


def figures(path, changed=None, points=POINTS):
    """A figures file at every point, with the fields of changed replacing the reference's at ss_cold."""
    lines = [HEADER]
    for point in points:
        row = dict(REFERENCE, **(changed or {})) if point[0] == "ss_cold" else REFERENCE
        lines.append(",".join([*point, *(row[name] for name in steps.FIGURES)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, changed=None, points=POINTS):
    reference = figures(tmp_path / "reference.csv")
    faster = figures(tmp_path / "faster.csv", changed, points)
    return steps.main([str(reference), str(faster)])


def test_identical_figures_agree(tmp_path):
    assert run(tmp_path) == 0


def test_just_inside_every_tolerance_agrees(tmp_path, capsys):
    changed = {"time_gain_ps_per_mv": "40.0796", "inl_lsb": "0.229", "margin_ns": "4.981"}
    assert run(tmp_path, changed) == 0
    assert "the faster step agrees" in capsys.readouterr().out


@pytest.mark.parametrize("figure, value", [
    ("time_gain_ps_per_mv", "40.0804"),
    ("time_gain_ps_per_mv", "39.9196"),
    ("inl_lsb", "0.231"),
    ("inl_lsb", "0.169"),
    ("margin_ns", "5.021"),
    ("margin_ns", "4.979"),
    ("missing_edges", "1"),
])
def test_just_past_a_tolerance_fails_and_names_the_point(tmp_path, capsys, figure, value):
    assert run(tmp_path, {figure: value}) == 1
    out = capsys.readouterr().out
    assert f"miss: ss_cold plate_cm_mv=-42 cdac_pf=1.25: {figure}" in out
    assert "tt_room" not in out.split("miss:", 1)[1]


def test_every_miss_is_named(tmp_path, capsys):
    assert run(tmp_path, {"inl_lsb": "0.3", "margin_ns": "4.9"}) == 1
    out = capsys.readouterr().out
    assert "ss_cold plate_cm_mv=-42 cdac_pf=1.25: inl_lsb" in out
    assert "ss_cold plate_cm_mv=-42 cdac_pf=1.25: margin_ns" in out


@pytest.mark.parametrize("value", ["", "0.2O0", "nan", "inf"])
def test_missing_or_garbled_figure_fails(tmp_path, capsys, value):
    assert run(tmp_path, {"inl_lsb": value}) == 1
    assert "ss_cold plate_cm_mv=-42 cdac_pf=1.25: inl_lsb unreadable" in capsys.readouterr().out


def test_fractional_missing_edges_is_garbled(tmp_path):
    assert run(tmp_path, {"missing_edges": "0.5"}) == 1


def test_corner_missing_from_one_side_fails(tmp_path, capsys):
    assert run(tmp_path, points=POINTS[:1]) == 1
    assert "ss_cold plate_cm_mv=-42 cdac_pf=1.25: no run at the faster step" in capsys.readouterr().out


def test_corner_only_in_faster_fails(tmp_path, capsys):
    reference = figures(tmp_path / "reference.csv", points=POINTS[:1])
    faster = figures(tmp_path / "faster.csv")
    assert steps.main([str(reference), str(faster)]) == 1
    assert "no run at the reference step" in capsys.readouterr().out


def test_missing_column_or_file_fails(tmp_path):
    faster = tmp_path / "faster.csv"
    header = HEADER.replace(",margin_ns", "")
    faster.write_text(f"{header}\ntt_room,0,1,40,0.2,0\n")
    assert steps.main([str(figures(tmp_path / "reference.csv")), str(faster)]) == 2
    assert steps.main([str(figures(tmp_path / "reference.csv")), str(tmp_path / "absent.csv")]) == 2


def test_worst_is_the_largest_difference_in_either_order(tmp_path):
    reference = steps.read(figures(tmp_path / "reference.csv"))
    for low, high in (("0.21", "0.22"), ("0.22", "0.21")):
        faster = dict(reference)
        faster[("tt_room", 0.0, 1.0)] = dict(REFERENCE, inl_lsb=low)
        faster[("ss_cold", -42.0, 1.25)] = dict(REFERENCE, inl_lsb=high)
        worst, misses = steps.compare(reference, faster)
        assert not misses
        expected = ("tt_room", 0.0, 1.0) if low == "0.22" else ("ss_cold", -42.0, 1.25)
        assert worst["inl_lsb"][1] == expected
        assert worst["inl_lsb"][0] == pytest.approx(0.02)


# mc offsets

def offsets(path, values, cdac="1"):
    lines = ["cdac_pf,sample,offset_mv"] + [f"{cdac},{sample},{value}" for sample, value in enumerate(values, 1)]
    path.write_text("\n".join(lines) + "\n")
    return path


SAMPLES = ["-1.0", "0.0", "1.0", "2.0"]  # mean 0.5 mV, sigma 1.2910 mV


def run_offsets(tmp_path, values):
    reference = offsets(tmp_path / "reference.csv", SAMPLES)
    faster = offsets(tmp_path / "faster.csv", values)
    return steps.main(["--offset", str(reference), str(faster)])


def test_offsets_just_inside_agree(tmp_path):
    assert run_offsets(tmp_path, [str(float(value) + 0.049) for value in SAMPLES]) == 0


@pytest.mark.parametrize("shift", [0.051, -0.051])
def test_offset_mean_just_past_fails(tmp_path, capsys, shift):
    assert run_offsets(tmp_path, [str(float(value) + shift) for value in SAMPLES]) == 1
    assert "cdac_pf=1: offset mean" in capsys.readouterr().out


@pytest.mark.parametrize("scale", [1.04, 0.96])
def test_offset_sigma_just_past_fails(tmp_path, capsys, scale):
    # scaled about the mean, so sigma moves by 0.052 mV and the mean stays
    assert run_offsets(tmp_path, [str(0.5 + (float(value) - 0.5) * scale) for value in SAMPLES]) == 1
    out = capsys.readouterr().out
    assert "cdac_pf=1: offset sigma" in out
    assert "offset mean" not in out


def test_offset_sample_missing_or_garbled_fails(tmp_path, capsys):
    assert run_offsets(tmp_path, SAMPLES[:3]) == 1
    assert "sample 4: offset_mv at the faster step missing" in capsys.readouterr().out
    assert run_offsets(tmp_path, SAMPLES[:3] + ["2.O"]) == 1
    assert run_offsets(tmp_path, SAMPLES[:3] + [""]) == 1
