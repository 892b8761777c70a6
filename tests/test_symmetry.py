"""Matched structure check"""

import random
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from checkrun import ROOT, case_module, expect_fail, expect_module_exit
from surebridge import cells
from surebridge.checks import symmetry
from surebridge.primitives import ParameterError
from surebridge.primitives.mim import mim
from surebridge.primitives.rstring import rstring

rows = case_module("symmetry_cases")
MATCHED = [entry for entry in cells.load(ROOT / "cells.toml") if entry["generator"] in symmetry.KINDS]


def run(argv, capsys):
    status = symmetry.main([str(arg) for arg in argv])
    return status, capsys.readouterr().out


def draw(folder, name, order, left=0, right=0, wider=None):
    regions, gates = rows.row(order, left, right)
    return rows.draw(folder, name, regions, gates, wider)


def test_structure_generators_exist():
    assert symmetry.KINDS == {"pair": "mos", "mirror": "mos", "rstring": "res", "mim": "mim"}
    assert set(symmetry.KINDS) <= set(cells.GENERATORS)
    assert set(symmetry.KINDS.values()) <= set(symmetry.FINDERS)
    listed = {entry["generator"] for entry in MATCHED}
    assert listed == set(symmetry.KINDS), f"cells.toml lists no cell of {set(symmetry.KINDS) - listed}"


def test_least_devices_agree_with_the_generators():
    # a string of one resistor is drawn, a MIM array of one capacitor is refused
    assert symmetry.FINDERS["res"].least == 1
    assert rstring(0.35, 2.0, [2]).params["segments"] == [2]
    assert symmetry.FINDERS["mim"].least == 2
    with pytest.raises(ParameterError):
        mim(counts=[8])
    assert symmetry.FINDERS["mos"].least == 2


def test_abba_with_dummies_passes(tmp_path, capsys):
    # gate k starts at 285 + 780 k nm and is 500 nm long; A holds k = 2, 3, 8, 9
    # and B k = 4 to 7, so both centres are (2095 + 2875 + 6775 + 7555) / 4 nm
    status, out = run(draw(tmp_path, "symmetry_abba", "ABBA", 2, 2), capsys)
    assert status == 0, out
    assert out.startswith("PASS symmetry_abba: 2 devices in 1 row; ")
    assert "centroids DA (4.825, 0.500), DB (4.825, 0.500) um, spread dx 0.000 dy 0.000 um" in out
    assert "exposed fingers DA 0, DB 0" in out
    assert "row end dummies 2|2; gates: DA on G1, DB on G2; 4 dummy gates on B" in out


def test_centroid_one_grid_step_off_fails(tmp_path, capsys):
    # 10 nm more source before the last A unit moves its two fingers right,
    # so A's centre is (2095 + 2875 + 6785 + 7565) / 4 = 4830 nm
    status, out = run(draw(tmp_path, "symmetry_abba_off", "ABBA", 2, 2, {8: 10}), capsys)
    assert status == 1, out
    assert "centroids apart by dx 0.005 dy 0.000 um" in out
    assert "centroids DA (4.830, 0.500), DB (4.825, 0.500) um" in out
    assert "exposed fingers DA 1, DB 1" in out


def test_two_units_centroids(tmp_path, capsys):
    # A gates 285-785 and 1065-1565 nm, B gates 1845-2345 and 2625-3125 nm, 1 um wide:
    # A (535 + 1315) / 2 = 925 nm, B (2095 + 2875) / 2 = 2485 nm, y 500 nm
    status, out = run(draw(tmp_path, "symmetry_ab", "AB"), capsys)
    assert status == 1, out
    assert "centroids DA (0.925, 0.500), DB (2.485, 0.500) um, spread dx 1.560 dy 0.000 um" in out
    assert "centroids apart by dx 1.560 dy 0.000 um" in out


@pytest.mark.parametrize("order, left, right, words", [
    pytest.param("ABBA", 0, 0, ["unequal exposed fingers DA 2, DB 0", "row end dummies 0|0"], id="abba_bare"),
    pytest.param("BAAB", 0, 0, ["unequal exposed fingers DA 0, DB 2", "row end dummies 0|0"], id="baab_bare"),
    pytest.param("ABBA", 2, 1, ["row 1 has 2 dummies at its left end and 1 at its right",
                                "row end dummies 2|1"], id="dummies_2_1"),
    pytest.param("ABBA", 0, 1, ["row 1 has 0 dummies at its left end and 1 at its right",
                                "unequal exposed fingers DA 1, DB 0"], id="dummies_0_1"),
])
def test_unbalanced_row_fails(order, left, right, words, tmp_path, capsys):
    status, out = run(draw(tmp_path, "symmetry_unbalanced", order, left, right), capsys)
    assert status == 1, out
    assert out.startswith("FAIL symmetry_unbalanced: ")
    assert "PASS" not in out
    assert "spread dx 0.000 dy 0.000 um" in out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def test_one_device_fails(tmp_path, capsys):
    status, out = run(draw(tmp_path, "symmetry_one", "AA", 1, 1), capsys)
    assert status == 1, out
    assert "FAIL symmetry_one: only one device (DA)" in out


def test_no_gates_fails(tmp_path, capsys):
    gds, netlist = draw(tmp_path, "symmetry_bare", "ABBA")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(66, 20)).clear()
    layout.write(str(gds))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert "FAIL symmetry_bare: no devices found" in out


def test_netlist_mismatch_fails(tmp_path, capsys):
    gds, netlist = draw(tmp_path, "symmetry_abba", "ABBA", 2, 2)
    regions, gates = rows.row("AB", 2, 2)
    netlist.write_text(rows.spice("symmetry_abba", regions, gates, "nfet_01v8"))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert "layout fingers {'DA': 4, 'DB': 4} differ from netlist fingers {'DA': 2, 'DB': 2}" in out


def test_unknown_kind_fails(tmp_path, capsys):
    gds, netlist = draw(tmp_path, "symmetry_abba", "ABBA", 2, 2)
    status, out = run([gds, netlist, "--kind", "nokind"], capsys)
    assert status == 1, out
    assert "unknown structure kind 'nokind'" in out


# Gate wiring: gate k of a row starts at 285 + 780 k nm, so ABBA with two
# dummies each side has dummies at k = 0, 1, 10, 11, A at k = 2, 3, 8, 9 and
# B at k = 4 to 7, and BAAB trades A with B
def rewire(folder, name, order, moved, left=2, right=2):
    """A row with some gates moved onto other nets; moved maps k onto a net."""
    regions, gates = rows.row(order, left, right)
    for index, net in moved.items():
        gates[index] = net
    return rows.draw(folder, name, regions, gates)


@pytest.mark.parametrize("order, moved, words", [
    pytest.param("ABBA", {2: "G2"}, ["finger at (1.845, 0.000) um from S to DA has its gate on G2, not G1",
                                     "gates: DA on G1 (3) and G2 (1), DB on G2"], id="abba_a_on_g2"),
    pytest.param("BAAB", {4: "G2"}, ["finger at (3.405, 0.000) um from S to DA has its gate on G2, not G1",
                                     "gates: DA on G1 (3) and G2 (1), DB on G2"], id="baab_a_on_g2"),
    pytest.param("ABBA", {4: "G1"}, ["finger at (3.405, 0.000) um from S to DB has its gate on G1, not G2",
                                     "gates: DA on G1, DB on G1 (1) and G2 (3)"], id="abba_b_on_g1"),
    pytest.param("BAAB", {2: "G1"}, ["finger at (1.845, 0.000) um from S to DB has its gate on G1, not G2",
                                     "gates: DA on G1, DB on G1 (1) and G2 (3)"], id="baab_b_on_g1"),
    pytest.param("ABBA", {9: "B"}, ["finger at (7.305, 0.000) um from S to DA has its gate on B, not G1",
                                    "gates: DA on B (1) and G1 (3), DB on G2"], id="abba_a_on_body"),
    pytest.param("ABBA", {0: "G1"}, ["dummy finger at (0.285, 0.000) um from S to S has its gate on G1, "
                                     "not on the body net B", "4 dummy gates on B (3) and G1 (1)"],
                 id="dummy_on_g1"),
    pytest.param("ABBA", {11: "G2"}, ["dummy finger at (8.865, 0.000) um from S to S has its gate on G2, "
                                      "not on the body net B", "4 dummy gates on B (3) and G2 (1)"],
                 id="dummy_on_g2"),
])
def test_pair_gate_off_its_net_fails(order, moved, words, tmp_path, capsys):
    status, out = run(rewire(tmp_path, "symmetry_wired", order, moved), capsys)
    print(out, end="")
    assert status == 1, out
    assert out.startswith("FAIL symmetry_wired: ")
    assert out.count("has its gate on") == 1, out
    assert "spread dx 0.000 dy 0.000 um" in out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


@pytest.mark.parametrize("order, words", [
    pytest.param("IOOI", ["gates: DIN on DIN, DOUT on DIN; 4 dummy gates on B"], id="one_output"),
    pytest.param("1I22I1", ["gates: DIN on DIN, DOUT1 on DIN, DOUT2 on DIN; 4 dummy gates on B"], id="two_outputs"),
])
def test_mirror_gates_pass(order, words, tmp_path, capsys):
    status, out = run(rewire(tmp_path, "symmetry_mirror", order, {}), capsys)
    print(out, end="")
    assert status == 0, out
    assert out.startswith("PASS symmetry_mirror: ")
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


@pytest.mark.parametrize("moved, words", [
    pytest.param({4: "DOUT"}, ["finger at (3.405, 0.000) um from S to DOUT has its gate on DOUT, not DIN",
                               "gates: DIN on DIN, DOUT on DIN (3) and DOUT (1)"], id="output_on_dout"),
    pytest.param({2: "DOUT"}, ["finger at (1.845, 0.000) um from S to DIN has its gate on DOUT, not DIN",
                               "gates: DIN on DIN (3) and DOUT (1), DOUT on DIN"], id="input_on_dout"),
    pytest.param({1: "DIN"}, ["dummy finger at (1.065, 0.000) um from S to S has its gate on DIN, "
                              "not on the body net B"], id="dummy_on_din"),
])
def test_mirror_gate_off_din_fails(moved, words, tmp_path, capsys):
    status, out = run(rewire(tmp_path, "symmetry_mirror", "IOOI", moved), capsys)
    print(out, end="")
    assert status == 1, out
    assert out.startswith("FAIL symmetry_mirror: ")
    assert out.count("has its gate on") == 1, out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


@pytest.mark.parametrize("order, ports", [
    pytest.param("AXXA", "S DA DX B G1 G2", id="pair_with_dx"),
    pytest.param("I22I", "S DIN DOUT2 B", id="mirror_without_dout1"),
    pytest.param("AOOA", "S DA DOUT B G1 DIN", id="pair_and_mirror"),
])
def test_unknown_drains_fail(order, ports, tmp_path, capsys):
    status, out = run(rewire(tmp_path, "symmetry_unknown", order, {}), capsys)
    print(out, end="")
    assert status == 1, out
    assert out == (f"FAIL symmetry_unknown: ports {ports} fit neither a pair (DA DB G1 G2 S B) "
                   "nor a mirror (DIN, DOUT or DOUT1 to DOUT4, S, B)\n")


def test_drain_on_a_gate_net_fails(tmp_path, capsys):
    # the first A unit drains into G1, so the ports are still a pair's
    regions, gates = rows.row("ABBA", 2, 2)
    regions[3] = "G1"
    status, out = run(rows.draw(tmp_path, "symmetry_drain", regions, gates), capsys)
    print(out, end="")
    assert status == 1, out
    assert "finger at (1.845, 0.000) um from S to G1 drains into no pair drain (DA, DB)" in out
    assert "finger at (2.625, 0.000) um from S to G1 drains into no pair drain (DA, DB)" in out
    assert "gates: DA on G1, DB on G2; 4 dummy gates on B" in out


def test_wrong_gates_are_counted_past_four(tmp_path, capsys):
    # every active gate of IOOI, eight fingers, on DOUT
    status, out = run(rewire(tmp_path, "symmetry_mirror", "IOOI", {k: "DOUT" for k in range(2, 10)}), capsys)
    print(out, end="")
    assert status == 1, out
    assert out.count("has its gate on DOUT, not DIN") == 4, out
    assert "; and 4 more fingers with a wrong gate; " in out
    assert "gates: DIN on DOUT, DOUT on DOUT" in out


# Resistor strings: segment k's body spans 1200 k to 1200 k + 690 nm across
# and 0 to 4000 nm along, so its centre is (1200 k + 345, 2000) nm
def test_string_centroids(tmp_path, capsys):
    # R1 holds places 1 and 4, R2 places 2 and 3:
    # R1 (1545 + 5145) / 2 = 3345 nm, R2 (2745 + 3945) / 2 = 3345 nm
    status, out = run(rows.draw_string(tmp_path, "symmetry_string", rows.string("ABBA")), capsys)
    assert status == 0, out
    assert out.startswith("PASS symmetry_string: 2 devices in 1 row; ")
    assert "centroids R1 (3.345, 2.000), R2 (3.345, 2.000) um, spread dx 0.000 dy 0.000 um" in out
    assert "exposed segments R1 0, R2 0; row end dummies 1|1" in out


def test_string_with_odd_middle_passes(tmp_path, capsys):
    # R1 (1545 + 3945) / 2 = 2745 nm, R2 alone at place 2, 2745 nm
    status, out = run(rows.draw_string(tmp_path, "symmetry_string", rows.string("ABA")), capsys)
    assert status == 0, out
    assert "centroids R1 (2.745, 2.000), R2 (2.745, 2.000) um" in out


def test_string_of_three_passes(tmp_path, capsys):
    # places 2 to 7 around 4545 nm, R1 (2745 + 8745) / 2, R2 (3945 + 7545) / 2, R3 (5145 + 6345) / 2
    status, out = run(rows.draw_string(tmp_path, "symmetry_string", rows.string("ABCCBA", 2, 2)), capsys)
    assert status == 0, out
    assert "centroids R1 (5.745, 2.000), R2 (5.745, 2.000), R3 (5.745, 2.000) um" in out
    assert "row end dummies 2|2" in out


def test_lone_resistor_at_the_centre_passes(tmp_path, capsys):
    # R1 at places 1 and 2 between one dummy each side: (1545 + 2745) / 2 = 2145 nm,
    # and the four places centre on (345 + 1545 + 2745 + 3945) / 4 = 2145 nm
    status, out = run(rows.draw_string(tmp_path, "symmetry_lone", rows.string("AA")), capsys)
    assert status == 0, out
    assert out.startswith("PASS symmetry_lone: 1 device in 1 row; ")
    assert "centroid R1 (2.145, 2.000) um against the centre of every unit (2.145, 2.000) um" in out
    assert "spread dx 0.000 dy 0.000 um; exposed segments R1 0; row end dummies 1|1" in out


def test_lone_resistor_off_the_centre_fails(tmp_path, capsys):
    # the second R1 segment 20 nm to the right: R1 (1545 + 2765) / 2 = 2155 nm, every unit
    # (8580 + 20) / 4 = 2150 nm, one grid step apart
    status, out = run(rows.draw_string(tmp_path, "symmetry_lone", rows.string("AA"), {2: 20}), capsys)
    assert status == 1, out
    assert "centroid and centre apart by dx 0.005 dy 0.000 um" in out
    assert "centroid R1 (2.155, 2.000) um against the centre of every unit (2.150, 2.000) um" in out


def test_lone_resistor_with_uneven_dummies_fails(tmp_path, capsys):
    status, out = run(rows.draw_string(tmp_path, "symmetry_lone", rows.string("AA", 2, 1)), capsys)
    assert status == 1, out
    assert "row 1 has 2 dummies at its left end and 1 at its right" in out


def test_resistor_one_grid_step_off_fails(tmp_path, capsys):
    # both R1 segments 5 nm to the right: R1 (1550 + 5150) / 2 = 3350 nm
    status, out = run(rows.draw_string(tmp_path, "symmetry_string_off", rows.string("ABBA"), {1: 5, 4: 5}),
                      capsys)
    assert status == 1, out
    assert "centroids apart by dx 0.005 dy 0.000 um" in out
    assert "centroids R1 (3.350, 2.000), R2 (3.345, 2.000) um" in out


def test_two_resistors_apart(tmp_path, capsys):
    # R1 at place 1, 1545 nm, and R2 at place 2, 2745 nm
    status, out = run(rows.draw_string(tmp_path, "symmetry_string_ab", rows.string("AB")), capsys)
    assert status == 1, out
    assert "centroids R1 (1.545, 2.000), R2 (2.745, 2.000) um, spread dx 1.200 dy 0.000 um" in out


@pytest.mark.parametrize("left, right, words", [
    pytest.param(2, 1, ["row 1 has 2 dummies at its left end and 1 at its right", "row end dummies 2|1"],
                 id="dummies_2_1"),
    pytest.param(0, 1, ["row 1 has 0 dummies at its left end and 1 at its right",
                        "unequal exposed segments R1 1, R2 0"], id="dummies_0_1"),
    pytest.param(0, 0, ["unequal exposed segments R1 2, R2 0", "row end dummies 0|0"], id="no_dummies"),
])
def test_unequal_string_dummies_fail(left, right, words, tmp_path, capsys):
    status, out = run(rows.draw_string(tmp_path, "symmetry_string", rows.string("ABBA", left, right)), capsys)
    assert status == 1, out
    assert out.startswith("FAIL symmetry_string: ")
    assert "spread dx 0.000 dy 0.000 um" in out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def retie(places, place, side, net):
    """Head nets of a string with one head, or both, moved onto another net."""
    heads = rows.segment_nets(places)
    top, bottom = heads[place]
    heads[place] = (net if side in ("top", "both") else top, net if side in ("bottom", "both") else bottom)
    return heads


@pytest.mark.parametrize("place, side, net, words", [
    pytest.param(2, "top", "R2_9", ["layout: a chain of 1 segments of R2 has no R2B end"], id="open_series_node"),
    pytest.param(2, "bottom", "R1A", ["layout: a chain of 4 segments reaches R1A, R1B, R2B, "
                                      "not the ports of one resistor"], id="two_resistors_joined"),
    pytest.param(1, "top", "B", ["layout: a chain of 1 segments reaches the body net B"], id="series_node_on_body"),
    pytest.param(0, "both", "R9A", ["segment at (0.000, 0.000) um has both heads on R9A, not on the body net B"],
                 id="dummy_off_body"),
])
def test_broken_string_fails(place, side, net, words, tmp_path, capsys):
    places = rows.string("ABBA")
    gds, netlist = rows.draw_string(tmp_path, "symmetry_string", places, heads=retie(places, place, side, net))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert out.startswith("FAIL symmetry_string: ")
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def test_string_netlist_mismatch_fails(tmp_path, capsys):
    gds, netlist = rows.draw_string(tmp_path, "symmetry_string", rows.string("ABBA"))
    places = rows.string("AB")
    netlist.write_text(rows.string_spice("symmetry_string", places, rows.segment_nets(places)))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert "layout segments {'R1': 2, 'R2': 2} differ from netlist segments {'R1': 1, 'R2': 1}" in out


# MIM arrays: the unit in column c and row r from the bottom spans
# 3000 c to 3000 c + 2000 nm both ways, so its centre is (3000 c + 1000, 3000 r + 1000) nm
ARRAY = ["DDDDDD",
         "D1212D",
         "D2121D",
         "DDDDDD"]


def test_array_centroids(tmp_path, capsys):
    # T1 at (4000, 7000), (10000, 7000), (7000, 4000), (13000, 4000) nm: (8500, 5500) nm
    # T2 at (7000, 7000), (13000, 7000), (4000, 4000), (10000, 4000) nm: (8500, 5500) nm
    status, out = run(rows.draw_array(tmp_path, "symmetry_array", ARRAY), capsys)
    assert status == 0, out
    assert out.startswith("PASS symmetry_array: 2 devices in 4 rows; ")
    assert "centroids T1 (8.500, 5.500), T2 (8.500, 5.500) um, spread dx 0.000 dy 0.000 um" in out
    assert "grid 4 x 6; dummy ring 16 of 16 edge places" in out


def test_unit_moved_off_point_symmetry_fails(tmp_path, capsys):
    # the T1 unit at (4000, 7000) moves 20 nm right: T1 x (4020 + 10000 + 7000 + 13000) / 4 = 8505 nm
    status, out = run(rows.draw_array(tmp_path, "symmetry_array_off", ARRAY, shift={(1, 1): 20}), capsys)
    assert status == 1, out
    assert "centroids apart by dx 0.005 dy 0.000 um" in out
    assert "centroids T1 (8.505, 5.500), T2 (8.500, 5.500) um" in out
    assert "dummy ring 16 of 16 edge places" in out


def test_units_swapped_off_point_symmetry_fails(tmp_path, capsys):
    # T1 and T2 trade their units in column 1: T1 at (10000, 7000), (4000, 4000), (7000, 4000)
    # and (13000, 4000) nm, so T1 y (7000 + 3 * 4000) / 4 = 4750 nm and T2 y 6250 nm
    picture = ["DDDDDD", "D2212D", "D1121D", "DDDDDD"]
    status, out = run(rows.draw_array(tmp_path, "symmetry_array_swapped", picture), capsys)
    assert status == 1, out
    assert "centroids apart by dx 0.000 dy 1.500 um" in out
    assert "centroids T1 (8.500, 4.750), T2 (8.500, 6.250) um, spread dx 0.000 dy 1.500 um" in out


@pytest.mark.parametrize("picture, words", [
    pytest.param(["DD.DDD", "D1212D", "D2121D", "DDDDDD"],
                 ["no units at (row, column) (4, 3)", "dummy ring 15 of 16 edge places"], id="top_dummy_missing"),
    pytest.param(["DDDDDD", "D1212.", "D2121D", "DDDDDD"],
                 ["no units at (row, column) (3, 6)", "dummy ring 15 of 16 edge places"], id="side_dummy_missing"),
    pytest.param(["1212", "2121"],
                 ["capacitor units on the array edge: ", "grid 2 x 4; dummy ring 0 of 8 edge places"],
                 id="no_dummies"),
])
def test_incomplete_dummy_ring_fails(picture, words, tmp_path, capsys):
    status, out = run(rows.draw_array(tmp_path, "symmetry_array", picture), capsys)
    assert status == 1, out
    assert out.startswith("FAIL symmetry_array: ")
    assert "spread dx 0.000 dy 0.000 um" in out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def test_unit_without_via3_fails(tmp_path, capsys):
    status, out = run(rows.draw_array(tmp_path, "symmetry_array", ARRAY, bare=[(1, 1)]), capsys)
    assert status == 1, out
    assert "FAIL symmetry_array: capm at (3.000, 6.000) um has an unlabelled top plate" in out


def test_array_netlist_mismatch_fails(tmp_path, capsys):
    gds, netlist = rows.draw_array(tmp_path, "symmetry_array", ARRAY)
    units = [("DUM", "DUM")] * 16 + [("T1", "B1")] * 5 + [("T2", "B2")] * 4
    netlist.write_text(rows.array_spice("symmetry_array", units))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert "layout units {'T1': 4, 'T2': 4} differ from netlist units {'T1': 5, 'T2': 4}" in out


@pytest.mark.parametrize("drawn, named, words", [
    pytest.param("res", "mos", ["XR1 of symmetry_abba is sky130_fd_pr__res_xhigh_po_0p69, not a mos device"],
                 id="string_as_mos"),
    pytest.param("mim", "res", ["XC1 of symmetry_abba is sky130_fd_pr__cap_mim_m3_1, not a res device"],
                 id="array_as_res"),
    pytest.param("mos", "mim", ["XM1 of symmetry_abba is sky130_fd_pr__nfet_01v8, not a mim device"],
                 id="pair_as_mim"),
])
def test_wrong_kind_fails(drawn, named, words, tmp_path, capsys):
    status, out = run([*draw_kind(tmp_path, "symmetry_abba", drawn), "--kind", named], capsys)
    assert status == 1, out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def draw_kind(folder, name, kind):
    """A passing structure of each kind."""
    if kind == "mos":
        return draw(folder, name, "ABBA", 2, 2)
    if kind == "res":
        return rows.draw_string(folder, name, rows.string("ABBA"))
    return rows.draw_array(folder, name, ARRAY)


@pytest.mark.parametrize("kind", ["mos", "res", "mim"])
@pytest.mark.parametrize("damage, words", [
    pytest.param("no_gds", ["no such file"], id="missing_gds"),
    pytest.param("no_netlist", ["no such file"], id="missing_netlist"),
    pytest.param("empty_cell", ["empty layout"], id="empty_gds"),
    pytest.param("no_cells", ["empty layout"], id="empty_gds_no_cell"),
    pytest.param("garbled_gds", ["unreadable layout"], id="garbled_gds"),
    pytest.param("garbled_netlist", ["unreadable netlist"], id="garbled_netlist"),
    pytest.param("unparsed_netlist", ["unparsed line '.include models.spice'"], id="unparsed_netlist"),
])
def test_bad_files_fail(damage, words, kind, tmp_path, capsys):
    gds, netlist = draw_kind(tmp_path, "symmetry_abba", kind)
    if damage == "no_gds":
        gds.unlink()
    elif damage == "no_netlist":
        netlist.unlink()
    elif damage in ("empty_cell", "no_cells"):
        layout = db.Layout()
        if damage == "empty_cell":
            layout.create_cell("symmetry_abba")
        layout.write(str(gds))
    elif damage == "garbled_gds":
        gds.write_bytes(random.Random(2).randbytes(4096))
    elif damage == "garbled_netlist":
        netlist.write_bytes(random.Random(3).randbytes(4096))
    elif damage == "unparsed_netlist":
        netlist.write_text(netlist.read_text().replace(".ends", ".include models.spice\n.ends"))
    status, out = run([gds, netlist], capsys)
    expect_fail(status, out, words)


def test_module_exits_non_zero(tmp_path):
    expect_module_exit("surebridge.checks.symmetry", tmp_path)


def test_plain_array_fails(built, capsys):
    name = next(entry["name"] for entry in cells.load(ROOT / "cells.toml") if entry["generator"] == "mos")
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    assert status == 1, out
    assert f"FAIL {name}: only one device (D)" in out


# what each kind reports on its dummies
DUMMY_WORDS = {"mos": "exposed fingers", "res": "exposed segments", "mim": "dummy ring"}


@pytest.mark.parametrize("name, kind", [(entry["name"], symmetry.KINDS[entry["generator"]]) for entry in MATCHED])
def test_listed_structure_passes(name, kind, built, capsys):
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    assert status == 0, out
    assert out.startswith(f"PASS {name}: ")
    assert "spread dx 0.000 dy 0.000 um" in out
    assert DUMMY_WORDS[kind] in out and "FAIL" not in out


def test_cell_list_passes(built, capsys):
    status, out = run(["--cells", ROOT / "cells.toml", "--build", built], capsys)
    assert status == 0, out
    lines = out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"PASS {entry['name']}" for entry in MATCHED]


def test_listed_fet_structures_say_their_gates(built, capsys):
    status, out = run(["--cells", ROOT / "cells.toml", "--build", built], capsys)
    assert status == 0, out
    fets = [line for line in out.splitlines() if "fingers" in line]
    assert len(fets) == sum(symmetry.KINDS[entry["generator"]] == "mos" for entry in MATCHED)
    for line in fets:
        print(line.split("; gates: ")[-1])
        if ": 2 devices in 1 row; centroids DA " in line:
            assert line.endswith("; gates: DA on G1, DB on G2; 4 dummy gates on B"), line
        elif ": 2 devices in 2 rows; centroids DA " in line:
            assert line.endswith("; gates: DA on G1, DB on G2; 8 dummy gates on B"), line
        else:
            assert "; gates: DIN on DIN, DOUT" in line and line.endswith(" on DIN; 4 dummy gates on B"), line
            assert "DIN on DOUT" not in line


def test_cell_list_without_build_fails(tmp_path, capsys):
    status, out = run(["--cells", ROOT / "cells.toml", "--build", tmp_path], capsys)
    assert status == 1, out
    lines = out.splitlines()
    assert len(lines) == len(MATCHED)
    assert all(line.startswith("FAIL ") and "no such file" in line for line in lines)


# Planted faults: each patch, applied to a copy of the package, must fail
# every cell of its generator, and only those
FAULTS = ROOT / "tests" / "faults"


@pytest.mark.parametrize("fault", ["dummies_on_g1", "mirror_gates_on_dout"])
def test_fault_patch_says_it_is_a_test_bug(fault):
    lines = (FAULTS / f"{fault}.patch").read_text().splitlines()
    assert lines[0] == "This is a deliberate test bug for the symmetry check. Never apply it to the tree."


@pytest.mark.parametrize("fault, generator, words", [
    pytest.param("dummies_on_g1", "pair", ["dummy finger at (0.285, ", " has its gate on G1, not on the body net B",
                                           "gates: DA on G1, DB on G2; ", " dummy gates on B ("],
                 id="dummies_on_g1"),
    pytest.param("mirror_gates_on_dout", "mirror", ["has its gate on DOUT", ", not DIN; ", "fingers with a wrong gate",
                                                    "gates: DIN on DOUT"], id="mirror_gates_on_dout"),
])
def test_planted_fault_fails_its_cells(fault, generator, words, tmp_path):
    copy = tmp_path / "tree"
    print(f"copying surebridge/, cells.toml and tests/faults/ to {copy}", flush=True)
    shutil.copytree(ROOT / "surebridge", copy / "surebridge", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "cells.toml", copy / "cells.toml")
    shutil.copytree(FAULTS, copy / "tests" / "faults")

    # plant the fault
    print(f"applying tests/faults/{fault}.patch", flush=True)
    result = subprocess.run(["patch", "-p1", "-i", f"tests/faults/{fault}.patch"],
                            cwd=copy, capture_output=True, text=True, timeout=60)
    print(result.stdout, end="", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # build every view of the copy
    print("building the views", flush=True)
    result = subprocess.run([sys.executable, "-m", "surebridge.build", "--out", "build"],
                            cwd=copy, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr

    # run the symmetry check over the cell list
    print("running the symmetry check", flush=True)
    result = subprocess.run([sys.executable, "-m", "surebridge.checks.symmetry", "--cells", "cells.toml",
                             "--build", "build"], cwd=copy, capture_output=True, text=True, timeout=900)
    lines = result.stdout.splitlines()
    for line in lines:
        print(line[:300], flush=True)
    assert result.returncode == 1, result.stdout + result.stderr

    # compare the failing cells with the generator's
    listed = [entry for entry in cells.load(copy / "cells.toml") if entry["generator"] in symmetry.KINDS]
    wanted = [entry["name"] for entry in listed if entry["generator"] == generator]
    assert wanted, f"cells.toml lists no {generator} cell"
    assert [line.split(":")[0] for line in lines] == [
        f"{'FAIL' if entry['generator'] == generator else 'PASS'} {entry['name']}" for entry in listed]
    for line in lines:
        if line.startswith("FAIL "):
            for word in words:
                assert word in line, f"{word!r} missing from {line!r}"
