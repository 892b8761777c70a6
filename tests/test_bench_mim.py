"""MIM ratio bench against planted capacitors"""

import re

import pytest

from benchdeck import deck, run
from surebridge.primitives.mim import mim
from surebridge.views import spice

ARRAYS = {
    "sb_mim_8x8_4_4": {"w": 8.0, "l": 8.0, "counts": [4, 4]},
    "sb_mim_8x8_40_40": {"w": 8.0, "l": 8.0, "counts": [40, 40]},
    "sb_mim_8x8_64_2_64_2": {"w": 8.0, "l": 8.0, "counts": [64, 2, 64, 2]},
    "sb_mim_8x8_6_7": {"w": 8.0, "l": 8.0, "counts": [6, 7]},
    "sb_mim_8x8_3_4": {"w": 8.0, "l": 8.0, "counts": [3, 4]},
    "sb_mim_8x8_2_4": {"w": 8.0, "l": 8.0, "counts": [2, 4]},
    "sb_mim_7p5x7p5_2_3": {"w": 7.5, "l": 7.5, "counts": [2, 3]},
}


# An 8 um by 8 um cap_mim_m3_1 at the typical corner: sw_cap_mim_ca of
# 2 fF/um2 over the drawn size grown by sw_cap_mim_dw of 0.15 um.
UNIT = 2e-15 * (8 + 0.15) ** 2


@pytest.fixture
def mim_deck(tmp_path):
    """The deck with the arrays' schematic netlists included.

    The netlists are written from the generator with the parameters above,
    so the bench is checked on exactly these arrays.
    """
    title, body = deck("mim.sp").split("\n", 1)
    includes = []
    for name, params in ARRAYS.items():
        primitive = mim(**params)
        assert primitive.name == name
        path = tmp_path / "arrays" / f"{name}.spice"
        spice.write(primitive, path)
        includes.append(f'.include "{path}"')
    return "\n".join([title, *includes, body])


def test_bench_prints_every_pair_at_zero(mim_deck, tmp_path):
    figures = run(mim_deck, [], tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"], flush=True)
    assert len(figures["ratio_err_pct"]) == len(ARRAYS) + 1
    for value in figures["ratio_err_pct"]:
        assert abs(value) < 1e-3
    for name in ARRAYS:
        assert len(re.findall(rf"^X\S+ .* {name}$", mim_deck, re.M)) == 1


def test_bench_reads_a_planted_capacitor(mim_deck, tmp_path):
    # 1 % of the 40 units of capacitor 1 added across it gives +1 %
    plant = 0.01 * 40 * UNIT
    text = mim_deck.replace("X2 t1b b1b t2b b2b 0 sb_mim_8x8_40_40",
                          f"X2 t1b b1b t2b b2b 0 sb_mim_8x8_40_40\nCplant t1b b1b {plant:.6e}")
    figures = run(text, [], tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"], flush=True)
    assert figures["ratio_err_pct"][1] == pytest.approx(1.0, abs=0.002)
    for index in (0, 2, 3, 4, 5, 6, 7):
        assert abs(figures["ratio_err_pct"][index]) < 1e-3


def test_bench_reads_a_planted_feedback_capacitor(mim_deck, tmp_path):
    # 1 % of the two units of capacitor 4 added across it gives 1 / 1.01 - 1
    plant = 0.01 * 2 * UNIT
    text = mim_deck.replace("Vt4c mid t4c 0", f"Vt4c mid t4c 0\nCplant t4c b4c {plant:.6e}")
    figures = run(text, [], tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"], flush=True)
    assert figures["ratio_err_pct"][3] == pytest.approx((1 / 1.01 - 1) * 100, abs=0.002)
    for index in (0, 1, 2):
        assert abs(figures["ratio_err_pct"][index]) < 1e-3


def test_bench_ignores_stray_capacitance_to_ground(mim_deck, tmp_path):
    # the held top plate takes no charge through its stray capacitance
    text = mim_deck.replace("Vt1a mid t1a 0", "Vt1a mid t1a 0\nCstray t1a 0 1p\nCstrayb b1a 0 1p")
    figures = run(text, [], tmp_path)
    print("ratio_err_pct:", figures["ratio_err_pct"], flush=True)
    assert abs(figures["ratio_err_pct"][0]) < 1e-3
