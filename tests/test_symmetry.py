"""Matched structure check"""

import random

import klayout.db as db
import pytest

from checkrun import ROOT, built, case_module, expect_fail, expect_module_exit  # noqa: F401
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
    assert "row end dummies 2|2" in out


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


def test_cell_list_without_build_fails(tmp_path, capsys):
    status, out = run(["--cells", ROOT / "cells.toml", "--build", tmp_path], capsys)
    assert status == 1, out
    lines = out.splitlines()
    assert len(lines) == len(MATCHED)
    assert all(line.startswith("FAIL ") and "no such file" in line for line in lines)
