"""Ports of the subcircuit, symbol and layout"""

from surebridge.tech import LAYERS
from surebridge.views import spice, xschem

PIN_LAYERS = {name: spec for name, spec in LAYERS.items() if name.endswith("_pin")}


def parse_subckt(text, name):
    """Ports and device lines of the one subcircuit in a netlist."""
    heads = [index for index, line in enumerate(text.splitlines()) if line.lower().startswith(".subckt")]
    assert len(heads) == 1, f"expected one .subckt line, found {len(heads)}"
    lines = text.splitlines()[heads[0]:]
    head = lines[0].split()
    assert head[1] == name, f".subckt names {head[1]}, not {name}"

    # read the body up to .ends
    devices = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            assert words[1:] in ([], [name]), f"bad end line {line!r}"
            return head[2:], devices
        assert words[0][0] in "Xx", f"unparsed line {line!r}"
        model = max(index for index, word in enumerate(words) if "=" not in word)
        devices.append((words[0], words[1:model]))
    raise AssertionError(f"{name}: no .ends line")


def layout_labels(primitive):
    """Port texts on the pin layers of the top cell, and the pin shapes."""
    layout = primitive.drawing.layout
    top = layout.top_cell()
    labels = []
    shapes = {}
    for layer_name, (number, datatype) in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes[layer_name] = []
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((layer_name, shape.text_string, shape.text_pos))
            else:
                shapes[layer_name].append(shape.polygon)
    return labels, shapes


def test_pin_layers_are_datatype_16():
    assert PIN_LAYERS, "tech.LAYERS has no pin layers"
    for name, (number, datatype) in PIN_LAYERS.items():
        assert datatype == 16, f"{name} is {number}/{datatype}"


def test_symbol_pins_follow_subckt(primitive):
    ports, _ = parse_subckt(spice.subckt(primitive), primitive.name)
    pins = xschem.pins(xschem.symbol(primitive))
    assert ports, f"{primitive.name} has no ports"
    assert len(set(ports)) == len(ports), f"repeated port in {ports}"
    assert pins == ports


def test_layout_labels_match_subckt(primitive):
    ports, _ = parse_subckt(spice.subckt(primitive), primitive.name)
    labels, _ = layout_labels(primitive)
    assert {text for _, text, _ in labels} == set(ports)


def test_labels_sit_on_pin_shapes(primitive):
    labels, shapes = layout_labels(primitive)
    assert labels, f"{primitive.name} has no port labels"
    for layer_name, text, point in labels:
        assert any(polygon.inside(point) for polygon in shapes[layer_name]), \
            f"label {text} at {point} on {layer_name} lies on no pin shape"


def test_device_nets_are_ports(primitive):
    ports, devices = parse_subckt(spice.subckt(primitive), primitive.name)
    assert len(devices) == len(primitive.devices)
    if primitive.family in ("mos", "mos_ring"):
        assert devices, f"{primitive.name} lists no fingers"
    # a string's series nodes are inner nets, each joining two segments
    joins = {}
    for device, nets in devices:
        for net in set(nets) - set(ports):
            joins.setdefault(net, []).append(device)
    for net, users in joins.items():
        assert primitive.family == "rstring", f"{users} connect to inner net {net}"
        assert len(users) == 2, f"inner net {net} joins {users}"
