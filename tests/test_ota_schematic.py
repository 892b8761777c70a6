"""The OTA's committed xschem schematic against its Python netlist"""

import pytest

from surebridge.blocks import ota
from surebridge.views import spice

from test_xschem import includes, library, netlist, simulate

# unity-gain follower at mid-supply, the bias current from its own source
FOLLOWER = [
    "Vdd vdd 0 1.8",
    "Vbs vbs 0 1.8",
    "Ib vbs ibias 1u",
    "Vin inp 0 0.9",
    "Xdut vdd 0 inp out out ibias sb_ota",
    "Cl out 0 5p",
    "Rl out mid 100k",
    "Vm mid 0 0.9",
]
VOLTAGE_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-12


def block_instances(text, name):
    """Ports and instances of one subcircuit of a netlist, each instance as
    (name, cell, nets) in lower case; any other line of its body fails."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    assert len(heads) == 1, f"expected one .subckt {name} line, found {len(heads)}\n{text}"
    ports = lines[heads[0]].split()[2:]
    found = set()
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return ports, found
        assert words[0][0] in "Xx" and "=" not in line, f"unparsed line {line!r}"
        found.add((words[0].lower(), words[-1].lower(), tuple(word.lower() for word in words[1:-1])))
    raise AssertionError(f"{name}: no .ends line\n{text}")


@pytest.fixture(scope="module")
def parts():
    return ota.load()


@pytest.fixture(scope="module")
def netlists(parts, tmp_path_factory):
    """xschem's netlist of the committed schematic as a subcircuit, and the
    Python netlist, with the folder the xschem netlist's cells are built in."""
    root = tmp_path_factory.mktemp("ota_schematic")
    folder = library(ota.ROOT, root / "tree")
    cell_folder = root / "tree" / "build" / "netlist"
    for primitive, _ in ota.instances(parts):
        spice.write(primitive, cell_folder / f"{primitive.name}.spice")
    work = root / "work"
    work.mkdir()
    text = netlist(folder / f"{ota.NAME}.sch", folder, work, subckt=True)
    return text, ota.netlist(parts), cell_folder


def test_committed_schematic_is_current(parts):
    path = ota.ROOT / "xschem" / f"{ota.NAME}.sch"
    assert path.is_file(), f"no committed schematic {path.name}; run make update-schematics"
    assert path.read_text() == ota.schematic(parts), f"{path.name} differs from the generator"


def test_xschem_netlist_has_the_python_instances(netlists):
    text, python_text, cell_folder = netlists
    ports, from_xschem = block_instances(text, ota.NAME)
    _, from_python = block_instances(python_text, ota.NAME)
    print("xschem:", *sorted(from_xschem), sep="\n  ", flush=True)
    print("python:", *sorted(from_python), sep="\n  ", flush=True)
    assert ports == list(ota.PORTS)
    assert from_xschem == from_python, (f"only in xschem: {sorted(from_xschem - from_python)}\n"
                                        f"only in python: {sorted(from_python - from_xschem)}")

    # each cell's own netlist, and no subcircuit of xschem's own
    cells = {cell for _, cell, _ in from_python}
    assert sorted(includes(text)) == sorted(str(cell_folder / f"{cell}.spice") for cell in cells), text
    heads = [line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [ota.NAME], f"subcircuits other than {ota.NAME}: {heads}"
    for line in text.splitlines():
        words = line.split()
        assert not words or words[0].startswith("*") or words[0][0] in "Xx" or \
            words[0].lower() in (".subckt", ".ends", ".include", ".end"), f"unparsed line {line!r}"


def test_follower_operating_point_matches(netlists, tmp_path):
    text, python_text, _ = netlists
    body = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    points = {"xschem": simulate(body + FOLLOWER, tmp_path / "xschem"),
              "python": simulate(python_text.splitlines() + FOLLOWER, tmp_path / "python")}
    for source, values in points.items():
        print(f"{source}: v(out) = {values['out']:.12g} V, VDD current = {-values['vdd#branch']:.12g} A", flush=True)
    assert abs(points["xschem"]["out"] - points["python"]["out"]) <= VOLTAGE_TOLERANCE
    assert abs(points["xschem"]["vdd#branch"] - points["python"]["vdd#branch"]) <= CURRENT_TOLERANCE
