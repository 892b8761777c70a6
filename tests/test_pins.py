"""Edge pin check"""

import pytest

from checkrun import ROOT, case_module, expect_fail, expect_module_exit
from surebridge import cells
from surebridge.checks import pins

cases = case_module("pins_cases")
LISTED = [entry["name"] for entry in cells.load(ROOT / "cells.toml") if entry["generator"] in pins.GENERATORS]


def run(argv, capsys):
    status = pins.main([str(arg) for arg in argv])
    return status, capsys.readouterr().out


def test_every_generator_is_checked():
    assert set(pins.GENERATORS) == set(cells.GENERATORS) - {"guard"}


@pytest.mark.parametrize("name", LISTED)
def test_listed_cell_has_every_port_at_the_edge(name, built, capsys):
    status, out = run([built / "gds" / f"{name}.gds", built / "netlist" / f"{name}.spice"], capsys)
    print(out, end="")
    assert status == 0, out
    assert out.startswith(f"PASS {name}: met2 pins at the edge: ")
    assert "none" not in out


def test_pins_on_both_sides_pass(tmp_path, capsys):
    status, out = run(cases.draw(tmp_path, "pins_two", [cases.left("A"), cases.right("B")]), capsys)
    assert status == 0, out
    assert out == "PASS pins_two: met2 pins at the edge: A left, B right\n"


@pytest.mark.parametrize("pins_drawn, words", [
    pytest.param([cases.left("A", x=5), cases.right("B")], ["A's met2 pin at (0.005, 0.200) um reaches no edge",
                                                             "A none, B right"], id="first_5nm_in"),
    pytest.param([cases.left("A"), cases.right("B", x=3995)], ["B's met2 pin at (3.495, 0.200) um reaches no edge",
                                                                "A left, B none"], id="second_5nm_in"),
    pytest.param([cases.left("A", layer="met1"), cases.right("B")], ["A has no labelled met2 pin shape"],
                 id="first_on_met1"),
    pytest.param([cases.left("A"), cases.right("B", layer="met3")], ["B has no labelled met2 pin shape"],
                 id="second_on_met3"),
    pytest.param([cases.left("A"), cases.right("B"), cases.left("C", y=1000)], ["met2 pin labels of no port: C"],
                 id="label_of_no_port"),
])
def test_missing_pin_fails(pins_drawn, words, tmp_path, capsys):
    ports = ["A", "B"]
    status, out = run(cases.draw(tmp_path, "pins_bad", pins_drawn, ports), capsys)
    expect_fail(status, out, words)


def test_port_with_no_shape_fails(tmp_path, capsys):
    status, out = run(cases.draw(tmp_path, "pins_short", [cases.left("A")], ["A", "B"]), capsys)
    expect_fail(status, out, ["B has no labelled met2 pin shape"])


@pytest.mark.parametrize("damage, words", [
    pytest.param("no_gds", ["no such file"], id="no_gds"),
    pytest.param("garbled_gds", ["unreadable layout"], id="garbled_gds"),
    pytest.param("no_netlist", ["no such file"], id="no_netlist"),
    pytest.param("wrong_cell", ["no subcircuit pins_case"], id="wrong_cell"),
])
def test_unreadable_input_fails(damage, words, tmp_path, capsys):
    gds, netlist = cases.draw(tmp_path, "pins_case", [cases.left("A"), cases.right("B")])
    if damage == "no_gds":
        gds.unlink()
    elif damage == "garbled_gds":
        gds.write_bytes(b"\x00\x06\x00\x02garbled" * 50)
    elif damage == "no_netlist":
        netlist.unlink()
    elif damage == "wrong_cell":
        netlist.write_text(netlist.read_text().replace("pins_case", "other"))
    status, out = run([gds, netlist], capsys)
    expect_fail(status, out, words)


def test_module_exits_non_zero(tmp_path):
    expect_module_exit("surebridge.checks.pins", tmp_path)
