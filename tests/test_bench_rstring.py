"""Resistor string bench against planted resistors"""

import pytest

from benchdeck import deck, run
from surebridge.primitives.rstring import rstring
from surebridge.views import spice

BENCHED = {
    "sb_rstring_w0p35_l6p8_s2_20_2_20_d1": {"w": 0.35, "l": 6.8, "segments": [2, 20, 2, 20]},
    "sb_rstring_w0p69_l4_s1_2_t2x1_d1": {"w": 0.69, "l": 4.0, "segments": [1, 2], "taps": [[2, 1]]},
    "sb_rstring_w0p35_l0p51_s2_2_d1": {"w": 0.35, "l": 0.51, "segments": [2, 2]},
    "sb_rstring_w5p73_l0p51_s1_d1": {"w": 5.73, "l": 0.51, "segments": [1]},
    "sb_rstring_w0p35_l5p6_s2_d1": {"w": 0.35, "l": 5.6, "segments": [2]},
    "sb_rstring_w0p35_l6p5_s2_d1": {"w": 0.35, "l": 6.5, "segments": [2]},
    "sb_rstring_w0p35_l6_s2_d1": {"w": 0.35, "l": 6.0, "segments": [2]},
}
# each ratio's own figure, in the bench's order
NAMES = ["ratio_r1_r2_pct", "ratio_r3_r4_pct", "ratio_divider_pct", "ratio_tap_pct", "ratio_short_pct",
         "ratio_single_pct", "ratio_nulling_pct",
         "ratio_nulling_l6p5_pct", "ratio_nulling_l6_pct"]


def segment_ohms(w, l):
    """One segment at tt and 27 C from the kit's res_xhigh_po equations:
    2000 ohm/sq over leff = l - 0.0592 and weff = w - 0.056, less 0.0672 um
    of crowding per um below 0.69, and a head of 188.2 / (weff + 1.41) at
    each end. The voltage terms are left out (under 0.2 % here)."""
    weff = w - 0.056
    crowded = weff - 0.0672 * max(0.69 - w, 0)
    return 2000 * (l - 0.0592) / crowded + 2 * 188.2 / (crowded + 1.41)


def bench(text, tmp_path):
    """Run the deck on netlists drawn by the generator."""
    folder = tmp_path / "cells"
    includes = []
    for name, params in BENCHED.items():
        primitive = rstring(**params)
        assert primitive.name == name
        spice.write(primitive, folder / f"{name}.spice")
        includes.append(f'.include "{folder / name}.spice"')
    title, body = text.split("\n", 1)
    figures = run("\n".join([title, *includes, body]), [], tmp_path)
    print("ratio_err_pct:", figures.get("ratio_err_pct"), flush=True)
    assert len(figures["ratio_err_pct"]) == len(NAMES)
    assert [figures[name] for name in NAMES] == [[value] for value in figures["ratio_err_pct"]]
    return figures["ratio_err_pct"]


def test_hand_segment_matches_one_segment(tmp_path):
    # half a volt over one 0.69 x 4 segment reads within 0.2 % of the hand value
    text = ("* one segment\nXr a 0 0 sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=4\nVa a 0 0.5\n"
            ".control\nop\nlet r_ohm = -0.5 / i(Va)\nprint r_ohm\n.endc\n.end\n")
    figures = run(text, [], tmp_path)
    print("r_ohm:", figures["r_ohm"], "hand:", segment_ohms(0.69, 4.0), flush=True)
    assert figures["r_ohm"][0] == pytest.approx(segment_ohms(0.69, 4.0), rel=0.002)


def test_rstring_bench_prints_every_ratio(tmp_path):
    figures = bench(deck("rstring.sp"), tmp_path)
    for value in figures:
        assert abs(value) < 0.1


def test_rstring_bench_reads_a_planted_resistor_below(tmp_path):
    # 1 % of R1 in series with R1 of the divider: R2/R1 reads 1/1.01 of 2
    r1 = segment_ohms(0.69, 4.0)
    plant = 0.01 * r1
    text = deck("rstring.sp")
    planted = text.replace("X2 vdd m2", f"Rplant vdd p2 {plant:.4f}\nX2 p2 m2")
    assert planted != text
    base = bench(text, tmp_path / "base")
    figures = bench(planted, tmp_path / "planted")
    hand = ((1 + base[2] / 100) * r1 / (r1 + plant) - 1) * 100
    print(f"hand {hand:.4f} %, bench {figures[2]:.4f} %", flush=True)
    assert hand < -0.9
    assert figures[2] == pytest.approx(hand, abs=0.005)
    for index in (0, 1, 3):
        assert figures[index] == pytest.approx(base[index], abs=0.001)


def test_rstring_bench_reads_a_planted_resistor_above(tmp_path):
    # 1 % of R4 between R4B and VSS: R4/R3 of the array reads 1.01 of 10
    r4 = 20 * segment_ohms(0.35, 6.8)
    plant = 0.01 * r4
    text = deck("rstring.sp")
    planted = text.replace("n3 n3 vss vss sb_rstring", "n3 n3 p4 vss sb_rstring")
    planted = planted.replace("\n.control", f"\nRplant p4 vss {plant:.3f}\n.control", 1)
    assert planted.count("Rplant") == 1
    base = bench(text, tmp_path / "base")
    figures = bench(planted, tmp_path / "planted")
    hand = ((1 + base[1] / 100) * (r4 + plant) / r4 - 1) * 100
    print(f"hand {hand:.4f} %, bench {figures[1]:.4f} %", flush=True)
    assert hand > 0.9
    assert figures[1] == pytest.approx(hand, abs=0.005)
    for index in (0, 2, 3):
        assert figures[index] == pytest.approx(base[index], abs=0.001)
