"""Committed symbols and xschem netlisting"""

import os
import shutil
import subprocess

from surebridge import cells
from surebridge.views import spice, xschem

from test_ports import parse_subckt


def pin_places(text):
    """Pin names and centres of a symbol, in file order."""
    places = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            x1, y1, x2, y2 = (float(word) for word in line.split()[2:6])
            name = next(item[5:] for item in line[line.index("{") + 1:line.rindex("}")].split()
                        if item.startswith("name="))
            places.append((name, (x1 + x2) / 2, (y1 + y2) / 2))
    return places


def schematic(symbol_file, places, nets):
    """One instance at the origin with a net label on each pin."""
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol_file}}} 0 0 0 0 {{name=x1}}"]
    for index, (pin, x, y) in enumerate(places):
        flip = 1 if x > 0 else 0
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} {{name=p{index + 1} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


def test_committed_symbol_is_current(primitive, root):
    path = root / "xschem" / f"{primitive.name}.sym"
    assert path.is_file(), f"no committed symbol {path.name}; run make update-symbols"
    assert path.read_text() == xschem.symbol(primitive), f"{path.name} differs from the generator"


def test_no_symbol_without_cell(root):
    listed = set(cells.names(root / "cells.toml"))
    committed = {path.stem for path in (root / "xschem").glob("sb_*.sym")}
    assert committed, "no committed symbols"
    assert not committed - listed, f"symbols of unlisted cells: {sorted(committed - listed)}"


def test_xschem_netlists_instance(primitive, root, tmp_path):
    program = shutil.which("xschem")
    assert program, "xschem is not on PATH"
    ports, _ = parse_subckt(spice.subckt(primitive), primitive.name)

    # place the committed symbol beside a new schematic
    work = tmp_path / "schematic"
    work.mkdir()
    symbol_file = f"{primitive.name}.sym"
    shutil.copy(root / "xschem" / symbol_file, work / symbol_file)
    places = pin_places((work / symbol_file).read_text())
    assert [pin for pin, _, _ in places] == ports
    nets = {pin: f"net{index}_{pin.lower()}" for index, pin in enumerate(ports)}
    (work / "top.sch").write_text(schematic(symbol_file, places, nets))

    # netlist with a clean home, since xschem can exit 1 without ~/.xschem
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / "netlist"
    out.mkdir()
    result = subprocess.run(
        [program, "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(out), "top.sch"],
        cwd=work, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}"
    netlist_path = out / "top.spice"
    assert netlist_path.is_file(), f"xschem wrote no netlist\n{result.stdout}\n{result.stderr}"
    netlist = netlist_path.read_text()

    # check the instance line and the expanded subcircuit
    assert "IS MISSING" not in netlist
    instances = [line.split() for line in netlist.splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, f"expected one x1 line in\n{netlist}"
    assert instances[0] == ["x1", *(nets[port] for port in ports), primitive.name]
    heads = [line.split() for line in netlist.splitlines() if line.startswith(".subckt ")]
    assert heads == [[".subckt", primitive.name, *ports]]
