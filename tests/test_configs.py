"""The interface rows of CI and of the characterisation, which are kept in two files."""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIVE = ["ss_cold", "sf_cold", "fs_cold", "sf_hot", "ff_hot"]


def rows(name):
    return {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / name).read_text())["spec"]}


def test_ci_holds_the_characterisation_rows_at_five_corners():
    every, ci = rows("vtc_interface.toml"), rows("vtc_interface_ci.toml")
    assert set(every) == set(ci) and len(every) == 20
    for name, row in ci.items():
        assert row["corners"] == FIVE, name
        assert {key: value for key, value in row.items() if key not in ("corners", "reason")} == every[name], name
        assert "corners" not in every[name]


@pytest.mark.parametrize("config, interface", [("vtc.toml", "vtc_interface_ci.toml"),
                                               ("vtc_characterisation.toml", "vtc_interface.toml"),
                                               ("vtc_crossings.toml", "vtc_interface.toml")])
def test_each_configuration_includes_its_interface_rows(config, interface):
    included = tomllib.loads((ROOT / "signoff" / config).read_text())["include"]
    assert f"signoff/{interface}" in included
    assert "signoff/vtc_benches.toml" in included


def test_the_offset_at_1_25_pf_is_the_characterisation_s():
    assert "offset_cdac_max" in {row["name"] for row in tomllib.loads(
        (ROOT / "signoff" / "vtc_characterisation.toml").read_text())["spec"]}
    assert "offset_cdac_max" not in rows("vtc_benches.toml") and "offset_cdac_max" not in rows("vtc_interface_ci.toml")
