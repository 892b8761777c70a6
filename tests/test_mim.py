"""MIM arrays: units, centroids, straps and refused parameters"""

import klayout.db as db
import pytest

from surebridge.checks import rings, symmetry
from surebridge.primitives import ParameterError
from surebridge.primitives.mim import LIMITS, MAX_UNITS, mim, pitches
from surebridge.primitives.placement import array_placement, grid_shape
from surebridge.tech import LAYERS
from surebridge.views import spice

from test_ports import parse_subckt

ARRAYS = [
    pytest.param({"counts": [4, 4]}, id="4_4"),
    pytest.param({"counts": [40, 40]}, id="40_40"),
    pytest.param({"counts": [64, 2, 64, 2]}, id="64_2_64_2"),
    pytest.param({"counts": [3, 4], "w": 6.0, "l": 9.5}, id="3_4_spares"),
    pytest.param({"counts": [2, 5, 2], "w": 5.0, "l": 5.0}, id="2_5_2_odd_centre"),
    pytest.param({"counts": [1, 2, 2, 4], "w": 4.0, "l": 6.0}, id="1_2_2_4"),
    pytest.param({"counts": [125, 126]}, id="125_126_prime"),
    pytest.param({"counts": [6, 7]}, id="6_7_prime"),
    pytest.param({"counts": [1, 2]}, id="1_2_three_units"),
    pytest.param({"counts": [16, 18]}, id="16_18_centre_spare"),
]

# Arrays whose inner grid has spare places
SPARES = [
    pytest.param({"counts": [3, 4], "w": 6.0, "l": 9.5}, id="3_4_spares"),
    pytest.param({"counts": [6, 7]}, id="6_7_prime"),
    pytest.param({"counts": [16, 18]}, id="16_18_centre_spare"),
    pytest.param({"counts": [125, 126]}, id="125_126_prime"),
]

# Shapes of the arrays in cells.toml, and of a prime
SHAPES = [([4, 4], (2, 4)), ([40, 40], (8, 10)), ([64, 2, 64, 2], (11, 12)), ([125, 126], (15, 17))]

REFUSED = [
    pytest.param({"counts": [8]}, ["counts = [8]", "2 to 4 capacitors"], id="one_capacitor"),
    pytest.param({"counts": [2, 2, 2, 2, 2]}, ["counts = [2, 2, 2, 2, 2]", "2 to 4 capacitors"], id="five_capacitors"),
    pytest.param({"counts": [4, 0]}, ["counts[2] = 0", "below 1"], id="count_zero"),
    pytest.param({"counts": [4, -2]}, ["counts[2] = -2", "below 1"], id="count_negative"),
    pytest.param({"counts": [4, 2.0]}, ["counts[2]", "whole number"], id="count_fraction"),
    pytest.param({"counts": 8}, ["counts", "must list"], id="counts_not_a_list"),
    pytest.param({"counts": [3, 5]}, ["counts = [3, 5]", "2 odd counts", "point symmetry"], id="two_odd"),
    pytest.param({"counts": [1, 3, 5, 2]}, ["3 odd counts", "point symmetry"], id="three_odd"),
    pytest.param({"counts": [1, 1]}, ["counts = [1, 1]", "2 odd counts", "point symmetry"], id="two_single_units"),
    pytest.param({"counts": [200, 100]}, ["300 units", "above 256"], id="too_many_units"),
    pytest.param({"counts": [128, 129]}, ["257 units", "above 256", "extraction time"], id="one_unit_too_many"),
    pytest.param({"w": 0.995}, ["w = 0.995", "capm.1"], id="w_below_capm1"),
    pytest.param({"l": 0.9}, ["l = 0.9", "below 2.1 um", "m4.2"], id="l_below_strap_room"),
    pytest.param({"w": 8.0025}, ["w = 8.0025", "5 nm grid"], id="w_off_grid"),
    pytest.param({"l": 7.998}, ["l = 7.998", "5 nm grid"], id="l_off_grid"),
    pytest.param({"l": 2.0}, ["l = 2", "2.1 um", "top-plate strap for each capacitor and DUM", "m4.2"],
                 id="l_short_for_straps"),
    pytest.param({"counts": [2, 2, 2, 2], "l": 3.0}, ["l = 3", "3.5 um", "m4.2"], id="l_short_for_five"),
    pytest.param({"dummies": 1}, ["dummies", "true or false"], id="dummies_not_bool"),
    pytest.param({"dummies": False}, ["dummies = False", "array edge", "another neighbourhood",
                                      "every edge place must be a dummy", "symmetry check", "library"],
                 id="no_dummies"),
]

# Arrays at the edge of a limit that is a test, not a bound
INSIDE = [
    pytest.param({"counts": [1, 2]}, id="one_unit"),
    pytest.param({"counts": [2, 2, 2, 2], "l": 3.5}, id="four_capacitors"),
    pytest.param({"counts": [128, 128]}, id="256_units"),
    pytest.param({"counts": [2, 3, 4]}, id="one_odd_count"),
]

def bound_cases():
    """One case for each side of each bounded limit and each count of capacitors."""
    cases = []
    for limit in LIMITS:
        for side in ("low", "high"):
            if getattr(limit, side) is None:
                continue
            for counts in ([4, 4], [2, 2, 2, 2]):
                rule = limit.rule.split(":")[0].replace(" ", "_")
                cases.append(pytest.param(limit, side, counts,
                                          id=f"{limit.param}_{rule}_{side}_{len(counts)}_caps"))
    return cases


def edge_sizes(limit, side, counts):
    """Parameters just inside a bound and just past it."""
    length = limit.unit == "um"
    step = 5 if length else 1
    params = {"w": 8.0, "l": 8.0, "counts": counts, "dummies": True}
    bound = limit.bound(side, params)
    past = bound - step if side == "low" else bound + step

    # give lengths in um and counts as they are
    if length:
        bound, past = bound / 1000, past / 1000
    return {**params, limit.param: bound}, {**params, limit.param: past}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def units(primitive, tmp_path):
    """Every capm shape of the written GDS with the nets of its plates.

    Returns (centre, top net, bottom net) for each unit. via3 over capm joins
    capm to met4 and via3 beside it joins met3 to met4, as in the kit's
    extraction; nets take their names from the met2 pin labels.
    """
    path = tmp_path / f"{primitive.name}.gds"
    primitive.drawing.write(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # load conductors and cuts
    capm = l2n.make_layer(layer(layout, "capm"), "capm")
    met2 = l2n.make_layer(layer(layout, "met2"), "met2")
    met3 = l2n.make_layer(layer(layout, "met3"), "met3")
    met4 = l2n.make_layer(layer(layout, "met4"), "met4")
    via2 = l2n.make_layer(layer(layout, "via2"), "via2")
    via3 = l2n.make_layer(layer(layout, "via3"), "via3")
    labels = l2n.make_text_layer(layer(layout, "met2_pin"), "met2_labels")
    via3_top = via3 & capm
    via3_side = via3 - capm
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_side, "via3_side")

    # connect plates, straps, buses and spines
    for conductor in (capm, met2, met3, met4):
        l2n.connect(conductor)
    l2n.connect(via3_top, capm)
    l2n.connect(via3_top, met4)
    l2n.connect(via3_side, met3)
    l2n.connect(via3_side, met4)
    l2n.connect(via2, met2)
    l2n.connect(via2, met3)
    l2n.connect(met2, labels)
    l2n.extract_netlist()

    found = []
    for polygon in db.Region(top.begin_shapes_rec(layer(layout, "capm"))).each():
        box = polygon.bbox()
        assert polygon.is_box(), f"capm shape {polygon} is not a rectangle"
        inside = db.Point(box.left + 1, box.bottom + 1)
        top_net = l2n.probe_net(capm, inside)
        bottom_net = l2n.probe_net(met3, inside)
        assert top_net is not None and bottom_net is not None, f"no net at {box}"
        found.append(((box.left + box.right) / 2, (box.bottom + box.top) / 2,
                      top_net.expanded_name(), bottom_net.expanded_name()))
    return found


@pytest.mark.parametrize("params", ARRAYS)
def test_units_and_centroids_in_the_layout(params, tmp_path):
    primitive = mim(**params)
    counts = params["counts"]
    found = units(primitive, tmp_path)
    rows, cols = primitive.params["rows"], primitive.params["cols"]
    dummies = (rows + 2) * (cols + 2) - sum(counts)
    assert len(found) == sum(counts) + dummies

    # find the centre of the capm grid
    xs = [x for x, _, _, _ in found]
    ys = [y for _, y, _, _ in found]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    assert centre == primitive.params["centre_nm"]

    # count each capacitor's units and find their centroid
    for index, count in enumerate(counts, 1):
        mine = [(x, y) for x, y, top, bottom in found if top == f"T{index}"]
        print(f"{primitive.name} T{index}: {len(mine)} units")
        assert len(mine) == count
        assert all(bottom == f"B{index}" for _, _, top, bottom in found if top == f"T{index}")
        assert sum(x for x, _ in mine) / count == pytest.approx(centre[0], abs=1e-6)
        assert sum(y for _, y in mine) / count == pytest.approx(centre[1], abs=1e-6)

    # check that the ring and the spare places tie both plates to DUM
    dummy = [(top, bottom) for _, _, top, bottom in found if top == "DUM" or bottom == "DUM"]
    assert len(dummy) == dummies
    assert all(pair == ("DUM", "DUM") for pair in dummy)


@pytest.mark.parametrize("params", ARRAYS)
def test_placement_map_matches_the_shapes(params, tmp_path):
    primitive = mim(**params)
    grid = primitive.params["placement"]
    spare = len(params["counts"])
    found = units(primitive, tmp_path)

    # rank the shapes into rows and columns inside the ring
    xs = sorted({x for x, _, _, _ in found})
    ys = sorted({y for _, y, _, _ in found})
    drawn = {(ys.index(y) - 1, xs.index(x) - 1): (top, bottom) for x, y, top, bottom in found}
    for row, line in enumerate(grid):
        for col, k in enumerate(line):
            expected = ("DUM", "DUM") if k == spare else (f"T{k + 1}", f"B{k + 1}")
            assert drawn[(row, col)] == expected, f"unit at row {row} column {col}"


@pytest.mark.parametrize("params", ARRAYS)
def test_placement_is_point_symmetric(params):
    primitive = mim(**params)
    grid = primitive.params["placement"]
    rows, cols = len(grid), len(grid[0])
    for row in range(rows):
        for col in range(cols):
            assert grid[row][col] == grid[rows - 1 - row][cols - 1 - col]
    for index, count in enumerate(params["counts"]):
        assert sum(line.count(index) for line in grid) == count
    spares = sum(line.count(len(params["counts"])) for line in grid)
    print(f"{primitive.name}: {rows} x {cols}, {spares} spare places")
    assert spares == rows * cols - sum(params["counts"])


def test_equal_pairs_are_a_checkerboard():
    for counts in ([4, 4], [40, 40]):
        grid = mim(counts=counts).params["placement"]
        for row, line in enumerate(grid):
            for col, k in enumerate(line):
                assert k == (row + col + grid[0][0]) % 2, f"{counts}: row {row} column {col}"


def test_chopper_array_is_interleaved():
    grid = array_placement((64, 2, 64, 2), 11, 12)
    rows, cols = len(grid), len(grid[0])

    # count same-capacitor neighbours
    pairs = [((r, c), (r, c + 1)) for r in range(rows) for c in range(cols - 1)]
    pairs += [((r, c), (r + 1, c)) for r in range(rows - 1) for c in range(cols)]
    same = sum(grid[a[0]][a[1]] == grid[b[0]][b[1]] for a, b in pairs)
    print(f"same-capacitor neighbours: {same} of {len(pairs)}")
    assert same <= len(pairs) // 10

    # look for units walled in by their own capacitor
    for r in range(1, rows - 1):
        for c in range(1, cols - 1):
            around = {grid[r + 1][c], grid[r - 1][c], grid[r][c + 1], grid[r][c - 1]}
            assert around != {grid[r][c]}, f"row {r} column {c}"

    # compare the input capacitors' spread with the array's
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    cells = [(r, c) for r in range(rows) for c in range(cols)]
    whole_x = sum((c - cc) ** 2 for r, c in cells) / len(cells)
    whole_y = sum((r - cr) ** 2 for r, c in cells) / len(cells)
    for k in (0, 2):
        mine = [(r, c) for r, c in cells if grid[r][c] == k]
        spread_x = sum((c - cc) ** 2 for r, c in mine) / len(mine)
        spread_y = sum((r - cr) ** 2 for r, c in mine) / len(mine)
        print(f"T{k + 1}: spread {spread_x:.2f} x {spread_y:.2f}, array {whole_x:.2f} x {whole_y:.2f}")
        assert spread_x == pytest.approx(whole_x, rel=0.05)
        assert spread_y == pytest.approx(whole_y, rel=0.05)


@pytest.mark.parametrize("params", ARRAYS)
def test_top_straps_are_equal_for_every_capacitor(params, tmp_path):
    primitive = mim(**params)
    path = tmp_path / f"{primitive.name}.gds"
    primitive.drawing.write(path)
    layout = db.Layout()
    layout.read(str(path))
    straps = db.Region(layout.top_cell().begin_shapes_rec(layer(layout, "met4")))
    spans = sorted({(polygon.bbox().left, polygon.bbox().right) for polygon in straps.each()})
    heights = {polygon.bbox().height() for polygon in straps.each()}
    rows = len(primitive.params["placement"]) + 2
    straps_per_row = len(params["counts"]) + 1
    assert len(spans) == 1, f"met4 straps of unequal length: {spans}"
    assert len(heights) == 1
    assert straps.count() == rows * straps_per_row


@pytest.mark.parametrize("params", ARRAYS)
def test_netlist_lists_one_unit_a_line_top_first(params):
    primitive = mim(**params)
    ports, devices = parse_subckt(spice.subckt(primitive), primitive.name)
    expected = []
    for index in range(1, len(params["counts"]) + 1):
        expected += [f"T{index}", f"B{index}"]
    expected.append("DUM")
    assert ports == expected
    assert primitive.ports == expected
    for index, count in enumerate(params["counts"], 1):
        assert sum(nets == [f"T{index}", f"B{index}"] for _, nets in devices) == count

    # list the ring and the spare places as D1, D2, ...
    rows, cols = primitive.params["rows"], primitive.params["cols"]
    dummies = [name for name, nets in devices if nets == ["DUM", "DUM"]]
    assert dummies == [f"XD{n}" for n in range(1, (rows + 2) * (cols + 2) - sum(params["counts"]) + 1)]
    text = spice.subckt(primitive)
    w, l = params.get("w", 8.0), params.get("l", 8.0)
    assert f"sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}" in text


def test_names_follow_the_parameters():
    assert mim().name == "sb_mim_8x8_4_4"
    assert mim(counts=[64, 2, 64, 2]).name == "sb_mim_8x8_64_2_64_2"
    assert mim(w=6.0, l=9.5, counts=[3, 4]).name == "sb_mim_6x9p5_3_4"


@pytest.mark.parametrize("params, words", REFUSED)
def test_generator_refuses(params, words):
    with pytest.raises(ParameterError) as caught:
        mim(**params)
    print(caught.value)
    for word in words:
        assert word in str(caught.value), f"{word!r} missing from {caught.value}"
    assert "rule" in str(caught.value)


def test_generator_refuses_a_wrong_kit():
    with pytest.raises(ValueError) as caught:
        mim(kit="nokit")
    assert "nokit" in str(caught.value)


def test_listed_arrays_keep_their_shapes():
    for counts, shape in SHAPES:
        params = mim(counts=counts).params
        print(f"{counts}: {params['rows']} x {params['cols']}")
        assert (params["rows"], params["cols"]) == shape


def test_every_total_takes_a_near_square_grid():
    pitch_x, pitch_y = pitches(8000, 8000, 2)
    worst_aspect, most_spares = 0.0, 0
    for total in range(2, MAX_UNITS + 1):
        rows, cols = grid_shape(total, pitch_x, pitch_y)
        spares = rows * cols - total
        assert rows * cols >= total
        assert total % 2 == 0 or rows * cols % 2, f"{total} units on {rows} x {cols} have no centre place"
        assert spares < rows + cols, f"{total} units on {rows} x {cols}: {spares} spare places"

        # measure the drawn array, dummy ring included, in unit pitches
        width, height = (cols + 2) * pitch_x, (rows + 2) * pitch_y
        aspect = max(width, height) / min(width, height)
        assert aspect <= 2, f"{total} units on {rows} x {cols}: aspect {aspect:.2f}"
        worst_aspect, most_spares = max(worst_aspect, aspect), max(most_spares, spares)
    print(f"2 to {MAX_UNITS} units: aspect at most {worst_aspect:.2f}, at most {most_spares} spare places")


@pytest.mark.parametrize("params", SPARES)
def test_spare_places_are_the_farthest(params):
    grid = mim(**params).params["placement"]
    spare = len(params["counts"])
    rows, cols = len(grid), len(grid[0])
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    distance = {(r, c): (r - cr) ** 2 + (c - cc) ** 2 for r in range(rows) for c in range(cols)}
    spares = [place for place, far in distance.items() if grid[place[0]][place[1]] == spare and far]
    live = [place for place in distance if grid[place[0]][place[1]] != spare]
    print(f"{params['counts']}: spare places {sorted(spares)}")
    if spares:
        assert min(distance[place] for place in spares) >= max(distance[place] for place in live)

    # leave the centre spare under an even total
    if rows * cols % 2:
        centre = grid[rows // 2][cols // 2]
        assert (centre == spare) == (sum(params["counts"]) % 2 == 0)


@pytest.mark.parametrize("params", SPARES)
def test_arrays_with_spares_pass_the_symmetry_check(params, tmp_path):
    primitive = mim(**params)
    gds = tmp_path / f"{primitive.name}.gds"
    netlist = tmp_path / f"{primitive.name}.spice"
    primitive.drawing.write(gds)
    spice.write(primitive, netlist)

    # check centroids and the dummy ring
    lines = symmetry.check(str(gds), str(netlist))
    for line in lines:
        print(line.text)
    assert [line.passed for line in lines] == [True]

    # skip the ring check, since the array draws no tap
    lines = rings.check(str(gds), str(netlist), kind="mim", optional=True)
    for line in lines:
        print(line.text)
    assert [line.passed for line in lines] == [None]


@pytest.mark.parametrize("limit, side, counts", bound_cases())
def test_limit_refuses_just_past_its_bound(limit, side, counts):
    _, past = edge_sizes(limit, side, counts)
    with pytest.raises(ParameterError) as caught:
        mim(**past)
    print(caught.value)
    assert f"(rule {limit.rule})" in str(caught.value)


@pytest.mark.parametrize("limit, side, counts", bound_cases())
def test_limit_builds_at_its_bound(limit, side, counts):
    inside, _ = edge_sizes(limit, side, counts)
    primitive = mim(**inside)
    print(f"{limit.param} = {inside[limit.param]:g}: {primitive.name}")
    assert primitive.params[limit.param] == inside[limit.param]


@pytest.mark.parametrize("params", INSIDE)
def test_counts_at_their_limits_build(params):
    primitive = mim(**params)
    print(f"{primitive.name}: {primitive.params['rows']} x {primitive.params['cols']}")
    assert primitive.params["counts"] == params["counts"]


def test_every_limit_names_its_rule():
    for limit in LIMITS:
        print(f"{limit.param}: {limit.rule}; {limit.text}")
        assert limit.rule
        assert limit.low is not None or limit.high is not None or limit.text
