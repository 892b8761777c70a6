"""Guard ring check"""

import contextlib
import io
import random
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from checkrun import ROOT, case_module, expect_fail, expect_module_exit
from surebridge import cells
from surebridge.checks import rings
from surebridge.tech import LAYERS

ring_cases = case_module("rings_cases")
LISTED = cells.load(ROOT / "cells.toml")
RINGED = [entry for entry in LISTED if entry["generator"] in rings.RINGED]
TAPPED = [entry for entry in LISTED if entry["generator"] in rings.RING_IF_TAPPED]
TIED = [entry for entry in LISTED if entry["generator"] in rings.TIED_ONLY]
KINDS = ["mos", "res", "mim"]
GUARDED = {"mos": "gates inside: 1", "res": "resistor bodies inside: 2", "mim": "capm units inside: 2"}
UNTIED = "reaches no port on metal"


def run(argv, capsys):
    status = rings.main([str(arg) for arg in argv])
    return status, capsys.readouterr().out


def run_listed(tmp_path, capsys, generator, gds, netlist):
    """Run the check over a cell list of one cell of generator, its views drawn here.

    The check reads only the views, so the listed parameters stay empty;
    both views get the stamp of that entry.
    """
    folder = tmp_path / "build"
    (folder / "gds").mkdir(parents=True)
    (folder / "netlist").mkdir()
    if gds.exists():
        gds.rename(folder / "gds" / gds.name)
    if netlist.exists():
        netlist.rename(folder / "netlist" / netlist.name)
    listed = tmp_path / "cells.toml"
    listed.write_text(f'[[cell]]\nname = "{gds.stem}"\ngenerator = "{generator}"\nparams = {{}}\n')
    for view in cells.STAMPED:
        cells.write_stamp({"name": gds.stem, "generator": generator, "params": {}}, folder / view)
    return run(["--cells", listed, "--build", folder], capsys)


def add(gds, *shapes):
    """Add (layer, shape) pairs to a drawn case."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    for layer, shape in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    layout.write(str(gds))


def expected_ties(entry):
    """The tie figures of a listed cell: the chopper has a p-tap band on VSS
    and an n-tap band on VDD, a fet array two bands, a two-row pair its ring
    and the strip between the rows, every other cell its ring."""
    generator, params = entry["generator"], entry["params"]
    if generator == "chopper":
        return "taps: 1 of 1 p-tap on metal to VSS, 1 of 1 n-tap on metal to VDD"
    tap = "p" if generator == "rstring" or params["device"].startswith("nfet") else "n"
    if generator == "mos" or params.get("rows") == 2:
        return f"taps: 2 of 2 {tap}-taps on metal to B"
    return f"taps: 1 of 1 {tap}-tap on metal to B"


def test_ringed_generators_exist():
    assert rings.RINGED == {"mos_ring": "mos", "pair": "mos", "mirror": "mos", "rstring": "res"}
    assert rings.RING_IF_TAPPED == {"mim": "mim"}
    assert rings.TIED_ONLY == {"mos": "mos", "chopper": "mos"}
    generators = set(rings.RINGED) | set(rings.RING_IF_TAPPED) | set(rings.TIED_ONLY)
    assert generators <= set(cells.GENERATORS)
    kinds = set(rings.RINGED.values()) | set(rings.RING_IF_TAPPED.values()) | set(rings.TIED_ONLY.values())
    assert kinds <= set(rings.GUARDED)
    assert RINGED, "cells.toml lists no ringed cell"
    assert any(entry["generator"] == "rstring" for entry in RINGED), "cells.toml lists no resistor string"
    for generator in rings.TIED_ONLY:
        assert any(entry["generator"] == generator for entry in TIED), f"cells.toml lists no {generator} cell"


@pytest.mark.parametrize("kind", KINDS)
def test_closed_ring_passes(kind, tmp_path, capsys):
    status, out = run(ring_cases.draw(tmp_path, "rings_closed", kind=kind), capsys)
    assert status == 0, out
    assert out.startswith("PASS rings_closed: ring 1 ")
    assert "FAIL" not in out
    assert GUARDED[kind] in out
    assert "labels B, body net B" in out
    assert out.splitlines()[-1] == "PASS rings_closed: taps: 1 of 1 p-tap on metal to B"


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
@pytest.mark.parametrize("options, words, ties", [
    pytest.param({"slit": True}, ["no closed tap loop"], None, id="slit_5nm"),
    pytest.param({"bare": ["top"]}, ["no licon along the top side", "no mcon along the top side",
                                     "top 4.600 (0)"], "PASS rings_faulty: taps: 1 of 1 ", id="no_cuts_top"),
    pytest.param({"label": "S"}, ["label S is not the body net B", "labels S, body net B"],
                 "FAIL rings_faulty: p-tap at (-0.300, -0.300) um is on S, not the ", id="wrong_label"),
    pytest.param({"drop": [("left", 2), ("left", 3)]}, ["licon gap of 1.330 um along the left side"],
                 "PASS rings_faulty: taps: 1 of 1 ", id="sparse_left"),
])
def test_faulty_ring_fails(options, words, ties, kind, tmp_path, capsys):
    status, out = run(ring_cases.draw(tmp_path, "rings_faulty", kind=kind, **options), capsys)
    assert status == 1, out
    lines = out.splitlines()
    assert lines[0].startswith("FAIL rings_faulty: ")
    for word in words:
        assert word in lines[0], f"{word!r} missing from {lines[0]!r}"

    # the tie line judges the ring's tap on its own
    if ties is None:
        assert len(lines) == 1, out
    else:
        assert len(lines) == 2, out
        assert lines[1].startswith(ties), out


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


@pytest.mark.parametrize("cell", RINGED, ids=[entry["name"] for entry in RINGED])
def test_listed_ring_passes(cell, built, capsys):
    name, kind = cell["name"], rings.RINGED[cell["generator"]]
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    print(out, end="")
    assert status == 0, out
    assert out.startswith(f"PASS {name}: ring 1 ")
    assert f"{rings.GUARDED[kind][1]} inside: " in out
    assert "FAIL" not in out
    assert out.splitlines()[-1] == f"PASS {name}: {expected_ties(cell)}"


@pytest.fixture(scope="module")
def listed_lines(built):
    """Status and each listed cell's lines from one run over the cell list."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = rings.main(["--cells", str(ROOT / "cells.toml"), "--build", str(built)])
    lines = {}
    for line in out.getvalue().splitlines():
        name = line.split(" ", 1)[1].split(":")[0]
        lines.setdefault(name, []).append(line)
    return status, lines


@pytest.mark.parametrize("cell", TIED, ids=[entry["name"] for entry in TIED])
def test_listed_ties_pass(cell, listed_lines):
    # fet arrays and choppers draw no ring, so their tie line is their only line
    _, lines = listed_lines
    name = cell["name"]
    print("\n".join(lines.get(name, [])))
    assert lines.get(name) == [f"PASS {name}: {expected_ties(cell)}"]


def test_cell_list_passes(listed_lines):
    status, lines = listed_lines
    assert status == 0, lines
    for entry in LISTED:
        name = entry["name"]
        if entry in RINGED:
            starts = [f"PASS {name}: ring 1 ", f"PASS {name}: taps: "]
        elif entry in TAPPED:
            starts = [f"SKIP {name}: no tap drawn"]
        elif entry in TIED:
            starts = [f"PASS {name}: taps: "]
        else:
            starts = []
        found = lines.get(name, [])
        assert len(found) == len(starts), found
        for line, start in zip(found, starts):
            assert line.startswith(start), line
    assert list(lines) == [entry["name"] for entry in LISTED if entry in RINGED + TAPPED + TIED]


def test_cell_list_without_build_fails(tmp_path, capsys):
    status, out = run(["--cells", ROOT / "cells.toml", "--build", tmp_path], capsys)
    assert status == 1, out
    lines = out.splitlines()
    assert len(lines) == len(RINGED) + len(TAPPED) + len(TIED)
    assert all(line.startswith("FAIL ") and "no such file" in line for line in lines)


@pytest.mark.parametrize("options, expected", [
    pytest.param({}, ["PASS rings_mim: ring 1 ", "PASS rings_mim: taps: 1 of 1 p-tap on metal to B"], id="ringed"),
    pytest.param({"slit": True}, ["FAIL rings_mim: no closed tap loop"], id="ring_with_a_gap"),
    pytest.param({"strip": "untied"},
                 ["PASS rings_mim: ring 1 ", f"FAIL rings_mim: p-tap at (0.300, 2.550) um {UNTIED}"],
                 id="untied_strip"),
    pytest.param({"untapped": True}, ["SKIP rings_mim: no tap drawn, and a mim cell needs no ring"], id="no_tap"),
])
def test_listed_mim_checked_only_with_tap(options, expected, tmp_path, capsys):
    # a MIM array of the cell list, drawn here in place of its built views
    untapped = options.pop("untapped", False)
    gds, netlist = ring_cases.draw(tmp_path, "rings_mim", kind="mim", **options)
    if untapped:
        layout = db.Layout()
        layout.read(str(gds))
        layout.top_cell().shapes(layout.layer(*LAYERS["tap"])).clear()
        layout.write(str(gds))
    status, out = run_listed(tmp_path, capsys, "mim", gds, netlist)
    lines = out.splitlines()
    assert len(lines) == len(expected), out
    for line, start in zip(lines, expected):
        assert line.startswith(start), out
    assert status == (1 if "FAIL" in out else 0), out


# Ties of every tap to its body on metal
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("strip, expected", [
    pytest.param("tied", "PASS rings_strip: taps: 2 of 2 p-taps on metal to B", id="tied"),
    pytest.param("untied", f"FAIL rings_strip: p-tap at (0.300, 2.550) um {UNTIED} (only the substrate "
                           f"joins it to B); taps: 1 of 2 p-taps on metal to B", id="met1_cut_off"),
    pytest.param("no_li1", f"FAIL rings_strip: p-tap at (0.300, 2.550) um {UNTIED} (only the substrate "
                           f"joins it to B); taps: 1 of 2 p-taps on metal to B", id="li1_cut_off"),
])
def test_strip_in_ring(strip, expected, kind, tmp_path, capsys):
    # a strip across the hole, as between the rows of a two-row pair
    status, out = run(ring_cases.draw(tmp_path, "rings_strip", kind=kind, strip=strip), capsys)
    print(out, end="")
    lines = out.splitlines()
    assert len(lines) == 2, out
    assert lines[0].startswith("PASS rings_strip: ring 1 "), out
    assert lines[1] == expected
    assert status == (1 if expected.startswith("FAIL") else 0), out


# lower left corners of the lower and the upper band
BOTTOM = "(-0.800, -0.700)"
TOP = "(-0.800, 1.400)"


@pytest.mark.parametrize("generator, options, expected", [
    pytest.param("mos", {}, "PASS rings_bands: taps: 2 of 2 p-taps on metal to B", id="both_tied"),
    pytest.param("mos", {"tied": False},
                 f"FAIL rings_bands: p-tap at {TOP} um {UNTIED} (only the substrate joins it to B); "
                 f"taps: 1 of 2 p-taps on metal to B", id="second_untied"),
    pytest.param("mos", {"tied": False, "labels": (None, "B")},
                 f"FAIL rings_bands: p-tap at {BOTTOM} um {UNTIED} (only the substrate joins it to B); "
                 f"taps: 1 of 2 p-taps on metal to B", id="first_untied"),
    pytest.param("mos", {"bare": [1]},
                 f"FAIL rings_bands: p-tap at {TOP} um {UNTIED} (only the substrate joins it to B); "
                 f"taps: 1 of 2 p-taps on metal to B", id="second_li1_cut_off"),
    pytest.param("mos", {"bare": [0]},
                 f"FAIL rings_bands: p-tap at {BOTTOM} um {UNTIED} (only the substrate joins it to B); "
                 f"taps: 1 of 2 p-taps on metal to B", id="first_li1_cut_off"),
    pytest.param("mos", {"labels": (None, None)},
                 f"FAIL rings_bands: p-tap at {BOTTOM} um {UNTIED} (not even the substrate joins it to a port); "
                 f"p-tap at {TOP} um {UNTIED} (not even the substrate joins it to a port); "
                 f"taps: 0 of 2 p-taps on metal to B", id="neither_labelled"),
    pytest.param("mos", {"fets": "p", "kinds": ("n", "n")},
                 "PASS rings_bands: taps: 2 of 2 n-taps on metal to B", id="n_taps_tied"),
    pytest.param("mos", {"fets": "p", "kinds": ("n", "n"), "tied": False},
                 f"FAIL rings_bands: n-tap at {TOP} um {UNTIED} (only the n-well joins it to B); "
                 f"taps: 1 of 2 n-taps on metal to B", id="n_tap_untied"),
    pytest.param("chopper", {"fets": "np", "kinds": ("p", "n"), "labels": ("VSS", "VDD"), "tied": False},
                 "PASS rings_bands: taps: 1 of 1 p-tap on metal to VSS, 1 of 1 n-tap on metal to VDD",
                 id="chopper_bands"),
    pytest.param("chopper", {"fets": "np", "kinds": ("p", "n"), "labels": ("VDD", "VDD"), "tied": False},
                 f"FAIL rings_bands: p-tap at {BOTTOM} um is on VDD, not the n devices' body VSS; "
                 f"taps: 0 of 1 p-tap on metal to VSS, 1 of 1 n-tap on metal to VDD", id="p_tap_on_p_body"),
    pytest.param("chopper", {"fets": "np", "kinds": ("p", "n"), "labels": ("VSS", "VSS"), "tied": False},
                 f"FAIL rings_bands: n-tap at {TOP} um is on VSS, not the p devices' body VDD; "
                 f"taps: 1 of 1 p-tap on metal to VSS, 0 of 1 n-tap on metal to VDD", id="n_tap_on_n_body"),
    pytest.param("chopper", {"fets": "np", "kinds": ("p", "n"), "labels": ("VSS", "VDD")},
                 f"FAIL rings_bands: p-tap at {BOTTOM} um joins VDD, VSS on metal, not the n devices' body VSS "
                 f"alone; n-tap at {TOP} um joins VDD, VSS on metal, not the p devices' body VDD alone; "
                 f"taps: 0 of 1 p-tap on metal to VSS, 0 of 1 n-tap on metal to VDD", id="bodies_shorted"),
    pytest.param("mos", {"kinds": ("p", "n")},
                 f"FAIL rings_bands: n-tap at {TOP} um cannot be judged: no p devices (pfet_*) in rings_bands "
                 f"for it to serve; taps: 1 of 1 p-tap on metal to B, 1 n-tap with no body to judge",
                 id="n_tap_without_p_devices"),
    pytest.param("mos", {"fets": "p"},
                 f"FAIL rings_bands: p-tap at {BOTTOM} um cannot be judged: no n devices (nfet_*) in rings_bands "
                 f"for it to serve; p-tap at {TOP} um cannot be judged: no n devices (nfet_*) in rings_bands "
                 f"for it to serve; taps: 2 p-taps with no body to judge", id="p_taps_without_n_devices"),
    pytest.param("mos", {"kinds": ("p", None)},
                 f"FAIL rings_bands: tap at {TOP} um lies wholly under neither psdm nor nsdm, so it is of no "
                 f"type; taps: 1 of 1 p-tap on metal to B, 1 tap of no type", id="tap_of_no_type"),
])
def test_band_ties(generator, options, expected, tmp_path, capsys):
    # fets between two tap bands, listed under a generator with no ring
    gds, netlist = ring_cases.draw_bands(tmp_path, "rings_bands", **options)
    status, out = run_listed(tmp_path, capsys, generator, gds, netlist)
    print(out, end="")
    assert out.splitlines() == [expected]
    assert status == (1 if expected.startswith("FAIL") else 0), out


def test_tap_under_both_implants_fails(tmp_path, capsys):
    gds, netlist = ring_cases.draw_bands(tmp_path, "rings_bands")
    add(gds, ("nsdm", ring_cases.BANDS[1]))
    status, out = run_listed(tmp_path, capsys, "mos", gds, netlist)
    print(out, end="")
    assert status == 1, out
    assert out.startswith(f"FAIL rings_bands: tap at {TOP} um lies under both psdm and nsdm, so it is of no type")


@pytest.mark.parametrize("kind", ["res", "mim"])
def test_n_tap_in_p_tap_ring_cell_fails(kind, tmp_path, capsys):
    # resistors and MIM units lie on the substrate, so only a p-tap serves them
    gds, netlist = ring_cases.draw(tmp_path, "rings_closed", kind=kind)
    strip = ring_cases.STRIP
    add(gds, ("tap", strip), ("nsdm", strip))
    status, out = run([gds, netlist], capsys)
    print(out, end="")
    assert status == 1, out
    assert out.splitlines()[-1] == (
        "FAIL rings_closed: n-tap at (0.300, 2.550) um cannot be judged: no p devices (pfet_*) in rings_closed "
        "for it to serve; taps: 1 of 1 p-tap on metal to B, 1 n-tap with no body to judge")


@pytest.mark.parametrize("change, words", [
    pytest.param(("XMN D G S VSS", "XMN D G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\nXMN2 D G S VDD"),
                 f"p-tap at {BOTTOM} um cannot be judged: the n devices sit on 2 body nets (VDD, VSS)",
                 id="n_devices_on_two_bodies"),
    pytest.param((".subckt rings_bands D G S VDD VSS", ".subckt rings_bands D G S VDD"),
                 f"p-tap at {BOTTOM} um cannot be judged: the n devices' body VSS is no port of rings_bands",
                 id="body_not_a_port"),
])
def test_unjudged_body_fails(change, words, tmp_path, capsys):
    gds, netlist = ring_cases.draw_bands(tmp_path, "rings_bands", fets="np", kinds=("p", "n"),
                                         labels=("VSS", "VDD"), tied=False)
    old, new = change
    netlist.write_text(netlist.read_text().replace(old, new, 1))
    status, out = run_listed(tmp_path, capsys, "chopper", gds, netlist)
    print(out, end="")
    assert status == 1, out
    assert out.startswith(f"FAIL rings_bands: {words}"), out


@pytest.mark.parametrize("damage, words", [
    pytest.param("no_gds", ["no such file"], id="missing_gds"),
    pytest.param("no_netlist", ["no such file"], id="missing_netlist"),
    pytest.param("empty_cell", ["empty layout"], id="empty_gds"),
    pytest.param("garbled_gds", ["unreadable layout"], id="garbled_gds"),
    pytest.param("garbled_netlist", ["unreadable netlist"], id="garbled_netlist"),
    pytest.param("unparsed_netlist", ["unparsed line"], id="unparsed_netlist"),
    pytest.param("other_netlist", ["no subcircuit rings_bands"], id="netlist_of_another_cell"),
])
def test_bad_files_fail_without_ring(damage, words, tmp_path, capsys):
    # a cell of a generator with no ring gets the tie judgement alone
    gds, netlist = ring_cases.draw_bands(tmp_path, "rings_bands")
    if damage == "no_gds":
        gds.unlink()
    elif damage == "no_netlist":
        netlist.unlink()
    elif damage == "empty_cell":
        empty_gds(gds)
    elif damage == "garbled_gds":
        garbage(gds)
    elif damage == "garbled_netlist":
        garbage(netlist)
    elif damage == "unparsed_netlist":
        netlist.write_text(netlist.read_text().replace("XM1 ", "M1 ", 1))
    elif damage == "other_netlist":
        netlist.write_text(netlist.read_text().replace("rings_bands", "rings_other"))
    status, out = run_listed(tmp_path, capsys, "mos", gds, netlist)
    print(out, end="")
    expect_fail(status, out, words)
    assert len(out.splitlines()) == 1, out


def test_cell_with_no_tap_fails_without_ring(tmp_path, capsys):
    gds, netlist = ring_cases.draw_bands(tmp_path, "rings_bands")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*LAYERS["tap"])).clear()
    layout.write(str(gds))
    status, out = run_listed(tmp_path, capsys, "mos", gds, netlist)
    assert status == 1, out
    assert out == "FAIL rings_bands: no tap drawn, so no body is tied; taps: none\n"


# The planted fault of the strip between two rows
FAULT = ROOT / "tests" / "faults" / "untied_strip.patch"


def test_untied_strip_patch_says_it_is_a_test_bug():
    lines = FAULT.read_text().splitlines()
    assert lines[0].startswith("This is a deliberate test bug for the ring check.")
    assert "--- a/surebridge/primitives/pair.py" in lines


def test_untied_strip_fails_the_two_row_pairs(tmp_path):
    copy = tmp_path / "tree"
    print(f"copying surebridge/, cells.toml and tests/faults/ to {copy}", flush=True)
    shutil.copytree(ROOT / "surebridge", copy / "surebridge", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "cells.toml", copy / "cells.toml")
    shutil.copytree(ROOT / "tests" / "faults", copy / "tests" / "faults")

    # plant the fault
    print("applying tests/faults/untied_strip.patch", flush=True)
    result = subprocess.run(["patch", "-p1", "-i", "tests/faults/untied_strip.patch"],
                            cwd=copy, capture_output=True, text=True, timeout=60)
    print(result.stdout, end="", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # build the views of the copy
    print("building the views", flush=True)
    result = subprocess.run([sys.executable, "-m", "surebridge.build", "--out", "build", "--gds", "--netlist"],
                            cwd=copy, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr

    # run the ring check over the cell list
    print("running the ring check", flush=True)
    result = subprocess.run([sys.executable, "-m", "surebridge.checks.rings", "--cells", "cells.toml",
                             "--build", "build"], cwd=copy, capture_output=True, text=True, timeout=900)
    lines = result.stdout.splitlines()
    failed = [line for line in lines if line.startswith("FAIL ")]
    for line in failed:
        print(line, flush=True)
    assert result.returncode == 1, result.stdout + result.stderr

    # compare the failing cells with the two-row pairs
    listed = cells.load(copy / "cells.toml")
    two_row = [entry["name"] for entry in listed if entry["name"].endswith("_x2")]
    assert two_row, "cells.toml lists no two-row pair"
    print(f"{len(failed)} failing lines, {len(two_row)} two-row pairs", flush=True)
    assert [line.split(":")[0].removeprefix("FAIL ") for line in failed] == two_row
    for line in failed:
        assert ": p-tap at " in line or ": n-tap at " in line, line
        assert f"um {UNTIED} (only the " in line, line
    checked = {line.split(" ", 1)[1].split(":")[0] for line in lines}
    assert checked == {entry["name"] for entry in listed if entry in RINGED + TAPPED + TIED}
