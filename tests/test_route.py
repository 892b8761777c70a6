"""Rows of cells and their channel routing"""

import klayout.db as db
import pytest

from surebridge.blocks import route
from surebridge.blocks.route import Row, stack
from surebridge.checks import rings, routing
from surebridge.checks.layout import read_top, region
from surebridge.primitives.mos import mos
from surebridge.primitives.pair import pair
from surebridge.primitives.rstring import rstring
from surebridge.tech import LAYERS

# x joins the two upper rows alone, y the top and bottom rows, IN is a port
NETS = {
    "a": {"D": "x", "G": "IN", "S": "VSS", "B": "VSS"},
    "b": {"D": "y", "G": "x", "S": "VSS", "B": "VSS"},
    "c": {"DA": "x", "DB": "z", "G1": "x", "G2": "z", "S": "VDD", "B": "VDD"},
    "d": {"D": "y", "G": "IN", "S": "VSS", "B": "VSS"},
}
ROWS = (
    Row((stack("a"), stack("b", mirrored=True))),
    Row((stack("c"),), centre=0),
    Row((stack("d"),)),
)


def small_cells():
    return {"a": mos("nfet_01v8", 1, 1), "b": mos("nfet_01v8", 1, 1),
            "c": pair("pfet_01v8_lvt", 1, 0.5, 4), "d": mos("nfet_01v8", 2, 1)}


def routed(tmp_path, rows=ROWS, nets=NETS, metal4=()):
    block = route.build("small", rows, small_cells(), nets, ("VDD", "VSS"), metal4, ("IN",))
    path = tmp_path / "small.gds"
    block.drawing.write(path)
    parts = {(placed.primitive.name, str(placed.trans)): name for name, placed in block.placed.items()}
    return block, path, parts


def test_left_edge_packing_shares_slots_only_with_room_between():
    assert route.pack([(0, 10), (5, 20), (15, 30), (40, 50)], 5) == [0, 1, 0, 0]
    assert route.pack([(0, 10), (12, 20)], 5) == [0, 1]


def test_ordered_packing_keeps_a_span_above_another():
    assert route.pack_ordered([(0, 10), (20, 30)], 5, [(1, 0)]) == [1, 0]
    with pytest.raises(route.RouteError, match="cycle"):
        route.pack_ordered([(0, 10), (20, 30)], 5, [(1, 0), (0, 1)])


def test_small_block_joins_its_nets(tmp_path):
    block, path, parts = routed(tmp_path)
    problems = routing.check(path, parts, NETS)
    kinds = sorted((trunk.net, trunk.layer, trunk.channel, trunk.band) for trunk in block.trunks)
    print(*kinds, sep="\n", flush=True)
    assert problems == []
    assert ("x", "met2", 0, "lower") in kinds
    assert {spine.net: spine.layer for spine in block.spines} == {"IN": "met3", "y": "met3",
                                                                   "VDD": "met4", "VSS": "met4"}


def test_mirrored_twins_sit_symmetric_about_the_axis(tmp_path):
    block, _, _ = routed(tmp_path)
    a, b, c = (block.placed[name].box for name in "abc")
    print(a, b, c, flush=True)
    assert a.left == -b.right and a.bottom == b.bottom
    assert c.left == -c.right


def test_planted_short_is_found(tmp_path):
    block, path, parts = routed(tmp_path)
    x, y = (next(t for t in block.tracks if t.net == net) for net in "xy")
    block.drawing.rect("met3", min(x.left, y.left), x.top - 400, max(x.right, y.right), x.top)
    block.drawing.write(path)
    problems = routing.check(path, parts, NETS)
    print(problems, flush=True)
    assert any(problem.startswith("one routed net joins") and "x" in problem and "y" in problem
               for problem in problems)


def test_centred_stack_of_odd_width_is_refused(tmp_path):
    rows = (Row((stack("a"), stack("b", mirrored=True)), centre=0),) + ROWS[1:]
    with pytest.raises(route.RouteError, match="3265 nm wide, and cannot be centred on the 5 nm grid"):
        routed(tmp_path, rows)


def test_floorplan_must_place_every_part_once(tmp_path):
    rows = ROWS[:2] + (Row((stack("c"),)),)
    with pytest.raises(route.RouteError, match=r"leaves out \['d'\], places twice \['c'\]"):
        routed(tmp_path, rows)


def test_metal4_net_must_stay_in_one_row(tmp_path):
    with pytest.raises(route.RouteError, match=r"x runs on met4 within one row, but lies in rows \[0, 1\]"):
        routed(tmp_path, metal4=("x",))


RINGED = (Row((stack("a", "b", ring=True),)),) + ROWS[1:]


def test_ringed_stack_stands_in_one_ring_of_its_body(tmp_path):
    block, path, parts = routed(tmp_path, RINGED)
    assert routing.check(path, parts, NETS) == []
    (ring,) = block.rings
    print(ring, flush=True)
    assert (ring.parts, ring.kind, ring.net) == (("a", "b"), "p", "VSS")
    hole = ring.inner.enlarged(-route.RING_CLEAR, -route.RING_CLEAR)
    for name in "ab":
        assert hole.contains(block.placed[name].box.p1) and hole.contains(block.placed[name].box.p2)

    # one closed, contacted loop of tap, drawn in the top cell without a label
    layout, top = read_top(path)
    (loop,) = rings.find_rings(db.Region(top.shapes(layout.find_layer(*LAYERS["tap"]))).merged())
    layers = {name: region(layout, top, name) for name in ("li1", "met1", "licon", "mcon")}
    layers["guarded"] = rings.gates(layout, top)
    problems, measured = rings.check_ring(1, loop, layers, "VSS", [], "gates")
    print(problems, measured, flush=True)
    assert problems == ["no met1 label on the ring"]
    assert db.Region(loop).bbox() == ring.outer


def test_ring_pin_joins_the_body_net(tmp_path):
    block, path, parts = routed(tmp_path, RINGED)
    (ring,) = block.rings
    joined = routing.joined_to(path, "met2", ring.pin.box.center())
    found = {NETS[parts[sub, str(trans)]][port] for sub, trans, port in joined}
    print(ring.pin, found, flush=True)
    assert found == {"VSS"}


def test_ring_is_found_open_when_its_pin_is_cut(tmp_path):
    block, path, parts = routed(tmp_path, RINGED)
    (ring,) = block.rings
    layout, top = read_top(path)
    cut = db.Region(ring.pin.box.enlarged(route.TRACK_PITCH * 4, 0))
    met2 = top.shapes(layout.find_layer(*LAYERS["met2"]))
    kept = db.Region(met2) - cut
    met2.clear()
    met2.insert(kept)
    cut_path = tmp_path / "cut.gds"
    layout.write(str(cut_path))
    assert routing.joined_to(cut_path, "met2", ring.pin.box.center()) == []


def test_ring_around_two_bodies_is_refused(tmp_path):
    rows = (Row((stack("a", "c", ring=True), stack("b"))),) + (Row((stack("d"),)),)
    with pytest.raises(route.RouteError, match=r"the ring around \('a', 'c'\) would hold bodies "
                                               r"\[\('n', 'VDD'\), \('p', 'VSS'\)\]"):
        routed(tmp_path, rows)


def test_ring_around_a_cell_with_no_fet_is_refused():
    cells = {"r": rstring(0.35, 6.5, [2]), "a": mos("nfet_01v8", 1, 1)}
    nets = {"r": {"R1A": "x", "R1B": "y", "B": "VSS"}, "a": NETS["a"]}
    with pytest.raises(route.RouteError, match="r: a guard ring holds only fets with a body port"):
        route.build("ring", (Row((stack("r", "a", ring=True),)),), cells, nets, ("VDD", "VSS"))
