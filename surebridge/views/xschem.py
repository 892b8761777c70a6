"""xschem symbol writer"""

from pathlib import Path

from .spice import environment

COMMAND = "make symbols"
PIN_PITCH = 20
HALF_WIDTH = 60
STUB = 20


def symbol(primitive):
    """An xschem symbol whose pins are the subcircuit's ports in order."""
    ports = list(primitive.ports)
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
    template = environment().get_template("symbol.sym.j2")
    return template.render(name=primitive.name, pins=pins, box=box, command=COMMAND)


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
