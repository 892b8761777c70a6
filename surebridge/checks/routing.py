"""Nets of a block's own routing, read back from its GDS"""

import klayout.db as db

from ..tech import LAYERS
from .layout import CheckError, read_top

# the block's own conductors above the cells' pins, joined through their cuts
ROUTING = ("met2", "via2", "met3", "via3", "met4")
STACK = (("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"))
LABELLED = ("met2", "met3", "met4")


def read(path):
    """The top cell's routing with each subcell's met2 pins, as one flat cell;
    the pins as (subcell, transformation, port, box) and the top cell's port
    labels as (text, metal, point)."""
    layout, top = read_top(path)
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell(top.name)
    for name in ROUTING:
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            cell.shapes(flat.layer(*LAYERS[name])).insert(top.shapes(index))

    # each subcell's labelled pins, placed
    pins = []
    met2 = cell.shapes(flat.layer(*LAYERS["met2"]))
    pin_layer = layout.find_layer(*LAYERS["met2_pin"])
    for instance in top.each_inst():
        sub = instance.cell
        shapes = list(sub.shapes(pin_layer).each()) if pin_layer is not None else []
        texts = [(shape.text_string, shape.text_pos) for shape in shapes if shape.is_text()]
        for shape in shapes:
            if shape.is_text():
                continue
            box = shape.bbox()
            ports = {text for text, point in texts if box.contains(point)}
            if len(ports) != 1:
                raise CheckError(f"{sub.name}: the met2 pin at {box} carries {len(ports)} labels")
            placed = box.transformed(instance.trans)
            met2.insert(placed)
            pins.append((sub.name, instance.trans, ports.pop(), placed))

    labels = []
    for metal in LABELLED:
        index = layout.find_layer(*LAYERS[f"{metal}_pin"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal, shape.text_pos))
    return flat, cell, pins, labels


def extract(path):
    """The routing's connectivity, its layers, and the read pins and labels."""
    flat, cell, pins, labels = read(path)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {name: l2n.make_polygon_layer(flat.layer(*LAYERS[name]), name) for name in ROUTING}
    for lower, upper in STACK:
        l2n.connect(layers[lower])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    def probe(metal, point):
        net = l2n.probe_net(layers[metal], point)
        return None if net is None else net.cluster_id

    return probe, pins, labels


def nets(path):
    """The routed net of every subcell pin and top-cell label, by connectivity."""
    probe, pins, labels = extract(path)
    found_pins = [(sub, trans, port, probe("met2", box.center())) for sub, trans, port, box in pins]
    found_labels = [(text, metal, probe(metal, point)) for text, metal, point in labels]
    return found_pins, found_labels


def joined_to(path, metal, point):
    """The subcell pins that the routing joins to a point on a metal, as
    (subcell, transformation, port); none where the point lies on no routing."""
    probe, pins, _ = extract(path)
    cluster = probe(metal, point)
    if cluster is None:
        return []
    return [(sub, trans, port) for sub, trans, port, box in pins if probe("met2", box.center()) == cluster]


def check(path, parts, connections):
    """Problems of a block's routing: pins of one net that it leaves apart,
    pins of two nets that it joins, and port labels off their nets. parts
    maps each instance's (subcell, transformation) to its part's name, and
    connections each part's ports to their nets."""
    pins, labels = nets(path)
    problems = []
    nets_on, pieces = {}, {}
    for sub, trans, port, cluster in pins:
        part = parts.get((sub, str(trans)))
        if part is None:
            problems.append(f"an instance of {sub} at {trans} is no part of the block")
            continue
        net = connections[part][port]
        if cluster is None:
            problems.append(f"{part}.{port} ({net}) lies on no routing")
            continue
        nets_on.setdefault(cluster, set()).add(net)
        pieces.setdefault(net, set()).add(cluster)
    for net, found in sorted(pieces.items()):
        if len(found) > 1:
            problems.append(f"{net} is routed in {len(found)} pieces")
    for found in nets_on.values():
        if len(found) > 1:
            problems.append(f"one routed net joins {', '.join(sorted(found))}")
    for text, metal, cluster in labels:
        if cluster is None:
            problems.append(f"the label {text} lies on no {metal}")
        elif cluster not in pieces.get(text, set()):
            problems.append(f"the label {text} lies on {metal} of another net")
    return problems
