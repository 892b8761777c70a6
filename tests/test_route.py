"""Rows of cells and their channel routing"""

import pytest

from surebridge.blocks import route
from surebridge.blocks.route import Row, stack
from surebridge.checks import routing
from surebridge.primitives.mos import mos
from surebridge.primitives.pair import pair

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
