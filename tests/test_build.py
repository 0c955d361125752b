import filecmp

from tisko import cli, netlist

# written beside the VTC's cells from designs/cdac.toml and designs/comparator.toml
BLOCKS = ("cdac", "comparator")


def build(folder):
    assert cli.main(["netlist", "--out", str(folder / "netlist")]) == 0
    assert cli.main(["layout", "--out", str(folder / "gds")]) == 0


def test_two_builds_are_byte_identical(tmp_path):
    build(tmp_path / "first")
    build(tmp_path / "second")
    for kind in ("netlist", "gds"):
        names = sorted(path.name for path in (tmp_path / "first" / kind).iterdir())
        assert names == sorted(path.name for path in (tmp_path / "second" / kind).iterdir())
        assert len(names) == (len(netlist.CELLS) + len(BLOCKS) if kind == "netlist" else 3)
        for name in names:
            first, second = (tmp_path / run / kind / name for run in ("first", "second"))
            assert filecmp.cmp(first, second, shallow=False), f"{name} differs between two builds"


def test_netlists_use_no_multiplier(tmp_path):
    build(tmp_path)
    for name in (*netlist.CELLS, *BLOCKS):
        text = (tmp_path / "netlist" / f"{name}.spice").read_text().lower()
        assert " m=" not in text and " mult=" not in text
        assert f".subckt {name} " in text
