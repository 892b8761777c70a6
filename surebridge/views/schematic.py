"""xschem schematic writer for the blocks"""

from . import xschem

VERSION = "xschem version=3.4.5 file_version=1.2"
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
PORT_PITCH = 40
COLUMN_PITCH = 440
ROW_PITCH = 160
ROWS = 7
TITLE_SIZE = 0.4


class SchematicError(ValueError):
    """An instance line that does not match its primitive."""


def instance(primitive, line):
    """The instance name and the net of each port of one instance line."""
    words = line.split()
    if words[-1] != primitive.name or len(words) != len(primitive.ports) + 2:
        raise SchematicError(f"{line!r} is not an instance of {primitive.name} "
                             f"with ports {' '.join(primitive.ports)}")
    return words[0].lower(), dict(zip(primitive.ports, words[1:-1]))


def schematic(name, ports, groups, generated):
    """The .sch text of a block whose nets all join by label.

    ports: (name, direction) pairs, direction one of in, out and inout;
    groups: (title, [(primitive, instance line), ...]) pairs, each group in
    columns of ROWS instances, the groups left to right after the ports.
    """
    lines = [f"v {{{VERSION}", f"* {name}", f"* {generated}", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # ports
    lines.append(f"T {{ports}} 0 {-ROW_PITCH} 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}")
    for index, (port, direction) in enumerate(ports):
        if direction not in PORT_SYMBOLS:
            raise SchematicError(f"port {port}: direction {direction!r} is not one of {', '.join(PORT_SYMBOLS)}")
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} 0 {index * PORT_PITCH} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")

    # instances with a label on every pin
    labels = 0
    column = 1
    for title, members in groups:
        lines.append(f"T {{{title}}} {column * COLUMN_PITCH - xschem.HALF_WIDTH} {-ROW_PITCH} 0 0 "
                     f"{TITLE_SIZE} {TITLE_SIZE} {{}}")
        for index, (primitive, line) in enumerate(members):
            instance_name, nets = instance(primitive, line)
            x = (column + index // ROWS) * COLUMN_PITCH
            y = (index % ROWS) * ROW_PITCH
            lines.append(f"C {{{primitive.name}.sym}} {x} {y} 0 0 {{name={instance_name}}}")
            pins, _ = xschem.places(primitive.ports)
            for pin in pins:
                labels += 1
                lines.append(f"C {{lab_pin.sym}} {x + pin['x']} {y + pin['y']} 0 {pin['flip']} "
                             f"{{name=l{labels} lab={nets[pin['name']]}}}")
        column += (len(members) + ROWS - 1) // ROWS
    return "\n".join(lines) + "\n"
