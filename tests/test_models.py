"""The model set of the project's own simulations"""

import os

import pytest

from surebridge import models

from checkrun import ROOT

FIXTURES = ROOT / "tests" / "fixtures"


@pytest.mark.parametrize("corner", models.CI_CORNERS, ids=[corner.name for corner in models.CI_CORNERS])
def test_header_equals_signoffs(corner):
    text = (FIXTURES / f"signoff_header_{corner.name}.sp").read_text()
    expected = [line.strip().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
                for line in text.splitlines() if not line.startswith("*")]
    print(f"{corner.name}: {len(expected)} lines of signoff's deck", flush=True)
    assert models.header(corner) == expected


@pytest.mark.parametrize("corner, words", [
    pytest.param(models.Corner("x", "nokit", 1.8, 27), "process 'nokit'", id="unknown_process"),
    pytest.param(models.Corner("x", "tt", 1.8, 27, res="mid"), "passives", id="unknown_res"),
    pytest.param(models.Corner("x", "tt", 1.8, 27, cap="max"), "passives", id="unknown_cap"),
])
def test_unknown_corner_is_refused(corner, words):
    with pytest.raises(models.ModelError, match=words):
        models.header(corner)


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(models.ModelError, match="no combined models"):
        models.header(models.TT, pdk_root=tmp_path)


def test_mismatch_switch():
    assert models.header(models.TT, mismatch=True)[0] == ".param MC_MM_SWITCH=1"
    assert models.header(models.TT)[0] == ".param MC_MM_SWITCH=0"
