"""Pair source wiring: the solver against hand figures and refused netlists"""

import importlib.util

import pytest

from benchdeck import ROOT

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "pair_wiring.spice"
TAIL = 10e-6

# hand figures of tests/cases/pair_wiring.spice: volts and ohms of each source piece
VOLTS = {"S__1": 1000e-6, "S__2": 1500e-6, "S__3": 2500e-6}
OHMS = {"S__1": 150.0, "S__2": 250.0, "S__3": 650.0}


def study():
    spec = importlib.util.spec_from_file_location("pair_wiring", ROOT / "benches" / "study" / "pair_wiring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def shown(wiring):
    for finger in wiring.fingers:
        print(f"{wiring.cell}: {finger.side} {finger.name} {finger.node} {finger.ohm:.3f} ohm "
              f"{finger.volts * 1e6:.3f} uV", flush=True)
    print(f"{wiring.cell}: A - B {wiring.difference * 1e6:.3f} uV", flush=True)


@pytest.mark.parametrize("cell, sides, difference", [
    pytest.param("wiring_low_a", {"S__1": "A", "S__2": "B", "S__3": "B"}, -1000e-6, id="low_a"),
    pytest.param("wiring_low_b", {"S__1": "B", "S__2": "A", "S__3": "A"}, 1000e-6, id="low_b"),
])
def test_sources_against_hand(cell, sides, difference):
    wiring = study().solve(NETLIST.read_text(), cell, TAIL)
    shown(wiring)
    assert wiring.polarity == "n"
    assert len(wiring.fingers) == 4
    for finger in wiring.fingers:
        assert finger.side == sides[finger.node]
        assert finger.volts == pytest.approx(VOLTS[finger.node], rel=1e-9)
        assert finger.ohm == pytest.approx(OHMS[finger.node], rel=1e-9)
    assert wiring.difference == pytest.approx(difference, rel=1e-9)


def test_pfet_sources_stand_below_the_port():
    wiring = study().solve(NETLIST.read_text(), "wiring_pfet", TAIL)
    shown(wiring)
    assert wiring.polarity == "p"
    for finger in wiring.fingers:
        assert finger.volts == pytest.approx(-VOLTS[finger.node], rel=1e-9)
        assert finger.ohm == pytest.approx(OHMS[finger.node], rel=1e-9)
    assert wiring.difference == pytest.approx(1000e-6, rel=1e-9)


def test_sources_on_the_port_without_resistance(tmp_path):
    # a netlist extracted with capacitance only names every source S
    path = edited(tmp_path, "X0 DA G1 S__1 B", "X0 DA G1 S B")
    text = path.read_text().replace("X1 S__1 G1", "X1 S G1").replace("X2 DB G2 S__2", "X2 DB G2 S")
    text = text.replace("X3 S__3 G2", "X3 S G2")
    wiring = study().solve(text, "wiring_low_a", TAIL)
    shown(wiring)
    assert [(finger.volts, finger.ohm) for finger in wiring.fingers] == [(0.0, 0.0)] * 4
    assert wiring.difference == 0


def test_report_scales_to_the_gate(capsys):
    status = study().main([str(NETLIST), "wiring_low_a", "--slope", "1.5"])
    out = capsys.readouterr().out
    print(out, flush=True)
    assert status == 0
    assert "wiring_low_a: nfet, 2 fingers a side, 5 uA a side" in out
    assert "  A X0     S__1                        150.00 ohm    1000.00 uV" in out
    assert "source mean A 1000.00 uV, B 2000.00 uV, A - B -1000.00 uV; at the gate x 1.5: -1500.00 uV" in out


def test_every_pair_by_default(capsys):
    status = study().main([str(NETLIST)])
    out = capsys.readouterr().out
    print(out, flush=True)
    assert status == 0
    assert [line.split(":")[0] for line in out.splitlines() if not line.startswith(" ")] == [
        "wiring_low_a", "wiring_low_b", "wiring_pfet"]


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("edit, cell, words", [
    pytest.param(None, "wiring_garbled", "R0: '1o0' is no number", id="garbled_value"),
    pytest.param(("R4 S__2 S__3 400\n", ""), "wiring_low_a", "S__3 joined to no path of resistors to S",
                 id="loose_piece"),
    pytest.param(("R4 S__2 S__3 400\n", "R4 S__2 S__3 -400\n"), "wiring_low_a", "R4 has -400 ohm",
                 id="negative_resistor"),
    pytest.param(("R5 DA DA__1 50", "R5 S__1 DA__1 50"), "wiring_low_a", "R5 joins S__1 to DA__1",
                 id="source_joined_to_drain"),
    pytest.param(("X0 DA G1 S__1 B", "X0 DA G1 DB B"), "wiring_low_a", "X0 of G1 lies between DA and DB",
                 id="finger_off_source"),
    pytest.param(("X2 DB G2 S__2 B", "X2 DB G1 S__2 B"), "wiring_low_a", "3 fingers of A and 1 of B",
                 id="unequal_sides"),
    pytest.param(("R5 DA DA__1 50\n.ends", "R5 DA DA__1 50\n"), "wiring_low_a", "wiring_low_a has no .ends",
                 id="no_ends"),
    pytest.param(None, "wiring_missing", "no subcircuit wiring_missing", id="missing_cell"),
    pytest.param(None, "wiring_mirror", "has ports DIN DOUT S B, not a pair's", id="not_a_pair"),
])
def test_bad_netlist_fails(edit, cell, words, tmp_path, capsys):
    if cell == "wiring_garbled":
        path = CASES / "pair_wiring_garbled.spice"
    elif edit:
        path = edited(tmp_path, *edit)
    else:
        path = NETLIST
    status = study().main([str(path), cell])
    err = capsys.readouterr().err
    print(err, flush=True)
    assert status == 1
    assert err.startswith("error: ") and words in err


def test_missing_file_fails(tmp_path, capsys):
    status = study().main([str(tmp_path / "none.spice")])
    err = capsys.readouterr().err
    print(err, flush=True)
    assert status == 1
    assert "none.spice: no such file" in err


def test_file_without_pairs_fails(tmp_path, capsys):
    path = tmp_path / "mirror.spice"
    path.write_text(".subckt wiring_mirror DIN DOUT S B\n.ends\n")
    status = study().main([str(path)])
    err = capsys.readouterr().err
    print(err, flush=True)
    assert status == 1
    assert "holds no subcircuit with a pair's ports" in err
