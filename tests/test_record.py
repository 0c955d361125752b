from pathlib import Path

import pytest

from tisko import cli, record

CASES = Path(__file__).parent / "cases"


def test_default_record_loads():
    design = record.load()
    assert design["capacitor"]["sample"]["width"] == 12.7


def test_missing_record(tmp_path, capsys):
    assert cli.main(["--record", str(tmp_path / "absent.toml"), "netlist", "--out", str(tmp_path)]) == 1
    assert "cannot read the design record" in capsys.readouterr().err


def test_garbled_record(tmp_path, capsys):
    assert cli.main(["--record", str(CASES / "garbled_record.toml"), "layout", "--out", str(tmp_path)]) == 1
    assert "is not valid TOML" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_record_without_a_part():
    with pytest.raises(record.RecordError, match=r"no \[capacitor.pedestal\]"):
        record.load(CASES / "record_without_pedestal.toml")


@pytest.mark.parametrize("value, words", [("\"wide\"", "must be a number"), ("true", "must be a number"), ("-1.0", "must be positive")])
def test_record_with_a_bad_value(tmp_path, value, words):
    text = (Path(record.DEFAULT)).read_text().replace("width = 12.7", f"width = {value}", 1)
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    with pytest.raises(record.RecordError, match=words):
        record.load(path)


def test_size_off_the_grid_in_the_record(tmp_path, capsys):
    text = (Path(record.DEFAULT)).read_text().replace("width = 2.68", "width = 2.683", 1)
    path = tmp_path / "vtc.toml"
    path.write_text(text)
    assert cli.main(["--record", str(path), "layout", "--out", str(tmp_path / "gds")]) == 1
    assert "2.683 um is off the 5 nm grid" in capsys.readouterr().err
