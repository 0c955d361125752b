"""Junction areas of the netlists against the diffusion drawn in the GDS."""
import pytest

from tisko import cli, record
from tisko.checks import junctions

CELLS = ["vtc_source", "tisko_devices"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("junctions")
    assert cli.main(["netlist", "--out", str(folder / "netlist")]) == 0
    assert cli.main(["layout", "--out", str(folder / "gds")]) == 0
    return folder


def measure(built, cell, text=None):
    netlist, ports = junctions.netlisted(text if text is not None else (built / "netlist" / f"{cell}.spice").read_text())
    return junctions.compare(junctions.drawn(built / "gds" / f"{cell}.gds"), netlist, ports)


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_carries_the_drawn_junctions(built, cell):
    assert measure(built, cell) == []


def test_drawn_vtc_source_by_hand(built):
    # nine source columns: two ends of 0.29 um and seven of 0.28 um between gates, the mirror's finger width wide
    width = record.load()["transistor"]["discharge"]["width"]
    drawing = junctions.drawn(built / "gds" / "vtc_source.gds")
    assert drawing["VSS"][0] == pytest.approx(width * (2 * 0.29 + 7 * 0.28), rel=1e-6)
    # two IBIAS columns between gates, each 0.28 um by the width, perimeter with the gate edges
    assert drawing["IBIAS"] == pytest.approx((2 * 0.28 * width, 2 * 2 * (0.28 + width)), rel=1e-6)


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_without_areas_fails(built, cell):
    lines = [" ".join(word for word in line.split() if word.split("=")[0] not in ("AD", "AS", "PD", "PS"))
             for line in (built / "netlist" / f"{cell}.spice").read_text().splitlines()]
    with pytest.raises(junctions.JunctionError, match="gives no AD, AS, PD, PS"):
        measure(built, cell, "\n".join(lines))


def test_shared_diffusion_given_twice_fails(built):
    text = (built / "netlist" / "vtc_source.spice").read_text()
    # every mirror finger takes a whole column between two gates instead of its half
    doubled = text.replace("AD=0.14 AS=0.14 PD=1.28 PS=1.28", "AD=0.28 AS=0.28 PD=2.56 PS=2.56")
    assert doubled != text
    faults = measure(built, "vtc_source", doubled)
    assert any(fault.startswith("IBIAS: area") for fault in faults)
    assert any(fault.startswith("VSS: area") for fault in faults)


DRAWN = {"A": (1.0, 10.0), "?0": (2.0, 6.0), "?1": (3.0, 8.0)}


@pytest.mark.parametrize("scale, fails", [(1.019, False), (1.021, True), (1 / 1.019, False), (1 / 1.021, True)])
def test_just_past_the_tolerance(scale, fails):
    netlist = {"A": (1.0 * scale, 10.0), "X": (2.0, 6.0), "Y": (3.0, 8.0)}
    assert bool(junctions.compare(DRAWN, netlist, ["A"])) == fails


@pytest.mark.parametrize("netlist", [{"A": (1.0, 10.0), "X": (2.0, 6.0), "Y": (3.0, 8.0)},
                                     {"A": (1.0, 10.0), "Y": (3.0, 8.0), "X": (2.0, 6.0)},
                                     {"A": (1.0, 10.0), "X": (3.0, 8.0), "Y": (2.0, 6.0)}])
def test_unlabelled_nets_pair_by_area_in_any_order(netlist):
    assert junctions.compare(DRAWN, netlist, ["A"]) == []


@pytest.mark.parametrize("netlist, words", [
    ({"A": (1.0, 10.0), "X": (2.0, 6.0), "Y": (3.0, 8.4)}, "Y (unlabelled in the drawing): perimeter"),
    ({"A": (1.0, 10.0), "X": (2.0, 6.0)}, "2 diffusion nets without a label, the netlist 1"),
    ({"X": (2.0, 6.0), "Y": (3.0, 8.0)}, "A: no diffusion in the netlist"),
    ({"A": (1.0, 10.0), "B": (1.0, 1.0), "X": (2.0, 6.0), "Y": (3.0, 8.0)}, "B: no diffusion in the drawing"),
])
def test_a_missing_or_unequal_net_fails(netlist, words):
    ports = ["A", "B"] if "B" in netlist else ["A"]
    faults = junctions.compare(DRAWN, netlist, ports)
    assert any(words in fault for fault in faults), faults


def test_missing_gds_fails(tmp_path):
    with pytest.raises(junctions.JunctionError, match="no GDS file"):
        junctions.drawn(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(junctions.JunctionError):
        junctions.drawn(path)


def test_cell_without_transistors_fails(built):
    with pytest.raises(junctions.JunctionError, match="draws no transistor diffusion"):
        junctions.drawn(built / "gds" / "vtc_cap.gds")


@pytest.mark.parametrize("text, words", [
    ("XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58\n", "no .subckt line"),
    (".subckt c D\nRX D S 1k\n.ends\n", "line 2 is not an instance"),
    (".subckt c D\nXM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=wide AS=0.29 PD=2.58 PS=2.58\n.ends\n", "AD=wide is not a number"),
    (".subckt c D\nXM1 D G S sky130_fd_pr__nfet_01v8 W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58\n.ends\n", "drain, gate, source and bulk"),
    (".subckt c D\nXM1 D G S B mystery W=1\n.ends\n", "names no device"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(junctions.JunctionError, match=words):
        junctions.netlisted(text)
