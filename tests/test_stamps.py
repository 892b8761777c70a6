"""Build stamps and the checks on a stale build"""

import json
import random
import shutil
import subprocess
import sys

import pytest

from checkrun import CASES, ROOT
from surebridge import build, cells
from surebridge.checks import pins, rings, symmetry

# the stamp_pair cases' pair
NAME = "sb_pair_nfet_w1_l0p5_nf4_d2"
STAMP = ('{"generator":"pair","name":"sb_pair_nfet_w1_l0p5_nf4_d2",'
         '"params":{"device":"nfet_01v8","l":0.5,"nf":4,"w":1.0}}\n')
CHECKS = {"rings": rings.main, "symmetry": symmetry.main, "pins": pins.main}
STALE = "built from another entry"


@pytest.fixture(scope="module")
def pair_build(tmp_path_factory):
    """The pair's layout, netlist and stamps, built once from stamp_pair.toml."""
    folder = tmp_path_factory.mktemp("stamped")
    print(f"building {NAME} into {folder}", flush=True)
    assert build.main(["--cells", str(CASES / "stamp_pair.toml"), "--out", str(folder), "--gds", "--netlist"]) == 0
    return folder


@pytest.fixture
def views(pair_build, tmp_path):
    """A copy of the pair's build that a test may change."""
    folder = tmp_path / "build"
    shutil.copytree(pair_build, folder)
    return folder


def run(check, case, folder, capsys):
    """Status and output of one check over a cell list; what was printed before is printed again after."""
    before = capsys.readouterr().out
    status = CHECKS[check](["--cells", str(CASES / case), "--build", str(folder)])
    out = capsys.readouterr().out
    print(before, end="")
    print(f"{check} check on {case}: status {status}", flush=True)
    print(out, end="", flush=True)
    return status, out


def expect_cell_fails(status, out, words):
    """One FAIL line for the pair, naming every expected word."""
    assert status == 1, out
    assert out.splitlines() == [out.rstrip("\n")], out
    assert out.startswith(f"FAIL {NAME}: "), out
    assert "run make views" in out, out
    for word in words:
        assert word in out, f"{word!r} missing from {out!r}"


def listed(case):
    return cells.load(CASES / case)[0]


# the stamp itself
def test_build_writes_the_stamp_beside_each_view(pair_build):
    for view in cells.STAMPED:
        path = pair_build / view / f"{NAME}.entry"
        print(f"{path.relative_to(pair_build)}: {path.read_text()}", end="", flush=True)
        assert path.read_text() == STAMP
    assert cells.stamp(listed("stamp_pair.toml")) + "\n" == STAMP


def test_stamp_ignores_key_order_and_spelling():
    assert cells.stamp(listed("stamp_pair_respelt.toml")) == cells.stamp(listed("stamp_pair.toml"))


@pytest.mark.parametrize("case", ["stamp_pair_changed.toml", "stamp_pair_unknown_param.toml",
                                  "stamp_pair_float_count.toml", "stamp_pair_int_length.toml",
                                  "stamp_pair_dummies.toml"])
def test_stamp_keeps_every_value_and_its_type(case):
    assert cells.stamp(listed(case)) != cells.stamp(listed("stamp_pair.toml"))


def test_stamp_tells_a_flag_from_a_count():
    entry = {"name": "sb_case", "generator": "mos", "params": {"nf": 1}}
    flagged = {"name": "sb_case", "generator": "mos", "params": {"nf": True}}
    assert cells.stamp(entry) != cells.stamp(flagged)


@pytest.mark.parametrize("case", ["stamp_pair_unknown_param.toml", "stamp_pair_float_count.toml"])
def test_changed_entry_no_longer_builds(case):
    with pytest.raises(cells.CellsError) as caught:
        cells.build(listed(case))
    print(caught.value, flush=True)
    assert NAME in str(caught.value)


# the three checks on the stamps
@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("case", ["stamp_pair.toml", "stamp_pair_respelt.toml"])
def test_unchanged_entry_passes(check, case, views, capsys):
    status, out = run(check, case, views, capsys)
    assert status == 0, out
    assert out.startswith(f"PASS {NAME}: "), out
    assert "FAIL" not in out and STALE not in out


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("case, words", [
    pytest.param("stamp_pair_changed.toml", ["nf built 4, listed 8"], id="changed"),
    pytest.param("stamp_pair_unknown_param.toml", ["fingers built unset, listed 4"], id="unknown_param"),
    pytest.param("stamp_pair_float_count.toml", ["nf built 4, listed 4.0"], id="float_count"),
    pytest.param("stamp_pair_int_length.toml", ["w built 1.0, listed 1"], id="int_length"),
    pytest.param("stamp_pair_dummies.toml", ["dummies built unset, listed 2"], id="default_written_out"),
])
def test_changed_entry_fails(check, case, words, views, capsys):
    status, out = run(check, case, views, capsys)
    gds, netlist = (views / view / f"{NAME}.entry" for view in cells.STAMPED)
    expect_cell_fails(status, out, [f"{gds}: {STALE} (", f"{netlist}: {STALE} (", *words])


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("view", cells.STAMPED)
def test_missing_stamp_fails(check, view, views, capsys):
    path = views / view / f"{NAME}.entry"
    path.unlink()
    status, out = run(check, "stamp_pair.toml", views, capsys)
    expect_cell_fails(status, out, [f"{path}: no such file, so the entry that the view was built from is unknown"])
    assert STALE not in out


GARBLED = {
    "bytes": random.Random(1).randbytes(200),
    "empty": b"",
    "cut": STAMP.encode()[:40],
    "list": b'["pair", {"nf": 4}]\n',
    "no_params": b'{"generator": "pair", "name": "sb_pair_nfet_w1_l0p5_nf4_d2"}\n',
    "params_as_text": b'{"generator": "pair", "name": "sb_pair_nfet_w1_l0p5_nf4_d2", "params": "nf = 4"}\n',
}


@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("damage, words", [
    pytest.param("bytes", ["unreadable stamp ("], id="random_bytes"),
    pytest.param("empty", ["unreadable stamp ("], id="empty"),
    pytest.param("cut", ["unreadable stamp ("], id="cut_short"),
    pytest.param("list", ["garbled stamp, not one table of name, generator, params"], id="list"),
    pytest.param("no_params", ["garbled stamp, not one table of name, generator, params"], id="no_params"),
    pytest.param("params_as_text", ["garbled stamp, not one table of name, generator, params"],
                 id="params_as_text"),
])
def test_garbled_stamp_fails(check, damage, words, views, capsys):
    path = views / "gds" / f"{NAME}.entry"
    path.write_bytes(GARBLED[damage])
    status, out = run(check, "stamp_pair.toml", views, capsys)
    expect_cell_fails(status, out, [f"{path}: ", *words])
    assert str(views / "netlist") not in out


@pytest.mark.parametrize("check", CHECKS)
def test_stamp_of_another_cell_fails(check, views, capsys):
    path = views / "netlist" / f"{NAME}.entry"
    path.write_text(STAMP.replace(NAME, "sb_pair_nfet_w1_l0p5_nf4_d2_x2"))
    status, out = run(check, "stamp_pair.toml", views, capsys)
    expect_cell_fails(status, out, [f"{path}: {STALE} (name built \"sb_pair_nfet_w1_l0p5_nf4_d2_x2\", "
                                    f"listed \"{NAME}\")"])


@pytest.mark.parametrize("check", CHECKS)
def test_reformatted_stamp_passes(check, views, capsys):
    # stamp indented, keys reversed
    path = views / "gds" / f"{NAME}.entry"
    built = json.loads(STAMP)
    path.write_text(json.dumps(dict(reversed(built.items())), indent=2))
    status, out = run(check, "stamp_pair.toml", views, capsys)
    assert status == 0, out


@pytest.mark.parametrize("check", CHECKS)
def test_single_cell_needs_no_stamp(check, views, capsys):
    # one cell, as for the blocks
    for view in cells.STAMPED:
        (views / view / f"{NAME}.entry").unlink()
    status = CHECKS[check]([str(views / "gds" / f"{NAME}.gds"), str(views / "netlist" / f"{NAME}.spice")])
    out = capsys.readouterr().out
    print(out, end="", flush=True)
    assert status == 0, out
    assert out.startswith(f"PASS {NAME}: ")


# the build's side of the stamps
def test_one_view_rebuilt_leaves_the_other_stale(views, capsys):
    # default dummies written out
    listing = CASES / "stamp_pair_dummies.toml"
    assert build.main(["--cells", str(listing), "--out", str(views), "--gds"]) == 0
    print("layout rebuilt alone", flush=True)
    status, out = run("pins", "stamp_pair_dummies.toml", views, capsys)
    expect_cell_fails(status, out, [f"{views / 'netlist' / NAME}.entry: {STALE} (dummies built unset, listed 2)"])
    assert str(views / "gds") not in out

    assert build.main(["--cells", str(listing), "--out", str(views), "--netlist"]) == 0
    print("netlist rebuilt", flush=True)
    status, out = run("pins", "stamp_pair_dummies.toml", views, capsys)
    assert status == 0, out


def test_build_drops_stamps_of_unlisted_cells(views, capsys):
    gone = []
    for view, suffix in (("gds", ".gds"), ("netlist", ".spice")):
        for ending in (suffix, ".entry"):
            path = views / view / f"sb_gone{ending}"
            path.write_text("")
            gone.append(path)
    assert build.main(["--cells", str(CASES / "stamp_pair.toml"), "--out", str(views), "--gds", "--netlist"]) == 0
    out = capsys.readouterr().out
    print(out, end="", flush=True)
    for path in gone:
        assert not path.exists(), path
        assert f"removed {path}" in out
    assert (views / "gds" / f"{NAME}.entry").read_text() == STAMP


def test_failed_build_leaves_the_stale_stamp(views, capsys):
    status = build.main(["--cells", str(CASES / "stamp_pair_unknown_param.toml"), "--out", str(views)])
    errors = capsys.readouterr().err
    print(errors, end="", flush=True)
    assert status == 2
    assert "bad parameters" in errors
    for view in cells.STAMPED:
        assert (views / view / f"{NAME}.entry").read_text() == STAMP


# make's checks on a build older than its entry
def test_checks_refuse_a_build_older_than_its_entry(views):
    print("rebuilding with the unknown parameter", flush=True)
    result = subprocess.run([sys.executable, "-m", "surebridge.build", "--cells",
                             str(CASES / "stamp_pair_unknown_param.toml"), "--out", str(views)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stderr, end="", flush=True)
    assert result.returncode == 2, result.stdout + result.stderr
    for check in CHECKS:
        for case, code in (("stamp_pair_unknown_param.toml", 1), ("stamp_pair.toml", 0)):
            print(f"running python -m surebridge.checks.{check} on {case}", flush=True)
            result = subprocess.run([sys.executable, "-m", f"surebridge.checks.{check}", "--cells",
                                     str(CASES / case), "--build", str(views)],
                                    cwd=ROOT, capture_output=True, text=True, timeout=300)
            print(result.stdout[:400], flush=True)
            assert result.returncode == code, result.stdout + result.stderr
            if code:
                assert result.stdout.startswith(f"FAIL {NAME}: "), result.stdout
                assert f"{STALE} (fingers built unset, listed 4): run make views" in result.stdout
            else:
                assert STALE not in result.stdout
