"""Matched structure check"""

import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from surebridge import build, cells
from surebridge.checks import symmetry

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case_module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rows = case_module("symmetry_cases")
MATCHED = [entry for entry in cells.load(ROOT / "cells.toml") if entry["generator"] in symmetry.KINDS]


def run(argv, capsys):
    status = symmetry.main([str(arg) for arg in argv])
    return status, capsys.readouterr().out


def draw(folder, name, order, left=0, right=0, wider=None):
    regions, gates = rows.row(order, left, right)
    return rows.draw(folder, name, regions, gates, wider)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    assert build.main(["--cells", str(ROOT / "cells.toml"), "--out", str(folder), "--gds", "--netlist"]) == 0
    return folder


def test_structure_generators_exist():
    assert set(symmetry.KINDS) == {"pair", "mirror"}
    assert set(symmetry.KINDS) <= set(cells.GENERATORS)
    assert set(symmetry.KINDS.values()) <= set(symmetry.FINDERS)
    assert MATCHED, "cells.toml lists no pair or mirror"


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


@pytest.mark.parametrize("damage, words", [
    pytest.param("no_gds", ["no such file"], id="missing_gds"),
    pytest.param("no_netlist", ["no such file"], id="missing_netlist"),
    pytest.param("empty_cell", ["empty layout"], id="empty_gds"),
    pytest.param("no_cells", ["empty layout"], id="empty_gds_no_cell"),
    pytest.param("garbled_gds", ["unreadable layout"], id="garbled_gds"),
    pytest.param("garbled_netlist", ["unreadable netlist"], id="garbled_netlist"),
    pytest.param("unparsed_netlist", ["unparsed line '.include models.spice'"], id="unparsed_netlist"),
])
def test_bad_files_fail(damage, words, tmp_path, capsys):
    gds, netlist = draw(tmp_path, "symmetry_abba", "ABBA", 2, 2)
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
    assert status != 0, out
    assert out.startswith("FAIL ")
    assert "PASS" not in out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def test_module_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "surebridge.checks.symmetry",
                             str(tmp_path / "none.gds"), str(tmp_path / "none.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL none: ")
    assert "no such file" in result.stdout


def test_plain_array_fails(built, capsys):
    name = next(entry["name"] for entry in cells.load(ROOT / "cells.toml") if entry["generator"] == "mos")
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    assert status == 1, out
    assert f"FAIL {name}: only one device (D)" in out


@pytest.mark.parametrize("name", [entry["name"] for entry in MATCHED])
def test_listed_structure_passes(name, built, capsys):
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    assert status == 0, out
    assert out.startswith(f"PASS {name}: ")
    assert "exposed fingers" in out and "FAIL" not in out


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
