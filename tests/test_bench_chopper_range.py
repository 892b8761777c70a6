"""Chopper range and fet benches against planted errors and second simulations"""

import pytest

from benchdeck import ROOT, deck, run
from surebridge import cells
from surebridge.models import CI_CORNERS
from surebridge.primitives import chopper

CHOPPERS = ["sb_chopper_wn3p67_wp7p335_l0p35", "sb_chopper_wn4_wp8_l0p35", "sb_chopper_wn13p085_wp13p085_l0p35"]
RANGE = ["ron_range_wn3p67_ohm", "ron_range_wn4_ohm", "ron_range_wn13_ohm"]
FETS = [entry["name"] for entry in cells.load(ROOT / "cells.toml") if entry["generator"] in ("mos", "mos_ring")]


@pytest.fixture(scope="module")
def range_figures(tmp_path_factory):
    figures = run(deck("chopper_range.sp"), CHOPPERS, tmp_path_factory.mktemp("range"))
    print("range:", {name: figures[name] for name in RANGE}, flush=True)
    return figures


def test_every_chopper_has_its_peak(range_figures):
    for name in RANGE:
        assert len(range_figures[name]) == 1

    # a wider switch has the lower peak
    peaks = [range_figures[name][0] for name in RANGE]
    assert peaks[0] > peaks[1] > peaks[2] > 0


def test_peak_is_no_lower_than_at_mid_supply(range_figures, tmp_path):
    # the chopper bench reads each switch at 0.9 V, a point of the range
    figures = run(deck("chopper.sp"), CHOPPERS, tmp_path)
    print("ron_ohm at 0.9 V:", figures["ron_ohm"], flush=True)
    assert len(figures["ron_ohm"]) == 4 * len(CHOPPERS)
    for index, name in enumerate(RANGE):
        at_mid = max(figures["ron_ohm"][4 * index:4 * index + 4])
        assert range_figures[name][0] >= at_mid * (1 - 1e-6)


def test_range_reads_a_planted_resistor(range_figures, tmp_path):
    # 1 kOhm in series with one output of the 4/8 um cell adds 1 kOhm to its
    # worst switch at every common mode, so to the peak too
    text = deck("chopper_range.sp").replace("Vs5 hi s5 0", "Vs5 hi s5x 0\nRplant s5x s5 1k")
    figures = run(text, CHOPPERS, tmp_path)
    print("planted:", {name: figures[name] for name in RANGE}, flush=True)
    assert figures["ron_range_wn4_ohm"][0] == pytest.approx(range_figures["ron_range_wn4_ohm"][0] + 1000, rel=1e-3)
    assert figures["ron_range_wn3p67_ohm"][0] == pytest.approx(range_figures["ron_range_wn3p67_ohm"][0], rel=1e-6)


@pytest.mark.parametrize("corner", CI_CORNERS, ids=[corner.name for corner in CI_CORNERS])
def test_smallest_cell_meets_its_row(corner, tmp_path):
    # the smallest cell that the on-resistance rule takes meets the row's
    # 10 kOhm at every corner of CI, and at ss_cold by the rule's margin too
    figures = run(deck("chopper_range.sp"), CHOPPERS, tmp_path, corner=corner.process, vdd=corner.vdd,
                  temp=corner.temp)
    peak = figures["ron_range_wn3p67_ohm"][0]
    print(f"{corner.name}: {CHOPPERS[0]} peaks at {peak:.1f} ohm", flush=True)
    assert peak <= chopper.RON_MAX
    assert peak * (1 + chopper.RON_MARGIN) <= chopper.RON_MAX


def test_fet_deck_is_current():
    import importlib.util
    spec = importlib.util.spec_from_file_location("fet_deck", ROOT / "benches" / "fet_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    entries = [entry for entry in cells.load(ROOT / "cells.toml") if entry["generator"] in module.GENERATORS]
    assert (ROOT / "benches" / "fet.sp").read_text() == module.deck(entries), "run python benches/fet_deck.py"


def test_fet_bench_reads_every_array(tmp_path):
    figures = run(deck("fet.sp"), FETS, tmp_path)
    print("id_err_pct:", figures["id_err_pct"], flush=True)
    assert len(figures["id_err_pct"]) == len(FETS)

    # an odd finger count ends the row on a drain, so one dummy's diffusion
    # is D and its junction leakage adds to the drain current; it stays
    # under 0.01 % (0.0013 % for the 0.5/16 lvt finger) and is there in the
    # layout too
    entries = {entry["name"]: entry for entry in cells.load(ROOT / "cells.toml")}
    on_drain = {name for name in FETS
                if any(device.nets[0] == "D" and device.nets[1] == "B" for device in cells.build(entries[name]).devices)}
    print("dummies on D:", sorted(on_drain), flush=True)
    for name, value in zip(FETS, figures["id_err_pct"]):
        assert abs(value) < (0.01 if name in on_drain else 1e-6), name


def test_fet_bench_reads_a_planted_current(tmp_path):
    # 1 % of the reference current of the second cell drawn beside the cell
    # through its sense source reads +1 %
    text = deck("fet.sp")
    reference = run(text.replace(".control\nop\n", ".control\nop\nlet iref = i(Vr2)\nprint iref\n"), FETS,
                    tmp_path / "first")
    current = reference["iref"][0]
    planted = text.replace("Vc2 dn c2 0", f"Vc2 dn c2 0\nIplant c2 0 {current * 0.01:.6e}")
    figures = run(planted, FETS, tmp_path / "second")
    print("planted id_err_pct:", figures["id_err_pct"][:3], flush=True)
    assert figures["id_err_pct"][1] == pytest.approx(1.0, abs=1e-3)
