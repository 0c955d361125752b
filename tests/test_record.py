from pathlib import Path

import pytest

from tisko import cli, record

CASES = Path(__file__).parent / "cases"


def test_default_record_loads():
    design = record.load()
    assert design["capacitor"]["sample"]["width"] == 10.435


def forms(record, stage, out):
    """The two places of --record: before the stage and after it."""
    return [["--record", str(record), stage, "--out", str(out)], [stage, "--record", str(record), "--out", str(out)]]


@pytest.mark.parametrize("stage", ["netlist", "layout"])
@pytest.mark.parametrize("form", [0, 1])
def test_record_in_either_place(tmp_path, stage, form):
    text = Path(record.DEFAULT).read_text().replace("width = 2.755\n", "width = 2.8\n")
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    out = tmp_path / "out"
    assert cli.main(forms(path, stage, out)[form]) == 0
    if stage == "netlist":
        assert "XCLP SP LSP sky130_fd_pr__cap_mim_m3_1 W=2.8 L=2.755" in (out / "vtc_cap.spice").read_text()
    else:
        assert (out / "vtc_cap.gds").is_file()


@pytest.mark.parametrize("stage", ["netlist", "layout"])
@pytest.mark.parametrize("form", [0, 1])
def test_missing_record(tmp_path, capsys, stage, form):
    assert cli.main(forms(tmp_path / "absent.toml", stage, tmp_path / "out")[form]) == 1
    assert f"tisko {stage}: cannot read the design record" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("stage", ["netlist", "layout"])
@pytest.mark.parametrize("form", [0, 1])
def test_garbled_record(tmp_path, capsys, stage, form):
    assert cli.main(forms(CASES / "garbled_record.toml", stage, tmp_path / "out")[form]) == 1
    assert "is not valid TOML" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_record_given_twice_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--record", str(record.DEFAULT), "netlist", "--record", str(record.DEFAULT), "--out", str(tmp_path)])
    assert stop.value.code == 2
    assert "--record is given twice" in capsys.readouterr().err


def test_record_without_a_part():
    with pytest.raises(record.RecordError, match=r"no \[capacitor.pedestal\]"):
        record.load(CASES / "record_without_pedestal.toml")


@pytest.mark.parametrize("value, words", [("\"wide\"", "must be a number"), ("true", "must be a number"), ("-1.0", "must be positive")])
def test_record_with_a_bad_value(tmp_path, value, words):
    text = (Path(record.DEFAULT)).read_text().replace("width = 10.435", f"width = {value}", 1)
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    with pytest.raises(record.RecordError, match=words):
        record.load(path)


def test_size_off_the_grid_in_the_record(tmp_path, capsys):
    text = (Path(record.DEFAULT)).read_text().replace("width = 2.755\n", "width = 2.753\n")
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    assert cli.main(["--record", str(path), "layout", "--out", str(tmp_path / "gds")]) == 1
    assert "2.753 um is off the 5 nm grid" in capsys.readouterr().err


def test_level_shift_pair_is_equal_in_the_record():
    parts = record.load()["capacitor"]
    assert parts["level_shift_p"] == parts["level_shift_n"]


def test_layout_refuses_an_unequal_level_shift_pair(tmp_path, capsys):
    text = Path(record.DEFAULT).read_text().replace("[capacitor.level_shift_p]\nwidth = 2.755\nlength = 2.755",
                                                    "[capacitor.level_shift_p]\nwidth = 2.755\nlength = 3.025")
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    assert cli.main(["--record", str(path), "layout", "--out", str(tmp_path / "gds")]) == 1
    assert "level-shift pair is drawn as mirror images" in capsys.readouterr().err
    assert cli.main(["--record", str(path), "netlist", "--out", str(tmp_path / "netlist")]) == 0
    assert "XCLP SP LSP sky130_fd_pr__cap_mim_m3_1 W=2.755 L=3.025" in (tmp_path / "netlist" / "vtc_cap.spice").read_text()


@pytest.mark.parametrize("value", [None, "0.0", "-37.0", "\"high\""])
def test_record_needs_a_positive_pedestal_constant(tmp_path, value):
    text = Path(record.DEFAULT).read_text()
    line = next(line for line in text.splitlines() if line.startswith("pedestal_residue_mv"))
    text = text.replace(line, "" if value is None else f"pedestal_residue_mv = {value}")
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    with pytest.raises(record.RecordError, match=r"\[constant\] pedestal_residue_mv .* must be a positive number"):
        record.load(path)
