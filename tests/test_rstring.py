"""Resistor strings: sizes, ports, devices and centroids"""

from fractions import Fraction

import klayout.db as db
import pytest

from surebridge.primitives import ParameterError
from surebridge.primitives.rstring import HEAD, SLOTS, rstring
from surebridge.tech import LAYERS
from surebridge.views import spice

from test_ports import parse_subckt

REFUSED = [
    pytest.param({"w": 0.5, "l": 6.8, "segments": [2, 2]}, ["w = 0.5", "rpm.1b to rpm.1f"], id="w_not_a_kit_width"),
    pytest.param({"w": 0.3525, "l": 6.8, "segments": [2, 2]}, ["w = 0.3525", "5 nm grid"], id="w_off_grid"),
    pytest.param({"w": 0.35, "l": 0.505, "segments": [2, 2]}, ["l = 0.505", "below 0.51 um", "P+ poly.1a"],
                 id="l_below_magic_body"),
    pytest.param({"w": 0.35, "l": 6.8025, "segments": [2, 2]}, ["l = 6.8025", "5 nm grid"], id="l_off_grid"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [2, 0]}, ["segments = 0", "outside 1"], id="no_segments"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [2, 1.5]}, ["segments", "whole number"],
                 id="segments_fraction"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": []}, ["segments must list"], id="no_resistors"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": 4}, ["segments must list"], id="segments_not_a_list"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [1, 3]}, ["segments = [1, 3]", "common centroid"],
                 id="two_odd_counts"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [2, 1, 2, 5]}, ["resistors [2, 4]", "common centroid"],
                 id="odd_counts_of_four"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [2, 2], "dummies": 0}, ["dummies = 0", "outside 1"],
                 id="no_dummies"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [1, 2], "taps": [[1, 1]]}, ["taps", "R1 has 1 segments"],
                 id="tap_past_the_end"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [1, 2], "taps": [[3, 1]]}, ["taps", "resistor 3"],
                 id="tap_on_no_resistor"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [1, 2], "taps": [2]}, ["taps", "[resistor, segment]"],
                 id="tap_not_a_pair"),
    pytest.param({"w": 0.35, "l": 6.8, "segments": [1, 2], "taps": 2}, ["taps", "[resistor, segment]"],
                 id="taps_not_a_list"),
]

# cells drawn here: the two signed-off ones and one of each other width
DRAWN = [
    pytest.param({"w": 0.35, "l": 6.8, "segments": [2, 20, 2, 20]}, id="diffamp_array"),
    pytest.param({"w": 0.69, "l": 4.0, "segments": [1, 2], "taps": [[2, 1]]}, id="divider"),
    pytest.param({"w": 1.41, "l": 2.0, "segments": [3, 4], "taps": [[1, 1], [2, 3]], "dummies": 2},
                 id="w1p41_odd_middle"),
    pytest.param({"w": 2.85, "l": 0.51, "segments": [2]}, id="w2p85_single"),
    pytest.param({"w": 5.73, "l": 1.0, "segments": [2, 2, 2]}, id="w5p73_three"),
]


def test_refused_kit():
    with pytest.raises(ValueError, match="nokit"):
        rstring(0.35, 6.8, [2, 2], kit="nokit")


@pytest.mark.parametrize("params, words", REFUSED)
def test_refused_parameters(params, words):
    with pytest.raises(ParameterError) as caught:
        rstring(**params)
    for word in words:
        assert word in str(caught.value), f"{word!r} missing from {caught.value}"


def test_names_follow_the_parameters():
    assert rstring(0.35, 6.8, [2, 20, 2, 20]).name == "sb_rstring_w0p35_l6p8_s2_20_2_20_d1"
    assert rstring(0.69, 4.0, [1, 2], taps=[[2, 1]]).name == "sb_rstring_w0p69_l4_s1_2_t2x1_d1"
    assert rstring(1.41, 2.0, [3, 4], taps=[[2, 3], [1, 1]], dummies=2).name == \
        "sb_rstring_w1p41_l2_s3_4_t1x1_2x3_d2"


def test_port_order():
    primitive = rstring(1.41, 2.0, [3, 4], taps=[[2, 3], [1, 1]])
    assert primitive.ports == ["R1A", "R1B", "R2A", "R2B", "R1T1", "R2T3", "B"]


@pytest.mark.parametrize("params", DRAWN)
def test_one_device_a_segment(params):
    primitive = rstring(**params)
    ports, devices = parse_subckt(spice.subckt(primitive), primitive.name)
    dummies = params.get("dummies", 1)
    assert len(devices) == sum(params["segments"]) + 2 * dummies
    model = f"sky130_fd_pr__res_xhigh_po_{str(params['w']).replace('.', 'p')}"
    for device in primitive.devices:
        assert device.model == model
        assert device.params == {"w": params["w"], "l": params["l"]}
        assert device.nets[2] == "B"
    assert sum(1 for device in primitive.devices if device.nets == ("B", "B", "B")) == 2 * dummies

    # each resistor's segments chain from its A port to its B port
    for k, n in enumerate(params["segments"], 1):
        links = {}
        for device in primitive.devices:
            a, b, _ = device.nets
            if a.startswith(f"R{k}") and b.startswith(f"R{k}"):
                links.setdefault(a, []).append(b)
                links.setdefault(b, []).append(a)
        net, previous, steps = f"R{k}A", None, 0
        while net != f"R{k}B":
            following = [other for other in links[net] if other != previous]
            assert len(following) == 1, f"R{k} branches at {net}"
            previous, net = net, following[0]
            steps += 1
        assert steps == n
        assert all(len(others) <= 2 for others in links.values())


def layer_boxes(primitive, name):
    layout = primitive.drawing.layout
    index = layout.find_layer(*LAYERS[name])
    assert index is not None, f"{primitive.name} has no {name}"
    region = db.Region(primitive.drawing.cell.begin_shapes_rec(index))
    region.merge()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def segment_nets(primitive):
    """Nets at the two heads of every body, extracted from the drawing and
    named by the port labels."""
    layout = primitive.drawing.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, primitive.drawing.cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
              for name in ("poly", "poly_res", "licon", "tap", "li1", "mcon", "met1", "via", "met2")}
    heads = layers["poly"] - layers["poly_res"]
    l2n.register(heads, "heads")
    stack = [(heads, layers["licon"]), (layers["tap"], layers["licon"])]
    names = ["licon", "li1", "mcon", "met1", "via", "met2"]
    stack += [(layers[lower], layers[upper]) for lower, upper in zip(names, names[1:])]
    for lower, upper in stack:
        l2n.connect(lower)
        l2n.connect(upper)
        l2n.connect(lower, upper)
    for metal in ("met1", "met2"):
        pin = f"{metal}_pin"
        labels = l2n.make_text_layer(layout.layer(*LAYERS[pin]), f"{pin}_text")
        l2n.connect(labels, layers[metal])
    l2n.extract_netlist()

    segments = []
    for body in layer_boxes(primitive, "poly_res"):
        centre = body.center().x
        ends = []
        for y in (body.top + HEAD // 2, body.bottom - HEAD // 2):
            net = l2n.probe_net(heads, db.Point(centre, y))
            assert net is not None, f"head at x = {centre} nm, y = {y} nm is on no net"
            ends.append(net.name or f"#{net.cluster_id}")
        segments.append((body, tuple(ends)))
    return segments


def drawn_resistors(primitive):
    """Bodies of each resistor: joined through unlabelled nets, named by the
    A port that the chain reaches."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    segments = [(body, ends) for body, ends in segment_nets(primitive) if ends != ("B", "B")]
    for _, (a, b) in segments:
        assert "B" not in (a, b), "a live segment touches the ring"
        parent[root(a)] = root(b)
    groups = {}
    for body, (a, _) in segments:
        groups.setdefault(root(a), []).append(body)
    resistors = {}
    for key, bodies in groups.items():
        members = {net for net in parent if root(net) == key}
        named = sorted(net for net in members if net.endswith("A") and net.startswith("R"))
        assert len(named) == 1, f"a chain reaches A ports {named}"
        resistors[named[0][:-1]] = bodies
    return resistors


@pytest.mark.parametrize("params", DRAWN)
def test_resistors_share_one_centroid(params):
    primitive = rstring(**params)
    resistors = drawn_resistors(primitive)
    assert sorted(resistors) == [f"R{k}" for k in range(1, len(params["segments"]) + 1)]
    every = layer_boxes(primitive, "poly_res")
    row_x = Fraction(every[0].left + every[-1].right, 2)
    for name, bodies in sorted(resistors.items()):
        assert len(bodies) == params["segments"][int(name[1:]) - 1]
        x = Fraction(sum(body.left + body.right for body in bodies), 2 * len(bodies))
        y = Fraction(sum(body.bottom + body.top for body in bodies), 2 * len(bodies))
        print(f"{primitive.name} {name}: {len(bodies)} segments, centroid ({float(x)}, {float(y)}) nm")
        assert (x, y) == (row_x, Fraction(every[0].bottom + every[0].top, 2))


@pytest.mark.parametrize("params", DRAWN)
def test_dummies_sit_at_both_ends_on_the_ring(params):
    primitive = rstring(**params)
    segments = segment_nets(primitive)
    dummies = params.get("dummies", 1)
    ends = [nets for _, nets in segments]
    assert ends[:dummies] == [("B", "B")] * dummies
    assert ends[-dummies:] == [("B", "B")] * dummies
    assert ("B", "B") not in ends[dummies:-dummies]


@pytest.mark.parametrize("params", DRAWN)
def test_straight_segments_with_kit_heads(params):
    primitive = rstring(**params)
    w_nm = round(params["w"] * 1000)
    l_nm = round(params["l"] * 1000)
    bodies = layer_boxes(primitive, "poly_res")
    polys = layer_boxes(primitive, "poly")
    assert len(polys) == len(bodies)
    slots = layer_boxes(primitive, "licon")
    for body, poly in zip(bodies, polys):
        assert (body.width(), body.height()) == (w_nm, l_nm)
        assert poly == db.Box(body.left, body.bottom - HEAD, body.right, body.top + HEAD)

        # slotted licons of rpm.1g to rpm.1k in each head
        for y1, y2 in ((body.top, body.top + HEAD), (body.bottom - HEAD, body.bottom)):
            inside = [box for box in slots if poly.contains(box.center()) and y1 <= box.bottom < y2]
            assert len(inside) == SLOTS[w_nm]
            for box in inside:
                assert (box.width(), box.height()) == (190, 2000)


def test_every_kit_width_draws():
    for w_nm in SLOTS:
        primitive = rstring(w_nm / 1000, 1.0, [2])
        assert primitive.devices[1].model.endswith(f"_{w_nm // 1000}p{w_nm % 1000 // 10:02d}")
