"""Parameter limits: every bound just inside builds, just past is refused"""

import pytest

from surebridge import cells
from surebridge.primitives import ParameterError, chopper, guard, mim, mirror, mos, pair, rstring, taps
from surebridge.primitives.base import DRAWN, check_limits
from surebridge.views import limits as limits_view

from checkrun import ROOT

# legal cells of each generator, with the module's table; a bound is tried
# on the first cell at which no other row shadows it
BASES = {
    "mos": (mos.mos, mos.LIMITS, [{"device": "nfet_01v8", "w": 1.0, "l": 0.5, "nf": 2, "dummies": 1},
                                  {"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.5, "nf": 2, "dummies": 1}]),
    "mos_ring": (mos.mos_ring, mos.LIMITS, [{"device": "pfet_01v8", "w": 1.0, "l": 0.5, "nf": 2, "dummies": 1},
                                            {"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.5, "nf": 2,
                                             "dummies": 1}]),
    "pair": (pair.pair, pair.LIMITS, [{"device": "nfet_01v8", "w": 1.0, "l": 0.5, "nf": 4, "dummies": 1, "rows": 1},
                                      {"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.5, "nf": 4, "dummies": 1,
                                       "rows": 2}]),
    "mirror": (mirror.mirror, mirror.LIMITS,
               [{"device": "nfet_01v8", "w": 1.0, "l": 0.5, "nf": 4, "ratios": [1], "dummies": 1},
                {"device": "pfet_01v8_lvt", "w": 1.0, "l": 0.5, "nf": 2, "ratios": [2], "dummies": 1}]),
    "chopper": (chopper.chopper, chopper.LIMITS, [{"wn": 2.0, "wp": 13.085, "l": 0.35}]),
    "rstring": (rstring.rstring, rstring.LIMITS, [{"w": 0.35, "l": 2.0, "segments": [2], "taps": [], "dummies": 1}]),
    "mim": (mim.mim, mim.LIMITS, [{"w": 4.0, "l": 4.0, "counts": [2, 2], "dummies": True}]),
    "guard": (guard.guard, guard.LIMITS, [{"kind": "p", "inner_w": 1.0, "inner_h": 1.0, "width": 0.29}]),
}


# bounds inside which a later row of the same table refuses every cell: the
# chopper's on-resistance rule takes no switch at the kit's least width
SHADOWED = {("chopper", "difftap.2")}


def bounds():
    """(generator, row of its table, side) for every bound of every table."""
    found = []
    for name, (_, table, bases) in BASES.items():
        for index, limit in enumerate(table):
            for which in ("low", "high"):
                if any(limit.bound(which, check_limits(table[:index], base)) is not None for base in bases):
                    found.append(pytest.param(name, index, which, id=f"{name}-{index}-{limit.param}-{which}"))
    return found


def at(base, param, value, unit):
    params = dict(base)
    params[param] = value / 1000 if unit == "um" else value
    return params


def edge(generator, table, index, which, base):
    """The bound's value at a base, in nm or as a count, and the value one step past it."""
    limit = table[index]
    value = limit.bound(which, check_limits(table[:index], base))
    if value is None:
        return None, None
    if value == DRAWN:
        value = mos.widest(generator, base, limit.param)
    step = 5 if limit.unit == "um" else 1
    return value, value + (step if which == "high" else -step)


@pytest.mark.parametrize("name, index, which", bounds())
def test_bound_inside_builds_and_past_is_refused(name, index, which):
    generator, table, bases = BASES[name]
    limit = table[index]
    if (name, limit.rule) in SHADOWED:
        # the bound refuses the value past it, and a later row the value inside it
        value, past_value = edge(generator, table, index, which, bases[0])
        with pytest.raises(ParameterError) as inside:
            generator(**at(bases[0], limit.param, value, limit.unit))
        print(f"{name}: {limit.param} = {value} refused by a later row: {inside.value}", flush=True)
        assert f"(rule {limit.rule})" not in str(inside.value)
        with pytest.raises(ParameterError) as caught:
            generator(**at(bases[0], limit.param, past_value, limit.unit))
        print(f"{name}: {limit.param} = {past_value} refused: {caught.value}", flush=True)
        assert f"(rule {limit.rule})" in str(caught.value)
        return
    tried = []
    for base in bases:
        value, past_value = edge(generator, table, index, which, base)
        if value is None:
            continue
        inside = at(base, limit.param, value, limit.unit)
        try:
            generator(**inside)
        except ParameterError as err:
            tried.append(f"{inside}: {err}")
            continue
        print(f"{name}: {limit.param} = {inside[limit.param]} builds ({limit.rule})", flush=True)

        past = at(base, limit.param, past_value, limit.unit)
        with pytest.raises(ParameterError) as caught:
            generator(**past)
        print(f"{name}: {limit.param} = {past[limit.param]} refused: {caught.value}", flush=True)
        assert limit.rule in str(caught.value)
        assert f"{limit.param} = " in str(caught.value)
        return
    pytest.fail(f"no base cell lets the bound build: {tried}")


def test_every_generator_has_a_table():
    tables = {generator: table for generator, table, _ in BASES.values()}
    for name, generator in cells.GENERATORS.items():
        assert generator in tables, f"no limit table tried for {name}"
        assert tables[generator], f"{name} has an empty limit table"
        for limit in tables[generator]:
            assert limit.rule, f"{name}: {limit.param} has no rule"


# the boundaries that random-size sweeps found in Magic at 7fc23c6, with one
# tap band a side of each row; each output strap of a mirror lowers its own
ONE_BAND = [
    pytest.param(mos.mos_ring, {"device": "nfet_01v8", "l": 0.5, "nf": 4}, "w", 27535, id="mos_ring"),
    pytest.param(pair.pair, {"device": "nfet_01v8", "l": 0.5, "nf": 4}, "w", 26040, id="pair"),
    pytest.param(pair.pair, {"device": "nfet_01v8", "l": 0.5, "nf": 4, "rows": 2}, "w", 25770, id="pair_x2"),
    pytest.param(mirror.mirror, {"device": "pfet_01v8_lvt", "l": 0.5, "nf": 4}, "w", 27015, id="mirror"),
    pytest.param(mirror.mirror, {"device": "pfet_01v8_lvt", "l": 0.35, "nf": 8, "ratios": [4, 4]}, "w", 26495,
                 id="mirror_two_legs"),
    pytest.param(mirror.mirror, {"device": "pfet_01v8_lvt", "l": 0.35, "nf": 8, "ratios": [2, 2, 2]}, "w", 25975,
                 id="mirror_three_legs"),
    pytest.param(mirror.mirror, {"device": "nfet_01v8", "l": 0.35, "nf": 8, "ratios": [2, 2, 2, 2]}, "w", 25455,
                 id="mirror_four_legs"),
    pytest.param(chopper.chopper, {"wn": 3.67, "wp": 7.335}, "wn", 13085, id="chopper_wn"),
    pytest.param(chopper.chopper, {"wn": 3.67, "wp": 7.335}, "wp", 13085, id="chopper_wp"),
]


@pytest.mark.parametrize("generator, params, param, expected", ONE_BAND)
def test_reach_matches_magic_boundaries(generator, params, param, expected):
    # Magic's full rules passed these widths and refused 5 nm more
    assert mos.widest(generator, params, param) == expected


def test_two_bands_reach_twice():
    # one band reached 14.06 um at 7fc23c6; the second adds the reach less the top gap
    widest = mos.widest(mos.mos, {"device": "nfet_01v8", "l": 0.5, "nf": 2})
    assert widest == 2 * taps.REACH - 855 - 1250 - 60
    assert widest > 2 * 14060 - 1000


@pytest.mark.parametrize("generator, params", [
    pytest.param(mos.mos, {"device": "nfet_01v8", "w": 1.0}, id="mos"),
    pytest.param(mos.mos_ring, {"device": "pfet_01v8_lvt", "w": 1.0}, id="mos_ring"),
    pytest.param(pair.pair, {"device": "nfet_01v8", "w": 1.0, "nf": 4}, id="pair"),
    pytest.param(mirror.mirror, {"device": "nfet_01v8", "w": 1.0, "nf": 4}, id="mirror"),
])
def test_reach_does_not_depend_on_length_fingers_or_dummies(generator, params):
    found = set()
    for l in (0.5, 4.0):
        for extra in ({"dummies": 1}, {"dummies": 4}):
            found.add(mos.widest(generator, dict(params, l=l, **extra)))
    assert len(found) == 1, found


def test_reach_gap_sides():
    # both gaps set: twice the reach less both; one side: the reach less it
    assert taps.height_limit(1000, 2000) == 2 * taps.REACH - 3000
    assert taps.height_limit(2000, 1000) == 2 * taps.REACH - 3000
    assert taps.height_limit(None, 700) == taps.REACH - 700
    assert taps.height_limit(700, None) == taps.REACH - 700
    assert taps.height_limit(None, None) is None


def test_island_with_no_band_is_refused():
    cell = chopper.chopper(3.67, 7.335)
    cell.drawing.cell.shapes(cell.drawing.layer("tap")).clear()
    with pytest.raises(taps.ReachError, match="faces no p-tap strip"):
        taps.tallest(cell.drawing, "n")


def test_datasheet_table_is_current():
    committed = (ROOT / limits_view.OUTPUT).read_text()
    assert committed == limits_view.table(), "run make doc-limits and commit doc/primitive_limits.rst"
