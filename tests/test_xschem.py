"""Committed symbols and xschem netlisting"""

import os
import re
import shutil
import subprocess

from surebridge import cells, models
from surebridge.views import spice, xschem

from test_ports import parse_subckt

OUTPUT = re.compile(r"^(\S+) = ([-+0-9.eE]+)$")
PORT_RESISTANCE = "10k"
COLUMNS = 8
VOLTAGE_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-12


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


def schematic(placed):
    """A schematic of symbols placed by bare name, each given as (symbol file,
    instance name, pin places, net of each pin, x, y), with a net label on
    every pin."""
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = 0
    for symbol_file, name, places, nets, x0, y0 in placed:
        lines.append(f"C {{{symbol_file}}} {x0:g} {y0:g} 0 0 {{name={name}}}")
        for pin, x, y in places:
            labels += 1
            flip = 1 if x > 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x0 + x:g} {y0 + y:g} 0 {flip} {{name=p{labels} lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


def library(root, tree):
    """A copy of the committed xschem folder in tree, where the symbols find
    tree/build/netlist as they find build/netlist in the repository."""
    shutil.copytree(root / "xschem", tree / "xschem")
    (tree / "build" / "netlist").mkdir(parents=True)
    return tree / "xschem"


def netlist(schematic_path, folder, work, subckt=False):
    """xschem's SPICE netlist of a schematic, with the symbols of folder's
    xschemrc, run in work with a clean home since xschem can exit 1 without
    ~/.xschem."""
    program = shutil.which("xschem")
    assert program, "xschem is not on PATH"
    home = work / "home"
    (home / ".xschem").mkdir(parents=True)
    out = work / "netlist"
    out.mkdir()
    settings = "set undo_type memory" + ("; set top_is_subckt 1" if subckt else "")
    print(f"netlisting {schematic_path}", flush=True)
    result = subprocess.run(
        [program, "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"), "--tcl", settings,
         "-o", str(out), str(schematic_path)],
        cwd=work, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}"
    path = out / f"{schematic_path.stem}.spice"
    assert path.is_file(), f"xschem wrote no netlist\n{result.stdout}\n{result.stderr}"
    text = path.read_text()
    assert "IS MISSING" not in text, text
    return text


def includes(text):
    """Files named by the netlist's .include lines, in order."""
    return [line.split(None, 1)[1].strip() for line in text.splitlines() if line.lower().startswith(".include ")]


def simulate(lines, folder):
    """Operating point of a deck at tt; returns every printed vector by name."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    header = models.header(models.TT)
    control = [".control", "set numdgt=15", "op", "print all", ".endc", ".end"]
    deck = folder / "run.sp"
    deck.write_text("\n".join(["* operating point", *header, *lines, *control]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    print(f"simulating {deck}", flush=True)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "Error" not in log, log[-3000:]
    values = {}
    for line in result.stdout.splitlines():
        match = OUTPUT.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    assert values, f"no values printed\n{log[-3000:]}"
    return values


def differences(first, second):
    """Vectors of two operating points that differ by more than the
    tolerances: branch currents by 1 pA, node voltages by 1 nV."""
    found = []
    for name in sorted(set(first) | set(second)):
        if name not in first or name not in second:
            found.append(f"{name}: only in one")
            continue
        tolerance = CURRENT_TOLERANCE if name.endswith("#branch") else VOLTAGE_TOLERANCE
        if abs(first[name] - second[name]) > tolerance:
            found.append(f"{name}: {first[name]:.15g} against {second[name]:.15g}")
    return found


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
    ports, _ = parse_subckt(spice.subckt(primitive), primitive.name)
    folder = library(root, tmp_path / "tree")
    cell_netlist = tmp_path / "tree" / "build" / "netlist" / f"{primitive.name}.spice"
    spice.write(primitive, cell_netlist)

    # place the committed symbol in a schematic of another folder
    symbol_file = f"{primitive.name}.sym"
    places = pin_places((folder / symbol_file).read_text())
    assert [pin for pin, _, _ in places] == ports
    nets = {pin: f"net{index}_{pin.lower()}" for index, pin in enumerate(ports)}
    work = tmp_path / "work"
    work.mkdir()
    (work / "top.sch").write_text(schematic([(symbol_file, "x1", places, nets, 0, 0)]))
    text = netlist(work / "top.sch", folder, work)

    # the instance, and the cell's own netlist in place of an empty subcircuit
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, f"expected one x1 line in\n{text}"
    assert instances[0] == ["x1", *(nets[port] for port in ports), primitive.name]
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [], f"xschem wrote a subcircuit of its own\n{text}"
    assert includes(text) == [str(cell_netlist)], text
    for line in text.splitlines():
        words = line.split()
        assert not words or words[0].startswith("*") or words[0].lower() in ("x1", ".include", ".end"), \
            f"unparsed line {line!r}"


def test_xschem_netlist_simulates_as_cells(root, tmp_path):
    """Every listed cell placed in one schematic, each port through a resistor
    to its own voltage: the xschem netlist's operating point equals that of
    the cells' netlists included directly."""
    primitives = [cells.build(entry) for entry in cells.load(root / "cells.toml")]
    folder = library(root, tmp_path / "tree")
    netlists = tmp_path / "tree" / "build" / "netlist"
    placed, drives, lines = [], [], []
    for index, primitive in enumerate(primitives):
        spice.write(primitive, netlists / f"{primitive.name}.spice")
        symbol_file = f"{primitive.name}.sym"
        places = pin_places((folder / symbol_file).read_text())
        nets = {port: f"n{index}_{port.lower()}" for port in primitive.ports}
        x, y = 400 * (index % COLUMNS), 200 * (index // COLUMNS)
        placed.append((symbol_file, f"x{index}", places, nets, x, y))
        lines.append(f"x{index} " + " ".join(nets[port] for port in primitive.ports) + f" {primitive.name}")
        for number, port in enumerate(primitive.ports):
            volts = 0.2 + 1.4 * number / max(len(primitive.ports) - 1, 1)
            drives += [f"r{index}_{number} {nets[port]} s{index}_{number} {PORT_RESISTANCE}",
                       f"v{index}_{number} s{index}_{number} 0 {volts:.6g}"]
    work = tmp_path / "work"
    work.mkdir()
    (work / "cells.sch").write_text(schematic(placed))
    text = netlist(work / "cells.sch", folder, work)

    expected = [str(netlists / f"{primitive.name}.spice") for primitive in primitives]
    assert sorted(includes(text)) == sorted(expected), text
    assert not [line for line in text.splitlines() if line.lower().startswith(".subckt")], text
    body = [line for line in text.splitlines() if line.strip().lower() != ".end"]

    from_xschem = simulate(body + drives, tmp_path / "xschem")
    direct = simulate([f".include {path}" for path in expected] + lines + drives, tmp_path / "direct")
    found = differences(from_xschem, direct)
    print(f"{len(direct)} vectors of {len(primitives)} cells, {len(found)} differ", flush=True)
    assert not found, "\n".join(found[:40])
