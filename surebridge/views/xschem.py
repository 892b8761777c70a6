"""xschem symbol writer"""

from pathlib import Path

from .spice import environment

COMMAND = "make symbols"
PIN_PITCH = 20
HALF_WIDTH = 60
STUB = 20


def include(name):
    """The symbol's spice_sym_def: an include of the cell's own netlist."""
    # xschem writes this line in place of an empty subcircuit. The path is found
    # at netlist time from the folder the symbol was read from, so the symbols of
    # a tree's xschem/ include the netlists of the same tree's build/netlist/,
    # as an absolute path that holds wherever the netlist is simulated.
    return (f"tcleval(.include [file normalize [file dirname [abs_sym_path {name}.sym]]"
            f"/../build/netlist/{name}.spice])")


def places(ports):
    """Pins of a symbol in port order, each with its end, edge and text place,
    and the box they stand on."""
    ports = list(ports)
    left_count = (len(ports) + 1) // 2
    rows = max(left_count, len(ports) - left_count)
    y1 = -PIN_PITCH * (rows // 2 + 1)
    y2 = y1 + PIN_PITCH * (rows + 1)
    pins = []
    for index, name in enumerate(ports):
        left = index < left_count
        row = index if left else index - left_count
        y = y1 + PIN_PITCH * (row + 1)
        if left:
            pins.append({"name": name, "x": -HALF_WIDTH - STUB, "edge": -HALF_WIDTH, "y": y,
                         "text_x": -HALF_WIDTH + 5, "flip": 0})
        else:
            pins.append({"name": name, "x": HALF_WIDTH + STUB, "edge": HALF_WIDTH, "y": y,
                         "text_x": HALF_WIDTH - 5, "flip": 1})
    box = {"x1": -HALF_WIDTH, "y1": y1, "x2": HALF_WIDTH, "y2": y2}
    return pins, box


def symbol(primitive):
    """An xschem symbol whose pins are the subcircuit's ports in order."""
    pins, box = places(primitive.ports)
    template = environment().get_template("symbol.sym.j2")
    return template.render(name=primitive.name, pins=pins, box=box, command=COMMAND,
                           include=include(primitive.name))


def pins(text):
    """Pin names of a symbol, in file order."""
    names = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            attrs = line[line.index("{") + 1:line.rindex("}")]
            for item in attrs.split():
                if item.startswith("name="):
                    names.append(item[5:])
    return names


def write(primitive, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(symbol(primitive))
