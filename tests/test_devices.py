import gdstk
import pytest

from tisko import pdk
from tisko.layout import devices, vtc


@pytest.mark.parametrize("width, length, words", [
    (0.415, 0.15, "finger width 0.415 um is under the 0.42 um minimum"),
    (0.42, 0.145, "length 0.145 um is under the 0.15 um minimum (poly.1a)"),
    (0.4213, 0.15, "finger width 0.4213 um is off the 5 nm grid"),
    (1.0, 0.1525, "length 0.1525 um is off the 5 nm grid"),
])
def test_transistor_off_the_grid_is_refused(width, length, words):
    with pytest.raises(devices.SizeError, match=words.replace("(", r"\(").replace(")", r"\)")):
        devices.nfet(width, length, 1)


def test_smallest_transistor_is_drawn():
    drawn = devices.pfet(0.42, 0.15, 1)
    assert set(drawn.terminals) == {"gate", "source", "drain", "body"}


def test_fingers_must_be_whole():
    with pytest.raises(devices.SizeError, match="finger count 1.5"):
        devices.nfet(1.0, 0.15, 1.5)


@pytest.mark.parametrize("width, length, words", [
    (0.995, 2.0, r"capacitor width 0.995 um is under the 1.0 um minimum \(capm.1\)"),
    (2.0, 0.995, r"capacitor length 0.995 um is under the 1.0 um minimum \(capm.1\)"),
    (2.002, 2.0, "capacitor width 2.002 um is off the 5 nm grid"),
])
def test_capacitor_off_the_grid_is_refused(width, length, words):
    with pytest.raises(devices.SizeError, match=words):
        devices.cap_mim(width, length)


def test_smallest_capacitor_is_drawn():
    drawn = devices.cap_mim(1.0, 1.0)
    assert drawn.bbox.width == pytest.approx(1.28)


def test_cell_names_follow_sizes():
    assert devices.nfet(2.0, 8.0, 4).cell.name == "nfet_w2_l8_f4"
    assert devices.cap_mim(2.68, 2.68).cell.name == "cap_mim_w2p68_l2p68"
    assert devices.nfet(2.0, 8.0, 4) is devices.nfet(2.0, 8.0, 4)


@pytest.mark.parametrize("width, height, ring, words", [
    (10.002, 5.0, 0.41, "guard ring width 10.002 um is off the 5 nm grid"),
    (10.0, 5.0, 0.405, "guard ring 0.405 um is narrower than a contacted tap"),
])
def test_guard_ring_off_the_grid_is_refused(width, height, ring, words):
    with pytest.raises(devices.SizeError, match=words):
        devices.guard_ring(width, height, ring)


def test_rows_with_one_pattern_and_other_nets_keep_two_cells():
    one = devices.mos_row("nfet", 1.0, 0.15, ("source", "A", "source", "B", "source"))
    two = devices.mos_row("nfet", 1.0, 0.15, ("source", "C", "source", "D", "source"))
    assert one.cell.name != two.cell.name
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(one.cell), gdstk.Reference(two.cell, (10, 0)))
    vtc.check_names(top)
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    assert sorted(cell.name for cell in library.cells if cell.name != "top") == sorted([one.cell.name, two.cell.name])


def test_every_drawing_parameter_is_in_the_name():
    plain = devices.mos_row("nfet", 1.0, 0.15, ("source", "drain", "source", "drain", "source"))
    dummies = devices.mos_row("nfet", 1.0, 0.15, ("source", "drain", "source", "drain", "source"), dummies=1)
    assert plain.cell.name != dummies.cell.name
    first = devices.mos_row("nfet", 1.0, 0.15, ("source", "A", "source", "B", "source"), order=("A", "B"))
    second = devices.mos_row("nfet", 1.0, 0.15, ("source", "A", "source", "B", "source"), order=("B", "A"))
    assert first.cell.name != second.cell.name
    assert devices.guard_ring(5.0, 5.0).cell.name != devices.guard_ring(5.0, 5.0, 0.6).cell.name


def test_library_with_one_name_twice_is_refused():
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(gdstk.Cell("twin")), gdstk.Reference(gdstk.Cell("twin"), (5, 0)))
    with pytest.raises(ValueError, match="two different cells are named twin"):
        vtc.check_names(top)


@pytest.mark.parametrize("columns, order, words", [
    (("source", "A-1", "source"), (), "net name 'A-1'"),
    (("source", "A", "source"), ("B",), "net B is in the strip order but on no column"),
])
def test_row_with_a_bad_net_is_refused(columns, order, words):
    with pytest.raises(devices.SizeError, match=words):
        devices.mos_row("nfet", 1.0, 0.15, columns, order=order)


# drain strips that the contact columns are too short for

THREE = ("source", "A", "source", "B", "source", "C", "source")


@pytest.mark.parametrize("width, risen", [(1.0, True), (2.0, False)])
def test_strips_of_a_narrow_row_sit_on_risen_drain_columns(width, risen):
    row = devices.mos_row("nfet", width, 8.0, THREE)
    strips = [row.terminals[net][1] for net in "ABC"]
    gate = row.terminals["gate"][1]
    # the strips keep their pitch and stay under the gate bar, which rises only for the narrow row
    assert [round(strips[index].y0 - strips[index + 1].y0, 6) for index in range(2)] == [devices.STRIP_PITCH] * 2
    assert strips[0].y1 < gate.y0
    single = devices.mos_row("nfet", width, 8.0, ("source", "A", "source")).terminals["gate"][1]
    assert (gate.y0 > single.y0 + 1e-6) == risen
    # every via of a strip lands on met1 of its own column
    vias = [polygon.bounding_box() for polygon in row.cell.polygons if (polygon.layer, polygon.datatype) ==
            pdk.LAYERS["via"]]
    metal = [polygon.bounding_box() for polygon in row.cell.polygons if (polygon.layer, polygon.datatype) ==
             pdk.LAYERS["met1"]]
    assert len(vias) == 3
    for (x0, y0), (x1, y1) in vias:
        assert any(m0[0] <= x0 and m0[1] <= y0 and x1 <= m1[0] and y1 <= m1[1] for m0, m1 in metal)
