"""Guard ring check"""

import random

import klayout.db as db
import pytest

from checkrun import ROOT, built, case_module, expect_fail, expect_module_exit  # noqa: F401
from surebridge import cells
from surebridge.checks import rings
from surebridge.tech import LAYERS

ring_cases = case_module("rings_cases")
LISTED = cells.load(ROOT / "cells.toml")
RINGED = [entry for entry in LISTED if entry["generator"] in rings.RINGED]
TAPPED = [entry for entry in LISTED if entry["generator"] in rings.RING_IF_TAPPED]
KINDS = ["mos", "res", "mim"]
GUARDED = {"mos": "gates inside: 1", "res": "resistor bodies inside: 2", "mim": "capm units inside: 2"}


def run(argv, capsys):
    status = rings.main([str(arg) for arg in argv])
    return status, capsys.readouterr().out


def test_ringed_generators_exist():
    assert rings.RINGED == {"mos_ring": "mos", "pair": "mos", "mirror": "mos", "rstring": "res"}
    assert rings.RING_IF_TAPPED == {"mim": "mim"}
    assert set(rings.RINGED) | set(rings.RING_IF_TAPPED) <= set(cells.GENERATORS)
    assert set(rings.RINGED.values()) | set(rings.RING_IF_TAPPED.values()) <= set(rings.GUARDED)
    assert RINGED, "cells.toml lists no ringed cell"
    assert any(entry["generator"] == "rstring" for entry in RINGED), "cells.toml lists no resistor string"


@pytest.mark.parametrize("kind", KINDS)
def test_closed_ring_passes(kind, tmp_path, capsys):
    status, out = run(ring_cases.draw(tmp_path, "rings_closed", kind=kind), capsys)
    assert status == 0, out
    assert out.startswith("PASS rings_closed: ring 1 ")
    assert "FAIL" not in out
    assert GUARDED[kind] in out
    assert "labels B, body net B" in out


@pytest.mark.parametrize("kind", KINDS)
def test_named_kind_passes(kind, tmp_path, capsys):
    status, out = run([*ring_cases.draw(tmp_path, "rings_closed", kind=kind), "--kind", kind], capsys)
    assert status == 0, out
    assert GUARDED[kind] in out


@pytest.mark.parametrize("drawn, named, words", [
    pytest.param("res", "mos", ["XR1 of rings_closed is sky130_fd_pr__res_xhigh_po_0p69, not a mos device"],
                 id="string_as_mos"),
    pytest.param("mos", "res", ["XM1 of rings_closed is sky130_fd_pr__nfet_01v8, not a res device"],
                 id="fet_as_res"),
    pytest.param("mos", "nokind", ["unknown device kind 'nokind'"], id="unknown_kind"),
])
def test_wrong_kind_fails(drawn, named, words, tmp_path, capsys):
    status, out = run([*ring_cases.draw(tmp_path, "rings_closed", kind=drawn), "--kind", named], capsys)
    assert status == 1, out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def test_resistor_body_net_is_the_third_terminal(tmp_path, capsys):
    gds, netlist = ring_cases.draw(tmp_path, "rings_closed", kind="res")
    netlist.write_text(netlist.read_text().replace("R1A B sky130", "R1A S sky130"))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert "devices of rings_closed sit on 2 body nets (B, S)" in out


def test_gap_figures(tmp_path, capsys):
    # cuts of 170 nm start 65 nm into a side and repeat every 500 nm, so
    # neighbours leave 330 nm; the bottom side runs -300 to 4300 nm, its last
    # cut (k = 8) ends at -235 + 4000 + 170 = 3935 nm, 365 nm before the end
    status, out = run(ring_cases.draw(tmp_path, "rings_closed"), capsys)
    assert status == 0, out
    assert "licon longest gap um (cuts): bottom 0.365 (9), top 0.365 (9), left 0.330 (6), right 0.330 (6)" in out

    # left side cuts at 65 + 500 k nm; without k = 2 the gap runs 735 to 1565 nm
    status, out = run(ring_cases.draw(tmp_path, "rings_one_cut_out", drop=[("left", 2)]), capsys)
    assert status == 0, out
    assert "left 0.830 (5)" in out

    # without k = 2 and 3 it runs 735 to 2065 nm, over the 1.0 um limit
    status, out = run(ring_cases.draw(tmp_path, "rings_two_cuts_out", drop=[("left", 2), ("left", 3)]),
                      capsys)
    assert status == 1, out
    assert "left 1.330 (4)" in out
    assert "licon gap of 1.330 um along the left side" in out


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("options, words", [
    pytest.param({"slit": True}, ["no closed tap loop"], id="slit_5nm"),
    pytest.param({"bare": ["top"]}, ["no licon along the top side", "no mcon along the top side",
                                     "top 4.600 (0)"], id="no_cuts_top"),
    pytest.param({"label": "S"}, ["label S is not the body net B", "labels S, body net B"], id="wrong_label"),
    pytest.param({"drop": [("left", 2), ("left", 3)]}, ["licon gap of 1.330 um along the left side"],
                 id="sparse_left"),
])
def test_faulty_ring_fails(options, words, kind, tmp_path, capsys):
    status, out = run(ring_cases.draw(tmp_path, "rings_faulty", kind=kind, **options), capsys)
    assert status == 1, out
    assert out.startswith("FAIL rings_faulty: ")
    assert "PASS" not in out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


@pytest.mark.parametrize("kind, words", [
    pytest.param("mos", "1 gates outside every ring", id="gate"),
    pytest.param("res", "1 resistor bodies outside every ring", id="resistor_body"),
    pytest.param("mim", "1 capm units outside every ring", id="capm_unit"),
])
def test_device_outside_ring_fails(kind, words, tmp_path, capsys):
    gds, netlist = ring_cases.draw(tmp_path, "rings_outside", kind=kind)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()

    def put(name, box):
        cell.shapes(layout.layer(*LAYERS[name])).insert(box)

    if kind == "mos":
        put("diff", db.Box(5000, 1000, 6000, 2000))
        put("poly", db.Box(5250, 800, 5750, 2200))
    elif kind == "res":
        ring_cases.resistor(put, db.Box(5000, 1000, 5690, 2000))
    else:
        put("capm", db.Box(5000, 900, 6200, 2100))
    layout.write(str(gds))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert f"FAIL rings_outside: {words}" in out


def test_resistor_body_off_urpm_fails(tmp_path, capsys):
    gds, netlist = ring_cases.draw(tmp_path, "rings_stray", kind="res")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*LAYERS["urpm"])).clear()
    layout.write(str(gds))
    status, out = run([gds, netlist], capsys)
    assert status == 1, out
    assert "FAIL rings_stray: poly under poly_res lies outside urpm within (0.800, 1.000)-(3.200, 2.000) um" in out


def garbage(path, size=4096):
    path.write_bytes(random.Random(1).randbytes(size))
    return path


def empty_gds(path, cell=True):
    layout = db.Layout()
    if cell:
        layout.create_cell("rings_empty")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("damage, words", [
    pytest.param("no_gds", ["no such file"], id="missing_gds"),
    pytest.param("no_netlist", ["no such file"], id="missing_netlist"),
    pytest.param("empty_cell", ["empty layout"], id="empty_gds"),
    pytest.param("no_cells", ["empty layout"], id="empty_gds_no_cell"),
    pytest.param("garbled_gds", ["unreadable layout"], id="garbled_gds"),
    pytest.param("garbled_netlist", ["unreadable netlist"], id="garbled_netlist"),
    pytest.param("other_netlist", ["no subcircuit rings_closed"], id="netlist_of_another_cell"),
])
def test_bad_files_fail(damage, words, kind, tmp_path, capsys):
    gds, netlist = ring_cases.draw(tmp_path, "rings_closed", kind=kind)
    if damage == "no_gds":
        gds.unlink()
    elif damage == "no_netlist":
        netlist.unlink()
    elif damage == "empty_cell":
        empty_gds(gds)
    elif damage == "no_cells":
        empty_gds(gds, cell=False)
    elif damage == "garbled_gds":
        garbage(gds)
    elif damage == "garbled_netlist":
        garbage(netlist)
    elif damage == "other_netlist":
        netlist.write_text(netlist.read_text().replace("rings_closed", "rings_other"))
    status, out = run([gds, netlist], capsys)
    expect_fail(status, out, words)


def test_module_exits_non_zero(tmp_path):
    expect_module_exit("surebridge.checks.rings", tmp_path)


def test_cell_without_ring_fails(built, capsys):
    name = next(entry["name"] for entry in cells.load(ROOT / "cells.toml") if entry["generator"] == "mos")
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    assert status == 1, out
    assert f"FAIL {name}: no closed tap loop" in out


@pytest.mark.parametrize("name, kind", [(entry["name"], rings.RINGED[entry["generator"]]) for entry in RINGED])
def test_listed_ring_passes(name, kind, built, capsys):
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    assert status == 0, out
    assert out.startswith(f"PASS {name}: ring 1 ")
    assert f"{rings.GUARDED[kind][1]} inside: " in out
    assert "FAIL" not in out


def test_cell_list_passes(built, capsys):
    status, out = run(["--cells", ROOT / "cells.toml", "--build", built], capsys)
    assert status == 0, out
    lines = out.splitlines()
    expected = [f"{'PASS' if entry in RINGED else 'SKIP'} {entry['name']}" for entry in LISTED
                if entry in RINGED or entry in TAPPED]
    assert [line.split(":")[0] for line in lines] == expected


def test_cell_list_without_build_fails(tmp_path, capsys):
    status, out = run(["--cells", ROOT / "cells.toml", "--build", tmp_path], capsys)
    assert status == 1, out
    lines = out.splitlines()
    assert len(lines) == len(RINGED) + len(TAPPED)
    assert all(line.startswith("FAIL ") and "no such file" in line for line in lines)


@pytest.mark.parametrize("options, expected", [
    pytest.param({}, "PASS rings_mim: ring 1 ", id="ringed"),
    pytest.param({"slit": True}, "FAIL rings_mim: no closed tap loop", id="ring_with_a_gap"),
    pytest.param({"untapped": True}, "SKIP rings_mim: no tap drawn, and a mim cell needs no ring", id="no_tap"),
])
def test_listed_mim_checked_only_with_tap(options, expected, tmp_path, capsys):
    # a MIM array of the cell list, drawn here in place of its built views
    folder = tmp_path / "build"
    (folder / "gds").mkdir(parents=True)
    (folder / "netlist").mkdir()
    untapped = options.pop("untapped", False)
    gds, netlist = ring_cases.draw(tmp_path, "rings_mim", kind="mim", **options)
    if untapped:
        layout = db.Layout()
        layout.read(str(gds))
        layout.top_cell().shapes(layout.layer(*LAYERS["tap"])).clear()
        layout.write(str(gds))
    gds.rename(folder / "gds" / gds.name)
    netlist.rename(folder / "netlist" / netlist.name)
    listed = tmp_path / "cells.toml"
    listed.write_text('[[cell]]\nname = "rings_mim"\ngenerator = "mim"\nparams = { w = 1.2, l = 1.2, counts = [1, 1] }\n')
    status, out = run(["--cells", listed, "--build", folder], capsys)
    assert out.startswith(expected), out
    assert status == (1 if expected.startswith("FAIL") else 0), out
    assert len(out.splitlines()) == 1
