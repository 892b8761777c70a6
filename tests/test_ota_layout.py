"""The OTA's layout from primitive cells"""

import klayout.db as db
import pytest

from surebridge.blocks import ota, route
from surebridge.checks import rings, routing
from surebridge.checks.layout import region
from surebridge.tech import LAYERS, RULES


@pytest.fixture(scope="module")
def block():
    return ota.layout(ota.load())


@pytest.fixture(scope="module")
def gds(block, tmp_path_factory):
    path = tmp_path_factory.mktemp("ota_layout") / f"{ota.NAME}.gds"
    block.drawing.write(path)
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    return layout, top


def parts_of(block):
    return {(placed.primitive.name, str(placed.trans)): name for name, placed in block.placed.items()}


def test_written_with_the_netlist(tmp_path):
    path = tmp_path / f"{ota.NAME}.gds"
    assert ota.main(["--out", str(tmp_path / "sb_ota.spice"), "--schematic", str(tmp_path / "sb_ota.sch"),
                     "--gds", str(path)]) == 0
    layout, top = read(path)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.3f} x {box.height():.3f} um", flush=True)
    assert top.name == ota.NAME


def test_every_part_is_an_instance_of_its_primitive_cell(gds):
    layout, top = read(gds)
    expected = sorted(primitive.name for primitive, _ in ota.instances(ota.load()))
    placed = sorted(instance.cell.name for instance in top.each_inst())
    print(*sorted(set(placed)), sep="\n", flush=True)
    assert placed == expected
    assert sorted(cell.name for cell in layout.each_cell() if cell is not top) == sorted(set(expected))


def test_every_port_is_labelled_on_metal_in_the_top_cell(gds):
    layout, top = read(gds)
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        index = layout.find_layer(*LAYERS[f"{metal}_pin"])
        if index is None:
            continue
        drawn = list(db.Region(top.shapes(layout.find_layer(*LAYERS[metal]))).each())
        for shape in top.shapes(index).each():
            if shape.is_text():
                on_metal = any(polygon.inside(shape.text_pos) for polygon in drawn)
                found.setdefault(shape.text_string, []).append((metal, on_metal))
    print(found, flush=True)
    assert sorted(found) == sorted(ota.PORTS)
    for port, labels in found.items():
        assert len(labels) == 1 and labels[0][1], f"{port}: {labels}"


def test_routing_joins_exactly_the_pins_of_each_net(block, gds):
    problems = routing.check(gds, parts_of(block), ota.CONNECTIONS)
    pins, labels = routing.nets(gds)
    print(f"{len(pins)} pins on {len({cluster for *_, cluster in pins})} routed nets", flush=True)
    assert problems == []
    assert len({ota.CONNECTIONS[name][port] for name in ota.CONNECTIONS for port in ota.CONNECTIONS[name]}) \
        == len({cluster for *_, cluster in pins})


def test_planted_wrong_connection_fails(block, gds, tmp_path):
    # bridge two neighbouring tracks of different nets beside one stack
    first, second = next((a, b) for a in block.tracks for b in block.tracks
                         if a.row == b.row and b.left - a.left == route.TRACK_PITCH and a.net != b.net
                         and min(a.top, b.top) - max(a.bottom, b.bottom) > 1000)
    layout, top = read(gds)
    y = min(first.top, second.top)
    top.shapes(layout.find_layer(*LAYERS["met3"])).insert(db.Box(first.left, y - 400, second.right, y))
    path = tmp_path / "short.gds"
    layout.write(str(path))
    problems = routing.check(path, parts_of(block), ota.CONNECTIONS)
    print(f"bridged {first.net} and {second.net}:", problems, flush=True)
    assert f"one routed net joins {', '.join(sorted((first.net, second.net)))}" in problems


def test_matched_parts_sit_symmetric_about_the_axis(block):
    boxes = {name: placed.box for name, placed in block.placed.items()}
    for a, b in (("top_cas_a", "top_cas_b"), ("bot_cas_a", "bot_cas_b")):
        print(a, boxes[a], b, boxes[b], flush=True)
        assert boxes[a] == boxes[b].transformed(db.Trans(db.Trans.M90))
        assert block.placed[a].trans.is_mirror() != block.placed[b].trans.is_mirror()
    for name in ("n_pair", "p_pair", "sources", "sinks"):
        print(name, boxes[name], flush=True)
        assert boxes[name].left == -boxes[name].right


def test_wells_of_different_cells_keep_their_spacing(block, gds):
    wells = []
    for name, placed in block.placed.items():
        index = placed.primitive.drawing.layout.find_layer(*LAYERS["nwell"])
        if index is not None:
            wells.append(((name,), db.Region(placed.primitive.drawing.cell.shapes(index)).transformed(placed.trans)))

    # an n-tap ring's well holds the wells of its own cells
    layout, top = read(gds)
    for ring in block.rings:
        if ring.kind == "n":
            well = db.Region(top.shapes(layout.find_layer(*LAYERS["nwell"]))).interacting(db.Region(ring.outer))
            wells.append((ring.parts, well))
    close = [(a, b) for i, (a, first) in enumerate(wells) for b, second in wells[i + 1:]
             if not set(a) & set(b) and not first.separation_check(second, RULES["nwell.2a"]).is_empty()]
    print(f"{len(wells)} cells and rings with n-wells", flush=True)
    assert not close


# Each bias mirror: its diode and every leg of the diode's own geometry, and
# the output stage's load on vbp
MIRROR_GROUPS = {
    ("bias_n", "feed_vbp", "feed_vcp", "tail_n"): ("p", "VSS"),
    ("bias_p", "feed_ref", "feed_vcn", "feed_vct", "load", "tail_p"): ("n", "VDD"),
}


def test_each_bias_mirror_stands_in_its_own_guard_ring(block, gds):
    found = {tuple(sorted(ring.parts)): (ring.kind, ring.net) for ring in block.rings}
    print(found, flush=True)
    assert found == MIRROR_GROUPS
    layout, top = read(gds)
    loops = rings.find_rings(db.Region(top.shapes(layout.find_layer(*LAYERS["tap"]))).merged())
    assert sorted(db.Region(loop).bbox().to_s() for loop in loops) == sorted(r.outer.to_s() for r in block.rings)
    layers = {name: region(layout, top, name) for name in ("li1", "met1", "licon", "mcon")}
    layers["guarded"] = rings.gates(layout, top)
    for number, ring in enumerate(block.rings, 1):
        loop = next(loop for loop in loops if db.Region(loop).bbox() == ring.outer)
        problems, measured = rings.check_ring(number, loop, layers, ring.net, [], "gates")
        print(measured, flush=True)
        # the block labels no ring: its pin joins it to its net
        assert problems == ["no met1 label on the ring"]
        hole = db.Region(ring.inner)
        inside = {name for name, placed in block.placed.items() if db.Region(placed.box).inside(hole).count()}
        assert inside == set(ring.parts)
        joined = routing.joined_to(gds, "met2", ring.pin.box.center())
        assert {ota.CONNECTIONS[parts_of(block)[sub, str(trans)]][port] for sub, trans, port in joined} == {ring.net}


def over_mim(block, gds):
    """The block's own met3 within capm.11 of the Miller capacitor's capm."""
    layout, top = read(gds)
    placed = block.placed["miller"]
    capm = route.capm_box(placed.primitive.drawing).transformed(placed.trans)
    met3 = db.Region(top.shapes(layout.find_layer(*LAYERS["met3"])))
    return met3 & db.Region(capm.enlarged(route.CAPM_CLEAR - 1, route.CAPM_CLEAR - 1))


def test_no_met3_of_the_block_passes_over_the_mim_array(block, gds):
    near = over_mim(block, gds)
    print(f"{near.count()} met3 shapes of the block within capm.11 of the capm", flush=True)
    assert near.is_empty()


def test_planted_met3_track_over_the_mim_array_is_found(block, gds, tmp_path):
    layout, top = read(gds)
    placed = block.placed["miller"]
    capm = route.capm_box(placed.primitive.drawing).transformed(placed.trans)
    x = capm.center().x
    top.shapes(layout.find_layer(*LAYERS["met3"])).insert(db.Box(x, capm.bottom - 2000, x + route.TRACK_W,
                                                                 capm.top + 2000))
    path = tmp_path / "over.gds"
    layout.write(str(path))
    assert over_mim(block, path).count() == 1
