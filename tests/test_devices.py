import pytest

from tisko.layout import devices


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
