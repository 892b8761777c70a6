"""Matched structure check"""

import re
import sys
from collections import Counter
from collections.abc import Callable
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from ..tech import GRID
from .layout import (CheckError, Line, body_net, copy_net, kit_devices, owners, point_um, read_gds, read_netlist,
                     region, resistor_bodies, stack, subckt_kind, top_circuit, um)
from .layout import main as run_main

# Generators whose cells are matched structures, and the kind of each
KINDS = {"pair": "mos", "mirror": "mos", "rstring": "res", "mim": "mim"}


@dataclass
class Unit:
    """One finger, segment or capacitor unit: its device (None for a dummy),
    its row, its box, and for a finger its source, gate and drain nets."""
    device: str | None
    row: int
    box: db.Box
    nets: tuple = ()


SOURCE = "S"

# Gate net of each drain in a pair, and the input, outputs and most outputs
# of a mirror, whose fingers all take the input's gate
PAIR_GATES = {"DA": "G1", "DB": "G2"}
MIRROR_INPUT = "DIN"
MIRROR_OUTPUT = "DOUT"
MIRROR_LEGS = 4

# Wrong gates named one by one in a line; the rest are counted
SHOWN_GATES = 4


def boxes_of(shapes, what):
    """Each polygon of a region as a box; any other shape is an error."""
    boxes = []
    for polygon in shapes.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"{what} near {point_um(box.left, box.bottom)} um is not one rectangle")
        boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def row_index(rows, box, what):
    """Index of the one row polygon that holds a box's centre."""
    found = [index for index, row in enumerate(rows) if row.inside(box.center())]
    if len(found) != 1:
        raise CheckError(f"{what} at {point_um(box.left, box.bottom)} um lies in no one row")
    return found[0]


# MOS fingers
def extract(layout, cell):
    """Gate fingers and their nets, named by the port labels."""
    l2n, layers = stack(layout, cell)
    gate = layers["diff"] & layers["poly"]
    l2n.register(gate, "gate")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": layers["sd"], "G": gate, "P": layers["heads"]})
    l2n.extract_netlist()

    circuit = top_circuit(l2n)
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
        nets = [copy_net(device.net_for_terminal(terminal))
                for terminal in (db.DeviceClassMOS3Transistor.TERMINAL_S, db.DeviceClassMOS3Transistor.TERMINAL_G,
                                 db.DeviceClassMOS3Transistor.TERMINAL_D)]
        fingers.append((box, nets))
    return fingers


def mos_device(box, nets):
    """The drain net of a finger, or None for a dummy: a finger whose source
    and drain are one net, whatever its gate."""
    source, gate, drain = nets
    if None in nets:
        raise CheckError(f"finger at {point_um(box.left, box.bottom)} um has an open terminal")
    if source.ident == drain.ident or (source.name and source.name == drain.name):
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


def netlist_fingers(subckt):
    """Active fingers of each drain net in the netlist."""
    counts = Counter()
    for instance in kit_devices(subckt, "mos"):
        drain, _, source, _ = instance.nets
        if drain == source:
            continue
        if SOURCE not in (drain, source):
            raise CheckError(f"{instance.name} lies between {drain} and {source}, not {SOURCE} and a drain")
        counts[source if drain == SOURCE else drain] += 1
    return counts


def same_counts(units, listed, noun):
    """Units a device in the layout must equal the netlist's."""
    drawn = Counter(unit.device for unit in units if unit.device is not None)
    if drawn != listed:
        raise CheckError(f"layout {noun} {dict(sorted(drawn.items()))} differ from "
                         f"netlist {noun} {dict(sorted(listed.items()))}")


def mos_units(layout, cell, subckt):
    """Fingers of a MOS structure, each under its drain net."""
    listed = netlist_fingers(subckt)
    rows = sorted(region(layout, cell, "diff").each(), key=lambda row: (row.bbox().bottom, row.bbox().left))
    fingers = extract(layout, cell)
    if not fingers:
        raise CheckError("no devices found (no gate over diff)")
    units = []
    for box, nets in fingers:
        device = mos_device(box, nets)
        units.append(Unit(device, row_index(rows, box, "finger"), box, tuple(nets)))

    # compare the fingers with the netlist
    same_counts(units, listed, "fingers")
    return units


def gate_rules(subckt, body):
    """The structure of a fet cell, pair or mirror, and the gate net that
    each drain's fingers take, from the cell's ports.

    The rules come from the kind of structure and not from the netlist,
    which is written from the same row as the layout and agrees with it.
    """
    ports = set(subckt.ports)
    if ports == set(PAIR_GATES) | set(PAIR_GATES.values()) | {SOURCE, body}:
        return "pair", dict(PAIR_GATES)

    # a mirror's outputs are DOUT alone, or DOUT1 up to DOUT4 from 1
    outputs = sorted(ports - {MIRROR_INPUT, SOURCE, body})
    numbered = [f"{MIRROR_OUTPUT}{index}" for index in range(1, len(outputs) + 1)]
    if ({MIRROR_INPUT, SOURCE} <= ports and 1 <= len(outputs) <= MIRROR_LEGS
            and outputs in ([MIRROR_OUTPUT], numbered)):
        return "mirror", {drain: MIRROR_INPUT for drain in [MIRROR_INPUT] + outputs}
    raise CheckError(f"ports {' '.join(subckt.ports)} fit neither a pair ({' '.join(PAIR_GATES)} "
                     f"{' '.join(PAIR_GATES.values())} {SOURCE} {body}) nor a mirror ({MIRROR_INPUT}, "
                     f"{MIRROR_OUTPUT} or {MIRROR_OUTPUT}1 to {MIRROR_OUTPUT}{MIRROR_LEGS}, {SOURCE}, {body})")


def gate_counts(counts):
    """Gate nets, each with its finger count where the fingers are split."""
    if len(counts) == 1:
        return next(iter(counts))
    return " and ".join(f"{net} ({count})" for net, count in sorted(counts.items()))


def gate_wiring(units, subckt):
    """Every active finger's gate against its drain's rule, and every dummy's
    gate on the body net."""
    body = body_net(subckt, "mos")
    structure, rules = gate_rules(subckt, body)
    wrong = []
    gates = {drain: Counter() for drain in rules}
    dummies = Counter()

    # judge the fingers row by row, from the left
    for unit in sorted(units, key=lambda unit: (unit.row, unit.box.left)):
        source, gate, drain = unit.nets
        where = f"finger at {point_um(unit.box.left, unit.box.bottom)} um"
        if unit.device is None:
            dummies[gate.shown] += 1
            if gate.name != body:
                wrong.append(f"dummy {where} from {source.shown} to {drain.shown} has its gate on "
                             f"{gate.shown}, not on the body net {body}")
            continue
        if unit.device not in rules:
            wrong.append(f"{where} from {SOURCE} to {unit.device} drains into no {structure} drain "
                         f"({', '.join(rules)})")
            continue
        gates[unit.device][gate.shown] += 1
        if gate.name != rules[unit.device]:
            wrong.append(f"{where} from {SOURCE} to {unit.device} has its gate on {gate.shown}, "
                         f"not {rules[unit.device]}")

    # name the first wrong gates and count the rest
    problems = wrong[:SHOWN_GATES]
    if len(wrong) > SHOWN_GATES:
        problems.append(f"and {len(wrong) - SHOWN_GATES} more fingers with a wrong gate")
    drawn = ", ".join(f"{drain} on {gate_counts(counts)}" for drain, counts in gates.items() if counts)
    count = sum(dummies.values())
    plural = "s" if count != 1 else ""
    held = f"{count} dummy gate{plural} on {gate_counts(dummies)}" if dummies else "no dummy gates"
    return problems, f"gates: {drawn}; {held}"


# Resistor segments
PORT = re.compile(r"(R\d+)(A|B|T\d+)$")


def resistors(edges, body, where):
    """The resistor of each segment, from the ports that its chain reaches.

    edges maps each live segment onto the nets at its two heads, each a
    (key, name) pair with an empty name for an unlabelled series node.
    """
    parent = {}

    def root(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    for first, second in edges.values():
        parent[root(first[0])] = root(second[0])
    chains = {}
    for segment, (first, second) in edges.items():
        chains.setdefault(root(first[0]), []).append(segment)

    # name each chain by its ports and walk it from end to end
    owned = {}
    for members in chains.values():
        names = {}
        degree = Counter()
        for segment in members:
            for key, name in edges[segment]:
                names[key] = name
                degree[key] += 1
        labelled = sorted({name for name in names.values() if name})
        what = f"{where}: a chain of {len(members)} segments"
        if body in labelled:
            raise CheckError(f"{what} reaches the body net {body}")
        owners = sorted({PORT.match(name).group(1) for name in labelled if PORT.match(name)})
        if len(owners) != 1:
            raise CheckError(f"{what} reaches {', '.join(labelled) or 'no port'}, not the ports of one resistor")
        resistor = owners[0]
        ends = {end: [key for key, name in names.items() if name == f"{resistor}{end}"] for end in "AB"}
        for end, keys in ends.items():
            if not keys:
                raise CheckError(f"{what} of {resistor} has no {resistor}{end} end")
        inner = [key for key in names if key not in ends["A"] + ends["B"]]
        if (len(members) != len(names) - 1 or any(degree[key] != 1 for key in ends["A"] + ends["B"])
                or any(degree[key] != 2 for key in inner)):
            raise CheckError(f"{where}: {resistor} is not one series chain from {resistor}A to {resistor}B")
        owned.update({segment: resistor for segment in members})
    return owned


def netlist_segments(subckt, body):
    """Live segments of each resistor in the netlist."""
    edges = {}
    for instance in kit_devices(subckt, "res"):
        first, second, _ = instance.nets
        if first == second:
            if first != body:
                raise CheckError(f"{instance.name} has both ends on {first}, not on the body net {body}")
            continue
        edges[instance.name] = ((first, first), (second, second))
    return Counter(resistors(edges, body, "netlist").values())


def resistor_units(layout, cell, subckt):
    """Segments of a resistor string, each under its resistor R1, R2, ..."""
    body = body_net(subckt, "res")
    bodies = boxes_of(resistor_bodies(layout, cell), "resistor body")
    if not bodies:
        raise CheckError("no devices found (no poly under poly_res and urpm)")
    rows = sorted(region(layout, cell, "urpm").each(), key=lambda row: (row.bbox().bottom, row.bbox().left))
    heads = region(layout, cell, "poly") - region(layout, cell, "poly_res")
    l2n, layers = stack(layout, cell)
    l2n.extract_netlist()
    nets = owners(l2n, top_circuit(l2n), layers["heads"], heads)

    # pair each body with the nets of its two heads
    units = []
    edges = {}
    for index, box in enumerate(bodies):
        where = f"segment at {point_um(box.left, box.bottom)} um"
        pieces = list(heads.interacting(db.Region(box)).each())
        if len(pieces) != 2:
            raise CheckError(f"{where} has {len(pieces)} poly heads, not 2")
        ends = [nets.get(piece.bbox()) for piece in pieces]
        if None in ends:
            raise CheckError(f"{where} has a head on no net")
        first, second = ends
        row = row_index(rows, box, "segment")
        if first.ident == second.ident or (first.name and first.name == second.name):
            if first.name != body:
                raise CheckError(f"{where} has both heads on {first.shown}, not on the body net {body}")
            units.append(Unit(None, row, box))
            continue
        edges[index] = tuple((net.name or f"#{net.ident}", net.name) for net in ends)
        units.append(Unit(index, row, box))
    owned = resistors(edges, body, "layout")
    for unit in units:
        if unit.device is not None:
            unit.device = owned[unit.device]

    # compare the segments with the netlist
    same_counts(units, netlist_segments(subckt, body), "segments")
    return units


# MIM capacitor units
def groups(values, tolerance):
    """Index of the group of each value, groups apart by more than tolerance."""
    index = {}
    group, last = -1, None
    for value in sorted(set(values)):
        if last is None or value - last > tolerance:
            group += 1
        index[value] = group
        last = value
    return index


def mim_units(layout, cell, subckt):
    """Capacitor units of a MIM array, each under its top-plate net."""
    tops = Counter()
    dummies = set()
    for instance in kit_devices(subckt, "mim"):
        top, bottom = instance.nets
        if top == bottom:
            dummies.add(top)
        else:
            tops[top] += 1
    capm = region(layout, cell, "capm")
    plates = boxes_of(capm, "capm")
    if not plates:
        raise CheckError("no devices found (no capm)")
    l2n, layers = stack(layout, cell)
    l2n.extract_netlist()
    nets = owners(l2n, top_circuit(l2n), layers["capm"], capm)

    # name each unit by its top plate's label
    rows = groups([box.center().y for box in plates], min(box.height() for box in plates) // 2)
    units = []
    for box in plates:
        where = f"capm at {point_um(box.left, box.bottom)} um"
        net = nets.get(box)
        if net is None or not net.name:
            raise CheckError(f"{where} has an unlabelled top plate")
        if net.name in dummies:
            device = None
        elif net.name in tops:
            device = net.name
        else:
            raise CheckError(f"{where} has its top plate on {net.name}, the top of no capacitor in the netlist")
        units.append(Unit(device, rows[box.center().y], box))

    # compare the units with the netlist
    same_counts(units, tops, "units")
    return units


def centroids(units):
    """Area-weighted centre of each device's units, exact, in nm."""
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
    """Units of each device with no unit one pitch away on a side."""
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


def row_dummies(units, noun):
    """Equal exposed units for every device, and dummies at both row ends."""
    problems = []
    edges = exposed(units)
    if len(set(edges.values())) > 1:
        problems.append(f"unequal exposed {noun} " + ", ".join(f"{d} {n}" for d, n in edges.items()))
    ends = end_dummies(units)
    for row, (left, right) in ends.items():
        if left != right:
            problems.append(f"row {row + 1} has {left} dummies at its left end and {right} at its right")
    measured = (f"exposed {noun} " + ", ".join(f"{device} {count}" for device, count in edges.items())
                + "; row end dummies " + ", ".join(f"{left}|{right}" for left, right in ends.values()))
    return problems, measured


def ring_dummies(units, noun):
    """A full grid whose every edge place holds a dummy."""
    columns = groups([unit.box.center().x for unit in units], min(unit.box.width() for unit in units) // 2)
    rows = groups([unit.box.center().y for unit in units], min(unit.box.height() for unit in units) // 2)
    places = {}
    for unit in units:
        places.setdefault((rows[unit.box.center().y], columns[unit.box.center().x]), []).append(unit)
    last_row, last_column = max(rows.values()), max(columns.values())
    every = [(row, column) for row in range(last_row + 1) for column in range(last_column + 1)]
    edge = [(row, column) for row, column in every if row in (0, last_row) or column in (0, last_column)]

    # find empty, crowded and live edge places
    problems = []
    empty = [place for place in every if place not in places]
    crowded = [place for place in every if len(places.get(place, [])) > 1]
    live = [(place, unit.device) for place in edge for unit in places.get(place, []) if unit.device is not None]
    for found, what in ((empty, f"no {noun}"), (crowded, f"overlapping {noun}")):
        if found:
            problems.append(f"{what} at (row, column) " + ", ".join(f"({r + 1}, {c + 1})" for r, c in found))
    if live:
        problems.append("capacitor units on the array edge: "
                        + ", ".join(f"{device} at ({r + 1}, {c + 1})" for (r, c), device in live))
    ring = sum(1 for place in edge if len(places.get(place, [])) == 1 and places[place][0].device is None)
    return problems, f"grid {last_row + 1} x {last_column + 1}; dummy ring {ring} of {len(edge)} edge places"


@dataclass(frozen=True)
class Kind:
    """How a kind's units are found, named, and ringed with dummies, the
    fewest devices that a structure of the kind holds, and how its units'
    wiring is judged, if at all."""
    find: Callable
    noun: str
    dummies: Callable
    least: int
    wiring: Callable | None = None


# A fet pair or mirror and a MIM array always hold two devices or more, but
# a resistor string of one resistor (a nulling resistor) is legal.
FINDERS = {
    "mos": Kind(mos_units, "fingers", row_dummies, 2, gate_wiring),
    "res": Kind(resistor_units, "segments", row_dummies, 1),
    "mim": Kind(mim_units, "units", ring_dummies, 2),
}


def judge(units, kind):
    """Problems and measurements of one structure's units.

    Two devices or more are judged on their centroids against each other, a
    lone device on its centroid against the centre of every unit, dummies
    included.
    """
    found = centroids(units)
    if not found:
        raise CheckError("no devices found")
    if len(found) < kind.least:
        raise CheckError(f"only one device ({next(iter(found))}); a matched structure of {kind.noun} "
                         f"needs {kind.least}")
    problems = []
    shown = ", ".join(f"{device} {point_um(x, y)}" for device, (x, y) in found.items())
    points = list(found.values())
    if len(found) == 1:
        centre = centroids([Unit("all", unit.row, unit.box) for unit in units])["all"]
        points.append(centre)
        shown += f" um against the centre of every unit {point_um(*centre)}"

    # compare centroids, where one grid step apart already fails
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    dx, dy = max(xs) - min(xs), max(ys) - min(ys)
    if dx >= GRID or dy >= GRID:
        what = "centroid and centre" if len(found) == 1 else "centroids"
        problems.append(f"{what} apart by dx {um(dx)} dy {um(dy)} um (limit under {um(GRID)} um)")

    # check the dummies of the kind
    more, dummies = kind.dummies(units, kind.noun)
    problems += more

    rows = len({unit.row for unit in units})
    plural = "s" if len(found) > 1 else ""
    measured = (f"{len(found)} device{plural} in {rows} row{'s' if rows > 1 else ''}; centroid{plural} "
                f"{shown} um, spread dx {um(dx)} dy {um(dy)} um; {dummies}")
    return problems, measured


def check(gds, netlist, kind=None):
    """One line for the matched structure of a cell; kind defaults to the netlist's."""
    if kind is not None and kind not in FINDERS:
        raise CheckError(f"unknown structure kind {kind!r}; known: {', '.join(FINDERS)}")
    layout, cell = read_gds(gds)
    subckt = read_netlist(netlist, cell.name)
    kind = FINDERS[kind or subckt_kind(subckt)]
    units = kind.find(layout, cell, subckt)
    problems, measured = judge(units, kind)

    # judge the wiring of the kind
    if kind.wiring is not None:
        more, wired = kind.wiring(units, subckt)
        problems += more
        measured += f"; {wired}"
    return [Line(not problems, f"{cell.name}: {'; '.join(problems + [measured])}")]


def main(argv=None):
    return run_main(argv, "python -m surebridge.checks.symmetry", check,
                    {generator: {"kind": kind} for generator, kind in KINDS.items()},
                    {"--kind": f"structure kind of a single cell: {', '.join(FINDERS)} (default: the netlist's)"})


if __name__ == "__main__":
    sys.exit(main())
