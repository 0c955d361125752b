import pytest

from tisko import cli, record
from tisko.sizing import equations as eq
from tisko.sizing import inputs
from tisko.sizing import size

BLOCKS = ("cdac", "comparator")


def block_paths(folder):
    return {name: (folder / f"{name}.toml", folder / f"{name}_predicted.toml") for name in BLOCKS}


def test_an_infeasible_comparator_stops_tisko_size_before_anything_is_written(tmp_path, monkeypatch):
    # the VTC's passes take minutes, so they give way to the committed record's sizes, which the sizing writes
    monkeypatch.setattr(size, "size", lambda spec, say=None: size.Sizing.from_record(spec, record.load()))
    text = size.SPEC.read_text()
    assert "three_sigma_mv = 7.5\n" in text
    case = tmp_path / "spec.toml"
    case.write_text(text.replace("three_sigma_mv = 7.5\n", "three_sigma_mv = 0.3\n"))
    out, predicted, blocks = tmp_path / "vtc.toml", tmp_path / "predicted.toml", block_paths(tmp_path)
    with pytest.raises(eq.Infeasible) as found:
        size.run(case, out, predicted, say=lambda line: None, blocks=blocks)
    assert found.value.row == "three_sigma_mv"
    assert not any(path.exists() for path in (out, predicted, *(path for pair in blocks.values() for path in pair)))


def test_netlist_stage_writes_both_blocks_from_their_records(tmp_path):
    assert cli.main(["netlist", "--out", str(tmp_path)]) == 0
    for name in BLOCKS:
        assert f".subckt {name} " in (tmp_path / f"{name}.spice").read_text()


def test_netlist_stage_fails_on_a_missing_block_record(tmp_path, capsys):
    missing = tmp_path / "none.toml"
    assert cli.main(["netlist", "--out", str(tmp_path / "netlist"), "--cdac-record", str(missing)]) == 1
    assert str(missing) in capsys.readouterr().err


def test_compare_blocks_fails_on_missing_predictions(tmp_path, capsys):
    missing = tmp_path / "none.toml"
    assert cli.main(["compare-blocks", "--comparator-predicted", str(missing), "--netlists", str(tmp_path)]) == 1
    assert str(missing) in capsys.readouterr().err


def test_compare_blocks_reads_every_input_before_a_bench_runs(tmp_path, capsys):
    garbled = tmp_path / "cdac_predicted.toml"
    garbled.write_text("[cdac\nunit_ff = 6\n")
    assert cli.main(["compare-blocks", "--cdac-predicted", str(garbled), "--netlists", str(tmp_path)]) == 1
    assert str(garbled) in capsys.readouterr().err
    assert not list(tmp_path.glob("*.spice"))


# the readers that both blocks share

class Refused(ValueError):
    pass


@pytest.mark.parametrize("value, message", [(True, "must be a number"), (float("nan"), "must be a number"),
                                            ("1", "must be a number"), (None, "must be a number"),
                                            (0, "must be positive"), (-1e-9, "must be positive")])
def test_a_number_that_is_not_one_is_refused_with_the_callers_error(value, message):
    with pytest.raises(Refused, match=f"x {message}"):
        inputs.number(value, "x", Refused)


def test_a_signed_number_may_be_negative():
    assert inputs.number(-2, "x", Refused, positive=False) == -2.0
    assert inputs.number(3, "x", Refused) == 3.0


def test_a_missing_table_is_named_by_its_dotted_name():
    assert inputs.table({"a": {"b": 1}}, "a", Refused) == {"b": 1}
    with pytest.raises(Refused, match=r"the specification input has no \[comparator.budget\]"):
        inputs.table({"budget": 1}, "budget", Refused, label="comparator.budget")


def test_a_missing_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(Refused, match="cannot read the record"):
        inputs.read(tmp_path / "none.toml", "record", Refused)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[a\nb = 1\n")
    with pytest.raises(Refused, match="not valid TOML"):
        inputs.read(garbled, "record", Refused)
