"""Matched structure check"""

import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from ..tech import GRID, LAYERS
from .layout import CheckError, Line, body_net, kit_devices, point_um, read_gds, read_netlist, region, um
from .layout import main as run_main

# Generators whose cells are matched structures, and the kind of each
KINDS = {"pair": "mos", "mirror": "mos"}


@dataclass
class Unit:
    """One finger: its device (None for a dummy), its row and its gate box."""
    device: str | None
    row: int
    box: db.Box


@dataclass
class Net:
    ident: int
    name: str
    shown: str


# MOS fingers
SOURCE = "S"
CONDUCTORS = ("poly", "licon", "tap", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
STACK = (("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li1"), ("li1", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3"), ("via3", "met4"))
METALS = ("li1", "met1", "met2", "met3", "met4")


def extract(layout, cell):
    """Gate fingers and their nets, named by the port labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
              for name in ("diff",) + CONDUCTORS}
    gate = layers["diff"] & layers["poly"]
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(layers["sd"], "sd")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": layers["sd"], "G": gate, "P": layers["poly"]})

    # connect the stack and the labels of every metal
    for lower, upper in STACK:
        l2n.connect(layers[lower])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[upper])
    for metal in METALS:
        pin = f"{metal}_pin"
        shapes = l2n.make_polygon_layer(layout.layer(*LAYERS[pin]), pin)
        labels = l2n.make_text_layer(layout.layer(*LAYERS[pin]), f"{pin}_text")
        l2n.connect(shapes)
        l2n.connect(shapes, layers[metal])
        l2n.connect(labels, layers[metal])
        l2n.connect(labels, shapes)
    l2n.extract_netlist()

    circuit = l2n.netlist().top_circuit()
    if circuit is None:
        raise CheckError("extraction found no circuit")
    boxes = {}
    for net in circuit.each_net():
        for ref in net.each_terminal():
            if ref.terminal_id() == db.DeviceClassMOS3Transistor.TERMINAL_G:
                shapes = db.Region()
                for found in l2n.shapes_of_terminal(ref).values():
                    shapes += found
                shapes.merge()
                boxes[ref.device().id()] = shapes
    fingers = []
    for device in circuit.each_device():
        shapes = boxes.get(device.id(), db.Region())
        box = shapes.bbox()
        if shapes.count() != 1 or not shapes.is_box():
            raise CheckError(f"gate near {point_um(box.left, box.bottom)} um is not one rectangle")
        # copy the nets out, because they die with l2n
        nets = []
        for terminal in (db.DeviceClassMOS3Transistor.TERMINAL_S, db.DeviceClassMOS3Transistor.TERMINAL_G,
                         db.DeviceClassMOS3Transistor.TERMINAL_D):
            net = device.net_for_terminal(terminal)
            nets.append(None if net is None else Net(net.cluster_id, net.name, net.expanded_name()))
        fingers.append((box, nets))
    return fingers


def mos_device(box, nets, body):
    """The drain net of a finger, or None for a dummy."""
    source, gate, drain = nets
    if None in nets:
        raise CheckError(f"finger at {point_um(box.left, box.bottom)} um has an open terminal")
    if source.ident == drain.ident or (source.name and source.name == drain.name) or gate.name == body:
        return None
    sides = [source.name, drain.name]
    if sides.count(SOURCE) != 1:
        named = ", ".join(net.shown for net in (source, drain))
        raise CheckError(f"finger at {point_um(box.left, box.bottom)} um lies between {named}, "
                         f"not between {SOURCE} and a drain")
    other = sides[1 - sides.index(SOURCE)]
    if not other:
        raise CheckError(f"finger at {point_um(box.left, box.bottom)} um has an unlabelled drain")
    return other


def netlist_fingers(subckt, body):
    """Active fingers of each drain net in the netlist."""
    counts = Counter()
    for instance in kit_devices(subckt):
        drain, gate, source, _ = instance.nets
        if drain == source or gate == body:
            continue
        if SOURCE not in (drain, source):
            raise CheckError(f"{instance.name} lies between {drain} and {source}, not {SOURCE} and a drain")
        counts[source if drain == SOURCE else drain] += 1
    return counts


def mos_units(layout, cell, subckt):
    """Fingers of a MOS structure, each under its drain net."""
    body = body_net(subckt)
    rows = sorted(region(layout, cell, "diff").each(), key=lambda row: (row.bbox().bottom, row.bbox().left))
    fingers = extract(layout, cell)
    if not fingers:
        raise CheckError("no devices found (no gate over diff)")
    units = []
    for box, nets in fingers:
        device = mos_device(box, nets, body)
        found = [index for index, row in enumerate(rows) if row.inside(box.center())]
        if len(found) != 1:
            raise CheckError(f"finger at {point_um(box.left, box.bottom)} um lies in no one diffusion row")
        units.append(Unit(device, found[0], box))

    # compare the fingers with the netlist
    drawn = Counter(unit.device for unit in units if unit.device is not None)
    listed = netlist_fingers(subckt, body)
    if drawn != listed:
        raise CheckError(f"layout fingers {dict(sorted(drawn.items()))} differ from "
                         f"netlist fingers {dict(sorted(listed.items()))}")
    return units


FINDERS = {"mos": mos_units}


def centroids(units):
    """Area-weighted gate centre of each device, exact, in nm."""
    sums = {}
    for unit in units:
        if unit.device is None:
            continue
        area = unit.box.width() * unit.box.height()
        x, y, total = sums.get(unit.device, (0, 0, 0))
        sums[unit.device] = (x + area * (unit.box.left + unit.box.right),
                             y + area * (unit.box.bottom + unit.box.top), total + area)
    return {device: (Fraction(x, 2 * total), Fraction(y, 2 * total))
            for device, (x, y, total) in sorted(sums.items())}


def row_order(units):
    """Units of each row from left to right."""
    rows = {}
    for unit in units:
        rows.setdefault(unit.row, []).append(unit)
    return {row: sorted(members, key=lambda unit: unit.box.left + unit.box.right)
            for row, members in sorted(rows.items())}


def exposed(units):
    """Fingers of each device with no gate one pitch away on a side."""
    counts = {device: 0 for device in sorted({unit.device for unit in units if unit.device is not None})}
    rows = row_order(units)
    steps = {row: [b.box.left + b.box.right - a.box.left - a.box.right
                   for a, b in zip(members, members[1:])] for row, members in rows.items()}
    every = [step for found in steps.values() for step in found]
    for row, members in rows.items():
        pitch = min(steps[row] or every or [None])
        centres = {unit.box.left + unit.box.right for unit in members}
        for unit in members:
            centre = unit.box.left + unit.box.right
            if unit.device is None:
                continue
            if pitch is None or centre - pitch not in centres or centre + pitch not in centres:
                counts[unit.device] += 1
    return counts


def end_dummies(units):
    """Dummies at the left and right end of each row."""
    ends = {}
    for row, members in row_order(units).items():
        sides = []
        for ordered in (members, members[::-1]):
            count = 0
            while count < len(ordered) and ordered[count].device is None:
                count += 1
            sides.append(count)
        ends[row] = tuple(sides)
    return ends


def judge(units):
    """Problems and measurements of one structure's units."""
    found = centroids(units)
    if not found:
        raise CheckError("no devices found")
    if len(found) < 2:
        raise CheckError(f"only one device ({next(iter(found))}); a matched structure needs two")
    problems = []

    # compare centroids, where one grid step apart already fails
    xs = [x for x, _ in found.values()]
    ys = [y for _, y in found.values()]
    dx, dy = max(xs) - min(xs), max(ys) - min(ys)
    if dx >= GRID or dy >= GRID:
        problems.append(f"centroids apart by dx {um(dx)} dy {um(dy)} um (limit under {um(GRID)} um)")

    # count exposed fingers
    edges = exposed(units)
    if len(set(edges.values())) > 1:
        problems.append("unequal exposed fingers " + ", ".join(f"{d} {n}" for d, n in edges.items()))

    # compare dummies at the row ends
    ends = end_dummies(units)
    for row, (left, right) in ends.items():
        if left != right:
            problems.append(f"row {row + 1} has {left} dummies at its left end and {right} at its right")

    measured = (f"{len(found)} devices in {len(ends)} row{'s' if len(ends) > 1 else ''}; centroids "
                + ", ".join(f"{device} {point_um(x, y)}" for device, (x, y) in found.items())
                + f" um, spread dx {um(dx)} dy {um(dy)} um; exposed fingers "
                + ", ".join(f"{device} {count}" for device, count in edges.items())
                + "; row end dummies " + ", ".join(f"{left}|{right}" for left, right in ends.values()))
    return problems, measured


def check(gds, netlist, kind="mos"):
    """One line for the matched structure of a cell."""
    if kind not in FINDERS:
        raise CheckError(f"unknown structure kind {kind!r}; known: {', '.join(FINDERS)}")
    layout, cell = read_gds(gds)
    subckt = read_netlist(netlist, cell.name)
    problems, measured = judge(FINDERS[kind](layout, cell, subckt))
    return [Line(not problems, f"{cell.name}: {'; '.join(problems + [measured])}")]


def main(argv=None):
    return run_main(argv, "python -m surebridge.checks.symmetry", check,
                    {generator: {"kind": kind} for generator, kind in KINDS.items()},
                    {"--kind": f"structure kind of a single cell: {', '.join(FINDERS)} (default mos)"})


if __name__ == "__main__":
    sys.exit(main())
