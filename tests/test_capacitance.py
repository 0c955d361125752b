import copy

import pytest

from tisko import netlist, record
from tisko.checks import capacitance


@pytest.fixture(scope="module")
def design():
    return record.load()


def in_metres(design):
    changed = copy.deepcopy(design)
    for side in ("level_shift_p", "level_shift_n"):
        changed["capacitor"][side]["width"] = 2.68e-6
    return changed


def swapped(design):
    lines = netlist.vtc_cap(design)
    return [line.replace("XCLP SP LSP", "XCLP SP PED").replace("XCPP SP PED", "XCPP SP LSP") for line in lines]


@pytest.fixture(scope="module")
def cells(design):
    """The record's vtc_cap and two broken ones, measured in one run."""
    cells = {"vtc_cap": netlist.vtc_cap(design), "vtc_cap_metres": netlist.vtc_cap(in_metres(design)),
             "vtc_cap_swapped": swapped(design)}
    return capacitance.measure_each(cells)


@pytest.fixture(scope="module")
def measured(cells):
    return cells["vtc_cap"]


def test_record_values_agree_with_ngspice(design, measured):
    assert capacitance.compare(design, measured) == []


def test_sample_capacitor_against_hand_calculation(measured):
    # 2 fF/um2 over (W + 0.15 um) squared, the kit's typical MIM density and edge growth
    assert measured["sample_p"] == pytest.approx(2.0 * 10.585 ** 2, rel=0.01)


@pytest.mark.parametrize("factor, caught", [(1.051, True), (0.949, True), (1.049, False), (0.951, False), (2.0, True)])
def test_stated_value_just_past_the_tolerance(design, factor, caught):
    measured = capacitance.expected(design)
    changed = copy.deepcopy(design)
    changed["capacitor"]["level_shift_p"]["value_ff"] *= factor
    misses = capacitance.compare(changed, measured)
    assert bool(misses) is caught
    if caught:
        assert misses[0].startswith("level_shift_p:")


def test_width_in_metres_is_caught(design, cells):
    misses = capacitance.compare(in_metres(design), cells["vtc_cap_metres"])
    # the N node too, where C_LS is 6.4 % of the total; on the P side C_S is read as the difference
    assert {line.split(":")[0] for line in misses} == {"level_shift_p", "level_shift_n", "node_n"}


def test_parts_swapped_in_the_netlist_are_caught(design, cells):
    misses = capacitance.compare(design, cells["vtc_cap_swapped"])
    assert {line.split(":")[0] for line in misses} == {"level_shift_p", "pedestal"}


def test_missing_measurement_fails(design):
    measured = capacitance.expected(design)
    del measured["pedestal"]
    assert capacitance.compare(design, measured) == ["pedestal: no measurement"]


@pytest.mark.parametrize("output, words", [
    ("", "printed 0 values of charge_sp"),
    ("charge_sp = 1e-13\ncharge_sp = 2e-13\n", "printed 2 values of charge_sp"),
    ("charge_sp = 1.2.3e-13\n", "no number"),
])
def test_garbled_ngspice_output_fails(output, words):
    with pytest.raises(capacitance.MeasureError, match=words):
        capacitance.parse(output, ["sp"])


def test_missing_ngspice_fails(design, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(capacitance.MeasureError, match="ngspice is not on PATH"):
        capacitance.measure(design)
