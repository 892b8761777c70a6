"""Edge pin check"""

import sys

from .layout import CheckError, Line, point_um, read_gds, read_netlist, texts
from .layout import main as run_main
from ..tech import LAYERS

# every generator's cells are reached from outside on met2
GENERATORS = ("mos", "mos_ring", "pair", "mirror", "chopper", "rstring", "mim")
SIDES = ("left", "right", "bottom", "top")


def pin_shapes(layout, cell):
    """Boxes of the met2 pin layer."""
    index = layout.find_layer(*LAYERS["met2_pin"])
    if index is None:
        return []
    boxes = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            boxes.append(shape.bbox())
    return boxes


def edges_touched(box, frame):
    return [side for side, touched in zip(SIDES, (box.left == frame.left, box.right == frame.right,
                                                  box.bottom == frame.bottom, box.top == frame.top)) if touched]


def check(gds, netlist):
    """One line for a cell: every port has a labelled met2 pin shape on the cell's edge."""
    layout, cell = read_gds(gds)
    subckt = read_netlist(netlist, cell.name)
    if not subckt.ports:
        raise CheckError(f"subcircuit {subckt.name} has no ports")
    frame = cell.bbox()
    boxes = pin_shapes(layout, cell)
    labels = texts(layout, cell, "met2_pin")

    # find each port's labelled pin shapes and the edges they reach
    problems, found = [], []
    for port in subckt.ports:
        shapes = [box for box in boxes if any(text == port and box.contains(point) for text, point in labels)]
        sides = sorted({side for box in shapes for side in edges_touched(box, frame)}, key=SIDES.index)
        if not shapes:
            problems.append(f"{port} has no labelled met2 pin shape")
        elif not sides:
            box = shapes[0]
            problems.append(f"{port}'s met2 pin at {point_um(box.left, box.bottom)} um reaches no edge of the cell")
        found.append(f"{port} {'+'.join(sides) or 'none'}")

    # refuse labels of no port
    stray = sorted({text for text, _ in labels} - set(subckt.ports))
    if stray:
        problems.append(f"met2 pin labels of no port: {', '.join(stray)}")
    measured = "met2 pins at the edge: " + ", ".join(found)
    return [Line(not problems, f"{cell.name}: {'; '.join(problems + [measured])}")]


def main(argv=None):
    return run_main(argv, "python -m surebridge.checks.pins", check, {generator: {} for generator in GENERATORS})


if __name__ == "__main__":
    sys.exit(main())
