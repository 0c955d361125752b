import pytest

from tisko import pdk


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT is not set"):
        pdk.model_library()


def test_wrong_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.model_library()


def test_model_library_is_the_combined_one():
    assert pdk.model_library().parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")


@pytest.mark.parametrize("value, fits", [(0.15, True), (12.7, True), (0.1525, False), (0.4213, False)])
def test_grid(value, fits):
    assert pdk.on_grid(value) is fits


def test_spice_init_is_the_kits_own():
    assert "set ngbehavior=hsa" in pdk.spice_init()


def test_spice_init_of_a_kit_without_one(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(pdk.KitError, match="no ngspice start-up file"):
        pdk.spice_init()

